* pad_row
* The pads of ring_segment edge to edge without slices, so that the kit's
* own DRC markers and LVS gaps of the bare pads are measured in the same run.
* iovss is joined to vss for the same reason as in ring_segment.
* The pads come from the kit's sg13g2_io.spi for the reason given in ring_segment.
.INCLUDE $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi
.SUBCKT pad_row inout4ma_pad in_pad in_pad_p2c analog_pad analog_padres inout16ma_pad inout16ma_2_pad
+ inout16ma_3_pad inout16ma_4_pad inout16ma_5_pad inout16ma_6_pad iovdd vdd vss
XP0 vss vdd vss iovdd inout4ma_p2c inout4ma_c2p inout4ma_c2p_en inout4ma_pad sg13g2_IOPadInOut4mA
XP1 vss vdd vss iovdd in_pad_p2c in_pad sg13g2_IOPadIn
XP2 vss vdd vss iovdd analog_pad analog_padres sg13g2_IOPadAnalog
XP3 vss vdd vss iovdd sg13g2_IOPadVdd
XP4 vss vdd vss iovdd sg13g2_IOPadVss
XP5 vss vdd vss iovdd inout16ma_p2c inout16ma_c2p inout16ma_c2p_en inout16ma_pad sg13g2_IOPadInOut16mA
XP6 vss vdd vss iovdd inout16ma_2_p2c inout16ma_2_c2p inout16ma_2_c2p_en inout16ma_2_pad sg13g2_IOPadInOut16mA
XP7 vss vdd vss iovdd inout16ma_3_p2c inout16ma_3_c2p inout16ma_3_c2p_en inout16ma_3_pad sg13g2_IOPadInOut16mA
XP8 vss vdd vss iovdd inout16ma_4_p2c inout16ma_4_c2p inout16ma_4_c2p_en inout16ma_4_pad sg13g2_IOPadInOut16mA
XP9 vss vdd vss iovdd inout16ma_5_p2c inout16ma_5_c2p inout16ma_5_c2p_en inout16ma_5_pad sg13g2_IOPadInOut16mA
XP10 vss vdd vss iovdd inout16ma_6_p2c inout16ma_6_c2p inout16ma_6_c2p_en inout16ma_6_pad sg13g2_IOPadInOut16mA
.ENDS
