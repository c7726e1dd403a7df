// Skorect sequencer for ngspice d_cosim
`timescale 1ns / 1ps

// Keep one input and one output vector, because the simulator bridge maps
// ports by position and bit 0 of the SPICE list is the vector's MSB.
module skorect_ctrl_cosim (
  input  logic [5:0]  in,
  output logic [13:0] out
);

  skorect_ctrl ctrl (
    .clk   (in[0]),
    .rst_n (in[1]),
    .rdy   (in[2]),
    .c1    (in[3]),
    .c2    (in[4]),
    .hi    (in[5]),
    .cal   (out[0]),
    .act   (out[1]),
    .t1    (out[6:2]),
    .t2    (out[11:7]),
    .done  (out[12]),
    .sat   (out[13])
  );

endmodule
