* TSPC divide-by-2, toggles on the rising edge of in
.subckt tspc_div2 in out vdd vss

* precharge stage, s1 = !q while in is low
* The series pair is wide because it must charge s1 in the short low phase of a
* 5.5 GHz clock at slow.
xp1 a1 q vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xp2 s1 in a1 vdd sg13_lv_pmos w=4u l=0.13u ng=2
xn1 s1 q vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* evaluate stage, s2 precharged high while in is low
xp3 s2 in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn2 s2 s1 a2 vss sg13_lv_nmos w=3u l=0.13u ng=1
xn3 a2 in vss vss sg13_lv_nmos w=3u l=0.13u ng=1

* output latch, q = !s2 while in is high
xp4 q s2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xn4 q in a3 vss sg13_lv_nmos w=3u l=0.13u ng=1
xn5 a3 s2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1

* output, sized to drive the next stage's clock rail to rail
xon out q vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xop out q vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1

* wire
cw_q q vss 1f
.ends tspc_div2
