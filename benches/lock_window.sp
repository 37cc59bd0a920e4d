lock_window: shortest flagged up and dn pulse from a real detector, and flags over lock-like pulses

vdd vdd 0 {vdd}
vss vss 0 0

* detector, pump and window
* Each input is a trial source for the threshold search in series with a periodic source for
* the lock-like run, so one detector serves both. The control block holds the one not in use at 0.
vref_trial ref_src ref_lock_src pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 5n 0 5.05n {vdd} 7n {vdd} 7.05n 0
+ 9n 0 9.05n {vdd} 11n {vdd} 11.05n 0)
vfb_trial fb_src fb_lock_src pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 5n 0 5.05n {vdd} 7n {vdd} 7.05n 0
+ 9n 0 9.05n {vdd} 11n {vdd} 11.05n 0)
vclear_trial clear_src clear_lock_src pwl(0 {vdd} 4.4n {vdd} 4.5n 0 8n 0 8.1n {vdd} 8.4n {vdd} 8.5n 0)
vref_lock ref_lock_src 0 pulse(0 {vdd} 0.84n 50p 50p 1.95n 4.02n)
vfb_lock fb_lock_src 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
vclear_lock clear_lock_src 0 pulse(0 {vdd} 3.4n 100p 100p 0.4n 4n)
rref ref_src ref 50
rfb fb_src fb 50
rclear clear_src clear 2k $ about a kit flop's output
xpfd fb ref up upb dn dnb vdd vss pfd
xwindow up dn clear pulse_long vdd vss lock_window

* pump as the detector's load on its own bias block, vctrl held at mid range
xbias vdd ib ib_cml ib_buf ib_vco vdd vss bias
vvc vctrl 0 0.6
xcp up upb dn dnb vdd ib vctrl vdd vss cp
cw_ib ib vss 10f $ wire

* stand-ins for the mirror inputs of the other bias outputs
xdcml ib_cml ib_cml vss vss sg13_lv_nmos w=4u l=0.5u
xdbuf ib_buf ib_buf vss vss sg13_lv_nmos w=4u l=0.5u
xdvco ib_vco ib_vco vss vss sg13_lv_nmos w=8u l=0.5u
cw_up up vss 4f $ wire
cw_upb upb vss 4f $ wire
cw_dn dn vss 4f $ wire
cw_dnb dnb vss 4f $ wire
cload pulse_long vss 10f $ logic input and wire

* input load
* One window takes a ramp on up and, once up is low again, one on dn, each from an ideal source.
* The charge each source delivers is integrated, so the figure includes the Miller charge.
vprobe_up probe_up 0 pwl(0 0 2n 0 2.1n {vdd} 4n {vdd} 4.1n 0)
vprobe_dn probe_dn 0 pwl(0 0 6n 0 6.1n {vdd})
xprobe probe_up probe_dn vdd probe_flag vdd vss lock_window

.control
set num_threads=1
option noinit
save v(vdd) v(up) v(dn) v(pulse_long) vprobe_up#branch vprobe_dn#branch
op
let supply = v(vdd)
let half = supply / 2
set supply = "$&supply"
set half = "$&half"

* threshold search
* Each run has three cycles at 250 MHz. The first is the up trial's pulse with clear held while
* the detector leaves its power-up state, the second is the up trial, and after a clear the third
* is the dn trial, ref early. Run 0 tries 1.8 ns on both sides, which must be flagged. A pulse as
* long as its flag took to rise is surely flagged, so that is the top of each side's bracket. The
* flag rises about 0.4 ns after the threshold at tt and 0.5 ns at slow, so the bracket reaches
* 1.024 ns below the top, or to no delay, and eight halvings leave 4 ps.
* Every tran opens a new plot, so the search keeps its state in the const plot.
set bracket = 1.024e-9
set halvings = 8
alter @vref_lock[pulse] = [ 0 0 0.84e-9 50e-12 50e-12 1.95e-9 4.02e-9 ]
alter @vfb_lock[pulse] = [ 0 0 1e-9 50e-12 50e-12 1.95e-9 4e-9 ]
alter @vclear_lock[pulse] = [ 0 0 3.4e-9 100e-12 100e-12 0.4e-9 4e-9 ]
setplot const
compose shape values 0 50e-12 2e-9 2.05e-9
compose level values 0 1 1 0
let level = level * $supply
compose delay values 1.8e-9 1.8e-9
compose low values 0 0
compose high values 0 0
compose width_high values 0 0
compose seen_low values 0 0
let run = 0
while run le $halvings
  if run gt 0
    let const.delay = (low + high) / 2
  end

  * fb leads by the up delay in cycles 1 and 2, ref by the dn delay in cycle 3
  compose ref_edges values 1e-9 5e-9 9e-9
  compose fb_edges values 1e-9 5e-9 9e-9
  let fb_edges[2] = 9e-9 + delay[1]
  let ref_edges[0] = 1e-9 + delay[0]
  let ref_edges[1] = 5e-9 + delay[0]
  let ref_wave = vector(26) * 0
  let fb_wave = vector(26) * 0
  let point = 0
  while point lt 12
    let edge = floor(point / 4)
    let step = point - 4 * edge
    let ref_wave[2 + 2 * point] = ref_edges[edge] + shape[step]
    let ref_wave[3 + 2 * point] = level[step]
    let fb_wave[2 + 2 * point] = fb_edges[edge] + shape[step]
    let fb_wave[3 + 2 * point] = level[step]
    let point = point + 1
  end
  set ref_points = ( $&ref_wave )
  set fb_points = ( $&fb_wave )
  alter @vref_trial[pwl] = [ $ref_points ]
  alter @vfb_trial[pwl] = [ $fb_points ]
  tran 10p 13n

  foreach side 0 1
    if $side eq 0
      set node = up
      set from = 4.8e-9
      set sample = 7.9e-9
    else
      set node = dn
      set from = 8.8e-9
      set sample = 12.9e-9
    end
    let flag_level = -1
    let start = -1
    let finish = -1
    meas tran flag_level find v(pulse_long) at=$sample
    meas tran start when v($node)=$half rise=1 td=$from
    meas tran finish when v($node)=$half fall=1 td=$from
    if flag_level lt 0
      echo "error: pulse_long was not read in run $&run on $node"
      quit 1
    end
    if finish le start
      echo "error: no whole $node pulse in run $&run"
      quit 1
    end
    let width = finish - start
    if run eq 0
      if flag_level lt $half
        echo "error: a $node pulse of $&width s is not flagged"
        quit 1
      end
      let flag_rise = -1
      meas tran flag_rise when v(pulse_long)=$half rise=1 td=$from
      if flag_rise lt start
        echo "error: no flag edge on $node in run 0"
        quit 1
      end
      let top = flag_rise - start - (width - const.delay[$side])
      let const.high[$side] = top
      let const.low[$side] = top - $bracket
      if const.low[$side] lt 0
        let const.low[$side] = 0
      end
      let const.width_high[$side] = flag_rise - start
    else
      if flag_level gt $half
        let const.high[$side] = const.delay[$side]
        let const.width_high[$side] = width
      else
        let const.low[$side] = const.delay[$side]
        let const.seen_low[$side] = 1
      end
    end
  end
  destroy all
  let const.run = const.run + 1
