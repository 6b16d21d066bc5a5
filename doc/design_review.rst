Design review
=============

The architecture plan was reviewed before any circuit was drawn, by reviewers who saw only the
specification and the plan, and again by a second reading of the plan. The first closed loop and
the later changes to the logic were reviewed in the same way. Each entry below is a fault shown
with a failing case. The tables give the fix taken into the design and the bench, case or run that
covers it. "Not yet covered" means that the part or bench is not built, and the entry also stands
in signoff/pending. Figures in the tables are schematic unless they name the model.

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
     - dco bench, rows range_low and range_high at tt, ss_hot and ff_cold, and the DCO at the four
       crossings of make crossings
   * - DR2
     - With coarse steps of 200 to 270 MHz and medium steps of 8 to 12 MHz, a target 0.9 coarse step
       away is out of reach of the medium and fine stages, both stages pin, and the loop never locks.
     - serious
     - Each lower stage reaches at least 1.2 steps of the stage above from its middle code, and a
       pinned stage steps the code above toward the push.
     - dco bench rows reach_medium and reach_fine, model bench sweep across one coarse step (16 of
       16 positions lock at each corner), logic bench case coarse_step_away
   * - DR3
     - At ss_hot the coarse code is pushed against band 0 for N = 17 and 18 and parks with cal_fail,
       although medium and fine could still reach the target.
     - serious
     - The coarse stage stops at its end code and hands over to the medium stage. cal_fail is set
       only when the fine stage is pinned with the medium and coarse codes at their ends (RV6).
     - model bench lock time at ss_hot for N = 17 and 18 (1.43 and 1.41 us) and at ff_cold for
       N = 14 (1.75 us), logic bench case band_zero_ends
   * - DR4
     - A line driven by the latch output keeps the reset high for twice the pulse, so at 70 % and
       4.5 GHz the next set is swallowed and the load sees half the frequency.
     - serious
     - The DCO clock runs down the line, and matched one-shots on the DCO's and the line's rising
       edges set and reset the latch.
     - duty bench at tt, ss_hot and ff_cold (one output pulse per DCO cycle on every measured cycle,
       rows duty_one_pulse_30_4g5, 70_4g5 and 70_3g5)
   * - DR5
     - A 12-bit counter over a 256-cycle window wraps for any ring shorter than 250 ps.
     - serious
     - A 14-bit ripple counter, and measurements at both ends of the 67 to 200 ps span.
     - duty bench counter run at every corner (row duty_counter_count, the counter preset near its
       top so that the window wraps it), and window_count_min and window_count_max printed
   * - DR6
     - An 80-cycle closed-loop run started 8 fine steps off cannot show 32 held cycles.
     - serious
     - The run presets the integral within one fine step of the lock code, starts 40 to 60 ps out,
       runs 128 cycles, and uses a 32-cycle lock detector.
     - loop bench settling run at tt, ss_hot and ff_cold (rows lock, lock_tt and lock_start), and
       the whole transistor loop at tt (make loop-full, run by hand, 89 of 128 cycles held)
   * - DR7
     - Two cycles of latency give a 10 to 12 cycle limit cycle, too few reversals for a 64-cycle lock
       detector.
     - serious
     - One cycle of latency, and lock on at least 4 reversals in 32 cycles.
     - logic bench case started_in_lock (latencies 1 and 2), loop bench (reversals per window
       printed)
   * - DR8
     - The arbiter settles up to 1 ns after the M-th edge, so an update costs c + M + 1 cycles, and
       noise at step 1 runs the fine stage to its time-out.
     - serious
     - Update cost c + M + 1 and the fine time-out in the bound: 448 cycles, plus 399 for each
       coarse and 300 for each medium re-step, then 128 for tracking.
     - model bench search_excess_cycles (-63, -18 and -29 at tt, ss_hot and ff_cold) and lock_time,
       logic bench cases random_lead_at_one_fine_code and the searches at each corner
   * - DR9
     - The release path (driver, ring start, divider latency) biases each search decision by several
       fine steps.
     - serious
     - The reference reaches the PFD through a replica of the release path during acquisition, a
       tracking gear follows, and loss of lock is armed only after lock.
     - arbiter bench (replica residual at three corners, seeds 1 to 8), model bench lock time at
       ss_hot with the measured offset (1.87 us), logic bench case release_offset_150
   * - DR10
     - A +500 ppm step trips loss of lock at 32 equal decisions, so the agreement figure is 0 or
       decided by one cycle.
     - serious
     - Loss of lock at 128 equal decisions, the model started from the logged transistor state,
       features that last at least 10 cycles.
     - loop bench step runs at three corners, the model replayed from the logged state and
       compared over the whole trajectory (rows model_phase_step and model_freq_step): phase step
       3.26, 6.90 and 0.58 %, frequency step 8.21, 16.83 and 5.05 % at tt, ss_hot and ff_cold in
       one run of the bench at each corner by hand (schematic against model); the features' spread
       over the landing cycle (15 to 92 %) no longer enters the figure
   * - DR11
     - kp of 1 ps gives a 40 to 50 MHz bandwidth with peaking.
     - serious
     - kp of 0.1875 fine steps after the gear, bandwidth taken at 1 ps rms modulation.
     - model bench loop_bandwidth at 0.5, 1 and 5 ps (20.2, 33.0 and 10.9 MHz at tt, ss_hot and
       ff_cold, so ss_hot is open)
   * - DR12
     - A ratio written while locked moves the period by 4.8 coarse steps, which the medium restart
       cannot reach.
     - serious
     - A new ratio starts a full search, and writes outside 14 to 18 or 30 to 70 % are refused with
       reg_error.
     - logic bench cases ratio_writes_locked and register_abuse, and duty_ratio_change,
       duty_write_locked and duty_write_hold for the remap from the stored ring periods
   * - DR13
     - DCO edges landing in the ring's low phase shorten calibration ring cycles by about 10 %.
     - serious
     - The DCO's one-shot is gated off while cal = 1, and the logic holds duty_cal high through
       every window while the search runs.
     - logic bench case duty_calibration for the logic (calibration beside the search at every
       corner); duty bench ring runs with the DCO clock running at the duty generator's input
   * - DR14
     - A half-step dither driven by the whole fraction leaves a half-step gap at each wrap.
     - minor
     - A first-order sigma-delta moves the fine code between k and k + 1.
     - model bench fine-code histogram (upper code 0.74 of the cycles for a target 0.75 step above a
       code)
   * - DR15
     - The model cannot simulate all 32,768 DCO codes.
     - minor
     - Additive per-stage weights with the composition error printed at 20 random codes.
     - model bench (composition error 0.44, 1.04 and 0.22 ps at tt, ss_hot and ff_cold)
   * - DR16
     - The halve-every-update fault and a swap of coarse bits 0 and 1 would not be caught.
     - minor
     - The logic bench compares every update with the model, and the coarse fault swaps bits 2
       and 3.
     - faults search_halving (logic bench, 394 failed checks on the patched copy) and
       coarse_bit_swap (band_overlap -80.4 % at tt), the fine bit reversal not yet in the
       configuration
   * - DR17
     - The plan's CPU figures exceed 30 minutes on 8 cores before the loop run.
     - minor
     - Re-budget from measured runs, with faults aimed at the shortest benches.
     - CPU time printed by every CI run and by each bench (cpu_s): the CI run of commit 9d48054
       took 179.2 CPU-minutes against 180 (215.9 in that of d9dbc8f), a margin smaller than the
       spread of CPU time with the machine's load, since the unchanged dco bench took 136 to
       192 CPU-s at tt in the two runs; the run of 50ce36e, with the duty calibration in the logic
       and other simulations beside it, took 194.6 (ci_cpu_budget in signoff/pending)
   * - DR18
     - The limit cycle grows at ss_hot and 4.5 GHz.
     - minor
     - One cycle of latency and a kp below 0.25 fine steps.
     - model bench deterministic jitter at ss_hot (1.76 ps at N = 18 with kp 0.25, 1.57 ps worst at
       the default gains)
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
     - The set edge runs through a copy of the line held at its lowest code, and a second ring mode
       runs through the copy (RV1), so the ring's overhead cancels in the difference of two rings.
     - duty bench at tt, ss_hot and ff_cold (residue printed)
   * - SR2
     - The replica of the release path started at the driver and left out the logic's clock tree
       and flip-flop, so the search was biased by several fine steps and could end at a fine code
       that tracking cannot leave, with no flag set.
     - serious
     - Fixed. dco_run is retimed by a release flip-flop beside the DCO, the PFD's replica contains
       a copy of its clock-to-output path, and the divider's first output follows N + 1 edges.
     - arbiter bench (replica residual +12.1, -12.5 and +11.8 ps at tt, ss_hot and ff_cold, seeds 1
       to 8 within -17.7 to +17.8 ps), loop bench (release_offset_ps)
   * - SR3
     - A ratio written after calibration leaves the duty pulse mapped for the old ratio (64 % duty
       at N = 18 after 50 % at N = 14, or a 22 ps low time from 70 %).
     - serious
     - Not built. Every accepted ratio change must remap the duty code from the stored
       measurements, and the logic bench needs a ratio change after calibration.
     - not yet covered (signoff/pending)
   * - SR4
     - Dropping the replica at the handover makes fb late by the whole release path, about 100 ps.
       With a gear ki of kp/2 the loop swings and takes over 1,000 cycles to settle.
     - serious
     - Fixed in the logic. Tracking opens with a proportional slew of 4 fine steps until the first
       reversal, then the gear (kp = 2 fine steps, ki = kp/32, 96 cycles).
     - logic bench case gear_at_each_corner, model bench lock time, loop bench settling run at
       three corners (start 40 to 60 ps out)
   * - SR5
     - The coarse stage runs with medium and fine at mid-code, so at ss_hot, N = 18 the fastest
       coarse code gives about 4.1 GHz, the coarse code is pushed past its end and cal_fail parks
       the loop, although the medium stage could reach 4.5 GHz.
     - serious
     - Fixed in the logic. The coarse stage stops at its end code and hands over to the medium
       stage, and a pinned medium stage hands over to the fine stage (RV6).
     - logic bench cases band_zero_ends and out_of_reach, model bench lock time at ss_hot for
       N = 17 and 18
   * - SR6
     - A medium stage ending one step off leaves the fine code 4 steps from the loss-of-lock
       threshold, so a drift of 0.1 % (under 1 mV of supply) restarts the search and stops the
       ADC's clock for about 2 us.
     - serious
     - Fixed in the logic by the roll ramp (RV11), which starts at fine code 52 or 11, nine codes
       short of the loss-of-lock band.
     - model bench supply and temperature ramp across a roll at each corner (peak phase error 3.9,
       5.3 and 2.0 ps at tt, ss_hot and ff_cold, no loss of lock)

