* current-steering charge pump
.subckt cp up upb dn dnb en ib vctrl vdd vss
* enable
* A low en opens the main sources' foot and head switches only. The bias, the replica servo
* and the idle follower keep running, so the pump comes on balanced within a cycle.
xen_inv en_b en vdd vss sg13g2_inv_1

* bias from ib
xib ib ib ib_foot vss sg13_lv_nmos w=10u l=4u ng=2 $ reference diode, 25u at tt, long for output resistance over vctrl and for matching
xib_on ib_foot vdd vss vss sg13_lv_nmos w=1.5u l=0.13u $ always on, the same drop as the sink's enable switch
xbias_n vbpb ib vss vss sg13_lv_nmos w=10u l=4u ng=2 $ a copy of ib for the amplifiers' PMOS tails
xbias_p vbpb vbpb vdd vdd sg13_lv_pmos w=10u l=1u

* down current, 26.4 x ib
xdn_src dn_tail ib dn_foot vss sg13_lv_nmos w=264u l=4u ng=48 $ 660u at tt, Vdsat under 0.2 V for vctrl down to 0.35, 4u long for matching
* The enable switch under the sink cuts its leakage at 125 C from about 0.6 uA to tens of nA.
xdn_en dn_foot en vss vss sg13_lv_nmos w=40u l=0.13u ng=8 $ wide, a small drop under the sink
xdn_sw vctrl dn dn_tail vss sg13_lv_nmos w=16u l=0.13u ng=8 $ about 60 mV drop at vctrl 0.35
xdn_dump idle dnb dn_tail vss sg13_lv_nmos w=16u l=0.13u ng=8

* up current, gate set by the replica loop
xup_en up_head en_b vdd vdd sg13_lv_pmos w=96u l=0.13u ng=16 $ about 10 mV at 750u
xup_src up_tail vbp up_head vdd sg13_lv_pmos w=128u l=0.5u ng=32 $ sized for 0.29 V of headroom at vctrl 0.85 and slow
xup_sw vctrl upb up_tail vdd sg13_lv_pmos w=32u l=0.13u ng=16 $ matches the NMOS switch drop
xup_dump idle up up_tail vdd sg13_lv_pmos w=32u l=0.13u ng=16

* Half-size replica with both switches on. The servo pulls its node to vctrl, so up
* matches down at whatever vctrl the loop sits. The replica's sources set most of the pump's
* mismatch, so it is half the main size rather than a quarter.
xrep_dn_src rep_dn_tail ib rep_dn_foot vss sg13_lv_nmos w=132u l=4u ng=24
xrep_dn_on rep_dn_foot vdd vss vss sg13_lv_nmos w=20u l=0.13u ng=4
xrep_dn_sw replica vdd rep_dn_tail vss sg13_lv_nmos w=8u l=0.13u ng=4
xrep_up_on rep_up_head vss vdd vdd sg13_lv_pmos w=48u l=0.13u ng=8
xrep_up_src rep_up_tail vbp rep_up_head vdd sg13_lv_pmos w=64u l=0.5u ng=16
xrep_up_sw replica vss rep_up_tail vdd sg13_lv_pmos w=16u l=0.13u ng=8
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
