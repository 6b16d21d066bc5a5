* junction terms per fin: 27 nm x 34 nm and 2 x (27 + 34) nm, times nfin
.subckt release run_in ref run_out vdd vss
* clear while run_in is low
* 1 fin: clear path not timed
Nin rst run_in vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: clear path not timed
Nip rst run_in vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* master, armed while ref is low
* 1 fin: arms within the 2 ns low phase
Nma ma rst vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: light load on ref
Nmb m ref ma vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: off-state leakage holds m low
Nmc m rst vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* slave, set on the rising edge of ref
* 2 fins: stack copied in the pfd replica
Nsa s ref sa vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 2 fins: stack copied in the pfd replica
Nsb sa m vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 1 fin: clear path not timed
Nsc s run_in vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* keepers
* 1 fin stacked: loses to the slave stack
Nka s run_out ka vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin stacked: loses to the slave stack
Nkb ka run_out vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: holds s low, cut off by run_in so the clear never fights it
Nkc s run_out kc vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1 fin: cuts the keeper during the clear
Nkd kc run_in vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* output into dco.run
* 2 fins: fall not timed
Nqa run_out s vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 4 fins: rise into about 3 fF, copied in the pfd replica
Nqb run_out s vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07

Crst rst vss {0.15f*cfactor*wirescale}
Cm m vss {0.15f*cfactor*wirescale}
Cs s vss {0.15f*cfactor*wirescale}
.ends release
