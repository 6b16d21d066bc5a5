* junction terms per fin: 27 nm x 34 nm and 2 x (27 + 34) nm, times nfin
.subckt duty clk coarse3 coarse2 coarse1 coarse0 fine4 fine3 fine2 fine1 fine0 cal copy count_en
+ count_clk out vdd vss

* mode; the one-shot inputs and the late gate take their controls from gates of their own, because
* the clock and ring edges at the line inputs couple into the controls there
xcal cal cal_bar vdd vss duty_inv
xcal_mux cal cal_bar_mux vdd vss duty_inv np=1 nn=1
xcal_ring cal_bar_mux cal_mux vdd vss duty_inv np=1 nn=1
xrun_gate cal count_en run_bar vdd vss duty_nand
xrun run_bar run vdd vss duty_inv
xrun_late run_bar run_late vdd vss duty_inv np=1 nn=1
xcopy_gate cal copy take_line vdd vss duty_nand
xcopy take_line take_copy vdd vss duty_inv np=1 nn=1

* coarse code: the upper pair turns the long chain at every fourth cell, the lower pair the short one
xdecode_high coarse3 coarse2 high1 high2 high3 high1_bar high2_bar high3_bar vdd vss duty_decode
xdecode_low coarse1 coarse0 low1 low2 low3 low1_bar low2_bar low3_bar vdd vss duty_decode

* line input: the dco clock, or the ring while counting. Both selects drive the one node of the line
* and its copy, so that their mismatch is common to the two paths; both stay, as the dco's load
xselect clk cal_bar q run line_in vdd vss duty_select
xselect_copy clk cal_bar q run line_in vdd vss duty_select

* mapping line, and its copy at code 0 with every switch held off
xline line_in line_reset high1 high2 high3 high1_bar high2_bar high3_bar
+ low1 low2 low3 low1_bar low2_bar low3_bar fine4 fine3 fine2 fine1 fine0 vdd vss duty_line
xline_copy line_in copy_out vdd vss duty_copy

* one-shot inputs: the reset takes the copy in the copy ring, the set takes the late latch output in
* either ring; one copy output feeds both, so that the copy ring passes the stage that sets the latch.
* The copy's two picks pass one mode each, the set's in the pulse and the reset's in the copy ring, so
* their mismatch is left after calibration: 16 fins, the set's 0.15 ps of pulse a sigma at ss_hot.
* The ring's set pick is 1 fin to lengthen the ring's low phase again, which the wider latch and
* one-shots shorten by about 25 ps at ss_hot
xreset_mux line_reset take_line copy_out take_copy reset_in vdd vss duty_mux pick_b=16
xset_mux copy_out cal_bar_mux q_late cal_mux set_in vdd vss duty_mux pick_a=16 pick_b=1

* one-shots and latch
xpulse_reset reset_in reset vdd vss duty_pulse
xpulse_set set_in set vdd vss duty_pulse
* 12-fin nmos: the reset edge into the 12-fin pull-up, 0.14 ps a sigma at ss_hot; 3-fin pmos, off edge
xreset_bar reset reset_bar vdd vss duty_inv np=3 nn=12
* 16 fins each: a series pair, so that the set edge, one inverter shorter than the reset, is slowed
* by an nmos stage as the reset's inverter is; at 4 fins the top device gave 0.43 ps a sigma
Nset_top q_bar set set_stack vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.952e-6 pdej=1.952e-6
* 16 fins: series pair
Nset_bottom set_stack set vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.952e-6 pdej=1.952e-6
* 12 fins: the reset edge, after the inverter above; at 3 fins 0.46 ps a sigma
Nreset q_bar reset_bar vdd vdd pmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=1.464e-6 pdej=1.464e-6
xq q_bar q vdd vss duty_inv
xq_hold q_bar q_hold vdd vss duty_inv np=1 nn=1
* keeper, let go by the pulse that it would fight, on an inverter of its own so that it turns over well
* within the shortest pulse
* 1 fin: holds q_bar high between pulses, next to q_bar so that the node behind it
* charges without touching q_bar when set ends
Nkeep_p q_bar q_hold keep_high vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
* 1 fin: off while set is high
Nkeep_set keep_high set vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
* 1 fin: holds q_bar low between pulses, next to q_bar as above
Nkeep_n q_bar q_hold keep_low vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
* 1 fin: off while reset is high
Nkeep_reset keep_low reset_bar vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
* 20 and 24 fins: the wire and the buffer's 12-fin first stage; at 6 and 7 fins 0.40 and 0.34 ps a sigma
xout q_bar out vdd vss duty_inv np=20 nn=24

