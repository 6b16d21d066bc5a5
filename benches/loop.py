#!/usr/bin/env python3
import argparse
import csv
import hashlib
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from medal import loopmeasure, measure, spice  # noqa: E402

DECKS = ROOT / "benches" / "decks"
BUILD_LOGIC = ROOT / "cosim" / "build.sh"
BUILT_LOGIC = ROOT / "build" / "cosim"
LOGIC_SOURCES = ("rtl/medal_cosim.sv", "rtl/medal_ctrl.sv", "cosim/build.sh")
BLOCKS = ("release", "dco", "divider", "pfd", "arbiter", "duty", "buffer", "driver")

TREF = 4e-9
RATIO = 16
TARGET = RATIO / TREF
CYCLES = 128
WINDOW = 32
POWER_CYCLES = 16
HELD_WINDOW = 15e-12
START_TARGET = 50e-12
FIRST_EDGE = 1e-9
SOURCE_EDGE = 20e-12

# edges of ref in the preset run: rst_n is low on edge 0, so the reset synchroniser
# starts cleared whatever the simulator's initial state, and the controller stays in
# reset through edge 2. it takes the preset code on edge 3 and the restart on edge 4,
# loads the code on 5 and requests the run on 6. dco_run rises and div_clear falls on
# the falling edge after 6, 1 ns before the release flop starts the ring on edge 7, and
# edge 8 is the first comparison. nothing needs the 4 ns period before edge 7, so the
# preamble runs at 0.5 ns and edge 7 follows edge 6 by 2 ns.
PREAMBLE_PERIOD = 0.5e-9
RELEASE_GAP = 2e-9
RESET_RELEASE = FIRST_EDGE + PREAMBLE_PERIOD / 2
PRESET_EDGE = 3
RUN_EDGE = 6
RELEASE_EDGE = 7
FIRST_COMPARISON = 8
RELEASE_LATEST = 300e-12

# the release run goes on two cycles past the first comparison with the codes held, as the
# uncorrected course of the DCO that the short runs are compared with
BASELINE_CYCLES = 2

# acquisition from reset, at a steady 4 ns
RESET_CYCLES = 2

# the logic's outputs after an edge of the reference source, as the loop run shows them
# (bench inverter about 9 ps, adc_bridge 1 ps, d_cosim 30 ps), with 20 ps ramps
LOGIC_DELAY = 40e-12
LOGIC_EDGE = 20e-12

# Largest transient step that runs clean with the current blocks, then the fallbacks
# tried by the release run; the loop takes the step on which the release run passed.
# At tt a 5 ps step fails with a time-step failure 0.4 ns after the first comparison,
# and 2.5 ps runs clean. ff_cold has the fastest edges and starts lower. There the release
# run stopped 4.99 ns in at 1.6 ps and the frequency-step run at 1.5 ps, while the settling,
# phase-step and frequency-step runs went through at 2.0813 ps.
# Each step keeps the logic's bridge chain (1 ps in, 30 ps through d_cosim) off its grid,
# see STAND_IN_STEP.
STEPS = {"tt": (2.5e-12, 1.6e-12, 1.2304e-12), "ss_hot": (2.5e-12, 1.6e-12, 1.2304e-12),
         "ff_cold": (2.0813e-12, 1.5e-12, 1.2304e-12)}
TIMESTEP_FAILURE = re.compile(r"(?i)timestep too small")

# register map of the controller
ADDR_CONTROL = 0x0
ADDR_PRESET = 0xA
RESTART = 1 << 15
PRESET_ENABLE = 1 << 13
DUTY_50 = 5 << 8

# logic outputs that the release run holds: ratio 16 and the duty code of the register's reset
DUTY_COARSE = 8
DUTY_FINE = 16

# The stand-ins' digital delays are whole picoseconds, and between events the step runs at
# its maximum, so an event chain of n ps that starts at a time point ends on the step grid
# whenever n is a multiple of the step. Rounding then puts a time point a few attoseconds
# before a bridge ramp, whose breakpoint is dropped, and the step collapses to a few ulps
# for good (at 1.3 ps: clear crossing, 1 + 1 + 10 + 1 ps to the pfd reset ramp, ten steps).
# No multiple of this step up to 200 lies within 4.8 fs of a whole picosecond.
STAND_IN_STEP = 1.2304e-12

# behavioural stand-in of the dco, in ps (defaults of its subcircuit)
STAND_IN_DCO = {"tslow": 410.6, "coarse": 16.9, "medium": 1.5625, "fine": 0.0625}

# blocks outside the loop that a run may leave out: the duty generator and the buffer
# with their drivers, which load outp only
OUTSIDE = ("buffer", "duty")

# where the transistor DCO runs without them, their two clock selects stay on outp as the
# DCO bench loads it, static inputs tied and on the bench supply, so that vip carries none
# of their own current
OUTSIDE_LOAD = """xload_select outp vdd_bench 0 0 load_select vdd_bench 0 duty_select
xload_select_ref outp vdd_bench 0 0 load_select_ref vdd_bench 0 duty_select
cw_load_select load_select 0 {0.15f*cfactor*wirescale}
cw_load_select_ref load_select_ref 0 {0.15f*cfactor*wirescale}"""


