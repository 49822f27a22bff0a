* slice_array_column5: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_column5 C0_c2p C0_c2p_en C0_p2c C1_A C3_A C3_OE C4_A C4_OE C6_A C6_OE C12_A VDD VSS
*.PININFO C0_c2p:O C0_c2p_en:O C0_p2c:I C1_A:O C3_A:O C3_OE:O C4_A:O C4_OE:O C6_A:O C6_OE:I C12_A:I VDD:B VSS:B
XC0 C0_c2p C0_c2p_en C0_p2c VDD VSS slice_tap
XC1 C1_A C0_c2p_en C0_c2p C0_p2c VDD VSS slice_nand2_x4
XC2 C1_A C0_c2p_en C0_p2c VDD VSS slice_rail
XC3 C3_A C3_OE C1_A C0_c2p_en C0_p2c VDD VSS slice_oen
XC4 C4_A C4_OE C3_A C3_OE C0_p2c VDD VSS slice_oen
XC5 C4_A C4_OE C0_p2c VDD VSS slice_tap
XC6 C6_A C6_OE C4_A C4_OE C0_p2c VDD VSS slice_oen
XC7 C6_A C6_OE C0_p2c VDD VSS slice_rail
XC8 C6_A C6_OE C0_p2c VDD VSS slice_tap
XC9 C6_A C6_OE C0_p2c VDD VSS slice_tap
XC10 C6_A C6_OE C0_p2c VDD VSS slice_rail
XC11 C6_A C6_OE C0_p2c VDD VSS slice_rail
XC12 C12_A C6_A C6_OE C0_p2c VDD VSS slice_inv_x2
.ENDS
