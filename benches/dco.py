#!/usr/bin/env python3
import csv
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from medal import dco, dco_sweep, measure, spice  # noqa: E402

TARGET = 4.0e9
OUTPUT_LOW, OUTPUT_HIGH = 3.5e9, 4.5e9
MEDIUM_CODES = [0, 1, 2, 4, 8, 16, 31]
FINE_ENDS = [0, 63]
PROCESSES = 2

# The code steps while the ring runs. A step that only turns band bits off settles within a
# period, and the period then alternates by about 0.1 ps from cycle to cycle with the time step, in
# opposite senses on the two edge phases. A step that turns on bits worth a few medium steps or
# more leaves the ring up to 1 ps fast (most at ss_hot), creeping back over three or four periods,
# and a step of many bits leaves the period after it several picoseconds out. Each segment reads
# the last periods that fit. Band ends feed only the overlap, so they read one period of either
# phase, at once unless their step turns on that much. The middles, the two ends of the range and
# the medium steps wait a little and read one period of either phase, the fine ends, whose
# difference is a few picoseconds, read two periods of both phases, and a code whose step turns
# on that much waits longer. The two fine ends are read one after the other with the medium bits held, and
# the first waits longest. Every other band is walked downward, so that a step between bands
# moves coarse bits only.
END_WAIT, END_WINDOW = 0.0, 1.6
FULL_WAIT, FULL_WINDOW = 0.3, 1.6
FINE_COUNTED, FINE_WINDOW = 2, 3.1
COUNTED = 1
TURN_ON_WAIT = 1.5
FINE_TURN_ON_WAIT = 3.0
TURN_ON_LIMIT = 8
# weight of a bit of each stage in medium steps, for the turn-on rule only
STAGE_WEIGHT = {"coarse": 11.0, "medium": 1.0, "fine": 0.05}
# the nominal estimates run 4 to 10 % long at every corner
BAND_SCALE = 0.93
STEP_MARGIN = 1.02
# fine weight against medium weight, for sizing only
FINE_SHARE = 0.05


def frequency(period):
    return 1.0 / period


def bit_dnl(frequencies, codes, width):
    """Worst step, in mean steps, at any code change implied by the single-bit weights.

    frequencies are at the codes 0, each 2**k and the top, in that order. Every code's
    frequency is composed from the bit weights, and the least step between neighbours
    is returned; it is 1.0 for exact binary weights and 0 or less where the stage is
    not monotonic.
    """
    base = frequencies[codes.index(0)]
    weights = [frequencies[codes.index(2 ** k)] - base for k in range(width)]
    composed = [base + sum(w for k, w in enumerate(weights) if code >> k & 1) for code in range(2 ** width)]
    steps = np.diff(composed)
    mean = (composed[-1] - composed[0]) / (2 ** width - 1)
    if not mean > 0:
        raise dco.DcoError("the stage does not rise from its lowest to its highest code")
    return float(steps.min() / mean)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def band_order(coarse_codes):
    """Bottom, middle and top code of each band, every other band walked downward."""
    order = []
    for k, c in enumerate(coarse_codes):
        codes = [(c, 0, 0), (c, dco.MIDDLE["medium"], dco.MIDDLE["fine"]), (c, dco.TOP["medium"], dco.TOP["fine"])]
        order += codes if k % 2 == 0 else codes[::-1]
    return order


def turned_on(before, after):
    """Weight, in medium steps, of the band bits that a step from one code to the next turns on."""
    weight = 0.0
    for (name, _), old, new in zip(dco.STAGES, before, after):
        weight += STAGE_WEIGHT[name] * (new & ~old)
    return weight


def band_halves(corner):
    """The coarse codes in two runs of about equal simulated time."""
    load = [sum(dco.scaled_estimate(code, corner) for code in band_order([c])) for c in range(16)]
    total, running = sum(load), 0.0
    for c in range(16):
        running += load[c]
        if running >= total / 2:
            return list(range(c + 1)), list(range(c + 1, 16))
    raise dco.DcoError("no split of the coarse codes")


def waits_after_steps(codes, quiet_wait, turn_on_wait=TURN_ON_WAIT):
    """Wait of each code: turn_on_wait where its step turns on much, quiet_wait where it does not."""
    waits = [quiet_wait]
    for before, after in zip(codes, codes[1:]):
        waits.append(turn_on_wait if turned_on(before, after) >= TURN_ON_LIMIT else quiet_wait)
    return waits


