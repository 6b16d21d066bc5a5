import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "divider.py"
CASES = Path(__file__).resolve().parent / "cases"
spec = importlib.util.spec_from_file_location("divider_bench", BENCH)
divider = importlib.util.module_from_spec(spec)
spec.loader.exec_module(divider)

VDD = 0.7


def edges(ratio, frequency, latency, periods=None, first=None, slip=None):
    """Input edges from t = 1 ns, and fb edges after the (ratio + 1)-th and every ratio-th after it."""
    periods = divider.STEADY_PERIODS if periods is None else periods
    period = 1.0 / frequency
    first = ratio + 1 if first is None else first
    inputs = 1e-9 + period * np.arange(first + ratio * periods + 3)
    picks = [first - 1 + ratio * k for k in range(periods + 1)]
    if slip is not None:
        picks[slip] += 1
    return inputs, inputs[picks] + latency


def test_counts_known_answer():
    inputs, fb = edges(16, 4e9, 80e-12, periods=3)
    indices = divider.counted_edges(inputs, fb, 0.25e-9)
    assert list(indices) == [17, 33, 49, 65]
    assert divider.period_counts(indices) == [17, 16, 16, 16]
    assert divider.latencies(inputs, fb, indices) == pytest.approx([80e-12] * 4)


def test_count_of_twice_the_ratio_is_wrong():
    inputs, fb = edges(16, 4e9, 80e-12, periods=1)
    doubled = edges(32, 4e9, 80e-12, periods=1)
    runs = {(16, 2e9): edges(16, 2e9, 80e-12), (16, 4e9): doubled}
    errors, _, wrong, counts = divider.judge(runs)
    assert errors == 1 and wrong == [16] and counts[(16, 4e9)] == [33, 32]
    assert divider.judge({(16, 2e9): edges(16, 2e9, 80e-12), (16, 4e9): (inputs, fb)})[0] == 0


def test_falling_fb_edges_do_not_count_as_rising():
    sample = np.arange(3500)
    t = sample * 1e-12
    v = np.where((sample % 1000) < 300, VDD, 0.0)
    up = divider.rises(t, v, VDD / 2)
    assert up == pytest.approx([1e-9, 2e-9, 3e-9], abs=1e-12)


def test_latency_longer_than_a_period_needs_the_reference():
    inputs, fb = edges(14, 9e9, 150e-12, periods=3)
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
            slip = 1 if ratio == bad else None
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
    runs = {(15, 1.8e9): (inputs, fb[:1]), (15, 9e9): edges(15, 9e9, 80e-12)}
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
        divider.counted_edges(inputs[:10], fb, 0.25e-9, latency=80e-12)
    with pytest.raises(divider.CountError):
        divider.counted_edges(inputs, np.array([fb[0], np.nan]), 0.25e-9)
    with pytest.raises(divider.CountError):
        divider.period_counts([])
    with pytest.raises(divider.CountError):
        divider.judge({})
    with pytest.raises(divider.CountError):
        divider.judge({(16, 1.8e9): (inputs, fb), (17, 9e9): edges(17, 9e9, 80e-12)})


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(divider.CountError):
        divider.read_record(tmp_path / "absent.dat")
    with pytest.raises(divider.CountError):
        divider.read_record(CASES / "divider_garbled.dat")
    with pytest.raises(divider.CountError, match="v\\(fb\\)"):
        divider.read_record(CASES / "divider_no_fb.dat")


def test_high_times():
    t = np.linspace(0, 10e-9, 10001)
    v = np.where((t % 2e-9) < 0.5e-9, VDD, 0.0)
    widths = divider.high_times(t, v, VDD / 2, 1e-9)
    assert widths == pytest.approx(np.full(widths.size, 0.5e-9), abs=2e-12)
    with pytest.raises(divider.CountError):
        divider.high_times(t, np.zeros_like(t), VDD / 2, 0.0)


def test_schedule_and_clock_known_answer():
    period = 0.25e-9
    plan = divider.schedule([14, 18], period)
    first, second = plan
    assert first["clear_fall"] == pytest.approx(divider.CLEAR_HOLD)
    assert first["release"] == pytest.approx(divider.CLEAR_HOLD + divider.RELEASE_DELAY)
    cycles = 14 + 1 + 14 * divider.STEADY_PERIODS + divider.TAIL_PERIODS
    assert first["end"] == pytest.approx(first["release"] + cycles * period + divider.TAIL)
    assert second["start"] == first["end"]
    points = divider.clock_points(plan, period, period / 6)
    starts = [t for (t, v), (_, after) in zip(points[:-1], points[1:]) if v == 0 and after == "{vdd}"]
    inside = [t for t in starts if first["release"] <= t < first["end"]]
    assert len(inside) == int((first["end"] - first["release"]) / period)
    assert inside[0] == pytest.approx(first["release"])
    assert np.diff(inside) == pytest.approx(np.full(len(inside) - 1, period))
    # the clock rests between the end of one interval and the release of the next
    assert not [t for t in starts if first["end"] <= t < second["release"]]
    with pytest.raises(divider.CountError):
        divider.schedule([7], period)


