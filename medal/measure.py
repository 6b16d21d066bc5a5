import numpy as np


class MeasureError(ValueError):
    pass


def load_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as err:
        raise MeasureError(f"cannot read {path}: {err}") from err
    if not names or data.size == 0 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: header and columns disagree or no data")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite samples")
    return {name: data[:, i] for i, name in enumerate(names)}


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal 1-d arrays of two or more samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("non-finite samples")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linearly interpolated, for rising or falling edges."""
    t, v = _check(t, v)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(times, least=2):
    times = np.asarray(times, dtype=float)
    if times.size < least + 1:
        raise MeasureError(f"need at least {least + 1} edges, got {times.size}")
    return np.diff(times)


def frequency(t, v, level, skip=1):
    """Mean frequency over whole cycles after skipping the first `skip` rising edges."""
    edges = crossings(t, v, level, "rise")[skip:]
    p = periods(edges)
    return (p.size) / (edges[-1] - edges[0])


def duty(t, v, level, skip=1):
    """Mean high time over mean period, taken over whole cycles from a rising edge."""
    rises = crossings(t, v, level, "rise")[skip:]
    falls = crossings(t, v, level, "fall")
    if rises.size < 3:
        raise MeasureError("too few cycles for a duty cycle")
    highs = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasureError("not exactly one falling edge in a cycle")
        highs.append(inside[0] - start)
    return float(np.mean(highs) / np.mean(np.diff(rises)))


def phase_errors(ref_times, fb_times, period):
    """fb minus ref for each ref edge, taking the fb edge nearest to it within half a period."""
    ref_times = np.asarray(ref_times, dtype=float)
    fb_times = np.asarray(fb_times, dtype=float)
    if ref_times.size == 0 or fb_times.size == 0:
        raise MeasureError("no edges to compare")
    if not period > 0:
        raise MeasureError("period must be positive")
    errors = []
    for ref in ref_times:
        nearest = fb_times[np.argmin(np.abs(fb_times - ref))]
        delta = nearest - ref
        errors.append(delta if abs(delta) < period / 2 else np.nan)
    return np.array(errors)


def held_cycles(errors, locked, window):
    """Cycles counted back from the end with lock asserted and |error| within the window."""
    errors = np.asarray(errors, dtype=float)
    locked = np.asarray(locked, dtype=bool)
    if errors.shape != locked.shape or errors.size == 0:
        raise MeasureError("errors and lock flags must be equal and not empty")
    count = 0
    for error, flag in zip(errors[::-1], locked[::-1]):
        if not flag or not np.isfinite(error) or abs(error) > window:
            break
        count += 1
    return count


def mean_power(t, current, vdd, start, stop):
    """Mean of vdd times the current drawn from the supply over [start, stop]."""
    t, current = _check(t, current)
    if not start < stop or start < t[0] or stop > t[-1]:
        raise MeasureError("window outside the record")
    grid = (t >= start) & (t <= stop)
    if np.count_nonzero(grid) < 2:
        raise MeasureError("too few samples in the window")
    tw = np.concatenate(([start], t[grid], [stop]))
    iw = np.interp(tw, t, current)
    return float(vdd * np.trapezoid(iw, tw) / (stop - start))
