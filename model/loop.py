import copy
import math
from dataclasses import dataclass, field

import numpy as np

from model import controller as port
from model.controller import Controller
from model.plant import Plant

REFERENCE_PERIOD_PS = 4000.0
RATIOS = (14, 15, 16, 17, 18)
SEARCH_STATES = ("COARSE", "MEDIUM", "FINE")

# start states: seeds of the arbiter and the noise, and a shift of the DCO's first edge after
# every release that spans the spread of the ring's start delay between codes
START_STATES = 16
START_SPREAD_PS = 10.0

LOCK_LIMIT_CYCLES = 2000
FIRST_WRITE = 2
HOLD_CHECK_CYCLES = 256
SETTLE_AFTER_LOCK = 128

# jitter transfer: tones on whole bins of the measuring window
TRANSFER_WINDOW = 1024
TRANSFER_SETTLE = 256
TRANSFER_BINS = (4, 8, 16, 24, 32, 40, 48, 56, 64, 72, 80, 96, 112, 128, 160, 192, 256, 320, 400)
AMPLITUDES_PS = (0.5, 1.0, 5.0)

JITTER_LOW_HZ = 10e3
JITTER_HIGH_HZ = 125e6
JITTER_CYCLES = 25000
# noisy records a ratio, one seed each
JITTER_RECORDS = 4


class ModelError(RuntimeError):
    pass


def worst(values, larger_is_worse=True):
    """(key, value) of the worst entry of a dict of figures; nan counts as worst."""
    if not values:
        raise ModelError("no values to take the worst of")
    items = list(values.items())
    for key, value in items:
        if value is None or (isinstance(value, float) and math.isnan(value)):
            return key, math.nan
    pick = max if larger_is_worse else min
    return pick(items, key=lambda item: item[1])


# search arithmetic

def stage_updates():
    """Most updates of each search stage and the cycles of one update, from the port's constants."""
    return {"COARSE": (port.COARSE_UPDATES, port.LAST_COARSE + 1),
            "MEDIUM": (port.MEDIUM_UPDATES, port.LAST_MEDIUM + 1),
            "FINE": (port.FINE_UPDATES, port.LAST_FINE + 1)}


def search_bound(coarse_resteps, medium_resteps, limits=None):
    """Worst-case search cycles of the plan's search arithmetic, 448 + 399 Rc + 300 Rm: a coarse
    re-step runs the medium and fine stages again, a medium re-step the fine stage. The stage
    limits are the plan's fixed figures, never the port's constants, so that a port whose
    limits drift fails against the bound instead of moving it."""
    limits = limits or {"COARSE": (7, 7), "MEDIUM": (9, 11), "FINE": (20, 15)}
    if min(coarse_resteps, medium_resteps) < 0:
        raise ModelError("re-step counts cannot be negative")
    cost = {stage: updates * cycles for stage, (updates, cycles) in limits.items()}
    return (cost["COARSE"] + cost["MEDIUM"] + cost["FINE"]
            + coarse_resteps * (cost["MEDIUM"] + cost["FINE"]) + medium_resteps * cost["FINE"])


def resteps_of(trace):
    """Coarse and medium re-steps in a list of (state, coarse, medium) after each edge, up to
    the first TRACK: a coarse code that moves into a medium stage run, a medium code that
    moves within a fine stage run."""
    coarse, medium, previous = 0, 0, None
    for state, coarse_code, medium_code in trace:
        if state == "TRACK":
            break
        if previous is not None:
            if state == "MEDIUM" and previous[0] in ("MEDIUM", "FINE") and coarse_code != previous[1]:
                coarse += 1
            if state == "FINE" and previous[0] == "FINE" and medium_code != previous[2]:
                medium += 1
        previous = (state, coarse_code, medium_code)
    return coarse, medium


# runs

@dataclass
class Run:
    ratio: int
    outputs: list = field(default_factory=list)
    leads: list = field(default_factory=list)
    lock_cycle: int = None
    controller: Controller = None
    plant: Plant = None

    @property
    def states(self):
        return [o["state"] for o in self.outputs]

    def search_cycles(self):
        count = 0
        for state in self.states:
            if state == "TRACK":
                return count
            count += state in SEARCH_STATES
        return None

    def resteps(self):
        return resteps_of([(o["state"], o["dco_coarse"], o["dco_medium"]) for o in self.outputs])

    def lock_dropped(self):
        if self.lock_cycle is None:
            return False
        return any(not o["lock"] for o in self.outputs[self.lock_cycle:])


