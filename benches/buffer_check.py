#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from medal import measure, spice  # noqa: E402

DUTY_FREQUENCY = 4.5e9
POWER_FREQUENCY = 4.0e9
DRIVER_PERIOD = 1e-9
STOP = 5e-9
SETTLE = 1.5e-9

DECK = """buffer and driver check
.include {header}
.include {netlist}

* a logic output, as the driver sees it
.subckt check_inverter in out vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Np out in vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
.ends check_inverter

* gate load of about 2 fF on the driver
.subckt check_gate in vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=1.098e-06 pdej=1.098e-06
Np out in vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=1.098e-06 pdej=1.098e-06
.ends check_gate

vdd vdd 0 {{vdd}}
vbuffer_duty supply_duty 0 {{vdd}}
vbuffer_power supply_power 0 {{vdd}}

* 50 % clocks through a source resistance and the duty generator's output inverter (xout of duty)
vclock_duty clock_duty 0 pulse(0 {{vdd}} 0 20p 20p {duty_width} {duty_period})
rclock_duty clock_duty gate_duty {{1k*rfactor}}
xsource_duty gate_duty in_duty vdd 0 duty_inv np=20 nn=24
cin_duty in_duty 0 {{1f*cfactor*wirescale}}
xbuffer_duty in_duty out_duty supply_duty 0 buffer
cwire_duty out_duty 0 {{1f*cfactor*wirescale}}
cload_duty out_duty 0 {{25f*cfactor}}

vclock_power clock_power 0 pulse(0 {{vdd}} 0 20p 20p {power_width} {power_period})
rclock_power clock_power gate_power {{1k*rfactor}}
xsource_power gate_power in_power vdd 0 duty_inv np=20 nn=24
cin_power in_power 0 {{1f*cfactor*wirescale}}
xbuffer_power in_power out_power supply_power 0 buffer
cwire_power out_power 0 {{1f*cfactor*wirescale}}
cload_power out_power 0 {{25f*cfactor}}

* driver into 1 fF of wire and two gates of about 1 fF each
vlogic logic 0 pulse(0 {{vdd}} 0 20p 20p {driver_width} {driver_period})
rlogic logic gate_logic {{1k*rfactor}}
xsource_logic gate_logic in_logic vdd 0 check_inverter
cin_logic in_logic 0 {{1f*cfactor*wirescale}}
xdriver in_logic out_logic vdd 0 driver
cwire_logic out_logic 0 {{1f*cfactor*wirescale}}
xgate_a out_logic vdd 0 check_gate
xgate_b out_logic vdd 0 check_gate

* the operating point can meet a singular matrix at ss_hot (the thermal node of a large pmos),
* so the run starts from these levels without one and settles before the first measured edge
.ic v(gate_duty)=0 v(in_duty)={{vdd}} v(out_duty)={{vdd}}
.ic v(gate_power)=0 v(in_power)={{vdd}} v(out_power)={{vdd}}
.ic v(gate_logic)=0 v(in_logic)={{vdd}} v(out_logic)={{vdd}}

.control
set wr_singlescale
set wr_vecnames
tran 0.5p {stop} uic
wrdata buffer_check.txt v(in_duty) v(out_duty) v(in_power) v(out_power) i(vbuffer_power) v(out_logic)
echo medal_done
.endc
.end
"""


def deck_text(header, netlist):
    duty_period = 1 / DUTY_FREQUENCY
    power_period = 1 / POWER_FREQUENCY
    # pulse widths run from the end of the rise to the start of the fall
    return DECK.format(header=header, netlist=netlist, stop=STOP,
                       duty_period=duty_period, duty_width=duty_period / 2 - 20e-12,
                       power_period=power_period, power_width=power_period / 2 - 20e-12,
                       driver_period=DRIVER_PERIOD, driver_width=DRIVER_PERIOD / 2 - 20e-12)


def window(t, v, start):
    keep = t >= start
    return t[keep], v[keep]


def edge_times(t, v, vdd, edge):
    low = measure.crossings(t, v, 0.1 * vdd, edge)
    high = measure.crossings(t, v, 0.9 * vdd, edge)
    first, second = (low, high) if edge == "rise" else (high, low)
    spans = []
    for start in first:
        after = second[second > start]
        if after.size == 0:
            break
        spans.append(after[0] - start)
    if len(spans) < 2:
        raise measure.MeasureError(f"too few {edge} edges")
    return float(np.mean(spans))


def delays(t, v_in, v_out, level, period):
    """Mean delay from each edge of in to the next edge of out of the same sense."""
    result = {}
    for edge in ("rise", "fall"):
        starts = measure.crossings(t, v_in, level, edge)
        ends = measure.crossings(t, v_out, level, edge)
        values = []
        for start in starts:
            after = ends[ends > start]
            if after.size and after[0] - start < period / 2:
                values.append(after[0] - start)
        if len(values) < 3:
            raise measure.MeasureError(f"too few {edge} delays")
        result[edge] = float(np.mean(values))
    return result


def figures(data, vdd):
    t = data["time"]
    level = vdd / 2
    found = {}

    period = 1 / DUTY_FREQUENCY
    t_in, v_in = window(t, data["v(in_duty)"], SETTLE)
    t_out, v_out = window(t, data["v(out_duty)"], SETTLE)
    duty_in = measure.duty(t_in, v_in, level)
    duty_out = measure.duty(t_out, v_out, level)
    found["buffer_duty_in_pct"] = 100 * duty_in
    found["buffer_duty_distortion_ps"] = (duty_out - duty_in) * period * 1e12
    delay = delays(t_in, v_in, v_out, level, period)
    found["buffer_delay_rise_ps"] = delay["rise"] * 1e12
    found["buffer_delay_fall_ps"] = delay["fall"] * 1e12
    found["buffer_edge_rise_ps"] = edge_times(t_out, v_out, vdd, "rise") * 1e12
    found["buffer_edge_fall_ps"] = edge_times(t_out, v_out, vdd, "fall") * 1e12

    # power over whole cycles at 4.0 GHz, load included
    period = 1 / POWER_FREQUENCY
    start = measure.crossings(*window(t, data["v(in_power)"], SETTLE), level, "rise")[0]
    stop = start + 12 * period
    found["buffer_power_uw"] = measure.mean_power(t, -data["i(vbuffer_power)"], vdd, start, stop) * 1e6
    if not found["buffer_power_uw"] > 0:
        raise measure.MeasureError("buffer power is not positive")

    t_logic, v_logic = window(t, data["v(out_logic)"], 0.5e-9)
    found["driver_edge_rise_ps"] = edge_times(t_logic, v_logic, vdd, "rise") * 1e12
    found["driver_edge_fall_ps"] = edge_times(t_logic, v_logic, vdd, "fall") * 1e12
    return found


def main():
    corner = spice.corner()
    folder = spice.workdir(Path(__file__).resolve().parent.parent / "build" / "buffer_check" / corner["name"])
    deck = deck_text(spice.header_path(folder), spice.netlist_path(folder))
    spice.run(deck, folder, "buffer_check")
    data = measure.load_wrdata(folder / "buffer_check.txt")
    for name, value in figures(data, corner["vdd"]).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, measure.MeasureError, KeyError) as err:
        print(f"buffer_check: {err}", file=sys.stderr)
        sys.exit(1)
