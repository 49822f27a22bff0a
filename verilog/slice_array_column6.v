// slice_array_column6: written by driverslice.array from the pair sequence
`timescale 1ns/1ps
module slice_array_column6 (C0_padres, C1_c2p, C1_c2p_en, C1_p2c, C2_A, C4_A, C4_OE, C6_Z, C7_A, C8_A, C10_A, C11_A, C12_A, C13_padres);
  input C0_padres;
  output C1_c2p;
  output C1_c2p_en;
  input C1_p2c;
  output C2_A;
  output C4_A;
  input C4_OE;
  output C6_Z;
  output C7_A;
  output C8_A;
  output C10_A;
  output C11_A;
  input C12_A;
  input C13_padres;

  nand (C1_c2p, C2_A, C1_c2p_en);
  buf (C2_A, C4_A);
  buf (C1_c2p_en, C4_OE);
  buf (C6_Z, C1_p2c);
  not (C4_A, C7_A);
  not (C7_A, C8_A);
  not (C8_A, C10_A);
  nand (C10_A, C11_A, C4_OE);
  not (C11_A, C12_A);
endmodule
