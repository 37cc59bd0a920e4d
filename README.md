# duiforwardclock

duiforwardclock is an integer-N charge-pump PLL on IHP SG13G2 (sg13_lv devices, 1.2 V ±5%, -40 to 125 °C) that multiplies a 242.1875 or 250 MHz reference by 32 to 7.75 or 8.0 GHz. It sources the forwarded clock of a half-rate 15.5 or 16 Gb/s die-to-die lane. An LC oscillator with a 5-bit switched-capacitor bank covers the band, and the bank's switches are sized by tank Q at the frequency where each bit switches in, rather than in proportion to the capacitors. Every analog block is a hand-written SPICE subcircuit on kit devices, and the bank is also drawn, by a short klayout.db script, and simulated from its extraction. The SystemVerilog logic, clocked by ref/4, searches the band at start-up, closes the loop, detects lock and loss of lock, counts the feedback clock and runs a self-test of the bank.

```
 ref_in ─► refbuf ─┬────────► pfd ─► cp ─┬─► vctrl ─► vco: core, coil, varactor, bank ─┬─► outbuf ─► clk_out_p/n
                   │           ▲  │  lpf, vpreset                ▲ band[4:0]           │
                   │           │  └► lock_window ─► pulse_long   │                     │
                   │           fb ◄─ tspc_div8 ◄─ tspc_div2 ◄─ cml2cmos ◄─ cmldiv2 ◄───┘
                   ▼           ▼
      clk_logic ◄─ div4       div4 ─► fb4 ─► logic: sequencer, band search, lock detect,
                                             monitor, self-test, registers, watchdog
 bias ─► cp, cmldiv2, outbuf, vco tail
```

## Results

`doc/datasheet.rst` gives the IP's ports, registers, operating modes and every figure of the specification with the run that made it, and `doc/crossings.rst` the blocks' benches at the crossing corners (`make crossings`) and the loop rows at the crossings of supply and temperature (`make crossings-loop`), both outside CI.

The bank is drawn (`layout/bank.py`), and every bench that holds the oscillator simulates the bank's capacitance-only extraction. Every other block is simulated from its schematic. The figures are from the clean-clone CI run (`.ci/run`) on commit 127ca77, with the pump's bias on a replica of the oscillator core, the filter at 3.5 kohm and 79 pF, and the model's loop on the lock band's own curve. That run took 6155 s and passed. `signoff run signoff/bank.toml` and `signoff run signoff/pll.toml` both ended in SIGNOFF PASS: all 39 spec items of the PLL passed, the three planted faults were caught and the goal total_power_mw was met (25.11 mW). `signoff/pending` still lists the parts of the specification not built yet, under keys of our own. Where a figure is quoted from a `signoff sim` run or an earlier CI run instead, the text says so. In the Source column, "extracted bank" means the bank from its extraction and the other blocks from their schematics, and "schematic" means that the bench holds no bank. The model's rows come from the C++ loop model fitted, inside bench `model`, to block benches run at the same corner. The loop's lock rows come from its settling run (transistor detector, pump, filter, presets, bias and reference path, with a behavioural oscillator and divider fitted to the tank runs on the extracted bank), and its power, count and correction from ten cycles of the whole PLL on transistors. The logic flow's rows come from bench `flow` in the same CI run.

