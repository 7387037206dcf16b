#!/usr/bin/env python3
"""loop bench: the 250 MHz code on transistors, then the IP closed in two runs at one corner."""

import math
import os
from concurrent import futures

import cosim
import ctrl
import decks
import dll as dll_bench
import measure
import model_fit as model_bench
from model_fit import model_period
from model import dll as model_dll  # noqa: E402  (model_fit puts the project root on the path)
from spice import SimulationError, bench_arguments, bench_context, run_bench, run_over_gmin, settled_bias, start_lines

TARGET = 4e-9
PERIOD = decks.REFERENCE_PERIOD
TAP = PERIOD / 16
LOCK_WINDOW = 15e-12

SEARCH_CLOCK = 2e-9
SEARCH_STEPS = 3
NEAR = 3
NUDGES = 4
SEARCH_STOP = model_bench.SEARCH_STOP

# The closed loop of the whole IP through the launch, the phase step and the droop took 51 to 62
# CPU-minutes a corner, so we use the specification's two-run form. The settling run is the DLL on
# transistors under the controller's samplers and mux, with the logic in it; the controller stays
# idle there, as it does in the IP until run rises. It gives the lock count, the static error and
# the model comparison. The lock run is the whole IP on transistors alone, started in lock, and
# gives the period, the droop and the power. The interval figure is the worse of the two runs.

# settling run (s)
# It starts from the DLL's operating point with the bias held at a bias-only run's values and the
# logic in reset. The divider's regular edges come 6.8 ns in and every 8 ns after; the logic leaves
# reset, writes its registers and lets the preset go on the third of them (23 ns), or on the fourth
# (31 ns) where the divider gives no start-up pulse before its first edge (ss_hot).
RELEASE = 23e-9
# The start error is a charge on the filter after the latest release, from a bench current source,
# so the IP and its preset stay as they are.
CHARGE_START = 32e-9
CHARGE_TIME = 1e-9
# The charge is sized on the line sweep for a start of 100 to 120 ps. The error it gives peaks
# higher at tt and ff_cold (+105 ps asked gave +118.1 and +108.6 ps) and lower at ss_hot, where
# the pump takes back part of it while the line follows late (-150 ps asked gave -113.4 ps).
START_ERROR = {"ss_hot": -150e-12}
DEFAULT_START_ERROR = 105e-12
LEAST_START_ERROR = 100e-12
# The line follows the charge three to twelve cycles late, so the largest error in this many
# reference cycles after the charge is the start of acquisition.
START_CYCLES = 16
# The reference phase step comes once the error is within READY of its settled value, on a fixed
# schedule per corner. The settled value is estimated from the means of the last three windows of
# READY_CYCLES before the step: the limit of a geometric settle through them, or, where they do not
# shrink geometrically (ringing, noise), the mean farthest from the last. A run that is not ready
# fails. Earlier steps passed that check but read the static error high, because the line's slow
# mode still moves it: at tt by 0.17 ps with the step at 80 ns (0.817 against 0.645 ps), at ss_hot
# by 0.36 ps at 115 ns (-1.313 against -0.951 ps). So the steps stay at 100 ns, and 140 ns at ss_hot.
STEP = {"ss_hot": 140e-9}
DEFAULT_STEP = 100e-9
READY = 1e-12
READY_CYCLES = 10
# A 100 ps step leaves a tail of beta * 100 ps, 10 ps at tt.
PHASE_STEP = 100e-12
STEP_CYCLES = 25
# static error and interval windows, before the step
SETTLED_SPAN = 10e-9
INTERVAL_SPAN = (12e-9, 2e-9)
# The dll bench's 20 ps step limit: at tt without mismatch it moved single intervals by up to 0.4 ps.
# At ss_hot it once ended in a timestep too small (xconv1's preamplifier), and with the step at
# 115 ns it read the static error at -0.851 ps against -1.313 ps at 10 ps, and the lock run from
# its settled control gave droop_later_ps 92.93 against 84.06, so ss_hot stays at 10 ps. A corner
# that stops that way at 20 ps runs again at 10 ps.
SETTLE_MAXSTEP = {"ss_hot": "10p"}
DEFAULT_SETTLE_MAXSTEP = "20p"
FINE_MAXSTEP = "10p"

# lock run (s)
# The bench flops run on a 2 ns clock whose first cycle is cut short, so run rises at 0.3 ns and
# the relaunch at 1 ns, as in the controller bench; the PFD's enable follows a cycle later and the
# PFD retimes it to the reference.
LOCK_ENABLE = 2e-9
# The start: the settling run's settled control, moved along the line's measured slope by this
# much line delay, so that the correction has a sign to show. Started from the line sweep's 1 ns
# point instead, the ss_hot run had 21 ps to go to its +11 ps error, and the line's drift put one
# static period 7.2 ps off the tap grid. The first sample must lie at least LOCK_LEAST from the
# settled error on the side of the start, and move back by LOCK_MOVED of that by the power window.
LOCK_START_ERROR = -8e-12
LOCK_LEAST = 3e-12
LOCK_MOVED = 0.25
LEAST_LOCK_SAMPLES = 10
# Five whole periods from the relaunch, the power window in lock, then the droop of 100 mV in 1 ns
# and room for three periods at the low supply after the one that spans it.
POWER_TIME = 8e-9
DROOP = 27e-9
POWER_WINDOW = (DROOP - POWER_TIME, DROOP)
STOP = DROOP + 17e-9


