"""Cycle-accurate port of the loop controller (rtl/medal_ctrl.sv).

Controller.clock() is one rising edge of the reference. Its lead argument is the
value that the falling-edge sampler of the RTL holds at that edge. The returned
dict holds every output port after the edge, except dco_run, div_clear and
pfd_clear, which the RTL moves on the following falling edge: for these the dict
gives the value they take at that falling edge. It also holds "state" (name) and
"integral" (raw, 8 fraction bits of a fine step). Controller.q holds every register.

rst_n = 0 in a call means the asynchronous reset is asserted before that edge. The
release goes through the same two-flop synchroniser as the RTL, so the sequencer
leaves STOP on the third edge with rst_n = 1.

Search arithmetic
-----------------
An update costs c + M + 1 cycles: 7, 11 and 15 for the coarse, medium and fine
stages. A stage run ends after at most 7, 9 and 20 updates whatever the decisions,
limits that the reversal rule does not reach when the decisions are free of noise. A
coarse re-step (medium stage pinned, or fine stage pinned with the medium code at
its end) starts a new medium run, and a medium re-step (fine stage pinned) starts
a new fine run. With Rc coarse and Rm medium re-steps a search therefore takes at
most

    7 x 7 + (1 + Rc) x 9 x 11 + (1 + Rc + Rm) x 20 x 15 = 448 + 399 Rc + 300 Rm

cycles from the edge that leaves STOP to the edge that enters TRACK or PARK. STOP
adds one cycle, and the reset synchroniser two more after a reset, so the search
ends within 451 + 399 Rc + 300 Rm edges of the release of rst_n. Re-steps of a
stage only go one way: a re-step that reverses the previous one of the same stage
parks with cal_fail. Register 0xB reads the counts ([11:8] Rc, [5:0] Rm).

Tracking
--------
Tracking starts with the ring restarted and the replica off, so the whole release
offset is a phase error. The loop first slews on a proportional step of 4 fine steps
with the integral held until the first reversal, then runs the gear, so the integral
is not wound past the lock code while that phase is pulled in. Tracking that has not
locked 768 cycles after it starts (or after a release of hold) sets lol and starts a
full search. Once locked, lol is set by 128 equal decisions in a row, by 112 of the
last 128 decisions going the same way (a run of cycle slips), or by a fine code within
2 steps of either end.

Hold acts only while tracking runs, and freezes every code and counter. A write
that would restart the loop while hold is set, or that sets hold in the same word,
is refused with reg_error. On the release of hold, lock clears and the loop slews on a
step of 8 fine steps, since the phase may then be a large part of a reference period. The DCO may also have drifted
while held, so the integral runs on gear_ki during this slew, which lasts until 4
reversals fall within 31 cycles. The gear then runs again, and the lock detector and
the lock time-out start afresh.

A fine code that reaches 52 (or 11) rolls into the medium code over 256 cycles:
the medium code is dithered toward its neighbour with a ramping duty, the fine
code stepping back by medium_ratio in each dithered cycle, and the integral runs
on gear_ki and takes up the difference between the medium step and medium_ratio.

Duty calibration
----------------
The calibration leaves its start state on the same edge as the search leaves STOP,
and runs beside it. It counts ten windows of the ring: the copy of the line
(duty_copy), then the line at coarse 0, 1, 2, 3, 4, 8 and 15 at fine 0, and at (0, 31) and
(15, 31). Each window costs 4 settle + 204 count + 2 read = 210 cycles; a window's period
division (33 cycles) runs while the next window settles and counts, so only the last one's
division and store (34 cycles) follow the windows. The pulse and fine divisions take 34
cycles each and the coarse choice 1 more, and duty_done or duty_fail rises one cycle after
the code, 2,206 edges after the release of rst_n (8.82 us), whatever the ratio. The counter
is never cleared, so a window is the difference of the reads before and after it, modulo
2^14. A window of 0 or 16383 counts fails the calibration.

A window of W = 204 reference cycles counts n = 1 + floor((W Tref - s) / T) for a start
delay s, on average W Tref / T + 1/2 - s / T, so the period is P = floor(2 W 2^18 / (2 n - 1)),
in units of 2^-18 Tref. The pulse is p = round(2^18 d / (10 N)) for a setting of d tenths,
and the target y = p + P_copy - P(0, 0). The coarse code is 4 h + l. The lower pair turns
the short chain, one cell a step, whose delays b_l = P(l, 0) - P(0, 0) are measured; the upper
pair turns the long chain, four cells a step, whose delays are a_1 = P(4, 0) - P(0, 0),
a_2 = P(8, 0) - P(0, 0) and a_3 = P(15, 0) - P(3, 0). h is the largest with a_h <= y, l the
largest with b_l <= y - a_h (a tie takes the higher step), and R = 2 (y - a_h - b_l) is left
to the fine code, doubled so that the rounding term of its division is whole. The fine span is
interpolated over the coarse code c from its ends, S = (15 - c) (P(0, 31) - P(0, 0))
+ c (P(15, 31) - P(15, 0)), fifteen times the span at c, and the fine code is
round(465 R / (2 S)), with R capped at S / 4, which still gives a code past 31. A code past
31 drives fine 31 and sets duty_fail at any coarse code: at coarse 15 the target lies past the
line, below it a long step is longer than the short chain's three steps and the fine span.
duty_fail is also set, with the code in force kept, for y < 0, for a failed window and for a
line with a step of either chain or a fine span outside 1 to 2^22 - 1 units. The bound keeps
the fine division within the divider's 33 bits. Every failure, like duty_done, rises a cycle
after the last code change, and neither rises while a remap is pending, but for a failed window
or line, which leaves no periods to remap from. A control write that changes the setting or the ratio remaps the
code from the stored periods in 71 cycles, without a window. duty_done and duty_fail fall with
that write, stay low while the remap is pending and rise a cycle after the new code.
"""

