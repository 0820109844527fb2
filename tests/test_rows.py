# ----------------------------------------------------------------------------
# test_rows.py   transistor rows on shared diffusion and their dummies
# ----------------------------------------------------------------------------
import pathlib
import subprocess

import klayout.db as kdb
import pytest
import yaml

from tincap import checks, tech
from tincap import params as paramsets

from cases import check_cells as cells
from cases import dummy_cases

ROOT = pathlib.Path(__file__).resolve().parents[1]
PARAMS = ROOT / "params"
BUILT = ROOT / "build" / "gds"
PYTHON = ROOT / ".venv" / "bin" / "python"
MOS_SETS = sorted(p for p in PARAMS.glob("*.yaml")
                  if paramsets.load(p)["generator"] in paramsets.MOS_GENERATORS)
ISLANDS = ["tincap_pair_n", "tincap_mirror_n", "tincap_pair_nvt", "tincap_delay_ntail"]


def strips(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    diff = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*tech.LAYERS["diff"])))
    diff.merge()
    return diff.count()


def results(folder, cell, table=None):
    name, found = checks.check_cell(PARAMS / f"{cell}.yaml", folder, table)
    assert name == cell
    return {check: (ok, message) for check, ok, message in found}


def run_case(tmp_path, name):
    cell, make = dummy_cases.CASES[name]
    source = BUILT / f"{cell}.gds"
    assert source.is_file(), "no built GDS; run make first"
    make(source, tmp_path / f"{cell}.gds")
    return results(tmp_path, cell)


# ============================================================================
# Row plan
# ============================================================================

@pytest.mark.parametrize("path", MOS_SETS, ids=[p.stem for p in MOS_SETS])
def test_neighbours_meet_on_one_net(path):
    cell_params = paramsets.load(path)
    cuts, rows = paramsets.row_plan(cell_params)
    slots = len(rows[0])
    assert sorted(slots - 2 - k for k in cuts) == cuts
    nets = cell_params["nets"]
    for row in rows:
        assert len(row) == slots
        for k, ((_, left), (_, right)) in enumerate(zip(row, row[1:])):
            if k not in cuts:
                assert left[-1] == right[0], (k, row)
        for label, columns in row:
            assert len(columns) == cell_params["fingers"] + 1
            if label != "D":
                assert set(columns) == {nets[label]["d"], nets[label]["s"]}


@pytest.mark.parametrize("cell, cuts", [
    ("tincap_pair_n", []),
    ("tincap_delay_npair", [1, 3]),
    ("tincap_mirror_n", [1, 2]),
    ("tincap_delay_ntail", [9, 10, 11, 12, 13, 14]),
])
def test_cuts_only_where_the_nets_ask(cell, cuts):
    cell_params = paramsets.load(PARAMS / f"{cell}.yaml")
    assert paramsets.row_plan(cell_params)[0] == cuts
    rows = len(cell_params["pattern"]) + 2 * cell_params["dummy_ring"]
    assert strips(BUILT / f"{cell}.gds") == rows * (len(cuts) + 1)


def test_mirror_ends_its_rows_on_the_supply():
    # each O unit turns its source outwards, so the row-end dummies stay tied
    _, rows = paramsets.row_plan(paramsets.load(PARAMS / "tincap_mirror_n.yaml"))
    for row in rows:
        assert row[0][1] == ["VSS", "VSS"] and row[-1][1] == ["VSS", "VSS"]


@pytest.mark.parametrize("cell, end", [("tincap_delay_npair", "TN"), ("tincap_delay_ppair", "TP"),
                                       ("tincap_delay_nkeeper", "KN"), ("tincap_delay_pkeeper", "VDD")])
def test_delay_pairs_and_keepers_end_their_rows_on_a_source(cell, end):
    # row_ends: source costs two cuts in an ABBA row, and no row-end dummy joins an output
    cell_params = paramsets.load(PARAMS / f"{cell}.yaml")
    cuts, rows = paramsets.row_plan(cell_params)
    assert cuts == [1, 3]
    for row in rows:
        if any(label != "D" for label, _ in row):
            assert row[0][1][-1] == end and row[-1][1][0] == end
        for label, columns in row:
            if label == "D":
                assert not {"OUTP", "OUTN"} & set(columns)


def test_row_ends_any_keeps_the_least_cuts():
    # without the key an ABBA pair needs no cut and ends both its rows on OUTN
    cell_params = paramsets.load(PARAMS / "tincap_delay_npair.yaml")
    cell_params["row_ends"] = "any"
    cuts, rows = paramsets.row_plan(cell_params)
    assert cuts == []
    assert (rows[1][0][1][-1], rows[1][-1][1][0]) == ("OUTN", "OUTN")


