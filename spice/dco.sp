* junction terms per fin: 27 nm x 34 nm and 2 x (27 + 34) nm, times nfin
.subckt dco coarse3 coarse2 coarse1 coarse0 medium4 medium3 medium2 medium1 medium0
+ fine5 fine4 fine3 fine2 fine1 fine0 run outp outn vdd vss

* run gate, side a
* 8 fins at 40n: 7.4 GHz top at tt, low flicker
Npa1 a1 a3 vdd vdd pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
* 4 fins: the stopped state settles well within the clear time
Npa1r a1 run vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
* 16 fins: the two-high stack matches an 8-fin stage
Nna1 a1 a3 stack_a vss nmos_lvt l=40n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06
* 16 fins at 20n: little loss in series
Nna1r stack_a run vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06

* run gate, side b
* 8 fins at 40n: 7.4 GHz top at tt, low flicker
Nnb1 b1 b3 vss vss nmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
* 4 fins: the stopped state settles well within the clear time
Nnb1r b1 run_bar vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
* 16 fins: the two-high stack matches an 8-fin stage
Npb1 b1 b3 stack_b vdd pmos_lvt l=40n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06
* 16 fins at 20n: little loss in series
Npb1r stack_b run_bar vdd vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06
* 2 fins: drives the 16-fin head
Nprun run_bar run vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 2 fins: drives the 16-fin head
Nnrun run_bar run vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07

* ring stages 2 and 3
* 8 fins at 40n: 7.4 GHz top at tt, low flicker
Npa2 a2 a1 vdd vdd pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
* 8 fins at 40n: 7.4 GHz top at tt, low flicker
Nna2 a2 a1 vss vss nmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
* 8 fins at 40n: 7.4 GHz top at tt, low flicker
Npa3 a3 a2 vdd vdd pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
* 8 fins at 40n: 7.4 GHz top at tt, low flicker
Nna3 a3 a2 vss vss nmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
* 8 fins at 40n: 7.4 GHz top at tt, low flicker
Npb2 b2 b1 vdd vdd pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
* 8 fins at 40n: 7.4 GHz top at tt, low flicker
Nnb2 b2 b1 vss vss nmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
* 8 fins at 40n: 7.4 GHz top at tt, low flicker
Npb3 b3 b2 vdd vdd pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
* 8 fins at 40n: 7.4 GHz top at tt, low flicker
Nnb3 b3 b2 vss vss nmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07

* cross-coupled latches
* 4 fins: half the stage drive holds the sides opposite
Nlpa1 a1 b1 vdd vdd pmos_lvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
* 4 fins: half the stage drive holds the sides opposite
Nlna1 a1 b1 vss vss nmos_lvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
* 4 fins: half the stage drive holds the sides opposite
Nlpb1 b1 a1 vdd vdd pmos_lvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
* 4 fins: half the stage drive holds the sides opposite
Nlnb1 b1 a1 vss vss nmos_lvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
* 4 fins: half the stage drive holds the sides opposite
Nlpa2 a2 b2 vdd vdd pmos_lvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
* 4 fins: half the stage drive holds the sides opposite
Nlna2 a2 b2 vss vss nmos_lvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
* 4 fins: half the stage drive holds the sides opposite
Nlpb2 b2 a2 vdd vdd pmos_lvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
* 4 fins: half the stage drive holds the sides opposite
Nlnb2 b2 a2 vss vss nmos_lvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
* 4 fins: half the stage drive holds the sides opposite
Nlpa3 a3 b3 vdd vdd pmos_lvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
* 4 fins: half the stage drive holds the sides opposite
Nlna3 a3 b3 vss vss nmos_lvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
* 4 fins: half the stage drive holds the sides opposite
Nlpb3 b3 a3 vdd vdd pmos_lvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
* 4 fins: half the stage drive holds the sides opposite
Nlnb3 b3 a3 vss vss nmos_lvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07

