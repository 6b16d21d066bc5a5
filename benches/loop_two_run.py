#!/usr/bin/env python3
import argparse
import dataclasses
import importlib
import importlib.util
import json
import os
import re
import resource
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# benches last, so that the model package is not shadowed by the model bench
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))

import loop  # noqa: E402
from medal import dco, loopmeasure, loopmodel, measure, spice  # noqa: E402

# the settling run replaces the oscillator and divider by stand-ins fitted at the corner; every
# run leaves out the duty generator and buffer, which lie outside the loop. The fitted
# oscillator carries their load, and the transistor one keeps their clock selects on outp.
SETTLING_STAND_INS = ("dco", "divider")
LEFT_OUT = ("buffer", "duty")

# lock came 33 cycles into the settling run at every corner, and held_cycles needs 32 after
# it. 68 cycles leave a margin of 3.
SETTLING_CYCLES = {"tt": 68, "ss_hot": 68, "ff_cold": 68}

# settling steps at each corner, largest first, each keeping the stand-ins' events clear of
# the time grid (see STAND_IN_STEP); a time point costs about 6.7 ms of CPU with the transistor
# drivers. The stand-in divider takes outp at the time points, so fb moves on the step's grid:
# at 3.6912 ps the phase error at tt came in steps of 3.7 ps, and at 4.9216 ps the detector
# stopped on a time-step failure. The first step runs with the corner's settling grid, which
# holds the step short near every edge of the reference, and the fallbacks run without it.
# At ff_cold uniform steps stopped that way 1.06 or 5.06 ns in at 2.4608, 2.1826, 2.1453 and
# 1.9084 ps (at the node ref_in where one was named), and ran through at 2.0813 ps.
SETTLING_STEPS = {"tt": (32 * loop.STAND_IN_STEP, 2 * loop.STAND_IN_STEP, loop.STAND_IN_STEP),
                  "ss_hot": (32 * loop.STAND_IN_STEP, 2 * loop.STAND_IN_STEP, loop.STAND_IN_STEP),
                  "ff_cold": (32 * loop.STAND_IN_STEP, 2.0813e-12, 1.5886e-12)}

# Windows of short steps around the edges of the reference (see loop.grid_windows): from the
# divider's last count before fb to the detector's reset and the code change after a rising
# edge, and the reference inverter at a falling one. Without them, steps of 9.8432 ps left a
# floating stack node in the detector's reference gate at 1.05 V and stopped the release run,
# and a window that ended 480 ps after the rising edge stopped it at its first comparison.
# A step between corners stays below 8/15 of their spacing: below 3.3 ps in a window and below
# 2 ps where the divider counts the DCO edge that fb follows. That edge comes the divider's latency
# before fb, up to 119, 168 and 85 ps at tt, ss_hot and ff_cold (arbiter bench's parts), so the
# count windows open 200, 230 and 130 ps before the rising edge; with 150 ps at ss_hot the edge
# fell outside once the loop held fb at ref, its timing followed the long steps between windows,
# and fb moved by up to 29 ps from one cycle to the next.
SETTLING_GRID = {"spacing": 5 * loop.STAND_IN_STEP, "rise": (200e-12, 550e-12), "fall": (40e-12, 110e-12),
                 "clear": 600e-12, "fine": 3 * loop.STAND_IN_STEP, "count": (200e-12, 0.0), "xmu": 0.45}
# ss_hot switches until about 600 ps after a rising edge while fb is still 50 ps late, so its
# windows reach 650 ps. At ff_cold no step in a window may exceed the 2.0813 ps that runs there,
# so the corners are 3.6912 ps apart throughout, and the windows are shorter because switching
# ends about 350 ps after a rising edge. With xmu 0.45 the run there stopped 5.06 ns in on the
# stack node of the arbiter's held latch, and plain trap ran through.
SETTLING_GRIDS = {"tt": SETTLING_GRID,
                  "ss_hot": dict(SETTLING_GRID, rise=(230e-12, 650e-12), count=(230e-12, 0.0)),
                  "ff_cold": dict(SETTLING_GRID, spacing=3 * loop.STAND_IN_STEP, rise=(130e-12, 400e-12),
                                  count=(130e-12, 50e-12), xmu=None)}
# the release run's fb comes about 150 ps after ref (200 ps at ss_hot), not 50 ps, and falls one
# period later
SETTLING_RELEASE_GRIDS = {
    "tt": dict(SETTLING_GRIDS["tt"], rise=(150e-12, 800e-12), count=(150e-12, 100e-12)),
    "ss_hot": dict(SETTLING_GRIDS["ss_hot"], rise=(150e-12, 900e-12), count=(150e-12, 150e-12)),
    "ff_cold": dict(SETTLING_GRIDS["ff_cold"], rise=(100e-12, 600e-12), count=(100e-12, 100e-12))}

# transistor short runs
SHORT_CYCLES = 8
FREQUENCY_CYCLES = 6
FREQUENCY_STEP_PPM = 250.0
FREQUENCY_START = 0.0

# power over the last reference cycle of the phase-step run, the duty generator and buffer
# taken from their own run on its recorded outp after a lead-in that lets them settle from rest
POWER_CYCLES = 1
POWER_LEAD_IN = 1e-9

# the first decision reaches the DCO about 60 ps after the edge after the first comparison
CORRECTION_DELAY = 200e-12

# fine codes each side of the lock code in the oscillator's period table
TABLE_REACH = 4

# the divider stand-in's own delay through its bridges and flop, which its late parameter adds to;
# under a settling grid it reads outp at shorter steps and comes about 1.5 ps sooner, between
# 8.3 and 8.6 ps at every corner
STAND_IN_DIVIDER_DELAY = 10e-12
STAND_IN_DIVIDER_DELAY_GRID = 8.5e-12

# mismatch on the detector, arbiter and release flop
SEEDS = tuple(range(1, 9))
MISMATCHED = ("pfd", "arbiter", "release")
# at 0.5 ns a comparison every seed's offset came out as at 1 ns at tt and ff_cold, and within
# 0.0002 ps at ss_hot. The 0.1 ps switch sweep at tt came out as at 1 ns too.
OFFSET_PERIOD = 0.5e-9
OFFSET_PRIME_PS = -20.0
OFFSET_DELTAS_PS = (-6.0, -3.0, -1.5, -0.5, 0.5, 1.5, 3.0, 6.0)
OFFSET_SAMPLE = 0.65

