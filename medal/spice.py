import os
import re
import subprocess
import threading
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "medal.limits.toml"
OSDI = "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"
MODEL_CARDS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

FATAL = re.compile(
    r"(?im)^.*(timestep too small|aborted|fatal|error[: ]|"
    r"singular matrix|no convergence|could not find|unknown (subckt|model|parameter)|"
    r"simulation interrupted|gmin stepping failed|source stepping failed|"
    r"too many iterations).*$")
IGNORED = re.compile(r"(?i)(reltol|no error|warning: .*osdi)")
# blocks built from listed cells: signoff hands over the leaf cells only
PARENTS = {"divider": "div23"}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimError(RuntimeError):
    pass


def corner():
    if "SIGNOFF_CORNER" in os.environ:
        env = os.environ
        return {
            "name": env["SIGNOFF_CORNER"],
            "process": env["SIGNOFF_PROCESS"],
            "vdd": float(env["SIGNOFF_VDD"]),
            "temp": float(env["SIGNOFF_TEMP"]),
            "rfactor": float(env.get("SIGNOFF_RFACTOR", "1")),
            "cfactor": float(env.get("SIGNOFF_CFACTOR", "1")),
            "wirescale": float(env.get("SIGNOFF_WIRESCALE", "1")),
        }
    return corner_by_name(os.environ.get("MEDAL_CORNER", "tt"))


def corner_by_name(name):
    limits = tomllib.loads(LIMITS.read_text())
    for entry in limits["corner"]:
        if entry["name"] == name:
            params = entry.get("params", {})
            return {
                "name": name,
                "process": entry["process"],
                "vdd": float(entry["vdd"]),
                "temp": float(entry["temp"]),
                "rfactor": float(params.get("rfactor", 1.0)),
                "cfactor": float(params.get("cfactor", 1.0)),
                "wirescale": float(params.get("wirescale", 1.0)),
            }
    raise SimError(f"no corner named {name} in {LIMITS.name}")


def under_signoff():
    return "SIGNOFF_HEADER" in os.environ


def workdir(default):
    folder = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else Path(default)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def header_path(folder=None):
    if under_signoff():
        return Path(os.environ["SIGNOFF_HEADER"])
    # by hand: the same lines that signoff writes for the corner
    c = corner()
    folder = Path(folder or ROOT / "build" / "header").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cards = Path(os.path.expandvars("$PDK_ROOT/asap7/models/ngspice")) / MODEL_CARDS[c["process"]]
    text = "\n".join([
        f"* {c['name']}",
        f".include {cards}",
        ".option seed=1",
        f".temp {c['temp']:g}",
        f".param vdd={c['vdd']:g}",
        f".param rfactor={c['rfactor']:g}",
        f".param cfactor={c['cfactor']:g}",
        f".param wirescale={c['wirescale']:g}",
        ""])
    path = folder / f"header_{c['name']}.spice"
    path.write_text(text)
    return path


def netlist_path(folder=None):
    if under_signoff():
        return with_parents(Path(os.environ["SIGNOFF_NETLIST"]), folder)
    folder = Path(folder or ROOT / "build" / "header").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    parts = [p.read_text() for p in sorted((ROOT / "spice").glob("*.sp"))]
    path = folder / "cells.spice"
    path.write_text("* every block of spice/\n" + "\n".join(parts))
    return path


def spiceinit(extra=()):
    lines = ["set num_threads=1", f"osdi {os.path.expandvars(OSDI)}"]
    lines += list(extra)
    return "\n".join(lines) + "\n"


def write_spiceinit(folder, text):
    """Put .spiceinit in place for ngspice to read at its start.

    Runs side by side may share a folder, and a run that starts while another truncates and rewrites
    the file comes up without the device models. The file is left alone when it already holds the
    text, and is otherwise replaced by a rename, so a reader sees either the old file or the new one.
    """
    path = Path(folder) / ".spiceinit"
    try:
        if path.read_text() == text:
            return path
    except OSError:
        pass
    part = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}.part")
    part.write_text(text)
    os.replace(part, path)
    return path


def run(deck_text, folder, name, timeout_steps=None, extra_init=()):
    """Run one deck in batch mode and return its log; raise SimError on any failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, spiceinit(extra_init))
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT, env={**os.environ, "OMP_NUM_THREADS": "1"})
    check_log(log, proc.returncode)
    return log


def check_log(log, returncode=0):
    text = Path(log).read_text(errors="replace")
    if returncode != 0:
        raise SimError(f"ngspice exited with {returncode}: see {log}")
    bad = [m.group(0).strip() for m in FATAL.finditer(text) if not IGNORED.search(m.group(0))]
    if bad:
        raise SimError(f"{log}: {bad[0]}")
    if "medal_done" not in text:
        raise SimError(f"{log}: the run did not reach its end marker (echo medal_done)")
    return text


def figures(log):
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def need(found, *names):
    missing = [n for n in names if n not in found]
    if missing:
        raise SimError("missing measurement: " + ", ".join(missing))
    return [found[n] for n in names]


def with_parents(given, folder=None):
    """The cells signoff gives, followed by the levels above them from spice/."""
    text = given.read_text()
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", ROOT / "build" / "header")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    # the cells are copied in, not included, so that a reader of this file sees every subcircuit
    lines = [f"* cells handed over by signoff ({given}), then the levels above them", text]
    for parent, child in PARENTS.items():
        if re.search(rf"(?im)^\.subckt\s+{child}\s", text):
            lines.append((ROOT / "spice" / f"{parent}.sp").read_text())
    path = folder / "signoff_cells.spice"
    path.write_text("\n".join(lines) + "\n")
    return path
