#!/usr/bin/env python3
import argparse
import hashlib
import math
import os
import re
import resource
import string
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from medal import duty, measure, mismatch, spice  # noqa: E402
from model import duty_ring  # noqa: E402

DECK = ROOT / "benches" / "decks" / "duty.sp"
CODE_PORTS = ["coarse3", "coarse2", "coarse1", "coarse0", "fine4", "fine3", "fine2", "fine1", "fine0"]
COUNT_PORTS = [f"count{k}" for k in range(duty.COUNT_BITS - 1, -1, -1)]
PROCESSES = 3
# a sample from the tail of the mismatch spread runs beside seed 1 at the corners where the binding
# duty rows keep the least margin; at ff_cold and with doubled wires, a stretch row, seed 1 runs
# alone to save CPU, and make duty-full runs the sample at every corner
TAIL_CORNERS = ("tt", "ss_hot")
SAMPLES = {"tail": ROOT / "tests" / "cases" / "duty_mismatch_tail.txt"}
MISMATCHED = ("duty", "buffer")
# delvtrand sigma 20 mV / sqrt(nfin)
SIGMA_ONE_FIN = 0.020

REFERENCE_PS = 4000.0
SETTINGS = (3, 4, 5, 6, 7)
RATIOS = (14, 16, 18)
KEPT = {"30_4g5": (3, 18), "70_4g5": (7, 18), "70_3g5": (7, 14)}
RESIDUE_ENDS = ((3, 18), (7, 14))

# one step cap for every corner: a 169 ps pulse at tt reads 0.09 ps longer with 1 ps steps than
# with 0.5 ps, and 0.46 ps longer with 2 ps; the kit needs 1.6 ps or less at ff_cold
STEP = 1e-12
MODEL_RING_STEP = {"tt": 2e-12, "ss": 2e-12, "ff": 1.6e-12}
CONTROL_EDGE = 20e-12
CLOCK_EDGE = 15e-12

# pulse runs: the code steps at a falling clock edge, while the guard cycle's edges are still in
# the line. The pulse launched by the first clock edge after a step is cut or merged, the next
# is within 0.25 ps and the third within 0.03 ps of its final width (ss_hot, 4.5 GHz), so the
# measurement waits for the third launch. The output runs up to a period behind its launching
# edge at ss_hot, so the wait adds the copy ring's period, which is longer than that delay.
PULSE_LEAD_CYCLES = 1
PULSE_SETTLE_CYCLES = 2
PULSE_MEASURED_CYCLES = 2
PULSE_GUARD_CYCLES = 1

# ring runs: the code steps while count_en holds the ring at rest; the first window waits for the
# line to settle from the start at 0 V, or a second edge can circulate; the first edge comes up to
# a period after count_en, and each window skips the ring's first period from rest
RING_LEAD = 1e-9
RING_CODE_LEAD = 80e-12
RING_REST = 300e-12
RING_PERIODS = (1, 3)
RING_MARGIN = 1.15
RING_CLOCK_HZ = 4.0e9

# the counter starts a few counts below its top, so that the windows of a ring run wrap it
COUNT_PRESET = (1 << 14) - 9


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def seeds_from(text):
    """Seeds, each a positive whole number or the name of a typed sample (SAMPLES)."""
    seeds = []
    for part in text.replace(" ", "").split(","):
        if part in SAMPLES:
            seeds.append(part)
        elif part.isdigit() and int(part) >= 1:
            seeds.append(int(part))
        elif part:
            raise BenchError(f"seed {part!r} in {text!r} is neither a positive whole number nor a sample "
                             f"({', '.join(SAMPLES)})")
    if not seeds or len(set(seeds)) != len(seeds):
        raise BenchError(f"seeds {text!r}: one or more distinct seeds needed")
    return seeds


def default_seeds(corner):
    return [1, "tail"] if corner["wirescale"] == 1 and corner["name"] in TAIL_CORNERS else [1]


def frequency_of(ratio):
    return ratio * 1e12 / REFERENCE_PS


def code_name(code):
    copy, coarse, fine = code
    return "copy" if copy else f"({coarse}, {fine})"


# deck

def pwl(points):
    return " ".join(f"{time:.6g} {level}" for time, level in points)


def stepped(levels, changes, edge=CONTROL_EDGE):
    """PWL points of a logic level that takes levels[k] from changes[k] on (changes[0] is 0)."""
    names = ["0", "{vdd}"]
    points = [(0.0, names[levels[0]])]
    for before, after, time in zip(levels, levels[1:], changes[1:]):
        if after != before:
            points += [(time - edge / 2, names[before]), (time + edge / 2, names[after])]
    return points


def control(name, points):
    """A logic output: source, source resistance and its own driver."""
    return "\n".join([
        f"V{name} {name}_source 0 PWL({pwl(points)})",
        f"R{name} {name}_source {name}_gate {{1k*rfactor}}",
        f"X{name} {name}_gate {name} vdd vss driver",
        f"C{name} {name} vss {{1f*cfactor*wirescale}}",
    ])


