* behavioural stand-ins with the ports of the loop blocks, none of them part of the IP
* The dco and divider are fitted per corner by benches/loop_two_run.py; the others keep
* only the timing rules of their blocks (retiming, clears, lead polarity).

.subckt dco coarse3 coarse2 coarse1 coarse0 medium4 medium3 medium2 medium1 medium0
+ fine5 fine4 fine3 fine2 fine1 fine0 run outp outn vdd vss
+ params: coarse_lock=0 medium_lock=0 wcoarse=16.9 wmedium=1.5625
+ x0=-1 x1=6 x2=12 x3=18 x4=24 x5=30 x6=36 x7=42 x8=48 x9=56 x10=64
+ y0=410.6625 y1=410.225 y2=409.85 y3=409.475 y4=409.1 y5=408.725 y6=408.35 y7=407.975
+ y8=407.6 y9=407.1 y10=406.6
+ stop=0.55 sharpness=8 crun=1e-18
+ ccoarse3=1e-18 ccoarse2=1e-18 ccoarse1=1e-18 ccoarse0=1e-18
+ cmedium4=1e-18 cmedium3=1e-18 cmedium2=1e-18 cmedium1=1e-18 cmedium0=1e-18
+ cfine5=1e-18 cfine4=1e-18 cfine3=1e-18 cfine2=1e-18 cfine1=1e-18 cfine0=1e-18

* stage codes as numbers
Bcoarse coarse_value vss V = 8*min(max(v(coarse3)/v(vdd),0),1) + 4*min(max(v(coarse2)/v(vdd),0),1)
+ + 2*min(max(v(coarse1)/v(vdd),0),1) + min(max(v(coarse0)/v(vdd),0),1)
Bmedium medium_value vss V = 16*min(max(v(medium4)/v(vdd),0),1) + 8*min(max(v(medium3)/v(vdd),0),1)
+ + 4*min(max(v(medium2)/v(vdd),0),1) + 2*min(max(v(medium1)/v(vdd),0),1)
+ + min(max(v(medium0)/v(vdd),0),1)
Bfine fine_value vss V = 32*min(max(v(fine5)/v(vdd),0),1) + 16*min(max(v(fine4)/v(vdd),0),1)
+ + 8*min(max(v(fine3)/v(vdd),0),1) + 4*min(max(v(fine2)/v(vdd),0),1)
+ + 2*min(max(v(fine1)/v(vdd),0),1) + min(max(v(fine0)/v(vdd),0),1)

* period in ps: a table over the fine code at the lock's coarse and medium codes,
* stage weights for the coarse and medium codes away from them
Bperiod period vss V = pwl(v(fine_value), {x0},{y0}, {x1},{y1}, {x2},{y2}, {x3},{y3}, {x4},{y4},
+ {x5},{y5}, {x6},{y6}, {x7},{y7}, {x8},{y8}, {x9},{y9}, {x10},{y10})
+ - {wcoarse}*(v(coarse_value)-{coarse_lock}) - {wmedium}*(v(medium_value)-{medium_lock})
Benable enable vss V = min(max(v(run)/v(vdd),0),1)

* phase in cycles; while stopped it settles on the point `stop` of a cycle, and the
* first rising edge (phase 1.5) comes (1.5 - stop) periods after run, the restart delay
Cphase phase vss 1
Bphase vss phase I = v(enable)*1e12/v(period)
+ + (1-v(enable))*(floor(v(phase)-{stop}+0.5)+{stop}-v(phase))*1e10

Boutp outp vss V = v(vdd)*(0.5-0.5*tanh({sharpness}*sin(6.283185307*v(phase))))
Boutn outn vss V = v(vdd)*(0.5+0.5*tanh({sharpness}*sin(6.283185307*v(phase))))

* gate load of the band switches and the run input, as the drivers see it
Ccoarse3 coarse3 vss {ccoarse3}
Ccoarse2 coarse2 vss {ccoarse2}
Ccoarse1 coarse1 vss {ccoarse1}
Ccoarse0 coarse0 vss {ccoarse0}
Cmedium4 medium4 vss {cmedium4}
Cmedium3 medium3 vss {cmedium3}
Cmedium2 medium2 vss {cmedium2}
Cmedium1 medium1 vss {cmedium1}
Cmedium0 medium0 vss {cmedium0}
Cfine5 fine5 vss {cfine5}
Cfine4 fine4 vss {cfine4}
Cfine3 fine3 vss {cfine3}
Cfine2 fine2 vss {cfine2}
Cfine1 fine1 vss {cfine1}
Cfine0 fine0 vss {cfine0}
Crun run vss {crun}
.ends dco

.subckt divider in ratio4 ratio3 ratio2 ratio1 ratio0 clear fb vdd vss
+ params: late=62p
ain [in clear ratio4 ratio3 ratio2 ratio1 ratio0] [in_d clear_d r4 r3 r2 r1 r0] divider_in

* five-bit counter, set to all ones by clear, so the first fb follows ratio + 1 input
* edges and every later one ratio edges
aq0 d0 in_d clear_d NULL q0 nq0 divider_flop
aq1 d1 in_d clear_d NULL q1 nq1 divider_flop
aq2 d2 in_d clear_d NULL q2 nq2 divider_flop
aq3 d3 in_d clear_d NULL q3 nq3 divider_flop
aq4 d4 in_d clear_d NULL q4 nq4 divider_flop

