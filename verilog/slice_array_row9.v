// slice_array_row9: written by driverslice.array from the pair sequence
`timescale 1ns/1ps
module slice_array_row9 (R0_padres, R1_c2p, R1_c2p_en, R1_p2c, R2_c2p, R2_c2p_en, R2_p2c, R3_c2p, R3_c2p_en, R3_p2c, R4_c2p, R4_c2p_en, R4_p2c, R5_c2p, R5_c2p_en, R5_p2c, R6_c2p, R6_c2p_en, R6_p2c, R7_padres, R8_c2p, R8_c2p_en, R8_p2c, R9_c2p, R9_c2p_en, R9_p2c, R10_c2p, R10_c2p_en, R10_p2c, R11_c2p, R11_c2p_en, R11_p2c, R12_padres, R13_c2p, R13_c2p_en, R13_p2c);
  input R0_padres;
  input R1_c2p;
  input R1_c2p_en;
  input R1_p2c;
  input R2_c2p;
  input R2_c2p_en;
  input R2_p2c;
  input R3_c2p;
  input R3_c2p_en;
  input R3_p2c;
  input R4_c2p;
  input R4_c2p_en;
  input R4_p2c;
  input R5_c2p;
  input R5_c2p_en;
  input R5_p2c;
  input R6_c2p;
  input R6_c2p_en;
  input R6_p2c;
  input R7_padres;
  input R8_c2p;
  input R8_c2p_en;
  input R8_p2c;
  input R9_c2p;
  input R9_c2p_en;
  input R9_p2c;
  input R10_c2p;
  input R10_c2p_en;
  input R10_p2c;
  input R11_c2p;
  input R11_c2p_en;
  input R11_p2c;
  input R12_padres;
  input R13_c2p;
  input R13_c2p_en;
  input R13_p2c;

endmodule
