// Self-checking testbench of the calibration sequencer
`timescale 1ns / 1ps

module skorect_ctrl_tb;

  localparam real CLOCK_PERIOD = 1000.0 / 13.56;
  localparam real LSB_MV = 2.0;

  // The comparator model answers correctly only in this window after a code
  // change, around the 6th clock edge of the bit. A decision taken on another
  // clock or through a different number of synchroniser stages fails.
  localparam real VALID_FROM_NS = 400.0;
  localparam real VALID_TO_NS = 480.0;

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
      $display("  FAIL at %0t ns: %s", $realtime, message);
    end
  endtask

  task automatic step(input int count);
    repeat (count) begin
      @(posedge clk);
      #1;
    end
  endtask

  // Walk a start from RDY or reset release to calibrated ACT and check it
  // HI rises so that edge hi_edge is the first to sample it (0: already high,
  // negative: never), and is low on edge glitch_edge alone (negative: never).
  // The time-out starts CAL when HI does not. HI is let go during the search,
  // since it is not watched once CAL has started.
  task automatic run_sequence(input real off1, input real off2, input int hi_edge,
                              input int glitch_edge, input string label);
    int         act_first;
    int         cal_rise;
    int         cal_fall;
    int         act_rise;
    int         expected_cal;
    int         position;
    int         bit_under_test;
    logic [4:0] expected1;
    logic [4:0] expected2;
    logic [4:0] pattern1;
    logic [4:0] pattern2;
    logic       expected_sat;

    $display("case %s: offsets %0.2f mV and %0.2f mV, HI on edge %0d", label, off1, off2, hi_edge);
    offset1 = off1;
    offset2 = off2;
    expected1 = expected_code(off1);
    expected2 = expected_code(off2);
    expected_sat = (expected1 == 0) || (expected1 == 31) || (expected2 == 0) || (expected2 == 31);
    act_first = -1;
    cal_rise = -1;
    cal_fall = -1;
    act_rise = -1;

    if (hi_edge < 0)
      expected_cal = 3 + 512;
    else if (glitch_edge >= 0)
      expected_cal = glitch_edge + 1 + 9;
    else
      expected_cal = hi_edge + 9;
    if (expected_cal < 11)
      expected_cal = 11;

    for (int edge_index = 1; edge_index <= 700; edge_index++) begin
      if (cal_rise < 0)
        hi = (hi_edge >= 0) && (edge_index >= hi_edge) && (edge_index != glitch_edge);
      else
        hi = 1'b0;
      step(1);

      if (act && act_first < 0)
        act_first = edge_index;
      if (cal && cal_rise < 0) begin
        cal_rise = edge_index;
        check(!act, "ACT still high with CAL");
      end
      if (!cal && cal_rise >= 0 && cal_fall < 0)
        cal_fall = edge_index;
      if (act && cal_fall >= 0 && act_rise < 0) begin
        act_rise = edge_index;
        check(done, "DONE not raised with calibrated ACT");
      end

      // Waiting, then uncalibrated with the reset code
      if (cal_rise < 0) begin
        check(!done && !sat && t1 == 5'd16 && t2 == 5'd16, "outputs moved before CAL");
        check(act == (act_first >= 0), "ACT fell before CAL");
      end

      // Trial code in every bit window, MSB first
      if (cal_rise >= 0 && cal_fall < 0) begin
        position = edge_index - cal_rise;
        bit_under_test = 4 - position / 8;
        pattern1 = (expected1 >> (bit_under_test + 1)) << (bit_under_test + 1);
        pattern2 = (expected2 >> (bit_under_test + 1)) << (bit_under_test + 1);
        pattern1[bit_under_test] = 1'b1;
        pattern2[bit_under_test] = 1'b1;
        check(t1 == pattern1, $sformatf("T1 %0d in bit %0d, expected %0d", t1, bit_under_test, pattern1));
        check(t2 == pattern2, $sformatf("T2 %0d in bit %0d, expected %0d", t2, bit_under_test, pattern2));
        check(!act && !done, "ACT or DONE during CAL");
      end

      if (cal_fall >= 0 && act_rise < 0)
        check(!act && !done && !cal, "ACT, DONE or CAL in the hand-over");

      if (act_rise >= 0 && edge_index >= act_rise + 20)
        break;
    end

    // Timing
    check(act_first == 3, $sformatf("ACT rose %0d clocks after the start, expected 3", act_first));
    check(cal_rise == expected_cal,
          $sformatf("CAL rose %0d clocks after the start, expected %0d", cal_rise, expected_cal));
    check(cal_fall - cal_rise == 40, $sformatf("CAL high for %0d clocks, expected 40", cal_fall - cal_rise));
    check(act_rise - cal_fall == 2, $sformatf("ACT rose %0d clocks after CAL fell, expected 2", act_rise - cal_fall));

    // Result
    check(t1 == expected1, $sformatf("T1 = %0d, expected %0d", t1, expected1));
    check(t2 == expected2, $sformatf("T2 = %0d, expected %0d", t2, expected2));
    check(act && done && !cal, "ACT, DONE and CAL wrong after the search");
    check(sat == expected_sat, $sformatf("SAT = %0b, expected %0b", sat, expected_sat));
    if (!expected_sat) begin
      check(residual(off1, t1) <= LSB_MV / 2.0 && residual(off1, t1) > -LSB_MV / 2.0,
            $sformatf("residual 1 of %0.2f mV", residual(off1, t1)));
      check(residual(off2, t2) <= LSB_MV / 2.0 && residual(off2, t2) > -LSB_MV / 2.0,
            $sformatf("residual 2 of %0.2f mV", residual(off2, t2)));
    end
    $display("  codes %0d and %0d, sat %0b, ACT at clock %0d, CAL at %0d for %0d clocks, ACT %0d clocks later",
             t1, t2, sat, act_first, cal_rise, cal_fall - cal_rise, act_rise - cal_fall);
  endtask

  // Check the waiting state with every output low and the reset code
  task automatic check_cleared(input string message);
    check(!cal && !act && !done && !sat && t1 == 5'd16 && t2 == 5'd16, message);
  endtask

  // Field loss: RDY falls between clock edges, and everything clears at once
  task automatic drop_rdy(input string label);
    $display("case %s: RDY falls", label);
    @(negedge clk);
    #3;
    rdy = 1'b0;
    #0.1;
    check_cleared("outputs not cleared at once when RDY fell");
    step(20);
    check_cleared("left the waiting state without RDY");
  endtask

  task automatic raise_rdy;
    @(negedge clk);
    #5;
    rdy = 1'b1;
  endtask

  // Lose RDY after a number of clocks in a start, then run a whole start
  task automatic loss_after(input int clocks, input int hi_edge, input string label);
    $display("case RDY lost %0d clocks into a start (%s)", clocks, label);
    offset1 = 20.0;
    offset2 = -20.0;
    raise_rdy();
    for (int edge_index = 1; edge_index <= clocks; edge_index++) begin
      hi = (hi_edge >= 0) && (edge_index >= hi_edge);
      step(1);
    end
    drop_rdy(label);
  endtask

  initial begin
    $display("skorect_ctrl_tb: LSB %0.1f mV, clock %0.3f ns", LSB_MV, CLOCK_PERIOD);

    // Reset state
    #100;
    check_cleared("reset state");
    @(negedge clk);
    rst_n = 1'b1;
    hi = 1'b1;
    step(30);
    check_cleared("started without RDY");
    hi = 1'b0;

    // Offsets of both signs, HI some time into the uncalibrated phase
    raise_rdy();
    run_sequence(0.0, 0.0, 20, -1, "zero");
    drop_rdy("after zero");
    raise_rdy();
    run_sequence(7.3, -7.3, 5, -1, "both signs");
    drop_rdy("after both signs");
    raise_rdy();
    run_sequence(-11.1, 5.0, 0, -1, "swapped signs, HI already high");
    drop_rdy("after swapped signs");

    // Code boundaries
    raise_rdy();
    run_sequence(4.0, -4.0, 40, -1, "on a boundary");
    drop_rdy("after boundary");
    raise_rdy();
    run_sequence(3.98, -4.02, 40, -1, "below a boundary");
    drop_rdy("after below");
    raise_rdy();
    run_sequence(4.02, -3.98, 40, -1, "above a boundary");
    drop_rdy("after above");
    raise_rdy();
    run_sequence(1.0, -1.0, 40, -1, "half an LSB");
    drop_rdy("after half");

    // Ends of the range and beyond
    raise_rdy();
    run_sequence(-29.9, 29.9, 10, -1, "inside the range ends");
    drop_rdy("after range ends");
    raise_rdy();
    run_sequence(-30.0, 30.5, 10, -1, "at the range ends");
    drop_rdy("after saturation");
    raise_rdy();
    run_sequence(-45.0, 45.0, 10, -1, "beyond the range");
    drop_rdy("after beyond");
    raise_rdy();
    run_sequence(2.5, 60.0, 10, -1, "one comparator beyond");
    drop_rdy("after one beyond");

    // HI that drops for one clock restarts its count
    raise_rdy();
    run_sequence(-6.6, 12.2, 30, 35, "HI low for one clock");
    drop_rdy("after the HI glitch");

    // Time-out without HI
    raise_rdy();
    run_sequence(9.1, -3.3, -1, -1, "time-out");
    drop_rdy("after the time-out");

    // RDY lost in every state, then a whole start with no stale state
    loss_after(1, -1, "waiting for the synchroniser");
    raise_rdy();
    run_sequence(-17.7, 0.7, 8, -1, "recovery from the wait");
    drop_rdy("after wait recovery");

    loss_after(4 + 5, 0, "uncalibrated, HI counting");
    raise_rdy();
    run_sequence(5.5, -2.1, 0, -1, "recovery with HI still high");
    drop_rdy("after uncalibrated recovery");

    loss_after(300, -1, "uncalibrated, time-out counting");
    raise_rdy();
    run_sequence(-1.5, 7.7, -1, -1, "recovery into a whole time-out");
    drop_rdy("after time-out recovery");

    loss_after(11 + 19, 0, "in the search");
    raise_rdy();
    run_sequence(9.1, -3.3, 0, -1, "recovery after search loss");
    drop_rdy("after search recovery");

    loss_after(11 + 41, 0, "in the hand-over");
    raise_rdy();
    run_sequence(3.3, 3.3, 0, -1, "recovery after hand-over loss");

    // RDY lost while active, then back
    step(5);
    drop_rdy("while active");
    raise_rdy();
    run_sequence(-17.7, 0.7, 0, -1, "recovery after active loss");

    // A RDY dip shorter than a clock still clears everything
    $display("case RDY low for 20 ns while active");
    @(negedge clk);
    #3;
    rdy = 1'b0;
    #0.1;
    check_cleared("outputs not cleared by a short RDY dip");
    #20;
    rdy = 1'b1;
    #1;
    check_cleared("outputs not cleared after a short RDY dip");
    run_sequence(12.0, -9.0, 0, -1, "recovery after a short dip");

    // RDY already high at reset release
    $display("case reset release with RDY high");
    rst_n = 1'b0;
    #0.1;
    check_cleared("reset did not act at once");
    step(4);
    @(negedge clk);
    #5;
    rst_n = 1'b1;
    run_sequence(13.0, -13.0, 0, -1, "reset release with RDY high");

    // Reset while active
    $display("case reset while active");
    step(3);
    rst_n = 1'b0;
    #0.1;
    check_cleared("reset while active");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // Watchdog
  initial begin
    #2ms;
    $display("  FAIL: watchdog expired");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
