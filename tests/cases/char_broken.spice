* Inverter with the ports of slice_inv_x4 and a device model that the kit lacks
.subckt slice_inv_x4 A Y c2p_en p2c VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos_missing w=0.74u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
