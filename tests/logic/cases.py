"""Cases of the logic bench: clockgen_logic on Icarus against the sampled model."""
import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

import figures
from model.params import TOP_CODE
from model.search import count_for_period, search
from plant import (CAL_BUSY, CAL_DONE, CAL_FAIL, CALIBRATE, CODE, CONTROL, COUNT, EVENTS, LOCKED, LOGIC_NS, LOST,
                   OUTPUTS, RESET_CODE, RESET_LIMIT, RESET_LOCK_SAMPLES, RESET_PRESET_CYCLES, RESET_TARGET,
                   RUN_ENABLE, RUN_ON_FAIL, SEQUENCE, SHORTEST_LOCK_SAMPLES, SHORTEST_PRESET_CYCLES, STATUS,
                   TARGET, WATCHDOG, Plant, load_params, now, record, sequence_word)

WATCHDOG_ROW_NS = 100

# Search states, in the order of clockgen_search's state_t
OPEN = 7


def unknown_outputs(dut):
    return [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]


def check_period(plant, code, after, count=8):
    """The last output periods are the model's period at the code."""
    rises = [edge for edge in plant.q_rises if edge > after]
    measured = figures.periods(rises)[-count:]
    expected = plant.period_ns(code)
    assert len(measured) == count, f"only {len(measured)} output periods after {after:.1f} ns"
    for value in measured:
        assert abs(value - expected) < 1e-3, f"output period {value:.4f} ns, model {expected:.4f} ns"


async def watch_order(plant, events):
    """Times at which tile_en and run fall."""
    dut = plant.dut
    while True:
        await FallingEdge(dut.clk_logic)
        for name in ("tile_en", "run"):
            level = plant.high(name)
            if events["last"][name] and not level:
                events[name].append(now())
            events["last"][name] = level


def order_watcher(plant):
    events = {"tile_en": [], "run": [], "last": {"tile_en": False, "run": False}}
    cocotb.start_soon(watch_order(plant, events))
    return events


async def lose_pulses(plant, offsets, settle=12):
    """Loses the output edge that follows each offset (in Q edges) after a clk_pre edge."""
    dut = plant.dut
    for offset in offsets:
        await plant.wait_for(lambda: plant.running and plant.high("tile_en"), 200, "a running output")
        await plant.cycles(settle)
        await RisingEdge(dut.clk_pre)
        for _ in range(offset):
            await plant.wait_for_q_edge()
        plant.lose_next = True
        await plant.wait_for(lambda: not plant.lose_next, 20, "the lost pulse")
        try:
            await plant.wait_for(lambda: plant.running, 40, "the relaunched output")
        except AssertionError:
            # The restore time is then only known to exceed the wait
            record(watchdog_ns=now() - plant.lost[-1])
            raise
    return figures.restore_times(plant.lost, plant.q_edges)


def model_count(plant, code):
    return count_for_period(plant.period_ns(code) * 1e-9)


def check_best(plant, target, code):
    """The code is a brute-force best over the model's counts, by a margin that a count one edge
    off cannot flip."""
    distances = sorted({abs(target - model_count(plant, trial)) for trial in range(TOP_CODE + 1)})
    assert distances[1] - distances[0] >= 3, f"target {target} is too near a tie to judge"
    found = abs(target - model_count(plant, code))
    assert found == distances[0], f"code {code} is {found} edges from {target}, the best code {distances[0]}"


