* junction terms per fin: 27 nm x 34 nm and 2 x (27 + 34) nm, times nfin
.subckt pfd_nand a b y vdd vss
* 2 fins: fall of the clock edge, a on top of the stack
Nna y a nb vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 2 fins: stack pair
Nnb nb b vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 2 fins: rise roughly matched to the stacked fall
Npa y a vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 2 fins: rise roughly matched to the stacked fall
Npb y b vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
.ends pfd_nand

.subckt pfd_flop clk rst rstb q vdd vss
* master, armed while clk is low
* 1 fin: arms within the 2 ns low phase
Nma ma rst vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: light load on the clock
Nmb m clk ma vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 2 fins: clears m inside the reset pulse, off-state leakage holds m low
Nmc m rst vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07

* slave, set on the rising clock edge
* 2 fins: clock to q about 10 ps
Nsa s clk sa vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 2 fins: stack pair
Nsb sa m vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 2 fins: reset edge of the up and dn pulses
Nsc s rstb vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07

* keepers
* 1 fin stacked: loses to the slave stack
Nka s q ka vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin stacked: loses to the slave stack
Nkb ka q vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: holds s low, cut off by the reset so the reset never fights it
Nkc s q kc vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: cuts the keeper during the reset
Nkd kc rstb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* output into the arbiter and the reset gate
* 2 fins: up and dn fall at the end of the reset
Nqa q s vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 3 fins: rise into about 1.5 fF, the edge the arbiter compares
Nqb q s vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07

Cm m vss {0.15f*cfactor*wirescale}
Cs s vss {0.15f*cfactor*wirescale}
.ends pfd_flop

.subckt pfd ref fb clear replica up dn vdd vss
* replica select
* 1 fin: static select
Nsn replicab replica vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: static select
Nsp replicab replica vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* reference mux
Xrefx ref replicab refx vdd vss pfd_nand
Xrefc refx refy refclk vdd vss pfd_nand

* feedback copy of the mux
Xfbx fb vdd fbx vdd vss pfd_nand
Xfbc fbx vdd fbclk vdd vss pfd_nand
* 2 fins each: gate load of the replica input that ref also carries
Nfdn fbd fb vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nfdp fbd fb vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07

* replica of the release path: flop stack and output
Xrep0 ref replica rep0 vdd vss pfd_nand
* 2 fins: copy of the release output stage
Nr1n rep1 rep0 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 4 fins: copy of the release output stage
Nr1p rep1 rep0 vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
* copy of the dco run pin gates (18 n and 6 p fins) and its 1 fF port wire
* 18 fins: dco run pin, n side
Nrgn vss rep1 vss vss nmos_lvt l=20n nfin=18 asej=1.652e-14 adej=1.652e-14 psej=2.196e-06 pdej=2.196e-06
* 6 fins: dco run pin, p side
Nrgp vdd rep1 vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=7.32e-07 pdej=7.32e-07
Crunw rep1 vss {1f*cfactor*wirescale}

* replica of the ring start, dco buffer and divider latency
* gates into gate loads, so the delay follows transistor speed alone as the ring start and the
* divider latency do, without the wire factor that an rc section or a capacitor would add
* 2 fins: slow stage, 1 fin spread the replica over 16 ps across the mismatch seeds at ss_hot
Nr2n rep2 rep1 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 2 fins: slow stage, as the n side
Nr2p rep2 rep1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 276 fins: gate load, sets most of the replica delay and puts the residual within 21 ps at tt,
* ss_hot and ff_cold, where the divider's latency spreads the path by 20 to 28 ps
Nl2 vss rep2 vss vss nmos_lvt l=20n nfin=276 asej=2.534e-13 adej=2.534e-13 psej=3.367e-05 pdej=3.367e-05
* 2 fins: slow stage, as rep2
Nr3n rep3 rep2 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 2 fins: slow stage, as rep2
Nr3p rep3 rep2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 276 fins: gate load, as rep2
Nl3 vss rep3 vss vss nmos_lvt l=20n nfin=276 asej=2.534e-13 adej=2.534e-13 psej=3.367e-05 pdej=3.367e-05
* 2 fins: sharp edge into the mux
Nr6n refy rep3 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 2 fins: sharp edge into the mux
Nr6p refy rep3 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07

* phase flip-flops
Xup refclk rst rstb up vdd vss pfd_flop
Xdn fbclk rst rstb dn vdd vss pfd_flop

* reset: (up and dn) or clear, then an rc delay and two inverters
* 2 fins: stacked pair
Nan1 rstb0 up an vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 2 fins: stacked pair
Nan2 an dn vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 1 fin: clear is static
Nan3 rstb0 clear vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: rise is the end of the reset
Nap1 ap up vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: rise is the end of the reset
Nap2 ap dn vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: rise is the end of the reset
Nap3 rstb0 clear ap vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* hold up and dn about 160 ps longer at tt, so the arbiter can resolve a sub-picosecond
* difference and move its latch before both inputs fall
Rrd rstb0 rd {80k*rfactor}
Crd rd vss {2.9f*cfactor}
* 2 fins: clears both masters
Nrsn rst rd vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 3 fins: clears both masters
Nrsp rst rd vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07
* 2 fins: resets both slaves after the masters
Nrbn rstb rst vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 2 fins: resets both slaves after the masters
Nrbp rstb rst vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07

Crb replicab vss {0.15f*cfactor*wirescale}
Crx refx vss {0.15f*cfactor*wirescale}
Cry refy vss {0.15f*cfactor*wirescale}
Crc refclk vss {0.15f*cfactor*wirescale}
Cfx fbx vss {0.15f*cfactor*wirescale}
Cfc fbclk vss {0.15f*cfactor*wirescale}
Cfd fbd vss {0.15f*cfactor*wirescale}
Cr0 rep0 vss {0.15f*cfactor*wirescale}
Cr2w rep2 vss {0.15f*cfactor*wirescale}
Cr3w rep3 vss {0.15f*cfactor*wirescale}
Crs0 rstb0 vss {0.15f*cfactor*wirescale}
Crdw rd vss {0.15f*cfactor*wirescale}
Crs rst vss {0.15f*cfactor*wirescale}
Crsb rstb vss {0.15f*cfactor*wirescale}
.ends pfd
