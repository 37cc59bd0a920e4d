* Differential coil, pi model
.subckt coil outp outn vss
* The core's own capacitance sets the tank, so 0.905 nH puts the band's middle at 7.9 GHz.
.param l_coil=0.905n
.param r_series={6.283185*8e9*l_coil/coil_q}

* winding
l_outp outp tap_p {l_coil/2}
r_outp tap_p centre {r_series/2}
r_outn centre tap_n {r_series/2}
l_outn tap_n outn {l_coil/2}

* The substrate branch is kept at low loss so that Q at 8 GHz follows coil_q within 1%.
c_oxide_p outp sub_p 15f
r_sub_p sub_p vss 50
c_oxide_n outn sub_n 15f
r_sub_n sub_n vss 50
.ends coil