async def calibrate(plant, target, control=RUN_ENABLE | CALIBRATE, count_relaunches=True):
    """Calibrate to a target count; returns the model's answer on the RTL's counts, the RTL's
    trials and the watchdog relaunches during the search."""
    first = len(plant.trials)
    relaunches = len(plant.relaunches)
    kicks = await plant.read(EVENTS) & 0xff
    await plant.write(TARGET, target)
    await plant.write(CONTROL, control)
    await plant.wait_for(lambda: plant.high("search.busy"), 40, "calibration start")
    await plant.wait_for(lambda: not plant.high("search.busy"), 60000, "calibration end",
                         signals=[plant.dut.search.busy])
    trials = plant.trials[first:]
    replay = list(trials)

    def count_at(code):
        assert replay, f"the model asked for code {code} after the RTL had finished"
        trial, count, spoiled = replay.pop(0)
        assert trial == code, f"the RTL tried code {trial} where the model tries {code}"
        return None if spoiled else count

    expected = search(count_at, target)
    assert not replay, f"the RTL tried {len(replay)} codes more than the model"
    code, count, ok = expected
    record(note=f"search at {plant.corner}, {plant.v_tile} V for count {target}: code {code}, count {count}, "
                f"ok {ok}, {len(trials)} trials, model period {plant.period_ns(code):.4f} ns")

    kicked = (await plant.read(EVENTS) & 0xff) - kicks
    if count_relaunches:
        assert len(plant.relaunches) - relaunches == len(trials) + kicked, \
            f"{len(plant.relaunches) - relaunches} relaunches for {len(trials)} trials and {kicked} kicks"
    assert plant.tile_en_high_calibrating == 0, "tile_en was high during the calibration"

    assert not plant.code_faults, "; ".join(plant.code_faults)

    # Every count within one edge of the model's
    for trial, measured, spoiled in trials:
        if not spoiled:
            model = model_count(plant, trial)
            assert abs(measured - model) <= 1, f"code {trial}: count {measured}, model {model}"
    return expected, trials, kicked


async def search_case(dut, target, v_tile=1.2):
    """Lock, then calibrate to a target count; returns the plant and the model's answer."""
    plant = Plant(dut, v_tile=v_tile)
    await plant.start()
    await plant.lock_and_run()
    expected, _, _ = await calibrate(plant, target)
    return plant, expected


async def at_window(plant, trials, cycle):
    """Waits for a cycle of the count window after the given number of judged trials."""
    dut = plant.dut
    await plant.wait_for(lambda: len(plant.trials) >= trials and int(dut.search.state.value) == OPEN
                         and int(dut.search.timer.value) == cycle, 40000, f"cycle {cycle} of window {trials + 1}")


@cocotb.test(timeout_time=2, timeout_unit="us")
async def reset_outputs(dut):
    """Every output known in reset and after its release."""
    plant = Plant(dut)
    cocotb.start_soon(plant.start(reset_cycles=6))

    # Reset is asserted at 1 ns and the first clock edge comes at 4 ns
    await Timer(2, unit="ns")
    unknown = set(unknown_outputs(dut))
    await plant.cycles(4)
    unknown |= set(unknown_outputs(dut))
    await plant.wait_for(lambda: plant.high("rst_n"), 10, "reset release")
    for _ in range(4):
        await FallingEdge(dut.clk_logic)
        unknown |= set(unknown_outputs(dut))
    record(reset_unknowns=len(unknown))
    assert not unknown, f"unknown after reset: {sorted(unknown)}"


@cocotb.test(timeout_time=10, timeout_unit="us")
async def cold_start(dut):
    """Preset, acquisition, lock and a running output at the reset code."""
    plant = Plant(dut)
    await plant.start()
    assert plant.high("preset") and not plant.high("pfd_en") and not plant.high("run")
    preset = await plant.wait_for(lambda: not plant.high("preset"), 40, "preset release")
    assert preset >= 8, f"preset held for only {preset} cycles"
    assert plant.high("pfd_en")
    locked = await plant.wait_for(lambda: plant.high("sequencer.locked"), 300, "lock")
    assert locked >= 16, f"lock declared after {locked} samples"
    assert not plant.high("run")
    await plant.lock_and_run()
    await plant.cycles(40)
    check_period(plant, RESET_CODE, plant.tile_rises[0])
    assert not plant.code_faults, "; ".join(plant.code_faults)
    assert await plant.read(STATUS) & LOCKED
    assert await plant.read(EVENTS) == 0


