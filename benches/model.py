#!/usr/bin/env python3
import argparse
import importlib.util
import math
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from medal import dco, measure, spice  # noqa: E402
from model import cases, duty_ring, loop, parameters  # noqa: E402
from model import controller as port  # noqa: E402
from model.parameters import FINE_MIDDLE, MEDIUM_MIDDLE  # noqa: E402

PROCESSES = 2
OUTPUT_LOW, OUTPUT_HIGH = 3.5e9, 4.5e9
RANDOM_CODES = 20
RANDOM_SEED = 15

# The code steps while the ring runs, and each code is read over one period of every ring
# node edge that fits in its segment once the code has settled. The ring nodes' slow edges
# give the same period to within 0.01 ps from one cycle to the next at the bench's step,
# where the sharp output edges alternate by about 0.1 ps. Six ring phases lie about a sixth
# of a period apart, so a segment of 1.3 periods holds a whole period of several edge types.
# The stage sweeps go in Gray code order, so that one band bit moves at a time. A switched
# capacitor leaves a transient after its step: up to 0.7 ps over several periods where many
# bits move (15 to 16), and a few tenths of a ps in the first period after a medium step.
# A medium step waits half a period, a step of one of a stage's two top bits a whole period,
# and the many-bit steps of the coarse and random sweeps 1.5 periods.
SETTLE = 40e-12
SETTLE_PERIODS = {"coarse": 1.5, "medium": 0.5, "fine": 0.0, "random": 1.5}
TOP_BITS = 2
SEGMENT_PERIODS = 1.3
COUNTED = 1
RING_NODES = ("a1", "a2", "a3", "b1", "b2", "b3")
LEAD_IN_PERIODS = 3
CODE_EDGE = 10e-12
STEPS_PER_PERIOD = 50
RETRY_SCALES = (1.0, 0.8)
TIMESTEP = re.compile(r"(?i)timestep too small")

# The sweeps load outp with gate loads of the same fin count as the divider cell and the clock
# selects, not with those cells: behind the output buffer the ring's period is the same to
# 0.01 ps at tt, the first edge after run comes 0.3 ps later, and a step costs a third less.

# estimates that size each segment, relative to the period at the middle codes
MEDIUM_RELATIVE_STEP = 0.009
FINE_RELATIVE_STEP = 0.0005
MARGIN = {"coarse": 1.15, "medium": 1.1, "fine": 1.04, "random": 1.12}


class BenchError(RuntimeError):
    pass


