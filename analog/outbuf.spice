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

* output pair and loads
xpair_p outp hn tail vss sg13_lv_nmos w=16u l=0.13u ng=8
xpair_n outn hp tail vss sg13_lv_nmos w=16u l=0.13u ng=8
xload_p vdd outp vss rppd w=4u l=4.2u $ 280 ohm
xload_n vdd outn vss rppd w=4u l=4.2u
.ends
