import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from medal import dco  # noqa: E402

SPEC = importlib.util.spec_from_file_location(
    "dco_bench", Path(__file__).resolve().parent.parent / "benches" / "dco.py")
dco_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(dco_bench)

GHZ = 1e9
MHZ = 1e6


def linear_dco(code):
    """A DCO with exact stage weights: 300 MHz, 25 MHz and 1.25 MHz per code from 2 GHz."""
    coarse, medium, fine = code
    return 2 * GHZ + coarse * 300 * MHZ + medium * 25 * MHZ + fine * 1.25 * MHZ


def test_bits_port_order():
    assert dco.bits((8, 1, 32)) == [1, 0, 0, 0] + [0, 0, 0, 0, 1] + [1, 0, 0, 0, 0, 0]
    assert len(dco.PORTS) == 15 and dco.PORTS[0] == "coarse3" and dco.PORTS[-1] == "fine0"


@pytest.mark.parametrize("code", [(16, 0, 0), (0, 32, 0), (0, 0, 64), (-1, 0, 0), (1.0, 2, 3), (1, 2), (True, 0, 0)])
def test_bad_codes_fail(code):
    with pytest.raises(dco.DcoError):
        dco.bits(code)


def test_overlap_known():
    # spans 1.0 and 1.5; the common part is 0.6, a share of 0.4 of the wider band
    shares = dco.band_overlaps([3.0, 3.4], [4.0, 4.9])
    assert shares == pytest.approx([0.4])


def test_overlap_gap_is_negative():
    shares = dco.band_overlaps([3.0, 4.2], [4.0, 5.2])
    assert shares == pytest.approx([-0.2])


def test_overlap_least_in_either_order():
    low = [3.0, 3.5, 3.9]
    high = [4.0, 4.5, 4.9]
    assert dco.band_overlaps(low, high) == pytest.approx([0.5, 0.6])
    assert dco.band_overlaps(low[::-1], high[::-1]) == pytest.approx([0.6, 0.5])
    # unequal overlaps, the least taken whichever pair holds it
    assert dco.band_overlaps([3.0, 3.2, 3.9], [4.0, 4.2, 4.9]).min() == pytest.approx(0.3)
    assert dco.band_overlaps([3.0, 3.7, 3.9], [4.0, 4.7, 4.9]).min() == pytest.approx(0.3)


def test_overlap_swapped_bits_show_up():
    # coarse bits 2 and 3 swapped: code order no longer follows frequency
    centres = np.array([2.0 + 0.3 * c for c in range(16)])
    swapped = [((c & 3) | ((c >> 2 & 1) << 3) | ((c >> 3 & 1) << 2)) for c in range(16)]
    low = centres[swapped] - 0.35
    high = centres[swapped] + 0.35
    assert dco.band_overlaps(centres - 0.35, centres + 0.35).min() == pytest.approx(0.4 / 0.7)
    assert dco.band_overlaps(low, high).min() < 0


@pytest.mark.parametrize("low, high", [([3.0], [4.0]), ([3.0, 3.5], [4.0]), ([3.0, 3.5], [4.0, 3.4]),
                                       ([3.0, np.nan], [4.0, 4.5]), ([[3.0, 3.5]], [[4.0, 4.5]])])
def test_overlap_garbled(low, high):
    with pytest.raises(dco.DcoError):
        dco.band_overlaps(low, high)


def test_reach_known():
    centre = np.array([3.0, 3.3, 3.6, 3.9]) * GHZ
    medium = {1: 25 * MHZ, 2: 25 * MHZ}
    fine = {1: 1.25 * MHZ, 2: 1.25 * MHZ}
    reach_medium, reach_fine = dco.reach_ratios(centre, medium, fine, [1, 2])
    assert reach_medium == pytest.approx((15 * 25 + 31 * 1.25) / 300)
    assert reach_fine == pytest.approx(31 * 1.25 / 25)


