# ----------------------------------------------------------------------------
# test_taps.py   contacted-tap check and the Magic licon.16 report
# ----------------------------------------------------------------------------
import os
import pathlib
import subprocess

import klayout.db as kdb
import pytest

from tincap import taps, tech

ROOT = pathlib.Path(__file__).resolve().parents[1]


def write(path, shapes):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tincap_case")
    for layer, box in shapes:
        top.shapes(layout.layer(*tech.LAYERS[layer])).insert(kdb.Box(*box))
    layout.write(str(path))
    return path


TAP = ("tap", (0, 0, 2000, 410))
LICON = ("licon", (120, 120, 290, 290))


def test_contacted_tap_passes(tmp_path):
    assert taps.main([str(write(tmp_path / "a.gds", [TAP, LICON]))]) == 0


def test_bare_tap_piece_fails(tmp_path):
    path = write(tmp_path / "a.gds", [TAP, LICON, ("tap", (3000, 0, 3410, 410))])
    name, count, bare = taps.uncontacted(path)
    assert (count, len(bare)) == (2, 1)
    assert taps.main([str(path)]) == 1


def test_poly_splits_tap_and_far_side_is_bare(tmp_path):
    path = write(tmp_path / "a.gds", [TAP, LICON, ("poly", (900, -200, 1100, 610))])
    assert taps.main([str(path)]) == 1


def test_gate_region_is_not_a_tap(tmp_path):
    right = ("licon", (1710, 120, 1880, 290))
    path = write(tmp_path / "a.gds", [TAP, LICON, right, ("poly", (900, -200, 1100, 610))])
    assert taps.main([str(path)]) == 0


def test_no_tap_fails(tmp_path):
    assert taps.main([str(write(tmp_path / "a.gds", [LICON]))]) == 1


def test_missing_and_garbled_files_fail(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02nonsense")
    assert taps.main([str(tmp_path / "none.gds")]) == 1
    assert taps.main([str(garbled)]) == 1
    assert taps.main([]) == 1


def test_built_cells_pass():
    built = sorted((ROOT / "build" / "gds").glob("*.gds"))
    assert built, "no built GDS; run make first"
    assert taps.main([str(p) for p in built]) == 0


def test_magic_reports_licon16_on_the_kit_varactor(tmp_path):
    # While this holds, the licon.16 item of tincap_varbank is a tool row.
    rc = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    script = ROOT / "tests" / "cases" / "magic_var_licon16.tcl"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                         cwd=tmp_path, capture_output=True, text=True, timeout=300)
    reports = [line for line in run.stdout.splitlines() if line.startswith("WHY ")]
    assert reports, run.stdout[-2000:] + run.stderr[-2000:]
    assert any("licon.16" in line for line in reports)
