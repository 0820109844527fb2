# ----------------------------------------------------------------------------
# layout.py   grid-and-template layer on laygo2
# ----------------------------------------------------------------------------
"""Placement grids, routing grids, device templates, wires, vias and pins.

Objects live in a laygo2 design in integer nanometres. Device templates are
the project's own generator functions wrapped as laygo2 user-defined
templates. GDS is written through klayout.db by flattening the design.
"""

import numpy as np
import laygo2.object.database as l2db
import laygo2.object.grid as l2grid
import laygo2.object.physical as l2phy
import laygo2.object.template as l2tmpl
import laygo2.util.transform as l2tf

from . import tech

LIBRARY = "tincap"


# ============================================================================
# Boxes
# ============================================================================

class Box:
    """Axis-aligned rectangle in nm, snapped to the manufacturing grid."""

    __slots__ = ("x0", "y0", "x1", "y1")

    def __init__(self, x0, y0, x1, y1):
        self.x0, self.x1 = sorted((tech.snap(x0), tech.snap(x1)))
        self.y0, self.y1 = sorted((tech.snap(y0), tech.snap(y1)))

    @classmethod
    def centred(cls, x, y, width, height):
        return cls(x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def centre(self):
        return ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)

    def xy(self):
        return np.array([[self.x0, self.y0], [self.x1, self.y1]])

    def __repr__(self):
        return f"Box({self.x0}, {self.y0}, {self.x1}, {self.y1})"