Changes made during the first implementation
--------------------------------------------

The first implementation changed the plan in eight places: the release flip-flop and its copy in
the replica, dco_run and div_clear on the falling edge, the divider's first count of N + 1, lead
sampled on the falling edge, the tracking gear, the roll of the fine code into the medium code,
the coarse end rule and the lowest-code copy of the duty line. These changes were reviewed by a
reader who had no part in them, with short ngspice runs of the DCO, release flop and divider at tt
and ss_hot and cycle runs of the logic in Icarus. The release timing, the divider's first count,
the falling-edge sample of lead, the gear and the coarse end rule held. ff_cold and the duty
line's copy were not checked in simulation then.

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
       medium 14 to 15 leaves the DCO 2.49 fine steps slow, the phase peaks at 264 ps and loss of
       lock starts a full search.
     - serious
     - Fixed by the roll ramp (RV11). The medium code is dithered toward its neighbour over 256
       cycles, so the integral takes up the medium step's departure from the ratio as it appears.
     - model bench ramp across a roll at each corner (RV11)
   * - AR2
     - The replica was tuned against estimated start and divider delays. Measured, the release
       path is about 140 ps at tt and 160 to 190 ps at ss_hot, which left +17 to +63 ps of residual
       and a fine search ending 1.1 to 1.9 steps slow at ss_hot.
     - minor
     - Fixed. The replica copies the DCO's run-pin gates and two gate-loaded inverters. The ring's
       restart was measured within 0.2 ps of a start from rest at every corner. The loop runs show
       -2.5 ps (tt) and -8.0 ps (ss_hot) that this does not explain.
     - arbiter bench (replica residual and restart deck) at tt, ss_hot and ff_cold, the difference
       in the loop is not yet covered
   * - AR3
     - The logic smoke bench uses 0.06 ps per fine step and period, an exact medium step of 20
       fine steps and a 100 ps handover lag, against 0.093 to 0.17 ps, an uneven step and 130 to
       190 ps measured. Its drift and preset cases pass by construction and cannot show AR1 or AR2.
     - minor
     - Fixed. The logic bench closes its loops around the model with the parameter sets that the
       model bench measured at tt, ss_hot and ff_cold.
     - logic bench, every case with the per-corner parameter sets

