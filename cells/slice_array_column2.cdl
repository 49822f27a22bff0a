* slice_array_column2: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_column2 C0_A C0_Y C0_c2p_en C0_p2c C1_padres C2_A C2_Y C2_c2p_en C2_p2c C3_A C4_A C5_A C5_OE C6_A C7_Z C10_A VDD VSS
*.PININFO C0_A:I C0_Y:O C0_c2p_en:I C0_p2c:I C1_padres:I C2_A:O C2_Y:O C2_c2p_en:O C2_p2c:I C3_A:O C4_A:O C5_A:O C5_OE:I C6_A:O C7_Z:O C10_A:I VDD:B VSS:B
XC0 C0_A C0_Y C0_c2p_en C0_p2c VDD VSS slice_inv_x2
XC1 C1_padres VDD VSS slice_esd2
XC2 C2_A C2_Y C2_c2p_en C2_p2c VDD VSS slice_inv_x2
XC3 C3_A C2_c2p_en C2_A C2_p2c VDD VSS slice_nand2_x4
XC4 C4_A C3_A C2_c2p_en C2_p2c VDD VSS slice_inv_x2
XC5 C5_A C5_OE C4_A C2_c2p_en C2_p2c VDD VSS slice_oen
XC6 C6_A C5_A C5_OE C2_p2c VDD VSS slice_inv_x2
XC7 C2_p2c C7_Z C6_A C5_OE VDD VSS slice_rxbuf
XC8 C6_A C5_OE C7_Z VDD VSS slice_tap
XC9 C6_A C5_OE C7_Z VDD VSS slice_tap
XC10 C10_A C6_A C5_OE C7_Z VDD VSS slice_inv_x4
XC11 C10_A C5_OE C7_Z VDD VSS slice_tap
XC12 C10_A C5_OE C7_Z VDD VSS slice_rail
XC13 C10_A C5_OE C7_Z VDD VSS slice_tap
.ENDS
