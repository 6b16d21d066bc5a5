import dataclasses
import functools
import json
import random
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.controller import DUTY_DIVIDE, DUTY_IDLE, STEP_PULSE, Controller, STATE_NAMES  # noqa: E402
from model.duty_ring import RingParameters, logic_code, window_counts  # noqa: E402

CYCLES = 32000
SEED = 7
MID_RESET = 9000
TIMEOUT_AT = 27000

OUTPUTS = ["rdata", "dco_coarse", "dco_medium", "dco_fine", "dco_run", "pfd_clear", "pfd_replica",
           "div_clear", "div_ratio", "duty_coarse", "duty_fine", "duty_cal", "duty_copy", "count_en", "lock",
           "lol", "cal_fail", "duty_done", "duty_fail", "reg_error"]

# The harness sets lead ahead of the falling edge that samples it and the write port
# ahead of the rising edge. It dumps after the falling edge, so the run and clear
# outputs show the level they take half a cycle after the edge, as the port returns
# them. rst_n moves after the dump, so it acts on the next rising edge.
HARNESS = """
`timescale 1ns / 1ps
module controller_harness;
  logic clk = 1'b1;
  logic rst_n = 1'b0;
  logic lead = 1'b0;
  logic [13:0] count = '0;
  logic [3:0] addr = '0;
  logic [15:0] wdata = '0;
  logic we = 1'b0;
  logic [15:0] rdata;
  logic [3:0] dco_coarse;
  logic [4:0] dco_medium;
  logic [5:0] dco_fine;
  logic [4:0] div_ratio;
  logic [3:0] duty_coarse;
  logic [4:0] duty_fine;
  logic dco_run, pfd_clear, pfd_replica, div_clear, duty_cal, duty_copy, count_en;
  logic lock, lol, cal_fail, duty_done, duty_fail, reg_error;
  logic [39:0] stimulus [0:CYCLES-1];
  integer out;

  medal_ctrl dut (.*);

  initial begin
    $readmemh("stimulus.hex", stimulus);
    out = $fopen("outputs.txt", "w");
    for (int k = 0; k <= CYCLES; k++) begin
      if (k < CYCLES) begin
        lead = stimulus[k][38];
        we = stimulus[k][37];
        addr = stimulus[k][35:32];
        wdata = stimulus[k][31:16];
        count = stimulus[k][13:0];
      end
      #1 clk = 1'b0;
      #1;
      if (k > 0)
        $fdisplay(out, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                  rdata, dco_coarse, dco_medium, dco_fine, dco_run, pfd_clear, pfd_replica, div_clear,
                  div_ratio, duty_coarse, duty_fine, duty_cal, duty_copy, count_en, lock, lol, cal_fail,
                  duty_done, duty_fail, reg_error, dut.state, dut.integral);
      if (k < CYCLES) rst_n = stimulus[k][39];
      #1 clk = 1'b1;
      #1;
    end
    $fclose(out);
    $finish;
  end
endmodule
"""


def control_word(ratio, duty, hold=0, preset=0, restart=0):
    return (restart << 15) | (preset << 13) | (hold << 12) | (duty << 8) | ratio


class ToyLoop:
    """Frequency word in fine steps against a target, phase in fine-step cycles."""

    def __init__(self, rng):
        self.rng = rng
        self.phase = 0.0
        self.running = False
        self.lead = 0
        self.retarget()

    def retarget(self):
        self.coarse = [600.0 * i for i in range(16)]
        if self.rng.random() < 0.3:
            gap = self.rng.randint(4, 12)
            self.coarse = [w + (500.0 if i > gap else 0.0) for i, w in enumerate(self.coarse)]
        self.medium = [self.rng.uniform(18.0, 24.0) for _ in range(32)]
        if self.rng.random() < 0.3:
            self.medium[self.rng.randint(8, 24)] = 70.0
        self.target = self.rng.uniform(-60.0, self.word(15, 31, 63) + 60.0)
        self.drift = self.rng.choice([0.0, 0.0, 0.01, -0.01])

    def word(self, coarse, medium, fine):
        return self.coarse[coarse] + sum(self.medium[:medium]) + fine

    def edge(self, outputs):
        if self.running:
            self.phase += self.word(outputs["dco_coarse"], outputs["dco_medium"],
                                    outputs["dco_fine"]) - self.target
            if not outputs["pfd_clear"]:
                self.lead = int(self.phase > 0.0) ^ int(self.rng.random() < 0.02)
        if not self.running and outputs["dco_run"]:
            self.phase = self.rng.uniform(-20.0, 20.0)
        self.running = bool(outputs["dco_run"])
        self.target += self.drift
        return self.lead