def controls(signals, changes):
    """Sources and drivers of the duty generator's controls; signals maps a port to its levels.

    A port that moves has a driver of its own; the ports held high share one driver, as do
    those held low.
    """
    lines, nets = [], {}
    for port, levels in signals.items():
        if len(set(levels)) > 1:
            lines.append(control(port, stepped(levels, changes)))
            nets[port] = port
        else:
            nets[port] = f"held{levels[0]}"
    for level in (0, 1):
        if f"held{level}" in nets.values():
            lines.append(control(f"held{level}", [(0.0, "{vdd}" if level else "0")]))
    return "\n\n".join(lines), nets


def code_signals(codes, copies, cal, count_en):
    signals = {port: [] for port in CODE_PORTS}
    for coarse, fine in codes:
        for port, bit in zip(CODE_PORTS, duty.code_bits(coarse * 32 + fine)):
            signals[port].append(bit)
    signals.update(cal=list(cal), copy=list(copies), count_en=list(count_en))
    return signals


@dataclass
class Setup:
    """What every run at the corner shares."""
    corner: dict
    header: Path
    counter_cell: bool
    counter_given: bool = True
    step: float = STEP


def subcircuit_ports(netlist_text, name):
    match = re.search(rf"(?im)^\s*\.subckt\s+{name}\s+((?:.*\n)(?:\s*\+.*\n)*)", netlist_text + "\n")
    if not match:
        raise BenchError(f"no subcircuit {name} in the netlist")
    return [token for token in match.group(1).replace("+", " ").split() if "=" not in token]


def has_counter_cell(netlist_text):
    """True where the counter is a cell of its own, clocked by the duty generator's count_clk."""
    return "count_clk" in subcircuit_ports(netlist_text, "duty")


# In the runs that read no count, count_clk drives only the counter's clock gate and inverter,
# sized as in duty_counter: the ring periods stay within 0.0001 ps and the duties within 0.0002 %
# of those with the whole counter (tt), at 70 % of the CPU of a pulse run.
COUNT_INPUT = """* 2 fins: the counter's clock gate, nmos on count_clk
Ncount_gate_n1 count_gate_bar count_clk count_gate_stack vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-7 pdej=2.44e-7
* 2 fins: the counter's clock gate, nmos on count_en
Ncount_gate_n2 count_gate_stack {count_en} vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-7 pdej=2.44e-7
* 1 fin: the counter's clock gate, pmos on count_clk
Ncount_gate_p1 count_gate_bar count_clk vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
* 1 fin: the counter's clock gate, pmos on count_en
Ncount_gate_p2 count_gate_bar {count_en} vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
* 2 fins: the counter's clock inverter, its load on the gate
Ncount_clock_n count_gate count_gate_bar vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-7 pdej=2.44e-7
* 2 fins: the counter's clock inverter
Ncount_clock_p count_gate count_gate_bar vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-7 pdej=2.44e-7
Ccount_gate_bar count_gate_bar vss {{0.15f*cfactor*wirescale}}
Ccount_gate_stack count_gate_stack vss {{0.15f*cfactor*wirescale}}
Ccount_gate count_gate vss {{0.15f*cfactor*wirescale}}"""


def blocks(setup, nets, with_counter=True):
    ports = " ".join(nets[port] for port in CODE_PORTS)
    counts = " ".join(COUNT_PORTS)
    if setup.counter_cell:
        lines = [f"Xduty clk {ports} {nets['cal']} {nets['copy']} {nets['count_en']} count_clk out vdd vss duty",
                 "Ccount_clk count_clk vss {1f*cfactor*wirescale}"]
        if with_counter:
            lines.insert(1, f"Xcounter count_clk {nets['count_en']} {counts} vdd vss duty_counter")
        else:
            lines.append(COUNT_INPUT.format(count_en=nets["count_en"]))
        return "\n".join(lines)
    return f"Xduty clk {ports} {nets['cal']} {nets['copy']} {nets['count_en']}\n+ {counts} out vdd vss duty"


def deck_text(setup, netlist, data, period, stop, signals, changes, vectors, initial="", with_counter=False,
              clock=True):
    """The deck of one run. The operating point fails on the latch and ring loops, so the run
    starts from the latch's levels with every other node at 0, and settles in its lead-in."""
    lines, nets = controls(signals, changes)
    initial = "\n".join([".ic v(xduty.q)=0 v(xduty.q_bar)={vdd}", initial]).strip()
    with_counter = with_counter or not setup.counter_cell
    loads = "\n".join(f"C{port} {port} vss {{1f*cfactor*wirescale}}" for port in COUNT_PORTS) if with_counter else ""
    template = string.Template(DECK.read_text())
    return template.substitute(
        header=setup.header, netlist=netlist, data=data, clock_wave=clock_wave(period) if clock else "0", controls=lines,
        blocks=blocks(setup, nets, with_counter), port_loads=loads, initial=initial, step=f"{setup.step:.3g}",
        stop=f"{stop + CONTROL_EDGE:.9g}", uic="uic", vectors=" ".join(vectors))


def clock_wave(period):
    """The clock source; the inverter after it rises three quarters of a period after each start."""
    return (f"pulse(0 {{vdd}} {period / 4:.6g} {CLOCK_EDGE:.3g} {CLOCK_EDGE:.3g} {period / 2 - CLOCK_EDGE:.6g} "
            f"{period:.6g})")


def simulate(setup, netlist, folder, name, **options):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.run(deck_text(setup, netlist, f"{name}.txt", **options), folder, name)
    return measure.load_wrdata(folder / f"{name}.txt")


