import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest

from medal import noise, spice

PERIOD = 250e-12
CHARGE = 2e-15
Q_MAX = 10e-15
# gamma(x) = 0.1 + 0.5 cos(2 pi x) + 0.2 sin(4 pi x)
KNOWN = np.array([0.1, 0.5, 0.0, 0.0, 0.2])


def known_gamma(phases):
    return noise.isf_value(KNOWN, phases)


def synthetic_edges(schedule_times, gamma, classes=4, cycles=None, garbage=True):
    """Edge classes of an ideal ring whose kicks shift the phase by gamma(phase) * q / q_max.

    Returns the edges, the delays and the phases at which the kicks landed.
    """
    cycles = cycles or int((schedule_times[-1] + 3 * PERIOD) / PERIOD)
    phases, delays, shift = [], [], 0.0
    for t in schedule_times:
        phase = np.mod((t - 37e-12 - shift) / PERIOD, 1.0)
        delay = -float(gamma(np.array([phase]))[0]) * CHARGE / Q_MAX * PERIOD / (2 * np.pi)
        phases.append(phase)
        delays.append(delay)
        shift += delay
    edges = []
    for c in range(classes):
        times = c * PERIOD / classes + 37e-12 + PERIOD * np.arange(cycles)
        shifted = times.copy()
        for t, delay in zip(schedule_times, delays):
            shifted[shifted > t] += delay
        # edges just after a kick are disturbed and must be left out
        if garbage:
            for t in schedule_times:
                shifted[(shifted > t) & (shifted < t + 0.4 * PERIOD)] += 3e-12
        edges.append(shifted)
    return edges, np.array(delays), np.array(phases)


def schedule(count, start=10 * PERIOD):
    return start + np.arange(count) * (1 + (np.sqrt(5) - 1) / 2) * PERIOD


def test_isf_recovered_from_settled_edges():
    times = schedule(24)
    edges, true_delays, true_phases = synthetic_edges(times, known_gamma)
    delays, period, offsets, residual = noise.kick_shifts(edges, times, PERIOD)
    assert period == pytest.approx(PERIOD, rel=1e-9, abs=0)
    assert delays == pytest.approx(true_delays, abs=1e-17)
    assert residual < 1e-16
    # phases are read on the settled timeline, before the kick's own shift
    phases = noise.kick_phases(times, delays, period, offsets[0])
    assert phases == pytest.approx(true_phases, abs=1e-9)
    gammas = -2 * np.pi * delays / period / CHARGE * Q_MAX
    coefficients = noise.fit_isf(phases, gammas, harmonics=3)
    expected_rms = math.sqrt(0.1 ** 2 + (0.5 ** 2 + 0.2 ** 2) / 2)
    assert noise.isf_rms(coefficients) == pytest.approx(expected_rms, rel=1e-6, abs=0)
    # a positive dc part advances the edges
    assert coefficients[0] == pytest.approx(0.1, abs=1e-9)
    assert coefficients[1] == pytest.approx(0.5, abs=1e-9)
    assert coefficients[4] == pytest.approx(0.2, abs=1e-9)


def test_halving_ratio_of_a_linear_and_a_saturated_ring():
    scale = -CHARGE * PERIOD / (2 * np.pi) / Q_MAX
    full_phases = np.linspace(0.03, 0.97, 12)
    # each half-charge twin lands up to 2% of a cycle away
    half_phases = full_phases + 0.02 * np.sin(7 * full_phases)
    full = scale * known_gamma(full_phases)
    half = 0.5 * scale * known_gamma(half_phases)
    fits = [KNOWN] * 12
    assert noise.halving_ratio(half, half_phases, full, full_phases, fits, scale) == pytest.approx(1.0, rel=1e-9,
                                                                                                   abs=0)
    # a ring whose shift grows less than the charge
    assert noise.halving_ratio(1.2 * half, half_phases, full, full_phases, fits, scale) == pytest.approx(
        1.2, rel=1e-9, abs=0)
    with pytest.raises(noise.NoiseError):
        noise.halving_ratio(half[:-1], half_phases, full, full_phases, fits, scale)


