MEDAL datasheet
===============

MEDAL is an integer-N all-digital PLL for the sampling clock of an ADC. It multiplies a 250 MHz
reference by 14 to 18, covers 3.5 to 4.5 GHz, and sets the duty cycle at the 25 fF load from 30 to
70 % in steps of 10 %. It is built on ASAP7 low-threshold FinFETs at 0.7 V ±5 % from -40 to
105 °C. MEDAL is a pre-layout design on predictive models: every figure here is either
schematic (ngspice on the hand-written netlists with estimated wire loads) or model, and each
names the run that made it. No layout exists, so no figure is extracted, and the area is an
estimate from the netlists.

Operation
---------

Acquisition
~~~~~~~~~~~

After reset, a restart with preset = 0 or a change of ratio, the logic searches the DCO's coarse,
medium and fine codes in turn, driven by the arbiter's lead decision. During the search the
reference reaches the PFD through a replica of the release path. Every update stops the ring,
clears the divider and the PFD and releases the ring again, and takes 7, 11 and 15 reference
cycles in the coarse, medium and fine stages. Each stage starts at a step of a quarter of its
range and halves the step at every reversal. The coarse and medium stages end at a reversal at
step 1 or after 7 and 9 updates. The fine stage ends after six reversals at step 1 or after 20
updates, and loads the mean of the extreme codes visited at step 1.

A stage that is pushed against an end for the second time is pinned. A pinned coarse stage hands
over to the medium stage. A pinned medium or fine stage steps the code above it one code toward the
push and runs again (a re-step), and a fine stage pinned with the medium code at its end steps the
coarse code. A medium stage pinned with the coarse code at its end hands over to the fine stage.
The re-steps are counted at 0xB. cal_fail is set and the loop is parked with the ring running when
a re-step reverses the one before it, or when the fine stage is pinned with the medium and coarse
codes at their ends. The search reaches tracking or the parked state within 448 + 399 Rc + 300 Rm
reference cycles of its start, where Rc and Rm are the coarse and medium re-steps, or 3 cycles more
when counted from the release of rst_n.

Tracking and lock
~~~~~~~~~~~~~~~~~

Tracking restarts the ring with the replica off, so the whole release offset appears as a phase
error. The loop first slews on a proportional step of 4 fine steps with the integral held, until
the first reversal. A tracking gear (kp = 2 fine steps, ki = kp/32) then runs for 96 cycles,
followed by the normal gains kp = 0.1875 and ki = kp/8 fine steps. The PI output drives the fine
code through a first-order sigma-delta on its 8 fraction bits. Lock is asserted when the integral
has stayed within ±2 fine steps for 32 cycles with at least four reversals in the last 32
decisions.

When the integral reaches fine code 52 or 11, one medium step is rolled into the fine code. The
medium code is dithered toward its neighbour with a duty that ramps over 256 cycles, the fine code
steps back by the medium-to-fine ratio (0x9) in every dithered cycle, and the integral runs on the
gear's ki during the ramp. At the end the medium code moves and the integral is shifted by the
ratio. The integral thus takes up the difference between the measured medium step and the ratio as
it appears, and the mean frequency does not jump. Status bit 7 is set while a roll is in progress.

Loss of lock
~~~~~~~~~~~~

While lock is asserted, loss of lock (lol) is flagged after 128 equal decisions, when 112 or
more of the last 128 decisions go one way, or when the fine code reaches 2 or 61, nine codes
beyond the roll thresholds. The window of 128 decisions restarts at the entry to tracking, at the
release of hold and when lock is first asserted. After a ±2 % frequency step lol follows within
96 to 102 cycles in the logic bench. A loop that has not locked within 768
cycles of tracking flags lol in the same way (lock time-out). Either case starts a new search,
which stops the ring.

Hold
~~~~

With hold set, tracking freezes every code and counter, including the run of equal decisions.
Hold acts in tracking only, and a restart or a change of ratio is refused while hold is set or
when the same control word sets it. On release the loop slews on a proportional step of 8 fine
steps with the integral on the gear's ki, until a reversal that has at least 4 reversals within
31 cycles. It then runs the gear again and restarts the lock detector, and the lock time-out
counts from the end of the slew. In the logic bench, relock after holds of 20 to 900 cycles
without drift took 33 to 42 cycles, and after holds of 700 to 1,200 cycles with a 0.25 ps drift
of the DCO period at ff_cold, N = 14, 473 to 594 cycles, with the ring running throughout.

