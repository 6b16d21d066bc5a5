"""Calibration ring of the duty generator, as the logic sees it through its counter.

With duty_cal high the ring runs through the mapping line at the duty code (mode A), or
through the copy of the line with duty_copy high (mode B). The 14-bit ripple counter is
never cleared: it advances by one a ring period while count_en is high, and wraps.

RingParameters.period_ps() is a small fit of the line,

    T_A(c, f) = line_ps + c coarse_ps + f fine_ps (1 + fine_growth c) + bow_ps c (15 - c)
    T_B       = copy_ps

and a measured table, {"coarse,fine": ps} with an entry "copy", replaces it code by code
wherever it has the code.
"""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

COUNT_BITS = 14
COUNT_MASK = (1 << COUNT_BITS) - 1
COARSE_TOP = 15
FINE_TOP = 31
FIT_NAMES = ("copy_ps", "line_ps", "coarse_ps", "fine_ps", "fine_growth", "bow_ps")


class RingError(ValueError):
    pass


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RingError(f"{what}: {value!r} is not a finite number")
    return float(value)


@dataclass
class RingParameters:
    corner: str
    copy_ps: float
    line_ps: float
    coarse_ps: float
    fine_ps: float
    fine_growth: float = 0.0
    bow_ps: float = 0.0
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
        return (self.line_ps + coarse * self.coarse_ps + fine * self.fine_ps * (1.0 + self.fine_growth * coarse)
                + self.bow_ps * coarse * (COARSE_TOP - coarse))

    def pulse_ps(self, coarse, fine):
        """Output pulse at a code: the line's ring period less the copy's."""
        return self.period_ps(False, coarse, fine) - self.period_ps(True, 0, 0)

    def to_json(self):
        data = {"corner": self.corner, "origin": self.origin}
        data.update({name: getattr(self, name) for name in FIT_NAMES})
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
        for name in FIT_NAMES[:4]:
            if values[name] <= 0:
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
    the counter word before the next rising edge. Over a window of w cycles the counter moves
    by floor(w Tref / T), because the ring starts from rest with count_en and stops with it.
    """

    def __init__(self, parameters, reference_period_ps=4000.0, start=0):
        self.parameters = parameters
        self.reference_period_ps = reference_period_ps
        self.value = start & COUNT_MASK
        self.window_cycles = 0
        self.period = None
        self.windows = []

    def counted(self):
        return int(math.floor(self.window_cycles * self.reference_period_ps / self.period + 1e-9))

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


# the logic's arithmetic: periods in units of 2^-K Tref from windows of 256 cycles
K = 18
WINDOW_CYCLES = 256
SPAN_LIMIT = 1 << 22


def window_codes():
    """Codes the logic measures, in its order: the copy ring, then the line at its four corners."""
    return [(True, 0, 0), (False, 0, 0), (False, COARSE_TOP, 0), (False, 0, FINE_TOP),
            (False, COARSE_TOP, FINE_TOP)]


def window_counts(parameters, reference_period_ps=4000.0):
    """Counts of the calibration windows as the logic reads them, modulo the counter."""
    return [int(math.floor(WINDOW_CYCLES * reference_period_ps / parameters.period_ps(*code) + 1e-9)) & COUNT_MASK
            for code in window_codes()]


def logic_code(counts, setting, ratio):
    """Duty code and failure reason (None, "measurement", "line", "short" or "long") that the
    calibration arithmetic gives for the window counts, a setting in tenths and a ratio.

    Every period is floor(2^(K + 8) / count) and the pulse wanted is setting Tref / (10 ratio),
    rounded to the period unit. The coarse step is the line's span at fine 0 over 15 codes, and
    the fine span at coarse c is interpolated between its values at coarse 0 and 15. A target
    past 15 coarse steps is finished at coarse 15 by the fine code. A span outside 1 to
    SPAN_LIMIT - 1 units fails as the line, which keeps the logic's divisions within their width.
    """
    from fractions import Fraction

    if len(counts) != len(window_codes()):
        raise RingError(f"{len(counts)} window counts, {len(window_codes())} expected")
    for count in counts:
        if isinstance(count, bool) or not isinstance(count, int) or not 0 <= count <= COUNT_MASK:
            raise RingError(f"window count {count!r} is not a counter word")
    if any(count in (0, COUNT_MASK) for count in counts):
        return None, "measurement"
    copy, low, high, fine_low, fine_high = (2 ** (K + 8) // count for count in counts)
    coarse_span = high - low
    spans = (fine_low - low, fine_high - high)
    if not all(0 < span < SPAN_LIMIT for span in (coarse_span,) + spans):
        return None, "line"
    pulse = math.floor(Fraction(2 ** K * setting, 10 * ratio) + Fraction(1, 2))
    target = pulse + copy - low
    if target < 0:
        return (0, 0), "short"
    coarse = min(COARSE_TOP * target // coarse_span, COARSE_TOP)
    rest = COARSE_TOP * target - coarse * coarse_span
    fine_span = Fraction((COARSE_TOP - coarse) * spans[0] + coarse * spans[1], COARSE_TOP)
    fine = math.floor(Fraction(FINE_TOP * rest, COARSE_TOP) / fine_span + Fraction(1, 2))
    if fine > FINE_TOP:
        if coarse == COARSE_TOP:
            return (COARSE_TOP, FINE_TOP), "long"
        fine = FINE_TOP
    return (coarse, fine), None
