# MEDAL

MEDAL is an integer-N all-digital PLL that multiplies a 250 MHz reference by 14 to 18 and
gives the sampling switch of an ADC a 3.5 to 4.5 GHz clock with a programmable duty cycle
(30 to 70 % in steps of 10 %). It is built on ASAP7 low-threshold FinFETs (nmos_lvt,
pmos_lvt) at 0.7 V ±5 % over -40 to 105 °C. MEDAL is a pre-layout design on predictive
models: every figure below comes from schematics with estimated wire loads, or from the
edge-by-edge model where a row says so, and none from an extracted layout.

The loop acquires by a binary search over the coarse, medium and fine codes of a
three-stage pseudo-differential ring, driven by a bang-bang phase detector, and then
tracks on the fine code through a proportional-integral filter and a first-order
sigma-delta. The search and the duty method follow the thesis An All-Digital Clock
Generator Based on an Embedded Silicon Oscillator (sections 3.3 and 4.2).

```
                 +-------------------------------------------------------------+
   registers <-->| medal_ctrl (SystemVerilog, clocked by ref): sequencer,       |
                 | search, PI filter and sigma-delta, lock and loss of lock     |
                 +--^----------+-----------+-------------+-------------+--------+
               lead |    clears|      codes|   ratio     |   duty code |   count ^
                    |          |  dco_run  |             |             v         |
 ref --+------> +---+----+     |     +-----v---+   +-----v------------------+    |
       |        | pfd,   |     |     | release |   | duty: one-shots, latch, +----+
       |        | arbiter|<----+     +----+----+   | mapping line, counter  |    +--------+
       |        +---^----+                |        +-----^------------+-----+--->| buffer +--> 25 fF
       |         fb |                +----v----+         |            |          +--------+
       |        +---+-----+          |  dco    +---------+            |
       |        | divider |<---------+ 3 stages|                      |
       |        | 4 x 2/3 |          | bands   |                      |
       |        +---------+          +---------+                      |
       +--> release flop clock, logic clock
```

## Results

Every row of the limits, with the project's own rows last. Figures are schematic unless the
last column says otherwise, and come from the signoff run of `.ci/run` on a clean clone of the
commit that copies the cells from signoff into the bench netlist. That run ended SIGNOFF FAIL on
one item only: signoff read power_mw = 0.465 as a figure printed in the wrong unit. The figure is
in mW (the dco, buffer and divider benches account for 0.33 mW of it), and the loop bench now
declares it with as_printed, the only change to the configuration since; CI was not run again on
that change in this session. Where a row is pending its reason is given (from signoff/pending).
The figures of static_phase_error, lock_start, lock and power at tt are from the same run's log,
because their rows failed as a whole there.