def band_settings(codes, precise):
    """Wait, count and window of each band code: the middles of the coarse codes listed in
    precise and the two ends of the range in full, every other code short."""
    middle = (dco.MIDDLE["medium"], dco.MIDDLE["fine"])
    extremes = [(0, 0, 0), (15, dco.TOP["medium"], dco.TOP["fine"])]
    full = [(code[1:] == middle and code[0] in precise) or code in extremes for code in codes]
    waits = waits_after_steps(codes, FULL_WAIT)
    short = waits_after_steps(codes, END_WAIT, FULL_WAIT)
    return ([w if f else s for w, s, f in zip(waits, short, full)], [COUNTED] * len(codes),
            [FULL_WINDOW if f else END_WINDOW for f in full])


def around(codes, reach):
    return {c + k for c in codes for k in range(-reach, reach + 1) if 0 <= c + k < 16}


def precise_middles(low, centre, high, reach):
    """Coarse codes whose middle feeds a coarse step: those that cover the output range and
    the nearest to the target, with `reach` codes either side."""
    covering = dco.covering_codes(low, high, OUTPUT_LOW, OUTPUT_HIGH)
    nearest = int(np.argmin(np.abs(np.asarray(centre) - TARGET)))
    return around(covering + [nearest], reach)


def step_estimate(code, band):
    """Period of a code from the measured ends and middle of its band, for sizing only."""
    c, m, f = code
    slowest, middle, fastest = band
    medium_step = (slowest - fastest) / (dco.TOP["medium"] + FINE_SHARE * dco.TOP["fine"])
    return middle + ((dco.MIDDLE["medium"] - m) + FINE_SHARE * (dco.MIDDLE["fine"] - f)) * medium_step


def step_settings(codes):
    """Wait, count and window of each code of a step sweep."""
    waits, counts, windows = [], [], []
    for index, code in enumerate(codes):
        fine_end = code[1] == dco.MIDDLE["medium"] and code[2] != dco.MIDDLE["fine"]
        loud = index > 0 and turned_on(codes[index - 1], code) >= TURN_ON_LIMIT
        waits.append((FINE_TURN_ON_WAIT if fine_end else TURN_ON_WAIT) if loud else FULL_WAIT)
        counts.append(FINE_COUNTED if fine_end else COUNTED)
        windows.append(FINE_WINDOW if fine_end else FULL_WINDOW)
    return waits, counts, windows


