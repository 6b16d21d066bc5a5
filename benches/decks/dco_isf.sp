dco impulse sensitivity from charge kicks on its ring and stack nodes
.include {header}
.include {netlist}
{cells}
{probe}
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

xdco {ports} run outp outn vdd_dco 0 {nodes} dco_probe

* stopped ring
.ic v(a1)={{vdd}} v(b1)=0 v(a2)=0 v(b2)={{vdd}} v(a3)={{vdd}} v(b3)=0

cwire_p outp 0 {{1f*cfactor*wirescale}}
cwire_n outn 0 {{1f*cfactor*wirescale}}

* loads
{loads}

* charge kicks, each a triangle of current into its node
{kicks}

.control
set wr_singlescale
set wr_vecnames
tran 0.5p {stop:.6g} 0 {step:.4g} uic
wrdata {output} {vectors}
echo medal_done
.endc
.end