import copy
from dataclasses import dataclass

# register map
ADDR_CONTROL = 0x0
ADDR_STATUS = 0x1
ADDR_DCO_CODE = 0x2
ADDR_DUTY_CODE = 0x3
ADDR_KP = 0x4
ADDR_KI = 0x5
ADDR_GEAR_KP = 0x6
ADDR_GEAR_KI = 0x7
ADDR_GEAR_LENGTH = 0x8
ADDR_MEDIUM_RATIO = 0x9
ADDR_PRESET = 0xA
ADDR_SEARCH = 0xB

# register defaults
RATIO_DEFAULT = 16
DUTY_DEFAULT = 5
KP_DEFAULT = 0x0030
KI_DEFAULT = 0x0006
GEAR_KP_DEFAULT = 0x0200
GEAR_KI_DEFAULT = 0x0010
GEAR_LENGTH_DEFAULT = 96
MEDIUM_RATIO_DEFAULT = 20
DUTY_COARSE_DEFAULT = 8
DUTY_FINE_DEFAULT = 16

# search timing
CLEAR_CYCLES = 2
LAST_COARSE = CLEAR_CYCLES + 4
LAST_MEDIUM = CLEAR_CYCLES + 8
LAST_FINE = CLEAR_CYCLES + 12
COARSE_UPDATES = 7
MEDIUM_UPDATES = 9
FINE_UPDATES = 20
FINE_REVERSALS = 6

# duty calibration
DUTY_COARSE_TOP = 15
DUTY_FINE_TOP = 31
DUTY_SETTLE_LAST = 3
DUTY_WINDOW_LAST = 203
DUTY_READ_LAST = 1
COUNT_FULL = 0x3FFF
DUTY_K = 18
PERIOD_BITS = DUTY_K + 9
DIVIDE_BITS = PERIOD_BITS + 6
DIVIDE_LAST = DIVIDE_BITS - 1
SPAN_BITS = 22
PERIOD_MASK = (1 << PERIOD_BITS) - 1
DIVIDE_MASK = (1 << DIVIDE_BITS) - 1

DUTY_START, DUTY_SETTLE, DUTY_COUNT, DUTY_READ, DUTY_DIVIDE, DUTY_STORE, DUTY_IDLE, DUTY_FLAG = range(8)
(STEP_COPY, STEP_LOW, STEP_ONE, STEP_TWO, STEP_THREE, STEP_FOUR, STEP_EIGHT, STEP_HIGH, STEP_FINE, STEP_TOP,
 STEP_PULSE, STEP_COARSE, STEP_FINE_CODE) = range(13)
PERIOD_NAMES = ("period_copy", "period_low", "period_one", "period_two", "period_three", "period_four",
                "period_eight", "period_high", "period_fine", "period_top")
WINDOW_COARSE = (0, 0, 1, 2, 3, 4, 8, DUTY_COARSE_TOP, 0, DUTY_COARSE_TOP)
WINDOW_FINE = (0, 0, 0, 0, 0, 0, 0, 0, DUTY_FINE_TOP, DUTY_FINE_TOP)
PERIOD_DIVIDEND = (2 * (DUTY_WINDOW_LAST + 1)) << DUTY_K

# tracking limits
TRACK_VALID = 3
INTEGRAL_MAX = 16383
LOCK_BAND = 512
ROLL_HIGH = 52
ROLL_LOW = 11
ROLL_LAST = 255
LOL_HIGH = 61
LOL_LOW = 2
LOL_RUN = 128
LOL_SHARE_HIGH = 112
LOL_SHARE_LOW = 16
WINDOW_START = int("01" * 64, 2)
LOCK_WAIT_LAST = 767
SLEW_KP = 2048
ENTRY_SLEW_KP = 1024
HOLD_SLEW_REVERSALS = 4

STOP, COARSE, MEDIUM, FINE, TRACK, PARK = range(6)
STATE_NAMES = ("STOP", "COARSE", "MEDIUM", "FINE", "TRACK", "PARK")


def unsigned(value, bits):
    return value & ((1 << bits) - 1)


