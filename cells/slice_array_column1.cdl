* slice_array_column1: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_column1 C0_A C0_Y C0_c2p_en C0_p2c C1_A C3_A C4_A C5_A C7_A C8_A C9_A C11_A C12_A C13_A VDD VSS
*.PININFO C0_A:O C0_Y:O C0_c2p_en:I C0_p2c:I C1_A:O C3_A:O C4_A:O C5_A:O C7_A:O C8_A:O C9_A:O C11_A:O C12_A:O C13_A:I VDD:B VSS:B
XC0 C0_A C0_Y C0_c2p_en C0_p2c VDD VSS slice_inv_x2
XC1 C1_A C0_A C0_c2p_en C0_p2c VDD VSS slice_inv_x2
XC2 C1_A C0_c2p_en C0_p2c VDD VSS slice_tap
XC3 C3_A C1_A C0_c2p_en C0_p2c VDD VSS slice_inv_x2
XC4 C4_A C3_A C0_c2p_en C0_p2c VDD VSS slice_inv_x4
XC5 C5_A C4_A C0_c2p_en C0_p2c VDD VSS slice_inv_x2
XC6 C5_A C0_c2p_en C0_p2c VDD VSS slice_rail
XC7 C7_A C5_A C0_c2p_en C0_p2c VDD VSS slice_inv_x2
XC8 C8_A C7_A C0_c2p_en C0_p2c VDD VSS slice_inv_x8
XC9 C9_A C8_A C0_c2p_en C0_p2c VDD VSS slice_inv_x2
XC10 C9_A C0_c2p_en C0_p2c VDD VSS slice_decap
XC11 C11_A C9_A C0_c2p_en C0_p2c VDD VSS slice_inv_x2
XC12 C12_A C0_c2p_en C11_A C0_p2c VDD VSS slice_nand2_x2
XC13 C13_A C12_A C0_c2p_en C0_p2c VDD VSS slice_inv_x2
.ENDS
