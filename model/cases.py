import copy

import numpy as np

from model import controller as port
from model import loop
from model.loop import ModelError

DR2_POSITIONS = 16
DR2_RATIO = 16
DR14_RATIO = 16
DR14_FRACTION = 0.75
DR14_CYCLES = 2048
# a search can end near a roll threshold, and the roll then runs first
DR14_SETTLE = 1024
RV11_RATIO = 16
RV11_CYCLES = 8192
RV11_OVERSHOOT = 1.5
STEP_RATIO = 16
PHASE_STEP_PS = 25.0
FREQUENCY_STEP_PPM = 250.0
STEP_CYCLES = 64
LIMIT_CYCLE_LONGEST = 24


def coarse_sweep(parameters, positions=DR2_POSITIONS, ratio=DR2_RATIO):
    """Locks out of `positions` reference periods spread across one coarse step around the
    coarse code nearest the ratio's target."""
    target = loop.REFERENCE_PERIOD_PS / ratio
    coarse = int(np.argmin([abs(p - target) for p in parameters.coarse_ps]))
    faster = min(coarse + 1, len(parameters.coarse_ps) - 1)
    if faster == coarse:
        coarse, faster = coarse - 1, coarse
    top, bottom = parameters.coarse_ps[coarse], parameters.coarse_ps[faster]
    locks, failed = 0, []
    for i in range(positions):
        period = top - (top - bottom) * i / positions
        run = loop.run_from_reset(parameters, ratio, seed=1, reference_period_ps=period * ratio, noise=False)
        if run.lock_cycle is not None and not run.lock_dropped():
            locks += 1
        else:
            failed.append(round(period, 3))
    return locks, failed


def fine_histogram(parameters, ratio=DR14_RATIO, fraction=DR14_FRACTION, cycles=DR14_CYCLES):
    """Fine codes in lock with the target `fraction` of a fine step above a code, after DR14_SETTLE
    cycles of tracking.

    Returns the code k, the share of cycles at k + 1, the mean code less k and the counts.
    """
    run = loop.run_from_reset(parameters, ratio, noise=False)
    if run.lock_cycle is None:
        raise ModelError("no lock to place the target from")
    last = run.outputs[-1]
    coarse, medium = last["dco_coarse"], last["dco_medium"]
    code = last["integral"] >> 8
    code = min(max(code, 1), 61)
    slow, fast = parameters.period_ps(coarse, medium, code), parameters.period_ps(coarse, medium, code + 1)
    period = slow - fraction * (slow - fast)
    controller, plant, lead = loop.locked_loop(parameters, ratio, noise=False, reference_period_ps=period * ratio)
    _, _, lead = loop.track(controller, plant, lead, DR14_SETTLE)
    outputs, _, _ = loop.track(controller, plant, lead, cycles)
    if any(o["dco_coarse"] != coarse or o["dco_medium"] != medium for o in outputs):
        raise ModelError("the histogram run locked on other coarse or medium codes")
    fine = np.array([o["dco_fine"] for o in outputs])
    counts = {int(c): int(n) for c, n in zip(*np.unique(fine, return_counts=True))}
    return code, counts.get(code + 1, 0) / fine.size, float(fine.mean() - code), counts


def roll_ramp(parameters, direction, ratio=RV11_RATIO, cycles=RV11_CYCLES):
    """Peak |phase error| (ps), medium code moves and loss-of-lock events while a supply and
    temperature ramp drives the fine code through a roll; direction +1 slows the DCO."""
    controller, plant, lead = loop.locked_loop(parameters, ratio, noise=False)
    last = controller.q
    coarse, medium, fine = last.dco_coarse, last.dco_medium, last.integral >> 8
    roll = port.ROLL_HIGH if direction > 0 else port.ROLL_LOW
    steps = abs(roll - fine) + 2
    fine_step = abs(parameters.period_ps(coarse, medium, 0) - parameters.period_ps(coarse, medium, 63)) / 63
    change = RV11_OVERSHOOT * steps * fine_step / parameters.period_ps(coarse, medium, fine)
    start = plant.k
    plant.drift = lambda k: direction * change * min(max(k - start, 0), cycles) / cycles
    outputs, phase, _ = loop.track(controller, plant, lead, cycles + 512)
    errors = np.array(plant.phase_errors_ps[-(cycles + 512):])
    moves = sum(1 for a, b in zip(outputs, outputs[1:]) if a["dco_medium"] != b["dco_medium"])
    losses = sum(1 for a, b in zip(outputs, outputs[1:]) if b["lol"] and not a["lol"])
    return float(np.nanmax(np.abs(errors))), moves, losses


def limit_cycle_length(leads, longest=LIMIT_CYCLE_LONGEST):
    """Lag (cycles) of the strongest repeat of a locked lead pattern, from 2 to `longest`."""
    leads = np.asarray(leads, dtype=float)
    if leads.size < 4 * longest:
        raise ModelError("too few decisions to find the limit cycle")
    centred = leads - leads.mean()
    if not np.any(centred):
        raise ModelError("the decisions never change")
    scores = np.array([np.dot(centred[:-lag], centred[lag:]) / (leads.size - lag)
                       for lag in range(2, longest + 1)])
    # a multiple of the cycle scores as high as the cycle itself, so the first near the top wins
    return int(np.nonzero(scores >= 0.95 * scores.max())[0][0]) + 2


def step_features(parameters, kind, features, ratio=STEP_RATIO, cycles=STEP_CYCLES):
    """Features of the response to a step landing on each cycle of the limit cycle.

    kind is "phase" (the reference moves PHASE_STEP_PS later) or "frequency" (the reference
    runs FREQUENCY_STEP_PPM fast). features(phase_errors_ps, integral) gives a dict.
    Returns {feature: list over landing cycles}.
    """
    controller, plant, lead = loop.locked_loop(parameters, ratio, noise=False)
    _, _, _ = loop.track(controller, plant, lead, 256)
    leads = []
    for _ in range(256):
        out, lead = loop.step(controller, plant, lead)
        leads.append(lead)
    length = limit_cycle_length(leads)
    found = {}
    for offset in range(length):
        c, p = copy.deepcopy((controller, plant))
        _, _, start_lead = loop.track(c, p, lead, offset)
        start = p.k
        if kind == "phase":
            p.reference_phase_ps = lambda k, s=start: PHASE_STEP_PS if k >= s else 0.0
        elif kind == "frequency":
            rate = FREQUENCY_STEP_PPM * 1e-6 * p.reference_period_ps
            p.reference_phase_ps = lambda k, s=start: -rate * max(k - s, 0)
        else:
            raise ModelError(f"no step of kind {kind!r}")
        errors, integral = [], []
        step_lead = start_lead
        for _ in range(cycles):
            out, step_lead = loop.step(c, p, step_lead)
            errors.append(p.phase_errors_ps[-1])
            integral.append(out["integral"])
        for name, value in features(errors, integral).items():
            found.setdefault(name, []).append(float(value))
    return length, found


def spread_pct(values):
    """Spread of a feature over the landing cycles, as a share of its mean size."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError("a feature without a value")
    scale = np.mean(np.abs(values))
    if scale == 0:
        raise ModelError("a feature that is zero at every landing")
    return float(100 * (values.max() - values.min()) / scale)
