* slice_array_column6: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_column6 C0_padres C1_c2p C1_c2p_en C1_p2c C2_A C4_A C4_OE C6_Z C7_A C8_A C10_A C11_A C12_A C13_padres VDD VSS
*.PININFO C0_padres:I C1_c2p:O C1_c2p_en:O C1_p2c:I C2_A:O C4_A:O C4_OE:I C6_Z:O C7_A:O C8_A:O C10_A:O C11_A:O C12_A:I C13_padres:I VDD:B VSS:B
XC0 C0_padres VDD VSS slice_esd2
XC1 C1_c2p C1_c2p_en C1_p2c VDD VSS slice_rail
XC2 C2_A C1_c2p_en C1_c2p C1_p2c VDD VSS slice_nand2_x4
XC3 C2_A C1_c2p_en C1_p2c VDD VSS slice_rail
XC4 C4_A C4_OE C2_A C1_c2p_en C1_p2c VDD VSS slice_oen
XC5 C4_A C4_OE C1_p2c VDD VSS slice_rail
XC6 C1_p2c C6_Z C4_A C4_OE VDD VSS slice_rxbuf
XC7 C7_A C4_A C4_OE C6_Z VDD VSS slice_inv_x8
XC8 C8_A C7_A C4_OE C6_Z VDD VSS slice_inv_x8
XC9 C8_A C4_OE C6_Z VDD VSS slice_decap
XC10 C10_A C8_A C4_OE C6_Z VDD VSS slice_inv_x8
XC11 C11_A C4_OE C10_A C6_Z VDD VSS slice_nand2_x2
XC12 C12_A C11_A C4_OE C6_Z VDD VSS slice_inv_x8
XC13 C13_padres VDD VSS slice_esd2
.ENDS
