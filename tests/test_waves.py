# ----------------------------------------------------------------------------
# test_waves.py   delay-line waveform figures on drawn waveforms
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from tincap import waves
from tincap.waves import WaveError

VDD, T, START, PERIODS = 1.2, 10e-9, 1e-9, 6
STEP = 5e-12


def ramp(time, edges, rise, high=VDD, low=0.0, first=0.0):
    """Output that starts at FIRST and moves linearly over RISE to HIGH or LOW
    at each edge time, alternately up and down."""
    value = np.full_like(time, first)
    level = first
    for k, t in enumerate(edges):
        target = high if level < (high + low) / 2 else low
        frac = np.clip((time - t) / rise, 0, 1)
        value = np.where(time >= t, level + (target - level) * frac, value)
        level = target
    return value


def line(stage=1.0e-9, odd_extra=0.0, rise=0.4e-9, top=VDD, skew=0.0, drop=None, duty=0.5,
         skews=None, tops=None):
    """Taps of an ideal line: tap k starts its edges k stages after TAP0.
    ODD_EXTRA adds to odd stages, SKEW delays N against P (moves the
    crossing level), TOP is the high level, DROP = tap from which edges stop."""
    time = np.arange(0, START + PERIODS * T + STEP, STEP)
    outputs = np.zeros((len(time), 18))
    delay = 0.0
    for tap in range(9):
        if tap:
            delay += stage + (odd_extra if tap % 2 else 0.0)
        edges = []
        for k in range(PERIODS + 2):
            base = START + k * T + delay
            edges += [base, base + duty * T]
        if drop is not None and tap >= drop:
            edges = []
        high = (tops or {}).get(tap, top)
        shift = (skews or {}).get(tap, skew)
        rising_first = tap % 2 == 0
        p_first = 0.0 if rising_first else high
        n_first = high if rising_first else 0.0
        # P centred on its edge, N moved by the skew
        p = ramp(time, [e - rise / 2 for e in edges], rise, high=high, first=p_first)
        n = ramp(time, [e - rise / 2 + shift for e in edges], rise, high=high, first=n_first)
        outputs[:, 2 * tap], outputs[:, 2 * tap + 1] = p, n
    current = np.full_like(time, -8 * 20e-6)
    return time, outputs, current


def figures(data):
    return waves.figures(*data, VDD, T, START, PERIODS)


# ============================================================================
# Delays and stages
# ============================================================================

def test_line_delay_is_eight_stages():
    found = figures(line(stage=1.1e-9))
    assert math.isclose(found["line_delay_ns"], 8.8, abs_tol=0.02)
    assert math.isclose(found["fall_line_ns"], 8.8, abs_tol=0.02)
    assert found["odd_even_ps"] < 1.0


@pytest.mark.parametrize("extra, sign", [(6e-12, 1), (-6e-12, -1)])
def test_odd_stages_longer_or_shorter(extra, sign):
    found = figures(line(odd_extra=extra))
    assert math.isclose(found["rise_odd_even_ps"], sign * 6.0, abs_tol=0.5)
    assert math.isclose(found["odd_even_ps"], 6.0, abs_tol=0.5)


def test_current_per_cell():
    assert math.isclose(figures(line())["cell_ua"], 20.0, rel_tol=1e-6)


# ============================================================================
# Crossing level, rail settling and edges
# ============================================================================

def test_centred_crossing():
    assert abs(figures(line())["cross_level"]) < 0.002


@pytest.mark.parametrize("skew, sign", [(40e-12, 1), (-40e-12, -1)])
def test_a_late_output_moves_the_crossing(skew, sign):
    level = figures(line(skew=skew))["cross_level"]
    # the N edge 40 ps late against a 400 ps ramp: P and N meet 0.05 of VDD off centre
    assert math.isclose(abs(level), 0.05, abs_tol=0.005)
    assert level * sign != 0


@pytest.mark.parametrize("first, last", [(20e-12, 40e-12), (40e-12, 20e-12)])
def test_the_worst_crossing_is_taken_in_both_orders(first, last):
    level = figures(line(skews={2: first, 6: last}))["cross_level"]
    assert math.isclose(abs(level), 0.05, abs_tol=0.005)


@pytest.mark.parametrize("first, last", [(0.97, 0.94), (0.94, 0.97)])
def test_the_worst_rail_gap_is_taken_in_both_orders(first, last):
    found = figures(line(tops={3: first * VDD, 7: last * VDD}))
    assert math.isclose(found["rail_gap"], 0.06, abs_tol=0.002)


def test_rail_gap_of_a_line_that_stops_short():
    found = figures(line(top=0.94 * VDD))
    assert math.isclose(found["rail_gap"], 0.06, abs_tol=0.002)


def test_full_swing_settles():
    assert figures(line())["rail_gap"] < 1e-9


def test_lost_edges_are_counted():
    found = figures(line(drop=5))
    assert found["lost_edges"] == waves.CROSSINGS
    assert found["stalled"] == 1
    assert math.isnan(found["line_delay_ns"])


def test_a_whole_line_loses_nothing():
    found = figures(line(duty=0.45))
    assert found["lost_edges"] == 0 and found["extra_edges"] == 0 and found["stalled"] == 0


def test_a_stage_over_half_a_period_stalls():
    found = figures(line(stage=5.2e-9 / 1))
    assert found["stalled"] == 1


