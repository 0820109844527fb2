# ----------------------------------------------------------------------------
# test_params.py   parameter-set refusals and limits through tincap.build
# ----------------------------------------------------------------------------

import pathlib
import subprocess

import klayout.db as kdb
import pytest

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
]


@pytest.mark.parametrize("name, key", REFUSALS, ids=[name for name, _ in REFUSALS])
def test_refused(tmp_path, name, key):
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
