# ----------------------------------------------------------------------------
# test_dummies.py   dummies drawn like the active units, shorted units refused
# ----------------------------------------------------------------------------
import pathlib
import shutil

import klayout.db as kdb
import pytest

from tincap import checks, tech
from tincap import params as paramsets

from cases import check_cells as cells
from cases import dummy_cases

ROOT = pathlib.Path(__file__).resolve().parents[1]
PARAMS = ROOT / "params"
BUILT = ROOT / "build" / "gds"
UNIT = 5000


def unit(net, x, y, width=UNIT, length=UNIT, dummy="VSS", other="TOP"):
    """A synthetic unit; net == dummy makes both plates the dummy net."""
    terminals = (net, net) if net == dummy else (net, other)
    return checks.Unit(terminals[0], terminals[1], (x, y, x + width, y + length),
                       width * length, 2 * (width + length))


def ringed(rows, dummy_size=None, pitch=10000):
    """Units of a pattern with a dummy ring; the first dummy may take another size."""
    found = []
    padded = ["D" * (len(rows[0]) + 2)] + [f"D{row}D" for row in rows] + ["D" * (len(rows[0]) + 2)]
    odd = dummy_size
    for row, text in enumerate(padded):
        for column, letter in enumerate(text):
            width, length = UNIT, UNIT
            if letter == "D" and odd is not None:
                width, length = odd
                odd = None
            x = column * pitch + (UNIT - width) // 2
            y = -row * pitch + (UNIT - length) // 2
            found.append(unit("VSS" if letter == "D" else letter, x, y, width, length))
    return found


def run_cell(tmp_path, cell, make=None):
    """check_cell on a copy of the built GDS of cell, redrawn by make when given."""
    source = BUILT / f"{cell}.gds"
    assert source.is_file(), "no built GDS; run make first"
    target = tmp_path / f"{cell}.gds"
    if make is None:
        shutil.copy(source, target)
    else:
        make(source, target)
    name, results = checks.check_cell(PARAMS / f"{cell}.yaml", tmp_path)
    assert name == cell
    return {check: (ok, message) for check, ok, message in results}


# ============================================================================
# Dummy shape, synthetic units
# ============================================================================

@pytest.mark.parametrize("step", [5, -5], ids=["larger", "smaller"])
@pytest.mark.parametrize("order", ["dummy_first", "dummy_last"])
def test_dummy_one_grid_step_off_fails(step, order):
    found = ringed(["AB", "BA"], dummy_size=(UNIT + step, UNIT))
    odd = [u for u in found if u.size != (UNIT, UNIT)]
    assert len(odd) == 1 and odd[0].tied
    rest = [u for u in found if u is not odd[0]]
    found = odd + rest if order == "dummy_first" else rest + odd
    ok, message = checks.replication(found, "VSS")
    assert not ok
    assert message.startswith("dummy units differ from the active units")
    assert f"odd dummies VSS at {odd[0].where()}" in message


def test_dummy_of_the_same_area_and_another_outline_fails():
    found = ringed(["AB", "BA"], dummy_size=(4000, 6250))
    assert len({u.area for u in found}) == 1
    ok, message = checks.replication(found, "VSS")
    assert not ok
    assert "perimeters 20/20.5 um" in message


def test_dummy_turned_on_its_side_fails():
    # same area and perimeter, so only the outline tells it apart
    found = [unit("VSS", 0, 0, 2500, 10000)]
    found += [unit(net, 20000 * (index + 1), 0, 10000, 2500)
              for index, net in enumerate(["VSS", "A", "B", "VSS"])]
    ok, message = checks.replication(found, "VSS")
    assert not ok
    assert "outlines 2.5x10/10x2.5 um" in message
    assert "odd dummies VSS at (1.250, 5.000)" in message


def test_dummies_drawn_like_the_actives_pass():
    ok, message = checks.replication(ringed(["AB", "BA"]), "VSS")
    assert ok, message
    assert message == "4 active units in 2 groups and 12 dummies, each 25 um2 and 20 um"


# ============================================================================
# Shorts, synthetic units
# ============================================================================

