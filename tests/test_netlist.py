# ----------------------------------------------------------------------------
# test_netlist.py   transistor-array subcircuits against their parameter sets
# ----------------------------------------------------------------------------

import collections
import pathlib

import pytest
import yaml

from tincap import netlist, params

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
CASES = ROOT / "tests" / "cases" / "params" / "netlist"
MIRROR = "params/tincap_mirror_n.yaml"
MOS_SETS = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "params").glob("*.yaml")
                  if params.load(path)["generator"] in params.MOS_GENERATORS)
MODEL = "sky130_fd_pr__nfet_01v8_lvt"


def instances(text):
    return [line.split() for line in text.splitlines() if line[:1].upper() == "X"]


def subckt_ports(text):
    heads = [line.split() for line in text.splitlines() if line.lower().startswith(".subckt")]
    assert len(heads) == 1, text
    return heads[0][2:]


def lef_pins(cell):
    words = [line.split() for line in (BUILD / "lef" / f"{cell}.lef").read_text().splitlines()]
    return [line[1] for line in words if line[:1] == ["PIN"]]


def mirror(fingers):
    raw = yaml.safe_load((ROOT / MIRROR).read_text())
    raw["fingers"] = fingers
    return params.check(raw, MIRROR)


# ============================================================================
# Mirror default set
# ============================================================================
# ORO over ORO in one ring of dummies: 4 rows of 5 units, 2 R, 4 O, 14 D.

def test_mirror_view_is_the_netlist_of_its_set():
    built = (BUILD / "spice" / "tincap_mirror_n.spice").read_text()
    written = netlist.subcircuit(params.load(ROOT / MIRROR), source=MIRROR)
    assert built.splitlines()[1:] == written.splitlines()[1:]


@pytest.mark.parametrize("fingers", [1, 3])
def test_mirror_one_instance_per_finger(fingers):
    lines = instances(netlist.subcircuit(mirror(fingers)))
    assert len(lines) == 20 * fingers
    assert len({line[0] for line in lines}) == len(lines)
    for line in lines:
        assert len(line) == 8, line
        assert line[5] == MODEL
        assert line[6:] == ["w=2", "l=0.5"]


@pytest.mark.parametrize("fingers", [1, 3])
def test_mirror_has_no_multiplier(fingers):
    for line in instances(netlist.subcircuit(mirror(fingers))):
        assert not any(word.lower().startswith("m=") for word in line), line


@pytest.mark.parametrize("fingers", [1, 3])
def test_mirror_terminals(fingers):
    lines = instances(netlist.subcircuit(mirror(fingers)))
    terminals = collections.Counter(tuple(line[1:5]) for line in lines)
    assert terminals == {
        ("IN", "IN", "VSS", "VSS"):   2 * fingers,
        ("OUT", "IN", "VSS", "VSS"):  4 * fingers,
        ("VSS", "VSS", "VSS", "VSS"): 14 * fingers,
    }


def test_mirror_ports_follow_lef_pins():
    text = (BUILD / "spice" / "tincap_mirror_n.spice").read_text()
    assert subckt_ports(text) == ["IN", "OUT", "VSS"]
    assert lef_pins("tincap_mirror_n") == subckt_ports(text)


# ============================================================================
# Pfet pair and mirror
# ============================================================================
# Both sit in the nwell of their ntap ring, so every bulk and every dummy
# gate and source is on VDD. The pair is ABBA over BAAB in one ring of
# dummies: 4 rows of 6 units, 4 A, 4 B, 16 D, of which the four at the ends
# of the active rows share a drain column with the unit beside them.

PFET = "sky130_fd_pr__pfet_01v8_lvt"
PFET_SETS = ["params/tincap_pair_p.yaml", "params/tincap_mirror_p.yaml"]


@pytest.mark.parametrize("path", PFET_SETS)
def test_pfet_view_is_the_netlist_of_its_set(path):
    cell = pathlib.Path(path).stem
    built = (BUILD / "spice" / f"{cell}.spice").read_text()
    written = netlist.subcircuit(params.load(ROOT / path), source=path)
    assert built.splitlines()[1:] == written.splitlines()[1:]


def test_pfet_pair_bulk_and_dummies_on_vdd():
    lines = instances((BUILD / "spice" / "tincap_pair_p.spice").read_text())
    assert len(lines) == 24
    for line in lines:
        assert len(line) == 8, line
        assert line[4] == "VDD", line
        assert line[5] == PFET
        assert line[6:] == ["w=4", "l=0.35"]
    terminals = collections.Counter(tuple(line[1:5]) for line in lines)
    assert terminals == {
        ("OUTN", "INP", "TAIL", "VDD"): 4,
        ("OUTP", "INN", "TAIL", "VDD"): 4,
        ("VDD", "VDD", "VDD", "VDD"):   12,
        ("OUTN", "VDD", "VDD", "VDD"):  2,
        ("OUTP", "VDD", "VDD", "VDD"):  2,
    }


def test_pfet_mirror_terminals():
    lines = instances((BUILD / "spice" / "tincap_mirror_p.spice").read_text())
    assert {line[5] for line in lines} == {PFET}
    terminals = collections.Counter(tuple(line[1:5]) for line in lines)
    assert terminals == {
        ("IN", "IN", "VDD", "VDD"):   2,
        ("OUT", "IN", "VDD", "VDD"):  4,
        ("VDD", "VDD", "VDD", "VDD"): 14,
    }


