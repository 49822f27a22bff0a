* slice_array_row2: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_row2 R0_A R0_Y R0_c2p_en R0_p2c R1_padres R2_A R2_Y R2_c2p_en R2_p2c R3_A R3_B R3_Y R3_p2c R4_A R4_Y R4_c2p_en R4_p2c R5_A R5_EN R5_OE R5_Y R5_p2c R6_A R6_Y R6_c2p_en R6_p2c R7_PAD R7_Z R7_c2p R7_c2p_en R8_c2p R8_c2p_en R8_p2c R9_c2p R9_c2p_en R9_p2c R10_A R10_Y R10_c2p_en R10_p2c R11_c2p R11_c2p_en R11_p2c R12_c2p R12_c2p_en R12_p2c R13_c2p R13_c2p_en R13_p2c VDD VSS
*.PININFO R0_A:I R0_Y:O R0_c2p_en:I R0_p2c:I R1_padres:I R2_A:I R2_Y:O R2_c2p_en:I R2_p2c:I R3_A:I R3_B:I R3_Y:O R3_p2c:I R4_A:I R4_Y:O R4_c2p_en:I R4_p2c:I R5_A:I R5_EN:O R5_OE:I R5_Y:O R5_p2c:I R6_A:I R6_Y:O R6_c2p_en:I R6_p2c:I R7_PAD:I R7_Z:O R7_c2p:I R7_c2p_en:I R8_c2p:I R8_c2p_en:I R8_p2c:I R9_c2p:I R9_c2p_en:I R9_p2c:I R10_A:I R10_Y:O R10_c2p_en:I R10_p2c:I R11_c2p:I R11_c2p_en:I R11_p2c:I R12_c2p:I R12_c2p_en:I R12_p2c:I R13_c2p:I R13_c2p_en:I R13_p2c:I VDD:B VSS:B
XR0 R0_A R0_Y R0_c2p_en R0_p2c VDD VSS slice_inv_x2
XR1 R1_padres VDD VSS slice_esd2
XR2 R2_A R2_Y R2_c2p_en R2_p2c VDD VSS slice_inv_x2
XR3 R3_A R3_B R3_Y R3_p2c VDD VSS slice_nand2_x4
XR4 R4_A R4_Y R4_c2p_en R4_p2c VDD VSS slice_inv_x2
XR5 R5_A R5_OE R5_Y R5_EN R5_p2c VDD VSS slice_oen
XR6 R6_A R6_Y R6_c2p_en R6_p2c VDD VSS slice_inv_x2
XR7 R7_PAD R7_Z R7_c2p R7_c2p_en VDD VSS slice_rxbuf
XR8 R8_c2p R8_c2p_en R8_p2c VDD VSS slice_tap
XR9 R9_c2p R9_c2p_en R9_p2c VDD VSS slice_tap
XR10 R10_A R10_Y R10_c2p_en R10_p2c VDD VSS slice_inv_x4
XR11 R11_c2p R11_c2p_en R11_p2c VDD VSS slice_tap
XR12 R12_c2p R12_c2p_en R12_p2c VDD VSS slice_rail
XR13 R13_c2p R13_c2p_en R13_p2c VDD VSS slice_tap
.ENDS
