* slice_inv_x2
.SUBCKT slice_inv_x2 A Y c2p_en p2c VDD VSS
*.PININFO A:I Y:O c2p_en:I p2c:I VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.2u l=0.13u ng=1
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=1.2u l=0.13u ng=1
.ENDS
