* sg13g2_decap_8 with its ports in the other order
.subckt sg13g2_decap_8 VSS VDD
Cw0 VDD VSS 1.6f
.ends
