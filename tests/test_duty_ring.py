import dataclasses
import json
import random
from pathlib import Path

import pytest

from model.controller import ADDR_CONTROL, DUTY_COARSE_DEFAULT, DUTY_FINE_DEFAULT, DUTY_IDLE, Controller
from model.duty_ring import (COUNT_MASK, K, PERIOD_DIVIDEND, SPAN_LIMIT, WINDOW_CYCLES, DutyRing, RingError, RingParameters,
                             fit_pulse_ps, logic_code, logic_periods, ring_count, window_codes, window_counts)

CASES = Path(__file__).parent / "cases"
CORNERS = ("tt", "ss_hot", "ff_cold")
SETTINGS = range(3, 8)
RATIOS = range(14, 19)
REFERENCE_PS = 4000.0
FIT = {"corner": "tt", "copy_ps": 100.0, "line_ps": 140.0, "coarse_ps": 17.0, "fine_ps": 0.62,
       "fine_growth": 0.001, "bow_ps": 0.012}


def parameters(**changes):
    data = dict(FIT)
    data.update(changes)
    return RingParameters.from_json(json.dumps(data))


def ring_case(name):
    return RingParameters.read(CASES / f"duty_ring_{name}.json")


def outputs(cal=1, copy=0, coarse=0, fine=0, count_en=1):
    return {"duty_cal": cal, "duty_copy": copy, "duty_coarse": coarse, "duty_fine": fine, "count_en": count_en}


def wanted_ps(setting, ratio):
    return setting * REFERENCE_PS / (10 * ratio)


def periods(counts):
    return logic_periods(counts)


def count_of(period):
    """The count whose logic period is nearest to a period in units."""
    return round((PERIOD_DIVIDEND / period + 1) / 2)


def test_fit_and_table():
    ring = parameters(table={"4,27": 230.0})
    assert ring.period_ps(True, 9, 9) == pytest.approx(100.0)
    assert ring.period_ps(False, 0, 0) == pytest.approx(140.0)
    assert ring.period_ps(False, 15, 0) == pytest.approx(395.0)
    assert ring.period_ps(False, 2, 10) == pytest.approx(140.0 + 34.0 + 6.2 * 1.002 + 0.012 * 26)
    assert ring.period_ps(False, 4, 27) == pytest.approx(230.0)
    assert ring.pulse_ps(0, 31) == pytest.approx(40.0 + 19.22)
    with pytest.raises(RingError):
        ring.period_ps(False, 16, 0)

    # the lower pair on a step of its own: code 6 is one upper step and two lower ones
    ring = parameters(low_ps=20.0, bow_ps=0.0)
    assert ring.period_ps(False, 6, 0) == pytest.approx(140.0 + 4 * 17.0 + 2 * 20.0)
    assert ring.period_ps(False, 15, 0) == pytest.approx(140.0 + 12 * 17.0 + 3 * 20.0)


def test_count_formula_known_answer():
    # the count at count_en, then one a fall of q: the first fall comes one period and the start
    # delay after count_en, so 1024 ns of a 300 ps ring starting 10 ps late counts 1 + 3413
    assert ring_count(1024000.0, 300.0, 10.0) == 3414
    assert ring_count(1024000.0, 300.0) == 3414
    # a window that ends 5 ps after the fourth fall counts it, one that ends 5 ps before does not
    assert ring_count(1215.0, 300.0, 10.0) == 5
    assert ring_count(1205.0, 300.0, 10.0) == 4
    # floor(window / period) alone, or a count on both edges, is one or two thousand off
    assert ring_count(1024000.0, 300.0, 10.0) != 1024000 // 300
    assert ring_count(1024000.0, 150.0, 10.0) == 6827
    for window, period, start in ((0.0, 300.0, 0.0), (1000.0, 0.0, 0.0), (1000.0, 300.0, 1000.0)):
        with pytest.raises(RingError):
            ring_count(window, period, start)


