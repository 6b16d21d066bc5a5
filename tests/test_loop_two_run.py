import hashlib
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.append(str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
import loop_two_run  # noqa: E402
from medal.measure import MeasureError  # noqa: E402

CODE = (11, 20, 34)
TIMING = {"restart": 45e-12, "latency": 70e-12, "first_count": 17}


def fitted_periods(code=CODE, fine_ps=0.1, medium_ps=2.0, coarse_ps=23.0):
    codes = loop_two_run.table_codes(code) + loop_two_run.probe_codes(code)
    periods = [(250.0 - fine_ps * (f - code[2]) - medium_ps * (m - code[1]) - coarse_ps * (c - code[0])) * 1e-12
               for c, m, f in codes]
    loads = {port: 1e-15 for port in loop_two_run.LOAD_PORTS}
    return {"codes": codes, "periods": periods, "loads": loads}


def test_stand_in_fit_known_answer():
    stand_ins, weights = loop_two_run.stand_in_fit(CODE, fitted_periods(), TIMING)
    dco = stand_ins["dco"]
    assert weights["fit_wfine_ps"] == pytest.approx(0.1)
    assert dco["wmedium"] == pytest.approx(2.0)
    assert dco["wcoarse"] == pytest.approx(23.0)
    assert (dco["coarse_lock"], dco["medium_lock"]) == (11, 20)
    assert dco["x5"] == 34 and dco["y5"] == pytest.approx(250.0)
    assert dco["x0"] == -1 and dco["y0"] == pytest.approx(250.0 + 3.5)
    assert dco["x10"] == 64 and dco["y10"] == pytest.approx(250.0 - 3.0)
    assert dco["stop"] == pytest.approx(1.5 - 45 / 250)
    assert dco["cfine0"] == pytest.approx(1e-15)
    assert stand_ins["divider"]["late"] == pytest.approx(60e-12)


def test_stand_in_fit_at_the_top_of_the_stages():
    code = (15, 31, 62)
    stand_ins, _ = loop_two_run.stand_in_fit(code, fitted_periods(code), TIMING)
    assert stand_ins["dco"]["wcoarse"] == pytest.approx(23.0)
    assert stand_ins["dco"]["wmedium"] == pytest.approx(2.0)
    assert [stand_ins["dco"][f"x{i}"] for i in (1, 9)] == [55, 63]


def test_stand_in_fit_refuses_a_backward_stage_or_a_long_restart():
    with pytest.raises(loop_two_run.TwoRunError):
        loop_two_run.stand_in_fit(CODE, fitted_periods(medium_ps=-2.0), TIMING)
    with pytest.raises(loop_two_run.TwoRunError):
        loop_two_run.stand_in_fit(CODE, fitted_periods(fine_ps=-0.1), TIMING)
    with pytest.raises(loop_two_run.TwoRunError):
        loop_two_run.stand_in_fit(CODE, fitted_periods(), dict(TIMING, restart=240e-12))


def test_table_codes_stay_inside_the_fine_stage():
    assert [c[2] for c in loop_two_run.table_codes((3, 4, 1))] == list(range(0, 9))
    assert [c[2] for c in loop_two_run.table_codes((3, 4, 63))] == list(range(55, 64))
    assert [c[2] for c in loop_two_run.table_codes(CODE)] == list(range(30, 39))


def write_sweep(path, deltas_ps, decisions, vdd=0.7, ramp=10e-12):
    period = loop_two_run.OFFSET_PERIOD
    t = np.arange(0.0, 1e-9 + period * len(deltas_ps) + 1e-9, 1e-12)
    ref = np.zeros_like(t)
    fb = np.zeros_like(t)
    lead = np.zeros_like(t)

    def pulse(start):
        return np.clip((t - start) / ramp + 0.5, 0, 1) - np.clip((t - start - period / 2) / ramp + 0.5, 0, 1)

    for k, (delta, decision) in enumerate(zip(deltas_ps, decisions)):
        start = 1e-9 + k * period + 0.5e-12
        ref += vdd * pulse(start)
        fb += vdd * pulse(start + delta * 1e-12)
        lead[(t >= start + 0.3e-9) & (t < start + period + 0.3e-9)] = vdd * decision
    rows = np.column_stack([t, ref, fb, lead])
    np.savetxt(path, rows, header="time v(ref) v(fb) v(lead)", comments="")


def test_offset_of_a_sweep_in_both_signs(tmp_path):
    plan = [-20, -6, -3, -2, -1, 1, 2, 3, 6]
    write_sweep(tmp_path / "seed.txt", plan, [1, 1, 1, 1, 1, 0, 0, 0, 0])
    offset, width = loop_two_run.offset_of(tmp_path / "seed.txt", 0.7, len(plan))
    assert offset == pytest.approx(0.0, abs=0.02)
    assert width == pytest.approx(2.0, abs=0.02)
    write_sweep(tmp_path / "seed.txt", plan, [1, 1, 0, 0, 0, 0, 0, 0, 0])
    assert loop_two_run.offset_of(tmp_path / "seed.txt", 0.7, len(plan))[0] == pytest.approx(-4.5, abs=0.02)
    write_sweep(tmp_path / "seed.txt", plan, [1, 1, 1, 1, 1, 1, 1, 0, 0])
    assert loop_two_run.offset_of(tmp_path / "seed.txt", 0.7, len(plan))[0] == pytest.approx(2.5, abs=0.02)


def test_fine_deltas_fill_the_coarse_step_of_the_turn():
    coarse = loop_two_run.SWITCH_COARSE_PS
    assert coarse[0] == -3.0 and coarse[-1] == 0.5
    assert loop_two_run.fine_deltas(coarse, [1, 1, 1, 1, 0, 0, 0, 0]) == (-1.4, -1.3, -1.2, -1.1)
    assert loop_two_run.fine_deltas(coarse, [1, 0, 0, 0, 0, 0, 0, 0]) == (-2.9, -2.8, -2.7, -2.6)
    assert loop_two_run.fine_deltas(coarse[::-1], [0, 1, 1, 1, 1, 1, 1, 1]) == (0.1, 0.2, 0.3, 0.4)


def test_fine_deltas_refuse_a_sweep_without_one_turn_or_off_the_grid():
    coarse = loop_two_run.SWITCH_COARSE_PS
    for decisions in ([1] * 8, [0] * 8, [1, 1, 0, 0, 1, 1, 0, 0], [0, 0, 0, 0, 1, 1, 1, 1]):
        with pytest.raises(MeasureError):
            loop_two_run.fine_deltas(coarse, decisions)
    with pytest.raises(loop_two_run.TwoRunError):
        loop_two_run.fine_deltas((-1.0, -0.75, -0.5), [1, 0, 0])
    with pytest.raises(loop_two_run.TwoRunError):
        loop_two_run.fine_deltas((-1.0, -0.9, -0.8), [1, 0, 0])


def test_switch_of_the_coarse_and_fine_records_together(tmp_path):
    coarse = list(loop_two_run.SWITCH_COARSE_PS)
    fine = loop_two_run.fine_deltas(coarse, [1, 1, 1, 1, 1, 1, 0, 0])
    assert fine == (-0.4, -0.3, -0.2, -0.1)
    write_sweep(tmp_path / "switch_coarse.txt", [-20] + coarse, [1, 1, 1, 1, 1, 1, 1, 0, 0])
    write_sweep(tmp_path / "switch_fine.txt", [-20, *fine], [1, 1, 1, 0, 0])
    offset, width = loop_two_run.switch_of(tmp_path, 0.7, coarse, fine)
    assert offset == pytest.approx(-0.25, abs=0.002)
    assert width == pytest.approx(0.1, abs=0.002)
    write_sweep(tmp_path / "switch_fine.txt", [-20, *fine], [1, 1, 1, 1, 1])
    assert loop_two_run.switch_of(tmp_path, 0.7, coarse, fine)[0] == pytest.approx(-0.05, abs=0.002)
    write_sweep(tmp_path / "switch_fine.txt", [-20, *fine], [1, 0, 0, 0, 0])
    assert loop_two_run.switch_of(tmp_path, 0.7, coarse, fine)[0] == pytest.approx(-0.45, abs=0.002)
    write_sweep(tmp_path / "switch_fine.txt", [-20, *fine], [1, 0, 1, 0, 0])
    with pytest.raises(MeasureError):
        loop_two_run.switch_of(tmp_path, 0.7, coarse, fine)
    write_sweep(tmp_path / "switch_fine.txt", [-20, *fine[:3]], [1, 1, 1, 0])
    with pytest.raises(loop_two_run.TwoRunError):
        loop_two_run.switch_of(tmp_path, 0.7, coarse, fine)
    (tmp_path / "switch_fine.txt").unlink()
    with pytest.raises(MeasureError):
        loop_two_run.switch_of(tmp_path, 0.7, coarse, fine)


def test_offset_of_a_missing_or_short_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        loop_two_run.offset_of(tmp_path / "missing.txt", 0.7, 9)
    write_sweep(tmp_path / "seed.txt", [-20, -1, 1], [1, 1, 0])
    with pytest.raises(loop_two_run.TwoRunError):
        loop_two_run.offset_of(tmp_path / "seed.txt", 0.7, 9)


def test_stand_in_parameters_are_replaced_by_name():
    text = ".subckt divider in fb vdd vss\n+ params: late=62p\nR1 in fb 1k\n.ends divider"
    assert "late=7e-11" in loop.with_parameters(text, {"late": 70e-12})
    with pytest.raises(loop.BenchError):
        loop.with_parameters(text, {"early": 1e-12})
    assert "+ params: late=62p" in loop.stand_in_text(["divider"])
    with pytest.raises(loop.BenchError):
        loop.stand_in_text(["divider"], {"dco": {"stop": 0.5}})


def test_preset_edges_shift_and_period():
    edges = loop.preset_edges(12, shift=100e-12, period=4.001e-9)
    plain = loop.preset_edges(12)
    assert np.allclose(edges[:loop.FIRST_COMPARISON], plain[:loop.FIRST_COMPARISON])
    assert edges[loop.FIRST_COMPARISON] - plain[loop.FIRST_COMPARISON] == pytest.approx(100e-12)
    assert np.diff(edges[loop.FIRST_COMPARISON:]) == pytest.approx(4.001e-9)
    assert plain[loop.RELEASE_EDGE] - plain[loop.RUN_EDGE] == pytest.approx(loop.RELEASE_GAP)


def replayed_events(code, edges, delay=0.0, drop=None):
    history = loop.logic_history(code, edges)
    changes = []
    for node, steps in history.items():
        level = 0
        for when, new in steps:
            if new != level and node != drop:
                changes.append((when + delay, node, new))
                level = new
    changes.sort()
    nodes = list(history)
    times = [0.0] + [c[0] for c in changes]
    state = {n: 0 for n in nodes}
    rows = [dict(state)]
    for _, node, new in changes:
        state[node] = new
        rows.append(dict(state))
    return np.array(times), {"d_" + n: np.array([r[n] for r in rows]) for n in nodes}


def test_replay_matches_the_logic_history():
    edges = loop.preset_edges(12)
    until = edges[loop.FIRST_COMPARISON]
    assert loop.replay_deviation(replayed_events(CODE, edges), CODE, edges, until) == pytest.approx(0.0)
    late = loop.replay_deviation(replayed_events(CODE, edges, delay=3e-12), CODE, edges, until)
    assert late == pytest.approx(3e-12)
    with pytest.raises(loop.BenchError):
        loop.replay_deviation(replayed_events(CODE, edges, drop="dco_run"), CODE, edges, until)
    with pytest.raises(loop.BenchError):
        loop.replay_deviation(replayed_events((11, 20, 35), edges), CODE, edges, until)


def write_step_run(folder, name, errors, integral_steps, state=None):
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    lines = ["# generated by benches/loop.py",
             "cycle,ref_ns,phase_error_ps,lead,lock,coarse,medium,fine,integral_fine_steps"]
    lines += [f"{i},{10 + 4 * i:.6f},{e},0,0,11,20,34,{v:.5f}" for i, (e, v) in enumerate(zip(errors, integral_steps))]
    (run / f"{name}_cycles.csv").write_text("\n".join(lines) + "\n")
    (run / f"{name}_state.json").write_text(state if state is not None else '{"integral": 8704}')


def test_step_record_reads_errors_and_raw_integral(tmp_path):
    write_step_run(tmp_path, "phase_step", [50.4, 49.5, -3.0], [34.0, 34.0625, 33.99609])
    record = loop_two_run.step_record(tmp_path, "phase_step")
    assert record["errors_ps"] == [50.4, 49.5, -3.0]
    assert record["integral"] == [8704, 8720, 8703]
    assert record["state"] == {"integral": 8704}


def test_step_record_missing_or_garbled_fails(tmp_path):
    with pytest.raises(loop_two_run.TwoRunError):
        loop_two_run.step_record(tmp_path, "freq_step")
    write_step_run(tmp_path, "freq_step", [0.5, -1.0], [34.0, 34.0], state="{not json")
    with pytest.raises(loop_two_run.TwoRunError):
        loop_two_run.step_record(tmp_path, "freq_step")
    write_step_run(tmp_path, "freq_step", [0.5], [34.0])
    with pytest.raises(loop_two_run.TwoRunError):
        loop_two_run.step_record(tmp_path, "freq_step")
    write_step_run(tmp_path, "freq_step", [0.5, -1.0], [34.0, 34.0])
    path = tmp_path / "freq_step" / "freq_step_cycles.csv"
    path.write_text(path.read_text().replace("-1.0,", "-1.0,7,"))
    with pytest.raises(loop_two_run.TwoRunError):
        loop_two_run.step_record(tmp_path, "freq_step")


def additive_dco(slowest_ps=560.0, seed=3):
    """Frequency of an additive DCO with uneven stage weights, and a counter of its evaluations."""
    generator = np.random.default_rng(seed)
    coarse = generator.uniform(18, 30, 16)
    medium = generator.uniform(1.6, 2.4, 32)
    fine = generator.uniform(0.08, 0.12, 64)
    calls = []

    def frequency(code):
        calls.append(code)
        period = slowest_ps - coarse[:code[0]].sum() - medium[:code[1]].sum() - fine[:code[2]].sum()
        return 1e12 / period

    return frequency, calls


@pytest.mark.parametrize("period_ps", [249.93, 250.0, 262.4, 231.7, 300.2])
def test_lock_search_picks_the_code_of_the_bisection_in_fewer_steps(period_ps):
    frequency, calls = additive_dco()
    target = 1e12 / period_ps
    wanted, _ = loop_two_run.dco.nearest_code(target, frequency)
    bisection = len(set(calls))
    calls.clear()
    found, measured = loop_two_run.nearest_code(target, frequency, "tt")
    assert found == wanted
    assert len(measured) < bisection


def test_lock_search_stops_at_the_ends_of_a_stage():
    frequency, _ = additive_dco()
    top = frequency((15, 31, 63))
    found, _ = loop_two_run.nearest_code(top * 1.01, frequency, "tt")
    assert found == (15, 31, 63)
    bottom = frequency((0, 0, 0))
    found, _ = loop_two_run.nearest_code(bottom * 0.99, frequency, "ss_hot")
    assert found == (0, 0, 0)


def test_stage_search_refuses_a_stage_that_falls():
    with pytest.raises(loop_two_run.TwoRunError):
        loop_two_run.nearest_in_stage(10.5, lambda c: 20.0 - c, 15, 8, 1.0)
    with pytest.raises(loop_two_run.TwoRunError):
        loop_two_run.nearest_in_stage(10.5, lambda c: float(c), 15, 8, 0.0)


def test_model_parameters_from_the_fit_known_answer():
    fit = fitted_periods()
    weights = {"fit_wcoarse_ps": 23.0, "fit_wmedium_ps": 2.0}
    parameters = loop_two_run.model_parameters({"name": "tt", "vdd": 0.7}, CODE, fit, weights, TIMING, 160e-12,
                                               -0.5)
    assert parameters.period_ps(*CODE) == pytest.approx(250.0)
    assert parameters.period_ps(11, 20, 36) == pytest.approx(249.8)
    assert parameters.period_ps(11, 21, 34) == pytest.approx(248.0)
    assert parameters.period_ps(12, 20, 34) == pytest.approx(227.0)
    assert parameters.period_ps(11, 20, 60) == pytest.approx(247.4)
    assert parameters.divider_latency_ps == pytest.approx(70.0)
    assert parameters.arbiter_offset_ps == pytest.approx(-0.5)
    assert parameters.noise == {}


def test_model_parameters_refuse_a_backward_weight():
    with pytest.raises(MeasureError):
        loop_two_run.model_parameters({"name": "tt", "vdd": 0.7}, CODE, fitted_periods(),
                                      {"fit_wcoarse_ps": 23.0, "fit_wmedium_ps": -2.0}, TIMING, 160e-12, 0.0)


def square_outp(period=250e-12, ramp=20e-12, stop=5e-9, vdd=0.7):
    t = np.arange(0, stop, 1e-12)
    phase = (t / period) % 1.0
    level = np.clip((np.abs(phase - 0.5) * 2 - 0.5) * period / (2 * ramp) + 0.5, 0, 1) * vdd
    return {"time": t, "v(outp)": level}


def test_outside_deck_replays_every_edge_in_the_window(tmp_path):
    analog = square_outp()
    text = loop.outside_deck(tmp_path, {"name": "tt", "vdd": 0.7}, analog, 1e-9, 3e-9, 2.5e-12)
    body = text[text.index("voutp outp 0 pwl(") + len("voutp outp 0 pwl("):text.index(")", text.index("voutp"))]
    values = [float(v) for line in body.splitlines() for v in line.lstrip("+ ").split()]
    times = np.array(values[0::2])
    assert np.all(np.diff(times) > 0)
    assert (len(times) - 1) // 2 == 16
    assert times[2] - times[1] == pytest.approx(20e-12, rel=0.05)
    assert "tran 2.5e-12 2.000000e-09" in text


def test_outside_deck_refuses_a_record_without_edges(tmp_path):
    analog = {"time": np.arange(0, 5e-9, 1e-12), "v(outp)": np.zeros(5000)}
    with pytest.raises(loop.BenchError):
        loop.outside_deck(tmp_path, {"name": "tt", "vdd": 0.7}, analog, 1e-9, 3e-9, 2.5e-12)


def release_record(ref_delay=7e-12, vdd=0.7, fb_rises=(10.05e-9, 14.05e-9), ramp=10e-12):
    edges, stop = loop.release_edges()
    t = np.arange(0.0, stop + 1e-9, 0.5e-12)

    def square(rises, falls):
        level = np.zeros_like(t)
        for rise, fall in zip(rises, falls):
            level += np.clip((t - rise) / ramp + 0.5, 0, 1) - np.clip((t - fall) / ramp + 0.5, 0, 1)
        return level * vdd

    ref = square(edges + ref_delay, loop.falling_edges(edges) + ref_delay)
    fb = square(fb_rises, np.array(fb_rises) + 2e-9)
    return {"time": t, "v(ref)": ref, "v(fb)": fb}


def test_reference_delay_of_a_release_record():
    assert loop_two_run.reference_delay(release_record(7e-12), 0.7) == pytest.approx(7e-12, abs=0.1e-12)
    assert loop_two_run.reference_delay(release_record(12e-12), 0.7) == pytest.approx(12e-12, abs=0.1e-12)


def test_reference_delay_refuses_a_missing_edge():
    analog = release_record()
    analog["v(ref)"][analog["time"] > 3e-9] = 0.0
    with pytest.raises(loop_two_run.TwoRunError):
        loop_two_run.reference_delay(analog, 0.7)


def pwl_points(text):
    body = text[text.index("pwl(") + 4:text.rindex(")")]
    values = [float(v) for line in body.splitlines() for v in line.lstrip("+ ").split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_feedback_replay_crosses_at_the_planned_times():
    planned = 1e-9 + np.arange(4) * loop_two_run.OFFSET_PERIOD + np.array([-20, -1.5, 0.0, 0.3]) * 1e-12
    text = loop_two_run.feedback_replay(release_record(), 0.7, planned)
    assert text.startswith("vfeedback fb 0 pwl(")
    times, levels = pwl_points(text)
    assert np.all(np.diff(times) > 0)
    rises = times[:-1][(levels[:-1] < 0.35) & (levels[1:] >= 0.35)]
    assert rises.size == 4 and np.all(np.abs(rises - planned) < 1e-12)
    crossing = [np.interp(0.35, levels[(times > p - 10e-12) & (times < p + 10e-12)],
                          times[(times > p - 10e-12) & (times < p + 10e-12)]) for p in planned]
    assert np.allclose(crossing, planned, atol=0.01e-12)
    falls = times[:-1][(levels[:-1] >= 0.35) & (levels[1:] < 0.35)]
    assert np.allclose(falls - planned, loop_two_run.OFFSET_PERIOD / 2, atol=1e-12)


def test_feedback_replay_refuses_a_record_without_a_full_period():
    with pytest.raises(loop_two_run.TwoRunError):
        loop_two_run.feedback_replay(release_record(fb_rises=()), 0.7, [1e-9])
    with pytest.raises(loop_two_run.TwoRunError):
        loop_two_run.feedback_replay(release_record(fb_rises=(10.05e-9,)), 0.7, [1e-9])


def test_switch_deck_drops_the_feedback_inverter(tmp_path, monkeypatch):
    monkeypatch.setattr(loop_two_run.spice, "header_path", lambda folder=None: Path(folder) / "header.spice")
    record = tmp_path / "release_analog.txt"
    analog = release_record()
    np.savetxt(record, np.column_stack([analog["time"], analog["v(ref)"], analog["v(fb)"]]),
               header="time v(ref) v(fb)", comments="")
    deltas = loop_two_run.SWITCH_COARSE_PS
    text, count = loop_two_run.switch_deck(tmp_path, {"name": "tt", "vdd": 0.7}, record, 2.5e-12, deltas,
                                           "switch_coarse")
    assert count == len(deltas) + 1
    assert "wrdata switch_coarse.txt" in text
    assert "vfeedback fb 0 pwl(" in text and "fb_source" not in text
    assert "Nref_n ref ref_in" in text and "Nfb_n" not in text
    assert "without mismatch" in text.splitlines()[0]
    times, levels = pwl_points(text[text.index("vfeedback"):text.index(")", text.index("vfeedback")) + 1])
    rises = times[:-1][(levels[:-1] < 0.35) & (levels[1:] >= 0.35)]
    source = 1e-9 + np.arange(count) * loop_two_run.OFFSET_PERIOD
    planned = np.array((loop_two_run.OFFSET_PRIME_PS,) + deltas) * 1e-12
    assert rises.size == count and np.all(np.abs(rises - source - 7e-12 - planned) < 1e-12)


def test_release_run_drops_the_records_of_an_earlier_run(tmp_path, monkeypatch):
    (tmp_path / "release_1.5886ps_analog.txt").write_text("earlier run\n")
    monkeypatch.setattr(loop, "run_deck", lambda folder, name, **kwargs: (Path(folder) / f"{name}_analog.txt")
                        .write_text("this run\n"))
    monkeypatch.setattr(loop, "release_offset", lambda folder, name, corner: 110e-12)
    offset, step, name = loop.release_run(tmp_path, {"name": "ff_cold", "vdd": 0.735}, [], CODE, (2.0813e-12,))
    assert (name, step) == ("release_2.0813ps", 2.0813e-12)
    assert sorted(p.name for p in tmp_path.glob("release_*ps_analog.txt")) == ["release_2.0813ps_analog.txt"]


def test_closed_run_ends_its_tail_after_the_counted_cycles(tmp_path, monkeypatch):
    seen = {}
    monkeypatch.setattr(loop, "run_deck", lambda folder, name, **kwargs: seen.update(kwargs))
    monkeypatch.setattr(loop, "closed_figures", lambda *args: args)
    for tail in (0, 2):
        args = loop.closed_run(tmp_path, {"name": "tt", "vdd": 0.7}, [], CODE, 2.5e-12, 10, 0.0, tail=tail)
        edges = seen["edges"]
        assert edges.size - loop.FIRST_COMPARISON == 10 + tail
        assert seen["stop"] == pytest.approx(edges[-1] + 0.75 * loop.TREF)
        assert args[-1] == tail


def logic_build(folder, sources, record=None):
    for name in sources:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(f"source {name}\n")
    built = folder / "build" / "cosim"
    built.mkdir(parents=True)
    (built / "medal_cosim.so").write_bytes(b"shared object")
    lines = [f"{hashlib.sha256((folder / n).read_bytes()).hexdigest()}  {n}" for n in (record or sources)]
    (built / "medal_cosim.sha256").write_text("\n".join(lines) + "\n")
    return built


def test_built_logic_is_taken_while_every_source_matches(tmp_path):
    built = logic_build(tmp_path, loop.LOGIC_SOURCES)
    assert loop.built_logic(built, tmp_path) == built / "medal_cosim.so"
    (tmp_path / "rtl" / "medal_ctrl.sv").write_text("source changed\n")
    assert loop.built_logic(built, tmp_path) is None


def test_built_logic_without_a_full_record_or_product_is_not_taken(tmp_path):
    built = logic_build(tmp_path, loop.LOGIC_SOURCES, record=loop.LOGIC_SOURCES[:2])
    assert loop.built_logic(built, tmp_path) is None
    (built / "medal_cosim.sha256").write_text("garbled\n")
    assert loop.built_logic(built, tmp_path) is None
    (built / "medal_cosim.sha256").unlink()
    assert loop.built_logic(built, tmp_path) is None
    assert loop.built_logic(tmp_path / "elsewhere", tmp_path) is None
    other = tmp_path / "other"
    built = logic_build(other, loop.LOGIC_SOURCES)
    (built / "medal_cosim.so").unlink()
    assert loop.built_logic(built, other) is None


def test_build_logic_copies_a_matching_product(tmp_path, monkeypatch):
    built = logic_build(tmp_path, loop.LOGIC_SOURCES)
    monkeypatch.setattr(loop, "BUILT_LOGIC", built)
    monkeypatch.setattr(loop, "ROOT", tmp_path)
    monkeypatch.setattr(loop, "BUILD_LOGIC", tmp_path / "no_build.sh")
    product = loop.build_logic(tmp_path / "run")
    assert product == tmp_path / "run" / "cosim" / "medal_cosim.so"
    assert product.read_bytes() == b"shared object"


GRID = {"spacing": 5e-12, "rise": (100e-12, 200e-12), "fall": (50e-12, 100e-12), "clear": 300e-12, "fine": 2e-12,
        "count": (60e-12, 10e-12)}


def test_grid_windows_around_the_edges():
    edges = loop.preset_edges(loop.FIRST_COMPARISON + 4, 97e-12)
    stop = edges[-1] + 0.15e-9
    windows = np.array(loop.grid_windows(edges, stop, GRID)) * 1e9
    # the preamble's edges and clears overlap up to the run edge
    assert windows[0] == pytest.approx([0.005, 4.2])
    assert windows[1] == pytest.approx([4.95, 5.3])
    assert windows[2] == pytest.approx([5.9, 6.2])
    assert windows[3] == pytest.approx([(6.0 + 10.097) / 2 - 0.05, (6.0 + 10.097) / 2 + 0.3])
    first = edges[loop.FIRST_COMPARISON] * 1e9
    assert windows[4] == pytest.approx([first - 0.1, first + 0.2])
    assert windows[5] == pytest.approx([first + 1.95, first + 2.1])
    assert windows[-1] == pytest.approx([edges[-1] * 1e9 - 0.1, stop * 1e9 - 0.005])
    assert np.all(np.diff(windows.ravel()) > 0)


def test_grid_source_has_corners_only_inside_the_windows():
    edges = loop.preset_edges(loop.FIRST_COMPARISON + 4, 97e-12)
    stop = edges[-1] + 0.15e-9
    text = loop.grid_source(edges, stop, GRID)
    times, levels = pwl_points(text)
    windows = loop.grid_windows(edges, stop, GRID)
    assert np.all(levels == 0) and np.all(np.diff(times) > 0)
    assert all(any(a - 1e-15 <= t <= b + 1e-15 for a, b in windows) for t in times[1:])
    gaps = np.diff(times[1:])
    inside = gaps[gaps < 20e-12]
    assert inside.max() == pytest.approx(5e-12, rel=1e-4)
    assert np.count_nonzero(gaps >= 20e-12) == len(windows) - 1
    # the divider's count before each comparison sits on the fine corners, the preamble does not
    for edge in edges[loop.FIRST_COMPARISON:]:
        near = times[(times > edge - 60e-12) & (times < edge + 10e-12)]
        assert np.diff(near).max() <= 2e-12 * (1 + 1e-4) and near.size >= 30
    preamble = times[(times > edges[2] - 60e-12) & (times < edges[2] + 10e-12)]
    assert np.diff(preamble).min() == pytest.approx(5e-12, rel=1e-4)


def test_grid_refuses_a_spacing_that_is_not_positive():
    edges = loop.preset_edges(loop.FIRST_COMPARISON + 2)
    with pytest.raises(loop.BenchError):
        loop.grid_windows(edges, edges[-1], dict(GRID, spacing=0.0))
    with pytest.raises(loop.BenchError):
        loop.grid_source(edges, edges[-1], dict(GRID, fine=10e-12))


@pytest.mark.parametrize("name", ["tt", "ss_hot", "ff_cold"])
def test_fallback_steps_run_without_the_grid(tmp_path, monkeypatch, name):
    calls = []

    def run_deck(folder, name, **kwargs):
        calls.append((kwargs["step"], kwargs["grid"]))
        if len(calls) == 1:
            raise loop.spice.SimError("doAnalyses: TRAN: Timestep too small")

    monkeypatch.setattr(loop, "run_deck", run_deck)
    monkeypatch.setattr(loop, "closed_figures", lambda *args, **kwargs: "figures")
    steps = loop_two_run.SETTLING_STEPS[name]
    grid = loop_two_run.SETTLING_GRIDS[name]
    assert loop.closed_run(tmp_path, {"name": name, "vdd": 0.7}, [], CODE, steps[0], 4, 0.0, fallbacks=steps,
                           grid=grid) == "figures"
    assert calls == [(steps[0], grid), (steps[1], None)]
    assert loop.grid_for(grid, steps[0]) is grid and loop.grid_for(None, steps[0]) is None
    assert all(loop.grid_for(grid, step) is None for step in steps[1:])
    assert loop.grid_for(loop_two_run.SETTLING_RELEASE_GRIDS[name], steps[0]) is not None


def test_grid_keeps_the_step_of_each_corner_near_the_edges():
    # a step between corners reaches 8/15 of their spacing
    for grid in loop_two_run.SETTLING_GRIDS.values():
        assert grid["fine"] * 8 / 15 < 2e-12 and grid["spacing"] * 8 / 15 < 3.3e-12
    assert loop_two_run.SETTLING_GRIDS["ff_cold"]["spacing"] * 8 / 15 <= loop_two_run.SETTLING_STEPS["ff_cold"][1]


def test_stand_in_fit_takes_the_divider_delay_of_the_settling_step(monkeypatch):
    stand_ins, _ = loop_two_run.stand_in_fit(CODE, fitted_periods(), TIMING, 8e-12)
    assert stand_ins["divider"]["late"] == pytest.approx(62e-12)
    for name in ("tt", "ss_hot", "ff_cold"):
        assert loop_two_run.settling_divider_delay({"name": name}) == loop_two_run.STAND_IN_DIVIDER_DELAY_GRID
    assert loop_two_run.settling_divider_delay({"name": "nocorner"}) == loop_two_run.STAND_IN_DIVIDER_DELAY
    monkeypatch.setitem(loop_two_run.SETTLING_STEPS, "ss_hot", (2 * loop.STAND_IN_STEP, loop.STAND_IN_STEP))
    assert loop_two_run.settling_divider_delay({"name": "ss_hot"}) == loop_two_run.STAND_IN_DIVIDER_DELAY


def test_count_window_holds_the_counted_dco_edge():
    grid = dict(GRID, count=(150e-12, 0.0))
    loop_two_run.check_count_window(grid, 76e-12)
    loop_two_run.check_count_window(grid, 130e-12)
    loop_two_run.check_count_window(None, 10e-12)
    # fb 50 ps after ref follows a DCO edge 10 ps after it, or 160 ps before it
    with pytest.raises(loop_two_run.TwoRunError, match="10.0 ps from ref at the start error"):
        loop_two_run.check_count_window(grid, 40e-12)
    with pytest.raises(loop_two_run.TwoRunError, match="-160.0 ps from ref at the start error"):
        loop_two_run.check_count_window(grid, 210e-12)
    # in lock, fb 15 ps before ref follows a DCO edge 155 ps before it
    with pytest.raises(loop_two_run.TwoRunError, match="-155.0 ps from ref in lock"):
        loop_two_run.check_count_window(grid, 140e-12)


def test_count_windows_of_the_corners_hold_the_divider_latency_of_the_parts():
    import arbiter as arbiter_bench

    for name, grid in loop_two_run.SETTLING_GRIDS.items():
        assert grid["rise"][0] >= grid["count"][0], name
        for latency_ps in arbiter_bench.DIVIDER_PS[name]:
            loop_two_run.check_count_window(grid, latency_ps * 1e-12)


def test_only_a_grid_with_xmu_damps_the_trapezoidal_rule():
    assert loop.simulator_options("trap", dict(GRID, xmu=0.45)) == ".options method=trap xmu=0.45 rshunt=1e12 klu"
    assert loop.simulator_options("trap", GRID) == ".options method=trap rshunt=1e12 klu"
    assert loop.simulator_options("gear") == ".options method=gear rshunt=1e12 klu"
    assert loop_two_run.SETTLING_GRIDS["tt"]["xmu"] == 0.45
