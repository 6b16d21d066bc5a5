Design failures
===============

Each entry is a failure met while the blocks were designed and the loop was closed, with its cause
and the fix that was taken, or a statement that it stays open. Figures name the bench and corner
that showed them.

Sizing tables and buffer
------------------------

Inline size comments
   A ``*`` comment at the end of a device line is read by ngspice as a parameter ("unknown
   parameter"). Comments with the reason for a size stand on their own line above the device or
   after a ``$``.

Buffer operating point at ss_hot
   The operating point of the large output pmos hit a singular matrix and only recovered through
   gmin stepping, which the runner rejects. The buffer check starts its transient from ``uic``
   with initial levels and measures after 1.5 ns.

Two runs of one deck
   A ``.tran`` line together with ``run`` in ``.control`` simulated the circuit twice. Decks keep
   the analysis inside ``.control`` only.

Parameters inside ``.control``
   ``.param`` values are not visible in ``.control``, so the gm/ID sweep of a scaled source failed.
   The sweep drives a fraction source and scales it by ``{vdd}`` through E sources.

Buffer duty distortion
   Sizing every pmos to the current ratio made the duty distortion worse (-1.1 to -2.9 ps),
   because the slow rising edge of the latch inverter dominates. The pmos of stages 2 to 4 were
   tuned against that edge, which left 0.19 ps at the worst corner (buffer_check at tt, ss_hot and
   ff_cold).

Phase detector, arbiter and release
-----------------------------------

Latch start-up at ff_cold
   The bistable latches gave no operating point at ff_cold and ngspice stopped. The benches ramp
   the supply from zero and start with ``uic``.

Release flop stuck high
   The keeper that holds the slave node low beat the 1-fin clear pull-up. The keeper is now cut
   off during the clear, and the PFD flip-flops carry the same change.

Arbiter hysteresis
   The first arbiter showed about 0.4 ps of hysteresis, because its outputs drove transfer devices
   whose load depended on the held decision. A metastability filter now isolates the pair.

Decisions lost near zero phase error
   The PFD reset dropped up and dn before the arbiter had flipped. The reset path carries an RC of
   about 160 ps at tt.

Replica tracking over corners
   A replica made of 1-fin gates loaded by capacitors spread 1.59 and 0.62 times over the corners
   against about 1.3 and 0.8 for the release path, a residual of +40 and -25 ps. The replica was
   given an RC section for most of its delay, and later copies of the DCO's run-pin gates and
   gate-loaded inverters, whose spread follows the ring start and the divider.

Release offset that depends on the DCO period
   The divider counted the DCO's first edge after the release, so the release offset was the
   release, ring start and divider delays less one DCO period, about -94 ps at tt. A replica can
   only delay the reference and cannot cancel that. The divider's first output now follows N + 1
   input edges after clear.

Arbiter topology
   The mutual-exclusion pair was not the sense-amplifier arbiter that the specification names.
   It was replaced by a regenerative sense-amplifier latch. Its outputs drive buffers into a NOR
   latch that holds the decision through the precharge, so the held result cannot load the pair.

Replica spread with mismatch
   With 1-fin slow stages the replica's delay spread over 16 ps across mismatch seeds 1 to 8 at
   ss_hot. The slow stages have 2 fins and gate loads of 203 fins. With mismatch the residual
   still reaches -20.8 ps (ss, -40 °C, seed 5) and +22.7 ps (ss, 105 °C, passives -15 %, seed 2),
   over the 20 ps of the plan, and this stays open.

Divider record ends before the stop
   The arbiter bench's release-path run ended its record short of the schedule, because the
   divider deck writes its stop time to six significant digits. The schedule's end is rounded
   the same way.

Ring restart in the loop
   The restart deck shows the ring restarting within 0.2 ps of a start from rest at every corner,
   while the loop runs showed -2.5 ps at tt and -8.0 ps at ss_hot. The difference comes from
   outside the ring and is not explained. The arbiter bench enters the loop's figures at tt and
   ss_hot and the deck's own at ff_cold.

Replica short of the release path after the junction terms
   With the per-fin junction terms the divider's latency from the counted edge grew from 68 to 77 ps
   to 101 to 119 ps at tt, from 96 to 109 ps to 144 to 168 ps at ss_hot and from 50 to 56 ps to
   73 to 85 ps at ff_cold, and the ring start by 3 to 9 ps (arbiter bench's parts run at each
   corner), while the replica's delay is set mostly by gate loads, which the terms do not touch.
   The replica fell 49, 68 and 32 ps short at tt, ss_hot and ff_cold. Its two gate loads went from
   203 to 276 fins, which leaves the nominal residual at +16.8, -20.1 and +20.3 ps (replica deck,
   by hand): the release path itself spreads over 27, 28 and 20 ps across the ratios, so one load
   cannot bring every corner within 20 ps.

Divider
-------

No reset state with an exact first edge
   With fb taken from the first cells' modulus line, no reset state gave a first fb after exactly N
   edges for every ratio (an event model over all 256 states). fb is taken from the last active
   cell, every output is reset low, and a start pulse sets them after clear.

Start pulse too short
   ``out0`` reached only 0.2 V. ``clearb`` is slowed with 8 fF and the pull-up stack has 3 fins.

Spurious fb edge after clear
   The start ripple raised fb just after clear fell. A NAND output stage holds fb high until
   ``clearb`` rises.

Miscounts from charge sharing
   At 1.8 GHz for ratios 14, 15, 17 and 18 (tt) and at 9 GHz for 14 and 15, charge sharing in the
   falling-edge flop's output stage lifted a held-low modout to 0.2 V, which leaked into the
   swallow branch. The clock device sits next to the output in both output stages.

Half-clocked cell at ss_hot
   At ratio 18 and 1.8 GHz a swallow that keeps ``out1`` high across an input edge let the output
   stage dip it, half-clocking cell 2 so that cell 3 oscillated. The output pull-down is cut to one
   fin.

Missed count at ss_hot
   Ratio 15 at 1.0 GHz counted 14 at ss_hot. A high modout floated for up to two input cycles
   while its clock was high and leaked below threshold, so cell 0 lost its swallow. A 1-fin pmos
   keeper beside the modulus flop's clock gate holds it, and is cut off before modout falls.

First count after clear
   The start pulse made the first fb follow N input edges, which put a DCO period into the
   release offset. A start latch of two NOR gates now lets the first input edge only start the
   count, so the first fb follows N + 1 edges and every later one N.

Clock source of the divider bench at ff_cold
   ngspice stopped with a time-step failure in the bench's own clock source at ff_cold, on nodes
   of about 0.13 fF, and a sine source through 2 kOhm and 2 fF still stopped in the full run. The
   clock is now a ramp of a sixth of the period through 1 kOhm into 3.3 fF and a copy of the
   DCO's output stage, at the DCO's measured end periods, with the step capped per corner. Every
   ratio counts right at tt, ss_hot and ff_cold and at the four crossings.

Divider clocked by the transistor DCO
   Clocking the divider bench from the transistor DCO at every ratio and corner cost too much CPU
   time. The copy of the DCO's output stage, run at the DCO's measured end periods, gives the
   divider the same edges and drive.

Slow clock of the divider bench
   Above a hundredth of the DCO's longest period the divider bench stopped with "timestep too
   small" at tt, at an edge of clear or of the first clock (6.4, 8 and 15 ps, with gear as well).
   The step of the slow-clock run stays at a hundredth of the period, so this run sets most of the
   bench's CPU time.

DCO
---

Range over corners
   The first cut reached only 4.53 GHz at ss_hot and bottomed at 3.97 GHz at ff_cold, because the
   measured spread is wider than the plan's 0.72 to 1.35. The range at tt is now 1.82 to 7.44 GHz,
   with coarse and medium steps of 344 and 30 MHz near 4 GHz instead of about 270 and 25.

Fine weights
   The wire and drain capacitance of each switch node, in series with the band capacitor, swamps
   a fine step of about 0.04 fF. Each band capacitor is solved from C^2 / (C + Cd + Cw), which left
   the worst step at 0.86 of an LSB.

Time-step failures of the kit's transistors
   With the real loads the DCO stops with "timestep too small" above a step of about 4 ps at tt
   and 2.5 ps at ff_cold, with trap and gear alike, and the node named is a ring node. A plain ring
   of the same devices runs at 5 ps. The benches cap the step at 2.5 ps (1.6 ps at ff_cold) and
   rerun a transient that fails this way at 0.8 and then 0.65 times the step. The cause is not
   found, and it sets most of the closed loop's CPU time.

Long first period after a stop
   From an operating-point start the switch nodes of the bands sit at vdd and conduct backwards on
   the first rise, so the first period at a fast code is about 30 % long and drifts for ten cycles.
   The bench starts with the switch nodes at zero. In the loop the stop is short, and the effect
   on the release offset is not measured.

Hold devices
   With 1-fin hold devices the stopped ring had not settled by the release at ss_hot and code 0.
   They have 4 fins.

Code far slower than its estimate
   With the coarse bits 2 and 3 swapped (the planted fault) the dco bench crashed, because a code
   far slower than its estimate did not run for enough edges. Such a code now runs again, sized
   for the slowest code, and the fault gives a band overlap of -80.4 % at tt.

Code steps in the DCO bench
   Reading every band of the DCO in one transient with the code stepping left band ends up to
   13 ps out at tt, where a step between bands turned on every medium and fine bit and the period
   was read at once. A step that turns on band bits worth eight medium steps or more leaves the
   ring up to 1 ps fast for three or four periods, most at ss_hot. The bench reads the last
   periods of each segment, walks every other band downward, and waits 1.5 periods after such a
   step. Against starts from rest the band ends read within 3.7 ps, the codes that feed a row
   within 1.2 ps, and the reach ratios within 2 %.

Range without junction capacitance
   The DCO covered 3.5 to 4.5 GHz only because its devices had no junction terms, which the kit's
   cards take as zero. With the per-fin terms on its 78 devices and nothing else changed, the top
   code (15, 31, 63) gave 4.45, 2.89 and 6.85 GHz at tt, ss_hot and ff_cold against 7.44, 4.86
   and 11.27 GHz without them (transients with the dco bench's loads and drivers, by hand): each
   band switch that is off leaves its own junction in series with its capacitor, and each ring
   node carries the junctions of its stage, latch and output devices. The bands had been centred
   on the netlist without junctions. Three attempts, each run at the two end codes at the three
   corners (schematic, by hand):

   1. The fixed 3.3 fF of each ring node taken out: top 3.93 GHz at ss_hot.
   2. Also every band switch at half its fins: top 5.09 GHz at ss_hot, but bottom 3.33 GHz at
      ff_cold, 5 % under 3.5 GHz.
   3. Each band capacitor solved again for its old step with the off switch's junction and overlap
      in series, which makes it about 7 % larger, and each switch sized for 4 ps, then 5 ps, of rc
      when on: top 4.85 and 5.28 GHz at ss_hot, bottom 3.09 and 3.18 GHz at ff_cold. The dco bench
      on the 5 ps version gave a medium reach of 1.13 at ss_hot, where coarse code 15's step is the
      widest of the range.

   The fix is the third attempt at 5 ps with the medium steps 1.15 times larger. The dco bench at
   each corner, by hand on the committed netlist, gives 1.81 to 7.46 GHz at tt, 1.08 to 5.14 GHz
   at ss_hot and 3.12 to 10.75 GHz at ff_cold, band overlap 57.5 % or more, medium reach 1.29 or
   more and fine reach 1.35 or more. The fine step near 4 GHz at ss_hot went from 2.45 to 2.59 MHz.

Fine steps out of their binary ratio
   The range repair sized every band switch for about 5 ps of rc, which left the fine switches at
   0.8 to 5.9 ps with one or two fins each. An upper fine bit charged slowest through its switch
   and gave up more of its step on the ring's edges than a lower one. At ss_hot the period rose
   where it should fall from fine code 15 to 16, by 3.1 mean steps, and from 31 to 32, by 2.6. The
   steps deviated by 0.81 of a mean step rms, against 0.10 on the netlists before the junction
   terms (the model bench's tables, by hand). The model's loop dithers between two fine codes, and
   where their step is large its limit cycle grows, and its noiseless bandwidth at 1 ps with it.
   The worst ratio at ss_hot went from 26.6 to 49.95 MHz. Each group of parameters from the
   netlists before the junction terms was put in place of the present one in turn. The fine
   tables brought the worst ratio back to 26.6 MHz, while the medium tables gave 36.2, the coarse
   table 34.6, the noise terms 49.95 and the other blocks' figures 48.5 MHz (model on parameters
   measured by hand at ss_hot on commits 9e58be6 and abf49c6). Each fine switch now has 0.8 to
   1.5 ps of rc (1, 1, 2, 3, 5 and 9 fins), with its capacitor solved again for its step. The
   deviation is 0.34 to 0.35 at ss_hot, 0.05 to 0.08 at tt and 0.04 to 0.06 at ff_cold, and the
   fine step near 4 GHz at ss_hot went from 2.59 to 3.05 MHz (model and dco benches, by hand). The
   same ss_hot sweep taken in binary order deviates by 0.19. The rest comes from the history of
   each off switch's floating plate, which still leaves steps of -0.77 and -0.56 mean steps in the
   Gray-order tables at ss_hot (fine_step_history).

Duty generator
--------------

Floating capacitor plates
   Switches between the line node and the capacitor left the plate floating, and the operating
   point failed. The switch now ties the bottom plate to vss.

Two units on one node
   Nodes with two units (9 fF) did not settle within half a period at 3.5 GHz and tt, and the first
   pulses were lost. Each node carries one unit, on 15 coarse nodes.

Operating point of the latch and counter
   gmin and source stepping failed for some codes. The benches start with ``uic`` and set the latch
   and counter with ``.ic``.

Set path one gate longer than the reset path
   At tt the normal pulse was 5.7 ps longer than the ring difference, because the latch sets one
   gate later than it resets. A trim capacitor at the copy's input balances the two.

Ring stopped at ff_cold
   An 11 ps reset pulse could not flip the latch against the load on q. The one-shot's delay
   capacitor went from 1.5 to 3.5 fF.

Counter cells
   The transmission gates had their terminals in the wrong order, which shorted the clock. Once
   corrected, the master keeper still won at tt and the cell toggled every cycle at ss_hot. The
   keeper is 80 nm long and the gates and master inverter have 3 fins.

Copy line too slow
   The lowest-code copy of the line, built from plain capacitors of 0.3 fF a unit, was about 23 ps
   slower than the line at its lowest code, which left ff_cold at 199.6 ps of pulse. The copy's
   units are 0.1 fF, which gives 215.7 ps.

Shortest pulse at ss_hot
   The output pulse could not go below about 69 ps at ss_hot, because the set one-shot sets the
   least pulse. The one-shot capacitor went from 3.5 to 2 fF, which gives 45.8 ps.

Dynamic counter cells
   A TSPC counter counted right, but at ss_hot its bits drifted to mid-rail 18 to 27 ns after the
   window, while the upper bits idle for microseconds within a 1024 ns window. The counter keeps
   its static cells.

Cost of the duty generator in the closed loop
   Fewer line stages with two units a node cut the loop's cost by a quarter, but made the line's
   delay depend on frequency by up to 15 ps at tt, because the heavier nodes do not settle in a
   half period. The line keeps one unit a node, and the duty generator still costs about two
   thirds of the transistor loop's CPU time.

Replica gate loads
   Gate loads of 16 fins gave only 45 ps of replica delay at tt, because the gate capacitance per
   fin is small. Each stage is loaded by 96 fins.

Linear code fit
   Duty codes taken from a fit linear in the line code missed their widths, because a fine step
   is about a fifth longer at coarse 8 than at coarse 0. The duty_pulse bench fits the ring
   periods of four codes bilinearly in the coarse and fine codes.

Pulse and ring difference over the corners
   The trim of the copy line, chosen at tt, does not hold elsewhere. The normal pulse differs from
   the ring difference by -8 to +10 ps over the corners and with the coarse-fine split of the
   code. The fixed copy units follow neither corners nor wire loads, and the redesign of the duty
   generator (review finding RV1) is open.

Ring window of the duty_pulse bench
   No shorter window of the ring records gave the same codes at all three corners, because a
   code moves with 0.1 ps of ring period, so the ring runs were not shortened.

Latch never set
   In the redesigned latch a 1-fin set device lost to a keeper that was always on. The keeper runs
   from an inverter of its own and lets go during each one-shot pulse.

Reset from the copy faster than from the line
   A mux whose pull-up was built in one order only passed the copy's edge 4.5 ps sooner than the
   line's, and its delay moved by 1.4 ps with the state of the input it did not select. The one-shot
   inputs use a NAND-NAND mux whose shut side holds its output high, with the merge built in both
   orders.

DCO edges in the ring
   In ring mode the clock device of each select shared charge with the select's output, which left a
   beat of 4.5 ps every third ring period. The gating devices sit at the output of each stack.

Second edge in the ring
   A ring started 0.3 ns after a start without an operating point, while the line was still
   settling, kept a second edge circulating at code (15, 31). Every run starts the ring at least 1 ns
   after the start, and count_en low between windows flushes the line.

Shared control nodes
   Clock coupling into cal_bar moved the pulse by up to 1 ps, most at 4.0 GHz. The muxes and the
   late gate have control gates of their own.

Set one stage shorter than reset
   With identical one-shots the reset reaches the latch node through one inverter more than the set,
   4.9 ps at tt. The set drives the node through a series nmos pair, sized over the three corners.

Keeper charge at the end of reset
   The keeper's inner node dumped charge into the latch node as reset ended, a 45 mV dip that made
   the pulse longer at 4.5 GHz than at 3.5 GHz. The keeper's gating devices sit at the rails.

One-shot width
   Three stages gave a pulse 22 ps too short to turn the latch against the stronger keeper, and five
   1-fin stages too long a pulse at ss_hot. The one-shots have five 2-fin stages, about 40 ps at
   ss_hot.

Turn gates with a memory
   The inner node of a turn gate kept a trace of the last edge, which left 0.3 ps of dependence on
   the spacing of edges at ss_hot. The turn input sits at the gate's output side.

Fine cells side by side
   Fine cells on adjacent nodes interacted by about 0.5 ps, so the fine code was off a straight line
   by about 0.9 step. A plain node sits between two fine bits.

Fine span with doubled wires
   With every wire load doubled the 1-fin chain step grew by 23 %, and the fine span fell to 0.99
   coarse steps at ff_cold. The chain gates have 2 fins and the fine capacitors were enlarged, which
   gives 1.27 coarse steps there, and 2.5 at ss_hot.

Residue with doubled wires
   The wire of the 1-fin reset inverter leaves a residue of +1.4 to +2.0 ps at tt with doubled
   wires. A 3-fin inverter with the set pair sized again brought the residue within -0.64 to
   +0.17 ps at the three corners in design runs without mismatch, and it is in the netlist.

Offset of each mismatch seed
   Each seed left an offset between the pulse and the ring difference of -3.6 to +3.2 ps at
   ss_hot, from devices that only the normal mode uses. A run with one device at a time shifted
   by its sigma ranked the set and reset picks (1.05 ps a sigma at 1 fin), the output inverter, the
   copy's two output stages, the buffer's first stage, the one-shots' pull-ups and the selects'
   ring side first, and its linear sum predicted each seed's residue within 0.3 ps. The two selects
   now drive one node for the line and its copy, the copy has one 4-fin output stage that feeds
   both the copy ring and the set, and the picks, merges and one-shot pull-ups are wider, which
   takes the per-seed residue at one code from 3.0 to 1.0 ps rms at ss_hot.

One-shot widened by its pull-up
   With the one-shot's pull-ups at 4 fins and its pull-downs at 1 fin, the one-shot grew from 41
   to 55 ps at ss_hot and the gap between set and reset at 50 % fell by 12 ps. The pull-downs went
   to 2 fins, which gives 44 ps.

Latch left set when the ring stops
   With doubled wires, at tt and ss_hot, count_en fell 10.7 ps after q rose in the copy ring's
   window. The selects' ring side, gated by count_en, cut the edge to a runt that the line dropped,
   so no reset followed and the latch stayed set. The next window then began with q high: the
   counter missed its count at count_en and the first reset came 0.8 of a period in, one count
   short of the calibration's formula, and the duty bench stopped on its counter check. Keeping the
   ring side open through calibration, so that the late gate alone stops the ring, let every case
   of the duty bench through at tt and ss_hot at both wire loads, but in the model bench's ring run
   at ss_hot (2 ps steps) the set fired once more about 70 ps after every fall of count_en, and the
   edge of that last cycle was still in the line when the code changed from (8, 0) to (15, 0), so
   two edges ran in the ring at (15, 0). That change was taken back; the fault is open.

Output inverter against the buffer's skew
   At 4 and 4 fins the output inverter moved the residue without mismatch by +2.0 ps at ss_hot and
   +1.0 ps at tt, because the buffer's skew had been set against the slow rise of the old 2-fin
   inverter; 3 and 4 fins gave -2.5 ps at tt and 4 and 5 fins -0.7 ps at every corner. 6 and 7
   fins keep the three corners within -0.65 to +0.44 ps.

Residue of the normal path in the tail of the spread
   On the tail sample of the entry Long chain's first step taken as half, the pulse at the load lay
   -2.13 to -1.78 ps off the ring difference at all 15 codes at ss_hot, from devices that no ring
   passes: the buffer's 2-fin first stage (-25.3 mV on its nmos, +27.6 mV on its pmos), the latch,
   the set mux, the one-shots and the output inverter. Shifting one device at a time by its sigma
   gave a root sum of 1.46 ps of pulse a sigma at ss_hot. The buffer's stages went to 12/12, 20/33,
   40/60 and 72/100 fins (nmos/pmos), the output inverter to 24/20, the latch's set pair to 16
   fins, its reset pull-up and the nmos of the reset's inverter to 12, the two picks that take the
   copy to 16 and the merges to 8, and each one-shot's pull-up pair to 16 fins and its delayed
   pull-down to 12; the root sum fell to about 0.53 ps a sigma. The wider latch and one-shots
   shortened the ring's low phase by about 25 ps at ss_hot, so the ring's own set pick went to 1
   fin. The duty generator and buffer draw about 327 uW at tt against 250 uW before (design runs),
   and the analog blocks' area grew from 126.5 to 128.7 um2 (tools/area.py). With both changes the
   tail sample's residue at ss_hot runs from -1.12 to -0.26 ps (design runs outside CI), and make
   duty-full on commit 4696ccf gives err50_pct and err_all_pct 1.20 % for it at ss_hot, and over
   seeds 1 to 8 and the sample 0.75 and 1.12 % at tt, 1.42 and 1.42 % at ss_hot and 0.50 and
   0.61 % at ff_cold (schematic).

Buffer without junction terms
   The widened buffer still had no junction terms. With them its delay grew by about 6 ps and its
   duty distortion by +0.57 ps at tt, +0.91 ps at ss_hot and +0.37 ps at ff_cold (buffer check,
   driven from the duty generator's output inverter). Stage 2's pmos went from 33 to 30 fins,
   which brings the distortion within 0.09 ps of its value before at the three corners, and the
   buffer draws about 38 uW more at tt.

Ring cases of an older netlist
   After the resize of the normal path the logic bench still ran on ring cases written from the
   netlists before it (copy ring 281.97 against 289.57 ps at tt), because nothing tied the cases
   to the tree. The cases were written again, and a unit test compares their hashes of the duty
   generator, its counter, the driver and the buffer with the files.

Junction-term test blind to the value
   The duty bench's deck test compared junction areas of about 1e-14 m2 with pytest.approx, whose
   absolute tolerance of 1e-12 passed any value. It compares with abs=0, and a second test checks
   every device line of the duty generator, its counter and the buffer against the per-fin rule.

Ring stop with doubled wires after the widening
   With the normal path widened, the duty bench with doubled wires stopped at all three corners in
   the CI run of commit 50b8c1c, where it had stopped at tt and ss_hot only: in seed 1's ring run
   the copy ring's window ended with a set in flight, the latch stayed set, and the line's first
   window counted one less than the calibration's formula (7 against 8 at tt). The stretch row
   duty_50_wires_doubled is therefore not measured at ff_cold either, where it gave 0.30 % before.
   This is the open fault of the entry Latch left set when the ring stops; no fix was taken.

Co-simulation and the closed loop
---------------------------------

Ports wider than 32 bits
   The d_cosim shims corrupt ports wider than 32 bits. The wrapper splits the pins into vectors of
   at most 32 bits.

Port order
   Verilator orders ports by storage width. ``count`` is declared first so that Icarus and
   Verilator agree.

Name of the shared object
   vlnggen names its product after a ``.v`` source and writes a bare ``.so`` for ``.sv`` sources.
   The build script renames it.

XSPICE instance names and delays
   An XSPICE instance whose name does not start with ``a`` was read as a lossy line, and digital
   delays under 1 ps are refused. Every instance starts with ``a`` and the least delay is 1 ps.

Operating point of the whole loop
   gmin and source stepping fail on the whole loop. It starts with ``uic`` and settles during reset.

Acquisition stall
   The behavioural loop's full acquisition stopped for good at a fixed time (555.07 ns at tt) in
   steps of a rounding error. The stand-ins' digital delays are whole picoseconds, and on a 1.3 ps
   grid a time point fell 1.6e-18 s before a bridge ramp, so ngspice dropped the ramp's
   breakpoint. The stand-ins run at 1.2304 ps, no multiple of which comes near a whole picosecond,
   and a full acquisition then locked at cycle 398 (1.59 us) at tt.

Start error of the transistor runs
   The whole transistor run and the ten transistor cycles started 79.6 ps out instead of 50 ps.
   The release run that sets the reference shift held the logic's outputs at their final levels
   from the start, while in the loop the band switches move through the reset code first, which
   moves the DCO's first edge by about 30 ps. The release run now replays the logic's output
   history, and the start errors of the transistor runs are 49.9 to 50.0 ps.

Release race
   The logic raised dco_run just after the rising edge that the release flop samples, so the
   release could land on either edge, and a transistor pilot run started one DCO period away from
   its prediction. dco_run and div_clear now change on the falling edge.

CPU time of the transistor loop
   At a 1 ps step the whole loop cost about 19 s of CPU per simulated ns, about 2.9 h for 128
   reference cycles, and the duty generator took about 70 % of it. A 2.5 ps step brought it to
   about 12 s per ns, 112 minutes for the run, too long for CI. CI runs the two-run form, and the
   whole transistor run is the make target loop-full.

Loop benches
------------

Settling run with transistor drivers
   With the drivers on transistors the settling run cost about 6.8 ms of CPU a step at 1.2304 ps,
   of which 3.7 ms came without the drivers. The settling step is set per corner: 2.4608 ps at tt
   and ss_hot, 1.5886 ps at ff_cold.

Solver of the whole loop
   The Sparse solver took 162 s for the release run at tt, and KLU 82 s with the same time points.
   The loop benches use KLU.

Time-step failure at ff_cold
   At 1.6 ps the release run at ff_cold stopped at 4.99 ns with exit code 1. The bench reads the
   log and falls back to 1.5 ps.

DCO period for the model
   The DCO period handed to the model was read over the 2 ns before the comparison, where the ring
   was still settling. It is read over the first cycle.

Settling step at ff_cold
   With trap the settling run at ff_cold stopped with "timestep too small" at 2.4608, 2.1826,
   2.1453 and 1.9084 ps, 1.06 or 5.06 ns into the run and at node ref_in where one was named, so
   it had stepped at 1.5886 ps. The uniform step there is 2.0813 ps. Gear ran at 2.4608 ps but slowed
   the transistor ring by about 1 ps a period, so every run stays on trap.

Settling step and the stand-in divider
   The stand-in divider reads outp at the time points, so fb moves on the step's grid. At 3.6912
   ps the phase error came in 3.7 ps steps, and 4.9216 ps stopped on a time-step failure in the
   detector. The settling step is kept at 2.4608 ps at tt and ss_hot.

Duty generator in the transistor runs
   The duty generator and buffer cost about 53 % of the whole deck's CPU at tt. They are left out
   of the transistor runs with their clock selects kept on outp, and their power comes from their
   own run on the recorded outp edges (0.4644 mW at tt either way).

Code change within a DCO cycle
   The model's plant applied a new code one DCO cycle late, while the transistor ring takes about
   60 % of the change in the cycle already running at tt. The replay of the step runs switches the
   cycle in progress. The model bench's plant is unchanged.

Arbiter switch point in the loop
   The offset run with bench inverters on ref and fb gave a switch point of -0.21 ps at ff_cold at
   about 1 ps resolution, while the transistor frequency-step run decided both ways between -1.19
   and -0.56 ps, and the model's frequency-step error was 72 %. The switch point is now swept
   0.1 ps apart with fb replayed from the release run's record and ref through the loop's own
   reference inverter (-1.25, -2.15 and -0.67 ps at tt, ss_hot and ff_cold), and the error at
   ff_cold is 5.05 %.

Release records of an earlier run
   The bench took the release record at the smallest step in its folder, and at ff_cold that was
   a record of an earlier run at 1.5886 ps. The release run now deletes earlier records first.

Truncation check in the loop decks
   The settling run's step sat at its cap everywhere, and sharper stand-in DCO edges (sharpness
   40) took no fewer points, because chgtol (1e-14 C) exceeds the charge swing of a 1 fF node and
   the truncation check never acts. With chgtol at 1e-17 C and a 9.8432 ps cap the check stepped
   over the 2 ps DCO edges, and the start error came out at 56.7 ps. Neither is used.

Long steps through the detector
   At a 9.8432 ps cap the stand-in release run at tt stopped 1.41 ns in with trap and gear alike.
   A replica-path input had fallen within one step and left the stack node of the reference NAND
   at 1.05 V. The settling run at tt keeps the step short in windows around the reference edges,
   set by the breakpoints of a 0 V source, and lets it reach 39.3728 ps between them. Windows that
   ended 400 or 480 ps after a rising edge, or 150 to 300 ps after a falling edge of the
   preamble, stopped the run while the detector reset. They reach 550 ps (800 ps in the release
   run) and 600 ps.

Trapezoidal ringing between windows
   With the windows and plain trap the stand-in release run at tt stopped 5.067 ns in at ref_in,
   the node and instant of the old stops at ff_cold. More Newton iterations, a smaller pivot
   tolerance, shunts and minbreak did not help, while gear and xmu 0.45 ran through. Windowed
   decks at tt and ss_hot use xmu 0.45.

Damped trapezoidal rule at ff_cold
   With the windows and xmu 0.45 the settling run at ff_cold stopped 5.06 ns in, after the falling
   edge on which dco_run rises, with a singular matrix at the stack node of the arbiter's held
   latch. It stopped so with rise windows ending 550 and 400 ps after the edge and corners 3.6912
   ps apart, and ran through with corners 3.076 ps apart. Plain trap ran through at both
   spacings, so the windows at ff_cold use plain trap.

Grid spacing at ff_cold
   A step inside a window at ff_cold must stay below the 2.0813 ps that runs there. With corners
   2.4608 ps apart a 12-cycle run took 32,171 points against 27,803 at the uniform step, because
   ngspice restarts at a tenth of the step after every corner. The corners are 3.6912 ps apart,
   and the windows run from 100 ps before to 400 ps after a rising edge, where switching ends
   about 355 ps after it.

Window end at ss_hot
   With the windows of tt the supply current at ss_hot was still switching 550 ps after a rising
   edge in the first cycles, where fb is 50 ps late. The windows at ss_hot reach 650 ps.

Count window of the release run at ss_hot
   In the stand-in release run at ss_hot the DCO edge that fb follows came about 95 ps after ref,
   at the end of the 100 ps count window of tt, and the stand-in latency came out 108.56 ps
   against the transistor fit's 107.72 ps. With the count window reaching 150 ps after the edge
   it came out 107.56 ps.

Step across the counted DCO edge
   With corners 6.152 ps apart the step across the DCO edge that fb follows reached 3.28 ps,
   above the old settling step, since a step between corners can reach 8/15 of their spacing.
   From 150 ps before each rising edge the corners are at most 3.69 ps apart, and the step there
   was at most 1.89 ps in a 74-cycle run at tt.

Static phase error of the settling run
   Four 74-cycle settling runs at tt that differed only in their time grid gave static phase
   errors of 0.46, 1.99, 2.34 and 3.47 ps, each locking at cycle 33 and holding 41 cycles. The
   figure is the mean of a limit cycle of about 3 ps whose levels move with the time grid, so it
   is known to within about 1.5 ps.

CPU time of CI
   CI must finish within 100 minutes on 2 cores, which its budget of 180 CPU-minutes stands for.
   The CI run of commit d9dbc8f took 215.9 CPU-minutes (422 before its cuts), with the loop bench
   at 33 to 40 a corner. The next cuts ran the settling run for 68 cycles, the offset runs at
   0.5 ns a comparison, the switch sweep as two short runs, the divider latency of the model from
   one fb edge, and the settling run with long steps between the reference edges at every
   corner (863, 837 and 1,023 CPU-s before, 462, 342 and 528 s in single runs at tt, ss_hot and
   ff_cold). The CI run of commit 9d48054 took 179.2 CPU-minutes, under the budget by less than
   the spread of CPU time with the machine's load. Studies that found no further cut that keeps
   the figures are recorded here.
   Forty ISF kicks moved the model's jitter at ss_hot from 4.01 to 6.09 ps. Taking the noise
   estimate's period from the coarse table saved 3 CPU-s a run and moved the jitter by 0.2 ps.
   Long steps in the transistor runs' preamble saved 1 to 3 % of their Newton iterations, because
   the detector's replica path draws current at every preamble edge. A shorter preamble and
   release gap (1.5 ns) moved the frequency-step error at tt from 8.2 to 15.3 % for a reason not
   found, and DCO tables at the visited codes only moved the lock time and search excess by tens
   of cycles.

Fine histogram across a roll
   On the re-centred DCO the model bench stopped at ff_cold: the fine histogram's search ended at
   (3, 23, 50), two codes below the roll threshold, while the lock it was placed from sat at
   (3, 24, 29), and the roll that followed changed the medium code inside the record. The
   histogram is taken after 1,024 cycles of tracking, by which time the roll has ended.

Count window and the divider's longer latency
   With the per-fin junction terms the divider's latency grew to 144 to 168 ps at ss_hot, and the
   DCO edge that fb follows came up to 183 ps before ref once the loop held fb within 15 ps of it,
   outside the settling grid's count window of 150 ps. Its timing then followed the long steps
   between windows and fb moved by up to 29 ps from one cycle to the next, so only 8 cycles held
   (loop bench at ss_hot, by hand). check_count_window had checked the edge only at the start
   error. The windows open 200, 230 and 130 ps before the reference edge at tt, ss_hot and
   ff_cold, and the check covers the lock position too: 35 held cycles at each corner.

Doubled wires at ss_hot with the resized fine switches
   With every wire load doubled, the settling run at ss_hot sets lock at cycle 33 and stays in the
   tracking gear (kp of 2 fine steps) to its end, where the phase swings by up to 17.8 ps and the
   last cycle reads 15.3 ps: held_cycles, which counts cycles within 15 ps from the end, is 0, and
   the loop bench gives no static phase error (make wires on a clean clone of commit cd49c9d). On
   the fine switches before their resizing it held 35 cycles. The fine step at the lock code is
   now 0.19 ps at ss_hot, the gear's step with it, and the run measures the loop in its gear
   (review finding CV6). With single wires the run at ss_hot holds 35 cycles (loop bench, by
   hand). Not mended: the gear and the held cycles' window belong to other work.

Control logic
-------------

Unknown outputs reported by Icarus
   ``$isunknown`` inside an automatic function reported unknowns while every output was known. The
   reset test checks a wire vector of every output instead.

Constant selects in ``always`` blocks
   Icarus refuses part-selects of intermediate variables there. The arithmetic moved into
   continuous assignments and a function.

Half-cycle path from the decision
   The PI chain ran from the falling-edge sample of lead through about six adders in half a cycle.
   Both outcomes are now computed from rising-edge state, and lead only selects between them.

Tracking gear overshoot
   With a gear ki of kp/16 a start two fine steps off overshot by up to 21.9 ps in the cycle model
   of the smoke bench. The gear uses ki = kp/32 for 96 cycles.

Fine code 63 at a negative control word
   A control word below zero gave fine code 63 instead of 0, because the sigma-delta's carry was an
   unsigned operand and turned the arithmetic shift of the signed word into a logical one. The
   carry is cast to signed.

Hidden name in the wrapper
   Verilator warned (VARHIDDEN) that a function local named control hid the wrapper's control
   vector. The local was renamed.

Lock late at ss_hot in band 0
   In the logic bench at ss_hot, band 0, medium 6, the loop did not lock within 750 cycles, and the
   model locked only at cycle 824 (3.3 us). The release offset, a phase error once the replica is
   off, was pulled in through the integral, which wound several steps past the lock code, and a
   roll then held off the lock detector. Tracking now opens with a proportional slew of 4 fine
   steps, the integral held until the first reversal, and the worst lock over the corners is 381
   to 410 cycles.

Logic bench with the project root on PYTHONPATH
   In signoff's copy of the project the logic bench stopped before any case ran, so the planted
   search fault was not caught. With the root already on the path, the bench left benches/ ahead
   of it, and the simulator's Python imported benches/model.py as the model package. The bench
   now puts tests/logic and the root first and drops benches/ from the path it hands to the
   simulator. The fault run with PYTHONPATH set to the root gives failures = 942.

Random counts in the port comparison
   With random counter words at the inputs, the comparison of the port with the RTL never
   reached duty_done, because random periods give no line that grows with its code. The stimulus
   runs a ring counter of its own that moves only while count_en is high.

Cost of the duty sequencer in the port
   Stepping the port's duty sequencer on every edge made the port about a third slower over
   100,000 edges. It is skipped while it is idle with no remap pending.

Duty target past the last coarse code
   A target that needed more than 15 coarse steps on the logic's fit set duty_fail with code
   (15, 31), though the fine code at coarse 15 could finish it (ff_cold, 70 %, N = 14). The coarse
   code is capped at 15 and the fine code finishes the target there.

Fine span taken at coarse 0 only
   On the ring runs of the first duty line the fine step grew by about 2.5 % a coarse code, so a
   fine span measured at coarse 0 left codes up to 2.7 ps long. A fifth window measures the line at
   (15, 31), and the fine span is interpolated over the coarse code.

Fine division past its width
   With a target far past the line the remainder reached about 2^30, and 62 times it wrapped the
   33-bit divider, so counts of a line that cannot reach the pulse gave a code with duty_done. The
   remainder is capped at twice the fine span, and a span of 2^22 units or more fails the line.

Logic bench case of a short line
   With the fine span interpolated and the top code finished by the fine code, the case built to
   fail on a line too short for its target reached 126.4 ps against 125 ps. Its coarse step went
   from 4.0 to 3.5 ps, which gives 118.9 ps.

Line fit from its four corners
   With mismatch the ring through the line lay up to 3.6 ps off a fit from (0, 0), (15, 0),
   (0, 31) and (15, 31) at ss_hot, in a pattern that repeats every four coarse codes: the short
   chain's single cells differ by up to 3.5 ps, and the long chain's groups of four by 1 to 2 ps.
   Ring runs of every coarse code at fine 0 (seeds 0 to 3 at ss_hot, seed 1 at tt and ff_cold)
   showed that separate upper and lower steps from a sixth window at (3, 0) still leave 3.8 ps,
   because the error is in single cells, not in the two step sizes. The calibration now measures
   each of the short chain's steps and the long chain at codes 8 and 15, in nine windows, which
   leaves the shape's share of the fit within -0.42 to +0.71 ps on those seeds.

Long chain's first step taken as half
   The logic took the long chain's first step as half the delay at code 8, and no window measured
   it. On a typed mismatch sample from the tail of the spread (largest draw 2.9 sigma, about one
   sample in thirty) the ring difference lay -5.8 to -3.5 ps off the fit at every code used with
   coarse 4 to 6, against -1.5 to +0.04 ps at coarse 2, 3 and 8, and the 50 and 60 % settings fall
   there at every ratio: err50_pct 2.755 % and err_all_pct 3.349 % (duty bench, ss_hot, netlists of
   commit 5bebe45, schematic). A tenth window measures the line at (4, 0), and the upper steps are
   taken from the delays at codes 4, 8 and 15 less code 3, each by comparison, with no halving. On
   the old circuit this alone gave 1.025 % and 1.787 % on the same sample, with the fit's error
   within 2.04 ps; the rest was the normal path's residue (Duty generator, Residue of the normal
   path in the tail of the spread).

Count taken as window over period
   The duty bench and the ring model took floor(W / T) counts from a window, while the counter's
   clock, count_en and not q, rises once as count_en rises with the latch at rest, and then the
   ring starts a little late; the counter read one more in 19 of 20 windows. A window is taken as
   1 + floor((W - t0) / T), with t0 the ring's start measured at each corner, in the calibration,
   the ring model and the counter check, which now wants that count exactly.

Period read short by half a count
   With the count 1 + floor((W - t0) / T), W over the count reads every period short by about
   T^2 / 2W, so the chosen code came out long by +0.32 to +0.37 ps at codes 12 to 15 at ss_hot. The
   period is taken as 2 W over (2 n - 1), which leaves a mean bias of 0.03 ps or less.

Counter's bit read on its own edge
   The counter check read bit 0 at 80 % of the ring's first low phase, where with the shared copy
   stage (a low phase of about 80 ps at tt) the bit was still moving, 0.18 V on seed 1. It is read
   as q rises again, about 20 ps after the bit settles.

Flag held by a pending remap
   With a failed window sent through the flag state, a remap pending at that moment kept the flag
   low for good. The flag state raises it whenever the windows failed.

Cap of the fine rest never reached
   The first count sets that drive the fine rest's cap never reached a dividend that wraps the
   33-bit divider, so the logic bench passed with the cap removed. Two sets whose uncapped dividend
   wraps to a fine code within 31 were added.

Duty flag with its code
   duty_done rose in the cycle in which the new code was driven, so the first pulse after the
   step, which may be cut or merged, reached the load after the flag. The flag now follows the
   code by one reference cycle, falls with the write that asks for a remap and waits while a
   remap is pending.

Model
-----

DCO tables from a running ring
   The model's DCO tables step the code while the ring runs. A step that moves many bits (15 to
   16) left a transient of up to 0.7 ps lasting several periods. The stage sweeps go in Gray-code
   order, and a step of one of a stage's two top bits waits one more period.

