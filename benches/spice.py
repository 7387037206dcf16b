"""Deck assembly and ngspice runs for the project's command benches."""
import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cellsim  # noqa: E402

LEVELS = ["cml_line", "cml_div8", "dll", "controller", "clockgen"]
BEHAVIOURAL = ROOT / "benches/behavioural"


class SimulationError(RuntimeError):
    pass


class Context:
    """Where a bench runs: under sign-off ($SIGNOFF_*) or by hand at a corner."""

    def __init__(self, corner=None, folder=None, behavioural=(), vtile=None):
        if os.environ.get("SIGNOFF_HEADER"):
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
            # The benches' own drivers and flops are kit cells that no listed block may use, so
            # the kit library follows the cells; ngspice keeps the first definition of each.
            self.netlist = (pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
                            + f"\n.include {cellsim.STDCELLS}\n")
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vlogic = float(os.environ["SIGNOFF_VLOGIC"])
            self.vtile = float(os.environ["SIGNOFF_VTILE"])
        else:
            corner = corner or "tt"
            setting = cellsim.design_corners()[corner]
            self.folder = pathlib.Path(folder or ROOT / "build/bench" / corner)
            self.header = cellsim.corner_header(setting)
            self.netlist = f".include {cellsim.STDCELLS}\n" + "".join(
                f".include {path}\n" for path in sorted((ROOT / "circuits").glob("*.spice"))
                if path.stem not in LEVELS)
            self.corner = corner
            self.vdd = setting["vdd"]
            self.vlogic = setting["params"]["vlogic"]
            self.vtile = vtile if vtile is not None else setting["params"]["vtile"]
        # Design runs only: blocks named here run as their behavioural models.
        self.behavioural = tuple(behavioural)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(cellsim.spiceinit())

    def levels(self, behavioural=()):
        """Level netlists, with the named blocks swapped for their behavioural models."""
        text = "".join((ROOT / "circuits" / f"{name}.spice").read_text() + "\n" for name in LEVELS)
        if behavioural:
            text = swap_behavioural(text, behavioural)
            text += "".join(path.read_text() + "\n" for path in sorted(BEHAVIOURAL.glob("*.spice")))
        return text

    def run(self, name, body, timeout=3600):
        """Write name.sp around body and run it; returns ngspice's standard output."""
        deck = "\n".join([
            f"* {name}",
            self.header,
            self.netlist,
            self.levels(self.behavioural),
            body,
            ".end",
            "",
        ])
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        return self.simulate(name, timeout)

    def simulate(self, name, timeout):
        path = self.folder / f"{name}.sp"
        try:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                                    capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{name}: ngspice ran past {timeout} s") from None
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        problems = [line for line in log.splitlines()
                    if re.search(r"\berror\b|timestep too small|aborted|could not find", line, re.I)]
        if result.returncode != 0 or problems:
            raise SimulationError(f"{name}: ngspice failed ({result.returncode}): "
                                  + "; ".join(problems[:5]))
        return result.stdout

    def waves(self, name):
        return measure.read_wrdata(self.folder / f"{name}.txt")


def swap_behavioural(text, blocks):
    """Point instance lines of the named subcircuits at their _bhv models."""
    pattern = re.compile(r"^(x\S*\s.*\s)(" + "|".join(map(re.escape, blocks)) + r")(\s*(?:\S+=\S+\s*)*)$",
                         re.I | re.M)
    return pattern.sub(lambda match: f"{match.group(1)}{match.group(2)}_bhv{match.group(3)}", text)


def parse_figures(stdout, names):
    """Values printed by .meas or print as 'name = value'; every name must be there once."""
    found = {}
    for line in stdout.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if not match or match.group(1).lower() not in names:
            continue
        name, text = match.group(1).lower(), match.group(2)
        if name in found:
            raise measure.MeasureError(f"{name} was printed twice")
        try:
            found[name] = float(text)
        except ValueError:
            raise measure.MeasureError(f"{name} = {text} is not a number") from None
        if not math.isfinite(found[name]):
            raise measure.MeasureError(f"{name} = {text} is not a number")
    missing = [name for name in names if name not in found]
    if missing:
        raise measure.MeasureError("not measured: " + ", ".join(missing))
    return found


