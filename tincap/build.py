# ----------------------------------------------------------------------------
# build.py   every view of every parameter set
# ----------------------------------------------------------------------------
"""python -m tincap.build [--out DIR] params/CELL.yaml ..."""

import argparse
import pathlib
import sys

from . import generators, lef, netlist, params, symbol


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tincap.build")
    parser.add_argument("--out", default="build")
    parser.add_argument("paths", nargs="+")
    args = parser.parse_args(argv)

    # every set is checked before anything is written
    sets = []
    for path in args.paths:
        try:
            sets.append((path, params.load(path)))
        except params.ParamError as error:
            print(error, file=sys.stderr)
            return 1
    names = [p["cell"] for _, p in sets]
    for path, p in sets:
        if pathlib.Path(path).stem != p["cell"]:
            print(f"{path}: cell: '{p['cell']}' differs from the file name", file=sys.stderr)
            return 1
        if names.count(p["cell"]) > 1:
            print(f"{path}: cell: '{p['cell']}' is built twice", file=sys.stderr)
            return 1

    try:
        sets = params.ordered(sets)
    except params.ParamError as error:
        print(error, file=sys.stderr)
        return 1

    out = pathlib.Path(args.out)
    for folder in ("gds", "spice", "lef", "symbols"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    by_cell = {p["cell"]: p for _, p in sets}
    drawn = {}
    for path, p in sets:
        cell = p["cell"]
        layout = generators.draw(p, drawn)
        drawn[cell] = layout
        gds = out / "gds" / f"{cell}.gds"
        layout.write_gds(gds)
        ports = netlist.ports(p)
        text = netlist.subcircuit(p, source=path, subcells=params.grouped(p, by_cell))
        (out / "spice" / f"{cell}.spice").write_text(text)
        lef.write(gds, out / "lef" / f"{cell}.lef", ports)
        (out / "symbols" / f"{cell}.sym").write_text(symbol.text(cell, ports))
        print(f"built {cell}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
