# ----------------------------------------------------------------------------
# test_characterise.py   line summary, rules, budgets, mismatch and log parsing
# ----------------------------------------------------------------------------
import math

import pytest

from tincap import characterise as ch
from tincap.characterise import SweepError

T = ch.PERIOD


def point(vctrl, delay, current=25.0, odd_even=1.0, level=0.0, gap=0.0, lost=0, extra=0,
          margin=(100.0, 100.0)):
    return {"vctrl_v": vctrl, "line_delay_ns": delay, "cell_ua": current, "odd_even_ps": odd_even,
            "cross_level": level, "rail_gap": gap, "lost_edges": lost, "extra_edges": extra,
            "stalled": int(math.isnan(delay)), "tail_n_mv": margin[0], "tail_p_mv": margin[1]}


def falling(delays, start=0.0, step=0.2, **kw):
    return [point(start + k * step, d, **kw) for k, d in enumerate(delays)]


# ============================================================================
# Log parsing
# ============================================================================

GOOD = """
vdd_v = 1.2
vctrl_v = 6.000000e-01
sim_ns = 6.1e+01
vbn_v = 6.5e-01
vbp_v = 4.3e-01
Note: Simulation executed from .control section
"""


def test_figures_read_a_good_log():
    found = ch.figures(GOOD, ch.LINE_FIGURES)
    assert found["sim_ns"] == 61.0


@pytest.mark.parametrize("line", [
    "Error: 1.5e+09 out of range for cosh",
    "ngspice: error: no such vector",
])
def test_an_error_line_fails(line):
    with pytest.raises(SweepError):
        ch.figures(GOOD + line + "\n", ch.LINE_FIGURES)


def test_a_log_cut_short_fails():
    with pytest.raises(SweepError):
        ch.figures(GOOD.replace("Note: Simulation executed from .control section\n", ""), ch.LINE_FIGURES)


def test_a_missing_figure_fails():
    with pytest.raises(SweepError):
        ch.figures(GOOD.replace("sim_ns", "sim"), ch.LINE_FIGURES)


def test_a_garbled_figure_fails():
    with pytest.raises(SweepError):
        ch.figures(GOOD.replace("6.1e+01", "six"), ch.LINE_FIGURES)


def test_a_line_run_without_its_waveforms_fails(tmp_path):
    with pytest.raises(SweepError):
        ch.read_line(GOOD, tmp_path)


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


