// Self-checking Icarus testbench of the sequencer driving the macro model.
`timescale 1ns / 1ps

// The dies' parameter files. Icarus 13 can't hand a string parameter of this
// module on to the model's, so they are macros that iverilog -D can replace.
`ifndef DEFAULT_PARAMS
`define DEFAULT_PARAMS "model/params_tt_seed1.txt"
`endif
`ifndef SECOND_PARAMS
`define SECOND_PARAMS "model/params_fs_seed2.txt"
`endif

module puf_logic_tb;
  import puf_pkg::*;

  localparam realtime PERIOD        = 20.0;
  localparam realtime NEVER         = -1.0;
  localparam int      ROWS          = 16;
  localparam int      ENROLL_CYCLES = WAKE_CYCLES + PRECHARGE_CYCLES + RAMP_CYCLES + LATCH_CYCLES;
  localparam int      READ_LIMIT    = ENROLL_CYCLES + 8;   // rising edges from the request to rd_en
  localparam int      ENROLLMENTS   = 4;    // row orders
  localparam int      TRACE_CYCLES  = ENROLL_CYCLES + 3;
  localparam int      NOISE_SEED    = 7;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       enroll = 1'b0;
  logic [3:0] row_addr = 4'd0;
  logic [1:0] tilt = 2'b00;
  logic       wake, bias_en, eq, pch, foot_on, rd_en, done, standby, hold_bl, hold_blb;
  logic [7:0] step;
  logic [3:0] addr_q;

  // $isunknown of a concatenation can be wrong in Icarus 13, so the outputs are
  // gathered in one vector first.
  logic [21:0] outputs;
  logic [15:0] controls;  // the phase and read controls but the holds and addr_q

  assign outputs = {hold_bl, hold_blb, wake, bias_en, eq, pch, step, foot_on, rd_en, addr_q, done, standby};
  assign controls = {wake, bias_en, eq, pch, step, foot_on, rd_en, done, standby};

  puf_seq sequencer (.*);

  // MACRO MODELS
  // Three models hang on the same controls: the default die and a second die
  // without noise, and the second die with noise. The second die is the
  // committed one with the highest noise figure, so that flips show up in a
  // few enrollments. Its file is at fs, 85 C, where the tilt current lies above
  // the top bisection step, so a tilt would stop the model: its holds stay low
  // and it takes every enrollment as a normal one.
  logic [15:0] word_quiet, word_noisy, word_second;
  real         energy_quiet, energy_noisy, energy_second;

  puf_model #(.PARAMS(`DEFAULT_PARAMS), .NOISE(1'b0)) quiet (
    .clk, .wake, .bias_en, .eq, .pch, .step, .foot_on, .rd_en, .addr_q, .standby, .hold_bl, .hold_blb,
    .row_word(word_quiet), .energy(energy_quiet)
  );

  puf_model #(.PARAMS(`SECOND_PARAMS), .NOISE(1'b1), .SEED(NOISE_SEED)) noisy (
    .clk, .wake, .bias_en, .eq, .pch, .step, .foot_on, .rd_en, .addr_q, .standby, .hold_bl(1'b0), .hold_blb(1'b0),
    .row_word(word_noisy), .energy(energy_noisy)
  );

  puf_model #(.PARAMS(`SECOND_PARAMS), .NOISE(1'b0)) second (
    .clk, .wake, .bias_en, .eq, .pch, .step, .foot_on, .rd_en, .addr_q, .standby, .hold_bl(1'b0), .hold_blb(1'b0),
    .row_word(word_second), .energy(energy_second)
  );

  always #(PERIOD / 2) clk = ~clk;

  // CHECKS
  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0t: %s", $realtime, what);
    end
  endtask

  task automatic wait_until(input realtime time_point);
    if (time_point > $realtime) #(time_point - $realtime);
  endtask

  function automatic real cycles(input realtime from, input realtime to);
    return (to - from) / PERIOD;
  endfunction

  // EDGES AT THE MODEL'S INPUTS
  // Each control's rises and falls in one enrollment, with the time of the last.
  typedef enum int {
    WAKE_RISE, WAKE_FALL, STANDBY_RISE, STANDBY_FALL, BIAS_RISE, BIAS_FALL, EQ_RISE, EQ_FALL,
    PCH_RISE, PCH_FALL, FOOT_RISE, FOOT_FALL, RD_EN_RISE, RD_EN_FALL, DONE_RISE, DONE_FALL,
    HOLD_BL_RISE, HOLD_BL_FALL, HOLD_BLB_RISE, HOLD_BLB_FALL
  } edge_t;

  localparam int EDGES = 20;
  localparam int CONTROL_EDGES = 16;  // each of these rises and falls once in every mode

  realtime edge_time [EDGES];
  int      edge_count [EDGES];
  realtime step_time [8];
  int      step_rises [8];
  logic [7:0] step_last = '0;

  task automatic mark(input edge_t which);
    edge_time[which] = $realtime;
    edge_count[which]++;
  endtask

  always @(posedge wake)    mark(WAKE_RISE);
  always @(negedge wake)    mark(WAKE_FALL);
  always @(posedge standby) mark(STANDBY_RISE);
  always @(negedge standby) mark(STANDBY_FALL);
  always @(posedge bias_en) mark(BIAS_RISE);
  always @(negedge bias_en) mark(BIAS_FALL);
  always @(posedge eq)      mark(EQ_RISE);
  always @(negedge eq)      mark(EQ_FALL);
  always @(posedge pch)     mark(PCH_RISE);
  always @(negedge pch)     mark(PCH_FALL);
  always @(posedge foot_on) mark(FOOT_RISE);
  always @(negedge foot_on) mark(FOOT_FALL);
  always @(posedge rd_en)   mark(RD_EN_RISE);
  always @(negedge rd_en)   mark(RD_EN_FALL);
  always @(posedge done)    mark(DONE_RISE);
  always @(negedge done)    mark(DONE_FALL);
  always @(posedge hold_bl)  mark(HOLD_BL_RISE);
  always @(negedge hold_bl)  mark(HOLD_BL_FALL);
  always @(posedge hold_blb) mark(HOLD_BLB_RISE);
  always @(negedge hold_blb) mark(HOLD_BLB_FALL);

  always @(step)
    if (!$isunknown(step)) begin
      for (int k = 0; k < 8; k++)
        if (step[k] && !step_last[k]) begin
          step_time[k] = $realtime;
          step_rises[k]++;
        end
      step_last = step;
      check(((step + 8'd1) & step) == 8'd0, $sformatf("step %b is a thermometer code", step));
    end

  task automatic clear_edges();
    for (int e = 0; e < EDGES; e++) begin
      edge_time[e] = NEVER;
      edge_count[e] = 0;
    end
    for (int k = 0; k < 8; k++) begin
      step_time[k] = NEVER;
      step_rises[k] = 0;
    end
  endtask

  // EDGE DISCIPLINE
  // Out of reset, phase controls move on rising edges and read controls on
  // falling edges.
  realtime last_rise = NEVER, last_fall = NEVER;
  bit      running = 1'b0;

  always @(posedge clk) last_rise = $realtime;
  always @(negedge clk) last_fall = $realtime;

  always @(wake, bias_en, eq, pch, step, foot_on, standby, hold_bl, hold_blb)
    if (running) check($realtime == last_rise, "a phase control moved off the rising edge");

  always @(rd_en, addr_q, done)
    if (running) check($realtime == last_fall, "rd_en, addr_q or done moved off the falling edge");

  // STANDBY AND DONE, EVERY CYCLE
  // The sequencer leaves standby, and returns to it, at the second rising edge
  // after the one that first samples the new enroll level.
  logic [2:0] enroll_seen = '0;  // enroll at the last three rising edges, newest in bit 0

  always @(posedge clk) begin
    enroll_seen = {enroll_seen[1:0], enroll};
    if (running) begin
      #0.001;
      check(standby === !enroll_seen[2],
            $sformatf("standby %b against enroll %b two rising edges earlier", standby, enroll_seen[2]));
      check(wake === !standby, "wake is the complement of standby");
      if (standby === 1'b1) check(!hold_bl && !hold_blb, "both holds are low in standby");
    end
  end

  always @(posedge clk, negedge clk)
    if (running) begin
      check(!$isunknown(outputs), "no sequencer output is unknown at a clock edge");
      if (done === 1'b1)
        check(rd_en === 1'b1 && wake && foot_on && step == 8'hff && !pch && !bias_en && !standby,
              "done is high only in the read phase");
    end

  // READ-OUT
  // The address runs through a scrambled order, each move 3 ns after a rising
  // edge with rd_en high, and every word captured while done is high is held
  // to the row addressed 1.5 cycles earlier.
  int          enrollment_number;
  int          reads_made, words_taken, noise_flips, tilt_reversals;
  bit          reading_out = 1'b0;
  realtime     wake_expected = NEVER;
  tilt_t       mode_expected = TILT_NONE;  // latched by the enrollment under way

  function automatic logic [3:0] row_of(input int enrollment, input int index);
    int stride, start;
    case (enrollment % ENROLLMENTS)
      0:       {stride, start} = {32'd5, 32'd3};
      1:       {stride, start} = {32'd11, 32'd9};
      2:       {stride, start} = {32'd3, 32'd14};
      default: {stride, start} = {32'd13, 32'd6};
    endcase
    return 4'((stride * index + start) % ROWS);
  endfunction

  always @(posedge clk)
    if (reading_out && rd_en === 1'b1) begin
      check(addr_q === row_of(enrollment_number, reads_made),
            $sformatf("read %0d of enrollment %0d addresses row %0d, addr_q %b",
                      reads_made, enrollment_number, row_of(enrollment_number, reads_made), addr_q));
      reads_made++;
      row_addr <= #3 row_of(enrollment_number, reads_made);
    end

  always @(posedge clk)
    if (reading_out && done === 1'b1) begin
      logic [3:0]  row;
      logic [15:0] flipped;
      row = row_of(enrollment_number, words_taken);
      flipped = noisy.drawn[row] ^ noisy.response[row];
      check(!$isunknown(word_quiet) && !$isunknown(word_noisy) && !$isunknown(word_second),
            $sformatf("word %0d of enrollment %0d has no unknown bit", words_taken, enrollment_number));
      check(word_quiet === quiet.drawn[row],
            $sformatf("word %0d of enrollment %0d, %h, is the decided row %0d, %h",
                      words_taken, enrollment_number, word_quiet, row, quiet.drawn[row]));
      check(word_second === second.drawn[row],
            $sformatf("word %0d of enrollment %0d on the second die, %h, is the decided row %0d, %h",
                      words_taken, enrollment_number, word_second, row, second.drawn[row]));
      check(word_noisy === (noisy.response[row] ^ flipped),
            $sformatf("word %0d of enrollment %0d with noise, %h, is the response of row %0d, %h, with flips %h",
                      words_taken, enrollment_number, word_noisy, row, noisy.response[row], flipped));
      if (!$isunknown(flipped) && mode_expected == TILT_NONE) noise_flips += $countones(flipped);
      words_taken++;
    end

  // CONTROLS CYCLE BY CYCLE
  // From the wake edge, the holds are held to the package's counts for the
  // mode that the enrollment latched, and every other control to the first
  // enrollment, a normal one, edge by edge.
  logic [15:0] reference_trace [TRACE_CYCLES];
  bit          reference_taken = 1'b0;
  bit          tracing = 1'b0;

  function automatic logic [1:0] holds_at(input tilt_t mode, input int cycle);  // {hold_bl, hold_blb}
    logic clear, tilted;
    clear  = cycle >= EQ_CYCLES && cycle < WAKE_CYCLES;
    tilted = cycle >= EQ_CYCLES && cycle < WAKE_CYCLES + PRECHARGE_CYCLES;
    case (mode)
      TILT_ONE:  return {clear, tilted};
      TILT_ZERO: return {tilted, clear};
      default:   return 2'b00;
    endcase
  endfunction

  always @(posedge clk)
    if (running && tracing) begin
      int cycle;
      #0.001;
      cycle = $rtoi($floor((last_rise - wake_expected) / PERIOD + 0.5));
      if (cycle >= 0 && cycle < TRACE_CYCLES) begin
        check({hold_bl, hold_blb} === holds_at(mode_expected, cycle),
              $sformatf("enrollment %0d, cycle %0d: holds %b%b, expected %b in mode %s", enrollment_number, cycle,
                        hold_bl, hold_blb, holds_at(mode_expected, cycle), mode_expected.name()));
        if (!reference_taken)
          reference_trace[cycle] = controls;
        else
          check(controls === reference_trace[cycle],
                $sformatf("enrollment %0d, cycle %0d: controls %b, in the first enrollment %b", enrollment_number,
                          cycle, controls, reference_trace[cycle]));
      end else if (cycle < 0) begin
        check({hold_bl, hold_blb} === 2'b00, $sformatf("enrollment %0d: holds low before the wake edge", enrollment_number));
      end
    end

  // TILT PIN MOVE
  // Made from here, since the enrollment's own forks are disabled.
  realtime    move_time = NEVER;
  logic [1:0] move_pin;

  always @(posedge clk) begin
    #3.0;
    if ($realtime == move_time) tilt = move_pin;
  end

  // DECISIONS WITHOUT NOISE
  // Against the law of the model: a tilt toward a cell's own response never
  // reverses it, and an opposing one always reverses a cell whose bracket lies
  // below the tilt current and never one whose bracket lies above it.
  task automatic check_cell(input string die, input int row, input int column, input logic response,
                            input logic decided, input real low, input real high, input real tilt_current,
                            input tilt_t mode);
    bit reversed, opposed;
    reversed = decided !== response;
    opposed = (mode == TILT_ONE && response == 1'b0) || (mode == TILT_ZERO && response == 1'b1);
    if (!opposed || low >= tilt_current) begin
      check(!reversed, $sformatf("%s: cell %0d %0d, [%g, %g] A, is not reversed in mode %s", die, row, column,
                                 low, high, mode.name()));
    end else if (high >= 0.0 && high < tilt_current) begin
      check(reversed, $sformatf("%s: cell %0d %0d, [%g, %g] A, is reversed by a tilt of %g A", die, row, column,
                                low, high, tilt_current));
      tilt_reversals++;
    end
  endtask

  task automatic check_decisions(input string name, input tilt_t mode);
    int index;
    for (int row = 0; row < ROWS; row++)
      for (int column = 0; column < 16; column++) begin
        index = row * 16 + column;
        check_cell({name, ", default die"}, row, column, quiet.response[row][column], quiet.drawn[row][column],
                   quiet.low[index], quiet.high[index], quiet.tilt_current, mode);
        check_cell({name, ", second die"}, row, column, second.response[row][column], second.drawn[row][column],
                   second.low[index], second.high[index], second.tilt_current, TILT_NONE);
      end
  endtask

  // ONE ENROLLMENT
  // enroll rises offset ns after a rising edge, with the tilt pin set to pin at
  // the same time, and falls drop_offset ns after the rising edge that captures
  // the last word; gap idle rising edges follow the return to standby. Where
  // change_cycle is not negative, the pin moves to later_pin 3 ns after that
  // rising edge from wake, and stays there for the next enrollment.
  task automatic enrollment(input int number, input realtime offset, input int reads,
                            input realtime drop_offset, input int gap, input logic [1:0] pin,
                            input int change_cycle = -1, input logic [1:0] later_pin = 2'b00);
    realtime wake_edge, sample_edge;
    string   name;
    edge_t   which;
    tilt_t   mode;
    name = $sformatf("enrollment %0d", number);
    enrollment_number = number;
    reads_made = 0;
    words_taken = 0;
    clear_edges();
    case (pin)
      2'b01:   mode = TILT_ONE;
      2'b10:   mode = TILT_ZERO;
      default: mode = TILT_NONE;
    endcase

    @(posedge clk);
    row_addr = row_of(number, 0);
    #(offset) {enroll, tilt} = {1'b1, pin};
    wake_edge = last_rise + 3 * PERIOD;
    reading_out = 1'b1;
    wake_expected = wake_edge;
    mode_expected = mode;
    tracing = 1'b1;
    if (change_cycle >= 0) begin
      move_time = wake_edge + change_cycle * PERIOD + 3.0;
      move_pin = later_pin;
    end

    fork
      wait (rd_en === 1'b1);
      begin
        repeat (READ_LIMIT) @(posedge clk);
        check(1'b0, {name, ": rd_en rises within the read limit"});
      end
    join_any
    disable fork;
    check(quiet.decided === 1'b1 && noisy.decided === 1'b1 && second.decided === 1'b1 &&
          quiet.warned === 1'b0 && noisy.warned === 1'b0 && second.warned === 1'b0,
          {name, ": the models decided their cells"});
    check_decisions(name, mode);

    fork
      wait (words_taken == reads);
      repeat (reads + 4) @(posedge clk);
    join_any
    disable fork;
    wait_until(last_rise + drop_offset);
    enroll = 1'b0;
    sample_edge = last_rise + PERIOD;
    wait_until(sample_edge + 2 * PERIOD + 0.001);
    reading_out = 1'b0;

    // done stays high through the synchroniser, for two more words
    check(words_taken == reads + 2, $sformatf("%s: %0d words captured, %0d expected", name, words_taken, reads + 2));

    // Phase lengths at the model's pins
    check(edge_time[WAKE_RISE] == wake_edge, {name, ": wake rises at the second edge after enroll is sampled"});
    check(edge_time[STANDBY_FALL] == edge_time[WAKE_RISE], {name, ": standby falls with wake"});
    check(edge_time[BIAS_RISE] == edge_time[WAKE_RISE], {name, ": bias_en rises with wake"});
    check(edge_time[EQ_RISE] == edge_time[WAKE_RISE], {name, ": eq rises with wake"});
    check(cycles(edge_time[EQ_RISE], edge_time[EQ_FALL]) == EQ_CYCLES,
          $sformatf("%s: eq lasts %0.1f cycles, EQ_CYCLES is %0d", name,
                    cycles(edge_time[EQ_RISE], edge_time[EQ_FALL]), EQ_CYCLES));
    check(cycles(edge_time[WAKE_RISE], edge_time[PCH_RISE]) == WAKE_CYCLES,
          $sformatf("%s: wake phase lasts %0.1f cycles, WAKE_CYCLES is %0d", name,
                    cycles(edge_time[WAKE_RISE], edge_time[PCH_RISE]), WAKE_CYCLES));
    check(cycles(edge_time[PCH_RISE], edge_time[PCH_FALL]) == PRECHARGE_CYCLES,
          $sformatf("%s: precharge lasts %0.1f cycles, PRECHARGE_CYCLES is %0d", name,
                    cycles(edge_time[PCH_RISE], edge_time[PCH_FALL]), PRECHARGE_CYCLES));
    for (int k = 0; k < 8; k++) begin
      check(step_rises[k] == 1, $sformatf("%s: step[%0d] rises once, %0d times", name, k, step_rises[k]));
      check(cycles(edge_time[PCH_FALL], step_time[k]) == k * STEP_CYCLES,
            $sformatf("%s: step[%0d] rises at ramp cycle %0.1f, expected %0d", name, k,
                      cycles(edge_time[PCH_FALL], step_time[k]), k * STEP_CYCLES));
    end
    check(cycles(step_time[7], edge_time[FOOT_RISE]) == STEP_CYCLES,
          $sformatf("%s: the last ramp step lasts %0.1f cycles, STEP_CYCLES is %0d", name,
                    cycles(step_time[7], edge_time[FOOT_RISE]), STEP_CYCLES));
    check(edge_time[BIAS_FALL] == edge_time[FOOT_RISE], {name, ": bias_en falls as foot_on rises"});
    check(cycles(edge_time[FOOT_RISE], edge_time[RD_EN_RISE]) == LATCH_CYCLES + 0.5,
          $sformatf("%s: rd_en rises %0.1f cycles after foot_on, LATCH_CYCLES + 0.5 is %0.1f", name,
                    cycles(edge_time[FOOT_RISE], edge_time[RD_EN_RISE]), LATCH_CYCLES + 0.5));
    check(cycles(edge_time[WAKE_RISE], edge_time[RD_EN_RISE]) == ENROLL_CYCLES + 0.5,
          {name, ": the read phase starts ENROLL_CYCLES after wake"});
    check(cycles(edge_time[RD_EN_RISE], edge_time[DONE_RISE]) == 1.0, {name, ": done rises one cycle after rd_en"});

    // Holds, from the end of eq to the PCH rise on one side and to the PCH fall on the other
    if (mode == TILT_ONE) begin
      check(edge_time[HOLD_BL_RISE] == edge_time[EQ_FALL] && edge_time[HOLD_BLB_RISE] == edge_time[EQ_FALL],
            {name, ": both holds rise as eq falls"});
      check(edge_time[HOLD_BL_FALL] == edge_time[PCH_RISE], {name, ": toward 1, hold_bl falls as PCH rises"});
      check(edge_time[HOLD_BLB_FALL] == edge_time[PCH_FALL], {name, ": toward 1, hold_blb falls as PCH falls"});
    end else if (mode == TILT_ZERO) begin
      check(edge_time[HOLD_BL_RISE] == edge_time[EQ_FALL] && edge_time[HOLD_BLB_RISE] == edge_time[EQ_FALL],
            {name, ": both holds rise as eq falls"});
      check(edge_time[HOLD_BLB_FALL] == edge_time[PCH_RISE], {name, ": toward 0, hold_blb falls as PCH rises"});
      check(edge_time[HOLD_BL_FALL] == edge_time[PCH_FALL], {name, ": toward 0, hold_bl falls as PCH falls"});
    end

    // One rise and one fall of each control, and of each hold in a tilt
    for (int e = 0; e < EDGES; e++) begin
      which = edge_t'(e);
      check(edge_count[e] == (e < CONTROL_EDGES || mode != TILT_NONE ? 1 : 0),
            $sformatf("%s: %s seen %0d times in mode %s", name, which.name(), edge_count[e], mode.name()));
    end

    // Return to standby
    check(cycles(sample_edge, edge_time[RD_EN_FALL]) == 1.5,
          {name, ": rd_en falls at the falling edge after the synchronised enroll"});
    check(edge_time[DONE_FALL] == edge_time[RD_EN_FALL], {name, ": done falls with rd_en"});
    check(cycles(sample_edge, edge_time[STANDBY_RISE]) == 2.0,
          {name, ": standby rises one cycle after the synchronised enroll falls"});
    check(outputs === 22'd1, {name, ": every output at its standby level"});

    reference_taken = 1'b1;
    tracing = 1'b0;
    repeat (gap) @(posedge clk);
  endtask

  // RUN
  initial begin
    $timeformat(-9, 3, " ns", 0);
    clear_edges();
    #25 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    running = 1'b1;

    // The row order can only be told apart on words that differ.
    for (int a = 0; a < ROWS; a++)
      for (int b = a + 1; b < ROWS; b++) begin
        check(quiet.response[a] !== quiet.response[b], $sformatf("rows %0d and %0d of the default die differ", a, b));
        check(second.response[a] !== second.response[b], $sformatf("rows %0d and %0d of the second die differ", a, b));
      end

    // Normal enrollments; the first is the reference of the controls
    enrollment(0, 3.0, 16, 5.0, 0, 2'b00);
    enrollment(1, 13.0, 20, 15.0, 3, 2'b00);
    enrollment(2, 19.0, 16, 1.0, 1, 2'b00);
    enrollment(3, 7.0, 1, 11.0, 6, 2'b00);

    // Each tilt, and the fourth code as normal
    enrollment(4, 3.0, 16, 5.0, 2, 2'b01);
    enrollment(5, 13.0, 16, 15.0, 0, 2'b10);
    enrollment(6, 7.0, 4, 11.0, 1, 2'b11);

    // The pin moves during an enrollment: just ahead of the holds, in
    // precharge and in the read phase. Only the next enrollment follows it.
    enrollment(7, 19.0, 4, 1.0, 1, 2'b10, EQ_CYCLES - 2, 2'b01);
    enrollment(8, 3.0, 4, 5.0, 1, 2'b01, WAKE_CYCLES + PRECHARGE_CYCLES / 2, 2'b10);
    enrollment(9, 13.0, 4, 5.0, 1, 2'b10, ENROLL_CYCLES + 1, 2'b00);
    enrollment(10, 7.0, 4, 11.0, 3, 2'b00);

    check(noise_flips > 0, "the model with noise flipped a cell, so its words were compared with flips present");
    check(tilt_reversals > 0, "a tilt reversed a cell, so the tilted words were compared with reversals present");
    $display("noise flips seen: %0d", noise_flips);
    $display("cells reversed by a tilt: %0d", tilt_reversals);
    $display("puf_logic_tb: %0d checks, %0d failures", passed + failed, failed);
    $finish_and_return(failed == 0 ? 0 : 3);
  end

  // Bounded run: a hang prints no summary line.
  initial begin
    #100us;
    $display("timed out at %0t, with no summary", $realtime);
    $finish_and_return(2);
  end

endmodule
