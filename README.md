# duiforwardclock

duiforwardclock is an integer-N charge-pump PLL on IHP SG13G2 (sg13_lv devices, 1.2 V ±5%, -40 to 125 °C) that multiplies a 242.1875 or 250 MHz reference by 32 to 7.75 or 8.0 GHz. It sources the forwarded clock of a half-rate 15.5 or 16 Gb/s die-to-die lane. An LC oscillator with a 5-bit switched-capacitor bank covers the band, and the bank's switches are sized by tank Q at the frequency where each bit switches in, rather than in proportion to the capacitors. Every analog block is a hand-written SPICE subcircuit on kit devices.

```
 ref_in ─► refbuf ─┬────────► pfd ─► cp ─┬─► vctrl ─► vco: core, coil, varactor, bank ─┬─► outbuf ─► clk_out_p/n
                   │           ▲     lpf, vpreset                ▲ band[4:0]           │
                   │           fb ◄─ tspc_div8 ◄─ tspc_div2 ◄─ cml2cmos ◄─ cmldiv2 ◄───┘
                   ▼           ▼
      clk_logic ◄─ div4       div4 ─► fb4 ─► logic (not built yet)
 bias ─► cp, cmldiv2, outbuf, vco tail
```

## Results

Every figure below is from the schematic (no block is drawn yet) and names the run that made it. Runs are `signoff sim signoff/pll.toml BENCH --corner CORNER`, or `signoff run signoff/pll.toml` for the whole table. The loop model, the logic and the layout are not built yet, so the rows that need them are open (see `signoff/pending`).

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| lock_start: phase error at the first compared edge (ps) | at least 100 | 150.0 (250 MHz), 150.0 (242.19 MHz) | 150.0 | 150.0 | loop |
| lock_typical, lock_corners: largest phase error over the last 10 of 100 cycles (ps) | at most 20 | 3.95 (250 MHz), 4.13 (242.19 MHz) | 4.13 | 13.67 | loop |
| power: supply power of every analog block in lock (mW) | at most 36 | 12.37 (250 MHz), 12.26 (242.19 MHz) | 9.05 | 15.56 | loop |
| band_low_edge: code 31 at vctrl 0.85 V (GHz) | at most 7.70 | 7.219 | 7.125 | 7.240 | vco_bands |
| band_high_edge: code 0 at vctrl 0.35 V (GHz) | at least 8.05 | 9.064 | 9.313 | 8.809 | vco_bands |
| band_overlap: smallest overlap of adjacent codes (%) | at least 30 | 62.4 | 62.9 | 63.3 | vco_bands |
| band_order: smallest step between codes (MHz) | at least 0 | 41.8 | 48.9 | 36.4 | vco_bands |
| pfd_reset_lag, pfd_reset_lead: detector reset pulse (ns), own row | 0.25 to 0.5 | 0.358, 0.340 | 0.404, 0.374 | 0.309, 0.300 | pfd |
| pump_mismatch: up/down mismatch over 0.35 to 0.85 V (%), own row | at most 1.5 | 0.25 | 0.61 | 0.18 | cp |
| drift_margin: vctrl to the range's edge after calibrating at one temperature extreme and running at the other (mV), own row | at least 0 | 213 | 124 | 131 | vco_drift |

The phase error at the detector (ps, fb late positive) every 10 reference cycles of the same runs:

| Cycle | 0 | 10 | 20 | 30 | 40 | 50 | 60 | 70 | 80 | 90 | 100 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 250 MHz | 150.0 | 61.3 | -32.8 | -52.0 | -33.1 | -12.1 | -0.5 | 3.5 | 3.7 | 3.9 | 3.9 |
| tt, 242.1875 MHz | 150.0 | 54.3 | -41.4 | -53.2 | -29.3 | -8.1 | 1.4 | 3.7 | 3.7 | 3.8 | 4.1 |
| slow, 250 MHz | 150.0 | 40.9 | 14.6 | 17.9 | 19.3 | 13.4 | 8.5 | 6.6 | 5.6 | 4.3 | 3.1 |
| fast, 250 MHz | 150.0 | 50.5 | -63.4 | -99.2 | -83.5 | -49.6 | -18.3 | 2.2 | 11.5 | 13.7 | 12.5 |

![phase error of the transistor loop](doc/lock.png)

![oscillator bands](doc/tuning.png)

The two plots are made by `doc/plots.py` from the logs and traces of the runs above (`make plots` after those runs). At slow the feedback divider's first period from the preset state is half an oscillator cycle short, so the error falls from 150 ps to 84 ps in the first cycle without any correction from the loop. The loop therefore settles about 84 ps there, not 150 ps, although lock_start reads 150 ps on the first compared edge. At tt and fast the first period is a full 32 cycles.

At tt the error overshoots to -52 ps and settles to a static offset of about 4 ps. The fast corner rings deepest (-99 ps) and is still settling at the end of the run, 13.7 ps out.

