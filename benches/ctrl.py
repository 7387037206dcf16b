#!/usr/bin/env python3
"""ctrl bench: the transistor controller fed by phase sources."""
import math
import os
import sys

import decks
import measure
from spice import bench_arguments, bench_context, parse_figures, run_bench

TAP = decks.REFERENCE_PERIOD / 16
LEAD = 6
LOGIC_PERIOD = 8e-9
FIRST_EDGE = 0.3e-9
LAUNCH_EDGE = 1e-9
# The samplers decide 20 to 50 ps after tp crosses mid-rail, so a phase due within that time already
# counts as risen and the half period takes one tap more.
EARLY_MARGIN = 0.1
LATE_MARGIN = 1.0
STAIR_STEPS = 8
SWEEP_TAPS = (24, 32, 40)
# Stop-time guess for the code 0 run, before the rest of the half period has been measured.
REST_GUESS = 0.5e-9


def relaunch_time(logic_period=LOGIC_PERIOD):
    """The logic clock edge that raises relaunch; run rose on the edge before it."""
    return LAUNCH_EDGE


def logic_clock(logic_period, stop):
    # The first cycle is cut short so that the relaunch comes 1 ns into the run. The pulse is
    # still one full logic period wide, which is what the one-shot in clock_ff must cope with.
    first = [(FIRST_EDGE, 0), (FIRST_EDGE + decks.EDGE, 1), (0.6e-9, 1), (0.6e-9 + decks.EDGE, 0)]
    return first + decks.clock_pwl(logic_period, stop, delay=LAUNCH_EDGE)


def flop(name, node, points):
    """A level from a bench source through a kit flop on the logic clock, with the bench's own reset."""
    return "\n".join([
        decks.pwl_source(f"v{name}", f"{name}_d", points),
        f"x{name}_ff {node} {name}_qn clk_logic {name}_d ctrl_rst_b vbench 0 sg13g2_dfrbp_1",
    ])


def controller_deck(code, stop, vtile="{vtile}", offset=0.0, duty=0.5, logic_period=LOGIC_PERIOD):
    ph = " ".join(decks.PHASES)
    bits = " ".join(f"code{bit}" for bit in range(decks.CODE_BITS))
    launch = 0.7e-9
    relaunch = decks.level_points([(0, 0), (launch, 1), (launch + logic_period, 0)])
    return "\n".join([
        decks.supplies(vtile),
        "vctrl_rst ctrl_rst_b 0 pwl(0 0 0.1n 0 0.13n {vlogic})",
        decks.phase_sources(stop, offset=offset, duty=duty),
        decks.code_sources(code),
        decks.driven_clock("clk_logic", "clk_logic", logic_clock(logic_period, stop)),
        flop("run", "run", decks.level_points([(0, 1)])),
        flop("relaunch", "relaunch", relaunch),
        f"xctrl {ph} {bits} relaunch run run q tile_clk clk_pre vtile vddl 0 controller",
        "ctile tile_clk 0 0.5p",
    ])


def run_controller(context, code, stop, name, vtile="{vtile}", offset=0.0, duty=0.5, logic_period=LOGIC_PERIOD):
    """Rising edges of q (s) at one code; the run starts from a flopped run and relaunch."""
    body = controller_deck(code, stop, vtile, offset, duty, logic_period)
    body += "\n" + decks.save_and_write(name, ["v(q)", "v(relaunch)", "v(run)"], stop=f"{stop * 1e9:.3f}n")
    context.run(name, body)
    waves = context.waves(name)
    return measure.crossings(waves["time"], waves["v(q)"], context.vlogic / 2, "rise")


def settled_periods(edges, after):
    """Periods after the first one that follows the relaunch."""
    late = [edge for edge in edges if edge > after]
    if len(late) < 3:
        raise measure.MeasureError(f"only {len(late)} output edges after {after * 1e9:.1f} ns")
    return measure.periods(late[1:])


# Expected periods

def half_taps(delay, tap=TAP, lead=LEAD):
    """Whole taps a half period may take for a loop delay D_o + D_s, from the phase that launched
    it to tp: ceil(D / tap) + L, or one tap more, or one less when D lies within a tenth of a tap
    above a boundary."""
    steps = delay / tap
    return set(range(math.ceil(steps - EARLY_MARGIN) + lead, math.ceil(steps + LATE_MARGIN) + lead + 1))


