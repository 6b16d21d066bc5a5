import importlib.util
from pathlib import Path

import numpy as np
import pytest

from medal.measure import MeasureError

SPEC = importlib.util.spec_from_file_location(
    "duty_pulse", Path(__file__).resolve().parent.parent / "benches" / "duty_pulse.py")
duty_pulse = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(duty_pulse)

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
    assert duty_pulse.code_bits(0b100000001) == [1, 0, 0, 0, 0, 0, 0, 0, 1]
    assert duty_pulse.code_bits(0b000110010) == [0, 0, 0, 1, 1, 0, 0, 1, 0]
    with pytest.raises(ValueError):
        duty_pulse.code_bits(512)
    with pytest.raises(ValueError):
        duty_pulse.code_bits(-1)


def test_one_pulse_per_cycle_at_70_pct():
    period = 1 / 4.5e9
    found = duty_pulse.pulse_figures(record(period, period, 0.7 * period), VDD, period, 2 * period)
    assert found["pulse_ratio"] == pytest.approx(1.0, abs=1e-3)
    assert found["pulses_per_cycle"] == pytest.approx(1.0)
    assert found["duty_pct"] == pytest.approx(70.0, abs=0.3)


def test_swallowed_pulses_halve_the_rate():
    period = 1 / 4.5e9
    found = duty_pulse.pulse_figures(record(period, 2 * period, 0.7 * period), VDD, period, 2 * period)
    assert found["pulse_ratio"] == pytest.approx(2.0, abs=2e-3)
    assert found["pulses_per_cycle"] == pytest.approx(0.5, abs=0.07)
    assert found["duty_pct"] == pytest.approx(35.0, abs=0.3)


def test_duty_reads_the_high_phase_not_the_low():
    period = 1 / 3.5e9
    data = record(period, period, 0.3 * period)
    data["v(load)"] = VDD - data["v(load)"]
    found = duty_pulse.pulse_figures(data, VDD, period, 2 * period)
    assert found["duty_pct"] == pytest.approx(70.0, abs=0.3)


def test_too_few_cycles_fail():
    period = 1 / 4.5e9
    with pytest.raises(MeasureError):
        duty_pulse.pulse_figures(record(period, period, 0.5 * period, cycles=6), VDD, period, period)


def test_flat_output_fails():
    period = 1 / 4.5e9
    data = record(period, period, 0.5 * period)
    data["v(load)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        duty_pulse.pulse_figures(data, VDD, period, 2 * period)


def count_record(value_before, value_after):
    t = np.array([0.0, 1e-9, 2e-9])
    data = {"time": t}
    for k in range(duty_pulse.COUNT_BITS):
        before = VDD * ((value_before >> k) & 1)
        after = VDD * ((value_after >> k) & 1)
        data[f"v(count{k})"] = np.array([before, before, after])
    return data


def test_count_word_bit_order():
    data = count_record(0b00000000000001, 0b10000000000000)
    assert duty_pulse.count_value(data, 0.5e-9, VDD) == 1
    assert duty_pulse.count_value(data, 2e-9, VDD) == 8192


def test_count_word_mid_level_fails():
    data = count_record(5, 5)
    data["v(count3)"] = np.full(3, VDD / 2)
    with pytest.raises(MeasureError):
        duty_pulse.count_value(data, 0.5e-9, VDD)


def test_count_word_missing_bit_fails():
    data = count_record(5, 5)
    del data["v(count13)"]
    with pytest.raises(KeyError):
        duty_pulse.count_value(data, 0.5e-9, VDD)


def test_ring_periods_window():
    period = 120e-12
    t = np.arange(0, 3e-9, STEP)
    v = square(t, period, 80e-12)
    found = duty_pulse.ring_periods(t, v, VDD / 2, 0.5e-9, 2.5e-9)
    assert np.mean(found) == pytest.approx(period, rel=1e-3)
    with pytest.raises(MeasureError):
        duty_pulse.ring_periods(t, v, VDD / 2, 0.5e-9, 0.9e-9)
