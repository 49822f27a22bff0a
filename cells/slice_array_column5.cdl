* slice_array_column5: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_column5 C0_A C0_B C0_Y C0_p2c C1_A C2_A C2_OE C3_A C4_Z C7_A C11_A C13_padres VDD VSS
*.PININFO C0_A:O C0_B:O C0_Y:O C0_p2c:I C1_A:O C2_A:O C2_OE:I C3_A:O C4_Z:O C7_A:O C11_A:I C13_padres:I VDD:B VSS:B
XC0 C0_A C0_B C0_Y C0_p2c VDD VSS slice_nand2_x4
XC1 C1_A C0_A C0_B C0_p2c VDD VSS slice_inv_x4
XC2 C2_A C2_OE C1_A C0_B C0_p2c VDD VSS slice_oen
XC3 C3_A C2_A C2_OE C0_p2c VDD VSS slice_inv_x4
XC4 C0_p2c C4_Z C3_A C2_OE VDD VSS slice_rxbuf
XC5 C3_A C2_OE C4_Z VDD VSS slice_rail
XC6 C3_A C2_OE C4_Z VDD VSS slice_rail
XC7 C7_A C3_A C2_OE C4_Z VDD VSS slice_inv_x8
XC8 C7_A C2_OE C4_Z VDD VSS slice_rail
XC9 C7_A C2_OE C4_Z VDD VSS slice_decap
XC10 C7_A C2_OE C4_Z VDD VSS slice_rail
XC11 C11_A C2_OE C7_A C4_Z VDD VSS slice_nand2_x2
XC12 C11_A C2_OE C4_Z VDD VSS slice_rail
XC13 C13_padres VDD VSS slice_esd2
.ENDS
