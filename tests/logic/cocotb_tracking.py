import cocotb

from cocotb_loop import (ADDR_CONTROL, ADDR_GEAR_KI, ADDR_GEAR_KP, ADDR_KI, ADDR_KP, ADDR_STATUS,
                         LOCK_LIMIT_CYCLES, STATUS_LOL, STATUS_REG_ERROR,
                         Loop, Record, control_word, held_from, locked, locked_or_failed, longest_stop,
                         phase_errors, preset_start, restart_search)
from cocotb_setup import CORNERS, Periods, corner_parameters, modified
from model.plant import Plant

RATIO = 16
HOLDS = (20, 60, 120, 300, 600, 900)
RELOCK_WATCH = LOCK_LIMIT_CYCLES + 64
BAND_PS = 15.0

LOCK_TIMEOUT_CYCLES = 800

DRIFT_CORNER = "ff_cold"
DRIFT_RATIO = 14
DRIFT_SHIFT_PS = 0.25
DRIFT_HOLDS = (700, 950, 1200)
DRIFT_WATCH = 1200

# a step of 0.3 % drifts the phase about 12 ps a cycle, so the decisions stay equal until the
# 128-decision rule trips; at 2 % the phase slips a reference period every 50 cycles
JUMPS = (0.003, 0.02, -0.02)
EQUAL_RUN_STEP = 0.005
LOL_RUN_CYCLES = 136
LOL_WATCH_CYCLES = 4096
SLIP_PHASE_PS = 1000.0

# a ramp of the period that reaches a roll in about two thousand cycles
ROLL_RAMP_PS = 0.001
ROLL_RAMP_CYCLES = 12000

# the ring stops for the clear of each search update and never longer
SEARCH_STOP_CYCLES = 4


async def lock_from_reset(loop, record, label, parameters, ratio=RATIO, seed=1):
    loop.plant = Plant(parameters, ratio, seed=seed)
    written = await restart_search(loop, ratio)
    await loop.run(LOCK_LIMIT_CYCLES - (written - loop.released), until=locked_or_failed)
    return record.check(f"{label}: lock within 3 us of reset", loop.rtl["lock"] == 1,
                        f"after {loop.cycle - loop.released} cycles")


def relock_check(loop, record, label, start, watch_end, band_ps=BAND_PS):
    """Lock with the phase in band from some cycle within 3 us of start to the end of the watch."""
    held = held_from(loop, start, watch_end + 1, band_ps)
    relock = None if held is None else held - start
    record.check(f"{label}: lock and phase within {band_ps:g} ps within 3 us, held to the end",
                 relock is not None and relock <= LOCK_LIMIT_CYCLES,
                 f"from cycle {relock}" if relock is not None else "never")
    return relock


