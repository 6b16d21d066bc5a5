import math

import numpy as np
import pytest

from model import parameters
from model.plant import Plant, PlantError

TRACKING = {"dco_coarse": 11, "dco_medium": 16, "dco_fine": 32, "dco_run": 1, "div_clear": 0,
            "pfd_clear": 0, "pfd_replica": 0}


def exact(ratio=16, **delays):
    """Ideal DCO whose code (11, 16, 32) runs at exactly 4000 / ratio ps."""
    p = parameters.ideal(**delays)
    shift = 4000.0 / ratio - p.period_ps(11, 16, 32)
    p.coarse_ps = [c + shift for c in p.coarse_ps]
    p.medium_ps = {c: [v + shift for v in t] for c, t in p.medium_ps.items()}
    p.fine_ps = {k: [v + shift for v in t] for k, t in p.fine_ps.items()}
    p.check()
    return p


def tracked(plant, cycles, outputs=TRACKING):
    return [plant.cycle(dict(outputs)) for _ in range(cycles)]


def test_dco_at_n_times_the_period_does_not_drift():
    plant = Plant(exact(), 16, noise=False)
    plant.start_running((11, 16, 32), 7.0)
    tracked(plant, 20)
    assert np.allclose(plant.phase_errors_ps, 7.0, atol=1e-9)


@pytest.mark.parametrize("ratio", [14, 18])
def test_fast_dco_drifts_by_n_periods_and_leads(ratio):
    p = exact(ratio)
    plant = Plant(p, ratio, noise=False)
    plant.period_shift_ps = -0.1
    plant.start_running((11, 16, 32), 0.0)
    leads = tracked(plant, 6)
    errors = np.array(plant.phase_errors_ps)
    assert np.allclose(np.diff(errors), -0.1 * ratio)
    assert leads[1:] == [1] * 5


@pytest.mark.parametrize("error, lead", [(30.0, 0), (-30.0, 1), (0.4, 0), (-0.4, 1)])
def test_lead_means_fb_first(error, lead):
    plant = Plant(exact(), 16, noise=False)
    plant.start_running((11, 16, 32), error)
    assert plant.cycle(dict(TRACKING)) == lead
    assert plant.phase_errors_ps[0] == pytest.approx(error)


@pytest.mark.parametrize("offset, error, lead", [(5.0, 3.0, 1), (5.0, 7.0, 0), (-5.0, -3.0, 0), (-5.0, -7.0, 1)])
def test_arbiter_offset_moves_the_decision(offset, error, lead):
    plant = Plant(exact(arbiter_offset_ps=offset), 16, noise=False)
    plant.start_running((11, 16, 32), error)
    assert plant.cycle(dict(TRACKING)) == lead


def test_metastable_window_is_seeded_and_random_inside_only():
    inside, outside = [], []
    for seed in range(40):
        plant = Plant(exact(arbiter_window_ps=2.0), 16, seed=seed, noise=False)
        plant.start_running((11, 16, 32), 0.5)
        inside.append(plant.cycle(dict(TRACKING)))
        plant = Plant(exact(arbiter_window_ps=2.0), 16, seed=seed, noise=False)
        plant.start_running((11, 16, 32), 1.5)
        outside.append(plant.cycle(dict(TRACKING)))
    assert 5 < sum(inside) < 35
    assert sum(outside) == 0
    again = Plant(exact(arbiter_window_ps=2.0), 16, seed=3, noise=False)
    again.start_running((11, 16, 32), 0.5)
    assert again.cycle(dict(TRACKING)) == inside[3]


