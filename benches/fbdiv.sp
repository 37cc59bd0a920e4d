* fbdiv bench: divide by 32 at the tank's swing, start state, delay, power and speed range
* At the top of the band (code 0, vctrl 0.35 V, the tank with its real loads) each side swings
* 0.44 to 0.52 V around 0.6 vdd over the corners, so 0.4 V is the low end. 25 ohm a side is
* near the tank's sqrt(L/C).
.param fin=8g amp=0.4 vcm={0.6*vdd}

vdd vdd 0 {vdd}
ven en 0 {vdd}

* bias, with the outputs that the chain does not use parked at vdd
xbias en vdd ib_cml vdd vdd vdd 0 bias
cw_ib ib 0 10f $ wire

* tank-like drive
vip sp 0 sin({vcm} {amp} {fin} 0 0 0)
vin sn 0 sin({vcm} {amp} {fin} 0 0 180)
rsp sp inp 25
rsn sn inn 25

* the chain as the fbdiv parent wires it, with one supply per block
vdd_cml vdd_cml 0 {vdd}
vdd_conv vdd_conv 0 {vdd}
vdd_div2 vdd_div2 0 {vdd}
vdd_div8 vdd_div8 0 {vdd}
vib ib_cml ib 0
xcml inp inn c2p c2n ib vdd_cml 0 cmldiv2
xconv c2p c2n c2 vdd_conv 0 cml2cmos
xdiv2 c2 c4 vdd_div2 0 tspc_div2
xdiv8 c4 fb vdd_div8 0 tspc_div8
cw_c2p c2p 0 4f
cw_c2n c2n 0 4f
cw_c2 c2 0 3f
cw_c4 c4 0 4f

* fb load: PFD clock pin, div4 and route
xpfd pfd_q pfd_qn fb vdd vdd vdd 0 sg13g2_dfrbp_1
xdiv4 fb fb4 vdd vdd 0 div4
cw_fb fb 0 12f

* start state, the same as the loop bench's
* cmldiv2 holds its master high and its output low, so the slave turns c2p high in the
* first inn phase. The converter's coupled inputs start where that output state puts them.
* Every TSPC stage starts with its output high and falls on its first clock edge, so fb
* falls at the 8th c2 edge and first rises at the 16th.
.ic v(xcml.mp)={vdd} v(xcml.mn)={vdd-0.4} v(c2p)={vdd-0.4} v(c2n)={vdd}
.ic v(xconv.a0)={vdd/2+0.2} v(xconv.b0)={vdd/2-0.2}
.ic v(xdiv2.q)=0 v(xdiv2.s1)={vdd} v(xdiv2.s2)={vdd}
.ic v(xdiv8.x1.q)=0 v(xdiv8.x1.s1)=0 v(xdiv8.x1.s2)={vdd}
.ic v(xdiv8.x2.q)=0 v(xdiv8.x2.s1)=0 v(xdiv8.x2.s2)={vdd}
.ic v(xdiv8.x3.q)=0 v(xdiv8.x3.s1)=0 v(xdiv8.x3.s2)={vdd}

.options method=trap

.control
set num_threads=1
set wr_singlescale

save v(vdd) v(inp) v(inn) v(fb) v(c2p) v(c2n) v(c2) v(c4) i(vdd_cml) i(vdd_conv) i(vdd_div2) i(vdd_div8) i(vib)

* 8 GHz, five fb periods
let fin = 8e9
let tin = 1/fin
tran 2.5p 26n 0 2.5p
let vh = v(vdd)[0]/2
let vlo = v(vdd)[0]*0.1
let vhi = v(vdd)[0]*0.9
let vd = v(inp) - v(inn)
let vc = v(c2p) - v(c2n)

* fb rising edges, counted from the samples so that no measure asks for a missing edge
let fbhigh = v(fb) gt vh
let n = length(fbhigh)
let fbup = (fbhigh[1,n-1] - fbhigh[0,n-2]) gt 0.5
let fb_periods = floor(mean(fbup)*length(fbup) + 0.5) - 1
if fb_periods lt 5
  echo "error: only $&fb_periods fb periods at 8 GHz"
  quit 1
end
meas tran fb_t1 when v(fb)=$&vh rise=1
meas tran fb_t2 when v(fb)=$&vh rise=2
meas tran fb_t3 when v(fb)=$&vh rise=3
meas tran fb_t6 when v(fb)=$&vh rise=6
meas tran fb_f3 when v(fb)=$&vh fall=4
let fb_freq_mhz = 3/(fb_t6 - fb_t3)/1e6
let fb_ratio = fin/1e6/fb_freq_mhz
let fb_first_edge_ns = fb_t1*1e9
let first_period_cycles = (fb_t2 - fb_t1)*fin
let fb_duty_pct = 100*(fb_f3 - fb_t3)/((fb_t6 - fb_t3)/3)
meas tran fb_rise trig v(fb) val=$&vlo rise=5 targ v(fb) val=$&vhi rise=5
meas tran fb_fall trig v(fb) val=$&vhi fall=5 targ v(fb) val=$&vlo fall=5
let fb_rise_ps = fb_rise*1e12
let fb_fall_ps = fb_fall*1e12

