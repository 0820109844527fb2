# ----------------------------------------------------------------------------
# netlist.py   schematic netlists of the capacitor arrays
# ----------------------------------------------------------------------------
"""SPICE subcircuits written from a parameter set alone.

This module reads no layout code, so a fault in a generator cannot repeat
itself here and slip past LVS. The rows of a row-form transistor array come
from the parameter set's own row plan.
"""

from .params import row_plan

VARACTOR = "sky130_fd_pr__cap_var_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def _grid(params):
    """Label of every unit, pattern rows padded with dummy rings."""
    ring = params["dummy_ring"]
    rows = params["pattern"]
    width = len(rows[0]) + 2 * ring
    grid = ["D" * width] * ring
    grid += ["D" * ring + row + "D" * ring for row in rows]
    grid += ["D" * width] * ring
    return grid


def _count(params):
    counts = {}
    for row in _grid(params):
        for label in row:
            counts[label] = counts.get(label, 0) + 1
    return counts


def _um(value):
    return f"{float(value):g}"


def ports(params):
    if params["generator"] in BLOCK_PORTS:
        return list(BLOCK_PORTS[params["generator"]])
    if "device" in params:
        return _mos_ports(params)
    nets = params["nets"]
    ring = "VSS" if params["guard_ring"]["type"] == "ptap" else "VDD"
    labels = sorted(label for label in _count(params) if label != "D")
    if params["generator"] == "varactor_bank":
        names = [nets[label] for label in labels] + [nets["D"]]
    else:
        names = [nets.get("TOP", "TOP")] + [nets[label] for label in labels]
    names += [ring] if ring not in names else []
    if params["generator"] == "mim_array" and nets["D"] not in names:
        names.append(nets["D"])
    return names


def varactor_bank(params):
    nets = params["nets"]
    w = _um(params["unit"]["w"])
    l = _um(params["unit"]["l"])
    well = nets["D"]
    body = "VSS"
    lines = []
    index = 0
    for label, count in sorted(_count(params).items()):
        gate = nets[label]
        for _ in range(count):
            lines.append(f"X{index} {gate} {well} {body} {VARACTOR} w={w} l={l}")
            index += 1
    return lines


def mim_array(params):
    nets = params["nets"]
    w = _um(params["unit"]["w"])
    l = _um(params["unit"]["l"])
    top = nets.get("TOP", "TOP")
    lines = []
    index = 0
    for label, count in sorted(_count(params).items()):
        plate = nets[label]
        upper = nets["D"] if label == "D" else top
        for _ in range(count):
            lines.append(f"X{index} {upper} {plate} {MIM} w={w} l={l}")
            index += 1
    return lines


def _mos_terminals(params):
    nets = params["nets"]
    labels = sorted(label for label in _count(params) if label != "D")
    return {label: (nets[label]["d"], nets[label]["g"], nets[label]["s"]) for label in labels}


def _mos_supply(params):
    return "VSS" if params["device"].startswith("nfet") else "VDD"


def mos_array(params):
    model = "sky130_fd_pr__" + params["device"]
    w = _um(params["unit"]["w"])
    l = _um(params["unit"]["l"])
    power = _mos_supply(params)
    terminals = _mos_terminals(params)
    devices = []
    if params.get("form") == "rows":
        # a dummy finger beside an active unit joins its column's net
        for row in row_plan(params)[1]:
            for label, columns in row:
                for left, right in zip(columns, columns[1:]):
                    if label == "D":
                        drain = right if left == power else left
                        devices.append((label, (drain, power, power)))
                    else:
                        devices.append((label, terminals[label]))
    else:
        for label, count in _count(params).items():
            nets = (power, power, power) if label == "D" else terminals[label]
            devices += [(label, nets)] * (count * params["fingers"])
    lines = []
    for index, (_, (drain, gate, source)) in enumerate(sorted(devices, key=lambda item: item[0])):
        lines.append(f"X{index} {drain} {gate} {source} {power} {model} w={w} l={l}")
    return lines


def _mos_ports(params):
    names = []
    for drain, gate, source in _mos_terminals(params).values():
        for net in (gate, drain, source):
            if net not in names and net != _mos_supply(params):
                names.append(net)
    return names + [_mos_supply(params)]


BLOCK_PORTS = {
    "delay_cell": ["INP", "INN", "OUTP", "OUTN", "VCTRL", "VBN", "VBP", "VDD", "VSS"],
    "bias":       ["IBIAS", "VBN", "VBP", "VDD", "VSS"],
}
INLINE = ("mirror", "mos_pair", "cross_pair", "mos_array")


def block(params, subcells):
    # Transistor arrays are written in place, so that benches can name their
    # devices (Xntail_3); the capacitor arrays stay sub-circuits.
    lines = []
    for key, cells in subcells.items():
        for index, sub in enumerate(cells):
            name = f"X{key}" if len(cells) == 1 else f"X{key}{index}"
            if sub["generator"] in INLINE:
                lines += [line.replace("X", f"{name}_", 1) for line in mos_array(sub)]
            else:
                lines.append(f"{name} {' '.join(ports(sub))} {sub['cell']}")
    return lines


WRITERS = {"varactor_bank": varactor_bank, "mim_array": mim_array, "mirror": mos_array,
           "mos_pair": mos_array, "cross_pair": mos_array, "mos_array": mos_array,
           "delay_cell": block, "bias": block}


def subcircuit(params, source="params", subcells=None):
    """Subcircuit text; a block also takes {key: [sub-cell parameter sets]}."""
    cell = params["cell"]
    writer = WRITERS[params["generator"]]
    body = writer(params, subcells) if subcells else writer(params)
    text = [f"* {cell}: written by tincap.netlist from {source}",
            f".subckt {cell} {' '.join(ports(params))}"]
    text += body
    text += [f".ends {cell}", ""]
    return "\n".join(text)
