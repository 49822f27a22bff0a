* slice_array_row5: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_row5 R0_A R0_B R0_Y R0_p2c R1_c2p R1_c2p_en R1_p2c R2_A R2_B R2_Y R2_p2c R3_c2p R3_c2p_en R3_p2c R4_A R4_B R4_Y R4_p2c R5_A R5_B R5_Y R5_p2c R6_A R6_EN R6_OE R6_Y R6_p2c R7_A R7_B R7_Y R7_p2c R8_PAD R8_Z R8_c2p R8_c2p_en R9_A R9_B R9_Y R9_p2c R10_c2p R10_c2p_en R10_p2c R11_A R11_B R11_Y R11_p2c R12_c2p R12_c2p_en R12_p2c R13_A R13_EN R13_OE R13_Y R13_p2c VDD VSS
*.PININFO R0_A:I R0_B:I R0_Y:O R0_p2c:I R1_c2p:I R1_c2p_en:I R1_p2c:I R2_A:I R2_B:I R2_Y:O R2_p2c:I R3_c2p:I R3_c2p_en:I R3_p2c:I R4_A:I R4_B:I R4_Y:O R4_p2c:I R5_A:I R5_B:I R5_Y:O R5_p2c:I R6_A:I R6_EN:O R6_OE:I R6_Y:O R6_p2c:I R7_A:I R7_B:I R7_Y:O R7_p2c:I R8_PAD:I R8_Z:O R8_c2p:I R8_c2p_en:I R9_A:I R9_B:I R9_Y:O R9_p2c:I R10_c2p:I R10_c2p_en:I R10_p2c:I R11_A:I R11_B:I R11_Y:O R11_p2c:I R12_c2p:I R12_c2p_en:I R12_p2c:I R13_A:I R13_EN:O R13_OE:I R13_Y:O R13_p2c:I VDD:B VSS:B
XR0 R0_A R0_B R0_Y R0_p2c VDD VSS slice_nand2_x2
XR1 R1_c2p R1_c2p_en R1_p2c VDD VSS slice_tap
XR2 R2_A R2_B R2_Y R2_p2c VDD VSS slice_nand2_x2
XR3 R3_c2p R3_c2p_en R3_p2c VDD VSS slice_rail
XR4 R4_A R4_B R4_Y R4_p2c VDD VSS slice_nand2_x4
XR5 R5_A R5_B R5_Y R5_p2c VDD VSS slice_nand2_x4
XR6 R6_A R6_OE R6_Y R6_EN R6_p2c VDD VSS slice_oen
XR7 R7_A R7_B R7_Y R7_p2c VDD VSS slice_nand2_x4
XR8 R8_PAD R8_Z R8_c2p R8_c2p_en VDD VSS slice_rxbuf
XR9 R9_A R9_B R9_Y R9_p2c VDD VSS slice_nand2_x4
XR10 R10_c2p R10_c2p_en R10_p2c VDD VSS slice_tap
XR11 R11_A R11_B R11_Y R11_p2c VDD VSS slice_nand2_x4
XR12 R12_c2p R12_c2p_en R12_p2c VDD VSS slice_rail
XR13 R13_A R13_OE R13_Y R13_EN R13_p2c VDD VSS slice_oen
.ENDS