def test_unit_tied_to_a_signal_net_is_a_short():
    found = ringed(["AB", "BA"])
    found = [unit("TOP", u.box[0], u.box[1], dummy="TOP") if u.net == "A" else u for u in found]
    for check in (checks.replication, checks.matching):
        ok, message = check(found, "VSS")
        assert not ok
        assert message.startswith("short: 2 units have every terminal on TOP, not on the dummy net VSS")


@pytest.mark.parametrize("dummy_net", ["VDD", "vss", ""])
def test_dummies_on_another_net_than_named_are_shorts(dummy_net):
    ok, message = checks.replication(ringed(["AB", "BA"]), dummy_net)
    assert not ok
    assert message.startswith("short: 12 units have every terminal on VSS")


def test_transistor_tied_to_a_signal_net_is_a_short(tmp_path):
    sketch = cells.Sketch()
    terminals = [("VSS",) * 3, ("INP", "OUTN", "TAIL"), ("TAIL",) * 3, ("VSS",) * 3]
    cells.mos_row(sketch, terminals)
    found = checks.units(sketch.write(tmp_path / "short.gds"), "mos")
    ok, message = checks.replication(found, "VSS")
    assert not ok
    assert message.startswith("short: 1 units have every terminal on TAIL, not on the dummy net VSS")
    assert f"TAIL at ({2 * cells.MOS_PITCH / 1000 + 0.75:.3f}, 0.500)" in message


def test_transistor_dummies_of_a_pfet_array_sit_on_vdd(tmp_path):
    sketch = cells.Sketch()
    terminals = [("VDD",) * 3, ("OUTP", "OUTN", "VDD"), ("OUTN", "OUTP", "VDD"), ("VDD",) * 3]
    cells.mos_row(sketch, terminals, implant="psdm")
    found = checks.units(sketch.write(tmp_path / "pfet.gds"), "mos")
    assert {u.kind for u in found} == {"pfet"}
    assert checks.replication(found, "VDD")[0]
    assert not checks.replication(found, "VSS")[0]


# ============================================================================
# Built cells, redrawn
# ============================================================================
# The cases of the finding: each passed make check before the dummies were
# compared and the dummy net was read from the parameter set.

@pytest.mark.parametrize("name", ["varbank_dummy_gate_20nm_longer", "delay_cell_dummy_gate_20nm_longer",
                                  "mim_cc_dummy_reshaped", "pair_n_dummy_gate_step_longer",
                                  "pair_n_dummy_gate_step_shorter"])
def test_built_cell_with_a_misdrawn_dummy_fails(tmp_path, name):
    cell, make = dummy_cases.CASES[name]
    results = run_cell(tmp_path, cell, make)
    ok, message = results["replication"]
    assert not ok
    assert "dummy units differ from the active units" in message
    assert results["matching"][0]
    assert results["rings"][0]


@pytest.mark.parametrize("name, net", [("mim_cc_plate_short", "BOTA"), ("pair_n_terminal_short", "INP")])
def test_built_cell_with_a_shorted_unit_fails(tmp_path, name, net):
    cell, make = dummy_cases.CASES[name]
    results = run_cell(tmp_path, cell, make)
    for check in ("replication", "matching"):
        ok, message = results[check]
        assert not ok
        assert message.startswith("short: ")
        assert "not on the dummy net" in message


def test_case_files_say_they_were_generated(tmp_path):
    path = dummy_cases.mim_reshaped(BUILT / "tincap_mim_cc.gds", tmp_path / "case.gds")
    assert dummy_cases.GENERATED.encode() in path.read_bytes()


def test_case_script_writes_every_case(tmp_path):
    assert dummy_cases.main([str(BUILT), str(tmp_path)]) == 0
    written = sorted(p.parent.name for p in tmp_path.glob("*/*.gds"))
    assert written == sorted(dummy_cases.CASES)
    assert dummy_cases.main([]) == 1


@pytest.mark.parametrize("cell", ["tincap_varbank", "tincap_mim_cc", "tincap_pair_n", "tincap_delay_cell",
                                  "tincap_bias"])
