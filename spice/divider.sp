* junction terms per fin: 27 nm x 34 nm and 2 x (27 + 34) nm, times nfin
.subckt divider in ratio4 ratio3 ratio2 ratio1 ratio0 clear fb vdd vss

* four 2/3 cells, ratio = 16 ratio4 + 8 ratio3 + 4 ratio2 + 2 ratio1 + ratio0
Xcell0 in ratio0 mod1 out0 mod0 vdd vss div23
Xcell1 out0 ratio1 mod2 out1 mod1 vdd vss div23
Xcell2 out1 ratio2 mod3x out2 mod2 vdd vss div23
Xcell3 out2 ratio3 vdd out3 mod3 vdd vss div23

* range extension: with ratio4 low the last cell is skipped
* 1 fin: static select
Nsn ratio4b ratio4 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: static select
Nsp ratio4b ratio4 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: pass device, the low level of 0.2 V still turns the pmos branch on
Nxp mod3x ratio4b mod3 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: holds the skipped cell's modulus input high
Nxh mod3x ratio4 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* output from the last active cell
* 1 fin: pass gate into one inverter
Nfan fbx ratio4 out3 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: pass gate into one inverter
Nfap fbx ratio4b out3 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: pass gate into one inverter
Nfbn fbx ratio4b out2 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: pass gate into one inverter
Nfbp fbx ratio4 out2 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: light load on the cell outputs
Nb1n fbb fbx vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: light load on the cell outputs
Nb1p fbb fbx vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* fb is held high until the start latch is set, which hides the start ripple from the detector
* 3 fins: 1 fF of wire and the detector input in about 10 ps
Nb2p fb fbb vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07
* 1 fin: only holds fb high until the latch is set
Nb3p fb armed vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 4 fins: two-high stack, falling edge is not timed
Nb2n fb fbb sfb vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
* 4 fins: two-high stack, falling edge is not timed
Nb3n sfb armed vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07

* clear: every cell output low, so every clock is low
* 1 fin: cell outputs float while their clocks are low
Nc0 out0 clear vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: cell outputs float while their clocks are low
Nc1 out1 clear vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: cell outputs float while their clocks are low
Nc2 out2 clear vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: cell outputs float while their clocks are low
Nc3 out3 clear vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* start latch, nor pair: reset by clear, set once fbx has risen
* the first rising edge of in after clear toggles every cell high, the state right after
* a counted output edge, so it is not counted and fb first rises on edge n + 1.
* fb stays high through that ripple because armed rises two gates after fbx.
* 1 fin: static, not timed
Nlp1 la clear vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: static, not timed
Nlp2 armed armedb la vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: static, not timed
Nln1 armed clear vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: static, not timed
Nln2 armed armedb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: light load on fbx
Nlp3 lb fbx vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: static, not timed
Nlp4 armedb armed lb vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: light load on fbx
Nln3 armedb fbx vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: static, not timed
Nln4 armedb armed vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

Cout0 out0 vss {0.15f*cfactor*wirescale}
Cout1 out1 vss {0.15f*cfactor*wirescale}
Cout2 out2 vss {0.15f*cfactor*wirescale}
Cout3 out3 vss {0.15f*cfactor*wirescale}
Cmod0 mod0 vss {0.15f*cfactor*wirescale}
Cmod1 mod1 vss {0.15f*cfactor*wirescale}
Cmod2 mod2 vss {0.15f*cfactor*wirescale}
Cmod3 mod3 vss {0.15f*cfactor*wirescale}
Cmod3x mod3x vss {0.15f*cfactor*wirescale}
Cratio4b ratio4b vss {0.15f*cfactor*wirescale}
Cfbx fbx vss {0.15f*cfactor*wirescale}
Cfbb fbb vss {0.15f*cfactor*wirescale}
Carmed armed vss {0.15f*cfactor*wirescale}
Carmedb armedb vss {0.15f*cfactor*wirescale}
Cla la vss {0.15f*cfactor*wirescale}
Clb lb vss {0.15f*cfactor*wirescale}
Csfb sfb vss {0.15f*cfactor*wirescale}
.ends divider