def netlist_for(folder, plain_text, seed):
    """The cells, with the seed's mismatch on every transistor of the duty generator and buffer."""
    path = Path(folder) / f"cells_seed{seed}.spice"
    if seed in SAMPLES:
        varied = mismatch.vary(plain_text, MISMATCHED, None, SIGMA_ONE_FIN,
                               sample=mismatch.read_sample(SAMPLES[seed]))
    else:
        varied = mismatch.vary(plain_text, MISMATCHED, seed, SIGMA_ONE_FIN)
    path.write_text(varied)
    return path


# ring runs

def ring_estimate_ps(corner, code):
    """Rough ring period that sizes each window; a longer ring fails for want of edges."""
    copy, coarse, fine = code
    scale = {"tt": 1.0, "ss": 1.45, "ff": 0.72}[corner["process"]] * (1 + 0.3 * (corner["wirescale"] - 1))
    line = 0.0 if copy else 18.5 * coarse + 1.3 * fine
    return scale * (300.0 + line)


def ring_plan(corner, codes, periods=RING_PERIODS):
    """(code change, count_en rise, count_en fall) of each window of a ring run, and its stop.

    The DCO clock, which runs on through the calibration, moves a ring period by up to 0.08 ps with
    its phase against the ring, so every window starts at one phase of the clock. A window's mean
    still carries up to 0.06 ps of it (tt), which a window of the logic (duty_ring.WINDOW_CYCLES) averages away.
    """
    clock = 1 / RING_CLOCK_HZ
    plan, t = [], RING_LEAD
    for code in codes:
        estimate = ring_estimate_ps(corner, code) * 1e-12
        rise = math.ceil((t + RING_CODE_LEAD) / clock) * clock
        fall = rise + (sum(periods) + 1.5) * RING_MARGIN * estimate
        plan.append((t, rise, fall))

        # the line's last edge leaves it within a period after count_en falls
        t = fall + max(RING_REST, RING_MARGIN * estimate - RING_CODE_LEAD)
    return plan, t


def ring_signals(codes, plan):
    """Levels of every control from each change on: the code at rest, the ring on, the ring off."""
    changes, steps, copies, count_en = [], [], [], []
    for (copy, coarse, fine), (change, rise, fall) in zip(codes, plan):
        changes += [0.0 if not changes else change, rise, fall]
        steps += [(coarse, fine)] * 3
        copies += [int(copy)] * 3
        count_en += [0, 1, 0]
    return code_signals(steps, copies, [1] * len(changes), count_en), changes


def ring_run(setup, netlist, folder, name, codes, with_counter=False, clock=True, periods=RING_PERIODS):
    """Ring period (s) at each (copy, coarse, fine) code, one window a code in one transient, and
    with the counter, its reads around each window. The DCO clock runs unless told otherwise;
    periods gives the periods skipped from rest and those measured. The ring's start delay (s)
    at each code comes with them."""
    corner = setup.corner
    codes = list(codes)
    plan, stop = ring_plan(corner, codes, periods)
    signals, changes = ring_signals(codes, plan)
    vectors = ["v(xduty.q)", "v(clk)", "v(count_en)"]
    initial = ""
    if with_counter and setup.counter_cell and not setup.counter_given:
        raise BenchError("the counter check needs the cell duty_counter, which the netlist lacks")
    if with_counter:
        vectors += [f"v({port})" for port in COUNT_PORTS]
        initial = counter_initial(setup, COUNT_PRESET)
    data = simulate(setup, netlist, folder, name, period=1 / RING_CLOCK_HZ, stop=stop, signals=signals,
                    changes=changes, vectors=vectors, initial=initial, with_counter=with_counter, clock=clock)
    found = ring_windows(data, corner["vdd"], codes, plan, name, periods)
    starts = ring_starts(data, corner["vdd"], codes, [found[code] for code in codes], name)
    if not with_counter:
        return found, [], starts
    try:
        counts = counter_reads(data, corner["vdd"], plan, [found[code] for code in codes], COUNT_PRESET)
    except measure.MeasureError as err:
        raise measure.MeasureError(f"{name}: counter: {err}") from None
    return found, counts, starts


def ring_windows(data, vdd, codes, plan, name="", periods=RING_PERIODS):
    t, q = data["time"], data["v(xduty.q)"]
    if t[-1] < plan[-1][2]:
        raise measure.MeasureError(f"{name}: the record ends at {t[-1]:.4g} s, before the last window")
    edges = measure.crossings(t, q, vdd / 2, "rise")
    found = {}
    for code, (_, rise, fall) in zip(codes, plan):
        inside = edges[(edges > rise) & (edges < fall)]
        skipped, measured = periods
        if inside.size < skipped + measured + 1:
            raise measure.MeasureError(f"{name}: {inside.size} ring edges at {code_name(code)} in a window sized "
                                       f"for {skipped + measured + 1}")
        try:
            period, _ = duty.ring_period(t, q, vdd / 2, inside[skipped] - 1e-15, fall, least=measured)
        except measure.MeasureError as err:
            raise measure.MeasureError(f"{name}: ring at {code_name(code)}: {err}") from None
        found[code] = period
    return found


