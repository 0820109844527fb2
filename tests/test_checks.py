# ----------------------------------------------------------------------------
# test_checks.py   replication, matching and ring checks on small cells
# ----------------------------------------------------------------------------
import collections
import pathlib
import sys

import klayout.db as kdb
import pytest

from tincap import checks, netlist, tech
from tincap import params as paramsets

from cases import check_cells as cells

ROOT = pathlib.Path(__file__).resolve().parents[1]
PARAMS = sorted(str(p) for p in (ROOT / "params").glob("*.yaml"))
UNIT = 5000


def sizes_um(found, net):
    return [(u.size[0] / 1000, u.size[1] / 1000) for u in found if u.net == net]


def with_ring(rows):
    edge = "D" * (len(rows[0]) + 2)
    return [edge] + [f"D{row}D" for row in rows] + [edge]


def mim_cell(path, sizes, nets):
    sketch = cells.Sketch()
    cells.mim_row(sketch, sizes, nets)
    return sketch.write(path)


# ============================================================================
# Replication
# ============================================================================
# Worked example of CMOS Analog Circuit Design, Lecture 06: Capacitors,
# sections Process Bias on Capacitors and Replication Principle (um).

LENGTH = 2.0
BIAS = 0.1
W1 = 2.0
W2 = 4.0


def lecture_ratio(width2, width1):
    return (LENGTH - 2 * BIAS) * (width2 - 2 * BIAS) / ((LENGTH - 2 * BIAS) * (width1 - 2 * BIAS))


def test_lecture_wide_unit_is_biased_and_rejected(tmp_path):
    path = mim_cell(tmp_path / "lecture.gds",
                    [(tech.um(W1), tech.um(LENGTH)), (tech.um(W2), tech.um(LENGTH))], ["C1", "C2"])
    found = checks.units(path, "mim")
    assert sorted((u.net, u.other) for u in found) == [("C1", "TOP"), ("C2", "TOP")]
    assert sizes_um(found, "C2") == [(W2, LENGTH)]

    # 3.8/1.8 in the lecture, 5.6 % over the ideal 2
    ratio = checks.biased_ratio(sizes_um(found, "C2"), sizes_um(found, "C1"), BIAS)
    ideal = W2 / W1
    assert ratio == pytest.approx(lecture_ratio(W2, W1))
    assert ratio / ideal - 1 == pytest.approx(lecture_ratio(W2, W1) / ideal - 1)
    assert ratio > ideal

    ok, message = checks.replication(found, "VSS")
    assert not ok
    assert "units differ" in message


def test_lecture_replicated_units_give_exact_ratio(tmp_path):
    unit = (tech.um(W1), tech.um(LENGTH))
    path = mim_cell(tmp_path / "replicated.gds", [unit, unit, unit], ["C2", "C1", "C2"])
    found = checks.units(path, "mim")
    numerator, denominator = sizes_um(found, "C2"), sizes_um(found, "C1")
    assert checks.biased_ratio(numerator, denominator, BIAS) == len(numerator) / len(denominator)
    assert checks.replication(found, "VSS")[0]


def test_equal_units_pass(tmp_path):
    path = mim_cell(tmp_path / "equal.gds", [(UNIT, UNIT)] * 4, ["A", "B", "B", "A"])
    ok, message = checks.replication(checks.units(path, "mim"), "VSS")
    assert ok, message


@pytest.mark.parametrize("step", [5, -5], ids=["wider", "narrower"])
@pytest.mark.parametrize("place", ["first", "last"])
def test_unit_off_by_one_grid_step_fails(tmp_path, step, place):
    sizes = [(UNIT, UNIT)] * 4
    sizes[1] = (UNIT + step, UNIT)
    path = mim_cell(tmp_path / "odd.gds", sizes, ["A", "B", "B", "A"])
    found = checks.units(path, "mim")
    odd = [u for u in found if u.size[0] != UNIT]
    assert len(odd) == 1
    rest = [u for u in found if u is not odd[0]]
    ordered = odd + rest if place == "first" else rest + odd

    ok, message = checks.replication(ordered, "VSS")
    assert not ok
    assert f"({odd[0].centre[0] / 1000:.3f}, {odd[0].centre[1] / 1000:.3f})" in message


