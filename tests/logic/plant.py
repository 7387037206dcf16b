"""The controller and DLL around clockgen_logic, from the sampled model."""
import json
import os
import pathlib

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, Event, FallingEdge, First, RisingEdge, Timer, ValueChange

from model.dll import Dll
from model.params import Params, typical
from model.period import Synth, period

LOGIC_NS = 8
LOGIC_FS = LOGIC_NS * 1_000_000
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
        self._v_tile = v_tile
        self.handles = {}
        self.clk = dut.clk_logic
        self.clock_start = None

        # DLL disturbances, taken from the next clk_logic edge
        self._forced_delay = None
        self._flags_override = None
        self.dll_changed = Event()

        # Output
        self.q = 0
        self.divider = 0
        self.pre = 0
        self.running = False
        self._lose_next = False
        self.drop_relaunches = 0
        self.enable_latch = 0
        self.q_event = Event()
        self.q_waiters = 0
        self.code = None
        self.tile_en = 0
        # Planned Q edges as (fs, level), the output waking at the last of them
        self.pending = []
        self.next_edge = None
        self.generation = 0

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
        # The simulator drives the clock, which saves two Python wake-ups a cycle
        Clock(dut.clk_logic, LOGIC_NS, unit="ns", impl="gpi").start(start_high=False)
        self.clock_start = get_sim_time("step")

        # A reset already low at time zero gives Icarus no negedge
        await Timer(1, unit="ns")
        dut.rst_n.value = 0
        await ClockCycles(dut.clk_logic, reset_cycles)
        await FallingEdge(dut.clk_logic)
        dut.rst_n.value = 1

        self.code = int(dut.code.value)
        self.tile_en = int(dut.tile_en.value)
        cocotb.start_soon(self.step_dll())
        for watch in (self.watch_relaunch, self.watch_stop, self.watch_search, self.watch_enable, self.watch_code):
            cocotb.start_soon(watch())
        for name in ("code", "tile_en"):
            cocotb.start_soon(self.watch_input(name))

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

    @property
    def forced_delay(self):
        return self._forced_delay

    @forced_delay.setter
    def forced_delay(self, value):
        self._forced_delay = value
        self.dll_changed.set()

    @property
    def flags_override(self):
        return self._flags_override

    @flags_override.setter
    def flags_override(self, value):
        self._flags_override = value
        self.dll_changed.set()

    def dll_state(self):
        dll = self.dll
        return (dll.delay, dll.settled_delay, tuple(map(tuple, dll.moving)), dll.enabled, dll.wrong_pairing)

    def on_rising_edge(self):
        """True in the time step of a clk_logic rising edge."""
        return (get_sim_time("step") - self.clock_start) % LOGIC_FS == LOGIC_FS // 2 and int(self.clk.value) == 1

    async def step_dll(self):
        dut = self.dut
        edge_due = False
        while True:
            if not edge_due:
                await RisingEdge(self.clk)
            self.dll_changed.clear()
            before = self.dll_state()
            if int(dut.preset.value):
                self.dll.preset()
            else:
                enabled = bool(int(dut.pfd_en.value))
                for _ in range(REFERENCE_CYCLES):
                    self.dll.cycle(enabled)
            if self._forced_delay is not None:
                self.dll.force_delay(self._forced_delay)
            slow, fast = self.dll.slow, self.dll.fast
            steady = self._flags_override is None and self.dll_state() == before
            if self._flags_override is not None:
                slow, fast = self._flags_override()

            # The lock detector's samplers run on the reference, not on clk_logic
            await Timer(3, unit="ns")
            dut.slow.value = int(slow)
            dut.fast.value = int(fast)

            # A step that changed nothing gives the same at every later edge, so we sleep until
            # preset, pfd_en or a disturbance changes
            edge_due = False
            if steady:
                await First(ValueChange(dut.preset), ValueChange(dut.pfd_en), self.dll_changed.wait())
                # A case that waited for this rising edge is resumed before the plant, so a
                # disturbance it sets there still acts on this edge
                edge_due = self.dll_changed.is_set() and self.on_rising_edge()

    # Controller: clock_ff, replica loop, prescale4 and clock_buf

    @property
    def v_tile(self):
        return self._v_tile

    @v_tile.setter
    def v_tile(self, value):
        # The edge already due keeps its half period, as the replica launched it
        self.catch_up()
        self._v_tile = value
        self.refine()

    @property
    def lose_next(self):
        return self._lose_next

    @lose_next.setter
    def lose_next(self, value):
        self.catch_up()
        self._lose_next = value
        self.refine()

    def half_fs(self, code, level):
        key = (code, level, self._v_tile)
        if key not in self.half_cache:
            half = Synth(self.params, code, self._v_tile).half_period(level)
            self.half_cache[key] = round(half * 1e15)
        return self.half_cache[key]

    def half_ns(self, code):
        """Shorter of the two half periods at a code."""
        return min(self.half_fs(code, 0), self.half_fs(code, 1)) * 1e-6

    def period_ns(self, code):
        return period(self.params, code, self._v_tile) * 1e9

    def set_q(self, level, moment, tile_en):
        if level == self.q:
            return
        self.q = level
        if self.q_waiters:
            self.q_event.set()
            self.q_event = Event()
        self.q_edges.append(moment)
        if level:
            self.q_rises.append(moment)
            self.enable_latch = tile_en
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
        self.set_q(1 - self.q, now(), int(self.dut.tile_en.value))
        self.running = True

    # Q runs ahead of Python. Its edges are planned from the last one, and the output wakes only at
    # the edge that moves clk_pre, which is all the logic sees. An edge that a case or tile_en can
    # observe is woken at exactly its time. Events from the logic first take the edges due up to
    # their own time, because a Q edge at the same time as a clk_logic edge comes first.

    def plan(self):
        time, level, divider = self.next_edge, 1 - self.q, self.divider
        self.pending = [(time, level)]
        if self._lose_next or self.q_waiters or self.tile_en:
            return
        while not level or (divider + 1) % 2:
            divider += level
            time += self.half_fs(self.code, level)
            level = 1 - level
            self.pending.append((time, level))

    def catch_up(self):
        """Takes the planned edges up to now."""
        moment = get_sim_time("step")
        while self.running and self.pending and self.pending[0][0] <= moment:
            time, level = self.pending.pop(0)
            if self._lose_next:
                self._lose_next = False
                self.running = False
                self.lost.append(time / 1e6)
                self.pending = []
                return
            self.set_q(level, time / 1e6, self.tile_en)
            self.next_edge = self.pending[0][0] if self.pending else time + self.half_fs(self.code, level)

    def refine(self):
        """Keeps only the next planned edge, so that what changed now acts from exactly there."""
        self.catch_up()
        if self.running and len(self.pending) != 1:
            del self.pending[1:]
            self.restart()

    def restart(self):
        self.generation += 1
        if self.running:
            cocotb.start_soon(self.output(self.generation))

    async def output(self, generation):
        while self.running and generation == self.generation:
            if not self.pending:
                self.plan()
            await Timer(self.pending[-1][0] - get_sim_time("step"), unit="step")
            if generation != self.generation:
                return
            self.catch_up()

    async def watch_relaunch(self):
        while True:
            await RisingEdge(self.dut.relaunch)
            self.catch_up()
            self.relaunch()
            if self.running:
                self.next_edge = get_sim_time("step") + self.half_fs(int(self.dut.code.value), self.q)
            self.pending = []
            self.restart()

    async def watch_stop(self):
        while True:
            await FallingEdge(self.dut.run)
            self.catch_up()
            self.set_q(0, now(), self.tile_en)
            self.running = False
            self.pending = []
            self.restart()

    async def watch_input(self, name):
        """Follow a plant input that the edge plan depends on (code, tile_en)."""
        signal = getattr(self.dut, name)
        while True:
            await ValueChange(signal)
            self.catch_up()
            setattr(self, name, int(signal.value))
            self.refine()

    # Search trials and tile_en during calibration

    async def watch_search(self):
        dut = self.dut
        state = dut.search.state
        while True:
            await ValueChange(state)
            if int(state.value) != JUDGE:
                continue
            # JUDGE lasts one cycle
            await FallingEdge(self.clk)
            if int(dut.search.busy.value) and int(state.value) == JUDGE:
                self.trials.append((int(dut.search.trial.value), int(dut.search.measured.value),
                                    bool(int(dut.search.spoiled.value))))

    async def watch_enable(self):
        """Counts the cycles in which tile_en is high during a calibration."""
        busy, tile_en = self.dut.search.busy, self.dut.tile_en
        while True:
            if not (int(busy.value) and int(tile_en.value)):
                await First(ValueChange(busy), ValueChange(tile_en))
            await FallingEdge(self.clk)
            if int(busy.value) and int(tile_en.value):
                self.tile_en_high_calibrating += 1

    async def watch_code(self):
        """The code moves only with run low, and run rises two cycles after it at the earliest.

        Both are sampled on the falling clk_logic edge after each change, and the cycles between
        changes are counted from the time."""
        dut = self.dut
        last, running = int(dut.code.value), False
        await FallingEdge(self.clk)
        changed = get_sim_time("step") - LOGIC_FS
        while True:
            moment = get_sim_time("step")
            code, run = int(dut.code.value), self.high("run")
            if code != last:
                if run:
                    self.code_faults.append(f"code moved to {code} with run high at {now():.1f} ns")
                last, changed = code, moment
            since = round((moment - changed) / LOGIC_FS)
            if run and not running and since < 2:
                self.code_faults.append(f"run rose {since} cycles after a code change at {now():.1f} ns")
            running = run
            await First(ValueChange(dut.code), ValueChange(dut.run))
            await FallingEdge(self.clk)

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

    async def wait_for(self, condition, limit, what, signals=()):
        """Cycles until condition() holds, failing after limit cycles.

        A condition of the given signals alone is checked only on the falling edge after one of
        them changes, and the cycles in between are counted from the time."""
        if not signals:
            for cycle in range(limit):
                if condition():
                    return cycle
                await FallingEdge(self.clk)
            raise AssertionError(f"{what} not seen within {limit} cycles")

        if condition():
            return 0
        await FallingEdge(self.clk)
        first = get_sim_time("step")
        last = first + (limit - 2) * LOGIC_FS
        while True:
            moment = get_sim_time("step")
            cycle = 1 + round((moment - first) / LOGIC_FS)
            if cycle >= limit:
                raise AssertionError(f"{what} not seen within {limit} cycles")
            if condition():
                return cycle
            if moment < last:
                await First(*(ValueChange(signal) for signal in signals), Timer(last - moment, unit="step"))
            await FallingEdge(self.clk)

    async def wait_for_q_edge(self):
        self.q_waiters += 1
        self.refine()
        try:
            await self.q_event.wait()
        finally:
            self.q_waiters -= 1

    def handle(self, name):
        if name not in self.handles:
            handle = self.dut
            for part in name.split("."):
                handle = getattr(handle, part)
            self.handles[name] = handle
        return self.handles[name]

    def high(self, name):
        return bool(int(self.handle(name).value))

    async def lock_and_run(self, limit=400):
        """Waits for lock, run and an enabled tile clock."""
        await self.wait_for(lambda: self.high("tile_en"), limit, "tile_en after lock",
                            signals=[self.dut.tile_en])
