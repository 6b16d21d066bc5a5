import re
from pathlib import Path

import numpy as np

from medal import dco, measure, spice

CODE_EDGE = 10e-12
SETTLE = 40e-12
LEAD_IN_PERIODS = 2
STEPS_PER_PERIOD = 50
RETRY_SCALES = (1.0, 0.8, 0.65)
TIMESTEP = re.compile(r"(?i)timestep too small")
EDGE_NODES = ("v(outp)", "v(outn)")


class SweepError(dco.DcoError):
    pass


class ShortSegment(SweepError):
    pass


def plan(codes, estimates, start, settle_periods, counted, windows, margin):
    """(code, change time, settled time, end time, counted periods) of each segment of one sweep.

    settle_periods, counted and windows give, for each code, the periods to wait after its change,
    the periods to count and the periods from the wait to the end of the segment. A window of at
    least counted + 0.5 periods holds one of the two edge phases of the ring in full, and one of
    counted + 1 periods holds both.
    """
    if not codes or not len(codes) == len(estimates) == len(settle_periods) == len(counted) == len(windows):
        raise SweepError("a sweep needs an estimate, a wait, a count and a window for each of one or more codes")
    if not margin > 0:
        raise SweepError("the margin on the estimates must be positive")
    segments, time = [], start
    for code, estimate, wait, count, window in zip(codes, estimates, settle_periods, counted, windows):
        if not estimate > 0 or wait < 0 or count < 1 or window < count + 0.5:
            raise SweepError(f"estimate {estimate!r}, wait {wait!r}, count {count!r} or window {window!r} "
                             f"for code {code}")
        settled = time + SETTLE + wait * estimate * margin
        end = settled + window * estimate * margin
        segments.append((dco.check_code(code), time, settled, end, int(count)))
        time = end
    return segments


def code_sources(segments, vdd, driver):
    """Every code port from its own source through its own driver, as in the dco bench."""
    lines = []
    for index, port in enumerate(dco.PORTS):
        values = [dco.bits(segment[0])[index] for segment in segments]
        points = [(0.0, values[0])]
        for (_, change, *_), before, after in zip(segments[1:], values, values[1:]):
            if after != before:
                points += [(change, before), (change + CODE_EDGE, after)]
        body = " ".join(f"{t:.6e} {level * vdd:g}" for t, level in points)
        lines += [f"vcode_{port} {port}_in 0 pwl({body})",
                  f"xcode_{port} {port}_in {port} vdd 0 {driver}",
                  f"ccode_{port} {port} 0 {{1f*cfactor*wirescale}}"]
    return "\n".join(lines)


def deck_text(segments, header, netlist, vdd, output, step):
    netlist_text = Path(netlist).read_text(errors="replace")
    driver = dco._driver_name(netlist_text)
    cells = dco.LOAD_CELL + ("" if driver == "driver" else dco.FALLBACK_DRIVER)
    loads, _ = dco._loads(netlist_text)
    control = [f"tran 0.5p {segments[-1][3]:.6e} 0 {step:.4g} uic",
               f"wrdata {output} v(outp) v(outn) v(run) i(vdco)"]
    return dco.DECK.read_text().format(
        header=header, netlist=netlist, cells=cells, codes=code_sources(segments, vdd, driver),
        run_start=f"{dco.RUN_START:g}", run_stop=f"{dco.RUN_START + dco.RUN_EDGE:g}", driver=driver,
        ports=" ".join(dco.PORTS), loads=loads, control="\n".join(control))


def edge_sets(t, data, level):
    return [measure.crossings(t, data[node], level, kind) for node in EDGE_NODES for kind in ("rise", "fall")]


def segment_period(edges, settled, end, counted):
    """Mean over the edge types that fit of the last `counted` periods of each between two
    times, with the earliest and latest edge used; raises ShortSegment where none fits.

    The last periods are taken because they lie furthest from the step of the code."""
    found = []
    for times in edges:
        times = np.asarray(times, dtype=float)
        inside = times[(times > settled) & (times <= end)]
        if inside.size >= counted + 1:
            found.append(((inside[-1] - inside[-1 - counted]) / counted, inside[-1 - counted], inside[-1]))
    if not found:
        raise ShortSegment(f"no edge type holds {counted} periods between {settled:.4e} and {end:.4e} s")
    return float(np.mean([f[0] for f in found])), min(f[1] for f in found), max(f[2] for f in found)


