#!/usr/bin/env python3
import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from medal import dco, loopmeasure, measure, spice  # noqa: E402

# settling run: oscillator, divider and the oscillator's loads behavioural, the
# detector, arbiter and release flop on transistors
SETTLING_STAND_INS = ("buffer", "dco", "divider", "driver", "duty")
SHORT_CYCLES = 10
POWER_CYCLES = 8
FINE_PROBE = 16


class TwoRunError(RuntimeError):
    pass


def fitted_stand_in(code, period, corner, folder):
    """Stage weights of the behavioural DCO from the transistor DCO around the lock code."""
    coarse, medium, fine = code
    probes = [(coarse, medium, fine + FINE_PROBE if fine + FINE_PROBE <= 63 else fine - FINE_PROBE),
              (coarse, medium + 1 if medium < 31 else medium - 1, fine),
              (coarse + 1 if coarse < 15 else coarse - 1, medium, fine)]
    periods = dco.period_of_codes(probes, corner, Path(folder) / "fit")
    weights = []
    for probe, probe_period in zip(probes, periods):
        moved = [p - c for p, c in zip(probe, code) if p != c][0]
        weights.append((period - probe_period) / moved * 1e12)
    wfine, wmedium, wcoarse = weights
    if min(weights) <= 0:
        raise TwoRunError(f"a stage weight of the fitted DCO is not positive: {weights}")
    tslow = period * 1e12 + coarse * wcoarse + medium * wmedium + fine * wfine
    return {"tslow": tslow, "wcoarse": wcoarse, "wmedium": wmedium, "wfine": wfine}


def use_fit(fit):
    """Point the loop bench's stand-in DCO at the fitted weights."""
    original = loop.stand_in_text

    def text(names):
        body = original(names)
        line = (f"+ params: tslow={fit['tslow']:.4f} wcoarse={fit['wcoarse']:.4f} "
                f"wmedium={fit['wmedium']:.5f} wfine={fit['wfine']:.6f}")
        body, count = re.subn(r"\+ params: tslow=\S+ wcoarse=\S+ wmedium=\S+ wfine=\S+", line, body)
        if "dco" in names and count != 1:
            raise TwoRunError("the stand-in DCO's parameter line was not found")
        return body

    loop.stand_in_text = text
    loop.STAND_IN_DCO.update(tslow=fit["tslow"], coarse=fit["wcoarse"], medium=fit["wmedium"],
                             fine=fit["wfine"])


def short_run_checks(folder, period, corner):
    """Count and sign of the correction in the ten transistor cycles."""
    rows = read_cycles(Path(folder) / "loop_cycles.csv")
    analog = measure.load_wrdata(Path(folder) / "loop_analog.txt")
    ref, fb, _ = loop.edges_of(analog, corner["vdd"])
    fb = fb[fb > rows["ref_ns"][0] * 1e-9 - loop.TREF / 4]
    if fb.size < 3:
        raise TwoRunError("too few fb edges in the ten-cycle run")
    count = float(np.mean(np.diff(fb)) / period)
    errors = rows["phase_error_ps"]
    fine = rows["integral_fine_steps"]
    # fb behind ref (positive error) must raise the code, fb ahead must lower it
    wanted = np.sign(errors[0])
    moved = np.sign(fine[min(3, fine.size - 1)] - fine[0])
    shrank = abs(errors[-1]) < abs(errors[0])
    power = measure.mean_power(analog["time"], -analog["i(vip)"], corner["vdd"],
                               rows["ref_ns"][-POWER_CYCLES - 1] * 1e-9, rows["ref_ns"][-1] * 1e-9)
    return {"short_run_count": count, "short_run_correction_sign": int(wanted == moved and wanted != 0),
            "short_run_error_shrank": int(shrank), "power_mw": power * 1e3}


def read_cycles(path):
    lines = [l for l in Path(path).read_text().splitlines() if not l.startswith("#")]
    names = lines[0].split(",")
    data = np.array([[float(v) for v in l.split(",")] for l in lines[1:]], ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise TwoRunError(f"{path}: too few cycles or garbled columns")
    return {n: data[:, i] for i, n in enumerate(names)}


def main():
    parser = argparse.ArgumentParser(description="closed loop as two runs: settling and ten transistor cycles")
    parser.parse_args()
    started = time.process_time()
    corner = spice.corner()
    folder = spice.workdir(ROOT / "build" / "loop_two_run" / corner["name"])
    steps = loop.STEPS.get(corner["name"], loop.STEPS["ff_cold"])
    try:
        netlist = loop.frozen_netlist(folder)
        loop.choose_stand_ins(netlist, [])
        code, frequency = loop.lock_code([], corner, folder)
        period = 1.0 / frequency
        print(f"lock_code = {code[0] * 2048 + code[1] * 64 + code[2]}")
        print(f"lock_code_frequency_ghz = {frequency / 1e9:.6f}", flush=True)
        if corner["name"] != "tt":
            print(f"cpu_s = {time.process_time() - started + loop.child_cpu():.1f}")
            print(f"the closed loop at {corner['name']} waits for its fitted settling run, "
                  "which is not set up for this corner yet", file=sys.stderr)
            return 1

        fit = fitted_stand_in(code, period, corner, folder)
        for key, value in fit.items():
            print(f"fit_{key}_ps = {value:.5f}")
        use_fit(fit)

        # run 1: settling, 128 cycles with the fitted behavioural oscillator and divider
        settle_folder = Path(folder) / "settling"
        settle_folder.mkdir(parents=True, exist_ok=True)
        (settle_folder / "loop_netlist.spice").write_text(Path(netlist).read_text())
        loop.build_logic(settle_folder)
        stand_ins = loop.choose_stand_ins(settle_folder / "loop_netlist.spice", list(SETTLING_STAND_INS))
        settling = loop.preset_run(settle_folder, corner, stand_ins, (1.3e-12,), loop.CYCLES, code, True)

        # run 2: ten cycles on transistors alone, started at the lock code
        short_folder = Path(folder) / "transistors"
        short_folder.mkdir(parents=True, exist_ok=True)
        (short_folder / "loop_netlist.spice").write_text(Path(netlist).read_text())
        loop.build_logic(short_folder)
        short = loop.preset_run(short_folder, corner, [], steps, SHORT_CYCLES, code, True)
        checks = short_run_checks(short_folder, period, corner)
    except (spice.SimError, measure.MeasureError, loop.BenchError, TwoRunError, KeyError) as err:
        print(f"# two-run loop failed: {err}", file=sys.stderr)
        return 1

    found = {}
    for key in ("start_error_ps", "held_cycles", "static_phase_error_ps", "first_lock_cycle"):
        if key in settling:
            found[key] = settling[key]
    for key, value in settling.items():
        if key.startswith("reversals_window"):
            found[key] = value
    found["start_error_transistor_ps"] = short.get("start_error_ps", float("nan"))
    found.update(checks)
    loop.report(found)
    print(f"cpu_s = {time.process_time() - started + loop.child_cpu():.1f}")
    needed = ["start_error_ps", "held_cycles", "static_phase_error_ps", "power_mw",
              "short_run_count", "short_run_correction_sign"]
    missing = [n for n in needed if n not in found]
    if missing:
        print("# missing figures: " + ", ".join(missing), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