def step_time(corner):
    return STEP.get(corner, DEFAULT_STEP)


def settle_stop(step):
    return step + (STEP_CYCLES + 3) * PERIOD


class Nodes:
    """Saved vectors of one run: dll is the DLL instance's path, top the level of the phases."""

    def __init__(self, dll, top):
        self.phases = [f"v({top}p{k}c)" for k in range(1, 17)]
        self.cml = [f"v({dll}p0p)", f"v({dll}p0n)", f"v({dll}p16p)", f"v({dll}p16n)"]
        self.pfd = [f"v({dll}p0a)", f"v({dll}p16a)"]


SETTLE_NODES = Nodes("xdll.", "")
LOCK_NODES = Nodes("xdut.xdll.", "xdut.")
PRESET = "v(preset)"
LOGIC = [PRESET, "v(pfd_en)", "v(run)", "v(relaunch)", "v(clk_logic)"]
FLAGS = ["v(slow)", "v(fast)"]
RAILS = ["i(vdda)", "i(vddl)", "i(vtile)"]


def find_code(context, params, vtile, runs, target=TARGET):
    """Replica code for a 64-tap period: the model's search, confirmed on the transistor controller.

    When the transistors give another whole number of taps, the model's target moves by the
    difference and the search runs again, at most SEARCH_STEPS times. A code within NEAR taps is
    stepped one code at a time toward the target on transistors instead, at most NUDGES times,
    because near a coarse tap the fine bank moves the period in steps the model does not resolve.
    runs holds this bench's own controller runs by code, made with the same schedule, which serve
    instead of a second run at the same code."""
    wanted = round(target / TAP)
    tries = 0

    def confirm(code):
        nonlocal tries
        if code not in runs:
            runs[code] = ctrl.run_controller(context, code, SEARCH_STOP, f"confirm{tries}", vtile=vtile,
                                             logic_period=SEARCH_CLOCK)
            tries += 1
        edges = runs[code]
        measured = measure.mean(ctrl.settled_periods(edges, ctrl.relaunch_time(SEARCH_CLOCK)))
        print(f"# code {code}: {measured * 1e9:.4f} ns ({round(measured / TAP)} taps) on the transistor controller")
        return round(measured / TAP)

    aim = target
    for _ in range(SEARCH_STEPS):
        code = centred(params, model_bench.search_code(params, vtile, aim), vtile)
        taps = confirm(code)
        if taps == wanted:
            return code
        if abs(taps - wanted) <= NEAR:
            direction = 1 if taps < wanted else -1
            for _ in range(NUDGES):
                code += direction
                if not 0 <= code <= decks.TOP_CODE:
                    break
                nudged = confirm(code)
                if nudged == wanted:
                    return code
                if (nudged - wanted) * direction > 0:
                    break
        aim -= (taps - wanted) * TAP
    raise measure.MeasureError(f"no code gave {target * 1e9:.1f} ns on transistors in {SEARCH_STEPS} searches")


def centred(params, code, vtile, reach=32):
    """Of the codes within reach of the searched one that the model gives the same period, the one
    whose half periods sit farthest from a tap boundary.

    The search ends at the edge of that set, so the replica delay sits at a tap boundary, and the
    converters' delay in the closed loop can push a half period over it (at tt, code 155 ran 65 taps
    closed although the controller alone ran it at 64)."""
    period = model_period.period(params, code, vtile)
    aperture = params.aperture / params.tap

    def margin(candidate):
        synth = model_period.Synth(params, candidate, vtile)
        distances = []
        for level in (0, 1):
            x = (synth.d_s(level) + synth.d_o(level)) / params.tap + aperture
            distances.append(min(x - math.floor(x), math.ceil(x) - x))
        return min(distances) * params.tap

    candidates = [candidate for candidate in range(max(0, code - reach), min(decks.TOP_CODE, code + reach) + 1)
                  if model_period.period(params, candidate, vtile) == period]
    best = max(candidates, key=lambda candidate: (round(margin(candidate), 15), -abs(candidate - code)))
    print(f"# {len(candidates)} codes near {code} give {period * 1e9:.4f} ns in the model; code {best} has "
          f"its half periods {margin(best) * 1e12:.1f} ps from a tap boundary")
    return best


def start_error(corner):
    return START_ERROR.get(corner, DEFAULT_START_ERROR)


def start_charge(points, c_f, vpre, error):
    """Charge (C) that moves the filter from vpre to the control at which the bench's own line sweep
    gives a line of one reference period plus error; positive charge raises vctl and speeds the line."""
    vstart = sweep_control(points, PERIOD + error)
    return c_f * (vstart - vpre), vstart


