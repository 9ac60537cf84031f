// Cycle counts and phase encoding of the enrollment sequencer.
`timescale 1ns / 1ps

package puf_pkg;

  // CYCLE COUNTS
  localparam int WAKE_CYCLES      = 32;
  localparam int EQ_CYCLES        = 12;  // ends 20 cycles ahead of PCH, so FTG recovers from the word lines falling
  localparam int PRECHARGE_CYCLES = 32;
  localparam int RAMP_STEPS       = 8;
  localparam int STEP_CYCLES      = 2;
  localparam int LATCH_CYCLES     = 2;

  localparam int RAMP_CYCLES = RAMP_STEPS * STEP_CYCLES;
  localparam int COUNT_WIDTH = 6;  // holds the longest phase

  // PHASES
  typedef enum logic [2:0] {
    PHASE_STANDBY   = 3'd0,
    PHASE_WAKE      = 3'd1,
    PHASE_PRECHARGE = 3'd2,
    PHASE_RAMP      = 3'd3,
    PHASE_LATCH     = 3'd4,
    PHASE_READ      = 3'd5
  } phase_t;

  // TILT MODES
  // The pin's fourth code, 2'b11, is taken as TILT_NONE.
  typedef enum logic [1:0] {
    TILT_NONE = 2'b00,
    TILT_ONE  = 2'b01,  // cells pushed toward response 1, BLB held at VSS
    TILT_ZERO = 2'b10   // cells pushed toward response 0, BL held at VSS
  } tilt_t;

  function automatic tilt_t tilt_of_pin(input logic [1:0] pin);
    if (pin == 2'b11) return TILT_NONE;
    return tilt_t'(pin);
  endfunction

endpackage
