// slice_array_column6: written by driverslice.array from the pair sequence
`timescale 1ns/1ps
module slice_array_column6 (C0_A, C0_EN, C0_OE, C0_Y, C0_p2c, C1_A, C1_OE, C2_Z, C3_A, C3_OE, C5_A, C5_OE, C7_Z, C8_Z, C10_Z);
  output C0_A;
  output C0_EN;
  output C0_OE;
  output C0_Y;
  input C0_p2c;
  output C1_A;
  output C1_OE;
  output C2_Z;
  output C3_A;
  output C3_OE;
  input C5_A;
  input C5_OE;
  output C7_Z;
  output C8_Z;
  output C10_Z;

  buf (C0_Y, C0_A);
  buf (C0_EN, C0_OE);
  buf (C0_A, C1_A);
  buf (C0_OE, C1_OE);
  buf (C2_Z, C0_p2c);
  buf (C1_A, C3_A);
  buf (C1_OE, C3_OE);
  buf (C3_A, C5_A);
  buf (C3_OE, C5_OE);
  buf (C7_Z, C2_Z);
  buf (C8_Z, C7_Z);
  buf (C10_Z, C8_Z);
endmodule