Duty calibration
~~~~~~~~~~~~~~~~

Duty calibration starts with the search, on the third rising edge after the release of rst_n,
and runs beside it without touching the DCO. With duty_cal high the DCO's one-shot is gated off
and the duty generator's line closes into a ring, which the 14-bit ripple counter counts while
count_en is high. Ten windows of 204 reference cycles measure the ring through the copy of the
line (duty_copy high, period T_B) and through the line (period T_A) at coarse codes 0, 1, 2, 3, 4,
8 and 15 with fine code 0, and at (0, 31) and (15, 31). Each window waits 4 cycles with the ring
stopped, counts for 204 and reads the counter 2 cycles after count_en falls; each window's
division runs while the next window settles and counts. The counter is never
cleared, so a window is the difference of two reads modulo 2^14, and a window of 0 or 16,383
counts fails. The counter's clock rises once as count_en rises, while the latch rests, and then
once a ring period, so a window of W holds 1 + floor((W - t0) / T) counts, t0 being the ring's
start after count_en.

Each count n gives the period floor(2 x 204 x 2^18 / (2 n - 1)) in units of Tref / 2^18
(0.0153 ps), the count less the half count by which the counter's first count leads the ring. The pulse
of a code is taken as T_A(code) - T_B. The pulse wanted is d x Tref / N for the setting d and the
ratio N, and the target y is that pulse plus T_B less T_A(0, 0). The coarse code is 4 h + l: the
lower pair turns the short chain, one cell a step, and the upper pair the long chain, four cells a
step. The line's mismatch lies in its single cells, so every step of both chains is measured, the
short chain at codes 1, 2 and 3 and the long chain at codes 4, 8 and 15 (less code 3). h is the
largest upper step whose delay does not pass y, then l the largest lower step that does not pass
the rest, both by comparison. The fine code is the rest over the fine span
at that coarse code, interpolated linearly between the spans measured at coarse 0 and coarse 15,
and rounded. A target past the line at (15, 0) is finished at coarse 15 by the fine code. One
restoring divider, a quotient bit a cycle, makes the divisions. duty_done is set one reference
cycle after the code, 2,206 reference cycles (8.82 us) after the release of rst_n at every ratio
and corner parameter set of the logic bench (RTL), and 2,281 cycles after it when a write lands
during the arithmetic. duty_fail is set one cycle after the code in three cases. When a window fails,
or a step of either chain or a fine span is not between 1 and 2^22 - 1 units, the code is left at
an end of the line. When the pulse is shorter than the line at (0, 0), the code in force is kept.
When the target needs more than the fine code at a coarse code (past (15, 31) by half a fine step,
or in a gap between a long step and the short chain with the fine span), the code goes to fine 31
at that coarse code. An accepted write of the duty setting or the ratio clears
both flags and maps the code again from the stored periods in 71 cycles, without a new window, also while hold
is set, and the DCO is not stopped for it.

The periods are measured once, after the release of rst_n, and the code does not follow supply or
temperature. A change of either after calibration can take the duty well outside the
specification's ±2 %: on the estimate below, a calibration at tt (0.7 V, 25 °C) run at 0.665 V and
105 °C, or at 0.735 V and -40 °C, fails it. The pulse is a sum of gate delays, and gate delay
moves with supply and temperature alone. The DCO's fastest code, on the same devices, gives
10.8 GHz at ff, 0.735 V and -40 °C against 8.0 GHz at ff, 0.665 V and 105 °C, a third apart, and
6.2 GHz at ss, 0.665 V and -40 °C against 5.1 GHz at 105 °C, a fifth apart (schematic: the DCO
range in the figures table, and the crossings of the run of `make crossings` in the README). If tt
lies near the middle of that span, the pulse set there moves
by a tenth of itself or more at either end, which at the 50 % setting is 5 % of the period. This
is an estimate from the DCO: the duty generator has not been run at a supply or temperature other
than that of its calibration. Calibration runs again only after rst_n, which also restarts the
search.

Release timing
~~~~~~~~~~~~~~

