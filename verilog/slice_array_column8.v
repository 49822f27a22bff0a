// slice_array_column8: written by driverslice.array from the pair sequence
`timescale 1ns/1ps
module slice_array_column8 (C0_c2p, C0_c2p_en, C0_p2c, C1_A, C1_OE, C3_A, C3_OE, C4_padres, C5_PAD, C5_Z, C5_c2p, C5_c2p_en, C6_Z, C8_Z, C10_Z, C12_Z, C13_padres);
  output C0_c2p;
  output C0_c2p_en;
  input C0_p2c;
  output C1_A;
  output C1_OE;
  input C3_A;
  input C3_OE;
  input C4_padres;
  input C5_PAD;
  output C5_Z;
  input C5_c2p;
  input C5_c2p_en;
  output C6_Z;
  output C8_Z;
  output C10_Z;
  output C12_Z;
  input C13_padres;

  buf (C0_c2p, C1_A);
  buf (C0_c2p_en, C1_OE);
  buf (C1_A, C3_A);
  buf (C1_OE, C3_OE);
  buf (C5_Z, C5_PAD);
  buf (C6_Z, C5_Z);
  buf (C8_Z, C6_Z);
  buf (C10_Z, C8_Z);
  buf (C12_Z, C10_Z);
endmodule
