#!/usr/bin/env python3
import argparse
import csv
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ff_cold")

# the run inside each bench that makes a figure, where a bench makes more than one kind
RUNS = {
    "loop.held_cycles": "loop bench, settling run of the two-run form (fitted behavioural DCO and divider)",
    "loop.static_phase_error_ps": "loop bench, settling run of the two-run form (fitted behavioural DCO and divider)",
    "loop.start_error_ps": "loop bench, settling run of the two-run form (fitted behavioural DCO and divider)",
    "loop.power_mw": "loop bench, ten transistor cycles of the two-run form",
    "loop.short_run_count": "loop bench, ten transistor cycles of the two-run form",
    "loop.short_run_correction_sign": "loop bench, ten transistor cycles of the two-run form",
}


def rows_of(config):
    rows = []
    for path in (ROOT / "signoff" / "medal.limits.toml", config):
        rows += tomllib.loads(Path(path).read_text()).get("spec", [])
    return rows


def pending_reasons(path):
    reasons = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"medal:spec:(\S+)\s+(.*)", line)
        if match:
            reasons[match.group(1)] = match.group(2)
    return reasons


def values_of(path):
    found = {}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            found[(entry["row"], entry["where"])] = float(entry["value"])
    return found


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    unit = row.get("unit", "")
    return " and ".join(parts) + (f" {unit}" if unit else "")


def source_of(row):
    if row.get("about", "").startswith("model against"):
        return "model and schematic"
    match = re.search(r"\((model|schematic|RTL|layout of the logic)\)\s*$", row.get("about", ""))
    return match.group(1) if match else "schematic"


def table(config, values, pending, label):
    lines = ["| Row | Limit | tt | ss_hot | ff_cold | Run | Source |",
             "|---|---|---|---|---|---|---|"]
    for row in rows_of(config):
        name = row["name"]
        cells = []
        for corner in CORNERS:
            key = (name, corner)
            if key in values:
                cells.append(f"{values[key]:.4g}")
            elif "corners" in row and corner not in row["corners"]:
                cells.append("")
            else:
                cells.append("pending")
        bench = row["figure"].split(".")[0]
        run = RUNS.get(row["figure"], f"{bench} bench")
        measured = any(c not in ("", "pending") for c in cells)
        if name in pending and not measured:
            run = "pending: " + pending[name]
        elif not measured:
            run = f"not measured: no {bench} bench yet"
        elif name in pending:
            run += f", {label}; where pending: " + pending[name]
        else:
            run += f", {label}"
        title = name + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {title} | {limit_text(row)} | " + " | ".join(cells) + f" | {run} | {source_of(row)} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="results table of the README from a signoff run")
    parser.add_argument("values", type=Path, help="spec/values.csv of a signoff run")
    parser.add_argument("--label", required=True, help="how the run is named in the table")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "medal.toml")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending")
    args = parser.parse_args()
    print(table(args.config, values_of(args.values), pending_reasons(args.pending), args.label))


if __name__ == "__main__":
    main()
