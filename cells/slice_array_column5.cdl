* slice_array_column5: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_column5 C0_c2p C0_c2p_en C0_p2c C1_A C3_A C4_padres C5_A C5_B C5_Y C5_p2c C6_A C7_A C8_A C9_A C9_OE C10_A C11_Z C12_A VDD VSS
*.PININFO C0_c2p:O C0_c2p_en:I C0_p2c:I C1_A:O C3_A:I C4_padres:I C5_A:O C5_B:O C5_Y:O C5_p2c:I C6_A:O C7_A:O C8_A:O C9_A:O C9_OE:I C10_A:O C11_Z:O C12_A:I VDD:B VSS:B
XC0 C0_c2p C0_c2p_en C0_p2c VDD VSS slice_rail
XC1 C1_A C0_c2p C0_c2p_en C0_p2c VDD VSS slice_inv_x8
XC2 C1_A C0_c2p_en C0_p2c VDD VSS slice_decap
XC3 C3_A C1_A C0_c2p_en C0_p2c VDD VSS slice_inv_x8
XC4 C4_padres VDD VSS slice_esd2
XC5 C5_A C5_B C5_Y C5_p2c VDD VSS slice_nand2_x2
XC6 C6_A C5_B C5_A C5_p2c VDD VSS slice_nand2_x2
XC7 C7_A C5_B C6_A C5_p2c VDD VSS slice_nand2_x4
XC8 C8_A C5_B C7_A C5_p2c VDD VSS slice_nand2_x2
XC9 C9_A C9_OE C8_A C5_B C5_p2c VDD VSS slice_oen
XC10 C10_A C9_OE C9_A C5_p2c VDD VSS slice_nand2_x2
XC11 C5_p2c C11_Z C10_A C9_OE VDD VSS slice_rxbuf
XC12 C12_A C9_OE C10_A C11_Z VDD VSS slice_nand2_x2
XC13 C12_A C9_OE C11_Z VDD VSS slice_tap
.ENDS
