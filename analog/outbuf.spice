* output buffer on the tank
.subckt outbuf inp inn outp outn ib vdd vss

* tail mirror
xdiode ib ib vss vss sg13_lv_nmos w=4u l=0.3u ng=2
* The tail node sits near 0.1 V, below saturation, so the tail carries 4.0 mA at tt and
* 3.0 mA at slow rather than the full 84 x ib_buf.
xtail tail ib vss vss sg13_lv_nmos w=336u l=0.3u ng=84

* predriver
* The tank's swing is nearly rail to rail, so inverters take it with little gate area and
* keep the load on the tank under 25 fF a side.
xinvp1 dn inp vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ 16 fF on the tank at tt and 19 fF at fast, wire not included
xinvn1 dn inp vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xinvp2 dp inn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xinvn2 dp inn vss vss sg13_lv_nmos w=4u l=0.13u ng=2
cw_dn dn vss 2f $ wire
cw_dp dp vss 2f $ wire

* ac coupling to a raised gate level
* The pair's gates sit near 0.8 vdd. Driven straight from the inverters, both gates met at
* mid-rail at every crossing, the tail node fell to 30 mV and slow gave 0.35 V of swing.
xcoupn dn gn cap_cmim w=10u l=10u
xcoupp dp gp cap_cmim w=10u l=10u
xbiasn gn vgate vss rppd w=0.5u l=10u
xbiasp gp vgate vss rppd w=0.5u l=10u
xdivt vdd vgate vss rppd w=0.5u l=20u
xdivb vgate vss vss rppd w=0.5u l=80u $ 0.85 vdd gave 2% more swing at slow but lifted the pair's peak gate-source above 1.3 V at fast
xdecap vgate vss cap_cmim w=10u l=10u

* output pair and loads
xpairn outn gp tail vss sg13_lv_nmos w=16u l=0.13u ng=8 $ wider only added drain load, 16u swings most at slow
xpairp outp gn tail vss sg13_lv_nmos w=16u l=0.13u ng=8
xloadn vdd outn vss rppd w=4u l=4.2u $ 280 ohm, pole near the carrier with 140 fF
xloadp vdd outp vss rppd w=4u l=4.2u
.ends
