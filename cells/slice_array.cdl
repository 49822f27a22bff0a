* slice_array: written by driverslice.array from the arrangement of the slices, not from the layout
.SUBCKT slice_array C1_A C2_A C3_A C5_A C7_A C8_A C10_A C16_A R0_A R0_Y R0_c2p_en R0_p2c R1_A R1_Y R1_c2p_en R1_p2c R2_A R2_B R2_Y R2_p2c R3_A R3_Y R3_c2p_en R3_p2c R4_c2p R4_c2p_en R4_p2c R5_A R5_Y R5_c2p_en R5_p2c R6_c2p R6_c2p_en R6_p2c R7_A R7_B R7_Y R7_p2c R8_A R8_B R8_Y R8_p2c R9_c2p R9_c2p_en R9_p2c R10_A R10_B R10_Y R10_p2c R11_c2p R11_c2p_en R11_p2c R12_c2p R12_c2p_en R12_p2c R13_c2p R13_c2p_en R13_p2c R14_c2p R14_c2p_en R14_p2c R15_c2p R15_c2p_en R15_p2c R16_A R16_Y R16_c2p_en R16_p2c VDD VSS
*.PININFO C1_A:O C2_A:O C3_A:O C5_A:O C7_A:O C8_A:O C10_A:O C16_A:I R0_A:O R0_Y:O R0_c2p_en:I R0_p2c:I R1_A:I R1_Y:O R1_c2p_en:I R1_p2c:I R2_A:I R2_B:I R2_Y:O R2_p2c:I R3_A:I R3_Y:O R3_c2p_en:I R3_p2c:I R4_c2p:I R4_c2p_en:I R4_p2c:I R5_A:I R5_Y:O R5_c2p_en:I R5_p2c:I R6_c2p:I R6_c2p_en:I R6_p2c:I R7_A:I R7_B:I R7_Y:O R7_p2c:I R8_A:I R8_B:I R8_Y:O R8_p2c:I R9_c2p:I R9_c2p_en:I R9_p2c:I R10_A:I R10_B:I R10_Y:O R10_p2c:I R11_c2p:I R11_c2p_en:I R11_p2c:I R12_c2p:I R12_c2p_en:I R12_p2c:I R13_c2p:I R13_c2p_en:I R13_p2c:I R14_c2p:I R14_c2p_en:I R14_p2c:I R15_c2p:I R15_c2p_en:I R15_p2c:I R16_A:I R16_Y:O R16_c2p_en:I R16_p2c:I VDD:B VSS:B
XR0 R0_A R0_Y R0_c2p_en R0_p2c VDD VSS slice_inv_x4
XR1 R1_A R1_Y R1_c2p_en R1_p2c VDD VSS slice_inv_x4
XR2 R2_A R2_B R2_Y R2_p2c VDD VSS slice_nand2_x2
XR3 R3_A R3_Y R3_c2p_en R3_p2c VDD VSS slice_inv_x4
XR4 R4_c2p R4_c2p_en R4_p2c VDD VSS slice_tap
XR5 R5_A R5_Y R5_c2p_en R5_p2c VDD VSS slice_inv_x4
XR6 R6_c2p R6_c2p_en R6_p2c VDD VSS slice_rail
XR7 R7_A R7_B R7_Y R7_p2c VDD VSS slice_nand2_x2
XR8 R8_A R8_B R8_Y R8_p2c VDD VSS slice_nand2_x2
XR9 R9_c2p R9_c2p_en R9_p2c VDD VSS slice_tap
XR10 R10_A R10_B R10_Y R10_p2c VDD VSS slice_nand2_x2
XR11 R11_c2p R11_c2p_en R11_p2c VDD VSS slice_rail
XR12 R12_c2p R12_c2p_en R12_p2c VDD VSS slice_tap
XR13 R13_c2p R13_c2p_en R13_p2c VDD VSS slice_tap
XR14 R14_c2p R14_c2p_en R14_p2c VDD VSS slice_rail
XR15 R15_c2p R15_c2p_en R15_p2c VDD VSS slice_rail
XR16 R16_A R16_Y R16_c2p_en R16_p2c VDD VSS slice_inv_x4
XC1 C1_A R0_A R0_c2p_en R0_p2c VDD VSS slice_inv_x4
XC2 C2_A R0_c2p_en C1_A R0_p2c VDD VSS slice_nand2_x2
XC3 C3_A C2_A R0_c2p_en R0_p2c VDD VSS slice_inv_x4
XC4 C3_A R0_c2p_en R0_p2c VDD VSS slice_tap
XC5 C5_A C3_A R0_c2p_en R0_p2c VDD VSS slice_inv_x4
XC6 C5_A R0_c2p_en R0_p2c VDD VSS slice_rail
XC7 C7_A R0_c2p_en C5_A R0_p2c VDD VSS slice_nand2_x2
XC8 C8_A R0_c2p_en C7_A R0_p2c VDD VSS slice_nand2_x2
XC9 C8_A R0_c2p_en R0_p2c VDD VSS slice_tap
XC10 C10_A R0_c2p_en C8_A R0_p2c VDD VSS slice_nand2_x2
XC11 C10_A R0_c2p_en R0_p2c VDD VSS slice_rail
XC12 C10_A R0_c2p_en R0_p2c VDD VSS slice_tap
XC13 C10_A R0_c2p_en R0_p2c VDD VSS slice_tap
XC14 C10_A R0_c2p_en R0_p2c VDD VSS slice_rail
XC15 C10_A R0_c2p_en R0_p2c VDD VSS slice_rail
XC16 C16_A C10_A R0_c2p_en R0_p2c VDD VSS slice_inv_x4
.ENDS
