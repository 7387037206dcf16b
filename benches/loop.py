#!/usr/bin/env python3
"""loop bench: the 250 MHz code from the transistor controller, then the whole IP closed at one corner."""

import os

import ctrl
import decks
import measure
import model_fit as model_bench
from model_fit import model_period
from spice import bench_arguments, bench_context, run_bench, settled_bias, start_lines

TARGET = 4e-9
TAP = decks.REFERENCE_PERIOD / 16
LOCK_WINDOW = 15e-12
LOGIC_PERIOD = 8e-9

SEARCH_CLOCK = 2e-9
SEARCH_STEPS = 3
SEARCH_STOP = 22e-9

# schedule of the closed-loop run (s)
# The run starts from the IP's operating point with the bias held at a bias-only run's values. The
# divider's first regular edge comes 6.7 to 6.9 ns in, and it releases the preset.
RELEASE = 4e-9
DROOP = 80e-9
STEP = DROOP + 20e-9
STOP = STEP + 10e-9
PHASE_STEP = 50e-12
POWER_WINDOW = (DROOP - 16e-9, DROOP)

PHASES = [f"v(xdut.p{k}c)" for k in range(1, 17)]
CML = ["v(xdut.xdll.p0p)", "v(xdut.xdll.p0n)", "v(xdut.xdll.p16p)", "v(xdut.xdll.p16n)"]


def find_code(context, vtile, target=TARGET):
    """Replica code for a 64-tap period: the model's search, confirmed on the transistor controller.

    When the transistors give another whole number of taps, the model's target moves by the
    difference and the search runs again, at most SEARCH_STEPS times."""
    params, _ = model_bench.period_model(context, vtile)
    aim = target
    for step in range(SEARCH_STEPS):
        code = centred(params, model_bench.search_code(params, vtile, aim), vtile)
        edges = ctrl.run_controller(context, code, SEARCH_STOP, f"confirm{step}", vtile=vtile,
                                    logic_period=SEARCH_CLOCK)
        measured = measure.mean(ctrl.settled_periods(edges, ctrl.relaunch_time(SEARCH_CLOCK)))
        taps = round(measured / TAP)
        print(f"# code {code}: {measured * 1e9:.4f} ns ({taps} taps) on the transistor controller")
        if taps == round(target / TAP):
            return code
        aim -= (taps - round(target / TAP)) * TAP
    raise measure.MeasureError(f"no code gave {target * 1e9:.1f} ns on transistors in {SEARCH_STEPS} searches")


def centred(params, code, vtile):
    """The middle code of the run of neighbours that the model gives the same period.

    The search ends at the edge of that run, so the replica delay sits at a tap boundary, and the
    converters' delay in the closed loop can push a half period over it."""
    period = model_period.period(params, code, vtile)

    def same(candidate):
        return 0 <= candidate <= decks.TOP_CODE and model_period.period(params, candidate, vtile) == period

    low, high = code, code
    while same(low - 1):
        low -= 1
    while same(high + 1):
        high += 1
    middle = (low + high) // 2
    print(f"# codes {low} to {high} give {period * 1e9:.4f} ns in the model; code {middle} is their middle")
    return middle


def loop_deck(code, vtile, bias):
    bits = " ".join(f"code{bit}" for bit in range(decks.CODE_BITS))
    droop = f"pwl(0 {vtile} {DROOP * 1e9}n {vtile} {(DROOP + 1e-9) * 1e9}n {vtile - 0.1})"
    reference = decks.clock_pwl(decks.REFERENCE_PERIOD, STOP, delay=0.2e-9, steps=[(STEP, PHASE_STEP)])
    # preset from the flop's QN, so it is asserted from reset until the first logic clock edge after RELEASE
    release = decks.level_points([(0, 0), (RELEASE, 1)])
    relaunch = decks.level_points([(0, 0), (RELEASE + LOGIC_PERIOD, 1), (RELEASE + 2 * LOGIC_PERIOD, 0)])
    return "\n".join([
        decks.supplies(droop),
        decks.code_sources(code),
        decks.driven_clock("ref", "ref_in", reference),
        decks.flopped_control("preset", "preset_q", "clk_logic", release),
        decks.flopped_control("enable", "pfd_en", "clk_logic", release),
        decks.flopped_control("run", "run", "clk_logic", release),
        decks.flopped_control("relaunch", "relaunch", "clk_logic", relaunch),
        f"xdut ref_in pfd_en preset_qn {bits} relaunch run run tile_clk clk_pre clk_logic slow fast q vctl "
        "vdda vddl vtile 0 clockgen",
        "ctile tile_clk 0 0.5p",
        start_lines(bias, "xdut.xdll"),
    ])


