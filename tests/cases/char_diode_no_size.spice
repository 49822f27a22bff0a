* a dantenna without its sizes, written for the characteriser's diode tests
.subckt clamp_case padres VDD VSS
X6 VSS padres dantenna
.ends clamp_case
