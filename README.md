# duiforwardclock

duiforwardclock is an integer-N charge-pump PLL on IHP SG13G2 (sg13_lv devices, 1.2 V ±5%, -40 to 125 °C) that multiplies a 242.1875 or 250 MHz reference by 32 to 7.75 or 8.0 GHz. It sources the forwarded clock of a half-rate 15.5 or 16 Gb/s die-to-die lane. An LC oscillator with a 5-bit switched-capacitor bank covers the band, and the bank's switches are sized by tank Q at the frequency where each bit switches in, rather than in proportion to the capacitors. Every analog block is a hand-written SPICE subcircuit on kit devices. The SystemVerilog logic, clocked by ref/4, searches the band at start-up, closes the loop, detects lock and loss of lock, counts the feedback clock and runs a self-test of the bank.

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

Every figure below is from the schematic (no block is drawn yet). The figures are from the clean-clone CI run (`.ci/run`, `signoff run signoff/pll.toml`) on commit d13ad2a (1795 s, exit 0, SIGNOFF OPEN with spec 26 of 35 and both planted faults caught). Where a figure is quoted from a `signoff sim` run instead, the text says so. The model's rows come from the C++ loop model fitted, inside bench `model`, to block benches run at the same corner. The loop's lock rows come from its settling run (transistor detector, pump, filter, presets, bias and reference path, behavioural oscillator and divider from the tank's fit at the corner), and its power, count and correction from ten cycles of the whole PLL on transistors. The rows that need the jitter estimate, the spur and buffer benches, the logic's flow and the bank's layout are open, with their reasons, in `signoff/pending`, and so are pump_charge at every corner and model_agreement at tt and slow.

| Row | Limit | tt | slow | fast | Source, bench |
|---|---|---|---|---|---|
| loop_bandwidth: unity-gain frequency at the lock point (MHz) | 3 to 6 | 4.32 (250 MHz), 3.98 (242.19 MHz) | 4.33, 4.19 | 3.44, 3.50 | model |
| phase_margin (deg) | at least 50 | 56.8, 58.0 | 53.9, 54.6 | 60.8, 60.6 | model |
| lock_time: cold start to lock, band search included (us) | at most 110 | | 90.8 (250 MHz), 93.7 (242.19 MHz) | | model |
| lock_start: signed phase error at the first compared edge after the step (ps) | at least 100 | 148.0 (250 MHz), 144.2 (242.19 MHz) | 149.3 | 145.8 | schematic, loop (settling run) |
| offset of the settling run at the step (MHz), run and model, printed | | 1.72 and 0.00, 2.51 and -0.00 | 1.79 and -0.01 | 1.51 and -0.00 | schematic and model, loop |
| lock_typical, lock_corners: largest phase error over the last 10 of 100 cycles (ps) | at most 20 | 6.6, 8.5 | 6.2 | 10.3 | schematic, loop (settling run) |
| power: supply power of every analog block in lock (mW) | at most 36 | 14.67, 14.60 | 11.39 | 17.68 | schematic, loop (in-lock run) |
| loop_count: fb periods of other than 32 tank cycles, own row | 0 | 0 of 16, 0 of 16 | 0 of 16 | 0 of 16 | schematic, loop (in-lock run) |
| loop_correction: share of the 150 ps step corrected in ten cycles (%), own row | at least 10 | 45.1, 42.9 | 48.7 | 38.5 | schematic, loop (in-lock run) |
| model_agreement: largest model-settling run difference over the 100 cycles from the step (% of the step) | at most 20 | 25.0 (open), 19.9 | 29.6 (open) | 17.0 | model and schematic, loop |
| in-lock model difference over the ten cycles after the step (% of the step), printed, judges no row | | 15.4, 8.8 | 15.4 | 8.4 | model and schematic, loop (in-lock run) |
| logic_bench: failed checks | 0 | 0 | | | logic (RTL) |
| monitor_accuracy: largest monitor error (counts) | at most 2 | 0 | | | logic (RTL) |
| logic_reset: unknown outputs after reset in Icarus | 0 | 0 | | | logic (RTL) |
| band_low_edge: code 31 at vctrl 0.85 V (GHz) | at most 7.70 | 7.197 | 7.100 | 7.226 | schematic, vco_bands |
| band_high_edge: code 0 at vctrl 0.35 V (GHz) | at least 8.05 | 9.026 | 9.270 | 8.772 | schematic, vco_bands |
| band_overlap: smallest overlap of adjacent codes (%) | at least 30 | 62.2 | 63.0 | 62.8 | schematic, vco_bands |
| band_order: smallest step between codes (MHz) | at least 0 | 41.5 | 48.5 | 36.3 | schematic, vco_bands |
| fbdiv_range: highest input the chain divides by 32 (GHz), own row | at least 10.3 | above 14 (the sweep's top) | 10.44 | above 14 | schematic, fbdiv |
| lock_window_up, lock_window_dn: shortest pulse flagged (ns), own rows | 0.8 to 1.5 | 1.100, 1.102 | 1.373, 1.377 | 0.874, 0.879 | schematic, lock_window |
| pfd_reset_lag, pfd_reset_lead: detector reset pulse (ns), own rows | 0.25 to 0.5 | 0.361, 0.326 | 0.410, 0.354 | 0.311, 0.291 | schematic, pfd |
| pump_mismatch: up/down mismatch over 0.35 to 0.85 V (%), own row | at most 1.5 | 0.19 | 0.56 | 0.10 | schematic, cp |
| pump_mismatch_samples: the same, worst of 8 fixed-seed mismatch samples (%), own row | at most 1.5 | 1.29 | | | schematic, cp |
| pump_enable_step: move of vctrl in the real vctrl network over the first ten cycles after cp_en rises, detector in phase (mV), own row | at most 5 | 2.07 | 0.46 | 2.45 | schematic, cp_lock |
| pump_charge: charge per pulse into the real vctrl network as a share of the pump's own DC current times the error, worst of 0.35, 0.6 and 0.85 V (%), own row | at least 90 | 80.2 (open) | 62.2 (open) | 82.9 (open) | schematic, pump |
| drift_margin: vctrl to the range's edge after calibrating at one temperature extreme and running at the other, kept code half a step plus two counts away (mV), own row | at least 0 | 95.6 | 83.6 | 57.4 | schematic, vco_drift |
| outbuf_swing: peak differential swing into 120 fF a side, buffer hung on the oscillator, lock code / code 31 at vctrl 0.85 V (V), own row | at least 0.5 | 0.937 / 0.984 | 0.711 / 0.623 | 1.026 / 1.083 | schematic, outbuf |

The pump's charge share at each point (%, 250 MHz, the model interpolates between them):

| vctrl | 0.35 V | 0.6 V | 0.85 V |
|---|---|---|---|
| tt | 80.3 | 89.6 | 83.2 |
| slow | 62.2 | 90.7 | 72.3 |
| fast | 83.0 | 87.6 | 83.8 |

The phase error at the detector (ps, fb late positive) every 10 reference cycles from the step of the same settling runs, and of the model run over the same time from the run's own start:

| Cycle | 0 | 10 | 20 | 30 | 40 | 50 | 60 | 70 | 80 | 90 | 99 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 250 MHz | 148.0 | 81.5 | 11.9 | -13.5 | -15.9 | -13.2 | -10.8 | -9.1 | -7.7 | -6.6 | -5.7 |
| tt, 250 MHz, model | 150.0 | 47.6 | -15.0 | -19.7 | -15.3 | -12.3 | -10.3 | -8.8 | -7.4 | -6.3 | -5.4 |
| tt, 242.1875 MHz | 144.2 | 80.4 | 14.5 | -12.3 | -17.2 | -15.6 | -13.3 | -11.4 | -9.8 | -8.5 | -7.5 |
| tt, 242.1875 MHz, model | 150.1 | 54.5 | -9.1 | -19.6 | -17.0 | -13.9 | -11.5 | -9.7 | -8.1 | -6.8 | -5.8 |
| slow, 250 MHz | 149.3 | 76.9 | 4.5 | -15.3 | -12.6 | -9.4 | -8.3 | -7.6 | -6.9 | -6.2 | -5.7 |
| slow, 250 MHz, model | 150.1 | 38.9 | -26.9 | -17.3 | -8.5 | -7.8 | -7.5 | -6.6 | -5.8 | -5.1 | -4.5 |
| fast, 250 MHz | 145.8 | 90.0 | 27.6 | -6.7 | -19.3 | -21.1 | -18.9 | -15.8 | -12.8 | -10.3 | -8.4 |
| fast, 250 MHz, model | 150.0 | 67.9 | 5.6 | -17.4 | -22.7 | -21.5 | -18.3 | -14.9 | -11.9 | -9.4 | -7.6 |

The in-lock runs on transistors over the ten cycles after the same step at 250 MHz, and the model started from the same state at the last pump-off pass's measured offset:

| Cycle | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 135.2 | 133.2 | 129.6 | 124.4 | 117.6 | 109.9 | 101.4 | 92.5 | 83.4 | 74.3 |
| tt, model | 143.8 | 141.5 | 135.7 | 126.9 | 115.8 | 103.3 | 90.1 | 76.7 | 63.7 | 51.2 |
| slow | 147.0 | 144.9 | 140.9 | 134.9 | 127.2 | 118.2 | 108.2 | 97.5 | 86.5 | 75.4 |
| slow, model | 150.0 | 148.4 | 143.3 | 134.7 | 123.4 | 110.3 | 96.0 | 81.3 | 66.5 | 52.3 |
| fast | 138.1 | 136.8 | 133.6 | 128.7 | 122.6 | 115.7 | 108.3 | 100.6 | 92.8 | 85.0 |
| fast, model | 146.8 | 144.8 | 139.7 | 132.2 | 123.1 | 113.1 | 102.7 | 92.3 | 82.1 | 72.4 |

pump_mismatch_samples runs at tt, where signoff draws its samples. Design runs of the same seeds on the final pump gave 1.76% for one sample at slow, over the row's 1.5%, and at most 1.25% over three samples at fast, which no row judges. In two of the eight samples at tt the enable step into the real network is 5.2 and 6.8 mV, over pump_enable_step's 5 mV, which that row judges only on the nominal circuit.

In phase at slow the pump's net charge is +2.48, -0.22 and -0.56 fC a cycle (4.5, -0.4 and -1.0 ps of offset) at vctrl 0.35, 0.6 and 0.85 V, and its output current at fref is 1.84, 2.23 and 6.54 uA (bench cp_lock).

`make loop-long CORNER=tt` (the whole settling on transistors, 100 compared cycles, against the model from the same start) ran once at 250 MHz on d13ad2a, alone on the machine (`signoff sim ... --corner tt --at fref_mhz=250`, LOOP_FORM=long). It gave model_error_pct 19.5%, a lock error of 7.93 ps, a start error of 135.2 ps and 15.76 mW, with the run 4.9 MHz off at the step against the model's 1.4 MHz. Its lock run took 23.0 min and the bench 30.8 min wall (34.6 CPU-minutes). The long form prints no loop_count or loop_correction, which come from the two-run form's in-lock run, so that run ended with those two rows unmeasured. It judges no row in CI, and its figures stand beside the two-run form's above.

![phase step of the settling run and of the model](doc/lock.png)

![oscillator bands](doc/tuning.png)

The lock plot shows the 150 ps step at 250 MHz in the settling runs (solid) and in the model run over the same time from the run's own start (dashed), with the eight cycles in lock before the step. Since the settling run's fb has the product's edge, its tail follows the model's within 1 ps at tt and within 4 ps at slow and fast from the 40th cycle after the step. The model corrects faster in the first 20 cycles (by up to 37, 44 and 26 ps at tt, slow and fast), so model_agreement stays open at tt and slow. The band plot is from the band bench. Both are made by `doc/plots.py` from the traces and logs of the clean-clone CI run on d13ad2a.

## Getting started

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice and the IHP SG13G2 PDK under `PDK_ROOT`. `signoff run signoff/pll.toml` is the project's sign-off, and only its last line SIGNOFF PASS means signed off. Until the whole specification is built it ends in SIGNOFF OPEN, with every open item listed in `signoff/pending`. `tools/setup` installs what the build needs (g++, make, Verilator, Icarus) where it is missing.

```
tools/setup && make test      # tests of the measurement code, the model and the scripts
make loop CORNER=slow         # the loop bench at one corner (settling and in-lock runs)
make loop-long CORNER=slow    # the whole settling on transistors, outside CI
make bench BENCH=cp CORNER=slow
make bench-model              # CPU time of the model's cold start and phase step
make rtl-lint logic-reset     # Verilator lint, Yosys read, Icarus reset test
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

In the CI run the model's cold start took 86.7 to 93.7 us over the corners and both references. The 7-window rule costs about 12 us over the plan's 4 windows (see `doc/failures.rst`).

The logic bench (`benches/logic/run`, bench `logic`) runs the Verilated logic inside the loop model on a nominal tt parameter set (`tests/cases/model_nominal.params`), with these cases: cold start at both references; the target one count either side of the carry from code 15 to 16; every band too slow and every band too fast; oscillators parked 0.5, 1, 3 and 10 MHz off either way and a dead pump, each at 0.8 and 1.5 ns of lock_window's threshold; loss of lock and auto_recal; the reference stopped for 20 us; reset in the middle of a search; the self-test on a good bank, a bank with a gap, one with a non-monotonic step and a good bank whose code 0 reaches 9.3 GHz on the 242 MHz reference, each with at most 2 fb4 edges in any logic cycle; the reference stopped during a self-test for 20, 0.3 and 0.1 us (in a count, in a settle, 1 to 5 cycles before a window ends, and across the wrap of the monitor's Gray counter), followed by a clean self-test; code 0 above the divider's range; register reads and writes. It then runs the Icarus reset test (`tests/logic/reset_tb.sv`), which counts X or Z bits on every output after reset. In the CI run it gave 0 failed checks, a largest monitor error of 0 counts and 0 unknown outputs.

## Loop model

The model (`model/`) is event driven: reference and feedback edges, pump on and off, and logic clock edges. Between events the vctrl network follows its exact solution for a constant pump current, and the oscillator's phase integrates f(band, v_gate), where v_gate is the varactor feed's capacitor voltage, itself integrated exactly over each sub-step. The Verilated logic runs on the model's clk and fb4 edges. Its parameters are measured at the corner by bench `model` (`benches/loop/run model`):

| Parameter | Measured by |
|---|---|
| tank: code 0 at five vctrl points and the single-bit codes at mid, read from 15 to 18 ns after a settle run | `benches/loop/tank.sp`, oscillator with its top-level loads, fed by the bias block |
| pump source and sink current against vctrl | `benches/loop/pump.sp` |
| vctrl admittance of the whole PLL, pump and preset off, 10 kHz to 1 GHz, and the varactor feed's transfer v(gate)/v(vctrl) | `benches/vctrl_ac.sp` |
| the pump's charge per pulse into the real vctrl network at 0.35, 0.6 and 0.85 V, as a share of its DC current times the error | `benches/pump.sp` |
| detector reset pulse | `benches/pfd.sp` |
| divider delay and range | `benches/fbdiv.sp` |
| lock_window threshold | `benches/lock_window.sp` |
| vpreset taps and their resistance | `benches/loop/preset.sp` |

The bank's bits add a fixed step in 1/f² at mid vctrl, while the varactor's shift is added in frequency, because the band bench shows nearly the same MHz/V at every code. The network is fitted to the measured admittance as C0 and up to three series R-C branches, and the linear analysis uses the measured samples directly. The varactor's gates see vctrl through their 8 kohm feed, so the oscillator follows a single pole fitted to the measured v(gate)/v(vctrl) (34 MHz at slow, 40 MHz at tt and 48 MHz at fast), and the open-loop gain carries the measured transfer itself. The pump delivers its DC current times the share of its charge that bench pump measures at that vctrl, interpolated between the three points. The open-loop gain is (Icp s/2π) Z(jω) H(jω) 2π|Kvco| / (jω N), with s the charge share and H the feed's transfer, and a delay of half a reference period (the detector's sampling) and the divider's delay. Bandwidth and margin are taken at the band and vctrl where the cold start with the logic locks. The model's tests (`tests/model_test.cpp`) hold it to the closed form of a textbook loop within 1%, a phase step to the continuous loop's response, a count of a known frequency, the network's exact solution and the tank law. A known RC feed must lower the open-loop phase by atan(f/fp) within 0.05 deg at 1 to 15 MHz, and the oscillator must lag a vctrl step by the feed's time constant. An 80% charge share must act as a pump 0.8 times as strong.

## The loop bench

Bench `loop` (`benches/loop/run loop`) runs the loop at the corner in two runs, as the specification allows where the whole settling on transistors takes over 30 minutes a corner (it took about 34 minutes at tt).

1. The tank runs above give the model's band pick and the tank's law at that band, f(band, vctrl) - 32 fref in 10 mV steps (`model law`).
2. The settling run (`benches/loop/settle.sp`) has the bias block, reference buffer and ref/4 divider, detector, pump, filter, presets, lock_window, fb/4 divider and varactor on transistors, wired and loaded as in `analog/pll.spice`. The varactor's tank side is held at the oscillating common mode, so its gate feed loads vctrl as in the loop. The oscillator is a phase node whose rate is the tank's law at the varactor's gates (the mean of both), not at vctrl, and fb rises once every 32 of its cycles through the divider's own output driver (`tspc_div8_driver`), so its edge matches the whole PLL's within 1.6 ps at every corner. A pump-off pass gives the alignment. The run starts at the law's lock point, turns the pump on after the first compared pair, runs 8 cycles in lock and then steps the reference 150 ps earlier. `tools/loopmeas` prints the signed start error (fb late positive) and the largest error over the last 10 of 100 cycles. The start offset is read from the oscillator's phase over the four cycles before the step.
3. Beside it, up to three pump-off passes of the whole PLL on transistors trim vctrl to within 2 MHz of 32 x fref. Each pass starts the tank at its oscillating common mode and the varactor gates at vctrl, and reads the frequency from 14 to 18 ns. The feedback dividers have no reset, so `benches/loop/state.spice` sets their state with `.ic`, and their first period is 32 oscillator cycles at every corner.
4. The in-lock run repeats the last pass with the same alignment, pump turn-on and 8 cycles in lock, and then ten cycles after the same 150 ps step. It prints the supply power over the last four cycles before the step, the tank cycles in every fb period from the pump's turn-on (`loopparams count`), and the share of the step corrected by the tenth cycle (`loopmeas --correction`). The model runs beside it from the same start and prints its largest difference over the ten cycles after the step (inlock_model_error_pct), which judges no row. Because the tank law can be several MHz off the transistor oscillator at the trimmed vctrl, this model starts at the law's vctrl for the last pass's measured offset.
5. The block runs that the model needs go on beside these. `model step` then runs the model over the settling run's own time from its first compared pair: the network at rest at the run's start vctrl, the first fb edge at the run's measured error, the pump off until the run's turn-on, 8 cycles in lock and the same 150 ps step. It prints the largest difference over the 100 cycles from the step as a share of the step (model_error_pct), and its own offset at the step beside the run's.

`LOOP_FORM=long` (`make loop-long`) runs the earlier form instead, with 100 compared cycles of the whole PLL on transistors. Its one run on the current sources is given under Results.

The arithmetic of both benches (tank frequency and common mode, pump curves, tap resistance, trims, the start alignment) is in `tools/loopparams`, with tests.

### CI time

The clean-clone CI run on d13ad2a (8 cores, one ngspice thread a simulation, every bench, mismatch sample and planted fault sharing them) took 1795 s, 29.9 minutes, against the 40 minutes set for it before the remaining benches come in (the plan's budget for the finished specification is 50 minutes). `signoff run signoff/pll.toml` took 1729 s of it, with 10361 s of user and 46 s of system CPU (signoff and every simulator it waited for): 1375 s for the spec benches and 354 s for the two planted faults, both caught. The build and tests took the rest. The same CI took 67 minutes on 5b653e1, before the shortened measurements, the cp split and the shared runs.

The model and loop benches at a corner repeat the same tank and block runs at both references, so each run is kept in `build/loopcache` under the text of its deck (`benches/loop/run_text.awk` writes the text, with the project's includes spelled out). A bench whose run has the same text takes the kept one and prints `_reused=1` beside its wall and CPU seconds. A run's CPU time is therefore counted in whichever bench ran it first, and a bench waiting on a run that another holds shows wall time with no CPU. At most two ngspice runs of one bench go at once (LOOP_JOBS). Wall times below are from CI's list (first to last file of each run folder). CPU times are the bench's own sum (`loop_total_cpu_s`, `model_total_cpu_s`).

| Run | model bench, wall / CPU | loop bench, wall / CPU | settling run, wall / CPU | in-lock run, wall / CPU | pump-off passes, wall |
|---|---|---|---|---|---|
| tt, 250 MHz | 7.8 / 9.5 min | 21.2 / 19.1 min | 12.7 / 8.8 min | 8.5 / 6.1 min | 5.5 min (2 passes) |
| tt, 242.1875 MHz | 7.8 / 3.5 min | 22.4 / 20.8 min | 12.9 / 9.0 min | 7.8 / 6.1 min | 7.4 min (3) |
| slow, 250 MHz | 7.6 / 1.4 min | 21.7 / 20.3 min | 13.3 / 9.1 min | 7.7 / 5.5 min | 7.4 min (3) |
| slow, 242.1875 MHz | 7.6 / 13.2 min | | | | |
| fast, 250 MHz | 7.1 / 1.6 min | 21.5 / 19.6 min | 12.6 / 8.8 min | 8.7 / 6.3 min | 5.8 min (2) |
| fast, 242.1875 MHz | 7.7 / 11.7 min | | | | |

The block benches in the same run (wall time; signoff prints no CPU time for a deck bench):

| Bench | tt | slow | fast |
|---|---|---|---|
| cp (DC sweeps) | 3 s, and 2 to 3 s for each of the 8 mismatch samples | 2 s | 2 s |
| cp_lock (transients) | 4.2 min | 4.4 min | 4.0 min |
| pump (both references) | 2.3 min | 1.7 min | 2.2 min |
| fbdiv | 2.9 min | 5.2 min | 2.6 min |
| lock_window | 2.0 min | 2.1 min | 1.9 min |
| pfd | 0.7 min | 0.8 min | 0.7 min |
| outbuf | 0.8 min | 0.7 min | 0.7 min |
| vco_bands | 2.8 min | 2.8 min | 3.3 min |
| vco_drift | 2.2 min | 2.4 min | 2.9 min |
| logic (no corners) | 1.2 min | | |

Each shortened measurement, and what it was checked against:

- lock_window: one detector, pump and window serve the threshold search and the lock-like run, with the up and dn trials in one 13 ns run and eight halvings of a 1.024 ns bracket (4 ps), in place of 20 transients of two detectors and two pumps (about 9 ps). In this run it gives 1.100 and 1.102 ns at tt, 1.373 and 1.377 at slow and 0.874 and 0.879 at fast, against 1.103 and 1.107, 1.375 and 1.382, and 0.876 and 0.884 from the long search (CI on 5b653e1), within the search's resolution at every corner. A 10 ps time step in place of 5 ps moved the thresholds by 0.2 to 0.7 ps at tt, slow and fast (signoff sim).
- pfd: reads the third cycle and stops at 11 ns, in place of the sixth cycle of a 30 ns run. From the second cycle on the reset pulse repeats within 0.15 ps at tt, slow and fast (signoff sim), and this run gives 0.361 and 0.326, 0.410 and 0.354, and 0.311 and 0.291 ns, the long run's figures to the printed digit.
- fbdiv: five fb periods at 8 GHz (26 ns in place of 46), and the speed search starts at 10.34 GHz. Every printed figure but the period count stays within 0.05% at tt, slow and fast (signoff sim), and this run gives the long run's delay (0.648, 0.859 and 0.500 ns), first period (31.99, 32.00 and 31.99 cycles) and range (above 14, 10.4375 and above 14 GHz). `tests/fbdiv_search` runs the deck's search loop on known boundaries.
- pump: the charge run stops at 36.5 ns, half a nanosecond after the 30 ns window that `tools/pumpmeas` reads, in place of 38 ns. Its figures are the long run's (80.2, 62.2 and 82.9% at worst).
- cp: the DC sweeps stay in cp, and the transients move to cp_lock, so the eight mismatch samples no longer run the transient. At tt every figure of both benches equals the single deck's, and the worst sample is 1.29036% as before.
- Not shortened: vco_bands, vco_drift and the tank runs of the model and loop benches, which read the oscillator after its swing has settled (see "Frequency measured too early" in the failure notes).

## Blocks

Each block is one file in `analog/`, with its own bench in `benches/`. Figures are from the block benches at tt, slow and fast, in the clean-clone CI run on d13ad2a where the bench is a spec bench, and otherwise from `signoff sim signoff/pll.toml BENCH --corner CORNER` on the same sources (bias, refbuf, vpreset, vctrl_ac, vco_tune, div4).

| Block | Target | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| bias | Icp x R over corners, against its design value | 0.988 | 0.933 | 0.981 | bias |
| bias | ib_cp from the VGS/R branch alone (25 uA at tt), falling at hot | 24.6 uA | 20.8 uA | 27.4 uA | bias |
| refbuf | sharp edges into the detector and div4 | 74.5 ps delay, 25 ps edges | 99.6 ps, 35 ps | 57.3 ps, 19 ps | refbuf |
| pfd | reset pulse 0.25 to 0.5 ns (own rows) | 0.33 to 0.36 ns | 0.35 to 0.41 ns | 0.29 to 0.31 ns | pfd |
| cp | Icp over 0.35 to 0.85 V, 26.4 x ib_cp from the bias block | 645 to 669 uA | 534 to 558 uA | 722 to 757 uA | cp |
| cp | up/down mismatch over 0.35 to 0.85 V under 1.5% (own rows), nominal and worst of 8 mismatch samples | 0.19%, 1.29% | 0.56%, 1.76% (design run) | 0.10%, 1.25% of 3 (design run) | cp |
| cp | charge per pulse into the real vctrl network, worst of 0.35, 0.6 and 0.85 V (own row pump_charge, at least 90%) | 80.2% | 62.2% | 82.9% | pump |
| lpf | R 4.25 kohm, C1 65 pF, drawn C2 0.4 pF | 4.30k, 64.9p, 0.404p | 4.81k, 71.4p, 0.444p | 3.84k, 58.4p, 0.365p | vpreset |
| vctrl node | capacitance of the whole node, pump and preset off, at 10 kHz, 1 MHz and 4 MHz | 67.4, 18.4, 3.76 pF | 74.0, 15.3, 3.56 pF | 60.7, 21.8, 4.05 pF | vctrl_ac |
| varactor feed | pole of v(gate)/v(vctrl), fitted | 40.4 MHz | 34.2 MHz | 47.7 MHz | vctrl_ac |
| vpreset | taps, and C1 settled to 99% from 0 V within the 2.1 us bias settle (worst tap) | 0.349, 0.599, 0.848 V, 1.51 us | 0.333, 0.568, 0.804 V, 1.88 us | 0.367, 0.630, 0.892 V, 1.21 us | vpreset |
| vco_core | start-up margin 2 at slow, coil Q 10 | 4.3 (code 0), 2.05 (code 31) | 3.0 (code 0), 1.21 (code 31) | 5.5, 2.9 | vco_tune |
| varactor | span at least 2.4 LSB at tt, 2.2 at slow (at 8.0 GHz) | 3.39 | 3.86 | 3.20 | vco_tune |
| varactor | Kvco at 8.0 GHz | -335 MHz/V | -436 MHz/V | -290 MHz/V | vco_tune |
| cmldiv2, fbdiv | divides by 32 up to at least 10.3 GHz at the tank's swing (own row fbdiv_range) | above 14 GHz | 10.44 GHz | above 14 GHz | fbdiv |
| fbdiv | delay from the tank's crossing to fb, first period from the loop's state | 0.648 ns, 31.99 cycles | 0.859 ns, 32.00 | 0.500 ns, 31.99 | fbdiv |
| cml2cmos | duty 50 ±5% at 4 GHz | 50.5% | 50.6% | 51.3% | fbdiv |
| lock_window | shortest up and dn pulse flagged, 0.8 to 1.5 ns (own rows) | 1.100, 1.102 ns | 1.373, 1.377 ns | 0.874, 0.879 ns | lock_window |
| lock_window | reset pulses flagged over 16 lock-like cycles, load on up and dn | 0, 3.6 and 3.8 fF | 0, 3.4 and 3.6 fF | 0, 3.8 and 4.0 fF | lock_window |
| outbuf | 0.5 V peak differential into 120 fF a side, hung on the oscillator at the lock code / code 31 at 0.85 V (own row outbuf_swing) | 0.937 / 0.984 V | 0.711 / 0.623 V | 1.026 / 1.083 V | outbuf |
| outbuf | tank load at most 25 fF a side, lock code / code 31 | 23.0 / 23.9 fF | 22.9 / 23.5 fF | 23.2 / 24.2 fF | outbuf |
| outbuf | output drain peak under the kit's 1.6 V (not a row) | 1.29 V | 1.12 V | 1.40 V | outbuf |
| div4 | ref/4 starts without reset | 62.5 MHz | 62.5 MHz | 62.5 MHz | div4 |

Power at tt from the block benches: vco_core 2.2 mW (a 2 mA tail, which the headroom of two stacked gate-source drops sets), cmldiv2 with cml2cmos 4.6 mW, TSPC dividers 0.48 mW, outbuf 5.86 mW (4.88 mA at the lock code, bench outbuf), cp about 2.2 mW idle (1.82 mA, since the pump runs at twice its earlier current with a follower of ten times its amplifier's current), bias 0.34 mW. The tuning bench (vco_tune) loads the tank with 45 fF a side in place of the buffer and divider, and the band bench (vco_bands) with the real blocks. The band bench at slow gives 7.100 to 9.270 GHz with 63.0% overlap (CI on d13ad2a).

The bank's switches follow the technique of Sadhu and Harjani, "Capacitor Bank Design for Wide Tuning Range LC VCOs: 850MHz-7.1GHz (157%)", Section IV.a. Each bit's switch is sized so that the oscillator's phase noise at the frequency where the bit switches in (code 2^k at vctrl 0.35 V) stays near the band's worst case, which is code 31 at vctrl 0.85 V. Larger bits switch in at lower frequency, where a MIM's Q is higher for the same switch, so their switches are smaller than proportional. The switches hold 84.0 fF of off capacitance a side against 137.5 fF for proportional switches (8.9 um x 2^k), so 53.5 fF (38.9%) is saved at tt. At slow the figures are 86.3 against 141.4 fF (39.0%), and at fast 81.9 against 134.1 fF (38.9%). Each bit's MIM is corrected for its switch's off capacitance.

Bench bank_noise measures each switch-in code and both ends of code 31 with the tank's real loads. Tank Q comes from the AC admittance of the oscillator with the core's conductance taken out, using a replica core at the same bias, so the core's capacitance stays in the tank. Swing and frequency come from a 10 ns transient, read from 4 to 10 ns, and the post tool (`tools/banknoise`) fails if the swing moves by more than 1% within that window. Phase noise is estimated with Leeson's formula, L = 10 log10(2FkT/Psig (f0/(2QΔf))²), with Psig = Vrms²/Rp and Rp = 2π f0 L Q. Between codes F, k, T, Δf and the coil's inductance cancel, which leaves 30 log10 f0 − 10 log10 Q − 20 log10 V. The noise factor is taken as equal at every code. These figures are estimates from simulated tank Q and swing, not simulated phase noise, and stand until the oscillator's simulated phase noise replaces them. Bit replicas with the bank's sizes give each switch's Q and off capacitance.

The figures below are from the schematic (signoff sim, bench bank_noise at tt, slow and fast, on the output buffer with its peaked loads). Swing is the fundamental of the differential voltage (peak), and switch Q is the on branch's (MIM and switch) at the code's own frequency. Phase noise is the estimate against code 31 at 0.85 V, the noisier end of code 31 at every corner, and against code 0.

| Corner | Code | vctrl (V) | Bit switched in | f (GHz) | Switch Q | Tank Q | Swing (V) | Against code 31 (dB) | Against code 0 (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 0.35 | 0 | 8.965 | 14.62 | 9.77 | 1.009 | -2.80 | +0.06 |
| tt | 2 | 0.35 | 1 | 8.898 | 15.06 | 9.59 | 0.999 | -2.73 | +0.13 |
| tt | 4 | 0.35 | 2 | 8.771 | 11.97 | 9.15 | 0.975 | -2.50 | +0.36 |
| tt | 8 | 0.35 | 3 | 8.528 | 10.02 | 8.35 | 0.924 | -2.00 | +0.86 |
| tt | 16 | 0.35 | 4 | 8.087 | 9.00 | 7.23 | 0.830 | -1.13 | +1.73 |
| tt | 0 | 0.35 | - | 9.033 | - | 9.95 | 1.019 | -2.86 | +0.00 |
| tt | 31 | 0.35 | - | 7.370 | - | 6.50 | 0.720 | -0.65 | +2.21 |
| tt | 31 | 0.85 | - | 7.205 | - | 6.04 | 0.670 | +0.00 | +2.86 |
| slow | 1 | 0.35 | 0 | 9.196 | 9.49 | 9.01 | 0.917 | -7.00 | +0.15 |
| slow | 2 | 0.35 | 1 | 9.115 | 9.77 | 8.77 | 0.903 | -6.87 | +0.28 |
| slow | 4 | 0.35 | 2 | 8.965 | 7.78 | 8.17 | 0.869 | -6.44 | +0.71 |
| slow | 8 | 0.35 | 3 | 8.683 | 6.54 | 7.18 | 0.795 | -5.52 | +1.63 |
| slow | 16 | 0.35 | 4 | 8.165 | 5.93 | 5.95 | 0.647 | -3.72 | +3.43 |
| slow | 0 | 0.35 | - | 9.277 | - | 9.29 | 0.931 | -7.15 | +0.00 |
| slow | 31 | 0.35 | - | 7.307 | - | 5.26 | 0.455 | -1.57 | +5.58 |
| slow | 31 | 0.85 | - | 7.100 | - | 4.98 | 0.374 | +0.00 | +7.15 |
| fast | 1 | 0.35 | 0 | 8.723 | 19.77 | 10.43 | 1.048 | -1.89 | +0.04 |
| fast | 2 | 0.35 | 1 | 8.669 | 20.37 | 10.30 | 1.040 | -1.85 | +0.07 |
| fast | 4 | 0.35 | 2 | 8.564 | 16.16 | 9.95 | 1.020 | -1.69 | +0.23 |
| fast | 8 | 0.35 | 3 | 8.362 | 13.46 | 9.29 | 0.982 | -1.37 | +0.56 |
| fast | 16 | 0.35 | 4 | 7.989 | 12.01 | 8.27 | 0.911 | -0.81 | +1.11 |
| fast | 0 | 0.35 | - | 8.778 | - | 10.56 | 1.055 | -1.92 | +0.00 |
| fast | 31 | 0.35 | - | 7.375 | - | 7.54 | 0.829 | -0.63 | +1.29 |
| fast | 31 | 0.85 | - | 7.233 | - | 6.89 | 0.783 | +0.00 | +1.92 |

At tt the switch-in codes come out 1.1 to 2.8 dB under code 31, at fast 0.8 to 1.9 dB and at slow 3.7 to 7.0 dB. Against code 0 they are 0.06 to 1.73 dB worse at tt and up to 3.43 dB worse at slow. At a fixed swing the same frequencies and tank Q would put every switch-in code within 0.3 dB of code 0 at every corner, and code 31 0.7 to 0.8 dB under code 0, which is why the earlier statement of the criterion (within 1 dB of code 0) looked true. The oscillator's swing falls with tank Q, though (1.02 V at code 0 to 0.67 V at code 31 at tt, 0.93 to 0.37 V at slow), so code 31 is the noisiest code. The bench judges no row, so `signoff run` leaves it out. It takes about 1.3 minutes a corner (`make bench BENCH=bank_noise CORNER=tt`).

## Open items

- The rows that need the jitter estimate, the spur and buffer benches, the logic's flow and the bank's layout are open, with their reasons, in `signoff/pending`, together with R3-3, R3-8 and R3-10 of the third review.
- pump_charge is 80.2% at tt, 62.2% at slow and 82.9% at fast against 90%. At the ends of the control range the pump's sources leave saturation, and at fast their drain capacitance on the switched tails takes the rest. Three attempts and the charge accounting are in `doc/failures.rst`. The model takes the measured share, so the loop rows are judged with the charge the pump delivers.
- model_agreement is 25.0% at tt and 29.6% at slow against 20% (17.0% at fast, 19.9% at tt on 242.1875 MHz). Since the settling run's fb has the product's edge, its tail follows the model, and the difference is the model's faster correction in the first 20 cycles after the step. The pump's turn-on lifts vctrl within a nanosecond, which the model does not hold, so the settling run is 1.5 to 2.5 MHz off at the step while the model is on target. pump_enable_step (2.1, 0.46 and 2.5 mV) is about as large as the move of the step itself, not small against it.
- The phase margin at slow is 53.9 deg, above the row's 50 deg but under the plan's aim of 55 deg. C2 went from 0.8 to 0.4 pF for it, at a cost of 2 to 6 points of pump_charge.
- At slow the tank swings only 0.17 V a side at code 31 and vctrl 0.85 V, and the divider chain needs about 0.25 V there, so the self-test's top tap on code 31 would miscount at slow. It comes with the start-up work of R3-10.
- The divider's range at slow is 10.44 GHz, 1.3% over its row. The first TSPC stage, fed by the converter's distorted duty near 5.5 GHz, sets that limit.
- The oscillator's start-up margin at slow is 1.2 at code 31, against the plan's 2.
- lock_detect needs 7 windows without pulse_long, not the plan's 4, so an oscillator parked 0.5 MHz off is never called locked at a 1.5 ns threshold. An oscillator parked 0.3 MHz off can still read as locked, and no case of the logic bench holds that.
- A lost reference leaves the detector's fb flip-flop set, and the pump lifts vctrl to the rail within about 8 ns, long before the watchdog (about 0.5 us) turns the pump off and holds vctrl at mid.
- The output buffer's drains peak at 1.40 V at fast (bench outbuf), under the kit's 1.6 V, but no row judges it yet; the device-voltage row of R3-3 will.
- Some figures are still computed in the decks rather than in tested code. They are listed under deck_arithmetic in `signoff/pending`.

## Files

| Folder | Contents |
|---|---|
| `analog/` | one subcircuit a block, the coil model and the parents `vco.spice`, `fbdiv.spice`, `pll.spice` |
| `rtl/` | the logic in SystemVerilog |
| `model/` | the event-driven loop model around the Verilated logic, and the logic bench's cases |
| `benches/` | block benches, the band and drift benches, the model and loop script (`benches/loop/`), the logic bench and the behavioural stand-ins used to close the loop first |
| `tools/` | measurement code in C++ (`loopmeas`, `loopparams`, `bandmeas`, `benchmeas`, `driftmeas`), `setup` |
| `tests/` | tests of the measurement code, the model and the scripts, own inputs in `tests/cases/`, the Icarus reset test in `tests/logic/`, planted faults in `tests/faults/` |
| `signoff/` | `pll.toml`, the locked `pll.limits.toml` and `bank.limits.toml`, and the open items in `pending` |
| `doc/` | design review table, design failures, and the plots with their generator `plots.py` |
