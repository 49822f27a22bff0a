// slice_inv_x4 functional model, written by driverslice.views.verilog; do not edit
`timescale 1ns/1ps
module slice_inv_x4 (A, Y, c2p_en, p2c);
  input A;
  output Y;
  input c2p_en;
  input p2c;

  not (Y, A);
endmodule
