#!/usr/bin/env python3
import sys
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from medal import measure, spice  # noqa: E402

DECKS = Path(__file__).resolve().parent / "decks"
PERIOD = 4e-9
EDGE = 20e-12
FIRST_EDGE = 1e-9
PRIME_PS = 20.0
SETTLE_LIMIT = 1e-9
STEP = 1e-12

COARSE_PS = [-1500, -6, -3, -1, 0, 1, 3, 6, 1500]
REFINE_POINTS = 4
REFINE_ROUNDS = 2

# Release path parts not simulated here. Ring start, an estimate: one stage at 4 GHz (42 ps at
# every corner) and a 13 ps output buffer at tt. Divider clock to fb: 84 ps, the divider's worst
# figure at tt. Gate parts at the other corners scale as the release flop does (1.47, 0.70).
START_PS = {"tt": 55.0, "ss_hot": 61.1, "ff_cold": 51.1}
DIVIDER_PS = {"tt": 84.0, "ss_hot": 123.5, "ff_cold": 58.8}


def clock_pwl(rise_times, stop, inverted=True):
    """PWL text for a source whose inverter output rises at each of rise_times and stays high PERIOD/2."""
    low, high = ("{vdd}", "0") if inverted else ("0", "{vdd}")
    points = [(0.0, low)]
    for start in rise_times:
        points += [(start - EDGE / 2, low), (start + EDGE / 2, high),
                   (start + PERIOD / 2 - EDGE / 2, high), (start + PERIOD / 2 + EDGE / 2, low)]
    points.append((stop, low))
    times = [p[0] for p in points]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise ValueError("clock edges overlap")
    return " ".join(f"{t:.6e} {v}" for t, v in points)


def schedule(deltas_ps):
    """Reference and fb rise times for one test per cycle, fb offset by delta (fb minus ref)."""
    ref = [FIRST_EDGE + k * PERIOD for k in range(len(deltas_ps))]
    fb = [r + d * 1e-12 for r, d in zip(ref, deltas_ps)]
    return ref, fb


def sweep_plan(points_ps):
    """Primed ascending then descending pass over the points, so each crossing is met from both sides."""
    points = sorted(points_ps)
    plan = [-PRIME_PS] + points + [PRIME_PS] + points[::-1]
    tested = [False] + [True] * len(points) + [False] + [True] * len(points)
    return plan, tested


def cycle_results(t, ref, fb, lead, vdd, count):
    """Per cycle: delta at the ports, decision, settle time after the later edge, change time after ref."""
    ref_rise = measure.crossings(t, ref, vdd / 2, "rise")
    fb_rise = measure.crossings(t, fb, vdd / 2, "rise")
    if ref_rise.size != count or fb_rise.size != count:
        raise measure.MeasureError(f"expected {count} edges on ref and fb, found {ref_rise.size} and {fb_rise.size}")
    results = []
    previous = None
    for k in range(count):
        later = max(ref_rise[k], fb_rise[k])
        check = later + SETTLE_LIMIT
        if check > t[-1]:
            raise measure.MeasureError("record ends before the settling check")
        final = float(np.interp(check, t, lead))
        decision = final > vdd / 2
        target = vdd if decision else 0.0
        settled = abs(final - target) < 0.1 * vdd
        window = (t >= later) & (t <= check)
        span = t[window]
        away = np.nonzero(np.abs(lead[window] - target) >= 0.1 * vdd)[0]
        if not away.size:
            settle = 0.0
        elif away[-1] + 1 < span.size:
            settle = span[away[-1] + 1] - later
        else:
            settle = SETTLE_LIMIT
        change = None
        if previous is not None:
            start = ref_rise[k] - PERIOD / 2
            span = (t >= start) & (t <= check)
            moved = np.nonzero(np.abs(lead[span] - (vdd if previous else 0.0)) >= 0.1 * vdd)[0]
            if moved.size:
                change = t[span][moved[0]] - ref_rise[k]
        results.append({"delta": fb_rise[k] - ref_rise[k], "decision": decision, "settled": settled,
                        "settle": settle, "change": change})
        previous = decision
    return results