def sweep_control(points, wanted):
    """Control (V) at which the line sweep's points give a line of wanted (s), by linear interpolation."""
    ordered = sorted((point[1], point[0]) for point in points)
    if not ordered[0][0] <= wanted <= ordered[-1][0]:
        raise measure.MeasureError(f"the line sweep ({ordered[0][0] * 1e9:.3f} to {ordered[-1][0] * 1e9:.3f} ns) "
                                   f"does not reach a {wanted * 1e9:.3f} ns line")
    index = next(index for index in range(1, len(ordered)) if ordered[index][0] >= wanted)
    (d0, v0), (d1, v1) = ordered[index - 1], ordered[index]
    return v0 + (v1 - v0) * (wanted - d0) / (d1 - d0)


def lock_control(vctl_lock, k_line, error=LOCK_START_ERROR):
    """Control (V) for a line error (s) away from the lock at vctl_lock, along the slope of the
    small steps; a longer line needs less control."""
    return vctl_lock - error / k_line


def charge_source(charge):
    current = charge / CHARGE_TIME
    return (f"istart 0 vctl pwl(0 0 {CHARGE_START * 1e12:.0f}p 0 {(CHARGE_START + 20e-12) * 1e12:.0f}p {current:.6g} "
            f"{(CHARGE_START + CHARGE_TIME) * 1e12:.0f}p {current:.6g} "
            f"{(CHARGE_START + CHARGE_TIME + 20e-12) * 1e12:.0f}p 0)")


def settle_deck(vlogic, bias, charge, step, program=cosim.PROGRAM):
    """The dll bench's deck with the reference's phase step and the start charge."""
    return "\n".join([dll_bench.dll_deck(bias, vlogic, settle_stop(step), program=program,
                                          steps=[(step, PHASE_STEP)]),
                      charge_source(charge)])


def lock_deck(code, bias, vstart):
    """The whole IP started in lock: controls from kit flops on a bench clock, the preset tied off,
    vctl and the filter at vstart, and the droop on the tile supply."""
    reference = decks.clock_pwl(PERIOD, STOP, delay=0.2e-9)
    bits = " ".join(f"code{bit}" for bit in range(decks.CODE_BITS))
    launch = 0.7e-9
    relaunch = decks.level_points([(0, 0), (launch, 1), (launch + SEARCH_CLOCK, 0)])
    return "\n".join([
        decks.supplies(f"pwl(0 {{vtile}} {DROOP * 1e9:.3f}n {{vtile}} {(DROOP + 1e-9) * 1e9:.3f}n {{vtile - 0.1}})"),
        "vctrl_rst ctrl_rst_b 0 pwl(0 0 0.1n 0 0.13n {vlogic})",
        decks.driven_clock("ref", "ref_in", reference),
        decks.driven_clock("clk_logic", "clk_logic", ctrl.logic_clock(SEARCH_CLOCK, STOP)),
        decks.code_sources(code),
        "xpreset_tie preset vbench 0 sg13g2_tielo",
        ctrl.flop("pfd_en", "pfd_en", decks.level_points([(LOCK_ENABLE, 1)])),
        ctrl.flop("run", "run", decks.level_points([(0, 1)])),
        ctrl.flop("relaunch", "relaunch", relaunch),
        ctrl.flop("tile_en", "tile_en", decks.level_points([(0, 1)])),
        # the IP's own divided clock has no logic to drive here
        f"xdut ref_in pfd_en preset {bits} relaunch run tile_en tile_clk clk_pre clk_div slow fast q vctl "
        "vdda vddl vtile 0 clockgen",
        "ctile tile_clk 0 0.5p",
        start_lines(bias, "xdut.xdll", level=vstart),
    ])


