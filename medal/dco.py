import math
import re
from pathlib import Path

import numpy as np

from medal import measure, spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "decks" / "dco_tune.sp"

STAGES = (("coarse", 4), ("medium", 5), ("fine", 6))
PORTS = [f"{name}{bit}" for name, width in STAGES for bit in reversed(range(width))]
TOP = {name: 2 ** width - 1 for name, width in STAGES}
MIDDLE = {name: 2 ** (width - 1) - 1 for name, width in STAGES}

# nominal period weights at 4 GHz, tt, used only to size each transient
NOMINAL_STEP = {"coarse": 23.3e-12, "medium": 2.0e-12, "fine": 0.1e-12}
NOMINAL_SPAN = sum(TOP[name] * step for name, step in NOMINAL_STEP.items())

RUN_START = 400e-12
RUN_EDGE = 10e-12
SKIP_EDGES = 2
COUNTED_PERIODS = 8
STEPS_PER_PERIOD = 50
# ASAP7 fails transients above about 2.5 ps at tt and 1.6 ps at ff_cold, where edges are faster
MAX_STEP = 2.5e-12
STEPS_PER_FASTEST_PERIOD = 60

FALLBACK_DRIVER = """.subckt dco_bench_driver in out vdd vss
Nn1 mid in vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Np1 mid in vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07
Nn2 out mid vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=7.32e-07 pdej=7.32e-07
Np2 out mid vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=1.098e-06 pdej=1.098e-06
Cmid mid vss {0.15f*cfactor*wirescale}
.ends dco_bench_driver
"""

# the loads that meet outp in the loop: the divider's first cell and the duty generator's two
# clock selects, their static inputs tied to the rails; outn carries an equal gate load
REAL_LOADS = """xload_divider outp 0 0 load_divider_out load_divider_mod vdd 0 div23
cload_divider_out load_divider_out 0 {1f*cfactor*wirescale}
xload_select outp vdd 0 0 load_select vdd 0 duty_select
xload_select_ref outp vdd 0 0 load_select_ref vdd 0 duty_select
xload_n outn vdd 0 dco_bench_load"""

# gate loads of the same fin count on both outputs
GATE_LOADS = "xload_p outp vdd 0 dco_bench_load\nxload_n outn vdd 0 dco_bench_load"

# gate loads of the same fin count: 11 fins of divider cell and 16 fins of clock selects
LOAD_CELL = """.subckt dco_bench_load in vdd vss
Nn_divider out_divider in vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=7.32e-07 pdej=7.32e-07
Np_divider out_divider in vdd vdd pmos_lvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=6.1e-07 pdej=6.1e-07
Nn_duty out_duty in vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Np_duty out_duty in vdd vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Cw_divider out_divider vss {0.15f*cfactor*wirescale}
Cw_duty out_duty vss {0.15f*cfactor*wirescale}
.ends dco_bench_load
"""


class DcoError(ValueError):
    pass


class ShortRecord(DcoError):
    pass


def check_code(code):
    if len(code) != 3:
        raise DcoError(f"a code is (coarse, medium, fine), not {code!r}")
    for (name, _), value in zip(STAGES, code):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise DcoError(f"{name} code {value!r} is not an integer")
        if not 0 <= value <= TOP[name]:
            raise DcoError(f"{name} code {value} outside 0..{TOP[name]}")
    return tuple(int(v) for v in code)


def bits(code):
    """Bit levels (0 or 1) in port order, MSB first in each stage."""
    code = check_code(code)
    levels = []
    for (name, width), value in zip(STAGES, code):
        levels += [(value >> bit) & 1 for bit in reversed(range(width))]
    return levels


def estimated_period(code, fastest, slowest):
    """Period of a code interpolated between the two end codes by the nominal weights."""
    code = check_code(code)
    share = sum((TOP[name] - value) * NOMINAL_STEP[name]
                for (name, _), value in zip(STAGES, code)) / NOMINAL_SPAN
    return fastest + share * (slowest - fastest)


def _driver_name(netlist_text):
    return "driver" if ".subckt driver " in netlist_text.lower() else "dco_bench_driver"


def _loads(netlist_text):
    """First divider cell and duty clock selects on outp where they exist, gate loads otherwise."""
    text = netlist_text.lower()
    if ".subckt div23 " in text and ".subckt duty_select " in text:
        return REAL_LOADS, "real"
    return GATE_LOADS, "equivalent"


