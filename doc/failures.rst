Design failures
===============

Each failure met while designing, with its cause and the fix. The newest entries are at the end of each section.

Oscillator
----------

Core starved of current
  The first core (16 um NMOS and 32 um PMOS pairs over a 5 mA mirror) drew 0.8 mA with its tail at 20 mV. Two gate-source drops of sg13_lv devices take nearly the whole 1.2 V. We widened the pairs (48 um NMOS at 0.18 um, 128 um PMOS) and set a 2 mA tail, which the headroom can hold.

Varactor rectifying on its junctions
  With the channel AC-coupled to the tank and the gate on vctrl, the source and drain junctions forward-biased on the negative peaks and pulled the channel below ground, so the C-V curve sat near 0.9 V and the tank lost Q. The gates are now coupled to the tank and fed from vctrl through 51 kohm, with the channel on vss.

Bank steps not binary at full swing
  The bank was binary in small signal, but in the running oscillator the major carries were 0.24 LSB short at tt and 0.28 at slow. A lower-Q bit lowers the swing, and the core's capacitance moves with swing. The MIMs of bits 2 to 4 were enlarged by 1.1, 3.6 and 8.0 fF.

Frequency measured too early
  Measuring from 1 ns caught the swing still settling and hid part of the Kvco asymmetry. The tuning benches measure from 1.5 ns.

Tank loads lighter than budgeted
  The tuning bench's 45 fF stand-in load put 8.0 GHz at code 13. With the real output buffer and divider as loads the band bench puts it at code 16, so the loop's presets are taken from the band bench.

Varactor following the threshold over temperature
  With the varactor channel on vss, its C-V curve moved with the threshold voltage, so a part calibrated at -40 C and run at 125 C (or the reverse) needed vctrl outside 0.35 to 0.85 V at every corner. The channel now sits one follower threshold below a fixed fraction of vdd, with a follower of the varactors' own length and body at 1 uA, and part of the reference divider is rppd to trim the remaining drift.

Benches reading the oscillator high
  A tank started from a large .ic split leaves the varactor gates a quarter volt away from vctrl, and through a 51 kohm feed they took 25 ns to settle, so the tuning benches read the frequency about 20 MHz high and smeared Kvco. The benches now start the tank from a small split about its own common mode, read from the operating point.

Drift bench stalling at its first time step
  The drift bench first started the varactor gates a quarter volt off vctrl and nudged a stalled start, which left ngspice errors in the log and voided the run at fast. The bench now starts the tank from a small split about its common mode and the gates at vctrl.

Varactor feed inside the loop
  The first whole loop on transistors rang with about 70% overshoot at 5 MHz. The varactor gates were fed from vctrl through 51 kohm into about 0.5 pF, a pole near 6 MHz inside a loop of 4 to 5 MHz. The feed is now 8 kohm, which puts that pole near 40 MHz for about 2% of the tank's Q.

Kvco above the plan
  The threshold-tracking varactor gave Kvco near 400 MHz/V at tt and up to 570 MHz/V at slow. The varactor was narrowed from 29 to 22 um, which leaves about -360 MHz/V at tt, and ib_cp was cut to 11/16 of its first value (Icp near 235 uA) to hold the loop gain. The wider span also leaves room for temperature drift after calibration.

Off bank drains over the kit's voltage limit
  An off bit's drains were pulled to vdd by 65k and took most of the tank swing through the MIM. With the oscillator on its bias block and real loads, code 0 at vctrl 0.35 V peaked at 1.713 V at fast across drain and source of bit 4's switch, and the lock code at 1.679 V, against the kit's 1.6 V VDS_MAX and VGD_MAX for sg13_lv (bench stress, signoff sim, schematic). The models carry these limits with their check off, so ngspice gave no warning. The off drains are now pulled to vhi, a shared rhigh divider at 0.8 vdd with a 340 fF MIM, and the same bench reads 1.466 V at fast.

Switch fingers off the 10 nm grid
  The switches were 8.9 um in 4 fingers and its multiples, 2.225 um a finger, which IHP's PCells draw without contacts. They are now 2.22 um a finger (2.34 um for bit 3), 0.2% narrower.

Bit 3 enlarged with bit 4
  At the 0.8 vdd off level the carry from code 15 to 16 was 0.25 LSB short at slow and vctrl 0.35 V, in steps of 1/f² against the mean LSB worked out from the frequencies of bench vco_bands (signoff sim, schematic). Enlarging bit 3's MIM by 0.5 fF and bit 4's by 1.5 fF cut that carry to 0.19 LSB but made the step from code 23 to 24 at slow and vctrl 0.85 V 0.26 LSB long. Bit 3 went back to its size. With bit 4 alone the largest step error is 0.21 LSB at slow, 0.11 at tt and 0.13 at fast.

Start-up split charging the coil
  The start-up bench first held a 1 mV split on the tank through the operating point. At DC the coil's 4 ohm winding carries split/R, about 0.24 mA, and at the release that current rang the tank to 11 mV within its first half cycle, so t90 read 1.41 ns at tt against 2.05 ns from a start near 1 mV. The bench now holds 0.1 mV, which starts the tank at 0.9 to 1.3 mV over the corners, and the post tool prints the first half cycle's peak.

Divider left balanced in the start-up bench
  The start-up bench first left cmldiv2 in its balanced operating point (see "Balanced divider in simulation"), so at tt the divider never toggled and loaded the tank as an idle latch. The bench now splits the divider's output by 5 mV about its own level, and startmeas counts the divider's cycles against the tank's in the final window. t90 and the final swing did not move (2.05 ns and 0.659 V at tt).

Drift past the control range at fast on the bias block
  With the oscillator's tail on the bias block and the tank on its real loads, drift_margin at fast fell from 57.4 to -80.6 mV. Calibrated at -40 C and run at 125 C, code 12 needs vctrl 0.80 V, and with the kept code half a step plus two counts from the target it needs 0.93 V. At fast the bias block's ib_vco falls from 107.5 to 99.0 uA over that range, and the core, which is current-limited, runs about 4 MHz lower for each percent more tail current, since its swing and the average capacitance of its devices rise with it. In hand runs of the drift bench's netlist at fast, code 12 at vctrl 0.8 V moved 52.9 MHz from -40 to 125 C on the bias block and 18.8 MHz on a fixed 100 uA with the same loads. From -40 to 125 C the bias block's ib_vco moves -2.8% at tt, +1.9% at slow and -7.9% at fast, and fast loses most of it above 27 C (107.5 uA at 27 C), so a larger PTAT share would lift fast's hot current but steepen slow's rise (operating points of the bias block with diode loads). With the bank from its extraction the same bench read -70.9 mV at fast, 73.8 mV at tt and 104.3 mV at slow (signoff sim, bench vco_drift).

  We then measured the core's own drift and its pull by the tail in hand runs of the drift bench's netlist (bank from its extraction, code 12, vctrl 0.8 V, a fixed tail of 100 and 106 uA, varactor gates started within 5 mV of their average). The core runs faster when hot at every corner, by 7.2 MHz at fast, 7.0 MHz at tt and 13.3 MHz at slow from -40 to 125 C, and each percent more tail current lowers it by 3.5 to 3.0 MHz at fast, 2.9 to 2.3 MHz at tt and 1.8 to 1.3 MHz at slow (cold to hot). So the tail should rise a few percent with temperature at every corner, while the shared sum fell 7.9% at fast. The oscillator now has its own sum in the bias block. Copies of the PTAT core's ng and the CTAT core's ca feed a cascoded diode and a 1:4 output mirror, with a PTAT share near 45% against 30% in the sum that still feeds ib_cml and ib_buf. ib_cp, ib_cml and ib_buf did not move (bench bias at tt, slow and fast), and the supply current rose by the new sum's 25 uA.

  ========  ==============================  ==============================
  Corner    ib_vco before, -40/27/125 C     ib_vco after, -40/27/125 C
  ========  ==============================  ==============================
  tt        100.6, 101.7, 97.7 uA           93.9, 98.9, 100.9 uA
  slow      93.0, 95.8, 94.8 uA             85.8, 91.8, 96.0 uA
  fast      107.5, 107.5, 99.0 uA           102.0, 106.4, 103.8 uA
  ========  ==============================  ==============================

  The currents are operating points of the bias block with ib_vco into the core's own mirror diode. With the new sum drift_margin reads 98.0 mV at tt, 113.6 mV at slow and 87.8 mV at fast (signoff sim, bench vco_drift, bank from its extraction, the other blocks schematic). At slow, code 31 and vctrl 0.85 V the start-up bench gives t90 9.40 ns and 0.169 V a side, against 9.61 ns and 0.166 V before, so the divider's low swing is still open. device_stress at fast reads 1.426 V against 1.432 V before.

