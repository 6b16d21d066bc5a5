import importlib.util
from pathlib import Path

import numpy as np
import pytest

from medal.measure import MeasureError

SPEC = importlib.util.spec_from_file_location(
    "arbiter_bench", Path(__file__).resolve().parent.parent / "benches" / "arbiter.py")
arbiter = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(arbiter)

VDD = 0.7
STEP = 0.25e-12
EDGE = 10e-12


def ramp(t, start, rising=True):
    level = np.clip((t - start) / EDGE, 0, 1)
    return VDD * (level if rising else 1 - level)


def clocks(deltas_ps):
    """ref and fb rising every PERIOD from 1 ns, fb offset by delta, high for half a period."""
    t = np.arange(0, (len(deltas_ps) + 1) * arbiter.PERIOD, STEP)
    ref = np.zeros_like(t)
    fb = np.zeros_like(t)
    for k, delta in enumerate(deltas_ps):
        start = arbiter.FIRST_EDGE + k * arbiter.PERIOD
        for wave, edge in ((ref, start), (fb, start + delta * 1e-12)):
            wave += ramp(t, edge - EDGE / 2) - ramp(t, edge - EDGE / 2 + arbiter.PERIOD / 2)
    return t, ref, fb


def lead_wave(t, decisions, delay):
    """lead moving to each new decision `delay` after the reference edge of its cycle."""
    lead = np.zeros_like(t)
    state = False
    for k, decision in enumerate(decisions):
        if decision != state:
            step = ramp(t, arbiter.FIRST_EDGE + k * arbiter.PERIOD + delay)
            lead = lead + (step if decision else -step)
            state = decision
    return lead


def test_cycle_results_sign_and_settle():
    t, ref, fb = clocks([3.0, -5.0, 1.0])
    lead = lead_wave(t, [False, True, False], 60e-12)
    results = arbiter.cycle_results(t, ref, fb, lead, VDD, 3)
    assert [round(r["delta"] * 1e12, 2) for r in results] == [3.0, -5.0, 1.0]
    assert [r["decision"] for r in results] == [False, True, False]
    assert all(r["settled"] for r in results)
    # settles 60 ps after ref plus 90 % of a 10 ps edge, measured from the later edge
    assert results[1]["settle"] == pytest.approx(69e-12, abs=0.5e-12)
    assert results[2]["settle"] == pytest.approx(69e-12 - 1e-12, abs=0.5e-12)
    assert results[0]["change"] is None
    assert results[1]["change"] == pytest.approx(61e-12, abs=0.5e-12)


def test_cycle_results_unsettled_decision():
    t, ref, fb = clocks([0.5, 0.5])
    lead = lead_wave(t, [False, False], 60e-12)
    lead = np.where(t > arbiter.FIRST_EDGE + arbiter.PERIOD, VDD / 2, lead)
    results = arbiter.cycle_results(t, ref, fb, lead, VDD, 2)
    assert results[0]["settled"]
    assert not results[1]["settled"]


def test_cycle_results_missing_edge_fails():
    t, ref, fb = clocks([1.0, 1.0, 1.0])
    fb = np.where(t > arbiter.FIRST_EDGE + 1.5 * arbiter.PERIOD, 0.0, fb)
    with pytest.raises(MeasureError):
        arbiter.cycle_results(t, ref, fb, np.zeros_like(t), VDD, 3)


def test_cycle_results_short_record_fails():
    t, ref, fb = clocks([1.0])
    keep = t < arbiter.FIRST_EDGE + 0.5e-9
    with pytest.raises(MeasureError):
        arbiter.cycle_results(t[keep], ref[keep], fb[keep], np.zeros(keep.sum()), VDD, 1)


def result(delta_ps, decision, settled=True):
    return {"delta": delta_ps * 1e-12, "decision": decision, "settled": settled, "settle": 0.0,
            "change": None}


def test_bracket_clean_switch_in_both_orders():
    rows = [result(-2, True), result(-0.5, True), result(0.25, False), result(2, False)]
    for order in (rows, rows[::-1]):
        low, high = arbiter.bracket(order)
        assert low == pytest.approx(-0.5e-12)
        assert high == pytest.approx(0.25e-12)


def test_bracket_widens_over_unrepeatable_and_unsettled_points():
    rows = [result(-2, True), result(-0.5, True), result(-0.3, False), result(-0.1, True),
            result(0.25, False), result(2, False)]
    low, high = arbiter.bracket(rows)
    assert low == pytest.approx(-0.5e-12)
    assert high == pytest.approx(0.25e-12)
    rows.append(result(1.0, False, settled=False))
    assert arbiter.bracket(rows)[1] == pytest.approx(1.0e-12)


def test_bracket_without_a_switch_fails():
    with pytest.raises(MeasureError):
        arbiter.bracket([result(-1, True), result(1, True)])
    with pytest.raises(MeasureError):
        arbiter.bracket([])


def test_sweep_plan_meets_each_point_from_both_sides():
    plan, tested = arbiter.sweep_plan([1, -1, 0])
    assert plan == [-arbiter.PRIME_PS, -1, 0, 1, arbiter.PRIME_PS, 1, 0, -1]
    assert tested == [False, True, True, True, False, True, True, True]


def test_clock_pwl_refuses_overlapping_edges():
    text = arbiter.clock_pwl([1e-9], 6e-9)
    assert text.split()[:2] == ["0.000000e+00", "{vdd}"]
    with pytest.raises(ValueError):
        arbiter.clock_pwl([1e-9, 1e-9 + 1e-12], 9e-9)


def test_residuals_pick_the_larger_side():
    shortest, longest, worst = arbiter.residuals(140.0, 20.0, (40.0, 50.0), (70.0, 80.0), -2.5)
    assert (shortest, longest) == (127.5, 147.5)
    assert worst == pytest.approx(12.5)
    assert arbiter.residuals(120.0, 20.0, (40.0, 50.0), (70.0, 80.0), -2.5)[2] == pytest.approx(-27.5)


def test_residuals_refuse_swapped_ranges():
    with pytest.raises(MeasureError):
        arbiter.residuals(140.0, 20.0, (50.0, 40.0), (70.0, 80.0), 0.0)
    with pytest.raises(MeasureError):
        arbiter.residuals(140.0, 20.0, (40.0, 50.0), (80.0, 70.0), 0.0)


def test_first_latency_counts_from_the_edge_after_the_ratio():
    period = 250e-12
    edges = 1e-9 + period * np.arange(20)
    fb = np.array([edges[16] + 70e-12])
    assert arbiter.first_latency(edges, fb, 16, period) == pytest.approx(70e-12)
    with pytest.raises(MeasureError):
        arbiter.first_latency(edges, fb, 15, period)
    with pytest.raises(MeasureError):
        arbiter.first_latency(edges, np.array([]), 16, period)
