inverter delay at fan-out 1 and 4 and fixed loads
.include corner.sp

* one inverter, pmos fins equal to nmos fins
.subckt inverter in out vdd vss n=1
Nn out in vss vss nmos_lvt l=20n nfin={n} asej={n*9.18e-16} adej={n*9.18e-16} psej={n*1.22e-7} pdej={n*1.22e-7}
Np out in vdd vdd pmos_lvt l=20n nfin={n} asej={n*9.18e-16} adej={n*9.18e-16} psej={n*1.22e-7} pdej={n*1.22e-7}
.ends

* the device under test sees an fo4 edge from its driver in every case
.subckt fanout1 in vdd vss n=1
xdriver in drive vdd vss inverter n={n}
xdummy drive dummy vdd vss inverter n={3*n}
vsense drive gate 0
xdut gate out vdd vss inverter n={n}
xload out next vdd vss inverter n={n}
xnext next last vdd vss inverter n={n}
.ends

.subckt fanout4 in vdd vss n=1
xdriver in drive vdd vss inverter n={n}
xdummy drive dummy vdd vss inverter n={3*n}
vsense drive gate 0
xdut gate out vdd vss inverter n={n}
xload out next vdd vss inverter n={4*n}
xnext next last vdd vss inverter n={16*n}
.ends

.subckt fixed in vdd vss n=1 cload=1f
xdriver in drive vdd vss inverter n={n}
xdummy drive dummy vdd vss inverter n={3*n}
vsense drive gate 0
xdut gate out vdd vss inverter n={n}
cload out vss {cload}
.ends

* input falls, so every driver output and gate rises first
vdd vdd 0 {vdd}
vin in 0 pwl(0 {vdd} 0.1n {vdd} 0.12n 0 1.6n 0 1.62n {vdd})

xfo1_n1 in vdd 0 fanout1 n=1
xfo4_n1 in vdd 0 fanout4 n=1
xc1_n1 in vdd 0 fixed n=1 cload=1f
xc5_n1 in vdd 0 fixed n=1 cload=5f
xc25_n1 in vdd 0 fixed n=1 cload=25f
xfo1_n2 in vdd 0 fanout1 n=2
xfo4_n2 in vdd 0 fanout4 n=2
xc1_n2 in vdd 0 fixed n=2 cload=1f
xc5_n2 in vdd 0 fixed n=2 cload=5f
xc25_n2 in vdd 0 fixed n=2 cload=25f
xfo1_n4 in vdd 0 fanout1 n=4
xfo4_n4 in vdd 0 fanout4 n=4
xc1_n4 in vdd 0 fixed n=4 cload=1f
xc5_n4 in vdd 0 fixed n=4 cload=5f
xc25_n4 in vdd 0 fixed n=4 cload=25f
xfo1_n8 in vdd 0 fanout1 n=8
xfo4_n8 in vdd 0 fanout4 n=8
xc1_n8 in vdd 0 fixed n=8 cload=1f
xc5_n8 in vdd 0 fixed n=8 cload=5f
xc25_n8 in vdd 0 fixed n=8 cload=25f