* ring low phase, long enough for every line node to settle before the next edge; run holds it high
* while the ring is stopped, so that the set fires when count_en rises
xlate1 q late1 vdd vss duty_inv np=1 nn=1
xlate2 late1 late2 vdd vss duty_inv np=1 nn=1
xlate3 late2 late3 vdd vss duty_inv np=1 nn=1
xlate4 late3 run_late q_late vdd vss duty_nand

* counter clock
xcount q count_clk vdd vss duty_inv

* wire loads
Ccal_bar cal_bar vss {0.15f*cfactor*wirescale}
Ccal_bar_mux cal_bar_mux vss {0.15f*cfactor*wirescale}
Ccal_mux cal_mux vss {0.15f*cfactor*wirescale}
Crun_bar run_bar vss {0.15f*cfactor*wirescale}
Crun run vss {0.15f*cfactor*wirescale}
Crun_late run_late vss {0.15f*cfactor*wirescale}
Ctake_line take_line vss {0.15f*cfactor*wirescale}
Ctake_copy take_copy vss {0.15f*cfactor*wirescale}
Chigh1 high1 vss {0.15f*cfactor*wirescale}
Chigh2 high2 vss {0.15f*cfactor*wirescale}
Chigh3 high3 vss {0.15f*cfactor*wirescale}
Chigh1_bar high1_bar vss {0.15f*cfactor*wirescale}
Chigh2_bar high2_bar vss {0.15f*cfactor*wirescale}
Chigh3_bar high3_bar vss {0.15f*cfactor*wirescale}
Clow1 low1 vss {0.15f*cfactor*wirescale}
Clow2 low2 vss {0.15f*cfactor*wirescale}
Clow3 low3 vss {0.15f*cfactor*wirescale}
Clow1_bar low1_bar vss {0.15f*cfactor*wirescale}
Clow2_bar low2_bar vss {0.15f*cfactor*wirescale}
Clow3_bar low3_bar vss {0.15f*cfactor*wirescale}
Cline_in line_in vss {0.15f*cfactor*wirescale}
Cline_in_copy line_in vss {0.15f*cfactor*wirescale}
Cline_reset line_reset vss {0.15f*cfactor*wirescale}
Ccopy_out copy_out vss {0.15f*cfactor*wirescale}
Creset_in reset_in vss {0.15f*cfactor*wirescale}
Cset_in set_in vss {0.15f*cfactor*wirescale}
Creset reset vss {0.15f*cfactor*wirescale}
Cset set vss {0.15f*cfactor*wirescale}
Creset_bar reset_bar vss {0.15f*cfactor*wirescale}
Cset_stack set_stack vss {0.15f*cfactor*wirescale}
Cq q vss {0.15f*cfactor*wirescale}
Cq_bar q_bar vss {0.15f*cfactor*wirescale}
Cq_hold q_hold vss {0.15f*cfactor*wirescale}
Ckeep_high keep_high vss {0.15f*cfactor*wirescale}
Ckeep_low keep_low vss {0.15f*cfactor*wirescale}
Clate1 late1 vss {0.15f*cfactor*wirescale}
Clate2 late2 vss {0.15f*cfactor*wirescale}
Clate3 late3 vss {0.15f*cfactor*wirescale}
Cq_late q_late vss {0.15f*cfactor*wirescale}
.ends duty

.subckt duty_inv a y vdd vss np=2 nn=2
* np fins, 2 unless given: about 5 ps into one gate at tt
Np y a vdd vdd pmos_lvt l=20n nfin={np} asej={np*9.18e-16} adej={np*9.18e-16} psej={np*1.22e-7} pdej={np*1.22e-7}
* nn fins, 2 unless given: about 5 ps into one gate at tt
Nn y a vss vss nmos_lvt l=20n nfin={nn} asej={nn*9.18e-16} adej={nn*9.18e-16} psej={nn*1.22e-7} pdej={nn*1.22e-7}
.ends duty_inv

