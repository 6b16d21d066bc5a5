#!/usr/bin/env python3
import sys
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from medal import measure, spice  # noqa: E402

DECK = Path(__file__).resolve().parent / "decks" / "divider.sp"
RATIOS = (14, 15, 16, 17, 18)
# below the lowest and above the highest oscillator code at each corner
FREQUENCIES = {"tt": (1.8e9, 9.0e9), "ss_hot": (1.0e9, 9.0e9), "ff_cold": (1.8e9, 11.5e9)}
POWER_FREQUENCY = 4.0e9
POWER_RATIO = 16
STEADY_PERIODS = 2
CLEAR_FALL = 0.3e-9
CLEAR_END = 0.32e-9
# the loop releases the oscillator about 2 ns after the divider's clear falls
CLOCK_START = 2.3e-9
MIN_HIGH = 100e-12
# a 10 ps cap stalled the step at tt
MAX_STEP = 4e-12


class CountError(ValueError):
    pass


def frequencies(corner_name):
    if corner_name not in FREQUENCIES:
        raise CountError(f"no clock frequencies for corner {corner_name}")
    return FREQUENCIES[corner_name]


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
    """Time from each counting input edge to its fb edge.

    The counting edges are the (ratio + 1)-th input edge after clear and every ratio-th one
    after it; latency_ps is the worst of these delays over every run.
    """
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
            in_rises, fb_rises = runs[(ratio, frequency)]
            in_rises, fb_rises = _edges(in_rises, fb_rises)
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


def deck_text(header, netlist, frequency, ratio, name, periods=STEADY_PERIODS):
    period = 1.0 / frequency
    # stop while in is high and flat, since a stop on an input edge failed on its last step
    stop = CLOCK_START + (ratio * (periods + 1) + 2.3) * period
    values = dict(zip(("ratio4", "ratio3", "ratio2", "ratio1", "ratio0"), bits(ratio)))
    return Template(DECK.read_text()).substitute(
        header=header, netlist=netlist, frequency=f"{frequency:g}",
        delay=f"{CLOCK_START - period / 4:g}", clear_fall=f"{CLEAR_FALL:g}",
        clear_end=f"{CLEAR_END:g}", stop=f"{stop:g}", step=f"{min(period / 50, MAX_STEP):g}",
        name=name, **values)


def main():
    corner = spice.corner()
    folder = spice.workdir(ROOT / "build" / "divider" / corner["name"])
    vdd = corner["vdd"]
    header, netlist = spice.header_path(folder), spice.netlist_path(folder)
    plan = [(ratio, f, f"r{ratio}_f{f / 1e9:g}".replace(".", "p"))
            for f in frequencies(corner["name"]) for ratio in RATIOS]
    power_name = f"power_r{POWER_RATIO}"
    for ratio, frequency, name in plan + [(POWER_RATIO, POWER_FREQUENCY, power_name)]:
        spice.run(deck_text(header, netlist, frequency, ratio, name), folder, name)

    level = vdd / 2
    runs, widths = {}, []
    for ratio, frequency, name in plan:
        data = measure.load_wrdata(folder / f"{name}.dat")
        t = data["time"]
        in_rises = rises(t, data["v(in)"], level)
        fb_rises = rises(t, data["v(fb)"], level)
        runs[(ratio, frequency)] = (in_rises[in_rises > CLEAR_END], fb_rises[fb_rises > CLEAR_END])
        widths.append(high_times(t, data["v(fb)"], level, CLEAR_END).min())
    errors, latency, wrong, counts = judge(runs)
    for (ratio, frequency), found in sorted(counts.items()):
        print(f"# ratio {ratio} at {frequency / 1e9:g} GHz: input edges per fb period {found}")
    if wrong:
        print("# miscounting ratios: " + " ".join(str(r) for r in wrong))

    data = measure.load_wrdata(folder / f"{power_name}.dat")
    t = data["time"]
    fb_rises = rises(t, data["v(fb)"], level)
    if fb_rises.size < 3:
        raise CountError("power run: too few fb edges")
    # supply current flows out of the source's positive node
    power = measure.mean_power(t, -data["i(vdiv)"], vdd, fb_rises[1], fb_rises[-1])

    print(f"ratio_errors = {errors}")
    print(f"latency_ps = {latency * 1e12:.1f}")
    print(f"fb_high_min_ps = {min(widths) * 1e12:.1f}")
    print(f"power_uw = {power * 1e6:.1f}")
    if min(widths) < MIN_HIGH:
        print("# fb high time below 100 ps")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, measure.MeasureError, CountError, OSError) as err:
        print(f"divider bench failed: {err}", file=sys.stderr)
        sys.exit(1)
