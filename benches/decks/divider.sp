* divider testbench, clocked through a copy of the dco output stage
.include $header
.include $netlist

* supplies ramp up from the zero state of uic, since a step onto the clock input stalled the step
Vdd vdd 0 PWL(0 0 100p {vdd})
Vdiv vdd_divider 0 PWL(0 0 100p {vdd})

$clock

* logic outputs, each through its own driver
$controls

Xdiv outp ratio4 ratio3 ratio2 ratio1 ratio0 clear fb vdd_divider 0 divider

* the rest of the dco load: the duty generator's two clock selects
xselect outp vdd 0 0 select_out vdd 0 duty_select
xselect_ref outp vdd 0 0 select_ref_out vdd 0 duty_select

* the phase detector held in reset is the load on fb
Xpfd 0 fb vdd 0 up dn vdd 0 pfd

* wires between blocks
Coutp outp 0 {1f*cfactor*wirescale}
Cfb fb 0 {1f*cfactor*wirescale}
Cclear clear 0 {1f*cfactor*wirescale}
Cr4 ratio4 0 {1f*cfactor*wirescale}
Cr3 ratio3 0 {1f*cfactor*wirescale}
Cr2 ratio2 0 {1f*cfactor*wirescale}
Cr1 ratio1 0 {1f*cfactor*wirescale}
Cr0 ratio0 0 {1f*cfactor*wirescale}
Cselect select_out 0 {0.15f*cfactor*wirescale}
Cselect_ref select_ref_out 0 {0.15f*cfactor*wirescale}

.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran 0.5p $stop 0 $step uic
wrdata $name.dat v(outp) v(fb) v(clear) i(vdiv)
echo medal_done
.endc
.end
