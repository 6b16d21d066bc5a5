#!/usr/bin/env python3
import argparse
import string
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from medal import measure, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "decks" / "duty_pulse.sp"
CODE_PORTS = ["coarse3", "coarse2", "coarse1", "coarse0", "fine4", "fine3", "fine2", "fine1", "fine0"]
COUNT_PORTS = [f"count{k}" for k in range(13, -1, -1)]
COUNT_BITS = 14

# clock frequency and code (coarse * 32 + fine) of each case, from tt ring and pulse runs
CASES = {
    "30_4g5": (4.5e9, 91),
    "70_4g5": (4.5e9, 213),
    "70_3g5": (3.5e9, 274),
}
SETTLE_CYCLES = 4
MEASURED_CYCLES = 10

# calibration ring: count window of 256 reference cycles
WINDOW = 1024e-9
RING_START = 0.5e-9


def code_bits(code):
    if not 0 <= code < 512:
        raise ValueError(f"duty code {code} outside 0 to 511")
    return [(code >> (8 - k)) & 1 for k in range(9)]


def control(name, pwl):
    """A logic output: source, source resistance and its own driver."""
    return "\n".join([
        f"V{name} {name}_source 0 PWL({pwl})",
        f"R{name} {name}_source {name}_gate {{1k*rfactor}}",
        f"X{name} {name}_gate {name} vdd vss driver",
        f"C{name} {name} vss {{1f*cfactor*wirescale}}",
    ])


def static(name, level):
    return control(name, f"0 {{{'vdd' if level else '0'}}}")


def deck_text(header, netlist, data, code, period, stop, step, cal_pwl="0 0", count_pwl="0 0", vectors=(), preset=0):
    lines = [static(port, bit) for port, bit in zip(CODE_PORTS, code_bits(code))]
    lines.append(control("cal", cal_pwl))
    lines.append(control("count_en", count_pwl))
    loads = "\n".join(f"C{port} {port} vss {{1f*cfactor*wirescale}}" for port in COUNT_PORTS)
    initial = [("xduty.q", "0"), ("xduty.q_bar", "{vdd}"), ("xduty.count_bar", "{vdd}"), ("xduty.count_clk", "0")]
    for k in range(COUNT_BITS):
        high, low = ("{vdd}", "0") if (preset >> k) & 1 else ("0", "{vdd}")
        initial += [(f"xduty.xbit{k}.master", low), (f"xduty.xbit{k}.master_bar", high),
                    (f"xduty.next{k}", low), (f"count{k}", high)]
    width = period / 2 - 15e-12
    template = string.Template(DECK.read_text())
    return template.substitute(
        header=header, netlist=netlist, data=data, clock_width=f"{width:.6g}", clock_period=f"{period:.6g}",
        controls="\n\n".join(lines), code_ports=" ".join(CODE_PORTS), port_loads=loads,
        initial="\n".join(f".ic v({node})={level}" for node, level in initial),
        step=f"{step:.3g}", stop=f"{stop:.6g}", vectors=" ".join(["v(clk)", "v(load)", *vectors]))


def simulate(folder, name, **options):
    deck = deck_text(spice.header_path(folder), spice.netlist_path(folder), f"{name}.txt", **options)
    spice.run(deck, folder, name)
    return measure.load_wrdata(folder / f"{name}.txt")


def pulse_figures(data, vdd, period, start):
    """Output period over clock period, output edges per clock edge and duty, from `start` on."""
    t = data["time"]
    level = vdd / 2
    clock = measure.crossings(t, data["v(clk)"], level, "rise")
    clock = clock[clock >= start]
    if clock.size < MEASURED_CYCLES + 1:
        raise measure.MeasureError(f"only {clock.size} clock edges after {start:.3g} s")
    first, last = clock[0], clock[-1]
    rises = measure.crossings(t, data["v(load)"], level, "rise")
    inside = rises[(rises >= first) & (rises < last)]
    if inside.size < 2:
        raise measure.MeasureError("fewer than two output pulses in the window")
    keep = t >= first
    return {
        "pulse_ratio": float(np.mean(np.diff(inside)) / np.mean(np.diff(clock))),
        "pulses_per_cycle": inside.size / (clock.size - 1),
        "duty_pct": 100 * measure.duty(t[keep], data["v(load)"][keep], level, skip=0),
        "width_ps": 1e12 * measure.duty(t[keep], data["v(load)"][keep], level, skip=0) * period,
    }


def run_case(folder, name, code, frequency, corner):
    period = 1 / frequency
    stop = (SETTLE_CYCLES + MEASURED_CYCLES + 1.5) * period
    data = simulate(folder, name, code=code, period=period, stop=stop, step=1e-12)
    return pulse_figures(data, corner["vdd"], period, SETTLE_CYCLES * period)


