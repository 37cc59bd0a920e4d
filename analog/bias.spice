* bias: PTAT beta multiplier and VGS/R branch, summed for the blocks with a larger PTAT share for the oscillator; the pump's from VGS/R and a replica of the oscillator core
.subckt bias en ib_cp ib_cml ib_buf ib_vco vdd vss

* enable
xinvp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xinvn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u

* ptat core
xr1 vdd ps2 vss rppd w=1u l=75u $ PTAT share near 30%, flat over temperature at tt
xp1 pg pg vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 $ weak inversion for a clean PTAT dVgs
xp2 ng pg ps2 ps2 sg13_lv_pmos w=160u l=0.5u ng=32 $ K = 8, own well so no body effect
xn1 pg ng vss vss sg13_lv_nmos w=2u l=2u
xn2 ng ng vss vss sg13_lv_nmos w=2u l=2u

* ctat core
xr2 ca vss vss rppd w=0.5u l=44u $ trimmed with xr1, 25 uA out at tt
xn3 cc ca vss vss sg13_lv_nmos w=8u l=1u ng=2
xn4 cd cc ca vss sg13_lv_nmos w=4u l=1u
xp4 cd cd vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xp3 cc cd vdd vdd sg13_lv_pmos w=8u l=1u ng=2

* start-up
xsup1 st1 enb vdd vdd sg13_lv_pmos w=0.15u l=10u
xsen1 st1 ng vss vss sg13_lv_nmos w=2u l=2u
xsdn1 st1 enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xkick1 pg st1 vss vss sg13_lv_nmos w=0.5u l=1u
xsup2 st2 enb vdd vdd sg13_lv_pmos w=0.15u l=10u
xsen2 st2 ca vss vss sg13_lv_nmos w=4u l=1u
xsdn2 st2 enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xkick2 cd st2 vss vss sg13_lv_nmos w=0.5u l=1u

* sum into the output mirror
xsp1 sn ng vss vss sg13_lv_nmos w=2u l=2u
xsp2 sn ng vss vss sg13_lv_nmos w=2u l=2u
xsc sn ca vss vss sg13_lv_nmos w=12u l=1u ng=3
* cascode on the copies' common drain, since DIBL there moved Icp 3.6% for a 5% supply step
xcas ps cc sn vss sg13_lv_nmos w=8u l=0.5u ng=2
xps ps ps vdd vdd sg13_lv_pmos w=8u l=1u ng=2

* outputs
xocml ib_cml ps vdd vdd sg13_lv_pmos w=16u l=1u ng=4
xobuf ib_buf ps vdd vdd sg13_lv_pmos w=16u l=1u ng=4

* oscillator sum
* The core runs faster when hot and slower with more tail current, so its tail takes a PTAT
* share near 45% instead of 30%. From -40 to 125 C it rises 2% at fast, 7% at tt and 12% at slow.
xvp1 vco_src ng vss vss sg13_lv_nmos w=2.64u l=2u
xvp2 vco_src ng vss vss sg13_lv_nmos w=2.64u l=2u
xvc vco_src ca vss vss sg13_lv_nmos w=9.78u l=1u ng=3
xvcas vco_diode cc vco_src vss sg13_lv_nmos w=8u l=0.5u ng=2
xvps vco_diode vco_diode vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xovco ib_vco vco_diode vdd vdd sg13_lv_pmos w=32u l=1u ng=8

* pump bias
* The varactor's slope at the lock point rises as the tank's swing falls, and the swing falls
* where the core's two gate-source drops starve its tail: slow devices, low supply and cold.
* At ss, 1.14 V and -40 C the lock band's Kvco reached -830 MHz/V against -323 at fast, and a
* pump on VGS/R alone, which rises when cold, put Icp x Kvco 3.8 times apart over the crossings.
* So three quarters of ib_cp at tt come from a DC replica of the core, which starves with it,
* and the spread of Icp x R x Kvco falls to 1.3 times (tank runs at the lock codes).
xcp_copy cp_src ca vss vss sg13_lv_nmos w=12u l=1u ng=3
xcp_cas cp_diode cc cp_src vss sg13_lv_nmos w=8u l=0.5u ng=2
xcp_diode cp_diode cp_diode vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xocp ib_cp cp_diode vdd vdd sg13_lv_pmos w=2.2u l=1u $ 5 uA at tt

* core replica
* Half the core at 1/32, its pairs in their DC state, with the core's tail mirror ratio from a
* copy of the oscillator's sum. It draws 22.1 uA at tt, 7.6 uA at ss, 1.14 V and -40 C and
* 30.3 uA at ff, 1.26 V and 125 C, 1/64 of the core's 1.42, 0.50 and 1.94 mA at rest.
xrep_src rep_ref vco_diode vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xrep_diode rep_ref rep_ref vss vss sg13_lv_nmos w=1u l=0.3u
xrep_tail rep_s rep_ref vss vss sg13_lv_nmos w=1.25u l=0.3u
xrep_n rep_d rep_d rep_s vss sg13_lv_nmos w=1.5u l=0.18u
xrep_p rep_d rep_d vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xrep_out ib_cp rep_d vdd vdd sg13_lv_pmos w=2.6u l=0.13u $ 18 uA at tt

* disable
xoff1 pg en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xoff2 ng enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xoff3 cd en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xoff4 ca enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xoff5 cc enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xoff6 ps en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xoff7 cp_diode en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xoff8 vco_diode en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
.ends
