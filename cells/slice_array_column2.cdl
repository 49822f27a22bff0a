* slice_array_column2: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_column2 C0_A C0_Y C0_c2p_en C0_p2c C2_A C4_A C6_A C7_padres C8_A C8_Y C8_c2p_en C8_p2c C9_A C10_A C11_A C12_A C13_A VDD VSS
*.PININFO C0_A:O C0_Y:O C0_c2p_en:I C0_p2c:I C2_A:O C4_A:O C6_A:I C7_padres:I C8_A:O C8_Y:O C8_c2p_en:I C8_p2c:I C9_A:O C10_A:O C11_A:O C12_A:O C13_A:I VDD:B VSS:B
XC0 C0_A C0_Y C0_c2p_en C0_p2c VDD VSS slice_inv_x2
XC1 C0_A C0_c2p_en C0_p2c VDD VSS slice_tap
XC2 C2_A C0_A C0_c2p_en C0_p2c VDD VSS slice_inv_x2
XC3 C2_A C0_c2p_en C0_p2c VDD VSS slice_rail
XC4 C4_A C2_A C0_c2p_en C0_p2c VDD VSS slice_inv_x2
XC5 C4_A C0_c2p_en C0_p2c VDD VSS slice_decap
XC6 C6_A C4_A C0_c2p_en C0_p2c VDD VSS slice_inv_x2
XC7 C7_padres VDD VSS slice_esd2
XC8 C8_A C8_Y C8_c2p_en C8_p2c VDD VSS slice_inv_x4
XC9 C9_A C8_A C8_c2p_en C8_p2c VDD VSS slice_inv_x4
XC10 C10_A C9_A C8_c2p_en C8_p2c VDD VSS slice_inv_x8
XC11 C11_A C10_A C8_c2p_en C8_p2c VDD VSS slice_inv_x4
XC12 C12_A C8_c2p_en C11_A C8_p2c VDD VSS slice_nand2_x2
XC13 C13_A C12_A C8_c2p_en C8_p2c VDD VSS slice_inv_x4
.ENDS
