* slice_array_column10: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_column10 C0_c2p C0_c2p_en C0_p2c C2_padres C4_A C4_Y C4_c2p_en C4_p2c VDD VSS
*.PININFO C0_c2p:I C0_c2p_en:I C0_p2c:I C2_padres:I C4_A:I C4_Y:O C4_c2p_en:I C4_p2c:I VDD:B VSS:B
XC0 C0_c2p C0_c2p_en C0_p2c VDD VSS slice_decap
XC1 C0_c2p C0_c2p_en C0_p2c VDD VSS slice_decap
XC2 C2_padres VDD VSS slice_esd2
XC3 C2_padres VDD VSS slice_esd2
XC4 C4_A C4_Y C4_c2p_en C4_p2c VDD VSS slice_inv_x2
.ENDS
