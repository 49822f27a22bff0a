* slice_array_column9: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_column9 C0_padres C1_c2p C1_c2p_en C1_p2c C7_padres C8_c2p C8_c2p_en C8_p2c C12_padres C13_c2p C13_c2p_en C13_p2c VDD VSS
*.PININFO C0_padres:I C1_c2p:I C1_c2p_en:I C1_p2c:I C7_padres:I C8_c2p:I C8_c2p_en:I C8_p2c:I C12_padres:I C13_c2p:I C13_c2p_en:I C13_p2c:I VDD:B VSS:B
XC0 C0_padres VDD VSS slice_esd2
XC1 C1_c2p C1_c2p_en C1_p2c VDD VSS slice_tap
XC2 C1_c2p C1_c2p_en C1_p2c VDD VSS slice_tap
XC3 C1_c2p C1_c2p_en C1_p2c VDD VSS slice_rail
XC4 C1_c2p C1_c2p_en C1_p2c VDD VSS slice_tap
XC5 C1_c2p C1_c2p_en C1_p2c VDD VSS slice_decap
XC6 C1_c2p C1_c2p_en C1_p2c VDD VSS slice_tap
XC7 C7_padres VDD VSS slice_esd2
XC8 C8_c2p C8_c2p_en C8_p2c VDD VSS slice_rail
XC9 C8_c2p C8_c2p_en C8_p2c VDD VSS slice_rail
XC10 C8_c2p C8_c2p_en C8_p2c VDD VSS slice_decap
XC11 C8_c2p C8_c2p_en C8_p2c VDD VSS slice_rail
XC12 C12_padres VDD VSS slice_esd2
XC13 C13_c2p C13_c2p_en C13_p2c VDD VSS slice_decap
.ENDS
