#!/usr/bin/env python3
import contextlib
import importlib.util
import os
import resource
import sys
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from medal import dco as dco_tuning, measure, mismatch, spice  # noqa: E402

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

# seed offsets run at a 1 ns comparison period and a 2.5 ps step, about 20 s of cpu a seed.
# at tt seed 1 gave -1.98 ps this way and -2.03 ps at 4 ns and 1 ps; every node of the
# detector and arbiter is static or precharged well inside 1 ns, so the rate does not enter.
SEED_PERIOD = 1e-9
SEED_STEP = 2.5e-12
SEED_SETTLE_LIMIT = 0.45e-9
SEED_COARSE_PS = [-10, -5, -2.5, -1, 0, 1, 2.5, 5, 10]
SEED_REFINE_POINTS = 4
SEED_REFINE_ROUNDS = 1
SEEDS = range(1, 9)

# the model bench's reading at the seed settings: one primed pass up the coarse points, then
# two rounds of four points from both sides, 28 cycles in all
MODEL_COARSE_PS = [-300, -3, -1, 0, 1, 3, 300]
MISMATCH_CELLS = ("pfd", "arbiter", "release")

# release path parts beyond the release flop, measured once a corner with
#   MEDAL_CORNER=<corner> python3 benches/arbiter.py --parts
# and entered here as (least, most), because they would take the bench past its cpu budget.
# ring start: first outp rise after run at the middle medium and fine codes of every coarse code
# whose band meets 3.5 to 4.5 GHz. divider: first fb after the counted edge, ratios 14 to 18 each
# at 250 MHz times the ratio. restart: first outp rise after a 10 ns stop that follows 16 ns of
# running, less the start from rest, at the middle covering code.
# at tt and ss_hot the restart is the closed-loop figure of the first loop runs, on the netlists before
# the junction terms, while the restart deck gives +0.4 and +0.6 ps there, so the loop's figure comes
# from outside the ring. ff_cold has had no loop run and takes the deck's own figure. The covering
# codes, starts and latencies are those of the netlists with the junction terms.
COVERING = {"tt": (9, 10, 11, 12, 13), "ss_hot": (14, 15), "ff_cold": (1, 2, 3, 4, 5, 6, 7)}
START_PS = {"tt": (45.6, 55.2), "ss_hot": (58.1, 61.6), "ff_cold": (40.5, 48.8)}
DIVIDER_PS = {"tt": (101.3, 118.6), "ss_hot": (143.7, 168.2), "ff_cold": (72.7, 84.5)}
RESTART_PS = {"tt": -2.5, "ss_hot": -8.0, "ff_cold": 0.2}
RATIOS = (14, 15, 16, 17, 18)
REFERENCE_HZ = 250e6
RESTART_RUN = 16e-9
RESTART_STOP = 10e-9
DCO_PORTS = ["coarse3", "coarse2", "coarse1", "coarse0", "medium4", "medium3", "medium2", "medium1", "medium0",
             "fine5", "fine4", "fine3", "fine2", "fine1", "fine0"]


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


@contextlib.contextmanager
def at_corner(corner):
    """The corner's dict, with spice.header_path() writing that corner while inside."""
    name = corner if isinstance(corner, str) else corner["name"]
    current = spice.corner()
    if current["name"] == name:
        yield current
        return
    if spice.under_signoff() or "SIGNOFF_CORNER" in os.environ:
        raise spice.SimError(f"corner {name} asked for while the run is at {current['name']}")
    saved = os.environ.get("MEDAL_CORNER")
    os.environ["MEDAL_CORNER"] = name
    try:
        yield spice.corner()
    finally:
        if saved is None:
            del os.environ["MEDAL_CORNER"]
        else:
            os.environ["MEDAL_CORNER"] = saved


def netlist_for(folder, seed=None):
    """The cells, with mismatch on the detector, arbiter and release flop for a seed."""
    plain = spice.netlist_path(folder)
    if seed is None:
        return plain
    path = Path(folder) / f"cells_seed{seed}.spice"
    path.write_text(mismatch.vary(plain.read_text(), MISMATCH_CELLS, seed))
    return path


def clock_pwl(rise_times, stop, inverted=True, period=PERIOD):
    """PWL text for a source whose inverter output rises at each of rise_times and stays high period/2."""
    low, high = ("{vdd}", "0") if inverted else ("0", "{vdd}")
    points = [(0.0, low)]
    for start in rise_times:
        points += [(start - EDGE / 2, low), (start + EDGE / 2, high),
                   (start + period / 2 - EDGE / 2, high), (start + period / 2 + EDGE / 2, low)]
    points.append((stop, low))
    times = [p[0] for p in points]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise ValueError("clock edges overlap")
    return " ".join(f"{t:.6e} {v}" for t, v in points)