def deck_text(codes, header, netlist, vdd, periods, output_prefix, counted=COUNTED_PERIODS, step_scale=1.0,
              step_cap=MAX_STEP):
    """One ngspice deck holding one transient for each code, each written to its own file."""
    netlist_text = Path(netlist).read_text(errors="replace")
    driver = _driver_name(netlist_text)
    cells = LOAD_CELL + ("" if driver == "driver" else FALLBACK_DRIVER)
    code_lines = []
    for port in PORTS:
        code_lines += [f"vcode_{port} {port}_in 0 0",
                       f"xcode_{port} {port}_in {port} vdd 0 {driver}",
                       f"ccode_{port} {port} 0 {{1f*cfactor*wirescale}}"]
    loads, _ = _loads(netlist_text)
    control = []
    for index, (code, period) in enumerate(zip(codes, periods)):
        # each transient starts from the stopped ring (.ic with uic) and its switch nodes at zero,
        # where they swing clear of the rails as they do once running; an operating point instead
        # leaves them at a rail, and the first cycles then run slow. The driver pair is non-inverting.
        control += [f"alter vcode_{port} dc={vdd * level:g}" for port, level in zip(PORTS, bits(code))]
        step = min(period / STEPS_PER_PERIOD, step_cap) * step_scale
        control += [f"tran 0.5p {stop_time(period, counted):.6g} 0 {step:.4g} uic",
                    f"wrdata {output_prefix}_{index}.txt v(outp) v(run) i(vdco)",
                    "destroy all"]
    return DECK.read_text().format(
        header=header, netlist=netlist, cells=cells, codes="\n".join(code_lines),
        run_start=f"{RUN_START:g}", run_stop=f"{RUN_START + RUN_EDGE:g}", driver=driver,
        ports=" ".join(PORTS), loads=loads, control="\n".join(control))


def stop_time(period, counted):
    """Stop time as written in the deck, so that a record's end can be checked against it."""
    return float(f"{RUN_START + RUN_EDGE + (SKIP_EDGES + counted + 1.5) * period:.6g}")


def analyse(path, vdd, counted=COUNTED_PERIODS, power=False):
    """Period, start delay and (optionally) mean supply power of one transient."""
    data = measure.load_wrdata(path)
    t = data["time"]
    level = vdd / 2
    run_rise = measure.crossings(t, data["v(run)"], level, "rise")
    if run_rise.size != 1:
        raise DcoError(f"{path}: run should rise exactly once, rose {run_rise.size} times")
    rises = measure.crossings(t, data["v(outp)"], level, "rise")
    rises = rises[rises > run_rise[0]]
    if rises.size < SKIP_EDGES + counted + 1:
        raise ShortRecord(f"{path}: {rises.size} rising edges, the ring did not run long enough")
    kept = rises[SKIP_EDGES:SKIP_EDGES + counted + 1]
    result = {"period": float((kept[-1] - kept[0]) / counted),
              "start_delay": float(rises[0] - run_rise[0])}
    if power:
        result["power"] = measure.mean_power(t, -data["i(vdco)"], vdd, kept[0], kept[-1])
    return result


# ngspice can end a transient with "timestep too small" on its very last step, when the time
# lands a few ulps short of the stop time; the record is then complete and is kept. ASAP7 through
# OSDI also fails now and then at a fixed point inside a trajectory, with trap and gear alike, and
# that transient is run again with a shorter maximum step, which moves its time points.
# Any other complaint in the log is fatal.
TIMESTEP_FAILURE = re.compile(r"(?i)(timestep too small|tran simulation\(s\) aborted|"
                              r"incomplete or empty netlist|gmin stepping failed)")
FAILURE_TIME = re.compile(r"(?i)timestep too small; time = ([-+0-9.eE]+)")
RETRY_STEP_SCALES = (0.8, 0.65)


def _run_deck(deck, folder, name, stops):
    """Run a deck; return the indexes of transients cut short by a time-step failure."""
    try:
        spice.run(deck, folder, name)
        return []
    except spice.SimError:
        log = folder / f"{name}.log"
        if not log.exists():
            raise
        text = log.read_text(errors="replace")
        bad = [m.group(0) for m in spice.FATAL.finditer(text) if not spice.IGNORED.search(m.group(0))]
        if not bad or "medal_done" not in text or not all(TIMESTEP_FAILURE.search(b) for b in bad):
            raise
        # an operating point that gmin stepping missed must have been found by source stepping
        if text.lower().count("gmin stepping failed") > 2 * text.lower().count("source stepping completed"):
            raise
    short = []
    for index, stop in enumerate(stops):
        try:
            data = measure.load_wrdata(folder / f"{name}_{index}.txt")
            finished = data["time"][-1] >= (1 - 1e-6) * stop
        except measure.MeasureError:
            finished = False
        if not finished:
            short.append(index)
    failures = [float(x) for x in FAILURE_TIME.findall(text)]
    at_stop = [t for t in failures if any(abs(t - stop) <= 1e-6 * stop for stop in stops)]
    if not short and len(at_stop) != len(failures):
        raise spice.SimError(f"{folder / name}.log: a time-step failure that no record shows")
    return short