@pytest.mark.parametrize("cell, ports", [
    ("tincap_pair_p",   ["INP", "OUTN", "TAIL", "INN", "OUTP", "VDD"]),
    ("tincap_mirror_p", ["IN", "OUT", "VDD"]),
])
def test_pfet_ports_follow_lef_pins(cell, ports):
    text = (BUILD / "spice" / f"{cell}.spice").read_text()
    assert subckt_ports(text) == ports
    assert lef_pins(cell) == ports


# ============================================================================
# Every transistor array
# ============================================================================
# The arrays hold no inner node, so every net an instance touches is a port.

PORT_SETS = MOS_SETS + [
    str((CASES / "tincap_follower_n.yaml").relative_to(ROOT)),
    str((CASES / "tincap_follower_p.yaml").relative_to(ROOT)),
]


def test_transistor_sets_present():
    assert [pathlib.Path(path).stem for path in MOS_SETS] == [
        "tincap_bias_nfilter", "tincap_bias_nref", "tincap_bias_pfilter", "tincap_bias_pref",
        "tincap_cross_p", "tincap_delay_nkeeper", "tincap_delay_npair", "tincap_delay_ntail",
        "tincap_delay_pkeeper", "tincap_delay_ppair", "tincap_delay_ptail",
        "tincap_mirror_n", "tincap_mirror_p", "tincap_pair_n", "tincap_pair_nvt", "tincap_pair_p"]


@pytest.mark.parametrize("path", PORT_SETS)
def test_every_instance_net_is_a_port(path):
    text = netlist.subcircuit(params.load(ROOT / path), source=path)
    ports = subckt_ports(text)
    assert len(set(ports)) == len(ports)
    touched = {net for line in instances(text) for net in line[1:5]}
    assert touched - set(ports) == set()


def in_form(path, form):
    raw = yaml.safe_load((ROOT / path).read_text())
    raw["form"] = form
    if form == "islands":
        raw.pop("row_ends", None)
    return params.check(raw, path)


@pytest.mark.parametrize("form", ["islands", "rows"])
@pytest.mark.parametrize("path", MOS_SETS)
def test_instances_follow_pattern(path, form):
    cell_params = in_form(path, form)
    ring = cell_params["dummy_ring"]
    pattern = cell_params["pattern"]
    fingers = cell_params["fingers"]
    supply = "VSS" if cell_params["device"].startswith("nfet") else "VDD"
    total = (len(pattern) + 2 * ring) * (len(pattern[0]) + 2 * ring)
    dummies = (total - len("".join(pattern).replace("D", ""))) * fingers
    expected = collections.Counter()
    for label in "".join(pattern).replace("D", ""):
        nets = cell_params["nets"][label]
        expected[(nets["d"], nets["g"], nets["s"], supply)] += fingers

    lines = instances(netlist.subcircuit(cell_params))
    found = collections.Counter(tuple(line[1:5]) for line in lines)
    beside = collections.Counter({key: count for key, count in found.items()
                                  if key[1:] == (supply,) * 3 and key[0] != supply})
    if form == "islands":
        expected[(supply,) * 4] = dummies
        assert found == expected
    else:
        # a row-end dummy finger joins the net of the column it shares
        sd_nets = {cell_params["nets"][label][t] for label in "".join(pattern) for t in ("d", "s")}
        assert set(drain for drain, *_ in beside) <= sd_nets
        assert sum(beside.values()) <= 2 * len(pattern)
        assert found[(supply,) * 4] + sum(beside.values()) == dummies
        assert found - beside - collections.Counter({(supply,) * 4: dummies}) == expected
    unit = cell_params["unit"]
    for line in lines:
        assert line[5] == "sky130_fd_pr__" + cell_params["device"]
        assert line[6:] == [f"w={unit['w']:g}", f"l={unit['l']:g}"]


# ============================================================================
# Row form
# ============================================================================
# A row-end dummy joins the column it shares with the unit beside it, so a
# pair whose units end on their drains puts one dummy on each output per row;
# the delay cell's pairs and keepers end their rows on a source instead.

@pytest.mark.parametrize("path, beside", [
    ("params/tincap_pair_p.yaml", {"OUTN": 2, "OUTP": 2}),
    ("params/tincap_delay_npair.yaml", {"TN": 2}),
    ("params/tincap_delay_ppair.yaml", {"TP": 2}),
    ("params/tincap_delay_nkeeper.yaml", {"KN": 2}),
    ("params/tincap_delay_pkeeper.yaml", {}),
    ("params/tincap_pair_nvt.yaml", {"TAIL": 4}),
    ("params/tincap_bias_nfilter.yaml", {"IBIAS": 1, "VBN": 1}),
    ("params/tincap_mirror_n.yaml", {}),
    ("params/tincap_delay_ntail.yaml", {}),
    ("params/tincap_delay_ptail.yaml", {}),
])
def test_row_end_dummies_join_their_neighbours(path, beside):
    cell_params = params.load(ROOT / path)
    supply = "VSS" if cell_params["device"].startswith("nfet") else "VDD"
    lines = instances(netlist.subcircuit(cell_params))
    found = collections.Counter(line[1] for line in lines if line[2:5] == [supply] * 3 and line[1] != supply)
    assert found == beside


def test_row_form_is_the_default():
    assert params.load(ROOT / "params/tincap_pair_p.yaml")["form"] == "rows"
    assert in_form("params/tincap_pair_p.yaml", "islands")["form"] == "islands"
