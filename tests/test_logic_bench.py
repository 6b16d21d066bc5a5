import importlib.util
import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

RESULTS_PASS = """<testsuites><testsuite name="all">
<testcase name="alpha" classname="m"/><testcase name="beta" classname="m"/>
</testsuite></testsuites>"""

RESULTS_BETA_FAILS = """<testsuites><testsuite name="all">
<testcase name="alpha" classname="m"/>
<testcase name="beta" classname="m"><failure message="AssertionError"/></testcase>
</testsuite></testsuites>"""


def record_lines(entries):
    return "".join(json.dumps(entry) + "\n" for entry in entries)


def check(case, name, passed):
    return {"case": case, "kind": "check", "name": name, "passed": passed, "detail": ""}


def done(case):
    return {"case": case, "kind": "done"}


def test_case_names_reads_decorated_tests_only(tmp_path):
    module = tmp_path / "cocotb_sample.py"
    module.write_text("import cocotb\n\n"
                      "@cocotb.test()\nasync def alpha(dut):\n    pass\n\n"
                      "async def helper(dut):\n    pass\n\n"
                      "@cocotb.test\nasync def beta(dut):\n    pass\n\n"
                      "@other.test()\nasync def gamma(dut):\n    pass\n")
    assert logic.case_names(module) == ["alpha", "beta"]


def test_tally_counts_failed_checks(tmp_path):
    path = tmp_path / "record.jsonl"
    path.write_text(record_lines([check("alpha", "a1", True), check("alpha", "a2", False),
                                  check("alpha", "a3", False), done("alpha"),
                                  check("beta", "b1", True), done("beta"),
                                  {"case": "beta", "kind": "figure", "name": "cycles", "value": 448}]))
    (tmp_path / "results.xml").write_text(RESULTS_PASS)
    cases, garbled = logic.read_records(path)
    results = logic.read_results(tmp_path / "results.xml")
    failures, checks, lines = logic.tally(["alpha", "beta"], cases, garbled, results)
    assert (failures, checks) == (2, 4)
    assert [line[2] for line in lines] == [2, 0]
    assert lines[1][5] == {"cycles": 448.0}


def test_tally_counts_a_case_that_never_ran_or_crashed(tmp_path):
    path = tmp_path / "record.jsonl"
    path.write_text(record_lines([check("alpha", "a1", True), check("beta", "b1", True)]))
    (tmp_path / "results.xml").write_text(RESULTS_BETA_FAILS)
    cases, garbled = logic.read_records(path)
    results = logic.read_results(tmp_path / "results.xml")

    # alpha passed its check but never finished, beta raised, gamma never started
    failures, checks, lines = logic.tally(["alpha", "beta", "gamma"], cases, garbled, results)
    assert failures == 3
    assert checks == 5
    assert "did not finish" in lines[0][4]
    assert "cocotb reports a failure" in lines[1][4]
    assert lines[2][4] == ["did not finish", "no cocotb result"]


def test_missing_results_file_fails_every_case(tmp_path):
    path = tmp_path / "record.jsonl"
    path.write_text(record_lines([check("alpha", "a1", True), done("alpha")]))
    cases, garbled = logic.read_records(path)
    assert logic.read_results(tmp_path / "results.xml") is None
    failures, _, _ = logic.tally(["alpha"], cases, garbled, None)
    assert failures == 1


def test_garbled_results_file_reads_as_missing(tmp_path):
    (tmp_path / "results.xml").write_text("<testsuites><testcase name=")
    assert logic.read_results(tmp_path / "results.xml") is None


