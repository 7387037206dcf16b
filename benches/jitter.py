"""Random jitter estimate: impulse sensitivities from charge kicks and device noise from .noise."""
import dataclasses
import math
import pathlib
import sys
from concurrent import futures

import decks
import measure
from spice import initial_conditions, read_raw_ascii

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import jitter as model_jitter  # noqa: E402

# kick schedule: after the lead, one unkicked cycle and then five kicked ones, ending unkicked
LEAD_CYCLES = 4
GROUP = 6
LINE_KICKS = 18
CONTROLLER_KICKS = 24
KICK_RISE = 5e-12
# a flat top keeps the kick's breakpoints apart; ngspice stalls on a pulse of zero width
KICK_TOP = 2e-12
# Kicks span from 4 edge widths (20 to 80%) before a node's crossing to 1.5 after it, two thirds
# of them within 1.2 widths before. A node at rest relaxes with its own RC, so a kick well ahead of
# the edge still moves it.
WINDOW = (4.0, 1.2, 1.5)
EARLIEST = 0.4 * decks.REFERENCE_PERIOD
# a kick's peak shift must be seen and stay small against the edge
SMALLEST_SHIFT = 0.05e-12
LARGEST_SHIFT = 0.25
# the sensitivity at the window's late end may not exceed this share of its peak
OPEN_END = 0.5
NOISE_BAND = "dec 10 100k 100g"
LINK_SLACK = 100e-12
DENSITY_AT = 1e9
BIAS_DENSITY_AT = 100e6
# flicker is reported as what the spectra add below this frequency
FLICKER_EDGE = 10e6

# cells in cml_line, its two dummies included
LINE_CELLS = 18
SWING_NODES = ("rep", "rtail", "ref", "common", "sense_mirror", "ref_mirror", "sink")
# The V-to-I's nodes join them: with its floor's follower loop ngspice found no operating point for
# the bias noise deck at tt from its own guesses.
VTOI_NODES = ("pref", "vcas", "vref", "ntail", "source", "da", "db", "na", "ca", "cb", "cc", "cd")

# bias ramps on the copy of the bias chain (A, start and end of the ramp in cycles, then held)
TAIL_RAMP = (20e-6, 6, 13)
LOAD_RAMP = (30e-6, 14, 21)
FIT_RESIDUAL = 0.1


@dataclasses.dataclass(frozen=True)
class Probe:
    """A crossing: plus against minus (differential) or against its mid level (single-ended).

    Its edge in the reference cycle is the first one after the probe named in after, or the last
    one before the probe named in before."""
    plus: str
    minus: str | None
    edge: str
    after: str | None = None
    before: str | None = None


@dataclasses.dataclass(frozen=True)
class Kicked:
    """A node kicked in the transient and held in .noise.

    The shift is read at the measured probe less the shift of the upstream probe, so nodes in
    different stages can be kicked in the same cycle. share = (index, of) kicks the node in every
    of-th kicked cycle from index on. holds are the node (or its two sides) whose hold currents
    are its noise."""
    name: str
    node: str
    probe: str
    measured: str
    upstream: str | None
    charge: float
    holds: tuple
    count: float = 1
    share: tuple = (0, 1)
    earliest: float | None = None
    late: float | None = None


@dataclasses.dataclass
class KickDeck:
    name: str
    period: float
    kicks: int
    circuit: object
    probes: dict
    anchor: tuple
    kicked: list
    holds: list
    extra: list = dataclasses.field(default_factory=list)
    options: str = ".options klu method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5"
    step: str = "1p"
    max_step: str = "5p"
    lead: int = LEAD_CYCLES
    # the reference run stops 1.5 periods after this cycle, whose edges set the phases
    anchor_cycle: int = LEAD_CYCLES


def schedule(kicks, lead=LEAD_CYCLES, group=GROUP):
    """Kicked and unkicked cycles: one unkicked cycle and group - 1 kicked ones, ending unkicked."""
    if kicks < 1 or group < 2:
        raise ValueError("a schedule needs kicks and a group of two or more")
    kicked, unkicked = [], []
    cycle = lead
    while len(kicked) < kicks:
        (unkicked if (cycle - lead) % group == 0 else kicked).append(cycle)
        cycle += 1
    unkicked.append(cycle)
    return kicked, unkicked


def node_cycles(kicked_cycles, share):
    index, of = share
    return [cycle for number, cycle in enumerate(kicked_cycles) if number % of == index]


# waveforms

def trace(waves, probe, level=None):
    """The probe's signal: the difference of a pair, or a node against its level."""
    plus = waves[f"v({probe.plus})"]
    if probe.minus is not None:
        return measure.difference(plus, waves[f"v({probe.minus})"])
    if level is None:
        raise measure.MeasureError(f"no level for {probe.plus}")
    return [value - level for value in plus]


def cycle_edges(times, phase, period):
    """Edges by cycle: edge n lies within a quarter period of phase + n * period."""
    found = {}
    for time in times:
        cycle = round((time - phase) / period)
        if abs(time - phase - cycle * period) < period / 4:
            if cycle in found:
                raise measure.MeasureError(f"two edges in cycle {cycle}")
            found[cycle] = time
    return found


def kick_shifts(edges, period, kicked, unkicked):
    """Shift (s) of the edge in each kicked cycle against a straight line through the unkicked
    edges nearest before and after it."""
    shifts = {}
    for cycle in kicked:
        before = max((other for other in unkicked if other < cycle), default=None)
        after = min((other for other in unkicked if other > cycle), default=None)
        if before is None or after is None:
            raise measure.MeasureError(f"no unkicked cycle on both sides of cycle {cycle}")
        for needed in (before, cycle, after):
            if needed not in edges:
                raise measure.MeasureError(f"edge missing in cycle {needed}")
        start = edges[before] - before * period
        end = edges[after] - after * period
        nominal = start + (end - start) * (cycle - before) / (after - before)
        shifts[cycle] = edges[cycle] - cycle * period - nominal
    return shifts


