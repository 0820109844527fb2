# ----------------------------------------------------------------------------
# test_characterise.py   delay-line summary, budgets, noise and log parsing
# ----------------------------------------------------------------------------
import math

import pytest

from tincap import characterise as ch
from tincap.characterise import SweepError

T = ch.PERIOD


def point(vctrl, delay, swing=0.6, current=50.0):
    return {"vctrl_v": vctrl, "line_delay_ns": delay, "swing_v": swing, "cell_ua": current,
            "first_stage_ns": delay / 8, "last_stage_ns": delay / 8}


def falling(delays, start=0.0, step=0.2):
    return [point(start + k * step, d) for k, d in enumerate(delays)]


# ============================================================================
# Log parsing
# ============================================================================

GOOD = """
vdd_v = 1.2
vctrl_v = 6.000000e-01
line_delay_ns = 1.000000e+01
stage_delay_ns = 1.250000e+00
swing_v = 5.0e-01
cell_ua = 4.9e+01
first_stage_ns = 1.2e+00
last_stage_ns = 1.3e+00
Note: Simulation executed from .control section
"""


def test_figures_read_a_good_log():
    found = ch.figures(GOOD)
    assert found["line_delay_ns"] == 10.0
    assert found["cell_ua"] == 49.0


@pytest.mark.parametrize("line", [
    "Error: 1.5e+09 out of range for cosh",
    "Error: measure  t_tap8  when(WHEN) : out of interval",
    "ngspice: error: no such vector",
])
def test_an_error_line_fails(line):
    with pytest.raises(SweepError):
        ch.figures(GOOD + line + "\n")


def test_a_log_cut_short_fails():
    with pytest.raises(SweepError):
        ch.figures(GOOD.replace("Note: Simulation executed from .control section\n", ""))


def test_the_line_reader_adds_the_longest_stage():
    text = GOOD + taps([1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7])
    assert math.isclose(ch.read_line(text)["max_stage_ns"], 1.7)
    with pytest.raises(SweepError, match="tap crossings missing"):
        ch.read_line(GOOD)


def test_a_missing_figure_fails():
    with pytest.raises(SweepError):
        ch.figures(GOOD.replace("swing_v = 5.0e-01\n", ""))


def test_a_garbled_figure_fails():
    with pytest.raises(SweepError):
        ch.figures(GOOD.replace("swing_v = 5.0e-01", "swing_v = five"))


def test_a_figure_printed_twice_fails():
    with pytest.raises(SweepError):
        ch.figures(GOOD + "cell_ua = 5.0e+01\n")


def test_a_log_without_analysis_time_fails(tmp_path):
    (tmp_path / "run.log").write_text(GOOD)
    with pytest.raises(SweepError):
        ch.cpu_seconds(tmp_path)


def test_an_unknown_corner_fails():
    with pytest.raises(SweepError):
        ch.sweep([], "unused", [("nokit_corner", "x", {})], 1)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(SweepError):
        ch.sweep([tmp_path / "none.spice"], tmp_path, [("tt", "x", {})], 1)


def test_levels_start_at_zero_then_floor_to_vdd():
    values = ch.levels(1.2, 0.2, 7)
    assert values[0] == 0.0 and values[1] == 0.2
    assert math.isclose(values[-1], 1.2)
    with pytest.raises(SweepError):
        ch.levels(1.2, 1.3, 7)


# ============================================================================
# Corner summary
# ============================================================================

def test_summary_takes_d_max_at_the_floor_and_d_min_at_vdd():
    rows = ch.summary(falling([30.0, 14.0, 11.0, 8.0, 7.0]), vfloor=0.2)
    assert rows["d_max_ns"] == 14.0          # the point below the floor is left out
    assert rows["d_min_ns"] == 7.0
    assert rows["monotonic"] == 1


def test_summary_does_not_depend_on_point_order():
    points = falling([30.0, 14.0, 11.0, 8.0, 7.0])
    assert ch.summary(points, 0.2) == ch.summary(list(reversed(points)), 0.2)


def test_summary_finds_a_rise_in_delay_with_vctrl():
    rows = ch.summary(falling([20.0, 14.0, 11.0, 11.5, 7.0]), vfloor=0.2)
    assert rows["monotonic"] == 0


def test_lock_point_and_gain_by_interpolation():
    rows = ch.summary(falling([20.0, 14.0, 12.0, 8.0, 7.0]), vfloor=0.2)
    # 12 ns at 0.4 V, 8 ns at 0.6 V: 10 ns halfway, slope -20 ns/V
    assert math.isclose(rows["vctrl_lock_v"], 0.5)
    assert math.isclose(rows["kdl_ns_per_v"], -20.0)


