import random

import cocotb

from cocotb_loop import LOCK_LIMIT_CYCLES, Loop, Record, locked_or_failed, restart_search
from cocotb_setup import (CORNERS, REFERENCE_PS, SEARCH_CYCLES, STAGE_UPDATES, Periods, corner_parameters, modified,
                          search_bound, search_runs)
from model.loop import resteps_of, search_bound as plan_search_bound, start_states
from model.plant import Plant

RATIOS = (14, 15, 16, 17, 18)
HELD_CYCLES = 64
PARK_CYCLES = 200
ADDR_SEARCH = 0xB


def coarse_stage_end(position, updates=STAGE_UPDATES["COARSE"]):
    """Coarse code where a noiseless coarse stage stops for a target at a fractional code
    position (codes rise with frequency)."""
    code, step, previous = 8, 4, None
    for update in range(updates):
        up = position > code
        reversal = previous is not None and up != previous
        if (reversal and step == 1) or update + 1 == updates:
            return code
        if reversal:
            step >>= 1
        code = min(max(code + (step if up else -step), 0), 15)
        previous = up
    return code


def target_position(periods, period_ps):
    """Fractional coarse position of a period, from the band centres."""
    centres = [periods.period(c, 16, 32) for c in range(16)]
    for c in range(15):
        if centres[c] >= period_ps >= centres[c + 1]:
            return c + (centres[c] - period_ps) / (centres[c] - centres[c + 1])
    return 0.0 if period_ps > centres[0] else 15.0


def period_at(periods, position):
    c = min(int(position), 14)
    weight = position - c
    return (1 - weight) * periods.period(c, 16, 32) + weight * periods.period(c + 1, 16, 32)


PERIODS = {}


def periods_of(parameters):
    if id(parameters) not in PERIODS:
        PERIODS[id(parameters)] = (parameters, Periods(parameters))
    return PERIODS[id(parameters)][1]


def resteps_check(loop, record, label, search, first, last):
    """Re-steps counted from the codes against the register 0xB readback, and every re-step
    placed right after a stage that stood at an end of its range. Returns the readback."""
    read_back = (search >> 8 & 15, search & 63)
    samples = loop.history[first:last]
    counted = resteps_of([(s.model["state"], s.rtl["dco_coarse"], s.rtl["dco_medium"]) for s in samples])
    record.check(f"{label}: re-steps read back from register 0xB", counted == read_back,
                 f"counted {counted}, read {read_back}")
    early = [after.cycle for before, after in zip(samples, samples[1:])
             if (after.model["state"] == "MEDIUM" and before.model["state"] in ("MEDIUM", "FINE")
                 and after.rtl["dco_coarse"] != before.rtl["dco_coarse"]
                 and before.rtl["dco_medium"] not in (0, 31))
             or (after.model["state"] == before.model["state"] == "FINE"
                 and after.rtl["dco_medium"] != before.rtl["dco_medium"]
                 and before.rtl["dco_fine"] not in (0, 63))]
    record.check(f"{label}: every re-step follows a stage at the end of its range", not early,
                 f"re-steps at cycles {early[:3]}")
    return read_back


