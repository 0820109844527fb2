# ----------------------------------------------------------------------------
# test_jitter.py   trnoise sizing, netlist sources and jitter figures
# ----------------------------------------------------------------------------
import math
import pathlib

import numpy as np
import pytest

from tincap import characterise as ch
from tincap import jitter as j
from tincap.jitter import JitterError

CASES = pathlib.Path(__file__).parent / "cases/jitter"
NT = j.NT


def spectrum(levels, freq=None):
    """Frequency grid from 100 kHz to 100 GHz and the density LEVELS(freq)."""
    freq = np.logspace(5, 11, 121) if freq is None else freq
    return freq, np.array([levels(f) for f in freq])


def write_spectrum(path, freq, density):
    rows = "\n".join(f"{f:.9e} {math.sqrt(d):.9e}" for f, d in zip(freq, density))
    path.write_text("frequency onoise_spectrum\n" + rows + "\n")
    return path


# ============================================================================
# Device groups
# ============================================================================

def test_groups_of_the_case_cell():
    groups = {g["name"]: g for g in j.device_groups((CASES / "cell.spice").read_text())}
    assert sorted(groups) == ["nkeeper_outp", "npair_inn", "npair_inp", "ntail", "ntail_kn",
                              "ppair_inn", "ptail"]
    assert len(groups["ntail"]["lines"]) == 3 and groups["ntail"]["kind"] == "tail"
    assert len(groups["ntail_kn"]["lines"]) == 1
    assert len(groups["npair_inp"]["lines"]) == 2 and groups["npair_inp"]["kind"] == "switch"
    assert groups["nkeeper_outp"]["kind"] == "switch"


def test_units_listed_either_way_round_share_their_group():
    # an extracted row lists every other finger with its drain last; the
    # source is taken as the rail, then TN, TP or KN, in both orders
    plain = {g["name"]: g for g in j.device_groups((CASES / "cell.spice").read_text())}
    turned = {g["name"]: g for g in j.device_groups((CASES / "cell_turned.spice").read_text())}
    assert sorted(turned) == sorted(plain)
    for name, group in plain.items():
        assert len(turned[name]["lines"]) == len(group["lines"])
        assert (turned[name]["d"], turned[name]["s"]) == (group["d"], group["s"])
    assert ch.oriented("vss", "tn") == ("tn", "vss", True)
    assert ch.oriented("tn", "vss") == ("tn", "vss", False)
    assert ch.oriented("tn", "outn") == ("outn", "tn", True)
    assert ch.oriented("outp", "outn") == ("outp", "outn", False)


def test_noisy_netlist_moves_the_drain_of_a_turned_unit():
    text = (CASES / "cell_turned.spice").read_text()
    rows = [{"source": g["name"], "kind": g["kind"], "na": "1e-6", "flicker": "0",
             "k_flicker": "0", "id_ua": "50" if g["name"][0] == "n" else "-50"}
            for g in j.device_groups(text)]
    noisy = j.noisy_netlist(text, rows)
    assert "Xa_0 nzd_npair_inp INP TN VSS" in noisy
    assert "Xa_1 TN INP nzd_npair_inp VSS" in noisy
    assert "Xb_0 TN INN nzd_npair_inn VSS" in noisy
    assert "Xc_0 KN OUTP nzd_nkeeper_outp VSS" in noisy
    assert "gnz_ntail tn vss nzs_ntail 0 1" in noisy


def test_tail_names_follow_unit_count_in_both_orders():
    text = (CASES / "cell.spice").read_text()
    lines = text.splitlines()
    # keeper tail listed before the main tail gives the same names
    swapped = lines[:2] + [lines[5]] + lines[2:5] + lines[6:]
    names = sorted(g["name"] for g in j.device_groups("\n".join(swapped)))
    assert names == sorted(g["name"] for g in j.device_groups(text))


@pytest.mark.parametrize("line, kept", [
    ("Xe_0 OUTP VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5", False),
    ("Xe_0 OUTN VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35", False),
    ("Xe_0 OUTP VSS TN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5", True),
    ("Xe_0 OUTP VDD VDD VDD sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5", True),
], ids=["n_row_end_dummy", "p_row_end_dummy", "n_gate_on_vss_source_off_rail", "n_gate_on_vdd"])
def test_row_end_dummies_carry_no_source(line, kept):
    # a finger held off beside an active unit is left out; any other gate off the ports is refused
    lines = (CASES / "cell.spice").read_text().splitlines()
    text = "\n".join(lines[:2] + [line] + lines[2:])
    if kept:
        with pytest.raises(JitterError, match="neither a bias line nor a signal port"):
            j.device_groups(text)
    else:
        assert sorted(g["name"] for g in j.device_groups(text)) == sorted(
            g["name"] for g in j.device_groups("\n".join(lines)))


