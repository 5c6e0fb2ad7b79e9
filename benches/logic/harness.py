# ----------------------------------------------------------------------------
# harness.py      gazquad_ctrl closed around the loop model
# ----------------------------------------------------------------------------
import copy
import json
import logging
import math
import os
from pathlib import Path

from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from gazquad.model import DIVIDES, Detector, Loop, Parameters

REFERENCE_PERIOD_S = 20e-9
HALF_PERIOD_S = REFERENCE_PERIOD_S / 2
FIRST_EDGE_S = 10e-9
OUTPUT_DELAY_PS = 1

ADDR_CONTROL = 0x0
ADDR_BAND = 0x1
ADDR_DUTY = 0x2
ADDR_SKEW = 0x3
ADDR_STATUS = 0x4
ADDR_LARGEST = 0x5
ADDR_SELFTEST = 0x6
ADDR_STATE = 0x7
ADDR_ERRORS = (0x8, 0x9, 0xA, 0xB)      # I->Q, Q->IB, IB->QB, QB->I

STATES = {0: "RESET", 1: "PRESET", 2: "BAND", 3: "ACQUIRE", 4: "TRIM", 5: "LOCK", 6: "HOLD",
          7: "FAIL"}
RATIO_OF_DIVIDE = {divide: code for code, divide in enumerate(DIVIDES)}


def parameters_from_environment(corner="tt"):
    """The model's figures: a JSON file named in the environment, else the built-in set."""
    path = os.environ.get("GAZQUAD_PARAMETERS")
    if path:
        return Parameters.from_json(path)
    return Parameters.nominal(corner)


