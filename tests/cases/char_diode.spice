* a grounded-gate nmos and a dantenna, written for the characteriser's diode tests
.subckt clamp_case padres VDD VSS
X0 padres VSS VSS VSS sg13_lv_nmos w=0.92u l=0.13u
X6 VSS padres dantenna l=1.04u w=4u
.ends clamp_case
