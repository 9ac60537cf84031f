// Icarus testbench of the macro model under the enrollment sequencer.
`timescale 1ns / 1ps

module puf_model_tb;
  import puf_pkg::*;

  localparam realtime PERIOD        = 20.0;
  localparam realtime SETTLE        = 0.001;  // read the energy 1 ps after the event it belongs to
  localparam realtime STANDBY_TIME  = 1000.0;
  localparam int      ROWS          = 16;
  localparam int      ENROLL_CYCLES = WAKE_CYCLES + PRECHARGE_CYCLES + RAMP_CYCLES + LATCH_CYCLES;
  localparam int      READ_LIMIT    = ENROLL_CYCLES + 8;  // cycles from the request to rd_en
  localparam int      STANDBY_LIMIT = 8;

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

  puf_model model (
    .clk, .wake, .bias_en, .eq, .pch, .step, .foot_on, .rd_en, .addr_q, .standby, .hold_bl, .hold_blb,
    .row_word, .energy
  );

  always #(PERIOD / 2) clk = ~clk;

  // OPTIONS
  int    enrollments = 1;
  string flips_path;
  int    flips_file = 0;

  // RESULTS
  real         enroll_energy, read_energy;
  longint      noise_flips = 0;
  logic [15:0] first_words [ROWS];

  // ONE ENROLLMENT
  // The request is made at a falling edge, where the model has just brought
  // its energy up to date. The address runs from row 0 at the falling edge
  // where rd_en rises and moves after each rising edge, so that the word
  // captured at each rising edge with done high is the next row.
  task automatic enroll_once(input int number);
    real start, read_start, read_end;
    int  flips;
    logic [15:0] word;

    row_addr = 4'd0;
    @(negedge clk);
    enroll = 1'b1;
    #SETTLE start = energy;

    fork
      @(posedge rd_en);
      begin
        repeat (READ_LIMIT) @(posedge clk);
        $fatal(1, "puf_model_tb: no read phase within %0d cycles of enrollment %0d", READ_LIMIT, number);
      end
    join_any
    disable fork;
    #SETTLE read_start = energy;

    flips = 0;
    for (int edge_number = 1; edge_number <= ROWS + 1; edge_number++) begin
      @(posedge clk);
      if (edge_number >= 2) begin
        if (done !== 1'b1) $fatal(1, "puf_model_tb: done missing at read edge %0d of enrollment %0d", edge_number, number);
        word = row_word;
        if ($isunknown(word))
          $fatal(1, "puf_model_tb: row_word %b of row %0d is unknown in enrollment %0d", word, edge_number - 2, number);
        flips += $countones(word ^ model.response[edge_number - 2]);
        if (number == 0) first_words[edge_number - 2] = word;
      end
      if (edge_number < ROWS) #3 row_addr = 4'(edge_number);
    end

    // The model has drawn the charge of a seventeenth read at this edge, which
    // belongs to no word of the read-out.
    #SETTLE read_end = energy - model.vdd * model.phase_charge[PHASE_READ];
    if (rd_en !== 1'b1) $fatal(1, "puf_model_tb: rd_en fell before the last word");
    if (number == 0) begin
      enroll_energy = read_start - start;
      read_energy = read_end - read_start;
    end

    noise_flips += flips;
    if (flips_file != 0) $fdisplay(flips_file, "%0d", flips);

    #2 enroll = 1'b0;
    for (int c = 0; c < STANDBY_LIMIT && standby !== 1'b1; c++) @(posedge clk);
    if (standby !== 1'b1) $fatal(1, "puf_model_tb: no standby within %0d cycles of enrollment %0d", STANDBY_LIMIT, number);
    #STANDBY_TIME;
  endtask

  // RUN
  initial begin
    string text, rest;
    if ($value$plusargs("enrollments=%s", text))
      if ($sscanf(text, "%d%s", enrollments, rest) != 1 || $isunknown(enrollments))
        $fatal(1, "puf_model_tb: +enrollments=%s is not a whole number", text);
    if (enrollments < 1) $fatal(1, "puf_model_tb: +enrollments=%0d is not a positive count", enrollments);
    if ($value$plusargs("flips=%s", flips_path)) begin
      flips_file = $fopen(flips_path, "w");
      if (flips_file == 0) $fatal(1, "puf_model_tb: cannot write '%s'", flips_path);
    end

    #25 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    for (int number = 0; number < enrollments; number++) enroll_once(number);
    if (flips_file != 0) $fclose(flips_file);

    $display("enroll_energy_pj = %.6f", enroll_energy * 1e12);
    $display("read_energy_pj = %.6f", read_energy * 1e12);
    $display("enrollments = %0d", enrollments);
    $display("noise_flips = %0d", noise_flips);
    $display("model_noise_flip_pct = %.6f", 100.0 * noise_flips / (256.0 * enrollments));
    for (int row = 0; row < ROWS; row++) $display("word %0d %h", row, first_words[row]);
    $finish;
  end

endmodule