def analyse(data, segments, vdd, power_at=()):
    """Period of each segment (None where the segment is too short for its code), the start
    delay of the ring, the mean supply power of the segments listed in power_at and a rough
    period of each short segment from whatever edges it holds (None where it holds too few)."""
    t = data["time"]
    level = vdd / 2
    if t[-1] < segments[-1][3] * (1 - 1e-6):
        raise SweepError(f"the record ends at {t[-1]:.4e} s, before the last segment")
    run = measure.crossings(t, data["v(run)"], level, "rise")
    if run.size != 1:
        raise SweepError(f"run rose {run.size} times, once expected")
    edges = edge_sets(t, data, level)
    first = edges[0][edges[0] > run[0]]
    if first.size == 0:
        raise SweepError("the ring never started")
    periods, power, rough = [], {}, {}
    for index, (_, change, settled, end, count) in enumerate(segments):
        try:
            period, start, stop = segment_period(edges, settled, end, count)
        except ShortSegment:
            periods.append(None)
            rises = edges[0][(edges[0] > change) & (edges[0] <= end)]
            rough[index] = float(np.max(np.diff(rises))) if rises.size >= 2 else None
            continue
        periods.append(period)
        if index in power_at:
            power[index] = measure.mean_power(t, -data["i(vdco)"], vdd, start, stop)
    if any(i not in power for i in power_at):
        raise SweepError("no power where a segment was too short")
    return periods, float(first[0] - run[0]), power, rough


def step_for(estimates, corner):
    cap = min(dco.MAX_STEP, dco.END_PERIODS.get(corner["name"], dco.END_PERIODS["ff_cold"])[0]
              / dco.STEPS_PER_FASTEST_PERIOD)
    return min(min(estimates) / STEPS_PER_PERIOD, cap)


def run(codes, estimates, settle_periods, counted, windows, folder, name, corner, margin, power_at=()):
    """One transient through the codes in order with the ring running, as analyse reads it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lead_in = dco.RUN_START + dco.RUN_EDGE + LEAD_IN_PERIODS * estimates[0] * margin
    segments = plan(codes, estimates, lead_in, settle_periods, counted, windows, margin)
    header, netlist = spice.header_path(folder), spice.netlist_path(folder)
    step = step_for(estimates, corner)
    for scale in RETRY_SCALES:
        attempt = f"{name}_{int(scale * 100)}"
        try:
            spice.run(deck_text(segments, header, netlist, corner["vdd"], f"{attempt}.txt", step * scale),
                      folder, attempt)
        except spice.SimError as err:
            log = folder / f"{attempt}.log"
            text = log.read_text(errors="replace") if log.exists() else ""
            if scale != RETRY_SCALES[-1] and TIMESTEP.search(str(err) + text):
                continue
            raise
        data = measure.load_wrdata(folder / f"{attempt}.txt")
        return analyse(data, segments, corner["vdd"], power_at)
    raise SweepError(f"{name}: time-step failure at every step scale")


def measured(codes, estimates, settle_periods, counted, windows, folder, name, corner, margin, power_at=()):
    """Periods of the codes from one sweep, with the codes whose segment was too short (a
    stage out of order) swept again, sized by what their first segment showed."""
    periods, start, power, rough = run(codes, estimates, settle_periods, counted, windows, folder, name, corner,
                                       margin, power_at)
    short = [i for i, period in enumerate(periods) if period is None]
    if short:
        slowest = dco.END_PERIODS.get(corner["name"], dco.END_PERIODS["ss_hot"])[1]
        again = [2 * rough[i] if rough[i] else 2 * slowest for i in short]
        second, _, _, _ = run([codes[i] for i in short], again, [settle_periods[i] for i in short],
                              [counted[i] for i in short], [windows[i] for i in short], folder,
                              f"{name}_again", corner, max(margin, 1.0))
        for index, period in zip(short, second):
            if period is None:
                raise SweepError(f"{name}: code {codes[index]} is too slow for its second segment")
            periods[index] = period
    return periods, start, power, len(short)
