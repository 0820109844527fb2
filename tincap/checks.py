# ----------------------------------------------------------------------------
# checks.py   replication, matching and ring checks on built GDS
# ----------------------------------------------------------------------------
"""Invariant checks that read the drawn geometry of a built cell.

Units and nets come from the GDS through klayout.db's LayoutToNetlist. The
parameter set only says which kind of unit a cell holds, the net its dummies
must sit on, the contact pitch its rings must keep and, for a block, the
sub-cells it is made of.
"""

import math
import pathlib
import sys

import klayout.db as kdb

from . import params as paramsets
from . import tech

CENTROID_TOLERANCE_NM = 1.0


class CheckError(Exception):
    """The check could not run; never a pass."""


class Unit:
    """One capacitor or transistor unit: its group net, its terminals and its shape.

    A transistor unit is one gate finger. Its share is the diffusion between
    the centres of the contact columns on either side, and beside gives, per
    side, the gate net of the finger across that column (None where the
    column ends the diffusion)."""

    __slots__ = ("net", "other", "box", "area", "perimeter", "terminals", "kind", "share", "beside")

    def __init__(self, net, other, box, area, perimeter, terminals=None, kind=None, share=None, beside=()):
        self.net, self.other, self.box = net, other, box
        self.area, self.perimeter = area, perimeter
        self.terminals = (net, other) if terminals is None else tuple(terminals)
        self.kind = kind
        self.share = share
        self.beside = tuple(beside)

    @property
    def tied(self):
        """Every terminal on one net: a dummy when that is the dummy net, else a short."""
        return len(set(self.terminals)) == 1

    def dummy(self, dummy_net):
        """Every terminal on the dummy net, or, for a finger on shared diffusion, its gate
        and every column it does not share with an active finger."""
        if self.tied:
            return self.terminals[0] == dummy_net
        if not self.beside or self.terminals[0] != dummy_net:
            return False
        for net, across in zip(self.terminals[1:], self.beside):
            if net != dummy_net and (across is None or across == dummy_net):
                return False
        return True

    @property
    def centre(self):
        return ((self.box[0] + self.box[2]) / 2, (self.box[1] + self.box[3]) / 2)

    @property
    def size(self):
        return (self.box[2] - self.box[0], self.box[3] - self.box[1])

    @property
    def shape(self):
        return (self.area, self.perimeter, self.size, self.share)

    def where(self):
        return f"({self.centre[0] / 1000:.3f}, {self.centre[1] / 1000:.3f})"


# ============================================================================
# Reading the layout
# ============================================================================

CONDUCTORS = ["poly", "tap", "li1", "met1", "met2", "met3", "met4", "capm"]


def read(gds_path):
    """Load a GDS; returns (layout, top cell)."""
    path = pathlib.Path(gds_path)
    if not path.is_file():
        raise CheckError(f"{gds_path}: no such GDS")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{gds_path}: cannot be read ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) > 1:
        raise CheckError(f"{gds_path}: {len(tops)} top cells ({', '.join(c.name for c in tops)})")
    top = tops[0] if tops else None
    if top is None or top.bbox().empty():
        raise CheckError(f"{gds_path}: the GDS holds no drawn cell")
    return layout, top