def test_window_counts_and_wrap():
    ring = DutyRing(parameters(), start=12345)
    assert ring.cycle(outputs(count_en=0)) == 12345
    # the count at count_en shows in the first cycle
    assert ring.cycle(outputs(copy=1)) == 12345 + 1 + 40
    for _ in range(255):
        ring.cycle(outputs(copy=1))
    after = ring.cycle(outputs(count_en=0))
    assert after == (12345 + 10241) & COUNT_MASK == 6202
    assert ring.windows == [{"copy": 1, "coarse": 0, "fine": 0, "cycles": 256, "count": 10241}]

    # a window of the line at (15, 0), 395 ps, with a start delay of 300 ps
    ring.parameters = parameters(start_ps=300.0)
    for _ in range(256):
        ring.cycle(outputs(coarse=15))
    assert (ring.cycle(outputs(count_en=0)) - after) & COUNT_MASK == 1 + 2591
    # no count without cal
    for _ in range(10):
        ring.cycle(outputs(cal=0))
    assert len(ring.windows) == 2


def test_window_codes_and_counts():
    assert window_codes() == [(True, 0, 0), (False, 0, 0), (False, 1, 0), (False, 2, 0), (False, 3, 0),
                              (False, 4, 0), (False, 8, 0), (False, 15, 0), (False, 0, 31), (False, 15, 31)]
    assert WINDOW_CYCLES == 204 and PERIOD_DIVIDEND == 408 << 18
    # 816 ns windows; (2, 0) runs 140 + 34 + 0.012 x 26 = 174.312 ps, 1 + 4681 counts, (4, 0)
    # 140 + 68 + 0.012 x 44 = 208.528 ps, 1 + 3913, and (15, 31) 140 + 255 + 31 x 0.62 x 1.015
    # = 414.508 ps, 1 + 1968
    assert window_counts(parameters()) == [8161, 5829, 5192, 4682, 4263, 3914, 2950, 2066, 5125, 1969]
    # a 50 ps ring counts 16,321 in 204 cycles, and a 25 ps ring 32,641, which wraps
    assert window_counts(parameters(copy_ps=50.0))[0] == 16321
    assert window_counts(parameters(copy_ps=25.0))[0] == 32641 & COUNT_MASK
    # a start delay of 50 ps takes a count off the windows whose last fall of q would come within
    # 50 ps of their end: the copy (8160 periods exactly), (2, 0) and (4, 0)
    assert window_counts(parameters(start_ps=50.0)) == [8160, 5829, 5192, 4681, 4263, 3913, 2950, 2066, 5125,
                                                        1969]


def test_period_from_count_known_answer():
    # 408 x 2^18 = 106,954,752: a count of 2066 (395 ps) gives 106954752 // 4131 = 25890 units,
    # 395.05 ps, where floor(204 x 2^18 / 2066) would give 25884
    assert logic_periods([2066, 1, 8161]) == [25890, 106954752, 6553]
    assert (WINDOW_CYCLES << K) // 2066 == 25884

    # over periods spread across one count the mean lands on the period, where the count alone
    # would read it short by about T^2 / 2W (0.006 ps at 100 ps, 0.096 ps at 395 ps, 0.47 ps at
    # 873 ps); a start delay s would add s T / W to both, and the period unit (0.015 ps) floors
    window_ps = WINDOW_CYCLES * REFERENCE_PS
    for base_ps in (100.0, 395.0, 873.0):
        spread = [base_ps + base_ps ** 2 / window_ps * k / 400 for k in range(400)]
        counts = [ring_count(window_ps, period_ps) for period_ps in spread]
        error_ps = [period * REFERENCE_PS / 2 ** K - period_ps for period, period_ps in zip(logic_periods(counts), spread)]
        plain_ps = [window_ps / n - period_ps for n, period_ps in zip(counts, spread)]
        bias_ps = base_ps ** 2 / (2 * window_ps)
        assert abs(sum(error_ps) / len(spread)) < 0.02, base_ps
        assert sum(plain_ps) / len(spread) == pytest.approx(-bias_ps, rel=0.05), base_ps


