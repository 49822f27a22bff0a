* Protection without the LevelDown
.subckt sg13g2_GuardRing_P576W948HFF conn

.ends sg13g2_GuardRing_P576W948HFF

.subckt sg13g2_SecondaryProtection iovdd iovss pad core
XR pad core sub! rppd l=2.0um w=1.0um
Xguard1 iovss sg13g2_GuardRing_P576W948HFF
XDN iovss core dantenna l=3.1um w=0.64um
XDP core iovdd dpantenna l=0.64um w=4.98um
.ends sg13g2_SecondaryProtection
