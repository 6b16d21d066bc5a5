import json
import math
from dataclasses import dataclass, field

COARSE_CODES = 16
MEDIUM_CODES = 32
FINE_CODES = 64
MEDIUM_MIDDLE = 16
FINE_MIDDLE = 32

DELAYS = ("restart_ps", "release_offset_ps", "replica_offset_ps", "divider_latency_ps",
          "arbiter_offset_ps", "arbiter_window_ps", "pfd_reset_ps")
NOISE_NAMES = ("white_fm_s2_per_s", "flicker_fm_h_minus1")


class ParameterError(ValueError):
    pass


def _periods(values, count, what):
    if not isinstance(values, (list, tuple)) or len(values) != count:
        raise ParameterError(f"{what}: {count} periods expected")
    out = []
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ParameterError(f"{what}: {value!r} is not a number")
        if not (math.isfinite(value) and value > 0):
            raise ParameterError(f"{what}: period {value!r} must be positive")
        out.append(float(value))
    return out


def _code(value, top, what):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= top:
        raise ParameterError(f"{what}: code {value!r} outside 0..{top}")
    return value


def _between(code, table):
    """Two measured codes around `code` and the weight of the upper one (nearest outside)."""
    keys = sorted(table)
    if code <= keys[0]:
        return keys[0], keys[0], 0.0
    if code >= keys[-1]:
        return keys[-1], keys[-1], 0.0
    for low, high in zip(keys, keys[1:]):
        if low <= code <= high:
            return low, high, (code - low) / (high - low)
    raise ParameterError(f"no measured code around {code}")