def read_raw_ascii(path):
    """Every vector of an ngspice ASCII raw file, as lists of values."""
    lines = pathlib.Path(path).read_text().splitlines()
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables")))
        points = int(next(line.split(":")[1] for line in lines if line.startswith("No. Points")))
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise measure.MeasureError(f"{path}: not an ASCII raw file") from None
    names = [lines[start + index].split()[1] for index in range(count)]
    numbers = " ".join(lines[values_at:]).split()
    if points == 0 or len(numbers) != points * (count + 1):
        raise measure.MeasureError(f"{path}: {len(numbers)} numbers where {points} points of {count} vectors "
                                   f"need {points * (count + 1)}, so the file is cut short")
    vectors = {name: [] for name in names}
    for point in range(points):
        row = numbers[point * (count + 1) + 1:(point + 1) * (count + 1)]
        for name, value in zip(names, row):
            vectors[name].append(float(value))
    return vectors


def settled_bias(context, settle=150e-9):
    """Node voltages of the bias block after it has started up on the reference clock.

    With the clock stopped, the switched-capacitor resistor is an open circuit, and the bias's only
    DC state is the start-up's trickle. Closed-loop decks hold these voltages during their operating
    point instead, so the bias is running when the transient begins."""
    import decks
    reference = decks.clock_pwl(decks.REFERENCE_PERIOD, settle, delay=0.2e-9)
    body = "\n".join([
        decks.supplies(),
        decks.driven_clock("ref", "ref_in", reference),
        "xbias ref_in vbn vpre vdda vddl 0 bias",
        # the input converter loads ref_in as in the IP, so the switches see the same edges
        "xin ref_in xp xn vbn vdda vddl 0 cmos2cml",
        ".control",
        "set filetype=ascii",
        f"tran 10p {settle * 1e9:.1f}n {settle * 1e9 - 2:.1f}n",
        "write bias.raw",
        ".endc",
    ])
    context.run("bias", body)
    values = read_raw_ascii(context.folder / "bias.raw")
    # Clock phases and switched capacitors move every cycle; only quasi-static nodes are kept.
    settled = {}
    for name, trace in values.items():
        node = name[2:-1] if name.startswith("v(") else name
        if (node.startswith("xbias.") or node in ("vbn", "vpre")) and max(trace) - min(trace) < 0.05:
            settled[node] = trace[-1]
    if "vbn" not in settled or not any(node.startswith("xbias.") for node in settled):
        raise measure.MeasureError("the bias run saved none of the bias nodes")
    return settled


def initial_conditions(settled, path):
    """.ic lines placing the settled bias at instance path (empty for the top level)."""
    prefix = f"{path}." if path else ""
    return "\n".join(f".ic v({prefix}{node})={value:.6g}" for node, value in sorted(settled.items())
                     if "#" not in node)


def start_lines(bias, path, vctl="vctl", level=None):
    """Deck lines that let a closed-loop deck start from its operating point, so its transient needs no uic.

    path is the instance path of the bias and the filter (empty at the top level). The filter
    capacitor is held at vpre too, because its preset switch is still open at time zero while the
    preset flop is reset.

    The divider's latches get no state. With the reference stopped each holding latch sits at its
    symmetric point, and a transient leaves it within the first nanosecond. Holding one side of a
    latch with .ic sent the whole IP's operating point to NaN at tt, and a .nodeset is dropped by
    the gmin stepping that the whole IP needs.

    level, where given, starts the control and the filter there instead of at vpre (a run started
    in lock, with the preset switch open)."""
    prefix = f"{path}." if path else ""
    start = bias["vpre"] if level is None else level
    return "\n".join([initial_conditions(bias, path),
                       f".ic v({vctl})={start:.6g} v({prefix}xfilter.xcf.1)={start:.6g}"])


