.subckt duty clk coarse3 coarse2 coarse1 coarse0 fine4 fine3 fine2 fine1 fine0 cal count_en
+ count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+ out vdd vss

* mode
xcal cal cal_bar vdd vss duty_inv
* 1 fin: static control
Nrun_n1 run_bar cal run_stack vss nmos_lvt l=20n nfin=1
* 1 fin: static control, starts and stops the ring
Nrun_n2 run_stack count_en vss vss nmos_lvt l=20n nfin=1
* 1 fin: static control
Nrun_p1 run_bar cal vdd vdd pmos_lvt l=20n nfin=1
* 1 fin: static control
Nrun_p2 run_bar count_en vdd vdd pmos_lvt l=20n nfin=1
xrun run_bar run vdd vss duty_inv

* line inputs: dco clock, or the ring while counting
xselect clk cal_bar q run line_in vdd vss duty_select
xselect_ref clk cal_bar q_late run ref_in vdd vss duty_select

* mapping line and its copy at the lowest code
xline line_in line_out coarse3 coarse2 coarse1 coarse0 fine4 fine3 fine2 fine1 fine0 vdd vss duty_line
xline_ref ref_in ref_out vdd vss duty_copy
* the set reaches the output a nor delay and the buffer's rise-fall skew apart from the reset,
* so the copy is slowed by as much at its input (1.3 fF, from the tt ring and pulse runs)
Ctrim ref_in vss {1.3f*cfactor}

* one-shots and latch
xpulse_reset line_out reset vdd vss duty_pulse
xpulse_set ref_out set vdd vss duty_pulse
xlatch_q reset q_bar q vdd vss duty_nor
xlatch_qb set q q_bar vdd vss duty_nor
xout q_bar out vdd vss duty_inv

* ring low phase, long enough for the slowest line node to settle
xlate q q_late vdd vss duty_inv np=1 nn=1
* 3 fF: about 30 ps
Clate q_late vss {3f*cfactor}

* counter clock, counts while the ring runs
* 2 fins: series pair into one inverter
Ngate_n1 count_bar q gate_stack vss nmos_lvt l=20n nfin=2
* 2 fins: series pair
Ngate_n2 gate_stack run vss vss nmos_lvt l=20n nfin=2
* 1 fin: one inverter, keeps the load on q small
Ngate_p1 count_bar q vdd vdd pmos_lvt l=20n nfin=1
* 1 fin: static input
Ngate_p2 count_bar run vdd vdd pmos_lvt l=20n nfin=1
xcount_clk count_bar count_clk vdd vss duty_inv

* ripple counter
xbit0 count_clk count_bar count0 next0 vdd vss duty_bit
xbit1 next0 count0 count1 next1 vdd vss duty_bit
xbit2 next1 count1 count2 next2 vdd vss duty_bit
xbit3 next2 count2 count3 next3 vdd vss duty_bit
xbit4 next3 count3 count4 next4 vdd vss duty_bit
xbit5 next4 count4 count5 next5 vdd vss duty_bit
xbit6 next5 count5 count6 next6 vdd vss duty_bit
xbit7 next6 count6 count7 next7 vdd vss duty_bit
xbit8 next7 count7 count8 next8 vdd vss duty_bit
xbit9 next8 count8 count9 next9 vdd vss duty_bit
xbit10 next9 count9 count10 next10 vdd vss duty_bit
xbit11 next10 count10 count11 next11 vdd vss duty_bit
xbit12 next11 count11 count12 next12 vdd vss duty_bit
xbit13 next12 count12 count13 next13 vdd vss duty_bit

