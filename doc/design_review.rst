Design review
=============

The architecture plan was reviewed before any circuit was drawn, by reviewers who saw only the
specification and the plan, and again by a second reading of the plan. Each entry below is a fault
shown with a failing case. The table gives the fix taken into the design and the test or run that
covers it now. "Not yet covered" means that the part or bench is not built, and the entry also
stands in signoff/pending.

Severity is serious where the fault stops the loop from locking, from meeting a binding row, or
from being judged, and minor otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A DCO range of 2.6 to 6.2 GHz at tt leaves ss_hot short of 4.5 GHz and ff_cold above 3.5 GHz
       once the process, supply, temperature and capacitor spread are applied.
     - serious
     - The DCO is built for at most 2.45 GHz and at least 6.6 GHz at tt, and the measured spread
       replaces the assumed one.
     - dco bench, rows range_low and range_high (tt in CI; ss_hot and ff_cold printed by the same run)
   * - DR2
     - With coarse steps of 200 to 270 MHz and medium steps of 8 to 12 MHz, a target 0.9 coarse step
       away is out of reach of the medium and fine stages, both stages pin, and the loop never locks.
     - serious
     - Each lower stage reaches at least 1.2 steps of the stage above from its middle code, and a
       pinned stage steps the code above toward the push.
     - dco bench rows reach_medium and reach_fine; the model sweep and the logic bench case are not
       yet covered
   * - DR3
     - At ss_hot the coarse code is pushed against band 0 for N = 17 and 18 and parks with cal_fail,
       although medium and fine could still reach the target.
     - serious
     - The coarse stage stops at its end code and hands over to the medium stage; cal_fail is set
       only when the medium stage asks for a coarse code past the end.
     - logic smoke bench (end-code case); the model lock time at ss_hot is not yet covered
   * - DR4
     - A line driven by the latch output keeps the reset high for twice the pulse, so at 70 % and
       4.5 GHz the next set is swallowed and the load sees half the frequency.
     - serious
     - The DCO clock runs down the line, and matched one-shots on the DCO's and the line's rising
       edges set and reset the latch.
     - duty_pulse bench (one output pulse per DCO cycle at 30 % and 70 %, 4.5 GHz, and 70 %, 3.5 GHz)
   * - DR5
     - A 12-bit counter over a 256-cycle window wraps for any ring shorter than 250 ps.
     - serious
     - A 14-bit ripple counter, and measurements at both ends of the 67 to 200 ps span.
     - duty block counter at ff_cold with the shortest ring (calibration run of the duty_pulse bench)
   * - DR6
     - An 80-cycle closed-loop run started 8 fine steps off cannot show 32 held cycles.
     - serious
     - The run presets the integral within one fine step of the lock code, starts 40 to 60 ps out,
       runs 128 cycles, and uses a 32-cycle lock detector.
     - loop bench at tt, rows lock_tt and lock_start
   * - DR7
     - Two cycles of latency give a 10 to 12 cycle limit cycle, too few reversals for a 64-cycle lock
       detector.
     - serious
     - One cycle of latency, and lock on at least 4 reversals in 32 cycles.
     - loop bench at tt (reversals per window printed); logic smoke bench
   * - DR8
     - The arbiter settles up to 1 ns after the M-th edge, so an update costs c + M + 1 cycles, and
       noise at step 1 runs the fine stage to its time-out.
     - serious
     - Update cost c + M + 1 and the fine time-out in the bound: 448 cycles plus 128 for tracking.
     - not yet covered (model search_excess_cycles)
   * - DR9
     - The release path (driver, ring start, divider latency) biases each search decision by several
       fine steps.
     - serious
     - The reference reaches the PFD through a replica of the release path during acquisition, a
       tracking gear follows, and loss of lock is armed only after lock.
     - arbiter bench (replica residual); logic smoke bench (gear); model not yet covered
   * - DR10
     - A +500 ppm step trips loss of lock at 32 equal decisions, so the agreement figure is 0 or
       decided by one cycle.
     - serious
     - Loss of lock at 128 equal decisions, the model started from the logged transistor state,
       features that last at least 10 cycles.
     - not yet covered (loop bench phase and frequency steps, model)
   * - DR11
     - kp of 1 ps gives a 40 to 50 MHz bandwidth with peaking.
     - serious
     - kp of 0.25 fine steps after the gear, bandwidth taken at 1 ps rms modulation.
     - not yet covered (model bandwidth)
   * - DR12
     - A ratio written while locked moves the period by 4.8 coarse steps, which the medium restart
       cannot reach.
     - serious
     - A new ratio starts a full search; writes outside 14 to 18 or 30 to 70 % are refused with
       reg_error.
     - logic smoke bench (refused writes); full logic bench not yet covered
   * - DR13
     - DCO edges landing in the ring's low phase shorten calibration ring cycles by about 10 %.
     - serious
     - The DCO's one-shot is gated off while cal = 1.
     - not yet covered (duty bench calibration with the DCO running)
   * - DR14
     - A half-step dither driven by the whole fraction leaves a half-step gap at each wrap.
     - minor
     - A first-order sigma-delta moves the fine code between k and k + 1.
     - not yet covered (model fine-code histogram)
   * - DR15
     - The model cannot simulate all 32,768 DCO codes.
     - minor
     - Additive per-stage weights with the composition error printed at 20 random codes.
     - not yet covered (model)
   * - DR16
     - The halve-every-update fault and a swap of coarse bits 0 and 1 would not be caught.
     - minor
     - The logic bench compares every update with the model; the coarse fault swaps bits 2 and 3.
     - not yet covered (faults)
   * - DR17
     - The plan's CPU figures exceed 30 minutes on 8 cores before the loop run.
     - minor
     - Re-budget from measured runs; faults aim at the shortest benches.
     - loop bench cpu_s at tt; the whole signoff run timed in CI
   * - DR18
     - The limit cycle grows at ss_hot and 4.5 GHz.
     - minor
     - One cycle of latency and kp of 0.25 fine steps.
     - not yet covered (model jitter at ss_hot)
   * - DR19
     - Overlap was defined on the wider band in one place and on the lower band in another.
     - minor
     - Adjacent codes in code order, as a share of the wider band's span.
     - dco bench band_overlap_pct