class BenchError(RuntimeError):
    pass


def bus(name, width):
    return [f"{name}{i}" for i in range(width - 1, -1, -1)]


# deck assembly

def subcircuits(text):
    """Every `.subckt NAME ... .ends` block of a netlist by name, with its text."""
    found = {}
    current, body = None, []
    for line in text.splitlines():
        word = line.split()
        if word and word[0].lower() == ".subckt":
            current, body = word[1].lower(), [line]
        elif current:
            body.append(line)
            if word and word[0].lower() == ".ends":
                found[current] = "\n".join(body)
                current = None
    return found


def stand_in_text(names, fit=None):
    """The stand-ins of `names`, each with the parameters given for it in `fit` (name: {key: value})."""
    fit = fit or {}
    unknown = set(fit) - set(names)
    if unknown:
        raise BenchError("parameters for blocks that are not stand-ins: " + ", ".join(sorted(unknown)))
    stand_ins = subcircuits((DECKS / "loop_behavioural.sp").read_text())
    texts = []
    for name in names:
        if name not in stand_ins:
            raise BenchError(f"no stand-in for {name}")
        texts.append(with_parameters(stand_ins[name], fit.get(name, {})))
    return "\n\n".join(texts)


def with_parameters(text, values):
    """A subcircuit with new values for parameters of its header; a name it lacks fails."""
    lines = text.splitlines()
    end = 1
    while end < len(lines) and lines[end].lstrip().startswith("+"):
        end += 1
    header = "\n".join(lines[:end])
    for key, value in values.items():
        header, count = re.subn(rf"(?<=\s){re.escape(key)}=\S+", f"{key}={value:.6g}", header)
        if count != 1:
            raise BenchError(f"parameter {key} is not in the header of the stand-in")
    return "\n".join([header] + lines[end:])


def frozen_netlist(folder):
    """One copy of the netlist for every deck of a run, so a block edited during a long run
    cannot reach only its later decks."""
    path = Path(folder) / "loop_netlist.spice"
    if not path.exists():
        shutil.copyfile(spice.netlist_path(folder), path)
    return path


def netlist_without(netlist, names, folder):
    """The netlist less the blocks replaced by stand-ins (their private cells stay)."""
    text = Path(netlist).read_text(errors="replace")
    if not names:
        return Path(netlist)
    kept = []
    skipping = False
    for line in text.splitlines():
        word = line.split()
        if word and word[0].lower() == ".subckt" and word[1].lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and word and word[0].lower() == ".ends":
            skipping = False
    path = Path(folder) / "blocks.spice"
    path.write_text("* generated by benches/loop.py: the netlist less its stand-in blocks\n"
                    + "\n".join(kept) + "\n")
    return path


def choose_stand_ins(netlist, requested):
    present = subcircuits(Path(netlist).read_text(errors="replace"))
    missing = [b for b in BLOCKS if b not in present]
    if missing and spice.under_signoff():
        raise BenchError("blocks missing from the netlist: " + ", ".join(missing))
    return sorted(set(missing) | set(requested))


def preset_edges(count, shift=0.0, period=TREF):
    """Rising edges of ref for a preset run.

    Edges from the first comparison on move by `shift` and follow each other by `period`.
    """
    if count <= FIRST_COMPARISON:
        raise BenchError(f"{count} edges end before the first comparison")
    edges = np.empty(count)
    edges[:RUN_EDGE + 1] = FIRST_EDGE + PREAMBLE_PERIOD * np.arange(RUN_EDGE + 1)
    edges[RELEASE_EDGE] = edges[RUN_EDGE] + RELEASE_GAP
    first = edges[RELEASE_EDGE] + TREF + shift
    edges[FIRST_COMPARISON:] = first + period * np.arange(count - FIRST_COMPARISON)
    return edges


def steady_edges(count):
    return FIRST_EDGE + TREF * np.arange(count)


def falling_edges(edges):
    """Falling edge of ref in the middle of each cycle (the last cycle taken as 4 ns)."""
    periods = np.append(np.diff(edges), TREF)
    return edges + periods / 2


def reference_source(edges, vdd):
    # the bench inverter turns the source's falling edge into the rising edge of ref
    half = SOURCE_EDGE / 2
    points = [(0.0, vdd)]
    for start, middle in zip(edges, falling_edges(edges)):
        points += [(start - half, vdd), (start + half, 0.0), (middle - half, 0.0), (middle + half, vdd)]
    body = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    wrapped = re.sub(r"((?:\S+ \S+ ){6})", r"\1\n+ ", body)
    return f"vreference ref_source 0 pwl(\n+ {wrapped})"


def grid_windows(edges, stop, grid):
    """Windows [start, end] in s around each edge of the reference source, merged where they meet:
    grid["rise"] before and after a rising edge, grid["fall"] around a falling one, and
    grid["clear"] after a falling edge before the first comparison, where the logic's clears
    change and the detector's reset settles slowly. The first window opens at the start."""
    spacing = grid["spacing"]
    if not spacing > 0:
        raise BenchError(f"grid spacing of {spacing!r} s")
    falls = falling_edges(edges)
    windows = [(0.0, edges[0])]
    windows += [(e - grid["rise"][0], e + grid["rise"][1]) for e in edges]
    windows += [(m - grid["fall"][0], m + (grid["clear"] if i < FIRST_COMPARISON else grid["fall"][1]))
                for i, m in enumerate(falls)]
    merged = []
    for start, end in sorted(windows):
        start, end = max(start, spacing), min(end, stop - spacing)
        if end <= start:
            continue
        if merged and start <= merged[-1][1] + spacing:
            merged[-1][1] = max(merged[-1][1], end)
        else:
            merged.append([start, end])
    return merged


