import dataclasses
import json

import cocotb

from cocotb_loop import (ADDR_CONTROL, ADDR_DUTY_CODE, ADDR_STATUS, CYCLES_PER_US, LOCK_LIMIT_CYCLES,
                         STATUS_DUTY_DONE, STATUS_DUTY_FAIL, STATUS_REG_ERROR, Loop, Record, control_word,
                         locked, longest_stop, new_ring, ring_parameters)
from cocotb_setup import CASES, CORNERS, REFERENCE_PS, corner_parameters
from model.controller import (DUTY_COARSE_DEFAULT, DUTY_COARSE_TOP, DUTY_FINE_DEFAULT, DUTY_FINE_TOP, DUTY_IDLE,
                              STEP_COARSE, STEP_FINE_CODE, STEP_PULSE)
from model.duty_ring import COUNT_MASK, WINDOW_CYCLES, DutyRing, logic_code, window_codes, window_counts
from model.plant import Plant

RATIO = 16
RATIOS = (14, 15, 16, 17, 18)
SETTINGS = (3, 4, 5, 6, 7)
CALIBRATION_LIMIT_CYCLES = 10 * CYCLES_PER_US

# two divisions of 34 cycles, the coarse choice and the flag, with margin for the write
REMAP_LIMIT_CYCLES = 96

# fit of the line and fine step in the duty error budget
PULSE_TOLERANCE_PS = 1.75

WINDOW_CODES = tuple((int(copy), coarse, fine) for copy, coarse, fine in window_codes())


def calibrated(loop):
    return loop.rtl["duty_done"] == 1 or loop.rtl["duty_fail"] == 1


def wanted_ps(setting, ratio):
    return setting * REFERENCE_PS / (10 * ratio)


def code_of(sample):
    return sample.rtl["duty_coarse"], sample.rtl["duty_fine"]


def flag_check(loop, record, label, since):
    """The first rise of duty_done or duty_fail after a cycle: the code it reports must already
    have been driven, out of calibration, in the cycle before."""
    samples = loop.history[since:]
    for before, after in zip(samples, samples[1:]):
        if any(after.rtl[name] and not before.rtl[name] for name in ("duty_done", "duty_fail")):
            record.check(f"{label}: code steady a cycle before the flag rises",
                         code_of(before) == code_of(after) and not before.rtl["duty_cal"],
                         f"cycle {after.cycle}: code {code_of(before)} then {code_of(after)}, "
                         f"duty_cal {before.rtl['duty_cal']}")
            return after.cycle
    record.check(f"{label}: code steady a cycle before the flag rises", False, "no flag rose")
    return None


async def calibrate_from_reset(loop, record, label, ratio=RATIO, seed=1, corner="tt", setting=5):
    """Reset, a control write two cycles after the release as a search restart makes it, and the
    calibration's windows and end. Returns the cycles from the release to duty_done or duty_fail."""
    loop.plant = Plant(corner_parameters(corner), ratio, seed=seed)
    windows = len(loop.ring.windows)
    await loop.reset(2)
    released = loop.released
    await loop.run(2)
    if ratio != RATIO or setting != 5:
        await loop.write(ADDR_CONTROL, control_word(ratio, duty=setting))
    await loop.run(CALIBRATION_LIMIT_CYCLES - (loop.cycle - released), until=calibrated)
    cycles = loop.cycle - released
    record.check(f"{label}: calibration ends within 10 us of reset", calibrated(loop), f"{cycles} cycles")

    counted = loop.ring.windows[windows:]
    codes = tuple((w["copy"], w["coarse"], w["fine"]) for w in counted)
    record.check(f"{label}: {len(WINDOW_CODES)} windows of {WINDOW_CYCLES} cycles at the calibration codes",
                 codes == WINDOW_CODES and all(w["cycles"] == WINDOW_CYCLES for w in counted),
                 f"{[(w['copy'], w['coarse'], w['fine'], w['cycles']) for w in counted]}")
    stray = [s.cycle for s in loop.history[released:]
             if (s.rtl["count_en"] or s.rtl["duty_copy"]) and not s.rtl["duty_cal"]]
    record.check(f"{label}: count_en and duty_copy only with duty_cal", not stray, f"cycles {stray[:3]}")
    counts = [w["count"] for w in counted]
    flag_check(loop, record, label, released)
    return cycles, counts


