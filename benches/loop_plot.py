#!/usr/bin/env python3
import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def read_cycles(path):
    with open(path, newline="") as handle:
        rows = [row for row in csv.reader(handle) if row and not row[0].startswith("#")]
    header, body = rows[0], rows[1:]
    if not body:
        raise SystemExit(f"{path}: no cycles")
    columns = {name: [float(row[i]) for row in body] for i, name in enumerate(header)}
    for name in ("cycle", "phase_error_ps", "fine", "integral_fine_steps", "lock"):
        if name not in columns:
            raise SystemExit(f"{path}: no column {name}")
    return columns


def main():
    parser = argparse.ArgumentParser(description="lock transient of one loop run")
    parser.add_argument("csv", nargs="?", default=str(ROOT / "build" / "loop" / "tt" / "loop_cycles.csv"))
    parser.add_argument("out", nargs="?", default=str(ROOT / "doc" / "plots" / "lock_tt.png"))
    parser.add_argument("--title", default="closed loop at tt, preset start")
    args = parser.parse_args()

    cycles = read_cycles(args.csv)
    figure, (phase, code) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=80)
    phase.plot(cycles["cycle"], cycles["phase_error_ps"], ".-", lw=0.8, ms=3)
    phase.axhspan(-15, 15, color="0.9")
    phase.set_ylabel("fb - ref (ps)")
    phase.set_title(args.title, fontsize=10)
    code.step(cycles["cycle"], cycles["fine"], where="post", lw=0.8, label="fine code")
    code.plot(cycles["cycle"], cycles["integral_fine_steps"], lw=1.2, label="integral")
    locked = [c for c, flag in zip(cycles["cycle"], cycles["lock"]) if flag]
    if locked:
        code.axvline(locked[0], color="0.5", ls=":", lw=0.8, label="lock")
    code.set_xlabel("reference cycle after the first comparison")
    code.set_ylabel("fine steps")
    code.legend(fontsize=8, loc="best")
    figure.tight_layout()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