Not built yet, so open: loop bandwidth, phase margin, jitter and cold-start time (the loop model), the reference spur (the pump's spur bench), the output duty cycle under mismatch (the buffer bench), the model's agreement with the transistors, the logic's rows and its flow.

## Getting started

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice and the IHP SG13G2 PDK under `PDK_ROOT`. `signoff run signoff/pll.toml` is the project's sign-off, and only its last line SIGNOFF PASS means signed off. Until the whole specification is built it ends in SIGNOFF OPEN, with every open item listed in `signoff/pending`.

On a fresh machine, these two commands do all the set-up and then run the main job and the tests:

```
tools/setup && make loop     # the whole transistor loop at tt, both references, about 25 minutes
tools/setup && make test     # tests of the measurement code and the bench scripts
```

`make bench BENCH=cp CORNER=slow` runs one block bench at one corner, and `make signoff` runs the whole sign-off. CI (`.ci/run`) builds, runs the tests, runs `signoff run` on every configuration in `signoff/` and prints the open items.

## The loop bench

The bench `loop` (`benches/loop/run`) runs the whole PLL of `analog/pll.spice` on transistors. Only the reference source, the supply, the held logic controls and the output pads belong to the bench.

1. The band code and vctrl come from `benches/loop/presets`, which holds for each corner and reference the code whose vctrl for the target lies nearest mid-range on the band bench.
2. The feedback dividers have no reset, so `benches/loop/state.spice` sets the CML master and every TSPC stage with `.ic`. The tank starts from a 60 mV split, which puts about the full-swing current in the coil.
3. Two passes of two reference periods each, with the pump disabled, read the oscillator's frequency, and vctrl is trimmed by the offset over Kvco and then over the slope between the two passes. A third pass reads the first ref and fb edges at the detector.
4. The reference delay is set so that ref leads the first fb edge by 150 ps, and the loop runs for 100 reference cycles with trap at 2.5 ps steps (50 a cycle at 8 GHz).
5. `tools/loopmeas` reads ref and fb at the detector and the supply current. It prints `start_error_ps` (the first compared edge), `lock_error_ps` (the largest error over the last 10 cycles) and `power_mw` (the mean supply power over those cycles).

The loop bench's wall time, on one ngspice thread, for 100 reference cycles with the three first passes, in the clean-clone CI run (`.ci/run`, four loop runs and the other benches in parallel on 8 cores, 23 minutes for the whole of CI):

| Run | Wall time |
|---|---|
| tt, 250 MHz | 21.6 min |
| tt, 242.1875 MHz | 21.6 min |
| slow, 250 MHz | 20.2 min |
| fast, 250 MHz | 22.9 min |

Each corner stays under 30 minutes, so the whole transistor loop runs at every corner and the two-run form is not needed yet. The margin is thin, though: with other simulations sharing the machine the same runs took 30 to 34 minutes. The run is about 10 to 16 ms a time step for roughly 470 devices, nearly all of it in evaluating the PSP transistor models. If a later change pushes a corner past 30 minutes, the plan is the two-run form that the specification allows: a settling run of 100 cycles with a behavioural oscillator and dividers fitted to their benches at that corner (`benches/behavioural/loop_pump.sp` already closes the loop this way on transistor bias, detector, pump and filter, in about 4 minutes), and ten reference cycles on transistors alone, started in lock, which show the right count and a correction of the right sign.

## Blocks

Each block is one file in `analog/`, with its own bench in `benches/`. The figures are the first ones against the plan's first-cut targets, from the block benches at tt, slow and fast.

| Block | Target | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| bias | Icp x R within ±10% over corners (against tt) | 1.000 | 1.043 | 0.946 | bias |
| bias | every output at its nominal current (17.2, 50, 50, 100 uA) | 1.02 to 1.04 | 0.95 to 0.97 | 1.08 to 1.11 | bias |
| refbuf | sharp edges into the detector and div4 | 74.5 ps delay, 25 ps edges | 99.6 ps, 35 ps | 57.3 ps, 19 ps | refbuf |
| pfd | reset pulse 0.25 to 0.5 ns | 0.34 to 0.36 ns | 0.37 to 0.40 ns | 0.30 to 0.31 ns | pfd |
| cp | Icp over 0.35 to 0.85 V, 13.2 x ib_cp (17.2 uA from an ideal source) | 225 to 237 uA | 222 to 232 uA | 228 to 245 uA | cp |
| cp | up/down mismatch under 1.5% | 0.25% | 0.61% | 0.18% | cp |
| lpf | R 11 kohm, C1 12.5 pF, C2 1 pF | 11.0k, 12.5p, 1.01p | 12.4k, 13.8p, 1.11p | 9.8k, 11.3p, 0.91p | vpreset |
| vpreset | taps 0.35, 0.60, 0.85 V at 1.2 V, settles C1 in 1 us | 0.349, 0.599, 0.848 V, 725 ns | 0.333, 0.569, 0.804 V (1.14 V), 902 ns | 0.367, 0.630, 0.892 V (1.26 V), 577 ns | vpreset |
| vco_core | start-up margin 2 at slow, coil Q 10 | 4.3 (code 0), 2.05 (code 31) | 3.0 (code 0), 1.21 (code 31) | 5.5, 2.9 | vco_tune |
| varactor | span at least 2.4 LSB at tt, 2.2 at slow (at 8.0 GHz) | 3.39 | 3.86 | 3.20 | vco_tune |
| varactor | Kvco about 250 MHz/V, slope within ±15% (whole range, then each half) | -335 (-338 / -333) | -436 (-442 / -431) | -290 (-297 / -284) | vco_tune |
| bank | steps binary within ±0.2 LSB (first varactor) | -0.06 / +0.10 | -0.14 / +0.21 | -0.05 / +0.10 | vco_bands |
| cmldiv2 | 8 GHz with 30% margin at slow (10.4 GHz) | 12 GHz | 8.5 GHz | 14 GHz | fbdiv |
| cml2cmos | duty 50 ±5% at 4 GHz | 53.1% | 53.6% | 51.9% | fbdiv |
| fbdiv | divides by 32 at 8 GHz | 250.0 MHz out | 250.0 MHz | 250.0 MHz | fbdiv |
| outbuf | 0.5 V peak differential into 120 fF a side | 0.68 V | 0.53 V | 0.77 V | outbuf |
| outbuf | tank load at most 25 fF a side | 21.3 fF | 19.4 fF | 23.9 fF | outbuf |
| div4 | ref/4 starts without reset | 62.5 MHz | 62.5 MHz | 62.5 MHz | div4 |

Power at tt from the block benches: vco_core 2.2 mW (a 2 mA tail, which the headroom of two stacked gate-source drops sets, not the plan's 5 mA), cmldiv2 with cml2cmos 4.3 mW, TSPC dividers 0.34 mW, outbuf 5.6 mW, cp 0.53 mW, bias 0.34 mW. The tuning bench (vco_tune) loads the tank with 45 fF a side in place of the buffer and divider, and the band bench (vco_bands) with the real blocks. The bank's carry error was measured with the first varactor and has not been measured again since the varactor changed.

The bank's switches follow the technique of Sadhu and Harjani, "Capacitor Bank Design for Wide Tuning Range LC VCOs: 850MHz-7.1GHz (157%)", Section IV.a. Each bit's switch is sized so that tank Q at the code where that bit first switches in keeps phase noise within 1 dB of code 0 (switch Q of 14, 14, 11.5, 9.6 and 8.7 for bits 0 to 4). The switches hold 87 fF of off capacitance a side against 143 fF for proportional sizing, so 57 fF (40%) is saved, and each bit's MIM is corrected for its switch's off capacitance.

## Open items

- The rows that need the loop model, the logic, its flow, the spur and buffer benches and the bank's layout are open, with their reasons, in `signoff/pending`.
- The loop takes 20 to 23 minutes a corner in CI, close enough to 30 that the two-run form above is planned, not built.
- The feedback divider chain divides up to 8.5 GHz at slow, short of the plan's 30% speed margin (10.4 GHz). The converter (cml2cmos) sets that limit.
- The oscillator's start-up margin at slow is 1.2 at code 31, against the plan's 2. It still starts in every bench and loop run.
- Kvco is -335 MHz/V at tt, -436 at slow and -290 at fast (tuning bench, 8.0 GHz), above the plan's 250, and Icp was lowered to about 235 uA to match. With Icp x R within 5% of tt, the loop gain spreads about 1.36 to 0.82 of tt's over the corners, which puts the slow corner's bandwidth near the 6 MHz limit. The loop model will judge it.
- The outbuf is an inverter predriver AC-coupled into a CML output pair, because a CML input pair within the 25 fF tank budget couldn't give 0.5 V. Its swing at slow is 0.53 V against 0.5 V.
- The block benches' own measure lines (ngspice .meas in the decks of pfd, cp, bias and the rest) have no known-answer tests yet. The loop's and the band bench's measurements (`tools/loopmeas`, `tools/bandmeas`) have them.
- The divider state that `benches/loop/state.spice` sets gives a first period half an oscillator cycle short at slow. That state needs another look.

## Files

| Folder | Contents |
|---|---|
| `analog/` | one subcircuit a block, the coil model and the parents `vco.spice`, `fbdiv.spice`, `pll.spice` |
| `benches/` | block benches, the band bench, the loop bench and the behavioural stand-ins used to close the loop first |
| `tools/` | `loopmeas` and `bandmeas` (C++), `setup` |
| `tests/` | tests of the measurement code and the scripts, with own inputs in `tests/cases/` |
| `signoff/` | `pll.toml`, the locked `pll.limits.toml` and the open items in `pending` |
| `doc/` | design review table, design failures, and the plots with their generator `plots.py` |
