lock_window: shortest flagged up and dn pulse from a real detector, and flags over lock-like pulses

vdd vdd 0 {vdd}
vss vss 0 0

* threshold search
* The detector runs at 250 MHz with one input delayed, so every cycle gives the same pulse.
* clear is held through the first cycle while the detector leaves its power-up state, and
* the second cycle is the trial. The control block moves the delayed edge.
vref ref_src 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
vfb fb_src 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rref ref_src ref 50
rfb fb_src fb 50
vclear clear_src 0 pwl(0 {vdd} 4.4n {vdd} 4.5n 0)
rclear clear_src clear 2k $ about a kit flop's output
xpfd ref fb up upb dn dnb vdd vss pfd
xwindow up dn clear pulse_long vdd vss lock_window

* pump as the detector's load, vctrl held at mid range
iib vdd ib 17.2u
vvc vctrl 0 0.6
xcp up upb dn dnb vdd ib vctrl vdd vss cp
cw_up up vss 4f $ wire
cw_upb upb vss 4f $ wire
cw_dn dn vss 4f $ wire
cw_dnb dnb vss 4f $ wire
cload pulse_long vss 10f $ logic input and wire

* lock-like run
* fb starts 150 ps early and walks 10 ps later every cycle. clear is pulsed in every cycle
* after the sample, so each cycle's flag is counted on its own.
vref_lock ref_lock_src 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
vfb_lock fb_lock_src 0 pulse(0 {vdd} 0.83n 50p 50p 1.95n 4.01n)
rref_lock ref_lock_src ref_lock 50
rfb_lock fb_lock_src fb_lock 50
vclear_lock clear_lock_src 0 pulse(0 {vdd} 3.4n 100p 100p 0.4n 4n)
rclear_lock clear_lock_src clear_lock 2k
xpfd_lock ref_lock fb_lock up_lock upb_lock dn_lock dnb_lock vdd vss pfd
xwindow_lock up_lock dn_lock clear_lock pulse_long_lock vdd vss lock_window
iib_lock vdd ib_lock 17.2u
vvc_lock vctrl_lock 0 0.6
xcp_lock up_lock upb_lock dn_lock dnb_lock vdd ib_lock vctrl_lock vdd vss cp
cw_up_lock up_lock vss 4f $ wire
cw_upb_lock upb_lock vss 4f $ wire
cw_dn_lock dn_lock vss 4f $ wire
cw_dnb_lock dnb_lock vss 4f $ wire
cload_lock pulse_long_lock vss 10f

* input load
* Each input is ramped from an ideal source and the charge it delivers is integrated, so
* the figure includes the Miller charge of the gate.
vprobe_up probe_up 0 pwl(0 0 2n 0 2.1n {vdd})
vprobe_dn probe_dn 0 pwl(0 0 2n 0 2.1n {vdd})
xprobe_up probe_up vss vdd probe_flag_up vdd vss lock_window
xprobe_dn vss probe_dn vdd probe_flag_dn vdd vss lock_window

.control
set num_threads=1
save v(vdd) v(up) v(dn) v(pulse_long) v(up_lock) v(dn_lock) v(pulse_long_lock) vprobe_up#branch vprobe_dn#branch
op
let supply = v(vdd)
let half = supply / 2
set supply = "$&supply"
set half = "$&half"

