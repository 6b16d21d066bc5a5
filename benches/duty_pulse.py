#!/usr/bin/env python3
import argparse
import resource
import string
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from medal import measure, spice  # noqa: E402
from medal.duty import (COUNT_BITS, MEASURED_CYCLES, code_bits, count_value, pulse_figures,  # noqa: E402
                        ring_periods)

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "decks" / "duty_pulse.sp"
CODE_PORTS = ["coarse3", "coarse2", "coarse1", "coarse0", "fine4", "fine3", "fine2", "fine1", "fine0"]
COUNT_PORTS = [f"count{k}" for k in range(13, -1, -1)]

# clock frequency and duty setting of each case; the code comes from the corner's own ring runs
CASES = {
    "30_4g5": (4.5e9, 30),
    "70_4g5": (4.5e9, 70),
    "70_3g5": (3.5e9, 70),
}
# the pulse and the low phase are within 0.2 ps of their final widths from the third cycle on
SETTLE_CYCLES = 3
BAND_PCT = 5.0
PROCESSES = 2

# ring codes (coarse * 32 + fine) at the corners of coarse 0 to 8 and fine 0 to 31, with the
# stop of each run; a fine step is about a fifth longer at coarse 8 than at coarse 0
RING_COARSE = 8
FINE_TOP = 31
RING_CODES = (0, RING_COARSE * 32, FINE_TOP, RING_COARSE * 32 + FINE_TOP)
RING_STOPS = {0: 4.5e-9, RING_COARSE * 32: 6e-9}
# the rings with fine 31 run for five periods of their fine-0 partner, a quarter longer
RING_PERIODS = 5
RING_GROWTH = 1.25
RING_SETTLE = 1.5e-9
# the kit fails above about 2.5 ps at tt and 1.6 ps at ff_cold; a ring period moves by 0.3 %
# between 1 and 2 ps steps, while the pulse runs keep 1 ps
RING_STEP = {"tt": 2e-12, "ss": 2e-12, "ff": 1.6e-12}
COARSE_TOP = 15

# calibration ring: count window of 256 reference cycles
WINDOW = 1024e-9
RING_START = 0.5e-9


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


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
    lines.append(static("copy", 0))
    lines.append(control("count_en", count_pwl))
    loads = "\n".join(f"C{port} {port} vss {{1f*cfactor*wirescale}}" for port in COUNT_PORTS)
    initial = [("xduty.q", "0"), ("xduty.q_bar", "{vdd}"), ("xcounter.clock_bar", "{vdd}"), ("xcounter.clock", "0")]
    for k in range(COUNT_BITS):
        high, low = ("{vdd}", "0") if (preset >> k) & 1 else ("0", "{vdd}")
        initial += [(f"xcounter.xbit{k}.master", low), (f"xcounter.xbit{k}.master_bar", high),
                    (f"xcounter.next{k}", low), (f"count{k}", high)]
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


def run_case(folder, name, code, frequency, corner):
    period = 1 / frequency
    stop = (SETTLE_CYCLES + MEASURED_CYCLES + 1.5) * period
    data = simulate(folder, name, code=code, period=period, stop=stop, step=1e-12,
                    vectors=["v(xduty.set)", "v(xduty.reset)"])
    return pulse_figures(data, corner["vdd"], period, SETTLE_CYCLES * period)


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


def ring_period(folder, code, corner, stop=RING_STOPS[0], step=1e-12):
    """Mean ring period at a code, from the edges after the ring has settled."""
    vdd = corner["vdd"]
    count_pwl = f"0 0 {RING_START:.6g} 0 {RING_START + 20e-12:.6g} {{vdd}}"
    data = simulate(folder, f"ring_{code}", code=code, period=1 / 4e9, stop=stop, step=step,
                    cal_pwl="0 {vdd}", count_pwl=count_pwl, vectors=["v(xduty.q)"])
    edges = measure.crossings(data["time"], data["v(xduty.q)"], vdd / 2, "rise")
    edges = edges[(edges > RING_START + RING_SETTLE) & (edges < stop)]
    return float(np.mean(measure.periods(edges, least=3)))


