# ----------------------------------------------------------------------------
# stage_study.py   line, lock and jitter of delay-stage variants
# ----------------------------------------------------------------------------
"""Delay-stage variants on the schematic, each built from edited copies of
the parameter sets (stage_variants.VARIANTS).

    python studies/stage_study.py --out DIR [--variants a,b] [--corners a,b]
        [--seeds N] [--configs a,b] [--jobs N] [--skip-jitter] [--force]

A variant's line points go to DIR/NAME/line/points.csv, its sources to
DIR/NAME/size/sources.csv and its open-line figures to
DIR/NAME/jitter/CONFIG/jitter.csv. A step whose table is there from the same
netlists and command is read back instead of run again, unless --force is
given. DIR/study.csv holds one row per variant and corner, DIR/jitter.csv
one row per variant, corner and configuration.
"""

import argparse
import csv
import hashlib
import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "studies"))

from tincap import characterise as ch  # noqa: E402
from stage_variants import VARIANTS  # noqa: E402

SETS = ["tincap_delay_cell", "tincap_delay_ntail", "tincap_delay_npair", "tincap_delay_nkeeper",
        "tincap_delay_pkeeper", "tincap_delay_ppair", "tincap_delay_ptail", "tincap_varbank",
        "tincap_bias", "tincap_bias_nref", "tincap_bias_pref", "tincap_bias_nfilter",
        "tincap_bias_pfilter", "tincap_bias_ncap", "tincap_bias_pcap"]
NETLISTS = ["tincap_delay_cell", "tincap_varbank", "tincap_bias_ncap", "tincap_bias_pcap", "tincap_bias"]
JITTER_CORNERS = ("tt", "ss_1v14_m40c")
TAILS          = ("ntail", "ptail")
CONFIGS        = "devices,tails,pairs"
BOLTZMANN      = 1.380649e-23
KELVIN         = 273.15

SUMMARY = ("vctrl_lock_v", "lock_bracket_mv", "kdl_ns_per_v", "d_min_ns", "d_max_ns", "monotonic",
           "cross_level", "odd_even_ps", "rail_gap", "lost_edges", "extra_edges", "tail_n_mv",
           "tail_p_mv", "cell_ua_lock")


class StudyError(Exception):
    """A variant, step or table that the study cannot accept."""


# ============================================================================
# Build
# ============================================================================

