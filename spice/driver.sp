* junction terms per fin: 27 nm x 34 nm and 2 x (27 + 34) nm, times nfin
.subckt driver in out vdd vss
* 2 fins: fo3 into the output stage, delay table
Nn1 mid in vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 3 fins: pmos carries 0.74 of the nmos current per fin at ss_hot
Np1 mid in vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07
* 6 fins: 3.45 fF falls in 20 ps (10-90) at ss_hot
Nn2 out mid vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=7.32e-07 pdej=7.32e-07
* 9 fins: rise matched to fall, 20 ps at ss_hot
Np2 out mid vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=1.098e-06 pdej=1.098e-06
Cmid mid vss {0.15f*cfactor*wirescale}
.ends driver