# The model takes the switch point of the arbiter without mismatch as the loop drives it, with
# fb replayed from the transistor release run's record in place of the bench inverter and the
# sweep 0.1 ps apart. The bench-inverter sweep at 1 ps gave -0.21 ps at ff_cold, while the
# transistor step run decided both ways between -1.19 and -0.56 ps.
# A sweep 0.5 ps apart finds the step where the decision turns, and a second run fills that
# step in at 0.1 ps, with 12 comparisons in place of 36. At every corner the turn fell between
# the same two deltas as in one sweep of 36, and the switch point moved by 0.0004 ps at most.
SWITCH_COARSE_PS = tuple(round(-3.0 + 0.5 * i, 1) for i in range(8))
SWITCH_FINE_PS = 0.1
SWITCH_EDGE_BEFORE = 15e-12
SWITCH_EDGE_AFTER = 30e-12
FEEDBACK_BENCH = re.compile(r"^(?:rfeedback|Nfb_n|Nfb_p|cfb_in) .*\n", re.M)

# one swing of each dco input, the run input last
LOAD_PORTS = dco.PORTS + ["run"]
LOAD_START = 0.3e-9
LOAD_SPACING = 0.2e-9
LOAD_RAMP = 20e-12
LOAD_WINDOW = 150e-12

PROCESSES = int(os.environ.get("MEDAL_LOOP_PROCESSES", "3"))


class TwoRunError(RuntimeError):
    pass


def cpu_now():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def timed(task, *args):
    """Run one task in a worker and return its result with the CPU seconds it took, children included."""
    started = cpu_now()
    result = task(*args)
    result["cpu"] = cpu_now() - started
    return result


def prepare(folder, netlist_text, logic):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "loop_netlist.spice").write_text(netlist_text)
    if logic is not None:
        (folder / "cosim").mkdir(exist_ok=True)
        shutil.copyfile(logic, folder / "cosim" / "medal_cosim.so")
    return folder


def steps_of(corner):
    return loop.STEPS.get(corner["name"], loop.STEPS["ff_cold"])


# fitted oscillator

def table_codes(code):
    coarse, medium, fine = code
    low = min(max(fine - TABLE_REACH, 0), 63 - 2 * TABLE_REACH)
    return [(coarse, medium, f) for f in range(low, low + 2 * TABLE_REACH + 1)]


def probe_codes(code):
    coarse, medium, fine = code
    return [(coarse + 1 if coarse < 15 else coarse - 1, medium, fine),
            (coarse, medium + 1 if medium < 31 else medium - 1, fine)]


def load_deck(folder, corner, step):
    vdd = corner["vdd"]
    sources = []
    for i, port in enumerate(LOAD_PORTS):
        start = LOAD_START + i * LOAD_SPACING
        sources.append(f"vpin_{port} {port} 0 pwl(0 0 {start:.6e} 0 {start + LOAD_RAMP:.6e} {vdd:g})")
    stop = LOAD_START + len(LOAD_PORTS) * LOAD_SPACING
    text = Template((loop.DECKS / "loop_dco_load.sp").read_text()).substitute(
        header=spice.header_path(folder), netlist=Path(folder) / "loop_netlist.spice",
        sources="\n".join(sources), step=f"{step:.4g}", stop=f"{stop:.6e}", output="dco_load.txt",
        currents=" ".join(f"i(vpin_{p})" for p in LOAD_PORTS))
    return text


def input_loads(folder, corner, step):
    """Capacitance in F that each DCO input shows to its driver, from the charge of one full swing."""
    spice.run(load_deck(folder, corner, step), folder, "dco_load")
    data = measure.load_wrdata(Path(folder) / "dco_load.txt")
    return {port: loopmeasure.swing_capacitance(data["time"], data[f"i(vpin_{port})"],
                                                LOAD_START + i * LOAD_SPACING - 5e-12, LOAD_WINDOW, corner["vdd"])
            for i, port in enumerate(LOAD_PORTS)}


# lock search

def nearest_in_stage(target, frequency_at, top, start, slope):
    """Code of one stage whose frequency is nearest the target, from a start code and a guess
    of the frequency step per code.

    Up to three secant jumps bring the code near the target, and single steps then find the two
    neighbours around it. The stage's frequency must rise with its code; the choice between the
    neighbours is that of the DCO bench's bisection (the lower on a tie).
    """
    if not slope > 0:
        raise TwoRunError("the stage's frequency step must be positive")
    code = min(max(int(start), 0), top)
    frequency = frequency_at(code)
    for _ in range(3):
        jump = min(max(int(round(code + (target - frequency) / slope)), 0), top)
        if abs(jump - code) <= 1:
            break
        measured = frequency_at(jump)
        if not (measured - frequency) / (jump - code) > 0:
            raise TwoRunError("the stage does not rise with its code")
        slope = max((measured - frequency) / (jump - code), slope / 4)
        code, frequency = jump, measured
    direction = 1 if frequency < target else -1
    while 0 <= code + direction <= top:
        other = frequency_at(code + direction)
        if not (other - frequency) * direction > 0:
            raise TwoRunError("the stage does not rise with its code")
        if (other >= target) if direction == 1 else (other <= target):
            low, f_low, high, f_high = ((code, frequency, code + direction, other) if direction == 1
                                        else (code + direction, other, code, frequency))
            return low if target - f_low <= f_high - target else high
        code, frequency = code + direction, other
    return code


