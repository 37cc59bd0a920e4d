Reference spur: detector, pump and the real vctrl network in lock, at fb offsets about the lock point

.param tref={1u/fref_mhz}
.param tank_cm=0.75 ref_delay=1n

vdd vdd 0 {vdd}

* reference with 50 ps edges, through 50 ohm in each copy
vref ref_src 0 pulse(0 {vdd} {ref_delay} 50p 50p {tref/2-50p} {tref})

* The blocks of the top level that act on vctrl, wired and loaded as there. fb comes through
* the divider's own output driver, so the detector sees the product's fb edge.
.subckt spur_loop ref_src fb_src vctrl tank_cm vdd vss
rref ref_src ref_in 50
vhold vc_hold vss 0
vlo vc_lo vss 0
vhi vc_hi vss 0
vclear window_clear vss 0
xbias vdd ib_cp ib_cml ib_buf ib_vco vdd vss bias
xrefbuf ref_in ref vdd vss refbuf
xrefdiv ref clk_logic vdd vdd vss div4
xfbdrv fb_src fb vdd vss tspc_div8_driver
xpfd fb ref up upb dn dnb vdd vss pfd
xcp up upb dn dnb vdd ib_cp vctrl vdd vss cp
xlpf vctrl vss lpf
xpreset vc_hold vc_lo vc_hi vctrl vdd vss vpreset
xwindow up dn window_clear pulse_long vdd vss lock_window
xfbdiv4 fb fb4 vdd vdd vss div4

* Varactor tank side at the oscillating common mode, where the gates average vctrl
xvaractor tank_cm tank_cm vctrl vdd vss varactor

* other bias outputs into diodes like their consumers'
xdcml ib_cml ib_cml vss vss sg13_lv_nmos w=4u l=0.5u
xdbuf ib_buf ib_buf vss vss sg13_lv_nmos w=4u l=0.5u
xdvco ib_vco ib_vco vss vss sg13_lv_nmos w=8u l=0.5u

* wires between blocks
cw_ref ref vss 12f $ wire, refbuf to pfd and div4
cw_fb fb vss 12f $ wire, fbdiv to pfd and div4
cw_up up vss 4f $ wire
cw_upb upb vss 4f $ wire
cw_dn dn vss 4f $ wire
cw_dnb dnb vss 4f $ wire
cw_pulse_long pulse_long vss 10f $ wire, lock_window to the logic
cw_vctrl vctrl vss 15f $ wire, pump, filter and preset to the varactor
cw_ib_cp ib_cp vss 10f $ wire
cw_ib_cml ib_cml vss 10f $ wire
cw_ib_buf ib_buf vss 10f $ wire
cw_ib_vco ib_vco vss 10f $ wire
cload_logic clk_logic vss 10f
cload_fb4 fb4 vss 10f
.ends spur_loop

vtank tank_cm 0 {tank_cm}