@cocotb.test()
async def holds_while_locked(dut):
    """RV20: hold for 20 to 900 cycles in lock, then relock within 3 us with the ring running."""
    record = Record("holds_while_locked")
    loop = Loop(dut, record)
    await loop.start()
    for corner in CORNERS:
        parameters = corner_parameters(corner)
        if not await lock_from_reset(loop, record, corner, parameters):
            continue
        await loop.run(64)
        for cycles in HOLDS:
            label = f"{corner} hold {cycles}"
            start = loop.cycle
            await loop.write(ADDR_CONTROL, control_word(RATIO, hold=1))
            codes = (loop.rtl["dco_coarse"], loop.rtl["dco_medium"], loop.rtl["dco_fine"])
            await loop.run(cycles)
            frozen = all((s.rtl["dco_coarse"], s.rtl["dco_medium"], s.rtl["dco_fine"]) == codes
                         for s in loop.history[start + 2:])
            record.check(f"{label}: codes frozen under hold", frozen)
            before_release = phase_errors(loop, loop.cycle - 8)
            await loop.write(ADDR_CONTROL, control_word(RATIO))
            released = loop.cycle
            await loop.run(RELOCK_WATCH)
            relock = relock_check(loop, record, label, released, loop.cycle)
            record.check(f"{label}: ring never stopped", longest_stop(loop, start) == 0)
            record.check(f"{label}: no loss of lock or restart",
                         not any(s.rtl["lol"] or s.model["state"] != "TRACK" for s in loop.history[start:]))
            record.figure(f"{corner}_hold_{cycles}_relock_cycles", -1 if relock is None else relock)
            if before_release:
                record.figure(f"{corner}_hold_{cycles}_phase_at_release_ps", before_release[-1])

    # the ring drifts while held, so the phase at release is a large part of a period
    parameters = corner_parameters(DRIFT_CORNER)
    for cycles in DRIFT_HOLDS:
        label = f"{DRIFT_CORNER} N={DRIFT_RATIO} hold {cycles} with {DRIFT_SHIFT_PS:g} ps drift"
        if not await lock_from_reset(loop, record, label, parameters, ratio=DRIFT_RATIO):
            continue
        await loop.run(300)
        start = loop.cycle
        await loop.write(ADDR_CONTROL, control_word(DRIFT_RATIO, hold=1))
        loop.plant.period_shift_ps += DRIFT_SHIFT_PS
        await loop.run(cycles)
        await loop.write(ADDR_CONTROL, control_word(DRIFT_RATIO))
        released = loop.cycle
        await loop.run(DRIFT_WATCH)
        relock = relock_check(loop, record, label, released, loop.cycle)
        record.check(f"{label}: ring never stopped", longest_stop(loop, start) == 0)
        record.check(f"{label}: no loss of lock or restart",
                     not any(s.rtl["lol"] or s.model["state"] != "TRACK" for s in loop.history[start:]))
        record.figure(f"{DRIFT_CORNER}_drift_hold_{cycles}_relock_cycles", -1 if relock is None else relock)
    loop.report_comparison()
    record.done()


@cocotb.test()
async def hold_with_ratio_write(dut):
    """RV8: a restart under hold is refused with reg_error and the ring keeps running."""
    record = Record("hold_with_ratio_write")
    loop = Loop(dut, record)
    await loop.start()
    parameters = corner_parameters("tt")
    if await lock_from_reset(loop, record, "tt", parameters):
        start = loop.cycle
        await loop.write(ADDR_CONTROL, control_word(RATIO, hold=1))
        await loop.run(20)
        for label, word in (("ratio 15", control_word(15, hold=1)),
                            ("restart", control_word(RATIO, hold=1, restart=1))):
            await loop.write(ADDR_CONTROL, word)
            await loop.step()
            record.check(f"{label} under hold: refused with reg_error, ratio kept",
                         loop.rtl["reg_error"] == 1 and loop.rtl["div_ratio"] == RATIO,
                         f"reg_error {loop.rtl['reg_error']} div_ratio {loop.rtl['div_ratio']}")
            await loop.write(ADDR_STATUS, STATUS_REG_ERROR)
            await loop.run(100)
        record.check("ring never stopped under hold", longest_stop(loop, start) == 0)
        record.check("tracking kept under hold",
                     all(s.model["state"] == "TRACK" and not s.rtl["lol"] for s in loop.history[start:]))
        await loop.write(ADDR_CONTROL, control_word(RATIO))
        released = loop.cycle
        await loop.run(RELOCK_WATCH)
        relock_check(loop, record, "after hold", released, loop.cycle)

        # hold and restart in one word, with the stored hold clear
        start = loop.cycle
        await loop.write(ADDR_CONTROL, control_word(RATIO, hold=1, restart=1))
        await loop.step()
        error = loop.rtl["reg_error"]
        control = await loop.read(ADDR_CONTROL)
        record.check("restart with hold in the same word: refused with reg_error, hold kept clear",
                     error == 1 and not control >> 12 & 1, f"reg_error {error} control {control:#06x}")
        await loop.write(ADDR_STATUS, STATUS_REG_ERROR)
        await loop.run(100)
        record.check("restart with hold in the same word: ring kept running and locked",
                     longest_stop(loop, start) == 0
                     and all(s.model["state"] == "TRACK" and s.rtl["lock"] for s in loop.history[start:]))
    loop.report_comparison()
    record.done()


