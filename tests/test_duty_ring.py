import json

import pytest

from model.duty_ring import (COUNT_MASK, DutyRing, RingError, RingParameters, logic_code,
                             window_counts)

FIT = {"corner": "tt", "copy_ps": 100.0, "line_ps": 140.0, "coarse_ps": 17.0, "fine_ps": 0.62,
       "fine_growth": 0.001, "bow_ps": 0.012}


def parameters(**changes):
    data = dict(FIT)
    data.update(changes)
    return RingParameters.from_json(json.dumps(data))


def outputs(cal=1, copy=0, coarse=0, fine=0, count_en=1):
    return {"duty_cal": cal, "duty_copy": copy, "duty_coarse": coarse, "duty_fine": fine, "count_en": count_en}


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


def test_logic_code_known_answer():
    counts = window_counts(parameters())
    assert counts == [10240, 7314, 2592, 6431]
    # y = 8192 + 6553 - 9175 = 5570; 15 y / 16715 = 4 rest 16690; round(31 x 16690 / (15 x 1260)) = 27
    assert logic_code(counts, 5, 16) == ((4, 27), None)
    assert logic_code(counts, 7, 14)[0] > logic_code(counts, 3, 18)[0]


def test_logic_code_failures():
    counts = window_counts(parameters())
    assert logic_code([0] + counts[1:], 5, 16) == (None, "measurement")
    assert logic_code(counts[:3] + [COUNT_MASK], 5, 16) == (None, "measurement")
    assert logic_code([counts[0], counts[2], counts[1], counts[3]], 5, 16) == (None, "line")
    assert logic_code(window_counts(parameters(line_ps=240.0)), 5, 16) == ((0, 0), "short")
    assert logic_code(window_counts(parameters(coarse_ps=4.0)), 5, 16) == ((15, 31), "long")
    assert logic_code(window_counts(parameters(coarse_ps=4.0)), 3, 16)[1] is None


@pytest.mark.parametrize("text", ["", "[1, 2]", json.dumps({k: v for k, v in FIT.items() if k != "fine_ps"}),
                                  json.dumps(dict(FIT, copy_ps=-1.0)), json.dumps(dict(FIT, line_ps="fast")),
                                  json.dumps(dict(FIT, table={"16,0": 100.0})),
                                  json.dumps(dict(FIT, table={"line": 100.0}))])
def test_garbled_parameters_fail(text):
    with pytest.raises(RingError):
        RingParameters.from_json(text)


def test_case_files_read_and_round_trip():
    from pathlib import Path

    for corner in ("tt", "ss_hot", "ff_cold"):
        ring = RingParameters.read(Path(__file__).parent / "cases" / f"duty_ring_{corner}.json")
        assert ring.corner == corner
        assert RingParameters.from_json(ring.to_json()) == ring
        # the line spans 30 % at 4.5 GHz to 70 % at 3.5 GHz
        assert ring.pulse_ps(0, 0) < 0.3 * 4000 / 18 and ring.pulse_ps(15, 31) > 0.7 * 4000 / 14
