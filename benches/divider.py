#!/usr/bin/env python3
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from medal import dco, measure, spice  # noqa: E402

DECK = Path(__file__).resolve().parent / "decks" / "divider.sp"
RATIOS = (14, 15, 16, 17, 18)
CODES = {"lowest": (0, 0, 0), "highest": (15, 31, 63)}
# the cells return to the state after the first fb edge at every later one, so one more
# period repeats nothing the second would show
STEADY_PERIODS = 1
PROCESSES = 2
SLOW_MARGIN = 2.5
# the dco period only sets the clock, to well under a picosecond
DCO_COUNTED = 3

# sequence of one ratio, as in the loop: the clock stops and clear rises, the ratio changes
# under clear, clear falls and the clock starts. In the loop the clock starts half a reference
# period (2 ns) after clear falls. The bench waits 0.5 ns, which leaves the cells less time to
# settle from clear and cuts the idle time of each ratio from 2.5 to 1 ns
CLEAR_HOLD = 0.5e-9
RATIO_CHANGE = 0.2e-9
RELEASE_DELAY = 0.5e-9
# slow control edges: with a step of several picoseconds on a slow clock, a 20 ps edge into
# the 1 ps source node of a control stalled the step at ss_hot
EDGE = 100e-12
# the record runs one period and 200 ps past the last counted input edge, more than the latency
TAIL_PERIODS = 0
TAIL = 200e-12
MIN_HIGH = 100e-12

# the kit fails above about 2.5 ps at tt and 1.6 ps at ff_cold, where edges are fastest.
# a slow clock steps at a hundredth of its period instead, which keeps the slowest run near
# 17,000 steps; at ss_hot it moved no count against a 2.5 ps run but read latencies 3 ps long,
# so latency_ps comes from its own run at the cap. At tt the slow clock failed on the clock
# source's nodes at 6.4, 8 and 15 ps, and with gear at 11 and 15 ps.
STEP_CAP = {"tt": 2.5e-12, "ss": 2.5e-12, "ff": 1.6e-12}
STEPS_PER_SLOW_PERIOD = 100
RETRY_SCALES = (1.0, 0.8, 0.65)
TIMESTEP = re.compile(r"(?i)timestep too small")
COLUMNS = ("time", "v(outp)", "v(fb)", "v(clear)", "i(vdiv)")

LATENCY_FREQUENCY = 4.0e9
LATENCY_CYCLES = 1


class CountError(ValueError):
    pass


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def step_cap(corner):
    if corner["process"] not in STEP_CAP:
        raise CountError(f"no step cap for process {corner['process']}")
    return STEP_CAP[corner["process"]]


def rises(t, v, level):
    return measure.crossings(t, v, level, "rise")


def _edges(in_rises, fb_rises):
    in_rises = np.asarray(in_rises, dtype=float)
    fb_rises = np.asarray(fb_rises, dtype=float)
    if in_rises.ndim != 1 or fb_rises.ndim != 1:
        raise CountError("edge lists must be one-dimensional")
    if in_rises.size == 0:
        raise CountError("no input edges")
    if not (np.all(np.isfinite(in_rises)) and np.all(np.isfinite(fb_rises))):
        raise CountError("non-finite edge times")
    if np.any(np.diff(fb_rises) <= 0) or np.any(np.diff(in_rises) <= 0):
        raise CountError("edge times are not increasing")
    return in_rises, fb_rises


def counted_edges(in_rises, fb_rises, period, latency=None):
    """Index (from 1) of the input edge that each fb edge answers.

    Without a latency the answer is the last input edge at or before the fb edge, which
    holds while the latency is below one input period. With a latency it is the input edge
    nearest to the fb edge less that latency, which holds within half a period of it.
    """
    in_rises, fb_rises = _edges(in_rises, fb_rises)
    if not period > 0:
        raise CountError("period must be positive")
    if latency is None:
        index = np.searchsorted(in_rises, fb_rises, side="right")
    else:
        target = fb_rises - latency
        index = np.searchsorted(in_rises, target)
        lower = np.clip(index - 1, 0, in_rises.size - 1)
        upper = np.clip(index, 0, in_rises.size - 1)
        index = np.where(np.abs(in_rises[lower] - target) <= np.abs(in_rises[upper] - target),
                         lower, upper) + 1
        if np.any(np.abs(in_rises[index - 1] - target) > period / 2):
            raise CountError("an fb edge lies outside the input record")
    if np.any(index < 1):
        raise CountError("an fb edge comes before the first input edge")
    return index.astype(int)


def period_counts(indices):
    """Input edges in the first fb period (from clear) and in each later one."""
    indices = np.asarray(indices, dtype=int)
    if indices.size == 0:
        raise CountError("no fb edge")
    return [int(indices[0])] + [int(d) for d in np.diff(indices)]


