* the pmos skews of stages 2 to 4 are set by simulation, not by the current ratio: they cancel the
* slow rising edge of the latch's 2-fin inverter at every corner (duty error 0.03 to 0.19 ps at 4.5 GHz)
.subckt buffer in out vdd vss
* 2 fins: 0.21 fF on the latch, fo 3 into stage 2
Nn1 stage1 in vss vss nmos_lvt l=20n nfin=2
* 2 fins: equal to the nmos, rise and fall within 6 % at fo4
Np1 stage1 in vdd vdd pmos_lvt l=20n nfin=2
* 6 fins: taper 3, fo 3.5 into stage 3
Nn2 stage2 stage1 vss vss nmos_lvt l=20n nfin=6
* 7 fins: each fin moves the duty error by +0.9 ps
Np2 stage2 stage1 vdd vdd pmos_lvt l=20n nfin=7
* 18 fins: taper 3, fo 2.8 into stage 4
Nn3 stage3 stage2 vss vss nmos_lvt l=20n nfin=18
* 27 fins: each fin moves the duty error by -0.3 ps
Np3 stage3 stage2 vdd vdd pmos_lvt l=20n nfin=27
* 54 fins: 30 fF falls in 16 ps (10-90) at ss_hot, fo 4.5
Nn4 out stage3 vss vss nmos_lvt l=20n nfin=54
* 74 fins: rise matched to fall, 16 ps at ss_hot
Np4 out stage3 vdd vdd pmos_lvt l=20n nfin=74
Cstage1 stage1 vss {0.15f*cfactor*wirescale}
Cstage2 stage2 vss {0.15f*cfactor*wirescale}
Cstage3 stage3 vss {0.15f*cfactor*wirescale}
.ends buffer
