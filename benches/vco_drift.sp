* vco_drift: control voltage needed after calibrating at one temperature extreme and running at the other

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

* The tank starts from a 60 mV split about its common mode at the corner's own temperature.
* The varactor gates start at vctrl and are corrected per run until they average vctrl,
* since the common mode moves with temperature.
.param gate_p_ic=0.6 gate_n_ic=0.6 tank_cm=0.75
.ic v(outp)={tank_cm+0.03} v(outn)={tank_cm-0.03} v(xvco.xvaractor.gate_p)={gate_p_ic} v(xvco.xvaractor.gate_n)={gate_n_ic}
.options method=trap

.control
set num_threads=1
op
let supply = v(vdd)
let common = v(outp)
set vsup = "$&supply"
alterparam tank_cm = $&common
setplot const
destroy all

* Every vector that must outlive a run is made here, in the constants plot.
* Runs are indexed temp*288 + code*9 + point, with temps -40 and 125 C. Points 0 to 7
* are vctrl 0.25 to 0.95 V in 0.1 V steps and point 8 is the search's mid tap.
let supply_level = $vsup
let vmid = 0.5*supply_level
let fmat = vector(576)*0
let state = vector(576)*0
let targets = vector(2)
let targets[0] = 8.0
let targets[1] = 7.75
let kept = vector(4)*0
let failures = 0
let fresh = 1
let round = 0
let index = 0
let temp_index = 0
let run_count = 0
let band = 0
let point = 0
let vc = 0
let rest = 0
let level0 = 0
let level1 = 0
let level2 = 0
let level3 = 0
let level4 = 0
let fresult = 0
let target = 0
let code = 0
let fcode = 0
let lower = 0
let upper = 0
let estimate = 0
let nearest = 0
let base = 0
let other = 0
let fa = 0
let fb = 0
let start_p = vector(2)*0
let start_n = vector(2)*0
let gate_p = 0
let gate_n = 0
let error_p = 0
let error_n = 0
let error_now = 0
let gate_error_max_mv = 0
let attempt = 0
let settled = 0

* search seeds, both band ends at the mid tap
foreach t 0 1
  let state[$t*288 + 8] = 1
  let state[$t*288 + 31*9 + 8] = 1
end

