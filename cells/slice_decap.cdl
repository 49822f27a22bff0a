* slice_decap
* nmos gates on VDD and pmos gates on VSS, in two rows of 22 fingers each.
.SUBCKT slice_decap c2p c2p_en p2c VDD VSS
*.PININFO c2p:I c2p_en:I p2c:I VDD:B VSS:B
MN0 VSS VDD VSS VSS sg13_lv_nmos m=1 w=0.6u l=3u ng=1
MN1 VSS VDD VSS VSS sg13_lv_nmos m=1 w=0.6u l=3u ng=1
MN2 VSS VDD VSS VSS sg13_lv_nmos m=1 w=0.6u l=3u ng=1
MN3 VSS VDD VSS VSS sg13_lv_nmos m=1 w=0.6u l=3u ng=1
MN4 VSS VDD VSS VSS sg13_lv_nmos m=1 w=0.6u l=3u ng=1
MN5 VSS VDD VSS VSS sg13_lv_nmos m=1 w=0.6u l=3u ng=1
MN6 VSS VDD VSS VSS sg13_lv_nmos m=1 w=0.6u l=3u ng=1
MN7 VSS VDD VSS VSS sg13_lv_nmos m=1 w=0.6u l=3u ng=1
MN8 VSS VDD VSS VSS sg13_lv_nmos m=1 w=0.6u l=3u ng=1
MN9 VSS VDD VSS VSS sg13_lv_nmos m=1 w=0.6u l=3u ng=1
MN10 VSS VDD VSS VSS sg13_lv_nmos m=1 w=0.6u l=3u ng=1
MN11 VSS VDD VSS VSS sg13_lv_nmos m=1 w=0.6u l=3u ng=1
MN12 VSS VDD VSS VSS sg13_lv_nmos m=1 w=0.6u l=3u ng=1
MN13 VSS VDD VSS VSS sg13_lv_nmos m=1 w=0.6u l=3u ng=1
MN14 VSS VDD VSS VSS sg13_lv_nmos m=1 w=0.6u l=3u ng=1
MN15 VSS VDD VSS VSS sg13_lv_nmos m=1 w=0.6u l=3u ng=1
MN16 VSS VDD VSS VSS sg13_lv_nmos m=1 w=0.6u l=3u ng=1
MN17 VSS VDD VSS VSS sg13_lv_nmos m=1 w=0.6u l=3u ng=1
MN18 VSS VDD VSS VSS sg13_lv_nmos m=1 w=0.6u l=3u ng=1
MN19 VSS VDD VSS VSS sg13_lv_nmos m=1 w=0.6u l=3u ng=1
MN20 VSS VDD VSS VSS sg13_lv_nmos m=1 w=0.6u l=3u ng=1
MN21 VSS VDD VSS VSS sg13_lv_nmos m=1 w=0.6u l=3u ng=1
MP0 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.75u l=3u ng=1
MP1 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.75u l=3u ng=1
MP2 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.75u l=3u ng=1
MP3 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.75u l=3u ng=1
MP4 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.75u l=3u ng=1
MP5 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.75u l=3u ng=1
MP6 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.75u l=3u ng=1
MP7 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.75u l=3u ng=1
MP8 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.75u l=3u ng=1
MP9 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.75u l=3u ng=1
MP10 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.75u l=3u ng=1
MP11 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.75u l=3u ng=1
MP12 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.75u l=3u ng=1
MP13 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.75u l=3u ng=1
MP14 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.75u l=3u ng=1
MP15 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.75u l=3u ng=1
MP16 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.75u l=3u ng=1
MP17 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.75u l=3u ng=1
MP18 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.75u l=3u ng=1
MP19 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.75u l=3u ng=1
MP20 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.75u l=3u ng=1
MP21 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.75u l=3u ng=1
.ENDS
