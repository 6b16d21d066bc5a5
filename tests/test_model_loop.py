import math

import numpy as np
import pytest

from model import loop, parameters
from model.loop import ModelError

SAMPLE_HZ = 250e6
PLAN_LIMITS = {"COARSE": (7, 7), "MEDIUM": (9, 11), "FINE": (20, 15)}


@pytest.mark.parametrize("values, key, value", [
    ({14: 1.2, 15: 2.5, 16: 0.7}, 15, 2.5),
    ({16: 0.7, 15: 2.5, 14: 1.2}, 15, 2.5),
    ({14: 3.0, 18: 1.0}, 14, 3.0),
    ({18: 1.0, 14: 3.0}, 14, 3.0),
])
def test_worst_takes_the_largest_in_either_order(values, key, value):
    assert loop.worst(values) == (key, value)


def test_worst_smallest_and_nan():
    assert loop.worst({1: 2.0, 2: -1.0}, larger_is_worse=False) == (2, -1.0)
    assert math.isnan(loop.worst({1: 2.0, 2: float("nan")})[1])
    with pytest.raises(ModelError):
        loop.worst({})


def test_search_bound_of_the_plan():
    assert loop.search_bound(0, 0, PLAN_LIMITS) == 448
    # a coarse re-step runs the medium and fine stages again, a medium re-step the fine stage
    assert loop.search_bound(1, 0, PLAN_LIMITS) == 448 + 399
    assert loop.search_bound(0, 2, PLAN_LIMITS) == 448 + 600
    with pytest.raises(ModelError):
        loop.search_bound(-1, 0, PLAN_LIMITS)


def test_search_bound_uses_the_plan_not_the_port(monkeypatch):
    assert loop.search_bound(0, 0) == 448
    assert loop.search_bound(1, 2) == 448 + 399 + 600
    monkeypatch.setattr(loop.port, "FINE_UPDATES", 40)
    monkeypatch.setattr(loop.port, "LAST_COARSE", 9)
    assert loop.search_bound(0, 0) == 448
    assert loop.search_bound(2, 1) == 448 + 798 + 300


def test_resteps_are_counted_up_to_tracking():
    trace = ([("STOP", 8, 16)] + [("COARSE", 8, 16)] * 3 + [("COARSE", 9, 16)] * 2
             + [("MEDIUM", 9, 16)] * 4 + [("MEDIUM", 9, 20)] + [("MEDIUM", 10, 16)] * 2
             + [("FINE", 10, 16)] * 3 + [("FINE", 10, 17)] * 2 + [("MEDIUM", 11, 16)]
             + [("TRACK", 11, 17)] + [("TRACK", 11, 18)] + [("COARSE", 8, 16)])
    assert loop.resteps_of(trace) == (2, 1)


def test_stage_limits_come_from_the_port():
    limits = loop.stage_updates()
    assert limits == PLAN_LIMITS


def tone(amplitude_rms, frequency, count, phase=0.3):
    n = np.arange(count)
    return amplitude_rms * math.sqrt(2) * np.sin(2 * math.pi * frequency * n / SAMPLE_HZ + phase)


def test_integrated_jitter_of_a_tone_in_band():
    record = tone(2.0, 1e6, 32768)
    assert loop.integrated_jitter(record, SAMPLE_HZ) == pytest.approx(2.0, rel=0.02)


def test_integrated_jitter_leaves_out_a_tone_below_the_band():
    record = tone(2.0, 2e3, 32768) + tone(0.5, 20e6, 32768)
    assert loop.integrated_jitter(record, SAMPLE_HZ) == pytest.approx(0.5, rel=0.05)


def test_integrated_jitter_of_white_noise():
    record = np.random.default_rng(4).normal(0.0, 1.5, 65536)
    assert loop.integrated_jitter(record, SAMPLE_HZ) == pytest.approx(1.5, rel=0.03)
    # half the band holds half the power
    assert loop.integrated_jitter(record, SAMPLE_HZ, 62.5e6, 125e6) == pytest.approx(1.5 / math.sqrt(2), rel=0.03)


def test_integrated_jitter_refuses_a_short_or_broken_record():
    with pytest.raises(ModelError):
        loop.integrated_jitter(np.zeros(8192), SAMPLE_HZ)
    with pytest.raises(ModelError):
        loop.integrated_jitter(np.array([0.0, 1.0, float("nan")] * 20000), SAMPLE_HZ)


def first_order(corner_hz, frequencies):
    return {f: 1 / abs(1 + 1j * f / corner_hz) for f in frequencies}


def test_bandwidth_of_a_first_order_response_in_either_order():
    frequencies = [1e6 * k for k in (1, 2, 5, 10, 15, 20, 30, 50, 100)]
    response = first_order(20e6, frequencies)
    assert loop.bandwidth_hz(response) == pytest.approx(20e6, rel=0.05)
    backwards = dict(reversed(list(response.items())))
    assert loop.bandwidth_hz(backwards) == pytest.approx(20e6, rel=0.05)


def test_bandwidth_takes_the_first_fall_after_the_peak():
    response = {1e6: 1.0, 5e6: 0.6, 10e6: 1.4, 20e6: 0.5, 30e6: 0.72, 40e6: 0.2}
    assert 10e6 < loop.bandwidth_hz(response) < 20e6
    with pytest.raises(ModelError):
        loop.bandwidth_hz({1e6: 1.0, 2e6: 0.9})