def test_reach_worst_in_either_order():
    # the wider coarse step lies above code 1 in one case and below it in the other
    up = np.array([3.0, 3.3, 3.7, 4.0]) * GHZ
    down = np.array([3.0, 3.4, 3.7, 4.0]) * GHZ
    medium = {1: 25 * MHZ}
    fine = {1: 1.0 * MHZ}
    expected = (15 * 25 + 31 * 1.0) / 400
    assert dco.reach_ratios(up, medium, fine, [1])[0] == pytest.approx(expected)
    assert dco.reach_ratios(down, medium, fine, [1])[0] == pytest.approx(expected)
    # unequal fine reach over two codes, the worse taken in both orders
    centre = np.array([3.0, 3.3, 3.6, 3.9]) * GHZ
    reach = dco.reach_ratios(centre, {1: 20 * MHZ, 2: 30 * MHZ}, {1: 1.0 * MHZ, 2: 1.0 * MHZ}, [1, 2])[1]
    assert reach == pytest.approx(31 / 30)
    reach = dco.reach_ratios(centre, {1: 30 * MHZ, 2: 20 * MHZ}, {1: 1.0 * MHZ, 2: 1.0 * MHZ}, [2, 1])[1]
    assert reach == pytest.approx(31 / 30)


def test_reach_garbled():
    centre = np.array([3.0, 3.3, 3.6]) * GHZ
    with pytest.raises(dco.DcoError):
        dco.reach_ratios(centre, {}, {}, [1])
    with pytest.raises(dco.DcoError):
        dco.reach_ratios(centre, {1: 25 * MHZ}, {1: 1 * MHZ}, [])
    with pytest.raises(dco.DcoError):
        dco.reach_ratios(centre, {1: -25 * MHZ}, {1: 1 * MHZ}, [1])
    with pytest.raises(dco.DcoError):
        dco.reach_ratios(np.array([3.0, 3.0, 3.0]) * GHZ, {1: 25 * MHZ}, {1: 1 * MHZ}, [1])


def test_covering_codes():
    low = np.array([2.0, 3.0, 3.4, 4.6]) * GHZ
    high = np.array([2.6, 3.6, 4.1, 5.2]) * GHZ
    assert dco.covering_codes(low, high) == [1, 2]


def test_monotonic():
    assert dco.monotonic([1.0, 2.0, 3.0])
    assert not dco.monotonic([1.0, 3.0, 2.0])
    with pytest.raises(dco.DcoError):
        dco.monotonic([1.0])


@pytest.mark.parametrize("target", [3.5 * GHZ, 4.0 * GHZ, 4.213 * GHZ, 4.5 * GHZ])
def test_nearest_code_linear(target):
    code, cache = dco.nearest_code(target, linear_dco)
    assert abs(linear_dco(code) - target) <= 1.25 * MHZ / 2 + 1
    assert len(cache) <= 24


def test_nearest_code_known():
    # 4 GHz: coarse 6 gives 3.8 GHz at the middle, medium 8 adds 200 MHz, fine 0
    code, _ = dco.nearest_code(4.0 * GHZ, linear_dco)
    assert linear_dco(code) == pytest.approx(4.0 * GHZ)
    assert code[0] in (5, 6, 7)


def test_nearest_code_outside_range_pins():
    code, _ = dco.nearest_code(100 * GHZ, linear_dco)
    assert code == (15, 31, 63)
    code, _ = dco.nearest_code(1 * GHZ, linear_dco)
    assert code == (0, 0, 0)


def test_nearest_code_garbled():
    with pytest.raises(dco.DcoError):
        dco.nearest_code(-4 * GHZ, linear_dco)
    with pytest.raises(dco.DcoError):
        dco.nearest_code(4 * GHZ, lambda code: float("nan"))
    with pytest.raises(dco.DcoError):
        dco.nearest_code(4 * GHZ, lambda code: 5 * GHZ - linear_dco(code) / 10)