def line_fit(rings):
    """Pulse of any code from the ring periods at the four ring codes.

    The pulse at a code is its ring period less the ring period at the lowest code, because the
    set edge runs through a copy of the line at that code. Between the ring codes the ring period
    is taken as bilinear in the coarse and fine codes.
    """
    lowest, coarse, fine, both = (rings[code] for code in RING_CODES)
    coarse_step = (coarse - lowest) / RING_COARSE
    fine_step = (fine - lowest) / FINE_TOP
    cross = (both - coarse - fine + lowest) / (RING_COARSE * FINE_TOP)
    if not (coarse_step > 0 and fine_step > 0 and fine_step + RING_COARSE * cross > 0):
        raise measure.MeasureError("the ring period does not grow with the code")

    def pulse(coarse_code, fine_code):
        return coarse_code * coarse_step + fine_code * (fine_step + coarse_code * cross)

    return pulse


def code_for(width, pulse):
    """Code whose pulse is nearest the width; the lower code on a tie."""
    best = None
    for coarse in range(COARSE_TOP + 1):
        for fine in range(FINE_TOP + 1):
            error = abs(pulse(coarse, fine) - width)
            if best is None or error < best[0]:
                best = (error, coarse * 32 + fine)
    if best[0] > pulse(1, 1) - pulse(1, 0):
        raise measure.MeasureError(f"no code gives a pulse of {width * 1e12:.4g} ps")
    return best[1]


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

    with ThreadPoolExecutor(PROCESSES) as pool:
        step = RING_STEP[corner["process"]]
        rings = dict(zip(RING_STOPS, pool.map(
            lambda code: ring_period(folder, code, corner, RING_STOPS[code], step), RING_STOPS)))
        stops = {code + FINE_TOP: RING_START + RING_SETTLE + RING_PERIODS * RING_GROWTH * rings[code]
                 for code in RING_STOPS}
        rings.update(zip(stops, pool.map(lambda code: ring_period(folder, code, corner, stops[code], step), stops)))
        pulse = line_fit(rings)
        codes = {case: code_for(setting / 100 / frequency, pulse) for case, (frequency, setting) in CASES.items()}
        found = dict(zip(CASES, pool.map(lambda case: run_case(folder, f"pulse_{case}", codes[case],
                                                               CASES[case][0], corner), CASES)))

    for code, period in sorted(rings.items()):
        print(f"ring_period_{code}_ps = {period * 1e12:.5g}")
    for case, (frequency, setting) in CASES.items():
        print(f"ring_pulse_{case}_ps = {pulse(codes[case] // 32, codes[case] % 32) * 1e12:.4g}")
    for case, (frequency, setting) in CASES.items():
        figures = found[case]
        print(f"code_{case} = {codes[case]}")
        print(f"pulse_ratio_{case} = {figures['pulse_ratio']:.5g}")
        print(f"pulses_per_cycle_{case} = {figures['pulses_per_cycle']:.5g}")
        print(f"width_{case}_ps = {figures['width_ps']:.4g}")
        print(f"duty_{case}_pct = {figures['duty_pct']:.4g}")
        print(f"duty_error_{case}_pct = {figures['duty_pct'] - setting:.4g}")
    print(f"low_70_4g5_ps = {found['70_4g5']['low_min_ps']:.4g}")
    print(f"pulse_gap_70_4g5_ps = {found['70_4g5']['gap_ps']:.4g}")
    misses = [case for case, (_, setting) in CASES.items() if abs(found[case]["duty_pct"] - setting) > BAND_PCT]
    if misses:
        print(f"# outside the {BAND_PCT:g} % band: " + " ".join(misses))
    print(f"cpu_s = {cpu_seconds():.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, measure.MeasureError, KeyError, ValueError) as err:
        print(f"duty_pulse: {err}", file=sys.stderr)
        sys.exit(1)