* Each round runs what is wanted, then asks for the codes the search still needs.
* The last round adds the kept codes' sweeps at the other temperature.
while fresh gt 0
  let index = 0
  while index lt 576
    if state[index] eq 1
      let temp_index = floor(index/288)
      let band = floor((index - 288*temp_index)/9)
      let point = index - 288*temp_index - 9*band
      if point eq 8
        let vc = vmid
      else
        let vc = 0.25 + 0.1*point
      end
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
      let attempt = 0
      let settled = 0
      while settled eq 0
        let gate_p = vc + start_p[temp_index]
        let gate_n = vc + start_n[temp_index]
        alterparam gate_p_ic = $&gate_p
        alterparam gate_n_ic = $&gate_n
        reset

        * reset restores the netlist, so temperature and sources are set after it
        if temp_index eq 0
          option temp=-40
        else
          option temp=125
        end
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
        let gate_p = -1
        let gate_n = -1
        meas tran t_first when vd=0 rise=1 td=1.5n
        meas tran t_last when vd=0 rise=13 td=1.5n
        meas tran gate_p avg v(xvco.xvaractor.gate_p) from=1.5n to=3.5n
        meas tran gate_n avg v(xvco.xvaractor.gate_n) from=1.5n to=3.5n
        if t_first gt 1.5n and t_last gt t_first
          let fresult = 12/(t_last - t_first)/1e9
        else
          let fresult = -1
        end
        let error_p = gate_p - vc
        let error_n = gate_n - vc
        let error_now = 1e3*((abs(error_p) gt abs(error_n))*abs(error_p) + (abs(error_p) le abs(error_n))*abs(error_n))
        let attempt = attempt + 1
        let run_count = run_count + 1
        if attempt ge 6 or (error_now lt 5 and fresult gt 0)
          let settled = 1
        else
          if fresult gt 0
            let start_p[temp_index] = start_p[temp_index] - error_p
            let start_n[temp_index] = start_n[temp_index] - 1.15*error_n
          else
            * Some start values stall the first time step, so a failed start is moved a little.
            let start_p[temp_index] = start_p[temp_index] + 0.013
            let start_n[temp_index] = start_n[temp_index] - 0.007
          end
        end
        setplot const
        destroy all
      end
      if fresult lt 0
        let failures = failures + 1
        echo "error: no oscillation at code $&band vctrl $&vc temp index $&temp_index"
      end
      let gate_error_max_mv = (error_now gt gate_error_max_mv)*error_now + (error_now le gate_error_max_mv)*gate_error_max_mv
      let fmat[index] = fresult
      let state[index] = 2
    end
    let index = index + 1
  end

  let fresh = 0
  foreach t 0 1
    foreach g 0 1
      let target = targets[$g]
      let base = $t*288 + 8
      * lower is the highest code measured above target, upper the lowest measured below
      let lower = -1
      let upper = 32
      let code = 0
      while code lt 32
        if state[base + 9*code] eq 2
          let fcode = fmat[base + 9*code]
          if fcode ge target
            let lower = code
          end
          if fcode lt target and upper eq 32
            let upper = code
          end
        end
        let code = code + 1
      end
      if lower ge 0 and upper le 31 and upper - lower gt 1
        * linear in 1/f^2, which is linear in C
        let fa = 1/fmat[base + 9*lower]^2
        let fb = 1/fmat[base + 9*upper]^2
        let estimate = lower + (upper - lower)*(1/target^2 - fa)/(fb - fa)
        let estimate = floor(estimate + 0.5)
        let estimate = estimate + (estimate le lower) - (estimate ge upper)
        let nearest = estimate
      else
        if lower lt 0
          let nearest = upper
        else
          if upper gt 31
            let nearest = lower
          else
            let nearest = lower
            if abs(fmat[base + 9*upper] - target) lt abs(fmat[base + 9*lower] - target)
              let nearest = upper
            end
          end
        end
      end
      foreach move -1 0 1
        let code = nearest + $move
        if code ge 0 and code le 31
          if state[base + 9*code] eq 0
            let state[base + 9*code] = 1
            let fresh = fresh + 1
          end
        end
      end
      let kept[$t*2 + $g] = nearest
    end
  end

  if fresh eq 0 and round lt 100
    foreach t 0 1
      foreach g 0 1
        let other = 1 - $t
        let code = kept[$t*2 + $g]
        let point = 0
        while point lt 8
          let index = other*288 + 9*code + point
          if state[index] eq 0
            let state[index] = 1
            let fresh = fresh + 1
          end
          let point = point + 1
        end
      end
    end
    let round = 100
  end
  let round = round + 1
end

if failures gt 0
  echo "error: $&failures runs did not oscillate"
  quit
end

* Every frequency measured goes to the log, and the post tool finds the kept codes and margins.
foreach t 0 1
  if $t eq 0
    set first = m40
  else
    set first = 125
  end
  let index = 0
  while index lt 288
    if state[$t*288 + index] eq 2
      let band = floor(index/9)
      let point = index - 9*band
      let fa = fmat[$t*288 + index]
      if point eq 8
        echo "f_mid_c{$&band}_at_{$first}_ghz = $&fa"
      else
        let vc = 250 + 100*point
        echo "f_c{$&band}_at_{$first}_v{$&vc}_ghz = $&fa"
      end
    end
    let index = index + 1
  end
  foreach g 0 1
    if $g eq 0
      set tag = 8000
    else
      set tag = 7750
    end
    let code = kept[$t*2 + $g]
    echo "code_{$tag}_at_{$first} = $&code"
  end
end

foreach g 0 1
  let target = targets[$g]
  echo "target_ghz = $&target"
end
echo "vmid_v = $&vmid"
echo "runs = $&run_count"
echo "gate_error_max_mv = $&gate_error_max_mv"
.endc
.end
