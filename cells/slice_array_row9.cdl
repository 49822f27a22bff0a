* slice_array_row9: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_row9 R0_PAD R0_Z R0_c2p R0_c2p_en R1_padres R2_padres R3_A R3_B R3_Y R3_p2c R4_padres R5_A R5_EN R5_OE R5_Y R5_p2c R6_padres R7_PAD R7_Z R7_c2p R7_c2p_en R8_A R8_B R8_Y R8_p2c R9_A R9_B R9_Y R9_p2c R10_A R10_EN R10_OE R10_Y R10_p2c R11_A R11_B R11_Y R11_p2c R12_PAD R12_Z R12_c2p R12_c2p_en R13_A R13_EN R13_OE R13_Y R13_p2c VDD VSS
*.PININFO R0_PAD:I R0_Z:O R0_c2p:I R0_c2p_en:I R1_padres:I R2_padres:I R3_A:I R3_B:I R3_Y:O R3_p2c:I R4_padres:I R5_A:I R5_EN:O R5_OE:I R5_Y:O R5_p2c:I R6_padres:I R7_PAD:I R7_Z:O R7_c2p:I R7_c2p_en:I R8_A:I R8_B:I R8_Y:O R8_p2c:I R9_A:I R9_B:I R9_Y:O R9_p2c:I R10_A:I R10_EN:O R10_OE:I R10_Y:O R10_p2c:I R11_A:I R11_B:I R11_Y:O R11_p2c:I R12_PAD:I R12_Z:O R12_c2p:I R12_c2p_en:I R13_A:I R13_EN:O R13_OE:I R13_Y:O R13_p2c:I VDD:B VSS:B
XR0 R0_PAD R0_Z R0_c2p R0_c2p_en VDD VSS slice_rxbuf
XR1 R1_padres VDD VSS slice_esd2
XR2 R2_padres VDD VSS slice_esd2
XR3 R3_A R3_B R3_Y R3_p2c VDD VSS slice_nand2_x4
XR4 R4_padres VDD VSS slice_esd2
XR5 R5_A R5_OE R5_Y R5_EN R5_p2c VDD VSS slice_oen
XR6 R6_padres VDD VSS slice_esd2
XR7 R7_PAD R7_Z R7_c2p R7_c2p_en VDD VSS slice_rxbuf
XR8 R8_A R8_B R8_Y R8_p2c VDD VSS slice_nand2_x4
XR9 R9_A R9_B R9_Y R9_p2c VDD VSS slice_nand2_x4
XR10 R10_A R10_OE R10_Y R10_EN R10_p2c VDD VSS slice_oen
XR11 R11_A R11_B R11_Y R11_p2c VDD VSS slice_nand2_x4
XR12 R12_PAD R12_Z R12_c2p R12_c2p_en VDD VSS slice_rxbuf
XR13 R13_A R13_OE R13_Y R13_EN R13_p2c VDD VSS slice_oen
.ENDS
