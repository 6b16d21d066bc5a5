import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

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


def write_sweep(path, deltas_ps, decisions, vdd=0.7):
    period = loop_two_run.OFFSET_PERIOD
    t = np.arange(0.0, 1e-9 + period * len(deltas_ps) + 1e-9, 1e-12)
    ref = np.zeros_like(t)
    fb = np.zeros_like(t)
    lead = np.zeros_like(t)
    for k, (delta, decision) in enumerate(zip(deltas_ps, decisions)):
        start = 1e-9 + k * period + 0.5e-12
        ref[(t >= start) & (t < start + period / 2)] = vdd
        fb[(t >= start + delta * 1e-12) & (t < start + delta * 1e-12 + period / 2)] = vdd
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
