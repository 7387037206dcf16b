#!/usr/bin/env python3
"""Run one block's design deck at one corner, outside sign-off."""
import argparse
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
STDCELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi"

PROCESS_SUFFIX = {"tt": "tt", "ss": "ss", "ff": "ff"}
PASSIVE_SUFFIX = {None: "typ", "wcs": "wcs", "bcs": "bcs"}


# crossings that design decks run besides the specification's corners
DESIGN_CORNERS = {
    "ss_cold": ("ss_hot", {"temp": -40}),
    "ff_hot": ("ff_cold", {"temp": 125, "params": {"vlogic": 1.26, "vtile": 0.9}}),
    "ss_bcs": ("ss_hot", {"res": "bcs", "cap": "bcs", "hbt": "bcs"}),
    "ff_wcs": ("ff_cold", {"res": "wcs", "cap": "wcs", "hbt": "wcs"}),
}

# The line's range at every crossing of rail and temperature for each process, whose passives stay
# those of its sign-off corner (typical for tt, wcs for ss, bcs for ff). Two of the twelve are the
# sign-off corners ss_hot and ff_cold themselves and keep their names.
RAILS = {"low": (1.71, 1.14), "high": (1.89, 1.26)}
TEMPERATURES = {"cold": -40, "hot": 125}
PROCESS_BASES = {"tt": "tt", "ss": "ss_hot", "ff": "ff_cold"}
SIGNOFF_CROSSINGS = {("ss_hot", 125, 1.71): "ss_hot", ("ff_cold", -40, 1.89): "ff_cold"}


def range_crossings():
    """Names of the twelve crossings in order, and the design corners among them."""
    names, added = [], {}
    for process, base in PROCESS_BASES.items():
        for heat, temp in TEMPERATURES.items():
            for rail, (vdd, vlogic) in RAILS.items():
                name = SIGNOFF_CROSSINGS.get((base, temp, vdd), f"{process}_{heat}_{rail}")
                if name not in SIGNOFF_CROSSINGS.values():
                    added[name] = (base, {"temp": temp, "vdd": vdd, "params": {"vlogic": vlogic, "vtile": 1.2}})
                names.append(name)
    return names, added


RANGE_CORNERS, _RANGE_ADDED = range_crossings()
DESIGN_CORNERS.update(_RANGE_ADDED)


def corners():
    with open(ROOT / "signoff/clockgen.limits.toml", "rb") as handle:
        return {c["name"]: c for c in tomllib.load(handle)["corner"]}


def design_corners():
    table = corners()
    for name, (base, changes) in DESIGN_CORNERS.items():
        table[name] = dict(table[base], name=name, **changes)
    return table


def corner_header(corner, vtile=None, mismatch=False):
    """Model sections, temperature and supplies of a corner. With mismatch the kit's mismatch
    sections replace the plain ones, because ngspice stops on npn13G2 when the plain library
    defines it again after the mismatch one."""
    process = PROCESS_SUFFIX[corner["process"]]
    params = dict(corner.get("params", {}))
    if vtile is not None:
        params["vtile"] = vtile
    suffix = "_mismatch" if mismatch else ""
    lines = [
        f"* corner {corner['name']}{' with mismatch' if mismatch else ''}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}{suffix}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}{suffix}",
        f".lib {MODELS}/cornerRES.lib res_{PASSIVE_SUFFIX[corner.get('res')]}{suffix}",
        f".lib {MODELS}/cornerCAP.lib cap_{PASSIVE_SUFFIX[corner.get('cap')]}{suffix}",
        f".lib {MODELS}/cornerHBT.lib hbt_{PASSIVE_SUFFIX[corner.get('hbt')]}{suffix}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def case_lines(deck, assignments, seed=None):
    """case.spice for a deck: a .param for each NAME=VALUE and for the first mismatch seed.

    Every name must have a default on one of the deck's own .param lines, and the deck must
    include case.spice after them, so that a misspelt case stops here instead of running the
    default. The seed has no default, so a mismatch deck run without one stops in ngspice."""
    lines = ["* case"]
    if (assignments or seed is not None) and not re.search(r"^\.include\s+case\.spice\s*$", deck, re.M | re.I):
        raise SystemExit("the deck does not include case.spice, so it takes no case or seed")
    declared = {name.lower() for line in re.findall(r"^\.param\s+(.*)$", deck, re.M | re.I)
                for name in re.findall(r"(\w+)\s*=", line)}
    for assignment in assignments:
        name, equals, value = assignment.partition("=")
        if not equals or not re.fullmatch(r"\w+", name) or not value.strip():
            raise SystemExit(f"--case {assignment}: expected NAME=VALUE")
        if name.lower() not in declared:
            raise SystemExit(f"--case {assignment}: the deck has no .param {name}")
        lines.append(f".param {name}={value}")
    if seed is not None:
        if not re.search(r"^\s*setseed\b", deck, re.M):
            raise SystemExit("--seed: the deck draws no mismatch from a seed")
        lines.append(f".param seed={seed}")
    return "\n".join(lines) + "\n"


def spiceinit():
    lines = ["set num_threads=1", "set ngbehavior=hsa"]
    lines += [f"osdi '{OSDI / name}'" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


def cells_netlist(deck):
    """Includes for the circuits files whose subcircuits the deck reaches, so a block being edited
    stops only the decks that use it."""
    import netlist
    files, subcircuits = {}, {}
    for path in sorted((ROOT / "circuits").glob("*.spice")):
        for name, text in netlist.definitions(path.read_text())[0].items():
            files.setdefault(name, path)
            subcircuits.setdefault(name, text)
    reached = netlist.reached(deck, subcircuits)
    parts = [f".include {STDCELLS}"]
    parts += [f".include {path}" for path in sorted({files[name] for name in reached})]
    return "\n".join(parts) + "\n"


def problem_lines(text):
    """Lines of an ngspice log that report an error, a failed measure or solution, or an aborted run.
    A gmin or source stepping attempt that failed is only a warning when a later method found the
    operating point."""
    return [line.strip() for line in text.splitlines()
            if re.search(r"\berror\b|\bfailed\b|timestep too small|aborted", line, re.I)
            and not line.lstrip().lower().startswith("warning:")]


def failed(result):
    """A non-zero exit or any problem line."""
    return result.returncode != 0 or bool(problem_lines(result.stdout + result.stderr))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck", help="deck under benches/cells, without .sp")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vtile", type=float)
    parser.add_argument("--case", action="extend", nargs="+", default=[], metavar="NAME=VALUE",
                        help="deck parameters for this run")
    parser.add_argument("--seed", type=int, help="first mismatch seed; loads the corner's mismatch sections")
    parser.add_argument("--folder", help="run folder (default build/cells/DECK/CORNER[/CASE])")
    args = parser.parse_args()

    corner = design_corners()[args.corner]
    deck = (ROOT / "benches/cells" / f"{args.deck}.sp").read_text()
    case = case_lines(deck, args.case, args.seed)
    label = "_".join(args.case + ([f"seed{args.seed}"] if args.seed is not None else []))
    folder = pathlib.Path(args.folder or ROOT / "build/cells" / args.deck / args.corner / (label or "."))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "corner.spice").write_text(corner_header(corner, args.vtile, mismatch=args.seed is not None))
    (folder / "case.spice").write_text(case)
    (folder / "cells.spice").write_text(cells_netlist(deck))
    (folder / "deck.sp").write_text(deck)

    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    print(result.stdout)
    sys.exit(1 if failed(result) else 0)


if __name__ == "__main__":
    main()
