import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
# the per-fin rule of the spice files' first line: 27 nm x 34 nm and 2 x (27 + 34) nm, times nfin
RULE = (("asej", "9.18e-16"), ("adej", "9.18e-16"), ("psej", "1.22e-7"), ("pdej", "1.22e-7"))
# a device line of the kit's transistors, as written in a netlist or quoted in a bench's source
DEVICE = re.compile(r"""(?m)^\s*["']?([Nn]\w*(?:[ \t]+[^\s"']+){4,5}[ \t]+[np]mos_\w+[^\n"']*)""")
SOURCES = sorted((ROOT / "spice").glob("*.sp")) + sorted((ROOT / "benches" / "decks").glob("*.sp")) + sorted(
    (ROOT / "benches").glob("*.py")) + sorted((ROOT / "medal").glob("*.py")) + sorted((ROOT / "tables").glob("*.sp"))


def wrong_terms(text):
    """Device lines of a netlist or source whose junction terms miss the per-fin rule."""
    wrong = []
    for line in DEVICE.findall(text):
        fins = re.findall(r"\bnfin=(\S+)", line)
        if len(fins) != 1:
            wrong.append(line)
            continue
        fins = fins[0]
        for term, per_fin in RULE:
            found = re.findall(rf"\b{term}=(\S+)", line)
            if len(found) != 1:
                wrong.append(line)
            elif fins.startswith("{"):
                if found[0] != f"{{{fins[1:-1]}*{per_fin}}}":
                    wrong.append(line)
            elif float(found[0]) != pytest.approx(int(fins) * float(per_fin), rel=1e-3, abs=0):
                wrong.append(line)
    return wrong


def test_the_rule_fails_a_missing_or_wrong_term_and_passes_a_right_one():
    right = "N1 d g s b nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07"
    assert wrong_terms(right) == []
    assert wrong_terms(right.replace(" pdej=2.44e-07", "")) == [right.replace(" pdej=2.44e-07", "")]
    assert wrong_terms(right.replace("asej=1.836e-15", "asej=3.672e-15"))
    assert wrong_terms(right.replace("nfin=2", "nfin=4"))
    assert wrong_terms(f'    "{right.replace(" asej=1.836e-15", "")}",')
    assert wrong_terms("N1 d g s b nmos_lvt l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07")
    assert wrong_terms(right + " asej=0")
    spread = "N1 d g s b nmos_lvt l=20n nfin={fins} asej={fins*9.18e-16} adej={fins*9.18e-16} psej={fins*1.22e-7}"
    assert wrong_terms(spread + " pdej={fins*1.22e-7}") == [] and wrong_terms(spread + " pdej={fins*1.22e-6}")


@pytest.mark.parametrize("path", SOURCES, ids=lambda path: str(path.relative_to(ROOT)))
def test_every_device_carries_the_per_fin_junction_terms(path):
    assert wrong_terms(path.read_text()) == []


def test_every_block_has_devices_under_the_rule():
    for path in sorted((ROOT / "spice").glob("*.sp")):
        text = path.read_text()
        assert DEVICE.findall(text), path.name
        assert text.startswith("* junction terms per fin: 27 nm x 34 nm and 2 x (27 + 34) nm, times nfin"), path.name
