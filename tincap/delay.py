# ----------------------------------------------------------------------------
# delay.py   DLL delay cell from the project's arrays
# ----------------------------------------------------------------------------
"""tincap_delay_cell: native input pair, lvt tail, lvt diode and cross-coupled
loads, and two varactor banks, each array in its own guard ring.

The arrays are the sub-cells that the parameter set names, built before the
block. They are joined on met4 straps to vertical met3 spines, one per net,
between the two banks (stacked on the left) and the column of transistor
arrays.
"""

from . import tech
from .layout import Box, Cell

SPINE_WIDTH = 400
SPINE_PITCH = 1800
STRAP_WIDTH = 400
STRAP_CLEAR = 800        # centre to centre of straps that share x
BLOCK_GAP = 2000

PORTS = ["INP", "INN", "OUTP", "OUTN", "VCTRL", "VBN", "VDD", "VSS"]

# Spine order, from the column outwards. No two of OUTP, OUTN, INP and INN
# are neighbours: a supply, VBN or VCTRL sits between them, so the outputs
# do not couple to each other or to the inputs along the cell's height.
SPINE_ORDER = ["TAIL", "VCTRL", "OUTP", "VDD", "OUTN", "VSS", "INP", "VBN", "INN"]


# ============================================================================
# Cell
# ============================================================================

def delay_cell(params, subcells):
    """subcells maps each sub-cell key of the parameter set to its built cells."""
    cell = Cell(params["cell"])
    built = [("column", subcells[key][0]) for key in ("tail", "pair", "loads")]
    built += list(zip(("left", "right"), subcells["banks"]))

    # floorplan: column stacked bottom up, banks left and right of it
    column = [c for side, c in built if side == "column"]
    boxes = {id(c): c.bbox() for _, c in built}
    width = max(boxes[id(c)].width for c in column)
    placed = []
    y = 0
    for sub in column:
        box = boxes[id(sub)]
        dx = -box.x0 - box.width / 2
        dy = y - box.y0
        placed.append((sub, dx, dy))
        y += box.height + BLOCK_GAP
    column_box = Box(-width / 2, 0, width / 2, y - BLOCK_GAP)

    found = {net for _, c in built for net, _, _ in c.labels}
    nets = [n for n in SPINE_ORDER if n in found] + sorted(found - set(SPINE_ORDER))
    spine_span = SPINE_PITCH * len(nets) + BLOCK_GAP
    left = [c for side, c in built if side == "left"][0]
    right = [c for side, c in built if side == "right"][0]
    lbox, rbox = boxes[id(left)], boxes[id(right)]
    # both banks left of the spines, one above the other, so that no strap
    # crosses the column
    y_mid = column_box.y1 / 2
    x_banks = column_box.x0 - spine_span
    placed.append((left, x_banks - lbox.x1, y_mid + BLOCK_GAP / 2 - lbox.y0))
    placed.append((right, x_banks - rbox.x1, y_mid - BLOCK_GAP / 2 - rbox.y1))

    for sub, dx, dy in placed:
        for layer, purpose, x0, y0, x1, y1 in sub.shapes():
            if purpose == "drawing":
                cell.rect(layer, Box(x0 + dx, y0 + dy, x1 + dx, y1 + dy))

    # spines between the banks and the column
    spine_x = {net: column_box.x0 - BLOCK_GAP / 2 - SPINE_PITCH * (index + 0.5)
               for index, net in enumerate(nets)}
    y_low = min(dy + boxes[id(sub)].y0 for sub, dx, dy in placed)
    y_high = max(dy + boxes[id(sub)].y1 for sub, dx, dy in placed)

    # straps from every labelled piece of every array to its spine
    straps = []
    for sub, dx, dy in placed:
        for net, layer, box in sub.labels:
            piece = box.moved(dx, dy)
            _strap(cell, straps, layer, piece, spine_x[net])
    for net, x in spine_x.items():
        spine = Box(x - SPINE_WIDTH / 2, y_low, x + SPINE_WIDTH / 2, y_high)
        cell.rect("met3", spine)
        if net in PORTS:
            cell.label(net, "met3", spine)
    return cell


def _strap(cell, straps, layer, piece, x_spine):
    """met4 strap from a labelled piece to its spine, at a height no other strap
    with an overlapping span uses."""
    x_piece = (piece.x0 + piece.x1) / 2
    if layer == "met1":
        x_piece = piece.x0 + 600 if x_spine < piece.x0 else piece.x1 - 600
    x0, x1 = sorted((x_piece, x_spine))
    centre = (piece.y0 + piece.y1) / 2
    if layer == "met1":
        candidates = [tech.snap(centre + k * 100) for k in range(60)]
    else:
        reach = (piece.y1 - piece.y0) / 2 + 2000
        steps = range(int(reach // 100) + 1)
        candidates = [tech.snap(centre + sign * k * 100) for k in steps for sign in (1, -1)]
    for y in candidates:
        clash = any(abs(y - other_y) < STRAP_CLEAR and not (x1 < ox0 - 500 or x0 > ox1 + 500)
                    for other_y, ox0, ox1 in straps)
        if not clash:
            break
    else:
        raise ValueError(f"no room for a strap from {piece} to the spine at {x_spine}")
    if layer == "met3" and not piece.y0 + 200 <= y <= piece.y1 - 200:
        cell.rect("met3", Box(piece.x0, min(piece.y0, y - 200), piece.x1, max(piece.y1, y + 200)))
    straps.append((y, x0, x1))
    cell.rect("met4", Box(x0 - STRAP_WIDTH / 2, y - STRAP_WIDTH / 2, x1 + STRAP_WIDTH / 2, y + STRAP_WIDTH / 2))
    cell.cut_at("via3", x_spine, y)
    if layer == "met1":
        # ring side: via1 and via2 on the ring, a met3 riser up into the ring's clearance
        for cut in ("via", "via2"):
            cell.cut_at(cut, x_piece, centre)
        cell.rect("met3", Box(x_piece - 200, centre - 200, x_piece + 200, max(y, centre + 400) + 200))
    lower = {"met1": ["via3"], "met2": ["via2", "via3"], "met3": ["via3"]}[layer]
    for cut in lower:
        cell.cut_at(cut, x_piece, y)
