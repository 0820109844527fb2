# ----------------------------------------------------------------------------
# lef.py   LEF abstract from a built GDS
# ----------------------------------------------------------------------------
"""Macro size, pins on their own metal and obstructions over all other metal."""

import klayout.db as kdb

from . import tech

USE = {"VSS": "GROUND", "VDD": "POWER"}


def _rects(region, dbu):
    pieces = region.dup()
    pieces.merge()
    out = []
    for polygon in pieces.decompose_trapezoids_to_region(kdb.Polygon.TD_simple).each():
        box = polygon.bbox()
        out.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return sorted(out)


def abstract(gds_path):
    """Read a GDS; returns (cell name, size, pins {net: [(layer, rect)]}, obstructions)."""
    layout = kdb.Layout()
    layout.read(str(gds_path))
    top = layout.top_cell()
    if top is None:
        raise ValueError(f"{gds_path}: no top cell")
    dbu = layout.dbu
    bbox = top.bbox()
    if bbox.left != 0 or bbox.bottom != 0:
        raise ValueError(f"{gds_path}: cell does not start at the origin")

    pins = {}
    pin_regions = {}
    for metal in tech.METALS:
        label_index = layout.find_layer(*tech.LABEL[metal])
        pin_index = layout.find_layer(*tech.PIN[metal])
        if label_index is None or pin_index is None:
            continue
        pin_shapes = kdb.Region(top.shapes(pin_index))
        for shape in top.shapes(label_index).each():
            if not shape.is_text():
                continue
            point = kdb.Point(shape.text.x, shape.text.y)
            hits = [p for p in pin_shapes.each() if p.inside(point) or p.bbox().contains(point)]
            if not hits:
                raise ValueError(f"{gds_path}: label {shape.text.string} has no {metal} pin shape")
            region = kdb.Region()
            for polygon in hits:
                region.insert(polygon)
            pins.setdefault(shape.text.string, []).extend(
                (metal, rect) for rect in _rects(region, dbu))
            pin_regions.setdefault(metal, kdb.Region()).insert(region)

    obstructions = []
    for metal in tech.METALS:
        index = layout.find_layer(*tech.LAYERS[metal])
        if index is None:
            continue
        drawn = kdb.Region(top.shapes(index))
        drawn -= pin_regions.get(metal, kdb.Region())
        obstructions.extend((metal, rect) for rect in _rects(drawn, dbu))
    size = (bbox.width() * dbu, bbox.height() * dbu)
    return top.name, size, pins, obstructions


def _number(value):
    return f"{value:.3f}"


def write(gds_path, lef_path, port_order):
    name, (width, height), pins, obstructions = abstract(gds_path)
    missing = [port for port in port_order if port not in pins]
    if missing:
        raise ValueError(f"{gds_path}: ports without a labelled pin: {' '.join(missing)}")
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {name} 0 0 ;",
             "  ORIGIN 0 0 ;",
             f"  SIZE {_number(width)} BY {_number(height)} ;"]
    for port in port_order:
        lines += [f"  PIN {port}",
                  "    DIRECTION INOUT ;",
                  f"    USE {USE.get(port, 'SIGNAL')} ;",
                  "    PORT"]
        for layer, (x0, y0, x1, y1) in pins[port]:
            lines.append(f"      LAYER {layer} ;")
            lines.append(f"        RECT {_number(x0)} {_number(y0)} {_number(x1)} {_number(y1)} ;")
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    current = None
    for layer, (x0, y0, x1, y1) in obstructions:
        if layer != current:
            lines.append(f"    LAYER {layer} ;")
            current = layer
        lines.append(f"      RECT {_number(x0)} {_number(y0)} {_number(x1)} {_number(y1)} ;")
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    with open(lef_path, "w") as handle:
        handle.write("\n".join(lines))
