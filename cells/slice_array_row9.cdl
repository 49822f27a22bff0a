* slice_array_row9: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_row9 R0_padres R1_c2p R1_c2p_en R1_p2c R2_c2p R2_c2p_en R2_p2c R3_c2p R3_c2p_en R3_p2c R4_c2p R4_c2p_en R4_p2c R5_c2p R5_c2p_en R5_p2c R6_c2p R6_c2p_en R6_p2c R7_padres R8_c2p R8_c2p_en R8_p2c R9_c2p R9_c2p_en R9_p2c R10_c2p R10_c2p_en R10_p2c R11_c2p R11_c2p_en R11_p2c R12_padres R13_c2p R13_c2p_en R13_p2c VDD VSS
*.PININFO R0_padres:I R1_c2p:I R1_c2p_en:I R1_p2c:I R2_c2p:I R2_c2p_en:I R2_p2c:I R3_c2p:I R3_c2p_en:I R3_p2c:I R4_c2p:I R4_c2p_en:I R4_p2c:I R5_c2p:I R5_c2p_en:I R5_p2c:I R6_c2p:I R6_c2p_en:I R6_p2c:I R7_padres:I R8_c2p:I R8_c2p_en:I R8_p2c:I R9_c2p:I R9_c2p_en:I R9_p2c:I R10_c2p:I R10_c2p_en:I R10_p2c:I R11_c2p:I R11_c2p_en:I R11_p2c:I R12_padres:I R13_c2p:I R13_c2p_en:I R13_p2c:I VDD:B VSS:B
XR0 R0_padres VDD VSS slice_esd2
XR1 R1_c2p R1_c2p_en R1_p2c VDD VSS slice_tap
XR2 R2_c2p R2_c2p_en R2_p2c VDD VSS slice_tap
XR3 R3_c2p R3_c2p_en R3_p2c VDD VSS slice_rail
XR4 R4_c2p R4_c2p_en R4_p2c VDD VSS slice_tap
XR5 R5_c2p R5_c2p_en R5_p2c VDD VSS slice_decap
XR6 R6_c2p R6_c2p_en R6_p2c VDD VSS slice_tap
XR7 R7_padres VDD VSS slice_esd2
XR8 R8_c2p R8_c2p_en R8_p2c VDD VSS slice_rail
XR9 R9_c2p R9_c2p_en R9_p2c VDD VSS slice_rail
XR10 R10_c2p R10_c2p_en R10_p2c VDD VSS slice_decap
XR11 R11_c2p R11_c2p_en R11_p2c VDD VSS slice_rail
XR12 R12_padres VDD VSS slice_esd2
XR13 R13_c2p R13_c2p_en R13_p2c VDD VSS slice_decap
.ENDS
