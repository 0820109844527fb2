# ----------------------------------------------------------------------------
# delay.py   DLL delay cell from the project's arrays
# ----------------------------------------------------------------------------
"""tincap_delay_cell: complementary current-steering stage. An lvt nfet pair
and an lvt pfet pair with their own tails share the outputs, a weak
cross-coupled keeper holds them complementary, and two varactor banks load
them. The n keeper runs on its own tail current, so that its pull does not
grow with the process corner; the p keeper brings the rising output to VDD.

The nfets and the varactor banks sit in one ptap ring, the pfets in one
nwell under one ntap ring above it. The pairs face each other across the two
rings with the keepers beside them and a bank on either side.
"""

from .floorplan import Mirrored, band_span, join, place_bands, region_above, region_ring
from .layout import Cell

PORTS = ["INP", "INN", "OUTP", "OUTN", "VCTRL", "VBN", "VBP", "VDD", "VSS"]
REGION_GAP = 1000


def delay_cell(params, subcells, shared):
    """subcells maps each sub-cell key of the parameter set to its built cells, and
    shared draws one of them again for a ring shared with others."""
    drawn = {key: [shared(sub) for sub in subs] for key, subs in subcells.items()}
    # the left bank mirrored, so that each output sees the same surroundings
    left_bank, right_bank = Mirrored(drawn["banks"][0]), drawn["banks"][1]
    cell = Cell(params["cell"])

    # The p tail (two rows) sits beside the p pair, so the p region is one band.
    # The n tail is centred under the bands above it, which the p tail widens
    # to one side.
    n_band = [left_bank, drawn["nkeeper"][0], drawn["npair"][0], right_bank]
    p_band = [drawn["ptail"][0], drawn["ppair"][0], drawn["pkeeper"][0]]
    spans = [band_span(n_band, 2), band_span(p_band, 1)]
    shift = (min(x0 for x0, _ in spans) + max(x1 for _, x1 in spans)) / 2

    # n region from the bottom, p region from the top, pairs facing
    n_bands = [([drawn["ntail"][0]], 0, shift), (n_band, 2)]
    n_placed, n_outline = place_bands(n_bands, 0, upward=True)
    n_ring = subcells["npair"][0].params
    n_box = region_ring(cell, n_placed, n_outline, n_ring["guard_ring"], n_ring["tap_pitch"], "VSS")

    p_ring = subcells["ppair"][0].params
    p_placed, _ = region_above(cell, [(p_band, 1)], n_box.y1 + REGION_GAP, p_ring["guard_ring"],
                               p_ring["tap_pitch"], "VDD", inner=True)

    placed = n_placed + p_placed
    for item in placed:
        for layer, box in item.shapes():
            cell.rect(layer, box)
    lines = join(cell, placed, skip=("VSS", "VDD"))
    for net in PORTS:
        if net in lines:
            cell.label(net, "met3", max(lines[net], key=lambda box: box.height))
    return cell
