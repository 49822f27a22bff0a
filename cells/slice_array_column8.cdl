* slice_array_column8: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_column8 C0_c2p C0_c2p_en C0_p2c C1_A C1_OE C3_A C3_OE C4_padres C5_PAD C5_Z C5_c2p C5_c2p_en C6_Z C8_Z C10_Z C12_Z C13_padres VDD VSS
*.PININFO C0_c2p:O C0_c2p_en:O C0_p2c:I C1_A:O C1_OE:O C3_A:I C3_OE:I C4_padres:I C5_PAD:I C5_Z:O C5_c2p:I C5_c2p_en:I C6_Z:O C8_Z:O C10_Z:O C12_Z:O C13_padres:I VDD:B VSS:B
XC0 C0_c2p C0_c2p_en C0_p2c VDD VSS slice_rail
XC1 C1_A C1_OE C0_c2p C0_c2p_en C0_p2c VDD VSS slice_oen
XC2 C1_A C1_OE C0_p2c VDD VSS slice_decap
XC3 C3_A C3_OE C1_A C1_OE C0_p2c VDD VSS slice_oen
XC4 C4_padres VDD VSS slice_esd2
XC5 C5_PAD C5_Z C5_c2p C5_c2p_en VDD VSS slice_rxbuf
XC6 C5_Z C6_Z C5_c2p C5_c2p_en VDD VSS slice_rxbuf
XC7 C5_c2p C5_c2p_en C6_Z VDD VSS slice_tap
XC8 C6_Z C8_Z C5_c2p C5_c2p_en VDD VSS slice_rxbuf
XC9 C5_c2p C5_c2p_en C8_Z VDD VSS slice_rail
XC10 C8_Z C10_Z C5_c2p C5_c2p_en VDD VSS slice_rxbuf
XC11 C5_c2p C5_c2p_en C10_Z VDD VSS slice_decap
XC12 C10_Z C12_Z C5_c2p C5_c2p_en VDD VSS slice_rxbuf
XC13 C13_padres VDD VSS slice_esd2
.ENDS
