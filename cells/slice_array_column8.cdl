* slice_array_column8: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_column8 C0_A C0_B C0_Y C0_p2c C2_A C2_OE C4_Z C5_A C6_A C7_padres C8_A C8_B C8_Y C8_p2c C9_A C10_A C11_A C11_OE C12_A C13_Z VDD VSS
*.PININFO C0_A:O C0_B:O C0_Y:O C0_p2c:I C2_A:O C2_OE:I C4_Z:O C5_A:O C6_A:I C7_padres:I C8_A:O C8_B:O C8_Y:O C8_p2c:I C9_A:O C10_A:O C11_A:O C11_OE:I C12_A:I C13_Z:O VDD:B VSS:B
XC0 C0_A C0_B C0_Y C0_p2c VDD VSS slice_nand2_x4
XC1 C0_A C0_B C0_p2c VDD VSS slice_decap
XC2 C2_A C2_OE C0_A C0_B C0_p2c VDD VSS slice_oen
XC3 C2_A C2_OE C0_p2c VDD VSS slice_decap
XC4 C0_p2c C4_Z C2_A C2_OE VDD VSS slice_rxbuf
XC5 C5_A C2_OE C2_A C4_Z VDD VSS slice_nand2_x2
XC6 C6_A C2_OE C5_A C4_Z VDD VSS slice_nand2_x2
XC7 C7_padres VDD VSS slice_esd2
XC8 C8_A C8_B C8_Y C8_p2c VDD VSS slice_nand2_x2
XC9 C9_A C8_B C8_A C8_p2c VDD VSS slice_nand2_x4
XC10 C10_A C8_B C9_A C8_p2c VDD VSS slice_nand2_x2
XC11 C11_A C11_OE C10_A C8_B C8_p2c VDD VSS slice_oen
XC12 C12_A C11_OE C11_A C8_p2c VDD VSS slice_nand2_x2
XC13 C8_p2c C13_Z C12_A C11_OE VDD VSS slice_rxbuf
.ENDS