def cut_positions(span0, span1, size, space):
    """Centres of the most cuts of one size that fit between two coordinates."""
    length = span1 - span0
    count = int((length - size) // (size + space)) + 1 if length >= size else 0
    if count <= 0:
        return []
    used = count * size + (count - 1) * space
    first = span0 + (length - used) / 2 + size / 2
    return [tech.snap(first + k * (size + space)) for k in range(count)]


# ============================================================================
# Device templates
# ============================================================================

class Shapes:
    """What a device generator returns: shapes, pins and a bounding box."""

    def __init__(self):
        self.shapes = []
        self.pins = {}

    def add(self, layer, box, net=None):
        self.shapes.append((layer, box, net))
        return box

    def pin(self, name, layer, box):
        self.pins[name] = (layer, box)

    def bbox(self):
        boxes = [box for _, box, _ in self.shapes]
        total = boxes[0]
        for box in boxes[1:]:
            total = total.union(box)
        return total


def _rect(layer, box, net=None):
    return l2phy.Rect(xy=box.xy(), layer=[layer, "drawing"], netname=net)


def device_template(name, generator):
    """Wrap a generator function params -> Shapes as a laygo2 template."""

    def bbox_func(params):
        return generator(params or {}).bbox().xy()

    def pins_func(params):
        drawn = generator(params or {})
        return {pin: l2phy.Pin(xy=box.xy(), layer=[layer, "pin"], netname=pin)
                for pin, (layer, box) in drawn.pins.items()}

    def generate_func(name=None, shape=None, pitch=np.array([0, 0]),
                      transform="R0", params=None):
        drawn = generator(params or {})
        elements = {f"s{k}": _rect(layer, box, net)
                    for k, (layer, box, net) in enumerate(drawn.shapes)}
        pins = {pin: l2phy.Pin(xy=box.xy(), layer=[layer, "pin"], netname=pin)
                for pin, (layer, box) in drawn.pins.items()}
        return l2phy.VirtualInstance(
            name=name, libname=LIBRARY, cellname=generator.__name__, xy=np.array([0, 0]),
            native_elements=elements, shape=shape, pitch=pitch,
            transform=transform, unit_size=drawn.bbox().xy()[1] - drawn.bbox().xy()[0],
            pins=pins, params=params)

    template = l2tmpl.UserDefinedTemplate(
        name=name, bbox_func=bbox_func, pins_func=pins_func, generate_func=generate_func)
    return template


# ============================================================================
# Grids
# ============================================================================

def placement_grid(name, pitch_x, pitch_y):
    """Uniform placement grid with the given pitches in nm."""
    vgrid = l2grid.OneDimGrid(name=name + "_v", scope=[0, pitch_x], elements=[0])
    hgrid = l2grid.OneDimGrid(name=name + "_h", scope=[0, pitch_y], elements=[0])
    return l2grid.PlacementGrid(name=name, vgrid=vgrid, hgrid=hgrid)


def _via_template(lower, upper):
    """Via template joining two adjacent routing layers at a point."""
    stack = _stack_between(lower, upper)

    def via_shapes(params):
        drawn = Shapes()
        for cut in stack:
            below, above, size, _, enc_below, enc_above = tech.CUTS[cut]
            drawn.add(cut, Box.centred(0, 0, size, size))
            drawn.add(below, Box.centred(0, 0, size + 2 * enc_below, size + 2 * enc_below))
            drawn.add(above, Box.centred(0, 0, size + 2 * enc_above, size + 2 * enc_above))
        return drawn

    via_shapes.__name__ = f"via_{lower}_{upper}"
    return device_template(via_shapes.__name__, via_shapes)


def _stack_between(lower, upper):
    order = tech.METALS
    cuts = []
    for index in range(order.index(lower), order.index(upper)):
        for cut, rule in tech.CUTS.items():
            if rule[0] == order[index] and rule[1] == order[index + 1]:
                cuts.append(cut)
    return cuts


def routing_grid(name, vlayer, hlayer, xs, pitch_x, ys, pitch_y, vwidth, hwidth,
                 vextension=None, hextension=None):
    """Two-layer routing grid: vertical wires on vlayer at offsets xs in each
    pitch_x, horizontal wires on hlayer at offsets ys in each pitch_y.

    Widths and extensions are one value or one per offset. A via joins the two
    layers wherever a route turns or a via is asked for.
    """
    def per_offset(value, count):
        values = list(value) if isinstance(value, (list, tuple)) else [value] * count
        if len(values) != count:
            raise ValueError(f"{name}: {len(values)} values for {count} grid offsets")
        return l2grid.CircularMapping(values)

    vgrid = l2grid.OneDimGrid(name=name + "_v", scope=[0, pitch_x], elements=list(xs))
    hgrid = l2grid.OneDimGrid(name=name + "_h", scope=[0, pitch_y], elements=list(ys))
    order = tech.METALS
    lower, upper = sorted((vlayer, hlayer), key=order.index)
    via = _via_template(lower, upper)
    pad = max(tech.CUTS[cut][2] + 2 * max(tech.CUTS[cut][4], tech.CUTS[cut][5])
              for cut in _stack_between(lower, upper))
    vext = per_offset(pad // 2 if vextension is None else vextension, len(xs))
    hext = per_offset(pad // 2 if hextension is None else hextension, len(ys))
    return l2grid.RoutingGrid(
        name=name, vgrid=vgrid, hgrid=hgrid,
        vwidth=per_offset(vwidth, len(xs)), hwidth=per_offset(hwidth, len(ys)),
        vextension=vext, hextension=hext,
        vlayer=l2grid.CircularMapping([[vlayer, "drawing"]] * len(xs), dtype=object),
        hlayer=l2grid.CircularMapping([[hlayer, "drawing"]] * len(ys), dtype=object),
        pin_vlayer=l2grid.CircularMapping([[vlayer, "pin"]] * len(xs), dtype=object),
        pin_hlayer=l2grid.CircularMapping([[hlayer, "pin"]] * len(ys), dtype=object),
        viamap=l2grid.CircularMappingArray(
            elements=np.array([[via] * len(ys) for _ in xs], dtype=object), dtype=object),
        primary_grid="vertical", vextension0=vext, hextension0=hext)


# ============================================================================
# Cells
# ============================================================================

class Cell:
    """One layout cell held in a laygo2 design."""

    def __init__(self, name):
        self.name = name
        self.design = l2db.Design(name=name, libname=LIBRARY)
        self.labels = []
        self.params = None

    def rect(self, layer, box, net=None):
        self.design.append(_rect(layer, box, net))
        return box

    def place(self, template, grid, mn, transform="R0", params=None, name=None):
        instance = template.generate(name=name, transform=transform, params=params)
        self.design.place(instance, grid, mn)
        return instance

    def route(self, grid, points, via_ends=(False, False)):
        """Wire through grid points; vias where the direction turns and where asked."""
        tags = [via_ends[0]] + [True] * (len(points) - 2) + [via_ends[1]]
        return self.design.route(grid=grid, mn=[np.array(p) for p in points], via_tag=tags)

    def via(self, grid, point):
        return self.design.via(grid=grid, mn=np.array(point))

    def cuts(self, cut, box, enclose=True):
        """Fill a box with cuts; the box is the cut field, pads are drawn around it."""
        below, above, size, space, enc_below, enc_above = tech.CUTS[cut]
        xs = cut_positions(box.x0, box.x1, size, space)
        ys = cut_positions(box.y0, box.y1, size, space)
        if not xs or not ys:
            raise ValueError(f"{self.name}: no {cut} fits in {box}")
        for x in xs:
            for y in ys:
                self.rect(cut, Box.centred(x, y, size, size))
        field = Box(xs[0] - size / 2, ys[0] - size / 2, xs[-1] + size / 2, ys[-1] + size / 2)
        if enclose:
            if below not in ("tap",):
                self.rect(below, field.grow(enc_below))
            self.rect(above, field.grow(enc_above))
        return field

    def cut_at(self, cut, x, y):
        """One cut centred at a point, with its pads on the layers below and above."""
        size = tech.CUTS[cut][2]
        return self.cuts(cut, Box.centred(x, y, size, size))

    def stack(self, lower, upper, box):
        """Cut stack from one routing layer up to another over a box."""
        for cut in _stack_between(lower, upper):
            self.cuts(cut, box)

    def label(self, net, layer, box):
        """Port: pin shape and text label on a routing layer, in this cell."""
        self.design.append(l2phy.Pin(xy=box.xy(), layer=[layer, "pin"], netname=net))
        self.labels.append((net, layer, box))

    # ------------------------------------------------------------------------
    # Flattening
    # ------------------------------------------------------------------------

    def bbox(self):
        """Box around every drawn rectangle."""
        shapes = self.shapes()
        return Box(min(s[2] for s in shapes), min(s[3] for s in shapes),
                   max(s[4] for s in shapes), max(s[5] for s in shapes))

    def shapes(self):
        """Every drawn rectangle as (layer, purpose, x0, y0, x1, y1)."""
        out = []
        for element in self.design.elements.values():
            out.extend(_flatten(element, np.array([0, 0]), "R0"))
        return out

    def write_gds(self, path):
        """Write the flattened cell with its lower-left corner moved to the origin."""
        import klayout.db as kdb

        shapes = [s for s in self.shapes() if s[1] != "pin"]
        dx = -min(s[2] for s in shapes)
        dy = -min(s[3] for s in shapes)
        layout = kdb.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(self.name)
        for layer, _, x0, y0, x1, y1 in shapes:
            index = layout.layer(*tech.LAYERS[layer])
            top.shapes(index).insert(kdb.Box(int(x0 + dx), int(y0 + dy), int(x1 + dx), int(y1 + dy)))
        for index in layout.layer_indexes():
            merged = kdb.Region(top.shapes(index))
            merged.merge()
            top.shapes(index).clear()
            top.shapes(index).insert(merged)
        for net, layer, box in self.labels:
            box = box.moved(dx, dy)
            top.shapes(layout.layer(*tech.PIN[layer])).insert(kdb.Box(box.x0, box.y0, box.x1, box.y1))
            x, y = box.centre
            for layer_datatype in (tech.PIN[layer], tech.LABEL[layer]):
                text = kdb.Text(net, kdb.Trans(int(x), int(y)))
                top.shapes(layout.layer(*layer_datatype)).insert(text)
        layout.write(str(path))
        return layout


def _flatten(element, offset, transform):
    out = []
    if isinstance(element, l2phy.VirtualInstance):
        xy = offset + np.dot(element.xy, l2tf.Mt(transform).T)
        combined = l2tf.combine(element.transform, transform)
        for child in element.native_elements.values():
            out.extend(_flatten(child, xy, combined))
    elif isinstance(element, l2phy.Pin):
        pass
    elif isinstance(element, l2phy.Rect):
        corners = np.sort(element.xy, axis=0) + np.array(
            [[-element.hextension, -element.vextension], [element.hextension, element.vextension]])
        placed = offset + np.dot(corners, l2tf.Mt(transform).T)
        (x0, y0), (x1, y1) = np.sort(placed, axis=0)
        out.append((element.layer[0], element.layer[1], x0, y0, x1, y1))
    return out
