.subckt dco coarse3 coarse2 coarse1 coarse0 medium4 medium3 medium2 medium1 medium0
+ fine5 fine4 fine3 fine2 fine1 fine0 run outp outn vdd vss

* run gate, side a
* 8 fins at 40n: 7.4 GHz top at tt, low flicker
Npa1 a1 a3 vdd vdd pmos_lvt l=40n nfin=8
* 4 fins: the stopped state settles well within the clear time
Npa1r a1 run vdd vdd pmos_lvt l=20n nfin=4
* 16 fins: the two-high stack matches an 8-fin stage
Nna1 a1 a3 stack_a vss nmos_lvt l=40n nfin=16
* 16 fins at 20n: little loss in series
Nna1r stack_a run vss vss nmos_lvt l=20n nfin=16

* run gate, side b
* 8 fins at 40n: 7.4 GHz top at tt, low flicker
Nnb1 b1 b3 vss vss nmos_lvt l=40n nfin=8
* 4 fins: the stopped state settles well within the clear time
Nnb1r b1 run_bar vss vss nmos_lvt l=20n nfin=4
* 16 fins: the two-high stack matches an 8-fin stage
Npb1 b1 b3 stack_b vdd pmos_lvt l=40n nfin=16
* 16 fins at 20n: little loss in series
Npb1r stack_b run_bar vdd vdd pmos_lvt l=20n nfin=16
* 2 fins: drives the 16-fin head
Nprun run_bar run vdd vdd pmos_lvt l=20n nfin=2
* 2 fins: drives the 16-fin head
Nnrun run_bar run vss vss nmos_lvt l=20n nfin=2

* ring stages 2 and 3
* 8 fins at 40n: 7.4 GHz top at tt, low flicker
Npa2 a2 a1 vdd vdd pmos_lvt l=40n nfin=8
* 8 fins at 40n: 7.4 GHz top at tt, low flicker
Nna2 a2 a1 vss vss nmos_lvt l=40n nfin=8
* 8 fins at 40n: 7.4 GHz top at tt, low flicker
Npa3 a3 a2 vdd vdd pmos_lvt l=40n nfin=8
* 8 fins at 40n: 7.4 GHz top at tt, low flicker
Nna3 a3 a2 vss vss nmos_lvt l=40n nfin=8
* 8 fins at 40n: 7.4 GHz top at tt, low flicker
Npb2 b2 b1 vdd vdd pmos_lvt l=40n nfin=8
* 8 fins at 40n: 7.4 GHz top at tt, low flicker
Nnb2 b2 b1 vss vss nmos_lvt l=40n nfin=8
* 8 fins at 40n: 7.4 GHz top at tt, low flicker
Npb3 b3 b2 vdd vdd pmos_lvt l=40n nfin=8
* 8 fins at 40n: 7.4 GHz top at tt, low flicker
Nnb3 b3 b2 vss vss nmos_lvt l=40n nfin=8

* cross-coupled latches
* 4 fins: half the stage drive holds the sides opposite
Nlpa1 a1 b1 vdd vdd pmos_lvt l=40n nfin=4
* 4 fins: half the stage drive holds the sides opposite
Nlna1 a1 b1 vss vss nmos_lvt l=40n nfin=4
* 4 fins: half the stage drive holds the sides opposite
Nlpb1 b1 a1 vdd vdd pmos_lvt l=40n nfin=4
* 4 fins: half the stage drive holds the sides opposite
Nlnb1 b1 a1 vss vss nmos_lvt l=40n nfin=4
* 4 fins: half the stage drive holds the sides opposite
Nlpa2 a2 b2 vdd vdd pmos_lvt l=40n nfin=4
* 4 fins: half the stage drive holds the sides opposite
Nlna2 a2 b2 vss vss nmos_lvt l=40n nfin=4
* 4 fins: half the stage drive holds the sides opposite
Nlpb2 b2 a2 vdd vdd pmos_lvt l=40n nfin=4
* 4 fins: half the stage drive holds the sides opposite
Nlnb2 b2 a2 vss vss nmos_lvt l=40n nfin=4
* 4 fins: half the stage drive holds the sides opposite
Nlpa3 a3 b3 vdd vdd pmos_lvt l=40n nfin=4
* 4 fins: half the stage drive holds the sides opposite
Nlna3 a3 b3 vss vss nmos_lvt l=40n nfin=4
* 4 fins: half the stage drive holds the sides opposite
Nlpb3 b3 a3 vdd vdd pmos_lvt l=40n nfin=4
* 4 fins: half the stage drive holds the sides opposite
Nlnb3 b3 a3 vss vss nmos_lvt l=40n nfin=4

