* behavioural stand-ins with the ports of the loop blocks
* Each stand-in keeps the timing rules of its block (retiming, clears, first edge after
* N counts, lead polarity) with ideal elements, so the logic can be closed around it
* before the transistor blocks exist. None of them is part of the IP.

.subckt dco coarse3 coarse2 coarse1 coarse0 medium4 medium3 medium2 medium1 medium0
+ fine5 fine4 fine3 fine2 fine1 fine0 run outp outn vdd vss
+ params: tslow=410.6 wcoarse=16.9 wmedium=1.5625 wfine=0.0625 stop=0.55 sharpness=8

* period in ps from additive stage weights
Bperiod period vss V = {tslow}
+ - {wcoarse}*(8*min(max(v(coarse3)/v(vdd),0),1) + 4*min(max(v(coarse2)/v(vdd),0),1)
+   + 2*min(max(v(coarse1)/v(vdd),0),1) + min(max(v(coarse0)/v(vdd),0),1))
+ - {wmedium}*(16*min(max(v(medium4)/v(vdd),0),1) + 8*min(max(v(medium3)/v(vdd),0),1)
+   + 4*min(max(v(medium2)/v(vdd),0),1) + 2*min(max(v(medium1)/v(vdd),0),1)
+   + min(max(v(medium0)/v(vdd),0),1))
+ - {wfine}*(32*min(max(v(fine5)/v(vdd),0),1) + 16*min(max(v(fine4)/v(vdd),0),1)
+   + 8*min(max(v(fine3)/v(vdd),0),1) + 4*min(max(v(fine2)/v(vdd),0),1)
+   + 2*min(max(v(fine1)/v(vdd),0),1) + min(max(v(fine0)/v(vdd),0),1))
Benable enable vss V = min(max(v(run)/v(vdd),0),1)

* phase in cycles; while stopped it settles on the nearest point `stop` of a cycle,
* just after a rising edge, so the first rising edge comes about one period after run
Cphase phase vss 1
Bphase vss phase I = v(enable)*1e12/v(period)
+ + (1-v(enable))*(floor(v(phase)-{stop}+0.5)+{stop}-v(phase))*1e10

Boutp outp vss V = v(vdd)*(0.5-0.5*tanh({sharpness}*sin(6.283185307*v(phase))))
Boutn outn vss V = v(vdd)*(0.5+0.5*tanh({sharpness}*sin(6.283185307*v(phase))))
.ends dco

.subckt divider in ratio4 ratio3 ratio2 ratio1 ratio0 clear fb vdd vss
* ripple of four toggle stages, so this stand-in divides by 16 only
ain [in clear] [in_d clear_d] divider_in
aone one_d divider_one
a0 one_d in_d NULL clear_d q0 nq0 divider_toggle
a1 one_d nq0 NULL clear_d q1 nq1 divider_toggle
a2 one_d nq1 NULL clear_d q2 nq2 divider_toggle
a3 one_d nq2 NULL clear_d q3 nq3 divider_toggle
* fb is high in the start state, falls after 8 counts and rises after 16
aout [nq3] [fb] divider_out
.model divider_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model divider_one d_pullup
.model divider_toggle d_tff clk_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12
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

.subckt duty clk coarse3 coarse2 coarse1 coarse0 fine4 fine3 fine2 fine1 fine0 cal count_en
+ count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2
+ count1 count0 out vdd vss
* copies the clock and reads zero on the counter
Cclk clk vss 1f
Bout out vss V = v(clk)
Rc13 count13 vss 1meg
Rc12 count12 vss 1meg
Rc11 count11 vss 1meg
Rc10 count10 vss 1meg
Rc9 count9 vss 1meg
Rc8 count8 vss 1meg
Rc7 count7 vss 1meg
Rc6 count6 vss 1meg
Rc5 count5 vss 1meg
Rc4 count4 vss 1meg
Rc3 count3 vss 1meg
Rc2 count2 vss 1meg
Rc1 count1 vss 1meg
Rc0 count0 vss 1meg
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