def nearest_code(target, frequency_of, corner_name):
    """Code (coarse, medium, fine) nearest the target, stage by stage as the DCO bench's bisection
    picks it (coarse with the lower stages at their middle, then medium with fine at its middle),
    started from the nominal weights scaled to the corner's period range; about 8 evaluations
    instead of 21. Returns the code and every frequency measured."""
    cache = {}

    def at(code):
        code = dco.check_code(code)
        if code not in cache:
            value = float(frequency_of(code))
            if not (np.isfinite(value) and value > 0):
                raise TwoRunError(f"frequency {value!r} at code {code}")
            cache[code] = value
        return cache[code]

    middle_medium, middle_fine = dco.MIDDLE["medium"], dco.MIDDLE["fine"]
    estimate = {c: 1.0 / dco.scaled_estimate((c, middle_medium, middle_fine), {"name": corner_name})
                for c in range(dco.TOP["coarse"] + 1)}
    start = min(estimate, key=lambda c: abs(estimate[c] - target))
    coarse_slope = (estimate[dco.TOP["coarse"]] - estimate[0]) / dco.TOP["coarse"]
    coarse = nearest_in_stage(target, lambda c: at((c, middle_medium, middle_fine)), dco.TOP["coarse"], start,
                              coarse_slope)

    # measured coarse step at the chosen code, scaled by the nominal weights to the lower stages
    neighbour = coarse + 1 if coarse < dco.TOP["coarse"] else coarse - 1
    known = [(c, cache[(c, middle_medium, middle_fine)]) for c in (neighbour, coarse - 1, coarse + 1)
             if (c, middle_medium, middle_fine) in cache and c != coarse]
    step = (abs(known[0][1] - at((coarse, middle_medium, middle_fine))) / abs(known[0][0] - coarse)
            if known else coarse_slope)
    medium_slope = step * dco.NOMINAL_STEP["medium"] / dco.NOMINAL_STEP["coarse"]
    base = at((coarse, middle_medium, middle_fine))
    medium = nearest_in_stage(target, lambda m: at((coarse, m, middle_fine)), dco.TOP["medium"],
                              middle_medium + (target - base) / medium_slope, medium_slope)

    fine_slope = medium_slope * dco.NOMINAL_STEP["fine"] / dco.NOMINAL_STEP["medium"]
    base = at((coarse, medium, middle_fine))
    fine = nearest_in_stage(target, lambda f: at((coarse, medium, f)), dco.TOP["fine"],
                            middle_fine + (target - base) / fine_slope, fine_slope)
    return (coarse, medium, fine), cache


def lock_search(corner, folder):
    """Code nearest the target frequency and every period measured on the way, each code one
    short DCO transient."""
    periods = {}

    def frequency_of(code):
        result = dco.simulate([code], Path(folder) / f"step{len(periods) + 1}", "dco_search", corner)
        periods[code] = result[0]["period"]
        return 1.0 / periods[code]

    code, _ = nearest_code(loop.TARGET, frequency_of, corner["name"])
    return code, 1.0 / periods[code], periods


def task_fit(folder, corner, code, step, known):
    """Periods of the table and probe codes, taking those that the search measured, and the input loads."""
    codes = table_codes(code) + probe_codes(code)
    missing = [c for c in codes if c not in known]
    measured = dict(known)
    if missing:
        results = dco.simulate(missing, Path(folder) / "periods", "dco_fit", corner)
        measured.update({c: r["period"] for c, r in zip(missing, results)})
    loads = input_loads(folder, corner, step)
    return {"codes": codes, "periods": [measured[c] for c in codes], "loads": loads}


def stand_in_fit(code, fit, timing, own_delay=STAND_IN_DIVIDER_DELAY):
    """Parameters of the behavioural DCO and divider from the fit runs and the transistor release
    run; `own_delay` is the divider stand-in's delay at the settling run's step."""
    table = [(c, p) for c, p in zip(fit["codes"], fit["periods"]) if c in table_codes(code)]
    fines = np.array([c[2] for c, _ in table], dtype=float)
    periods = np.array([p for _, p in table]) * 1e12
    at = {c: p * 1e12 for c, p in zip(fit["codes"], fit["periods"])}
    lock = at[tuple(code)]
    coarse_probe, medium_probe = probe_codes(code)
    wcoarse = (lock - at[coarse_probe]) / (coarse_probe[0] - code[0])
    wmedium = (lock - at[medium_probe]) / (medium_probe[1] - code[1])
    if not (wcoarse > 0 and wmedium > 0):
        raise TwoRunError(f"a stage weight of the transistor DCO is not positive: {wcoarse:.4f}, {wmedium:.4f} ps")
    slope = np.polyfit(fines, periods, 1)[0]
    if not slope < 0:
        raise TwoRunError(f"the fine code does not shorten the period ({slope:.5f} ps a step)")
    x = [-1.0] + list(fines) + [64.0]
    y = [periods[0] + slope * (-1.0 - fines[0])] + list(periods) + [periods[-1] + slope * (64.0 - fines[-1])]
    restart = timing["restart"] / (lock * 1e-12)
    if not 0.05 < restart < 0.95:
        raise TwoRunError(f"restart delay of {timing['restart'] * 1e12:.1f} ps is outside 0.05 to 0.95 periods")
    dco_fit = {"coarse_lock": code[0], "medium_lock": code[1], "wcoarse": wcoarse, "wmedium": wmedium,
               "stop": 1.5 - restart}
    for i, (xi, yi) in enumerate(zip(x, y)):
        dco_fit[f"x{i}"] = xi
        dco_fit[f"y{i}"] = yi
    for port, value in fit["loads"].items():
        dco_fit[f"c{port}"] = value
    late = round((timing["latency"] - own_delay) * 1e12)
    if late < 1:
        raise TwoRunError(f"divider latency of {timing['latency'] * 1e12:.1f} ps is below the stand-in's own delay")
    return {"dco": dco_fit, "divider": {"late": late * 1e-12}}, {"fit_wfine_ps": -slope, "fit_wmedium_ps": wmedium,
                                                                 "fit_wcoarse_ps": wcoarse, "fit_period_lock_ps": lock}


# release runs

def task_release(folder, corner, code, steps, fit=None, left_out=(), stand_ins=(), grid=None):
    _, step, name = loop.release_run(folder, corner, list(stand_ins), code, steps, fit, left_out, grid)
    return release_figures(folder, name, corner, step)


def release_figures(folder, name, corner, step):
    vdd = corner["vdd"]
    path = Path(folder) / f"{name}_analog.txt"
    analog = measure.load_wrdata(path)
    _, fb, run = loop.edges_of(analog, vdd)
    rises = loop.dco_edges(analog, vdd)
    timing = loopmeasure.divider_timing(rises, fb, run[0])
    counts = loopmeasure.edges_per_period(rises, fb[fb > run[0]])
    return {"offset": loop.release_offset(folder, name, corner), "step": step, "analog": str(path),
            "timing": timing, "counts": counts.tolist()}


def release_in(folder, corner):
    """Figures of the release run in a folder, its step read from its name.

    A run that stopped on a time-step failure leaves a record too, and the one at the smallest
    step, the last tried, is taken.
    """
    found = {float(p.name[len("release_"):-len("ps_analog.txt")]): p
             for p in Path(folder).glob("release_*ps_analog.txt")}
    if not found:
        raise TwoRunError(f"{folder}: no release record")
    step = min(found)
    return release_figures(folder, found[step].name[:-len("_analog.txt")], corner, step * 1e-12)


# mismatch offsets

