// slice_array_column10: written by driverslice.array from the pair sequence
`timescale 1ns/1ps
module slice_array_column10 (C0_A, C0_EN, C0_OE, C0_Y, C0_p2c, C1_A, C1_OE, C2_Z, C3_Z, C4_A);
  output C0_A;
  output C0_EN;
  output C0_OE;
  output C0_Y;
  input C0_p2c;
  output C1_A;
  input C1_OE;
  output C2_Z;
  output C3_Z;
  input C4_A;

  buf (C0_Y, C0_A);
  buf (C0_EN, C0_OE);
  buf (C0_A, C1_A);
  buf (C0_OE, C1_OE);
  buf (C2_Z, C0_p2c);
  buf (C3_Z, C2_Z);
  not (C1_A, C4_A);
endmodule
