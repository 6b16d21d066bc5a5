import hashlib
import math
import re
from pathlib import Path

import numpy as np

SUBCKT = re.compile(r"(?i)^\s*\.subckt\s+(\S+)")
ENDS = re.compile(r"(?i)^\s*\.ends\b")
NFIN = re.compile(r"(?i)(?:^|\s)nfin\s*=\s*(\S+)")
PARAMETER = re.compile(r"=")


class MismatchError(ValueError):
    pass


def vary(netlist_text, cells, seed, sigma_one_fin=0.020, sample=None):
    """The netlist with a fixed-seed delvtrand on every transistor of the named subcircuits.

    Each threshold shift is drawn with sigma = sigma_one_fin / sqrt(nfin) from a generator keyed by
    the seed and the device's path (cell, subcircuit instances, device), so a device keeps its value
    whatever else is varied. Subcircuits instantiated inside a named cell are copied once per
    instance, so that two flip-flops of one PFD differ. Every instance of a named cell at the level
    of the deck carries the same draws. A positive delvtrand lowers the threshold magnitude of
    nmos_lvt and pmos_lvt alike (BSIM-CMG through OSDI), which the sign-free draw does not mind.

    With a sample (read_sample) each device takes the sample's normalised draw in place of the
    seed's, and the sample must name every device of the named cells and no other.
    """
    if isinstance(cells, str):
        cells = [cells]
    if sample is not None:
        seed = _SampleDraws(sample)
    elif not isinstance(seed, (int, np.integer)) or isinstance(seed, bool):
        raise MismatchError(f"seed must be an integer, not {seed!r}")
    if not sigma_one_fin > 0:
        raise MismatchError(f"sigma must be positive, not {sigma_one_fin!r}")
    lines = netlist_text.splitlines()
    blocks = _blocks(lines)
    wanted = [c.lower() for c in cells]
    if not wanted:
        raise MismatchError("no cell named")
    for cell in wanted:
        if cell not in blocks:
            raise MismatchError(f"no subcircuit named {cell} in the netlist")

    copies = []
    replaced = {}
    taken = set(blocks)
    for cell in dict.fromkeys(wanted):
        start, end = blocks[cell]
        header, parameters, first = _header(lines, start)
        body = _vary_body(lines[first:end], blocks, lines, (cell,), seed if sample else int(seed),
                          sigma_one_fin, copies, taken, parameters)
        replaced[cell] = header + body + [lines[end]]

    out = []
    index = 0
    starts = {blocks[c][0]: c for c in replaced}
    while index < len(lines):
        if index in starts:
            cell = starts[index]
            out += replaced[cell]
            index = blocks[cell][1] + 1
        else:
            out.append(lines[index])
            index += 1
    for copy in copies:
        out += [""] + copy
    if sample is not None:
        seed.check_used()
    return "\n".join(out) + "\n"


def draw(seed, path, sigma):
    """One normal draw for a device path, fixed by the seed and the path alone."""
    key = hashlib.sha256(f"{seed}:{'/'.join(path)}".encode()).digest()
    generator = np.random.default_rng(int.from_bytes(key[:8], "little"))
    return float(generator.normal(0.0, sigma))