def main():
    parser = bench_arguments()
    parser.add_argument("--code", type=int, help="skip the search (design runs only)")
    args = parser.parse_args()
    if args.code is not None and os.environ.get("SIGNOFF_HEADER"):
        parser.error("--code is for design runs only, never under sign-off")
    context = bench_context(args)
    vtile = context.vtile
    corner = context.corner
    bias = settled_bias(context)

    # The blocks of the model at this corner; the settling run starts as soon as the line sweep,
    # steps, pump and filter are in, beside the controller runs. Its logic holds the reset code:
    # there is no controller in that run for the code to reach.
    with futures.ThreadPoolExecutor(max_workers=4) as pool:
        period_job = pool.submit(model_bench.period_model, context, vtile)
        points, vctl_lock, k_line, pumps, c_f, response = model_bench.dll_blocks(context, bias)
        error = start_error(corner)
        charge, vstart = start_charge(points, c_f, bias["vpre"], error)
        print(f"# start error {error * 1e12:+.0f} ps: {charge * 1e15:+.1f} fC into the filter from "
              f"{CHARGE_START * 1e9:.2f} ns over {CHARGE_TIME * 1e9:.1f} ns, vctl {bias['vpre']:.4f} to {vstart:.4f} V "
              "on the line sweep")
        cosim.compile_logic(context.folder, decks.RESET_CODE)
        step = step_time(corner)
        settle_job = pool.submit(settling_run, context, bias, charge, step)

        period_params, _, runs = period_job.result()
        params = model_bench.fit(points, c_f, pumps, period_params, response, k_line)
        code = find_code(context, params, vtile, runs) if args.code is None else args.code
        print(f"# 250 MHz code {code}")
        # the static period at the droop's low supply runs beside the settling and lock runs
        low_job = pool.submit(ctrl.run_controller, context, code, SEARCH_STOP, "static_low", vtile=vtile - 0.1,
                              logic_period=SEARCH_CLOCK)

        # the lock run starts from the settling run's lock
        settle_job.result()
        settled = context.waves("settle")
        settling = settle_figures(context, settled, error, step)
        base, vctl_settled = settled_state(settled, step)
        vlock = lock_control(vctl_settled, k_line)
        print(f"# lock run from vctl {vlock:.4f} V, {LOCK_START_ERROR * 1e12:+.0f} ps from the settled "
              f"{vctl_settled:.4f} V along {k_line * 1e9:.4f} ns/V (the sweep's 1 ns point is {vctl_lock:.4f} V)")
        lock_job = pool.submit(lock_run, context, code, bias, vlock)
        low_edges = low_job.result()
        lock_job.result()

    static_low = measure.mean(ctrl.settled_periods(low_edges, ctrl.relaunch_time(SEARCH_CLOCK)))
    figures = worse_interval(settling, lock_figures(context, context.waves("lock"), vtile, static_low, base))
    figures += compare_with_model(context, settled, params, step)
    for name, value in figures:
        print(f"{name} = {value}")


def worse_interval(settling, locked):
    """Both runs' figures, with interval_err_ps the worse of the settled window before the step and
    the lock run's power window, where the controller's samplers and mux switch on the phases."""
    settled, running = dict(settling)["interval_err_ps"], dict(locked)["interval_err_ps"]
    worse = max(settled, running, key=float)
    print(f"# interval_err_ps: {settled} ps in the settling run, {running} ps in the lock run with the controller "
          f"running; the row takes the {'settling' if worse == settled else 'lock'} run's")
    return ([(name, value) for name, value in settling if name != "interval_err_ps"]
            + [(name, value) for name, value in locked if name != "interval_err_ps"]
            + [("interval_err_ps", worse)])


def settling_run(context, bias, charge, step):
    vectors = SETTLE_NODES.phases + SETTLE_NODES.cml + SETTLE_NODES.pfd + LOGIC + FLAGS + ["v(vctl)"]

    def run(maxstep):
        control = cosim.keep_trtol(10) + "\n" + decks.save_and_write(
            "settle", vectors, stop=f"{settle_stop(step) * 1e9:.3f}n", maxstep=maxstep)
        run_over_gmin(context, "settle", settle_deck(context.vlogic, bias, charge, step) + "\n" + control)

    maxstep = SETTLE_MAXSTEP.get(context.corner, DEFAULT_SETTLE_MAXSTEP)
    try:
        run(maxstep)
    except SimulationError as error:
        if "timestep too small" not in str(error).lower() or maxstep == FINE_MAXSTEP:
            raise
        print(f"# settling run: timestep too small at a {maxstep} step limit, run again at {FINE_MAXSTEP}")
        run(FINE_MAXSTEP)


def lock_run(context, code, bias, vstart):
    vectors = (LOCK_NODES.phases + LOCK_NODES.cml + LOCK_NODES.pfd
               + ["v(pfd_en)", "v(tile_en)", "v(q)", "v(vctl)"] + FLAGS + RAILS)
    control = decks.save_and_write("lock", vectors, stop=f"{STOP * 1e9:.3f}n")
    run_over_gmin(context, "lock", lock_deck(code, bias, vstart) + "\n" + control)


# figures of the two runs
LEAST_PERIODS = 5
GRID_TOLERANCE = 6e-12
# A droop period this many times the longer static period can only be a lost output edge.
LOST_EDGE = 1.5


def trace(waves, name):
    if name not in waves:
        raise measure.MeasureError(f"{name} was not saved")
    return waves[name]


def windows(step):
    """(static error window, interval window) before the step."""
    return (step - SETTLED_SPAN, step), (step - INTERVAL_SPAN[0], step - INTERVAL_SPAN[1])


def mean_error(errors, window):
    return measure.mean([error for when, error in errors if window[0] <= when < window[1]])


def tap_errors(time, waves, nodes):
    """Phase error samples at the CML taps, P16 against the next P0."""
    p0 = measure.crossings(time, measure.difference(trace(waves, nodes.cml[0]), trace(waves, nodes.cml[1])), 0.0)
    p16 = measure.crossings(time, measure.difference(trace(waves, nodes.cml[2]), trace(waves, nodes.cml[3])), 0.0)
    return measure.phase_errors(p0, p16, PERIOD)