def test_ratio_bits_and_controls_follow_the_plan():
    assert divider.bits(14) == [0, 1, 1, 1, 0]
    assert divider.bits(17) == [1, 0, 0, 0, 1]
    plan = divider.schedule([14, 17], 0.25e-9)
    ratio4 = divider.levels(plan, lambda i: divider.bits(i["ratio"])[0], 0)
    assert ratio4[0] == (0.0, 0)
    assert ratio4[-1][1] == 1 and ratio4[-2][0] == pytest.approx(plan[1]["start"] + divider.RATIO_CHANGE)
    clear = divider.clear_points(plan)
    falls = [t for (t, v), (_, after) in zip(clear[:-1], clear[1:]) if v == "{vdd}" and after == 0]
    assert falls == pytest.approx([plan[0]["clear_fall"], plan[1]["clear_fall"]])


def synthetic_record(plan, period, latency, miss=None, periods=None):
    """outp and fb of a divider that counts right, or skips one input edge in the ratio `miss`.
    latency is one delay for every fb edge or a list of them in order."""
    periods = divider.STEADY_PERIODS if periods is None else periods
    delays = np.broadcast_to(np.asarray(latency, dtype=float), (periods + 1,))
    step = period / 20
    t = np.arange(0, plan[-1]["end"] + step, step)
    outp = np.zeros_like(t)
    fb = np.full_like(t, VDD)
    for interval in plan:
        ratio = interval["ratio"]
        inside = (t >= interval["release"]) & (t < interval["end"])
        outp[inside] = np.where(((t[inside] - interval["release"]) % period) < period / 2, VDD, 0.0)
        extra = 1 if ratio == miss else 0
        answers = [ratio + extra + ratio * k for k in range(periods + 1)]
        window = (t > interval["clear_fall"]) & (t < interval["end"])
        fb[window] = VDD
        for index, delay in zip(answers, delays):
            rise = interval["release"] + index * period + delay
            fb[(t >= rise - period * 4) & (t < rise) & window] = 0.0
    return {"time": t, "v(outp)": outp, "v(fb)": fb, "v(clear)": np.zeros_like(t), "i(vdiv)": np.zeros_like(t)}


def test_intervals_of_a_record_known_answer_and_a_miss():
    runs = {}
    for frequency in (2e9, 5e9):
        plan = divider.schedule([14, 16], 1 / frequency)
        found = divider.intervals(synthetic_record(plan, 1 / frequency, 60e-12), plan, VDD)
        assert sorted(found) == [14, 16]
        for ratio, pair in found.items():
            runs[(ratio, frequency)] = pair
    assert divider.judge(runs)[:3:2] == (0, [])
    plan = divider.schedule([14, 16], 1 / 5e9)
    found = divider.intervals(synthetic_record(plan, 1 / 5e9, 60e-12, miss=16), plan, VDD)
    runs[(16, 5e9)] = found[16]
    assert divider.judge(runs)[:3:2] == (1, [16])


def test_short_record_fails():
    plan = divider.schedule([14], 0.25e-9)
    data = synthetic_record(plan, 0.25e-9, 60e-12)
    cut = {name: values[: values.size // 2] for name, values in data.items()}
    with pytest.raises(divider.CountError):
        divider.intervals(cut, plan, VDD)


def test_latency_from_one_or_two_fb_edges(monkeypatch, tmp_path):
    corner = {"name": "tt", "process": "tt", "vdd": VDD}

    def record(ratios, period, corner, folder, name, periods):
        plan = divider.schedule(ratios, period, periods)
        return synthetic_record(plan, period, [50e-12, 75e-12], periods=1), plan

    monkeypatch.setattr(divider, "clocked_run", record)
    assert divider.latency_ps(corner, tmp_path, cycles=0) == pytest.approx(50.0, abs=0.01)
    assert divider.latency_ps(corner, tmp_path, cycles=1) == pytest.approx(62.5, abs=0.01)
    assert divider.latency_ps(corner, tmp_path, with_power=True)[0] == pytest.approx(62.5, abs=0.01)


def test_latency_power_needs_a_period_after_the_first_edge(tmp_path):
    corner = {"name": "tt", "process": "tt", "vdd": VDD}
    for cycles, power in ((0, True), (-1, False)):
        with pytest.raises(divider.CountError):
            divider.latency_ps(corner, tmp_path, with_power=power, cycles=cycles)
    assert not any(tmp_path.iterdir())
