* CML to CMOS converter: CML gain stage, two mirror amplifiers, cross-coupled inverters
.subckt cml2cmos inp inn out vdd vss

* self bias, about 60 uA
xrbias vdd nbias vss rppd w=0.5u l=20u
xnbias nbias nbias vss vss sg13_lv_nmos w=1u l=0.26u ng=1
xtail tail nbias vss vss sg13_lv_nmos w=20u l=0.26u ng=4 $ x20
xtail_a tail_a nbias vss vss sg13_lv_nmos w=10u l=0.26u ng=2 $ x10 for each amplifier
xtail_b tail_b nbias vss vss sg13_lv_nmos w=10u l=0.26u ng=2

* CML gain stage
* cmldiv2 gives only 0.2 V per side at the slow corner and 10 GHz, so the swing is
* built up here to switch the mirror amplifiers fully.
xpre_p mid_n inp tail vss sg13_lv_nmos w=6u l=0.13u ng=2
xpre_n mid_p inn tail vss sg13_lv_nmos w=6u l=0.13u ng=2
xrmid_p vdd mid_p vss rppd w=1u l=3.6u $ 1 kohm
xrmid_n vdd mid_n vss rppd w=1u l=3.6u

* amplifier a, output falls with inp
xa_in_p amp_a mid_p tail_a vss sg13_lv_nmos w=4u l=0.13u ng=2
xa_in_n mir_a mid_n tail_a vss sg13_lv_nmos w=4u l=0.13u ng=2
xa_mir mir_a mir_a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xa_out amp_a mir_a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* amplifier b, output falls with inn
xb_in_n amp_b mid_n tail_b vss sg13_lv_nmos w=4u l=0.13u ng=2
xb_in_p mir_b mid_p tail_b vss sg13_lv_nmos w=4u l=0.13u ng=2
xb_mir mir_b mir_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xb_out amp_b mir_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* restore to rails
xr_a_n rail_a amp_a vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xr_a_p rail_a amp_a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ trip point near the middle of the amplifier swing
xr_b_n rail_b amp_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xr_b_p rail_b amp_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1

* cross-coupled pair keeps the two paths complementary and averages their duty errors
xx_ab_n rail_b rail_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xx_ab_p rail_b rail_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xx_ba_n rail_a rail_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xx_ba_p rail_a rail_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* output driver, in phase with inp, and a dummy for equal loading
xo_n out rail_b vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xo_p out rail_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xd_n dummy rail_a vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xd_p dummy rail_a vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2

* wire
cw_mid_p mid_p vss 1f
cw_mid_n mid_n vss 1f
cw_amp_a amp_a vss 1f
cw_amp_b amp_b vss 1f
cw_rail_a rail_a vss 1f
cw_rail_b rail_b vss 1f
.ends cml2cmos
