// slice_rxbuf model, written from the CDL and the Liberty by driverslice.views.verilog; do not edit
`timescale 1ns/1ps
module slice_rxbuf (PAD, Z, c2p, c2p_en);
  input PAD;
  output Z;
  input c2p;
  input c2p_en;

  buf (Z, PAD);

  specify
    (PAD => Z) = (0.121, 0.105);
  endspecify
endmodule
