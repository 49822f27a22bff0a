* slice_tap
* Taps only: ntap1 and ptap1 are wires to LVS, so the cell holds no device.
.SUBCKT slice_tap c2p c2p_en p2c VDD VSS
*.PININFO c2p:I c2p_en:I p2c:I VDD:B VSS:B
.ENDS