def test_release_and_first_comparison_follow_the_search_sequence():
    """Run requested at edge 0, ring released at edge 1, first comparison at edge 2 with the
    release offset, less the replica delay at the arbiter."""
    p = exact(release_offset_ps=150.0, replica_offset_ps=130.0, divider_latency_ps=70.0)
    plant = Plant(p, 16, noise=False)
    search = dict(TRACKING, pfd_replica=1, pfd_clear=1)
    plant.cycle(dict(search, dco_run=1, div_clear=0))
    assert plant.running is False
    plant.cycle(dict(search, pfd_clear=0))
    # first DCO edge 80 ps after edge 1, and the ring has run on to the falling edge
    assert plant.running and plant.next_edge == pytest.approx(4080.0 + 8 * 250.0)
    lead = plant.cycle(dict(search, pfd_clear=0))
    errors = plant.phase_errors_ps
    assert math.isnan(errors[0]) and math.isnan(errors[1])
    assert errors[2] == pytest.approx(150.0)
    # the arbiter sees fb 20 ps behind the replica-delayed reference
    assert lead == 0
    plant.cycle(dict(search, pfd_clear=0))
    assert plant.phase_errors_ps[3] == pytest.approx(150.0)


def test_replica_longer_than_the_release_path_gives_lead():
    p = exact(release_offset_ps=120.0, replica_offset_ps=140.0)
    plant = Plant(p, 16, noise=False)
    search = dict(TRACKING, pfd_replica=1, pfd_clear=1)
    plant.cycle(dict(search, dco_run=1))
    plant.cycle(dict(search, pfd_clear=0))
    assert plant.cycle(dict(search, pfd_clear=0)) == 1


def test_stopped_ring_gives_no_comparison_and_lag():
    plant = Plant(exact(), 16, noise=False)
    plant.start_running((11, 16, 32), -5.0)
    stopped = dict(TRACKING, dco_run=0)
    assert plant.cycle(stopped) == 1
    assert plant.cycle(stopped) == 0
    assert math.isnan(plant.phase_errors_ps[1])


def test_code_change_moves_the_period_after_the_logic_delay():
    p = exact()
    plant = Plant(p, 16, noise=False)
    plant.start_running((11, 16, 32), 0.0)
    plant.cycle(dict(TRACKING))
    faster = dict(TRACKING, dco_fine=42)
    plant.cycle(faster)
    plant.cycle(faster)
    plant.cycle(faster)
    step = p.period_ps(11, 16, 32) - p.period_ps(11, 16, 42)
    # the DCO cycle that ends in the fb edge just before the change still runs at the old code
    assert np.diff(plant.phase_errors_ps)[-2] == pytest.approx(-15 * step)
    assert np.diff(plant.phase_errors_ps)[-1] == pytest.approx(-16 * step)


def test_white_noise_gives_the_diffusion_it_was_sized_for():
    p = exact()
    p.noise = {"white_fm_s2_per_s": 1e-18, "flicker_fm_h_minus1": 0.0}
    walks = []
    for seed in range(30):
        plant = Plant(p, 16, seed=seed)
        plant.start_running((11, 16, 32), 0.0)
        tracked(plant, 101)
        walks.append(plant.phase_errors_ps[-1] - plant.phase_errors_ps[0])
    # variance over 100 reference periods is 1e-18 s times 400 ns
    expected = math.sqrt(1e-18 * 100 * 4e-9) * 1e12
    assert np.std(walks) == pytest.approx(expected, rel=0.35)


def test_bad_ratio_fails():
    with pytest.raises(PlantError):
        Plant(exact(), 40)


def test_flicker_source_has_the_sized_density():
    from model.plant import Flicker
    h, rate = 1e-12, 250e6
    source = Flicker(h, rate, np.random.default_rng(7))
    record = np.array([source.next() for _ in range(1 << 14)])
    window = np.hanning(record.size)
    spectrum = np.abs(np.fft.rfft(record * window)) ** 2 * 2 / (rate * np.sum(window ** 2))
    frequencies = np.fft.rfftfreq(record.size, 1 / rate)
    for low, high in ((1e6, 2e6), (5e6, 10e6), (30e6, 60e6)):
        band = (frequencies >= low) & (frequencies < high)
        measured = np.sum(spectrum[band]) * rate / record.size
        # h times ln 2 for an octave of 1/f density
        assert measured == pytest.approx(h * math.log(2), rel=0.3)
