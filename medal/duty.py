import math

import numpy as np

from medal import measure
from medal.measure import MeasureError

COUNT_BITS = 14
COUNT_MASK = (1 << COUNT_BITS) - 1
CODE_BITS = 9
MEASURED_CYCLES = 3


def code_bits(code):
    """Levels of coarse3 to coarse0 and fine4 to fine0 for a code coarse * 32 + fine."""
    if not 0 <= code < 1 << CODE_BITS:
        raise ValueError(f"duty code {code} outside 0 to 511")
    return [(code >> (CODE_BITS - 1 - k)) & 1 for k in range(CODE_BITS)]


def low_times(t, v, level, first, last):
    """Low time of every whole low phase of v between two times."""
    falls = measure.crossings(t, v, level, "fall")
    rises = measure.crossings(t, v, level, "rise")
    lows = []
    for fall in falls[(falls >= first) & (falls < last)]:
        later = rises[rises > fall]
        if later.size and later[0] <= last:
            lows.append(later[0] - fall)
    if not lows:
        raise MeasureError("no whole low phase in the window")
    return np.array(lows)


def pulses(t, v, level, first, last):
    """(rise, fall) of every whole high pulse of v that rises between two times."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    found = []
    for rise in rises[(rises >= first) & (rises < last)]:
        later = falls[falls > rise]
        if later.size:
            found.append((float(rise), float(later[0])))
    return found


def pulse_gap(set_pulses, reset_pulses):
    """Least time from the end of a set or reset pulse to the start of the next pulse of the other.

    Negative where the two overlap. Two pulses of one kind in a row leave no gap to take.
    Both lists hold at least one pulse, so the two kinds meet at least once.
    """
    if not set_pulses or not reset_pulses:
        raise MeasureError("no set or no reset pulse")
    merged = sorted([(r, f, "set") for r, f in set_pulses] + [(r, f, "reset") for r, f in reset_pulses])
    return float(min(after[0] - before[1] for before, after in zip(merged[:-1], merged[1:])
                     if before[2] != after[2]))


def pulse_figures(data, vdd, period, start, least_cycles=MEASURED_CYCLES):
    """Output period over clock period, output edges per clock edge, duty and low time, from `start` on."""
    t = data["time"]
    level = vdd / 2
    clock = measure.crossings(t, data["v(clk)"], level, "rise")
    clock = clock[clock >= start]
    if clock.size < least_cycles + 1:
        raise MeasureError(f"only {clock.size} clock edges after {start:.3g} s")
    first, last = clock[0], clock[-1]
    rises = measure.crossings(t, data["v(load)"], level, "rise")
    inside = rises[(rises >= first) & (rises < last)]
    if inside.size < 2:
        raise MeasureError("fewer than two output pulses in the window")
    keep = t >= first
    duty = measure.duty(t[keep], data["v(load)"][keep], level, skip=0)
    found = {
        "pulse_ratio": float(np.mean(np.diff(inside)) / np.mean(np.diff(clock))),
        "pulses_per_cycle": inside.size / (clock.size - 1),
        "duty_pct": 100 * duty,
        "width_ps": 1e12 * duty * period,
        "low_min_ps": 1e12 * float(low_times(t, data["v(load)"], level, first, last).min()),
    }
    if "v(xduty.set)" in data and "v(xduty.reset)" in data:
        found["gap_ps"] = 1e12 * pulse_gap(pulses(t, data["v(xduty.set)"], level, first, last),
                                           pulses(t, data["v(xduty.reset)"], level, first, last))
    return found


def pulses_in_cycles(rises, falls, first, cycles, period):
    """Output rises and falls in each of `cycles` DCO cycles, the first taken from an eighth of a
    period before the output's rise at `first`, so that a cycle holds a whole pulse."""
    counts = []
    for k in range(cycles):
        begin = first - period / 8 + k * period
        end = begin + period
        counts.append((int(np.count_nonzero((rises >= begin) & (rises < end))),
                       int(np.count_nonzero((falls >= begin) & (falls < end)))))
    return counts