Review of the first closed loop
-------------------------------

The first closed loop (every block on first-cut transistors, locking at tt in its two-run form)
was reviewed as a whole: the netlists, the benches, the logic, the loop's waveforms and the
results, with short single-corner benches and Icarus cases where a figure settled a point.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - RV1
     - Duty calibration cannot see the pulse's intercept. At ss_hot the pulse less the ring
       difference is +8.8 ps at line code 91 and +1.0 ps at code 213, 4 % duty at 4.5 GHz, and
       the copy line's fixed capacitors follow neither corners nor wire loads.
     - serious
     - Fixed. The copy is the line's own head, the first cell of each chain and the tail at code 0,
       with every real switch held off (the cells past the turn, which carry no edge at code 0, are
       tied), and with duty_copy the reset one-shot takes the copy's output, so the difference of the two
       rings is the line less the copy, which sets the pulse. The residue left is the set and reset
       paths into the latch and the buffer, +1.1 ps at tt and +1.7 ps at ss_hot at the codes of 30 %
       and 4.5 GHz (duty bench, seed 1, signoff sim of commit 9e58be6).
     - duty bench at every corner (residue_max_ps; err50_pct and err_all_pct), `make duty-full`
       for seeds 1 to 8
   * - RV2
     - The duty_pulse rows counted pulses only, at tt codes. At ff_cold the same codes give 20.9 %
       for the 30 % code and 41.9 % for the 70 % code, and every row still passed.
     - serious
     - Fixed. The width is held to a band at every corner with codes from that corner's own ring
       runs, and the low time at 70 % and 4.5 GHz has a row.
     - duty bench at tt, ss_hot and ff_cold, after calibration with mismatch (rows
       duty_pulse_30_4g5, 70_4g5, 70_3g5, low_70_4g5 and gap_70_4g5)
   * - RV3
     - The divider was unproven over the DCO's ff_cold range (3.15 to 11.27 GHz). Its bench stepped
       at 4 ps where the kit needs 1.6 ps at ff_cold, and it was not in the configuration.
     - serious
     - Fixed. The step is capped per corner, the clock comes from a copy of the DCO's output stage
       at the DCO's measured end periods, and the bench is in the configuration. The clock starts
       0.5 ns after clear falls, where the loop gives the cells 2 ns.
     - divider bench, row divider_ratios at tt, ss_hot and ff_cold, and the divider at the four
       crossings (no miscount)
   * - RV4
     - The settling run replaced more than the oscillator and divider (drivers, duty generator and
       buffer behavioural, a divide-by-16 fitted to nothing), and its start error came from a
       release run on the same stand-ins, so lock_start was met by construction.
     - serious
     - Fixed. Only the DCO and divider are behavioural, as described below the table, and the
       transistor run's start error is gated (row start_error_transistor).
     - loop bench at tt, ss_hot and ff_cold
   * - RV5
     - The ten transistor cycles could not show a DCO that moves the wrong way: the sign was read
       from the logic's integral, and the count used a period from another bench.
     - serious
     - Fixed. The count is DCO rising edges per fb period in the transistor run, and the sign
       compares the DCO's own period after the first correction with the release run at the
       held codes.
     - loop bench ten transistor cycles at tt, ss_hot and ff_cold (rows short_run_count and
       short_run_correction)
   * - RV6
     - A medium stage pinned with the coarse code at an end parked with cal_fail without running
       the fine stage, losing about 1.5 % of range at each end.
     - serious
     - Fixed. It hands over to the fine stage, and cal_fail is set only when the fine stage is
       pinned too.
     - logic bench cases band_zero_ends and out_of_reach
   * - RV7
     - With a gap between two coarse bands that the medium stage cannot bridge, the coarse code
       alternated between them for ever, with neither lock nor cal_fail.
     - serious
     - Fixed. A re-step that reverses the one before sets cal_fail and parks, and re-steps are
       counted in the search bound and read back at 0xB.
     - logic bench case band_gap
   * - RV8
     - A ratio written with hold set stopped the DCO until hold was cleared, and hold set during a
       search could freeze it with the ring stopped.
     - serious
     - Fixed. A restart or ratio change while hold is set is refused with reg_error, and hold acts
       in tracking only.
     - logic bench cases hold_with_ratio_write and hold_in_search
   * - RV9
     - Yosys's default Verilog front end, which the stock flow uses, rejected the RTL (return in a
       function).
     - serious
     - Fixed. The RTL is plain SystemVerilog that both front ends read.
     - make lint (Yosys through read_verilog -sv and through read_slang, Verilator)
   * - RV10
     - The arbiter was a mutual-exclusion pair, where the specification names a sense-amplifier
       arbiter.
     - serious
     - Fixed. A regenerative sense-amplifier latch, whose offset and window per corner feed the
       model.
     - arbiter bench at tt, ss_hot and ff_cold and with seeds 1 to 8 (worst seed offset -3.14 ps
       at ss_hot)
   * - RV11
     - The roll shifted by one register value while the medium step varies by about 2.5 fine steps
       between codes, so a roll at ss_hot gave about 264 ps of excursion and tripped loss of lock.
     - serious
     - Fixed by the roll ramp, which moves the mean frequency by the medium step gradually over
       256 cycles. A faster ramp of supply or temperature is open (CR3).
     - model bench ramp across a roll at each corner (peak phase error 3.9, 5.3 and 2.0 ps, no loss
       of lock)
   * - RV12
     - The untrimmed static phase error had no mismatch in it, although the PFD, arbiter and
       replica offsets are its main source.
     - serious
     - Fixed. A short PFD and arbiter offset run for each of seeds 1 to 8 with fixed-seed mismatch
       picks the worst seed, and the settling run runs at that seed. The offset run resolves about
       1.5 ps.
     - loop bench at tt, ss_hot and ff_cold (row static_phase_error)
   * - RV13
     - The README gave the static phase error of one run as 0.1085 ps and 1.10 ps, from a table
       filled by hand.
     - minor
     - Fixed. The results table is generated from the run's values, one figure per row.
     - results table generator and its unit tests, run by make test
   * - RV14
     - A tracking loop that never locks raised nothing, since loss of lock needs lock.
     - minor
     - Fixed. A lock time-out of 768 cycles in tracking sets lol and restarts the search.
     - logic bench case never_locks
   * - RV15
     - The gear overshoots 17 to 19 ps at ss_hot with the measured steps, and the smoke bench used
       tt steps.
     - minor
     - Fixed. The logic bench runs at each corner's measured steps. The overshoot (22.0 ps at
       ss_hot after the entry slew) is printed but not gated.
     - logic bench case gear_at_each_corner (10.8, 22.0 and 4.7 ps at tt, ss_hot and ff_cold)
   * - RV16
     - The fine bank loads a3 only and the medium bank stage 2 only, which could raise the DC part
       of the ISF.
     - minor
     - No split. The flicker contributions through a3 and b3 differ by 1.1 % at most.
     - DCO phase-noise estimate by source at tt, ss_hot and ff_cold
   * - RV17
     - The CI script only checked that iverilog, verilator, yosys and g++ exist, and printed the
       pending list only after a pass.
     - minor
     - Fixed. CI installs what is missing from Debian and prints the pending list and its CPU and
       wall time on every exit.
     - CI script (a run on a fresh machine is not recorded)
   * - RV18
     - Tests picked the worst last in both orders, tested one sign of the start error and missed a
       missing-file case.
     - minor
     - Fixed. Worst first in one order and last in the other, both signs, a missing file.
     - unit tests of the measurements, the DCO measurements, the ngspice runner and the tables
   * - RV19
     - The README's two commands did not install the Python packages, gave no time per command,
       make overwrote a committed plot, and make plots read a file that no run wrote.
     - minor
     - Fixed. make setup installs the packages, each command lists its CPU time, and only
       make plots writes the committed plots.
     - the README's command table
   * - RV20
     - In a hold the run of equal decisions kept counting, so loss of lock tripped after release,
       and after a long hold nothing restarted the loop, which the normal gains took over 3 us to
       pull in.
     - serious
     - Fixed. Hold freezes the loss-of-lock count, and the release slews at 8 fine steps, runs the
       gear and restarts the lock detector. Relock takes 33 to 122 cycles without drift.
     - logic bench case holds_while_locked (holds of 20 to 900 cycles at each corner), drift
       during the hold is open (CR1)

