// slice_array_column3: written by driverslice.array from the pair sequence
`timescale 1ns/1ps
module slice_array_column3 (C0_A, C0_Y, C0_c2p_en, C0_p2c, C1_Z, C2_A, C4_A, C6_A, C7_A, C8_A, C9_A, C10_A, C11_A, C12_A, C12_OE, C13_A);
  output C0_A;
  output C0_Y;
  output C0_c2p_en;
  input C0_p2c;
  output C1_Z;
  output C2_A;
  output C4_A;
  output C6_A;
  output C7_A;
  output C8_A;
  output C9_A;
  output C10_A;
  output C11_A;
  output C12_A;
  input C12_OE;
  input C13_A;

  not (C0_Y, C0_A);
  buf (C1_Z, C0_p2c);
  not (C0_A, C2_A);
  not (C2_A, C4_A);
  not (C4_A, C6_A);
  not (C6_A, C7_A);
  nand (C7_A, C8_A, C0_c2p_en);
  not (C8_A, C9_A);
  nand (C9_A, C10_A, C0_c2p_en);
  not (C10_A, C11_A);
  buf (C11_A, C12_A);
  buf (C0_c2p_en, C12_OE);
  not (C12_A, C13_A);
endmodule
