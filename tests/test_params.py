# ----------------------------------------------------------------------------
# test_params.py   parameter-set refusals and limits through tincap.build
# ----------------------------------------------------------------------------

import collections
import pathlib
import subprocess

import klayout.db as kdb
import pytest

from tincap import checks, netlist, params, tech

ROOT = pathlib.Path(__file__).resolve().parents[1]
PYTHON = ROOT / ".venv" / "bin" / "python"
CASES = ROOT / "tests" / "cases" / "params"
REFUSED = CASES / "refused"
INSIDE = CASES / "inside"
VIEWS = {"gds": "gds", "spice": "spice", "lef": "lef", "symbols": "sym"}


def build(out, *paths):
    return subprocess.run(
        [str(PYTHON), "-m", "tincap.build", "--out", str(out), *map(str, paths)],
        cwd=ROOT, capture_output=True, text=True, timeout=300)


def written(out):
    if not out.exists():
        return []
    return sorted(str(path.relative_to(out)) for path in out.rglob("*"))


def assert_refused(result, out, path, key):
    assert result.returncode != 0, result.stdout
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    named, named_key, _ = (lines[0].split(": ", 2) + ["", ""])[:3]
    assert named == str(path), lines[0]
    assert named_key == key or named_key.startswith(key + "."), lines[0]
    assert written(out) == []


# ============================================================================
# Refusals
# ============================================================================

# file, key the message must name
REFUSALS = [
    ("tincap_missing_cell.yaml",       "cell"),
    ("tincap_missing_generator.yaml",  "generator"),
    ("tincap_unknown_generator.yaml",  "generator"),
    ("tincap_unknown_key.yaml",        "spacing"),
    ("tincap_unknown_unit_key.yaml",   "unit.h"),
    ("tincap_unknown_label.yaml",      "pattern"),
    ("tincap_ragged_pattern.yaml",     "pattern"),
    ("tincap_mim_w_under.yaml",        "unit.w"),
    ("tincap_mim_l_under.yaml",        "unit.l"),
    ("tincap_var_w_under.yaml",        "unit.w"),
    ("tincap_var_l_under.yaml",        "unit.l"),
    ("tincap_tap_pitch_under.yaml",    "tap_pitch"),
    ("tincap_ring_width_under.yaml",   "guard_ring.width"),
    ("tincap_not_yaml.yaml",           "file"),
    ("tincap_not_mapping.yaml",        "file"),
    ("tincap_empty.yaml",              "file"),
    ("tincap_misnamed.yaml",           "cell"),
    ("tincap_unit_scalar.yaml",        "unit"),
    ("tincap_ring_scalar.yaml",        "guard_ring"),
    ("tincap_generator_list.yaml",     "generator"),
    ("tincap_all_dummy.yaml",          "pattern"),
    ("tincap_shared_net.yaml",         "nets"),
    ("tincap_ntap_bank.yaml",          "guard_ring.type"),
    ("tincap_device_bank.yaml",        "device"),
    ("tincap_form_bank.yaml",          "form"),
]

# transistor arrays, each just past its limit
MOS_REFUSALS = [pytest.param(name, key, id=name) for name, key in [
    ("tincap_lvt_l_under.yaml",        "unit.l"),
    ("tincap_lvt_w_under.yaml",        "unit.w"),
    ("tincap_nvt_l_under.yaml",        "unit.l"),
    ("tincap_nvt_l_over.yaml",         "unit.l"),
    ("tincap_nvt_l_off_grid.yaml",     "unit.l"),
    ("tincap_fingers_zero.yaml",       "fingers"),
    ("tincap_fingers_nine.yaml",       "fingers"),
    ("tincap_net_missing_gate.yaml",   "nets.B"),
    ("tincap_net_extra_key.yaml",      "nets.B"),
    ("tincap_nfet_dummy_vdd.yaml",     "nets.D"),
    ("tincap_ntap_nfet.yaml",          "guard_ring.type"),
    ("tincap_unknown_device.yaml",     "device"),
    ("tincap_form_unknown.yaml",       "form"),
    ("tincap_rows_inner_dummy.yaml",   "pattern"),
]]

MOS_REFUSALS += [pytest.param(name, "dummy_ring", id=name) for name in (
    "tincap_mos_no_dummy_ring.yaml",
    "tincap_mos_dummy_ring_word.yaml",
)]


