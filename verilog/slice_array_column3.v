// slice_array_column3: written by driverslice.array from the pair sequence
`timescale 1ns/1ps
module slice_array_column3 (C0_A, C0_B, C0_Y, C0_p2c, C1_A, C2_A, C3_A, C5_A, C7_A, C8_A, C9_A, C10_A, C12_A);
  output C0_A;
  input C0_B;
  output C0_Y;
  input C0_p2c;
  output C1_A;
  output C2_A;
  output C3_A;
  output C5_A;
  output C7_A;
  output C8_A;
  output C9_A;
  output C10_A;
  input C12_A;

  nand (C0_Y, C0_A, C0_B);
  not (C0_A, C1_A);
  nand (C1_A, C2_A, C0_B);
  not (C2_A, C3_A);
  not (C3_A, C5_A);
  nand (C5_A, C7_A, C0_B);
  nand (C7_A, C8_A, C0_B);
  nand (C8_A, C9_A, C0_B);
  nand (C9_A, C10_A, C0_B);
  nand (C10_A, C12_A, C0_B);
endmodule
