* slice_array_row7: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_row7 R0_c2p R0_c2p_en R0_p2c R1_c2p R1_c2p_en R1_p2c R2_c2p R2_c2p_en R2_p2c R3_A R3_Y R3_c2p_en R3_p2c VDD VSS
*.PININFO R0_c2p:I R0_c2p_en:I R0_p2c:I R1_c2p:I R1_c2p_en:I R1_p2c:I R2_c2p:I R2_c2p_en:I R2_p2c:I R3_A:I R3_Y:O R3_c2p_en:I R3_p2c:I VDD:B VSS:B
XR0 R0_c2p R0_c2p_en R0_p2c VDD VSS slice_tap
XR1 R1_c2p R1_c2p_en R1_p2c VDD VSS slice_rail
XR2 R2_c2p R2_c2p_en R2_p2c VDD VSS slice_rail
XR3 R3_A R3_Y R3_c2p_en R3_p2c VDD VSS slice_inv_x2
.ENDS
