# ----------------------------------------------------------------------------
# mos.py   MOS unit template and common-centroid MOS arrays
# ----------------------------------------------------------------------------
"""MOS template (lvt nfet and pfet, native nfet) and the arrays that make
mirrors, differential pairs and cross-coupled pairs from it.

In the row form every row of the pattern is one strip of diffusion with
the units as gate fingers, neighbours sharing the column between them, a
dummy unit at each row end and dummy rows above and below. In the island
form every unit is its own diffusion island. Either way each gate has its
head below, with the gate buses under it, and the source and drain columns
reach buses that run over the diffusion where it is wide enough for them.
Dummy gates sit on the supply, and so does every dummy column that is not
shared with an active unit.
"""

from . import devices, tech
from .layout import Box, Cell, Shapes, cut_positions, device_template, placement_grid
from .params import full_pattern, row_plan

# ============================================================================
# Devices
# ============================================================================

DEVICES = {
    # name             polarity  markers over the array
    "nfet_01v8_lvt": ("n", ("lvtn",)),
    "pfet_01v8_lvt": ("p", ("lvtn",)),
    "nfet_03v3_nvt": ("n", ("lvtn", "hvi", "lvid")),
}
MODEL_PREFIX = "sky130_fd_pr__"

GATE_LICON = 105          # licon.11, diffusion contact to gate
DIFF_LICON_ENC = 60       # licon.5, diffusion around a licon
HEAD_GAP = 300            # diffusion edge to the gate-head licon
MARKER_ENC = 250          # lvtn, hvi and lvid beyond every device
LICON = tech.CUTS["licon"][2]
END_COLUMN = DIFF_LICON_ENC + LICON + GATE_LICON
INNER_COLUMN = 2 * GATE_LICON + LICON


def unit_length(length, fingers):
    """Diffusion length of one unit along the channel."""
    return 2 * END_COLUMN + fingers * length + (fingers - 1) * INNER_COLUMN


def gate_x(length, index):
    return END_COLUMN + index * (length + INNER_COLUMN)


def column_x(length, fingers, index):
    """Centre of source/drain column index (0 .. fingers)."""
    if index == 0:
        return DIFF_LICON_ENC + LICON / 2
    return gate_x(length, index - 1) + length + GATE_LICON + LICON / 2


def head_y():
    return -HEAD_GAP - LICON / 2


# ============================================================================
# Unit template
# ============================================================================
# Origin at the lower-left corner of the diffusion. The fingers of one head
# share a poly bar below the diffusion; an island unit has one head.

def mos_unit(params):
    width = params["w"]
    length = params["l"]
    fingers = params["fingers"]
    heads = params.get("heads") or ((0, fingers - 1),)
    polarity = DEVICES[params["device"]][0]
    drawn = Shapes()
    total = unit_length(length, fingers)
    drawn.add("diff", Box(0, 0, total, width))
    drawn.add("nsdm" if polarity == "n" else "psdm", Box(0, 0, total, width).grow(tech.IMPLANT_TAP_ENC))

    # gates and heads
    poly_enc = tech.POLY_LICON_ENC
    bar_top = -HEAD_GAP + poly_enc
    bar_bottom = -HEAD_GAP - LICON - poly_enc
    for index in range(fingers):
        x0 = gate_x(length, index)
        drawn.add("poly", Box(x0, bar_bottom, x0 + length, width + tech.POLY_ENDCAP))
    mcon = tech.CUTS["mcon"]
    y = head_y()
    for number, (first, last) in enumerate(heads):
        drawn.add("poly", Box(gate_x(length, first), bar_bottom, gate_x(length, last) + length, bar_top))
        centres = [gate_x(length, index) + length / 2 for index in range(first, last + 1)]
        for x in centres:
            drawn.add("licon", Box.centred(x, y, LICON, LICON))
            drawn.add("mcon", Box.centred(x, y, mcon[2], mcon[2]))
        field = Box(centres[0] - LICON / 2, y - LICON / 2, centres[-1] + LICON / 2, y + LICON / 2)
        drawn.add("npc", field.grow(tech.NPC_LICON_ENC))
        drawn.add("li1", field.grow(tech.CUTS["licon"][5]))
        bar = drawn.add("met1", field.grow(mcon[5]))
        drawn.pin(f"G{number}", "met1", bar)

    # source and drain columns
    for index in range(fingers + 1):
        x = column_x(length, fingers, index)
        cut_field = Box(x - LICON / 2, DIFF_LICON_ENC, x + LICON / 2, width - DIFF_LICON_ENC)
        ys = cut_positions(cut_field.y0, cut_field.y1, LICON, tech.CUTS["licon"][3])
        for cy in ys:
            drawn.add("licon", Box.centred(x, cy, LICON, LICON))
        licons = Box(x - LICON / 2, ys[0] - LICON / 2, x + LICON / 2, ys[-1] + LICON / 2)
        drawn.add("li1", licons.grow(tech.CUTS["licon"][5]))
        mys = cut_positions(licons.y0, licons.y1, mcon[2], mcon[3])
        for cy in mys:
            drawn.add("mcon", Box.centred(x, cy, mcon[2], mcon[2]))
        strip = Box(x - mcon[2] / 2, mys[0] - mcon[2] / 2, x + mcon[2] / 2, mys[-1] + mcon[2] / 2)
        column = drawn.add("met1", strip.grow(mcon[5]))
        drawn.pin(f"C{index}", "met1", column)
    return drawn


