* slice_array_row7: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_row7 R0_c2p R0_c2p_en R0_p2c R1_A R1_B R1_Y R1_p2c R2_c2p R2_c2p_en R2_p2c R3_A R3_B R3_Y R3_p2c R4_c2p R4_c2p_en R4_p2c R5_A R5_B R5_Y R5_p2c R6_padres R7_A R7_EN R7_OE R7_Y R7_p2c R8_A R8_EN R8_OE R8_Y R8_p2c R9_PAD R9_Z R9_c2p R9_c2p_en R10_A R10_EN R10_OE R10_Y R10_p2c R11_c2p R11_c2p_en R11_p2c R12_A R12_EN R12_OE R12_Y R12_p2c R13_c2p R13_c2p_en R13_p2c VDD VSS
*.PININFO R0_c2p:I R0_c2p_en:I R0_p2c:I R1_A:I R1_B:I R1_Y:O R1_p2c:I R2_c2p:I R2_c2p_en:I R2_p2c:I R3_A:I R3_B:I R3_Y:O R3_p2c:I R4_c2p:I R4_c2p_en:I R4_p2c:I R5_A:I R5_B:I R5_Y:O R5_p2c:I R6_padres:I R7_A:I R7_EN:O R7_OE:I R7_Y:O R7_p2c:I R8_A:I R8_EN:O R8_OE:I R8_Y:O R8_p2c:I R9_PAD:I R9_Z:O R9_c2p:I R9_c2p_en:I R10_A:I R10_EN:O R10_OE:I R10_Y:O R10_p2c:I R11_c2p:I R11_c2p_en:I R11_p2c:I R12_A:I R12_EN:O R12_OE:I R12_Y:O R12_p2c:I R13_c2p:I R13_c2p_en:I R13_p2c:I VDD:B VSS:B
XR0 R0_c2p R0_c2p_en R0_p2c VDD VSS slice_tap
XR1 R1_A R1_B R1_Y R1_p2c VDD VSS slice_nand2_x4
XR2 R2_c2p R2_c2p_en R2_p2c VDD VSS slice_rail
XR3 R3_A R3_B R3_Y R3_p2c VDD VSS slice_nand2_x4
XR4 R4_c2p R4_c2p_en R4_p2c VDD VSS slice_decap
XR5 R5_A R5_B R5_Y R5_p2c VDD VSS slice_nand2_x4
XR6 R6_padres VDD VSS slice_esd2
XR7 R7_A R7_OE R7_Y R7_EN R7_p2c VDD VSS slice_oen
XR8 R8_A R8_OE R8_Y R8_EN R8_p2c VDD VSS slice_oen
XR9 R9_PAD R9_Z R9_c2p R9_c2p_en VDD VSS slice_rxbuf
XR10 R10_A R10_OE R10_Y R10_EN R10_p2c VDD VSS slice_oen
XR11 R11_c2p R11_c2p_en R11_p2c VDD VSS slice_tap
XR12 R12_A R12_OE R12_Y R12_EN R12_p2c VDD VSS slice_oen
XR13 R13_c2p R13_c2p_en R13_p2c VDD VSS slice_rail
.ENDS
