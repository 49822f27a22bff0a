* slice_array_row4: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_row4 R0_c2p R0_c2p_en R0_p2c R1_A R1_B R1_Y R1_p2c R2_A R2_B R2_Y R2_p2c R3_c2p R3_c2p_en R3_p2c R4_A R4_B R4_Y R4_p2c R5_c2p R5_c2p_en R5_p2c R6_c2p R6_c2p_en R6_p2c R7_c2p R7_c2p_en R7_p2c R8_c2p R8_c2p_en R8_p2c R9_c2p R9_c2p_en R9_p2c R10_A R10_Y R10_c2p_en R10_p2c VDD VSS
*.PININFO R0_c2p:I R0_c2p_en:I R0_p2c:I R1_A:I R1_B:I R1_Y:O R1_p2c:I R2_A:I R2_B:I R2_Y:O R2_p2c:I R3_c2p:I R3_c2p_en:I R3_p2c:I R4_A:I R4_B:I R4_Y:O R4_p2c:I R5_c2p:I R5_c2p_en:I R5_p2c:I R6_c2p:I R6_c2p_en:I R6_p2c:I R7_c2p:I R7_c2p_en:I R7_p2c:I R8_c2p:I R8_c2p_en:I R8_p2c:I R9_c2p:I R9_c2p_en:I R9_p2c:I R10_A:I R10_Y:O R10_c2p_en:I R10_p2c:I VDD:B VSS:B
XR0 R0_c2p R0_c2p_en R0_p2c VDD VSS slice_rail
XR1 R1_A R1_B R1_Y R1_p2c VDD VSS slice_nand2_x4
XR2 R2_A R2_B R2_Y R2_p2c VDD VSS slice_nand2_x4
XR3 R3_c2p R3_c2p_en R3_p2c VDD VSS slice_tap
XR4 R4_A R4_B R4_Y R4_p2c VDD VSS slice_nand2_x4
XR5 R5_c2p R5_c2p_en R5_p2c VDD VSS slice_rail
XR6 R6_c2p R6_c2p_en R6_p2c VDD VSS slice_tap
XR7 R7_c2p R7_c2p_en R7_p2c VDD VSS slice_tap
XR8 R8_c2p R8_c2p_en R8_p2c VDD VSS slice_rail
XR9 R9_c2p R9_c2p_en R9_p2c VDD VSS slice_rail
XR10 R10_A R10_Y R10_c2p_en R10_p2c VDD VSS slice_inv_x2
.ENDS
