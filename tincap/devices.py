# ----------------------------------------------------------------------------
# devices.py   device generators and their laygo2 templates
# ----------------------------------------------------------------------------
"""cap_var_lvt unit, contacted tap, cap_mim_m3_1 unit, and guard rings.

Each generator takes a parameter dict in nm and returns Shapes with the
origin at a fixed point of the device. Implants and wells that merge across
an array are drawn by the array, not here.
"""

import math

from . import tech
from .layout import Box, Shapes, cut_positions, device_template

# ============================================================================
# Contact helpers
# ============================================================================


def _cut_field(drawn, cut, box, pads=True):
    """Cuts in a box, with pads on the layers below and above; returns the field."""
    below, above, size, space, enc_below, enc_above = tech.CUTS[cut]
    xs = cut_positions(box.x0, box.x1, size, space)
    ys = cut_positions(box.y0, box.y1, size, space)
    if not xs or not ys:
        raise ValueError(f"no {cut} fits in {box}")
    for x in xs:
        for y in ys:
            drawn.add(cut, Box.centred(x, y, size, size))
    field = Box(xs[0] - size / 2, ys[0] - size / 2, xs[-1] + size / 2, ys[-1] + size / 2)
    if pads:
        if below != "tap":
            drawn.add(below, field.grow(enc_below))
        drawn.add(above, field.grow(enc_above))
    return field


# ============================================================================
# cap_var_lvt unit
# ============================================================================
# Origin at the lower-left corner of the gate over tap. The contact head sits
# below the tap; the array mirrors units whose head points up.

def var_head_reach():
    """Distance from the tap edge to the far edge of the gate head's poly."""
    licon = tech.CUTS["licon"][2]
    return VAR_HEAD_GAP + licon + tech.POLY_LICON_ENC


VAR_HEAD_GAP = 300      # tap edge to poly licon, leaves npc clear of the tap


def cap_var_lvt_unit(params):
    width = params["w"]
    length = params["l"]
    drawn = Shapes()

    drawn.add("tap", Box(0, 0, length, width))
    reach = var_head_reach()
    drawn.add("poly", Box(0, -reach, length, width + tech.POLY_ENDCAP))

    licon = tech.CUTS["licon"][2]
    centre_x = length / 2
    centre_y = -VAR_HEAD_GAP - licon / 2
    cut = Box.centred(centre_x, centre_y, licon, licon)
    drawn.add("licon", cut)
    drawn.add("npc", cut.grow(tech.NPC_LICON_ENC))
    drawn.add("li1", cut.grow(tech.CUTS["licon"][5]))
    mcon = tech.CUTS["mcon"]
    drawn.add("mcon", Box.centred(centre_x, centre_y, mcon[2], mcon[2]))
    pad = drawn.add("met1", Box.centred(centre_x, centre_y, mcon[2], mcon[2]).grow(mcon[5]))
    drawn.pin("G", "met1", pad)
    return drawn


# ============================================================================
# Contacted tap
# ============================================================================
# A tap rectangle with one column of licons, li1 over it and, when asked,
# mcons and met1. Origin at the lower-left corner of the tap.

def tap_column(params):
    width = params["width"]
    height = params["height"]
    metal = params.get("met1", True)
    drawn = Shapes()
    tap = drawn.add("tap", Box(0, 0, width, height))
    licon = tech.CUTS["licon"]
    field = _cut_field(drawn, "licon", Box(tap.x0 + licon[4], tap.y0 + licon[4],
                                           tap.x1 - licon[4], tap.y1 - licon[4]))
    if metal:
        mcon = tech.CUTS["mcon"]
        _cut_field(drawn, "mcon", field.grow(0, 0))
        strip = Box(field.x0 - mcon[5], field.y0 - mcon[5], field.x1 + mcon[5], field.y1 + mcon[5])
        drawn.add("met1", strip)
        drawn.pin("T", "met1", strip)
    return drawn


# ============================================================================
# cap_mim_m3_1 unit
# ============================================================================
# Origin at the lower-left corner of the capm. The met3 bottom plate runs
# into a strip below the capm that carries the via2 down to met2; a dummy
# also gets a via3 in the strip, which ties its met4 top to its bottom plate.

