# ----------------------------------------------------------------------------
# characterise.py   delay-line, bias and mismatch runs over corners
# ----------------------------------------------------------------------------
"""Delay-cell and bias benches over corners.

    python -m tincap.characterise line NETLIST... --out DIR [--corners a,b]
        [--points N] [--vfloor V] [--jobs N] [--ctap F] [--ratio R] [--reuse]
        [--lock-tol V] [--lock-rounds N]
    python -m tincap.characterise mc   NETLIST... --out DIR --vctrl V [--samples N]
    python -m tincap.characterise bias NETLIST... --out DIR [--corners a,b]
    python -m tincap.characterise ratio FAULT/corners.csv GOOD/corners.csv --out DIR
    python -m tincap.characterise wiring EXTRACTED --out DIR

Each run is one ngspice process with one thread in its own folder under DIR.
line writes DIR/points.csv (every point and condition), DIR/corners.csv
(each corner's summary) and DIR/budgets.csv. With --lock-tol it runs more
nominal points inside each corner's lock bracket until the bracket is that
narrow, and takes the lock point, K_DL and current from it. mc writes
DIR/samples.csv and DIR/mc.csv, and bias writes DIR/bias.csv. A run that
fails, prints an error or leaves a figure out fails the command.
"""

import argparse
import concurrent.futures
import csv
import math
import os
import pathlib
import random
import re
import statistics
import subprocess
import sys
import time
import tomllib

import numpy as np

from . import cvcalc, waves

ROOT   = pathlib.Path(__file__).resolve().parents[1]
BENCH  = ROOT / "benches/delay_line.sp"
BIAS   = ROOT / "benches/bias.sp"
LIMITS = ROOT / "signoff/tincap.limits.toml"
PERIOD = 10.0

# Crossings beside the locked corners: fast and hot at low supply, and slow at
# the hot end with low passives, where the slow line's longest delay is least.
CROSSINGS = [
    {"name": "ff_1v14_85c", "process": "ff", "vdd": 1.14, "temp": 85, "res": "low", "cap": "low"},
    {"name": "ss_1v14_85c_rclow", "process": "ss", "vdd": 1.14, "temp": 85, "res": "low", "cap": "low"},
]

# Skewed process corners at the supply and temperature ends, where the n and
# p halves of the stage differ most (DR-26)
SKEWED = [
    {"name": "sf_1v14_85c",  "process": "sf", "vdd": 1.14, "temp": 85,  "res": "nom", "cap": "nom"},
    {"name": "sf_1v14_m40c", "process": "sf", "vdd": 1.14, "temp": -40, "res": "nom", "cap": "nom"},
    {"name": "sf_1v26_m40c", "process": "sf", "vdd": 1.26, "temp": -40, "res": "nom", "cap": "nom"},
    {"name": "fs_1v14_85c",  "process": "fs", "vdd": 1.14, "temp": 85,  "res": "nom", "cap": "nom"},
    {"name": "fs_1v14_m40c", "process": "fs", "vdd": 1.14, "temp": -40, "res": "nom", "cap": "nom"},
    {"name": "fs_1v26_m40c", "process": "fs", "vdd": 1.26, "temp": -40, "res": "nom", "cap": "nom"},
]

LINE_FIGURES = ("vdd_v", "vctrl_v", "sim_ns", "vbn_v", "vbp_v")
BIAS_FIGURES = ("vbn_v", "vsg_p_v", "bias_ua", "dvn_mv", "dvp_mv", "fc_n_hz", "fc_p_hz")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Conditions of every line point: reference duty cycle and extra load on
# every P output (DR-17). The nominal run gives the delays.
CONDITIONS = {
    "nominal": {"duty": "0.5",  "dcap": "0"},
    "duty45":  {"duty": "0.45", "dcap": "2f"},
    "duty55":  {"duty": "0.55", "dcap": "2f"},
}
PERIODS = 6
START   = 1.0

# Device of the DUT cell whose headroom is probed, by schematic name
PROBED_CELL = "xd4"


class SweepError(Exception):
    """A run, log or figure that the sweep cannot accept."""


# ============================================================================
# Corners
# ============================================================================

def corners(limits=LIMITS):
    try:
        locked = tomllib.loads(pathlib.Path(limits).read_text())["corner"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"{limits}: no corners ({error})") from None
    return {corner["name"]: corner for corner in locked + CROSSINGS + SKEWED}


