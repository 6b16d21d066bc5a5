from pathlib import Path

import pytest

from medal import spice


def write(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    return log


def test_figures_reads_name_equals_number(tmp_path):
    log = write(tmp_path, "fmin_ghz = 2.31\nnoise line\nband_overlap_pct=41.5\nmedal_done\n")
    assert spice.figures(log) == {"fmin_ghz": 2.31, "band_overlap_pct": 41.5}


def test_figures_keep_the_sign(tmp_path):
    log = write(tmp_path, "start_error_ps = -49.9\nrelease_offset_ps = +137.7\n")
    assert spice.figures(log) == {"start_error_ps": -49.9, "release_offset_ps": 137.7}


def test_missing_log_fails(tmp_path):
    with pytest.raises((spice.SimError, OSError)):
        spice.figures(tmp_path / "absent.log")
    with pytest.raises((spice.SimError, OSError)):
        spice.check_log(tmp_path / "absent.log")


def test_need_fails_on_a_missing_figure():
    with pytest.raises(spice.SimError):
        spice.need({"a": 1.0}, "a", "b")


@pytest.mark.parametrize("text", [
    "doAnalyses: TRAN:  Timestep too small\nmedal_done\n",
    "Error: measure t1 (WHEN) : out of interval\nmedal_done\n",
    "simulation ran\n",
])
def test_check_log_fails(tmp_path, text):
    with pytest.raises(spice.SimError):
        spice.check_log(write(tmp_path, text))


def test_check_log_fails_on_exit_code(tmp_path):
    with pytest.raises(spice.SimError):
        spice.check_log(write(tmp_path, "medal_done\n"), returncode=1)


def test_check_log_passes_a_clean_run(tmp_path):
    spice.check_log(write(tmp_path, "Note: no error\nmedal_done\n"))


def test_corner_table_matches_the_limits(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("MEDAL_CORNER", "ss_hot")
    c = spice.corner()
    assert (c["process"], c["vdd"], c["temp"], c["cfactor"]) == ("ss", 0.665, 105.0, 1.15)
    monkeypatch.setenv("MEDAL_CORNER", "nokit_corner")
    with pytest.raises(spice.SimError):
        spice.corner()


def test_parents_follow_their_cells(tmp_path):
    given = tmp_path / "cells.spice"
    given.write_text(".subckt div23 in p modin out modout vdd vss\n.ends div23\n")
    text = spice.with_parents(given, tmp_path).read_text()
    assert ".subckt div23 " in text
    assert ".subckt divider " in text


def test_parents_left_out_without_their_cells(tmp_path):
    given = tmp_path / "cells.spice"
    given.write_text(".subckt dco a b vdd vss\n.ends dco\n")
    assert ".subckt divider " not in spice.with_parents(given, tmp_path).read_text()


DEVICE_DECK = """medal spice runner, one device {index}
.include {cards}
vg g 0 0.7
vd d 0 0.7
N1 d g 0 0 nmos_lvt l=20n nfin=1
.control
op
print i(vd)
echo medal_done
.endc
.end
"""


def test_decks_started_together_in_one_folder_find_the_models(tmp_path):
    import os
    from concurrent.futures import ThreadPoolExecutor

    cards = Path(os.path.expandvars("$PDK_ROOT/asap7/models/ngspice")) / spice.MODEL_CARDS["tt"]
    assert cards.is_file(), f"no model cards at {cards}"

    # a run without the models stops on an unknown model, which spice.run raises
    def one(index):
        log = spice.run(DEVICE_DECK.format(index=index, cards=cards), tmp_path, f"device_{index}")
        return "i(vd) = " in log.read_text()

    for _ in range(3):
        with ThreadPoolExecutor(8) as pool:
            assert all(pool.map(one, range(8)))
    assert (tmp_path / ".spiceinit").read_text() == spice.spiceinit()
    assert not list(tmp_path.glob(".spiceinit.*.part"))


def test_spiceinit_is_replaced_whole(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    spice.write_spiceinit(tmp_path, spice.spiceinit())
    assert (tmp_path / ".spiceinit").read_text() == spice.spiceinit()
