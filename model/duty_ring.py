"""Calibration ring of the duty generator, as the logic sees it through its counter.

With duty_cal high the ring runs through the mapping line at the duty code (mode A), or
through the copy of the line with duty_copy high (mode B). The 14-bit ripple counter is
never cleared: while count_en is high it advances as ring_count() gives, and wraps.

RingParameters.period_ps() is a small fit of the line, with the coarse code c = 4 h + l,

    T_A(c, f) = line_ps + 4 h coarse_ps + l low_ps + f fine_ps (1 + fine_growth c) + bow_ps c (15 - c)
    T_B       = copy_ps

(low_ps is coarse_ps where not given) and a measured table, {"coarse,fine": ps} with an entry
"copy", replaces it code by code wherever it has the code. start_ps is the ring's start
delay, which sets where the count of a window falls.
"""

import json
import math
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

COUNT_BITS = 14
COUNT_MASK = (1 << COUNT_BITS) - 1
COARSE_TOP = 15
FINE_TOP = 31
FIT_NAMES = ("copy_ps", "line_ps", "coarse_ps", "fine_ps", "fine_growth", "bow_ps", "low_ps", "start_ps")


class RingError(ValueError):
    pass


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RingError(f"{what}: {value!r} is not a finite number")
    return float(value)


def ring_count(window_ps, period_ps, start_ps=0.0):
    """Counts that a window of the ring adds to the counter.

    The counter's clock is count_en and not q. The latch rests with q low, so the clock rises
    once as count_en rises, and then at every fall of q while count_en stays high. The first
    fall comes a start delay past one period after count_en, so a window of W counts
    1 + floor((W - start) / T).
    """
    if not (period_ps > 0 and window_ps > start_ps):
        raise RingError(f"window {window_ps} ps, period {period_ps} ps and start {start_ps} ps do not make a count")
    return 1 + int(math.floor((window_ps - start_ps) / period_ps + 1e-9))