def latencies(in_rises, fb_rises, indices):
    """Time from each counting input edge to its fb edge."""
    in_rises, fb_rises = _edges(in_rises, fb_rises)
    indices = np.asarray(indices, dtype=int)
    if indices.shape != fb_rises.shape or np.any(indices < 1) or np.any(indices > in_rises.size):
        raise CountError("edge indices do not match the records")
    return fb_rises - in_rises[indices - 1]


def expected_counts(ratio, periods):
    # the first input edge after clear only starts the count
    return [ratio + 1] + [ratio] * periods


def judge(runs, periods=STEADY_PERIODS):
    """Ratios that miscount at any frequency, the worst latency and the counts.

    runs maps (ratio, frequency) to (input edges, fb edges), both taken after clear falls.
    At the lowest frequency every fb edge answers the last input edge before it. At higher
    frequencies the latency found at the lowest frequency for the same ratio picks the edge.
    """
    if not runs:
        raise CountError("no runs")
    ratios = sorted({r for r, _ in runs})
    frequencies = sorted({f for _, f in runs})
    wrong, worst, counts = set(), [], {}
    for ratio in ratios:
        reference = None
        for frequency in frequencies:
            if (ratio, frequency) not in runs:
                raise CountError(f"missing run: ratio {ratio} at {frequency:g} Hz")
            in_rises, fb_rises = _edges(*runs[(ratio, frequency)])
            period = 1.0 / frequency
            if fb_rises.size == 0:
                counts[(ratio, frequency)] = []
                wrong.add(ratio)
                continue
            fb_rises = fb_rises[:periods + 1]
            try:
                indices = counted_edges(in_rises, fb_rises, period, reference)
            except CountError:
                # an fb edge that answers no input edge is a miscount
                counts[(ratio, frequency)] = []
                wrong.add(ratio)
                continue
            delays = latencies(in_rises, fb_rises, indices)
            if reference is None:
                reference = float(delays[0])
            found = period_counts(indices)
            counts[(ratio, frequency)] = found
            worst.append(float(delays.max()))
            if found != expected_counts(ratio, periods):
                wrong.add(ratio)
    if not worst:
        raise CountError("no run gave a latency")
    return len(wrong), max(worst), sorted(wrong), counts


def high_times(t, v, level, after):
    """Width of every complete high pulse of v that starts after the given time."""
    up = rises(t, v, level)
    down = measure.crossings(t, v, level, "fall")
    up = up[up > after]
    widths = []
    for start in up:
        later = down[down > start]
        if later.size:
            widths.append(later[0] - start)
    if not widths:
        raise CountError("no complete fb pulse")
    return np.array(widths)


def bits(ratio):
    return [(ratio >> k) & 1 for k in (4, 3, 2, 1, 0)]


def schedule(ratios, period, periods=STEADY_PERIODS, start=0.0):
    """Clear fall, release and end of each ratio's interval in one transient."""
    plan, time = [], start
    for ratio in ratios:
        if ratio not in range(8, 32):
            raise CountError(f"ratio {ratio} outside 8 to 31")
        clear_fall = time + CLEAR_HOLD
        release = clear_fall + RELEASE_DELAY
        cycles = ratio + 1 + ratio * periods + TAIL_PERIODS
        end = release + cycles * period + TAIL
        plan.append({"ratio": ratio, "start": time, "clear_fall": clear_fall, "release": release, "end": end})
        time = end
    return plan


def pwl(points):
    return " ".join(f"{t:.9g} {v}" for t, v in points)


def levels(plan, level_of, first):
    """PWL points of a control that takes level_of(interval) from its interval's start."""
    points = [(0.0, first)]
    for interval in plan:
        level = level_of(interval)
        at = interval["start"] + (RATIO_CHANGE if interval["start"] > 0 else 0.0)
        if level != points[-1][1]:
            points += [(at, points[-1][1]), (at + EDGE, level)]
    return points


def clear_points(plan):
    points = [(0.0, "{vdd}")]
    for interval in plan:
        if interval["start"] > 0:
            points += [(interval["start"], 0), (interval["start"] + EDGE, "{vdd}")]
        points += [(interval["clear_fall"], "{vdd}"), (interval["clear_fall"] + EDGE, 0)]
    return points


def control(name, points):
    """A logic output through a source resistance and the logic's own wire into its driver."""
    return "\n".join([f"V{name} {name}_source 0 PWL({pwl(points)})",
                      f"R{name} {name}_source {name}_in {{1k*rfactor}}",
                      f"C{name}_in {name}_in 0 {{1f*cfactor*wirescale}}",
                      f"X{name} {name}_in {name} vdd 0 driver"])


