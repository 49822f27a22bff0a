* slice_array_column4: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_column4 C0_A C0_B C0_Y C0_p2c C1_A C2_A C3_A C4_A C4_OE C5_A C7_A C9_A C10_A C11_A C11_OE C12_A VDD VSS
*.PININFO C0_A:O C0_B:O C0_Y:O C0_p2c:I C1_A:O C2_A:O C3_A:O C4_A:O C4_OE:O C5_A:O C7_A:O C9_A:O C10_A:O C11_A:O C11_OE:I C12_A:I VDD:B VSS:B
XC0 C0_A C0_B C0_Y C0_p2c VDD VSS slice_nand2_x2
XC1 C1_A C0_B C0_A C0_p2c VDD VSS slice_nand2_x2
XC2 C2_A C0_B C1_A C0_p2c VDD VSS slice_nand2_x4
XC3 C3_A C0_B C2_A C0_p2c VDD VSS slice_nand2_x2
XC4 C4_A C4_OE C3_A C0_B C0_p2c VDD VSS slice_oen
XC5 C5_A C4_OE C4_A C0_p2c VDD VSS slice_nand2_x2
XC6 C5_A C4_OE C0_p2c VDD VSS slice_tap
XC7 C7_A C4_OE C5_A C0_p2c VDD VSS slice_nand2_x2
XC8 C7_A C4_OE C0_p2c VDD VSS slice_rail
XC9 C9_A C4_OE C7_A C0_p2c VDD VSS slice_nand2_x4
XC10 C10_A C4_OE C9_A C0_p2c VDD VSS slice_nand2_x4
XC11 C11_A C11_OE C10_A C4_OE C0_p2c VDD VSS slice_oen
XC12 C12_A C11_OE C11_A C0_p2c VDD VSS slice_nand2_x4
XC13 C12_A C11_OE C0_p2c VDD VSS slice_tap
.ENDS