def test_altered_periphery_with_same_area_fails(tmp_path):
    path = mim_cell(tmp_path / "periphery.gds",
                    [(UNIT, UNIT), (tech.um(4.0), tech.um(6.25)), (UNIT, UNIT)], ["A", "B", "A"])
    found = checks.units(path, "mim")
    assert len({u.area for u in found}) == 1
    assert len({u.perimeter for u in found}) == 2
    ok, message = checks.replication(found, "VSS")
    assert not ok
    assert "perimeters" in message


# ============================================================================
# Matching
# ============================================================================

COLUMNS = with_ring(["ABBA", "ABBA"])
ROWS = with_ring(["AA", "BB", "BB", "AA"])


def test_common_centroid_array_passes():
    ok, message = checks.matching(cells.grid(COLUMNS), "VSS")
    assert ok, message


# Group A holds 4 units and 2 of them sit in column (row) 1, so moving that
# column (row) by 2d moves A's centroid by d.
@pytest.mark.parametrize("offset, passes", [(1, True), (2, False)])
@pytest.mark.parametrize("axis", ["x", "y"])
def test_centroid_offset_limit(axis, offset, passes):
    if axis == "x":
        found = cells.grid(COLUMNS, column_shift={1: 2 * offset})
    else:
        found = cells.grid(ROWS, row_shift={1: 2 * offset})
    ok, message = checks.matching(found, "VSS")
    assert ok == passes, message
    if not passes:
        assert f"in {axis} differ by {offset:.1f} nm" in message


def test_common_centroid_in_x_only_fails():
    ok, message = checks.matching(cells.grid(with_ring(["AAAA", "BBBB"])), "VSS")
    assert not ok
    assert "in y differ" in message


def test_common_centroid_in_y_only_fails():
    ok, message = checks.matching(cells.grid(with_ring(["AB", "AB"])), "VSS")
    assert not ok
    assert "in x differ" in message


@pytest.mark.parametrize("row, column", [(0, 0), (0, 2), (2, 0), (3, 5)], ids=["corner", "top", "side", "far_corner"])
def test_missing_dummy_ring_unit_fails(row, column):
    pattern = list(COLUMNS)
    pattern[row] = pattern[row][:column] + "." + pattern[row][column + 1:]
    ok, message = checks.matching(cells.grid(pattern), "VSS")
    assert not ok
    assert "rectangular array" in message


def test_active_unit_on_outer_ring_fails():
    # A pair in opposite corners keeps A's centroid, so only the ring check can catch it.
    pattern = list(COLUMNS)
    pattern[0] = "A" + pattern[0][1:]
    pattern[-1] = pattern[-1][:-1] + "A"
    ok, message = checks.matching(cells.grid(pattern), "VSS")
    assert not ok
    assert "2 active units on the outer ring" in message


def test_array_without_dummy_ring_fails():
    ok, message = checks.matching(cells.grid(["ABBA", "BAAB"]), "VSS")
    assert not ok
    assert "dummy ring" in message


def placed(offsets):
    found = []
    for net, (x, y) in offsets.items():
        found.append(checks.Unit(net, "TOP", (x, y, x + UNIT, y + UNIT), UNIT * UNIT, 4 * UNIT))
    return found


@pytest.mark.parametrize("offsets, worst", [
    ({"A": (0, 0), "B": (2, 5)}, "5.0 nm"),
    ({"A": (0, 0), "B": (5, 2)}, "5.0 nm"),
    ({"A": (0, 0), "Z": (2, 0), "M": (-5, 0)}, "7.0 nm"),
    ({"A": (0, 0), "M": (0, 3), "Z": (0, -4)}, "7.0 nm"),
], ids=["y_larger", "x_larger", "x_three_groups", "y_three_groups"])
@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_worst_centroid_offset_is_reported(offsets, worst, order):
    found = placed(offsets)
    if order == "reversed":
        found.reverse()
    ok, message = checks.matching(found, "VSS")
    assert not ok
    assert message.endswith(f"differ by {worst}")


