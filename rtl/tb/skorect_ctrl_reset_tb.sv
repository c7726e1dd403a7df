// Reset test of the calibration sequencer
`timescale 1ns / 1ps

module skorect_ctrl_reset_tb;

  localparam real CLOCK_PERIOD = 1000.0 / 13.56;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       rdy = 1'bx;
  logic       hi = 1'bx;
  logic       c1 = 1'bx;
  logic       c2 = 1'bx;
  logic       cal;
  logic       act;
  logic [4:0] t1;
  logic [4:0] t2;
  logic       done;
  logic       sat;
  int         unknowns = 0;

  skorect_ctrl dut (
    .clk, .rst_n, .rdy, .hi, .c1, .c2, .cal, .act, .t1, .t2, .done, .sat
  );

  always #(CLOCK_PERIOD / 2.0) clk = ~clk;

  // Count output bits that are X or Z
  task automatic sample(input string phase);
    logic [13:0] outputs;
    int          count;
    outputs = {sat, done, t2, t1, act, cal};
    count = 0;
    for (int i = 0; i < 14; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        count++;
    if (count != 0)
      $display("  %s: %0d unknown outputs (%b)", phase, count, outputs);
    unknowns += count;
  endtask

  initial begin
    $display("skorect_ctrl_reset_tb");

    // Reset held with unknown inputs
    // Assert reset from an unknown level, as at power-up
    $display("phase reset with unknown inputs");
    #1;
    rst_n = 1'b0;
    #1;
    sample("reset before the first clock");
    repeat (5) @(posedge clk);
    #1;
    sample("reset with clock");

    // Release with RDY low
    $display("phase release, RDY low");
    rdy = 1'b0;
    hi = 1'b0;
    c1 = 1'b0;
    c2 = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (20) begin
      @(posedge clk);
      #1;
      sample("released, RDY low");
    end

    // Run a calibration with toggling comparators
    $display("phase calibration");
    rdy = 1'b1;
    hi = 1'b1;
    repeat (80) begin
      c1 = $urandom % 2;
      c2 = $urandom % 2;
      @(posedge clk);
      #1;
      sample("calibration");
    end

    // Reset again while active
    $display("phase reset while active");
    rst_n = 1'b0;
    #1;
    sample("second reset");

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
