* divider testbench: clocked through a source resistance and two inverters, loaded by the phase detector
.include $header
.include $netlist

* supplies ramp up from the zero state of uic
Vdd vdd 0 PWL(0 0 100p {vdd})
Vdiv vdiv 0 PWL(0 0 100p {vdd})

* clock: a sine through a source resistance into a copy of the oscillator's output buffer.
* the sine starts at its minimum, so in first rises a quarter period after the delay.
* the source node keeps a 4 ps time constant because 0.2 ps stalled the step at ff_cold.
Vclk src 0 SIN({vdd/2} {vdd/2} $frequency $delay 0 -90)
Rclk src srcr {2k*rfactor}
Csrc srcr 0 {2f*cfactor}
Nk1n clkb srcr 0 0 nmos_lvt l=20n nfin=3
Nk1p clkb srcr vdd vdd pmos_lvt l=20n nfin=3
Nk2n in clkb 0 0 nmos_lvt l=20n nfin=6
Nk2p in clkb vdd vdd pmos_lvt l=20n nfin=6
Cclkb clkb 0 {0.15f*cfactor*wirescale}

* gate load of the duty generator's two clock inputs, which share the oscillator output.
* drains sit on the rails: a small output node driven by 4 fins stalled the step at ff_cold.
Nl1n 0 in 0 0 nmos_lvt l=20n nfin=4
Nl1p vdd in vdd vdd pmos_lvt l=20n nfin=4
Nl2n 0 in 0 0 nmos_lvt l=20n nfin=4
Nl2p vdd in vdd vdd pmos_lvt l=20n nfin=4

* logic outputs, each through its own driver
Vr4 r4src 0 DC {$ratio4*vdd}
Vr3 r3src 0 DC {$ratio3*vdd}
Vr2 r2src 0 DC {$ratio2*vdd}
Vr1 r1src 0 DC {$ratio1*vdd}
Vr0 r0src 0 DC {$ratio0*vdd}
Vclear clearsrc 0 PWL(0 {vdd} $clear_fall {vdd} $clear_end 0)
Xd4 r4src ratio4 vdd 0 driver
Xd3 r3src ratio3 vdd 0 driver
Xd2 r2src ratio2 vdd 0 driver
Xd1 r1src ratio1 vdd 0 driver
Xd0 r0src ratio0 vdd 0 driver
Xdc clearsrc clear vdd 0 driver

Xdiv in ratio4 ratio3 ratio2 ratio1 ratio0 clear fb vdiv 0 divider

* the phase detector held in reset is the load on fb
Xpfd 0 fb vdd 0 up dn vdd 0 pfd

Cin in 0 {1f*cfactor*wirescale}
Cr4 ratio4 0 {1f*cfactor*wirescale}
Cr3 ratio3 0 {1f*cfactor*wirescale}
Cr2 ratio2 0 {1f*cfactor*wirescale}
Cr1 ratio1 0 {1f*cfactor*wirescale}
Cr0 ratio0 0 {1f*cfactor*wirescale}
Ccl clear 0 {1f*cfactor*wirescale}
Cfb fb 0 {1f*cfactor*wirescale}

.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran 1p $stop 0 $step uic
wrdata $name.dat v(in) v(fb) i(vdiv)
echo medal_done
.endc
.end
