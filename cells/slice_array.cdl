* slice_array: written by driverslice.array from the arrangement of the slices, not from the layout
.SUBCKT slice_array C1_A C2_A C3_A C4_A C5_A C6_A C7_A C8_A C9_A C11_A C13_A C14_A C15_A C16_A C17_A C18_A C19_A C20_A C22_A C24_A C25_A C26_A C27_A C28_A C29_A C31_A C33_A C34_A C35_A C36_A C38_A C40_A C41_A C43_A C49_A R0_A R0_Y R0_c2p_en R0_p2c R1_A R1_Y R1_c2p_en R1_p2c R2_A R2_Y R2_c2p_en R2_p2c R3_A R3_Y R3_c2p_en R3_p2c R4_A R4_Y R4_c2p_en R4_p2c R5_A R5_Y R5_c2p_en R5_p2c R6_A R6_B R6_Y R6_p2c R7_A R7_Y R7_c2p_en R7_p2c R8_A R8_B R8_Y R8_p2c R9_A R9_Y R9_c2p_en R9_p2c R10_c2p R10_c2p_en R10_p2c R11_A R11_Y R11_c2p_en R11_p2c R12_c2p R12_c2p_en R12_p2c R13_A R13_Y R13_c2p_en R13_p2c R14_A R14_Y R14_c2p_en R14_p2c R15_A R15_Y R15_c2p_en R15_p2c R16_A R16_Y R16_c2p_en R16_p2c R17_A R17_B R17_Y R17_p2c R18_A R18_Y R18_c2p_en R18_p2c R19_A R19_B R19_Y R19_p2c R20_A R20_Y R20_c2p_en R20_p2c R21_c2p R21_c2p_en R21_p2c R22_A R22_Y R22_c2p_en R22_p2c R23_c2p R23_c2p_en R23_p2c R24_A R24_Y R24_c2p_en R24_p2c R25_A R25_Y R25_c2p_en R25_p2c R26_A R26_B R26_Y R26_p2c R27_A R27_Y R27_c2p_en R27_p2c R28_A R28_B R28_Y R28_p2c R29_A R29_Y R29_c2p_en R29_p2c R30_c2p R30_c2p_en R30_p2c R31_A R31_Y R31_c2p_en R31_p2c R32_c2p R32_c2p_en R32_p2c R33_A R33_B R33_Y R33_p2c R34_A R34_B R34_Y R34_p2c R35_A R35_B R35_Y R35_p2c R36_A R36_B R36_Y R36_p2c R37_c2p R37_c2p_en R37_p2c R38_A R38_B R38_Y R38_p2c R39_c2p R39_c2p_en R39_p2c R40_A R40_B R40_Y R40_p2c R41_A R41_B R41_Y R41_p2c R42_c2p R42_c2p_en R42_p2c R43_A R43_B R43_Y R43_p2c R44_c2p R44_c2p_en R44_p2c R45_c2p R45_c2p_en R45_p2c R46_c2p R46_c2p_en R46_p2c R47_c2p R47_c2p_en R47_p2c R48_c2p R48_c2p_en R48_p2c R49_A R49_Y R49_c2p_en R49_p2c VDD VSS
*.PININFO C1_A:O C2_A:O C3_A:O C4_A:O C5_A:O C6_A:O C7_A:O C8_A:O C9_A:O C11_A:O C13_A:O C14_A:O C15_A:O C16_A:O C17_A:O C18_A:O C19_A:O C20_A:O C22_A:O C24_A:O C25_A:O C26_A:O C27_A:O C28_A:O C29_A:O C31_A:O C33_A:O C34_A:O C35_A:O C36_A:O C38_A:O C40_A:O C41_A:O C43_A:O C49_A:I R0_A:O R0_Y:O R0_c2p_en:I R0_p2c:I R1_A:I R1_Y:O R1_c2p_en:I R1_p2c:I R2_A:I R2_Y:O R2_c2p_en:I R2_p2c:I R3_A:I R3_Y:O R3_c2p_en:I R3_p2c:I R4_A:I R4_Y:O R4_c2p_en:I R4_p2c:I R5_A:I R5_Y:O R5_c2p_en:I R5_p2c:I R6_A:I R6_B:I R6_Y:O R6_p2c:I R7_A:I R7_Y:O R7_c2p_en:I R7_p2c:I R8_A:I R8_B:I R8_Y:O R8_p2c:I R9_A:I R9_Y:O R9_c2p_en:I R9_p2c:I R10_c2p:I R10_c2p_en:I R10_p2c:I R11_A:I R11_Y:O R11_c2p_en:I R11_p2c:I R12_c2p:I R12_c2p_en:I R12_p2c:I R13_A:I R13_Y:O R13_c2p_en:I R13_p2c:I R14_A:I R14_Y:O R14_c2p_en:I R14_p2c:I R15_A:I R15_Y:O R15_c2p_en:I R15_p2c:I R16_A:I R16_Y:O R16_c2p_en:I R16_p2c:I R17_A:I R17_B:I R17_Y:O R17_p2c:I R18_A:I R18_Y:O R18_c2p_en:I R18_p2c:I R19_A:I R19_B:I R19_Y:O R19_p2c:I R20_A:I R20_Y:O R20_c2p_en:I R20_p2c:I R21_c2p:I R21_c2p_en:I R21_p2c:I R22_A:I R22_Y:O R22_c2p_en:I R22_p2c:I R23_c2p:I R23_c2p_en:I R23_p2c:I R24_A:I R24_Y:O R24_c2p_en:I R24_p2c:I R25_A:I R25_Y:O R25_c2p_en:I R25_p2c:I R26_A:I R26_B:I R26_Y:O R26_p2c:I R27_A:I R27_Y:O R27_c2p_en:I R27_p2c:I R28_A:I R28_B:I R28_Y:O R28_p2c:I R29_A:I R29_Y:O R29_c2p_en:I R29_p2c:I R30_c2p:I R30_c2p_en:I R30_p2c:I R31_A:I R31_Y:O R31_c2p_en:I R31_p2c:I R32_c2p:I R32_c2p_en:I R32_p2c:I R33_A:I R33_B:I R33_Y:O R33_p2c:I R34_A:I R34_B:I R34_Y:O R34_p2c:I R35_A:I R35_B:I R35_Y:O R35_p2c:I R36_A:I R36_B:I R36_Y:O R36_p2c:I R37_c2p:I R37_c2p_en:I R37_p2c:I R38_A:I R38_B:I R38_Y:O R38_p2c:I R39_c2p:I R39_c2p_en:I R39_p2c:I R40_A:I R40_B:I R40_Y:O R40_p2c:I R41_A:I R41_B:I R41_Y:O R41_p2c:I R42_c2p:I R42_c2p_en:I R42_p2c:I R43_A:I R43_B:I R43_Y:O R43_p2c:I R44_c2p:I R44_c2p_en:I R44_p2c:I R45_c2p:I R45_c2p_en:I R45_p2c:I R46_c2p:I R46_c2p_en:I R46_p2c:I R47_c2p:I R47_c2p_en:I R47_p2c:I R48_c2p:I R48_c2p_en:I R48_p2c:I R49_A:I R49_Y:O R49_c2p_en:I R49_p2c:I VDD:B VSS:B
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
XR10 R10_c2p R10_c2p_en R10_p2c VDD VSS slice_tap
XR11 R11_A R11_Y R11_c2p_en R11_p2c VDD VSS slice_inv_x2
XR12 R12_c2p R12_c2p_en R12_p2c VDD VSS slice_rail
XR13 R13_A R13_Y R13_c2p_en R13_p2c VDD VSS slice_inv_x4
XR14 R14_A R14_Y R14_c2p_en R14_p2c VDD VSS slice_inv_x4
XR15 R15_A R15_Y R15_c2p_en R15_p2c VDD VSS slice_inv_x8
XR16 R16_A R16_Y R16_c2p_en R16_p2c VDD VSS slice_inv_x4
XR17 R17_A R17_B R17_Y R17_p2c VDD VSS slice_nand2_x2
XR18 R18_A R18_Y R18_c2p_en R18_p2c VDD VSS slice_inv_x4
XR19 R19_A R19_B R19_Y R19_p2c VDD VSS slice_nand2_x4
XR20 R20_A R20_Y R20_c2p_en R20_p2c VDD VSS slice_inv_x4
XR21 R21_c2p R21_c2p_en R21_p2c VDD VSS slice_tap
XR22 R22_A R22_Y R22_c2p_en R22_p2c VDD VSS slice_inv_x4
XR23 R23_c2p R23_c2p_en R23_p2c VDD VSS slice_rail
XR24 R24_A R24_Y R24_c2p_en R24_p2c VDD VSS slice_inv_x8
XR25 R25_A R25_Y R25_c2p_en R25_p2c VDD VSS slice_inv_x8
XR26 R26_A R26_B R26_Y R26_p2c VDD VSS slice_nand2_x2
XR27 R27_A R27_Y R27_c2p_en R27_p2c VDD VSS slice_inv_x8
XR28 R28_A R28_B R28_Y R28_p2c VDD VSS slice_nand2_x4
XR29 R29_A R29_Y R29_c2p_en R29_p2c VDD VSS slice_inv_x8
XR30 R30_c2p R30_c2p_en R30_p2c VDD VSS slice_tap
XR31 R31_A R31_Y R31_c2p_en R31_p2c VDD VSS slice_inv_x8
XR32 R32_c2p R32_c2p_en R32_p2c VDD VSS slice_rail
XR33 R33_A R33_B R33_Y R33_p2c VDD VSS slice_nand2_x2
XR34 R34_A R34_B R34_Y R34_p2c VDD VSS slice_nand2_x2
XR35 R35_A R35_B R35_Y R35_p2c VDD VSS slice_nand2_x4
XR36 R36_A R36_B R36_Y R36_p2c VDD VSS slice_nand2_x2
XR37 R37_c2p R37_c2p_en R37_p2c VDD VSS slice_tap
XR38 R38_A R38_B R38_Y R38_p2c VDD VSS slice_nand2_x2
XR39 R39_c2p R39_c2p_en R39_p2c VDD VSS slice_rail
XR40 R40_A R40_B R40_Y R40_p2c VDD VSS slice_nand2_x4
XR41 R41_A R41_B R41_Y R41_p2c VDD VSS slice_nand2_x4
XR42 R42_c2p R42_c2p_en R42_p2c VDD VSS slice_tap
XR43 R43_A R43_B R43_Y R43_p2c VDD VSS slice_nand2_x4
XR44 R44_c2p R44_c2p_en R44_p2c VDD VSS slice_rail
XR45 R45_c2p R45_c2p_en R45_p2c VDD VSS slice_tap
XR46 R46_c2p R46_c2p_en R46_p2c VDD VSS slice_tap
XR47 R47_c2p R47_c2p_en R47_p2c VDD VSS slice_rail
XR48 R48_c2p R48_c2p_en R48_p2c VDD VSS slice_rail
XR49 R49_A R49_Y R49_c2p_en R49_p2c VDD VSS slice_inv_x2
XC1 C1_A R0_A R0_c2p_en R0_p2c VDD VSS slice_inv_x2
XC2 C2_A C1_A R0_c2p_en R0_p2c VDD VSS slice_inv_x4
XC3 C3_A C2_A R0_c2p_en R0_p2c VDD VSS slice_inv_x2
XC4 C4_A C3_A R0_c2p_en R0_p2c VDD VSS slice_inv_x8
XC5 C5_A C4_A R0_c2p_en R0_p2c VDD VSS slice_inv_x2
XC6 C6_A R0_c2p_en C5_A R0_p2c VDD VSS slice_nand2_x2
XC7 C7_A C6_A R0_c2p_en R0_p2c VDD VSS slice_inv_x2
XC8 C8_A R0_c2p_en C7_A R0_p2c VDD VSS slice_nand2_x4
XC9 C9_A C8_A R0_c2p_en R0_p2c VDD VSS slice_inv_x2
XC10 C9_A R0_c2p_en R0_p2c VDD VSS slice_tap
XC11 C11_A C9_A R0_c2p_en R0_p2c VDD VSS slice_inv_x2
XC12 C11_A R0_c2p_en R0_p2c VDD VSS slice_rail
XC13 C13_A C11_A R0_c2p_en R0_p2c VDD VSS slice_inv_x4
XC14 C14_A C13_A R0_c2p_en R0_p2c VDD VSS slice_inv_x4
XC15 C15_A C14_A R0_c2p_en R0_p2c VDD VSS slice_inv_x8
XC16 C16_A C15_A R0_c2p_en R0_p2c VDD VSS slice_inv_x4
XC17 C17_A R0_c2p_en C16_A R0_p2c VDD VSS slice_nand2_x2
XC18 C18_A C17_A R0_c2p_en R0_p2c VDD VSS slice_inv_x4
XC19 C19_A R0_c2p_en C18_A R0_p2c VDD VSS slice_nand2_x4
XC20 C20_A C19_A R0_c2p_en R0_p2c VDD VSS slice_inv_x4
XC21 C20_A R0_c2p_en R0_p2c VDD VSS slice_tap
XC22 C22_A C20_A R0_c2p_en R0_p2c VDD VSS slice_inv_x4
XC23 C22_A R0_c2p_en R0_p2c VDD VSS slice_rail
XC24 C24_A C22_A R0_c2p_en R0_p2c VDD VSS slice_inv_x8
XC25 C25_A C24_A R0_c2p_en R0_p2c VDD VSS slice_inv_x8
XC26 C26_A R0_c2p_en C25_A R0_p2c VDD VSS slice_nand2_x2
XC27 C27_A C26_A R0_c2p_en R0_p2c VDD VSS slice_inv_x8
XC28 C28_A R0_c2p_en C27_A R0_p2c VDD VSS slice_nand2_x4
XC29 C29_A C28_A R0_c2p_en R0_p2c VDD VSS slice_inv_x8
XC30 C29_A R0_c2p_en R0_p2c VDD VSS slice_tap
XC31 C31_A C29_A R0_c2p_en R0_p2c VDD VSS slice_inv_x8
XC32 C31_A R0_c2p_en R0_p2c VDD VSS slice_rail
XC33 C33_A R0_c2p_en C31_A R0_p2c VDD VSS slice_nand2_x2
XC34 C34_A R0_c2p_en C33_A R0_p2c VDD VSS slice_nand2_x2
XC35 C35_A R0_c2p_en C34_A R0_p2c VDD VSS slice_nand2_x4
XC36 C36_A R0_c2p_en C35_A R0_p2c VDD VSS slice_nand2_x2
XC37 C36_A R0_c2p_en R0_p2c VDD VSS slice_tap
XC38 C38_A R0_c2p_en C36_A R0_p2c VDD VSS slice_nand2_x2
XC39 C38_A R0_c2p_en R0_p2c VDD VSS slice_rail
XC40 C40_A R0_c2p_en C38_A R0_p2c VDD VSS slice_nand2_x4
XC41 C41_A R0_c2p_en C40_A R0_p2c VDD VSS slice_nand2_x4
XC42 C41_A R0_c2p_en R0_p2c VDD VSS slice_tap
XC43 C43_A R0_c2p_en C41_A R0_p2c VDD VSS slice_nand2_x4
XC44 C43_A R0_c2p_en R0_p2c VDD VSS slice_rail
XC45 C43_A R0_c2p_en R0_p2c VDD VSS slice_tap
XC46 C43_A R0_c2p_en R0_p2c VDD VSS slice_tap
XC47 C43_A R0_c2p_en R0_p2c VDD VSS slice_rail
XC48 C43_A R0_c2p_en R0_p2c VDD VSS slice_rail
XC49 C49_A C43_A R0_c2p_en R0_p2c VDD VSS slice_inv_x2
.ENDS
