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
     - loop bench at tt, rows lock_tt and lock_start (two-run form in CI); the whole transistor
       loop run by hand at tt held 89 of 128 cycles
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
     - the whole transistor loop took 112 minutes of CPU at tt, so CI runs the two-run form
       (37 minutes); loop bench cpu_s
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

Second reading of the plan
--------------------------

These cases came from a second reading of the plan and the specification, without simulation.
Each was checked against the circuits and logic as built, by the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - SR1
     - Calibration closes the line into a ring through the one-shots and latch, whose delay adds to
       the line's. Three ring periods give two slopes and one intercept, which cannot separate the
       line's fixed delay (part of the pulse) from the ring's overhead (not part of it), about
       13 ps at ff_cold, or 6 % duty at 4.5 GHz.
     - serious
     - Fixed in the circuit. The set edge runs through a matched copy of the line held at its
       lowest code, so the pulse is line(code) less line(lowest) and equals the difference of two
       ring periods. The calibration logic that uses it is not built yet. A residue between the
       normal pulse and the ring difference stays open at ss_hot (see signoff/pending).
     - duty_pulse bench at tt; the ring-difference check of the duty block outside CI
   * - SR2
     - The replica of the release path started at the driver and left out the logic's clock tree
       and flip-flop, so the search was biased by several fine steps and could end at a fine code
       that tracking cannot leave, with no flag set.
     - serious
     - Fixed. dco_run is retimed by a release flip-flop beside the DCO, clocked by ref, and the
       PFD's replica contains a copy of that flip-flop's clock-to-output path. The logic changes
       dco_run half a cycle before the release edge. The divider's first output follows N + 1
       input edges, so the offset contains no DCO period.
     - arbiter bench (replica_residual_ps) at tt, ss_hot and ff_cold, run by hand; loop bench
       (release_offset_ps)
   * - SR3
     - A ratio written after calibration leaves the duty pulse mapped for the old ratio (64 % duty
       at N = 18 after 50 % at N = 14, or a 22 ps low time from 70 %).
     - serious
     - Not built yet. The rule stands in the logic's description: every accepted ratio change
       remaps the duty code from the stored measurements, and the logic bench gets a ratio change
       after calibration.
     - not yet covered (signoff/pending)
   * - SR4
     - Dropping the replica at the handover makes fb late by the whole release path, about 100 ps.
       With a gear ki of kp/2 the loop swings and takes over 1,000 cycles to settle.
     - serious
     - Fixed in the logic. The gear runs kp = 2 fine steps with ki = kp/32 for 96 cycles, all three
       as registers. A 100 ps start settles to within 15 ps in 25 to 41 cycles from one fine step
       off in the smoke bench's phase model. The model's handover step is not built yet.
     - logic smoke bench; loop bench at tt (start 40 to 60 ps out)
   * - SR5
     - The coarse stage runs with medium and fine at mid-code, so at ss_hot, N = 18 the fastest
       coarse code gives about 4.1 GHz, the coarse code is pushed past its end and cal_fail parks
       the loop, although the medium stage could reach 4.5 GHz.
     - serious
     - Fixed in the logic. The coarse stage stops at its end code and hands over to the medium
       stage; cal_fail is set only when the medium stage asks for a coarse code past the end.
     - logic smoke bench (target in the outer half of the last band, and a target out of reach)
   * - SR6
     - A medium stage ending one step off leaves the fine code 4 steps from the loss-of-lock
       threshold, so a drift of 0.1 % (under 1 mV of supply) restarts the search and stops the
       ADC's clock for about 2 us.
     - serious
     - Fixed in the logic. When the fine code comes within 4 steps of an end, the medium code steps
       toward it and the fine integral moves by the medium step in fine steps (a register, 20 by
       default against 20.2 measured at tt). The model's supply and temperature ramp is not built
       yet.
     - logic smoke bench (a drift of 40 fine steps rolls with lock kept); model ramp not yet
       covered

Changes made during the first implementation
--------------------------------------------

The first implementation changed the plan in eight places: the release flip-flop and its copy in
the replica, dco_run and div_clear on the falling edge, the divider's first count of N + 1, lead
sampled on the falling edge, the tracking gear, the roll of the fine code into the medium code,
the coarse end rule and the lowest-code copy of the duty line. A reviewer who had no part in
these changes worked cases through them, with short ngspice runs of the DCO, release flop and
divider at tt and ss_hot and cycle runs of the logic in Icarus. The release timing, the divider's
first count, the falling-edge sample of lead, the gear and the coarse end rule held. ff_cold and
the duty line's copy were not checked in simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - AR1
     - The roll shifts the fine integral by one register value (20 fine steps), but the medium
       step varies between codes by about ±2.5 fine steps. At ss_hot, coarse 15, rolling from
       medium 14 to 15 leaves the DCO 2.49 fine steps slow. At 2.78 ps per fine step and cycle the
       phase peaks at 264 ps, 129 equal decisions follow and loss of lock starts a full search.
       At tt a 0.95-step error still takes the phase to 16.7 ps, outside ±15 ps.
     - serious
     - Still open. Re-engaging the gear for 32 cycles after each roll, with the run of equal
       decisions held off meanwhile, took the 2.49-step case to 28.5 ps and 58 equal decisions in a
       trial on a copy of the logic, and a shift learned per medium code would remove the cause.
       Neither is in the logic yet.
     - not yet covered (signoff/pending)
   * - AR2
     - The replica was tuned against estimated start and divider delays. Measured, the release
       path is about 140 ps at tt and 160 to 190 ps at ss_hot, so the 162.6 and 224.1 ps replica
       leaves +17 to +30 ps at tt and +36 to +63 ps at ss_hot, over the 20 ps of the plan, and the
       fine search ends 1.1 to 1.9 steps slow at ss_hot.
     - minor
     - Fixed. The replica's RC section was replaced by a copy of the DCO's run-pin gates and two
       gate-loaded inverters, whose spread over corners follows the ring start and the divider.
       The residual, from the release path measured at the covering coarse codes and ratios 14 to
       18, is -10.2 to +9.1 ps at tt, -15.6 to +5.9 ps at ss_hot and -4.7 to +11.6 ps at ff_cold.
       The restart of the ring after the stop was not measured at ff_cold.
     - arbiter bench (replica_residual_ps), run by hand at tt, ss_hot and ff_cold
   * - AR3
     - The logic smoke bench uses 0.06 ps per fine step and period, an exact medium step of 20
       fine steps and a 100 ps handover lag, against 0.093 to 0.17 ps, an uneven step and 130 to
       190 ps measured. Its drift and preset cases pass by construction and cannot show AR1 or AR2.
     - minor
     - Still open. Per-corner parameter sets from the dco bench and a drift case with an uneven
       medium step belong in the logic bench, which is not built yet.
     - not yet covered (signoff/pending)