MOS_UNIT = device_template("mos_unit", mos_unit)


# ============================================================================
# Array
# ============================================================================

GAP_X = 700
CUT_GAP = 270          # difftap.3, between the strips of a cut row
DRAIN_CUT_GAP = 1000   # between two drains of different nets
TRACK = 700
LINE_WIDTH = 340
LINE_PITCH = 800
SD_INSET = 100           # via pad of a bus inside the diffusion edge
FRAME_CLEARANCE = 500


def terminal_nets(params):
    """{label: (d, g, s)} of active labels, in label order."""
    nets = params["nets"]
    labels = sorted({label for row in params["pattern"] for label in row if label != "D"})
    return {label: (nets[label]["d"], nets[label]["g"], nets[label]["s"]) for label in labels}


def supply(params):
    return "VSS" if DEVICES[params["device"]][0] == "n" else "VDD"


def strips(params):
    """Diffusion strips of an array, each (row, x, fingers, heads, columns).

    heads lists (first finger, last finger, gate net), with None for the
    gate of dummies, and columns the net of every source/drain column."""
    length = tech.um(params["unit"]["l"])
    fingers = params["fingers"]
    power = supply(params)
    terminals = terminal_nets(params)
    found = []
    if params["form"] == "islands":
        pitch_x = unit_length(length, fingers) + GAP_X
        for row, labels in enumerate(full_pattern(params)):
            for col, label in enumerate(labels):
                if label == "D":
                    heads, columns = [(0, fingers - 1, None)], [power] * (fingers + 1)
                else:
                    drain, gate, source = terminals[label]
                    heads = [(0, fingers - 1, gate)]
                    columns = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
                found.append((row, col * pitch_x, fingers, heads, columns))
        return found

    cuts, rows = row_plan(params)
    bounds = [-1] + cuts + [len(rows[0]) - 1]
    planned = []
    for row, slots in enumerate(rows):
        for first, last in zip(bounds, bounds[1:]):
            heads, columns = [], []
            for label, nets in slots[first + 1:last + 1]:
                start = len(columns) - 1 if columns else 0
                columns += nets[1:] if columns else nets
                gate = None if label == "D" else terminals[label][1]
                if heads and gate is None and heads[-1][2] is None:
                    heads[-1] = (heads[-1][0], start + fingers - 1, None)
                else:
                    heads.append((start, start + fingers - 1, gate))
            planned.append((row, heads, columns))

    # In an array whose drains are outputs (rows ending on sources), a cut with
    # the drains of two nets on either side in any row is widened, to keep down
    # their coupling; the gaps stay mirrored, so every row keeps the fingers on
    # one grid.
    drains = {d for d, _, _ in terminals.values()} if params.get("row_ends") == "source" else set()
    per_row = len(bounds) - 1
    gaps = [CUT_GAP] * len(cuts)
    for index in range(0, len(planned), per_row):
        strips_of_row = planned[index:index + per_row]
        for k, (left, right) in enumerate(zip(strips_of_row, strips_of_row[1:])):
            facing = {left[2][-1], right[2][0]}
            if len(facing) == 2 and facing <= drains:
                gaps[k] = gaps[-1 - k] = DRAIN_CUT_GAP
    for index, (row, heads, columns) in enumerate(planned):
        strip = index % per_row
        x = 0 if strip == 0 else x
        count = len(columns) - 1
        found.append((row, x, count, heads, columns))
        if strip < len(gaps):
            x += unit_length(length, count) + gaps[strip]
    return found


