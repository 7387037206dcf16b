#!/usr/bin/env python3
"""loop bench: the 250 MHz code from the transistor controller, then the whole IP closed at one corner."""

import ctrl
import decks
import measure
from spice import bench_arguments, bench_context, run_bench, initial_conditions, parse_figures, settled_bias

TARGET = 4e-9
TAP = decks.REFERENCE_PERIOD / 16
LOCK_WINDOW = 15e-12
LOGIC_PERIOD = 8e-9

SEARCH_CLOCK = 2e-9

# schedule of the closed-loop run (s)
# The run starts without an operating point, which ngspice cannot find for the whole IP. The bias
# restarts and settles within about 1% by 40 ns at tt, and the preset holds the line until then.
RELEASE = 48e-9
DROOP = 124e-9
STEP = DROOP + 20e-9
STOP = STEP + 10e-9
PHASE_STEP = 50e-12
POWER_WINDOW = (DROOP - 16e-9, DROOP)

PHASES = [f"v(xdut.p{k}c)" for k in range(1, 17)]
CML = ["v(xdut.xdll.p0p)", "v(xdut.xdll.p0n)", "v(xdut.xdll.p16p)", "v(xdut.xdll.p16n)"]


def replica_delays(context, codes, vtile):
    """Mean of rise and fall delay (s) of the replica into its level shifter, for each code."""
    bits = " ".join(f"code{bit}" for bit in range(decks.CODE_BITS))
    lines = [
        decks.supplies(vtile),
        decks.code_sources(0),
        decks.driven_clock("in", "q", [(0.5e-9, 0), (0.53e-9, 1), (4.5e-9, 1), (4.53e-9, 0)]),
        f"xreplica q {bits} rt vtile vddl 0 replica",
        "xshift rt rs vtile vddl 0 level_shift",
        ".options klu reltol=2e-3",
        ".control",
    ]
    for code in codes:
        lines += [f"alter vcode{bit} dc={context.vlogic * ((code >> bit) & 1)}" for bit in range(decks.CODE_BITS)]
        lines += [
            "tran 5p 9n 0 10p",
            f"meas tran rise_{code} trig v(q) val={context.vlogic / 2} rise=1 targ v(rs) val={context.vlogic / 2} rise=1",
            f"meas tran fall_{code} trig v(q) val={context.vlogic / 2} fall=1 targ v(rs) val={context.vlogic / 2} fall=1",
        ]
    lines.append(".endc")
    output = context.run("replica", "\n".join(lines))
    names = [f"{edge}_{code}" for code in codes for edge in ("rise", "fall")]
    values = parse_figures(output, names)
    return {code: (values[f"rise_{code}"] + values[f"fall_{code}"]) / 2 for code in codes}


def find_code(context, vtile, target=TARGET):
    """Replica code whose output period is target at this corner.

    Bit weights come from the replica alone; the rest of the half period (shifter, pulse
    generator, mux and flip-flop) from one controller run at code 0."""
    basis = [0] + [1 << bit for bit in range(decks.CODE_BITS)]
    delays = replica_delays(context, basis, vtile)
    weights = {bit: delays[1 << bit] - delays[0] for bit in range(decks.CODE_BITS)}

    edges = ctrl.run_controller(context, 0, 16e-9, "code0", vtile=vtile, logic_period=SEARCH_CLOCK)
    period0 = measure.mean(ctrl.settled_periods(edges, ctrl.relaunch_time(SEARCH_CLOCK)))
    # Each half period is ceil((D_r + D_x) / tap) + 6 taps; aim D_r + D_x at the middle of the tap
    # that gives the target, and take D_x from the code-0 run less half a tap of rounding.
    rest = period0 / 2 - 6 * TAP - delays[0] - TAP / 2
    wanted = target / 2 - 6.5 * TAP - rest - delays[0]

    def predicted(code):
        return sum(weights[bit] for bit in range(decks.CODE_BITS) if (code >> bit) & 1)

    code = min(range(decks.TOP_CODE + 1), key=lambda candidate: abs(predicted(candidate) - wanted))
    print(f"# replica {delays[0] * 1e9:.4f} ns at code 0, period {period0 * 1e9:.4f} ns at code 0, "
          f"code {code} adds {predicted(code) * 1e9:.4f} ns")
    return code