def bench_module(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# dco sweeps

def gray(count):
    return [i ^ (i >> 1) for i in range(count)]


def moves_top_bit(before, after):
    """True where a step between two codes moves one of the top bits of any stage."""
    for (name, width), old, new in zip(dco.STAGES, before, after):
        if (old ^ new) >> (width - TOP_BITS):
            return True
    return False


def sweep_plan(codes, estimates, start, margin, settle_periods=0.0):
    """(code, change time, end time, start of the counting) of each segment of one sweep."""
    if len(codes) != len(estimates) or not codes:
        raise BenchError("a sweep needs one estimate for each of one or more codes")
    plan, t = [], start
    for index, (code, estimate) in enumerate(zip(codes, estimates)):
        if not estimate > 0:
            raise BenchError(f"estimate {estimate!r} for code {code}")
        wait = settle_periods
        if index and moves_top_bit(codes[index - 1], code):
            wait = max(wait, 1.0)
        settle = SETTLE + wait * estimate * margin
        length = settle + SEGMENT_PERIODS * estimate * margin
        plan.append((dco.check_code(code), t, t + length, t + settle))
        t += length
    return plan


def code_sources(plan, vdd, driver):
    """Sources and drivers of the code ports: one driver for each bit that moves, and one
    driver for every bit held high and one for every bit held low."""
    lines, ports = [], []
    levels = {port: [dco.bits(entry[0])[i] for entry in plan] for i, port in enumerate(dco.PORTS)}
    static = {0: [], 1: []}
    for port, values in levels.items():
        if len(set(values)) == 1:
            static[values[0]].append(port)
            ports.append(f"code_held{values[0]}")
            continue
        points = [(0.0, values[0])]
        for (_, change, _, _), before, after in zip(plan[1:], values, values[1:]):
            if after != before:
                points += [(change - CODE_EDGE / 2, before), (change + CODE_EDGE / 2, after)]
        body = " ".join(f"{t:.6e} {level * vdd:g}" for t, level in points)
        lines += [f"vcode_{port} {port}_in 0 pwl({body})",
                  f"xcode_{port} {port}_in {port} vdd 0 {driver}",
                  f"ccode_{port} {port} 0 {{1f*cfactor*wirescale}}"]
        ports.append(port)
    for level, held in static.items():
        if held:
            lines += [f"vcode_held{level} code_held{level}_in 0 {level * vdd:g}",
                      f"xcode_held{level} code_held{level}_in code_held{level} vdd 0 {driver}",
                      f"ccode_held{level} code_held{level} 0 {{{len(held)}f*cfactor*wirescale}}"]
    return "\n".join(lines), " ".join(ports)


def sweep_deck(plan, header, netlist, vdd, output, step):
    netlist_text = Path(netlist).read_text(errors="replace")
    driver = dco._driver_name(netlist_text)
    cells = dco.LOAD_CELL + ("" if driver == "driver" else dco.FALLBACK_DRIVER)
    codes, ports = code_sources(plan, vdd, driver)
    ring = " ".join(f"v(xdco.{node})" for node in ring_nodes(netlist_text))
    control = [f"tran 0.5p {plan[-1][2]:.6e} 0 {step:.4g} uic",
               f"wrdata {output} v(outp) v(run) {ring}"]
    return dco.DECK.read_text().format(
        header=header, netlist=netlist, cells=cells, codes=codes,
        run_start=f"{dco.RUN_START:g}", run_stop=f"{dco.RUN_START + dco.RUN_EDGE:g}", driver=driver,
        ports=ports, loads=dco.GATE_LOADS, control="\n".join(control))


def ring_nodes(netlist_text):
    """The ring nodes of the dco subcircuit; fails where one is missing."""
    match = re.search(r"(?ims)^\s*\.subckt\s+dco\s.*?^\s*\.ends\b", netlist_text)
    if not match:
        raise BenchError("the netlist holds no dco subcircuit")
    words = set(re.findall(r"[a-z0-9_]+", match.group(0).lower()))
    missing = [node for node in RING_NODES if node not in words]
    if missing:
        raise BenchError("dco ring nodes not found: " + ", ".join(missing))
    return RING_NODES


def segment_period(edge_sets, settled, end, counted=COUNTED):
    """Mean period over `counted` periods of each edge type that fits between the settled
    code and the end of the segment; fails where none fits."""
    found = []
    for edges in edge_sets:
        edges = np.asarray(edges, dtype=float)
        inside = edges[(edges > settled) & (edges <= end)]
        if inside.size >= counted + 1:
            found.append((inside[counted] - inside[0]) / counted)
    if not found:
        raise BenchError(f"no edge type holds {counted} periods in the segment at {settled:.4e} s")
    return float(np.mean(found))


def analyse_sweep(data, plan, vdd):
    t = data["time"]
    level = vdd / 2
    nodes = [name for name in data if name.startswith("v(xdco.")]
    if not nodes:
        raise BenchError("the record holds no ring node")
    edge_sets = [measure.crossings(t, data[node], level, kind) for node in nodes for kind in ("rise", "fall")]
    run = measure.crossings(t, data["v(run)"], level, "rise")
    if run.size != 1:
        raise BenchError(f"run rose {run.size} times, once expected")
    outp = measure.crossings(t, data["v(outp)"], level, "rise")
    first = outp[outp > run[0]]
    if first.size == 0:
        raise BenchError("the ring never started")
    if t[-1] < plan[-1][2] * (1 - 1e-6):
        raise BenchError("the record ends before the last segment")
    periods = [segment_period(edge_sets, settled, end) for _, _, end, settled in plan]
    return periods, float(first[0] - run[0])


def run_sweep(codes, estimates, folder, name, corner, kind):
    """Periods (s) of the codes in one transient, and the ring's start delay (s) at the first."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    margin = MARGIN[kind]
    lead_in = dco.RUN_START + dco.RUN_EDGE + LEAD_IN_PERIODS * estimates[0] * margin
    plan = sweep_plan(codes, estimates, lead_in, margin, SETTLE_PERIODS[kind])
    header, netlist = spice.header_path(folder), spice.netlist_path(folder)
    cap = min(dco.MAX_STEP, dco.END_PERIODS.get(corner["name"], dco.END_PERIODS["ff_cold"])[0]
              / dco.STEPS_PER_FASTEST_PERIOD)
    step = min(min(estimates) / STEPS_PER_PERIOD, cap)
    for scale in RETRY_SCALES:
        attempt = f"{name}_{int(scale * 100)}"
        try:
            spice.run(sweep_deck(plan, header, netlist, corner["vdd"], f"{attempt}.txt", step * scale),
                      folder, attempt)
        except spice.SimError as err:
            log = folder / f"{attempt}.log"
            text = log.read_text(errors="replace") if log.exists() else ""
            if scale != RETRY_SCALES[-1] and TIMESTEP.search(str(err) + text):
                print(f"# {name}: time-step failure at a {step * scale * 1e12:.3g} ps step, run again",
                      file=sys.stderr)
                continue
            raise
        # ngspice can also stop short of the end with no message and exit code 0
        data = measure.load_wrdata(folder / f"{attempt}.txt")
        if data["time"][-1] < plan[-1][2] * (1 - 1e-6) and scale != RETRY_SCALES[-1]:
            print(f"# {name}: the record stops at {data['time'][-1]:.4e} s, run again at a shorter step",
                  file=sys.stderr)
            continue
        return analyse_sweep(data, plan, corner["vdd"])
    raise BenchError(f"{name}: no step left")


def covering(coarse_ps):
    """Coarse codes whose middle lies within half a band of the output range."""
    found = []
    for c, period in enumerate(coarse_ps):
        half_band = 0.5 * MEDIUM_RELATIVE_STEP * 31 * period
        if 1e12 / OUTPUT_HIGH - half_band <= period <= 1e12 / OUTPUT_LOW + half_band:
            found.append(c)
    if not found:
        raise BenchError("no coarse code reaches the output range")
    return found


def centre_code(coarse_ps):
    """Coarse code whose middle lies nearest the centre of the output range."""
    centre = 0.5 * (OUTPUT_LOW + OUTPUT_HIGH)
    return int(np.argmin([abs(1e12 / p - centre) for p in coarse_ps]))


def sweep_points(coarse_ps):
    """Coarse codes of the three medium sweeps and (coarse, medium) points of the two fine sweeps."""
    def nearest(frequency):
        return int(np.argmin([abs(1e12 / p - frequency) for p in coarse_ps]))

    ends = [nearest(OUTPUT_LOW), nearest(OUTPUT_HIGH)]
    medium = {ends[0], nearest(0.5 * (OUTPUT_LOW + OUTPUT_HIGH)), ends[1]}
    centre = 2.0 / (OUTPUT_LOW + OUTPUT_HIGH) * 1e12
    # where two of them fall on one code, the next code toward the output range's centre
    for c in sorted(range(len(coarse_ps)), key=lambda c: abs(coarse_ps[c] - centre)):
        if len(medium) == 3:
            break
        medium.add(c)
    return sorted(medium), [(c, MEDIUM_MIDDLE) for c in ends]


def by_code(order, periods):
    """Periods in ps by code, from periods in s taken in the given code order."""
    table = [None] * len(order)
    for code, period in zip(order, periods):
        table[code] = period * 1e12
    if any(p is None for p in table):
        raise BenchError("a code of the stage was not swept")
    return table


def random_codes(coarse_codes, count=RANDOM_CODES, seed=RANDOM_SEED):
    generator = np.random.default_rng(seed)
    return [(int(generator.choice(coarse_codes)), int(generator.integers(0, 32)), int(generator.integers(0, 64)))
            for _ in range(count)]


def measure_dco(corner, folder, pool):
    """Period tables, composition check and restart delay of the DCO, all in ps."""
    coarse_codes = [(c, MEDIUM_MIDDLE, FINE_MIDDLE) for c in range(16)]
    estimates = [dco.scaled_estimate(code, corner) for code in coarse_codes]
    periods, _ = run_sweep(coarse_codes, estimates, folder / "coarse", "coarse", corner, "coarse")
    coarse_ps = [p * 1e12 for p in periods]
    medium_points, fine_points = sweep_points(coarse_ps)

    jobs = {}
    for c in medium_points:
        codes = [(c, m, FINE_MIDDLE) for m in gray(32)]
        guess = [coarse_ps[c] * 1e-12 * (1 + (MEDIUM_MIDDLE - m) * MEDIUM_RELATIVE_STEP) for _, m, _ in codes]
        jobs[("medium", c)] = (codes, guess, f"medium_c{c}", "medium")
    for c, m in fine_points:
        codes = [(c, m, f) for f in gray(64)]
        guess = [coarse_ps[c] * 1e-12 * (1 + (FINE_MIDDLE - f) * FINE_RELATIVE_STEP) for _, _, f in codes]
        jobs[("fine", (c, m))] = (codes, guess, f"fine_c{c}_m{m}", "fine")
    checks = random_codes(covering(coarse_ps))
    guess = [coarse_ps[c] * 1e-12 * (1 + (MEDIUM_MIDDLE - m) * MEDIUM_RELATIVE_STEP
                                     + (FINE_MIDDLE - f) * FINE_RELATIVE_STEP) for c, m, f in checks]
    jobs[("random", None)] = (checks, guess, "random", "random")

    def one(key):
        codes, guess, name, kind = jobs[key]
        return run_sweep(codes, guess, folder / name, name, corner, kind)

    results = dict(zip(jobs, pool.map(one, jobs)))
    medium_ps = {c: by_code(gray(32), results[("medium", c)][0]) for c in medium_points}
    fine_ps = {point: by_code(gray(64), results[("fine", point)][0]) for point in fine_points}
    starts = [results[("fine", point)][1] * 1e12 for point in fine_points]
    measured = [p * 1e12 for p in results[("random", None)][0]]
    return {"coarse_ps": coarse_ps, "medium_ps": medium_ps, "fine_ps": fine_ps, "restart_ps": float(np.mean(starts)),
            "restart_spread_ps": float(max(starts) - min(starts)), "checks": list(zip(checks, measured))}


def fine_step_figures(fine_ps):
    """Least step and rms deviation of the steps of each fine table, as shares of its mean step,
    the worst over the tables: the least step below zero is a code whose period rises."""
    least, deviation = [], []
    for point, table in fine_ps.items():
        steps = -np.diff(np.asarray(table, dtype=float))
        if steps.size < 2 or not np.all(np.isfinite(steps)) or not steps.mean() > 0:
            raise BenchError(f"fine table at {point} is not a falling set of periods")
        least.append(float(steps.min() / steps.mean()))
        deviation.append(float(steps.std() / steps.mean()))
    if not least:
        raise BenchError("no fine table")
    return min(least), max(deviation)


def composition_errors(model_parameters, checks):
    """Composed less measured period at each checked code, in ps."""
    if not checks:
        raise BenchError("no codes to check the composition")
    return [model_parameters.period_ps(*code) - measured for code, measured in checks]


# other blocks

def pfd_reset_ps(corner, folder, arbiter):
    """Time up stays high after ref and fb rise together, from two short cycles of the
    arbiter's own deck, read on the second."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = spice.netlist_path(folder)
    arbiter.simulate([0.0, 0.0], folder, "pfd_reset", netlist, corner["vdd"], arbiter.SEED_PERIOD,
                     arbiter.SEED_STEP, arbiter.SEED_SETTLE_LIMIT)
    data = measure.load_wrdata(folder / "pfd_reset.dat")
    level = corner["vdd"] / 2
    rises = [measure.crossings(data["time"], data[node], level, "rise") for node in ("v(up)", "v(dn)")]
    falls = measure.crossings(data["time"], data["v(up)"], level, "fall")
    if any(r.size != 2 for r in rises):
        raise BenchError("pfd reset run: up and dn must rise twice each")
    later = max(r[1] for r in rises)
    after = falls[falls > later]
    if after.size == 0:
        raise BenchError("pfd reset run: up never fell")
    return float(after[0] - later) * 1e12


def pick(found, *names):
    for name in names:
        if name in found:
            return float(found[name])
    raise BenchError("release offsets lack " + " or ".join(names))


def measure_blocks(corner, folder, pool):
    """Arbiter, release path, replica, divider latency and PFD reset, in ps."""
    arbiter = bench_module("arbiter")
    divider = bench_module("divider")
    for name, module, function in (("arbiter", arbiter, "offset_and_window"),
                                   ("arbiter", arbiter, "release_offsets"),
                                   ("divider", divider, "latency_ps")):
        if not hasattr(module, function):
            raise BenchError(f"benches/{name}.py has no {function}()")
    jobs = {
        # the latency is read from the first fb edge alone, because the second moved the mean
        # by under 0.004 ps at tt, ss_hot and ff_cold and takes 4 ns more of the transient
        "latency": lambda: divider.latency_ps(corner, folder / "divider", cycles=0),
        "pfd_reset": lambda: pfd_reset_ps(corner, folder / "pfd", arbiter),
    }
    found = dict(zip(jobs, pool.map(lambda key: jobs[key](), jobs)))
    offset, window = arbiter.offset_and_window(corner, folder / "arbiter", short=True)
    offsets = arbiter.release_offsets(corner, folder / "release", short=True)
    found["arbiter_offset_ps"] = float(offset)
    found["arbiter_window_ps"] = float(window)
    found["release_flop_ps"] = pick(offsets, "release_flop")
    found["replica_ps"] = pick(offsets, "replica")
    return found


def measure_noise(corner, folder, code, found):
    """White and flicker FM terms of the DCO from medal/noise.py, or None where it has none yet;
    the estimate's kick count and the change from its first kick subset alone go into found."""
    try:
        from medal import noise
    except ImportError:
        return None
    if not hasattr(noise, "dco_noise"):
        return None
    try:
        result = noise.dco_noise(code, corner, folder)
    except noise.NoiseError as err:
        raise BenchError(f"DCO noise estimate: {err}") from None
    found["noise_kicks_per_ring_node"] = int(result["kicks_per_ring_node"])
    found["noise_first_subset_change_pct"] = float(result["first_subset_change_pct"])
    return {name: float(result[name]) for name in parameters.NOISE_NAMES}


# model figures

def acquisition_figures(model_parameters, found, log):
    table = loop.acquisition(model_parameters)
    limit = loop.LOCK_LIMIT_CYCLES * loop.REFERENCE_PERIOD_PS * 1e-6
    for ratio, row in table.items():
        # a ratio that never locks prints the run's length, a lower bound that fails the row
        found[f"lock_time_n{ratio}_us"] = row["lock_time_us"] if math.isfinite(row["lock_time_us"]) else limit
        log.append(f"ratio {ratio}: lock {row['lock_time_us']:.3f} us worst of {loop.START_STATES}, "
                   f"search excess {row['search_excess_cycles']}, unlocked {row['unlocked']}, "
                   f"dropped after lock {row['dropped']}")
    _, found["lock_time_us"] = loop.worst({r: row["lock_time_us"] for r, row in table.items()})
    _, found["search_excess_cycles"] = loop.worst({r: row["search_excess_cycles"] for r, row in table.items()})
    found["unlocked_runs"] = sum(row["unlocked"] for row in table.values())
    found["lock_dropped_runs"] = sum(row["dropped"] for row in table.values())
    if not all(math.isfinite(found[name]) for name in ("lock_time_us", "search_excess_cycles")):
        print(f"# {found['unlocked_runs']} runs did not lock within {limit:g} us", file=sys.stderr)
        found["lock_time_us"] = limit if not math.isfinite(found["lock_time_us"]) else found["lock_time_us"]
        found["search_excess_cycles"] = (loop.LOCK_LIMIT_CYCLES if not math.isfinite(found["search_excess_cycles"])
                                         else found["search_excess_cycles"])


def bandwidth_figures(model_parameters, found, log, amplitudes=(1.0,)):
    """Bandwidth at each amplitude, worst over ratios, and at each ratio. The DCO noise dithers
    the detector and lowers the loop gain, so the row takes the larger of the noiseless and the
    noisy loop at 1 ps, at each ratio and over them; the other amplitudes are noiseless."""
    names = {0.5: "bandwidth_0p5ps_mhz", 1.0: "bandwidth_noiseless_mhz", 5.0: "bandwidth_5ps_mhz"}
    runs = [(amplitude, False) for amplitude in sorted(set(amplitudes) | {1.0})]
    if model_parameters.noise:
        runs.append((1.0, True))
    table = {run: {} for run in runs}
    for ratio in loop.RATIOS:
        for noise in sorted({noise for _, noise in runs}):
            controller, plant, lead = loop.locked_loop(model_parameters, ratio, noise=noise)
            for amplitude in [a for a, n in runs if n == noise]:
                response = loop.transfer(controller, plant, lead, amplitude)
                table[(amplitude, noise)][ratio] = loop.bandwidth_hz(response) / 1e6
                peak = max(abs(h) for h in response.values())
                log.append(f"ratio {ratio}, {amplitude:g} ps rms{', with noise' if noise else ''}: bandwidth "
                           f"{table[(amplitude, noise)][ratio]:.2f} MHz, peak {20 * math.log10(peak):.2f} dB; |H| "
                           + " ".join(f"{f / 1e6:.1f}:{abs(h):.3f}" for f, h in sorted(response.items())))
    for (amplitude, noise), values in table.items():
        _, found["bandwidth_noisy_mhz" if noise else names[amplitude]] = loop.worst(values)
    for ratio in loop.RATIOS:
        found[f"bandwidth_n{ratio}_mhz"] = max(table[(1.0, False)][ratio], table.get((1.0, True), {}).get(ratio, 0.0))
    found["bandwidth_mhz"] = max(found["bandwidth_noiseless_mhz"], found.get("bandwidth_noisy_mhz", 0.0))


def jitter_figures(model_parameters, found, log, records=loop.JITTER_RECORDS):
    """Deterministic jitter from the noiseless model and, with noise terms, the jitter of the
    model run with the DCO's white and flicker FM noise, the rms over `records` runs of their
    own seeds at each ratio; the row is the worst ratio. The change from the first half of the
    records to all of them is printed, to show that the figure has converged."""
    deterministic = {}
    for ratio in loop.RATIOS:
        deterministic[ratio], _ = loop.jitter(model_parameters, ratio, noise=False)
        log.append(f"ratio {ratio}: deterministic jitter {deterministic[ratio]:.3f} ps rms")
    _, found["jitter_deterministic_ps"] = loop.worst(deterministic)
    if not model_parameters.noise:
        print("# no DCO noise figures in the parameters: jitter_rms_ps and jitter_random_ps are not "
              "given, and a noiseless run is no random jitter", file=sys.stderr)
        return
    total, changes = {}, {}
    for ratio in loop.RATIOS:
        runs = [loop.jitter(model_parameters, ratio, noise=True, seed=seed)[0] for seed in range(1, records + 1)]
        total[ratio] = loop.rms(runs)
        half = loop.rms(runs[:max(1, records // 2)])
        changes[ratio] = abs(total[ratio] - half) / total[ratio] * 100
        found[f"jitter_n{ratio}_ps"] = total[ratio]
        log.append(f"ratio {ratio}: jitter with the DCO noise {total[ratio]:.3f} ps rms over {records} records ("
                   + " ".join(f"{value:.3f}" for value in runs) + f"), {changes[ratio]:.1f} % from the first half")
    worst_ratio, found["jitter_rms_ps"] = loop.worst(total)
    found["jitter_random_ps"] = math.sqrt(max(total[worst_ratio] ** 2 - deterministic[worst_ratio] ** 2, 0.0))
    found["jitter_records"] = records
    _, found["jitter_half_records_change_pct"] = loop.worst(changes)


def review_figures(model_parameters, found, log):
    """The review's cases, each on the noiseless model so that the logic's own behaviour shows."""
    found["dr2_locks"], failed = cases.coarse_sweep(model_parameters)
    found["dr2_positions"] = cases.DR2_POSITIONS
    if failed:
        log.append("DR2: no lock at DCO target periods (ps) " + ", ".join(str(p) for p in failed))

    code, upper, mean, counts = cases.fine_histogram(model_parameters)
    found["dr14_upper_share"] = upper
    found["dr14_mean_fraction"] = mean
    log.append(f"DR14: target 0.75 step above fine code {code}, codes and cycles {counts}")

    excursions, moves, losses = [], 0, 0
    for direction in (1, -1):
        peak, moved, lost = cases.roll_ramp(model_parameters, direction)
        excursions.append(peak)
        moves += moved
        losses += lost
        log.append(f"RV11: ramp {'slowing' if direction > 0 else 'speeding'} the DCO: peak phase error "
                   f"{peak:.2f} ps, medium code changes {moved}, loss of lock {lost}")
    if moves == 0:
        raise BenchError("RV11: the ramps crossed no roll")
    found["rv11_excursion_ps"] = max(excursions)
    found["rv11_lol"] = losses

    from medal import loopmeasure
    kinds = {"phase": "phase_step_features", "frequency": "freq_step_features"}
    for kind, name in kinds.items():
        if not hasattr(loopmeasure, name):
            print(f"# DR10 {kind} step not run: medal/loopmeasure.py has no {name}()", file=sys.stderr)
            continue
        length, features = cases.step_features(model_parameters, kind, getattr(loopmeasure, name))
        spreads = {feature: cases.spread_pct(values) for feature, values in features.items()}
        found[f"dr10_{kind}_spread_pct"] = max(spreads.values())
        log.append(f"DR10 {kind} step over a limit cycle of {length}: spreads (%) {spreads}")


def duty_calibration_cycles(model_parameters, ring_parameters, ratio, limit=loop.LOCK_LIMIT_CYCLES * 2):
    """Edges from the release of reset to duty_done, the controller counting the duty rings."""
    controller, plant = loop.new_loop(model_parameters, ratio)
    ring = duty_ring.DutyRing(ring_parameters, loop.REFERENCE_PERIOD_PS)
    lead, count = 0, ring.value
    for k in range(limit):
        writes = loop.ratio_write(ratio) if k == loop.FIRST_WRITE and ratio != port.RATIO_DEFAULT else {}
        out = controller.clock(lead, count=count, **writes)
        lead = plant.cycle(out)
        count = ring.cycle(out)
        if out["duty_fail"]:
            raise BenchError(f"duty calibration at ratio {ratio} ends in duty_fail at edge {k}, code "
                             f"({out['duty_coarse']}, {out['duty_fine']})")
        if out["duty_done"]:
            return k, ring.windows
    raise BenchError(f"no duty_done within {limit} edges at ratio {ratio}")


def duty_figures(corner, folder, model_parameters, found, log):
    """Reset to duty_done, worst over ratios, on the rings of a nominal ring run at the corner."""
    duty_bench = bench_module("duty")
    try:
        periods, starts = duty_bench.nominal_rings(corner, folder)
        rings = duty_bench.ring_parameters(periods, corner["name"], f"nominal ring run of benches/model.py at "
                                                                    f"corner {corner['name']}", starts)
    except duty_bench.BenchError as err:
        raise BenchError(f"duty rings: {err}") from None
    (Path(folder) / "duty_ring.json").write_text(rings.to_json())
    log.append("duty rings: " + ", ".join(f"{duty_bench.code_name(code)} {period * 1e12:.3f} ps"
                                          for code, period in periods.items()))
    times = {}
    for ratio in loop.RATIOS:
        edges, windows = duty_calibration_cycles(model_parameters, rings, ratio)
        times[ratio] = edges * loop.REFERENCE_PERIOD_PS * 1e-6
        log.append(f"ratio {ratio}: duty_done {edges} edges after reset ({times[ratio]:.3f} us), windows "
                   + " ".join(f"{w['count']}" for w in windows))
    _, found["duty_cal_time_us"] = loop.worst(times)


def model_figures(model_parameters, log, amplitudes=(1.0,)):
    """Every model figure. A loop that never locks or loses lock in the acquisition runs may
    hold no steady lock to measure from, and then gives no bandwidth, jitter or review figures:
    their rows fail for want of a figure, and lock_time_us or lock_dropped_runs says why."""
    found = {}
    acquisition_figures(model_parameters, found, log)
    try:
        bandwidth_figures(model_parameters, found, log, amplitudes)
        jitter_figures(model_parameters, found, log)
        review_figures(model_parameters, found, log)
    except loop.ModelError as err:
        if not unsteady(found):
            raise
        print(f"# bandwidth, jitter and review figures not all given: {err}; {found['unlocked_runs']} runs "
              f"never locked and {found['lock_dropped_runs']} lost lock", file=sys.stderr)
    return found


def unsteady(found):
    return bool(found.get("unlocked_runs") or found.get("lock_dropped_runs"))


def build_parameters(corner, dco_found, blocks, noise):
    release_offset = blocks["release_flop_ps"] + dco_found["restart_ps"] + blocks["latency"]
    return parameters.CornerParameters(
        corner=corner["name"], vdd=corner["vdd"], coarse_ps=dco_found["coarse_ps"],
        medium_ps=dco_found["medium_ps"], fine_ps=dco_found["fine_ps"], restart_ps=dco_found["restart_ps"],
        release_offset_ps=release_offset, replica_offset_ps=blocks["replica_ps"],
        divider_latency_ps=blocks["latency"], arbiter_offset_ps=blocks["arbiter_offset_ps"],
        arbiter_window_ps=blocks["arbiter_window_ps"], pfd_reset_ps=blocks["pfd_reset"], noise=noise or {},
        origin=f"generated by benches/model.py at corner {corner['name']}")


NEEDED = ["lock_time_us", "search_excess_cycles", "bandwidth_mhz", "jitter_deterministic_ps",
          "composition_error_ps", "duty_cal_time_us"]
LOCKED_ONLY = ("bandwidth_mhz", "jitter_deterministic_ps")


def measure_parameters(corner, folder, found, log, noise=True):
    """Block benches at the corner: the model's parameters, with their own figures in found."""
    folder = Path(folder)
    with ThreadPoolExecutor(PROCESSES) as pool:
        dco_found = measure_dco(corner, folder, pool)
        print(f"# dco tables measured, cpu {cpu_seconds():.1f} s", flush=True)
        blocks = measure_blocks(corner, folder, pool)
    code = (centre_code(dco_found["coarse_ps"]), MEDIUM_MIDDLE, FINE_MIDDLE)
    terms = measure_noise(corner, folder / "noise", code, found) if noise else None
    model_parameters = build_parameters(corner, dco_found, blocks, terms)
    (folder / "parameters.json").write_text(model_parameters.to_json() + "\n")
    errors = composition_errors(model_parameters, dco_found["checks"])
    for (checked, measured), error in zip(dco_found["checks"], errors):
        log.append(f"DR15: code {checked}: measured {measured:.3f} ps, composed less measured {error:+.3f} ps")
    found["composition_error_ps"] = max(abs(e) for e in errors)
    found["fine_step_least"], found["fine_step_deviation"] = fine_step_figures(dco_found["fine_ps"])
    found["composition_error_fine_steps"] = found["composition_error_ps"] / model_parameters.fine_step_ps(code[0])
    found["restart_spread_ps"] = dco_found["restart_spread_ps"]
    for name in ("restart_ps", "release_offset_ps", "replica_offset_ps", "divider_latency_ps",
                 "arbiter_offset_ps", "arbiter_window_ps", "pfd_reset_ps"):
        found[name] = getattr(model_parameters, name)
    found["release_residual_ps"] = model_parameters.replica_offset_ps - model_parameters.release_offset_ps
    found["block_cpu_s"] = cpu_seconds()
    print(f"# block benches done, cpu {found['block_cpu_s']:.1f} s", flush=True)
    return model_parameters


def main():
    parser = argparse.ArgumentParser(description="block benches at the corner, then the loop model")
    parser.add_argument("--parameters", help="run the model on this parameter file instead of measuring")
    parser.add_argument("--measure-only", action="store_true", help="stop after writing the parameters")
    parser.add_argument("--no-noise", action="store_true",
                        help="leave out the DCO noise estimate (no random jitter is then given)")
    parser.add_argument("--amplitudes", action="store_true",
                        help="add the noiseless bandwidths at 0.5 and 5 ps rms to the one at 1 ps")
    args = parser.parse_args()
    corner = spice.corner()
    folder = spice.workdir(ROOT / "build" / "model" / corner["name"])
    found, log = {}, []

    if args.parameters:
        model_parameters = parameters.CornerParameters.read(args.parameters)
        print(f"# parameters from {args.parameters}, no block bench run", flush=True)
    else:
        model_parameters = measure_parameters(corner, folder, found, log, noise=not args.no_noise)
        if args.measure_only:
            report(found, log, folder)
            return 0

    if args.parameters:
        print("# duty_cal_time_us is not given: with --parameters no ring run of the duty generator is made",
              file=sys.stderr)
    else:
        duty_figures(corner, folder / "duty", model_parameters, found, log)
    found.update(model_figures(model_parameters, log, loop.AMPLITUDES_PS if args.amplitudes else (1.0,)))
    found["cpu_s"] = cpu_seconds()
    report(found, log, folder)
    excused = set(LOCKED_ONLY if unsteady(found) else ()) | ({"composition_error_ps", "duty_cal_time_us"}
                                                              if args.parameters else set())
    missing = [n for n in NEEDED if n not in found and n not in excused]
    if missing:
        print("# missing figures: " + ", ".join(missing), file=sys.stderr)
        return 1
    return 0


def report(found, log, folder):
    (Path(folder) / "model.log").write_text("\n".join(log) + "\n")
    for line in log:
        print(f"# {line}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, measure.MeasureError, dco.DcoError, BenchError, loop.ModelError,
            parameters.ParameterError, duty_ring.RingError, OSError, KeyError) as err:
        print(f"model bench failed: {err}", file=sys.stderr)
        sys.exit(1)
