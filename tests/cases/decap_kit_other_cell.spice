* another kit decap in place of sg13g2_decap_8
.subckt sg13g2_decap_4 VDD VSS
Cw0 VDD VSS 0.8f
.ends