def reference_edges(waves, probes, anchor, levels):
    """Each probe's crossing in the reference cycle, from the anchor probe's first edge after the
    anchor time, then along the after and before links."""
    time = waves["time"]
    crossings = {name: measure.crossings(time, trace(waves, probe, levels.get(name)), 0.0, probe.edge)
                 for name, probe in probes.items()}
    name, start = anchor
    found = {name: next((edge for edge in crossings[name] if edge > start), None)}
    if found[name] is None:
        raise measure.MeasureError(f"{name}: no {probes[name].edge} after {start * 1e9:.2f} ns")
    pending = [other for other in probes if other != name]
    while pending:
        progress = False
        for other in list(pending):
            probe = probes[other]
            # with a little slack, because parallel drivers cross at nearly the same time
            if probe.after in found:
                edge = next((edge for edge in crossings[other] if edge > found[probe.after] - LINK_SLACK), None)
            elif probe.before in found:
                edge = next((edge for edge in reversed(crossings[other])
                             if edge < found[probe.before] + LINK_SLACK), None)
            else:
                continue
            if edge is None:
                raise measure.MeasureError(f"{other}: no {probe.edge} near {probe.after or probe.before}")
            found[other] = edge
            pending.remove(other)
            progress = True
        if not progress:
            raise measure.MeasureError("probes not linked to the anchor: " + ", ".join(pending))
    return found


def edge_width(waves, probe, level, edge_time, start):
    """20 to 80% time of the probe's edge at edge_time, between its lowest and highest values
    after start."""
    time = waves["time"]
    signal = trace(waves, probe, level)
    settled = [value for when, value in zip(time, signal) if when >= start]
    low, high = min(settled), max(settled)
    first, second = low + 0.2 * (high - low), low + 0.8 * (high - low)
    if probe.edge == "fall":
        first, second = second, first
    before = [edge for edge in measure.crossings(time, [value - first for value in signal], 0.0, probe.edge)
              if edge <= edge_time]
    after = [edge for edge in measure.crossings(time, [value - second for value in signal], 0.0, probe.edge)
             if edge >= edge_time]
    if not before or not after:
        raise measure.MeasureError(f"{probe.plus}: edge has no 20 and 80% points")
    return after[0] - before[-1]


def mid_levels(waves, probes, start):
    """Mid level of each single-ended probe over the waveform after start."""
    time = waves["time"]
    levels = {}
    for name, probe in probes.items():
        if probe.minus is None:
            values = [value for when, value in zip(time, waves[f"v({probe.plus})"]) if when >= start]
            if max(values) - min(values) < 0.1:
                raise measure.MeasureError(f"{name}: swings only {(max(values) - min(values)) * 1e3:.0f} mV")
            levels[name] = (max(values) + min(values)) / 2
    return levels


# decks

def kick_lines(deck, phases, widths, kicked_cycles):
    """One PWL current source per kicked node, with the kick offsets of each kicked cycle."""
    lines = []
    for number, node in enumerate(deck.kicked):
        cycles = node_cycles(kicked_cycles, node.share)
        offsets = kick_offsets(widths[node.probe], len(cycles), node.earliest, node.late)
        height = node.charge / (KICK_RISE + KICK_TOP)
        points = [(0.0, 0.0)]
        for offset, cycle in zip(offsets, cycles):
            start = phases[node.probe] + cycle * deck.period + offset - KICK_RISE - KICK_TOP / 2
            points += [(start, 0.0), (start + KICK_RISE, height), (start + KICK_RISE + KICK_TOP, height),
                       (start + 2 * KICK_RISE + KICK_TOP, 0.0)]
        body = " ".join(f"{when * 1e12:.4f}p {value:.6e}" for when, value in points)
        lines.append(f"ik{number} 0 {node.node} pwl({body})")
    return lines


def kick_offsets(width, count, earliest=None, late_factor=None):
    """Kick times from a node's crossing: a third spread over the early tail, the rest over the edge.

    The tail stops at earliest, or by default short of the previous edge half a reference period
    earlier."""
    early, core, late = (factor * width for factor in WINDOW)
    early = earliest if earliest is not None else min(early, EARLIEST)
    core = min(core, early / 2)
    if late_factor is not None:
        late = late_factor * width
    tail = count // 3
    if tail < 1 or count - tail < 2:
        raise ValueError("a kick window needs three kicks or more")
    spread = [-early + index * (early - core) / tail for index in range(tail)]
    return spread + [-core + index * (core + late) / (count - tail - 1) for index in range(count - tail)]


def transient_control(name, vectors, stop, deck):
    return "\n".join([
        deck.options,
        ".control",
        f"save {' '.join(vectors)}",
        f"tran {deck.step} {stop * 1e9:.3f}n 0 {deck.max_step}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"wrdata {name}.txt {' '.join(vectors)}",
        ".endc",
    ])


def probe_vectors(probes):
    vectors = []
    for probe in probes.values():
        vectors += [f"v({probe.plus})"] + ([f"v({probe.minus})"] if probe.minus else [])
    return list(dict.fromkeys(vectors))


def run_kicks(context, deck):
    """Reference run and kicked run: each node's sensitivity (s/C), kick times and the held
    voltages at its crossing, and the kicked run's waveforms."""
    kicked_cycles, unkicked = schedule(deck.kicks, deck.lead)
    vectors = probe_vectors(deck.probes)

    # reference run: where each edge lies and how wide it is
    reference_stop = (deck.anchor_cycle + 1.5) * deck.period
    context.run(f"{deck.name}_edges", deck.circuit(noise=False) + "\n"
                + transient_control(f"{deck.name}_edges", vectors, reference_stop, deck))
    reference = context.waves(f"{deck.name}_edges")
    levels, phases, widths = reference_timing(deck, reference)

    # kicked run
    stop = (unkicked[-1] + 2) * deck.period
    held = list(dict.fromkeys(f"v({node})" for node in deck.holds))
    body = "\n".join([deck.circuit(noise=False)] + kick_lines(deck, phases, widths, kicked_cycles))
    context.run(f"{deck.name}_kicks", body + "\n"
                + transient_control(f"{deck.name}_kicks", list(dict.fromkeys(vectors + held + deck.extra)), stop, deck))
    waves = context.waves(f"{deck.name}_kicks")
    return analyse_kicks(deck, reference, waves), waves