def offset_deck(folder, corner, seed, step):
    plan = [OFFSET_PRIME_PS] + list(OFFSET_DELTAS_PS)
    ref = loop.FIRST_EDGE + OFFSET_PERIOD * np.arange(len(plan))
    fb = ref + np.array(plan) * 1e-12
    stop = ref[-1] + OFFSET_PERIOD
    feedback = loop.reference_source(fb, corner["vdd"]).replace("vreference ref_source", "vfeedback fb_source", 1)
    text = Template((loop.DECKS / "loop_offset.sp").read_text()).substitute(
        header=spice.header_path(folder), netlist=Path(folder) / f"seed{seed}_netlist.spice",
        reference=loop.reference_source(ref, corner["vdd"]), feedback=feedback, step=f"{step:.4g}",
        stop=f"{stop:.6e}", output=f"seed{seed}.txt")
    return text, len(plan)


def reference_delay(analog, vdd):
    """Mean delay in s from the reference source's edges to the rising edges of ref in a release
    run's record."""
    edges, stop = loop.release_edges()
    ref = measure.crossings(analog["time"], analog["v(ref)"], vdd / 2, "rise")
    edges = edges[edges < min(stop, analog["time"][-1]) - loop.TREF / 4]
    if ref.size < edges.size or edges.size == 0:
        raise TwoRunError(f"{ref.size} ref edges in the release record for {edges.size} source edges")
    delays = np.array([ref[np.searchsorted(ref, e)] - e for e in edges if np.searchsorted(ref, e) < ref.size])
    if delays.size != edges.size or not np.all((delays > 0) & (delays < 50e-12)):
        raise TwoRunError("ref does not follow each source edge within 50 ps in the release record")
    return float(np.mean(delays))


def feedback_replay(analog, vdd, fb):
    """PWL source on fb with the rising and falling edges of the last full fb period of a
    release run's record, the rising edges crossing mid-swing at the times in `fb`."""
    t, level = analog["time"], analog["v(fb)"]
    rises = measure.crossings(t, level, vdd / 2, "rise")
    falls = measure.crossings(t, level, vdd / 2, "fall")
    rises = rises[rises < t[-1] - SWITCH_EDGE_AFTER]
    if rises.size == 0 or not np.any(falls < rises[-1] - SWITCH_EDGE_BEFORE):
        raise TwoRunError("no full fb period to replay in the release record")
    fall = falls[falls < rises[-1] - SWITCH_EDGE_BEFORE][-1]
    shapes = [loopmeasure.edge_shape(t, level, when, SWITCH_EDGE_BEFORE, SWITCH_EDGE_AFTER)
              for when in (rises[-1], fall)]
    low = shapes[0][1][0]
    points = [(0.0, low)]
    for when in fb:
        for (offsets, levels), at in zip(shapes, (when, when + OFFSET_PERIOD / 2)):
            points += [(at + o, v) for o, v in zip(offsets, levels)]
    times = np.array([p[0] for p in points])
    if np.any(np.diff(times) <= 0):
        raise TwoRunError("the replayed fb edges overlap")
    body = " ".join(f"{a:.7e} {b:.5g}" for a, b in points)
    wrapped = re.sub(r"((?:\S+ \S+ ){6})", r"\1\n+ ", body)
    return f"vfeedback fb 0 pwl(\n+ {wrapped})"


def switch_deck(folder, corner, record, step, deltas, name):
    """Offset deck of the netlist without mismatch with fb replayed from a release run's record."""
    analog = measure.load_wrdata(record)
    plan = [OFFSET_PRIME_PS] + list(deltas)
    ref = loop.FIRST_EDGE + OFFSET_PERIOD * np.arange(len(plan))
    fb = ref + reference_delay(analog, corner["vdd"]) + np.array(plan) * 1e-12
    stop = ref[-1] + OFFSET_PERIOD
    text = Template((loop.DECKS / "loop_offset.sp").read_text()).substitute(
        header=spice.header_path(folder), netlist=Path(folder) / "loop_netlist.spice",
        reference=loop.reference_source(ref, corner["vdd"]), feedback=feedback_replay(analog, corner["vdd"], fb),
        step=f"{step:.4g}", stop=f"{stop:.6e}", output=f"{name}.txt")
    text, removed = FEEDBACK_BENCH.subn("", text)
    title, rest = text.split("\n", 1)
    text = title.replace("with mismatch", "without mismatch, fb replayed") + "\n" + rest
    if removed != 4:
        raise TwoRunError(f"the offset deck's fb inverter has {removed} of its 4 lines")
    return text, len(plan)


def fine_deltas(coarse, decisions):
    """Deltas in ps, SWITCH_FINE_PS apart, strictly inside the coarse step where the decision turns."""
    middle, width = loopmeasure.switch_point(coarse, decisions)
    count = int(round(width / SWITCH_FINE_PS))
    if count < 2 or abs(count * SWITCH_FINE_PS - width) > 1e-9:
        raise TwoRunError(f"a coarse step of {width:g} ps is not a multiple of {SWITCH_FINE_PS:g} ps")
    low = middle - width / 2
    return tuple(round(low + SWITCH_FINE_PS * i, 6) for i in range(1, count))


def switch_of(folder, vdd, coarse, fine):
    """Switch point and resolution of the two sweeps taken together, from their records."""
    deltas, decisions = decisions_of(Path(folder) / "switch_coarse.txt", vdd, len(coarse) + 1)
    more, turned = decisions_of(Path(folder) / "switch_fine.txt", vdd, len(fine) + 1)
    return loopmeasure.switch_point(np.concatenate([deltas, more]), np.concatenate([decisions, turned]))


def task_switch(folder, corner, record, step):
    """Switch point of the arbiter without mismatch and its resolution, fb as in the loop."""
    folder = Path(folder)
    for old in [*folder.glob("switch_*.txt"), folder / "switch_plan.json"]:
        old.unlink(missing_ok=True)
    text, count = switch_deck(folder, corner, record, step, SWITCH_COARSE_PS, "switch_coarse")
    spice.run(text, folder, "switch_coarse")
    _, decisions = decisions_of(folder / "switch_coarse.txt", corner["vdd"], count)
    fine = fine_deltas(SWITCH_COARSE_PS, decisions)
    text, count = switch_deck(folder, corner, record, step, fine, "switch_fine")
    spice.run(text, folder, "switch_fine")
    (folder / "switch_plan.json").write_text(json.dumps({"coarse": SWITCH_COARSE_PS, "fine": fine}) + "\n")
    offset, width = switch_of(folder, corner["vdd"], SWITCH_COARSE_PS, fine)
    return {"offset": offset, "width": width}


