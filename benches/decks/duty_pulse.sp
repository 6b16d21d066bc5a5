* duty generator and buffer, dco stand-in clock, codes and controls through drivers
.include ${header}
.include ${netlist}

Vdd vdd 0 {vdd}
Vss vss 0 0

* dco stand-in: clock through a source resistance and an inverter
Vclock clock_source 0 pulse(0 {vdd} 0 15p 15p ${clock_width} ${clock_period})
Rclock clock_source clock_gate {1k*rfactor}
* junction terms per fin: 27 nm x 34 nm and 2 x (27 + 34) nm, times nfin
* 4 fins: the dco's output stage
Nclock_n clk clock_gate vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-7 pdej=4.88e-7
* 4 fins: the dco's output stage
Nclock_p clk clock_gate vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-7 pdej=4.88e-7

${controls}
Xduty clk ${code_ports} cal copy count_en count_clk out vdd vss duty
Xcounter count_clk count_en
+ count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+ vdd vss duty_counter
Xbuffer out load vdd vss buffer
Cload load vss {25f*cfactor}

* block ports
Cclk clk vss {1f*cfactor*wirescale}
Cout out vss {1f*cfactor*wirescale}
Ccount_clk count_clk vss {1f*cfactor*wirescale}
Cload_wire load vss {1f*cfactor*wirescale}
${port_loads}

* no operating point: source stepping fails on some codes (off switch plates, floating counter nodes), so the
* run starts from these levels, every other node at 0, and settles before the first measured edge
${initial}

.options method=trap

.control
set wr_singlescale
set wr_vecnames
tran ${step} ${stop} uic
wrdata ${data} ${vectors}
echo medal_done
.endc
.end