* bisection on the delay of the late edge
* Every tran opens a new plot, so the search keeps its state in shell variables. The
* bracket runs from the bare reset pulse (no delay) to a delay of 2.2 ns. Both ends are
* tried first, then eight halvings leave about 9 ps. The lock-like detector is held still
* meanwhile to save time.
alter @vref_lock[pulse] = [ 0 0 1e-9 50e-12 50e-12 1.95e-9 4e-9 ]
alter @vfb_lock[pulse] = [ 0 0 0.83e-9 50e-12 50e-12 1.95e-9 4.01e-9 ]
foreach side 0 1
  if $side eq 0
    set node = up
  else
    set node = dn
  end
  set low = 0
  set high = 2.2e-9
  set width_high = -1
  foreach trial 0 1 2 3 4 5 6 7 8 9
    let delay = ($low + $high) / 2
    if $trial eq 0
      let delay = $low
    end
    if $trial eq 1
      let delay = $high
    end
    let ref_start = 1e-9 + delay * $side
    let fb_start = 1e-9 + delay * (1 - $side)
    alter @vref[pulse] = [ 0 $supply $&ref_start 50e-12 50e-12 1.95e-9 4e-9 ]
    alter @vfb[pulse] = [ 0 $supply $&fb_start 50e-12 50e-12 1.95e-9 4e-9 ]
    set delay = "$&delay"
    tran 5p 9n

    let level = -1
    let start = -1
    let finish = -1
    meas tran level find v(pulse_long) at=8.9n
    meas tran start when v($node)=$half rise=1 td=4.8n
    meas tran finish when v($node)=$half fall=1 td=4.8n
    if level lt 0
      echo "error: pulse_long was not read in trial $trial on $node"
      quit 1
    end
    if finish le start
      echo "error: no whole $node pulse in trial $trial"
      quit 1
    end
    let flagged = level gt $half
    let width = finish - start
    set flagged = "$&flagged"
    set width = "$&width"
    destroy all

    if $trial eq 0
      if $flagged
        echo "error: the bare reset pulse on $node is flagged"
        quit 1
      end
    end
    if $trial eq 1
      if $flagged eq 0
        echo "error: a $node pulse over 2.4 ns is not flagged"
        quit 1
      end
      set width_high = $width
    end
    if $trial gt 1
      if $flagged
        set high = $delay
        set width_high = $width
      else
        set low = $delay
      end
    end
  end
  let threshold = $width_high * 1e9
  echo "threshold_{$node}_ns = $&threshold"
end

* lock-like run, 32 cycles sampled from the third, with the search's detector held still
alter @vref[pulse] = [ 0 0 1e-9 50e-12 50e-12 1.95e-9 4e-9 ]
alter @vfb[pulse] = [ 0 0 1e-9 50e-12 50e-12 1.95e-9 4e-9 ]
alter @vref_lock[pulse] = [ 0 $supply 1e-9 50e-12 50e-12 1.95e-9 4e-9 ]
alter @vfb_lock[pulse] = [ 0 $supply 0.83e-9 50e-12 50e-12 1.95e-9 4.01e-9 ]
tran 5p 136n
let flags = 0
let cycle = 2
while cycle lt 34
  let level = -1
  let sample = 3.3e-9 + 4e-9 * cycle
  meas tran level find v(pulse_long_lock) at=$&sample
  if level lt 0
    echo "error: pulse_long_lock was not read in cycle $&cycle"
    quit 1
  end
  if level gt $half
    let flags = flags + 1
  end
  let cycle = cycle + 1
end
echo "reset_flags = $&flags"

* reset pulse with the window on the outputs, fb 100 ps early (cycle 5) and late (cycle 25)
foreach case 5 25
  let up_rise = -1
  let up_fall = -1
  let dn_rise = -1
  let dn_fall = -1
  let from = 4e-9 * $case + 0.5e-9
  meas tran up_rise when v(up_lock)=$half rise=1 td=$&from
  meas tran up_fall when v(up_lock)=$half fall=1 td=$&from
  meas tran dn_rise when v(dn_lock)=$half rise=1 td=$&from
  meas tran dn_fall when v(dn_lock)=$half fall=1 td=$&from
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
  if $case eq 5
    echo "reset_ns_lead = $&reset"
  else
    echo "reset_ns_lag = $&reset"
  end
end

* input load from the probe ramps
let charge_up = 1
let charge_dn = 1
meas tran charge_up integ i(vprobe_up) from=1.9n to=3n
meas tran charge_dn integ i(vprobe_dn) from=1.9n to=3n
let load_up = -charge_up / $supply * 1e15
let load_dn = -charge_dn / $supply * 1e15
echo "load_up_ff = $&load_up"
echo "load_dn_ff = $&load_dn"
.endc
.end