def allowed_taps(high_delay, low_delay, tap=TAP):
    """Tap counts a full period may take, from the loop delays of its high and low halves."""
    return {high + low for high in half_taps(high_delay, tap) for low in half_taps(low_delay, tap)}


def count_glitches(edges, allowed, tap=TAP, tolerance=6e-12):
    """Periods between successive edges that are off the tap grid or not an allowed tap count.

    allowed(start, end) gives the tap counts expected for the period from start to end."""
    if len(edges) < 2:
        raise measure.MeasureError(f"{len(edges)} output edges, a period needs two")
    bad = 0
    for start, end in zip(edges, edges[1:]):
        period = end - start
        taps = round(period / tap)
        if abs(period - taps * tap) > tolerance or taps not in allowed(start, end):
            bad += 1
    return bad


# Replica alone

def replica_alone(context, jobs, name="replica", halves=None, width=4e-9):
    """Rise and fall delay (s) of the replica through its level shifter into the pulse generator, for
    (code, vtile) jobs. q carries the controller's own loads, which slow its edges as in the loop.

    Without halves each job takes the first edges from rest. With halves (the expected half period
    of each job) q toggles at that rate and the second edges count, because the large loads do not
    settle within a short half period and the replica is then up to a tap quicker than from rest."""
    bits = " ".join(f"code{bit}" for bit in range(decks.CODE_BITS))
    lines = [
        decks.supplies(f"{jobs[0][1]:.4f}"),
        decks.code_sources(0),
        "vin in_src 0 pulse(0 {vlogic} 0.5n 30p 30p 4n 8n)",
        "rin in_src in_in 200",
        "xin_inv0 in_s0 in_in vbench 0 sg13g2_inv_2",
        "xin_inv1 q in_s0 vbench 0 sg13g2_inv_2",
        f"xreplica q {bits} rt vtile vddl 0 replica",
        "xshift rt rs vtile vddl 0 level_shift",
        "xarrival rs q alone_ck alone_tp vddl 0 pulse_gen",
        "valone_ck alone_ck 0 0",
        "calone_tp alone_tp 0 120f",
        "xbuf q vddl alone_clk vtile vddl 0 clock_buf",
        "calone_clk alone_clk 0 0.5p",
        "xprescale q alone_pre vddl 0 prescale4",
        ".options klu reltol=2e-3",
        ".control",
    ]
    half = context.vlogic / 2
    windows = {}
    for index, job in enumerate(jobs):
        code, vtile = job
        window, edge = (halves[job], 2) if halves else (width, 1)
        windows[job] = window
        lines += [f"alter vcode{bit} dc={context.vlogic * ((code >> bit) & 1)}" for bit in range(decks.CODE_BITS)]
        lines += [
            f"alter vtile dc={vtile:.4f}",
            f"alter @vin[pulse] = [ 0 {context.vlogic} 0.5n 30p 30p {(window - 30e-12) * 1e9:.4f}n {2 * window * 1e9:.4f}n ]",
            f"tran 5p {(0.6e-9 + (2 * edge + 1) * window) * 1e9:.3f}n 0 10p",
            f"meas tran rise_{index} trig v(q) val={half} rise={edge} targ v(rs) val={half} rise={edge}",
            f"meas tran fall_{index} trig v(q) val={half} fall={edge} targ v(rs) val={half} fall={edge}",
        ]
    lines.append(".endc")
    output = context.run(name, "\n".join(lines))
    values = parse_figures(output, [f"{edge}_{index}" for index in range(len(jobs)) for edge in ("rise", "fall")])
    delays = {}
    for index, job in enumerate(jobs):
        rise, fall = values[f"rise_{index}"], values[f"fall_{index}"]
        if not 0 < rise < windows[job] or not 0 < fall < windows[job]:
            raise measure.MeasureError(f"replica code {job[0]} at {job[1]} V: edges outside the window")
        delays[job] = (rise, fall)
    return delays


# Controller runs

