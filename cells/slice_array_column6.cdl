* slice_array_column6: written by driverslice.array from the pair sequence, not from the layout
.SUBCKT slice_array_column6 C0_A C0_EN C0_OE C0_Y C0_p2c C1_A C1_OE C2_Z C3_A C3_OE C5_A C5_OE C7_Z C8_Z C10_Z VDD VSS
*.PININFO C0_A:O C0_EN:O C0_OE:O C0_Y:O C0_p2c:I C1_A:O C1_OE:O C2_Z:O C3_A:O C3_OE:O C5_A:I C5_OE:I C7_Z:O C8_Z:O C10_Z:O VDD:B VSS:B
XC0 C0_A C0_OE C0_Y C0_EN C0_p2c VDD VSS slice_oen
XC1 C1_A C1_OE C0_A C0_OE C0_p2c VDD VSS slice_oen
XC2 C0_p2c C2_Z C1_A C1_OE VDD VSS slice_rxbuf
XC3 C3_A C3_OE C1_A C1_OE C2_Z VDD VSS slice_oen
XC4 C3_A C3_OE C2_Z VDD VSS slice_tap
XC5 C5_A C5_OE C3_A C3_OE C2_Z VDD VSS slice_oen
XC6 C5_A C5_OE C2_Z VDD VSS slice_rail
XC7 C2_Z C7_Z C5_A C5_OE VDD VSS slice_rxbuf
XC8 C7_Z C8_Z C5_A C5_OE VDD VSS slice_rxbuf
XC9 C5_A C5_OE C8_Z VDD VSS slice_tap
XC10 C8_Z C10_Z C5_A C5_OE VDD VSS slice_rxbuf
XC11 C5_A C5_OE C10_Z VDD VSS slice_rail
XC12 C5_A C5_OE C10_Z VDD VSS slice_tap
XC13 C5_A C5_OE C10_Z VDD VSS slice_tap
.ENDS
