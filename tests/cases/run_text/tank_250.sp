* tank at tt, 250 MHz
.include "parts.spice"
.param coil_q=11 fref_mhz=250
r1 a 0 1k
.param vdd=1.2
.param fref_mhz=250.0
.end
