# ----------------------------------------------------------------------------
# waves.py   delay-line waveform figures
# ----------------------------------------------------------------------------
"""Figures of the delay-line bench from its waveform table.

The table holds time and, for taps 0 to 8, the P and N outputs, then the
line supply current. Tap k is taken as P - N for even k and N - P for odd k,
because every cell takes its input crossed. Every figure comes from the
steady part of the run: the last three periods, or the edges launched at
TAP0 four periods before the end (after two periods in a run of six). The
drift is the rising edge's line delay one period after the traced edge less
the traced edge's: a line that still settles reads a drift of tens of ps
or more, and wants a longer run.
"""

import math

import numpy as np

TAPS = 9
WINDOW = 3          # periods at the end of the run that are judged
CROSSINGS = 2 * WINDOW


class WaveError(Exception):
    """A waveform table that cannot give the figures."""


# ============================================================================
# Reading
# ============================================================================

def read(path):
    """(time s, outputs [samples, 18], line current A) from a wrdata table."""
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveError(f"{path}: cannot be read ({error})") from None
    if table.shape[1] < 2 * TAPS + 2 or table.shape[0] < 10:
        raise WaveError(f"{path}: {table.shape[1]} columns and {table.shape[0]} rows, "
                        f"expected time, {2 * TAPS} outputs and a current")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveError(f"{path}: time does not rise")
    return time, table[:, 1:2 * TAPS + 1], table[:, 2 * TAPS + 1]


def differential(outputs, tap):
    p, n = outputs[:, 2 * tap], outputs[:, 2 * tap + 1]
    return p - n if tap % 2 == 0 else n - p


def crossings(time, signal):
    """[(time, +1 rising or -1 falling, index before)] of the zero crossings.
    A sample at exactly zero counts as above zero, so that a crossing through
    it is found once, at that sample's time."""
    sign = np.where(np.asarray(signal) >= 0, 1, -1)
    found = []
    for i in np.nonzero(sign[:-1] * sign[1:] < 0)[0]:
        t = time[i] - signal[i] * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i])
        found.append((t, 1 if signal[i + 1] > signal[i] else -1, int(i)))
    return found


# ============================================================================
# Figures
# ============================================================================

def trace(edges, start, sense):
    """Times of one edge from TAP0 at START through every tap, or None when a
    tap has no edge of that sense after the one before."""
    times = [start]
    for tap in range(1, TAPS):
        later = [t for t, s, _ in edges[tap] if s == sense and t > times[-1]]
        if not later:
            return None
        times.append(later[0])
    return times


def figures(time, outputs, current, vdd, period, tstart, periods, cells=8):
    """Line figures of one run; times in s, voltages in V, period in s."""
    if not vdd > 0 or not period > 0 or periods < WINDOW + 2:
        raise WaveError("needs a positive supply and period and at least five periods")
    end = tstart + periods * period
    if time[-1] < end - period * 1e-3:
        raise WaveError(f"run ends at {time[-1] * 1e9:.2f} ns, before {end * 1e9:.2f} ns")
    edges = [crossings(time, differential(outputs, tap)) for tap in range(TAPS)]
    launch = tstart + (periods - WINDOW - 1) * period
    found = {}

    # traced edges: delays, stage delays, odd against even
    stalled = False
    for name, sense in (("rise", 1), ("fall", -1)):
        first = [t for t, s, _ in edges[0] if s == sense and t > launch]
        times = trace(edges, first[0], sense) if first else None
        if times is None or max(np.diff(times)) > period / 2:
            stalled = True
            found[f"{name}_line_ns"] = math.nan
            found[f"{name}_odd_even_ps"] = math.nan
            continue
        stages = np.diff(times) * 1e12
        found[f"{name}_line_ns"] = (times[-1] - times[0]) * 1e9
        found[f"{name}_odd_even_ps"] = float(np.mean(stages[0::2]) - np.mean(stages[1::2]))
        found[f"{name}_stages_ps"] = [float(s) for s in stages]
    found["line_delay_ns"] = found["rise_line_ns"]
    rises = [t for t, s, _ in edges[0] if s == 1 and t > launch]
    times = trace(edges, rises[1], 1) if len(rises) > 1 and not math.isnan(found["rise_line_ns"]) else None
    if times is None or max(np.diff(times)) > period / 2:
        found["drift_ps"] = math.nan
    else:
        found["drift_ps"] = ((times[-1] - times[0]) * 1e9 - found["rise_line_ns"]) * 1e3
    found["odd_even_ps"] = max(abs(found["rise_odd_even_ps"]), abs(found["fall_odd_even_ps"]))
    found["stalled"] = int(stalled)

    # edges counted over the window, crossing level and rail settling
    start = end - WINDOW * period
    counts = [sum(1 for t, _, _ in tap if start <= t < end) for tap in edges]
    found["lost_edges"] = max(0, CROSSINGS - min(counts))
    found["extra_edges"] = max(0, max(counts) - CROSSINGS)
    level, gap = 0.0, 0.0
    for tap in range(TAPS):
        p, n = outputs[:, 2 * tap], outputs[:, 2 * tap + 1]
        inside = [c for c in edges[tap] if c[0] >= start]
        for t, _, i in inside:
            share = (t - time[i]) / (time[i + 1] - time[i])
            value = (p[i] + share * (p[i + 1] - p[i])) / vdd - 0.5
            if abs(value) > abs(level):
                level = value
        for (_, _, i), (_, _, j) in zip(inside, inside[1:]):
            span = slice(i + 1, j + 1)
            high, low = (p, n) if p[span].mean() > n[span].mean() else (n, p)
            gap = max(gap, (vdd - high[span].max()) / vdd, low[span].min() / vdd)
    found["cross_level"] = level
    found["rail_gap"] = gap if counts[-1] >= 2 else math.nan

    # line current over the last period
    last = time >= end - period
    if last.sum() < 3:
        raise WaveError("too few samples in the last period")
    charge = np.trapezoid(current[last], time[last])
    found["cell_ua"] = float(-charge / (time[last][-1] - time[last][0]) / cells * 1e6)
    return found
