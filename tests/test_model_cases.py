import numpy as np
import pytest

from model import cases, parameters
from model.loop import ModelError


@pytest.mark.parametrize("length", [6, 11, 18])
def test_limit_cycle_length_of_a_repeating_pattern(length):
    pattern = [1] * (length // 2) + [0] * (length - length // 2)
    leads = (pattern * 40)[:240]
    assert cases.limit_cycle_length(leads) == length


def test_limit_cycle_length_refuses_a_still_or_short_record():
    with pytest.raises(ModelError):
        cases.limit_cycle_length([1] * 200)
    with pytest.raises(ModelError):
        cases.limit_cycle_length([0, 1] * 10)


def test_spread_is_range_over_mean_size():
    assert cases.spread_pct([9.0, 10.0, 11.0]) == pytest.approx(20.0)
    assert cases.spread_pct([-9.0, -11.0]) == pytest.approx(20.0)
    with pytest.raises(ModelError):
        cases.spread_pct([0.0, 0.0])
    with pytest.raises(ModelError):
        cases.spread_pct([1.0, float("nan")])


def test_fine_histogram_puts_three_quarters_on_the_upper_code():
    code, upper, mean, counts = cases.fine_histogram(parameters.ideal(), cycles=512)
    assert upper == pytest.approx(0.75, abs=0.05)
    assert mean == pytest.approx(0.75, abs=0.05)
    assert set(counts) <= {code - 1, code, code + 1, code + 2}


def test_step_features_land_on_every_cycle_of_the_limit_cycle():
    calls = []

    def features(errors, integral):
        calls.append(errors[0])
        return {"first_error": errors[0]}

    length, found = cases.step_features(parameters.ideal(), "phase", features, cycles=4)
    assert len(found["first_error"]) == length == len(calls)
    # the reference moves 25 ps later, so fb - ref drops by about that much
    assert all(-25.0 - 5 < e < -25.0 + 5 for e in calls)
    with pytest.raises(ModelError):
        cases.step_features(parameters.ideal(), "sideways", features, cycles=4)
