import math

import numpy as np

# the logic's outputs settle this long after the clock edge (bench inverter, bridge and logic
# delay of the transistor loop run)
LOGIC_DELAY_PS = 40.0

# flicker FM as a sum of first-order processes, two corners a decade
FLICKER_LOWEST_HZ = 1e3
FLICKER_HIGHEST_HZ = 125e6
FLICKER_RATIO = math.sqrt(10.0)


class PlantError(ValueError):
    pass


class Flicker:
    """Fractional frequency with S_y(f) = h / f (one-sided), one sample a reference cycle."""

    def __init__(self, h, sample_hz, generator):
        count = math.ceil(math.log(FLICKER_HIGHEST_HZ / FLICKER_LOWEST_HZ) / math.log(FLICKER_RATIO)) + 1
        corners = FLICKER_LOWEST_HZ * FLICKER_RATIO ** np.arange(count)
        # a set of lorentzians of equal variance spaced by r sums to variance / (f ln r) per hertz
        self.sigma = math.sqrt(h * math.log(FLICKER_RATIO))
        self.rho = np.exp(-2 * math.pi * corners / sample_hz)
        self.drive = np.sqrt(1 - self.rho ** 2)
        self.generator = generator
        self.state = self.generator.standard_normal(count)

    def next(self):
        self.state = self.rho * self.state + self.drive * self.generator.standard_normal(self.state.size)
        return self.sigma * float(self.state.sum())


