// slice_nand2_x4 model, written from the CDL and the Liberty by driverslice.views.verilog; do not edit
`timescale 1ns/1ps
module slice_nand2_x4 (A, B, Y, p2c);
  input A;
  input B;
  output Y;
  input p2c;

  nand (Y, A, B);

  specify
    (A => Y) = (0.081, 0.075);
    (B => Y) = (0.086, 0.077);
  endspecify
endmodule
