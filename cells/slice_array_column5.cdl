* slice_array_column5: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_column5 C0_A C0_B C0_Y C0_p2c C2_A C4_A C5_A C6_A C6_OE C7_A C8_Z C9_A C11_A C13_A C13_OE VDD VSS
*.PININFO C0_A:O C0_B:O C0_Y:O C0_p2c:I C2_A:O C4_A:O C5_A:O C6_A:O C6_OE:O C7_A:O C8_Z:O C9_A:O C11_A:O C13_A:I C13_OE:I VDD:B VSS:B
XC0 C0_A C0_B C0_Y C0_p2c VDD VSS slice_nand2_x2
XC1 C0_A C0_B C0_p2c VDD VSS slice_tap
XC2 C2_A C0_B C0_A C0_p2c VDD VSS slice_nand2_x2
XC3 C2_A C0_B C0_p2c VDD VSS slice_rail
XC4 C4_A C0_B C2_A C0_p2c VDD VSS slice_nand2_x4
XC5 C5_A C0_B C4_A C0_p2c VDD VSS slice_nand2_x4
XC6 C6_A C6_OE C5_A C0_B C0_p2c VDD VSS slice_oen
XC7 C7_A C6_OE C6_A C0_p2c VDD VSS slice_nand2_x4
XC8 C0_p2c C8_Z C7_A C6_OE VDD VSS slice_rxbuf
XC9 C9_A C6_OE C7_A C8_Z VDD VSS slice_nand2_x4
XC10 C9_A C6_OE C8_Z VDD VSS slice_tap
XC11 C11_A C6_OE C9_A C8_Z VDD VSS slice_nand2_x4
XC12 C11_A C6_OE C8_Z VDD VSS slice_rail
XC13 C13_A C13_OE C11_A C6_OE C8_Z VDD VSS slice_oen
.ENDS
