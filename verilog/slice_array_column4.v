// slice_array_column4: written by driverslice.array from the pair sequence
`timescale 1ns/1ps
module slice_array_column4 (C0_padres, C1_A, C1_Y, C1_c2p_en, C1_p2c, C2_A, C3_A, C4_A, C5_A, C6_A, C7_A, C7_OE, C8_A, C9_Z, C10_A, C12_A);
  input C0_padres;
  output C1_A;
  output C1_Y;
  output C1_c2p_en;
  input C1_p2c;
  output C2_A;
  output C3_A;
  output C4_A;
  output C5_A;
  output C6_A;
  output C7_A;
  input C7_OE;
  output C8_A;
  output C9_Z;
  output C10_A;
  input C12_A;

  not (C1_Y, C1_A);
  not (C1_A, C2_A);
  nand (C2_A, C3_A, C1_c2p_en);
  not (C3_A, C4_A);
  nand (C4_A, C5_A, C1_c2p_en);
  not (C5_A, C6_A);
  buf (C6_A, C7_A);
  buf (C1_c2p_en, C7_OE);
  not (C7_A, C8_A);
  buf (C9_Z, C1_p2c);
  not (C8_A, C10_A);
  not (C10_A, C12_A);
endmodule
