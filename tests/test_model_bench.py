import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model import parameters

SPEC = importlib.util.spec_from_file_location(
    "model_bench", Path(__file__).resolve().parent.parent / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

PS = 1e-12


def edges(start, period, count, phase=0.0):
    return start + phase + period * np.arange(count)


def test_segment_period_reads_one_period_of_each_edge_after_the_settle():
    settled, end = 1040 * PS, 1040 * PS + 1.3 * 250 * PS
    # a slow period before the settled code must not leak in
    rises = np.concatenate([edges(0.0, 260 * PS, 4), edges(1050 * PS, 250 * PS, 4)])
    falls = rises + 125 * PS
    found = bench.segment_period([rises, falls, falls + 2 * PS, rises + 2 * PS], settled, end)
    assert found == pytest.approx(250 * PS, rel=1e-9, abs=0)
    assert bench.segment_period([rises], settled, 1040 * PS + 2.6 * 250 * PS, counted=2) == pytest.approx(
        250 * PS, rel=1e-9, abs=0)


def test_segment_period_averages_the_edge_types():
    settled, end = 0.0, 1.3 * 250 * PS
    one = edges(50 * PS, 250.0 * PS, 2)
    other = edges(60 * PS, 250.2 * PS, 2)
    # a third type holds a single edge in the segment and is left out
    single = edges(200 * PS, 250.0 * PS, 1)
    assert bench.segment_period([single, one, other], settled, end) == pytest.approx(250.1 * PS, rel=1e-9, abs=0)
    assert bench.segment_period([other, one, single], settled, end) == pytest.approx(250.1 * PS, rel=1e-9, abs=0)


def test_segment_period_fails_without_a_whole_period():
    settled, end = 0.0, 1.3 * 250 * PS
    with pytest.raises(bench.BenchError):
        bench.segment_period([edges(200 * PS, 250 * PS, 2), edges(300 * PS, 250 * PS, 2)], settled, end)


def ring_record(plan, periods, vdd=0.7, step=0.5 * PS, nodes=bench.RING_NODES):
    """Ring nodes six phases apart and an output, each period changing with its code."""
    time = np.arange(0.0, plan[-1][2] + 10 * PS, step)
    period = np.full(time.size, periods[0])
    for (_, change, _, _), value in zip(plan, periods):
        period[time >= change] = value
    phase = np.concatenate([[0.0], np.cumsum(np.diff(time) / period[1:])])
    run = np.where(time > 400 * PS, vdd, 0.0)
    data = {"time": time, "v(outp)": vdd / 2 * (1 + np.sin(2 * np.pi * phase)), "v(run)": run}
    for k, node in enumerate(nodes):
        data[f"v(xdco.{node})"] = vdd / 2 * (1 + np.sin(2 * np.pi * (phase - k / 6)))
    return data


def test_analyse_sweep_reads_each_code_on_the_ring_nodes():
    codes = [(11, 16, 32), (11, 16, 33), (11, 16, 35)]
    plan = bench.sweep_plan(codes, [250 * PS] * 3, 1e-9, 1.04)
    found, start = bench.analyse_sweep(ring_record(plan, [250 * PS, 249.9 * PS, 249.7 * PS]), plan, 0.7)
    assert found == pytest.approx([250 * PS, 249.9 * PS, 249.7 * PS], rel=0, abs=0.002 * PS)
    found, _ = bench.analyse_sweep(ring_record(plan, [249.7 * PS, 249.9 * PS, 250 * PS]), plan, 0.7)
    assert found == pytest.approx([249.7 * PS, 249.9 * PS, 250 * PS], rel=0, abs=0.002 * PS)
    with pytest.raises(bench.BenchError):
        bench.analyse_sweep(ring_record(plan, [250 * PS] * 3, nodes=()), plan, 0.7)
    # a record that stops inside the last segment
    short = {name: values[:-200] for name, values in ring_record(plan, [250 * PS] * 3).items()}
    with pytest.raises(bench.BenchError):
        bench.analyse_sweep(short, plan, 0.7)


def test_ring_nodes_must_all_be_in_the_dco():
    body = ".subckt dco run outp outn vdd vss\nN1 a1 a3 vdd vdd p\nN2 a2 a1 b1 b2 b3 a3 vss\n.ends dco\n"
    assert bench.ring_nodes(".subckt other a\n.ends\n" + body) == bench.RING_NODES
    with pytest.raises(bench.BenchError):
        bench.ring_nodes(body.replace("b3", "c3"))
    with pytest.raises(bench.BenchError):
        bench.ring_nodes(body.replace(".subckt dco", ".subckt ring"))


def test_sweep_plan_lengths():
    plan = bench.sweep_plan([(1, 2, 3), (1, 2, 4)], [250 * PS, 300 * PS], 1e-9, 1.1, 1.0)
    assert plan[0][1] == 1e-9
    assert plan[0][3] - plan[0][1] == pytest.approx(bench.SETTLE + 275 * PS)
    assert plan[0][2] - plan[0][3] == pytest.approx(bench.SEGMENT_PERIODS * 275 * PS)
    assert plan[1][1] == plan[0][2]
    with pytest.raises(bench.BenchError):
        bench.sweep_plan([(1, 2, 3)], [], 0.0, 1.0)


def test_gray_order_moves_one_bit_a_step_and_tables_come_back_by_code():
    order = bench.gray(64)
    assert sorted(order) == list(range(64))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(order, order[1:]))
    periods = [(250 - 0.1 * code) * PS for code in order]
    assert bench.by_code(order, periods) == pytest.approx([250 - 0.1 * code for code in range(64)])
    with pytest.raises(bench.BenchError):
        bench.by_code([0, 0], [1.0, 2.0])