class Nets:
    """Connectivity of the drawn cell, with nets named by their labels."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
        self.layers = {}
        for name in CONDUCTORS + ["licon", "mcon", "via", "via2", "via3"]:
            index = layout.find_layer(*tech.LAYERS[name])
            if index is None:
                index = layout.layer(*tech.LAYERS[name])
            self.layers[name] = self.l2n.make_layer(index, name)
        diff = layout.find_layer(*tech.LAYERS["diff"])
        if diff is None:
            diff = layout.layer(*tech.LAYERS["diff"])
        l = self.layers
        l["sd"] = self.l2n.make_layer(diff, "diff") - l["poly"]
        self.l2n.register(l["sd"], "sd")
        self.l2n.connect(l["sd"])
        self.l2n.connect(l["licon"], l["sd"])
        via3_cap = l["via3"] & l["capm"]
        via3_met = l["via3"] - l["capm"]
        self.l2n.register(via3_cap, "via3_cap")
        self.l2n.register(via3_met, "via3_met")
        for name in CONDUCTORS:
            self.l2n.connect(l[name])
        for cut, below, above in (("licon", "poly", "li1"), ("mcon", "li1", "met1"),
                                  ("via", "met1", "met2"), ("via2", "met2", "met3")):
            self.l2n.connect(l[cut])
            self.l2n.connect(l[cut], l[below])
            self.l2n.connect(l[cut], l[above])
        self.l2n.connect(l["licon"], l["tap"])
        self.l2n.connect(via3_cap)
        self.l2n.connect(via3_cap, l["capm"])
        self.l2n.connect(via3_cap, l["met4"])
        self.l2n.connect(via3_met)
        self.l2n.connect(via3_met, l["met3"])
        self.l2n.connect(via3_met, l["met4"])
        for metal in ("li1", "met1", "met2", "met3", "met4"):
            index = layout.find_layer(*tech.LABEL[metal])
            if index is None:
                continue
            text = self.l2n.make_text_layer(index, metal + "_label")
            self.l2n.connect(l[metal], text)
        self.l2n.extract_netlist()

    def region(self, name):
        index = self.layout.find_layer(*tech.LAYERS[name])
        if index is None:
            return kdb.Region()
        return kdb.Region(self.top.begin_shapes_rec(index))

    def name_at(self, layer, point):
        net = self.l2n.probe_net(self.layers[layer], kdb.Point(int(point[0]), int(point[1])))
        if net is None:
            return None
        return net.name or f"<unlabelled {net.cluster_id}>"


def units(gds_path, kind):
    """Capacitor units of a built cell: kind is 'mim' or 'varactor'."""
    layout, top = read(gds_path)
    nets = Nets(layout, top)
    if kind == "mim":
        shapes = nets.region("capm")
        plate, other = "met3", "capm"
    elif kind == "varactor":
        shapes = nets.region("poly") & nets.region("tap")
        nsdm = layout.find_layer(*tech.LAYERS["nsdm"])
        nwell = layout.find_layer(*tech.LAYERS["nwell"])
        for index in (nsdm, nwell):
            region = kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index))
            shapes &= region
        plate, other = "poly", "tap"
    elif kind == "mos":
        return _mos_units(gds_path, nets)
    else:
        raise CheckError(f"{gds_path}: unknown unit kind {kind}")
    shapes.merge()
    found = []
    for polygon in shapes.each():
        box = polygon.bbox()
        probe = _inner_point(polygon)
        net, opposite = nets.name_at(plate, probe), nets.name_at(other, probe)
        if net is None or opposite is None:
            missing = plate if net is None else other
            raise CheckError(f"{gds_path}: {kind} unit at ({probe[0] / 1000:.3f}, "
                             f"{probe[1] / 1000:.3f}) has no {missing} under it")
        found.append(Unit(net, opposite,
                          (box.left, box.bottom, box.right, box.top),
                          polygon.area(), polygon.perimeter(), kind=kind))
    if not found:
        raise CheckError(f"{gds_path}: no {kind} units drawn")
    return found


def _mos_units(gds_path, nets):
    """Transistor units: poly over diffusion, one per finger, with gates running across
    the diffusion in y. A unit's group is its gate net with the source/drain nets that
    not every active unit shares; a tied unit has every terminal on one net."""
    gates = nets.region("poly") & nets.region("diff")
    gates.merge()
    if gates.is_empty():
        raise CheckError(f"{gds_path}: no mos units drawn")
    pfets = gates.interacting(nets.region("psdm"))
    diffusion = nets.region("diff")
    diffusion.merge()
    licons = nets.region("licon") & diffusion

    # fingers and contact columns per strip of diffusion
    raw = []
    for strip in diffusion.each():
        inside = kdb.Region(strip)
        fingers = sorted((p.bbox() for p in (gates & inside).each()), key=lambda box: box.left)
        cuts = [p.bbox().center() for p in (licons & inside).each()]
        for box in fingers:
            raw.append((strip, box, _columns(gds_path, box, fingers, cuts)))
    if not raw:
        raise CheckError(f"{gds_path}: no mos units drawn")

    found = []
    by_box = {}
    for strip, box, (left, right) in raw:
        cy = (box.bottom + box.top) // 2
        cx = (box.left + box.right) // 2
        gate = nets.name_at("poly", (cx, cy))
        sides = [nets.name_at("sd", (box.left - 5, cy)), nets.name_at("sd", (box.right + 5, cy))]
        if gate is None or None in sides:
            raise CheckError(f"{gds_path}: transistor at ({cx / 1000:.3f}, {cy / 1000:.3f}) "
                             f"has no {'gate' if gate is None else 'source or drain'} net")
        share = kdb.Region(strip) & kdb.Region(kdb.Box(left, box.bottom - 1, right, box.top + 1))
        share.merge()
        outline = share.bbox()
        kind = "pfet" if pfets.interacting(kdb.Region(box)).count() else "nfet"
        by_box[(box.left, box.bottom)] = gate
        found.append([gate, sides, box, kind, (share.area(), share.perimeter(),
                                              (outline.width(), outline.height())), strip, left, right])
    active = [set(sides) for gate, sides, *_ in found if len({gate, *sides}) > 1]
    common = set.intersection(*active) if active else set()
    units_found = []
    for gate, sides, box, kind, share, strip, left, right in found:
        beside = [_across(raw, strip, box, left, by_box, -1), _across(raw, strip, box, right, by_box, 1)]
        own = "/".join(sorted(set(sides) - common))
        units_found.append(Unit(f"{gate}:{own}", None, (box.left, box.bottom, box.right, box.top),
                                box.area(), 2 * (box.width() + box.height()), terminals=(gate, *sides),
                                kind=kind, share=share, beside=beside))
    return units_found


def _columns(gds_path, box, fingers, cuts):
    """x of the contact columns either side of a finger; a side with no contact before
    the next finger or the diffusion's end cannot be read."""
    inside = [c for c in cuts if box.bottom <= c.y <= box.top]
    bounds = []
    for side in (-1, 1):
        neighbours = [f for f in fingers if (f.left >= box.right if side > 0 else f.right <= box.left)]
        limit = (min(f.left for f in neighbours) if side > 0 else max(f.right for f in neighbours)) \
            if neighbours else None
        xs = [c.x for c in inside if (c.x > box.right if side > 0 else c.x < box.left)
              and (limit is None or (c.x < limit if side > 0 else c.x > limit))]
        if not xs:
            where = f"({box.center().x / 1000:.3f}, {box.center().y / 1000:.3f})"
            raise CheckError(f"{gds_path}: transistor at {where} has no contacted column on its "
                             f"{'right' if side > 0 else 'left'}")
        bounds.append(min(xs) if side > 0 else max(xs))
    return bounds


