* slice_array_column3: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_column3 C0_A C0_B C0_Y C0_p2c C1_A C2_A C3_A C5_A C7_A C8_A C9_A C10_A C12_A VDD VSS
*.PININFO C0_A:O C0_B:I C0_Y:O C0_p2c:I C1_A:O C2_A:O C3_A:O C5_A:O C7_A:O C8_A:O C9_A:O C10_A:O C12_A:I VDD:B VSS:B
XC0 C0_A C0_B C0_Y C0_p2c VDD VSS slice_nand2_x2
XC1 C1_A C0_A C0_B C0_p2c VDD VSS slice_inv_x8
XC2 C2_A C0_B C1_A C0_p2c VDD VSS slice_nand2_x4
XC3 C3_A C2_A C0_B C0_p2c VDD VSS slice_inv_x8
XC4 C3_A C0_B C0_p2c VDD VSS slice_tap
XC5 C5_A C3_A C0_B C0_p2c VDD VSS slice_inv_x8
XC6 C5_A C0_B C0_p2c VDD VSS slice_rail
XC7 C7_A C0_B C5_A C0_p2c VDD VSS slice_nand2_x2
XC8 C8_A C0_B C7_A C0_p2c VDD VSS slice_nand2_x2
XC9 C9_A C0_B C8_A C0_p2c VDD VSS slice_nand2_x4
XC10 C10_A C0_B C9_A C0_p2c VDD VSS slice_nand2_x2
XC11 C10_A C0_B C0_p2c VDD VSS slice_tap
XC12 C12_A C0_B C10_A C0_p2c VDD VSS slice_nand2_x2
XC13 C12_A C0_B C0_p2c VDD VSS slice_rail
.ENDS