def waves_of(context, name, body, stop):
    vectors = ["v(q)", "v(relaunch)", "v(run)", "v(xctrl.rs)", "v(xctrl.tp)", "v(xctrl.ck)"]
    vectors += [f"v(xctrl.sel{k})" for k in range(1, 17)] + [f"v({phase})" for phase in decks.PHASES]
    # A 20 ps step limit moved no q edge by more than 0.7 ps against 10 ps at tt and saves 14% of the CPU time.
    context.run(name, body + "\n" + decks.save_and_write(name, vectors, stop=f"{stop * 1e9:.3f}n", maxstep="20p"))
    return context.waves(name)


def launched_edges(waves, half):
    """Rising and falling edges of q from the relaunched one on, after checking run and relaunch."""
    time = waves["time"]
    relaunch = measure.crossings(time, waves["v(relaunch)"], half, "rise")
    run = measure.crossings(time, waves["v(run)"], half, "rise")
    if len(relaunch) != 1 or len(run) != 1 or run[0] > relaunch[0]:
        raise measure.MeasureError(f"run rose at {run} and relaunch at {relaunch} (s), expected once each, run first")
    rises = [edge for edge in measure.crossings(time, waves["v(q)"], half, "rise") if edge > relaunch[0]]
    falls = [edge for edge in measure.crossings(time, waves["v(q)"], half, "fall") if edge > relaunch[0]]
    if not rises or rises[0] > relaunch[0] + 1e-9:
        raise measure.MeasureError("q did not rise within 1 ns of the relaunch")
    return rises, falls


def loop_delays(waves, rises, falls, half):
    """Mean pulse generator delay (rs edge to tp) for each rs edge and mean output delay (selected
    phase to q) for each q edge, measured on the running controller, none of them quantised."""
    time = waves["time"]
    rs = {edge: measure.crossings(time, waves["v(xctrl.rs)"], half, edge) for edge in ("rise", "fall")}
    tp = measure.crossings(time, waves["v(xctrl.tp)"], half, "rise", start=rises[0])
    ck = measure.crossings(time, waves["v(xctrl.ck)"], half, "rise")
    phases = [measure.crossings(time, waves[f"v({phase})"], half, "rise") for phase in decks.PHASES]

    pulse = {"rise": [], "fall": []}
    for start in tp:
        before = [(edge, name) for name in rs for edge in rs[name] if start - 1e-9 < edge < start]
        if before:
            edge, name = max(before)
            pulse[name].append(start - edge)

    output = {"rise": [], "fall": []}
    for name, edges in (("rise", rises[1:]), ("fall", falls)):
        for edge in edges:
            fired = [clock for clock in ck if edge - 0.5e-9 < clock < edge]
            if not fired:
                raise measure.MeasureError(f"q edge at {edge * 1e9:.3f} ns has no ck before it")
            index = bisect_time(time, fired[-1])
            selected = [k for k in range(16) if waves[f"v(xctrl.sel{k + 1})"][index] > half]
            if len(selected) != 1:
                raise measure.MeasureError(f"{len(selected)} sel lines high at ck {fired[-1] * 1e9:.3f} ns")
            launched = [rise for rise in phases[selected[0]] if rise < fired[-1]]
            if not launched:
                raise measure.MeasureError(f"no edge of the selected phase before ck {fired[-1] * 1e9:.3f} ns")
            output[name].append(edge - launched[-1])
    for table in (pulse, output):
        for name, values in table.items():
            if not values:
                raise measure.MeasureError(f"no {name} edge to measure a loop delay on")
    return ({name: measure.mean(values) for name, values in pulse.items()},
            {name: measure.mean(values) for name, values in output.items()})


def bisect_time(time, when):
    low, high = 0, len(time) - 1
    while low < high:
        middle = (low + high) // 2
        if time[middle] < when:
            low = middle + 1
        else:
            high = middle
    return low