* output buffers
* 3 fins: light load on the ring
Npoutp1 outp_mid b1 vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07
* 3 fins: light load on the ring
Nnoutp1 outp_mid b1 vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07
* 6 fins: 27 fins of gate and 1 fF of wire at 10.8 GHz, ff_cold
Npoutp2 outp outp_mid vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=7.32e-07 pdej=7.32e-07
* 6 fins: 27 fins of gate and 1 fF of wire at 10.8 GHz, ff_cold
Nnoutp2 outp outp_mid vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=7.32e-07 pdej=7.32e-07
* 3 fins: light load on the ring
Npoutn1 outn_mid a1 vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07
* 3 fins: light load on the ring
Nnoutn1 outn_mid a1 vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07
* 6 fins: 27 fins of gate and 1 fF of wire at 10.8 GHz, ff_cold
Npoutn2 outn outn_mid vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=7.32e-07 pdej=7.32e-07
* 6 fins: 27 fins of gate and 1 fF of wire at 10.8 GHz, ff_cold
Nnoutn2 outn outn_mid vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=7.32e-07 pdej=7.32e-07

* bands: each step is its capacitor less the capacitor's value when the switch is off, in series with
* 0.15 fF of wire and, a fin of switch, 0.061 fF of junction (CJS and CJSWS at zero bias) and 0.011 fF
* of overlap. Each coarse and medium switch takes 4 to 6 ps of rc when on, at about 7.4 kOhm a fin: a
* wider switch adds more junction to every node at the top code, which sets the top of the range
* (5.1 GHz at ss_hot). No fixed capacitor: with the bands off, the ring's own junctions and gates and
* the band capacitors in series with their off switches set the top of the range
* coarse band
* 1.455 fF step when the switch turns on
Ccoarse0_a1 a1 coarse0_a1 {1.7597f*cfactor}
* 3 fins: 4.3 ps rc when on
Ncoarse0_a1 coarse0_a1 coarse0 vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07
* 1.455 fF step when the switch turns on
Ccoarse0_b1 b1 coarse0_b1 {1.7597f*cfactor}
* 3 fins: 4.3 ps rc when on
Ncoarse0_b1 coarse0_b1 coarse0 vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07
* 1.455 fF step when the switch turns on
Ccoarse0_a2 a2 coarse0_a2 {1.7597f*cfactor}
* 3 fins: 4.3 ps rc when on
Ncoarse0_a2 coarse0_a2 coarse0 vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07
* 1.455 fF step when the switch turns on
Ccoarse0_b2 b2 coarse0_b2 {1.7597f*cfactor}
* 3 fins: 4.3 ps rc when on
Ncoarse0_b2 coarse0_b2 coarse0 vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07
* 1.455 fF step when the switch turns on
Ccoarse0_a3 a3 coarse0_a3 {1.7597f*cfactor}
* 3 fins: 4.3 ps rc when on
Ncoarse0_a3 coarse0_a3 coarse0 vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07
* 1.455 fF step when the switch turns on
Ccoarse0_b3 b3 coarse0_b3 {1.7597f*cfactor}
* 3 fins: 4.3 ps rc when on
Ncoarse0_b3 coarse0_b3 coarse0 vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07
* 2.909 fF step when the switch turns on
Ccoarse1_a1 a1 coarse1_a1 {3.3549f*cfactor}
* 5 fins: 5.0 ps rc when on
Ncoarse1_a1 coarse1_a1 coarse1 vdd vdd pmos_lvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=6.1e-07 pdej=6.1e-07
* 2.909 fF step when the switch turns on
Ccoarse1_b1 b1 coarse1_b1 {3.3549f*cfactor}
* 5 fins: 5.0 ps rc when on
Ncoarse1_b1 coarse1_b1 coarse1 vdd vdd pmos_lvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=6.1e-07 pdej=6.1e-07
* 2.909 fF step when the switch turns on
Ccoarse1_a2 a2 coarse1_a2 {3.3549f*cfactor}
* 5 fins: 5.0 ps rc when on
Ncoarse1_a2 coarse1_a2 coarse1 vdd vdd pmos_lvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=6.1e-07 pdej=6.1e-07
* 2.909 fF step when the switch turns on
Ccoarse1_b2 b2 coarse1_b2 {3.3549f*cfactor}
* 5 fins: 5.0 ps rc when on
Ncoarse1_b2 coarse1_b2 coarse1 vdd vdd pmos_lvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=6.1e-07 pdej=6.1e-07
* 2.909 fF step when the switch turns on
Ccoarse1_a3 a3 coarse1_a3 {3.3549f*cfactor}
* 5 fins: 5.0 ps rc when on
Ncoarse1_a3 coarse1_a3 coarse1 vdd vdd pmos_lvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=6.1e-07 pdej=6.1e-07
* 2.909 fF step when the switch turns on
Ccoarse1_b3 b3 coarse1_b3 {3.3549f*cfactor}
* 5 fins: 5.0 ps rc when on
Ncoarse1_b3 coarse1_b3 coarse1 vdd vdd pmos_lvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=6.1e-07 pdej=6.1e-07
* 5.818 fF step when the switch turns on
Ccoarse2_a1 a1 coarse2_a1 {6.5933f*cfactor}
* 10 fins: 4.9 ps rc when on
Ncoarse2_a1 coarse2_a1 coarse2 vdd vdd pmos_lvt l=20n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=1.22e-06 pdej=1.22e-06
* 5.818 fF step when the switch turns on
Ccoarse2_b1 b1 coarse2_b1 {6.5933f*cfactor}
* 10 fins: 4.9 ps rc when on
Ncoarse2_b1 coarse2_b1 coarse2 vdd vdd pmos_lvt l=20n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=1.22e-06 pdej=1.22e-06
* 5.818 fF step when the switch turns on
Ccoarse2_a2 a2 coarse2_a2 {6.5933f*cfactor}
* 10 fins: 4.9 ps rc when on
Ncoarse2_a2 coarse2_a2 coarse2 vdd vdd pmos_lvt l=20n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=1.22e-06 pdej=1.22e-06
* 5.818 fF step when the switch turns on
Ccoarse2_b2 b2 coarse2_b2 {6.5933f*cfactor}
* 10 fins: 4.9 ps rc when on
Ncoarse2_b2 coarse2_b2 coarse2 vdd vdd pmos_lvt l=20n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=1.22e-06 pdej=1.22e-06
* 5.818 fF step when the switch turns on
Ccoarse2_a3 a3 coarse2_a3 {6.5933f*cfactor}
* 10 fins: 4.9 ps rc when on
Ncoarse2_a3 coarse2_a3 coarse2 vdd vdd pmos_lvt l=20n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=1.22e-06 pdej=1.22e-06
* 5.818 fF step when the switch turns on
Ccoarse2_b3 b3 coarse2_b3 {6.5933f*cfactor}
* 10 fins: 4.9 ps rc when on
Ncoarse2_b3 coarse2_b3 coarse2 vdd vdd pmos_lvt l=20n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=1.22e-06 pdej=1.22e-06
* 11.636 fF step when the switch turns on
Ccoarse3_a1 a1 coarse3_a1 {13.0672f*cfactor}
* 20 fins: 4.8 ps rc when on
Ncoarse3_a1 coarse3_a1 coarse3 vdd vdd pmos_lvt l=20n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
* 11.636 fF step when the switch turns on
Ccoarse3_b1 b1 coarse3_b1 {13.0672f*cfactor}
* 20 fins: 4.8 ps rc when on
Ncoarse3_b1 coarse3_b1 coarse3 vdd vdd pmos_lvt l=20n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
* 11.636 fF step when the switch turns on
Ccoarse3_a2 a2 coarse3_a2 {13.0672f*cfactor}
* 20 fins: 4.8 ps rc when on
Ncoarse3_a2 coarse3_a2 coarse3 vdd vdd pmos_lvt l=20n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
* 11.636 fF step when the switch turns on
Ccoarse3_b2 b2 coarse3_b2 {13.0672f*cfactor}
* 20 fins: 4.8 ps rc when on
Ncoarse3_b2 coarse3_b2 coarse3 vdd vdd pmos_lvt l=20n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
* 11.636 fF step when the switch turns on
Ccoarse3_a3 a3 coarse3_a3 {13.0672f*cfactor}
* 20 fins: 4.8 ps rc when on
Ncoarse3_a3 coarse3_a3 coarse3 vdd vdd pmos_lvt l=20n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
* 11.636 fF step when the switch turns on
Ccoarse3_b3 b3 coarse3_b3 {13.0672f*cfactor}
* 20 fins: 4.8 ps rc when on
Ncoarse3_b3 coarse3_b3 coarse3 vdd vdd pmos_lvt l=20n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06

