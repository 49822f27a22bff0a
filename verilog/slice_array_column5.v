// slice_array_column5: written by driverslice.array from the pair sequence
`timescale 1ns/1ps
module slice_array_column5 (C0_c2p, C0_c2p_en, C0_p2c, C1_A, C3_A, C4_padres, C5_A, C5_B, C5_Y, C5_p2c, C6_A, C7_A, C8_A, C9_A, C9_OE, C10_A, C11_Z, C12_A);
  output C0_c2p;
  input C0_c2p_en;
  input C0_p2c;
  output C1_A;
  input C3_A;
  input C4_padres;
  output C5_A;
  output C5_B;
  output C5_Y;
  input C5_p2c;
  output C6_A;
  output C7_A;
  output C8_A;
  output C9_A;
  input C9_OE;
  output C10_A;
  output C11_Z;
  input C12_A;

  not (C0_c2p, C1_A);
  not (C1_A, C3_A);
  nand (C5_Y, C5_A, C5_B);
  nand (C5_A, C6_A, C5_B);
  nand (C6_A, C7_A, C5_B);
  nand (C7_A, C8_A, C5_B);
  buf (C8_A, C9_A);
  buf (C5_B, C9_OE);
  nand (C9_A, C10_A, C9_OE);
  buf (C11_Z, C5_p2c);
  nand (C10_A, C12_A, C9_OE);
endmodule
