Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each finding below was shown with a failing case. The table keeps the case, its severity, what was done about it, and the test or run that covers it now. A finding whose part is not built yet names the part that will cover it and stands on the pending list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A plain binary search ends on the largest code still faster than target, so at slow the target can sit a step plus a count below that band's centre, past the varactor's reach, and vctrl runs past the pump's 0.85 V compliance.
     - serious
     - Binary search with 256-cycle counts, then codes c and c+1 counted over 1024 cycles and the nearer kept (worst pull half a step plus a count, about 46 MHz at slow, inside a half-span of about 62 MHz).
     - Logic bench case near_carry (code 16's mid frequency one count either side of the target, locking inside 0.35 to 0.85 V), and lock_time and lock_corners at slow.
   * - DR-2
     - Lock detect on one 256-cycle window with a tolerance of one count is a 31 MHz window, so a loop parked 16 MHz off reads as locked.
     - serious
     - Sum of (count - 256) over successive windows, a phase count. Lock when the sum stays within one count over 4 windows, loss of lock when it drifts by 3.
     - Logic bench cases with oscillators parked 0.5, 1, 3 and 10 MHz off either way, which must never read locked.
   * - DR-3
     - Icp x R spread of 15% and Kvco of 150 to 250 MHz/V put the unity-gain frequency at 2.5 MHz at slow and 7.75 GHz.
     - serious
     - A CTAT branch in the bias holds Icp x R within 10%, and Kvco's slope is held within 15% over 0.35 to 0.85 V.
     - Bias bench at tt, slow and fast (Icp x R), and rows loop_bandwidth and phase_margin on bench model at every corner and both references.
   * - DR-4
     - At slow the bank's steps grow with cap_cmim while the varactor's span does not, so a 2 LSB span gives 26 to 28% overlap.
     - serious
     - Varactor span at least 2.4 LSB at tt and 2.2 at slow, carry error within 0.2 LSB.
     - Tuning bench at tt, slow and fast; the band_overlap row once the band bench exists.
   * - DR-5
     - Reset-to-Q of sg13g2_dfrbp_1 is 0.36 ns at slow, so a 150 to 250 ps reset pulse can't be met, and with 3% pump mismatch the static offset is 13.5 ps.
     - serious
     - Reset pulse 0.25 to 0.5 ns, pump mismatch under 1.5% at the lock point.
     - Rows pfd_reset_lag, pfd_reset_lead (0.25 to 0.5 ns) and pump_mismatch (1.5%) of signoff/pll.toml, on the benches pfd and cp at tt, slow and fast. First figures: reset 0.34 to 0.36 ns at tt, 0.37 to 0.41 ns at slow, 0.30 to 0.31 ns at fast; mismatch 0.27% at tt, 0.53% at slow, 0.17% at fast. The pump's net charge a lock cycle is at most 5.9 ps of offset (slow, 0.35 V).
   * - DR-6
     - With no reset in the feedback dividers the loop deck's first fb edge falls anywhere within 2 ns, and a start error over 0.27 ns does not settle in 100 cycles at the 3 MHz floor.
     - serious
     - The loop deck sets the dividers' state with .ic and the phase error with the reference delay.
     - The loop bench sets every divider state node with .ic (benches/loop/state.spice), reads the first fb edge in a first pass, and sets the reference delay for a 150 ps lead. Row lock_start at every corner (150 ps at tt at both references).
   * - DR-7
     - The search never counts code 0, so with every band too slow it closes the loop on an unmeasured code and reports success.
     - serious
     - The nearer-of-two step counts codes 0 and 1 when the search ends at 0, and calibration fails when the kept code is out of reach or lock is not reached in 64 windows.
     - Logic bench case out_of_reach, with every band too slow and every band too fast, each ending in cal_fail with reason 1.
   * - DR-8
     - CI needs 300 to 350 CPU-minutes with planted faults, about 40 minutes on 8 cores against a 30-minute aim.
     - moderate
     - The fault that moves a model row aims at lock_time at slow, the second circuit fault at the pump bench, and the model fits the tank from per-bit codes.
     - CI log, which prints the wall time of each configuration.

Second review
-------------

A second reading of the plan and the specification raised two more cases. Each was checked with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - A part calibrates at -40 °C, where the kept code may sit half a step plus a count from target, and then warms to 125 °C with the link running. The MOS varactor's threshold moves about -1 mV/K, so vctrl can leave 0.35 to 0.85 V and the loop loses lock, while every bench calibrates and runs at one temperature.
     - serious
     - The varactor channel is biased one threshold below a fixed fraction of vdd by a follower of the varactors' own length, so the C-V curve no longer moves with the threshold. The varactor's span was kept wide (about 3.4 bank steps at tt) and Icp was lowered to about 235 uA to hold the loop gain.
     - Row drift_margin of signoff/pll.toml on the bench vco_drift at tt, slow and fast: the code kept at -40 °C run at 125 °C and the reverse, for 7.75 and 8.0 GHz. Before the fix the required vctrl left the range at every corner (down to -1.6 V of margin at fast); after it the margin for the target alone is 124 mV or more (213 at tt, 124 at slow, 131 at fast). The row judges the worst case, the kept code half a step plus two counts away, at 96, 84 and 57 mV.
   * - R2-2
     - A part with a dead pump is parked a few MHz off 8 GHz by vpreset. Each 256-cycle window adds 256 x 3/8000 = 0.1 count to the lock detector's sum, so after 4 windows it reads as locked, and loss of lock needs about 31 windows.
     - serious
     - lock_detect requires that pulse_long, set by block lock_window on any up or dn pulse over 0.8 to 1.5 ns, stays clear during its windows.
     - Logic bench cases with oscillators parked 0.5, 1, 3 and 10 MHz off and a dead pump, at 0.8 and 1.5 ns of threshold, and rows lock_window_up and lock_window_dn at every corner.

Third review
------------

After the first transistor loop landed, the plan's second edition was read against its netlists, benches and waveforms, and the benches were audited. Short ngspice runs and linear loop estimates backed each case.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - vctrl carries about 2.2 pF, not the lpf's 1 pF, because the varactor gates sit behind their 8 kohm feed and the pump, preset and amplifier junctions add more. The landed loop had about 43 deg of margin and undershot the 150 ps step to -52 ps at tt.
     - serious
     - The filter is sized against the measured admittance of the whole vctrl node (bench vctrl_ac): R 8.5 kohm, C1 22 pF and a drawn C2 of 0.2 pF, since the varactor gates behind their feed already act as C2. ib_cp now comes from the bias block's VGS/R branch alone, so Icp falls at hot and slow (275 uA) and rises at cold and fast (375 uA, 330 uA at tt), which narrows the spread of Icp x R x Kvco over corners from 1.36 to 0.82 of tt's to 1.23 to 0.86.
     - Rows loop_bandwidth and phase_margin at tt, slow and fast and both references on bench model, which measures the vctrl admittance of the whole PLL (benches/vctrl_ac.sp) and uses it in the model. The model gives 4.3 MHz with 58 deg at tt, 4.9 MHz with 55 deg at slow and 3.9 MHz with 59 deg at fast (bench model at 250 MHz, signoff sim during design).
   * - R3-2
     - At slow the divider chain stopped at 8.5 GHz while code 0 reaches 9.31 GHz, so the search and the self-test would drive it past its range and a dropped pulse makes the loop run away.
     - serious
     - Wider CML clock pairs with 24x tails, a converter AC-coupled from a CML gain stage into inverters, and a faster first TSPC stage. The bench drives the chain at the tank's swing and common mode from the bias block.
     - Own row fbdiv_range (fbdiv.fmax_ghz at least 10.3) at every corner. The model fails a run that puts the oscillator above the measured range, and the logic bench holds a case with code 0 above it. fmax_ghz is 13.91 at tt, 10.63 at slow and 14 at fast (the sweep's top) (signoff sim, bench fbdiv, after the divider's mend). At slow the tank swings only 0.17 V a side at code 31 and 0.85 V, where the first divider needed about 0.25 V. Its hold pairs and tails now put its least swing in the band (0.12 V at 7 GHz at slow), and own row startup_divider (the divider's period over the tank's at code 31 and 0.85 V, 2 at every corner) guards it: 2 at slow, 2 at tt and 2 at fast (signoff sim, bench startup).
   * - R3-3
     - An off bit's drains pulled to vdd take most of the tank swing through the MIM and peak at 1.62 to 1.71 V at fast, over the kit's 1.6 V limits for sg13_lv.
     - serious
     - The off drains are pulled to vhi, about 0.8 vdd, which a shared rhigh divider with a 340 fF MIM to vss sets. The inverters' PMOS sources sit on vhi and their bodies on vdd. The switch fingers went onto the 10 nm grid, the switch sizes were checked again by tank Q on bench bank_noise (codes 1 to 16 stay 1.3 to 3.0 dB under code 31 at tt on the drawn bank), and the MIMs were sized again on the drawn bank, where bench bank_steps holds every step within 0.17 LSB of binary.
     - Own row device_stress (stress.vmax_v at most 1.6 V) at every corner, code 0 at vctrl 0.35 V and the lock code, with the bias block and the real loads. It reads 1.385 V at tt, 1.311 V at slow and 1.426 V at fast, each across drain and source of bit 4's switch at code 0 (CI run on 3224df3, extracted bank). The bank pulled to vdd read 1.713 V at fast on the same bench (signoff sim, schematic).
   * - R3-4
     - The transistor loop was not a clean step: at slow the preset divider state gave a first period half a cycle short, and the oscillator was read before its varactor gates had settled, so the lock run started 8 to 13 MHz off frequency.
     - serious
     - The loop bench picks its band from the tank runs at the corner and trims vctrl with up to three pump-off passes of the whole PLL, each started at the tank's oscillating common mode with the varactor gates at vctrl and read after 14 ns. A new divider state gives a 32-cycle first period at every corner, and the lock run holds the pump off through a pre-roll, measures its own start offset and prints the signed start error.
     - Row lock_start (signed) at every corner, the printed start_offset_mhz of each loop run, fbdiv's first_period_cycles, and model_agreement, whose model starts from the same signed error and offset. In the two-run form the settling run starts at the tank law's lock point and reads its offset from the oscillator's phase (-0.63 to 3.40 MHz over the corners and references), and the in-lock run starts at the vctrl of the pump-off passes. The pump's slow enable that once held the error for eight cycles is fixed (row pump_enable_step), and model_agreement stays open for the reason given in the failure notes.
   * - R3-5
     - A dead pump parked within about 1 MHz could read as locked, and loss of lock from the sum alone took 0.77 ms at 0.5 MHz.
     - moderate
     - The logic closes the loop from the preset tap on the far side of the lock point, and pulse_long in two successive windows also sets lol.
     - Logic bench cases with loops parked 0.5, 1, 3 and 10 MHz off and a dead pump, each at 0.8 and 1.5 ns of lock_window's threshold.
   * - R3-6
     - The logic runs on ref/4, so a reference that stops in lock froze lock at 1 while the pump drove vctrl out of range.
     - moderate
     - A watchdog in the fb/4 domain drops lock, sets lol and turns the pump off when clk_logic stops.
     - Logic bench case with the reference stopped for 20 us.
   * - R3-7
     - With the model fitted inside the loop bench, CI would need about 290 CPU-minutes and a loaded loop run near 48 minutes.
     - moderate
     - The loop bench picks its band from the tank runs alone, and the block runs that only the comparison needs go on beside its own runs. Because the whole settling on transistors still took about 34 minutes a corner, the bench now uses the specification's two-run form. A settling run has the detector, pump, filter, presets, bias and reference path on transistors, with a behavioural oscillator and divider from the tank's fit at the corner, and prints the lock rows and the comparison with the model. Beside it ten cycles on transistors, started in lock and stepped 150 ps, give the power, the tank cycles in every fb period and the share of the step corrected. The long form stays as `make loop-long`, outside CI.
     - Own rows loop_count and loop_correction at every corner. The bench took 869 s at tt and 1046 to 1049 s at slow and fast, both references at once (signoff sim at each corner), against about 2066 s at tt before. CI's and each bench's wall time are in the README.
   * - R3-8
     - Benches that judge rows fed blocks from ideal bias currents and loaded the tank with lossless stand-ins, and vco_bands lacked the top level's tank wires.
     - moderate
     - The tank's wires to outbuf and cmldiv2 (8 fF a side) are now in vco.spice, so every deck that includes it sees what the loop sees, and the benches that added them by hand (outbuf and the model's tank runs) no longer do. The band, drift, tuning, detector and lock window benches take their currents from the bias block, with a diode for each mirror input that a bench does not hold. The tank drives outbuf into 100 fF plus 20 fF a side and cmldiv2 with cml2cmos, and each detector drives its pump. The pump, charge and divider benches already ran this way.
     - Rows band_low_edge, band_high_edge, band_overlap, band_order, drift_margin, pfd_reset_lag, pfd_reset_lead, lock_window_up, lock_window_dn and outbuf_swing on the changed benches (signoff sim, schematic). The band bench gives 7.170 to 8.968 GHz at tt, 7.071 to 9.233 at slow and 7.178 to 8.684 at fast, with at least 62.4% overlap (7.197 to 9.026, 7.100 to 9.270 and 7.226 to 8.772 before). drift_margin falls to 67.7 mV at tt and -80.6 mV at fast and rises to 100.7 mV at slow (95.6, 57.4 and 83.6 mV before), because the oscillator's tail now follows the bias block over temperature. Fast missed its row, because the tail current fell 7.9% from -40 to 125 C while the core runs faster when hot. The oscillator's tail now has its own sum in the bias block with a PTAT share near 45%, and drift_margin reads 98.0, 113.6 and 87.8 mV on the extracted bank (CI run on 3224df3). The detector, window and buffer rows moved by under 0.01 ns and 0.01 V at every corner. The buffer bench's own 5 fF of input wire is gone, since the wire in vco.spice covers it, so the buffer's measured tank load reads 18.0 fF a side at the lock code at tt (23.0 fF before). In the CI run on 3224df3, with the bank drawn and the tail's own bias sum, the band bench gives 7.135 to 8.751 GHz at tt, 7.030 to 8.970 at slow and 7.154 to 8.513 at fast, with at least 66.0% overlap.
   * - R3-9
     - bandmeas passed a log without code 31, loopmeas judged a run with 12 compared edges, the start error lost its sign, drift_margin judged the best case, pump_mismatch had no mismatch samples, and the decks' own arithmetic had no known-answer tests.
     - moderate
     - bandmeas requires every code at both points. loopmeas takes --cycles and fails on fewer compared cycles, and prints the start error signed. drift_margin judges the worst case (driftmeas, kept code half a step plus two counts away). pump_mismatch_samples runs eight fixed-seed mismatch samples. The pfd, cp, vco_tune and vco_drift figures come from tested C++ (benchmeas, driftmeas), and what is still computed in decks is listed in the open items.
     - make test: bandmeas without code 31, loopmeas with 13 cycles and with fb late and early, driftmeas known answers in both orders, benchmeas known answers, and row pump_mismatch_samples at tt, slow and fast.
   * - R3-10
     - The start-up margin of 1.21 at slow, code 31, was taken with a lossless load, and every bench kicks the tank with a 60 mV split.
     - moderate
     - Bench startup starts the oscillator at code 31 and vctrl 0.85 V, on the bias block with outbuf and cmldiv2 with cml2cmos as loads, from about 1 mV on the tank with the varactor gates at vctrl. tools/startmeas reads the envelope of v(outp) - v(outn), fails on a swing that does not grow or settle, and counts the divider's cycles against the tank's.
     - Own row startup_time (at most 50 ns) at every corner: 2.13 ns at tt, 9.40 ns at slow and 1.35 ns at fast (CI run on 3224df3, extracted bank), from a first half cycle of 0.87, 0.87 and 1.37 mV. With the real loads the small-signal margin at code 31 is 2.00 at tt, 1.17 at slow and 2.92 at fast (bench vco_tune). The final swing at slow is 0.34 V peak differential, 0.169 V a side, and there cmldiv2 did not toggle (no cycle against 70 of the tank's in the last 10 ns, against 36 of 72 at tt and fast). The divider was mended and is guarded by own row startup_divider (see R3-2).

Fourth review
-------------

After the logic, the model and the two-run loop landed, a clean clone was run through CI, the model's parameter files were put through an independent linear loop, short ngspice runs measured the pump's delivered charge, and AC runs audited the bank's switches.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - The pump delivered only 70 to 93% of its DC charge per pulse into the real vctrl node, since vctrl's own capacitance was about 0.57 pF and the pump's switched nodes kept part of each kick. With that share and the feed, the loop sat near 3.3, 4.4 and 2.4 MHz with 54, 49 and 52 deg at tt, slow and fast.
     - serious
     - The pump runs at twice the current (about 660 uA at tt) with an idle capacitor of 16 pF and a stronger idle follower, the filter is re-sized around it (now R 3.5 kohm, C1 79 pF, C2 0.4 pF), and the model takes the charge share that bench pump measures at each vctrl. The share still misses 90% at every corner, most at the ends of the control range, where the sources leave saturation. Three attempts and the charge accounting are in the failure notes.
     - Bench pump and own row pump_charge at every corner (open, with its figures in the open items); rows loop_bandwidth and phase_margin, with the measured share in the model: 3.95 and 4.13 MHz with 58.2 and 57.4 deg at tt (250 and 242.1875 MHz, signoff sim, bench model), and 4.63 and 4.48 MHz with 52.4 and 53.1 deg at slow and 3.53 and 3.65 MHz with 60.7 and 60.3 deg at fast (the model on each corner's block runs with the final vctrl admittance and charge share).
   * - R4-2
     - The varactor's gate feed (a pole near 34 to 48 MHz) was outside the model and the settling run, which cost 7 to 8 deg at the loop's bandwidth.
     - serious
     - Bench vctrl_ac prints v(gate)/v(vctrl). The model's oscillator follows a single pole fitted to it, its open-loop gain carries the measured transfer, and the settling run's law reads the gate node.
     - Model tests: a known RC feed lowers the open-loop phase by atan(f/fp) within 0.05 deg at 1 to 15 MHz, and the oscillator lags a vctrl step by the feed's time constant. Rows phase_margin and loop_bandwidth at every corner and both references.
   * - R4-3
     - The comparison did not start from one state. The settling run stepped while still 1.1 to 3.4 MHz off, and the model started from the error and offset alone, so the filter's and the feed's states differed. The pump's enable step was measured into a stiff 22 pF.
     - serious
     - The model runs over the settling run's own time from its first compared pair, with the run's start vctrl, first error, pump turn-on and step, and is compared from the step on. The enable step is measured into the real vctrl network. The turn-on still moves vctrl about as much as the step itself does, which the model does not hold.
     - Row model_agreement at every corner: 15.7% at tt, 21.0% at slow (open) and 13.2% at fast at 250 MHz (signoff sim, bench loop), and the printed offsets at the step. Row pump_enable_step in the real network (2.1, 0.46 and 2.5 mV at tt, slow and fast). Tests of model step in make test.
   * - R4-4
     - The top level swapped up and dn at the pump's inputs, which undid the detector's make-before-break skew, while every bench wired them straight.
     - moderate
     - The top level and the settling run feed the detector fb and ref in swapped order and wire its outputs straight into the pump, as every bench does. The pfd and lock_window benches drove the detector's first input from their ref source until the real loads went in, which only swapped the labels of their lag and lead cases, and now feed it fb as the product does.
     - The pump rows re-run in that wiring at every corner. In phase at slow the cp bench gives a net charge of +2.48, -0.22 and -0.56 fC a cycle (4.5, -0.4 and -1.0 ps of offset) and 1.84, 2.23 and 6.54 uA at fref at vctrl 0.35, 0.6 and 0.85 V (signoff sim, bench cp at slow). The spur bench uses the same wiring, with the bias block, reference buffer, lock window, dividers' loads and the real vctrl network, at the lock offset and the lock code's vctrl. Row ref_spur at slow: -61.86 dBc at 250 MHz and -63.99 dBc at 242.1875 MHz, with Kvco of -532 and -566 MHz/V, 0.76 and 0.54 mV of ripple at fref and fb 1.07 and 1.09 ps early at the detector (CI run on 3224df3, bench pump, Kvco on the extracted bank). The planted fault pump_sink_half (the main down source drawn at its replica's size) reads -36.57 and -36.86 dBc there on the drawn bank, with fb 429 ps late (signoff sim on a patched copy).
   * - R4-5
     - The output buffer was judged with a drive the tank never gives.
     - serious
     - A CML predriver, AC coupled from the tank and self-biased, drives an AC-coupled output pair whose loads are 56 ohm and a 4 nH coil a side under a shared 90 ohm. Bench outbuf hangs the buffer on the oscillator with its bias block and divider load, at the lock code and at code 31 with vctrl 0.85 V, so it sees the tank's own common mode and swing.
     - Bench outbuf and own row outbuf_swing at every corner: 0.937 and 0.984 V at tt, 0.711 and 0.623 V at slow, 1.026 and 1.083 V at fast (lock code and code 31, peak differential into 120 fF a side, clean-clone CI run on d545da6), with a tank load of 23.0 to 24.2 fF a side. Tests of the bench's duty and load meters on known pulses.
   * - R4-6
     - CI took 59 to 74 minutes before the remaining benches were in.
     - serious
     - The lock window's search runs on one detector, pump and window in 13 ns trials, the detector bench reads its third cycle, the divider bench runs five fb periods and starts its speed search at the row's limit, the pump's charge run stops after its window, and the pump's transients move out of the mismatch samples into cp_lock. The model and loop benches run at most two ngspice runs at once and take a run whose deck text matches an earlier one from a shared store. Each shortened figure was compared with the long run's at every corner, in the README.
     - The clean-clone CI run on d13ad2a: 1795 s (29.9 minutes) on 8 cores, exit 0, every row judged as before, with each bench's wall time and the model and loop benches' CPU time in the README. Tests of the run store's key text (tests/run) and of the divider's search loop (tests/fbdiv_search).
   * - R4-7
     - A reference lost during the self-test left counts that span the stop and flagged a good bank.
     - moderate
     - The self-test aborts on the watchdog's alarm, or when the monitor's count jumps by 4 or more in one logic cycle (a reference gap shorter than the watchdog's timeout). It sets st_abort (STATUS bit 12) in place of st_done, raises no flag from the interrupted entry and starts a new calibration. Entries it did not reach read 0.
     - Logic bench case self_test_reference_stop: stops of 20, 0.3 and 0.1 us in a count, in a settle, 1 to 5 cycles before a window ends and across the Gray counter's wrap on a good bank, each giving st_abort with no gap or non-monotonic flag, and a clean self-test afterwards. Case self_test: at most 2 fb4 edges a logic cycle up to a 9.3 GHz code 0 on the 242.1875 MHz reference (signoff sim, bench logic, RTL in the loop model, 0 failures).
   * - R4-8
     - The bank's sizing was documented as keeping phase noise within 1 dB of code 0, which holds only at a fixed swing.
     - moderate
     - The bank and the README state the specification's criterion, phase noise near the worst case (code 31) at each bit's switch-in frequency. Bench bank_noise estimates each switch-in code's phase noise by Leeson from the measured tank Q and the oscillator's own swing and frequency, and prints the off capacitance saved. The estimate stands until the oscillator's simulated phase noise exists.
     - Bench bank_noise at tt, slow and fast (signoff sim, schematic, it judges no row): the switch-in codes come out 1.1 to 2.8, 3.7 to 7.0 and 0.8 to 1.9 dB under code 31 (on the output buffer with its peaked loads), and 84.0 fF of off capacitance against 137.5 fF is 38.9% saved at tt. Tests of banknoise in make test.

Fifth review
------------

After the bank's layout, the flow, the jitter estimate and the crossings landed, a clean clone was run through CI and five reviewers each took one part with short runs of their own: the oscillator's start-up at every state the logic can reach, the loop's start and the model's agreement, an independent linear loop with the pump's charge, the jitter estimate, and the logic in Icarus with the routed database in OpenSTA. Findings still open stand on the pending list under the key named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5-1
     - The core has almost no start-up margin when slow and cold. Negative conductance over tank loss at code 31 and vctrl 0.85 V is 1.007 at slow_cold (ss, 1.14 V, -40 C), 1.16 at slow and 1.94 at tt, because the two stacked gate-source drops take about 1.0 V of 1.14 V and leave the tail 32 mV against its 176 mV saturation voltage. The start-up bench's tank grows only from 0.88 to 1.04 mV in 100 ns there.
     - serious
     - Open. The plan's route is a core whose NMOS gates are AC-coupled from the opposite drains and biased apart from the stack, with the PMOS pair DC cross-coupled and the tail as the current limit, for a margin of at least 2 at every corner.
     - Pending key startup_margin: an own row on the start-up margin at code 31 and vctrl 0.85 V at every corner, and the start-up and band benches at the crossings.
   * - R5-2
     - At slow_cold the self-test's high tap visits codes whose tank dies or whose swing the first divider miscounts (code 28 divides by 2.30, code 31 decays to 20 mV in 55 ns while the divider free-runs), so a good part can be flagged non-monotonic.
     - serious
     - Open, with R5-1's core.
     - Pending key crossings: every code at both taps at slow_cold on transistors, recorded with the crossings.
   * - R5-3
     - The pump's bias collapsed when cp_en rose. While disabled the main sink's foot floated above its gate, so the 264 x 4 um sink lost its channel, and on enable that charge came out of ib_cp, which fell from 0.452 to 0.338 V and recovered over about 75 ns. At the step the pump gave about half its current, while the model had all of it from the first edge, and that was the whole of model_agreement's miss (22.6% at tt and 22.5% at slow in CI on 06f5b99).
     - serious
     - Done. The sources, servo and follower run whether the pump is enabled or not. A low en opens a complementary gate in each output path and parks both tails on idle, so the detector's pulses during the band search reach no node, and the switch gates stay on the detector's drivers with their make-before-break skew. The loop runs print the pump's bias at the step and the current share it leaves (pump_share_pct), the cycles in lock before the step are a setting of the bench, model_agreement divides by the run's own first error after the step, and the in-lock model starts from that run's own offset before the step.
     - Own row pump_enable_current (bench cp_lock, 98 to 102% of a copy enabled from the start in the tenth cycle after enable, sink and source under a held 200 ps error, every corner): 52.8, 49.6 and 57.1% before the fix, 99.6, 99.3 and 99.7% after (tt, slow and fast, signoff sim). model_agreement at every corner: 6.65, 8.77 and 5.20% at tt, slow and fast (250 MHz, signoff sim, bench loop), with pump_share_pct 99.9% or more at the step. Known-answer tests of the new measure in benchmeas_test and of model step's share in model_test.
   * - R5-4
     - The model's oscillator gain is code 0's at every band. At slow the lock bands' slopes are 529 and 569 MHz/V against the model's 428.6 and 408.7, and an independent linear loop with the lock band's slope gives 48.0 and 47.8 deg (250 and 242.1875 MHz).
     - serious
     - Done. The model takes the lock band's own curve, and the pump's current follows a replica of the core.
     - Rows loop_bandwidth and phase_margin, also at the supply and temperature crossings (make crossings-loop). Pending key kvco_lock_band: the 5% row.
   * - R5-5
     - The jitter estimate leaves out the oscillator's common-mode path. ±5 uA into ib_vco moves the frequency 2.84 times as far as the differential ISF predicts, and with that term scaled the estimate is 0.583 ps at tt (250 MHz) against the printed 0.348. The pump's slow noise is weighted by its on-time fraction where its square applies.
     - serious
     - Open. The estimate is to take the tail's and bias's noise through the measured pushing, and the tail's bias is to be filtered in the circuit.
     - Pending key jitter_common_mode.
   * - R5-6
     - A feedback clock stopped during the self-test goes unseen: 5 us in entry 32 stores 712 counts against about 1025 and flags a good bank with st_done set, and a stop into the next calibration ends in a permanent cal_fail.
     - serious
     - Open. A stall detector on the monitor's Gray count is to abort the self-test and fail a calibration with their own status, with auto_recal retrying once fb4 runs again.
     - Pending key logic_feedback_stall.
   * - R5-7
     - Benches shared results through a store of runs keyed by the deck's text. The key held neither the kit nor the simulator and dropped `fref_mhz ==` comparisons, so decks that differed only in the reference got one key, and in CI the loop bench at tt ran no tank run of its own.
     - serious
     - Done. The store and its key are gone, and every bench runs its own decks. CI's time is held by shorter runs: the oscillator decks carry the first divider and its converter alone and read the tank from 9 to 12 ns, the divider's range comes from one run with a swept input, and the lock window run is its threshold search alone. Bench model at tt went from 1987 to 834 CPU seconds with the bandwidth 0.2% apart and the other rows closer.
     - The CI log's bench times, with no run taken from another bench (README, CI time).
   * - R5-8
     - Bench pump measured the charge share with three 150 ps kicks, which pulled the 0.35 V point to about 0.29 V, where the sink had left saturation, and gave a large-signal figure that the model took as its small-signal gain. At slow the sink had -21 mV of headroom at 0.35 V and the up source -82 mV at 0.85 V.
     - moderate
     - Done. The charge run (`benches/pump.sp`), which bench model runs at every corner and both references and which judges the row, holds fb 30 ps late and 30 ps early from the first edge at 0.35, 0.6 and 0.85 V, each copy with its own bias, detector, pump and real vctrl network with C1 started off by the zero resistor's drop, and reads the slope of the charge per cycle over the 13th to 15th cycles against the pump's mean DC current. The model takes that curve. The sinks and the ib diode are 2 um long in place of 4 um, which gives the sink 34 mV of headroom at 0.35 V and slow. The main up source takes vbp through 2 kohm and 5 pF, so its Cgd no longer carries the tail's steps into the servo's node, and the source and its switches are 1.5 times wider, which leaves the source 23 mV inside triode at 0.85 V and slow in place of 87 mV. The row reads cycles 13 to 15, and at 0.85 V and slow the share still falls there: over 30 cycles it settles at 89.8% (pending key pump_charge_settled).
     - Row pump_charge at every corner and both references: 92.43, 95.87 and 91.25% at tt, 95.48, 99.76 and 91.23% at slow and 91.19, 93.97 and 91.93% at fast at 0.35, 0.6 and 0.85 V (signoff sim, bench model, 250 MHz), with the sizing tries in doc/failures.rst (Charge share at the ends of the control range, Up source kicking the servo's node). Known-answer tests of pumpmeas (a pump of known share and current, swapped sign and edge, vctrl off its point, a copy still settling, missing and garbled tables).
   * - R5-9
     - The logic takes 9.37 mW against the plan's 2 mW budget, because 768 stored-count flip-flops and a clock tree of 246 buf_16 cells are clocked every cycle.
     - moderate
     - Open. The self-test's store and the idle search are to be clock-gated, with smaller tree buffers and the lock power from an activity file.
     - Pending key logic_power_gating. The goal total_power_mw is met at 25.1 mW meanwhile (CI run on 127ca77).
   * - R5-10
     - The band benches count 12 zero crossings after a hard split, which a decaying ring also gives, so a dying tank passes (code 31 at slow_cold read 6.978 GHz while collapsing). Bench outbuf's meter miss at slow_cold was the tank dying at code 31.
     - moderate
     - Open. The band benches are to require the envelope at the end of the window to be at least that at its start.
     - Pending key band_envelope, and doc/crossings.rst to be corrected with R5-1's core.
   * - R5-11
     - fbdiv_range at slow_cold is 9.97 GHz against 10.3, because the converter's duty reaches 67% at 10.06 GHz and the first TSPC stage has about 66 ps left to precharge.
     - moderate
     - Open. The converter is to keep its duty within 50 ±10% to 10.3 GHz at every corner and crossing.
     - Pending key crossings.
   * - R5-12
     - The Icarus reset test watches about 306 cycles after release, so an output that turns unknown at cycle 1027 passes, and flowmeas never checks which Liberty each timing run loaded or that the router's reports are not empty.
     - moderate
     - Open. The reset test is to run through a cold start and two monitor windows, and the timing runs are to print their Liberty.
     - Pending key logic_reset_coverage.
