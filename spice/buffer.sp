* the pmos skew of stage 2 is set by simulation, not by the current ratio: without mismatch it brings
* the pulse at the load within 0.5 ps of the ring difference at 30 and 70 % and 4.5 GHz at every corner
.subckt buffer in out vdd vss
* 12 fins: fo 2.2 into stage 2; at 2 fins 0.50 ps of pulse a sigma, the largest share of any device
Nn1 stage1 in vss vss nmos_lvt l=20n nfin=12
* 12 fins: equal to the nmos, as above
Np1 stage1 in vdd vdd pmos_lvt l=20n nfin=12
* 20 fins: fo 1.9 into stage 3
Nn2 stage2 stage1 vss vss nmos_lvt l=20n nfin=20
* 33 fins: each fin moves the pulse by +0.18 ps at ss_hot, +0.13 ps at tt and +0.10 ps at ff_cold
Np2 stage2 stage1 vdd vdd pmos_lvt l=20n nfin=33
* 40 fins: fo 1.7 into stage 4
Nn3 stage3 stage2 vss vss nmos_lvt l=20n nfin=40
* 60 fins: 1.5 times the nmos
Np3 stage3 stage2 vdd vdd pmos_lvt l=20n nfin=60
* 72 fins: 25 fF and the wire, fo about 3
Nn4 out stage3 vss vss nmos_lvt l=20n nfin=72
* 100 fins: rise matched to fall
Np4 out stage3 vdd vdd pmos_lvt l=20n nfin=100
Cstage1 stage1 vss {0.15f*cfactor*wirescale}
Cstage2 stage2 vss {0.15f*cfactor*wirescale}
Cstage3 stage3 vss {0.15f*cfactor*wirescale}
.ends buffer
