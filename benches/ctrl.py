#!/usr/bin/env python3
"""ctrl bench: the transistor controller fed by phase sources."""
import math
import os
import sys

import cellsim
import decks
import measure
from spice import bench_arguments, bench_context, run_bench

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
# Stop-time margins on a replica delay measured from rest and on one predicted from the bit weights.
STOP_MARGIN = {True: 1.05, False: 1.25}
# replica basis windows: bits 0 to 6, bits 7 and 8, the top code
SHORT_WINDOW = 2.5e-9
LONG_WINDOW = 6e-9
TOP_WINDOW = 13e-9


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


def phase_sources(offset=0.0, duty=0.5):
    """P1 .. P16 at 1 GHz, 62.5 ps apart, each a sine through 200 Ohm and two kit inverters.

    The inverters square the sine into the edges a converter would give. A PWL corner is a
    breakpoint, after which ngspice restarts with a tenth-size step, so sixteen trapezoids put 64
    breakpoints in every nanosecond and cost twice the time points of the sines."""
    lines = []
    for k in range(1, 17):
        # mid-rail crossing of the sine where the trapezoid had its mid-ramp
        rise = 0.5e-9 + offset + k * TAP + decks.EDGE / 2
        shift = math.sin(math.pi * (duty - 0.5))
        phase = math.degrees(-math.pi * (duty - 0.5) - 2 * math.pi * rise / decks.REFERENCE_PERIOD) % 360
        source = f"sin({{vlogic * {0.5 + 0.5 * shift:.5f}}} {{vlogic / 2}} {1 / decks.REFERENCE_PERIOD:.6g} 0 0 {phase:.4f})"
        lines += [
            f"vph{k} ph{k}_src 0 {source}",
            f"rph{k} ph{k}_src ph{k}_drive 200",
            f"xph{k}_inv0 ph{k}_s0 ph{k}_drive vbench 0 sg13g2_inv_2",
            f"xph{k}_inv1 p{k}c ph{k}_s0 vbench 0 sg13g2_inv_2",
        ]
    return "\n".join(lines)