def test_garbled_record_lines_count_as_failures(tmp_path):
    path = tmp_path / "record.jsonl"
    path.write_text(record_lines([check("alpha", "a1", True), done("alpha")])
                    + "{\"case\": \"alpha\", \"kind\": \"check\"\n"
                    + json.dumps({"case": "alpha", "kind": "verdict"}) + "\n"
                    + json.dumps({"case": "alpha", "kind": "figure", "name": "x",
                                  "value": "many"}) + "\n")
    (tmp_path / "results.xml").write_text(RESULTS_PASS)
    cases, garbled = logic.read_records(path)
    assert len(garbled) == 3
    failures, checks, _ = logic.tally(["alpha"], cases, garbled,
                                      logic.read_results(tmp_path / "results.xml"))
    assert (failures, checks) == (3, 4)


def test_unknown_case_in_the_record_fails(tmp_path):
    path = tmp_path / "record.jsonl"
    path.write_text(record_lines([check("alpha", "a1", True), done("alpha"),
                                  check("stray", "s1", True), done("stray")]))
    (tmp_path / "results.xml").write_text(RESULTS_PASS)
    cases, garbled = logic.read_records(path)
    failures, _, lines = logic.tally(["alpha"], cases, garbled,
                                     logic.read_results(tmp_path / "results.xml"))
    assert failures == 1
    assert lines[-1][0] == "stray"