async def code_check(loop, record, label, counts, setting, ratio, parameters,
                     kept=(DUTY_COARSE_DEFAULT, DUTY_FINE_DEFAULT)):
    """Code, readback and status against the calibration arithmetic; returns the failure reason.
    A failure without a code must leave `kept` in force."""
    expected, reason = logic_code(counts, setting, ratio)
    code = (loop.rtl["duty_coarse"], loop.rtl["duty_fine"])
    flags = (loop.rtl["duty_done"], loop.rtl["duty_fail"])
    if expected is None:
        record.check(f"{label}: duty_fail ({reason}), code {kept} kept",
                     flags == (0, 1) and code == kept, f"flags {flags}, code {code}")
    else:
        record.check(f"{label}: code from the arithmetic", code == expected, f"code {code}, expected {expected}")
        record.check(f"{label}: duty_{'fail' if reason else 'done'} ({reason or 'mapped'})",
                     flags == ((0, 1) if reason else (1, 0)), f"flags {flags}")
    readback = await loop.read(ADDR_DUTY_CODE)
    status = await loop.read(ADDR_STATUS)
    record.check(f"{label}: duty code readback and status bits",
                 readback == (code[0] << 5 | code[1])
                 and (bool(status & STATUS_DUTY_DONE), bool(status & STATUS_DUTY_FAIL)) == tuple(map(bool, flags)),
                 f"readback {readback:#06x}, status {status:#06x}")
    if reason is None and expected is not None and parameters is not None:
        error = parameters.pulse_ps(*code) - wanted_ps(setting, ratio)
        record.check(f"{label}: pulse within {PULSE_TOLERANCE_PS} ps of the setting", abs(error) <= PULSE_TOLERANCE_PS,
                     f"{error:+.3f} ps at code {code}")
        return reason, error
    return reason, None


async def remap(loop, record, label, word, counts, setting, ratio, parameters):
    """A control write that remaps the code; returns the cycles to the end of the remap."""
    windows = len(loop.ring.windows)
    kept = (loop.rtl["duty_coarse"], loop.rtl["duty_fine"])
    await loop.write(ADDR_CONTROL, word)
    written = loop.cycle
    cleared = loop.rtl["duty_done"] == 0 and loop.rtl["duty_fail"] == 0
    await loop.step()
    cleared = cleared and loop.rtl["duty_done"] == 0 and loop.rtl["duty_fail"] == 0
    await loop.run(REMAP_LIMIT_CYCLES, until=calibrated)
    cycles = loop.cycle - written
    record.check(f"{label}: remapped within {REMAP_LIMIT_CYCLES} cycles, flags cleared from the write on",
                 cleared and calibrated(loop), f"{cycles} cycles")
    flag_check(loop, record, label, written)
    record.check(f"{label}: no new measurement",
                 len(loop.ring.windows) == windows
                 and not any(s.rtl["duty_cal"] or s.rtl["count_en"] for s in loop.history[written:]))
    await code_check(loop, record, label, counts, setting, ratio, parameters, kept)
    return cycles


@cocotb.test()
async def duty_calibration(dut):
    """Calibration from reset at every corner and ratio, alongside the search, and every setting."""
    record = Record("duty_calibration")
    loop = Loop(dut, record)
    await loop.start()
    worst = 0
    for corner in CORNERS:
        parameters = ring_parameters(corner)
        loop.ring = new_ring(parameters)
        for ratio in RATIOS:
            label = f"{corner} N={ratio}"
            cycles, counts = await calibrate_from_reset(loop, record, label, ratio, seed=ratio, corner=corner)
            released = loop.released
            await code_check(loop, record, label, counts, 5, ratio, parameters)
            record.figure(f"{corner}_{ratio}_duty_done_cycles", cycles)
            worst = max(worst, cycles)
            await loop.run(LOCK_LIMIT_CYCLES - (loop.cycle - released), until=locked)
            record.check(f"{label}: lock within 3 us of reset with the calibration alongside",
                         any(s.rtl["lock"] for s in loop.history[released:released + LOCK_LIMIT_CYCLES + 1]))

        # every setting from the stored periods, at the last ratio
        errors = []
        for setting in SETTINGS:
            label = f"{corner} N={RATIOS[-1]} duty {setting}0 %"
            await remap(loop, record, label, control_word(RATIOS[-1], duty=setting), counts, setting,
                        RATIOS[-1], parameters)
            expected, reason = logic_code(counts, setting, RATIOS[-1])
            if reason is None:
                errors.append(abs(parameters.pulse_ps(*expected) - wanted_ps(setting, RATIOS[-1])))
        record.figure(f"{corner}_pulse_error_max_ps", max(errors) if errors else -1)
    record.figure("duty_done_cycles_max", worst)
    loop.report_comparison()
    record.done()


