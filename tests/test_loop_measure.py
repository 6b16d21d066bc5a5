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
