* slice_array_row3: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_row3 R0_A R0_B R0_Y R0_p2c R1_A R1_Y R1_c2p_en R1_p2c R2_A R2_B R2_Y R2_p2c R3_A R3_Y R3_c2p_en R3_p2c R4_c2p R4_c2p_en R4_p2c R5_A R5_Y R5_c2p_en R5_p2c R6_c2p R6_c2p_en R6_p2c R7_A R7_B R7_Y R7_p2c R8_A R8_B R8_Y R8_p2c R9_A R9_B R9_Y R9_p2c R10_A R10_B R10_Y R10_p2c R11_c2p R11_c2p_en R11_p2c R12_A R12_B R12_Y R12_p2c R13_c2p R13_c2p_en R13_p2c VDD VSS
*.PININFO R0_A:I R0_B:I R0_Y:O R0_p2c:I R1_A:I R1_Y:O R1_c2p_en:I R1_p2c:I R2_A:I R2_B:I R2_Y:O R2_p2c:I R3_A:I R3_Y:O R3_c2p_en:I R3_p2c:I R4_c2p:I R4_c2p_en:I R4_p2c:I R5_A:I R5_Y:O R5_c2p_en:I R5_p2c:I R6_c2p:I R6_c2p_en:I R6_p2c:I R7_A:I R7_B:I R7_Y:O R7_p2c:I R8_A:I R8_B:I R8_Y:O R8_p2c:I R9_A:I R9_B:I R9_Y:O R9_p2c:I R10_A:I R10_B:I R10_Y:O R10_p2c:I R11_c2p:I R11_c2p_en:I R11_p2c:I R12_A:I R12_B:I R12_Y:O R12_p2c:I R13_c2p:I R13_c2p_en:I R13_p2c:I VDD:B VSS:B
XR0 R0_A R0_B R0_Y R0_p2c VDD VSS slice_nand2_x2
XR1 R1_A R1_Y R1_c2p_en R1_p2c VDD VSS slice_inv_x8
XR2 R2_A R2_B R2_Y R2_p2c VDD VSS slice_nand2_x4
XR3 R3_A R3_Y R3_c2p_en R3_p2c VDD VSS slice_inv_x8
XR4 R4_c2p R4_c2p_en R4_p2c VDD VSS slice_tap
XR5 R5_A R5_Y R5_c2p_en R5_p2c VDD VSS slice_inv_x8
XR6 R6_c2p R6_c2p_en R6_p2c VDD VSS slice_rail
XR7 R7_A R7_B R7_Y R7_p2c VDD VSS slice_nand2_x2
XR8 R8_A R8_B R8_Y R8_p2c VDD VSS slice_nand2_x2
XR9 R9_A R9_B R9_Y R9_p2c VDD VSS slice_nand2_x4
XR10 R10_A R10_B R10_Y R10_p2c VDD VSS slice_nand2_x2
XR11 R11_c2p R11_c2p_en R11_p2c VDD VSS slice_tap
XR12 R12_A R12_B R12_Y R12_p2c VDD VSS slice_nand2_x2
XR13 R13_c2p R13_c2p_en R13_p2c VDD VSS slice_rail
.ENDS
