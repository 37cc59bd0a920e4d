Device stress: largest terminal voltage of the tank's devices, code 0 at vctrl 0.35 V and the lock code

.include analog/vco.spice

.param code=0 vc=0.35 tank_cm=0.75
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

* output buffer into 100 fF plus 20 fF of wire a side
xbuf outp outn clk_p clk_n ib_buf vdd 0 outbuf
cload_p clk_p 0 100f
cload_n clk_n 0 100f
cw_clk_p clk_p 0 20f $ wire
cw_clk_n clk_n 0 20f $ wire

* first divider and its converter
xcml outp outn div_p div_n ib_cml vdd 0 cmldiv2
xconv div_p div_n div_out vdd 0 cml2cmos
cconv div_out 0 5f

cw_ib_cml ib_cml 0 10f $ wire
cw_ib_buf ib_buf 0 10f $ wire
cw_ib_vco ib_vco 0 10f $ wire

* divider state, as the loop bench sets it
.ic v(xcml.mp)={vdd} v(xcml.mn)={vdd-0.4} v(div_p)={vdd-0.4} v(div_n)={vdd}
.ic v(xconv.a0)={vdd/2+0.2} v(xconv.b0)={vdd/2-0.2}

* gates at vctrl, tank split 60 mV about its operating point
.ic v(xvco.xvaractor.gate_p)={vc} v(xvco.xvaractor.gate_n)={vc}
.ic v(outp)={tank_cm+0.03} v(outn)={tank_cm-0.03}

.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

op
let common = v(outp)
alterparam tank_cm = $&common
reset
setplot const
destroy all

* lock code
* The same search as the buffer bench: codes 0 and 31, then five halvings at vctrl 0.6 V,
* and the nearer of the two codes either side of 8.0 GHz is kept.
let fcode = vector(32)*0
let low = 0
let high = 31
let probe = 0
let tries = 0
let fnow = 0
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
  quit 1
end
let lock_code = high
if fcode[low] - 8.0 lt 8.0 - fcode[high]
  let lock_code = low
end
echo "lock_code = $&lock_code"

* the two conditions
* Each run settles for 15 ns, since the varactor gates and the swing take that long, and
* writes every node of benches/stress_devices.txt over the last 3 ns.
let codes = vector(2)
let codes[0] = 0
let codes[1] = lock_code
let controls = vector(2)
let controls[0] = 0.35
let controls[1] = 0.6
let k = 0
let code_now = 0
let vc_now = 0
while k lt 2
  let code_now = codes[k]
  let vc_now = controls[k]
  alterparam code = $&code_now
  alterparam vc = $&vc_now
  reset
  tran 2.5p 18n 15n 2.5p
  if k eq 0
    set table = "stress_code0.txt"
  else
    set table = "stress_lock.txt"
  end
  wrdata $table v(outp) v(outn) v(vdd) v(band0) v(band1) v(band2) v(band3) v(band4) v(ib_vco)
  + v(xvco.xbank.vhi) v(xvco.xbank.off0) v(xvco.xbank.off1) v(xvco.xbank.off2) v(xvco.xbank.off3) v(xvco.xbank.off4)
  + v(xvco.xbank.sw0_p) v(xvco.xbank.sw0_n) v(xvco.xbank.sw1_p) v(xvco.xbank.sw1_n) v(xvco.xbank.sw2_p)
  + v(xvco.xbank.sw2_n) v(xvco.xbank.sw3_p) v(xvco.xbank.sw3_n) v(xvco.xbank.sw4_p) v(xvco.xbank.sw4_n)
  + v(xvco.xcore.tail) v(xvco.xcore.tail_gate)
  + v(xvco.xvaractor.gate_p) v(xvco.xvaractor.gate_n) v(xvco.xvaractor.channel) v(xvco.xvaractor.reference)
  + v(xvco.xvaractor.sink_gate)
  + v(xcml.ckp) v(xcml.ckn) v(xcml.vck) v(xcml.mtrack) v(xcml.mhold) v(xcml.strack) v(xcml.shold)
  + v(xcml.tail_m) v(xcml.tail_s)
  + v(xbuf.gp) v(xbuf.gn) v(xbuf.dp) v(xbuf.dn) v(xbuf.tail_pre)
  setplot const
  destroy all
  let k = k + 1
end
.endc
.end