def main():
    parser = bench_arguments()
    parser.add_argument("--code", type=int, help="skip the search (design runs only)")
    args = parser.parse_args()
    if args.code is not None and os.environ.get("SIGNOFF_HEADER"):
        parser.error("--code is for design runs only, never under sign-off")
    context = bench_context(args)
    vtile = context.vtile

    code = find_code(context, vtile) if args.code is None else args.code
    print(f"# 250 MHz code {code}")
    low_edges = ctrl.run_controller(context, code, SEARCH_STOP, "static_low", vtile=vtile - 0.1,
                                    logic_period=SEARCH_CLOCK)
    static_low = measure.mean(ctrl.settled_periods(low_edges, ctrl.relaunch_time(SEARCH_CLOCK)))

    vectors = (PHASES + CML + PFD_INPUTS
               + [PRESET, "v(q)", "v(vctl)", "v(slow)", "v(fast)", "i(vdda)", "i(vddl)", "i(vtile)"])
    body = loop_deck(code, vtile, settled_bias(context)) + "\n" + decks.save_and_write("loop", vectors, stop=f"{STOP * 1e9}n")
    context.run("loop", body)
    for name, value in analyse(context, context.waves("loop"), vtile, static_low):
        print(f"{name} = {value}")


# figures of the closed-loop run
PFD_INPUTS = ["v(xdut.xdll.p0a)", "v(xdut.xdll.p16a)"]
PRESET = "v(preset_qn)"
SETTLED = (DROOP - 10e-9, DROOP)
INTERVAL_WINDOW = (DROOP - 12e-9, DROOP - 2e-9)
LEAST_PERIODS = 5
GRID_TOLERANCE = 6e-12
# A droop period this many times the longer static period can only be a lost output edge.
LOST_EDGE = 1.5


def trace(waves, name):
    if name not in waves:
        raise measure.MeasureError(f"{name} was not saved")
    return waves[name]


def settled_error(errors):
    return measure.mean([error for when, error in errors if SETTLED[0] <= when < SETTLED[1]])


def preset_release(time, waves, threshold):
    """Time at which the flopped preset falls."""
    # The flop passes the fall on the first clk_logic edge after RELEASE. Without the saved node the
    # count starts a logic period later, when the preset has surely fallen.
    if PRESET not in waves:
        print(f"# {PRESET} not saved, lock counted from {(RELEASE + LOGIC_PERIOD) * 1e9:.1f} ns")
        return RELEASE + LOGIC_PERIOD
    falls = measure.crossings(time, waves[PRESET], threshold, "fall", start=RELEASE)
    if not falls:
        raise measure.MeasureError("the preset never fell")
    print(f"# preset released at {falls[0] * 1e9:.2f} ns")
    return falls[0]