def _across(raw, strip, box, column, by_box, side):
    """Gate net of the finger on the far side of a column, or None."""
    for other_strip, other, (left, right) in raw:
        if other_strip is strip and other is not box and (left if side > 0 else right) == column:
            return by_box[(other.left, other.bottom)]
    return None


def _inner_point(polygon):
    box = polygon.bbox()
    centre = box.center()
    if polygon.inside(centre):
        return (centre.x, centre.y)
    for edge in polygon.each_edge():
        midpoint = kdb.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
        for dx, dy in ((1, 1), (-1, -1), (1, -1), (-1, 1)):
            candidate = kdb.Point(midpoint.x + dx, midpoint.y + dy)
            if polygon.inside(candidate):
                return (candidate.x, candidate.y)
    return (centre.x, centre.y)


# ============================================================================
# Replication
# ============================================================================

def biased_ratio(numerator, denominator, dx):
    """C2/C1 under an edge bias dx: sum of (L - 2dx)(W - 2dx) over each group.

    CMOS Analog Circuit Design, Lecture 06: Capacitors, sections Process Bias
    on Capacitors and Replication Principle.
    """
    def total(sizes):
        return sum((length - 2 * dx) * (width - 2 * dx) for width, length in sizes)
    bottom = total(denominator)
    if bottom <= 0:
        raise CheckError("biased ratio: the denominator group has no area left")
    return total(numerator) / bottom


def split(found, dummy_net):
    """(active, dummies, shorts): a unit with every terminal on the dummy net is a
    dummy, as is a finger with its gate and every unshared column there; one with
    every terminal on any other net is a short."""
    dummies = [u for u in found if u.dummy(dummy_net)]
    shorts = [u for u in found if u.tied and u.terminals[0] != dummy_net]
    active = [u for u in found if not u.tied and not u.dummy(dummy_net)]
    return active, dummies, shorts