@cocotb.test(timeout_time=20, timeout_unit="us")
async def lock_loss(dut):
    """A disturbed line is seen as lost, stopped cleanly, preset and locked again."""
    plant = Plant(dut)
    await plant.start()
    await plant.lock_and_run()
    order = order_watcher(plant)
    await plant.cycles(20)

    plant.forced_delay = plant.params.period + 5 * plant.params.tap
    await plant.wait_for(lambda: plant.high("preset"), 40, "preset after loss")
    plant.forced_delay = None
    assert order["tile_en"] and order["run"] and order["tile_en"][0] < order["run"][0], \
        "tile_en did not fall before run"
    status = await plant.read(STATUS)
    assert status & LOST and not status & LOCKED and status >> 8 == 1, f"status {status:#06x}"

    await plant.lock_and_run()
    status = await plant.read(STATUS)
    assert status & LOST and status & LOCKED, f"status {status:#06x} after relock"
    await plant.write(STATUS, LOST)
    status = await plant.read(STATUS)
    assert not status & LOST and status >> 8 == 1, f"status {status:#06x} after clearing"


@cocotb.test(timeout_time=30, timeout_unit="us")
async def clamped_line(dut):
    """A line held at the fast clamp never locks and is preset again, counted."""
    plant = Plant(dut)
    plant.forced_delay = plant.params.clamp_min
    await plant.start()
    for _ in range(600):
        await FallingEdge(dut.clk_logic)
        assert not plant.high("sequencer.locked"), "lock declared at the fast clamp"
        assert not plant.high("run")
    presets = (await plant.read(EVENTS)) >> 8
    assert presets >= 10, f"{presets} presets in 600 cycles at the clamp"
    plant.forced_delay = None
    await plant.lock_and_run()


@cocotb.test(timeout_time=20, timeout_unit="us")
async def acquire_timeout(dut):
    """Flags that never settle and never persist preset again after 256 cycles."""
    plant = Plant(dut)
    pattern = [True, True, False, False, False]
    step = {"n": 0}

    def flicker():
        step["n"] += 1
        return pattern[step["n"] % len(pattern)], False

    plant.flags_override = flicker
    await plant.start()
    await plant.wait_for(lambda: plant.high("pfd_en"), 20, "acquisition")
    cycles = await plant.wait_for(lambda: plant.high("preset"), 300, "preset after the timeout")
    assert 250 <= cycles <= 260, f"preset again after {cycles} cycles"
    assert (await plant.read(EVENTS)) >> 8 == 1
    plant.flags_override = None
    await plant.lock_and_run()


@cocotb.test(timeout_time=600, timeout_unit="us")
async def calibrate_4ns(dut):
    """The search for a 4 ns period picks the model's code and runs it."""
    target = count_for_period(4e-9)
    plant, (code, count, ok) = await search_case(dut, target)
    status = await plant.read(STATUS)
    assert ok and status & CAL_DONE and not status & CAL_FAIL, f"status {status:#06x}, model ok {ok}"
    assert await plant.read(CODE) == code, f"code {await plant.read(CODE)}, model {code}"
    assert await plant.read(COUNT) == count
    assert abs(plant.period_ns(code) - 4) <= 0.0625, f"period {plant.period_ns(code):.4f} ns at code {code}"
    start = now()
    await plant.lock_and_run()
    await plant.cycles(20)
    check_period(plant, code, start)
    assert await plant.read(EVENTS) & 0xff == 0, "the watchdog fired during calibration"


@cocotb.test(timeout_time=600, timeout_unit="us")
async def calibrate_unreachable(dut):
    """A target above code 0's count fails, keeps code 0 and leaves run low."""
    target = count_for_period(1.5e-9)
    plant, (code, count, ok) = await search_case(dut, target)
    status = await plant.read(STATUS)
    assert not ok and code == 0
    assert status & CAL_DONE and status & CAL_FAIL and not status & CAL_BUSY, f"status {status:#06x}"
    assert await plant.read(CODE) == code
    for _ in range(200):
        await FallingEdge(dut.clk_logic)
        assert not plant.high("run") and not plant.high("tile_en"), "run after a failed calibration"
    await plant.write(CONTROL, RUN_ENABLE | RUN_ON_FAIL)
    await plant.lock_and_run(limit=40)


