// slice_array_column5: written by driverslice.array from the pair sequence
`timescale 1ns/1ps
module slice_array_column5 (C0_A, C0_B, C0_Y, C0_p2c, C1_A, C2_A, C2_OE, C3_A, C4_Z, C7_A, C11_A, C13_padres);
  output C0_A;
  output C0_B;
  output C0_Y;
  input C0_p2c;
  output C1_A;
  output C2_A;
  input C2_OE;
  output C3_A;
  output C4_Z;
  output C7_A;
  input C11_A;
  input C13_padres;

  nand (C0_Y, C0_A, C0_B);
  not (C0_A, C1_A);
  buf (C1_A, C2_A);
  buf (C0_B, C2_OE);
  not (C2_A, C3_A);
  buf (C4_Z, C0_p2c);
  not (C3_A, C7_A);
  nand (C7_A, C11_A, C2_OE);
endmodule
