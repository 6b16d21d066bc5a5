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


def test_sweep_plan_one_way():
    plan, tested = arbiter.sweep_plan([2, -3], both_ways=False)
    assert plan == [-arbiter.PRIME_PS, -3, 2]
    assert tested == [False, True, True]


def test_cycle_results_at_a_short_period():
    period = 1e-9
    saved = arbiter.PERIOD
    try:
        arbiter.PERIOD = period
        t, ref, fb = clocks([-2.0, 4.0])
    finally:
        arbiter.PERIOD = saved
    lead = np.zeros_like(t)
    lead = lead + ramp(t, arbiter.FIRST_EDGE + 50e-12)
    lead = lead - ramp(t, arbiter.FIRST_EDGE + period + 50e-12)
    results = arbiter.cycle_results(t, ref, fb, lead, VDD, 2, period=period, settle_limit=0.45e-9)
    assert [r["decision"] for r in results] == [True, False]
    assert [round(r["delta"] * 1e12, 2) for r in results] == [-2.0, 4.0]
    assert results[1]["change"] == pytest.approx(51e-12, abs=0.5e-12)
    with pytest.raises(MeasureError):
        arbiter.cycle_results(t, ref, fb, lead, VDD, 2, period=period, settle_limit=1e-9)


def test_worst_seed_in_both_orders():
    offsets = {1: 0.5, 2: -3.25, 3: 2.0, 4: 3.0}
    assert arbiter.worst(offsets) == (2, -3.25)
    assert arbiter.worst(dict(reversed(list(offsets.items())))) == (2, -3.25)
    assert arbiter.worst({5: 1.0, 6: -0.5}) == (5, 1.0)
    assert arbiter.worst({6: -0.5, 5: 1.0}) == (5, 1.0)


def test_worst_seed_refuses_missing_or_garbled_offsets():
    with pytest.raises(MeasureError):
        arbiter.worst({})
    with pytest.raises(MeasureError):
        arbiter.worst({1: 0.5, 2: float("nan")})


def test_restart_delays_from_each_rise_of_run():
    t = np.arange(0, 30e-9, 0.5e-12)
    points = arbiter.restart_points(0.4e-9, 10e-9, 8e-9)
    times = [p[0] for p in points]
    run = np.interp(t, times, [VDD if v == "{vdd}" else 0.0 for _, v in points])
    outp = np.zeros_like(t)
    period = 250e-12
    # run crosses vdd/2 halfway up its edge, the test ramp halfway through EDGE
    half = arbiter.dco_tuning.RUN_EDGE / 2
    for first, count in ((times[1] + half + 45e-12, 20), (times[-2] + half + 42e-12, 40)):
        for k in range(count):
            start = first + k * period - EDGE / 2
            outp = outp + ramp(t, start) - ramp(t, start + period / 2)
    fresh, again = arbiter.restart_delays(t, run, outp, VDD)
    assert fresh == pytest.approx(45e-12, abs=0.5e-12)
    assert again == pytest.approx(42e-12, abs=0.5e-12)
    with pytest.raises(MeasureError):
        arbiter.restart_delays(t, np.zeros_like(t), outp, VDD)
    with pytest.raises(MeasureError):
        arbiter.restart_delays(t, run, np.where(t > times[-1], 0.0, outp), VDD)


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


def test_narrowest_pulse_in_either_wave():
    t = np.arange(0, 3e-9, STEP)
    wide = ramp(t, 0.5e-9) - ramp(t, 0.5e-9 + 250e-12)
    narrow = ramp(t, 0.5e-9) - ramp(t, 0.5e-9 + 180e-12) + ramp(t, 2e-9) - ramp(t, 2e-9 + 300e-12)
    assert arbiter.narrowest_pulse(t, (wide, narrow), VDD) == pytest.approx(180e-12, abs=0.5e-12)
    assert arbiter.narrowest_pulse(t, (narrow, wide), VDD) == pytest.approx(180e-12, abs=0.5e-12)
    with pytest.raises(MeasureError):
        arbiter.narrowest_pulse(t, (np.zeros_like(t), ramp(t, 1e-9)), VDD)


def test_covering_middles_keeps_codes_within_a_step_of_the_range():
    middles = [2.0e9, 2.4e9, 2.8e9, 3.2e9, 3.6e9, 4.0e9, 4.4e9, 4.8e9, 5.3e9]
    assert arbiter.covering_middles(middles) == (3, 4, 5, 6, 7)
    with pytest.raises(MeasureError):
        arbiter.covering_middles(middles[::-1])
    with pytest.raises(MeasureError):
        arbiter.covering_middles([1.0e9, 1.2e9, 1.4e9])


def test_with_max_step_sets_the_one_transient():
    deck = "title\n.control\ntran 1p 2.6n 0 1p uic\nmeas tran x find v(a) at=1n\n.endc\n"
    assert "tran 1p 2.6n 0 2.5e-12 uic\n" in arbiter.with_max_step(deck, 2.5e-12)
    assert "meas tran x" in arbiter.with_max_step(deck, 2.5e-12)
    with pytest.raises(arbiter.spice.SimError):
        arbiter.with_max_step(deck.replace("tran 1p 2.6n 0 1p uic\n", ""), 2.5e-12)
    with pytest.raises(arbiter.spice.SimError):
        arbiter.with_max_step(deck + "tran 1p 2n 0 1p\n", 2.5e-12)
    with pytest.raises(arbiter.spice.SimError):
        arbiter.with_max_step(deck.replace("tran 1p 2.6n 0 1p uic", "tran 1p 2.6n"), 2.5e-12)


def test_model_coarse_points_fit_the_seed_period():
    plan, tested = arbiter.sweep_plan(arbiter.MODEL_COARSE_PS, both_ways=False)
    assert tested.count(True) == len(arbiter.MODEL_COARSE_PS)
    ref, fb = arbiter.schedule(plan, arbiter.SEED_PERIOD)
    arbiter.clock_pwl(fb, ref[-1] + arbiter.SEED_PERIOD, period=arbiter.SEED_PERIOD)
    assert min(arbiter.MODEL_COARSE_PS) < 0 < max(arbiter.MODEL_COARSE_PS)
