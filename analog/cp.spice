* current-steering charge pump
.subckt cp up upb dn dnb en ib vctrl vdd vss
* enable
* The sources, the replica servo and the idle follower run whether en is high or not, so the
* sources keep their channels and ib dips by about 3 mV when the pump comes on. A low en opens
* the output gates and parks both tails on idle, while the detector may still pulse.
xen_inv en_b en vdd vss sg13g2_inv_1

* bias from ib
xib ib ib vss vss sg13_lv_nmos w=10u l=2u ng=2 $ reference diode, 22.6u at tt, same length as the sinks
xbias_n vbpb ib vss vss sg13_lv_nmos w=10u l=2u ng=2 $ a copy of ib for the amplifiers' PMOS tails
xbias_p vbpb vbpb vdd vdd sg13_lv_pmos w=10u l=1u

* down current, 26.4 x ib
* Headroom figures are DC operating points at slow with the switch on, 450 uA from the sink.
* 2u long: at 4u the sink sat 21 mV inside triode at vctrl 0.35 and slow, now 58 mV outside.
xdn_src dn_tail ib vss vss sg13_lv_nmos w=264u l=2u ng=48
xdn_sw dn_out dn dn_tail vss sg13_lv_nmos w=16u l=0.13u ng=8 $ 58 mV drop at vctrl 0.35 and slow
xdn_dump idle dnb dn_tail vss sg13_lv_nmos w=16u l=0.13u ng=8
* Each output gate is a complementary pair. A lone NMOS gate is near cut-off at vctrl 0.85 and
* slow (a lone PMOS one at 0.35), and the node behind it then swung with every pulse.
xdn_on vctrl en dn_out vss sg13_lv_nmos w=64u l=0.13u ng=16 $ 15 mV at vctrl 0.35 and slow
xdn_onp vctrl en_b dn_out vdd sg13_lv_pmos w=32u l=0.13u ng=8
xdn_park idle en_b dn_tail vss sg13_lv_nmos w=8u l=0.13u ng=4

* up current, gate set by the replica loop
* The main source takes vbp through an RC. On vbp itself its Cgd carried every step of the
* tail into the servo's node, which cost a 256u source 2.6 points of charge share at vctrl
* 0.85 V and slow.
xup_src up_tail vbp_main vdd vdd sg13_lv_pmos w=192u l=0.5u ng=48 $ at the edge of triode at vctrl 0.85 and slow, 87 mV inside at 128u and 546 uA
xup_gate_r vbp vbp_main vss rppd w=1u l=8u $ 2k
xup_gate_c vbp_main vdd cap_cmim w=58u l=58u $ 5p
xup_sw up_out upb up_tail vdd sg13_lv_pmos w=48u l=0.13u ng=24 $ 43 mV drop at vctrl 0.85 and slow
xup_dump idle up up_tail vdd sg13_lv_pmos w=48u l=0.13u ng=24
xup_on vctrl en_b up_out vdd sg13_lv_pmos w=128u l=0.13u ng=32 $ 18 mV at vctrl 0.85 and slow
xup_onn vctrl en up_out vss sg13_lv_nmos w=16u l=0.13u ng=4
xup_park idle en up_tail vdd sg13_lv_pmos w=16u l=0.13u ng=8

