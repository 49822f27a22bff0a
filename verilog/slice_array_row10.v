// slice_array_row10: written by driverslice.array from the pair sequence
`timescale 1ns/1ps
module slice_array_row10 (R0_A, R0_EN, R0_OE, R0_Y, R0_p2c, R1_A, R1_EN, R1_OE, R1_Y, R1_p2c, R2_PAD, R2_Z, R2_c2p, R2_c2p_en, R3_PAD, R3_Z, R3_c2p, R3_c2p_en, R4_A, R4_Y, R4_c2p_en, R4_p2c);
  input R0_A;
  output R0_EN;
  input R0_OE;
  output R0_Y;
  input R0_p2c;
  input R1_A;
  output R1_EN;
  input R1_OE;
  output R1_Y;
  input R1_p2c;
  input R2_PAD;
  output R2_Z;
  input R2_c2p;
  input R2_c2p_en;
  input R3_PAD;
  output R3_Z;
  input R3_c2p;
  input R3_c2p_en;
  input R4_A;
  output R4_Y;
  input R4_c2p_en;
  input R4_p2c;

  buf (R0_Y, R0_A);
  buf (R0_EN, R0_OE);
  buf (R1_Y, R1_A);
  buf (R1_EN, R1_OE);
  buf (R2_Z, R2_PAD);
  buf (R3_Z, R3_PAD);
  not (R4_Y, R4_A);
endmodule