| Row | Limit | tt | slow | fast | Source, bench |
|---|---|---|---|---|---|
| loop_bandwidth: unity-gain frequency at the lock point (MHz) | 3 to 6 | 3.97 (250 MHz), 4.18 (242.19 MHz) | 4.56, 4.92 | 3.73, 3.91 | model, on the lock band's own curve |
| phase_margin (deg) | at least 50 | 60.8, 59.9 | 56.1, 54.3 | 62.2, 61.8 | model, on the lock band's own curve |
| jitter, jitter_stretch: random jitter from 10 kHz to 100 MHz, an estimate from simulated sensitivities and device noise (ps) | at most 1.5 (stretch 1.2) | 0.470 (250 MHz), 0.471 (242.19 MHz) | 0.575, 0.597 (printed) | 0.424, 0.420 (printed) | extracted bank, model |
| lock_time: cold start to lock, band search included (us) | at most 110 | | 86.7 (250 MHz), 93.7 (242.19 MHz) | | model |
| lock_start: signed phase error at the first compared edge after the step (ps) | at least 100 | 144.0 | 136.8 | 144.9 | loop (settling run) |
| offset of the settling run at the step (MHz), run and model, printed | | 1.04 and -0.06, 1.33 and -0.01 (242.19 MHz) | 2.70 and -0.04 | 0.62 and -0.05 | loop (settling run) and model |
| lock_typical, lock_corners: largest phase error over the last 10 of 100 cycles (ps) | at most 20 | 8.04, 6.86 (242.19 MHz) | 7.94 | 6.45 | loop (settling run) |
| power: supply power of every analog block in lock (mW) | at most 36 | 15.57 | | | extracted bank, loop (in-lock run) |
| loop_count: fb periods of other than 32 tank cycles, own row | 0 | 0 of 16 | 0 of 16 | 0 of 16 | extracted bank, loop (in-lock run) |
| loop_correction: share of the 150 ps step corrected in ten cycles (%), own row | at least 10 | 55.1 | 56.6 | 57.2 | extracted bank, loop (in-lock run) |
| model_agreement: largest model-settling run difference over the 100 cycles from the step (% of the run's own error at the first compared edge after the step) | at most 20 | 4.17 | 9.59 | 3.51 | model and loop |
| in-lock model difference over the ten cycles after the step (% of the run's first error after the step), printed, judges no row | | 4.55, 6.38 (242.19 MHz) | 8.49 | 4.49 | model and loop (in-lock run) |
| logic_bench: failed checks | 0 | 0 | | | logic (RTL) |
| monitor_accuracy: largest monitor error (counts) | at most 2 | 0 | | | logic (RTL) |
| logic_reset: unknown outputs after reset in Icarus | 0 | 0 | | | logic (RTL) |
| band_low_edge: code 31 at vctrl 0.85 V (GHz) | at most 7.70 | 7.135 | 7.033 | 7.154 | extracted bank, vco_bands |
| band_high_edge: code 0 at vctrl 0.35 V (GHz) | at least 8.05 | 8.750 | 8.968 | 8.512 | extracted bank, vco_bands |
| band_overlap: smallest overlap of adjacent codes (%) | at least 30 | 65.9 | 66.4 | 66.7 | extracted bank, vco_bands |
| band_order: smallest step between codes (MHz) | at least 0 | 36.5 | 42.8 | 32.9 | extracted bank, vco_bands |
| bank_binary_steps: largest deviation of a step from one LSB, bank alone at 8 GHz (LSB), signoff/bank.toml | at most 0.25 | 0.070 | 0.097 | 0.165 | extracted bank, bank_steps |
| ref_spur: reference spur from the ripple of vctrl in lock and the measured Kvco (dBc) | at most -40 (stretch -45) | | -52.7 (250 MHz), -51.3 (242.19 MHz) | | schematic pump and filter, Kvco on the extracted bank, pump |
| duty_cycle: differential output at 8 GHz, 20 fixed-seed mismatch samples (%) | 47 to 53 | | 49.75 to 50.25 | | extracted bank, buffer |
| device_stress: largest terminal voltage of a bank, core, varactor, divider-input or buffer-input device, code 0 at vctrl 0.35 V and the lock code (V), own row | at most 1.6 | 1.386 | 1.311 | 1.427 | extracted bank, stress |
| startup_time: from about 1 mV on the tank to 90% of the final swing, code 31 at vctrl 0.85 V (ns), own row | at most 50 | 2.09 | 9.46 | 1.35 | extracted bank, startup |
| startup_divider: the first divider's period over the tank's in the start-up run's last 10 ns, code 31 at vctrl 0.85 V, own row | 1.99 to 2.01 | 2 (36 of 71 cycles) | 2 (35 of 71 cycles) | 2 (36 of 71 cycles) | extracted bank, startup (signoff sim after the divider's mend) |
| fbdiv_range: highest input the chain divides by 32 (GHz), own row | at least 10.3 | 13.91 | 10.63 | 14 (the sweep's top) | schematic, fbdiv (signoff sim after the divider's mend) |
| lock_window_up, lock_window_dn: shortest pulse flagged (ns), own rows | 0.8 to 1.5 | 1.114, 1.103 | 1.395, 1.375 | 0.882, 0.879 | schematic, lock_window |
| pfd_reset_lag, pfd_reset_lead: detector reset pulse, fb lagging and leading (ns), own rows | 0.25 to 0.5 | 0.312, 0.370 | 0.333, 0.421 | 0.281, 0.318 | schematic, pfd |
| pump_mismatch: up/down mismatch over 0.35 to 0.85 V (%), own row | at most 1.5 | 0.21 | 0.50 | 0.12 | schematic, cp |
| pump_mismatch_samples: the same, worst of 8 fixed-seed mismatch samples (%), own row | at most 1.5 | 1.31 | | | schematic, cp |
| pump_enable_step: move of vctrl in the real vctrl network over the first ten cycles after cp_en rises, detector in phase (mV), own row | at most 5 | 0.03 | 0.72 | 0.47 | schematic, cp_lock |
| pump_enable_current: the pump's current in the tenth cycle after cp_en rises, as a share of a copy enabled from the start, the sink's or the source's further from 100 (%), own row | 98 to 102 | 99.25 | 98.70 | 99.49 | schematic, cp_lock |
| pump_charge: small-signal charge share into the real vctrl network, the slope of the charge per settled cycle against fb held 30 ps late and early over the pump's mean DC current, worst of 0.35, 0.6 and 0.85 V (%), own row | at least 90 | 91.60 (0.85 V) | 92.47 (0.85 V) | 91.47 (0.35 V, 242.19 MHz) | schematic, model |
| drift_margin: vctrl to the range's edge after calibrating at one temperature extreme and running at the other, kept code half a step plus two counts away (mV), own row | at least 0 | 99.7 | 113.7 | 85.1 | extracted bank, vco_drift |
| outbuf_swing: peak differential swing into 120 fF a side, buffer hung on the oscillator, lock code / code 31 at vctrl 0.85 V (V), own row | at least 0.5 | 0.935 / 0.980 | 0.742 / 0.620 | 1.024 / 1.078 | extracted bank, outbuf |

pfd_reset_lag and pfd_reset_lead traded places against earlier runs because the detector benches now feed the detector fb first, as the product does. The duty cycle's 20 samples spread by 0.11% (one sigma). pump_mismatch_samples reads 1.31% at worst at tt (sample 7). The worst sample at slow is 1.60%, over the row's 1.5%, and at fast 1.28% (signoff sim, bench cp, eight samples a corner, on d98b7ba), where no row judges it (see the open items).

The spur bench locks the detector and pump into the real vctrl network at the offset where the net charge per cycle is zero, and measures the oscillator's gain at the lock code in the same run. At slow it reads a ripple of 2.20 and 2.35 mV at fref, Kvco of -530 and -562 MHz/V at the lock point, and fb 0.81 and 0.60 ps early at the detector (250 and 242.1875 MHz). The spur at the varactor's gates, which the oscillator follows behind its feed, is 17 dB lower (-70.1 and -68.3 dBc). The spur is about 10 dB above the earlier pump's (-62.8 and -59.2 dBc in the CI run on 9dc11cb), because the 1.5 times wider up switches raise the pump's in-lock current at fref (bench cp_lock below). Harmonics of the ripple are left out.

The device with the largest voltage is bit 4's switch, across drain and source, at code 0 and vctrl 0.35 V at every corner (1.426 V at fast, 1.400 V at the lock code). With the off drains pulled to vdd, as before the repair, the same bench read 1.713 V at fast (signoff sim, schematic bank).

At slow the start-up run settles at 0.169 V a side on code 31, where the first divider does not toggle (see the open items).

The pump's charge share at each point (%, 250 MHz, the model interpolates between them):

| vctrl | 0.35 V | 0.6 V | 0.85 V |
|---|---|---|---|
| tt | 92.62 | 95.99 | 91.60 |
| slow | 96.12 | 99.73 | 92.47 |
| fast | 91.48 | 94.34 | 92.31 |

The share is read over the 13th to 15th cycles of held error. At 0.85 V and slow the late copy's charge still falls there by about 0.3% a cycle; a 30-cycle hand run of the same deck on the earlier VGS/R bias settled at 89.8%, and none has been run on the replica bias (see the open items).

The phase error at the detector (ps, fb late positive) every 10 reference cycles from the step of the same settling runs, and of the model run over the same time from the run's own start:

| Cycle | 0 | 10 | 20 | 30 | 40 | 50 | 60 | 70 | 80 | 90 | 99 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 250 MHz | 144.0 | 55.1 | -7.0 | -19.3 | -18.0 | -15.3 | -13.0 | -11.0 | -9.4 | -8.0 | -7.0 |
| tt, 250 MHz, model | 150.0 | 56.6 | -4.3 | -17.5 | -17.1 | -14.7 | -12.4 | -10.5 | -8.8 | -7.4 | -6.4 |
| tt, 242.1875 MHz | 141.5 | 44.6 | -13.9 | -19.5 | -16.0 | -13.2 | -11.1 | -9.4 | -8.0 | -6.9 | -6.0 |
| tt, 242.1875 MHz, model | 150.0 | 45.8 | -10.6 | -17.7 | -15.5 | -12.9 | -10.8 | -9.1 | -7.7 | -6.4 | -5.5 |
| slow, 250 MHz | 136.8 | 44.8 | -19.9 | -20.8 | -13.7 | -11.6 | -10.9 | -9.8 | -8.8 | -7.9 | -7.3 |
| slow, 250 MHz, model | 149.9 | 48.2 | -15.0 | -17.3 | -12.1 | -9.9 | -8.8 | -7.8 | -6.8 | -6.0 | -5.3 |
| fast, 250 MHz | 144.9 | 56.6 | -3.0 | -19.1 | -19.9 | -16.9 | -13.5 | -10.7 | -8.4 | -6.5 | -5.1 |
| fast, 250 MHz, model | 150.0 | 55.6 | -2.0 | -18.3 | -20.1 | -17.9 | -14.8 | -12.0 | -9.6 | -7.6 | -6.2 |

The in-lock runs on transistors over the ten cycles after the same step at 250 MHz, and the model started from the same state at the last pump-off pass's measured offset:

| Cycle | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 137.9 | 136.3 | 131.8 | 124.9 | 116.0 | 105.9 | 95.0 | 83.9 | 72.8 | 62.0 |
| tt, model | 141.6 | 139.1 | 133.2 | 124.5 | 114.0 | 102.4 | 90.4 | 78.4 | 66.8 | 55.7 |
| slow | 135.8 | 134.5 | 130.6 | 124.1 | 115.5 | 105.4 | 94.3 | 82.6 | 70.7 | 59.0 |
| slow, model | 139.9 | 137.5 | 131.7 | 123.0 | 112.0 | 99.6 | 86.4 | 73.1 | 60.0 | 47.4 |
| fast | 135.2 | 133.0 | 127.9 | 120.2 | 110.8 | 100.4 | 89.5 | 78.6 | 68.0 | 57.9 |
| fast, model | 140.2 | 137.1 | 130.2 | 120.6 | 109.3 | 97.3 | 85.2 | 73.4 | 62.3 | 51.8 |

In phase at slow the pump's net charge is +0.87, -0.81 and -0.95 fC a cycle (1.9, -1.7 and -2.0 ps of offset) at vctrl 0.35, 0.6 and 0.85 V, and its output current at fref is 6.3, 8.2 and 11.3 uA (bench cp_lock), against 2.1, 3.3 and 4.7 uA before the up source's RC and wider switches.

`make loop-long CORNER=tt` (the whole settling on transistors, 100 compared cycles, against the model from the same start) ran once at 250 MHz on d13ad2a (schematic bank, before the drawn bank and the real loads), alone on the machine (`signoff sim ... --corner tt --at fref_mhz=250`, LOOP_FORM=long). It gave model_error_pct 19.5%, a lock error of 7.93 ps, a start error of 135.2 ps and 15.76 mW, with the run 4.9 MHz off at the step against the model's 1.4 MHz. Its lock run took 23.0 min and the bench 30.8 min wall (34.6 CPU-minutes). The long form prints no loop_count or loop_correction, which come from the two-run form's in-lock run, so that run ended with those two rows unmeasured. It judges no row in CI, and its figures stand beside the two-run form's above.

![phase step of the settling run and of the model](doc/lock.png)

![oscillator bands](doc/tuning.png)

The lock plot shows the 150 ps step at 250 MHz in the settling runs (solid) and in the model run over the same time from the run's own start (dashed), with the eight cycles in lock before the step. From the 40th cycle after the step the settling run's tail follows the model's within 0.9 ps at tt, 2.1 ps at slow and 1.3 ps at fast at 250 MHz (read every 10 cycles). The tables above and both plots are from the CI run on 127ca77, and the plots are made by `doc/plots.py` from its traces and band logs.

## Getting started

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice and the IHP SG13G2 PDK under `PDK_ROOT`. `signoff run signoff/pll.toml` and `signoff run signoff/bank.toml` are the project's sign-off, and only a last line of SIGNOFF PASS means signed off. Until the whole specification is built it ends in SIGNOFF OPEN, with every open item listed in `signoff/pending`. `tools/setup` installs what the build needs (g++, make, Verilator, Icarus) where it is missing, and checks that ngspice, KLayout, signoff, OpenROAD, Yosys and the flow scripts under `FLOW_HOME` are on the machine.

```
tools/setup && make test      # tests of the measurement code, the model and the scripts
make loop CORNER=slow         # the loop bench at one corner (settling and in-lock runs)
make loop-long CORNER=slow    # the whole settling on transistors, outside CI
make crossings                # each block's shortest bench at the crossing corners, outside CI
make crossings-loop           # bench model at the crossings of supply and temperature, outside CI
make bench BENCH=cp CORNER=slow
make bank-png                 # doc/bank.png from the drawn bank
signoff extract signoff/bank.toml   # the bank's LVS match and extraction, in seconds
make bench-model              # CPU time of the model's cold start and phase step
make rtl-lint logic-reset     # Verilator lint, Yosys read, Icarus reset test
flow/run                      # the logic's OpenROAD flow with its sign-off STA, in build/flow/
```

CI (`.ci/run`) builds, runs the tests, runs `signoff run` on every configuration in `signoff/`, prints each bench run's wall time and the open items.

## Logic

The logic (`rtl/`) runs on clk_logic, ref/4 (60.5 or 62.5 MHz). fb4 clocks only the monitor's Gray counter, which the logic samples through two flops, and the watchdog. Every count is of fb4 edges over logic cycles, so the target equals the window's length at either reference: 256 in a 256-cycle window and 1024 in a 1024-cycle window.

After reset the sequencer holds vctrl at mid for 128 cycles while the bias settles. The band search then tries each bit from the top with a 16-cycle settle and a 256-cycle count, and keeps the bit while the count is above 256. Codes c and c+1 are counted over 1024 cycles and the nearer is kept. Calibration fails when that count is further from 1024 than REACH. The loop is closed from the tap on the far side of the lock point, held for 16 cycles, so a dead pump stays many counts off. lock_detect sums (count - 256) over 256-cycle windows and sets lock when the sum has stayed within one count over 4 windows and pulse_long has not been seen in the last 7. Calibration fails when lock has not come within 64 windows. Loss of lock (the sum drifting by 3, or pulse_long in two successive windows) sets the sticky lol and, with auto_recal, starts a new calibration. When clk_logic stops for 32 fb4 cycles, the watchdog turns the pump off, holds vctrl at mid and sets lol. The self-test counts every code at both taps and flags a gap or a non-monotonic step.

When the reference is lost during a self-test, we abort the test rather than repeat the entry, because a count that spans the stop means nothing and the loop must be calibrated again anyway. STATUS then shows st_abort instead of st_done, no flag is raised from the interrupted entry, and a new calibration starts as after a finished test. st_gap and st_nonmono cover only the entries counted before the stop, and the entries not reached read 0.

Two detectors can abort the test. The watchdog sees a stop of 32 fb4 cycles or more and also sets ref_lost. A shorter stop halts clk_logic while fb4 runs on, and the monitor's synchronised count then jumps. Over the whole tuning range fb4 stays below 1.2 times clk, so normal running moves the count by 0 to 2 a cycle, and we take a step of 4 or more as a reference gap. Every stop longer than about 75 ns is caught this way. A gap sets st_abort but not ref_lost or lol, which tells it apart from a long stop. A stop shorter than about 75 ns can go unseen and adds at most 2 counts to one entry. The band search and the lock detector don't use the gap flag yet, so a short stop during calibration is seen only through the counts it spoils.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | clk_logic, ref/4 |
| rst_n | in | 1 | asynchronous reset, released through two flops in each clock domain |
| fb4 | in | 1 | fb/4, for the monitor and the watchdog |
| pulse_long | in | 1 | from lock_window: an up or dn pulse over its threshold since the last clear |
| window_clear | out | 1 | clears lock_window once a lock window |
| band | out | 5 | band code |
| vc_hold, vc_lo, vc_hi | out | 1 each | vpreset taps mid, bottom, top |
| cp_en, bias_en, fb4_rst_n | out | 1 each | pump enable, bias enable, reset of the feedback div4 |
| lock, lol | out | 1 each | lock flag, sticky loss of lock |
| reg_en, reg_we, reg_addr, reg_wdata | in | 1, 1, 4, 16 | register port, synchronous to clk |
| reg_rdata | out | 16 | read data, valid the cycle after reg_en |

| Address | Register | Access | Fields |
|---|---|---|---|
| 0 | CTRL | rw | [0] recal (self-clearing), [1] auto_recal, [2] selftest (self-clearing), [3] clear_lol (self-clearing); reads back auto_recal |
| 1 | STATUS | ro | [0] lock, [1] lol, [2] cal_busy, [3] cal_done, [4] cal_fail, [6:5] fail reason (1 out of reach, 2 no lock in 64 windows), [7] st_busy, [8] st_done, [9] st_gap, [10] st_nonmono, [11] ref_lost, [12] st_abort (the last self-test was stopped by a lost reference or a reference gap) |
| 2 | BAND | ro | [4:0] band in use |
| 3 | COUNT | ro | [11:0] latest 1024-cycle monitor count |
| 4 | REACH | rw | [4:0] reach of a band in counts, reset value 6 |
| 5 | ST_INDEX | rw | [5:0] self-test entry, 2 x code + tap (0 for 0.35, 1 for 0.85 of the range) |
| 6 | ST_COUNT | ro | [11:0] self-test count at ST_INDEX, 0 for an entry the last self-test did not reach |
| 7 | LOCK_SUM | ro | lock_detect's phase-count sum |

In the CI run on 3224df3 the model's cold start took 86.7 to 90.8 us over the corners and both references. The 7-window rule costs about 12 us over the plan's 4 windows (see `doc/failures.rst`).

The logic bench (`benches/logic/run`, bench `logic`) runs the Verilated logic inside the loop model on a nominal tt parameter set (`tests/cases/model_nominal.params`), with these cases: cold start at both references; the target one count either side of the carry from code 15 to 16; every band too slow and every band too fast; oscillators parked 0.5, 1, 3 and 10 MHz off either way and a dead pump, each at 0.8 and 1.5 ns of lock_window's threshold; loss of lock and auto_recal; the reference stopped for 20 us; reset in the middle of a search; the self-test on a good bank, a bank with a gap, one with a non-monotonic step and a good bank whose code 0 reaches 9.3 GHz on the 242 MHz reference, each with at most 2 fb4 edges in any logic cycle; the reference stopped during a self-test for 20, 0.3 and 0.1 us (in a count, in a settle, 1 to 5 cycles before a window ends, and across the wrap of the monitor's Gray counter), followed by a clean self-test; code 0 above the divider's range; register reads and writes. It then runs the Icarus reset test (`tests/logic/reset_tb.sv`), which counts X or Z bits on every output after reset. In the CI run it gave 0 failed checks, a largest monitor error of 0 counts and 0 unknown outputs.

