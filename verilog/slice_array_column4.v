// slice_array_column4: written by driverslice.array from the pair sequence
`timescale 1ns/1ps
module slice_array_column4 (C0_PAD, C0_Z, C0_c2p, C0_c2p_en, C1_A, C2_A, C4_A, C5_A, C6_A, C8_A, C9_A, C10_A, C11_padres, C12_A, C12_Y, C12_c2p_en, C12_p2c, C13_A);
  input C0_PAD;
  output C0_Z;
  output C0_c2p;
  input C0_c2p_en;
  output C1_A;
  output C2_A;
  output C4_A;
  output C5_A;
  output C6_A;
  output C8_A;
  output C9_A;
  input C10_A;
  input C11_padres;
  output C12_A;
  output C12_Y;
  input C12_c2p_en;
  input C12_p2c;
  input C13_A;

  buf (C0_Z, C0_PAD);
  not (C0_c2p, C1_A);
  not (C1_A, C2_A);
  not (C2_A, C4_A);
  not (C4_A, C5_A);
  not (C5_A, C6_A);
  not (C6_A, C8_A);
  nand (C8_A, C9_A, C0_c2p_en);
  not (C9_A, C10_A);
  not (C12_Y, C12_A);
  nand (C12_A, C13_A, C12_c2p_en);
endmodule
