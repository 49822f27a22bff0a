* Pad load case of p2c: 2 fF to vss, 1.5 fF to vdd and 0.5 fF to c2p on p2c, 3 fF of devices
* The driver of 250 ohm follows the pad pin. The 3 fF of devices hangs on p2c
* through a source of 0 V, so that it lies on another net. No run can see
* the 7 fF on p2c_drive, since an ideal source holds that net.
.subckt pad_load_p2c_case vss vdd iovss iovdd p2c c2p c2p_en pad
Bdrive p2c_drive 0 V = v(pad) > 1.65 ? v(vdd) : 0
Rdrive p2c_drive p2c 250
Vdevice p2c device 0
Cdevice device vss 3f
Cw0 p2c vss 2f
Cw1 vdd p2c 1.5f
Cw2 p2c c2p 0.5f
Cw3 p2c_drive vss 7f
Cw4 c2p c2p_en 9f
.ends pad_load_p2c_case