The DCO's release is retimed onto the rising edge of the reference by a flip-flop beside the
DCO (block release), so that the release offset depends on this flip-flop, the ring start and the
divider only. The divider's first output after clear follows N + 1 DCO edges, which keeps the DCO
period out of the offset. The logic changes dco_run, div_clear and pfd_clear on the falling edge
of its clock and samples lead on the falling edge.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Ports (supplies vdd, vss last)
     - Devices
     - Function
   * - dco
     - coarse[3:0] medium[4:0] fine[5:0] run outp outn
     - 78
     - three pseudo-differential stages at l = 40 nm with cross-coupled latches, binary-weighted
       switched capacitors (coarse on all six nodes, medium on one stage, fine on one node),
       buffered outputs
   * - div23
     - in p modin out modout
     - 23
     - TSPC 2/3 cell
   * - divider
     - in ratio[4:0] clear fb
     - 118 with its four cells
     - ratios 8 to 31 by range extension, start latch for a first count of N + 1
   * - pfd
     - ref fb clear replica up dn
     - 70
     - tri-state PFD with a delayed reset and the replica path of the release
   * - arbiter
     - up dn lead
     - 32
     - regenerative sense-amplifier latch, precharged while both inputs are low, whose buffered
       outputs set a NOR latch that holds the decision through the precharge
   * - release
     - run_in ref run_out
     - 14
     - flip-flop that retimes dco_run onto the rising edge of ref
   * - duty
     - clk coarse[3:0] fine[4:0] cal copy count_en count_clk out
     - 453
     - matched one-shots set a latch on the edge through the line's copy at code 0 and reset it on
       the edge through the mapping line (a head of 13 stages carrying the five fine bits in nine cells, then
       two forward-and-return NAND chains of one cell a coarse code, the long one turned every
       fourth cell by coarse[3:2] and the short one by coarse[1:0]); the line and its copy start
       from one node, driven by both clock selects, and the copy's one output stage feeds both the
       set and the copy ring; with cal = 1 the clock is gated off and the line closes into a ring
       through the latch, through the copy with copy = 1
   * - duty_counter
     - count_clk count_en count[13:0]
     - 174
     - 14-bit ripple counter of static toggle cells, clocked by the ring while count_en is high
   * - buffer
     - in out
     - 8
     - four tapered inverters into the 25 fF sampling-switch load
   * - driver
     - in out
     - 4
     - inverter pair between every logic output and its circuit

Registers
---------

The register port has a 4-bit address and 16-bit data. Writes are taken on the rising edge with
we = 1, and rdata shows the register addressed at the previous rising edge. Gains are in fine
steps with 8 fraction bits.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Access
     - Fields
     - Reset
   * - 0x0
     - control
     - R/W
     - [4:0] ratio (14 to 18), [11:8] duty setting in tens of percent (3 to 7), [12] hold,
       [13] preset, [15] restart (reads 0)
     - 0x0510
   * - 0x1
     - status
     - R, write 1 to clear
     - [0] lock, [1] lol, [2] cal_fail, [3] duty_done, [4] duty_fail, [5] reg_error, [6] gear
       active, [7] roll in progress, [10:8] state (0 stop, 1 coarse, 2 medium, 3 fine,
       4 tracking, 5 parked)
     - 0
   * - 0x2
     - DCO code
     - R
     - [14:11] coarse, [10:6] medium, [5:0] fine
     - 
   * - 0x3
     - duty code
     - R
     - [8:5] coarse, [4:0] fine, as calibration maps it
     - 0x0110
   * - 0x4
     - kp
     - R/W
     - tracking proportional gain
     - 0x0030 (0.1875)
   * - 0x5
     - ki
     - R/W
     - tracking integral gain
     - 0x0006 (kp/8)
   * - 0x6
     - gear kp
     - R/W
     - proportional gain of the gear
     - 0x0200 (2)
   * - 0x7
     - gear ki
     - R/W
     - integral gain of the gear, also used during a roll
     - 0x0010 (kp/32)
   * - 0x8
     - gear length
     - R/W
     - [9:0] reference cycles
     - 96
   * - 0x9
     - medium-to-fine ratio
     - R/W
     - [5:0] fine steps in a medium step, used by the roll (22 to 23 measured near 4 GHz at tt, ss_hot and ff_cold, dco bench)
     - 20
   * - 0xA
     - preset code
     - R/W
     - same layout as 0x2. With preset = 1 a restart skips the search and tracks from this code,
       whose fine code must lie in 12 to 51 to avoid an immediate roll.
     - 0x4420
   * - 0xB
     - search re-steps
     - R
     - [11:8] coarse re-steps (up to 15), [5:0] medium re-steps (up to 63) of the last search
     - 0