def test_swing_and_current_pick_least_and_greatest_in_both_orders():
    points = falling([14.0, 12.0, 8.0], start=0.2)
    points[0]["swing_v"], points[2]["swing_v"] = 0.4, 0.7
    points[0]["cell_ua"], points[2]["cell_ua"] = 52.0, 48.0
    for order in (points, list(reversed(points))):
        rows = ch.summary(order, 0.2)
        assert (rows["swing_min_v"], rows["swing_max_v"]) == (0.4, 0.7)
        assert (rows["cell_ua_min"], rows["cell_ua_max"]) == (48.0, 52.0)


def test_swing_decay_reads_the_worst_last_to_first_ratio_in_both_orders():
    points = falling([14.0, 12.0, 8.0], start=0.2)
    points[0]["last_stage_ns"] = 2 * points[0]["first_stage_ns"]
    points[2]["last_stage_ns"] = 1.1 * points[2]["first_stage_ns"]
    for order in (points, list(reversed(points))):
        assert math.isclose(ch.summary(order, 0.2)["last_to_first_max"], 2.0)


def test_summary_needs_two_points():
    with pytest.raises(SweepError):
        ch.summary(falling([10.0]), 0.0)


# ============================================================================
# Line range budget
# ============================================================================

def corner_row(name, d_min, d_max, monotonic=1):
    return {"corner": name, "d_min_ns": d_min, "d_max_ns": d_max, "monotonic": monotonic}


def good_rows():
    return [
        corner_row("tt", 7.0, 14.0),
        corner_row("ss_1v14_85c", 8.0, 15.0),
        corner_row("ss_1v14_m40c", 8.0, 15.0),
        corner_row("ff_1v26_m40c", 6.0, 12.0),
    ]


def unmet(rows):
    return {(b, c) for b, c, _, _, met in ch.budgets(rows) if not met}


def test_good_rows_meet_every_budget():
    assert unmet(good_rows()) == set()


@pytest.mark.parametrize("corner,field,value,budget", [
    ("ss_1v14_85c", "d_min_ns", 0.85 * T + 0.01, "d_min_slow"),
    ("ss_1v14_m40c", "d_min_ns", 0.85 * T + 0.01, "d_min_slow"),
    ("ff_1v26_m40c", "d_max_ns", 1.15 * T - 0.01, "d_max_fast"),
    ("ff_1v26_m40c", "d_max_ns", 1.25 * T + 0.01, "d_max_fast"),
    ("tt", "d_max_ns", 1.8 * T, "d_max_all"),
    ("tt", "d_min_ns", T, "lock_range"),
    ("tt", "monotonic", 0, "monotonic"),
])
def test_just_past_each_budget_fails(corner, field, value, budget):
    rows = good_rows()
    next(r for r in rows if r["corner"] == corner)[field] = value
    assert (budget, corner) in unmet(rows)


@pytest.mark.parametrize("corner,field,value", [
    ("ss_1v14_85c", "d_min_ns", 0.85 * T - 0.01),
    ("ff_1v26_m40c", "d_max_ns", 1.15 * T + 0.01),
    ("ff_1v26_m40c", "d_max_ns", 1.25 * T - 0.01),
    ("tt", "d_max_ns", 1.8 * T - 0.01),
])
def test_just_inside_each_budget_passes(corner, field, value):
    rows = good_rows()
    next(r for r in rows if r["corner"] == corner)[field] = value
    assert unmet(rows) == set()


def test_a_missing_slow_or_fast_corner_fails():
    rows = [r for r in good_rows() if r["corner"] not in ("ss_1v14_m40c", "ff_1v26_m40c")]
    assert {("d_min_slow", "ss_1v14_m40c"), ("d_max_fast", "ff_1v26_m40c")} <= unmet(rows)


# ============================================================================
# Noise figures
# ============================================================================

def noise_point(r_k=20.0, f_mhz=100.0, vn_uv=500.0, cell_ua=50.0):
    return {"rdiff_k": r_k, "fpole_mhz": f_mhz, "vn_uv": vn_uv, "cell_ua": cell_ua}


def test_noise_factor_from_its_definition():
    found = ch.noise_summary(noise_point(), 27.0)
    c_l = 2 / (2 * math.pi * 20e3 * 100e6)
    kt = 1.380649e-23 * 300.15
    assert math.isclose(found["cl_ff"], c_l * 1e15)
    assert math.isclose(found["f_noise"], (500e-6) ** 2 / (2 * kt / c_l))
    stage = math.sqrt(2 * kt * c_l * found["f_noise"]) / 50e-6
    assert math.isclose(found["jitter_stage_ps"], stage * 1e12)
    assert math.isclose(found["jitter_line_ps"], 3 * stage * 1e12)


