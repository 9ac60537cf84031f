// Timed real-number model of the PUF macro, driven by the sequencer's outputs.
// The outputs of one clock edge may reach it in any order, each at most T_SKEW
// after that edge of clk.
`timescale 1ns / 1ps

module puf_model
  import puf_pkg::*;
#(
  parameter string       PARAMS = "model/params_tt_seed1.txt",
  parameter int unsigned SEED   = 1,
  parameter bit          NOISE  = 1'b1,
  parameter real         T_READ = 2.9,  // ns, clock edge to valid word at ss
  parameter real         T_SKEW = 5.0   // ns, latest arrival of a control after its clock edge, a quarter cycle
)(
  input  logic        clk,
  input  logic        wake,
  input  logic        bias_en,
  input  logic        eq,
  input  logic        pch,
  input  logic [7:0]  step,
  input  logic        foot_on,
  input  logic        rd_en,
  input  logic [3:0]  addr_q,
  input  logic        standby,
  input  logic        hold_bl,   // BL held at VSS, the tilt toward 0 through PCH
  input  logic        hold_blb,  // BLB held at VSS, the tilt toward 1 through PCH
  output logic [15:0] row_word,
  output real         energy  // J drawn from VDD so far
);

  localparam int  ROWS    = 16;
  localparam int  COLUMNS = 16;
  localparam int  CELLS   = ROWS * COLUMNS;
  localparam real NS      = 1.0e-9;
  localparam real PI      = 3.14159265358979323846;

  // PARAMETERS
  string       path;
  int unsigned seed;
  bit          noise;
  bit          loaded = 1'b0;

  real         vdd;
  real         phase_charge [6];   // C at the start of each phase, of one row read for PHASE_READ
  real         phase_current [6];  // A through each phase
  real         cell_charge;        // C per cell at the PCH rise
  real         cell_current;       // A per cell while PCH is high
  real         tilt_current;       // A, I_TILT_eff in the units of the brackets
  real         hold_current;       // A drawn from VDD while either hold is high
  logic [15:0] response [ROWS];    // bit c is column c
  real         low [CELLS];
  real         high [CELLS];       // -1 where no bisection step reversed the cell
  real         sigma [CELLS];

  function automatic bit finite(input real value);
    return value == value && value < 1.0e300 && value > -1.0e300;
  endfunction

  function automatic string name_of_phase(input phase_t phase);
    case (phase)
      PHASE_STANDBY:   return "standby";
      PHASE_WAKE:      return "wake";
      PHASE_PRECHARGE: return "precharge";
      PHASE_RAMP:      return "ramp";
      PHASE_LATCH:     return "latch";
      default:         return "read";
    endcase
  endfunction

  function automatic int phase_of_name(input string name);  // -1 if unknown
    for (int p = 0; p < 6; p++)
      if (name == name_of_phase(phase_t'(p))) return p;
    return -1;
  endfunction

  // Every line is scanned with one field more than it should have, so that a
  // trailing word or a half-read number shows up as a wrong count.
  task automatic load(input string file);
    int     fd, number, count, row, column, bit_value, index, phase;
    string  line, key, name, extra;
    real    charge, current, a, b, c;
    bit     seen_vdd, seen_cell_precharge, seen_tilt;
    bit     seen_phase [6];
    bit     seen_cell [CELLS];

    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "puf_model: cannot open parameter file '%s'", file);

    number = 0;
    while ($fgets(line, fd) > 0) begin
      number++;
      key = "";
      count = $sscanf(line, "%s", key);
      if (count < 1 || key.substr(0, 0) == "#") continue;

      // A case on a string compares the wrong widths in Icarus 13.
      if (key == "vdd") begin
        count = $sscanf(line, "%s %f %s", key, a, extra);
        if (count != 2 || !finite(a) || a <= 0.0)
          $fatal(1, "%s:%0d: expected 'vdd VOLTS' with a positive supply", file, number);
        if (seen_vdd) $fatal(1, "%s:%0d: vdd given twice", file, number);
        vdd = a;
        seen_vdd = 1'b1;
      end else if (key == "phase") begin
        count = $sscanf(line, "%s %s %f %f %s", key, name, charge, current, extra);
        if (count != 4 || !finite(charge) || !finite(current))
          $fatal(1, "%s:%0d: expected 'phase NAME Q_C I_A'", file, number);
        phase = phase_of_name(name);
        if (phase < 0) $fatal(1, "%s:%0d: unknown phase '%s'", file, number, name);
        if (seen_phase[phase]) $fatal(1, "%s:%0d: phase %s given twice", file, number, name);
        phase_charge[phase] = charge;
        phase_current[phase] = current;
        seen_phase[phase] = 1'b1;
      end else if (key == "cell_precharge") begin
        count = $sscanf(line, "%s %f %f %s", key, charge, current, extra);
        if (count != 3 || !finite(charge) || !finite(current))
          $fatal(1, "%s:%0d: expected 'cell_precharge Q_C I_A'", file, number);
        if (seen_cell_precharge) $fatal(1, "%s:%0d: cell_precharge given twice", file, number);
        cell_charge = charge;
        cell_current = current;
        seen_cell_precharge = 1'b1;
      end else if (key == "tilt") begin
        count = $sscanf(line, "%s %f %f %s", key, a, b, extra);
        if (count != 3 || !finite(a) || !finite(b) || a <= 0.0 || b < 0.0)
          $fatal(1, "%s:%0d: expected 'tilt I_EFF_A I_DRAW_A' with I_EFF_A > 0 and I_DRAW_A >= 0", file, number);
        if (seen_tilt) $fatal(1, "%s:%0d: tilt given twice", file, number);
        tilt_current = a;
        hold_current = b;
        seen_tilt = 1'b1;
      end else if (key == "cell") begin
        count = $sscanf(line, "%s %d %d %d %f %f %f %s", key, row, column, bit_value, a, b, c, extra);
        // Icarus reads x and z as the digits of a %d field.
        if (count != 7 || $isunknown(row) || $isunknown(column) || $isunknown(bit_value))
          $fatal(1, "%s:%0d: expected 'cell ROW COL RESPONSE LOW_A HIGH_A SIGMA_A'", file, number);
        if (row < 0 || row >= ROWS || column < 0 || column >= COLUMNS)
          $fatal(1, "%s:%0d: cell %0d %0d is outside the array", file, number, row, column);
        if (bit_value != 0 && bit_value != 1)
          $fatal(1, "%s:%0d: response %0d is neither 0 nor 1", file, number, bit_value);
        if (!finite(a) || !finite(b) || !finite(c) || a < 0.0 || c <= 0.0 || (b != -1.0 && b <= a))
          $fatal(1, "%s:%0d: expected 0 <= LOW < HIGH (or HIGH = -1) and SIGMA > 0", file, number);
        index = row * COLUMNS + column;
        if (seen_cell[index]) $fatal(1, "%s:%0d: cell %0d %0d given twice", file, number, row, column);
        response[row][column] = bit_value[0];
        low[index] = a;
        high[index] = b;
        sigma[index] = c;
        seen_cell[index] = 1'b1;
      end else begin
        $fatal(1, "%s:%0d: unknown key '%s'", file, number, key);
      end
    end
    $fclose(fd);

    if (!seen_vdd) $fatal(1, "%s: no vdd line", file);
    if (!seen_cell_precharge) $fatal(1, "%s: no cell_precharge line", file);
    if (!seen_tilt) $fatal(1, "%s: no tilt line", file);
    for (int p = 0; p < 6; p++)
      if (!seen_phase[p]) $fatal(1, "%s: no line for phase %s", file, name_of_phase(phase_t'(p)));
    for (int k = 0; k < CELLS; k++)
      if (!seen_cell[k]) $fatal(1, "%s: no line for cell %0d %0d", file, k / COLUMNS, k % COLUMNS);
  endtask

  // NOISE GENERATOR
  // splitmix64, so that every simulator draws the same sequence for a seed.
  logic [63:0] state;

  function automatic logic [63:0] mix(input logic [63:0] z);
    z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
    z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
    return z ^ (z >> 31);
  endfunction

  function automatic real uniform();  // in (0, 1)
    state = state + 64'h9e3779b97f4a7c15;
    return (real'(mix(state) >> 11) + 0.5) * 2.0 ** -53;
  endfunction

  function automatic real normal();
    real radius, angle;
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * PI * uniform();
    return radius * $cos(angle);
  endfunction

  // STATE
  phase_t      phase = PHASE_STANDBY;  // the macro powers up in standby
  int          cycles;                 // rising edges in this phase
  int          pch_cycles;             // rising edges while PCH is high
  bit          pch_high, wake_ok, warned, decided;
  logic [7:0]  step_last;
  realtime     step_rise [8];          // -1 until the bit rises after the PCH rise
  int          enrollments;
  logic [15:0] drawn [ROWS];
  logic [15:0] cells [ROWS];
  logic [15:0] held = 'x;
  real         current;
  realtime     last_update;
  realtime     pch_rise;               // time of the last PCH rise
  logic [1:0]  holds_at_rise;          // {hold_bl, hold_blb} as PCH rose
  realtime     holds_moved;            // first change of the holds after the PCH rise, -1 if none

  initial energy = 0.0;

  assign row_word = standby === 1'b1 ? 16'd0 : held;

  // ENERGY
  task automatic integrate();
    energy += vdd * current * ($realtime - last_update) * NS;
    last_update = $realtime;
  endtask

  task automatic set_current();
    current = phase_current[phase] + (pch_high ? CELLS * cell_current : 0.0);
    if (hold_bl === 1'b1 || hold_blb === 1'b1) current += hold_current;
  endtask

  // DECISION AT THE FALLING EDGE OF PCH
  // toward is the response that a tilt pushes every cell to, or -1 for none.
  // The tilt current adds to the noise against a cell of the other response
  // and subtracts from it against a cell of that response.
  task automatic decide(input int toward);
    real n, x, u;
    int  index;
    bit  reversed;
    state = mix({32'(seed), 32'(enrollments)});
    enrollments++;
    decided = 1'b1;
    for (int row = 0; row < ROWS; row++)
      for (int column = 0; column < COLUMNS; column++) begin
        index = row * COLUMNS + column;
        u = uniform();
        n = sigma[index] * normal();
        x = high[index] < 0.0 ? low[index] : low[index] + (high[index] - low[index]) * u;
        if (toward < 0) begin
          reversed = noise && n > x;
        end else begin
          if (!noise) n = 0.0;
          if (response[row][column] != toward[0]) begin
            if (high[index] < 0.0 && low[index] < tilt_current)
              $fatal(1, "puf_model: a tilt of %g A toward %0d opposes cell %0d %0d, bracketed from %g A with no top, so whether it reverses is unknown",
                     tilt_current, toward, row, column, low[index]);
            reversed = n + tilt_current > x;
          end else begin
            reversed = n - tilt_current > x;
          end
        end
        drawn[row][column] = response[row][column] ^ reversed;
      end
  endtask

  // TILT FROM THE HOLDS
  // toward as for decide, or -2 with the reason in why where the holds show
  // no mode. A hold that moves at the PCH rise or fall itself may reach the
  // model up to T_SKEW before or after PCH does, so the holds are taken as
  // they stand T_SKEW after the PCH rise, and only a move between then and
  // T_SKEW before the PCH fall counts.
  task automatic tilt_of_holds(output int toward, output string why);
    why = "";
    case (holds_at_rise)
      2'b00:   toward = -1;
      2'b01:   toward = 1;
      2'b10:   toward = 0;
      default: begin
        toward = -2;
        why = $sformatf("hold_bl and hold_blb were %b while PCH was high", holds_at_rise);
      end
    endcase
    if (holds_moved >= 0.0 && holds_moved < $realtime - T_SKEW) begin
      toward = -2;
      why = $sformatf("hold_bl or hold_blb changed at %0.1f ns while PCH was high", holds_moved);
    end
  endtask

  task automatic forget();
    for (int row = 0; row < ROWS; row++) begin
      cells[row] = 'x;
      drawn[row] = 'x;
    end
  endtask

  // Standby and eq, which empties Q and QB in the wake phase, clear the cells;
  // nothing else does.
  task automatic clear();
    forget();
    warned = 1'b0;
    decided = 1'b0;
  endtask

  task automatic undecided(input string why);
    forget();
    if (!warned) $warning("puf_model: cells undecided at %0.1f ns: %s", $realtime, why);
    warned = 1'b1;
  endtask

  // CONTROLS
  function automatic phase_t pin_phase();
    if (wake !== 1'b1)    return PHASE_STANDBY;
    if (rd_en === 1'b1)   return PHASE_READ;
    if (foot_on === 1'b1) return PHASE_LATCH;
    if (step[0] === 1'b1) return PHASE_RAMP;
    if (pch === 1'b1)     return PHASE_PRECHARGE;
    return PHASE_WAKE;
  endfunction

  // The phase moves on along the sequence, or to standby when wake falls. A pin
  // pattern that points back is a moment between two outputs of one clock
  // edge (PCH low before the first step rises, foot_on low before wake falls),
  // and the phase stays. The one step back is from read to latch, where rd_en
  // falls half a cycle ahead of standby.
  function automatic phase_t next_phase();
    phase_t pins;
    pins = pin_phase();
    if (pins == PHASE_STANDBY || phase == PHASE_STANDBY || pins > phase) return pins;
    if (phase == PHASE_READ && pins == PHASE_LATCH) return PHASE_LATCH;
    return phase;
  endfunction

  task automatic controls();
    phase_t next;
    int     stepped, toward;
    string  why;
    integrate();

    for (int k = 0; k < 8; k++)
      if (step[k] === 1'b1 && step_last[k] !== 1'b1) step_rise[k] = $realtime;
    step_last = step;

    if (pch === 1'b1 && !pch_high) begin
      energy += vdd * CELLS * cell_charge;
      wake_ok = phase == PHASE_WAKE && cycles >= WAKE_CYCLES;
      pch_cycles = 0;
      for (int k = 0; k < 8; k++) step_rise[k] = -1.0;
      pch_high = 1'b1;
      pch_rise = $realtime;
      holds_at_rise = {hold_bl, hold_blb};
      holds_moved = -1.0;
    end else if (pch === 1'b1) begin
      if ($realtime - pch_rise <= T_SKEW)
        holds_at_rise = {hold_bl, hold_blb};
      else if (holds_moved < 0.0 && {hold_bl, hold_blb} !== holds_at_rise)
        holds_moved = $realtime;
    end else if (pch_high) begin
      pch_high = 1'b0;
      tilt_of_holds(toward, why);
      if (!wake_ok)
        undecided($sformatf("the wake phase before PCH was shorter than %0d cycles", WAKE_CYCLES));
      else if (pch_cycles < PRECHARGE_CYCLES)
        undecided($sformatf("PCH was high for %0d cycles, fewer than %0d", pch_cycles, PRECHARGE_CYCLES));
      else if (toward < -1)
        undecided(why);
      else
        decide(toward);
    end

    if (eq === 1'b1) clear();

    // The sequencer drives every step bit high with foot_on, so a bit that rises
    // at the same time as foot_on has not stepped the ramp.
    next = next_phase();
    if (next == PHASE_LATCH && phase != PHASE_LATCH && phase != PHASE_READ) begin
      stepped = 0;
      for (int k = 0; k < 8; k++)
        if (step_rise[k] >= 0.0 && step_rise[k] < $realtime) stepped++;
      if (!decided)
        undecided("foot_on rose with no precharge since the wake phase");
      else if (stepped < RAMP_STEPS)
        undecided($sformatf("%0d step bits rose before foot_on, fewer than %0d", stepped, RAMP_STEPS));
      else
        for (int row = 0; row < ROWS; row++) cells[row] = drawn[row];
    end

    if (next != phase) begin
      if (next == PHASE_STANDBY) begin
        clear();
        held = 'x;
      end
      if (next != PHASE_READ) energy += vdd * phase_charge[next];
      phase = next;
      cycles = 0;
    end
    set_current();
  endtask

  // $value$plusargs only warns on a number it can't read, so the text is
  // read first and scanned here.
  task automatic number_plusarg(input string name, inout longint value);
    string text, rest;
    if ($value$plusargs({name, "=%s"}, text))
      if ($sscanf(text, "%d%s", value, rest) != 1 || $isunknown(value))
        $fatal(1, "puf_model: +%s=%s is not a whole number", name, text);
  endtask

  initial begin
    longint value;
    path = PARAMS;
    void'($value$plusargs("puf_params=%s", path));
    value = SEED;
    number_plusarg("puf_seed", value);
    if (value < 0 || value > 64'hffffffff) $fatal(1, "puf_model: seed %0d is not a 32-bit seed", value);
    seed = 32'(value);
    value = NOISE;
    number_plusarg("puf_noise", value);
    if (value != 0 && value != 1) $fatal(1, "puf_model: noise switch %0d is neither 0 nor 1", value);
    noise = value[0];
    load(path);
    forget();
    for (int k = 0; k < 8; k++) step_rise[k] = -1.0;
    last_update = $realtime;
    loaded = 1'b1;
    controls();
  end

  always @(wake, bias_en, eq, pch, step, foot_on, rd_en, standby, hold_bl, hold_blb)
    if (loaded) controls();

  // CLOCK AND READS
  // A word is read from the cells as they stand at the rising edge and reaches
  // row_word T_READ later, where it is held until the next read.
  always @(posedge clk)
    if (loaded) begin
      integrate();
      cycles++;
      if (pch_high) pch_cycles++;
      if (rd_en === 1'b1) begin
        energy += vdd * phase_charge[PHASE_READ];
        held <= #(T_READ) $isunknown(addr_q) ? 16'bx : cells[addr_q];
      end
    end

  always @(negedge clk)
    if (loaded) integrate();

endmodule
