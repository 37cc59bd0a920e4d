* Feedback divider by 32: cmldiv2, cml2cmos, tspc_div2, tspc_div8
.subckt fbdiv inp inn fb ib vdd vss
xcml inp inn c2p c2n ib vdd vss cmldiv2
xconv c2p c2n c2 vdd vss cml2cmos
xdiv2 c2 c4 vdd vss tspc_div2
xdiv8 c4 fb vdd vss tspc_div8

* wire
cw_c2p c2p vss 4f
cw_c2n c2n vss 4f
cw_c2 c2 vss 3f
cw_c4 c4 vss 4f
.ends fbdiv
