* ring_dc: the pads' c2p nets of every logic column, and Z of the slice_rxbuf column, with their inputs held at 0 V and at VDD
* Every supply reaches the slices only through the pads' pins. The pads'
* output drivers are enabled (c2p_en high), because with them disabled the
* operating point of the extracted pad does not converge at ss.
* One source drives A of every logic column. B of each NAND2 slice is its
* column's c2p_en, so holding it high opens the NAND2 gate as well. OE of the
* slice_oen column is held high in the same way, so its EN drives the pad's
* c2p_en high. Every inverting output is high at the first point of the sweep
* and low at the second, and Y of slice_oen, which follows A, is the reverse.
* The same source drives c2p of the slice_rxbuf column through its
* feedthroughs, so the level leaves through the pad's driver and returns
* through the pad node, sg13g2_LevelDown and p2c to PAD, and Z follows it.
* A second run forces that pad node through 1 ohm to the level opposite to
* c2p, against the pad's own driver, so that Z must follow the pad node and
* not c2p: a Z joined to the c2p column would pass the first run.
Vdd vdd 0 {vdd}
Vss vss 0 0
Viovdd iovdd 0 3.3
Va a 0 0
Ven en 0 {vdd}
Xdut a en inout_p2c inout_pad in_c2p in_en in_p2c in_pad in_pad_p2c
+ analog_pad analog_padres vdd_c2p vdd_en vdd_p2c
+ vss_c2p vss_en vss_p2c a en inout16_p2c inout16_pad a en inout16_2_p2c inout16_2_pad
+ a en inout16_3_p2c inout16_3_pad a en inout16_4_p2c inout16_4_pad a en inout16_5_p2c inout16_5_pad
+ a en rxbuf_z inout16_6_pad iovdd vdd vss ring_segment

* Give every open pin a DC path, because the feedthroughs of the columns
* without logic touch no device and leave the operating point singular
Rp1 inout_p2c 0 1G
Rp2 inout_pad 0 1G
Rp3 in_c2p 0 1G
Rp4 in_en 0 1G
Rp5 in_p2c 0 1G
Rp6 in_pad 0 1G
Rp7 in_pad_p2c 0 1G
Rp8 analog_pad 0 1G
Rp9 analog_padres 0 1G
Rp10 vdd_c2p 0 1G
Rp11 vdd_en 0 1G
Rp12 vdd_p2c 0 1G
Rp13 vss_c2p 0 1G
Rp14 vss_en 0 1G
Rp15 vss_p2c 0 1G
Rp16 inout16_p2c 0 1G
Rp17 inout16_pad 0 1G
Rp18 inout16_2_p2c 0 1G
Rp19 inout16_2_pad 0 1G
Rp20 inout16_3_p2c 0 1G
Rp21 inout16_3_pad 0 1G
Rp22 inout16_4_p2c 0 1G
Rp23 inout16_4_pad 0 1G
Rp24 inout16_5_p2c 0 1G
Rp25 inout16_5_pad 0 1G
Rp26 rxbuf_z 0 1G
Rp27 inout16_6_pad 0 1G
Bforce padforce 0 V = 3.3 * (1 - V(a) / {vdd})
Rforce inout16_6_pad padforce 1G
.dc Va 0 {vdd} {vdd}

* The y_ pair is the slice_inv_x4 column, under the names that the rows
* data_high and data_low read. Every other pair is named after its column's
* logic slice, and nand2_ is the slice_nand2_x2 column. The oen_en_ pair is
* the slice_oen column's EN at both points, printed for reading only.
* The rxbuf_ pair is Z of the slice_rxbuf column, which is high at the
* second point; it has rows of its own. The rxbuf_forced_ pair is Z in the
* second run, high at the first point, and the post script takes it among
* the columns; the rxbuf_forced_pad_ values are the forced pad node.
* The post script ring_dc_post.py prints the least high and the greatest low
* fraction over the pairs that it is given, and fails when one is missing. The
* picking is done in Python rather than in ngspice, so that it has unit tests.
* A probe of a net that the extracted segment lacks is an ngspice error, which
* voids the run.
.control
run
let y_high_frac = abs(v(xdut.inout4ma_y)[0] / v(vdd)[0])
let y_low_frac = abs(v(xdut.inout4ma_y)[1] / v(vdd)[1])
let nand2_high_frac = abs(v(xdut.inout16ma_y)[0] / v(vdd)[0])
let nand2_low_frac = abs(v(xdut.inout16ma_y)[1] / v(vdd)[1])
let inv_x2_high_frac = abs(v(xdut.inout16ma_2_y)[0] / v(vdd)[0])
let inv_x2_low_frac = abs(v(xdut.inout16ma_2_y)[1] / v(vdd)[1])
let inv_x8_high_frac = abs(v(xdut.inout16ma_3_y)[0] / v(vdd)[0])
let inv_x8_low_frac = abs(v(xdut.inout16ma_3_y)[1] / v(vdd)[1])
let nand2_x4_high_frac = abs(v(xdut.inout16ma_4_y)[0] / v(vdd)[0])
let nand2_x4_low_frac = abs(v(xdut.inout16ma_4_y)[1] / v(vdd)[1])
let oen_high_frac = abs(v(xdut.inout16ma_5_y)[1] / v(vdd)[1])
let oen_low_frac = abs(v(xdut.inout16ma_5_y)[0] / v(vdd)[0])
let oen_en_frac_0 = abs(v(xdut.inout16ma_5_en)[0] / v(vdd)[0])
let oen_en_frac_1 = abs(v(xdut.inout16ma_5_en)[1] / v(vdd)[1])
let rxbuf_high_frac = abs(v(rxbuf_z)[1] / v(vdd)[1])
let rxbuf_low_frac = abs(v(rxbuf_z)[0] / v(vdd)[0])
print y_high_frac y_low_frac nand2_high_frac nand2_low_frac
print inv_x2_high_frac inv_x2_low_frac inv_x8_high_frac inv_x8_low_frac
print nand2_x4_high_frac nand2_x4_low_frac oen_high_frac oen_low_frac
print oen_en_frac_0 oen_en_frac_1
print rxbuf_high_frac rxbuf_low_frac

* Force the rxbuf column's pad node opposite to c2p
alter Rforce = 1
run
let rxbuf_forced_high_frac = abs(v(rxbuf_z)[0] / v(vdd)[0])
let rxbuf_forced_low_frac = abs(v(rxbuf_z)[1] / v(vdd)[1])
let rxbuf_forced_pad_0 = v(inout16_6_pad)[0]
let rxbuf_forced_pad_1 = v(inout16_6_pad)[1]
print rxbuf_forced_high_frac rxbuf_forced_low_frac rxbuf_forced_pad_0 rxbuf_forced_pad_1
.endc
.end