def schedule(deltas_ps, period=PERIOD):
    """Reference and fb rise times for one test per cycle, fb offset by delta (fb minus ref)."""
    ref = [FIRST_EDGE + k * period for k in range(len(deltas_ps))]
    fb = [r + d * 1e-12 for r, d in zip(ref, deltas_ps)]
    return ref, fb


def sweep_plan(points_ps, both_ways=True):
    """Primed ascending pass over the points, then, both ways, a primed descending one."""
    points = sorted(points_ps)
    plan = [-PRIME_PS] + points
    tested = [False] + [True] * len(points)
    if both_ways:
        plan += [PRIME_PS] + points[::-1]
        tested += [False] + [True] * len(points)
    return plan, tested


def cycle_results(t, ref, fb, lead, vdd, count, period=PERIOD, settle_limit=SETTLE_LIMIT):
    """Per cycle: delta at the ports, decision, settle time after the later edge, change time after ref."""
    ref_rise = measure.crossings(t, ref, vdd / 2, "rise")
    fb_rise = measure.crossings(t, fb, vdd / 2, "rise")
    if ref_rise.size != count or fb_rise.size != count:
        raise measure.MeasureError(f"expected {count} edges on ref and fb, found {ref_rise.size} and {fb_rise.size}")
    results = []
    previous = None
    for k in range(count):
        later = max(ref_rise[k], fb_rise[k])
        check = later + settle_limit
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
            settle = settle_limit
        change = None
        if previous is not None:
            start = ref_rise[k] - period / 2
            span = (t >= start) & (t <= check)
            moved = np.nonzero(np.abs(lead[span] - (vdd if previous else 0.0)) >= 0.1 * vdd)[0]
            if moved.size:
                change = t[span][moved[0]] - ref_rise[k]
        results.append({"delta": fb_rise[k] - ref_rise[k], "decision": decision, "settled": settled,
                        "settle": settle, "change": change})
        previous = decision
    return results


def narrowest_pulse(t, waves, vdd):
    """Shortest high time of any complete pulse on the given waves (s)."""
    widths = []
    for wave in waves:
        rises = measure.crossings(t, wave, vdd / 2, "rise")
        falls = measure.crossings(t, wave, vdd / 2, "fall")
        for rise in rises:
            later = falls[falls > rise]
            if later.size:
                widths.append(later[0] - rise)
    if not widths:
        raise measure.MeasureError("no complete pulse")
    return min(widths)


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


def worst(offsets):
    """The seed whose offset is largest in size, with that offset; the first such seed on a tie."""
    if not offsets:
        raise measure.MeasureError("no seed offsets")
    chosen = None
    for seed, value in offsets.items():
        if not np.isfinite(value):
            raise measure.MeasureError(f"seed {seed}: offset {value}")
        if chosen is None or abs(value) > abs(offsets[chosen]):
            chosen = seed
    return chosen, offsets[chosen]


def simulate(plan, folder, name, netlist, vdd, period=PERIOD, step=STEP, settle_limit=SETTLE_LIMIT):
    ref_times, fb_times = schedule(plan, period)
    stop = ref_times[-1] + period
    wrdata = Path(folder) / f"{name}.dat"
    text = Template((DECKS / "arbiter_sweep.sp").read_text()).substitute(
        header=spice.header_path(folder), netlist=netlist,
        ref_pwl=clock_pwl(ref_times, stop, period=period), fb_pwl=clock_pwl(fb_times, stop, period=period),
        step=f"{step:.3e}", stop=f"{stop:.6e}", wrdata=wrdata.name)
    spice.run(text, folder, name)
    data = measure.load_wrdata(wrdata)
    results = cycle_results(data["time"], data["v(ref)"], data["v(fb)"], data["v(lead)"], vdd, len(plan),
                            period, settle_limit)
    pulse = narrowest_pulse(data["time"], (data["v(up)"], data["v(dn)"]), vdd)
    for result in results:
        result["pulse"] = pulse
    return results


