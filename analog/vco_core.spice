* LC oscillator core, NMOS-PMOS cross-coupled pair
.subckt vco_core outp outn ib vdd vss

* tail mirror, 1:20 from ib
xn_diode ib ib vss vss sg13_lv_nmos w=4u l=0.3u ng=2
xr_filter ib tail_gate vss rppd w=0.5u l=20u $ 10.3k, with c_filter a 15 MHz pole on the mirror noise
xc_filter tail_gate vss cap_cmim w=26u l=26u $ 1 pF
xn_tail tail tail_gate vss vss sg13_lv_nmos w=80u l=0.3u ng=40 $ 2 mA, wide for a low vdsat

* cross-coupled pairs
* The two gate-source drops leave only 0.1 to 0.25 V for the tail at 1.14 V, so the pairs are
* wide and the core takes 1.55 mA at slow instead of the 2 mA set by the mirror.
xn_outp outp outn tail vss sg13_lv_nmos w=48u l=0.18u ng=24 $ l 0.18u carries 1.7x the current of 0.13u at 0.55 V
xn_outn outn outp tail vss sg13_lv_nmos w=48u l=0.18u ng=24
xp_outp outp outn vdd vdd sg13_lv_pmos w=128u l=0.13u ng=64 $ wider pmos buys little, 1.37x width gave 1.11x gm
xp_outn outn outp vdd vdd sg13_lv_pmos w=128u l=0.13u ng=64

cw_tail tail vss 5f $ wire
.ends vco_core
