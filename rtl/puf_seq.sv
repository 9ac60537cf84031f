// Enrollment sequencer of the PUF macro.
`timescale 1ns / 1ps

module puf_seq
  import puf_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,     // asynchronous assert, synchronous release
  input  logic       enroll,    // asynchronous
  input  logic [3:0] row_addr,  // sampled on the falling edge
  output logic       wake,
  output logic       bias_en,
  output logic       eq,
  output logic       pch,
  output logic [7:0] step,
  output logic       foot_on,
  output logic       rd_en,
  output logic [3:0] addr_q,
  output logic       done,
  output logic       standby
);

  // RESET SYNCHRONISER
  logic reset_meta_n, reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reset_meta_n <= 1'b0;
      reset_n      <= 1'b0;
    end else begin
      reset_meta_n <= 1'b1;
      reset_n      <= reset_meta_n;
    end

  // ENROLL SYNCHRONISER
  logic enroll_meta, enroll_sync;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      enroll_meta <= 1'b0;
      enroll_sync <= 1'b0;
    end else begin
      enroll_meta <= enroll;
      enroll_sync <= enroll_meta;
    end

  // PHASE SEQUENCE
  phase_t                 phase, phase_next;
  logic [COUNT_WIDTH-1:0] count, count_next;

  always_comb begin
    phase_next = phase;
    case (phase)
      PHASE_STANDBY:   if (enroll_sync) phase_next = PHASE_WAKE;
      PHASE_WAKE:      if (count == COUNT_WIDTH'(WAKE_CYCLES - 1)) phase_next = PHASE_PRECHARGE;
      PHASE_PRECHARGE: if (count == COUNT_WIDTH'(PRECHARGE_CYCLES - 1)) phase_next = PHASE_RAMP;
      PHASE_RAMP:      if (count == COUNT_WIDTH'(RAMP_CYCLES - 1)) phase_next = PHASE_LATCH;
      PHASE_LATCH:     if (count == COUNT_WIDTH'(LATCH_CYCLES - 1)) phase_next = PHASE_READ;
      PHASE_READ:      phase_next = PHASE_READ;
      default:         phase_next = PHASE_STANDBY;
    endcase
    if (!enroll_sync) phase_next = PHASE_STANDBY;

    if (phase_next != phase || phase_next == PHASE_READ || phase_next == PHASE_STANDBY)
      count_next = '0;
    else
      count_next = count + 1'b1;
  end

  // CONTROLS, RISING EDGE
  // Every control is decoded from the next phase and registered, so that
  // no decode glitch reaches the analog blocks.
  logic       foot_on_next;
  logic [7:0] step_next;

  always_comb begin
    foot_on_next = phase_next == PHASE_LATCH || phase_next == PHASE_READ;
    for (int k = 0; k < 8; k++)
      step_next[k] = foot_on_next ||
                     (phase_next == PHASE_RAMP && count_next >= COUNT_WIDTH'(k * STEP_CYCLES));
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      phase   <= PHASE_STANDBY;
      count   <= '0;
      wake    <= 1'b0;
      bias_en <= 1'b0;
      eq      <= 1'b0;
      pch     <= 1'b0;
      step    <= '0;
      foot_on <= 1'b0;
      standby <= 1'b1;
    end else begin
      phase   <= phase_next;
      count   <= count_next;
      wake    <= phase_next != PHASE_STANDBY;
      bias_en <= phase_next == PHASE_WAKE || phase_next == PHASE_PRECHARGE || phase_next == PHASE_RAMP;
      eq      <= phase_next == PHASE_WAKE && count_next < COUNT_WIDTH'(EQ_CYCLES);
      pch     <= phase_next == PHASE_PRECHARGE;
      step    <= step_next;
      foot_on <= foot_on_next;
      standby <= phase_next == PHASE_STANDBY;
    end

  // READ CONTROLS, FALLING EDGE
  // rd_en and addr_q move half a cycle away from the word line edges. When
  // enroll falls, rd_en drops at the falling edge before the supplies go.
  logic reading;

  assign reading = phase == PHASE_READ && enroll_sync;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      rd_en  <= 1'b0;
      addr_q <= '0;
      done   <= 1'b0;
    end else begin
      rd_en  <= reading;
      addr_q <= reading ? row_addr : 4'd0;
      done   <= reading && rd_en;
    end

endmodule