A control write with a ratio outside 14 to 18 or a duty setting outside 3 to 7 is refused whole,
keeps the old values and sets reg_error. So is a restart or a change of ratio while hold is set,
and a write to 0x2, 0x3 or 0xB to 0xF. A restart with preset = 0, or any accepted change of ratio,
starts a full search.

Measured figures
----------------

The figures of every row of the specification at every corner stand in the README's results
table, which is generated from the CI run. The figures of the blocks and the model in the first
table below come from the same run.

.. figures table, generated by tools/figures_table.py: edit the tool, not the table

Generated by ``tools/figures_table.py`` from the bench logs of the run of .ci/run on a clean clone of commit 22e2ca2.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Bench, kind
   * - DCO range
     - 1.81 to 7.38 GHz
     - 1.08 to 5.08 GHz
     - 3.11 to 10.66 GHz
     - dco bench, schematic
   * - coarse, medium, fine step near 4 GHz
     - 341, 34.3, 1.68 MHz
     - 549, 55.1, 3.05 MHz
     - 204, 20.7, 0.94 MHz
     - dco bench, schematic
   * - DCO start delay at the code nearest 4 GHz
     - 50.4 ps
     - 58.1 ps
     - 44.6 ps
     - dco bench, schematic
   * - DCO power near 4 GHz
     - 0.25 mW
     - 0.16 mW
     - 0.41 mW
     - dco bench, schematic
   * - divider ratios 14 to 18 miscounted
     - 0
     - 0
     - 0
     - divider bench, schematic
   * - divider latency from the counted edge, worst
     - 121.6 ps
     - 175.0 ps
     - 85.3 ps
     - divider bench, schematic
   * - duty at 30 % and 4.5 GHz, 70 % and 4.5 GHz, 70 % and 3.5 GHz, calibrated, farthest of seed 1 and, at tt and ss_hot, the tail sample
     - 29.30, 69.67, 69.18 %
     - 30.52, 69.46, 68.84 %
     - 29.87, 69.52, 69.78 %
     - duty bench, schematic
   * - duty error at 50 %, and over 30 to 70 %, worst over frequency, seed 1 and, at tt and ss_hot, the tail sample
     - 0.61, 0.82 %
     - 1.22, 1.22 %
     - 0.28, 0.59 %
     - duty bench, schematic
   * - pulse less ring difference, seed 1, worse of the codes of 30 % at 4.5 GHz and 70 % at 3.5 GHz
     - 0.30 ps
     - 0.36 ps
     - 0.52 ps
     - duty bench, schematic
   * - low time at 70 % and 4.5 GHz
     - 66.6 ps
     - 67.6 ps
     - 67.7 ps
     - duty bench, schematic
   * - duty calibration, reset to duty_done, worst ratio
     - 8.82 us
     - 8.82 us
     - 8.82 us
     - model bench, model
   * - release offset of the blocks
     - 190.4 ps
     - 257.9 ps
     - 145.9 ps
     - model bench, schematic
   * - ring restart after a stop
     - 50.7 ps
     - 60.3 ps
     - 45.6 ps
     - model bench, schematic
   * - PFD reset pulse
     - 257 ps
     - 315 ps
     - 198 ps
     - model bench, schematic
   * - lock time, worst ratio
     - 1.768 us
     - 1.864 us
     - 1.804 us
     - model bench, model
   * - longest search, cycles under the search bound
     - 48
     - 22
     - 58
     - model bench, model
   * - bandwidth at 1 ps rms, default gains
     - 21.7 MHz
     - 40.6 MHz
     - 11.0 MHz
     - model bench, model
   * - bandwidth at ratios 14, 15, 16, 17 and 18
     - 15.4, 15.3, 15.3, 17.4, 21.7 MHz
     - 40.6, 22.1, 26.8, 36.9, 27.8 MHz
     - 9.3, 10.0, 10.1, 10.4, 11.0 MHz
     - model bench, model
   * - loop jitter, 10 kHz to 125 MHz, default gains (estimate)
     - 2.67 ps
     - 3.51 ps
     - 2.26 ps
     - model bench, model
   * - loop jitter at ratios 14, 15, 16, 17 and 18 (estimate)
     - 2.60, 2.67, 2.59, 2.49, 2.23 ps
     - 3.02, 3.51, 3.27, 3.14, 3.27 ps
     - 2.26, 2.10, 2.12, 2.02, 1.86 ps
     - model bench, model
   * - static phase error of the settling run
     - 2.35 ps
     - 1.62 ps
     - 1.51 ps
     - loop bench, schematic
   * - arbiter switch point in the loop, no mismatch
     - -1.82 ps
     - -2.93 ps
     - -1.02 ps
     - loop bench, schematic
   * - model against transistors, phase step and +250 ppm frequency step
     - 1.5 %, 1.7 %
     - 1.5 %, 0.8 %
     - 0.8 %, 1.6 %
     - loop bench, model and schematic

