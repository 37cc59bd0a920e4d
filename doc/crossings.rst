Crossing corners
================

The product is signed off at tt, slow (ss, 1.14 V, 125 C, slow passives) and fast (ff, 1.26 V, -40 C, fast passives). The specification's ranges also allow supply, temperature and passives to cross those pairings, so `make crossings` runs each block's shortest bench once at four more corners, outside CI, and `make crossings-loop` runs bench model at the crossings of supply and temperature with each device corner (Loop rows, below). The corners are in `benches/crossings/corners.toml`, which adds them to `signoff/pll.toml`, so every row is judged there with the product's own limits. The bank is its joined extraction, as in CI.

============ ======= ====== ====== ======= ======
Corner       Devices Supply Temp   R and C Coil Q
============ ======= ====== ====== ======= ======
slow_cold    ss      1.14 V -40 C  wcs     10
fast_hot_low ff      1.14 V 125 C  bcs     10
ss_bcs       ss      1.14 V 125 C  bcs     10
ff_wcs       ff      1.26 V -40 C  wcs     12
============ ======= ====== ====== ======= ======

The figures below are from one run of `make crossings` on e2d5f8e with the crossing script added, at 3 benches at a time, in 24 min wall. Every run came back, and the three that failed are described after the table.

Results
-------

============================================ =============== ============== ============== ============== ==============
Row (bench)                                  Limit           slow_cold      fast_hot_low   ss_bcs         ff_wcs
============================================ =============== ============== ============== ============== ==============
band_low_edge (vco_bands, GHz)               at most 7.70    6.978          7.181          7.358          6.928
band_high_edge (vco_bands, GHz)              at least 8.05   8.991          8.613          8.941          8.607
band_overlap (vco_bands, %)                  at least 30     65.7           72.6           71.9           62.4
band_order (vco_bands, MHz)                  at least 0      46.2           33.4           37.2           36.2
startup_time (startup, ns)                   at most 50      no start       2.23           4.24           1.89
startup_divider (startup)                    1.99 to 2.01    no start       2              2              2
fbdiv_range (fbdiv, GHz)                     at least 10.3   9.97 (missed)  13.72          10.44          13.44
outbuf_swing (outbuf, V)                     at least 0.5    meter failed   0.759          0.865          0.881
lock_window_up, _dn (lock_window, ns)        0.8 to 1.5      1.465, 1.461   0.905, 0.917   1.002, 1.000   1.224, 1.233
pfd_reset_lag, _lead (pfd, ns)               0.25 to 0.5     0.362, 0.411   0.289, 0.325   0.282, 0.349   0.345, 0.365
pump_mismatch (cp, %)                        at most 1.5     0.060          0.630          0.279          0.104
pump_mismatch_samples (cp, worst of 8, %)    at most 1.5     0.868          0.974          1.078          0.876
============================================ =============== ============== ============== ============== ==============

bias, refbuf, vpreset and div4 judge no row. Each ran at all four corners and printed its figures (div4 ran at 62.5 MHz from power-up and after reset at every corner).

Failures
--------

Oscillator start-up at slow_cold
  At ss, 1.14 V and -40 C, code 31 and vctrl 0.85 V, the tank grew only from 0.88 to 1.04 mV in the start-up bench's 100 ns, so startmeas stopped the bench and neither start-up row has a figure. The band bench, which starts the tank from a 60 mV split, oscillates there (6.978 GHz at code 31), so the core's small-signal margin at code 31 is barely above one when cold at low supply. Cold devices have higher thresholds, which take the headroom that the two stacked gate-source drops leave the tail at 1.14 V. At slow (125 C) the margin is 1.17 and the start takes 9.5 ns. This is not mended, and it stays on the pending list as the crossing item. The fix is more gm at the same headroom, for example wider cross-coupled pairs or a tail that moves with the threshold.

Divider range at slow_cold
  fbdiv_range reads 9.97 GHz against 10.3. The band's top at that corner is 8.99 GHz, so the chain still divides 11% above the highest code, but the row asks for 10.3 GHz. The first TSPC stage sets the limit, as at slow. This is not mended and stays on the pending list.

Load meter of bench outbuf at slow_cold
  The bench checks its own meter on a known 20 fF and 5 kohm before it reads the tank's load, and at slow_cold the meter read 5177 ohm, so the bench stopped without a figure. The meter takes the fundamental over whole periods of the measured oscillation, and the 3.5% error there points at its window rather than at the buffer. The buffer's swing and duty at slow_cold come from no other bench, so this stays listed.

Loop rows
---------

