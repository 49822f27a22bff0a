// slice_array_column9: written by driverslice.array from the pair sequence
`timescale 1ns/1ps
module slice_array_column9 (C0_PAD, C0_Z, C0_c2p, C0_c2p_en, C1_padres, C3_A, C3_B, C3_Y, C3_p2c, C4_padres, C5_A, C5_EN, C5_OE, C5_Y, C5_p2c, C6_padres, C7_PAD, C7_Z, C7_c2p, C7_c2p_en, C8_A, C9_A, C10_A, C10_OE, C11_A, C12_Z, C13_A, C13_OE);
  input C0_PAD;
  output C0_Z;
  input C0_c2p;
  input C0_c2p_en;
  input C1_padres;
  input C3_A;
  input C3_B;
  output C3_Y;
  input C3_p2c;
  input C4_padres;
  input C5_A;
  output C5_EN;
  input C5_OE;
  output C5_Y;
  input C5_p2c;
  input C6_padres;
  input C7_PAD;
  output C7_Z;
  output C7_c2p;
  output C7_c2p_en;
  output C8_A;
  output C9_A;
  output C10_A;
  output C10_OE;
  output C11_A;
  output C12_Z;
  input C13_A;
  input C13_OE;

  buf (C0_Z, C0_PAD);
  nand (C3_Y, C3_A, C3_B);
  buf (C5_Y, C5_A);
  buf (C5_EN, C5_OE);
  buf (C7_Z, C7_PAD);
  nand (C7_c2p, C8_A, C7_c2p_en);
  nand (C8_A, C9_A, C7_c2p_en);
  buf (C9_A, C10_A);
  buf (C7_c2p_en, C10_OE);
  nand (C10_A, C11_A, C10_OE);
  buf (C12_Z, C7_Z);
  buf (C11_A, C13_A);
  buf (C10_OE, C13_OE);
endmodule
