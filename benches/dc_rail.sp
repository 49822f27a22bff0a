* dc_rail: supply leakage of slice_rail
Vdd vdd 0 {vdd}
Vss vss 0 0
Vc2p c2p 0 0
Ven c2p_en 0 0
Vp2c p2c 0 0
Xdut c2p c2p_en p2c vdd vss slice_rail

* NWell to substrate junction
* Magic extracts no well diode, so it is added here. dsub_2kv_mod is the kit's model of an
* NWell over the substrate, which the kit sizes (in diodevdd_2kv) by the merged NWell area
* and perimeter in um2 and um. The NWell of slice_rail is the least around a single-contact
* ntap that Act.d allows (0.85 by 0.81 um), and make check-well holds these figures to the
* built GDS.
Dwell vss vdd dsub_2kv_mod area=0.6885 pj=3.32

* Lower gmin, because ngspice puts 1 pS across every junction, which at tt
* would pass 14,000 times the junction's own reverse current. The 1e-18 S
* that is left still adds 1.4% at tt.
.option gmin=1e-18

.control
op
let leakage_na = abs(i(Vdd)) * 1e9
print leakage_na
.endc
.end
