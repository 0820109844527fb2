# ----------------------------------------------------------------------------
# floorplan.py   block assembly from built sub-cells
# ----------------------------------------------------------------------------
"""A block's sub-cells placed in well regions, each under one guard ring,
with every net joined line to line.
"""

from . import devices, tech
from .layout import Box


# ============================================================================
# Well regions
# ============================================================================
# A region is one guard ring around bands of sub-cells drawn for a shared
# ring. The first band sits on the region's outer edge and the others are
# stacked inward on their far edge, each packed left and right of one
# sub-cell centred on x = 0.

ITEM_GAP     = 800
BAND_GAP     = 1000
RING_CLEAR   = 600
SUPPLY_BAR   = 400
TRACK_CLEAR  = 800       # centre to centre of met4 tracks of two nets
MET3_CLEAR   = 300
SCAN_STEP    = 100
VIA_CLEAR    = 600       # between via3 cuts, centre to centre
MET4_SPACE   = 300       # met4.2
STRAP_WIDTH  = 340
JOG_REACH    = 1200
LINE_HALF    = 200


class Mirrored:
    """A sub-cell mirrored about x = 0, with its shapes, labels and outline."""

    def __init__(self, sub):
        self.sub = sub
        self.labels = [(net, layer, _flip(box)) for net, layer, box in sub.labels]

    def bbox(self):
        return _flip(self.sub.bbox())

    def shapes(self):
        return [(layer, purpose, -x1, y0, -x0, y1) for layer, purpose, x0, y0, x1, y1 in self.sub.shapes()]


def _flip(box):
    return Box(-box.x1, box.y0, -box.x0, box.y1)


class Placed:
    """A sub-cell with its offset: shapes, labels and outline in block coordinates."""

    def __init__(self, sub, dx, dy):
        self.sub, self.dx, self.dy = sub, dx, dy
        self.box = sub.bbox().moved(dx, dy)

    def labels(self):
        return [(net, layer, box.moved(self.dx, self.dy)) for net, layer, box in self.sub.labels]

    def shapes(self):
        for layer, purpose, x0, y0, x1, y1 in self.sub.shapes():
            if purpose == "drawing":
                yield layer, Box(x0 + self.dx, y0 + self.dy, x1 + self.dx, y1 + self.dy)


def band_lefts(band, anchor, shift=0):
    """Left edges of a band's sub-cells, packed beside the anchor, which is
    centred on x = shift."""
    boxes = [sub.bbox() for sub in band]
    lefts = [0.0] * len(band)
    lefts[anchor] = shift - boxes[anchor].width / 2
    for index in range(anchor + 1, len(band)):
        lefts[index] = lefts[index - 1] + boxes[index - 1].width + ITEM_GAP
    for index in range(anchor - 1, -1, -1):
        lefts[index] = lefts[index + 1] - ITEM_GAP - boxes[index].width
    return lefts


def band_span(band, anchor):
    """x extent of a band placed by band_lefts with no shift."""
    lefts = band_lefts(band, anchor)
    return lefts[0], lefts[-1] + band[-1].bbox().width


def place_bands(bands, y_start, upward, inner=False):
    """Sub-cells of each band, given as (sub-cells, index of the one centred on
    x = 0) or with a third item that moves that centre, from y_start up or down,
    the others packed beside it. The first band sits on y_start, or with inner
    on its far edge like the others. Returns [Placed] and the outline of all of
    them."""
    placed = []
    y = y_start
    for band_index, (band, anchor, *shift) in enumerate(bands):
        boxes = [sub.bbox() for sub in band]
        height = max(box.height for box in boxes)
        lefts = band_lefts(band, anchor, *shift)
        outer = band_index == 0 and not inner
        for sub, box, left in zip(band, boxes, lefts):
            if upward:
                dy = y - box.y0 if outer else y + height - box.y1
            else:
                dy = y - box.y1 if outer else y - height - box.y0
            placed.append(Placed(sub, left - box.x0, dy))
        y += (height + BAND_GAP) if upward else -(height + BAND_GAP)
    outline = placed[0].box
    for item in placed[1:]:
        outline = outline.union(item.box)
    return placed, outline