loop_bandwidth and phase_margin bind at every corner of the specification's ranges, so `make crossings-loop` runs bench model at the twelve crossings of 1.14 and 1.26 V with -40 and 125 C for tt, ss and ff devices, slow and fast among them, and at ss_bcs and ff_wcs, on both references. The passives follow the devices (wcs with ss, bcs with ff, typical with tt), and coil Q is 10 at 1.14 V and 12 at 1.26 V, as at slow and fast. The bench analyses the loop on the lock band's own curve, run about its lock point (see the README, Loop model). It leaves out its noise runs there (MODEL_JITTER=0), since no jitter row is judged at a crossing, and judges loop_bandwidth, phase_margin, lock_time and pump_charge.

============ ======= ====== ====== ======= ======
Corner       Devices Supply Temp   R and C Coil Q
============ ======= ====== ====== ======= ======
ss_cold_high ss      1.26 V -40 C  wcs     12
ss_hot_high  ss      1.26 V 125 C  wcs     12
ff_cold_low  ff      1.14 V -40 C  bcs     10
ff_hot_high  ff      1.26 V 125 C  bcs     12
tt_cold_low  tt      1.14 V -40 C  typical 10
tt_cold_high tt      1.26 V -40 C  typical 12
tt_hot_low   tt      1.14 V 125 C  typical 10
tt_hot_high  tt      1.26 V 125 C  typical 12
============ ======= ====== ====== ======= ======

Before the mend
  On 3446922, with the pump's bias on VGS/R alone and the filter at 4.25 kohm and 65 pF, the rows failed at slow_cold, slow and tt_cold_low (one run of `make crossings-loop`, with the noise runs, 163 min wall). Bandwidth and phase margin at 242.1875 / 250 MHz:

  ============ ================ ================
  Corner       Bandwidth (MHz)  Margin (deg)
  ============ ================ ================
  slow_cold    9.87 / 7.99      24.7 / 34.5
  slow         6.54 / 6.12      41.9 / 44.4
  tt_cold_low  6.50 / 6.08      46.2 / 48.3
  tt_cold_high 5.27 / 5.10      53.0 / 53.9
  tt_hot_low   4.77 / 4.79      54.5 / 54.5
  ff_cold_low  5.26 / 5.07      54.6 / 55.5
  fast         4.45 / 4.25      58.1 / 58.8
  ============ ================ ================

  The other seven corners gave no figure. At ss_cold_high, ss_hot_high, tt_hot_high and ff_wcs (242.1875 MHz) the divider deck's delay read whole CML cycles long, so the cold start saw a divider range of 8.0 GHz and stopped; at fast_hot_low and ff_hot_high the vctrl admittance run found no operating point with its 1 Gohm shunts; at ss_bcs and ff_wcs (250 MHz) the charge run's copies sat off their vctrl points. The admittance run is mended, and the divider's delay at ss_cold_high and ss_hot_high (design failures, Model); tt_hot_high still fails, below.

