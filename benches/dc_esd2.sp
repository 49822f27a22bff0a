* dc_esd2: leakage and clamp current of slice_esd2
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpad padres 0 1.2
Xdut padres vdd vss slice_esd2

* Lower gmin, because ngspice puts 1 pS across each of the dantenna's three
* junctions, which at 1.2 V would add 3.6 pA, about 3% of the leakage at ff
.option gmin=1e-18

* Leakage into padres at 1.2 V, then the current that the cell returns with
* padres 0.8 V below VSS, both signed so that a reversed sense reads negative
.control
op
let leakage_na = -i(Vpad) * 1e9
print leakage_na
alter Vpad dc=-0.8
op
let clamp_ma = i(Vpad) * 1e3
print clamp_ma
.endc
.end