def test_logic_code_known_answer():
    counts = window_counts(parameters(fine_growth=0.0))
    assert counts == [8161, 5829, 5192, 4682, 4263, 3914, 2950, 2066, 5125, 1970]
    # y = 8192 + 6553 - 9175 = 5570; the long chain's delays are 4489, 8955 and 25890 - 12546 =
    # 13344, so h = 1 and 1081 is left; the short chain's are 1125, 2248 and 3371, so l = 0;
    # S = 11 x 1260 + 4 x 1262 = 18908, and round(465 x 2 x 1081 / (2 S)) = 27
    assert periods(counts) == [6553, 9175, 10300, 11423, 12546, 13664, 18130, 25890, 10435, 27152]
    assert logic_code(counts, 5, 16) == ((4, 27), None)
    assert logic_code(counts, 7, 14)[0] > logic_code(counts, 3, 18)[0]


def test_top_code_finishes_at_coarse_15():
    ring = ring_case("top_code")
    counts = window_counts(ring)
    copy, low, _, _, _, _, _, high, _, _ = periods(counts)
    pulse = round(2 ** K * 7 / 140)
    # the target lies past the line at (15, 0)
    assert pulse + copy - low > high - low
    (coarse, fine), reason = logic_code(counts, 7, 14)
    assert reason is None and coarse == 15 and fine < 31
    assert (coarse, fine) == (15, 20)
    step = ring.fine_ps * (1 + ring.fine_growth * 15)
    assert abs(ring.pulse_ps(coarse, fine) - wanted_ps(7, 14)) <= 0.5 * step + 0.1


def test_top_code_fails_only_past_the_line():
    # the line ends at 30 + 157.5 + 31 x 0.465 = 201.9 ps, 70 % at N = 14 needs 200 ps
    ring = dataclasses.replace(ring_case("top_code"), fine_growth=0.0, bow_ps=0.0)
    assert logic_code(window_counts(ring), 7, 14)[1] is None
    assert logic_code(window_counts(dataclasses.replace(ring, fine_ps=0.40)), 7, 14) == ((15, 31), None)
    assert logic_code(window_counts(dataclasses.replace(ring, fine_ps=0.35)), 7, 14) == ((15, 31), "long")


def counter_share_ps(counts, code):
    """Largest pulse error at a code that the counts can make: each window's count lies within one
    of the ring's exact periods in the window, so the share is the sum of what one count of each
    window moves the logic's fit at the code."""
    base = fit_pulse_ps(counts, code, REFERENCE_PS)
    share = 0.0
    for k in range(len(counts)):
        moved = list(counts)
        moved[k] += 1
        share += abs(fit_pulse_ps(moved, code, REFERENCE_PS) - base)
    return share


@pytest.mark.parametrize("corner", CORNERS)
def test_growing_fine_step_is_interpolated(corner):
    # the fit of the corner's rings, linear in each code, with the fine step 2.5 % longer a coarse code
    ring = dataclasses.replace(ring_case(corner), fine_growth=0.025, bow_ps=0.0, table={})
    counts = window_counts(ring)
    for setting in SETTINGS:
        for ratio in RATIOS:
            code, reason = logic_code(counts, setting, ratio)
            assert reason is None, (setting, ratio, reason)
            step = ring.fine_ps * (1 + ring.fine_growth * code[0])
            error = ring.pulse_ps(*code) - wanted_ps(setting, ratio)
            assert abs(error) <= 0.5 * step + counter_share_ps(counts, code), (setting, ratio, code, error)


@pytest.mark.xfail(strict=True, reason="listed miss: on the tt ring case of the netlists with the widened normal "
                   "path, the coarse-0 span misses by 1.30 ps at 70 %, N = 16, not by more than 2 ps")
def test_fine_span_at_coarse_0_alone_misses():
    # the same line read as if the fine span were that at coarse 0: 70 % at N = 16 at tt
    ring = dataclasses.replace(ring_case("tt"), fine_growth=0.025, bow_ps=0.0, table={})
    counts = window_counts(ring)
    flat = counts[:9] + [count_of(periods(counts)[7] + periods(counts)[8] - periods(counts)[1])]
    code, _ = logic_code(counts, 7, 16)
    flat_code, _ = logic_code(flat, 7, 16)
    assert code[0] == flat_code[0] and flat_code[1] > code[1]
    assert ring.pulse_ps(*flat_code) - wanted_ps(7, 16) > 2.0
    assert abs(ring.pulse_ps(*code) - wanted_ps(7, 16)) < 0.5


