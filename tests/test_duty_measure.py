from pathlib import Path

import numpy as np
import pytest

from medal import duty
from medal.measure import MeasureError, load_wrdata

VDD = 0.7
STEP = 0.5e-12


def square(t, period, high, delay=0.0, edge=10e-12):
    """Trapezoid wave: rises at delay + k * period, stays high for `high`, edges of `edge`."""
    phase = np.mod(t - delay, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - high) / edge, 0, 1)
    return VDD * (rising - falling)


def record(period, out_period, high, delay=30e-12, cycles=16):
    t = np.arange(0, cycles * period, STEP)
    return {"time": t, "v(clk)": square(t, period, period / 2),
            "v(load)": square(t, out_period, high, delay)}


def test_code_bits_msb_first():
    assert duty.code_bits(0b100000001) == [1, 0, 0, 0, 0, 0, 0, 0, 1]
    assert duty.code_bits(0b000110010) == [0, 0, 0, 1, 1, 0, 0, 1, 0]
    with pytest.raises(ValueError):
        duty.code_bits(512)
    with pytest.raises(ValueError):
        duty.code_bits(-1)


def test_one_pulse_per_cycle_at_70_pct():
    period = 1 / 4.5e9
    found = duty.pulse_figures(record(period, period, 0.7 * period), VDD, period, 2 * period)
    assert found["pulse_ratio"] == pytest.approx(1.0, abs=1e-3)
    assert found["pulses_per_cycle"] == pytest.approx(1.0)
    assert found["duty_pct"] == pytest.approx(70.0, abs=0.3)


def test_swallowed_pulses_halve_the_rate():
    period = 1 / 4.5e9
    found = duty.pulse_figures(record(period, 2 * period, 0.7 * period), VDD, period, 2 * period)
    assert found["pulse_ratio"] == pytest.approx(2.0, abs=2e-3)
    assert found["pulses_per_cycle"] == pytest.approx(0.5, abs=0.07)
    assert found["duty_pct"] == pytest.approx(35.0, abs=0.3)


def test_duty_reads_the_high_phase_not_the_low():
    period = 1 / 3.5e9
    data = record(period, period, 0.3 * period)
    data["v(load)"] = VDD - data["v(load)"]
    found = duty.pulse_figures(data, VDD, period, 2 * period)
    assert found["duty_pct"] == pytest.approx(70.0, abs=0.3)


def test_too_few_cycles_fail():
    period = 1 / 4.5e9
    with pytest.raises(MeasureError):
        duty.pulse_figures(record(period, period, 0.5 * period, cycles=duty.MEASURED_CYCLES + 1), VDD,
                                 period, period)