def test_built_cell_unchanged_passes(tmp_path, cell):
    results = run_cell(tmp_path, cell)
    assert all(ok for ok, _ in results.values()), results


# ============================================================================
# Arrays in a shared ring, redrawn
# ============================================================================
# The delay cell's n pair shares its ptap ring with the n tail, the n keeper
# and both varactor banks; its own dummies are still required.

@pytest.mark.parametrize("case, array", [
    ("delay_cell_shared_ring_dummy_removed", "tincap_delay_npair"),
    ("bias_shared_ring_dummy_removed", "tincap_bias_nref"),
])
def test_shared_ring_array_with_a_dummy_missing_fails(tmp_path, case, array):
    # the delay cell's n pair shares its ring with four arrays, the bias
    # cell's n reference with the p filter
    cell, make = dummy_cases.CASES[case]
    results = run_cell(tmp_path, cell, make)
    ok, message = results["matching"]
    assert not ok
    assert message.startswith(f"{array}: units do not fill a rectangular array (1 places empty")


def test_shared_ring_array_with_a_dummy_drawn_unlike_fails(tmp_path):
    cell, make = dummy_cases.CASES["delay_cell_shared_ring_dummy_gate_longer"]
    results = run_cell(tmp_path, cell, make)
    ok, message = results["replication"]
    assert not ok
    assert message.startswith("tincap_delay_npair: dummy units differ from the active units")
    assert "outlines 0.5x4.4/0.51x4.4 um" in message


def test_shared_rings_hold_the_arrays_of_the_set():
    table = {paramsets.load(p)["cell"]: paramsets.load(p) for p in PARAMS.glob("tincap_*.yaml")}
    block = table["tincap_delay_cell"]
    parts = checks.primitives(block, table)
    groups = checks._block(BUILT / "tincap_delay_cell.gds", parts)
    assert len(checks.ring_holes(BUILT / "tincap_delay_cell.gds")) == 2
    assert sorted(name for _, _, name in groups) == sorted(p["cell"] for p in parts)


# The bias cell's nfets share one ptap ring and its pfets one ntap ring; each
# MiM filter keeps a ring of its own.

def bias_rings():
    """{sub-cell: index of the ring hole it lies in} of the built bias cell."""
    table = {paramsets.load(p)["cell"]: paramsets.load(p) for p in PARAMS.glob("tincap_*.yaml")}
    gds = BUILT / "tincap_bias.gds"
    groups = checks._block(gds, checks.primitives(table["tincap_bias"], table))
    holes = checks.ring_holes(gds)
    found = {}
    for units_found, _, name in groups:
        box = units_found[0].box
        found[name] = [k for k, hole in enumerate(holes)
                       if hole.left <= box[0] and box[2] <= hole.right
                       and hole.bottom <= box[1] and box[3] <= hole.top][0]
    return found, len(holes)


def test_bias_arrays_share_one_ring_per_well():
    found, holes = bias_rings()
    assert holes == 4
    assert sorted(found) == sorted(["tincap_bias_nref", "tincap_bias_pfilter", "tincap_bias_pref",
                                    "tincap_bias_nfilter", "tincap_bias_ncap", "tincap_bias_pcap"])
    assert found["tincap_bias_nref"] == found["tincap_bias_pfilter"]
    assert found["tincap_bias_pref"] == found["tincap_bias_nfilter"]
    assert found["tincap_bias_nref"] != found["tincap_bias_pref"]
    rings = {found[name] for name in ("tincap_bias_nref", "tincap_bias_pref",
                                      "tincap_bias_ncap", "tincap_bias_pcap")}
    assert len(rings) == 4


# ============================================================================
# Blocks
# ============================================================================

def part(generator, device=None, net="VSS", width=2.0, length=0.5, pitch=0.5):
    found = {"cell": f"tincap_{generator}", "generator": generator, "nets": {"D": net},
             "unit": {"w": width, "l": length}, "tap_pitch": pitch}
    if device:
        found["device"] = device
    return found


