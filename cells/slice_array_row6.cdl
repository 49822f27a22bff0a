* slice_array_row6: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_row6 R0_A R0_EN R0_OE R0_Y R0_p2c R1_A R1_EN R1_OE R1_Y R1_p2c R2_PAD R2_Z R2_c2p R2_c2p_en R3_A R3_EN R3_OE R3_Y R3_p2c R4_c2p R4_c2p_en R4_p2c R5_A R5_EN R5_OE R5_Y R5_p2c R6_c2p R6_c2p_en R6_p2c R7_PAD R7_Z R7_c2p R7_c2p_en R8_PAD R8_Z R8_c2p R8_c2p_en R9_c2p R9_c2p_en R9_p2c R10_PAD R10_Z R10_c2p R10_c2p_en R11_c2p R11_c2p_en R11_p2c R12_c2p R12_c2p_en R12_p2c R13_c2p R13_c2p_en R13_p2c VDD VSS
*.PININFO R0_A:I R0_EN:O R0_OE:I R0_Y:O R0_p2c:I R1_A:I R1_EN:O R1_OE:I R1_Y:O R1_p2c:I R2_PAD:I R2_Z:O R2_c2p:I R2_c2p_en:I R3_A:I R3_EN:O R3_OE:I R3_Y:O R3_p2c:I R4_c2p:I R4_c2p_en:I R4_p2c:I R5_A:I R5_EN:O R5_OE:I R5_Y:O R5_p2c:I R6_c2p:I R6_c2p_en:I R6_p2c:I R7_PAD:I R7_Z:O R7_c2p:I R7_c2p_en:I R8_PAD:I R8_Z:O R8_c2p:I R8_c2p_en:I R9_c2p:I R9_c2p_en:I R9_p2c:I R10_PAD:I R10_Z:O R10_c2p:I R10_c2p_en:I R11_c2p:I R11_c2p_en:I R11_p2c:I R12_c2p:I R12_c2p_en:I R12_p2c:I R13_c2p:I R13_c2p_en:I R13_p2c:I VDD:B VSS:B
XR0 R0_A R0_OE R0_Y R0_EN R0_p2c VDD VSS slice_oen
XR1 R1_A R1_OE R1_Y R1_EN R1_p2c VDD VSS slice_oen
XR2 R2_PAD R2_Z R2_c2p R2_c2p_en VDD VSS slice_rxbuf
XR3 R3_A R3_OE R3_Y R3_EN R3_p2c VDD VSS slice_oen
XR4 R4_c2p R4_c2p_en R4_p2c VDD VSS slice_tap
XR5 R5_A R5_OE R5_Y R5_EN R5_p2c VDD VSS slice_oen
XR6 R6_c2p R6_c2p_en R6_p2c VDD VSS slice_rail
XR7 R7_PAD R7_Z R7_c2p R7_c2p_en VDD VSS slice_rxbuf
XR8 R8_PAD R8_Z R8_c2p R8_c2p_en VDD VSS slice_rxbuf
XR9 R9_c2p R9_c2p_en R9_p2c VDD VSS slice_tap
XR10 R10_PAD R10_Z R10_c2p R10_c2p_en VDD VSS slice_rxbuf
XR11 R11_c2p R11_c2p_en R11_p2c VDD VSS slice_rail
XR12 R12_c2p R12_c2p_en R12_p2c VDD VSS slice_tap
XR13 R13_c2p R13_c2p_en R13_p2c VDD VSS slice_tap
.ENDS