def decisions_of(path, vdd, count):
    """Measured fb minus ref in ps and the arbiter's decisions (1 for fb first) of an offset
    sweep, without its priming comparison."""
    data = measure.load_wrdata(path)
    t = data["time"]
    ref = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    if ref.size != count or fb.size != count:
        raise TwoRunError(f"{path}: {ref.size} ref and {fb.size} fb edges for {count} comparisons")
    lead = np.interp(ref + OFFSET_SAMPLE * OFFSET_PERIOD, t, data["v(lead)"]) > vdd / 2
    return (fb - ref)[1:] * 1e12, lead[1:].astype(int)


def offset_of(path, vdd, count):
    return loopmeasure.switch_point(*decisions_of(path, vdd, count))


def task_offsets(folder, corner, netlist_text, seeds):
    """Switch point and its resolution for each seed, fb and ref through alike bench inverters."""
    from medal import mismatch
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    offsets, widths = {}, {}
    for seed in seeds:
        varied = mismatch.vary(netlist_text, list(MISMATCHED), seed)
        (folder / f"seed{seed}_netlist.spice").write_text(varied)
        for step in steps_of(corner):
            text, count = offset_deck(folder, corner, seed, step)
            try:
                spice.run(text, folder, f"seed{seed}")
                break
            except spice.SimError as err:
                if step == steps_of(corner)[-1] or not loop.TIMESTEP_FAILURE.search(str(err)):
                    raise
        offsets[seed], widths[seed] = offset_of(folder / f"seed{seed}.txt", corner["vdd"], count)
    return {"offsets": offsets, "widths": widths}


# closed runs

def settling_divider_delay(corner):
    """The divider stand-in's own delay at the first settling step of the corner."""
    steps = SETTLING_STEPS.get(corner["name"], (loop.STAND_IN_STEP,))
    if loop.grid_for(SETTLING_GRIDS.get(corner["name"]), steps[0]):
        return STAND_IN_DIVIDER_DELAY_GRID
    return STAND_IN_DIVIDER_DELAY


def check_count_window(grid, latency):
    """Refuse a grid whose fine corners miss the DCO edge that fb follows, at the start error and in
    lock, where fb lies within the held window of ref."""
    if not grid:
        return
    for where, counted in (("at the start error", loop.START_TARGET - latency),
                           ("in lock", -loop.HELD_WINDOW - latency)):
        if not -grid["count"][0] < counted < grid["count"][1]:
            raise TwoRunError(f"the DCO edge counted for fb lies {counted * 1e12:.1f} ps from ref {where}, outside "
                              f"the grid's count window of {-grid['count'][0] * 1e12:g} to "
                              f"{grid['count'][1] * 1e12:g} ps")


def settling_cycles(corner):
    return SETTLING_CYCLES.get(corner["name"], max(SETTLING_CYCLES.values()))


def task_settling(folder, corner, code, fit, cycles):
    folder = Path(folder)
    stand_ins = list(SETTLING_STAND_INS)
    steps = SETTLING_STEPS.get(corner["name"], (loop.STAND_IN_STEP,))
    release = task_release(folder, corner, code, steps, fit, LEFT_OUT, stand_ins,
                           SETTLING_RELEASE_GRIDS.get(corner["name"]))
    check_count_window(loop.grid_for(SETTLING_GRIDS.get(corner["name"]), release["step"]),
                       release["timing"]["latency"])
    # the settling run ends on its last counted comparison, as only the step runs use the two after it
    loop.closed_run(folder, corner, stand_ins, code, release["step"], cycles, release["offset"] - loop.START_TARGET,
                    fit=fit, left_out=LEFT_OUT, fallbacks=steps, tail=0, grid=SETTLING_GRIDS.get(corner["name"]))
    return settling_figures(folder, corner, code, cycles)


def settling_figures(folder, corner, code, cycles):
    release = release_in(folder, corner)
    found, _, _, _, _ = loop.closed_figures(folder, "loop", corner, code, cycles,
                                            release["offset"] - loop.START_TARGET, tail=0)
    found["step_ps"] = release["step"] * 1e12
    found["release_offset_ps"] = release["offset"] * 1e12
    found["stand_in_restart_ps"] = release["timing"]["restart"] * 1e12
    found["stand_in_latency_ps"] = release["timing"]["latency"] * 1e12
    return {"found": found}


def logged_state(code, rows, analog, edges, vdd, period):
    """State at the first comparison of a short run, for the model to start from.

    The codes and integral come from the run's event record. The other registers come from
    the logic's Python port driven by the same register writes; the decisions before tracking
    do not reach them, and its codes and integral must agree with the record.
    """
    rises = loop.dco_edges(analog, vdd)
    # the period over the first cycle, which the first correction has not reached yet; the
    # cycles before it are still short from the restart
    state = {"coarse": int(rows["coarse"][0]), "medium": int(rows["medium"][0]), "fine": int(rows["fine"][0]),
             "integral": int(rows["integral"][0]), "phase_error_ps": float(rows["error"][0] * 1e12),
             "dco_period_ps": loopmeasure.mean_period(rises, rows["ref"][0], rows["ref"][1]) * 1e12,
             "reference_period_ps": period * 1e12, "ratio": loop.RATIO,
             "instant": "after the rising edge of the first comparison, before its decision is applied"}
    try:
        controller = importlib.import_module("model.controller")
    except ImportError as err:
        state["registers"] = f"not logged: {err}"
        return state
    logic = controller.Controller()
    writes = {edge: (addr, data) for edge, addr, data in loop.preset_writes(code)}
    for edge in range(loop.FIRST_COMPARISON + 1):
        addr, data = writes.get(edge, (0, 0))
        logic.clock(0, we=int(edge in writes), addr=addr, wdata=data, rst_n=int(edge > 0))
    registers = dataclasses.asdict(logic.q)
    seen = (registers["dco_coarse"], registers["dco_medium"], registers["dco_fine"], registers["integral"])
    logged = (state["coarse"], state["medium"], state["fine"], state["integral"])
    if seen != logged:
        raise TwoRunError(f"the logic's Python port holds {seen} at the first comparison, the run {logged}")
    state["registers"] = registers
    return state


def task_short(folder, corner, code, step, shift, cycles, period, name, baseline=None):
    loop.closed_run(folder, corner, [], code, step, cycles, shift, name=name, period=period,
                    left_out=LEFT_OUT, fallbacks=steps_of(corner))
    return short_figures(folder, corner, code, shift, cycles, period, name, baseline)


