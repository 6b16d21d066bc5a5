Design failures
===============

Each entry is a failure met while the blocks were designed and the loop was closed, with its cause
and the fix that was taken. Figures name the bench and corner that showed them.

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
   against about 1.3 and 0.8 for the release path, a residual of +40 and -25 ps. The replica now
   uses an RC section for most of its delay.

Release offset that depends on the DCO period
   The divider counted the DCO's first edge after the release, so the release offset was the
   release, ring start and divider delays less one DCO period, about -94 ps at tt. A replica can
   only delay the reference and cannot cancel that. The divider's first output now follows N + 1
   input edges after clear.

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
   of about 0.13 fF. A sine source through 2 kOhm and 2 fF into a copy of the DCO's output buffer
   passed single-ratio checks but still stopped in the full ff_cold run. This stays open, and the
   divider bench is not yet part of the signoff configuration.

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
   moves the DCO's first edge by about 30 ps. Replaying the outputs' history in the release run
   predicted the loop's offset exactly at tt; that change is not in the committed bench yet.

Release race
   The logic raised dco_run just after the rising edge that the release flop samples, so the
   release could land on either edge, and a transistor pilot run started one DCO period away from
   its prediction. dco_run and div_clear now change on the falling edge.

CPU time of the transistor loop
   At a 1 ps step the whole loop cost about 19 s of CPU per simulated ns, about 2.9 h for 128
   reference cycles, and the duty generator took about 70 % of it. A 2.5 ps step brought it to
   about 12 s per ns, 112 minutes for the run, too close to CI's limit of 120 minutes. CI runs the two-run
   form at tt, and the whole transistor run is the make target loop-full.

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
