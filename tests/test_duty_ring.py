import dataclasses
import json
import random
from pathlib import Path

import pytest

from model.controller import ADDR_CONTROL, DUTY_COARSE_DEFAULT, DUTY_FINE_DEFAULT, DUTY_IDLE, Controller
from model.duty_ring import (COUNT_MASK, K, WINDOW_CYCLES, DutyRing, RingError, RingParameters, logic_code,
                             window_codes, window_counts)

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
    return [2 ** (K + 8) // count for count in counts]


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


def test_window_counts_and_wrap():
    ring = DutyRing(parameters(), start=12345)
    assert ring.cycle(outputs(count_en=0)) == 12345
    for _ in range(256):
        ring.cycle(outputs(copy=1))
    after = ring.cycle(outputs(count_en=0))
    assert after == (12345 + 10240) & COUNT_MASK == 6201
    assert ring.windows == [{"copy": 1, "coarse": 0, "fine": 0, "cycles": 256, "count": 10240}]

    # a window of the line at (15, 0), 395 ps
    for _ in range(256):
        ring.cycle(outputs(coarse=15))
    assert (ring.cycle(outputs(count_en=0)) - after) & COUNT_MASK == 2592
    # no count without cal
    for _ in range(10):
        ring.cycle(outputs(cal=0))
    assert len(ring.windows) == 2


def test_window_codes_and_counts():
    assert window_codes() == [(True, 0, 0), (False, 0, 0), (False, 15, 0), (False, 0, 31), (False, 15, 31)]
    # (15, 31) runs 140 + 255 + 31 x 0.62 x 1.015 = 414.508 ps
    assert window_counts(parameters()) == [10240, 7314, 2592, 6431, 2470]
    # a 75 ps ring counts 13,653 in 256 cycles, and 13,653 x 2 wraps
    assert window_counts(parameters(copy_ps=75.0))[0] == 13653
    assert window_counts(parameters(copy_ps=37.5))[0] == 27306 & COUNT_MASK


def test_logic_code_known_answer():
    counts = window_counts(parameters())
    # periods 6553, 9175, 25890, 10435 and 27169; y = 8192 + 6553 - 9175 = 5570, and
    # 15 y / 16715 = 4 rest 16690; S = 11 x 1260 + 4 x 1279 = 18976, round(31 x 16690 / S) = 27
    assert periods(counts) == [6553, 9175, 25890, 10435, 27169]
    assert logic_code(counts, 5, 16) == ((4, 27), None)
    assert logic_code(counts, 7, 14)[0] > logic_code(counts, 3, 18)[0]


def test_top_code_finishes_at_coarse_15():
    ring = ring_case("top_code")
    counts = window_counts(ring)
    copy, low, high, _, _ = periods(counts)
    pulse = round(2 ** K * 7 / 140)
    assert 15 * (pulse + copy - low) // (high - low) == 16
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


def counter_share_ps(ring, code):
    """Largest pulse error at a code that the counts' floor can make: each window's period reads up
    to T^2 / (w Tref - T) long, weighted as the logic interpolates it, against the copy's."""
    coarse, fine = code
    a, b = coarse / 15, fine / 31
    weights = [(1 - a) * (1 - b), a * (1 - b), (1 - a) * b, a * b]
    share = [ring.period_ps(*window) ** 2 / (WINDOW_CYCLES * REFERENCE_PS - ring.period_ps(*window))
             for window in window_codes()]
    return max(sum(w * s for w, s in zip(weights, share[1:])), share[0])


@pytest.mark.parametrize("corner", CORNERS)
def test_growing_fine_step_is_interpolated(corner):
    # a line linear in each code, with the fine step 2.5 % longer a coarse code
    ring = dataclasses.replace(ring_case(corner), fine_growth=0.025, bow_ps=0.0)
    counts = window_counts(ring)
    for setting in SETTINGS:
        for ratio in RATIOS:
            code, reason = logic_code(counts, setting, ratio)
            assert reason is None, (setting, ratio, reason)
            step = ring.fine_ps * (1 + ring.fine_growth * code[0])
            error = ring.pulse_ps(*code) - wanted_ps(setting, ratio)
            assert abs(error) <= 0.5 * step + counter_share_ps(ring, code), (setting, ratio, code, error)


def test_fine_span_at_coarse_0_alone_misses():
    # the same line read as if the fine span were that at coarse 0: 50 % at N = 16 at tt
    ring = dataclasses.replace(ring_case("tt"), fine_growth=0.025, bow_ps=0.0)
    counts = window_counts(ring)
    flat = counts[:4] + [2 ** (K + 8) // (periods(counts)[2] + periods(counts)[3] - periods(counts)[1])]
    code, _ = logic_code(counts, 5, 16)
    flat_code, _ = logic_code(flat, 5, 16)
    assert code[0] == flat_code[0] and flat_code[1] > code[1]
    assert ring.pulse_ps(*flat_code) - wanted_ps(5, 16) > 1.0
    assert abs(ring.pulse_ps(*code) - wanted_ps(5, 16)) < 0.5


def test_logic_code_failures():
    counts = window_counts(parameters())
    assert logic_code([0] + counts[1:], 5, 16) == (None, "measurement")
    assert logic_code(counts[:4] + [COUNT_MASK], 5, 16) == (None, "measurement")
    assert logic_code([counts[0], counts[2], counts[1], counts[3], counts[4]], 5, 16) == (None, "line")
    # (15, 31) shorter than (15, 0)
    assert logic_code(counts[:4] + [counts[2] + 40], 5, 16) == (None, "line")
    # a span of 2^22 units or more
    assert logic_code([counts[0], 16000, 15, 15000, 14], 5, 16) == (None, "line")
    assert logic_code(window_counts(parameters(line_ps=240.0)), 5, 16) == ((0, 0), "short")
    assert logic_code(window_counts(parameters(coarse_ps=4.0)), 5, 16) == ((15, 31), "long")
    assert logic_code(window_counts(parameters(coarse_ps=4.0)), 3, 16)[1] is None


@pytest.mark.parametrize("counts", [[1, 2, 3, 4], [1, 2, 3, 4, 5, 6], [100, 200, 300, 400, -1],
                                    [100, 200, 300, 400, COUNT_MASK + 1], [100, 200, 300, 400, 50.0],
                                    [100, 200, 300, 400, True]])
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
        for cycle in range(2000):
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
    for (setting, ratio), got in zip([(5, 16)] + list(pairs), port_codes(counts, pairs)):
        code, reason = logic_code(counts, setting, ratio)
        if code is None:
            assert got == ((DUTY_COARSE_DEFAULT, DUTY_FINE_DEFAULT), 0, 1), (counts, setting, ratio, got, reason)
        else:
            assert got == (code, int(reason is None), int(reason is not None)), (counts, setting, ratio, got, reason)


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
    sets += [[0] + tt[1:], tt[:4] + [COUNT_MASK], window_counts(parameters(coarse_ps=4.0)),
             window_counts(parameters(line_ps=240.0)), [tt[0], tt[2], tt[1], tt[3], tt[4]],
             [tt[0], 16000, 15, 15000, 14], [1, 16382, 2, 8000, 1],
             [1] + window_counts(ring_case("top_code"))[1:], [2, 11076, 17, 19, 10]]
    for _ in range(6):
        sets.append([rng.randint(1, COUNT_MASK - 1) for _ in range(5)])
    reasons = set()
    for counts in sets:
        pairs = rng.sample(EVERY_PAIR, 4) + [(7, 14)]
        check_port(counts, pairs)
        reasons |= {logic_code(counts, *pair)[1] for pair in pairs}
    assert {None, "measurement", "line", "short", "long"} <= reasons
