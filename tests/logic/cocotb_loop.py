import json
import os
import pathlib

from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from model.controller import Controller
from model.duty_ring import DutyRing, RingParameters

REFERENCE_NS = 4
CYCLES_PER_US = 250
LOCK_LIMIT_CYCLES = 3 * CYCLES_PER_US

RISING_OUTPUTS = ("rdata", "dco_coarse", "dco_medium", "dco_fine", "pfd_replica", "div_ratio",
                  "duty_coarse", "duty_fine", "duty_cal", "duty_copy", "count_en", "lock", "lol",
                  "cal_fail", "duty_done", "duty_fail", "reg_error")
FALLING_OUTPUTS = ("dco_run", "div_clear", "pfd_clear")
OUTPUTS = RISING_OUTPUTS + FALLING_OUTPUTS

# the run and the clears reach their ports on the falling edge, after the lead sampler has
# taken its bit, and the plant needs them for that same period; they are read from the
# request flops at the rising edge and checked against the ports half a cycle later
REQUESTS = {"dco_run": "dco_run_request", "div_clear": "div_clear_request",
            "pfd_clear": "pfd_clear_request"}

ADDR_CONTROL = 0x0
ADDR_STATUS = 0x1
ADDR_DCO_CODE = 0x2
ADDR_DUTY_CODE = 0x3
ADDR_KP = 0x4
ADDR_KI = 0x5
ADDR_GEAR_KP = 0x6
ADDR_GEAR_KI = 0x7
ADDR_PRESET = 0xA

STATUS_LOL = 1 << 1
STATUS_DUTY_DONE = 1 << 3
STATUS_DUTY_FAIL = 1 << 4
STATUS_REG_ERROR = 1 << 5

# the counter wakes up at an arbitrary word, so the first windows wrap
RING_START = 12345
CASES = pathlib.Path(__file__).resolve().parents[1] / "cases"


def ring_parameters(corner):
    return RingParameters.read(CASES / f"duty_ring_{corner}.json")


def new_ring(corner_or_parameters, start=RING_START):
    parameters = corner_or_parameters
    if isinstance(parameters, str):
        parameters = ring_parameters(parameters)
    return DutyRing(parameters, start=start)


def control_word(ratio, duty=5, hold=0, preset=0, restart=0):
    return (restart << 15) | (preset << 13) | (hold << 12) | (duty << 8) | ratio


def dco_code_word(coarse, medium, fine):
    return (coarse << 11) | (medium << 6) | fine


class Record:
    """Check and figure lines of one case, appended to the file that the bench reads."""

    def __init__(self, case):
        self.case = case
        self.path = os.environ.get("MEDAL_LOGIC_RECORD", "logic_record.jsonl")

    def write(self, entry):
        entry["case"] = self.case
        with open(self.path, "a") as stream:
            stream.write(json.dumps(entry) + "\n")

    def check(self, name, passed, detail=""):
        passed = bool(passed)
        self.write({"kind": "check", "name": name, "passed": passed, "detail": str(detail)})
        return passed

    def figure(self, name, value):
        self.write({"kind": "figure", "name": name, "value": value})

    def done(self):
        self.write({"kind": "done"})


def read(reader):
    text = reader()
    if text.strip("01"):
        return None
    return int(text, 2)


def reader(handle):
    # the simulator's own string read, because a LogicArray per port and cycle costs more
    # than the controller model itself
    return handle._handle.get_signal_val_binstr


class Sample:
    __slots__ = ("cycle", "rtl", "model", "lead", "phase_error_ps")

    def __init__(self, cycle, rtl, model, lead, phase_error_ps):
        self.cycle = cycle
        self.rtl = rtl
        self.model = model
        self.lead = lead
        self.phase_error_ps = phase_error_ps


