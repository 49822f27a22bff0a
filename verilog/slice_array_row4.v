// slice_array_row4: written by driverslice.array from the pair sequence
`timescale 1ns/1ps
module slice_array_row4 (R0_c2p, R0_c2p_en, R0_p2c, R1_A, R1_B, R1_Y, R1_p2c, R2_A, R2_B, R2_Y, R2_p2c, R3_c2p, R3_c2p_en, R3_p2c, R4_A, R4_B, R4_Y, R4_p2c, R5_c2p, R5_c2p_en, R5_p2c, R6_c2p, R6_c2p_en, R6_p2c, R7_c2p, R7_c2p_en, R7_p2c, R8_c2p, R8_c2p_en, R8_p2c, R9_c2p, R9_c2p_en, R9_p2c, R10_A, R10_Y, R10_c2p_en, R10_p2c);
  input R0_c2p;
  input R0_c2p_en;
  input R0_p2c;
  input R1_A;
  input R1_B;
  output R1_Y;
  input R1_p2c;
  input R2_A;
  input R2_B;
  output R2_Y;
  input R2_p2c;
  input R3_c2p;
  input R3_c2p_en;
  input R3_p2c;
  input R4_A;
  input R4_B;
  output R4_Y;
  input R4_p2c;
  input R5_c2p;
  input R5_c2p_en;
  input R5_p2c;
  input R6_c2p;
  input R6_c2p_en;
  input R6_p2c;
  input R7_c2p;
  input R7_c2p_en;
  input R7_p2c;
  input R8_c2p;
  input R8_c2p_en;
  input R8_p2c;
  input R9_c2p;
  input R9_c2p_en;
  input R9_p2c;
  input R10_A;
  output R10_Y;
  input R10_c2p_en;
  input R10_p2c;

  nand (R1_Y, R1_A, R1_B);
  nand (R2_Y, R2_A, R2_B);
  nand (R4_Y, R4_A, R4_B);
  not (R10_Y, R10_A);
endmodule