def grid_source(edges, stop, grid):
    """A source on a node of its own with a corner every grid["spacing"] s in each window, and
    at most grid["fine"] s apart from grid["count"][0] before to grid["count"][1] after each
    rising edge from the first comparison on, where the divider counts the DCO edge that its fb
    follows."""
    # After a corner ngspice restarts at a tenth of the shorter of its last step and the next
    # corner's distance, and doubles the step, so no step between corners exceeds 8/15 of them.
    spacing, fine = grid["spacing"], grid["fine"]
    if not 0 < fine <= spacing:
        raise BenchError(f"grid spacings of {spacing!r} and {fine!r} s")
    counts = [(e - grid["count"][0], e + grid["count"][1]) for e in edges[FIRST_COMPARISON:]]
    times = []
    for start, end in grid_windows(edges, stop, grid):
        lattice = start + spacing * np.arange(int((end - start) / spacing) + 1)
        keep = np.ones(lattice.size, bool)
        for a, b in counts:
            if b < start or a > end:
                continue
            first = max(int(np.floor((a - start) / spacing)), 0)
            last = min(int(np.ceil((b - start) / spacing)), lattice.size - 1)
            keep[first + 1:last] = False
            intervals = int(np.ceil((lattice[last] - lattice[first]) / fine))
            times += list(np.linspace(lattice[first], lattice[last], intervals + 1)[1:-1])
        times += list(lattice[keep])
    body = " ".join(f"{t:.7e} 0" for t in sorted(times))
    wrapped = re.sub(r"((?:\S+ \S+ ){6})", r"\1\n+ ", body)
    return f"vgrid grid 0 pwl(0 0\n+ {wrapped})"


def register_file(path, edges, writes, reset_release):
    """d_source table for rst_n, we, addr and wdata; each write is sampled at its edge.

    The table changes only between edges, 3/8 of a cycle before and 1/8 after, so no
    input event of the logic lands on a clock edge.
    """
    width = 1 + 1 + 4 + 16
    rows = [(0.0, 0, 0, 0, 0), (reset_release, 1, 0, 0, 0)]
    for edge, addr, data in writes:
        before = edges[edge] - edges[edge - 1] if edge > 0 else TREF
        after = edges[edge + 1] - edges[edge]
        rows.append((edges[edge] - before * 3 / 8, 1, 1, addr, data))
        rows.append((edges[edge] + after / 8, 1, 0, 0, 0))
    lines = ["* generated by benches/loop.py: rst_n we addr[3:0] wdata[15:0]"]
    for when, reset_n, we, addr, data in rows:
        levels = [reset_n, we] + [(addr >> i) & 1 for i in range(3, -1, -1)] \
            + [(data >> i) & 1 for i in range(15, -1, -1)]
        assert len(levels) == width
        lines.append(f"{when:.6e} " + " ".join(f"{b}s" for b in levels))
    Path(path).write_text("\n".join(lines) + "\n")


def preset_writes(code):
    preset = (code[0] << 11) | (code[1] << 6) | code[2]
    return [(PRESET_EDGE, ADDR_PRESET, preset),
            (PRESET_EDGE + 1, ADDR_CONTROL, RESTART | PRESET_ENABLE | DUTY_50 | RATIO)]


def logic_history(code, edges):
    """Levels of the logic's outputs up to the first comparison of a preset run, {node: [(time, level)]}.

    The outputs sit at zero until the logic's first edge, take their reset levels on edge 0
    (the clears on the falling edge after it), the preset code and tracking levels on the
    edge after the restart, and the run and clear levels on their falling edges. The DCO's
    first cycles depend on how its band switches got to the code, so the release run
    replays this whole history, not only the final levels.
    """
    falls = falling_edges(edges)
    reset_at = edges[0] + LOGIC_DELAY
    load_at = edges[PRESET_EDGE + 2] + LOGIC_DELAY
    reset = {"coarse": 8, "medium": 16, "fine": 32}
    levels = {}
    for name, width, value in (("coarse", 4, code[0]), ("medium", 5, code[1]), ("fine", 6, code[2])):
        for bit, node in zip(range(width - 1, -1, -1), bus(name, width)):
            levels[node] = [(reset_at, (reset[name] >> bit) & 1), (load_at, (value >> bit) & 1)]
    for name, width, value in (("ratio", 5, RATIO), ("duty_coarse", 4, DUTY_COARSE),
                               ("duty_fine", 5, DUTY_FINE)):
        for bit, node in zip(range(width - 1, -1, -1), bus(name, width)):
            levels[node] = [(reset_at, (value >> bit) & 1)]
    levels["pfd_replica"] = [(reset_at, 1), (load_at, 0)]
    levels["duty_cal"] = []
    levels["count_en"] = []
    levels["dco_run"] = [(falls[RUN_EDGE] + LOGIC_DELAY, 1)]
    levels["div_clear"] = [(falls[0] + LOGIC_DELAY, 1), (falls[RUN_EDGE] + LOGIC_DELAY, 0)]
    levels["pfd_clear"] = [(falls[0] + LOGIC_DELAY, 1), (falls[RELEASE_EDGE] + LOGIC_DELAY, 0)]
    return levels