## Logic flow

The logic goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts under `$FLOW_HOME`, platform ihp-sg13g2) by one script, `flow/run`, which is bench `flow` in `signoff/pll.toml`. It calls the flow's make with `flow/config.mk` and `flow/pll_logic.sdc` in a run folder of its own (`build/flow/run-TIME` by hand, `$SIGNOFF_DIR` under signoff). Yosys reads `rtl/` through its slang front end, and the flow repairs timing at the slow and fast Liberty corners together. We then time `6_final.odb` with the flow's extracted SPEF (the platform has one set of extraction rules, so both corners read the same parasitics) in a fresh OpenROAD session for each corner, with only that corner's Liberty loaded: slow (1.08 V, 125 C), then fast (1.32 V, -40 C). Both are wider than the specification's 1.2 V ±5%. The SDC sets a derate of 0.95 early and 1.05 late on cells and nets, which the flow repairs against too, and the script reads it back from the session's own `write_sdc`. Routing violations are the larger of the detailed router's last report and a DRC check (`drt::check_drc`) of the final database, plus nets that break the antenna rule. The flow's own `make lvs` fails as installed, so the script doesn't call it. `tools/flowmeas` reads every report and stops on a missing or garbled one.

| Clock or port | Constraint |
|---|---|
| clk | 16 ns (62.5 MHz, ref/4 at the 250 MHz reference) |
| fb4 | 12 ns, the feedback chain's top of 10.3 GHz divided by 128, since the band search and the self-test run it wherever the bank reaches |
| both clocks | uncertainty 0.2 ns for setup and 0.05 ns for hold, propagated after the tree |
| crossings between clk and fb4 | at most the launching clock's period without clock latency, no hold check |
| rst_n, pulse_long | asynchronous, at most 16 ns to the first synchroniser flop, no hold check |
| reg_en, reg_we, reg_addr, reg_wdata | 3.2 ns (20% of clk) before the edge at most, 0 ns at least |
| every output | 3.2 ns after the edge at most, 0 ns at least, 10 fF |
| every input | driven by sg13g2_buf_2 |

