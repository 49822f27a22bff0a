* slice_array_column4: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_column4 C0_PAD C0_Z C0_c2p C0_c2p_en C1_A C2_A C4_A C5_A C6_A C8_A C9_A C10_A C11_padres C12_A C12_Y C12_c2p_en C12_p2c C13_A VDD VSS
*.PININFO C0_PAD:I C0_Z:O C0_c2p:O C0_c2p_en:I C1_A:O C2_A:O C4_A:O C5_A:O C6_A:O C8_A:O C9_A:O C10_A:I C11_padres:I C12_A:O C12_Y:O C12_c2p_en:I C12_p2c:I C13_A:I VDD:B VSS:B
XC0 C0_PAD C0_Z C0_c2p C0_c2p_en VDD VSS slice_rxbuf
XC1 C1_A C0_c2p C0_c2p_en C0_Z VDD VSS slice_inv_x4
XC2 C2_A C1_A C0_c2p_en C0_Z VDD VSS slice_inv_x4
XC3 C2_A C0_c2p_en C0_Z VDD VSS slice_rail
XC4 C4_A C2_A C0_c2p_en C0_Z VDD VSS slice_inv_x4
XC5 C5_A C4_A C0_c2p_en C0_Z VDD VSS slice_inv_x8
XC6 C6_A C5_A C0_c2p_en C0_Z VDD VSS slice_inv_x4
XC7 C6_A C0_c2p_en C0_Z VDD VSS slice_decap
XC8 C8_A C6_A C0_c2p_en C0_Z VDD VSS slice_inv_x4
XC9 C9_A C0_c2p_en C8_A C0_Z VDD VSS slice_nand2_x2
XC10 C10_A C9_A C0_c2p_en C0_Z VDD VSS slice_inv_x4
XC11 C11_padres VDD VSS slice_esd2
XC12 C12_A C12_Y C12_c2p_en C12_p2c VDD VSS slice_inv_x4
XC13 C13_A C12_c2p_en C12_A C12_p2c VDD VSS slice_nand2_x4
.ENDS
