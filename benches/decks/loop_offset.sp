medal phase detector and arbiter with mismatch, one comparison a cycle (generated from benches/decks/loop_offset.sp)
.include $header
.include $netlist

vip vdd_ip 0 {vdd}
vlogic vdd_logic 0 {vdd}
vbench vdd_bench 0 {vdd}

* ref and fb through the loop's source resistance and inverter, alike on both
$reference
$feedback
rreference ref_source ref_in {500*rfactor}
Nref_n ref ref_in 0 0 nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Nref_p ref ref_in vdd_bench vdd_bench pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=7.32e-07 pdej=7.32e-07
cref_in ref_in 0 {0.15f*cfactor*wirescale}
rfeedback fb_source fb_in {500*rfactor}
Nfb_n fb fb_in 0 0 nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Nfb_p fb fb_in vdd_bench vdd_bench pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=7.32e-07 pdej=7.32e-07
cfb_in fb_in 0 {0.15f*cfactor*wirescale}

* tracking levels: clears and replica off, ring running
vl_pfd_clear l_pfd_clear 0 0
vl_pfd_replica l_pfd_replica 0 0
vl_dco_run l_dco_run 0 {vdd}
xdrive_pfd_clear l_pfd_clear pfd_clear vdd_logic 0 driver
xdrive_pfd_replica l_pfd_replica pfd_replica vdd_logic 0 driver
xdrive_dco_run l_dco_run dco_run vdd_logic 0 driver

* blocks, with the release flop as the second load on ref
xrelease dco_run ref run vdd_ip 0 release
xpfd ref fb pfd_clear pfd_replica up dn vdd_ip 0 pfd
xarbiter up dn lead vdd_ip 0 arbiter

* wires between blocks
cw_ref ref 0 {1f*cfactor*wirescale}
cw_run run 0 {1f*cfactor*wirescale}
cw_fb fb 0 {1f*cfactor*wirescale}
cw_up up 0 {1f*cfactor*wirescale}
cw_dn dn 0 {1f*cfactor*wirescale}
cw_lead lead 0 {1f*cfactor*wirescale}
cw_dco_run dco_run 0 {1f*cfactor*wirescale}
cw_pfd_clear pfd_clear 0 {1f*cfactor*wirescale}
cw_pfd_replica pfd_replica 0 {1f*cfactor*wirescale}

.options method=trap rshunt=1e12 klu
.control
set wr_singlescale
set wr_vecnames
tran $step $stop 0 $step uic
wrdata $output v(ref) v(fb) v(lead)
echo medal_done
.endc
.end
