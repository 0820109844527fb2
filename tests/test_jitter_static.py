# ----------------------------------------------------------------------------
# test_jitter_static.py   static test, trnoise density and the planted bug
# ----------------------------------------------------------------------------
"""Runs of the jitter method that CI makes: the sizing at tt and
ss_1v14_85c, the static test there, the second simulation of the trnoise
density, the seed's repeatability, the start of the open-line deck, the
sense sources' cases of DR-33, and the planted factor-of-two bug, which
must fail the static test."""
import csv
import hashlib
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from tincap import characterise as ch
from tincap import jitter as j

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = ["tincap_delay_cell", "tincap_varbank", "tincap_bias_ncap", "tincap_bias_pcap", "tincap_bias"]
NETLISTS = [str(ROOT / f"build/spice/{name}.spice") for name in CELLS]
LOCKS = "tt=0.5424,ss_1v14_85c=0.3527"
BUG = ROOT / "tests/faults/jitter_na_double.patch"
FIRST_SIZING = [str(ROOT / f"tests/cases/jitter/first_sizing/{name}.spice") for name in CELLS]
CASES = ROOT / "tests/cases/jitter"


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
    result = jitter(["size"] + NETLISTS + ["--out", str(out), "--locks", LOCKS, "--jobs", "4"])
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
                                             "--locks", LOCKS, "--seeds", "1", "--jobs", "4"])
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
    result = jitter(["size"] + NETLISTS + ["--out", str(out / "size"), "--locks", "tt=0.5424", "--jobs", "4"],
                    cwd=copy)
    assert result.returncode == 0, result.stderr
    good = {r["source"]: float(r["na"]) for r in rows(sized / "sources.csv") if r["corner"] == "tt"}
    bad = {r["source"]: float(r["na"]) for r in rows(out / "size/sources.csv")}
    assert bad["ptail"] == pytest.approx(2 * good["ptail"], rel=1e-3)
    result = jitter(["static"] + NETLISTS + ["--out", str(out / "static"), "--sources",
                                             str(out / "size/sources.csv"), "--locks", "tt=0.5424",
                                             "--corners", "tt", "--seeds", "1", "--jobs", "2"], cwd=copy)
    assert result.returncode == 1
    assert "outside 1 +- 0.2" in result.stderr


def test_trnoise_density_holds(tmp_path):
    result = jitter(["density", "--out", str(tmp_path), "--seeds", "4", "--jobs", "4"])
    assert result.returncode == 0, result.stderr
    found = rows(tmp_path / "density.csv")
    white = sorted((r["corner"], float(r["rc_ns"])) for r in found if r["part"] == "white")
    assert white == [("ss_1v14_85c", 0.1), ("ss_1v14_85c", 1.25), ("tt", 0.1), ("tt", 1.25)]
    for row in found:
        tol = 0.05 if row["part"] == "white" else 0.10
        assert abs(float(row["ratio"]) - 1) <= tol and row["met"] == "1"


def test_density_fails_at_a_step_of_20_ps(tmp_path):
    # trnoise interpolates between its samples, so its density falls as
    # sinc^4(f NT): 0.91 of the law at RC 0.1 ns
    result = jitter(["density", "--out", str(tmp_path), "--seeds", "1", "--corners", "tt", "--nt", "20",
                     "--jobs", "3"])
    assert result.returncode == 1
    # one seed leaves the other parts a spread of several per cent, so only
    # the short RC is judged here
    assert re.search(r"white density at RC 0\.1 ns 0\.(8[89]|9[0-3])\d of its law, outside 1 \+- 0\.05",
                     result.stderr)
    assert "rc_ns=0.1  nt_ps=20" in result.stdout
    assert (tmp_path / "tt/white_0.1ns/seed_101/run.sp").read_text().count(".param nt = 2e-11") == 1
    assert (tmp_path / "tt/white_0.1ns/seed_101/run.sp").read_text().count(".param c = 1e-13") == 1


# ============================================================================
# Sense sources (DR-33)
# ============================================================================

# NA at 1.5 times the current at the crossing
SWITCH_ROWS = [{"source": "npair_inp", "kind": "switch", "na": "1.5e-05", "flicker": "0", "k_flicker": "0",
                "id_ua": "10"}]


def old_form(text):
    """The switch sources as they were before DR-33: the source on the sense
    node, inside the sense source, so that the sensed current held its own."""
    changed = re.sub(r"^(bnz_(\S+)) \S+ ", r"\1 nzd_\2 ", text, flags=re.MULTILINE)
    assert changed != text
    return changed


def switch_run(folder, text, seed=101):
    folder.mkdir(parents=True)
    (folder / "cell.spice").write_text(text)
    deck = j.bench_deck(CASES / "switch_run.sp", ch.corners()["tt"], [folder / "cell.spice"], {})
    names = ("device_ua", "sense_max_ua", "sense_min_ua", "sim_ns")
    return j.run(folder / "run", deck, lambda log, where: ch.figures(log, names), seed)


