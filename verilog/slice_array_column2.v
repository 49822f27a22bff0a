// slice_array_column2: written by driverslice.array from the pair sequence
`timescale 1ns/1ps
module slice_array_column2 (C0_A, C0_Y, C0_c2p_en, C0_p2c, C1_padres, C2_A, C2_Y, C2_c2p_en, C2_p2c, C3_A, C4_A, C5_A, C5_OE, C6_A, C7_Z, C10_A);
  input C0_A;
  output C0_Y;
  input C0_c2p_en;
  input C0_p2c;
  input C1_padres;
  output C2_A;
  output C2_Y;
  output C2_c2p_en;
  input C2_p2c;
  output C3_A;
  output C4_A;
  output C5_A;
  input C5_OE;
  output C6_A;
  output C7_Z;
  input C10_A;

  not (C0_Y, C0_A);
  not (C2_Y, C2_A);
  nand (C2_A, C3_A, C2_c2p_en);
  not (C3_A, C4_A);
  buf (C4_A, C5_A);
  buf (C2_c2p_en, C5_OE);
  not (C5_A, C6_A);
  buf (C7_Z, C2_p2c);
  not (C6_A, C10_A);
endmodule
