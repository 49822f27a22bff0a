// slice_array_row7: written by driverslice.array from the pair sequence
`timescale 1ns/1ps
module slice_array_row7 (R0_c2p, R0_c2p_en, R0_p2c, R1_c2p, R1_c2p_en, R1_p2c, R2_c2p, R2_c2p_en, R2_p2c, R3_A, R3_Y, R3_c2p_en, R3_p2c);
  input R0_c2p;
  input R0_c2p_en;
  input R0_p2c;
  input R1_c2p;
  input R1_c2p_en;
  input R1_p2c;
  input R2_c2p;
  input R2_c2p_en;
  input R2_p2c;
  input R3_A;
  output R3_Y;
  input R3_c2p_en;
  input R3_p2c;

  not (R3_Y, R3_A);
endmodule
