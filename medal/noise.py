"""Phase noise of the DCO, estimated from its impulse sensitivity and its device noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so every
figure here is an estimate built from two simulated quantities by the impulse sensitivity
function (ISF) relations of Hajimiri and Lee (A General Theory of Phase Noise in Electrical
Oscillators, IEEE Journal of Solid-State Circuits, 1998):

- the ISF of every ring node (a1 to b3) and stack node (stack_a, stack_b), from charge kicks
  in KICK_SUBSETS transients of the transistor DCO at the code, run side by side, its outputs
  carrying gate loads of the same fin count as the divider cell and the clock selects, each
  kick's phase shift read from the settled edge times that follow it;
- the drain current noise of every device on those nodes, thermal and flicker apart, from
  .noise with each terminal held at the voltages of one of POINTS instants of the cycle.

Assumptions:

- A device's noise current flows from drain to source, so it sees the ISF of its source node
  minus that of its drain node (a rail has none).
- Thermal noise is white with the density of the frozen bias point at each instant, which
  is the noise modulation of the ISF theory: L = mean(Gamma^2 S) / (2 q_max^2 (2 pi f)^2).
- Flicker noise is one stationary 1/f process per device, scaled at each instant by the square
  root of the frozen density K / f, so it is up-converted through mean(Gamma sqrt(K)), the
  effective Gamma_dc: L = mean(Gamma sqrt(K))^2 / (2 q_max^2 (2 pi f)^2 f). The kit's flicker
  density falls as 1/f, which every run checks.
- Band switches, output buffers, code drivers and loads are left out as sources. An on band
  switch reaches the ring through its capacitor, and its RC of up to about 5 ps (medium band)
  passes at most about (2 pi f0 RC)^2 = 1.6% of its current noise near the fundamental at 4 GHz.
- A run with every kick source at zero charge gives the ring's own departures from a strict
  period, which are taken out of each kicked run's edges before its delays are fitted.
- Phase shifts are linear in the charge. A second, short transient repeats the first
  LINEARITY_KICKS kicks at half charge, and isf_linearity compares their shifts with the full
  ones, each moved along its node's fit to the phase where its twin landed.
- q_max = C_node * V_swing, with C_node the kick charge over the voltage step it leaves at the
  node (median over the node's kicks) and V_swing the node's peak-to-peak swing. q_max only
  scales the Gamma that is reported. The phase noise uses the measured shift per coulomb.
- The oscillator is free running. The loop high-passes this noise, which the model applies.

dco_noise() returns a dict that json can write, arrays as lists:

========================  ===========================================================
key                       value
========================  ===========================================================
corner, code              corner name, [coarse, medium, fine]
period_s, frequency_hz    free-running period and frequency, from the kicked run
isf                       per node: phases (cycles from a1 rising), gamma samples,
                          Fourier coefficients of gamma, gamma_rms, gamma_dc,
                          c_node_f, swing_v, q_max_c
isf_rms, isf_dc           Gamma_rms and Gamma_dc of every node
isf_linearity             twice the half-charge shifts over the full ones (1 if linear)
isf_fit_residual_ps       rms residual of the settled edge times, the largest over the subsets
kicks_per_ring_node       kicks on each ring node over every subset
first_subset_change_pct   change (%) of the white or the flicker FM term, the larger, from the
                          first subset's kicks alone to every subset's
sources                   per source class (stage, latch, run gate): white_l_1hz, so
                          that L = white_l_1hz / f^2, and flicker_l_1hz, so that
                          L = flicker_l_1hz / f^3 (single sideband, 1/Hz)
devices                   the same per device, with its drain and source nodes
offsets_hz                61 offsets from 10 kHz to 125 MHz
phase_noise_dbc           L(f) of the free-running DCO in dBc/Hz at offsets_hz
phase_noise_by_source     the same per source class and kind ("stage thermal", ...)
phase_noise_1mhz_dbc      L at 1 MHz per source class and kind, and "total"
white_fm_h0               white FM: S_y(f) = h0 for the fractional frequency y (1/Hz)
flicker_fm_h_minus1       flicker FM: S_y(f) = h_minus1 / f
white_fm_s2_per_s         h0 / 2: a cycle of length T takes an independent period error
                          of variance white_fm_s2_per_s * T
period_jitter_white_s     rms of that error over one period at the code
jitter_open_loop_ps       rms jitter of the free-running DCO from 10 kHz to 125 MHz,
                          which is not the loop's jitter
cpu_s                     CPU seconds of the estimate, ngspice included
========================  ===========================================================

S_y is single sided, and the two FM terms give L(f) = f0^2 (h0 + h_minus1 / f) / (2 f^2).
The model draws one period error per DCO cycle: the white part, plus T times a flicker
fractional frequency of density h_minus1 / f.
"""
import argparse
import contextlib
import json
import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from medal import dco, measure, spice

ROOT = Path(__file__).resolve().parent.parent
KICK_DECK = ROOT / "benches" / "decks" / "dco_isf.sp"
NOISE_DECK = ROOT / "benches" / "decks" / "dco_noise.sp"

RING_NODES = ("a1", "a2", "a3", "b1", "b2", "b3")
NODES = RING_NODES + ("stack_a", "stack_b")
STATIC_NODES = {"run": 1.0, "run_bar": 0.0, "vdd": 1.0, "vss": 0.0}
SOURCE_CLASSES = (("latch", re.compile(r"(?i)^nl")), ("run gate", re.compile(r"(?i)r$")),
                  ("stage", re.compile(r".")))