async def lost_pulse(dut, v_tile, code, params=None, corner="typical"):
    plant = Plant(dut, v_tile=v_tile, params=params, corner=corner)
    await plant.start()
    await plant.write(CODE, code)
    await plant.lock_and_run()

    # A running output must never be relaunched, however long its period
    await plant.cycles(200)
    assert (await plant.read(EVENTS)) & 0xff == 0, "the watchdog relaunched a running output"

    times = await lose_pulses(plant, offsets=[0, 0, 0, 0, 1, 2, 3, 5])
    worst = max(times)
    record(watchdog_ns=worst)
    record(note=f"restore at {plant.corner}, {v_tile} V, code {code} (period {plant.period_ns(code):.3f} ns): "
                + ", ".join(f"{value:.2f}" for value in times) + " ns")
    assert (await plant.read(EVENTS)) & 0xff == len(times)
    assert worst <= WATCHDOG_ROW_NS, f"output restored after {worst:.2f} ns"
    await plant.cycles(20)
    check_period(plant, code, plant.relaunches[-1])
    narrow = figures.runts(plant.tile_rises, plant.tile_falls, plant.half_ns(code))
    assert not narrow, f"runt pulses on tile_clk: {narrow}"


@cocotb.test(timeout_time=20, timeout_unit="us")
async def lost_pulse_nominal(dut):
    """A lost pulse at 1.2 V and the reset code is relaunched within 100 ns."""
    await lost_pulse(dut, 1.2, RESET_CODE)


@cocotb.test(timeout_time=20, timeout_unit="us")
async def lost_pulse_low_supply(dut):
    """The same at a 0.9 V tile supply and the top code, the longest period."""
    await lost_pulse(dut, 0.9, TOP_CODE)


@cocotb.test(timeout_time=30, timeout_unit="us")
async def lost_pulse_ss_hot_low_supply(dut):
    """The same at ss_hot, where the top code at 0.9 V gives the longest period of all."""
    await lost_pulse(dut, 0.9, TOP_CODE, params=load_params(), corner="ss_hot")


@cocotb.test(timeout_time=20, timeout_unit="us")
async def lost_relaunch(dut):
    """A relaunch whose own edge is lost is retried."""
    plant = Plant(dut)
    await plant.start()
    await plant.lock_and_run()
    await plant.cycles(20)
    plant.drop_relaunches = 1
    plant.lose_next = True
    await plant.wait_for(lambda: plant.dropped, 40, "the dropped relaunch")
    await plant.wait_for(lambda: plant.running, 40, "the retried relaunch")
    assert len(plant.relaunches) >= 2 and plant.relaunches[-1] > plant.dropped[0]
    assert (await plant.read(EVENTS)) & 0xff == 2
    start = now()
    await plant.cycles(20)
    check_period(plant, RESET_CODE, start)


@cocotb.test(timeout_time=20, timeout_unit="us")
async def planned_stop(dut):
    """Stopping the output clears tile_en first and leaves no runt on tile_clk."""
    plant = Plant(dut)
    await plant.start()
    order = order_watcher(plant)
    for stop in range(4):
        await plant.lock_and_run()
        await plant.cycles(10 + 3 * stop)
        if stop:
            await Timer(stop * 1.25, unit="ns")
        await plant.write(CONTROL, 0)
        await plant.wait_for(lambda: not plant.high("run"), 20, "run low")
        await plant.cycles(2)
        assert plant.q == 0 and not plant.running
        rises = len(plant.tile_rises)
        await plant.cycles(10)
        assert len(plant.tile_rises) == rises, "tile_clk pulsed with run low"
        await plant.write(CONTROL, RUN_ENABLE)
    assert len(order["tile_en"]) == 4 and len(order["run"]) == 4
    for tile_fall, run_fall in zip(order["tile_en"], order["run"]):
        assert run_fall - tile_fall >= 16, f"run fell {run_fall - tile_fall:.1f} ns after tile_en"
    narrow = figures.runts(plant.tile_rises, plant.tile_falls, plant.half_ns(RESET_CODE))
    assert not narrow, f"runt pulses on tile_clk: {narrow}"


