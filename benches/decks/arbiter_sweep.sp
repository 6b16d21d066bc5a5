* pfd with the direct reference path feeding the arbiter, fb delay stepped cycle by cycle
.include ${header}
.include ${netlist}

* supply ramp from zero: the latches power up without an operating point
Vdd vdd 0 PWL(0 0 100p {vdd})
Vss vss 0 0

* clock sources: real edges through a source resistance and an inverter
Vref_src ref_src 0 PWL(${ref_pwl})
Rref ref_src ref_g {500*rfactor}
Nrefn ref ref_g vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Nrefp ref ref_g vdd vdd pmos_lvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=6.1e-07 pdej=6.1e-07
Vfb_src fb_src 0 PWL(${fb_pwl})
Rfb fb_src fb_g {500*rfactor}
Nfbn fb fb_g vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Nfbp fb fb_g vdd vdd pmos_lvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=6.1e-07 pdej=6.1e-07

* logic outputs, each through its own driver
Vclear clear_src 0 PWL(0 {vdd} 0.5n {vdd} 0.52n 0)
Rclear clear_src clear_in {500*rfactor}
Xclear clear_in clear vdd vss driver
Vrep rep_src 0 0
Rrep rep_src rep_in {500*rfactor}
Xrep rep_in replica vdd vss driver

Xpfd ref fb clear replica up dn vdd vss pfd
Xarb up dn lead vdd vss arbiter

* block ports
Cref ref vss {1f*cfactor*wirescale}
Cfb fb vss {1f*cfactor*wirescale}
Cclear clear vss {1f*cfactor*wirescale}
Crep replica vss {1f*cfactor*wirescale}
Cup up vss {1f*cfactor*wirescale}
Cdn dn vss {1f*cfactor*wirescale}
Clead lead vss {1f*cfactor*wirescale}

.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran ${step} ${stop} 0 ${step} uic
wrdata ${wrdata} v(ref) v(fb) v(up) v(dn) v(lead)
echo medal_done
.endc
.end
