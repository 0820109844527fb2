# ----------------------------------------------------------------------------
# test_delay_benches.py   delay-cell decks at tt against hand figures
# ----------------------------------------------------------------------------
import math
import pathlib

import pytest

from tincap import characterise as ch

ROOT      = pathlib.Path(__file__).resolve().parents[1]
SCHEMATIC = [ROOT / "build/spice/tincap_delay_cell.spice", ROOT / "build/spice/tincap_varbank.spice"]
VCTRL     = "1.2000"

# The hand delay is 0.69 C_L R with R = swing / I, C_L from the noise deck's
# output pole. The stage is not a linear RC (the loads switch and the swing
# does not settle fully), so the band is wide, but its ends are less than a
# factor of 2 apart, so a delay off by 2 either way falls outside.
BAND = (0.72, 1.38)


# ============================================================================
# Runs at tt, VCTRL = VDD
# ============================================================================

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    out = tmp_path_factory.mktemp("delay")
    task = [("tt", "vctrl_1.200", {"vctrl": VCTRL})]
    line, errors = ch.sweep(SCHEMATIC, out / "line", task, 1)
    assert not errors, errors
    noise, errors = ch.sweep(SCHEMATIC, out / "noise", task, 1, ch.NOISE, ch.read_noise)
    assert not errors, errors
    stack, errors = ch.sweep(SCHEMATIC, out / "stack", [("tt", "op", {})], 1, ch.STACK, ch.read_stack)
    assert not errors, errors
    return line["tt"][0], noise["tt"][0], stack["tt"][0]


def test_decks_print_no_error(runs):
    # sweep() fails a run on any error line, so reaching here is the check
    line, noise, stack = runs
    assert line["line_delay_ns"] > 0 and noise["vn_uv"] > 0 and stack["vcm_v"] > 0


def test_stage_delay_against_hand_calculation(runs):
    line, noise, _ = runs
    cl_ff = ch.noise_summary(noise, 27.0)["cl_ff"]
    hand = ch.hand_stage_delay_ns(cl_ff, line["swing_v"], line["cell_ua"])
    ratio = line["stage_delay_ns"] / hand
    assert BAND[0] <= ratio <= BAND[1], (line["stage_delay_ns"], hand)


def test_band_catches_a_factor_of_two(runs):
    line, noise, _ = runs
    cl_ff = ch.noise_summary(noise, 27.0)["cl_ff"]
    hand = ch.hand_stage_delay_ns(cl_ff, line["swing_v"], line["cell_ua"])
    for wrong in (2 * hand, hand / 2):
        assert not BAND[0] <= line["stage_delay_ns"] / wrong <= BAND[1]


def test_noise_density_against_single_pole_integral(runs):
    # a single pole integrates S_v(0) over pi/2 times the pole frequency
    _, noise, _ = runs
    single = (noise["sv_nv"] * 1e-9) ** 2 * math.pi / 2 * noise["fpole_mhz"] * 1e6
    ratio = (noise["vn_uv"] * 1e-6) ** 2 / single
    assert 0.6 <= ratio <= 1.4


def test_tail_has_headroom_at_tt(runs):
    _, _, stack = runs
    assert min(stack["sw_margin_mv"], stack["bal_margin_mv"]) > 0