In the settling run of the loop bench only the DCO and the divider are behavioural, each fitted
at the corner. The DCO stand-in carries the period of each fine code within 4 of the lock code,
the coarse and medium weights, the restart delay and the gate load of each input. The divider
stand-in honours ratio[4:0] with the measured latency. The drivers are transistors. The duty
generator and buffer are left out, and the DCO is fitted with their load.

Review of the changes to the logic
----------------------------------

The repaired search, hold, roll and tracking entry were reviewed by a reader with no part in
them, with cases run in Icarus against the model. The stage limits, the search bound, relock after
a hold without drift (32 to 519 cycles), the arbiter at ss_hot and ff_cold and the reset held.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - CR1
     - At ff_cold, N = 14, a hold of 800 cycles during which the DCO period drifts by 0.25 ps ends
       in the lock time-out, because the release slew holds the integral. The full search that
       follows stops the ring.
     - serious
     - Fixed. After a hold the integral runs on gear ki during the slew, which ends at a reversal
       with at least 4 reversals in 31 cycles, and the lock time-out counts from there.
     - logic bench holds_while_locked, ff_cold, N = 14, 0.25 ps drift over holds of 700, 950 and
       1,200 cycles (relock in 473 to 594 cycles, ring running)
   * - CR2
     - After a 2 % frequency step (tt, N = 16, +5 ps) lock stays asserted through 15 cycle slips,
       888 cycles with the phase over 1 ns, and lol follows 1,269 cycles later, because each slip
       breaks the run of equal decisions.
     - serious
     - Fixed in part. While locked, 112 or more of the last 128 decisions in one direction set lol
       (96 to 102 cycles after a ±2 % step). Lock still stands about 13 cycles with the phase over
       1 ns, which this rule cannot catch (logic_lol_phase_1ns in signoff/pending).
     - logic bench lock_loss_and_relock (lol within 136 cycles passes; no cycle with lock and the
       phase over 1 ns is a listed miss at each corner and sign); smoke case jump
   * - CR3
     - A supply or temperature ramp of 0.024 to 0.031 fine steps a cycle at ss_hot, N = 14, trips
       loss of lock during a roll, because the integral takes the shift only at the roll's end.
     - minor
     - Open (logic_ramp_roll in signoff/pending). With the share rule of CR2 the model now loses
       lock at ramps of 0.015 to 0.02 fine steps a cycle.
     - not yet covered (ramp across a roll at each corner and ratio up to 0.03 fine steps a cycle)
   * - CR4
     - A control word with restart and hold set together is accepted while hold is clear, and
       stops the ring with hold set.
     - minor
     - Fixed. A restart is refused when hold is stored or set in the same word.
     - smoke case with hold and restart in one word; logic bench hold_with_ratio_write
   * - CR5
     - The status bit of a roll in progress stays set through the search that follows a restart or
       a loss of lock during a roll.
     - minor
     - Fixed. The bit clears on a restart, on loss of lock and in the stop state.
     - smoke case restart in roll; logic bench restart_in_roll
   * - CR6
     - The model's search bound and the logic bench's bound come from the port's constants and from
       observed runs, so neither can fail on its own.
     - minor
     - Fixed. The model's bound uses the fixed figures 448 + 399 Rc + 300 Rm, and every search of
       the logic bench compares Rc and Rm with the 0xB readback and each re-step with a stage at
       its range end.
     - tests/test_model_loop.py (bound unchanged when the port's limits change); logic bench
       search cases
   * - CR7
     - The logic bench passes with CR1 and CR2 present.
     - minor
     - Fixed. The checks of CR1 and CR2 are in the logic bench.
     - logic bench holds_while_locked and lock_loss_and_relock

Review of the duty calibration in the logic
-------------------------------------------

The calibration sequencer, its divider and the remap on duty and ratio writes were reviewed by a
reader with no part in them, with about 4,000 short Icarus runs against the port and the exact
arithmetic of model/duty_ring.py, on ring periods from the duty_pulse bench's stored ring runs
(schematic) with the copy ring taken equal to the line at code (0, 0). Writes of the setting or
the ratio at every cycle of the sequence, writes during a remap, hold, a reset every seventh cycle
and the register refusals held, and the RTL matched the port in 800 cases. No ngspice run was made
for this review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - DC1
     - At ff_cold, 70 % and N = 14, the target needs 16 coarse steps on the logic's fit, while the
       fine code could finish it at coarse 15 (code 15, 27 gives 200.1 ps). The logic sets
       duty_fail and leaves code (15, 31), 9 ps long on the measured line.
     - serious
     - Fixed. The coarse code is capped at 15 and the fine code finishes the target there, in the
       RTL, the port and the exact arithmetic of model/duty_ring.py; duty_fail only past (15, 31).
     - tests/test_duty_ring.py (the case above gives (15, 20) without duty_fail); logic bench
       duty_top_code, from reset and by a remap
   * - DC2
     - The fine step is taken at coarse 0 only, while on the measured line it grows by about 2.5 %
       a coarse code. At tt, 50 % and N = 16, the code (5, 19) is 2.7 ps long, and 22 of the 75
       settings, ratios and corners miss 1.75 ps.
     - serious
     - Fixed. A fifth window measures the line at (15, 31), and the fine span is interpolated
       linearly over the coarse code between the spans at coarse 0 and 15. On ring cases with 2.5 %
       growth a coarse code the worst pulse error is 0.83 ps at tt, 0.71 ps at ss_hot and 0.69 ps at
       ff_cold (tests/test_duty_ring.py, exact arithmetic). The duty line was redesigned so that its
       fine cells sit on nodes that every code passes.
     - tests/test_duty_ring.py (every setting and ratio on three growing lines); logic bench
       duty_calibration; duty bench at every corner
   * - DC3
     - The rings run 197 to 950 ps where the plan assumed 67 to 200 ps, so a 256-cycle window
       counts only 1,077 to 5,206 and one count moves a used code by up to 0.54 ps at ss_hot,
       against 0.1 ps in the budget.
     - minor
     - Re-budgeted, and open again as RL1. One count moves a period by about T^2 / (W Tref). With
       ten windows of 204 cycles, each window's division overlapping the next window, the
       sequence takes 2,206 cycles (8.82 us). The duty bench calibrates from the counts that the
       logic reads, so its error figures include the counter's share.
     - duty bench at every corner (err50_pct, err_all_pct)
   * - DC4
     - `make loop-full` runs the duty generator with the logic's duty_cal and count_en, so its
       ring runs and the DCO's one-shot is gated off for the whole 128-cycle run, and the run's
       power is the ring's.
     - minor
     - Open (loop_full_duty_cal in signoff/pending). Tie both driver inputs low in the loop decks.
       The CI's loop bench leaves the duty generator out and is not affected.
     - not yet covered (test of the deck text)
   * - DC5
     - The datasheet listed the duty code register as writable.
     - minor
     - Fixed. The register is read-only and reads the calibrated code, and a write sets reg_error.
     - smoke bench check "write: duty code register refused"
   * - DC6
     - Calibration takes 1,289 cycles against the plan's 900, and about 1,585 with the fifth window
       of DC2.
     - minor
     - None needed for the limit of 10 us. With ten windows of 204 cycles the sequence takes
       2,206 cycles (8.82 us) in the logic bench, which the datasheet gives.
     - logic bench duty_calibration (time from reset to duty_done); model bench duty_cal_time_us

Review of the loop at every corner
----------------------------------

The design with the loop at every corner, the model and the logic's duty calibration was read
again as a designer would, and the plan was changed to answer it. The findings (CV1 to CV18) and
those on the changed plan (PC1 to PC6) are listed in the design review of the plan, each with its
failing case. Their state in the design is below. An open entry stands in signoff/pending under
the key given.

.. list-table::
   :header-rows: 1
   :widths: 8 40 8 44

   * - Id
     - Fault
     - Severity
     - State, and the test or run that covers it
   * - CV1
     - CI failed by chance when a run started while another rewrote .spiceinit in a shared folder.
     - serious
     - Fixed. The file is written once a folder and replaced by a rename. tests/test_spice_runner.py
       starts eight decks at once in one folder, three times, and each must find the models.
   * - CV2
     - No device carries junction terms.
     - serious
     - Fixed. Every device of spice/ and the benches carries the per-fin terms (tests/test_junctions.py).
       With them the DCO missed 4.5 GHz at tt and ss_hot; its bands were re-centred (dco bench) and
       the replica's loads enlarged.
   * - CV3
     - The loop gain follows the fine step, 0.057 to 0.169 ps over the corners.
     - serious
     - Open (loop_bandwidth). Jitter is met at kp 0.1875, where the bandwidth at ss_hot misses, and
       missed at the settings that bring the bandwidth under 25 MHz.
   * - CV4
     - The jitter estimate has not converged (7 kicks a node, one record a tone).
     - serious
     - Fixed in part: fourteen kicks a ring node in two transients, and the row on four noisy model
       runs a ratio, each printing its change from half of them (model bench). The other blocks'
       noise is not added (review_jitter_estimate).
   * - CV5
     - The model's agreement rows take the DCO period from the run they are compared with.
     - serious
     - Open (review_model_agreement).
   * - CV6
     - Lock, held cycles and static phase error are taken in the gear.
     - serious
     - Open (review_default_gains).
   * - CV7
     - search_arithmetic cannot fail.
     - serious
     - Open (review_search_arithmetic).
   * - CV8
     - Lock stays set for 67 to 73 cycles after a 2 % step.
     - serious
     - Open (logic_lol_phase_1ns).
   * - CV9
     - Lock is asserted while the load sees the calibration ring.
     - serious
     - Open (review_clock_ok).
   * - CV10
     - The duty line's delay depends on the spacing of its edges, and its fine steps are not binary.
     - serious
     - Fixed. The coarse cells are NAND gates in forward-and-return chains with no added capacitor,
       the fine cells sit each on a node of its own that every code passes, the copy is the line's
       head, first chain cells and tail at code 0 with its switches held off, and set and reset
       reach the latch node through a series pair and one device. At one code the pulse agrees
       within 0.12 ps over 3.5, 4.0 and 4.5 GHz at tt and ff_cold and within 0.33 ps at ss_hot
       (design runs without mismatch). Duty bench at every corner; the fifth window (15, 31) is in
       the logic (DC2).
   * - CV11
     - The logic bench runs on stale parameter sets with no record of the netlists that made them.
     - serious
     - Open (review_parameter_hashes, duty_ring_placeholder).
   * - CV12
     - pytest.approx passes a factor of 2 on values in SI units.
     - serious
     - Open (review_approx_tolerance). The duty bench's tests compare in ps and percent.
   * - CV13
     - The power row would pass a negative figure.
     - minor
     - Open (review_power_sign).
   * - CV14
     - The first-order sigma-delta leaves 0.88 ps at ss_hot and N = 18.
     - minor
     - Open (review_sigma_delta).
   * - CV15
     - Hold freezes the sigma-delta on one fine code.
     - minor
     - Open (review_hold_sigma_delta).
   * - CV16
     - The duty generator, divider, PFD and release flop were never run at the crossings.
     - minor
     - Open (duty_crossings, review_crossings).
   * - CV17
     - The results table names no run for each figure, and short_run_count is judged on a mean.
     - minor
     - Open (review_results_runs).
   * - CV18
     - The top of the DCO's range at ss_hot keeps 8.4 % of margin.
     - minor
     - Fixed. With the junction terms the top at ss_hot is 5.08 GHz (CI run of commit 22e2ca2), and
       4.56 GHz with every wire load doubled (make wires on commit cd49c9d).
   * - PC1
     - A gain table by coarse code alone leaves kp 17 to 20 % high at ss_hot.
     - serious
     - Open (loop_bandwidth).
   * - PC2
     - No run of equal decisions tells a real loss of lock.
     - serious
     - Open (review_lock_window).
   * - PC3
     - A frequency step of several fine steps compares only the period table's error.
     - serious
     - Open (review_model_agreement).
   * - PC4
     - The DCO's scale came from the unconverged estimate, and the release flop was not scaled.
     - serious
     - Open (review_jitter_estimate).
   * - PC5
     - Step runs after the gear would add about 75 CPU-minutes.
     - serious
     - Open (review_default_gains).
   * - PC6
     - A hold set during a roll freezes the medium code mid-dither.
     - minor
     - Open (review_hold_sigma_delta).
   * - JR1
     - Jitter at tt rose from 2.74 to 5.63 ps on one noisy transfer record, and the fine steps lost
       their binary ratio.
     - serious
     - Fixed in part: like rc on the fine switches, four noisy records a ratio (model bench). The
       bandwidth and fine-step history at ss_hot stay open.

Review of the duty generator and its bench
------------------------------------------

The redesigned duty generator, its counter, the duty bench and the five-window calibration were
reviewed by a reader with no part in them, by reading the committed netlists and code, by one
ngspice ring run at tt (coarse 0 to 5, 8 and 15, no mismatch) and by recomputing every case of the
run of `make duty-full CORNER=ss_hot` (seeds 1 to 8, `--residue all`, on the committed netlist) from
its waveform files. No run of seeds 1 to 8 at tt or ff_cold was made. That ss_hot run gives
err50_pct 1.57 % (seed 8, 50 %, 4.5 GHz) and err_all_pct 2.33 % (seed 1, 30 %, 4.5 GHz). The line
covers 66.7 to 200 ps at every corner, one output pulse came per DCO cycle in all 120 cases, and
the counter's largest count is 4,873.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - DG1
     - The logic's fit of the line from (0, 0), (15, 0), (0, 31) and (15, 31) misses the line's
       shape. At ss_hot, seed 1, the ring difference lies -0.83 to +3.63 ps off the fit, in a
       pattern that repeats every four coarse codes, because the short chain's cells carry the low
       coarse pair in every group of four and their mismatch is not measured. With the +1.67 ps
       residue, 30 % at 4.5 GHz gives 32.33 %, against the 1.0 ps of the plan's budget for the fit.
     - serious
     - Fixed. Ring runs of every coarse code at fine 0 (ss_hot seeds 0 to 3, tt and ff_cold seed
       1) showed that the error lies in single cells: separate upper and lower steps from a sixth
       window at (3, 0) still left 3.8 ps. The logic measures each of the short chain's three steps
       and the long chain at codes 4, 8 and 15 (ten windows; the window at code 4 came later, see
       DT1); the counter's share is RL1.
     - duty bench (ring less the fit at every code used, printed); tests/test_duty_ring.py (a line
       with a planted error of the lower pair); logic bench ring cases from the ring runs
   * - DG2
     - Each seed leaves an offset between the pulse and the rings that no ring sees: averaged over
       a seed's 15 cases it runs from -3.6 ps (seed 6) to +3.2 ps (seed 1) at ss_hot, from the
       paths that only the normal mode uses (the mux inputs, the two one-shots, the reset's inverter
       and the latch's devices, the clock branch of the two selects).
     - serious
     - Fixed in part (review_duty_seed_offset). A sensitivity run of each device at ss_hot ranked
       the mux inputs, the copy's two output stages, the output inverter, the buffer, the selects'
       ring side and the one-shots' pull-ups first. The two selects now drive one node for the line
       and its copy, the copy has one output stage that feeds both the copy ring and the set, and
       the picks, merges, one-shot pull-ups and output inverter are wider. The per-seed residue at
       one code, about the residue without mismatch, falls from 3.0 to 1.0 ps rms at ss_hot (0.64 at
       tt, 0.43 at ff_cold, where the residue without mismatch is +0.44, -0.07 and -0.65 ps); each seed's
       mean over its 15 codes runs from -1.62 ps (seed 6) to +1.13 ps (seed 2), from the latch,
       the set mux, the one-shots, the output inverter and the buffer.
     - duty bench with `--residue all` (seed 1); scratch ring runs at each seed's codes
   * - DG3
     - One duty bench run costs 476 to 642 CPU-s and signoff runs it six times, so CI grows by about
       46 CPU-minutes net of the duty_pulse bench it replaces.
     - serious
     - Open (ci_cpu_budget).
     - .ci/run on a clean clone, CPU total printed
   * - DG4
     - CI judges seed 1 alone, which gives err50_pct 0.91 % at ss_hot where seeds 1 to 8 give
       1.57 %.
     - minor
     - Open (duty_seeds_in_ci). CI runs the tail sample beside seed 1 at tt and ss_hot (DT1).
       `make duty-full` on commit 4696ccf gives err50_pct 0.75, 1.42 and 0.50 % and err_all_pct
       1.12, 1.42 and 0.61 % at tt, ss_hot and ff_cold over seeds 1 to 8 and the tail sample.
     - `make duty-full` at three corners, recorded
   * - DG5
     - The bench calibrates from floor(window / period), while the counter adds one as soon as
       count_en rises (its own counter check reads +1 in 19 of 20 reads). With the chip's count the
       logic picks another code, one fine step away, in 0 to 3 of the 15 settings of a seed at
       ss_hot. The model's ring model makes the same assumption.
     - minor
     - Fixed. A window is taken as 1 + floor((W - t0) / T), t0 the ring's start measured on the
       same run, in the bench's calibration, the ring model and the counter check, which wants that
       count exactly (one either side only for a window that ends within 2 % of a period of a counted
       edge) and reads bit 0 as q rises after its first fall.
     - duty bench counter check (count_formula_error); tests/test_duty_bench.py (a swapped edge, a
       double count and an off-by-one fail)
   * - DG6
     - At ss_hot the fine span is about 2.5 coarse steps, so the fine step is 2.06 ps against the
       0.75 ps of the budget, and no fine code above 13 was used in 120 cases.
     - minor
     - Open (review_duty_fine_span). Scale the fine capacitors to about 0.8, keeping 1.2 coarse
       steps at ff_cold.
     - duty bench ring windows at three corners
   * - DG7
     - The gap row looks at 70 % and 4.5 GHz only, while 30 % at 4.5 GHz leaves the smaller gap
       between set and reset (16.7 ps for seed 6 at ss_hot).
     - minor
     - Fixed. The row duty_pulse_gap takes the least gap over every setting and frequency.
     - duty bench (pulse_gap_min_ps); tests/test_duty_bench.py
   * - DG8
     - duty_done rises in the cycle in which the new code is driven, after calibration and on every
       remap, so the first pulse after the code step, which may be cut or merged, reaches the load
       after duty_done.
     - minor
     - Fixed. duty_done or duty_fail rises one reference cycle after the code, falls with the write
       that asks for a remap and waits while a remap is pending.
     - logic bench checks that the code is steady a cycle before the flag, from reset, after every
       remap and on every failure

Review of the nine-window duty calibration
------------------------------------------

The calibration that replaced the four-code fit (DG1), its count formula (DG5) and its flag timing
(DG8) were reviewed by a reader with no part in them, by reading the diffs of the RTL's duty
sequencer, the port, the ring model, the duty bench's calibration and counter check and their
tests, by running the unit tests, the lint and the logic bench, by a harness of scripted counts on
the RTL, by two planted copies of the RTL, by quantization studies on stored ring runs, and by one
ngspice ring run at ss_hot at fine 31. The pulse part of the duty bench and the netlist were not
read. The windows were then 160 cycles long.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - RL1
     - With 160-cycle windows the counts alone leave up to 1.28 ps of fit error at ss_hot (0.64 ps
       at tt, 0.36 ps at ff_cold) over 1,000 random window phases, against 1.0 ps for the fit and
       0.1 ps for the counter in the plan's budget; one count at (15, 31) moves that period by
       1.19 ps.
     - serious
     - Fixed in part (review_duty_count_resolution). Each window's division now runs while the next
       window settles and counts, and the windows are 204 cycles (2,206 cycles from reset to
       duty_done with ten windows). The study with the period of RL2 gives 0.85 to 0.98 ps
       at ss_hot (sample maximum), still over the counter's 0.1 ps.
     - logic bench duty_done_cycles_max; duty bench at every corner
   * - RL2
     - The period taken as W / n reads every ring short by about T^2 / 2W, because the count
       averages W / T + 1/2 - t0 / T; the code comes out long by +0.32 to +0.37 ps at codes 12 to
       15 at ss_hot.
     - minor
     - Fixed. P = floor(2 W 2^18 / (2 n - 1)) in the RTL, the port and the ring model; the mean
       bias falls to 0.03 ps or less.
     - tests/test_duty_ring.py (known answer, and the bias over a spread of periods)
   * - RL3
     - On a failed window the code changed in the cycle in which duty_fail rose, the case that DG8
       forbids.
     - minor
     - Fixed. Measurement and line failures pass through the flag state too.
     - logic bench flag check on every duty_unreachable case
   * - RL4
     - The reason "short" drove code (0, 0), which gives no pulse at the load.
     - minor
     - Fixed. The code in force is kept and duty_fail is raised.
     - logic bench "intercept too long: code never (0, 0) out of calibration"
   * - RL5
     - No tie, no step at the bound of 2^22, no zero step and no capped rest reached the RTL: a
       planted `<` for `<=` in the coarse choice passed every duty case.
     - minor
     - Fixed. 33 labelled count sets (tests/cases/duty_count_sets.json, from
       tools/duty_count_sets.py) drive the port and a logic bench case; nine planted copies of the
       RTL, run once outside CI, each failed a check.
     - logic bench duty_scripted_counts; tests/test_duty_ring.py
   * - RL6
     - A long step longer than the short chain's three steps and the fine span leaves targets that
       take fine 31 below coarse 15 with duty_done.
     - minor
     - Fixed. A fine code past 31 at any coarse code fails, with the reason "gap" below coarse 15.
     - logic bench duty_long_step_gap; tests/test_duty_ring.py
   * - RL7
     - The logic bench's ring cases were placeholder fits, with copy rings of 75 to 130 ps against
       217 to 419 ps and no start delay.
     - minor
     - Fixed. tests/cases/duty_ring_*.json are written by tools/duty_ring_cases.py from nominal ring
       runs at each corner and carry the hashes of the netlists that made them.
     - logic bench duty cases
   * - RL8
     - The port's docstring and DC3 described the old timing.
     - minor
     - Fixed.
     - reading

Review of the duty generator's shared selects and copy stage
------------------------------------------------------------

The change against DG2 (both selects on one node for the line and its copy, one output stage a line
with the copy's feeding both the set and the copy ring, wider picks, merges and one-shot pull-ups,
the output inverter at 6 and 7 fins) was reviewed by a reader with no part in it, by reading the
netlist, the buffer, the bench and the DCO decks' load model, by reading the seed runs of the
change, and by runs without mismatch at tt, at tt and ff_cold with doubled wires, and at tt with
single wires doubled (about 1,520 CPU-s). No run with mismatch was made in the review. Both lines
start from one edge within 0.0003 ps, the copy ring moves by 0.035 ps or less with the line's code,
and every case run gave one pulse a cycle, a positive gap and a low time over 55.6 ps. RC8 was found
by the CI run of the change, not by the review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - RC1
     - DG2 is fixed in part: seed 6 at (4, 3), 4.5 GHz, ss_hot gives a pulse 1.59 ps shorter than its
       ring difference (-1.42 ps at tt, -1.54 ps at ff_cold), from the set mux's pick, the
       one-shots, the latch, the output inverter and the buffer's 2-fin first stage (0.77 ps a
       sigma), which the change left.
     - serious
     - Fixed in part (review_duty_seed_offset). The buffer's first stage, the latch, the unshared
       picks and the one-shots were widened (DT1).
     - `make duty-full` at three corners
   * - RC2
     - The reset inverter's comment said that doubling its own wire moves the reset edge by about
       0.2 ps; the run gives 0.9 ps at tt, all of it residue.
     - minor
     - Fixed. The comment gives the inverter's load and its share of the pulse a sigma, and no wire
       figure.
     - reading
   * - RC3
     - No device line of spice/buffer.sp carries junction terms (about 7.8 fF of drain sidewall at
       its output), its comments still name the latch's old 2-fin inverter, and the buffer check
       drives it from a 2-fin inverter.
     - serious
     - Fixed. The buffer carries the terms, stage 2's pmos is 30 fins, and the buffer check drives
       it from the duty generator's output inverter.
     - buffer check at three corners, then the duty bench
   * - RC4
     - The ring cases carried the hash of a netlist whose comments were then edited.
     - minor
     - Fixed. The cases were written again from the committed netlist.
     - tests/cases/duty_ring_*.json against spice/duty.sp (no test compares them yet, CV11)
   * - RC5
     - The per-seed residues were given as spreads about the residue without mismatch, without
       saying so.
     - minor
     - Fixed (DG2's row says so and gives the residue without mismatch).
     - reading
   * - RC6
     - The output inverter's balance rests on one code a corner: tt -0.07, ss_hot +0.44, ff_cold
       -0.65 ps, 0.05 ps inside the comment's 0.7 ps.
     - minor
     - Fixed. The comment gives the inverter's loads and its share of the pulse a sigma, and no
       claim of agreement.
     - duty bench residue at every code used (seed 1)
   * - RC7
     - The 4-fin nmos of each pick carry no reason for their size beyond placement, and add 8 fins
       of gate load to each mux input.
     - minor
     - Open (review_duty_pick_sizes).
     - pulse run at 70 % and 4.5 GHz, ss_hot, doubled wires
   * - RC8
     - With doubled wires at tt and ss_hot (CI run of commit be1fac5), count_en fell 10.7 ps after
       q rose in the copy ring's window; the selects' ring side, gated by count_en, cut the edge to
       a runt, the latch stayed set, and the next window counted one less than the calibration's
       formula, so the duty bench stopped on its counter check.
     - serious
     - Open (duty_ring_stop). Keeping the selects' ring side open through calibration passed the
       duty bench at tt and ss_hot at both wire loads, but in the model bench's ring run at ss_hot
       the set fired once more after every fall of count_en and left two edges in the ring at
       (15, 0), so it was taken back. The stop must leave the latch reset and the line empty.
     - duty bench counter check at every corner, wirescale 1 and 2; the model bench's ring run

Review of the ten-window duty calibration
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - DT1
     - A tail mismatch sample gave err50_pct 2.76 % at ss_hot: -2 ps of residue, and an
       unmeasured first long step.
     - serious
     - Fixed: a tenth window at (4, 0); buffer, latch, picks and one-shots widened.
     - duty bench, tail sample, tt and ss_hot
   * - DT2
     - The datasheet named CI's duty figures worst seed, met jitter at ss_hot on 7 kicks
       (6.09 ps with 40), and left unsaid that the code holds over supply and temperature.
     - minor
     - Fixed in the documents.
     - none
