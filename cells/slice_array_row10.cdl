* slice_array_row10: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_row10 R0_A R0_EN R0_OE R0_Y R0_p2c R1_A R1_EN R1_OE R1_Y R1_p2c R2_PAD R2_Z R2_c2p R2_c2p_en R3_PAD R3_Z R3_c2p R3_c2p_en R4_A R4_Y R4_c2p_en R4_p2c VDD VSS
*.PININFO R0_A:I R0_EN:O R0_OE:I R0_Y:O R0_p2c:I R1_A:I R1_EN:O R1_OE:I R1_Y:O R1_p2c:I R2_PAD:I R2_Z:O R2_c2p:I R2_c2p_en:I R3_PAD:I R3_Z:O R3_c2p:I R3_c2p_en:I R4_A:I R4_Y:O R4_c2p_en:I R4_p2c:I VDD:B VSS:B
XR0 R0_A R0_OE R0_Y R0_EN R0_p2c VDD VSS slice_oen
XR1 R1_A R1_OE R1_Y R1_EN R1_p2c VDD VSS slice_oen
XR2 R2_PAD R2_Z R2_c2p R2_c2p_en VDD VSS slice_rxbuf
XR3 R3_PAD R3_Z R3_c2p R3_c2p_en VDD VSS slice_rxbuf
XR4 R4_A R4_Y R4_c2p_en R4_p2c VDD VSS slice_inv_x2
.ENDS
