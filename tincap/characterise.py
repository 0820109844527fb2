# ----------------------------------------------------------------------------
# characterise.py   delay-line sweeps over corners and VCTRL
# ----------------------------------------------------------------------------
"""Delay-cell benches over corners: line sweep, noise and tail headroom.

    python -m tincap.characterise line  NETLIST... --out DIR [--corners a,b]
        [--points N] [--vfloor V] [--jobs N] [--ctap F]
    python -m tincap.characterise noise NETLIST... --out DIR --at CORNER=VCTRL...
    python -m tincap.characterise stack NETLIST... --out DIR [--corners a,b]

Each run is one ngspice process with one thread in its own folder under DIR.
line writes DIR/points.csv (every point) and DIR/corners.csv (each corner's
summary); noise writes DIR/noise.csv and stack DIR/stack.csv. A run that
fails, prints an error or leaves a figure out fails the command.
"""

import argparse
import concurrent.futures
import csv
import functools
import math
import os
import pathlib
import re
import subprocess
import sys
import time
import tomllib

from . import cvcalc

ROOT   = pathlib.Path(__file__).resolve().parents[1]
BENCH  = ROOT / "benches/delay_line.sp"
NOISE  = ROOT / "benches/delay_noise.sp"
STACK  = ROOT / "benches/delay_stack.sp"
LIMITS = ROOT / "signoff/tincap.limits.toml"
PERIOD = 10.0

# Crossings beside the locked corners: fast and hot at low supply, and slow at
# the hot end with low passives, where the slow line's longest delay is least.
CROSSINGS = [
    {"name": "ff_1v14_85c", "process": "ff", "vdd": 1.14, "temp": 85, "res": "low", "cap": "low"},
    {"name": "ss_1v14_85c_rclow", "process": "ss", "vdd": 1.14, "temp": 85, "res": "low", "cap": "low"},
]

FIGURES = ("vdd_v", "vctrl_v", "line_delay_ns", "stage_delay_ns", "swing_v", "cell_ua",
           "first_stage_ns", "last_stage_ns")
NOISE_FIGURES = ("vcm_v", "voff_mv", "cell_ua", "vn_uv", "sv_nv", "rdiff_k", "fpole_mhz")
STACK_FIGURES = ("in_high_v", "in_low_v", "vcm_v", "sw_margin_mv", "bal_margin_mv")
BOLTZMANN = 1.380649e-23
LINE_SHARE_PS = 3.3
NUMBER  = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SweepError(Exception):
    """A run, log or figure that the sweep cannot accept."""


class Failure(str):
    """One failed run: its corner, its label and the message."""

    def __new__(cls, corner, label, message):
        self = super().__new__(cls, message)
        self.corner, self.label = corner, label
        return self

    @property
    def stalled(self):
        """No edge reached a tap before the run ended (the line delay is above
        the window of about 2.5 periods, or the line stopped passing edges),
        or one stage took over half a period, so the edge traced was lost."""
        return ("out of interval" in self and "measure  t_tap" in self) or "edge lost" in self

# ============================================================================
# Corners
# ============================================================================

def corners(limits=LIMITS):
    try:
        locked = tomllib.loads(pathlib.Path(limits).read_text())["corner"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"{limits}: no corners ({error})") from None
    return {corner["name"]: corner for corner in locked + CROSSINGS}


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
# One run
# ============================================================================

def deck(bench, corner, netlists, overrides):
    text = pathlib.Path(bench).read_text().splitlines()
    title, body = text[0], text[1:]
    for name, value in overrides.items():
        pattern = re.compile(rf"^\.param\s+{name}\s*=.*$", re.IGNORECASE)
        hits = [i for i, line in enumerate(body) if pattern.match(line)]
        if len(hits) != 1:
            raise SweepError(f"{bench}: .param {name} found {len(hits)} times")
        body[hits[0]] = f".param {name} = {value}"
    includes = "".join(f".include {pathlib.Path(n).resolve()}\n" for n in netlists)
    return title + "\n" + header(corner) + includes + "\n".join(body) + "\n"


def figures(text, names=FIGURES):
    """The figures NAMES of a finished ngspice log that printed no error."""
    try:
        cvcalc.check_text(text, "log")
        return {name: cvcalc.figure(text, name) for name in names}
    except cvcalc.CheckError as error:
        raise SweepError(str(error)) from None


def read_line(text):
    """Figures of the line bench, with the longest stage delay."""
    found = figures(text, FIGURES)
    found["max_stage_ns"] = max(stage_delays(text))
    return found


