// slice_nand2_x2 functional model, written by driverslice.views.verilog; do not edit
`timescale 1ns/1ps
module slice_nand2_x2 (A, B, Y, p2c);
  input A;
  input B;
  output Y;
  input p2c;

  nand (Y, A, B);
endmodule