* a next to the output in the series pair
.subckt duty_nand a b y vdd vss
* 1 fin: controls, and the ring's late gate into one mux input
Np_a y a vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
* 1 fin: as above
Np_b y b vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
* 1 fin: series pair
Nn_a y a mid vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
* 1 fin: series pair
Nn_b mid b vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Cmid mid vss {0.15f*cfactor*wirescale}
.ends duty_nand

* a next to the output in the series pair; no added load, so that every node settles within about
* 10 ps at ss_hot
.subckt duty_line_nand a b y vdd vss
* 2 fins: gate load well above the wire, so that doubled wires lengthen a coarse step
* by 13 %, not 23 % as with 1 fin
Np_a y a vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-7 pdej=2.44e-7
* 2 fins: as above
Np_b y b vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-7 pdej=2.44e-7
* 2 fins: series pair
Nn_a y a mid vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-7 pdej=2.44e-7
* 2 fins: series pair
Nn_b mid b vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-7 pdej=2.44e-7
Cmid mid vss {0.15f*cfactor*wirescale}
.ends duty_line_nand

.subckt duty_nor a b y vdd vss
* 1 fin: static decode
Np_b top b vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
* 1 fin: static decode
Np_a y a top vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
* 1 fin: static decode
Nn_a y a vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
* 1 fin: static decode
Nn_b y b vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Ctop top vss {0.15f*cfactor*wirescale}
.ends duty_nor

* step_k is high for codes of k and above
.subckt duty_decode upper lower step1 step2 step3 step1_bar step2_bar step3_bar vdd vss
xstep1_bar upper lower step1_bar vdd vss duty_nor
xstep1 step1_bar step1 vdd vss duty_inv np=1 nn=1
xstep2_bar upper step2_bar vdd vss duty_inv np=1 nn=1
xstep2 step2_bar step2 vdd vss duty_inv np=1 nn=1
xstep3_bar upper lower step3_bar vdd vss duty_nand
xstep3 step3_bar step3 vdd vss duty_inv np=1 nn=1
.ends duty_decode

* y = not (clk and normal, or ring and run); the gating devices sit at the output, so that an input that
* is gated off cannot share charge with y
.subckt duty_select clk normal ring run y vdd vss
* 4 fins: the dco's load, as on the dco bench
Np_clk top clk vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-7 pdej=4.88e-7
* 4 fins: series pair with the clock
Np_normal top normal vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-7 pdej=4.88e-7
* 2 fins: ring side, keeps the load on the latch small
Np_ring y ring top vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-7 pdej=2.44e-7
* 2 fins: ring side
Np_run y run top vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-7 pdej=2.44e-7
* 4 fins: series pair with the clock
Nn_normal y normal mid_normal vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-7 pdej=4.88e-7
* 4 fins: the dco's load, as on the dco bench
Nn_clk mid_normal clk vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-7 pdej=4.88e-7
* 2 fins: ring side
Nn_run y run mid_ring vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-7 pdej=2.44e-7
* 2 fins: ring side
Nn_ring mid_ring ring vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-7 pdej=2.44e-7
Ctop top vss {0.15f*cfactor*wirescale}
Cmid_normal mid_normal vss {0.15f*cfactor*wirescale}
Cmid_ring mid_ring vss {0.15f*cfactor*wirescale}
.ends duty_select

* y = a and take_a, or b and take_b: a gate shut by its take holds its output high whatever its data
* does, and the merge is built in both orders side by side, so the firing edge is the same from either
.subckt duty_mux a take_a b take_b y vdd vss pick_a=4 pick_b=4
xpick_a a take_a picked_a vdd vss duty_pick data_fins={pick_a}
xpick_b b take_b picked_b vdd vss duty_pick data_fins={pick_b}
xmerge picked_a picked_b y vdd vss duty_merge
Cpicked_a picked_a vss {0.15f*cfactor*wirescale}
Cpicked_b picked_b vss {0.15f*cfactor*wirescale}
.ends duty_mux