async def acquire(loop, record, label, parameters, ratio, seed=1, start_phase_ps=0.0, lead_override=None,
                  reference_period_ps=REFERENCE_PS):
    """One search from reset with its checks. Returns the search's figures."""
    loop.plant = Plant(parameters, ratio, seed=seed, start_phase_ps=start_phase_ps,
                       reference_period_ps=reference_period_ps)
    loop.lead_override = lead_override
    start = await restart_search(loop, ratio)
    ended = await loop.run(LOCK_LIMIT_CYCLES - (start - loop.released), until=locked_or_failed)
    end = loop.cycle
    search = await loop.read(ADDR_SEARCH)

    track = next((s.cycle for s in loop.history[start:] if s.model["state"] == "TRACK"), None)
    runs = search_runs(loop.history, start, track if track is not None else end + 1)
    search_cycles = sum(run["cycles"] for run in runs)
    bound = search_bound(runs)
    lock_cycles = end - loop.released
    figures = {"search_cycles": search_cycles, "runs": runs,
               "lock_cycles": lock_cycles if loop.rtl["lock"] else None}

    record.check(f"{label}: lock within 3 us of reset",
                 ended is not None and lock_cycles <= LOCK_LIMIT_CYCLES and loop.rtl["lock"] == 1
                 and not loop.rtl["cal_fail"],
                 f"lock {loop.rtl['lock']} cal_fail {loop.rtl['cal_fail']} after {lock_cycles} cycles")
    record.check(f"{label}: search within its arithmetic", track is not None and search_cycles <= bound,
                 f"{search_cycles} cycles against {bound}" if track is not None else "tracking never reached")

    # re-steps against register 0xB, and the plan's bound for them
    read_back = resteps_check(loop, record, label, search, start, track if track is not None else end + 1)
    plan_bound = plan_search_bound(*read_back)
    record.check(f"{label}: search within 448 + 399 Rc + 300 Rm", track is not None and search_cycles <= plan_bound,
                 f"{search_cycles} cycles against {plan_bound}")
    over = [run for run in runs if run["updates"] > STAGE_UPDATES[run["state"]]]
    record.check(f"{label}: every stage run within its update limit", not over,
                 ", ".join(f"{run['state']} {run['updates']}" for run in over))
    if loop.rtl["lock"]:
        held = loop.cycle
        await loop.run(HELD_CYCLES)
        window = loop.history[held + 1:]
        dropped = [s.cycle for s in window if not s.rtl["lock"] or s.rtl["lol"]]
        record.check(f"{label}: lock held {HELD_CYCLES} cycles", not dropped,
                     f"dropped at cycle {dropped[0] - held}" if dropped else "")
        codes = [(s.rtl["dco_coarse"], s.rtl["dco_medium"], s.rtl["dco_fine"]) for s in window]
        error = periods_of(parameters).mean_error_fine_steps(ratio, codes, reference_period_ps)
        figures["error_fine_steps"] = error
        record.check(f"{label}: mean period in lock within 2 fine steps of the target", abs(error) <= 2,
                     f"{error:+.2f} fine steps about {codes[-1]}")
    return figures


async def fail_to_calibrate(loop, record, label, parameters, ratio):
    """A search that cannot succeed: cal_fail within 3 us, then parked without lock."""
    loop.plant = Plant(parameters, ratio, seed=3)
    loop.lead_override = None
    await restart_search(loop, ratio)
    start = loop.released
    await loop.run(LOCK_LIMIT_CYCLES - (loop.cycle - start), until=locked_or_failed)
    flagged = loop.cycle
    resteps_check(loop, record, label, await loop.read(ADDR_SEARCH), start, flagged + 1)
    record.check(f"{label}: cal_fail within 3 us of reset and no lock",
                 loop.rtl["cal_fail"] == 1 and loop.rtl["lock"] == 0,
                 f"cal_fail {loop.rtl['cal_fail']} lock {loop.rtl['lock']} after {flagged - start} cycles")
    codes = (loop.rtl["dco_coarse"], loop.rtl["dco_medium"], loop.rtl["dco_fine"])
    await loop.run(PARK_CYCLES)
    after = loop.history[flagged:]
    record.check(f"{label}: parked with cal_fail held and the codes still",
                 all(s.rtl["cal_fail"] and not s.rtl["lock"]
                     and (s.rtl["dco_coarse"], s.rtl["dco_medium"], s.rtl["dco_fine"]) == codes
                     for s in after), f"codes {codes}")
    record.figure(f"{label}_cal_fail_cycles", flagged - start)
    record.figure(f"{label}_parked_ring_running", loop.rtl["dco_run"])


async def searches(dut, corner):
    """16 start states at every ratio."""
    record = Record(f"searches_{corner}")
    loop = Loop(dut, record)
    await loop.start()
    parameters = corner_parameters(corner)
    worst = {"search_cycles": 0, "excess": -10 ** 6, "lock_cycles": 0}
    for index, (plant_seed, start_phase) in enumerate(start_states()):
        for ratio in RATIOS:
            label = f"N={ratio} start {index}"
            figures = await acquire(loop, record, label, parameters, ratio, plant_seed, start_phase)
            worst["search_cycles"] = max(worst["search_cycles"], figures["search_cycles"])
            worst["excess"] = max(worst["excess"], figures["search_cycles"] - SEARCH_CYCLES)
            worst["lock_cycles"] = max(worst["lock_cycles"], figures["lock_cycles"] or 10 ** 6)
    record.figure("search_cycles_max", worst["search_cycles"])
    record.figure("search_over_448_max", worst["excess"])
    record.figure("lock_cycles_max", worst["lock_cycles"])
    loop.report_comparison()
    record.done()