def _shorts(shorts, dummy_net):
    nets = sorted({u.terminals[0] for u in shorts})
    where = ", ".join(f"{u.terminals[0]} at {u.where()}" for u in shorts[:3])
    return (f"short: {len(shorts)} units have every terminal on {'/'.join(nets)}, "
            f"not on the dummy net {dummy_net}; {where}")


def replication(found, dummy_net):
    """Every unit, active or dummy, has the same drawn area, perimeter and outline.
    Returns (ok, message)."""
    active, dummies, shorts = split(found, dummy_net)
    if shorts:
        return False, _shorts(shorts, dummy_net)
    if not active:
        return False, f"no active unit (every unit has its terminals on {dummy_net})"
    groups = sorted({u.net for u in active})
    shapes = {u.shape for u in active}
    if len(shapes) > 1:
        odd = _odd_ones(active)
        return False, f"units differ: {_describe(active)}; odd units {_places(odd)}"
    shape = shapes.pop()
    odd = [u for u in dummies if u.shape != shape]
    if odd:
        return False, (f"dummy units differ from the active units: {_describe(active + odd)}; "
                       f"odd dummies {_places(odd)}")
    text = (f"{len(active)} active units in {len(groups)} groups and {len(dummies)} dummies, "
            f"each {shape[0] / 1e6:.4g} um2 and {shape[1] / 1000:.4g} um")
    if shape[3] is not None:
        width, height = shape[3][2]
        text += f", diffusion share {width / 1000:.4g}x{height / 1000:.4g} um"
    return True, text


def _describe(units):
    areas = sorted({u.area for u in units})
    perimeters = sorted({u.perimeter for u in units})
    sizes = sorted({u.size for u in units})
    text = f"areas {_um2(areas)} um2, perimeters {_um(perimeters)} um"
    if len(sizes) > 1:
        text += ", outlines " + "/".join(f"{w / 1000:.4g}x{h / 1000:.4g}" for w, h in sizes) + " um"
    shares = sorted({u.share for u in units if u.share is not None})
    if len(shares) > 1:
        text += (", diffusion shares " + "/".join(f"{w / 1000:.4g}x{h / 1000:.4g}" for _, _, (w, h) in shares)
                 + " um of " + _um2(sorted({area for area, _, _ in shares})) + " um2")
    return text


def _places(units):
    return ", ".join(f"{u.net} at {u.where()}" for u in units[:3])


def _odd_ones(active):
    counts = {}
    for u in active:
        counts[u.shape] = counts.get(u.shape, 0) + 1
    common = max(counts, key=lambda key: (counts[key], key))
    return [u for u in active if u.shape != common]


def _um2(values):
    return "/".join(f"{v / 1e6:.4g}" for v in values)


def _um(values):
    return "/".join(f"{v / 1000:.4g}" for v in values)


# ============================================================================
# Matching
# ============================================================================

def matching(found, dummy_net):
    """Group centroids agree within 1 nm in x and y; a full ring of dummies surrounds the actives."""
    active, _, shorts = split(found, dummy_net)
    if shorts:
        return False, _shorts(shorts, dummy_net)
    groups = {}
    for u in active:
        groups.setdefault(u.net, []).append(u.centre)
    if not groups:
        return False, "no active unit"
    centroids = {net: (sum(p[0] for p in pts) / len(pts), sum(p[1] for p in pts) / len(pts))
                 for net, pts in groups.items()}
    worst = (0.0, None)
    names = sorted(centroids)
    for first in names:
        for second in names:
            if first >= second:
                continue
            for axis in (0, 1):
                offset = abs(centroids[first][axis] - centroids[second][axis])
                if offset > worst[0]:
                    worst = (offset, f"{first} and {second} in {'xy'[axis]}")
    if worst[0] > CENTROID_TOLERANCE_NM:
        return False, f"centroids of {worst[1]} differ by {worst[0]:.1f} nm"

    xs = sorted({u.centre[0] for u in found})
    ys = sorted({u.centre[1] for u in found})
    at = {u.centre: u for u in found}
    missing = [(x, y) for x in xs for y in ys if (x, y) not in at]
    if missing:
        places = ", ".join(f"({x / 1000:.3f}, {y / 1000:.3f})" for x, y in missing[:3])
        return False, f"units do not fill a rectangular array ({len(missing)} places empty, at {places})"
    outer = [at[(x, y)] for x in xs for y in ys if x in (xs[0], xs[-1]) or y in (ys[0], ys[-1])]
    live = [u for u in outer if not u.dummy(dummy_net)]
    if live or len(xs) < 3 or len(ys) < 3:
        return False, f"the dummy ring is incomplete ({len(live)} active units on the outer ring)"
    return True, (f"{len(groups)} groups, centroids within {worst[0]:.1f} nm, "
                  f"dummy ring of {len(outer)} units complete")


