import numpy as np
import pytest

from medal import loopmeasure
from medal.measure import MeasureError

LISTING = """
**** Results Data ****

Time or Step
d_lock
d_bit1
d_bit0


0.000000000e+00    0s    0s    0s
1.000000000e-09    0s    1s    0s
2.000000000e-09    1s    1s    1s
3.000000000e-09    1s    0s    Uu



**** Messages ****
"""


@pytest.fixture
def listing(tmp_path):
    path = tmp_path / "events.txt"
    path.write_text(LISTING)
    return path


def test_eprint_table(listing):
    times, table = loopmeasure.load_eprint(listing)
    assert times.tolist() == [0.0, 1e-9, 2e-9, 3e-9]
    assert table["d_lock"].tolist() == [0, 0, 1, 1]
    assert table["d_bit0"].tolist() == [0, 0, 1, -1]


def test_state_just_before_an_instant(listing):
    times, table = loopmeasure.load_eprint(listing)
    assert loopmeasure.state_at(times, table["d_lock"], [1.9e-9, 2.0e-9, 2.5e-9]).tolist() == [0, 1, 1]


def test_bus_is_msb_first(listing):
    times, table = loopmeasure.load_eprint(listing)
    value = loopmeasure.bus_at(times, table, ["d_bit1", "d_bit0"], [0.5e-9, 1.5e-9, 2.5e-9])
    assert value.tolist() == [0, 2, 3]
    swapped = loopmeasure.bus_at(times, table, ["d_bit0", "d_bit1"], [1.5e-9])
    assert swapped.tolist() == [1]


def test_unknown_bit_fails(listing):
    times, table = loopmeasure.load_eprint(listing)
    with pytest.raises(MeasureError):
        loopmeasure.bus_at(times, table, ["d_bit1", "d_bit0"], [3.5e-9])


def test_instant_before_the_record_fails(listing):
    times, table = loopmeasure.load_eprint(listing)
    with pytest.raises(MeasureError):
        loopmeasure.state_at(times, table["d_lock"], [-1e-9])


def test_garbled_listing_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text(LISTING.replace("1s    1s    1s", "1s    1s"))
    with pytest.raises(MeasureError):
        loopmeasure.load_eprint(path)
    path.write_text("no table here\n")
    with pytest.raises(MeasureError):
        loopmeasure.load_eprint(path)
    with pytest.raises(MeasureError):
        loopmeasure.load_eprint(tmp_path / "missing.txt")


def test_signed_integral():
    assert loopmeasure.signed([0, 131071, 131072, 262143], 18).tolist() == [0, 131071, -131072, -1]
    with pytest.raises(MeasureError):
        loopmeasure.signed([1 << 18], 18)


def test_reversals_per_window_in_order():
    first = [0, 1] * 16
    second = [0] * 16 + [1] * 16
    assert loopmeasure.reversals(first + second, 32) == [31, 1]
    assert loopmeasure.reversals(second + first, 32) == [1, 31]


def test_reversals_refuse_bad_input():
    with pytest.raises(MeasureError):
        loopmeasure.reversals([0, 1] * 8, 32)
    with pytest.raises(MeasureError):
        loopmeasure.reversals([0, 2] * 16, 32)


def test_static_error_uses_the_tail_and_its_sign():
    errors = np.array([40e-12, 20e-12, -3e-12, -5e-12, -4e-12])
    assert loopmeasure.static_phase_error(errors, 3) == pytest.approx(4e-12)
    assert loopmeasure.static_phase_error(errors[::-1], 2) == pytest.approx(30e-12)
    with pytest.raises(MeasureError):
        loopmeasure.static_phase_error(errors, 0)
    with pytest.raises(MeasureError):
        loopmeasure.static_phase_error(np.array([1e-12, np.nan]), 2)


