# ----------------------------------------------------------------------------
# delay.py   DLL delay cell from the project's arrays
# ----------------------------------------------------------------------------
"""tincap_delay_cell: complementary current-steering stage. An lvt nfet pair
and an lvt pfet pair with their own tails share the outputs, a weak
cross-coupled keeper holds them complementary, and two varactor banks load
them. The n keeper runs on its own tail current, so that its pull does not
grow with the process corner; the p keeper brings the rising output to VDD.
Every array sits in its own guard ring.
"""

from .floorplan import assemble

PORTS = ["INP", "INN", "OUTP", "OUTN", "VCTRL", "VBN", "VBP", "VDD", "VSS"]

# n side at the bottom, p side at the top, keeper between them
COLUMN = ("ntail", "npair", "nkeeper", "pkeeper", "ppair", "ptail")

# Spine order, from the column outwards. A supply or a bias line sits between
# any two of OUTP, OUTN, INP and INN.
SPINE_ORDER = ["TN", "TP", "VCTRL", "OUTP", "VDD", "OUTN", "VSS", "INP", "VBN", "INN", "VBP"]


def delay_cell(params, subcells):
    """subcells maps each sub-cell key of the parameter set to its built cells."""
    column = [sub for key in COLUMN for sub in subcells[key]]
    return assemble(params["cell"], column, list(subcells["banks"]), PORTS, SPINE_ORDER)
