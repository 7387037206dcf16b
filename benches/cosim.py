#!/usr/bin/env python3
"""clockgen_logic in an ngspice deck through d_cosim, and a short deck that runs its start-up sequence."""
import pathlib
import shutil
import subprocess

import decks
import measure
from spice import SimulationError, bench_arguments, bench_context, run_bench

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
WRAPPER = ROOT / "benches" / "cosim_top.sv"
TOP = "clockgen_cosim"
PROGRAM = "clockgen_logic.vvp"

# wrapper ports, in their declared order
INPUTS = ["clk_logic", "rst_n", "slow", "fast", "clk_pre"]
CONTROLS = ["preset", "pfd_en", "run", "relaunch", "tile_en"]
CODES = [f"code{bit}" for bit in range(decks.CODE_BITS)]
OUTPUTS = CONTROLS + CODES

# the logic's state from reset, which the analog side also sees at the operating point
RESET_CODE = decks.RESET_CODE
POWER_UP = {name: 0 for name in OUTPUTS} | {"preset": 1} | {
    name: (RESET_CODE >> bit) & 1 for bit, name in enumerate(CODES)}
INVERT = sum(POWER_UP[name] << index for index, name in enumerate(OUTPUTS))

RESET = "logic_rst_n"
RESET_ASSERT = 0.1e-9
RESET_RELEASE = 1e-9
# Clock to output of sg13g2_dfrbp_1 at light load in the typical liberty (0.19 to 0.25 ns)
CLOCK_TO_Q = 200e-12
BRIDGE_DELAY = 1e-12

# The wrapper writes the shortest sequence settings. The logic leaves reset two clk_logic edges
# after rst_n. It drops the two lock samples that its synchroniser still holds from before the
# preset release, and run rises four edges after the last clean lock sample.
PRESET_CYCLES = 2
LOCK_SAMPLES = 4
MIN_PRESET_CYCLES = 2
MIN_LOCK_SAMPLES = 4
RELEASE_EDGES = 2
STALE_SAMPLES = 2
LAUNCH_EDGES = 4

# demonstration deck
LOGIC_PERIOD = 8e-9
DEMO_STOP = 200e-9
DEMO_CODE = 0x0b5


class CosimError(SimulationError):
    pass