def bank(name, width, net="VCTRL", pattern=("AB", "BA")):
    """A varactor bank's parameter set, labels A and B on OUTP and OUTN."""
    return {"cell": name, "generator": "varactor_bank", "unit": {"w": width, "l": 0.5},
            "pattern": list(pattern), "dummy_ring": 1, "tap_pitch": 0.5,
            "nets": {"A": "OUTP", "B": "OUTN", "D": net}}


def drawn_bank(params, x0, y0=0, pitch=20000):
    """Varactor units of a bank with its dummy ring, lower-left unit at (x0, y0)."""
    width = tech.um(params["unit"]["w"])
    length = tech.um(params["unit"]["l"])
    rows = ["D" * 4] + [f"D{row}D" for row in params["pattern"]] + ["D" * 4]
    found = []
    for row, text in enumerate(rows):
        for column, letter in enumerate(text):
            net = params["nets"][letter]
            x, y = x0 + column * pitch, y0 + row * pitch
            u = checks.Unit(net, params["nets"]["D"], (x, y, x + length, y + width),
                            length * width, 2 * (length + width), kind="varactor")
            found.append(u)
    return found


def test_ring_of_two_sub_cells_told_apart_by_their_sets():
    small, large = bank("tincap_small", 3.0, "VCTRL1"), bank("tincap_large", 5.0, "VCTRL2")
    inside = drawn_bank(small, 0) + drawn_bank(large, 100000)
    arrays = checks._ring_arrays("x.gds", inside, [small, large], {"OUTP", "OUTN", "VCTRL1", "VCTRL2"})
    assert sorted((part["cell"], len(group)) for group, part in arrays) == [("tincap_large", 16),
                                                                            ("tincap_small", 16)]
    for group, part in arrays:
        assert {u.size[1] for u in group} == {tech.um(part["unit"]["w"])}


@pytest.mark.parametrize("apart", ["x", "y"])
def test_ring_of_one_sub_cell_placed_twice_gives_two_arrays(apart):
    params = bank("tincap_varbank", 5.0)
    inside = drawn_bank(params, 0) + (drawn_bank(params, 100000) if apart == "x"
                                      else drawn_bank(params, 0, 100000))
    arrays = checks._ring_arrays("x.gds", inside, [params, params], {"OUTP", "OUTN", "VCTRL"})
    assert [len(group) for group, _ in arrays] == [16, 16]
    assert not set(map(id, arrays[0][0])) & set(map(id, arrays[1][0]))


def test_ring_unit_of_no_array_cannot_run():
    params = bank("tincap_varbank", 5.0)
    inside = drawn_bank(params, 0)
    stray = checks.Unit("VCTRL", "VCTRL", (200000, 0, 200500, 5000), 2500000, 11000, kind="varactor")
    with pytest.raises(checks.CheckError, match="1 units belong to no array of the block's parameter set"):
        checks._ring_arrays("x.gds", inside + [stray], [params], {"OUTP", "OUTN", "VCTRL"})


def test_ring_with_part_of_an_array_cannot_run():
    params = bank("tincap_varbank", 5.0)
    inside = [u for u in drawn_bank(params, 0) if u.net != "OUTP" or u.box[1] > 20000]
    with pytest.raises(checks.CheckError, match="3 active units of tincap_varbank, not a whole number"):
        checks._ring_arrays("x.gds", inside, [params], {"OUTP", "OUTN", "VCTRL"})


def test_ring_unit_of_two_sub_cells_cannot_run():
    first, second = bank("tincap_first", 5.0), bank("tincap_second", 5.0)
    with pytest.raises(checks.CheckError, match="drawn as a unit of tincap_first and tincap_second"):
        checks._ring_arrays("x.gds", drawn_bank(first, 0), [first, second], {"OUTP", "OUTN", "VCTRL"})


