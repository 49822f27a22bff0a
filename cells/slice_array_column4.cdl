* slice_array_column4: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_column4 C0_padres C1_A C1_Y C1_c2p_en C1_p2c C2_A C3_A C4_A C5_A C6_A C7_A C7_OE C8_A C9_Z C10_A C12_A VDD VSS
*.PININFO C0_padres:I C1_A:O C1_Y:O C1_c2p_en:O C1_p2c:I C2_A:O C3_A:O C4_A:O C5_A:O C6_A:O C7_A:O C7_OE:I C8_A:O C9_Z:O C10_A:O C12_A:I VDD:B VSS:B
XC0 C0_padres VDD VSS slice_esd2
XC1 C1_A C1_Y C1_c2p_en C1_p2c VDD VSS slice_inv_x8
XC2 C2_A C1_A C1_c2p_en C1_p2c VDD VSS slice_inv_x8
XC3 C3_A C1_c2p_en C2_A C1_p2c VDD VSS slice_nand2_x2
XC4 C4_A C3_A C1_c2p_en C1_p2c VDD VSS slice_inv_x8
XC5 C5_A C1_c2p_en C4_A C1_p2c VDD VSS slice_nand2_x4
XC6 C6_A C5_A C1_c2p_en C1_p2c VDD VSS slice_inv_x8
XC7 C7_A C7_OE C6_A C1_c2p_en C1_p2c VDD VSS slice_oen
XC8 C8_A C7_A C7_OE C1_p2c VDD VSS slice_inv_x8
XC9 C1_p2c C9_Z C8_A C7_OE VDD VSS slice_rxbuf
XC10 C10_A C8_A C7_OE C9_Z VDD VSS slice_inv_x8
XC11 C10_A C7_OE C9_Z VDD VSS slice_tap
XC12 C12_A C10_A C7_OE C9_Z VDD VSS slice_inv_x8
XC13 C12_A C7_OE C9_Z VDD VSS slice_rail
.ENDS
