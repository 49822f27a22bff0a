* slice_rail
* Rails, straps, spines and feedthroughs; its taps are wires to LVS.
.SUBCKT slice_rail c2p c2p_en p2c VDD VSS
*.PININFO c2p:I c2p_en:I p2c:I VDD:B VSS:B
.ENDS
