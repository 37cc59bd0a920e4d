* reference input buffer
.subckt refbuf ref_in ref vdd vss
xp1 mid ref_in vdd vdd sg13_lv_pmos w=2u l=0.13u
xn1 mid ref_in vss vss sg13_lv_nmos w=1u l=0.13u
xp2 ref mid vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ about 30 fF of flip-flop clock pins and wire
xn2 ref mid vss vss sg13_lv_nmos w=3u l=0.13u ng=2
.ends