.. end of figures table

The figures of the second table were measured by running each bench by hand, one corner at a time
(``MEDAL_CORNER=<corner> python3 benches/<bench>.py``), on the blocks as committed with it.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Run, kind
   * - arbiter offset and window
     - -0.27 ps, under 0.035 ps
     - -0.34 ps, under 0.040 ps
     - -0.27 ps, under 0.040 ps
     - arbiter bench, schematic
   * - arbiter offset at the worst of seeds 1 to 8
     - -1.98 ps
     - -3.14 ps
     - -1.36 ps
     - arbiter bench with mismatch, schematic
   * - replica residual, nominal and over seeds 1 to 8
     - +12.1 ps, -10.7 to +17.8 ps
     - -12.5 ps, -17.7 to +16.5 ps
     - +11.8 ps, +9.3 to +16.3 ps
     - arbiter bench, schematic
   * - buffer duty distortion at 4.5 GHz
     - +1.69 ps
     - +2.17 ps
     - +1.29 ps
     - buffer check, schematic
   * - lock, worst case of the logic bench
     - 402 cycles
     - 381 cycles
     - 410 cycles
     - logic bench (RTL around the model)

Phase noise
-----------

The phase noise and jitter below are estimates from simulated sensitivities and device noise,
not a noise simulation, because ngspice has no periodic noise analysis and its devices are silent
in transient. The impulse sensitivity of every ring and stack node of the DCO is taken from charge
kicks of 0.5 fC in two transients of the transistor DCO at a code near 4.0 GHz, fourteen kicks on
each ring node fitted with six harmonics, less the ring's own departures from a strict period in a
run with the kick sources at zero charge, and the drain current noise
of every device on those nodes from .noise at frozen bias points across the cycle. The two are
combined by the ISF relations (Hajimiri and Lee, A General Theory of Phase Noise in Electrical
Oscillators) into the free-running phase noise and its white and flicker FM parts, which the
model draws as one period error per DCO cycle and the loop then high-passes.

Stage devices are those of the three ring stages, latch devices those of the cross-coupled
latches, and run gates those that stop the ring. Band switches, output buffers and code drivers
are not counted as sources.

.. phase-noise table, generated by tools/noise_table.py: edit the tool, not the table

