* wrong ports
.SUBCKT slice_rail c2p c2p_en p2c VDD VSS extra
*.PININFO c2p:I c2p_en:I p2c:I VDD:B VSS:B extra:I
.ENDS
