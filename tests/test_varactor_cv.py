# ----------------------------------------------------------------------------
# test_varactor_cv.py   varactor C-V bench against the hand calculation
# ----------------------------------------------------------------------------
import pathlib
import shutil
import subprocess
import tomllib

import pytest

from tincap import cvcalc, params

ROOT      = pathlib.Path(__file__).resolve().parents[1]
CELL      = "tincap_varbank"
SCHEMATIC = ROOT / "build/spice/tincap_varbank.spice"
PARAMS    = ROOT / "params/tincap_varbank.yaml"
LIMITS    = ROOT / "signoff/tincap.limits.toml"
RUNS      = ROOT / "build/signoff/tincap.sim.varactor/spec/varactor"

# The hand value includes the extracted wiring on OUTP, so only the model and
# the bench are compared here. At tt they agreed to better than 1e-5.
TOLERANCE = 0.05


def hand(v, wiring=0.0):
    return cvcalc.bank(SCHEMATIC, CELL, "OUTP", v, "tt") + wiring


# ============================================================================
# Bench at tt
# ============================================================================

@pytest.fixture(scope="module")
def tt_run():
    command = ["signoff", "sim", "signoff/tincap.toml", "varactor", "--corner", "tt"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return RUNS / "tt"


def test_bench_matches_hand_calculation(tt_run):
    text = (tt_run / "run.log").read_text()
    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    vdd = cvcalc.figure(text, "vdd_v")
    vout = cvcalc.figure(text, "vout_v")
    vcheck = cvcalc.figure(text, "vcheck_v")
    assert vdd == pytest.approx(corners["tt"]["vdd"])
    assert vout == pytest.approx(vdd - 0.4)

    # signoff must have simulated the extracted bank, wiring and all
    wiring = cvcalc.wiring_on(tt_run / "cells.spice", CELL, "OUTP")
    assert wiring > 0

    cvcalc.compare(text, "c_check_ff", hand(vcheck, wiring) * 1e15, TOLERANCE)
    cvcalc.compare(text, "c_vctrl0_ff", hand(vout, wiring) * 1e15, TOLERANCE)
    cvcalc.compare(text, "c_vctrlvdd_ff", hand(vout - vdd, wiring) * 1e15, TOLERANCE)
    ratio = hand(vout, wiring) / hand(vout - vdd, wiring)
    cvcalc.compare(text, "cmax_cmin", ratio, TOLERANCE)
    assert cvcalc.figure(text, "cmax_cmin") > 1
    assert cvcalc.figure(text, "c_rising_steps") == 0


def test_bench_log_has_no_error(tt_run):
    cvcalc.check_log(tt_run / "run.log")


# ============================================================================
# Comparison
# ============================================================================

# c_check_ff at tt, fF
EXPECTED = 65.95


@pytest.mark.parametrize("scale", [1.0, 1 + TOLERANCE - 0.001, 1 - TOLERANCE + 0.001])
def test_compare_passes_within_tolerance(scale):
    text = f"c_check_ff = {EXPECTED * scale:.10e}\n"
    assert abs(cvcalc.compare(text, "c_check_ff", EXPECTED, TOLERANCE)) <= TOLERANCE


@pytest.mark.parametrize("scale", [2.0, 0.5, 1 + TOLERANCE + 0.001, 1 - TOLERANCE - 0.001])
def test_compare_fails_outside_tolerance(scale):
    text = f"c_check_ff = {EXPECTED * scale:.10e}\n"
    with pytest.raises(cvcalc.CheckError):
        cvcalc.compare(text, "c_check_ff", EXPECTED, TOLERANCE)


@pytest.mark.parametrize("text", [
    "",
    "c_vctrl0_ff = 9.63e+01\n",
    "c_check_ff = 6.59x5e+01\n",
    "c_check_ff = \n",
    "c_check_ff = nan\n",
    "c_check_ff = 6.595e+01\nc_check_ff = 1.319e+02\n",
])
def test_compare_fails_on_missing_or_garbled_figure(text):
    with pytest.raises(cvcalc.CheckError):
        cvcalc.compare(text, "c_check_ff", EXPECTED, TOLERANCE)


def test_hand_value_passes_and_scaled_values_fail():
    expected = hand(0.3) * 1e15
    # the printed figure keeps ten digits, so it differs from the hand value by about 1e-11
    assert cvcalc.compare(f"c_check_ff = {expected:.10e}", "c_check_ff", expected, TOLERANCE) == pytest.approx(0, abs=1e-9)
    for scale in (2.0, 0.5):
        with pytest.raises(cvcalc.CheckError):
            cvcalc.compare(f"c_check_ff = {expected * scale:.10e}", "c_check_ff", expected, TOLERANCE)


# ============================================================================
# Logs
# ============================================================================

def test_clean_log_passes(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("cmax_cmin = 3.8e+00\nNote: Simulation executed from .control section\n")
    assert cvcalc.check_log(log)


@pytest.mark.parametrize("line", [
    "Error: 1.2e+03 out of range for cosh",
    "ngspice: error: no such vector",
])
def test_log_with_error_fails(tmp_path, line):
    log = tmp_path / "run.log"
    log.write_text(f"cmax_cmin = 3.8e+00\n{line}\n")
    with pytest.raises(cvcalc.CheckError):
        cvcalc.check_log(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(cvcalc.CheckError):
        cvcalc.check_log(tmp_path / "run.log")


@pytest.mark.parametrize("content", [b"\n", b"cmax_cmin = 3.8e+00\n", b"\x00\x9f\xffNote\x00"])
def test_empty_cut_or_garbled_log_fails(tmp_path, content):
    log = tmp_path / "run.log"
    log.write_bytes(content)
    with pytest.raises(cvcalc.CheckError):
        cvcalc.check_log(log)


# ============================================================================
# Hand calculation
# ============================================================================

def test_derivative_matches_model_charge():
    varactor = cvcalc.Varactor(5.0, 0.5, "tt")
    step = 1e-5
    for v in (-0.6, -0.4, 0.0, 0.24, 0.3, 0.5, 0.8, 1.0):
        slope = (varactor.charge(v + step) - varactor.charge(v - step)) / (2 * step)
        assert varactor.capacitance(v) == pytest.approx(slope + varactor.fixed, rel=1e-6)


def test_capacitance_spans_cmin_to_cmax():
    varactor = cvcalc.Varactor(5.0, 0.5, "tt")
    low, high = varactor.value("cmin"), varactor.value("cmax")
    assert varactor.capacitance(-3.0) == pytest.approx(low + varactor.fixed, rel=1e-6)
    assert varactor.capacitance(3.0) == pytest.approx(high + varactor.fixed, rel=1e-6)
    assert varactor.fixed == pytest.approx(0.15e-15)


def test_unit_count_follows_parameter_set():
    cell = params.load(PARAMS)
    labels = [label for label, net in cell["nets"].items() if net == "OUTP"]
    count = sum(row.count(label) for row in cell["pattern"] for label in labels)
    assert len(cvcalc.units_on(SCHEMATIC, CELL, "OUTP")) == count


def test_missing_corner_fails():
    with pytest.raises(cvcalc.CheckError):
        cvcalc.Varactor(5.0, 0.5, "xx")


def test_garbled_corner_value_fails(tmp_path):
    kit = cvcalc.kit_root()
    model = tmp_path / "sky130A" / cvcalc.MODEL
    corner = tmp_path / "sky130A" / cvcalc.CORNER.format(process="tt")
    model.parent.mkdir(parents=True)
    corner.parent.mkdir(parents=True)
    shutil.copy(kit / cvcalc.MODEL, model)
    (corner.parent.parent / "tt.spice").write_text('.include "tt/nonfet.spice"\n')
    text = (kit / cvcalc.CORNER.format(process="tt")).read_text()
    garbled = text.replace("cnwvc_tox='41.6503*1.024'", "cnwvc_tox='41.6503*'")
    assert garbled != text
    corner.write_text(garbled)
    varactor = cvcalc.Varactor(5.0, 0.5, "tt", root=tmp_path)
    with pytest.raises(cvcalc.CheckError):
        varactor.capacitance(0.3)


def test_netlist_without_cell_or_values_fails(tmp_path):
    netlist = tmp_path / "bank.spice"
    netlist.write_text(".subckt other A B\n.ends other\n")
    with pytest.raises(cvcalc.CheckError):
        cvcalc.units_on(netlist, CELL, "OUTP")
    netlist.write_text(f".subckt {CELL} OUTP OUTN VCTRL VSS\nCw0 OUTP VSS\n.ends {CELL}\n")
    with pytest.raises(cvcalc.CheckError):
        cvcalc.wiring_on(netlist, CELL, "OUTP")


def test_wiring_by_neighbour_splits_the_total(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt tincap_delay_cell OUTP OUTN VSS\nCw0 OUTP VSS 2f\nCw1 OUTN OUTP 3e-15\n"
                       "Cw2 VSS OUTP 1f\nCw3 OUTN VSS 7f\n.ends tincap_delay_cell\n")
    found = cvcalc.wiring_by_neighbour(netlist, "tincap_delay_cell", "OUTP")
    assert found == pytest.approx({"vss": 3e-15, "outn": 3e-15})
    total = cvcalc.wiring_on(netlist, "tincap_delay_cell", "OUTP")
    assert sum(found.values()) == pytest.approx(total)


def test_wiring_by_neighbour_refuses_a_capacitor_without_value(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt tincap_delay_cell OUTP VSS\nCw0 OUTP VSS\n.ends tincap_delay_cell\n")
    with pytest.raises(cvcalc.CheckError):
        cvcalc.wiring_by_neighbour(netlist, "tincap_delay_cell", "OUTP")
    with pytest.raises(cvcalc.CheckError):
        cvcalc.wiring_by_neighbour(netlist, "tincap_other", "OUTP")
