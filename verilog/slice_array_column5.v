// slice_array_column5: written by driverslice.array from the pair sequence
`timescale 1ns/1ps
module slice_array_column5 (C0_A, C0_B, C0_Y, C0_p2c, C2_A, C4_A, C5_A, C6_A, C6_OE, C7_A, C8_Z, C9_A, C11_A, C13_A, C13_OE);
  output C0_A;
  output C0_B;
  output C0_Y;
  input C0_p2c;
  output C2_A;
  output C4_A;
  output C5_A;
  output C6_A;
  output C6_OE;
  output C7_A;
  output C8_Z;
  output C9_A;
  output C11_A;
  input C13_A;
  input C13_OE;

  nand (C0_Y, C0_A, C0_B);
  nand (C0_A, C2_A, C0_B);
  nand (C2_A, C4_A, C0_B);
  nand (C4_A, C5_A, C0_B);
  buf (C5_A, C6_A);
  buf (C0_B, C6_OE);
  nand (C6_A, C7_A, C6_OE);
  buf (C8_Z, C0_p2c);
  nand (C7_A, C9_A, C6_OE);
  nand (C9_A, C11_A, C6_OE);
  buf (C11_A, C13_A);
  buf (C6_OE, C13_OE);
endmodule
