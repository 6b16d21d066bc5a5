import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import wires_table  # noqa: E402
from cpu_table import CpuError  # noqa: E402


def write(folder, suffix, scale, where=("sim", "run")):
    for offset, corner in enumerate(wires_table.CORNERS):
        for _, bench, names, _, doubled_in in wires_table.ROWS:
            if suffix and doubled_in not in where:
                continue
            path = folder / bench / f"{corner}{suffix}" / "command.log"
            path.parent.mkdir(parents=True, exist_ok=True)
            old = path.read_text() if path.exists() else "# log\n"
            path.write_text(old + "".join(f"{n} = {scale * (offset + 1)}\n" for n in names))


def rows(text, title):
    lines = text.splitlines()
    found = [i for i, line in enumerate(lines) if line == f"   * - {title}"]
    return [[line.removeprefix("     - ") for line in lines[i + 1:i + 6]] for i in found]


def test_each_wirescale_reads_its_own_runs(tmp_path):
    write(tmp_path / "one", "", 1.0)
    write(tmp_path / "one", wires_table.DOUBLED, 3.0, where=("run",))
    write(tmp_path / "two", wires_table.DOUBLED, 2.0, where=("sim",))
    text = wires_table.table(tmp_path / "one", tmp_path / "two", "run A", "run B")
    assert rows(text, "static phase error of the settling run") == [
        ["1", "1.00 ps", "2.00 ps", "3.00 ps", "loop bench, schematic"],
        ["2", "2.00 ps", "4.00 ps", "6.00 ps", "loop bench, schematic"]]
    assert rows(text, "duty error at 50 %") == [
        ["1", "1.00 %", "2.00 %", "3.00 %", "duty bench, schematic"],
        ["2", "3.00 %", "6.00 %", "9.00 %", "duty bench, schematic"]]
    assert "Wirescale 1 is run A, and wirescale 2 is run B." in text


def test_a_stretch_bench_at_wirescale_2_must_be_in_the_signoff_run(tmp_path):
    write(tmp_path / "one", "", 1.0)
    write(tmp_path / "two", wires_table.DOUBLED, 2.0)
    with pytest.raises(CpuError, match="duty"):
        wires_table.table(tmp_path / "one", tmp_path / "two", "a", "b")


def test_a_missing_corner_or_figure_fails(tmp_path):
    write(tmp_path / "one", "", 1.0)
    write(tmp_path / "one", wires_table.DOUBLED, 3.0, where=("run",))
    write(tmp_path / "two", wires_table.DOUBLED, 2.0, where=("sim",))
    (tmp_path / "two" / "dco" / f"ff_cold{wires_table.DOUBLED}" / "command.log").unlink()
    with pytest.raises(CpuError, match="ff_cold"):
        wires_table.table(tmp_path / "one", tmp_path / "two", "a", "b")
    write(tmp_path / "two", wires_table.DOUBLED, 2.0, where=("sim",))
    path = tmp_path / "one" / "loop" / "tt" / "command.log"
    path.write_text(path.read_text().replace("held_cycles", "other"))
    with pytest.raises(CpuError, match="held_cycles"):
        wires_table.table(tmp_path / "one", tmp_path / "two", "a", "b")


def test_a_bench_that_stopped_reads_not_measured_and_nothing_else_does(tmp_path):
    write(tmp_path / "one", "", 1.0)
    write(tmp_path / "one", wires_table.DOUBLED, 3.0, where=("run",))
    write(tmp_path / "two", wires_table.DOUBLED, 2.0, where=("sim",))
    path = tmp_path / "one" / "duty" / f"ss_hot{wires_table.DOUBLED}" / "command.log"
    path.write_text("duty bench failed: seed 1 rings: counter\n")
    text = wires_table.table(tmp_path / "one", tmp_path / "two", "a", "b")
    assert rows(text, "duty error at 50 %")[1] == ["2", "3.00 %", "not measured, the bench stopped", "9.00 %",
                                                  "duty bench, schematic"]
    path.write_text("loop bench failed: another bench's words\n# duty bench failed: a comment\n")
    with pytest.raises(CpuError, match="err50_pct"):
        wires_table.table(tmp_path / "one", tmp_path / "two", "a", "b")


def test_a_figure_that_the_bench_names_as_missing_reads_not_given(tmp_path):
    write(tmp_path / "one", "", 1.0)
    write(tmp_path / "one", wires_table.DOUBLED, 3.0, where=("run",))
    write(tmp_path / "two", wires_table.DOUBLED, 2.0, where=("sim",))
    path = tmp_path / "two" / "loop" / f"ss_hot{wires_table.DOUBLED}" / "command.log"
    path.write_text("held_cycles = 0\n# missing figures: start_error_ps, static_phase_error_ps\n")
    text = wires_table.table(tmp_path / "one", tmp_path / "two", "a", "b")
    assert rows(text, "static phase error of the settling run")[1] == [
        "2", "2.00 ps", "not given by the bench's run", "6.00 ps", "loop bench, schematic"]
    assert rows(text, "held cycles of the settling run")[1][2] == "0"
    # a missing figure that the bench does not name still fails
    path.write_text("held_cycles = 0\n# missing figures: start_error_ps\n")
    with pytest.raises(CpuError, match="static_phase_error_ps"):
        wires_table.table(tmp_path / "one", tmp_path / "two", "a", "b")
