* junction terms per fin: 27 nm x 34 nm and 2 x (27 + 34) nm, times nfin
.subckt div23 in p modin out modout vdd vss

* output flop, rising edge: out' = ~out | modout & p
* a swallow holds out high for one more input cycle
* 1 fin: loads only its own stage 2
Npa1 sa1 out vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: clock gate of stage 1
Npa2 na1 in sa1 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: pulls na1 low while in is high, fast enough at 9 GHz
Nna1 na1 out vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: precharge of na2 in half a 9 GHz cycle
Npa3 na2 in vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 2 fins: discharge through the 3-high stack within 15 ps
Nna2 na2 na1 sa2 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 2 fins: swallow branch, same stack as the toggle branch
Nna3 na2 modout sa3 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 2 fins: swallow branch, same stack as the toggle branch
Nna4 sa3 p sa2 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 2 fins: shared clock foot of stage 2
Nna5 sa2 in vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 2 fins: out drives the next cell's clock, 8 gates
Npa4 out na2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* clock device next to out, so out shares no charge while in is low.
* the pull-down is kept weak: on a swallow out stays high across a rising edge of in,
* and a 2-fin pull-down dipped it far enough at ss_hot to half-clock the next cell
* 1 fin: falling edge of out is not timed
Nna6 out in sa4 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: falling edge of out is not timed
Nna7 sa4 na2 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* modulus flop, falling edge: modout' = out & modin & ~modout
* 1 fin: stage 1 only drives one gate
Nnb1 sb1 modout vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: clock gate of stage 1
Nnb2 nb1 in sb1 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: stage 1 pull-up
Npb1 nb1 modout vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: predischarge of nb2 while in is high
Nnb3 nb2 in vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 2 fins: clock head of the evaluating stage
Npb2 sb2 in vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 1 fin: any branch charges nb2 in half a cycle
Npb3 nb2 nb1 sb2 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: any branch charges nb2 in half a cycle
Npb4 nb2 out sb2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: any branch charges nb2 in half a cycle
Npb5 nb2 modin sb2 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* clock device next to modout: with it on the supply side the charge of sb3
* lifted a held low modout to 0.2 V, enough to leak the swallow branch
* 1 fin: modout drives three gates and the previous cell
Npb6 sb3 nb2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: clock gate of the output stage
Npb7 modout in sb3 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* keeper beside the clock gate: a high modout floated for up to two input cycles while
* the clock was high and leaked below threshold at 1 GHz, ss_hot, losing a swallow.
* nb1 is low exactly then, and nb2 cuts the keeper before modout falls, so nothing fights.
* 1 fin: holds a node that only leakage moves
Npb8 modout nb1 sb3 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: modout drives three gates and the previous cell
Nnb4 modout nb2 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

Cna1 na1 vss {0.15f*cfactor*wirescale}
Cna2 na2 vss {0.15f*cfactor*wirescale}
Csa1 sa1 vss {0.15f*cfactor*wirescale}
Csa2 sa2 vss {0.15f*cfactor*wirescale}
Csa3 sa3 vss {0.15f*cfactor*wirescale}
Csa4 sa4 vss {0.15f*cfactor*wirescale}
Cnb1 nb1 vss {0.15f*cfactor*wirescale}
Cnb2 nb2 vss {0.15f*cfactor*wirescale}
Csb1 sb1 vss {0.15f*cfactor*wirescale}
Csb2 sb2 vss {0.15f*cfactor*wirescale}
Csb3 sb3 vss {0.15f*cfactor*wirescale}
.ends div23
