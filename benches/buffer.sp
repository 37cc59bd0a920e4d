buffer bench: duty cycle of the output buffer on the oscillator at the lock code

.include analog/vco.spice

.param fref_mhz=250
.csparam target_ghz={32*fref_mhz/1000}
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

* buffer and its load of 100 fF plus 20 fF of wire a side
xdut outp outn clk_p clk_n ib_buf vdd 0 outbuf
cload_p clk_p 0 100f
cload_n clk_n 0 100f
cw_clk_p clk_p 0 20f $ wire
cw_clk_n clk_n 0 20f $ wire

* first divider and its converter, the tank's other load
xcml outp outn div_p div_n ib_cml vdd 0 cmldiv2
xconv div_p div_n div_out vdd 0 cml2cmos
cconv div_out 0 5f

cw_ib_cml ib_cml 0 10f $ wire
cw_ib_buf ib_buf 0 10f $ wire
cw_ib_vco ib_vco 0 10f $ wire

* divider state, as the loop bench sets it
.ic v(xcml.mp)={vdd} v(xcml.mn)={vdd-0.4} v(div_p)={vdd-0.4} v(div_n)={vdd}
.ic v(xconv.a0)={vdd/2+0.2} v(xconv.b0)={vdd/2-0.2}

* Gates at vctrl, their oscillating average, and the tank split 60 mV about its common mode
* from the operating point, so the coupling capacitors start near their settled charge.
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

* lock code
* The code whose band is nearest 32 fref (8.0 GHz) at vctrl 0.6 V. Frequency falls as the
* code rises, so after codes 0 and 31 five halvings leave the last code above the target and
* the first at or below it, and the nearer of the two is taken.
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
    if fnow gt target_ghz
      let low = probe
    else
      let high = probe
    end
  end
  setplot const
  destroy all
  let tries = tries + 1
end
if fcode[0] le target_ghz or fcode[31] gt target_ghz
  echo "error: no band holds $&target_ghz GHz at vctrl 0.6 V (code 0 at $&fcode[0], code 31 at $&fcode[31] GHz)"
end

let lock_code = high
if fcode[low] - target_ghz lt target_ghz - fcode[high]
  let lock_code = low
end
echo "lock_code = $&lock_code"

* output at the lock code
* We read 16 cycles from 7.5 ns, since the gates start at their oscillating average. In 30 ns
* runs of this deck at slow (nominal and two mismatch samples) the duty moved by less than 0.03%
* after 7 ns, while the tank's frequency still crept up by about 7 MHz.
let t_stop = 10n
let t_from = 7.5n
let cycles = 16
alterparam code = $&lock_code
reset
tran 2.5p 10n 0 2.5p
let last = time[length(time) - 1]
if last lt t_stop - 1p
  echo "error: the run stopped at $&last s"
end

let vd = v(clk_p) - v(clk_n)
let rises = cycles + 1
meas tran t_read when vd=0 rise=1 td=$&t_from
meas tran t_read_end when vd=0 rise=$&rises td=$&t_from

* whole cycles only, from the sample before the first rise to the one after the last
let first = mean(time lt t_read)*length(time) - 1
let after = mean(time le t_read_end)*length(time)
let first = floor(first + 0.5)
let after = floor(after + 0.5)
let time_cut = time[first, after]
let vd_cut = vd[first, after]
set run_plot = $curplot
setplot new
let time = {$run_plot}.time_cut
let vd = {$run_plot}.vd_cut
setscale time
set wr_singlescale
set wr_vecnames
wrdata buffer_duty.txt vd
.endc
.end
