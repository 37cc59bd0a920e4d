outbuf bench: the buffer on the oscillator at the lock code and at code 31, swing, duty, tank load, current and drain peak

.include analog/vco.spice

.param code=16 vc=0.6 tank_cm=0.75
.param bit0={code - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)} bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)} bit4={floor(code/16) - 2*floor(code/32)}

vdd vdd 0 {vdd}
ven bias_en 0 {vdd}
vvc vctrl 0 {vc}
vb0 band0 0 {vdd*bit0}
vb1 band1 0 {vdd*bit1}
vb2 band2 0 {vdd*bit2}
vb3 band3 0 {vdd*bit3}
vb4 band4 0 {vdd*bit4}

* bias, with a stand-in for the pump's mirror input
xbias bias_en ib_cp ib_cml ib_buf ib_vco vdd 0 bias
xcp_diode ib_cp ib_cp 0 0 sg13_lv_nmos w=5u l=2u

xvco outp outn vctrl band0 band1 band2 band3 band4 ib_vco vdd 0 vco

* the buffer on its own supply, metered at the tank
vmeas_p outp bufp 0
vmeas_n outn bufn 0
vdd_buf vdd_buf 0 {vdd}
xdut bufp bufn clk_p clk_n ib_buf vdd_buf 0 outbuf

* load: 100 fF plus 20 fF of wire a side
cload_p clk_p 0 100f
cload_n clk_n 0 100f
cw_clk_p clk_p 0 20f $ wire
cw_clk_n clk_n 0 20f $ wire

* the first divider and its converter, the tank's other load
xcml outp outn div_p div_n ib_cml vdd 0 cmldiv2
xconv div_p div_n div_out vdd 0 cml2cmos
cconv div_out 0 5f

cw_ib_cml ib_cml 0 10f $ wire
cw_ib_buf ib_buf 0 10f $ wire
cw_ib_vco ib_vco 0 10f $ wire

* Known answers for the meters: 20 fF in parallel with 5 kohm, driven from the tank's own
* voltage, and a 45% pulse of 0.3 V at 8 GHz.
.param fpulse=8e9
eref ref 0 bufp 0 1
vmeas_ref ref ref_load 0
cref ref_load 0 20f
rref ref_load 0 5k
vduty duty_ref 0 pulse(-0.3 0.3 0 10p 10p {0.45/fpulse - 10p} {1/fpulse})

* divider state, as the loop bench sets it
.ic v(xcml.mp)={vdd} v(xcml.mn)={vdd-0.4} v(div_p)={vdd-0.4} v(div_n)={vdd}
.ic v(xconv.a0)={vdd/2+0.2} v(xconv.b0)={vdd/2-0.2}

* Gates at vctrl and the tank split 60 mV about its common mode from the operating point,
* so the coupling capacitors start near their settled charge.
.ic v(xvco.xvaractor.gate_p)={vc} v(xvco.xvaractor.gate_n)={vc}
.ic v(outp)={tank_cm+0.03} v(outn)={tank_cm-0.03}

.options method=trap

.control
set num_threads=1
op
let common = v(outp)
alterparam tank_cm = $&common
reset
setplot const
destroy all

* picks of the worst, in both orders
let pair = vector(2)
let pair[0] = 0.3
let pair[1] = 0.6
let low_first = vecmin(pair)
let high_first = vecmax(pair)
let pair[0] = 0.6
let pair[1] = 0.3
let low_second = vecmin(pair)
let high_second = vecmax(pair)
if low_first ne 0.3 or low_second ne 0.3 or high_first ne 0.6 or high_second ne 0.6
  echo "error: the worst of two values is not picked in both orders"
end

