#!/usr/bin/env python3
"""Run one block's design deck at one corner, outside sign-off."""
import argparse
import os
import pathlib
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


def corners():
    with open(ROOT / "signoff/clockgen.limits.toml", "rb") as handle:
        return {c["name"]: c for c in tomllib.load(handle)["corner"]}


def corner_header(corner, vtile=None):
    process = PROCESS_SUFFIX[corner["process"]]
    params = dict(corner.get("params", {}))
    if vtile is not None:
        params["vtile"] = vtile
    lines = [
        f"* corner {corner['name']}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{PASSIVE_SUFFIX[corner.get('res')]}",
        f".lib {MODELS}/cornerCAP.lib cap_{PASSIVE_SUFFIX[corner.get('cap')]}",
        f".lib {MODELS}/cornerHBT.lib hbt_{PASSIVE_SUFFIX[corner.get('hbt')]}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in params.items()]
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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck", help="deck under benches/cells, without .sp")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vtile", type=float)
    parser.add_argument("--folder", help="run folder (default build/cells/DECK/CORNER)")
    args = parser.parse_args()

    corner = corners()[args.corner]
    folder = pathlib.Path(args.folder or ROOT / "build/cells" / args.deck / args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "corner.spice").write_text(corner_header(corner, args.vtile))
    deck = (ROOT / "benches/cells" / f"{args.deck}.sp").read_text()
    (folder / "cells.spice").write_text(cells_netlist(deck))
    (folder / "deck.sp").write_text(deck)

    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    print(result.stdout)
    failed = result.returncode != 0 or "failed" in result.stdout.lower() or "error" in result.stderr.lower()
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
