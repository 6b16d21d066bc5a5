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


def divider_timing(dco_rises, fb_rises, run_rise):
    """Restart delay, first count and latency of the divider from one record.

    The restart is the first DCO edge after the run input rose. The first count is the number
    of DCO edges from the restart up to the one that fb follows, and the latency is fb minus
    that edge, averaged over every fb edge after the restart.
    """
    dco_rises = np.asarray(dco_rises, dtype=float)
    fb_rises = np.asarray(fb_rises, dtype=float)
    dco = dco_rises[dco_rises > run_rise]
    fb = fb_rises[fb_rises > run_rise]
    if dco.size < 2 or fb.size == 0:
        raise MeasureError("no DCO or fb edge after the run input rose")
    if np.any(np.diff(dco) <= 0) or np.any(np.diff(fb) <= 0):
        raise MeasureError("edges must be given in rising order")
    latencies = []
    for edge in fb:
        before = dco[dco < edge]
        if before.size == 0:
            raise MeasureError("an fb edge before the first DCO edge")
        latencies.append(edge - before[-1])
    return {"restart": float(dco[0] - run_rise),
            "first_count": int(np.count_nonzero(dco < fb[0])),
            "latency": float(np.mean(latencies))}


def edges_per_period(dco_rises, fb_rises):
    """DCO rising edges inside each fb period (between two rising edges of fb)."""
    dco_rises = np.asarray(dco_rises, dtype=float)
    fb_rises = np.asarray(fb_rises, dtype=float)
    if fb_rises.size < 2:
        raise MeasureError("fewer than two fb edges")
    if np.any(np.diff(fb_rises) <= 0):
        raise MeasureError("fb edges must be given in rising order")
    if dco_rises.size == 0 or dco_rises[0] > fb_rises[0] or dco_rises[-1] < fb_rises[-1]:
        raise MeasureError("the DCO record does not span the fb periods")
    return np.array([np.count_nonzero((dco_rises > a) & (dco_rises < b))
                     for a, b in zip(fb_rises[:-1], fb_rises[1:])])


def mean_period(rises, start, stop):
    """Mean period of the rising edges that lie within [start, stop]."""
    rises = np.asarray(rises, dtype=float)
    inside = rises[(rises >= start) & (rises <= stop)]
    if inside.size < 3:
        raise MeasureError(f"{inside.size} edges in the window, three or more needed")
    return float((inside[-1] - inside[0]) / (inside.size - 1))


def edge_shape(t, level, crossing, before, after):
    """Samples of one edge as (time from its mid-swing crossing, level), from `before` ahead of
    the crossing to `after` past it, with the levels at both ends interpolated."""
    t = np.asarray(t, dtype=float)
    level = np.asarray(level, dtype=float)
    if t.shape != level.shape or t.size < 2 or np.any(np.diff(t) <= 0):
        raise MeasureError("the record must have rising times, one level each")
    start, stop = crossing - before, crossing + after
    if not (before > 0 and after > 0) or start < t[0] or stop > t[-1]:
        raise MeasureError("the edge window does not lie inside the record")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    return times - crossing, np.interp(times, t, level)


def switch_point(deltas, decisions):
    """fb minus ref where the arbiter turns from fb first (1) to ref first (0), from a sweep.

    The decisions, sorted by delta, must be all ones and then all zeros; the result is the
    midpoint of the two deltas around the turn.
    """
    deltas = np.asarray(deltas, dtype=float)
    decisions = np.asarray(decisions)
    if deltas.shape != decisions.shape or deltas.size < 2:
        raise MeasureError("deltas and decisions must be equal and two or more")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasureError("decisions must be 0 or 1")
    order = np.argsort(deltas, kind="stable")
    deltas, decisions = deltas[order], decisions[order]
    if np.any(np.diff(deltas) == 0):
        raise MeasureError("a delta was tested twice")
    turns = np.nonzero(np.diff(decisions) != 0)[0]
    if turns.size != 1 or decisions[0] != 1:
        raise MeasureError("the decisions do not turn once from fb first to ref first: "
                           + " ".join(f"{d:g}:{int(v)}" for d, v in zip(deltas, decisions)))
    i = turns[0]
    return float((deltas[i] + deltas[i + 1]) / 2), float(deltas[i + 1] - deltas[i])


def worst_seed(offsets):
    """(seed, offset) of the largest offset magnitude; the lowest seed wins a tie."""
    if not offsets:
        raise MeasureError("no offsets")
    for seed, value in offsets.items():
        if not np.isfinite(value):
            raise MeasureError(f"offset of seed {seed} is not finite")
    seed = min(offsets, key=lambda s: (-abs(offsets[s]), s))
    return seed, float(offsets[seed])


def _step_inputs(phase_errors_ps, integral, least):
    errors = np.asarray(phase_errors_ps, dtype=float)
    integral = np.asarray(integral, dtype=float)
    if errors.ndim != 1 or errors.shape != integral.shape:
        raise MeasureError("phase errors and integral must be equal 1-d records")
    if errors.size < least:
        raise MeasureError(f"{errors.size} cycles, at least {least} needed")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(integral))):
        raise MeasureError("a cycle without a comparison or integral")
    return errors, integral