* wire loads
Ccal_bar cal_bar vss {0.15f*cfactor*wirescale}
Crun_bar run_bar vss {0.15f*cfactor*wirescale}
Crun_stack run_stack vss {0.15f*cfactor*wirescale}
Crun run vss {0.15f*cfactor*wirescale}
Cline_in line_in vss {0.15f*cfactor*wirescale}
Cref_in ref_in vss {0.15f*cfactor*wirescale}
Cline_out line_out vss {0.15f*cfactor*wirescale}
Cref_out ref_out vss {0.15f*cfactor*wirescale}
Creset reset vss {0.15f*cfactor*wirescale}
Cset set vss {0.15f*cfactor*wirescale}
Cq q vss {0.15f*cfactor*wirescale}
Cq_bar q_bar vss {0.15f*cfactor*wirescale}
Cq_late q_late vss {0.15f*cfactor*wirescale}
Ccount_bar count_bar vss {0.15f*cfactor*wirescale}
Cgate_stack gate_stack vss {0.15f*cfactor*wirescale}
Ccount_clk count_clk vss {0.15f*cfactor*wirescale}
Cnext0 next0 vss {0.15f*cfactor*wirescale}
Cnext1 next1 vss {0.15f*cfactor*wirescale}
Cnext2 next2 vss {0.15f*cfactor*wirescale}
Cnext3 next3 vss {0.15f*cfactor*wirescale}
Cnext4 next4 vss {0.15f*cfactor*wirescale}
Cnext5 next5 vss {0.15f*cfactor*wirescale}
Cnext6 next6 vss {0.15f*cfactor*wirescale}
Cnext7 next7 vss {0.15f*cfactor*wirescale}
Cnext8 next8 vss {0.15f*cfactor*wirescale}
Cnext9 next9 vss {0.15f*cfactor*wirescale}
Cnext10 next10 vss {0.15f*cfactor*wirescale}
Cnext11 next11 vss {0.15f*cfactor*wirescale}
Cnext12 next12 vss {0.15f*cfactor*wirescale}
Cnext13 next13 vss {0.15f*cfactor*wirescale}
.ends duty

.subckt duty_inv a y vdd vss np=2 nn=2
* 2 fins: about 3 ps into one gate, rise matched to fall
Np y a vdd vdd pmos_lvt l=20n nfin={np}
* 2 fins: about 3 ps into one gate
Nn y a vss vss nmos_lvt l=20n nfin={nn}
.ends duty_inv

* y = not (clk and normal, or ring and run), matched in both lines
.subckt duty_select clk normal ring run y vdd vss
* 4 fins: series pair, drives the first line stage
Np_clk top clk vdd vdd pmos_lvt l=20n nfin=4
* 4 fins: series pair
Np_normal top normal vdd vdd pmos_lvt l=20n nfin=4
* 4 fins: series pair
Np_ring y ring top vdd pmos_lvt l=20n nfin=4
* 4 fins: series pair
Np_run y run top vdd pmos_lvt l=20n nfin=4
* 4 fins: series pair, fall matched to rise
Nn_clk y clk mid_normal vss nmos_lvt l=20n nfin=4
* 4 fins: series pair
Nn_normal mid_normal normal vss vss nmos_lvt l=20n nfin=4
* 4 fins: series pair
Nn_ring y ring mid_ring vss nmos_lvt l=20n nfin=4
* 4 fins: series pair
Nn_run mid_ring run vss vss nmos_lvt l=20n nfin=4
Ctop top vss {0.15f*cfactor*wirescale}
Cmid_normal mid_normal vss {0.15f*cfactor*wirescale}
Cmid_ring mid_ring vss {0.15f*cfactor*wirescale}
.ends duty_select

* eighteen inverting stages, one coarse unit on each of the first fifteen nodes and the fine code on two
.subckt duty_line in out coarse3 coarse2 coarse1 coarse0 fine4 fine3 fine2 fine1 fine0 vdd vss
x1 in n1 vdd vss duty_inv
x2 n1 n2 vdd vss duty_inv
x3 n2 n3 vdd vss duty_inv
x4 n3 n4 vdd vss duty_inv
x5 n4 n5 vdd vss duty_inv
x6 n5 n6 vdd vss duty_inv
x7 n6 n7 vdd vss duty_inv
x8 n7 n8 vdd vss duty_inv
x9 n8 n9 vdd vss duty_inv
x10 n9 n10 vdd vss duty_inv
x11 n10 n11 vdd vss duty_inv
x12 n11 n12 vdd vss duty_inv
x13 n12 n13 vdd vss duty_inv
x14 n13 n14 vdd vss duty_inv
x15 n14 n15 vdd vss duty_inv
x16 n15 n16 vdd vss duty_inv
x17 n16 n17 vdd vss duty_inv
x18 n17 out vdd vss duty_inv

* coarse units, 2 to the power of the bit
xc1 n1 coarse0 vdd vss duty_load
xc2 n2 coarse1 vdd vss duty_load
xc3 n3 coarse1 vdd vss duty_load
xc4 n4 coarse2 vdd vss duty_load
xc5 n5 coarse2 vdd vss duty_load
xc6 n6 coarse2 vdd vss duty_load
xc7 n7 coarse2 vdd vss duty_load
xc8 n8 coarse3 vdd vss duty_load
xc9 n9 coarse3 vdd vss duty_load
xc10 n10 coarse3 vdd vss duty_load
xc11 n11 coarse3 vdd vss duty_load
xc12 n12 coarse3 vdd vss duty_load
xc13 n13 coarse3 vdd vss duty_load
xc14 n14 coarse3 vdd vss duty_load
xc15 n15 coarse3 vdd vss duty_load

