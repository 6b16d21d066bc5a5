import numpy as np

from medal.measure import MeasureError
from model import parameters as model_parameters


def period_near_lock(code, lock, periods, wcoarse, wmedium):
    """DCO period in ps at `code` from the loop bench's fit around the lock code.

    `periods` maps fine codes at the lock's coarse and medium codes to measured periods (ps);
    fine codes outside them follow the fit's end slope, and the coarse and medium codes move
    the period by their measured weights.
    """
    fines = np.array(sorted(periods), dtype=float)
    values = np.array([periods[f] for f in sorted(periods)], dtype=float)
    if fines.size < 2:
        raise MeasureError("two or more fine codes are needed")
    fine = float(code[2])
    if fine < fines[0]:
        value = values[0] + (fine - fines[0]) * (values[1] - values[0]) / (fines[1] - fines[0])
    elif fine > fines[-1]:
        value = values[-1] + (fine - fines[-1]) * (values[-1] - values[-2]) / (fines[-1] - fines[-2])
    else:
        value = float(np.interp(fine, fines, values))
    return value - wcoarse * (code[0] - lock[0]) - wmedium * (code[1] - lock[1])


def corner_parameters(corner, vdd, lock, periods, wcoarse, wmedium, delays, floor_ps=1.0):
    """Model parameters of one corner from the loop bench's own measurements.

    The DCO tables hold the fit around the lock code, so only codes near it are measured;
    codes far from it, which a replay of a few cycles never reaches, are extrapolated by the
    stage weights and held above `floor_ps`. `delays` gives the CornerParameters delays in ps.
    """
    if not (wcoarse > 0 and wmedium > 0):
        raise MeasureError(f"stage weights must be positive: {wcoarse!r}, {wmedium!r}")
    middle_medium, middle_fine = model_parameters.MEDIUM_MIDDLE, model_parameters.FINE_MIDDLE

    def at(c, m, f):
        return max(period_near_lock((c, m, f), lock, periods, wcoarse, wmedium), floor_ps)

    coarse = [at(c, middle_medium, middle_fine) for c in range(model_parameters.COARSE_CODES)]
    medium = {lock[0]: [at(lock[0], m, middle_fine) for m in range(model_parameters.MEDIUM_CODES)]}
    fine = {(lock[0], lock[1]): [at(lock[0], lock[1], f) for f in range(model_parameters.FINE_CODES)]}
    try:
        return model_parameters.CornerParameters(
            corner=corner, vdd=vdd, coarse_ps=coarse, medium_ps=medium, fine_ps=fine, noise={},
            origin="loop bench: DCO fit around the lock code, transistor release run and offset runs",
            **delays)
    except model_parameters.ParameterError as err:
        raise MeasureError(f"model parameters: {err}") from None
