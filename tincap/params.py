# ----------------------------------------------------------------------------
# params.py   parameter-set reading and checking
# ----------------------------------------------------------------------------
"""Reads a cell's YAML parameter set, fills defaults and refuses bad ones."""

import copy
import pathlib

import yaml

from . import tech


class ParamError(Exception):
    """A parameter set that cannot be built; str() is the one-line message."""

    def __init__(self, path, key, why):
        super().__init__(f"{path}: {key}: {why}")
        self.path = str(path)
        self.key = key


# ============================================================================
# Generator defaults
# ============================================================================

DEFAULTS = {
    "varactor_bank": {
        "unit": {"w": 5.0, "l": 0.5},
        "fingers": 1,
        "pattern": ["ABBA", "BAAB"],
        "dummy_ring": 1,
        "guard_ring": {"type": "ptap", "width": 0.41},
        "tap_pitch": 0.5,
        "nets": {"A": "OUTP", "B": "OUTN", "D": "VCTRL"},
    },
    "mim_array": {
        "unit": {"w": 5.0, "l": 5.0},
        "fingers": 1,
        "pattern": ["AAAA", "ABBA", "ABBA", "AAAA"],
        "dummy_ring": 1,
        "guard_ring": {"type": "ptap", "width": 0.41},
        "tap_pitch": 0.5,
        "nets": {"A": "BOTA", "B": "BOTB", "D": "VSS", "TOP": "TOP"},
    },
}

MOS_DEFAULTS = {
    "unit": {"w": 2.0, "l": 0.5},
    "fingers": 1,
    "dummy_ring": 1,
    "guard_ring": {"type": "ptap", "width": 0.41},
    "tap_pitch": 0.5,
    "form": "rows",
    "row_ends": "any",
}
DEFAULTS["mirror"] = dict(MOS_DEFAULTS, device="nfet_01v8_lvt", pattern=["ORO", "ORO"], nets={
    "R": {"d": "IN", "g": "IN", "s": "VSS"}, "O": {"d": "OUT", "g": "IN", "s": "VSS"}, "D": "VSS"})
DEFAULTS["mos_pair"] = dict(MOS_DEFAULTS, device="nfet_01v8_lvt", pattern=["ABBA", "BAAB"], nets={
    "A": {"d": "OUTN", "g": "INP", "s": "TAIL"}, "B": {"d": "OUTP", "g": "INN", "s": "TAIL"}, "D": "VSS"})
DEFAULTS["cross_pair"] = dict(MOS_DEFAULTS, device="pfet_01v8_lvt", pattern=["ABBA", "BAAB"], nets={
    "A": {"d": "OUTN", "g": "OUTP", "s": "VDD"}, "B": {"d": "OUTP", "g": "OUTN", "s": "VDD"}, "D": "VDD"})
DEFAULTS["mos_array"] = dict(MOS_DEFAULTS, device="nfet_01v8_lvt", pattern=["T"], nets={
    "T": {"d": "DRAIN", "g": "GATE", "s": "VSS"}, "D": "VSS"})
MOS_GENERATORS = ("mirror", "mos_pair", "cross_pair", "mos_array")

REQUIRED = ("cell", "generator")
KNOWN = ("cell", "generator", "device", "unit", "fingers", "pattern", "dummy_ring",
         "guard_ring", "tap_pitch", "nets", "form", "row_ends")
FORMS = ("rows", "islands")
ROW_ENDS = ("any", "source")

# smallest legal values, um, with the rule that sets each
MOS_LIMITS = {
    # device           w min  l min  l max  rule or model range
    "nfet_01v8_lvt": (0.42, 0.35, None, "project rule, L of lvt devices"),
    "pfet_01v8_lvt": (0.42, 0.35, None, "project rule, L of lvt devices"),
    "nfet_03v3_nvt": (0.42, 0.5, 0.905, "nfet_03v3_nvt model range to 0.908 um, on the 5 nm grid"),
}
MINIMUM = {
    "varactor_bank": {"w": (tech.VAR_MIN_W / 1000, "var.2"), "l": (tech.VAR_MIN_L / 1000, "var.1")},
    "mim_array": {"w": (tech.MIM_MIN_W / 1000, "capm.1"), "l": (tech.MIM_MIN_W / 1000, "capm.1")},
}
# the arrays sit on the substrate, so their ring must tie it
RING_TYPES = {"varactor_bank": ("ptap",), "mim_array": ("ptap",),
              "mirror": ("ptap", "ntap"), "mos_pair": ("ptap", "ntap"),
              "cross_pair": ("ptap", "ntap"), "mos_array": ("ptap", "ntap")}
