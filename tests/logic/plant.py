"""The controller and DLL around clockgen_logic, from the sampled model."""
import json
import os
import pathlib

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, Event, FallingEdge, First, RisingEdge, Timer

from model.dll import Dll
from model.params import Params, typical
from model.period import Synth, period

LOGIC_NS = 8
REFERENCE_CYCLES = 8

# Register map
CONTROL, TARGET, CODE, WATCHDOG, STATUS, EVENTS, COUNT, SEQUENCE = range(8)
RUN_ENABLE, CALIBRATE, RUN_ON_FAIL = 1, 2, 4
LOCKED, LOST, CAL_BUSY, CAL_DONE, CAL_FAIL = 1, 2, 4, 8, 16

RESET_CODE = 0x108
RESET_TARGET = 512
RESET_LIMIT = 6
RESET_PRESET_CYCLES = 8
RESET_LOCK_SAMPLES = 16
SHORTEST_PRESET_CYCLES = 2
SHORTEST_LOCK_SAMPLES = 4

SS_HOT_PARAMS = pathlib.Path(__file__).resolve().parent.parent / "cases" / "ss_hot_model_params.json"

OUTPUTS = ("preset", "pfd_en", "run", "relaunch", "tile_en", "code", "rdata")

# Search states, in the order of clockgen_search's state_t
JUDGE = 10


def now():
    return get_sim_time("ns")


def record(**figures):
    """Adds figures of one case to the bench's figure file."""
    path = os.environ.get("LOGIC_FIGURES")
    if path:
        with open(path, "a") as out:
            out.write(json.dumps(figures) + "\n")


def sequence_word(preset_cycles, lock_samples):
    return lock_samples << 8 | preset_cycles


def load_params(path=SS_HOT_PARAMS):
    """Params from a stored model bench fit, which names the command that made it."""
    stored = json.loads(pathlib.Path(path).read_text())
    if not stored.get("command") or "params" not in stored:
        raise ValueError(f"{path} does not name the command that made its parameters")

    def frozen(value):
        return tuple(frozen(item) for item in value) if isinstance(value, list) else value
    return Params(**{name: frozen(value) for name, value in stored["params"].items()})