@cocotb.test(timeout_time=5, timeout_unit="us")
async def registers(dut):
    """Reset values, writes and reads, and read-only status."""
    plant = Plant(dut)
    await plant.start()
    await plant.write(CONTROL, 0)
    await plant.wait_for(lambda: plant.high("sequencer.locked"), 300, "lock")
    resets = {CONTROL: 0, TARGET: RESET_TARGET, CODE: RESET_CODE, WATCHDOG: RESET_LIMIT, COUNT: 0,
              SEQUENCE: sequence_word(RESET_PRESET_CYCLES, RESET_LOCK_SAMPLES)}
    for address, value in resets.items():
        got = await plant.read(address)
        assert got == value, f"register {address} reads {got:#06x}, expected {value:#06x}"
    writes = [(TARGET, 0x5a5, 0x5a5), (TARGET, 0xfa50, 0xa50), (CODE, 0x0a5, 0x0a5), (CODE, 0xff5a, 0x15a),
              (WATCHDOG, 0x0309, 0x09), (WATCHDOG, 0x0090, 0x90), (CONTROL, RUN_ON_FAIL, RUN_ON_FAIL),
              (SEQUENCE, 0x0a05, 0x0a05), (SEQUENCE, 0x050a, 0x050a), (SEQUENCE, 0xff04, 0xff04)]
    for address, value, expected in writes:
        await plant.write(address, value)
        got = await plant.read(address)
        assert got == expected, f"register {address} reads {got:#06x} after {value:#06x}"
    before = await plant.read(STATUS)
    await plant.write(STATUS, 0xfffd)
    assert await plant.read(STATUS) == before
    await plant.write(EVENTS, 0xffff)
    assert await plant.read(EVENTS) == 0
    assert not plant.high("run"), "run rose with run_enable clear"


@cocotb.test(timeout_time=600, timeout_unit="us")
async def supply_ramp(dut):
    """Calibrated to 5 ns at a 0.9 V tile supply, which then rises to 1.26 V with no restart."""
    plant, (code, count, ok) = await search_case(dut, count_for_period(5e-9), v_tile=0.9)
    assert ok and await plant.read(CODE) == code, f"code {await plant.read(CODE)}, model {code}"
    await plant.lock_and_run()
    slow = plant.period_ns(code)
    for step in range(37):
        plant.v_tile = 0.9 + 0.01 * step
        await plant.cycles(25)
    start = now()
    await plant.cycles(20)
    check_period(plant, code, start)
    assert slow / plant.period_ns(code) > 1.2, "the supply ramp hardly moved the period"
    assert (await plant.read(EVENTS)) & 0xff == 0, "the watchdog fired"
    assert not (await plant.read(STATUS)) & LOST


# Sequence settings

async def short_start(dut, written, preset_cycles, lock_samples):
    """Cold start with a sequence word written on the first edge out of reset."""
    plant = Plant(dut)
    await plant.start(sequence=written)

    # start returns after the first edge of the preset
    held = 1 + await plant.wait_for(lambda: not plant.high("preset"), 40, "preset release")
    assert held == preset_cycles, f"preset held for {held} cycles, {preset_cycles} expected"
    # The first two samples after the release come from before it and are not counted
    locked = await plant.wait_for(lambda: plant.high("sequencer.locked"), 300, "lock")
    assert locked == lock_samples + 2, f"lock declared {locked} cycles after the preset"
    assert await plant.read(SEQUENCE) == sequence_word(preset_cycles, lock_samples)
    await plant.lock_and_run()
    await plant.cycles(40)
    check_period(plant, RESET_CODE, plant.tile_rises[0])
    assert not plant.code_faults, "; ".join(plant.code_faults)
    assert await plant.read(EVENTS) == 0
    record(note=f"sequence word {written:#06x}: preset {held} cycles, lock {locked} cycles after it")
    return plant


