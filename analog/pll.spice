* forwarded-clock PLL, top level
.subckt pll ref_in band0 band1 band2 band3 band4 vc_hold vc_lo vc_hi cp_en bias_en fb4_rst_n
+ window_clear pulse_long clk_out_p clk_out_n clk_logic fb4 vdd vss
xbias bias_en ib_cp ib_cml ib_buf ib_vco vdd vss bias

* reference path
xrefbuf ref_in ref vdd vss refbuf
xrefdiv ref clk_logic vdd vdd vss div4

* detector, pump, filter
* Frequency falls as vctrl rises, so a late fb must sink charge. The detector's inputs are
* swapped for that, which keeps its outputs wired straight into the pump and each switch pair
* making before it breaks, as the drivers' skew is sized for.
xpfd fb ref up upb dn dnb vdd vss pfd
xcp up upb dn dnb cp_en ib_cp vctrl vdd vss cp
xlpf vctrl vss lpf
xpreset vc_hold vc_lo vc_hi vctrl vdd vss vpreset
xwindow up dn window_clear pulse_long vdd vss lock_window

* oscillator and its taps
xvco outp outn vctrl band0 band1 band2 band3 band4 ib_vco vdd vss vco
xoutbuf outp outn clk_out_p clk_out_n ib_buf vdd vss outbuf
xfbdiv outp outn fb ib_cml vdd vss fbdiv
xfbdiv4 fb fb4 fb4_rst_n vdd vss div4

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
.ends