* lock code
* The code whose band is nearest 8.0 GHz at vctrl 0.6 V. Frequency falls as the code rises,
* so after codes 0 and 31 five halvings leave the last code above 8.0 GHz and the first at
* or below it, and the nearer of the two is taken.
let fcode = vector(32)*0
let low = 0
let high = 31
let probe = 0
let tries = 0
let fnow = 0
let vc_now = 0.6
alterparam vc = 0.6
while tries lt 7
  if tries eq 0
    let probe = 0
  end
  if tries eq 1
    let probe = 31
  end
  if tries gt 1
    let probe = floor((low + high)/2)
  end
  alterparam code = $&probe
  reset
  tran 2.5p 3n 0 2.5p
  let vt = v(outp) - v(outn)
  meas tran t_first when vt=0 rise=1 td=1.5n
  meas tran t_last when vt=0 rise=10 td=1.5n
  let fnow = 9/(t_last - t_first)/1e9
  let fcode[probe] = fnow
  echo "f_search_c{$&probe}_ghz = $&fnow"
  if tries gt 1
    if fnow gt 8.0
      let low = probe
    else
      let high = probe
    end
  end
  setplot const
  destroy all
  let tries = tries + 1
end
if fcode[0] le 8.0 or fcode[31] gt 8.0
  echo "error: no band holds 8.0 GHz at vctrl 0.6 V (code 0 at $&fcode[0], code 31 at $&fcode[31] GHz)"
end

let lock_code = high
if fcode[low] - 8.0 lt 8.0 - fcode[high]
  let lock_code = low
end
echo "lock_code = $&lock_code"