def test_code_sources_drive_moving_bits_alone():
    plan = bench.sweep_plan([(11, 16, f) for f in (0, 1, 2, 3)], [250 * PS] * 4, 1e-9, 1.0)
    text, ports = bench.code_sources(plan, 0.7, "driver")
    names = ports.split()
    assert len(names) == 15
    assert names[-2:] == ["fine1", "fine0"]
    assert "vcode_fine0 " in text and "vcode_fine2 " not in text
    assert names[0] == "code_held1" and names[1] == "code_held0"
    # fine0 toggles at each of the three changes, centred on them
    body = text.split("vcode_fine0 ")[1].split("pwl(")[1].split(")")[0].split()
    times, levels = [float(t) for t in body[::2]], [float(v) for v in body[1::2]]
    assert levels == [0, 0, 0.7, 0.7, 0, 0, 0.7]
    for (_, change, _, _), t in zip(plan[1:], times[1::2]):
        assert t == pytest.approx(change - bench.CODE_EDGE / 2)


def test_sweep_points_pick_the_ends_and_the_middle():
    coarse = [500.0 - 20.0 * c for c in range(16)]
    medium, fine = bench.sweep_points(coarse)
    periods = [coarse[c] for c in medium]
    assert len(medium) == 3
    assert min(abs(p - 1e12 / 3.5e9) for p in periods) < 10
    assert min(abs(p - 1e12 / 4.5e9) for p in periods) < 10
    assert [c for c, _ in fine] == [medium[0], medium[-1]]


def test_covering_fails_when_nothing_reaches_the_output_range():
    with pytest.raises(bench.BenchError):
        bench.covering([600.0] * 16)


def test_random_codes_are_seeded_and_inside_the_covering_codes():
    first = bench.random_codes([9, 10, 11])
    assert first == bench.random_codes([9, 10, 11])
    assert len(first) == 20 and all(c in (9, 10, 11) and 0 <= m < 32 and 0 <= f < 64 for c, m, f in first)


def test_composition_error_is_composed_less_measured():
    p = parameters.ideal()
    code = (12, 9, 15)
    assert bench.composition_errors(p, [(code, p.period_ps(*code) + 0.3)]) == [pytest.approx(-0.3)]
    with pytest.raises(bench.BenchError):
        bench.composition_errors(p, [])