@cocotb.test()
async def searches_tt(dut):
    await searches(dut, "tt")


@cocotb.test()
async def searches_ss_hot(dut):
    await searches(dut, "ss_hot")


@cocotb.test()
async def searches_ff_cold(dut):
    await searches(dut, "ff_cold")


def scaled_to(parameters, period_ps, ratio=16, **changes):
    """The corner's DCO with every period scaled so that period_ps lands on the target."""
    return modified(parameters, scale=REFERENCE_PS / ratio / period_ps, **changes)


async def acquire_placed(loop, record, label, parameters, period_ps, ratio=16, seed=5):
    """Two searches for a target at period_ps: the reference moved with the DCO as measured,
    and the reference at 250 MHz with every DCO period scaled. The first keeps the DCO's steps
    against its fixed delays, the second the reference against them."""
    figures = await acquire(loop, record, f"{label}, reference moved", parameters, ratio, seed=seed,
                            reference_period_ps=ratio * period_ps)
    scaled = await acquire(loop, record, f"{label}, DCO scaled", scaled_to(parameters, period_ps, ratio),
                           ratio, seed=seed)
    return figures, scaled


@cocotb.test()
async def coarse_step_away(dut):
    """DR2: the coarse stage ends 0.95 of a coarse step from the target, on either side."""
    record = Record("coarse_step_away")
    loop = Loop(dut, record)
    await loop.start()
    ratio = 16
    for corner in CORNERS:
        parameters = corner_parameters(corner)
        periods = periods_of(parameters)
        natural = target_position(periods, REFERENCE_PS / ratio)
        for side in ("below", "above"):
            candidates = [c + fraction for c in range(1, 14) for fraction in (0.05, 0.95)]
            placed = [position for position in candidates
                      if abs(coarse_stage_end(position) - position) >= 0.9
                      and (coarse_stage_end(position) > position) == (side == "below")]
            chosen = min(placed, key=lambda position: abs(position - natural)) if placed else None
            label = f"{corner} target {side} the coarse end"
            if not record.check(f"{label}: placement found", chosen is not None):
                continue
            placed_runs = await acquire_placed(loop, record, label, parameters, period_at(periods, chosen))
            for placement, figures in zip(("moved", "scaled"), placed_runs):
                first_medium = next((r for r in figures["runs"] if r["state"] == "MEDIUM"), None)
                distance = abs(first_medium["above"] - chosen) if first_medium else float("nan")
                record.check(f"{label}, {placement}: coarse stage ended at least 0.9 coarse step away",
                             distance >= 0.9,
                             f"ended at {first_medium['above'] if first_medium else None}, target {chosen:.2f}")
                record.figure(f"{corner}_{side}_{placement}_coarse_distance", distance)
    loop.report_comparison()
    record.done()


@cocotb.test()
async def band_zero_ends(dut):
    """DR3: the target in the outer half of the end bands, at both ends of the range."""
    record = Record("band_zero_ends")
    loop = Loop(dut, record)
    await loop.start()
    ratio = 16
    for corner in CORNERS:
        parameters = corner_parameters(corner)
        periods = periods_of(parameters)
        for coarse, medium in ((0, 6), (15, 25)):
            label = f"{corner} coarse {coarse} medium {medium}"
            await acquire(loop, record, f"{label}, reference moved", parameters, ratio, seed=7,
                          reference_period_ps=ratio * periods.period(coarse, medium, 32))
            record.check(f"{label}, reference moved: locked in the end band", loop.rtl["dco_coarse"] == coarse,
                         f"coarse {loop.rtl['dco_coarse']}")
            await acquire(loop, record, f"{label}, DCO scaled",
                          scaled_to(parameters, periods.period(coarse, medium, 32)), ratio, seed=7)
            record.check(f"{label}, DCO scaled: locked in the end band", loop.rtl["dco_coarse"] == coarse,
                         f"coarse {loop.rtl['dco_coarse']}")
    loop.report_comparison()
    record.done()