Bandwidth and jitter at ss_hot
   The model's bandwidth at 1 ps rms scales with kp times the fine step, which is 0.17 ps (about
   2.5 MHz) at ss_hot against the 1 MHz planned, while its random jitter grows as kp falls,
   because the bang-bang loop then slews slower than the DCO's own phase wander (about 1.1 ps rms a
   reference cycle at ss_hot). Three attempts are recorded, each from the model on parameters
   measured at ss_hot. With kp = 0.25 fine steps (ki = kp/8) the bandwidth was 46.7 MHz and the
   jitter 2.9 ps (model bench). A sweep of kp from 0.094 to 0.25 found no value that meets 25 MHz
   and 4 ps together: 25 MHz needs kp of about 0.14, and 4 ps needs at least about 0.17. With kp
   = 0.1875 the bandwidth was 33.0 MHz and the jitter 4.05 ps (model bench in the CI run of
   commit b74a498), and with the model bench's finer DCO tables 32.0 MHz and 4.01 ps (CI run of
   commit d9dbc8f). Both rows stay open at ss_hot. Meeting both needs kp scaled by a fine-step figure
   that the search can measure, and about half the DCO's FM noise at ss_hot (the sweep with the
   noise halved gave 21.8 MHz and 2.5 ps at kp = 0.125).