read_noise = functools.partial(figures, names=NOISE_FIGURES)
read_stack = functools.partial(figures, names=STACK_FIGURES)


def run(folder, text, read=read_line, reuse=False):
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
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise SweepError(f"{folder}: ngspice exit {result.returncode}")
    return parse(folder, log, read)


def parse(folder, log, read):
    try:
        return read(log)
    except SweepError as error:
        raise SweepError(f"{folder}: {error}") from None


def stage_delays(text, period=PERIOD):
    """Stage delays (ns) from the nine tap crossings of the line bench. A stage
    over half a period means that its edge was lost and the next one traced."""
    times = {}
    for tap, value in re.findall(rf"^t_tap(\d)\s*=\s*({NUMBER})", text, re.MULTILINE):
        if tap in times:
            raise SweepError(f"t_tap{tap} printed twice")
        times[tap] = float(value) * 1e9
    if sorted(times) != [str(k) for k in range(9)]:
        raise SweepError(f"tap crossings missing: found {sorted(times)}")
    delays = [times[str(k + 1)] - times[str(k)] for k in range(8)]
    worst = max(delays)
    if worst > period / 2:
        stage = delays.index(worst) + 1
        raise SweepError(f"edge lost: stage {stage} took {worst:.2f} ns")
    return delays


def cpu_seconds(folder):
    text = (folder / "run.log").read_text()
    match = re.search(r"Total analysis time \(seconds\)\s*=\s*(" + NUMBER + ")", text)
    if not match:
        raise SweepError(f"{folder}: no analysis time in the log")
    return float(match.group(1))


# ============================================================================
# Summary
# ============================================================================

def summary(points, vfloor, period=PERIOD, stalled=()):
    """Figures of one corner from its points, sorted by VCTRL.

    STALLED lists the VCTRL levels where no edge reached TAP8 within the run.
    One at or above the pump floor leaves d_max undefined (NaN) and the
    corner not monotonic.
    """
    if len(points) < 2:
        raise SweepError("a corner needs at least two points")
    points = sorted(points, key=lambda p: p["vctrl_v"])
    reach = [p for p in points if p["vctrl_v"] >= vfloor - 1e-9]
    if not reach:
        raise SweepError(f"no point at or above the pump floor {vfloor} V")
    stalls = [v for v in stalled if v >= vfloor - 1e-9]
    delays = [p["line_delay_ns"] for p in reach]
    d_min, d_max = delays[-1], delays[0]
    if stalls or reach[0]["vctrl_v"] > vfloor + 1e-9:
        d_max = math.nan
    rising = sum(1 for a, b in zip(delays, delays[1:]) if b >= a) + len(stalls)
    lock_v, kdl = math.nan, math.nan
    for a, b in zip(reach, reach[1:]):
        da, db = a["line_delay_ns"], b["line_delay_ns"]
        if (da - period) * (db - period) <= 0 and da != db:
            lock_v = a["vctrl_v"] + (period - da) * (b["vctrl_v"] - a["vctrl_v"]) / (db - da)
            kdl = (db - da) / (b["vctrl_v"] - a["vctrl_v"])
            break
    return {
        "d_min_ns": d_min,
        "d_max_ns": d_max,
        "d_max_live_ns": delays[0],
        "stalled_up_to_v": max(stalled) if stalled else math.nan,
        "vctrl_lock_v": lock_v,
        "kdl_ns_per_v": kdl,
        "monotonic": int(rising == 0),
        "swing_min_v": min(p["swing_v"] for p in reach),
        "swing_max_v": max(p["swing_v"] for p in reach),
        "cell_ua_min": min(p["cell_ua"] for p in reach),
        "cell_ua_max": max(p["cell_ua"] for p in reach),
        "last_to_first_max": max(p["last_stage_ns"] / p["first_stage_ns"] for p in reach),
    }


# Line range budget of the plan (section 1.4), in periods
SLOW_CORNERS  = ("ss_1v14_85c", "ss_1v14_m40c")
FAST_CORNER   = "ff_1v26_m40c"
D_MIN_SLOW    = 0.85
D_MAX_FAST    = (1.15, 1.25)
D_MAX_ALL     = 1.8