* medium band: 15 medium and 31 fine steps span 1.29 coarse steps at ss_hot, where the coarse
* step is widest near the top of the range
* 0.439 fF step when the switch turns on
Cmedium0_a2 a2 medium0_a2 {0.6019f*cfactor}
* 1 fin: 4.5 ps rc when on
Nmedium0_a2 medium0_a2 medium0 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 0.439 fF step when the switch turns on
Cmedium0_b2 b2 medium0_b2 {0.6019f*cfactor}
* 1 fin: 4.5 ps rc when on
Nmedium0_b2 medium0_b2 medium0 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 0.879 fF step when the switch turns on
Cmedium1_a2 a2 medium1_a2 {1.1122f*cfactor}
* 2 fins: 4.1 ps rc when on
Nmedium1_a2 medium1_a2 medium1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 0.879 fF step when the switch turns on
Cmedium1_b2 b2 medium1_b2 {1.1122f*cfactor}
* 2 fins: 4.1 ps rc when on
Nmedium1_b2 medium1_b2 medium1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 1.756 fF step when the switch turns on
Cmedium2_a2 a2 medium2_a2 {2.0689f*cfactor}
* 3 fins: 5.1 ps rc when on
Nmedium2_a2 medium2_a2 medium2 vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07
* 1.756 fF step when the switch turns on
Cmedium2_b2 b2 medium2_b2 {2.0689f*cfactor}
* 3 fins: 5.1 ps rc when on
Nmedium2_b2 medium2_b2 medium2 vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07
* 3.513 fF step when the switch turns on
Cmedium3_a2 a2 medium3_a2 {4.0257f*cfactor}
* 6 fins: 5.0 ps rc when on
Nmedium3_a2 medium3_a2 medium3 vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=7.32e-07 pdej=7.32e-07
* 3.513 fF step when the switch turns on
Cmedium3_b2 b2 medium3_b2 {4.0257f*cfactor}
* 6 fins: 5.0 ps rc when on
Nmedium3_b2 medium3_b2 medium3 vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=7.32e-07 pdej=7.32e-07
* 7.025 fF step when the switch turns on
Cmedium4_a2 a2 medium4_a2 {7.9325f*cfactor}
* 12 fins: 4.9 ps rc when on
Nmedium4_a2 medium4_a2 medium4 vdd vdd pmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=1.464e-06 pdej=1.464e-06
* 7.025 fF step when the switch turns on
Cmedium4_b2 b2 medium4_b2 {7.9325f*cfactor}
* 12 fins: 4.9 ps rc when on
Nmedium4_b2 medium4_b2 medium4 vdd vdd pmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=1.464e-06 pdej=1.464e-06

