* charge at 242.1875 MHz
.include "parts.spice"
.param coil_q=11 fref_mhz=242.1875
.param tref={1u/fref_mhz}
vref ref 0 pulse(0 1 1n 50p 50p {tref/2} {tref})
.end