* fine cells, binary weights; the 16-unit cell takes 2 fins to stay well under the stage driver
xf4 n16 fine4 vdd vss duty_fine weight=16 fins=2
xf3 n17 fine3 vdd vss duty_fine weight=8 fins=1
xf2 n17 fine2 vdd vss duty_fine weight=4 fins=1
xf1 n17 fine1 vdd vss duty_fine weight=2 fins=1
xf0 n17 fine0 vdd vss duty_fine weight=1 fins=1

Cn1 n1 vss {0.15f*cfactor*wirescale}
Cn2 n2 vss {0.15f*cfactor*wirescale}
Cn3 n3 vss {0.15f*cfactor*wirescale}
Cn4 n4 vss {0.15f*cfactor*wirescale}
Cn5 n5 vss {0.15f*cfactor*wirescale}
Cn6 n6 vss {0.15f*cfactor*wirescale}
Cn7 n7 vss {0.15f*cfactor*wirescale}
Cn8 n8 vss {0.15f*cfactor*wirescale}
Cn9 n9 vss {0.15f*cfactor*wirescale}
Cn10 n10 vss {0.15f*cfactor*wirescale}
Cn11 n11 vss {0.15f*cfactor*wirescale}
Cn12 n12 vss {0.15f*cfactor*wirescale}
Cn13 n13 vss {0.15f*cfactor*wirescale}
Cn14 n14 vss {0.15f*cfactor*wirescale}
Cn15 n15 vss {0.15f*cfactor*wirescale}
Cn16 n16 vss {0.15f*cfactor*wirescale}
Cn17 n17 vss {0.15f*cfactor*wirescale}
.ends duty_line

* the line at its lowest code, each off switch replaced by the capacitance it leaves on its node
.subckt duty_copy in out vdd vss coff=0.1f coff_high=0.1f coff_low=0.3f
x1 in n1 vdd vss duty_inv
x2 n1 n2 vdd vss duty_inv
x3 n2 n3 vdd vss duty_inv
x4 n3 n4 vdd vss duty_inv
x5 n4 n5 vdd vss duty_inv
x6 n5 n6 vdd vss duty_inv
x7 n6 n7 vdd vss duty_inv
x8 n7 n8 vdd vss duty_inv
x9 n8 n9 vdd vss duty_inv
x10 n9 n10 vdd vss duty_inv
x11 n10 n11 vdd vss duty_inv
x12 n11 n12 vdd vss duty_inv
x13 n12 n13 vdd vss duty_inv
x14 n13 n14 vdd vss duty_inv
x15 n14 n15 vdd vss duty_inv
x16 n15 n16 vdd vss duty_inv
x17 n16 n17 vdd vss duty_inv
x18 n17 out vdd vss duty_inv

* off units: 0.1 fF each, the load an off unit leaves as the tt pulse runs show it
Coff1 n1 vss {coff*cfactor}
Coff2 n2 vss {coff*cfactor}
Coff3 n3 vss {coff*cfactor}
Coff4 n4 vss {coff*cfactor}
Coff5 n5 vss {coff*cfactor}
Coff6 n6 vss {coff*cfactor}
Coff7 n7 vss {coff*cfactor}
Coff8 n8 vss {coff*cfactor}
Coff9 n9 vss {coff*cfactor}
Coff10 n10 vss {coff*cfactor}
Coff11 n11 vss {coff*cfactor}
Coff12 n12 vss {coff*cfactor}
Coff13 n13 vss {coff*cfactor}
Coff14 n14 vss {coff*cfactor}
Coff15 n15 vss {coff*cfactor}
* off fine cells: 0.1 fF for the 2-fin one and 0.3 fF for the four 1-fin ones
Coff16 n16 vss {coff_high*cfactor}
Coff17 n17 vss {coff_low*cfactor}
Cn1 n1 vss {0.15f*cfactor*wirescale}
Cn2 n2 vss {0.15f*cfactor*wirescale}
Cn3 n3 vss {0.15f*cfactor*wirescale}
Cn4 n4 vss {0.15f*cfactor*wirescale}
Cn5 n5 vss {0.15f*cfactor*wirescale}
Cn6 n6 vss {0.15f*cfactor*wirescale}
Cn7 n7 vss {0.15f*cfactor*wirescale}
Cn8 n8 vss {0.15f*cfactor*wirescale}
Cn9 n9 vss {0.15f*cfactor*wirescale}
Cn10 n10 vss {0.15f*cfactor*wirescale}
Cn11 n11 vss {0.15f*cfactor*wirescale}
Cn12 n12 vss {0.15f*cfactor*wirescale}
Cn13 n13 vss {0.15f*cfactor*wirescale}
Cn14 n14 vss {0.15f*cfactor*wirescale}
Cn15 n15 vss {0.15f*cfactor*wirescale}
Cn16 n16 vss {0.15f*cfactor*wirescale}
Cn17 n17 vss {0.15f*cfactor*wirescale}
.ends duty_copy

