* slice_array_row3: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_row3 R0_c2p R0_c2p_en R0_p2c R1_A R1_Y R1_c2p_en R1_p2c R2_c2p R2_c2p_en R2_p2c R3_c2p R3_c2p_en R3_p2c R4_c2p R4_c2p_en R4_p2c R5_A R5_B R5_Y R5_p2c R6_c2p R6_c2p_en R6_p2c R7_padres R8_c2p R8_c2p_en R8_p2c R9_A R9_B R9_Y R9_p2c R10_c2p R10_c2p_en R10_p2c R11_A R11_EN R11_OE R11_Y R11_p2c R12_c2p R12_c2p_en R12_p2c R13_PAD R13_Z R13_c2p R13_c2p_en VDD VSS
*.PININFO R0_c2p:I R0_c2p_en:I R0_p2c:I R1_A:I R1_Y:O R1_c2p_en:I R1_p2c:I R2_c2p:I R2_c2p_en:I R2_p2c:I R3_c2p:I R3_c2p_en:I R3_p2c:I R4_c2p:I R4_c2p_en:I R4_p2c:I R5_A:I R5_B:I R5_Y:O R5_p2c:I R6_c2p:I R6_c2p_en:I R6_p2c:I R7_padres:I R8_c2p:I R8_c2p_en:I R8_p2c:I R9_A:I R9_B:I R9_Y:O R9_p2c:I R10_c2p:I R10_c2p_en:I R10_p2c:I R11_A:I R11_EN:O R11_OE:I R11_Y:O R11_p2c:I R12_c2p:I R12_c2p_en:I R12_p2c:I R13_PAD:I R13_Z:O R13_c2p:I R13_c2p_en:I VDD:B VSS:B
XR0 R0_c2p R0_c2p_en R0_p2c VDD VSS slice_tap
XR1 R1_A R1_Y R1_c2p_en R1_p2c VDD VSS slice_inv_x8
XR2 R2_c2p R2_c2p_en R2_p2c VDD VSS slice_tap
XR3 R3_c2p R3_c2p_en R3_p2c VDD VSS slice_decap
XR4 R4_c2p R4_c2p_en R4_p2c VDD VSS slice_tap
XR5 R5_A R5_B R5_Y R5_p2c VDD VSS slice_nand2_x2
XR6 R6_c2p R6_c2p_en R6_p2c VDD VSS slice_tap
XR7 R7_padres VDD VSS slice_esd2
XR8 R8_c2p R8_c2p_en R8_p2c VDD VSS slice_tap
XR9 R9_A R9_B R9_Y R9_p2c VDD VSS slice_nand2_x4
XR10 R10_c2p R10_c2p_en R10_p2c VDD VSS slice_tap
XR11 R11_A R11_OE R11_Y R11_EN R11_p2c VDD VSS slice_oen
XR12 R12_c2p R12_c2p_en R12_p2c VDD VSS slice_tap
XR13 R13_PAD R13_Z R13_c2p R13_c2p_en VDD VSS slice_rxbuf
.ENDS
