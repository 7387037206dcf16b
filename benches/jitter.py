"""Random jitter estimate: impulse sensitivities from charge kicks and device noise from .noise."""
import pathlib
import sys

import decks
import measure
from spice import parse_figures

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import jitter as model_jitter  # noqa: E402

# jitter: kicks one reference cycle in two, at offsets (s) across each block's rising output edge
KICKS = 24
FIRST_KICK_CYCLE = 4
JITTER_BLOCKS = {
    # name: (kicked node, charge (C), offsets from the edge (s))
    "cell": ("koutp", 0.6e-15, (-70e-12, 30e-12)),
    "converter": ("kconv", 2e-15, (-80e-12, 30e-12)),
}
KICK_RISE = 5e-12
# a flat top keeps the kick's breakpoints apart; ngspice stalls on a pulse of zero width
KICK_TOP = 2e-12
NOISE_BAND = "dec 4 1g 16g"


def cml_drive(name, high, low, delay=0.3e-9):
    """A CML pair at the line's own levels, through 1 kOhm, with 40 ps edges."""
    edge = 40e-12
    width = decks.REFERENCE_PERIOD / 2 - edge
    lines = []
    for side, (start, top) in (("p", (low, high)), ("n", (high, low))):
        lines += [f"v{name}{side} {name}{side}_src 0 pulse({start:.4f} {top:.4f} {delay:.4e} {edge:.1e} {edge:.1e} "
                  f"{width:.4e} {decks.REFERENCE_PERIOD:.1e})",
                  f"r{name}{side} {name}{side}_src {name}{side} 1k"]
    return "\n".join(lines)


def jitter_bias(bias, cml, vtile):
    return [
        decks.supplies(vtile),
        f"vbn vbn 0 {bias['vbn']:.6g}",
        f"vtail vtail 0 {cml['vtail']:.6g}",
        f"vpl vpl 0 {cml['vpl']:.6g}",
    ]


def kick_deck(bias, cml, vtile, vlogic):
    """Line cell and converter, each under its next stage, with charge kicks on the output."""
    cycles = FIRST_KICK_CYCLE + 2 * KICKS + 2
    stop = cycles * decks.REFERENCE_PERIOD
    lines = jitter_bias(bias, cml, vtile) + [
        cml_drive("kin", cml["high"], cml["low"]),
        "xkcell kinp kinn koutp koutn vtail vpl vdda 0 cml_cell",
        "xknext koutp koutn knextp knextn vtail vpl vdda 0 cml_cell",
        "xkload koutp koutn kloadc kloada vbn vdda vddl 0 cml2cmos",
        "xkconv kinp kinn kconv kaux vbn vdda vddl 0 cml2cmos",
        "xkconvload kconvl kconv vddl 0 sg13g2_inv_2",
    ]
    for name, (node, charge, (early, late)) in JITTER_BLOCKS.items():
        lines.append(f".param tc_{name}=0 amp_{name}=0")
        step = (late - early) / (KICKS - 1)
        for index in range(KICKS):
            cycle = FIRST_KICK_CYCLE + 2 * index
            start = cycle * decks.REFERENCE_PERIOD + early + index * step - KICK_RISE - KICK_TOP / 2
            lines.append(f"ik{name}{index} 0 {node} pulse(0 {{amp_{name}}} {{{start:.6e}+tc_{name}}} "
                         f"{KICK_RISE:.3e} {KICK_RISE:.3e} {KICK_TOP:.3e} 1)")

    edges = {"cell": "v(koutp)=v(koutn)", "converter": f"v(kconv)={vlogic / 2}"}
    lines += [
        ".options method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "tran 1p 4n 0 2p",
    ]
    # the rising edge in the third cycle gives each block's edge time within a cycle
    for name, condition in edges.items():
        lines += [
            f"meas tran edge_{name} when {condition} rise=1 td=2.2n",
            f"let within_{name} = edge_{name} - 2n",
            f"print within_{name}",
            f"alterparam tc_{name} = $&within_{name}",
            f"alterparam amp_{name} = {JITTER_BLOCKS[name][1] / (KICK_RISE + KICK_TOP):.6e}",
        ]
    lines += [
        "reset",
        f"tran 1p {stop * 1e9:.1f}n 0 4p",
        "wrdata kicks.txt v(koutp) v(koutn) v(kconv)",
        ".endc",
    ]
    return "\n".join(lines)


