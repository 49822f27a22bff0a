// slice_array_column4: written by driverslice.array from the pair sequence
`timescale 1ns/1ps
module slice_array_column4 (C0_A, C0_Y, C0_c2p_en, C0_p2c, C1_Z, C2_A, C4_A, C6_A, C7_A, C8_A, C9_A, C10_A, C10_OE, C11_A, C12_Z, C13_A);
  output C0_A;
  output C0_Y;
  output C0_c2p_en;
  input C0_p2c;
  output C1_Z;
  output C2_A;
  output C4_A;
  output C6_A;
  output C7_A;
  output C8_A;
  output C9_A;
  output C10_A;
  input C10_OE;
  output C11_A;
  output C12_Z;
  input C13_A;

  not (C0_Y, C0_A);
  buf (C1_Z, C0_p2c);
  not (C0_A, C2_A);
  not (C2_A, C4_A);
  nand (C4_A, C6_A, C0_c2p_en);
  nand (C6_A, C7_A, C0_c2p_en);
  nand (C7_A, C8_A, C0_c2p_en);
  nand (C8_A, C9_A, C0_c2p_en);
  buf (C9_A, C10_A);
  buf (C0_c2p_en, C10_OE);
  nand (C10_A, C11_A, C10_OE);
  buf (C12_Z, C1_Z);
  nand (C11_A, C13_A, C10_OE);
endmodule
