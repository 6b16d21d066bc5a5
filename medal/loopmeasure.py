import numpy as np

from medal.measure import MeasureError

LEVELS = {"0": 0, "1": 1}


def load_eprint(path):
    """Event table of an ngspice `eprint` listing: (times, {node: states}).

    States are 0, 1 or -1 for an unknown or high-impedance value.
    """
    try:
        lines = open(path).read().splitlines()
    except OSError as err:
        raise MeasureError(f"cannot read {path}: {err}") from err
    try:
        start = next(i for i, line in enumerate(lines) if line.strip() == "Time or Step")
    except StopIteration:
        raise MeasureError(f"{path}: no eprint table") from None
    names = []
    index = start + 1
    while index < len(lines) and lines[index].strip():
        names.append(lines[index].strip().lower())
        index += 1
    if not names:
        raise MeasureError(f"{path}: no node names")
    times, rows = [], []
    for line in lines[index:]:
        fields = line.split()
        if not fields:
            continue
        if fields[0].startswith("*"):
            break
        if len(fields) != len(names) + 1:
            raise MeasureError(f"{path}: row with {len(fields) - 1} states for {len(names)} nodes")
        try:
            times.append(float(fields[0]))
        except ValueError:
            raise MeasureError(f"{path}: bad time {fields[0]!r}") from None
        rows.append([LEVELS.get(state[:1], -1) for state in fields[1:]])
    if not times:
        raise MeasureError(f"{path}: no events")
    times = np.array(times)
    if np.any(np.diff(times) < 0):
        raise MeasureError(f"{path}: event times go backwards")
    states = np.array(rows, dtype=int)
    return times, {name: states[:, i] for i, name in enumerate(names)}


def state_at(times, states, when):
    """State of one node just before each instant in `when` (the last event at or before it)."""
    times = np.asarray(times, dtype=float)
    when = np.asarray(when, dtype=float)
    if when.size and when.min() < times[0]:
        raise MeasureError("an instant before the first event")
    index = np.searchsorted(times, when, side="right") - 1
    return np.asarray(states)[index]


def bus_at(times, table, names, when):
    """Unsigned value of a bus (names MSB first) at each instant; fails on an unknown bit."""
    if not names:
        raise MeasureError("empty bus")
    value = np.zeros(np.asarray(when).shape, dtype=np.int64)
    for name in names:
        if name not in table:
            raise MeasureError(f"no node {name} in the event table")
        bit = state_at(times, table[name], when)
        if np.any(bit < 0):
            raise MeasureError(f"unknown state on {name}")
        value = value * 2 + bit
    return value


def signed(value, width):
    value = np.asarray(value, dtype=np.int64)
    if np.any(value < 0) or np.any(value >= 1 << width):
        raise MeasureError(f"value outside {width} bits")
    return np.where(value >= 1 << (width - 1), value - (1 << width), value)


def reversals(decisions, window):
    """Changes of a 0/1 decision inside each whole window of `window` cycles, from the start."""
    decisions = np.asarray(decisions)
    if window < 2:
        raise MeasureError("a window needs two or more cycles")
    if decisions.size < window:
        raise MeasureError(f"{decisions.size} decisions, fewer than one window of {window}")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasureError("decisions must be 0 or 1")
    counts = []
    for start in range(0, decisions.size - window + 1, window):
        part = decisions[start:start + window]
        counts.append(int(np.count_nonzero(part[1:] != part[:-1])))
    return counts


def static_phase_error(errors, held):
    """Absolute mean of fb minus ref over the last `held` cycles."""
    errors = np.asarray(errors, dtype=float)
    if held < 1 or held > errors.size:
        raise MeasureError(f"no locked cycles to average ({held} of {errors.size})")
    tail = errors[errors.size - held:]
    if not np.all(np.isfinite(tail)):
        raise MeasureError("a locked cycle without a comparison")
    return float(abs(np.mean(tail)))


def first_comparison(ref_times, fb_times, after):
    """fb minus ref at the first rising edge of fb after `after`, against the nearest ref edge."""
    ref_times = np.asarray(ref_times, dtype=float)
    fb_times = np.asarray(fb_times, dtype=float)
    later = fb_times[fb_times > after]
    if later.size == 0 or ref_times.size == 0:
        raise MeasureError("no fb edge after the release")
    fb = later[0]
    ref = ref_times[np.argmin(np.abs(ref_times - fb))]
    return float(fb - ref), float(ref)


def release_edge(ref_times, run_rises, latest):
    """Index of the rising edge of ref that started the ring, from the single rise of its run input.

    The ring's run input follows the edge that releases it by the release flop's delay, which
    must be shorter than `latest`; a run that rose more than once, never, or too long after
    every edge fails.
    """
    ref_times = np.asarray(ref_times, dtype=float)
    run_rises = np.asarray(run_rises, dtype=float)
    if run_rises.size != 1:
        raise MeasureError(f"the run input rose {run_rises.size} times, once expected")
    if ref_times.size == 0 or np.any(np.diff(ref_times) <= 0):
        raise MeasureError("reference edges must be given in rising order")
    index = int(np.searchsorted(ref_times, run_rises[0])) - 1
    if index < 0:
        raise MeasureError("the run input rose before the first reference edge")
    if run_rises[0] - ref_times[index] > latest:
        raise MeasureError("the run input rose too long after a reference edge")
    return index