def ring_outline(outline, ring, tap_pitch):
    """Outer box of the ring that region_ring draws around an outline."""
    box, _, _ = devices.ring_geometry(outline.grow(RING_CLEAR), tech.um(ring["width"]), tech.um(tap_pitch))
    return box


def region_above(cell, bands, floor, ring, tap_pitch, supply, inner=False):
    """A region of BANDS stacked downward (place_bands), placed so that its
    ring's lower edge lies on FLOOR, with its ring; returns ([Placed], ring
    box)."""
    _, trial = place_bands(bands, 0, upward=False, inner=inner)
    low = ring_outline(trial, ring, tap_pitch).y0
    placed, outline = place_bands(bands, floor - low, upward=False, inner=inner)
    return placed, region_ring(cell, placed, outline, ring, tap_pitch, supply)


def region_ring(cell, placed, outline, ring, tap_pitch, supply):
    """One guard ring around a region, its nwell for an ntap ring, and a met1 bar
    from every sub-cell's supply frame to the frame or ring beyond it."""
    ring_box = devices.add_guard_ring(cell, outline, RING_CLEAR, ring, tap_pitch)
    width = tech.um(ring["width"])
    if ring["type"] == "ntap":
        cell.rect("nwell", ring_box.grow(max(tech.NWELL_NTAP_ENC, (tech.WIDTH["nwell"] - width) / 2)))
    frames = [item.box for item in placed
              if any(net == supply and layer == "met1" for net, layer, _ in item.sub.labels)]
    # bars run toward the ring side that the region faces away from the other region
    downward = ring["type"] == "ptap"
    for frame in frames:
        x = (frame.x0 + frame.x1) / 2
        if downward:
            below = [f.y1 for f in frames if f is not frame and f.x0 + 500 < x < f.x1 - 500 and f.y1 <= frame.y0]
            end = max(below) if below else ring_box.y0 + width / 2
            cell.rect("met1", Box(x - SUPPLY_BAR / 2, end - 200, x + SUPPLY_BAR / 2, frame.y0 + 200))
        else:
            above = [f.y0 for f in frames if f is not frame and f.x0 + 500 < x < f.x1 - 500 and f.y0 >= frame.y1]
            end = min(above) if above else ring_box.y1 - width / 2
            cell.rect("met1", Box(x - SUPPLY_BAR / 2, frame.y1 - 200, x + SUPPLY_BAR / 2, end + 200))
    return ring_box


# ============================================================================
# Nets between sub-cells
# ============================================================================
# Every labelled met3 line of a net is joined to the nearest one already
# joined: the two lines are carried on in met3 to one height where a met4
# strap crosses between them, at the height that adds the least met3 and
# meets no other net's met3 or met4.

def join(cell, placed, skip=()):
    """Joins the labelled met3 lines of every net; returns {net: [line boxes]}."""
    lines = {}
    for item in placed:
        for net, layer, box in item.labels():
            if layer == "met3" and net not in skip:
                lines.setdefault(net, []).append(box)
    obstacles = []
    for item in placed:
        own = [(net, box) for net, layer, box in item.labels() if layer == "met3"]
        for layer, box in item.shapes():
            if layer != "met3":
                continue
            nets = {net for net, line in own if _touch(line, box)}
            obstacles.append((nets.pop() if len(nets) == 1 else None, box))
    tracks = []
    for net in sorted(lines, key=lambda n: (-len(lines[n]), n)):
        pieces = list(lines[net])
        joined = [pieces.pop(0)]
        while pieces:
            pair = min(((a, b) for a in joined for b in pieces), key=lambda ab: _distance(*ab))
            a, b = pair
            joined += _connect(cell, net, a, b, obstacles, tracks)
            pieces.remove(b)
    _close_slots(cell, lines, obstacles)
    return lines


def _close_slots(cell, lines, obstacles):
    """Fills the slot between two met3 pieces of one net that lie side by side
    closer than the met3 spacing, which the joins can leave where a carried
    line passes the line of another array."""
    for net in lines:
        boxes = list(lines[net]) + [box for other, box in obstacles if other == net]
        for a in boxes:
            for b in boxes:
                gap = b.x0 - a.x1
                low, high = max(a.y0, b.y0), min(a.y1, b.y1)
                if 0 < gap < MET3_CLEAR and high > low:
                    cell.rect("met3", Box(a.x1, low, b.x0, high))


