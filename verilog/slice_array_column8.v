// slice_array_column8: written by driverslice.array from the pair sequence
`timescale 1ns/1ps
module slice_array_column8 (C0_A, C0_B, C0_Y, C0_p2c, C2_A, C2_OE, C4_Z, C5_A, C6_A, C7_padres, C8_A, C8_B, C8_Y, C8_p2c, C9_A, C10_A, C11_A, C11_OE, C12_A, C13_Z);
  output C0_A;
  output C0_B;
  output C0_Y;
  input C0_p2c;
  output C2_A;
  input C2_OE;
  output C4_Z;
  output C5_A;
  input C6_A;
  input C7_padres;
  output C8_A;
  output C8_B;
  output C8_Y;
  input C8_p2c;
  output C9_A;
  output C10_A;
  output C11_A;
  input C11_OE;
  input C12_A;
  output C13_Z;

  nand (C0_Y, C0_A, C0_B);
  buf (C0_A, C2_A);
  buf (C0_B, C2_OE);
  buf (C4_Z, C0_p2c);
  nand (C2_A, C5_A, C2_OE);
  nand (C5_A, C6_A, C2_OE);
  nand (C8_Y, C8_A, C8_B);
  nand (C8_A, C9_A, C8_B);
  nand (C9_A, C10_A, C8_B);
  buf (C10_A, C11_A);
  buf (C8_B, C11_OE);
  nand (C11_A, C12_A, C11_OE);
  buf (C13_Z, C8_p2c);
endmodule
