* Inverter check deck at transition 0.1 ns and load 30 fF
.lib cornerMOSlv.lib mos_tt
.temp 25
.include char_inverter.spice

xinv a y en feed vdd vss slice_inv_x4
vvdd vdd 0 1.2
vvss vss 0 0
ven en 0 0
vfeed feed 0 0
cload y 0 30f

* A 0.1 ns slew from 20 to 80% is a 0.16667 ns ramp
va a 0 pwl(0 0 1n 0 1.16667n 1.2 6n 1.2 6.16667n 0)
.tran 1p 11n

.meas tran fall_delay trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
.meas tran rise_delay trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
.meas tran fall_slew trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1
.meas tran rise_slew trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1

* Output fall from 0.5 to 5.5 ns, rise from 5.5 to 10.5 ns
.meas tran fall_start find v(y) at=0.5n
.meas tran fall_end find v(y) at=5.5n
.meas tran fall_vdd integ i(vvdd) from=0.5n to=5.5n
.meas tran fall_vdd_current avg i(vvdd) from=4.5n to=5.5n
.meas tran fall_vss integ i(vvss) from=0.5n to=5.5n
.meas tran fall_vss_current avg i(vvss) from=4.5n to=5.5n
.meas tran fall_en integ i(ven) from=0.5n to=5.5n
.meas tran fall_en_current avg i(ven) from=4.5n to=5.5n
.meas tran fall_feed integ i(vfeed) from=0.5n to=5.5n
.meas tran fall_feed_current avg i(vfeed) from=4.5n to=5.5n
.meas tran rise_start find v(y) at=5.5n
.meas tran rise_end find v(y) at=10.5n
.meas tran rise_vdd integ i(vvdd) from=5.5n to=10.5n
.meas tran rise_vdd_current avg i(vvdd) from=9.5n to=10.5n
.meas tran rise_vss integ i(vvss) from=5.5n to=10.5n
.meas tran rise_vss_current avg i(vvss) from=9.5n to=10.5n
.meas tran rise_en integ i(ven) from=5.5n to=10.5n
.meas tran rise_en_current avg i(ven) from=9.5n to=10.5n
.meas tran rise_feed integ i(vfeed) from=5.5n to=10.5n
.meas tran rise_feed_current avg i(vfeed) from=9.5n to=10.5n
.end