class Plant:
    """DLL stepped by the model, and Q, clk_pre and tile_clk built from its half periods."""

    def __init__(self, dut, v_tile=1.2, params=None, corner="typical"):
        self.dut = dut
        self.params = params or typical()
        self.corner = corner
        self.dll = Dll(self.params)
        self.v_tile = v_tile

        # DLL disturbances
        self.forced_delay = None
        self.flags_override = None

        # Output
        self.q = 0
        self.divider = 0
        self.pre = 0
        self.running = False
        self.lose_next = False
        self.drop_relaunches = 0
        self.enable_latch = 0
        self.q_event = Event()

        # Event lists (ns)
        self.q_edges = []
        self.q_rises = []
        self.lost = []
        self.relaunches = []
        self.dropped = []
        self.tile_rises = []
        self.tile_falls = []
        self.tile_en_high_calibrating = 0
        self.trials = []
        self.code_faults = []
        self.half_cache = {}

    # Start-up

    async def start(self, reset_cycles=4, sequence=None):
        """Asserts reset 1 ns in, before the first clock edge, and starts the plant after release.

        A sequence word is written on the logic's first edge out of reset, so that it already sets
        the first preset; start then returns after that edge."""
        dut = self.dut
        dut.rst_n.value = 1
        dut.slow.value = 0
        dut.fast.value = 0
        dut.clk_pre.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.we.value = 0
        Clock(dut.clk_logic, LOGIC_NS, unit="ns").start(start_high=False)

        # A reset already low at time zero gives Icarus no negedge
        await Timer(1, unit="ns")
        dut.rst_n.value = 0
        await ClockCycles(dut.clk_logic, reset_cycles)
        await FallingEdge(dut.clk_logic)
        dut.rst_n.value = 1

        cocotb.start_soon(self.step_dll())
        cocotb.start_soon(self.output())
        cocotb.start_soon(self.watch_search())
        cocotb.start_soon(self.watch_code())

        # Two more edges release the logic's own reset. Writes before then are ignored.
        if sequence is not None:
            dut.addr.value = SEQUENCE
            dut.wdata.value = sequence
            dut.we.value = 1
        await ClockCycles(dut.clk_logic, 2)
        await FallingEdge(dut.clk_logic)
        if sequence is not None:
            await FallingEdge(dut.clk_logic)
            dut.we.value = 0

    # DLL and lock detector

    async def step_dll(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk_logic)
            if int(dut.preset.value):
                self.dll.preset()
            else:
                enabled = bool(int(dut.pfd_en.value))
                for _ in range(REFERENCE_CYCLES):
                    self.dll.cycle(enabled)
            if self.forced_delay is not None:
                self.dll.force_delay(self.forced_delay)
            slow, fast = self.dll.slow, self.dll.fast
            if self.flags_override is not None:
                slow, fast = self.flags_override()

            # The lock detector's samplers run on the reference, not on clk_logic
            await Timer(3, unit="ns")
            dut.slow.value = int(slow)
            dut.fast.value = int(fast)

    # Controller: clock_ff, replica loop, prescale4 and clock_buf

    def half_fs(self, code, level):
        key = (code, level, self.v_tile)
        if key not in self.half_cache:
            half = Synth(self.params, code, self.v_tile).half_period(level)
            self.half_cache[key] = round(half * 1e15)
        return self.half_cache[key]

    def half_ns(self, code):
        """Shorter of the two half periods at a code."""
        return min(self.half_fs(code, 0), self.half_fs(code, 1)) * 1e-6

    def period_ns(self, code):
        return period(self.params, code, self.v_tile) * 1e9

    def set_q(self, level):
        if level == self.q:
            return
        self.q = level
        self.q_event.set()
        self.q_event = Event()
        moment = now()
        self.q_edges.append(moment)
        if level:
            self.q_rises.append(moment)
            self.enable_latch = int(self.dut.tile_en.value)
            if self.enable_latch:
                self.tile_rises.append(moment)
            self.divider += 1
            if self.divider % 2 == 0:
                self.pre ^= 1
                self.dut.clk_pre.value = self.pre
        elif self.enable_latch:
            self.tile_falls.append(moment)
            self.enable_latch = 0

    def relaunch(self):
        if not int(self.dut.run.value):
            return
        self.relaunches.append(now())
        if self.drop_relaunches:
            self.drop_relaunches -= 1
            self.dropped.append(now())
            self.running = False
            return
        self.set_q(1 - self.q)
        self.running = True

    async def output(self):
        dut = self.dut
        while True:
            launch = RisingEdge(dut.relaunch)
            stop = FallingEdge(dut.run)
            if not self.running:
                fired = await First(launch, stop)
                if fired is launch:
                    self.relaunch()
                else:
                    self.set_q(0)
                continue

            half = Timer(self.half_fs(int(dut.code.value), self.q), unit="fs")
            fired = await First(half, launch, stop)
            if fired is half:
                if self.lose_next:
                    self.lose_next = False
                    self.running = False
                    self.lost.append(now())
                else:
                    self.set_q(1 - self.q)
            elif fired is launch:
                self.relaunch()
            else:
                self.set_q(0)
                self.running = False

    # Search trials and tile_en during calibration

    async def watch_search(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.clk_logic)
            if not int(dut.search.busy.value):
                continue
            if int(dut.tile_en.value):
                self.tile_en_high_calibrating += 1
            if int(dut.search.state.value) == JUDGE:
                self.trials.append((int(dut.search.trial.value), int(dut.search.measured.value),
                                    bool(int(dut.search.spoiled.value))))

    async def watch_code(self):
        """The code moves only with run low, and run rises two cycles after it at the earliest."""
        dut = self.dut
        last, since, running = int(dut.code.value), 0, False
        while True:
            await FallingEdge(dut.clk_logic)
            code, run = int(dut.code.value), self.high("run")
            if code != last:
                if run:
                    self.code_faults.append(f"code moved to {code} with run high at {now():.1f} ns")
                last, since = code, 0
            else:
                since += 1
            if run and not running and since < 2:
                self.code_faults.append(f"run rose {since} cycles after a code change at {now():.1f} ns")
            running = run

    # Register port

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk_logic)
        dut.addr.value = address
        dut.wdata.value = data
        dut.we.value = 1
        await FallingEdge(dut.clk_logic)
        dut.we.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk_logic)
        dut.addr.value = address
        await FallingEdge(dut.clk_logic)
        return int(dut.rdata.value)

    # Waiting

    async def cycles(self, count):
        await ClockCycles(self.dut.clk_logic, count)

    async def wait_for(self, condition, limit, what):
        """Cycles until condition() holds, failing after limit cycles."""
        for cycle in range(limit):
            if condition():
                return cycle
            await FallingEdge(self.dut.clk_logic)
        raise AssertionError(f"{what} not seen within {limit} cycles")

    async def wait_for_q_edge(self):
        await self.q_event.wait()

    def high(self, name):
        handle = self.dut
        for part in name.split("."):
            handle = getattr(handle, part)
        return bool(int(handle.value))

    async def lock_and_run(self, limit=400):
        """Waits for lock, run and an enabled tile clock."""
        await self.wait_for(lambda: self.high("tile_en"), limit, "tile_en after lock")