def test_estimated_period_ends():
    assert dco.estimated_period((15, 31, 63), 100e-12, 500e-12) == pytest.approx(100e-12)
    assert dco.estimated_period((0, 0, 0), 100e-12, 500e-12) == pytest.approx(500e-12)


def write_record(path, t, outp, run):
    with open(path, "w") as handle:
        handle.write("time v(outp) v(run) i(vdco)\n")
        for row in zip(t, outp, run, np.full_like(t, -1e-4)):
            handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def test_analyse_known_period(tmp_path):
    t = np.arange(0, 3e-9, 0.5e-12)
    run = np.where(t > 100e-12, 0.7, 0.0)
    start = 140e-12
    period = 250e-12
    phase = np.where(t > start, (t - start) / period, -0.25)
    outp = np.where(t > start, 0.35 + 0.35 * np.sin(2 * np.pi * phase), 0.0)
    write_record(tmp_path / "r.txt", t, outp, run)
    result = dco.analyse(tmp_path / "r.txt", 0.7, counted=6, power=True)
    assert result["period"] == pytest.approx(period, rel=1e-4)
    assert result["start_delay"] == pytest.approx(40e-12, abs=0.5e-12)
    assert result["power"] == pytest.approx(0.7e-4, rel=1e-6)


def test_analyse_too_short_fails(tmp_path):
    t = np.arange(0, 1e-9, 0.5e-12)
    run = np.where(t > 100e-12, 0.7, 0.0)
    outp = 0.35 + 0.35 * np.sin(2 * np.pi * t / 250e-12)
    write_record(tmp_path / "r.txt", t, outp, run)
    with pytest.raises(dco.DcoError):
        dco.analyse(tmp_path / "r.txt", 0.7, counted=6)


def test_analyse_garbled_fails(tmp_path):
    (tmp_path / "r.txt").write_text("time v(outp)\n1 2 3\n")
    with pytest.raises(Exception):
        dco.analyse(tmp_path / "r.txt", 0.7)


def test_analyse_missing_record_fails(tmp_path):
    with pytest.raises(Exception):
        dco.analyse(tmp_path / "absent.txt", 0.7)


FINE_CODES = [0, 1, 2, 4, 8, 16, 32, 63]


def fine_frequencies(weights):
    return [4.0 * GHZ + sum(w for k, w in enumerate(weights) if code >> k & 1) for code in FINE_CODES]


def test_bit_dnl_of_exact_binary_weights_is_one():
    weights = [1.0 * MHZ * 2 ** k for k in range(6)]
    assert dco_bench.bit_dnl(fine_frequencies(weights), FINE_CODES, 6) == pytest.approx(1.0)


@pytest.mark.parametrize("weights, expected", [
    # least where bit 0 alone changes, from the first step on
    ([0.5, 2, 4, 8, 16, 32], 0.5 / (62.5 / 63)),
    # least only at the middle carry, 31 to 32
    ([1, 2, 4, 8, 16, 30], (30 - 31) / (61 / 63)),
])
def test_bit_dnl_finds_the_least_step_at_a_low_bit_or_a_carry(weights, expected):
    found = dco_bench.bit_dnl(fine_frequencies([w * MHZ for w in weights]), FINE_CODES, 6)
    assert found == pytest.approx(expected)


def test_bit_dnl_of_reversed_fine_bits_is_negative():
    weights = [1.0 * MHZ * 2 ** (5 - k) for k in range(6)]
    assert dco_bench.bit_dnl(fine_frequencies(weights), FINE_CODES, 6) < 0


def test_bit_dnl_of_a_falling_stage_fails():
    weights = [-1.0 * MHZ * 2 ** k for k in range(6)]
    with pytest.raises(dco.DcoError):
        dco_bench.bit_dnl(fine_frequencies(weights), FINE_CODES, 6)