@cocotb.test(timeout_time=10, timeout_unit="us")
async def shortest_sequence(dut):
    """A 2-cycle preset and lock after 4 clean samples, then a running output."""
    await short_start(dut, sequence_word(SHORTEST_PRESET_CYCLES, SHORTEST_LOCK_SAMPLES),
                      SHORTEST_PRESET_CYCLES, SHORTEST_LOCK_SAMPLES)


@cocotb.test(timeout_time=10, timeout_unit="us")
async def sequence_clamp(dut):
    """Settings below the shortest are raised to it, each field on its own."""
    plant = await short_start(dut, sequence_word(0, 1), SHORTEST_PRESET_CYCLES, SHORTEST_LOCK_SAMPLES)
    writes = [(sequence_word(1, 9), sequence_word(2, 9)), (sequence_word(9, 3), sequence_word(9, 4)),
              (sequence_word(3, 5), sequence_word(3, 5))]
    for written, expected in writes:
        await plant.write(SEQUENCE, written)
        got = await plant.read(SEQUENCE)
        assert got == expected, f"sequence reads {got:#06x} after {written:#06x}"


# The lock detector's flag in the transistor DLL started from a 0.8 ns preset at tt, the longest of
# the six starts from either end of the preset window, falls this long after the release
PRESET_END_FLAG_NS = 21.2


@cocotb.test(timeout_time=10, timeout_unit="us")
async def acquire_from_preset_end(dut):
    """A flag held for 21.2 ns after the release, as the DLL's from a 0.8 ns preset, gives no second
    preset at the shortest sequence settings, because only samples taken after the release count."""
    plant = Plant(dut)
    release = []

    def detector():
        # The flag as the synchroniser takes it on the next clk_logic edge. The preset shows it too.
        moment = now()
        if not release and plant.high("pfd_en"):
            release.append(moment - LOGIC_NS)
        return False, not release or moment + LOGIC_NS - release[0] < PRESET_END_FLAG_NS

    plant.flags_override = detector
    await plant.start(sequence=sequence_word(SHORTEST_PRESET_CYCLES, SHORTEST_LOCK_SAMPLES))
    await plant.wait_for(lambda: not plant.high("preset"), 40, "preset release")
    cycles = await plant.wait_for(lambda: plant.high("sequencer.locked") or plant.high("preset"), 40, "lock")
    assert not plant.high("preset"), f"preset again {cycles} cycles after the release"

    # Two samples from before the release, two flagged ones from 8 and 16 ns after it, then the
    # clean run
    flagged = sum(1 for sample in range(1, 10) if sample * LOGIC_NS < PRESET_END_FLAG_NS)
    expected = 2 + flagged + SHORTEST_LOCK_SAMPLES
    assert cycles == expected, f"lock {cycles} cycles after the release, {expected} expected"
    record(note=f"flag high {PRESET_END_FLAG_NS} ns after the release: lock {cycles} cycles after it")

    plant.flags_override = None
    await plant.lock_and_run()
    assert await plant.read(EVENTS) == 0


# Search to the nearest code

@cocotb.test(timeout_time=1000, timeout_unit="us")
async def calibrate_off_grid(dut):
    """Targets that no code meets end at a brute-force best code, once below and once above."""
    plant = Plant(dut)
    await plant.start()
    await plant.lock_and_run()
    for target in (373, 380):
        (code, count, ok), _, kicked = await calibrate(plant, target)
        assert ok and kicked == 0
        assert await plant.read(CODE) == code and await plant.read(COUNT) == count
        check_best(plant, target, code)