| Row | Limit | Figure | Run |
|---|---|---|---|
| logic_setup_slack: worst setup slack, derated (ns) | at least 0 | 7.817 at slow (8.396 at fast) | CI run on 127ca77, bench flow |
| logic_hold_slack: worst hold slack, derated (ns) | at least 0 | 0.102 at fast (0.310 at slow) | CI run on 127ca77, bench flow |
| logic_route: violations after detailed routing | 0 | 0 (router 0, final DRC 0, antenna nets 0) | signoff sim, bench flow |
| logic_derate: derate read back (%) | at least 5 | 5 | signoff sim, bench flow |
| logic_power: routed logic at the typical Liberty corner (mW), stretch | | 9.54 | CI run on 127ca77, bench flow |
| total_power_mw: loop power plus logic power (mW), goal | at most 36 | 25.11 (15.57 + 9.54) | CI run on 127ca77, benches loop and flow |

The worst setup path at slow runs from reg_addr into the REACH register, through the delay cells that the flow put in to hold that port at fast against its 0 ns minimum input delay. The worst hold path at fast is the heartbeat flip-flop's own toggle. The flow synthesises 6215 cells, 1153 of them flip-flops, on a core of 270,000 um² at 40% utilisation, and routes it with no violation after four passes of the detailed router.

Power is figured in lock, with both clocks at 62.5 MHz and the data inputs toggling 0.1 times a clk period, which OpenSTA propagates through the logic. Clock and flip-flop internal power are 82% of the total (the tree 3.56 mW, the flip-flops 4.12 mW), because every flip-flop is clocked every cycle. The self-test's 810 flip-flops, 768 of them its stored counts, draw 2.76 mW without their share of the tree. That is far over the plan's 0.5 mW for the logic, though the total stays under its limit. Gating the self-test's clock outside a self-test would save most of it.

Since global routing spares Metal2 and placement leaves a free site beside every cell (`doc/failures.rst`, Detailed routing fighting over Metal2), the flow took 335 s alone on 2 cores (signoff sim, bench flow, on f2795c4) and 790 s in the CI run on 5c86c88 among the other benches, against about 20 minutes before. The bench uses 2 cores unless FLOW_CORES says otherwise. Its figures are the same in every run with the same sources.

## Loop model

The model (`model/`) is event driven: reference and feedback edges, pump on and off, and logic clock edges. Between events the vctrl network follows its exact solution for a constant pump current, and the oscillator's phase integrates f(band, v_gate), where v_gate is the varactor feed's capacitor voltage, itself integrated exactly over each sub-step. The Verilated logic runs on the model's clk and fb4 edges. Its parameters are measured at the corner by bench `model` (`benches/loop/run model`):

