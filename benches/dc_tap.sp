* dc_tap: supply leakage of slice_tap
Vdd vdd 0 {vdd}
Vss vss 0 0
Vc2p c2p 0 0
Ven c2p_en 0 0
Vp2c p2c 0 0
Xdut c2p c2p_en p2c vdd vss slice_tap

.control
op
let leakage_na = abs(i(Vdd)) * 1e9
print leakage_na
.endc
.end
