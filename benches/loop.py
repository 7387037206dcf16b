#!/usr/bin/env python3
"""loop bench: the 250 MHz code from the transistor controller, then the whole IP closed at one corner."""
import argparse
import sys

import ctrl
import decks
import measure
from spice import Context, SimulationError, initial_conditions, settled_bias

TARGET = 4e-9
TAP = decks.REFERENCE_PERIOD / 16
LOCK_WINDOW = 15e-12
LOGIC_PERIOD = 8e-9

# schedule of the closed-loop run (s)
RELEASE = 16e-9
DROOP = 76e-9
STEP = 100e-9
STOP = 116e-9
PHASE_STEP = 50e-12
POWER_WINDOW = (DROOP - 24e-9, DROOP - 8e-9)

PHASES = [f"v(xdut.p{k}c)" for k in range(1, 17)]
CML = ["v(xdut.xdll.p0p)", "v(xdut.xdll.p0n)", "v(xdut.xdll.p16p)", "v(xdut.xdll.p16n)"]


class CodeSearch:
    """Replica code for a target period, by bisection on the coarse field, then the fine field."""

    def __init__(self, context, vtile, stop=30e-9):
        self.context = context
        self.vtile = vtile
        self.stop = stop
        self.cache = {}

    def period(self, code):
        if code not in self.cache:
            edges = ctrl.run_controller(self.context, code, self.stop, f"search_{code}", vtile=self.vtile)
            self.cache[code] = measure.mean(ctrl.settled_periods(edges, ctrl.RUN_AT + ctrl.LOGIC_PERIOD))
            print(f"# code {code}: period {self.cache[code] * 1e9:.4f} ns")
        return self.cache[code]

    def find(self, target):
        low, high = 0, 31
        if self.period(low << 4) > target:
            return low << 4
        while high - low > 1:
            middle = (low + high) // 2
            if self.period(middle << 4) <= target:
                low = middle
            else:
                high = middle
        coarse = low << 4
        low, high = 0, 15
        if self.period(coarse | high) <= target:
            return coarse | high
        while high - low > 1:
            middle = (low + high) // 2
            if self.period(coarse | middle) <= target:
                low = middle
            else:
                high = middle
        best = min((coarse | low, coarse | high), key=lambda code: abs(self.period(code) - target))
        return best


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
        f"xdut ref_in pfd_en preset {bits} relaunch run tile_clk clk_pre clk_logic slow fast q vctl "
        "vdda vddl vtile 0 clockgen",
        "ctile tile_clk 0 0.5p",
        initial_conditions(bias, "xdut.xdll"),
    ])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--code", type=int, help="skip the search (design runs only)")
    args = parser.parse_args()
    context = Context(args.corner)
    vtile = 1.2

    code = args.code
    if code is None:
        search = CodeSearch(context, vtile)
        code = search.find(TARGET)
    print(f"# 250 MHz code {code}")
    low_edges = ctrl.run_controller(context, code, 40e-9, "static_low", vtile=vtile - 0.1)
    static_low = measure.mean(ctrl.settled_periods(low_edges, ctrl.RUN_AT + ctrl.LOGIC_PERIOD))

    vectors = PHASES + CML + cml + ["v(q)", "v(vctl)", "v(slow)", "v(fast)", "i(vdda)", "i(vddl)", "i(vtile)"]
    body = loop_deck(code, vtile, settled_bias(context)) + "\n" + decks.save_and_write("loop", vectors, stop=f"{STOP * 1e9}n")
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
    before = [edge for edge in q if RELEASE + 3 * LOGIC_PERIOD <= edge <= DROOP]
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
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
