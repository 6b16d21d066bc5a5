from pathlib import Path

import numpy as np
import pytest

from medal import measure
from medal.measure import MeasureError


def square(period, high, stop, start=0.0, step=1e-13):
    t = np.arange(0.0, stop, step)
    phase = np.mod(t - start, period)
    v = np.where((t >= start) & (phase < high), 0.7, 0.0)
    return t, v


def test_crossings_rise_and_fall_are_not_swapped():
    t, v = square(250e-12, 100e-12, 1e-9, start=50e-12)
    rises = measure.crossings(t, v, 0.35, "rise")
    falls = measure.crossings(t, v, 0.35, "fall")
    assert rises[0] == pytest.approx(50e-12, abs=2e-13)
    assert falls[0] == pytest.approx(150e-12, abs=2e-13)


def test_crossings_interpolates_a_ramp():
    t = np.array([0.0, 1e-12, 2e-12])
    v = np.array([0.0, 0.7, 0.7])
    assert measure.crossings(t, v, 0.35)[0] == pytest.approx(0.5e-12)


def test_frequency_of_a_known_clock():
    t, v = square(250e-12, 125e-12, 3e-9)
    assert measure.frequency(t, v, 0.35) == pytest.approx(4e9, rel=1e-3)


def test_duty_is_high_over_period_not_its_complement():
    t, v = square(250e-12, 75e-12, 3e-9)
    assert measure.duty(t, v, 0.35) == pytest.approx(0.30, abs=2e-3)


def test_phase_errors_sign_follows_fb_minus_ref():
    ref = np.array([0.0, 4e-9, 8e-9])
    late = measure.phase_errors(ref, ref + 12e-12, 4e-9)
    early = measure.phase_errors(ref, ref - 30e-12, 4e-9)
    assert late == pytest.approx([12e-12] * 3)
    assert early == pytest.approx([-30e-12] * 3)


@pytest.mark.parametrize("before, after, expected", [
    (-10e-12, 30e-12, -10e-12),
    (-30e-12, 10e-12, 10e-12),
])
def test_phase_errors_take_the_nearer_fb_edge_either_side(before, after, expected):
    ref = np.array([4e-9])
    for fb in ([4e-9 + before, 4e-9 + after], [4e-9 + after, 4e-9 + before]):
        assert measure.phase_errors(ref, np.array(fb), 4e-9) == pytest.approx([expected])


def test_phase_errors_leaves_far_edges_out():
    errors = measure.phase_errors(np.array([0.0, 4e-9]), np.array([2e-9]), 4e-9)
    assert np.isnan(errors).all()


def test_held_cycles_counts_back_from_the_end():
    errors = np.array([40, 20, 10, -14, 5, 3]) * 1e-12
    locked = np.array([0, 1, 1, 1, 1, 1], dtype=bool)
    assert measure.held_cycles(errors, locked, 15e-12) == 4
    assert measure.held_cycles(errors[::-1], locked[::-1], 15e-12) == 0


@pytest.mark.parametrize("outside", [16e-12, -16e-12])
def test_held_cycles_stops_outside_the_window_on_either_side(outside):
    errors = np.array([0.0, 0.0, outside, 1e-12, -1e-12])
    locked = np.ones(5, dtype=bool)
    assert measure.held_cycles(errors, locked, 15e-12) == 2


def test_held_cycles_stops_at_lock_dropping():
    errors = np.zeros(6)
    locked = np.array([1, 1, 1, 0, 1, 1], dtype=bool)
    assert measure.held_cycles(errors, locked, 15e-12) == 2


def test_mean_power_of_a_constant_and_a_step():
    t = np.linspace(0.0, 1e-9, 1001)
    assert measure.mean_power(t, np.full_like(t, 2e-3), 0.7, 0.0, 1e-9) == pytest.approx(1.4e-3)
    step = np.where(t < 0.5e-9, 0.0, 4e-3)
    assert measure.mean_power(t, step, 0.7, 0.0, 1e-9) == pytest.approx(1.4e-3, rel=1e-2)


@pytest.mark.parametrize("call", [
    lambda: measure.crossings([0.0], [0.0], 0.35),
    lambda: measure.crossings([0.0, 1.0], [0.0, float("nan")], 0.35),
    lambda: measure.crossings([1.0, 0.0], [0.0, 1.0], 0.35),
    lambda: measure.crossings([0.0, 1.0], [0.0, 1.0], 0.35, "both"),
    lambda: measure.frequency(np.linspace(0, 1, 10), np.zeros(10), 0.35),
    lambda: measure.phase_errors([], [1.0], 4e-9),
    lambda: measure.held_cycles([1.0], [True, False], 1.0),
    lambda: measure.mean_power([0.0, 1.0], [1.0, 1.0], 0.7, 0.5, 2.0),
])
def test_bad_input_fails(call):
    with pytest.raises(MeasureError):
        call()


CASES = Path(__file__).resolve().parent / "cases"


def test_wrdata_reads_a_good_file():
    assert measure.load_wrdata(CASES / "wrdata_good.txt")["v(a)"][1] == pytest.approx(0.2)


@pytest.mark.parametrize("name", ["absent.txt", "wrdata_garbled.txt", "wrdata_short_row.txt"])
def test_wrdata_missing_or_garbled_fails(name):
    with pytest.raises(MeasureError):
        measure.load_wrdata(CASES / name)