def test_fine_span_at_coarse_0_alone_misses_most_where_the_logic_holds():
    # the same line read as if the fine span were that at coarse 0, at tt: at the setting where that
    # reading misses most, the fine code comes out long by more than 2 ps, and the logic's lies within
    # half its fine step and the counter's share, the bound of test_growing_fine_step_is_interpolated
    ring = dataclasses.replace(ring_case("tt"), fine_growth=0.025, bow_ps=0.0, table={})
    counts = window_counts(ring)
    flat = counts[:9] + [count_of(periods(counts)[7] + periods(counts)[8] - periods(counts)[1])]
    misses = {(setting, ratio): ring.pulse_ps(*logic_code(flat, setting, ratio)[0]) - wanted_ps(setting, ratio)
              for setting in SETTINGS for ratio in RATIOS}
    setting, ratio = max(misses, key=misses.get)
    code, _ = logic_code(counts, setting, ratio)
    flat_code, _ = logic_code(flat, setting, ratio)
    assert code[0] == flat_code[0] and flat_code[1] > code[1]
    assert misses[setting, ratio] > 2.0
    step = ring.fine_ps * (1 + ring.fine_growth * code[0])
    assert abs(ring.pulse_ps(*code) - wanted_ps(setting, ratio)) <= 0.5 * step + counter_share_ps(counts, code)