.subckt duty_load node code vdd vss
* 3.4 fF: about 20 ps on a 2-fin stage at tt, one unit a node so that each node settles within a half period at 4.5 GHz
Cunit node plate {3.4f*cfactor}
* 3 fins: series resistance well under the stage driver
Nswitch plate code vss vss nmos_lvt l=20n nfin=3
Cplate plate vss {0.15f*cfactor*wirescale}
.ends duty_load

.subckt duty_fine node code vdd vss weight=1 fins=1
* 0.2 fF: fine step of about 1 ps at tt
Cstep node plate {weight*0.2f*cfactor}
* 1 or 2 fins: well under the stage driver
Nswitch plate code vss vss nmos_lvt l=20n nfin={fins}
Cplate plate vss {0.15f*cfactor*wirescale}
.ends duty_fine

* rising pulse while the input has fallen and its delayed inverse has not yet risen
.subckt duty_pulse in pulse vdd vss
* 1 fin each: the pulse width is set by the capacitor below, not by the drive
xdelay in delayed vdd vss duty_inv np=1 nn=1
* 2 fF: pulse of about 15 ps at tt, long enough to flip the latch, short enough that the narrowest
* output pulse stays under 67 ps at ss_hot (69 ps with 3.5 fF)
Cdelay delayed vss {2f*cfactor}
xnor in delayed pulse vdd vss duty_nor
Cdelayed delayed vss {0.15f*cfactor*wirescale}
.ends duty_pulse

.subckt duty_nor a b y vdd vss
* 3 fins: series pair, rise close to fall
Np_a top a vdd vdd pmos_lvt l=20n nfin=3
* 3 fins: series pair
Np_b y b top vdd pmos_lvt l=20n nfin=3
* 2 fins: one gate and wire
Nn_a y a vss vss nmos_lvt l=20n nfin=2
* 2 fins: one gate and wire
Nn_b y b vss vss nmos_lvt l=20n nfin=2
Ctop top vss {0.15f*cfactor*wirescale}
.ends duty_nor

* toggle cell: master follows the slave while clock is low, slave takes the inverted master while high
.subckt duty_bit clock clock_bar q next vdd vss
* 3 fins: transmission gate, the slave keeper overrides the master keeper through it
Nt1n master clock_bar next vss nmos_lvt l=20n nfin=3
* 3 fins: transmission gate
Nt1p master clock next vdd pmos_lvt l=20n nfin=3
* 3 fins: overrides the slave keeper through the second gate
Nm_n master_bar master vss vss nmos_lvt l=20n nfin=3
* 3 fins: overrides the slave keeper through the second gate
Nm_p master_bar master vdd vdd pmos_lvt l=20n nfin=3
* 1 fin 80n: weakest keeper, at 40n the master never took the slave at tt
Nk1n master master_bar vss vss nmos_lvt l=80n nfin=1
* 1 fin 80n: weakest keeper
Nk1p master master_bar vdd vdd pmos_lvt l=80n nfin=1
* 3 fins: transmission gate
Nt2n next clock master_bar vss nmos_lvt l=20n nfin=3
* 3 fins: transmission gate
Nt2p next clock_bar master_bar vdd pmos_lvt l=20n nfin=3
* 2 fins: count port and the next cell
Nq_n q next vss vss nmos_lvt l=20n nfin=2
* 2 fins: count port and the next cell
Nq_p q next vdd vdd pmos_lvt l=20n nfin=2
* 1 fin: slave keeper, stronger than the master keeper, weaker than the master drive
Nk2n next q vss vss nmos_lvt l=20n nfin=1
* 1 fin: slave keeper
Nk2p next q vdd vdd pmos_lvt l=20n nfin=1
Cmaster master vss {0.15f*cfactor*wirescale}
Cmaster_bar master_bar vss {0.15f*cfactor*wirescale}
.ends duty_bit