def controller_deck(code, stop, vtile="{vtile}", offset=0.0, duty=0.5, logic_period=LOGIC_PERIOD, sines=False):
    ph = " ".join(decks.PHASES)
    bits = " ".join(f"code{bit}" for bit in range(decks.CODE_BITS))
    launch = 0.7e-9
    relaunch = decks.level_points([(0, 0), (launch, 1), (launch + logic_period, 0)])
    return "\n".join([
        decks.supplies(vtile),
        "vctrl_rst ctrl_rst_b 0 pwl(0 0 0.1n 0 0.13n {vlogic})",
        phase_sources(offset, duty) if sines else decks.phase_sources(stop, offset=offset, duty=duty),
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


def period_faults(edges, allowed, tap=TAP, tolerance=6e-12):
    """Periods between successive edges that are off the tap grid or not an allowed tap count, as
    (start, period, allowed taps).

    allowed(start, end) gives the tap counts expected for the period from start to end."""
    if len(edges) < 2:
        raise measure.MeasureError(f"{len(edges)} output edges, a period needs two")
    faults = []
    for start, end in zip(edges, edges[1:]):
        period = end - start
        taps = round(period / tap)
        expected = allowed(start, end)
        if abs(period - taps * tap) > tolerance or taps not in expected:
            faults.append((start, period, expected))
    return faults


def count_glitches(edges, allowed, tap=TAP, tolerance=6e-12):
    return len(period_faults(edges, allowed, tap, tolerance))


def require_periods(label, sequences, allowed, unselected=0):
    """Raise unless every period of every sequence is one of its allowed tap counts and every ck
    found exactly one sel line high."""
    faults = [fault for edges in sequences for fault in period_faults(edges, allowed)]
    if not faults and not unselected:
        return
    described = [f"{period / TAP:.2f} taps from {start * 1e9:.3f} ns against {min(expected)} to {max(expected)}"
                 for start, period, expected in faults]
    if unselected:
        described.append(f"{unselected} ck edges with other than one sel line high")
    raise measure.MeasureError(f"{label}: " + "; ".join(described))


# Replica alone

def basis_timeline(jobs):
    """Start of each job's segment (s) and the run's end; each segment is three windows long."""
    starts, now = [], 0.0
    for _code, _vtile, window in jobs:
        starts.append(now)
        now += 3 * window
    return starts, now


def segment_delays(q_edges, rs_edges, starts, jobs):
    """Replica delay (q to rs, s) of the one q rise and one q fall in each job's segment.

    The q rise is due one window into the segment and the fall two windows in; rs must follow
    each within one window."""
    delays = []
    for start, (code, vtile, window) in zip(starts, jobs):
        found = []
        for edge, due in (("rise", start + window), ("fall", start + 2 * window)):
            launched = [time for time in q_edges[edge] if due - 0.1e-9 < time < due + 0.2e-9]
            if len(launched) != 1:
                raise measure.MeasureError(f"replica code {code} at {vtile} V: {len(launched)} q {edge}s where one was due")
            arrived = [time for time in rs_edges[edge] if launched[0] < time < launched[0] + window]
            if not arrived:
                raise measure.MeasureError(f"replica code {code} at {vtile} V: no rs {edge} within the window")
            found.append(arrived[0] - launched[0])
        delays.append(tuple(found))
    return delays


def replica_basis(context, jobs, name="replica", maxstep=100e-12):
    """Rise and fall delay (s) of the replica through its level shifter, from rest, for (code,
    vtile, window) jobs, all in one transient. q carries the controller's own loads.

    Each job sets its code and tile supply while q is low, then q rises after one window and
    falls after two. These figures only choose codes, the staircase and stop times, so a 100 ps
    step limit serves; the judged delays come from the controller runs themselves."""
    starts, stop = basis_timeline(jobs)
    bits = " ".join(f"code{bit}" for bit in range(decks.CODE_BITS))

    # codes and tile supply per segment, q as a pulse train
    codes = {bit: [] for bit in range(decks.CODE_BITS)}
    supply, pulses = [], []
    for start, (code, vtile, window) in zip(starts, jobs):
        for bit in range(decks.CODE_BITS):
            codes[bit].append((start, (code >> bit) & 1))
        supply.append((start, vtile))
        pulses += [(start + window, 1), (start + 2 * window, 0)]
    tile_points = [f"0 {supply[0][1]:.4f}"]
    for (when, level), (_, previous) in zip(supply[1:], supply):
        tile_points += [f"{when * 1e9:.4f}n {previous:.4f}", f"{(when + 0.2e-9) * 1e9:.4f}n {level:.4f}"]
    lines = [
        decks.supplies(f"pwl({' '.join(tile_points)})"),
        "\n".join(decks.pwl_source(f"vcode{bit}", f"code{bit}", decks.level_points(codes[bit]))
                  for bit in range(decks.CODE_BITS)),
        decks.pwl_source("vin", "in_src", decks.level_points(pulses)),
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
    ]
    body = "\n".join(lines) + "\n" + decks.save_and_write(name, ["v(q)", "v(rs)"], stop=f"{stop * 1e9:.3f}n",
                                                          maxstep=f"{maxstep * 1e12:.0f}p")
    context.run(name, body)
    waves = context.waves(name)
    half = context.vlogic / 2
    edges = {node: {edge: measure.crossings(waves["time"], waves[f"v({node})"], half, edge) for edge in ("rise", "fall")}
             for node in ("q", "rs")}
    return dict(zip([(code, vtile) for code, vtile, _ in jobs], segment_delays(edges["q"], edges["rs"], starts, jobs)))


# Controller runs

MUX_NODES = [f"v(xctrl.xmux.dyn{group})" for group in range(1, 5)]

# Dynamic gmin stepping spent about 1,900 Newton iterations (8 s) on each controller operating point,
# and source stepping alone takes about 350. clock_buf's retime flop has no reset, and the two
# methods left it in opposite states, which moved the first half period and, where a sampler decides
# at a tap boundary, the glitch count. The flop is held in the state that gmin stepping gave (en_q
# high, the tile clock enabled at the relaunch) while the operating point is found.
SOURCE_STEPPING = ".options gminsteps=0"
ENABLE_NODE = "v(xctrl.xbuf.en_q)"
ENABLE_STATE = {"en_q": 1, "xretime.net4": 1, "xretime.net5": 1,
                "en_qb": 0, "xretime.net1": 0, "xretime.net2": 0, "xretime.net6": 0}


def enable_held(vlogic):
    return ".ic " + " ".join(f"v(xctrl.xbuf.{node})={level * vlogic:g}" for node, level in ENABLE_STATE.items())


def tile_enable(waves, rises, half):
    """Check that clock_buf's retimed enable was high at the relaunch and stayed high."""
    time = waves["time"]
    enable = waves.get(ENABLE_NODE, [])
    if len(enable) != len(time):
        raise measure.MeasureError(f"no waveform for {ENABLE_NODE}")
    if enable[bisect_time(time, rises[0])] < half:
        raise measure.MeasureError(f"the tile clock was not enabled at the relaunch ({rises[0] * 1e9:.3f} ns)")
    dropped = measure.crossings(time, enable, half, "fall")
    if dropped:
        raise measure.MeasureError(f"the tile clock enable fell at {dropped[0] * 1e9:.3f} ns")


def mux_peak(waves):
    """Highest voltage (V) on any precharged group node of edge_mux, with its node and time."""
    missing = [node for node in MUX_NODES if len(waves.get(node, [])) < 2]
    if missing:
        raise measure.MeasureError(f"no waveform for {', '.join(missing)}")
    peaks = []
    for node in MUX_NODES:
        values = waves[node]
        if len(values) != len(waves["time"]) or not all(math.isfinite(value) for value in values):
            raise measure.MeasureError(f"{node} is not a finite waveform on the run's time points")
        index = max(range(len(values)), key=values.__getitem__)
        peaks.append((values[index], node, waves["time"][index]))
    return max(peaks)


def waves_of(context, name, body, stop):
    vectors = ["v(q)", "v(relaunch)", "v(run)", "v(xctrl.rs)", "v(xctrl.tp)", "v(xctrl.ck)"]
    vectors += [f"v(xctrl.sel{k})" for k in range(1, 17)] + [f"v({phase})" for phase in decks.PHASES]
    vectors += MUX_NODES + [ENABLE_NODE]
    # A 20 ps step limit moved no q edge by more than 0.7 ps against 10 ps at tt and saves 14% of the CPU time.
    context.run(name, "\n".join([body, SOURCE_STEPPING, enable_held(context.vlogic),
                                  decks.save_and_write(name, vectors, stop=f"{stop * 1e9:.3f}n", maxstep="20p")]))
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
    phase to q) for each q edge, measured on the running controller, none of them quantised, and
    the number of q edges whose ck found other than one sel line high.

    Such an edge has no single phase to measure from, and the mux passes whichever selected phase
    comes first, so it counts as one glitch of its own, besides any glitch that its period gives."""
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
    unselected = 0
    for name, edges in (("rise", rises[1:]), ("fall", falls)):
        for edge in edges:
            fired = [clock for clock in ck if edge - 0.5e-9 < clock < edge]
            if not fired:
                raise measure.MeasureError(f"q edge at {edge * 1e9:.3f} ns has no ck before it")
            index = bisect_time(time, fired[-1])
            selected = [k for k in range(16) if waves[f"v(xctrl.sel{k + 1})"][index] > half]
            if len(selected) != 1:
                print(f"# {len(selected)} sel lines high at ck {fired[-1] * 1e9:.3f} ns, counted as a glitch")
                unselected += 1
                continue
            launched = [rise for rise in phases[selected[0]] if rise < fired[-1]]
            if not launched:
                raise measure.MeasureError(f"no edge of the selected phase before ck {fired[-1] * 1e9:.3f} ns")
            output[name].append(edge - launched[-1])
    for table in (pulse, output):
        for name, values in table.items():
            if not values:
                raise measure.MeasureError(f"no {name} edge to measure a loop delay on")
    return ({name: measure.mean(values) for name, values in pulse.items()},
            {name: measure.mean(values) for name, values in output.items()},
            unselected)


def replica_delays(waves, rises, falls, half):
    """Replica and shifter delay (q edge to the rs edge of the same sense) of every q edge whose rs
    edge arrived before the next q edge, keyed by the q edge."""
    time = waves["time"]
    rs = {edge: measure.crossings(time, waves["v(xctrl.rs)"], half, edge) for edge in ("rise", "fall")}
    edges = sorted([(edge, "rise") for edge in rises] + [(edge, "fall") for edge in falls])
    delays = {}
    for (edge, sense), following in zip(edges, [edge for edge, _ in edges[1:]] + [time[-1]]):
        arrived = [arrival for arrival in rs[sense] if edge < arrival < following]
        if arrived:
            delays[edge] = arrived[0] - edge
    return delays


def period_expectation(rises, falls, replica, pulse, output):
    """allowed(start, end) for count_glitches: the tap counts of the period from start to end,
    from the loop delay of each of its two halves. A half launched by a q rise takes the rising
    replica and pulse delays and ends on a falling q edge, so it takes the falling output delay."""
    opposite = {"rise": "fall", "fall": "rise"}
    sense = {edge: "rise" for edge in rises} | {edge: "fall" for edge in falls}
    edges = sorted(sense)

    def loop_delay(edge):
        if edge not in replica:
            raise measure.MeasureError(f"q edge at {edge * 1e9:.3f} ns has no replica arrival before the next q edge")
        return replica[edge] + pulse[sense[edge]] + output[opposite[sense[edge]]]

    def allowed(start, end):
        middle = [edge for edge in edges if start < edge < end]
        if len(middle) != 1 or sense[middle[0]] == sense[start]:
            raise measure.MeasureError(f"{len(middle)} q edges inside the period from {start * 1e9:.3f} ns, one expected")
        return {high + low for high in half_taps(loop_delay(start)) for low in half_taps(loop_delay(middle[0]))}
    return allowed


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
    """One controller run: a code, a tile supply (fixed or a staircase) and a phase duty. A strict
    run's periods are figures of their own, so any period outside its expected set stops the bench."""

    def __init__(self, label, code, levels, hold=0.0, duty=0.5, periods=2.9, needed=2, strict=False):
        self.label, self.code, self.levels, self.hold, self.duty = label, code, levels, hold, duty
        self.periods, self.needed, self.strict = periods, needed, strict

    def step_at(self, when):
        if len(self.levels) == 1 or when < relaunch_time():
            return 0
        return min(len(self.levels) - 1, int((when - relaunch_time()) // self.hold))

    def supply(self):
        if len(self.levels) == 1:
            return f"{self.levels[0]:.4f}"
        points = [f"0 {self.levels[0]:.4f}"]
        for step, level in enumerate(self.levels[1:], start=1):
            when = relaunch_time() + step * self.hold
            points += [f"{when * 1e9:.3f}n {self.levels[step - 1]:.4f}", f"{(when + 0.2e-9) * 1e9:.3f}n {level:.4f}"]
        return f"pwl({' '.join(points)})"


# The code 0 and top-code runs at the nominal tile supply give the period rows, so every period
# there must be one the replica allows; at the ends of the supply range they count glitches instead,
# which the tile_span row judges.
def shortest_run(vtile, strict=True):
    return Run("short", 0, [vtile], periods=3.6, needed=4, strict=strict)


def longest_run(vtile, strict=True):
    return Run("long", decks.TOP_CODE, [vtile], periods=2.03, needed=1, strict=strict)


def assess(run, rises, falls, replica, pulse, output, unselected):
    """Periods (s) and glitch count of one run, each period against the loop delays of its own two
    halves, and the expected tap counts of its first period."""
    allowed = period_expectation(rises, falls, replica, pulse, output)

    # The relaunched rise is off the grid by design, and the first fall ends a half period from rest
    # that can land up to 22 ps off the grid (ss_hot, n = 32 at 1.2 V), so both sequences start
    # from their second edge.
    sequences = [edges for edges in (rises[1:], falls[1:]) if len(edges) > 1]
    periods = [period for edges in sequences for period in measure.periods(edges)]
    if len(periods) < run.needed:
        raise measure.MeasureError(f"{run.label}: {len(periods)} whole periods after the relaunch, {run.needed} needed")
    if run.strict:
        require_periods(run.label, sequences, allowed, unselected)
    bad = sum(count_glitches(edges, allowed) for edges in sequences) + unselected
    return periods, bad, sorted(allowed(sequences[0][0], sequences[0][1]))


def judge(context, run, stop):
    """Simulate one run and assess its periods."""
    body = controller_deck(run.code, stop, run.supply(), duty=run.duty, sines=True)
    half = context.vlogic / 2
    waves = waves_of(context, f"ctrl_{run.label}", body, stop)
    rises, falls = launched_edges(waves, half)
    tile_enable(waves, rises, half)
    pulse, output, unselected = loop_delays(waves, rises, falls, half)
    replica = replica_delays(waves, rises, falls, half)
    periods, bad, expected = assess(run, rises, falls, replica, pulse, output, unselected)
    peak = mux_peak(waves)

    launched = {sense: [replica[edge] for edge in edges[1:] if edge in replica] for sense, edges in
                (("rise", rises), ("fall", falls))}
    print(f"# {run.label}: code {run.code}, {len(periods)} periods, mean {measure.mean(periods) * 1e9:.4f} ns, "
          f"{min(periods) / TAP:.0f} to {max(periods) / TAP:.0f} taps against {expected[0]} to {expected[-1]}, "
          f"replica {measure.mean(launched['rise']) * 1e12:.0f}/{measure.mean(launched['fall']) * 1e12:.0f} ps, "
          f"pulse {pulse['rise'] * 1e12:.0f}/{pulse['fall'] * 1e12:.0f} ps, "
          f"output {output['rise'] * 1e12:.0f}/{output['fall'] * 1e12:.0f} ps, glitches {bad}, "
          f"mux node peak {peak[0]:.4f} V on {peak[1]} at {peak[2] * 1e9:.3f} ns")
    return measure.mean(periods), bad, (pulse, output), (rises, falls, replica), peak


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


def staircase_moves(run, rises, falls, replica):
    """How far (taps) the in-loop replica delay moved from the first arrival of each sense to the
    arrivals on the last level of a staircase run. The relaunched rise starts from rest and is
    left out."""
    moved = []
    for edges in (rises[1:], falls):
        timed = [edge for edge in edges if edge in replica]
        late = [replica[edge] for edge in timed if run.step_at(edge) == len(run.levels) - 1]
        if not timed or not late or run.step_at(timed[0]) == len(run.levels) - 1:
            raise measure.MeasureError(f"{run.label}: no replica arrival before or on the last level of the staircase")
        moved.append(abs(measure.mean(late) - replica[timed[0]]) / TAP)
    return moved


# Tile supplies

def tile_supplies(vtile, nominal):
    """Tile supplies at which a run at vtile makes the middle codes (the staircase, n = 32 and 40).

    At the nominal supply the bench makes only the code 0 and top code runs that the period rows
    judge. Its middle codes run with the lower end of the range instead, whose glitch count the
    tile_span row judges, so no run is made twice and the nominal glitches are judged."""
    if abs(vtile - nominal) < 1e-6:
        return []
    return [vtile, nominal] if vtile < nominal else [vtile]


def probe_level(level):
    return round(level + (0.05 if level < 1.08 else -0.05), 4)


def basis_jobs(vtile, supplies):
    """Replica-alone jobs (code, vtile, window): code 0 and the top code at vtile, and every bit and
    a nearby probe supply at each supply that gets the middle codes."""
    jobs = [(0, vtile, SHORT_WINDOW)]
    for level in supplies:
        jobs += [(code, level, SHORT_WINDOW if code < 1 << 7 else LONG_WINDOW)
                 for code in [0] + [1 << bit for bit in range(decks.CODE_BITS)]]
        probe = probe_level(level)
        jobs += [(0, probe, SHORT_WINDOW), (1 << 7, probe, LONG_WINDOW), (decks.TOP_CODE, level, TOP_WINDOW)]
    jobs.append((decks.TOP_CODE, vtile, TOP_WINDOW))
    return list(dict.fromkeys(jobs))


class ReplicaFit:
    """Replica delay against code at one tile supply, from the replica-alone delays, and its
    relative change per volt."""

    def __init__(self, alone, level):
        mean = {job: sum(value) / 2 for job, value in alone.items()}
        probe = probe_level(level)
        self.level = level
        self.zero, self.top = mean[(0, level)], mean[(decks.TOP_CODE, level)]
        self.slope = (mean[(1 << 7, probe)] / mean[(1 << 7, level)] - 1) / (probe - level)

        # Loads on adjacent nodes add more than their sum, so the bit weights are scaled to give the
        # top code's own delay. In the loop the middle codes still come out up to a fifth slower.
        bare = {bit: mean[(1 << bit, level)] - self.zero for bit in range(decks.CODE_BITS)}
        excess = max(1.0, (self.top - self.zero) / sum(bare.values()))
        self.weights = {bit: weight * excess for bit, weight in bare.items()}

    def predicted(self, code):
        return self.zero + sum(self.weights[bit] for bit in range(decks.CODE_BITS) if (code >> bit) & 1)


def middle_runs(fit, rest, suffix=""):
    """Codes for 24, 32 and 40 taps a half period, with the tile supply stepped across a tap at 24."""
    wanted = {taps: (taps - LEAD - 0.5) * TAP - rest for taps in SWEEP_TAPS}
    codes = {taps: code_for(fit.weights, fit.zero, wanted[taps]) for taps in SWEEP_TAPS}
    first = codes[SWEEP_TAPS[0]]
    levels = staircase(fit.level, fit.predicted(first), fit.slope)
    print(f"# tile {fit.level} V: replica {fit.zero * 1e9:.4f} ns at code 0 and {fit.top * 1e9:.4f} ns "
          f"at the top code from rest, rest of the half period {rest * 1e9:.4f} ns, codes {codes}, "
          f"staircase {levels[0]} to {levels[-1]} V")

    # Each level of the staircase holds for a little over one half period, so every level times at
    # least one arrival. The first half period after the relaunch starts from rest and can be up to
    # 6 taps longer than the rest. The staircase run ends a little over one period after its last
    # step, a run of two periods needs its third fall, and one of one period its third rise.
    hold = 0.55 * 2 * SWEEP_TAPS[0] * TAP
    return [
        Run(f"n{SWEEP_TAPS[0]}_steps{suffix}", first, levels, hold, duty=0.48, needed=4),
        Run(f"n{SWEEP_TAPS[1]}{suffix}", codes[SWEEP_TAPS[1]], [fit.level], duty=0.52, periods=2.55),
        Run(f"n{SWEEP_TAPS[2]}{suffix}", codes[SWEEP_TAPS[2]], [fit.level], periods=2.55),
    ]


def glitch_lines(counts):
    """The judged glitch figure, the sum over every tile supply run, and each supply's own count."""
    return [f"glitches = {sum(counts.values())}",
            "# glitches by tile supply: " + ", ".join(f"{count} at {level:g} V" for level, count in counts.items())]


def main():
    parser = bench_arguments()
    if os.environ.get("SIGNOFF_HEADER") and len(sys.argv) > 1:
        parser.error("design-only options are refused under sign-off: " + " ".join(sys.argv[1:]))
    args = parser.parse_args()
    context = bench_context(args)
    vtile = round(context.vtile, 4)
    nominal = round(cellsim.corners()[context.corner]["params"]["vtile"], 4)
    supplies = tile_supplies(vtile, nominal)

    alone = replica_basis(context, basis_jobs(vtile, supplies))
    fits = {level: ReplicaFit(alone, level) for level in supplies}

    def replica_guess(run):
        base = run.levels[0]
        slope = fits[base].slope if base in fits else 0.0
        lowest = min(1 + slope * (level - base) for level in run.levels)
        highest = max(1 + slope * (level - base) for level in run.levels)
        measured = (run.code, base) in alone
        scale = max(lowest, highest, 1.0) * STOP_MARGIN[measured]
        return [edge * scale for edge in (alone[(run.code, base)] if measured else (fits[base].predicted(run.code),) * 2)]

    # fastest code
    shortest = shortest_run(vtile, strict=vtile == nominal)
    rise, fall = replica_guess(shortest)
    period_short, bad, (pulse, output), _, peak = judge(context, shortest,
                                                        stop_time(shortest.periods, rise + REST_GUESS, fall + REST_GUESS))
    peaks = [peak]
    rest = (pulse["rise"] + pulse["fall"] + output["rise"] + output["fall"]) / 2
    glitches = dict.fromkeys([vtile] + supplies, 0)
    glitches[vtile] += bad

    runs = [run for level in supplies for run in middle_runs(fits[level], rest, "" if level == vtile else f"_{level:g}v")]
    runs.append(longest_run(vtile, strict=vtile == nominal))
    results = {}
    for run in runs:
        rise, fall = replica_guess(run)
        high, low = rise + pulse["rise"] + output["fall"], fall + pulse["fall"] + output["rise"]
        stop = stop_time(run.periods, high, low)
        if len(run.levels) > 1:
            stop = relaunch_time() + len(run.levels) * run.hold + 1.2 * longest_period(high, low)
        results[run.label], bad, _, edges, peak = judge(context, run, stop)
        glitches[run.levels[0]] += bad
        peaks.append(peak)
        if len(run.levels) > 1:
            moved = staircase_moves(run, *edges)
            print(f"# {run.label}: the staircase moved the replica {moved[0]:.2f}/{moved[1]:.2f} taps")
            # One edge of the replica moving across a whole tap takes its half period's sample across one.
            if max(moved) < 1:
                raise measure.MeasureError(f"the tile staircase moves the replica by only {max(moved):.2f} tap")

    # Every run here is on the corner's own VDDL, but only the nominal tile supply gives the figure.
    highest = max(peaks)
    if supplies:
        print(f"# mux node peak {highest[0]:.4f} V on {highest[1]} at {vtile:g} V tile supply")
    else:
        print(f"mux_peak_v = {highest[0]:.4f}")
    print(f"period_min_ns = {period_short * 1e9:.4f}")
    print(f"period_max_ns = {results['long'] * 1e9:.4f}")
    if supplies:
        print("\n".join(glitch_lines(glitches)))
    else:
        print(f"# the middle codes at {vtile:g} V run, and their glitches are counted, with the lower end of the tile supply")


if __name__ == "__main__":
    run_bench("ctrl", main)