def test_first_comparison_sign_and_nearest_edge():
    ref = np.array([4e-9, 8e-9, 12e-9])
    error, compared = loopmeasure.first_comparison(ref, np.array([3e-9, 8.05e-9]), 5e-9)
    assert error == pytest.approx(50e-12)
    assert compared == pytest.approx(8e-9)
    error, _ = loopmeasure.first_comparison(ref, np.array([7.95e-9, 12.2e-9]), 5e-9)
    assert error == pytest.approx(-50e-12)
    with pytest.raises(MeasureError):
        loopmeasure.first_comparison(ref, np.array([3e-9]), 5e-9)


def test_release_edge_is_the_edge_before_the_run():
    ref = np.array([1e-9, 2e-9, 3e-9, 7e-9, 11e-9])
    assert loopmeasure.release_edge(ref, [7.04e-9], 100e-12) == 3
    assert loopmeasure.release_edge(ref, [3.03e-9], 100e-12) == 2


def test_release_edge_refuses_a_late_double_or_missing_run():
    ref = np.array([1e-9, 2e-9, 3e-9, 7e-9])
    with pytest.raises(MeasureError):
        loopmeasure.release_edge(ref, [5e-9], 100e-12)
    with pytest.raises(MeasureError):
        loopmeasure.release_edge(ref, [3.03e-9, 7.03e-9], 100e-12)
    with pytest.raises(MeasureError):
        loopmeasure.release_edge(ref, [], 100e-12)
    with pytest.raises(MeasureError):
        loopmeasure.release_edge(ref, [0.5e-9], 100e-12)
    with pytest.raises(MeasureError):
        loopmeasure.release_edge(ref[::-1], [7.04e-9], 100e-12)


def dco_and_fb(restart=45e-12, period=250e-12, latency=70e-12, first=17, ratio=16, edges=60):
    run = 1e-9
    dco = run + restart + period * np.arange(edges)
    counted = np.arange(first - 1, edges, ratio)
    return dco, dco[counted] + latency, run


def test_divider_timing_known_answer():
    dco, fb, run = dco_and_fb()
    found = loopmeasure.divider_timing(dco, fb, run)
    assert found["restart"] == pytest.approx(45e-12)
    assert found["first_count"] == 17
    assert found["latency"] == pytest.approx(70e-12)
    found = loopmeasure.divider_timing(*dco_and_fb(restart=120e-12, latency=35e-12, first=16))
    assert found["restart"] == pytest.approx(120e-12)
    assert found["first_count"] == 16
    assert found["latency"] == pytest.approx(35e-12)


def test_divider_timing_refuses_missing_edges():
    dco, fb, run = dco_and_fb()
    with pytest.raises(MeasureError):
        loopmeasure.divider_timing(dco, [], run)
    with pytest.raises(MeasureError):
        loopmeasure.divider_timing(dco, fb, dco[-1] + 1e-9)
    with pytest.raises(MeasureError):
        loopmeasure.divider_timing(dco[::-1], fb, run)


def test_edges_per_period_counts_and_miscounts():
    dco, fb, _ = dco_and_fb(edges=70)
    assert loopmeasure.edges_per_period(dco, fb).tolist() == [16, 16, 16]
    skipped = np.delete(dco, 40)
    assert loopmeasure.edges_per_period(skipped, fb).tolist() == [16, 15, 16]
    _, fb17, _ = dco_and_fb(edges=70, ratio=17)
    assert loopmeasure.edges_per_period(dco, fb17).tolist() == [17, 17, 17]


def test_edges_per_period_refuses_a_short_record():
    dco, fb, _ = dco_and_fb(edges=70)
    with pytest.raises(MeasureError):
        loopmeasure.edges_per_period(dco[:40], fb)
    with pytest.raises(MeasureError):
        loopmeasure.edges_per_period(dco, fb[:1])


def test_mean_period_of_a_window():
    rises = 1e-9 + 250e-12 * np.arange(20)
    assert loopmeasure.mean_period(rises, 1.5e-9, 4e-9) == pytest.approx(250e-12)
    slower = 1e-9 + 251e-12 * np.arange(20)
    assert loopmeasure.mean_period(slower, 0, 1) - loopmeasure.mean_period(rises, 0, 1) == pytest.approx(1e-12)
    with pytest.raises(MeasureError):
        loopmeasure.mean_period(rises, 1.1e-9, 1.4e-9)