def test_pick_takes_either_name_and_fails_on_none():
    assert bench.pick({"release": 12.0}, "release_ps", "release") == 12.0
    assert bench.pick({"release_flop": 9.0, "release": 12.0}, "release_flop") == 9.0
    with pytest.raises(bench.BenchError):
        bench.pick({"other": 1.0}, "release_ps", "release")


def test_a_step_of_a_top_bit_waits_a_period():
    codes = [(11, 16, 15), (11, 16, 16), (11, 16, 48), (11, 16, 49)]
    assert [bench.moves_top_bit(a, b) for a, b in zip(codes, codes[1:])] == [True, True, False]
    plan = bench.sweep_plan(codes, [250 * PS] * 4, 0.0, 1.0)
    waits = [(settled - change) / PS for _, change, _, settled in plan]
    assert waits == pytest.approx([40.0, 290.0, 290.0, 40.0])


def test_sweep_points_give_three_medium_codes_where_the_range_fits_two():
    # only codes 14 and 15 lie near the output range, as at ss_hot
    coarse = [900.0 - 40.0 * c for c in range(15)] + [260.0]
    coarse[14] = 300.0
    medium, fine = bench.sweep_points(coarse)
    assert len(set(medium)) == 3 and {14, 15} <= set(medium)
    assert [c for c, _ in fine] == [14, 15]