# ============================================================================
# Rings
# ============================================================================

RING_NETS = {"psdm": "VSS", "nsdm": "VDD"}


def ring_holes(gds_path):
    """Hole box of every closed guard ring, for grouping units into arrays."""
    layout, top = read(gds_path)
    nets = Nets(layout, top)
    taps = nets.region("tap")
    taps.merge()
    return [_hole_box(p) for p in taps.not_interacting(nets.region("poly")).each() if p.holes() == 1]


def rings(gds_path, tap_pitch_nm, expected=1):
    """Every guard ring is one closed loop around its units, contacted within tap_pitch,
    on its supply; a cell of one array has one ring, and with expected None (a block)
    every piece of ring tap must be a closed ring."""
    layout, top = read(gds_path)
    nets = Nets(layout, top)
    taps = nets.region("tap")
    taps.merge()
    ring_taps = taps.not_interacting(nets.region("poly"))
    if ring_taps.is_empty():
        return False, "no guard ring tap drawn"
    polygons = list(ring_taps.each())
    closed = [p for p in polygons if p.holes() == 1]
    strips = []
    if expected is None:
        strips = [p for p in polygons if p.holes() == 0
                  and any(p.bbox().inside(_hole_box(ring)) for ring in closed)]
        polygons = [p for p in polygons if p not in strips]
    count = len(polygons) if expected is None else expected
    if len(polygons) != count or len(closed) != count:
        holes = [p.holes() for p in polygons]
        what = "the ring is not one closed loop" if count == 1 else \
            f"not {count} closed rings"
        return False, f"{what} ({len(polygons)} pieces, holes {holes})"

    inside = kdb.Region()
    for ring in closed:
        inside.insert(_hole_box(ring))
    guarded = nets.region("capm") + (nets.region("poly") & (nets.region("tap") + nets.region("diff")))
    if not (guarded - inside).is_empty():
        return False, "devices lie outside the ring's hole"

    widest = 0
    found_nets = []
    for ring in closed:
        hole = _hole_box(ring)
        licon = nets.region("licon") & kdb.Region(ring)
        if licon.is_empty():
            return False, "the ring carries no contacts"
        gap = _largest_gap(ring.bbox(), hole, [p.bbox().center() for p in licon.each()])
        if gap > tap_pitch_nm:
            return False, (f"ring contacts {gap / 1000:.3f} um apart, over tap_pitch "
                           f"{tap_pitch_nm / 1000:.3f} um")
        widest = max(widest, gap)

        implant, net = _tap_supply(layout, top, nets, ring, licon)
        if implant is None:
            return False, "the ring tap has no implant"
        if net != RING_NETS[implant]:
            return False, (f"{'ptap' if implant == 'psdm' else 'ntap'} ring is on net {net}, "
                           f"not {RING_NETS[implant]}")
        found_nets.append(net)
    for strip in strips:
        ok, message = _well_tap(layout, top, nets, strip, tap_pitch_nm)
        if not ok:
            return False, message
    where = found_nets[0] if len(set(found_nets)) == 1 else "/".join(sorted(set(found_nets)))
    closed_text = "closed" if count == 1 else f"{count} rings closed"
    if strips:
        closed_text += f" with {len(strips)} well-tap strips inside"
    return True, f"{closed_text}, contacts within {widest / 1000:.3f} um, on {where}"


def _tap_supply(layout, top, nets, shape, licon):
    """(implant over SHAPE, psdm or nsdm, the later found if both; None if
    neither) and the net of its first contact in LICON."""
    implant = None
    for name in ("psdm", "nsdm"):
        index = layout.find_layer(*tech.LAYERS[name])
        if index is not None and not (kdb.Region(top.begin_shapes_rec(index)) & kdb.Region(shape)).is_empty():
            implant = name
    if implant is None:
        return None, None
    point = next(licon.each()).bbox().center()
    return implant, nets.name_at("tap", (point.x, point.y))


