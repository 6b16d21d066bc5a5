import hashlib
import re
from pathlib import Path

import numpy as np
import pytest

from medal import spice
from medal.mismatch import MismatchError, read_sample, vary

FLOP = """.subckt flop d q vdd vss
Nn q d vss vss nmos_lvt l=20n nfin=1
Np q d vdd vdd pmos_lvt l=20n nfin=4
.ends flop
"""

PAIR = FLOP + """.subckt pair a b qa qb vdd vss
Xa a qa vdd vss flop
Xb b qb vdd vss flop
* 2 fins: load
Nload vss qa vss vss nmos_lvt l=20n nfin=2
.ends pair
.subckt other a y vdd vss
No y a vss vss nmos_lvt l=20n nfin=1
.ends other
"""


def shifts(text):
    return [float(v) for v in re.findall(r"delvtrand=(\S+)", text)]


def wide_cell(count, nfin):
    lines = [".subckt wide a y vdd vss"]
    lines += [f"N{k} y a vss vss nmos_lvt l=20n nfin={nfin}" for k in range(count)]
    return "\n".join(lines + [".ends wide", ""])


def test_same_seed_same_values_and_seeds_differ():
    first = vary(PAIR, ["pair"], 3)
    assert first == vary(PAIR, ["pair"], 3)
    assert shifts(first) != shifts(vary(PAIR, ["pair"], 4))
    assert len(shifts(first)) == 5


def test_sigma_scales_with_the_root_of_the_fin_count():
    one = np.array(shifts(vary(wide_cell(3000, 1), ["wide"], 1)))
    four = np.array(shifts(vary(wide_cell(3000, 4), ["wide"], 1)))
    assert one.std() == pytest.approx(0.020, rel=0.04)
    assert four.std() == pytest.approx(0.010, rel=0.04)
    assert abs(one.mean()) < 0.002
    doubled = np.array(shifts(vary(wide_cell(3000, 1), ["wide"], 1, sigma_one_fin=0.040)))
    assert doubled.std() == pytest.approx(0.040, rel=0.04)


def test_each_instance_of_a_child_gets_its_own_copy():
    text = vary(PAIR, ["pair"], 1)
    assert "Xa a qa vdd vss flop_in_pair_xa" in text
    assert "Xb b qb vdd vss flop_in_pair_xb" in text
    copy_a = text[text.index(".subckt flop_in_pair_xa"):]
    copy_b = text[text.index(".subckt flop_in_pair_xb"):]
    assert shifts(copy_a)[:2] != shifts(copy_b)[:2]
    original = text[text.index(".subckt flop "):text.index(".ends flop")]
    assert "delvtrand" not in original
    other = text[text.index(".subckt other"):text.index(".ends other")]
    assert "delvtrand" not in other


def test_a_device_keeps_its_value_whatever_else_is_varied():
    alone = vary(PAIR, ["pair"], 5)
    both = vary(PAIR, ["pair", "other"], 5)
    load = r"Nload vss qa vss vss nmos_lvt l=20n nfin=2 delvtrand=(\S+)"
    assert re.search(load, alone).group(1) == re.search(load, both).group(1)


def test_parameterised_fin_count_follows_the_instance():
    text = """.subckt unit a vss fins=1
Ns a a vss vss nmos_lvt l=20n nfin={fins}
.ends unit
.subckt bank a vss
""" + "\n".join(f"X{k} a vss unit fins=4" for k in range(2000)) + "\n.ends bank\n"
    values = np.array(shifts(vary(text, ["bank"], 2)))
    assert values.size == 2000
    assert values.std() == pytest.approx(0.010, rel=0.05)


def test_inline_comment_stays_after_the_value():
    text = ".subckt c a vss\nN1 a a vss vss nmos_lvt l=20n nfin=1 $ one fin\n.ends c\n"
    line = vary(text, ["c"], 1).splitlines()[1]
    assert re.fullmatch(r"N1 a a vss vss nmos_lvt l=20n nfin=1 delvtrand=\S+ \$ one fin", line)


@pytest.mark.parametrize("text, cells", [
    (PAIR, ["nocell"]),
    (PAIR, []),
    (".subckt c a vss\nN1 a a vss vss nmos_lvt l=20n nfin=1\n", ["c"]),
    (".subckt c a vss\nN1 a a vss vss nmos_lvt l=20n\n.ends c\n", ["c"]),
    (".subckt c a vss\nN1 a a vss vss nmos_lvt l=20n nfin=two\n.ends c\n", ["c"]),
    (".subckt c a vss\nN1 a a vss vss nmos_lvt l=20n nfin=1 delvtrand=0.01\n.ends c\n", ["c"]),
    (".subckt c a vss\nM1 a a vss vss nmos_lvt l=20n\n.ends c\n", ["c"]),
    (".subckt c a vss\nX1 a vss missing\n.ends c\n", ["c"]),
    (".ends c\n", ["c"]),
])
def test_garbled_netlist_or_unknown_cell_fails(text, cells):
    with pytest.raises(MismatchError):
        vary(text, cells, 1)


def test_seed_must_be_an_integer():
    with pytest.raises(MismatchError):
        vary(PAIR, ["pair"], "1")


SAMPLE = """# a typed sample
pair/xa: nn -10.0 @1, np 6.0 @4
pair/xb: nn 20.0 @1, np -3.0 @1
pair: nload 7.07 @2
"""


