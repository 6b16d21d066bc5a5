.subckt driver in out vdd vss
* 2 fins: fo3 into the output stage, delay table
Nn1 mid in vss vss nmos_lvt l=20n nfin=2
* 3 fins: pmos carries 0.74 of the nmos current per fin at ss_hot
Np1 mid in vdd vdd pmos_lvt l=20n nfin=3
* 6 fins: 3.45 fF falls in 16 ps (10-90) at ss_hot
Nn2 out mid vss vss nmos_lvt l=20n nfin=6
* 9 fins: rise matched to fall, 16 ps at ss_hot
Np2 out mid vdd vdd pmos_lvt l=20n nfin=9
Cmid mid vss {0.15f*cfactor*wirescale}
.ends driver
