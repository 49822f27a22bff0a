// slice_array_column3: written by driverslice.array from the pair sequence
`timescale 1ns/1ps
module slice_array_column3 (C0_c2p, C0_c2p_en, C0_p2c, C1_A, C5_A, C7_padres, C8_c2p, C8_c2p_en, C8_p2c, C9_A, C11_A, C11_OE, C13_Z);
  output C0_c2p;
  input C0_c2p_en;
  input C0_p2c;
  output C1_A;
  input C5_A;
  input C7_padres;
  output C8_c2p;
  output C8_c2p_en;
  input C8_p2c;
  output C9_A;
  input C11_A;
  input C11_OE;
  output C13_Z;

  not (C0_c2p, C1_A);
  nand (C1_A, C5_A, C0_c2p_en);
  nand (C8_c2p, C9_A, C8_c2p_en);
  buf (C9_A, C11_A);
  buf (C8_c2p_en, C11_OE);
  buf (C13_Z, C8_p2c);
endmodule
