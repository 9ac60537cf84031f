// Enrolls the macro model under the sequencer with a chosen tilt and prints each enrollment's words and energy.
`timescale 1ns / 1ps

module tilt_tb;
  import puf_pkg::*;

  localparam realtime PERIOD     = 20.0;
  localparam realtime SETTLE     = 0.001;
  localparam int      ROWS       = 16;
  localparam int      READ_LIMIT = WAKE_CYCLES + PRECHARGE_CYCLES + RAMP_STEPS * STEP_CYCLES + LATCH_CYCLES + 8;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        enroll = 1'b0;
  logic [3:0]  row_addr = 4'd0;
  logic [1:0]  tilt = 2'b00;
  logic        wake, bias_en, eq, pch, foot_on, rd_en, done, standby, hold_bl, hold_blb;
  logic [7:0]  step;
  logic [3:0]  addr_q;
  logic [15:0] row_word;
  real         energy;

  puf_seq sequencer (.*);

  // HOLD FAULTS
  // both: each hold pin of the model follows either hold of the sequencer.
  // moved: hold_blb drops for one cycle in the middle of precharge.
  string fault = "none";
  logic  model_bl, model_blb, joined = 1'b0, cut = 1'b0;

  assign model_bl  = joined ? hold_bl | hold_blb : hold_bl;
  assign model_blb = joined ? hold_bl | hold_blb : hold_blb & !cut;

  puf_model model (
    .clk, .wake, .bias_en, .eq, .pch, .step, .foot_on, .rd_en, .addr_q, .standby,
    .hold_bl(model_bl), .hold_blb(model_blb), .row_word, .energy
  );

  always #(PERIOD / 2) clk = ~clk;

  always @(posedge pch)
    if (fault == "moved") begin
      repeat (PRECHARGE_CYCLES / 2) @(posedge clk);
      cut <= 1'b1;
      @(posedge clk);
      cut <= 1'b0;
    end

  // ONE ENROLLMENT
  // Energy from the request at a falling edge to the rise of rd_en, and the
  // sixteen words read in order.
  task automatic enroll_once(input int number);
    real         start, enroll_energy;
    logic [15:0] words [ROWS];
    string       line;

    row_addr = 4'd0;
    @(negedge clk);
    enroll = 1'b1;
    #SETTLE start = energy;
    fork
      @(posedge rd_en);
      begin
        repeat (READ_LIMIT) @(posedge clk);
        $fatal(1, "tilt_tb: no read phase within %0d cycles of enrollment %0d", READ_LIMIT, number);
      end
    join_any
    disable fork;
    #SETTLE enroll_energy = energy - start;

    for (int edge_number = 1; edge_number <= ROWS + 1; edge_number++) begin
      @(posedge clk);
      if (edge_number >= 2) words[edge_number - 2] = row_word;
      if (edge_number < ROWS) #3 row_addr = 4'(edge_number);
    end
    line = $sformatf("enrollment %0d energy %.17g words", number, enroll_energy);
    for (int row = 0; row < ROWS; row++) line = {line, $sformatf(" %h", words[row])};
    $display("%s", line);

    #2 enroll = 1'b0;
    repeat (4) @(posedge clk);
  endtask

  initial begin
    int enrollments, code;
    enrollments = 1;
    code = 0;
    void'($value$plusargs("enrollments=%d", enrollments));
    void'($value$plusargs("tilt=%d", code));
    void'($value$plusargs("hold_fault=%s", fault));
    if (fault != "none" && fault != "both" && fault != "moved") $fatal(1, "tilt_tb: unknown hold fault '%s'", fault);
    joined = fault == "both";
    if (code < 0 || code > 3) $fatal(1, "tilt_tb: +tilt=%0d is not a pin code", code);
    tilt = 2'(code);

    #25 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    for (int number = 0; number < enrollments; number++) enroll_once(number);
    $display("done %0d", enrollments);
    $finish;
  end

endmodule