# ============================================================================
# Rings
# ============================================================================

def test_closed_ring_passes(tmp_path):
    ok, message = checks.rings(cells.ringed_mim(tmp_path / "ring.gds"), cells.RING_PITCH)
    assert ok, message


def test_ring_broken_for_one_contact_pitch_fails(tmp_path):
    centre = cells.ring_contacts()[4][0]
    gap = (centre - cells.RING_PITCH // 2, centre + cells.RING_PITCH // 2)
    ok, message = checks.rings(cells.ringed_mim(tmp_path / "ring.gds", gap=gap), cells.RING_PITCH)
    assert not ok
    assert "not one closed loop" in message


def test_ring_missing_one_contact_fails(tmp_path):
    contacts = cells.ring_contacts()
    del contacts[20]
    ok, message = checks.rings(cells.ringed_mim(tmp_path / "ring.gds", contacts), cells.RING_PITCH)
    assert not ok
    assert "apart" in message


@pytest.mark.parametrize("pitch, passes", [(cells.RING_PITCH, True), (cells.RING_PITCH - 10, False)],
                         ids=["at_pitch", "10nm_over"])
def test_ring_contact_pitch_limit(tmp_path, pitch, passes):
    ok, message = checks.rings(cells.ringed_mim(tmp_path / "ring.gds"), pitch)
    assert ok == passes, message


def test_ring_contact_moved_10nm_fails(tmp_path):
    contacts = cells.ring_contacts()
    x, y = contacts[5]
    contacts[5] = (x + 10, y)
    ok, message = checks.rings(cells.ringed_mim(tmp_path / "ring.gds", contacts), cells.RING_PITCH)
    assert not ok
    assert "0.510 um apart" in message


@pytest.mark.parametrize("implant, net, passes", [
    ("psdm", "VDD", False),
    ("psdm", None, False),
    ("nsdm", "VSS", False),
    ("nsdm", "VDD", True),
], ids=["ptap_on_vdd", "ptap_unlabelled", "ntap_on_vss", "ntap_on_vdd"])
def test_ring_supply_net(tmp_path, implant, net, passes):
    path = cells.ringed_mim(tmp_path / "ring.gds", implant=implant, net=net)
    ok, message = checks.rings(path, cells.RING_PITCH)
    assert ok == passes, message


def test_unit_outside_ring_fails(tmp_path):
    path = cells.ringed_mim(tmp_path / "ring.gds", unit_at=(cells.RING_SIDE + 2000, 1500))
    ok, message = checks.rings(path, cells.RING_PITCH)
    assert not ok
    assert "outside" in message


# ============================================================================
# Transistor units
# ============================================================================

PAIR = [("INP", "OUTN", "TAIL"), ("INN", "OUTP", "TAIL")]
MOS_SIZE = (cells.MOS_L, cells.MOS_W)
MOS_PARAMS = [p for p in PARAMS if paramsets.load(p)["generator"] in paramsets.MOS_GENERATORS]


def mos_cell(path, terminals, **unit):
    sketch = cells.Sketch()
    cells.mos_row(sketch, terminals, **unit)
    return sketch.write(path)


def by_x(found):
    return sorted(found, key=lambda u: u.box[0])


def test_equal_transistors_pass(tmp_path):
    found = checks.units(mos_cell(tmp_path / "pair.gds", PAIR), "mos")
    assert [u.net for u in by_x(found)] == ["INP:OUTN", "INN:OUTP"]
    assert [u.size for u in found] == [MOS_SIZE] * 2
    ok, message = checks.replication(found, "VSS")
    assert ok, message
    assert message.startswith("2 active units in 2 groups")


@pytest.mark.parametrize("dimension", ["w", "l"], ids=["wider", "longer"])
@pytest.mark.parametrize("place", ["first", "last"])
def test_transistor_off_by_one_grid_step_fails(tmp_path, dimension, place):
    sizes = [(cells.MOS_W, cells.MOS_L)] * 4
    sizes[1] = (cells.MOS_W + 5, cells.MOS_L) if dimension == "w" else (cells.MOS_W, cells.MOS_L + 5)
    path = mos_cell(tmp_path / "odd.gds", PAIR + PAIR[::-1], sizes=sizes)
    found = checks.units(path, "mos")
    odd = [u for u in found if u.size != MOS_SIZE]
    assert len(odd) == 1
    assert odd[0].net == "INN:OUTP"
    rest = [u for u in found if u is not odd[0]]
    ordered = odd + rest if place == "first" else rest + odd

    ok, message = checks.replication(ordered, "VSS")
    assert not ok
    assert f"({odd[0].centre[0] / 1000:.3f}, {odd[0].centre[1] / 1000:.3f})" in message
    assert message.count(" at (") == 1


@pytest.mark.parametrize("tie", ["labelled", "strapped"])
def test_transistor_on_one_net_is_a_dummy(tmp_path, tie):
    sketch = cells.Sketch()
    for index, (gate, drain, source) in enumerate(PAIR):
        cells.mos_unit(sketch, (index + 1) * cells.MOS_PITCH, 0, cells.MOS_W, cells.MOS_L, gate, drain, source)
    for x in (0, 3 * cells.MOS_PITCH):
        if tie == "labelled":
            cells.mos_unit(sketch, x, 0, cells.MOS_W, cells.MOS_L, "VSS", "VSS", "VSS")
        else:
            cells.mos_unit(sketch, x, 0, cells.MOS_W, cells.MOS_L, None, None, "VSS",
                           straps=[("g", "s"), ("s", "d")])
    found = by_x(checks.units(sketch.write(tmp_path / "dummies.gds"), "mos"))
    assert [u.tied for u in found] == [True, False, False, True]
    assert found[0].terminals == ("VSS", "VSS", "VSS")
    assert [u.net for u in found[1:3]] == ["INP:OUTN", "INN:OUTP"]
    ok, message = checks.replication(found, "VSS")
    assert ok, message
    assert message.startswith("2 active units in 2 groups")


@pytest.mark.parametrize("tie", ["labelled", "strapped"])
def test_diode_connected_transistor_is_active(tmp_path, tie):
    sketch = cells.Sketch()
    gate = "IN" if tie == "labelled" else None
    straps = [] if tie == "labelled" else [("g", "d")]
    cells.mos_unit(sketch, 0, 0, cells.MOS_W, cells.MOS_L, gate, "IN", "VSS", straps=straps)
    cells.mos_unit(sketch, cells.MOS_PITCH, 0, cells.MOS_W, cells.MOS_L, "IN", "OUT", "VSS")
    diode, output = by_x(checks.units(sketch.write(tmp_path / "diode.gds"), "mos"))
    assert not diode.tied
    assert diode.terminals == ("IN", "VSS", "IN")
    assert diode.net != output.net
    ok, message = checks.replication([diode, output], "VSS")
    assert ok, message
    assert message.startswith("2 active units")


def test_mirror_groups_told_apart(tmp_path):
    output, reference = ("IN", "OUT", "VSS"), ("IN", "IN", "VSS")
    terminals = [("VSS",) * 3, output, reference, reference, output, ("VSS",) * 3]
    found = by_x(checks.units(mos_cell(tmp_path / "mirror.gds", terminals), "mos"))
    assert [u.tied for u in found] == [True, False, False, False, False, True]
    assert {u.terminals[0] for u in found[1:5]} == {"IN"}
    groups = [u.net for u in found[1:5]]
    assert groups[0] == groups[3]
    assert groups[1] == groups[2]
    assert groups[0] != groups[1]


def test_cross_coupled_groups_told_apart(tmp_path):
    first, second = ("OUTP", "OUTN", "VDD"), ("OUTN", "OUTP", "VDD")
    terminals = [("VDD",) * 3, first, second, second, first, ("VDD",) * 3]
    path = mos_cell(tmp_path / "cross.gds", terminals, implant="psdm")
    found = by_x(checks.units(path, "mos"))
    assert [u.tied for u in found] == [True, False, False, False, False, True]
    groups = [u.net for u in found[1:5]]
    assert groups[0] == groups[3]
    assert groups[1] == groups[2]
    assert groups[0] != groups[1]
    assert found[1].terminals[0] == found[2].terminals[2]
    assert found[2].terminals[0] == found[1].terminals[2]


def floating_pair(path, first_source="TAIL", contacts="gds", both=False):
    """PAIR with the second source unlabelled, or also without its licon."""
    sketch = cells.Sketch()
    cells.mos_unit(sketch, 0, 0, cells.MOS_W, cells.MOS_L, "INP", "OUTN", first_source,
                   contacts=contacts if both else "gds")
    cells.mos_unit(sketch, cells.MOS_PITCH, 0, cells.MOS_W, cells.MOS_L, "INN", "OUTP", None,
                   contacts=contacts)
    return sketch.write(path)


@pytest.mark.parametrize("contacts, both", [("gds", False), ("gd", False), ("gd", True)],
                         ids=["unlabelled", "uncontacted", "both_uncontacted"])
def test_floating_source_gets_own_net(tmp_path, contacts, both):
    try:
        found = checks.units(floating_pair(tmp_path / "floating.gds", contacts=contacts, both=both), "mos")
    except checks.CheckError:
        return
    first, second = by_x(found)
    floating = set(second.terminals) - {"INN", "OUTP"}
    assert len(floating) == 1
    assert floating.isdisjoint(first.terminals)
    assert floating.isdisjoint({"INP", "OUTN", "TAIL", "INN", "OUTP"})
    assert first.net != second.net
    assert not second.tied


# Parameter sets name nets with identifiers only, so an unlabelled net
# named otherwise cannot meet a net of a built cell.
def test_floating_source_never_takes_a_net_name(tmp_path):
    try:
        found = checks.units(floating_pair(tmp_path / "first.gds"), "mos")
    except checks.CheckError:
        return
    generated = (set(by_x(found)[1].terminals) - {"INN", "OUTP"}).pop()
    if not generated.isidentifier():
        return
    found = checks.units(floating_pair(tmp_path / "second.gds", first_source=generated), "mos")
    first, second = by_x(found)
    assert first.terminals[1] == generated
    assert second.terminals[1] != first.terminals[1]


@pytest.mark.parametrize("path", MOS_PARAMS, ids=[pathlib.Path(p).stem for p in MOS_PARAMS])
def test_built_transistors_agree_with_netlist(path):
    cell_params = paramsets.load(path)
    found = checks.units(ROOT / "build" / "gds" / f"{cell_params['cell']}.gds", "mos")
    drawn = collections.Counter((u.terminals[0], tuple(sorted(u.terminals[1:]))) for u in found)
    lines = [line.split() for line in netlist.subcircuit(cell_params).splitlines() if line.startswith("X")]
    listed = collections.Counter((gate, tuple(sorted((drain, source)))) for _, drain, gate, source, *_ in lines)
    assert drawn == listed
    unit = cell_params["unit"]
    assert {u.size for u in found} == {(tech.um(unit["l"]), tech.um(unit["w"]))}
    labels = set("".join(cell_params["pattern"])) - {"D"}
    dummy = checks.dummy_net(cell_params)
    assert len({u.net for u in found if not u.dummy(dummy)}) == len(labels)


# ============================================================================
# Inputs that must never pass
# ============================================================================

def never_passes(path):
    for run in (lambda: checks.units(path, "mim"), lambda: checks.units(path, "varactor")):
        with pytest.raises(checks.CheckError):
            run()
    try:
        ok, message = checks.rings(path, cells.RING_PITCH)
    except checks.CheckError:
        return
    assert not ok, message


def test_missing_gds_fails(tmp_path, capsys):
    never_passes(tmp_path / "absent.gds")
    assert checks.main([str(tmp_path)] + PARAMS) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3 * len(PARAMS)
    assert all(line.startswith("FAIL") and "no such GDS" in line for line in lines)


def test_gds_without_cell_fails(tmp_path):
    path = tmp_path / "empty.gds"
    kdb.Layout().write(str(path))
    never_passes(path)


def test_gds_without_shapes_fails(tmp_path):
    never_passes(cells.Sketch().write(tmp_path / "blank.gds"))


@pytest.mark.parametrize("content", [b"", b"\x00\x06\x00\x02nonsense", b"not a stream\n", "half"],
                         ids=["zero_bytes", "bad_record", "text", "truncated"])
def test_garbled_gds_fails(tmp_path, content):
    if content == "half":
        built = (ROOT / "build" / "gds" / "tincap_mim_cc.gds").read_bytes()
        content = built[:len(built) // 2]
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    never_passes(path)


def test_capm_on_another_layer_finds_no_units(tmp_path):
    sketch = cells.Sketch(layers={"capm": (89, 20)})
    cells.mim_row(sketch, [(UNIT, UNIT)] * 4, ["A", "B", "B", "A"])
    with pytest.raises(checks.CheckError, match="no mim units"):
        checks.units(sketch.write(tmp_path / "remapped.gds"), "mim")


def test_tap_on_another_layer_finds_no_ring(tmp_path):
    sketch = cells.Sketch(layers={"tap": (65, 20)})
    cells.mim_unit(sketch, 1500, 1500, UNIT, UNIT, "BOTA")
    cells.guard_ring(sketch, cells.ring_contacts())
    ok, message = checks.rings(sketch.write(tmp_path / "remapped.gds"), cells.RING_PITCH)
    assert not ok
    assert "no guard ring tap" in message


@pytest.mark.parametrize("remapped", ["every_plate", "one_plate"])
def test_met3_missing_under_capm_fails(tmp_path, remapped):
    if remapped == "every_plate":
        sketch = cells.Sketch(layers={"met3": (70, 0)})
        cells.mim_row(sketch, [(UNIT, UNIT)] * 4, ["A", "B", "B", "A"])
    else:
        sketch = cells.Sketch()
        cells.mim_row(sketch, [(UNIT, UNIT)] * 3, ["A", "B", "A"])
        cells.mim_unit(sketch, 24000, 0, UNIT, UNIT, "B", plate=False)
    path = sketch.write(tmp_path / "plateless.gds")
    try:
        found = checks.units(path, "mim")
    except checks.CheckError:
        return
    ok, message = checks.replication(found, "VSS")
    assert not ok, message


def test_gds_with_two_top_cells_fails(tmp_path):
    sketch = cells.Sketch()
    cells.mim_row(sketch, [(UNIT, UNIT)] * 2, ["A", "B"])
    stray = sketch.layout.create_cell("stray")
    stray.shapes(sketch.layout.layer(*tech.LAYERS["capm"])).insert(kdb.Box(0, 0, UNIT, UNIT))
    never_passes(sketch.write(tmp_path / "two_tops.gds"))


# ============================================================================
# Command line
# ============================================================================

def test_main_without_arguments_fails(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["checks"])
    assert checks.main() == 1
    assert checks.main([]) == 1
    assert checks.main([str(ROOT / "build" / "gds")]) == 1


def test_main_passes_built_cells(capsys):
    gds = ROOT / "build" / "gds"
    assert all((gds / f"{pathlib.Path(p).stem}.gds").is_file() for p in PARAMS), "no built GDS; run make first"
    assert checks.main([str(gds)] + PARAMS) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3 * len(PARAMS)
    assert all(line.startswith("pass ") for line in lines)
