* slice_array_row3: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_row3 R0_A R0_Y R0_c2p_en R0_p2c R1_A R1_B R1_Y R1_p2c R2_A R2_Y R2_c2p_en R2_p2c R3_A R3_EN R3_OE R3_Y R3_p2c R4_A R4_Y R4_c2p_en R4_p2c R5_PAD R5_Z R5_c2p R5_c2p_en R6_A R6_Y R6_c2p_en R6_p2c R7_c2p R7_c2p_en R7_p2c R8_A R8_Y R8_c2p_en R8_p2c R9_c2p R9_c2p_en R9_p2c R10_A R10_Y R10_c2p_en R10_p2c R11_c2p R11_c2p_en R11_p2c R12_A R12_Y R12_c2p_en R12_p2c R13_padres VDD VSS
*.PININFO R0_A:I R0_Y:O R0_c2p_en:I R0_p2c:I R1_A:I R1_B:I R1_Y:O R1_p2c:I R2_A:I R2_Y:O R2_c2p_en:I R2_p2c:I R3_A:I R3_EN:O R3_OE:I R3_Y:O R3_p2c:I R4_A:I R4_Y:O R4_c2p_en:I R4_p2c:I R5_PAD:I R5_Z:O R5_c2p:I R5_c2p_en:I R6_A:I R6_Y:O R6_c2p_en:I R6_p2c:I R7_c2p:I R7_c2p_en:I R7_p2c:I R8_A:I R8_Y:O R8_c2p_en:I R8_p2c:I R9_c2p:I R9_c2p_en:I R9_p2c:I R10_A:I R10_Y:O R10_c2p_en:I R10_p2c:I R11_c2p:I R11_c2p_en:I R11_p2c:I R12_A:I R12_Y:O R12_c2p_en:I R12_p2c:I R13_padres:I VDD:B VSS:B
XR0 R0_A R0_Y R0_c2p_en R0_p2c VDD VSS slice_inv_x4
XR1 R1_A R1_B R1_Y R1_p2c VDD VSS slice_nand2_x4
XR2 R2_A R2_Y R2_c2p_en R2_p2c VDD VSS slice_inv_x4
XR3 R3_A R3_OE R3_Y R3_EN R3_p2c VDD VSS slice_oen
XR4 R4_A R4_Y R4_c2p_en R4_p2c VDD VSS slice_inv_x4
XR5 R5_PAD R5_Z R5_c2p R5_c2p_en VDD VSS slice_rxbuf
XR6 R6_A R6_Y R6_c2p_en R6_p2c VDD VSS slice_inv_x4
XR7 R7_c2p R7_c2p_en R7_p2c VDD VSS slice_tap
XR8 R8_A R8_Y R8_c2p_en R8_p2c VDD VSS slice_inv_x4
XR9 R9_c2p R9_c2p_en R9_p2c VDD VSS slice_rail
XR10 R10_A R10_Y R10_c2p_en R10_p2c VDD VSS slice_inv_x4
XR11 R11_c2p R11_c2p_en R11_p2c VDD VSS slice_decap
XR12 R12_A R12_Y R12_c2p_en R12_p2c VDD VSS slice_inv_x4
XR13 R13_padres VDD VSS slice_esd2
.ENDS