def test_sense_current_stays_the_devices_own_under_a_strong_source(tmp_path):
    text = j.noisy_netlist((CASES / "switch_cell.spice").read_text(), SWITCH_ROWS)
    found = switch_run(tmp_path / "new", text)
    assert found["sim_ns"] == pytest.approx(20.005)
    assert found["device_ua"] > 10
    assert found["sense_max_ua"] == pytest.approx(found["device_ua"], rel=1e-3)
    assert found["sense_min_ua"] == pytest.approx(found["device_ua"], rel=1e-3)


def test_old_sense_form_diverges_on_the_same_case(tmp_path):
    # keeps the case sharp: the source inside the sense source carries
    # I / (1 - NA u / I0), which passes a pole where NA u / I0 reaches one
    text = j.noisy_netlist((CASES / "switch_cell.spice").read_text(), SWITCH_ROWS)
    found = switch_run(tmp_path / "old", old_form(text))
    assert max(abs(found["sense_max_ua"]), abs(found["sense_min_ua"])) > 100 * found["device_ua"]


def current_tails(text):
    """The tails' sources as they were before DR-33: trnoise current sources,
    beside the switches' trnoise voltage sources."""
    changed = re.sub(r"^vnz_(\S+) nzs_\S+ 0 (trnoise\(.*\))\ngnz_\S+ (\S+) (\S+) nzs_\S+ 0 1$",
                     r"inz_\1 \3 \4 \2", text, flags=re.MULTILINE)
    assert changed != text
    return changed


def line_start(folder, text_of, sources, corner="ff_1v26_m40c", vctrl=0.7971, seed=101, cells=NETLISTS):
    table = ch.corners()
    netlists = j.netlists_for(cells, folder / "netlists")
    noisy = j.write_noisy(netlists, sources, folder / "noisy", 0.0)
    noisy[0].write_text(text_of(noisy[0].read_text()))
    text = j.jitter_deck(table[corner], noisy, vctrl, periods=0)
    return j.run(folder / "run", text, lambda log, where: ch.figures(log, ("sim_ns",)), seed)


def test_silent_line_passes_the_old_stop_at_the_fast_corner(sized, tmp_path):
    # every amplitude is zero, so tt's sources stand in for the fast corner's
    mine = [r for r in j.read_rows(sized / "sources.csv") if r["corner"] == "tt"]
    found = line_start(tmp_path / "now", lambda text: text, mine)
    assert found["sim_ns"] == pytest.approx(1.01, abs=0.01)
    # the stop was found on the first sizing's cell at its own lock point,
    # and its netlists are kept for it; the second sizing's cell passes
    # 0.41 ns with either form
    first = dict(cells=FIRST_SIZING, vctrl=0.770)
    found = line_start(tmp_path / "first_now", lambda text: text, mine, **first)
    assert found["sim_ns"] == pytest.approx(1.01, abs=0.01)
    with pytest.raises(j.JitterError, match="ngspice exit"):
        line_start(tmp_path / "before", lambda text: current_tails(old_form(text)), mine, **first)
    log = (tmp_path / "before/run/run.log").read_text()
    assert re.search(r"Timestep too small; time = 4\.\d+e-10.*vsz_", log)
    # the mix of current and voltage sources makes the stop, not the sense form
    found = line_start(tmp_path / "sense", old_form, mine, **first)
    assert found["sim_ns"] == pytest.approx(1.01, abs=0.01)


def test_static_deck_runs_at_a_step_of_12_5_ps(sized, tmp_path):
    # with current and voltage trnoise sources mixed, every seed stopped at
    # 2 NT; the sources of 10 ps serve, since only the time grid matters here
    mine = [r for r in j.read_rows(sized / "sources.csv") if r["corner"] == "tt"]
    levels = j.read_crossing(sized / "crossing.csv")["tt"][j.STATIC_EDGE]
    netlists = j.netlists_for(NETLISTS, tmp_path / "netlists")
    noisy = j.write_noisy(netlists, mine, tmp_path / "noisy", 1.0, 12.5e-12)
    text = j.hold_deck(ch.corners()["tt"], noisy, 0.5424, levels, j.static_tran_lines(1.0, 12.5e-12))
    found = j.run(tmp_path / "run", text, lambda log, where: ch.figures(log, ("sim_ns",)), 101)
    assert found["sim_ns"] == pytest.approx(1.0)


def test_open_line_deck_starts_without_error(sized, tmp_path):
    table = ch.corners()
    netlists = j.netlists_for(NETLISTS, tmp_path / "netlists")
    mine = [r for r in j.read_rows(sized / "sources.csv") if r["corner"] == "tt"]
    noisy = j.write_noisy(netlists, mine, tmp_path / "noisy")
    lines = {r["source"]: float(r["na"]) for r in mine if r["kind"] == "bias"}
    text = j.jitter_deck(table["tt"], noisy, 0.5424, lines["line_vbn"], lines["line_vbp"], periods=0)
    found = j.run(tmp_path / "run", text, lambda log, folder: ch.figures(log, ("sim_ns",)), 101)
    assert found["sim_ns"] == pytest.approx(1.01, abs=0.01)