def step_readiness(errors, step, period=PERIOD):
    """(estimated settled error, its distance from the mean of the last window before the step).

    Fails when the distance is over READY, or when a window holds too few samples."""
    means = []
    for index in (3, 2, 1):
        begin, end = step - index * READY_CYCLES * period, step - (index - 1) * READY_CYCLES * period
        window = [error for when, error in errors if begin <= when < end]
        if len(window) < READY_CYCLES - 1:
            raise measure.MeasureError(f"only {len(window)} phase error samples from {begin * 1e9:.1f} to "
                                       f"{end * 1e9:.1f} ns, before the step")
        means.append(measure.mean(window))
    first, second = means[1] - means[0], means[2] - means[1]
    if first * second > 0 and abs(second) < abs(first):
        ratio = second / first
        settled = means[2] + second * ratio / (1 - ratio)
    else:
        settled = max(means, key=lambda value: abs(value - means[2]))
    distance = abs(settled - means[2])
    print(f"# error before the step: {', '.join(f'{value * 1e12:+.3f}' for value in means)} ps over three "
          f"{READY_CYCLES}-cycle windows, settled value {settled * 1e12:+.3f} ps, {distance * 1e12:.3f} ps away")
    if distance > READY:
        raise measure.MeasureError(f"the phase step at {step * 1e9:.1f} ns comes {distance * 1e12:.2f} ps from the "
                                   f"settled error, more than {READY * 1e12:.0f} ps: the step is too early")
    return settled, distance


def preset_release(time, waves, threshold):
    """Time at which the logic's preset falls; a preset that rises again later is printed."""
    falls = measure.crossings(time, trace(waves, PRESET), threshold, "fall")
    if not falls:
        raise measure.MeasureError("the preset never fell")
    again = measure.crossings(time, waves[PRESET], threshold, "rise", start=falls[0])
    if again:
        print(f"# the sequencer presets again at {again[0] * 1e9:.2f} ns")
    return falls[0]


def acquisition_start(errors, release, wanted, period=PERIOD):
    """(time, error) of the largest error within START_CYCLES after the charge: the start error
    that the charge gave. It must have the sign of wanted and at least LEAST_START_ERROR."""
    early = [(when, error) for when, error in errors
             if max(release, CHARGE_START) <= when < CHARGE_START + START_CYCLES * period]
    if not early:
        raise measure.MeasureError("no phase error sample after the start charge")
    when, error = max(early, key=lambda sample: abs(sample[1]))
    if error * wanted <= 0 or abs(error) < LEAST_START_ERROR:
        raise measure.MeasureError(f"the start error is {error * 1e12:+.1f} ps at {when * 1e9:.2f} ns against "
                                   f"{wanted * 1e12:+.0f} ps asked, at least {LEAST_START_ERROR * 1e12:.0f} ps")
    return when, error


def logic_events(time, waves, threshold, release):
    """Edges of the flags and of run, printed for the notes. The settling run ends before the
    controller would matter, so run need not rise in it."""
    for name in ("slow", "fast"):
        edges = measure.crossings(time, trace(waves, f"v({name})"), threshold, "rise", start=release)
        falls = measure.crossings(time, waves[f"v({name})"], threshold, "fall", start=release)
        print(f"# {name}: {len(edges)} rises after the release"
              + (f", first {edges[0] * 1e9:.2f} ns, last fall {falls[-1] * 1e9:.2f} ns" if edges and falls else ""))
    runs = measure.crossings(time, trace(waves, "v(run)"), threshold, "rise")
    print(f"# logic: preset released at {release * 1e9:.2f} ns, "
          + (f"run at {runs[0] * 1e9:.2f} ns" if runs else "run still low at the end of the settling run"))


def settle_figures(context, waves, wanted, step):
    """Figures of the settling run as (name, value) pairs: acquisition from the start error, the
    lock count, the static error and the worst phase interval before the step."""
    time = trace(waves, "time")
    threshold = context.vlogic / 2
    settled, interval_window = windows(step)

    errors = tap_errors(time, waves, SETTLE_NODES)
    with open(context.folder / "phase_error.csv", "w") as handle:
        handle.write("time_ns,error_ps\n")
        handle.writelines(f"{t * 1e9:.4f},{e * 1e12:.3f}\n" for t, e in errors)
    release = preset_release(time, waves, threshold)
    if release > CHARGE_START:
        raise measure.MeasureError(f"the preset fell at {release * 1e9:.2f} ns, after the start charge began "
                                   f"at {CHARGE_START * 1e9:.2f} ns, so the switch took part of it")
    start, first = acquisition_start(errors, release, wanted)
    print(f"# settling run: start error {first * 1e12:+.1f} ps at {start * 1e9:.2f} ns")
    logic_events(time, waves, threshold, release)

    # lock and static phase error at the CML taps
    held = measure.held_run(errors, LOCK_WINDOW, start, step, PERIOD)
    if not held:
        raise measure.MeasureError("the loop held no lock before the phase step")
    for name, (begin, _) in (("the static error window", settled), ("the interval window", interval_window)):
        if begin < held[0][0]:
            raise measure.MeasureError(f"{name} starts at {begin * 1e9:.1f} ns, before the first held cycle "
                                       f"at {held[0][0] * 1e9:.1f} ns")
    print(f"# settling run: lock held from {held[0][0] * 1e9:.2f} ns to the step at {step * 1e9:.1f} ns")
    spe = mean_error(errors, settled)
    step_readiness(errors, step)

    # the same at the PFD inputs
    p0a, p16a = (measure.crossings(time, trace(waves, name), threshold) for name in SETTLE_NODES.pfd)
    at_pfd = mean_error(measure.phase_errors(p0a, p16a, PERIOD), settled)
    print(f"# static phase error {spe * 1e12:.3f} ps at the CML taps, {at_pfd * 1e12:.3f} ps at the PFD inputs, "
          "positive when P16 is late")

    edges = [measure.crossings(time, trace(waves, name), threshold) for name in SETTLE_NODES.phases]
    worst, worst_mean, _ = measure.interval_errors(edges, PERIOD, *interval_window)
    print(f"# worst phase interval error {worst * 1e12:.3f} ps, {worst_mean * 1e12:.3f} ps on the means over the window")
    return [
        ("lock_cycles", len(held)),
        ("spe_ps", f"{abs(spe) * 1e12:.3f}"),
        ("interval_err_ps", f"{worst * 1e12:.3f}"),
    ]