def simulate(codes, folder, name="dco_tune", corner=None, estimate=None, counted=COUNTED_PERIODS,
             power=False):
    """Run the DCO at every code in one ngspice process; one result dict per code."""
    codes = [check_code(c) for c in codes]
    if not codes:
        raise DcoError("no codes to simulate")
    sized_by_caller = estimate is not None
    corner = corner or spice.corner()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if estimate is None:
        estimate = [scaled_estimate(code, corner) for code in codes]
    header, netlist = spice.header_path(folder), spice.netlist_path(folder)
    step_cap = min(MAX_STEP, END_PERIODS.get(corner["name"], END_PERIODS["ff_cold"])[0] / STEPS_PER_FASTEST_PERIOD)
    deck = deck_text(codes, header, netlist, corner["vdd"], estimate, name, counted, step_cap=step_cap)
    stops = [stop_time(period, counted) for period in estimate]
    files = {i: folder / f"{name}_{i}.txt" for i in range(len(codes))}
    pending = _run_deck(deck, folder, name, stops)
    retries = 0
    for scale in RETRY_STEP_SCALES:
        if not pending:
            break
        retries += len(pending)
        retry_name = f"{name}_retry{retries}"
        deck = deck_text([codes[i] for i in pending], header, netlist, corner["vdd"],
                         [estimate[i] for i in pending], retry_name, counted, scale, step_cap)
        failed = _run_deck(deck, folder, retry_name, [stops[i] for i in pending])
        for position, index in enumerate(pending):
            files[index] = folder / f"{retry_name}_{position}.txt"
        pending = [pending[position] for position in failed]
    if pending:
        raise spice.SimError(f"{folder / name}: time-step failure persists at codes "
                             + ", ".join(str(codes[i]) for i in pending))
    results, slow = [], []
    for index in range(len(codes)):
        try:
            results.append(analyse(files[index], corner["vdd"], counted, power))
        except ShortRecord:
            if sized_by_caller:
                raise
            results.append(None)
            slow.append(index)

    # a code far slower than its estimate (a stage out of order) runs again, sized for the slowest code
    if slow:
        slowest = END_PERIODS.get(corner["name"], END_PERIODS["ss_hot"])[1]
        again = simulate([codes[i] for i in slow], folder, f"{name}_slow", corner, [2 * slowest] * len(slow),
                         counted, power)
        for index, result in zip(slow, again):
            results[index] = result
    for result in results:
        result["retries"] = retries
    return results


# rough periods of the end codes for sizing transients; slow margins keep every run long enough
END_PERIODS = {"tt": (140e-12, 590e-12), "ss_hot": (220e-12, 990e-12), "ff_cold": (95e-12, 345e-12)}


def scaled_estimate(code, corner):
    fastest, slowest = END_PERIODS.get(corner["name"], END_PERIODS["ss_hot"])
    return estimated_period(code, fastest, slowest)


def period_of_codes(codes, corner=None, folder=None):
    """Measured DCO period in seconds for each (coarse, medium, fine) code."""
    corner = corner or spice.corner()
    folder = folder or ROOT / "build" / "dco" / corner["name"] / "codes"
    return [r["period"] for r in simulate(codes, folder, "dco_codes", corner)]


# tuning figures from measured frequencies

def band_overlaps(low, high):
    """Overlap of coarse bands adjacent in code order, as a share of the wider band's span.

    low[c] and high[c] are the frequencies of coarse code c at (medium, fine) = (0, 0)
    and at the top of both. A gap gives a negative share.
    """
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.shape != high.shape or low.ndim != 1 or low.size < 2:
        raise DcoError("band ends must be equal lists of two or more bands")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise DcoError("band ends must be finite")
    spans = high - low
    if np.any(spans <= 0):
        raise DcoError("a band whose top is not above its bottom")
    shares = []
    for c in range(low.size - 1):
        common = min(high[c], high[c + 1]) - max(low[c], low[c + 1])
        shares.append(common / max(spans[c], spans[c + 1]))
    return np.array(shares)