@dataclass
class RingParameters:
    corner: str
    copy_ps: float
    line_ps: float
    coarse_ps: float
    fine_ps: float
    fine_growth: float = 0.0
    bow_ps: float = 0.0
    low_ps: float = None
    start_ps: float = 0.0
    table: dict = field(default_factory=dict)
    origin: str = ""

    def period_ps(self, copy, coarse, fine):
        if not (0 <= coarse <= COARSE_TOP and 0 <= fine <= FINE_TOP):
            raise RingError(f"code ({coarse}, {fine}) outside the line")
        key = "copy" if copy else f"{coarse},{fine}"
        if key in self.table:
            return self.table[key]
        if copy:
            return self.copy_ps
        low = self.coarse_ps if self.low_ps is None else self.low_ps
        return (self.line_ps + 4 * (coarse // 4) * self.coarse_ps + (coarse % 4) * low
                + fine * self.fine_ps * (1.0 + self.fine_growth * coarse)
                + self.bow_ps * coarse * (COARSE_TOP - coarse))

    def pulse_ps(self, coarse, fine):
        """Output pulse at a code: the line's ring period less the copy's."""
        return self.period_ps(False, coarse, fine) - self.period_ps(True, 0, 0)

    def to_json(self):
        data = {"corner": self.corner, "origin": self.origin}
        data.update({name: getattr(self, name) for name in FIT_NAMES if getattr(self, name) is not None})
        data["table"] = dict(self.table)
        return json.dumps(data, indent=1) + "\n"

    @classmethod
    def from_json(cls, text):
        try:
            data = json.loads(text)
        except ValueError as error:
            raise RingError(f"ring parameters: {error}") from None
        if not isinstance(data, dict):
            raise RingError("ring parameters: an object expected")
        missing = [name for name in ("corner",) + FIT_NAMES[:4] if name not in data]
        if missing:
            raise RingError("ring parameters lack " + ", ".join(missing))
        values = {name: _number(data[name], name) for name in FIT_NAMES if name in data}
        for name in FIT_NAMES[:4] + ("low_ps",):
            if name in values and values[name] <= 0:
                raise RingError(f"{name} must be positive")
        table = {}
        for key, value in dict(data.get("table", {})).items():
            if key != "copy":
                try:
                    coarse, fine = (int(part) for part in str(key).split(","))
                except ValueError:
                    raise RingError(f"table key {key!r} is not copy or coarse,fine") from None
                if not (0 <= coarse <= COARSE_TOP and 0 <= fine <= FINE_TOP):
                    raise RingError(f"table key {key!r} outside the line")
            table[key] = _number(value, f"table {key}")
            if table[key] <= 0:
                raise RingError(f"table {key}: period must be positive")
        return cls(corner=str(data["corner"]), table=table, origin=str(data.get("origin", "")), **values)

    @classmethod
    def read(cls, path):
        return cls.from_json(Path(path).read_text())


class DutyRing:
    """The ring and its counter, one reference cycle a call.

    cycle() takes the controller outputs in force during one reference period and returns
    the counter word before the next rising edge. A window of w cycles moves the counter by
    ring_count(w Tref, T, start), since the ring starts from rest with count_en and stops with it.
    """

    def __init__(self, parameters, reference_period_ps=4000.0, start=0):
        self.parameters = parameters
        self.reference_period_ps = reference_period_ps
        self.value = start & COUNT_MASK
        self.window_cycles = 0
        self.period = None
        self.windows = []

    def counted(self):
        return ring_count(self.window_cycles * self.reference_period_ps, self.period, self.parameters.start_ps)

    def cycle(self, outputs):
        if outputs["count_en"] and outputs["duty_cal"]:
            if self.period is None:
                self.period = self.parameters.period_ps(outputs["duty_copy"], outputs["duty_coarse"],
                                                        outputs["duty_fine"])
                self.code = (outputs["duty_copy"], outputs["duty_coarse"], outputs["duty_fine"])
            self.window_cycles += 1
            return (self.value + self.counted()) & COUNT_MASK
        if self.period is not None:
            counted = self.counted()
            self.windows.append({"copy": self.code[0], "coarse": self.code[1], "fine": self.code[2],
                                 "cycles": self.window_cycles, "count": counted})
            self.value = (self.value + counted) & COUNT_MASK
            self.period = None
            self.window_cycles = 0
        return self.value


# the logic's arithmetic: periods in units of 2^-18 Tref from windows of 204 cycles
K = 18
WINDOW_CYCLES = 204
PERIOD_DIVIDEND = (2 * WINDOW_CYCLES) << K
SPAN_LIMIT = 1 << 22


def logic_periods(counts):
    """Periods the logic takes from window counts, floor(2 W 2^K / (2 n - 1)): a window counts
    1 + floor((W - s) / T), on average W / T + 1/2 - s / T over where the window ends in the ring's
    period, and W / n would read every ring short by about T^2 / 2W."""
    return [PERIOD_DIVIDEND // (2 * count - 1) for count in counts]


def window_codes():
    """Codes the logic measures, in its order: the copy ring, the line at coarse 0 to 4, 8 and 15
    at fine 0, then at coarse 0 and 15 at fine 31."""
    return [(True, 0, 0), (False, 0, 0), (False, 1, 0), (False, 2, 0), (False, 3, 0), (False, 4, 0),
            (False, 8, 0), (False, COARSE_TOP, 0), (False, 0, FINE_TOP), (False, COARSE_TOP, FINE_TOP)]


def window_counts(parameters, reference_period_ps=4000.0):
    """Counts of the calibration windows as the logic reads them, modulo the counter."""
    window = WINDOW_CYCLES * reference_period_ps
    return [ring_count(window, parameters.period_ps(*code), parameters.start_ps) & COUNT_MASK
            for code in window_codes()]


def logic_code(counts, setting, ratio):
    """Duty code and failure reason (None, "measurement", "line", "short", "gap" or "long") that
    the calibration arithmetic gives for the window counts, a setting in tenths and a ratio. The
    code is None where the logic keeps the code in force ("measurement", "line" and "short").

    Every period is logic_periods() of its count and the pulse wanted is setting Tref / (10 ratio),
    rounded to the period unit. The coarse code is 4 h + l: the lower pair turns the short chain,
    whose delays at l = 1, 2 and 3 are measured, and the upper pair the long chain, measured at
    h = 1 (code 4), 2 (code 8) and 3 (code 15 less code 3). The code is the largest whose delay
    does not pass the target, and the fine code finishes it, with the fine span interpolated over
    the coarse code between its values at coarse 0 and 15; at coarse 15 it finishes any target up
    to the line's end. A tie takes the higher step. A fine code past 31 gives fine 31 and fails,
    "long" at coarse 15 and "gap" below, where a long step is longer than the short chain's three
    steps and the fine span. Each step of the two chains and each fine span must lie within 1 to
    SPAN_LIMIT - 1 units, or the line fails, which keeps the logic's arithmetic within its width.
    """
    if len(counts) != len(window_codes()):
        raise RingError(f"{len(counts)} window counts, {len(window_codes())} expected")
    for count in counts:
        if isinstance(count, bool) or not isinstance(count, int) or not 0 <= count <= COUNT_MASK:
            raise RingError(f"window count {count!r} is not a counter word")
    if any(count in (0, COUNT_MASK) for count in counts):
        return None, "measurement"
    copy, low, one, two, three, four, eight, high, fine_low, fine_high = logic_periods(counts)
    short = [one - low, two - low, three - low]
    long = [four - low, eight - low, high - three]
    spans = (fine_low - low, fine_high - high)
    steps = (short[0], short[1] - short[0], short[2] - short[1],
             long[0], long[1] - long[0], long[2] - long[1]) + spans
    if not all(0 < step < SPAN_LIMIT for step in steps):
        return None, "line"
    pulse = math.floor(Fraction(2 ** K * setting, 10 * ratio) + Fraction(1, 2))
    target = pulse + copy - low
    if target < 0:
        return None, "short"

    high_pair = sum(step <= target for step in long)
    rest = target - ([0] + long)[high_pair]
    low_pair = sum(step <= rest for step in short)
    rest -= ([0] + short)[low_pair]
    coarse = 4 * high_pair + low_pair

    # fine = round(31 x 15 rest / S), S fifteen times the fine span at the coarse code, taken with
    # the rest doubled so that the rounding term is whole; the doubled rest is capped at S / 4,
    # which already gives a code past 31
    scale = (COARSE_TOP - coarse) * spans[0] + coarse * spans[1]
    kept = min(2 * rest, scale >> 2)
    fine = (FINE_TOP * COARSE_TOP * kept + scale) // (2 * scale)
    if fine > FINE_TOP:
        return (coarse, FINE_TOP), "long" if coarse == COARSE_TOP else "gap"
    return (coarse, fine), None


def fit_pulse_ps(counts, code, reference_period_ps=4000.0):
    """The pulse at a code as the calibration arithmetic sees it from the window counts, in ps."""
    copy, low, one, two, three, four, eight, high, fine_low, fine_high = (Fraction(period)
                                                                          for period in logic_periods(counts))
    coarse, fine = code
    upper = [0, four - low, eight - low, high - three]
    lower = [0, one - low, two - low, three - low]
    span = ((COARSE_TOP - coarse) * (fine_low - low) + coarse * (fine_high - high)) / COARSE_TOP
    units = upper[coarse // 4] + lower[coarse % 4] + fine * span / FINE_TOP + low - copy
    return float(units * Fraction(reference_period_ps) / 2 ** K)