* output buffers
* 3 fins: light load on the ring
Npoutp1 outp_mid b1 vdd vdd pmos_lvt l=20n nfin=3
* 3 fins: light load on the ring
Nnoutp1 outp_mid b1 vss vss nmos_lvt l=20n nfin=3
* 6 fins: 27 fins of gate and 1 fF of wire at 11 GHz, ff_cold
Npoutp2 outp outp_mid vdd vdd pmos_lvt l=20n nfin=6
* 6 fins: 27 fins of gate and 1 fF of wire at 11 GHz, ff_cold
Nnoutp2 outp outp_mid vss vss nmos_lvt l=20n nfin=6
* 3 fins: light load on the ring
Npoutn1 outn_mid a1 vdd vdd pmos_lvt l=20n nfin=3
* 3 fins: light load on the ring
Nnoutn1 outn_mid a1 vss vss nmos_lvt l=20n nfin=3
* 6 fins: 27 fins of gate and 1 fF of wire at 11 GHz, ff_cold
Npoutn2 outn outn_mid vdd vdd pmos_lvt l=20n nfin=6
* 6 fins: 27 fins of gate and 1 fF of wire at 11 GHz, ff_cold
Nnoutn2 outn outn_mid vss vss nmos_lvt l=20n nfin=6

* coarse band
* 1.455 fF step after the wire and drain in series
Ccoarse0_a1 a1 coarse0_a1 {1.6478f*cfactor}
* 6 fins: 2.0 ps rc when on
Ncoarse0_a1 coarse0_a1 coarse0 vdd vdd pmos_lvt l=20n nfin=6
* 1.455 fF step after the wire and drain in series
Ccoarse0_b1 b1 coarse0_b1 {1.6478f*cfactor}
* 6 fins: 2.0 ps rc when on
Ncoarse0_b1 coarse0_b1 coarse0 vdd vdd pmos_lvt l=20n nfin=6
* 1.455 fF step after the wire and drain in series
Ccoarse0_a2 a2 coarse0_a2 {1.6478f*cfactor}
* 6 fins: 2.0 ps rc when on
Ncoarse0_a2 coarse0_a2 coarse0 vdd vdd pmos_lvt l=20n nfin=6
* 1.455 fF step after the wire and drain in series
Ccoarse0_b2 b2 coarse0_b2 {1.6478f*cfactor}
* 6 fins: 2.0 ps rc when on
Ncoarse0_b2 coarse0_b2 coarse0 vdd vdd pmos_lvt l=20n nfin=6
* 1.455 fF step after the wire and drain in series
Ccoarse0_a3 a3 coarse0_a3 {1.6478f*cfactor}
* 6 fins: 2.0 ps rc when on
Ncoarse0_a3 coarse0_a3 coarse0 vdd vdd pmos_lvt l=20n nfin=6
* 1.455 fF step after the wire and drain in series
Ccoarse0_b3 b3 coarse0_b3 {1.6478f*cfactor}
* 6 fins: 2.0 ps rc when on
Ncoarse0_b3 coarse0_b3 coarse0 vdd vdd pmos_lvt l=20n nfin=6
* 2.909 fF step after the wire and drain in series
Ccoarse1_a1 a1 coarse1_a1 {3.1686f*cfactor}
* 12 fins: 2.0 ps rc when on
Ncoarse1_a1 coarse1_a1 coarse1 vdd vdd pmos_lvt l=20n nfin=12
* 2.909 fF step after the wire and drain in series
Ccoarse1_b1 b1 coarse1_b1 {3.1686f*cfactor}
* 12 fins: 2.0 ps rc when on
Ncoarse1_b1 coarse1_b1 coarse1 vdd vdd pmos_lvt l=20n nfin=12
* 2.909 fF step after the wire and drain in series
Ccoarse1_a2 a2 coarse1_a2 {3.1686f*cfactor}
* 12 fins: 2.0 ps rc when on
Ncoarse1_a2 coarse1_a2 coarse1 vdd vdd pmos_lvt l=20n nfin=12
* 2.909 fF step after the wire and drain in series
Ccoarse1_b2 b2 coarse1_b2 {3.1686f*cfactor}
* 12 fins: 2.0 ps rc when on
Ncoarse1_b2 coarse1_b2 coarse1 vdd vdd pmos_lvt l=20n nfin=12
* 2.909 fF step after the wire and drain in series
Ccoarse1_a3 a3 coarse1_a3 {3.1686f*cfactor}
* 12 fins: 2.0 ps rc when on
Ncoarse1_a3 coarse1_a3 coarse1 vdd vdd pmos_lvt l=20n nfin=12
* 2.909 fF step after the wire and drain in series
Ccoarse1_b3 b3 coarse1_b3 {3.1686f*cfactor}
* 12 fins: 2.0 ps rc when on
Ncoarse1_b3 coarse1_b3 coarse1 vdd vdd pmos_lvt l=20n nfin=12
* 5.818 fF step after the wire and drain in series
Ccoarse2_a1 a1 coarse2_a1 {6.2024f*cfactor}
* 23 fins: 2.0 ps rc when on
Ncoarse2_a1 coarse2_a1 coarse2 vdd vdd pmos_lvt l=20n nfin=23
* 5.818 fF step after the wire and drain in series
Ccoarse2_b1 b1 coarse2_b1 {6.2024f*cfactor}
* 23 fins: 2.0 ps rc when on
Ncoarse2_b1 coarse2_b1 coarse2 vdd vdd pmos_lvt l=20n nfin=23
* 5.818 fF step after the wire and drain in series
Ccoarse2_a2 a2 coarse2_a2 {6.2024f*cfactor}
* 23 fins: 2.0 ps rc when on
Ncoarse2_a2 coarse2_a2 coarse2 vdd vdd pmos_lvt l=20n nfin=23
* 5.818 fF step after the wire and drain in series
Ccoarse2_b2 b2 coarse2_b2 {6.2024f*cfactor}
* 23 fins: 2.0 ps rc when on
Ncoarse2_b2 coarse2_b2 coarse2 vdd vdd pmos_lvt l=20n nfin=23
* 5.818 fF step after the wire and drain in series
Ccoarse2_a3 a3 coarse2_a3 {6.2024f*cfactor}
* 23 fins: 2.0 ps rc when on
Ncoarse2_a3 coarse2_a3 coarse2 vdd vdd pmos_lvt l=20n nfin=23
* 5.818 fF step after the wire and drain in series
Ccoarse2_b3 b3 coarse2_b3 {6.2024f*cfactor}
* 23 fins: 2.0 ps rc when on
Ncoarse2_b3 coarse2_b3 coarse2 vdd vdd pmos_lvt l=20n nfin=23
* 11.636 fF step after the wire and drain in series
Ccoarse3_a1 a1 coarse3_a1 {12.2657f*cfactor}
* 45 fins: 2.0 ps rc when on
Ncoarse3_a1 coarse3_a1 coarse3 vdd vdd pmos_lvt l=20n nfin=45
* 11.636 fF step after the wire and drain in series
Ccoarse3_b1 b1 coarse3_b1 {12.2657f*cfactor}
* 45 fins: 2.0 ps rc when on
Ncoarse3_b1 coarse3_b1 coarse3 vdd vdd pmos_lvt l=20n nfin=45
* 11.636 fF step after the wire and drain in series
Ccoarse3_a2 a2 coarse3_a2 {12.2657f*cfactor}
* 45 fins: 2.0 ps rc when on
Ncoarse3_a2 coarse3_a2 coarse3 vdd vdd pmos_lvt l=20n nfin=45
* 11.636 fF step after the wire and drain in series
Ccoarse3_b2 b2 coarse3_b2 {12.2657f*cfactor}
* 45 fins: 2.0 ps rc when on
Ncoarse3_b2 coarse3_b2 coarse3 vdd vdd pmos_lvt l=20n nfin=45
* 11.636 fF step after the wire and drain in series
Ccoarse3_a3 a3 coarse3_a3 {12.2657f*cfactor}
* 45 fins: 2.0 ps rc when on
Ncoarse3_a3 coarse3_a3 coarse3 vdd vdd pmos_lvt l=20n nfin=45
* 11.636 fF step after the wire and drain in series
Ccoarse3_b3 b3 coarse3_b3 {12.2657f*cfactor}
* 45 fins: 2.0 ps rc when on
Ncoarse3_b3 coarse3_b3 coarse3 vdd vdd pmos_lvt l=20n nfin=45

