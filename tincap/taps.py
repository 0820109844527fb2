# ----------------------------------------------------------------------------
# taps.py   every tap piece carries a contact
# ----------------------------------------------------------------------------
"""Stands in for Magic's licon.16, which flags every cap_var_lvt gate as a tap.

Tap outside poly is split into its connected pieces; each piece must hold at
least one licon. Gate regions (tap under poly) are devices, not taps.
"""

import sys

import klayout.db as kdb

from . import tech


class CheckError(Exception):
    pass


def _region(layout, cell, name):
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def uncontacted(gds_path):
    """Returns (cell name, tap pieces, pieces without a licon)."""
    layout = kdb.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise CheckError(f"{gds_path}: cannot be read ({str(error).splitlines()[0]})") from None
    top = layout.top_cell()
    if top is None:
        raise CheckError(f"{gds_path}: no top cell")
    taps = _region(layout, top, "tap") - _region(layout, top, "poly")
    taps.merge()
    if taps.is_empty():
        raise CheckError(f"{gds_path}: no tap drawn")
    licon = _region(layout, top, "licon")
    pieces = list(taps.each())
    bare = [p for p in pieces if kdb.Region(p).interacting(licon).is_empty()]
    return top.name, len(pieces), bare


def main(argv=None):
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("taps: no GDS given", file=sys.stderr)
        return 1
    failed = False
    for path in paths:
        try:
            name, count, bare = uncontacted(path)
        except CheckError as error:
            print(f"FAIL taps {error}")
            failed = True
            continue
        if bare:
            where = ", ".join(f"({p.bbox().center().x / 1000:.3f}, {p.bbox().center().y / 1000:.3f})"
                              for p in bare[:3])
            print(f"FAIL taps {name}: {len(bare)} of {count} tap pieces have no licon, at {where}")
            failed = True
        else:
            print(f"pass taps {name}: {count} tap pieces, each contacted")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
