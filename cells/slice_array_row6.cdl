* slice_array_row6: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_row6 R0_padres R1_c2p R1_c2p_en R1_p2c R2_A R2_B R2_Y R2_p2c R3_c2p R3_c2p_en R3_p2c R4_A R4_EN R4_OE R4_Y R4_p2c R5_c2p R5_c2p_en R5_p2c R6_PAD R6_Z R6_c2p R6_c2p_en R7_A R7_Y R7_c2p_en R7_p2c R8_A R8_Y R8_c2p_en R8_p2c R9_c2p R9_c2p_en R9_p2c R10_A R10_Y R10_c2p_en R10_p2c R11_A R11_B R11_Y R11_p2c R12_A R12_Y R12_c2p_en R12_p2c R13_padres VDD VSS
*.PININFO R0_padres:I R1_c2p:I R1_c2p_en:I R1_p2c:I R2_A:I R2_B:I R2_Y:O R2_p2c:I R3_c2p:I R3_c2p_en:I R3_p2c:I R4_A:I R4_EN:O R4_OE:I R4_Y:O R4_p2c:I R5_c2p:I R5_c2p_en:I R5_p2c:I R6_PAD:I R6_Z:O R6_c2p:I R6_c2p_en:I R7_A:I R7_Y:O R7_c2p_en:I R7_p2c:I R8_A:I R8_Y:O R8_c2p_en:I R8_p2c:I R9_c2p:I R9_c2p_en:I R9_p2c:I R10_A:I R10_Y:O R10_c2p_en:I R10_p2c:I R11_A:I R11_B:I R11_Y:O R11_p2c:I R12_A:I R12_Y:O R12_c2p_en:I R12_p2c:I R13_padres:I VDD:B VSS:B
XR0 R0_padres VDD VSS slice_esd2
XR1 R1_c2p R1_c2p_en R1_p2c VDD VSS slice_rail
XR2 R2_A R2_B R2_Y R2_p2c VDD VSS slice_nand2_x4
XR3 R3_c2p R3_c2p_en R3_p2c VDD VSS slice_rail
XR4 R4_A R4_OE R4_Y R4_EN R4_p2c VDD VSS slice_oen
XR5 R5_c2p R5_c2p_en R5_p2c VDD VSS slice_rail
XR6 R6_PAD R6_Z R6_c2p R6_c2p_en VDD VSS slice_rxbuf
XR7 R7_A R7_Y R7_c2p_en R7_p2c VDD VSS slice_inv_x8
XR8 R8_A R8_Y R8_c2p_en R8_p2c VDD VSS slice_inv_x8
XR9 R9_c2p R9_c2p_en R9_p2c VDD VSS slice_decap
XR10 R10_A R10_Y R10_c2p_en R10_p2c VDD VSS slice_inv_x8
XR11 R11_A R11_B R11_Y R11_p2c VDD VSS slice_nand2_x2
XR12 R12_A R12_Y R12_c2p_en R12_p2c VDD VSS slice_inv_x8
XR13 R13_padres VDD VSS slice_esd2
.ENDS