def _track_order(terminals, power):
    """Source/drain nets from the bottom track up: drains apart, each followed by a
    source, so that two drains never run on neighbouring tracks."""
    drains, others = [], []
    for drain, _, _ in terminals.values():
        if drain not in drains:
            drains.append(drain)
    for _, _, source in terminals.values():
        if source not in drains and source not in others:
            others.append(source)
    if power not in drains and power not in others:
        others.append(power)
    order = []
    while drains or others:
        for queue in (drains, others):
            if queue:
                order.append(queue.pop(0))
    return order


def mos_array(params, shared=False):
    """The array in its own guard ring, or, shared, inside a met1 frame on its
    supply only, for a block that draws one ring around several arrays."""
    cell = Cell(params["cell"])
    rows = full_pattern(params)
    device = params["device"]
    terminals = terminal_nets(params)
    power = supply(params)
    width = tech.um(params["unit"]["w"])
    length = tech.um(params["unit"]["l"])
    via = tech.CUTS["via"]
    pad = via[2] + 2 * via[5]
    met1 = tech.CUTS["mcon"][2] + 2 * tech.CUTS["mcon"][5]
    li1 = LICON + 2 * tech.CUTS["licon"][5]
    placed = strips(params)
    right = max(x + unit_length(length, count) for _, x, count, _, _ in placed)

    # tracks per row, only for the nets that the row's fingers use
    gate_nets = {row: set() for row in range(len(rows))}
    sd_nets = {row: set() for row in range(len(rows))}
    for row, _, _, heads, columns in placed:
        gate_nets[row] |= {gate for _, _, gate in heads if gate is not None}
        sd_nets[row] |= set(columns)
    order = _track_order(terminals, power)
    for row in sd_nets:
        gate_nets[row] = sorted(gate_nets[row])
        sd_nets[row] = sorted(sd_nets[row], key=lambda net: (order.index(net) if net in order else len(order), net))

    def head_room(row):
        return tech.snap(-head_y() + TRACK * max(len(gate_nets[row]) - 1, 0) + pad // 2 + 350)

    # Source/drain buses run over the diffusion where they fit, from its top edge
    # down, and above it only where the row is too narrow for them.
    def sd_base(row):
        span = TRACK * (len(sd_nets[row]) - 1)
        inside = width - SD_INSET - pad // 2 - span
        return max(inside, SD_INSET + pad // 2)

    def top_room(row):
        highest = sd_base(row) + TRACK * (len(sd_nets[row]) - 1) + pad // 2
        return max(highest - width, 0) + 350

    bottoms = [head_room(0)]
    for row in range(1, len(rows)):
        bottoms.append(tech.snap(bottoms[-1] + width + top_room(row - 1) + head_room(row)))
    grid = placement_grid("mos_strips", 5, 5)

    def row_y(row):
        return bottoms[row]

    # bus heights, per row
    def gate_track(row, net):
        return row_y(row) + head_y() - TRACK * gate_nets[row].index(net)

    def sd_track(row, net):
        return row_y(row) + sd_base(row) + TRACK * sd_nets[row].index(net)

    used = {}
    served = {}
    for row, x, count, heads, columns in placed:
        y = row_y(row)
        unit_params = {"w": width, "l": length, "fingers": count, "device": device,
                       "heads": tuple((first, last) for first, last, _ in heads)}
        instance = cell.place(MOS_UNIT, grid, [0, 0], "R0", unit_params)
        instance.xy = [x, y]
        for first, last, gate in heads:
            centre = x + (gate_x(length, first) + gate_x(length, last) + length) / 2
            if gate is None:
                # dummy head to the supply column at the strip's end, on li1
                if first == 0:
                    end, near = 0, gate_x(length, first) + length / 2
                elif last == count - 1:
                    end, near = count, gate_x(length, last) + length / 2
                else:
                    raise ValueError(f"{params['cell']}: dummy gates inside a strip have no supply column")
                source = x + column_x(length, count, end)
                near = x + near
                cell.rect("li1", Box(source - li1 / 2, y + head_y() - li1 / 2, source + li1 / 2, y + 200))
                cell.rect("li1", Box(min(source, near), y + head_y() - li1 / 2,
                                     max(source, near), y + head_y() + li1 / 2))
                continue
            track = gate_track(row, gate)
            cell.rect("met1", Box(centre - met1 / 2, min(track, y + head_y()) - met1 / 2,
                                  centre + met1 / 2, max(track, y + head_y()) + met1 / 2))
            cell.cut_at("via", centre, track)
            used.setdefault(("g", row, gate), track)
            served.setdefault(("g", row, gate), []).append(centre)
        for index, net in enumerate(columns):
            cx = x + column_x(length, count, index)
            track = sd_track(row, net)
            cell.rect("met1", Box(cx - met1 / 2, y + width / 2, cx + met1 / 2, track + met1 / 2))
            cell.cut_at("via", cx, track)
            used.setdefault(("sd", row, net), track)
            served.setdefault(("sd", row, net), []).append(cx)

    # One implant over each cut row: the strips' own implants would leave a
    # sliver under nsdm.1 across the cut.
    if params["form"] == "rows" and len(placed) > len(rows):
        implant = "nsdm" if DEVICES[device][0] == "n" else "psdm"
        for row in range(len(rows)):
            y = row_y(row)
            cell.rect(implant, Box(0, y, right, y + width).grow(tech.IMPLANT_TAP_ENC))

    # markers over the whole array
    diffs = Box(0, row_y(0), right, row_y(len(rows) - 1) + width)
    devices_box = Box(diffs.x0, diffs.y0 - (-head_y() + LICON / 2 + tech.POLY_LICON_ENC),
                      diffs.x1, diffs.y1 + tech.POLY_ENDCAP)
    for marker in DEVICES[device][1]:
        cell.rect(marker, devices_box.grow(MARKER_ENC))

    # vertical met3 lines, one per net that is not the supply
    # Drains take the inner lines, then sources, then gates, alternating sides,
    # so that the two drains of a pair or keeper lie mirrored about the array
    # and a source line runs between each drain line and the gate lines.
    wanted = [d for d, g, s in terminals.values()] + [s for d, g, s in terminals.values()] + \
        [g for d, g, s in terminals.values()]
    found = {net for _, _, net in used} - {power}
    nets = [net for index, net in enumerate(wanted) if net in found and net not in wanted[:index]]
    nets += sorted(found - set(nets))
    x_left = -GAP_X
    x_right = right + GAP_X
    lines = {}
    for index, net in enumerate(nets):
        side = index % 2
        step = index // 2 + 1
        lines[net] = x_left - LINE_PITCH * (step - 1) if side == 0 else x_right + LINE_PITCH * (step - 1)
    # each bus runs from its line to the last gate or column it serves
    for key, y in sorted(used.items()):
        net = key[2]
        if net == power:
            continue
        x_line = lines[net]
        x0 = min(x_line, min(served[key]))
        x1 = max(x_line, max(served[key]))
        cell.rect("met2", Box(x0 - pad / 2, y - pad / 2, x1 + pad / 2, y + pad / 2))
        cell.cut_at("via2", x_line, y)
    for net, x_line in lines.items():
        ys = [y for (kind, row, n), y in used.items() if n == net]
        low, high = min(ys) - pad / 2, max(ys) + pad / 2
        if high - low < 800:
            low, high = (low + high) / 2 - 400, (low + high) / 2 + 400
        box = Box(x_line - LINE_WIDTH / 2, low, x_line + LINE_WIDTH / 2, high)
        cell.rect("met3", box)
        cell.label(net, "met3", box)

    # guard ring, then the supply buses out to it
    ring = dict(params["guard_ring"], type="ptap" if power == "VSS" else "ntap")
    clearance = FRAME_CLEARANCE if shared else 700 if power == "VSS" else 1000
    ring_box = devices.add_guard_ring(cell, cell.bbox(), clearance, ring, params["tap_pitch"], tap=not shared)
    ring_width = tech.um(params["guard_ring"]["width"])
    ring_left = ring_box.x0 + ring_width / 2
    ring_right = ring_box.x1 - ring_width / 2
    # each half of a supply bus reaches in only as far as its supply columns
    for (kind, row, net), y in used.items():
        if net != power:
            continue
        xs = served[(kind, row, net)]
        left = [x for x in xs if x <= right / 2]
        if left:
            cell.rect("met2", Box(ring_left - pad / 2, y - pad / 2, max(left) + pad / 2, y + pad / 2))
            cell.cut_at("via", ring_left, y)
        beyond = [x for x in xs if x > right / 2]
        if beyond:
            cell.rect("met2", Box(min(beyond) - pad / 2, y - pad / 2, ring_right + pad / 2, y + pad / 2))
            cell.cut_at("via", ring_right, y)
    if power == "VDD" and not shared:
        cell.rect("nwell", ring_box.grow(max(tech.NWELL_NTAP_ENC, (tech.WIDTH["nwell"] - ring_width) / 2)))
    return cell
