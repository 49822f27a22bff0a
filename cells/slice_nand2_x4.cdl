* slice_nand2_x4
* Two units of four fingers, two fingers an input in each. The nmos pairs meet
* at the series node n1, which both units share.
.SUBCKT slice_nand2_x4 A B Y p2c VDD VSS
*.PININFO A:I B:I Y:O p2c:I VDD:B VSS:B
MN0 n1 B VSS VSS sg13_lv_nmos m=1 w=0.92u l=0.13u ng=1
MN1 Y A n1 VSS sg13_lv_nmos m=1 w=0.92u l=0.13u ng=1
MN2 Y A n1 VSS sg13_lv_nmos m=1 w=0.92u l=0.13u ng=1
MN3 n1 B VSS VSS sg13_lv_nmos m=1 w=0.92u l=0.13u ng=1
MN4 n1 B VSS VSS sg13_lv_nmos m=1 w=0.92u l=0.13u ng=1
MN5 Y A n1 VSS sg13_lv_nmos m=1 w=0.92u l=0.13u ng=1
MN6 Y A n1 VSS sg13_lv_nmos m=1 w=0.92u l=0.13u ng=1
MN7 n1 B VSS VSS sg13_lv_nmos m=1 w=0.92u l=0.13u ng=1
MP0 Y B VDD VDD sg13_lv_pmos m=1 w=0.9u l=0.13u ng=1
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=0.9u l=0.13u ng=1
MP2 Y A VDD VDD sg13_lv_pmos m=1 w=0.9u l=0.13u ng=1
MP3 Y B VDD VDD sg13_lv_pmos m=1 w=0.9u l=0.13u ng=1
MP4 Y B VDD VDD sg13_lv_pmos m=1 w=0.9u l=0.13u ng=1
MP5 Y A VDD VDD sg13_lv_pmos m=1 w=0.9u l=0.13u ng=1
MP6 Y A VDD VDD sg13_lv_pmos m=1 w=0.9u l=0.13u ng=1
MP7 Y B VDD VDD sg13_lv_pmos m=1 w=0.9u l=0.13u ng=1
.ENDS