def sweep(folder, prefix, netlist, vdd, coarse, refine_points, rounds, both_ways, period, step, settle_limit,
          first_both_ways=None):
    """Sweeps that narrow the switching interval round by round; its ends, every result, the lead changes."""
    every, changes, pulses = [], [], []
    points = coarse
    for round_index in range(rounds + 1):
        ways = both_ways if round_index or first_both_ways is None else first_both_ways
        plan, tested = sweep_plan(points, ways)
        results = simulate(plan, folder, f"{prefix}{round_index}", netlist, vdd, period, step, settle_limit)
        shift = np.mean([r["delta"] - d * 1e-12 for r, d in zip(results, plan)])
        every += [r for r, flag in zip(results, tested) if flag]
        changes += [r["change"] for r in results if r["change"] is not None]
        pulses.append(results[0]["pulse"])
        low, high = bracket(every)
        points = list((np.linspace(low, high, refine_points + 2)[1:-1] - shift) * 1e12)
    return low, high, every, changes, min(pulses)


def offset_and_window(corner, folder, seed=None, details=None, short=False):
    """Switching point of lead in fb minus ref (ps) and the width of the interval that holds it (ps).

    The width is an upper bound on the metastable window, set by the spacing of the last round,
    since every tested decision outside it was clean, repeatable from both sides and settled
    1 ns after the later edge. short runs the model bench's reading at the seed settings, where
    the check comes 0.45 ns after the later edge and the coarse points are met from below only.
    With a seed, the detector, arbiter and release flop carry that seed's mismatch. A dict given
    as details receives the settle and lead change times and the narrowest up or dn pulse.
    """
    with at_corner(corner) as found:
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        netlist = netlist_for(folder, seed)
        prefix = "sweep" if seed is None else f"sweep_seed{seed}_"
        if short:
            low, high, every, changes, pulse = sweep(
                folder, prefix, netlist, found["vdd"], MODEL_COARSE_PS, REFINE_POINTS, REFINE_ROUNDS, True,
                SEED_PERIOD, SEED_STEP, SEED_SETTLE_LIMIT, first_both_ways=False)
        else:
            low, high, every, changes, pulse = sweep(
                folder, prefix, netlist, found["vdd"], COARSE_PS, REFINE_POINTS, REFINE_ROUNDS, True, PERIOD,
                STEP, SETTLE_LIMIT)
    if not changes:
        raise measure.MeasureError("lead never changed")
    if details is not None:
        details["settle_ps"] = max(r["settle"] for r in every) * 1e12
        details["change_after_ref_ps"] = min(changes) * 1e12
        details["pulse_min_ps"] = pulse * 1e12
    return (low + high) / 2 * 1e12, (high - low) * 1e12


def seed_offset(corner, folder, seed):
    """Static offset (ps) of the detector and arbiter with one seed's mismatch, and its bracket width."""
    with at_corner(corner) as found:
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        netlist = netlist_for(folder, seed)
        low, high, _, _, _ = sweep(folder, f"seed{seed}_", netlist, found["vdd"], SEED_COARSE_PS,
                                SEED_REFINE_POINTS, SEED_REFINE_ROUNDS, False, SEED_PERIOD, SEED_STEP,
                                SEED_SETTLE_LIMIT)
    return (low + high) / 2 * 1e12, (high - low) * 1e12


def worst_offset_seed(corner, folder, seeds=SEEDS, offsets=None):
    """The seed with the largest static offset of detector and arbiter, and that offset (ps).

    Each seed varies the detector, arbiter and release flop together. The release flop acts only
    at a restart, so it moves the replica residual and not this offset. A dict given as offsets
    receives every seed's offset.
    """
    found = {}
    for seed in seeds:
        found[seed] = seed_offset(corner, Path(folder) / f"seed{seed}", seed)[0]
    if offsets is not None:
        offsets.update(found)
    return worst(found)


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


def with_max_step(text, step):
    """The deck with the maximum step of its one transient set to step (s)."""
    lines = text.splitlines()
    transient = [k for k, line in enumerate(lines) if line.split()[:1] == ["tran"]]
    if len(transient) != 1 or len(lines[transient[0]].split()) < 5:
        raise spice.SimError("deck: expected one transient with a maximum step")
    fields = lines[transient[0]].split()
    fields[4] = f"{step:.4g}"
    lines[transient[0]] = " ".join(fields)
    return "\n".join(lines) + "\n"