Bias and buffers
----------------

Undersized mirror in the CTAT cell
  A PMOS mirror of w/l 2 carried only 3 uA a square at 0.6 V, so the VGS/R loop pinned its gain node near vdd. The devices were resized from measured current densities.

NMOS beta multiplier in strong inversion
  Body effect and moderate inversion made the first beta multiplier move the same way as the VGS/R branch over corners (Icp x R -22% at slow, +21% at fast), so nothing cancelled. A PMOS beta multiplier in weak inversion, in its own well, gives the PTAT part.

Supply sensitivity of the summing mirror
  DIBL on the summing node moved Icp by 3.6% for a 5% supply step. A cascode on that node brings it to 1.3%.

Trim set on the corners alone
  A PTAT share near 9% met tt, slow and fast within 3% but left ff with bcs resistors at 125 C at -21%. The share was set near 30%, which is flat over temperature at tt.

CML output buffer short of swing
  The 25 fF input budget limits a CML input pair to about 10 um, which can't steer 2 mA, so a one- or two-stage CML buffer gave 0.44 V at tt. The buffer now has an inverter predriver.

Predriver wired straight to the output pair
  Both gates met at mid-rail at the crossings, the tail fell to 30 mV and slow gave 0.35 V. The predriver is AC-coupled to gates biased at 0.8 vdd.

Output buffer judged with an ideal drive
  The buffer's bench drove it at vdd/2 with 0.5 V a side, and the inverter predriver was DC coupled to the tank. On the oscillator the tank sits at 0.69 V at slow with 0.29 V a side (0.17 V at code 31), the inverters hardly crossed their trip point, and the output was 0.20 V at slow and 0.43 V at tt. The predriver is now AC coupled from the tank onto its own bias, and the bench hangs the buffer on the oscillator at the lock code and at code 31.

AC-coupled self-biased inverters as the predriver
  Inverters held at their own trip point through a feedback resistor had a gain of 0.75 at 8 GHz at slow when driving the output pair through its coupling capacitors (7.7 at DC), and the predriver swung only 0.4 V peak to peak. At slow the trip point is close to both thresholds, so the inverters carry little current. A CML predriver with its tail set by the bias block replaced them.

CML predriver DC coupled into the output pair
  A CML predriver feeding the output pair directly put the pair's gates at vdd less half the predriver's drop. At slow that left the output tail at 0.09 V, in triode, with 2.6 mA. The pair is now AC coupled onto 0.84 vdd, which keeps its tail in saturation at slow.

Two CML stages before the output pair
  At slow each stage gave a gain of only 0.9 to 1.3 at 7 to 8 GHz, because its gm over the next stage's gate capacitance is that low at ss and 125 C. A single wide predriver (16 um) loaded the tank with 26.5 fF a side. One stage with more current (32 x ib into 735 ohm) gave the most swing, 0.39 V at slow, still short of 0.5 V with 280 ohm loads.

Negative resistance in the predriver's load
  A cross-coupled pair across the predriver's outputs lowered the swing at slow from 0.40 to 0.36 V with a 12 x tail, because its own capacitance and the extra drop on the loads cost more than the cancelled loss.

Shunt peaking at its usual value
  A 4 nH coil in series with each 255 ohm output load (L near 0.4 R^2 C with about 150 fF a side) lifted the swing at slow only from 0.40 and 0.33 V to 0.45 and 0.38 V (lock code and code 31). Flat-band peaking extends the bandwidth by less than two, and the output must run at 7 to 8 GHz with about 150 fF. The series resistance is now 56 ohm a side plus a shared 90 ohm, so the 4 nH coil resonates with the output below the band, which nearly doubles the load at 7 to 8 GHz.

Peaked loads straight from vdd
  With 4 nH and 81 ohm a side tied to vdd, slow gave 0.78 and 0.68 V, but the drains peaked at 1.81 V at fast, over the kit's 1.6 V from drain to bulk, which the models do not flag. Raising each side's resistance to bring the drains down cut slow to 0.48 to 0.50 V at code 31. A shared 90 ohm from vdd now lowers the loads' common mode by 0.3 V at fast without touching the differential load, and the bench prints the drains' peak (1.40 V at fast).

Lower load resistance with more tail current
  Loads of 140 ohm with twice the output tail (8.4 mW at tt) gave 0.38 and 0.30 V at slow, lower than the 280 ohm loads, because the pair's gate drive does not steer the whole tail at slow.

Detector and pump
-----------------

Reset pulse set by gate delay
  A NAND and two inverters gave 0.546 ns at slow and 0.276 ns at fast, because gate delay doubles from fast to slow. An RC of rppd and gate capacitance on each flip-flop output now sets most of the delay, and the outputs are gated by the reset, so the pulse ends one gate after reset.

Keepers slowing the splitters
  Cross-coupled keepers as strong as the drivers stretched the output path to 166 ps at slow. They are now weak (0.3/0.45 um).

Charge lost at the pump's switch crossings
  With symmetric drivers each switch pair crossed at mid-rail, where the current sources lost headroom, giving -3.9 fC a cycle (-12 ps) at slow. The detector's output drivers are skewed so the PMOS pair crosses low and the NMOS pair high (make before break).

Pump mismatch under device mismatch
  With a quarter-size replica, 2 um NMOS sources and small servo amplifier pairs, the kit's mismatch samples took the pump's up/down mismatch to 1.90% at tt, 2.48% at slow and 1.78% at fast, against 1.5%. The replica's sources against the main ones were the largest share, and near 0.85 V at slow the servo amplifier's offset. Making the PMOS sources 1 um long and two to four times wider added gate capacitance on vbp, and the replica servo then rang at about 25 MHz in the closed loop, so that was taken back. The replica is now half the main size, the NMOS sources are 4 um long at the same W/L, and the servo and follower amplifiers have 1 um pairs and mirrors. The worst of eight samples is 1.33% at tt and slow and 1.29% at fast.

Pump leakage when disabled at 125 C
  The 66 um sink leaked 334 nA with its gate a few mV above ground. Enable switches under the sinks and under the ib diode bring it to 15.5 nA.

Charge lost per pulse into the real vctrl node
  Bench pump drives the detector and pump into the real vctrl network with fb 150 ps late for three edges, against an ideal pulse of the pump's own DC current into the same network. The landed pump (332 uA, 0.2 pF of C2) delivered 73.8, 79.7 and 74.5% at vctrl 0.35, 0.6 and 0.85 V at tt, 61.4, 81.5 and 60.9% at slow and 75.2, 75.6 and 72.1% at fast (signoff sim, bench pump). Three attempts followed, each at every corner.
  First, more C2 alone. With 2 pF more on vctrl the pump reached 86 to 91% at tt, and even with 20 pF only 88 to 93%, because during a lone pulse the other source's whole current lands on the idle node, which jumped about 40 mV, and the far tail carried that step into vctrl when its switch closed at reset.
  Second, a pump at twice the current with every device doubled, an 8 pF idle capacitor and an idle follower of ten times the servo amplifier's widths, with the filter re-sized around it (R 4.25 kohm, C1 65 pF, C2 0.8 pF). The follower with the old small input pairs left about 12 mV of offset at 0.35 V and slow, which every tail carried into vctrl at its switch edges (54.9% there), so its pairs were scaled too. R 4.5 kohm with C1 70 pF left C1 settling in 2.1 us at slow, so the preset's ladder and switches were doubled. This gave 83.7, 90.3 and 84.6% at tt, 67.8, 91.6 and 74.6% at slow and 84.9, 88.9 and 84.8% at fast.
  Third, an accounting of the missing charge from probes at every switch, source and the follower's output (hand-run copies of bench pump, not kept), and seven resizings of sources and switches. Idle held exactly at vctrl by an ideal follower changed almost nothing (slow 67.0, 95.4 and 76.1%), while ideal current sources gave 90.6 to 101.6%, so the loss is in the sources. At slow and 0.35 V the sink leaves saturation as its tail falls to 0.26 V (its current drops from 535 to about 480 uA during the kick). At slow and 0.85 V the up source has about 0.21 V of headroom and carries more than the sink through the reset overlap. At fast about 10 points are the sources' drain capacitance on the switched tails. Wider switches lifted slow to 87 to 89% at 0.35 V but dropped fast to 74.5 to 76.5% at 0.85 V, and larger sources lost at fast what they gained at slow, so no resizing met 90% at every corner and point.
  The pump then took a 16 pF idle capacitor (see below) and C2 went down to 0.4 pF for the phase margin at slow, which gives 80.3, 89.6 and 83.2% at tt, 62.2, 90.7 and 72.3% at slow and 83.0, 87.6 and 83.8% at fast (signoff sim, bench pump, 250 MHz). pump_charge stays open with these figures. The fix the accounting points to is a cascode whose gate tracks the corner and vctrl, on sources of lower saturation voltage, so that the sources keep their headroom at the ends of the range while their drains are shielded from the switched tails. The model takes the measured share at each vctrl, so the loop rows are judged with the charge the pump really delivers.