def test_a_missing_probe_marker_fails(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("title\n.param vctrl = 1\n.control\n* probes: save\n.endc\n")
    with pytest.raises(SweepError):
        ch.deck(bench, ch.corners()["tt"], [], {}, probes=("save all", "wrdata x"))


def test_the_mismatch_switch_is_set_only_when_asked(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("title\n.param vctrl = 1\n")
    assert "MC_MM_SWITCH=0" in ch.deck(bench, ch.corners()["tt"], [], {})
    assert "MC_MM_SWITCH=1" in ch.deck(bench, ch.corners()["tt"], [], {}, mismatch=True)
    alone = ch.deck(bench, ch.corners()["tt"], [], {}, mismatch="varactors")
    assert "MC_MM_SWITCH=1" in alone and "mismatch_factor=0" in alone
    assert "mismatch_factor=1" in ch.deck(bench, ch.corners()["tt"], [], {}, mismatch=True)


def test_levels_start_at_zero_then_floor_to_vdd():
    values = ch.levels(1.2, 0.2, 6)
    assert values[0] == 0.0 and values[1] == 0.2 and math.isclose(values[-1], 1.2)
    with pytest.raises(SweepError):
        ch.levels(1.2, 1.3, 6)


# ============================================================================
# Tail probes
# ============================================================================

def test_tail_devices_from_the_schematic(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt tincap_delay_cell a\nXntail_0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2\n"
                       "Xntail_3 TN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2\n"
                       "Xptail_9 TP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2\n.ends\n")
    devices = ch.tail_devices(netlist)
    assert devices == {"n": ("xntail_3", "sky130_fd_pr__nfet_01v8_lvt"),
                       "p": ("xptail_9", "sky130_fd_pr__pfet_01v8_lvt")}
    save, write = ch.probes(devices)
    assert "@m.xd4.xntail_3.msky130_fd_pr__nfet_01v8_lvt[vdsat]" in save and write.startswith("wrdata tails.dat")


def test_tail_devices_from_the_extracted_netlist(tmp_path):
    # Magic names devices x0, x1 ... and may list TN on either diffusion; the
    # row-end dummy on TN has its gate on VSS and is not a tail
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt tincap_delay_cell a\nX0 tn VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5\n"
                       "X1 VSS VBN tn VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5\n+ ad=0.1\n"
                       "X2 OUTP INN tp VDD sky130_fd_pr__pfet_01v8_lvt w=5.4 l=0.35\n"
                       "X3 tp VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1.5\n.ends\n")
    assert ch.tail_devices(netlist) == {"n": ("x1", "sky130_fd_pr__nfet_01v8_lvt"),
                                        "p": ("x3", "sky130_fd_pr__pfet_01v8_lvt")}


def test_a_netlist_without_both_tails_has_no_tail_probes(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt tincap_delay_cell a\nX0 a b c d sky130_fd_pr__nfet_01v8_lvt\n"
                       "X1 tn VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt\n"
                       "X2 tp VBP VDD VDD sky130_fd_pr__nfet_01v8_lvt\n.ends\n")
    assert ch.tail_devices(netlist) is None
    assert ch.tail_devices(tmp_path / "missing.spice") is None


# ============================================================================
# Corner summary
# ============================================================================

def test_summary_takes_d_max_at_the_floor_and_d_min_at_vdd():
    rows = ch.summary(falling([16.0, 14.0, 11.0, 8.0], start=0.0), vfloor=0.2)
    assert rows["d_max_ns"] == 14.0 and rows["d_min_ns"] == 8.0 and rows["monotonic"] == 1


def test_summary_does_not_depend_on_point_order():
    points = falling([16.0, 14.0, 11.0, 8.0])
    assert ch.summary(points, 0.2) == ch.summary(list(reversed(points)), 0.2)


def test_summary_finds_a_rise_in_delay_with_vctrl():
    assert ch.summary(falling([16.0, 14.0, 14.5, 8.0]), 0.2)["monotonic"] == 0


def test_lock_point_gain_and_current_by_interpolation():
    points = falling([16.0, 12.0, 8.0], start=0.2)
    points[1]["cell_ua"], points[2]["cell_ua"] = 30.0, 20.0
    rows = ch.summary(points, 0.2)
    assert math.isclose(rows["vctrl_lock_v"], 0.5)
    assert math.isclose(rows["kdl_ns_per_v"], -20.0)
    assert math.isclose(rows["cell_ua_lock"], 25.0)


def test_a_stall_at_the_floor_leaves_d_max_undefined():
    rows = ch.summary(falling([math.nan, math.nan, 9.0, 7.0], start=0.0), vfloor=0.2)
    assert math.isnan(rows["d_max_ns"])
    assert rows["d_max_live_ns"] == 9.0
    assert rows["monotonic"] == 0
    assert rows["stalled_up_to_v"] == 0.2


def test_a_stall_below_the_floor_is_not_counted():
    rows = ch.summary(falling([math.nan, 14.0, 9.0, 7.0], start=0.0), vfloor=0.2)
    assert rows["d_max_ns"] == 14.0 and rows["monotonic"] == 1


@pytest.mark.parametrize("order", [1, -1])
def test_odd_even_skips_a_stalled_point_in_both_orders(order):
    points = falling([math.nan, 12.0, 10.0], start=0.2)
    points[0]["odd_even_ps"] = math.nan
    points[1]["odd_even_ps"], points[2]["odd_even_ps"] = 3.0, 6.0
    assert ch.summary(points[::order], 0.2)["odd_even_ps"] == 6.0


def test_summary_needs_two_points():
    with pytest.raises(SweepError):
        ch.summary(falling([10.0]), 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_rules_pick_the_worst_in_both_orders(order):
    points = falling([14.0, 12.0, 10.0], start=0.2)
    points[0].update(cross_level=-0.03, rail_gap=0.02, tail_n_mv=50.0, tail_p_mv=80.0, lost_edges=1)
    points[2].update(cross_level=0.02, rail_gap=0.04, tail_n_mv=70.0, tail_p_mv=30.0, extra_edges=2)
    found = ch.rules(points[::order], 0.2)
    assert found["cross_level"] == -0.03 and found["rail_gap"] == 0.04
    assert found["tail_n_mv"] == 50.0 and found["tail_p_mv"] == 30.0
    assert found["lost_edges"] == 1 and found["extra_edges"] == 2


@pytest.mark.parametrize("order", [1, -1])
def test_the_greatest_drift_in_magnitude_is_kept_in_both_orders(order):
    points = falling([14.0, 12.0, 10.0], start=0.2)
    for p, drift in zip(points, (30.0, -50.0, math.nan)):
        p["drift_ps"] = drift
    assert ch.rules(points[::order], 0.2)["drift_ps"] == -50.0


def test_no_drift_anywhere_reads_nan():
    assert math.isnan(ch.rules(falling([14.0, 12.0], start=0.2), 0.2)["drift_ps"])


@pytest.mark.parametrize("sim_ns, periods", [(61.0, 6), (121.0, 12), (141.0, 14)])
def test_run_periods_from_the_simulated_time(sim_ns, periods):
    assert ch.run_periods(sim_ns) == periods


@pytest.mark.parametrize("sim_ns", [60.5, 0.5, math.nan, float("inf")])
def test_a_run_of_no_whole_periods_fails(sim_ns):
    with pytest.raises(SweepError):
        ch.run_periods(sim_ns)


def test_the_run_length_reaches_the_deck(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* cell\n")
    text = ch.deck(ch.BENCH, ch.corners()["tt"], [netlist], {"periods": "12"})
    assert ".param periods = 12" in text and ".param periods = 6" not in text


def test_a_run_shorter_than_five_periods_is_refused(tmp_path, capsys):
    assert ch.main(["line", str(tmp_path / "cell.spice"), "--out", str(tmp_path / "out"), "--periods", "4"]) == 1
    assert "at least 5 periods" in capsys.readouterr().err


def test_rules_below_the_floor_are_not_judged():
    points = falling([18.0, 12.0, 10.0], start=0.0)
    points[0].update(rail_gap=0.5, lost_edges=3)
    found = ch.rules(points, 0.2)
    assert found["rail_gap"] == 0.0 and found["lost_edges"] == 0


# ============================================================================
# Budgets and rules
# ============================================================================

def corner_row(name, d_min, d_max, **kw):
    row = {"corner": name, "d_min_ns": d_min, "d_max_ns": d_max, "monotonic": 1, "rail_gap": 0.01,
           "cross_level": 0.01, "odd_even_ps": 2.0, "lost_edges": 0, "extra_edges": 0,
           "tail_n_mv": 50.0, "tail_p_mv": 50.0, "cell_ua_lock": 25.0}
    row.update(kw)
    return row


def good_rows():
    return [
        corner_row("tt", 7.0, 14.0),
        corner_row("ss_1v14_85c", 8.0, 12.0),
        corner_row("ss_1v14_m40c", 8.0, 13.0),
        corner_row("ff_1v26_m40c", 6.0, 14.0),
    ] + [corner_row(name, 7.5, 13.0) for name in ch.SKEWED_CORNERS]


def unmet(rows, ratio=0.5):
    return {(b, c) for b, c, _, _, met in ch.budgets(rows, ratio=ratio) if not met}


def test_good_rows_meet_every_budget():
    assert unmet(good_rows()) == set()


@pytest.mark.parametrize("corner,field,value,budget", [
    ("ss_1v14_85c", "d_min_ns", 0.85 * T + 0.01, "d_min"),
    ("ss_1v14_m40c", "d_min_ns", 0.85 * T + 0.01, "d_min"),
    ("sf_1v14_m40c", "d_min_ns", 0.85 * T + 0.01, "d_min"),
    ("fs_1v26_m40c", "d_min_ns", 0.85 * T + 0.01, "d_min"),
    ("sf_1v14_85c", "d_max_ns", 1.1 * T - 0.01, "d_max_all"),
    ("fs_1v14_85c", "d_max_ns", 1.8 * T, "d_max_all"),
    ("fs_1v14_m40c", "d_min_ns", T, "lock_range"),
    ("sf_1v26_m40c", "monotonic", 0, "monotonic"),
    ("fs_1v14_m40c", "rail_gap", 0.0501, "settling"),
    ("sf_1v14_85c", "cross_level", -0.0251, "crossing"),
    ("fs_1v26_m40c", "odd_even_ps", 5.01, "odd_even"),
    ("sf_1v14_m40c", "lost_edges", 1, "edges"),
    ("fs_1v14_85c", "tail_p_mv", -0.1, "tails"),
    ("ff_1v26_m40c", "d_max_ns", 1.15 * T - 0.01, "d_max_fast"),
    ("ff_1v26_m40c", "d_max_ns", 1.6 * T + 0.01, "d_max_fast"),
    ("tt", "d_max_ns", 1.8 * T, "d_max_all"),
    ("tt", "d_max_ns", 1.1 * T - 0.01, "d_max_all"),
    ("tt", "d_min_ns", T, "lock_range"),
    ("tt", "monotonic", 0, "monotonic"),
    ("tt", "rail_gap", 0.0501, "settling"),
    ("tt", "cross_level", 0.0251, "crossing"),
    ("tt", "cross_level", -0.0251, "crossing"),
    ("tt", "odd_even_ps", 5.01, "odd_even"),
    ("tt", "lost_edges", 1, "edges"),
    ("tt", "extra_edges", 1, "edges"),
    ("tt", "tail_n_mv", -0.1, "tails"),
    ("tt", "tail_p_mv", -0.1, "tails"),
    ("tt", "cell_ua_lock", 45.01, "cell_current"),
])
def test_just_past_each_budget_fails(corner, field, value, budget):
    rows = good_rows()
    next(r for r in rows if r["corner"] == corner)[field] = value
    assert (budget, corner) in unmet(rows)


@pytest.mark.parametrize("corner,field,value", [
    ("ss_1v14_85c", "d_min_ns", 0.85 * T - 0.01),
    ("ff_1v26_m40c", "d_max_ns", 1.15 * T + 0.01),
    ("ff_1v26_m40c", "d_max_ns", 1.6 * T - 0.01),
    ("tt", "d_max_ns", 1.8 * T - 0.01),
    ("tt", "rail_gap", 0.0499),
    ("tt", "cross_level", -0.0249),
    ("tt", "odd_even_ps", 4.99),
    ("tt", "cell_ua_lock", 44.99),
    ("sf_1v14_m40c", "d_min_ns", 0.85 * T - 0.01),
    ("fs_1v14_85c", "d_max_ns", 1.1 * T + 0.01),
])
def test_just_inside_each_budget_passes(corner, field, value):
    rows = good_rows()
    next(r for r in rows if r["corner"] == corner)[field] = value
    assert unmet(rows) == set()


def test_the_tail_fault_ratio_lowers_the_fast_ceiling():
    rows = good_rows()
    rows[3]["d_max_ns"] = 15.0
    assert ("d_max_fast", "ff_1v26_m40c") not in unmet(rows, ratio=0.5)
    assert ("d_max_fast", "ff_1v26_m40c") in unmet(rows, ratio=0.61)


def test_a_missing_slow_skewed_fast_or_tt_corner_fails():
    rows = [r for r in good_rows() if r["corner"] not in ("ss_1v14_m40c", "ff_1v26_m40c", "tt", "fs_1v14_85c")]
    assert {("d_min", "ss_1v14_m40c"), ("d_max_fast", "ff_1v26_m40c"),
            ("cell_current", "tt"), ("d_min", "fs_1v14_85c")} <= unmet(rows)


def test_the_fast_ceiling_is_not_judged_at_the_skewed_corners():
    rows = good_rows()
    next(r for r in rows if r["corner"] == "fs_1v26_m40c")["d_max_ns"] = 17.0
    assert unmet(rows) == set()


def test_an_undefined_d_max_or_margin_fails_its_budgets():
    rows = good_rows()
    rows[0]["d_max_ns"] = math.nan
    rows[1]["tail_n_mv"] = math.nan
    assert {("d_max_all", "tt"), ("lock_range", "tt"), ("tails", "ss_1v14_85c")} <= unmet(rows)


# ============================================================================
# Hand checks and mismatch
# ============================================================================

def test_hand_delay_is_half_swing_over_slew():
    assert math.isclose(ch.hand_stage_delay_ns(100.0, 1.2, 60.0), 1.0)
    with pytest.raises(SweepError):
        ch.hand_stage_delay_ns(100.0, 0.0, 50.0)


def test_hand_current_charges_each_output_once():
    assert math.isclose(ch.hand_cell_current_ua(100.0, 1.2, 10.0, static_ua=5.0), 29.0)
    with pytest.raises(SweepError):
        ch.hand_cell_current_ua(0.0, 1.2)


def test_worst_spacing_scales_with_sigma_and_is_zero_without_it():
    assert ch.worst_spacing(0.0) == 0.0
    one = ch.worst_spacing(10.0)
    assert math.isclose(ch.worst_spacing(20.0), 2 * one, rel_tol=1e-9)
    # eight stages, mean removed: the worst of eight is near 1.9 sigma, its spread near 0.5 sigma
    assert 30.0 < one < 40.0


def sample(seed, errors, line=10.0, sense="rise"):
    row = {"seed": seed, "sense": sense, "line_ns": line}
    row.update({f"error{k + 1}_ps": e for k, e in enumerate(errors)})
    row.update({f"stage{k + 1}_ps": 1250.0 + e for k, e in enumerate(errors)})
    return row


def test_mc_summary_of_known_samples():
    samples = [sample("a", [0, 10, -10, 10, -10, 10, -10, 0]),
               sample("b", [0, -10, 10, -10, 10, -10, 10, 0], line=10.02)]
    found = ch.mc_summary(samples)
    assert found["samples"] == 2
    assert math.isclose(found["sigma_stage_ps"], math.sqrt(sum(e * e for e in [10, 10, 10, 10, 10, 10, 0]) / 7))
    assert math.isclose(found["worst_mean_ps"], 10.0) and math.isclose(found["worst_3sigma_ps"], 10.0)
    assert math.isclose(found["sigma_line_ps"], 10.0)


def test_ratio_of_two_corner_tables(tmp_path):
    fault, good = tmp_path / "fault.csv", tmp_path / "good.csv"
    ch.write_csv(fault, [{"corner": "ff_1v26_m40c", "d_max_ns": 7.0, "d_min_ns": 3.0}])
    ch.write_csv(good, [{"corner": "ff_1v26_m40c", "d_max_ns": 14.0, "d_min_ns": 5.0}])
    args = type("Args", (), {"netlists": [fault, good], "out": tmp_path})()
    ch.ratio(args, None)
    rows = ch.read_csv(tmp_path / "ratio.csv")
    assert math.isclose(float(rows[0]["d_max_ratio"]), 0.5) and math.isclose(float(rows[0]["d_min_ratio"]), 0.6)


def test_ratio_of_an_undefined_delay_fails(tmp_path):
    fault, good = tmp_path / "fault.csv", tmp_path / "good.csv"
    ch.write_csv(fault, [{"corner": "ff_1v26_m40c", "d_max_ns": math.nan, "d_min_ns": 3.0}])
    ch.write_csv(good, [{"corner": "ff_1v26_m40c", "d_max_ns": 14.0, "d_min_ns": 5.0}])
    args = type("Args", (), {"netlists": [fault, good], "out": tmp_path})()
    with pytest.raises(SweepError):
        ch.ratio(args, None)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(SweepError):
        ch.read_csv(tmp_path / "none.csv")


# ============================================================================
# Dummies left out of the simulated netlists
# ============================================================================

@pytest.mark.parametrize("line, dummy", [
    ("Xntail_0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2", True),
    ("X3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.67 w=2 l=0.35", True),
    ("X1 VCTRL VCTRL VSS sky130_fd_pr__cap_var_lvt w=7.5 l=0.5", True),
    ("Xntail_34 TN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2", False),
    ("Xnpair_0 OUTN INP TN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5", False),
    ("X9 VSS VSS TN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2", False),
    ("X2 OUTP VCTRL VSS sky130_fd_pr__cap_var_lvt w=7.5 l=0.5", False),
    ("Xbanks0 OUTP OUTN VCTRL VSS tincap_varbank", False),
    ("Cw0 VSS VSS 1f", False),
    ("X4 VSS VSS sky130_fd_pr__res_xhigh_po w=1 l=2", False),
])
def test_only_a_device_with_all_its_terminals_on_one_net_is_a_dummy(line, dummy):
    assert ch.inert(line.split()) is dummy


def test_the_simulated_netlist_keeps_every_live_device(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(".subckt cell A B VSS\nX0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt\n+ w=2 l=2\n"
                      "X1 A B VSS VSS sky130_fd_pr__nfet_01v8_lvt\n+ w=2 l=2\nC0 A VSS 1f\n.ends cell\n")
    copy = ch.simulation_netlist(source, tmp_path / "sim")
    text = copy.read_text()
    assert "X0" not in text and "X1 A B VSS VSS" in text and text.count("+ w=2 l=2") == 1
    assert "C0 A VSS 1f" in text and "without its 1 dummy devices" in text


def test_a_missing_netlist_cannot_be_copied(tmp_path):
    with pytest.raises(SweepError):
        ch.simulation_netlist(tmp_path / "none.spice", tmp_path / "sim")


def test_a_stalled_point_leaves_no_tail_margin():
    points = falling([14.0, 12.0, 10.0], start=0.2)
    points[0].update(tail_n_mv=math.nan, tail_p_mv=math.nan)
    points[1].update(tail_n_mv=40.0, tail_p_mv=60.0)
    for order in (1, -1):
        found = ch.rules(points[::order], 0.2)
        assert found["tail_n_mv"] == 40.0 and found["tail_p_mv"] == 60.0


# ============================================================================
# Tail headroom at the probed cell's crossings
# ============================================================================

def crossing_line(tmp_path, tails):
    """Waveforms whose tap 4 crosses once a period in the judged window, and a
    tails.dat table of the given rows."""
    time = ch.np.linspace(0, (ch.START + ch.PERIODS * ch.PERIOD) * 1e-9, 6101)
    outputs = ch.np.zeros((len(time), 18))
    wave = ch.np.sin(2 * ch.np.pi * time / (ch.PERIOD * 1e-9))
    outputs[:, 8], outputs[:, 9] = wave, -wave
    (tmp_path / "tails.dat").write_text(tails)
    return time, outputs


def test_tail_margins_read_at_the_crossings(tmp_path):
    table = "time vds vdsat vds vdsat\n0 0.30 0.10 -0.40 -0.15\n1e-7 0.30 0.10 -0.40 -0.15\n"
    found = ch.tail_margins(tmp_path, *crossing_line(tmp_path, table))
    assert math.isclose(found["tail_n_mv"], 200.0) and math.isclose(found["tail_p_mv"], 250.0)


@pytest.mark.parametrize("table", ["time a b\n0 1 2\n1e-7 1 2\n", "time vds vdsat vds vdsat\n0 x y z w\n"])
def test_a_short_or_garbled_tail_table_fails(tmp_path, table):
    with pytest.raises(SweepError):
        ch.tail_margins(tmp_path, *crossing_line(tmp_path, table))


def test_a_missing_tail_table_fails(tmp_path):
    time, outputs = crossing_line(tmp_path, "")
    (tmp_path / "tails.dat").unlink()
    with pytest.raises(SweepError):
        ch.tail_margins(tmp_path, time, outputs)


# ============================================================================
# Skewed corners
# ============================================================================

@pytest.mark.parametrize("process", ["sf", "fs"])
def test_the_skewed_corners_take_their_own_fet_models_at_nominal_passives(process):
    table = ch.corners()
    names = [f"{process}_1v14_85c", f"{process}_1v14_m40c", f"{process}_1v26_m40c"]
    assert [(table[n]["vdd"], table[n]["temp"]) for n in names] == [(1.14, 85), (1.14, -40), (1.26, -40)]
    text = ch.header(table[names[1]])
    for name in (f"continuous/parameters_fet_{process}.spice", f"corners/{process}.spice",
                 f"corners/{process}/specialized_cells.spice", "parameters_res_nom.spice",
                 "parameters_cap_nom.spice", "rescap/res_typical__cap_typical.spice"):
        assert name in text
    assert ".temp -40" in text and ".param vdd=1.14" in text


def test_a_corner_without_its_model_file_fails(tmp_path):
    (tmp_path / "sky130A/libs.tech/combined").mkdir(parents=True)
    with pytest.raises(SweepError):
        ch.header(ch.corners()["sf_1v14_85c"], pdk_root=tmp_path)


# ============================================================================
# Lock point narrowing
# ============================================================================

def curve(vctrl):
    """Falling delay with curvature, crossing T at 0.5 V."""
    return T + 12.0 * (0.5 - vctrl) + 20.0 * (0.5 - vctrl) ** 2


def simulator(delay, calls=None, drop=()):
    """SIMULATE for narrow(): each (corner, vctrl) gives a point of DELAY,
    except the levels in DROP, whose runs fail."""
    def simulate(wanted):
        if calls is not None:
            calls.append(list(wanted))
        found, errors = {}, []
        for name, value in wanted:
            if any(abs(value - v) < 1e-6 for v in drop):
                errors.append(f"{name}/vctrl_{value:.4f}_nominal: ngspice exit 1")
                continue
            found.setdefault(name, []).append(point(value, delay(value), current=20.0 + 10.0 * value))
        return found, errors
    return simulate


def swept(delay, levels=(0.2, 0.4, 0.6, 0.8, 1.0, 1.2)):
    return [point(v, delay(v), current=20.0 + 10.0 * v) for v in levels]


@pytest.mark.parametrize("order", [1, -1])
def test_the_bracket_keeps_the_side_across_t_in_both_orders(order):
    points = [point(0.2, 14.0), point(0.6, 6.0)]
    above = points + [point(0.4, 11.0)]
    below, high = ch.lock_bracket(above[::order], 0.2)
    assert (below["vctrl_v"], high["vctrl_v"]) == (0.4, 0.6)
    under = points + [point(0.4, 9.0)]
    below, high = ch.lock_bracket(under[::order], 0.2)
    assert (below["vctrl_v"], high["vctrl_v"]) == (0.2, 0.4)


def test_the_bracket_is_the_first_crossing_from_the_floor():
    points = falling([18.0, 14.0, 9.0, 11.0, 8.0], start=0.0)
    below, high = ch.lock_bracket(points, 0.2)
    assert (below["vctrl_v"], high["vctrl_v"]) == (0.2, 0.4)


def test_a_line_that_never_crosses_t_has_no_bracket():
    assert ch.lock_bracket(falling([9.5, 8.0, 7.0], start=0.2), 0.2) is None
    assert ch.lock_bracket(falling([18.0, 14.0, 10.5], start=0.2), 0.2) is None


@pytest.mark.parametrize("garble", [{"line_delay_ns": "12.0"}, {"line_delay_ns": None}, {"vctrl_v": "0.4"}])
def test_a_garbled_point_is_refused(garble):
    points = falling([14.0, 12.0, 8.0], start=0.2)
    points[1].update(garble)
    with pytest.raises(SweepError):
        ch.lock_bracket(points, 0.2)


def test_a_point_without_a_delay_is_refused():
    points = falling([14.0, 12.0, 8.0], start=0.2)
    del points[1]["line_delay_ns"]
    with pytest.raises(SweepError):
        ch.lock_bracket(points, 0.2)


def test_levels_straddle_the_estimate_and_split_the_wider_gap():
    guess = 0.2 + 0.4 * 4.0 / 6.0
    levels = ch.lock_levels(point(0.2, 14.0), point(0.6, 8.0), 0.01)
    assert levels == pytest.approx([(0.2 + guess - 0.004) / 2, guess - 0.004, guess + 0.004], abs=1e-4)
    with pytest.raises(SweepError):
        ch.lock_levels(point(0.6, 8.0), point(0.2, 14.0), 0.01)
    assert ch.lock_levels(point(0.4, 10.2), point(0.41, 9.9), 0.01) == []
    assert ch.lock_levels(point(0.4, 10.2), point(0.4101, 9.9), 0.01) != []


def test_narrowing_closes_the_bracket_on_a_falling_curve():
    found, calls = {"tt": swept(curve)}, []
    errors, notes = ch.narrow(found, ["tt"], 0.01, simulator(curve, calls), 0.2)
    assert errors == [] and notes == []
    below, high = ch.lock_bracket(found["tt"], 0.2)
    assert high["vctrl_v"] - below["vctrl_v"] <= 0.01 and below["vctrl_v"] < 0.5 < high["vctrl_v"]
    assert 1 <= len(calls) <= ch.LOCK_ROUNDS and all(len(c) <= 3 for c in calls)
    row = ch.summary(found["tt"], 0.2)
    assert abs(row["vctrl_lock_v"] - 0.5) < 1e-3 and row["lock_bracket_mv"] <= 10.0
    assert abs(row["kdl_ns_per_v"] + 12.0) < 0.5 and abs(row["cell_ua_lock"] - 25.0) < 0.05


def test_narrowing_leaves_a_line_without_a_crossing_and_says_so():
    def late(v):
        return T + 5.0 - 2.0 * v
    found, calls = {"tt": swept(late), "ss_1v14_m40c": swept(curve)}, []
    errors, notes = ch.narrow(found, ["tt", "ss_1v14_m40c"], 0.01, simulator(late, calls), 0.2)
    assert all(name == "ss_1v14_m40c" for c in calls for name, _ in c)
    assert any(note.startswith("tt:") for note in notes)
    assert math.isnan(ch.summary(found["tt"], 0.2)["vctrl_lock_v"])


def test_narrowing_stops_at_its_round_count_and_fails():
    found = {"tt": swept(curve)}
    errors, _ = ch.narrow(found, ["tt"], 0.001, simulator(lambda v: T + 1e3 * (0.5 - v) ** 3), 0.2, rounds=1)
    assert any("still" in e for e in errors)


def test_a_failed_run_stops_that_corner_only():
    found, calls = {"tt": swept(curve), "ss_1v14_m40c": swept(curve)}, []

    def simulate(wanted):
        calls.append(list(wanted))
        more, errors = simulator(curve)(wanted)
        if len(calls) == 1:
            more["tt"].pop()
            errors.append("tt/vctrl_0.5000_nominal: ngspice exit 1")
        return more, errors

    errors, _ = ch.narrow(found, ["tt", "ss_1v14_m40c"], 0.01, simulate, 0.2)
    assert errors == ["tt/vctrl_0.5000_nominal: ngspice exit 1"]
    assert len(calls) > 1 and all(name == "ss_1v14_m40c" for c in calls[1:] for name, _ in c)


def test_a_stall_inside_the_bracket_fails():
    def stalls(v):
        return math.nan if 0.45 < v < 0.55 else curve(v)
    found = {"tt": swept(curve)}
    errors, _ = ch.narrow(found, ["tt"], 0.01, simulator(stalls), 0.2)
    assert any("stalls" in e for e in errors)


def test_a_garbled_simulated_point_fails():
    def simulate(wanted):
        return {"tt": [dict(point(v, 1.0), line_delay_ns="x") for _, v in wanted]}, []
    with pytest.raises(SweepError):
        ch.narrow({"tt": swept(curve)}, ["tt"], 0.01, simulate, 0.2)


def test_a_lock_tolerance_under_a_millivolt_is_refused():
    with pytest.raises(SweepError):
        ch.narrow({"tt": swept(curve)}, ["tt"], 0.0005, simulator(curve), 0.2)


def test_only_nominal_points_are_narrowed():
    points = swept(curve)
    for p in points:
        p["condition"] = "nominal"
    skewed = [dict(point(v, curve(v) + 3.0), condition="duty45") for v in (0.2, 0.4, 0.6)]
    found = {"tt": points + skewed}
    ch.narrow(found, ["tt"], 0.01, simulator(curve), 0.2)
    below, high = ch.lock_bracket(ch.nominal(found["tt"]), 0.2)
    assert below["vctrl_v"] < 0.5 < high["vctrl_v"] and high["vctrl_v"] - below["vctrl_v"] <= 0.01


# ============================================================================
# Stage study tables
# ============================================================================

def study_module():
    import importlib.util
    spec = importlib.util.spec_from_file_location("stage_study", ch.ROOT / "studies/stage_study.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def source_rows():
    return [{"corner": "tt", "source": "ntail", "s_white": "4e-23", "id_ua": "30"},
            {"corner": "tt", "source": "ptail", "s_white": "2e-23", "id_ua": "-30"},
            {"corner": "tt", "source": "npair_inp", "s_white": "1e-23", "id_ua": "15"}]


def test_tail_noise_per_ampere_of_known_sources():
    study = study_module()
    found = study.tail_noise(source_rows(), "tt", 27.0)
    scale = 4 * study.BOLTZMANN * 300.15 * 30e-6
    assert math.isclose(found["ntail_noise_v"], 4e-23 / scale)
    assert math.isclose(found["ptail_noise_v"], 2e-23 / scale)


@pytest.mark.parametrize("change", [
    lambda rows: rows.pop(1),
    lambda rows: rows.append(dict(rows[0])),
    lambda rows: rows[0].update(s_white="x"),
    lambda rows: rows[0].update(id_ua="0"),
    lambda rows: rows[1].pop("s_white"),
])
def test_a_missing_or_garbled_source_fails(change):
    study = study_module()
    rows = source_rows()
    change(rows)
    with pytest.raises(study.StudyError):
        study.tail_noise(rows, "tt", 27.0)


def test_jitter_rows_need_every_corner():
    study = study_module()
    rows = [{"corner": "tt", "config": "devices", "jitter_ps": "3.9", "low_ps": "3.3", "high_ps": "4.8",
             "edges": "40"}]
    found = study.jitter_rows(rows, "as_drawn", ["tt"], "devices")
    assert found[0]["figure_ps"] == 3.9 and found[0]["high_ps"] == 4.8
    with pytest.raises(study.StudyError):
        study.jitter_rows(rows, "as_drawn", ["tt", "ss_1v14_m40c"], "devices")
    with pytest.raises(study.StudyError):
        study.jitter_rows([dict(rows[0], jitter_ps="")], "as_drawn", ["tt"], "devices")


def test_points_read_back_as_numbers(tmp_path):
    study = study_module()
    ch.write_csv(tmp_path / "points.csv", [dict(corner="tt", label="vctrl_0.200_nominal", condition="nominal",
                                                vctrl_v=0.2, line_delay_ns=math.nan, lost_edges=0)])
    found = study.read_points(tmp_path / "points.csv")
    assert found["tt"][0]["vctrl_v"] == 0.2 and math.isnan(found["tt"][0]["line_delay_ns"])
    ch.write_csv(tmp_path / "bad.csv", [dict(corner="tt", label="x", vctrl_v="0.2 V")])
    with pytest.raises(study.StudyError):
        study.read_points(tmp_path / "bad.csv")


def test_points_without_a_later_figure_read_it_as_unmeasured(tmp_path):
    study = study_module()
    ch.write_csv(tmp_path / "points.csv", [dict(corner="tt", label="a", vctrl_v=0.2, drift_ps=-3.0),
                                           dict(corner="tt", label="b", vctrl_v=0.4)])
    found = study.read_points(tmp_path / "points.csv")
    assert found["tt"][0]["drift_ps"] == -3.0 and math.isnan(found["tt"][1]["drift_ps"])
    # an empty figure that every run has, or a garbled drift, is still refused
    ch.write_csv(tmp_path / "bad.csv", [dict(corner="tt", label="a", vctrl_v=0.2, line_delay_ns=1.0),
                                        dict(corner="tt", label="b", vctrl_v=0.4)])
    with pytest.raises(study.StudyError):
        study.read_points(tmp_path / "bad.csv")
    ch.write_csv(tmp_path / "bad2.csv", [dict(corner="tt", label="a", vctrl_v=0.2, drift_ps="-3 ps")])
    with pytest.raises(study.StudyError):
        study.read_points(tmp_path / "bad2.csv")


def test_finished_runs_of_other_netlists_are_refused(tmp_path):
    study = study_module()
    netlist, marker = tmp_path / "cell.spice", tmp_path / "points.csv"
    netlist.write_text("* written from a\nX1 a b c d model\n")
    marker.write_text("corner\ntt\n")
    study.check_netlists(tmp_path, [netlist], [marker], force=True)
    netlist.write_text("* written from b\nX1 a b c d model\n")
    study.check_netlists(tmp_path, [netlist], [marker], force=False)
    netlist.write_text("* written from b\nX1 a b c e model\n")
    with pytest.raises(study.StudyError):
        study.check_netlists(tmp_path, [netlist], [marker], force=False)


# ============================================================================
# Wiring
# ============================================================================

EXTRACTED = """* extracted
.subckt tincap_bias IBIAS VBN VBP VDD VSS
Cw0 IBIAS VBN 7.0e-16
Cw1 VBN VSS 2.0e-14
Cw2 VBP VDD 8.0e-15
Cw3 VBP VSS 1.0e-14
.ends
"""


def test_wiring_lists_the_nets_of_the_cell_asked(tmp_path):
    netlist = tmp_path / "tincap_bias.spice"
    netlist.write_text(EXTRACTED)
    assert ch.main(["wiring", str(netlist), "--cell", "tincap_bias", "--nets", "VBN,VBP",
                    "--out", str(tmp_path / "wiring")]) == 0
    rows = [line.split(",") for line in (tmp_path / "wiring" / "wiring.csv").read_text().split()[1:]]
    totals = {net: float(ff) for net, other, ff in rows if other == "total"}
    assert totals == pytest.approx({"VBN": 20.7, "VBP": 18.0})


def test_wiring_of_a_cell_not_in_the_netlist_fails(tmp_path):
    netlist = tmp_path / "tincap_bias.spice"
    netlist.write_text(EXTRACTED)
    assert ch.main(["wiring", str(netlist), "--out", str(tmp_path / "wiring")]) != 0
