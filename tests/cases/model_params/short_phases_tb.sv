// Drives the macro model with one enrollment of chosen phase lengths and then a whole one.
`timescale 1ns / 1ps

module short_phases_tb;
  import puf_pkg::*;

  localparam realtime PERIOD = 20.0;

  logic        clk = 1'b0;
  logic        wake = 1'b0, bias_en = 1'b0, eq = 1'b0, pch = 1'b0, foot_on = 1'b0, rd_en = 1'b0;
  logic        standby = 1'b1;
  logic        hold_bl = 1'b0, hold_blb = 1'b0;
  logic [7:0]  step = '0;
  logic [3:0]  addr_q = '0;
  logic [15:0] row_word;
  real         energy;

  puf_model model (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Controls move just after a rising edge and the read controls after a
  // falling edge, as from the sequencer.
  task automatic enrollment(input int wake_cycles, input int precharge_cycles, input int ramp_steps,
                            input string name);
    @(posedge clk);
    {wake, standby, bias_en, eq} <= 4'b1011;
    repeat (wake_cycles) @(posedge clk);
    {eq, pch} <= 2'b01;
    repeat (precharge_cycles) @(posedge clk);
    pch <= 1'b0;
    for (int k = 0; k < ramp_steps; k++) begin
      step[k] <= 1'b1;
      repeat (STEP_CYCLES) @(posedge clk);
    end
    {foot_on, bias_en, step} <= {2'b10, 8'hff};
    repeat (LATCH_CYCLES) @(posedge clk);
    @(negedge clk);
    {rd_en, addr_q} <= {1'b1, 4'd0};
    @(posedge clk);
    @(posedge clk);
    $display("%s_word %h", name, row_word);
    @(negedge clk);
    rd_en <= 1'b0;
    @(posedge clk);
    {wake, standby, foot_on, step} <= {2'b01, 1'b0, 8'h00};
    repeat (3) @(posedge clk);
    $display("%s_standby_word %h", name, row_word);
  endtask

  initial begin
    int wake_cycles, precharge_cycles, ramp_steps;
    wake_cycles = WAKE_CYCLES;
    precharge_cycles = PRECHARGE_CYCLES;
    ramp_steps = RAMP_STEPS;
    void'($value$plusargs("wake_cycles=%d", wake_cycles));
    void'($value$plusargs("precharge_cycles=%d", precharge_cycles));
    void'($value$plusargs("ramp_steps=%d", ramp_steps));
    repeat (3) @(posedge clk);
    enrollment(wake_cycles, precharge_cycles, ramp_steps, "first");
    enrollment(WAKE_CYCLES, PRECHARGE_CYCLES, RAMP_STEPS, "second");
    $finish;
  end

endmodule