def controls(plan):
    lines = [control("clear", clear_points(plan))]
    for position, port in enumerate(("ratio4", "ratio3", "ratio2", "ratio1", "ratio0")):
        lines.append(control(port, levels(plan, lambda i: "{vdd}" if bits(i["ratio"])[position] else 0,
                                          "{vdd}" if bits(plan[0]["ratio"])[position] else 0)))
    return "\n".join(lines)


def clock_points(plan, period, edge):
    """A clock that runs from each release to the end of its interval and rests low between."""
    points = [(0.0, 0)]
    for interval in plan:
        cycles = int((interval["end"] - interval["release"]) / period)
        for k in range(cycles):
            rise = interval["release"] + k * period
            points += [(rise, 0), (rise + edge, "{vdd}"), (rise + period / 2, "{vdd}"),
                       (rise + period / 2 + edge, 0)]
    return points


def source_clock(plan, period):
    # the ramp into the copy of the output stage is a sixth of the period, about the slew of a
    # ring node of a three-stage pseudo-differential ring
    points = clock_points(plan, period, period / 6)
    rows = [" ".join(f"{t:.9g} {v}" for t, v in points[k:k + 8]) for k in range(0, len(points), 8)]
    return "\n".join([
        "* source through a copy of the dco output stage, so the divider sees its edges and drive",
        "Vclock clock_source 0 PWL(",
        *[f"+ {row}" for row in rows],
        "+ )",
        "Rclock clock_source clock_gate {1k*rfactor}",
        "* 3.3 fF: a stand-in for the ring node that feeds the output stage; a bare gate node of",
        "* 0.15 fF stalled the step at a corner of the source",
        "Cclock_gate clock_gate 0 {3.3f*cfactor}",
        "* 3 fins: the dco's first output inverter",
        "Nclock_n1 clock_mid clock_gate 0 0 nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07",
        "* 3 fins: the dco's first output inverter",
        "Nclock_p1 clock_mid clock_gate vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07",
        "* 6 fins: the dco's output driver",
        "Nclock_n2 outp clock_mid 0 0 nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=7.32e-07 pdej=7.32e-07",
        "* 6 fins: the dco's output driver",
        "Nclock_p2 outp clock_mid vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=7.32e-07 pdej=7.32e-07",
        "Cclock_mid clock_mid 0 {0.15f*cfactor*wirescale}"])


def deck_text(header, netlist, plan, period, step, name):
    return Template(DECK.read_text()).substitute(
        header=header, netlist=netlist, clock=source_clock(plan, period), controls=controls(plan),
        stop=f"{plan[-1]['end']:.9g}", step=f"{step:.4g}", name=name)


def simulate(text_at, folder, name):
    """Run a deck, again at a shorter step after a time-step failure; the record's data."""
    for scale in RETRY_SCALES:
        attempt = name if scale == 1.0 else f"{name}_{int(scale * 100)}"
        try:
            spice.run(text_at(scale, attempt), folder, attempt)
        except spice.SimError:
            log = Path(folder) / f"{attempt}.log"
            if log.exists() and TIMESTEP.search(log.read_text(errors="replace")):
                continue
            raise
        return read_record(Path(folder) / f"{attempt}.dat")
    raise spice.SimError(f"{folder}/{name}: time-step failure at every step scale")


def read_record(path):
    try:
        data = measure.load_wrdata(path)
    except measure.MeasureError as err:
        raise CountError(str(err)) from err
    missing = [name for name in COLUMNS if name not in data]
    if missing:
        raise CountError(f"{path}: no column " + ", ".join(missing))
    return data


def intervals(data, plan, vdd):
    """Input and fb rising edges in each ratio's interval, from clear falling to its end."""
    t, level = data["time"], vdd / 2
    if t[-1] < plan[-1]["end"] * (1 - 1e-6):
        raise CountError(f"record ends at {t[-1]:.4g} s, before {plan[-1]['end']:.4g} s")
    in_all = rises(t, data["v(outp)"], level)
    fb_all = rises(t, data["v(fb)"], level)
    found = {}
    for interval in plan:
        low, high = interval["clear_fall"] + EDGE, interval["end"]
        found[interval["ratio"]] = (in_all[(in_all > low) & (in_all < high)],
                                    fb_all[(fb_all > low) & (fb_all < high)])
    return found


def fb_high_min(data, plan, vdd):
    t, v = data["time"], data["v(fb)"]
    widths = []
    for interval in plan:
        keep = (t >= interval["clear_fall"]) & (t <= interval["end"])
        widths.append(high_times(t[keep], v[keep], vdd / 2, interval["release"]).min())
    return min(widths)