@cocotb.test()
async def restart_in_roll(dut):
    """A restart in the middle of a roll leaves no rolling flag in the status of the search."""
    record = Record("restart_in_roll")
    loop = Loop(dut, record)
    await loop.start()
    parameters = corner_parameters("tt")
    if await lock_from_reset(loop, record, "tt", parameters):
        await loop.run(100)
        for _ in range(ROLL_RAMP_CYCLES):
            loop.plant.period_shift_ps += ROLL_RAMP_PS
            await loop.step()
            if loop.controller.q.rolling:
                break
        record.check("roll under way in lock", loop.controller.q.rolling == 1 and loop.rtl["lock"] == 1)
        await loop.run(20)
        await loop.write(ADDR_CONTROL, control_word(RATIO, restart=1))
        reads = [await loop.read(ADDR_STATUS) for _ in range(150)]
        searching = [value for value in reads if value >> 8 & 7 != 4]
        rolling = [value for value in searching if value >> 7 & 1]
        record.check("status reads in the search without the rolling bit",
                     len(searching) > 0 and not rolling,
                     f"{len(rolling)} of {len(searching)} reads show rolling")
    loop.report_comparison()
    record.done()


@cocotb.test()
async def hold_in_search(dut):
    """Hold set in the middle of a search never leaves the ring stopped."""
    record = Record("hold_in_search")
    loop = Loop(dut, record)
    await loop.start()
    parameters = corner_parameters("tt")
    loop.plant = Plant(parameters, RATIO, seed=4)
    for delay in (30, 120, 260):
        label = f"hold {delay} cycles into the search"
        start = await restart_search(loop, RATIO)
        await loop.run(delay)
        await loop.write(ADDR_CONTROL, control_word(RATIO, hold=1))
        held = loop.cycle
        await loop.run(300)
        record.check(f"{label}: ring stopped no longer than an update's clear",
                     longest_stop(loop, held) <= SEARCH_STOP_CYCLES,
                     f"{longest_stop(loop, held)} cycles")
        await loop.write(ADDR_CONTROL, control_word(RATIO))
        released = loop.cycle
        await loop.run(RELOCK_WATCH)
        relock_check(loop, record, label, released, loop.cycle)
        record.check(f"{label}: no reg_error", not any(s.rtl["reg_error"] for s in loop.history[start:]))
    loop.report_comparison()
    record.done()


@cocotb.test()
async def never_locks(dut):
    """RV14: tracking gains that never settle; the lock time-out sets lol and restarts."""
    record = Record("never_locks")
    loop = Loop(dut, record)
    await loop.start()
    loop.plant = Plant(corner_parameters("tt"), RATIO, seed=5)
    await loop.reset(2)
    await loop.run(2)

    # integral steps of 4 fine steps a cycle never stay inside the 2-step lock band
    for address in (ADDR_KP, ADDR_GEAR_KP):
        await loop.write(address, 0x0400)
    for address in (ADDR_KI, ADDR_GEAR_KI):
        await loop.write(address, 0x0400)
    await loop.write(ADDR_CONTROL, control_word(RATIO, restart=1))
    start = loop.cycle
    await loop.run(2 * LOCK_LIMIT_CYCLES, until=lambda l: l.rtl["lol"] == 1)
    flagged = loop.cycle
    track = next((s.cycle for s in loop.history[start:] if s.model["state"] == "TRACK"), None)
    record.check("tracking reached", track is not None)
    record.check("lol set without lock", loop.rtl["lol"] == 1
                 and not any(s.rtl["lock"] for s in loop.history[start:]),
                 f"lol {loop.rtl['lol']} after {flagged - start} cycles")
    if track is not None:
        record.figure("lol_after_tracking_cycles", flagged - track)
        record.check("lol within 3.2 us of tracking", flagged - track <= LOCK_TIMEOUT_CYCLES,
                     f"{flagged - track} cycles")
    await loop.run(16)
    record.check("search restarted after lol",
                 any(s.model["state"] == "COARSE" and s.rtl["pfd_replica"] for s in loop.history[flagged:]))
    loop.report_comparison()
    record.done()


