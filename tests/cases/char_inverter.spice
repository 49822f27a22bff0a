* Inverter with the ports of slice_inv_x4, written by hand with half its pull-up
.subckt slice_inv_x4 A Y c2p_en p2c VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN2 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN3 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
CA A VSS 1f
Cenable c2p_en VSS 0.5f
Cfeed p2c VSS 0.5f
.ends