.subckt duty_pick data take y vdd vss data_fins=4
* data_fins, 4 unless given: fires the one-shot; at 1 fin its threshold mismatch moved the pulse by
* 1.05 ps a sigma
Np_data y data vdd vdd pmos_lvt l=20n nfin={data_fins} asej={data_fins*9.18e-16} adej={data_fins*9.18e-16} psej={data_fins*1.22e-7} pdej={data_fins*1.22e-7}
* 2 fins: holds the output high while shut
Np_take y take vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-7 pdej=2.44e-7
* 4 fins: at the output, so that the data of a shut gate moves only mid
Nn_take y take mid vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-7 pdej=4.88e-7
* 4 fins: series pair
Nn_data mid data vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-7 pdej=4.88e-7
Cmid mid vss {0.15f*cfactor*wirescale}
.ends duty_pick

.subckt duty_merge a b y vdd vss
* 8 fins: drives the one-shot gate and its delay back high within the shortest half period, so that
* the one-shot is ready for the next edge at 4.5 GHz
Np_a y a vdd vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-7 pdej=9.76e-7
* 8 fins: as above
Np_b y b vdd vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-7 pdej=9.76e-7
* 8 fins: a over b, the firing edge of the one-shot input; at 4 fins 0.16 ps a sigma
Nn_a_top y a mid_a vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-7 pdej=9.76e-7
* 8 fins: a over b
Nn_b_bottom mid_a b vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-7 pdej=9.76e-7
* 8 fins: b over a
Nn_b_top y b mid_b vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-7 pdej=9.76e-7
* 8 fins: b over a
Nn_a_bottom mid_b a vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-7 pdej=9.76e-7
Cmid_a mid_a vss {0.15f*cfactor*wirescale}
Cmid_b mid_b vss {0.15f*cfactor*wirescale}
.ends duty_merge

* rising pulse while the input has fallen and its delayed inverse has not yet risen
.subckt duty_pulse in pulse vdd vss
* 2 fins each: five gates set the width, 43 ps at ss_hot, long enough for the latch to turn over and
* short enough to end before the other pulse at 70 % and 4.5 GHz; their nodes settle as fast as the line's.
* The last has a 4-fin pmos for the 28 fins of the pair below
xdelay1 in delay1 vdd vss duty_inv np=2 nn=2
xdelay2 delay1 delay2 vdd vss duty_inv np=2 nn=2
xdelay3 delay2 delay3 vdd vss duty_inv np=2 nn=2
xdelay4 delay3 delay4 vdd vss duty_inv np=2 nn=2
xdelay5 delay4 delayed vdd vss duty_inv np=4 nn=2
* 16 fins: series pair, the delayed input at the supply so that the firing input meets a charged node
Np_delayed top delayed vdd vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.952e-6 pdej=1.952e-6
* 16 fins: series pair, the set and reset edges into the latch's 32 and 15 fins; at 4 fins 0.33 ps of
* pulse a sigma
Np_in pulse in top vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.952e-6 pdej=1.952e-6
* 2 fins: ends the pulse against the 16-fin pair, with the device below
Nn_in pulse in vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-7 pdej=2.44e-7
* 12 fins: ends the pulse against the 16-fin pair and the latch's gates, 43 ps wide at ss_hot
Nn_delayed pulse delayed vss vss nmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=1.464e-6 pdej=1.464e-6
Cdelay1 delay1 vss {0.15f*cfactor*wirescale}
Cdelay2 delay2 vss {0.15f*cfactor*wirescale}
Cdelay3 delay3 vss {0.15f*cfactor*wirescale}
Cdelay4 delay4 vss {0.15f*cfactor*wirescale}
Cdelayed delayed vss {0.15f*cfactor*wirescale}
Ctop top vss {0.15f*cfactor*wirescale}
.ends duty_pulse

* forward and return cell: with go high the edge runs on to the next cell and comes back through
* back_in, with go low (turn high) it turns here and the cells beyond stay still; turn sits at the
* output of its gate, so that in a cell that passes the edge on, the inner node of that gate is held
* by the moving input and keeps no memory of the last edge
.subckt duty_cell forward forward_out back_in back go turn vdd vss
xforward forward go forward_out vdd vss duty_line_nand
xturn turn forward turned vdd vss duty_line_nand
xback back_in turned back vdd vss duty_line_nand
Cturned turned vss {0.15f*cfactor*wirescale}
.ends duty_cell

