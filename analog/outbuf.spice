* output buffer on the tank
.subckt outbuf inp inn outp outn ib vdd vss

* tail mirrors, 32 and 70 x ib
xdiode ib ib vss vss sg13_lv_nmos w=4u l=0.3u ng=2
xtail_pre tail_pre ib vss vss sg13_lv_nmos w=128u l=0.3u ng=32
xtail tail ib vss vss sg13_lv_nmos w=280u l=0.3u ng=70

* gate bias, 0.84 vdd for the pair and 0.8 vdd for the predriver
xdiv_top vdd vpair vss rppd w=0.5u l=16u
xdiv_mid vpair vpre vss rppd w=0.5u l=4u
xdiv_bot vpre vss vss rppd w=0.5u l=80u
xdecap_pair vpair vss cap_cmim w=10u l=10u
xdecap_pre vpre vss cap_cmim w=10u l=10u

* ac coupling from the tank
* The tank sits 0.65 to 0.83 V over the corners and swings only 0.17 V a side at code 31
* at slow, so the predriver takes its gates from its own bias and not from the tank.
xcin_p inp gp cap_cmim w=8.5u l=8.5u
xcin_n inn gn cap_cmim w=8.5u l=8.5u
xrin_p vpre gp vss rhigh w=0.5u l=14u
xrin_n vpre gn vss rhigh w=0.5u l=14u

* cml predriver
xpre_p dn gp tail_pre vss sg13_lv_nmos w=12u l=0.13u ng=6
xpre_n dp gn tail_pre vss sg13_lv_nmos w=12u l=0.13u ng=6
xrpre_n vdd dn vss rppd w=2u l=5.25u $ 735 ohm
xrpre_p vdd dp vss rppd w=2u l=5.25u
cw_dn dn vss 2f $ wire
cw_dp dp vss 2f $ wire

* ac coupling to the pair
* At 0.8 vdd the tail left saturation at slow and the swing there fell 2%. At 0.87 and
* 0.9 vdd the drains neared triode and tt lost 1.5 and 3.6%.
xcpair_p dp hp cap_cmim w=13u l=13u
xcpair_n dn hn cap_cmim w=13u l=13u
xrpair_p vpair hp vss rppd w=0.5u l=10u
xrpair_n vpair hn vss rppd w=0.5u l=10u

* output pair
xpair_p outp hn tail vss sg13_lv_nmos w=16u l=0.13u ng=8
xpair_n outn hp tail vss sg13_lv_nmos w=16u l=0.13u ng=8

* peaked loads
* Each side is 56 ohm in series with a 4 nH coil, which nearly doubles the swing at slow
* against plain 280 ohm loads over 7 to 8 GHz. The shared 90 ohm holds the loads 0.3 V
* under vdd at fast, so the drains, which rise above their common mode by half the output,
* stay under the kit's 1.6 V.
xload_cm vdd vload vss rppd w=12u l=3.9u
xload_p vload load_p vss rppd w=4u l=0.6u
xload_n vload load_n vss rppd w=4u l=0.6u
xcoil_p load_p outp vss outbuf_coil
xcoil_n load_n outn vss outbuf_coil
.ends

* Peaking coil, pi model
* About 4.5 turns of 3 um top metal, 130 um across. Q is 8 at 8 GHz and each end carries
* 3.5 fF a nH to the substrate.
.subckt outbuf_coil a b vss inductance=4n
.param winding_r={6.283185*8e9*inductance/8}
.param end_c={inductance*3.5e-6}
l_winding a tap {inductance}
r_winding tap b {winding_r}
c_oxide_a a sub_a {end_c}
r_sub_a sub_a vss 50
c_oxide_b b sub_b {end_c}
r_sub_b sub_b vss 50
.ends outbuf_coil