class ToyRing:
    """Duty ring counter: whole counts a reference cycle while count_en is high, a rippling
    word meanwhile, and a dead ring after the second reset."""

    def __init__(self):
        self.value = 0

    def count(self, outputs, noise, dead):
        if not outputs["count_en"]:
            return self.value
        if not dead:
            period_ps = 100.0 if outputs["duty_copy"] else (140.0 + 17.0 * outputs["duty_coarse"]
                                                            + 0.62 * outputs["duty_fine"])
            self.value = (self.value + int(4000.0 / period_ps)) & 0x3FFF
        return noise


def register_write(rng, controller):
    ratio = controller.q.ratio
    choice = rng.random()
    if choice < 0.08:
        return 0, control_word(ratio, 5, hold=1)
    if choice < 0.3:
        return 0, control_word(ratio, 5)
    if choice < 0.5:
        return 0, control_word(rng.choice([14, 15, 16, 17, 18, ratio, 12, 20]), rng.choice([3, 5, 7, 5, 9]),
                               int(rng.random() < 0.3), int(rng.random() < 0.3), int(rng.random() < 0.5))
    if choice < 0.6:
        return 1, rng.getrandbits(16)
    if choice < 0.7:
        return 0xA, (rng.randint(0, 15) << 11) | (rng.randint(0, 31) << 6) | rng.randint(0, 63)
    if choice < 0.8:
        return rng.choice([4, 5, 6, 7]), rng.choice([0x0040, 0x0008, 0x0200, 0x0010, 0x0100, 0x0004])
    if choice < 0.9:
        return rng.choice([8, 9]), rng.randint(0, 40)
    return rng.choice([2, 3, 11, 15]), rng.getrandbits(16)


