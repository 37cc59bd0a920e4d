Crossing corners
================

The product is signed off at tt, slow (ss, 1.14 V, 125 C, slow passives) and fast (ff, 1.26 V, -40 C, fast passives). The specification's ranges also allow supply, temperature and passives to cross those pairings, so `make crossings` runs each block's shortest bench once at four more corners, outside CI. The corners are in `benches/crossings/corners.toml`, which adds them to `signoff/pll.toml`, so every row is judged there with the product's own limits. The bank is its joined extraction, as in CI.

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
