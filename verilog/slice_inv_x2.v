// slice_inv_x2 model, written from the CDL and the Liberty by driverslice.views.verilog; do not edit
`timescale 1ns/1ps
module slice_inv_x2 (A, Y, c2p_en, p2c);
  input A;
  output Y;
  input c2p_en;
  input p2c;

  not (Y, A);

  specify
    (A => Y) = (0.090, 0.082);
  endspecify
endmodule