def convergence(log):
    """How ngspice reached a transient's operating point, from its log: the last method that completed."""
    if (re.search(r"operating point could not be simulated|op failed|no convergence|timestep too small",
                  log, re.I) or "Initial Transient Solution" not in log):
        raise SimulationError("no operating point")
    steps = re.findall(r"^Note: (Dynamic gmin stepping|True gmin stepping|Source stepping|Transient op)"
                       r" (?:completed|finished)", log, re.I | re.M)
    return steps[-1].lower() if steps else "newton"


# With the logic's d_cosim bridges in a deck the transient operating point of the DLL is found
# under one gmin and not another, differently at each corner and mismatch sample (every stepping
# method failed at ss_hot with 1e-12 S and at tt with 1e-11 S in the loop deck), so such decks try
# each in turn. 1e-10 S adds only 100 pA a volt across each junction. Two dll mismatch samples (8
# and 10) ended in NaN at all three, with the divider's latch at its symmetric point, and found it
# with a 1 TOhm shunt on every node, 1 pA a volt, which is the last try.
GMIN_TRIES = ("gmin=1e-12", "gmin=1e-11", "gmin=1e-10", "gmin=1e-12 rshunt=1e12")


def run_over_gmin(context, name, body, tries=GMIN_TRIES):
    """context.run(name, body) with each option set of tries in turn until the operating point is found."""
    for options in tries:
        try:
            return context.run(name, f".options {options}\n" + body)
        except SimulationError as error:
            if "operating point" not in str(error):
                raise
            print(f"# {name}: no operating point with {options}")
    raise SimulationError(f"{name}: no operating point with " + ", then ".join(tries))


# shunted start
# A CML divider latch that holds has three DC states, and with mismatch Newton leaves the symmetric
# one and runs to NaN, first on the rppd thermal nodes. With a shunt on every node the operating point
# converges (on the symmetric state), so a closed-loop deck first finds its operating point under a
# shunt and then holds those node voltages by .ic around the divider, which then finds a state of
# its own with no shunt in the run that gives figures. Neither solver converged every mismatch
# sample: with 2 uS one sample failed on Sparse and converged on KLU, another the other way round,
# and a third needed 10 uS.
START_SHUNTS = ("sparse gshunt=2e-6", "klu gshunt=2e-6", "sparse gshunt=1e-5")
KIT_RESISTORS = ("rppd", "rhigh", "rsil")


def shunted_point(context, name, deck, options, shunts=START_SHUNTS):
    """Node voltages of deck's transient operating point under the first shunt of shunts that converges."""
    for shunt in shunts:
        body = "\n".join([deck, f".options {options} {shunt}", ".control", "set filetype=ascii",
                          "tran 1p 1p", f"write {name}.raw", ".endc"])
        try:
            context.run(name, body)
        except SimulationError as error:
            if "operating point" not in str(error):
                raise
            print(f"# {name}: no operating point with {shunt}")
            continue
        print(f"# {name}: operating point with {shunt}")
        return operating_point(context.folder / f"{name}.raw")
    raise SimulationError(f"{name}: no operating point with " + ", then ".join(shunts))


def operating_point(path):
    """{node: volts} at time zero of an ASCII raw file from a transient."""
    vectors = read_raw_ascii(path)
    if "time" not in vectors or vectors["time"][0] != 0:
        raise measure.MeasureError(f"{path}: no transient from time zero")
    point = {}
    for name, trace in vectors.items():
        match = re.fullmatch(r"v\((.+)\)", name)
        if match:
            if not math.isfinite(trace[0]):
                raise measure.MeasureError(f"{path}: {match.group(1)} is {trace[0]}")
            point[match.group(1)] = trace[0]
    if not point:
        raise measure.MeasureError(f"{path}: no node voltages")
    return point