def task_outside_power(folder, corner, record, start, stop, step):
    """Mean supply power in W of the duty generator and buffer over [start, stop] of a loop run,
    from their own run on the run's recorded outp."""
    analog = measure.load_wrdata(record)
    lead_in = start - POWER_LEAD_IN
    text = loop.outside_deck(folder, corner, analog, lead_in, stop, step)
    spice.run(text, folder, "outside")
    data = measure.load_wrdata(Path(folder) / "outside_analog.txt")
    end = min(stop - lead_in, data["time"][-1])
    return {"power": measure.mean_power(data["time"], -data["i(vip)"], corner["vdd"], POWER_LEAD_IN, end)}


def short_figures(folder, corner, code, shift, cycles, period, name, baseline=None):
    vdd = corner["vdd"]
    found, rows, analog, _, edges = loop.closed_figures(folder, name, corner, code, cycles, shift, period)
    _, fb, _ = loop.edges_of(analog, vdd)
    rises = loop.dco_edges(analog, vdd)
    fb = fb[fb >= rows["ref"][0] - loop.TREF / 4]
    counts = loopmeasure.edges_per_period(rises, fb)
    state = logged_state(code, rows, analog, edges, vdd, period)
    (Path(folder) / f"{name}_state.json").write_text(json.dumps(state, indent=1) + "\n")
    result = {"found": found, "counts": counts.tolist(), "state": state,
              "errors_ps": (rows["error"] * 1e12).tolist(), "integral": rows["integral"].tolist()}
    if baseline is not None:
        reference = measure.load_wrdata(baseline)
        start = edges[loop.FIRST_COMPARISON + 1] + CORRECTION_DELAY
        stop = min(reference["time"][-1], analog["time"][-1]) - 50e-12
        moved = loopmeasure.mean_period(rises, start, stop)
        held = loopmeasure.mean_period(loop.dco_edges(reference, vdd), start, stop)
        result["period_change"] = moved - held
    ref = rows["ref"]
    result["power_window"] = (float(ref[-POWER_CYCLES - 1]), float(ref[-1]))
    result["power"] = measure.mean_power(analog["time"], -analog["i(vip)"], vdd, *result["power_window"])
    result["analog"] = str(Path(folder) / f"{name}_analog.txt")
    return result


# model comparison

STEP_RUNS = (("phase_step_error_pct", "phase_step", loopmeasure.phase_step_features),
             ("freq_step_error_pct", "freq_step", loopmeasure.freq_step_features))


def model_parameters(corner, code, fit, weights, timing, release_offset, arbiter_offset_ps):
    """Model parameters of the corner from this bench's own runs: the DCO fit around the lock
    code, the transistor release run and the switch point of the arbiter without mismatch.

    The step runs compare noiseless transients in tracking, so the DCO noise is left out,
    the arbiter decides on its switch point alone (no window), the replica path is off,
    and the PFD's reset, far shorter than a reference period, never masks an edge.
    """
    table = {c[2]: p * 1e12 for c, p in zip(fit["codes"], fit["periods"]) if c in table_codes(code)}
    delays = {"restart_ps": timing["restart"] * 1e12, "release_offset_ps": release_offset * 1e12,
              "replica_offset_ps": 0.0, "divider_latency_ps": timing["latency"] * 1e12,
              "arbiter_offset_ps": arbiter_offset_ps, "arbiter_window_ps": 0.0, "pfd_reset_ps": 0.0}
    return loopmodel.corner_parameters(corner["name"], corner["vdd"], tuple(code), table,
                                       weights["fit_wcoarse_ps"], weights["fit_wmedium_ps"], delays)


def step_record(folder, name):
    """Phase errors (ps), integral (raw) and logged state of one short run, from its files."""
    folder = Path(folder) / name
    try:
        state = json.loads((folder / f"{name}_state.json").read_text())
        lines = [line for line in (folder / f"{name}_cycles.csv").read_text().splitlines()
                 if line and not line.startswith("#")]
    except (OSError, ValueError) as err:
        raise TwoRunError(f"no record of the {name} run: {err}") from None
    names = lines[0].split(",")
    try:
        rows = [dict(zip(names, (float(v) for v in line.split(",")), strict=True)) for line in lines[1:]]
        errors = [row["phase_error_ps"] for row in rows]
        integral = [round(row["integral_fine_steps"] * 256) for row in rows]
    except (ValueError, KeyError) as err:
        raise TwoRunError(f"{folder / name}_cycles.csv: {err}") from None
    if len(rows) < 2:
        raise TwoRunError(f"{folder / name}_cycles.csv: fewer than two cycles")
    return {"errors_ps": errors, "integral": integral, "state": state}


def step_errors(folder, parameters):
    """The model replayed from each short run's logged state, against the transistors; the two
    courses are written beside each run's record."""
    from model import replay
    found = {}
    for figure, name, _ in STEP_RUNS:
        record = step_record(folder, name)
        state = record["state"]
        model = replay(parameters, state, len(record["errors_ps"]),
                       reference_period_ps=state["reference_period_ps"], ratio=state["ratio"])
        lines = ["# generated by benches/loop_two_run.py: transistor run and model replay from its logged state",
                 "cycle,transistor_ps,model_ps,transistor_integral,model_integral"]
        for i, (a, b, c, d) in enumerate(zip(record["errors_ps"], model["phase_errors_ps"], record["integral"],
                                             model["integral"])):
            lines.append(f"{i},{a:.3f},{b:.3f},{c},{d}")
        (Path(folder) / name / f"{name}_model.csv").write_text("\n".join(lines) + "\n")
        found[figure] = loopmeasure.trajectory_error_pct(model["phase_errors_ps"], record["errors_ps"])
    return found


# the bench

def run_parallel(tasks):
    """Run (name, function, args) side by side, at most PROCESSES at once; failures come back as exceptions."""
    results = {}
    with ProcessPoolExecutor(max_workers=PROCESSES) as pool:
        futures = {name: pool.submit(timed, function, *args) for name, function, args in tasks}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except Exception as err:  # every failure is reported and fails the bench below
                results[name] = err
    return results


class Figures(dict):
    """Figures of the bench, each printed once as soon as it is known."""

    def __init__(self):
        super().__init__()
        self.printed = set()

    def publish(self):
        fresh = {k: v for k, v in self.items() if k not in self.printed}
        loop.report(fresh)
        self.printed.update(fresh)


def failed(results):
    return {name: value for name, value in results.items() if isinstance(value, Exception)}


