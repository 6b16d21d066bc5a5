dco device noise at frozen points of the cycle
.include {header}

vrail_vdd rail_vdd 0 {vdd:g}

* one copy of each device for each point of the cycle, every terminal held
{devices}

* drain currents summed into one output
rsum sum 0 1
vinput input 0 0 ac 1

.control
* without the points-per-summary argument ngspice keeps only the summed spectrum, not each device's
noise v(sum) vinput dec 1 {low:g} {high:g} 1
setplot noise1
set filetype=ascii
write {output}
echo medal_done
.endc
.end
