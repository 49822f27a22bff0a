* slice_array_row1: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_row1 R0_A R0_Y R0_c2p_en R0_p2c R1_A R1_Y R1_c2p_en R1_p2c R2_A R2_Y R2_c2p_en R2_p2c R3_A R3_Y R3_c2p_en R3_p2c R4_A R4_Y R4_c2p_en R4_p2c R5_A R5_Y R5_c2p_en R5_p2c R6_A R6_B R6_Y R6_p2c R7_A R7_Y R7_c2p_en R7_p2c R8_A R8_B R8_Y R8_p2c R9_A R9_Y R9_c2p_en R9_p2c R10_A R10_EN R10_OE R10_Y R10_p2c R11_A R11_Y R11_c2p_en R11_p2c R12_PAD R12_Z R12_c2p R12_c2p_en R13_A R13_Y R13_c2p_en R13_p2c VDD VSS
*.PININFO R0_A:I R0_Y:O R0_c2p_en:I R0_p2c:I R1_A:I R1_Y:O R1_c2p_en:I R1_p2c:I R2_A:I R2_Y:O R2_c2p_en:I R2_p2c:I R3_A:I R3_Y:O R3_c2p_en:I R3_p2c:I R4_A:I R4_Y:O R4_c2p_en:I R4_p2c:I R5_A:I R5_Y:O R5_c2p_en:I R5_p2c:I R6_A:I R6_B:I R6_Y:O R6_p2c:I R7_A:I R7_Y:O R7_c2p_en:I R7_p2c:I R8_A:I R8_B:I R8_Y:O R8_p2c:I R9_A:I R9_Y:O R9_c2p_en:I R9_p2c:I R10_A:I R10_EN:O R10_OE:I R10_Y:O R10_p2c:I R11_A:I R11_Y:O R11_c2p_en:I R11_p2c:I R12_PAD:I R12_Z:O R12_c2p:I R12_c2p_en:I R13_A:I R13_Y:O R13_c2p_en:I R13_p2c:I VDD:B VSS:B
XR0 R0_A R0_Y R0_c2p_en R0_p2c VDD VSS slice_inv_x2
XR1 R1_A R1_Y R1_c2p_en R1_p2c VDD VSS slice_inv_x2
XR2 R2_A R2_Y R2_c2p_en R2_p2c VDD VSS slice_inv_x4
XR3 R3_A R3_Y R3_c2p_en R3_p2c VDD VSS slice_inv_x2
XR4 R4_A R4_Y R4_c2p_en R4_p2c VDD VSS slice_inv_x8
XR5 R5_A R5_Y R5_c2p_en R5_p2c VDD VSS slice_inv_x2
XR6 R6_A R6_B R6_Y R6_p2c VDD VSS slice_nand2_x2
XR7 R7_A R7_Y R7_c2p_en R7_p2c VDD VSS slice_inv_x2
XR8 R8_A R8_B R8_Y R8_p2c VDD VSS slice_nand2_x4
XR9 R9_A R9_Y R9_c2p_en R9_p2c VDD VSS slice_inv_x2
XR10 R10_A R10_OE R10_Y R10_EN R10_p2c VDD VSS slice_oen
XR11 R11_A R11_Y R11_c2p_en R11_p2c VDD VSS slice_inv_x2
XR12 R12_PAD R12_Z R12_c2p R12_c2p_en VDD VSS slice_rxbuf
XR13 R13_A R13_Y R13_c2p_en R13_p2c VDD VSS slice_inv_x2
.ENDS
