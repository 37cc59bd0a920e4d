pump: small-signal charge share of detector and pump, from a sustained 30 ps error either way into the real vctrl network

* The varactor's tank side is an AC ground behind its coupling capacitors, so its level only
* sets their starting charge. A later .param (from the loop bench's measured tank) overrides it.
.param tank_cm=0.75

* The default solver, since KLU, which read the same shares to 0.01 point at tt, slow and fast in
* 14% less CPU, found no operating point at ss, 1.14 V, -40 C and 250 MHz.

vdd vdd 0 {vdd}
vss vss 0 0

* reference and fb with 50 ps edges, fb held 30 ps late or early from the first edge
.param fref_mhz=250
.param tref={1u/fref_mhz} t0=0.5n fb_error=30p
.csparam error_s={fb_error}
.csparam tref_s={tref}
vclock clock 0 pulse(0 {vdd} {t0} 50p 50p {tref/2-50p} {tref})
vfb_late fb_late 0 pulse(0 {vdd} {t0+fb_error} 50p 50p {tref/2-50p} {tref})
vfb_early fb_early 0 pulse(0 {vdd} {t0-fb_error} 50p 50p {tref/2-50p} {tref})

* Detector, pump and the vctrl network as at the top level, each with its own bias block.
* The pump's output comes out through a port, so the bench can read its current.
.subckt charge_point ref_src fb_src out vctrl tank_cm vdd vss
rref ref_src ref 50
rfb fb_src fb 50
vclear window_clear vss 0
xbias vdd ib_cp ib_cml ib_buf ib_vco vdd vss bias
xpfd fb ref up upb dn dnb vdd vss pfd
xcp up upb dn dnb vdd ib_cp out vdd vss cp
xlpf vctrl vss lpf
xpreset vss vss vss vctrl vdd vss vpreset
xwindow up dn window_clear pulse_long vdd vss lock_window
xvaractor tank_cm tank_cm vctrl vdd vss varactor

* other bias outputs into diodes like their consumers'
xdcml ib_cml ib_cml vss vss sg13_lv_nmos w=4u l=0.5u
xdbuf ib_buf ib_buf vss vss sg13_lv_nmos w=4u l=0.5u
xdvco ib_vco ib_vco vss vss sg13_lv_nmos w=8u l=0.5u

* wires between blocks
cw_ref ref vss 12f $ wire
cw_fb fb vss 12f $ wire
cw_up up vss 4f $ wire
cw_upb upb vss 4f $ wire
cw_dn dn vss 4f $ wire
cw_dnb dnb vss 4f $ wire
cw_pulse_long pulse_long vss 10f $ wire
cw_vctrl vctrl vss 15f $ wire
cw_ib_cp ib_cp vss 10f $ wire
.ends charge_point

vtank tank_cm 0 {tank_cm}

* The deck is read twice. With held=1 it holds only the held pumps and a spare filter, whose DC
* sweep sets each network's starting point. With held=0 it holds only the six copies for the
* transient, so neither part is solved with the other.
.param held=1
.param mid_late_035=0.35 mid_early_035=0.35 mid_late_060=0.6 mid_early_060=0.6
.param mid_late_085=0.85 mid_early_085=0.85
.if (held == 1)

* pumps held on one side each, for their DC currents at each point
vhold vctrl_hold 0 0.6
vsense_sink vctrl_hold out_sink_hold 0
vsense_source vctrl_hold out_source_hold 0
xbias_sink vdd ib_sink ib_cml_sink ib_buf_sink ib_vco_sink vdd vss bias
xcp_sink vss vdd vdd vss vdd ib_sink out_sink_hold vdd vss cp
xdcml_sink ib_cml_sink ib_cml_sink vss vss sg13_lv_nmos w=4u l=0.5u
xdbuf_sink ib_buf_sink ib_buf_sink vss vss sg13_lv_nmos w=4u l=0.5u
xdvco_sink ib_vco_sink ib_vco_sink vss vss sg13_lv_nmos w=8u l=0.5u
cw_ib_sink ib_sink vss 10f $ wire
xbias_source vdd ib_source ib_cml_source ib_buf_source ib_vco_source vdd vss bias
xcp_source vdd vss vss vdd vdd ib_source out_source_hold vdd vss cp
xdcml_source ib_cml_source ib_cml_source vss vss sg13_lv_nmos w=4u l=0.5u
xdbuf_source ib_buf_source ib_buf_source vss vss sg13_lv_nmos w=4u l=0.5u
xdvco_source ib_vco_source ib_vco_source vss vss sg13_lv_nmos w=8u l=0.5u
cw_ib_source ib_source vss 10f $ wire

* a spare filter held at DC across its zero resistor, which sets C1's offset
xlpf_zero zero_top vss lpf
vzero_top zero_top 0 0.1
vzero_mid xlpf_zero.mid 0 0

.else

* vctrl 0.35 V
xlate_035 clock fb_late out_late_035 vctrl_late_035 tank_cm vdd vss charge_point
vprobe_late_035 out_late_035 vctrl_late_035 0
xearly_035 clock fb_early out_early_035 vctrl_early_035 tank_cm vdd vss charge_point
vprobe_early_035 out_early_035 vctrl_early_035 0

* vctrl 0.6 V
xlate_060 clock fb_late out_late_060 vctrl_late_060 tank_cm vdd vss charge_point
vprobe_late_060 out_late_060 vctrl_late_060 0
xearly_060 clock fb_early out_early_060 vctrl_early_060 tank_cm vdd vss charge_point
vprobe_early_060 out_early_060 vctrl_early_060 0

* vctrl 0.85 V
xlate_085 clock fb_late out_late_085 vctrl_late_085 tank_cm vdd vss charge_point
vprobe_late_085 out_late_085 vctrl_late_085 0
xearly_085 clock fb_early out_early_085 vctrl_early_085 tank_cm vdd vss charge_point
vprobe_early_085 out_early_085 vctrl_early_085 0

* Each network starts at its point, except that C1 starts off by the zero resistor's drop at
* the pump's mean error current. Without that offset vctrl sits about 20 mV from its point.
.ic v(vctrl_late_035)=0.35 v(xlate_035.xlpf.mid)={mid_late_035}
.ic v(xlate_035.xvaractor.gate_p)=0.35 v(xlate_035.xvaractor.gate_n)=0.35
.ic v(vctrl_early_035)=0.35 v(xearly_035.xlpf.mid)={mid_early_035}
.ic v(xearly_035.xvaractor.gate_p)=0.35 v(xearly_035.xvaractor.gate_n)=0.35
.ic v(vctrl_late_060)=0.6 v(xlate_060.xlpf.mid)={mid_late_060}
.ic v(xlate_060.xvaractor.gate_p)=0.6 v(xlate_060.xvaractor.gate_n)=0.6
.ic v(vctrl_early_060)=0.6 v(xearly_060.xlpf.mid)={mid_early_060}
.ic v(xearly_060.xvaractor.gate_p)=0.6 v(xearly_060.xvaractor.gate_n)=0.6
.ic v(vctrl_late_085)=0.85 v(xlate_085.xlpf.mid)={mid_late_085}
.ic v(xlate_085.xvaractor.gate_p)=0.85 v(xlate_085.xvaractor.gate_n)=0.85
.ic v(vctrl_early_085)=0.85 v(xearly_085.xlpf.mid)={mid_early_085}
.ic v(xearly_085.xvaractor.gate_p)=0.85 v(xearly_085.xvaractor.gate_n)=0.85
.endif

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

dc vhold 0.35 0.85 0.25
let points = length(v(vctrl_hold))
if points ne 3
  echo "error: the held pumps' sweep has $&points points, not 3"
end
let sink = i(vsense_sink)
let source = -i(vsense_source)
let zero_ohm = -0.1 / i(vzero_top)[0]
echo "zero_ohm = $&zero_ohm"

* Each network's C1 offset. The late copy sinks, so its vctrl sits below C1 and C1 starts high.
* The early copy is the mirror image.
echo "* DC current of the held pumps (uA)" > pump_dc.txt
let k = 0
foreach tag 035 060 085
  let volts = v(vctrl_hold)[k]
  let sink_ua = sink[k] * 1e6
  let source_ua = source[k] * 1e6
  echo "sink_ua_v$tag = $&sink_ua" >> pump_dc.txt
  echo "source_ua_v$tag = $&source_ua" >> pump_dc.txt
  let mid_late = volts + sink[k] * error_s / tref_s * zero_ohm
  let mid_early = volts - source[k] * error_s / tref_s * zero_ohm
  alterparam mid_late_$tag = $&mid_late
  alterparam mid_early_$tag = $&mid_early
  let k = k + 1
end
alterparam held = 0
reset

* pumpmeas reads the 13th to 15th reference cycles, which end by 66.6 ns at 242 MHz. The pump
* settles over about 25 ns under a held error, so at slow and 0.85 V the sixth to eighth cycles
* read 3 points high. A 25 ps step limit read up to 2.7 points high at tt, while 5 ps read within
* 0.1 point of 10 ps.
tran 2p 66.8n 0 10p
foreach tag 035 060 085
  let vctrl_late = v(vctrl_late_$tag)
  let current_late = i(vprobe_late_$tag)
  let vctrl_early = v(vctrl_early_$tag)
  let current_early = i(vprobe_early_$tag)
  wrdata pump_v{$tag}.txt clock fb_late fb_early vctrl_late current_late vctrl_early current_early
end
.endc
.end