@cocotb.test(timeout_time=600, timeout_unit="us")
async def calibrate_lost_pulse(dut):
    """A pulse lost in the third window: that trial is measured again and the result stands."""
    plant = Plant(dut)
    await plant.start()
    await plant.lock_and_run()

    async def lose():
        await at_window(plant, 2, 300)
        plant.lose_next = True
    cocotb.start_soon(lose())
    (code, count, ok), trials, kicked = await calibrate(plant, 373)
    assert kicked == 1, f"{kicked} watchdog relaunches for one lost pulse"
    assert [spoiled for _, _, spoiled in trials[:4]] == [False, False, True, False]
    assert trials[2][0] == trials[3][0], "the spoiled trial was not measured again"
    assert ok and await plant.read(CODE) == code
    check_best(plant, 373, code)


@cocotb.test(timeout_time=600, timeout_unit="us")
async def calibrate_dead_output(dut):
    """An output that dies in the third window and never relaunches ends the search with a failure."""
    plant = Plant(dut)
    await plant.start()
    await plant.lock_and_run()

    async def kill():
        await at_window(plant, 2, 300)
        plant.drop_relaunches = 1 << 30
        plant.lose_next = True
    cocotb.start_soon(kill())
    (code, count, ok), trials, _ = await calibrate(plant, 512, count_relaunches=False)
    assert (count, ok) == (0, False) and len(trials) == 6 and all(spoiled for _, _, spoiled in trials[2:])
    assert code == trials[2][0]
    status = await plant.read(STATUS)
    assert status & CAL_DONE and status & CAL_FAIL, f"status {status:#06x}"
    assert await plant.read(CODE) == code and await plant.read(COUNT) == 0
    for _ in range(100):
        await FallingEdge(dut.clk_logic)
        assert not plant.high("run"), "run after a failed calibration"


@cocotb.test(timeout_time=800, timeout_unit="us")
async def abort_mid_window(dut):
    """Lock lost in the middle of a count window at ss_hot and 0.9 V. clk_pre stops with run, so its
    copy of the window must be cleared by the logic, and the next search counts from zero."""
    plant = Plant(dut, v_tile=0.9, params=load_params(), corner="ss_hot")
    await plant.start()
    await plant.write(CONTROL, 0)
    await plant.wait_for(lambda: plant.high("sequencer.locked"), 300, "lock")
    await plant.write(CONTROL, CALIBRATE)
    await at_window(plant, 1, 500)
    assert plant.high("edge_count.window_seen")

    plant.forced_delay = plant.params.period + 5 * plant.params.tap
    await plant.wait_for(lambda: not plant.high("search.busy"), 40, "the abort")
    assert not plant.high("run")
    await plant.wait_for(lambda: not plant.high("edge_count.window_seen"), 4, "the cleared window copy")
    await plant.wait_for(lambda: plant.high("preset"), 40, "preset after the loss")
    plant.forced_delay = None
    await plant.wait_for(lambda: plant.high("sequencer.locked"), 300, "lock again")
    assert not plant.high("edge_count.window_seen")

    target = count_for_period(5e-9)
    (code, count, ok), trials, kicked = await calibrate(plant, target, control=CALIBRATE)
    assert ok and kicked == 0 and await plant.read(CODE) == code



@cocotb.test(timeout_time=600, timeout_unit="us")
async def calibrate_longest_period(dut):
    """At ss_hot and 0.9 V a target beyond the top code: every window closes in time at a 58 ns
    clk_pre, and the search fails at the top code."""
    plant = Plant(dut, v_tile=0.9, params=load_params(), corner="ss_hot")
    await plant.start()
    await plant.lock_and_run()
    (code, count, ok), trials, kicked = await calibrate(plant, count_for_period(20e-9))
    assert not any(spoiled for _, _, spoiled in trials), "a window was measured again"
    assert (code, ok, kicked) == (TOP_CODE, False, 0) and len(trials) == 10
    status = await plant.read(STATUS)
    assert status & CAL_DONE and status & CAL_FAIL, f"status {status:#06x}"
    assert await plant.read(CODE) == TOP_CODE