class Run:
    """One controller run: a code, a tile supply (fixed or a staircase) and a phase duty."""

    def __init__(self, label, code, levels, hold=0.0, duty=0.5, periods=2.9, needed=2):
        self.label, self.code, self.levels, self.hold, self.duty = label, code, levels, hold, duty
        self.periods, self.needed = periods, needed

    def level_at(self, when):
        if len(self.levels) == 1 or when < relaunch_time():
            return self.levels[0]
        return self.levels[min(len(self.levels) - 1, int((when - relaunch_time()) // self.hold))]

    def supply(self):
        if len(self.levels) == 1:
            return f"{self.levels[0]:.4f}"
        points = [f"0 {self.levels[0]:.4f}"]
        for step, level in enumerate(self.levels[1:], start=1):
            when = relaunch_time() + step * self.hold
            points += [f"{when * 1e9:.3f}n {self.levels[step - 1]:.4f}", f"{(when + 0.2e-9) * 1e9:.3f}n {level:.4f}"]
        return f"pwl({' '.join(points)})"


def judge(context, run, replica, stop, needed=2):
    """Periods and glitches of one run against the replica-alone delays at its tile supply."""
    body = controller_deck(run.code, stop, run.supply(), duty=run.duty)
    half = context.vlogic / 2
    waves = waves_of(context, f"ctrl_{run.label}", body, stop)
    rises, falls = launched_edges(waves, half)
    pulse, output = loop_delays(waves, rises, falls, half)

    def allowed(start, end):
        taps = set()
        for level in {run.level_at(start), run.level_at(end)}:
            rise, fall = replica[(run.code, level)]
            taps |= allowed_taps(output["rise"] + rise + pulse["rise"], output["fall"] + fall + pulse["fall"])
        return taps

    # The relaunched rise is off the grid by design. The first fall is on the grid but about 15 ps
    # quicker, because clock_buf only enables the tile clock on it, so the tile's first edge is the
    # second rise and both sequences start from the edges that the tile sees.
    sequences = [rises[1:], falls[1:]]
    periods = [period for edges in sequences if len(edges) > 1 for period in measure.periods(edges)]
    if len(periods) < needed:
        raise measure.MeasureError(f"{run.label}: {len(periods)} whole periods after the relaunch, {needed} needed")
    bad = sum(count_glitches(edges, allowed) for edges in sequences if len(edges) > 1)
    expected = sorted(allowed(rises[1], rises[1]))
    print(f"# {run.label}: code {run.code}, {len(periods)} periods, mean {measure.mean(periods) * 1e9:.4f} ns, "
          f"{min(periods) / TAP:.0f} to {max(periods) / TAP:.0f} taps against {expected[0]} to {expected[-1]}, "
          f"pulse {pulse['rise'] * 1e12:.0f}/{pulse['fall'] * 1e12:.0f} ps, "
          f"output {output['rise'] * 1e12:.0f}/{output['fall'] * 1e12:.0f} ps, glitches {bad}")
    return measure.mean(periods), bad, (pulse, output)


def longest_period(high_delay, low_delay):
    return max(allowed_taps(high_delay, low_delay)) * TAP


def stop_time(periods, high_delay, low_delay):
    """Simulated time that holds the relaunch and the given count of the longest expected periods."""
    return relaunch_time() + 0.5e-9 + periods * longest_period(high_delay, low_delay)


def code_for(weights, base, wanted):
    def predicted(code):
        return base + sum(weights[bit] for bit in range(decks.CODE_BITS) if (code >> bit) & 1)
    return min(range(decks.TOP_CODE + 1), key=lambda code: abs(predicted(code) - wanted))


def staircase(vtile, delay, slope):
    """Eight tile supply levels that move a replica delay by a little more than one tap in all;
    slope is the relative change of the replica delay per volt."""
    step = 2.5 * TAP / (STAIR_STEPS - 1) / abs(slope * delay)
    direction = 1 if vtile < 1.08 else -1
    return [round(min(1.26, max(0.9, vtile + direction * index * step)), 4) for index in range(STAIR_STEPS)]


def main():
    parser = bench_arguments()
    if os.environ.get("SIGNOFF_HEADER") and len(sys.argv) > 1:
        parser.error("design-only options are refused under sign-off: " + " ".join(sys.argv[1:]))
    args = parser.parse_args()
    context = bench_context(args)
    vtile = round(context.vtile, 4)

    # replica bit weights at this tile supply, and its slope for the staircase
    basis = [0] + [1 << bit for bit in range(decks.CODE_BITS)]
    probe = round(vtile + (0.05 if vtile < 1.08 else -0.05), 4)
    alone = replica_alone(context, [(code, vtile) for code in basis] + [(0, probe), (1 << 7, probe)], width=8e-9)
    mean = {job: sum(value) / 2 for job, value in alone.items()}
    weights = {bit: mean[(1 << bit, vtile)] - mean[(0, vtile)] for bit in range(decks.CODE_BITS)}
    slope = (mean[(1 << 7, probe)] / mean[(1 << 7, vtile)] - 1) / (probe - vtile)

    # fastest code
    rise, fall = alone[(0, vtile)]
    shortest = Run("short", 0, [vtile], 0)
    period_short, bad, (pulse, output) = judge(context, shortest, alone,
                                               stop_time(3.6, rise + REST_GUESS, fall + REST_GUESS), needed=4)
    rest = (pulse["rise"] + pulse["fall"] + output["rise"] + output["fall"]) / 2

    # codes for 24, 32 and 40 taps a half period, with the tile supply stepped across a tap at 24
    wanted = {taps: (taps - LEAD - 0.5) * TAP - rest for taps in SWEEP_TAPS}
    codes = {taps: code_for(weights, mean[(0, vtile)], wanted[taps]) for taps in SWEEP_TAPS}
    first = codes[SWEEP_TAPS[0]]
    levels = staircase(vtile, mean[(0, vtile)] + sum(weights[bit] for bit in range(decks.CODE_BITS) if (first >> bit) & 1),
                       slope)
    # Each level of the staircase holds for a little over one half period, so every level times at
    # least one arrival. The first half period after the relaunch starts from rest and can be up to
    # 6 taps longer than the rest, so each run has about a third of a period to spare.
    hold = 0.55 * 2 * SWEEP_TAPS[0] * TAP
    runs = [
        Run(f"n{SWEEP_TAPS[0]}_steps", first, levels, hold, duty=0.48, periods=STAIR_STEPS * 0.55 + 1, needed=4),
        Run(f"n{SWEEP_TAPS[1]}", codes[SWEEP_TAPS[1]], [vtile], duty=0.52),
        Run(f"n{SWEEP_TAPS[2]}", codes[SWEEP_TAPS[2]], [vtile]),
        Run("long", decks.TOP_CODE, [vtile], periods=2.6, needed=1),
    ]
    alone.update(replica_alone(context, [(decks.TOP_CODE, vtile)], "replica_top", width=20e-9))

    # The sum of the bit weights is up to a third short of the replica at the upper codes, so the
    # toggling rate allows for that.
    def expected_half(code, level):
        delay = mean[(0, vtile)] + sum(weights[bit] for bit in range(decks.CODE_BITS) if (code >> bit) & 1)
        return (math.ceil((1.5 * delay + rest) / TAP) + LEAD) * TAP

    jobs = sorted({(run.code, level) for run in runs[:-1] for level in run.levels})
    toggled = replica_alone(context, jobs, "replica_toggled", halves={job: expected_half(*job) for job in jobs})
    alone.update(toggled)
    moved = [abs(alone[(first, levels[-1])][edge] - alone[(first, levels[0])][edge]) / TAP for edge in (0, 1)]
    # One edge of the replica moving across a whole tap takes its half period's sample across one.
    if max(moved) < 1:
        raise measure.MeasureError(f"the tile staircase moves the replica by only {max(moved):.2f} tap")
    print(f"# tile {vtile} V: replica {mean[(0, vtile)] * 1e9:.4f} ns at code 0, rest of the half period "
          f"{rest * 1e9:.4f} ns, codes {codes}, staircase {levels[0]} to {levels[-1]} V "
          f"moving the replica {moved[0]:.2f}/{moved[1]:.2f} taps")

    results = {}
    for run in runs:
        rise, fall = max(alone[(run.code, level)] for level in run.levels)
        stop = stop_time(run.periods, output["rise"] + rise + pulse["rise"], output["fall"] + fall + pulse["fall"])
        results[run.label], glitches, _ = judge(context, run, alone, stop, run.needed)
        bad += glitches

    print(f"period_min_ns = {period_short * 1e9:.4f}")
    print(f"period_max_ns = {results['long'] * 1e9:.4f}")
    print(f"glitches = {bad}")


if __name__ == "__main__":
    run_bench("ctrl", main)