@pytest.mark.parametrize("case, message", [
    ("cell_stray_gate.spice", "neither a bias line nor a signal port"),
    ("cell_open.spice", "not found or not closed"),
    ("cell_ports.spice", "ports vbp missing"),
])
def test_groups_refuse_bad_cells(case, message):
    with pytest.raises(JitterError, match=message):
        j.device_groups((CASES / case).read_text())


def test_built_cell_has_every_noisy_group():
    path = pathlib.Path("build/spice/tincap_delay_cell.spice")
    if not path.is_file():
        pytest.fail("build/spice/tincap_delay_cell.spice missing: run make first")
    names = sorted(g["name"] for g in j.device_groups(path.read_text()))
    assert names == ["nkeeper_outn", "nkeeper_outp", "npair_inn", "npair_inp", "ntail", "ntail_kn",
                     "pkeeper_outn", "pkeeper_outp", "ppair_inn", "ppair_inp", "ptail"]


# ============================================================================
# Sizing
# ============================================================================

def test_flat_density_gives_its_amplitude():
    freq, density = spectrum(lambda f: 2e-23)
    found = j.size_source(freq, density)
    assert found["s_white"] == pytest.approx(2e-23)
    assert found["na"] == pytest.approx(math.sqrt(2e-23 / (2 * NT)))
    assert found["flicker"] == 0


@pytest.mark.parametrize("ratio, carried", [(1.99, 0), (2.01, 1)])
def test_flicker_carried_just_past_twice_the_white_level(ratio, carried):
    white = 1e-23
    k = (ratio - 1) * white * 1e6
    freq, density = spectrum(lambda f: white + k / f)
    found = j.size_source(freq, density)
    assert found["flicker"] == carried
    assert found["corner_hz"] == pytest.approx((ratio - 1) * 1e6, rel=1e-3)
    assert found["k_flicker"] == pytest.approx(k, rel=1e-3)


@pytest.mark.parametrize("low_first", [True, False])
def test_white_level_is_the_least_in_either_order(low_first):
    # a dip at 10 MHz and at 10 GHz, the deeper one first or second
    def level(f):
        dips = {1e7: 0.7, 1e10: 0.8} if low_first else {1e7: 0.8, 1e10: 0.7}
        return 1e-23 * next((v for c, v in dips.items() if abs(math.log10(f / c)) < 0.01), 1.0)
    freq, density = spectrum(level)
    assert j.white_level(freq, density) == pytest.approx(0.7e-23)


def test_white_level_ignores_what_lies_outside_the_band():
    freq, density = spectrum(lambda f: 1e-30 if f < 9e5 or f > 6e10 else 1e-23)
    assert j.white_level(freq, density) == pytest.approx(1e-23)


def test_spectrum_short_of_the_band_fails():
    freq, density = spectrum(lambda f: 1e-23, np.logspace(6, 10, 41))
    with pytest.raises(JitterError, match="does not span the band"):
        j.white_level(freq, density)


def test_bias_line_carries_its_band_mean():
    freq, density = spectrum(lambda f: 3e-19)
    assert j.size_line(freq, density)["s_white"] == pytest.approx(3e-19, rel=1e-6)
    # a steep foot adds its integral over the band
    freq, density = spectrum(lambda f: 3e-19 + 2.5e-18 * (1e6 / f) ** 2)
    mean = j.size_line(freq, density)["s_white"]
    expected = 3e-19 + 2.5e-18 * 1e6 * (1 - 1e-3) / (1e9 - 1e6)
    assert mean == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("currents, edge", [
    ({"rise": (52.0,), "fall": (1e-6,)}, "rise"),
    ({"rise": (1e-6,), "fall": (52.0,)}, "fall"),
    ({"rise": (-3.0,), "fall": (-50.0,)}, "fall"),
    ({"rise": (4.0,), "fall": (4.0,)}, "rise"),
])
def test_conducting_edge_takes_the_greater_current(currents, edge):
    assert j.conducting_edge(currents) == edge


def test_conducting_edge_refuses_a_current_that_is_not_a_number():
    with pytest.raises(JitterError, match="not a number"):
        j.conducting_edge({"rise": (math.nan,), "fall": (3.0,)})


def test_flicker_amplitude_matches_the_measured_law():
    assert j.flicker_amplitude(2.0) == pytest.approx(math.sqrt(2 * math.pi))
    with pytest.raises(JitterError):
        j.flicker_amplitude(-1.0)