def signed(value, bits):
    value = unsigned(value, bits)
    return value - (1 << bits) if value >> (bits - 1) else value


def bit(value, index):
    return (value >> index) & 1


def clamp_integral(value):
    if value < 0:
        return 0
    return min(value, INTEGRAL_MAX)


@dataclass
class TrackStep:
    integral: int
    anchor: int
    sigma_delta: int
    fine: int
    roll_start_up: bool
    roll_start_down: bool
    in_band: bool


def track_step(step_up, integral, anchor, sigma_delta, kp, ki, shift, medium,
               rolling, roll_up, roll_end, roll_carry):
    moved = clamp_integral(signed(integral + ki if step_up else integral - ki, 18))

    start_up = not rolling and (moved >> 8) & 63 >= ROLL_HIGH and medium != 31
    start_down = not rolling and (moved >> 8) & 63 <= ROLL_LOW and medium != 0
    integral_next, anchor_next = moved, anchor
    if roll_end and roll_up:
        integral_next = clamp_integral(signed(moved - shift, 18))
        anchor_next = signed(anchor - shift, 18)
    elif roll_end:
        integral_next = clamp_integral(signed(moved + shift, 18))
        anchor_next = signed(anchor + shift, 18)

    # first-order sigma-delta
    control = signed(integral_next + kp if step_up else integral_next - kp, 18)
    sigma_sum = sigma_delta + (control & 0xFF)
    fine_value = (control >> 8) + (sigma_sum >> 8)
    if rolling and not roll_end and roll_carry:
        fine_value += -(shift >> 8) if roll_up else shift >> 8
    fine = min(max(fine_value, 0), 63)

    distance = signed(integral_next - anchor_next, 18)
    return TrackStep(integral_next, anchor_next, unsigned(sigma_sum, 8), fine,
                     start_up, start_down, -LOCK_BAND <= distance <= LOCK_BAND)


@dataclass
class Registers:
    reset_sync: int = 0

    # register file
    ratio: int = RATIO_DEFAULT
    duty_setting: int = DUTY_DEFAULT
    hold: int = 0
    preset_enable: int = 0
    kp: int = KP_DEFAULT
    ki: int = KI_DEFAULT
    gear_kp: int = GEAR_KP_DEFAULT
    gear_ki: int = GEAR_KI_DEFAULT
    gear_length: int = GEAR_LENGTH_DEFAULT
    medium_ratio: int = MEDIUM_RATIO_DEFAULT
    preset_code: int = (8 << 11) | (16 << 6) | 32
    duty_coarse_code: int = DUTY_COARSE_DEFAULT
    duty_fine_code: int = DUTY_FINE_DEFAULT

    # sequencer
    state: int = STOP
    launch_track: int = 0
    tick: int = 0
    step: int = 4
    first: int = 1
    previous_up: int = 0
    pushes: int = 0
    reversals_at_one: int = 0
    updates: int = 0
    visited: int = 0
    visited_min: int = 0
    visited_max: int = 0
    coarse_stepped: int = 0
    coarse_step_up: int = 0
    medium_stepped: int = 0
    medium_step_up: int = 0
    coarse_resteps: int = 0
    medium_resteps: int = 0
    dco_coarse: int = 8
    dco_medium: int = 16
    dco_fine: int = 32
    dco_run_request: int = 0
    div_clear_request: int = 1
    pfd_clear_request: int = 1
    pfd_replica: int = 1

    # tracking
    integral: int = 8192
    sigma_delta: int = 0
    gear_count: int = 0
    anchor: int = 0
    anchor_age: int = 0
    transitions: int = 0
    have_previous: int = 0
    previous_track_up: int = 0
    run_length: int = 0
    decisions: int = WINDOW_START
    decisions_up: int = 64
    lock_wait: int = 0
    held: int = 0
    slewing: int = 0
    entry_slew: int = 0
    rolling: int = 0
    roll_up: int = 0
    roll_medium: int = 0
    roll_count: int = 0
    roll_accumulator: int = 0

    # duty calibration
    duty_state: int = DUTY_START
    duty_step: int = STEP_COPY
    duty_tick: int = 0
    duty_cal: int = 0
    count_en: int = 0
    count_before: int = 0
    measure_bad: int = 0
    measured: int = 0
    remap_pending: int = 0
    period_copy: int = 0
    period_low: int = 0
    period_one: int = 0
    period_two: int = 0
    period_three: int = 0
    period_four: int = 0
    period_eight: int = 0
    period_high: int = 0
    period_fine: int = 0
    period_top: int = 0
    pulse: int = 0
    coarse_high: int = 0
    coarse_result: int = 0
    flag_fail: int = 0
    div_remainder: int = 0
    div_quotient: int = 0
    div_divisor: int = 0
    div_busy: int = 0
    div_tick: int = 0
    period_waiting: int = 0
    duty_done: int = 0
    duty_fail: int = 0

    # status and read port
    lock: int = 0
    lol: int = 0
    cal_fail: int = 0
    reg_error: int = 0
    rdata: int = 0


