* duty generator into the buffer and 25 fF, dco stand-in clock, codes and controls through drivers
.include ${header}
.include ${netlist}

Vdd vdd 0 {vdd}
Vss vss 0 0

* dco stand-in: clock through a source resistance and an inverter
* junction terms per fin: 27 nm x 34 nm and 2 x (27 + 34) nm, times nfin
Vclock clock_source 0 ${clock_wave}
Rclock clock_source clock_gate {1k*rfactor}
* 4 fins: the dco's output stage
Nclock_n clk clock_gate vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-7 pdej=4.88e-7
* 4 fins: the dco's output stage
Nclock_p clk clock_gate vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-7 pdej=4.88e-7

${controls}

${blocks}
Xbuffer out load vdd vss buffer
Cload load vss {25f*cfactor}

* wires between blocks
Cclk clk vss {1f*cfactor*wirescale}
Cout out vss {1f*cfactor*wirescale}
Cload_wire load vss {1f*cfactor*wirescale}
${port_loads}

${initial}

.options method=trap klu

.control
set wr_singlescale
set wr_vecnames
tran ${step} ${stop} ${uic}
wrdata ${data} ${vectors}
echo medal_done
.endc
.end