def reference_timing(deck, reference):
    """Mid levels, phases (edge time less whole periods) and 20 to 80% widths of every probe."""
    settled = (deck.anchor_cycle - 1) * deck.period
    levels = mid_levels(reference, deck.probes, settled)
    found = reference_edges(reference, deck.probes, deck.anchor, levels)
    widths = {name: edge_width(reference, deck.probes[name], levels.get(name), edge, settled)
              for name, edge in found.items()}
    phases = {name: edge - deck.anchor_cycle * deck.period for name, edge in found.items()}
    return levels, phases, widths


def analyse_kicks(deck, reference, waves):
    """Sensitivities from the kicked run against the reference run's timing."""
    kicked_cycles, unkicked = schedule(deck.kicks, deck.lead)
    levels, phases, widths = reference_timing(deck, reference)
    time = waves["time"]
    edges = {name: cycle_edges(measure.crossings(time, trace(waves, probe, levels.get(name)), 0.0, probe.edge),
                               phases[name], deck.period)
             for name, probe in deck.probes.items()}
    results = {}
    for node in deck.kicked:
        cycles = node_cycles(kicked_cycles, node.share)
        measured = kick_shifts(edges[node.measured], deck.period, cycles, unkicked)
        upstream = (kick_shifts(edges[node.upstream], deck.period, cycles, unkicked)
                    if node.upstream else dict.fromkeys(cycles, 0.0))
        shifts = [measured[cycle] - upstream[cycle] for cycle in cycles]
        if unkicked[-1] not in edges[node.probe]:
            raise measure.MeasureError(f"{node.name}: no edge in the last unkicked cycle")
        results[node.name] = {
            "sensitivity": [shift / node.charge for shift in shifts],
            "times": kick_offsets(widths[node.probe], len(cycles), node.earliest, node.late),
            "start": -(node.earliest if node.earliest is not None else EARLIEST),
            "width": widths[node.probe],
            "held": held_at(waves, deck.holds, edges[node.probe][unkicked[-1]]),
        }
    return results


def held_at(waves, nodes, moment):
    """Node voltages at one moment, interpolated."""
    time = waves["time"]
    index = next((point for point, when in enumerate(time) if when >= moment), None)
    if index is None or index == 0:
        raise measure.MeasureError(f"no waveform around {moment * 1e9:.3f} ns")
    fraction = (moment - time[index - 1]) / (time[index] - time[index - 1])
    values = {}
    for node in nodes:
        samples = waves[f"v({node})"]
        values[node] = samples[index - 1] + fraction * (samples[index] - samples[index - 1])
    return values


