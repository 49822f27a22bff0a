* slice_array_column10: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_column10 C0_A C0_EN C0_OE C0_Y C0_p2c C1_A C1_OE C2_Z C3_Z C4_A VDD VSS
*.PININFO C0_A:O C0_EN:O C0_OE:O C0_Y:O C0_p2c:I C1_A:O C1_OE:I C2_Z:O C3_Z:O C4_A:I VDD:B VSS:B
XC0 C0_A C0_OE C0_Y C0_EN C0_p2c VDD VSS slice_oen
XC1 C1_A C1_OE C0_A C0_OE C0_p2c VDD VSS slice_oen
XC2 C0_p2c C2_Z C1_A C1_OE VDD VSS slice_rxbuf
XC3 C2_Z C3_Z C1_A C1_OE VDD VSS slice_rxbuf
XC4 C4_A C1_A C1_OE C3_Z VDD VSS slice_inv_x2
.ENDS
