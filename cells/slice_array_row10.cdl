* slice_array_row10: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_row10 R0_c2p R0_c2p_en R0_p2c R1_c2p R1_c2p_en R1_p2c R2_padres R3_padres R4_A R4_Y R4_c2p_en R4_p2c VDD VSS
*.PININFO R0_c2p:I R0_c2p_en:I R0_p2c:I R1_c2p:I R1_c2p_en:I R1_p2c:I R2_padres:I R3_padres:I R4_A:I R4_Y:O R4_c2p_en:I R4_p2c:I VDD:B VSS:B
XR0 R0_c2p R0_c2p_en R0_p2c VDD VSS slice_decap
XR1 R1_c2p R1_c2p_en R1_p2c VDD VSS slice_decap
XR2 R2_padres VDD VSS slice_esd2
XR3 R3_padres VDD VSS slice_esd2
XR4 R4_A R4_Y R4_c2p_en R4_p2c VDD VSS slice_inv_x2
.ENDS
