* slice_array_column9: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_column9 C0_PAD C0_Z C0_c2p C0_c2p_en C1_padres C3_A C3_B C3_Y C3_p2c C4_padres C5_A C5_EN C5_OE C5_Y C5_p2c C6_padres C7_PAD C7_Z C7_c2p C7_c2p_en C8_A C9_A C10_A C10_OE C11_A C12_Z C13_A C13_OE VDD VSS
*.PININFO C0_PAD:I C0_Z:O C0_c2p:I C0_c2p_en:I C1_padres:I C3_A:I C3_B:I C3_Y:O C3_p2c:I C4_padres:I C5_A:I C5_EN:O C5_OE:I C5_Y:O C5_p2c:I C6_padres:I C7_PAD:I C7_Z:O C7_c2p:O C7_c2p_en:O C8_A:O C9_A:O C10_A:O C10_OE:O C11_A:O C12_Z:O C13_A:I C13_OE:I VDD:B VSS:B
XC0 C0_PAD C0_Z C0_c2p C0_c2p_en VDD VSS slice_rxbuf
XC1 C1_padres VDD VSS slice_esd2
XC2 C1_padres VDD VSS slice_esd2
XC3 C3_A C3_B C3_Y C3_p2c VDD VSS slice_nand2_x4
XC4 C4_padres VDD VSS slice_esd2
XC5 C5_A C5_OE C5_Y C5_EN C5_p2c VDD VSS slice_oen
XC6 C6_padres VDD VSS slice_esd2
XC7 C7_PAD C7_Z C7_c2p C7_c2p_en VDD VSS slice_rxbuf
XC8 C8_A C7_c2p_en C7_c2p C7_Z VDD VSS slice_nand2_x4
XC9 C9_A C7_c2p_en C8_A C7_Z VDD VSS slice_nand2_x4
XC10 C10_A C10_OE C9_A C7_c2p_en C7_Z VDD VSS slice_oen
XC11 C11_A C10_OE C10_A C7_Z VDD VSS slice_nand2_x4
XC12 C7_Z C12_Z C11_A C10_OE VDD VSS slice_rxbuf
XC13 C13_A C13_OE C11_A C10_OE C12_Z VDD VSS slice_oen
.ENDS
