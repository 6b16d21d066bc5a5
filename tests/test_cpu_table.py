import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import cpu_table  # noqa: E402
from cpu_table import CpuError  # noqa: E402

CI_LOG = "signoff/pending:\nrow reason\ncpu time: 100.0 minutes (user and system)\nwall time: 30.5 minutes\n"


def write_log(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(["# comment", "ngspice output line"] + lines) + "\n")


def make_run(folder):
    run = folder / "medal"
    for index, bench in enumerate(cpu_table.BENCHES):
        for offset, corner in enumerate(cpu_table.CORNERS):
            extra = []
            if bench == "loop":
                extra = [f"{name} = {10 * (k + 1) + offset}" for k, (_, name) in enumerate(cpu_table.LOOP_RUNS)]
            write_log(run / "spec" / bench / corner / "command.log",
                      extra + [f"cpu_s = {60 * (index + 1) + offset}"])
    write_log(run / "spec" / "logic" / "tt" / "command.log", ["failures = 0", "cpu_s = 30"])
    for corner in cpu_table.CORNERS:
        write_log(run / "faults" / "bit_slip" / "run" / "spec" / "dco" / corner / "command.log", ["cpu_s = 120"])
    write_log(run / "faults" / "logic_slip" / "run" / "spec" / "logic" / "tt" / "command.log", ["cpu_s = 6"])
    ci_log = folder / "ci.log"
    ci_log.write_text(CI_LOG)
    return run, ci_log


def test_known_totals(tmp_path):
    run, ci_log = make_run(tmp_path)
    text = cpu_table.table(run, ci_log, "the test run")
    assert "| dco | 60 | 61 | 62 |" in text
    assert "| loop | 300 | 301 | 302 |" in text
    assert "| logic (one run for every corner) | 30 | | |" in text
    assert "| bit_slip | dco, 3 runs | 360 |" in text
    assert "| logic_slip | logic, 1 run | 6 |" in text
    assert "| settling | 70 | 71 | 72 |" in text
    # benches 2,715 s, logic 30 s and faults 366 s: 3,111 s
    assert "took 51.9 CPU-minutes of the 100.0" in text
    assert "wall time was 30.5 minutes" in text


def test_markers_and_command(tmp_path):
    run, ci_log = make_run(tmp_path)
    readme = tmp_path / "README.md"
    readme.write_text("\n".join(["# MEDAL", cpu_table.BEGIN, "old", cpu_table.END, "below"]) + "\n")
    subprocess.run([sys.executable, str(ROOT / "tools" / "cpu_table.py"), str(run), str(ci_log),
                    "--label", "the test run", "--readme", str(readme)], check=True, capture_output=True)
    lines = readme.read_text().splitlines()
    assert lines[0] == "# MEDAL" and lines[-1] == "below" and "old" not in lines
    assert any(line.startswith("| model | 240 |") for line in lines)


def test_missing_bench_log_fails(tmp_path):
    run, ci_log = make_run(tmp_path)
    (run / "spec" / "divider" / "ss_hot" / "command.log").unlink()
    with pytest.raises(CpuError, match="divider"):
        cpu_table.table(run, ci_log, "run")


def test_missing_cpu_figure_fails(tmp_path):
    run, ci_log = make_run(tmp_path)
    write_log(run / "spec" / "model" / "tt" / "command.log", ["lock_time_us = 1.9"])
    with pytest.raises(CpuError, match="no cpu_s"):
        cpu_table.table(run, ci_log, "run")


def test_garbled_figure_fails(tmp_path):
    run, ci_log = make_run(tmp_path)
    write_log(run / "spec" / "dco" / "tt" / "command.log", ["cpu_s = 1.2.3"])
    with pytest.raises(CpuError, match="not a number"):
        cpu_table.table(run, ci_log, "run")


def test_ci_log_without_totals_fails(tmp_path):
    run, ci_log = make_run(tmp_path)
    ci_log.write_text("cpu time: 100.0 minutes\n")
    with pytest.raises(CpuError, match="cpu and wall"):
        cpu_table.table(run, ci_log, "run")


def test_run_without_faults_fails(tmp_path):
    run, ci_log = make_run(tmp_path)
    for log in (run / "faults").rglob("command.log"):
        log.unlink()
    with pytest.raises(CpuError, match="no bench log"):
        cpu_table.table(run, ci_log, "run")
