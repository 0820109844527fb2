# ----------------------------------------------------------------------------
# test_jitter_static.py   static test, trnoise density and the planted bug
# ----------------------------------------------------------------------------
"""Runs of the jitter method that CI makes: the sizing at tt and
ss_1v14_85c, the static test there, the second simulation of the trnoise
density, the seed's repeatability, the start of the open-line deck, and the
planted factor-of-two bug, which must fail the static test."""
import csv
import hashlib
import pathlib
import shutil
import subprocess
import sys

import pytest

from tincap import characterise as ch
from tincap import jitter as j

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = ["tincap_delay_cell", "tincap_varbank", "tincap_bias_ncap", "tincap_bias_pcap", "tincap_bias"]
NETLISTS = [str(ROOT / f"build/spice/{name}.spice") for name in CELLS]
LOCKS = "tt=0.524,ss_1v14_85c=0.324"
BUG = ROOT / "tests/faults/jitter_na_double.patch"


def jitter(args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "tincap.jitter"] + args, cwd=cwd,
                          capture_output=True, text=True)


def rows(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    for path in NETLISTS:
        if not pathlib.Path(path).is_file():
            pytest.fail(f"{path} missing: run make first")
    out = tmp_path_factory.mktemp("size")
    result = jitter(["size"] + NETLISTS + ["--out", str(out), "--locks", LOCKS, "--jobs", "6"])
    assert result.returncode == 0, result.stderr
    return out


def test_sizing_writes_every_source(sized):
    found = rows(sized / "sources.csv")
    for corner in ("tt", "ss_1v14_85c"):
        names = sorted(r["source"] for r in found if r["corner"] == corner)
        assert len(names) == 13 and "line_vbn" in names and "ptail" in names
        assert all(float(r["na"]) > 0 for r in found if r["corner"] == corner)


def test_static_test_holds(sized, tmp_path):
    result = jitter(["static"] + NETLISTS + ["--out", str(tmp_path), "--sources", str(sized / "sources.csv"),
                                             "--locks", LOCKS, "--jobs", "4"])
    assert result.returncode == 0, result.stderr
    found = rows(tmp_path / "static.csv")
    assert len(found) == 4
    for row in found:
        assert 0.8 <= float(row["ratio"]) <= 1.2


def test_planted_double_amplitude_fails_the_static_test(sized, tmp_path):
    copy = tmp_path / "copy"
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True)
    for name in files.stdout.split():
        if name.startswith("tests/faults/"):
            continue
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    patched = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(BUG)], capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    out = tmp_path / "out"
    result = jitter(["size"] + NETLISTS + ["--out", str(out / "size"), "--locks", "tt=0.524", "--jobs", "6"],
                    cwd=copy)
    assert result.returncode == 0, result.stderr
    good = {r["source"]: float(r["na"]) for r in rows(sized / "sources.csv") if r["corner"] == "tt"}
    bad = {r["source"]: float(r["na"]) for r in rows(out / "size/sources.csv")}
    assert bad["ptail"] == pytest.approx(2 * good["ptail"], rel=1e-3)
    result = jitter(["static"] + NETLISTS + ["--out", str(out / "static"), "--sources",
                                             str(out / "size/sources.csv"), "--locks", "tt=0.524",
                                             "--corners", "tt", "--jobs", "2"], cwd=copy)
    assert result.returncode == 1
    assert "outside 1 +- 0.2" in result.stderr


def test_trnoise_density_holds(tmp_path):
    result = jitter(["density", "--out", str(tmp_path), "--seeds", "4", "--jobs", "4"])
    assert result.returncode == 0, result.stderr
    for row in rows(tmp_path / "density.csv"):
        assert 0.9 <= float(row["ratio"]) <= 1.1


def test_seed_repeats_the_draw_and_another_seed_does_not(tmp_path):
    text = ch.deck(j.DENSITY, ch.corners()["tt"], [], {"run": "50n"})

    def digest(log, folder):
        return hashlib.sha256((folder / "rc.dat").read_bytes()).hexdigest()

    first = j.run(tmp_path / "a", text, digest, 101)
    again = j.run(tmp_path / "b", text, digest, 101)
    other = j.run(tmp_path / "c", text, digest, 102)
    assert first == again != other


def test_open_line_deck_starts_without_error(sized, tmp_path):
    table = ch.corners()
    netlists = j.netlists_for(NETLISTS, tmp_path / "netlists")
    mine = [r for r in j.read_rows(sized / "sources.csv") if r["corner"] == "tt"]
    noisy = j.write_noisy(netlists, mine, tmp_path / "noisy")
    lines = {r["source"]: float(r["na"]) for r in mine if r["kind"] == "bias"}
    text = j.jitter_deck(table["tt"], noisy, 0.524, lines["line_vbn"], lines["line_vbp"], periods=0)
    found = j.run(tmp_path / "run", text, lambda log, folder: ch.figures(log, ("sim_ns",)), 101)
    assert found["sim_ns"] == pytest.approx(1.01, abs=0.01)
