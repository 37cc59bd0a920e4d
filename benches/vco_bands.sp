Oscillator bands: every code at vctrl 0.35 and 0.85 V, with the tank's real loads

.include analog/vco.spice

vdd vdd 0 {vdd}
ven bias_en 0 {vdd}
vctrl vctrl 0 dc 0.35
vband0 band0 0 dc 0
vband1 band1 0 dc 0
vband2 band2 0 dc 0
vband3 band3 0 dc 0
vband4 band4 0 dc 0

* bias, with a stand-in for the pump's mirror input
xbias bias_en ib_cp ib_cml ib_buf ib_vco vdd 0 bias
xcp_diode ib_cp ib_cp 0 0 sg13_lv_nmos w=5u l=2u

xvco outp outn vctrl band0 band1 band2 band3 band4 ib_vco vdd 0 vco

* the tank's real loads: output buffer into 100 fF plus 20 fF of wire a side, and the first
* divider into its converter
xoutbuf outp outn clk_p clk_n ib_buf vdd 0 outbuf
cload_p clk_p 0 100f
cload_n clk_n 0 100f
cw_clk_p clk_p 0 20f $ wire
cw_clk_n clk_n 0 20f $ wire
xcml outp outn div_p div_n ib_cml vdd 0 cmldiv2
xconv div_p div_n div_out vdd 0 cml2cmos
cconv div_out 0 5f

cw_ib_cml ib_cml 0 10f $ wire
cw_ib_buf ib_buf 0 10f $ wire
cw_ib_vco ib_vco 0 10f $ wire

* divider state, as the loop bench sets it
.ic v(xcml.mp)={vdd} v(xcml.mn)={vdd-0.4} v(div_p)={vdd-0.4} v(div_n)={vdd}
.ic v(xconv.a0)={vdd/2+0.2} v(xconv.b0)={vdd/2-0.2}

* The tank starts from a 60 mV split about its own common mode, which the control block reads
* from the operating point. A split about any other level moves the varactor gates through
* their coupling caps, and they take several ns to settle back to vctrl.
.param tank_cm=0.75
.ic v(outp)={tank_cm+0.03} v(outn)={tank_cm-0.03}
.options method=trap

.control
set num_threads=1
op
let supply = v(vdd)
let common = v(outp)
set vsup = "$&supply"
alterparam tank_cm = $&common
reset
setplot const
destroy all

* Every vector that must outlive a run is made here, in the constants plot.
let supply_level = $vsup
let ftop = vector(32)*0
let fbottom = vector(32)*0
let failures = 0
let band = 0
let point = 0
let vc = 0
let rest = 0
let fresult = 0
let level0 = 0
let level1 = 0
let level2 = 0
let level3 = 0
let level4 = 0
let ftop_now = 0
let fbottom_now = 0

* ftop at vctrl 0.35 V, fbottom at 0.85 V
while band lt 32
  let rest = band
  let level4 = floor(rest/16)
  let rest = rest - 16*level4
  let level3 = floor(rest/8)
  let rest = rest - 8*level3
  let level2 = floor(rest/4)
  let rest = rest - 4*level2
  let level1 = floor(rest/2)
  let level0 = (rest - 2*level1)*supply_level
  let level1 = level1*supply_level
  let level2 = level2*supply_level
  let level3 = level3*supply_level
  let level4 = level4*supply_level
  alter vband0 dc = $&level0
  alter vband1 dc = $&level1
  alter vband2 dc = $&level2
  alter vband3 dc = $&level3
  alter vband4 dc = $&level4
  let point = 0
  while point lt 2
    let vc = 0.35 + 0.5*point
    alter vctrl dc = $&vc
    tran 2.2p 3.5n 0 2.2p
    let vd = v(outp) - v(outn)
    let t_first = -1
    let t_last = -1
    meas tran t_first when vd=0 rise=1 td=1.5n
    meas tran t_last when vd=0 rise=13 td=1.5n
    if t_first gt 1.5n and t_last gt t_first
      let fresult = 12/(t_last - t_first)/1e9
    else
      let fresult = -1
      let failures = failures + 1
      echo "error: no oscillation at code $&band vctrl $&vc"
    end
    if point eq 0
      let ftop[band] = fresult
    else
      let fbottom[band] = fresult
    end
    setplot const
    destroy all
    let point = point + 1
  end
  let band = band + 1
end

let band = 0
while band lt 32
  let ftop_now = ftop[band]
  let fbottom_now = fbottom[band]
  echo "f_c{$&band}_v035_ghz = $&ftop_now"
  echo "f_c{$&band}_v085_ghz = $&fbottom_now"
  let band = band + 1
end

if failures gt 0
  echo "error: $&failures runs did not oscillate"
end
.endc
.end