def _well_tap(layout, top, nets, strip, tap_pitch_nm):
    """A strip of tap inside a block's ring: contacted within tap_pitch along its length
    and on the supply of its implant."""
    box = strip.bbox()
    where = f"well-tap strip at ({box.center().x / 1000:.3f}, {box.center().y / 1000:.3f})"
    licon = nets.region("licon") & kdb.Region(strip)
    if licon.is_empty():
        return False, f"{where} carries no contacts"
    along = 1 if box.height() >= box.width() else 0
    centres = sorted((p.bbox().center().y if along else p.bbox().center().x) for p in licon.each())
    ends = (box.bottom, box.top) if along else (box.left, box.right)
    gaps = [b - a for a, b in zip(centres, centres[1:])] + [2 * (centres[0] - ends[0]), 2 * (ends[1] - centres[-1])]
    if max(gaps) > tap_pitch_nm:
        return False, (f"{where}: contacts {max(gaps) / 1000:.3f} um apart, over tap_pitch "
                       f"{tap_pitch_nm / 1000:.3f} um")
    implant, net = _tap_supply(layout, top, nets, strip, licon)
    if implant is None:
        return False, f"{where} has no implant"
    if net != RING_NETS[implant]:
        return False, f"{where} is on net {net}, not {RING_NETS[implant]}"
    return True, ""


def _hole_box(polygon):
    points = list(polygon.each_point_hole(0))
    return kdb.Box(min(p.x for p in points), min(p.y for p in points),
                   max(p.x for p in points), max(p.y for p in points))


def _largest_gap(outer, hole, points):
    """Largest distance between neighbouring contacts along the ring's centre line."""
    x0 = (outer.left + hole.left) / 2
    x1 = (outer.right + hole.right) / 2
    y0 = (outer.bottom + hole.bottom) / 2
    y1 = (outer.top + hole.top) / 2
    width, height = x1 - x0, y1 - y0
    perimeter = 2 * (width + height)

    def position(point):
        x = min(max(point.x, x0), x1)
        y = min(max(point.y, y0), y1)
        distances = [(abs(y - y0), x - x0), (abs(x - x1), width + y - y0),
                     (abs(y - y1), width + height + x1 - x), (abs(x - x0), 2 * width + height + y1 - y)]
        return min(distances)[1]

    positions = sorted(position(p) for p in points)
    gaps = [b - a for a, b in zip(positions, positions[1:])]
    gaps.append(perimeter - positions[-1] + positions[0])
    return max(gaps)


# ============================================================================
# Command line
# ============================================================================

CHECKS = ("replication", "matching", "rings")

KINDS = {"varactor_bank": "varactor", "mim_array": "mim", "mirror": "mos",
         "mos_pair": "mos", "cross_pair": "mos", "mos_array": "mos"}


def unit_kind(cell_params):
    """Kind of unit a primitive draws, as units() reports it per unit."""
    kind = KINDS[cell_params["generator"]]
    if kind == "mos":
        return "pfet" if cell_params["device"].startswith("pfet") else "nfet"
    return kind


def dummy_net(cell_params):
    return cell_params["nets"]["D"]


def primitives(cell_params, table):
    """Parameter sets of every array a cell is made of, through nested blocks."""
    if cell_params["generator"] not in paramsets.BLOCKS:
        return [cell_params]
    found = []
    for key, name in paramsets.subcells(cell_params):
        if name not in table:
            raise CheckError(f"{cell_params['cell']}: {key}: no parameter set of sub-cell {name}")
        found += primitives(table[name], table)
    return found


def _block(gds, parts):
    """Units of a block as arrays, each with the dummy net of the sub-cell it is
    drawn from. The units inside each guard ring are told apart by the active
    units that the sub-cells' parameter sets name (kind, size and nets); each
    array then takes the units on its rows and columns out to its dummy ring."""
    found = []
    for kind in sorted({KINDS[p["generator"]] for p in parts}):
        found += units(gds, kind)
    labelled = {name for u in found for name in u.terminals if not name.startswith("<")}
    arrays = []
    placed = set()
    for hole in ring_holes(gds):
        inside = [u for u in found if hole.left <= u.box[0] and u.box[2] <= hole.right
                  and hole.bottom <= u.box[1] and u.box[3] <= hole.top]
        if inside:
            arrays += _ring_arrays(gds, inside, parts, labelled)
            placed.update(id(u) for u in inside)
    loose = len(found) - len(placed)
    if loose:
        raise CheckError(f"{gds}: {loose} units lie in no guard ring")
    names = sorted(p["cell"] for p in parts)
    drawn = sorted(part["cell"] for _, part in arrays)
    if drawn != names:
        raise CheckError(f"{gds}: {len(arrays)} arrays found ({', '.join(drawn) or 'none'}), "
                         f"{len(parts)} expected ({', '.join(names)})")
    return [(group, dummy_net(part), part["cell"]) for group, part in arrays]


