// slice_array_column7: written by driverslice.array from the pair sequence
`timescale 1ns/1ps
module slice_array_column7 (C0_c2p, C0_c2p_en, C0_p2c, C3_A);
  output C0_c2p;
  input C0_c2p_en;
  input C0_p2c;
  input C3_A;

  not (C0_c2p, C3_A);
endmodule
