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
