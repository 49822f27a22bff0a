* slice_array_row5: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_row5 R0_A R0_B R0_Y R0_p2c R1_A R1_Y R1_c2p_en R1_p2c R2_A R2_EN R2_OE R2_Y R2_p2c R3_A R3_Y R3_c2p_en R3_p2c R4_PAD R4_Z R4_c2p R4_c2p_en R5_c2p R5_c2p_en R5_p2c R6_c2p R6_c2p_en R6_p2c R7_A R7_Y R7_c2p_en R7_p2c R8_c2p R8_c2p_en R8_p2c R9_c2p R9_c2p_en R9_p2c R10_c2p R10_c2p_en R10_p2c R11_A R11_B R11_Y R11_p2c R12_c2p R12_c2p_en R12_p2c R13_padres VDD VSS
*.PININFO R0_A:I R0_B:I R0_Y:O R0_p2c:I R1_A:I R1_Y:O R1_c2p_en:I R1_p2c:I R2_A:I R2_EN:O R2_OE:I R2_Y:O R2_p2c:I R3_A:I R3_Y:O R3_c2p_en:I R3_p2c:I R4_PAD:I R4_Z:O R4_c2p:I R4_c2p_en:I R5_c2p:I R5_c2p_en:I R5_p2c:I R6_c2p:I R6_c2p_en:I R6_p2c:I R7_A:I R7_Y:O R7_c2p_en:I R7_p2c:I R8_c2p:I R8_c2p_en:I R8_p2c:I R9_c2p:I R9_c2p_en:I R9_p2c:I R10_c2p:I R10_c2p_en:I R10_p2c:I R11_A:I R11_B:I R11_Y:O R11_p2c:I R12_c2p:I R12_c2p_en:I R12_p2c:I R13_padres:I VDD:B VSS:B
XR0 R0_A R0_B R0_Y R0_p2c VDD VSS slice_nand2_x4
XR1 R1_A R1_Y R1_c2p_en R1_p2c VDD VSS slice_inv_x4
XR2 R2_A R2_OE R2_Y R2_EN R2_p2c VDD VSS slice_oen
XR3 R3_A R3_Y R3_c2p_en R3_p2c VDD VSS slice_inv_x4
XR4 R4_PAD R4_Z R4_c2p R4_c2p_en VDD VSS slice_rxbuf
XR5 R5_c2p R5_c2p_en R5_p2c VDD VSS slice_rail
XR6 R6_c2p R6_c2p_en R6_p2c VDD VSS slice_rail
XR7 R7_A R7_Y R7_c2p_en R7_p2c VDD VSS slice_inv_x8
XR8 R8_c2p R8_c2p_en R8_p2c VDD VSS slice_rail
XR9 R9_c2p R9_c2p_en R9_p2c VDD VSS slice_decap
XR10 R10_c2p R10_c2p_en R10_p2c VDD VSS slice_rail
XR11 R11_A R11_B R11_Y R11_p2c VDD VSS slice_nand2_x2
XR12 R12_c2p R12_c2p_en R12_p2c VDD VSS slice_rail
XR13 R13_padres VDD VSS slice_esd2
.ENDS