def budgets(rows, period=PERIOD):
    """Check each corner summary against the line range budget.

    Returns (budget, corner, figure_ns, limit, met) tuples: d_min at both slow
    corners at most 0.85 T, d_max at ff_1v26_m40c within 1.15 T to 1.25 T,
    and at every corner d_max below 1.8 T, d_min < T < d_max and delay
    monotonic in VCTRL from the pump floor up. A slow or fast corner missing
    from ROWS fails.
    """
    by_name = {row["corner"]: row for row in rows}
    results = []
    for name in SLOW_CORNERS:
        row = by_name.get(name)
        value = row["d_min_ns"] if row else math.nan
        results.append(("d_min_slow", name, value, f"<= {D_MIN_SLOW * period:g}",
                        bool(row) and value <= D_MIN_SLOW * period))
    row = by_name.get(FAST_CORNER)
    value = row["d_max_ns"] if row else math.nan
    low, high = (k * period for k in D_MAX_FAST)
    results.append(("d_max_fast", FAST_CORNER, value, f"{low:g} to {high:g}",
                    bool(row) and low <= value <= high))
    for row in rows:
        name = row["corner"]
        results.append(("d_max_all", name, row["d_max_ns"], f"< {D_MAX_ALL * period:g}",
                        row["d_max_ns"] < D_MAX_ALL * period))
        results.append(("lock_range", name, row["d_max_ns"], f"d_min < {period:g} < d_max",
                        row["d_min_ns"] < period < row["d_max_ns"]))
        results.append(("monotonic", name, row["monotonic"], "1", row["monotonic"] == 1))
    return results


def noise_summary(found, temp_c, share_ps=LINE_SHARE_PS, stages=9):
    """C_L per side, noise factor and jitter from the noise bench figures.

    The differential output pole gives C_diff = 1 / (2 pi R_diff f_pole) and
    C_L per side is 2 C_diff. F is the integrated differential output noise
    over 2kT/C_L, the per-stage jitter sqrt(2 k T C_L F) / I, and the line's
    share adds STAGES stages in quadrature. Scaling every width and capacitor
    by k at constant delay scales jitter by 1/sqrt(k), which gives the current
    the line needs to meet SHARE_PS.
    """
    for name in ("rdiff_k", "fpole_mhz", "vn_uv", "cell_ua"):
        if not found.get(name, 0) > 0:
            raise SweepError(f"noise figure {name} missing or not positive")
    kelvin = temp_c + 273.15
    c_diff = 1 / (2 * math.pi * found["rdiff_k"] * 1e3 * found["fpole_mhz"] * 1e6)
    c_l = 2 * c_diff
    ktc = 2 * BOLTZMANN * kelvin / c_l
    f_noise = (found["vn_uv"] * 1e-6) ** 2 / ktc
    current = found["cell_ua"] * 1e-6
    stage = math.sqrt(2 * BOLTZMANN * kelvin * c_l * f_noise) / current * 1e12
    line = stage * math.sqrt(stages)
    need = found["cell_ua"] * max(1.0, (line / share_ps) ** 2)
    return {
        "cl_ff": c_l * 1e15,
        "f_noise": f_noise,
        "jitter_stage_ps": stage,
        "jitter_line_ps": line,
        "fits_share": int(line <= share_ps),
        "cell_ua_needed": need,
    }


def hand_stage_delay_ns(cl_ff, swing_v, cell_ua):
    """RC step to half swing: 0.69 C_L R with R = swing / tail current."""
    if min(cl_ff, swing_v, cell_ua) <= 0:
        raise SweepError("hand delay needs positive C_L, swing and current")
    return math.log(2) * cl_ff * 1e-15 * swing_v / (cell_ua * 1e-6) * 1e9


# ============================================================================
# Sweep
# ============================================================================

def sweep(netlists, out, tasks, jobs, bench=BENCH, read=read_line, reuse=False):
    """Run TASKS, a list of (corner, label, overrides), JOBS at a time."""
    table = corners()
    unknown = sorted({c for c, _, _ in tasks if c not in table})
    if unknown:
        raise SweepError(f"unknown corner {', '.join(unknown)}")
    for netlist in netlists:
        if not pathlib.Path(netlist).is_file():
            raise SweepError(f"{netlist}: missing netlist")
    out = pathlib.Path(out)
    results, errors = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {}
        for name, label, overrides in tasks:
            text = deck(bench, table[name], netlists, overrides)
            folder = out / name / label
            futures[pool.submit(run, folder, text, read, reuse)] = (name, label, folder)
        for future in concurrent.futures.as_completed(futures):
            name, label, folder = futures[future]
            try:
                found = future.result()
                found["cpu_s"] = cpu_seconds(folder)
                found["label"] = label
            except SweepError as error:
                errors.append(Failure(name, label, str(error)))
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
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            for row in rows:
                writer.writerow({k: (f"{v:.6g}" if isinstance(v, float) else v) for k, v in row.items()})