def header(corner, pdk_root=None):
    try:
        kit = cvcalc.kit_root(pdk_root) / "libs.tech/combined"
    except cvcalc.CheckError as error:
        raise SweepError(str(error)) from None
    process = corner["process"]
    res, cap = corner.get("res", "nom"), corner.get("cap", "nom")
    rescap = "res_typical__cap_typical" if (res, cap) == ("nom", "nom") else f"res_{res}__cap_{cap}"
    lines = [
        f"* {corner['name']}: {process}, {corner['vdd']} V, {corner['temp']} C, res {res}, cap {cap}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{cap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    for name in files:
        path = kit / name
        if not path.is_file():
            raise SweepError(f"{path}: missing model file for corner {corner['name']}")
        lines.append(f".include {path}")
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


# ============================================================================
# Netlists for simulation
# ============================================================================

DEVICE_TERMINALS = {"sky130_fd_pr__cap_var_lvt": 2}


def inert(fields):
    """True for a kit device whose terminals other than its bulk all sit on
    one net (a dummy): it passes no current and no charge between two nets,
    only to its bulk, and in every bench both of those are supplies."""
    models = [k for k, word in enumerate(fields) if word.lower().startswith("sky130_fd_pr__")]
    if not fields or not fields[0].lower().startswith("x") or len(models) != 1:
        return False
    model = fields[models[0]].lower()
    nodes = fields[1:models[0]]
    count = DEVICE_TERMINALS.get(model, 3)
    if not (model.startswith("sky130_fd_pr__nfet") or model.startswith("sky130_fd_pr__pfet")
            or model in DEVICE_TERMINALS) or len(nodes) < count + 1:
        return False
    return len({node.lower() for node in nodes[:count]}) == 1


def simulation_netlist(path, folder):
    """Copy of a netlist without its dummies, for the benches; returns its path.
    Continuation lines belong to the element before them."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise SweepError(f"{path}: cannot be read ({error.strerror})") from None
    kept, dropping, dropped = [], False, 0
    for line in lines:
        if line.startswith("+"):
            if not dropping:
                kept.append(line)
            continue
        dropping = inert(line.split())
        dropped += dropping
        if not dropping:
            kept.append(line)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / pathlib.Path(path).name
    kept.insert(0, f"* {pathlib.Path(path).resolve()} without its {dropped} dummy devices (tincap.characterise)")
    copy.write_text("\n".join(kept) + "\n")
    return copy


# ============================================================================
# One run
# ============================================================================

def deck(bench, corner, netlists, overrides, probes=None, mismatch=False):
    """Deck text: the corner header, the netlists and the bench with its
    .param values replaced. PROBES are (save, write) control lines put in
    place of the bench's probe markers. MISMATCH turns the kit's mismatch
    on, or on for the varactors alone with "varactors"."""
    text = pathlib.Path(bench).read_text().splitlines()
    title, body = text[0], text[1:]
    for name, value in overrides.items():
        pattern = re.compile(rf"^\.param\s+{name}\s*=.*$", re.IGNORECASE)
        hits = [i for i, line in enumerate(body) if pattern.match(line)]
        if len(hits) != 1:
            raise SweepError(f"{bench}: .param {name} found {len(hits)} times")
        body[hits[0]] = f".param {name} = {value}"
    if probes:
        for marker, lines in zip(("* probes: save", "* probes: write"), probes):
            hits = [i for i, line in enumerate(body) if line.strip() == marker]
            if len(hits) != 1:
                raise SweepError(f"{bench}: marker '{marker}' found {len(hits)} times")
            body[hits[0]] = lines
    head = header(corner)
    if mismatch:
        head = head.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    if mismatch == "varactors":
        # the transistor models scale their mismatch by mismatch_factor, the
        # varactor model does not
        head = head.replace(".param mismatch_factor=1", ".param mismatch_factor=0")
    includes = "".join(f".include {pathlib.Path(n).resolve()}\n" for n in netlists)
    return title + "\n" + head + includes + "\n".join(body) + "\n"


def figures(text, names):
    """The figures NAMES of a finished ngspice log that printed no error."""
    try:
        cvcalc.check_text(text, "log")
        return {name: cvcalc.figure(text, name) for name in names}
    except cvcalc.CheckError as error:
        raise SweepError(str(error)) from None


def read_line(text, folder):
    """Figures of one line run: the log's, then the waveform table's."""
    found = figures(text, LINE_FIGURES)
    try:
        time_s, outputs, current = waves.read(folder / "line.dat")
        found.update(waves.figures(time_s, outputs, current, found["vdd_v"], PERIOD * 1e-9,
                                   START * 1e-9, run_periods(found["sim_ns"])))
    except waves.WaveError as error:
        raise SweepError(str(error)) from None
    if (folder / "tails.dat").exists():
        found.update(tail_margins(folder, time_s, outputs))
    return found


def run_periods(sim_ns):
    """Periods of a line run from its simulated time (START plus whole periods)."""
    periods = (sim_ns - START) / PERIOD
    if not math.isfinite(periods) or abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise SweepError(f"a run of {sim_ns:g} ns is not {START:g} ns and whole periods of {PERIOD:g} ns")
    return round(periods)


def read_bias(text, folder):
    return figures(text, BIAS_FIGURES)


def run(folder, text, read=read_line, reuse=False, seed=None):
    """Run TEXT in FOLDER, or with REUSE read the log of an earlier run of
    the same deck there."""
    folder.mkdir(parents=True, exist_ok=True)
    if reuse:
        try:
            same = (folder / "run.sp").read_text() == text
            log = (folder / "run.log").read_text()
        except OSError:
            same = False
        if not same:
            raise SweepError(f"{folder}: no earlier run of this deck to reuse")
        return parse(folder, log, read)
    for stale in ("line.dat", "tails.dat"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "run.sp").write_text(text)
    init = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
    if seed is not None:
        init += f"set rndseed={seed}\n"
    (folder / ".spiceinit").write_text(init)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise SweepError(f"{folder}: ngspice exit {result.returncode}")
    return parse(folder, log, read)


def parse(folder, log, read):
    try:
        return read(log, folder)
    except SweepError as error:
        raise SweepError(f"{folder}: {error}") from None


def cpu_seconds(folder):
    text = (folder / "run.log").read_text()
    match = re.search(r"Total analysis time \(seconds\)\s*=\s*(" + NUMBER + ")", text)
    if not match:
        raise SweepError(f"{folder}: no analysis time in the log")
    return float(match.group(1))


# ============================================================================
# Tail headroom
# ============================================================================

def mos_fields(line):
    """(name, d, g, s, b, model, params) of a kit MOS instance line, else None."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].lower().startswith("x"):
        return None
    model = fields[5].lower()
    if not (model.startswith("sky130_fd_pr__nfet") or model.startswith("sky130_fd_pr__pfet")):
        return None
    d, g, s, b = (f.lower() for f in fields[1:5])
    return fields[0], d, g, s, b, model, fields[6:]


# rank of a net as a source: the rails first, then the cell's common
# source nodes, then every other net
SOURCE_RANK = {"vss": 0, "vdd": 0, "tn": 1, "tp": 1, "kn": 1}


def oriented(d, s):
    """(drain, source, flipped) with the source the net of lower rank. An
    extracted netlist lists a finger on shared diffusion either way round."""
    if SOURCE_RANK.get(d, 2) < SOURCE_RANK.get(s, 2):
        return s, d, True
    return d, s, False


def tail_devices(netlist):
    """Names of one active n tail and one active p tail unit of the delay
    cell: the first nfet with its gate on VBN and its drain on TN, and the
    first pfet with its gate on VBP and its drain on TP, each unit taken the
    right way round (oriented). The schematic names them xntail_* and
    xptail_*, the extracted netlist x0, x1 and so on; None when the netlist
    holds no such pair."""
    try:
        lines = pathlib.Path(netlist).read_text().lower().splitlines()
    except OSError:
        return None
    found = {}
    for line in lines:
        fields = mos_fields(line)
        if not fields:
            continue
        name, d, g, s, _, model, _ = fields
        d, s, _ = oriented(d, s)
        for side in ("n", "p"):
            if side not in found and model.startswith(f"sky130_fd_pr__{side}fet") \
                    and g == f"vb{side}" and d == f"t{side}":
                found[side] = (name, model)
    return found if len(found) == 2 else None


def probes(devices):
    """Control lines that save and write Vds and Vdsat of the probed tails."""
    vectors = []
    for side in ("n", "p"):
        name, model = devices[side]
        path = f"@m.{PROBED_CELL}.{name}.m{model}"
        vectors += [f"{path}[vds]", f"{path}[vdsat]"]
    save = "save all " + " ".join(vectors)
    write = "wrdata tails.dat " + " ".join(vectors)
    return save, write


def tail_margins(folder, time_s, outputs):
    """Least Vds - Vdsat (mV) of the probed n and p tails at the output
    crossings of the probed cell within the judged window; NaN where the
    cell did not switch there (a stalled line)."""
    try:
        table = np.loadtxt(folder / "tails.dat", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise SweepError(f"tails.dat: cannot be read ({error})") from None
    if table.shape[1] < 5:
        raise SweepError(f"tails.dat: {table.shape[1]} columns, expected time and four vectors")
    tap = int(PROBED_CELL[2:])
    periods = round((time_s[-1] * 1e9 - START) / PERIOD)
    start = (START + (periods - waves.WINDOW) * PERIOD) * 1e-9
    edges = [t for t, _, _ in waves.crossings(time_s, waves.differential(outputs, tap)) if t >= start]
    if not edges:
        return {"tail_n_mv": math.nan, "tail_p_mv": math.nan}
    margins = {}
    for side, column in (("n", 1), ("p", 3)):
        vds = np.abs(np.interp(edges, table[:, 0], table[:, column]))
        vdsat = np.abs(np.interp(edges, table[:, 0], table[:, column + 1]))
        margins[f"tail_{side}_mv"] = float(np.min(vds - vdsat) * 1e3)
    return margins


# ============================================================================
# Summary
# ============================================================================

def summary(points, vfloor, period=PERIOD):
    """Figures of one corner from its nominal points, sorted by VCTRL.

    A point at or above the pump floor whose edge did not pass the line
    leaves d_max undefined (NaN) and the corner not monotonic.
    """
    if len(points) < 2:
        raise SweepError("a corner needs at least two points")
    points = sorted(points, key=lambda p: p["vctrl_v"])
    reach = [p for p in points if p["vctrl_v"] >= vfloor - 1e-9]
    if not reach:
        raise SweepError(f"no point at or above the pump floor {vfloor} V")
    delays = [p["line_delay_ns"] for p in reach]
    stalled = [p["vctrl_v"] for p in points if math.isnan(p["line_delay_ns"])]
    d_min, d_max = delays[-1], delays[0]
    live = [d for d in delays if not math.isnan(d)]
    if reach[0]["vctrl_v"] > vfloor + 1e-9:
        d_max = math.nan
    pairs = list(zip(delays, delays[1:]))
    rising = sum(1 for a, b in pairs if math.isnan(a) or math.isnan(b) or b >= a)
    lock_v, kdl, width, current = math.nan, math.nan, math.nan, math.nan
    bracket = lock_bracket(points, vfloor, period)
    if bracket:
        a, b = bracket
        da, db = a["line_delay_ns"], b["line_delay_ns"]
        width = b["vctrl_v"] - a["vctrl_v"]
        lock_v = a["vctrl_v"] + (period - da) * width / (db - da)
        kdl = (db - da) / width
        current = a["cell_ua"] + (lock_v - a["vctrl_v"]) * (b["cell_ua"] - a["cell_ua"]) / width
    return {
        "d_min_ns": d_min,
        "d_max_ns": d_max,
        "d_max_live_ns": max(live) if live else math.nan,
        "stalled_up_to_v": max(stalled) if stalled else math.nan,
        "vctrl_lock_v": lock_v,
        "lock_bracket_mv": width * 1e3,
        "kdl_ns_per_v": kdl,
        "monotonic": int(rising == 0),
        "cell_ua_lock": current,
        "odd_even_ps": _greatest(p["odd_even_ps"] for p in reach),
    }


# ============================================================================
# Lock point
# ============================================================================

LOCK_ROUNDS = 6
LOCK_STEP   = 1e-4      # resolution of a narrowing level, V


def _number(point, key):
    value = point.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SweepError(f"point {point.get('label', '?')}: {key} is {value!r}, not a number")
    return float(value)


def lock_bracket(points, vfloor, period=PERIOD):
    """The neighbouring pair of nominal points, lower VCTRL first, between
    which the delay first crosses PERIOD from the pump floor up, or None. A
    point without a numeric VCTRL or delay is refused; a stalled point (NaN
    delay) brackets nothing."""
    for p in points:
        _number(p, "vctrl_v")
        _number(p, "line_delay_ns")
    reach = sorted((p for p in points if p["vctrl_v"] >= vfloor - 1e-9), key=lambda p: p["vctrl_v"])
    for a, b in zip(reach, reach[1:]):
        da, db = a["line_delay_ns"], b["line_delay_ns"]
        if (da - period) * (db - period) <= 0 and da != db:
            return a, b
    return None


def lock_levels(below, above, tol, period=PERIOD):
    """VCTRL levels to run inside the bracket BELOW, ABOVE: 0.4 TOL either
    side of the interpolated lock point, and the middle of the wider gap
    left beside them when that gap is wider than TOL, so that a poor
    estimate still halves the bracket. Empty once the bracket is TOL wide."""
    low, high = below["vctrl_v"], above["vctrl_v"]
    if not low < high:
        raise SweepError(f"lock bracket from {low:.4f} V to {high:.4f} V is not in order")
    if high - low <= tol + 1e-9:
        return []
    da, db = below["line_delay_ns"], above["line_delay_ns"]
    guess = low + (period - da) * (high - low) / (db - da)
    near = (guess - 0.4 * tol, guess + 0.4 * tol)
    wanted = list(near)
    gap = max((near[0] - low, low, near[0]), (high - near[1], near[1], high))
    if gap[0] > tol:
        wanted.append((gap[1] + gap[2]) / 2)
    levels = {round(v / LOCK_STEP) * LOCK_STEP for v in wanted}
    return sorted(v for v in levels if low + LOCK_STEP / 2 < v < high - LOCK_STEP / 2)


def narrow(found, names, tol, simulate, vfloor, rounds=LOCK_ROUNDS, period=PERIOD):
    """Add nominal points to FOUND (corner -> points) inside each corner's
    lock bracket until the bracket is TOL wide, for at most ROUNDS rounds.
    SIMULATE takes [(corner, vctrl)] and returns ({corner: points}, errors).
    A corner whose run fails, or whose line stalls inside its bracket, is
    narrowed no further. Returns (errors, notes)."""
    if not tol >= 10 * LOCK_STEP:
        raise SweepError(f"the lock tolerance must be at least {10 * LOCK_STEP * 1e3:g} mV")
    errors, notes, active = [], [], list(names)
    for _ in range(rounds):
        wanted = []
        for name in active:
            bracket = lock_bracket(nominal(found.get(name, [])), vfloor, period)
            if bracket:
                wanted += [(name, v) for v in lock_levels(*bracket, tol, period)]
        if not wanted:
            break
        more, failed = simulate(wanted)
        errors += failed
        for name in sorted({name for name, _ in wanted}):
            points = more.get(name, [])
            found.setdefault(name, []).extend(points)
            stalled = [_number(p, "vctrl_v") for p in points if math.isnan(_number(p, "line_delay_ns"))]
            if stalled:
                errors.append(f"{name}: line stalls at {min(stalled):.4f} V inside the lock bracket")
            if stalled or len(points) < sum(1 for n, _ in wanted if n == name):
                active.remove(name)
    for name in names:
        bracket = lock_bracket(nominal(found.get(name, [])), vfloor, period)
        if not bracket:
            notes.append(f"{name}: the delay does not cross {period:g} ns from the floor up, no lock point")
        elif name in active and bracket[1]["vctrl_v"] - bracket[0]["vctrl_v"] > tol + 1e-9:
            width = (bracket[1]["vctrl_v"] - bracket[0]["vctrl_v"]) * 1e3
            errors.append(f"{name}: lock bracket still {width:.1f} mV wide after {rounds} rounds")
    return errors, notes


def nominal(points):
    """Points of the nominal condition; a point without a condition is one."""
    return [p for p in points if p.get("condition", "nominal") == "nominal"]


def _greatest(values):
    """Greatest of the numbers that are not NaN (a stalled point has none); NaN if none is."""
    numbers = [v for v in values if not math.isnan(v)]
    return max(numbers) if numbers else math.nan


def rules(points, vfloor):
    """Worst figures of the cell's rules over every condition from the pump
    floor up: rail gap, crossing level, lost and extra edges, tail margins."""
    reach = [p for p in points if p["vctrl_v"] >= vfloor - 1e-9]
    if not reach:
        raise SweepError(f"no point at or above the pump floor {vfloor} V")
    worst_level = max((p["cross_level"] for p in reach), key=abs)
    found = {
        "rail_gap": max(p["rail_gap"] if not math.isnan(p["rail_gap"]) else 1.0 for p in reach),
        "cross_level": worst_level,
        "lost_edges": sum(p["lost_edges"] + p["stalled"] for p in reach),
        "extra_edges": sum(p["extra_edges"] for p in reach),
        # not a rule: the line delay's change over the period after the
        # traced edge, greatest in magnitude, read where the line switched
        "drift_ps": max((p.get("drift_ps", math.nan) for p in reach
                         if not math.isnan(p.get("drift_ps", math.nan))), key=abs, default=math.nan),
    }
    for side in ("n", "p"):
        values = [p[f"tail_{side}_mv"] for p in reach
                  if f"tail_{side}_mv" in p and not math.isnan(p[f"tail_{side}_mv"])]
        found[f"tail_{side}_mv"] = min(values) if values else math.nan
    return found


# Line range budget and cell rules
SLOW_CORNERS   = ("ss_1v14_85c", "ss_1v14_m40c")
SKEWED_CORNERS = tuple(corner["name"] for corner in SKEWED)
FAST_CORNER    = "ff_1v26_m40c"
TT_CORNER      = "tt"
D_MIN_SLOW     = 0.85
D_MAX_LEAST    = 1.1
D_MAX_FAST     = (1.15, 1.6, 0.9)     # least, greatest, and 0.9 / r
D_MAX_ALL      = 1.8
RAIL_GAP       = 0.05
CROSS_LEVEL    = 0.025
ODD_EVEN_PS    = 5.0
CELL_UA        = 45.0


def budgets(rows, period=PERIOD, ratio=None):
    """Check each corner summary against the line range budget and the cell
    rules. Returns (budget, corner, figure, limit, met) tuples. A slow,
    skewed, fast or tt corner missing from ROWS fails; without the tail-fault
    ratio R the fast-corner ceiling is 1.6 T and says so. The skewed corners
    carry the slow corners' lock margin on d_min, because one half of the
    stage is slow there."""
    by_name = {row["corner"]: row for row in rows}
    results = []
    for name in SLOW_CORNERS + SKEWED_CORNERS:
        row = by_name.get(name)
        value = row["d_min_ns"] if row else math.nan
        results.append(("d_min", name, value, f"<= {D_MIN_SLOW * period:g}",
                        bool(row) and value <= D_MIN_SLOW * period))
    row = by_name.get(FAST_CORNER)
    value = row["d_max_ns"] if row else math.nan
    low = D_MAX_FAST[0] * period
    high = D_MAX_FAST[1] * period
    note = ""
    if ratio:
        high = min(high, D_MAX_FAST[2] * period / ratio)
        note = f" (r = {ratio:.3g})"
    else:
        note = " (no tail-fault ratio given)"
    results.append(("d_max_fast", FAST_CORNER, value, f"{low:g} to {high:.3g}{note}",
                    bool(row) and low <= value <= high))
    row = by_name.get(TT_CORNER)
    value = row["cell_ua_lock"] if row else math.nan
    results.append(("cell_current", TT_CORNER, value, f"<= {CELL_UA:g} uA at the lock point",
                    bool(row) and value <= CELL_UA))
    for row in rows:
        name = row["corner"]
        d_max = row["d_max_ns"]
        results.append(("d_max_all", name, d_max, f"{D_MAX_LEAST * period:g} to {D_MAX_ALL * period:g}",
                        D_MAX_LEAST * period <= d_max < D_MAX_ALL * period))
        results.append(("lock_range", name, d_max, f"d_min < {period:g} < d_max",
                        row["d_min_ns"] < period < d_max))
        results.append(("monotonic", name, row["monotonic"], "1", row["monotonic"] == 1))
        results.append(("settling", name, row["rail_gap"], f"<= {RAIL_GAP:g} of VDD",
                        row["rail_gap"] <= RAIL_GAP))
        results.append(("crossing", name, row["cross_level"], f"within {CROSS_LEVEL:g} of VDD/2 (as VDD)",
                        abs(row["cross_level"]) <= CROSS_LEVEL))
        results.append(("odd_even", name, row["odd_even_ps"], f"<= {ODD_EVEN_PS:g} ps",
                        row["odd_even_ps"] <= ODD_EVEN_PS))
        results.append(("edges", name, row["lost_edges"], "0 lost", row["lost_edges"] == 0
                        and row["extra_edges"] == 0))
        margin = min(row["tail_n_mv"], row["tail_p_mv"])
        results.append(("tails", name, margin, "> 0 mV",
                        not math.isnan(margin) and margin > 0))
    return results


# ============================================================================
# Hand checks
# ============================================================================

def hand_stage_delay_ns(cl_ff, vdd, tail_ua):
    """Slewing stage: the output moves half the supply at I / C_L."""
    if min(cl_ff, vdd, tail_ua) <= 0:
        raise SweepError("hand delay needs positive C_L, supply and tail current")
    return cl_ff * 1e-15 * vdd / 2 / (tail_ua * 1e-6) * 1e9


def hand_cell_current_ua(cl_ff, vdd, period_ns=PERIOD, static_ua=0.0):
    """Each output is charged once a period, plus the keeper's static current."""
    if min(cl_ff, vdd, period_ns) <= 0:
        raise SweepError("hand current needs positive C_L, supply and period")
    return 2 * cl_ff * 1e-15 * vdd / (period_ns * 1e-9) * 1e6 + static_ua


def worst_spacing(sigma_ps, stages=8, draws=20000, seed=7):
    """Expected mean + 3 sigma of the worst |stage error| over the line when
    every stage delay has an independent error of SIGMA_PS and lock removes
    their mean."""
    if sigma_ps < 0 or stages < 2:
        raise SweepError("needs a sigma of at least zero and two stages")
    rng = random.Random(seed)
    worst = []
    for _ in range(draws):
        errors = [rng.gauss(0.0, sigma_ps) for _ in range(stages)]
        mean = sum(errors) / stages
        worst.append(max(abs(e - mean) for e in errors))
    return statistics.fmean(worst) + 3 * statistics.pstdev(worst)


# ============================================================================
# Sweep
# ============================================================================

def sweep(netlists, out, tasks, jobs, bench=BENCH, read=read_line, reuse=False):
    """Run TASKS, a list of (corner, label, overrides) or (corner, label,
    overrides, options), JOBS at a time."""
    table = corners()
    unknown = sorted({task[0] for task in tasks if task[0] not in table})
    if unknown:
        raise SweepError(f"unknown corner {', '.join(unknown)}")
    for netlist in netlists:
        if not pathlib.Path(netlist).is_file():
            raise SweepError(f"{netlist}: missing netlist")
    devices = tail_devices(netlists[0]) if bench == BENCH else None
    out = pathlib.Path(out)
    netlists = [simulation_netlist(n, out / "netlists") for n in netlists]
    results, errors = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {}
        for task in tasks:
            name, label, overrides = task[:3]
            options = task[3] if len(task) > 3 else {}
            text = deck(bench, table[name], netlists, overrides,
                        probes(devices) if devices else None, options.get("mismatch", False))
            folder = out / name / label
            futures[pool.submit(run, folder, text, read, reuse, options.get("seed"))] = (name, label, folder)
        for future in concurrent.futures.as_completed(futures):
            name, label, folder = futures[future]
            try:
                found = future.result()
                found["cpu_s"] = cpu_seconds(folder)
                found["label"] = label
            except SweepError as error:
                errors.append(f"{name}/{label}: {error}")
                continue
            results.setdefault(name, []).append(found)
    return results, errors


def levels(vdd, vfloor, points):
    """VCTRL points: zero, then POINTS - 1 steps from the pump floor to VDD."""
    if points < 3 or not 0 < vfloor < vdd:
        raise SweepError(f"need at least 3 points and 0 < vfloor < {vdd} V")
    step = (vdd - vfloor) / (points - 2)
    return [0.0] + [vfloor + k * step for k in range(points - 1)]


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        if rows:
            fields = list(dict.fromkeys(k for row in rows for k in row))
            writer = csv.DictWriter(handle, fieldnames=fields)
            writer.writeheader()
            for row in rows:
                writer.writerow({k: (f"{v:.6g}" if isinstance(v, float) else v) for k, v in row.items()})


def read_csv(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise SweepError(f"{path}: cannot be read ({error.strerror})") from None
    if not rows:
        raise SweepError(f"{path}: holds no row")
    return rows


def show(rows):
    for row in rows:
        print("  ".join(f"{k}={v:.4g}" if isinstance(v, float) else f"{k}={v}" for k, v in row.items()
                        if not isinstance(v, list)))


# ============================================================================
# Commands
# ============================================================================

def line_points(netlists, out, names, levels_of, conditions, jobs, base=None, tol=None,
                vfloor=0.2, rounds=LOCK_ROUNDS, reuse=False):
    """Points of every corner of NAMES: the sweep over LEVELS_OF(corner)
    under CONDITIONS, then with TOL the lock narrowing at the nominal
    condition. Returns ({corner: points}, errors, notes)."""
    if tol is not None and not tol >= 10 * LOCK_STEP:
        raise SweepError(f"the lock tolerance must be at least {10 * LOCK_STEP * 1e3:g} mV")
    base = base or {}
    table = corners()

    def task(name, value, condition, digits=3):
        return (name, f"vctrl_{value:.{digits}f}_{condition}",
                dict(base, vctrl=f"{value:.4f}", **CONDITIONS[condition]))

    def simulate(wanted):
        more, failed = sweep(netlists, out, [task(name, value, "nominal", 4) for name, value in wanted],
                             jobs, reuse=reuse)
        for points in more.values():
            label(points)
        return more, failed

    tasks = [task(name, value, condition) for name in names
             for value in levels_of(table[name]) for condition in conditions]
    found, errors = sweep(netlists, out, tasks, jobs, reuse=reuse)
    for points in found.values():
        label(points)
    notes = []
    if tol is not None:
        more, notes = narrow(found, names, tol, simulate, vfloor, rounds)
        errors += more
    return found, errors, notes


def label(points):
    for p in points:
        p["condition"] = p["label"].rsplit("_", 1)[1]
        p["cpu_s_per_ns"] = p["cpu_s"] / p["sim_ns"]


def corner_rows(found, names, vfloor):
    """(points table, corner summaries, errors) of the points of a line sweep."""
    points, rows, errors = [], [], []
    for name in names:
        mine = sorted(found.get(name, []), key=lambda p: (p["vctrl_v"], p["label"]))
        points += [dict(corner=name, **{k: v for k, v in p.items() if not isinstance(v, list)})
                   for p in mine]
        try:
            row = dict(corner=name, **summary(nominal(mine), vfloor), **rules(mine, vfloor))
            row["cpu_s"] = sum(p["cpu_s"] for p in mine)
            rows.append(row)
        except SweepError as error:
            errors.append(f"{name}/summary: {error}")
    return points, rows, errors


def line(args, table):
    base = {"ctap": args.ctap} if args.ctap else {}
    if args.periods != PERIODS:
        base["periods"] = str(args.periods)
    found, errors, notes = line_points(
        args.netlists, args.out, args.corner_list, lambda c: levels(c["vdd"], args.vfloor, args.points),
        args.condition_list, args.jobs, base, args.lock_tol, args.vfloor, args.lock_rounds, args.reuse)
    points, rows, more = corner_rows(found, args.corner_list, args.vfloor)
    errors += more
    write_csv(args.out / "points.csv", points)
    write_csv(args.out / "corners.csv", rows)
    show(rows)
    for note in notes:
        print(note)
    checked = budgets(rows, ratio=args.ratio)
    write_csv(args.out / "budgets.csv",
              [dict(zip(("budget", "corner", "figure", "limit", "met"), b)) for b in checked])
    for budget, name, value, limit, met in checked:
        print(f"{'met  ' if met else 'UNMET'} {budget:12s} {name:18s} {value:.4g}  ({limit})")
    return errors


def mc(args, table):
    """Stage delays of the line under the kit's mismatch, one fixed seed per
    sample; with --off the same seeds with the mismatch switch off."""
    tasks = []
    for index in range(args.samples):
        seed = args.seed + index
        overrides = {"vctrl": f"{args.vctrl:.4f}"}
        if args.periods != PERIODS:
            overrides["periods"] = str(args.periods)
        mismatch = False if args.off else ("varactors" if args.varactors else True)
        tasks.append(("tt", f"seed_{seed}", overrides, {"seed": seed, "mismatch": mismatch}))
    found, errors = sweep(args.netlists, args.out, tasks, args.jobs)
    samples = []
    for p in sorted(found.get("tt", []), key=lambda p: p["label"]):
        for sense in ("rise", "fall"):
            stages = p.get(f"{sense}_stages_ps")
            if not stages:
                errors.append(f"tt/{p['label']}: no {sense} edge through the line")
                continue
            mean = sum(stages) / len(stages)
            samples.append(dict(seed=p["label"], sense=sense, line_ns=p[f"{sense}_line_ns"],
                                **{f"error{k + 1}_ps": s - mean for k, s in enumerate(stages)},
                                **{f"stage{k + 1}_ps": s for k, s in enumerate(stages)}))
    write_csv(args.out / "samples.csv", samples)
    if errors or len(samples) < 2:
        return errors or ["mc: fewer than two samples"]
    result = mc_summary(samples)
    write_csv(args.out / "mc.csv", [result])
    show([result])
    return errors


def mc_summary(samples):
    """Sigma of a stage delay with each sample's mean removed (lock holds the
    mean), over stages 2 to 8 (stage 1 follows the ideal reference), and the
    worst-spacing statistic over the samples."""
    errors = [s[f"error{k}_ps"] for s in samples for k in range(2, 9)]
    raw = [s[f"stage{k}_ps"] for s in samples for k in range(2, 9)]
    worst = [max(abs(s[f"error{k}_ps"]) for k in range(1, 9)) for s in samples]
    sigma = statistics.pstdev(errors)
    return {
        "samples": len({s["seed"] for s in samples}),
        "sigma_stage_ps": sigma,
        "sigma_stage_raw_ps": statistics.pstdev(raw),
        "sigma_line_ps": statistics.pstdev([s["line_ns"] * 1e3 for s in samples]),
        "worst_mean_ps": statistics.fmean(worst),
        "worst_3sigma_ps": statistics.fmean(worst) + 3 * statistics.pstdev(worst),
        "expected_3sigma_ps": worst_spacing(sigma),
    }


def bias(args, table):
    tasks = [(name, "op", {}) for name in args.corner_list]
    found, errors = sweep(args.netlists, args.out, tasks, args.jobs, BIAS, read_bias)
    rows = [dict(corner=name, **p) for name in args.corner_list for p in found.get(name, [])]
    write_csv(args.out / "bias.csv", rows)
    show(rows)
    return errors


def ratio(args, table):
    """Tail-fault delay ratio r at the pump floor and at VDD, from two corners.csv."""
    fault, good = (read_csv(path) for path in args.netlists[:2])
    rows = []
    for row in fault:
        match = [g for g in good if g["corner"] == row["corner"]]
        if not match:
            raise SweepError(f"corner {row['corner']} missing from {args.netlists[1]}")
        pair = {}
        for key in ("d_max_ns", "d_min_ns"):
            a, b = float(row[key]), float(match[0][key])
            if not (a > 0 and b > 0):
                raise SweepError(f"{row['corner']}: {key} is {row[key]} and {match[0][key]}")
            pair[key.replace("_ns", "_ratio")] = a / b
        rows.append(dict(corner=row["corner"], **pair))
    show(rows)
    write_csv(pathlib.Path(args.out) / "ratio.csv", rows)
    return []


def wiring(args, table):
    """Extracted wiring of each net of --nets (the outputs by default) to each
    neighbour net, in fF."""
    rows = []
    for net in args.nets.split(","):
        try:
            found = cvcalc.wiring_by_neighbour(args.netlists[0], args.cell, net)
        except cvcalc.CheckError as error:
            raise SweepError(str(error)) from None
        if not found:
            raise SweepError(f"{args.netlists[0]}: no capacitor on {net}")
        for other, value in sorted(found.items(), key=lambda item: -item[1]):
            rows.append({"net": net, "neighbour": other.upper(), "ff": value * 1e15})
        rows.append({"net": net, "neighbour": "total", "ff": sum(found.values()) * 1e15})
    write_csv(args.out / "wiring.csv", rows)
    show(rows)
    return []


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tincap.characterise")
    parser.add_argument("command", choices=("line", "mc", "bias", "ratio", "wiring"))
    parser.add_argument("netlists", nargs="+")
    parser.add_argument("--out", required=True, type=pathlib.Path)
    parser.add_argument("--corners", default=None)
    parser.add_argument("--conditions", default=",".join(CONDITIONS))
    parser.add_argument("--points", type=int, default=9)
    parser.add_argument("--vfloor", type=float, default=0.2)
    parser.add_argument("--jobs", type=int, default=max(1, (os.cpu_count() or 2) - 1))
    parser.add_argument("--ctap", default=None)
    parser.add_argument("--ratio", type=float, default=None, help="tail-fault delay ratio r")
    parser.add_argument("--vctrl", type=float, default=0.45)
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--periods", type=int, default=PERIODS,
                        help="periods of every line run; the edge launched four periods before the end is traced")
    parser.add_argument("--seed", type=int, default=1000)
    parser.add_argument("--off", action="store_true", help="mismatch switch off (mc)")
    parser.add_argument("--varactors", action="store_true", help="mismatch of the varactors alone (mc)")
    parser.add_argument("--reuse", action="store_true", help="read the logs of an earlier line sweep")
    parser.add_argument("--lock-tol", type=float, default=None,
                        help="narrow each lock bracket to this many volts (line)")
    parser.add_argument("--lock-rounds", type=int, default=LOCK_ROUNDS)
    parser.add_argument("--cell", default="tincap_delay_cell", help="extracted cell (wiring)")
    parser.add_argument("--nets", default="OUTP,OUTN", help="nets to list (wiring)")
    args = parser.parse_args(argv)

    started = time.time()
    try:
        table = corners()
        args.corner_list = [n for n in (args.corners or ",".join(table)).split(",") if n]
        args.condition_list = [n for n in args.conditions.split(",") if n]
        unknown = [n for n in args.corner_list if n not in table]
        unknown += [n for n in args.condition_list if n not in CONDITIONS]
        if unknown:
            raise SweepError(f"unknown corner or condition {', '.join(unknown)}")
        if args.periods < waves.WINDOW + 2:
            raise SweepError(f"a line run needs at least {waves.WINDOW + 2} periods, not {args.periods}")
        args.out.mkdir(parents=True, exist_ok=True)
        commands = {"line": line, "mc": mc, "bias": bias, "ratio": ratio, "wiring": wiring}
        errors = commands[args.command](args, table)
    except SweepError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print(f"wall {(time.time() - started) / 60:.1f} min")
    for error in errors:
        print(f"characterise: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