def monotonic(frequencies):
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 2 or not np.all(np.isfinite(frequencies)):
        raise DcoError("need two or more finite frequencies")
    return bool(np.all(np.diff(frequencies) > 0))


def reach_ratios(centre, medium_step, fine_step, covering):
    """Worst stage reach over the covering coarse codes.

    centre[c] is the frequency of coarse code c at the middle of medium and fine;
    medium_step[c] and fine_step[c] the mean steps there. The coarse step of c is
    the larger of its steps to either neighbour. Returns (medium reach, fine reach):
    (15 medium + 31 fine steps) / coarse step and 31 fine steps / medium step.
    """
    centre = np.asarray(centre, dtype=float)
    if centre.ndim != 1 or centre.size < 2 or not np.all(np.isfinite(centre)):
        raise DcoError("need two or more finite centre frequencies")
    covering = list(covering)
    if not covering:
        raise DcoError("no coarse code covers the output range")
    medium_worst = math.inf
    fine_worst = math.inf
    for c in covering:
        if c not in medium_step or c not in fine_step or not 0 <= c < centre.size:
            raise DcoError(f"coarse code {c} lacks its steps")
        m, f = float(medium_step[c]), float(fine_step[c])
        if not (m > 0 and f > 0):
            raise DcoError(f"coarse code {c}: steps must be positive")
        neighbours = []
        if c + 1 < centre.size:
            neighbours.append(centre[c + 1] - centre[c])
        if c > 0:
            neighbours.append(centre[c] - centre[c - 1])
        coarse = max(neighbours)
        if not coarse > 0:
            raise DcoError(f"coarse code {c}: the coarse stage is not monotonic")
        medium_worst = min(medium_worst, (MIDDLE["medium"] * m + (TOP["fine"] // 2) * f) / coarse)
        fine_worst = min(fine_worst, (TOP["fine"] // 2) * f / m)
    return medium_worst, fine_worst


def covering_codes(low, high, f_low=3.5e9, f_high=4.5e9):
    """Coarse codes whose band meets the output range."""
    return [c for c, (lo, hi) in enumerate(zip(low, high)) if hi >= f_low and lo <= f_high]


# code search

def _bisect_stage(target, frequency_at, top):
    """Code of one monotonic stage whose frequency is nearest the target, by bisection."""
    low, high = 0, top
    f_low, f_high = frequency_at(low), frequency_at(high)
    if not f_high > f_low:
        raise DcoError("the stage does not rise from its lowest to its highest code")
    if target <= f_low:
        return low
    if target >= f_high:
        return high
    while high - low > 1:
        middle = (low + high) // 2
        f_middle = frequency_at(middle)
        if f_middle <= target:
            low, f_low = middle, f_middle
        else:
            high, f_high = middle, f_middle
    return low if target - f_low <= f_high - target else high


def nearest_code(target, frequency_of):
    """Code (coarse, medium, fine) nearest the target frequency.

    frequency_of(code) returns the frequency of one code, measured or from a table.
    Coarse is chosen with the lower stages at their middle, then medium with fine at
    its middle, then fine; each stage is bisected, so about 20 evaluations suffice.
    """
    if not (isinstance(target, (int, float)) and math.isfinite(target) and target > 0):
        raise DcoError(f"target frequency {target!r} must be positive")
    cache = {}

    def at(code):
        code = check_code(code)
        if code not in cache:
            value = float(frequency_of(code))
            if not (math.isfinite(value) and value > 0):
                raise DcoError(f"frequency {value!r} at code {code}")
            cache[code] = value
        return cache[code]

    coarse = _bisect_stage(target, lambda c: at((c, MIDDLE["medium"], MIDDLE["fine"])), TOP["coarse"])
    medium = _bisect_stage(target, lambda m: at((coarse, m, MIDDLE["fine"])), TOP["medium"])
    fine = _bisect_stage(target, lambda f: at((coarse, medium, f)), TOP["fine"])
    return (coarse, medium, fine), cache


def search_code(target, corner=None, folder=None):
    """Nearest code to the target, each evaluation one short simulation at the corner."""
    corner = corner or spice.corner()
    folder = Path(folder or ROOT / "build" / "dco" / corner["name"] / "search")
    count = [0]

    def frequency_of(code):
        count[0] += 1
        result = simulate([code], folder / f"step{count[0]}", "dco_search", corner)
        return 1.0 / result[0]["period"]

    code, cache = nearest_code(target, frequency_of)
    return code, cache[code], count[0]