* thirteen head stages carry the fine cells, each on a node of its own and passed by every code; two
* forward and return chains follow, their first cells turning at code 0, then the tail
.subckt duty_line in out high1 high2 high3 high1_bar high2_bar high3_bar
+ low1 low2 low3 low1_bar low2_bar low3_bar fine4 fine3 fine2 fine1 fine0 vdd vss
xhead in forward1 fine4 fine3 fine2 fine1 fine0 vdd vss duty_head

* long chain, four cells a step of the upper pair
x1 forward1 forward2 back2 middle high1 high1_bar vdd vss duty_cell
x2 forward2 forward3 back3 back2 vdd vss vdd vss duty_cell
x3 forward3 forward4 back4 back3 vdd vss vdd vss duty_cell
x4 forward4 forward5 back5 back4 vdd vss vdd vss duty_cell
x5 forward5 forward6 back6 back5 high2 high2_bar vdd vss duty_cell
x6 forward6 forward7 back7 back6 vdd vss vdd vss duty_cell
x7 forward7 forward8 back8 back7 vdd vss vdd vss duty_cell
x8 forward8 forward9 back9 back8 vdd vss vdd vss duty_cell
x9 forward9 forward10 back10 back9 high3 high3_bar vdd vss duty_cell
x10 forward10 forward11 back11 back10 vdd vss vdd vss duty_cell
x11 forward11 forward12 back12 back11 vdd vss vdd vss duty_cell
x12 forward12 forward13 back13 back12 vdd vss vdd vss duty_cell
x13 forward13 forward14 vdd back13 vss vdd vdd vss duty_cell

* short chain, one cell a step of the lower pair
x14 middle short2 short_back2 tail_in low1 low1_bar vdd vss duty_cell
x15 short2 short3 short_back3 short_back2 low2 low2_bar vdd vss duty_cell
x16 short3 short4 short_back4 short_back3 low3 low3_bar vdd vss duty_cell
x17 short4 short5 vdd short_back4 vss vdd vdd vss duty_cell

xtail tail_in out vdd vss duty_tail
Cforward1 forward1 vss {0.15f*cfactor*wirescale}
Cforward2 forward2 vss {0.15f*cfactor*wirescale}
Cforward3 forward3 vss {0.15f*cfactor*wirescale}
Cforward4 forward4 vss {0.15f*cfactor*wirescale}
Cforward5 forward5 vss {0.15f*cfactor*wirescale}
Cforward6 forward6 vss {0.15f*cfactor*wirescale}
Cforward7 forward7 vss {0.15f*cfactor*wirescale}
Cforward8 forward8 vss {0.15f*cfactor*wirescale}
Cforward9 forward9 vss {0.15f*cfactor*wirescale}
Cforward10 forward10 vss {0.15f*cfactor*wirescale}
Cforward11 forward11 vss {0.15f*cfactor*wirescale}
Cforward12 forward12 vss {0.15f*cfactor*wirescale}
Cforward13 forward13 vss {0.15f*cfactor*wirescale}
Cforward14 forward14 vss {0.15f*cfactor*wirescale}
Cback2 back2 vss {0.15f*cfactor*wirescale}
Cback3 back3 vss {0.15f*cfactor*wirescale}
Cback4 back4 vss {0.15f*cfactor*wirescale}
Cback5 back5 vss {0.15f*cfactor*wirescale}
Cback6 back6 vss {0.15f*cfactor*wirescale}
Cback7 back7 vss {0.15f*cfactor*wirescale}
Cback8 back8 vss {0.15f*cfactor*wirescale}
Cback9 back9 vss {0.15f*cfactor*wirescale}
Cback10 back10 vss {0.15f*cfactor*wirescale}
Cback11 back11 vss {0.15f*cfactor*wirescale}
Cback12 back12 vss {0.15f*cfactor*wirescale}
Cback13 back13 vss {0.15f*cfactor*wirescale}
Cmiddle middle vss {0.15f*cfactor*wirescale}
Cshort2 short2 vss {0.15f*cfactor*wirescale}
Cshort3 short3 vss {0.15f*cfactor*wirescale}
Cshort4 short4 vss {0.15f*cfactor*wirescale}
Cshort5 short5 vss {0.15f*cfactor*wirescale}
Cshort_back2 short_back2 vss {0.15f*cfactor*wirescale}
Cshort_back3 short_back3 vss {0.15f*cfactor*wirescale}
Cshort_back4 short_back4 vss {0.15f*cfactor*wirescale}
Ctail_in tail_in vss {0.15f*cfactor*wirescale}
.ends duty_line