class FullCount(DutyRing):
    """A ring whose windows each move the counter by exactly the full count."""

    def counted(self):
        return COUNT_MASK if self.window_cycles >= WINDOW_CYCLES else 0


class ScriptedRing(DutyRing):
    """A ring whose windows move the counter by the given counts, in turn."""

    def __init__(self, counts, start=100):
        super().__init__(None, start=start)
        self.script = list(counts)

    def cycle(self, outputs):
        if outputs["count_en"] and outputs["duty_cal"] and self.period is None:
            self.period = 1.0
            self.code = (outputs["duty_copy"], outputs["duty_coarse"], outputs["duty_fine"])
        return super().cycle(outputs)

    def counted(self):
        return self.script[len(self.windows) % len(self.script)]


def every_code(parameters):
    """The ring's periods at every code as a table, so that a planted change acts on the measured rings."""
    table = {f"{coarse},{fine}": parameters.period_ps(False, coarse, fine)
             for coarse in range(DUTY_COARSE_TOP + 1) for fine in range(DUTY_FINE_TOP + 1)}
    table["copy"] = parameters.period_ps(True, 0, 0)
    return table


def planted(parameters, change):
    table = every_code(parameters)
    change(table)
    return dataclasses.replace(parameters, table=table)


def scaled_line(table, factor):
    for key in table:
        if key != "copy":
            table[key] = table["copy"] + factor * (table[key] - table["copy"])


def shifted_line(table, delay_ps, lowest=0):
    for key in table:
        if key != "copy" and int(key.split(",")[0]) >= lowest:
            table[key] += delay_ps


async def no_remap_check(loop, record, label, setting):
    """A new setting after a failed measurement or line keeps duty_fail and the code, with no window."""
    code = code_of(loop)
    windows = len(loop.ring.windows)
    await loop.write(ADDR_CONTROL, control_word(RATIO, duty=setting))
    written = loop.cycle
    await loop.run(REMAP_LIMIT_CYCLES)
    record.check(f"{label}: a new setting keeps duty_fail and the code, with no measurement",
                 all(s.rtl["duty_fail"] and not s.rtl["duty_done"] and not s.rtl["duty_cal"] and code_of(s) == code
                     for s in loop.history[written:]) and len(loop.ring.windows) == windows)


@cocotb.test()
async def duty_unreachable(dut):
    """Rings that cannot give the pulse, and failed measurements: duty_fail, never duty_done."""
    record = Record("duty_unreachable")
    loop = Loop(dut, record)
    await loop.start()
    tt = ring_parameters("tt")
    rings = {
        # the line's delays past the copy at 0.35 of the tt rings: the longest code short of 50 %
        # at N = 16 (125 ps)
        "line too short": (planted(tt, lambda table: scaled_line(table, 0.35)), 3),
        # every code 140 ps longer: the shortest code past 50 % at N = 16
        "intercept too long": (planted(tt, lambda table: shifted_line(table, 140.0)), 7),
        "line shorter at the high code": (planted(tt, lambda table: table.update({"15,0": table["0,0"] - 20.0})), 3),
        "fine span negative at the high code": (planted(tt, lambda table: table.update({"15,31": table["15,0"] - 5.0})),
                                                3),
        "ring dead": (planted(tt, lambda table: table.update({key: 1e9 for key in table})), 3),
        "full count": (tt, 3),
    }
    for label, (parameters, setting) in rings.items():
        loop.ring = FullCount(parameters) if label == "full count" else new_ring(parameters)
        released = loop.cycle
        cycles, counts = await calibrate_from_reset(loop, record, label)
        reason, _ = await code_check(loop, record, label, counts, 5, RATIO, parameters)
        record.check(f"{label}: duty_fail", loop.rtl["duty_fail"] == 1 and loop.rtl["duty_done"] == 0,
                     f"reason {reason}")
        record.figure(f"{label.replace(' ', '_')}_fail_cycles", cycles)

        # another setting: reached from the stored periods where they were measured, else no remap
        if reason in ("measurement", "line"):
            await no_remap_check(loop, record, label, setting)
        else:
            await remap(loop, record, f"{label}, duty {setting}0 %", control_word(RATIO, duty=setting), counts,
                        setting, RATIO, parameters)
            record.check(f"{label}, duty {setting}0 %: reached", loop.rtl["duty_done"] == 1)
        if reason == "short":
            silent = [s.cycle for s in loop.history[released:] if not s.rtl["duty_cal"] and code_of(s) == (0, 0)]
            record.check(f"{label}: code never (0, 0) out of calibration", not silent, f"cycles {silent[:3]}")
    loop.report_comparison()
    record.done()


