// slice_array_column3: written by driverslice.array from the pair sequence
`timescale 1ns/1ps
module slice_array_column3 (C0_A, C0_Y, C0_c2p_en, C0_p2c, C1_A, C2_A, C3_A, C3_OE, C4_A, C5_Z, C6_A, C8_A, C10_A, C12_A, C13_padres);
  output C0_A;
  output C0_Y;
  output C0_c2p_en;
  input C0_p2c;
  output C1_A;
  output C2_A;
  output C3_A;
  input C3_OE;
  output C4_A;
  output C5_Z;
  output C6_A;
  output C8_A;
  output C10_A;
  input C12_A;
  input C13_padres;

  not (C0_Y, C0_A);
  nand (C0_A, C1_A, C0_c2p_en);
  not (C1_A, C2_A);
  buf (C2_A, C3_A);
  buf (C0_c2p_en, C3_OE);
  not (C3_A, C4_A);
  buf (C5_Z, C0_p2c);
  not (C4_A, C6_A);
  not (C6_A, C8_A);
  not (C8_A, C10_A);
  not (C10_A, C12_A);
endmodule