def compare(folder, parameters):
    """Step errors of the model against the transistors, from a parameter set or a file of one."""
    try:
        if not isinstance(parameters, loopmodel.model_parameters.CornerParameters):
            parameters = loopmodel.model_parameters.CornerParameters.read(parameters)
        found = step_errors(folder, parameters)
    except Exception as err:  # the model's own errors come in its own types
        print(f"# step comparison with the model failed: {err}", file=sys.stderr)
        return {}
    return found


def analyse(folder, corner):
    """Figures of a finished run folder from its records, without simulating."""
    folder = Path(folder)
    found = Figures()
    problems = []
    try:
        state = json.loads((folder / "phase_step" / "phase_step_state.json").read_text())
        code = (state["coarse"], state["medium"], state["fine"])
        release = release_in(folder / "release", corner)
        found["release_offset_ps"] = release["offset"] * 1e12
        found["fit_restart_ps"] = release["timing"]["restart"] * 1e12
        found["fit_latency_ps"] = release["timing"]["latency"] * 1e12
        offsets = {}
        for seed in SEEDS:
            offsets[seed], _ = offset_of(folder / "offsets" / f"seed{seed}.txt", corner["vdd"],
                                         len(OFFSET_DELTAS_PS) + 1)
            found[f"offset_seed{seed}_ps"] = offsets[seed]
        found["mismatch_worst_seed"], found["mismatch_worst_offset_ps"] = loopmeasure.worst_seed(offsets)
        plan = json.loads((folder / "switch" / "switch_plan.json").read_text())
        found["arbiter_switch_ps"], found["arbiter_switch_resolution_ps"] = switch_of(
            folder / "switch", corner["vdd"], plan["coarse"], plan["fine"])
        shift = release["offset"] - loop.START_TARGET
        results = {}
        for name, figures, args in (
                ("settling", settling_figures, (folder / "settling", corner, code, settling_cycles(corner))),
                ("phase_step", short_figures, (folder / "phase_step", corner, code, shift, SHORT_CYCLES, loop.TREF,
                                               "phase_step", release["analog"])),
                ("freq_step", short_figures, (folder / "freq_step", corner, code,
                                              release["offset"] - FREQUENCY_START, FREQUENCY_CYCLES,
                                              loop.TREF * (1 + FREQUENCY_STEP_PPM * 1e-6), "freq_step"))):
            try:
                results[name] = figures(*args)
            except (OSError, measure.MeasureError, loop.BenchError, TwoRunError, KeyError, ValueError) as err:
                problems.append(f"{name}: {err}")
        problems += figures_of_runs(found, results)
        phase = results.get("phase_step")
        if isinstance(phase, dict):
            outside = measure.load_wrdata(folder / "outside" / "outside_analog.txt")
            start, stop = phase["power_window"]
            power = measure.mean_power(outside["time"], -outside["i(vip)"], corner["vdd"], POWER_LEAD_IN,
                                       min(stop - start + POWER_LEAD_IN, outside["time"][-1]))
            found["power_loop_mw"] = phase["power"] * 1e3
            found["power_outside_mw"] = power * 1e3
            found["power_mw"] = (phase["power"] + power) * 1e3
        if (folder / "model_parameters.json").exists():
            found.update(compare(folder, folder / "model_parameters.json"))
    except (OSError, measure.MeasureError, loop.BenchError, TwoRunError, KeyError, ValueError) as err:
        problems.append(str(err))
    found.publish()
    for problem in problems:
        print(f"# analysis failed: {problem}", file=sys.stderr)
    return 1 if problems else 0


