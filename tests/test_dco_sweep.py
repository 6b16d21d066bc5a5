import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from medal import dco, dco_sweep  # noqa: E402

SPEC = importlib.util.spec_from_file_location(
    "dco_bench", Path(__file__).resolve().parent.parent / "benches" / "dco.py")
dco_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(dco_bench)

VDD = 0.7
RUN_AT = 100e-12


def ring_record(segments, periods, start=150e-12, sample=0.25e-12, duty=0.5):
    """outp and outn of a ring that starts at `start` and takes each segment's period from its
    change time on, with run rising at RUN_AT."""
    t = np.arange(0.0, segments[-1][3] + 20e-12, sample)
    rate = np.full_like(t, 1.0 / periods[0])
    for (_, change, *_), period in zip(segments, periods):
        rate[t >= change] = 1.0 / period
    phase = np.concatenate([[0.0], np.cumsum(rate[1:] * np.diff(t))])
    phase -= np.interp(start, t, phase)
    fraction = np.mod(phase, 1.0)
    outp = np.where((phase >= 0) & (fraction < duty), VDD, 0.0)
    outp = np.where(phase >= 0, outp, 0.0)
    outn = np.where(phase >= 0, VDD - outp, 0.0)
    return {"time": t, "v(outp)": outp, "v(outn)": outn, "v(run)": np.where(t > RUN_AT, VDD, 0.0),
            "i(vdco)": np.full_like(t, -2e-4)}


def two_codes(windows=(2.1, 2.1), estimates=(250e-12, 200e-12)):
    codes = [(11, 15, 31), (11, 31, 31)]
    return dco_sweep.plan(codes, list(estimates), 0.8e-9, [0.5, 0.5], [1, 1], list(windows), 1.0)


def test_plan_known_answer():
    segments = two_codes()
    assert [s[0] for s in segments] == [(11, 15, 31), (11, 31, 31)]
    first, second = segments
    assert first[1] == pytest.approx(0.8e-9)
    assert first[2] == pytest.approx(0.8e-9 + dco_sweep.SETTLE + 125e-12)
    assert first[3] == pytest.approx(first[2] + 2.1 * 250e-12)
    assert second[1] == pytest.approx(first[3])
    assert second[3] - second[2] == pytest.approx(2.1 * 200e-12)


@pytest.mark.parametrize("change", [
    dict(estimates=[0.0]), dict(waits=[-1.0]), dict(counts=[0]), dict(windows=[1.4]), dict(codes=[(16, 0, 0)]),
    dict(codes=[]),
])
def test_plan_refuses_bad_input(change):
    arguments = dict(codes=[(1, 2, 3)], estimates=[2e-10], waits=[0.5], counts=[1], windows=[2.1])
    arguments.update(change)
    with pytest.raises(dco.DcoError):
        dco_sweep.plan(arguments["codes"], arguments["estimates"], 0.0, arguments["waits"], arguments["counts"],
                       arguments["windows"], 1.0)


def test_analyse_reads_each_segment_and_the_start():
    segments = two_codes()
    data = ring_record(segments, [250e-12, 200e-12])
    periods, start, power, rough = dco_sweep.analyse(data, segments, VDD, power_at=(1,))
    assert periods == pytest.approx([250e-12, 200e-12], abs=0.3e-12)
    assert start == pytest.approx(50e-12, abs=0.5e-12)
    assert power[1] == pytest.approx(VDD * 2e-4)
    assert rough == {}


def test_analyse_takes_the_last_period_not_the_first():
    # 260 ps for the first 235 ps after the wait, then 250 ps: only the last periods read 250 ps
    codes = [(11, 15, 31), (11, 31, 31)]
    segments = dco_sweep.plan(codes, [250e-12, 200e-12], 0.8e-9, [0.5, 0.5], [1, 1], [3.1, 2.1], 1.0)
    settled = segments[0][2]
    regimes = [segments[0], (None, settled + 235e-12, 0, 0, 1), segments[1]]
    data = ring_record(regimes, [260e-12, 250e-12, 200e-12])
    assert dco_sweep.analyse(data, segments, VDD)[0][0] == pytest.approx(250e-12, abs=0.3e-12)


def test_a_slow_code_leaves_its_segment_short_with_a_rough_period():
    segments = two_codes()
    data = ring_record(segments, [250e-12, 500e-12])
    periods, _, _, rough = dco_sweep.analyse(data, segments, VDD)
    assert periods[0] == pytest.approx(250e-12, abs=0.3e-12)
    assert periods[1] is None
    assert 1 in rough