Idle follower peaking at fast
  With the 8 pF idle capacitor the follower's loop peaked near 90 MHz at fast, which showed as a dip in vctrl's conductance there. The model's R-C fit of the vctrl admittance then missed by 7.1% (limit 5%), and bench model failed at fast. Four branches did not help, since a passive R-C network can't make that dip. A 16 pF idle capacitor slows the follower enough, and the fit is within 3.3% at fast.

Pump enable kick in the loop
  Into the real vctrl network the cp bench's enable case moves vctrl 2.1 mV at tt, 0.46 mV at slow and 2.5 mV at fast over ten cycles (row pump_enable_step), about as much as the settled move that the 150 ps step itself makes (1.2 to 1.9 mV), so the plan's aim of a step small against the loop's is not met. In the loop runs the turn-on also lifts vctrl by about 13 mV within a nanosecond at slow (0.570 to 0.583 V in the settling run), a charge of about 25 fC on vctrl's fast node that settles into C1 and reaches the oscillator through the feed. The loop then pulls it back, and the settling run is still 2.2 to 3.3 MHz off when the reference steps (signoff sim, bench loop, 250 MHz). The model starts from the same state but has no enable kick, and that difference is part of model_agreement's remainder at slow.

Pump bench tables under one name
  The pump bench first wrote its three tables with `wrdata pump_v$tag.txt`, which ngspice reads as a file named pump_v. The variable must be written as `{$tag}`.

Oscillator operating point with the divider latched
  The spur bench's first oscillator deck began with an operating point, as bench outbuf does, to read the tank's common mode. With the feedback divider on the tank and its latches in the loop's state, gmin and source stepping both failed after about 40 s. Each oscillator run now starts the tank at the common mode that the run before it settled to, and the spur runs hold the varactor's tank side at the common mode read at vctrl 0.6 V.

Drift read from a straight line through vctrl
  A least-squares line through vctrl over a few whole periods does not give the drift, because a periodic ripple has a slope of its own over a finite window. In a hand-run copy of the spur pass at slow (fb offsets of -30, 0 and 30 ps, not kept), the lock offset moved from -4.2 to +5.2 ps as the window shrank from 12 to 4 periods. The drift is now the slope of the means over whole periods, in which the ripple cancels, and the ripple is detrended with the same line.

Lock offset from runs of two lengths
  The first spur bench read the passes' drift after 12 periods and the run's after 16. vctrl's mean is still relaxing then, with a time constant of about 14 ns, so the two lengths put the drift on different lines against the offset. With the planted half-size up source at slow the secant then stepped from -229 to -289 to -372 ps and still drifted 42 uV a cycle after three runs. Every spur run now has the same 12 periods and reads its drift over the same last four.

Planted pump fault at the edge of the limit
  The first planted fault for the spur row drew the pump's main up source at its replica's size. On the schematic bank it read -38.6 and -38.5 dBc at slow, and on the drawn bank -39.68 dBc at 250 MHz and -38.54 dBc at 242.1875 MHz, 0.3 dB past the -40 dBc limit, so a small move of the oscillator's gain could have left it uncaught. A sink whose length was typed as 1u in place of 4u (about four times the current) gave a lock offset that the spur bench's three secant steps did not reach, so the bench stopped without a figure, and a follower with its inputs swapped read -44.2 dBc and was not caught. The fault now draws the main down source at the replica's size, which reads -36.57 and -36.86 dBc on the drawn bank (signoff sim on patched copies, slow).