def settled_state(waves, step):
    """(static error at the CML taps, mean control) over the settling run's static error window."""
    time = trace(waves, "time")
    window = windows(step)[0]
    return (mean_error(tap_errors(time, waves, SETTLE_NODES), window),
            dll_bench.average(time, trace(waves, "v(vctl)"), *window))


def check_lock_run(time, waves, threshold, base):
    """The lock run starts in lock and stays there, and its first correction has the right sign.

    The IP's lock detector raises neither flag after the PFD's enable, and every sample from the
    first comparison to the droop lies within the lock window of base, the settling run's static
    error, with no cycle missing. At ss_hot, where base is +11.4 ps, a start 8 ps early of it
    overshot to +15.1 ps before it settled. The first sample lies at least LOCK_LEAST from base on
    the side of the start, and the error has moved back by LOCK_MOVED of that by the power window,
    with the control moving the way the first error asks (a P16 early against base asks for less
    control)."""
    enabled = measure.crossings(time, trace(waves, "v(pfd_en)"), threshold, "rise")
    if not enabled:
        raise measure.MeasureError("the PFD was never enabled in the lock run")
    errors = [(when, error) for when, error in tap_errors(time, waves, LOCK_NODES)
              if enabled[0] + PERIOD <= when < DROOP]
    if len(errors) < LEAST_LOCK_SAMPLES:
        raise measure.MeasureError(f"only {len(errors)} phase error samples between the enable and the droop")
    consecutive(errors, PERIOD)
    for flag in FLAGS:
        raised = measure.crossings(time, trace(waves, flag), threshold, "rise", start=enabled[0])
        if raised:
            raise measure.MeasureError(f"the lock detector raised {flag} at {raised[0] * 1e9:.2f} ns in the lock run")
    outside = [(when, error) for when, error in errors if abs(error - base) > LOCK_WINDOW]
    if outside:
        raise measure.MeasureError(f"the lock run leaves the lock window about the settled {base * 1e12:+.2f} ps: "
                                   f"{outside[0][1] * 1e12:+.1f} ps at {outside[0][0] * 1e9:.2f} ns")
    first = errors[0][1]
    offset = first - base
    if offset * LOCK_START_ERROR <= 0 or abs(offset) < LOCK_LEAST:
        raise measure.MeasureError(f"the lock run's first error is {first * 1e12:+.2f} ps, {offset * 1e12:+.2f} ps from "
                                   f"the settled {base * 1e12:+.2f} ps, where the start asks for about "
                                   f"{LOCK_START_ERROR * 1e12:+.0f} ps")
    late = [error for when, error in errors if when >= POWER_WINDOW[0]]
    if not late:
        raise measure.MeasureError("no phase error sample in the lock run's power window")
    moved = measure.mean(late) - first
    vctl = trace(waves, "v(vctl)")
    control = (dll_bench.average(time, vctl, POWER_WINDOW[0], POWER_WINDOW[1])
               - dll_bench.average(time, vctl, errors[0][0] - PERIOD, errors[0][0]))
    print(f"# lock run: {len(errors)} reference cycles in the lock window from {errors[0][0] * 1e9:.2f} ns, "
          f"first error {first * 1e12:+.2f} ps ({offset * 1e12:+.2f} ps from the settled error), "
          f"{measure.mean(late) * 1e12:+.2f} ps in the power window, control moved {control * 1e3:+.2f} mV")
    if moved * offset >= 0 or abs(moved) < LOCK_MOVED * abs(offset) or control * offset <= 0:
        raise measure.MeasureError(f"the lock run corrects {offset * 1e12:+.2f} ps by {moved * 1e12:+.2f} ps with "
                                   f"the control moving {control * 1e3:+.2f} mV: the wrong sign, or no correction")
    return len(errors)