def compile_logic(folder, code, name=PROGRAM, wrapper=WRAPPER, *, preset_cycles=PRESET_CYCLES,
                  lock_samples=LOCK_SAMPLES):
    """Compile the RTL under the register-writing wrapper into folder/name; returns its path."""
    if not 0 <= code <= decks.TOP_CODE:
        raise ValueError(f"code {code} is outside 0..{decks.TOP_CODE}")
    if not MIN_PRESET_CYCLES <= preset_cycles <= 255:
        raise ValueError(f"preset_cycles {preset_cycles} is outside {MIN_PRESET_CYCLES}..255")
    if not MIN_LOCK_SAMPLES <= lock_samples <= 255:
        raise ValueError(f"lock_samples {lock_samples} is outside {MIN_LOCK_SAMPLES}..255")
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise CosimError("iverilog is not on PATH, so the logic cannot be compiled")
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise CosimError(f"no SystemVerilog under {RTL}")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / name
    program.unlink(missing_ok=True)

    # The wrapper goes first so that its timescale covers the RTL, which has none of its own
    settings = {"CODE": code, "PRESET_CYCLES": preset_cycles, "LOCK_SAMPLES": lock_samples, "INVERT": INVERT}
    parameters = [option for key, value in settings.items() for option in ("-P", f"{TOP}.{key}={value}")]
    command = [iverilog, "-g2012", "-s", TOP, *parameters, "-o", str(program), str(wrapper), *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    messages = (result.stdout + result.stderr).strip()
    if result.returncode != 0 or not program.is_file():
        raise CosimError(f"iverilog failed ({result.returncode}): {messages}")
    # Icarus goes on after a warning (a port width mismatch, say), which we do not accept here
    if messages:
        raise CosimError(f"iverilog warned: {messages}")
    return program


def logic_lines(vlogic, program=PROGRAM, rail="vbench"):
    """Netlist lines of the logic between the IP's nodes.

    It reads clk_logic, slow, fast and clk_pre, and drives preset, pfd_en, run, relaunch,
    tile_en and code0 .. code8 at the vlogic level through kit cells on rail. Its reset
    (node logic_rst_n) is a bench source. program is the compiled logic, found from the folder
    that ngspice runs in. The outputs that are high in POWER_UP come inverted from the wrapper
    and pass a kit inverter, so the operating point sees the reset state."""
    threshold = vlogic / 2
    digital_in = " ".join(f"logic_{name}_d" for name in INPUTS)
    digital_out = " ".join(f"logic_{name}_d" for name in OUTPUTS)
    lines = [
        # Icarus misses a reset that is already low at time zero, so it starts high
        f"vlogic_rst {RESET} 0 pwl(0 {vlogic} {RESET_ASSERT * 1e12:.0f}p {vlogic} "
        f"{(RESET_ASSERT + decks.EDGE) * 1e12:.0f}p 0 {RESET_RELEASE * 1e12:.0f}p 0 "
        f"{(RESET_RELEASE + decks.EDGE) * 1e12:.0f}p {vlogic})",
    ]

    # inputs
    for name in INPUTS:
        source = RESET if name == "rst_n" else name
        lines.append(f"xlogic_in_{name} logic_{name}_a {source} {rail} 0 sg13g2_buf_1")
    lines.append(f"alogic_in [{' '.join(f'logic_{name}_a' for name in INPUTS)}] [{digital_in}] logic_in")

    # The clock needs in_low equal to in_high, or each edge passes through x and counts twice
    lines.append(f".model logic_in adc_bridge in_low={threshold} in_high={threshold} "
                 f"rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY}")

    lines.append(f"alogic [{digital_in}] [{digital_out}] logic_model")
    lines.append(f'.model logic_model d_cosim simulation="ivlng" sim_args=["{program}"] delay={CLOCK_TO_Q}')

    # outputs, with an unknown level at mid-rail where no check takes it for a valid one
    lines.append(f"alogic_out [{digital_out}] [{' '.join(f'logic_{name}_v' for name in OUTPUTS)}] logic_out")
    lines.append(f".model logic_out dac_bridge out_low=0 out_high={vlogic} out_undef={threshold} "
                 f"t_rise={decks.EDGE} t_fall={decks.EDGE}")
    for name in OUTPUTS:
        # preset drives 48 um of switch gate in the loop filter
        cell = ("sg13g2_inv" if POWER_UP[name] else "sg13g2_buf") + ("_4" if name == "preset" else "_2")
        lines.append(f"rlogic_{name} logic_{name}_v logic_{name}_r 200")
        lines.append(f"xlogic_out_{name} {name} logic_{name}_r {rail} 0 {cell}")
    return "\n".join(lines)


def keep_trtol(trtol):
    """Control lines that keep the deck's trtol with the bridges in it.

    ngspice lowers trtol to 1 for the whole circuit as soon as it holds an XSPICE device, unless
    xtrtol is set. They must come before the control block that runs the transient."""
    return f".control\nset xtrtol={trtol}\n.endc"


def demo_deck(vlogic, program=PROGRAM, stop=DEMO_STOP):
    """The logic on a kit-driven 125 MHz clock, with slow and fast low and clk_pre from a kit flop.

    The flop divides clk_logic by two and is held reset while run is low, so clk_pre starts only
    once the output would have been launched."""
    clock = decks.clock_pwl(LOGIC_PERIOD, stop, delay=LOGIC_PERIOD / 2)
    return "\n".join([
        "vbench vbench 0 {vlogic}",
        decks.driven_clock("clk", "clk_logic", clock),
        "vslow slow 0 0",
        "vfast fast 0 0",
        "xpre_ff pre_q clk_pre clk_logic clk_pre run vbench 0 sg13g2_dfrbp_1",
        "cpre clk_pre 0 5f",
        logic_lines(vlogic, program),
        ".options method=trap reltol=2e-3 abstol=1e-10 vntol=1e-5",
        ".control",
        f"save time v(clk_logic) v(clk_pre) {' '.join(f'v({name})' for name in OUTPUTS)}",
        f"tran 20p {stop * 1e9:.1f}n 0 100p",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"wrdata demo.txt v(clk_logic) v(clk_pre) {' '.join(f'v({name})' for name in OUTPUTS)}",
        ".endc",
    ])


def trace(waves, name):
    if name not in waves:
        raise measure.MeasureError(f"{name} was not saved")
    return waves[name]


def level(value, vlogic, name):
    """0 or 1 for a settled logic level; anything between the rails fails."""
    if value < 0.1 * vlogic:
        return 0
    if value > 0.9 * vlogic:
        return 1
    raise measure.MeasureError(f"{name} sits at {value:.3f} V, between the logic levels")


def value_at(time, values, when):
    for index, moment in enumerate(time):
        if moment >= when:
            return values[index]
    raise measure.MeasureError(f"the run ends before {when * 1e9:.2f} ns")


def single(edges, name, what):
    if len(edges) != 1:
        raise measure.MeasureError(f"{name} {what} {len(edges)} times, where once is expected")
    return edges[0]


def sequence(waves, vlogic, code, period, release=RESET_RELEASE, *, preset_cycles=PRESET_CYCLES,
             lock_samples=LOCK_SAMPLES):
    """Times (s) and clk_logic cycle counts of the start-up sequence; any departure raises.

    Every output must start in the reset state. Preset must fall once, together with the rise of
    pfd_en, exactly RELEASE_EDGES + preset_cycles clock edges after the reset release. With slow
    and fast low, run must rise exactly STALE_SAMPLES + lock_samples + LAUNCH_EDGES edges after
    pfd_en, then come one relaunch pulse one clock period wide and tile_en. The code bits must equal code from run's
    rise to the end, and every control must stay where the sequence left it."""
    time = trace(waves, "time")
    threshold = vlogic / 2
    signal = {name: trace(waves, f"v({name})") for name in ["clk_logic"] + OUTPUTS}

    def edges(name, edge):
        return measure.crossings(time, signal[name], threshold, edge, start=release)

    clock = edges("clk_logic", "rise")
    if len(clock) < 2:
        raise measure.MeasureError("clk_logic has fewer than two rising edges after the reset release")
    slips = [value for value in measure.periods(clock) if abs(value - period) > 0.1 * period]
    if slips:
        raise measure.MeasureError(f"a clk_logic period of {slips[0] * 1e9:.3f} ns, where "
                                   f"{period * 1e9:.3f} ns is expected")

    def cycles(start, stop):
        return sum(1 for edge in clock if start < edge < stop)

    # reset state from the operating point
    start = {name: level(signal[name][0], vlogic, f"{name} at time zero") for name in OUTPUTS}
    if start != POWER_UP:
        wrong = ", ".join(name for name in OUTPUTS if start[name] != POWER_UP[name])
        raise measure.MeasureError(f"{wrong} not in the reset state at time zero")

    # preset and pfd_en
    if level(value_at(time, signal["preset"], release), vlogic, "preset at the reset release") != 1:
        raise measure.MeasureError("preset is low at the reset release")
    if edges("preset", "rise"):
        raise measure.MeasureError("preset rose again after it was released")
    preset_fall = single(edges("preset", "fall"), "preset", "fell")
    pfd_rise = single(edges("pfd_en", "rise"), "pfd_en", "rose")
    if edges("pfd_en", "fall"):
        raise measure.MeasureError("pfd_en fell after it rose")
    if abs(pfd_rise - preset_fall) > period / 4:
        raise measure.MeasureError(f"pfd_en rose at {pfd_rise * 1e9:.2f} ns, away from the preset "
                                   f"release at {preset_fall * 1e9:.2f} ns")
    held = cycles(release, preset_fall)
    if held != RELEASE_EDGES + preset_cycles:
        raise measure.MeasureError(f"preset was held for {held} clk_logic edges after the reset release, "
                                   f"where {RELEASE_EDGES} + {preset_cycles} are expected")

    # lock and launch
    run_rise = single(edges("run", "rise"), "run", "rose")
    if edges("run", "fall"):
        raise measure.MeasureError("run fell after it rose")
    lock_cycles = cycles(pfd_rise, run_rise)
    if run_rise < pfd_rise or lock_cycles != STALE_SAMPLES + lock_samples + LAUNCH_EDGES:
        raise measure.MeasureError(f"run rose {lock_cycles} clk_logic edges after pfd_en, where {STALE_SAMPLES} "
                                   f"dropped samples, {lock_samples} samples of lock and {LAUNCH_EDGES} to launch "
                                   "are expected")
    relaunch_rise = single(edges("relaunch", "rise"), "relaunch", "rose")
    relaunch_fall = single(edges("relaunch", "fall"), "relaunch", "fell")
    if not run_rise < relaunch_rise < relaunch_fall:
        raise measure.MeasureError(f"relaunch from {relaunch_rise * 1e9:.2f} to {relaunch_fall * 1e9:.2f} ns "
                                   f"is not after run's rise at {run_rise * 1e9:.2f} ns")
    width = relaunch_fall - relaunch_rise
    if abs(width - period) > 0.1 * period:
        raise measure.MeasureError(f"relaunch is {width * 1e9:.2f} ns wide, not one clk_logic period")
    tile_rise = single(edges("tile_en", "rise"), "tile_en", "rose")
    if edges("tile_en", "fall"):
        raise measure.MeasureError("tile_en fell after it rose")
    if tile_rise < relaunch_rise:
        raise measure.MeasureError(f"tile_en rose at {tile_rise * 1e9:.2f} ns, before the relaunch")

    # code
    for name in CODES:
        if any(when > run_rise for when in edges(name, "rise") + edges(name, "fall")):
            raise measure.MeasureError(f"{name} moved while run was high")
    found = sum(level(value_at(time, signal[name], run_rise), vlogic, name) << bit for bit, name in enumerate(CODES))
    if found != code:
        raise measure.MeasureError(f"the code at run's rise is {found} (0x{found:03x}), "
                                   f"where {code} (0x{code:03x}) was written")

    # every control settled at the end
    final = {name: level(signal[name][-1], vlogic, name) for name in CONTROLS}
    expected = {"preset": 0, "pfd_en": 1, "run": 1, "relaunch": 0, "tile_en": 1}
    if final != expected:
        raise measure.MeasureError(f"the run ends with {final}, where {expected} is expected")
    return {
        "preset_fall": preset_fall,
        "pfd_rise": pfd_rise,
        "run_rise": run_rise,
        "relaunch_rise": relaunch_rise,
        "relaunch_fall": relaunch_fall,
        "tile_rise": tile_rise,
        "preset_cycles": held,
        "lock_cycles": lock_cycles,
        "code": found,
    }


def run_demo(context, code=DEMO_CODE, wrapper=WRAPPER, stop=DEMO_STOP, *, preset_cycles=PRESET_CYCLES,
             lock_samples=LOCK_SAMPLES):
    """Compile, run the demonstration deck in the context's folder and check its sequence."""
    compile_logic(context.folder, code, wrapper=wrapper, preset_cycles=preset_cycles, lock_samples=lock_samples)
    context.run("demo", demo_deck(context.vlogic, stop=stop), timeout=600)
    return sequence(context.waves("demo"), context.vlogic, code, LOGIC_PERIOD, preset_cycles=preset_cycles,
                    lock_samples=lock_samples)


def main():
    parser = bench_arguments()
    parser.add_argument("--code", type=int, default=DEMO_CODE, help="code written to the code register")
    args = parser.parse_args()
    context = bench_context(args)
    figures = run_demo(context, args.code)
    print(f"# reset released at {RESET_RELEASE * 1e9:.2f} ns, clk_logic {LOGIC_PERIOD * 1e9:.1f} ns")
    for name in ("preset_fall", "pfd_rise", "run_rise", "relaunch_rise", "relaunch_fall", "tile_rise"):
        print(f"{name}_ns = {figures[name] * 1e9:.3f}")
    print(f"preset_cycles = {figures['preset_cycles']}")
    print(f"lock_cycles = {figures['lock_cycles']}")
    print(f"code = {figures['code']}")


if __name__ == "__main__":
    run_bench("cosim", main)
