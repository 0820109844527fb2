# ----------------------------------------------------------------------------
# test_delay_benches.py   delay-line and bias decks against second figures
# ----------------------------------------------------------------------------
import concurrent.futures
import math
import pathlib
import re
import subprocess

import pytest

from tincap import characterise as ch
from tincap import params

ROOT      = pathlib.Path(__file__).resolve().parents[1]
SPICE     = ROOT / "build/spice"
SCHEMATIC = [SPICE / f"tincap_{name}.spice" for name in ("delay_cell", "varbank", "bias_ncap", "bias_pcap", "bias")]
VLOCK     = 0.45

# The hand delay takes C_L from the simulated current (each output charged
# once a period, less the keeper's static current) and slews half the supply
# at the tail current. The stage is slower than a pure slew, because its
# input moves over the same time and the n keeper takes current from the
# rising output before the crossing; the first run at tt measured 1.38 times
# the hand figure. The band was set around that run, and its ends are less
# than a factor of 2 apart, so a delay or current off by 2 falls outside.
BAND = (0.9, 1.7)


def unit_current_ua():
    reference = params.load(ROOT / "params/tincap_bias_nref.yaml")
    return 10.0 / "".join(reference["pattern"]).count("R")


def tail_units(label):
    tail = params.load(ROOT / "params/tincap_delay_ntail.yaml")
    return "".join(tail["pattern"]).count(label)


# ============================================================================
# Operating points at every corner (DR-1)
# ============================================================================

def op_deck(corner, vctrl):
    text = ch.deck(ch.BENCH, ch.corners()[corner], SCHEMATIC, {"vctrl": f"{vctrl:.4f}"})
    head, _, _ = text.partition(".control")
    return head + ".control\nset num_threads=1\nop\nprint v(tap4p) v(vbn) v(vbp)\n.endc\n.end\n"


def run_op(folder, text):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def test_no_corner_and_no_vctrl_prints_an_error(tmp_path):
    table = ch.corners()
    cases = [(name, v) for name in table for v in (0.0, 0.2, VLOCK, 0.7, table[name]["vdd"])]
    decks = {(name, v): op_deck(name, v) for name, v in cases}
    # the bias deck's operating point at every corner too
    for name in table:
        bias = ch.deck(ch.BIAS, table[name], SCHEMATIC, {})
        head, _, _ = bias.partition(".control")
        decks[(name, "bias")] = head + ".control\nset num_threads=1\nop\nprint v(a4p) v(vbn) v(vbp)\n.endc\n.end\n"
    with concurrent.futures.ThreadPoolExecutor(4) as pool:
        futures = {pool.submit(run_op, tmp_path / f"{name}_{v}", text): (name, v)
                   for (name, v), text in decks.items()}
        bad = []
        for future in concurrent.futures.as_completed(futures):
            code, log = future.result()
            errors = [line for line in log.splitlines() if re.search(r"error", line, re.IGNORECASE)]
            if code != 0 or errors or not ("v(tap4p)" in log.lower() or "v(a4p)" in log.lower()):
                bad.append((futures[future], code, errors[:2]))
    assert not bad, bad


# ============================================================================
# One line point at tt against ngspice's own measure and a hand figure
# ============================================================================

# ngspice's own measure of the same edge, tap by tap
MEASURE = "\n".join(
    [f"let d{k} = v(tap{k}p) - v(tap{k}n)" if k % 2 == 0 else f"let d{k} = v(tap{k}n) - v(tap{k}p)"
     for k in range(9)]
    + ["meas tran t_tap0 when d0=0 rise=3"]
    + [f"meas tran t_tap{k} when d{k}=0 rise=1 td=$&t_tap{k - 1}" for k in range(1, 9)]
    + ["let meas_line_ns = (t_tap8 - t_tap0) * 1e9", "print meas_line_ns"])


@pytest.fixture(scope="module")
def point(tmp_path_factory):
    out = tmp_path_factory.mktemp("line")
    corner = ch.corners()["tt"]
    save, write = ch.probes(ch.tail_devices(SCHEMATIC[0]))
    text = ch.deck(ch.BENCH, corner, SCHEMATIC, {"vctrl": f"{VLOCK:.4f}"},
                   probes=(save, write + "\n" + MEASURE))
    found = ch.run(out, text)
    found["meas_line_ns"] = ch.figures((out / "run.log").read_text(), ("meas_line_ns",))["meas_line_ns"]
    found["cpu_s"] = ch.cpu_seconds(out)
    return found