def new_loop(parameters, ratio, seed=1, start_phase_ps=0.0, reference_period_ps=REFERENCE_PERIOD_PS,
             noise=True):
    controller = Controller()
    plant = Plant(parameters, ratio, seed=seed, start_phase_ps=start_phase_ps,
                  reference_period_ps=reference_period_ps, noise=noise)
    return controller, plant


def ratio_write(ratio):
    return {"we": 1, "addr": port.ADDR_CONTROL, "wdata": (port.DUTY_DEFAULT << 8) | ratio}


def step(controller, plant, lead, writes=None):
    out = controller.clock(lead, **(writes or {}))
    return out, plant.cycle(out)


def run_from_reset(parameters, ratio, seed=1, start_phase_ps=0.0, reference_period_ps=REFERENCE_PERIOD_PS,
                   noise=True, limit=LOCK_LIMIT_CYCLES, after_lock=HOLD_CHECK_CYCLES):
    """Reset released before edge 0, and run until lock plus after_lock cycles or the limit.

    A ratio other than the reset value is written on the first edge that the register file
    takes (the third), which restarts the search as a write after reset does in the chip.
    """
    controller, plant = new_loop(parameters, ratio, seed, start_phase_ps, reference_period_ps, noise)
    run = Run(ratio, controller=controller, plant=plant)
    lead = 0
    for k in range(limit):
        writes = ratio_write(ratio) if k == FIRST_WRITE and ratio != port.RATIO_DEFAULT else None
        out, lead = step(controller, plant, lead, writes)
        run.outputs.append(out)
        run.leads.append(lead)
        if run.lock_cycle is None and out["lock"]:
            run.lock_cycle = k
        if run.lock_cycle is not None and k >= run.lock_cycle + after_lock:
            break
    return run


def start_states(count=START_STATES, spread_ps=START_SPREAD_PS):
    return [(seed, -spread_ps / 2 + spread_ps * i / max(count - 1, 1)) for i, seed in enumerate(range(1, count + 1))]


def acquisition(parameters, ratios=RATIOS, states=None, noise=True, reference_period_ps=REFERENCE_PERIOD_PS):
    """Lock time (us) and search cycles beyond the arithmetic's bound, each ratio's worst."""
    states = states or start_states()
    table = {}
    for ratio in ratios:
        lock_us, excess, dropped, unlocked = [], [], 0, 0
        for seed, shift in states:
            run = run_from_reset(parameters, ratio, seed, shift, reference_period_ps, noise)
            if run.lock_cycle is None:
                unlocked += 1
                lock_us.append(math.inf)
            else:
                lock_us.append(run.lock_cycle * reference_period_ps * 1e-6)
            dropped += run.lock_dropped()
            cycles = run.search_cycles()
            excess.append(math.inf if cycles is None else cycles - search_bound(*run.resteps()))
        table[ratio] = {"lock_time_us": max(lock_us), "search_excess_cycles": max(excess),
                        "unlocked": unlocked, "dropped": dropped}
    return table


def locked_loop(parameters, ratio, seed=1, noise=True, reference_period_ps=REFERENCE_PERIOD_PS):
    """Controller, plant and last lead once lock has held SETTLE_AFTER_LOCK cycles."""
    run = run_from_reset(parameters, ratio, seed, 0.0, reference_period_ps, noise, after_lock=SETTLE_AFTER_LOCK)
    if run.lock_cycle is None or run.lock_dropped():
        raise ModelError(f"no steady lock at ratio {ratio} to start from")
    return run.controller, run.plant, run.leads[-1]


def track(controller, plant, lead, cycles):
    """Run on from a state; output phase of fb (ps, against the unmodulated reference) a cycle."""
    start = plant.k
    outputs, phase = [], []
    for _ in range(cycles):
        k = plant.k
        out, lead = step(controller, plant, lead)
        outputs.append(out)
        error = plant.phase_errors_ps[-1]
        modulation = plant.reference_phase_ps(k) if plant.reference_phase_ps else 0.0
        phase.append(error + modulation)
    if len(phase) != plant.k - start:
        raise ModelError("the plant skipped a cycle")
    return outputs, np.array(phase), lead