@pytest.mark.parametrize("name, key", REFUSALS, ids=[name for name, _ in REFUSALS])
def test_refused(tmp_path, name, key):
    path = REFUSED / name
    assert path.is_file()
    out = tmp_path / "out"
    assert_refused(build(out, path), out, path, key)


@pytest.mark.parametrize("name, key", MOS_REFUSALS)
def test_mos_refused(tmp_path, name, key):
    path = REFUSED / name
    assert path.is_file()
    out = tmp_path / "out"
    assert_refused(build(out, path), out, path, key)


def test_missing_file(tmp_path):
    path = REFUSED / "tincap_absent.yaml"
    assert not path.exists()
    out = tmp_path / "out"
    assert_refused(build(out, path), out, path, "file")


# ============================================================================
# Good and bad sets together
# ============================================================================

@pytest.mark.parametrize("good_first", [True, False], ids=["good_first", "bad_first"])
def test_bad_set_stops_good_set(tmp_path, good_first):
    good = INSIDE / "tincap_mim_w_min.yaml"
    bad = REFUSED / "tincap_mim_w_under.yaml"
    out = tmp_path / "out"
    paths = (good, bad) if good_first else (bad, good)
    assert_refused(build(out, *paths), out, bad, "unit.w")


# ============================================================================
# Sets just inside each limit
# ============================================================================

INSIDE_SETS = [
    "tincap_mim_w_min.yaml",
    "tincap_mim_l_min.yaml",
    "tincap_var_w_min.yaml",
    "tincap_var_l_min.yaml",
    "tincap_tap_pitch_min.yaml",
    "tincap_ring_width_min.yaml",
    "tincap_lvt_l_min.yaml",
    "tincap_lvt_w_min.yaml",
    "tincap_nvt_l_min.yaml",
    "tincap_nvt_l_max.yaml",
    "tincap_fingers_max.yaml",
    "tincap_islands_inner_dummy.yaml",
]


@pytest.mark.parametrize("name", INSIDE_SETS)
def test_inside_limit_builds(tmp_path, name):
    path = INSIDE / name
    cell = path.stem
    out = tmp_path / "out"
    result = build(out, path)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""

    for folder, suffix in VIEWS.items():
        view = out / folder / f"{cell}.{suffix}"
        assert view.is_file() and view.stat().st_size > 0, view
    layout = kdb.Layout()
    layout.read(str(out / "gds" / f"{cell}.gds"))
    assert [top.name for top in layout.top_cells()] == [cell]


# ============================================================================
# Transistor sets just inside each limit
# ============================================================================

MOS_INSIDE = ["tincap_lvt_l_min", "tincap_lvt_w_min", "tincap_nvt_l_min", "tincap_nvt_l_max",
              "tincap_fingers_max"]


@pytest.fixture(scope="module")
def mos_inside(tmp_path_factory):
    out = tmp_path_factory.mktemp("mos_inside")
    result = build(out, *(INSIDE / f"{cell}.yaml" for cell in MOS_INSIDE))
    assert result.returncode == 0, result.stderr
    return out


@pytest.mark.parametrize("cell", MOS_INSIDE)
def test_inside_mos_units_agree_with_netlist(mos_inside, cell):
    cell_params = params.load(INSIDE / f"{cell}.yaml")
    gds = mos_inside / "gds" / f"{cell}.gds"
    found = checks.units(gds, "mos")
    drawn = collections.Counter((u.terminals[0], tuple(sorted(u.terminals[1:]))) for u in found)
    lines = [line.split() for line in netlist.subcircuit(cell_params).splitlines() if line.startswith("X")]
    listed = collections.Counter((gate, tuple(sorted((drain, source)))) for _, drain, gate, source, *_ in lines)
    assert drawn == listed

    unit = cell_params["unit"]
    assert {u.size for u in found} == {(tech.um(unit["l"]), tech.um(unit["w"]))}
    ok, message = checks.replication(found, checks.dummy_net(cell_params))
    assert ok, message
    ok, message = checks.rings(gds, tech.um(cell_params["tap_pitch"]))
    assert ok, message


