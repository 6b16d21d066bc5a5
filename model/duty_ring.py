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


def window_counts(parameters, low=0, high=15, reference_period_ps=4000.0):
    """Counts of the four calibration windows (copy, (low, 0), (high, 0), (low, 31)) as the
    logic reads them, modulo the counter."""
    codes = ((True, low, 0), (False, low, 0), (False, high, 0), (False, low, FINE_TOP))
    return [int(math.floor(WINDOW_CYCLES * reference_period_ps / parameters.period_ps(*code) + 1e-9)) & COUNT_MASK
            for code in codes]


def logic_code(counts, setting, ratio, low=0, high=15):
    """Duty code and failure reason (None, "measurement", "line", "short" or "long") that the
    calibration arithmetic gives for four window counts, a setting in tenths and a ratio.

    The pulse wanted is setting Tref / (10 ratio), rounded to the period unit, and every
    period is floor(2^(K + 8) / count). The line's steps are taken as exact fractions.
    """
    from fractions import Fraction

    if any(count in (0, COUNT_MASK) for count in counts):
        return None, "measurement"
    copy, line, top, fine = (2 ** (K + 8) // count for count in counts)
    coarse_step = Fraction(top - line, high - low)
    fine_step = Fraction(fine - line, FINE_TOP)
    if coarse_step <= 0 or fine_step <= 0:
        return None, "line"
    pulse = math.floor(Fraction(2 ** K * setting, 10 * ratio) + Fraction(1, 2))
    target = pulse + copy - line
    if target < 0:
        return (low, 0), "short"
    steps = math.floor(target / coarse_step)
    if steps > COARSE_TOP - low:
        return (COARSE_TOP, FINE_TOP), "long"
    coarse = low + steps
    fine_code = math.floor((target - steps * coarse_step) / fine_step + Fraction(1, 2))
    if fine_code > FINE_TOP:
        if coarse == COARSE_TOP:
            return (COARSE_TOP, FINE_TOP), "long"
        fine_code = FINE_TOP
    return (coarse, fine_code), None
