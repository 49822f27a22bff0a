// slice_array_column4: written by driverslice.array from the pair sequence
`timescale 1ns/1ps
module slice_array_column4 (C0_A, C0_B, C0_Y, C0_p2c, C1_A, C2_A, C3_A, C4_A, C4_OE, C5_A, C7_A, C9_A, C10_A, C11_A, C11_OE, C12_A);
  output C0_A;
  output C0_B;
  output C0_Y;
  input C0_p2c;
  output C1_A;
  output C2_A;
  output C3_A;
  output C4_A;
  output C4_OE;
  output C5_A;
  output C7_A;
  output C9_A;
  output C10_A;
  output C11_A;
  input C11_OE;
  input C12_A;

  nand (C0_Y, C0_A, C0_B);
  nand (C0_A, C1_A, C0_B);
  nand (C1_A, C2_A, C0_B);
  nand (C2_A, C3_A, C0_B);
  buf (C3_A, C4_A);
  buf (C0_B, C4_OE);
  nand (C4_A, C5_A, C4_OE);
  nand (C5_A, C7_A, C4_OE);
  nand (C7_A, C9_A, C4_OE);
  nand (C9_A, C10_A, C4_OE);
  buf (C10_A, C11_A);
  buf (C4_OE, C11_OE);
  nand (C11_A, C12_A, C11_OE);
endmodule