@dataclass
class CornerParameters:
    """Every figure that the loop model takes from block benches at one corner.

    coarse_ps[c] is the DCO period at (c, 16, 32), medium_ps[c][m] at (c, m, 32) for three
    coarse codes, fine_ps[(c, m)][f] at (c, m, f) for two points. The delays are in ps:
    restart_ps from the run input rising to the first DCO edge, release_offset_ps from the
    releasing edge of ref to fb with the DCO exactly at Tref / N (release flop, ring start and
    divider latency), replica_offset_ps the extra delay of ref through the replica path,
    divider_latency_ps from the counted DCO edge to fb, arbiter_offset_ps the value of
    fb - ref where the decision changes, arbiter_window_ps the width of the metastable band
    around it, and pfd_reset_ps the time both PFD outputs stay high. noise holds the terms
    of medal/noise.py: white_fm_s2_per_s (a DCO cycle of length T gets a period error of
    variance white_fm_s2_per_s T) and flicker_fm_h_minus1 (S_y(f) = h / f, one-sided, of
    the fractional frequency); an empty dict means a noiseless DCO.
    """
    corner: str
    vdd: float
    coarse_ps: list
    medium_ps: dict
    fine_ps: dict
    restart_ps: float
    release_offset_ps: float
    replica_offset_ps: float
    divider_latency_ps: float
    arbiter_offset_ps: float
    arbiter_window_ps: float
    pfd_reset_ps: float
    noise: dict = field(default_factory=dict)
    origin: str = ""

    def __post_init__(self):
        self.check()

    def check(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ParameterError("corner must be a name")
        if isinstance(self.vdd, bool) or not isinstance(self.vdd, (int, float)) or not 0.3 < self.vdd < 1.5:
            raise ParameterError(f"vdd {self.vdd!r} out of range")
        self.coarse_ps = _periods(self.coarse_ps, COARSE_CODES, "coarse_ps")
        if not isinstance(self.medium_ps, dict) or not self.medium_ps:
            raise ParameterError("medium_ps must map coarse codes to tables")
        self.medium_ps = {_code(c, COARSE_CODES - 1, "medium_ps"): _periods(v, MEDIUM_CODES, f"medium_ps[{c}]")
                          for c, v in self.medium_ps.items()}
        if not isinstance(self.fine_ps, dict) or not self.fine_ps:
            raise ParameterError("fine_ps must map (coarse, medium) points to tables")
        fine = {}
        for point, values in self.fine_ps.items():
            if not isinstance(point, tuple) or len(point) != 2:
                raise ParameterError(f"fine_ps point {point!r} is not (coarse, medium)")
            key = (_code(point[0], COARSE_CODES - 1, "fine_ps"), _code(point[1], MEDIUM_CODES - 1, "fine_ps"))
            fine[key] = _periods(values, FINE_CODES, f"fine_ps[{point}]")
        self.fine_ps = fine
        for name in DELAYS:
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{name} = {value!r} is not a finite number")
            setattr(self, name, float(value))
        for name in ("arbiter_window_ps", "pfd_reset_ps", "divider_latency_ps", "restart_ps"):
            if getattr(self, name) < 0:
                raise ParameterError(f"{name} must not be negative")
        if not isinstance(self.noise, dict):
            raise ParameterError("noise must be a dict")
        unknown = set(self.noise) - set(NOISE_NAMES)
        if unknown:
            raise ParameterError("unknown noise terms: " + ", ".join(sorted(unknown)))
        for name, value in self.noise.items():
            number = not isinstance(value, bool) and isinstance(value, (int, float))
            if not number or not (math.isfinite(value) and value >= 0):
                raise ParameterError(f"noise {name} = {value!r} must be a non-negative number")
        if self.noise and set(self.noise) != set(NOISE_NAMES):
            raise ParameterError("noise needs both " + " and ".join(NOISE_NAMES))

    def medium_delta_ps(self, coarse, medium):
        low, high, weight = _between(coarse, self.medium_ps)
        at = [self.medium_ps[c][medium] - self.medium_ps[c][MEDIUM_MIDDLE] for c in (low, high)]
        return (1 - weight) * at[0] + weight * at[1]

    def fine_delta_ps(self, coarse, fine):
        by_coarse = {}
        for (c, m), table in sorted(self.fine_ps.items()):
            by_coarse.setdefault(c, table)
        low, high, weight = _between(coarse, by_coarse)
        at = [by_coarse[c][fine] - by_coarse[c][FINE_MIDDLE] for c in (low, high)]
        return (1 - weight) * at[0] + weight * at[1]

    def period_ps(self, coarse, medium, fine):
        _code(coarse, COARSE_CODES - 1, "coarse")
        _code(medium, MEDIUM_CODES - 1, "medium")
        _code(fine, FINE_CODES - 1, "fine")
        return self.coarse_ps[coarse] + self.medium_delta_ps(coarse, medium) + self.fine_delta_ps(coarse, fine)

    def fine_step_ps(self, coarse):
        """Mean fine step in ps, positive when the period falls as the code rises."""
        return (self.fine_delta_ps(coarse, 0) - self.fine_delta_ps(coarse, FINE_CODES - 1)) / (FINE_CODES - 1)

    def medium_step_ps(self, coarse):
        return (self.medium_delta_ps(coarse, 0) - self.medium_delta_ps(coarse, MEDIUM_CODES - 1)) / (MEDIUM_CODES - 1)

    def to_json(self):
        data = {
            "corner": self.corner,
            "vdd": self.vdd,
            "origin": self.origin,
            "coarse_ps": self.coarse_ps,
            "medium_ps": {str(c): v for c, v in sorted(self.medium_ps.items())},
            "fine_ps": {f"{c},{m}": v for (c, m), v in sorted(self.fine_ps.items())},
            "noise": dict(self.noise),
        }
        for name in DELAYS:
            data[name] = getattr(self, name)
        return json.dumps(data, indent=1)

    @classmethod
    def from_json(cls, text):
        try:
            data = json.loads(text)
        except (TypeError, json.JSONDecodeError) as err:
            raise ParameterError(f"not a parameter file: {err}") from None
        if not isinstance(data, dict):
            raise ParameterError("a parameter file holds one object")
        wanted = {"corner", "vdd", "coarse_ps", "medium_ps", "fine_ps", *DELAYS}
        missing = wanted - set(data)
        if missing:
            raise ParameterError("missing: " + ", ".join(sorted(missing)))
        unknown = set(data) - wanted - {"noise", "origin"}
        if unknown:
            raise ParameterError("unknown: " + ", ".join(sorted(unknown)))
        try:
            medium = {int(c): v for c, v in data["medium_ps"].items()}
            fine = {}
            for key, values in data["fine_ps"].items():
                c, m = (int(part) for part in key.split(","))
                fine[(c, m)] = values
        except (AttributeError, ValueError) as err:
            raise ParameterError(f"garbled code table: {err}") from None
        return cls(corner=data["corner"], vdd=data["vdd"], coarse_ps=data["coarse_ps"], medium_ps=medium,
                   fine_ps=fine, noise=data.get("noise", {}), origin=data.get("origin", ""),
                   **{name: data[name] for name in DELAYS})

    @classmethod
    def read(cls, path):
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as err:
            raise ParameterError(f"cannot read {path}: {err}") from None
        return cls.from_json(text)


def ideal(corner="ideal", vdd=0.7, slowest_ps=514.0, coarse_ps=23.3, medium_ps=2.0, fine_ps=0.092,
          medium_points=(5, 11, 14), fine_points=((5, 16), (14, 16)), **delays):
    """A DCO with exact binary weights and given delays (release and replica cancel by default)."""
    values = {"restart_ps": 45.0, "release_offset_ps": 140.0, "replica_offset_ps": 140.0,
              "divider_latency_ps": 70.0, "arbiter_offset_ps": 0.0, "arbiter_window_ps": 0.0,
              "pfd_reset_ps": 160.0}
    values.update(delays)
    coarse = [slowest_ps - c * coarse_ps for c in range(COARSE_CODES)]
    medium = {c: [coarse[c] - (m - MEDIUM_MIDDLE) * medium_ps for m in range(MEDIUM_CODES)] for c in medium_points}
    fine = {p: [coarse[p[0]] - (p[1] - MEDIUM_MIDDLE) * medium_ps - (f - FINE_MIDDLE) * fine_ps
                for f in range(FINE_CODES)] for p in fine_points}
    return CornerParameters(corner=corner, vdd=vdd, coarse_ps=coarse, medium_ps=medium, fine_ps=fine, **values)


def for_corner(corner, folder):
    """Parameters measured by the model bench's block benches at the corner (see benches/model.py),
    which runs up to two ngspice processes at once."""
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parent.parent / "benches" / "model.py"
    spec = importlib.util.spec_from_file_location("model_bench", path)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench.measure_parameters(corner, folder, {}, [])