def bracket(results):
    """Interval of delta holding every switching, unrepeatable or unsettled decision, bounded by tested points."""
    if not results:
        raise measure.MeasureError("no tested cycles")
    fb_first = [r["delta"] for r in results if r["decision"]]
    ref_first = [r["delta"] for r in results if not r["decision"]]
    if not fb_first or not ref_first:
        raise measure.MeasureError("the sweep never switches between fb first and ref first")
    top, bottom = max(fb_first), min(ref_first)
    below = [d for d in fb_first if d < bottom]
    above = [d for d in ref_first if d > top]
    low = max(below) if below else bottom
    high = min(above) if above else top
    unsettled = [r["delta"] for r in results if not r["settled"]]
    return min([low] + unsettled), max([high] + unsettled)


def simulate(plan, folder, name):
    header = spice.header_path()
    netlist = spice.netlist_path()
    ref_times, fb_times = schedule(plan)
    stop = ref_times[-1] + PERIOD
    wrdata = folder / f"{name}.dat"
    text = Template((DECKS / "arbiter_sweep.sp").read_text()).substitute(
        header=header, netlist=netlist, ref_pwl=clock_pwl(ref_times, stop),
        fb_pwl=clock_pwl(fb_times, stop), step=f"{STEP:.3e}", stop=f"{stop:.6e}", wrdata=wrdata.name)
    spice.run(text, folder, name)
    data = measure.load_wrdata(wrdata)
    vdd = spice.corner()["vdd"]
    return cycle_results(data["time"], data["v(ref)"], data["v(fb)"], data["v(lead)"], vdd, len(plan))


def replica(folder):
    header = spice.header_path()
    netlist = spice.netlist_path()
    half = f"{spice.corner()['vdd'] / 2:.4f}"
    text = Template((DECKS / "pfd_replica.sp").read_text()).substitute(header=header, netlist=netlist, half=half)
    log = spice.run(text, folder, "pfd_replica")
    found = spice.figures(log)
    direct, through, release, clear = spice.need(found, "direct_s", "through_s", "release_s", "release_clear_s")
    for value in (direct, through, release, clear):
        if not 0 < value < 1e-9:
            raise spice.SimError(f"replica delay out of range: {value}")
    return direct, through, release, clear


def main():
    corner = spice.corner()
    folder = spice.workdir(ROOT / "build" / "arbiter" / corner["name"])
    if corner["name"] not in START_PS:
        raise spice.SimError(f"no release path estimate for corner {corner['name']}")

    every = []
    changes = []
    points = COARSE_PS
    for round_index in range(REFINE_ROUNDS + 1):
        plan, tested = sweep_plan(points)
        results = simulate(plan, folder, f"sweep{round_index}")
        picked = [r for r, flag in zip(results, tested) if flag]
        shift = np.mean([r["delta"] - d * 1e-12 for r, d in zip(results, plan)])
        every += picked
        changes += [r["change"] for r in results if r["change"] is not None]
        low, high = bracket(every)
        points = list((np.linspace(low, high, REFINE_POINTS + 2)[1:-1] - shift) * 1e12)

    if not changes:
        raise measure.MeasureError("lead never changed")
    direct, through, release, clear = replica(folder)
    residual = (through - direct) - (release + (START_PS[corner["name"]] + DIVIDER_PS[corner["name"]]) * 1e-12)

    print(f"offset_ps = {(low + high) / 2 * 1e12:.4f}")
    # an upper bound, set by the spacing of the last round where the decision is clean
    print(f"window_ps = {(high - low) * 1e12:.4f}")
    print(f"settle_ps = {max(r['settle'] for r in every) * 1e12:.2f}")
    print(f"change_after_ref_ps = {min(changes) * 1e12:.2f}")
    print(f"release_ps = {release * 1e12:.2f}")
    print(f"release_clear_ps = {clear * 1e12:.2f}")
    print(f"replica_ps = {(through - direct) * 1e12:.2f}")
    print(f"replica_residual_ps = {residual * 1e12:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, measure.MeasureError, OSError, KeyError) as err:
        print(f"arbiter bench failed: {err}", file=sys.stderr)
        sys.exit(1)