* medium band
* 0.382 fF step after the wire and drain in series
Cmedium0_a2 a2 medium0_a2 {0.5101f*cfactor}
* 2 fins: 1.9 ps rc when on
Nmedium0_a2 medium0_a2 medium0 vdd vdd pmos_lvt l=20n nfin=2
* 0.382 fF step after the wire and drain in series
Cmedium0_b2 b2 medium0_b2 {0.5101f*cfactor}
* 2 fins: 1.9 ps rc when on
Nmedium0_b2 medium0_b2 medium0 vdd vdd pmos_lvt l=20n nfin=2
* 0.764 fF step after the wire and drain in series
Cmedium1_a2 a2 medium1_a2 {0.9201f*cfactor}
* 3 fins: 2.3 ps rc when on
Nmedium1_a2 medium1_a2 medium1 vdd vdd pmos_lvt l=20n nfin=3
* 0.764 fF step after the wire and drain in series
Cmedium1_b2 b2 medium1_b2 {0.9201f*cfactor}
* 3 fins: 2.3 ps rc when on
Nmedium1_b2 medium1_b2 medium1 vdd vdd pmos_lvt l=20n nfin=3
* 1.527 fF step after the wire and drain in series
Cmedium2_a2 a2 medium2_a2 {1.7241f*cfactor}
* 6 fins: 2.1 ps rc when on
Nmedium2_a2 medium2_a2 medium2 vdd vdd pmos_lvt l=20n nfin=6
* 1.527 fF step after the wire and drain in series
Cmedium2_b2 b2 medium2_b2 {1.7241f*cfactor}
* 6 fins: 2.1 ps rc when on
Nmedium2_b2 medium2_b2 medium2 vdd vdd pmos_lvt l=20n nfin=6
* 3.055 fF step after the wire and drain in series
Cmedium3_a2 a2 medium3_a2 {3.3204f*cfactor}
* 12 fins: 2.0 ps rc when on
Nmedium3_a2 medium3_a2 medium3 vdd vdd pmos_lvt l=20n nfin=12
* 3.055 fF step after the wire and drain in series
Cmedium3_b2 b2 medium3_b2 {3.3204f*cfactor}
* 12 fins: 2.0 ps rc when on
Nmedium3_b2 medium3_b2 medium3 vdd vdd pmos_lvt l=20n nfin=12
* 6.109 fF step after the wire and drain in series
Cmedium4_a2 a2 medium4_a2 {6.5056f*cfactor}
* 24 fins: 2.0 ps rc when on
Nmedium4_a2 medium4_a2 medium4 vdd vdd pmos_lvt l=20n nfin=24
* 6.109 fF step after the wire and drain in series
Cmedium4_b2 b2 medium4_b2 {6.5056f*cfactor}
* 24 fins: 2.0 ps rc when on
Nmedium4_b2 medium4_b2 medium4 vdd vdd pmos_lvt l=20n nfin=24

