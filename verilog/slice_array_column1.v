// slice_array_column1: written by driverslice.array from the pair sequence
`timescale 1ns/1ps
module slice_array_column1 (C0_A, C0_Y, C0_c2p_en, C0_p2c, C1_A, C2_A, C3_A, C4_A, C5_A, C6_A, C7_A, C8_A, C9_A, C10_A, C10_OE, C11_A, C12_Z, C13_A);
  output C0_A;
  output C0_Y;
  output C0_c2p_en;
  input C0_p2c;
  output C1_A;
  output C2_A;
  output C3_A;
  output C4_A;
  output C5_A;
  output C6_A;
  output C7_A;
  output C8_A;
  output C9_A;
  output C10_A;
  input C10_OE;
  output C11_A;
  output C12_Z;
  input C13_A;

  not (C0_Y, C0_A);
  not (C0_A, C1_A);
  not (C1_A, C2_A);
  not (C2_A, C3_A);
  not (C3_A, C4_A);
  not (C4_A, C5_A);
  nand (C5_A, C6_A, C0_c2p_en);
  not (C6_A, C7_A);
  nand (C7_A, C8_A, C0_c2p_en);
  not (C8_A, C9_A);
  buf (C9_A, C10_A);
  buf (C0_c2p_en, C10_OE);
  not (C10_A, C11_A);
  buf (C12_Z, C0_p2c);
  not (C11_A, C13_A);
endmodule