* divider delay
* fb rise 2 comes from the 32nd rising crossing of the CML output, which the slave makes
* in the second half of an input cycle. The delay runs from the tank's rising crossing at
* the start of that cycle.
meas tran t_in_rise when vd=0 rise=3
meas tran t_cml32 when vc=0 rise=32
let phase = t_in_rise - tin*floor(t_in_rise/tin)
let t_cause = phase + tin*floor((t_cml32 - phase)/tin)
let delay_ns = (fb_t2 - t_cause)*1e9
let fb_delay_ps = delay_ns*1e3

* stage delays, each taken modulo its input period, from the tank's rising crossing
meas tran t_c2 when v(c2)=$&vh rise=20
meas tran t_c2f when v(c2)=$&vh fall=1 td=$&t_c2
meas tran t_c2b when v(c2)=$&vh rise=1 td=$&t_c2f
meas tran t_c2p when vc=0 rise=20
meas tran t_c4 when v(c4)=$&vh rise=10
let x = (t_c2p - phase)/tin
let cmldiv2_delay_ps = (x - floor(x))*tin*1e12
let x = (t_c2 - t_c2p)/(2*tin)
let cml2cmos_delay_ps = (x - floor(x))*2*tin*1e12
let x = (t_c4 - t_c2)/(2*tin)
let tspc_div2_delay_ps = (x - floor(x))*2*tin*1e12
let tspc_div8_delay_ps = fb_delay_ps - cmldiv2_delay_ps - cml2cmos_delay_ps - tspc_div2_delay_ps
let c2_duty_pct = 100*(t_c2f - t_c2)/(t_c2b - t_c2)

* supply current per block, over three fb periods
meas tran i_cml avg i(vdd_cml) from=$&fb_t3 to=$&fb_t6
meas tran i_conv avg i(vdd_conv) from=$&fb_t3 to=$&fb_t6
meas tran i_div2 avg i(vdd_div2) from=$&fb_t3 to=$&fb_t6
meas tran i_div8 avg i(vdd_div8) from=$&fb_t3 to=$&fb_t6
meas tran i_ib avg i(vib) from=$&fb_t3 to=$&fb_t6
let cmldiv2_idd_ua = -i_cml*1e6
let cml2cmos_idd_ua = -i_conv*1e6
let tspc_div2_idd_ua = -i_div2*1e6
let tspc_div8_idd_ua = -i_div8*1e6
let ib_cml_ua = i_ib*1e6
let fbdiv_power_mw = (cmldiv2_idd_ua + ib_cml_ua + cml2cmos_idd_ua + tspc_div2_idd_ua + tspc_div8_idd_ua)*v(vdd)[0]*1e-3
meas tran c2_vmax max v(c2p) from=$&fb_t3 to=$&fb_t6
meas tran c2_vmin min v(c2p) from=$&fb_t3 to=$&fb_t6
let cmldiv2_swing_mv = (c2_vmax - c2_vmin)*1e3

echo "fb_periods = $&fb_periods"
echo "fb_freq_mhz = $&fb_freq_mhz"
echo "fb_ratio = $&fb_ratio"
echo "fb_first_edge_ns = $&fb_first_edge_ns"
echo "first_period_cycles = $&first_period_cycles"
echo "fb_duty_pct = $&fb_duty_pct"
echo "fb_rise_ps = $&fb_rise_ps"
echo "fb_fall_ps = $&fb_fall_ps"
echo "delay_ns = $&delay_ns"
echo "cmldiv2_delay_ps = $&cmldiv2_delay_ps"
echo "cml2cmos_delay_ps = $&cml2cmos_delay_ps"
echo "tspc_div2_delay_ps = $&tspc_div2_delay_ps"
echo "tspc_div8_delay_ps = $&tspc_div8_delay_ps"
echo "c2_duty_pct = $&c2_duty_pct"
echo "cmldiv2_swing_mv = $&cmldiv2_swing_mv"
echo "cmldiv2_idd_ua = $&cmldiv2_idd_ua"
echo "ib_cml_ua = $&ib_cml_ua"
echo "cml2cmos_idd_ua = $&cml2cmos_idd_ua"
echo "tspc_div2_idd_ua = $&tspc_div2_idd_ua"
echo "tspc_div8_idd_ua = $&tspc_div8_idd_ua"
echo "fbdiv_power_mw = $&fbdiv_power_mw"

* every period at 8 GHz must be 32 cycles
let periods_ok = 1
let k = 1
while k le 5
  let kn = k + 1
  meas tran ta when v(fb)=$&vh rise=$&k
  meas tran tb when v(fb)=$&vh rise=$&kn
  if abs((tb - ta)*fin - 32) gt 0.25
    let periods_ok = 0
  end
  let k = k + 1