class Bench:
    """Drives ref, fb, early, late and compare_out from the model, one half period a step."""

    def __init__(self, dut, name, parameters, seed=0):
        self.dut = dut
        self.name = name
        # cases share one simulation, so each keeps its own time origin
        period_ps = round(REFERENCE_PERIOD_S * 1e12)
        self.origin_ps = (get_sim_time(unit="ps") // period_ps + 1) * period_ps
        self.log = logging.getLogger(f"cocotb.logic.{name}")
        self.parameters = parameters
        self.loop = Loop(parameters, ratio=2, band=8)
        self.detector = Detector(parameters, seed=seed)
        self.step_index = 0
        self.gaps = []
        self.feedback_falls = []
        self.applied = {}
        self.compare_clock = 0
        self.reference_high = False
        self.apb_queue = []
        self.apb_phase = None
        self.apb_result = {}
        self.history = []
        self.locked_history = []
        self.running = 0
        self.pending_ratio = None
        self.enable_changes = []
        self.feedback_edges = []
        self.monitors = []
        self.checks = 0
        self.failures = 0
        self.messages = []
        self.record = []

        dut.ref_clk.value = 0
        dut.fb.value = 0
        dut.rst_n.value = 0
        dut.early.value = 0
        dut.late.value = 0
        dut.compare_out.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0

    # ------------------------------------------------------------------------
    # Checks
    # ------------------------------------------------------------------------
    def check(self, condition, text):
        self.checks += 1
        self.record.append(("pass  " if condition else "FAIL  ") + text)
        if condition:
            self.log.info("pass  %s", text)
        else:
            self.failures += 1
            self.messages.append(text)
            self.log.error("FAIL  %s", text)
        return bool(condition)

    def write_result(self, completed=True):
        folder = os.environ.get("LOGIC_RESULTS")
        if not folder:
            return
        record = dict(case=self.name, checks=self.checks, failures=self.failures,
                      messages=self.messages, record=self.record, completed=completed,
                      simulated_us=self.time * 1e6,
                      states=[[round(time * 1e6, 3), state] for time, state in self.history],
                      locked=[[round(time * 1e6, 3), level] for time, level in self.locked_history])
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / f"{self.name}.json").write_text(json.dumps(record, indent=1) + "\n")

    # ------------------------------------------------------------------------
    # Observers
    # ------------------------------------------------------------------------
    @property
    def time(self):
        return self.step_index * HALF_PERIOD_S

    @property
    def state(self):
        return STATES[int(self.dut.state.value)]

    def output(self, name):
        return int(getattr(self.dut, name).value)

    def running_count(self):
        """The running count as the next rising edge of ref sees it."""
        return self.running

    def state_entries(self, state, after=0.0):
        return [time for time, name in self.history if name == state and time >= after]

    def feedback_frequency_error(self):
        """Oscillator frequency against N times the reference, relative."""
        target = DIVIDES[self.loop.ratio] / REFERENCE_PERIOD_S
        return self.loop.frequency_hz / target - 1

    # ------------------------------------------------------------------------
    # Reference
    # ------------------------------------------------------------------------
    def drop_reference(self, start_s, stop_s):
        """No reference rising edge in [start_s, stop_s)."""
        self.gaps.append((start_s, stop_s))

    def next_rising(self, after=None):
        """Time of the first reference rising edge slot after the given time."""
        after = self.time if after is None else after
        index = math.floor((after - FIRST_EDGE_S) / REFERENCE_PERIOD_S + 1e-9) + 1
        return FIRST_EDGE_S + index * REFERENCE_PERIOD_S

    def rising_due(self, time):
        return all(not start <= time < stop for start, stop in self.gaps)

    # ------------------------------------------------------------------------
    # Stepping
    # ------------------------------------------------------------------------
    async def step(self):
        self.step_index += 1
        end = FIRST_EDGE_S + (self.step_index - 1) * HALF_PERIOD_S
        rising = (self.step_index % 2 == 1) and self.rising_due(end)
        falling = (self.step_index % 2 == 0) and self.reference_high

        # model first, so its fb edges can be placed ahead of the RTL
        before = copy.deepcopy(self.loop, {id(self.parameters): self.parameters})
        edges = self.loop.advance(end, reference_edge=rising)
        events = []
        self.feedback_edges += edges
        for edge in edges:
            events.append((edge, 1))
            width = 0.5 * self.loop.divide / max(self.loop.frequency_hz, 1e6)
            self.feedback_falls.append(edge + width)
        due = [fall for fall in self.feedback_falls if fall <= end]
        self.feedback_falls = [fall for fall in self.feedback_falls if fall > end]
        events += [(fall, 0) for fall in due]
        events.sort()

        change = None
        for time, level in events:
            await self.wait_until(time)
            self.dut.fb.value = level
            if level and change is None:
                await Timer(OUTPUT_DELAY_PS, unit="ps")
                enable = self.output("loop_enable")
                if enable != self.applied.get("loop_enable"):
                    change = (time, enable)

        # The watchdog switches the pump on an fb edge inside the step, so the
        # model repeats the step with the change at that edge.
        if change is not None:
            self.loop = before
            self.loop.advance(change[0])
            self.loop.set_controls(loop_enable=change[1])
            self.applied["loop_enable"] = change[1]
            self.enable_changes.append(change)
            self.loop.advance(end, reference_edge=rising)
        if edges and self.pending_ratio is not None:
            self.loop.set_controls(ratio=self.pending_ratio)
            self.pending_ratio = None
        await self.wait_until(end)
        if rising:
            self.dut.ref_clk.value = 1
            self.reference_high = True
        elif falling:
            self.dut.ref_clk.value = 0
            self.reference_high = False
        await Timer(OUTPUT_DELAY_PS, unit="ps")
        self.sample(rising)

    async def wait_until(self, time):
        target = self.origin_ps + round(time * 1e12)
        now = get_sim_time(unit="ps")
        if target > now:
            await Timer(target - now, unit="ps")

    def sample(self, rising):
        dut = self.dut
        controls = dict(loop_enable=self.output("loop_enable"), preset=self.output("preset"),
                        band=self.output("band"), ratio=self.output("ratio"))
        changed = {key: value for key, value in controls.items() if self.applied.get(key) != value}

        # The divider loads a new ratio at its terminal count, so the model
        # takes it just after the next fb edge.
        if "ratio" in changed and "ratio" in self.applied:
            self.pending_ratio = changed["ratio"]
            self.applied["ratio"] = changed.pop("ratio")
        if changed:
            self.loop.set_controls(**changed)
            self.applied.update(changed)
            if "loop_enable" in changed:
                self.enable_changes.append((self.time, changed["loop_enable"]))

        compare_clock = self.output("compare_clock")
        if compare_clock and not self.compare_clock:
            dut.compare_out.value = int(self.detector.decision(
                self.output("select"), self.output("dac"), self.output("duty"), self.output("skew")))
        self.compare_clock = compare_clock
        dut.early.value = int(self.loop.early)
        dut.late.value = int(self.loop.late)

        if self.step_index % 2 == 0:
            value = int(dut.running.value)
            self.running = value - 256 if value >= 128 else value

        state = self.state
        if not self.history or self.history[-1][1] != state:
            self.history.append((self.time, state))
        locked = self.output("locked")
        if not self.locked_history or self.locked_history[-1][1] != locked:
            self.locked_history.append((self.time, locked))
        for monitor in self.monitors:
            monitor(self)
        if rising:
            self.apb_edge()

    async def run_for(self, duration_s):
        stop = self.time + duration_s
        while self.time < stop - 1e-15:
            await self.step()

    async def run_until(self, condition, limit_s):
        """Step until condition(bench) holds; False if limit_s passes first."""
        stop = self.time + limit_s
        while self.time < stop - 1e-15:
            await self.step()
            if condition(self):
                return True
        return False

    # ------------------------------------------------------------------------
    # Reset
    # ------------------------------------------------------------------------
    async def reset(self, duration_s=100e-9):
        self.dut.rst_n.value = 0
        self.apb_queue.clear()
        self.apb_phase = None
        self.dut.psel.value = 0
        self.dut.penable.value = 0
        await self.run_for(duration_s)
        self.dut.rst_n.value = 1

    # ------------------------------------------------------------------------
    # Register port
    # ------------------------------------------------------------------------
    def apb_edge(self):
        """One APB transfer at a time: setup after one ref edge, access after the next."""
        dut = self.dut
        if self.apb_phase is None:
            if not self.apb_queue:
                return
            self.apb_phase = ("setup",) + self.apb_queue.pop(0)
            _, address, data, write, token = self.apb_phase
            dut.psel.value = 1
            dut.penable.value = 0
            dut.pwrite.value = int(write)
            dut.paddr.value = address
            dut.pwdata.value = data if write else 0
        elif self.apb_phase[0] == "setup":
            _, address, data, write, token = self.apb_phase
            self.apb_phase = ("access", address, data, write, token)
            dut.penable.value = 1
        else:
            _, address, data, write, token = self.apb_phase
            self.apb_result[token] = self.apb_read_value
            self.apb_phase = None
            dut.psel.value = 0
            dut.penable.value = 0
            dut.pwrite.value = 0
            self.apb_edge()

    def apb_capture(self):
        if self.apb_phase is not None and self.apb_phase[0] == "access":
            self.apb_read_value = self.output("prdata")

    async def transfer(self, address, data, write):
        token = object()
        self.apb_read_value = None
        self.apb_queue.append((address, data, write, token))
        while token not in self.apb_result:
            self.apb_capture()
            await self.step()
        return self.apb_result.pop(token)

    async def write(self, address, data):
        await self.transfer(address, data, True)

    async def read(self, address):
        return await self.transfer(address, 0, False)

    # ------------------------------------------------------------------------
    # Common sequences
    # ------------------------------------------------------------------------
    async def start(self, divide=20, auto_relock=False, reset_s=100e-9):
        await self.reset(reset_s)
        self.reset_release = self.time
        control = RATIO_OF_DIVIDE[divide] | (4 if auto_relock else 0)
        if control != 2:
            await self.write(ADDR_CONTROL, control)

    async def wait_locked(self, limit_s=40e-6):
        return await self.run_until(lambda bench: bench.output("locked") == 1, limit_s)

    def release_time(self, after=0.0):
        entries = self.state_entries("ACQUIRE", after)
        return entries[0] if entries else None