def phase_step_features(phase_errors_ps, integral):
    """Response to a phase step that starts at cycle 0.

    half_recovery_cycles: cycles until the error has fallen to half the step, interpolated
    between cycles. integral_peak: the integral's largest move from cycle 0, with its sign
    (positive where the integral rises).
    """
    errors, integral = _step_inputs(phase_errors_ps, integral, 3)
    step = errors[0]
    if step == 0:
        raise MeasureError("no phase step at cycle 0")
    toward = np.sign(step) * errors
    half = abs(step) / 2
    below = np.nonzero(toward <= half)[0]
    if below.size == 0:
        raise MeasureError("the error never fell to half the step")
    k = below[0]
    fraction = (toward[k - 1] - half) / (toward[k - 1] - toward[k])
    moved = integral - integral[0]
    return {"half_recovery_cycles": float(k - 1 + fraction),
            "integral_peak": float(moved[np.argmax(np.abs(moved))])}


def freq_step_features(phase_errors_ps, integral, settled=4):
    """Response to a frequency step that starts at cycle 0.

    phase_peak_ps: the largest move of the phase error from cycle 0, with its sign.
    integral_change: the integral's mean over the last `settled` cycles less its value at cycle 0.
    """
    errors, integral = _step_inputs(phase_errors_ps, integral, settled + 1)
    moved = errors - errors[0]
    return {"phase_peak_ps": float(moved[np.argmax(np.abs(moved))]),
            "integral_change": float(np.mean(integral[-settled:]) - integral[0])}


def step_error_pct(model_features, transistor_features):
    """Worst relative difference of the model's features from the transistors', in %."""
    if not transistor_features:
        raise MeasureError("no transistor features")
    if set(model_features) != set(transistor_features):
        raise MeasureError("the model and the transistors give different features: "
                           f"{sorted(model_features)} and {sorted(transistor_features)}")
    worst = 0.0
    for name, reference in transistor_features.items():
        value = model_features[name]
        if not (np.isfinite(value) and np.isfinite(reference)):
            raise MeasureError(f"feature {name} is not finite")
        if reference == 0:
            raise MeasureError(f"transistor feature {name} is zero, no relative difference")
        worst = max(worst, abs(value - reference) / abs(reference) * 100)
    return float(worst)


def correction_sign(period_change, start_error):
    """1 when the DCO period moved against the start error, 0 when it did not move or moved with it.

    fb behind ref (a positive error) must shorten the period, fb ahead must lengthen it.
    """
    if not (np.isfinite(period_change) and np.isfinite(start_error)):
        raise MeasureError("period change and start error must be finite")
    if start_error == 0:
        raise MeasureError("no start error to correct")
    return int(period_change != 0 and np.sign(period_change) == -np.sign(start_error))


def swing_capacitance(t, current, start, window, swing):
    """Charge that a source delivered over [start, start + window], over the voltage swing it made.

    `current` is the source's branch current as ngspice gives it, negative while it delivers
    charge, so a load that draws no charge fails.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.shape != current.shape or not (np.all(np.isfinite(t)) and np.all(np.isfinite(current))):
        raise MeasureError("time and current must be equal finite records")
    inside = (t >= start) & (t <= start + window)
    if np.count_nonzero(inside) < 5:
        raise MeasureError("fewer than five samples in the swing")
    charge = -np.trapezoid(current[inside], t[inside])
    if not charge > 0 or not swing > 0:
        raise MeasureError(f"no charge delivered ({charge:.3e} C) or no swing")
    return float(charge / swing)


def trajectory_error_pct(model_errors_ps, transistor_errors_ps, start_tolerance_ps=0.01):
    """rms difference of the model's phase error from the transistors' over the cycles after the
    common start, as a share of the largest transistor phase error, in %.

    Both records start at the logged comparison, so their first entries must agree within
    start_tolerance_ps; that entry is left out of the rms.
    """
    model = np.asarray(model_errors_ps, dtype=float)
    transistors = np.asarray(transistor_errors_ps, dtype=float)
    if model.ndim != 1 or model.shape != transistors.shape:
        raise MeasureError("model and transistor records must be equal 1-d records")
    if model.size < 3:
        raise MeasureError(f"{model.size} cycles, at least 3 needed")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise MeasureError("a cycle without a comparison")
    if abs(model[0] - transistors[0]) > start_tolerance_ps:
        raise MeasureError(f"the model starts at {model[0]:.3f} ps, the transistors at {transistors[0]:.3f} ps")
    scale = float(np.max(np.abs(transistors)))
    if scale == 0:
        raise MeasureError("no phase error in the transistor run to compare against")
    return float(100 * np.sqrt(np.mean((model[1:] - transistors[1:]) ** 2)) / scale)