class Loop:
    """The RTL, a plant and the model's controller, run together one reference cycle a step.

    Each step reads the RTL's outputs after the rising edge, hands them to the plant,
    drives the plant's lead before the falling edge, and compares every output with the
    controller clocked on the same inputs.
    """

    def __init__(self, dut, record, ring_corner="tt"):
        self.dut = dut
        self.record = record
        self.controller = Controller()
        self.plant = None
        self.ring = None if ring_corner is None else new_ring(ring_corner)
        self.lead_override = None
        self.extra_latency = 0
        self.watch_falling = False
        self.latency_queue = []
        self.cycle = 0
        self.released = 0
        self.driven = None
        self.lead_driven = None
        self.rtl = None
        self.model = None
        self.history = []
        self.mismatches = 0
        self.first_mismatch = None
        self.unknown_samples = 0
        self.first_unknown = None
        self.readers = {name: reader(getattr(dut, name)) for name in OUTPUTS}
        self.request_readers = {name: reader(getattr(dut, path)) for name, path in REQUESTS.items()}

    async def start(self, reset_cycles=4, inputs_unknown=False):
        dut = self.dut
        dut.rst_n.value = 0
        dut.clk.value = 0
        self.driven = None
        self.lead_driven = None
        if inputs_unknown:
            dut.lead.value = "x"
            dut.we.value = "x"
            dut.addr.value = "xxxx"
            dut.wdata.value = "x" * 16
            dut.count.value = "x" * 14
        else:
            self.drive_inputs(0, 0, 0, 0, 0)
        await Timer(1, "ns")
        ports = {name: read(self.readers[name]) for name in OUTPUTS}
        self.note_unknown(ports)
        self.rtl = dict(ports)
        for name in FALLING_OUTPUTS:
            self.rtl[name] = read(self.request_readers[name])
        self.model = self.controller.clock(0, rst_n=0)
        self.compare(OUTPUTS)
        self.history.append(Sample(self.cycle, self.rtl, self.model, None, None))
        Clock(dut.clk, REFERENCE_NS, "ns", impl="gpi").start(start_high=False)
        for _ in range(reset_cycles):
            await self.step(rst_n=0, inputs_unknown=inputs_unknown)
        await self.step(rst_n=1)
        self.released = self.cycle

    def drive_inputs(self, we, addr, wdata, count, rst_n):
        # a write costs more than a read, so only changed inputs are driven
        values = (we, addr, wdata, count, rst_n)
        if values == self.driven:
            return
        dut = self.dut
        for handle, value, before in zip((dut.we, dut.addr, dut.wdata, dut.count, dut.rst_n),
                                         values, self.driven or (None,) * 5):
            if value != before:
                handle.value = value
        self.driven = values

    def note_unknown(self, ports):
        unknown = [name for name, value in ports.items() if value is None]
        if unknown:
            self.unknown_samples += 1
            if self.first_unknown is None:
                self.first_unknown = f"cycle {self.cycle}: {', '.join(unknown)}"

    def mismatch(self, text):
        self.mismatches += 1
        if self.first_mismatch is None:
            self.first_mismatch = text

    def compare(self, names, values=None):
        values = self.rtl if values is None else values
        model = self.model
        for name in names:
            if values[name] != model[name]:
                self.mismatch(f"cycle {self.cycle}: {name} rtl {values[name]} model {model[name]} "
                              f"(model state {model['state']})")
                return False
        return True

    def next_lead(self):
        phase_error = None
        if self.plant is not None:
            outputs = self.rtl_for_plant()

            # the plant's divider takes its ratio from the port, as the divider block does
            if 8 <= outputs["div_ratio"] <= 31:
                self.plant.ratio = outputs["div_ratio"]
            errors = self.plant.phase_errors_ps
            logged = len(errors)
            lead = self.plant.cycle(outputs)
            if len(errors) > logged:
                phase_error = errors[-1]
        else:
            lead = 0
        if self.lead_override is not None:
            override = self.lead_override(self, lead)
            if override is not None:
                lead = override
        if self.extra_latency:
            self.latency_queue.append(lead)
            lead = self.latency_queue.pop(0) if len(self.latency_queue) > self.extra_latency else 0
        return int(lead), phase_error

    def rtl_for_plant(self):
        # an unknown port reaches the plant as 0; the comparison has already failed it
        return {name: (0 if value is None else value) for name, value in self.rtl.items()}

    async def step(self, we=0, addr=0, wdata=0, count=None, rst_n=1, inputs_unknown=False):
        dut = self.dut

        # lead for the falling edge, inputs for the next rising edge
        lead, phase_error = self.next_lead()
        if count is None:
            count = 0 if self.ring is None else self.ring.cycle(self.rtl_for_plant())
        sample = self.history[-1]
        sample.lead = lead
        sample.phase_error_ps = phase_error
        if inputs_unknown and not rst_n:
            dut.lead.value = "x"
            dut.rst_n.value = 0
            self.lead_driven = None
            self.driven = None
        else:
            if lead != self.lead_driven:
                dut.lead.value = lead
                self.lead_driven = lead
            self.drive_inputs(we, addr, wdata, count, rst_n)

        if self.watch_falling:
            await FallingEdge(dut.clk)
            await ReadOnly()
            self.note_unknown({name: read(self.readers[name]) for name in OUTPUTS})

        await RisingEdge(dut.clk)
        await ReadOnly()
        self.cycle += 1
        ports = {name: read(self.readers[name]) for name in OUTPUTS}
        if not all(value is not None for value in ports.values()):
            self.note_unknown(ports)

        # the run and the clears took these values on the falling edge; an asserted
        # reset overrides them at once, and the next comparison covers that
        if rst_n:
            self.compare(FALLING_OUTPUTS, ports)
            for name in FALLING_OUTPUTS:
                if ports[name] != self.rtl[name]:
                    self.mismatch(f"cycle {self.cycle}: {name} port {ports[name]} "
                                  f"request {self.rtl[name]}")

        self.model = self.controller.clock(lead, count=count, we=we, addr=addr, wdata=wdata,
                                           rst_n=rst_n)
        for name in FALLING_OUTPUTS:
            ports[name] = read(self.request_readers[name])
        self.rtl = ports
        self.compare(RISING_OUTPUTS)
        self.history.append(Sample(self.cycle, ports, self.model, None, None))
        await Timer(1, "ns")
        return ports

    async def run(self, cycles, until=None):
        """Step up to cycles times; stop after the first step for which until() is true."""
        for i in range(cycles):
            await self.step()
            if until is not None and until(self):
                return i + 1
        return None

    async def write(self, addr, wdata):
        await self.step(we=1, addr=addr, wdata=wdata)

    async def read(self, addr):
        await self.step(addr=addr)
        await self.step(addr=addr)
        return self.rtl["rdata"]

    async def reset(self, cycles=3):
        for _ in range(cycles):
            await self.step(rst_n=0)
        await self.step(rst_n=1)
        self.released = self.cycle

    def report_comparison(self, label="every output matches the controller every cycle"):
        self.record.check(label, self.mismatches == 0,
                          self.first_mismatch or f"{self.cycle} cycles")
        self.record.check("every output known every cycle", self.unknown_samples == 0,
                          self.first_unknown or f"{self.cycle} cycles")
        self.record.figure("mismatched_samples", self.mismatches)
        self.record.figure("cycles", self.cycle)