* fine band
* every switch has a like rc when on, so each bit loses about the same share of its step
* 0.039 fF step when the switch turns on
Cfine0_a3 a3 fine0_a3 {0.1147f*cfactor}
* 1 fin: 0.8 ps rc when on
Nfine0_a3 fine0_a3 fine0 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 0.077 fF step when the switch turns on
Cfine1_a3 a3 fine1_a3 {0.1764f*cfactor}
* 1 fin: 1.3 ps rc when on
Nfine1_a3 fine1_a3 fine1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 0.154 fF step when the switch turns on
Cfine2_a3 a3 fine2_a3 {0.3064f*cfactor}
* 2 fins: 1.1 ps rc when on
Nfine2_a3 fine2_a3 fine2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 0.308 fF step when the switch turns on
Cfine3_a3 a3 fine3_a3 {0.5290f*cfactor}
* 3 fins: 1.3 ps rc when on
Nfine3_a3 fine3_a3 fine3 vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07
* 0.617 fF step when the switch turns on
Cfine4_a3 a3 fine4_a3 {0.9583f*cfactor}
* 5 fins: 1.4 ps rc when on
Nfine4_a3 fine4_a3 fine4 vdd vdd pmos_lvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=6.1e-07 pdej=6.1e-07
* 1.233 fF step when the switch turns on
Cfine5_a3 a3 fine5_a3 {1.8042f*cfactor}
* 9 fins: 1.5 ps rc when on
Nfine5_a3 fine5_a3 fine5 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=1.098e-06 pdej=1.098e-06