# ============================================================================
# Bad input
# ============================================================================

def test_a_run_that_ends_early_fails():
    time, outputs, current = line()
    cut = len(time) // 2
    with pytest.raises(WaveError):
        figures((time[:cut], outputs[:cut], current[:cut]))


def test_too_few_periods_fail():
    with pytest.raises(WaveError):
        waves.figures(*line(), VDD, T, START, 4)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(WaveError):
        waves.read(tmp_path / "line.dat")


def test_a_garbled_table_fails(tmp_path):
    path = tmp_path / "line.dat"
    path.write_text("time v(tap0p)\n0 1\nnonsense here\n")
    with pytest.raises(WaveError):
        waves.read(path)


def test_a_table_short_of_columns_fails(tmp_path):
    path = tmp_path / "line.dat"
    path.write_text("time a b\n" + "\n".join(f"{k} 0 0" for k in range(20)) + "\n")
    with pytest.raises(WaveError):
        waves.read(path)


def test_a_table_read_back(tmp_path):
    time, outputs, current = line()
    path = tmp_path / "line.dat"
    table = np.column_stack([time, outputs, current])
    np.savetxt(path, table, header=" ".join(["time"] + [f"v{k}" for k in range(18)] + ["i"]), comments="")
    found = waves.figures(*waves.read(path), VDD, T, START, PERIODS)
    assert math.isclose(found["line_delay_ns"], 8.0, abs_tol=0.02)


# ============================================================================
# Run length and drift
# ============================================================================

def settling_line(periods, early_stage=1.2e-9, stage=1.0e-9, settled_from=4, rise=0.4e-9):
    """Taps of a line whose edges launched at TAP0 before period SETTLED_FROM
    take EARLY_STAGE a stage and the later ones STAGE, over PERIODS periods.
    TAP0 edges sit at START + k T, so the first after two periods is k = 3."""
    time = np.arange(0, START + periods * T + STEP, STEP)
    outputs = np.zeros((len(time), 18))
    for tap in range(9):
        edges = []
        for k in range(periods + 3):
            each = early_stage if k < settled_from else stage
            base = START + k * T + tap * each
            edges += [base, base + T / 2]
        rising_first = tap % 2 == 0
        p = ramp(time, [e - rise / 2 for e in edges], rise, first=0.0 if rising_first else VDD)
        n = ramp(time, [e - rise / 2 for e in edges], rise, first=VDD if rising_first else 0.0)
        outputs[:, 2 * tap], outputs[:, 2 * tap + 1] = p, n
    return time, outputs, np.full_like(time, -8 * 20e-6)


def test_a_run_of_six_periods_traces_the_first_edge_after_two():
    found = waves.figures(*settling_line(6), VDD, T, START, 6)
    assert math.isclose(found["line_delay_ns"], 9.6, abs_tol=0.02)
    # the next period's edge has settled: 8 ns against 9.6 ns
    assert math.isclose(found["drift_ps"], -1600.0, abs_tol=20.0)


def test_a_longer_run_traces_a_later_edge_and_reads_no_drift():
    found = waves.figures(*settling_line(8), VDD, T, START, 8)
    assert math.isclose(found["line_delay_ns"], 8.0, abs_tol=0.02)
    assert abs(found["drift_ps"]) < 20.0


def test_a_line_that_slows_reads_a_positive_drift():
    found = waves.figures(*settling_line(6, early_stage=1.0e-9, stage=1.1e-9), VDD, T, START, 6)
    assert math.isclose(found["line_delay_ns"], 8.0, abs_tol=0.02)
    assert math.isclose(found["drift_ps"], 800.0, abs_tol=20.0)


def test_a_stalled_line_has_no_drift():
    found = figures(line(drop=5))
    assert math.isnan(found["drift_ps"])


# ============================================================================
# Listed misses
# ============================================================================

@pytest.mark.xfail(strict=True, reason="listed miss: edges are counted in a fixed window of three "
                   "periods, so a line whose delay still drifts can push one crossing out of the window "
                   "at a tap and read as a lost edge")
def test_a_drifting_tap_loses_no_edge():
    time, outputs, current = line()
    # tap 5 keeps toggling, every 5.1 ns instead of 5 ns, one crossing just before the window
    edges = [30.95e-9 + 5.1e-9 * m for m in range(-5, 7)]
    rise = 0.4e-9
    outputs[:, 10] = ramp(time, [e - rise / 2 for e in edges], rise, first=VDD)
    outputs[:, 11] = ramp(time, [e - rise / 2 for e in edges], rise, first=0.0)
    assert figures((time, outputs, current))["lost_edges"] == 0


@pytest.mark.parametrize("signal, expected", [
    ([-1.0, 0.0, 1.0], [(1e-12, 1)]),
    ([1.0, 0.0, -1.0], [(1e-12, -1)]),
    ([-1.0, -0.5, 1.0], [(1.25e-12, 1)]),
])
def test_crossing_through_a_sample_at_zero_is_found_once(signal, expected):
    time = np.array([0.0, 1e-12, 2e-12])
    found = [(t, s) for t, s, _ in waves.crossings(time, np.array(signal))]
    assert len(found) == len(expected)
    for (t, s), (te, se) in zip(found, expected):
        assert t == pytest.approx(te) and s == se
