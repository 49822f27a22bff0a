// slice_array_column6: written by driverslice.array from the pair sequence
`timescale 1ns/1ps
module slice_array_column6 (C0_c2p, C0_c2p_en, C0_p2c, C1_A, C3_A, C5_A, C6_padres, C7_A, C7_B, C7_Y, C7_p2c, C8_A, C9_A, C9_OE, C10_A, C11_Z, C12_A);
  output C0_c2p;
  input C0_c2p_en;
  input C0_p2c;
  output C1_A;
  output C3_A;
  input C5_A;
  input C6_padres;
  output C7_A;
  output C7_B;
  output C7_Y;
  input C7_p2c;
  output C8_A;
  output C9_A;
  input C9_OE;
  output C10_A;
  output C11_Z;
  input C12_A;

  nand (C0_c2p, C1_A, C0_c2p_en);
  nand (C1_A, C3_A, C0_c2p_en);
  nand (C3_A, C5_A, C0_c2p_en);
  nand (C7_Y, C7_A, C7_B);
  nand (C7_A, C8_A, C7_B);
  buf (C8_A, C9_A);
  buf (C7_B, C9_OE);
  nand (C9_A, C10_A, C9_OE);
  buf (C11_Z, C7_p2c);
  nand (C10_A, C12_A, C9_OE);
endmodule
