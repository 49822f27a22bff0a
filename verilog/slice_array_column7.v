// slice_array_column7: written by driverslice.array from the pair sequence
`timescale 1ns/1ps
module slice_array_column7 (C0_c2p, C0_c2p_en, C0_p2c, C1_A, C3_A, C5_A, C6_padres, C7_A, C7_EN, C7_OE, C7_Y, C7_p2c, C8_A, C8_OE, C9_Z, C10_A, C10_OE, C12_A, C12_OE);
  output C0_c2p;
  input C0_c2p_en;
  input C0_p2c;
  output C1_A;
  output C3_A;
  input C5_A;
  input C6_padres;
  output C7_A;
  output C7_EN;
  output C7_OE;
  output C7_Y;
  input C7_p2c;
  output C8_A;
  output C8_OE;
  output C9_Z;
  output C10_A;
  output C10_OE;
  input C12_A;
  input C12_OE;

  nand (C0_c2p, C1_A, C0_c2p_en);
  nand (C1_A, C3_A, C0_c2p_en);
  nand (C3_A, C5_A, C0_c2p_en);
  buf (C7_Y, C7_A);
  buf (C7_EN, C7_OE);
  buf (C7_A, C8_A);
  buf (C7_OE, C8_OE);
  buf (C9_Z, C7_p2c);
  buf (C8_A, C10_A);
  buf (C8_OE, C10_OE);
  buf (C10_A, C12_A);
  buf (C10_OE, C12_OE);
endmodule