# jitter transfer and bandwidth

def tone_response(phase_ps, frequency_hz, amplitude_ps, sample_hz, start_index):
    """Complex output over input at one tone, from whole periods of the record."""
    n = np.arange(phase_ps.size) + start_index
    rotor = np.exp(-2j * math.pi * frequency_hz * n / sample_hz)
    output = np.nansum((phase_ps - np.nanmean(phase_ps)) * rotor) * 2 / phase_ps.size
    reference = amplitude_ps * math.sqrt(2) * np.sum(np.sin(2 * math.pi * frequency_hz * n / sample_hz) * rotor) \
        * 2 / phase_ps.size
    return output / reference


def transfer(controller, plant, lead, amplitude_ps, bins=TRANSFER_BINS, window=TRANSFER_WINDOW,
             settle=TRANSFER_SETTLE):
    """Complex jitter transfer H at each tone (Hz) from a locked state, for a sinusoidal
    reference phase of amplitude_ps rms."""
    sample_hz = 1e12 / plant.reference_period_ps
    response = {}
    for index in bins:
        frequency = index * sample_hz / window
        c, p = copy.deepcopy((controller, plant))
        start = p.k
        p.reference_phase_ps = (lambda k, f=frequency, s=start:
                                amplitude_ps * math.sqrt(2) * math.sin(2 * math.pi * f * (k - s) / sample_hz))
        _, phase, _ = track(c, p, lead, settle + window)
        response[frequency] = tone_response(phase[settle:], frequency, amplitude_ps, sample_hz, settle)
    return response


def bandwidth_hz(response):
    """First frequency above the peak of |H| where it falls through 1/sqrt(2), interpolated in
    log frequency. Tones of the limit cycle leave bumps in |H| above the fall, which a later
    crossing would take for the bandwidth."""
    if len(response) < 2:
        raise ModelError("too few tones for a bandwidth")
    frequencies = sorted(response)
    gains = [abs(response[f]) for f in frequencies]
    if any(not math.isfinite(g) for g in gains):
        raise ModelError("a tone gave no response")
    level = 1 / math.sqrt(2)
    peak = int(np.argmax(gains))
    pairs = list(zip(zip(frequencies, gains), zip(frequencies[1:], gains[1:])))[peak:]
    for (f0, g0), (f1, g1) in pairs:
        if g0 >= level > g1:
            share = (g0 - level) / (g0 - g1)
            return math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0)))
    raise ModelError("the jitter transfer does not fall through -3 dB within the tones")


# integrated jitter

def integrated_jitter(phase_ps, sample_hz, low_hz=JITTER_LOW_HZ, high_hz=JITTER_HIGH_HZ):
    """rms of a phase record (ps) between two frequencies, from its one-sided spectrum."""
    phase = np.asarray(phase_ps, dtype=float)
    if phase.ndim != 1 or phase.size < 16 or not np.all(np.isfinite(phase)):
        raise ModelError("the phase record must be 16 or more finite samples")
    if not 0 <= low_hz < high_hz <= sample_hz / 2 * (1 + 1e-12):
        raise ModelError("the band must lie between zero and half the sample rate")
    if sample_hz / phase.size > low_hz and low_hz > 0:
        raise ModelError(f"a record of {phase.size} samples cannot resolve {low_hz:g} Hz")
    n = np.arange(phase.size)
    detrended = phase - np.polyval(np.polyfit(n, phase, 1), n)
    window = np.hanning(phase.size)
    spectrum = np.abs(np.fft.rfft(detrended * window)) ** 2 / (sample_hz * np.sum(window ** 2))
    spectrum[1:] *= 2
    if phase.size % 2 == 0:
        spectrum[-1] /= 2
    frequencies = np.fft.rfftfreq(phase.size, 1 / sample_hz)
    band = (frequencies >= low_hz) & (frequencies <= high_hz * (1 + 1e-12))
    return float(math.sqrt(np.sum(spectrum[band]) * sample_hz / phase.size))