@pytest.mark.parametrize("value, why", [("sources", "is not any or source"), ("drain", "is not any or source")])
def test_row_ends_refused(tmp_path, value, why):
    text = (PARAMS / "tincap_delay_npair.yaml").read_text().replace("row_ends: source", f"row_ends: {value}")
    path = tmp_path / "tincap_delay_npair.yaml"
    path.write_text(text)
    with pytest.raises(paramsets.ParamError, match=why):
        paramsets.load(path)


def test_row_ends_refused_in_the_island_form(tmp_path):
    text = (PARAMS / "tincap_delay_npair.yaml").read_text() + "form: islands\n"
    path = tmp_path / "tincap_delay_npair.yaml"
    path.write_text(text)
    with pytest.raises(paramsets.ParamError, match="only a row-form array has row ends"):
        paramsets.load(path)


def test_row_ends_refused_for_a_capacitor_array(tmp_path):
    text = (PARAMS / "tincap_varbank.yaml").read_text() + "row_ends: source\n"
    path = tmp_path / "tincap_varbank.yaml"
    path.write_text(text)
    with pytest.raises(paramsets.ParamError, match="has no transistor rows"):
        paramsets.load(path)


# ============================================================================
# Built row-form cells
# ============================================================================

@pytest.mark.parametrize("path", MOS_SETS, ids=[p.stem for p in MOS_SETS])
def test_built_row_form_passes(path):
    cell = path.stem
    found = results(BUILT, cell)
    assert all(ok for ok, _ in found.values()), found
    assert "diffusion share" in found["replication"][1]


@pytest.mark.parametrize("name", ["pair_n_row_end_dummy_removed", "delay_ntail_row_end_dummy_removed"])
def test_row_with_one_dummy_finger_missing_fails(tmp_path, name):
    found = run_case(tmp_path, name)
    ok, message = found["matching"]
    assert not ok
    assert "units do not fill a rectangular array (1 places empty, at (" in message


@pytest.mark.parametrize("name, what", [
    ("pair_n_row_end_dummy_gate_longer", "outlines 0.35x2/0.36x2 um"),
    ("pair_n_row_end_dummy_column_moved", "diffusion shares 0.73x2/0.735x2 um"),
])
def test_row_end_dummy_drawn_unlike_its_units_fails(tmp_path, name, what):
    found = run_case(tmp_path, name)
    ok, message = found["replication"]
    assert not ok
    assert message.startswith("dummy units differ from the active units")
    assert what in message
    assert found["matching"][0]


def test_shared_column_without_contacts_cannot_run(tmp_path):
    found = run_case(tmp_path, "pair_n_shared_column_uncontacted")
    for check in ("replication", "matching"):
        ok, message = found[check]
        assert not ok
        assert "has no contacted column on its right" in message


# ============================================================================
# Dummy fingers, synthetic strips
# ============================================================================

def strip_units(tmp_path, gates, columns, **drawn):
    sketch = cells.Sketch()
    cells.mos_strip(sketch, 0, 0, gates, columns, **drawn)
    found = checks.units(sketch.write(tmp_path / "strip.gds"), "mos")
    return sorted(found, key=lambda u: u.box[0])


def test_row_end_dummies_beside_a_pair_are_dummies(tmp_path):
    found = strip_units(tmp_path, ["VSS", "INP", "INN", "VSS"], ["VSS", "OUTN", "TAIL", "OUTP", "VSS"])
    assert [u.dummy("VSS") for u in found] == [True, False, False, True]
    assert [u.beside for u in found] == [(None, "INP"), ("VSS", "INN"), ("INP", "VSS"), ("INN", None)]
    ok, message = checks.replication(found, "VSS")
    assert ok, message
    assert message.startswith("2 active units in 2 groups and 2 dummies")


def test_dummy_column_at_the_strip_end_off_the_supply_is_not_a_dummy(tmp_path):
    found = strip_units(tmp_path, ["VSS", "INP", "INN", "VSS"], ["OUTN", "OUTN", "TAIL", "OUTP", "VSS"])
    assert [u.dummy("VSS") for u in found] == [False, False, False, True]


def test_finger_between_two_dummies_off_the_supply_is_not_a_dummy(tmp_path):
    # the column between two off gates is a floating node, not a dummy's
    found = strip_units(tmp_path, ["VSS", "VSS", "INP", "VSS"], ["VSS", "X", "OUTN", "TAIL", "VSS"])
    assert [u.dummy("VSS") for u in found] == [False, False, False, True]


def test_pfet_strip_dummies_sit_on_vdd(tmp_path):
    found = strip_units(tmp_path, ["VDD", "OUTP", "OUTN", "VDD"], ["VDD", "OUTN", "VDD", "OUTP", "VDD"],
                        implant="psdm")
    assert {u.kind for u in found} == {"pfet"}
    assert [u.dummy("VDD") for u in found] == [True, False, False, True]
    assert not any(u.dummy("VSS") for u in found)


