* junction terms per fin: 27 nm x 34 nm and 2 x (27 + 34) nm, times nfin
* the pmos skew of stage 2 is set by simulation, not by the current ratio: without mismatch it brings
* the pulse at the load within 0.5 ps of the ring difference at 30 and 70 % and 4.5 GHz at every corner
.subckt buffer in out vdd vss
* 12 fins: fo 2.2 into stage 2; at 2 fins 0.50 ps of pulse a sigma, the largest share of any device
Nn1 stage1 in vss vss nmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=1.464e-06 pdej=1.464e-06
* 12 fins: equal to the nmos, as above
Np1 stage1 in vdd vdd pmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=1.464e-06 pdej=1.464e-06
* 20 fins: fo 1.9 into stage 3
Nn2 stage2 stage1 vss vss nmos_lvt l=20n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
* 30 fins: each fin moves the pulse by about +0.31 ps at ss_hot, +0.22 ps at tt and +0.17 ps at ff_cold
Np2 stage2 stage1 vdd vdd pmos_lvt l=20n nfin=30 asej=2.754e-14 adej=2.754e-14 psej=3.66e-06 pdej=3.66e-06
* 40 fins: fo 1.7 into stage 4
Nn3 stage3 stage2 vss vss nmos_lvt l=20n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=4.88e-06 pdej=4.88e-06
* 60 fins: 1.5 times the nmos
Np3 stage3 stage2 vdd vdd pmos_lvt l=20n nfin=60 asej=5.508e-14 adej=5.508e-14 psej=7.32e-06 pdej=7.32e-06
* 72 fins: 25 fF and the wire, fo about 3
Nn4 out stage3 vss vss nmos_lvt l=20n nfin=72 asej=6.61e-14 adej=6.61e-14 psej=8.784e-06 pdej=8.784e-06
* 100 fins: rise matched to fall
Np4 out stage3 vdd vdd pmos_lvt l=20n nfin=100 asej=9.18e-14 adej=9.18e-14 psej=1.22e-05 pdej=1.22e-05
Cstage1 stage1 vss {0.15f*cfactor*wirescale}
Cstage2 stage2 vss {0.15f*cfactor*wirescale}
Cstage3 stage3 vss {0.15f*cfactor*wirescale}
.ends buffer