def test_kick_schedule_spreads_every_node_over_the_cycle():
    schedule = noise.kick_schedule(PERIOD, 0.0)
    assert 20 <= len(schedule) <= 50
    assert [n for n, _ in schedule[:len(noise.NODES)]] == list(noise.NODES)
    times = [t for _, t in schedule]
    assert np.all(np.diff(times) >= noise.KICK_SPACING * PERIOD)
    for node in noise.NODES:
        phases = np.sort(np.mod(np.array([t for n, t in schedule if n == node]) / PERIOD, 1.0))
        assert phases.size == (noise.RING_KICKS if node in noise.RING_NODES else noise.STACK_KICKS)
        gaps = np.diff(np.concatenate([phases, phases[:1] + 1.0]))
        if node in noise.RING_NODES:
            # a seventh of a cycle apart: three harmonics come out exactly
            assert gaps == pytest.approx(np.full(7, 1 / 7), abs=1e-9)
            coefficients = noise.fit_isf(phases, known_gamma(phases))
            assert coefficients.size == 7
            assert coefficients[:5] == pytest.approx(KNOWN, abs=1e-9)
        else:
            assert gaps.max() <= noise.ONE_HARMONIC_GAP
            assert noise.fit_isf(phases, known_gamma(phases)).size == 3
    with pytest.raises(noise.NoiseError):
        noise.kick_schedule(PERIOD, 0.0, spacing=0.8)
    with pytest.raises(noise.NoiseError):
        noise.kick_schedule(PERIOD, 0.0, counts={node: 0 for node in noise.NODES})


