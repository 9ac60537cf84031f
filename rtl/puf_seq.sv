// Enrollment sequencer of the PUF macro.
`timescale 1ns / 1ps

module puf_seq
  import puf_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,     // asynchronous assert, synchronous release
  input  logic       enroll,    // asynchronous
  input  logic [3:0] row_addr,  // sampled on the falling edge
  input  logic [1:0] tilt,      // asynchronous, taken with enroll
  output logic       wake,
  output logic       bias_en,
  output logic       eq,
  output logic       pch,
  output logic [7:0] step,
  output logic       foot_on,
  output logic       rd_en,
  output logic [3:0] addr_q,
  output logic       done,
  output logic       standby,
  output logic       hold_bl,
  output logic       hold_blb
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

  // TILT SYNCHRONISER
  // tilt must be set no later than enroll rises. Its two bits then pass their
  // synchroniser together with enroll, so the mode is stable when it is latched.
  logic [1:0] tilt_meta, tilt_sync;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      tilt_meta <= 2'b00;
      tilt_sync <= 2'b00;
    end else begin
      tilt_meta <= tilt;
      tilt_sync <= tilt_meta;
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

  // TILT MODE
  // Latched as the enrollment leaves standby and held through its reads.
  tilt_t mode, mode_next;

  always_comb
    if (phase == PHASE_STANDBY && phase_next == PHASE_WAKE)
      mode_next = tilt_of_pin(tilt_sync);
    else
      mode_next = mode;

  // CONTROLS, RISING EDGE
  // Every control is decoded from the next phase and registered, so that
  // no decode glitch reaches the analog blocks.
  logic       foot_on_next;
  logic [7:0] step_next;
  logic       clear_next;   // from the end of eq to the PCH rise
  logic       tilted_next;  // from the end of eq to the end of precharge

  always_comb begin
    foot_on_next = phase_next == PHASE_LATCH || phase_next == PHASE_READ;
    for (int k = 0; k < 8; k++)
      step_next[k] = foot_on_next ||
                     (phase_next == PHASE_RAMP && count_next >= COUNT_WIDTH'(k * STEP_CYCLES));
    clear_next  = phase_next == PHASE_WAKE && count_next >= COUNT_WIDTH'(EQ_CYCLES);
    tilted_next = clear_next || phase_next == PHASE_PRECHARGE;
  end

  // The tilted side's bitline is held through precharge. The other one is
  // held only until the PCH rise, so that its access device does not charge
  // its node before precharge starts.
  logic hold_bl_next, hold_blb_next;

  always_comb begin
    hold_bl_next  = 1'b0;
    hold_blb_next = 1'b0;
    case (mode_next)
      TILT_ONE: begin
        hold_bl_next  = clear_next;
        hold_blb_next = tilted_next;
      end
      TILT_ZERO: begin
        hold_bl_next  = tilted_next;
        hold_blb_next = clear_next;
      end
      default: ;
    endcase
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      phase    <= PHASE_STANDBY;
      count    <= '0;
      mode     <= TILT_NONE;
      wake     <= 1'b0;
      bias_en  <= 1'b0;
      eq       <= 1'b0;
      pch      <= 1'b0;
      step     <= '0;
      foot_on  <= 1'b0;
      standby  <= 1'b1;
      hold_bl  <= 1'b0;
      hold_blb <= 1'b0;
    end else begin
      phase    <= phase_next;
      count    <= count_next;
      mode     <= mode_next;
      wake     <= phase_next != PHASE_STANDBY;
      bias_en  <= phase_next == PHASE_WAKE || phase_next == PHASE_PRECHARGE || phase_next == PHASE_RAMP;
      eq       <= phase_next == PHASE_WAKE && count_next < COUNT_WIDTH'(EQ_CYCLES);
      pch      <= phase_next == PHASE_PRECHARGE;
      step     <= step_next;
      foot_on  <= foot_on_next;
      standby  <= phase_next == PHASE_STANDBY;
      hold_bl  <= hold_bl_next;
      hold_blb <= hold_blb_next;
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
