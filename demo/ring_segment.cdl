* ring_segment
* Eleven sg13g2_io pads edge to edge, each with its column of slices.
* iovss is joined to vss, because both tap the same substrate and the
* extracted layout holds them as one net, as in the kit's own gallery netlist.
* The pads come from the kit's sg13g2_io.spi. Its sg13g2_io.cdl gives the pads'
* antenna diodes their drawn areas, but writes each rppd as an R element with
* $[res_rppd], which signoff reads as an ideal resistor and refuses.
.INCLUDE cells/slice_inv_x2.cdl
.INCLUDE cells/slice_inv_x4.cdl
.INCLUDE cells/slice_inv_x8.cdl
.INCLUDE cells/slice_nand2_x2.cdl
.INCLUDE cells/slice_nand2_x4.cdl
.INCLUDE cells/slice_oen.cdl
.INCLUDE cells/slice_rxbuf.cdl
.INCLUDE cells/slice_tap.cdl
.INCLUDE cells/slice_rail.cdl
.INCLUDE cells/slice_esd2.cdl
.INCLUDE $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi
.SUBCKT ring_segment inout4ma_c2p inout4ma_c2p_en inout4ma_p2c inout4ma_pad in_c2p in_c2p_en in_p2c
+ in_pad in_pad_p2c analog_pad analog_padres vdd_c2p vdd_c2p_en vdd_p2c
+ vss_c2p vss_c2p_en vss_p2c inout16ma_c2p inout16ma_c2p_en inout16ma_p2c inout16ma_pad
+ inout16ma_2_c2p inout16ma_2_c2p_en inout16ma_2_p2c inout16ma_2_pad inout16ma_3_c2p inout16ma_3_c2p_en inout16ma_3_p2c
+ inout16ma_3_pad inout16ma_4_c2p inout16ma_4_c2p_en inout16ma_4_p2c inout16ma_4_pad inout16ma_5_c2p inout16ma_5_c2p_en
+ inout16ma_5_p2c inout16ma_5_pad inout16ma_6_c2p inout16ma_6_c2p_en inout16ma_6_p2c inout16ma_6_pad iovdd vdd vss
XP0 vss vdd vss iovdd inout4ma_p2c inout4ma_y inout4ma_c2p_en inout4ma_pad sg13g2_IOPadInOut4mA
XS00 inout4ma_c2p inout4ma_y inout4ma_c2p_en inout4ma_p2c vdd vss slice_inv_x4
XS01 inout4ma_c2p inout4ma_c2p_en inout4ma_p2c vdd vss slice_tap
XP1 vss vdd vss iovdd in_pad_p2c in_pad sg13g2_IOPadIn
XS10 in_c2p in_c2p_en in_p2c vdd vss slice_tap
XS11 in_c2p in_c2p_en in_p2c vdd vss slice_rail
XP2 vss vdd vss iovdd analog_pad analog_padres sg13g2_IOPadAnalog
XS20 analog_padres vdd vss slice_esd2
XP3 vss vdd vss iovdd sg13g2_IOPadVdd
XS30 vdd_c2p vdd_c2p_en vdd_p2c vdd vss slice_tap
XP4 vss vdd vss iovdd sg13g2_IOPadVss
XS40 vss_c2p vss_c2p_en vss_p2c vdd vss slice_rail
XP5 vss vdd vss iovdd inout16ma_p2c inout16ma_y inout16ma_c2p_en inout16ma_pad sg13g2_IOPadInOut16mA
XS50 inout16ma_c2p inout16ma_c2p_en inout16ma_y inout16ma_p2c vdd vss slice_nand2_x2
XS51 inout16ma_c2p inout16ma_c2p_en inout16ma_p2c vdd vss slice_tap
XP6 vss vdd vss iovdd inout16ma_2_p2c inout16ma_2_y inout16ma_2_c2p_en inout16ma_2_pad sg13g2_IOPadInOut16mA
XS60 inout16ma_2_c2p inout16ma_2_y inout16ma_2_c2p_en inout16ma_2_p2c vdd vss slice_inv_x2
XS61 inout16ma_2_c2p inout16ma_2_c2p_en inout16ma_2_p2c vdd vss slice_tap
XP7 vss vdd vss iovdd inout16ma_3_p2c inout16ma_3_y inout16ma_3_c2p_en inout16ma_3_pad sg13g2_IOPadInOut16mA
XS70 inout16ma_3_c2p inout16ma_3_y inout16ma_3_c2p_en inout16ma_3_p2c vdd vss slice_inv_x8
XS71 inout16ma_3_c2p inout16ma_3_c2p_en inout16ma_3_p2c vdd vss slice_tap
XP8 vss vdd vss iovdd inout16ma_4_p2c inout16ma_4_y inout16ma_4_c2p_en inout16ma_4_pad sg13g2_IOPadInOut16mA
XS80 inout16ma_4_c2p inout16ma_4_c2p_en inout16ma_4_y inout16ma_4_p2c vdd vss slice_nand2_x4
XS81 inout16ma_4_c2p inout16ma_4_c2p_en inout16ma_4_p2c vdd vss slice_tap
XP9 vss vdd vss iovdd inout16ma_5_p2c inout16ma_5_y inout16ma_5_en inout16ma_5_pad sg13g2_IOPadInOut16mA
XS90 inout16ma_5_c2p inout16ma_5_c2p_en inout16ma_5_y inout16ma_5_en inout16ma_5_p2c vdd vss slice_oen
XS91 inout16ma_5_c2p inout16ma_5_c2p_en inout16ma_5_p2c vdd vss slice_tap
XP10 vss vdd vss iovdd inout16ma_6_pad_p2c inout16ma_6_c2p inout16ma_6_c2p_en inout16ma_6_pad sg13g2_IOPadInOut16mA
XS100 inout16ma_6_pad_p2c inout16ma_6_p2c inout16ma_6_c2p inout16ma_6_c2p_en vdd vss slice_rxbuf
XS101 inout16ma_6_c2p inout16ma_6_c2p_en inout16ma_6_p2c vdd vss slice_tap
.ENDS