def test_correction_sign_both_ways():
    assert loopmeasure.correction_sign(-0.2e-12, 50e-12) == 1
    assert loopmeasure.correction_sign(0.2e-12, 50e-12) == 0
    assert loopmeasure.correction_sign(0.2e-12, -50e-12) == 1
    assert loopmeasure.correction_sign(-0.2e-12, -50e-12) == 0
    assert loopmeasure.correction_sign(0.0, 50e-12) == 0
    with pytest.raises(MeasureError):
        loopmeasure.correction_sign(0.2e-12, 0.0)
    with pytest.raises(MeasureError):
        loopmeasure.correction_sign(float("nan"), 50e-12)


def test_edge_shape_of_a_ramp():
    t = np.arange(0.0, 100e-12, 1e-12)
    level = np.clip((t - 40e-12) / 20e-12, 0.0, 1.0) * 0.7
    times, levels = loopmeasure.edge_shape(t, level, 50e-12, 15.5e-12, 20e-12)
    assert times[0] == pytest.approx(-15.5e-12) and times[-1] == pytest.approx(20e-12)
    assert np.all(np.diff(times) > 0)
    assert np.interp(0.0, times, levels) == pytest.approx(0.35)
    assert levels[0] == pytest.approx(0.0) and levels[-1] == pytest.approx(0.7)
    assert np.interp(-5e-12, times, levels) == pytest.approx(0.175)


def test_edge_shape_refuses_a_window_outside_or_a_garbled_record():
    t = np.arange(0.0, 100e-12, 1e-12)
    level = t * 7e9
    with pytest.raises(MeasureError):
        loopmeasure.edge_shape(t, level, 10e-12, 15e-12, 20e-12)
    with pytest.raises(MeasureError):
        loopmeasure.edge_shape(t, level, 90e-12, 15e-12, 20e-12)
    with pytest.raises(MeasureError):
        loopmeasure.edge_shape(t[::-1], level, 50e-12, 15e-12, 20e-12)
    with pytest.raises(MeasureError):
        loopmeasure.edge_shape(t, level[:-1], 50e-12, 15e-12, 20e-12)


def test_switch_point_both_signs_and_any_order():
    deltas = [-6, -3, -1.5, -0.5, 0.5, 1.5, 3, 6]
    assert loopmeasure.switch_point(deltas, [1, 1, 1, 1, 1, 0, 0, 0]) == (pytest.approx(1.0), pytest.approx(1.0))
    assert loopmeasure.switch_point(deltas, [1, 1, 0, 0, 0, 0, 0, 0])[0] == pytest.approx(-2.25)
    assert loopmeasure.switch_point(deltas[::-1], [0, 0, 0, 0, 0, 1, 1, 1])[0] == pytest.approx(-1.0)


def test_switch_point_refuses_a_sweep_that_does_not_turn_once():
    deltas = [-3, -1, 1, 3]
    with pytest.raises(MeasureError):
        loopmeasure.switch_point(deltas, [1, 0, 1, 0])
    with pytest.raises(MeasureError):
        loopmeasure.switch_point(deltas, [1, 1, 1, 1])
    with pytest.raises(MeasureError):
        loopmeasure.switch_point(deltas, [0, 0, 1, 1])
    with pytest.raises(MeasureError):
        loopmeasure.switch_point(deltas, [1, 1, 0])


def test_worst_seed_in_both_orders_and_signs():
    assert loopmeasure.worst_seed({1: -4.0, 2: 1.0, 3: 2.5}) == (1, -4.0)
    assert loopmeasure.worst_seed({3: 2.5, 2: 1.0, 1: -4.0}) == (1, -4.0)
    assert loopmeasure.worst_seed({1: 0.5, 2: -1.0, 8: 3.0}) == (8, 3.0)
    assert loopmeasure.worst_seed({5: -2.0, 4: 2.0}) == (4, 2.0)
    with pytest.raises(MeasureError):
        loopmeasure.worst_seed({})
    with pytest.raises(MeasureError):
        loopmeasure.worst_seed({1: float("nan"), 2: 1.0})


