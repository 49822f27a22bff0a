* Pad load case: 20 fF on core, 35 fF on en and 5 fF between them
.subckt pad_load_case vdd vss core en
Ccore core vss 20f
Cen en vss 35f
Cboth core en 5f
.ends pad_load_case