def pulse_case(data, vdd, period, start, stop, cycles):
    """Duty, width, low time, set-reset gap and pulses a cycle of the first `cycles` output pulses
    that rise after `start`, each of which must end before `stop`.

    The output runs behind the clock by the copy line, so the window is taken on the output's own
    pulses. Raises MeasureError unless every measured DCO cycle holds exactly one output pulse.
    """
    t = data["time"]
    if t[-1] < stop:
        raise MeasureError(f"the record ends at {t[-1]:.5g} s, before {stop:.5g} s")
    level = vdd / 2
    load = data["v(load)"]
    rises = measure.crossings(t, load, level, "rise")
    falls = measure.crossings(t, load, level, "fall")
    later = rises[rises >= start]
    if not later.size or later[0] - start >= period:
        raise MeasureError(f"no output pulse within a period of {start:.5g} s")
    first = later[0]
    counts = pulses_in_cycles(rises, falls, first, cycles, period)
    per_cycle = sum(count for count, _ in counts) / cycles
    bad = [k for k, count in enumerate(counts) if count != (1, 1)]
    if bad:
        raise MeasureError(f"{per_cycle:.3g} output pulses a DCO cycle: cycles {bad} hold (rises, falls) "
                           f"{[counts[k] for k in bad]}")
    measured = pulses(t, load, level, first - period / 8, first - period / 8 + cycles * period)
    if len(measured) != cycles or measured[-1][1] > stop:
        raise MeasureError(f"the last measured output pulse ends after {stop:.5g} s")
    clock = measure.crossings(t, data["v(clk)"], level, "rise")
    clock = clock[(clock >= start - period) & (clock <= stop)]
    if clock.size < cycles + 1:
        raise MeasureError(f"only {clock.size} clock edges between {start:.5g} and {stop:.5g} s")
    dco_period = float(np.mean(np.diff(clock)))
    if abs(dco_period - period) > 1e-3 * period:
        raise MeasureError(f"clock period {dco_period * 1e12:.4g} ps, expected {period * 1e12:.4g} ps")
    highs = np.array([fall - rise for rise, fall in measured])
    lows = np.array([after[0] - before[1] for before, after in zip(measured[:-1], measured[1:])])
    found = {
        "pulses_per_cycle": per_cycle,
        "duty_pct": 100 * float(np.mean(highs)) / dco_period,
        "duty_spread_pct": 100 * float(np.ptp(highs)) / dco_period,
        "width_ps": 1e12 * float(np.mean(highs)),
        "low_min_ps": 1e12 * float(lows.min()) if lows.size else math.nan,
        "period_ps": 1e12 * dco_period,
    }
    if "v(xduty.set)" in data and "v(xduty.reset)" in data:
        begin, end = first - period / 2, measured[-1][1]
        found["gap_ps"] = 1e12 * pulse_gap(pulses(t, data["v(xduty.set)"], level, begin, end),
                                           pulses(t, data["v(xduty.reset)"], level, begin, end))
    return found


def count_value(data, time, vdd):
    """Counter word at `time`, every bit read against half the supply."""
    value = 0
    t = data["time"]
    for k in range(COUNT_BITS):
        level = float(np.interp(time, t, data[f"v(count{k})"]))
        if abs(level - vdd / 2) < 0.25 * vdd:
            raise MeasureError(f"count{k} at {level:.3f} V is not a logic level")
        value |= (level > vdd / 2) << k
    return value


def ring_periods(t, v, level, start, stop, least=5):
    edges = measure.crossings(t, v, level, "rise")
    edges = edges[(edges > start) & (edges < stop)]
    return measure.periods(edges, least=least)


def ring_period(t, v, level, start, stop, least=3):
    """Mean period of a running ring between two times, and its spread.

    The mean is that of the rising and of the falling edges, whose crossings err apart on the
    time grid. A ring that stops, stalls or skips fails: every period must lie within a tenth of
    the median, and the last rising edge must come within 1.5 median periods of `stop`.
    """
    means = []
    for edge in ("rise", "fall"):
        edges = measure.crossings(t, v, level, edge)
        edges = edges[(edges > start) & (edges < stop)]
        found = measure.periods(edges, least=least)
        middle = float(np.median(found))
        if np.any(np.abs(found - middle) > 0.1 * middle):
            raise MeasureError(f"ring periods {np.round(found * 1e12, 2).tolist()} ps are not steady")
        if stop - edges[-1] > 1.5 * middle:
            raise MeasureError(f"the ring stopped: last edge {(stop - edges[-1]) * 1e12:.4g} ps before the window "
                               "ends")
        means.append(float(np.mean(found)))
        if edge == "rise":
            spread = float(np.ptp(found))
    return float(np.mean(means)), spread


def count_error(before, after, window_s, period_s):
    """Counts read over a window less floor(window / period), the read taken modulo the counter.

    The ring starts from rest with count_en and stops with it, so the counter holds floor(window /
    period) or one more, by where the first edge falls; any other value is a counter fault.
    """
    if not (window_s > 0 and period_s > 0):
        raise MeasureError("window and period must be positive")
    for value in (before, after):
        if not 0 <= value <= COUNT_MASK:
            raise MeasureError(f"counter word {value} outside 14 bits")
    counted = (after - before) & COUNT_MASK
    error = counted - math.floor(window_s / period_s)
    if error not in (0, 1):
        raise MeasureError(f"counter moved {counted} over {window_s * 1e9:.4g} ns of a {period_s * 1e12:.4g} ps "
                           f"ring, {error:+d} off floor(window / period)")
    return error


def worst(entries, error):
    """The entry with the largest error, and the error; the first one on a tie."""
    chosen, largest = None, None
    for entry in entries:
        value = error(entry)
        if not math.isfinite(value):
            raise MeasureError(f"error {value} at {entry}")
        if largest is None or value > largest:
            chosen, largest = entry, value
    if chosen is None:
        raise MeasureError("no case to judge")
    return chosen, largest


def duty_errors(cases):
    """Worst |duty - 50| at the 50 % setting and worst |duty - setting| over all cases.

    Each case is a dict with the setting in tenths and duty_pct. Returns the two errors in % and
    the worst case of each.
    """
    cases = list(cases)
    middle = [case for case in cases if case["setting"] == 5]
    if not middle:
        raise MeasureError("no case at the 50 % setting")
    worst50, err50 = worst(middle, lambda case: abs(case["duty_pct"] - 50.0))
    worst_all, err_all = worst(cases, lambda case: abs(case["duty_pct"] - 10.0 * case["setting"]))
    return err50, worst50, err_all, worst_all


def farthest(values, target):
    """The value farthest from a target, the first one on a tie."""
    chosen, _ = worst(values, lambda value: abs(value - target))
    return chosen