end

* The bracket's bottom was never tried, so a search that was flagged every time has no threshold.
foreach side 0 1
  if $side eq 0
    set node = up
  else
    set node = dn
  end
  if const.seen_low[$side] eq 0
    echo "error: every $node trial was flagged, so the threshold is below the bracket"
    quit 1
  end
  let threshold = const.width_high[$side] * 1e9
  echo "threshold_{$node}_ns = $&threshold"
end

* lock-like run
* fb starts 160 ps early and walks 20 ps later every cycle, so it is 100 ps early in cycle 3, on
* time in cycle 8 (the bare reset pulse, which must not be flagged) and 100 ps late in cycle 13.
* clear is pulsed in every cycle after the sample, so each cycle's flag is counted on its own.
alter @vref_trial[pwl] = [ 0 0 1e-9 0 2e-9 0 3e-9 0 4e-9 0 5e-9 0 6e-9 0 7e-9 0 8e-9 0 9e-9 0 10e-9 0 11e-9 0 12e-9 0 ]
alter @vfb_trial[pwl] = [ 0 0 1e-9 0 2e-9 0 3e-9 0 4e-9 0 5e-9 0 6e-9 0 7e-9 0 8e-9 0 9e-9 0 10e-9 0 11e-9 0 12e-9 0 ]
alter @vclear_trial[pwl] = [ 0 0 4.4e-9 0 4.5e-9 0 8e-9 0 8.1e-9 0 8.4e-9 0 ]
alter @vref_lock[pulse] = [ 0 $supply 0.84e-9 50e-12 50e-12 1.95e-9 4.02e-9 ]
alter @vfb_lock[pulse] = [ 0 $supply 1e-9 50e-12 50e-12 1.95e-9 4e-9 ]
alter @vclear_lock[pulse] = [ 0 $supply 3.4e-9 100e-12 100e-12 0.4e-9 4e-9 ]
tran 10p 72n
let flags = 0
let cycle = 2
while cycle lt 18
  let flag_level = -1
  let sample = 3.3e-9 + 4e-9 * cycle
  meas tran flag_level find v(pulse_long) at=$&sample
  if flag_level lt 0
    echo "error: pulse_long was not read in cycle $&cycle"
    quit 1
  end
  if flag_level gt $half
    let flags = flags + 1
    if cycle eq 8
      echo "error: the bare reset pulse is flagged"
      quit 1
    end
  end
  let cycle = cycle + 1
end
echo "reset_flags = $&flags"

* reset pulse with the window on the outputs, fb 100 ps late (cycle 3) and early (cycle 13)
foreach case 3 13
  let up_rise = -1
  let up_fall = -1
  let dn_rise = -1
  let dn_fall = -1
  let from = 4e-9 * $case + 0.5e-9
  meas tran up_rise when v(up)=$half rise=1 td=$&from
  meas tran up_fall when v(up)=$half fall=1 td=$&from
  meas tran dn_rise when v(dn)=$half rise=1 td=$&from
  meas tran dn_fall when v(dn)=$half fall=1 td=$&from
  if up_rise lt 0 or up_fall lt 0 or dn_rise lt 0 or dn_fall lt 0
    echo "error: no reset pulse found in cycle $case"
    quit 1
  end
  let start = up_rise
  if dn_rise gt up_rise
    let start = dn_rise
  end
  let finish = up_fall
  if dn_fall lt up_fall
    let finish = dn_fall
  end
  let reset = (finish - start) * 1e9
  if $case eq 3
    echo "reset_ns_lag = $&reset"
  else
    echo "reset_ns_lead = $&reset"
  end
end

* input load from the probe ramps
let charge_up = 1
let charge_dn = 1
meas tran charge_up integ i(vprobe_up) from=1.9n to=3n
meas tran charge_dn integ i(vprobe_dn) from=5.9n to=7n
let load_up = -charge_up / $supply * 1e15
let load_dn = -charge_dn / $supply * 1e15
echo "load_up_ff = $&load_up"
echo "load_dn_ff = $&load_dn"
.endc
.end
