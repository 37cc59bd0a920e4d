* a coil with a lower Q
.include "parts.spice"
.param coil_q=10 fref_mhz=250
r1 a 0 1k
.param vdd=1.2
.param fref_mhz=250.0
.end