def test_unequal_shares_fail(tmp_path):
    sketch = cells.Sketch()
    cells.mos_strip(sketch, 0, 0, ["VSS", "INP", "INN", "VSS"], ["VSS", "OUTN", "TAIL", "OUTP", "VSS"])
    # the last column moved out by one grid step, with the diffusion edge
    layout, top = sketch.layout, sketch.top
    licon = kdb.Region(top.shapes(layout.layer(*tech.LAYERS["licon"])))
    last = licon & kdb.Region(kdb.Box(4 * (cells.MOS_COLUMN + cells.MOS_L), 0, 10000, cells.MOS_W))
    moved = (licon - last) + last.moved(5, 0)
    top.shapes(layout.layer(*tech.LAYERS["licon"])).clear()
    top.shapes(layout.layer(*tech.LAYERS["licon"])).insert(moved)
    edge = 4 * (cells.MOS_COLUMN + cells.MOS_L) + cells.MOS_COLUMN
    sketch.box("diff", edge, 0, edge + 5, cells.MOS_W)
    found = checks.units(sketch.write(tmp_path / "moved.gds"), "mos")
    ok, message = checks.replication(found, "VSS")
    assert not ok
    assert "diffusion shares 1x1/1.005x1 um" in message
    assert "odd dummies" in message


# ============================================================================
# Island form kept where a set asks for it
# ============================================================================

@pytest.fixture(scope="module")
def islands(tmp_path_factory):
    folder = tmp_path_factory.mktemp("islands")
    sets = folder / "params"
    sets.mkdir()
    for cell in ISLANDS:
        raw = yaml.safe_load((PARAMS / f"{cell}.yaml").read_text())
        raw["form"] = "islands"
        (sets / f"{cell}.yaml").write_text(yaml.safe_dump(raw))
    result = subprocess.run([str(PYTHON), "-m", "tincap.build", "--out", str(folder / "build"),
                             *sorted(map(str, sets.glob("*.yaml")))],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    return folder


@pytest.mark.parametrize("cell", ISLANDS)
def test_island_form_draws_one_island_per_unit(islands, cell):
    cell_params = paramsets.load(islands / "params" / f"{cell}.yaml")
    slots = len(paramsets.full_pattern(cell_params)) * len(paramsets.full_pattern(cell_params)[0])
    assert strips(islands / "build" / "gds" / f"{cell}.gds") == slots
    name, found = checks.check_cell(islands / "params" / f"{cell}.yaml", islands / "build" / "gds")
    assert all(ok for _, ok, _ in found), found


@pytest.mark.parametrize("cell", ISLANDS)
def test_row_form_is_narrower_than_islands(islands, cell):
    def width(gds):
        layout = kdb.Layout()
        layout.read(str(gds))
        return layout.top_cell().bbox().width()
    assert width(BUILT / f"{cell}.gds") < width(islands / "build" / "gds" / f"{cell}.gds")


def test_island_dummy_off_the_supply_is_not_a_dummy(islands):
    # on its own island a dummy shares no column, so its drain must be on the supply too
    found = checks.units(islands / "build" / "gds" / "tincap_pair_n.gds", "mos")
    dummies = [u for u in found if u.dummy("VSS")]
    assert len(dummies) == 16 and all(u.tied and u.beside == (None, None) for u in dummies)
    first = dummies[0]
    lone = checks.Unit("VSS:OUTN", None, first.box, first.area, first.perimeter, terminals=("VSS", "VSS", "OUTN"),
                       kind="nfet", share=first.share, beside=(None, None))
    assert not lone.dummy("VSS")


# ============================================================================
# Listed misses
# ============================================================================

@pytest.mark.xfail(strict=True, reason="a finger's share is read between its column centres, so a unit beside "
                   "a diffusion cut looks like one between shared columns; the length of diffusion around a "
                   "gate is not compared (the mirrors, the n tail and the delay cell's pairs and keepers "
                   "carry such cuts)")
def test_unit_beside_a_cut_is_told_apart(tmp_path):
    sketch = cells.Sketch()
    pitch = cells.MOS_COLUMN + cells.MOS_L
    cells.mos_strip(sketch, 0, 0, ["VSS", "INP", "INN"], ["VSS", "OUTN", "TAIL", "OUTP"])
    cells.mos_strip(sketch, 3 * pitch + cells.MOS_COLUMN + 270, 0, ["INN", "INP", "VSS"],
                    ["OUTP", "TAIL", "OUTN", "VSS"])
    found = checks.units(sketch.write(tmp_path / "cut.gds"), "mos")
    ok, message = checks.replication(found, "VSS")
    assert not ok, message
