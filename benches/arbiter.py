#!/usr/bin/env python3
import importlib.util
import re
import sys
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from medal import dco as dco_tuning, measure, spice  # noqa: E402

DIVIDER_SPEC = importlib.util.spec_from_file_location("divider_bench", ROOT / "benches" / "divider.py")
divider_bench = importlib.util.module_from_spec(DIVIDER_SPEC)
DIVIDER_SPEC.loader.exec_module(divider_bench)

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

# Release path parts beyond the release flop, measured once a corner with
#   MEDAL_CORNER=<corner> python3 benches/arbiter.py --parts
# and entered here as (least, most), because they would take the bench past its CPU budget.
# Ring start: first outp rise after run at the middle medium and fine codes of every coarse code
# whose band meets 3.5 to 4.5 GHz. Divider: first fb after the counted edge, ratios 14 to 18 each
# at 250 MHz times the ratio. The restart after the 10 ns stop of the loop is a closed-loop figure
# and is not measured by this bench; at ff_cold it has not been measured and the tt figure stands in.
COVERING = {"tt": (9, 10, 11, 12, 13), "ss_hot": (13, 14, 15), "ff_cold": (0, 1, 2, 3, 4, 5, 6, 7)}
START_PS = {"tt": (39.6, 49.6), "ss_hot": (49.5, 57.9), "ff_cold": (36.1, 45.8)}
DIVIDER_PS = {"tt": (68.0, 77.3), "ss_hot": (96.3, 109.4), "ff_cold": (49.2, 55.8)}
RESTART_PS = {"tt": -2.5, "ss_hot": -8.0, "ff_cold": -2.5}
RATIOS = (14, 15, 16, 17, 18)
REFERENCE_HZ = 250e6
# the kit stops with a time-step failure above about 1.6 ps at ff_cold
DIVIDER_STEP = {"tt": 2e-12, "ss_hot": 2e-12, "ff_cold": 1.5e-12}
DCO_PORTS = ["coarse3", "coarse2", "coarse1", "coarse0", "medium4", "medium3", "medium2", "medium1", "medium0",
             "fine5", "fine4", "fine3", "fine2", "fine1", "fine0"]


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


def code_lines(code, vdd):
    """Static dco code, each bit from its own source through its own driver."""
    lines = []
    for port, level in zip(DCO_PORTS, dco_tuning.bits(code)):
        lines += [f"Vcode_{port} {port}_src 0 {vdd * level:g}",
                  f"Xcode_{port} {port}_src {port} vdd vss driver",
                  f"Ccode_{port} {port} vss {{1f*cfactor*wirescale}}"]
    return "\n".join(lines)


def middle_code(coarse):
    return (coarse, dco_tuning.MIDDLE["medium"], dco_tuning.MIDDLE["fine"])


