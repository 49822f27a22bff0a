* slice_array_column7: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_column7 C0_padres C1_A C1_Y C1_c2p_en C1_p2c C2_A C3_A C4_A C4_OE C5_A C6_Z C9_A C11_padres C12_c2p C12_c2p_en C12_p2c C13_A VDD VSS
*.PININFO C0_padres:I C1_A:O C1_Y:O C1_c2p_en:O C1_p2c:I C2_A:O C3_A:O C4_A:O C4_OE:I C5_A:O C6_Z:O C9_A:I C11_padres:I C12_c2p:O C12_c2p_en:I C12_p2c:I C13_A:I VDD:B VSS:B
XC0 C0_padres VDD VSS slice_esd2
XC1 C1_A C1_Y C1_c2p_en C1_p2c VDD VSS slice_inv_x8
XC2 C2_A C1_c2p_en C1_A C1_p2c VDD VSS slice_nand2_x4
XC3 C3_A C2_A C1_c2p_en C1_p2c VDD VSS slice_inv_x8
XC4 C4_A C4_OE C3_A C1_c2p_en C1_p2c VDD VSS slice_oen
XC5 C5_A C4_A C4_OE C1_p2c VDD VSS slice_inv_x8
XC6 C1_p2c C6_Z C5_A C4_OE VDD VSS slice_rxbuf
XC7 C5_A C4_OE C6_Z VDD VSS slice_decap
XC8 C5_A C4_OE C6_Z VDD VSS slice_decap
XC9 C9_A C4_OE C5_A C6_Z VDD VSS slice_nand2_x2
XC10 C9_A C4_OE C6_Z VDD VSS slice_decap
XC11 C11_padres VDD VSS slice_esd2
XC12 C12_c2p C12_c2p_en C12_p2c VDD VSS slice_decap
XC13 C13_A C12_c2p_en C12_c2p C12_p2c VDD VSS slice_nand2_x4
.ENDS