def noise_deck(bias, cml, vtile, vlogic):
    """The same blocks held at their crossing; the lowest density over the band is taken as white."""
    common = (cml["high"] + cml["low"]) / 2
    lines = jitter_bias(bias, cml, vtile) + [
        f"vncm ncm 0 {common:.4f}",
        "vncell ncellp ncm 0",
        "xncell ncellp ncm noutp noutn vtail vpl vdda 0 cml_cell",
        "xnnext noutp noutn nnextp nnextn vtail vpl vdda 0 cml_cell",
        "xnload noutp noutn nloadc nloada vbn vdda vddl 0 cml2cmos",
        "vnconv nconvp ncm 0",
        "xnconv nconvp ncm nconv naux vbn vdda vddl 0 cml2cmos",
        "xnconvload nconvl nconv vddl 0 sg13g2_inv_2",
        "inzcell 0 noutp dc 0 ac 1",
        "inzconverter 0 nconv dc 0 ac 1",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
    ]
    sweeps = {
        "cell": ("vncell", "-0.04 0.04 0.0005", "v(noutp)=v(noutn)", "noutp"),
        "converter": ("vnconv", "-0.04 0.04 0.0002", f"v(nconv)={vlogic / 2}", "nconv"),
    }
    for name, (source, sweep, condition, node) in sweeps.items():
        lines += [
            f"dc {source} {sweep}",
            f"meas dc trip_{name} when {condition} cross=1",
            f"alter {source} dc=$&trip_{name}",
            f"noise v({node}) inz{name} {NOISE_BAND}",
            # the spectrum is the plot before the integrated noise
            "setplot previous",
            f"wrdata noise_{name}.txt inoise_spectrum",
            "destroy all",
        ]
    lines.append(".endc")
    return "\n".join(lines)


def sensitivities(waves, name, vtile, vlogic):
    """Edge shift per coulomb (s/C) for each kick, against the mean of the unkicked cycles either side."""
    time = waves["time"]
    if name == "cell":
        edges = measure.crossings(time, measure.difference(waves["v(koutp)"], waves["v(koutn)"]), 0.0)
    else:
        edges = measure.crossings(time, waves["v(kconv)"], vlogic / 2)
    period = decks.REFERENCE_PERIOD
    by_cycle = {}
    for edge in edges:
        by_cycle.setdefault(int(edge // period), []).append(edge)
    if any(len(found) != 1 for cycle, found in by_cycle.items() if cycle >= 2):
        raise measure.MeasureError(f"{name}: not one rising edge in every cycle")
    charge = JITTER_BLOCKS[name][1]
    shifts = []
    for index in range(KICKS):
        cycle = FIRST_KICK_CYCLE + 2 * index
        try:
            nominal = (by_cycle[cycle - 1][0] + by_cycle[cycle + 1][0]) / 2
            shifts.append((by_cycle[cycle][0] - nominal) / charge)
        except KeyError:
            raise measure.MeasureError(f"{name}: edge missing around cycle {cycle}") from None
    return shifts


def block_sigmas(context, bias, cml, vtile):
    """Edge sigma of each simulated block, with its noise density and largest sensitivity."""
    names = list(JITTER_BLOCKS)
    output = context.run("kicks", kick_deck(bias, cml, vtile, context.vlogic))
    parse_figures(output, [f"within_{name}" for name in names])
    for name in names:
        (context.folder / f"noise_{name}.txt").unlink(missing_ok=True)
    context.run("noise", noise_deck(bias, cml, vtile, context.vlogic))
    noise = {}
    for name in names:
        path = context.folder / f"noise_{name}.txt"
        if not path.exists():
            raise measure.MeasureError(f"{name}: the noise run wrote no spectrum")
        spectrum = measure.read_wrdata(path)
        if "inoise_spectrum" not in spectrum:
            raise measure.MeasureError(f"{name}: no input noise in the noise run")
        noise[f"noise_{name}"] = min(spectrum["inoise_spectrum"])
    waves = measure.read_wrdata(context.folder / "kicks.txt")
    sigmas, rows = {}, []
    for name in names:
        shifts = sensitivities(waves, name, vtile, context.vlogic)
        early, late = JITTER_BLOCKS[name][2]
        spacing = (late - early) / (KICKS - 1)
        peak = max(shifts, key=abs)
        if abs(peak) * JITTER_BLOCKS[name][1] < 0.05e-12:
            raise measure.MeasureError(f"{name}: no kick moved the edge")
        sigmas[name] = model_jitter.edge_sigma(shifts, spacing, noise[f"noise_{name}"])
        rows.append((name, noise[f"noise_{name}"], peak, sigmas[name]))
    return sigmas, rows


def estimate(context, bias, cml, vtile):
    """Period jitter (s) at 250 MHz from the blocks at the line's settled bias cml, with its table printed."""
    sigmas, rows = block_sigmas(context, bias, cml, vtile)
    counts = {"cell": 2 * model_jitter.MEAN_TAPS}
    print("# jitter is an estimate: white noise at each block's crossing bias point (.noise, lowest density "
          "from 1 to 16 GHz) times its impulse sensitivity from 24 charge kicks in one transient")
    print("# source      density (A/rtHz)  peak h (ps/fC)  edge sigma (ps)  times on the path")
    for name, density, peak, sigma in rows:
        print(f"# {name:<11} {density:<17.3e} {peak * 1e-3:<15.4f} {sigma * 1e12:<16.4f} {counts.get(name, 1):g}")
    print("# left out, not simulated: clock_buf (its enable flop has no state at DC, so .noise finds no "
          "crossing), edge_mux, the edge_detect samplers, clock_ff, cmos2cml, flicker noise, and the stages "
          "inside a block ahead of its output node")
    print("# the replica moves only the tap choice near a boundary and is not simulated either")
    return model_jitter.period_jitter(sigmas, counts)