def analyse(context, waves, vtile, static_low):
    """Figures of the closed-loop run as (name, value) pairs, in the order the bench prints them."""
    time = trace(waves, "time")
    period = decks.REFERENCE_PERIOD
    threshold = context.vlogic / 2

    # lock and static phase error at the CML taps
    p0 = measure.crossings(time, measure.difference(trace(waves, CML[0]), trace(waves, CML[1])), 0.0)
    p16 = measure.crossings(time, measure.difference(trace(waves, CML[2]), trace(waves, CML[3])), 0.0)
    errors = measure.phase_errors(p0, p16, period)
    with open(context.folder / "phase_error.csv", "w") as handle:
        handle.write("time_ns,error_ps\n")
        handle.writelines(f"{t * 1e9:.4f},{e * 1e12:.3f}\n" for t, e in errors)
    release = preset_release(time, waves, threshold)
    held = measure.held_run(errors, LOCK_WINDOW, release, DROOP, period)
    spe = settled_error(errors)

    # the same at the PFD inputs
    if all(name in waves for name in PFD_INPUTS):
        p0a, p16a = (measure.crossings(time, waves[name], threshold) for name in PFD_INPUTS)
        at_pfd = f"{settled_error(measure.phase_errors(p0a, p16a, period)) * 1e12:.3f} ps at the PFD inputs"
    else:
        at_pfd = "not measured at the PFD inputs (p0a and p16a not saved)"
    print(f"# static phase error {spe * 1e12:.3f} ps at the CML taps, {at_pfd}, positive when P16 is late")

    # phase intervals
    edges = [measure.crossings(time, trace(waves, name), threshold) for name in PHASES]
    worst, worst_mean, _ = measure.interval_errors(edges, period, *INTERVAL_WINDOW)
    print(f"# worst phase interval error {worst * 1e12:.3f} ps, {worst_mean * 1e12:.3f} ps on the means over the window")

    # static period after lock
    # The relaunched edge is off the grid by design, so the periods start at the next output edge.
    q = measure.crossings(time, trace(waves, "v(q)"), threshold)
    if not held:
        raise measure.MeasureError("the loop held no lock before the droop, so there is no static period")
    locked = held[0][0]
    launched = [edge for edge in q if edge > RELEASE][1:]
    before = [edge for edge in launched if locked <= edge <= DROOP]
    if len(before) < LEAST_PERIODS + 1:
        raise measure.MeasureError(f"only {max(len(before) - 1, 0)} output periods lie between lock at "
                                   f"{locked * 1e9:.1f} ns ({len(held)} cycles held) and the droop")
    static = measure.periods(before)
    off_grid = [value for value in static if not measure.quantised(value, TAP, GRID_TOLERANCE)]
    if off_grid:
        raise measure.MeasureError(f"{len(off_grid)} output periods before the droop are off the tap grid, "
                                   f"the first {off_grid[0] * 1e9:.4f} ns")
    if max(static) - min(static) > 1.5 * TAP:
        raise measure.MeasureError(f"output periods before the droop run from {min(static) * 1e9:.4f} to "
                                   f"{max(static) * 1e9:.4f} ns, so an edge is missing or extra")
    static_high = measure.mean(static)

    # droop
    spans = list(zip(q, q[1:]))
    first = [b - a for a, b in spans if a <= DROOP < b]
    later = [b - a for a, b in spans if a > DROOP and b < STEP]
    if not first or len(later) < 3:
        raise measure.MeasureError("the droop window holds too few output periods")
    longest = max(first + later)
    if longest > LOST_EDGE * max(static_high, static_low):
        raise measure.MeasureError(f"an output period of {longest * 1e9:.4f} ns in the droop window has lost an edge")

    # power
    rails = {"i(vdda)": context.vdd, "i(vddl)": context.vlogic, "i(vtile)": vtile}
    currents = {rail: waves.get(rail) for rail in rails}
    power = measure.average_power(time, currents, rails, *POWER_WINDOW)

    print(f"# static period {static_high * 1e9:.4f} ns over {len(static)} periods from lock at {locked * 1e9:.1f} ns "
          f"at {vtile} V, {static_low * 1e9:.4f} ns at {vtile - 0.1:.2f} V")
    return [
        ("lock_cycles", len(held)),
        ("period_ns", f"{static_high * 1e9:.4f}"),
        ("spe_ps", f"{abs(spe) * 1e12:.3f}"),
        ("interval_err_ps", f"{worst * 1e12:.3f}"),
        ("droop_first_ps", f"{(first[0] - static_high) * 1e12:.2f}"),
        ("droop_later_ps", f"{max(abs(value - static_low) for value in later) * 1e12:.2f}"),
        ("power_mw", f"{power * 1e3:.3f}"),
    ]


if __name__ == "__main__":
    run_bench("loop", main)