# In a one-row pattern most nets meet a single bus, so their met3 line is
# no longer than one via2 pad unless it is drawn out to met3.6.
@pytest.mark.parametrize("cell", MOS_INSIDE)
def test_inside_mos_metal_areas(mos_inside, cell):
    layout = kdb.Layout()
    layout.read(str(mos_inside / "gds" / f"{cell}.gds"))
    top = layout.top_cells()[0]
    small = {}
    for metal, least in tech.MIN_AREA.items():
        index = layout.find_layer(*tech.LAYERS[metal])
        if index is None:
            continue
        region = kdb.Region(top.begin_shapes_rec(index))
        region.merge()
        areas = [polygon.area() for polygon in region.each() if polygon.area() < least]
        if areas:
            small[metal] = areas
    assert small == {}


# ============================================================================
# Blocks and their sub-cells
# ============================================================================

BLOCKS = CASES / "blocks"
SUBCELLS = [ROOT / "params" / f"{name}.yaml"
            for name in ("tincap_delay_ntail", "tincap_delay_npair", "tincap_delay_nkeeper",
                         "tincap_delay_pkeeper", "tincap_delay_ppair", "tincap_delay_ptail", "tincap_varbank")]

BLOCK_REFUSALS = [
    ("tincap_block_unknown_key.yaml",      "varactor"),
    ("tincap_block_missing_key.yaml",      "ptail"),
    ("tincap_block_one_bank.yaml",         "banks"),
    ("tincap_block_three_banks.yaml",      "banks"),
    ("tincap_block_itself.yaml",           "ntail"),
    ("tincap_block_absent.yaml",           "ptail"),
    ("tincap_block_wrong_generator.yaml",  "npair"),
    ("tincap_block_name_number.yaml",      "banks"),
]


@pytest.mark.parametrize("name, key", BLOCK_REFUSALS, ids=[name for name, _ in BLOCK_REFUSALS])
@pytest.mark.parametrize("block_first", [True, False], ids=["block_first", "block_last"])
def test_block_refused(tmp_path, name, key, block_first):
    path = BLOCKS / name
    assert path.is_file()
    out = tmp_path / "out"
    paths = [path] + SUBCELLS if block_first else SUBCELLS + [path]
    assert_refused(build(out, *paths), out, path, key)


def test_block_without_its_sub_cells_refused(tmp_path):
    path = ROOT / "params" / "tincap_delay_cell.yaml"
    out = tmp_path / "out"
    assert_refused(build(out, path, *SUBCELLS[1:]), out, path, "ntail")


def sets(*cells):
    return [(f"{p['cell']}.yaml", p) for p in cells]


def test_sub_cells_ordered_before_their_block():
    block = params.load(ROOT / "params" / "tincap_delay_cell.yaml")
    subs = [params.load(path) for path in SUBCELLS]
    for given in (sets(block, *subs), sets(*subs, block), sets(subs[0], block, *subs[1:])):
        order = [p["cell"] for _, p in params.ordered(given)]
        assert order.index("tincap_delay_cell") == len(order) - 1
        assert sorted(order) == sorted(p["cell"] for _, p in given)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_nested_blocks_ordered_and_circles_refused(monkeypatch, order):
    # a made-up block generator that may place another of its kind
    monkeypatch.setitem(params.BLOCKS, "nest", {"inner": (("nest", "mos_array"), 1)})
    leaf = params.load(ROOT / "params" / "tincap_delay_ntail.yaml")
    outer = {"cell": "tincap_outer", "generator": "nest", "inner": "tincap_middle"}
    middle = {"cell": "tincap_middle", "generator": "nest", "inner": "tincap_delay_ntail"}
    given = sets(outer, middle, leaf)
    if order == "reversed":
        given.reverse()
    assert [p["cell"] for _, p in params.ordered(given)] == ["tincap_delay_ntail", "tincap_middle", "tincap_outer"]

    middle["inner"] = "tincap_outer"
    with pytest.raises(params.ParamError, match="places itself"):
        params.ordered(given)


def test_grouped_keeps_the_named_order():
    block = params.load(ROOT / "params" / "tincap_delay_cell.yaml")
    table = {"tincap_delay_ntail": 1, "tincap_delay_npair": 2, "tincap_delay_nkeeper": 3,
             "tincap_delay_pkeeper": 4, "tincap_delay_ppair": 5, "tincap_delay_ptail": 6, "tincap_varbank": 7}
    assert params.grouped(block, table) == {"ntail": [1], "npair": [2], "nkeeper": [3], "pkeeper": [4],
                                            "ppair": [5], "ptail": [6], "banks": [7, 7]}
    assert params.subcells(params.load(ROOT / "params" / "tincap_varbank.yaml")) == []
