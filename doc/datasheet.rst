duiforwardclock datasheet
=========================

duiforwardclock is an 8 GHz LC clock PLL on IHP SG13G2 (sg13_lv devices, 1.2 V ±5%, -40 to 125 C). It sources the forwarded clock of a half-rate 15.5 or 16 Gb/s die-to-die lane, so it runs at 7.75 or 8 GHz from a 242.1875 or 250 MHz reference with a feedback divide of 32. A 5-bit binary capacitor bank splits the range into 32 overlapping bands, which the logic picks with a binary search at cold start. A self-test counts every code at both ends of the control range and flags a gap or a non-monotonic step, so every packaged part proves its bank and its lock.

Every figure below names its run. "Extracted" means the bank from its capacitance-only extraction of the drawn layout and every other block from its schematic. "Schematic" means that the bench holds no bank. "Model" means the C++ loop model fitted to block benches at the same corner. CI on 5ab4dcd is the clean-clone run of `.ci/run` on that commit.

Block diagram
-------------

::

    ref_in ──► refbuf ──► ref ──┬──────────────► pfd ◄──── fb ◄── tspc_div8 ◄── tspc_div2 ◄── cml2cmos ◄── cmldiv2 ◄──┐
                                │                 │ up/dn                                                               │
                                └─► div4 ─► clk_logic      ▼                                                            │
                                                  cp ─► vctrl ─► lpf                                                    │
                                                          │  ▲                                                          │
                                                          │  └── vpreset (vc_hold, vc_lo, vc_hi)                        │
                                                          ▼                                                             │
                                  band[4:0] ─► bank ── vco (core, coil, varactor, bank) ── outp/outn ──┬────────────────┘
                                                                                                        └─► outbuf ─► clk_out_p/n
    fb ─► div4 ─► fb4 ─► logic (monitor, watchdog)        pfd up/dn ─► lock_window ─► pulse_long ─► logic
    bias ─► ib_cp, ib_cml, ib_buf, ib_vco

The logic (`rtl/`) runs on clk_logic, ref/4, and drives the band code, the preset taps and the enables.

Ports
-----

Analog top level (`analog/pll.spice`):

======================= ========= ===========================================================
Port                    Direction Function
======================= ========= ===========================================================
ref_in                  in        reference, 242.1875 or 250 MHz, CMOS levels
clk_out_p, clk_out_n    out       forwarded clock, differential, into 100 fF plus 20 fF a side
band0 to band4          in        band code from the logic (band4 the MSB)
vc_hold, vc_lo, vc_hi   in        vpreset taps: mid, 0.35 V and 0.85 V of the control range
cp_en, bias_en          in        pump enable, bias enable
fb4_rst_n               in        reset of the feedback div4
window_clear            in        clears lock_window
pulse_long              out       an up or dn pulse longer than lock_window's threshold since the clear
clk_logic               out       ref/4, the logic's clock
fb4                     out       fb/4, for the frequency monitor and the watchdog
vdd, vss                supply    1.2 V ±5%
======================= ========= ===========================================================

The logic's ports and register block are listed in the README (Logic). The registers are:

======= ========= ====== ==================================================================================
Address Register  Access Fields
======= ========= ====== ==================================================================================
0       CTRL      rw     [0] recal, [1] auto_recal, [2] selftest, [3] clear_lol (all but auto_recal self-clear)
1       STATUS    ro     [0] lock, [1] lol, [2] cal_busy, [3] cal_done, [4] cal_fail, [6:5] fail reason,
                         [7] st_busy, [8] st_done, [9] st_gap, [10] st_nonmono, [11] ref_lost, [12] st_abort
2       BAND      ro     [4:0] band in use
3       COUNT     ro     [11:0] latest 1024-cycle monitor count
4       REACH     rw     [4:0] reach of a band in counts, reset value 6
5       ST_INDEX  rw     [5:0] self-test entry, 2 x code + tap
6       ST_COUNT  ro     [11:0] self-test count at ST_INDEX
7       LOCK_SUM  ro     lock_detect's phase-count sum
======= ========= ====== ==================================================================================

Operating modes
---------------

Cold start
  After reset the sequencer holds vctrl at mid for 128 logic cycles while the bias settles. The band search then keeps each bit from the top while the 256-cycle count of fb4 is above 256, and compares codes c and c+1 over 1024 cycles. The loop is closed from the tap on the far side of the lock point, and lock is declared when the phase-count sum has stayed within one count over 4 windows with no pulse_long in the last 7. The cold start takes 89.5 and 90.8 us at slow on the two references (model, CI on 5ab4dcd), against 110 us.

