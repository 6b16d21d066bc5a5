import json

import pytest

from model import parameters
from model.parameters import CornerParameters, ParameterError


def test_ideal_composition_is_exact():
    p = parameters.ideal(slowest_ps=500.0, coarse_ps=20.0, medium_ps=2.0, fine_ps=0.1)
    assert p.period_ps(0, 16, 32) == pytest.approx(500.0)
    assert p.period_ps(11, 16, 32) == pytest.approx(280.0)
    assert p.period_ps(11, 20, 32) == pytest.approx(272.0)
    assert p.period_ps(11, 16, 35) == pytest.approx(279.7)
    assert p.period_ps(11, 0, 63) == pytest.approx(280.0 + 32.0 - 3.1)
    assert p.fine_step_ps(11) == pytest.approx(0.1)
    assert p.medium_step_ps(11) == pytest.approx(2.0)


def test_medium_table_taken_from_the_nearest_coarse_codes():
    p = parameters.ideal(medium_points=(4, 12), fine_points=((4, 16), (12, 16)))
    p.medium_ps[4][20] += 0.8
    base = parameters.ideal(medium_points=(4, 12), fine_points=((4, 16), (12, 16)))
    # at coarse 4 the whole error shows, at 12 none, and at 8 half of it
    assert p.period_ps(4, 20, 32) - base.period_ps(4, 20, 32) == pytest.approx(0.8)
    assert p.period_ps(12, 20, 32) - base.period_ps(12, 20, 32) == pytest.approx(0.0)
    assert p.period_ps(8, 20, 32) - base.period_ps(8, 20, 32) == pytest.approx(0.4)
    assert p.period_ps(1, 20, 32) - base.period_ps(1, 20, 32) == pytest.approx(0.8)


def test_fine_table_is_additive_to_the_other_stages():
    p = parameters.ideal()
    point = sorted(p.fine_ps)[0]
    p.fine_ps[point][40] -= 0.05
    # the step of fine 40 against the middle moves, whatever medium code it is composed with
    assert p.period_ps(point[0], 3, 40) - p.period_ps(point[0], 3, 32) == pytest.approx(-8 * 0.092 - 0.05)


def test_round_trip():
    p = parameters.ideal(arbiter_offset_ps=1.5, noise={"white_fm_s2_per_s": 1e-19, "flicker_fm_h_minus1": 1e-13})
    q = CornerParameters.from_json(p.to_json())
    assert q == p
    assert q.period_ps(9, 7, 50) == p.period_ps(9, 7, 50)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        CornerParameters.read(tmp_path / "none.json")


@pytest.mark.parametrize("change", [
    lambda d: d.pop("arbiter_window_ps"),
    lambda d: d.__setitem__("coarse_ps", d["coarse_ps"][:15]),
    lambda d: d.__setitem__("coarse_ps", ["250"] * 16),
    lambda d: d["medium_ps"].__setitem__("11", [250.0] * 31),
    lambda d: d["fine_ps"].__setitem__("11", [250.0] * 64),
    lambda d: d["fine_ps"].__setitem__("11,40", [250.0] * 64),
    lambda d: d.__setitem__("release_offset_ps", float("nan")),
    lambda d: d.__setitem__("arbiter_window_ps", -1.0),
    lambda d: d.__setitem__("noise", {"white_fm_s2_per_s": 1e-19}),
    lambda d: d.__setitem__("extra", 1),
])
def test_garbled_file_fails(change):
    data = json.loads(parameters.ideal().to_json())
    change(data)
    with pytest.raises(ParameterError):
        CornerParameters.from_json(json.dumps(data))


def test_not_json_fails():
    with pytest.raises(ParameterError):
        CornerParameters.from_json("coarse_ps = 1")
    with pytest.raises(ParameterError):
        CornerParameters.from_json("[1, 2]")


def test_code_outside_the_stage_fails():
    p = parameters.ideal()
    with pytest.raises(ParameterError):
        p.period_ps(16, 0, 0)
    with pytest.raises(ParameterError):
        p.period_ps(0, 0, 64)
