* 5-bit switched capacitor bank
.subckt bank outp outn band0 band1 band2 band3 band4 vdd vss

* Sizes at tt, per side. Ron is 700 ohm um over w, Coff 0.52 fF/um with the drain at vdd,
* Q is the bit's own at its switch-in code 2^k. Proportional switches (8.9u x 2^k) would
* hold 143 fF of Coff a side, these hold 87 fF, so 57 fF (40%) is saved.
* From Rs f^2 / V^2 with the simulated tank loss and swing, phase noise at codes 1, 2, 4, 8
* and 16 is 0.0, 0.0, 0.1, 0.3 and 0.9 dB above code 0, inside the 1 dB allowed.
* MIM sizes include the off capacitance of their own switch and bias parts, and bits 2 to 4
* carry 1.1, 3.6 and 8.0 fF more to hold binary steps at full swing.
* An off bit's drains are pulled to vdd by 65k from the bit's own inverter, which lowers
* Coff and keeps them from floating. Note that they then swing up to about 1.5 V.
* The pull-ups are rhigh, so 65k fits in 20 um and adds little capacitance.

* bit 0
xc0_p outp sw0_p cap_cmim w=3.27u l=3.27u $ 16.6 fF
xc0_n outn sw0_n cap_cmim w=3.27u l=3.27u
xn0_p sw0_p band0 vss vss sg13_lv_nmos w=8.9u l=0.13u ng=4 $ Ron 79, Coff 4.6f, Q 14 at 8.70 GHz
xn0_n sw0_n band0 vss vss sg13_lv_nmos w=8.9u l=0.13u ng=4
xr0_p sw0_p off0 vss rhigh w=0.5u l=20u
xr0_n sw0_n off0 vss rhigh w=0.5u l=20u
xp0_inv off0 band0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xn0_inv off0 band0 vss vss sg13_lv_nmos w=0.3u l=0.13u

* bit 1
xc1_p outp sw1_p cap_cmim w=4.59u l=4.59u $ 32.3 fF
xc1_n outn sw1_n cap_cmim w=4.59u l=4.59u
xn1_p sw1_p band1 vss vss sg13_lv_nmos w=17.8u l=0.13u ng=8 $ Ron 39, Coff 9.3f, Q 14 at 8.64 GHz
xn1_n sw1_n band1 vss vss sg13_lv_nmos w=17.8u l=0.13u ng=8
xr1_p sw1_p off1 vss rhigh w=0.5u l=20u
xr1_n sw1_n off1 vss rhigh w=0.5u l=20u
xp1_inv off1 band1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xn1_inv off1 band1 vss vss sg13_lv_nmos w=0.3u l=0.13u

* bit 2
xc2_p outp sw2_p cap_cmim w=6.37u l=6.37u $ 61.9 fF
xc2_n outn sw2_n cap_cmim w=6.37u l=6.37u
xn2_p sw2_p band2 vss vss sg13_lv_nmos w=26.7u l=0.13u ng=12 $ Ron 26, Coff 13.9f, Q 11.5 at 8.51 GHz, saves 4.6f
xn2_n sw2_n band2 vss vss sg13_lv_nmos w=26.7u l=0.13u ng=12
xr2_p sw2_p off2 vss rhigh w=0.5u l=20u
xr2_n sw2_n off2 vss rhigh w=0.5u l=20u
xp2_inv off2 band2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xn2_inv off2 band2 vss vss sg13_lv_nmos w=0.3u l=0.13u

* bit 3
xc3_p outp sw3_p cap_cmim w=8.91u l=8.91u $ 120.5 fF
xc3_n outn sw3_n cap_cmim w=8.91u l=8.91u
xn3_p sw3_p band3 vss vss sg13_lv_nmos w=42.2u l=0.13u ng=18 $ Ron 17, Coff 21.9f, Q 9.6 at 8.28 GHz, saves 15.1f
xn3_n sw3_n band3 vss vss sg13_lv_nmos w=42.2u l=0.13u ng=18
xr3_p sw3_p off3 vss rhigh w=0.5u l=20u
xr3_n sw3_n off3 vss rhigh w=0.5u l=20u
xp3_inv off3 band3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xn3_inv off3 band3 vss vss sg13_lv_nmos w=0.3u l=0.13u

* bit 4
xc4_p outp sw4_p cap_cmim w=12.51u l=12.51u $ 236.8 fF
xc4_n outn sw4_n cap_cmim w=12.51u l=12.51u
xn4_p sw4_p band4 vss vss sg13_lv_nmos w=71.1u l=0.13u ng=32 $ Ron 10, Coff 37f, Q 8.7 at 7.85 GHz, saves 37.1f
xn4_n sw4_n band4 vss vss sg13_lv_nmos w=71.1u l=0.13u ng=32
xr4_p sw4_p off4 vss rhigh w=0.5u l=20u
xr4_n sw4_n off4 vss rhigh w=0.5u l=20u
xp4_inv off4 band4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xn4_inv off4 band4 vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends bank
