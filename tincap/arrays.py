# ----------------------------------------------------------------------------
# arrays.py   varactor bank and MiM common-centroid array
# ----------------------------------------------------------------------------
"""Layout generators of the two capacitor arrays, on the grid-and-template layer."""

from . import devices, tech
from .layout import Box, Cell, placement_grid, routing_grid
from .params import active_labels, full_pattern, ring_net

# ============================================================================
# Varactor bank
# ============================================================================

SEGMENT = 2 * tech.VAR_LICON_TO_GATE + tech.CUTS["licon"][2]   # tap between two gates
TRACK = 700                                                   # bus pitch in a head gap
LINE_WIDTH = 340                                              # vertical met3 lines
LINE_PITCH = 800


def varbank_geometry(params):
    """Positions of every unit, in nm: {(row, col): (x0, y0, head_up)} and pitches."""
    width = tech.um(params["unit"]["w"])
    length = tech.um(params["unit"]["l"])
    rows = full_pattern(params)
    labels = active_labels(params)
    head = devices.var_head_reach()
    head_centre = devices.VAR_HEAD_GAP + tech.CUTS["licon"][2] // 2
    pad = tech.CUTS["via"][2] + 2 * tech.CUTS["via"][5]
    gap = max(head + tech.SPACE["poly"] + tech.POLY_ENDCAP,
              head_centre + TRACK * (len(labels) - 1) + pad // 2 + 300)
    pitch_x = length + SEGMENT
    pitch_y = width + tech.snap(gap)
    units = {}
    half = len(rows) // 2
    for row in range(len(rows)):
        for col in range(len(rows[0])):
            units[(row, col)] = (col * pitch_x, row * pitch_y, row >= half)
    return units, pitch_x, pitch_y, width, length


def varactor_bank(params, shared=False):
    """The bank in its own guard ring, or, shared, without one for a block's ring."""
    cell = Cell(params["cell"])
    rows = full_pattern(params)
    nets = params["nets"]
    labels = active_labels(params)
    units, pitch_x, pitch_y, width, length = varbank_geometry(params)
    ncols = len(rows[0])
    unit_grid = placement_grid("var_units", pitch_x, pitch_y)
    tap_grid = placement_grid("var_taps", pitch_x, pitch_y)

    # units and tap columns
    tap_params = {"width": SEGMENT, "height": width, "met1": False}
    tap_centres = [k * pitch_x - SEGMENT / 2 for k in range(ncols + 1)]
    gate_pads = {}
    for (row, col), (x, y, head_up) in units.items():
        unit = {"w": width, "l": length}
        if head_up:
            instance = cell.place(devices.CAP_VAR_LVT, unit_grid, [col, row], "MX", unit)
            instance.xy = [x, y + width]
        else:
            cell.place(devices.CAP_VAR_LVT, unit_grid, [col, row], "R0", unit)
        head_y = y - devices.VAR_HEAD_GAP - tech.CUTS["licon"][2] / 2
        if head_up:
            head_y = y + width + devices.VAR_HEAD_GAP + tech.CUTS["licon"][2] / 2
        gate_pads[(row, col)] = (x + length / 2, head_y, head_up)
    for row in range(len(rows)):
        for k in range(ncols + 1):
            instance = cell.place(devices.TAP, tap_grid, [k, row], "R0", tap_params)
            instance.xy = [k * pitch_x - SEGMENT, row * pitch_y]

    # implants and well
    taps = Box(-SEGMENT, 0, ncols * pitch_x, (len(rows) - 1) * pitch_y + width)
    head = devices.var_head_reach()
    poly = Box(0, -head, (ncols - 1) * pitch_x + length, (len(rows) - 1) * pitch_y + width + head)
    cell.rect("nsdm", taps.grow(tech.IMPLANT_TAP_ENC))
    well = taps.grow(tech.NWELL_NTAP_ENC).union(poly.grow(tech.VAR_NWELL_POLY_ENC))
    cell.rect("nwell", well)

    # vertical met3 lines: VCTRL outermost on both sides, one line per label
    left_labels = labels[0::2]
    right_labels = labels[1::2]
    x_left = -SEGMENT
    x_right = ncols * pitch_x
    lines = {}
    for index, label in enumerate(left_labels):
        lines[label] = x_left - LINE_PITCH * (index + 1)
    for index, label in enumerate(right_labels):
        lines[label] = x_right + LINE_PITCH * (index + 1)
    # one free track between each output line and its VCTRL line, to keep down
    # the outputs' coupling to VCTRL
    vctrl_left = x_left - LINE_PITCH * (len(left_labels) + 2)
    vctrl_right = x_right + LINE_PITCH * (len(right_labels) + 2)

    # VCTRL straps on met2 through every row
    via = tech.CUTS["via"]
    pad = via[2] + 2 * via[5]
    spans_y = []
    for row in range(len(rows)):
        y_mid = row * pitch_y + width / 2
        for k in range(ncols + 1):
            cell.cut_at("mcon", tap_centres[k], y_mid)
            cell.cut_at("via", tap_centres[k], y_mid)
        strap = Box(vctrl_left, y_mid - pad / 2, vctrl_right, y_mid + pad / 2)
        cell.rect("met2", strap)
        for x_line in (vctrl_left, vctrl_right):
            cell.cut_at("via2", x_line, y_mid)
        spans_y.append(y_mid)

    # gate buses in the head gaps of active rows
    track_of = {label: index for index, label in enumerate(labels)}
    buses = {}
    met1_pad = tech.CUTS["mcon"][2] + 2 * tech.CUTS["mcon"][5]
    li1_pad = tech.CUTS["licon"][2] + 2 * tech.CUTS["licon"][5]
    for row, pattern_row in enumerate(rows):
        active = [col for col, label in enumerate(pattern_row) if label != "D"]
        head_up = units[(row, 0)][2]
        sense = 1 if head_up else -1
        head_y = gate_pads[(row, 0)][1]
        if active:
            # each bus runs from its line to the last gate it serves
            for label in labels:
                y_bus = head_y + sense * TRACK * track_of[label]
                x_line = lines[label]
                gates = [gate_pads[(row, col)][0] for col in active if pattern_row[col] == label] or [x_line]
                x0 = min(x_line, min(gates) - pad / 2)
                x1 = max(x_line, max(gates) + pad / 2)
                cell.rect("met2", Box(x0, y_bus - pad / 2, x1, y_bus + pad / 2))
                cell.cut_at("via2", x_line, y_bus)
                spans_y.append(y_bus)
                buses.setdefault(label, []).append(y_bus)
            for col in active:
                label = pattern_row[col]
                x_gate, y_head, _ = gate_pads[(row, col)]
                y_bus = y_head + sense * TRACK * track_of[label]
                cell.rect("met1", Box(x_gate - met1_pad / 2, min(y_head, y_bus) - met1_pad / 2,
                                      x_gate + met1_pad / 2, max(y_head, y_bus) + met1_pad / 2))
                cell.cut_at("via", x_gate, y_bus)

        # dummy gates: li1 bar from the nearest end tap column to their heads
        dummies = [col for col, label in enumerate(pattern_row) if label == "D"]
        groups = []
        for col in dummies:
            if groups and groups[-1][-1] == col - 1:
                groups[-1].append(col)
            else:
                groups.append([col])
        for group in groups:
            if group[0] == 0:
                tap_x = tap_centres[0]
            else:
                tap_x = tap_centres[ncols]
            xs = [gate_pads[(row, col)][0] for col in group] + [tap_x]
            bar = Box(min(xs) - li1_pad / 2, head_y - li1_pad / 2,
                      max(xs) + li1_pad / 2, head_y + li1_pad / 2)
            cell.rect("li1", bar)
            inside = row * pitch_y + (width - 200 if head_up else 200)
            cell.rect("li1", Box(tap_x - li1_pad / 2, min(inside, head_y),
                                 tap_x + li1_pad / 2, max(inside, head_y)))

    # vertical lines and ports
    y0 = min(spans_y) - pad / 2
    y1 = max(spans_y) + pad / 2
    # an output line spans only its own gate buses
    for label, x_line in lines.items():
        low, high = min(buses[label]) - pad / 2, max(buses[label]) + pad / 2
        if high - low < 800:
            low, high = (low + high) / 2 - 400, (low + high) / 2 + 400
        box = Box(x_line - LINE_WIDTH / 2, low, x_line + LINE_WIDTH / 2, high)
        cell.rect("met3", box)
        cell.label(nets[label], "met3", box)
    for x_line in (vctrl_left, vctrl_right):
        box = Box(x_line - LINE_WIDTH / 2, y0, x_line + LINE_WIDTH / 2, y1)
        cell.rect("met3", box)
    cell.label(nets["D"], "met3", Box(vctrl_left - LINE_WIDTH / 2, y0,
                                      vctrl_left + LINE_WIDTH / 2, y1))

    if shared:
        return cell
    clearance = 600 if params["guard_ring"]["type"] == "ptap" else 1270 + 600
    devices.add_guard_ring(cell, cell.bbox().union(well), clearance,
                           params["guard_ring"], params["tap_pitch"])
    return cell


# ============================================================================
# MiM common-centroid array
# ============================================================================

MIM_GAP_X = 1400       # between bottom plates of neighbouring columns; holds three met1 tracks
MIM_GAP_Y = 1340       # strip of the unit above to the capm below (Magic metal3-to-MiM)
BUS_PITCH = 600


def mim_geometry(params):
    """Unit origins {(row, col): (x, y)} and pitches, in nm."""
    width = tech.um(params["unit"]["w"])
    length = tech.um(params["unit"]["l"])
    rows = full_pattern(params)
    pitch_x = width + 2 * tech.CAPM_M3_ENC + MIM_GAP_X
    pitch_y = length + devices.MIM_STRIP + MIM_GAP_Y
    units = {(row, col): (col * pitch_x, row * pitch_y)
             for row in range(len(rows)) for col in range(len(rows[0]))}
    return units, pitch_x, pitch_y, width, length


def mim_array(params):
    cell = Cell(params["cell"])
    rows = full_pattern(params)
    nets = params["nets"]
    labels = active_labels(params) + ["D"]
    units, pitch_x, pitch_y, width, length = mim_geometry(params)
    ncols = len(rows[0])
    grid = placement_grid("mim_units", pitch_x, pitch_y)
    via = tech.CUTS["via"]
    pad = via[2] + 2 * via[5]

    # units
    for (row, col), (x, y) in units.items():
        dummy = rows[row][col] == "D"
        cell.place(devices.CAP_MIM_M3_1, grid, [col, row], "R0",
                   {"w": width, "l": length, "dummy": dummy})

    # bottom-plate routing on a laygo2 grid: met1 tracks right of each
    # column, one per label; met2 stubs from each unit's via2; met2 buses below
    via_x, via_y = devices.mim_strip_via2(width)
    first_track = width + tech.CAPM_M3_ENC + 300 + pad / 2
    track_x = {label: first_track + index * (pad + 160) for index, label in enumerate(labels)}
    bus_y = {label: -devices.MIM_STRIP - 500 - index * BUS_PITCH for index, label in enumerate(labels)}
    period = len(labels) + 1
    xs = [via_x] + [track_x[label] for label in labels]
    ys = sorted([pitch_y + bus_y[label] for label in labels]) + [pitch_y + via_y]
    strip_pad = tech.CUTS["via2"][2] + 2 * tech.CUTS["via2"][4]
    bottom = routing_grid("mim_bottom", "met1", "met2", xs, pitch_x, ys, pitch_y,
                        vwidth=200, hwidth=[pad] * len(labels) + [strip_pad],
                        hextension=[pad // 2] * len(labels) + [strip_pad // 2])
    bus_index = {label: -period + ys.index(pitch_y + bus_y[label]) for label in labels}

    def strip_index(row):
        return period * row - 1

    for col in range(ncols):
        for j, label in enumerate(labels):
            m = period * col + 1 + j
            cell.route(bottom, [[m, bus_index[label]], [m, strip_index(len(rows) - 1)]], (True, False))
    for (row, col), _ in units.items():
        label = rows[row][col]
        cell.route(bottom, [[period * col, strip_index(row)],
                          [period * col + 1 + labels.index(label), strip_index(row)]], (False, True))
    x0 = track_x[labels[0]] - pad / 2
    x1 = (ncols - 1) * pitch_x + track_x[labels[-1]] + pad / 2
    for label in labels:
        cell.route(bottom, [[1, bus_index[label]], [period * (ncols - 1) + len(labels), bus_index[label]]])
        cell.label(nets[label], "met2", Box(x0, bus_y[label] - pad / 2, x1, bus_y[label] + pad / 2))
    top_y = (len(rows) - 1) * pitch_y + length

    # top plate sheet over the active units, strap out through the top
    active = [(row, col) for (row, col) in units if rows[row][col] != "D"]
    ax0 = min(units[u][0] for u in active)
    ay0 = min(units[u][1] for u in active)
    ax1 = max(units[u][0] for u in active) + width
    ay1 = max(units[u][1] for u in active) + length
    cell.rect("met4", Box(ax0, ay0, ax1, ay1))
    active_cols = sorted({col for _, col in active})
    strap_col = active_cols[(len(active_cols) - 1) // 2]
    strap_x0 = strap_col * pitch_x + width + 450
    strap_x1 = strap_x0 + 600
    cell.rect("met4", Box(ax0, ay1 - 600, strap_x1, ay1))

    # a top plate tied down to the ring needs the ring clear of the bottom plates' met3
    tied_top = nets.get("TOP") == ring_net(params)
    inner = cell.bbox()
    ring_box = devices.add_guard_ring(cell, Box(inner.x0, inner.y0, inner.x1, top_y + (1600 if tied_top else 1000)), 500,
                                      params["guard_ring"], params["tap_pitch"])
    ring_width = tech.um(params["guard_ring"]["width"])

    # dummy bus out to the ring's met1 on both sides, when the dummies are on its net
    if nets["D"] == ring_net(params):
        ring_left = ring_box.x0 + ring_width / 2
        ring_right = ring_box.x1 - ring_width / 2
        cell.rect("met2", Box(ring_left - pad / 2, bus_y["D"] - pad / 2,
                              ring_right + pad / 2, bus_y["D"] + pad / 2))
        for x_end in (ring_left, ring_right):
            cell.cut_at("via", x_end, bus_y["D"])

    strap = Box(strap_x0, ay1 - 600, strap_x1, ring_box.y1)
    cell.rect("met4", strap)
    if tied_top:
        ring_y = ring_box.y1 - ring_width / 2
        x_tie = (strap_x0 + strap_x1) / 2
        for cut in ("via", "via2", "via3"):
            cell.cut_at(cut, x_tie, ring_y)
        for layer in ("met2", "met3"):
            cell.rect(layer, Box.centred(x_tie, ring_y, 600, 600))
    cell.label(nets.get("TOP", "TOP"), "met4", Box(strap_x0, ring_box.y1 - 600, strap_x1, ring_box.y1))
    return cell
