// Self-checking Icarus testbench: the macro model under the sequencer, reached
// by the outputs of one clock edge in other orders, with skew, or through bit
// nets, against the same model connected straight to the sequencer's vectors.
`timescale 1ns / 1ps

`ifndef DEFAULT_PARAMS
`define DEFAULT_PARAMS "model/params_tt_seed1.txt"
`endif

// One group of the sequencer's outputs, DELAY ns late; straight through for 0.
module puf_order_delay #(
  parameter real DELAY = 0.0,
  parameter int  WIDTH = 1
)(
  input  logic [WIDTH-1:0] in,
  output logic [WIDTH-1:0] out
);
  if (DELAY > 0.0) begin : late
    assign #(DELAY) out = in;
  end else begin : straight
    assign out = in;
  end
endmodule

// The model on the default die without noise, each output group of the
// sequencer reaching it after its own delay in ns. With BITS, step reaches the
// model's port as the concatenation of eight bit nets {STEP7, ..., STEP0}.
module puf_order_hookup #(
  parameter real WAKE = 0.0, BIAS_EN = 0.0, EQ = 0.0, PCH = 0.0, STEP = 0.0, FOOT_ON = 0.0,
  parameter real STANDBY = 0.0, HOLD_BL = 0.0, HOLD_BLB = 0.0, RD_EN = 0.0, ADDR_Q = 0.0,
  parameter bit  BITS = 1'b0
)(
  input  logic        clk, wake, bias_en, eq, pch,
  input  logic [7:0]  step,
  input  logic        foot_on, rd_en,
  input  logic [3:0]  addr_q,
  input  logic        standby, hold_bl, hold_blb,
  output logic [15:0] row_word,
  output real         energy
);
  logic       w, b, e, p, f, r, s, hb, hbb;
  logic [7:0] st, step_pins;
  logic [3:0] a;

  puf_order_delay #(.DELAY(WAKE))               d_wake (.in(wake), .out(w));
  puf_order_delay #(.DELAY(BIAS_EN))            d_bias (.in(bias_en), .out(b));
  puf_order_delay #(.DELAY(EQ))                 d_eq (.in(eq), .out(e));
  puf_order_delay #(.DELAY(PCH))                d_pch (.in(pch), .out(p));
  puf_order_delay #(.DELAY(STEP), .WIDTH(8))    d_step (.in(step), .out(st));
  puf_order_delay #(.DELAY(FOOT_ON))            d_foot (.in(foot_on), .out(f));
  puf_order_delay #(.DELAY(RD_EN))              d_rd (.in(rd_en), .out(r));
  puf_order_delay #(.DELAY(ADDR_Q), .WIDTH(4))  d_addr (.in(addr_q), .out(a));
  puf_order_delay #(.DELAY(STANDBY))            d_standby (.in(standby), .out(s));
  puf_order_delay #(.DELAY(HOLD_BL))            d_hold_bl (.in(hold_bl), .out(hb));
  puf_order_delay #(.DELAY(HOLD_BLB))           d_hold_blb (.in(hold_blb), .out(hbb));

  if (BITS) begin : bits
    wire STEP0 = st[0], STEP1 = st[1], STEP2 = st[2], STEP3 = st[3];
    wire STEP4 = st[4], STEP5 = st[5], STEP6 = st[6], STEP7 = st[7];
    assign step_pins = {STEP7, STEP6, STEP5, STEP4, STEP3, STEP2, STEP1, STEP0};
  end else begin : vector
    assign step_pins = st;
  end

  puf_model #(.PARAMS(`DEFAULT_PARAMS), .NOISE(1'b0)) model (
    .clk, .wake(w), .bias_en(b), .eq(e), .pch(p), .step(step_pins), .foot_on(f), .rd_en(r), .addr_q(a),
    .standby(s), .hold_bl(hb), .hold_blb(hbb), .row_word, .energy
  );
endmodule