def noise_deck(deck, results):
    """The deck's circuit with every held node on a source; for each kicked node the sources take
    the voltages of its crossing and .noise reads the current into its holds."""
    holds = {node: f"vhold{index}" for index, node in enumerate(deck.holds)}
    lines = [deck.circuit(noise=True)]
    lines += [f"{source} {node} 0 dc 0" for node, source in holds.items()]
    # .noise needs an input with an AC value; only the output noise is read
    lines += ["vnoisein noisein 0 dc 0 ac 1", "rnoisein noisein 0 1"]
    for number, node in enumerate(deck.kicked):
        if len(node.holds) == 1:
            lines.append(f"hread{number} read{number} 0 {holds[node.holds[0]]} 1")
        else:
            lines += [f"hread{number}a half{number} 0 {holds[node.holds[0]]} 1",
                      f"hread{number}b read{number} half{number} {holds[node.holds[1]]} -1"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for number, node in enumerate(deck.kicked):
        voltages = results[node.name]["held"]
        lines += [f"alter {holds[held]} dc={voltages[held]:.6f}" for held in deck.holds]
        lines += [
            f"noise v(read{number}) vnoisein {NOISE_BAND}",
            "setplot previous",
            f"wrdata {deck.name}_noise{number}.txt onoise_spectrum",
            "destroy all",
        ]
    lines.append(".endc")
    return "\n".join(lines)


def node_noise(context, deck, results):
    """Noise current (A/rtHz) of each kicked node by frequency."""
    for number in range(len(deck.kicked)):
        (context.folder / f"{deck.name}_noise{number}.txt").unlink(missing_ok=True)
    context.run(f"{deck.name}_noise", noise_deck(deck, results))
    spectra = {}
    for number, node in enumerate(deck.kicked):
        path = context.folder / f"{deck.name}_noise{number}.txt"
        if not path.exists():
            raise measure.MeasureError(f"{node.name}: the noise run wrote no spectrum")
        spectrum = measure.read_wrdata(path)
        if "onoise_spectrum" not in spectrum or "frequency" not in spectrum:
            raise measure.MeasureError(f"{node.name}: no noise spectrum in the noise run")
        spectra[node.name] = (spectrum["frequency"], spectrum["onoise_spectrum"])
    return spectra


# line and bias chain

def bias_loads(name, vtail, vpl, cells):
    """Tail and load gates of the line cells that a deck leaves out, and the pump's tail unit, as
    devices of their size, so vtail and vpl carry the whole line's load and its swing loop settles
    as in the DLL."""
    tails, loads = LINE_CELLS - cells + 1, 2 * (LINE_CELLS - cells)
    lines = [f"x{name}tails vdda {vtail} 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m={tails}"]
    if loads:
        lines.append(f"x{name}loads vdda {vpl} vdda vdda sg13_hv_pmos w=20u l=0.4u ng=4 m={loads}")
    return lines


def cell_lines(first, last, vtail="vtail", vpl="vpl"):
    lines = [f"xc{k} p{k - 1}p p{k - 1}n p{k}p p{k}n {vtail} {vpl} vdda 0 cml_cell" for k in range(first, last + 1)]
    # wire estimates as in line_wires
    lines += [f"cwire{k}{side} p{k}{side} 0 3f" for k in range(first - 1, last + 1) for side in "pn"]
    return lines


def line_deck(bias, vctl, cml, vtile, vdd):
    """Input buffer and line cells on the real bias chain, converters on P2 and P4 to P7, and a copy
    of the V-to-I and swing replica with three cells for the bias ramps."""
    stop_hint = 64e-9

    def circuit(noise):
        reference = decks.clock_pwl(decks.REFERENCE_PERIOD, stop_hint, delay=0.2e-9)
        lines = [
            decks.supplies(vtile),
            decks.driven_clock("ref", "ref_in", reference),
            f"vctl vctl 0 {vctl:.6f}",
            "xvtoi vctl vtail vbn vdda 0 vtoi",
            "xswing vtail vpl vdda 0 cml_swing",
            "xin ref_in xp xn vbn vdda vddl 0 cmos2cml",
            "xd0 xp xn p0p p0n vtail vpl vdda 0 cml_cell",
        ]
        lines += cell_lines(1, 8)
        # converters under their controller loads; P2's loads the kicked cell
        for k in (2, 4, 5, 6, 7):
            lines += [f"xconv{k} p{k}p p{k}n p{k}c p{k}a vbn vdda vddl 0 cml2cmos",
                      f"xdummy{k} p{k}c vddl 0 dummy_load"]
        # input buffer copies for its inner stages, each on its own driver and under a line cell
        for copy in (2, 3):
            lines += [decks.driven_clock(f"ref{copy}", f"ref{copy}_in", reference),
                      f"xin{copy} ref{copy}_in x{copy}p x{copy}n vbn vdda vddl 0 cmos2cml",
                      f"xload{copy} x{copy}p x{copy}n y{copy}p y{copy}n vtail vpl vdda 0 cml_cell"]
        if noise:
            # vbn, vtail and vpl are held with the other nodes, so the bias block and the copy stay out
            return "\n".join(lines)
        lines += [
            "xbias ref_in vbn vpre vdda vddl 0 bias",
            # the divider's first halving loads the input buffer as in the DLL
            "xdiv xp xn halfp halfn vbn vdda 0 cml_div2",
            # bias ramps: a copy of the V-to-I and swing replica, fed from P8, s2 under a line tap's load
            "xvtoi2 vctl vtail2 vbn vdda 0 vtoi",
            "xswing2 vtail2 vpl2 vdda 0 cml_swing",
            "xs1 p8p p8n s1p s1n vtail2 vpl2 vdda 0 cml_cell",
            "xs2 s1p s1n s2p s2n vtail2 vpl2 vdda 0 cml_cell",
            "xs3 s2p s2n s3p s3n vtail2 vpl2 vdda 0 cml_cell",
            "xsconv s2p s2n s2c s2a vbn vdda vddl 0 cml2cmos",
            "xsdummy s2c vddl 0 dummy_load",
            *[f"cwires{k}{side} s{k}{side} 0 3f" for k in (1, 2) for side in "pn"],
            # the copy's swing loop rang at ff_cold with three cells alone on vpl2
            *bias_loads("copy", "vtail2", "vpl2", 3),
            *bias_loads("line", "vtail", "vpl", 11),
            ramp_source("iramptail", "vtail2", TAIL_RAMP),
            ramp_source("iramppl", "vpl2", LOAD_RAMP),
            initial_conditions(bias, ""),
            swing_nodesets(cml, "xswing", "vtail", "vpl", vdd),
            swing_nodesets(cml, "xswing2", "vtail2", "vpl2", vdd),
        ]
        return "\n".join(lines)

    probes = {
        "ref": Probe("ref_in", None, "rise"),
        "xp": Probe("xp", "xn", "rise", after="ref"),
        "p1": Probe("p1p", "p1n", "rise", after="xp"),
        "p2": Probe("p2p", "p2n", "rise", after="p1"),
        "p4": Probe("p4p", "p4n", "rise", after="p2"),
        "ref2": Probe("ref2_in", None, "rise", after="ref"),
        "ref3": Probe("ref3_in", None, "rise", after="ref"),
        "x2": Probe("x2p", "x2n", "rise", after="ref2"),
        "y2": Probe("y2p", "y2n", "rise", after="x2"),
        "x3": Probe("x3p", "x3n", "rise", after="ref3"),
        "y3": Probe("y3p", "y3n", "rise", after="x3"),
        "in2_drive_p": Probe("xin2.drive_p", None, "rise", after="ref2"),
        "in2_drive_n": Probe("xin2.drive_n", None, "fall", after="ref2"),
        "in3_inverted": Probe("xin3.inverted", None, "fall", after="ref3"),
        "in3_passed": Probe("xin3.passed", None, "rise", after="ref3"),
    }
    for k in (4, 5, 6, 7):
        probes[f"p{k}"] = Probe(f"p{k}p", f"p{k}n", "rise", after="p2" if k == 4 else f"p{k - 1}")
        probes[f"p{k}c"] = Probe(f"p{k}c", None, "rise", after=f"p{k}")
    probes["conv_pre"] = Probe("xconv4.pre_p", "xconv4.pre_n", "rise", after="p4")
    probes["conv_emit"] = Probe("xconv5.emit_p", "xconv5.emit_n", "rise", after="p5")
    probes["conv_amp"] = Probe("xconv6.amp", None, "fall", after="p6")

    cells = model_jitter.CELLS_TO_P16
    kicked = [
        Kicked("cmos2cml pair", "xp", "xp", "p1", None, 0.15e-15, ("xp", "xn")),
        Kicked("cmos2cml drive+", "xin2.drive_p", "in2_drive_p", "y2", None, 2e-15, ("xin2.drive_p",), share=(0, 2)),
        Kicked("cmos2cml drive-", "xin2.drive_n", "in2_drive_n", "y2", None, 1e-15, ("xin2.drive_n",), share=(1, 2)),
        # The pair switches when the later of its two gate drives arrives, so a first-stage kick
        # still moves the output well after that stage has crossed.
        Kicked("cmos2cml split", "xin3.inverted", "in3_inverted", "y3", None, 1e-15, ("xin3.inverted",),
               share=(0, 2), late=3.0),
        Kicked("cmos2cml pass", "xin3.passed", "in3_passed", "y3", None, 0.15e-15, ("xin3.passed",),
               share=(1, 2), late=3.0),
        Kicked("cml_cell", "p2p", "p2", "p4", "p1", 0.25e-15, ("p2p", "p2n"), count=cells),
        Kicked("cml2cmos pre", "xconv4.pre_p", "conv_pre", "p4c", "p4", 0.1e-15, ("xconv4.pre_p", "xconv4.pre_n")),
        Kicked("cml2cmos follow", "xconv5.emit_p", "conv_emit", "p5c", "p5", 0.5e-15,
               ("xconv5.emit_p", "xconv5.emit_n")),
        Kicked("cml2cmos pair", "xconv6.amp", "conv_amp", "p6c", "p6", 0.2e-15, ("xconv6.amp",)),
        Kicked("cml2cmos out", "p7c", "p7c", "p7c", "p7", 0.25e-15, ("p7c",)),
    ]
    holds = ["ref_in", "ref2_in", "ref3_in", "vbn", "vtail", "vpl", "xp", "xn"]
    holds += [f"p{k}{side}" for k in range(9) for side in "pn"]
    for k in (2, 4, 5, 6, 7):
        # the mirror node is left free, so the pair's far side reaches amp through it
        holds += [f"xconv{k}.{node}" for node in ("pre_p", "pre_n", "emit_p", "emit_n", "amp")] + [f"p{k}c"]
    for copy in (2, 3):
        holds += [f"xin{copy}.{node}" for node in ("inverted", "passed", "drive_p", "drive_n")]
        holds += [f"x{copy}p", f"x{copy}n", f"y{copy}p", f"y{copy}n"]
    holds += [f"xin.{node}" for node in ("inverted", "passed", "drive_p", "drive_n")]
    extra = (["v(vtail2)", "v(vpl2)"] + [f"v(xswing.{node})" for node in SWING_NODES]
             + [f"v(xvtoi.{node})" for node in VTOI_NODES])
    # The bias settles within a few cycles, so the reference run stops early; the kicks start later,
    # once it has.
    return KickDeck("line", decks.REFERENCE_PERIOD, LINE_KICKS, circuit, probes, ("ref", 1.5e-9),
                    kicked, holds, extra + ["v(s1p)", "v(s1n)", "v(s2p)", "v(s2n)"], anchor_cycle=2)


def ramp_source(name, node, ramp):
    """A slow current ramp into a bias node, held at its end."""
    current, start, end = ramp
    period = decks.REFERENCE_PERIOD
    return f"{name} 0 {node} pwl(0 0 {start * period * 1e9:.3f}n 0 {end * period * 1e9:.3f}n {current:.4e})"


def swing_nodesets(cml, path, vtail, vpl, vdd):
    """Starting guesses for the swing replica, which ngspice finds no operating point for alone: its
    outputs at the line sweep's settled values and its replica and reference nodes a sixth of vdda
    below the rail."""
    return (f".nodeset v({vtail})={cml['vtail']:.4f} v({vpl})={cml['vpl']:.4f} "
            f"v({path}.rep)={vdd * 5 / 6:.4f} v({path}.ref)={vdd * 5 / 6:.4f}")


def tap_sensitivity(waves, period, levels=None):
    """Tap delay's sensitivity (s/V) to vtail and vpl, from the bias ramps on the copy.

    Each cycle after the lead gives the delay from s1 to s2 and the mean vtail2 and vpl2 over that
    transit. The ramps are slow against the swing loop, so the delay is taken as following both
    at once, and a least-squares fit with an offset gives the two slopes."""
    import numpy
    time = waves["time"]
    first = measure.crossings(time, measure.difference(waves["v(s1p)"], waves["v(s1n)"]), 0.0, "rise")
    second = measure.crossings(time, measure.difference(waves["v(s2p)"], waves["v(s2n)"]), 0.0, "rise")
    rows, delays = [], []
    for start in first:
        if start < LEAD_CYCLES * period or start > time[-1] - period / 2:
            continue
        end = next((edge for edge in second if start < edge < start + period / 2), None)
        if end is None:
            raise measure.MeasureError(f"s2 has no edge after s1 at {start * 1e9:.3f} ns")
        rows.append([1.0, measure.time_mean(time, waves["v(vtail2)"], start, end),
                     measure.time_mean(time, waves["v(vpl2)"], start, end)])
        delays.append(end - start)
    if len(rows) < LOAD_RAMP[2] + 2 - LEAD_CYCLES:
        raise measure.MeasureError(f"only {len(rows)} cycles with a tap delay on the bias copy")
    solution, _, _, _ = numpy.linalg.lstsq(numpy.array(rows), numpy.array(delays), rcond=None)
    residual = numpy.array(delays) - numpy.array(rows) @ solution
    spread = numpy.array(delays) - numpy.mean(delays)
    if numpy.sqrt(numpy.mean(spread ** 2)) < 50e-15:
        raise measure.MeasureError("the bias ramps did not move the tap delay")
    if numpy.sqrt(numpy.mean(residual ** 2)) > FIT_RESIDUAL * numpy.sqrt(numpy.mean(spread ** 2)):
        raise measure.MeasureError("the tap delay does not follow vtail and vpl quasi-statically "
                                   f"(fit residual {numpy.sqrt(numpy.mean(residual ** 2)) * 1e15:.1f} fs)")
    return float(solution[1]), float(solution[2])


def swing_state(waves, period):
    """vtail, vpl, the swing replica's and the V-to-I's nodes, each a mean over the kicked run's last cycle."""
    end = waves["time"][-1]
    nodes = (["vtail", "vpl"] + [f"xswing.{node}" for node in SWING_NODES]
             + [f"xvtoi.{node}" for node in VTOI_NODES])
    return {node: measure.time_mean(waves["time"], waves[f"v({node})"], end - period, end) for node in nodes}


def bias_noise_deck(vctl, state, vbn, slopes, vtile, vdd):
    """The whole line on the V-to-I at the lock point, vbn held at its settled voltage, and a probe
    reading the tap delay (ns) that vtail and vpl give.

    Its operating point starts from the swing replica's and the V-to-I's state in the kicked run,
    because ngspice finds none for the replica from its own guesses at some corners."""
    taps = " ".join(f"p{k}p p{k}n" for k in range(17))
    tail, load = slopes
    return "\n".join([
        decks.supplies(vtile),
        f"vbn vbn 0 dc {vbn:.6f} ac 1",
        f"vctl vctl 0 {vctl:.6f}",
        "xvtoi vctl vtail vbn vdda 0 vtoi",
        # a static input, so every cell sits switched as between edges
        "vlinein linep linen 0.3",
        f"vlinecommon linen 0 {vdd - 0.3:.4f}",
        f"xline linep linen {taps} vtail vpl vdda 0 cml_line",
        f"xwires {taps} 0 line_wires",
        *bias_loads("pump", "vtail", "vpl", LINE_CELLS),
        f"eprobetail probetail 0 vtail 0 {tail * 1e9:.6e}",
        f"eprobe probe probetail vpl 0 {load * 1e9:.6e}",
        ".nodeset " + " ".join(f"v({node.replace('xswing.', 'xline.xswing.')})={value:.5f}"
                               for node, value in state.items()),
        # Without a shunt the replica's operating point came and went with 0.2 mV of vctl at tt. A
        # 1 TOhm shunt on every node moved the spectra by less than 1e-6 at every corner.
        ".options rshunt=1e12",
        ".control",
        "set filetype=ascii",
        "op",
        "print v(vtail) v(vpl)",
        f"noise v(probe) vbn {NOISE_BAND} 1",
        "setplot previous",
        "write bias_noise.raw",
        ".endc",
    ])


def device_groups(vectors, groups):
    """Summed output noise power (by frequency) of the devices under each group's instance paths.

    ngspice writes each device's output noise as a density (V/sqrt(Hz)), so the powers add.

    ngspice gives each device's total and each of its generators; a generator's name is its
    device's name and a suffix, so only names that extend no other name are totals."""
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    present = set(names)
    totals = [name for name in names
              if not any(name[:cut] in present for cut in range(len(name)) if name[cut] == "_")]
    if not totals:
        raise measure.MeasureError("the noise run gave no device contributions")
    points = len(vectors["frequency"])
    summed = {group: [0.0] * points for group in groups}
    summed["other"] = [0.0] * points
    for name in totals:
        path = name[len("onoise_"):].split(".", 1)[-1]
        group = next((group for group, prefixes in groups.items()
                      if any(path.startswith(prefix + ".") for prefix in prefixes)), "other")
        summed[group] = [total + value ** 2 for total, value in zip(summed[group], vectors[name])]
    # the device powers must add up to the total, or the units are not what they seem
    for point in range(points):
        total = vectors["onoise_spectrum"][point] ** 2
        parts = sum(values[point] for values in summed.values())
        if abs(parts - total) > 0.05 * total:
            raise measure.MeasureError(f"device noise {parts:.3e} does not add up to {total:.3e}")
    return summed


def bias_noise(context, vctl, state, vbn, slopes, vtile):
    """Tap delay noise (s^2/Hz) from the V-to-I and from the swing replica, the frequencies, and
    the tap delay's sensitivity to vbn (s/V) at the lowest frequency."""
    (context.folder / "bias_noise.raw").unlink(missing_ok=True)
    output = context.run("bias_noise", bias_noise_deck(vctl, state, vbn, slopes, vtile, context.vdd))
    for node in ("vtail", "vpl"):
        line = next((text for text in output.splitlines() if text.strip().lower().startswith(f"v({node})")), None)
        if line is None:
            raise measure.MeasureError(f"the bias noise run printed no v({node})")
        value = float(line.split("=")[1])
        if abs(value - state[node]) > 0.02:
            raise measure.MeasureError(f"the bias noise run settled {node} at {value:.4f} V, "
                                       f"the kicked run at {state[node]:.4f} V")
    path = context.folder / "bias_noise.raw"
    if not path.exists():
        raise measure.MeasureError("the bias noise run wrote no spectrum")
    vectors = read_raw_ascii(path)
    groups = device_groups(vectors, {"V-to-I": ["xvtoi"], "swing replica": ["xline.xswing"]})
    frequency = vectors["frequency"]
    nanoseconds = 1e-18
    per_vbn = vectors["onoise_spectrum"][0] / vectors["inoise_spectrum"][0] * 1e-9
    return frequency, {name: [value * nanoseconds for value in values] for name, values in groups.items()}, per_vbn


# controller output path

def controller_deck(vtile):
    """edge_mux, clock_ff and clock_buf with P1 selected, tp and P1 at 1 GHz, so Q rises every 2 ns."""
    period = 2 * decks.REFERENCE_PERIOD
    stop_hint = 120e-9
    selects = " ".join(f"sel{k}" for k in range(1, 17))
    phases = " ".join(decks.PHASES)

    def circuit(noise):
        lines = [
            decks.supplies(vtile),
            # tp leads the selected phase by a sampler aperture and part of a tap, as in the controller
            decks.driven_clock("tpd", "tp", decks.clock_pwl(decks.REFERENCE_PERIOD, stop_hint, delay=0.44e-9,
                                                            duty=0.4)),
            decks.driven_clock("ph1", "p1c", decks.clock_pwl(decks.REFERENCE_PERIOD, stop_hint, delay=0.5e-9)),
            "vsel1 sel1 0 {vlogic}",
            *[f"vsel{k} sel{k} 0 0" for k in range(2, 17)],
            *[f"vphase{k} p{k}c 0 0" for k in range(2, 17)],
            "vrun run 0 {vlogic}",
            "vrelaunch relaunch 0 0",
            f"xmux {selects} {phases} tp ck vddl 0 edge_mux",
            "xff ck relaunch run q vddl 0 clock_ff",
            # enable held on by a bench level
            "xbuf q vbench tile_clk vtile vddl 0 clock_buf",
            "ctile tile_clk 0 0.5p",
        ]
        if not noise:
            lines += [
                # the other loads on ck and q
                "xpulse 0 q ck tp_spare vddl 0 pulse_gen",
                # The replica's input stage is an inv_1 on the tile supply, and prescale4's input
                # buffer has an inv_1's devices, so two inv_1 stand in for both.
                "xreplica_in replica_first q vtile 0 sg13g2_inv_1",
                "xprescale_in prescale_first q vddl 0 sg13g2_inv_1",
            ]
        return "\n".join(lines)

    probes = {
        "q": Probe("q", None, "rise"),
        "clk_b": Probe("xff.clk_b", None, "fall", before="q"),
        "ck": Probe("ck", None, "rise", before="clk_b"),
        "dyn": Probe("xmux.dyn1", None, "fall", before="ck"),
        "stage1": Probe("xbuf.stage1", None, "fall", after="q"),
        "stage2": Probe("xbuf.stage2", None, "rise", after="stage1"),
        "stage3": Probe("xbuf.stage3", None, "fall", after="stage2"),
        "tile_clk": Probe("tile_clk", None, "rise", after="stage3"),
    }
    kicked = [
        # ck floats low from tp's rise until the leg pulls it up, and q floats between clocks on a
        # weak keeper, so a kick on either, or one coupled in from dyn1 or clk_b, stays until the
        # edge. Their windows reach back to the node's previous edge.
        Kicked("edge_mux dyn", "xmux.dyn1", "dyn", "clk_b", None, 0.5e-15, ("xmux.dyn1",), share=(0, 3),
               earliest=0.4e-9),
        Kicked("edge_mux ck", "ck", "ck", "q", None, 1e-15, ("ck",), share=(1, 3), earliest=0.4e-9),
        Kicked("clock_ff clk_b", "xff.clk_b", "clk_b", "stage1", None, 1.5e-15, ("xff.clk_b",), share=(2, 3)),
        Kicked("clock_ff q", "q", "q", "stage2", "clk_b", 2e-15, ("q",), share=(0, 3), earliest=0.9e-9, late=2.5),
        Kicked("clock_buf stage1", "xbuf.stage1", "stage1", "stage3", "q", 1e-15, ("xbuf.stage1",), share=(1, 3)),
        Kicked("clock_buf stage2", "xbuf.stage2", "stage2", "tile_clk", "stage1", 3e-15, ("xbuf.stage2",),
               share=(2, 3)),
        Kicked("clock_buf stage3", "xbuf.stage3", "stage3", "tile_clk", "stage2", 20e-15, ("xbuf.stage3",),
               share=(0, 3)),
        Kicked("clock_buf out", "tile_clk", "tile_clk", "tile_clk", "stage3", 40e-15, ("tile_clk",), share=(1, 3)),
    ]
    holds = ["p1c", "tp", "xmux.tp_b", "ck", "xff.clk_b", "xff.clk", "xff.held", "xff.q_b", "xff.shot", "q",
             "xbuf.qb", "xbuf.en_q", "xbuf.stage1", "xbuf.stage2", "xbuf.stage3", "tile_clk"]
    holds += [f"xmux.dyn{group}" for group in range(1, 5)]
    return KickDeck("controller", period, CONTROLLER_KICKS, circuit, probes, ("q", period + 0.2e-9),
                    kicked, holds, max_step="10p", lead=2, anchor_cycle=2)


# estimate

def without_flicker(frequency, values):
    """The values below FLICKER_EDGE held at their level there."""
    level = next((value for point, value in zip(frequency, values) if point >= FLICKER_EDGE), None)
    if level is None:
        raise measure.MeasureError("the noise band does not reach the flicker edge")
    return [level if point < FLICKER_EDGE else value for point, value in zip(frequency, values)]


def source_rows(results, spectra):
    """Per kicked node: its noise density at DENSITY_AT, peak sensitivity, period variance of one
    pass, and the same without flicker."""
    rows = {}
    for name, result in results.items():
        frequency, density = spectra[name]
        sensitivity, times, start = result["sensitivity"], result["times"], result["start"]
        variance = model_jitter.node_variance(sensitivity, times, frequency, density, start=start)
        flat = model_jitter.node_variance(sensitivity, times, frequency, without_flicker(frequency, density),
                                          start=start)
        rows[name] = {
            "density": at_frequency(frequency, density, DENSITY_AT),
            "unit": "A/rtHz",
            "peak": max(sensitivity, key=abs) * 1e-3,
            "peak_unit": "ps/fC",
            "variance": variance,
            "flat": flat,
        }
    return rows


def at_frequency(frequency, values, point):
    return min(zip(frequency, values), key=lambda pair: abs(math.log(pair[0] / point)))[1]


def check_sensitivity(name, result, charge):
    """A kick must move the edge and stay small against it, and the window must reach past the
    sensitivity's late end. Returns how open the early end is, against the peak: that first value
    is held back to the window's start, which overstates a tail rather than drops it."""
    sensitivity = result["sensitivity"]
    peak = max(abs(value) for value in sensitivity)
    if peak * charge < SMALLEST_SHIFT:
        raise measure.MeasureError(f"{name}: no kick moved the edge")
    if peak * charge > LARGEST_SHIFT * result["width"]:
        raise measure.MeasureError(f"{name}: a kick moved the edge by {peak * charge * 1e12:.2f} ps, "
                                   f"too much against its {result['width'] * 1e12:.0f} ps edge")
    if abs(sensitivity[-1]) > OPEN_END * peak:
        raise measure.MeasureError(f"{name}: the sensitivity is still {abs(sensitivity[-1]) / peak:.0%} of its "
                                   "peak at the window's late end")
    return abs(sensitivity[0]) / peak


def estimate(context, bias, vctl, cml, vtile):
    """Period jitter (s) at 250 MHz from the blocks at the lock point, with its table printed.

    bias holds the bias block's settled node voltages, vctl the filter voltage at the lock point
    and cml the line sweep's vtail and vpl there."""
    rows, counts, ends = {}, {}, {}
    line = line_deck(bias, vctl, cml, vtile, context.vdd)
    controller = controller_deck(vtile)

    def measured(deck):
        results, waves = run_kicks(context, deck)
        return results, waves, source_rows(results, node_noise(context, deck, results))

    # the controller's decks run beside the line's
    with futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(measured, deck) for deck in (line, controller)]
        outcomes = [job.result() for job in jobs]
    for deck, (results, waves, deck_rows) in zip((line, controller), outcomes):
        for node in deck.kicked:
            ends[node.name] = check_sensitivity(node.name, results[node.name], node.charge)
            counts[node.name] = node.count
        rows.update(deck_rows)
    slopes = tap_sensitivity(outcomes[0][1], line.period)
    state = swing_state(outcomes[0][1], line.period)

    # bias chain: the tap delay's noise, summed along the taps to P16
    frequency, groups, per_vbn = bias_noise(context, vctl, state, bias["vbn"], slopes, vtile)
    along = [model_jitter.tap_sum(point) for point in frequency]
    for group, name, slope in (("V-to-I", "V-to-I", slopes[0]), ("swing replica", "swing replica", slopes[1]),
                               ("other", "cells on bias", slopes[1])):
        spectrum = groups[group]
        rows[name] = {
            "density": math.sqrt(at_frequency(frequency, spectrum, BIAS_DENSITY_AT)),
            "unit": "s/rtHz",
            "peak": slope * 1e9,
            "peak_unit": "ps/mV",
            "variance": model_jitter.period_variance(frequency, [value * gain for value, gain in zip(spectrum, along)]),
            "flat": model_jitter.period_variance(
                frequency, [value * gain for value, gain in zip(without_flicker(frequency, spectrum), along)]),
        }
        counts[name] = 1

    sigmas = {name: model_jitter.pass_sigma(row["variance"]) for name, row in rows.items()}
    total = model_jitter.period_jitter(sigmas, counts)
    flat = model_jitter.period_jitter({name: model_jitter.pass_sigma(row["flat"]) for name, row in rows.items()},
                                      counts)
    print_table(rows, sigmas, counts, total)
    print(f"# tap delay {slopes[0] * 1e9:+.4f} ps/mV with vtail and {slopes[1] * 1e9:+.4f} ps/mV with vpl from "
          f"bias ramps on a copy of the V-to-I and swing replica, and {per_vbn * 1e9:.4f} ps/mV with vbn")
    print(f"# flicker: with each spectrum held at its 10 MHz level below 10 MHz the total would be "
          f"{flat * 1e12:.3f} ps, so the rise below adds {(total ** 2 - flat ** 2) / total ** 2:.1%} of the variance")
    widest = max(ends, key=ends.get)
    print(f"# the most open early end is {ends[widest]:.0%} of its peak ({widest}); each first value is held back "
          "to 0.4 ns before the crossing, or to the node's previous edge where it floats")
    return total