def replica(folder):
    corner = spice.corner()
    header = spice.header_path()
    netlist = spice.netlist_path()
    half = f"{corner['vdd'] / 2:.4f}"
    covering = COVERING[corner["name"]]
    code = middle_code(covering[len(covering) // 2])
    text = Template((DECKS / "pfd_replica.sp").read_text()).substitute(
        header=header, netlist=netlist, half=half, dco_ports=" ".join(DCO_PORTS),
        codes=code_lines(code, corner["vdd"]))
    log = spice.run(text, folder, "pfd_replica")
    found = spice.figures(log)
    direct, through, release, clear = spice.need(found, "direct_s", "through_s", "release_s", "release_clear_s")
    for value in (direct, through, release, clear):
        if not 0 < value < 1e-9:
            raise spice.SimError(f"replica delay out of range: {value}")
    return direct, through, release, clear


def first_latency(in_rises, fb_rises, ratio, period):
    """Delay from the counted input edge, the (ratio + 1)-th after clear, to the first fb edge."""
    if fb_rises.size == 0:
        raise measure.MeasureError("no fb edge")
    index = divider_bench.counted_edges(in_rises, fb_rises[:1], period)[0]
    if index != ratio + 1:
        raise measure.MeasureError(f"first fb answers input edge {index}, not {ratio + 1}")
    return float(fb_rises[0] - in_rises[ratio])


def run_to_stop(text, folder, name, stop):
    """Run a deck, accepting a time-step failure on its very last step only."""
    try:
        spice.run(text, folder, name)
        return
    except spice.SimError:
        log = (folder / f"{name}.log").read_text(errors="replace")
        bad = [m.group(0) for m in spice.FATAL.finditer(log) if not spice.IGNORED.search(m.group(0))]
        times = [float(x) for x in dco_tuning.FAILURE_TIME.findall(log)]
        if ("medal_done" not in log or not all(dco_tuning.TIMESTEP_FAILURE.search(b) for b in bad)
                or not times or any(abs(t - stop) > 1e-6 * stop for t in times)):
            raise


def divider_latencies(corner, folder):
    header, netlist = spice.header_path(folder), spice.netlist_path(folder)
    step = DIVIDER_STEP[corner["name"]]
    found = {}
    for ratio in RATIOS:
        frequency = ratio * REFERENCE_HZ
        name = f"latency_r{ratio}"
        text = divider_bench.deck_text(header, netlist, frequency, ratio, name, periods=0)
        text, count = re.subn(r"(?m)^tran 1p (\S+) 0 \S+ uic$", rf"tran 1p \1 0 {step:g} uic", text)
        if count != 1:
            raise spice.SimError("divider deck: no transient line to set the step")
        run_to_stop(text, folder, name, float(re.search(r"(?m)^tran 1p (\S+)", text).group(1)))
        data = measure.load_wrdata(folder / f"{name}.dat")
        t, level = data["time"], corner["vdd"] / 2
        in_rises = measure.crossings(t, data["v(in)"], level, "rise")
        fb_rises = measure.crossings(t, data["v(fb)"], level, "rise")
        after = divider_bench.CLEAR_END
        found[ratio] = first_latency(in_rises[in_rises > after], fb_rises[fb_rises > after], ratio,
                                     1.0 / frequency)
    return found


def parts():
    corner = spice.corner()
    folder = spice.workdir(ROOT / "build" / "arbiter" / corner["name"]) / "parts"
    codes = [middle_code(c) for c in COVERING[corner["name"]]]
    starts = dco_tuning.simulate(codes, folder / "start", "start", corner, counted=2)
    for code, result in zip(codes, starts):
        print(f"# coarse {code[0]}: {1e-9 / result['period']:.3f} GHz, start {result['start_delay'] * 1e12:.1f} ps")
    latency = divider_latencies(corner, folder / "divider")
    for ratio, value in latency.items():
        print(f"# ratio {ratio} at {ratio * REFERENCE_HZ / 1e9:g} GHz: latency {value * 1e12:.1f} ps")
    start = [r["start_delay"] * 1e12 for r in starts]
    print(f"start_min_ps = {min(start):.1f}")
    print(f"start_max_ps = {max(start):.1f}")
    print(f"divider_min_ps = {min(latency.values()) * 1e12:.1f}")
    print(f"divider_max_ps = {max(latency.values()) * 1e12:.1f}")


def residuals(replica_ps, release_ps, start_ps, divider_ps, restart_ps):
    """Replica less the shortest and the longest release path, and the one larger in size."""
    shortest = release_ps + start_ps[0] + divider_ps[0] + restart_ps
    longest = release_ps + start_ps[1] + divider_ps[1] + restart_ps
    if not (shortest <= longest and start_ps[0] <= start_ps[1] and divider_ps[0] <= divider_ps[1]):
        raise measure.MeasureError("release path parts must be given as (least, most)")
    low, high = replica_ps - longest, replica_ps - shortest
    return shortest, longest, (low if abs(low) > abs(high) else high)


def main():
    corner = spice.corner()
    folder = spice.workdir(ROOT / "build" / "arbiter" / corner["name"])
    name = corner["name"]
    inputs = (START_PS.get(name), DIVIDER_PS.get(name), RESTART_PS.get(name))
    if any(value is None for value in inputs):
        raise spice.SimError(f"no measured release path parts for corner {name}")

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
    replica_ps = (through - direct) * 1e12
    shortest, longest, residual = residuals(replica_ps, release * 1e12, *inputs)

    print(f"offset_ps = {(low + high) / 2 * 1e12:.4f}")
    # an upper bound, set by the spacing of the last round where the decision is clean
    print(f"window_ps = {(high - low) * 1e12:.4f}")
    print(f"settle_ps = {max(r['settle'] for r in every) * 1e12:.2f}")
    print(f"change_after_ref_ps = {min(changes) * 1e12:.2f}")
    print(f"release_ps = {release * 1e12:.2f}")
    print(f"release_clear_ps = {clear * 1e12:.2f}")
    print(f"replica_ps = {replica_ps:.2f}")
    print(f"release_path_min_ps = {shortest:.2f}")
    print(f"release_path_max_ps = {longest:.2f}")
    print(f"replica_residual_ps = {residual:.2f}")


if __name__ == "__main__":
    try:
        parts() if sys.argv[1:] == ["--parts"] else main()
    except (spice.SimError, measure.MeasureError, dco_tuning.DcoError, divider_bench.CountError, OSError,
            KeyError) as err:
        print(f"arbiter bench failed: {err}", file=sys.stderr)
        sys.exit(1)
