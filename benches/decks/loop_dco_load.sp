medal dco input load, one input moved at a time with the ring stopped (generated from benches/decks/loop_dco_load.sp)
.include $header
.include $netlist

vip vdd_ip 0 {vdd}
$sources
xdco coarse3 coarse2 coarse1 coarse0 medium4 medium3 medium2 medium1 medium0 fine5 fine4 fine3 fine2 fine1 fine0
+ run outp outn vdd_ip 0 dco
cw_outp outp 0 {1f*cfactor*wirescale}
cw_outn outn 0 {1f*cfactor*wirescale}

.options method=trap rshunt=1e12 klu
.control
set wr_singlescale
set wr_vecnames
tran $step $stop 0 $step uic
wrdata $output $currents
echo medal_done
.endc
.end