def logic_sources(code, edges, vdd):
    """Sources on the driver inputs that replay the logic's outputs in a preset run."""
    lines = []
    for node, changes in logic_history(code, edges).items():
        points, level = [(0.0, 0.0)], 0
        for when, new in changes:
            if new != level:
                points += [(when, level * vdd), (when + LOGIC_EDGE, new * vdd)]
                level = new
        if len(points) == 1:
            lines.append(f"vl_{node} l_{node} 0 0")
        else:
            body = " ".join(f"{t:.6e} {v:g}" for t, v in points)
            lines.append(f"vl_{node} l_{node} 0 pwl({body})")
    return "\n".join(lines)


def replay_deviation(events, code, edges, until):
    """Largest gap in s between the logic's output changes in a run and the replayed history.

    Every change of the code bits, dco_run, div_clear, pfd_clear and pfd_replica before
    `until` must have its replayed counterpart, and the reverse; a change that is missing on
    either side fails.
    """
    times, table = events
    history = logic_history(code, edges)
    nodes = [n for name, width in (("coarse", 4), ("medium", 5), ("fine", 6)) for n in bus(name, width)]
    nodes += ["dco_run", "div_clear", "pfd_clear", "pfd_replica"]
    worst = 0.0
    for node in nodes:
        states = table.get("d_" + node)
        if states is None:
            raise BenchError(f"no event record of d_{node}")
        changed = np.nonzero(np.diff(states) != 0)[0] + 1
        seen = [(times[i], states[i]) for i in changed if times[i] < until]
        if states[0] != 0 and times[0] < until:
            seen.insert(0, (times[0], states[0]))
        wanted, level = [], 0
        for when, new in history[node]:
            if new != level:
                wanted.append((when, new))
                level = new
        wanted = [w for w in wanted if w[0] < until]
        if [s for _, s in seen] != [s for _, s in wanted]:
            raise BenchError(f"d_{node} changed as {[(f'{a * 1e9:.3f} ns', s) for a, s in seen]}, "
                             f"replayed as {[(f'{a * 1e9:.3f} ns', s) for a, s in wanted]}")
        for (a, _), (b, _) in zip(seen, wanted):
            worst = max(worst, abs(a - b))
    return worst


EVENT_NODES = (["d_lock", "d_lol", "d_dco_run", "d_pfd_replica", "d_pfd_clear", "d_div_clear", "d_clk",
                "d_lead"]
               + ["d_" + n for n in bus("coarse", 4) + bus("medium", 5) + bus("fine", 6)
                  + bus("integral", 18)])


def built_logic(built=None, root=None):
    """The shared object that cosim/build.sh made under build/cosim, or None unless the hashes
    it recorded beside it name every logic source and match each file now."""
    built, root = Path(built or BUILT_LOGIC), Path(root or ROOT)
    product = built / "medal_cosim.so"
    try:
        lines = (built / "medal_cosim.sha256").read_text().splitlines()
        if not product.is_file():
            return None
        recorded = {}
        for line in lines:
            digest, name = line.split(maxsplit=1)
            recorded[name.lstrip("*")] = digest
        if not set(LOGIC_SOURCES) <= set(recorded):
            return None
        for name, digest in recorded.items():
            if hashlib.sha256((root / name).read_bytes()).hexdigest() != digest:
                return None
    except (OSError, ValueError):
        return None
    return product


def build_logic(folder):
    """The logic in the run folder, so no run reads another's build: a copy of the product
    of `make build` while its sources are unchanged, else compiled from source."""
    output = Path(folder) / "cosim"
    built = built_logic()
    if built is not None:
        output.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(built, output / "medal_cosim.so")
        print(f"# logic copied from {built}", flush=True)
        return output / "medal_cosim.so"
    result = subprocess.run([str(BUILD_LOGIC), str(output)], capture_output=True, text=True)
    product = output / "medal_cosim.so"
    if result.returncode != 0 or not product.exists():
        raise BenchError("logic build failed: " + (result.stderr or result.stdout).strip()[-400:])
    return product


def simulator_options(method, grid=None):
    # Trap rings on stiff nodes such as ref_in (about 0.1 ps) at the long steps between the
    # grid's windows, and at 39.4 ps the release run at tt stopped 5.07 ns in on it; the grid's
    # xmu 0.45 damps it.
    damping = f" xmu={grid['xmu']:g}" if grid and grid.get("xmu") else ""
    # klu takes half the cpu of the default sparse solver on the whole loop, at the same time points
    return f".options method={method}{damping} rshunt=1e12 klu"


