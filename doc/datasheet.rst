MEDAL datasheet
===============

MEDAL is an integer-N all-digital PLL for the sampling clock of an ADC. It multiplies a 250 MHz
reference by 14 to 18, covers 3.5 to 4.5 GHz, and sets the duty cycle at the 25 fF load from 30 to
70 % in steps of 10 %. It is built on ASAP7 low-threshold FinFETs at 0.7 V ±5 % from -40 to
105 °C. MEDAL is a pre-layout design on predictive models: every figure here is either
schematic (ngspice on the hand-written netlists with estimated wire loads) or model, and each
names the run that made it. No layout exists, so no figure is extracted and no area is given.

Operation
---------

After reset the logic searches the DCO's coarse, medium and fine codes by a binary search
driven by the arbiter's lead decision, with the reference passed through a replica of the
release path. It then tracks on the fine code through a PI filter whose fractional output
drives a first-order sigma-delta. A tracking gear (kp = 2 fine steps, ki = kp/32) runs for the
first 96 cycles of tracking, and the normal gains are kp = 0.25 and ki = kp/8 fine steps. Lock
is declared when the integral stays within ±2 fine steps over 32 cycles with at least four
reversals. When the fine code comes within four steps of an end, it is rolled into the medium
code. Loss of lock (128 equal decisions, or the fine code within two steps of an end) starts a
new search unless hold is set.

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
     - 23
     - mutual-exclusion pair with a metastability filter and a held output latch
   * - release
     - run_in ref run_out
     - 14
     - flip-flop that retimes dco_run onto the rising edge of ref
   * - duty
     - clk coarse[3:0] fine[4:0] cal count_en count[13:0] out
     - 314
     - one-shots on the DCO's and the line's rising edges set and reset a latch; the set edge runs
       through a copy of the line at its lowest code; a 14-bit ripple counter for calibration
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
       active, [10:8] state (0 stop, 1 coarse, 2 medium, 3 fine, 4 tracking, 5 parked)
     - 0
   * - 0x2
     - DCO code
     - R
     - [14:11] coarse, [10:6] medium, [5:0] fine
     - 
   * - 0x3
     - duty code
     - R/W
     - [8:5] coarse, [4:0] fine
     - 0x0110
   * - 0x4
     - kp
     - R/W
     - tracking proportional gain
     - 0x0040 (0.25)
   * - 0x5
     - ki
     - R/W
     - tracking integral gain
     - 0x0008 (kp/8)
   * - 0x6
     - gear kp
     - R/W
     - proportional gain of the gear
     - 0x0200 (2)
   * - 0x7
     - gear ki
     - R/W
     - integral gain of the gear
     - 0x0010 (kp/32)
   * - 0x8
     - gear length
     - R/W
     - [9:0] reference cycles
     - 96
   * - 0x9
     - medium-to-fine ratio
     - R/W
     - [5:0] fine steps a medium step, used by the roll
     - 20
   * - 0xA
     - preset code
     - R/W
     - same layout as 0x2; with preset = 1 a restart skips the search and tracks from this code
     - 0x4420

A control write with a ratio outside 14 to 18 or a duty setting outside 3 to 7 is refused whole,
keeps the old values and sets reg_error, as does a write to 0x2 or to 0xB to 0xF. A restart
with preset = 0, or any change of ratio, starts a full search.

Measured figures
----------------

The figures of every row of the specification, at each corner and with the run that made each,
stand in the results table of the README, and the closed loop's figures and CPU time below it.
The block figures measured by hand outside CI are these (schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Run
   * - DCO range
     - 1.82 to 7.44 GHz
     - 1.08 to 4.86 GHz
     - 3.15 to 11.27 GHz
     - dco bench
   * - coarse, medium, fine step near 4 GHz
     - 344, 30.1, 1.49 MHz
     - 492, 49.0, 2.45 MHz
     - 210, 18.6, 0.92 MHz
     - dco bench
   * - DCO start delay at the code nearest 4 GHz
     - 44.6 ps
     - 49.5 ps
     - 40.3 ps
     - dco bench
   * - DCO power near 4 GHz
     - 0.24 mW
     - 0.15 mW
     - 0.40 mW
     - dco bench
   * - divider ratios 14 to 18 miscounted
     - 0
     - 0
     - not run (the bench's clock source stops)
     - divider bench
   * - divider latency from the counted edge, worst
     - 79.5 ps
     - 111.4 ps
     - 
     - divider bench
   * - arbiter offset and window
     - -0.23 ps, under 0.04 ps
     - -0.26 ps, under 0.04 ps
     - -0.23 ps, under 0.05 ps
     - arbiter bench
   * - replica residual
     - -10.2 to +9.1 ps
     - -15.6 to +5.9 ps
     - -4.7 to +11.6 ps
     - arbiter bench
   * - buffer duty distortion at 4.5 GHz
     - +0.18 ps
     - +0.03 ps
     - +0.19 ps
     - buffer check

The dco, divider, arbiter and buffer figures come from the benches run by hand one corner at a
time (``MEDAL_CORNER=<corner> python3 benches/<bench>.py``) on the blocks as committed with
them; the DCO's load has changed since, because the duty generator was revised.

Not built yet
-------------

Duty calibration and the remap of the duty code, the edge-by-edge model, the duty, divider,
model, logic and flow benches, the planted faults and the two-run form of the closed loop at
ss_hot and ff_cold. Each stands in signoff/pending with its reason.
