// Self-checking Icarus testbench of the enrollment sequencer.
`timescale 1ns / 1ps

module puf_seq_tb;
  import puf_pkg::*;

  localparam realtime PERIOD        = 20.0;
  localparam int      ENROLL_CYCLES = WAKE_CYCLES + PRECHARGE_CYCLES + RAMP_CYCLES + LATCH_CYCLES;
  localparam realtime NEVER         = -1.0;
  localparam int      TRACE_CYCLES  = ENROLL_CYCLES + 3;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       enroll = 1'b0;
  logic [3:0] row_addr = 4'd0;
  logic [1:0] tilt = 2'b00;
  logic       wake, bias_en, eq, pch, foot_on, rd_en, done, standby, hold_bl, hold_blb;
  logic [7:0] step;
  logic [3:0] addr_q;

  // $isunknown of a concatenation can be wrong in Icarus 13, so the outputs are
  // gathered in one vector first.
  logic [21:0] outputs;
  logic [15:0] controls;  // all but the holds and addr_q

  assign outputs = {hold_bl, hold_blb, wake, bias_en, eq, pch, step, foot_on, rd_en, addr_q, done, standby};
  assign controls = {wake, bias_en, eq, pch, step, foot_on, rd_en, done, standby};

  puf_seq dut (.*);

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

  function automatic bit in_standby();
    return outputs === 22'd1;
  endfunction

  // The mode that a tilt pin asks for, written out here rather than taken
  // from the package, so that a wrong decode there shows.
  function automatic tilt_t mode_of(input logic [1:0] pin);
    case (pin)
      2'b01:   return TILT_ONE;
      2'b10:   return TILT_ZERO;
      default: return TILT_NONE;
    endcase
  endfunction

  // EDGE TIMES
  realtime last_rise = NEVER, last_fall = NEVER;
  realtime t_wake, t_standby_fall, t_standby_rise, t_eq_rise, t_eq_fall, t_bias_rise, t_bias_fall;
  realtime t_pch_rise, t_pch_fall, t_foot, t_rd_en, t_rd_en_fall, t_done, t_done_fall;
  realtime t_bl_rise, t_bl_fall, t_blb_rise, t_blb_fall;
  int      hold_edges;
  realtime t_step[8];
  logic [7:0] step_last = '0;

  always @(posedge clk) last_rise = $realtime;
  always @(negedge clk) last_fall = $realtime;

  always @(posedge wake)    t_wake = $realtime;
  always @(negedge standby) t_standby_fall = $realtime;
  always @(posedge standby) t_standby_rise = $realtime;
  always @(posedge eq)      t_eq_rise = $realtime;
  always @(negedge eq)      t_eq_fall = $realtime;
  always @(posedge bias_en) t_bias_rise = $realtime;
  always @(negedge bias_en) t_bias_fall = $realtime;
  always @(posedge pch)     t_pch_rise = $realtime;
  always @(negedge pch)     t_pch_fall = $realtime;
  always @(posedge foot_on) t_foot = $realtime;
  always @(posedge rd_en)   t_rd_en = $realtime;
  always @(negedge rd_en)   t_rd_en_fall = $realtime;
  always @(posedge done)    t_done = $realtime;
  always @(negedge done)    t_done_fall = $realtime;
  always @(posedge hold_bl)  t_bl_rise = $realtime;
  always @(negedge hold_bl)  t_bl_fall = $realtime;
  always @(posedge hold_blb) t_blb_rise = $realtime;
  always @(negedge hold_blb) t_blb_fall = $realtime;
  always @(hold_bl)  if ($realtime > 0) hold_edges++;
  always @(hold_blb) if ($realtime > 0) hold_edges++;

  always @(step)
    if (!$isunknown(step)) begin
      for (int k = 0; k < 8; k++)
        if (step[k] && !step_last[k]) t_step[k] = $realtime;
      step_last = step;
      check(((step + 8'd1) & step) == 8'd0, $sformatf("step %b is a thermometer code", step));
    end

  task automatic clear_times();
    t_wake = NEVER;
    t_standby_fall = NEVER;
    t_standby_rise = NEVER;
    t_eq_rise = NEVER;
    t_eq_fall = NEVER;
    t_bias_rise = NEVER;
    t_bias_fall = NEVER;
    t_pch_rise = NEVER;
    t_pch_fall = NEVER;
    t_foot = NEVER;
    t_rd_en = NEVER;
    t_rd_en_fall = NEVER;
    t_done = NEVER;
    t_done_fall = NEVER;
    t_bl_rise = NEVER;
    t_bl_fall = NEVER;
    t_blb_rise = NEVER;
    t_blb_fall = NEVER;
    hold_edges = 0;
    for (int k = 0; k < 8; k++) t_step[k] = NEVER;
  endtask

  // EDGE DISCIPLINE
  // Out of reset, the phase controls move only on rising edges and the read
  // controls only on falling edges. Reset itself clears them at once.
  always @(wake, bias_en, eq, pch, step, foot_on, standby, hold_bl, hold_blb)
    if (rst_n === 1'b1 && $realtime > 0)
      check($realtime == last_rise, "a phase control moved off the rising edge");

  always @(rd_en, addr_q, done)
    if (rst_n === 1'b1 && $realtime > 0)
      check($realtime == last_fall, "rd_en, addr_q or done moved off the falling edge");

  always @(posedge clk, negedge clk)
    if ($realtime > 0 && $isunknown(outputs))
      check(1'b0, "an output is unknown at a clock edge");

  // CONTROLS CYCLE BY CYCLE
  // Counted in rising edges from the wake edge. The holds follow the package's
  // counts for the latched mode, and every other control is the same as in
  // the first enrollment, which is a normal one.
  realtime     wake_expected = NEVER;
  tilt_t       mode_expected = TILT_NONE;
  logic [15:0] reference_trace [TRACE_CYCLES];
  bit          reference_taken = 1'b0;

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
    if (rst_n === 1'b1 && wake_expected != NEVER) begin
      int cycle;
      #0.001;
      cycle = $rtoi($floor((last_rise - wake_expected) / PERIOD + 0.5));
      if (cycle >= 0 && cycle < TRACE_CYCLES) begin
        check({hold_bl, hold_blb} === holds_at(mode_expected, cycle),
              $sformatf("cycle %0d from wake: holds %b%b, %b expected in mode %s", cycle, hold_bl, hold_blb,
                        holds_at(mode_expected, cycle), mode_expected.name()));
        if (!reference_taken)
          reference_trace[cycle] = controls;
        else
          check(controls === reference_trace[cycle],
                $sformatf("cycle %0d from wake: controls %b, %b in the first enrollment", cycle, controls,
                          reference_trace[cycle]));
        if (cycle == TRACE_CYCLES - 1) begin
          reference_taken = 1'b1;
          wake_expected = NEVER;
        end
      end
    end

  task automatic expect_wake(input realtime wake_edge, input tilt_t mode);
    wake_expected = wake_edge;
    mode_expected = mode;
  endtask

  // A reset or a dropped enroll ends the comparison.
  always @(negedge rst_n) wake_expected = NEVER;
  always @(negedge enroll) wake_expected = NEVER;

  // ARRAY READ MODEL
  // A read takes the row of addr_q at the rising edge, and its word reaches
  // row_word a little later, where it is held until the next read.
  logic [15:0] row_word;
  logic [3:0]  sampled_last, sampled_before;
  int          words_checked;

  function automatic logic [15:0] word_of(input logic [3:0] row);
    return {row, ~row, row ^ 4'b0101, row + 4'd3};
  endfunction

  always @(posedge clk)
    if (rd_en === 1'b1) row_word <= #2 word_of(addr_q);

  always @(negedge clk) begin
    sampled_before = sampled_last;
    sampled_last   = row_addr;
  end

  always @(posedge clk)
    if (done === 1'b1) begin
      check(row_word === word_of(sampled_before),
            $sformatf("row_word %h is the word of row %0d, sampled 1.5 cycles earlier", row_word, sampled_before));
      words_checked++;
    end

  // SEQUENCES
  // enroll rises 3 ns after a rising edge, so the synchroniser takes it at
  // the next edge and wake rises at the third edge.
  task automatic raise_enroll(output realtime wake_edge, input logic [1:0] pin = 2'b00);
    clear_times();
    @(posedge clk);
    #3 {enroll, tilt} = {1'b1, pin};
    wake_edge = last_rise + 3 * PERIOD;
    expect_wake(wake_edge, mode_of(pin));
  endtask

  task automatic check_enrollment(input realtime wake_edge, input string name, input tilt_t mode = TILT_NONE);
    wait_until(wake_edge + (ENROLL_CYCLES + 2) * PERIOD + 1);
    check(t_wake == wake_edge, {name, ": wake rises at the expected edge"});
    check(t_standby_fall == t_wake, {name, ": standby falls with wake"});
    check(t_bias_rise == t_wake, {name, ": bias_en rises with wake"});
    check(t_eq_rise == t_wake, {name, ": eq rises with wake"});
    check(cycles(t_wake, t_eq_fall) == EQ_CYCLES, {name, ": eq lasts EQ_CYCLES"});
    check(cycles(t_wake, t_pch_rise) == WAKE_CYCLES, {name, ": wake phase lasts WAKE_CYCLES"});
    check(cycles(t_pch_rise, t_pch_fall) == PRECHARGE_CYCLES, {name, ": precharge lasts PRECHARGE_CYCLES"});
    for (int k = 0; k < 8; k++)
      check(cycles(t_pch_fall, t_step[k]) == k * STEP_CYCLES,
            $sformatf("%s: step[%0d] rises at ramp cycle %0d", name, k, k * STEP_CYCLES));
    check(cycles(t_pch_fall, t_foot) == RAMP_CYCLES, {name, ": ramp lasts RAMP_CYCLES"});
    check(t_bias_fall == t_foot, {name, ": bias_en falls as foot_on rises"});
    check(cycles(t_wake, t_rd_en) == ENROLL_CYCLES + 0.5, {name, ": rd_en rises at the first falling edge of the read phase"});
    check(cycles(t_rd_en, t_done) == 1.0, {name, ": done rises one falling edge after rd_en"});
    check(wake && bias_en == 1'b0 && eq == 1'b0 && pch == 1'b0 && step == 8'hff && foot_on && rd_en && done && !standby,
          {name, ": read phase controls"});
    check(hold_bl == 1'b0 && hold_blb == 1'b0, {name, ": both holds low in the read phase"});
    case (mode)
      TILT_ONE: begin
        check(t_bl_rise == t_eq_fall && t_blb_rise == t_eq_fall, {name, ": both holds rise as eq falls"});
        check(t_bl_fall == t_pch_rise, {name, ": hold_bl falls as PCH rises"});
        check(t_blb_fall == t_pch_fall, {name, ": hold_blb falls as PCH falls"});
        check(hold_edges == 4, $sformatf("%s: the holds move 4 times, %0d seen", name, hold_edges));
      end
      TILT_ZERO: begin
        check(t_bl_rise == t_eq_fall && t_blb_rise == t_eq_fall, {name, ": both holds rise as eq falls"});
        check(t_blb_fall == t_pch_rise, {name, ": hold_blb falls as PCH rises"});
        check(t_bl_fall == t_pch_fall, {name, ": hold_bl falls as PCH falls"});
        check(hold_edges == 4, $sformatf("%s: the holds move 4 times, %0d seen", name, hold_edges));
      end
      default:
        check(hold_edges == 0, $sformatf("%s: the holds stay low, %0d edges seen", name, hold_edges));
    endcase
  endtask

  // TILT PIN MOVES
  // Each is made 3 ns after a rising edge, counted from wake. They are kept in
  // a list, because Icarus 13 loses the arguments of a forked automatic task.
  localparam int MOVES = 8;

  realtime    move_time [MOVES];
  logic [1:0] move_pin [MOVES];
  int         moves = 0;

  task automatic move_tilt(input realtime wake_edge, input int cycle, input logic [1:0] pin);
    move_time[moves] = wake_edge + cycle * PERIOD + 3;
    move_pin[moves] = pin;
    moves++;
  endtask

  always @(posedge clk) begin
    #3;
    for (int k = 0; k < moves; k++)
      if (move_time[k] == $realtime) tilt = move_pin[k];
  end

  // Rows are read in a scrambled order, each address set 3 ns after a
  // rising edge.
  task automatic read_rows(input int count, input string name);
    words_checked = 0;
    for (int i = 0; i < count; i++) begin
      @(posedge clk);
      #3 row_addr = 4'((5 * i + 3) % 16);
    end
    repeat (2) @(posedge clk);
    #1 check(words_checked == count + 2, $sformatf("%s: %0d words captured while done is high", name, words_checked));
  endtask

  // enroll falls 5 ns after a rising edge. The synchroniser sees it one edge
  // later, rd_en and done fall half a cycle after that, and the rest at the
  // following edge.
  task automatic drop_enroll(input string name, input bit reading);
    realtime first_edge;
    @(posedge clk);
    #5 enroll = 1'b0;
    first_edge = last_rise + PERIOD;
    wait_until(first_edge + 2 * PERIOD + 1);
    check(in_standby(), {name, ": every output in standby one cycle after the synchronised enroll falls"});
    check(cycles(first_edge, t_standby_rise) == 2.0, {name, ": standby rises one cycle after the synchronised enroll falls"});
    if (reading) begin
      check(cycles(first_edge, t_rd_en_fall) == 1.5, {name, ": rd_en falls on the falling edge after the synchronised enroll"});
      check(t_done_fall == t_rd_en_fall, {name, ": done falls with rd_en"});
    end else begin
      check(t_rd_en == NEVER, {name, ": rd_en never rose"});
    end
  endtask

  initial begin
    realtime wake_edge, release_edge;
    $timeformat(-9, 1, " ns", 0);
    clear_times();

    // Reset from power-up
    rst_n = 1'b0;
    #1 check(in_standby(), "reset gives standby outputs with no unknowns");
    #24 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #1 check(in_standby(), "standby holds while enroll is low");

    // Enrollment, 16 reads, enroll falls mid-read
    raise_enroll(wake_edge);
    check_enrollment(wake_edge, "first enrollment");
    read_rows(16, "first enrollment");
    drop_enroll("enroll falls mid-read", 1'b1);

    // Enroll falls mid-ramp
    repeat (5) @(posedge clk);
    raise_enroll(wake_edge);
    wait (step[3] === 1'b1);
    drop_enroll("enroll falls mid-ramp", 1'b0);
    check(t_foot == NEVER, "enroll falls mid-ramp: foot_on never rose");

    // Reset mid-ramp, then a whole enrollment with enroll still high
    repeat (5) @(posedge clk);
    raise_enroll(wake_edge);
    wait (step[2] === 1'b1);
    #7 rst_n = 1'b0;
    #1 check(in_standby(), "reset mid-ramp gives standby outputs at once");
    clear_times();
    repeat (2) @(posedge clk);
    #7 rst_n = 1'b1;
    release_edge = last_rise + PERIOD;
    expect_wake(release_edge + 4 * PERIOD, TILT_NONE);
    check_enrollment(release_edge + 4 * PERIOD, "enrollment after reset");
    read_rows(4, "enrollment after reset");
    drop_enroll("enroll falls after the reset enrollment", 1'b1);

    // Tilt toward 1 and toward 0, and the fourth code as normal
    repeat (3) @(posedge clk);
    raise_enroll(wake_edge, 2'b01);
    check_enrollment(wake_edge, "tilt toward 1", TILT_ONE);
    read_rows(4, "tilt toward 1");
    drop_enroll("enroll falls after the tilt toward 1", 1'b1);

    repeat (3) @(posedge clk);
    raise_enroll(wake_edge, 2'b10);
    check_enrollment(wake_edge, "tilt toward 0", TILT_ZERO);
    read_rows(4, "tilt toward 0");
    drop_enroll("enroll falls after the tilt toward 0", 1'b1);

    repeat (3) @(posedge clk);
    raise_enroll(wake_edge, 2'b11);
    check_enrollment(wake_edge, "tilt code 11", TILT_NONE);
    read_rows(4, "tilt code 11");
    drop_enroll("enroll falls after the tilt code 11", 1'b1);

    // The pin moves just after the edge that samples enroll, two cycles before
    // the holds would rise and twice in precharge. The enrollment keeps the
    // mode sampled with enroll, and the next one takes the pin.
    repeat (3) @(posedge clk);
    raise_enroll(wake_edge, 2'b01);
    move_tilt(wake_edge, -2, 2'b10);
    move_tilt(wake_edge, EQ_CYCLES - 2, 2'b00);
    move_tilt(wake_edge, WAKE_CYCLES + 3, 2'b11);
    move_tilt(wake_edge, WAKE_CYCLES + 9, 2'b10);
    check_enrollment(wake_edge, "tilt pin moved during a tilt toward 1", TILT_ONE);
    drop_enroll("enroll falls after the moved pin", 1'b1);

    repeat (3) @(posedge clk);
    clear_times();
    @(posedge clk);
    #3 enroll = 1'b1;
    wake_edge = last_rise + 3 * PERIOD;
    expect_wake(wake_edge, TILT_ZERO);
    check_enrollment(wake_edge, "next enrollment after the moved pin", TILT_ZERO);
    drop_enroll("enroll falls after the next enrollment", 1'b1);

    // A pin that moves in standby, long before enroll, is the one taken
    repeat (3) @(posedge clk);
    #3 tilt = 2'b01;
    repeat (5) @(posedge clk);
    clear_times();
    @(posedge clk);
    #3 enroll = 1'b1;
    wake_edge = last_rise + 3 * PERIOD;
    expect_wake(wake_edge, TILT_ONE);
    check_enrollment(wake_edge, "pin set in standby", TILT_ONE);
    drop_enroll("enroll falls after the pin set in standby", 1'b1);

    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0);
  end

  // Bounded run
  initial begin
    #100us;
    check(1'b0, "testbench timed out");
    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(1);
  end

endmodule