def linear_fit_code(counts, setting, ratio):
    """The code of the calibration that fits the coarse code as one step from (0, 0) and (15, 0),
    with the fine span interpolated as now, for comparison."""
    copy, low, _, _, _, _, _, high, fine_low, fine_high = periods(counts)
    pulse = round(2 ** K * setting / (10 * ratio))
    target = pulse + copy - low
    coarse = min(15 * target // (high - low), 15)
    rest = 15 * target - coarse * (high - low)
    scale = (15 - coarse) * (fine_low - low) + coarse * (fine_high - high)
    return coarse, min(round(31 * rest / scale), 31)


@pytest.mark.parametrize("corner", CORNERS)
def test_planted_error_of_the_lower_pair(corner):
    # the short chain's cells 1.5, 1.0 and 1.0 ps longer than a quarter of a long step, as mismatch
    # leaves them, repeated in every group of four coarse codes
    ring = dataclasses.replace(ring_case(corner), fine_growth=0.0, bow_ps=0.0, table={})
    lower = [0.0, ring.coarse_ps + 1.5, 2 * ring.coarse_ps + 2.5, 3 * ring.coarse_ps + 3.5]
    table = {f"{c},{f}": ring.line_ps + 4 * (c // 4) * ring.coarse_ps + lower[c % 4] + f * ring.fine_ps
             for c in range(16) for f in range(32)}
    ring = dataclasses.replace(ring, table=table)
    counts = window_counts(ring)
    new_worst = old_worst = 0.0
    for setting in SETTINGS:
        for ratio in RATIOS:
            code, reason = logic_code(counts, setting, ratio)
            assert reason is None, (setting, ratio, reason)
            error = ring.pulse_ps(*code) - wanted_ps(setting, ratio)
            assert abs(error) <= 0.5 * ring.fine_ps + counter_share_ps(counts, code), (setting, ratio, code, error)
            new_worst = max(new_worst, abs(error))
            old_worst = max(old_worst, abs(ring.pulse_ps(*linear_fit_code(counts, setting, ratio))
                                           - wanted_ps(setting, ratio)))
    assert old_worst > 2.0 > new_worst and new_worst < ring.fine_ps, (old_worst, new_worst)


def halved_first_step_code(counts, setting, ratio):
    """The code of the calibration that takes the long chain's first step as half its delay at
    code 8, with the doubled arithmetic it needs, for comparison."""
    copy, low, one, two, three, _, eight, high, fine_low, fine_high = periods(counts)
    wanted = 2 * (round(2 ** K * setting / (10 * ratio)) + copy - low)
    upper = [eight - low, 2 * (eight - low), 2 * (high - three)]
    lower = [2 * (x - low) for x in (one, two, three)]
    high_pair = sum(step <= wanted for step in upper)
    rest = wanted - ([0] + upper)[high_pair]
    low_pair = sum(step <= rest for step in lower)
    rest -= ([0] + lower)[low_pair]
    coarse = 4 * high_pair + low_pair
    scale = (15 - coarse) * (fine_low - low) + coarse * (fine_high - high)
    return coarse, min((465 * min(rest, scale >> 2) + scale) // (2 * scale), 31)


def first_long_step_planted(slower_ps):
    """A linear line of 17 ps coarse and 0.8 ps fine steps whose cells x1 to x4 add slower_ps
    between them, so that every code from 4 on is that much later."""
    ring = parameters(fine_growth=0.0, bow_ps=0.0)
    table = {f"{c},{f}": 140.0 + 68.0 * (c // 4) + 17.0 * (c % 4) + 0.8 * f + (slower_ps if c >= 4 else 0.0)
             for c in range(16) for f in range(32)}
    return dataclasses.replace(ring, table=table)


def test_planted_error_of_the_first_long_step():
    ring = first_long_step_planted(6.0)
    counts = window_counts(ring)
    # y = 8192 + 6553 - 9175 = 5570 at 50 % and N = 16; the long chain's first step is measured at
    # 14023 - 9175 = 4848, so h = 1 and 722 is left, short of the short chain's 1114, and
    # S = 11 x 1625 + 4 x 1618 = 24347 gives round(465 x 1444 / (2 S)) = 14: 68 + 6 + 14 x 0.8
    # = 85.2 ps past (0, 0) against 85 ps wanted
    assert periods(counts) == [6553, 9175, 10289, 11403, 12516, 14023, 18481, 26285, 10800, 27903]
    assert logic_code(counts, 5, 16) == ((4, 14), None)
    # half of code 8, 4653, takes the first step 3 ps short, so the fine code runs 4 steps long
    assert halved_first_step_code(counts, 5, 16) == (4, 18)
    assert ring.pulse_ps(4, 18) - wanted_ps(5, 16) == pytest.approx(3.4, abs=0.01)

    # over every setting and ratio the measured step keeps every code within half a fine step and
    # the counter's share, where the half step misses by more than 2.5 ps on the codes past 4
    new_worst = old_worst = 0.0
    for setting in SETTINGS:
        for ratio in RATIOS:
            code, reason = logic_code(counts, setting, ratio)
            assert reason is None, (setting, ratio, reason)
            error = ring.pulse_ps(*code) - wanted_ps(setting, ratio)
            assert abs(error) <= 0.5 * 0.8 + counter_share_ps(counts, code), (setting, ratio, code, error)
            new_worst = max(new_worst, abs(error))
            old_worst = max(old_worst, abs(ring.pulse_ps(*halved_first_step_code(counts, setting, ratio))
                                           - wanted_ps(setting, ratio)))
    assert old_worst > 2.5 and new_worst < 0.5, (old_worst, new_worst)

    # without the planted error the half step misses by no more than the measured one
    plain = first_long_step_planted(0.0)
    counts = window_counts(plain)
    assert max(abs(plain.pulse_ps(*halved_first_step_code(counts, setting, ratio)) - wanted_ps(setting, ratio))
               for setting in SETTINGS for ratio in RATIOS) < 0.5


def test_long_step_past_the_short_chain_and_fine_span_fails():
    # a long step of 68 ps against short steps of 5 ps and a fine span of 19.2 ps: (3, 31) gives
    # 40 + 15 + 19.2 = 74.2 ps and (4, 0) 108 ps, so 30 % at N = 14 (85.7 ps) lies in the gap
    ring = parameters(low_ps=5.0, bow_ps=0.0, fine_growth=0.0)
    counts = window_counts(ring)
    assert ring.pulse_ps(3, 31) < wanted_ps(3, 14) < ring.pulse_ps(4, 0)
    assert logic_code(counts, 3, 14) == ((3, 31), "gap")
    assert logic_code(counts, 7, 16) == ((7, 31), "gap")
    # either side of the gap maps
    assert logic_code(counts, 3, 18) == ((3, 19), None)
    assert logic_code(counts, 4, 14) == ((5, 2), None)
    # the port fails with fine 31 at the coarse code, as at coarse 15
    check_port(counts, [(3, 14), (3, 18), (7, 16)])


def count_sets():
    return json.loads((CASES / "duty_count_sets.json").read_text())["sets"]


def labelled(prefix):
    return [entry for entry in count_sets() if entry["label"].startswith(prefix)]


def line_steps(counts):
    copy, low, one, two, three, four, eight, high, fine_low, fine_high = periods(counts)
    return (one - low, two - one, three - two, four - low, eight - four, high - three - eight + low,
            fine_low - low, fine_high - high)


STEP_NAMES = ("short step 1", "short step 2", "short step 3", "long step 1", "long step 2", "long step 3",
              "fine span at coarse 0", "fine span at coarse 15")


def delays(counts, setting, ratio):
    """Target, and the long and short chains' delays."""
    copy, low, one, two, three, four, eight, high, _, _ = periods(counts)
    wanted = round(2 ** K * setting / (10 * ratio)) + copy - low
    return wanted, [four - low, eight - low, high - three], [x - low for x in (one, two, three)]


def test_count_sets_hold_their_labels():
    sets = count_sets()
    assert len(sets) >= 35
    for entry in sets:
        expected = entry["expected"]
        code = None if expected["code"] is None else tuple(expected["code"])
        assert logic_code(entry["counts"], entry.get("setting", 5), entry.get("ratio", 16)) == (
            code, expected["reason"]), entry
    for k, name in enumerate(STEP_NAMES):
        at = {line_steps(entry["counts"])[k] for entry in labelled(f"{name} at ")}
        assert at == {SPAN_LIMIT, SPAN_LIMIT - 131} or (k == 5 and at == {SPAN_LIMIT, SPAN_LIMIT - 1}), (name, at)
        for entry in labelled(f"{name} at "):
            others = [x for i, x in enumerate(line_steps(entry["counts"])) if i != k]
            assert all(0 < x < SPAN_LIMIT for x in others), entry
            assert entry["label"] == f"{name} at {line_steps(entry['counts'])[k]}"
            expected = "line" if line_steps(entry["counts"])[k] == SPAN_LIMIT else None
            assert logic_code(entry["counts"], 5, 16)[1] in ((expected,) if expected else (None, "short", "gap", "long"))
        zero = labelled(f"{name} zero")
        assert len(zero) == 1 and line_steps(zero[0]["counts"])[k] == 0
        assert logic_code(zero[0]["counts"], 5, 16) == (None, "line")
    ties = labelled("tie at ")
    assert {entry["label"] for entry in ties} >= {"tie at upper h = 1", "tie at upper h = 2", "tie at lower l = 1",
                                                  "tie at lower l = 2", "tie at lower l = 3"}
    for entry in ties:
        wanted, upper, lower = delays(entry["counts"], entry["setting"], entry["ratio"])
        high = sum(step <= wanted for step in upper)
        rest = wanted - ([0] + upper)[high]
        assert wanted in upper if "upper" in entry["label"] else rest in lower, entry
    for entry in labelled("rest capped"):
        assert logic_code(entry["counts"], 5, 16) == ((15, 31), "long")
    # the long chain shorter at code 8 than at code 4
    negative = labelled("long step 2 negative")
    assert len(negative) == 1 and line_steps(negative[0]["counts"])[4] < 0 < line_steps(negative[0]["counts"])[3]
    assert logic_code(negative[0]["counts"], 5, 16) == (None, "line")


def test_tie_takes_the_higher_step():
    # the target equal to the long chain's measured delay at h = 1: code 4 with fine 0, where a
    # strict comparison would give code 3 and a fine code past it
    entry = labelled("tie at upper h = 1")[0]
    counts, pair = entry["counts"], (entry["setting"], entry["ratio"])
    wanted, upper, lower = delays(counts, *pair)
    assert wanted == upper[0] and lower[2] < wanted
    assert logic_code(counts, *pair) == ((4, 0), None)
    # the rest past h = 1 equal to the short chain's delay at l = 1: code 5 with fine 0
    entry = labelled("tie at lower l = 1")[0]
    wanted, upper, lower = delays(entry["counts"], entry["setting"], entry["ratio"])
    assert upper[0] <= wanted < upper[1] and wanted - upper[0] == lower[0]
    assert logic_code(entry["counts"], entry["setting"], entry["ratio"]) == ((5, 0), None)
    for entry in labelled("tie at "):
        check_port(entry["counts"], [(entry["setting"], entry["ratio"])])


def test_port_matches_logic_code_on_count_sets():
    for entry in count_sets():
        check_port(entry["counts"], [(3, 14), (7, 18)])


def test_logic_code_failures():
    counts = window_counts(parameters())
    assert logic_code([0] + counts[1:], 5, 16) == (None, "measurement")
    assert logic_code(counts[:9] + [COUNT_MASK], 5, 16) == (None, "measurement")
    # (0, 0) and (15, 0) swapped
    assert logic_code([counts[0], counts[7]] + counts[2:7] + [counts[1]] + counts[8:], 5, 16) == (None, "line")
    # a short chain whose second step is not longer than its first, in both orders
    assert logic_code(counts[:3] + [counts[2]] + counts[4:], 5, 16) == (None, "line")
    assert logic_code(counts[:2] + [counts[3], counts[2]] + counts[4:], 5, 16) == (None, "line")
    # a long chain with code 4 at or past code 8, in both orders
    assert logic_code(counts[:5] + [counts[6]] + counts[6:], 5, 16) == (None, "line")
    assert logic_code(counts[:5] + [counts[6], counts[5]] + counts[7:], 5, 16) == (None, "line")
    # code 4 no longer than code 0
    assert logic_code(counts[:5] + [counts[1]] + counts[6:], 5, 16) == (None, "line")
    # a long chain whose third step is shorter than its second: code 8 past code 15 less code 3
    assert logic_code(counts[:6] + [counts[7] + 20] + counts[7:], 5, 16) == (None, "line")
    # (15, 31) shorter than (15, 0)
    assert logic_code(counts[:9] + [counts[7] + 40], 5, 16) == (None, "line")
    # a span of 2^22 units or more
    assert logic_code([counts[0], 16000, 15990, 15980, 15970, 15950, 15900, 9, 15000, 8], 5, 16) == (None, "line")
    assert logic_code(window_counts(parameters(line_ps=240.0)), 5, 16) == (None, "short")
    assert logic_code(window_counts(parameters(coarse_ps=4.0)), 5, 16) == ((15, 31), "long")
    assert logic_code(window_counts(parameters(coarse_ps=4.0)), 3, 16)[1] is None


@pytest.mark.parametrize("counts", [list(range(1, 10)), list(range(1, 12)), [100] * 9 + [-1],
                                    [100] * 9 + [COUNT_MASK + 1], [100] * 9 + [50.0], [100] * 9 + [True]])
def test_garbled_counts_fail(counts):
    with pytest.raises(RingError):
        logic_code(counts, 5, 16)


@pytest.mark.parametrize("text", ["", "[1, 2]", json.dumps({k: v for k, v in FIT.items() if k != "fine_ps"}),
                                  json.dumps(dict(FIT, copy_ps=-1.0)), json.dumps(dict(FIT, line_ps="fast")),
                                  json.dumps(dict(FIT, table={"16,0": 100.0})),
                                  json.dumps(dict(FIT, table={"line": 100.0}))])
def test_garbled_parameters_fail(text):
    with pytest.raises(RingError):
        RingParameters.from_json(text)


def test_case_files_read_and_round_trip():
    for corner in CORNERS:
        ring = ring_case(corner)
        assert ring.corner == corner
        assert RingParameters.from_json(ring.to_json()) == ring
        # the line spans 30 % at 4.5 GHz to 70 % at 3.5 GHz
        assert ring.pulse_ps(0, 0) < 0.3 * 4000 / 18 and ring.pulse_ps(15, 31) > 0.7 * 4000 / 14


def settled(controller):
    q = controller.q
    return q.duty_state == DUTY_IDLE and not q.remap_pending and (q.duty_done or q.duty_fail)


def port_codes(counts, pairs, start=12345):
    """Code and flags that the controller port gives after a calibration on these window counts at
    the default setting and ratio, then after a control write of each (setting, ratio)."""
    controller = Controller()
    controller.clock(0, rst_n=0)
    value = start
    windows = list(counts)
    results = []
    for pair in [None] + list(pairs):
        word = None if pair is None else (pair[0] << 8) | pair[1]
        for cycle in range(2400):
            we = int(word is not None and cycle == 0)
            counting = controller.q.count_en
            out = controller.clock(cycle & 1, count=value, we=we, addr=ADDR_CONTROL, wdata=word or 0)
            if counting and not out["count_en"]:
                value = (value + windows.pop(0)) & COUNT_MASK
            if cycle > 0 and settled(controller):
                break
        else:
            raise AssertionError(f"no end of the calibration for {counts}")
        results.append(((out["duty_coarse"], out["duty_fine"]), out["duty_done"], out["duty_fail"]))
    assert not windows
    return results


def check_port(counts, pairs):
    # a failure without a code keeps the one in force: the default after reset, else the last
    kept = (DUTY_COARSE_DEFAULT, DUTY_FINE_DEFAULT)
    for (setting, ratio), got in zip([(5, 16)] + list(pairs), port_codes(counts, pairs)):
        code, reason = logic_code(counts, setting, ratio)
        if code is None:
            assert got == (kept, 0, 1), (counts, setting, ratio, got, reason)
        else:
            assert got == (code, int(reason is None), int(reason is not None)), (counts, setting, ratio, got, reason)
        kept = got[0]


EVERY_PAIR = [(setting, ratio) for ratio in RATIOS for setting in SETTINGS]


@pytest.mark.parametrize("name", CORNERS + ("top_code",))
def test_port_matches_logic_code_on_ring_cases(name):
    check_port(window_counts(ring_case(name)), EVERY_PAIR)


def test_port_matches_logic_code_on_perturbed_and_failing_counts():
    rng = random.Random(5)
    sets = []
    for corner in CORNERS:
        base = window_counts(ring_case(corner))
        for _ in range(4):
            sets.append([count + rng.randint(-60, 60) for count in base])
    tt = window_counts(parameters())
    sets += [[0] + tt[1:], tt[:9] + [COUNT_MASK], window_counts(parameters(coarse_ps=4.0)),
             window_counts(parameters(line_ps=240.0)), [tt[0], tt[7]] + tt[2:7] + [tt[1]] + tt[8:],
             [tt[0], 16000, 15990, 15980, 15970, 15950, 15900, 9, 15000, 8],
             [1, 16382, 16000, 15000, 14000, 12000, 9000, 2, 8000, 1], [1] + window_counts(ring_case("top_code"))[1:],
             [2, 11076, 11000, 10930, 10860, 10580, 10300, 9500, 10500, 9300],
             window_counts(parameters(low_ps=5.0, bow_ps=0.0, fine_growth=0.0)),
             window_counts(first_long_step_planted(6.0)), tt[:5] + [tt[6], tt[5]] + tt[7:]]
    for _ in range(6):
        sets.append([rng.randint(1, COUNT_MASK - 1) for _ in range(10)])
    reasons = set()
    for counts in sets:
        pairs = rng.sample(EVERY_PAIR, 4) + [(7, 14), (3, 14)]
        check_port(counts, pairs)
        reasons |= {logic_code(counts, *pair)[1] for pair in pairs}
    assert {None, "measurement", "line", "short", "gap", "long"} <= reasons
