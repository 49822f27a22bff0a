// slice_array_column4: written by driverslice.array from the pair sequence
`timescale 1ns/1ps
module slice_array_column4 (C0_c2p, C0_c2p_en, C0_p2c, C1_A, C2_A, C4_A, C10_A);
  output C0_c2p;
  input C0_c2p_en;
  input C0_p2c;
  output C1_A;
  output C2_A;
  output C4_A;
  input C10_A;

  nand (C0_c2p, C1_A, C0_c2p_en);
  nand (C1_A, C2_A, C0_c2p_en);
  nand (C2_A, C4_A, C0_c2p_en);
  not (C4_A, C10_A);
endmodule
