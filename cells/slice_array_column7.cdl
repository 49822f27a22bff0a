* slice_array_column7: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_column7 C0_c2p C0_c2p_en C0_p2c C1_A C3_A C5_A C6_padres C7_A C7_EN C7_OE C7_Y C7_p2c C8_A C8_OE C9_Z C10_A C10_OE C12_A C12_OE VDD VSS
*.PININFO C0_c2p:O C0_c2p_en:I C0_p2c:I C1_A:O C3_A:O C5_A:I C6_padres:I C7_A:O C7_EN:O C7_OE:O C7_Y:O C7_p2c:I C8_A:O C8_OE:O C9_Z:O C10_A:O C10_OE:O C12_A:I C12_OE:I VDD:B VSS:B
XC0 C0_c2p C0_c2p_en C0_p2c VDD VSS slice_tap
XC1 C1_A C0_c2p_en C0_c2p C0_p2c VDD VSS slice_nand2_x4
XC2 C1_A C0_c2p_en C0_p2c VDD VSS slice_rail
XC3 C3_A C0_c2p_en C1_A C0_p2c VDD VSS slice_nand2_x4
XC4 C3_A C0_c2p_en C0_p2c VDD VSS slice_decap
XC5 C5_A C0_c2p_en C3_A C0_p2c VDD VSS slice_nand2_x4
XC6 C6_padres VDD VSS slice_esd2
XC7 C7_A C7_OE C7_Y C7_EN C7_p2c VDD VSS slice_oen
XC8 C8_A C8_OE C7_A C7_OE C7_p2c VDD VSS slice_oen
XC9 C7_p2c C9_Z C8_A C8_OE VDD VSS slice_rxbuf
XC10 C10_A C10_OE C8_A C8_OE C9_Z VDD VSS slice_oen
XC11 C10_A C10_OE C9_Z VDD VSS slice_tap
XC12 C12_A C12_OE C10_A C10_OE C9_Z VDD VSS slice_oen
XC13 C12_A C12_OE C9_Z VDD VSS slice_rail
.ENDS