def test_phase_step_features_known_answer():
    errors = [40, 30, 20, 10, 0, -5, -2]
    integral = [8704, 8720, 8736, 8752, 8768, 8752, 8736]
    found = loopmeasure.phase_step_features(errors, integral)
    assert found["half_recovery_cycles"] == pytest.approx(2.0)
    assert found["integral_peak"] == pytest.approx(64)


def test_phase_step_features_negative_step_and_a_slower_loop():
    errors = np.array([40, 30, 20, 10, 0, -5, -2.0])
    integral = np.array([8704, 8720, 8736, 8752, 8768, 8752, 8736])
    found = loopmeasure.phase_step_features(-errors, 2 * integral[0] - integral)
    assert found["half_recovery_cycles"] == pytest.approx(2.0)
    assert found["integral_peak"] == pytest.approx(-64)
    slower = np.interp(np.arange(0, 7) / 2, np.arange(7), errors)
    assert loopmeasure.phase_step_features(slower, integral)["half_recovery_cycles"] == pytest.approx(4.0)
    assert loopmeasure.phase_step_features([40, 25, 10], [0, 1, 2])["half_recovery_cycles"] == pytest.approx(1 + 5 / 15)


def test_phase_step_features_refuse_bad_records():
    with pytest.raises(MeasureError):
        loopmeasure.phase_step_features([40, 30, 20], [1, 2])
    with pytest.raises(MeasureError):
        loopmeasure.phase_step_features([40, float("nan"), 20], [1, 2, 3])
    with pytest.raises(MeasureError):
        loopmeasure.phase_step_features([40, 35, 30], [1, 2, 3])
    with pytest.raises(MeasureError):
        loopmeasure.phase_step_features([0, 1, 2], [1, 2, 3])


def test_freq_step_features_known_answer_both_signs():
    errors = [0, -1, -2, -3, -3.5, -3, -2, -1.5]
    integral = [8704, 8700, 8690, 8680, 8672, 8666, 8662, 8660]
    found = loopmeasure.freq_step_features(errors, integral)
    assert found["phase_peak_ps"] == pytest.approx(-3.5)
    assert found["integral_change"] == pytest.approx(np.mean([8672, 8666, 8662, 8660]) - 8704)
    mirrored = loopmeasure.freq_step_features([-e for e in errors], [2 * 8704 - v for v in integral])
    assert mirrored["phase_peak_ps"] == pytest.approx(3.5)
    assert mirrored["integral_change"] == pytest.approx(-found["integral_change"])
    with pytest.raises(MeasureError):
        loopmeasure.freq_step_features(errors[:4], integral[:4])


def test_step_error_is_the_worst_feature_in_either_order():
    transistors = {"half_recovery_cycles": 4.0, "integral_peak": 64.0}
    assert loopmeasure.step_error_pct({"half_recovery_cycles": 8.0, "integral_peak": 64.0}, transistors) \
        == pytest.approx(100.0)
    assert loopmeasure.step_error_pct({"half_recovery_cycles": 4.0, "integral_peak": 32.0}, transistors) \
        == pytest.approx(50.0)
    assert loopmeasure.step_error_pct({"integral_peak": -64.0, "half_recovery_cycles": 4.4}, transistors) \
        == pytest.approx(200.0)
    assert loopmeasure.step_error_pct({"integral_peak": 70.4, "half_recovery_cycles": 3.0}, transistors) \
        == pytest.approx(25.0)


def test_step_error_refuses_missing_or_zero_features():
    transistors = {"phase_peak_ps": -3.5, "integral_change": -30.0}
    with pytest.raises(MeasureError):
        loopmeasure.step_error_pct({"phase_peak_ps": -3.5}, transistors)
    with pytest.raises(MeasureError):
        loopmeasure.step_error_pct({"phase_peak_ps": 1.0, "integral_change": 2.0}, {"phase_peak_ps": 0.0,
                                                                                   "integral_change": 2.0})
    with pytest.raises(MeasureError):
        loopmeasure.step_error_pct({"phase_peak_ps": float("nan"), "integral_change": -30.0}, transistors)
    with pytest.raises(MeasureError):
        loopmeasure.step_error_pct({}, {})