def loop_deck(code, vtile, bias):
    bits = " ".join(f"code{bit}" for bit in range(decks.CODE_BITS))
    droop = f"pwl(0 {vtile} {DROOP * 1e9}n {vtile} {(DROOP + 1e-9) * 1e9}n {vtile - 0.1})"
    reference = decks.clock_pwl(decks.REFERENCE_PERIOD, STOP, delay=0.2e-9, steps=[(STEP, PHASE_STEP)])
    preset = decks.level_points([(0, 1), (RELEASE, 0)])
    enable = decks.level_points([(0, 0), (RELEASE, 1)])
    run = decks.level_points([(0, 0), (RELEASE, 1)])
    relaunch = decks.level_points([(0, 0), (RELEASE + LOGIC_PERIOD, 1), (RELEASE + 2 * LOGIC_PERIOD, 0)])
    return "\n".join([
        decks.supplies(droop),
        decks.code_sources(code),
        decks.driven_clock("ref", "ref_in", reference),
        decks.flopped_control("preset", "preset", "clk_logic", preset),
        decks.flopped_control("enable", "pfd_en", "clk_logic", enable),
        decks.flopped_control("run", "run", "clk_logic", run),
        decks.flopped_control("relaunch", "relaunch", "clk_logic", relaunch),
        f"xdut ref_in pfd_en preset {bits} relaunch run run tile_clk clk_pre clk_logic slow fast q vctl "
        "vdda vddl vtile 0 clockgen",
        "ctile tile_clk 0 0.5p",
        initial_conditions(bias, "xdut.xdll"),
        f".ic v(vctl)={bias['vpre']:.6g} v(xdut.xdll.xfilter.xcf.1)={bias['vpre']:.6g}",
    ])


def main():
    parser = bench_arguments()
    parser.add_argument("--code", type=int, help="skip the search (design runs only)")
    args = parser.parse_args()
    context = bench_context(args)
    vtile = 1.2

    code = find_code(context, vtile) if args.code is None else args.code
    print(f"# 250 MHz code {code}")
    low_edges = ctrl.run_controller(context, code, 22e-9, "static_low", vtile=vtile - 0.1, logic_period=SEARCH_CLOCK)
    static_low = measure.mean(ctrl.settled_periods(low_edges, ctrl.relaunch_time(SEARCH_CLOCK)))

    vectors = PHASES + CML + ["v(q)", "v(vctl)", "v(slow)", "v(fast)", "i(vdda)", "i(vddl)", "i(vtile)"]
    body = loop_deck(code, vtile, settled_bias(context)) + "\n" + decks.save_and_write("loop", vectors, stop=f"{STOP * 1e9}n", uic=True)
    context.run("loop", body)
    for name, value in analyse(context, context.waves("loop"), vtile, static_low):
        print(f"{name} = {value}")


def analyse(context, waves, vtile, static_low):
    """Figures of the closed-loop run, in the order the limits file names them."""
    time = waves["time"]
    phases, cml = PHASES, CML

    p0 = measure.crossings(time, measure.difference(waves[cml[0]], waves[cml[1]]), 0.0)
    p16 = measure.crossings(time, measure.difference(waves[cml[2]], waves[cml[3]]), 0.0)
    errors = measure.phase_errors(p0, p16, decks.REFERENCE_PERIOD)
    with open(context.folder / "phase_error.csv", "w") as handle:
        handle.write("time_ns,error_ps\n")
        handle.writelines(f"{t * 1e9:.4f},{e * 1e12:.3f}\n" for t, e in errors)
    held = measure.held_cycles(errors, LOCK_WINDOW, DROOP)
    settled = [error for when, error in errors if DROOP - 10e-9 <= when < DROOP]
    spe = abs(measure.mean(settled))

    edges = [measure.crossings(time, waves[name], context.vlogic / 2) for name in phases]
    worst, _ = measure.interval_errors(edges, decks.REFERENCE_PERIOD, DROOP - 12e-9, DROOP - 2e-9)

    q = measure.crossings(time, waves["v(q)"], context.vlogic / 2)
    before = [edge for edge in q if RELEASE + 2 * LOGIC_PERIOD <= edge <= DROOP]
    static_high = measure.mean(measure.periods(before[-5:]))
    spans = list(zip(q, q[1:]))
    first = [later - earlier for earlier, later in spans if earlier <= DROOP < later]
    later = [b - a for a, b in spans if a > DROOP and b < STEP]
    if not first or len(later) < 3:
        raise measure.MeasureError("the droop window holds too few output periods")

    rails = {"i(vdda)": context.vdd, "i(vddl)": context.vlogic, "i(vtile)": vtile}
    currents = {rail: waves[rail] for rail in rails}
    power = measure.average_power(time, currents, rails, *POWER_WINDOW)

    print(f"# static period {static_high * 1e9:.4f} ns at {vtile} V, {static_low * 1e9:.4f} ns at {vtile - 0.1:.2f} V")
    return [
        ("lock_cycles", held),
        ("spe_ps", f"{spe * 1e12:.3f}"),
        ("interval_err_ps", f"{worst * 1e12:.3f}"),
        ("droop_first_ps", f"{(first[0] - static_high) * 1e12:.2f}"),
        ("droop_later_ps", f"{max(abs(value - static_low) for value in later) * 1e12:.2f}"),
        ("power_mw", f"{power * 1e3:.3f}"),
    ]


if __name__ == "__main__":
    run_bench("loop", main)