def test_bench_exits_when_the_simulator_cannot_start(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(logic, "ROOT", tmp_path)
    monkeypatch.setattr(logic, "TESTS", ROOT / "tests" / "logic")

    def broken(folder, record_path, results_path, cases):
        raise FileNotFoundError("iverilog")

    monkeypatch.setattr(logic, "simulate", broken)
    monkeypatch.setattr(sys, "argv", ["logic.py"])
    with pytest.raises(SystemExit) as stop:
        logic.main()
    assert stop.value.code not in (0, None)
    assert "failures =" not in capsys.readouterr().out


def test_bench_counts_cases_lost_in_a_simulator_crash(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(logic, "ROOT", tmp_path)
    monkeypatch.setattr(logic, "TESTS", ROOT / "tests" / "logic")
    expected = [name for module in logic.MODULES
                for name in logic.case_names(ROOT / "tests" / "logic" / f"{module}.py")]

    def crash_after_first_case(folder, record_path, results_path, cases):
        record_path.write_text(record_lines([check(expected[0], "c1", True), done(expected[0])]))
        raise SystemExit(139)

    monkeypatch.setattr(logic, "simulate", crash_after_first_case)
    monkeypatch.setattr(sys, "argv", ["logic.py"])
    logic.main()
    out = capsys.readouterr().out
    assert f"failures = {len(expected)}\n" in out


# helpers of the cocotb cases, importable without a simulator
sys.path.insert(0, str(ROOT / "tests" / "logic"))
import cocotb_loop  # noqa: E402
import cocotb_search  # noqa: E402
import cocotb_setup  # noqa: E402
from model.parameters import CornerParameters  # noqa: E402


class FakeLoop:
    def __init__(self, samples):
        self.history = samples


def sample(cycle, state="TRACK", dco_run=1, lock=0, phase=None, coarse=8, medium=16):
    rtl = {"dco_run": dco_run, "lock": lock, "dco_coarse": coarse, "dco_medium": medium}
    return cocotb_loop.Sample(cycle, rtl, {"state": state}, 0, phase)


def update(state, cycles, **codes):
    # one search update: the ring stopped for the clear, then released until the comparison
    return [(state, 0 if i in (0, cycles - 1) else 1, codes) for i in range(cycles)]


def history_of(pattern):
    return [sample(i, state=state, dco_run=run, **codes) for i, (state, run, codes) in enumerate(pattern)]


def test_search_runs_count_updates_and_resteps():
    pattern = [("STOP", 0, {})]
    pattern += update("COARSE", 7) * 3
    pattern += update("MEDIUM", 11, coarse=9) * 2
    pattern += update("MEDIUM", 11, coarse=10) * 4
    pattern += update("FINE", 15, coarse=10, medium=20) * 5
    pattern += [("TRACK", 1, {})] * 3
    runs = cocotb_setup.search_runs(history_of(pattern), 0, len(pattern))
    assert [(run["state"], run["updates"], run["cycles"]) for run in runs] == [
        ("COARSE", 3, 21), ("MEDIUM", 2, 22), ("MEDIUM", 4, 44), ("FINE", 5, 75)]
    assert cocotb_setup.search_bound(runs) == 448 + 99


def test_search_bound_of_a_plain_search_is_448():
    runs = [{"state": state} for state in ("COARSE", "MEDIUM", "FINE")]
    assert cocotb_setup.search_bound(runs) == 448
    assert cocotb_setup.search_bound(runs + [{"state": "FINE"}]) == 748


def test_coarse_stage_end_follows_the_binary_search():
    # from above 8 the search overshoots and stops on the code past the target, from below 8 short of it
    assert cocotb_search.coarse_stage_end(10.05) == 11
    assert cocotb_search.coarse_stage_end(10.95) == 11
    assert cocotb_search.coarse_stage_end(4.95) == 4
    assert cocotb_search.coarse_stage_end(5.05) == 5
    assert cocotb_search.coarse_stage_end(15.5) == 15


def test_held_from_needs_lock_and_phase_to_the_end():
    locks = [0, 1, 1, 0, 1, 1, 1]
    loop = FakeLoop([sample(i, lock=lock, phase=1.0) for i, lock in enumerate(locks)])
    assert cocotb_loop.held_from(loop, 0) == 4
    assert cocotb_loop.held_from(loop, 0, 3) == 1

    phases = [1.0, 2.0, 16.0, -3.0, -15.0, float("nan"), None]
    loop = FakeLoop([sample(i, lock=1, phase=phase) for i, phase in enumerate(phases)])
    assert cocotb_loop.held_from(loop, 0) == 3
    loop = FakeLoop([sample(i, lock=1, phase=phase) for i, phase in enumerate(reversed(phases))])
    assert cocotb_loop.held_from(loop, 0) == 5
    assert cocotb_loop.held_from(FakeLoop([sample(0, lock=0)]), 0) is None


def test_longest_stop_and_phase_errors():
    runs = [1, 0, 0, 1, 0, 0, 0, 1]
    loop = FakeLoop([sample(i, dco_run=run, phase=[1.5, float("nan"), None][i % 3])
                     for i, run in enumerate(runs)])
    assert cocotb_loop.longest_stop(loop, 0) == 3
    assert cocotb_loop.longest_stop(loop, 0, 4) == 2
    assert cocotb_loop.phase_errors(loop, 0) == [1.5, 1.5, 1.5]


def test_read_rejects_unknown_bits():
    assert cocotb_loop.read(lambda: "0101") == 5
    assert cocotb_loop.read(lambda: "1") == 1
    assert cocotb_loop.read(lambda: "01x1") is None
    assert cocotb_loop.read(lambda: "z") is None


def test_control_and_code_words():
    assert cocotb_loop.control_word(18, duty=7, hold=1) == 0x1712
    assert cocotb_loop.control_word(16, preset=1, restart=1) == 0xA510
    assert cocotb_loop.dco_code_word(11, 20, 34) == (11 << 11) | (20 << 6) | 34


def linear_parameters():
    """Coarse steps of 20 ps, medium 2 ps, fine 0.1 ps, the period falling as codes rise."""
    coarse = [400.0 - 20.0 * c for c in range(16)]
    medium = {c: [coarse[c] - 2.0 * (m - 16) for m in range(32)] for c in (0, 8, 15)}
    fine = {(c, 16): [coarse[c] - 0.1 * (f - 32) for f in range(64)] for c in (0, 15)}
    return CornerParameters(corner="tt", vdd=0.7, coarse_ps=coarse, medium_ps=medium, fine_ps=fine,
                            restart_ps=40.0, release_offset_ps=60.0, replica_offset_ps=50.0,
                            divider_latency_ps=80.0, arbiter_offset_ps=0.0, arbiter_window_ps=0.04,
                            pfd_reset_ps=40.0)


def test_periods_lock_code_and_error():
    periods = cocotb_setup.Periods(linear_parameters())

    # 250 ps is exactly coarse 7, medium 21, fine 32
    code = periods.lock_code(16)
    assert code == (7, 21, 32)
    assert 4 <= code[1] <= 27 and 12 <= code[2] <= 51
    assert periods.fine_step(7) == pytest.approx(0.1)

    # a code one fine step slow reads +1, one fast -1, a dither between them 0
    slow, fast = (7, 21, 31), (7, 21, 33)
    assert periods.mean_error_fine_steps(16, [slow]) == pytest.approx(1.0, abs=0.01)
    assert periods.mean_error_fine_steps(16, [fast, fast, fast]) == pytest.approx(-1.0, abs=0.01)
    assert periods.mean_error_fine_steps(16, [slow, fast, slow, fast]) == pytest.approx(0.0, abs=0.01)

    # the roll: medium 22 at fine 12 is the same period as medium 21 at fine 32
    assert periods.mean_error_fine_steps(16, [(7, 22, 12), (7, 21, 32)]) == pytest.approx(0.0, abs=0.01)


def test_band_gap_copy_opens_a_gap_above_one_code():
    parameters = linear_parameters()
    gapped = cocotb_setup.Periods(cocotb_setup.modified(parameters, gap_above=7, gap_ps=50.0))
    plain = cocotb_setup.Periods(parameters)
    assert gapped.band(7) == plain.band(7)
    assert gapped.band(8)[1] == pytest.approx(plain.band(8)[1] - 50.0)
    assert gapped.band(8)[1] < gapped.band(7)[0]


def test_scaled_copy_moves_every_period_and_keeps_the_delays():
    parameters = linear_parameters()
    scaled = cocotb_setup.Periods(cocotb_setup.modified(parameters, scale=1.25, release_offset_ps=150.0))
    plain = cocotb_setup.Periods(parameters)
    assert scaled.period(3, 5, 60) == pytest.approx(1.25 * plain.period(3, 5, 60))
    assert scaled.fine_step(3) == pytest.approx(1.25 * plain.fine_step(3))
    assert scaled.parameters.release_offset_ps == 150.0
    assert scaled.parameters.divider_latency_ps == parameters.divider_latency_ps


def test_missing_parameter_file_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(cocotb_setup, "CASES", tmp_path)
    with pytest.raises(ValueError):
        cocotb_setup.corner_parameters("tt")


def test_listed_misses_read_and_split(tmp_path):
    path = tmp_path / "listed.txt"
    path.write_text("# comment\ncase_a\tcheck one\twhy\ncase_b\tcheck two\twhy not\n")
    listed = logic.read_listed_misses(path)
    assert listed == {("case_a", "check one"): "why", ("case_b", "check two"): "why not"}
    lines = [("case_a", 3, 2, [("check one", False, ""), ("check three", False, "")], [], {}),
             ("case_b", 1, 0, [], [], {})]
    cases = {"case_a": {"done": True}, "case_b": {"done": True}}
    missed, stale = logic.split_listed(lines, listed, cases)
    assert missed == [("case_a", "check one")]
    assert stale == [("case_b", "check two")]
    # a case that did not finish leaves its listed misses neither missed nor stale
    missed, stale = logic.split_listed(lines[1:], listed, {"case_b": {"done": False}})
    assert missed == [] and stale == []


def test_listed_misses_garbled_or_missing_fail(tmp_path):
    path = tmp_path / "listed.txt"
    path.write_text("case_a check one why\n")
    with pytest.raises(ValueError):
        logic.read_listed_misses(path)
    with pytest.raises(OSError):
        logic.read_listed_misses(tmp_path / "absent.txt")


def test_committed_listed_misses_parse():
    assert len(logic.read_listed_misses(logic.LISTED_MISSES)) >= 1