Jitter from one noisy transfer
   The jitter row took the DCO noise through 1 - H of one noisy transfer record a ratio. At tt
   and ratio 15 that record gave 5.61 ps with the bench's seed 1 and 2.24 to 3.69 ps with seeds 2
   to 16, so the row missed 4 ps on one seed. The noise in a record biases |1 - H| upward where it
   is small: the complex transfer averaged over 8 and 16 records gave 2.90 and 2.58 ps, still
   moving by 11 %. The model run with the DCO noise gave 2.96, 2.99, 3.24 and 2.99 ps with seeds
   1 to 4 (model on parameters measured by hand at tt on commit abf49c6). The DCO's noise terms
   had grown by 12 % (white) and 10 % (flicker) with the junction terms, and the kicks had
   converged: two kick subsets, fourteen kicks a ring node with six harmonics, moved the white FM
   term by -2.4, -3.2 and -1.8 % at ss_hot, tt and ff_cold from one (runs outside CI on the
   netlist before the fine switches were resized). The row now takes the model run with the DCO
   noise, the rms of four records with a seed each at every ratio, and the bench prints each
   ratio's figure and the change from the first half of the records. Eight records moved the worst
   ratio by +2.8, +0.2 and +3.8 % at tt, ss_hot and ff_cold, and four kick subsets (up to twelve
   harmonics) moved the white FM term at ss_hot by +0.4 % from two (runs outside CI on the
   netlist with the resized fine switches). With three harmonics on eight kicks in place of one on
   four, the stack nodes' ISF grew, and the run gates' share of L(1 MHz) rose by 4.5 to 8.4 dB
   (thermal) and 6.8 to 10.3 dB (flicker), while the total moved by under 0.4 dB (make noise).

