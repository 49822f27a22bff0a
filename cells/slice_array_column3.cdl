* slice_array_column3: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_column3 C0_A C0_Y C0_c2p_en C0_p2c C2_A C3_A C4_A C5_A C6_A C7_A C8_A C8_OE C9_A C11_A C13_A VDD VSS
*.PININFO C0_A:O C0_Y:O C0_c2p_en:O C0_p2c:I C2_A:O C3_A:O C4_A:O C5_A:O C6_A:O C7_A:O C8_A:O C8_OE:I C9_A:O C11_A:O C13_A:I VDD:B VSS:B
XC0 C0_A C0_Y C0_c2p_en C0_p2c VDD VSS slice_inv_x4
XC1 C0_A C0_c2p_en C0_p2c VDD VSS slice_rail
XC2 C2_A C0_A C0_c2p_en C0_p2c VDD VSS slice_inv_x8
XC3 C3_A C2_A C0_c2p_en C0_p2c VDD VSS slice_inv_x8
XC4 C4_A C0_c2p_en C3_A C0_p2c VDD VSS slice_nand2_x2
XC5 C5_A C4_A C0_c2p_en C0_p2c VDD VSS slice_inv_x8
XC6 C6_A C0_c2p_en C5_A C0_p2c VDD VSS slice_nand2_x4
XC7 C7_A C6_A C0_c2p_en C0_p2c VDD VSS slice_inv_x8
XC8 C8_A C8_OE C7_A C0_c2p_en C0_p2c VDD VSS slice_oen
XC9 C9_A C8_A C8_OE C0_p2c VDD VSS slice_inv_x8
XC10 C9_A C8_OE C0_p2c VDD VSS slice_tap
XC11 C11_A C9_A C8_OE C0_p2c VDD VSS slice_inv_x8
XC12 C11_A C8_OE C0_p2c VDD VSS slice_rail
XC13 C13_A C8_OE C11_A C0_p2c VDD VSS slice_nand2_x2
.ENDS
