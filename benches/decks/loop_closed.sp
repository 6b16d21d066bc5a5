* closed loop of the IP blocks with a driver for each logic output they take
* needs the corner header, the blocks, a reference source on node ref_source, either
* loop_logic.sp or sources on the driver inputs (nodes l_*), and loop_duty.sp unless the
* duty generator and buffer are left out

* supplies: the IP's analog blocks on vdd_ip, the logic's drivers on their own vdd_logic
vip vdd_ip 0 {vdd}
vlogic vdd_logic 0 {vdd}
vbench vdd_bench 0 {vdd}

* reference through a source resistance and an inverter
rreference ref_source ref_in {500*rfactor}
* 4 fins: about 15 ps edges into the pfd, release and wires
Nref_n ref ref_in 0 0 nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
* 6 fins: rise matched to fall
Nref_p ref ref_in vdd_bench vdd_bench pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=7.32e-07 pdej=7.32e-07
cref_in ref_in 0 {0.15f*cfactor*wirescale}

* logic outputs
xdrive_coarse3 l_coarse3 coarse3 vdd_logic 0 driver
xdrive_coarse2 l_coarse2 coarse2 vdd_logic 0 driver
xdrive_coarse1 l_coarse1 coarse1 vdd_logic 0 driver
xdrive_coarse0 l_coarse0 coarse0 vdd_logic 0 driver
xdrive_medium4 l_medium4 medium4 vdd_logic 0 driver
xdrive_medium3 l_medium3 medium3 vdd_logic 0 driver
xdrive_medium2 l_medium2 medium2 vdd_logic 0 driver
xdrive_medium1 l_medium1 medium1 vdd_logic 0 driver
xdrive_medium0 l_medium0 medium0 vdd_logic 0 driver
xdrive_fine5 l_fine5 fine5 vdd_logic 0 driver
xdrive_fine4 l_fine4 fine4 vdd_logic 0 driver
xdrive_fine3 l_fine3 fine3 vdd_logic 0 driver
xdrive_fine2 l_fine2 fine2 vdd_logic 0 driver
xdrive_fine1 l_fine1 fine1 vdd_logic 0 driver
xdrive_fine0 l_fine0 fine0 vdd_logic 0 driver
xdrive_dco_run l_dco_run dco_run vdd_logic 0 driver
xdrive_pfd_clear l_pfd_clear pfd_clear vdd_logic 0 driver
xdrive_pfd_replica l_pfd_replica pfd_replica vdd_logic 0 driver
xdrive_div_clear l_div_clear div_clear vdd_logic 0 driver
xdrive_ratio4 l_ratio4 ratio4 vdd_logic 0 driver
xdrive_ratio3 l_ratio3 ratio3 vdd_logic 0 driver
xdrive_ratio2 l_ratio2 ratio2 vdd_logic 0 driver
xdrive_ratio1 l_ratio1 ratio1 vdd_logic 0 driver
xdrive_ratio0 l_ratio0 ratio0 vdd_logic 0 driver

* blocks
xrelease dco_run ref run vdd_ip 0 release
xdco coarse3 coarse2 coarse1 coarse0 medium4 medium3 medium2 medium1 medium0 fine5 fine4 fine3 fine2 fine1 fine0 run outp outn vdd_ip 0 dco
xdivider outp ratio4 ratio3 ratio2 ratio1 ratio0 div_clear fb vdd_ip 0 divider
xpfd ref fb pfd_clear pfd_replica up dn vdd_ip 0 pfd
xarbiter up dn lead vdd_ip 0 arbiter

* wires between blocks
cw_ref ref 0 {1f*cfactor*wirescale}
cw_run run 0 {1f*cfactor*wirescale}
cw_outp outp 0 {1f*cfactor*wirescale}
cw_outn outn 0 {1f*cfactor*wirescale}
cw_fb fb 0 {1f*cfactor*wirescale}
cw_up up 0 {1f*cfactor*wirescale}
cw_dn dn 0 {1f*cfactor*wirescale}
cw_lead lead 0 {1f*cfactor*wirescale}
cw_coarse3 coarse3 0 {1f*cfactor*wirescale}
cw_coarse2 coarse2 0 {1f*cfactor*wirescale}
cw_coarse1 coarse1 0 {1f*cfactor*wirescale}
cw_coarse0 coarse0 0 {1f*cfactor*wirescale}
cw_medium4 medium4 0 {1f*cfactor*wirescale}
cw_medium3 medium3 0 {1f*cfactor*wirescale}
cw_medium2 medium2 0 {1f*cfactor*wirescale}
cw_medium1 medium1 0 {1f*cfactor*wirescale}
cw_medium0 medium0 0 {1f*cfactor*wirescale}
cw_fine5 fine5 0 {1f*cfactor*wirescale}
cw_fine4 fine4 0 {1f*cfactor*wirescale}
cw_fine3 fine3 0 {1f*cfactor*wirescale}
cw_fine2 fine2 0 {1f*cfactor*wirescale}
cw_fine1 fine1 0 {1f*cfactor*wirescale}
cw_fine0 fine0 0 {1f*cfactor*wirescale}
cw_dco_run dco_run 0 {1f*cfactor*wirescale}
cw_pfd_clear pfd_clear 0 {1f*cfactor*wirescale}
cw_pfd_replica pfd_replica 0 {1f*cfactor*wirescale}
cw_div_clear div_clear 0 {1f*cfactor*wirescale}
cw_ratio4 ratio4 0 {1f*cfactor*wirescale}
cw_ratio3 ratio3 0 {1f*cfactor*wirescale}
cw_ratio2 ratio2 0 {1f*cfactor*wirescale}
cw_ratio1 ratio1 0 {1f*cfactor*wirescale}
cw_ratio0 ratio0 0 {1f*cfactor*wirescale}
