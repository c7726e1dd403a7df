// Self-checking testbench of the calibration sequencer
`timescale 1ns / 1ps

module skorect_ctrl_tb;

  localparam real CLOCK_PERIOD = 1000.0 / 13.56;
  localparam real LSB_MV = 2.0;

  // Sequence, counted in clock edges from edge 1, the first that samples the
  // release of RDY and RST_N. ACT rises two clocks later.
  localparam int ACT_EDGE = 3;
  localparam int HI_CLOCKS = 8;
  localparam int TIMEOUT_CLOCKS = 512;
  localparam int BIT_CLOCKS = 8;
  localparam int SEARCH_CLOCKS = 5 * BIT_CLOCKS;
  localparam int HANDOVER_CLOCKS = 2;
  localparam int ACTIVE_CLOCKS = 20;
  localparam int WAIT_CLOCKS = 20;
  localparam int WAVE_LENGTH = 1024;
  localparam logic [4:0] RESET_CODE = 5'd16;

  // The comparator model answers correctly only in this window after a code
  // change, around the 6th clock edge of the bit. A decision taken on another
  // clock or through a different number of synchroniser stages fails.
  localparam real VALID_FROM_NS = 400.0;
  localparam real VALID_TO_NS = 480.0;

  // States of the sequence, and no loss
  localparam int WAIT_RDY = 0;
  localparam int UNCAL = 1;
  localparam int SEARCH = 2;
  localparam int HANDOVER = 3;
  localparam int ACTIVE = 4;
  localparam int NONE = 5;

  // Release of a start
  localparam int BY_RDY = 0;
  localparam int BY_RESET = 1;
  localparam int RELEASED = 2;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       rdy = 1'b0;
  logic       hi = 1'b0;
  logic       c1 = 1'b0;
  logic       c2 = 1'b0;
  logic       cal;
  logic       act;
  logic [4:0] t1;
  logic [4:0] t2;
  logic       done;
  logic       sat;

  real     offset1 = 0.0;
  real     offset2 = 0.0;
  realtime last_change = 0;
  int      failures = 0;
  int      checks = 0;

  skorect_ctrl dut (
    .clk, .rst_n, .rdy, .hi, .c1, .c2, .cal, .act, .t1, .t2, .done, .sat
  );

  always #(CLOCK_PERIOD / 2.0) clk = ~clk;

  // Comparator model
  // The threshold moves by (2c - 31) LSB/2 with the code, and by half an LSB
  // down while CAL shorts the input, which makes the search round.
  function automatic logic trips(real offset, logic [4:0] code, logic shorted);
    real threshold;
    threshold = offset + (2.0 * code - 31.0) * LSB_MV / 2.0;
    if (shorted)
      threshold = threshold - LSB_MV / 2.0;
    return threshold > 0.0;
  endfunction

  always @(t1 or t2 or cal)
    last_change = $realtime;

  function automatic logic invalid;
    return ($realtime - last_change < VALID_FROM_NS) || ($realtime - last_change >= VALID_TO_NS);
  endfunction

  initial begin
    forever begin
      #1;
      if (cal) begin
        c1 = trips(offset1, t1, 1'b1) ^ invalid();
        c2 = trips(offset2, t2, 1'b1) ^ invalid();
      end else if (($realtime / 17.0) - $floor($realtime / 17.0) < 0.06) begin
        // toggle as a running comparator does
        c1 = $urandom % 2;
        c2 = $urandom % 2;
      end
    end
  end

  // Expected final code and residual
  function automatic logic [4:0] expected_code(real offset);
    real code;
    code = $floor(16.0 - offset / LSB_MV);
    if (code < 0.0)
      return 5'd0;
    if (code > 31.0)
      return 5'd31;
    return 5'(int'(code));
  endfunction

  function automatic real residual(real offset, logic [4:0] code);
    return offset + (code - 15.5) * LSB_MV;
  endfunction

  task automatic check(input logic condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= 40)
        $display("  FAIL at %0.1f ns: %s", $realtime, message);
      else if (failures == 41)
        $display("  further failures counted, not printed");
    end
  endtask

  task automatic step(input int count);
    repeat (count) begin
      @(posedge clk);
      #1;
    end
  endtask

  // Monitors
  // ACT and CAL are never high together, and neither rises while RDY or
  // RST_N is low. A short delay lets both settle after a shared clock edge.
  always @(act or cal) begin
    #0.01;
    check(!(act && cal), "ACT and CAL high together");
  end

  always @(posedge act or posedge cal) begin
    #0.01;
    check(rdy && rst_n, "ACT or CAL rose without RDY and RST_N");
  end

  // HI waveforms, one bit for each clock edge of a start
  function automatic logic [WAVE_LENGTH-1:0] hi_from(int first_edge);
    logic [WAVE_LENGTH-1:0] wave;
    wave = '0;
    if (first_edge >= 0)
      for (int edge_index = first_edge; edge_index < WAVE_LENGTH; edge_index++)
        wave[edge_index] = 1'b1;
    return wave;
  endfunction

  function automatic logic [WAVE_LENGTH-1:0] hi_runs(int first_edge, int high, int low);
    logic [WAVE_LENGTH-1:0] wave;
    wave = '0;
    for (int edge_index = first_edge; edge_index < WAVE_LENGTH; edge_index++)
      wave[edge_index] = ((edge_index - first_edge) % (high + low)) < high;
    return wave;
  endfunction

  // Edge on which CAL must rise
  // HI passes two flip-flops, so edge n sees the level sampled on edge n - 2.
  // CAL rises on the edge that has seen HI high on 8 consecutive edges, all
  // after ACT, or when the time-out ends, whichever comes first.
  function automatic int cal_edge_for(logic [WAVE_LENGTH-1:0] wave);
    int run;
    run = 0;
    for (int edge_index = ACT_EDGE + 1; edge_index < ACT_EDGE + TIMEOUT_CLOCKS; edge_index++) begin
      run = wave[edge_index - 2] ? run + 1 : 0;
      if (run == HI_CLOCKS)
        return edge_index;
    end
    return ACT_EDGE + TIMEOUT_CLOCKS;
  endfunction

  function automatic string state_name(int state);
    case (state)
      WAIT_RDY: return "WAIT_RDY";
      UNCAL:    return "UNCAL";
      SEARCH:   return "SEARCH";
      HANDOVER: return "HANDOVER";
      ACTIVE:   return "ACTIVE";
      default:  return "none";
    endcase
  endfunction

  // Waiting state: every output low and the reset code
  task automatic check_cleared(input string message);
    check(!done && !sat && t1 == RESET_CODE && t2 == RESET_CODE,
          {"DONE, SAT or codes not at reset ", message});
  endtask

  task automatic check_waiting(input string message);
    check(!act && !cal, {"ACT or CAL high ", message});
    check_cleared(message);
  endtask

  // Release the start 5 ns after a falling clock edge
  task automatic release_start(input int release_mode);
    if (release_mode == RELEASED)
      return;
    @(negedge clk);
    #5;
    if (release_mode == BY_RESET)
      rst_n = 1'b1;
    else
      rdy = 1'b1;
  endtask

  // Drop RDY between clock edges and hold it low
  // HI and the comparators keep moving, and nothing may follow them.
  task automatic lose_rdy(input string label);
    @(negedge clk);
    #3;
    rdy = 1'b0;
    #0.1;
    check(!act && !cal, $sformatf("ACT or CAL not dropped at once when RDY fell (%s)", label));
    check_cleared($sformatf("just after RDY fell (%s)", label));
    for (int clock = 0; clock < WAIT_CLOCKS; clock++) begin
      hi = $urandom % 2;
      step(1);
      check_waiting($sformatf("with RDY low (%s)", label));
    end
  endtask

  // Walk one start from its release and check every edge against the sequence
  // With a loss state other than NONE, RDY falls after the given number of
  // clocks in that state, and the start ends there.
  task automatic run_sequence(input real off1, input real off2, input logic [WAVE_LENGTH-1:0] wave,
                              input int release_mode, input int loss_state, input int loss_clocks,
                              input string label);
    int         cal_edge;
    int         cal_fall_edge;
    int         done_edge;
    int         last_edge;
    int         position;
    int         bit_under_test;
    int         act_first;
    int         cal_rise;
    int         cal_fall;
    int         act_rise;
    logic       expect_act;
    logic       expect_cal;
    logic       expect_done;
    logic [4:0] expected1;
    logic [4:0] expected2;
    logic [4:0] pattern1;
    logic [4:0] pattern2;
    logic       expected_sat;
    int         state;

    offset1 = off1;
    offset2 = off2;
    expected1 = expected_code(off1);
    expected2 = expected_code(off2);
    expected_sat = (expected1 == 0) || (expected1 == 31) || (expected2 == 0) || (expected2 == 31);
    cal_edge = cal_edge_for(wave);
    cal_fall_edge = cal_edge + SEARCH_CLOCKS;
    done_edge = cal_fall_edge + HANDOVER_CLOCKS;
    act_first = -1;
    cal_rise = -1;
    cal_fall = -1;
    act_rise = -1;

    // Find the edge of the loss
    case (loss_state)
      WAIT_RDY: last_edge = loss_clocks;
      UNCAL:    last_edge = ACT_EDGE + loss_clocks;
      SEARCH:   last_edge = cal_edge + loss_clocks;
      HANDOVER: last_edge = cal_fall_edge + loss_clocks;
      ACTIVE:   last_edge = done_edge + loss_clocks;
      default:  last_edge = done_edge + ACTIVE_CLOCKS;
    endcase

    $display("case %s: offsets %0.2f and %0.2f mV, CAL expected on edge %0d%s", label, off1, off2,
             cal_edge, loss_state == NONE ? "" : $sformatf(", RDY lost in %s on edge %0d",
             state_name(loss_state), last_edge));
    release_start(release_mode);

    for (int edge_index = 1; edge_index <= last_edge; edge_index++) begin
      // HI is not watched once CAL has started, so let it wander
      hi = edge_index <= cal_edge ? wave[edge_index] : 1'($urandom % 2);
      step(1);

      // Expected state after this edge
      if (edge_index < ACT_EDGE)
        state = WAIT_RDY;
      else if (edge_index < cal_edge)
        state = UNCAL;
      else if (edge_index < cal_fall_edge)
        state = SEARCH;
      else if (edge_index < done_edge)
        state = HANDOVER;
      else
        state = ACTIVE;
      expect_act = (state == UNCAL) || (state == ACTIVE);
      expect_cal = (state == SEARCH);
      expect_done = (state == ACTIVE);

      // Record the edges seen
      if (act && act_first < 0)
        act_first = edge_index;
      if (cal && cal_rise < 0)
        cal_rise = edge_index;
      if (!cal && cal_rise >= 0 && cal_fall < 0)
        cal_fall = edge_index;
      if (act && cal_fall >= 0 && act_rise < 0)
        act_rise = edge_index;

      check(act == expect_act, $sformatf("ACT %b on edge %0d in %s", act, edge_index, state_name(state)));
      check(cal == expect_cal, $sformatf("CAL %b on edge %0d in %s", cal, edge_index, state_name(state)));
      check(done == expect_done, $sformatf("DONE %b on edge %0d in %s", done, edge_index, state_name(state)));

      // Reset code until CAL
      if (state == WAIT_RDY || state == UNCAL) begin
        check(t1 == RESET_CODE && t2 == RESET_CODE,
              $sformatf("codes %0d and %0d on edge %0d in %s, expected the reset code",
                        t1, t2, edge_index, state_name(state)));
        check(!sat, $sformatf("SAT on edge %0d in %s", edge_index, state_name(state)));
      end

      // Trial code in every bit window, MSB first, both comparators at once
      if (state == SEARCH) begin
        position = edge_index - cal_edge;
        bit_under_test = 4 - position / BIT_CLOCKS;
        pattern1 = (expected1 >> (bit_under_test + 1)) << (bit_under_test + 1);
        pattern2 = (expected2 >> (bit_under_test + 1)) << (bit_under_test + 1);
        pattern1[bit_under_test] = 1'b1;
        pattern2[bit_under_test] = 1'b1;
        check(t1 == pattern1, $sformatf("T1 %0d in bit %0d, expected %0d", t1, bit_under_test, pattern1));
        check(t2 == pattern2, $sformatf("T2 %0d in bit %0d, expected %0d", t2, bit_under_test, pattern2));
        check(!sat, $sformatf("SAT on edge %0d during the search", edge_index));
      end

      // Final codes from the end of the search on
      if (state == HANDOVER || state == ACTIVE) begin
        check(t1 == expected1 && t2 == expected2,
              $sformatf("codes %0d and %0d on edge %0d in %s, expected %0d and %0d",
                        t1, t2, edge_index, state_name(state), expected1, expected2));
      end
      if (state == ACTIVE)
        check(sat == expected_sat, $sformatf("SAT %b on edge %0d, expected %b", sat, edge_index, expected_sat));
    end

    // End a start that is lost
    if (loss_state != NONE) begin
      check(state == loss_state, $sformatf("loss fell in %s, not %s", state_name(state), state_name(loss_state)));
      lose_rdy(label);
      return;
    end

    // Residual of a code inside the range
    if (!expected_sat) begin
      check(residual(off1, t1) <= LSB_MV / 2.0 && residual(off1, t1) > -LSB_MV / 2.0,
            $sformatf("residual 1 of %0.2f mV", residual(off1, t1)));
      check(residual(off2, t2) <= LSB_MV / 2.0 && residual(off2, t2) > -LSB_MV / 2.0,
            $sformatf("residual 2 of %0.2f mV", residual(off2, t2)));
    end
    $display("  codes %0d and %0d, SAT %b, ACT on edge %0d, CAL on %0d for %0d clocks, ACT and DONE %0d later",
             t1, t2, sat, act_first, cal_rise, cal_fall - cal_rise, act_rise - cal_fall);
  endtask

  // Calibrate, run, then lose RDY while active
  task automatic start(input real off1, input real off2, input logic [WAVE_LENGTH-1:0] wave,
                       input string label);
    run_sequence(off1, off2, wave, BY_RDY, NONE, 0, label);
    lose_rdy({"after ", label});
  endtask

  initial begin
    $display("skorect_ctrl_tb: LSB %0.1f mV, clock %0.3f ns", LSB_MV, CLOCK_PERIOD);

    // Reset, then released without RDY
    #100;
    check_waiting("in reset");
    @(negedge clk);
    rst_n = 1'b1;
    hi = 1'b1;
    for (int clock = 0; clock < 30; clock++) begin
      step(1);
      check_waiting("released without RDY");
    end
    hi = 1'b0;

    // Offsets of both signs, HI some time into the uncalibrated phase
    start(0.0, 0.0, hi_from(20), "zero");
    start(7.3, -7.3, hi_from(5), "both signs");
    start(-11.1, 5.0, hi_from(1), "swapped signs, HI already high");

    // Code boundaries and rounding
    start(4.0, -4.0, hi_from(40), "on a boundary");
    start(3.98, -4.02, hi_from(40), "below a boundary");
    start(4.02, -3.98, hi_from(40), "above a boundary");
    start(1.0, -1.0, hi_from(40), "half an LSB");
    start(0.99, -0.99, hi_from(40), "just inside half an LSB");

    // Ends of the range and beyond
    start(-29.9, 29.9, hi_from(10), "inside the range ends");
    start(-30.0, 30.5, hi_from(10), "at the range ends");
    start(-45.0, 45.0, hi_from(10), "beyond the range");
    start(60.0, -2.5, hi_from(10), "comparator 1 beyond at code 0");
    start(-60.0, 2.5, hi_from(10), "comparator 1 beyond at code 31");
    start(2.5, 60.0, hi_from(10), "comparator 2 beyond at code 0");
    start(-2.5, -60.0, hi_from(10), "comparator 2 beyond at code 31");

    // HI qualification and the time-out
    begin
      logic [WAVE_LENGTH-1:0] wave;
      wave = hi_from(30);
      wave[35] = 1'b0;
      start(-6.6, 12.2, wave, "HI low for one clock restarts its count");
    end
    start(-3.0, 8.8, hi_runs(4, 7, 1), "HI in runs of 7 clocks, then the time-out");
    start(9.1, -3.3, hi_from(-1), "time-out without HI");
    start(14.1, -0.2, hi_from(500), "HI just before the time-out");

    // RDY lost in every state, each followed by a whole start with no reset
    run_sequence(20.0, -20.0, hi_from(-1), BY_RDY, WAIT_RDY, 1, "lost in the first synchroniser clock");
    start(-17.7, 0.7, hi_from(8), "recovery from the first clock");
    run_sequence(20.0, -20.0, hi_from(1), BY_RDY, WAIT_RDY, 2, "lost in the second synchroniser clock");
    start(5.5, -2.1, hi_from(1), "recovery from the second clock");
    run_sequence(20.0, -20.0, hi_from(1), BY_RDY, UNCAL, 7, "lost just before HI qualifies");
    start(-8.4, 3.3, hi_from(1), "recovery with HI still high");
    run_sequence(20.0, -20.0, hi_from(-1), BY_RDY, UNCAL, 300, "lost with the time-out counting");
    start(-1.5, 7.7, hi_from(-1), "recovery into a whole time-out");
    run_sequence(20.0, -20.0, hi_from(1), BY_RDY, SEARCH, 0, "lost in the first search clock");
    start(9.1, -3.3, hi_from(1), "recovery from the first search clock");
    run_sequence(20.0, -20.0, hi_from(1), BY_RDY, SEARCH, 19, "lost in the third bit");
    start(-5.2, 22.0, hi_from(3), "recovery from the third bit");
    run_sequence(20.0, -20.0, hi_from(1), BY_RDY, SEARCH, SEARCH_CLOCKS - 1, "lost in the last bit");
    start(11.0, 11.0, hi_from(1), "recovery from the last bit");
    run_sequence(20.0, -20.0, hi_from(1), BY_RDY, HANDOVER, 0, "lost in the first hand-over clock");
    start(3.3, 3.3, hi_from(1), "recovery from the first hand-over clock");
    run_sequence(20.0, -20.0, hi_from(1), BY_RDY, HANDOVER, HANDOVER_CLOCKS - 1, "lost in the second hand-over clock");
    start(-25.0, 1.9, hi_from(1), "recovery from the second hand-over clock");
    run_sequence(20.0, -20.0, hi_from(1), BY_RDY, ACTIVE, 0, "lost on the first active clock");
    start(-17.7, 0.7, hi_from(1), "recovery from the first active clock");

    // A RDY dip shorter than a clock still clears everything
    $display("case RDY low for 20 ns while active");
    run_sequence(12.0, -9.0, hi_from(1), BY_RDY, NONE, 0, "before a short dip");
    @(negedge clk);
    #3;
    rdy = 1'b0;
    #0.1;
    check(!act && !cal, "ACT or CAL not dropped at once by a short RDY dip");
    check_cleared("during a short RDY dip");
    #20;
    rdy = 1'b1;
    #1;
    check_waiting("after a short RDY dip");
    run_sequence(-12.0, 9.0, hi_from(1), RELEASED, NONE, 0, "recovery after a short dip");

    // RST_N low with RDY high, then released
    $display("case reset with RDY high");
    rst_n = 1'b0;
    #0.1;
    check_waiting("at once after RST_N fell");
    for (int clock = 0; clock < 10; clock++) begin
      hi = $urandom % 2;
      step(1);
      check_waiting("in reset with RDY high");
    end
    run_sequence(13.0, -13.0, hi_from(1), BY_RESET, NONE, 0, "reset release with RDY high");

    // Reset while active
    $display("case reset while active");
    step(3);
    rst_n = 1'b0;
    #0.1;
    check_waiting("at once after RST_N fell while active");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // Watchdog
  initial begin
    #5ms;
    $display("  FAIL: watchdog expired");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