def test_one_phase_is_enough_in_a_short_window():
    segments = two_codes(windows=(1.6, 1.6))
    data = ring_record(segments, [250e-12, 200e-12], duty=0.3)
    periods, _, _, _ = dco_sweep.analyse(data, segments, VDD)
    assert periods == pytest.approx([250e-12, 200e-12], abs=0.3e-12)


def test_analyse_refuses_a_garbled_record():
    segments = two_codes()
    data = ring_record(segments, [250e-12, 200e-12])
    cut = {name: values[: values.size // 2] for name, values in data.items()}
    with pytest.raises(dco.DcoError):
        dco_sweep.analyse(cut, segments, VDD)
    twice = dict(data, **{"v(run)": np.where((data["time"] > RUN_AT) & (data["time"] < 0.5e-9), VDD, 0.0)})
    twice["v(run)"][data["time"] > 0.6e-9] = VDD
    with pytest.raises(dco.DcoError):
        dco_sweep.analyse(twice, segments, VDD)
    still = dict(data, **{"v(outp)": np.zeros_like(data["time"])})
    with pytest.raises(dco.DcoError):
        dco_sweep.analyse(still, segments, VDD)
    with pytest.raises(KeyError):
        dco_sweep.analyse({k: v for k, v in data.items() if k != "v(outn)"}, segments, VDD)


def test_turned_on_weights_each_stage():
    assert dco_bench.turned_on((11, 15, 31), (11, 31, 31)) == pytest.approx(16)
    assert dco_bench.turned_on((11, 31, 31), (11, 15, 31)) == 0
    assert dco_bench.turned_on((7, 0, 0), (8, 0, 0)) == pytest.approx(8 * dco_bench.STAGE_WEIGHT["coarse"])
    assert dco_bench.turned_on((11, 15, 0), (11, 15, 63)) == pytest.approx(63 * dco_bench.STAGE_WEIGHT["fine"])


def test_band_order_holds_every_band_code_and_moves_coarse_bits_only_between_bands():
    order = dco_bench.band_order(range(16))
    assert sorted(order) == sorted({(c, m, f) for c in range(16) for m, f in ((0, 0), (15, 31), (31, 63))})
    for before, after in zip(order, order[1:]):
        if before[0] != after[0]:
            assert before[1:] == after[1:]


def test_band_settings_read_only_the_listed_middles_and_the_range_ends_in_full():
    codes = dco_bench.band_order([3, 4])
    waits, counts, windows = dco_bench.band_settings(codes, {4})
    assert codes == [(3, 0, 0), (3, 15, 31), (3, 31, 63), (4, 31, 63), (4, 15, 31), (4, 0, 0)]
    # each step up turns on bits worth 8 medium steps or more; the steps down turn bits off
    end, full = dco_bench.END_WAIT, dco_bench.FULL_WAIT
    assert waits == [end, full, full, full, full, end]
    assert windows == [dco_bench.END_WINDOW] * 4 + [dco_bench.FULL_WINDOW] + [dco_bench.END_WINDOW]
    assert counts == [dco_bench.COUNTED] * 6
    waits, _, _ = dco_bench.band_settings([(4, 0, 0), (4, 15, 31)], {4})
    assert waits == [end, dco_bench.TURN_ON_WAIT]
    order = dco_bench.band_order(range(16))
    waits, _, _ = dco_bench.band_settings(order, set())
    # the two ends of the range are read in full, the top one after a step that turns on coarse bit 0
    assert order[0] == (0, 0, 0) and waits[0] == dco_bench.FULL_WAIT
    assert waits[order.index((15, 31, 63))] == dco_bench.TURN_ON_WAIT


def test_step_estimate_between_the_band_ends():
    band = (300e-12, 260e-12, 225e-12)
    assert dco_bench.step_estimate((11, 15, 31), band) == pytest.approx(260e-12)
    assert dco_bench.step_estimate((11, 0, 31), band) > 260e-12 > dco_bench.step_estimate((11, 31, 31), band)


def test_step_settings_hold_the_first_fine_end_after_a_loud_step_longest():
    codes = [(12, 0, 31), (11, 15, 0), (11, 15, 63), (11, 31, 31), (11, 0, 31)]
    waits, counts, windows = dco_bench.step_settings(codes)
    assert waits == [dco_bench.FULL_WAIT, dco_bench.FINE_TURN_ON_WAIT, dco_bench.FULL_WAIT,
                     dco_bench.TURN_ON_WAIT, dco_bench.FULL_WAIT]
    assert counts == [1, dco_bench.FINE_COUNTED, dco_bench.FINE_COUNTED, 1, 1]
    assert windows == [dco_bench.FULL_WINDOW, dco_bench.FINE_WINDOW, dco_bench.FINE_WINDOW,
                       dco_bench.FULL_WINDOW, dco_bench.FULL_WINDOW]