After the mend
  The pump's bias now follows a replica of the core, and the filter is 3.5 kohm on 79 pF (design failures, Loop gain spread over the crossings). The figures are from one run of `make crossings-loop` on 3d79fed, two corners at a time beside other runs, with tt_cold_high, tt_hot_low, ss_bcs and ff_wcs then run one at a time by the same command line, and, for ss_cold_high, slow, ss_hot_high and ff_cold_low, from a run on d98b7ba, the same circuits, stopped after those corners (it ran the noise runs as well, and its charge run used KLU, which reads the shares to 0.01 point of the default solver's). Ref is in MHz; band and vctrl (V) are the cold start's lock point, Kvco (MHz/V) the lock band's own slope there, Icp (uA) the pump's DC current there, bandwidth in MHz, margin in deg, lock_time in us and pump_charge, the worst of 0.35, 0.6 and 0.85 V, in %. A dash is a run that gave no figure.

  ============ ======== ==== ====== ====== ====== ========= ====== ========= ===========
  Corner       Ref      Band vctrl  Kvco   Icp    Bandwidth Margin lock_time pump_charge
  ============ ======== ==== ====== ====== ====== ========= ====== ========= ===========
  slow_cold    242.1875 18   0.605  -893   307    4.86      54.7   89.5      93.51
  slow_cold    250      14   0.614  -665   306    3.70      60.0   90.8      93.47
  ss_cold_high 242.1875 18   0.669  -455   463    3.84      60.3   93.7      91.55
  ss_cold_high 250      14   0.566  -410   461    3.47      61.8   86.7      91.54
  slow         242.1875 19   0.582  -580   465    4.92      54.3   93.7      92.50
  slow         250      14   0.626  -536   463    4.56      56.1   86.7      92.47
  ss_hot_high  242.1875 18   0.669  -428   577    4.57      56.9   89.5      92.63
  ss_hot_high  250      13   0.681  -405   576    4.33      58.1   86.7      92.63
  tt_cold_low  242.1875 19   0.582  -522   462    4.01      60.1   93.7      91.05
  tt_cold_low  250      14   0.556  -484   459    3.72      61.1   90.8      91.01
  tt_cold_high 242.1875 18   0.601  -386   621    4.01      61.0   93.7      91.49
  tt_cold_high 250      12   0.669  -373   620    3.87      61.4   90.8      91.49
  tt_hot_low   242.1875 19   0.558  -454   583    4.50      58.3   89.5      86.74
  tt_hot_low   250      13   0.623  -456   583    4.52      58.4   90.8      86.73
  tt_hot_high  242.1875 -    -      -      -      -         -      -         -
  tt_hot_high  250      -    -      -      -      -         -      -         -
  ff_cold_low  242.1875 18   0.583  -430   623    4.06      60.8   89.5      88.50
  ff_cold_low  250      12   0.572  -414   621    3.91      61.2   90.8      88.46
  fast         242.1875 16   0.660  -341   751    3.91      61.8   89.5      91.47
  fast         250      10   0.626  -325   750    3.73      62.2   86.7      91.48
  fast_hot_low 242.1875 18   0.567  -425   675    4.45      59.9   93.7      82.63
  fast_hot_low 250      12   0.548  -404   672    4.22      60.5   90.8      82.62
  ff_hot_high  242.1875 16   0.678  -362   755    4.26      61.0   89.5      89.35
  ff_hot_high  250      10   0.640  -341   758    4.05      61.6   86.7      89.30
  ss_bcs       242.1875 -    -      -      -      -         -      -         -
  ss_bcs       250      18   0.532  -420   563    3.71      61.5   90.8      101.39
  ff_wcs       242.1875 14   0.645  -423   636    4.80      56.5   93.7      91.50
  ff_wcs       250      9    0.678  -415   636    4.72      56.9   90.8      91.52
  ============ ======== ==== ====== ====== ====== ========= ====== ========= ===========

  loop_bandwidth and phase_margin hold at every crossing that gave a figure, on both references: the bandwidth runs from 3.47 MHz (ss_cold_high, 250 MHz) to 4.92 MHz (slow, 242.1875 MHz), 1.42 times, and the smallest margin is 54.3 deg (slow, 242.1875 MHz). Kvco at the lock point still spans 2.7 times (-325 to -893 MHz/V), and the pump's current now falls where the slope rises, so Icp x Kvco spans 1.45 times against 2.5 times before. lock_time holds everywhere (86.7 to 93.7 us). The two crossings of the passives read alike: ff_wcs 4.72 and 4.80 MHz with 56.9 and 56.5 deg, ss_bcs 3.71 MHz and 61.5 deg at 250 MHz.

  These failed at the crossings, none of them mended:

  - tt_hot_high gives no figure. Its divider run reads a delay of 1.124 ns, and the sweep's count settles on 1.094 ns, so the two are taken as agreeing; but the true delay is about 0.62 ns, two CML cycles less. Every swept period then reads 31.75 to 31.87 input cycles in place of 32, the first at 8.43 GHz falls a quarter cycle short, the range reads 8.04 GHz and the cold start stops at its first band. The count fit takes the delay under which the most periods in a row hold 32 cycles, and 1.094 ns admits one more period at the top of the sweep (32.25 cycles at 13.35 GHz) than 0.62 ns, whose mean square residual is 60 times smaller.
  - pump_charge misses at 0.85 V, where the up source runs short of headroom at low supply or with fast devices: 82.6% at fast_hot_low, 86.7% at tt_hot_low, 88.5% at ff_cold_low and 89.3% at ff_hot_high. The up source gives 730, 616, 664 and 827 uA at 0.85 V there, against 475 uA at slow. Before the mend tt_hot_low read 87.1% and ff_cold_low 87.8%, and fast_hot_low and ff_hot_high gave no figure; the replica bias raises the pump's current when hot, which took 0.3 point more at tt_hot_low.
  - ss_bcs gives no figure at 242.1875 MHz. Bands 23 and 24 lie about equally near the target there, and the cold start's choice between the code found and the next flips with the band that carries its own curve: with band 23's curve it locked at 24, and with band 24's at 23. The bench measures one band and analyses once more, so the analysis has no curve for the band it ends in. At 250 MHz ss_bcs reads 3.71 MHz and 61.5 deg, and its charge share reads 101.4 to 109.4% over the three points, above the pump's DC current, which no other corner shows and no run has traced.
