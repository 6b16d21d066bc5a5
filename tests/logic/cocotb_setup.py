import json
import pathlib

import numpy

from model.parameters import CornerParameters

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt", "ss_hot", "ff_cold")
REFERENCE_PS = 4000.0

# search arithmetic: updates of one stage run at most, and cycles an update costs (c + M + 1)
STAGE_UPDATES = {"COARSE": 7, "MEDIUM": 9, "FINE": 20}
UPDATE_CYCLES = {"COARSE": 7, "MEDIUM": 11, "FINE": 15}
SEARCH_CYCLES = sum(STAGE_UPDATES[stage] * UPDATE_CYCLES[stage] for stage in STAGE_UPDATES)
SEARCH_STATES = tuple(STAGE_UPDATES)


def corner_parameters(corner):
    return CornerParameters.read(CASES / f"logic_params_{corner}.json")


def modified(parameters, scale=1.0, gap_above=None, gap_ps=0.0, **delays):
    """A copy with every DCO period scaled, and the coarse codes above gap_above a further
    gap_ps faster, so that a gap opens between two bands. The delays stay as measured
    unless given."""
    data = json.loads(parameters.to_json())
    data["coarse_ps"] = [scale * period - (gap_ps if gap_above is not None and code > gap_above else 0.0)
                         for code, period in enumerate(data["coarse_ps"])]
    for table in ("medium_ps", "fine_ps"):
        data[table] = {key: [scale * period for period in periods] for key, periods in data[table].items()}
    data.update(delays)
    return CornerParameters.from_json(json.dumps(data))


class Periods:
    """The DCO period of every code, composed as the model composes it."""

    def __init__(self, parameters):
        self.parameters = parameters
        coarse = numpy.array(parameters.coarse_ps)
        medium = numpy.array([[parameters.medium_delta_ps(c, m) for m in range(32)] for c in range(16)])
        fine = numpy.array([[parameters.fine_delta_ps(c, f) for f in range(64)] for c in range(16)])
        self.table = coarse[:, None, None] + medium[:, :, None] + fine[:, None, :]

    def period(self, coarse, medium, fine):
        return float(self.table[coarse, medium, fine])

    def band(self, coarse):
        """Shortest and longest period of one coarse band."""
        return float(self.table[coarse].min()), float(self.table[coarse].max())

    def lock_code(self, ratio, reference_ps=REFERENCE_PS):
        """The code nearest the target, preferring medium and fine codes clear of their ends."""
        error = numpy.abs(ratio * self.table - reference_ps)
        medium = numpy.arange(32)[None, :, None]
        fine = numpy.arange(64)[None, None, :]
        clear = (medium >= 4) & (medium <= 27) & (fine >= 12) & (fine <= 51)
        best = float(error.min())
        step = min(self.fine_step(c) for c in range(16)) * ratio
        candidates = numpy.argwhere((error <= best + step) & clear)
        if not len(candidates):
            candidates = numpy.argwhere(error <= best + 1e-9)
        ranked = sorted(candidates.tolist(), key=lambda code: (error[tuple(code)] > best + step / 2,
                                                              abs(code[1] - 16) + abs(code[2] - 32) / 8))
        return tuple(int(value) for value in ranked[0])

    def fine_step(self, coarse):
        return float(self.table[coarse, 16, 0] - self.table[coarse, 16, 63]) / 63

    def coarse_position(self, coarse, target_ps):
        """Distance of the target from a coarse code's centre, in steps to the next code on its side."""
        centre = self.table[coarse, 16, 32]
        neighbour = coarse + 1 if target_ps < centre else coarse - 1
        if not 0 <= neighbour <= 15:
            neighbour = coarse - 1 if neighbour > 15 else coarse + 1
        return float(abs(centre - target_ps) / abs(centre - self.table[neighbour, 16, 32]))

    def mean_error_fine_steps(self, ratio, codes, reference_ps=REFERENCE_PS):
        """Mean period of the codes applied over a span less the target, in fine steps of the
        first code's band; positive where the DCO runs slow."""
        period = numpy.mean([self.table[code] for code in codes])
        return float((period - reference_ps / ratio) / self.fine_step(codes[0][0]))


def search_runs(history, first, last):
    """Stage runs of a search between two history indices, with their updates counted by
    the ring's releases. A run ends where the state changes or the code above it is
    re-stepped."""
    runs = []
    for sample in history[first:last]:
        state = sample.model["state"]
        if state not in SEARCH_STATES:
            continue
        above = sample.rtl["dco_coarse"] if state == "MEDIUM" else (
            sample.rtl["dco_medium"] if state == "FINE" else None)
        if not runs or runs[-1]["state"] != state or runs[-1]["above"] != above:
            runs.append({"state": state, "above": above, "updates": 0, "cycles": 0, "run": 0})
        run = runs[-1]
        run["cycles"] += 1
        if sample.rtl["dco_run"] and not run["run"]:
            run["updates"] += 1
        run["run"] = sample.rtl["dco_run"]
    return runs


def search_bound(runs):
    """Worst case of the search arithmetic for these stage runs: every run of a stage costs at
    most its update limit times the cycles of an update, so a plain search is bounded by 448
    cycles and every re-step adds one more run of the stage below it."""
    return sum(STAGE_UPDATES[run["state"]] * UPDATE_CYCLES[run["state"]] for run in runs)
