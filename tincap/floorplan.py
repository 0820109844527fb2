# ----------------------------------------------------------------------------
# floorplan.py   block assembly from built sub-cells
# ----------------------------------------------------------------------------
"""A block's sub-cells placed as a column with a side stack to its left, and
every labelled net joined on a vertical met3 spine between the two.

Each labelled piece of a sub-cell reaches its spine on a met4 strap. Straps
that share a span keep STRAP_CLEAR apart, so a net never touches another.
"""

from . import tech
from .layout import Box, Cell

SPINE_WIDTH = 400
SPINE_PITCH = 1800
STRAP_WIDTH = 400
STRAP_CLEAR = 800        # centre to centre of straps that share x
BLOCK_GAP   = 2000
BUS_STEP    = 1200       # stagger of capacitor bus ends beside a side cell


# ============================================================================
# Block
# ============================================================================

def assemble(name, column, side, ports, order=()):
    """Cell NAME from COLUMN (stacked bottom up) and SIDE (stacked top down, left
    of the spines). Spines follow ORDER from the column outwards, then the other
    nets by name; the spines of PORTS are labelled."""
    cell = Cell(name)
    boxes = {id(sub): sub.bbox() for sub in column + side}

    # column, centred on x = 0
    width = max(boxes[id(sub)].width for sub in column)
    placed = []
    y = 0
    for sub in column:
        box = boxes[id(sub)]
        placed.append((sub, -box.x0 - box.width / 2, y - box.y0))
        y += box.height + BLOCK_GAP
    column_box = Box(-width / 2, 0, width / 2, y - BLOCK_GAP)

    found = {net for sub in column + side for net, _, _ in sub.labels}
    nets = [net for net in order if net in found] + sorted(found - set(order))
    spine_span = SPINE_PITCH * len(nets) + BLOCK_GAP

    # side stack, centred on the column's height, with room for bus ends
    buses = max([sum(1 for _, layer, _ in sub.labels if layer == "met2") for sub in side] + [0])
    height = sum(boxes[id(sub)].height for sub in side) + BLOCK_GAP * (len(side) - 1)
    x_side = column_box.x0 - spine_span - (BUS_STEP * (buses + 1) if buses else 0)
    y = column_box.y1 / 2 + height / 2
    for sub in side:
        box = boxes[id(sub)]
        placed.append((sub, x_side - box.x1, y - box.y1))
        y -= box.height + BLOCK_GAP

    for sub, dx, dy in placed:
        for layer, purpose, x0, y0, x1, y1 in sub.shapes():
            if purpose == "drawing":
                cell.rect(layer, Box(x0 + dx, y0 + dy, x1 + dx, y1 + dy))

    # spines
    spine_x = {net: column_box.x0 - BLOCK_GAP / 2 - SPINE_PITCH * (index + 0.5)
               for index, net in enumerate(nets)}
    y_low = min(dy + boxes[id(sub)].y0 for sub, dx, dy in placed)
    y_high = max(dy + boxes[id(sub)].y1 for sub, dx, dy in placed)

    # A ring (met1) is strapped only where its net has no other labelled piece.
    straps = []
    for sub, dx, dy in placed:
        bus_order = sorted((k for k, (_, layer, _) in enumerate(sub.labels) if layer == "met2"),
                           key=lambda k: -sub.labels[k][2].y0)
        for k, (net, layer, box) in enumerate(sub.labels):
            if layer == "met1" and any(n == net and l != "met1" for n, l, _ in sub.labels):
                continue
            piece = box.moved(dx, dy)
            if layer == "met2":
                piece = _bus_end(cell, piece, boxes[id(sub)].moved(dx, dy), spine_x[net],
                                 bus_order.index(k))
            _strap(cell, straps, layer, piece, spine_x[net])
    for net, x in spine_x.items():
        spine = Box(x - SPINE_WIDTH / 2, y_low, x + SPINE_WIDTH / 2, y_high)
        cell.rect("met3", spine)
        if net in ports:
            cell.label(net, "met3", spine)
    return cell


def _bus_end(cell, piece, outline, x_spine, index):
    """A met2 bus (a capacitor array's plate bus) carried out past its
    sub-cell's edge on the spine side, so that its vias keep clear of the
    plates; returns the new end as the piece to strap. Lower buses reach
    further, so that each riser passes only the ends of the buses above.
    Room for the ends is left beside the side stack only."""
    reach = BUS_STEP * (index + 1)
    if x_spine > piece.x1:
        end = Box(piece.x1, piece.y0, outline.x1 + reach, piece.y1)
    else:
        end = Box(outline.x0 - reach, piece.y0, piece.x0, piece.y1)
    cell.rect("met2", end)
    x = end.x1 - 300 if x_spine > piece.x1 else end.x0 + 300
    return Box(x - 300, piece.y0, x + 300, piece.y1)


def _strap(cell, straps, layer, piece, x_spine):
    """met4 strap from a labelled piece to its spine, at a height no other strap
    with an overlapping span uses."""
    x_piece = (piece.x0 + piece.x1) / 2
    if layer == "met1":
        x_piece = piece.x0 + 600 if x_spine < piece.x0 else piece.x1 - 600
    x0, x1 = sorted((x_piece, x_spine))
    centre = (piece.y0 + piece.y1) / 2
    if layer in ("met1", "met2"):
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
    if layer in ("met3", "met4") and not piece.y0 + 200 <= y <= piece.y1 - 200:
        cell.rect(layer, Box(piece.x0, min(piece.y0, y - 200), piece.x1, max(piece.y1, y + 200)))
    straps.append((y, x0, x1))
    cell.rect("met4", Box(x0 - STRAP_WIDTH / 2, y - STRAP_WIDTH / 2, x1 + STRAP_WIDTH / 2, y + STRAP_WIDTH / 2))
    cell.cut_at("via3", x_spine, y)
    if layer in ("met1", "met2"):
        # cuts up to met3 on the ring or bus end, a met3 riser up to the strap
        for cut in ("via", "via2") if layer == "met1" else ("via2",):
            cell.cut_at(cut, x_piece, centre)
        cell.rect("met3", Box(x_piece - 200, centre - 200, x_piece + 200, max(y, centre + 400) + 200))
    lower = {"met1": ["via3"], "met2": ["via3"], "met3": ["via3"], "met4": []}[layer]
    for cut in lower:
        cell.cut_at(cut, x_piece, y)
