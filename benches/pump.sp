pump: charge per pulse of detector and pump into the real vctrl network, against an ideal pulse of the pump's own current

* The varactor's tank side is an AC ground behind its coupling capacitors, so its level only
* sets their starting charge. A later .param (from the loop bench's measured tank) overrides it.
.param tank_cm=0.75

vdd vdd 0 {vdd}
vss vss 0 0

* reference through 50 ohm with 50 ps edges
* fb is in phase at t0, which clears the detector's power-up state, then 150 ps late for
* three reference edges, then in phase again.
.param fref_mhz=250
.param tref={1u/fref_mhz} t0=2n
vclock clock 0 pulse(0 {vdd} {t0} 50p 50p {tref/2-50p} {tref})
vclock_late clock_late 0 pulse(0 {vdd} {t0+150p} 50p 50p {tref/2-50p} {tref})
bfb fb_src 0 v = (time > t0 + 0.75*tref && time < t0 + 3.75*tref) ? v(clock_late) : v(clock)

* ideal pulse shape, 0 to 1 V over exactly 150 ps, aligned with the detector's dn rise
.param edge=t0+390p
vshape shape 0 pwl(0 0 {edge+tref} 0 {edge+tref+10p} 1 {edge+tref+150p} 1 {edge+tref+160p} 0
+ {edge+2*tref} 0 {edge+2*tref+10p} 1 {edge+2*tref+150p} 1 {edge+2*tref+160p} 0
+ {edge+3*tref} 0 {edge+3*tref+10p} 1 {edge+3*tref+150p} 1 {edge+3*tref+160p} 0)

* pump held sinking, for its DC current at each point
vhold_on hold_on 0 {vdd}
vhold_off hold_off 0 0
xbias_hold vdd ib_hold ib_cml_hold ib_buf_hold ib_vco_hold vdd vss bias
xcp_hold hold_off hold_on hold_on hold_off vdd ib_hold vctrl_hold vdd vss cp
vhold vctrl_hold 0 0.6
cw_ib_hold ib_hold vss 10f $ wire
xdcml_hold ib_cml_hold ib_cml_hold vss vss sg13_lv_nmos w=4u l=0.5u
xdbuf_hold ib_buf_hold ib_buf_hold vss vss sg13_lv_nmos w=4u l=0.5u
xdvco_hold ib_vco_hold ib_vco_hold vss vss sg13_lv_nmos w=8u l=0.5u

* vctrl 0.35 V: detector and pump on transistors, wired as at the top level
rref_035 clock ref_035 50
rfb_035 fb_src fb_035 50
xbias_035 vdd ib_035 ib_cml_035 ib_buf_035 ib_vco_035 vdd vss bias
xpfd_035 fb_035 ref_035 up_035 upb_035 dn_035 dnb_035 vdd vss pfd
xcp_035 up_035 upb_035 dn_035 dnb_035 vdd ib_035 out_035 vdd vss cp
vprobe_035 out_035 vctrl_035 0
xlpf_035 vctrl_035 vss lpf
xpreset_035 vss vss vss vctrl_035 vdd vss vpreset
xvaractor_035 tank_035 tank_035 vctrl_035 vdd vss varactor
vtank_035 tank_035 0 {tank_cm}
cw_up_035 up_035 vss 4f $ wire
cw_upb_035 upb_035 vss 4f $ wire
cw_dn_035 dn_035 vss 4f $ wire
cw_dnb_035 dnb_035 vss 4f $ wire
cw_vctrl_035 vctrl_035 vss 15f $ wire
cw_ib_035 ib_035 vss 10f $ wire
xdcml_035 ib_cml_035 ib_cml_035 vss vss sg13_lv_nmos w=4u l=0.5u
xdbuf_035 ib_buf_035 ib_buf_035 vss vss sg13_lv_nmos w=4u l=0.5u
xdvco_035 ib_vco_035 ib_vco_035 vss vss sg13_lv_nmos w=8u l=0.5u

* vctrl 0.35 V: the same network from an ideal pulse, its gain set from the held pump
gideal_035 ideal_out_035 0 shape 0 1m
vprobe_ideal_035 ideal_out_035 vctrl_ideal_035 0
xlpf_ideal_035 vctrl_ideal_035 vss lpf
xpreset_ideal_035 vss vss vss vctrl_ideal_035 vdd vss vpreset
xvaractor_ideal_035 tank_ideal_035 tank_ideal_035 vctrl_ideal_035 vdd vss varactor
vtank_ideal_035 tank_ideal_035 0 {tank_cm}
cw_vctrl_ideal_035 vctrl_ideal_035 vss 15f $ wire

* vctrl 0.6 V
rref_060 clock ref_060 50
rfb_060 fb_src fb_060 50
xbias_060 vdd ib_060 ib_cml_060 ib_buf_060 ib_vco_060 vdd vss bias
xpfd_060 fb_060 ref_060 up_060 upb_060 dn_060 dnb_060 vdd vss pfd
xcp_060 up_060 upb_060 dn_060 dnb_060 vdd ib_060 out_060 vdd vss cp
vprobe_060 out_060 vctrl_060 0
xlpf_060 vctrl_060 vss lpf
xpreset_060 vss vss vss vctrl_060 vdd vss vpreset
xvaractor_060 tank_060 tank_060 vctrl_060 vdd vss varactor
vtank_060 tank_060 0 {tank_cm}
cw_up_060 up_060 vss 4f $ wire
cw_upb_060 upb_060 vss 4f $ wire
cw_dn_060 dn_060 vss 4f $ wire
cw_dnb_060 dnb_060 vss 4f $ wire
cw_vctrl_060 vctrl_060 vss 15f $ wire
cw_ib_060 ib_060 vss 10f $ wire
xdcml_060 ib_cml_060 ib_cml_060 vss vss sg13_lv_nmos w=4u l=0.5u
xdbuf_060 ib_buf_060 ib_buf_060 vss vss sg13_lv_nmos w=4u l=0.5u
xdvco_060 ib_vco_060 ib_vco_060 vss vss sg13_lv_nmos w=8u l=0.5u

gideal_060 ideal_out_060 0 shape 0 1m
vprobe_ideal_060 ideal_out_060 vctrl_ideal_060 0
xlpf_ideal_060 vctrl_ideal_060 vss lpf
xpreset_ideal_060 vss vss vss vctrl_ideal_060 vdd vss vpreset
xvaractor_ideal_060 tank_ideal_060 tank_ideal_060 vctrl_ideal_060 vdd vss varactor
vtank_ideal_060 tank_ideal_060 0 {tank_cm}
cw_vctrl_ideal_060 vctrl_ideal_060 vss 15f $ wire

* vctrl 0.85 V
rref_085 clock ref_085 50
rfb_085 fb_src fb_085 50
xbias_085 vdd ib_085 ib_cml_085 ib_buf_085 ib_vco_085 vdd vss bias
xpfd_085 fb_085 ref_085 up_085 upb_085 dn_085 dnb_085 vdd vss pfd
xcp_085 up_085 upb_085 dn_085 dnb_085 vdd ib_085 out_085 vdd vss cp
vprobe_085 out_085 vctrl_085 0
xlpf_085 vctrl_085 vss lpf
xpreset_085 vss vss vss vctrl_085 vdd vss vpreset
xvaractor_085 tank_085 tank_085 vctrl_085 vdd vss varactor
vtank_085 tank_085 0 {tank_cm}
cw_up_085 up_085 vss 4f $ wire
cw_upb_085 upb_085 vss 4f $ wire
cw_dn_085 dn_085 vss 4f $ wire
cw_dnb_085 dnb_085 vss 4f $ wire
cw_vctrl_085 vctrl_085 vss 15f $ wire
cw_ib_085 ib_085 vss 10f $ wire
xdcml_085 ib_cml_085 ib_cml_085 vss vss sg13_lv_nmos w=4u l=0.5u
xdbuf_085 ib_buf_085 ib_buf_085 vss vss sg13_lv_nmos w=4u l=0.5u
xdvco_085 ib_vco_085 ib_vco_085 vss vss sg13_lv_nmos w=8u l=0.5u

gideal_085 ideal_out_085 0 shape 0 1m
vprobe_ideal_085 ideal_out_085 vctrl_ideal_085 0
xlpf_ideal_085 vctrl_ideal_085 vss lpf
xpreset_ideal_085 vss vss vss vctrl_ideal_085 vdd vss vpreset
xvaractor_ideal_085 tank_ideal_085 tank_ideal_085 vctrl_ideal_085 vdd vss varactor
vtank_ideal_085 tank_ideal_085 0 {tank_cm}
cw_vctrl_ideal_085 vctrl_ideal_085 vss 15f $ wire

* every network starts at its point, C1 and the varactor gates too
.ic v(vctrl_035)=0.35 v(xlpf_035.mid)=0.35 v(xvaractor_035.gate_p)=0.35 v(xvaractor_035.gate_n)=0.35
.ic v(vctrl_ideal_035)=0.35 v(xlpf_ideal_035.mid)=0.35
.ic v(xvaractor_ideal_035.gate_p)=0.35 v(xvaractor_ideal_035.gate_n)=0.35
.ic v(vctrl_060)=0.6 v(xlpf_060.mid)=0.6 v(xvaractor_060.gate_p)=0.6 v(xvaractor_060.gate_n)=0.6
.ic v(vctrl_ideal_060)=0.6 v(xlpf_ideal_060.mid)=0.6
.ic v(xvaractor_ideal_060.gate_p)=0.6 v(xvaractor_ideal_060.gate_n)=0.6
.ic v(vctrl_085)=0.85 v(xlpf_085.mid)=0.85 v(xvaractor_085.gate_p)=0.85 v(xvaractor_085.gate_n)=0.85
.ic v(vctrl_ideal_085)=0.85 v(xlpf_ideal_085.mid)=0.85
.ic v(xvaractor_ideal_085.gate_p)=0.85 v(xvaractor_ideal_085.gate_n)=0.85

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* the held pump's sink current at each point sets that point's ideal source
foreach tag 035 060 085
  let volts = $tag / 100
  alter vhold dc = $&volts
  op
  let sink = -i(vhold)
  let sink_ua = sink * 1e6
  echo "icp_sink_ua_v$tag = $&sink_ua"
  alter gideal_$tag gain = $&sink
end

* The pump sinks, so the ideal source drives current from vctrl to ground as the pump does.
* pumpmeas reads 30 ns from half a nanosecond before the first ideal pulse (5.9 ns at 250 MHz
* and 6.0 ns at 242 MHz), so the run stops half a nanosecond after that.
tran 2p 36.5n 0 10p
foreach tag 035 060 085
  let vctrl = v(vctrl_$tag)
  let current = i(vprobe_$tag)
  let vctrl_ideal = v(vctrl_ideal_$tag)
  let current_ideal = i(vprobe_ideal_$tag)
  wrdata pump_v{$tag}.txt vctrl current vctrl_ideal current_ideal
end
.endc
.end
