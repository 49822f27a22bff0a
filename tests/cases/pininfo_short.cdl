* broken
.SUBCKT slice_rail c2p c2p_en p2c VDD VSS
*.PININFO c2p:I VDD:B VSS:B
.ENDS