Self-test
  Writing CTRL.selftest counts every code at vctrl 0.35 V and 0.85 V and flags a gap between adjacent codes (st_gap) or a step the wrong way (st_nonmono). ST_INDEX and ST_COUNT read each entry. A lost reference during the test aborts it (st_abort) and starts a new calibration.

Loss of lock
  A drift of the phase-count sum by 3, or pulse_long in two successive windows, sets the sticky lol. When clk_logic stops for 32 fb4 cycles, the watchdog turns the pump off, holds vctrl at mid and sets lol and ref_lost.

auto_recal
  With CTRL.auto_recal set, loss of lock starts a new calibration from the band search. Without it, lol stays set until CTRL.clear_lol, and CTRL.recal starts a new calibration.

Performance
-----------

Rows of the specification, clean-clone CI on 127ca77. The limits are the specification's. The loop rows are the model's, on the lock band's own curve at the lock point of its cold start; the crossings of supply and temperature are under Crossings below.

============================================= ============= ============================ ============================ ============================ ==========================
Row                                           Limit         tt                           slow                         fast                         Source
============================================= ============= ============================ ============================ ============================ ==========================
band_low_edge, code 31 at 0.85 V (GHz)        at most 7.70  7.135                        7.033                        7.154                        extracted, vco_bands
band_high_edge, code 0 at 0.35 V (GHz)        at least 8.05 8.750                        8.968                        8.512                        extracted, vco_bands
band_overlap, adjacent codes (%)              at least 30   65.9                         66.4                         66.7                         extracted, vco_bands
band_order, smallest step (MHz)               at least 0    36.5                         42.8                         32.9                         extracted, vco_bands
loop_bandwidth (MHz), 242.19 / 250 MHz        3 to 6        4.18 / 3.97                  4.92 / 4.56                  3.91 / 3.73                  model, lock band's curve
phase_margin (deg), 242.19 / 250 MHz          at least 50   59.9 / 60.8                  54.3 / 56.1                  61.8 / 62.2                  model, lock band's curve
jitter, 10 kHz to 100 MHz (ps rms)            at most 1.5   0.471 / 0.470                                                                          model estimate, see Jitter
lock_time, cold start (us)                    at most 110                                93.7 / 86.7                                               model
ref_spur (dBc), 242.19 / 250 MHz              at most -40                                -51.3 / -52.7                                             schematic pump, Kvco extracted
duty_cycle, 20 mismatch samples (%)           47 to 53                                   49.75 to 50.25                                            extracted, buffer
lock_start, 250 MHz (ps)                      at least 100  144.0                        136.8                        144.9                        loop (transistors)
lock_typical (ps), 242.19 / 250 MHz           at most 20    6.86 / 8.04                                                                            loop (transistors)
lock_corners, 250 MHz (ps)                    at most 20    8.04                         7.94                         6.45                         loop (transistors)
model_agreement, 250 MHz (%)                  at most 20    4.17                         9.59                         3.51                         loop against model
power, in lock (mW)                           at most 36    15.57                                                                                  loop (transistors)
logic_bench, failed checks                    0             0                                                                                      logic (RTL)
monitor_accuracy (counts)                     at most 2     0                                                                                      logic (RTL)
logic_reset, unknown outputs                  0             0                                                                                      logic (Icarus)
logic_setup_slack (ns)                        at least 0    7.82 (slow Liberty)                                                                    flow                      
logic_hold_slack (ns)                         at least 0    0.102 (fast Liberty)                                                                   flow                      
logic_route, violations                       0             0                                                                                      flow                      
logic_derate (%)                              at least 5    5                                                                                      flow                      
logic_power (mW), stretch                     none          9.54 (typical Liberty)                                                                 flow                      
total_power_mw, goal                          at most 36    25.1 (15.57 + 9.54)                                                                    sum of the two above
============================================= ============= ============================ ============================ ============================ ==========================

pump_charge, the pump's small-signal charge share at the vctrl it names, is at least 91.47% at every point, corner and reference (91.60, 92.47 and 91.47% at worst at tt, slow and fast, schematic, the charge run of bench model). It is read over the 13th to 15th cycles of held error; a 30-cycle run at 0.85 V and slow on the earlier VGS/R bias settled at 89.8%, none has been run on the replica bias, and the settled share stays open. The model takes the measured curve, so the loop rows above are judged with the charge the pump delivers. model_agreement is a share of the run's own error at the first compared edge after the step, taken once the pump's current has settled (99.9% or more of it at every corner). The own rows of the design review (device stress, start-up, divider range and swing, pump mismatch and enable step, detector reset, lock window, drift margin) are in the README's table of results.

