# ----------------------------------------------------------------------------
# bias.py   tail bias references with filtered lines
# ----------------------------------------------------------------------------
"""tincap_bias: IBIAS into an lvt nfet diode gives the n tail reference, an n
mirror output into an lvt pfet diode gives the p reference, and each line
reaches its port through a long MOS in triode (gate on the far rail), which
with the tails' gate capacitance and a MiM capacitor to the line's own rail
filters the reference's noise.

The nfets sit in one ptap ring, the pfets in one nwell under one ntap ring
above it, and the two MiM arrays, each in its own ring, are stacked to the
left: the p line's capacitor beside the ptap ring, the n line's above it.
"""

from . import tech
from .floorplan import LINE_HALF, Placed, join, place_bands, region_above, region_ring
from .layout import Box, Cell

PORTS = ["IBIAS", "VBN", "VBP", "VDD", "VSS"]
REGION_GAP   = 1000
CAP_GAP      = 1200      # between the two capacitor rings
RISER_STEP   = 1000      # between the met3 risers beside a capacitor
RISER_LEFT   = 800       # capacitor ring to its first riser
REGION_CLEAR = 1000      # last riser to the well regions' rings
TIE_BAR      = 400


# ============================================================================
# Block
# ============================================================================

def bias(params, subcells, shared):
    """subcells maps each sub-cell key of the parameter set to its built cells, and
    shared draws a transistor array again for a ring shared with others."""
    drawn = {key: shared(subcells[key][0]) for key in ("nref", "pfilter", "pref", "nfilter")}
    cell = Cell(params["cell"])

    # n region from the bottom, p region above, filters on the capacitor side
    n_placed, n_outline = place_bands([([drawn["pfilter"], drawn["nref"]], 1)], 0, upward=True)
    n_ring = subcells["nref"][0].params
    n_box = region_ring(cell, n_placed, n_outline, n_ring["guard_ring"], n_ring["tap_pitch"], "VSS")

    p_ring = subcells["pref"][0].params
    p_placed, p_box = region_above(cell, [([drawn["nfilter"], drawn["pref"]], 1)], n_box.y1 + REGION_GAP,
                                   p_ring["guard_ring"], p_ring["tap_pitch"], "VDD")

    # the filters' gate lines down or up to the other region's ring
    n_width = tech.um(n_ring["guard_ring"]["width"])
    p_width = tech.um(p_ring["guard_ring"]["width"])
    ties = []
    for item, net, y in ((p_placed[0], "VSS", n_box.y1 - n_width / 2),
                         (n_placed[0], "VDD", p_box.y0 + p_width / 2)):
        line = [box for name, layer, box in item.labels() if name == net and layer == "met3"][0]
        ties.append(_ring_tie(cell, net, line.centre[0], y))

    # capacitors stacked left of the regions
    pcap = Risers(subcells["pcap"][0], top=True)
    ncap = Risers(subcells["ncap"][0], top=False)
    right = min(n_box.x0, p_box.x0) - REGION_CLEAR
    pcap_box, ncap_box = pcap.bbox(), ncap.bbox()
    pcap_placed = Placed(pcap, right - pcap_box.x1, n_box.y0 - pcap_box.y0)
    ncap_placed = Placed(ncap, right - ncap_box.x1, pcap_placed.box.y1 + CAP_GAP - ncap_box.y0)
    caps = [pcap_placed, ncap_placed]

    placed = n_placed + p_placed + caps
    for item in placed:
        for layer, box in item.shapes():
            cell.rect(layer, box)
    _tie_rings(cell, pcap_placed, ncap_placed, n_box, n_width)

    # the supplies are labelled on the region rings
    lines = join(cell, placed + ties)
    for net in PORTS:
        if net not in ("VDD", "VSS"):
            cell.label(net, "met3", max(lines[net], key=lambda box: box.height))
    return cell


# ============================================================================
# Capacitors
# ============================================================================