def test_a_typed_sample_gives_each_device_its_draw(tmp_path):
    path = tmp_path / "sample.txt"
    path.write_text(SAMPLE)
    sample = read_sample(path)
    # 6 mV drawn at 4 fins is 0.6 sigma; 3 mV at 1 fin is 0.15 sigma, and the sign stays
    assert sample[("pair", "xa", "np")] == pytest.approx(0.6, abs=1e-12)
    assert sample[("pair", "xb", "np")] == pytest.approx(-0.15, abs=1e-12)
    text = vary(PAIR, ["pair"], None, sample=sample)
    found = dict(re.findall(r"(?m)^(N\w+) .*delvtrand=(\S+)", text))
    assert len(re.findall("delvtrand", text)) == 5
    copy_a = text[text.index(".subckt flop_in_pair_xa"):]
    assert float(re.search(r"Nn .*delvtrand=(\S+)", copy_a).group(1)) == pytest.approx(-0.010, abs=1e-9)
    # drawn at 4 fins and now 4: the shift as typed; drawn at 1 fin and now 4: halved
    assert float(re.search(r"Np .*delvtrand=(\S+)", copy_a).group(1)) == pytest.approx(0.006, abs=1e-9)
    copy_b = text[text.index(".subckt flop_in_pair_xb"):]
    assert float(re.search(r"Np .*delvtrand=(\S+)", copy_b).group(1)) == pytest.approx(-0.0015, abs=1e-9)
    assert float(found["Nload"]) == pytest.approx(0.00707, abs=1e-9)


@pytest.mark.parametrize("text", [
    "",
    "# nothing\n",
    "pair/xa nn -10.0 @1\n",
    "pair/xa: nn -10.0\n",
    "pair/xa: nn ten @1\n",
    "pair/xa: nn -10.0 @0\n",
    "pair/xa: nn -10.0 @1, nn 2.0 @1\n",
])
def test_a_garbled_sample_fails(tmp_path, text):
    path = tmp_path / "sample.txt"
    path.write_text(text)
    with pytest.raises(MismatchError):
        read_sample(path)


def test_a_sample_must_name_every_device_and_no_other(tmp_path):
    with pytest.raises(MismatchError):
        read_sample(tmp_path / "missing.txt")
    path = tmp_path / "sample.txt"
    path.write_text(SAMPLE.replace("pair: nload 7.07 @2\n", ""))
    with pytest.raises(MismatchError, match="no draw for pair/nload"):
        vary(PAIR, ["pair"], None, sample=read_sample(path))
    path.write_text(SAMPLE + "pair/xc: nn 1.0 @1\n")
    with pytest.raises(MismatchError, match="lacks"):
        vary(PAIR, ["pair"], None, sample=read_sample(path))


def test_the_tail_sample_covers_the_duty_generator_and_buffer():
    root = Path(__file__).resolve().parent.parent
    sample = read_sample(root / "tests" / "cases" / "duty_mismatch_tail.txt")
    draws = np.array(list(sample.values()))
    assert draws.size == 461
    assert np.abs(draws).max() == pytest.approx(2.9, abs=0.01)
    assert draws.std() == pytest.approx(0.97, abs=0.01)
    netlist = "\n".join(path.read_text() for path in sorted((root / "spice").glob("*.sp")))
    assert len(re.findall("delvtrand", vary(netlist, ["duty", "buffer"], None, sample=sample))) == 461


def test_the_tail_sample_stays_as_typed():
    # a slip in one typed value or fin count moves neither the largest draw nor the spread enough
    # to show, so the draw lines are held to their digest as typed from the sample's record
    path = Path(__file__).resolve().parent.parent / "tests" / "cases" / "duty_mismatch_tail.txt"
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    assert len(lines) == 154
    digest = hashlib.sha256("\n".join(lines).encode()).hexdigest()
    assert digest == "4cc6f68a363fa1ab7cfc49f6e1543d237faad34e833fc2a7e61d1b73b66a3dc1"


def test_kit_takes_delvtrand_as_a_threshold_shift(tmp_path):
    cell = ".subckt one d g vss\nN1 d g vss vss nmos_lvt l=20n nfin=1\n.ends one\n"
    varied = vary(cell, ["one"], 7)
    shift = shifts(varied)[0]
    deck = "\n".join([
        "* one device with its draw against one with its gate moved", varied,
        cell.replace("one", "plain"),
        f".include {spice.header_path(tmp_path)}",
        "Vd d 0 0.35", "Vg g 0 0.3", f"Vh h 0 {0.3 + shift:.6f}",
        "Xa d g sa one", "Vsa sa 0 0", "Xb d h sb plain", "Vsb sb 0 0",
        ".control", "op", "print i(vsa) i(vsb)", "echo medal_done", ".endc", ".end", ""])
    log = spice.run(deck, tmp_path, "one")
    found = dict(re.findall(r"(i\(vs[ab]\)) = (\S+)", log.read_text()))
    assert set(found) == {"i(vsa)", "i(vsb)"}
    varied_current, moved_current = float(found["i(vsa)"]), float(found["i(vsb)"])

    # a positive draw lowers the threshold, as a gate raised by the same amount
    assert abs(shift) > 1e-3
    assert varied_current == pytest.approx(moved_current, rel=2e-3)
