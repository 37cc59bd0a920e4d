* fbdiv bench: divide by 32 from a tank-like 8 GHz drive, first edge from a set state, speed limit
.include analog/fbdiv.spice

.param fin=8g amp=0.45 vcm=0.6

vdd vdd 0 {vdd}

* tank-like drive
vip sp 0 sin({vcm} {amp} {fin} 0 0 0)
vin sn 0 sin({vcm} {amp} {fin} 0 0 180)
rsp sp inp 25
rsn sn inn 25
iib vdd ib 50u

xfbdiv inp inn fb ib vdd 0 fbdiv

* fb load: PFD clock pin, div4 and route
xpfd pfd_q pfd_qn fb vdd vdd vdd 0 sg13g2_dfrbp_1
xdiv4 fb fb4 vdd vdd 0 div4
cw_fb fb 0 10f

* copy of the chain with one supply per block
vdd_cml vdd_cml 0 {vdd}
vdd_conv vdd_conv 0 {vdd}
vdd_div2 vdd_div2 0 {vdd}
vdd_div8 vdd_div8 0 {vdd}
vcp cp 0 sin({vcm} {amp} {fin} 0 0 0)
vcn cn 0 sin({vcm} {amp} {fin} 0 0 180)
rcp cp cinp 25
rcn cn cinn 25
icib vdd_cml cib 50u
xc_cml cinp cinn cc2p cc2n cib vdd_cml 0 cmldiv2
xc_conv cc2p cc2n cc2 vdd_conv 0 cml2cmos
xc_div2 cc2 cc4 vdd_div2 0 tspc_div2
xc_div8 cc4 cfb vdd_div8 0 tspc_div8
cc_c2p cc2p 0 4f
cc_c2n cc2n 0 4f
cc_c2 cc2 0 3f
cc_c4 cc4 0 4f
xc_pfd cpfd_q cpfd_qn cfb vdd vdd vdd 0 sg13g2_dfrbp_1
xc_div4 cfb cfb4 vdd vdd 0 div4
cc_fb cfb 0 10f

* start state: fb rises one input cycle after t=0
* cmldiv2 has its master high and its output low, so the slave turns c2p high in the
* first inn phase. cml2cmos follows from the operating point. Every TSPC stage has its
* clock low, q high and output low, so each stage toggles up on its first clock edge.
.ic v(xfbdiv.xcml.mp)={vdd} v(xfbdiv.xcml.mn)={vdd-0.4} v(xfbdiv.c2p)={vdd-0.4} v(xfbdiv.c2n)={vdd}
.ic v(xfbdiv.xdiv2.q)={vdd} v(xfbdiv.xdiv2.s1)=0 v(xfbdiv.xdiv2.s2)={vdd}
.ic v(xfbdiv.xdiv8.x1.q)={vdd} v(xfbdiv.xdiv8.x1.s1)=0 v(xfbdiv.xdiv8.x1.s2)={vdd}
.ic v(xfbdiv.xdiv8.x2.q)={vdd} v(xfbdiv.xdiv8.x2.s1)=0 v(xfbdiv.xdiv8.x2.s2)={vdd}
.ic v(xfbdiv.xdiv8.x3.q)={vdd} v(xfbdiv.xdiv8.x3.s1)=0 v(xfbdiv.xdiv8.x3.s2)={vdd}

* same state for the copy, whose dynamic nodes would otherwise float at the operating point
.ic v(xc_cml.mp)={vdd} v(xc_cml.mn)={vdd-0.4} v(cc2p)={vdd-0.4} v(cc2n)={vdd}
.ic v(xc_div2.q)={vdd} v(xc_div2.s1)=0 v(xc_div2.s2)={vdd}
.ic v(xc_div8.x1.q)={vdd} v(xc_div8.x1.s1)=0 v(xc_div8.x1.s2)={vdd}
.ic v(xc_div8.x2.q)={vdd} v(xc_div8.x2.s1)=0 v(xc_div8.x2.s2)={vdd}
.ic v(xc_div8.x3.q)={vdd} v(xc_div8.x3.s1)=0 v(xc_div8.x3.s2)={vdd}

