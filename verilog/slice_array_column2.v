// slice_array_column2: written by driverslice.array from the pair sequence
`timescale 1ns/1ps
module slice_array_column2 (C0_A, C0_Y, C0_c2p_en, C0_p2c, C2_A, C4_A, C6_A, C7_padres, C8_A, C8_Y, C8_c2p_en, C8_p2c, C9_A, C10_A, C11_A, C12_A, C13_A);
  output C0_A;
  output C0_Y;
  input C0_c2p_en;
  input C0_p2c;
  output C2_A;
  output C4_A;
  input C6_A;
  input C7_padres;
  output C8_A;
  output C8_Y;
  input C8_c2p_en;
  input C8_p2c;
  output C9_A;
  output C10_A;
  output C11_A;
  output C12_A;
  input C13_A;

  not (C0_Y, C0_A);
  not (C0_A, C2_A);
  not (C2_A, C4_A);
  not (C4_A, C6_A);
  not (C8_Y, C8_A);
  not (C8_A, C9_A);
  not (C9_A, C10_A);
  not (C10_A, C11_A);
  nand (C11_A, C12_A, C8_c2p_en);
  not (C12_A, C13_A);
endmodule