def main():
    corner = spice.corner()
    folder = spice.workdir(Path(__file__).resolve().parent.parent / "build" / "dco" / corner["name"])
    middle_code = (dco.MIDDLE["medium"], dco.MIDDLE["fine"])

    # every coarse code: middle and both band ends, the middles near the output range in full;
    # the estimates place the range to within a coarse code
    def estimated(code):
        return BAND_SCALE * dco.scaled_estimate(code, corner)

    guess = [[1 / estimated((c, *levels)) for c in range(16)]
             for levels in ((0, 0), middle_code, (dco.TOP["medium"], dco.TOP["fine"]))]
    precise = precise_middles(*guess, 2)

    def band_sweep(item):
        index, coarse_codes = item
        codes = band_order(coarse_codes)
        waits, counts, windows = band_settings(codes, precise)
        estimates = [estimated(code) for code in codes]
        periods, _, _, again = dco_sweep.measured(codes, estimates, waits, counts, windows, folder / f"bands{index}",
                                                  f"bands{index}", corner, 1.0)
        return codes, periods, again

    table, rerun = {}, 0
    with ThreadPoolExecutor(PROCESSES) as pool:
        for codes, periods, again in pool.map(band_sweep, enumerate(band_halves(corner))):
            table.update(zip(codes, periods))
            rerun += again
    if sorted(table) != sorted(band_order(range(16))):
        raise dco.DcoError("the band sweeps do not hold every band code")
    centre = np.array([frequency(table[(c, *middle_code)]) for c in range(16)])
    low = np.array([frequency(table[(c, 0, 0)]) for c in range(16)])
    high = np.array([frequency(table[(c, dco.TOP["medium"], dco.TOP["fine"])]) for c in range(16)])

    overlaps = dco.band_overlaps(low, high)
    covering = dco.covering_codes(low, high, OUTPUT_LOW, OUTPUT_HIGH)
    nearest = int(np.argmin(np.abs(centre - TARGET)))
    bands = {c: (1 / low[c], 1 / centre[c], 1 / high[c]) for c in range(16)}

    # steps near the target: each medium bit alone and the medium and fine ends; then any middle
    # that feeds a coarse step but was read short, and the same ends at every other coarse code
    # that covers the output range
    near = [(nearest, *middle_code)] + [(nearest, dco.MIDDLE["medium"], f) for f in reversed(FINE_ENDS)]
    near += [(nearest, m, dco.MIDDLE["fine"]) for m in reversed(MEDIUM_CODES)]
    ends = [(c, *middle_code) for c in sorted(precise_middles(low, centre, high, 1) - precise, reverse=True)]
    for c in reversed(covering):
        if c != nearest:
            ends += [(c, 15, 0), (c, 15, 63), (c, 31, 31), (c, 0, 31)]
    sweeps = [("near", near)] + ([("ends", ends)] if ends else [])

    def step_sweep(item):
        name, codes = item
        estimates = [step_estimate(code, bands[code[0]]) for code in codes]
        power_at = (0,) if name == "near" else ()
        waits, counts, windows = step_settings(codes)
        return codes, dco_sweep.measured(codes, estimates, waits, counts, windows, folder / name, name, corner,
                                         STEP_MARGIN, power_at)

    with ThreadPoolExecutor(PROCESSES) as pool:
        results = list(pool.map(step_sweep, sweeps))
    fine_table = {}
    for codes, (periods, start, power, again) in results:
        fine_table.update(zip(codes, periods))
        rerun += again
        if codes is near:
            start_delay, middle_power = start, power[0]

    for c in range(16):
        if (c, *middle_code) in fine_table:
            centre[c] = frequency(fine_table[(c, *middle_code)])

    def f_at(code):
        return frequency(fine_table[code])

    medium_step, fine_step = {}, {}
    for c in covering:
        medium_step[c] = (f_at((c, 31, 31)) - f_at((c, 0, 31))) / 31
        fine_step[c] = (f_at((c, 15, 63)) - f_at((c, 15, 0))) / 63
    reach_medium, reach_fine = dco.reach_ratios(centre, medium_step, fine_step, covering)

    medium_f = [f_at((nearest, m, 31)) for m in MEDIUM_CODES]
    medium_dnl = bit_dnl(medium_f, MEDIUM_CODES, 5)
    monotonic_errors = (not dco.monotonic(centre)) + (medium_dnl <= 0)

    neighbours = [centre[c] for c in (nearest - 1, nearest + 1) if 0 <= c < 16]
    coarse_step = (max(neighbours + [centre[nearest]]) - min(neighbours + [centre[nearest]])) / len(neighbours)

    every = list(table.items()) + list(fine_table.items())
    frequencies = [frequency(p) for _, p in every]
    if not all(np.isfinite(frequencies)) or min(frequencies) <= 0:
        raise dco.DcoError("a frequency is missing or not positive")

    with open(folder / "dco_tuning.csv", "w", newline="") as handle:
        handle.write(f"# generated by benches/dco.py at corner {corner['name']}\n")
        writer = csv.writer(handle)
        writer.writerow(["set", "coarse", "medium", "fine", "period_ps", "frequency_ghz"])
        for name, results in (("bands", table), ("sweeps", fine_table)):
            for (c, m, f), period in results.items():
                writer.writerow([name, c, m, f, f"{period * 1e12:.4f}", f"{1e-9 / period:.6f}"])

    figures = {
        "fmin_ghz": min(frequencies) / 1e9,
        "fmax_ghz": max(frequencies) / 1e9,
        "band_overlap_pct": 100 * float(overlaps.min()),
        "reach_medium_ratio": reach_medium,
        "reach_fine_ratio": reach_fine,
        "coarse_step_mhz": coarse_step / 1e6,
        "medium_step_mhz": medium_step.get(nearest, (medium_f[-1] - medium_f[0]) / 31) / 1e6,
        "fine_step_mhz": fine_step[nearest] / 1e6 if nearest in fine_step
        else (f_at((nearest, 15, 63)) - f_at((nearest, 15, 0))) / 63e6,
        "medium_dnl_lsb": medium_dnl,
        "monotonic_errors": monotonic_errors,
        "nearest_coarse": nearest,
        "nearest_ghz": f_at((nearest, *middle_code)) / 1e9,
        "start_delay_ps": start_delay * 1e12,
        "power_uw": middle_power * 1e6,
        "codes": len(every),
        "rerun": rerun,
        "cpu_s": cpu_seconds(),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, measure.MeasureError, dco.DcoError, KeyError, ValueError) as err:
        print(f"dco: {err}", file=sys.stderr)
        sys.exit(1)