def test_swing_capacitance_of_a_known_load():
    t = np.linspace(0, 200e-12, 401)
    ramp = np.clip((t - 20e-12) / 20e-12, 0, 1) * 0.7
    current = -2e-15 * np.gradient(ramp, t)
    assert loopmeasure.swing_capacitance(t, current, 10e-12, 150e-12, 0.7) == pytest.approx(2e-15, rel=1e-3)
    assert loopmeasure.swing_capacitance(t, 2 * current, 10e-12, 150e-12, 0.7) == pytest.approx(4e-15, rel=1e-3)


def test_swing_capacitance_refuses_a_reversed_current_or_no_samples():
    t = np.linspace(0, 200e-12, 401)
    ramp = np.clip((t - 20e-12) / 20e-12, 0, 1) * 0.7
    current = -2e-15 * np.gradient(ramp, t)
    with pytest.raises(MeasureError):
        loopmeasure.swing_capacitance(t, -current, 10e-12, 150e-12, 0.7)
    with pytest.raises(MeasureError):
        loopmeasure.swing_capacitance(t, current, 1e-9, 150e-12, 0.7)
    with pytest.raises(MeasureError):
        loopmeasure.swing_capacitance(t, current[:-1], 10e-12, 150e-12, 0.7)


def test_trajectory_error_known_answer_and_a_loop_twice_as_fast():
    transistors = [50.0, 44.0, 38.0, 32.0, 26.0]
    assert loopmeasure.trajectory_error_pct(transistors, transistors) == pytest.approx(0.0)
    offset = [transistors[0]] + [e + 2.5 for e in transistors[1:]]
    assert loopmeasure.trajectory_error_pct(offset, transistors) == pytest.approx(5.0)
    twice = [50.0, 38.0, 26.0, 14.0, 2.0]
    expected = 100 * np.sqrt(np.mean(np.array([6.0, 12.0, 18.0, 24.0]) ** 2)) / 50
    assert loopmeasure.trajectory_error_pct(twice, transistors) == pytest.approx(expected)
    assert loopmeasure.trajectory_error_pct(transistors, twice) == pytest.approx(expected)


def test_trajectory_error_of_a_wrong_sign_and_of_a_negative_step():
    transistors = np.array([50.0, 44.0, 38.0, 32.0])
    wrong = np.array([50.0, 56.0, 62.0, 68.0])
    assert loopmeasure.trajectory_error_pct(wrong, transistors) == pytest.approx(
        100 * np.sqrt(np.mean(np.array([12.0, 24.0, 36.0]) ** 2)) / 50)
    assert loopmeasure.trajectory_error_pct(-wrong, -transistors) == pytest.approx(
        loopmeasure.trajectory_error_pct(wrong, transistors))


def test_trajectory_error_scale_is_the_largest_transistor_error():
    transistors = [0.0, -2.0, -8.0, -4.0]
    model = [0.0, -2.0, -6.0, -4.0]
    assert loopmeasure.trajectory_error_pct(model, transistors) == pytest.approx(100 * np.sqrt(4 / 3) / 8)


def test_trajectory_error_refuses_garbled_records():
    with pytest.raises(MeasureError):
        loopmeasure.trajectory_error_pct([50, 40, 30], [50, 40])
    with pytest.raises(MeasureError):
        loopmeasure.trajectory_error_pct([50, 40], [50, 40])
    with pytest.raises(MeasureError):
        loopmeasure.trajectory_error_pct([50, float("nan"), 30], [50, 40, 30])
    with pytest.raises(MeasureError):
        loopmeasure.trajectory_error_pct([49, 40, 30], [50, 40, 30])
    with pytest.raises(MeasureError):
        loopmeasure.trajectory_error_pct([0, 0, 0], [0, 0, 0])
    with pytest.raises(MeasureError):
        loopmeasure.trajectory_error_pct([[50, 40, 30]], [[50, 40, 30]])