class Controller:
    """The controller of medal_ctrl, edge for edge (see the module docstring)."""

    def __init__(self):
        self.q = Registers()

    @property
    def integral(self):
        return self.q.integral

    @property
    def state(self):
        return STATE_NAMES[self.q.state]

    def clock(self, lead, count=0, we=0, addr=0, wdata=0, rst_n=1):
        q = self.q
        if not rst_n:
            self.q = Registers()
            return self.outputs()
        reset_sync = ((q.reset_sync & 1) << 1) | 1
        if not q.reset_sync >> 1:
            self.q = Registers(reset_sync=reset_sync)
            return self.outputs()
        # a shallow copy, as dataclasses.replace makes, at a third of its cost
        d = copy.copy(q)
        d.reset_sync = reset_sync
        up = 0 if lead else 1

        # register writes
        write_control = we and addr == ADDR_CONTROL
        control_valid = 14 <= wdata & 31 <= 18 and 3 <= (wdata >> 8) & 15 <= 7
        restart_requested = bit(wdata, 15) or wdata & 31 != q.ratio
        restart_refused = (q.hold or bit(wdata, 12)) and restart_requested
        control_accepted = write_control and control_valid and not restart_refused
        start_preset = control_accepted and bit(wdata, 15) and bit(wdata, 13)
        start_search = control_accepted and not start_preset and restart_requested
        write_refused = we and ((addr == ADDR_CONTROL and (not control_valid or restart_refused))
                                or addr == ADDR_DCO_CODE or addr == ADDR_DUTY_CODE
                                or addr > ADDR_PRESET)

        if we:
            if addr == ADDR_CONTROL:
                if control_accepted:
                    d.ratio = wdata & 31
                    d.duty_setting = (wdata >> 8) & 15
                    d.hold = bit(wdata, 12)
                    d.preset_enable = bit(wdata, 13)
            elif addr == ADDR_KP:
                d.kp = wdata
            elif addr == ADDR_KI:
                d.ki = wdata
            elif addr == ADDR_GEAR_KP:
                d.gear_kp = wdata
            elif addr == ADDR_GEAR_KI:
                d.gear_ki = wdata
            elif addr == ADDR_GEAR_LENGTH:
                d.gear_length = wdata & 0x3FF
            elif addr == ADDR_MEDIUM_RATIO:
                d.medium_ratio = wdata & 63
            elif addr == ADDR_PRESET:
                d.preset_code = wdata & 0x7FFF

        # search decision
        if q.state == COARSE:
            stage_code, stage_max, last_tick, stage_updates = q.dco_coarse, 15, LAST_COARSE, COARSE_UPDATES
        elif q.state == MEDIUM:
            stage_code, stage_max, last_tick, stage_updates = q.dco_medium, 31, LAST_MEDIUM, MEDIUM_UPDATES
        else:
            stage_code, stage_max, last_tick, stage_updates = q.dco_fine, 63, LAST_FINE, FINE_UPDATES

        reversal = not q.first and up != q.previous_up
        push = (stage_code == stage_max) if up else (stage_code == 0)
        step_next = q.step >> 1 if reversal and q.step != 1 else q.step
        code_up = stage_code + step_next
        code_down = stage_code - step_next
        if up:
            code_moved = stage_max if code_up > stage_max else code_up
        else:
            code_moved = 0 if code_down < 0 else code_down

        visit = q.step == 1
        min_next, max_next = q.visited_min, q.visited_max
        if visit and (not q.visited or stage_code < q.visited_min):
            min_next = stage_code
        if visit and (not q.visited or stage_code > q.visited_max):
            max_next = stage_code
        visited_sum = min_next + max_next if visit or q.visited else stage_code * 2

        reversals_next = unsigned(q.reversals_at_one + (reversal and q.step == 1), 3)
        stage_pinned = push and q.pushes == 1
        stage_timeout = unsigned(q.updates + 1, 5) == stage_updates
        if q.state == FINE:
            stage_done = reversals_next == FINE_REVERSALS or stage_timeout
        else:
            stage_done = (reversal and q.step == 1) or stage_timeout

        # re-steps of the stage above
        coarse_at_end = (q.dco_coarse == 15) if up else (q.dco_coarse == 0)
        medium_at_end = (q.dco_medium == 31) if up else (q.dco_medium == 0)
        coarse_restep = (stage_pinned and not coarse_at_end
                         and (q.state == MEDIUM or (q.state == FINE and medium_at_end)))
        medium_restep = stage_pinned and q.state == FINE and not medium_at_end
        search_fail = ((stage_pinned and q.state == FINE and medium_at_end and coarse_at_end)
                       or (coarse_restep and q.coarse_stepped and q.coarse_step_up != up)
                       or (medium_restep and q.medium_stepped and q.medium_step_up != up))

        # tracking arithmetic
        gear_active = q.gear_count < q.gear_length
        if q.slewing:
            kp_active = ENTRY_SLEW_KP if q.entry_slew else SLEW_KP
        else:
            kp_active = q.gear_kp if gear_active else q.kp
        ki_active = 0 if q.slewing and q.entry_slew else (
            q.gear_ki if q.slewing or gear_active or q.rolling else q.ki)
        roll_shift = q.medium_ratio << 8
        roll_sum = q.roll_accumulator + q.roll_count
        roll_carry = roll_sum >> 8
        roll_end = q.rolling and q.roll_count == ROLL_LAST
        track_next = track_step(up, q.integral, q.anchor, q.sigma_delta, kp_active, ki_active,
                                roll_shift, q.dco_medium, q.rolling, q.roll_up, roll_end, roll_carry)
        in_band = track_next.in_band

        transition_new = q.have_previous and up != q.previous_track_up
        transition_count = bin(q.transitions & 0x7FFFFFFF).count("1") + transition_new
        if q.have_previous and up == q.previous_track_up:
            run_length_next = LOL_RUN if q.run_length == LOL_RUN else q.run_length + 1
        else:
            run_length_next = 1
        decisions_up_next = q.decisions_up + up - (q.decisions >> 127)
        lock_found = in_band and q.anchor_age >= 31 and transition_count >= 4
        lock_lost = q.lock and (run_length_next == LOL_RUN or decisions_up_next >= LOL_SHARE_HIGH
                                or decisions_up_next <= LOL_SHARE_LOW
                                or q.dco_fine <= LOL_LOW or q.dco_fine >= LOL_HIGH)
        lock_timeout = not q.lock and not lock_found and q.lock_wait == LOCK_WAIT_LAST
        hold_slew_end = (q.slewing and not q.entry_slew and transition_new
                         and transition_count >= HOLD_SLEW_REVERSALS)
        slew_end = q.slewing and transition_new and (q.entry_slew or hold_slew_end)

        # status
        if write_refused:
            d.reg_error = 1
        elif we and addr == ADDR_STATUS and bit(wdata, 5):
            d.reg_error = 0
        if we and addr == ADDR_STATUS and bit(wdata, 1):
            d.lol = 0

        # sequencer
        if start_preset or start_search:
            d.state = STOP
            d.launch_track = int(bool(start_preset))
            d.dco_run_request = 0
            d.lock = 0
            d.lol = 0
            d.cal_fail = 0
            d.rolling = 0
        elif q.state == STOP:
            d.tick = 0
            d.div_clear_request = 1
            d.pfd_clear_request = 1
            d.first = 1
            d.pushes = 0
            d.reversals_at_one = 0
            d.updates = 0
            d.visited = 0
            d.lock = 0
            d.rolling = 0
            if q.launch_track:
                d.state = TRACK
                d.pfd_replica = 0
                d.dco_coarse = (q.preset_code >> 11) & 15
                d.dco_medium = (q.preset_code >> 6) & 31
                d.dco_fine = q.preset_code & 63
                d.integral = (q.preset_code & 63) << 8
            else:
                d.state = COARSE
                d.pfd_replica = 1
                d.step = 4
                d.coarse_stepped = 0
                d.medium_stepped = 0
                d.coarse_resteps = 0
                d.medium_resteps = 0
                d.dco_coarse = 8
                d.dco_medium = 16
                d.dco_fine = 32
        elif q.state in (COARSE, MEDIUM, FINE):
            if q.tick == last_tick:
                d.tick = 0
                d.div_clear_request = 1
                d.pfd_clear_request = 1
                d.first = 0
                d.previous_up = up
                d.updates = unsigned(q.updates + 1, 5)
                d.reversals_at_one = reversals_next
                d.pushes = unsigned(q.pushes + 1, 2) if push else q.pushes
                d.step = step_next
                if q.state == FINE:
                    d.visited = int(bool(q.visited or visit))
                    d.visited_min = min_next
                    d.visited_max = max_next

                if q.state == COARSE and (stage_done or stage_pinned):
                    d.state = MEDIUM
                    d.first = 1
                    d.pushes = 0
                    d.reversals_at_one = 0
                    d.updates = 0
                    d.step = 8
                elif q.state == COARSE:
                    d.dco_coarse = code_moved
                elif q.state == MEDIUM and (stage_done or (stage_pinned and coarse_at_end)):
                    d.state = FINE
                    d.first = 1
                    d.pushes = 0
                    d.reversals_at_one = 0
                    d.updates = 0
                    d.visited = 0
                    d.step = 16
                elif search_fail:
                    d.state = PARK
                    d.cal_fail = 1
                    d.pfd_clear_request = 1
                    d.div_clear_request = 0
                    d.dco_run_request = 1
                elif coarse_restep:
                    d.state = MEDIUM
                    d.dco_coarse = unsigned(q.dco_coarse + (1 if up else -1), 4)
                    d.dco_medium = 16
                    d.dco_fine = 32
                    d.first = 1
                    d.pushes = 0
                    d.reversals_at_one = 0
                    d.updates = 0
                    d.step = 8
                    d.coarse_stepped = 1
                    d.coarse_step_up = up
                    d.medium_stepped = 0
                    d.coarse_resteps = min(q.coarse_resteps + 1, 15)
                elif q.state == MEDIUM:
                    d.dco_medium = code_moved
                elif medium_restep:
                    d.dco_medium = unsigned(q.dco_medium + (1 if up else -1), 5)
                    d.dco_fine = 32
                    d.first = 1
                    d.pushes = 0
                    d.reversals_at_one = 0
                    d.updates = 0
                    d.visited = 0
                    d.step = 16
                    d.medium_stepped = 1
                    d.medium_step_up = up
                    d.medium_resteps = min(q.medium_resteps + 1, 63)
                elif stage_done:
                    d.state = TRACK
                    d.pfd_replica = 0
                    d.dco_fine = visited_sum >> 1
                    d.integral = visited_sum << 7
                else:
                    d.dco_fine = code_moved
            else:
                d.tick = unsigned(q.tick + 1, 4)
                if q.tick == 0:
                    d.dco_run_request = 1
                    d.div_clear_request = 0
                if q.tick == 1:
                    d.pfd_clear_request = 0
                if q.tick == last_tick - 1:
                    d.dco_run_request = 0
        elif q.state == TRACK:
            if q.tick != TRACK_VALID:
                d.tick = unsigned(q.tick + 1, 4)
                d.sigma_delta = 0
                d.gear_count = 0
                d.anchor = q.integral
                d.anchor_age = 0
                d.transitions = 0
                d.have_previous = 0
                d.run_length = 0
                d.decisions = WINDOW_START
                d.decisions_up = 64
                d.lock_wait = 0
                d.held = 0
                d.slewing = 1
                d.entry_slew = 1
                d.rolling = 0
                if q.tick == 0:
                    d.dco_run_request = 1
                    d.div_clear_request = 0
                if q.tick == 1:
                    d.pfd_clear_request = 0
            elif q.hold:
                d.held = 1
            else:
                d.integral = track_next.integral
                d.sigma_delta = track_next.sigma_delta
                d.dco_fine = track_next.fine
                if gear_active and not q.slewing:
                    d.gear_count = unsigned(q.gear_count + 1, 10)
                if slew_end:
                    d.slewing = 0

                # roll into the medium code
                roll_neighbour = unsigned(q.roll_medium + (1 if q.roll_up else -1), 5)
                if q.rolling:
                    d.roll_count = unsigned(q.roll_count + 1, 8)
                    d.roll_accumulator = unsigned(roll_sum, 8)
                    if roll_end:
                        d.rolling = 0
                    d.dco_medium = roll_neighbour if roll_end or roll_carry else q.roll_medium
                elif track_next.roll_start_up or track_next.roll_start_down:
                    d.rolling = 1
                    d.roll_up = int(bool(track_next.roll_start_up))
                    d.roll_medium = q.dco_medium
                    d.roll_count = 1
                    d.roll_accumulator = 0

                # lock detector
                if in_band:
                    d.anchor = track_next.anchor
                    if q.anchor_age != 32:
                        d.anchor_age = q.anchor_age + 1
                else:
                    d.anchor = track_next.integral
                    d.anchor_age = 0
                d.transitions = unsigned((q.transitions << 1) | transition_new, 31)
                d.have_previous = 1
                d.previous_track_up = up
                d.run_length = run_length_next
                d.decisions = unsigned((q.decisions << 1) | up, 128)
                d.decisions_up = decisions_up_next
                d.lock_wait = 0 if q.lock or hold_slew_end else unsigned(q.lock_wait + 1, 10)

                if q.held:
                    d.held = 0
                    d.slewing = 1
                    d.entry_slew = 0
                    d.lock = 0
                    d.gear_count = 0
                    d.anchor = track_next.integral
                    d.anchor_age = 0
                    d.transitions = 0
                    d.have_previous = 0
                    d.run_length = 0
                    d.decisions = WINDOW_START
                    d.decisions_up = 64
                    d.lock_wait = 0
                elif lock_lost or lock_timeout:
                    d.lock = 0
                    d.lol = 1
                    d.state = STOP
                    d.launch_track = 0
                    d.dco_run_request = 0
                    d.rolling = 0
                elif lock_found:
                    d.lock = 1
                    if not q.lock:
                        d.decisions = WINDOW_START
                        d.decisions_up = 64

        remap_request = control_accepted and (((wdata >> 8) & 15) != q.duty_setting or wdata & 31 != q.ratio)
        if q.duty_state != DUTY_IDLE or q.remap_pending or remap_request:
            self.duty(q, d, remap_request, count)

        # read port
        d.rdata = self.read(q, addr, gear_active)
        self.q = d
        return self.outputs()

    @staticmethod
    def duty(q, d, remap_request, count):
        """Duty calibration for one edge: the registers q before it into d."""
        if remap_request:
            d.remap_pending = 1
        state = q.duty_state

        if q.div_busy:
            d.div_tick = unsigned(q.div_tick + 1, 8)
            shifted = (q.div_remainder << 1) | (q.div_quotient >> DIVIDE_LAST)
            fits = int(shifted >= q.div_divisor)
            d.div_remainder = (shifted - q.div_divisor if fits else shifted) & DIVIDE_MASK
            d.div_quotient = ((q.div_quotient << 1) & DIVIDE_MASK) | fits
            if q.div_tick == DIVIDE_LAST:
                d.div_tick = 0
                d.div_busy = 0

        # a window's period is divided while the next window settles and counts
        if q.period_waiting and not q.div_busy:
            d.period_waiting = 0
            index = q.duty_step - 1 if STEP_COPY < q.duty_step <= STEP_TOP else STEP_FINE
            setattr(d, PERIOD_NAMES[index], q.div_quotient & PERIOD_MASK)

        if state == DUTY_IDLE:
            if remap_request and q.measured:
                d.duty_done = 0
                d.duty_fail = 0
            if q.remap_pending:
                d.remap_pending = int(bool(remap_request))
                if q.measured:
                    d.duty_done = 0
                    d.duty_fail = 0
                    Controller.start_division(d, *Controller.pulse_division(q))
                    d.duty_step = STEP_PULSE
                    d.duty_state = DUTY_DIVIDE
            return

        # the flag follows the code by a cycle, and waits while a remap is pending, unless the
        # periods were not measured
        if state == DUTY_FLAG:
            if not q.measured or not (q.remap_pending or remap_request):
                if q.flag_fail:
                    d.duty_fail = 1
                else:
                    d.duty_done = 1
            d.duty_state = DUTY_IDLE
            return

        if state == DUTY_COUNT:
            d.duty_tick = unsigned(q.duty_tick + 1, 8)
            if q.duty_tick == DUTY_WINDOW_LAST:
                d.duty_tick = 0
                d.count_en = 0
                d.duty_state = DUTY_READ
            return

        if state == DUTY_DIVIDE:
            if q.div_tick == DIVIDE_LAST:
                d.duty_state = DUTY_STORE
            return

        if state == DUTY_START:
            d.duty_state = DUTY_SETTLE
            d.duty_step = STEP_COPY
            d.duty_tick = 0
            d.duty_cal = 1
            d.measure_bad = 0
        elif state == DUTY_SETTLE:
            d.duty_tick = unsigned(q.duty_tick + 1, 8)
            if q.duty_tick == DUTY_SETTLE_LAST:
                d.duty_tick = 0
                d.count_before = count & COUNT_FULL
                d.count_en = 1
                d.duty_state = DUTY_COUNT
        elif state == DUTY_READ:
            d.duty_tick = unsigned(q.duty_tick + 1, 8)
            if q.duty_tick == DUTY_READ_LAST:
                d.duty_tick = 0
                measured = ((count & COUNT_FULL) - q.count_before) & COUNT_FULL
                if measured in (0, COUNT_FULL):
                    d.measure_bad = 1
                Controller.start_division(d, PERIOD_DIVIDEND, (2 * measured - 1) & DIVIDE_MASK)
                if q.duty_step == STEP_TOP:
                    d.duty_state = DUTY_DIVIDE
                else:
                    d.period_waiting = 1
                    d.duty_step = q.duty_step + 1
                    d.duty_state = DUTY_SETTLE
        elif state == DUTY_STORE:
            step = q.duty_step
            quotient = q.div_quotient
            if step == STEP_TOP:
                d.period_top = quotient & PERIOD_MASK
                d.duty_cal = 0
                d.measured = 0 if q.measure_bad else 1
                if q.measure_bad:
                    d.flag_fail = 1
                    d.duty_state = DUTY_FLAG
                else:
                    d.remap_pending = int(bool(remap_request))
                    Controller.start_division(d, *Controller.pulse_division(q))
                    d.duty_step = STEP_PULSE
                    d.duty_state = DUTY_DIVIDE
            elif step == STEP_PULSE:
                pulse = quotient & 0xFFFF
                d.pulse = pulse
                target = Controller.target(q, pulse)
                if not all(0 < step < 1 << SPAN_BITS for step in Controller.line_steps(q)):
                    d.measured = 0
                    d.flag_fail = 1
                    d.duty_state = DUTY_FLAG
                elif target < 0:
                    d.flag_fail = 1
                    d.duty_state = DUTY_FLAG
                else:
                    d.coarse_high = sum(step <= target for step in Controller.upper_delays(q))
                    d.duty_step = STEP_COARSE
            elif step == STEP_COARSE:
                coarse, dividend, divisor = Controller.fine_division(q)
                d.coarse_result = coarse
                Controller.start_division(d, dividend, divisor)
                d.duty_step = STEP_FINE_CODE
                d.duty_state = DUTY_DIVIDE
            else:
                fine_over = quotient > DUTY_FINE_TOP
                d.duty_coarse_code = q.coarse_result
                d.duty_fine_code = DUTY_FINE_TOP if fine_over else quotient & 31
                d.flag_fail = int(fine_over)
                d.duty_state = DUTY_FLAG

    @staticmethod
    def target(q, pulse):
        """The delay the line must add past code (0, 0), in period units."""
        return pulse + q.period_copy - q.period_low

    @staticmethod
    def line_steps(q):
        """Each step of the short chain and of the long chain, and the fine spans at coarse 0 and
        15: all must lie within 1 to 2^22 - 1 units."""
        short = Controller.lower_delays(q)
        long = Controller.upper_delays(q)
        return (short[0], short[1] - short[0], short[2] - short[1], long[0], long[1] - long[0], long[2] - long[1],
                q.period_fine - q.period_low, q.period_top - q.period_high)

    @staticmethod
    def upper_delays(q):
        """Delays of the long chain at h = 1, 2 and 3."""
        return (q.period_four - q.period_low, q.period_eight - q.period_low, q.period_high - q.period_three)

    @staticmethod
    def lower_delays(q):
        """Delays of the short chain at l = 1, 2 and 3."""
        return tuple(period - q.period_low for period in (q.period_one, q.period_two, q.period_three))

    @staticmethod
    def fine_division(q):
        """Coarse code, and dividend and divisor of round(465 R / (2 S)): R is twice the rest of
        the target past the coarse code, capped at S / 4, and S fifteen times the fine span
        interpolated at the coarse code."""
        rest = Controller.target(q, q.pulse) - ((0,) + Controller.upper_delays(q))[q.coarse_high]
        low = sum(step <= rest for step in Controller.lower_delays(q))
        rest -= ((0,) + Controller.lower_delays(q))[low]
        coarse = 4 * q.coarse_high + low
        scale = (DUTY_COARSE_TOP - coarse) * (q.period_fine - q.period_low) + coarse * (q.period_top - q.period_high)
        kept = min(2 * rest, scale >> 2)
        return coarse, DUTY_FINE_TOP * DUTY_COARSE_TOP * kept + scale, scale << 1

    @staticmethod
    def pulse_division(q):
        """Dividend and divisor of round(2^K d / (10 N)), the pulse in period units."""
        return ((q.duty_setting << (DUTY_K + 1)) + q.ratio * 10) & DIVIDE_MASK, q.ratio * 20

    @staticmethod
    def start_division(d, dividend, divisor):
        d.div_remainder = 0
        d.div_quotient = dividend
        d.div_divisor = divisor
        d.div_busy = 1

    @staticmethod
    def read(q, addr, gear_active):
        if addr == ADDR_CONTROL:
            return (q.preset_enable << 13) | (q.hold << 12) | (q.duty_setting << 8) | q.ratio
        if addr == ADDR_STATUS:
            return ((q.state << 8) | (q.rolling << 7) | (int(gear_active and q.state == TRACK) << 6)
                    | (q.reg_error << 5) | (q.duty_fail << 4) | (q.duty_done << 3) | (q.cal_fail << 2)
                    | (q.lol << 1) | q.lock)
        if addr == ADDR_DCO_CODE:
            return (q.dco_coarse << 11) | (q.dco_medium << 6) | q.dco_fine
        if addr == ADDR_DUTY_CODE:
            return (q.duty_coarse_code << 5) | q.duty_fine_code
        if addr == ADDR_SEARCH:
            return (q.coarse_resteps << 8) | q.medium_resteps
        registers = {ADDR_KP: q.kp, ADDR_KI: q.ki, ADDR_GEAR_KP: q.gear_kp,
                     ADDR_GEAR_KI: q.gear_ki, ADDR_GEAR_LENGTH: q.gear_length,
                     ADDR_MEDIUM_RATIO: q.medium_ratio, ADDR_PRESET: q.preset_code}
        return registers.get(addr, 0)

    def outputs(self):
        q = self.q
        if q.duty_cal:
            duty_coarse = WINDOW_COARSE[q.duty_step]
            duty_fine = WINDOW_FINE[q.duty_step]
        else:
            duty_coarse, duty_fine = q.duty_coarse_code, q.duty_fine_code
        return {
            "rdata": q.rdata,
            "dco_coarse": q.dco_coarse,
            "dco_medium": q.dco_medium,
            "dco_fine": q.dco_fine,
            "dco_run": q.dco_run_request,
            "pfd_clear": q.pfd_clear_request,
            "pfd_replica": q.pfd_replica,
            "div_clear": q.div_clear_request,
            "div_ratio": q.ratio,
            "duty_coarse": duty_coarse,
            "duty_fine": duty_fine,
            "duty_cal": q.duty_cal,
            "duty_copy": int(q.duty_cal and q.duty_step == STEP_COPY),
            "count_en": q.count_en,
            "lock": q.lock,
            "lol": q.lol,
            "cal_fail": q.cal_fail,
            "duty_done": q.duty_done,
            "duty_fail": q.duty_fail,
            "reg_error": q.reg_error,
            "state": STATE_NAMES[q.state],
            "integral": q.integral,
        }
