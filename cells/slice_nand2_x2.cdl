* slice_nand2_x2
* Two fingers an input. The nmos pairs meet at the series node n1.
.SUBCKT slice_nand2_x2 A B Y p2c VDD VSS
*.PININFO A:I B:I Y:O p2c:I VDD:B VSS:B
MN0 n1 B VSS VSS sg13_lv_nmos m=1 w=0.92u l=0.13u ng=1
MN1 Y A n1 VSS sg13_lv_nmos m=1 w=0.92u l=0.13u ng=1
MN2 Y A n1 VSS sg13_lv_nmos m=1 w=0.92u l=0.13u ng=1
MN3 n1 B VSS VSS sg13_lv_nmos m=1 w=0.92u l=0.13u ng=1
MP0 Y B VDD VDD sg13_lv_pmos m=1 w=0.9u l=0.13u ng=1
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=0.9u l=0.13u ng=1
MP2 Y A VDD VDD sg13_lv_pmos m=1 w=0.9u l=0.13u ng=1
MP3 Y B VDD VDD sg13_lv_pmos m=1 w=0.9u l=0.13u ng=1
.ENDS
