* reference to up with the direct and the replica path, and the release flop
.include ${header}
.include ${netlist}

* supply ramp from zero: the latches power up without an operating point
Vdd vdd 0 PWL(0 0 100p {vdd})
Vss vss 0 0

* one reference source, an inverter for each block so the loads stay apart
Vref_src ref_src 0 PWL(0 {vdd} 0.99n {vdd} 1.01n 0 2.99n 0 3.01n {vdd})
Rref ref_src ref_g {500*rfactor}
Nran ref_a ref_g vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Nrap ref_a ref_g vdd vdd pmos_lvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=6.1e-07 pdej=6.1e-07
Nrbn ref_b ref_g vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Nrbp ref_b ref_g vdd vdd pmos_lvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=6.1e-07 pdej=6.1e-07
Nrcn ref_c ref_g vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Nrcp ref_c ref_g vdd vdd pmos_lvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=6.1e-07 pdej=6.1e-07

* fb held low
Nfbn fb vdd vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Nfbp fb vdd vdd vdd pmos_lvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=6.1e-07 pdej=6.1e-07

* logic outputs, each through its own driver
Vclear clear_src 0 PWL(0 {vdd} 0.5n {vdd} 0.52n 0)
Rclear clear_src clear_in {500*rfactor}
Xclear0 clear_in clear0 vdd vss driver
Xclear1 clear_in clear1 vdd vss driver
Vsel0 sel0_src 0 0
Rsel0 sel0_src sel0_in {500*rfactor}
Xsel0 sel0_in sel0 vdd vss driver
Vsel1 sel1_src 0 {vdd}
Rsel1 sel1_src sel1_in {500*rfactor}
Xsel1 sel1_in sel1 vdd vss driver
Vrun run_src 0 PWL(0 0 0.5n 0 0.52n {vdd} 2n {vdd} 2.02n 0)
Rrun run_src run_g {500*rfactor}
Xrun run_g run_in vdd vss driver

Xdirect ref_a fb clear0 sel0 up0 dn0 vdd vss pfd
Xreplica ref_b fb clear1 sel1 up1 dn1 vdd vss pfd
Xup0 up0 dn0 lead0 vdd vss arbiter
Xup1 up1 dn1 lead1 vdd vss arbiter
Xrelease run_in ref_c run_out vdd vss release
Xdco ${dco_ports} run_out outp outn vdd vss dco

* dco code, each bit through its own driver
${codes}

* block ports
Cref_a ref_a vss {1f*cfactor*wirescale}
Cref_b ref_b vss {1f*cfactor*wirescale}
Cref_c ref_c vss {1f*cfactor*wirescale}
Cfb fb vss {1f*cfactor*wirescale}
Cclear0 clear0 vss {1f*cfactor*wirescale}
Cclear1 clear1 vss {1f*cfactor*wirescale}
Csel0 sel0 vss {1f*cfactor*wirescale}
Csel1 sel1 vss {1f*cfactor*wirescale}
Cup0 up0 vss {1f*cfactor*wirescale}
Cdn0 dn0 vss {1f*cfactor*wirescale}
Cup1 up1 vss {1f*cfactor*wirescale}
Cdn1 dn1 vss {1f*cfactor*wirescale}
Clead0 lead0 vss {1f*cfactor*wirescale}
Clead1 lead1 vss {1f*cfactor*wirescale}
Crun_in run_in vss {1f*cfactor*wirescale}
Crun_out run_out vss {1f*cfactor*wirescale}
Coutp outp vss {1f*cfactor*wirescale}
Coutn outn vss {1f*cfactor*wirescale}

.options method=trap
.control
tran 1p 2.6n 0 1p uic
meas tran direct_s trig v(ref_a) val=${half} rise=1 targ v(up0) val=${half} rise=1
meas tran through_s trig v(ref_b) val=${half} rise=1 targ v(up1) val=${half} rise=1
meas tran release_s trig v(ref_c) val=${half} rise=1 targ v(run_out) val=${half} rise=1
meas tran release_clear_s trig v(run_in) val=${half} fall=1 targ v(run_out) val=${half} fall=1
print direct_s through_s release_s release_clear_s
echo medal_done
.endc
.end
