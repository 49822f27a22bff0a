* dc_tap: supply leakage of slice_tap
Vdd vdd 0 {vdd}
Vss vss 0 0
Vc2p c2p 0 0
Ven c2p_en 0 0
Vp2c p2c 0 0
Xdut c2p c2p_en p2c vdd vss slice_tap

* NWell to substrate junction
* Magic extracts no well diode, so it is added here. dsub_2kv_mod is the kit's model of an
* NWell over the substrate, which the kit sizes (in diodevdd_2kv) by the merged NWell area
* and perimeter in um2 and um. The NWell of slice_tap covers its ntap row alone (79.38 by
* 0.78 um), and make check-well holds these figures to the built GDS.
Dwell vss vdd dsub_2kv_mod area=61.9164 pj=160.32

* Lower gmin, because ngspice puts 1 pS across every junction, which at tt
* would pass 155 times the junction's own reverse current
.option gmin=1e-18

.control
op
let leakage_na = abs(i(Vdd)) * 1e9
print leakage_na
.endc
.end