class Plant:
    """DCO, release flop, divider, PFD and arbiter, advanced one reference period a call.

    Reference edge k lies at k Tref plus the optional phase modulation. cycle() takes the
    controller outputs after edge k and handles the half-open span from the falling edge
    before edge k to the falling edge after it: the release flop at edge k, the new codes and
    replica select a logic delay later, every DCO edge and fb edge in the span, the PFD and
    arbiter, and at the falling edge the run, divider clear and PFD clear levels of those
    outputs. It returns lead as the falling-edge sampler holds it. phase_errors_ps gets one
    entry a call: fb - ref at the PFD pins (replica delay excluded) of the comparison made in
    that span, or nan where none was made.

    start_phase_ps moves the first DCO edge after every release, a spread of the ring's start
    delay. drift, where set, is a function of the cycle giving a fractional change of every
    DCO period (supply and temperature ramps), and period_shift_ps moves every period alike.
    The flicker noise is drawn once a reference cycle, which holds below half the reference
    rate, the band the integrated jitter covers.
    """

    def __init__(self, parameters, ratio, seed=1, start_phase_ps=0.0, reference_period_ps=4000.0,
                 reference_phase_ps=None, noise=True, logic_delay_ps=LOGIC_DELAY_PS):
        if isinstance(ratio, bool) or not isinstance(ratio, int) or not 8 <= ratio <= 31:
            raise PlantError(f"ratio {ratio!r} outside the divider's 8..31")
        if not reference_period_ps > 0:
            raise PlantError("the reference period must be positive")
        self.parameters = parameters
        self.ratio = ratio
        self.reference_period_ps = float(reference_period_ps)
        self.reference_phase_ps = reference_phase_ps
        self.start_phase_ps = float(start_phase_ps)
        self.logic_delay_ps = float(logic_delay_ps)
        self.arbiter_random = np.random.default_rng([seed, 1])
        noise_random = np.random.default_rng([seed, 2])
        terms = parameters.noise if noise else {}
        self.white_s = terms.get("white_fm_s2_per_s", 0.0)
        self.noise_random = noise_random
        self.flicker = None
        if terms.get("flicker_fm_h_minus1", 0.0) > 0:
            self.flicker = Flicker(terms["flicker_fm_h_minus1"], 1e12 / self.reference_period_ps,
                                   noise_random)
        self.fractional = 0.0
        self.period_shift_ps = 0.0
        self.drift = None

        # reset levels of the logic's outputs
        self.run_input = 0
        self.div_clear = 1
        self.pfd_clear = 1
        self.replica = 1
        self.code = (8, 16, 32)
        self.periods = {}

        self.k = 0
        self.running = False
        self.next_edge = None
        self.count = 0
        self.target = ratio + 1
        self.fb_pending = []
        self.up = None
        self.dn = None
        self.up_replica = 0.0
        self.reset_until = -math.inf
        self.lead = 0
        self.phase_errors_ps = []
        self.dco_edges = 0

    def period_of(self, code):
        if code not in self.periods:
            self.periods[code] = self.parameters.period_ps(*code)
        return self.periods[code]

    def reference_edge(self, k):
        phase = self.reference_phase_ps(k) if self.reference_phase_ps else 0.0
        return k * self.reference_period_ps + phase

    def start_running(self, code, first_error_ps):
        """Put the loop in tracking with the ring running, so that the next comparison (at the
        reference edge of the next call) sees fb - ref = first_error_ps at the pins."""
        self.code = tuple(int(c) for c in code)
        self.run_input, self.div_clear, self.pfd_clear, self.replica = 1, 0, 0, 0
        self.running = True
        edge = self.reference_edge(self.k) + first_error_ps - self.parameters.divider_latency_ps
        self.next_edge = edge
        self.count = self.ratio - 1
        self.target = self.ratio
        self.fb_pending = []
        self.up = self.dn = None

    # a code change reaches only the cycles that start after it, unless a subclass sets this
    code_within_cycle = False

    def _advance(self, until, code_time, code):
        """DCO edges up to `until`; each cycle takes the code in force at its starting edge, or,
        with code_within_cycle, the cycle in progress at the change runs at the old rate up to
        the change and at the new rate for the rest of its phase."""
        if not self.running:
            return
        scale = 1.0 + self.fractional
        before = (self.period_of(self.code) + self.period_shift_ps) * scale
        after = (self.period_of(code) + self.period_shift_ps) * scale
        latency = self.parameters.divider_latency_ps
        white = self.white_s
        normal = self.noise_random.standard_normal
        edge, count, target, ratio = self.next_edge, self.count, self.target, self.ratio
        counting = not self.div_clear
        pending = self.fb_pending
        within = self.code_within_cycle
        edges = 0
        while edge <= until:
            edges += 1
            if counting:
                count += 1
                if count == target:
                    pending.append(edge + latency)
                    count = 0
                    target = ratio
            if edge >= code_time:
                period = after
            elif within and edge + before > code_time:
                period = (code_time - edge) + (1 - (code_time - edge) / before) * after
            else:
                period = before
            if white:
                period += math.sqrt(white * period * 1e-12) * 1e12 * normal()
            edge += period
        self.next_edge, self.count, self.target = edge, count, target
        self.dco_edges += edges

    def _decide(self):
        delta = self.dn - self.up
        distance = delta - self.parameters.arbiter_offset_ps
        if abs(distance) < self.parameters.arbiter_window_ps / 2:
            self.lead = int(self.arbiter_random.integers(0, 2))
        else:
            self.lead = int(distance < 0)
        error = self.dn - (self.up - self.up_replica)
        self.reset_until = max(self.up, self.dn) + self.parameters.pfd_reset_ps
        self.up = self.dn = None
        return error

    def _compare(self, events):
        error = math.nan
        for time, kind, replica in sorted(events):
            if self.pfd_clear or time < self.reset_until:
                continue
            if kind == "ref" and self.up is None:
                self.up, self.up_replica = time, replica
            elif kind == "fb" and self.dn is None:
                self.dn = time
            if self.up is not None and self.dn is not None:
                error = self._decide()
        # the mutex has given the reference the decision once it rises alone
        if self.up is not None and self.dn is None:
            self.lead = 0
        return error

    def cycle(self, outputs):
        k = self.k
        edge = self.reference_edge(k)
        fall = edge + self.reference_period_ps / 2
        self.fractional = self.flicker.next() if self.flicker else 0.0
        if self.drift:
            self.fractional += self.drift(k)

        # release flop
        if self.run_input and not self.running:
            self.running = True
            self.next_edge = (edge + self.parameters.release_offset_ps - self.parameters.divider_latency_ps
                              + self.start_phase_ps)

        # dco and divider up to the falling edge
        code = (int(outputs["dco_coarse"]), int(outputs["dco_medium"]), int(outputs["dco_fine"]))
        code_time = edge + self.logic_delay_ps
        self._advance(fall, code_time, code)
        self.code = code

        # pfd and arbiter
        delay = self.parameters.replica_offset_ps if self.replica else 0.0
        events = [(edge + delay, "ref", delay)]
        pending = [t for t in self.fb_pending if t <= fall]
        self.fb_pending = [t for t in self.fb_pending if t > fall]
        events += [(t, "fb", 0.0) for t in pending]
        self.phase_errors_ps.append(self._compare(events))
        lead = self.lead

        # levels that move at the falling edge, and the replica select a logic delay after the edge
        self.replica = int(outputs["pfd_replica"])
        self.run_input = int(outputs["dco_run"])
        if not self.run_input:
            self.running = False
            self.next_edge = None
        if int(outputs["div_clear"]):
            self.count = 0
            self.target = self.ratio + 1
            self.fb_pending = []
        self.div_clear = int(outputs["div_clear"])
        self.pfd_clear = int(outputs["pfd_clear"])
        if self.pfd_clear:
            self.up = self.dn = None
        self.k += 1
        return lead