def deck(folder, name, stop, step, edges, stand_ins, corner, writes=None, reset_release=None,
         sources=None, method="trap", fit=None, left_out=(), grid=None):
    """A loop deck: with `writes` the logic runs through d_cosim, with `sources` it is replaced by them.

    `fit` gives parameters of the stand-ins, and `left_out` may name the blocks outside the loop.
    With `grid` (see grid_windows) the step is held short near the edges of the reference source
    and may reach `step` between them.
    """
    folder = Path(folder)
    if set(left_out) - set(OUTSIDE):
        raise BenchError("only the duty generator and buffer can be left out")
    header = spice.header_path(folder)
    blocks = netlist_without(frozen_netlist(folder), stand_ins, folder)
    lines = [
        f"medal closed loop, {name} (generated by benches/loop.py)",
        f".include {header}",
        f".include {blocks}",
        stand_in_text(stand_ins, fit),
        reference_source(edges, corner["vdd"]),
        f".include {DECKS / 'loop_closed.sp'}",
    ]
    if grid:
        lines.append(grid_source(edges, stop, grid))
    if not left_out:
        lines.append(f".include {DECKS / 'loop_duty.sp'}")
    elif "dco" not in stand_ins:
        lines.append(OUTSIDE_LOAD)
    if sources is None:
        registers = folder / f"{name}_registers.txt"
        register_file(registers, edges, writes, reset_release)
        logic = folder / "cosim" / "medal_cosim.so"
        lines += [f'.model medal_logic d_cosim simulation="{logic}" delay=30p',
                  f'.model register_writes d_source input_file="{registers}"',
                  f".include {DECKS / 'loop_logic.sp'}"]
        events = [f"eprint {' '.join(EVENT_NODES)} > {name}_events.txt"]
    else:
        lines.append(sources)
        events = []
    lines += [
        simulator_options(method, grid),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save ref fb lead run outp vip#branch",
        # the whole loop has no operating point (the ring and the latches are bistable
        # with the clocks idle), so the run starts from zero and settles during the preamble
        f"tran {step:.5g} {stop:.6e} 0 {step:.5g} uic",
        f"wrdata {name}_analog.txt v(ref) v(fb) v(lead) v(run) v(outp) i(vip)",
        *events,
        "echo medal_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def outside_deck(folder, corner, analog, start, stop, step, name="outside"):
    """The duty generator and buffer alone, clocked by the DCO output of a loop run.

    outp is replayed between start and stop as ramps through the recorded mid-swing crossings,
    each as long as the record's mean 20 to 80 % transition over 0.6; a replay of every sample
    would put a breakpoint on each and cut the step to a fraction of a picosecond. The replay
    begins at zero time, and the duty and logic inputs sit at the levels that the preset runs hold.
    """
    vdd = corner["vdd"]
    t, level = analog["time"], analog["v(outp)"]
    edges = []
    for kind, low, high in (("rise", 0.0, vdd), ("fall", vdd, 0.0)):
        middle = measure.crossings(t, level, vdd / 2, kind)
        early = measure.crossings(t, level, vdd * (0.2 if kind == "rise" else 0.8), kind)
        late = measure.crossings(t, level, vdd * (0.8 if kind == "rise" else 0.2), kind)
        after = np.searchsorted(late, early)
        spans = late[after[after < late.size]] - early[after < late.size]
        spans = spans[(spans > 0) & (spans < 100e-12)]
        if spans.size == 0:
            raise BenchError(f"no {kind} transition of outp to replay")
        ramp = float(np.mean(spans)) / 0.6
        edges += [(c, low, high, ramp) for c in middle if start + ramp < c < stop - ramp]
    edges.sort()
    if len(edges) < 4:
        raise BenchError("too short a record of outp to replay")
    first = edges[0][1]
    points = [(0.0, first)]
    for when, low, high, ramp in edges:
        points += [(when - start - ramp / 2, low), (when - start + ramp / 2, high)]
    body = " ".join(f"{a:.6e} {b:g}" for a, b in points)
    wrapped = re.sub(r"((?:\S+ \S+ ){6})", r"\1\n+ ", body)
    sources = []
    for stage, width, value in (("duty_coarse", 4, DUTY_COARSE), ("duty_fine", 5, DUTY_FINE)):
        for bit, node in zip(range(width - 1, -1, -1), bus(stage, width)):
            sources.append(f"vl_{node} l_{node} 0 {((value >> bit) & 1) * vdd:g}")
    sources += ["vl_duty_cal l_duty_cal 0 0", "vl_count_en l_count_en 0 0"]
    lines = [
        f"medal duty generator and buffer on a replayed DCO output, {name} (generated by benches/loop.py)",
        f".include {spice.header_path(folder)}",
        f".include {frozen_netlist(folder)}",
        "vip vdd_ip 0 {vdd}",
        "vlogic vdd_logic 0 {vdd}",
        f"voutp outp 0 pwl(\n+ {wrapped})",
        *sources,
        f".include {DECKS / 'loop_duty.sp'}",
        ".options method=trap rshunt=1e12 klu",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save outp vip#branch",
        f"tran {step:.5g} {stop - start:.6e} 0 {step:.5g} uic",
        f"wrdata {name}_analog.txt v(outp) i(vip)",
        "echo medal_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_deck(folder, name, **kwargs):
    text = deck(folder, name, **kwargs)
    log = spice.run(text, folder, name)
    analog = measure.load_wrdata(Path(folder) / f"{name}_analog.txt")
    events = None
    if kwargs.get("sources") is None:
        events = loopmeasure.load_eprint(Path(folder) / f"{name}_events.txt")
    return log, analog, events


# lock code

def stand_in_lock_code():
    w = STAND_IN_DCO
    need = w["tslow"] - TREF / RATIO * 1e12
    best = None
    for coarse in range(16):
        for medium in range(32):
            rest = need - coarse * w["coarse"] - medium * w["medium"]
            fine = round(rest / w["fine"])
            if 8 <= fine <= 55:
                error = abs(rest - fine * w["fine"])
                key = (abs(fine - 32), error)
                if best is None or key < best[0]:
                    best = (key, (coarse, medium, fine))
    return best[1], TARGET


def lock_code(stand_ins, corner, folder, given=None):
    if given:
        return given, float("nan")
    if "dco" in stand_ins:
        return stand_in_lock_code()
    from medal import dco
    code, frequency, _ = dco.search_code(TARGET, corner, Path(folder) / "dco_search")
    return code, frequency


# analysis

def edges_of(analog, vdd):
    t = analog["time"]
    return (measure.crossings(t, analog["v(ref)"], vdd / 2, "rise"),
            measure.crossings(t, analog["v(fb)"], vdd / 2, "rise"),
            measure.crossings(t, analog["v(run)"], vdd / 2, "rise"))


def dco_edges(analog, vdd):
    return measure.crossings(analog["time"], analog["v(outp)"], vdd / 2, "rise")


def start_of(analog, vdd, source_edges):
    """fb minus ref at the first comparison after the release, and the first comparison's time.

    The ring must start on the rising edge of ref numbered RELEASE_EDGE and run from
    then on; any other edge means that the release flop or the logic's timing slipped.
    """
    ref, fb, run = edges_of(analog, vdd)
    if ref.size != source_edges.size:
        raise BenchError(f"{ref.size} rising edges of ref for {source_edges.size} in the source")
    release_edge = loopmeasure.release_edge(ref, run, RELEASE_LATEST)
    if release_edge != RELEASE_EDGE:
        raise BenchError(f"the ring started after edge {release_edge} of ref, not {RELEASE_EDGE}")
    error, compared = loopmeasure.first_comparison(ref, fb, run[0])
    if abs(compared - ref[FIRST_COMPARISON]) > TREF / 4:
        raise BenchError("the first fb edge after the release is not at the first comparison")
    return error, compared


def cycle_table(analog, events, vdd, first):
    """One row per reference edge from the first comparison on."""
    ref, fb, _ = edges_of(analog, vdd)
    ref = ref[ref >= first - TREF / 4]
    times, table = events
    errors = measure.phase_errors(ref, fb, TREF)
    before = ref - TREF / 8
    middle = ref + TREF / 2 + TREF / 8
    keep = middle < analog["time"][-1]
    ref, errors, before, middle = ref[keep], errors[keep], before[keep], middle[keep]
    lead = np.interp(middle, analog["time"], analog["v(lead)"]) > vdd / 2
    return {
        "ref": ref,
        "error": errors,
        "lead": lead.astype(int),
        "lock": loopmeasure.state_at(times, table["d_lock"], before),
        "coarse": loopmeasure.bus_at(times, table, ["d_" + n for n in bus("coarse", 4)], before),
        "medium": loopmeasure.bus_at(times, table, ["d_" + n for n in bus("medium", 5)], before),
        "fine": loopmeasure.bus_at(times, table, ["d_" + n for n in bus("fine", 6)], before),
        "integral": loopmeasure.signed(
            loopmeasure.bus_at(times, table, ["d_" + n for n in bus("integral", 18)], before), 18),
    }


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["# generated by benches/loop.py"])
        out.writerow(["cycle", "ref_ns", "phase_error_ps", "lead", "lock", "coarse", "medium",
                      "fine", "integral_fine_steps"])
        for i in range(rows["ref"].size):
            out.writerow([i, f"{rows['ref'][i] * 1e9:.6f}", f"{rows['error'][i] * 1e12:.3f}",
                          rows["lead"][i], rows["lock"][i], rows["coarse"][i], rows["medium"][i],
                          rows["fine"][i], f"{rows['integral'][i] / 256:.5f}"])


def figures_of(rows, analog, vdd, cycles):
    n = min(cycles, rows["ref"].size)
    errors = rows["error"][:n]
    locked = rows["lock"][:n] == 1
    found = {"cycles_run": n}
    found["held_cycles"] = measure.held_cycles(errors, locked, HELD_WINDOW)
    if found["held_cycles"] > 0:
        found["static_phase_error_ps"] = loopmeasure.static_phase_error(errors, found["held_cycles"]) * 1e12
    ref = rows["ref"][:n]
    if ref.size > POWER_CYCLES:
        current = -analog["i(vip)"]
        found["power_mw"] = measure.mean_power(analog["time"], current, vdd,
                                               ref[-POWER_CYCLES - 1], ref[-1]) * 1e3
    if n >= WINDOW:
        for i, count in enumerate(loopmeasure.reversals(rows["lead"][:n], WINDOW)):
            found[f"reversals_window{i + 1}"] = count
    lock_at = np.nonzero(locked)[0]
    if lock_at.size:
        found["first_lock_cycle"] = int(lock_at[0])
    return found


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def missing(found, needed):
    """Names in `needed` that `found` lacks, reported on stderr."""
    absent = [n for n in needed if n not in found]
    if absent:
        print("# missing figures: " + ", ".join(absent), file=sys.stderr)
    return absent


def report(found):
    for key, value in found.items():
        print(f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}", flush=True)


# runs

def timestep_failure(err, log):
    """True when a failed run stopped on a time-step failure, which ngspice reports with exit 0 or 1."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError:
        text = ""
    return bool(TIMESTEP_FAILURE.search(str(err)) or TIMESTEP_FAILURE.search(text))


def release_edges():
    edges = preset_edges(FIRST_COMPARISON + BASELINE_CYCLES + 2)
    return edges, edges[FIRST_COMPARISON + BASELINE_CYCLES] + TREF / 4


def release_run(folder, corner, stand_ins, code, steps, fit=None, left_out=(), grid=None):
    """Release offset from the blocks alone: fb minus ref at the first comparison, no shift.

    The logic's outputs are replayed by sources through the preamble and then held, so the
    run also gives the DCO's course without correction for BASELINE_CYCLES cycles. Returns
    (offset, step, name), trying the steps in turn on a time-step failure.
    """
    edges, stop = release_edges()
    sources = logic_sources(code, edges, corner["vdd"])
    # a record of an earlier run at a smaller step would be read as this run's
    for old in Path(folder).glob("release_*ps_analog.txt"):
        old.unlink()
    for step in steps:
        name = f"release_{step * 1e12:g}ps"
        try:
            run_deck(folder, name, stop=stop, step=step, edges=edges, stand_ins=stand_ins, corner=corner,
                     sources=sources, fit=fit, left_out=left_out, grid=grid_for(grid, step))
        except spice.SimError as err:
            if step != steps[-1] and timestep_failure(err, Path(folder) / f"{name}.log"):
                print(f"# release run failed at a {step * 1e12:g} ps step: {err}", flush=True)
                continue
            raise
        return release_offset(folder, name, corner), step, name
    raise BenchError("no step left for the release run")


def release_offset(folder, name, corner):
    edges, stop = release_edges()
    analog = measure.load_wrdata(Path(folder) / f"{name}_analog.txt")
    return start_of(analog, corner["vdd"], edges[edges < stop])[0]


def grid_for(grid, step):
    """The grid for a run at `step`, none for a step that the grid would not lengthen."""
    return grid if grid and step > grid["spacing"] else None


def closed_run(folder, corner, stand_ins, code, step, cycles, shift, name="loop", period=TREF, fit=None,
               left_out=(), fallbacks=(), tail=2, grid=None):
    """Preset run with the logic through d_cosim; edges from the first comparison on move by `shift`.

    The preamble and the release edge stay as in the release run, so the ring starts at the
    same instant and the first comparison sees fb minus ref at the release offset less the
    shift. From there ref runs at `period` for cycles + tail comparisons. A time-step failure
    moves on to the smaller steps in `fallbacks`.
    """
    total = FIRST_COMPARISON + cycles + tail - 1
    edges = preset_edges(total + 1, shift, period)
    steps = [step] + [s for s in fallbacks if s < step]
    for step in steps:
        try:
            run_deck(folder, name, stop=edges[total] + TREF * 0.75, step=step, edges=edges, stand_ins=stand_ins,
                     corner=corner, writes=preset_writes(code), reset_release=RESET_RELEASE, fit=fit,
                     left_out=left_out, grid=grid_for(grid, step))
            break
        except spice.SimError as err:
            if step == steps[-1] or not timestep_failure(err, Path(folder) / f"{name}.log"):
                raise
            print(f"# {name} run failed at a {step * 1e12:g} ps step: {err}", flush=True)
    return closed_figures(folder, name, corner, code, cycles, shift, period, tail)


def closed_figures(folder, name, corner, code, cycles, shift, period=TREF, tail=2):
    """Figures of a finished preset run from its files: (found, rows, analog, events, edges)."""
    vdd = corner["vdd"]
    edges = preset_edges(FIRST_COMPARISON + cycles + tail, shift, period)
    analog = measure.load_wrdata(Path(folder) / f"{name}_analog.txt")
    events = loopmeasure.load_eprint(Path(folder) / f"{name}_events.txt")
    start_error, first = start_of(analog, vdd, edges)
    rows = cycle_table(analog, events, vdd, first)
    write_csv(Path(folder) / f"{name}_cycles.csv", rows)
    found = {"start_error_ps": start_error * 1e12,
             "replay_deviation_ps": replay_deviation(events, code, edges, edges[FIRST_COMPARISON]) * 1e12}
    found.update(figures_of(rows, analog, vdd, cycles))
    return found, rows, analog, events, edges


def announce_code(code, frequency):
    print(f"lock_code = {code[0] * 2048 + code[1] * 64 + code[2]}")
    print(f"lock_code_coarse = {code[0]}")
    print(f"lock_code_medium = {code[1]}")
    print(f"lock_code_fine = {code[2]}")
    print(f"lock_code_frequency_ghz = {frequency / 1e9:.6f}", flush=True)


def preset_run(folder, corner, stand_ins, steps, cycles, given=None, closed=True):
    code, frequency = lock_code(stand_ins, corner, folder, given)
    announce_code(code, frequency)
    before = child_cpu()
    offset, step, _ = release_run(folder, corner, stand_ins, code, steps)
    print(f"release_offset_ps = {offset * 1e12:.2f}")
    print(f"step_ps = {step * 1e12:g}")
    print(f"cpu_release_run_s = {child_cpu() - before:.1f}", flush=True)
    if not closed:
        return None
    shift = offset - START_TARGET
    print(f"reference_shift_ps = {shift * 1e12:.2f}", flush=True)
    before = child_cpu()
    found, _, _, _, _ = closed_run(folder, corner, stand_ins, code, step, cycles, shift)
    print(f"cpu_loop_run_s = {child_cpu() - before:.1f}", flush=True)
    return found


def acquisition_run(folder, corner, stand_ins, step, cycles, method):
    vdd = corner["vdd"]
    edges = steady_edges(cycles + RESET_CYCLES + 4)
    _, analog, events = run_deck(folder, "acquire", stop=edges[-1] + TREF / 2, step=step,
                                 edges=edges, writes=[], reset_release=edges[RESET_CYCLES - 1] + TREF / 4,
                                 stand_ins=stand_ins, corner=corner, method=method)
    ref, _, _ = edges_of(analog, vdd)
    rows = cycle_table(analog, events, vdd, ref[0])
    write_csv(Path(folder) / "acquire_cycles.csv", rows)
    locked = np.nonzero(rows["lock"] == 1)[0]
    found = {}
    if locked.size:
        found["lock_cycle"] = int(locked[0]) - RESET_CYCLES
        found["lock_time_us"] = (rows["ref"][locked[0]] - edges[RESET_CYCLES]) * 1e6
        tail = rows["lock"][locked[0]:]
        found["lock_dropped_cycles"] = int(np.count_nonzero(tail == 0))
        found["held_cycles"] = measure.held_cycles(rows["error"], rows["lock"] == 1, HELD_WINDOW)
        if found["held_cycles"]:
            found["static_phase_error_ps"] = loopmeasure.static_phase_error(
                rows["error"], found["held_cycles"]) * 1e12
    return found


def main():
    parser = argparse.ArgumentParser(description="closed loop around the logic through d_cosim")
    parser.add_argument("--stand-in", default="",
                        help="blocks replaced by behavioural stand-ins, comma separated, or all")
    parser.add_argument("--acquire", action="store_true", help="full acquisition from reset")
    parser.add_argument("--cycles", type=int, default=None)
    parser.add_argument("--step", type=float, default=None,
                        help="largest time step in s (default: the corner's, with smaller fallbacks)")
    parser.add_argument("--method", default="trap", choices=("trap", "gear"),
                        help="integration of the acquisition run")
    parser.add_argument("--code", default="", help="coarse,medium,fine to preset instead of the search")
    parser.add_argument("--release-only", action="store_true",
                        help="stop after the lock code and the release run")
    args = parser.parse_args()

    started = time.process_time()
    corner = spice.corner()
    folder = spice.workdir(ROOT / "build" / "loop" / corner["name"])
    requested = BLOCKS if args.stand_in == "all" else [b for b in args.stand_in.split(",") if b]
    unknown = set(requested) - set(BLOCKS)
    if unknown:
        raise BenchError("no stand-in for " + ", ".join(sorted(unknown)))
    stale = Path(folder) / "loop_netlist.spice"
    if stale.exists():
        stale.unlink()
    stand_ins = choose_stand_ins(frozen_netlist(folder), requested)
    print("# stand-ins: " + (", ".join(stand_ins) if stand_ins else "none"), flush=True)

    behavioural = any(b in stand_ins for b in ("dco", "divider", "pfd", "arbiter"))
    if args.step:
        steps = (args.step,)
    elif behavioural:
        steps = (STAND_IN_STEP,)
    else:
        steps = STEPS.get(corner["name"], STEPS["ff_cold"])
    try:
        if args.acquire:
            build_logic(folder)
            found = acquisition_run(folder, corner, stand_ins, steps[0], args.cycles or 700, args.method)
            needed = ["lock_cycle", "held_cycles", "static_phase_error_ps"]
        else:
            given = tuple(int(v) for v in args.code.split(",")) if args.code else None
            if not args.release_only:
                build_logic(folder)
            found = preset_run(folder, corner, stand_ins, steps, args.cycles or CYCLES, given,
                               not args.release_only)
            needed = [] if args.release_only else ["start_error_ps", "held_cycles", "static_phase_error_ps",
                                                   "power_mw"]
    except (spice.SimError, measure.MeasureError, BenchError) as err:
        print(f"# loop failed: {err}", file=sys.stderr)
        return 1
    found = found or {}
    report(found)
    print(f"cpu_s = {time.process_time() - started + child_cpu():.1f}")
    return 1 if missing(found, needed) else 0


if __name__ == "__main__":
    sys.exit(main())