@cocotb.test()
async def duty_long_step_gap(dut):
    """A long step longer than the short chain's three steps and the fine span: a target in the
    gap ends in duty_fail with fine 31, from reset and by a remap, and a target outside it maps."""
    record = Record("duty_long_step_gap")
    loop = Loop(dut, record)
    await loop.start()
    tt = ring_parameters("tt")
    # every code from 4 on later by 40 ps more than (3, 31) lies past (4, 0)
    delay_ps = tt.pulse_ps(3, DUTY_FINE_TOP) - tt.pulse_ps(4, 0) + 40.0
    parameters = planted(tt, lambda table: shifted_line(table, delay_ps, lowest=4))
    loop.ring = new_ring(parameters)
    expected = window_counts(parameters)
    pairs = [(setting, ratio) for ratio in RATIOS for setting in SETTINGS]
    gaps = [pair for pair in pairs if logic_code(expected, *pair)[1] == "gap"]
    mapped = [pair for pair in pairs if logic_code(expected, *pair)[1] is None]
    if not record.check("a setting in the gap and one outside it", gaps and mapped, f"gap {gaps}, mapped {mapped}"):
        record.done()
        return
    (setting, ratio), (other, other_ratio) = gaps[0], mapped[0]
    label = f"gap, duty {setting}0 % N={ratio}"
    _, counts = await calibrate_from_reset(loop, record, label, ratio, corner="tt", setting=setting)
    reason, _ = await code_check(loop, record, label, counts, setting, ratio, parameters)
    record.check(f"{label}: duty_fail with fine 31 below coarse 15",
                 reason == "gap" and loop.rtl["duty_fail"] == 1 and loop.rtl["duty_fine"] == DUTY_FINE_TOP
                 and loop.rtl["duty_coarse"] < DUTY_COARSE_TOP, f"reason {reason}, code {code_of(loop)}")
    await remap(loop, record, f"duty {other}0 % N={other_ratio}", control_word(other_ratio, duty=other), counts,
                other, other_ratio, parameters)
    record.check(f"duty {other}0 % N={other_ratio}: mapped", loop.rtl["duty_done"] == 1)
    await remap(loop, record, f"{label} again", control_word(ratio, duty=setting), counts, setting, ratio, parameters)
    record.check(f"{label} again: duty_fail", loop.rtl["duty_fail"] == 1 and loop.rtl["duty_done"] == 0)
    loop.report_comparison()
    record.done()


@cocotb.test()
async def duty_scripted_counts(dut):
    """Window counts scripted to give ties of the target with a delay, steps and spans at the bound
    of 2^22 units and at zero in each place, and rests capped at S / 4: the code and flags from
    reset and after two writes, the RTL against the port at every cycle."""
    record = Record("duty_scripted_counts")
    loop = Loop(dut, record)
    await loop.start()
    entries = json.loads((CASES / "duty_count_sets.json").read_text())["sets"]
    record.check("count sets read", len(entries) >= 30, f"{len(entries)} sets")
    reasons = set()
    for number, entry in enumerate(entries):
        label = f"set {number} ({entry['label']})"
        loop.ring = ScriptedRing(entry["counts"])
        setting, ratio = entry.get("setting", 5), entry.get("ratio", RATIO)
        _, counts = await calibrate_from_reset(loop, record, label, ratio, corner="tt", setting=setting)
        record.check(f"{label}: the scripted counts read", counts == entry["counts"], f"counts {counts}")
        reason, _ = await code_check(loop, record, label, counts, setting, ratio, None)
        reasons.add(reason)
        if reason in ("measurement", "line"):
            await no_remap_check(loop, record, label, 3)
            continue
        for other, other_ratio in ((3, 14), (7, 18)):
            await remap(loop, record, f"{label}, duty {other}0 % N={other_ratio}",
                        control_word(other_ratio, duty=other), counts, other, other_ratio, None)
            reasons.add(logic_code(counts, other, other_ratio)[1])
    record.check("every outcome driven", {None, "line", "short", "gap", "long"} <= reasons, f"{sorted(map(str, reasons))}")
    loop.report_comparison()
    record.done()