def test_twice_the_resistance_halves_the_load():
    one = ch.noise_summary(noise_point(r_k=10.0), 27.0)
    two = ch.noise_summary(noise_point(r_k=20.0), 27.0)
    assert math.isclose(one["cl_ff"], 2 * two["cl_ff"])


def test_share_is_met_just_inside_and_not_just_past():
    base = ch.noise_summary(noise_point(), 27.0)["jitter_line_ps"]
    for vn, fits in ((500.0 * 3.29 / base, 1), (500.0 * 3.31 / base, 0)):
        found = ch.noise_summary(noise_point(vn_uv=vn), 27.0)
        assert found["fits_share"] == fits
    past = ch.noise_summary(noise_point(vn_uv=1000.0 * 3.3 / base), 27.0)
    assert math.isclose(past["cell_ua_needed"], 50.0 * 4)


@pytest.mark.parametrize("name", ["rdiff_k", "fpole_mhz", "vn_uv", "cell_ua"])
def test_a_missing_noise_figure_fails(name):
    found = noise_point()
    del found[name]
    with pytest.raises(SweepError):
        ch.noise_summary(found, 27.0)


def test_hand_delay_is_0_69_rc():
    assert math.isclose(ch.hand_stage_delay_ns(100.0, 0.5, 50.0), math.log(2) * 1.0)
    with pytest.raises(SweepError):
        ch.hand_stage_delay_ns(100.0, 0.0, 50.0)


# ============================================================================
# Stalled lines
# ============================================================================

STALL = "run: ngspice error: Error: measure  t_tap7  when(WHEN) : out of interval"


def test_a_missing_tap_crossing_is_a_stall_and_other_errors_are_not():
    assert ch.Failure("tt", "vctrl_0.200", STALL).stalled
    assert not ch.Failure("tt", "vctrl_0.200", "run: ngspice exit 1").stalled
    assert not ch.Failure("tt", "vctrl_0.200", "run: Error: 1.5e+09 out of range for cosh").stalled


def test_a_stall_at_the_floor_leaves_d_max_undefined():
    rows = ch.summary(falling([12.0, 9.0, 7.0], start=0.4), vfloor=0.2, stalled=[0.0, 0.2])
    assert math.isnan(rows["d_max_ns"])
    assert rows["d_max_live_ns"] == 12.0
    assert rows["monotonic"] == 0
    assert rows["stalled_up_to_v"] == 0.2


def test_a_stall_below_the_floor_is_not_counted():
    rows = ch.summary(falling([14.0, 9.0, 7.0], start=0.2), vfloor=0.2, stalled=[0.0])
    assert rows["d_max_ns"] == 14.0 and rows["monotonic"] == 1


def test_an_undefined_d_max_fails_its_budgets():
    rows = good_rows()
    rows[0]["d_max_ns"] = math.nan
    assert {("d_max_all", "tt"), ("lock_range", "tt")} <= unmet(rows)


# ============================================================================
# Stage delays from the tap crossings
# ============================================================================

def taps(delays, start=23.0):
    times, lines = [start], []
    for delay in delays:
        times.append(times[-1] + delay)
    for tap, value in enumerate(times):
        lines.append(f"t_tap{tap}              =  {value * 1e-9:.6e}")
    return "\n".join(lines) + "\n"


def test_stage_delays_from_the_tap_crossings():
    delays = ch.stage_delays(taps([1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7]))
    assert [round(d, 6) for d in delays] == [1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7]


@pytest.mark.parametrize("slow", [0, 7])
def test_a_stage_over_half_a_period_is_a_lost_edge(slow):
    delays = [1.5] * 8
    delays[slow] = T / 2 + 0.01
    with pytest.raises(SweepError, match="edge lost") as caught:
        ch.stage_delays(taps(delays))
    assert ch.Failure("tt", "vctrl_1.200", str(caught.value)).stalled


def test_a_stage_just_inside_half_a_period_passes():
    assert max(ch.stage_delays(taps([1.5] * 7 + [T / 2 - 0.01]))) < T / 2


def test_missing_or_repeated_tap_crossings_fail():
    text = taps([1.5] * 8)
    with pytest.raises(SweepError):
        ch.stage_delays(text.replace("t_tap4", "t_tapx"))
    with pytest.raises(SweepError):
        ch.stage_delays(text + "t_tap4 = 3.0e-08\n")
