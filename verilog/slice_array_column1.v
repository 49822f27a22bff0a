// slice_array_column1: written by driverslice.array from the pair sequence
`timescale 1ns/1ps
module slice_array_column1 (C0_A, C0_Y, C0_c2p_en, C0_p2c, C1_A, C3_A, C4_A, C5_A, C7_A, C8_A, C9_A, C11_A, C12_A, C13_A);
  output C0_A;
  output C0_Y;
  input C0_c2p_en;
  input C0_p2c;
  output C1_A;
  output C3_A;
  output C4_A;
  output C5_A;
  output C7_A;
  output C8_A;
  output C9_A;
  output C11_A;
  output C12_A;
  input C13_A;

  not (C0_Y, C0_A);
  not (C0_A, C1_A);
  not (C1_A, C3_A);
  not (C3_A, C4_A);
  not (C4_A, C5_A);
  not (C5_A, C7_A);
  not (C7_A, C8_A);
  not (C8_A, C9_A);
  not (C9_A, C11_A);
  nand (C11_A, C12_A, C0_c2p_en);
  not (C12_A, C13_A);
endmodule