async def lock_and_calibrate(loop, record, label, corner, ratio=RATIO):
    cycles, counts = await calibrate_from_reset(loop, record, label, ratio, seed=3, corner=corner)
    released = loop.released
    await loop.run(LOCK_LIMIT_CYCLES, until=locked)
    ok = record.check(f"{label}: locked and calibrated", locked(loop) and loop.rtl["duty_done"] == 1,
                      f"after {loop.cycle - released} cycles")
    return ok, counts


@cocotb.test()
async def duty_ratio_change(dut):
    """DR12: a new ratio after calibration remaps the code from the stored periods, and the
    search locks again."""
    record = Record("duty_ratio_change")
    loop = Loop(dut, record)
    await loop.start()
    for corner in CORNERS:
        parameters = ring_parameters(corner)
        loop.ring = new_ring(parameters)
        ok, counts = await lock_and_calibrate(loop, record, corner, corner=corner)
        if not ok:
            continue
        for ratio, setting in ((14, 7), (18, 3), (15, 5)):
            label = f"{corner} write N={ratio} duty {setting}0 %"
            written = loop.cycle + 1
            cycles = await remap(loop, record, label, control_word(ratio, duty=setting), counts, setting, ratio,
                                 parameters)
            record.figure(f"{corner}_to_{ratio}_remap_cycles", cycles)
            record.check(f"{label}: the search restarted",
                         any(s.model["state"] == "COARSE" for s in loop.history[written:]))
            await loop.run(LOCK_LIMIT_CYCLES - (loop.cycle - written), until=locked)
            record.check(f"{label}: lock within 3 us of the write", locked(loop),
                         f"after {loop.cycle - written} cycles")
            await loop.run(16)
    loop.report_comparison()
    record.done()


@cocotb.test()
async def duty_write_locked(dut):
    """DR12: a new duty setting in lock remaps the code, and the loop runs on untouched."""
    record = Record("duty_write_locked")
    loop = Loop(dut, record)
    await loop.start()
    for corner in CORNERS:
        parameters = ring_parameters(corner)
        loop.ring = new_ring(parameters)
        ok, counts = await lock_and_calibrate(loop, record, corner, corner=corner)
        if not ok:
            continue
        await loop.run(64)
        start = loop.cycle
        for setting in (7, 3, 6):
            await remap(loop, record, f"{corner} duty {setting}0 %", control_word(RATIO, duty=setting), counts,
                        setting, RATIO, parameters)
            await loop.run(32)
        record.check(f"{corner}: ring never stopped, lock kept, no restart",
                     longest_stop(loop, start) == 0
                     and all(s.rtl["lock"] and not s.rtl["lol"] and s.model["state"] == "TRACK"
                             for s in loop.history[start:]))
    loop.report_comparison()
    record.done()


@cocotb.test()
async def duty_write_hold(dut):
    """A new duty setting under hold is taken and remapped, and the DCO never stops."""
    record = Record("duty_write_hold")
    loop = Loop(dut, record)
    await loop.start()
    for corner in CORNERS:
        parameters = ring_parameters(corner)
        loop.ring = new_ring(parameters)
        ok, counts = await lock_and_calibrate(loop, record, corner, corner=corner)
        if not ok:
            continue
        await loop.run(64)
        start = loop.cycle
        await loop.write(ADDR_CONTROL, control_word(RATIO, hold=1))
        codes = (loop.rtl["dco_coarse"], loop.rtl["dco_medium"], loop.rtl["dco_fine"])
        for setting in (3, 7):
            await remap(loop, record, f"{corner} hold, duty {setting}0 %", control_word(RATIO, duty=setting, hold=1),
                        counts, setting, RATIO, parameters)
        control = await loop.read(ADDR_CONTROL)
        record.check(f"{corner}: the setting taken under hold without reg_error",
                     control >> 8 & 15 == 7 and control >> 12 & 1 and not any(
                         s.rtl["reg_error"] for s in loop.history[start:]), f"control {control:#06x}")
        record.check(f"{corner}: ring never stopped and DCO codes frozen under hold",
                     longest_stop(loop, start) == 0
                     and all((s.rtl["dco_coarse"], s.rtl["dco_medium"], s.rtl["dco_fine"]) == codes
                             for s in loop.history[start + 2:]))
        await loop.write(ADDR_CONTROL, control_word(RATIO, duty=7))
        released = loop.cycle
        await loop.run(LOCK_LIMIT_CYCLES, until=locked)
        record.check(f"{corner}: lock again after hold", locked(loop), f"after {loop.cycle - released} cycles")
        await loop.write(ADDR_STATUS, STATUS_REG_ERROR)
    loop.report_comparison()
    record.done()


