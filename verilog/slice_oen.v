// slice_oen model, written from the CDL and the Liberty by driverslice.views.verilog; do not edit
`timescale 1ns/1ps
module slice_oen (A, OE, Y, EN, p2c);
  input A;
  input OE;
  output Y;
  output EN;
  input p2c;

  buf (Y, A);
  buf (EN, OE);

  specify
    (A => Y) = (0.112, 0.115);
    (OE => EN) = (0.112, 0.114);
  endspecify
endmodule