* wire loads
Cw_a1 a1 vss {0.15f*cfactor*wirescale}
Cw_a2 a2 vss {0.15f*cfactor*wirescale}
Cw_a3 a3 vss {0.15f*cfactor*wirescale}
Cw_b1 b1 vss {0.15f*cfactor*wirescale}
Cw_b2 b2 vss {0.15f*cfactor*wirescale}
Cw_b3 b3 vss {0.15f*cfactor*wirescale}
Cw_stack_a stack_a vss {0.15f*cfactor*wirescale}
Cw_stack_b stack_b vss {0.15f*cfactor*wirescale}
Cw_run_bar run_bar vss {0.15f*cfactor*wirescale}
Cw_outp_mid outp_mid vss {0.15f*cfactor*wirescale}
Cw_outn_mid outn_mid vss {0.15f*cfactor*wirescale}
Cw_coarse0_a1 coarse0_a1 vss {0.15f*cfactor*wirescale}
Cw_coarse0_b1 coarse0_b1 vss {0.15f*cfactor*wirescale}
Cw_coarse0_a2 coarse0_a2 vss {0.15f*cfactor*wirescale}
Cw_coarse0_b2 coarse0_b2 vss {0.15f*cfactor*wirescale}
Cw_coarse0_a3 coarse0_a3 vss {0.15f*cfactor*wirescale}
Cw_coarse0_b3 coarse0_b3 vss {0.15f*cfactor*wirescale}
Cw_coarse1_a1 coarse1_a1 vss {0.15f*cfactor*wirescale}
Cw_coarse1_b1 coarse1_b1 vss {0.15f*cfactor*wirescale}
Cw_coarse1_a2 coarse1_a2 vss {0.15f*cfactor*wirescale}
Cw_coarse1_b2 coarse1_b2 vss {0.15f*cfactor*wirescale}
Cw_coarse1_a3 coarse1_a3 vss {0.15f*cfactor*wirescale}
Cw_coarse1_b3 coarse1_b3 vss {0.15f*cfactor*wirescale}
Cw_coarse2_a1 coarse2_a1 vss {0.15f*cfactor*wirescale}
Cw_coarse2_b1 coarse2_b1 vss {0.15f*cfactor*wirescale}
Cw_coarse2_a2 coarse2_a2 vss {0.15f*cfactor*wirescale}
Cw_coarse2_b2 coarse2_b2 vss {0.15f*cfactor*wirescale}
Cw_coarse2_a3 coarse2_a3 vss {0.15f*cfactor*wirescale}
Cw_coarse2_b3 coarse2_b3 vss {0.15f*cfactor*wirescale}
Cw_coarse3_a1 coarse3_a1 vss {0.15f*cfactor*wirescale}
Cw_coarse3_b1 coarse3_b1 vss {0.15f*cfactor*wirescale}
Cw_coarse3_a2 coarse3_a2 vss {0.15f*cfactor*wirescale}
Cw_coarse3_b2 coarse3_b2 vss {0.15f*cfactor*wirescale}
Cw_coarse3_a3 coarse3_a3 vss {0.15f*cfactor*wirescale}
Cw_coarse3_b3 coarse3_b3 vss {0.15f*cfactor*wirescale}
Cw_medium0_a2 medium0_a2 vss {0.15f*cfactor*wirescale}
Cw_medium0_b2 medium0_b2 vss {0.15f*cfactor*wirescale}
Cw_medium1_a2 medium1_a2 vss {0.15f*cfactor*wirescale}
Cw_medium1_b2 medium1_b2 vss {0.15f*cfactor*wirescale}
Cw_medium2_a2 medium2_a2 vss {0.15f*cfactor*wirescale}
Cw_medium2_b2 medium2_b2 vss {0.15f*cfactor*wirescale}
Cw_medium3_a2 medium3_a2 vss {0.15f*cfactor*wirescale}
Cw_medium3_b2 medium3_b2 vss {0.15f*cfactor*wirescale}
Cw_medium4_a2 medium4_a2 vss {0.15f*cfactor*wirescale}
Cw_medium4_b2 medium4_b2 vss {0.15f*cfactor*wirescale}
Cw_fine0_a3 fine0_a3 vss {0.15f*cfactor*wirescale}
Cw_fine1_a3 fine1_a3 vss {0.15f*cfactor*wirescale}
Cw_fine2_a3 fine2_a3 vss {0.15f*cfactor*wirescale}
Cw_fine3_a3 fine3_a3 vss {0.15f*cfactor*wirescale}
Cw_fine4_a3 fine4_a3 vss {0.15f*cfactor*wirescale}
Cw_fine5_a3 fine5_a3 vss {0.15f*cfactor*wirescale}
.ends dco
