// slice_decap model, written from the CDL and the Liberty by driverslice.views.verilog; do not edit
`timescale 1ns/1ps
module slice_decap (c2p, c2p_en, p2c);
  input c2p;
  input c2p_en;
  input p2c;
endmodule