def clocked_run(ratios, period, corner, folder, name, periods=STEADY_PERIODS, step=None):
    """The divider through each ratio in turn, clocked at one period; the record and its plan."""
    plan = schedule(ratios, period, periods)
    header, netlist = spice.header_path(folder), spice.netlist_path(folder)
    step = step or max(period / STEPS_PER_SLOW_PERIOD, step_cap(corner))

    def text_at(scale, attempt):
        return deck_text(header, netlist, plan, period, step * scale, attempt)

    return simulate(text_at, folder, name), plan


def latency_ps(corner, folder, ratio=16, frequency=LATENCY_FREQUENCY, with_power=False, cycles=LATENCY_CYCLES):
    """Delay from the rising clock edge at the divider's input to the fb edge that answers it.

    corner is a dict as medal.spice.corner() gives it, and folder takes the run's files. The
    clock comes through a copy of the dco's output stage, and the delay is the mean over the
    first fb edge after clear and the `cycles` fb edges after it. With with_power the divider's
    mean supply power over the first fb period comes back too, as (latency_ps, power_w), and
    that needs one cycle or more.
    """
    if cycles < 0 or (with_power and cycles < 1):
        raise CountError(f"{cycles} fb periods after the first fb edge are too few")
    period = 1.0 / frequency
    data, plan = clocked_run([ratio], period, corner, Path(folder), f"latency_r{ratio}", cycles)
    in_rises, fb_rises = intervals(data, plan, corner["vdd"])[ratio]
    indices = counted_edges(in_rises, fb_rises, period)
    found = period_counts(indices)[:cycles + 1]
    if found != expected_counts(ratio, cycles):
        raise CountError(f"latency run miscounts: {found}")
    delay = float(np.mean(latencies(in_rises, fb_rises, indices)[:cycles + 1])) * 1e12
    if not with_power:
        return delay
    power = measure.mean_power(data["time"], -data["i(vdiv)"], corner["vdd"], fb_rises[0], fb_rises[1])
    return delay, power


def dco_periods(corner, folder):
    """Period of the dco at the lowest and the highest code, from the dco bench's own runs."""
    def one(label):
        code = CODES[label]
        estimate = None
        if corner["name"] not in dco.END_PERIODS:
            # a corner that the dco bench has no estimate for runs long enough for a ring
            # at two and a half times the ss_hot period
            slowest = dco.END_PERIODS["ss_hot"][0 if label == "highest" else 1]
            estimate = [SLOW_MARGIN * slowest]
        return dco.simulate([code], Path(folder) / f"dco_{label}", "dco_tune", corner, estimate,
                            counted=DCO_COUNTED)[0]["period"]

    with ThreadPoolExecutor(PROCESSES) as pool:
        return dict(zip(CODES, pool.map(one, CODES)))


def main():
    corner = spice.corner()
    folder = spice.workdir(ROOT / "build" / "divider" / corner["name"])
    vdd = corner["vdd"]
    periods = dco_periods(corner, folder)

    with ThreadPoolExecutor(PROCESSES) as pool:
        jobs = {label: pool.submit(clocked_run, RATIOS, periods[label], corner, folder, f"divider_{label}")
                for label in sorted(CODES, key=lambda label: -periods[label])}
        latency_job = pool.submit(latency_ps, corner, folder, 16, LATENCY_FREQUENCY, True)
        results = {label: job.result() for label, job in jobs.items()}
        latency, power = latency_job.result()

    runs, widths = {}, []
    for label, (data, plan) in results.items():
        for ratio, pair in intervals(data, plan, vdd).items():
            runs[(ratio, 1.0 / periods[label])] = pair
        widths.append(fb_high_min(data, plan, vdd))
    if periods["lowest"] == periods["highest"]:
        raise CountError("the two codes gave the same dco period")
    errors, worst_latency, wrong, counts = judge(runs)

    for label in CODES:
        print(f"# dco code {label} {CODES[label]}: {1e-9 / periods[label]:.4g} GHz")
    for (ratio, frequency), found in sorted(counts.items()):
        print(f"# ratio {ratio} at {frequency / 1e9:.4g} GHz: input edges per fb period {found}")
    if wrong:
        print("# miscounting ratios: " + " ".join(str(r) for r in wrong))
    figures = {
        "ratio_errors": errors,
        "clock_low_ghz": 1e-9 / max(periods.values()),
        "clock_high_ghz": 1e-9 / min(periods.values()),
        "latency_ps": latency,
        "latency_worst_ps": worst_latency * 1e12,
        "fb_high_min_ps": min(widths) * 1e12,
        "power_uw": power * 1e6,
        "cpu_s": cpu_seconds(),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if min(widths) < MIN_HIGH:
        print("# fb high time below 100 ps")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, measure.MeasureError, dco.DcoError, CountError, OSError) as err:
        print(f"divider bench failed: {err}", file=sys.stderr)
        sys.exit(1)
