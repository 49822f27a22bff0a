* Inverter check deck for leakage, with A low and high
.lib cornerMOSlv.lib mos_tt
.temp 25
.include char_inverter.spice

xinv a y en feed vdd vss slice_inv_x4
vvdd vdd 0 1.2
vvss vss 0 0
ven en 0 0
vfeed feed 0 0
va a 0 0
.dc va 0 1.2 1.2

.meas dc low_power find par('-1.2 * i(vvdd)') at=0
.meas dc high_power find par('-1.2 * i(vvdd) - 1.2 * i(va)') at=1.2
.end
