// slice_array_row10: written by driverslice.array from the pair sequence
`timescale 1ns/1ps
module slice_array_row10 (R0_c2p, R0_c2p_en, R0_p2c, R1_c2p, R1_c2p_en, R1_p2c, R2_padres, R3_padres, R4_A, R4_Y, R4_c2p_en, R4_p2c);
  input R0_c2p;
  input R0_c2p_en;
  input R0_p2c;
  input R1_c2p;
  input R1_c2p_en;
  input R1_p2c;
  input R2_padres;
  input R3_padres;
  input R4_A;
  output R4_Y;
  input R4_c2p_en;
  input R4_p2c;

  not (R4_Y, R4_A);
endmodule