def test_ring_unlabelled_net_stands_for_an_unlabelled_set_net():
    params = dict(bank("tincap_varbank", 5.0), nets={"A": "OUTP", "B": "INNER", "D": "VCTRL"})
    inside = drawn_bank(params, 0)
    for u in inside:
        if u.net == "INNER":
            u.net, u.terminals = "<unlabelled 7>", ("<unlabelled 7>", u.other)
    assert len(checks._ring_arrays("x.gds", inside, [params], {"OUTP", "VCTRL"})) == 1
    # a set net that is labelled elsewhere in the block must be drawn on that label
    with pytest.raises(checks.CheckError, match="2 active units of tincap_varbank, not a whole number"):
        checks._ring_arrays("x.gds", inside, [params], {"OUTP", "VCTRL", "INNER"})


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_block_rings_held_to_the_least_tap_pitch(order):
    parts = [part("mos_array", pitch=0.5), part("mos_array", pitch=0.45)]
    if order == "reversed":
        parts.reverse()
    assert checks.ring_pitch(parts) == 450


def test_block_with_a_missing_sub_cell_fails(tmp_path):
    folder = tmp_path / "params"
    folder.mkdir()
    shutil.copy(PARAMS / "tincap_delay_cell.yaml", folder)
    for name in ("tincap_delay_ntail", "tincap_delay_npair", "tincap_delay_nkeeper",
                 "tincap_delay_pkeeper", "tincap_delay_ppair", "tincap_varbank"):
        shutil.copy(PARAMS / f"{name}.yaml", folder)
    shutil.copy(BUILT / "tincap_delay_cell.gds", tmp_path)
    cell, results = checks.check_cell(folder / "tincap_delay_cell.yaml", tmp_path)
    assert len(results) == 3
    assert all(not ok and "tincap_delay_ptail" in message for _, ok, message in results)


def test_block_with_a_garbled_gds_fails(tmp_path):
    (tmp_path / "tincap_delay_cell.gds").write_bytes(b"\x00\x06\x00\x02nonsense")
    _, results = checks.check_cell(PARAMS / "tincap_delay_cell.yaml", tmp_path)
    assert all(not ok for _, ok, _ in results)


def test_block_missing_gds_fails(tmp_path):
    _, results = checks.check_cell(PARAMS / "tincap_delay_cell.yaml", tmp_path)
    assert all(not ok and "no such GDS" in message for _, ok, message in results)


def test_block_with_one_array_left_out_fails(tmp_path):
    # the diffusion of the n tail (gates 1.5 um by 1 um) is taken away
    source = BUILT / "tincap_delay_cell.gds"
    layout = kdb.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    shapes = top.shapes(layout.layer(*tech.LAYERS["diff"]))
    poly = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["poly"])))
    diffusion = kdb.Region(shapes)
    gates = poly & diffusion
    gates.merge()
    tail = kdb.Region([p for p in gates.each() if (p.bbox().width(), p.bbox().height()) == (1500, 1000)])
    kept = diffusion - diffusion.interacting(tail)
    shapes.clear()
    shapes.insert(kept)
    layout.write(str(tmp_path / "tincap_delay_cell.gds"))
    _, results = checks.check_cell(PARAMS / "tincap_delay_cell.yaml", tmp_path)
    ok, message = {name: (ok, message) for name, ok, message in results}["replication"]
    assert not ok
    assert "7 arrays found" in message and "8 expected" in message


def test_block_reads_only_the_unit_kinds_of_its_sub_cells():
    # a block of transistor arrays alone draws no varactor, and must not need one
    tail = paramsets.load(PARAMS / "tincap_delay_ntail.yaml")
    groups = checks._block(BUILT / "tincap_delay_ntail.gds", [tail])
    assert [(net, name) for _, net, name in groups] == [("VSS", "tincap_delay_ntail")]
    assert {u.kind for u in groups[0][0]} == {"nfet"}


def test_sub_cells_resolved_from_the_table_first(tmp_path):
    table = {paramsets.load(p)["cell"]: paramsets.load(p) for p in PARAMS.glob("*.yaml")}
    shutil.copy(BUILT / "tincap_delay_cell.gds", tmp_path)
    lone = tmp_path / "params"
    lone.mkdir()
    shutil.copy(PARAMS / "tincap_delay_cell.yaml", lone)
    _, results = checks.check_cell(lone / "tincap_delay_cell.yaml", tmp_path, table)
    assert all(ok for _, ok, _ in results), results
