* MOS varactor pair, AC coupled to the tank, channel biased to follow the threshold
.subckt varactor outp outn vctrl vdd vss

* coupling and gate bias
xc_outp outp gate_p cap_cmim w=16.3u l=16.3u $ 400 fF against 38 to 156 fF of varactor
xc_outn outn gate_n cap_cmim w=16.3u l=16.3u
xr_outp gate_p vctrl vss rppd w=0.5u l=100u $ 51k, under 1% of the tank's loss
xr_outn gate_n vctrl vss rppd w=0.5u l=100u

* varactors
xn_outp channel gate_p channel vss sg13_lv_nmos w=29u l=0.35u ng=29 rfmode=1
xn_outn channel gate_n channel vss sg13_lv_nmos w=29u l=0.35u ng=29 rfmode=1

* channel bias
* The channel sits one follower threshold below a fixed fraction of vdd. The follower has the
* varactors' length and body, so the C-V step no longer moves with process or temperature.
xr_top vdd reference vss rhigh w=0.5u l=57u $ 170k
* Part of the lower leg is rppd, whose drift is near zero against rhigh's -0.2 %/K, so the
* reference rises about 20 mV from -40 to 125 C for the tank's own drift outside the varactors.
xr_bottom reference middle vss rhigh w=0.5u l=17u $ 56k
xr_bottom_trim middle vss vss rppd w=0.5u l=30u $ 15k
xc_reference reference vss cap_cmim w=26u l=26u $ 1 pF
xn_follower vdd reference channel vss sg13_lv_nmos w=80u l=0.35u ng=16 $ weak inversion, so its threshold drift is the varactors'
xn_sink channel sink_gate vss vss sg13_lv_nmos w=2u l=1u
xr_sink vdd sink_gate vss rhigh w=0.5u l=64u $ 190k
xn_sink_diode sink_gate sink_gate vss vss sg13_lv_nmos w=8u l=1u ng=4 $ 4:1, 1 uA in the follower
xc_channel channel vss cap_cmim w=36.8u l=36.8u $ 2 pF, returns the varactors' second harmonic
.ends varactor
