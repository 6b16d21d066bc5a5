dco tuning at a list of codes
.include {header}
.include {netlist}
{cells}
.options method=trap

vdd vdd 0 {{vdd}}
vdco vdd_dco 0 {{vdd}}

* code drivers
{codes}

* run released through a source resistance and a driver
vrun run_source 0 pwl(0 0 {run_start} 0 {run_stop} {{vdd}})
rrun run_source run_gate {{1k*rfactor}}
xrun run_gate run vdd 0 {driver}
crun run 0 {{1f*cfactor*wirescale}}

xdco {ports} run outp outn vdd_dco 0 dco

* stopped ring
.ic v(xdco.a1)={{vdd}} v(xdco.b1)=0 v(xdco.a2)=0 v(xdco.b2)={{vdd}} v(xdco.a3)={{vdd}} v(xdco.b3)=0

cwire_p outp 0 {{1f*cfactor*wirescale}}
cwire_n outn 0 {{1f*cfactor*wirescale}}

* loads
{loads}

.control
set wr_singlescale
set wr_vecnames
{control}
echo medal_done
.endc
.end
