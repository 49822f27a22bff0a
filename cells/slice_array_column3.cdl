* slice_array_column3: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_column3 C0_A C0_Y C0_c2p_en C0_p2c C1_A C2_A C3_A C3_OE C4_A C5_Z C6_A C8_A C10_A C12_A C13_padres VDD VSS
*.PININFO C0_A:O C0_Y:O C0_c2p_en:O C0_p2c:I C1_A:O C2_A:O C3_A:O C3_OE:I C4_A:O C5_Z:O C6_A:O C8_A:O C10_A:O C12_A:I C13_padres:I VDD:B VSS:B
XC0 C0_A C0_Y C0_c2p_en C0_p2c VDD VSS slice_inv_x4
XC1 C1_A C0_c2p_en C0_A C0_p2c VDD VSS slice_nand2_x4
XC2 C2_A C1_A C0_c2p_en C0_p2c VDD VSS slice_inv_x4
XC3 C3_A C3_OE C2_A C0_c2p_en C0_p2c VDD VSS slice_oen
XC4 C4_A C3_A C3_OE C0_p2c VDD VSS slice_inv_x4
XC5 C0_p2c C5_Z C4_A C3_OE VDD VSS slice_rxbuf
XC6 C6_A C4_A C3_OE C5_Z VDD VSS slice_inv_x4
XC7 C6_A C3_OE C5_Z VDD VSS slice_tap
XC8 C8_A C6_A C3_OE C5_Z VDD VSS slice_inv_x4
XC9 C8_A C3_OE C5_Z VDD VSS slice_rail
XC10 C10_A C8_A C3_OE C5_Z VDD VSS slice_inv_x4
XC11 C10_A C3_OE C5_Z VDD VSS slice_decap
XC12 C12_A C10_A C3_OE C5_Z VDD VSS slice_inv_x4
XC13 C13_padres VDD VSS slice_esd2
.ENDS
