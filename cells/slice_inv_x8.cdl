* slice_inv_x8
.SUBCKT slice_inv_x8 A Y c2p_en p2c VDD VSS
*.PININFO A:I Y:O c2p_en:I p2c:I VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MN2 Y A VSS VSS sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MN3 Y A VSS VSS sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MN4 Y A VSS VSS sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MN5 Y A VSS VSS sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MN6 Y A VSS VSS sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MN7 Y A VSS VSS sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP2 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP3 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP4 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP5 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP6 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP7 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