Bandwidth at ss_hot on the netlists with junction terms
   Three attempts, each a model run on the parameters measured by hand at ss_hot on the netlist
   with the resized fine switches (with one kick subset for the noise terms), at the bench's
   bandwidth and jitter:

   1. The fine switches at a like rc (Fine steps out of their binary ratio): the worst ratio's
      bandwidth fell from 49.95 to 40.6 MHz, with jitter 3.55 ps. Kept.
   2. kp of 32, 36, 40 and 44 (ki 4, 4, 5 and 5) in place of 48 and 6: 36.3, 37.2, 37.3 and
      40.6 MHz, with jitter 4.48, 4.05, 3.86 and 3.68 ps. The noiseless loop's limit cycle, 1.85
      to 2.0 ps of deterministic jitter, hardly moves with kp, and sets the bandwidth at 1 ps.
   3. The fine steps of the model's tables scaled about the middle code, as smaller fine
      capacitors would give: by 0.7 with kp 48, 56 and 64, 17.7, 21.8 and 29.3 MHz with jitter
      4.91, 4.34 and 3.94 ps; by 0.8 with kp 48 and 60, 56.0 and 58.3 MHz with 4.72 and 4.10 ps. A
      fine span of 0.8 times would also leave a fine reach of about 1.1 at ff_cold, against 1.2.

   No attempt meets 25 MHz and 4 ps together: the bandwidth follows where the limit cycle falls in
   the fine table more than kp, and a fine step small enough for the bandwidth leaves the loop too
   slow for the DCO's noise. The row stays unmet at ss_hot.

