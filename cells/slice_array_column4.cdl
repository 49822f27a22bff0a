* slice_array_column4: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_column4 C0_A C0_Y C0_c2p_en C0_p2c C1_Z C2_A C4_A C6_A C7_A C8_A C9_A C10_A C10_OE C11_A C12_Z C13_A VDD VSS
*.PININFO C0_A:O C0_Y:O C0_c2p_en:O C0_p2c:I C1_Z:O C2_A:O C4_A:O C6_A:O C7_A:O C8_A:O C9_A:O C10_A:O C10_OE:I C11_A:O C12_Z:O C13_A:I VDD:B VSS:B
XC0 C0_A C0_Y C0_c2p_en C0_p2c VDD VSS slice_inv_x8
XC1 C0_p2c C1_Z C0_A C0_c2p_en VDD VSS slice_rxbuf
XC2 C2_A C0_A C0_c2p_en C1_Z VDD VSS slice_inv_x8
XC3 C2_A C0_c2p_en C1_Z VDD VSS slice_tap
XC4 C4_A C2_A C0_c2p_en C1_Z VDD VSS slice_inv_x8
XC5 C4_A C0_c2p_en C1_Z VDD VSS slice_rail
XC6 C6_A C0_c2p_en C4_A C1_Z VDD VSS slice_nand2_x2
XC7 C7_A C0_c2p_en C6_A C1_Z VDD VSS slice_nand2_x2
XC8 C8_A C0_c2p_en C7_A C1_Z VDD VSS slice_nand2_x4
XC9 C9_A C0_c2p_en C8_A C1_Z VDD VSS slice_nand2_x2
XC10 C10_A C10_OE C9_A C0_c2p_en C1_Z VDD VSS slice_oen
XC11 C11_A C10_OE C10_A C1_Z VDD VSS slice_nand2_x2
XC12 C1_Z C12_Z C11_A C10_OE VDD VSS slice_rxbuf
XC13 C13_A C10_OE C11_A C12_Z VDD VSS slice_nand2_x2
.ENDS