Charge share read away from its vctrl
  Bench pump first read the share from three 150 ps kicks. They pulled the 0.35 V point down to about 0.29 V (0.19 V in the ideal network, which lacks the pump's own capacitance), where the sink has left saturation, and the figure was a large-signal one while the model takes it as the loop's small-signal gain. The bench now holds fb 30 ps late in one copy and 30 ps early in another from the first edge, each copy with its own detector, pump, bias block and vctrl network, and reads the charge per reference cycle over the sixth to eighth cycles. The share is the slope of that charge against the error, over the mean of the held pump's DC source and sink currents, as the model uses it.
  A sustained 30 ps error puts about 5 uA through the zero resistor, which would leave vctrl about 20 mV from C1. C1 therefore starts off by that drop, from the held pump's current and the resistor read at DC, and pumpmeas fails a point whose vctrl, averaged over the cycles read, is more than 8 mV from its name. The offset takes the whole DC current, while each copy delivers its share of it plus the pump's charge at no error, and C1 drifts by about 4 mV up to the cycles read, so the copies sit up to 5.6 mV off their points (the early copy at fast and 0.85 V). A 5 mV bound failed there. Adding C1's drift to the offset, from a spare filter's capacitance read at 1 kHz, moved the worst copy to the other side (6.3 mV, the late copy at fast and 0.85 V), so it was not kept. An offset from each copy's own charge, read in a short first transient, should hold the copies closer, and was not tried.
  The pump also settles slowly under a held error. In a hand-run copy of the bench at slow over 20 cycles (not kept), the difference between the two copies' charge per cycle at 0.85 V fell by about 0.6% a cycle at the sixth to eighth cycles and by under 0.1% a cycle at the 18th to 20th, almost all of it in the late copy, whose vctrl stayed within 1 mV. The sixth to eighth cycles gave 88.8% there and the 18th to 20th 85.9%. The bench now reads the 13th to 15th cycles, and pumpmeas fails a copy whose charge moves by more than 1% of the two copies' difference over the cycles read.
  A hand-run copy at slow without the C1 offset (not kept) put the late copy 13 mV below its point and the early one 15 mV above, and read about 79 and 76% at 0.35 and 0.85 V over the sixth to eighth cycles, so at slow the share at the ends of the range moves by about half a point a millivolt.
  The transient's step limit matters here. With 25 ps the share read up to 2.7 points high at tt, and a tighter truncation tolerance with 40 ps still read 0.6 point high, while 5 ps read within 0.1 point of the 10 ps that the bench keeps.
  At 250 MHz the bench now reads 89.70, 93.60 and 89.17% at tt, 85.61, 97.95 and 86.42% at slow and 89.03, 91.10 and 90.08% at fast at 0.35, 0.6 and 0.85 V (signoff sim, bench pump), against 80.3, 89.6 and 83.2, 62.2, 90.7 and 72.3 and 83.0, 87.6 and 83.8% from the kicks. pump_charge stays open at every corner. The charge run now takes about 6.5 CPU-minutes at tt and slow and 5 at fast, against about 2 for the kicks, and it sets the bench's wall time.

Pump bias collapsing at enable
  While cp_en was low the enable switches at the main sink's foot and the source's head were open. The sink's foot floated above its gate, so the 264 x 4 um sink lost its channel, and on enable that charge came out of ib, which fell from 0.452 to 0.338 V at tt and recovered over about 75 ns. In bench cp_lock, with fb held 200 ps late (sink) or early (source) into the real vctrl network, the tenth cycle after enable delivered 52.8% and 57.5% of the charge of a copy enabled from the start at tt, 49.6% and 52.9% at slow and 57.1% and 61.2% at fast (signoff sim, bench cp_lock, row pump_enable_current). The sources now run whether the pump is enabled or not, a low en parks both tails on idle through small switches, and a gate in each output path opens. The detector keeps pulsing during the band search, so the output gates and not the switch drives must block it. The tenth cycle now gives 99.83% and 99.58% at tt, 99.77% and 99.34% at slow and 99.85% and 99.72% at fast, and ib dips by 2.7, 3.0 and 2.6 mV after enable (the same runs). While disabled the pump leaks 13.9 nA into vctrl at slow (125 C), against 43.9 nA before (bench cp).

Enable gates in the switch drives
  The first repair passed up, upb, dn and dnb to the switch gates through transmission gates, with pull-ups and pull-downs that held the pump off while disabled. The gates' RC reshaped the drivers' make-before-break edges. In phase at slow the net charge in lock moved from -0.22 to -5.15 fC a cycle at vctrl 0.6 V and from -0.55 to -5.70 fC at 0.85 V (bench cp_lock's figures for the earlier pump, against a hand-run copy of its in-phase pumps into a stiff vctrl, not kept). The enable now sits in series with each output, and the switch gates stay on the detector's drivers.

Single-device output gates
  The output gates were first a lone NMOS on the down side and a lone PMOS on the up side. An NMOS gate has about 0.3 V of drive at vctrl 0.85 V and slow, and a PMOS one about 0.35 V at 0.35 V, so the node behind each swung with every pulse. The net charge in lock moved from -0.78 to -5.39 fC a cycle at 0.35 V and tt, and from -0.55 to +3.09 fC at 0.85 V and slow (the same hand-run copy). Each gate is now a complementary pair, which gives 0.43, -0.48 and -0.39 fC at tt, 0.84, -0.65 and 0.16 fC at slow and 1.63, 0.05 and 0.47 fC at fast (vctrl 0.35, 0.6 and 0.85 V, signoff sim, bench cp_lock).

Charge share at the ends of the control range
  At slow the pump's small-signal share (bench pump) was short of 90% at both ends of the range, with the sink 21 mV inside triode at vctrl 0.35 V and the up source 82 mV inside at 0.85 V. The sinks, their replica and the ib diode are now 2 um long in place of 4 um at the same widths, which leaves the sink 34 mV of headroom at 0.35 V and slow and keeps the DC current within 2.4% at every corner. Bench pump now reads 93.9, 97.5 and 87.1% at 0.35, 0.6 and 0.85 V at slow and 250 MHz (93.9, 97.5 and 87.0% at 242.1875 MHz), 90.2, 93.5 and 89.2% at tt and 88.6, 91.4 and 90.7% at fast (signoff sim, bench pump, tt and fast at 250 MHz only), against the fifth review's 77.3, 96.0 and 72.2%, 88.3, 93.4 and 87.1% and 87.9, 90.9 and 88.2% for the earlier pump. The 0.85 V point at slow and tt and the 0.35 V point at fast stay open.
  The tries at slow came from a hand-run deck (not kept) with detector, bias and pump into the real vctrl network and fb held 30 ps late or early from the fifth edge, read over the tenth and eleventh cycles. It had no C1 offset, so vctrl drifted 10 to 15 mV off its point and the ends read 4 to 17 points below bench pump, but the tries compare among themselves. The pump with lone output gates and 4 um sinks read 74.3% at 0.35 V and 74.1% at 0.85 V (the earlier pump 74.7% at 0.85 V). With lone gates and 2 um sinks it read 88.4 and 70.1%. With 2 um sinks and the up source twice as wide (256 um) it read 88.0 and 75.0%, and 87.5, 91.3 and 86.7% at fast at 0.35, 0.6 and 0.85 V. With the complementary output gates and 2 um sinks, as built, it read 89.8 and 69.9%.
  What sets the 0.85 V point is the output stage, not the idle follower or the servo. On the earlier pump at 0.85 V an ideal follower read 71.5% and a servo frozen by 1 uF on vbp 66.2%, against 74.7%, and 20 pF on ib moved the pump with lone gates and 2 um sinks from 70.1 to 70.4%. With the enable in the switch drives instead of the outputs, and no head switch, the share rose to 81.4% and to 84.0% with the wider source, but that form loses the drivers' skew (see above). An in-phase copy splits the loss between the sides: with the wider source 76.9% for the sink and 73.2% for the source at 0.85 V. At 0.85 V and slow the NMOS switches have only about 0.3 V of drive above their tail (0.41 V), so both are off through the make-before-break crossing and the tail dips to about 0.3 V on every pulse, while the up source is 87 mV inside triode and its current follows vctrl's kick on every pulse. Meeting 90% there needs more drive on the NMOS switches near the top of the range and a source that stays saturated with 0.29 V to vdd, for example switches that also act as a cascode, which the present drivers can't give.

Mismatch samples at 0.85 V and slow
  With the output gates and 2 um sinks the worst of the eight fixed-seed samples at slow went from 1.06% to 1.82% (sample 2 at 0.85 V, bench cp, against 1.5%). The sinks are not the cause, since 528 x 4 um sinks read 1.74% and 264 x 3 um ones 1.86%. A 256 um source read 1.73%, 256 um up gates 1.75% and both 1.63%, so the source's triode at 0.85 V, where its current follows every millivolt in its drain path, carries the servo's offset and the gates' spread into the mismatch. The worst sample reads 1.06% at tt and 0.88% at fast, and slow stays open with the 0.85 V share.
  With the main up source on its RC and 192 um wide (see Up source kicking the servo's node), it sits 23 mV inside triode at 0.85 V and slow, and the worst of the eight samples reads 1.24% at slow, 0.97% at tt and 1.07% at fast (signoff sim, bench cp, eight samples a corner).

Planted pump fault stopping the charge run
  With the held-error charge run in bench pump, the planted half-size sink (tests/faults/pump_sink_half.patch) no longer reaches the spur figure through the bench. The pump sinks half what it sources, so the late copy's vctrl sits at 0.509 V against its 0.35 V point, pumpmeas fails, and the bench exits before it prints the spur, so ref_spur is not measured. The spur runs of the same bench read -35.27 dBc at 250 MHz and -35.05 dBc at 242.1875 MHz with fb 555 and 533 ps late (signoff sim on a patched copy, slow), against -62.8 and -59.17 dBc for the pump as built.

Planted pump fault read as no figure
  In the clean-clone CI run on eea20f3 the planted fault (the main down source at its replica's size) stopped bench pump in its charge run, because the late copy at 0.35 V could not be held within 8 mV of its point, so ref_spur gave no value and signoff did not count the fault as caught. The charge share now runs as bench charge, the same deck with pumpmeas as its post, and bench pump holds only the gain and spur runs, so the fault moves ref_spur itself. The charge run has since moved into bench model, which runs it anyway for the model's curve, and the row pump_charge reads it there, so no bench of its own repeats it.

Loop gain spread over the crossings
  On the lock band's own slope the loop missed at slow and at the crossings with low supply. Bench model read 6.12 MHz and 44.4 deg at slow and 250 MHz, 6.08 to 6.50 MHz at tt, 1.14 V and -40 C, and 9.87 MHz and 24.7 deg at ss, 1.14 V, -40 C and 242.1875 MHz (the crossing runs of `make crossings-loop` on 3446922). Tank runs at each crossing's lock code (a search and 13 vctrl points, not kept) put the slope at the lock point from -323 MHz/V at ff, 1.26 V and -40 C to -830 MHz/V at ss, 1.14 V and -40 C. The slope goes with the tank's swing, 0.50 to 0.90 V peak there, since a smaller swing sweeps the varactor's C-V step less widely. The swing is smallest where the core's two gate-source drops starve its tail, and the pump's VGS/R current rises when cold, so Icp x R x Kvco spanned 3.8 times against the 2 times that 3 to 6 MHz allows.
  These were tried in hand runs of those decks before the fix:

  - The pump on a mix of the PTAT and VGS/R branches. On those slopes and the bias block's operating points, the best share (85% PTAT) still leaves Icp x R x Kvco 2.5 times apart, and it widens the spread over tt, slow and fast from 1.7 to about 2.5 times, since slow is hot.
  - The varactor behind a 150 fF coupling in place of 400 fF, twice as wide, to shrink its swing. Its C-V step is then sharper, and the slope at ss, 1.14 V, -40 C rose from 830 to 850 MHz/V.
  - The core's NMOS gates AC-coupled and held at an ideal 0.9 V, as the plan's core for R5-1 has them. The slope spread over slow_cold, ss at 1.26 V and -40 C, tt and fast fell from 2.6 to 1.8 times, since the swing at 1.14 V is also held by the PMOS pair's drop.
  - The same swing at every corner, from an ideal tail current set for 0.65 to 0.70 V at the lock code. The slopes then span 474 to 619 MHz/V (1.3 times, the rest going with temperature), but a detector and amplifier that hold the swing settle over hundreds of ns, well past the 12 ns runs every oscillator bench reads, and did not regulate in them.
  - A 4 kohm varactor feed for phase margin, which moves the feed's pole from 34 to 68 MHz at slow. The vctrl admittance then loses conductance from 10 to 30 MHz at fast (253 to 232 uS), which no set of up to four R-C branches fits within 5% (6.96%), so the model's network fails.

  The fix is a pump current that starves with the core. Three quarters of ib_cp at tt come from a DC replica of half the core at 1/32, with the core's tail mirror ratio, and a quarter from VGS/R. The replica draws 7.6 uA at ss, 1.14 V, -40 C against 22.1 uA at tt and 30.3 uA at ff, 1.26 V, 125 C, like the core's 0.50, 1.42 and 1.94 mA at rest, and over the same tank runs Icp x R x Kvco spans 1.32 times. The zero resistor went from 4.25 to 3.5 kohm with C1 from 65 to 79 pF, the same R x C1, for phase margin at the top of the range. Over the crossings that gave a figure the loop now reads 3.47 to 4.92 MHz with at least 54.3 deg, and 4.86 MHz with 54.7 deg at ss, 1.14 V, -40 C and 242.1875 MHz (make crossings-loop, the crossing notes).

Planted pump fault not applying
  The patch of the planted pump fault carried the sink's sizing comment as context, and the comment was corrected with the replica bias, so in the CI run on 3d79fed the patch did not apply and the fault errored. The patch now matches the current pump; on a patched copy the spur at slow reads -33.6 and -33.8 dBc (250 and 242.1875 MHz, signoff sim, bench pump).

Dividers
--------

Clock pair starved by the tank's common mode
  With the clock pairs DC-coupled to the tank at 0.6 V, each latch passed only 0.43 mA and the tail mirror sat in triode at 50 mV. The clock is now AC-coupled through 63 fF of cap_cmim onto gates biased near 0.8 vdd.

Latch gain below one
  With 0.35 V of swing and the data pair in strong inversion, the divided output decayed to the balanced point within a few cycles. Wider data pairs (10 um) and 840 ohm loads give about 0.4 V a side.

Balanced divider in simulation
  A perfectly symmetric CML divider stays at its balanced operating point in ngspice and never toggles, so every bench and the loop deck set its state with .ic.

Converter too slow at slow
  A single current-mirror amplifier did not toggle at 4 GHz at slow, and AC-coupled self-biased inverters had a gain near one there with an initial state that depended on the corner. The converter is now a CML gain stage, two complementary mirror amplifiers and cross-coupled inverters, all DC coupled.

Converter duty off by 20%
  The restoring inverters' trip point sat above the middle of the amplifier's swing, giving 30 to 35% duty and lost pulses in the TSPC stages. Weaker PMOS devices in those inverters bring the duty to 52 to 54% at every corner.

Floating TSPC nodes at the operating point
  With its TSPC state nodes free, the operating point of a bench (and of the whole loop) failed to converge. Every TSPC state node is given an .ic.

First divider idle at slow on code 31
  In the start-up bench at slow, code 31 and vctrl 0.85 V, the tank settles at 0.170 V a side. cmldiv2, split by 5 mV out of its balanced state, fell back to balance and never toggled: no divider cycle against 70 tank cycles in the last 10 ns (signoff sim, bench startup). Started from the loop bench's full latch state instead, it gave two output edges and then none.
  The cause was where the divider was most sensitive. Driven alone by a sine through 25 ohm, its latches with 6 um hold pairs ran free near 6 GHz at tt and fast and not at all at slow, so its least input swing sat above 10 GHz, and at 7 GHz it needed 0.22 V a side at slow and tt and 0.27 V at fast. The tank gives 0.17, 0.32 and 0.38 V there.
  Wider hold pairs lower the free-running rate and bring the least swing into the band, but they slow the chain's top end. With 8 um the divider needed 0.09 V at 7 GHz at slow, but fbdiv_range fell to 10.06 GHz (signoff sim, bench fbdiv). The first TSPC stage failed there, not the CML latch: the converter's inverters ran at partial swing near 5 GHz and skewed the duty at the TSPC clock from 53 to 60%, leaving too short a low phase. With 7.5 um and the tails at 32 times ib the divider needs 0.12, 0.15 and 0.21 V at 7 GHz at slow, tt and fast. The converter's loads went from 1.3 to 1.66 kohm for more gain, which lifted fbdiv_range from 10.25 to 10.63 GHz at slow (a converter tail 1.33 times wider gave 10.44, and the first three inverters of each chain 1.5 times wider 10.63 at more current).
  The new own row startup_divider reads the divider's period over the tank's in the start-up run's last 10 ns and must be 2. At slow it reads 2 with 35 divider cycles against 71 tank cycles.

Loop
----

Loop polarity
  The oscillator's frequency falls as vctrl rises, so the detector's up output drives the pump's sink in the top level.

Frequency read with the pump running
  The loop bench's first pass read the oscillator 70 MHz away from the band bench, because the detector's pulses during that pass moved vctrl. The first passes now run with the pump disabled, so vctrl holds its preset.

Operating point of the whole loop
  Forcing a split across the tank with .ic made the operating point fail at some presets, and without it the oscillator started from numerical noise at a time that moved with the reference edge. With every divider state node set as well, the 60 mV split converges and starts the tank at once.

Reference loss pulling vctrl to the rail
  The review's estimate was that a lost reference lets the pump drive vctrl out of range in about 15 us. In the model it takes 8 ns: the next fb edge sets the detector's dn, nothing resets it, and the pump's full current lifts vctrl through the filter resistor at once. No logic on either clock can act that fast, so the watchdog now forces the pump off and holds vctrl at the mid tap, and vctrl is back in range within a few us of the stop.

Static offset from the settling run's fb edge
  With the output buffer's peaked loads the tank law moved, and the settling run's lock error at fast rose from 18.7 to 20.28 ps against 20 (clean-clone CI run on d545da6). Two filter changes were tried first at fast (signoff sim, bench loop): C1 1.3 times larger gave 20.66 ps, and R 1.1 times with C1 1.15 times gave 19.23 ps. R 1.2 times gave 18.09 ps, but the model then put slow's phase margin at 48.6 deg. A fit of the last 40 cycles of the settling run at fast then showed a tail with the model's time constant (218 against 216 ns) about a constant -10.2 ps, which the model does not have. The detector and pump in phase into the real vctrl network charged C1 with only 0.03 uA on average (a short diagnostic run at fast), so the pump was not the cause. The cause was the run's behavioural fb. Through 100 ohm it rose in 71 ps (10 to 90%), against 31 ps in the whole PLL at fast (in-lock run) and 31 ps for ref. The error is read where each edge crosses half supply, and an edge that slow moves the detector's response against that crossing. fb now goes through the divider's own output driver (`tspc_div8_driver`), and its edge is within 1.6 ps of the in-lock run's at tt, slow and fast. The filter is unchanged. At 250 MHz the lock error is 6.6, 6.2 and 10.3 ps at tt, slow and fast (signoff sim, bench loop, and the clean-clone CI run on d13ad2a), and from the 40th cycle after the step the run follows the model within 1 ps at tt and 4 ps at slow and fast.

Runs shared between the loop and model benches
  The model and loop benches kept each tank and block run under a key made from its deck's text, and a later bench with the same text took the kept run. The key held neither the kit nor the simulator, and it read `fref_mhz ==` comparisons as assignments and dropped them, so decks that differed only in the reference got one key. In CI the loop bench at tt ran no tank run of its own, and a deck whose operating point fails now and then ran once for four benches. Every bench now runs its own decks. To hold CI's time, the oscillator decks carry the first divider and its converter alone, the tank points read from 9 to 12 ns, the divider's range comes from one run with a swept input, and the lock window run is its threshold search alone. With the first three of these, bench model at tt and 250 MHz went from 1987 to 834 CPU seconds, the bandwidth moved by 0.2% and the other rows by less (signoff sim, the same circuits before and after).

Logic
-----

Lock windows 1024 cycles long
  After the nearer-of-two step the band search left its long-window flag high, so every lock window lasted 1024 cycles, the sum grew by 768 a window and the loop never read locked. The flag is now cleared whenever the search is idle.

Parked oscillator read as locked
  With 4 quiet windows an oscillator parked 0.5 MHz off read as locked at a 1.5 ns lock_window threshold, because its phase walks only 1 ns in 4 windows and the phase-count sum moves 0.016 count a window. Closing from the far tap does not help a parked oscillator. lock_detect now needs 7 windows without pulse_long (and the sum within one count over the last 4), which costs about 12 us of cold start.

Self-test run on through a lost reference
  A reference stopped for 20 us in the middle of a self-test left an entry of 2263 counts against about 1025, and STATUS flagged a non-monotonic step on a good bank. The self-test now aborts on the watchdog's alarm and sets st_abort. A 0.3 us stop, shorter than the watchdog's timeout, still added 19 counts to one entry and flagged the good bank, so the self-test also aborts when the monitor's count jumps by 4 or more in one logic cycle.

Model
-----

Model against the transistor loop
  The first comparison at tt gave 19.3%, but its two pump-off passes had left the loop 10 MHz off target, because the trim's tank law read Kvco at -251 MHz/V where the passes measured -391 to -411, so it was not a clean step. With up to three passes trimming along their own slope the run started 0.66 MHz off, and the model then differed from the transistors by 50.3% of the 150 ps step. The transistor trace holds its error for about eight reference cycles after cp_en rises at the end of the pre-roll, while the pump's replica servo and reference diode come out of their disabled state, and the model corrects from the first edge. The fix still to be made is a pre-roll with the pump already running and the reference aligned, followed by a 150 ps step of the reference itself, or the pump's enable time measured and given to the model.

Pump enable kick, third attempt at the comparison
  The third attempt ran a pre-roll in lock (reference aligned with fb, pump on 1 ns after that pair, 16 cycles) and then stepped the reference 150 ps earlier. At tt and 250 MHz (signoff sim, loop bench) the model differed by 380%: in the pre-roll vctrl fell from 0.53 to 0.41 V over about ten cycles, about 48 MHz, because a low cp_en shorted ib and pulled the up source's gate to vdd, so on enable the sink woke ahead of the servoed up source. The pump now opens only a foot and a head switch of its main sources when disabled, and its bias, replica servo and follower keep running; the cp bench's new enable case moves vctrl 0.7 mV over ten cycles at tt (row pump_enable_step). With that fix and 8 cycles in lock before the step, the same run at tt gave 29.7% at 250 MHz (start 145.8 ps, 2.28 MHz off, lock error 1.42 ps, 2066 s wall). The rest is the model's tank law, whose Kvco at band 16 reads about 12% below the pump-off passes' measured slope; model_agreement stays open with this best figure.

Model against the settling run, fourth attempt
  The loop bench now runs in the specification's two-run form, and the model is compared with the settling run, whose oscillator follows the same tank law. In `signoff sim signoff/pll.toml loop` at each corner (250 MHz) the model differed by 23.6% at tt, 35.4% at slow and 16.6% at fast. The late tail agrees within 1 ps at slow, but in the first ten cycles after the step the model corrects about 1.4 times faster and undershoots to -33 ps where the settling run reaches -17 ps. The in-lock transistor run corrects at the settling run's rate (8.6 to 9.5 ps a cycle at tt against 8.3 to 8.9), so the settling run stands in for the transistors and the model is what is off.
  Three causes were ruled out with scratch decks built from the loop runs' folders, which are not kept. The behavioural oscillator follows the law within 0.1 MHz at slow. At tt and into a stiff 0.53 V source the detector and pump deliver 321 uA times the phase error, within 3% of the DC current that the model uses, and all of it within 0.6 ns. The idle pump's output admittance at slow matches the disabled one that bench vctrl_ac measures (25.7 against 25.8 pF at 10 kHz).
  In the slow settling run, though, vctrl moves only about half as far in the 3 ns after a pulse as the measured network predicts (an area of about 58 mV ns against 127). With the pump switched on, the vctrl node's admittance is far from the idle one: 23.0 pF at 10 kHz, and 12.3 kohm at +2.8 deg at 4 MHz against 8.4 kohm at -28.6 deg. The pump's output is therefore active during its pulses, and an ideal current source into the idle network overstates the proportional kick. The next step is to give the model the pump's pulse response into the real vctrl network, measured by a detector and pump bench at the corner, in place of a DC current. model_agreement stays open with these figures.

Model against the settling run, fifth attempt
  The model now follows the varactor's gate through the measured feed, takes the pump's measured charge share, and runs over the settling run's own time from its first compared pair, with the run's start vctrl, first error, pump turn-on and step. On the landed filter at tt this gave 4.25% (signoff sim, bench loop, 250 MHz). On the re-sized pump and filter it gives 15.7% at tt, 21.0% at slow and 13.2% at fast at 250 MHz, and 16.8% at tt at 242.1875 MHz (signoff sim, bench loop). At slow the run drifts by a few ps in the eight cycles after the pump's turn-on and is 3.1 MHz off at the step, where the model is 0.02 MHz off, since the model has no enable kick. After the step the settling run corrects more slowly than the model in the first twenty cycles and its tail stays about 3 ps further below zero. The in-lock transistor runs agree with the model within 6.9 to 10.3% over their ten cycles after the step when the model starts at the last pass's measured offset. model_agreement stays open at slow with 21.0%. We took the turn-on kick, which left the run 2.2 to 2.8 MHz off at the step, for the cause, but a model started from the run's own state at the step still differed by 23.4% at tt (design review, R5-3). The cause was the pump's current at the step (see Pump current short at the step).

Pump enable case started off its voltage at slow
  In the first clean-clone CI run after the pump enable fix, pump_enable_step read 15.45 mV at slow (0.71 mV at tt, within 5 mV at fast): the 1 Gohm hold alone did not set the node, so the disabled pump's leakage put vctrl at 0.93 V, above the 0.85 V that the up source's headroom is sized for. The case now starts vctrl at 0.6 V with an .ic; `signoff sim signoff/pll.toml cp --corner slow` then gave 0.60 mV.

Feedback edges placed at the next reference edge
  The model's integrator queued each fb edge but stepped on to the end of its interval, so every edge was handled at the next reference edge and the phase error read 0 ps. The integrator now stops at any edge that falls inside its interval.

Pump current flat past the rails
  With the measured pump tables held flat outside 0.35 to 0.85 V, vctrl ran to 11 V with the reference stopped. The source current now falls to zero at vdd and the sink current at ground.

Verilated flops at zero until the first clock
  The Verilated logic saw no falling reset edge at power-up, so its flops sat at zero (band 0, no preset tap) until the first clk edge. The wrapper now raises and drops reset once when it is built.

Two branches short of the measured vctrl node
  C0 with two series R-C branches fitted the measured vctrl admittance only within 5.7% at tt, missing extra conductance above 400 MHz from the pump and preset switches. The model adds a third branch when two leave more than 1%.

Pump current short at the step
  The pump's bias sagged when cp_en rose, because the disabled sink lost its channel and took the charge back out of ib_cp on enable. The loop runs stepped the reference eight cycles after cp_en. At tt and 250 MHz both the settling and the in-lock run read ib_cp at 0.369 V over the cycle before the step, against 0.452 V over the cycle before cp_en, which the sink's sweep in the loop bench's pump run puts at 51% of the pump's current (signoff sim, bench loop). The model has the whole current from the first edge, so it corrected faster in the first twenty cycles after the step, and that was all of model_agreement's miss. On the same sources the bench gave 23.7%, and 26.7% once the pump bench measured the small-signal charge share.
  The pump now keeps its sources running while disabled (Detector and pump). The loop runs print the pump's bias at the step against its level before cp_en and the share of the current that it leaves (pump_share_pct). The cycles in lock before the step are a setting of the bench (LOOP_STEP_CYCLES, 8 by default), and at eight cycles the mended pump gives 99.9% or more at tt, slow and fast. model_agreement is now the largest difference as a share of the run's own error at the first compared edge after the step, not of the nominal 150 ps, and the in-lock run's model starts from that run's own offset over the four cycles before the step. With these, at 250 MHz, model_agreement is 6.65% at tt (of 140.7 ps), 8.77% at slow (of 137.9 ps) and 5.20% at fast (of 142.6 ps), and the in-lock model differs by 3.05, 4.36 and 3.26% over its ten cycles (signoff sim, bench loop).

Up source kicking the servo's node
  The ends of the control range stayed short of 90% (see Charge share at the ends of the control range). We took hand-run copies of bench model's charge deck with the corner's library, one or all three vctrl points a run, read by pumpmeas's own measurement (not kept). They read 87.10% at slow and 0.85 V and 88.63% at fast and 0.35 V for the pump as it was, the same as the CI run.
  First, ideal parts in the copies split the loss between the sides. At slow and 0.85 V an ideal up source gave 99.0% of the mean DC current and an ideal sink 88.0%. At fast and 0.35 V an ideal sink gave 95.6% and an ideal up source 90.0%, 200 fF more on the sink's tail cost 3.1 points, and the sink's gate on an ideal copy of ib gained 0.2 point. So the up source sets the top of the range and the sink's drain the bottom at fast. In the DC operating point at slow and 0.85 V the up source had 0.194 V across it against a saturation voltage of 0.281 V, and its output conductance was 1.08 mS. The NMOS down switch was already in saturation there (tail 0.40 V, drain 0.74 V) with its gate at vdd.
  Complementary switches, a PMOS beside each down switch and an NMOS beside each up switch on the detector's existing outputs, read 87.94% at fast and 0.35 V. At slow and 0.85 V the late copy's vctrl sat 28.7 mV above its point, so pumpmeas failed it. The PMOS's channel charge came out at every turn-off (21.7 fC a cycle at no error), and the held sink rose from 564 to 584 uA, since the replica has no PMOS. The detector's NMOS pair crosses high, so the added PMOS pair breaks before it makes.
  Output gates four times wider on their weak side (a 128 um PMOS in the down gate, a 64 um NMOS in the up gate) read 87.37% and 89.05%.
  Switches that also act as a cascode did not get past their bias. The down switch at 0.85 V is a cascode already, and at 0.35 V and slow a gate level below vdd takes drive that the switch needs, because the sink has only 34 mV to spare. A level of 0.60 to 0.71 V from a follower over a sink copy and a narrow switch copy, feeding local drivers, left the tail at 0.11 to 0.18 V over the corners and the sink in triode (405 uA in place of 564 uA at slow, DC operating point), since the sink's saturation voltage runs from 0.153 V at fast to 0.231 V at slow. That form was dropped before a transient run. On the up side at 0.85 V and slow only 0.27 V is left for the source and the switch, which is too little for two saturated devices.
  A wider up source lowers its saturation voltage but adds Cgd on vbp. With a 256 um source and 64 um switches the share read 88.47% at slow and 0.85 V, 89.63% at fast and 0.35 V and 87.47% at fast and 0.85 V. The same pump with the source's gate on an ideal copy of vbp read 91.17% at slow, so every step of the tail reached the servo's node through the source's Cgd and moved the current of the whole pump.
  The main up source now takes vbp through 2 kohm and a 5 pF MIM to vdd, and the source and its switches are 1.5 times wider (192 um, 48 um switches, with the replica at half). At slow and 0.85 V the source is 23 mV inside triode in place of 87 mV. The RC alone read 89.34% there, and with a 256 um source and 64 um switches 91.06%, but 90.08% at fast and 0.85 V. 64 um switches on the 128 um source read 90.78% at slow, but put the early copy 9.7 mV above its point at fast and 0.85 V. A step of vctrl from 0.8 to 0.85 V on the held source pump settles the servo in 72 ns at slow without ringing, against 66 ns before.

  ========  ========================  ========================
  Corner    Before, 0.35/0.6/0.85 V   After, 0.35/0.6/0.85 V
  ========  ========================  ========================
  tt        90.2, 93.5, 89.2%         92.4, 95.9, 91.3%
  slow      93.9, 97.5, 87.1%         95.5, 99.8, 91.2%
  fast      88.6, 91.4, 90.7%         91.2, 94.0, 91.9%
  ========  ========================  ========================

  The figures after are from `signoff sim signoff/pll.toml model` at 250 MHz, and pump_charge is met at every corner. The same runs read the phase margin at 55.5, 50.1 and 59.5 deg (tt, slow, fast), against 56.0, 50.8 and 59.8 deg in the CI run on 9dc11cb. At 242.1875 MHz the bench reads a share of 91.27, 91.23 and 91.18% and a phase margin of 55.1, 51.3 and 59.4 deg, against 55.6, 51.9 and 59.6 deg.
  The row reads the 13th to 15th cycles, and at 0.85 V and slow the share still falls there by about 0.2 point a cycle. Hand-run copies of the charge deck over 30 cycles on this pump (one vctrl point each, 250 MHz, not kept) settle at 89.8% from the 25th cycle on at slow and 0.85 V, against 91.2% over the cycles read, while tt at 0.85 V settles at 91.0% and fast at 0.35 V at 91.1%. The shortfall at slow stays on signoff/pending (pump_charge_settled).
  The pump's other rows stay met (signoff sim, benches cp, cp_lock and pump). pump_mismatch reads 0.21, 0.58 and 0.12% at tt, slow and fast, and the worst of the eight mismatch samples 0.97, 1.24 and 1.07%, so the samples at slow are now within 1.5% as well (see Mismatch samples at 0.85 V and slow). pump_enable_step reads 0.43, 1.42 and 0.32 mV and pump_enable_current 98.96, 98.55 and 99.24%. The net charge in lock at 0.35, 0.6 and 0.85 V is 0.76, -0.72 and 0.15 fC a cycle at tt, 0.91, -1.01 and -1.04 fC at slow and 2.05, -0.30 and 1.13 fC at fast.
  The wider up switches cost spur. With them the pump's current at fref in lock at slow rose from 2.1, 3.3 and 4.7 uA to 7.0, 8.9 and 12.0 uA at 0.35, 0.6 and 0.85 V (a hand-run copy of cp_lock's in-phase pumps, which gives bench cp_lock's own figures for the new pump), while the RC and the wider source alone leave it where it was. We did not trace the mechanism further. ref_spur at slow reads -52.1 dBc at 250 MHz and -50.7 dBc at 242.1875 MHz, against -62.8 and -59.2 dBc before, still inside the -40 dBc limit and the -45 dBc stretch. The same RC and 192 um source with 32 um switches keep the old fref current and read 90.25% at slow and 0.85 V, 91.39% at tt and 0.85 V and 90.90% at fast and 0.35 V in the hand-run copies, which leaves too little margin at slow to trade for the spur.
  The planted fault (the main down source at its replica's size) applies to the new pump unchanged and reads -33.1 dBc at slow and 250 MHz, with fb locked about 636 ps late (signoff sim on a patched copy).

Loop gain on code 0's shape
  The model took every band's slope from code 0's curve, shifted by the bits' steps. At slow and 250 MHz that put the lock at band 15, whose mid frequency the bits' law read 44 MHz high, where tank runs at mid keep band 14. Band 14's own slope at its lock point is -535.6 MHz/V against -455.7 on code 0's shape, and on it the model reads 6.12 MHz and 44.4 deg, not 5.09 MHz and 50.1 deg (signoff sim, bench model). The model bench now runs the codes that decide the band search at mid and the lock band's own curve about its lock point, and model analyse refuses a parameter file without that curve or whose cold start locks elsewhere.

Divider delay read whole CML cycles off
  The divider deck times fb from the input cycle that its start state should make the cause. At fast, and at ss, 1.26 V and -40 C, the TSPC stages start a CML cycle or two away from that state, so the deck read 0.753 against 0.500 ns and 1.181 against 0.681 ns. Set back by the long figure, every fb period of the swept run held a quarter cycle too few input cycles, the divider's range read 8.04 GHz and the model's cold start stopped at its first band (ss, 1.26 V, -40 C, and also ss and tt at 1.26 V and 125 C). Bench fbdiv's search reads 13.06 GHz there. loopparams now finds the delay that keeps the swept count at 32, which reads 30 to 90 ps under the deck, and takes the deck's figure whole CML cycles from it.

No operating point for vctrl_ac at ff and 125 C
  With 1 Gohm from every node the vctrl_ac deck found no operating point at ff and 125 C with either supply, with or without its node hints, and an optran start ran 6.6 minutes and failed too. 100 Mohm gives one at both, and at tt the table moves by 0.06% (81.22 against 81.17 pF at 10 kHz).

Filter resistor taken from a leakage branch
  With C1 at 79 pF, two R-C branches left more than 1% of the vctrl admittance unfitted, and the third branch the fit took at every corner was the node's leakage: 4.19 Mohm with 0.48 F at tt, a conductance over the measured span. The jitter estimate took the branch of largest capacitance as the filter, so it took the leakage, and the 3.58 kohm resistor's noise was left out (0.0012 against 0.040 ps at tt and 250 MHz; `model jitter` on the parameter files of the CI run on 3d79fed). The filter is now the branch of largest capacitance whose corner lies inside the measured span.

Lock band outside the control range
  With the planted fault that swaps the bank's two top bits, the band search on codes run at mid picked band 23 at slow and 242.1875 MHz, whose lock point lies at 1.07 V. The model bench stopped there, since it ran a band's curve only about a lock point inside 0.35 to 0.85 V, so lock_time had no value where the fault should make it fail, and the CI run on 3d79fed counted the fault as not caught. The bench now runs such a band about the nearest point inside the range and lets the cold start show whether the loop locks. With the fault the cold start there does not lock within its 206.4 us and lock_time fails (signoff sim, bench model, on a patched copy).

Model and loop runs past the tool's time-out
  With the lock band's tank runs the model bench's runs took 18 to 23 minutes wall and the loop bench's 36 to 38 minutes in the CI run on 3d79fed, beside each other on eight cores, past signoff's default time-out of 30 minutes (the crossing runs, sharing the machine with a CI run, timed out there). signoff/pll.toml now sets patience = 2, which doubles every tool's time-out.

Noise estimate
--------------

Single-ended kicks read through the varactor feed
  The first kicked run put 4 fC into outp alone at code 16 and vctrl 0.6 V at tt. Part of each kick moved the tank's common mode and, through the coupling MIMs, the varactor gates, which settle through their 8 kohm feed in about 4 ns. The shift read a few cycles after the kick fell from 105 to 52 fs over 14 cycles and had not settled. The kicks are now differential, from outn into outp, which leaves the common mode and the gates' mean alone, and the shift held within 2 fs over four windows.

Drift of the unkicked oscillator read as a shift
  A line fitted before and after each kick left about 10 fs rms of residual, because the unkicked oscillator's period still drifts by about 0.03% over 20 ns as its bias settles, and each kick also moves the duty of the differential crossings, which settles as slowly as the feed. The shifts then moved by 15% with the order of the drift fit. All crossings are now fitted at once with a sixth-order drift, a rising-falling offset, and a phase step and an offset step at each kick. The residual fell to 1 fs and the rms sensitivity moves by 2% between three and four settling cycles.

No operating point with the divider on the held tank
  The first noise deck held the tank's nodes at a bias point with the whole top-level load on them. The divider's latches gave ngspice no operating point, and the run spent 5 minutes in gmin and source stepping before it failed. The noise deck leaves the divider out, so its input couplings' noise is left out of the oscillator's.

Notes inside ngspice's printed noise tables
  ngspice wrote its gmin-stepping notes into the middle of `print all` lines when both went to the log, which broke the table's parse. Every noise table is now appended to its own file with `print all >> osc_noise.out`.

Converter chain with no crossing
  The converter's inverters hold themselves at their threshold, so we first took the whole converter at its operating point as its edge's bias. Through five inverters the small trip differences drive the output to 0.07 V, with no crossing at all. Each stage is now held alone, its input driven through the stage's own node name and swept until its output crosses vdd/2.

Every edge stage in one deck
  With all 14 edge stages and their loads in one deck, the 14 DC sweeps took 5 minutes and the noise runs another 3, because every point solved every stage. Each stage now runs as its own deck of the stage and its loads, in about a second.

Kicks bunched by the tank law at slow
  The kicks were first spaced 6 + 1/20 periods of 32 fref apart, taking the tank law's pick to be on target. At slow and 250 MHz the oscillator at code 15 and vctrl 0.58 V ran at 125.33 ps against 125 ps, so each kick fell 6 degrees short of its place and the 20 kicks left a gap of 138 degrees. A run of the same deck without kicks, 4 ns long, now gives the period that spaces them.

Kicked run started from a large split
  The first kicked runs started the tank split by 0.25 V a side. Held through the operating point, the split drove current through the coil's winding, which rang the tank to 2.6 V at the release, and at slow and 242.1875 MHz the swing then drifted by 2.4% between 4 and 11 ns, over the 1% the measurement allows. The run now starts from a 30 mV split, as the tank runs do.

Lock window
-----------

Comparison read as redirection
  The threshold bench's first control line compared with `>`, which ngspice takes as output redirection, so every trial counted as flagged. The bench compares with gt, lt and le.

Threshold too long at slow
  An 18k delay resistor gave 1.41 ns at tt, and slow runs about 1.25 times longer, past 1.5 ns. At about 14k the threshold is 1.09 to 1.10 ns at tt and 0.87 to 1.38 ns over the corners.

Search bracket too narrow
  The first short threshold search put its bracket 320 ps below the flag's rise, but the flag rises 0.37 ns after the threshold at tt (0.52 ns at slow), so every trial was flagged and the bench stopped with its error. The bracket now reaches 1.024 ns below the flag's rise.

Bank layout
-----------

Top inverter off its supplies
  The first extraction matched all but one inverter. The vdd, vhi and vss spines stopped at the top of the last switch row, while bit 4's PMOS and its well tap sat above it, so that PMOS had a floating source and its own well. The spines now run to the top inverter.

Small pads and no substrate taps near the switches
  The first DRC run of the bank found 58 shapes under the minimum metal area (M1.d to M4.d) on single vias, switches more than 20 um from a substrate tie (LU.b), a Metal1 notch at the divider's vhi junction (M1.b), pin boxes wider than their wires, and TopMetal1 gaps of 1.535 um to the output spines (TM1.b). The cmim PCell does not inset its TopMetal1 by the same amount at every size, so the 1.5 um we had left was not enough. Every single via now gets 0.4 um pads, each switch has a tap at its source bar, the vhi junction is one Metal1 rectangle, and the spines sit 2 um from the MIMs.

Wiring on the switched nodes not proportional to the bits
  With the pull-down in a tier below its switch and a Metal2 riser to the drain bar, the capacitance from each sw node to vss in the extracted netlist (signoff extract signoff/bank.toml) was 2.75 fF for bit 0 and 14.37 fF for bit 4. That is 12.9% of bit 0's MIM and switch off capacitance against 5.3% of bit 4's, so the small bits lose more of their step and the major carry grows. The pull-down now sits right above the drain bar and joins the via stack directly, which gives 2.36 to 13.37 fF (11.0% to 4.9%). The rest comes from the drain strips, which scale with the switch and not with the MIM, and from the plate border and via stack, which are the same for every bit. The MIM sizes must be corrected for these figures on the extracted bank.

Steps of the drawn bank off binary
  With the bank's off level at 0.8 vdd, the MIMs sized on the schematic gave a largest step error of 0.33, 0.16 and 0.43 LSB on the schematic bank (tt, slow, fast) and 0.49, 0.31 and 0.59 LSB on the drawn bank (bench bank_steps, signoff run signoff/bank.toml), all at the carry from code 15 to 16. On the drawn bank bits 0 and 1 held 0.95 of their binary share at tt and bit 4 1.016, because the wiring on each switched node is a larger share of a small bit. Bits 0 to 2 were enlarged by 0.6 to 1.3 fF and bit 4 made 2.7 fF smaller, which gives 0.070, 0.097 and 0.165 LSB. A bit 4 side of 12.475 um balanced slow and fast better but put the plate's edge off the 5 nm grid (TM1 off-grid in DRC), so it is 12.48 um.

Extracted fingers slowing every oscillator run
  Magic gives each finger of a switch as its own transistor, so the drawn bank came out with 158 transistors for the schematic's 20, and the runs that hold the oscillator became 2 to 5 times slower (vco_bands from 2.8 to 9.0 minutes a corner, clean-clone CI run on 3224df3). A first join of each finger set into one device with ng set to the count and the junction areas summed read 46.7 fF at code 0 against the fingers' 56.4 fF (an AC run of the bank alone at 8 GHz, tt). The kit's model passes given areas to the device with no adjustment for ng, and where inside the device model the 17% goes was not traced. Each set is now one instance of m fingers with the set's mean areas, which reads 56.401 fF and 237.248 fF at codes 0 and 31, equal to the fingers' to ten digits (tools/fingermerge).

Logic flow
----------

Unannotated drivers in the sign-off STA
  The first check of the SPEF's annotation on the routed logic found 130 unannotated drivers: the clock tree's dummy loads (clkload0 to clkload119) and the unused register inputs reg_wdata[15:6]. None of them drives a load, so the session now counts only unannotated drivers that have loads. That count is 0 on the routed logic and 6503 in a session that reads no SPEF.

A port refused as a net's owner
  The count above first stopped the session with STA-0100 (unsupported object type Port), because get_nets -of_objects in OpenROAD takes pins but not ports. A port's net is now found by its name.

No DRC count on the final database
  check_drc is not a top-level command in OpenROAD. It is drt::check_drc, which must be given -output_file and prints no count, so flowmeas counts the violations in its report. Its reader was checked on a copy of the final database with two cells moved by half a site, which gave 10 violations (tests/cases/flowmeas_drc_10.rpt).

Detailed routing fighting over Metal2
  The bench took 1347 s on 2 cores in a CI run, 910 s of it in detailed routing, whose first pass ended with 2,110 violations, nearly all shorts and spacing on Metal2. With an adjustment of 0.3 on every layer, global routing put most vertical wiring on Metal2 (a demand of 15,810 against 1,211 on Metal4), and the router ran those wires for tens of microns straight over the rows, on the tracks that the pins below needed for their Via1. The cells also sat abutted, so pin access analysed 3,703 groups of neighbours and took 80 s, once in global and once in detailed routing. Global routing now takes Metal2 at an adjustment of 0.95, Metal3 at 0.5 and Metal4 and Metal5 at 0.3, and placement keeps one free site on each side of every cell. Pin access then takes 8 s, Metal2 carries a global demand of 3,869, the first pass ends with 1,247 violations and three passes clear them, and the bench took 335 s (signoff sim, bench flow, route step 160 s). On its own the adjustment cut the route step from 949 s to 491 s of CPU, with four passes from 1,094 violations.

  Most of what the first pass leaves is same-net spacing on Metal2 where a Via2 pad (0.21 um wide, against a 0.20 um wire) meets a short jog of the same net, which the next pass clears. The spread placement lengthens the clock nets, so power at typical rose from 9.370 to 9.541 mW, 0.148 mW of it in the clock tree.

  The tracks were checked as well. The platform's tracks give 1,270 distinct pin-access patterns and 292 s of pin access, against 77 patterns on the cells' grid. Coarser horizontal tracks on Metal2 and top-metal tracks on the cells' grid left the router's result and time unchanged, so tracks.tcl stays as it was.
