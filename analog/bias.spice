* bias: PTAT beta multiplier and VGS/R branch, summed for the blocks with a larger PTAT share for the oscillator, VGS/R alone for the pump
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
* The pump takes the VGS/R branch alone, whose current falls 16% at slow (hot) and rises 11%
* at fast (cold). That offsets part of Kvco's +30% and -13% over the same corners.
xcp_copy cp_src ca vss vss sg13_lv_nmos w=12u l=1u ng=3
xcp_cas cp_diode cc cp_src vss sg13_lv_nmos w=8u l=0.5u ng=2
xcp_diode cp_diode cp_diode vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xocp ib_cp cp_diode vdd vdd sg13_lv_pmos w=11.6u l=1u ng=2 $ 25 uA at tt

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