# ============================================================================
# Reading .noise and transient tables
# ============================================================================

def test_spectrum_reads_and_squares(tmp_path):
    path = write_spectrum(tmp_path / "s.dat", [1e5, 1e6, 1e7], [4e-24, 4e-24, 4e-24])
    freq, density = j.spectrum(path)
    assert list(freq) == [1e5, 1e6, 1e7] and density[0] == pytest.approx(4e-24)


@pytest.mark.parametrize("case, message", [
    ("noise_garbled.dat", "cannot be read"),
    ("noise_falling.dat", "does not rise"),
    ("missing.dat", "cannot be read"),
])
def test_spectrum_refuses_bad_tables(case, message):
    with pytest.raises(JitterError, match=message):
        j.spectrum(CASES / case)


def test_band_variance_of_a_flat_density():
    freq, density = spectrum(lambda f: 1e-20)
    assert j.band_variance(freq, density) == pytest.approx(1e-20 * (j.BAND[1] - j.BAND[0]), rel=1e-3)


def test_wave_variance_keeps_the_last_row_of_a_repeated_time(tmp_path):
    time = np.arange(0, 200e-9, 10e-12)
    value = np.where((time // 1e-9) % 2 == 0, 1.0, -1.0)
    rows = [f"{t:.12e} {v:.6f}" for t, v in zip(time, value)]
    rows.insert(1000, rows[1000].split()[0] + " 55.0")
    (tmp_path / "w.dat").write_text("time v\n" + "\n".join(rows) + "\n")
    assert j.wave_variance(tmp_path / "w.dat", skip_ns=5)[0] == pytest.approx(1.0, rel=0.02)


def test_wave_variance_refuses_falling_time_and_short_tables(tmp_path):
    (tmp_path / "f.dat").write_text("time v\n" + "\n".join(f"{200 - k}e-9 0.1" for k in range(200)) + "\n")
    with pytest.raises(JitterError, match="time falls"):
        j.wave_variance(tmp_path / "f.dat")
    (tmp_path / "s.dat").write_text("time v\n0 1\n1e-9 2\n")
    with pytest.raises(JitterError, match="rows"):
        j.wave_variance(tmp_path / "s.dat")


# ============================================================================
# Verdicts
# ============================================================================

@pytest.mark.parametrize("ratio, met", [(0.79, False), (0.81, True), (1.19, True), (1.21, False),
                                        (math.nan, False)])
def test_static_verdict_just_past_each_limit(ratio, met):
    assert j.within(ratio, j.STATIC_TOL) is met


@pytest.mark.parametrize("ratio, met", [(0.949, False), (0.951, True), (1.049, True), (1.051, False),
                                        (math.inf, False)])
def test_density_verdict_just_past_each_limit(ratio, met):
    assert j.within(ratio, j.DENSITY_TOL) is met


@pytest.mark.parametrize("part, ratio, met", [
    ("white", 0.93, 0), ("flicker", 0.93, 1),
    ("flicker", 0.899, 0), ("flicker", 0.901, 1), ("flicker", 1.099, 1), ("flicker", 1.101, 0),
])
def test_density_rows_take_their_own_tolerance(part, ratio, met):
    rows = [{"corner": "tt", "part": part, "rc_ns": 0.1, "ratio": ratio}]
    errors = j.density_verdicts(rows)
    assert rows[0]["met"] == met and len(errors) == 1 - met
    if errors:
        assert "RC 0.1 ns" in errors[0]


def test_density_rows_judge_each_rc_alone():
    rows = [{"corner": "tt", "part": "white", "rc_ns": 0.1, "ratio": 0.94},
            {"corner": "tt", "part": "white", "rc_ns": 1.25, "ratio": 0.99}]
    errors = j.density_verdicts(rows)
    assert [r["met"] for r in rows] == [0, 1] and len(errors) == 1
    errors = j.density_verdicts(rows[::-1])
    assert [r["met"] for r in rows] == [0, 1] and len(errors) == 1


# ============================================================================
# trnoise step
# ============================================================================

@pytest.mark.parametrize("picoseconds, accepted", [(0.99, False), (1.0, True), (12.5, True), (100.0, True),
                                                   (100.1, False), (1e-11, False), (math.nan, False)])
def test_step_just_past_each_limit(picoseconds, accepted):
    if accepted:
        assert j.step_of(picoseconds) == pytest.approx(picoseconds * 1e-12)
    else:
        with pytest.raises(JitterError, match="outside"):
            j.step_of(picoseconds)


def test_band_ends_at_half_the_step_rate():
    assert j.noise_band(12.5e-12) == pytest.approx((1e6, 40e9))
    assert j.BAND == pytest.approx((1e6, 50e9))


def test_sizing_follows_the_step():
    # a dip at 45 GHz lies inside the band at 10 ps and outside it at 12.5 ps
    freq, density = spectrum(lambda f: 0.5e-23 if abs(math.log10(f / 45e9)) < 0.01 else 1e-23)
    at_10 = j.size_source(freq, density, nt=10e-12)
    at_12 = j.size_source(freq, density, nt=12.5e-12)
    assert at_10["s_white"] == pytest.approx(0.5e-23)
    assert at_12["s_white"] == pytest.approx(1e-23)
    assert at_12["na"] == pytest.approx(math.sqrt(1e-23 / (2 * 12.5e-12)))


def sized_rows(steps):
    return [{"corner": "tt", "source": f"s{k}", "nt_ps": step} for k, step in enumerate(steps)]


def test_sources_of_another_step_are_refused():
    rows = sized_rows(["10", "10.0"])
    assert j.sized_for(rows, 10e-12) is rows
    with pytest.raises(JitterError, match="sized for NT 10 ps, run at 12.5 ps"):
        j.sized_for(rows, 12.5e-12)
    with pytest.raises(JitterError, match="s1: sized for NT 12.5"):
        j.sized_for(sized_rows(["10", "12.5"]), 10e-12)
    with pytest.raises(JitterError, match="not a number"):
        j.sized_for(sized_rows(["10", "ten"]), 10e-12)


# ============================================================================
# Netlist with sources
# ============================================================================

def case_rows(scale=1.0):
    rows = []
    for g in j.device_groups((CASES / "cell.spice").read_text()):
        rows.append({"source": g["name"], "kind": g["kind"], "na": "1e-6", "flicker": "0",
                     "k_flicker": "0", "id_ua": "50" if g["name"][0] == "n" else "-50"})
    return rows


def test_noisy_netlist_places_one_source_per_group():
    text = j.noisy_netlist((CASES / "cell.spice").read_text(), case_rows())
    starts = [line.split("_")[0] for line in text.splitlines()]
    assert starts.count("gnz") == 3 and starts.count("vnz") == 7
    assert starts.count("bnz") == 4 and starts.count("vsz") == 4
    assert "gnz_ntail tn vss nzs_ntail 0 1" in text
    # every trnoise is a voltage source
    assert all(line.startswith("vnz_") for line in text.splitlines() if "trnoise" in line)
    assert "Xa_0 nzd_npair_inp INP TN VSS" in text
    assert "Xt_0 TN VBN VSS VSS" in text
    assert "i(vsz_ppair_inn) / (-5e-05)" in text


def test_noisy_netlist_at_scale_zero_is_silent():
    text = j.noisy_netlist((CASES / "cell.spice").read_text(), case_rows(), scale=0.0)
    assert text.count("trnoise(0 1e-11 0 0)") == 7
    assert "i = 0 * v(" in text


def elements(text):
    """{name: nets} of the element lines of a netlist (sources, B and G
    sources and kit devices)."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0].lower() not in "vibgx":
            continue
        if fields[0].lower().startswith(("v", "i", "b")):
            found[fields[0]] = fields[1:3]
        else:
            found[fields[0]] = fields[1:5]
    return found


def test_sense_source_carries_only_the_devices_current():
    text = j.noisy_netlist((CASES / "cell.spice").read_text(), case_rows())
    nets = elements(text)
    groups = [g for g in j.device_groups((CASES / "cell.spice").read_text()) if g["kind"] == "switch"]
    assert groups
    for group in groups:
        name = group["name"]
        sense = f"nzd_{name}"
        # the sense node holds the sense source and the group's drains, nothing else
        on_sense = sorted(e for e, n in nets.items() if sense in n)
        units = sorted(line.split()[0] for line in group["lines"])
        assert on_sense == sorted([f"vsz_{name}"] + units)
        assert nets[f"vsz_{name}"] == [group["d"], sense]
        assert all(nets[u][0] == sense for u in units)
        # the source lies across the original drain and source, outside the sense
        assert nets[f"bnz_{name}"] == [group["d"], group["s"]]
        assert f"i(vsz_{name})" in text


def test_noisy_netlist_keeps_the_live_groups_and_silences_the_rest():
    text = (CASES / "cell.spice").read_text()
    every = j.noisy_netlist(text, case_rows())
    some = j.noisy_netlist(text, case_rows(), live={"ntail", "npair_inp"})
    assert elements(some) == elements(every)
    lines = dict(zip(every.splitlines(), some.splitlines()))
    changed = [a.split()[0] for a, b in lines.items() if a != b]
    assert sorted(changed) == sorted(["bnz_nkeeper_outp", "bnz_npair_inn", "bnz_ppair_inn",
                                      "vnz_ntail_kn", "vnz_ptail",
                                      "vnz_nkeeper_outp", "vnz_npair_inn", "vnz_ppair_inn"])
    assert "vnz_ntail nzs_ntail 0 trnoise(1e-06 1e-11 0 0)" in some
    assert "vnz_npair_inn nzs_npair_inn 0 trnoise(0 1e-11 0 0)" in some
    assert "bnz_npair_inn outp tn i = 0 *" in some.lower()
    with pytest.raises(JitterError, match="without a group: nx"):
        j.noisy_netlist(text, case_rows(), live={"ntail", "nx"})


def test_trnoise_takes_the_step():
    row = {"source": "x", "na": "2e-6", "flicker": "0", "k_flicker": "0"}
    assert j.trnoise(row, nt=12.5e-12) == "trnoise(2e-06 1.25e-11 0 0)"
    assert j.trnoise(row, 0.0, unit=True, nt=20e-12) == "trnoise(0 2e-11 0 0)"
    text = j.noisy_netlist((CASES / "cell.spice").read_text(), case_rows(), nt=15e-12)
    assert "1e-11" not in text and text.count(" 1.5e-11 ") == 7


# ============================================================================
# Split configurations
# ============================================================================

BUILT = pathlib.Path("build/spice/tincap_delay_cell.spice")


def built_sources():
    if not BUILT.is_file():
        pytest.fail("build/spice/tincap_delay_cell.spice missing: run make first")
    return [(g["name"], g["kind"]) for g in j.device_groups(BUILT.read_text())]


@pytest.mark.parametrize("config, chosen", [
    ("tails", ["ntail", "ntail_kn", "ptail"]),
    ("pairs", ["npair_inn", "npair_inp", "ppair_inn", "ppair_inp"]),
    ("keepers", ["nkeeper_outn", "nkeeper_outp", "pkeeper_outn", "pkeeper_outp"]),
    ("devices", ["nkeeper_outn", "nkeeper_outp", "npair_inn", "npair_inp", "ntail", "ntail_kn",
                 "pkeeper_outn", "pkeeper_outp", "ppair_inn", "ppair_inp", "ptail"]),
    ("lines", []),
    ("floor", []),
])
def test_each_configuration_selects_exactly_its_groups(config, chosen):
    assert sorted(j.live_sources(config, built_sources())) == chosen


def test_splits_share_out_every_group_once():
    sources = built_sources()
    parts = [j.live_sources(c, sources) for c in j.SPLITS]
    assert sum(len(p) for p in parts) == len(sources)
    assert set().union(*parts) == {name for name, _ in sources}


def test_unknown_or_empty_configuration_is_refused():
    with pytest.raises(JitterError, match="unknown configuration tail"):
        j.live_sources("tail", built_sources())
    with pytest.raises(JitterError, match="keepers selects no device group"):
        j.live_sources("keepers", [("ntail", "tail"), ("npair_inp", "switch")])
    # a keeper's name decides, not its kind, in either order
    assert j.live_sources("keepers", [("nkeeper_outp", "switch"), ("npair_inp", "switch")]) == {"nkeeper_outp"}
    assert j.live_sources("pairs", [("nkeeper_outp", "switch"), ("npair_inp", "switch")]) == {"npair_inp"}


def test_line_refuses_an_unknown_configuration(tmp_path):
    assert j.main(["line", "x.spice", "--out", str(tmp_path), "--sources", str(tmp_path / "s.csv"),
                   "--locks", "tt=0.5", "--configs", "devices,tail"]) == 1


def test_noisy_netlist_refuses_a_missing_or_extra_row():
    rows = case_rows()
    with pytest.raises(JitterError, match="differ: ptail"):
        j.noisy_netlist((CASES / "cell.spice").read_text(), [r for r in rows if r["source"] != "ptail"])
    with pytest.raises(JitterError, match="differ: pkeeper_x"):
        j.noisy_netlist((CASES / "cell.spice").read_text(),
                        rows + [dict(rows[0], source="pkeeper_x", kind="switch")])


def test_trnoise_carries_the_flicker_part():
    row = {"source": "x", "na": "2e-6", "flicker": "1", "k_flicker": "1e-18"}
    amp = math.sqrt(math.pi * 1e-18)
    assert j.trnoise(row) == f"trnoise(2e-06 1e-11 1 {amp:.6g})"
    assert j.trnoise(row, unit=True) == f"trnoise(1 1e-11 1 {amp / 2e-6:.6g})"
    with pytest.raises(JitterError, match="not a number"):
        j.trnoise(dict(row, na="-1"))


# ============================================================================
# Edges and figures
# ============================================================================

def tap8_table(path, edges):
    """TAP8 P and N crossing at the given rising edge times (and falling half
    a period later)."""
    time = np.arange(0, 101.01e-9, 5e-12)
    diff = -np.ones_like(time)
    for t in edges:
        diff = np.where((time >= t) & (time < t + 5e-9), 1.0, diff)
        ramp = (time >= t - 50e-12) & (time < t + 50e-12)
        diff = np.where(ramp, (time - t) / 50e-12, diff)
    p, n = 0.6 + diff / 2, 0.6 - diff / 2
    rows = "\n".join(f"{t:.12e} {a:.9f} {b:.9f}" for t, a, b in zip(time, p, n))
    path.write_text("time p n\n" + rows + "\n")
    return path


def test_tap8_edges_one_per_judged_period(tmp_path):
    begin = j.TSTART + j.WARMUP * j.PERIOD
    edges = [begin + k * j.PERIOD + 1.3e-9 for k in range(j.EDGES)]
    found = j.tap8_edges(tap8_table(tmp_path / "t.dat", [begin - 8.7e-9] + edges))
    assert found == pytest.approx(edges, abs=1e-15)


def test_tap8_edges_refuse_a_lost_or_doubled_edge(tmp_path):
    begin = j.TSTART + j.WARMUP * j.PERIOD
    edges = [begin + k * j.PERIOD + 1.3e-9 for k in range(j.EDGES)]
    with pytest.raises(JitterError, match="expected 8"):
        j.tap8_edges(tap8_table(tmp_path / "a.dat", edges[:-1]))
    doubled = edges[:3] + [edges[3] - 6e-9 + 1e-9] + edges[4:]
    with pytest.raises(JitterError, match="one in each"):
        j.tap8_edges(tap8_table(tmp_path / "b.dat", sorted(doubled)))


def test_jitter_figure_removes_each_edge_mean_over_the_runs():
    rng = np.random.default_rng(3)
    settling = np.array([5, -1, 0.5, -2, 0, -1, -0.5, -0.5]) * 1e-12
    noise = rng.normal(0, 2e-12, (8, 8))
    runs = [[k * j.PERIOD + 11e-9 + settling[k] + noise[r, k] for k in range(8)] for r in range(8)]
    found = j.jitter_figure(runs)
    residual = noise - noise.mean(axis=0)
    assert found["jitter_ps"] == pytest.approx(math.sqrt(np.sum(residual ** 2) / 56) * 1e12)
    assert found["dof"] == 56 and found["edges"] == 64
    assert found["low_ps"] < found["jitter_ps"] < found["high_ps"]
    everything = noise + settling
    assert found["rms_all_ps"] == pytest.approx(everything.std() * 1e12)
    assert found["rms_all_ps"] > found["jitter_ps"]


def test_jitter_figure_refuses_short_or_ragged_sets():
    runs = [[k * j.PERIOD for k in range(8)] for _ in range(4)]
    with pytest.raises(JitterError, match="30 degrees"):
        j.jitter_figure(runs)
    with pytest.raises(JitterError, match="different numbers"):
        j.jitter_figure(runs * 3 + [runs[0][:7]])


def test_chi2_quantiles_match_tables():
    assert j.chi2_quantile(0.975, 63) == pytest.approx(86.83, abs=0.05)
    assert j.chi2_quantile(0.025, 63) == pytest.approx(42.95, abs=0.05)
    with pytest.raises(JitterError):
        j.chi2_quantile(0.5, 10)


# ============================================================================
# Output-referred estimate and commands
# ============================================================================

def test_output_referred_by_hand():
    found = {"rdiff_k": 34.24, "fpole_mhz": 135.3, "vn_uv": 1006.0}
    got = j.output_referred(found, 27.0, 53.6)
    c_l = 2 / (2 * math.pi * 34.24e3 * 135.3e6)
    assert got["cl_ff"] == pytest.approx(c_l * 1e15)
    # sqrt(2 k T C_L F) / I is the rms output noise times C_L over I
    assert got["stage_ps"] == pytest.approx(1006e-6 * c_l / 53.6e-6 * 1e12)
    assert got["line_ps"] == pytest.approx(3 * got["stage_ps"])
    with pytest.raises(JitterError, match="vn_uv"):
        j.output_referred(dict(found, vn_uv=0.0), 27.0, 53.6)


def test_seed_must_be_a_process_id():
    assert j.command(None) == ["ngspice", "-b", "run.sp"]
    assert "echo 100 > /proc/sys/kernel/ns_last_pid" in j.command(101)[-1]
    with pytest.raises(JitterError, match="process id"):
        j.command(1)


def test_lock_points_are_refused_when_garbled():
    table = ch.corners()
    assert j.parse_locks("tt=0.524,ss_1v14_85c=0.324", table) == {"tt": 0.524, "ss_1v14_85c": 0.324}
    for bad in ("tt=abc", "nokit=0.5", ""):
        with pytest.raises(JitterError):
            j.parse_locks(bad, table)


def test_source_table_needs_its_columns(tmp_path):
    (tmp_path / "s.csv").write_text("corner,source,na\ntt,ntail,1e-6\n")
    with pytest.raises(JitterError, match="missing"):
        j.read_rows(tmp_path / "s.csv")
    # a table written before the step was recorded
    (tmp_path / "old.csv").write_text("corner,source,kind,na,flicker,k_flicker,id_ua\n"
                                      "tt,ntail,tail,1e-6,0,0,52\n")
    with pytest.raises(JitterError, match="columns nt_ps missing"):
        j.read_rows(tmp_path / "old.csv")


def test_hand_line_jitter_by_hand():
    rows = [{"source": "ntail", "s_white": "2.388e-23", "id_ua": "52.28"},
            {"source": "ptail", "s_white": "6.814e-24", "id_ua": "-50.24"},
            {"source": "npair_inp", "s_white": "1e-20", "id_ua": "52.28"}]
    n = math.sqrt(2.388e-23 * 1.22e-9 / 2) / 52.28e-6
    p = math.sqrt(6.814e-24 * 1.22e-9 / 2) / 50.24e-6
    assert j.hand_line_jitter(rows, 1.22) == pytest.approx(0.5 * math.hypot(n, p) * 3 * 1e12)
    # the rows' order does not matter
    assert j.hand_line_jitter(rows[::-1], 1.22) == pytest.approx(j.hand_line_jitter(rows, 1.22))
    with pytest.raises(JitterError, match="tails"):
        j.hand_line_jitter(rows[:1], 1.22)


def test_flicker_coefficient_reads_a_known_white_density(tmp_path):
    rng = np.random.default_rng(5)
    step, density = 10e-12, 1e-18
    time = np.arange(0, 4e-6, step)
    values = rng.normal(0, math.sqrt(density / (2 * step)), len(time))
    rows = "\n".join(f"{t:.12e} {v:.9e}" for t, v in zip(time, values))
    (tmp_path / "w.dat").write_text("time v\n" + rows + "\n")
    freq = np.fft.rfftfreq(len(np.arange(20e-9, time[-1], step)), step)
    inside = freq[(freq >= j.FLICKER_BAND[0]) & (freq <= j.FLICKER_BAND[1])]
    assert j.flicker_coefficient(tmp_path / "w.dat") == pytest.approx(density * inside.mean(), rel=0.15)
    # the RC's response is divided out
    corrected = np.mean(inside * density * (1 + (inside / 100e6) ** 2))
    assert j.flicker_coefficient(tmp_path / "w.dat", 100e6) == pytest.approx(corrected, rel=0.15)


def test_crossing_levels_read_the_cell_before_its_output(tmp_path):
    time = np.arange(0, 60e-9, 10e-12)
    outputs = np.full((len(time), 18), 0.3)
    # tap 4 rises through its crossing at 20 ns and falls through it at 40 ns
    rise = np.clip((time - 19.5e-9) / 1e-9, 0, 1) - np.clip((time - 39.5e-9) / 1e-9, 0, 1)
    outputs[:, 8], outputs[:, 9] = 0.1 + rise, 1.1 - rise
    # the tap before it: P low and N high while tap 4 rises, swapped later
    outputs[:, 6] = np.where(time < 30e-9, 0.05, 1.1)
    outputs[:, 7] = np.where(time < 30e-9, 1.1, 0.05)
    table = np.column_stack([time, outputs, np.zeros(len(time))])
    np.savetxt(tmp_path / "line.dat", table, header="time " + " ".join(f"v{k}" for k in range(19)),
               comments="")
    found = j.crossing_levels(tmp_path)
    assert found["rise"] == pytest.approx((1.1, 0.05, 0.6))
    assert found["fall"] == pytest.approx((0.05, 1.1, 0.6))


def test_crossing_levels_refuse_a_line_without_edges(tmp_path):
    time = np.arange(0, 60e-9, 10e-12)
    table = np.column_stack([time, np.full((len(time), 18), 0.3), np.zeros(len(time))])
    np.savetxt(tmp_path / "line.dat", table, header="time " + " ".join(f"v{k}" for k in range(19)),
               comments="")
    with pytest.raises(JitterError, match="no rise crossing"):
        j.crossing_levels(tmp_path)
    with pytest.raises(JitterError):
        j.crossing_levels(tmp_path / "missing")


# ============================================================================
# Reading runs back
# ============================================================================

def fake_run(folder, edges, nt_ps=10.0, tstart_ns=1.005):
    folder.mkdir(parents=True)
    tap8_table(folder / "tap8.dat", edges)
    (folder / "run.log").write_text(
        f"vctrl_v = 0.524\nsim_ns = 101.005\nvbn_v = 0.6\nvbp_v = 0.45\ntstart_ns = {tstart_ns}\n"
        f"nt_ps = {nt_ps}\nTotal analysis time (seconds) = 500\n"
        "Note: Simulation executed from .control section \n")


def run_edges(rng, shift=0.0):
    begin = j.TSTART + j.WARMUP * j.PERIOD
    return [begin + k * j.PERIOD + 1.3e-9 + shift + rng.normal(0, 4e-12) for k in range(j.EDGES)]


def test_summary_reads_the_split_configurations_back(tmp_path):
    rng = np.random.default_rng(11)
    for config in ("tails", "pairs", "keepers", "devices"):
        for seed in range(101, 109):
            fake_run(tmp_path / "tt" / config / f"seed_{seed}", run_edges(rng))
    (tmp_path / "tt" / "noisy_tails").mkdir()
    assert j.main(["summary", "--out", str(tmp_path)]) == 0
    found = {r["config"]: r for r in ch.read_csv(tmp_path / "jitter.csv")}
    assert sorted(found) == ["devices", "keepers", "pairs", "tails"]
    for row in found.values():
        assert row["runs"] == "8" and row["edges"] == "64" and float(row["nt_ps"]) == 10
        assert 2 < float(row["jitter_ps"]) < 7
        assert float(row["cpu_s_per_ns"]) == pytest.approx(4000 / (8 * 101.005))


def test_summary_refuses_an_unknown_configuration_folder(tmp_path):
    rng = np.random.default_rng(12)
    for seed in range(101, 109):
        fake_run(tmp_path / "tt" / "tails" / f"seed_{seed}", run_edges(rng))
    fake_run(tmp_path / "tt" / "tail" / "seed_101", run_edges(rng))
    found, errors = j.read_folders(tmp_path)
    assert list(found) == [("tt", "tails")]
    assert len(errors) == 1 and "tt/tail/seed_101: not a run folder" in errors[0]


def test_summary_refuses_runs_of_two_steps_in_one_figure(tmp_path):
    rng = np.random.default_rng(13)
    for seed in range(101, 109):
        fake_run(tmp_path / "tt" / "pairs" / f"seed_{seed}", run_edges(rng), nt_ps=10.0 if seed < 105 else 12.5)
    found, errors = j.read_folders(tmp_path)
    figures, more = j.summarise(found)
    assert not errors and not figures
    assert more == ["tt/pairs: runs at trnoise steps 10, 12.5 ps"]


def test_run_read_back_takes_its_own_start(tmp_path):
    begin = j.TSTART + j.WARMUP * j.PERIOD
    edges = [begin + k * j.PERIOD + 0.5e-12 for k in range(j.EDGES)]
    # judged from the start of a 12.5 ps step, 1.25 ps later, the first edge
    # falls before the window
    fake_run(tmp_path / "a", edges, nt_ps=12.5, tstart_ns=1.00625)
    fake_run(tmp_path / "b", edges, nt_ps=12.5, tstart_ns=1.005)
    assert len(j.read_jitter((tmp_path / "b/run.log").read_text(), tmp_path / "b")["edges"]) == 8
    with pytest.raises(JitterError, match="expected 8"):
        j.read_jitter((tmp_path / "a/run.log").read_text(), tmp_path / "a")
    (tmp_path / "b/run.log").write_text((tmp_path / "b/run.log").read_text().replace("tstart_ns", "begin"))
    with pytest.raises(ch.SweepError, match="tstart_ns"):
        j.read_jitter((tmp_path / "b/run.log").read_text(), tmp_path / "b")
