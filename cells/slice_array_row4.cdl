* slice_array_row4: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_row4 R0_PAD R0_Z R0_c2p R0_c2p_en R1_A R1_Y R1_c2p_en R1_p2c R2_A R2_Y R2_c2p_en R2_p2c R3_c2p R3_c2p_en R3_p2c R4_A R4_Y R4_c2p_en R4_p2c R5_A R5_Y R5_c2p_en R5_p2c R6_A R6_Y R6_c2p_en R6_p2c R7_c2p R7_c2p_en R7_p2c R8_A R8_Y R8_c2p_en R8_p2c R9_A R9_B R9_Y R9_p2c R10_A R10_Y R10_c2p_en R10_p2c R11_padres R12_A R12_Y R12_c2p_en R12_p2c R13_A R13_B R13_Y R13_p2c VDD VSS
*.PININFO R0_PAD:I R0_Z:O R0_c2p:I R0_c2p_en:I R1_A:I R1_Y:O R1_c2p_en:I R1_p2c:I R2_A:I R2_Y:O R2_c2p_en:I R2_p2c:I R3_c2p:I R3_c2p_en:I R3_p2c:I R4_A:I R4_Y:O R4_c2p_en:I R4_p2c:I R5_A:I R5_Y:O R5_c2p_en:I R5_p2c:I R6_A:I R6_Y:O R6_c2p_en:I R6_p2c:I R7_c2p:I R7_c2p_en:I R7_p2c:I R8_A:I R8_Y:O R8_c2p_en:I R8_p2c:I R9_A:I R9_B:I R9_Y:O R9_p2c:I R10_A:I R10_Y:O R10_c2p_en:I R10_p2c:I R11_padres:I R12_A:I R12_Y:O R12_c2p_en:I R12_p2c:I R13_A:I R13_B:I R13_Y:O R13_p2c:I VDD:B VSS:B
XR0 R0_PAD R0_Z R0_c2p R0_c2p_en VDD VSS slice_rxbuf
XR1 R1_A R1_Y R1_c2p_en R1_p2c VDD VSS slice_inv_x4
XR2 R2_A R2_Y R2_c2p_en R2_p2c VDD VSS slice_inv_x4
XR3 R3_c2p R3_c2p_en R3_p2c VDD VSS slice_rail
XR4 R4_A R4_Y R4_c2p_en R4_p2c VDD VSS slice_inv_x4
XR5 R5_A R5_Y R5_c2p_en R5_p2c VDD VSS slice_inv_x8
XR6 R6_A R6_Y R6_c2p_en R6_p2c VDD VSS slice_inv_x4
XR7 R7_c2p R7_c2p_en R7_p2c VDD VSS slice_decap
XR8 R8_A R8_Y R8_c2p_en R8_p2c VDD VSS slice_inv_x4
XR9 R9_A R9_B R9_Y R9_p2c VDD VSS slice_nand2_x2
XR10 R10_A R10_Y R10_c2p_en R10_p2c VDD VSS slice_inv_x4
XR11 R11_padres VDD VSS slice_esd2
XR12 R12_A R12_Y R12_c2p_en R12_p2c VDD VSS slice_inv_x4
XR13 R13_A R13_B R13_Y R13_p2c VDD VSS slice_nand2_x4
.ENDS