def lock_figures(context, waves, vtile, static_low, base):
    """Figures of the lock run as (name, value) pairs: the interval, the static period, the droop and
    the power. base is the settling run's static error."""
    time = trace(waves, "time")
    threshold = context.vlogic / 2
    check_lock_run(time, waves, threshold, base)

    edges = [measure.crossings(time, trace(waves, name), threshold) for name in LOCK_NODES.phases]
    worst, worst_mean, _ = measure.interval_errors(edges, PERIOD, POWER_WINDOW[0], POWER_WINDOW[1])
    print(f"# lock run: worst phase interval error {worst * 1e12:.3f} ps in the power window, "
          f"{worst_mean * 1e12:.3f} ps on the means, with the controller running")

    # static period after the relaunch
    # The relaunched edge is off the grid by design, so the periods start at the next output edge.
    q = measure.crossings(time, trace(waves, "v(q)"), threshold)
    launched = [edge for edge in q if edge > ctrl.relaunch_time(SEARCH_CLOCK)][1:]
    before = [edge for edge in launched if edge <= DROOP]
    if len(before) < LEAST_PERIODS + 1:
        raise measure.MeasureError(f"only {max(len(before) - 1, 0)} output periods lie between the relaunch and "
                                   "the droop")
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
    first_period = [b - a for a, b in spans if a <= DROOP < b]
    later = [b - a for a, b in spans if a > DROOP and b < STOP]
    if not first_period or len(later) < 3:
        raise measure.MeasureError("the droop window holds too few output periods")
    longest = max(first_period + later)
    if longest > LOST_EDGE * max(static_high, static_low):
        raise measure.MeasureError(f"an output period of {longest * 1e9:.4f} ns in the droop window has lost an edge")

    # power, with the tile clock buffer enabled
    enabled = measure.crossings(time, trace(waves, "v(tile_en)"), threshold, "rise")
    if not enabled or enabled[0] > POWER_WINDOW[0] or measure.crossings(time, waves["v(tile_en)"], threshold, "fall",
                                                                      start=enabled[0]):
        raise measure.MeasureError("tile_en is not high over the power window "
                                   f"({POWER_WINDOW[0] * 1e9:.1f} to {POWER_WINDOW[1] * 1e9:.1f} ns)")
    rails = {"i(vdda)": context.vdd, "i(vddl)": context.vlogic, "i(vtile)": vtile}
    currents = {rail: waves.get(rail) for rail in rails}
    power = measure.average_power(time, currents, rails, *POWER_WINDOW)

    print(f"# lock run: static period {static_high * 1e9:.4f} ns ({static_high / TAP:.2f} taps) over "
          f"{len(static)} periods at {vtile} V, {static_low * 1e9:.4f} ns at {vtile - 0.1:.2f} V")
    return [
        ("interval_err_ps", f"{worst * 1e12:.3f}"),
        ("period_ns", f"{static_high * 1e9:.4f}"),
        ("droop_first_ps", f"{(first_period[0] - static_high) * 1e12:.2f}"),
        ("droop_later_ps", f"{max(abs(value - static_low) for value in later) * 1e12:.2f}"),
        ("power_mw", f"{power * 1e3:.3f}"),
    ]


# comparison with the model
import dataclasses  # noqa: E402

STEP_BASE = 10


def consecutive(errors, period):
    """Fail unless the samples come one a reference period, so cycle k of both sequences is the same edge."""
    for (first, _), (second, _) in zip(errors, errors[1:]):
        if abs(second - first - period) > 0.3 * period:
            raise measure.MeasureError(f"no phase error sample for a cycle between {first * 1e9:.2f} and "
                                       f"{second * 1e9:.2f} ns")


def step_tail(errors, step, shift, period, cycles=STEP_CYCLES):
    """(error before the step, index of the cycle that sees the step, tail after it less the error before).

    The cycle that sees the step must show about -shift, and the loop must answer with a late P16,
    so a step of the wrong sign or a correction of the wrong sign fails."""
    before = [error for when, error in errors if step - STEP_BASE * period <= when < step]
    if len(before) < STEP_BASE - 1:
        raise measure.MeasureError(f"only {len(before)} phase error samples in the {STEP_BASE} cycles before the step")
    base = measure.mean(before)
    index = next((i for i, (when, _) in enumerate(errors) if when >= step), None)
    if index is None or index + cycles >= len(errors):
        raise measure.MeasureError(f"fewer than {cycles} reference cycles after the phase step")
    consecutive(errors[index - 1:index + cycles + 1], period)
    seen = errors[index][1] - base
    if abs(seen + shift) > 0.3 * shift:
        raise measure.MeasureError(f"the cycle of the phase step shows {seen * 1e12:.1f} ps against "
                                   f"{-shift * 1e12:.1f} ps")
    tail = [error - base for _, error in errors[index + 1:index + 1 + cycles]]
    if sum(tail) <= 0:
        raise measure.MeasureError(f"the loop answers a {shift * 1e12:.0f} ps step with a tail that sums to "
                                   f"{sum(tail) * 1e12:+.2f} ps, the wrong sign")
    return base, index, tail


