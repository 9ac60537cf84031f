// Reset and enroll-drop test of the enrollment sequencer in every phase.
`timescale 1ns / 1ps

module puf_reset_tb;
  import puf_pkg::*;

  localparam realtime PERIOD      = 20.0;
  localparam realtime SETTLE      = 0.001;  // look 1 ps after the event
  localparam int      OUTPUTS     = 12;
  localparam int      STANDBY     = 9;       // field of the standby output
  localparam int      READ_START  = WAKE_CYCLES + PRECHARGE_CYCLES + RAMP_CYCLES + LATCH_CYCLES;
  localparam int      IDLE_CYCLES = 4;       // standby between cases

  logic       clk = 1'b0;
  logic       rst_n;
  logic       enroll = 1'b0;
  logic [3:0] row_addr = 4'd5;
  logic [1:0] tilt = 2'b00;
  logic       wake, bias_en, eq, pch, foot_on, rd_en, done, standby, hold_bl, hold_blb;
  logic [7:0] step;
  logic [3:0] addr_q;

  // $isunknown of a concatenation can be wrong in Icarus 13, so the outputs are
  // gathered in one vector first.
  logic [21:0] outputs;

  assign outputs = {hold_bl, hold_blb, wake, bias_en, eq, pch, step, foot_on, rd_en, addr_q, done, standby};

  puf_seq dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // OUTPUTS AND RESET LEVELS
  // Field k of the output vector, its name and its reset level.
  function automatic string output_name(input int k);
    case (k)
      0: return "wake";
      1: return "bias_en";
      2: return "eq";
      3: return "pch";
      4: return "step";
      5: return "foot_on";
      6: return "rd_en";
      7: return "addr_q";
      8: return "done";
      9: return "standby";
      10: return "hold_bl";
      default: return "hold_blb";
    endcase
  endfunction

  function automatic logic [7:0] field(input logic [21:0] vector, input int k);
    case (k)
      0: return 8'(vector[19]);
      1: return 8'(vector[18]);
      2: return 8'(vector[17]);
      3: return 8'(vector[16]);
      4: return vector[15:8];
      5: return 8'(vector[7]);
      6: return 8'(vector[6]);
      7: return 8'(vector[5:2]);
      8: return 8'(vector[1]);
      9: return 8'(vector[0]);
      10: return 8'(vector[21]);
      default: return 8'(vector[20]);
    endcase
  endfunction

  function automatic logic [7:0] reset_level(input int k);
    return k == STANDBY ? 8'd1 : 8'd0;
  endfunction

  function automatic bit read_output(input int k);
    return k == 6 || k == 7 || k == 8;
  endfunction

  // COUNTS
  int  reset_unknowns = 0;
  int  cases = 0;
  bit  watching = 1'b0;

  task automatic miss(input string what);
    reset_unknowns++;
    $display("MISS at %0t: %s", $realtime, what);
  endtask

  // Every unknown output counts, at any time after the first reset. Icarus 13
  // gives 1 for $isunknown of any function's result, so each field is copied
  // to a variable first.
  always @(outputs, posedge clk, negedge clk)
    if (watching && $isunknown(outputs))
      for (int k = 0; k < OUTPUTS; k++) begin
        logic [7:0] value;
        value = field(outputs, k);
        if ($isunknown(value)) miss($sformatf("%s is unknown", output_name(k)));
      end

  // Outputs of the chosen group off their reset level count once each.
  task automatic expect_reset_level(input bit read_only, input string when);
    for (int k = 0; k < OUTPUTS; k++)
      if ((!read_only || read_output(k)) && field(outputs, k) !== reset_level(k))
        miss($sformatf("%s: %s is %0h, not at its reset level", when, output_name(k), field(outputs, k)));
  endtask

  task automatic wait_until(input realtime time_point);
    if (time_point > $realtime) #(time_point - $realtime);
  endtask

  function automatic string phase_name(input phase_t phase);
    case (phase)
      PHASE_STANDBY:   return "standby";
      PHASE_WAKE:      return "wake";
      PHASE_PRECHARGE: return "precharge";
      PHASE_RAMP:      return "ramp";
      PHASE_LATCH:     return "latch";
      PHASE_READ:      return "read";
      default:         return "an unknown phase";
    endcase
  endfunction

  // PHASE AT A CYCLE OF THE ENROLLMENT
  // cycle counts rising edges from the wake edge; it is negative while the
  // request is still in the synchroniser.
  function automatic phase_t phase_at(input int cycle);
    if (cycle < 0) return PHASE_STANDBY;
    if (cycle < WAKE_CYCLES) return PHASE_WAKE;
    if (cycle < WAKE_CYCLES + PRECHARGE_CYCLES) return PHASE_PRECHARGE;
    if (cycle < WAKE_CYCLES + PRECHARGE_CYCLES + RAMP_CYCLES) return PHASE_RAMP;
    if (cycle < READ_START) return PHASE_LATCH;
    return PHASE_READ;
  endfunction

  // Raises enroll with the tilt pin 3 ns after a rising edge and waits until
  // offset ns after the rising edge of the given cycle. The synchroniser takes
  // enroll at the next edge and wake rises at the third.
  task automatic enroll_until(input int cycle, input realtime offset, output string name);
    realtime wake_edge;
    phase_t  expected;
    @(posedge clk);
    #3 enroll = 1'b1;
    wake_edge = $realtime - 3 + 3 * PERIOD;
    wait_until(wake_edge + cycle * PERIOD + offset);
    expected = phase_at(cycle);
    name = $sformatf("%s of an enrollment with tilt %b, cycle %0d, %0.0f ns after the edge",
                     phase_name(expected), tilt, cycle, offset);
    cases++;
    if (dut.phase !== expected)
      miss($sformatf("%s: the sequencer is in %s, so the case did not run", name, phase_name(dut.phase)));
  endtask

  task automatic idle();
    enroll = 1'b0;
    repeat (IDLE_CYCLES + 3) @(posedge clk);
    #SETTLE expect_reset_level(1'b0, "idle before the next case");
  endtask

  // RESET IN A PHASE
  // rst_n falls at the chosen point and is held for hold ns. Every flop
  // clears asynchronously, so the outputs must be at their reset levels 1 ps
  // later, and stay there through the hold and the two synchronisers after
  // the release. With keep_enroll the request stays high through the release
  // and a new enrollment must follow, which is then dropped.
  task automatic reset_case(input int cycle, input realtime offset, input realtime hold, input bit keep_enroll);
    string   name;
    realtime asserted;
    if (cycle == -4) begin
      @(posedge clk);
      #(offset);
      name = "standby, enroll low";
      cases++;
    end else begin
      enroll_until(cycle, offset, name);
    end
    name = {"reset in ", name};

    rst_n = 1'b0;
    asserted = $realtime;
    #SETTLE expect_reset_level(1'b0, name);
    if (!keep_enroll) enroll = 1'b0;
    fork
      #(hold - SETTLE);
      forever begin
        @(posedge clk, negedge clk);
        #SETTLE expect_reset_level(1'b0, {name, ", held"});
      end
    join_any
    disable fork;
    rst_n = 1'b1;

    // The reset synchroniser holds the sequencer for two edges, the enroll
    // synchroniser for two more.
    repeat (3) @(posedge clk);
    #SETTLE expect_reset_level(1'b0, {name, ", after the release"});
    if (keep_enroll) begin
      repeat (WAKE_CYCLES + 6) @(posedge clk);
      #SETTLE if (wake !== 1'b1) miss({name, ": no enrollment after the release"});
    end
    idle();
  endtask

  // ENROLL FALLS IN A PHASE
  // The first rising edge after the fall samples it and the next passes it
  // on. rd_en, addr_q and done clear at the falling edge after that, and the
  // phase controls at the rising edge after that.
  task automatic drop_case(input int cycle, input realtime offset);
    string   name;
    realtime sample_edge;
    enroll_until(cycle, offset, name);
    name = {"enroll falls in ", name};

    enroll = 1'b0;
    sample_edge = $realtime - offset + PERIOD;
    wait_until(sample_edge + 1.5 * PERIOD + SETTLE);
    expect_reset_level(1'b1, {name, ", read controls"});
    wait_until(sample_edge + 2 * PERIOD + SETTLE);
    expect_reset_level(1'b0, name);
    repeat (IDLE_CYCLES) begin
      @(posedge clk, negedge clk);
      #SETTLE expect_reset_level(1'b0, {name, ", afterwards"});
    end
  endtask

  // CASES
  // Cycles from the wake edge: the edges of each phase and one inside it,
  // with the reset or the fall before and after the falling edge. Points 4 to
  // 10 also take the holds' edges at the end of eq and at both PCH edges.
  localparam int POINTS = 19;

  function automatic int point_cycle(input int point);
    case (point)
      0:  return -4;                                   // idle
      1:  return -2;                                   // enroll in the synchroniser
      2:  return -1;
      3:  return 0;
      4:  return EQ_CYCLES - 1;
      5:  return EQ_CYCLES;
      6:  return WAKE_CYCLES - 1;
      7:  return WAKE_CYCLES;
      8:  return WAKE_CYCLES + PRECHARGE_CYCLES / 2;
      9:  return WAKE_CYCLES + PRECHARGE_CYCLES - 1;
      10: return WAKE_CYCLES + PRECHARGE_CYCLES;
      11: return WAKE_CYCLES + PRECHARGE_CYCLES + 1;
      12: return WAKE_CYCLES + PRECHARGE_CYCLES + RAMP_CYCLES / 2 - 1;
      13: return WAKE_CYCLES + PRECHARGE_CYCLES + RAMP_CYCLES - 1;
      14: return READ_START - LATCH_CYCLES;
      15: return READ_START - 1;
      16: return READ_START;
      17: return READ_START + 1;
      default: return READ_START + 9;
    endcase
  endfunction

  initial begin
    realtime holds [3];
    holds[0] = 5.0;
    holds[1] = PERIOD;
    holds[2] = 3 * PERIOD;
    $timeformat(-9, 3, " ns", 0);

    // First reset, from time zero
    rst_n = 1'b0;
    #SETTLE watching = 1'b1;
    #24 rst_n = 1'b1;
    repeat (IDLE_CYCLES) @(posedge clk);

    // Every case under each code of the tilt pin
    for (int code = 0; code < 4; code++) begin
      tilt = 2'(code);
      for (int point = 0; point < POINTS; point++)
        for (int late = 0; late < 2; late++)
          reset_case(point_cycle(point), late ? 13.0 : 3.0, holds[(2 * point + late) % 3],
                     point > 0 && (point + late) % 4 == 1);

      for (int point = 1; point < POINTS; point++)
        for (int late = 0; late < 2; late++)
          drop_case(point_cycle(point), late ? 13.0 : 3.0);
    end

    $display("puf_reset_tb: %0d cases, %0d reset_unknowns", cases, reset_unknowns);
    $finish_and_return(reset_unknowns == 0 ? 0 : 3);
  end

  // Bounded run: a hang prints no summary line.
  initial begin
    #800us;
    $display("timed out at %0t, with no summary", $realtime);
    $finish_and_return(2);
  end

endmodule