def print_table(rows, sigmas, counts, total):
    print("# jitter is an estimate. Simulated: the input buffer, line cells, converter, edge_mux, clock_ff and "
          "clock_buf, each under its next stage, on the bias block clocked by the reference, the V-to-I at the "
          "lock point and the swing replica")
    print("# each node's sensitivity comes from charge kicks in one transient, its noise from .noise into the node "
          "held with its stage's inputs at their voltages as it crosses, flicker included")
    print("# the V-to-I's and swing replica's noise at vtail and vpl (.noise on the whole line) moves every tap "
          "through the tap delay's sensitivity to both, summed along the 17 cells to P16")
    print("# a period is two rising edges through P16, the longest path, four reference cycles apart: each "
          "spectrum is weighted by 4 sin^2(pi f T), T = 4 ns, and no credit is taken for the DLL's tracking")
    print("# density at 1 GHz into a node, or of the tap delay at 100 MHz for the bias chain")
    print(f"# {'source':<17} {'density':<17} {'peak sensitivity':<17} {'edge sigma (ps)':<16} {'passes':<7} share")
    for name, row in rows.items():
        share = 2 * counts[name] * sigmas[name] ** 2 / total ** 2
        print(f"# {name:<17} {row['density']:<9.3e} {row['unit']:<7} {row['peak']:<+8.3f} {row['peak_unit']:<8} "
              f"{sigmas[name] * 1e12:<16.4f} {counts[name]:<7g} {share:.1%}")
    print("# left out: the bias block's own noise (vbn is held at its settled voltage for .noise, because the bias "
          "has no DC state with its clock stopped), the pump and filter noise on vctl, and the replica, level "
          "shifter, pulse generator and samplers, which choose the tap but do not time the edge")