def build(folder, changes):
    """Copies of the parameter sets under FOLDER/params with CHANGES applied,
    built under FOLDER/build; returns the netlists."""
    params = folder / "params"
    if params.exists():
        shutil.rmtree(params)
    params.mkdir(parents=True)
    for name in SETS:
        shutil.copy(ROOT / "params" / f"{name}.yaml", params)
    for change in changes:
        try:
            change(params)
        except (Exception, SystemExit) as error:
            raise StudyError(f"{folder.name}: edit {getattr(change, '__name__', change)} failed ({error})") from None
    result = subprocess.run([sys.executable, "-m", "tincap.build", "--out", str(folder / "build"),
                             *[str(params / f"{name}.yaml") for name in SETS]],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise StudyError(f"{folder.name}: build failed\n{result.stderr.strip()}")
    return [folder / "build/spice" / f"{name}.spice" for name in NETLISTS]


def digest(netlists):
    """Digest of the netlists without their first line (it names the files they came from)."""
    hashed = hashlib.sha256()
    for path in netlists:
        hashed.update("\n".join(pathlib.Path(path).read_text().splitlines()[1:]).encode())
    return hashed.hexdigest()


def check_netlists(folder, netlists, markers, force):
    """Refuse finished steps of other netlists than these unless FORCE; record the digest."""
    stamp = folder / "netlists.sha256"
    current = digest(netlists)
    finished = [m for m in markers if m.exists()]
    if finished and not force and (not stamp.exists() or stamp.read_text().strip() != current):
        raise StudyError(f"{folder.name}: the netlists differ from those of the finished runs "
                         f"({finished[0].relative_to(folder)}); run again with --force")
    stamp.write_text(current + "\n")


# ============================================================================
# Line and lock points
# ============================================================================

TEXT_FIELDS = ("corner", "label", "condition")
# figures that points of line runs made before the figure existed lack; an
# empty one reads as not measured (NaN), any other text is refused
LATER_FIGURES = ("drift_ps",)


def read_points(path):
    """{corner: points} from a points.csv, every figure as a float."""
    found = {}
    for row in ch.read_csv(path):
        point = {}
        for key, value in row.items():
            if key in TEXT_FIELDS:
                point[key] = value
                continue
            if key in LATER_FIGURES and value == "":
                point[key] = math.nan
                continue
            try:
                point[key] = float(value)
            except (TypeError, ValueError):
                raise StudyError(f"{path}: {key} = {value!r} is not a number") from None
        if not point.get("corner"):
            raise StudyError(f"{path}: a row names no corner")
        found.setdefault(point.pop("corner"), []).append(point)
    return found


def line_step(folder, netlists, names, args):
    """Points of every corner of NAMES: those of an earlier run read back,
    the others run. Corners whose runs all finished are added to the
    variant's points.csv. Returns ({corner: points}, errors, notes)."""
    out = folder / "line"
    path = out / "points.csv"
    earlier = read_points(path) if path.exists() and not args.force else {}
    wanted = [name for name in names if name not in earlier]
    fresh, errors, notes = {}, [], []
    if wanted:
        out.mkdir(parents=True, exist_ok=True)

        def levels(corner):
            return list(np.linspace(args.vfloor, corner["vdd"], args.points))

        fresh, errors, notes = ch.line_points(netlists, out, wanted, levels, ["nominal"], args.jobs,
                                              tol=args.lock_tol, vfloor=args.vfloor)
        failed = {error.split("/")[0].split(":")[0] for error in errors}
        kept = dict(earlier)
        kept.update({name: fresh[name] for name in wanted if name not in failed and fresh.get(name)})
        points, _, _ = ch.corner_rows(kept, list(kept), args.vfloor)
        if points:
            ch.write_csv(path, points)
        else:
            path.unlink(missing_ok=True)
    return {name: earlier.get(name) or fresh.get(name, []) for name in names}, errors, notes


def corner_figures(found, names, vfloor):
    """{corner: summary figures}, and errors for the corners that have none."""
    figures, errors = {}, []
    for name in names:
        points = found.get(name, [])
        try:
            row = dict(ch.summary(ch.nominal(points), vfloor), **ch.rules(points, vfloor))
        except ch.SweepError as error:
            errors.append(f"{name}: {error}")
            continue
        figures[name] = {key: row[key] for key in SUMMARY}
    return figures, errors


# ============================================================================
# Jitter
# ============================================================================

def tool(command, folder, marker, force):
    """Run a tincap.jitter command unless MARKER is there from the same
    command; its output goes to FOLDER/tool.log."""
    folder.mkdir(parents=True, exist_ok=True)
    stamp = folder / "command.txt"
    text = " ".join(str(word) for word in command if not str(word).startswith("--jobs="))
    if not force and marker.exists() and stamp.exists() and stamp.read_text().strip() == text:
        return
    marker.unlink(missing_ok=True)
    stamp.unlink(missing_ok=True)
    result = subprocess.run([sys.executable, "-m", "tincap.jitter", *map(str, command)],
                            cwd=ROOT, capture_output=True, text=True)
    (folder / "tool.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        if marker.exists():
            marker.rename(marker.with_name(marker.stem + "_failed.csv"))
        tail = [row for row in result.stderr.splitlines() if row.strip()][-3:]
        raise StudyError(f"{folder}: tincap.jitter {command[0]} exit {result.returncode}: " + " | ".join(tail))
    if not marker.exists():
        raise StudyError(f"{folder}: tincap.jitter {command[0]} wrote no {marker.name}")
    stamp.write_text(text + "\n")


def tail_noise(rows, corner, temp_c):
    """S_i / (4 k T I) in /V of each tail at CORNER from sources.csv rows."""
    found = {}
    for source in TAILS:
        match = [r for r in rows if r.get("corner") == corner and r.get("source") == source]
        if len(match) != 1:
            raise StudyError(f"sources.csv: {len(match)} rows for {source} at {corner}")
        try:
            density, current = float(match[0]["s_white"]), abs(float(match[0]["id_ua"])) * 1e-6
        except (KeyError, TypeError, ValueError):
            raise StudyError(f"sources.csv: {source} at {corner} has no numeric s_white and id_ua") from None
        if not (density > 0 and current > 0 and math.isfinite(density) and math.isfinite(current)):
            raise StudyError(f"sources.csv: {source} at {corner} has s_white {density:g} and id {current:g} A")
        found[f"{source}_noise_v"] = density / (4 * BOLTZMANN * (temp_c + KELVIN) * current)
    return found


def jitter_rows(rows, variant, corners, config):
    """Study rows of one configuration's jitter.csv; every corner must be there."""
    found = []
    for name in corners:
        match = [r for r in rows if r.get("corner") == name and r.get("config") == config]
        if len(match) != 1:
            raise StudyError(f"{variant}: jitter.csv holds {len(match)} rows for {config} at {name}")
        row = match[0]
        key = "rms_all_ps" if config == "floor" else "jitter_ps"
        try:
            figure = float(row[key])
            low, high = float(row["low_ps"]), float(row["high_ps"])
        except (KeyError, TypeError, ValueError):
            raise StudyError(f"{variant}: jitter.csv has no figure for {config} at {name}") from None
        found.append({"variant": variant, "corner": name, "config": config, "figure_ps": figure,
                      "low_ps": low, "high_ps": high, "edges": row.get("edges", "")})
    return found


def jitter_step(folder, netlists, variant, locks, table, args):
    """Tail noise per corner and jitter rows of one variant."""
    text = ",".join(f"{name}={value:.4f}" for name, value in locks.items())
    size = folder / "size"
    tool(["size", *netlists, "--out", size, "--locks", text, f"--jobs={args.jobs}"],
         size, size / "sources.csv", args.force)
    sources = ch.read_csv(size / "sources.csv")
    noise = {name: tail_noise(sources, name, table[name]["temp"]) for name in locks}
    rows, errors = [], []
    for config in args.config_list:
        out = folder / "jitter" / config
        try:
            tool(["line", *netlists, "--out", out, "--sources", size / "sources.csv", "--locks", text,
                  "--seeds", args.seeds, "--configs", config, f"--jobs={args.jobs}"],
                 out, out / "jitter.csv", args.force)
            rows += jitter_rows(ch.read_csv(out / "jitter.csv"), variant, list(locks), config)
        except (StudyError, ch.SweepError) as error:
            errors.append(str(error))
    return noise, rows, errors


# ============================================================================
# Study
# ============================================================================

def study(name, args, table):
    """(study rows, jitter rows, errors, notes) of one variant."""
    folder = args.out / name
    netlists = build(folder, VARIANTS[name])
    markers = [folder / "line/points.csv", folder / "size/sources.csv",
               *[folder / "jitter" / c / "jitter.csv" for c in args.config_list]]
    check_netlists(folder, netlists, markers, args.force)
    found, errors, notes = line_step(folder, netlists, args.corner_list, args)
    figures, more = corner_figures(found, args.corner_list, args.vfloor)
    errors += more
    noise, jitter = {}, []
    if not args.skip_jitter:
        locks = {c: figures.get(c, {}).get("vctrl_lock_v", math.nan) for c in JITTER_CORNERS}
        missing = [c for c, value in locks.items() if not math.isfinite(value)]
        if missing:
            errors.append(f"no lock point at {', '.join(missing)}, jitter not run")
        else:
            try:
                noise, jitter, more = jitter_step(folder, netlists, name, locks, table, args)
                errors += more
            except (StudyError, ch.SweepError) as error:
                errors.append(str(error))
    rows = [dict(variant=name, corner=c, **figures[c], **noise.get(c, {}))
            for c in args.corner_list if c in figures]
    return rows, jitter, [f"{name}: {e}" for e in errors], [f"{name}: {n}" for n in notes]


def show(rows, jitter):
    print(f"{'variant':14s} {'corner':18s} {'lock V':>7s} {'d_min':>6s} {'d_max':>6s} mono {'cross':>6s} "
          f"{'o-e ps':>6s} {'tail n':>6s} {'tail p':>6s} {'uA':>5s} {'Sn/4kTI':>7s} {'Sp/4kTI':>7s}")
    for row in rows:
        print(f"{row['variant']:14s} {row['corner']:18s} {row['vctrl_lock_v']:7.4f} {row['d_min_ns']:6.2f} "
              f"{row['d_max_ns']:6.2f} {int(row['monotonic']):4d} {row['cross_level']:+6.3f} "
              f"{row['odd_even_ps']:6.1f} {row['tail_n_mv']:6.0f} {row['tail_p_mv']:6.0f} "
              f"{row['cell_ua_lock']:5.1f} {row.get('ntail_noise_v', math.nan):7.2f} "
              f"{row.get('ptail_noise_v', math.nan):7.2f}")
    for row in jitter:
        print(f"{row['variant']:14s} {row['corner']:18s} {row['config']:8s} {row['figure_ps']:.2f} ps "
              f"(95 % {row['low_ps']:.2f} to {row['high_ps']:.2f})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="stage_study")
    parser.add_argument("--out", required=True, type=pathlib.Path)
    parser.add_argument("--variants", default=",".join(VARIANTS))
    parser.add_argument("--corners", default=None, help="default: every corner of the line sweep")
    parser.add_argument("--points", type=int, default=7)
    parser.add_argument("--vfloor", type=float, default=0.2)
    parser.add_argument("--lock-tol", type=float, default=0.01)
    parser.add_argument("--seeds", type=int, default=5)
    parser.add_argument("--configs", default=CONFIGS)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--skip-jitter", action="store_true")
    parser.add_argument("--force", action="store_true", help="run every step again")
    args = parser.parse_args(argv)

    table = ch.corners()
    args.corner_list = [n for n in (args.corners or ",".join(table)).split(",") if n]
    args.config_list = [c for c in args.configs.split(",") if c]
    variants = [n for n in args.variants.split(",") if n]
    unknown = [n for n in variants if n not in VARIANTS] + [n for n in args.corner_list if n not in table]
    if unknown:
        raise SystemExit(f"stage_study: unknown variant or corner {', '.join(unknown)}")
    if args.points < 2 or not 0 < args.vfloor < min(table[n]["vdd"] for n in args.corner_list):
        raise SystemExit("stage_study: needs at least two points and a floor between 0 and VDD")
    missing = [c for c in JITTER_CORNERS if c not in args.corner_list]
    if not args.skip_jitter and (missing or not args.config_list):
        raise SystemExit(f"stage_study: jitter needs the corners {', '.join(JITTER_CORNERS)} and a "
                         "configuration (or --skip-jitter)")

    rows, jitter, failed = [], [], []
    for name in variants:
        try:
            mine, runs, errors, notes = study(name, args, table)
        except (StudyError, ch.SweepError) as error:
            failed.append(str(error))
            continue
        rows += mine
        jitter += runs
        failed += errors
        for note in notes:
            print(note)
    ch.write_csv(args.out / "study.csv", rows)
    ch.write_csv(args.out / "jitter.csv", jitter)
    show(rows, jitter)
    for error in failed:
        print(f"stage_study: {error}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