class Risers:
    """A MiM array with its plate bus carried on met2 past its ring to a met3 riser
    on the right, and, with top, its top plate carried on met4 from the strap at
    its top edge to a second riser beside the first."""

    def __init__(self, sub, top):
        self.sub = sub
        self.extra = []
        self.labels = list(sub.labels)
        outline = self.ring = sub.bbox()
        nets = sub.params["nets"]
        via2 = tech.CUTS["via2"]
        pad = via2[2] + 2 * via2[4]

        # plate bus
        bus = [box for net, layer, box in sub.labels if net == nets["A"] and layer == "met2"][0]
        x = outline.x1 + RISER_LEFT
        y = bus.centre[1]
        self.extra.append(("met2", Box(bus.x1 - pad, bus.y0, x + pad / 2, bus.y1)))
        self._cut("via2", x, y)
        self._line(nets["A"], x, y)

        # top plate
        if top:
            strap = [box for net, layer, box in sub.labels if net == nets["TOP"] and layer == "met4"][0]
            x += RISER_STEP
            y = strap.centre[1]
            self.extra.append(("met4", Box(strap.x0, strap.y0, x + pad / 2, strap.y1)))
            self._cut("via3", x, y)
            self._line(nets["TOP"], x, y, below=True)

    def _cut(self, cut, x, y):
        below, above, size, _, enc_below, enc_above = tech.CUTS[cut]
        self.extra.append((cut, Box.centred(x, y, size, size)))
        self.extra.append((below, Box.centred(x, y, size + 2 * enc_below, size + 2 * enc_below)))
        self.extra.append((above, Box.centred(x, y, size + 2 * enc_above, size + 2 * enc_above)))

    def _line(self, net, x, y, below=False):
        """A met3 line through a cut at (x, y); below, the line that join sees starts
        under the cut, so that its own via3 keeps clear of this one."""
        line = Box(x - LINE_HALF, y - 400, x + LINE_HALF, y + 400)
        if below:
            self.extra.append(("met3", Box(x - LINE_HALF, y - 1600, x + LINE_HALF, y + 400)))
            line = Box(x - LINE_HALF, y - 1600, x + LINE_HALF, y - 700)
        self.extra.append(("met3", line))
        self.labels.append((net, "met3", line))

    def bbox(self):
        box = self.sub.bbox()
        for _, shape in self.extra:
            box = box.union(shape)
        return box

    def shapes(self):
        return self.sub.shapes() + [(layer, "drawing", box.x0, box.y0, box.x1, box.y1)
                                    for layer, box in self.extra]


def _tie_rings(cell, pcap, ncap, n_box, n_width):
    """met1 from the n capacitor's ring down to the p capacitor's, and from that
    one across to the ptap ring of the n region."""
    low, high = (item.sub.ring.moved(item.dx, item.dy) for item in (pcap, ncap))
    x = (low.x0 + low.x1) / 2
    cell.rect("met1", Box(x - TIE_BAR / 2, low.y1 - n_width, x + TIE_BAR / 2, high.y0 + n_width))
    y = (max(low.y0, n_box.y0) + min(low.y1, n_box.y1)) / 2
    cell.rect("met1", Box(low.x1 - n_width, y - TIE_BAR / 2, n_box.x0 + n_width, y + TIE_BAR / 2))


# ============================================================================
# Ring ties
# ============================================================================

class _Tie:
    """A met3 stub on a ring's met1, as a line that join carries on."""

    def __init__(self, net, box):
        self.net, self.box = net, box

    def labels(self):
        return [(self.net, "met3", self.box)]

    def shapes(self):
        yield "met3", self.box


def _ring_tie(cell, net, x, y):
    for cut in ("via", "via2"):
        cell.cut_at(cut, x, y)
    box = Box(x - LINE_HALF, y - 400, x + LINE_HALF, y + 400)
    cell.rect("met3", box)
    return _Tie(net, box)
