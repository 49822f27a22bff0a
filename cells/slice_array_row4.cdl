* slice_array_row4: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_row4 R0_A R0_B R0_Y R0_p2c R1_A R1_B R1_Y R1_p2c R2_A R2_B R2_Y R2_p2c R3_A R3_B R3_Y R3_p2c R4_A R4_EN R4_OE R4_Y R4_p2c R5_A R5_B R5_Y R5_p2c R6_c2p R6_c2p_en R6_p2c R7_A R7_B R7_Y R7_p2c R8_c2p R8_c2p_en R8_p2c R9_A R9_B R9_Y R9_p2c R10_A R10_B R10_Y R10_p2c R11_A R11_EN R11_OE R11_Y R11_p2c R12_A R12_B R12_Y R12_p2c R13_c2p R13_c2p_en R13_p2c VDD VSS
*.PININFO R0_A:I R0_B:I R0_Y:O R0_p2c:I R1_A:I R1_B:I R1_Y:O R1_p2c:I R2_A:I R2_B:I R2_Y:O R2_p2c:I R3_A:I R3_B:I R3_Y:O R3_p2c:I R4_A:I R4_EN:O R4_OE:I R4_Y:O R4_p2c:I R5_A:I R5_B:I R5_Y:O R5_p2c:I R6_c2p:I R6_c2p_en:I R6_p2c:I R7_A:I R7_B:I R7_Y:O R7_p2c:I R8_c2p:I R8_c2p_en:I R8_p2c:I R9_A:I R9_B:I R9_Y:O R9_p2c:I R10_A:I R10_B:I R10_Y:O R10_p2c:I R11_A:I R11_EN:O R11_OE:I R11_Y:O R11_p2c:I R12_A:I R12_B:I R12_Y:O R12_p2c:I R13_c2p:I R13_c2p_en:I R13_p2c:I VDD:B VSS:B
XR0 R0_A R0_B R0_Y R0_p2c VDD VSS slice_nand2_x2
XR1 R1_A R1_B R1_Y R1_p2c VDD VSS slice_nand2_x2
XR2 R2_A R2_B R2_Y R2_p2c VDD VSS slice_nand2_x4
XR3 R3_A R3_B R3_Y R3_p2c VDD VSS slice_nand2_x2
XR4 R4_A R4_OE R4_Y R4_EN R4_p2c VDD VSS slice_oen
XR5 R5_A R5_B R5_Y R5_p2c VDD VSS slice_nand2_x2
XR6 R6_c2p R6_c2p_en R6_p2c VDD VSS slice_tap
XR7 R7_A R7_B R7_Y R7_p2c VDD VSS slice_nand2_x2
XR8 R8_c2p R8_c2p_en R8_p2c VDD VSS slice_rail
XR9 R9_A R9_B R9_Y R9_p2c VDD VSS slice_nand2_x4
XR10 R10_A R10_B R10_Y R10_p2c VDD VSS slice_nand2_x4
XR11 R11_A R11_OE R11_Y R11_EN R11_p2c VDD VSS slice_oen
XR12 R12_A R12_B R12_Y R12_p2c VDD VSS slice_nand2_x4
XR13 R13_c2p R13_c2p_en R13_p2c VDD VSS slice_tap
.ENDS
