// slice_array_column9: written by driverslice.array from the pair sequence
`timescale 1ns/1ps
module slice_array_column9 (C0_padres, C1_c2p, C1_c2p_en, C1_p2c, C7_padres, C8_c2p, C8_c2p_en, C8_p2c, C12_padres, C13_c2p, C13_c2p_en, C13_p2c);
  input C0_padres;
  input C1_c2p;
  input C1_c2p_en;
  input C1_p2c;
  input C7_padres;
  input C8_c2p;
  input C8_c2p_en;
  input C8_p2c;
  input C12_padres;
  input C13_c2p;
  input C13_c2p_en;
  input C13_p2c;

endmodule
