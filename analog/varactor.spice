* MOS varactor pair, AC coupled to the tank, channel biased to follow the threshold
.subckt varactor outp outn vctrl vdd vss

* coupling and gate bias
xc_outp outp gate_p cap_cmim w=16.3u l=16.3u $ 400 fF against 29 to 118 fF of varactor
xc_outn outn gate_n cap_cmim w=16.3u l=16.3u
* 8k with the gate's 0.5 pF puts the feed's pole near 40 MHz, well clear of the loop's 4 MHz.
* At 51k that pole sat at 6 MHz, an estimated 35 deg of phase margin lost, and the loop rang.
* The feed costs about 2% of the tank's Q.
xr_outp gate_p vctrl vss rppd w=0.5u l=15.5u
xr_outn gate_n vctrl vss rppd w=0.5u l=15.5u

* varactors
xn_outp channel gate_p channel vss sg13_lv_nmos w=22u l=0.35u ng=22 rfmode=1 $ Kvco -335 MHz/V and a span of 3.4 bank steps at 8 GHz, tt
xn_outn channel gate_n channel vss sg13_lv_nmos w=22u l=0.35u ng=22 rfmode=1

* channel bias
* The channel sits one follower threshold below a fixed fraction of vdd. The follower has the
* varactors' length and body, so the C-V step follows their threshold over process and
* temperature.
* Part of the upper leg is rppd, which barely drifts against rhigh's -0.2 %/K, so the
* reference falls about 28 mV from -40 to 125 C. The follower alone overcorrects by that much.
xr_top vdd upper vss rhigh w=0.5u l=41u $ 134k
xr_top_trim upper reference vss rppd w=0.5u l=100u $ 51k
xr_bottom reference vss vss rhigh w=0.5u l=22u $ 71k
xc_reference reference vss cap_cmim w=26u l=26u $ 1 pF
xn_follower vdd reference channel vss sg13_lv_nmos w=80u l=0.35u ng=16 $ weak inversion at 1 uA, for a threshold drift close to the varactors'
xn_sink channel sink_gate vss vss sg13_lv_nmos w=2u l=1u
xr_sink vdd sink_gate vss rhigh w=0.5u l=64u $ 190k
xn_sink_diode sink_gate sink_gate vss vss sg13_lv_nmos w=8u l=1u ng=4 $ 4:1, 1 uA in the follower
xc_channel channel vss cap_cmim w=36.8u l=36.8u $ 2 pF, returns the varactors' second harmonic
.ends varactor
