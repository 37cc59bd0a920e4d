* CML to CMOS converter: CML gain stage, AC-coupled inverter chains
.subckt cml2cmos inp inn out vdd vss

* self bias, about 50 uA
xrbias vdd nbias vss rppd w=0.5u l=20u
xnbias nbias nbias vss vss sg13_lv_nmos w=1u l=0.26u ng=1
xtail tail nbias vss vss sg13_lv_nmos w=30u l=0.26u ng=6 $ x30

* CML gain stage
* cmldiv2 gives only about 0.1 V a side at the slow corner and 11 GHz. This stage
* more than doubles it, and the inverters below need no headroom from its common mode.
* Near the chain's limit the inverters' partial swing skews the duty that reaches the
* TSPC stage (53 to 60% at 10.3 GHz at slow with 1.3 kohm), so the gain here sets that limit.
* With 1.66 kohm the loads leave 0.58 V at slow and 0.52 V at fast, enough for the pair.
xpre_p mid_n inp tail vss sg13_lv_nmos w=6u l=0.13u ng=2
xpre_n mid_p inn tail vss sg13_lv_nmos w=6u l=0.13u ng=2
xrmid_p vdd mid_p vss rppd w=1u l=6u $ 1.66 kohm, since 1.3 kohm left the first TSPC stage short of 10.3 GHz at slow
xrmid_n vdd mid_n vss rppd w=1u l=6u

* AC coupling into inverters held at their own threshold
* The first inverter of each chain is biased by its feedback resistor, so every
* stage after it sits at the same threshold whatever the corner.
xc_a mid_n a0 cap_cmim w=5u l=5u
xc_b mid_p b0 cap_cmim w=5u l=5u
xra a1 a0 vss rhigh w=0.5u l=20u
xrb b1 b0 vss rhigh w=0.5u l=20u

* chain a, drives the output in phase with inp
xa1_n a1 a0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xa1_p a1 a0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xa2_n a2 a1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xa2_p a2 a1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xa3_n a3 a2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xa3_p a3 a2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xa4_n a4 a3 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xa4_p a4 a3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xo_n out a4 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xo_p out a4 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4

* chain b, a matched load for the gain stage
xb1_n b1 b0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xb1_p b1 b0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xb2_n b2 b1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xb2_p b2 b1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xb3_n b3 b2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xb3_p b3 b2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xb4_n b4 b3 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xb4_p b4 b3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xd_n dummy b4 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xd_p dummy b4 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4

* wire
cw_mid_p mid_p vss 1f
cw_mid_n mid_n vss 1f
cw_a1 a1 vss 1f
cw_b1 b1 vss 1f
cw_a2 a2 vss 1f
cw_b2 b2 vss 1f
.ends cml2cmos