.control
set wr_singlescale

save v(vdd) v(inp) v(inn) v(fb) v(xfbdiv.c2p) v(xfbdiv.c2n) v(xfbdiv.c2) v(xfbdiv.c4) i(vdd_cml) i(vdd_conv) i(vdd_div2) i(vdd_div8)

* 8 GHz, ten fb periods
let fin = 8e9
let tin = 1/fin
tran 2.5p 40n
let vh = v(vdd)[0]/2
let vlo = v(vdd)[0]*0.1
let vhi = v(vdd)[0]*0.9
let vd = v(inp) - v(inn)
let vc = v(xfbdiv.c2p) - v(xfbdiv.c2n)

* count and frequency
let fbhigh = v(fb) gt vh
let fbstep = deriv(fbhigh)
let fbup = fbstep * (fbstep gt 0)
meas tran fb_edges integ fbup from=0 to=40n
let fb_periods = floor(fb_edges + 0.5)
meas tran fb_t1 when v(fb)=$&vh rise=1
meas tran fb_t2 when v(fb)=$&vh rise=2
meas tran fb_t10 when v(fb)=$&vh rise=10
meas tran fb_f2 when v(fb)=$&vh fall=2
let fb_freq_mhz = 8/(fb_t10 - fb_t2)/1e6
let fb_ratio = fin/1e6/fb_freq_mhz
let fb_first_edge_ns = fb_t1*1e9
let fb_duty_pct = 100*(fb_f2 - fb_t2)/((fb_t10 - fb_t2)/8)
meas tran fb_rise trig v(fb) val=$&vlo rise=5 targ v(fb) val=$&vhi rise=5
meas tran fb_fall trig v(fb) val=$&vhi fall=5 targ v(fb) val=$&vlo fall=5
let fb_rise_ps = fb_rise*1e12
let fb_fall_ps = fb_fall*1e12

* stage delays, each taken modulo its input period
* The total comes from the causing edge instead. With the start state above, the
* second fb edge follows the input crossing 32 cycles after the first one.
meas tran t_in when vd=0 fall=20
meas tran t_c2p when vc=0 rise=20
meas tran t_c2 when v(xfbdiv.c2)=$&vh rise=20
meas tran t_c2f when v(xfbdiv.c2)=$&vh fall=1 td=$&t_c2
meas tran t_c2b when v(xfbdiv.c2)=$&vh rise=1 td=$&t_c2f
meas tran t_c4 when v(xfbdiv.c4)=$&vh rise=10
meas tran t_in1 when vd=0 fall=1
let x = (t_c2p - t_in)/tin
let cmldiv2_delay_ps = (x - floor(x))*tin*1e12
let x = (t_c2 - t_c2p)/(2*tin)
let cml2cmos_delay_ps = (x - floor(x))*2*tin*1e12
let x = (t_c4 - t_c2)/(2*tin)
let tspc_div2_delay_ps = (x - floor(x))*2*tin*1e12
let fb_delay_ps = (fb_t2 - t_in1 - 32*tin)*1e12
let tspc_div8_delay_ps = fb_delay_ps - cmldiv2_delay_ps - cml2cmos_delay_ps - tspc_div2_delay_ps
let c2_duty_pct = 100*(t_c2f - t_c2)/(t_c2b - t_c2)
let fb_first_trigger_ns = t_in1*1e9

