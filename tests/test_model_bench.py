import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model import parameters

SPEC = importlib.util.spec_from_file_location(
    "model_bench", Path(__file__).resolve().parent.parent / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

PS = 1e-12


def edges(start, period, count, phase=0.0):
    return start + phase + period * np.arange(count)


def test_segment_period_reads_two_periods_after_the_settle():
    settled, end = 1040 * PS, 1040 * PS + 2.6 * 250 * PS
    # a slow period before the settled code must not leak in
    rises = np.concatenate([edges(0.0, 260 * PS, 4), edges(1050 * PS, 250 * PS, 4)])
    falls = rises + 125 * PS
    found = bench.segment_period([rises, falls, falls + 2 * PS, rises + 2 * PS], settled, end)
    assert found == pytest.approx(250 * PS)


def test_segment_period_averages_the_edge_types():
    settled, end = 0.0, 2.6 * 250 * PS
    one = edges(50 * PS, 250.0 * PS, 3)
    other = edges(60 * PS, 250.2 * PS, 3)
    assert bench.segment_period([one, other], settled, end) == pytest.approx(250.1 * PS)


def test_segment_period_fails_without_two_periods():
    settled, end = 0.0, 1.5 * 250 * PS
    with pytest.raises(bench.BenchError):
        bench.segment_period([edges(50 * PS, 250 * PS, 2)], settled, end)


def test_sweep_plan_lengths():
    plan = bench.sweep_plan([(1, 2, 3), (1, 2, 4)], [250 * PS, 300 * PS], 1e-9, 1.1, 1.0)
    assert plan[0][1] == 1e-9
    assert plan[0][3] - plan[0][1] == pytest.approx(bench.SETTLE + 275 * PS)
    assert plan[0][2] - plan[0][3] == pytest.approx(bench.SEGMENT_PERIODS * 275 * PS)
    assert plan[1][1] == plan[0][2]
    with pytest.raises(bench.BenchError):
        bench.sweep_plan([(1, 2, 3)], [], 0.0, 1.0)


def test_gray_order_moves_one_bit_a_step_and_tables_come_back_by_code():
    order = bench.gray(64)
    assert sorted(order) == list(range(64))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(order, order[1:]))
    periods = [(250 - 0.1 * code) * PS for code in order]
    assert bench.by_code(order, periods) == pytest.approx([250 - 0.1 * code for code in range(64)])
    with pytest.raises(bench.BenchError):
        bench.by_code([0, 0], [1.0, 2.0])


def test_code_sources_drive_moving_bits_alone():
    plan = bench.sweep_plan([(11, 16, f) for f in (0, 1, 2, 3)], [250 * PS] * 4, 1e-9, 1.0)
    text, ports = bench.code_sources(plan, 0.7, "driver")
    names = ports.split()
    assert len(names) == 15
    assert names[-2:] == ["fine1", "fine0"]
    assert "vcode_fine0 " in text and "vcode_fine2 " not in text
    assert names[0] == "code_held1" and names[1] == "code_held0"
    # fine0 toggles at each of the three changes, centred on them
    body = text.split("vcode_fine0 ")[1].split("pwl(")[1].split(")")[0].split()
    times, levels = [float(t) for t in body[::2]], [float(v) for v in body[1::2]]
    assert levels == [0, 0, 0.7, 0.7, 0, 0, 0.7]
    for (_, change, _, _), t in zip(plan[1:], times[1::2]):
        assert t == pytest.approx(change - bench.CODE_EDGE / 2)


def test_sweep_points_pick_the_ends_and_the_middle():
    coarse = [500.0 - 20.0 * c for c in range(16)]
    medium, fine = bench.sweep_points(coarse)
    periods = [coarse[c] for c in medium]
    assert len(medium) == 3
    assert min(abs(p - 1e12 / 3.5e9) for p in periods) < 10
    assert min(abs(p - 1e12 / 4.5e9) for p in periods) < 10
    assert [c for c, _ in fine] == [medium[0], medium[-1]]


def test_covering_fails_when_nothing_reaches_the_output_range():
    with pytest.raises(bench.BenchError):
        bench.covering([600.0] * 16)


def test_random_codes_are_seeded_and_inside_the_covering_codes():
    first = bench.random_codes([9, 10, 11])
    assert first == bench.random_codes([9, 10, 11])
    assert len(first) == 20 and all(c in (9, 10, 11) and 0 <= m < 32 and 0 <= f < 64 for c, m, f in first)


def test_composition_error_is_composed_less_measured():
    p = parameters.ideal()
    code = (12, 9, 15)
    assert bench.composition_errors(p, [(code, p.period_ps(*code) + 0.3)]) == [pytest.approx(-0.3)]
    with pytest.raises(bench.BenchError):
        bench.composition_errors(p, [])


def test_pick_takes_either_name_and_fails_on_none():
    assert bench.pick({"release": 12.0}, "release_ps", "release") == 12.0
    assert bench.pick({"release_flop": 9.0, "release": 12.0}, "release_flop") == 9.0
    with pytest.raises(bench.BenchError):
        bench.pick({"other": 1.0}, "release_ps", "release")


def test_a_step_of_a_top_bit_waits_a_period():
    codes = [(11, 16, 15), (11, 16, 16), (11, 16, 48), (11, 16, 49)]
    assert [bench.moves_top_bit(a, b) for a, b in zip(codes, codes[1:])] == [True, True, False]
    plan = bench.sweep_plan(codes, [250 * PS] * 4, 0.0, 1.0)
    waits = [(settled - change) / PS for _, change, _, settled in plan]
    assert waits == pytest.approx([40.0, 290.0, 290.0, 40.0])


def test_sweep_points_give_three_medium_codes_where_the_range_fits_two():
    # only codes 14 and 15 lie near the output range, as at ss_hot
    coarse = [900.0 - 40.0 * c for c in range(15)] + [260.0]
    coarse[14] = 300.0
    medium, fine = bench.sweep_points(coarse)
    assert len(set(medium)) == 3 and {14, 15} <= set(medium)
    assert [c for c, _ in fine] == [14, 15]