def main():
    parser = argparse.ArgumentParser(description="closed loop as two runs: settling on the fitted oscillator and "
                                                 "divider, short runs on transistors alone")
    parser.add_argument("--parameters", help="model parameters of this corner (JSON) for the step comparison "
                                             "instead of those that the bench builds from its own runs")
    parser.add_argument("--compare-only", action="store_true",
                        help="only compare the model with the step runs already in the run folder")
    parser.add_argument("--analyse-only", action="store_true",
                        help="only take the figures again from the records of a finished run folder")
    args = parser.parse_args()
    started = cpu_now()
    corner = spice.corner()
    folder = spice.workdir(ROOT / "build" / "loop_two_run" / corner["name"])
    if args.compare_only:
        found = compare(folder, args.parameters or Path(folder) / "model_parameters.json")
        loop.report(found)
        return 0 if found else 1
    if args.analyse_only:
        return analyse(folder, corner)
    found = Figures()
    problems = []
    try:
        stale = Path(folder) / "loop_netlist.spice"
        if stale.exists():
            stale.unlink()
        netlist = loop.frozen_netlist(folder)
        loop.choose_stand_ins(netlist, [])
        netlist_text = Path(netlist).read_text()

        before = cpu_now()
        logic = loop.build_logic(folder)
        found["cpu_logic_build_s"] = cpu_now() - before
        before = cpu_now()
        code, frequency, searched = lock_search(corner, Path(folder) / "dco_search")
        found["cpu_lock_search_s"] = cpu_now() - before
        loop.announce_code(code, frequency)
        found.publish()

        # fit, transistor release run and mismatch offsets side by side
        steps = steps_of(corner)
        results = run_parallel([
            ("release", task_release, (prepare(Path(folder) / "release", netlist_text, None), corner, code, steps,
                                       None, LEFT_OUT)),
            ("fit", task_fit, (prepare(Path(folder) / "fit", netlist_text, None), corner, code, steps[0], searched)),
            ("offsets", task_offsets, (Path(folder) / "offsets", corner, netlist_text, SEEDS)),
        ])
        for name, value in results.items():
            if not isinstance(value, Exception):
                found[f"cpu_{name}_s"] = value["cpu"]
        found.publish()
        if failed(results):
            raise TwoRunError("; ".join(f"{n}: {e}" for n, e in failed(results).items()))
        release, fit, offsets = results["release"], results["fit"], results["offsets"]

        timing = release["timing"]
        if timing["first_count"] != loop.RATIO + 1:
            raise TwoRunError(f"the transistor divider's first fb followed {timing['first_count']} DCO edges, "
                              f"not {loop.RATIO + 1}")
        found["release_offset_ps"] = release["offset"] * 1e12
        found["step_ps"] = release["step"] * 1e12
        found["fit_restart_ps"] = timing["restart"] * 1e12
        found["fit_latency_ps"] = timing["latency"] * 1e12
        stand_ins, weights = stand_in_fit(code, fit, timing, settling_divider_delay(corner))
        found.update(weights)
        for port in ("coarse3", "medium4", "fine5", "fine0", "run"):
            found[f"fit_load_{port}_ff"] = fit["loads"][port] * 1e15
        (Path(folder) / "stand_in_fit.json").write_text(json.dumps(stand_ins, indent=1) + "\n")

        for seed in SEEDS:
            found[f"offset_seed{seed}_ps"] = offsets["offsets"][seed]
        seed, offset = loopmeasure.worst_seed({s: offsets["offsets"][s] for s in SEEDS})
        found["mismatch_worst_seed"] = seed
        found["mismatch_worst_offset_ps"] = offset
        found["mismatch_offset_resolution_ps"] = offsets["widths"][seed]
        found.publish()

        # settling run at the worst seed, the transistor step runs and the switch point side by side
        from medal import mismatch
        varied = mismatch.vary(netlist_text, list(MISMATCHED), seed)
        step = release["step"]
        results = run_parallel([
            ("switch", task_switch, (prepare(Path(folder) / "switch", netlist_text, None), corner, release["analog"],
                                     step)),
            ("settling", task_settling,
             (prepare(Path(folder) / "settling", varied, logic), corner, code, stand_ins, settling_cycles(corner))),
            ("phase_step", task_short,
             (prepare(Path(folder) / "phase_step", netlist_text, logic), corner, code, step,
              release["offset"] - loop.START_TARGET, SHORT_CYCLES, loop.TREF, "phase_step", release["analog"])),
            ("freq_step", task_short,
             (prepare(Path(folder) / "freq_step", netlist_text, logic), corner, code, step,
              release["offset"] - FREQUENCY_START, FREQUENCY_CYCLES, loop.TREF * (1 + FREQUENCY_STEP_PPM * 1e-6),
              "freq_step")),
        ])
        for name, value in results.items():
            if isinstance(value, Exception):
                problems.append(f"{name}: {value}")
            else:
                found[f"cpu_{name}_s"] = value["cpu"]
        switch = results["switch"]
        if not isinstance(switch, Exception):
            found["arbiter_switch_ps"] = switch["offset"]
            found["arbiter_switch_resolution_ps"] = switch["width"]
        found.publish()
    except (spice.SimError, measure.MeasureError, loop.BenchError, TwoRunError, KeyError, ValueError) as err:
        found.publish()
        print(f"# two-run loop failed: {err}", file=sys.stderr)
        return 1

    try:
        problems += figures_of_runs(found, results)
    except (measure.MeasureError, TwoRunError, KeyError, ValueError) as err:
        problems.append(f"figures: {err}")

    # the duty generator and buffer on the phase-step run's outp, for the power in lock
    phase = results.get("phase_step")
    if isinstance(phase, dict):
        before = cpu_now()
        try:
            outside = task_outside_power(prepare(Path(folder) / "outside", netlist_text, None), corner,
                                         phase["analog"], *phase["power_window"], step)
            found["power_loop_mw"] = phase["power"] * 1e3
            found["power_outside_mw"] = outside["power"] * 1e3
            found["power_mw"] = (phase["power"] + outside["power"]) * 1e3
        except (spice.SimError, measure.MeasureError, loop.BenchError) as err:
            problems.append(f"power of the duty generator and buffer: {err}")
        found["cpu_outside_power_s"] = cpu_now() - before

    # the model from this bench's own runs, replayed from each step run's logged state
    try:
        if isinstance(switch, Exception):
            raise measure.MeasureError("no switch point of the arbiter")
        parameters = model_parameters(corner, code, fit, weights, timing, release["offset"], switch["offset"])
        (Path(folder) / "model_parameters.json").write_text(parameters.to_json() + "\n")
    except measure.MeasureError as err:
        problems.append(f"model parameters: {err}")
        parameters = None
    before = cpu_now()
    if args.parameters or parameters is not None:
        compared = compare(folder, args.parameters or parameters)
        if len(compared) != len(STEP_RUNS):
            problems.append("the step comparison with the model gave no figures")
        found.update(compared)
    found["cpu_model_replay_s"] = cpu_now() - before
    found["cpu_s"] = cpu_now() - started
    found.publish()
    for problem in problems:
        print(f"# run failed: {problem}", file=sys.stderr)
    needed = ["start_error_ps", "held_cycles", "static_phase_error_ps", "power_mw", "short_run_count",
              "short_run_correction_sign", "start_error_transistor_ps", "phase_step_error_pct", "freq_step_error_pct"]
    return 1 if problems or loop.missing(found, needed) else 0


def features(found, name, take, run):
    """Step features for the model comparison; a response that does not give them is noted, and the
    comparison's rows then lack their figures."""
    try:
        for key, value in take(run["errors_ps"], run["integral"]).items():
            found[f"{name}_{key}"] = value
    except measure.MeasureError as err:
        print(f"# {name} features not taken: {err}", flush=True)


def figures_of_runs(found, results):
    problems = []
    settling = results.get("settling")
    if isinstance(settling, dict):
        for key, value in settling["found"].items():
            if key in ("start_error_ps", "held_cycles", "static_phase_error_ps", "first_lock_cycle",
                       "replay_deviation_ps", "cycles_run") or key.startswith("reversals_window"):
                found[key] = value
            elif key in ("release_offset_ps", "step_ps"):
                found[f"settling_{key}"] = value
            elif key in ("stand_in_restart_ps", "stand_in_latency_ps"):
                found[key] = value

    phase = results.get("phase_step")
    if isinstance(phase, dict):
        e0 = phase["found"]["start_error_ps"]
        found["start_error_transistor_ps"] = e0
        found["transistor_replay_deviation_ps"] = phase["found"]["replay_deviation_ps"]
        counts = np.array(phase["counts"])
        found["short_run_count"] = float(np.mean(counts))
        found["short_run_count_min"] = int(counts.min())
        found["short_run_count_max"] = int(counts.max())
        change = phase["period_change"]
        found["short_run_period_change_ps"] = change * 1e12
        found["short_run_correction_sign"] = loopmeasure.correction_sign(change, e0)
        errors = phase["errors_ps"]
        found["short_run_error_shrank"] = int(abs(errors[-1]) < abs(errors[0]))
        features(found, "phase_step", loopmeasure.phase_step_features, phase)

    frequency = results.get("freq_step")
    if isinstance(frequency, dict):
        found["start_error_freq_step_ps"] = frequency["found"]["start_error_ps"]
        found["freq_step_count"] = float(np.mean(frequency["counts"]))
        features(found, "freq_step", loopmeasure.freq_step_features, frequency)

    return problems


if __name__ == "__main__":
    sys.exit(main())
