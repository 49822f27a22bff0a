// slice_array_column7: written by driverslice.array from the pair sequence
`timescale 1ns/1ps
module slice_array_column7 (C0_padres, C1_A, C1_Y, C1_c2p_en, C1_p2c, C2_A, C3_A, C4_A, C4_OE, C5_A, C6_Z, C9_A, C11_padres, C12_c2p, C12_c2p_en, C12_p2c, C13_A);
  input C0_padres;
  output C1_A;
  output C1_Y;
  output C1_c2p_en;
  input C1_p2c;
  output C2_A;
  output C3_A;
  output C4_A;
  input C4_OE;
  output C5_A;
  output C6_Z;
  input C9_A;
  input C11_padres;
  output C12_c2p;
  input C12_c2p_en;
  input C12_p2c;
  input C13_A;

  not (C1_Y, C1_A);
  nand (C1_A, C2_A, C1_c2p_en);
  not (C2_A, C3_A);
  buf (C3_A, C4_A);
  buf (C1_c2p_en, C4_OE);
  not (C4_A, C5_A);
  buf (C6_Z, C1_p2c);
  nand (C5_A, C9_A, C4_OE);
  nand (C12_c2p, C13_A, C12_c2p_en);
endmodule
