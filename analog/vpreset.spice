* control voltage preset
.subckt vpreset hold lo hi vctrl vdd vss
* ladder enable, off unless a preset is asked for
xnor on_b hold lo hi vdd vss sg13g2_nor3_1
xinv on on_b vdd vss sg13g2_inv_1
xhold_b hold_b hold vdd vss sg13g2_inv_1
xlo_b lo_b lo vdd vss sg13g2_inv_1
xhi_b hi_b hi vdd vss sg13g2_inv_1

* ladder, 7:5:5:7 of 2.4k, taps at 0.29, 0.50 and 0.71 of vdd (0.35, 0.60, 0.85 V at 1.2 V)
xhead top on_b vdd vdd sg13_lv_pmos w=80u l=0.13u ng=16 $ wide, so the taps keep their ratios
xr_top top tap_hi vss rppd w=4u l=10.6u
xr_upper tap_hi tap_mid vss rppd w=4u l=7.7u
xr_lower tap_mid tap_lo vss rppd w=4u l=7.7u
xr_bottom tap_lo foot vss rppd w=4u l=10.6u
xfoot foot on vss vss sg13_lv_nmos w=32u l=0.13u ng=8 $ matches the header

* tap switches
* The ladder and switches are twice the first sizes, so a tap with its switch stays well under
* the filter's 3.5k and its 79p C1 still settles inside the logic's 2.1 us of bias settle
* (1.95 us at slow, bench vpreset).
xn_hi vctrl hi tap_hi vss sg13_lv_nmos w=32u l=0.13u ng=16
xp_hi vctrl hi_b tap_hi vdd sg13_lv_pmos w=64u l=0.13u ng=32
xn_mid vctrl hold tap_mid vss sg13_lv_nmos w=32u l=0.13u ng=16
xp_mid vctrl hold_b tap_mid vdd sg13_lv_pmos w=64u l=0.13u ng=32
xn_lo vctrl lo tap_lo vss sg13_lv_nmos w=32u l=0.13u ng=16
xp_lo vctrl lo_b tap_lo vdd sg13_lv_pmos w=64u l=0.13u ng=32
.ends vpreset