MIM_STRIP = 550          # capm bottom edge to the strip's lower edge


def mim_strip_via2(width):
    """Centre of the via2 in the bottom-plate strip, relative to the capm origin."""
    size = tech.CUTS["via2"][2]
    x = width + tech.CAPM_M3_ENC - tech.CUTS["via2"][5] - size / 2
    y = -tech.VIA2_TO_CAPM - size / 2
    return tech.snap(x), tech.snap(y)


def cap_mim_m3_1_unit(params):
    width = params["w"]
    length = params["l"]
    dummy = params.get("dummy", False)
    drawn = Shapes()

    capm = drawn.add("capm", Box(0, 0, width, length))
    enc = tech.CAPM_M3_ENC
    drawn.add("met3", Box(-enc, -MIM_STRIP, width + enc, length + enc))

    # top plate
    inner = capm.grow(-tech.CAPM_VIA3_ENC)
    via3 = tech.CUTS["via3"]
    xs = cut_positions(inner.x0, inner.x1, via3[2], via3[3])
    ys = cut_positions(inner.y0, inner.y1, via3[2], via3[3])
    for x in xs:
        for y in ys:
            drawn.add("via3", Box.centred(x, y, via3[2], via3[2]))
    top = drawn.add("met4", capm)
    drawn.pin("TOP", "met4", top)

    # bottom plate to met2
    via2 = tech.CUTS["via2"]
    x, y = mim_strip_via2(width)
    cut = drawn.add("via2", Box.centred(x, y, via2[2], via2[2]))
    drawn.add("met2", cut.grow(via2[4]))
    drawn.pin("BOT", "met2", cut.grow(via2[4]))

    if dummy:
        tie = Box.centred(via3[5] + via3[2] / 2, -tech.CAPM_VIA3_ENC - via3[2] / 2,
                          via3[2], via3[2])
        drawn.add("via3", tie)
        pad = tie.grow(via3[5])
        drawn.add("met4", Box(pad.x0, pad.y0, pad.x1, 0))
    return drawn


# ============================================================================
# Guard ring
# ============================================================================

def ring_geometry(inner, width, pitch):
    """Ring around an inner box: side boxes, with centre-line lengths a multiple of pitch.

    Returns the outer box and the four tap boxes (bottom, top, left, right).
    """
    half = width / 2
    span_x = inner.width + width
    span_y = inner.height + width
    span_x = math.ceil(span_x / pitch) * pitch
    span_y = math.ceil(span_y / pitch) * pitch
    cx, cy = inner.centre
    x0 = tech.snap(cx - span_x / 2)
    y0 = tech.snap(cy - span_y / 2)
    x1, y1 = x0 + span_x, y0 + span_y
    outer = Box(x0 - half, y0 - half, x1 + half, y1 + half)
    bottom = Box(x0 - half, y0 - half, x1 + half, y0 + half)
    top = Box(x0 - half, y1 - half, x1 + half, y1 + half)
    left = Box(x0 - half, y0 - half, x0 + half, y1 + half)
    right = Box(x1 - half, y0 - half, x1 + half, y1 + half)
    return outer, (bottom, top, left, right), (x0, y0, x1, y1)


def ring_contacts(corners, pitch):
    """Contact centres along the ring's centre line, exactly pitch apart."""
    x0, y0, x1, y1 = corners
    points = []
    nx = round((x1 - x0) / pitch)
    ny = round((y1 - y0) / pitch)
    for k in range(nx):
        points.append((x0 + k * pitch, y0))
    for k in range(ny):
        points.append((x1, y0 + k * pitch))
    for k in range(nx):
        points.append((x1 - k * pitch, y1))
    for k in range(ny):
        points.append((x0, y1 - k * pitch))
    return points


