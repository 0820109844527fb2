# ----------------------------------------------------------------------------
# bias.py   tail bias references with filtered lines
# ----------------------------------------------------------------------------
"""tincap_bias: IBIAS into an lvt nfet diode gives the n tail reference, an n
mirror output into an lvt pfet diode gives the p reference, and each line
reaches its port through a long MOS in triode (gate on the far rail), which
with the tails' gate capacitance and a MiM capacitor to the line's own rail
filters the reference's noise.
"""

from .floorplan import assemble

PORTS = ["IBIAS", "VBN", "VBP", "VDD", "VSS"]
COLUMN = ("nref", "nfilter", "pfilter", "pref")
SIDE = ("ncap", "pcap")
SPINE_ORDER = ["IBIAS", "VSS", "VBN", "PREF", "VDD", "VBP"]


def bias(params, subcells):
    column = [sub for key in COLUMN for sub in subcells[key]]
    side = [sub for key in SIDE for sub in subcells[key]]
    return assemble(params["cell"], column, side, PORTS, SPINE_ORDER)