def test_kick_subsets_fill_the_cycle_evenly():
    subsets = noise.subset_schedules(PERIOD, 0.0, 2)
    assert len(subsets) == 2
    assert subsets[0] == noise.kick_schedule(PERIOD, 0.0)
    # six harmonics, which a single subset's seven kicks cannot hold
    known = np.array([0.1, 0.5, 0.0, 0.0, 0.2, 0.05, -0.1, 0.0, 0.03, 0.02, 0.0, -0.04, 0.01])
    for node in noise.RING_NODES:
        times = [t for each in subsets for n, t in each if n == node]
        phases = np.sort(np.mod(np.array(times) / PERIOD, 1.0))
        gaps = np.diff(np.concatenate([phases, phases[:1] + 1.0]))
        assert gaps == pytest.approx(np.full(14, 1 / 14), abs=1e-9)
        harmonics = noise.node_harmonics(node, phases.size)
        assert harmonics == 6
        coefficients = noise.fit_isf(phases, noise.isf_value(known, phases), harmonics)
        assert coefficients == pytest.approx(known, abs=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.subset_schedules(PERIOD, 0.0, 0)


def test_node_harmonics_follow_the_kicks_up_to_each_cap():
    assert noise.node_harmonics("a1", 7) == 3
    assert noise.node_harmonics("a1", 14) == 6
    assert noise.node_harmonics("a1", 28) == noise.HARMONICS
    assert noise.node_harmonics("stack_a", 4) == 1
    assert noise.node_harmonics("stack_a", 8) == noise.STACK_HARMONICS
    assert noise.node_harmonics("stack_b", 2) == 1


def test_kick_rounds_spread_the_phases_in_either_count():
    assert noise.kick_rounds(7, 7) == list(range(7))
    rounds = noise.kick_rounds(4, 7)
    assert len(set(rounds)) == 4 and rounds[0] == 0
    phases = np.sort(np.mod(np.array(rounds) * noise.ADVANCE, 1.0))
    assert np.diff(np.concatenate([phases, phases[:1] + 1.0])).max() < 0.3


def test_isf_sign_follows_the_delay():
    times = schedule(12)
    edges, *_ = synthetic_edges(times, lambda x: np.full(x.size, 0.3), garbage=False)
    delays, *_ = noise.kick_shifts(edges, times, PERIOD)
    assert np.all(delays < 0)
    edges, *_ = synthetic_edges(times, lambda x: np.full(x.size, -0.3), garbage=False)
    delays, *_ = noise.kick_shifts(edges, times, PERIOD)
    assert np.all(delays > 0)


def test_isf_rms_and_dc_of_coefficients():
    assert noise.isf_rms([0.0, 1.0, 0.0]) == pytest.approx(1 / math.sqrt(2), rel=1e-9, abs=0)
    assert noise.isf_rms([0.5, 0.0, 0.0]) == pytest.approx(0.5, rel=1e-9, abs=0)
    x = np.linspace(0, 1, 64, endpoint=False)
    coefficients = noise.fit_isf(x, known_gamma(x), harmonics=3)
    assert coefficients[0] == pytest.approx(np.mean(known_gamma(x)), rel=1e-9, abs=0)
    assert noise.isf_rms(coefficients) == pytest.approx(math.sqrt(np.mean(known_gamma(x) ** 2)), rel=1e-9, abs=0)


def test_white_phase_noise_known_case():
    # gamma_rms 0.5, 1e-22 A^2/Hz, q_max 10 fC at 1 MHz: 0.25e-22 / (2e-28 (2 pi 1e6)^2) = -84.99 dBc/Hz
    weighted = (0.5 / Q_MAX) ** 2 * 1e-22
    value = noise.white_phase_noise(np.array([1e6]), weighted)[0]
    assert 10 * math.log10(value) == pytest.approx(-84.995, abs=0.01)
    assert noise.white_phase_noise(np.array([2e6]), weighted)[0] == pytest.approx(value / 4, rel=1e-9, abs=0)


def test_flicker_phase_noise_known_case():
    # gamma_dc 0.1, K 1e-16 A^2 (1e-22 A^2/Hz at 1 MHz), q_max 10 fC: -98.97 dBc/Hz at 1 MHz
    mean = 0.1 / Q_MAX * math.sqrt(1e-16)
    value = noise.flicker_phase_noise(np.array([1e6]), mean)[0]
    assert 10 * math.log10(value) == pytest.approx(-98.974, abs=0.01)
    assert noise.flicker_phase_noise(np.array([1e5]), mean)[0] == pytest.approx(value * 1000, rel=1e-9, abs=0)


def test_fm_coefficients_match_period_jitter():
    # L(f) = f0^3 sigma^2 / f^2 for independent period errors of variance sigma^2
    f0, sigma = 4e9, 50e-15
    white = f0 ** 3 * sigma ** 2
    h0, h_minus1 = noise.fm_coefficients(white, 0.0, f0)
    assert h0 / 2 / f0 == pytest.approx(sigma ** 2, rel=1e-9, abs=0)
    assert h_minus1 == 0.0
    _, h_minus1 = noise.fm_coefficients(0.0, 3.0, f0)
    assert h_minus1 == pytest.approx(6.0 / f0 ** 2, rel=1e-9, abs=0)


def test_integration_of_known_spectra():
    f0 = 4e9
    offsets = np.logspace(3, 9, 13)
    # 1/f^2: phase variance 2 A (1/f1 - 1/f2)
    a = 1e2
    expected = math.sqrt(2 * a * (1 / 1e4 - 1 / 125e6)) / (2 * math.pi * f0)
    assert noise.integrated_jitter(offsets, a / offsets ** 2, f0) == pytest.approx(expected, rel=1e-9, abs=0)
    # flat: 2 B (f2 - f1)
    b = 1e-14
    expected = math.sqrt(2 * b * (125e6 - 1e4)) / (2 * math.pi * f0)
    assert noise.integrated_jitter(offsets, np.full(13, b), f0) == pytest.approx(expected, rel=1e-9, abs=0)
    # 1/f: 2 C ln(f2 / f1)
    c = 1e-8
    expected = math.sqrt(2 * c * math.log(125e6 / 1e4)) / (2 * math.pi * f0)
    assert noise.integrated_jitter(offsets, c / offsets, f0) == pytest.approx(expected, rel=1e-9, abs=0)


def test_integration_refuses_bad_spectra():
    offsets = np.logspace(5, 9, 5)
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(offsets, 1 / offsets ** 2, 4e9)
    offsets = np.logspace(3, 9, 7)
    values = 1 / offsets ** 2
    values[3] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(offsets, values, 4e9)
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(offsets, -1 / offsets ** 2, 4e9)
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(offsets[:-1], values[:-2], 4e9)


def test_isf_fit_refuses_bad_samples():
    x = np.linspace(0, 1, 20, endpoint=False)
    values = known_gamma(x)
    with pytest.raises(noise.NoiseError):
        noise.fit_isf(x[:6], values[:6], harmonics=3)
    with pytest.raises(noise.NoiseError):
        noise.fit_isf(x[::10], values[::10])
    # four samples fit one harmonic, but not with a third of the cycle unsampled
    four = np.array([0.0, 0.1, 0.2, 0.5])
    with pytest.raises(noise.NoiseError):
        noise.fit_isf(four, known_gamma(four))
    broken = values.copy()
    broken[4] = np.inf
    with pytest.raises(noise.NoiseError):
        noise.fit_isf(x, broken, harmonics=3)
    # half the cycle never kicked
    with pytest.raises(noise.NoiseError):
        noise.fit_isf(x / 2, values, harmonics=3)


def test_kick_shifts_refuses_a_stray_or_missing_edge():
    times = schedule(12)
    edges, *_ = synthetic_edges(times, known_gamma)
    noise.kick_shifts(edges, times, PERIOD)
    stray = [e.copy() for e in edges]
    stray[1] = np.sort(np.append(stray[1], stray[1][-3] + 0.3 * PERIOD))
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(stray, times, PERIOD)
    # a ring that stopped before the kicks
    stopped = [e.copy() for e in edges]
    stopped[2] = stopped[2][:8]
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(stopped, times, PERIOD)


def test_kick_shifts_refuses_kicks_too_close():
    times = 10 * PERIOD + np.arange(8) * 0.52 * PERIOD
    edges, *_ = synthetic_edges(times, known_gamma)
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(edges, times, PERIOD)


RAW = """Title: probe
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_nx_0\tvoltage-density
\t2\tonoise_nx_0_1overf\tvoltage-density
Values:
 0\t1.0e6
\t{a}
\t{b}

 1\t1.0e9
\t{c}
\t{d}
"""


def test_device_noise_from_raw(tmp_path):
    # flicker 1e-16 / f, thermal 4e-24 A^2/Hz
    flicker = [math.sqrt(1e-16 / 1e6), math.sqrt(1e-16 / 1e9)]
    total = [math.sqrt(4e-24 + 1e-22), math.sqrt(4e-24 + 1e-25)]
    path = tmp_path / "noise.raw"
    path.write_text(RAW.format(a=total[0], b=flicker[0], c=total[1], d=flicker[1]))
    thermal, pink = noise.device_noise(path, [{"name": "Nx"}], 1)
    assert thermal[0, 0] == pytest.approx(4e-24, rel=1e-6, abs=0)
    assert pink[0, 0] == pytest.approx(1e-16, rel=1e-6, abs=0)


def test_device_noise_refuses_garbled_or_missing_input(tmp_path):
    path = tmp_path / "noise.raw"
    with pytest.raises(noise.NoiseError):
        noise.device_noise(path, [{"name": "Nx"}], 1)
    path.write_text(RAW.format(a=1e-11, b=1e-11, c=2e-12, d=1e-12).replace("No. Points: 2", "No. Points: 3"))
    with pytest.raises(noise.NoiseError):
        noise.device_noise(path, [{"name": "Nx"}], 1)
    path.write_text(RAW.format(a=1e-11, b=1e-11, c=2e-12, d=1e-12).replace("\t1.0e9", "\tgarbage"))
    with pytest.raises((noise.NoiseError, ValueError)):
        noise.device_noise(path, [{"name": "Nx"}], 1)
    # a flicker density that does not fall as 1/f
    path.write_text(RAW.format(a=2e-11, b=1e-11, c=2e-11, d=1e-11))
    with pytest.raises(noise.NoiseError):
        noise.device_noise(path, [{"name": "Nx"}], 1)
    # the device asked for is not in the file
    path.write_text(RAW.format(a=2e-11, b=1e-11, c=2e-12, d=3.16e-13))
    with pytest.raises(noise.NoiseError):
        noise.device_noise(path, [{"name": "Ny"}], 1)


def kicked_waveforms(capacitance, sign=1.0):
    """Sine waveforms on every node, each kick leaving a step of charge over capacitance that decays."""
    kicks = [(node, 10 * PERIOD + k * 1.61 * PERIOD) for k, node in enumerate(noise.NODES * 2)]
    width = noise.KICK_WIDTH
    ends = [t + width / 2 for _, t in kicks]
    time = np.unique(np.concatenate([np.arange(0, 40 * PERIOD, PERIOD / 200), ends]))
    data = {"time": time}
    for node in noise.NODES:
        wave = 0.35 + 0.35 * np.sin(2 * np.pi * time / PERIOD)
        for kicked, t in kicks:
            if kicked == node:
                rise = np.clip((time - t + width / 2) / width, 0, 1)
                decay = np.exp(-np.clip(time - t - width / 2, 0, None) / 20e-12)
                wave = wave + sign * CHARGE / capacitance[node] * rise * decay
        data[f"v({node})"] = wave
    return data, kicks


def test_node_capacitance_from_the_kick_step():
    capacitance = {node: (8 + i) * 1e-15 for i, node in enumerate(noise.NODES)}
    data, kicks = kicked_waveforms(capacitance)
    found = noise.node_capacitances(data, kicks, np.zeros(len(kicks)), PERIOD, 0.0, CHARGE)
    for node in noise.NODES:
        assert found[node] == pytest.approx(capacitance[node], rel=0.01, abs=0)


def test_node_capacitance_refuses_a_step_of_the_wrong_sign():
    capacitance = {node: 10e-15 for node in noise.NODES}
    data, kicks = kicked_waveforms(capacitance, sign=-1.0)
    with pytest.raises(noise.NoiseError):
        noise.node_capacitances(data, kicks, np.zeros(len(kicks)), PERIOD, 0.0, CHARGE)


def test_probe_subcircuit_brings_nodes_out():
    text = """* cells
.subckt dco c0 run outp
+ vdd vss
Npa1 a1 a3 vdd vdd pmos_lvt l=40n nfin=8
Nna1 a1 a3 stack_a vss nmos_lvt l=40n nfin=16
Nla1 a1 b1 vss vss nmos_lvt l=40n nfin=4
Nna1r stack_a run vss vss nmos_lvt l=20n nfin=16
Nsw x c0 vdd vdd pmos_lvt l=20n nfin=2
Cx a1 x 1f
.ends dco
"""
    probe, body = noise.probe_subcircuit(text, nodes=("a1", "stack_a"))
    assert probe.splitlines()[0] == ".subckt dco_probe c0 run outp vdd vss a1 stack_a"
    chosen = [d["name"] for d in noise.noisy_devices(body)]
    assert chosen == ["Npa1", "Nna1", "Nla1", "Nna1r"]
    assert [noise.source_class(n) for n in chosen] == ["stage", "stage", "latch", "run gate"]
    with pytest.raises(noise.NoiseError):
        noise.probe_subcircuit(text.replace(".subckt dco ", ".subckt other "))
    with pytest.raises(noise.NoiseError):
        noise.probe_subcircuit(text, nodes=("a1", "b9"))


def test_device_noise_of_a_tiny_deck(tmp_path):
    # one stage device at one bias point, in two widths: the noise must scale with the fins
    body = ["Nna2 a2 a1 vss vss nmos_lvt l=40n nfin=8", "Nnb2 b2 b1 vss vss nmos_lvt l=40n nfin=16"]
    chosen = noise.noisy_devices(body)
    levels = {"a1": 0.7, "a2": 0.35, "b1": 0.7, "b2": 0.35}
    voltages = np.array([[levels.get(node, 0.0) for node in noise.NODES]])
    spice.run(noise.noise_deck(tmp_path, chosen, voltages, 0.7, "noise.raw"), tmp_path, "noise")
    thermal, flicker = noise.device_noise(tmp_path / "noise.raw", chosen, 1)
    assert 1e-25 < thermal[0, 0] < 1e-21
    assert thermal[1, 0] / thermal[0, 0] == pytest.approx(2.0, rel=0.1, abs=0)
    assert flicker[1, 0] / flicker[0, 0] == pytest.approx(2.0, rel=0.2, abs=0)


def plot_tool():
    path = Path(__file__).resolve().parent.parent / "tools" / "plot_phase_noise.py"
    specification = importlib.util.spec_from_file_location("plot_phase_noise", path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def test_plot_refuses_a_garbled_or_missing_result(tmp_path):
    tool = plot_tool()
    result = {"corner": "tt", "code": [11, 20, 34], "frequency_hz": 4e9, "offsets_hz": [1e4, 1e6, 125e6],
              "phase_noise_dbc": [-40.0, -85.0, -127.0], "phase_noise_by_source": {"stage thermal": [-50, -90, -130]}}
    path = tmp_path / "result.json"
    path.write_text(json.dumps(result))
    tool.load(path)
    with pytest.raises(SystemExit):
        tool.load(tmp_path / "missing.json")
    result["phase_noise_by_source"]["stage thermal"] = [-50, -90]
    path.write_text(json.dumps(result))
    with pytest.raises(SystemExit):
        tool.load(path)
    path.write_text("{not json")
    with pytest.raises(SystemExit):
        tool.load(path)


PATTERN = (1, -1, -1, 1)


def plain_ring(departure_ps):
    """Two edge classes of a ring at PERIOD whose k-th edge departs by departure_ps(k, class)."""
    return [np.array([(13 + 125 * c) * 1e-12 + k * PERIOD + departure_ps(k, c) * 1e-12 for k in range(40)])
            for c in range(2)]


def test_background_finds_the_departures_from_a_strict_period():
    # +-0.05 ps on class 0 and +-0.03 ps on class 1 in the pattern + - - +, which has no mean or
    # trend over 40 edges for the fit to take away
    plain = plain_ring(lambda k, c: (0.05 if c == 0 else 0.03) * PATTERN[k % 4])
    found = noise.background(plain, PERIOD)
    for c, (times, departure) in enumerate(found):
        assert np.array_equal(times, plain[c])
        expected = (0.05 if c == 0 else 0.03) * np.array([PATTERN[k % 4] for k in range(40)])
        assert departure * 1e12 == pytest.approx(expected, abs=2e-4)


def test_less_background_takes_the_departures_out_of_a_kicked_run():
    plain = plain_ring(lambda k, c: 0.05 * PATTERN[k % 4])
    departures = noise.background(plain, PERIOD)
    # the kicked run: the same ring, 3 ps late from edge 20 on
    kicked = [times + np.where(np.arange(40) >= 20, 3e-12, 0.0) for times in plain]
    corrected = noise.less_background(kicked, departures, PERIOD)
    for c, times in enumerate(corrected):
        ideal = (13 + 125 * c) * 1e-12 + np.arange(40) * PERIOD + np.where(np.arange(40) >= 20, 3e-12, 0.0)
        assert (times - ideal) * 1e12 == pytest.approx(np.zeros(40), abs=2e-4)


def test_background_refuses_a_missing_edge_or_an_unmatched_run():
    plain = plain_ring(lambda k, c: 0.0)
    with pytest.raises(noise.NoiseError, match="misses or adds"):
        noise.background([plain[0], np.delete(plain[1], 7)], PERIOD)
    with pytest.raises(noise.NoiseError, match="too few"):
        noise.background([plain[0], plain[1][:1]], PERIOD)
    departures = noise.background(plain, PERIOD)
    with pytest.raises(noise.NoiseError, match="different edge classes"):
        noise.less_background(plain[:1], departures, PERIOD)
    # an edge far from every plain edge, as a kick's extra crossing, is kept as it is, and the
    # edges after it are still taken less their own departures
    patterned = plain_ring(lambda k, c: 0.05 * PATTERN[k % 4])
    departures = noise.background(patterned, PERIOD)
    stray = patterned[1][10] + 0.4 * PERIOD
    kept = noise.less_background([patterned[0], np.sort(np.append(patterned[1], stray))], departures, PERIOD)
    assert stray in kept[1] and kept[1].size == 41
    after = kept[1][kept[1] > stray]
    ideal = (13 + 125) * 1e-12 + np.arange(11, 40) * PERIOD
    assert (after - ideal) * 1e12 == pytest.approx(np.zeros(29), abs=2e-4)
    with pytest.raises(noise.NoiseError, match="non-finite"):
        noise.background([plain[0], np.append(plain[1], np.nan)], PERIOD, start=plain[1][5])


def test_background_leaves_out_the_start_up():
    plain = plain_ring(lambda k, c: 0.05 * PATTERN[k % 4])
    # a long first period before the start
    started = [np.concatenate([[times[0] - 1.3 * PERIOD], times]) for times in plain]
    with pytest.raises(noise.NoiseError, match="misses or adds"):
        noise.background(started, PERIOD)
    found = noise.background(started, PERIOD, start=plain[1][0] - 0.5 * PERIOD)
    assert [times.size for times, _ in found] == [40, 40]
    corrected = noise.less_background(started, found, PERIOD)
    assert [times.size for times in corrected] == [40, 40]


def test_edges_at_the_end_of_the_record_are_left_out():
    edges = [np.array([100e-12, 350e-12, 598e-12]), np.array([225e-12, 470e-12])]
    kept = noise.before_end(edges, 600e-12, PERIOD)
    # 598 ps lies 0.008 of a period before the end and goes; 470 ps stays in the other class
    assert kept[0] == pytest.approx([100e-12, 350e-12], abs=0)
    assert kept[1] == pytest.approx([225e-12, 470e-12], abs=0)
    assert [k.size for k in noise.before_end(edges, 600e-12, PERIOD, guard=0.6)] == [2, 1]
    with pytest.raises(noise.NoiseError):
        noise.before_end(edges, 600e-12, 0.0)
