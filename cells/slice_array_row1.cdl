* slice_array_row1: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_row1 R0_A R0_Y R0_c2p_en R0_p2c R1_A R1_Y R1_c2p_en R1_p2c R2_c2p R2_c2p_en R2_p2c R3_A R3_Y R3_c2p_en R3_p2c R4_A R4_Y R4_c2p_en R4_p2c R5_A R5_Y R5_c2p_en R5_p2c R6_c2p R6_c2p_en R6_p2c R7_A R7_Y R7_c2p_en R7_p2c R8_A R8_Y R8_c2p_en R8_p2c R9_A R9_Y R9_c2p_en R9_p2c R10_c2p R10_c2p_en R10_p2c R11_A R11_Y R11_c2p_en R11_p2c R12_A R12_B R12_Y R12_p2c R13_A R13_Y R13_c2p_en R13_p2c VDD VSS
*.PININFO R0_A:I R0_Y:O R0_c2p_en:I R0_p2c:I R1_A:I R1_Y:O R1_c2p_en:I R1_p2c:I R2_c2p:I R2_c2p_en:I R2_p2c:I R3_A:I R3_Y:O R3_c2p_en:I R3_p2c:I R4_A:I R4_Y:O R4_c2p_en:I R4_p2c:I R5_A:I R5_Y:O R5_c2p_en:I R5_p2c:I R6_c2p:I R6_c2p_en:I R6_p2c:I R7_A:I R7_Y:O R7_c2p_en:I R7_p2c:I R8_A:I R8_Y:O R8_c2p_en:I R8_p2c:I R9_A:I R9_Y:O R9_c2p_en:I R9_p2c:I R10_c2p:I R10_c2p_en:I R10_p2c:I R11_A:I R11_Y:O R11_c2p_en:I R11_p2c:I R12_A:I R12_B:I R12_Y:O R12_p2c:I R13_A:I R13_Y:O R13_c2p_en:I R13_p2c:I VDD:B VSS:B
XR0 R0_A R0_Y R0_c2p_en R0_p2c VDD VSS slice_inv_x2
XR1 R1_A R1_Y R1_c2p_en R1_p2c VDD VSS slice_inv_x2
XR2 R2_c2p R2_c2p_en R2_p2c VDD VSS slice_tap
XR3 R3_A R3_Y R3_c2p_en R3_p2c VDD VSS slice_inv_x2
XR4 R4_A R4_Y R4_c2p_en R4_p2c VDD VSS slice_inv_x4
XR5 R5_A R5_Y R5_c2p_en R5_p2c VDD VSS slice_inv_x2
XR6 R6_c2p R6_c2p_en R6_p2c VDD VSS slice_rail
XR7 R7_A R7_Y R7_c2p_en R7_p2c VDD VSS slice_inv_x2
XR8 R8_A R8_Y R8_c2p_en R8_p2c VDD VSS slice_inv_x8
XR9 R9_A R9_Y R9_c2p_en R9_p2c VDD VSS slice_inv_x2
XR10 R10_c2p R10_c2p_en R10_p2c VDD VSS slice_decap
XR11 R11_A R11_Y R11_c2p_en R11_p2c VDD VSS slice_inv_x2
XR12 R12_A R12_B R12_Y R12_p2c VDD VSS slice_nand2_x2
XR13 R13_A R13_Y R13_c2p_en R13_p2c VDD VSS slice_inv_x2
.ENDS