# kick subsets, each a fourteenth of a cycle after the one before
RING_KICKS = 7
STACK_KICKS = 4
KICK_SUBSETS = 2
WORKERS = 2
LINEARITY_KICKS = 8
# 0.5 fC moves a ring node by about 0.1 V at ss_hot, where 1 fC shifted the phase 6 % less than
# linearly; the ring's own departures from a strict period, about 0.03 ps rms, come out first
KICK_CHARGE = 0.5e-15
KICK_WIDTH = 2.0e-12
KICK_SPACING = 0.625
ADVANCE = 3 / 7
SETTLE = 0.5
START_CYCLES = 3
BASELINE_CYCLES = 2
STEPS_PER_PERIOD = 200
HARMONICS = 6
STACK_HARMONICS = 3
# the kicks' own shifts move the later kicks up to about 0.05 cycle off their planned phases
LARGEST_GAP = 0.3
ONE_HARMONIC_GAP = 0.4
LARGEST_CONDITION = 30
LINEARITY_TOLERANCE = 0.05
SETTLED_SHARE = 0.02
# the last edge of a run can sit a picosecond off the fit
END_GUARD = 0.05
PERIOD_CYCLES = 3

POINTS = 32
NOISE_LOW, NOISE_HIGH = 1e6, 1e9
FLICKER_SLOPE_TOLERANCE = 0.05

OFFSET_LOW, OFFSET_HIGH = 1e4, 125e6
OFFSETS = np.logspace(4, math.log10(125e6), 61)


class NoiseError(ValueError):
    pass


# isf fit and formulas

def fit_isf(phases, values, harmonics=None):
    """Fourier coefficients [a0, a1, b1, a2, b2, ...] of values at phases (in cycles).

    Without a count of harmonics, the samples set it: as many as they fit, up to HARMONICS.
    """
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.ndim != 1 or phases.shape != values.shape:
        raise NoiseError("phases and values must be equal 1-d arrays")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise NoiseError("non-finite ISF samples")
    harmonics = harmonics or min(HARMONICS, (phases.size - 1) // 2)
    if harmonics < 1 or phases.size < 2 * harmonics + 1:
        raise NoiseError(f"{phases.size} samples cannot fit {harmonics} harmonics")
    spread = np.sort(np.mod(phases, 1.0))
    gaps = np.diff(np.concatenate([spread, [spread[0] + 1.0]]))
    matrix = isf_basis(phases, harmonics)
    widest = ONE_HARMONIC_GAP if harmonics == 1 else LARGEST_GAP
    if gaps.max() > widest or np.linalg.cond(matrix) > LARGEST_CONDITION:
        raise NoiseError("the kicks leave part of the cycle unsampled")
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return coefficients


def isf_basis(phases, harmonics):
    x = 2 * np.pi * np.asarray(phases, dtype=float)
    columns = [np.ones_like(x)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * x), np.sin(n * x)]
    return np.stack(columns, axis=1)


