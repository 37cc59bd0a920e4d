* CML master-slave divide-by-2, clocked from the tank
.subckt cmldiv2 inp inn outp outn ib vdd vss

* tail mirrors, 32 x ib per latch
* The tails sit near 0.1 V, so the mirrors are partly in triode and the clock swing
* shares in setting the latch current. 32 in place of 24 buys back the speed that the
* wider hold pairs below take.
xbias ib ib vss vss sg13_lv_nmos w=1.5u l=0.26u ng=1
xtail_m tail_m ib vss vss sg13_lv_nmos w=48u l=0.26u ng=8
xtail_s tail_s ib vss vss sg13_lv_nmos w=48u l=0.26u ng=8

* clock bias near 0.8 vdd
* The tank sits near 0.6 V, which leaves the clock pairs no headroom over a tail,
* so the clock is AC coupled and rebiased here. rhigh keeps the bias divider small.
xrck_top vdd vck vss rhigh w=0.5u l=2.3u
xrck_bot vck vss vss rhigh w=0.5u l=9.3u
xcck vss vck vss vss sg13_lv_nmos w=4u l=4u ng=1 $ decoupling
xcc_p inp ckp cap_cmim w=6.5u l=6.5u $ 63 fF against 28 fF at the gates, about 20 fF of tank load a side
xcc_n inn ckn cap_cmim w=6.5u l=6.5u
xrb_p vck ckp vss rhigh w=0.5u l=14u
xrb_n vck ckn vss rhigh w=0.5u l=14u

* The hold pairs set where the divider is most sensitive. With 6u it ran free near 6 GHz and
* needed 0.22 to 0.27 V a side at 7 GHz, more than the tank gives at code 31 at slow (0.17 V).
* With 7.5u and 32 x tails it runs free at 4.6 to 5.1 GHz and needs 0.12 to 0.21 V there.
* 8u needed less but cost the chain most of its margin at 10.3 GHz.

* master, tracks while inp is high
* Wide clock pairs steer the whole tail current at 11 GHz. With 4u they left half the
* output swing there at slow.
xm_clk_t mtrack ckp tail_m vss sg13_lv_nmos w=6u l=0.13u ng=3
xm_clk_h mhold ckn tail_m vss sg13_lv_nmos w=6u l=0.13u ng=3
xm_in_p mn outn mtrack vss sg13_lv_nmos w=10u l=0.13u ng=4 $ low current density for gain above 1 at slow
xm_in_n mp outp mtrack vss sg13_lv_nmos w=10u l=0.13u ng=4
xm_hold_p mn mp mhold vss sg13_lv_nmos w=7.5u l=0.13u ng=2 $ see the note above
xm_hold_n mp mn mhold vss sg13_lv_nmos w=7.5u l=0.13u ng=2
xm_load_p vdd mp vss rppd w=1u l=3u $ 840 ohm, since 760 ohm let the latch run free at 7.1 GHz with a 0.33 V clock
xm_load_n vdd mn vss rppd w=1u l=3u

* slave, tracks while inn is high
xs_clk_t strack ckn tail_s vss sg13_lv_nmos w=6u l=0.13u ng=3
xs_clk_h shold ckp tail_s vss sg13_lv_nmos w=6u l=0.13u ng=3
xs_in_p outn mp strack vss sg13_lv_nmos w=10u l=0.13u ng=4
xs_in_n outp mn strack vss sg13_lv_nmos w=10u l=0.13u ng=4
xs_hold_p outn outp shold vss sg13_lv_nmos w=7.5u l=0.13u ng=2
xs_hold_n outp outn shold vss sg13_lv_nmos w=7.5u l=0.13u ng=2
xs_load_p vdd outp vss rppd w=1u l=3u
xs_load_n vdd outn vss rppd w=1u l=3u

* wire
cw_inp inp vss 2f
cw_inn inn vss 2f
cw_ckp ckp vss 3f
cw_ckn ckn vss 3f
cw_mp mp vss 2f
cw_mn mn vss 2f
.ends cmldiv2
