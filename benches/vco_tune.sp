* vco_tune: oscillator frequency against band code and vctrl

.include analog/vco.spice

vdd vdd 0 {vdd}
ven bias_en 0 {vdd}
vctrl vctrl 0 dc 0.6
vband0 band0 0 dc 0
vband1 band1 0 dc 0
vband2 band2 0 dc 0
vband3 band3 0 dc 0
vband4 band4 0 dc 0

* bias, with a stand-in for the pump's mirror input
xbias bias_en ib_cp ib_cml ib_buf ib_vco vdd 0 bias
xcp_diode ib_cp ib_cp 0 0 sg13_lv_nmos w=5u l=2u

* the oscillator on its own supply, for its current
vdd_vco vdd_vco 0 {vdd}
xvco outp outn vctrl band0 band1 band2 band3 band4 ib_vco vdd_vco 0 vco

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

* small-signal probes for the start-up margin, idle in the transient runs
iprobe_p 0 outp dc 0 ac 0.5
iprobe_n outn 0 dc 0 ac 0.5

* core replica on its own supply, held at the tank's common mode
vdd_replica vdd_replica 0 {vdd}
xbias_replica bias_en ib_cp_replica ib_cml_replica ib_buf_replica ib_replica vdd_replica 0 bias
xcp_diode_replica ib_cp_replica ib_cp_replica 0 0 sg13_lv_nmos w=5u l=2u
xcml_diode_replica ib_cml_replica ib_cml_replica 0 0 sg13_lv_nmos w=4u l=0.5u
xbuf_diode_replica ib_buf_replica ib_buf_replica 0 0 sg13_lv_nmos w=4u l=0.5u
vcm_replica cm_replica 0 dc 0.6
vdrive_p drive_p cm_replica dc 0 ac 0.5
vdrive_n cm_replica drive_n dc 0 ac 0.5
xreplica drive_p drive_n ib_replica vdd_replica 0 vco_core

* The tank starts from a 60 mV split about its own common mode, read from the operating point,
* so the varactor gates start at vctrl and need not settle through their feed.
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
let fmat = vector(96)*0
let wanted = vector(96)*0
let targets = vector(2)
let targets[0] = 8.0
let targets[1] = 7.75
let best = vector(2)
let amp = 0
let failures = 0
let idd = 0
let pass = 1
let index = 0
let band = 0
let point = 0
let vc = 0
let supply_level = $vsup
let level0 = 0
let level1 = 0
let level2 = 0
let level3 = 0
let level4 = 0
let rest = 0
let fresult = 0
let target = 0
let x = 0
let xl = 0
let xu = 0
let lower = 0
let estimate = 0
let near = 0
let amp_c0 = 0
let amp_c31 = 0
let vcm_c0 = 0
let vcm_c31 = 0
let g_total = 0
let g_core = 0
let margin = 0
let tank_cm = 0

foreach code 0 1 2 4 8 15 16 31
  let wanted[$code*3] = 1
  let wanted[$code*3+1] = 1
  let wanted[$code*3+2] = 1
end

* pass 1 runs the fixed codes, pass 2 the neighbours of the codes nearest 8.0 and 7.75 GHz
while pass le 2
  let index = 0
  while index lt 96
    if wanted[index] eq 1
      let band = floor(index/3)
      let point = index - 3*band
      let vc = 0.35 + 0.25*point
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
      if band eq 0 and point eq 0
        let amp_run = -1
        let vcm_run = -1
        meas tran amp_run max vd from=2.5n to=3.5n
        meas tran vcm_run avg v(outp) from=1.5n to=3.5n
        let amp_c0 = amp_run
        let vcm_c0 = vcm_run
      end
      if band eq 31 and point eq 2
        let amp_run = -1
        let vcm_run = -1
        meas tran amp_run max vd from=2.5n to=3.5n
        meas tran vcm_run avg v(outp) from=1.5n to=3.5n
        let amp_c31 = amp_run
        let vcm_c31 = vcm_run
      end
      if band eq 16 and point eq 1
        let amp_run = -1
        let idd_run = 1
        meas tran amp_run max vd from=2.5n to=3.5n
        meas tran idd_run avg i(vdd_vco) from=1.5n to=3.5n
        let amp = amp_run
        let idd = -idd_run*1e3
      end
      let fmat[index] = fresult
      let wanted[index] = 2
      setplot const
      destroy all
    end
    let index = index + 1
  end

  if pass eq 1
    * nearest code by linear interpolation in 1/f^2, which is linear in C
    foreach t 0 1
      let x = 1/targets[$t]^2
      let lower = 0
      let estimate = 31
      foreach upper 1 2 4 8 15 16 31
        let xl = 1/fmat[lower*3+1]^2
        let xu = 1/fmat[$upper*3+1]^2
        if x ge xl and x le xu
          let estimate = lower + ($upper - lower)*(x - xl)/(xu - xl)
        end
        let lower = $upper
      end
      let best[$t] = floor(estimate + 0.5)
      foreach step -1 0 1
        let near = best[$t] + $step
        if near ge 0 and near le 31
          let wanted[near*3] = wanted[near*3] + (wanted[near*3] eq 0)
          let wanted[near*3+1] = wanted[near*3+1] + (wanted[near*3+1] eq 0)
          let wanted[near*3+2] = wanted[near*3+2] + (wanted[near*3+2] eq 0)
        end
      end
    end
  end
  let pass = pass + 1
end

* every code measured, for the post tool, which finds the lock points, Kvco and span
let index = 0
while index lt 96
  if wanted[index] eq 2
    let band = floor(index/3)
    let point = index - 3*band
    let vc = 35 + 25*point
    let fresult = fmat[index]
    echo "f_c{$&band}_v0{$&vc}_ghz = $&fresult"
  end
  let index = index + 1
end
foreach t 0 1
  let target = targets[$t]
  echo "target_ghz = $&target"
end

if failures gt 0
  echo "error: $&failures runs did not oscillate"
  quit
end

echo "amp_diff_c16_v060_v = $&amp"
echo "amp_diff_c0_v035_v = $&amp_c0"
echo "amp_diff_c31_v085_v = $&amp_c31"
echo "vcm_c0_v035_v = $&vcm_c0"
echo "vcm_c31_v085_v = $&vcm_c31"
echo "idd_c16_v060_ma = $&idd"

* Start-up margin is the replica core's negative conductance over the loss of the whole
* oscillator without it, both at the idle operating point and the running frequency.
foreach edge 0 31
  if $edge eq 0
    alter vband0 dc = 0
    alter vband1 dc = 0
    alter vband2 dc = 0
    alter vband3 dc = 0
    alter vband4 dc = 0
    alter vctrl dc = 0.35
    let fresult = fmat[0]
  else
    alter vband0 dc = $vsup
    alter vband1 dc = $vsup
    alter vband2 dc = $vsup
    alter vband3 dc = $vsup
    alter vband4 dc = $vsup
    alter vctrl dc = 0.85
    let fresult = fmat[95]
  end
  op
  let tank_cm = v(outp)
  alter vcm_replica dc = $&tank_cm
  setplot const
  destroy all
  let fresult = fresult*1e9
  set frequency = "$&fresult"
  ac lin 1 $frequency $frequency
  let g_total = real(0.5/(v(outp) - v(outn)))
  let g_core = real(-i(vdrive_p))
  let margin = -g_core/(g_total - g_core)
  echo "startup_margin_c{$edge} = $&margin"
  setplot const
  destroy all
end
.endc
.end