Output edges in the DCO tables
   Single periods read on outp and outn alternated by about 0.1 ps from one period to the next at
   the kit's step, which roughened the fine tables (step deviation 0.015 to 0.019 ps). The tables
   are read on the six ring nodes, one period of each edge type, which repeat within 0.01 ps.

History of a code in the DCO tables
   A code reached by a step runs 0.35 to 0.53 ps faster than the same code held from the start of
   a run, and a medium step leaves up to 1 ps in the first period after it. The sweep waits half
   a period after a medium step and 1.5 periods after a coarse or random step, and this history
   limits the tables to a few tenths of a ps. The model's figures move with smaller detail than
   that: 0.01 ps rms added to the fine tables at tt moved the bandwidth from 17.1 to 20.7 and
   23.2 MHz (two seeds).

Longer steps in the DCO sweeps
   A step of 3.0 ps cost as much CPU as 2.33 ps, and at 3.5 ps ngspice stopped without an error
   and with exit code 0. A sweep whose record stops short is run again at 0.8 times the step.

Model bench on a fine stage out of order
   With the fine bits reversed (the planted fault) the model bench stopped with an error for want
   of a steady lock, which is no catch. The bench now prints the acquisition figures when runs do
   not lock or lose lock, and leaves out the tracking figures with a note.