@cocotb.test()
async def ratio_writes_locked(dut):
    """DR12: a new ratio while locked starts a full search and locks within 3 us."""
    record = Record("ratio_writes_locked")
    loop = Loop(dut, record)
    await loop.start()
    for corner in CORNERS:
        parameters = corner_parameters(corner)
        periods = Periods(parameters)
        if not await lock_from_reset(loop, record, f"{corner} N=14", parameters, ratio=14):
            continue
        await loop.run(32)
        for ratio in (18, 14, 15):
            label = f"{corner} write N={ratio}"
            await loop.write(ADDR_CONTROL, control_word(ratio))
            written = loop.cycle
            await loop.run(LOCK_LIMIT_CYCLES, until=locked_or_failed)
            record.check(f"{label}: lock within 3 us of the write", loop.rtl["lock"] == 1,
                         f"after {loop.cycle - written} cycles")
            if loop.rtl["lock"]:
                record.figure(f"{corner}_to_{ratio}_lock_cycles", loop.cycle - written)
                locked_at = loop.cycle
                await loop.run(64)
                codes = [(s.rtl["dco_coarse"], s.rtl["dco_medium"], s.rtl["dco_fine"])
                         for s in loop.history[locked_at + 1:]]
                error = periods.mean_error_fine_steps(ratio, codes)
                record.check(f"{label}: mean period in lock within 2 fine steps of 250 MHz / N", abs(error) <= 2,
                             f"{error:+.2f} fine steps")
            await loop.run(32)
    loop.report_comparison()
    record.done()


@cocotb.test()
async def reset_in_search(dut):
    """A reset in each search stage stops the ring at once, and the next search locks."""
    record = Record("reset_in_search")
    loop = Loop(dut, record)
    await loop.start()
    loop.plant = Plant(corner_parameters("tt"), RATIO, seed=6)
    for stage in ("COARSE", "MEDIUM", "FINE"):
        await restart_search(loop, RATIO)
        await loop.run(LOCK_LIMIT_CYCLES, until=lambda l, stage=stage: l.model["state"] == stage)
        await loop.run(5)
        await loop.step(rst_n=0)
        outputs = loop.rtl
        record.check(f"reset in {stage}: ring stopped, clears held, status low",
                     (outputs["dco_run"], outputs["div_clear"], outputs["pfd_clear"], outputs["lock"],
                      outputs["cal_fail"]) == (0, 1, 1, 0, 0), outputs)
        await loop.step(rst_n=0)
        await loop.step()
        released = loop.cycle
        await loop.run(LOCK_LIMIT_CYCLES, until=locked)
        record.check(f"reset in {stage}: lock within 3 us of the release", loop.rtl["lock"] == 1,
                     f"after {loop.cycle - released} cycles")
    loop.report_comparison()
    record.done()


@cocotb.test()
async def lock_loss_and_relock(dut):
    """Frequency steps while locked: lol, then a new search that locks within 3 us of it."""
    record = Record("lock_loss_and_relock")
    loop = Loop(dut, record)
    await loop.start()
    for corner in CORNERS:
        parameters = corner_parameters(corner)
        for jump in JUMPS:
            label = f"{corner} step {jump * 100:+g} %"
            if not await lock_from_reset(loop, record, label, parameters):
                continue
            await loop.run(64)
            first = loop.plant.k
            loop.plant.drift = lambda k, first=first, jump=jump: jump if k >= first else 0.0
            start = loop.cycle
            await loop.run(LOL_WATCH_CYCLES, until=lambda l: l.rtl["lol"] == 1)
            lost = loop.cycle
            record.check(f"{label}: lol and lock cleared", loop.rtl["lol"] == 1 and loop.rtl["lock"] == 0,
                         f"lol {loop.rtl['lol']} after {lost - start} cycles")
            direction = "slower" if jump > 0 else "faster"
            record.figure(f"{corner}_{direction}_{round(abs(jump) * 1000)}_permille_lol_cycles", lost - start)
            if abs(jump) <= EQUAL_RUN_STEP:
                record.check(f"{label}: lol on 128 equal decisions", lost - start <= LOL_RUN_CYCLES,
                             f"after {lost - start} cycles")
            else:
                record.check(f"{label}: lol through cycle slips within {LOL_RUN_CYCLES} cycles",
                             lost - start <= LOL_RUN_CYCLES, f"after {lost - start} cycles")
                slipped = [s.cycle - start for s in loop.history[start:lost + 1]
                           if s.rtl["lock"] and s.phase_error_ps is not None
                           and s.phase_error_ps == s.phase_error_ps
                           and abs(s.phase_error_ps) > SLIP_PHASE_PS]
                record.check(f"{label}: no cycle with lock and phase beyond {SLIP_PHASE_PS:g} ps",
                             not slipped, f"{len(slipped)} cycles, first {slipped[:1]}")
            await loop.run(LOCK_LIMIT_CYCLES, until=locked)
            record.check(f"{label}: lock again within 3 us of lol", loop.rtl["lock"] == 1,
                         f"after {loop.cycle - lost} cycles")
            record.check(f"{label}: lol kept until cleared", loop.rtl["lol"] == 1)
            await loop.write(ADDR_STATUS, STATUS_LOL)
            await loop.step()
            record.check(f"{label}: lol cleared by the status write", loop.rtl["lol"] == 0)
            loop.plant.drift = None
    loop.report_comparison()
    record.done()