# The first cycle after the step also carries the pump pulse's kick on the tail bias that the pump
# shares with the line (9 ps at tt, gone a cycle later), which the model leaves out, so the fit
# starts a cycle later.
FIT_SKIP = 1
BETA_GRID = 0.002


def model_tail(params, beta, cycles, shift=PHASE_STEP):
    """The model's errors after a reference phase step, less the error before it, at one beta.

    This is the recursion with params' line step response, from rest, with no pump offset and beta
    held at its settled value."""
    held = dataclasses.replace(params, beta=beta, pump_offset=0.0, line=())
    return model_dll.response(held, 0.0, cycles + 1, {0: shift})[1:]


def fit_beta(params, tail, shift=PHASE_STEP, skip=FIT_SKIP):
    """(beta, rms residual) at which the model's recursion follows tail by least squares.

    A grid over 0 to 1 finds the lowest sum of squares, and a golden-section search between the
    grid points either side refines it."""
    if len(tail) < skip + 4:
        raise measure.MeasureError("the tail after the phase step is too short to fit")
    peak = max(tail)
    if peak < 1e-12:
        raise measure.MeasureError(f"the tail after the phase step peaks at {peak * 1e12:.2f} ps, "
                                   "too small to fit, or the loop corrects with the wrong sign")
    last = tail[-5:]
    if measure.mean(last) > 0.5 * peak:
        raise measure.MeasureError(f"the error after the phase step does not decay ({measure.mean(last) * 1e12:.2f} ps "
                                   f"in its last cycles against a {peak * 1e12:.2f} ps peak)")

    def cost(beta):
        model = model_tail(params, beta, len(tail), shift)
        return sum((a - b) ** 2 for a, b in zip(tail[skip:], model[skip:]))

    grid = [BETA_GRID * index for index in range(1, round(1 / BETA_GRID))]
    costs = [cost(beta) for beta in grid]
    best = min(range(len(grid)), key=costs.__getitem__)
    if best in (0, len(grid) - 1):
        raise measure.MeasureError(f"the best fit to the tail after the phase step lies at beta {grid[best]:.3f}, "
                                   "the end of the range")
    low, high = grid[best - 1], grid[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if cost(left) < cost(right):
            high = right
        else:
            low = left
    beta = (low + high) / 2
    return beta, math.sqrt(cost(beta) / (len(tail) - skip))


def compare_with_model(context, waves, params, step):
    """model_err_pct: beta from the blocks against the beta that fits the transistors' answer to the
    reference phase step, each in the model's recursion with the line's step response."""
    time = trace(waves, "time")
    period = decks.REFERENCE_PERIOD
    errors = tap_errors(time, waves, SETTLE_NODES)
    release = preset_release(time, waves, context.vlogic / 2)
    after = [(when, error) for when, error in errors if when > release + period]
    consecutive(after, period)

    base, index, tail = step_tail(after, step, PHASE_STEP, period)
    beta, residual = fit_beta(params, tail)
    peak = max(tail)

    # the whole model from the largest error before the step, which the start charge gave
    begin = max((i for i, (when, _) in enumerate(after) if when < step), key=lambda i: abs(after[i][1]))
    compared = after[begin:index + 1 + STEP_CYCLES]
    model = model_dll.response(params, compared[0][1], len(compared), {index - begin: PHASE_STEP})
    model_base, _, model_step = step_tail(list(zip([when for when, _ in compared], model)), step, PHASE_STEP, period)

    with open(context.folder / "model_error.csv", "w") as handle:
        handle.write("time_ns,transistors_ps,model_ps\n")
        handle.writelines(f"{when * 1e9:.4f},{error * 1e12:.3f},{value * 1e12:.3f}\n"
                          for (when, error), value in zip(compared, model))

    def rms(first, second):
        return math.sqrt(sum((a - b) ** 2 for a, b in zip(first, second)) / len(first))

    transient = [(error, value) for (when, error), value in zip(compared, model) if when < step]
    print(f"# phase step {PHASE_STEP * 1e12:.0f} ps: beta {beta:.4f} fits the transistors' tail "
          f"({residual * 1e12:.2f} ps rms left, peak {peak * 1e12:.2f} ps), beta {params.beta:.4f} from the blocks")
    print(f"# first cycle after the step: {tail[0] * 1e12:.2f} ps on transistors, {model_step[0] * 1e12:.2f} ps "
          "in the model")
    if residual > 0.1 * peak:
        print(f"# the model's recursion follows the transistors' tail only to {residual * 1e12:.2f} ps rms at its "
              f"best beta, against a {peak * 1e12:.2f} ps peak")
    print(f"# model with the blocks' beta against transistors, rms difference {rms(model_step, tail) * 1e12:.2f} ps "
          f"over the {STEP_CYCLES} cycles after the step and "
          f"{rms(*zip(*transient)) * 1e12 if transient else float('nan'):.2f} ps over the lock transient; "
          f"static error {model_base * 1e12:.2f} ps in the model, {base * 1e12:.2f} ps on transistors")
    return [("model_err_pct", f"{100 * abs(params.beta - beta) / beta:.2f}")]


if __name__ == "__main__":
    run_bench("loop", main)
