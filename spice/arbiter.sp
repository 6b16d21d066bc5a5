* junction terms per fin: 27 nm x 34 nm and 2 x (27 + 34) nm, times nfin
.subckt arbiter up dn lead vdd vss
* evaluate while either input is high
* 1 fin: parallel pull-down, either edge alone ends the precharge
Nidle_up idle up vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: mirror of the up side
Nidle_dn idle dn vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 2 fins: stacked pull-up, re-arms within the idle half of the cycle
Nidle_pu idle_stack up vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 2 fins: stacked pull-up, re-arms within the idle half of the cycle
Nidle_pd idle dn idle_stack vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 2 fins: re-arms the precharge, not timed
Nevaluate_n evaluate idle vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 2 fins: four 1-fin precharge gates, released one gate after the first edge
Nevaluate_p evaluate idle vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07

* sense amplifier: each input discharges its own side, the cross pair regenerates
* 4 fins: 10 mV threshold sigma, about 0.3 ps of the input edge
Nin_up tail_up up vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
* 4 fins: mirror of the up side
Nin_dn tail_dn dn vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
* 4 fins: regeneration gm against about 0.6 fF, tau near 2 ps
Ncross_up out_up out_dn tail_up vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
* 4 fins: mirror of the up side
Ncross_dn out_dn out_up tail_dn vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
* 2 fins: holds the losing side high against its late input
Nhold_up out_up out_dn vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 2 fins: mirror of the up side
Nhold_dn out_dn out_up vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07

* precharge while both inputs are low
* 1 fin: loses quickly to a 4-fin input, recharges in nanoseconds
Npre_out_up out_up evaluate vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: mirror of the up side
Npre_out_dn out_dn evaluate vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: clears the tail so no charge carries over
Npre_tail_up tail_up evaluate vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: mirror of the up side
Npre_tail_dn tail_dn evaluate vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* the buffers start every decision from the same state, so the held result cannot load the pair
* 1 fin: light load on the sense node
Nwon_up_n won_up out_up vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: light load on the sense node
Nwon_up_p won_up out_up vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: mirror of the up side
Nwon_dn_n won_dn out_dn vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: mirror of the up side
Nwon_dn_p won_dn out_dn vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* nor latch holding the decision through the precharge
* 1 fin: the race is already resolved when won_up rises
Nheld_set held won_up vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: feedback
Nheld_fb held held_b vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 2 fins: stacked pull-up
Nheld_pu held_stack won_up vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 2 fins: stacked pull-up
Nheld_pd held held_b held_stack vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 1 fin: mirror of held
Nheldb_set held_b won_dn vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: mirror of held
Nheldb_fb held_b held vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 2 fins: mirror of held
Nheldb_pu heldb_stack won_dn vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 2 fins: mirror of held
Nheldb_pd held_b held heldb_stack vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07

* output
* 2 fins: 1 fF of wire and the logic input in about 10 ps
Nlead_n lead held_b vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 2 fins: 1 fF of wire and the logic input in about 10 ps
Nlead_p lead held_b vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 2 fins: same load on held as on held_b
Nspare_n spare held vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 2 fins: same load on held as on held_b
Nspare_p spare held vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07

Cidle idle vss {0.15f*cfactor*wirescale}
Cidle_stack idle_stack vss {0.15f*cfactor*wirescale}
Cevaluate evaluate vss {0.15f*cfactor*wirescale}
Ctail_up tail_up vss {0.15f*cfactor*wirescale}
Ctail_dn tail_dn vss {0.15f*cfactor*wirescale}
Cout_up out_up vss {0.15f*cfactor*wirescale}
Cout_dn out_dn vss {0.15f*cfactor*wirescale}
Cwon_up won_up vss {0.15f*cfactor*wirescale}
Cwon_dn won_dn vss {0.15f*cfactor*wirescale}
Cheld held vss {0.15f*cfactor*wirescale}
Cheld_b held_b vss {0.15f*cfactor*wirescale}
Cheld_stack held_stack vss {0.15f*cfactor*wirescale}
Cheldb_stack heldb_stack vss {0.15f*cfactor*wirescale}
Cspare spare vss {0.15f*cfactor*wirescale}
.ends arbiter
