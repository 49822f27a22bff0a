* slice_array_column7: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_column7 C0_c2p C0_c2p_en C0_p2c C3_A VDD VSS
*.PININFO C0_c2p:O C0_c2p_en:I C0_p2c:I C3_A:I VDD:B VSS:B
XC0 C0_c2p C0_c2p_en C0_p2c VDD VSS slice_tap
XC1 C0_c2p C0_c2p_en C0_p2c VDD VSS slice_rail
XC2 C0_c2p C0_c2p_en C0_p2c VDD VSS slice_rail
XC3 C3_A C0_c2p C0_c2p_en C0_p2c VDD VSS slice_inv_x2
.ENDS
