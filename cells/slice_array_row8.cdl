* slice_array_row8: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_row8 R0_A R0_B R0_Y R0_p2c R1_c2p R1_c2p_en R1_p2c R2_A R2_EN R2_OE R2_Y R2_p2c R3_c2p R3_c2p_en R3_p2c R4_PAD R4_Z R4_c2p R4_c2p_en R5_A R5_B R5_Y R5_p2c R6_A R6_B R6_Y R6_p2c R7_padres R8_A R8_B R8_Y R8_p2c R9_A R9_B R9_Y R9_p2c R10_A R10_B R10_Y R10_p2c R11_A R11_EN R11_OE R11_Y R11_p2c R12_A R12_B R12_Y R12_p2c R13_PAD R13_Z R13_c2p R13_c2p_en VDD VSS
*.PININFO R0_A:I R0_B:I R0_Y:O R0_p2c:I R1_c2p:I R1_c2p_en:I R1_p2c:I R2_A:I R2_EN:O R2_OE:I R2_Y:O R2_p2c:I R3_c2p:I R3_c2p_en:I R3_p2c:I R4_PAD:I R4_Z:O R4_c2p:I R4_c2p_en:I R5_A:I R5_B:I R5_Y:O R5_p2c:I R6_A:I R6_B:I R6_Y:O R6_p2c:I R7_padres:I R8_A:I R8_B:I R8_Y:O R8_p2c:I R9_A:I R9_B:I R9_Y:O R9_p2c:I R10_A:I R10_B:I R10_Y:O R10_p2c:I R11_A:I R11_EN:O R11_OE:I R11_Y:O R11_p2c:I R12_A:I R12_B:I R12_Y:O R12_p2c:I R13_PAD:I R13_Z:O R13_c2p:I R13_c2p_en:I VDD:B VSS:B
XR0 R0_A R0_B R0_Y R0_p2c VDD VSS slice_nand2_x4
XR1 R1_c2p R1_c2p_en R1_p2c VDD VSS slice_decap
XR2 R2_A R2_OE R2_Y R2_EN R2_p2c VDD VSS slice_oen
XR3 R3_c2p R3_c2p_en R3_p2c VDD VSS slice_decap
XR4 R4_PAD R4_Z R4_c2p R4_c2p_en VDD VSS slice_rxbuf
XR5 R5_A R5_B R5_Y R5_p2c VDD VSS slice_nand2_x2
XR6 R6_A R6_B R6_Y R6_p2c VDD VSS slice_nand2_x2
XR7 R7_padres VDD VSS slice_esd2
XR8 R8_A R8_B R8_Y R8_p2c VDD VSS slice_nand2_x2
XR9 R9_A R9_B R9_Y R9_p2c VDD VSS slice_nand2_x4
XR10 R10_A R10_B R10_Y R10_p2c VDD VSS slice_nand2_x2
XR11 R11_A R11_OE R11_Y R11_EN R11_p2c VDD VSS slice_oen
XR12 R12_A R12_B R12_Y R12_p2c VDD VSS slice_nand2_x2
XR13 R13_PAD R13_Z R13_c2p R13_c2p_en VDD VSS slice_rxbuf
.ENDS