| Parameter | Measured by |
|---|---|
| tank: code 0 at five vctrl points and the single-bit codes at mid, read from 9 to 12 ns after a settle run | `benches/loop/tank.sp`, oscillator fed by the bias block, loaded by the output buffer and by the first divider and its converter, with 8 fF for the TSPC stages' clock input |
| the codes that decide the band search, at mid, and the lock band at 0.35 and 0.85 V and 25 and 125 mV either side of its lock point | `benches/loop/tank.sp`, as above |
| pump source and sink current against vctrl, and the sink's current against its bias ib_cp | `benches/loop/pump.sp` |
| vctrl admittance of the whole PLL, pump and preset off, 10 kHz to 1 GHz, and the varactor feed's transfer v(gate)/v(vctrl) | `benches/vctrl_ac.sp` |
| the pump's small-signal charge share into the real vctrl network at 0.35, 0.6 and 0.85 V: the slope of the charge per settled cycle against fb held 30 ps late and 30 ps early, over the mean of its DC source and sink current | `benches/pump.sp` |
| detector reset pulse | `benches/pfd.sp` |
| divider delay at 8 GHz, and its range from one run with a swept input, the delay set whole CML cycles from the one that keeps the swept count at 32 (the deck's start state can slip the TSPC stages, 0.753 against 0.500 ns at fast) | `benches/loop/divider.sp` |
| lock_window threshold, from the threshold search of `benches/lock_window.sp` alone | `benches/lock_window.sp` |
| vpreset taps and their resistance | `benches/loop/preset.sp` |

The bank's bits add a fixed step in 1/f² at mid vctrl, while the varactor's shift is added in frequency, because the band bench shows nearly the same span over 0.35 to 0.85 V at every code. The curve's shape is not the same, though, and near a carry the bits' law can be a step off, so the bench applies the band search's rule (`model search`) to codes run at mid, starting from the code-0 law's pick and its neighbours and adding any code that decides the search, and then runs the lock band about its lock point. Those codes take their measured mid frequency and the lock band its own curve. At slow and 250 MHz the code-0 law picked band 15, which runs 44 MHz under its law at mid, and the search on measured codes keeps band 14, whose slope at the lock point is -535.6 MHz/V against -455.7 MHz/V on code 0's shape (signoff sim, bench model, on 3446922). `model analyse` refuses a parameter file without the lock band's curve, and when the cold start locks at another band the bench runs that band and analyses once more. A band whose lock point lies outside 0.35 to 0.85 V, as with a bank whose codes are out of order, is run about the nearest point inside the range, and the cold start shows whether the loop locks there. The network is fitted to the measured admittance as C0 and up to three series R-C branches, and the linear analysis uses the measured samples directly. The jitter estimate takes the filter resistor from the branch of largest capacitance whose corner lies inside the measured span, since the third branch can be the node's leakage. The varactor's gates see vctrl through their 8 kohm feed, so the oscillator follows a single pole fitted to the measured v(gate)/v(vctrl) (34 MHz at slow, 40 MHz at tt and 48 MHz at fast), and the open-loop gain carries the measured transfer itself. The pump delivers its DC current times the share of its charge that the bench's own charge run measures at that vctrl, interpolated between the three points. The open-loop gain is (Icp s/2π) Z(jω) H(jω) 2π|Kvco| / (jω N), with s the charge share and H the feed's transfer, and a delay of half a reference period (the detector's sampling) and the divider's delay. Bandwidth and margin are taken at the band and vctrl where the cold start with the logic locks, and the same loop shapes the noise of the jitter estimate. The model's tests (`tests/model_test.cpp`) hold it to the closed form of a textbook loop within 1%, a phase step to the continuous loop's response, a count of a known frequency, the network's exact solution and the tank law. A known RC feed must lower the open-loop phase by atan(f/fp) within 0.05 deg at 1 to 15 MHz, and the oscillator must lag a vctrl step by the feed's time constant. An 80% charge share must act as a pump 0.8 times as strong.

## The loop bench

Bench `loop` (`benches/loop/run loop`) runs the loop at the corner in two runs, as the specification allows where the whole settling on transistors takes over 30 minutes a corner (it took about 34 minutes at tt). It runs every deck itself, and shares no run with bench model or with its own run at the other reference. The script runs, in this order:

1. The lock window's threshold search, beside the run that gives the tank's oscillating common mode.
2. The block runs of the model (pump currents and the sink's bias sweep, presets, vctrl admittance, detector and divider), and beside them the pump's charge share, the longest of them, with the ten tank points, three ngspice runs at a time (LOOP_JOBS).
3. The lock band, from the band search's rule on codes run at mid, its own curve about its lock point, and `model law`: the tank's law at that band, f(band, vctrl) - 32 fref in 10 mV steps.
4. In the background, the settling run (`benches/loop/settle.sp`). It has the bias block, reference buffer and ref/4 divider, detector, pump, filter, presets, lock_window, fb/4 divider and varactor on transistors, wired and loaded as in `analog/pll.spice`. The varactor's tank side is held at the oscillating common mode, so its gate feed loads vctrl as in the loop. The oscillator is a phase node whose rate is the tank's law at the varactor's gates (the mean of both), not at vctrl, and fb rises once every 32 of its cycles through the divider's own output driver (`tspc_div8_driver`), so its edge matches the whole PLL's within 1.6 ps at every corner. A pump-off pass gives the alignment. The run starts at the law's lock point, turns the pump on after the first compared pair, runs 8 cycles in lock (LOOP_STEP_CYCLES) and then steps the reference 150 ps earlier. `tools/loopmeas` prints the signed start error (fb late positive) and the largest error over the last 10 of 100 cycles. The start offset is read from the oscillator's phase over the four cycles before the step. The run steps at most 10 ps. Against a 5 ps limit that moved every compared edge by at most 0.32 ps at tt and 250 MHz (0.16 ps rms) in 385 instead of 687 CPU seconds, while 20 ps moved them by up to 1.58 ps (the settling deck of the CI run on eea20f3 at tt and 250 MHz, run with each limit).
5. One to three pump-off passes of the whole PLL on transistors, which trim vctrl to within 2 MHz of 32 x fref. Each pass starts the tank at its oscillating common mode and the varactor gates at vctrl, and reads the frequency from 14 to 18 ns. The feedback dividers have no reset, so `benches/loop/state.spice` sets their state with `.ic`, and their first period is 32 oscillator cycles at every corner.
6. The in-lock run. It repeats the last pass with the same alignment, pump turn-on and 8 cycles in lock, and then ten cycles after the same 150 ps step. It prints the supply power over the last four cycles before the step, the tank cycles in every fb period from the pump's turn-on (`loopparams count`), and the share of the step corrected by the tenth cycle (`loopmeas --correction`). The model runs beside it from the run's own offset over the four cycles before the step and prints its largest difference over the ten cycles after the step (inlock_model_error_pct), which judges no row.
7. `model step` over the settling run's own time from its first compared pair: the network at rest at the run's start vctrl, the first fb edge at the run's measured error, the pump off until the run's turn-on, 8 cycles in lock and the same step. It prints the largest difference over the 100 cycles from the step as a share of the run's own error at the first compared edge after the step (model_error_pct), and its own offset at the step beside the run's.

The step must find the pump at its full current, since the model has it from the first edge. Both runs read the pump's bias ib_cp over the cycle before the step against the cycle before cp_en, and the sink's sweep against ib_cp in the pump run turns that into the share of the current left at the step (settle_pump_share_pct, inlock_pump_share_pct). On the mended pump 8 cycles give 99.9% or more at every corner.

`LOOP_FORM=long` (`make loop-long`) runs the earlier form instead, with 100 compared cycles of the whole PLL on transistors. Its one run on the current sources is given under Results.

The arithmetic of both benches (tank frequency and common mode, pump curves, tap resistance, trims, the start alignment) is in `tools/loopparams`, with tests.

### CI time

Every bench runs its own decks: the model and loop benches share no run with each other, with their run at the other reference or with any other bench. The clean-clone CI run on 127ca77 (8 cores, one ngspice thread a simulation) took 6155 s (102.6 minutes) and 606.2 CPU-minutes, with one or two crossing corners of bench model (`make crossings-loop`) running beside it for most of that time. `signoff run signoff/pll.toml` took 6075 s with 36175 s of user CPU, of which the three planted faults took 694 s, and `signoff/bank.toml` ran beside it in 637 s. The clean-clone run on 3d79fed, the same circuits and benches but for the faults' fixes and the filter branch of the jitter estimate, ran alone on the machine and took 4779 s (79.7 minutes) and 587.9 CPU-minutes, against the specification's aim of 30 minutes; its model and loop times are in the table below. The build and tests took under two minutes on every core. The run on 5c86c88, before the lock band's tank runs, took 3405 s.

The lock band's search and its own curve add about ten tank runs to every model and loop run, serially before the analysis: about 90 CPU seconds and 200 s wall for the search's mid runs and 130 CPU seconds and 250 to 320 s wall for the band's points in that run. The loop bench's runs took 36 to 38 minutes wall in the run on 3d79fed, past signoff's default time-out of 30 minutes, so `signoff/pll.toml` sets patience = 2, which doubles every tool's time-out.

CI builds and tests on every core, and the bank's sign-off runs beside the PLL's, since its three short runs alone leave most cores idle. KLU is not used: in the settling and pump-off decks it saved only 5 and 7%, in the divider deck nothing, it breaks `.noise`, and in the charge deck, where it saved 14%, it found no operating point at ss, 1.14 V, -40 C and 250 MHz with the replica-biased pump. A larger step limit is no way out either, since 20 ps in the charge run read the shares 0.6 to 1.3 points high.

The model and loop benches print their own wall and CPU time (`model_total_wall_s`, `model_total_cpu_s`, `loop_total_wall_s`, `loop_total_cpu_s`), in the CI run on 3d79fed, alone on the machine:

| Run | model bench, wall / CPU | loop bench, wall / CPU |
|---|---|---|
| tt, 250 MHz | 22.8 / 27.2 min | 36.4 / 47.9 min |
| tt, 242.1875 MHz | 22.8 / 27.1 min | 38.2 / 49.3 min |
| slow, 250 MHz | 22.8 / 26.9 min | 35.8 / 47.6 min |
| slow, 242.1875 MHz | 22.6 / 26.9 min |  |
| fast, 250 MHz | 18.1 / 28.1 min | 37.8 / 49.3 min |
| fast, 242.1875 MHz | 23.1 / 29.6 min |  |

CI prints every bench run's wall time, from the first and last file written in its run folder. After the loop and model benches the longest in the run on 3d79fed were the flow (1212 s), vco_bands (1207 s at most a corner), vco_drift (937 s) and fbdiv (929 s).

## Jitter estimate

Random jitter is estimated by bench `model` at every corner and both references. ngspice has no periodic noise analysis and its devices are silent in transient, so the figure is an estimate from simulated sensitivities and device noise, never the jitter of a run. Block runs give each source's noise density, and `model jitter` shapes each density by the linear loop at the lock point of the model's cold start (the loop behind loop_bandwidth and phase_margin) and integrates the output phase from 10 kHz to 100 MHz on a log grid (`model/noise.cpp`). The reference source is taken as noiseless. For the datasheet the bench also prints jitter_floor_ps, the same estimate with a flat -150 dBc/Hz floor on the reference, which judges no row.

| Source | Measured by | Enters the loop |
|---|---|---|
| oscillator | 20 differential kicks of 4 fC spread over one cycle in one transient (`benches/loop/isf.sp`, trap at 200 steps a period), at the tank's pick of band and vctrl on the bias block and real loads, and `.noise` of the currents into the tank's nodes with both nodes held at 24 points of the cycle (`benches/loop/osc_noise.sp`) | free-running phase, through 1/(1+G) |
| pump | `.noise` of its output current with both switches on at the same vctrl (`benches/loop/pump_noise.sp`), weighted by the detector's reset pulse over the reference period | current into vctrl, through Z H 2π Kvco/jω and 1/(1+G) |
| filter R | 4kTR of the R-C branch of largest capacitance whose corner lies inside the measured span, of the network fitted to the measured vctrl admittance, in series with its C | current into vctrl |
| varactor gates | `.noise` of the gates' mean against the varactors' shared channel, with the tank at its common mode and vctrl held (feed resistors, channel follower) | 2π Kvco/jω and 1/(1+G) |
| reference buffer, detector, feedback divider | 14 inverting stages on the edges' paths, each with its input held where its output crosses vdd/2 (`benches/loop/edge_dc.sp`), its output noise over its slope in a transient of the three blocks (`benches/loop/edges.sp`), read once a reference period with every band of the noise folded in | reference phase, through N G/(1+G) |

The oscillator's phase noise follows Hajimiri and Lee. The kicked run gives g(φ), the phase shift per coulomb of a kick from outn into outp, fitted over all crossings at once together with the oscillator's slow drift (`tools/noisemeas`). The white part is S(f) = mean over φ of g(φ)² S_d(φ), over (2πf)², where S_d is the density of (i_p - i_n)/2 at the oscillation frequency from the kit's device noise at each bias point. For flicker we take each MOS device's flicker current at 10 kHz, sign its differential part over the cycle from the correlation of the two nodes, weight it by g and average it, which is the up-conversion through the mean of the weighted sensitivity, and take it as 1/f. The kicks are differential because a single-ended kick moves the varactor gates, which take their feed's 4 ns to settle (see `doc/failures.rst`, Noise estimate), so the common-mode sensitivity is left out. Weighting the pump by its on-time is exact for its white noise and an upper bound for its flicker.

Three parts of the blocks are not in the estimate. The clocked nodes inside the detector's flip-flops and the TSPC stages and the first divider's latches have no DC bias that holds them at a crossing, so only their output inverters are in. The first divider's own noise into the tank is left out, because the held tank gives its latches no operating point. The oscillator's common-mode sensitivity is left out as above.

The estimate by source at tt and 250 MHz, from bench model in the CI run on 127ca77 (schematic blocks, the bank from its extraction), at the cold start's lock code 13 and vctrl 0.589 V, where the loop's bandwidth is 3.97 MHz:

| Source | rms (ps) | share of the variance (%) |
|---|---|---|
| oscillator | 0.207 | 19.3 |
| pump, on for the reset pulse | 0.363 | 59.5 |
| filter R | 0.040 | 0.7 |
| varactor gates (feed resistors, channel follower) | 0.106 | 5.1 |
| reference buffer, 2 stages | 0.068 | 2.1 |
| detector, the drivers of upb and dn | 0.088 | 3.5 |
| feedback divider, 10 stages | 0.146 | 9.7 |
| total | 0.470 | 100 |
| with a -150 dBc/Hz reference floor (jitter_floor_ps) | 0.477 | |

Closed-loop phase noise at the output by source, same run (dBc/Hz):

| Source | 10 kHz | 100 kHz | 1 MHz | 10 MHz | 100 MHz |
|---|---|---|---|---|---|
| total | -90.5 | -99.9 | -103.4 | -112.9 | -148.0 |
| oscillator | -123.3 | -113.4 | -108.2 | -121.7 | -148.2 |
| pump | -94.3 | -103.5 | -107.3 | -114.0 | -167.7 |
| varactor gates | -139.9 | -126.0 | -113.4 | -129.2 | -161.9 |
| filter R | -160.8 | -140.9 | -126.0 | -132.4 | -176.2 |

When the up source took its RC filter (CI run on 5c86c88, against 0.348 ps at tt in a signoff sim on the earlier pump), the pump's term rose by 3 to 11 dB from 1 to 10 MHz while its 10 kHz figure stayed within 0.1 dB, which points at white noise added on the up source's gate (see the open items).

Free running, the same oscillator reads -96.1 dBc/Hz at 1 MHz and -124.5 dBc/Hz at 10 MHz, and its flicker meets its white noise near 19 MHz. Of the white part the core holds 78%, the coil 15%, the varactor 4% and the bank 3%. The flicker comes from the tail current, 65% of it from the bias block and 35% from the core's tail mirror. The pair commutes it into the tank, and the measured sensitivity peaks about 30 degrees before the rising zero crossing of v(outp) - v(outn), so part of it lies in phase with the commuted current. That corner moves with code and corner (3 MHz at slow on code 15, 30 MHz at fast on code 10), and the loop takes most of it out below its bandwidth.

| Corner | jitter_ps, 250 / 242.1875 MHz | jitter_floor_ps | lock code | kicked code |
|---|---|---|---|---|
| tt | 0.470 / 0.471 | 0.477 / 0.479 | 13 / 18 | 13 / 18 |
| slow | 0.575 / 0.597 | 0.582 / 0.605 | 14 / 19 | 14 / 19 |
| fast | 0.424 / 0.420 | 0.432 / 0.429 | 10 / 16 | 10 / 17 |

The rows jitter and jitter_stretch judge tt alone, against 1.5 and 1.2 ps, and both hold at both references. The plan budgeted 0.35 ps for the oscillator, 0.30 for the pump and filter R and 0.30 for the detector, dividers and reference buffer, 0.55 ps in all. The pump alone takes 0.363 ps at tt, and the total at slow (0.575 and 0.597 ps) is over that budget. The kicked run takes the lock band of the band search on codes run at mid, which can differ by one code from the cold start's lock code (at fast and 242.1875 MHz), and the loop is taken at the lock code.

The estimate's code has known-answer tests (`tests/noise_test.cpp`, `tests/noisemeas_test.cpp`). White phase noise must integrate to its closed form, and a white source on each entry through a first-order loop to its own closed form, so a swapped transfer or a factor of 2 fails them. The pump's on-time, the filter R, edge noise folded from a known band and the sensitivity fit on a synthetic oscillator with a drifting frequency and known shifts are checked the same way, and so is a commuted flicker current, which must add under a cosine sensitivity and cancel under a sine.

The new runs took about 6 CPU-minutes a corner over both references when they were added (signoff sim, one ngspice run a reference at a time). Each reference takes 122 to 137 s for the kicked run, 8 to 10 s for the run that gives its period and 8 s for the 96 noise analyses of the held tank. Each corner takes 45 to 60 s for the edges' transient and 14 to 20 s for the pump and the 28 stage runs, which each bench runs for itself. The kicked runs start once the tank runs have picked the lock code, so they add about 2.5 minutes to the bench's wall time.

## Blocks

Each block is one file in `analog/`, with its own bench in `benches/`. Figures are from the block benches at tt, slow and fast, in the clean-clone CI run on 3224df3 where the bench is a spec bench. The others come from `signoff sim signoff/pll.toml BENCH --corner CORNER`: bias, vpreset and vctrl_ac on 3d79fed, refbuf and div4 on the sources of d13ad2a, whose blocks they hold are unchanged but for the bias block's oscillator sum and pump branch, and vco_tune with the real loads on the schematic bank before the MIM correction and the oscillator's own bias sum. Benches that hold the oscillator simulate the extracted bank.

| Block | Target | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| bias | ib_cp, a quarter from VGS/R and three quarters from a replica of half the core at 1/32, which starves with the core | 21.6 uA | 16.5 uA | 27.3 uA | bias |
| bias | the core replica's current alone, operating points of the bias block (ss, 1.14 V, -40 C / tt / ff, 1.26 V, 125 C, hand runs) | 22.1 uA at tt | 7.6 uA at ss, 1.14 V, -40 C | 30.3 uA at ff, 1.26 V, 125 C | bias block alone |
| bias | ib_vco from its own sum with a PTAT share near 45%, change from -40 to 125 C (operating points of the bias block into the core's mirror diode, hand runs) | +7.4% | +11.9% | +1.8% | bias block alone |
| refbuf | sharp edges into the detector and div4 | 74.5 ps delay, 25 ps edges | 99.6 ps, 35 ps | 57.3 ps, 19 ps | refbuf |
| pfd | reset pulse 0.25 to 0.5 ns (own rows) | 0.33 to 0.36 ns | 0.35 to 0.41 ns | 0.29 to 0.31 ns | pfd |
| cp | Icp over 0.35 to 0.85 V, 26.4 x ib_cp from the bias block | 591 to 629 uA | 450 to 475 uA | 749 to 809 uA | cp |
| cp | up/down mismatch over 0.35 to 0.85 V under 1.5% (own rows, samples judged at tt), nominal and worst of 8 mismatch samples | 0.21%, 1.31% | 0.50%, 1.60% (signoff sim, over 1.5) | 0.12%, 1.28% (signoff sim) | cp |
| cp | small-signal charge share into the real vctrl network, worst of 0.35, 0.6 and 0.85 V (own row pump_charge, at least 90%) | 91.60% | 92.47% | 91.47% | model |
| lpf | R 3.5 kohm, C1 79 pF, drawn C2 0.4 pF | 3.55k, 78.8p, 0.405p | 3.97k, 86.7p, 0.444p | 3.18k, 70.9p, 0.366p | vpreset |
| vctrl node | capacitance of the whole node, pump and preset off, at 10 kHz, 1 MHz and 4 MHz | 81.2, 21.7, 3.96 pF | 89.2, 17.8, 3.69 pF | 73.1, 25.8, 4.37 pF | vctrl_ac |
| varactor feed | pole of v(gate)/v(vctrl), fitted | 40.4 MHz | 34.2 MHz | 47.7 MHz | vctrl_ac |
| vpreset | taps, and C1 settled to 99% from 0 V within the 2.1 us bias settle (worst tap) | 0.349, 0.599, 0.848 V, 1.57 us | 0.333, 0.568, 0.804 V, 1.95 us | 0.367, 0.630, 0.892 V, 1.25 us | vpreset |
| vco_core | start-up margin 2 at slow, coil Q 10, with the real loads | 4.03 (code 0), 2.00 (code 31) | 2.75 (code 0), 1.17 (code 31) | 5.28, 2.92 | vco_tune |
| vco_core | time to 90% swing from about 1 mV, code 31 at vctrl 0.85 V (own row startup_time, at most 50 ns) | 2.13 ns | 9.40 ns | 1.35 ns | startup |
| varactor | span at least 2.4 LSB at tt, 2.2 at slow (at 8.0 GHz) | 3.40 | 3.84 | 3.14 | vco_tune |
| varactor | Kvco at 8.0 GHz, over 0.35 to 0.85 V | -342 MHz/V | -464 MHz/V | -292 MHz/V | vco_tune |
| varactor | Kvco at the lock point on the lock band's own curve, 250 / 242.19 MHz | -396 / -420 MHz/V | -536 / -580 MHz/V | -325 / -341 MHz/V | model |
| cmldiv2, fbdiv | divides by 32 up to at least 10.3 GHz at the tank's swing (own row fbdiv_range) | 13.91 GHz | 10.63 GHz | 14 GHz (the sweep's top) | fbdiv |
| cmldiv2 | divides the tank by 2 at its least swing, code 31 at vctrl 0.85 V (own row startup_divider) | 2 | 2 | 2 | startup |
| fbdiv | delay from the tank's crossing to fb, first period from the loop's state | 0.648 ns, 31.99 cycles | 0.859 ns, 32.00 | 0.500 ns, 31.99 | fbdiv |
| cml2cmos | duty 50 ±5% at 4 GHz | 50.5% | 50.6% | 51.3% | fbdiv |
| lock_window | shortest up and dn pulse flagged, 0.8 to 1.5 ns (own rows) | 1.100, 1.102 ns | 1.373, 1.377 ns | 0.874, 0.879 ns | lock_window |
| lock_window | reset pulses flagged over 16 lock-like cycles, load on up and dn | 0, 3.6 and 3.8 fF | 0, 3.4 and 3.6 fF | 0, 3.8 and 4.0 fF | lock_window |
| outbuf | 0.5 V peak differential into 120 fF a side, hung on the oscillator at the lock code / code 31 at 0.85 V (own row outbuf_swing) | 0.939 / 0.980 V | 0.741 / 0.624 V | 1.023 / 1.078 V | outbuf |
| outbuf | duty of the differential output at 8 GHz, nominal / 20 mismatch samples (row duty_cycle at slow) | 49.92% | 49.95%, 49.83 to 50.21% | 49.95% | outbuf, buffer |
| outbuf | tank load at most 25 fF a side, lock code / code 31 | 18.1 / 19.0 fF | 17.7 / 18.6 fF | 18.3 / 19.3 fF | outbuf |
| outbuf | output drain peak under the kit's 1.6 V (not a row) | 1.29 V | 1.13 V | 1.39 V | outbuf |
| div4 | ref/4 starts without reset | 62.5 MHz | 62.5 MHz | 62.5 MHz | div4 |

Power at tt from the block benches: vco_core 2.2 mW (a 2 mA tail, which the headroom of two stacked gate-source drops sets), cmldiv2 with cml2cmos 4.6 mW, TSPC dividers 0.48 mW, outbuf 5.86 mW (4.88 mA at the lock code, bench outbuf), cp about 2.2 mW idle (1.82 mA, since the pump runs at twice its earlier current with a follower of ten times its amplifier's current), bias 0.34 mW. The tuning, band, drift, stress, start-up and buffer benches hang the oscillator on the bias block and load it with the output buffer (100 fF plus 20 fF a side) and the first divider with its converter. The band bench at slow gives 7.030 to 8.970 GHz with 66.4% overlap on the extracted bank, against 7.100 to 9.270 GHz and 63.0% on the schematic bank with the off drains pulled to vdd (CI on d13ad2a). The drawn bank adds 10.9 fF of wiring on each output, and in side-by-side runs before the MIM correction the extracted bank's top at slow was 245 MHz under the schematic's (9.008 against 9.253 GHz, signoff sim).

The bank's switches follow the technique of Sadhu and Harjani, "Capacitor Bank Design for Wide Tuning Range LC VCOs: 850MHz-7.1GHz (157%)", Section IV.a. Each bit's switch is sized so that the oscillator's phase noise at the frequency where the bit switches in (code 2^k at vctrl 0.35 V) stays near the band's worst case, which is code 31 at vctrl 0.85 V. Larger bits switch in at lower frequency, where a MIM's Q is higher for the same switch, so their switches are smaller than proportional. The switches hold 87.6 fF of off capacitance a side against 143.4 fF for proportional switches (8.88 um x 2^k), so 55.8 fF (38.9%) is saved at tt. At slow the figures are 89.7 against 146.9 fF, and at fast 85.7 against 140.3 fF, 38.9% at both (bench bank_noise, signoff sim).

An off bit's drains are pulled to vhi, about 0.8 vdd, through 65 kohm of rhigh from the bit's own inverter, whose PMOS source sits on vhi. A shared rhigh divider (7 to 9 uA) with a 340 fF MIM sets vhi. Pulled to vdd, the drains took most of the tank's swing through the MIM and peaked at 1.71 V at fast, over the kit's 1.6 V VDS and VGD limits, which its models do not check. Bench stress measures the largest voltage across every terminal pair of the bank's, core's, varactor's, first divider's clock and buffer predriver's devices, at code 0 with vctrl 0.35 V (the self-test's low tap) and at the lock code, and prints 1.385, 1.311 and 1.426 V (tt, slow, fast), always across bit 4's switch.

The bank is drawn by `layout/bank.py`, a klayout.db script on IHP's PCells that `make` runs into `build/gds/bank.gds` (`make bank-png` draws `doc/bank.png` from it). Each bit is a row with the outp half mirrored into the outn half: the switch, a drain bar into one via stack up to the MIM's bottom plate, the pull-down right above the drain bar and a TopMetal1 strap from the top plate to the output spine. The five inverters share a centre column with the vss, vhi and vdd rails, and the divider and its MIM sit underneath. `signoff/bank.toml` holds the drawn checks and one row on the bank alone: zero DRC errors, an LVS match, 6764 um² and 187 fF of extracted wiring (capacitance only) in the CI run. The wiring on a switched node is 11% of bit 0's MIM and off capacitance but 5% of bit 4's, since the drain strips scale with the switch and the via stack is the same for every bit. The MIMs are therefore sized on the extracted bank, so bench bank_steps (the bank alone, driven differentially at 8 GHz through 10 ohm a side at the oscillator's swing and common mode at the lock code) gives a largest step error of 0.070, 0.097 and 0.165 LSB at tt, slow and fast, against the limit of 0.25. Every bench of `signoff/pll.toml` that holds the oscillator simulates this extraction.

![the drawn bank](doc/bank.png)

Bench bank_noise measures each switch-in code and both ends of code 31 with the tank's real loads. Tank Q comes from the AC admittance of the oscillator with the core's conductance taken out, using a replica core at the same bias, so the core's capacitance stays in the tank. Swing and frequency come from a 10 ns transient, read from 4 to 10 ns, and the post tool (`tools/banknoise`) fails if the swing moves by more than 1% within that window. Phase noise is estimated with Leeson's formula, L = 10 log10(2FkT/Psig (f0/(2QΔf))²), with Psig = Vrms²/Rp and Rp = 2π f0 L Q. Between codes F, k, T, Δf and the coil's inductance cancel, which leaves 30 log10 f0 − 10 log10 Q − 20 log10 V. The noise factor is taken as equal at every code. These figures are estimates from simulated tank Q and swing, not simulated phase noise, and stand until the oscillator's simulated phase noise replaces them. Bit replicas with the bank's sizes give each switch's Q and off capacitance.

The figures below are from `signoff sim signoff/pll.toml bank_noise` at tt, slow and fast on the final sources, with the bank from its extraction and the bit replicas that give switch Q from the schematic. Swing is the fundamental of the differential voltage (peak), and switch Q is the on branch's (MIM and switch) at the code's own frequency. Phase noise is the estimate against code 31 at 0.85 V, the noisier end of code 31 at every corner, and against code 0.

| Corner | Code | vctrl (V) | Bit switched in | f (GHz) | Switch Q | Tank Q | Swing (V) | Against code 31 (dB) | Against code 0 (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 0.35 | 0 | 8.697 | 14.51 | 9.63 | 0.992 | -2.95 | +0.09 |
| tt | 2 | 0.35 | 1 | 8.638 | 14.89 | 9.47 | 0.982 | -2.88 | +0.16 |
| tt | 4 | 0.35 | 2 | 8.530 | 12.09 | 9.06 | 0.959 | -2.64 | +0.39 |
| tt | 8 | 0.35 | 3 | 8.324 | 10.24 | 8.32 | 0.912 | -2.16 | +0.88 |
| tt | 16 | 0.35 | 4 | 7.941 | 9.20 | 7.25 | 0.822 | -1.28 | +1.76 |
| tt | 0 | 0.35 | - | 8.755 | - | 9.83 | 1.002 | -3.04 | +0.00 |
| tt | 31 | 0.35 | - | 7.299 | - | 6.48 | 0.713 | -0.64 | +2.39 |
| tt | 31 | 0.85 | - | 7.138 | - | 6.03 | 0.664 | +0.00 | +3.04 |
| slow | 1 | 0.35 | 0 | 8.895 | 9.44 | 8.88 | 0.899 | -7.31 | +0.17 |
| slow | 2 | 0.35 | 1 | 8.825 | 9.69 | 8.65 | 0.885 | -7.17 | +0.32 |
| slow | 4 | 0.35 | 2 | 8.698 | 7.88 | 8.10 | 0.852 | -6.74 | +0.75 |
| slow | 8 | 0.35 | 3 | 8.459 | 6.70 | 7.19 | 0.782 | -5.84 | +1.65 |
| slow | 16 | 0.35 | 4 | 8.008 | 6.07 | 6.00 | 0.641 | -4.04 | +3.44 |
| slow | 0 | 0.35 | - | 8.964 | - | 9.16 | 0.913 | -7.48 | +0.00 |
| slow | 31 | 0.35 | - | 7.235 | - | 5.26 | 0.445 | -1.61 | +5.87 |
| slow | 31 | 0.85 | - | 7.031 | - | 4.99 | 0.363 | +0.00 | +7.48 |
| fast | 1 | 0.35 | 0 | 8.484 | 19.57 | 10.31 | 1.030 | -2.00 | +0.05 |
| fast | 2 | 0.35 | 1 | 8.437 | 20.09 | 10.17 | 1.022 | -1.95 | +0.10 |
| fast | 4 | 0.35 | 2 | 8.347 | 16.28 | 9.85 | 1.004 | -1.80 | +0.25 |
| fast | 8 | 0.35 | 3 | 8.175 | 13.74 | 9.24 | 0.969 | -1.48 | +0.57 |
| fast | 16 | 0.35 | 4 | 7.852 | 12.27 | 8.27 | 0.903 | -0.91 | +1.14 |
| fast | 0 | 0.35 | - | 8.531 | - | 10.45 | 1.037 | -2.05 | +0.00 |
| fast | 31 | 0.35 | - | 7.306 | - | 7.51 | 0.823 | -0.62 | +1.43 |
| fast | 31 | 0.85 | - | 7.167 | - | 6.87 | 0.778 | +0.00 | +2.05 |

At tt the switch-in codes come out 1.3 to 3.0 dB under code 31, at fast 0.9 to 2.0 dB and at slow 4.0 to 7.3 dB. Against code 0 they are 0.09 to 1.76 dB worse at tt and up to 3.44 dB worse at slow. The oscillator's swing falls with tank Q, though (1.00 V at code 0 to 0.66 V at code 31 at tt, 0.91 to 0.36 V at slow), so code 31 is the noisiest code. The bench judges no row, so `signoff run` leaves it out. It takes about 5 minutes a corner on the extracted bank (`make bench BENCH=bank_noise CORNER=tt`).

## Open items

- Release readiness. `signoff run signoff/bank.toml --release` ends in SIGNOFF PASS. `signoff run signoff/pll.toml --release` was not run in this round, and every item on `signoff/pending` stands in its way: the charge share's settled value at 0.85 V and slow, the crossing failures, the deck arithmetic still in ngspice, and the fifth design review's findings not built yet (doc/design_review.rst).
- The routed logic draws 9.54 mW at typical against the plan's 0.5 mW, mostly in the clock tree and the flip-flops' clock pins, and the self-test's stored counts hold 768 of the 1153 flip-flops. The total stays at 25.1 mW against 36.
- The jitter estimate leaves out the clocked nodes inside the detector's flip-flops, the TSPC stages and the first divider's latches (only their output inverters are in), the first divider's own noise into the tank and the oscillator's common-mode sensitivity. It takes the pump's flicker over its on-time, an upper bound.
- pump_charge is met at every point, corner and reference (91.47 to 99.75%), read over the 13th to 15th cycles of held error. At 0.85 V and slow the late copy's charge still falls there by about 0.3% a cycle. On the earlier VGS/R bias, hand-run copies of the charge deck over 30 cycles settled at 89.8% there, against 91.0% at tt and 0.85 V and 91.1% at fast and 0.35 V; none has been run on the replica bias (pending key pump_charge_settled). The bench does not yet read a settled share.
- The pump holds 59% of the jitter estimate's variance at tt and 250 MHz (0.363 ps of 0.470 ps), against 34% before its up source took its RC filter, which we put down to the 2 kohm resistor, whose noise reaches the source's gate whole below the RC's corner. No run has yet split the pump's noise by device. A smaller resistor on a larger capacitor should keep the isolation from the tail's steps with less noise, and was not tried. The reference spur at slow, -52.7 and -51.3 dBc, is about 10 dB above the pump's before that change, with its in-lock current at fref.
- CI took 79.7 minutes on 3d79fed alone on the machine, over the plan's budget of 50 and the specification's aim of 30. The lock band's search and curve lengthen every model and loop run, and the loop bench's runs now pass signoff's default time-out of 30 minutes (see CI time).
- On the lock band's own curve the loop rows hold at every crossing of 1.14 and 1.26 V with -40 and 125 C for tt, ss and ff devices that gave a figure: a bandwidth of 3.47 to 4.92 MHz and a phase margin of at least 54.3 deg (`make crossings-loop`, doc/crossings.rst). tt at 1.26 V and 125 C gives no figure, since the divider run's delay fit there is two CML cycles off, nor does ss_bcs at 242.1875 MHz, where the cold start flips between bands 23 and 24, and pump_charge misses at 0.85 V at four crossings with low supply, heat or fast devices (82.6 to 89.3%); neither is mended. The smallest margin at the three signed-off corners is 54.3 deg, at slow and 242.1875 MHz, against the plan's aim of 55 deg. The model's Kvco has no own row against an independent transistor measure yet (pending key kvco_lock_band).
- The pump's bias now falls where the core starves, so its worst mismatch sample at slow reads 1.60%, over the row's 1.5% (signoff sim, bench cp, on d98b7ba). The row judges its samples at tt, where the worst is 1.31%.
- The divider's range at slow is 10.63 GHz, 3% over its row. The first TSPC stage, fed by the converter's skewed duty near 5.3 GHz, sets that limit.
- The first divider runs free at 4.6 to 5.1 GHz with no clock, as a CML divider centred in its band does, so a dead oscillator would still give counts. The self-test would then read every code alike and flag the bank.
- The oscillator's start-up margin at slow is 1.17 at code 31 with the real loads, against the plan's 2. It starts in 9.4 ns from about 1 mV (row startup_time).
- lock_detect needs 7 windows without pulse_long, not the plan's 4, so an oscillator parked 0.5 MHz off is never called locked at a 1.5 ns threshold. An oscillator parked 0.3 MHz off can still read as locked, and no case of the logic bench holds that.
- A lost reference leaves the detector's fb flip-flop set, and the pump lifts vctrl to the rail within about 8 ns, long before the watchdog (about 0.5 us) turns the pump off and holds vctrl at mid.
- bank_steps takes the oscillator's swing and common mode at each corner from vdd (1.14, 1.2 or 1.26 V), so a crossing run at another supply would drive the bank at another corner's level.
- Some figures are still computed in the decks rather than in tested code. They are listed under deck_arithmetic in `signoff/pending`.

## Files

| Folder | Contents |
|---|---|
| `analog/` | one subcircuit a block, the coil model and the parents `vco.spice`, `fbdiv.spice`, `pll.spice` |
| `rtl/` | the logic in SystemVerilog |
| `model/` | the event-driven loop model around the Verilated logic, and the logic bench's cases |
| `benches/` | block benches, the band, drift, stress, start-up, buffer and bank-step benches, the pump's gain and spur script (`benches/pump/`), the charge-share deck (`benches/pump.sp`, run by the model and loop benches), the model and loop script (`benches/loop/`), the logic bench and the behavioural stand-ins used to close the loop first |
| `layout/` | the bank's klayout.db script and its PNG generator |
| `flow/` | the logic's OpenROAD flow: `run`, its `config.mk`, the SDC, the track and global-routing settings, and the sign-off STA and DRC sessions (`sta.tcl`, `drc.tcl`) |
| `tools/` | measurement code in C++ (`loopmeas`, `loopparams`, `bandmeas`, `benchmeas`, `driftmeas`, `pumpmeas`, `spurmeas`, `banknoise`, `bankstep`, `dutymeas`, `stressmeas`, `startmeas`, `noisemeas`), the flow's report reader (`flowmeas`), the finger join of the extracted bank (`fingermerge`), `setup` |
| `tests/` | tests of the measurement code, the model and the scripts, own inputs in `tests/cases/`, the Icarus reset test in `tests/logic/`, planted faults in `tests/faults/` |
| `signoff/` | `pll.toml` and `bank.toml`, the locked `pll.limits.toml` and `bank.limits.toml`, and the open items in `pending` |
| `doc/` | the datasheet, the crossing results, design review table, design failures, the plots with their generator `plots.py`, and the bank's PNG |