def replica(folder, netlist, corner, covering, step=None):
    """Reference to up directly and through the replica, and the release flop's set and clear delays (s)."""
    code = middle_code(covering[len(covering) // 2])
    text = Template((DECKS / "pfd_replica.sp").read_text()).substitute(
        header=spice.header_path(folder), netlist=netlist, half=f"{corner['vdd'] / 2:.4f}",
        dco_ports=" ".join(DCO_PORTS), codes=code_lines(code, corner["vdd"]))
    if step:
        text = with_max_step(text, step)
    log = spice.run(text, folder, "pfd_replica")
    found = spice.figures(log)
    direct, through, release, clear = spice.need(found, "direct_s", "through_s", "release_s", "release_clear_s")
    for value in (direct, through, release, clear):
        if not 0 < value < 1e-9:
            raise spice.SimError(f"replica delay out of range: {value}")
    return direct, through, release, clear


def residuals(replica_ps, release_ps, start_ps, divider_ps, restart_ps):
    """Replica less the shortest and the longest release path, and the one larger in size."""
    shortest = release_ps + start_ps[0] + divider_ps[0] + restart_ps
    longest = release_ps + start_ps[1] + divider_ps[1] + restart_ps
    if not (shortest <= longest and start_ps[0] <= start_ps[1] and divider_ps[0] <= divider_ps[1]):
        raise measure.MeasureError("release path parts must be given as (least, most)")
    low, high = replica_ps - longest, replica_ps - shortest
    return shortest, longest, (low if abs(low) > abs(high) else high)


def table_parts(name):
    """Release path parts entered for a corner, or None where the corner has none."""
    if not all(name in table for table in (COVERING, START_PS, DIVIDER_PS, RESTART_PS)):
        return None
    return {"covering": COVERING[name], "start": START_PS[name], "divider": DIVIDER_PS[name],
            "restart": RESTART_PS[name]}


def release_offsets(corner, folder, seed=None, parts=None, short=False):
    """Release path and replica delays (ps), with the replica's residual against the path.

    release is the mean of the shortest and the longest path (release flop, ring start, divider
    and restart), replica the extra delay of the replica over the direct reference path, and
    residual the replica less the path at the end that leaves it larger in size. The parts come
    from the tables above unless a dict from measure_parts is given. short runs the deck at the
    seed step of 2.5 ps, which moved the replica and release flop delays by 0.05 ps at tt and
    halves the CPU time.
    """
    with at_corner(corner) as found:
        parts = parts or table_parts(found["name"])
        if parts is None:
            raise spice.SimError(f"no measured release path parts for corner {found['name']}")
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        direct, through, release, clear = replica(folder, netlist_for(folder, seed), found, parts["covering"],
                                                  SEED_STEP if short else None)
    replica_ps = (through - direct) * 1e12
    shortest, longest, residual = residuals(replica_ps, release * 1e12, parts["start"], parts["divider"],
                                            parts["restart"])
    return {"release": (shortest + longest) / 2, "replica": replica_ps, "residual": residual,
            "release_shortest": shortest, "release_longest": longest, "release_flop": release * 1e12,
            "release_clear": clear * 1e12, "restart": parts["restart"]}


def first_latency(in_rises, fb_rises, ratio, period):
    """Delay from the counted input edge, the (ratio + 1)-th after clear, to the first fb edge."""
    if fb_rises.size == 0:
        raise measure.MeasureError("no fb edge")
    index = divider_bench.counted_edges(in_rises, fb_rises[:1], period)[0]
    if index != ratio + 1:
        raise measure.MeasureError(f"first fb answers input edge {index}, not {ratio + 1}")
    return float(fb_rises[0] - in_rises[ratio])


def divider_latencies(corner, folder):
    found = {}
    for ratio in RATIOS:
        period = 1.0 / (ratio * REFERENCE_HZ)
        plan = divider_bench.schedule([ratio], period)
        # the divider deck writes its stop time to six digits, which can fall short of the plan's end
        plan[-1]["end"] = float(f"{plan[-1]['end']:.6g}")
        header, netlist = spice.header_path(folder), spice.netlist_path(folder)
        step = max(period / divider_bench.STEPS_PER_SLOW_PERIOD, divider_bench.step_cap(corner))

        def text_at(scale, attempt, plan=plan, period=period, step=step):
            return divider_bench.deck_text(header, netlist, plan, period, step * scale, attempt)

        data = divider_bench.simulate(text_at, folder, f"latency_r{ratio}")
        in_rises, fb_rises = divider_bench.intervals(data, plan, corner["vdd"])[ratio]
        found[ratio] = first_latency(in_rises, fb_rises, ratio, period)
    return found


def restart_points(first_rise, run_time, stop_time, edge=dco_tuning.RUN_EDGE):
    """PWL points of a run that rises, falls after run_time and rises again after stop_time."""
    fall = first_rise + edge + run_time
    again = fall + edge + stop_time
    return [(0.0, 0), (first_rise, 0), (first_rise + edge, "{vdd}"), (fall, "{vdd}"), (fall + edge, 0),
            (again, 0), (again + edge, "{vdd}")]


def restart_delays(t, run, outp, vdd):
    """Start delays after the first and the second rise of run (s)."""
    level = vdd / 2
    run_rises = measure.crossings(t, run, level, "rise")
    run_falls = measure.crossings(t, run, level, "fall")
    if run_rises.size != 2 or run_falls.size != 1 or not run_rises[0] < run_falls[0] < run_rises[1]:
        raise measure.MeasureError("run must rise, fall and rise again once each")
    rises = measure.crossings(t, outp, level, "rise")
    first = rises[(rises > run_rises[0]) & (rises < run_falls[0])]
    second = rises[rises > run_rises[1]]
    if first.size < 2 or second.size < 2:
        raise measure.MeasureError("the ring did not run after each rise of run")
    return float(first[0] - run_rises[0]), float(second[0] - run_rises[1])


def restart_ps(corner, folder, coarse):
    """First ring edge after a 10 ns stop less the first after a start from rest, at one code (ps)."""
    code = middle_code(coarse)
    period = dco_tuning.scaled_estimate(code, corner)
    step_cap = min(dco_tuning.MAX_STEP, dco_tuning.END_PERIODS.get(corner["name"], dco_tuning.END_PERIODS["ff_cold"])[0]
                   / dco_tuning.STEPS_PER_FASTEST_PERIOD)
    header, netlist = spice.header_path(folder), spice.netlist_path(folder)
    text = dco_tuning.deck_text([code], header, netlist, corner["vdd"], [period], "restart", step_cap=step_cap)
    first_rise = dco_tuning.RUN_START
    points = restart_points(first_rise, RESTART_RUN, RESTART_STOP)
    old = f"vrun run_source 0 pwl(0 0 {first_rise:g} 0 {first_rise + dco_tuning.RUN_EDGE:g} {{vdd}})"
    if old not in text:
        raise spice.SimError("dco deck: no run source to replace")
    text = text.replace(old, "vrun run_source 0 pwl(" + " ".join(f"{t:.6g} {v}" for t, v in points) + ")")
    stop = points[-1][0] + 12 * period
    lines = text.splitlines()
    transient = [k for k, line in enumerate(lines) if line.startswith("tran ")]
    if len(transient) != 1:
        raise spice.SimError("dco deck: expected one transient")
    fields = lines[transient[0]].split()
    fields[2] = f"{stop:.6g}"
    lines[transient[0]] = " ".join(fields)
    spice.run("\n".join(lines) + "\n", folder, "restart")
    data = measure.load_wrdata(Path(folder) / "restart_0.txt")
    fresh, again = restart_delays(data["time"], data["v(run)"], data["v(outp)"], corner["vdd"])
    return (again - fresh) * 1e12, fresh * 1e12


def covering_middles(frequencies, f_low=3.5e9, f_high=4.5e9):
    """Coarse codes whose middle frequency lies within one coarse step of the output range.

    Each band reaches about 1.2 coarse steps either side of its middle, so a band whose middle
    lies a step outside still meets the range.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 2 or not dco_tuning.monotonic(frequencies):
        raise measure.MeasureError("middle frequencies must rise with the coarse code")
    steps = np.diff(frequencies)
    chosen = []
    for c, f in enumerate(frequencies):
        step = steps[min(c, steps.size - 1)]
        if f_low - step <= f <= f_high + step:
            chosen.append(c)
    if not chosen:
        raise measure.MeasureError("no coarse code reaches the output range")
    return tuple(chosen)


def measure_parts(corner, folder, covering=None):
    """Ring start, divider latency and restart of the release path at one corner (ps).

    Without covering codes every coarse code is run at its middle, and the codes whose middle
    lies within a coarse step of 3.5 to 4.5 GHz are kept.
    """
    folder = Path(folder)
    notes = []
    if covering is None:
        codes = [middle_code(c) for c in range(dco_tuning.TOP["coarse"] + 1)]
        every = dco_tuning.simulate(codes, folder / "start", "start", corner, counted=2)
        covering = covering_middles([1.0 / r["period"] for r in every])
        starts = [every[c] for c in covering]
    else:
        starts = dco_tuning.simulate([middle_code(c) for c in covering], folder / "start", "start", corner,
                                     counted=2)
    for c, result in zip(covering, starts):
        notes.append(f"coarse {c}: {1e-9 / result['period']:.3f} GHz, start {result['start_delay'] * 1e12:.1f} ps")
    middle = covering[len(covering) // 2]
    restart, fresh = restart_ps(corner, folder / "restart", middle)
    notes.append(f"restart at coarse {middle}: start from rest {fresh:.1f} ps, after the stop {fresh + restart:.1f} ps")
    latency = divider_latencies(corner, folder / "divider")
    for ratio, value in latency.items():
        notes.append(f"ratio {ratio} at {ratio * REFERENCE_HZ / 1e9:g} GHz: latency {value * 1e12:.1f} ps")
    start = [r["start_delay"] * 1e12 for r in starts]
    return {"covering": tuple(covering), "start": (min(start), max(start)),
            "divider": (min(latency.values()) * 1e12, max(latency.values()) * 1e12),
            "restart": restart, "notes": notes}


def print_parts(found):
    for note in found["notes"]:
        print(f"# {note}")
    print("# covering coarse codes " + " ".join(str(c) for c in found["covering"]))
    print(f"start_min_ps = {found['start'][0]:.1f}")
    print(f"start_max_ps = {found['start'][1]:.1f}")
    print(f"divider_min_ps = {found['divider'][0]:.1f}")
    print(f"divider_max_ps = {found['divider'][1]:.1f}")
    print(f"restart_ps = {found['restart']:.1f}")


def parts():
    corner = spice.corner()
    folder = spice.workdir(ROOT / "build" / "arbiter" / corner["name"]) / "parts"
    print_parts(measure_parts(corner, folder, COVERING.get(corner["name"])))
    print(f"cpu_s = {cpu_seconds():.0f}")


def main():
    corner = spice.corner()
    folder = spice.workdir(ROOT / "build" / "arbiter" / corner["name"])
    figures = {}

    # offset and window
    before = cpu_seconds()
    details = {}
    offset, window = offset_and_window(corner, folder / "nominal", details=details)
    figures.update(offset_ps=offset, window_ps=window, settle_ps=details["settle_ps"],
                   change_after_ref_ps=details["change_after_ref_ps"], pulse_min_ps=details["pulse_min_ps"],
                   cpu_offset_s=cpu_seconds() - before)

    # release path and replica
    before = cpu_seconds()
    # a corner without entered parts, such as a crossing, measures them in the run
    measured = None
    if table_parts(corner["name"]) is None:
        measured = measure_parts(corner, folder / "parts")
        print_parts(measured)
    release = release_offsets(corner, folder / "nominal", parts=measured)
    figures.update(release_ps=release["release_flop"], release_clear_ps=release["release_clear"],
                   replica_ps=release["replica"], release_path_min_ps=release["release_shortest"],
                   release_path_max_ps=release["release_longest"], replica_residual_ps=release["residual"],
                   cpu_release_s=cpu_seconds() - before)

    # mismatch seeds
    before = cpu_seconds()
    offsets = {}
    seed, value = worst_offset_seed(corner, folder, SEEDS, offsets)
    for each, found in offsets.items():
        figures[f"seed{each}_offset_ps"] = found
    figures.update(worst_seed=seed, worst_seed_offset_ps=value, cpu_seeds_s=cpu_seconds() - before)

    before = cpu_seconds()
    residuals_by_seed = {}
    for each in SEEDS:
        found = release_offsets(corner, folder / f"seed{each}", seed=each, parts=measured)
        residuals_by_seed[each] = found["residual"]
        figures[f"seed{each}_replica_residual_ps"] = found["residual"]
    seed, value = worst(residuals_by_seed)
    figures.update(worst_residual_seed=seed, worst_seed_residual_ps=value,
                   cpu_seed_residuals_s=cpu_seconds() - before)

    for name, number in figures.items():
        print(f"{name} = {number:.4f}" if isinstance(number, float) else f"{name} = {number}")


if __name__ == "__main__":
    try:
        parts() if sys.argv[1:] == ["--parts"] else main()
    except (spice.SimError, measure.MeasureError, mismatch.MismatchError, dco_tuning.DcoError,
            divider_bench.CountError, OSError, KeyError, ValueError) as err:
        print(f"arbiter bench failed: {err}", file=sys.stderr)
        sys.exit(1)