module puf_order_tb;
  import puf_pkg::*;

  localparam realtime PERIOD     = 20.0;
  localparam realtime PS         = 0.001;
  localparam realtime SKEW       = 5.0;       // the model's T_SKEW: latest arrival after the clock edge
  localparam realtime WIDE       = SKEW / 8;  // nine groups of a rising edge spread over SKEW
  localparam int      ROWS       = 16;
  localparam int      HOOKUPS    = 8;
  localparam int      READ_LIMIT = WAKE_CYCLES + PRECHARGE_CYCLES + RAMP_CYCLES + LATCH_CYCLES + 8;
  localparam int      SETTLE_CYCLES = 4;      // rising edges after standby, when every skewed output has arrived

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       enroll = 1'b0;
  logic [3:0] row_addr = 4'd0;
  logic [1:0] tilt = 2'b00;
  logic       wake, bias_en, eq, pch, foot_on, rd_en, done, standby, hold_bl, hold_blb;
  logic [7:0] step;
  logic [3:0] addr_q;

  puf_seq sequencer (.*);

  always #(PERIOD / 2) clk = ~clk;

  // THE DIRECT MODEL
  logic [15:0] word_direct;
  real         energy_direct;

  puf_model #(.PARAMS(`DEFAULT_PARAMS), .NOISE(1'b0)) direct (
    .clk, .wake, .bias_en, .eq, .pch, .step, .foot_on, .rd_en, .addr_q, .standby, .hold_bl, .hold_blb,
    .row_word(word_direct), .energy(energy_direct)
  );

  // HOOKUPS
  // 0 to 3: one group 1 ps late. 4: step through bit nets. 5 and 6: every group
  // 1 ps apart, in the order of the port list and in the reverse order. 7 and 8:
  // the same orders spread over SKEW; the falling edge's two groups SKEW apart.
  logic [15:0] word_of [HOOKUPS + 1];
  real         e0, e1, e2, e3, e4, e5, e6, e7;
  string       name_of [HOOKUPS + 1];
  realtime     latest_of [HOOKUPS + 1];  // ns, the latest arrival of any group after its edge

  puf_order_hookup #(.STEP(PS)) step_after_pch (.*, .row_word(word_of[1]), .energy(e0));
  puf_order_hookup #(.PCH(PS)) pch_after_step (.*, .row_word(word_of[2]), .energy(e1));
  puf_order_hookup #(.HOLD_BL(PS), .HOLD_BLB(PS)) holds_after_pch (.*, .row_word(word_of[3]), .energy(e2));
  puf_order_hookup #(.BITS(1'b1)) step_bits (.*, .row_word(word_of[4]), .energy(e3));
  puf_order_hookup #(.BIAS_EN(PS), .EQ(2 * PS), .PCH(3 * PS), .HOLD_BL(4 * PS), .HOLD_BLB(5 * PS),
                     .STEP(6 * PS), .FOOT_ON(7 * PS), .STANDBY(8 * PS), .ADDR_Q(PS))
    in_order (.*, .row_word(word_of[5]), .energy(e4));
  puf_order_hookup #(.WAKE(8 * PS), .BIAS_EN(7 * PS), .EQ(6 * PS), .PCH(5 * PS), .HOLD_BL(4 * PS),
                     .HOLD_BLB(3 * PS), .STEP(2 * PS), .FOOT_ON(PS), .RD_EN(PS))
    reversed (.*, .row_word(word_of[6]), .energy(e5));
  puf_order_hookup #(.BIAS_EN(WIDE), .EQ(2 * WIDE), .PCH(3 * WIDE), .HOLD_BL(4 * WIDE), .HOLD_BLB(5 * WIDE),
                     .STEP(6 * WIDE), .FOOT_ON(7 * WIDE), .STANDBY(8 * WIDE), .ADDR_Q(SKEW))
    in_order_wide (.*, .row_word(word_of[7]), .energy(e6));
  puf_order_hookup #(.WAKE(8 * WIDE), .BIAS_EN(7 * WIDE), .EQ(6 * WIDE), .PCH(5 * WIDE), .HOLD_BL(4 * WIDE),
                     .HOLD_BLB(3 * WIDE), .STEP(2 * WIDE), .FOOT_ON(WIDE), .RD_EN(SKEW))
    reversed_wide (.*, .row_word(word_of[8]), .energy(e7));

  assign word_of[0] = word_direct;

  initial begin
    name_of = '{"direct", "step 1 ps after pch", "pch 1 ps after step", "holds 1 ps after pch",
                "step through bit nets", "port order 1 ps apart", "reverse order 1 ps apart",
                "port order over 5 ns", "reverse order over 5 ns"};
    latest_of = '{0.0, PS, PS, PS, 0.0, 8 * PS, 8 * PS, SKEW, SKEW};
  end

  function automatic real energy_of(input int hookup);
    case (hookup)
      0:       return energy_direct;
      1:       return e0;
      2:       return e1;
      3:       return e2;
      4:       return e3;
      5:       return e4;
      6:       return e5;
      7:       return e6;
      default: return e7;
    endcase
  endfunction

  // ENERGY BOUND
  // A hookup whose groups arrive at most latest ns after their edge moves each
  // change of the model's current by at most that much. Every current flows in
  // at most one span of an enrollment, so the steps add up to at most twice
  // the sum of the currents, and the energy moves by at most vdd times that,
  // times latest. A bit-net hookup arrives in the same time step.
  function automatic real energy_bound(input realtime latest);
    real currents;
    currents = direct.CELLS * direct.cell_current + direct.hold_current;
    for (int p = 0; p < 6; p++) currents += direct.phase_current[p];
    return 2.0 * direct.vdd * currents * latest * 1.0e-9;
  endfunction

  // Two sums of the same terms in another order may part in their last digits.
  function automatic bit energy_agrees(input real spent, input real reference, input realtime latest);
    real difference;
    difference = spent > reference ? spent - reference : reference - spent;
    return difference <= energy_bound(latest) + 1.0e-12 * reference;
  endfunction

  // $isunknown of an element of a multi-dimensional array is wrong in Icarus 13,
  // so a word is tested as a value of its own.
  function automatic bit known(input logic [15:0] word);
    return !$isunknown(word);
  endfunction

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

  // ONE ENROLLMENT
  // enroll and the tilt pin rise 3 ns after a rising edge; the sixteen rows are
  // read in order, each word captured at the rising edge after its read.
  logic [15:0] words [5][HOOKUPS + 1][ROWS];
  real         spent [HOOKUPS + 1];

  task automatic enrollment(input int number, input logic [1:0] pin);
    real start [HOOKUPS + 1];
    @(posedge clk);
    row_addr = 4'd0;
    for (int h = 0; h <= HOOKUPS; h++) start[h] = energy_of(h);
    #3 {enroll, tilt} = {1'b1, pin};

    fork
      @(posedge rd_en);
      begin
        repeat (READ_LIMIT) @(posedge clk);
        $fatal(1, "puf_order_tb: no read phase within %0d cycles of enrollment %0d", READ_LIMIT, number);
      end
    join_any
    disable fork;

    for (int edge_number = 1; edge_number <= ROWS + 1; edge_number++) begin
      @(posedge clk);
      if (edge_number >= 2)
        for (int h = 0; h <= HOOKUPS; h++) words[number][h][edge_number - 2] = word_of[h];
      if (edge_number < ROWS) #3 row_addr = 4'(edge_number);
    end
    #2 enroll = 1'b0;
    wait (standby === 1'b1);
    repeat (SETTLE_CYCLES) @(posedge clk);

    for (int h = 0; h <= HOOKUPS; h++) spent[h] = energy_of(h) - start[h];
    $write("enrollment %0d, tilt pin %b, pJ:", number, pin);
    for (int h = 0; h <= HOOKUPS; h++) $write(" %.4f", spent[h] * 1e12);
    $write("\n");

    for (int row = 0; row < ROWS; row++)
      check(known(words[number][0][row]),
            $sformatf("enrollment %0d: the direct model's word of row %0d, %h, is known", number, row,
                      words[number][0][row]));
    check(spent[0] > 0.0, $sformatf("enrollment %0d: the direct model drew energy", number));
    for (int h = 1; h <= HOOKUPS; h++) begin
      for (int row = 0; row < ROWS; row++)
        check(known(words[number][h][row]) && words[number][h][row] === words[number][0][row],
              $sformatf("enrollment %0d, %s: word of row %0d is %h, the direct model's %h", number, name_of[h],
                        row, words[number][h][row], words[number][0][row]));
      check(energy_agrees(spent[h], spent[0], latest_of[h]),
            $sformatf("enrollment %0d, %s: %.6f pJ against the direct model's %.6f pJ, at most %.6f pJ apart",
                      number, name_of[h], spent[h] * 1e12, spent[0] * 1e12, energy_bound(latest_of[h]) * 1e12));
    end
  endtask

  // RUN
  // A normal enrollment, a tilt toward each response, the fourth code and a
  // normal one again; the tilts must have moved some cell, so that the holds
  // are seen to act.
  initial begin
    $timeformat(-9, 3, " ns", 0);
    #25 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    enrollment(0, 2'b00);
    enrollment(1, 2'b01);
    enrollment(2, 2'b10);
    enrollment(3, 2'b11);
    enrollment(4, 2'b00);

    for (int t = 1; t <= 2; t++) begin
      bit moved;
      moved = 1'b0;
      for (int row = 0; row < ROWS; row++) moved |= words[t][0][row] !== words[0][0][row];
      check(moved, $sformatf("enrollment %0d: the tilt reversed a cell of the direct model", t));
    end
    $display("puf_order_tb: %0d checks, %0d order_failures", passed + failed, failed);
    $finish_and_return(failed == 0 ? 0 : 3);
  end

  // Bounded run: a hang prints no summary line.
  initial begin
    #100us;
    $display("timed out at %0t, with no summary", $realtime);
    $finish_and_return(2);
  end

endmodule