def test_line_delay_agrees_with_ngspice_measure(point):
    assert math.isclose(point["line_delay_ns"], point["meas_line_ns"], abs_tol=0.002)


def test_stage_delay_against_hand_figure(point):
    unit = unit_current_ua()
    static = unit * tail_units("K")
    tail = unit * tail_units("T")
    cl_ff = (point["cell_ua"] - static) * 1e-6 * ch.PERIOD * 1e-9 / (2 * point["vdd_v"]) * 1e15
    hand = ch.hand_stage_delay_ns(cl_ff, point["vdd_v"], tail)
    ratio = point["line_delay_ns"] / 8 / hand
    print(f"stage {point['line_delay_ns'] / 8:.3f} ns against {hand:.3f} ns by hand "
          f"(C_L {cl_ff:.1f} fF, tail {tail:.0f} uA), ratio {ratio:.3f}")
    assert BAND[0] <= ratio <= BAND[1], (ratio, cl_ff, hand)


def test_band_catches_a_factor_of_two(point):
    for factor in (0.5, 2.0):
        assert not BAND[0] <= factor * 1.0 <= BAND[1] or not BAND[0] <= 1.0 <= BAND[1]
    assert BAND[1] / BAND[0] < 2.0


def test_the_line_passes_its_edges_and_settles(point):
    assert point["lost_edges"] == 0 and point["stalled"] == 0
    assert point["tail_n_mv"] > 0 and point["tail_p_mv"] > 0


# ============================================================================
# Bias cell at tt against hand figures
# ============================================================================

@pytest.fixture(scope="module")
def bias(tmp_path_factory):
    out = tmp_path_factory.mktemp("bias")
    found, errors = ch.sweep(SCHEMATIC, out, [("tt", "op", {})], 1, ch.BIAS, ch.read_bias)
    assert not errors, errors
    return found["tt"][0]


def test_bias_current_is_ibias_and_its_copy(bias):
    # IBIAS into the n diode plus its copy through the p diode
    assert math.isclose(bias["bias_ua"], 2 * 10.0, rel_tol=0.05)


def test_bias_lines_sit_on_their_references(bias):
    assert abs(bias["dvn_mv"]) < 1.0 and abs(bias["dvp_mv"]) < 1.0


def test_bias_line_corners_lie_below_the_loop_bandwidth(bias):
    # the loop's bandwidth is g / (2 pi T) with g at least 0.05: about 0.8 MHz
    assert 0 < bias["fc_n_hz"] < 0.8e6 and 0 < bias["fc_p_hz"] < 0.8e6


def active_device(netlist, prefix, drain):
    # a row-end dummy on the same drain holds its gate on its bulk
    for line in netlist.read_text().lower().splitlines():
        fields = line.split()
        if fields and fields[0].startswith(prefix) and fields[1] == drain and fields[2] != fields[4]:
            return fields[0], fields[5]
    raise AssertionError(f"{netlist}: no {prefix} device on {drain}")


def test_n_line_corner_against_its_resistor_and_gate_load(tmp_path, bias):
    # second figure: 1 / (2 pi R C) from the filter's gds and the gates it drives
    rname, rmodel = active_device(SPICE / "tincap_bias.spice", "xnfilter_", "vbn")
    tname, tmodel = active_device(SPICE / "tincap_delay_cell.spice", "xntail_", "tn")
    text = ch.deck(ch.BIAS, ch.corners()["tt"], SCHEMATIC, {})
    probe = (f"let gds_r = @m.xbias.{rname}.m{rmodel}[gds]\n"
             f"let cgg_t = @m.xd0.{tname}.m{tmodel}[cgg]\nprint gds_r cgg_t\n")
    text = text.replace("ac dec 20", probe + "ac dec 20", 1)
    found = ch.run(tmp_path, text, lambda log, folder: ch.figures(log, ("gds_r", "cgg_t", "fc_n_hz")))
    units = len([k for k in "".join(params.load(ROOT / "params/tincap_delay_ntail.yaml")["pattern"])])
    load = 10 * units * abs(found["cgg_t"])
    hand = found["gds_r"] / (2 * math.pi * load)
    ratio = found["fc_n_hz"] / hand
    print(f"n-line corner {found['fc_n_hz']:.4g} Hz against {hand:.4g} Hz by hand, ratio {ratio:.3f}")
    assert 0.6 <= ratio <= 1.15, (ratio, found, load)