def locked(loop):
    return loop.rtl["lock"] == 1


def locked_or_failed(loop):
    return loop.rtl["lock"] == 1 or loop.rtl["cal_fail"] == 1


async def restart_search(loop, ratio):
    """Reset, then the control write that starts a search at ratio. Returns the cycle of the
    write; loop.released holds the cycle of the reset's release."""
    await loop.reset(2)
    await loop.run(2)
    await loop.write(ADDR_CONTROL, control_word(ratio, restart=1))
    return loop.cycle


async def preset_start(loop, ratio, code):
    """A restart into tracking at a preset code. Returns the cycle of the restart write."""
    await loop.write(ADDR_PRESET, dco_code_word(*code))
    await loop.write(ADDR_CONTROL, control_word(ratio, preset=1, restart=1))
    return loop.cycle


def phase_errors(loop, first, last=None):
    """Phase errors (ps) of the comparisons made from cycle first up to last."""
    errors = []
    for sample in loop.history[first:last]:
        value = sample.phase_error_ps
        if value is not None and value == value:
            errors.append(value)
    return errors


def longest_stop(loop, first, last=None):
    """Longest run of cycles with the ring stopped, between two cycles."""
    longest = current = 0
    for sample in loop.history[first:last]:
        current = 0 if sample.rtl["dco_run"] else current + 1
        longest = max(longest, current)
    return longest


def held_from(loop, first, last=None, band_ps=15.0):
    """First cycle from which lock stays asserted, and every phase error stays within
    band_ps, up to last; None when that never happens."""
    start = None
    for sample in loop.history[first:last]:
        error = sample.phase_error_ps
        good = sample.rtl["lock"] == 1 and (error is None or error != error or abs(error) <= band_ps)
        if not good:
            start = None
        elif start is None:
            start = sample.cycle
    return start
