* slice_array_column4: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_column4 C0_c2p C0_c2p_en C0_p2c C1_A C2_A C4_A C10_A VDD VSS
*.PININFO C0_c2p:O C0_c2p_en:I C0_p2c:I C1_A:O C2_A:O C4_A:O C10_A:I VDD:B VSS:B
XC0 C0_c2p C0_c2p_en C0_p2c VDD VSS slice_rail
XC1 C1_A C0_c2p_en C0_c2p C0_p2c VDD VSS slice_nand2_x4
XC2 C2_A C0_c2p_en C1_A C0_p2c VDD VSS slice_nand2_x4
XC3 C2_A C0_c2p_en C0_p2c VDD VSS slice_tap
XC4 C4_A C0_c2p_en C2_A C0_p2c VDD VSS slice_nand2_x4
XC5 C4_A C0_c2p_en C0_p2c VDD VSS slice_rail
XC6 C4_A C0_c2p_en C0_p2c VDD VSS slice_tap
XC7 C4_A C0_c2p_en C0_p2c VDD VSS slice_tap
XC8 C4_A C0_c2p_en C0_p2c VDD VSS slice_rail
XC9 C4_A C0_c2p_en C0_p2c VDD VSS slice_rail
XC10 C10_A C4_A C0_c2p_en C0_p2c VDD VSS slice_inv_x2
.ENDS
