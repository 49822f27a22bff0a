* slice_array_column6: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_column6 C0_c2p C0_c2p_en C0_p2c C1_A C3_A C5_A C6_padres C7_A C7_B C7_Y C7_p2c C8_A C9_A C9_OE C10_A C11_Z C12_A VDD VSS
*.PININFO C0_c2p:O C0_c2p_en:I C0_p2c:I C1_A:O C3_A:O C5_A:I C6_padres:I C7_A:O C7_B:O C7_Y:O C7_p2c:I C8_A:O C9_A:O C9_OE:I C10_A:O C11_Z:O C12_A:I VDD:B VSS:B
XC0 C0_c2p C0_c2p_en C0_p2c VDD VSS slice_tap
XC1 C1_A C0_c2p_en C0_c2p C0_p2c VDD VSS slice_nand2_x2
XC2 C1_A C0_c2p_en C0_p2c VDD VSS slice_rail
XC3 C3_A C0_c2p_en C1_A C0_p2c VDD VSS slice_nand2_x2
XC4 C3_A C0_c2p_en C0_p2c VDD VSS slice_decap
XC5 C5_A C0_c2p_en C3_A C0_p2c VDD VSS slice_nand2_x2
XC6 C6_padres VDD VSS slice_esd2
XC7 C7_A C7_B C7_Y C7_p2c VDD VSS slice_nand2_x4
XC8 C8_A C7_B C7_A C7_p2c VDD VSS slice_nand2_x4
XC9 C9_A C9_OE C8_A C7_B C7_p2c VDD VSS slice_oen
XC10 C10_A C9_OE C9_A C7_p2c VDD VSS slice_nand2_x4
XC11 C7_p2c C11_Z C10_A C9_OE VDD VSS slice_rxbuf
XC12 C12_A C9_OE C10_A C11_Z VDD VSS slice_nand2_x4
XC13 C12_A C9_OE C11_Z VDD VSS slice_tap
.ENDS