def guard_ring(params):
    """Closed tap ring around params['inner'] (a Box): ptap on VSS or ntap in nwell on VDD.
    With params['tap'] false it is a frame for an array in a ring shared with
    others (see _frame)."""
    if not params.get("tap", True):
        return _frame(params)
    inner = params["inner"]
    kind = params["type"]
    width = params["width"]
    pitch = params["tap_pitch"]
    drawn = Shapes()
    outer, sides, corners = ring_geometry(inner, width, pitch)
    implant = "psdm" if kind == "ptap" else "nsdm"
    for side in sides:
        drawn.add("tap", side)
        drawn.add(implant, side.grow(tech.IMPLANT_TAP_ENC))
        drawn.add("li1", side.grow(-(width - tech.CUTS["licon"][2] - 2 * tech.CUTS["licon"][5]) / 2))
        met1_width = tech.CUTS["mcon"][2] + 2 * tech.CUTS["mcon"][5]
        drawn.add("met1", side.grow(-(width - met1_width) / 2))
    if kind == "ntap":
        enclosure = max(tech.NWELL_NTAP_ENC, (tech.WIDTH["nwell"] - width) / 2)
        for side in sides:
            drawn.add("nwell", side.grow(enclosure))
    licon = tech.CUTS["licon"][2]
    mcon = tech.CUTS["mcon"][2]
    for x, y in ring_contacts(corners, pitch):
        drawn.add("licon", Box.centred(x, y, licon, licon))
        drawn.add("mcon", Box.centred(x, y, mcon, mcon))
    return drawn


def _frame(params):
    """The met1 of a guard ring on every side, with contacted tap on its left and
    right sides only: well taps for an array inside a ring shared with others,
    which keep every device within the latch-up distance of a tap."""
    width = params["width"]
    kind = params["type"]
    _, sides, corners = ring_geometry(params["inner"], width, params["tap_pitch"])
    met1_width = tech.CUTS["mcon"][2] + 2 * tech.CUTS["mcon"][5]
    drawn = Shapes()
    for side in sides:
        drawn.add("met1", side.grow(-(width - met1_width) / 2))
    implant = "psdm" if kind == "ptap" else "nsdm"
    for side in sides[2:]:
        drawn.add("tap", side)
        drawn.add(implant, side.grow(tech.IMPLANT_TAP_ENC))
        drawn.add("li1", side.grow(-(width - tech.CUTS["licon"][2] - 2 * tech.CUTS["licon"][5]) / 2))
    licon = tech.CUTS["licon"][2]
    mcon = tech.CUTS["mcon"][2]
    for x, y in ring_contacts(corners, params["tap_pitch"]):
        if x in (corners[0], corners[2]):
            drawn.add("licon", Box.centred(x, y, licon, licon))
            drawn.add("mcon", Box.centred(x, y, mcon, mcon))
    return drawn


def add_guard_ring(cell, inner, clearance, ring, tap_pitch, tap=True):
    """Draw a guard ring into cell around inner grown by clearance and label its
    bottom met1 with the ring's supply; ring is a parameter set's guard_ring and
    tap_pitch is in um. Without tap it is drawn as a frame (see _frame). Returns
    the ring's outer box."""
    kind = ring["type"]
    drawn = guard_ring({"inner": inner.grow(clearance), "type": kind, "tap": tap,
                        "width": tech.um(ring["width"]), "tap_pitch": tech.um(tap_pitch)})
    for layer, box, _ in drawn.shapes:
        cell.rect(layer, box)
    bottom = [box for layer, box, _ in drawn.shapes if layer == "met1"][0]
    cell.label(tech.RING_SUPPLY[kind], "met1", bottom)
    outer, _, _ = ring_geometry(inner.grow(clearance), tech.um(ring["width"]), tech.um(tap_pitch))
    return outer


def ring_width_min():
    """Narrowest ring tap: one licon with its tap enclosure on both sides."""
    return tech.CUTS["licon"][2] + 2 * tech.CUTS["licon"][4]


# ============================================================================
# Templates
# ============================================================================

CAP_VAR_LVT = device_template("cap_var_lvt_unit", cap_var_lvt_unit)
TAP = device_template("tap_column", tap_column)
CAP_MIM_M3_1 = device_template("cap_mim_m3_1_unit", cap_mim_m3_1_unit)
GUARD_RING = device_template("guard_ring", guard_ring)
