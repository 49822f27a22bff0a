* slice_oen
* Two inverters a path: A to na to Y, and OE to noe to EN.
.SUBCKT slice_oen A OE Y EN p2c VDD VSS
*.PININFO A:I OE:I Y:O EN:O p2c:I VDD:B VSS:B
MN0 na A VSS VSS sg13_lv_nmos m=1 w=0.92u l=0.13u ng=1
MP0 na A VDD VDD sg13_lv_pmos m=1 w=1.5u l=0.13u ng=1
MN1 Y na VSS VSS sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MN2 Y na VSS VSS sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MN3 Y na VSS VSS sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MN4 Y na VSS VSS sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MP1 Y na VDD VDD sg13_lv_pmos m=1 w=1.18u l=0.13u ng=1
MP2 Y na VDD VDD sg13_lv_pmos m=1 w=1.18u l=0.13u ng=1
MP3 Y na VDD VDD sg13_lv_pmos m=1 w=1.18u l=0.13u ng=1
MP4 Y na VDD VDD sg13_lv_pmos m=1 w=1.18u l=0.13u ng=1
MN5 noe OE VSS VSS sg13_lv_nmos m=1 w=0.92u l=0.13u ng=1
MP5 noe OE VDD VDD sg13_lv_pmos m=1 w=1.5u l=0.13u ng=1
MN6 EN noe VSS VSS sg13_lv_nmos m=1 w=0.82u l=0.13u ng=1
MN7 EN noe VSS VSS sg13_lv_nmos m=1 w=0.82u l=0.13u ng=1
MN8 EN noe VSS VSS sg13_lv_nmos m=1 w=0.82u l=0.13u ng=1
MN9 EN noe VSS VSS sg13_lv_nmos m=1 w=0.82u l=0.13u ng=1
MP6 EN noe VDD VDD sg13_lv_pmos m=1 w=1.16u l=0.13u ng=1
MP7 EN noe VDD VDD sg13_lv_pmos m=1 w=1.16u l=0.13u ng=1
MP8 EN noe VDD VDD sg13_lv_pmos m=1 w=1.16u l=0.13u ng=1
MP9 EN noe VDD VDD sg13_lv_pmos m=1 w=1.16u l=0.13u ng=1
.ENDS