@cocotb.test()
async def duty_write_in_arithmetic(dut):
    """A new setting that lands while the divisions run is mapped right after them."""
    record = Record("duty_write_in_arithmetic")
    loop = Loop(dut, record)
    await loop.start()
    parameters = ring_parameters("tt")
    loop.ring = new_ring(parameters)
    # the coarse choice lasts one cycle, so the write lands on it at once
    for step, name, wait in ((STEP_PULSE, "pulse division", 10), (STEP_COARSE, "coarse choice", 0),
                             (STEP_FINE_CODE, "fine division", 10)):
        label = f"duty 70 % written in the {name}"
        loop.plant = Plant(corner_parameters("tt"), RATIO, seed=9)
        windows = len(loop.ring.windows)
        await loop.reset(2)
        released = loop.released
        await loop.run(CALIBRATION_LIMIT_CYCLES, until=lambda l, step=step: l.controller.q.duty_step == step)
        await loop.run(wait)
        await loop.write(ADDR_CONTROL, control_word(RATIO, duty=7))
        written = loop.cycle
        await loop.run(CALIBRATION_LIMIT_CYCLES, until=lambda l: calibrated(l) and not l.controller.q.remap_pending
                       and l.controller.q.duty_state == DUTY_IDLE)
        counts = [w["count"] for w in loop.ring.windows[windows:]]
        record.check(f"{label}: {len(WINDOW_CODES)} windows only", len(counts) == len(WINDOW_CODES),
                     f"{len(counts)} windows")

        # the code of 50 % is driven for a while, but no flag rises until that of 70 %
        risen = flag_check(loop, record, label, written)
        expected, _ = logic_code(counts, 7, RATIO) if len(counts) == len(WINDOW_CODES) else (None, None)
        record.check(f"{label}: the first flag after the write comes with the code of 70 %",
                     risen is not None and code_of(loop.history[risen]) == expected,
                     f"code {None if risen is None else code_of(loop.history[risen])}, expected {expected}")
        await code_check(loop, record, label, counts, 7, RATIO, parameters)
        record.figure(f"{name.split()[0]}_duty_done_cycles", loop.cycle - released)
    loop.report_comparison()
    record.done()


@cocotb.test()
async def duty_top_code(dut):
    """A target past 15 coarse steps on the logic's fit, 70 % at N = 14 on a line of short coarse
    steps, is finished at coarse 15 by the fine code, from reset and by a remap, and locks."""
    record = Record("duty_top_code")
    loop = Loop(dut, record)
    await loop.start()
    parameters = ring_parameters("top_code")
    loop.ring = new_ring(parameters)
    cycles, counts = await calibrate_from_reset(loop, record, "from reset", 14, seed=4, corner="ff_cold",
                                                setting=7)
    released = loop.released
    await code_check(loop, record, "from reset", counts, 7, 14, parameters)
    code = (loop.rtl["duty_coarse"], loop.rtl["duty_fine"])
    record.check("from reset: coarse 15 with a fine code short of 31, no duty_fail",
                 code[0] == DUTY_COARSE_TOP and code[1] < DUTY_FINE_TOP and loop.rtl["duty_fail"] == 0,
                 f"code {code}")
    record.figure("duty_done_cycles", cycles)
    record.figure("pulse_error_ps", parameters.pulse_ps(*code) - wanted_ps(7, 14))
    await loop.run(LOCK_LIMIT_CYCLES - (loop.cycle - released), until=locked)
    record.check("from reset: lock within 3 us of reset", locked(loop), f"after {loop.cycle - released} cycles")

    await remap(loop, record, "duty 50 %", control_word(14, duty=5), counts, 5, 14, parameters)
    await remap(loop, record, "duty 70 % again", control_word(14, duty=7), counts, 7, 14, parameters)
    record.check("duty 70 % again: coarse 15, no duty_fail",
                 loop.rtl["duty_coarse"] == DUTY_COARSE_TOP and loop.rtl["duty_done"] == 1)
    loop.report_comparison()
    record.done()