Phase noise
-----------

Kick train locked the ring
   Kicks that crept slowly through the cycle injection-locked the ring, because each kick's own
   shift cancelled the creep, and every kick landed at one phase. Each node's next kick lands a
   golden-ratio fraction of a cycle later in phase.

Node capacitance from an AC analysis
   An AC analysis at the frozen bias could not give the node capacitance, because the frozen
   circuit left capacitor plates floating. The capacitance is the kick charge over the voltage
   step that the kick leaves.

Search at ss_hot ran at tt
   A DCO code search at ss_hot run by hand simulated tt, because the model header follows
   MEDAL_CORNER and not the corner handed to the script. The noise estimate sets MEDAL_CORNER for
   its own runs.

Kick phases at ss_hot
   With 50 kicks the first ss_hot run failed the gap check of the kick phases, because the kicks'
   own shifts pushed the gaps on the stack nodes to 0.34 of a cycle. The limits are 0.3 of a cycle
   for the three-harmonic fits of the ring nodes and 0.4 for the one-harmonic fits of the stack
   nodes, and the condition-number check stays.

Kicks on lighter ring nodes
   Once the DCO's fixed 3.3 fF a node was gone, 1 fC kicks moved a ring node by about 0.2 V at
   ss_hot, and half-charge kicks shifted the phase 0.939 times half as much as full ones, outside
   the 5 % that the estimate allows (0.962 on the netlist before). At 0.7 and 0.8 fC the figure
   stayed at 0.948 and 0.946, and at 0.5 fC the fit residual failed instead: the ring departs from
   a strict period by about 0.03 ps rms without any kick, the same with reltol 1e-4 or 400 steps a
   period, and the kick fit read that as misfit. The kicks are 0.5 fC, and a run with the kick
   sources at zero charge gives each edge's departure, which comes out of both kicked runs before
   their fit: linearity 0.990, 0.983 and 0.997 at tt, ss_hot and ff_cold (make noise, by hand).

Last edge of a kicked run
   With two kick subsets, the CI run of commit 8c708ec missed the planted fault of reversed fine
   bits: at ss_hot the noise estimate on that DCO stopped with its second subset's edges 0.076 ps
   off the fit, so the model bench gave no lock time there. The last edge of that run, 0.01 of a
   period before the end of the record, sat 0.9 ps off; the rest fitted within 0.13 ps. Edges
   within 0.05 of a period of a run's end are left out, and the estimate on that DCO then fits
   within 0.014 ps (by hand), while the committed DCO's terms do not move.

Tolerance of pytest.approx
   The default absolute tolerance of pytest.approx (1e-12) passed any two values in ps or fF. The
   noise tests give the tolerance on every such value. Some comparisons in the arbiter and DCO
   measurement tests still lack it.
