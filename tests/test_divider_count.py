import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "divider.py"
spec = importlib.util.spec_from_file_location("divider_bench", BENCH)
divider = importlib.util.module_from_spec(spec)
spec.loader.exec_module(divider)


def edges(ratio, frequency, latency, periods=3, first=None, slip=None):
    """Input edges from t = 1 ns, and fb edges after the (ratio + 1)-th and every ratio-th after it."""
    period = 1.0 / frequency
    first = ratio + 1 if first is None else first
    inputs = 1e-9 + period * np.arange(first + ratio * periods + 3)
    picks = [first - 1 + ratio * k for k in range(periods + 1)]
    if slip is not None:
        picks[slip] += 1
    return inputs, inputs[picks] + latency


def test_counts_known_answer():
    inputs, fb = edges(16, 4e9, 80e-12)
    indices = divider.counted_edges(inputs, fb, 0.25e-9)
    assert list(indices) == [17, 33, 49, 65]
    assert divider.period_counts(indices) == [17, 16, 16, 16]
    assert divider.latencies(inputs, fb, indices) == pytest.approx([80e-12] * 4)


def test_latency_longer_than_a_period_needs_the_reference():
    inputs, fb = edges(14, 9e9, 150e-12)
    indices = divider.counted_edges(inputs, fb, 1 / 9e9, latency=145e-12)
    assert divider.period_counts(indices) == [15, 14, 14, 14]
    assert divider.latencies(inputs, fb, indices) == pytest.approx([150e-12] * 4)
    # without it the last edge before fb is one too late
    assert divider.period_counts(divider.counted_edges(inputs, fb, 1 / 9e9))[0] == 16


def test_judge_passes_and_reports_worst_latency_in_both_orders():
    for slow in (90e-12, 70e-12):
        runs = {}
        for ratio in (14, 18):
            runs[(ratio, 1.8e9)] = edges(ratio, 1.8e9, 80e-12)
            late = slow if ratio == 14 else 160e-12 - slow
            runs[(ratio, 9e9)] = edges(ratio, 9e9, late + 40e-12)
        errors, latency, wrong, counts = divider.judge(runs)
        assert errors == 0 and wrong == []
        assert latency == pytest.approx(max(slow, 160e-12 - slow) + 40e-12)
        assert counts[(18, 9e9)] == [19] + [18] * divider.STEADY_PERIODS


def test_judge_catches_a_first_period_of_n():
    runs = {(16, 1.8e9): edges(16, 1.8e9, 80e-12, first=16), (16, 9e9): edges(16, 9e9, 80e-12)}
    errors, _, wrong, counts = divider.judge(runs)
    assert errors == 1 and wrong == [16]
    assert counts[(16, 1.8e9)] == [16] * (divider.STEADY_PERIODS + 1)
    runs = {(16, 1.8e9): edges(16, 1.8e9, 80e-12), (16, 9e9): edges(16, 9e9, 80e-12, first=16)}
    assert divider.judge(runs)[0] == 1


def test_judge_catches_a_first_period_of_n_plus_2():
    runs = {(15, 1.8e9): edges(15, 1.8e9, 80e-12), (15, 9e9): edges(15, 9e9, 80e-12, first=17)}
    assert divider.judge(runs)[:3:2] == (1, [15])


def test_judge_catches_a_slipped_period_in_either_order():
    for bad in (14, 18):
        runs = {}
        for ratio in (14, 18):
            slip = 2 if ratio == bad else None
            runs[(ratio, 1.8e9)] = edges(ratio, 1.8e9, 80e-12)
            runs[(ratio, 9e9)] = edges(ratio, 9e9, 80e-12, slip=slip)
        errors, _, wrong, _ = divider.judge(runs)
        assert errors == 1 and wrong == [bad]


def test_judge_catches_a_start_glitch_on_fb():
    inputs, fb = edges(17, 1.8e9, 80e-12)
    glitch = np.concatenate(([inputs[0] + 80e-12], fb))
    runs = {(17, 1.8e9): (inputs, glitch), (17, 9e9): edges(17, 9e9, 80e-12)}
    assert divider.judge(runs)[0] == 1


def test_judge_counts_an_fb_edge_before_any_input_edge():
    inputs, fb = edges(16, 9e9, 80e-12)
    early = np.concatenate(([inputs[0] - 1e-9], fb))
    runs = {(16, 1.8e9): edges(16, 1.8e9, 80e-12), (16, 9e9): (inputs, early)}
    errors, _, wrong, counts = divider.judge(runs)
    assert errors == 1 and wrong == [16] and counts[(16, 9e9)] == []


def test_judge_counts_a_ratio_with_too_few_fb_edges():
    inputs, fb = edges(15, 1.8e9, 80e-12)
    runs = {(15, 1.8e9): (inputs, fb[:2]), (15, 9e9): edges(15, 9e9, 80e-12)}
    assert divider.judge(runs)[0] == 1
    runs = {(15, 1.8e9): (inputs, fb[:0]), (15, 9e9): edges(15, 9e9, 80e-12)}
    assert divider.judge(runs)[0] == 1


def test_missing_or_garbled_input_fails():
    inputs, fb = edges(16, 4e9, 80e-12)
    with pytest.raises(divider.CountError):
        divider.counted_edges(inputs, fb[::-1], 0.25e-9)
    with pytest.raises(divider.CountError):
        divider.counted_edges(inputs[:0], fb, 0.25e-9)
    with pytest.raises(divider.CountError):
        divider.counted_edges(inputs, fb - 5e-9, 0.25e-9)
    with pytest.raises(divider.CountError):
        divider.counted_edges(inputs[:20], fb, 0.25e-9, latency=80e-12)
    with pytest.raises(divider.CountError):
        divider.counted_edges(inputs, np.array([fb[0], np.nan]), 0.25e-9)
    with pytest.raises(divider.CountError):
        divider.period_counts([])
    with pytest.raises(divider.CountError):
        divider.judge({})
    with pytest.raises(divider.CountError):
        divider.judge({(16, 1.8e9): (inputs, fb), (17, 9e9): edges(17, 9e9, 80e-12)})


def test_high_times():
    t = np.linspace(0, 10e-9, 10001)
    v = np.where((t % 2e-9) < 0.5e-9, 0.7, 0.0)
    widths = divider.high_times(t, v, 0.35, 1e-9)
    assert widths == pytest.approx(np.full(widths.size, 0.5e-9), abs=2e-12)
    with pytest.raises(divider.CountError):
        divider.high_times(t, np.zeros_like(t), 0.35, 0.0)