* fine band
* 0.039 fF step after the wire and drain in series
Cfine0_a3 a3 fine0_a3 {0.0987f*cfactor}
* 1 fin: 0.7 ps rc when on
Nfine0_a3 fine0_a3 fine0 vdd vdd pmos_lvt l=20n nfin=1
* 0.077 fF step after the wire and drain in series
Cfine1_a3 a3 fine1_a3 {0.1549f*cfactor}
* 1 fin: 1.1 ps rc when on
Nfine1_a3 fine1_a3 fine1 vdd vdd pmos_lvt l=20n nfin=1
* 0.154 fF step after the wire and drain in series
Cfine2_a3 a3 fine2_a3 {0.2523f*cfactor}
* 1 fin: 1.9 ps rc when on
Nfine2_a3 fine2_a3 fine2 vdd vdd pmos_lvt l=20n nfin=1
* 0.308 fF step after the wire and drain in series
Cfine3_a3 a3 fine3_a3 {0.4291f*cfactor}
* 2 fins: 1.6 ps rc when on
Nfine3_a3 fine3_a3 fine3 vdd vdd pmos_lvt l=20n nfin=2
* 0.617 fF step after the wire and drain in series
Cfine4_a3 a3 fine4_a3 {0.7637f*cfactor}
* 3 fins: 1.9 ps rc when on
Nfine4_a3 fine4_a3 fine4 vdd vdd pmos_lvt l=20n nfin=3
* 1.233 fF step after the wire and drain in series
Cfine5_a3 a3 fine5_a3 {1.4158f*cfactor}
* 5 fins: 2.1 ps rc when on
Nfine5_a3 fine5_a3 fine5 vdd vdd pmos_lvt l=20n nfin=5

* fixed load
* sets the top of the range, 7.4 GHz at tt
Cfix_a1 a1 vss {3.3f*cfactor}
* sets the top of the range, 7.4 GHz at tt
Cfix_b1 b1 vss {3.3f*cfactor}
* sets the top of the range, 7.4 GHz at tt
Cfix_a2 a2 vss {3.3f*cfactor}
* sets the top of the range, 7.4 GHz at tt
Cfix_b2 b2 vss {3.3f*cfactor}
* sets the top of the range, 7.4 GHz at tt
Cfix_a3 a3 vss {3.3f*cfactor}
* sets the top of the range, 7.4 GHz at tt
Cfix_b3 b3 vss {3.3f*cfactor}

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
