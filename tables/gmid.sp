gm/id and gate capacitance of the lvt devices, one fin
.include corner.sp

* vgs = fraction * vdd, drains at vdd/2, pmos biased below ground
vfraction fraction 0 0
esupply_n supply_n 0 fraction 0 {vdd}
esupply_p supply_p 0 fraction 0 {-vdd}
vgate_n20 gate_n20 supply_n dc 0 ac 1
vgate_n40 gate_n40 supply_n dc 0 ac 1
vgate_p20 gate_p20 supply_p dc 0 ac 1
vgate_p40 gate_p40 supply_p dc 0 ac 1
vdrain_n20 drain_n20 0 {vdd/2}
vdrain_n40 drain_n40 0 {vdd/2}
vdrain_p20 drain_p20 0 {-vdd/2}
vdrain_p40 drain_p40 0 {-vdd/2}
Nn20 drain_n20 gate_n20 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn40 drain_n40 gate_n40 0 0 nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Np20 drain_p20 gate_p20 0 0 pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Np40 drain_p40 gate_p40 0 0 pmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

.control
set wr_singlescale
set wr_vecnames

* current and gm from a dc sweep
dc vfraction 0 1 0.025
let vgs = v(gate_n20)
let id_n20 = -i(vdrain_n20)
let id_n40 = -i(vdrain_n40)
let id_p20 = i(vdrain_p20)
let id_p40 = i(vdrain_p40)
let gm_n20 = deriv(id_n20)/deriv(vgs)
let gm_n40 = deriv(id_n40)/deriv(vgs)
let gm_p20 = deriv(id_p20)/deriv(vgs)
let gm_p40 = deriv(id_p40)/deriv(vgs)
wrdata gmid_dc.txt vgs id_n20 id_n40 id_p20 id_p40 gm_n20 gm_n40 gm_p20 gm_p40

* gate capacitance from the gate current at 1 ghz, each device on its own source
foreach fraction 0 0.025 0.05 0.075 0.1 0.125 0.15 0.175 0.2 0.225 0.25 0.275 0.3 0.325 0.35 0.375 0.4 0.425 0.45 0.475 0.5 0.525 0.55 0.575 0.6 0.625 0.65 0.675 0.7 0.725 0.75 0.775 0.8 0.825 0.85 0.875 0.9 0.925 0.95 0.975 1
  alter vfraction = $fraction
  ac lin 1 1e9 1e9
  let cgg_n20 = -imag(i(vgate_n20))/(2*pi*1e9)
  let cgg_n40 = -imag(i(vgate_n40))/(2*pi*1e9)
  let cgg_p20 = -imag(i(vgate_p20))/(2*pi*1e9)
  let cgg_p40 = -imag(i(vgate_p40))/(2*pi*1e9)
  echo "cgg_point $fraction $&cgg_n20 $&cgg_n40 $&cgg_p20 $&cgg_p40"
end
echo medal_done
.endc
.end
