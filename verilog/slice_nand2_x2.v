// slice_nand2_x2 model, written from the CDL and the Liberty by driverslice.views.verilog; do not edit
`timescale 1ns/1ps
module slice_nand2_x2 (A, B, Y, p2c);
  input A;
  input B;
  output Y;
  input p2c;

  nand (Y, A, B);

  specify
    (A => Y) = (0.108, 0.100);
    (B => Y) = (0.112, 0.103);
  endspecify
endmodule