* the line at code 0: its head, the first cell of each chain and its tail, every switch held off; the
* cells beyond carry no edge at code 0 and hold each first cell's return input high, as the ties do
.subckt duty_copy in out vdd vss
xhead in forward1 vss vss vss vss vss vdd vss duty_head
x1 forward1 forward2 vdd middle vss vdd vdd vss duty_cell
x14 middle short2 vdd tail_in vss vdd vdd vss duty_cell
xtail tail_in out vdd vss duty_tail
Cforward1 forward1 vss {0.15f*cfactor*wirescale}
Cforward2 forward2 vss {0.15f*cfactor*wirescale}
Cmiddle middle vss {0.15f*cfactor*wirescale}
Cshort2 short2 vss {0.15f*cfactor*wirescale}
Ctail_in tail_in vss {0.15f*cfactor*wirescale}
.ends duty_copy

* the two larger bits split over rising and falling nodes, and a plain node between bits, so that the
* load of one bit does not slow the next bit's stage
.subckt duty_head in out fine4 fine3 fine2 fine1 fine0 vdd vss
xhead1 in head1 vdd vss duty_inv
xhead2 head1 head2 vdd vss duty_inv
xhead3 head2 head3 vdd vss duty_inv
xhead4 head3 head4 vdd vss duty_inv
xhead5 head4 head5 vdd vss duty_inv
xhead6 head5 head6 vdd vss duty_inv
xhead7 head6 head7 vdd vss duty_inv
xhead8 head7 head8 vdd vss duty_inv
xhead9 head8 head9 vdd vss duty_inv
xhead10 head9 head10 vdd vss duty_inv
xhead11 head10 head11 vdd vss duty_inv
xhead12 head11 head12 vdd vss duty_inv
xhead13 head12 out vdd vss duty_inv
xfine4a head1 fine4 vdd vss duty_fine c=0.992f fins=2
xfine4b head2 fine4 vdd vss duty_fine c=0.992f fins=2
xfine4c head3 fine4 vdd vss duty_fine c=0.992f fins=2
xfine4d head4 fine4 vdd vss duty_fine c=0.992f fins=2
xfine3a head6 fine3 vdd vss duty_fine c=1.057f fins=2
xfine3b head7 fine3 vdd vss duty_fine c=1.057f fins=2
xfine2 head9 fine2 vdd vss duty_fine c=1.103f fins=2
xfine1 head11 fine1 vdd vss duty_fine c=0.712f fins=1
xfine0 out fine0 vdd vss duty_fine c=0.355f fins=1
Chead1 head1 vss {0.15f*cfactor*wirescale}
Chead2 head2 vss {0.15f*cfactor*wirescale}
Chead3 head3 vss {0.15f*cfactor*wirescale}
Chead4 head4 vss {0.15f*cfactor*wirescale}
Chead5 head5 vss {0.15f*cfactor*wirescale}
Chead6 head6 vss {0.15f*cfactor*wirescale}
Chead7 head7 vss {0.15f*cfactor*wirescale}
Chead8 head8 vss {0.15f*cfactor*wirescale}
Chead9 head9 vss {0.15f*cfactor*wirescale}
Chead10 head10 vss {0.15f*cfactor*wirescale}
Chead11 head11 vss {0.15f*cfactor*wirescale}
Chead12 head12 vss {0.15f*cfactor*wirescale}
.ends duty_head

* one output stage; the copy's output feeds both muxes, so that the copy ring and the set path share it
.subckt duty_tail in out vdd vss
* 4 fins: two mux inputs on the copy's output
xout in out vdd vss duty_inv np=4 nn=4
.ends duty_tail

* switched step: c^2 / (c + cp) on the node, cp being what the off switch leaves on the plate
.subckt duty_fine node code vdd vss c=0.8f fins=2
Cstep node plate {c*cfactor}
* 1 or 2 fins: on-resistance times the capacitor well under the stage's own time constant
Nswitch plate code vss vss nmos_lvt l=20n nfin={fins} asej={fins*9.18e-16} adej={fins*9.18e-16} psej={fins*1.22e-7} pdej={fins*1.22e-7}
Cplate plate vss {0.15f*cfactor*wirescale}
.ends duty_fine