* count plus one
ai1 [q1 q0] i1 divider_xor
ac2 [q1 q0] c2 divider_and
ai2 [q2 c2] i2 divider_xor
ac3 [q2 c2] c3 divider_and
ai3 [q3 c3] i3 divider_xor
ac4 [q3 c3] c4 divider_and
ai4 [q4 c4] i4 divider_xor

* terminal count where count plus one equals the ratio
ae0 [nq0 r0] e0 divider_xnor
ae1 [i1 r1] e1 divider_xnor
ae2 [i2 r2] e2 divider_xnor
ae3 [i3 r3] e3 divider_xnor
ae4 [i4 r4] e4 divider_xnor
aequal [e0 e1 e2 e3 e4] equal divider_and
anot equal unequal divider_not
ad0 [nq0 unequal] d0 divider_and
ad1 [i1 unequal] d1 divider_and
ad2 [i2 unequal] d2 divider_and
ad3 [i3 unequal] d3 divider_and
ad4 [i4 unequal] d4 divider_and

* fb high for one input period after the terminal count, late by the fitted latency
aterminal equal in_d NULL clear_d terminal NULL divider_flop
alate terminal terminal_late divider_late
aout [terminal_late] [fb] divider_out
.model divider_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model divider_flop d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12
.model divider_xor d_xor rise_delay=1e-12 fall_delay=1e-12
.model divider_xnor d_xnor rise_delay=1e-12 fall_delay=1e-12
.model divider_and d_and rise_delay=1e-12 fall_delay=1e-12
.model divider_not d_inverter rise_delay=1e-12 fall_delay=1e-12
.model divider_late d_buffer rise_delay={late} fall_delay={late}
.model divider_out dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p
.ends divider

.subckt release run_in ref run_out vdd vss
* run_in retimed onto the next rising edge of ref, cleared at once when it falls
ain [run_in ref] [run_d ref_d] release_in
astop run_d stop_d release_not
aflop run_d ref_d NULL stop_d q_d NULL release_flop
aout [q_d] [run_out] release_out
.model release_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model release_not d_inverter rise_delay=1e-12 fall_delay=1e-12
.model release_flop d_dff clk_delay=30p reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12
.model release_out dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p
.ends release

.subckt pfd ref fb clear replica up dn vdd vss
+ params: replica_delay=40p reset_delay=40p
ain [ref fb clear replica] [ref_d fb_d clear_d replica_d] pfd_in
aone one_d pfd_one

* replica of the release path on ref during acquisition
alate ref_d late_d pfd_late
anot replica_d direct_d pfd_gate_not
ause_late [late_d replica_d] late_sel pfd_gate_and
ause_direct [ref_d direct_d] direct_sel pfd_gate_and
aref [late_sel direct_sel] ref_eff pfd_gate_or

* fb waits as long as the two gates of the ref selection
afb_match fb_d fb_late pfd_match
aup one_d ref_eff NULL reset_d up_d NULL pfd_flop
adn one_d fb_late NULL reset_d dn_d NULL pfd_flop
aboth [up_d dn_d] both_d pfd_reset_path
areset [both_d clear_d] reset_d pfd_gate_or
aout [up_d dn_d] [up dn] pfd_out
.model pfd_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model pfd_one d_pullup
.model pfd_late d_buffer rise_delay={replica_delay} fall_delay={replica_delay}
.model pfd_match d_buffer rise_delay=2e-12 fall_delay=2e-12
.model pfd_gate_not d_inverter rise_delay=1e-12 fall_delay=1e-12
.model pfd_gate_and d_and rise_delay=1e-12 fall_delay=1e-12
.model pfd_gate_or d_or rise_delay=1e-12 fall_delay=1e-12
.model pfd_reset_path d_and rise_delay={reset_delay} fall_delay=1e-12
.model pfd_flop d_dff clk_delay=10p reset_delay=10p rise_delay=1e-12 fall_delay=1e-12
.model pfd_out dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p
.ends pfd

.subckt arbiter up dn lead vdd vss
* lead is dn already high when up rises, held until the next rise of up
ain [up dn] [up_d dn_d] arbiter_in
aflop dn_d up_d NULL NULL lead_d NULL arbiter_flop
aout [lead_d] [lead] arbiter_out
.model arbiter_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model arbiter_flop d_dff clk_delay=100p rise_delay=1e-12 fall_delay=1e-12
.model arbiter_out dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p
.ends arbiter

.subckt duty clk coarse3 coarse2 coarse1 coarse0 fine4 fine3 fine2 fine1 fine0 cal copy count_en
+ count_clk out vdd vss
* copies the clock and holds the counter clock still
Cclk clk vss 1f
Bout out vss V = v(clk)
Rcount_clk count_clk vss 1meg
.ends duty

.subckt buffer in out vdd vss
Bout out vss V = v(in)
.ends buffer

.subckt driver in out vdd vss
* non-inverting, 10 ps lag
* low level 1 uV above ground, so the RC never settles into denormal numbers
Bdrive pull vss V = 1u + v(vdd)*min(max((v(in)/v(vdd)-0.25)*2,0),1)
Rdrive pull out 1k
Cdrive out vss 10f
.ends driver