* supply current per block, over eight fb periods
meas tran i_cml avg i(vdd_cml) from=$&fb_t2 to=$&fb_t10
meas tran i_conv avg i(vdd_conv) from=$&fb_t2 to=$&fb_t10
meas tran i_div2 avg i(vdd_div2) from=$&fb_t2 to=$&fb_t10
meas tran i_div8 avg i(vdd_div8) from=$&fb_t2 to=$&fb_t10
let cmldiv2_idd_ua = -i_cml*1e6
let cml2cmos_idd_ua = -i_conv*1e6
let tspc_div2_idd_ua = -i_div2*1e6
let tspc_div8_idd_ua = -i_div8*1e6
let fbdiv_power_mw = (cmldiv2_idd_ua + 50 + cml2cmos_idd_ua + tspc_div2_idd_ua + tspc_div8_idd_ua)*v(vdd)[0]*1e-3
meas tran c2_vmax max v(xfbdiv.c2p) from=$&fb_t2 to=$&fb_t10
meas tran c2_vmin min v(xfbdiv.c2p) from=$&fb_t2 to=$&fb_t10
let cmldiv2_swing_mv = (c2_vmax - c2_vmin)*1e3

echo "fb_periods = $&fb_periods"
echo "fb_freq_mhz = $&fb_freq_mhz"
echo "fb_ratio = $&fb_ratio"
echo "fb_first_edge_ns = $&fb_first_edge_ns"
echo "fb_first_trigger_ns = $&fb_first_trigger_ns"
echo "fb_duty_pct = $&fb_duty_pct"
echo "fb_rise_ps = $&fb_rise_ps"
echo "fb_fall_ps = $&fb_fall_ps"
echo "cmldiv2_delay_ps = $&cmldiv2_delay_ps"
echo "cml2cmos_delay_ps = $&cml2cmos_delay_ps"
echo "tspc_div2_delay_ps = $&tspc_div2_delay_ps"
echo "tspc_div8_delay_ps = $&tspc_div8_delay_ps"
echo "fb_delay_ps = $&fb_delay_ps"
echo "c2_duty_pct = $&c2_duty_pct"
echo "cmldiv2_swing_mv = $&cmldiv2_swing_mv"
echo "cmldiv2_idd_ua = $&cmldiv2_idd_ua"
echo "cml2cmos_idd_ua = $&cml2cmos_idd_ua"
echo "tspc_div2_idd_ua = $&tspc_div2_idd_ua"
echo "tspc_div8_idd_ua = $&tspc_div8_idd_ua"
echo "fbdiv_power_mw = $&fbdiv_power_mw"

* speed sweep, ratio 32 held over three fb periods, stops at the first failure
* Flags are shell variables because every tran opens a new plot. Edges are counted
* first, so no measure is asked for an edge that a failing divider never makes.
set fmax_ghz = 0
set divides_10g4 = 0
foreach f 8.5 9 9.5 10 10.4 11 12 13 14
  let fhz = $f*1e9
  alter @vip[sin] = [ 0.6 0.45 $&fhz 0 0 0 ]
  alter @vin[sin] = [ 0.6 0.45 $&fhz 0 0 180 ]
  alter @vcp[sin] = [ 0.6 0.45 $&fhz 0 0 0 ]
  alter @vcn[sin] = [ 0.6 0.45 $&fhz 0 0 180 ]
  let tstep = 1/(fhz*40)
  let tstop = 0.8e-9 + 112/fhz
  tran $&tstep $&tstop
  let fhz = $f*1e9
  let tstop = 0.8e-9 + 112/fhz
  let vh = v(vdd)[0]/2
  let fbhigh = v(fb) gt vh
  let fbstep = deriv(fbhigh)
  let fbup = fbstep * (fbstep gt 0)
  meas tran edges integ fbup from=0 to=$&tstop
  let nedge = floor(edges + 0.5)
  let pass = 0
  if nedge ge 3
    meas tran ta when v(fb)=$&vh rise=1
    meas tran tb when v(fb)=$&vh rise=$&nedge
    let ratio = (tb - ta)*fhz/(nedge - 1)
    let pass = abs(ratio - 32) lt 0.2
  end
  if pass
    set fmax_ghz = $f
    if $f eq 10.4
      set divides_10g4 = 1
    end
  else
    break
  end
end
echo "fmax_ghz = $fmax_ghz"
echo "divides_10g4 = $divides_10g4"
.endc
.end