.meas tran fall_fo1_n1 trig v(xfo1_n1.gate) val={vdd/2} rise=1 targ v(xfo1_n1.out) val={vdd/2} fall=1
.meas tran rise_fo1_n1 trig v(xfo1_n1.gate) val={vdd/2} fall=1 targ v(xfo1_n1.out) val={vdd/2} rise=1
.meas tran fall_fo4_n1 trig v(xfo4_n1.gate) val={vdd/2} rise=1 targ v(xfo4_n1.out) val={vdd/2} fall=1
.meas tran rise_fo4_n1 trig v(xfo4_n1.gate) val={vdd/2} fall=1 targ v(xfo4_n1.out) val={vdd/2} rise=1
.meas tran fall_c1_n1 trig v(xc1_n1.gate) val={vdd/2} rise=1 targ v(xc1_n1.out) val={vdd/2} fall=1
.meas tran rise_c1_n1 trig v(xc1_n1.gate) val={vdd/2} fall=1 targ v(xc1_n1.out) val={vdd/2} rise=1
.meas tran fall_c5_n1 trig v(xc5_n1.gate) val={vdd/2} rise=1 targ v(xc5_n1.out) val={vdd/2} fall=1
.meas tran rise_c5_n1 trig v(xc5_n1.gate) val={vdd/2} fall=1 targ v(xc5_n1.out) val={vdd/2} rise=1
.meas tran fall_c25_n1 trig v(xc25_n1.gate) val={vdd/2} rise=1 targ v(xc25_n1.out) val={vdd/2} fall=1
.meas tran rise_c25_n1 trig v(xc25_n1.gate) val={vdd/2} fall=1 targ v(xc25_n1.out) val={vdd/2} rise=1
.meas tran qrise_n1 integ i(v.xfo4_n1.vsense) from=0.05n to=1.55n
.meas tran qfall_n1 integ i(v.xfo4_n1.vsense) from=1.55n to=3.05n
.meas tran fall_fo1_n2 trig v(xfo1_n2.gate) val={vdd/2} rise=1 targ v(xfo1_n2.out) val={vdd/2} fall=1
.meas tran rise_fo1_n2 trig v(xfo1_n2.gate) val={vdd/2} fall=1 targ v(xfo1_n2.out) val={vdd/2} rise=1
.meas tran fall_fo4_n2 trig v(xfo4_n2.gate) val={vdd/2} rise=1 targ v(xfo4_n2.out) val={vdd/2} fall=1
.meas tran rise_fo4_n2 trig v(xfo4_n2.gate) val={vdd/2} fall=1 targ v(xfo4_n2.out) val={vdd/2} rise=1
.meas tran fall_c1_n2 trig v(xc1_n2.gate) val={vdd/2} rise=1 targ v(xc1_n2.out) val={vdd/2} fall=1
.meas tran rise_c1_n2 trig v(xc1_n2.gate) val={vdd/2} fall=1 targ v(xc1_n2.out) val={vdd/2} rise=1
.meas tran fall_c5_n2 trig v(xc5_n2.gate) val={vdd/2} rise=1 targ v(xc5_n2.out) val={vdd/2} fall=1
.meas tran rise_c5_n2 trig v(xc5_n2.gate) val={vdd/2} fall=1 targ v(xc5_n2.out) val={vdd/2} rise=1
.meas tran fall_c25_n2 trig v(xc25_n2.gate) val={vdd/2} rise=1 targ v(xc25_n2.out) val={vdd/2} fall=1
.meas tran rise_c25_n2 trig v(xc25_n2.gate) val={vdd/2} fall=1 targ v(xc25_n2.out) val={vdd/2} rise=1
.meas tran qrise_n2 integ i(v.xfo4_n2.vsense) from=0.05n to=1.55n
.meas tran qfall_n2 integ i(v.xfo4_n2.vsense) from=1.55n to=3.05n
.meas tran fall_fo1_n4 trig v(xfo1_n4.gate) val={vdd/2} rise=1 targ v(xfo1_n4.out) val={vdd/2} fall=1
.meas tran rise_fo1_n4 trig v(xfo1_n4.gate) val={vdd/2} fall=1 targ v(xfo1_n4.out) val={vdd/2} rise=1
.meas tran fall_fo4_n4 trig v(xfo4_n4.gate) val={vdd/2} rise=1 targ v(xfo4_n4.out) val={vdd/2} fall=1
.meas tran rise_fo4_n4 trig v(xfo4_n4.gate) val={vdd/2} fall=1 targ v(xfo4_n4.out) val={vdd/2} rise=1
.meas tran fall_c1_n4 trig v(xc1_n4.gate) val={vdd/2} rise=1 targ v(xc1_n4.out) val={vdd/2} fall=1
.meas tran rise_c1_n4 trig v(xc1_n4.gate) val={vdd/2} fall=1 targ v(xc1_n4.out) val={vdd/2} rise=1
.meas tran fall_c5_n4 trig v(xc5_n4.gate) val={vdd/2} rise=1 targ v(xc5_n4.out) val={vdd/2} fall=1
.meas tran rise_c5_n4 trig v(xc5_n4.gate) val={vdd/2} fall=1 targ v(xc5_n4.out) val={vdd/2} rise=1
.meas tran fall_c25_n4 trig v(xc25_n4.gate) val={vdd/2} rise=1 targ v(xc25_n4.out) val={vdd/2} fall=1
.meas tran rise_c25_n4 trig v(xc25_n4.gate) val={vdd/2} fall=1 targ v(xc25_n4.out) val={vdd/2} rise=1
.meas tran qrise_n4 integ i(v.xfo4_n4.vsense) from=0.05n to=1.55n
.meas tran qfall_n4 integ i(v.xfo4_n4.vsense) from=1.55n to=3.05n
.meas tran fall_fo1_n8 trig v(xfo1_n8.gate) val={vdd/2} rise=1 targ v(xfo1_n8.out) val={vdd/2} fall=1
.meas tran rise_fo1_n8 trig v(xfo1_n8.gate) val={vdd/2} fall=1 targ v(xfo1_n8.out) val={vdd/2} rise=1
.meas tran fall_fo4_n8 trig v(xfo4_n8.gate) val={vdd/2} rise=1 targ v(xfo4_n8.out) val={vdd/2} fall=1
.meas tran rise_fo4_n8 trig v(xfo4_n8.gate) val={vdd/2} fall=1 targ v(xfo4_n8.out) val={vdd/2} rise=1
.meas tran fall_c1_n8 trig v(xc1_n8.gate) val={vdd/2} rise=1 targ v(xc1_n8.out) val={vdd/2} fall=1
.meas tran rise_c1_n8 trig v(xc1_n8.gate) val={vdd/2} fall=1 targ v(xc1_n8.out) val={vdd/2} rise=1
.meas tran fall_c5_n8 trig v(xc5_n8.gate) val={vdd/2} rise=1 targ v(xc5_n8.out) val={vdd/2} fall=1
.meas tran rise_c5_n8 trig v(xc5_n8.gate) val={vdd/2} fall=1 targ v(xc5_n8.out) val={vdd/2} rise=1
.meas tran fall_c25_n8 trig v(xc25_n8.gate) val={vdd/2} rise=1 targ v(xc25_n8.out) val={vdd/2} fall=1
.meas tran rise_c25_n8 trig v(xc25_n8.gate) val={vdd/2} fall=1 targ v(xc25_n8.out) val={vdd/2} rise=1
.meas tran qrise_n8 integ i(v.xfo4_n8.vsense) from=0.05n to=1.55n
.meas tran qfall_n8 integ i(v.xfo4_n8.vsense) from=1.55n to=3.05n

.option numdgt=7
.control
tran 1p 3.1n
echo medal_done
.endc
.end
