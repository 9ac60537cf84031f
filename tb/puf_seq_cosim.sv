// Sequencer with one input and one output vector for the ngspice d_cosim model.
`timescale 1ns / 1ps

// The leftmost bit of each vector is the first node of the d_cosim
// instance, so the concatenations below list the nodes in that order.
module puf_seq_cosim (
  input  logic [8:0]  inputs,   // clk rst_n enroll row_addr[0..3] tilt[0..1]
  output logic [21:0] outputs   // wake bias_en eq pch step[0..7] foot_on rd_en addr_q[0..3] done standby hold_bl hold_blb
);

  logic       clk, rst_n, enroll;
  logic [3:0] row_addr;
  logic [1:0] tilt;
  logic       wake, bias_en, eq, pch, foot_on, rd_en, done, standby, hold_bl, hold_blb;
  logic [7:0] step;
  logic [3:0] addr_q;

  assign {clk, rst_n, enroll, row_addr[0], row_addr[1], row_addr[2], row_addr[3], tilt[0], tilt[1]} = inputs;

  assign outputs = {wake, bias_en, eq, pch,
                    step[0], step[1], step[2], step[3], step[4], step[5], step[6], step[7],
                    foot_on, rd_en, addr_q[0], addr_q[1], addr_q[2], addr_q[3], done, standby,
                    hold_bl, hold_blb};

  puf_seq sequencer (.*);

endmodule