@cocotb.test()
async def band_gap(dut):
    """RV7: two coarse bands that neither medium nor fine can bridge; calibration cannot succeed."""
    record = Record("band_gap")
    loop = Loop(dut, record)
    await loop.start()
    ratio = 16
    for corner in CORNERS:
        parameters = corner_parameters(corner)
        periods = periods_of(parameters)
        lower = min(max(int(target_position(periods, REFERENCE_PS / ratio)), 2), 12)
        width = 0.3 * (periods.period(lower, 16, 32) - periods.period(lower + 1, 16, 32))
        shortest_lower = periods.band(lower)[0]
        gap = periods.band(lower + 1)[1] - shortest_lower + width
        target = shortest_lower - width / 2
        scale = REFERENCE_PS / ratio / target
        gapped = scaled_to(parameters, target, gap_above=lower, gap_ps=scale * gap)
        bands = Periods(gapped)
        record.check(f"{corner}: the target lies in a gap between bands {lower} and {lower + 1}",
                     bands.band(lower + 1)[1] < REFERENCE_PS / ratio < bands.band(lower)[0],
                     f"band {lower} {bands.band(lower)}, band {lower + 1} {bands.band(lower + 1)}")
        await fail_to_calibrate(loop, record, f"{corner}_gap_above_{lower}", gapped, ratio)
    loop.report_comparison()
    record.done()


@cocotb.test()
async def out_of_reach(dut):
    """A DCO whose whole range misses the target by half a coarse step; calibration cannot succeed.

    The reference stays at 250 MHz and the DCO is scaled, because moving the reference past
    either end of the measured range puts fb a large part of a reference period away, where
    the detector itself aliases."""
    record = Record("out_of_reach")
    loop = Loop(dut, record)
    await loop.start()
    ratio = 16
    for corner in CORNERS:
        parameters = corner_parameters(corner)
        periods = periods_of(parameters)
        step_fast = periods.period(14, 16, 32) - periods.period(15, 16, 32)
        step_slow = periods.period(0, 16, 32) - periods.period(1, 16, 32)
        beyond = {"too_slow": periods.band(15)[0] - 0.5 * step_fast,
                  "too_fast": periods.band(0)[1] + 0.5 * step_slow}
        for end, period in beyond.items():
            await fail_to_calibrate(loop, record, f"{corner}_{end}", scaled_to(parameters, period), ratio)
    loop.report_comparison()
    record.done()


@cocotb.test()
async def random_lead_at_one_fine_code(dut):
    """DR8: the decision is a coin toss at the fine code nearest the target."""
    record = Record("random_lead_at_one_fine_code")
    loop = Loop(dut, record)
    await loop.start()
    ratio = 16
    coin = random.Random(8)
    fine_updates = []
    for corner in ("tt", "ss_hot"):
        parameters = corner_parameters(corner)
        periods = Periods(parameters)
        nearest = {}
        tosses = [0]

        def toss(loop, lead):
            rtl = loop.rtl
            if loop.model["state"] != "FINE":
                return None
            band = (rtl["dco_coarse"], rtl["dco_medium"])
            if band not in nearest:
                errors = [abs(ratio * periods.period(*band, f) - REFERENCE_PS) for f in range(64)]
                nearest[band] = errors.index(min(errors))
            if rtl["dco_fine"] != nearest[band]:
                return None
            tosses[0] += 1
            return coin.getrandbits(1)

        for seed in range(1, 5):
            label = f"{corner} seed {seed}"
            tosses[0] = 0
            figures = await acquire(loop, record, label, parameters, ratio, seed=seed, lead_override=toss)
            record.check(f"{label}: the fine stage met the coin", tosses[0] > 0, f"{tosses[0]} cycles")
            fine_updates += [run["updates"] for run in figures["runs"] if run["state"] == "FINE"]
    record.figure("fine_updates_max", max(fine_updates) if fine_updates else -1)
    loop.report_comparison()
    record.done()
