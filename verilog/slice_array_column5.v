// slice_array_column5: written by driverslice.array from the pair sequence
`timescale 1ns/1ps
module slice_array_column5 (C0_c2p, C0_c2p_en, C0_p2c, C1_A, C3_A, C3_OE, C4_A, C4_OE, C6_A, C6_OE, C12_A);
  output C0_c2p;
  output C0_c2p_en;
  input C0_p2c;
  output C1_A;
  output C3_A;
  output C3_OE;
  output C4_A;
  output C4_OE;
  output C6_A;
  input C6_OE;
  input C12_A;

  nand (C0_c2p, C1_A, C0_c2p_en);
  buf (C1_A, C3_A);
  buf (C0_c2p_en, C3_OE);
  buf (C3_A, C4_A);
  buf (C3_OE, C4_OE);
  buf (C4_A, C6_A);
  buf (C4_OE, C6_OE);
  not (C6_A, C12_A);
endmodule