@functools.lru_cache(maxsize=4)
def stimulus(cycles=CYCLES, seed=SEED):
    """Fixed-seed cycles of (rst_n, lead, we, addr, wdata, count).

    Segments either close the loop around a toy DCO through the ported controller or
    drive lead open-loop in one pattern. The reset is held for the first three cycles
    and again for two cycles at the first search cycle after MID_RESET.
    """
    rng = random.Random(seed)
    controller = Controller()
    loop = ToyLoop(rng)
    ring = ToyRing()
    outputs = controller.clock(0, rst_n=0)
    rows = []
    reset_at = None
    while len(rows) < cycles:
        length = rng.randint(200, 1500)
        pattern = rng.choice(["loop", "loop", "loop", "random", "biased", "constant", "alternate", "square"])
        half_period = rng.randint(60, 200)
        bias = rng.uniform(0.2, 0.8)
        level = rng.randint(0, 1)
        if pattern == "loop":
            loop.retarget()
        for i in range(length):
            lead = loop.edge(outputs)
            if pattern == "random":
                lead = rng.randint(0, 1)
            elif pattern == "biased":
                lead = int(rng.random() < bias)
            elif pattern == "constant":
                lead = level
            elif pattern == "alternate":
                lead = (i + level) & 1
            elif pattern == "square":
                lead = (i // half_period + level) & 1
            we, addr, wdata = 0, rng.randint(0, 15), rng.getrandbits(16)
            cycle = len(rows)
            if rng.random() < 0.005:
                we = 1
                addr, wdata = register_write(rng, controller)

            # hold cleared, a preset restart, then a square lead that never locks, into the time-out
            if TIMEOUT_AT - 2 <= cycle < TIMEOUT_AT + 1000:
                we = int(cycle < TIMEOUT_AT)
                addr = 0
                wdata = control_word(controller.q.ratio, 5, preset=1,
                                     restart=int(cycle == TIMEOUT_AT - 1))
                lead = ((cycle - TIMEOUT_AT) // 150) & 1

            rst_n = int(cycle >= 3 and not (reset_at is not None and reset_at < cycle <= reset_at + 2))
            row = [rst_n, lead, we, addr, wdata, ring.count(outputs, rng.getrandbits(14), reset_at is not None)]
            rows.append(row)
            outputs = controller.clock(lead, row[5], we, addr, wdata, rst_n)
            if reset_at is None and cycle >= MID_RESET and outputs["state"] in ("COARSE", "MEDIUM", "FINE"):
                reset_at = cycle
    return tuple(tuple(row) for row in rows[:cycles])


def run_rtl(rtl, rows, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for rst_n, lead, we, addr, wdata, count in rows:
        word = (rst_n << 39) | (lead << 38) | (we << 37) | (addr << 32) | (wdata << 16) | count
        lines.append(f"{word:010x}")
    (folder / "stimulus.hex").write_text("\n".join(lines) + "\n")
    (folder / "harness.sv").write_text(HARNESS.replace("CYCLES", str(len(rows))))
    image = folder / "harness.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(rtl), str(folder / "harness.sv")],
                   check=True, capture_output=True, text=True)
    subprocess.run(["vvp", "-n", str(image)], cwd=folder, check=True, capture_output=True, text=True)
    dumped = []
    for line in (folder / "outputs.txt").read_text().splitlines():
        values = [int(v) for v in line.split()]
        if len(values) != len(OUTPUTS) + 2:
            raise ValueError(f"garbled output line: {line!r}")
        record = dict(zip(OUTPUTS, values))
        record["state"] = STATE_NAMES[values[-2]]
        record["integral"] = values[-1]
        dumped.append(record)
    if len(dumped) != len(rows):
        raise ValueError(f"{len(dumped)} output lines for {len(rows)} cycles")
    return dumped


def run_model(rows):
    controller = Controller()
    return [controller.clock(lead, count, we, addr, wdata, rst_n)
            for rst_n, lead, we, addr, wdata, count in rows]


def first_mismatch(rtl_records, model_records):
    for cycle, (rtl, model) in enumerate(zip(rtl_records, model_records)):
        different = [name for name in OUTPUTS + ["state", "integral"] if rtl[name] != model[name]]
        if different:
            return cycle, {name: (rtl[name], model[name]) for name in different}
    return None


def compare(rtl, folder):
    rows = stimulus()
    return run_rtl(rtl, rows, folder), run_model(rows)


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    return compare(ROOT / "rtl" / "medal_ctrl.sv", tmp_path_factory.mktemp("controller"))


def test_every_output_every_cycle(records):
    rtl, model = records
    assert len(rtl) == len(model) == CYCLES
    assert first_mismatch(rtl, model) is None, first_mismatch(rtl, model)


def test_stimulus_reaches_every_mode(records):
    _, model = records
    states = {record["state"] for record in model}
    assert {"STOP", "COARSE", "MEDIUM", "FINE", "TRACK", "PARK"} <= states
    for name in ("lock", "lol", "cal_fail", "reg_error", "dco_run", "duty_cal", "duty_copy", "count_en",
                 "duty_done", "duty_fail"):
        assert any(record[name] for record in model), name

    rows = stimulus()
    resets = [cycle for cycle, row in enumerate(rows) if cycle > 3 and not row[0]]
    assert resets and model[resets[0] - 1]["state"] in ("COARSE", "MEDIUM", "FINE")
    assert model[resets[0]]["state"] == "STOP" and model[resets[0]]["dco_run"] == 0

    # events inside the controller
    controller = Controller()
    events = dict.fromkeys(["roll", "entry slew", "slew after hold", "coarse re-step", "medium re-step",
                            "time-out", "refused restart", "refused restart with hold", "stop in roll",
                            "duty remap"], 0)
    for rst_n, lead, we, addr, wdata, count in rows:
        before = controller.q
        controller.clock(lead, count, we, addr, wdata, rst_n)
        after = controller.q
        events["roll"] += before.rolling and not after.rolling and after.state == 4
        events["entry slew"] += after.slewing and after.entry_slew and not before.slewing
        events["slew after hold"] += after.slewing and not after.entry_slew and before.held
        events["coarse re-step"] += after.coarse_resteps > before.coarse_resteps
        events["medium re-step"] += after.medium_resteps > before.medium_resteps
        events["time-out"] += before.state == 4 and after.state == 0 and after.lol and not before.lock
        events["refused restart"] += (we and addr == 0 and before.hold and after.reg_error
                                      and bool(wdata >> 15 & 1))
        events["refused restart with hold"] += (we and addr == 0 and not before.hold and after.reg_error
                                                and not after.hold and bool(wdata >> 15 & 1)
                                                and bool(wdata >> 12 & 1))
        events["stop in roll"] += before.rolling and after.state == 0 and not after.rolling
        events["duty remap"] += before.duty_state == 6 and after.duty_state == 4
    assert all(events.values()), events


def duty_count_sets(rng):
    """Window counts of the ring cases, perturbed, failing, and drawn at random over the counter."""
    cases = ROOT / "tests" / "cases"
    parameters = [RingParameters.read(cases / f"duty_ring_{name}.json") for name in ("tt", "ss_hot", "ff_cold",
                                                                                       "top_code")]
    rings = [window_counts(ring) for ring in parameters]
    sets = list(rings)
    sets += [[count + rng.randint(-80, 80) for count in rng.choice(rings)] for _ in range(4)]
    tt = rings[0]
    sets += [[0] + tt[1:], tt[:9] + [0x3FFF], [tt[0], tt[7]] + tt[2:7] + [tt[1]] + tt[8:], [1] + rings[3][1:],
             [tt[0], 16000, 15990, 15980, 15970, 15950, 15900, 9, 15000, 8],
             window_counts(dataclasses.replace(parameters[0], line_ps=320.0))]
    # a target so far past the line that the fine rest overflows the divider unless capped
    sets.append([2, 11076, 11000, 10930, 10860, 10580, 10300, 9500, 10500, 9300])
    # a long step past the short chain's three steps and the fine span
    # (3, 31) gives 30 + 15 + 19.2 = 64.2 ps and (4, 0) 98 ps, against 66.7 ps for 30 % at N = 18
    sets.append(window_counts(RingParameters(corner="tt", copy_ps=100.0, line_ps=130.0, coarse_ps=17.0,
                                             fine_ps=0.62, low_ps=5.0)))
    # ties, steps at the bound and at zero, and capped rests
    labelled = json.loads((cases / "duty_count_sets.json").read_text())["sets"]
    sets += [entry["counts"] for entry in labelled if entry["label"].startswith(("tie", "long step", "short step 1"))]
    sets += [[rng.randint(1, 0x3FFE) for _ in range(10)] for _ in range(3)]
    return sets


@functools.lru_cache(maxsize=1)
def duty_stimulus(seed=SEED):
    """Fixed-seed cycles of (rst_n, lead, we, addr, wdata, count): a calibration from reset on each
    set of window counts, with a rippling word while the ring counts, then control writes of new
    settings and ratios, some of them landing while the divisions run."""
    rng = random.Random(seed)
    controller = Controller()
    outputs = controller.clock(0, rst_n=0)
    rows = []
    plan = []
    in_force = None

    def edge(rst_n, we=0, addr=None, wdata=0):
        nonlocal outputs, in_force
        row = [rst_n, rng.randint(0, 1), we, rng.randint(0, 15) if addr is None else addr, wdata,
               rng.getrandbits(14) if outputs["count_en"] else value]
        rows.append(row)
        counting = outputs["count_en"]
        dividing = (controller.q.duty_state, controller.q.duty_step) == (DUTY_DIVIDE, STEP_PULSE)
        outputs = controller.clock(row[1], row[5], we, row[3], wdata, rst_n)

        # the code in force as the pulse division starts, which a failure without a code keeps;
        # a remap asked for by an earlier write can change it after the last write
        if not dividing and (controller.q.duty_state, controller.q.duty_step) == (DUTY_DIVIDE, STEP_PULSE):
            in_force = (outputs["duty_coarse"], outputs["duty_fine"])
        return counting and not outputs["count_en"]

    for counts in duty_count_sets(rng):
        value = rng.getrandbits(14)
        windows = list(counts)
        for rst_n in (0, 0, 1):
            edge(rst_n)
        while not (controller.q.duty_state == DUTY_IDLE and (outputs["duty_done"] or outputs["duty_fail"])):
            if edge(1):
                value = (value + windows.pop(0)) & 0x3FFF
        plan.append((counts, (5, 16), (outputs["duty_coarse"], outputs["duty_fine"]), outputs["duty_done"],
                     outputs["duty_fail"], in_force))
        for write in range(6):
            setting, ratio = ((7, 14), (3, 18))[write - 4] if write >= 4 else (rng.randint(3, 7), rng.randint(14, 18))
            edge(1, 1, 0, (setting << 8) | ratio)
            if write < 4 and rng.random() < 0.5:
                for _ in range(rng.randint(1, 100)):
                    edge(1)
                setting = rng.randint(3, 7)
                edge(1, 1, 0, (setting << 8) | ratio)
            edge(1)
            while not (controller.q.duty_state == DUTY_IDLE and not controller.q.remap_pending
                       and (outputs["duty_done"] or outputs["duty_fail"])):
                edge(1)
            edge(1, addr=3)
            edge(1)
            plan.append((counts, (setting, ratio), (outputs["duty_coarse"], outputs["duty_fine"]),
                         outputs["duty_done"], outputs["duty_fail"], in_force))
    return tuple(tuple(row) for row in rows), tuple(plan)


def test_duty_arithmetic_every_cycle(tmp_path):
    rows, plan = duty_stimulus()
    rtl = run_rtl(ROOT / "rtl" / "medal_ctrl.sv", rows, tmp_path / "duty")
    model = run_model(rows)
    assert first_mismatch(rtl, model) is None, first_mismatch(rtl, model)

    # the port's last code on each set is the exact arithmetic's; a failure without a code keeps
    # the one in force, the default after reset, which a failed window or line never leaves
    reasons = set()
    kept, last = (8, 16), None
    for counts, (setting, ratio), code, done, fail, in_force in plan:
        if counts is not last:
            kept, last = (8, 16), counts
        expected, reason = logic_code(counts, setting, ratio)
        reasons.add(reason)
        if reason == "short":
            kept = in_force
        if expected is None:
            assert (code, done, fail) == (kept, 0, 1), (counts, setting, ratio)
        else:
            assert (code, done, fail) == (expected, int(reason is None), int(reason is not None)), (counts, setting,
                                                                                                   ratio, code)
        kept = code
    assert {None, "measurement", "line", "short", "gap", "long"} <= reasons, reasons
    assert any(code[0] == 15 and done for _, _, code, done, _, _ in plan)


def test_mismatch_is_found(records):
    rtl, model = records
    changed = [dict(record) for record in model]
    changed[5000]["dco_fine"] ^= 1
    assert first_mismatch(rtl, changed)[0] == 5000


def test_garbled_dump_fails(tmp_path):
    rows = stimulus(cycles=50)
    rtl = tmp_path / "short.sv"
    text = (ROOT / "rtl" / "medal_ctrl.sv").read_text()
    rtl.write_text(text.replace("endmodule", "initial #100 $finish;\nendmodule"))
    with pytest.raises(ValueError):
        run_rtl(rtl, rows, tmp_path / "run")


if __name__ == "__main__":
    rtl_path = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "rtl" / "medal_ctrl.sv"
    result = first_mismatch(*compare(rtl_path, ROOT / "build" / "logic" / "controller_compare"))
    print("no mismatch" if result is None else f"first mismatch at cycle {result[0]}: {result[1]}")
    sys.exit(0 if result is None else 1)