def _where(units_found):
    box = (min(u.box[0] for u in units_found), min(u.box[1] for u in units_found))
    return f"({box[0] / 1000:.3f}, {box[1] / 1000:.3f})"


def _same(drawn, named, labelled):
    """A drawn net is the named one, or is unlabelled where the named net is no label."""
    return drawn == named or (drawn.startswith("<") and named not in labelled)


def _is_active_of(u, part, labelled):
    """True if u is drawn as an active unit of one of part's labels."""
    if u.kind != unit_kind(part):
        return False
    width, length = tech.um(part["unit"]["w"]), tech.um(part["unit"]["l"])
    if u.size != ((width, length) if u.kind == "mim" else (length, width)):
        return False
    nets = part["nets"]
    for label in sorted({label for row in part["pattern"] for label in row if label != "D"}):
        if u.kind in ("nfet", "pfet"):
            d, g, s = nets[label]["d"], nets[label]["g"], nets[label]["s"]
            gate, left, right = u.terminals
            if _same(gate, g, labelled) and ((_same(left, d, labelled) and _same(right, s, labelled))
                                             or (_same(left, s, labelled) and _same(right, d, labelled))):
                return True
        else:
            other = nets["D"] if u.kind == "varactor" else nets.get("TOP", "TOP")
            if _same(u.net, nets[label], labelled) and _same(u.other, other, labelled):
                return True
    return False


def _active_count(part):
    count = sum(1 for row in part["pattern"] for label in row if label != "D")
    return count * (part.get("fingers", 1) if "device" in part else 1)


