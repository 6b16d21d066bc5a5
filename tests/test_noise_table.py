import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import noise_table  # noqa: E402


def estimate(corner, offset):
    levels = {source: -80.0 - offset - i for i, source in enumerate(noise_table.SOURCES)}
    return {"corner": corner, "code": [10 + offset, 16, 32], "phase_noise_1mhz_dbc": levels,
            "period_jitter_white_s": (200 + offset) * 1e-15}


def write(folder, changes=None):
    for offset, corner in enumerate(noise_table.CORNERS):
        result = estimate(corner, offset)
        result.update((changes or {}).get(corner, {}))
        path = folder / corner / "dco_noise.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(result))
    return {corner: folder / corner / "dco_noise.json" for corner in noise_table.CORNERS}


def row(text, title):
    lines = text.splitlines()
    start = lines.index(f"   * - {title}")
    return [line.removeprefix("     - ") for line in lines[start + 1:start + 4]]


def test_each_corner_takes_its_own_estimate(tmp_path):
    text = noise_table.table(write(tmp_path), "the test runs")
    assert row(text, "code (coarse, medium, fine)") == ["10, 16, 32", "11, 16, 32", "12, 16, 32"]
    # stage thermal is the first source, total the last
    assert row(text, "L(1 MHz), stage thermal") == ["-80.0 dBc/Hz", "-81.0 dBc/Hz", "-82.0 dBc/Hz"]
    assert row(text, "L(1 MHz), total") == ["-86.0 dBc/Hz", "-87.0 dBc/Hz", "-88.0 dBc/Hz"]
    assert row(text, "random period jitter of the free-running DCO, per cycle") == ["200 fs", "201 fs", "202 fs"]
    assert "make noise) of the test runs." in text


def test_an_estimate_of_another_corner_fails(tmp_path):
    paths = write(tmp_path)
    paths["ss_hot"], paths["ff_cold"] = paths["ff_cold"], paths["ss_hot"]
    with pytest.raises(noise_table.NoiseTableError, match="not an estimate at ss_hot"):
        noise_table.table(paths, "runs")


@pytest.mark.parametrize("changes, message", [
    ({"tt": {"period_jitter_white_s": None}}, "period jitter"),
    ({"ss_hot": {"phase_noise_1mhz_dbc": {"total": -80.0}}}, "stage thermal"),
    ({"ff_cold": {"code": [1, 2]}}, "code"),
])
def test_a_garbled_estimate_fails(tmp_path, changes, message):
    with pytest.raises(noise_table.NoiseTableError, match=message):
        noise_table.table(write(tmp_path, changes), "runs")


def test_a_missing_or_unreadable_estimate_fails(tmp_path):
    paths = write(tmp_path)
    paths["tt"].unlink()
    with pytest.raises(noise_table.NoiseTableError, match="tt"):
        noise_table.table(paths, "runs")
    paths = write(tmp_path / "again")
    paths["ff_cold"].write_text("{not json")
    with pytest.raises(noise_table.NoiseTableError, match="ff_cold"):
        noise_table.table(paths, "runs")


def test_command_fills_the_markers(tmp_path):
    write(tmp_path / "noise")
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text("\n".join(["Title", noise_table.BEGIN, "old", noise_table.END, "after"]) + "\n")
    subprocess.run([sys.executable, str(ROOT / "tools" / "noise_table.py"), str(tmp_path / "noise"),
                    "--label", "runs", "--datasheet", str(sheet)], check=True, capture_output=True)
    lines = sheet.read_text().splitlines()
    assert lines[0] == "Title" and lines[-1] == "after" and "old" not in lines
    assert "   * - L(1 MHz), latch flicker" in lines
