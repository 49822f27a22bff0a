* slice_esd2
* Grounded-gate nmos and dantenna from the analog pad's padres to VSS.
.SUBCKT slice_esd2 padres VDD VSS
*.PININFO padres:B VDD:B VSS:B
MN0 padres VSS VSS VSS sg13_lv_nmos m=1 w=0.92u l=0.13u ng=1
MN1 padres VSS VSS VSS sg13_lv_nmos m=1 w=0.92u l=0.13u ng=1
MN2 padres VSS VSS VSS sg13_lv_nmos m=1 w=0.92u l=0.13u ng=1
MN3 padres VSS VSS VSS sg13_lv_nmos m=1 w=0.92u l=0.13u ng=1
MN4 padres VSS VSS VSS sg13_lv_nmos m=1 w=0.92u l=0.13u ng=1
MN5 padres VSS VSS VSS sg13_lv_nmos m=1 w=0.92u l=0.13u ng=1
MN6 padres VSS VSS VSS sg13_lv_nmos m=1 w=0.92u l=0.13u ng=1
MN7 padres VSS VSS VSS sg13_lv_nmos m=1 w=0.92u l=0.13u ng=1
MN8 padres VSS VSS VSS sg13_lv_nmos m=1 w=0.92u l=0.13u ng=1
MN9 padres VSS VSS VSS sg13_lv_nmos m=1 w=0.92u l=0.13u ng=1
MN10 padres VSS VSS VSS sg13_lv_nmos m=1 w=0.92u l=0.13u ng=1
MN11 padres VSS VSS VSS sg13_lv_nmos m=1 w=0.92u l=0.13u ng=1
MN12 padres VSS VSS VSS sg13_lv_nmos m=1 w=0.92u l=0.13u ng=1
MN13 padres VSS VSS VSS sg13_lv_nmos m=1 w=0.92u l=0.13u ng=1
MN14 padres VSS VSS VSS sg13_lv_nmos m=1 w=0.92u l=0.13u ng=1
MN15 padres VSS VSS VSS sg13_lv_nmos m=1 w=0.92u l=0.13u ng=1
MN16 padres VSS VSS VSS sg13_lv_nmos m=1 w=0.92u l=0.13u ng=1
MN17 padres VSS VSS VSS sg13_lv_nmos m=1 w=0.92u l=0.13u ng=1
MN18 padres VSS VSS VSS sg13_lv_nmos m=1 w=0.92u l=0.13u ng=1
MN19 padres VSS VSS VSS sg13_lv_nmos m=1 w=0.92u l=0.13u ng=1
XD0 VSS padres dantenna w=4u l=1.04u
.ENDS
