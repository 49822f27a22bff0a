* slice_array_row8: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_row8 R0_c2p R0_c2p_en R0_p2c R1_A R1_EN R1_OE R1_Y R1_p2c R2_c2p R2_c2p_en R2_p2c R3_A R3_EN R3_OE R3_Y R3_p2c R4_padres R5_PAD R5_Z R5_c2p R5_c2p_en R6_PAD R6_Z R6_c2p R6_c2p_en R7_c2p R7_c2p_en R7_p2c R8_PAD R8_Z R8_c2p R8_c2p_en R9_c2p R9_c2p_en R9_p2c R10_PAD R10_Z R10_c2p R10_c2p_en R11_c2p R11_c2p_en R11_p2c R12_PAD R12_Z R12_c2p R12_c2p_en R13_padres VDD VSS
*.PININFO R0_c2p:I R0_c2p_en:I R0_p2c:I R1_A:I R1_EN:O R1_OE:I R1_Y:O R1_p2c:I R2_c2p:I R2_c2p_en:I R2_p2c:I R3_A:I R3_EN:O R3_OE:I R3_Y:O R3_p2c:I R4_padres:I R5_PAD:I R5_Z:O R5_c2p:I R5_c2p_en:I R6_PAD:I R6_Z:O R6_c2p:I R6_c2p_en:I R7_c2p:I R7_c2p_en:I R7_p2c:I R8_PAD:I R8_Z:O R8_c2p:I R8_c2p_en:I R9_c2p:I R9_c2p_en:I R9_p2c:I R10_PAD:I R10_Z:O R10_c2p:I R10_c2p_en:I R11_c2p:I R11_c2p_en:I R11_p2c:I R12_PAD:I R12_Z:O R12_c2p:I R12_c2p_en:I R13_padres:I VDD:B VSS:B
XR0 R0_c2p R0_c2p_en R0_p2c VDD VSS slice_rail
XR1 R1_A R1_OE R1_Y R1_EN R1_p2c VDD VSS slice_oen
XR2 R2_c2p R2_c2p_en R2_p2c VDD VSS slice_decap
XR3 R3_A R3_OE R3_Y R3_EN R3_p2c VDD VSS slice_oen
XR4 R4_padres VDD VSS slice_esd2
XR5 R5_PAD R5_Z R5_c2p R5_c2p_en VDD VSS slice_rxbuf
XR6 R6_PAD R6_Z R6_c2p R6_c2p_en VDD VSS slice_rxbuf
XR7 R7_c2p R7_c2p_en R7_p2c VDD VSS slice_tap
XR8 R8_PAD R8_Z R8_c2p R8_c2p_en VDD VSS slice_rxbuf
XR9 R9_c2p R9_c2p_en R9_p2c VDD VSS slice_rail
XR10 R10_PAD R10_Z R10_c2p R10_c2p_en VDD VSS slice_rxbuf
XR11 R11_c2p R11_c2p_en R11_p2c VDD VSS slice_decap
XR12 R12_PAD R12_Z R12_c2p R12_c2p_en VDD VSS slice_rxbuf
XR13 R13_padres VDD VSS slice_esd2
.ENDS