def test_flat_output_fails():
    period = 1 / 4.5e9
    data = record(period, period, 0.5 * period)
    data["v(load)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        duty.pulse_figures(data, VDD, period, 2 * period)


def count_record(value_before, value_after):
    t = np.array([0.0, 1e-9, 2e-9])
    data = {"time": t}
    for k in range(duty.COUNT_BITS):
        before = VDD * ((value_before >> k) & 1)
        after = VDD * ((value_after >> k) & 1)
        data[f"v(count{k})"] = np.array([before, before, after])
    return data


def test_count_word_bit_order():
    data = count_record(0b00000000000001, 0b10000000000000)
    assert duty.count_value(data, 0.5e-9, VDD) == 1
    assert duty.count_value(data, 2e-9, VDD) == 8192


def test_count_word_mid_level_fails():
    data = count_record(5, 5)
    data["v(count3)"] = np.full(3, VDD / 2)
    with pytest.raises(MeasureError):
        duty.count_value(data, 0.5e-9, VDD)


def test_count_word_missing_bit_fails():
    data = count_record(5, 5)
    del data["v(count13)"]
    with pytest.raises(KeyError):
        duty.count_value(data, 0.5e-9, VDD)


def test_ring_periods_window():
    period = 120e-12
    t = np.arange(0, 3e-9, STEP)
    v = square(t, period, 80e-12)
    found = duty.ring_periods(t, v, VDD / 2, 0.5e-9, 2.5e-9)
    assert np.mean(found) == pytest.approx(period, rel=1e-3)
    with pytest.raises(MeasureError):
        duty.ring_periods(t, v, VDD / 2, 0.5e-9, 0.9e-9)


def test_low_time_known_answer_and_worst_in_both_orders():
    t = np.arange(0, 1e-9, STEP)
    period = 200e-12
    v = square(t, period, 140e-12)
    lows = duty.low_times(t, v, VDD / 2, 100e-12, 900e-12)
    assert lows == pytest.approx(np.full(lows.size, 60e-12), abs=1e-12)
    # a short low phase first, then last
    for fall in (140e-12, 740e-12):
        w = v.copy()
        w[(t >= fall - STEP) & (t < fall + 20e-12)] = VDD
        found = duty.low_times(t, w, VDD / 2, 100e-12, 900e-12)
        assert found.min() == pytest.approx(45e-12, abs=1e-12)
    with pytest.raises(MeasureError):
        duty.low_times(t, np.full_like(t, VDD), VDD / 2, 0, 1e-9)


def test_pulse_gap_sign_and_worst_in_both_orders():
    sets = [(0.0, 20e-12), (200e-12, 220e-12)]
    resets = [(140e-12, 160e-12), (340e-12, 360e-12)]
    assert duty.pulse_gap(sets, resets) == pytest.approx(40e-12)
    # the closest pair first, then last
    assert duty.pulse_gap([(0.0, 20e-12), (200e-12, 220e-12)],
                                [(30e-12, 50e-12), (300e-12, 320e-12)]) == pytest.approx(10e-12)
    assert duty.pulse_gap([(0.0, 20e-12), (200e-12, 220e-12)],
                                [(100e-12, 120e-12), (225e-12, 245e-12)]) == pytest.approx(5e-12)
    # a reset that starts before the set has ended is a negative gap
    assert duty.pulse_gap([(0.0, 20e-12)], [(15e-12, 35e-12)]) == pytest.approx(-5e-12)
    with pytest.raises(MeasureError):
        duty.pulse_gap([], resets)
    with pytest.raises(MeasureError):
        duty.pulse_gap(sets, [])


def test_pulses_rise_and_fall_in_order():
    t = np.arange(0, 1e-9, STEP)
    v = square(t, 200e-12, 30e-12, delay=50e-12)
    found = duty.pulses(t, v, VDD / 2, 0, 1e-9)
    assert found[0][0] == pytest.approx(55e-12, abs=1e-12)
    assert found[0][1] - found[0][0] == pytest.approx(30e-12, abs=1e-12)


def test_pulse_figures_low_time_and_gap():
    period = 1 / 4.5e9
    data = record(period, period, 0.7 * period)
    t = data["time"]
    data["v(xduty.set)"] = square(t, period, 15e-12, delay=10e-12)
    data["v(xduty.reset)"] = square(t, period, 15e-12, delay=10e-12 + 0.7 * period)
    found = duty.pulse_figures(data, VDD, period, 2 * period)
    assert found["low_min_ps"] == pytest.approx(0.3 * period * 1e12, abs=0.5)
    assert found["gap_ps"] == pytest.approx(0.3 * period * 1e12 - 15, abs=0.5)


def test_garbled_pulse_record_fails():
    with pytest.raises(MeasureError):
        load_wrdata(Path(__file__).resolve().parent / "cases" / "duty_pulse_garbled.txt")


def test_pulse_record_without_the_load_fails():
    period = 1 / 4.5e9
    data = record(period, period, 0.7 * period)
    del data["v(load)"]
    with pytest.raises(KeyError):
        duty.pulse_figures(data, VDD, period, 2 * period)


def test_ring_period_known_answer_and_a_ring_that_stops():
    period = 230e-12
    t = np.arange(0, 3e-9, STEP)
    v = square(t, period, 100e-12, delay=50e-12)
    mean, spread = duty.ring_period(t, v, VDD / 2, 0.2e-9, 2.9e-9)
    assert mean * 1e12 == pytest.approx(230.0, abs=0.01) and spread * 1e12 < 0.01
    stopped = np.where(t < 1.5e-9, v, 0.0)
    with pytest.raises(MeasureError, match="stopped"):
        duty.ring_period(t, stopped, VDD / 2, 0.2e-9, 2.9e-9)
    skipped = v.copy()
    skipped[(t > 1.0e-9) & (t < 1.3e-9)] = 0.0
    with pytest.raises(MeasureError, match="steady"):
        duty.ring_period(t, skipped, VDD / 2, 0.2e-9, 2.9e-9)


def test_pulses_in_cycles_counts_a_double_pulse():
    period = 200e-12
    rises = np.array([10e-12, 210e-12, 330e-12, 410e-12])
    falls = np.array([80e-12, 280e-12, 350e-12, 480e-12])
    assert duty.pulses_in_cycles(rises, falls, 10e-12, 3, period) == [(1, 1), (2, 2), (1, 1)]


def test_farthest_in_both_orders():
    assert duty.farthest([1.0, 0.5, 1.2], 1.0) == 0.5
    assert duty.farthest([1.2, 0.5, 1.0], 1.0) == 0.5
    assert duty.farthest([29.0, 31.5], 30.0) == 31.5
    assert duty.farthest([31.5, 29.0], 30.0) == 31.5
    with pytest.raises(MeasureError):
        duty.farthest([], 1.0)