def subcircuits(text):
    """{name: (ports, [(instance, nodes, model)])} of every .subckt in text, and the top level under "".

    Elements other than subcircuit instances get their first letter as model and every later word
    as a node, which can only keep a node from counting as resistor-only."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    found = {"": ([], [])}
    current = ""
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = ""
        elif words[0].startswith("x"):
            terms = [word for word in words[1:] if "=" not in word]
            found.setdefault(current, ([], []))[1].append((words[0], terms[:-1], terms[-1]))
        elif not words[0].startswith("."):
            found.setdefault(current, ([], []))[1].append((words[0], words[1:], words[0][0]))
    return found


def resistor_only(circuits, node):
    """Whether a hierarchical node (xdll.xline.xswing.mid3) joins nothing but kit resistor terminals.

    KLU has no diagonal element for such a node, so it refuses an .ic or .nodeset on it."""
    *path, local = node.lower().split(".")
    model = ""
    for instance in path:
        model = next((child for name, _, child in circuits.get(model, ([], []))[1] if name == instance), None)
        if model is None:
            return False
    ports, elements = circuits.get(model, ([], []))
    if local in ports:
        return False
    models = [child for _, nodes, child in elements if local in nodes]
    return bool(models) and all(child in KIT_RESISTORS for child in models)


def held_point(point, text, under, skip=(), free=()):
    """.ic lines holding the nodes below instance under at a shunted operating point, except those
    below the instances free, which find their own state.

    VBIC thermal nodes (t) with self-heating off have no matrix element, and neither do nodes
    between kit resistors alone, so KLU refuses both; device-internal nodes (#) cannot be named."""
    circuits = subcircuits(text)
    skipped = {name.lower() for name in skip}
    return "\n".join(f".ic v({node})={value:.6g}" for node, value in sorted(point.items())
                     if node.startswith(f"{under}.") and "#" not in node and not node.endswith(".t")
                     and node not in skipped and not node.startswith(tuple(f"{name}." for name in free))
                     and not resistor_only(circuits, node))


def check_unshunted(folder, name):
    """Fail unless run name set no shunt: none in its deck or in the .spiceinit beside it, the only
    places ngspice takes options from here. Returns a line for the bench's log."""
    sources = [pathlib.Path(folder) / f"{name}.sp", pathlib.Path(folder) / ".spiceinit"]
    for source in sources:
        if not source.exists():
            raise SimulationError(f"{name}: {source} is missing, so its options are unknown")
        found = re.search(r"^.*\b[gr]shunt\b.*$", source.read_text(), re.I | re.M)
        if found:
            raise SimulationError(f"{name}: {source.name} sets a shunt ({found.group(0).strip()})")
    return f"{name}: no gshunt or rshunt in {' or '.join(source.name for source in sources)}"


def bench_arguments():
    """Options shared by the command benches; under sign-off none is given."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--behavioural", default="", help="design runs only: blocks to run as models")
    parser.add_argument("--folder", help="run folder outside sign-off (default build/bench/CORNER)")
    parser.add_argument("--vtile", type=float, help="design runs only: tile supply (V), default the corner's")
    return parser


def bench_context(args):
    if os.environ.get("SIGNOFF_HEADER") and (args.behavioural or args.vtile is not None):
        raise SystemExit("--behavioural and --vtile are for design runs only, never under sign-off")
    return Context(args.corner, folder=args.folder, vtile=args.vtile,
                   behavioural=[name for name in args.behavioural.split(",") if name])


def run_bench(name, main):
    """Run a bench's main; a failed simulation or measurement exits non-zero, as sign-off requires.
    The CPU time is printed either way, so a failed run still shows its cost."""
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print_cpu()
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    print_cpu()


def print_cpu():
    import resource
    used = sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    print(f"# cpu {used / 60:.1f} min", flush=True)
