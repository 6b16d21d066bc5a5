from pathlib import Path

import pytest

from model import loop
from model.parameters import CornerParameters

CASES = Path(__file__).resolve().parent / "cases"
CASE = CASES / "model_tt.json"


def test_measured_tt_parameters_load_and_compose():
    p = CornerParameters.read(CASE)
    assert p.corner == "tt" and "benches/model.py" in p.origin
    # coarse code 11 at the middle codes runs near 4 GHz, and every stage slows the DCO as it falls
    assert 240 < p.period_ps(11, 16, 32) < 270
    assert p.period_ps(11, 15, 32) > p.period_ps(11, 16, 32) > p.period_ps(11, 17, 32)
    assert p.period_ps(11, 16, 31) > p.period_ps(11, 16, 32) > p.period_ps(11, 16, 33)
    assert 0.05 < p.fine_step_ps(11) < 0.2 and 1.5 < p.medium_step_ps(11) < 2.5


@pytest.mark.parametrize("ratio", [14, 18])
def test_measured_tt_parameters_lock_within_the_search_bound(ratio):
    p = CornerParameters.read(CASE)
    run = loop.run_from_reset(p, ratio)
    assert run.lock_cycle is not None and run.lock_cycle * 4e-3 < 3.0
    assert run.search_cycles() <= loop.search_bound(*run.resteps())
    last = run.outputs[-1]
    period = p.period_ps(last["dco_coarse"], last["dco_medium"], last["integral"] >> 8)
    assert period * ratio == pytest.approx(4000.0, abs=ratio * 2 * p.fine_step_ps(last["dco_coarse"]))


@pytest.mark.parametrize("corner", ["ss_hot", "ff_cold"])
def test_measured_corner_parameters_lock(corner):
    p = CornerParameters.read(CASES / f"model_{corner}.json")
    assert p.corner == corner
    run = loop.run_from_reset(p, 16)
    assert run.lock_cycle is not None and not run.lock_dropped()
