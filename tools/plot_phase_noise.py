#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

KEYS = ("corner", "code", "frequency_hz", "offsets_hz", "phase_noise_dbc", "phase_noise_by_source")


def load(path):
    try:
        result = json.loads(Path(path).read_text())
    except (OSError, ValueError) as err:
        raise SystemExit(f"plot_phase_noise: cannot read {path}: {err}")
    missing = [key for key in KEYS if key not in result]
    if missing:
        raise SystemExit(f"plot_phase_noise: {path} lacks " + ", ".join(missing))
    offsets = np.asarray(result["offsets_hz"], dtype=float)
    curves = {name: np.asarray(values, dtype=float) for name, values in result["phase_noise_by_source"].items()}
    curves["total"] = np.asarray(result["phase_noise_dbc"], dtype=float)
    for name, values in curves.items():
        if values.shape != offsets.shape or not np.all(np.isfinite(values)):
            raise SystemExit(f"plot_phase_noise: {path}: curve {name} is garbled")
    return result, offsets, curves


def main():
    parser = argparse.ArgumentParser(description="Open-loop DCO phase noise by source from a medal.noise result.")
    parser.add_argument("result", help="JSON written by python3 -m medal.noise")
    parser.add_argument("png")
    args = parser.parse_args()
    result, offsets, curves = load(args.result)

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    sources = sorted({name.rsplit(" ", 1)[0] for name in curves if name != "total"})
    colours = dict(zip(sources, plt.rcParams["axes.prop_cycle"].by_key()["color"]))
    for name, values in sorted(curves.items()):
        if name == "total":
            continue
        source, kind = name.rsplit(" ", 1)
        axes.semilogx(offsets, values, "--" if kind == "flicker" else "-", color=colours[source], linewidth=1.2,
                      label=name)
    axes.semilogx(offsets, curves["total"], "k-", linewidth=2.0, label="total")
    code = "/".join(str(c) for c in result["code"])
    axes.set_title(f"DCO phase noise, free running, {result['corner']}, code {code}, "
                   f"{result['frequency_hz'] / 1e9:.3f} GHz\n"
                   "estimate from ISF kicks and .noise at frozen bias points (schematic)", fontsize=9)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_xlim(offsets[0], offsets[-1])
    low = max(np.floor(min(curves["total"].min(), min(v.min() for v in curves.values())) / 10) * 10,
              curves["total"].min() - 60)
    axes.set_ylim(low, np.ceil(curves["total"].max() / 10) * 10 + 5)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    sys.exit(main())