* Half-size replica with its switches on. The servo pulls its node to vctrl, so up
* matches down at whatever vctrl the loop sits. The replica's sources set most of the pump's
* mismatch, so it is half the main size rather than a quarter.
xrep_dn_src rep_dn_tail ib vss vss sg13_lv_nmos w=132u l=2u ng=24
xrep_dn_sw rep_dn_out vdd rep_dn_tail vss sg13_lv_nmos w=8u l=0.13u ng=4
xrep_dn_on replica vdd rep_dn_out vss sg13_lv_nmos w=32u l=0.13u ng=8
xrep_dn_onp replica vss rep_dn_out vdd sg13_lv_pmos w=16u l=0.13u ng=4
xrep_up_src rep_up_tail vbp vdd vdd sg13_lv_pmos w=96u l=0.5u ng=24
xrep_up_sw rep_up_out vss rep_up_tail vdd sg13_lv_pmos w=24u l=0.13u ng=12
xrep_up_on replica vss rep_up_out vdd sg13_lv_pmos w=64u l=0.13u ng=16
xrep_up_onn replica vdd rep_up_out vss sg13_lv_nmos w=8u l=0.13u ng=2
xservo replica vctrl vbp ib vbpb vdd vss cp_amp
xcomp vbp replica cap_cmim w=26u l=26u $ 1p Miller, splits the poles at vbp and replica

* idle node follows vctrl, so steering moves no charge
* During a lone up or dn pulse the other source's whole current lands on idle, and the far tail
* carries that step into vctrl when its switch closes at reset. The 16p cap keeps the step near
* 3 mV, and the follower, ten times the servo's amplifier, pulls idle back within a cycle. At 8p
* the follower's loop peaked near 90 MHz at fast, which showed as a dip in vctrl's conductance.
xfollow vctrl idle idle ib vbpb vdd vss cp_follower
xidle_cap idle vss cap_cmim w=103u l=103u $ 16p
.ends cp

* rail-to-rail input amplifier, both pairs fold into one output
.subckt cp_amp inp inn out vbn vbpb vdd vss
xn_tail n_src vbn vss vss sg13_lv_nmos w=4u l=2u
xn_p a inp n_src vss sg13_lv_nmos w=8u l=1u ng=2 $ pairs and mirrors 1u long for a few mV of offset
xn_n b inn n_src vss sg13_lv_nmos w=8u l=1u ng=2
xp_tail p_src vbpb vdd vdd sg13_lv_pmos w=8u l=1u
xp_p c inp p_src vdd sg13_lv_pmos w=16u l=1u ng=4
xp_n e inn p_src vdd sg13_lv_pmos w=16u l=1u ng=4

* mirrors
xa a a vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xa_out out a vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xb b b vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xb_out c b vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xc c c vss vss sg13_lv_nmos w=4u l=1u
xc_out out c vss vss sg13_lv_nmos w=4u l=1u
xe e e vss vss sg13_lv_nmos w=4u l=1u
xe_out a e vss vss sg13_lv_nmos w=4u l=1u
.ends cp_amp

* the same amplifier at ten times every width, for ten times the current
* Smaller pairs on the bigger tails left about 12 mV of offset at vctrl 0.35 and slow, which
* every tail carried into vctrl at each switch edge.
.subckt cp_follower inp inn out vbn vbpb vdd vss
xn_tail n_src vbn vss vss sg13_lv_nmos w=40u l=2u ng=10
xn_p a inp n_src vss sg13_lv_nmos w=80u l=1u ng=20
xn_n b inn n_src vss sg13_lv_nmos w=80u l=1u ng=20
xp_tail p_src vbpb vdd vdd sg13_lv_pmos w=80u l=1u ng=10
xp_p c inp p_src vdd sg13_lv_pmos w=160u l=1u ng=40
xp_n e inn p_src vdd sg13_lv_pmos w=160u l=1u ng=40

* mirrors
xa a a vdd vdd sg13_lv_pmos w=80u l=1u ng=20
xa_out out a vdd vdd sg13_lv_pmos w=80u l=1u ng=20
xb b b vdd vdd sg13_lv_pmos w=80u l=1u ng=20
xb_out c b vdd vdd sg13_lv_pmos w=80u l=1u ng=20
xc c c vss vss sg13_lv_nmos w=40u l=1u ng=10
xc_out out c vss vss sg13_lv_nmos w=40u l=1u ng=10
xe e e vss vss sg13_lv_nmos w=40u l=1u ng=10
xe_out a e vss vss sg13_lv_nmos w=40u l=1u ng=10
.ends cp_follower