def read_sample(path):
    """A mismatch sample typed as lines of 'cell/instance/path: device shift_mV @fins, ...', one
    line a subcircuit instance. Returns each device path's draw normalised to its sigma at the
    fin count it was drawn at, 20 mV / sqrt(fins)."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MismatchError(f"mismatch sample {path}: {error.strerror}") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key, colon, rest = line.partition(":")
        if not colon or not re.fullmatch(r"[a-z0-9_]+(/[a-z0-9_]+)*", key.strip()):
            raise MismatchError(f"{path.name} line {number}: no instance path before a colon")
        for item in rest.split(","):
            match = re.fullmatch(r"\s*([a-z0-9_]+)\s+([-+]?\d+(?:\.\d+)?)\s+@(\d+)\s*", item)
            if not match or int(match.group(3)) < 1:
                raise MismatchError(f"{path.name} line {number}: {item.strip()!r} is not 'device mV @fins'")
            device = tuple(key.strip().split("/")) + (match.group(1),)
            if device in found:
                raise MismatchError(f"{path.name} line {number}: {'/'.join(device)} given twice")
            found[device] = float(match.group(2)) * 1e-3 * math.sqrt(int(match.group(3))) / 0.020
    if not found:
        raise MismatchError(f"mismatch sample {path} holds no draw")
    return found


class _SampleDraws:
    def __init__(self, sample):
        self.sample = dict(sample)
        self.used = set()

    def shift(self, path, sigma):
        key = tuple(part.lower() for part in path)
        if key not in self.sample:
            raise MismatchError(f"the mismatch sample has no draw for {'/'.join(key)}")
        self.used.add(key)
        return self.sample[key] * sigma

    def check_used(self):
        unused = sorted("/".join(key) for key in set(self.sample) - self.used)
        if unused:
            raise MismatchError(f"the mismatch sample names {len(unused)} devices that the netlist lacks, "
                                f"first {unused[0]}")


def _blocks(lines):
    blocks = {}
    current = None
    for number, line in enumerate(lines):
        opening = SUBCKT.match(line)
        if opening:
            if current is not None:
                raise MismatchError(f"line {number + 1}: .subckt inside {current[0]}")
            current = (opening.group(1).lower(), number)
        elif ENDS.match(line):
            if current is None:
                raise MismatchError(f"line {number + 1}: .ends without .subckt")
            name, start = current
            if name in blocks:
                raise MismatchError(f"subcircuit {name} defined twice")
            blocks[name] = (start, number)
            current = None
    if current is not None:
        raise MismatchError(f"subcircuit {current[0]} has no .ends")
    return blocks


def _header(lines, start):
    """The .subckt line with its continuation lines, its parameters, and the first body line."""
    first = start + 1
    while first < len(lines) and lines[first].lstrip().startswith("+"):
        first += 1
    header = lines[start:first]
    text = " ".join(_code(line).strip().lstrip("+") for line in header)
    return header, _parameters(text.split()[2:]), first


def _logical(body):
    """Device lines with their continuation lines, as lists of physical lines."""
    groups = []
    for line in body:
        if line.lstrip().startswith("+"):
            if not groups or groups[-1][0].lstrip().startswith("*") or not groups[-1][0].strip():
                raise MismatchError(f"continuation without a device: {line.strip()}")
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def _code(line):
    """The part of a line before an inline comment."""
    for mark in (" $", "\t$", " ;", "\t;"):
        if mark in line:
            line = line[:line.index(mark)]
    return line


def _parameters(tokens):
    """name=value pairs of a .subckt or instance line, values kept as text."""
    text = " ".join(tokens)
    return {m.group(1).lower(): m.group(2) for m in re.finditer(r"(\w+)\s*=\s*(\S+)", text)}


def _vary_body(body, blocks, lines, path, seed, sigma_one_fin, copies, taken, parameters):
    out = []
    for group in _logical(body):
        first = group[0].strip()
        if not first or first.startswith("*"):
            out += group
            continue
        letter = first[0].lower()
        text = " ".join(_code(part).strip().lstrip("+") for part in group)
        tokens = text.split()
        name = tokens[0].lower()
        if letter == "n":
            out += _vary_device(group, tokens, path + (name,), seed, sigma_one_fin, parameters)
        elif letter == "m":
            raise MismatchError(f"{'/'.join(path)}: {tokens[0]} is a built-in MOS device, "
                                "not a BSIM-CMG instance")
        elif letter == "x":
            out += _vary_instance(group, tokens, blocks, lines, path + (name,), seed, sigma_one_fin,
                                  copies, taken, parameters)
        else:
            out += group
    return out


def _vary_device(group, tokens, path, seed, sigma_one_fin, parameters):
    text = " ".join(tokens)
    if re.search(r"(?i)\bdelvtrand\s*=", text):
        raise MismatchError(f"{'/'.join(path)} already carries delvtrand")
    found = NFIN.search(text)
    if len(tokens) < 6 or not found:
        raise MismatchError(f"{'/'.join(path)}: no nfin on the device line")
    value = found.group(1)
    braced = re.fullmatch(r"\{\s*(\w+)\s*\}", value)
    if braced and braced.group(1).lower() in parameters:
        value = parameters[braced.group(1).lower()]
    try:
        nfin = int(value)
    except ValueError:
        raise MismatchError(f"{'/'.join(path)}: nfin {found.group(1)} is not a whole number") from None
    if nfin < 1:
        raise MismatchError(f"{'/'.join(path)}: nfin {nfin} is not positive")
    sigma = sigma_one_fin / math.sqrt(nfin)
    shift = seed.shift(path, sigma) if isinstance(seed, _SampleDraws) else draw(seed, path, sigma)
    last = group[-1]
    code = _code(last)
    return group[:-1] + [f"{code.rstrip()} delvtrand={shift:.6e}{last[len(code):]}"]


def _vary_instance(group, tokens, blocks, lines, path, seed, sigma_one_fin, copies, taken, outer):
    names = [t for t in tokens[1:] if not PARAMETER.search(t)]
    if not names:
        raise MismatchError(f"{'/'.join(path)}: no subcircuit on the instance line")
    child = names[-1].lower()
    if child not in blocks:
        raise MismatchError(f"{'/'.join(path)}: subcircuit {child} is not in the netlist")
    copy_name = "_".join((child, "in") + path)
    if copy_name in taken:
        raise MismatchError(f"copy name {copy_name} is taken")
    taken.add(copy_name)
    start, end = blocks[child]
    header, parameters, first = _header(lines, start)
    header[0] = SUBCKT.sub(lambda m: m.group(0)[:m.start(1) - m.start(0)] + copy_name, header[0], count=1)

    # instance values over the subcircuit's defaults; a value naming an outer parameter takes it
    for key, value in _parameters(tokens[1:]).items():
        braced = re.fullmatch(r"\{\s*(\w+)\s*\}", value)
        parameters[key] = outer.get(braced.group(1).lower(), value) if braced else value
    body = _vary_body(lines[first:end], blocks, lines, path, seed, sigma_one_fin, copies, taken,
                      parameters)
    copies.append(header + body + [lines[end]])

    # the subcircuit name is the last bare token of the logical line
    out = list(group)
    for row in range(len(out) - 1, -1, -1):
        code = _code(out[row])
        found = list(re.finditer(r"(?<![=\w])" + re.escape(names[-1]) + r"(?![\w=])", code))
        if found:
            hit = found[-1]
            out[row] = out[row][:hit.start()] + copy_name + out[row][hit.end():]
            return out
    raise MismatchError(f"{'/'.join(path)}: cannot place the copied subcircuit name")