def _touch(a, b):
    return not (a.x1 < b.x0 or b.x1 < a.x0 or a.y1 < b.y0 or b.y1 < a.y0)


def _distance(a, b):
    gap_y = max(0, max(a.y0, b.y0) - min(a.y1, b.y1))
    return gap_y + abs(a.centre[0] - b.centre[0])


def _extension(line, y):
    """met3 that carries a line on to a via at height y, or None."""
    if line.y0 + 250 <= y <= line.y1 - 250:
        return None
    if y > line.y1 - 250:
        return Box(line.x0, line.y1 - 100, line.x1, y + 250)
    return Box(line.x0, y - 250, line.x1, line.y0 + 100)


def _connect(cell, net, a, b, obstacles, tracks):
    """met3 on from lines a and b to one height and a met4 strap between them;
    returns the two lines as carried on."""
    xa, xb = a.centre[0], b.centre[0]
    x0, x1 = sorted((xa, xb))
    reach = [(line.x0 - MET3_CLEAR, line.x1 + MET3_CLEAR) for line in (a, b)]
    if 1 < abs(xa - xb) < JOG_REACH:
        reach = [(min(a.x0, b.x0) - MET3_CLEAR, max(a.x1, b.x1) + MET3_CLEAR)]
    near = [box for other, box in obstacles if other != net
            and any(not (box.x1 < left or box.x0 > right) for left, right in reach)]
    reach_x = STRAP_WIDTH + MET4_SPACE
    crossing = [(ty, tx0, tx1) for ty, tx0, tx1, _ in tracks if not (x1 + reach_x < tx0 or x0 - reach_x > tx1)]
    vias = [(vx, vy) for ty, tx0, tx1, _ in tracks for vx, vy in ((tx0, ty), (tx1, ty))
            if any(abs(vx - x) < VIA_CLEAR for x in (xa, xb))]
    # lines closer than a via pitch are joined by a met3 jog
    jog = 1 < abs(xa - xb) < JOG_REACH
    low = tech.snap(min(a.y0, b.y0) - 20000)
    high = tech.snap(max(a.y1, b.y1) + 20000)
    best = None
    for y in range(low, high + 1, SCAN_STEP):
        extensions = [_extension(line, y) for line in (a, b)]
        if jog:
            extensions.append(Box(x0 - LINE_HALF, y - 250, x1 + LINE_HALF, y + 250))
        cost = sum(e.height for e in extensions if e is not None)
        if best is not None and cost >= best[0]:
            continue
        if any(e is not None and _touch(e.grow(MET3_CLEAR), box) for e in extensions for box in near):
            continue
        if abs(xa - xb) > 1 and not jog and (any(abs(y - ty) < TRACK_CLEAR for ty, _, _ in crossing)
                                 or any(abs(y - vy) < VIA_CLEAR for _, vy in vias)):
            continue
        best = (cost, y, extensions)
    if best is None:
        raise ValueError(f"no route for {net} between {a} and {b}")
    _, y, extensions = best
    carried = []
    for line, extension in zip((a, b), extensions):
        if extension is not None:
            line = line.union(extension)
        carried.append(line)
    # Lines this close are joined by one block over both of them, so that no slot
    # or step under the met3 rules is left between them; it reaches past the
    # shorter line's end to cover its via pads.
    if jog:
        first, second = sorted(carried, key=lambda line: line.x0)
        tops = sorted((first.y1, second.y1))
        bottoms = sorted((first.y0, second.y0))
        high = min(tops[1], tops[0] + MET3_CLEAR)
        low = max(bottoms[0], bottoms[1] - MET3_CLEAR)
        extensions[2] = Box(first.x0, low, second.x1, high)
    for extension in extensions:
        if extension is not None:
            cell.rect("met3", extension)
            obstacles.append((net, extension))
    if abs(xa - xb) > 1 and not jog:
        cell.rect("met4", Box(x0 - STRAP_WIDTH / 2, y - STRAP_WIDTH / 2, x1 + STRAP_WIDTH / 2, y + STRAP_WIDTH / 2))
        tracks.append((y, x0, x1, net))
        for x in (xa, xb):
            cell.cut_at("via3", x, y)
    return carried