def isf_value(coefficients, phases):
    coefficients = np.asarray(coefficients, dtype=float)
    return isf_basis(phases, (coefficients.size - 1) // 2) @ coefficients


def isf_rms(coefficients):
    coefficients = np.asarray(coefficients, dtype=float)
    return float(math.sqrt(coefficients[0] ** 2 + np.sum(coefficients[1:] ** 2) / 2))


def white_phase_noise(offsets, weighted_density):
    """L(offset) in 1/Hz from the cycle mean of (dphi/dq)^2 * S_i (rad^2/C^2 * A^2/Hz).

    With Gamma = q_max * dphi/dq this is Gamma_rms^2 * (i_n^2/df) / (2 q_max^2 (2 pi df)^2).
    """
    offsets = np.asarray(offsets, dtype=float)
    return weighted_density / (2 * (2 * np.pi * offsets) ** 2)


def flicker_phase_noise(offsets, weighted_mean):
    """L(offset) in 1/Hz from the cycle mean of dphi/dq * sqrt(K), where S_i = K / f.

    With Gamma_dc = q_max * mean(dphi/dq) this is Gamma_dc^2 * (K / df) / (2 q_max^2 (2 pi df)^2).
    """
    offsets = np.asarray(offsets, dtype=float)
    return weighted_mean ** 2 / (2 * (2 * np.pi * offsets) ** 2 * offsets)


def integrated_jitter(offsets, single_sideband, frequency, low=OFFSET_LOW, high=OFFSET_HIGH):
    """rms time jitter in s of L(f) (1/Hz, linear) integrated from low to high.

    The phase variance is 2 * integral of L; the integral is taken piecewise as a
    power law between points, so a 1/f^2 spectrum integrates exactly.
    """
    offsets = np.asarray(offsets, dtype=float)
    values = np.asarray(single_sideband, dtype=float)
    if offsets.ndim != 1 or offsets.shape != values.shape or offsets.size < 2:
        raise NoiseError("offsets and phase noise must be equal 1-d arrays")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(values))):
        raise NoiseError("non-finite phase noise")
    if np.any(np.diff(offsets) <= 0) or offsets[0] <= 0 or np.any(values <= 0):
        raise NoiseError("offsets must rise and phase noise must be positive")
    if offsets[0] > low * (1 + 1e-9) or offsets[-1] < high * (1 - 1e-9):
        raise NoiseError(f"the spectrum does not cover {low:g} to {high:g} Hz")
    grid = np.unique(np.concatenate([[low, high], offsets[(offsets > low) & (offsets < high)]]))
    logs = np.interp(np.log(grid), np.log(offsets), np.log(values))
    total = 0.0
    for f1, f2, l1, l2 in zip(grid[:-1], grid[1:], logs[:-1], logs[1:]):
        slope = (l2 - l1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += math.exp(l1) * f1 * math.log(f2 / f1)
        else:
            total += math.exp(l1) * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return math.sqrt(2 * total) / (2 * math.pi * frequency)


def fm_coefficients(white_l_1hz, flicker_l_1hz, frequency):
    """h0 and h_minus1 of the fractional frequency from L = w / f^2 + k / f^3."""
    return 2 * white_l_1hz / frequency ** 2, 2 * flicker_l_1hz / frequency ** 2


def halving_ratio(half_delays, half_phases, full_delays, full_phases, fits, scale):
    """Twice the half-charge delays over the full-charge ones, by least squares (1 when linear).

    Each full delay is moved to the phase of its half-charge twin along its node's fitted
    ISF (fits holds the coefficients for each kick, and scale turns them into a delay).
    """
    half_delays = np.asarray(half_delays, dtype=float)
    full_delays = np.asarray(full_delays, dtype=float)
    if half_delays.shape != full_delays.shape or half_delays.size == 0:
        raise NoiseError("the half and full kicks must pair up")
    moved = np.array([delay + scale * float(np.diff(isf_value(coefficients, [start, end]))[0])
                      for delay, start, end, coefficients in zip(full_delays, full_phases, half_phases, fits)])
    if not np.all(np.isfinite(moved)) or not np.dot(moved, moved) > 0:
        raise NoiseError("no full-charge shift to compare with")
    return float(np.dot(2 * half_delays, moved) / np.dot(moved, moved))


def decibels(values):
    return 10 * np.log10(np.asarray(values, dtype=float))


# settled edge times

def kick_shifts(edges, kicks, period, settle=SETTLE, width=KICK_WIDTH, baseline=BASELINE_CYCLES):
    """Settled delay of the edges caused by each kick, by least squares over all edges.

    edges holds one array of crossing times per class (a node and a direction). A class
    advances by one period an edge, plus the delays of the kicks before the edge. Edges from
    the start of a kick to settle periods after it are left out. Returns the delays (s,
    positive late), the fitted period, the offset of each class and the rms residual.
    """
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size == 0:
        raise NoiseError("no kicks")
    if np.any(np.diff(kicks) <= 0):
        raise NoiseError("kick times must rise")
    if not period > 0:
        raise NoiseError("period must be positive")
    first = kicks[0] - width / 2 - baseline * period
    rows, times = [], []
    for c, times_of_class in enumerate(edges):
        times_of_class = np.sort(np.asarray(times_of_class, dtype=float))
        disturbed = np.array([np.any((t >= kicks - width / 2) & (t < kicks + settle * period))
                              for t in times_of_class], dtype=bool)
        kept = times_of_class[(times_of_class >= first) & ~disturbed]
        if kept.size < 2:
            raise NoiseError(f"edge class {c} has too few edges")
        # a kick can add a crossing pair on a slow edge, so cycles are counted from the gaps
        gaps = np.diff(kept) / period
        spans_kick = np.array([np.any((kicks > a) & (kicks < b)) for a, b in zip(kept[:-1], kept[1:])], dtype=bool)
        if (np.any(np.abs(gaps - np.round(gaps)) > 0.2) or np.any(np.round(gaps) < 1)
                or np.any((np.round(gaps) > 1) & ~spans_kick)):
            raise NoiseError(f"edge class {c} misses or adds an edge")
        cycles = np.concatenate([[0], np.cumsum(np.round(gaps))])
        for k, t in zip(cycles, kept):
            row = np.zeros(len(edges) + 1 + kicks.size)
            row[c] = 1.0
            row[len(edges)] = k
            row[len(edges) + 1:] = t >= kicks + settle * period
            rows.append(row)
            times.append(t)
    matrix = np.array(rows)
    times = np.array(times)
    counts = np.bincount(matrix[:, len(edges) + 1:].sum(axis=1).astype(int), minlength=kicks.size + 1)
    if np.any(counts == 0):
        raise NoiseError("a settled window between kicks holds no edge: kicks too close")
    origin = times.min()
    scale = 1e12
    solution, *_ = np.linalg.lstsq(matrix, (times - origin) * scale, rcond=None)
    residual = float(np.sqrt(np.mean((matrix @ solution - (times - origin) * scale) ** 2)) / scale)
    fitted_period = solution[len(edges)] / scale
    offsets = solution[:len(edges)] / scale + origin
    delays = solution[len(edges) + 1:] / scale
    return delays, fitted_period, offsets, residual


def kick_phases(kicks, delays, period, offset):
    """Phase (cycles from the reference edge) of each kick on the settled timeline."""
    kicks = np.asarray(kicks, dtype=float)
    before = np.concatenate([[0.0], np.cumsum(delays)[:-1]])
    return np.mod((kicks - offset - before) / period, 1.0)


# decks

def probe_subcircuit(netlist_text, nodes=NODES):
    """The dco subcircuit as dco_probe, with its ring and stack nodes added as ports."""
    lines = netlist_text.splitlines()
    start = next((i for i, line in enumerate(lines) if re.match(r"(?i)^\s*\.subckt\s+dco\s", line)), None)
    if start is None:
        raise NoiseError("the netlist holds no dco subcircuit")
    end = next((i for i in range(start, len(lines)) if re.match(r"(?i)^\s*\.ends\b", lines[i])), None)
    if end is None:
        raise NoiseError("the dco subcircuit has no .ends")
    last = start
    while last + 1 < end and lines[last + 1].lstrip().startswith("+"):
        last += 1
    ports = " ".join([lines[start]] + [line.lstrip()[1:] for line in lines[start + 1:last + 1]]).split()[2:]
    body = lines[last + 1:end]
    words = {word.lower() for line in body if not line.lstrip().startswith("*") for word in line.split()}
    missing = [node for node in nodes if node not in words]
    if missing:
        raise NoiseError("dco nodes not found: " + ", ".join(missing))
    text = "\n".join([".subckt dco_probe " + " ".join(ports + list(nodes))] + body + [".ends dco_probe"])
    return text, body


def devices(body):
    """Transistors of a subcircuit body: name, drain, gate, source, bulk and the rest of the line."""
    joined = []
    for line in body:
        stripped = line.strip()
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            joined.append(stripped)
    found = []
    for line in joined:
        words = line.split()
        if words[0][0].lower() == "n" and len(words) >= 6:
            found.append({"name": words[0], "drain": words[1].lower(), "gate": words[2].lower(),
                          "source": words[3].lower(), "bulk": words[4].lower(), "rest": " ".join(words[5:])})
    return found


def noisy_devices(body):
    """Devices between ring or stack nodes and the rails, with a gate at a known voltage."""
    known = set(NODES) | set(STATIC_NODES)
    chosen = []
    for device in devices(body):
        ends = {device["drain"], device["source"]}
        if not ends & set(NODES) or not ends <= known or device["gate"] not in known:
            continue
        if device["bulk"] not in ("vdd", "vss"):
            continue
        chosen.append(device)
    return chosen


def source_class(name):
    return next(label for label, pattern in SOURCE_CLASSES if pattern.search(name))


def kick_counts(nodes=NODES):
    return {node: RING_KICKS if node in RING_NODES else STACK_KICKS for node in nodes}


def kick_rounds(count, rounds, advance=ADVANCE):
    """Rounds in which a node with `count` kicks takes them, spread evenly over the phases
    that the rounds reach."""
    phases = np.mod(np.arange(rounds) * advance, 1.0)
    chosen = []
    for target in np.arange(count) / count:
        distance = np.abs(np.mod(phases - target + 0.5, 1.0) - 0.5)
        distance[chosen] = np.inf
        chosen.append(int(np.argmin(distance)))
    return sorted(chosen)


def kick_schedule(period, start, nodes=NODES, counts=None, spacing=KICK_SPACING, advance=ADVANCE):
    """(node, time) of every kick, the nodes taking turns in rounds.

    Each node's next round lands `advance` of a cycle later in phase, so seven rounds place
    a ring node's kicks a seventh of a cycle apart. A kick train that crept slowly through
    the cycle would injection-lock the ring, since the kicks' own shifts would then cancel
    the creep, and every kick would land at one phase. A node with fewer kicks skips the
    rounds that leave its phases least spread, and its slots stay empty.
    """
    counts = counts or kick_counts(nodes)
    if (spacing * len(nodes)) % 1:
        raise NoiseError("the spacing times the number of nodes must be a whole number of cycles")
    rounds = max(counts[node] for node in nodes)
    if any(not 0 < counts[node] <= rounds for node in nodes):
        raise NoiseError("every node needs at least one kick")
    taken = {node: set(kick_rounds(counts[node], rounds, advance)) for node in nodes}
    step = (spacing + advance / len(nodes)) * period
    return [(node, start + (r * len(nodes) + i) * step) for r in range(rounds)
            for i, node in enumerate(nodes) if r in taken[node]]


def kick_source(node, times, charge, width=KICK_WIDTH):
    points = ["0 0"]
    for t in sorted(times):
        points += [f"{t - width / 2:.7e} 0", f"{t:.7e} {2.0 * charge / width:.6e}", f"{t + width / 2:.7e} 0"]
    return f"ikick_{node} 0 {node} pwl({' '.join(points)})"


def kick_deck(code, corner, folder, period, schedule, charge, output):
    """The DCO at the code with its loads, kicked as the schedule says, and its stop time."""
    header, netlist = spice.header_path(folder), spice.netlist_path(folder)
    netlist_text = Path(netlist).read_text(errors="replace")
    probe, _ = probe_subcircuit(netlist_text)
    driver = dco._driver_name(netlist_text)
    cells = dco.LOAD_CELL + ("" if driver == "driver" else dco.FALLBACK_DRIVER)
    codes = []
    for port, level in zip(dco.PORTS, dco.bits(code)):
        codes += [f"vcode_{port} {port}_in 0 {corner['vdd'] * level:g}",
                  f"xcode_{port} {port}_in {port} vdd 0 {driver}",
                  f"ccode_{port} {port} 0 {{1f*cfactor*wirescale}}"]
    kicks = [kick_source(node, [t for n, t in schedule if n == node], charge)
             for node in NODES if any(n == node for n, _ in schedule)]
    stop = schedule[-1][1] + (SETTLE + 0.7) * period
    text = KICK_DECK.read_text().format(
        header=header, netlist=netlist, cells=cells, probe=probe, codes="\n".join(codes),
        run_start=f"{dco.RUN_START:g}", run_stop=f"{dco.RUN_START + dco.RUN_EDGE:g}", driver=driver,
        ports=" ".join(dco.PORTS), nodes=" ".join(NODES), loads=dco.GATE_LOADS, kicks="\n".join(kicks),
        stop=stop, step=min(period / STEPS_PER_PERIOD, dco.MAX_STEP), output=output,
        vectors=" ".join(f"v({node})" for node in NODES))
    return text, stop


def noise_deck(folder, chosen, voltages, vdd, output):
    """Every chosen device at every point, each terminal held by its own source."""
    header = spice.header_path(folder)
    lines = []
    for point, row in enumerate(voltages):
        level = dict(zip(NODES, row))
        level.update({name: vdd * share for name, share in STATIC_NODES.items()})
        for device in chosen:
            tag = f"{device['name']}_{point}".lower()
            terminals = {}
            for role in ("drain", "gate", "source"):
                node = device[role]
                if role != "drain" and node in ("vdd", "vss"):
                    terminals[role] = "rail_vdd" if node == "vdd" else "0"
                else:
                    terminals[role] = f"{role[0]}_{tag}"
                    lines.append(f"v{role[0]}_{tag} {role[0]}_{tag} 0 {level[node]:.6g}")
            bulk = "rail_vdd" if device["bulk"] == "vdd" else "0"
            lines.append(f"{tag} {terminals['drain']} {terminals['gate']} {terminals['source']} {bulk} "
                         f"{device['rest']}")
            lines.append(f"f_{tag} 0 sum vd_{tag} 1")
    return NOISE_DECK.read_text().format(header=header, vdd=vdd, devices="\n".join(lines),
                                         low=NOISE_LOW, high=NOISE_HIGH, output=output)


def read_ascii_raw(path):
    """Vectors of an ngspice ASCII raw file with real values."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as err:
        raise NoiseError(f"cannot read {path}: {err}") from err
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.lower().startswith("no. variables:")).split(":")[1])
        points = int(next(line for line in lines if line.lower().startswith("no. points:")).split(":")[1])
        start = next(i for i, line in enumerate(lines) if line.lower().startswith("variables:"))
        values_at = next(i for i, line in enumerate(lines) if line.lower().startswith("values:"))
    except (StopIteration, ValueError, IndexError) as err:
        raise NoiseError(f"{path}: not an ASCII raw file") from err
    names = [lines[start + 1 + i].split()[1] for i in range(count)]
    numbers = " ".join(lines[values_at + 1:]).split()
    if len(numbers) != points * (count + 1):
        raise NoiseError(f"{path}: {len(numbers)} numbers for {points} points of {count} vectors")
    table = np.array([float(x) for x in numbers]).reshape(points, count + 1)[:, 1:]
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: non-finite values")
    vectors = {}
    for i, name in enumerate(names):
        vectors.setdefault(name.lower(), table[:, i])
    return vectors


# runs

def edge_classes(data, vdd):
    return [measure.crossings(data["time"], data[f"v({node})"], vdd / 2, edge)
            for node in RING_NODES for edge in ("rise", "fall")]


def background(edges, period, start=None):
    """Each edge's departure from a strictly periodic ring, by least squares over every class.

    edges holds one array of crossing times per class, from a run without kicks; with a start,
    only edges from then on are taken, where the ring has left its start-up behind. Returns, per class, the
    times and their departures (s) from offset + cycle x period, the period fitted over all
    classes.
    """
    if not period > 0:
        raise NoiseError("period must be positive")
    rows, times, sizes = [], [], []
    for c, times_of_class in enumerate(edges):
        times_of_class = np.sort(np.asarray(times_of_class, dtype=float))
        if not np.all(np.isfinite(times_of_class)):
            raise NoiseError(f"edge class {c} of the run without kicks holds a non-finite time")
        if start is not None:
            times_of_class = times_of_class[times_of_class >= start]
        if times_of_class.size < 2:
            raise NoiseError(f"edge class {c} of the run without kicks has too few edges")
        gaps = np.diff(times_of_class) / period
        if np.any(np.abs(gaps - 1) > 0.2):
            raise NoiseError(f"edge class {c} of the run without kicks misses or adds an edge")
        for k, t in enumerate(times_of_class):
            row = np.zeros(len(edges) + 1)
            row[c], row[len(edges)] = 1.0, k
            rows.append(row)
            times.append(t)
        sizes.append(times_of_class)
    matrix, times = np.array(rows), np.array(times)
    origin, scale = times.min(), 1e12
    solution, *_ = np.linalg.lstsq(matrix, (times - origin) * scale, rcond=None)
    departures = ((times - origin) * scale - matrix @ solution) / scale
    result, first = [], 0
    for times_of_class in sizes:
        result.append((times_of_class, departures[first:first + times_of_class.size]))
        first += times_of_class.size
    return result


def less_background(edges, departures, period):
    """Edges less the departure of the nearest edge of the same class in the run without kicks.

    An edge with no edge of the run without kicks within a quarter period, such as the extra
    crossing pair that a kick can add on a slow edge, is kept as it is, for the kick fit to leave
    out or refuse. Edges more than a quarter period before the first edge of the run without
    kicks are dropped.
    """
    if len(edges) != len(departures):
        raise NoiseError("the runs with and without kicks have different edge classes")
    corrected = []
    for times_of_class, (plain, departure) in zip(edges, departures):
        times_of_class = np.asarray(times_of_class, dtype=float)
        times_of_class = times_of_class[times_of_class >= plain[0] - period / 4]
        nearest = np.clip(np.searchsorted(plain, times_of_class), 1, plain.size - 1)
        nearest = np.where(np.abs(plain[nearest - 1] - times_of_class) < np.abs(plain[nearest] - times_of_class),
                           nearest - 1, nearest)
        matched = np.abs(plain[nearest] - times_of_class) < period / 4
        corrected.append(np.where(matched, times_of_class - departure[nearest], times_of_class))
    return corrected


def before_end(edges, end, period, guard=END_GUARD):
    """Each class's edges less those within `guard` periods of the end of the record, where the
    last time steps of a transient can leave an edge a picosecond off."""
    if not period > 0:
        raise NoiseError("period must be positive")
    return [np.asarray(times, dtype=float)[np.asarray(times, dtype=float) <= end - guard * period] for times in edges]


def analyse_kicks(path, schedule, period, vdd, departures=None):
    """Kick delays of one run; with departures (from background) the edges are first taken less
    the ring's own departures from a strict period in the run without kicks, which the kicks'
    least-squares fit would otherwise read as kick delays and misfit."""
    data = measure.load_wrdata(path)
    kicks = np.array([t for _, t in schedule])
    if data["time"][-1] < kicks[-1] + SETTLE * period:
        raise NoiseError(f"{path}: the record ends before the last kick has settled")
    edges = before_end(edge_classes(data, vdd), data["time"][-1], period)
    if departures is not None:
        edges = less_background(edges, departures, period)
    delays, fitted, offsets, residual = kick_shifts(edges, kicks, period)
    phases = kick_phases(kicks, delays, fitted, offsets[0])
    return data, delays, fitted, phases, offsets[0], residual


def cycle_voltages(data, vdd, before, points):
    """Node voltages at points evenly spread over the last whole cycle before a time, and swings."""
    rises = measure.crossings(data["time"], data["v(a1)"], vdd / 2, "rise")
    rises = rises[rises < before]
    if rises.size < 2:
        raise NoiseError("no whole cycle before the first kick")
    start, stop = rises[-2], rises[-1]
    instants = start + (stop - start) * np.arange(points) / points
    inside = (data["time"] >= start) & (data["time"] <= stop)
    voltages = np.stack([np.interp(instants, data["time"], data[f"v({node})"]) for node in NODES], axis=1)
    swings = {node: float(np.ptp(data[f"v({node})"][inside])) for node in NODES}
    return voltages, swings


def node_capacitances(data, schedule, delays, period, offset, charge, width=KICK_WIDTH):
    """Kick charge over the voltage step it leaves at its node, the median over the node's kicks.

    The step is taken at the end of the kick against the waveform of the two cycles before
    the first kick, read at the same phase of the settled timeline.
    """
    kicks = np.array([t for _, t in schedule])
    before = np.concatenate([[0.0], np.cumsum(delays)[:-1]])
    time = data["time"]
    inside = (time >= kicks[0] - width - 2 * period) & (time < kicks[0] - width)
    if np.count_nonzero(inside) < 20:
        raise NoiseError("too few samples in the cycle before the first kick")
    template_phase = np.mod((time[inside] - offset) / period, 1.0)
    order = np.argsort(template_phase)
    found = {}
    for node in NODES:
        template = data[f"v({node})"][inside][order]
        values = []
        for (kicked, t), shift in zip(schedule, before):
            if kicked != node:
                continue
            end = t + width / 2
            expected = np.interp(np.mod((end - offset - shift) / period, 1.0), template_phase[order], template,
                                 period=1.0)
            values.append(float(np.interp(end, time, data[f"v({node})"])) - expected)
        if not values:
            raise NoiseError(f"no kick on {node}")
        step = float(np.median(values))
        if not step > 0:
            raise NoiseError(f"a positive kick on {node} did not raise it")
        found[node] = charge / step
    return found


def device_noise(raw, chosen, points):
    """Thermal density S (A^2/Hz) and flicker K (A^2, S = K/f) of each device at each point."""
    vectors = read_ascii_raw(raw)
    frequency = vectors.get("frequency")
    if frequency is None or frequency.size < 2:
        raise NoiseError(f"{raw}: no frequency vector")
    low, high = int(np.argmin(frequency)), int(np.argmax(frequency))
    thermal = np.zeros((len(chosen), points))
    flicker = np.zeros((len(chosen), points))
    for i, device in enumerate(chosen):
        for point in range(points):
            tag = f"{device['name']}_{point}".lower()
            total = vectors.get(f"onoise_{tag}")
            pink = vectors.get(f"onoise_{tag}_1overf")
            if total is None or pink is None:
                raise NoiseError(f"{raw}: no noise of {tag}")
            flicker_k = pink ** 2 * frequency
            if flicker_k[low] > 0 and abs(flicker_k[high] / flicker_k[low] - 1) > FLICKER_SLOPE_TOLERANCE:
                raise NoiseError(f"{raw}: the flicker noise of {tag} does not fall as 1/f")
            flicker[i, point] = flicker_k[low]
            thermal[i, point] = max(total[high] ** 2 - pink[high] ** 2, 0.0)
    return thermal, flicker


@contextlib.contextmanager
def corner_headers(corner):
    """Point medal.spice's header at the corner, which it reads from the environment."""
    if spice.under_signoff():
        if spice.corner()["name"] != corner["name"]:
            raise NoiseError(f"signoff runs corner {spice.corner()['name']}, not {corner['name']}")
        yield
        return
    saved = os.environ.get("MEDAL_CORNER")
    os.environ["MEDAL_CORNER"] = corner["name"]
    try:
        yield
    finally:
        if saved is None:
            del os.environ["MEDAL_CORNER"]
        else:
            os.environ["MEDAL_CORNER"] = saved


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def dco_noise(code, corner, folder):
    """Phase noise and FM coefficients of the DCO at one code and corner (see the module text).

    corner is a corner name or a dict as medal.spice gives it.
    """
    if isinstance(corner, str):
        corner = spice.corner_by_name(corner)
    with corner_headers(corner):
        return estimate(dco.check_code(code), corner, Path(folder))


def node_harmonics(node, samples):
    """Harmonics of a node's ISF fit: as many as its kicks fit, up to HARMONICS on a ring node
    and STACK_HARMONICS on a stack node, whose kicks cluster in phase and whose devices carry
    a few per cent of the noise."""
    cap = HARMONICS if node in RING_NODES else STACK_HARMONICS
    return max(1, min(cap, (samples - 1) // 2))


def weighted_sources(sensitivity, chosen, thermal, flicker):
    """White and flicker phase noise at 1 Hz of each device through the ISF that it sees
    (its source node's less its drain node's), and their sums per source class."""
    grid = np.arange(POINTS) / POINTS
    at_grid = {node: isf_value(sensitivity[node], grid) for node in NODES}
    classes, contributions = {}, []
    for i, device in enumerate(chosen):
        seen = at_grid.get(device["source"], 0.0) - at_grid.get(device["drain"], 0.0)
        own_white = float(white_phase_noise(1.0, np.mean(seen ** 2 * thermal[i])))
        own_flicker = float(flicker_phase_noise(1.0, np.mean(seen * np.sqrt(flicker[i]))))
        label = source_class(device["name"])
        entry = classes.setdefault(label, {"white_l_1hz": 0.0, "flicker_l_1hz": 0.0, "devices": 0})
        entry["white_l_1hz"] += own_white
        entry["flicker_l_1hz"] += own_flicker
        entry["devices"] += 1
        contributions.append({"name": device["name"], "class": label, "drain": device["drain"],
                              "source": device["source"], "white_l_1hz": own_white,
                              "flicker_l_1hz": own_flicker})
    return classes, contributions


def subset_schedules(period, start, subsets=None):
    """Kick schedules of the subsets, each the whole schedule moved on by a further
    1 / (RING_KICKS x subsets) of a cycle, so that together they place a ring node's kicks
    RING_KICKS x subsets evenly spread phases apart."""
    subsets = KICK_SUBSETS if subsets is None else subsets
    if subsets < 1:
        raise NoiseError("at least one kick subset")
    return [kick_schedule(period, start + j * period / (RING_KICKS * subsets)) for j in range(subsets)]


def estimate(code, corner, folder, subsets=None, workers=WORKERS):
    started = cpu_seconds()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corner["vdd"]

    # period at the code
    period = dco.simulate([code], folder / "period", "dco_period", corner, counted=PERIOD_CYCLES)[0]["period"]

    # the ring with its kick sources at zero charge, whose departures from a strict period are
    # taken out of every kicked run; the kick subsets side by side, then the first kicks of
    # the first subset again at half charge
    start = dco.RUN_START + START_CYCLES * period
    schedules = subset_schedules(period, start, subsets)
    schedule = schedules[0]
    deck, _ = kick_deck(code, corner, folder, period, schedules[-1], 0.0, "plain.txt")
    spice.run(deck, folder, "plain")
    plain = measure.load_wrdata(folder / "plain.txt")
    departures = background(before_end(edge_classes(plain, vdd), plain["time"][-1], period), period,
                            schedule[0][1] - KICK_WIDTH / 2 - BASELINE_CYCLES * period)

    def kicked(index):
        # a folder for each run that goes side by side with another
        own = folder if index == 0 else folder / f"subset_{index}"
        deck, _ = kick_deck(code, corner, own, period, schedules[index], KICK_CHARGE, "kicks.txt")
        spice.run(deck, own, "kicks")
        return analyse_kicks(own / "kicks.txt", schedules[index], period, vdd, departures)

    with ThreadPoolExecutor(max(1, workers)) as pool:
        runs = list(pool.map(kicked, range(len(schedules))))
    data, delays, fitted, phases, offset, residual = runs[0]
    deck, _ = kick_deck(code, corner, folder, period, schedule[:LINEARITY_KICKS], KICK_CHARGE / 2, "half.txt")
    spice.run(deck, folder, "half")
    _, half_delays, _, half_phases, *_ = analyse_kicks(folder / "half.txt", schedule[:LINEARITY_KICKS], period, vdd,
                                                       departures)

    # bias points and swings from the cycle before the first kick
    voltages, swings = cycle_voltages(data, vdd, schedule[0][1] - KICK_WIDTH, POINTS)
    capacitances = node_capacitances(data, schedule, delays, fitted, offset, KICK_CHARGE)
    for _, run_delays, _, _, _, run_residual in runs:
        if run_residual > SETTLED_SHARE * float(np.sqrt(np.mean(run_delays ** 2))):
            raise NoiseError(f"edges {run_residual * 1e12:.3g} ps off the fit: the ring did not settle between kicks")
    residual = max(run[5] for run in runs)

    # isf of each node in rad per coulomb
    nodes = np.array([node for each in schedules for node, _ in each])
    shifts = np.concatenate([-2 * np.pi * run[1] / run[2] / KICK_CHARGE for run in runs])
    phases = np.concatenate([run[3] for run in runs])
    first = np.arange(nodes.size) < len(schedule)
    sensitivity, first_sensitivity, isf = {}, {}, {}
    for node in NODES:
        mask = nodes == node
        coefficients = fit_isf(phases[mask], shifts[mask], node_harmonics(node, np.count_nonzero(mask)))
        sensitivity[node] = coefficients
        alone = mask & first
        first_sensitivity[node] = fit_isf(phases[alone], shifts[alone],
                                          node_harmonics(node, np.count_nonzero(alone)))
        q_max = capacitances[node] * swings[node]
        isf[node] = {"phases": phases[mask].tolist(), "gamma": (shifts[mask] * q_max).tolist(),
                     "coefficients": (coefficients * q_max).tolist(),
                     "gamma_rms": isf_rms(coefficients) * q_max, "gamma_dc": float(coefficients[0] * q_max),
                     "c_node_f": capacitances[node], "swing_v": swings[node], "q_max_c": q_max}

    # the half run lands its later kicks a little off the phases of the full run, by half the
    # shifts before them, so each full shift is moved along its node's fit to the half phase
    linearity = halving_ratio(half_delays, half_phases, delays[:LINEARITY_KICKS], phases[:LINEARITY_KICKS],
                              [sensitivity[node] for node in nodes[:LINEARITY_KICKS]],
                              -KICK_CHARGE * fitted / (2 * np.pi))
    if abs(linearity - 1) > LINEARITY_TOLERANCE:
        raise NoiseError(f"half-charge kicks shift the phase {linearity:.3f} times half as much as full ones")

    # device noise at the bias points
    netlist_text = Path(spice.netlist_path(folder)).read_text(errors="replace")
    _, body = probe_subcircuit(netlist_text)
    chosen = noisy_devices(body)
    if not chosen:
        raise NoiseError("no noisy devices found in the dco")
    spice.run(noise_deck(folder, chosen, voltages, vdd, "noise.raw"), folder, "noise")
    thermal, flicker = device_noise(folder / "noise.raw", chosen, POINTS)

    # weight each device by the isf it sees over the cycle, with every subset's kicks and with
    # the first subset's alone, whose difference shows whether the kicks are enough
    classes, contributions = weighted_sources(sensitivity, chosen, thermal, flicker)
    first_classes, _ = weighted_sources(first_sensitivity, chosen, thermal, flicker)
    changes = []
    for key in ("white_l_1hz", "flicker_l_1hz"):
        every = sum(entry[key] for entry in classes.values())
        alone = sum(entry[key] for entry in first_classes.values())
        changes.append(abs(every - alone) / every * 100)

    # phase noise by source and coefficients
    frequency = 1.0 / fitted
    by_source, at_1mhz = {}, {}
    total = np.zeros_like(OFFSETS)
    for label, entry in sorted(classes.items()):
        for kind, key, power in (("thermal", "white_l_1hz", 2), ("flicker", "flicker_l_1hz", 3)):
            values = entry[key] / OFFSETS ** power
            by_source[f"{label} {kind}"] = decibels(values).tolist()
            at_1mhz[f"{label} {kind}"] = float(decibels(entry[key] / 1e6 ** power))
            total = total + values
    white = sum(entry["white_l_1hz"] for entry in classes.values())
    pink = sum(entry["flicker_l_1hz"] for entry in classes.values())
    at_1mhz["total"] = float(decibels(white / 1e12 + pink / 1e18))
    h0, h_minus1 = fm_coefficients(white, pink, frequency)
    jitter = integrated_jitter(OFFSETS, total, frequency)

    return {
        "corner": corner["name"], "code": list(code), "period_s": float(fitted), "frequency_hz": frequency,
        "isf": isf, "isf_rms": {n: isf[n]["gamma_rms"] for n in NODES},
        "isf_dc": {n: isf[n]["gamma_dc"] for n in NODES},
        "isf_linearity": linearity, "isf_fit_residual_ps": residual * 1e12,
        "sources": classes, "devices": contributions,
        "offsets_hz": OFFSETS.tolist(), "phase_noise_dbc": decibels(total).tolist(),
        "phase_noise_by_source": by_source, "phase_noise_1mhz_dbc": at_1mhz,
        "white_fm_h0": h0, "flicker_fm_h_minus1": h_minus1, "white_fm_s2_per_s": h0 / 2,
        "period_jitter_white_s": math.sqrt(h0 / 2 * fitted),
        "jitter_open_loop_ps": jitter * 1e12, "kicks_per_ring_node": RING_KICKS * len(schedules),
        "first_subset_change_pct": max(changes), "cpu_s": cpu_seconds() - started,
    }


def figures(result):
    """The printed figures of one estimate, as (name, value)."""
    found = [("frequency_ghz", result["frequency_hz"] / 1e9)]
    for node in NODES:
        found += [(f"isf_rms_{node}", result["isf_rms"][node]), (f"isf_dc_{node}", result["isf_dc"][node])]
    found += [("isf_linearity", result["isf_linearity"]), ("isf_fit_residual_ps", result["isf_fit_residual_ps"]),
              ("kicks_per_ring_node", result["kicks_per_ring_node"]),
              ("first_subset_change_pct", result["first_subset_change_pct"])]
    for name, value in sorted(result["phase_noise_1mhz_dbc"].items()):
        found.append((f"pn_1mhz_{name.replace(' ', '_')}_dbc", value))
    found += [("white_fm_s2_per_s", result["white_fm_s2_per_s"]),
              ("flicker_fm_h_minus1", result["flicker_fm_h_minus1"]),
              ("period_jitter_white_fs", result["period_jitter_white_s"] * 1e15),
              ("jitter_open_loop_ps", result["jitter_open_loop_ps"]), ("cpu_s", result["cpu_s"])]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="DCO phase noise estimate at one code and corner.")
    parser.add_argument("corner")
    parser.add_argument("code", nargs=3, type=int, metavar=("COARSE", "MEDIUM", "FINE"))
    parser.add_argument("--folder", help="run folder, build/noise/CORNER by default")
    args = parser.parse_args(argv)
    folder = Path(args.folder or ROOT / "build" / "noise" / args.corner)
    result = dco_noise(tuple(args.code), args.corner, folder)
    (folder / "dco_noise.json").write_text(json.dumps(result, indent=1) + "\n")
    for name, value in figures(result):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NoiseError, dco.DcoError, spice.SimError, measure.MeasureError) as err:
        print(f"noise: {err}", file=sys.stderr)
        sys.exit(1)
