* slice_array_column3: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_column3 C0_c2p C0_c2p_en C0_p2c C1_A C5_A C7_padres C8_c2p C8_c2p_en C8_p2c C9_A C11_A C11_OE C13_Z VDD VSS
*.PININFO C0_c2p:O C0_c2p_en:I C0_p2c:I C1_A:O C5_A:I C7_padres:I C8_c2p:O C8_c2p_en:O C8_p2c:I C9_A:O C11_A:I C11_OE:I C13_Z:O VDD:B VSS:B
XC0 C0_c2p C0_c2p_en C0_p2c VDD VSS slice_tap
XC1 C1_A C0_c2p C0_c2p_en C0_p2c VDD VSS slice_inv_x8
XC2 C1_A C0_c2p_en C0_p2c VDD VSS slice_tap
XC3 C1_A C0_c2p_en C0_p2c VDD VSS slice_decap
XC4 C1_A C0_c2p_en C0_p2c VDD VSS slice_tap
XC5 C5_A C0_c2p_en C1_A C0_p2c VDD VSS slice_nand2_x2
XC6 C5_A C0_c2p_en C0_p2c VDD VSS slice_tap
XC7 C7_padres VDD VSS slice_esd2
XC8 C8_c2p C8_c2p_en C8_p2c VDD VSS slice_tap
XC9 C9_A C8_c2p_en C8_c2p C8_p2c VDD VSS slice_nand2_x4
XC10 C9_A C8_c2p_en C8_p2c VDD VSS slice_tap
XC11 C11_A C11_OE C9_A C8_c2p_en C8_p2c VDD VSS slice_oen
XC12 C11_A C11_OE C8_p2c VDD VSS slice_tap
XC13 C8_p2c C13_Z C11_A C11_OE VDD VSS slice_rxbuf
.ENDS