async def preset_tracking(loop, record, label, parameters, extra_latency=0, watch=384):
    """Restart into tracking at the model's lock code; lock, phase and overshoot of the gear."""
    loop.plant = Plant(parameters, RATIO, seed=9)
    loop.extra_latency = extra_latency
    loop.latency_queue = []
    await loop.reset(2)
    await loop.run(2)
    code = Periods(parameters).lock_code(RATIO)
    start = await preset_start(loop, RATIO, code)
    await loop.run(watch)
    relock = relock_check(loop, record, label, start, loop.cycle)
    errors = phase_errors(loop, start)
    crossing = next((i for i in range(1, len(errors)) if errors[i] * errors[0] <= 0), None)
    overshoot = max((abs(e) for e in errors[crossing:] if e * errors[0] < 0), default=0.0) if crossing else 0.0
    record.figure(f"{label}_first_phase_ps", errors[0] if errors else float("nan"))
    record.figure(f"{label}_overshoot_ps", overshoot)
    record.figure(f"{label}_lock_cycles", -1 if relock is None else relock)
    loop.extra_latency = 0
    return errors


def reversal_windows(loop, first, window=32):
    leads = [s.lead for s in loop.history[first:] if s.lead is not None]
    counts = []
    for start in range(0, len(leads) - window, window):
        part = leads[start:start + window]
        counts.append(sum(1 for a, b in zip(part, part[1:]) if a != b))
    return counts


@cocotb.test()
async def started_in_lock(dut):
    """DR7: started at the lock code with one and two cycles of latency, lock is declared."""
    record = Record("started_in_lock")
    loop = Loop(dut, record)
    await loop.start()
    for corner in ("tt", "ss_hot"):
        parameters = corner_parameters(corner)
        for latency in (1, 2):
            label = f"{corner}_latency_{latency}"
            before = loop.cycle
            await preset_tracking(loop, record, label, parameters, extra_latency=latency - 1)
            counts = reversal_windows(loop, before + 160)
            record.figure(f"{label}_reversals_per_32_min", min(counts) if counts else -1)
    loop.report_comparison()
    record.done()


@cocotb.test()
async def release_offset_150(dut):
    """DR9: a release offset of 150 ps, 20 ps left after the replica in acquisition."""
    record = Record("release_offset_150")
    loop = Loop(dut, record)
    await loop.start()
    for corner in ("tt", "ss_hot"):
        parameters = modified(corner_parameters(corner), release_offset_ps=150.0, replica_offset_ps=130.0)
        if not await lock_from_reset(loop, record, corner, parameters):
            continue
        locked_at = loop.cycle
        await loop.run(256)
        record.check(f"{corner}: no loss of lock in 256 cycles",
                     not any(s.rtl["lol"] or not s.rtl["lock"] for s in loop.history[locked_at:]))
        errors = phase_errors(loop, locked_at)
        worst = max((abs(e) for e in errors), default=float("nan"))
        record.check(f"{corner}: phase within {BAND_PS:g} ps after lock", worst <= BAND_PS, f"{worst:.1f} ps")
        record.figure(f"{corner}_phase_after_lock_max_ps", worst)
    loop.report_comparison()
    record.done()


@cocotb.test()
async def gear_at_each_corner(dut):
    """RV15: the gear pulls in the release offset with each corner's measured steps."""
    record = Record("gear_at_each_corner")
    loop = Loop(dut, record)
    await loop.start()
    for corner in CORNERS:
        await preset_tracking(loop, record, corner, corner_parameters(corner))
    loop.report_comparison()
    record.done()
