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
     - Not built yet (logic). The logic bench will hold a case with the target one count from a major carry, and lock_time and lock_corners at slow.
   * - DR-2
     - Lock detect on one 256-cycle window with a tolerance of one count is a 31 MHz window, so a loop parked 16 MHz off reads as locked.
     - serious
     - Sum of (count - 256) over successive windows, a phase count. Lock when the sum stays within one count over 4 windows, loss of lock when it drifts by 3.
     - Not built yet (logic). The logic bench will hold a parked loop 8 MHz off that must never read locked.
   * - DR-3
     - Icp x R spread of 15% and Kvco of 150 to 250 MHz/V put the unity-gain frequency at 2.5 MHz at slow and 7.75 GHz.
     - serious
     - A CTAT branch in the bias holds Icp x R within 10%, and Kvco's slope is held within 15% over 0.35 to 0.85 V.
     - Bias bench at tt, slow and fast (Icp x R); the loop model's bandwidth and phase-margin rows once the model exists.
   * - DR-4
     - At slow the bank's steps grow with cap_cmim while the varactor's span does not, so a 2 LSB span gives 26 to 28% overlap.
     - serious
     - Varactor span at least 2.4 LSB at tt and 2.2 at slow, carry error within 0.2 LSB.
     - Tuning bench at tt, slow and fast; the band_overlap row once the band bench exists.
   * - DR-5
     - Reset-to-Q of sg13g2_dfrbp_1 is 0.36 ns at slow, so a 150 to 250 ps reset pulse can't be met, and with 3% pump mismatch the static offset is 13.5 ps.
     - serious
     - Reset pulse 0.25 to 0.5 ns, pump mismatch under 1.5% at the lock point.
     - PFDRESET
   * - DR-6
     - With no reset in the feedback dividers the loop deck's first fb edge falls anywhere within 2 ns, and a start error over 0.27 ns does not settle in 100 cycles at the 3 MHz floor.
     - serious
     - The loop deck sets the dividers' state with .ic and the phase error with the reference delay.
     - LOOPSTART
   * - DR-7
     - The search never counts code 0, so with every band too slow it closes the loop on an unmeasured code and reports success.
     - serious
     - The nearer-of-two step counts codes 0 and 1 when the search ends at 0, and calibration fails when the kept code is out of reach or lock is not reached in 64 windows.
     - Not built yet (logic). The logic bench will hold cases with every band too slow and every band too fast.
   * - DR-8
     - CI needs 300 to 350 CPU-minutes with planted faults, about 40 minutes on 8 cores against a 30-minute aim.
     - moderate
     - The fault that moves a model row aims at lock_time at slow, the second circuit fault at the pump bench, and the model fits the tank from per-bit codes.
     - CI log, which prints the wall time of each configuration.
