// slice_array_column10: written by driverslice.array from the pair sequence
`timescale 1ns/1ps
module slice_array_column10 (C0_c2p, C0_c2p_en, C0_p2c, C2_padres, C4_A, C4_Y, C4_c2p_en, C4_p2c);
  input C0_c2p;
  input C0_c2p_en;
  input C0_p2c;
  input C2_padres;
  input C4_A;
  output C4_Y;
  input C4_c2p_en;
  input C4_p2c;

  not (C4_Y, C4_A);
endmodule