Capacitor bank
--------------

The bank's switches are sized by tank Q (Sadhu and Harjani, "Capacitor Bank Design for Wide Tuning Range LC VCOs: 850MHz-7.1GHz (157%)", Section IV.a), so the larger bits take smaller switches than proportional. The switches hold 87.6 fF of off capacitance a side against 143.4 fF for proportional switches, a saving of 55.8 fF (38.9%) at tt, and 38.9% at slow and fast (schematic switches, bench bank_noise, signoff sim). The drawn bank's largest step error is 0.070, 0.097 and 0.165 LSB at tt, slow and fast against 0.25 (extracted, bench bank_steps, CI on 5ab4dcd).

Power by block
--------------

At tt, from the block benches: vco_core 2.2 mW, cmldiv2 with cml2cmos 4.6 mW (fbdiv, CI on 5ab4dcd), the TSPC dividers 0.48 mW, outbuf 5.86 mW at the lock code, cp 1.83 mW idle (cp, CI on 127ca77) and bias 0.45 mW with its core replica (bias, signoff sim on 3d79fed). The whole PLL on transistors takes 15.57 mW in lock (loop, CI on 127ca77). The routed logic takes 9.54 mW at the typical Liberty corner, most of it in the clock tree and the flip-flops' clock pins (bench flow, CI on 5c86c88).

Jitter
------

Random jitter from 10 kHz to 100 MHz is an estimate from simulated sensitivities and device noise: the oscillator's impulse sensitivity from 20 kicks in one transient with `.noise` at 24 bias points of its cycle, the pump's current noise over its on-time, the filter resistor, and the output noise of every edge stage over its slope, each shaped by the fitted loop. The reference source is noiseless. The figures are from bench model in the clean-clone CI run on 127ca77 (schematic blocks, extracted bank).

====== ================================= ==========================================
Corner jitter, 250 / 242.19 MHz (ps rms) with a -150 dBc/Hz reference floor (ps rms)
====== ================================= ==========================================
tt     0.470 / 0.471                     0.477 / 0.479
slow   0.575 / 0.597                     0.582 / 0.605
fast   0.424 / 0.420                     0.432 / 0.429
====== ================================= ==========================================

By source at tt and 250 MHz:

===================== ======= =============
Source                ps rms  share of power
===================== ======= =============
pump                  0.363   59%
oscillator            0.207   19%
feedback divider      0.146   9.7%
varactor gates        0.106   5.1%
detector              0.088   3.5%
reference buffer      0.068   2.1%
filter resistor       0.040   0.7%
===================== ======= =============

The pump's share rose from 34% (0.202 ps) when its up source took its RC filter (CI run on 5c86c88). We put that down to the filter resistor's noise on the source's gate, which no run has yet split by device. The free-running oscillator reads -96.1 dBc/Hz at 1 MHz and -124.5 dBc/Hz at 10 MHz at tt. The estimate leaves out the clocked internal nodes of the detector, the TSPC stages and the first divider's latches (their output inverters are in), the first divider's own noise into the tank and the oscillator's common-mode sensitivity.

Crossings
---------

Each block's shortest bench was run once at four crossings of the specification's ranges (`make crossings`), and bench model at the twelve crossings of 1.14 and 1.26 V with -40 and 125 C for tt, ss and ff devices and at two crossings of the passives (`make crossings-loop`), both outside CI. On the lock band's own curve the loop's bandwidth runs from 3.47 to 4.92 MHz and its phase margin is at least 54.3 deg at every crossing that gave a figure (model, from the schematic blocks and the extracted bank); before the pump's bias followed the core, ss at 1.14 V and -40 C read 9.87 MHz and 24.7 deg. tt at 1.26 V and 125 C and ss_bcs at 242.1875 MHz give no figure, and pump_charge misses at 0.85 V at four crossings with low supply, heat or fast devices (82.6 to 89.3%). The results, with the failures, are in the crossing notes (`doc/crossings.rst`).

Plots
-----

Made by `doc/plots.py` (`make plots`) and by `layout/bank_png.py` (`make bank-png`) from the runs named in the README:

* `doc/tuning.png`, the 32 tuning curves at tt, slow and fast (extracted, vco_bands)
* `doc/lock.png`, the 150 ps step at 250 MHz in the settling runs and in the model
* `doc/bank.png`, the drawn bank