end
if periods_ok eq 0
  echo "error: an fb period at 8 GHz is not 32 input cycles"
  quit 1
end

* Vectors that outlive a run are made in the constants plot.
let supply = v(vdd)[0]
set vsup = "$&supply"
setplot const
let vhalf = $vsup/2
let common = 0.6*$vsup
let swing = 0.4
let lowest = 0
let highest = 65
let point = 64
let step = 1
let direction = 0
let next_point = 0
let ok = 0
let fmax_ghz = 0
let run = 0
let fhz = 0
let fnow = 0
let tstep = 0
let tstop = 0
let tsettle = 0

* Speed range on the grid 8 + 6 k/64 GHz, the points a six-fold halving of 8 to 14 GHz can
* reach, and the result is the highest point that passes, as a bisection gives it. 14 GHz
* is tried first. Below it the search starts at 10.34 GHz, the first point above the row's
* limit, and steps away by 1, 2, 4 points until the verdict changes, then halves.
* After 128 input cycles of start-up, the next four fb rises must come 32 input cycles apart
* within a quarter cycle. The start-up count matters near the limit, where the converter's
* coupled inputs take about 10 ns to settle at slow.
while highest - lowest gt 1
  let fnow = 8 + 6*point/64
  let fhz = fnow*1e9
  let tstep = 1/(fhz*32)
  let tsettle = 1e-9 + 128/fhz
  let tstop = 1e-9 + 256/fhz
  alter @vip[sin] = [ $&common $&swing $&fhz 0 0 0 ]
  alter @vin[sin] = [ $&common $&swing $&fhz 0 0 180 ]
  tran $&tstep $&tstop 0 $&tstep
  let h = v(fb) gt vhalf
  let n = length(h)
  let up = ((h[1,n-1] - h[0,n-2]) gt 0.5) and (time[1,n-1] gt tsettle)
  let rises = floor(mean(up)*length(up) + 0.5)
  set passed = 0
  if rises ge 4
    meas tran r1 when v(fb)=$&vhalf rise=1 td=$&tsettle
    meas tran r2 when v(fb)=$&vhalf rise=2 td=$&tsettle
    meas tran r3 when v(fb)=$&vhalf rise=3 td=$&tsettle
    meas tran r4 when v(fb)=$&vhalf rise=4 td=$&tsettle
    let e1 = abs((r2 - r1)*fhz - 32)
    let e2 = abs((r3 - r2)*fhz - 32)
    let e3 = abs((r4 - r3)*fhz - 32)
    if e1 lt 0.25 and e2 lt 0.25 and e3 lt 0.25
      set passed = 1
    end
  end
  setplot const
  destroy all
  echo "sweep_$&run: $&fnow GHz, pass $passed"
  let ok = $passed
  if ok eq 1
    let lowest = point
  else
    let highest = point
  end
  if run eq 0
    let point = 25
  else
    if direction eq 0
      let direction = 2*ok - 1
    end
    let next_point = floor((lowest + highest)/2)
    if (direction eq 1 and ok eq 1) or (direction lt 0 and ok eq 0)
      let next_point = point + direction*step
      let step = 2*step
      if next_point ge highest or next_point le lowest
        let next_point = floor((lowest + highest)/2)
        let direction = 2
      end
    else
      let direction = 2
    end
    let point = next_point
  end
  let run = run + 1
end
let fmax_ghz = 8 + 6*lowest/64
echo "fmax_ghz = $&fmax_ghz"

* bottom of the band at the swing of code 31 with vctrl at 0.85 V, 0.33 V a side at tt
let fnow = 7.1
let fhz = fnow*1e9
let swing = 0.33
let tstep = 1/(fhz*32)
let tsettle = 1e-9 + 128/fhz
let tstop = 1e-9 + 256/fhz
alter @vip[sin] = [ $&common $&swing $&fhz 0 0 0 ]
alter @vin[sin] = [ $&common $&swing $&fhz 0 0 180 ]
tran $&tstep $&tstop 0 $&tstep
let h = v(fb) gt vhalf
let n = length(h)
let up = ((h[1,n-1] - h[0,n-2]) gt 0.5) and (time[1,n-1] gt tsettle)
let rises = floor(mean(up)*length(up) + 0.5)
set passed = 0
if rises ge 4
  meas tran r1 when v(fb)=$&vhalf rise=1 td=$&tsettle
  meas tran r2 when v(fb)=$&vhalf rise=2 td=$&tsettle
  meas tran r3 when v(fb)=$&vhalf rise=3 td=$&tsettle
  meas tran r4 when v(fb)=$&vhalf rise=4 td=$&tsettle
  let e1 = abs((r2 - r1)*fhz - 32)
  let e2 = abs((r3 - r2)*fhz - 32)
  let e3 = abs((r4 - r3)*fhz - 32)
  if e1 lt 0.25 and e2 lt 0.25 and e3 lt 0.25
    set passed = 1
  end
end
echo "bottom_band_ok = $passed"
.endc
.end
