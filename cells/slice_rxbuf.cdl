* slice_rxbuf
* Two inverters: PAD to npad to Z.
.SUBCKT slice_rxbuf PAD Z c2p c2p_en VDD VSS
*.PININFO PAD:I Z:O c2p:I c2p_en:I VDD:B VSS:B
MN0 npad PAD VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MN1 npad PAD VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MP0 npad PAD VDD VDD sg13_lv_pmos m=1 w=1.2u l=0.13u ng=1
MP1 npad PAD VDD VDD sg13_lv_pmos m=1 w=1.2u l=0.13u ng=1
MN2 Z npad VSS VSS sg13_lv_nmos m=1 w=0.92u l=0.13u ng=1
MN3 Z npad VSS VSS sg13_lv_nmos m=1 w=0.92u l=0.13u ng=1
MN4 Z npad VSS VSS sg13_lv_nmos m=1 w=0.92u l=0.13u ng=1
MN5 Z npad VSS VSS sg13_lv_nmos m=1 w=0.92u l=0.13u ng=1
MP2 Z npad VDD VDD sg13_lv_pmos m=1 w=1.18u l=0.13u ng=1
MP3 Z npad VDD VDD sg13_lv_pmos m=1 w=1.18u l=0.13u ng=1
MP4 Z npad VDD VDD sg13_lv_pmos m=1 w=1.18u l=0.13u ng=1
MP5 Z npad VDD VDD sg13_lv_pmos m=1 w=1.18u l=0.13u ng=1
.ENDS
