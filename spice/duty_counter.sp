* junction terms per fin: 27 nm x 34 nm and 2 x (27 + 34) nm, times nfin
.subckt duty_counter count_clk count_en
+ count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+ vdd vss

* counter clock, counts while count_en is high
* 2 fins: series pair into one inverter
Ngate_n1 clock_bar count_clk gate_stack vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-7 pdej=2.44e-7
* 2 fins: series pair
Ngate_n2 gate_stack count_en vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-7 pdej=2.44e-7
* 1 fin: one inverter
Ngate_p1 clock_bar count_clk vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
* 1 fin: static input
Ngate_p2 clock_bar count_en vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
* 2 fins: the first cell's two gates
Nclock_n clock clock_bar vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-7 pdej=2.44e-7
* 2 fins: the first cell's two gates
Nclock_p clock clock_bar vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-7 pdej=2.44e-7

* ripple counter
xbit0 clock clock_bar count0 next0 vdd vss duty_bit
xbit1 next0 count0 count1 next1 vdd vss duty_bit
xbit2 next1 count1 count2 next2 vdd vss duty_bit
xbit3 next2 count2 count3 next3 vdd vss duty_bit
xbit4 next3 count3 count4 next4 vdd vss duty_bit
xbit5 next4 count4 count5 next5 vdd vss duty_bit
xbit6 next5 count5 count6 next6 vdd vss duty_bit
xbit7 next6 count6 count7 next7 vdd vss duty_bit
xbit8 next7 count7 count8 next8 vdd vss duty_bit
xbit9 next8 count8 count9 next9 vdd vss duty_bit
xbit10 next9 count9 count10 next10 vdd vss duty_bit
xbit11 next10 count10 count11 next11 vdd vss duty_bit
xbit12 next11 count11 count12 next12 vdd vss duty_bit
xbit13 next12 count12 count13 next13 vdd vss duty_bit

* wire loads
Cclock_bar clock_bar vss {0.15f*cfactor*wirescale}
Cgate_stack gate_stack vss {0.15f*cfactor*wirescale}
Cclock clock vss {0.15f*cfactor*wirescale}
Cnext0 next0 vss {0.15f*cfactor*wirescale}
Cnext1 next1 vss {0.15f*cfactor*wirescale}
Cnext2 next2 vss {0.15f*cfactor*wirescale}
Cnext3 next3 vss {0.15f*cfactor*wirescale}
Cnext4 next4 vss {0.15f*cfactor*wirescale}
Cnext5 next5 vss {0.15f*cfactor*wirescale}
Cnext6 next6 vss {0.15f*cfactor*wirescale}
Cnext7 next7 vss {0.15f*cfactor*wirescale}
Cnext8 next8 vss {0.15f*cfactor*wirescale}
Cnext9 next9 vss {0.15f*cfactor*wirescale}
Cnext10 next10 vss {0.15f*cfactor*wirescale}
Cnext11 next11 vss {0.15f*cfactor*wirescale}
Cnext12 next12 vss {0.15f*cfactor*wirescale}
Cnext13 next13 vss {0.15f*cfactor*wirescale}
.ends duty_counter

* toggle cell: master follows the slave while clock is low, slave takes the inverted master while high
.subckt duty_bit clock clock_bar q next vdd vss
* 3 fins: transmission gate, the slave keeper overrides the master keeper through it
Nt1n master clock_bar next vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=3.66e-7 pdej=3.66e-7
* 3 fins: transmission gate
Nt1p master clock next vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=3.66e-7 pdej=3.66e-7
* 3 fins: overrides the slave keeper through the second gate
Nm_n master_bar master vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=3.66e-7 pdej=3.66e-7
* 3 fins: overrides the slave keeper through the second gate
Nm_p master_bar master vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=3.66e-7 pdej=3.66e-7
* 1 fin 80n: weakest keeper, at 40n the master never took the slave at tt
Nk1n master master_bar vss vss nmos_lvt l=80n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
* 1 fin 80n: weakest keeper
Nk1p master master_bar vdd vdd pmos_lvt l=80n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
* 3 fins: transmission gate
Nt2n next clock master_bar vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=3.66e-7 pdej=3.66e-7
* 3 fins: transmission gate
Nt2p next clock_bar master_bar vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=3.66e-7 pdej=3.66e-7
* 2 fins: count port and the next cell
Nq_n q next vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-7 pdej=2.44e-7
* 2 fins: count port and the next cell
Nq_p q next vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-7 pdej=2.44e-7
* 1 fin: slave keeper, stronger than the master keeper, weaker than the master drive
Nk2n next q vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
* 1 fin: slave keeper
Nk2p next q vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Cmaster master vss {0.15f*cfactor*wirescale}
Cmaster_bar master_bar vss {0.15f*cfactor*wirescale}
.ends duty_bit
