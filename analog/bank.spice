* 5-bit switched capacitor bank
.subckt bank outp outn band0 band1 band2 band3 band4 vdd vss

* off level
* An off bit's drains take most of the tank swing through its MIM. Pulled to vdd they peaked
* at 1.71 V at fast (code 0, vctrl 0.35 V), over the kit's 1.6 V VDS and VGD limits, which the
* models do not check. The inverters now pull them to vhi, and bench stress reads 1.43 V there.
xr_hi_top vdd vhi vss rhigh w=0.5u l=10u
xr_hi_bottom vhi vss vss rhigh w=0.5u l=40u $ 7 to 9 uA, vhi 0.8 vdd
xc_hi vhi vss cap_cmim w=15u l=15u $ 340 fF

* Switch sizing
* Each bit's switch is sized so that phase noise at the frequency where the bit switches in
* (code 2^k at vctrl 0.35 V) stays near the band's worst case, code 31 at vctrl 0.85 V. The
* larger bits switch in at lower frequency, where a MIM's Q is higher for the same switch, so
* their switches are smaller than proportional and hold less off capacitance.
* Bench bank_noise estimates phase noise by Leeson from each code's tank Q, swing and
* frequency. At tt, codes 1 to 16 come out 3.0 to 1.3 dB under code 31 and 0.1 to 1.8 dB over
* code 0. Code 16 is 0.9 dB under code 31 at fast and 4.0 dB at slow. Smaller switches would
* lower code 31's tank Q and swing, which is already short at slow.

* Sizes at tt, per side. Ron is 700 ohm um over w, Coff about 0.53 fF/um with the drain at
* 0.8 vdd, Q is the bit's on branch at its switch-in code. Proportional switches (8.88u x 2^k)
* would hold 143.4 fF of Coff a side, these hold 87.6 fF, so 55.8 fF (38.9%) is saved.
* MIM sizes are set on the drawn bank, whose wiring on each switched node is not quite
* proportional to the bit, so that bench bank_steps holds every step within 0.17 LSB of binary
* at every corner. Against the sizes set on the schematic, bits 0 to 2 gained 0.6 to 1.3 fF
* and bit 4 lost 2.7 fF.
* Every finger is a multiple of 10 nm, since the kit's PCells draw no contacts otherwise.
* The pull-ups are rhigh, so 65k fits in 20 um and adds little capacitance. The inverters'
* PMOS sources sit on vhi and their bodies on vdd.

* bit 0
xc0_p outp sw0_p cap_cmim w=3.33u l=3.33u $ 17.2 fF
xc0_n outn sw0_n cap_cmim w=3.33u l=3.33u
xn0_p sw0_p band0 vss vss sg13_lv_nmos w=8.88u l=0.13u ng=4 $ Ron 79, Coff 5.0f, Q 14.6 at 8.95 GHz
xn0_n sw0_n band0 vss vss sg13_lv_nmos w=8.88u l=0.13u ng=4
xr0_p sw0_p off0 vss rhigh w=0.5u l=20u
xr0_n sw0_n off0 vss rhigh w=0.5u l=20u
xp0_inv off0 band0 vhi vdd sg13_lv_pmos w=0.5u l=0.13u
xn0_inv off0 band0 vss vss sg13_lv_nmos w=0.3u l=0.13u

* bit 1
xc1_p outp sw1_p cap_cmim w=4.68u l=4.68u $ 33.6 fF
xc1_n outn sw1_n cap_cmim w=4.68u l=4.68u
xn1_p sw1_p band1 vss vss sg13_lv_nmos w=17.76u l=0.13u ng=8 $ Ron 39, Coff 9.6f, Q 15.1 at 8.89 GHz
xn1_n sw1_n band1 vss vss sg13_lv_nmos w=17.76u l=0.13u ng=8
xr1_p sw1_p off1 vss rhigh w=0.5u l=20u
xr1_n sw1_n off1 vss rhigh w=0.5u l=20u
xp1_inv off1 band1 vhi vdd sg13_lv_pmos w=0.5u l=0.13u
xn1_inv off1 band1 vss vss sg13_lv_nmos w=0.3u l=0.13u

* bit 2
xc2_p outp sw2_p cap_cmim w=6.42u l=6.42u $ 62.9 fF
xc2_n outn sw2_n cap_cmim w=6.42u l=6.42u
xn2_p sw2_p band2 vss vss sg13_lv_nmos w=26.64u l=0.13u ng=12 $ Ron 26, Coff 14.1f, Q 12.0 at 8.76 GHz, saves 4.6f
xn2_n sw2_n band2 vss vss sg13_lv_nmos w=26.64u l=0.13u ng=12
xr2_p sw2_p off2 vss rhigh w=0.5u l=20u
xr2_n sw2_n off2 vss rhigh w=0.5u l=20u
xp2_inv off2 band2 vhi vdd sg13_lv_pmos w=0.5u l=0.13u
xn2_inv off2 band2 vss vss sg13_lv_nmos w=0.3u l=0.13u

* bit 3
xc3_p outp sw3_p cap_cmim w=8.91u l=8.91u $ 120.5 fF
xc3_n outn sw3_n cap_cmim w=8.91u l=8.91u
xn3_p sw3_p band3 vss vss sg13_lv_nmos w=42.12u l=0.13u ng=18 $ Ron 17, Coff 22.1f, Q 10.0 at 8.52 GHz, saves 14.8f
xn3_n sw3_n band3 vss vss sg13_lv_nmos w=42.12u l=0.13u ng=18
xr3_p sw3_p off3 vss rhigh w=0.5u l=20u
xr3_n sw3_n off3 vss rhigh w=0.5u l=20u
xp3_inv off3 band3 vhi vdd sg13_lv_pmos w=0.5u l=0.13u
xn3_inv off3 band3 vss vss sg13_lv_nmos w=0.3u l=0.13u

* bit 4
xc4_p outp sw4_p cap_cmim w=12.48u l=12.48u $ 235.6 fF
xc4_n outn sw4_n cap_cmim w=12.48u l=12.48u
xn4_p sw4_p band4 vss vss sg13_lv_nmos w=71.04u l=0.13u ng=32 $ Ron 10, Coff 36.9f, Q 9.0 at 8.08 GHz, saves 36.4f
xn4_n sw4_n band4 vss vss sg13_lv_nmos w=71.04u l=0.13u ng=32
xr4_p sw4_p off4 vss rhigh w=0.5u l=20u
xr4_n sw4_n off4 vss rhigh w=0.5u l=20u
xp4_inv off4 band4 vhi vdd sg13_lv_pmos w=0.5u l=0.13u
xn4_inv off4 band4 vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends bank