def test_run_sweep_runs_again_when_the_record_stops_short(tmp_path, monkeypatch):
    corner = bench.spice.corner_by_name("tt")
    codes = [(11, 16, 32), (11, 16, 33)]
    estimates = [250 * PS, 249.9 * PS]
    margin = bench.MARGIN["fine"]
    start = bench.dco.RUN_START + bench.dco.RUN_EDGE + bench.LEAD_IN_PERIODS * estimates[0] * margin
    plan = bench.sweep_plan(codes, estimates, start, margin, bench.SETTLE_PERIODS["fine"])
    record = ring_record(plan, estimates)
    attempts = []

    def fake_run(deck, folder, name):
        attempts.append(name)
        keep = record["time"].size // 2 if len(attempts) == 1 else record["time"].size
        names = list(record)
        rows = np.column_stack([record[n][:keep] for n in names])
        np.savetxt(Path(folder) / f"{name}.txt", rows, header=" ".join(names), comments="")

    monkeypatch.setattr(bench.spice, "run", fake_run)
    found, _ = bench.run_sweep(codes, estimates, tmp_path, "fine", corner, "fine")
    assert len(attempts) == 2
    assert found == pytest.approx(estimates, rel=0, abs=0.002 * PS)
    attempts.clear()
    record = {n: v[: v.size // 2] for n, v in record.items()}
    with pytest.raises(bench.BenchError):
        bench.run_sweep(codes, estimates, tmp_path, "fine", corner, "fine")


def test_model_figures_leave_out_bandwidth_only_where_lock_is_not_held(monkeypatch):
    def acquisition(unlocked, dropped):
        def fill(model_parameters, found, log):
            found.update(lock_time_us=8.0 if unlocked else 1.7, unlocked_runs=unlocked, lock_dropped_runs=dropped)
        return fill

    def no_steady_lock(*args):
        raise bench.loop.ModelError("no steady lock at ratio 14 to start from")

    monkeypatch.setattr(bench, "bandwidth_figures", no_steady_lock)
    for unlocked, dropped in ((32, 0), (0, 5)):
        monkeypatch.setattr(bench, "acquisition_figures", acquisition(unlocked, dropped))
        found = bench.model_figures(None, [])
        assert "bandwidth_mhz" not in found and found["unlocked_runs"] == unlocked
        assert bench.unsteady(found)
    monkeypatch.setattr(bench, "acquisition_figures", acquisition(0, 0))
    with pytest.raises(bench.loop.ModelError):
        bench.model_figures(None, [])


def test_fine_step_figures_find_a_rising_period_in_either_table():
    even = list(250.0 - 0.1 * np.arange(64))
    backward = list(even)
    # the step from code 15 to 16 runs backward by two mean steps
    backward[16:] = [p + 0.3 for p in backward[16:]]
    for tables in ({(14, 16): even, (15, 16): backward}, {(14, 16): backward, (15, 16): even}):
        least, deviation = bench.fine_step_figures(tables)
        mean = (even[0] - backward[-1]) / 63
        assert least == pytest.approx(-0.2 / mean, rel=1e-9, abs=0)
        assert deviation > 0.3
    least, deviation = bench.fine_step_figures({(15, 16): even})
    assert least == pytest.approx(1.0, rel=1e-9, abs=0) and deviation == pytest.approx(0.0, abs=1e-9)
    for bad in ({}, {(15, 16): even[::-1]}, {(15, 16): even[:10] + [float("nan")] + even[11:]}):
        with pytest.raises(bench.BenchError):
            bench.fine_step_figures(bad)


def test_jitter_row_is_the_rms_of_the_records_at_the_worst_ratio(monkeypatch):
    # records differ by ratio and seed; ratio 16 is the worst, 15 the best
    values = {14: [2.0, 2.0, 2.0, 2.0], 15: [1.0, 1.0, 1.0, 1.0], 16: [3.0, 4.0, 3.0, 4.0],
              17: [2.5, 2.5, 2.5, 2.5], 18: [2.0, 2.0, 2.0, 2.0]}

    def jitter(parameters, ratio, noise, seed=1):
        return (values[ratio][seed - 1] if noise else 0.5), []

    monkeypatch.setattr(bench.loop, "jitter", jitter)
    p = parameters.ideal()
    p.noise = {"white_fm_s2_per_s": 1e-16, "flicker_fm_h_minus1": 1e-10}
    found, log = {}, []
    bench.jitter_figures(p, found, log, records=4)
    assert found["jitter_rms_ps"] == pytest.approx(np.sqrt(12.5), rel=1e-12, abs=0)
    assert found["jitter_n15_ps"] == pytest.approx(1.0, rel=1e-12, abs=0)
    assert found["jitter_random_ps"] == pytest.approx(np.sqrt(12.25), rel=1e-12, abs=0)
    assert found["jitter_deterministic_ps"] == pytest.approx(0.5, rel=1e-12, abs=0)
    # the first half (3 and 4 ps) has the same rms, so the change is zero
    assert found["jitter_half_records_change_pct"] == pytest.approx(0.0, abs=1e-9)


def test_bandwidth_of_each_ratio_is_the_larger_of_the_two_loops(monkeypatch):
    noiseless = {14: 10.0, 15: 30.0, 16: 12.0, 17: 11.0, 18: 9.0}
    noisy = {14: 20.0, 15: 5.0, 16: 6.0, 17: 7.0, 18: 8.0}

    def locked_loop(parameters, ratio, noise=True):
        return None, None, (ratio, noise)

    monkeypatch.setattr(bench.loop, "locked_loop", locked_loop)
    # the response's one tone carries the ratio and the loop in its frequency
    monkeypatch.setattr(bench.loop, "transfer",
                        lambda controller, plant, lead, amplitude: {1e6 * (lead[0] + 100 * lead[1]): 0.5 + 0j})

    def bandwidth_hz(response):
        key = round(next(iter(response)) / 1e6)
        return 1e6 * (noisy if key > 100 else noiseless)[key % 100]

    monkeypatch.setattr(bench.loop, "bandwidth_hz", bandwidth_hz)
    p = parameters.ideal()
    p.noise = {"white_fm_s2_per_s": 1e-16, "flicker_fm_h_minus1": 1e-10}
    found = {}
    bench.bandwidth_figures(p, found, [])
    assert [found[f"bandwidth_n{r}_mhz"] for r in range(14, 19)] == [20.0, 30.0, 12.0, 11.0, 9.0]
    assert found["bandwidth_noiseless_mhz"] == 30.0 and found["bandwidth_noisy_mhz"] == 20.0
    assert found["bandwidth_mhz"] == 30.0