* the two cases, read over the last 1.5 ns
let codes = vector(2)
let codes[0] = lock_code
let codes[1] = 31
let controls = vector(2)
let controls[0] = 0.6
let controls[1] = 0.85
let swings = vector(2)
let duties = vector(2)
let loads = vector(2)
let currents = vector(2)
let drains = vector(2)
let k = 0
let t_stop = 6n
let t_from = 4.5n
let code_now = 0
let swing_now = 0
while k lt 2
  let code_now = codes[k]
  let vc_now = controls[k]
  alterparam code = $&code_now
  alterparam vc = $&vc_now
  reset
  tran 2.5p 6n 0 2.5p
  let last = time[length(time) - 1]
  if last lt t_stop - 1p
    echo "error: the run stopped at $&last s"
  end

  let vt = v(outp) - v(outn)
  let vo = v(clk_p) - v(clk_n)
  let cm = (v(outp) + v(outn))/2
  meas tran tank_peak max vt from=$&t_from to=$&t_stop
  meas tran tank_cm avg cm from=$&t_from to=$&t_stop
  meas tran out_peak max vo from=$&t_from to=$&t_stop
  meas tran out_trough min vo from=$&t_from to=$&t_stop
  let pair[0] = out_peak
  let pair[1] = -out_trough
  let swing_now = vecmin(pair)

  * highest drain, of both outputs and of the known pulse
  * The coils let the drains rise above vdd, and the kit's limit of 1.6 V from drain to bulk
  * is not checked by the models.
  let node = 0
  while node lt 3
    if node eq 0
      let top = v(clk_p)
    end
    if node eq 1
      let top = v(clk_n)
    end
    if node eq 2
      let top = v(duty_ref)
    end
    meas tran top_max max top from=$&t_from to=$&t_stop
    if node lt 2
      let pair[node] = top_max
    else
      echo "meter_top_v = $&top_max"
      if abs(top_max - 0.3) gt 1m
        echo "error: the peak meter reads $&top_max V against 0.3 V"
      end
    end
    let node = node + 1
  end
  let drain_now = vecmax(pair)

  * duty over eight cycles, of the output and of a known 45% pulse
  let signal = 0
  while signal lt 2
    if signal eq 0
      let crossing = vo
    else
      let crossing = v(duty_ref)
    end
    meas tran t_rise1 when crossing=0 rise=1 td=$&t_from
    meas tran t_fall1 when crossing=0 fall=1 td=$&t_rise1
    meas tran t_rise9 when crossing=0 rise=9 td=$&t_from
    meas tran t_fall9 when crossing=0 fall=1 td=$&t_rise9
    let cycle = (t_rise9 - t_rise1)/8
    let duty_now = 50*((t_fall1 - t_rise1) + (t_fall9 - t_rise9))/cycle
    if signal eq 0
      let period = cycle
      let duty = duty_now
      let from_cycle = t_rise1
      let to_cycle = t_rise9
    else
      echo "meter_duty_pct = $&duty_now"
      if abs(duty_now - 45) gt 0.2
        echo "error: the duty meter reads $&duty_now % against 45 %"
      end
    end
    let signal = signal + 1
  end
  let freq = 1e-9/period

  * tank load a side, from the fundamental of the metered current against the tank's voltage,
  * and of a known 20 fF and 5 kohm
  let w = 2*pi/period
  let cos_w = cos(w*time)
  let sin_w = sin(w*time)
  let side_c = vector(2)
  let side_r = vector(2)
  let side = 0
  while side lt 3
    if side eq 0
      let v_side = v(bufp)
      let i_side = i(vmeas_p)
    end
    if side eq 1
      let v_side = v(bufn)
      let i_side = i(vmeas_n)
    end
    if side eq 2
      let v_side = v(bufp)
      let i_side = i(vmeas_ref)
    end
    let vc_int = v_side*cos_w
    let vs_int = v_side*sin_w
    let ic_int = i_side*cos_w
    let is_int = i_side*sin_w
    meas tran a_vc integ vc_int from=$&from_cycle to=$&to_cycle
    meas tran a_vs integ vs_int from=$&from_cycle to=$&to_cycle
    meas tran a_ic integ ic_int from=$&from_cycle to=$&to_cycle
    meas tran a_is integ is_int from=$&from_cycle to=$&to_cycle
    let c_now = 1e15*(a_ic*a_vs - a_is*a_vc)/(a_vc^2 + a_vs^2)/w
    let r_now = (a_vc^2 + a_vs^2)/(a_ic*a_vc + a_is*a_vs)
    if side lt 2
      let side_c[side] = c_now
      let side_r[side] = r_now
    else
      echo "meter_ref_ff = $&c_now"
      if abs(c_now - 20) gt 0.4 or abs(r_now - 5k) gt 100
        echo "error: the load meter reads $&c_now fF and $&r_now ohm against 20 fF and 5 kohm"
      end
    end
    let side = side + 1
  end
  let load_c = vecmax(side_c)
  let load_kohm = vecmin(side_r)/1k

  meas tran i_buf avg i(vdd_buf) from=$&t_from to=$&t_stop
  let current = -1000*i_buf

  let swings[k] = swing_now
  let duties[k] = duty
  let loads[k] = load_c
  let currents[k] = current
  let drains[k] = drain_now
  if k eq 0
    echo "tank_cm_lock_v = $&tank_cm"
    echo "tank_peak_lock_v = $&tank_peak"
    echo "freq_lock_ghz = $&freq"
    echo "swing_lock_v = $&swing_now"
    echo "duty_lock_pct = $&duty"
    echo "tank_load_lock_ff = $&load_c"
    echo "tank_load_r_lock_kohm = $&load_kohm"
    echo "i_supply_lock_ma = $&current"
    echo "drain_peak_lock_v = $&drain_now"
  else
    echo "tank_cm_c31_v = $&tank_cm"
    echo "tank_peak_c31_v = $&tank_peak"
    echo "freq_c31_ghz = $&freq"
    echo "swing_c31_v = $&swing_now"
    echo "duty_c31_pct = $&duty"
    echo "tank_load_c31_ff = $&load_c"
    echo "tank_load_r_c31_kohm = $&load_kohm"
    echo "i_supply_c31_ma = $&current"
    echo "drain_peak_c31_v = $&drain_now"
  end
  setplot const
  destroy all
  let k = k + 1
end

* worst of the two cases
let swing_min_v = vecmin(swings)
let tank_load_max_ff = vecmax(loads)
let duty_low_pct = vecmin(duties)
let duty_high_pct = vecmax(duties)
let i_supply_max_ma = vecmax(currents)
let drain_peak_max_v = vecmax(drains)
print swing_min_v tank_load_max_ff duty_low_pct duty_high_pct i_supply_max_ma drain_peak_max_v
.endc
.end