def test_tone_response_reads_gain():
    count = 1024
    frequency = 32 * SAMPLE_HZ / count
    n = np.arange(count)
    output = 0.5 * math.sqrt(2) * np.sin(2 * math.pi * frequency * n / SAMPLE_HZ) + 3.0
    assert abs(loop.tone_response(output, frequency, 1.0, SAMPLE_HZ, 0)) == pytest.approx(0.5, rel=1e-6)


def test_ideal_loop_locks_from_reset_within_the_search_bound():
    p = parameters.ideal()
    run = loop.run_from_reset(p, 16)
    assert run.lock_cycle is not None and run.lock_cycle * 4e-3 < 3.0
    assert run.search_cycles() <= loop.search_bound(*run.resteps())
    assert not run.lock_dropped()


def test_replay_corrects_against_the_start_error():
    p = parameters.ideal()
    code = (12, 9, 15)
    state = {"coarse": code[0], "medium": code[1], "fine": code[2], "integral": 15 << 8,
             "phase_error_ps": 25.0, "dco_period_ps": 250.0, "gear_count": 96}
    result = loop.replay(p, state, 40)
    errors = result["phase_errors_ps"]
    assert errors[0] == pytest.approx(25.0)
    # fb behind ref: the integral rises and the error shrinks
    assert result["integral"][5] > state["integral"]
    assert min(errors) < -1.0
    state["phase_error_ps"] = -25.0
    result = loop.replay(p, state, 40)
    assert result["integral"][5] < state["integral"]
    assert max(result["phase_errors_ps"]) > 1.0


@pytest.mark.parametrize("change", [
    lambda s: s.pop("integral"),
    lambda s: s.pop("phase_error_ps"),
    lambda s: s.__setitem__("nonsense", 1),
    lambda s: s.__setitem__("integral", 1.5),
    lambda s: s.__setitem__("phase_error_ps", float("nan")),
])
def test_replay_refuses_a_garbled_state(change):
    state = {"coarse": 12, "medium": 9, "fine": 15, "integral": 15 << 8, "phase_error_ps": 25.0}
    change(state)
    with pytest.raises(ModelError):
        loop.replay(parameters.ideal(), state, 4)


def test_replay_takes_a_state_logged_with_the_port_registers():
    import dataclasses

    from model import controller as port
    code = (12, 9, 15)
    logic = port.Controller()
    preset = (code[0] << 11) | (code[1] << 6) | code[2]
    writes = {3: (port.ADDR_PRESET, preset), 4: (port.ADDR_CONTROL, (1 << 15) | (1 << 13) | (5 << 8) | 16)}
    for edge in range(9):
        addr, data = writes.get(edge, (0, 0))
        logic.clock(0, we=int(edge in writes), addr=addr, wdata=data, rst_n=int(edge > 0))
    registers = dataclasses.asdict(logic.q)
    assert registers["state"] == port.TRACK and registers["tick"] == port.TRACK_VALID
    state = {"coarse": code[0], "medium": code[1], "fine": code[2], "integral": registers["integral"],
             "phase_error_ps": 40.0, "dco_period_ps": 250.0, "reference_period_ps": 4000.0, "ratio": 16,
             "instant": "after the rising edge of the first comparison", "registers": registers}
    result = loop.replay(parameters.ideal(), state, 12)
    assert len(result["phase_errors_ps"]) == 12 and result["phase_errors_ps"][0] == pytest.approx(40.0)
    assert result["integral"][0] == result["integral"][1] == registers["integral"]
    # fb behind ref: the fine code rises at once and the error falls through zero
    assert result["fine"][1] > code[2]
    assert min(result["phase_errors_ps"]) < 0


def test_rms_of_jitter_records():
    # 3 and 4 ps give sqrt(12.5) ps, in either order; their mean (3.5) or sum (7) would not
    assert loop.rms([3.0, 4.0]) == pytest.approx(math.sqrt(12.5), rel=1e-12, abs=0)
    assert loop.rms([4.0, 3.0]) == pytest.approx(math.sqrt(12.5), rel=1e-12, abs=0)
    assert loop.rms([2.0]) == pytest.approx(2.0, rel=1e-12, abs=0)
    for bad in ([], [1.0, math.nan], [[1.0, 2.0]]):
        with pytest.raises(ModelError):
            loop.rms(bad)


@pytest.mark.parametrize("new_fine, change_ps", [(40, 100.0), (24, 100.0), (40, 20.0)])
def test_code_change_reaches_the_dco_cycle_in_progress(new_fine, change_ps):
    p = parameters.ideal()
    plant = loop.SwitchingPlant(p, 16, noise=False)
    plant.start_running((12, 9, 32), 0.0)
    plant.div_clear = 0
    plant.next_edge = 0.0
    old, new = p.period_ps(12, 9, 32), p.period_ps(12, 9, new_fine)
    plant._advance(old * 1.5, change_ps, (12, 9, new_fine))
    first = change_ps + (1 - change_ps / old) * new
    assert plant.next_edge == pytest.approx(first + new)
    assert abs(first - old) > 0.2


def test_code_change_after_the_cycle_leaves_it_alone():
    p = parameters.ideal()
    plant = loop.SwitchingPlant(p, 16, noise=False)
    plant.start_running((12, 9, 32), 0.0)
    plant.next_edge = 0.0
    old, new = p.period_ps(12, 9, 32), p.period_ps(12, 9, 40)
    plant._advance(old * 1.5, old, (12, 9, 40))
    assert plant.next_edge == pytest.approx(old + new)