def _ring_arrays(gds, inside, parts, labelled):
    """[(units, part)] of the arrays in one guard ring."""
    where = f"ring around {_where(inside)}"
    by_name = {p["cell"]: p for p in parts}
    actives = {}
    for u in inside:
        if u.tied:
            continue
        owners = [name for name, p in by_name.items() if _is_active_of(u, p, labelled)]
        if len(owners) > 1:
            raise CheckError(f"{gds}: {where}: the unit at {u.where()} is drawn as a unit of "
                             f"{' and '.join(owners)}")
        if owners:
            actives.setdefault(owners[0], []).append(u)
    arrays = []
    claimed = {}
    for name, members in sorted(actives.items()):
        part = by_name[name]
        count = _active_count(part)
        if len(members) % count:
            raise CheckError(f"{gds}: {where}: {len(members)} active units of {name}, "
                             f"not a whole number of its arrays of {count}")
        for instance in _instances(gds, where, part, members, len(members) // count):
            group = _claim(instance, inside, part)
            for u in group:
                if id(u) in claimed:
                    raise CheckError(f"{gds}: {where}: the unit at {u.where()} lies in the arrays of "
                                     f"both {claimed[id(u)]} and {name}")
                claimed[id(u)] = name
            arrays.append((group, part))
    left = [u for u in inside if id(u) not in claimed]
    if left:
        places = ", ".join(u.where() for u in left[:3])
        raise CheckError(f"{gds}: {where}: {len(left)} units belong to no array of the block's "
                         f"parameter set, at {places}")
    return arrays


def _instances(gds, where, part, members, count):
    """Active units of one sub-cell split into count arrays that lie apart in x or in
    y, each with the rows and columns of the sub-cell's pattern."""
    if count == 1:
        return [members]
    size = len(members) // count
    columns = len(part["pattern"][0]) * (part.get("fingers", 1) if "device" in part else 1)
    for low, high in ((0, 2), (1, 3)):
        ordered = sorted(members, key=lambda u: u.box[low])
        chunks = [ordered[k * size:(k + 1) * size] for k in range(count)]
        apart = all(max(u.box[high] for u in first) < min(u.box[low] for u in second)
                    for first, second in zip(chunks, chunks[1:]))
        shaped = all(len({u.centre[0] for u in chunk}) == columns
                     and len({u.centre[1] for u in chunk}) == len(part["pattern"]) for chunk in chunks)
        if apart and shaped:
            return chunks
    raise CheckError(f"{gds}: {where}: the {count} arrays of {part['cell']} cannot be told apart")


def _claim(actives, inside, part):
    """The active units of one array with every unit of their kind on its rows and
    columns out to its dummy ring: the nearest dummy_ring rows beyond the actives
    on their columns, then the nearest columns (dummy_ring times the fingers of a
    unit) beyond them on any of those rows, so that one missing dummy leaves a
    hole rather than moving the array's outline."""
    kind = actives[0].kind
    ring = part["dummy_ring"]
    across = ring * (part.get("fingers", 1) if "device" in part else 1)
    same = [u for u in inside if u.kind == kind]
    xs = sorted({u.centre[0] for u in actives})
    ys = sorted({u.centre[1] for u in actives})
    on_columns = sorted({u.centre[1] for u in same if u.centre[0] in xs})
    rows = [y for y in on_columns if y < ys[0]][-ring:] + ys + [y for y in on_columns if y > ys[-1]][:ring]
    on_rows = sorted({u.centre[0] for u in same if u.centre[1] in rows})
    columns = [x for x in on_rows if x < xs[0]][-across:] + xs + [x for x in on_rows if x > xs[-1]][:across]
    return [u for u in same if u.centre[0] in columns and u.centre[1] in rows]


def ring_pitch(parts):
    """Contact pitch the rings of a cell are held to: the least of its arrays', in nm."""
    return min(tech.um(p["tap_pitch"]) for p in parts)


def _each(groups, check):
    """One check over every array of a cell, each (units, dummy net, sub-cell); a
    block's messages name the sub-cell of each array."""
    messages = []
    for group, net, name in groups:
        ok, message = check(group, net)
        if len(groups) > 1:
            message = f"{name}: {message}"
        if not ok:
            return False, message
        messages.append(message)
    if len(groups) == 1:
        return True, messages[0]
    return True, f"{len(groups)} arrays; " + "; ".join(messages)


def check_cell(param_path, gds_dir, table=None):
    """Returns (cell, [(check, ok, message)]) for one cell. A block's sub-cells are
    looked up in table ({cell: parameter set}), else beside its parameter set."""
    cell_params = paramsets.load(param_path)
    gds = pathlib.Path(gds_dir) / f"{cell_params['cell']}.gds"
    table = dict(table or {})
    for _, name in paramsets.subcells(cell_params):
        if name not in table:
            beside = pathlib.Path(param_path).parent / f"{name}.yaml"
            if beside.is_file():
                table[name] = paramsets.load(beside)
    try:
        parts = primitives(cell_params, table)
    except CheckError as error:
        return cell_params["cell"], [(name, False, str(error)) for name in CHECKS]
    results = []
    try:
        if cell_params["generator"] in paramsets.BLOCKS:
            groups = _block(gds, parts)
        else:
            groups = [(units(gds, KINDS[cell_params["generator"]]), dummy_net(cell_params),
                       cell_params["cell"])]
        results.append(("replication",) + _each(groups, replication))
        results.append(("matching",) + _each(groups, matching))
    except CheckError as error:
        results.append(("replication", False, str(error)))
        results.append(("matching", False, str(error)))
    try:
        expected = None if cell_params["generator"] in paramsets.BLOCKS else 1
        results.append(("rings",) + rings(gds, ring_pitch(parts), expected))
    except CheckError as error:
        results.append(("rings", False, str(error)))
    return cell_params["cell"], results


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) < 2:
        print("checks: usage: python -m tincap.checks GDS_DIR PARAMS...", file=sys.stderr)
        return 1
    gds_dir, paths = args[0], args[1:]
    failed = False
    table = {}
    for path in paths:
        try:
            cell_params = paramsets.load(path)
        except paramsets.ParamError:
            continue
        table[cell_params["cell"]] = cell_params
    for path in paths:
        try:
            cell, results = check_cell(path, gds_dir, table)
        except paramsets.ParamError as error:
            print(f"FAIL {error}")
            failed = True
            continue
        for name, ok, message in results:
            print(f"{'pass' if ok else 'FAIL'} {name:<11} {cell}: {message}")
            failed |= not ok
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