| Row | Limit | tt | ss_hot | ff_cold | Run | Source |
|---|---|---|---|---|---|---|
| range_low | <= 3.5 GHz | 1.819 | 1.079 | 3.148 | dco bench, CI run on a clean clone | schematic |
| range_high | >= 4.5 GHz | 7.445 | 4.864 | 11.27 | dco bench, CI run on a clean clone | schematic |
| band_overlap | >= 20 % | 56.54 | 55.07 | 58.21 | dco bench, CI run on a clean clone | schematic |
| divider_ratios | <= 0 | pending | pending | pending | pending: the divider bench is not yet in the configuration: its own check counts 14 to 18 right at tt and ss_hot (benches/divider.py by hand), and stops in its clock source at ff_cold | schematic |
| lock_time | <= 3 us | pending | pending | pending | pending: the edge-by-edge model and its bench are not built | model |
| search_arithmetic | <= 0 | pending | pending | pending | pending: the edge-by-edge model and its bench are not built | model |
| loop_bandwidth | <= 25 MHz | pending | pending | pending | pending: the edge-by-edge model and its bench are not built | model |
| duty_cal_time | <= 10 us | pending | pending | pending | pending: the model and the duty calibration in the logic are not built | model |
| static_phase_error | <= 8 ps | 0.1085 | pending | pending | loop bench, settling run of the two-run form (fitted behavioural DCO and divider), CI run on a clean clone; where pending: met at tt by the two-run form of the loop bench; ss_hot and ff_cold wait for their fitted settling runs, which are not set up | schematic |
| lock_start | >= 40 ps | 49.88 | pending | pending | loop bench, settling run of the two-run form (fitted behavioural DCO and divider), CI run on a clean clone; where pending: met at tt by the two-run form of the loop bench; ss_hot and ff_cold wait for their fitted settling runs, which are not set up | schematic |
| lock_tt | >= 32 | 95 |  |  | loop bench, settling run of the two-run form (fitted behavioural DCO and divider), CI run on a clean clone | schematic |
| lock | >= 32 | 95 | pending | pending | loop bench, settling run of the two-run form (fitted behavioural DCO and divider), CI run on a clean clone; where pending: met at tt by the two-run form of the loop bench; ss_hot and ff_cold wait for their fitted settling runs, which are not set up | schematic |
| model_phase_step | <= 20 % | pending | pending | pending | pending: the phase-step run and the model comparison are not built | model and schematic |
| model_freq_step | <= 20 % | pending | pending | pending | pending: the frequency-step run and the model comparison are not built | model and schematic |
| duty_50 | <= 2 % | pending | pending | pending | pending: the duty bench (seeds 1 to 8, calibration by the logic's arithmetic) is not built | schematic |
| duty_settings | <= 2.5 % | pending | pending | pending | pending: the duty bench (seeds 1 to 8, calibration by the logic's arithmetic) is not built | schematic |
| jitter | <= 4 ps | pending | pending | pending | pending: the model and the ISF and .noise estimates are not built | model |
| power | <= 20 mW | 0.4648 |  |  | loop bench, ten transistor cycles of the two-run form, CI run on a clean clone | schematic |
| logic_bench | <= 0 | pending |  |  | pending: the cocotb logic bench around the model is not built; an Icarus smoke bench runs in make test | RTL |
| flow_violations | <= 0 | pending |  |  | pending: the flow bench (stock OpenROAD flow for asap7) is not built | layout of the logic |
| flow_setup_slack | >= 0 ns | pending |  |  | pending: the flow bench (stock OpenROAD flow for asap7) is not built | layout of the logic |
| flow_hold_slack | >= 0 ns | pending |  |  | pending: the flow bench (stock OpenROAD flow for asap7) is not built | layout of the logic |
| jitter_stretch (stretch) | <= 3 ps | pending | pending | pending | not measured: no model bench yet | model |
| duty_50_wires_doubled (stretch) | <= 2 % | pending | pending | pending | not measured: no duty bench yet | schematic |
| reach_medium | >= 1.2 | 1.299 | 1.264 | 1.371 | dco bench, CI run on a clean clone | schematic |
| reach_fine | >= 1.2 | 1.53 | 1.547 | 1.537 | dco bench, CI run on a clean clone | schematic |
| duty_one_pulse_30_4g5 | >= 1 and <= 1 | 1 |  |  | duty_pulse bench, CI run on a clean clone | schematic |
| duty_one_pulse_70_4g5 | >= 1 and <= 1 | 1 |  |  | duty_pulse bench, CI run on a clean clone | schematic |
| duty_one_pulse_70_3g5 | >= 1 and <= 1 | 1 |  |  | duty_pulse bench, CI run on a clean clone | schematic |
| short_run_count | >= 15.9 and <= 16.1 | 15.99 |  |  | loop bench, ten transistor cycles of the two-run form, CI run on a clean clone | schematic |
| short_run_correction | >= 1 | 1 |  |  | loop bench, ten transistor cycles of the two-run form, CI run on a clean clone | schematic |

The table was generated by `python3 tools/results_table.py VALUES --label ...` from that run's
spec/values.csv, with the four figures named above added from its log.

## The closed loop and its CPU time

The whole loop on transistors (about 770 devices with the drivers, the logic through d_cosim) costs
about 12 s of CPU per simulated ns at tt with a 2.5 ps step, so the 128-cycle run took 112
minutes, far over 30 minutes and too close to CI's limit of 120 minutes to run there. The kit's transistors stop with a time-step
failure at larger steps in these circuits (see doc/failures.rst). CI therefore runs the two-run
form of the specification at tt: a settling run of 128 reference cycles with the DCO, divider,
duty generator, buffer and drivers as behavioural stand-ins, the DCO fitted to the transistor
DCO around the lock code at that corner, and the release flop, PFD and arbiter on transistors;
then ten reference cycles on transistors alone, started at the lock code, which show the count
and the sign of the correction. The whole transistor run stays as `make loop-full`.

The two-run form at tt, run by hand (`MEDAL_CORNER=tt python3 benches/loop_two_run.py`,
the sources of the commit that adds it), took 36.6 minutes of CPU in all:

| Figure | Value | Run |
|---|---|---|
| lock code for N = 16 | coarse 11, medium 20, fine 34 (4.0004 GHz) | DCO search on transistors |
| fitted stage weights | 23.13, 1.993 and 0.1001 ps a step (coarse, medium, fine) | DCO on transistors around the lock code |
| start error | 49.9 ps | settling run (schematic PFD, arbiter and release; fitted behavioural DCO and divider) |
| lock asserted | cycle 33 | settling run |
| held cycles | 95 of 128 | settling run |
| static phase error | 1.10 ps | settling run |
| reversals per 32 cycles | 5, 9, 10, 10 | settling run |
| start error | 79.6 ps | ten transistor cycles |
| fb period over DCO period | 15.99 | ten transistor cycles |
| correction against the start error | yes, and the error shrank | ten transistor cycles |
| power of the analog blocks at 4.0 GHz | 0.465 mW | ten transistor cycles, last 8 cycles |
| CPU | 1,170 s settling, 638 s ten cycles, 2,194 s in all | both |

The whole transistor loop at tt (`make loop-full`, which runs `MEDAL_CORNER=tt python3
benches/loop.py`) was run once by hand, with every block on transistors and the logic through
d_cosim, at a 2.5 ps step. It used the DCO, divider, arbiter, release flop, buffer, drivers and
logic as committed, the first cut of the duty generator (336 devices) and the PFD before its
replica was shortened (the replica is off while tracking). Its figures (schematic):

| Figure | Value |
|---|---|
| release offset of the blocks | 137.7 ps |
| start error | 79.6 ps |
| lock asserted | cycle 39 |
| held cycles | 89 of 128 |
| static phase error | 2.31 ps |
| reversals per 32 cycles | 3, 8, 9, 6 |
| power of the analog blocks at 4.0 GHz | 0.480 mW |
| CPU | 6,348 s for the loop, 6,705 s in all (112 minutes) |

The start error came out at 79.6 ps, not the 40 to 60 ps the bench aims for: the reference is
shifted by the release offset measured in a block-level run without the logic, and the ring's
restart in the loop differs from it by about 30 ps. The same 79.6 ps appears in the ten
transistor cycles of the two-run form.

![lock transient at tt, settling run](doc/plots/lock_tt.png)

![lock transient at tt, whole transistor loop](doc/plots/lock_tt_transistors.png)

## Using it

Two commands do every set-up step on a fresh machine with the tools listed below:

| Command | What it does |
|---|---|
| `make` | builds the logic for d_cosim and runs the closed loop at tt in its two-run form (benches/loop_two_run.py), printing its figures and writing doc/plots/lock_tt.png |
| `make test` | what CI runs: the unit tests, the logic smoke bench, then `signoff run signoff/medal.toml` whole |

Other targets: `make loop-full` (the whole transistor loop, 112 minutes of CPU at tt), `make lint` (Verilator and Yosys), `make tables` (the gm/ID and delay tables),
`make plots` (the DCO tuning plot from the last dco run), `make cosim`.

signoff is a tool this project needs and does not contain. `signoff run signoff/medal.toml`
runs every bench at the corners of signoff/medal.limits.toml and judges each figure against the
specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

The tools used are ngspice 45 with OSDI and XSPICE, Verilator, Icarus Verilog, Yosys, the
ASAP7 kit under $PDK_ROOT, Python 3 with numpy, matplotlib and pytest, and signoff.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written SPICE with the reason for each size beside the device |
| rtl/ | medal_ctrl and the wrapper for d_cosim |
| benches/ | command benches and their ngspice decks |
| medal/ | the ngspice runner and the measurement code |
| tables/ | gm/ID and delay sweeps, the script that runs them and the tables it writes |
| cosim/ | the build of the logic for d_cosim |
| tests/ | unit tests, the logic smoke bench, tests/cases (inputs written here) and tests/fixtures (files taken from elsewhere) |
| doc/ | datasheet, design review, design failures and plots |
| signoff/ | the configuration, the locked limits and the pending list |
