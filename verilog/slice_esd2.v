// slice_esd2 model, written from the CDL and the Liberty by driverslice.views.verilog; do not edit
`timescale 1ns/1ps
module slice_esd2 (padres);
  inout padres;
endmodule