def ring_starts(data, vdd, codes, periods, name=""):
    """Start delay (s) of the ring in each window: its first fall of q after count_en rises, less
    one period, which sets where the window's count falls (model.duty_ring.ring_count)."""
    t = data["time"]
    rises = measure.crossings(t, data["v(count_en)"], vdd / 2, "rise")
    falls = measure.crossings(t, data["v(xduty.q)"], vdd / 2, "fall")
    if rises.size != len(codes):
        raise measure.MeasureError(f"{name}: count_en rises {rises.size} times in {len(codes)} windows")
    found = {}
    for code, rise, period in zip(codes, rises, periods):
        after = falls[falls > rise]
        if not after.size:
            raise measure.MeasureError(f"{name}: no fall of q after count_en at {code_name(code)}")
        found[code] = float(after[0] - rise - period)
    return found


def ring_parameters(periods, corner_name, origin, starts=None):
    """The logic's view of the rings: the measured periods (s) by window code, in ps, and the
    mean start delay where given."""
    table = {}
    rows = []
    for (copy, coarse, fine), period in periods.items():
        if copy:
            table["copy"] = period * 1e12
        else:
            table[f"{coarse},{fine}"] = period * 1e12
            rows.append((coarse, fine, period * 1e12))
    if "copy" not in table or len(rows) < 4:
        raise BenchError("the windows must hold the copy ring and four codes of the line")

    # the fit answers codes outside the windows only
    matrix = np.array([[1.0, 4 * (coarse // 4), coarse % 4, fine] for coarse, fine, _ in rows])
    line_ps, coarse_ps, low_ps, fine_ps = np.linalg.lstsq(matrix, np.array([ps for *_, ps in rows]),
                                                          rcond=None)[0]
    start_ps = float(np.mean(list(starts.values()))) * 1e12 if starts else 0.0
    return duty_ring.RingParameters(corner=corner_name, copy_ps=table["copy"], line_ps=float(line_ps),
                                    coarse_ps=float(coarse_ps), fine_ps=float(fine_ps), low_ps=float(low_ps),
                                    start_ps=start_ps, table=table, origin=origin)


def copy_period(periods):
    """The copy ring's period among the window rings."""
    found = [period for (copy, _, _), period in periods.items() if copy]
    if len(found) != 1:
        raise BenchError("the windows must hold the copy ring once")
    return found[0]


def calibrate(parameters):
    """The logic's window counts, and its code for each setting and ratio.

    Returns {(setting, ratio): (coarse, fine)}, the counts, and the failures, each named.
    """
    counts = duty_ring.window_counts(parameters, REFERENCE_PS)
    codes, failures = {}, []
    for ratio in RATIOS:
        for setting in SETTINGS:
            code, reason = duty_ring.logic_code(counts, setting, ratio)
            if reason is not None or code is None:
                failures.append(f"{setting}0 %, N = {ratio}: duty_fail ({reason}), code {code}")
            else:
                codes[(setting, ratio)] = code
    return codes, counts, failures


# pulse runs

def pulse_plan(period, count, delay):
    """(code change, measurement start, end of the last measured pulse) of each segment, and the stop.

    `delay` bounds the time from a launching clock edge to the output's rise.
    """
    segment = PULSE_SETTLE_CYCLES + math.ceil(delay / period) + PULSE_MEASURED_CYCLES + PULSE_GUARD_CYCLES
    changes = [(PULSE_LEAD_CYCLES + k * segment) * period + period / 4 for k in range(count)]
    stop = changes[-1] + segment * period
    plan = [(change, change + PULSE_SETTLE_CYCLES * period + delay, after)
            for change, after in zip(changes, changes[1:] + [stop])]
    return plan, stop


def pulse_run(setup, netlist, folder, name, frequency, codes, delay, with_counter=False):
    """Figures of the pulse at the load at each (coarse, fine) code, one segment a code; `delay` is
    the copy ring's period (s)."""
    period = 1 / frequency
    codes = list(codes)
    plan, stop = pulse_plan(period, len(codes), delay)
    changes = [0.0] + [change for change, _, _ in plan[1:]]
    signals = code_signals(codes, [0] * len(codes), [0] * len(codes), [0] * len(codes))
    data = simulate(setup, netlist, folder, name, period=period, stop=stop, signals=signals, changes=changes,
                    vectors=["v(clk)", "v(load)", "v(xduty.set)", "v(xduty.reset)"], with_counter=with_counter)
    return pulse_segments(data, setup.corner["vdd"], period, codes, plan, name)


def pulse_segments(data, vdd, period, codes, plan, name=""):
    found = []
    for code, (_, start, end) in zip(codes, plan):
        try:
            found.append(duty.pulse_case(data, vdd, period, start, end, PULSE_MEASURED_CYCLES))
        except measure.MeasureError as err:
            raise measure.MeasureError(f"{name}: code {code}: {err}") from None
    return found


# counter

def counter_initial(setup, preset):
    """Initial levels that load a word into the ripple counter's toggle cells.

    A cell's master follows its slave while the cell's clock is low and holds the slave's next
    value while it is high, so each master starts at the level that its clock keeps in place.
    """
    cell = "xcounter" if setup.counter_cell else "xduty"
    # the gated clock starts low, or the start from 0 V ripples a false count through the cells
    lines = [f".ic v({cell}.clock_bar)={{vdd}}", f".ic v({cell}.clock)=0"]
    if setup.counter_cell:
        lines.append(".ic v(count_clk)={vdd}")
    levels = ("0", "{vdd}")
    for k in range(duty.COUNT_BITS):
        bit = (preset >> k) & 1
        clock_high = k > 0 and not (preset >> (k - 1)) & 1
        master = bit if clock_high else 1 - bit
        lines += [f".ic v({cell}.xbit{k}.master)={levels[master]}",
                  f".ic v({cell}.xbit{k}.master_bar)={levels[1 - master]}",
                  f".ic v({cell}.next{k})={levels[1 - bit]}", f".ic v(count{k})={levels[bit]}"]
    return "\n".join(lines)


def counter_reads(data, vdd, plan, periods, preset):
    """Counter word before and after each window, its count against floor(window / period) and
    against the count that calibration takes, and the window at the count_en pin.

    Each read is taken while the ring is at rest: just before count_en rises, and at the next
    code change or the end of the run. The count must be ring_count() of the window, the period and
    the start delay measured on the same record; only a window that ends within 2 % of a period
    of a counted edge may read one either side. The counted edge is checked on its own: bit 0,
    read as q rises again after its first fall, must show the count at count_en and at that fall,
    and not one at a rise. The read waits for that rise because bit 0 settles about 60 ps after
    the fall of q at tt, in a low phase of about 80 ps, while a count at the rise would take as long.
    """
    t = data["time"]
    rises = measure.crossings(t, data["v(count_en)"], vdd / 2, "rise")
    falls = measure.crossings(t, data["v(count_en)"], vdd / 2, "fall")
    if rises.size != len(plan) or falls.size != len(plan):
        raise measure.MeasureError(f"count_en rises {rises.size} and falls {falls.size} times in {len(plan)} windows")
    q_rises = measure.crossings(t, data["v(xduty.q)"], vdd / 2, "rise")
    q_falls = measure.crossings(t, data["v(xduty.q)"], vdd / 2, "fall")
    reads_after = [change for change, _, _ in plan[1:]] + [t[-1]]
    found = []
    for k, ((_, rise, fall), period) in enumerate(zip(plan, periods)):
        before = duty.count_value(data, rise - CONTROL_EDGE, vdd)
        after = duty.count_value(data, reads_after[k] - CONTROL_EDGE, vdd)
        if k == 0 and before != preset:
            raise measure.MeasureError(f"the counter reads {before} before the first window, preset {preset}")
        window = float(falls[k] - rises[k])
        first_fall = q_falls[q_falls > rises[k]]
        if not first_fall.size:
            raise measure.MeasureError(f"window {k}: no fall of q after count_en")
        next_rise = q_rises[q_rises > first_fall[0]]
        if not next_rise.size or next_rise[0] > falls[k]:
            raise measure.MeasureError(f"window {k}: q does not rise again within the window")
        start = float(first_fall[0] - rises[k]) - period
        counted = (after - before) & duty.COUNT_MASK
        expected = duty_ring.ring_count(window * 1e12, period * 1e12, start * 1e12)
        edge = (window - start) / period % 1.0
        if counted != expected and not (abs(counted - expected) == 1 and min(edge, 1.0 - edge) < 0.02):
            raise measure.MeasureError(f"window {k}: counter moved {counted} over {window * 1e9:.4g} ns of a "
                                       f"{period * 1e12:.4g} ps ring starting {start * 1e12:.3g} ps late, "
                                       f"{expected} expected")
        bit = bit_value(data, "v(count0)", next_rise[0], vdd)
        if bit != (before + 2) & 1:
            raise measure.MeasureError(f"window {k}: bit 0 reads {bit} after the first fall of q, "
                                       f"{(before + 2) & 1} for counts at count_en and at each fall of q")
        found.append({"before": before, "after": after, "window_s": window, "period_s": period, "start_s": start,
                      "formula": expected, "error": duty.count_error(before, after, window, period)})
    return found


def bit_value(data, name, time, vdd):
    level = float(np.interp(time, data["time"], data[name]))
    if abs(level - vdd / 2) < 0.25 * vdd:
        raise measure.MeasureError(f"{name} at {level:.3f} V is not a logic level")
    return int(level > vdd / 2)


# the bench

def folder_name(corner, seeds):
    name = corner["name"]
    if corner["wirescale"] != 1:
        name += f"_wirescale{corner['wirescale']:g}"
    if seeds != default_seeds(corner):
        name += "_seeds" + "_".join(str(seed) for seed in seeds)
    return name


def prepare(corner, folder):
    """The shared setup of every run at the corner, and the cells without mismatch."""
    header = spice.header_path(folder)
    plain = spice.netlist_path(folder)
    text = plain.read_text()
    for cell in ("duty", "buffer", "driver"):
        subcircuit_ports(text, cell)
    setup = Setup(corner=corner, header=header, counter_cell=has_counter_cell(text),
                  counter_given=re.search(r"(?im)^\s*\.subckt\s+duty_counter\s", text) is not None)
    return setup, plain, text


def nominal_rings(corner, folder):
    """Ring periods and start delays (s) at the logic's window codes without mismatch, for the model.

    The model takes from them only whether each window counts within the counter and the line
    reaches the setting, so the run takes the kit's longest safe step and one period a window,
    the ring's first from rest.
    """
    folder = Path(folder)
    setup, plain, _ = prepare(corner, folder)
    setup.step = MODEL_RING_STEP[corner["process"]]
    periods, _, starts = ring_run(setup, plain, folder / "duty_ring", "ring", duty_ring.window_codes(),
                                  periods=(0, 1))
    return periods, starts


def side_by_side(tasks):
    """Run (label, function) pairs at most PROCESSES at once; results by label, and failures."""
    results, failures = {}, []
    with ThreadPoolExecutor(PROCESSES) as pool:
        futures = {label: pool.submit(task) for label, task in tasks}
        for label, future in futures.items():
            try:
                results[label] = future.result()
            except (spice.SimError, measure.MeasureError, BenchError, duty_ring.RingError, OSError,
                    KeyError) as err:
                failures.append(f"{label}: {err}")
    return results, failures


def residue_cases(seed_codes, which):
    keys = sorted(seed_codes) if which == "all" else [key for key in RESIDUE_ENDS if key in seed_codes]
    codes = []
    for key in keys:
        code = (False, *seed_codes[key])
        if code not in codes:
            codes.append(code)
    return keys, codes


def run_bench(corner, folder, seeds, residue="ends", log=print):
    """Every figure of the bench at one corner; raises BenchError naming each failure."""
    folder = Path(folder)
    setup, plain, text = prepare(corner, folder)
    log(f"cells {plain}, sha256 {hashlib.sha256(text.encode()).hexdigest()[:16]}")
    netlists = {seed: netlist_for(folder, text, seed) for seed in seeds}
    windows = duty_ring.window_codes()

    # rings of every seed, and the counter read around each window of the first
    tasks = [(f"seed {seed} rings", lambda seed=seed: ring_run(
        setup, netlists[seed], folder / f"seed{seed}" / "ring", "ring", windows, with_counter=seed == seeds[0]))
        for seed in seeds]
    results, failures = side_by_side(tasks)

    parameters, codes, counts, logic_counts, delays, reads = {}, {}, {}, {}, {}, []
    for seed in seeds:
        if f"seed {seed} rings" not in results:
            continue
        rings, seed_reads, starts = results[f"seed {seed} rings"]
        reads += seed_reads
        delays[seed] = copy_period(rings)
        parameters[seed] = ring_parameters(rings, corner["name"], f"benches/duty.py, corner {corner['name']}, "
                                                                 f"wirescale {corner['wirescale']:g}, seed {seed}",
                                           starts)
        (folder / f"seed{seed}" / "ring_parameters.json").write_text(parameters[seed].to_json())
        codes[seed], read, missed = calibrate(parameters[seed])
        logic_counts[seed] = read
        failures += [f"seed {seed}, {miss}" for miss in missed]
        counts[seed] = unwrapped_counts(parameters[seed])
        if max(counts[seed]) >= duty.COUNT_MASK:
            failures.append(f"seed {seed}: a window counts {max(counts[seed])}, past the 14-bit counter")
        log(f"seed {seed}: rings " + ", ".join(f"{code_name(c)} {p * 1e12:.3f} ps" for c, p in rings.items())
            + f"; start {parameters[seed].start_ps:.2f} ps; logic counts {read}; counter reads "
            + ", ".join(f"{r['before']} to {r['after']} ({r['error']:+d}, formula {r['formula']})"
                        for r in seed_reads))
    if failures:
        raise BenchError("; ".join(failures))

    # the rings at some of the calibrated codes for the residue, the longest run first, and the
    # pulses at every calibrated code
    residue_seed = seeds[0]
    residue_keys, residue_codes = residue_cases(codes[residue_seed], residue)
    tasks = [("residue rings", lambda: ring_run(setup, netlists[residue_seed], folder / f"seed{residue_seed}"
                                                / "residue", "ring", residue_codes)[0])]
    for seed in seeds:
        for ratio in RATIOS:
            line = [codes[seed][(setting, ratio)] for setting in SETTINGS]
            tasks.append((f"seed {seed} N = {ratio}", lambda seed=seed, ratio=ratio, line=line: pulse_run(
                setup, netlists[seed], folder / f"seed{seed}" / f"pulse_n{ratio}", "pulse", frequency_of(ratio),
                line, delays[seed])))
    results, failures = side_by_side(tasks)
    if failures:
        raise BenchError("; ".join(failures))

    cases = []
    for seed in seeds:
        for ratio in RATIOS:
            for setting, found in zip(SETTINGS, results[f"seed {seed} N = {ratio}"]):
                cases.append({"seed": seed, "setting": setting, "ratio": ratio,
                              "code": codes[seed][(setting, ratio)], **found})
    names = ["seed", "setting", "ratio", "coarse", "fine", "duty_pct", "width_ps", "low_min_ps", "gap_ps",
             "pulses_per_cycle", "duty_spread_pct"]
    rows = [",".join(names)] + [",".join(str(value) for value in (case["seed"], case["setting"], case["ratio"],
                                                                   *case["code"], *(case[n] for n in names[5:])))
                                for case in cases]
    (folder / "cases.csv").write_text("\n".join(rows) + "\n")

    # the ring difference against the pulse, and against the logic's fit of the line at the code
    rings = results["residue rings"]
    copy_ps = delays[residue_seed] * 1e12
    residues = {}
    fits = fit_errors(rings, copy_ps, logic_counts[residue_seed],
                      {key: codes[residue_seed][key] for key in residue_keys})
    for key in residue_keys:
        code = codes[residue_seed][key]
        case = next(c for c in cases if c["seed"] == residue_seed and (c["setting"], c["ratio"]) == key)
        difference = rings[(False, *code)] * 1e12 - copy_ps
        residues[key] = case["width_ps"] - difference
        log(f"residue seed {residue_seed}, {key[0]}0 %, N = {key[1]}, code {code}: pulse {case['width_ps']:.3f} ps, "
            f"ring difference {difference:.3f} ps, residue {residues[key]:+.3f} ps, ring less the fit "
            f"{fits[key]:+.3f} ps")
    found = figures(cases, counts, residues, reads, log)
    found["fit_error_max_ps"] = max(abs(value) for value in fits.values())
    return found


def fit_errors(rings, copy_ps, counts, codes):
    """Ring difference (ps) less the logic's own fit of the line, at each calibrated code."""
    return {key: rings[(False, *code)] * 1e12 - copy_ps - duty_ring.fit_pulse_ps(counts, code, REFERENCE_PS)
            for key, code in codes.items()}


def ring_comparison(rings, windows, seed, log):
    """Largest differences (ps) of the stepped rings from one run a code, with the clock running
    and stopped, from the rings with the counter, and of the running clock's share."""
    stepped, still = rings["stepped"], rings["still"]
    ring_errors, still_errors, counter_errors, clock_effects = [], [], [], []
    for code in windows:
        ring_errors.append((stepped[code] - rings[(code, True)][code]) * 1e12)
        still_errors.append((still[code] - rings[(code, False)][code]) * 1e12)
        counter_errors.append((rings["counter"][code] - stepped[code]) * 1e12)
        clock_effects.append((stepped[code] - still[code]) * 1e12)
        log(f"seed {seed}, ring {code_name(code)}: stepped {stepped[code] * 1e12:.3f} ps, less alone "
            f"{ring_errors[-1]:+.4f} ps; clock stopped, stepped less alone {still_errors[-1]:+.4f} ps; "
            f"with the counter less without {counter_errors[-1]:+.4f} ps; clock running less stopped "
            f"{clock_effects[-1]:+.4f} ps")
    return {"ring_stepped_error_ps": max(abs(e) for e in ring_errors),
            "ring_stepped_still_error_ps": max(abs(e) for e in still_errors),
            "ring_clock_effect_ps": max(abs(e) for e in clock_effects),
            "ring_counter_error_ps": max(abs(e) for e in counter_errors)}


def compare_stepped(corner, folder, seed, log=print, ring_checks=True):
    """Stepped runs against one run a code for one seed, and runs with the counter's input stage
    against runs with the counter: the largest differences of ring period (ps) and duty (%)."""
    folder = Path(folder) / "compare"
    setup, _, text = prepare(corner, folder)
    netlist = netlist_for(folder, text, seed)
    windows = duty_ring.window_codes()
    tasks = [("stepped", lambda: ring_run(setup, netlist, folder / "rings", "ring", windows)[0])]
    if ring_checks:
        tasks += [("still", lambda: ring_run(setup, netlist, folder / "rings_still", "ring", windows,
                                             clock=False)[0]),
                  ("counter", lambda: ring_run(setup, netlist, folder / "rings_counter", "ring", windows, True)[0])]
        for k, code in enumerate(windows):
            tasks += [((code, True), lambda k=k, code=code: ring_run(setup, netlist, folder / f"ring{k}", "ring",
                                                                     [code])[0]),
                      ((code, False), lambda k=k, code=code: ring_run(setup, netlist, folder / f"ring{k}_still",
                                                                      "ring", [code], clock=False)[0])]
    rings, failures = side_by_side(tasks)
    if failures:
        raise BenchError("; ".join(failures))
    stepped = rings["stepped"]
    found = {}
    if ring_checks:
        found.update(ring_comparison(rings, windows, seed, log))

    codes, _, missed = calibrate(ring_parameters(stepped, corner["name"], "compare"))
    if missed:
        raise BenchError("; ".join(missed))
    delay = copy_period(stepped)
    tasks = []
    for ratio in RATIOS:
        line = [codes[(setting, ratio)] for setting in SETTINGS]
        tasks.append(((ratio, "stepped"), lambda ratio=ratio, line=line: pulse_run(
            setup, netlist, folder / f"pulse_n{ratio}", "pulse", frequency_of(ratio), line, delay)))
        tasks += [((ratio, setting), lambda ratio=ratio, code=code, setting=setting: pulse_run(
            setup, netlist, folder / f"pulse_n{ratio}_{setting}", "pulse", frequency_of(ratio), [code], delay))
            for setting, code in zip(SETTINGS, line)]
    fastest = RATIOS[-1]
    tasks.append(((fastest, "counter"), lambda: pulse_run(
        setup, netlist, folder / f"pulse_n{fastest}_counter", "pulse", frequency_of(fastest),
        [codes[(setting, fastest)] for setting in SETTINGS], delay, True)))
    pulses, failures = side_by_side(tasks)
    if failures:
        raise BenchError("; ".join(failures))
    duty_errors, counter_duty = [], []
    for ratio in RATIOS:
        for k, setting in enumerate(SETTINGS):
            stepped_duty = pulses[(ratio, "stepped")][k]["duty_pct"]
            duty_errors.append(stepped_duty - pulses[(ratio, setting)][0]["duty_pct"])
            line = (f"seed {seed}, {setting}0 %, N = {ratio}, code {codes[(setting, ratio)]}: stepped "
                    f"{stepped_duty:.4f} %, less alone {duty_errors[-1]:+.4f} %")
            if ratio == fastest:
                counter_duty.append(pulses[(ratio, "counter")][k]["duty_pct"] - stepped_duty)
                line += f", with the counter less without {counter_duty[-1]:+.4f} %"
            log(line)
    found["pulse_stepped_error_pct"] = max(abs(e) for e in duty_errors)
    found["pulse_counter_error_pct"] = max(abs(e) for e in counter_duty)
    return found


def case_name(case):
    return (f"seed {case['seed']}, {case['setting']}0 %, N = {case['ratio']} "
            f"({frequency_of(case['ratio']) / 1e9:g} GHz), code {case['code']}: duty {case['duty_pct']:.3f} %")


def figures(cases, counts, residues, reads, log=print):
    """The printed figures from every case; the worst case of each is logged."""
    err50, worst50, err_all, worst_all = duty.duty_errors(cases)
    log(f"worst at 50 %: {case_name(worst50)}")
    log(f"worst over all settings: {case_name(worst_all)}")
    found = {"err50_pct": err50, "err_all_pct": err_all}
    for name, (setting, ratio) in KEPT.items():
        kept = [case for case in cases if (case["setting"], case["ratio"]) == (setting, ratio)]
        if not kept:
            raise BenchError(f"no case at {setting}0 % and N = {ratio}")
        found[f"pulses_per_cycle_{name}"] = duty.farthest([case["pulses_per_cycle"] for case in kept], 1.0)
        found[f"duty_{name}_pct"] = duty.farthest([case["duty_pct"] for case in kept], 10.0 * setting)
        if name == "70_4g5":
            found["low_70_4g5_ps"] = min(case["low_min_ps"] for case in kept)
            found["pulse_gap_70_4g5_ps"] = min(case["gap_ps"] for case in kept)
    narrowest, gap = duty.worst(cases, lambda case: -case["gap_ps"])
    found["pulse_gap_min_ps"] = -gap
    log(f"least gap between set and reset: {-gap:.3f} ps at {case_name(narrowest)}")
    found["duty_spread_pct"] = max(case["duty_spread_pct"] for case in cases)
    if residues:
        found["residue_max_ps"] = max(abs(value) for value in residues.values())
    window_counts = [count for seed_counts in counts.values() for count in seed_counts]
    found["window_count_min"] = min(window_counts)
    found["window_count_max"] = max(window_counts)
    if not reads:
        raise BenchError("no counter reads")
    found["count_error"] = max(read["error"] for read in reads)
    found["count_formula_error"] = max(abs(((read["after"] - read["before"]) & duty.COUNT_MASK) - read["formula"])
                                       for read in reads)
    wraps = sum(read["after"] < read["before"] for read in reads)
    log(f"counter: {len(reads)} windows read, {wraps} across the wrap, count less floor(window / period) "
        f"{sorted(set(read['error'] for read in reads))}, less 1 + floor((window - start) / period) "
        f"{found['count_formula_error']}")
    if not wraps:
        raise BenchError("no counter read crossed the wrap")
    return found


def unwrapped_counts(parameters):
    """Window counts before the counter's modulus, to show that none passes 14 bits."""
    return [duty_ring.ring_count(duty_ring.WINDOW_CYCLES * REFERENCE_PS, parameters.period_ps(*code),
                                 parameters.start_ps) for code in duty_ring.window_codes()]


def main():
    parser = argparse.ArgumentParser(description="duty at the load after calibration, over mismatch seeds")
    parser.add_argument("--residue", choices=("ends", "all"), default="ends",
                        help="codes of the first seed whose pulse is set against its rings: those of 30 %% at "
                             "4.5 GHz and 70 %% at 3.5 GHz, or every code used")
    parser.add_argument("--compare", type=int, metavar="SEED",
                        help="set the stepped ring and pulse runs of one seed against one run a code")
    parser.add_argument("--pulses-only", action="store_true",
                        help="with --compare, leave out the ring comparisons")
    args = parser.parse_args()
    corner = spice.corner()
    seeds = seeds_from(os.environ["MEDAL_DUTY_SEEDS"]) if "MEDAL_DUTY_SEEDS" in os.environ else default_seeds(corner)
    folder = spice.workdir(ROOT / "build" / "duty" / folder_name(corner, seeds))

    def log(line):
        print(f"# {line}", file=sys.stderr, flush=True)

    log(f"corner {corner['name']}, wirescale {corner['wirescale']:g}, seeds {seeds}")
    if args.compare is not None:
        found = compare_stepped(corner, folder, args.compare, log, ring_checks=not args.pulses_only)
    else:
        found = run_bench(corner, folder, seeds, args.residue, log)
    found["cpu_s"] = cpu_seconds()
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, measure.MeasureError, mismatch.MismatchError, duty_ring.RingError, BenchError,
            OSError, KeyError) as err:
        print(f"duty bench failed: {err}", file=sys.stderr)
        sys.exit(1)
