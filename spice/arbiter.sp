.subckt arbiter up dn lead vdd vss
* mutual exclusion pair: the first rising input pulls its own node low and locks the other out
* 2 fins: regeneration gm
Nan1 a up an vss nmos_lvt l=20n nfin=2
* 2 fins: regeneration gm
Nan2 an b vss vss nmos_lvt l=20n nfin=2
* 2 fins: regeneration gm
Nap1 a up vdd vdd pmos_lvt l=20n nfin=2
* 2 fins: regeneration gm
Nap2 a b vdd vdd pmos_lvt l=20n nfin=2
* 2 fins: mirror of the a side
Nbn1 b dn bn vss nmos_lvt l=20n nfin=2
* 2 fins: mirror of the a side
Nbn2 bn a vss vss nmos_lvt l=20n nfin=2
* 2 fins: mirror of the a side
Nbp1 b dn vdd vdd pmos_lvt l=20n nfin=2
* 2 fins: mirror of the a side
Nbp2 b a vdd vdd pmos_lvt l=20n nfin=2

* metastability filter: wa rises only once b stands a threshold above a, so the transfer
* never sees a half-made decision and the held value cannot bias the next one
* 1 fin: light load on the pair
Nwap wa a b vdd pmos_lvt l=20n nfin=1
* 1 fin: holds wa low until the pair resolves
Nwan wa a vss vss nmos_lvt l=20n nfin=1
* 1 fin: mirror of the a side
Nwbp wb b a vdd pmos_lvt l=20n nfin=1
* 1 fin: mirror of the a side
Nwbn wb b vss vss nmos_lvt l=20n nfin=1

* transfer once up has been high for about 110 ps at tt, so lead holds for 100 ps or
* more after the reference edge (the pfd reset waits longer still)
Rue up ue {60k*rfactor}
Cue ue vss {2.65f*cfactor}
* dn carries the same rc so both inputs see one load
Rde dn de {60k*rfactor}
Cde de vss {2.65f*cfactor}
* 1 fin: restores the rc edge
Nen1 enb ue vss vss nmos_lvt l=20n nfin=1
* 1 fin: restores the rc edge
Nep1 enb ue vdd vdd pmos_lvt l=20n nfin=1
* 2 fins: drives the shared transfer device
Nen2 en enb vss vss nmos_lvt l=20n nfin=2
* 2 fins: drives the shared transfer device
Nep2 en enb vdd vdd pmos_lvt l=20n nfin=2
* 2 fins: overpowers the 1-fin latch
Ntb leadb wb tx vss nmos_lvt l=20n nfin=2
* 2 fins: overpowers the 1-fin latch
Nta lead wa tx vss nmos_lvt l=20n nfin=2
* 3 fins: shared by both transfer paths
Ntu tx en vss vss nmos_lvt l=20n nfin=3

* holding latch
* 1 fin: weak, flipped by the transfer stacks
Nln1 lead leadb vss vss nmos_lvt l=20n nfin=1
* 1 fin: weak, flipped by the transfer stacks
Nlp1 lead leadb vdd vdd pmos_lvt l=20n nfin=1
* 1 fin: weak, flipped by the transfer stacks
Nln2 leadb lead vss vss nmos_lvt l=20n nfin=1
* 1 fin: weak, flipped by the transfer stacks
Nlp2 leadb lead vdd vdd pmos_lvt l=20n nfin=1

Ca a vss {0.15f*cfactor*wirescale}
Cb b vss {0.15f*cfactor*wirescale}
Cwa wa vss {0.15f*cfactor*wirescale}
Cwb wb vss {0.15f*cfactor*wirescale}
Ctx tx vss {0.15f*cfactor*wirescale}
Cuew ue vss {0.15f*cfactor*wirescale}
Cdew de vss {0.15f*cfactor*wirescale}
Cenb enb vss {0.15f*cfactor*wirescale}
Cen en vss {0.15f*cfactor*wirescale}
Cleadb leadb vss {0.15f*cfactor*wirescale}
.ends arbiter
