import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from medal import duty
from medal.measure import MeasureError, load_wrdata
from model import duty_ring

SPEC = importlib.util.spec_from_file_location(
    "duty_bench", Path(__file__).resolve().parent.parent / "benches" / "duty.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
STEP = 0.5e-12
EDGE = 8e-12
DELAY = 140e-12
COPY = 280e-12


def ramp(t, rises, falls):
    """High from each rise to its fall, with linear edges of EDGE."""
    v = np.zeros_like(t)
    for rise, fall in zip(rises, falls):
        v += np.clip((t - rise) / EDGE + 0.5, 0, 1) - np.clip((t - fall) / EDGE + 0.5, 0, 1)
    return VDD * v


def pulse_record(period, duties, delay=DELAY, every=1, copy=COPY):
    """A stepped pulse run: the output of each clock rise lasts the duty of the code in force then."""
    plan, stop = bench.pulse_plan(period, len(duties), copy)
    t = np.arange(0, stop + 0.1 * period, STEP)
    clock = np.arange(0.75 * period, stop, period)
    changes = [change for change, _, _ in plan]
    launched = clock[::every]
    widths = np.array([duties[max(np.searchsorted(changes, edge, "right") - 1, 0)] * period for edge in launched])
    rises = launched + delay
    falls = rises + widths
    keep = rises < t[-1]
    return {
        "time": t,
        "v(clk)": ramp(t, clock, clock + period / 2),
        "v(load)": ramp(t, rises[keep], falls[keep]),
        "v(xduty.set)": ramp(t, rises[keep] - 30e-12, rises[keep] - 15e-12),
        "v(xduty.reset)": ramp(t, falls[keep] - 30e-12, falls[keep] - 15e-12),
    }, plan


def measured(period, duties, **options):
    data, plan = pulse_record(period, duties, **options)
    codes = [(k, 0) for k in range(len(duties))]
    return bench.pulse_segments(data, VDD, period, codes, plan)


def cases_of(found_by_ratio, seed=1):
    cases = []
    for ratio, found in found_by_ratio.items():
        for setting, figures in zip(bench.SETTINGS, found):
            cases.append({"seed": seed, "setting": setting, "ratio": ratio, "code": (setting, 0), **figures})
    return cases


def test_pulse_segments_known_duties():
    period = 1 / 4.5e9
    duties = [0.304, 0.40, 0.508, 0.60, 0.70]
    found = measured(period, duties)
    assert [f["duty_pct"] for f in found] == pytest.approx([100 * d for d in duties], abs=0.02)
    assert [f["width_ps"] for f in found] == pytest.approx([1e12 * d * period for d in duties], abs=0.05)
    assert all(f["pulses_per_cycle"] == 1 for f in found)
    assert found[4]["low_min_ps"] == pytest.approx(0.3 * period * 1e12, abs=0.05)
    assert found[4]["gap_ps"] == pytest.approx(0.3 * period * 1e12 - 15, abs=0.05)


def test_err_figures_known_answer():
    by_ratio = {ratio: measured(4e-9 / ratio, [0.304, 0.40, 0.508, 0.60, 0.70 - 0.0005 * ratio])
                for ratio in bench.RATIOS}
    err50, worst50, err_all, worst_all = duty.duty_errors(cases_of(by_ratio))
    assert err50 == pytest.approx(0.8, abs=0.02)
    assert err_all == pytest.approx(0.9, abs=0.02)
    assert (worst_all["setting"], worst_all["ratio"]) == (7, 18)


def test_pulse_twice_as_long_shows_in_the_error():
    period = 1 / 3.5e9
    found = measured(period, [0.30, 0.40, 0.50, 0.60, 0.35])
    doubled = measured(period, [0.30, 0.40, 0.50, 0.60, 0.70])
    assert doubled[4]["duty_pct"] - found[4]["duty_pct"] == pytest.approx(35.0, abs=0.02)
    cases = cases_of({14: found})
    _, _, err_all, worst = duty.duty_errors(cases)
    assert err_all == pytest.approx(35.0, abs=0.02) and worst["setting"] == 7


def test_half_rate_output_fails():
    for delay in (DELAY, 0.3e-9, 0.5e-9):
        with pytest.raises(MeasureError, match="output pulse"):
            measured(1 / 4.5e9, [0.30, 0.40, 0.50, 0.60, 0.70], delay=delay, every=2)


def test_pulses_launched_before_the_third_edge_after_a_step_are_not_measured():
    period = 1 / 4.5e9
    duties = [0.30, 0.40, 0.50, 0.60, 0.70]
    for delay in (0.3 * period, 1.0 * period):
        data, plan = pulse_record(period, duties, delay=delay)
        t = data["time"]
        # the output of the first two launches after each step runs 20 ps long
        for change, _, _ in plan[1:]:
            first = change + period / 2 + delay
            spoilt = (t > first) & (t < first + period + 0.75 * period)
            data["v(load)"][spoilt] = np.maximum(data["v(load)"][spoilt],
                                                 np.roll(data["v(load)"], int(20e-12 / STEP))[spoilt])
        found = bench.pulse_segments(data, VDD, period, [(k, 0) for k in range(5)], plan)
        assert [f["duty_pct"] for f in found] == pytest.approx([100 * d for d in duties], abs=0.02)


def test_output_read_upside_down_reads_one_less_the_duty():
    period = 1 / 4.0e9
    data, plan = pulse_record(period, [0.30, 0.40, 0.50, 0.60, 0.70])
    data["v(load)"] = VDD - data["v(load)"]
    found = bench.pulse_segments(data, VDD, period, [(k, 0) for k in range(5)], plan)
    assert [f["duty_pct"] for f in found] == pytest.approx([70, 60, 50, 40, 30], abs=0.02)
    err50, _, err_all, worst = duty.duty_errors(cases_of({16: found}))
    assert err50 == pytest.approx(0.0, abs=0.02)
    assert err_all == pytest.approx(40.0, abs=0.02) and worst["setting"] in (3, 7)


def test_swapped_edges_read_the_low_phase():
    period = 1 / 4.5e9
    data, plan = pulse_record(period, [0.30] * 5)
    data["v(load)"] = VDD - data["v(load)"]
    found = bench.pulse_segments(data, VDD, period, [(k, 0) for k in range(5)], plan)
    assert found[0]["duty_pct"] == pytest.approx(70.0, abs=0.02)
    assert found[0]["low_min_ps"] == pytest.approx(0.3 * period * 1e12, abs=0.05)


def test_glitches_around_a_code_change_are_not_measured():
    period = 1 / 4.5e9
    duties = [0.30, 0.40, 0.50, 0.60, 0.70]
    data, plan = pulse_record(period, duties)
    t = data["time"]
    for change, _, _ in plan[1:]:
        glitch = (t > change + 0.6 * period) & (t < change + 0.7 * period)
        data["v(load)"][glitch] = VDD - data["v(load)"][glitch]
    found = bench.pulse_segments(data, VDD, period, [(k, 0) for k in range(5)], plan)
    assert [f["duty_pct"] for f in found] == pytest.approx([100 * d for d in duties], abs=0.02)
    # a glitch in a measured low phase fails it
    start = plan[2][1] + 0.5 * period + DELAY + 0.7 * period
    data["v(load)"][(t > start) & (t < start + 4e-12)] = VDD
    with pytest.raises(MeasureError):
        bench.pulse_segments(data, VDD, period, [(k, 0) for k in range(5)], plan)


def test_worst_case_picked_in_both_orders():
    low = {"seed": 1, "setting": 5, "ratio": 14, "duty_pct": 50.3}
    high = {"seed": 2, "setting": 5, "ratio": 18, "duty_pct": 48.9}
    other = {"seed": 1, "setting": 7, "ratio": 16, "duty_pct": 71.2}
    for order in ([low, high, other], [other, high, low]):
        err50, worst50, err_all, worst_all = duty.duty_errors(order)
        assert err50 == pytest.approx(1.1) and worst50 is high
        assert err_all == pytest.approx(1.2) and worst_all is other
    with pytest.raises(MeasureError):
        duty.duty_errors([other])
    with pytest.raises(MeasureError):
        duty.duty_errors([{**low, "duty_pct": float("nan")}, high])


def test_kept_figures_take_the_worst_seed_in_both_orders():
    period = 1 / 4.5e9
    base = measured(period, [0.30, 0.40, 0.50, 0.60, 0.70])
    shifted = measured(period, [0.292, 0.40, 0.50, 0.60, 0.712])
    others = {ratio: measured(4e-9 / ratio, [0.30, 0.40, 0.50, 0.60, 0.70]) for ratio in (14, 16)}
    reads = [{"before": 16380, "after": 2, "error": 1, "formula": 6}, {"before": 2, "after": 7, "error": 0,
                                                                         "formula": 5}]
    for first, second in ((base, shifted), (shifted, base)):
        cases = cases_of({18: first, **others}, seed=1) + cases_of({18: second, **others}, seed=2)
        found = bench.figures(cases, {1: [10000], 2: [11000]}, {(3, 18): -0.4, (7, 14): 0.6}, reads,
                              log=lambda line: None)
        assert found["duty_30_4g5_pct"] == pytest.approx(29.2, abs=0.02)
        assert found["duty_70_4g5_pct"] == pytest.approx(71.2, abs=0.02)
        assert found["low_70_4g5_ps"] == pytest.approx(0.288 * period * 1e12, abs=0.05)
        # the synthetic one-shots end 15 ps before each output edge, so the least gap is the
        # shortest low phase less 15 ps, at 70 % and 4.5 GHz
        assert found["pulse_gap_min_ps"] == pytest.approx(0.288 * period * 1e12 - 15, abs=0.05)
        assert found["pulse_gap_min_ps"] <= found["pulse_gap_70_4g5_ps"]
        assert found["err_all_pct"] == pytest.approx(1.2, abs=0.02)
        assert found["residue_max_ps"] == pytest.approx(0.6)
        assert found["window_count_max"] == 11000 and found["count_error"] == 1
        assert found["count_formula_error"] == 0


def test_figures_fail_without_a_counter_read_across_the_wrap():
    cases = cases_of({ratio: measured(4e-9 / ratio, [0.3, 0.4, 0.5, 0.6, 0.7]) for ratio in bench.RATIOS})
    with pytest.raises(bench.BenchError):
        bench.figures(cases, {1: [10000]}, {}, [], log=lambda line: None)
    with pytest.raises(bench.BenchError, match="wrap"):
        bench.figures(cases, {1: [10000]}, {}, [{"before": 2, "after": 7, "error": 0, "formula": 5}],
                      log=lambda line: None)


def ring_record(periods, plan, stops=None):
    """q of a ring run: each window starts 30 ps after count_en and runs at its period."""
    t = np.arange(0, plan[-1][2] + 0.3e-9, STEP)
    rises, falls = [], []
    for k, (period, (_, rise, fall)) in enumerate(zip(periods, plan)):
        end = fall if stops is None else stops[k]
        edge = rise + 30e-12
        while edge < end:
            rises.append(edge)
            falls.append(edge + period / 2)
            edge += period
    return {"time": t, "v(xduty.q)": ramp(t, np.array(rises), np.array(falls))}


def test_ring_windows_known_periods():
    corner = {"process": "tt", "wirescale": 1.0}
    codes = duty_ring.window_codes()
    plan, _ = bench.ring_plan(corner, codes)
    periods = [bench.ring_estimate_ps(corner, code) * 1e-12 * factor for code, factor
               in zip(codes, (1.0, 1.1, 0.95, 1.05, 1.2, 1.08, 0.9, 1.15, 1.0, 0.85), strict=True)]
    found = bench.ring_windows(ring_record(periods, plan), VDD, codes, plan)
    assert [found[code] * 1e12 for code in codes] == pytest.approx([p * 1e12 for p in periods], abs=0.01)


def test_ring_that_stops_or_runs_slow_fails():
    corner = {"process": "tt", "wirescale": 1.0}
    codes = duty_ring.window_codes()
    plan, _ = bench.ring_plan(corner, codes)
    periods = [bench.ring_estimate_ps(corner, code) * 1e-12 for code in codes]
    stops = [fall for _, _, fall in plan]
    stops[2] = plan[2][1] + (bench.RING_PERIODS[0] + 3.5) * periods[2]
    with pytest.raises(MeasureError, match="stopped"):
        bench.ring_windows(ring_record(periods, plan, stops), VDD, codes, plan)
    slow = list(periods)
    slow[3] *= 1.6
    with pytest.raises(MeasureError, match="ring edges"):
        bench.ring_windows(ring_record(slow, plan), VDD, codes, plan)


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(MeasureError):
        load_wrdata(tmp_path / "pulse.txt")
    with pytest.raises(MeasureError):
        load_wrdata(CASES / "duty_pulse_garbled.txt")
    period = 1 / 4.5e9
    data, plan = pulse_record(period, [0.3, 0.4, 0.5, 0.6, 0.7])
    del data["v(load)"]
    with pytest.raises(KeyError):
        bench.pulse_segments(data, VDD, period, [(k, 0) for k in range(5)], plan)
    data, plan = pulse_record(period, [0.3, 0.4, 0.5, 0.6, 0.7])
    keep = data["time"] <= plan[3][1]
    short = {name: values[keep] for name, values in data.items()}
    with pytest.raises(MeasureError, match="record ends"):
        bench.pulse_segments(short, VDD, period, [(k, 0) for k in range(5)], plan)


def counted_ring_record(periods, plan, preset, counted=None, edge="fall", extra=0):
    """A ring run with count_en at each window and a ripple counter on q: it counts once as count_en
    rises and at every fall of q while count_en is high (edge "fall"), at every rise only ("rise",
    a swapped edge), or at both edges as well ("both"). extra counts are added at the window's end,
    and counted, where given, replaces each window's total."""
    data = ring_record(periods, plan)
    t = data["time"]
    rises = [rise for _, rise, _ in plan]
    data["v(count_en)"] = ramp(t, rises, [fall for _, _, fall in plan])
    values = np.full(t.size, preset)
    value = preset
    for k, ((_, rise, fall), period) in enumerate(zip(plan, periods)):
        q_rises = np.arange(rise + 30e-12, fall, period)
        q_falls = q_rises + period / 2
        events = {"fall": [rise] + [e for e in q_falls if e < fall], "rise": list(q_rises),
                  "both": [rise] + list(q_rises) + [e for e in q_falls if e < fall]}[edge]
        events = sorted(events)
        if counted is not None:
            events = events[:counted[k]] + [fall + 0.05e-9] * max(0, counted[k] - len(events))
        events += [fall + 0.05e-9] * extra
        for event in events:
            value = (value + 1) & duty.COUNT_MASK
            values[t >= event + 5e-12] = value
    for k in range(duty.COUNT_BITS):
        data[f"v(count{k})"] = VDD * ((values >> k) & 1).astype(float)
    return data


def ring_case():
    corner = {"process": "tt", "wirescale": 1.0}
    codes = duty_ring.window_codes()
    plan, _ = bench.ring_plan(corner, codes)
    periods = [bench.ring_estimate_ps(corner, code) * 1e-12 for code in codes]
    return plan, periods


def test_counter_reads_across_the_wrap():
    plan, periods = ring_case()
    preset = bench.COUNT_PRESET
    reads = bench.counter_reads(counted_ring_record(periods, plan, preset), VDD, plan, periods, preset)
    assert any(read["after"] < read["before"] for read in reads)
    assert reads[0]["window_s"] * 1e12 == pytest.approx((plan[0][2] - plan[0][1]) * 1e12, abs=0.05)

    # q first falls 30 ps and half a period after count_en, so the start delay is 30 ps less half a
    # period, and each window counts 1 + floor((window - start) / period)
    for read, period, (_, rise, fall) in zip(reads, periods, plan):
        assert read["start_s"] * 1e12 == pytest.approx(30.0 - period * 1e12 / 2, abs=0.05)
        assert read["formula"] == 1 + int((fall - rise - 30e-12 + period / 2) // period)
        assert (read["after"] - read["before"]) & duty.COUNT_MASK == read["formula"]
        assert read["error"] == read["formula"] - int((fall - rise) // period)


@pytest.mark.parametrize("edge, extra", [("rise", 0), ("both", 0), ("fall", 1), ("fall", -1)])
def test_counter_reads_refuse_a_swapped_edge_a_double_count_or_an_off_by_one(edge, extra):
    plan, periods = ring_case()
    preset = bench.COUNT_PRESET
    if extra < 0:
        good = bench.counter_reads(counted_ring_record(periods, plan, preset), VDD, plan, periods, preset)
        counted = [read["formula"] for read in good]
        counted[2] -= 1
        data = counted_ring_record(periods, plan, preset, counted=counted)
    else:
        data = counted_ring_record(periods, plan, preset, edge=edge, extra=extra)
    with pytest.raises(MeasureError):
        bench.counter_reads(data, VDD, plan, periods, preset)


def test_counter_reads_refuse_a_wrong_preset_a_mid_level_bit_or_a_lost_window():
    plan, periods = ring_case()
    preset = bench.COUNT_PRESET
    with pytest.raises(MeasureError, match="preset"):
        bench.counter_reads(counted_ring_record(periods, plan, preset - 1), VDD, plan, periods, preset)
    data = counted_ring_record(periods, plan, preset)
    data["v(count13)"] = np.full_like(data["time"], VDD / 2)
    with pytest.raises(MeasureError, match="logic level"):
        bench.counter_reads(data, VDD, plan, periods, preset)
    data = counted_ring_record(periods, plan, preset)
    data["v(count_en)"][data["time"] > plan[3][0]] = 0.0
    with pytest.raises(MeasureError, match="count_en"):
        bench.counter_reads(data, VDD, plan, periods, preset)


def test_ring_starts_known_delays():
    plan, periods = ring_case()
    data = counted_ring_record(periods, plan, bench.COUNT_PRESET)
    starts = bench.ring_starts(data, VDD, duty_ring.window_codes(), periods)
    for code, period in zip(duty_ring.window_codes(), periods):
        assert starts[code] * 1e12 == pytest.approx(30.0 - period * 1e12 / 2, abs=0.05)
    del data["v(count_en)"]
    with pytest.raises(KeyError):
        bench.ring_starts(data, VDD, duty_ring.window_codes(), periods)


def test_count_error_arithmetic():
    assert duty.count_error(16343, 60, 20e-9, 200e-12) == 1
    assert duty.count_error(16343, 59, 20e-9, 200e-12) == 0
    with pytest.raises(MeasureError):
        duty.count_error(16343, 61, 20e-9, 200e-12)
    with pytest.raises(MeasureError):
        duty.count_error(16343, 58, 20e-9, 200e-12)
    with pytest.raises(MeasureError):
        duty.count_error(16384, 58, 20e-9, 200e-12)


def ring_parameters(copy, line, coarse, fine):
    periods = {}
    for code in duty_ring.window_codes():
        is_copy, c, f = code
        periods[code] = (copy if is_copy else line + c * coarse + f * fine) * 1e-12
    return bench.ring_parameters(periods, "tt", "test")


def test_calibration_codes_and_failures_named():
    parameters = ring_parameters(300.0, 320.0, 14.0, 0.6)
    assert parameters.period_ps(True, 0, 0) == pytest.approx(300.0)
    assert parameters.period_ps(False, 15, 31) == pytest.approx(320.0 + 15 * 14.0 + 31 * 0.6)
    codes, counts, failures = bench.calibrate(parameters)
    assert not failures and len(codes) == len(bench.SETTINGS) * len(bench.RATIOS)
    assert counts == duty_ring.window_counts(parameters, bench.REFERENCE_PS)
    # 50 % at 4 GHz is 125 ps: 105 ps past the code-0 pulse, 7 coarse steps and 12 fine of 0.6 ps
    coarse, fine = codes[(5, 16)]
    assert 20.0 + coarse * 14.0 + fine * 0.6 == pytest.approx(125.0, abs=0.3)
    # a line too short for 70 % at 3.5 GHz
    _, _, failures = bench.calibrate(ring_parameters(300.0, 320.0, 8.0, 0.3))
    assert failures and all("duty_fail" in failure for failure in failures)
    assert any("70 %, N = 14" in failure for failure in failures)


def test_seeds_from_the_environment_text():
    assert bench.seeds_from("1,2") == [1, 2]
    assert bench.seeds_from("1,2,3,4,5,6,7,8") == list(range(1, 9))
    assert bench.seeds_from("1, tail") == [1, "tail"]
    for text in ("", "1,1", "0", "a", "tail,tail", "1,nosample", "-1"):
        with pytest.raises(bench.BenchError):
            bench.seeds_from(text)


def test_the_tail_sample_runs_beside_seed_one_at_tt_and_ss_hot_with_single_wires_only():
    assert bench.default_seeds({"name": "tt", "wirescale": 1.0}) == [1, "tail"]
    assert bench.default_seeds({"name": "ss_hot", "wirescale": 1.0}) == [1, "tail"]
    assert bench.default_seeds({"name": "ff_cold", "wirescale": 1.0}) == [1]
    assert bench.default_seeds({"name": "ss_hot", "wirescale": 2.0}) == [1]
    assert bench.default_seeds({"name": "tt", "wirescale": 2.0}) == [1]


def test_stepped_controls_hold_a_port_that_does_not_move():
    signals = bench.code_signals([(0, 0), (15, 31)], [1, 0], [1, 1], [0, 1])
    text, nets = bench.controls(signals, [0.0, 1e-9])
    assert nets["cal"] == "held1" and nets["coarse3"] == "coarse3" and nets["copy"] == "copy"
    assert "Vcoarse3 coarse3_source 0 PWL(0 0 9.9e-10 0 1.01e-09 {vdd})" in text
    assert "Vcopy copy_source 0 PWL(0 {vdd} 9.9e-10 {vdd} 1.01e-09 0)" in text
    assert text.count(" driver") == 9 + 2 + 1


def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parent.parent / "benches"
                                                  / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_model_duty_calibration_time_from_the_rings():
    from model import parameters as model_parameters
    model = model_bench()
    loop_parameters = model_parameters.CornerParameters.read(CASES / "model_tt.json")
    rings = ring_parameters(300.0, 320.0, 14.0, 0.6)
    times = {}
    for ratio in (14, 18):
        edges, windows = model.duty_calibration_cycles(loop_parameters, rings, ratio)
        assert [w["count"] for w in windows] == duty_ring.window_counts(rings, bench.REFERENCE_PS)
        assert all(w["cycles"] == duty_ring.WINDOW_CYCLES for w in windows)
        times[ratio] = edges
    # ten windows of 4 + 204 + 2 cycles, the last window's division and store (34), the
    # arithmetic (70) and the flag, the same at every ratio: 2,206 edges, 8.82 us
    assert len(windows) == 10
    assert times[14] == times[18] == 1 + 10 * (4 + duty_ring.WINDOW_CYCLES + 2) + 34 + 70 + 1 == 2206
    with pytest.raises(model.BenchError, match="duty_fail"):
        model.duty_calibration_cycles(loop_parameters, ring_parameters(300.0, 320.0, 5.0, 0.3), 14)


def test_ring_windows_start_on_one_clock_phase_and_wait_for_the_line():
    corner = {"process": "tt", "wirescale": 1.0}
    codes = duty_ring.window_codes()
    plan, stop = bench.ring_plan(corner, codes)
    clock = 1 / bench.RING_CLOCK_HZ
    for (change, rise, fall), code in zip(plan, codes):
        assert rise / clock == pytest.approx(round(rise / clock), abs=1e-6)
        assert (rise - change) * 1e12 >= bench.RING_CODE_LEAD * 1e12 - 1e-6
        wanted = (sum(bench.RING_PERIODS) + 1) * bench.ring_estimate_ps(corner, code)
        assert (fall - rise) * 1e12 > wanted
    for (_, _, fall), (change, _, _), code in zip(plan, plan[1:], codes):
        assert (change - fall) * 1e12 >= bench.RING_REST * 1e12 - 1e-6
        assert (change - fall + bench.RING_CODE_LEAD) * 1e12 >= bench.ring_estimate_ps(corner, code) - 1e-6
    assert stop > plan[-1][2]


def test_every_device_of_the_deck_carries_its_junction_terms(tmp_path):
    setup = bench.Setup(corner={"process": "tt", "wirescale": 1.0, "vdd": 0.7}, header=tmp_path / "header.spice",
                        counter_cell=True)
    codes = [(3, 5), (9, 11)]
    signals = bench.code_signals(codes, [0, 0], [0, 0], [0, 0])
    text = bench.deck_text(setup, tmp_path / "cells.spice", "pulse.txt", 1 / 4.5e9, 3e-9, signals, [0.0, 1e-9],
                           ["v(load)"])
    devices = [line for line in text.splitlines() if line[:1] in ("N", "n")]
    assert len(devices) == 8
    for line in devices:
        fins = int(re.search(r"nfin=(\d+)", line).group(1))
        for term, per_fin in (("asej", 9.18e-16), ("adej", 9.18e-16), ("psej", 1.22e-7), ("pdej", 1.22e-7)):
            value = float(re.search(rf"{term}=(\S+)", line).group(1))
            assert value == pytest.approx(fins * per_fin, rel=1e-9, abs=0), line
    assert "duty_counter" not in text and "Ncount_gate_n2 count_gate_stack held0" in text
    counted = bench.deck_text(setup, tmp_path / "cells.spice", "ring.txt", 1 / 4e9, 3e-9, signals, [0.0, 1e-9],
                              ["v(load)"], with_counter=True)
    assert "Xcounter count_clk held0 count13 " in counted and "Ncount_gate" not in counted


def test_ring_less_the_fit_known_answer_and_worst_in_both_orders():
    periods = {}
    for code in duty_ring.window_codes():
        is_copy, c, f = code
        periods[code] = (300.0 if is_copy else 320.0 + c * 14.0 + f * 0.6) * 1e-12
    counts = duty_ring.window_counts(bench.ring_parameters(periods, "tt", "test"), bench.REFERENCE_PS)
    fit = {code: duty_ring.fit_pulse_ps(counts, code, bench.REFERENCE_PS) for code in ((5, 12), (9, 3))}
    # the fit of a straight line lands within the counts' share of it
    assert fit[(5, 12)] == pytest.approx(20.0 + 70.0 + 7.2, abs=0.3)
    rings = {(False, 5, 12): (300.0 + fit[(5, 12)] + 0.4) * 1e-12, (False, 9, 3): (300.0 + fit[(9, 3)] - 0.9) * 1e-12}
    for order in (((3, 18), (5, 12)), ((7, 14), (9, 3))), (((7, 14), (9, 3)), ((3, 18), (5, 12))):
        errors = bench.fit_errors(rings, 300.0, counts, dict(order))
        assert errors[(3, 18)] == pytest.approx(0.4, abs=1e-6) and errors[(7, 14)] == pytest.approx(-0.9, abs=1e-6)
        assert max(abs(value) for value in errors.values()) == pytest.approx(0.9, abs=1e-6)


def test_count_formula_error_taken_over_every_read_in_both_orders():
    cases = cases_of({ratio: measured(4e-9 / ratio, [0.3, 0.4, 0.5, 0.6, 0.7]) for ratio in bench.RATIOS})
    reads = [{"before": 16380, "after": 2, "error": 1, "formula": 6}, {"before": 2, "after": 8, "error": 1,
                                                                         "formula": 5}]
    for order in (reads, reads[::-1]):
        found = bench.figures(cases, {1: [10000]}, {}, order, log=lambda line: None)
        assert found["count_formula_error"] == 1 and found["count_error"] == 1