Generated by ``tools/noise_table.py`` from the phase-noise estimate (make noise), run by hand once at each corner on commit cd49c9d (schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - code (coarse, medium, fine)
     - 11, 16, 32
     - 15, 16, 32
     - 4, 16, 32
   * - L(1 MHz), stage thermal
     - -87.8 dBc/Hz
     - -84.3 dBc/Hz
     - -91.0 dBc/Hz
   * - L(1 MHz), stage flicker
     - -88.4 dBc/Hz
     - -87.0 dBc/Hz
     - -89.6 dBc/Hz
   * - L(1 MHz), latch thermal
     - -90.9 dBc/Hz
     - -87.3 dBc/Hz
     - -94.2 dBc/Hz
   * - L(1 MHz), latch flicker
     - -106.0 dBc/Hz
     - -101.8 dBc/Hz
     - -108.5 dBc/Hz
   * - L(1 MHz), run gate thermal
     - -98.6 dBc/Hz
     - -98.0 dBc/Hz
     - -102.0 dBc/Hz
   * - L(1 MHz), run gate flicker
     - -104.9 dBc/Hz
     - -107.9 dBc/Hz
     - -104.9 dBc/Hz
   * - L(1 MHz), total
     - -83.9 dBc/Hz
     - -81.1 dBc/Hz
     - -86.2 dBc/Hz
   * - random period jitter of the free-running DCO, per cycle
     - 207 fs
     - 298 fs
     - 138 fs

.. end of phase-noise table

The loop jitter, the model bench's jitter_rms_ps at the default gains, is in the figures table
above. At each ratio it is the rms of four model runs of 25,000 cycles with the DCO's white and
flicker FM noise, each with a seed of its own, and the worst ratio is taken. The bench prints each
ratio's figure, the change from the first two records to all four, and the change of the noise
terms from the first kick transient alone to both. The divider, detector, duty generator and
buffer add no noise to the model (review_jitter_estimate).

.. figure:: plots/phase_noise_tt.png

   Phase noise of the free-running DCO at tt by source (estimate, make noise on commit cd49c9d)

Wire loads doubled
------------------

Nothing analog is drawn on ASAP7, so the loop's and the DCO's sensitivity to parasitics is shown
with every wire load doubled (wirescale 2), each block's local 0.15 fF and the 1 fF between blocks
alike. With doubled wires the DCO still covers the output range at every corner (4.56 GHz at the
top at ss_hot), and its medium and fine reach stay at 1.23 or more. The loop holds 35 cycles at tt
and ff_cold, with a static phase error of 1.67 and 1.93 ps against 8 ps. At ss_hot it sets lock at
cycle 33, but the run ends in the tracking gear with the phase at 15.3 ps, past the 15 ps that held
cycles count, so it holds none and gives no static phase error (loop_wires_doubled).
The DCO and loop figures at wirescale 2 come from the commands of `make wires`, run by hand once at
each corner, and the duty figures from the signoff run itself, which
runs the duty bench at wirescale 2 for the stretch row duty_50_wires_doubled (seed 1); the table
below holds them, each naming its run. With doubled wires the duty bench stops on its counter check
at every corner, because a stop of the calibration ring can leave the latch set (duty_ring_stop in
signoff/pending), so the duty cells at wirescale 2 are not measured.

.. wires table, generated by tools/wires_table.py: edit the tool, not the table

Generated by ``tools/wires_table.py``. Wirescale 1 is the run of .ci/run on a clean clone of commit 22e2ca2, and wirescale 2 is one run at each corner of the commands of make wires (signoff sim of the dco and loop benches with --at wirescale=2) on a clean clone of commit cd49c9d, whose netlists and dco and loop benches are those of 22e2ca2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Wirescale
     - tt
     - ss_hot
     - ff_cold
     - Bench, kind
   * - DCO range
     - 1
     - 1.81 to 7.38 GHz
     - 1.08 to 5.08 GHz
     - 3.11 to 10.66 GHz
     - dco bench, schematic
   * - DCO range
     - 2
     - 1.80 to 6.75 GHz
     - 1.07 to 4.56 GHz
     - 3.10 to 10.12 GHz
     - dco bench, schematic
   * - medium and fine reach of the DCO
     - 1
     - 1.38, 1.46
     - 1.33, 1.60
     - 1.47, 1.37
     - dco bench, schematic
   * - medium and fine reach of the DCO
     - 2
     - 1.23, 1.37
     - 1.41, 1.52
     - 1.35, 1.29
     - dco bench, schematic
   * - static phase error of the settling run
     - 1
     - 2.35 ps
     - 1.62 ps
     - 1.51 ps
     - loop bench, schematic
   * - static phase error of the settling run
     - 2
     - 1.67 ps
     - not given by the bench's run
     - 1.93 ps
     - loop bench, schematic
   * - held cycles of the settling run
     - 1
     - 35
     - 35
     - 35
     - loop bench, schematic
   * - held cycles of the settling run
     - 2
     - 35
     - 0
     - 35
     - loop bench, schematic
   * - duty error at 50 %
     - 1
     - 0.61 %
     - 1.22 %
     - 0.28 %
     - duty bench, schematic
   * - duty error at 50 %
     - 2
     - not measured, the bench stopped
     - not measured, the bench stopped
     - not measured, the bench stopped
     - duty bench, schematic
   * - duty error over 30 to 70 %
     - 1
     - 0.82 %
     - 1.22 %
     - 0.59 %
     - duty bench, schematic
   * - duty error over 30 to 70 %
     - 2
     - not measured, the bench stopped
     - not measured, the bench stopped
     - not measured, the bench stopped
     - duty bench, schematic

.. end of wires table

Area
----

Nothing analog is drawn on ASAP7, so the area of each analog block is an estimate from its
netlist. Each fin is taken as one fin pitch (27 nm) by two gate pitches (108 nm), from the kit's
standard-cell site of 54 by 270 nm, and the devices' area is doubled for wells, spacing and local
wiring. Every capacitor of a block that is not a wire load counts as a metal-oxide-metal
capacitor at an assumed 2 fF/um², since the kit's design rule manual gives no capacitor. The one
resistor (80 kOhm in the PFD's reset delay) is not counted. The logic's area comes from the
OpenROAD flow, which is not built yet (flow_bench in signoff/pending).

.. area table, generated by tools/area.py: edit the tool, not the table

Generated by ``tools/area.py`` from the netlists of spice/ and the closed-loop decks.

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - Fins
     - Capacitors (fF)
     - Area (um²)
     - Placed
     - Area in all (um²)
   * - dco
     - 78
     - 537
     - 184.0
     - 95.14
     - 1
     - 95.14
   * - divider
     - 118
     - 150
     - 0.0
     - 0.87
     - 1
     - 0.87
   * - pfd
     - 70
     - 695
     - 2.9
     - 5.50
     - 1
     - 5.50
   * - arbiter
     - 32
     - 58
     - 0.0
     - 0.34
     - 1
     - 0.34
   * - release
     - 14
     - 20
     - 0.0
     - 0.12
     - 1
     - 0.12
   * - duty
     - 453
     - 1148
     - 16.5
     - 14.95
     - 1
     - 14.95
   * - duty_counter
     - 174
     - 374
     - 0.0
     - 2.18
     - 1
     - 2.18
   * - buffer
     - 8
     - 346
     - 0.0
     - 2.02
     - 1
     - 2.02
   * - driver
     - 4
     - 20
     - 0.0
     - 0.12
     - 36
     - 4.20
   * - analog blocks
     -
     -
     -
     -
     -
     - 125.3

.. end of area table

Open items
----------

Each item below stands in signoff/pending under the names given.

* CI runs the duty bench with seed 1 at every corner and the tail sample at tt and ss_hot, and
  seeds 2 to 8 run by `make duty-full` outside CI (duty_seeds_in_ci). The duty generator and buffer have not been run at the crossings
  of the specification's ranges (duty_crossings).
* The flow bench is not built (flow_bench, flow_violations, flow_setup_slack, flow_hold_slack).
* At ss_hot the model's bandwidth misses 25 MHz (loop_bandwidth), with the figure in the table
  above: the noiseless loop's limit cycle among the fine codes sets it, and no kp or fine step
  tried meets 25 MHz and 4 ps together. The model adds no noise of the divider, detector, duty
  generator or buffer (review_jitter_estimate).
* At ss_hot the fine tables still hold steps that run backward, by up to 0.77 of a mean step (model
  bench, the run of .ci/run on a clean clone of commit 4c658aa), from the charge that the plates of
  off band switches keep (fine_step_history).
* With doubled wires the settling run at ss_hot ends in the tracking gear with its phase past the
  15 ps that held cycles count (loop_wires_doubled).
* In the transistor step runs the DCO period drifts below the fit table at ss_hot, which sets
  most of the model's frequency-step error there (loop_dco_restart_drift).
* After a 2 % frequency step lock stays asserted for about 13 cycles with the phase beyond 1 ns,
  and a fast supply or temperature ramp can trip loss of lock during a roll (logic_lol_phase_1ns,
  logic_ramp_roll). Both are in the design review, section Review of the changes to the logic.
