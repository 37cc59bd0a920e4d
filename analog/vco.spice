* LC oscillator: core, coil, varactor and bank
.subckt vco outp outn vctrl band0 band1 band2 band3 band4 ib vdd vss
xcore outp outn ib vdd vss vco_core
xcoil outp outn vss coil
xvaractor outp outn vctrl vdd vss varactor
xbank outp outn band0 band1 band2 band3 band4 vdd vss bank

cw_outp outp vss 8f $ wire
cw_outn outn vss 8f $ wire
cw_tap_outp outp vss 8f $ wire, tank to outbuf and cmldiv2
cw_tap_outn outn vss 8f $ wire, tank to outbuf and cmldiv2
.ends vco