def rms(values):
    """Root mean square of one or more figures, as the records of one jitter figure combine."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError("rms of one or more finite figures")
    return float(math.sqrt(np.mean(values ** 2)))


def jitter(parameters, ratio, noise, cycles=JITTER_CYCLES, seed=1):
    controller, plant, lead = locked_loop(parameters, ratio, seed, noise)
    outputs, phase, _ = track(controller, plant, lead, cycles)
    if any(not o["lock"] for o in outputs):
        raise ModelError(f"lock dropped during the jitter run at ratio {ratio}")
    return integrated_jitter(phase, 1e12 / plant.reference_period_ps), outputs


# replay of a logged transistor state

ALIASES = {"coarse": "dco_coarse", "medium": "dco_medium", "fine": "dco_fine"}
PLANT_KEYS = ("phase_error_ps", "dco_period_ps")
NOTE_KEYS = ("reference_period_ps", "ratio", "instant")


class SwitchingPlant(Plant):
    """The plant with a code change that reaches the DCO cycle in progress.

    In the transistor loop the band switches act on the ring within the cycle that runs when
    they move: at tt the cycle across the change took about 60 % of the new period's change,
    and the next cycle all of it. The cycle in progress at the change therefore runs at the old
    rate up to the change and at the new rate for the rest of its phase.
    """

    code_within_cycle = True


def set_registers(registers, values):
    for key, value in values.items():
        name = ALIASES.get(key, key)
        if not hasattr(registers, name):
            raise ModelError(f"no controller register {key!r}")
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise ModelError(f"register {key} = {value!r} is not an integer")
        setattr(registers, name, int(value))


def replay(parameters, logged_state, cycles, reference_period_ps=REFERENCE_PERIOD_PS, ratio=16):
    """Phase error (ps) and integral (raw) at each of `cycles` comparisons from a logged state.

    logged_state is taken just after the rising edge of the first comparison, before its
    decision is applied. It holds phase_error_ps (fb - ref at the PFD pins at that
    comparison), the codes and the integral (coarse, medium and fine may stand for the port's
    dco_coarse, dco_medium and dco_fine), optionally registers (every register of the
    controller port, which the codes and integral then override) and dco_period_ps (the
    plant's periods are shifted so that the logged code has that period). reference_period_ps,
    ratio and instant are notes; the arguments set the run. A code change reaches the DCO cycle
    in progress, as in the transistor ring. Entry i of phase_errors_ps is the
    comparison i cycles after the logged one, and entry i of integral the value in force
    before its rising edge, as the transistor run records them.
    """
    if not isinstance(logged_state, dict):
        raise ModelError("the logged state must be a dict")
    if cycles < 1:
        raise ModelError("replay at least one cycle")
    names = {ALIASES.get(k, k) for k in logged_state}
    missing = {"phase_error_ps", "integral", "dco_coarse", "dco_medium", "dco_fine"} - names
    if missing:
        raise ModelError("logged state lacks " + ", ".join(sorted(missing)))
    controller = Controller()
    registers = controller.q
    given = logged_state.get("registers")
    if isinstance(given, dict):
        set_registers(registers, given)
    else:
        registers.reset_sync = 3
        registers.state = port.TRACK
        registers.tick = port.TRACK_VALID
        registers.pfd_replica = 0
        registers.dco_run_request = 1
        registers.div_clear_request = 0
        registers.pfd_clear_request = 0
        registers.ratio = ratio
    set_registers(registers, {k: v for k, v in logged_state.items()
                              if k not in PLANT_KEYS + NOTE_KEYS + ("registers",)})

    error = logged_state["phase_error_ps"]
    if isinstance(error, bool) or not isinstance(error, (int, float)) or not math.isfinite(error):
        raise ModelError(f"phase_error_ps = {error!r}")
    plant = SwitchingPlant(parameters, ratio, reference_period_ps=reference_period_ps, noise=False)
    code = (registers.dco_coarse, registers.dco_medium, registers.dco_fine)
    if "dco_period_ps" in logged_state:
        plant.period_shift_ps = float(logged_state["dco_period_ps"]) - parameters.period_ps(*code)
    plant.start_running(code, float(error))

    out = controller.outputs()
    lead = plant.cycle(out)
    errors, integrals, fine = [plant.phase_errors_ps[-1]], [out["integral"]], [out["dco_fine"]]
    for _ in range(cycles - 1):
        integrals.append(out["integral"])
        out, lead = step(controller, plant, lead)
        errors.append(plant.phase_errors_ps[-1])
        fine.append(out["dco_fine"])
    return {"phase_errors_ps": errors, "integral": integrals, "fine": fine}
