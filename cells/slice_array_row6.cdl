* slice_array_row6: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_row6 R0_c2p R0_c2p_en R0_p2c R1_A R1_B R1_Y R1_p2c R2_c2p R2_c2p_en R2_p2c R3_A R3_B R3_Y R3_p2c R4_c2p R4_c2p_en R4_p2c R5_A R5_B R5_Y R5_p2c R6_padres R7_A R7_B R7_Y R7_p2c R8_A R8_B R8_Y R8_p2c R9_A R9_EN R9_OE R9_Y R9_p2c R10_A R10_B R10_Y R10_p2c R11_PAD R11_Z R11_c2p R11_c2p_en R12_A R12_B R12_Y R12_p2c R13_c2p R13_c2p_en R13_p2c VDD VSS
*.PININFO R0_c2p:I R0_c2p_en:I R0_p2c:I R1_A:I R1_B:I R1_Y:O R1_p2c:I R2_c2p:I R2_c2p_en:I R2_p2c:I R3_A:I R3_B:I R3_Y:O R3_p2c:I R4_c2p:I R4_c2p_en:I R4_p2c:I R5_A:I R5_B:I R5_Y:O R5_p2c:I R6_padres:I R7_A:I R7_B:I R7_Y:O R7_p2c:I R8_A:I R8_B:I R8_Y:O R8_p2c:I R9_A:I R9_EN:O R9_OE:I R9_Y:O R9_p2c:I R10_A:I R10_B:I R10_Y:O R10_p2c:I R11_PAD:I R11_Z:O R11_c2p:I R11_c2p_en:I R12_A:I R12_B:I R12_Y:O R12_p2c:I R13_c2p:I R13_c2p_en:I R13_p2c:I VDD:B VSS:B
XR0 R0_c2p R0_c2p_en R0_p2c VDD VSS slice_tap
XR1 R1_A R1_B R1_Y R1_p2c VDD VSS slice_nand2_x2
XR2 R2_c2p R2_c2p_en R2_p2c VDD VSS slice_rail
XR3 R3_A R3_B R3_Y R3_p2c VDD VSS slice_nand2_x2
XR4 R4_c2p R4_c2p_en R4_p2c VDD VSS slice_decap
XR5 R5_A R5_B R5_Y R5_p2c VDD VSS slice_nand2_x2
XR6 R6_padres VDD VSS slice_esd2
XR7 R7_A R7_B R7_Y R7_p2c VDD VSS slice_nand2_x4
XR8 R8_A R8_B R8_Y R8_p2c VDD VSS slice_nand2_x4
XR9 R9_A R9_OE R9_Y R9_EN R9_p2c VDD VSS slice_oen
XR10 R10_A R10_B R10_Y R10_p2c VDD VSS slice_nand2_x4
XR11 R11_PAD R11_Z R11_c2p R11_c2p_en VDD VSS slice_rxbuf
XR12 R12_A R12_B R12_Y R12_p2c VDD VSS slice_nand2_x4
XR13 R13_c2p R13_c2p_en R13_p2c VDD VSS slice_tap
.ENDS