TAP_PITCH_MIN = 0.36      # mcon width plus spacing along a ring
RING_WIDTH_MIN = 0.41     # licon plus tap enclosure on both sides


# ============================================================================
# Reading
# ============================================================================

def load(path):
    """Read and check one parameter set; returns the filled dict or raises ParamError."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParamError(path, "file", f"cannot be read ({error.strerror})") from None
    try:
        raw = yaml.safe_load(text)
    except yaml.YAMLError as error:
        raise ParamError(path, "file", f"is not YAML ({str(error).splitlines()[0]})") from None
    if not isinstance(raw, dict):
        raise ParamError(path, "file", "is not a mapping of keys")
    return check(raw, path)


def check(raw, path="<params>"):
    for key in REQUIRED:
        if key not in raw:
            raise ParamError(path, key, "required key is missing")
    if isinstance(raw["generator"], str) and raw["generator"] in BLOCKS:
        return _check_block(raw, path)
    for key in raw:
        if key not in KNOWN:
            raise ParamError(path, key, "unknown key")
    generator = raw["generator"]
    if not isinstance(generator, str) or generator not in DEFAULTS:
        raise ParamError(path, "generator", f"unknown generator '{generator}'")
    cell = raw["cell"]
    if not isinstance(cell, str) or not cell.startswith("tincap_") or not cell.isidentifier():
        raise ParamError(path, "cell", f"'{cell}' is not a tincap_* cell name")

    params = copy.deepcopy(DEFAULTS[generator])
    for key, value in raw.items():
        if isinstance(params.get(key), dict) and not isinstance(value, dict):
            raise ParamError(path, key, "must be a mapping")
        if isinstance(value, dict) and isinstance(params.get(key), dict):
            for sub in value:
                if key != "nets" and sub not in params[key]:
                    raise ParamError(path, f"{key}.{sub}", "unknown key")
            if key == "nets":
                params[key] = dict(value)
            else:
                params[key].update(value)
        else:
            params[key] = value

    if generator in MOS_GENERATORS:
        _check_mos(params, path)
    else:
        if "device" in raw:
            raise ParamError(path, "device", f"a {generator} draws its own device")
        for key in ("form", "row_ends"):
            if key in raw:
                raise ParamError(path, key, f"a {generator} has no transistor rows")
        _check_unit(params, generator, path)
    _check_pattern(params, path, mos=generator in MOS_GENERATORS)
    _check_ring(params, generator, path)
    return params


def _number(value, path, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamError(path, key, f"'{value}' is not a number")
    return float(value)


def _check_unit(params, generator, path):
    for dim, (least, rule) in MINIMUM[generator].items():
        value = _number(params["unit"].get(dim), path, f"unit.{dim}")
        if value < least - 1e-9:
            raise ParamError(path, f"unit.{dim}",
                             f"{value:g} um is below the kit minimum of {least:g} um ({rule})")
        if abs(value * 1000 - tech.snap(value * 1000)) > 1e-6:
            raise ParamError(path, f"unit.{dim}", f"{value:g} um is off the 5 nm grid")
    fingers = params["fingers"]
    if fingers != 1:
        raise ParamError(path, "fingers", f"{fingers}: these arrays draw one finger per unit")


def _check_mos(params, path):
    device = params["device"]
    if not isinstance(device, str) or device not in MOS_LIMITS:
        raise ParamError(path, "device", f"'{device}' is not one of {', '.join(MOS_LIMITS)}")
    w_min, l_min, l_max, rule = MOS_LIMITS[device]
    width = _number(params["unit"].get("w"), path, "unit.w")
    length = _number(params["unit"].get("l"), path, "unit.l")
    if width < w_min - 1e-9:
        raise ParamError(path, "unit.w", f"{width:g} um is below {w_min:g} um for {device}")
    if length < l_min - 1e-9:
        raise ParamError(path, "unit.l", f"{length:g} um is below {l_min:g} um ({rule})")
    if l_max is not None and length > l_max + 1e-9:
        raise ParamError(path, "unit.l", f"{length:g} um is above {l_max:g} um ({rule})")
    for dim, value in (("w", width), ("l", length)):
        if abs(value * 1000 - tech.snap(value * 1000)) > 1e-6:
            raise ParamError(path, f"unit.{dim}", f"{value:g} um is off the 5 nm grid")
    if params["form"] not in FORMS:
        raise ParamError(path, "form", f"'{params['form']}' is not rows or islands")
    if params["row_ends"] not in ROW_ENDS:
        raise ParamError(path, "row_ends", f"'{params['row_ends']}' is not any or source")
    if params["row_ends"] != "any" and params["form"] != "rows":
        raise ParamError(path, "row_ends", "only a row-form array has row ends")
    fingers = params["fingers"]
    if isinstance(fingers, bool) or not isinstance(fingers, int) or not 1 <= fingers <= 8:
        raise ParamError(path, "fingers", f"'{fingers}' must be a whole number from 1 to 8")
    power = "VSS" if device.startswith("nfet") else "VDD"
    if params["nets"].get("D") != power:
        raise ParamError(path, "nets.D", f"dummies of a {device} array sit on {power}")
    ring = params["guard_ring"].get("type")
    if ring != ("ptap" if power == "VSS" else "ntap"):
        raise ParamError(path, "guard_ring.type", f"a {device} array takes a "
                         f"{'ptap' if power == 'VSS' else 'ntap'} ring")


def _check_pattern(params, path, mos=False):
    pattern = params["pattern"]
    if not isinstance(pattern, list) or not pattern or not all(isinstance(r, str) for r in pattern):
        raise ParamError(path, "pattern", "must be a list of rows of unit labels")
    widths = {len(row) for row in pattern}
    if len(widths) != 1 or 0 in widths:
        raise ParamError(path, "pattern", f"is not rectangular (row lengths {sorted(widths)})")
    nets = params["nets"]
    if not isinstance(nets, dict):
        raise ParamError(path, "nets", "must map labels to net names")
    for label in sorted(set("".join(pattern))):
        if label not in nets:
            raise ParamError(path, "pattern", f"label '{label}' has no net in nets")
    active = sorted(set("".join(pattern)) - {"D"})
    for label, net in nets.items():
        if mos and label in active:
            if not isinstance(net, dict) or sorted(net) != ["d", "g", "s"]:
                raise ParamError(path, f"nets.{label}", "must give the d, g and s nets of the unit")
            for terminal, name in net.items():
                if not isinstance(name, str) or not name.isidentifier():
                    raise ParamError(path, f"nets.{label}.{terminal}", f"'{name}' is not a net name")
        elif not isinstance(net, str) or not net.isidentifier():
            raise ParamError(path, f"nets.{label}", f"'{net}' is not a net name")
    if not active:
        raise ParamError(path, "pattern", "holds no unit other than the dummy D")
    ring = params["dummy_ring"]
    if isinstance(ring, bool) or not isinstance(ring, int) or ring < 1:
        raise ParamError(path, "dummy_ring", f"'{ring}' must be a whole number of at least 1")
    if mos:
        inner = "".join(pattern)
        if params["form"] == "rows" and "D" in inner:
            raise ParamError(path, "pattern", "a row-form array holds dummies in its ring only; "
                             "use form: islands")
        return
    # A filter capacitor may take its top plate on the dummy net (its rail).
    owner = {}
    shared_top = "TOP" in nets and "D" in nets and nets["TOP"] == nets["D"]
    for label in active + [key for key in ("D", "TOP") if key in nets and not (key == "TOP" and shared_top)]:
        net = nets[label]
        if net in owner:
            raise ParamError(path, f"nets.{label}", f"'{net}' is already the net of {owner[net]}")
        owner[net] = label


def _check_ring(params, generator, path):
    ring = params["guard_ring"]
    if ring.get("type") not in ("ptap", "ntap"):
        raise ParamError(path, "guard_ring.type", f"'{ring.get('type')}' is not ptap or ntap")
    if ring["type"] not in RING_TYPES[generator]:
        raise ParamError(path, "guard_ring.type",
                         f"'{ring['type']}' would leave the substrate of a {generator} untied; use ptap")
    width = _number(ring.get("width"), path, "guard_ring.width")
    if width < RING_WIDTH_MIN - 1e-9:
        raise ParamError(path, "guard_ring.width",
                         f"{width:g} um is below {RING_WIDTH_MIN} um (licon.1 with tap enclosure)")
    pitch = _number(params["tap_pitch"], path, "tap_pitch")
    if pitch < TAP_PITCH_MIN - 1e-9:
        raise ParamError(path, "tap_pitch",
                         f"{pitch:g} um is below {TAP_PITCH_MIN} um (ct.2 contact pitch)")
    for key, value in (("guard_ring.width", width), ("tap_pitch", pitch)):
        if abs(value * 1000 - tech.snap(value * 1000)) > 1e-6:
            raise ParamError(path, key, f"{value:g} um is off the 5 nm grid")


# ============================================================================
# Patterns
# ============================================================================

def full_pattern(params):
    """Pattern rows, bottom row first, padded with dummy rings."""
    ring = params["dummy_ring"]
    rows = list(reversed(params["pattern"]))
    width = len(rows[0]) + 2 * ring
    padded = ["D" * width for _ in range(ring)]
    padded += ["D" * ring + row + "D" * ring for row in rows]
    padded += ["D" * width for _ in range(ring)]
    return padded


def active_labels(params):
    return sorted({label for row in params["pattern"] for label in row if label != "D"})


def ring_net(params):
    return tech.RING_SUPPLY[params["guard_ring"]["type"]]


# ============================================================================
# Transistor rows
# ============================================================================
# In the row form every row of the padded pattern is one strip of diffusion,
# cut only where two neighbouring units have no net in common at the column
# between them. The cuts are the same in every row and mirror-symmetric, so
# that the finger positions stay one common-centroid grid.

def _columns(terminals, fingers, flipped):
    """Column nets of one unit, left to right: source first unless flipped."""
    drain, source = terminals
    first, second = (drain, source) if flipped else (source, drain)
    return [first if index % 2 == 0 else second for index in range(fingers + 1)]


def _orient(units, fingers, supply, cuts=None, sources=False):
    """Least-cost orientation of a run of active units, each (drain, source).

    With cuts None, cutting between two units costs one step and the cuts
    are returned; with a set of cuts, the units may meet only where no cut
    lies. Each end of the run away from the supply costs a tenth of a step,
    because the dummy beyond it then joins that net. With sources, an end on
    a unit's drain costs more than any cuts, so the row ends sit on a source
    or the supply.
    Returns (flips, cuts) with cuts as indices k of a cut after unit k."""
    infinite = float("inf")
    drain_end = 10.0 * len(units) if sources else 0.1

    def end_cost(unit, net):
        return 0.0 if net == supply else drain_end if net == unit[0] and net != unit[1] else 0.1

    best = [[(end_cost(units[0], _columns(units[0], fingers, flip)[0]), [flip], [])
             for flip in (False, True)]]
    for index in range(1, len(units)):
        step = []
        for flip in (False, True):
            left = _columns(units[index], fingers, flip)[0]
            options = []
            for cost, flips, found in best[-1]:
                right = _columns(units[index - 1], fingers, flips[-1])[-1]
                if cuts is None:
                    cut = right != left
                    extra = 1.0 if cut else 0.0
                else:
                    cut = index - 1 in cuts
                    extra = 0.0 if cut or right == left else infinite
                options.append((cost + extra, flips + [flip], found + ([index - 1] if cut else [])))
            step.append(min(options, key=lambda option: option[0]))
        best.append(step)
    finals = []
    for cost, flips, found in best[-1]:
        last = _columns(units[-1], fingers, flips[-1])[-1]
        finals.append((cost + end_cost(units[-1], last), flips, found))
    cost, flips, found = min(finals, key=lambda option: option[0])
    if cost == infinite:
        raise ValueError("a row cannot be joined across the given cuts")
    return flips, set(found)


def row_plan(params):
    """Rows of a row-form transistor array, bottom row first.

    Returns (cuts, rows): cuts holds every k with a diffusion cut between
    slots k and k + 1 of a row, and rows gives per slot its label and its
    column nets left to right. A dummy slot has every column on the supply
    except one it shares with an active neighbour."""
    rows = full_pattern(params)
    ring = params["dummy_ring"]
    fingers = params["fingers"]
    supply = "VSS" if params["device"].startswith("nfet") else "VDD"
    nets = params["nets"]
    slots = len(rows[0])
    sources = params.get("row_ends") == "source"

    def actives(row):
        return [(nets[label]["d"], nets[label]["s"]) for label in row[ring:slots - ring]]

    # cuts that any row needs, mirrored, shifted to slot indices
    cuts = set()
    for row in rows[ring:len(rows) - ring]:
        _, found = _orient(actives(row), fingers, supply, sources=sources)
        cuts |= {ring + k for k in found}
    cuts |= {slots - 2 - k for k in cuts}

    planned = []
    for row in rows:
        columns = [[supply] * (fingers + 1) for _ in row]
        if any(label != "D" for label in row):
            inner = {k - ring for k in cuts}
            flips, _ = _orient(actives(row), fingers, supply, inner, sources)
            for index, flip in enumerate(flips):
                columns[ring + index] = _columns(actives(row)[index], fingers, flip)
            columns[ring - 1][-1] = columns[ring][0]
            columns[slots - ring][0] = columns[slots - ring - 1][-1]
        planned.append(list(zip(row, columns)))
    return sorted(cuts), planned


# ============================================================================
# Blocks
# ============================================================================
# A block names its sub-cells by cell name. Each key takes the generators
# listed and either one name or a list of exactly the count given.

BLOCKS = {
    "delay_cell": {
        "ntail":  (MOS_GENERATORS, 1),
        "npair":  (("mos_pair",), 1),
        "nkeeper": (("cross_pair",), 1),
        "pkeeper": (("cross_pair",), 1),
        "ppair":  (("mos_pair",), 1),
        "ptail":  (MOS_GENERATORS, 1),
        "banks":  (("varactor_bank",), 2),
    },
    "bias": {
        "nref":    (("mirror",), 1),
        "pref":    (MOS_GENERATORS, 1),
        "nfilter": (MOS_GENERATORS, 1),
        "pfilter": (MOS_GENERATORS, 1),
        "ncap":    (("mim_array",), 1),
        "pcap":    (("mim_array",), 1),
    },
}


def _check_block(raw, path):
    generator = raw["generator"]
    keys = BLOCKS[generator]
    for key in raw:
        if key not in REQUIRED and key not in keys:
            raise ParamError(path, key, "unknown key")
    cell = raw["cell"]
    if not isinstance(cell, str) or not cell.startswith("tincap_") or not cell.isidentifier():
        raise ParamError(path, "cell", f"'{cell}' is not a tincap_* cell name")
    params = {"cell": cell, "generator": generator}
    for key, (_, count) in keys.items():
        if key not in raw:
            raise ParamError(path, key, "required key is missing")
        names = raw[key] if count > 1 else [raw[key]]
        if not isinstance(names, list) or len(names) != count:
            raise ParamError(path, key, f"must name {count} cells in a list" if count > 1
                             else "must name one cell")
        for name in names:
            if not isinstance(name, str) or not name.startswith("tincap_") or not name.isidentifier():
                raise ParamError(path, key, f"'{name}' is not a tincap_* cell name")
            if name == cell:
                raise ParamError(path, key, f"'{name}' is the block itself")
        params[key] = raw[key] if count == 1 else list(names)
    return params


def subcells(params):
    """[(key, cell name)] of a block in key order, one entry per placed sub-cell; [] for a primitive."""
    keys = BLOCKS.get(params["generator"], {})
    found = []
    for key, (_, count) in keys.items():
        names = params[key] if count > 1 else [params[key]]
        found += [(key, name) for name in names]
    return found


def grouped(params, table):
    """{key: [table[name], ...]} over a block's sub-cells, in the order they are named."""
    found = {}
    for key, name in subcells(params):
        found.setdefault(key, []).append(table[name])
    return found


def ordered(sets):
    """Sort [(path, params)] so that every sub-cell comes before the blocks that place it.

    A sub-cell missing from the sets, of a generator its key does not take, or
    a block that places itself through other blocks is refused."""
    by_cell = {p["cell"]: (path, p) for path, p in sets}
    for path, p in sets:
        for key, name in subcells(p):
            if name not in by_cell:
                raise ParamError(path, key, f"'{name}' is not a parameter set of this build")
            allowed = BLOCKS[p["generator"]][key][0]
            if by_cell[name][1]["generator"] not in allowed:
                raise ParamError(path, key, f"'{name}' is a {by_cell[name][1]['generator']}, "
                                 f"not a {' or '.join(allowed)}")
    done, result = set(), []

    def visit(path, p, trail):
        if p["cell"] in done:
            return
        if p["cell"] in trail:
            cycle = " -> ".join(trail[trail.index(p["cell"]):] + [p["cell"]])
            raise ParamError(path, "cell", f"places itself ({cycle})")
        for _, name in subcells(p):
            visit(*by_cell[name], trail + [p["cell"]])
        done.add(p["cell"])
        result.append((path, p))

    for path, p in sets:
        visit(path, p, [])
    return result