def show(rows):
    for row in rows:
        print("  ".join(f"{k}={v:.4g}" if isinstance(v, float) else f"{k}={v}" for k, v in row.items()))


# ============================================================================
# Commands
# ============================================================================

def line(args, table):
    overrides = {"ctap": args.ctap} if args.ctap else {}
    tasks = []
    for name in args.corner_list:
        for value in levels(table[name]["vdd"], args.vfloor, args.points):
            tasks.append((name, f"vctrl_{value:.3f}", dict(overrides, vctrl=f"{value:.4f}")))
    found, errors = sweep(args.netlists, args.out, tasks, args.jobs, reuse=args.reuse)
    points, rows = [], []
    for name in args.corner_list:
        mine = sorted(found.get(name, []), key=lambda p: p["vctrl_v"])
        stalled = [float(e.label.split("_")[1]) for e in errors if e.corner == name and e.stalled]
        points += [dict(corner=name, **p) for p in mine]
        try:
            rows.append(dict(corner=name, **summary(mine, args.vfloor, stalled=stalled),
                             cpu_s=sum(p["cpu_s"] for p in mine)))
        except SweepError as error:
            errors.append(Failure(name, "summary", str(error)))
    write_csv(args.out / "points.csv", points)
    write_csv(args.out / "corners.csv", rows)
    show(rows)
    checked = budgets(rows)
    write_csv(args.out / "budgets.csv", [dict(zip(("budget", "corner", "figure", "limit", "met"), b)) for b in checked])
    for budget, name, value, limit, met in checked:
        print(f"{'met  ' if met else 'UNMET'} {budget:11s} {name:18s} {value:.4g}  ({limit})")
    return errors


def noise(args, table):
    tasks = []
    for item in args.at:
        name, _, value = item.partition("=")
        try:
            tasks.append((name, f"vctrl_{float(value):.3f}", {"vctrl": f"{float(value):.4f}"}))
        except ValueError:
            raise SweepError(f"--at {item}: expected CORNER=VCTRL") from None
    found, errors = sweep(args.netlists, args.out, tasks, args.jobs, NOISE, read_noise)
    rows = []
    for name, label, overrides in tasks:
        for point in found.get(name, []):
            if point["label"] != label:
                continue
            row = dict(corner=name, vctrl_v=float(overrides["vctrl"]), **point)
            row.update(noise_summary(point, table[name]["temp"]))
            rows.append(row)
    write_csv(args.out / "noise.csv", rows)
    show(rows)
    return errors


def stack(args, table):
    tasks = [(name, "op", {}) for name in args.corner_list]
    found, errors = sweep(args.netlists, args.out, tasks, args.jobs, STACK, read_stack)
    rows = [dict(corner=name, **p) for name in args.corner_list for p in found.get(name, [])]
    for row in rows:
        row["margin_mv"] = min(row["sw_margin_mv"], row["bal_margin_mv"])
    write_csv(args.out / "stack.csv", rows)
    show(rows)
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tincap.characterise")
    parser.add_argument("command", choices=("line", "noise", "stack"))
    parser.add_argument("netlists", nargs="+")
    parser.add_argument("--out", required=True, type=pathlib.Path)
    parser.add_argument("--corners", default=None)
    parser.add_argument("--points", type=int, default=12)
    parser.add_argument("--vfloor", type=float, default=0.2)
    parser.add_argument("--jobs", type=int, default=max(1, (os.cpu_count() or 2) - 1))
    parser.add_argument("--ctap", default=None)
    parser.add_argument("--at", nargs="*", default=[])
    parser.add_argument("--reuse", action="store_true", help="read the logs of an earlier line sweep")
    args = parser.parse_args(argv)

    started = time.time()
    try:
        table = corners()
        args.corner_list = [n for n in (args.corners or ",".join(table)).split(",") if n]
        unknown = [n for n in args.corner_list if n not in table]
        if unknown:
            raise SweepError(f"unknown corner {', '.join(unknown)}")
        args.out.mkdir(parents=True, exist_ok=True)
        errors = {"line": line, "noise": noise, "stack": stack}[args.command](args, table)
    except SweepError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print(f"wall {(time.time() - started) / 60:.1f} min")
    for error in errors:
        kind = "no edge in the window, " if error.stalled else ""
        print(f"characterise: {error.corner}/{error.label}: {kind}{error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
