import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import area  # noqa: E402
from area import AreaError  # noqa: E402

NETLIST = """.subckt unit a y vdd vss np=2 nn=2
* comment
Np y a vdd vdd pmos_lvt l=20n nfin={np}
Nn y a vss vss nmos_lvt l=20n nfin={nn}
Cy y vss {0.15f*cfactor*wirescale}
.ends unit

.subckt block a y vdd vss
x1 a m vdd vss unit
x2 m y vdd vss unit np=1
+ nn=3
Cload y vss {2*1.5f*cfactor}
.ends block
"""


def test_fins_and_capacitors_follow_the_parameters():
    cells = area.parse([NETLIST])
    devices, fins, caps = area.totals(cells, "block")
    assert (devices, fins) == (4, 2 + 2 + 1 + 3)
    assert caps == pytest.approx(3e-15)
    assert area.area_um2(fins, caps) == pytest.approx(8 * area.FIN_AREA_UM2 * area.DEVICE_OVERHEAD
                                                      + 3 / area.CAP_DENSITY_FF_UM2)


def test_expressions():
    assert area.evaluate("{weight*0.2f*cfactor}", {"weight": "16"}) == pytest.approx(3.2e-15)
    assert area.evaluate("{80k*rfactor}", {}) == pytest.approx(8e4)
    assert area.evaluate("1.5p", {}) == pytest.approx(1.5e-12)
    for broken in ("{unknown*2}", "{2**}", "{__import__}", "{3;4}"):
        with pytest.raises(AreaError):
            area.evaluate(broken, {})


def test_placed_counts_read_continued_instances():
    deck = "xa n1 n2 vdd 0 block\nxb n1\n+ n2 vdd 0 block\nxd l d vdd 0 driver\n"
    assert area.counts_in([deck]) == {"block": 2, "driver": 1}


def test_garbled_netlists_fail():
    for broken in (NETLIST.replace("nfin={nn}", ""), NETLIST.replace("x1 a m vdd vss unit", "x1 a m vdd vss none"),
                   NETLIST.replace("nfin={np}", "nfin=0"), "+ orphan continuation\n"):
        with pytest.raises(AreaError):
            area.totals(area.parse([broken]), "block")
    looped = ".subckt block a\nx1 a block\n.ends block\n"
    with pytest.raises(AreaError, match="itself"):
        area.totals(area.parse([looped]), "block")


def test_the_project_table_names_every_block(tmp_path):
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text("\n".join(["Area", area.BEGIN, "old", area.END]) + "\n")
    subprocess.run([sys.executable, str(ROOT / "tools" / "area.py"), "--datasheet", str(sheet)], check=True,
                   capture_output=True)
    text = sheet.read_text()
    for block in area.BLOCKS:
        assert f"   * - {block}\n" in text
    assert "old" not in text
