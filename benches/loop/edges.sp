Edges of the reference buffer, the detector and the feedback chain, wired and loaded as in the top level

.include analog/fbdiv.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
vcpen cp_en 0 {vdd}
vclear window_clear 0 0

* reference from a 50 ohm source with 50 ps edges
vsrc src 0 pulse(0 {vdd} 1n 50p 50p 2n 4n)
rsrc src ref_in 50
xrefbuf ref_in ref vdd 0 refbuf
xref_div4 ref clk_logic vdd vdd 0 div4
cclk_logic clk_logic 0 10f

* feedback chain on a tank-like drive, as in the fbdiv bench
xbias en ib_cp ib_cml ib_buf ib_vco vdd 0 bias
xbuf_diode ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=0.5u
xvco_diode ib_vco ib_vco 0 0 sg13_lv_nmos w=8u l=0.5u
cw_ib_cml ib_cml 0 10f $ wire
cw_ib_cp ib_cp 0 10f $ wire
vip sp 0 sin({0.6*vdd} 0.4 8g 0 0 0)
vin sn 0 sin({0.6*vdd} 0.4 8g 0 0 180)
rsp sp inp 25
rsn sn inn 25
xfbdiv inp inn fb ib_cml vdd 0 fbdiv
xfb_div4 fb fb4 vdd vdd 0 div4
cfb4 fb4 0 10f

* detector, pump and lock window as the top level wires them, vctrl held at mid range
xpfd fb ref up upb dn dnb vdd 0 pfd
vvc vctrl 0 0.6
xcp up upb dn dnb cp_en ib_cp vctrl vdd 0 cp
xwindow up dn window_clear pulse_long vdd 0 lock_window
cpulse_long pulse_long 0 10f

cw_ref ref 0 12f $ wire, refbuf to pfd and div4
cw_fb fb 0 12f $ wire, fbdiv to pfd and div4
cw_up up 0 4f $ wire
cw_upb upb 0 4f $ wire
cw_dn dn 0 4f $ wire
cw_dnb dnb 0 4f $ wire


.options method=trap