def count_value(data, time, vdd):
    """Counter word at `time`, every bit read against half the supply."""
    value = 0
    t = data["time"]
    for k in range(COUNT_BITS):
        level = float(np.interp(time, t, data[f"v(count{k})"]))
        if abs(level - vdd / 2) < 0.25 * vdd:
            raise measure.MeasureError(f"count{k} at {level:.3f} V is not a logic level")
        value |= (level > vdd / 2) << k
    return value


def ring_periods(t, v, level, start, stop):
    edges = measure.crossings(t, v, level, "rise")
    edges = edges[(edges > start) & (edges < stop)]
    return measure.periods(edges, least=5)


def calibration(folder, code, corner, window=WINDOW, preset=0, step=1e-12, hold=1.5e-9):
    """Ring period at a code and the counter over one window (ring gated by count_en), read `hold` after it."""
    vdd = corner["vdd"]
    rise = RING_START
    fall = RING_START + window
    stop = fall + hold
    count_pwl = f"0 0 {rise:.6g} 0 {rise + 20e-12:.6g} {{vdd}} {fall:.6g} {{vdd}} {fall + 20e-12:.6g} 0"
    vectors = ["v(xduty.q)"] + [f"v({port})" for port in COUNT_PORTS]
    data = simulate(folder, f"calibration_{code}", code=code, period=1 / 4e9, stop=stop, step=step,
                    cal_pwl="0 {vdd}", count_pwl=count_pwl, vectors=vectors, preset=preset)
    t = data["time"]
    ring = ring_periods(t, data["v(xduty.q)"], vdd / 2, rise + 1e-9, fall - 0.5e-9)
    before = count_value(data, rise - 0.1e-9, vdd)
    after = count_value(data, stop - 0.2e-9, vdd)
    counted = (after - before) % (1 << COUNT_BITS)
    period = float(np.mean(ring))
    return {
        "ring_period_ps": period * 1e12,
        "ring_period_spread_ps": float(np.ptp(ring)) * 1e12,
        "count_before": before,
        "count_after": after,
        "count": counted,
        "count_expected": window / period,
        "count_error": counted - window / period,
        "count_full_window": WINDOW / period,
    }


def ring_period(folder, code, corner):
    vdd = corner["vdd"]
    stop = 8e-9
    count_pwl = f"0 0 {RING_START:.6g} 0 {RING_START + 20e-12:.6g} {{vdd}}"
    data = simulate(folder, f"ring_{code}", code=code, period=1 / 4e9, stop=stop, step=1e-12,
                    cal_pwl="0 {vdd}", count_pwl=count_pwl, vectors=["v(xduty.q)"])
    return float(np.mean(ring_periods(data["time"], data["v(xduty.q)"], vdd / 2, RING_START + 1.5e-9, stop)))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--calibration", action="store_true",
                        help="ring and counter over a 1024 ns window at the shortest code")
    parser.add_argument("--window", type=float, default=WINDOW * 1e9, metavar="NS",
                        help="count window of the calibration check (default 1024 ns)")
    parser.add_argument("--preset", type=int, default=0, help="counter start value of the calibration check")
    parser.add_argument("--step", type=float, default=1.0, metavar="PS", help="time step of the calibration check")
    parser.add_argument("--hold", type=float, default=1.5, metavar="NS",
                        help="time from the end of the window to the read of the calibration check")
    parser.add_argument("--line", type=int, nargs="*", metavar="CODE",
                        help="pulse width at 3.5 GHz for each code")
    parser.add_argument("--ring", type=int, nargs="*", metavar="CODE",
                        help="ring period over a short window for each code")
    args = parser.parse_args()
    corner = spice.corner()
    folder = spice.workdir(ROOT / "build" / "duty_pulse" / corner["name"])

    if args.calibration:
        found = calibration(folder, 0, corner, window=args.window * 1e-9, preset=args.preset, step=args.step * 1e-12,
                            hold=args.hold * 1e-9)
        for name, value in found.items():
            print(f"calibration_{name} = {value:.6g}")
        return
    if args.line is not None:
        for code in args.line:
            found = run_case(folder, f"line_{code}", code, 3.5e9, corner)
            print(f"line_width_ps_{code} = {found['width_ps']:.4g}")
            print(f"line_pulses_per_cycle_{code} = {found['pulses_per_cycle']:.4g}")
        return
    if args.ring is not None:
        for code in args.ring:
            print(f"ring_period_ps_{code} = {ring_period(folder, code, corner) * 1e12:.5g}")
        return

    for case, (frequency, code) in CASES.items():
        found = run_case(folder, f"pulse_{case}", code, frequency, corner)
        print(f"pulse_ratio_{case} = {found['pulse_ratio']:.5g}")
        print(f"pulses_per_cycle_{case} = {found['pulses_per_cycle']:.5g}")
        print(f"duty_{case}_pct = {found['duty_pct']:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, measure.MeasureError, KeyError, ValueError) as err:
        print(f"duty_pulse: {err}", file=sys.stderr)
        sys.exit(1)
