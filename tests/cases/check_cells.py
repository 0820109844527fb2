# ----------------------------------------------------------------------------
# check_cells.py   small MiM, transistor and unit-grid cells for check tests
# ----------------------------------------------------------------------------
import klayout.db as kdb

from tincap import checks, tech

VIA3 = tech.CUTS["via3"][2]
LICON = tech.CUTS["licon"][2]
MCON = tech.CUTS["mcon"][2]


class Sketch:
    """One flat cell drawn box by box; layers can be remapped to fake a bad layer map."""

    def __init__(self, layers=None, name="tincap_case"):
        self.layers = dict(tech.LAYERS, **(layers or {}))
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*self.layers[layer])
        self.top.shapes(index).insert(kdb.Box(x0, y0, x1, y1))

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def label(self, metal, text, x, y):
        index = self.layout.layer(*tech.LABEL[metal])
        self.top.shapes(index).insert(kdb.Text(text, x, y))

    def write(self, path):
        self.layout.write(str(path))
        return path


# ============================================================================
# MiM units
# ============================================================================

def mim_unit(sketch, x, y, width, length, bottom, top="TOP", plate=True):
    """capm of width x length at (x, y) on its own met3 plate, via3 and met4 to the top."""
    enclosure = tech.CAPM_M3_ENC
    sketch.box("capm", x, y, x + width, y + length)
    if plate:
        sketch.box("met3", x - enclosure, y - enclosure, x + width + enclosure, y + length + enclosure)
    centre_x, centre_y = x + width // 2, y + length // 2
    sketch.square("via3", centre_x, centre_y, VIA3)
    sketch.square("met4", centre_x, centre_y, 2 * VIA3)

    # labels
    if bottom is not None and plate:
        sketch.label("met3", bottom, x - enclosure // 2, y - enclosure // 2)
    if top is not None:
        sketch.label("met4", top, centre_x, centre_y)


def mim_row(sketch, sizes, nets, pitch=8000):
    """A row of MiM units, sizes as (width, length) in nm, one net each."""
    for index, ((width, length), net) in enumerate(zip(sizes, nets)):
        mim_unit(sketch, index * pitch, 0, width, length, net)


# ============================================================================
# Guard ring
# ============================================================================

RING_WIDTH = 410
RING_PITCH = 500
RING_STEPS = 16
RING_SIDE = RING_STEPS * RING_PITCH + RING_WIDTH


def ring_contacts(side=RING_SIDE, width=RING_WIDTH, pitch=RING_PITCH):
    """Licon centres every pitch along the ring's centre line, corners included."""
    low, span = width // 2, side - width
    points = []
    for step in range(4 * span // pitch):
        along = step * pitch
        if along < span:
            points.append((low + along, low))
        elif along < 2 * span:
            points.append((low + span, low + along - span))
        elif along < 3 * span:
            points.append((low + 3 * span - along, low + span))
        else:
            points.append((low, low + 4 * span - along))
    return points


def guard_ring(sketch, contacts, implant="psdm", net="VSS", gap=None, side=RING_SIDE, width=RING_WIDTH):
    """Square tap ring with li1 over it; gap=(x0, x1) breaks the bottom side."""
    bottom = [(0, side)] if gap is None else [(0, gap[0]), (gap[1], side)]
    for layer in ("tap", "li1"):
        for x0, x1 in bottom:
            sketch.box(layer, x0, 0, x1, width)
        sketch.box(layer, 0, side - width, side, side)
        sketch.box(layer, 0, 0, width, side)
        sketch.box(layer, side - width, 0, side, side)
    enclosure = tech.IMPLANT_TAP_ENC
    sketch.box(implant, -enclosure, -enclosure, side + enclosure, side + enclosure)
    for x, y in contacts:
        if gap is None or not gap[0] <= x <= gap[1] or y > width:
            sketch.square("licon", x, y, LICON)

    # supply tap at the first contact
    x, y = contacts[0]
    sketch.square("mcon", x, y, MCON)
    sketch.square("met1", x, y, 2 * MCON)
    if net is not None:
        sketch.label("met1", net, x, y)


def ringed_mim(path, contacts=None, unit_at=(1500, 1500), **ring):
    """One 5 um MiM unit at unit_at with the standard ring around the origin."""
    sketch = Sketch()
    mim_unit(sketch, unit_at[0], unit_at[1], 5000, 5000, "BOTA")
    guard_ring(sketch, ring_contacts() if contacts is None else contacts, **ring)
    return sketch.write(path)


# ============================================================================
# Synthetic unit grids
# ============================================================================

def grid(rows, pitch=10000, size=5000, column_shift=None, row_shift=None):
    """Units for a pattern (first row on top, D a dummy), columns and rows movable in nm."""
    column_shift = column_shift or {}
    row_shift = row_shift or {}
    found = []
    for row, text in enumerate(rows):
        for column, letter in enumerate(text):
            if letter == ".":
                continue
            x = column * pitch + column_shift.get(column, 0)
            y = -row * pitch + row_shift.get(row, 0)
            net, other = ("VSS", "VSS") if letter == "D" else (letter, "TOP")
            found.append(checks.Unit(net, other, (x, y, x + size, y + size), size * size, 4 * size))
    return found


# ============================================================================
# Transistor units
# ============================================================================
# Poly runs vertically across the diffusion, source on the left, drain on the
# right and the gate head below, as in the mos_unit template.

MOS_W = 1000
MOS_L = 500
MOS_END = 500            # diffusion edge to the gate, room for one licon
MOS_PAD = 330            # licon with li1 and poly enclosure
MOS_HEAD_GAP = 200       # diffusion edge to the gate head
MOS_PITCH = 3000


def mos_pads(x, y, width, length):
    """Centres of the source, drain and gate-head contacts."""
    return {"s": (x + MOS_END // 2, y + width // 2),
            "d": (x + MOS_END + length + MOS_END // 2, y + width // 2),
            "g": (x + MOS_END + length // 2, y - MOS_HEAD_GAP - MOS_PAD // 2)}


def mos_unit(sketch, x, y, width, length, gate, drain, source,
             contacts="gds", straps=(), implant="nsdm"):
    """One transistor at (x, y); a None net has no label, a terminal left out of contacts no licon."""
    total = 2 * MOS_END + length
    sketch.box("diff", x, y, x + total, y + width)
    enclosure = tech.IMPLANT_TAP_ENC
    sketch.box(implant, x - enclosure, y - enclosure, x + total + enclosure, y + width + enclosure)
    if implant == "psdm":
        well = tech.NWELL_NTAP_ENC
        sketch.box("nwell", x - well, y - well, x + total + well, y + width + well)

    # gate and head
    pads = mos_pads(x, y, width, length)
    head_x, head_y = pads["g"]
    sketch.box("poly", x + MOS_END, head_y, x + MOS_END + length, y + width + tech.POLY_ENDCAP)
    sketch.square("poly", head_x, head_y, MOS_PAD)

    # contacts and labels
    nets = {"g": gate, "d": drain, "s": source}
    for terminal, (px, py) in pads.items():
        if terminal not in contacts:
            continue
        sketch.square("licon", px, py, LICON)
        sketch.square("li1", px, py, MOS_PAD)
        if nets[terminal] is not None:
            sketch.label("li1", nets[terminal], px, py)

    # li1 straps, across then up
    for first, second in straps:
        (x0, y0), (x1, y1) = sorted((pads[first], pads[second]), key=lambda point: point[1])
        half = tech.WIDTH["li1"] // 2
        sketch.box("li1", min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
        sketch.box("li1", x1 - half, y0 - half, x1 + half, y1 + half)


def mos_row(sketch, terminals, sizes=None, pitch=MOS_PITCH, **unit):
    """Transistors in a row, terminals as (gate, drain, source), sizes as (width, length) in nm."""
    sizes = sizes or [(MOS_W, MOS_L)] * len(terminals)
    for index, ((gate, drain, source), (width, length)) in enumerate(zip(terminals, sizes)):
        mos_unit(sketch, index * pitch, 0, width, length, gate, drain, source, **unit)


# ============================================================================
# Transistor strips
# ============================================================================
# Fingers on one diffusion, each pair of neighbours sharing the contact
# column between them, as in the row form.

MOS_COLUMN = 500         # contact column between two fingers, licon centred


def mos_strip(sketch, x, y, gates, columns, width=MOS_W, length=MOS_L, implant="nsdm"):
    """Fingers with gate nets gates and column nets columns (one more), left to right."""
    assert len(columns) == len(gates) + 1
    pitch = MOS_COLUMN + length
    total = len(gates) * pitch + MOS_COLUMN
    sketch.box("diff", x, y, x + total, y + width)
    enclosure = tech.IMPLANT_TAP_ENC
    sketch.box(implant, x - enclosure, y - enclosure, x + total + enclosure, y + width + enclosure)
    if implant == "psdm":
        well = tech.NWELL_NTAP_ENC
        sketch.box("nwell", x - well, y - well, x + total + well, y + width + well)
    for index, net in enumerate(columns):
        cx, cy = x + index * pitch + MOS_COLUMN // 2, y + width // 2
        sketch.square("licon", cx, cy, LICON)
        sketch.square("li1", cx, cy, MOS_PAD)
        if net is not None:
            sketch.label("li1", net, cx, cy)
    for index, net in enumerate(gates):
        left = x + MOS_COLUMN + index * pitch
        head_x, head_y = left + length // 2, y - MOS_HEAD_GAP - MOS_PAD // 2
        sketch.box("poly", left, head_y, left + length, y + width + tech.POLY_ENDCAP)
        sketch.square("poly", head_x, head_y, MOS_PAD)
        sketch.square("licon", head_x, head_y, LICON)
        sketch.square("li1", head_x, head_y, MOS_PAD)
        if net is not None:
            sketch.label("li1", net, head_x, head_y)
