// Self-checking Icarus testbench of the enrollment sequencer.
`timescale 1ns / 1ps

module puf_seq_tb;
  import puf_pkg::*;

  localparam realtime PERIOD        = 20.0;
  localparam int      ENROLL_CYCLES = WAKE_CYCLES + PRECHARGE_CYCLES + RAMP_CYCLES + LATCH_CYCLES;
  localparam realtime NEVER         = -1.0;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       enroll = 1'b0;
  logic [3:0] row_addr = 4'd0;
  logic       wake, bias_en, eq, pch, foot_on, rd_en, done, standby;
  logic [7:0] step;
  logic [3:0] addr_q;

  // $isunknown of a concatenation can be wrong in Icarus 13, so the outputs are
  // gathered in one vector first.
  logic [19:0] outputs;

  assign outputs = {wake, bias_en, eq, pch, step, foot_on, rd_en, addr_q, done, standby};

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
    return outputs === 20'd1;
  endfunction

  // EDGE TIMES
  realtime last_rise = NEVER, last_fall = NEVER;
  realtime t_wake, t_standby_fall, t_standby_rise, t_eq_rise, t_eq_fall, t_bias_rise, t_bias_fall;
  realtime t_pch_rise, t_pch_fall, t_foot, t_rd_en, t_rd_en_fall, t_done, t_done_fall;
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
    for (int k = 0; k < 8; k++) t_step[k] = NEVER;
  endtask

  // EDGE DISCIPLINE
  // Out of reset, the phase controls move only on rising edges and the read
  // controls only on falling edges. Reset itself clears them at once.
  always @(wake, bias_en, eq, pch, step, foot_on, standby)
    if (rst_n === 1'b1 && $realtime > 0)
      check($realtime == last_rise, "a phase control moved off the rising edge");

  always @(rd_en, addr_q, done)
    if (rst_n === 1'b1 && $realtime > 0)
      check($realtime == last_fall, "rd_en, addr_q or done moved off the falling edge");

  always @(posedge clk, negedge clk)
    if ($realtime > 0 && $isunknown(outputs))
      check(1'b0, "an output is unknown at a clock edge");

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
  task automatic raise_enroll(output realtime wake_edge);
    clear_times();
    @(posedge clk);
    #3 enroll = 1'b1;
    wake_edge = last_rise + 3 * PERIOD;
  endtask

  task automatic check_enrollment(input realtime wake_edge, input string name);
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
  endtask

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
    check_enrollment(release_edge + 4 * PERIOD, "enrollment after reset");
    read_rows(4, "enrollment after reset");
    drop_enroll("enroll falls after the reset enrollment", 1'b1);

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
