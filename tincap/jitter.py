# ----------------------------------------------------------------------------
# jitter.py   trnoise sources of the delay cell and the line's jitter
# ----------------------------------------------------------------------------
"""Jitter of the delay line by trnoise sources at its noisy devices.

    python -m tincap.jitter size    CELL OTHERS... --out DIR --locks c=V,... [--nt PS]
    python -m tincap.jitter static  CELL OTHERS... --out DIR --sources CSV --locks ...
        [--corners a,b] [--scale K] [--seeds N] [--nt PS]
    python -m tincap.jitter density --out DIR [--corners a,b] [--seeds N] [--nt PS]
    python -m tincap.jitter line    CELL OTHERS... --out DIR --sources CSV --locks ...
        [--seeds N] [--configs devices,bias,lines,floor,tails,pairs,keepers] [--nt PS]
    python -m tincap.jitter noise   CELL OTHERS... --out DIR --sources CSV --locks ...
    python -m tincap.jitter summary --out DIR

CELL is the delay cell's netlist (schematic or extracted) and OTHERS the
netlists it needs with the bias cell's. size reads D4's port levels at its
output crossings in a noiseless line run at each lock point, holds a cell
there for its internal levels, holds each noisy device group at its own
terminal voltages for .noise of its drain current, and takes each bias
line's density from .noise of the bias cell under ten cells. It writes
DIR/sources.csv (one row per source and corner, sized for the trnoise step
NT) and DIR/crossing.csv; static and line refuse sources of another NT.
static, density, line and noise are the static test, the second simulation
of the trnoise density, the open-line jitter and the output-referred
estimate; summary reads the figures of an earlier line run back.
"""

import argparse
import concurrent.futures
import math
import os
import pathlib
import subprocess
import sys
import time

import numpy as np

from . import characterise as ch
from . import waves

ROOT = pathlib.Path(__file__).resolve().parents[1]
NT = 10e-12                 # trnoise step, s (default of --nt)
NT_RANGE = (1e-12, 100e-12) # steps accepted, s
SWEEP = (1e5, 1e11)         # .noise sweep of the sizing and the static test, Hz
LINE_BAND = (1e6, 1e9)      # band in which a cell follows its tail bias, Hz
FLICKER = 2.0               # density at the band's foot over the white level
                            # above which the 1/f part is carried
PORTS = ("inp", "inn", "outp", "outn", "vctrl", "vbn", "vbp", "vdd", "vss")
BIAS_GATES = ("vbn", "vbp")
SIGNAL_GATES = ("inp", "inn", "outp", "outn")
OFF_RAIL = {"nfet": "vss", "pfet": "vdd"}


class JitterError(Exception):
    """A netlist, log or table that the jitter method cannot accept."""


def noise_band(nt=NT):
    """Band of the sizing and of the static test for the step NT: from 1 MHz
    to 1/(2 NT), Hz."""
    return (1e6, 1 / (2 * nt))


BAND = noise_band(NT)


def step_of(picoseconds):
    """trnoise step (s) from --nt in ps; a value outside NT_RANGE is refused,
    which also catches a step given in seconds."""
    if not NT_RANGE[0] <= picoseconds * 1e-12 <= NT_RANGE[1]:
        raise JitterError(f"trnoise step {picoseconds:g} ps outside {NT_RANGE[0] * 1e12:g} "
                          f"to {NT_RANGE[1] * 1e12:g} ps")
    return picoseconds * 1e-12


# ============================================================================
# Noisy devices of the cell
# ============================================================================

def cell_body(text, cell="tincap_delay_cell"):
    """(port list, element lines) of subcircuit CELL in netlist TEXT, with
    continuation lines joined."""
    lines, joined = text.splitlines(), []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    inside, ports, body = False, None, []
    for line in joined:
        fields = line.split()
        if not fields:
            continue
        word = fields[0].lower()
        if word == ".subckt" and len(fields) > 1 and fields[1].lower() == cell:
            inside, ports = True, [f.lower() for f in fields[2:]]
            continue
        if inside and word == ".ends":
            return ports, body
        if inside:
            body.append(line)
    raise JitterError(f"subcircuit {cell} not found or not closed")


def device_groups(text, cell="tincap_delay_cell"):
    """Noisy device groups of the cell: units in parallel on the same four
    nets and model, dummies (every terminal but the bulk on one net) left out,
    and so are dummy fingers beside an active unit on shared diffusion, which
    hold their gate and source on their bulk rail and are off. Each unit is
    taken with its source on the net of lower rank, so that units listed
    either way round fall in one group; FLIPPED holds the lines listed with
    the drain last.

    A group whose gate is a bias line is a tail, one whose gate is a signal
    port a switch or keeper. Any other gate is refused, so that no noisy
    device goes without a source."""
    ports, body = cell_body(text, cell)
    missing = [p for p in PORTS if p not in ports]
    if missing:
        raise JitterError(f"{cell}: ports {', '.join(missing)} missing")
    groups, flipped = {}, set()
    for line in body:
        found = ch.mos_fields(line)
        if not found:
            continue
        name, d, g, s, b, model, params = found
        d, s, turned = ch.oriented(d, s)
        if turned:
            flipped.add(line)
        if len({d, g, s}) == 1:
            continue
        if g == s == b == OFF_RAIL["nfet" if "nfet" in model else "pfet"]:
            continue
        key = (model, d, g, s, b)
        groups.setdefault(key, []).append(line)
    named, tails = [], {}
    for (model, d, g, s, b), lines in groups.items():
        kind = "n" if "nfet" in model else "p"
        if g in BIAS_GATES:
            tails.setdefault(kind, []).append((model, d, g, s, b, lines))
        elif g in SIGNAL_GATES:
            role = "pair" if g in ("inp", "inn") else "keeper"
            named.append({"name": f"{kind}{role}_{g}", "kind": "switch", "model": model,
                          "d": d, "g": g, "s": s, "b": b, "lines": lines,
                          "flipped": [line for line in lines if line in flipped]})
        else:
            raise JitterError(f"{cell}: device {lines[0].split()[0]} has its gate on {g}, "
                              "neither a bias line nor a signal port")
    for kind, found in tails.items():
        found.sort(key=lambda t: (-len(t[5]), t[1]))
        for rank, (model, d, g, s, b, lines) in enumerate(found):
            name = f"{kind}tail" if rank == 0 else f"{kind}tail_{d}"
            named.append({"name": name, "kind": "tail", "model": model,
                          "d": d, "g": g, "s": s, "b": b, "lines": lines,
                          "flipped": [line for line in lines if line in flipped]})
    names = [g["name"] for g in named]
    if len(set(names)) != len(names):
        raise JitterError(f"{cell}: two device groups share a name ({', '.join(sorted(names))})")
    return sorted(named, key=lambda g: g["name"])


# ============================================================================
# Decks
# ============================================================================

def renamed(line, prefix, nets):
    """Instance LINE with its name prefixed and its four nets replaced."""
    fields = line.split()
    return " ".join([f"{fields[0]}_{prefix}"] + list(nets) + fields[5:])


def jig(group, volts):
    """Deck body that holds GROUP at the terminal voltages VOLTS (net -> V)
    and runs .noise of its drain current, written to jig.dat."""
    level = {t: volts[group[t]] for t in ("d", "g", "s", "b")}
    lines = [
        f"* {group['name']}: {len(group['lines'])} units held at their crossing-point voltages",
        f"vjd  jdh 0 {level['d']:.6g}",
        "vsen jdh jd 0",
        f"vjg  jg  0 dc {level['g']:.6g} ac 1",
        f"vjs  js  0 {level['s']:.6g}",
        f"vjb  jb  0 {level['b']:.6g}",
        "hout jout 0 vsen 1",
    ]
    lines += [renamed(line, "jig", ("jd", "jg", "js", "jb")) for line in group["lines"]]
    lines += [
        ".control",
        "set num_threads=1",
        "op",
        "let id_ua = i(vsen) * 1e6",
        "print id_ua",
        f"noise v(jout) vjg dec 20 {SWEEP[0]:g} {SWEEP[1]:g}",
        "setplot previous",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "wrdata jig.dat onoise_spectrum",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ============================================================================
# Runs
# ============================================================================

LINE = ROOT / "benches/delay_line.sp"
HOLD = ROOT / "benches/cell_hold.sp"
DUT = "xd4"


def command(seed=None):
    """ngspice's command line. trnoise draws from a generator that ngspice
    seeds from its own process id (set rndseed does not reach it), so a run
    with a SEED starts ngspice in a process-id namespace of its own as
    process SEED, which repeats the draw exactly."""
    if seed is None:
        return ["ngspice", "-b", "run.sp"]
    if not isinstance(seed, int) or seed < 2:
        raise JitterError(f"seed {seed!r}: a process id of at least 2 is needed")
    return ["unshare", "--pid", "--fork", "--mount-proc", "sh", "-c",
            f"echo {seed - 1} > /proc/sys/kernel/ns_last_pid && ngspice -b run.sp"]


def run(folder, text, read, seed=None):
    """Run TEXT in FOLDER with one ngspice thread; READ takes the log and
    the folder and returns the figures. A run that exits non-zero, prints an
    error or leaves a figure out fails."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    try:
        result = subprocess.run(command(seed), cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise JitterError(f"{folder}: cannot start ngspice ({error})") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise JitterError(f"{folder}: ngspice exit {result.returncode}")
    try:
        return read(log, folder)
    except ch.SweepError as error:
        raise JitterError(f"{folder}: {error}") from None


def netlists_for(paths, folder):
    """Simulation copies (dummies left out) of the netlists, in FOLDER."""
    for path in paths:
        if not pathlib.Path(path).is_file():
            raise JitterError(f"{path}: missing netlist")
    try:
        return [ch.simulation_netlist(p, pathlib.Path(folder)) for p in paths]
    except ch.SweepError as error:
        raise JitterError(str(error)) from None


def bench_deck(bench, corner, netlists, overrides, probes=None):
    """ch.deck with its refusal as the jitter method's own error."""
    try:
        return ch.deck(bench, corner, netlists, overrides, probes)
    except ch.SweepError as error:
        raise JitterError(str(error)) from None


def crossing_levels(folder, tap=int(DUT[2:])):
    """Port levels of cell TAP at the last rising and the last falling
    crossing of its outputs in a line run: {edge: (inp, inn, cross)}."""
    try:
        time_s, outputs, _ = waves.read(pathlib.Path(folder) / "line.dat")
    except waves.WaveError as error:
        raise JitterError(str(error)) from None
    edges = waves.crossings(time_s, waves.differential(outputs, tap))
    found = {}
    for sense, edge in ((1, "rise"), (-1, "fall")):
        times = [t for t, s, _ in edges if s == sense]
        if not times:
            raise JitterError(f"{folder}: no {edge} crossing at tap {tap}")
        t = times[-1]
        at = [float(np.interp(t, time_s, outputs[:, k])) for k in range(outputs.shape[1])]
        # the cell takes the tap before it crossed: INP on its N output
        inp, inn = at[2 * (tap - 1) + 1], at[2 * (tap - 1)]
        found[edge] = (inp, inn, 0.5 * (at[2 * tap] + at[2 * tap + 1]))
    return found


def read_nothing(text, folder):
    ch.figures(text, ())
    return {}


def hold_deck(corner, netlists, vctrl, levels, analysis, nets=()):
    """The held-cell deck at LEVELS (inp, inn, cross) with ANALYSIS control
    lines after its operating point; NETS are internal nets of the cell whose
    levels it prints."""
    inp, inn, cross = levels
    lines = [f"let net_{n} = v({DUT.replace('xd4', 'xdut')}.{n})" for n in nets]
    if nets:
        lines.append("print " + " ".join(f"net_{n}" for n in nets))
    overrides = {"vctrl": f"{vctrl:.4f}", "vinp": f"{inp:.5f}", "vinn": f"{inn:.5f}",
                 "vcross": f"{cross:.5f}"}
    return bench_deck(HOLD, corner, netlists, overrides, ("", "\n".join(lines + analysis)))


# ============================================================================
# Sizing
# ============================================================================

def spectrum(path, column=1):
    """(frequency Hz, density per Hz) from a wrdata table of .noise spectra
    in units per root hertz; COLUMN 1 is the first vector."""
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise JitterError(f"{path}: cannot be read ({error})") from None
    if table.shape[0] < 3 or table.shape[1] <= column:
        raise JitterError(f"{path}: {table.shape[0]} rows and {table.shape[1]} columns, "
                          f"expected frequency and vector {column}")
    freq, density = table[:, 0], table[:, column] ** 2
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise JitterError(f"{path}: frequency does not rise from above zero")
    if not np.all(np.isfinite(density)):
        raise JitterError(f"{path}: density not a finite number")
    return freq, density


def density_at(freq, density, f):
    """Density at F by interpolation in log frequency and log density."""
    if not freq[0] <= f <= freq[-1]:
        raise JitterError(f"{f:g} Hz outside the spectrum's {freq[0]:g} to {freq[-1]:g} Hz")
    floor = np.maximum(density, 1e-300)
    return float(np.exp(np.interp(math.log(f), np.log(freq), np.log(floor))))


def white_level(freq, density, band=BAND):
    """Least density over BAND: the white floor of a device whose excess
    lies at the band's ends (1/f below, terminal resistances far above)."""
    inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    if not np.any(inside) or freq[0] > band[0] * (1 + 1e-9) or freq[-1] < band[1] * (1 - 1e-9):
        raise JitterError(f"spectrum from {freq[0]:g} to {freq[-1]:g} Hz does not span the band "
                          f"{band[0]:g} to {band[1]:g} Hz")
    least = float(np.min(density[inside]))
    if not least > 0:
        raise JitterError("white level is not positive")
    return least


def size_source(freq, current, nt=NT, flicker=FLICKER):
    """trnoise sizing of one device source from its drain current density
    CURRENT (A^2/Hz). The white level is the least density over the band
    (its excess lies at the band's ends: 1/f below, the terminals'
    resistances far above). The 1/f part is the excess at the foot over the
    white level; it is carried when the foot is more than FLICKER times the
    white level (its corner above the foot). The band runs from 1 MHz to
    1/(2 NT), and NA = sqrt(S_w / (2 NT))."""
    band = noise_band(nt)
    white = white_level(freq, current, band)
    foot = density_at(freq, current, band[0])
    excess = max(foot - white, 0.0)
    return {
        "s_white": white,
        "s_foot": foot,
        "corner_hz": excess * band[0] / white,
        "na": math.sqrt(white / (2 * nt)),
        "flicker": int(foot > flicker * white),
        "k_flicker": excess * band[0],
    }


def size_line(freq, density, nt=NT, band=LINE_BAND):
    """trnoise sizing of a bias line's source: the mean density over BAND,
    the band in which the cells follow their tail bias, so that the white
    source carries the line's variance in that band. The line's density
    falls steeply from the band's foot (its filter's corner lies far below
    it) onto a plateau, and falls again above the band, where the white
    source overstates it. NA = sqrt(S / (2 NT))."""
    mean = band_variance(freq, density, band) / (band[1] - band[0])
    return {
        "s_white": mean,
        "s_foot": density_at(freq, density, band[0]),
        "corner_hz": math.nan,
        "na": math.sqrt(mean / (2 * nt)),
        "flicker": 0,
        "k_flicker": 0.0,
    }


def conducting_edge(runs):
    """Of {edge: (id_ua, ...)} the edge where the device carries the greater
    current (the edge where it switches on); the first edge named on a tie."""
    if not runs:
        raise JitterError("no edge to choose from")
    best = None
    for edge, run in runs.items():
        if not math.isfinite(run[0]):
            raise JitterError(f"{edge}: current is not a number")
        if best is None or abs(run[0]) > abs(runs[best][0]):
            best = edge
    return best


def read_jig(text, folder):
    found = ch.figures(text, ("id_ua",))
    found["spectra"] = {"current": spectrum(folder / "jig.dat", 1)}
    return found


def read_hold_op(nets):
    def read(text, folder):
        return ch.figures(text, ("vbn_v", "vbp_v", "ip_ua", "in_ua", "outp_v", "outn_v")
                          + tuple(f"net_{n}" for n in nets))
    return read


def noise_lines(nodes, reference):
    """Control lines of a .noise run at each of NODES against the source
    REFERENCE, each spectrum written to noise_NODE.dat."""
    lines = []
    for node in nodes:
        lines += [f"noise v({node}) {reference} dec 20 {SWEEP[0]:g} {SWEEP[1]:g}",
                  "setplot previous", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                  f"wrdata noise_{node}.dat onoise_spectrum"]
    return lines


def read_bias_noise(text, folder):
    found = ch.figures(text, ("vbn_v",))
    found["spectra"] = {line: spectrum(folder / f"noise_{line}.dat") for line in ("vbn", "vbp")}
    return found


def terminal_volts(corner, levels, held, internal):
    inp, inn, cross = levels
    volts = {"inp": inp, "inn": inn, "outp": cross, "outn": cross, "vbn": held["vbn_v"],
             "vbp": held["vbp_v"], "vdd": corner["vdd"], "vss": 0.0}
    volts.update({n: held[f"net_{n}"] for n in internal})
    return volts


def size_all(table, netlists, groups, locks, out, jobs, nt=NT):
    """Sources of every corner of LOCKS (name -> lock VCTRL) for the trnoise
    step NT: the crossing levels from a line run, the held cell's internal
    levels at each edge, a .noise run per device group and edge, and the
    bias lines' .noise. Returns (rows, {corner: {edge: (levels, held)}})."""
    out = pathlib.Path(out)
    internal = sorted({g[t] for g in groups for t in ("d", "g", "s", "b")} - set(PORTS))
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        lines = {}
        for name, vctrl in locks.items():
            text = bench_deck(LINE, table[name], netlists, {"vctrl": f"{vctrl:.4f}"})
            lines[name] = pool.submit(run, out / name / "line", text, read_nothing)
        levels = {}
        for name, future in lines.items():
            future.result()
            levels[name] = crossing_levels(out / name / "line")
        holds = {(name, edge): pool.submit(run, out / name / f"hold_{edge}",
                                           hold_deck(table[name], netlists, locks[name], lv, [], internal),
                                           read_hold_op(internal))
                 for name, found in levels.items() for edge, lv in found.items()}
        held = {key: future.result() for key, future in holds.items()}
        jigs, biases = {}, {}
        for name, found in levels.items():
            corner = table[name]
            for group in groups:
                for edge, lv in found.items():
                    volts = terminal_volts(corner, lv, held[(name, edge)], internal)
                    text = (f"{group['name']} held at the {edge} crossing\n" + ch.header(corner)
                            + jig(group, volts))
                    jigs[(name, group["name"], edge)] = pool.submit(
                        run, out / name / "jig" / f"{group['name']}_{edge}", text, read_jig)
            control = "\n".join(noise_lines(("vbn", "vbp"), "ibias"))
            text = bench_deck(ch.BIAS, corner, netlists, {}, ("", control))
            biases[name] = pool.submit(run, out / name / "bias_noise", text, read_bias_noise)
        rows = []
        for name, found in levels.items():
            for group in groups:
                runs = {edge: (jigs[(name, group["name"], edge)].result()["id_ua"], edge) for edge in found}
                edge = conducting_edge(runs)
                result = jigs[(name, group["name"], edge)].result()
                sized = size_source(*result["spectra"]["current"], nt=nt)
                rows.append(dict(corner=name, source=group["name"], kind=group["kind"],
                                 unit="A", edge=edge, units=len(group["lines"]),
                                 id_ua=result["id_ua"], nt_ps=nt * 1e12, **sized))
            bias_run = biases[name].result()
            for line in ("vbn", "vbp"):
                sized = size_line(*bias_run["spectra"][line], nt=nt)
                rows.append(dict(corner=name, source=f"line_{line}", kind="bias", unit="V", edge="",
                                 units=1, id_ua=math.nan, nt_ps=nt * 1e12, **sized))
    points = {name: {edge: (lv, held[(name, edge)]) for edge, lv in found.items()}
              for name, found in levels.items()}
    return rows, points


# ============================================================================
# Netlist with sources
# ============================================================================

def trnoise(row, scale=1.0, unit=False, nt=NT):
    """trnoise() of one source row at step NT: white NA, and the 1/f part
    when the row carries it (alpha 1, amplitude from its 1/f coefficient).
    With UNIT the source is given in units of NA (white rms 1), for a source
    that its element multiplies by NA. A SCALE of zero gives a silent source,
    trnoise(0 NT 0 0)."""
    na = float(row["na"])
    if not na >= 0 or not math.isfinite(na):
        raise JitterError(f"{row['source']}: amplitude {row['na']} is not a number of at least zero")
    if scale == 0:
        return f"trnoise(0 {nt:g} 0 0)"
    alpha, amp = 0, 0.0
    if int(row["flicker"]):
        alpha, amp = 1, flicker_amplitude(float(row["k_flicker"]))
    if unit:
        amp = amp / na if na > 0 else 0.0
        na = 1.0
    else:
        na, amp = na * scale, amp * scale
    return f"trnoise({na:.6g} {nt:g} {alpha} {amp:.6g})"


def noisy_netlist(text, rows, cell="tincap_delay_cell", scale=1.0, nt=NT, live=None):
    """TEXT with a trnoise source of step NT at every noisy device group of
    CELL, sized by ROWS (one per source, as size writes them), all across
    drain and source like the channel's own noise. A tail's source is a
    constant current, a transconductance of 1 S on a trnoise voltage. A
    switch's or keeper's source follows the group's own drain current: NA
    times a unit trnoise times the current over its current at the
    crossing, so that it acts only while the device conducts and is exact
    at the crossing. The current is sensed by a zero-volt
    source in series with the group's drains, and the source lies across the
    original drain and source, outside the sense source, so that the sensed
    current is the devices' own and never the source's. SCALE multiplies
    every amplitude of the groups named in LIVE (every group when None); the
    others, and every group at a SCALE of zero, get silent sources on the
    same nets. A group without a row, or a row without a group, is refused."""
    groups = {g["name"]: g for g in device_groups(text, cell)}
    sized = {r["source"]: r for r in rows if r["kind"] in ("tail", "switch")}
    if set(groups) != set(sized):
        missing = sorted(set(groups) ^ set(sized))
        raise JitterError(f"sources and device groups differ: {', '.join(missing)}")
    live = set(groups) if live is None else set(live)
    if not live <= set(groups):
        raise JitterError(f"live sources without a group: {', '.join(sorted(live - set(groups)))}")
    by_line = {}
    for name, group in groups.items():
        for line in group["lines"]:
            by_line[line] = group
    out, inside, added, moved = [], False, 0, 0
    for line in text.splitlines():
        fields = line.split()
        word = fields[0].lower() if fields else ""
        if word == ".subckt" and len(fields) > 1 and fields[1].lower() == cell:
            inside = True
            out.append(line)
            for name in sorted(groups):
                group, row = groups[name], sized[name]
                mine = scale if name in live else 0.0
                d, s = group["d"], group["s"]
                if group["kind"] == "tail":
                    # every trnoise is a voltage source, because ngspice
                    # places the breakpoints of trnoise current and voltage
                    # sources by different arithmetic, and a deck with both
                    # stopped at 2 NT for steps of 12.5 ps and 15 ps
                    out += [f"vnz_{name} nzs_{name} 0 {trnoise(row, mine, nt=nt)}",
                            f"gnz_{name} {d} {s} nzs_{name} 0 1"]
                else:
                    current = float(row["id_ua"]) * 1e-6
                    if not current != 0 or not math.isfinite(current):
                        raise JitterError(f"{name}: no current at the crossing to scale its source by")
                    out += [f"vsz_{name} {d} nzd_{name} 0",
                            f"vnz_{name} nzs_{name} 0 {trnoise(row, mine, unit=True, nt=nt)}",
                            f"bnz_{name} {d} {s} i = {float(row['na']) * mine:.6g} * v(nzs_{name})"
                            f" * i(vsz_{name}) / ({current:.6g})"]
                added += 1
            continue
        if inside and word == ".ends":
            inside = False
        group = by_line.get(line) if inside else None
        if group is not None and group["kind"] == "switch":
            f = line.split()
            drain = 3 if line in group["flipped"] else 1
            f[drain] = f"nzd_{group['name']}"
            line = " ".join(f)
            moved += 1
        out.append(line)
    expected = sum(len(g["lines"]) for g in groups.values() if g["kind"] == "switch")
    if added != len(groups) or moved != expected:
        raise JitterError(f"{cell}: {added} sources for {len(groups)} groups, "
                          f"{moved} drains moved for {expected} switch units")
    return "\n".join(out) + "\n"


def flicker_amplitude(k):
    """NAMP of trnoise's 1/f part with alpha 1 whose one-sided density is
    K / f: ngspice's 1/f generator (Kasdin's filter) gives a density of
    NAMP^2 / (pi f) at alpha 1, whatever NT (measured on this machine's
    ngspice, jitter datasheet, section 2)."""
    if not k >= 0 or not math.isfinite(k):
        raise JitterError(f"1/f coefficient {k!r} is not a number of at least zero")
    return math.sqrt(math.pi * k)


# ============================================================================
# Static test
# ============================================================================

STATIC_NS   = 300.0         # transient of the static test, ns
STATIC_SKIP = 5.0           # start of the transient left out, ns
STATIC_TOL  = 0.20          # transient over .noise variance within 1 +- this
STATIC_EDGE = "rise"


def write_noisy(netlists, rows, folder, scale=1.0, nt=NT, live=None):
    """Netlist list with the cell's (the first) replaced by its copy with
    sources (noisy_netlist's SCALE, NT and LIVE)."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = pathlib.Path(netlists[0]).read_text()
    path = folder / pathlib.Path(netlists[0]).name
    which = "every group" if live is None else ", ".join(sorted(live)) or "no group"
    path.write_text(f"* {netlists[0]} with trnoise sources (tincap.jitter, scale {scale:g}, "
                    f"NT {nt * 1e12:g} ps, live: {which})\n"
                    + noisy_netlist(text, rows, scale=scale, nt=nt, live=live))
    return [path] + list(netlists[1:])


def static_tran_lines(ns=STATIC_NS, nt=NT):
    return ["save v(outp) v(outn)",
            # the stop lies between two trnoise breakpoints, which a stop on
            # one of them can shrink to a step too small
            f"tran {nt:g} {ns * 1e-9 + nt / 2:.6g} 0 {nt:g}",
            "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
            "wrdata static.dat v(outp) v(outn)",
            f"let sim_ns = {ns:g}",
            "print sim_ns"]


def band_variance(freq, density, band=BAND):
    """Integral of DENSITY over BAND (trapezoids in log frequency)."""
    white_level(freq, density, band)
    grid = np.concatenate(([band[0]], freq[(freq > band[0]) & (freq < band[1])], [band[1]]))
    values = np.array([density_at(freq, density, f) for f in grid])
    return float(np.sum(0.5 * (values[1:] * grid[1:] + values[:-1] * grid[:-1]) * np.diff(np.log(grid))))


def read_table(path, columns, rows=100):
    """Table of a wrdata file with at least COLUMNS columns and ROWS rows,
    time rising; a time point written twice (a breakpoint) keeps its last
    row. Time that falls is refused."""
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise JitterError(f"{path}: cannot be read ({error})") from None
    if table.shape[0] < rows or table.shape[1] < columns:
        raise JitterError(f"{path}: {table.shape[0]} rows and {table.shape[1]} columns, "
                          f"expected at least {rows} and {columns}")
    step = np.diff(table[:, 0])
    if np.any(step < 0):
        raise JitterError(f"{path}: time falls")
    return table[np.append(step > 0, True)]


def wave_variance(path, skip_ns=STATIC_SKIP, step=NT):
    """Variance of each column of a wrdata table after SKIP_NS, on a uniform
    grid of STEP by linear interpolation."""
    table = read_table(path, 2)
    time_s = table[:, 0]
    grid = np.arange(skip_ns * 1e-9, time_s[-1], step)
    if len(grid) < 100:
        raise JitterError(f"{path}: fewer than 100 steps after {skip_ns:g} ns")
    return [float(np.var(np.interp(grid, time_s, table[:, k]))) for k in range(1, table.shape[1])]


def within(ratio, tol):
    """True when RATIO is a number within TOL of one."""
    return math.isfinite(ratio) and abs(ratio - 1.0) <= tol


def read_static_noise(nt):
    def read(text, folder):
        found = ch.figures(text, ("ip_ua", "in_ua"))
        found["variance"] = {out: band_variance(*spectrum(folder / f"noise_{out}.dat"), noise_band(nt))
                             for out in ("outp", "outn")}
        return found
    return read


def read_static_tran(nt):
    def read(text, folder):
        found = ch.figures(text, ("ip_ua", "in_ua", "sim_ns"))
        outp, outn = wave_variance(folder / "static.dat", step=nt)
        found["variance"] = {"outp": outp, "outn": outn}
        return found
    return read


def static_runs(name, corner, netlists, rows, levels, vctrl, out, pool, scale, seeds, nt=NT):
    """Futures of the .noise run (plain cell) and of the transients (cell
    with sources, one per seed) of the held cell at one corner:
    (noise, {seed: transient})."""
    out = pathlib.Path(out) / name
    noisy = write_noisy(netlists, rows, out / "noisy", scale, nt)
    noise = hold_deck(corner, netlists, vctrl, levels, noise_lines(("outp", "outn"), "vinp"))
    tran = hold_deck(corner, noisy, vctrl, levels, static_tran_lines(nt=nt))
    return (pool.submit(run, out / "static_noise", noise, read_static_noise(nt)),
            {seed: pool.submit(run, out / "static_tran" / f"seed_{seed}", tran, read_static_tran(nt), seed)
             for seed in seeds})


# ============================================================================
# Second simulation of the trnoise density
# ============================================================================

DENSITY      = ROOT / "benches/trnoise_rc.sp"
DENSITY_TOL  = 0.05         # white variance over its law within 1 +- this
FLICKER_TOL  = 0.10         # 1/f coefficient over its law within 1 +- this
DENSITY_SKIP = 20.0         # ns left out at the start (16 time constants or more)
DENSITY_R    = 1e3          # the deck's R, Ohm
DENSITY_RCS  = (0.1e-9, 1.25e-9)  # R C of the white runs, s
DENSITY_RC   = 1e3 * 1e-12  # R C of the deck as written, that of the 1/f runs, s


def read_density(nt):
    def read(text, folder):
        found = ch.figures(text, ("sim_ns", "expected_v2"))
        found["variance"] = wave_variance(folder / "rc.dat", skip_ns=DENSITY_SKIP, step=nt)[0]
        return found
    return read


FLICKER_BAND = (4e6, 100e6)  # band of the 1/f check, Hz


def flicker_coefficient(path, corner_hz=math.inf, band=FLICKER_BAND, step=NT, skip_ns=DENSITY_SKIP):
    """K of a 1/f voltage density K / f read from a wrdata table: the mean of
    f S(f) over BAND of a Hann-window periodogram on a uniform grid, each
    bin divided by the response 1 / (1 + (f / CORNER_HZ)^2) of the RC that
    carries it."""
    table = read_table(path, 2)
    grid = np.arange(skip_ns * 1e-9, table[-1, 0], step)
    if len(grid) < 1000:
        raise JitterError(f"{path}: too short for a periodogram")
    values = np.interp(grid, table[:, 0], table[:, 1])
    values = values - values.mean()
    window = np.hanning(len(values))
    spectrum_ = np.abs(np.fft.rfft(values * window)) ** 2
    density = 2 * spectrum_ * step / np.sum(window ** 2)
    freq = np.fft.rfftfreq(len(values), step)
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 10:
        raise JitterError(f"{path}: fewer than ten periodogram bins in the 1/f band")
    response = 1 / (1 + (freq[inside] / corner_hz) ** 2)
    return float(np.mean(freq[inside] * density[inside] / response))


def read_flicker(nt):
    def read(text, folder):
        found = ch.figures(text, ("sim_ns",))
        found["k"] = flicker_coefficient(folder / "rc.dat", 1 / (2 * math.pi * DENSITY_RC), step=nt)
        return found
    return read


def density_verdicts(rows):
    """Errors of density rows (part, rc_ns, ratio): the white part within
    DENSITY_TOL of its law, the 1/f part within FLICKER_TOL."""
    errors = []
    for row in rows:
        tol = DENSITY_TOL if row["part"] == "white" else FLICKER_TOL
        row["met"] = int(within(row["ratio"], tol))
        if not row["met"]:
            errors.append(f"{row['corner']}: trnoise {row['part']} density at RC {row['rc_ns']:g} ns "
                          f"{row['ratio']:.3f} of its law, outside 1 +- {tol:g}")
    return errors


def cmd_density(args, table):
    """White part at each R C of DENSITY_RCS: the RC's variance against
    2 NA^2 NT R / (4 C). 1/f part (alpha 1, NAMP 1 mA, NA 0) on the deck's
    own RC: the density K / f read far below the RC's corner, against
    R^2 NAMP^2 / pi. Both averaged over the seeds, at each corner of
    --corners."""
    seeds = list(range(SEED, SEED + args.seeds))
    nt, namp = args.step, 1e-3
    rows = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {}
        for name in args.corner_list:
            decks = {rc: bench_deck(DENSITY, table[name], [], {"nt": f"{nt:g}", "c": f"{rc / DENSITY_R:g}"})
                     for rc in DENSITY_RCS}
            flicker = bench_deck(DENSITY, table[name], [],
                                 {"nt": f"{nt:g}", "na": "0", "alpha": "1", "namp": f"{namp:g}"})
            for seed in seeds:
                for rc, text in decks.items():
                    futures[(name, rc, seed)] = pool.submit(
                        run, args.out / name / f"white_{rc * 1e9:g}ns" / f"seed_{seed}", text,
                        read_density(nt), seed)
                futures[(name, "flicker", seed)] = pool.submit(
                    run, args.out / name / "flicker" / f"seed_{seed}", flicker, read_flicker(nt), seed)
        for name in args.corner_list:
            for rc in DENSITY_RCS:
                found = [futures[(name, rc, seed)].result() for seed in seeds]
                ratios = [f["variance"] / f["expected_v2"] for f in found]
                rows.append({"corner": name, "part": "white", "rc_ns": rc * 1e9, "nt_ps": nt * 1e12,
                             "runs": len(seeds), "measured": float(np.mean([f["variance"] for f in found])),
                             "expected": found[0]["expected_v2"], "ratio": float(np.mean(ratios)),
                             "ratio_low": min(ratios), "ratio_high": max(ratios)})
            ks = [futures[(name, "flicker", seed)].result()["k"] for seed in seeds]
            law = DENSITY_R ** 2 * namp ** 2 / math.pi
            rows.append({"corner": name, "part": "flicker", "rc_ns": DENSITY_RC * 1e9, "nt_ps": nt * 1e12,
                         "runs": len(seeds), "measured": float(np.mean(ks)), "expected": law,
                         "ratio": float(np.mean(ks)) / law, "ratio_low": min(ks) / law,
                         "ratio_high": max(ks) / law})
    errors = density_verdicts(rows)
    ch.write_csv(args.out / "density.csv", rows)
    ch.show(rows)
    return errors


# ============================================================================
# Open-line jitter
# ============================================================================

JITTER = ROOT / "benches/jitter_line.sp"
WARMUP = 2                  # periods before the first judged edge
EDGES  = 8                  # judged TAP8 rising edges per run
PERIOD = ch.PERIOD * 1e-9
TSTART = 1.005e-9
SEED   = 101                # first seed (a process id) of every set of runs


def tap8_edges(path, edges=EDGES, warmup=WARMUP, period=PERIOD, tstart=TSTART):
    """Times (s) of the TAP8 rising crossings of P - N after WARMUP periods;
    exactly EDGES of them, one in each judged period, or the run fails."""
    table = read_table(path, 3)
    time_s, diff = table[:, 0], table[:, 1] - table[:, 2]
    begin = tstart + warmup * period
    found = [t for t, sense, _ in waves.crossings(time_s, diff) if sense > 0 and t >= begin]
    if len(found) != edges:
        raise JitterError(f"{path}: {len(found)} rising TAP8 edges after {begin * 1e9:g} ns, "
                          f"expected {edges}")
    slots = [int((t - begin) // period) for t in found]
    if slots != list(range(edges)):
        raise JitterError(f"{path}: TAP8 edges fall in periods {slots}, expected one in each")
    return found


def chi2_quantile(p, k):
    """Quantile P of the chi-square law with K degrees of freedom
    (Wilson and Hilferty; within 0.5 % from 30 degrees up)."""
    if k < 30 or not 0 < p < 1:
        raise JitterError(f"chi-square quantile needs 30 degrees or more and 0 < p < 1 (k {k}, p {p})")
    z = math.sqrt(2) * _erfinv(2 * p - 1)
    return k * (1 - 2 / (9 * k) + z * math.sqrt(2 / (9 * k))) ** 3


def _erfinv(y):
    """Inverse error function by Newton steps on math.erf."""
    x = 0.0
    for _ in range(60):
        step = (math.erf(x) - y) / (2 / math.sqrt(math.pi) * math.exp(-x * x))
        x -= step
        if abs(step) < 1e-14:
            break
    return x


def jitter_figure(times_by_run, period=PERIOD):
    """TAP8 jitter (ps) over every edge of every run, each edge taken against
    its own ideal reference edge (edge k of a run less k periods).

    jitter_ps is the RMS of each edge time less the mean of the same edge
    over the runs (every run is the same deck but for its seed, so that mean
    is the line's own settling, which the silent deck's floor shows), with
    its 95 % interval from the chi-square law on N - K degrees of freedom (N
    edges, K edges per run). rms_all_ps is the RMS about the mean of all
    edges, settling included."""
    counts = {len(times) for times in times_by_run}
    if len(counts) != 1:
        raise JitterError(f"runs hold different numbers of edges ({sorted(counts)})")
    values = np.array([[t - k * period for k, t in enumerate(times)] for times in times_by_run])
    runs, per_run = values.shape
    count = runs * per_run
    dof = count - per_run
    if runs < 2 or dof < 30:
        raise JitterError(f"{runs} runs of {per_run} edges, the figure needs two runs and 30 degrees")
    residual = values - values.mean(axis=0)
    total = float(np.sum(residual ** 2))
    rms = math.sqrt(total / dof) * 1e12
    low = math.sqrt(total / chi2_quantile(0.975, dof)) * 1e12
    high = math.sqrt(total / chi2_quantile(0.025, dof)) * 1e12
    overall = float(np.sqrt(np.mean((values - values.mean()) ** 2))) * 1e12
    return {"jitter_ps": rms, "low_ps": low, "high_ps": high, "rms_all_ps": overall,
            "edges": count, "dof": dof, "line_ps": float(values.mean()) * 1e12}


def read_jitter(text, folder):
    found = ch.figures(text, ("vctrl_v", "sim_ns", "vbn_v", "vbp_v", "tstart_ns", "nt_ps"))
    found["edges"] = tap8_edges(folder / "tap8.dat", tstart=found["tstart_ns"] * 1e-9)
    return found


def jitter_deck(corner, netlists, vctrl, na_vbn=0.0, na_vbp=0.0, periods=WARMUP + EDGES, nt=NT):
    overrides = {"vctrl": f"{vctrl:.4f}", "na_vbn": f"{na_vbn:.6g}", "na_vbp": f"{na_vbp:.6g}",
                 "periods": str(periods), "nt": f"{nt:g}"}
    return bench_deck(JITTER, corner, netlists, overrides)


CONFIGS = ("devices", "bias", "lines", "floor", "tails", "pairs", "keepers")
DEFAULT_CONFIGS = ("devices", "bias", "lines", "floor")
SPLITS = {
    "tails":   lambda name, kind: kind == "tail",
    "pairs":   lambda name, kind: name.startswith(("npair_", "ppair_")),
    "keepers": lambda name, kind: name.startswith(("nkeeper_", "pkeeper_")),
}


def live_sources(config, sources):
    """Names among SOURCES ((name, kind) of every device group) whose
    sources are live in CONFIG: every one in devices and bias, none in lines
    and floor, and in a split configuration its own groups (tails: every
    group of kind tail, pairs: npair_* and ppair_*, keepers: nkeeper_* and
    pkeeper_*). A split that finds no group, or an unknown configuration,
    is refused."""
    names = {name for name, _ in sources}
    if config in ("devices", "bias"):
        return names
    if config in ("lines", "floor"):
        return set()
    if config not in SPLITS:
        raise JitterError(f"unknown configuration {config}")
    chosen = {name for name, kind in sources if SPLITS[config](name, kind)}
    if not chosen:
        raise JitterError(f"configuration {config} selects no device group")
    return chosen


def line_runs(table, netlists, rows, locks, out, jobs, seeds, configs=DEFAULT_CONFIGS, nt=NT):
    """Open-line runs at step NT of every corner of LOCKS and every
    configuration: devices (the cells' sources), bias (the same and the bias
    lines'), lines (the bias lines' alone), floor (the deck without the
    cells' sources and with the bias lines' at zero, one run), and tails,
    pairs and keepers (those groups' sources alone, the others silent on the
    same netlist). Returns (figure rows, errors)."""
    out = pathlib.Path(out)
    tasks = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for name, vctrl in locks.items():
            mine = [r for r in rows if r["corner"] == name]
            if not mine:
                raise JitterError(f"{name}: no sources sized")
            lines = {r["source"]: float(r["na"]) for r in mine if r["kind"] == "bias"}
            if set(lines) != {"line_vbn", "line_vbp"}:
                raise JitterError(f"{name}: bias-line sources missing")
            sources = [(r["source"], r["kind"]) for r in mine if r["kind"] in ("tail", "switch")]
            noisy = write_noisy(netlists, mine, out / name / "noisy", 1.0, nt)
            silent = write_noisy(netlists, mine, out / name / "silent", 0.0, nt)
            for config in configs:
                chosen = seeds
                if config == "floor":
                    # the cells without sources; the bias lines' silent
                    # sources keep the time grid of the noise runs
                    text = jitter_deck(table[name], netlists, vctrl, nt=nt)
                    chosen = seeds[:1]
                elif config == "devices":
                    text = jitter_deck(table[name], noisy, vctrl, nt=nt)
                elif config in ("lines", "bias"):
                    cells = silent if config == "lines" else noisy
                    text = jitter_deck(table[name], cells, vctrl, lines["line_vbn"], lines["line_vbp"], nt=nt)
                else:
                    live = live_sources(config, sources)
                    split = write_noisy(netlists, mine, out / name / f"noisy_{config}", 1.0, nt, live)
                    text = jitter_deck(table[name], split, vctrl, nt=nt)
                for seed in chosen:
                    folder = out / name / config / f"seed_{seed}"
                    tasks[pool.submit(run, folder, text, read_jitter, seed)] = (name, config, seed, folder)
        found, errors = {}, []
        for future in concurrent.futures.as_completed(tasks):
            name, config, seed, folder = tasks[future]
            try:
                result = future.result()
                result["cpu_s"] = ch.cpu_seconds(folder)
            except (JitterError, ch.SweepError) as error:
                errors.append(f"{name}/{config}/seed_{seed}: {error}")
                continue
            found.setdefault((name, config), []).append((seed, result))
    figures, more = summarise(found)
    return figures, errors + more


def summarise(found):
    """Figure rows from {(corner, config): [(seed, run figures)]}; the runs
    of one figure must share one trnoise step."""
    figures, errors = [], []
    for (name, config), results in sorted(found.items()):
        results = sorted(results, key=lambda item: item[0])
        times = [r["edges"] for _, r in results]
        cpu = sum(r["cpu_s"] for _, r in results)
        sim = sum(r["sim_ns"] for _, r in results)
        steps = sorted({r["nt_ps"] for _, r in results})
        if len(steps) != 1:
            errors.append(f"{name}/{config}: runs at trnoise steps {', '.join(f'{s:g}' for s in steps)} ps")
            continue
        row = {"corner": name, "config": config, "nt_ps": steps[0], "runs": len(results),
               "cpu_s": cpu, "cpu_s_per_ns": cpu / sim}
        try:
            figure = jitter_floor(times) if config == "floor" else jitter_figure(times)
        except JitterError as error:
            errors.append(f"{name}/{config}: {error}")
            continue
        figures.append(dict(row, **figure))
    return figures, errors


def read_folders(out):
    """{(corner, config): [(seed, run figures)]} read back from the logs and
    tables of an earlier line run under OUT; a folder whose run cannot be
    read is an error."""
    found, errors = {}, []
    for folder in sorted(pathlib.Path(out).glob("*/*/seed_*")):
        name, config, seed = folder.parent.parent.name, folder.parent.name, folder.name[5:]
        if config not in CONFIGS or not seed.isdigit():
            errors.append(f"{folder}: not a run folder of a configuration ({', '.join(CONFIGS)})")
            continue
        seed = int(seed)
        try:
            result = read_jitter((folder / "run.log").read_text(), folder)
            result["cpu_s"] = ch.cpu_seconds(folder)
        except (OSError, JitterError, ch.SweepError) as error:
            errors.append(f"{name}/{config}/seed_{seed}: {error}")
            continue
        found.setdefault((name, config), []).append((seed, result))
    if not found and not errors:
        errors.append(f"{out}: no run folders")
    return found, errors


def jitter_floor(times_by_run, period=PERIOD):
    """RMS (ps) of the edge times of the silent deck less their mean: what
    the deck's own settling and time grid leave without noise."""
    errors = [t - k * period for times in times_by_run for k, t in enumerate(times)]
    if len(errors) < 2:
        raise JitterError("the floor needs at least two edges")
    values = np.array(errors)
    return {"jitter_ps": math.nan, "low_ps": math.nan, "high_ps": math.nan,
            "rms_all_ps": float(np.sqrt(np.mean((values - values.mean()) ** 2))) * 1e12,
            "edges": len(errors), "dof": 0, "line_ps": float(values.mean()) * 1e12}


# ============================================================================
# Commands
# ============================================================================

def parse_locks(text, table):
    """{corner: lock VCTRL} from 'name=volts,...'."""
    locks = {}
    for item in filter(None, text.split(",")):
        name, _, value = item.partition("=")
        try:
            locks[name] = float(value)
        except ValueError:
            raise JitterError(f"lock point '{item}' is not name=volts") from None
        if name not in table:
            raise JitterError(f"unknown corner {name}")
    if not locks:
        raise JitterError("no lock point given")
    return locks


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tincap.jitter")
    parser.add_argument("command", choices=("size", "static", "density", "line", "noise", "summary"))
    parser.add_argument("netlists", nargs="*")
    parser.add_argument("--out", required=True, type=pathlib.Path)
    parser.add_argument("--locks", default="", help="corner=VCTRL,... lock points")
    parser.add_argument("--sources", type=pathlib.Path, help="sources.csv of size")
    parser.add_argument("--seeds", type=int, default=8)
    parser.add_argument("--configs", default=",".join(DEFAULT_CONFIGS),
                        help=f"open-line configurations among {','.join(CONFIGS)} (line)")
    parser.add_argument("--scale", type=float, default=1.0, help="amplitude factor (static)")
    parser.add_argument("--jobs", type=int, default=max(1, (os.cpu_count() or 2) - 1))
    parser.add_argument("--corners", default="tt,ss_1v14_85c", help="corners of static and density")
    parser.add_argument("--nt", type=float, default=NT * 1e12, help="trnoise step, ps")
    args = parser.parse_args(argv)
    started = time.time()
    try:
        args.step = step_of(args.nt)
        if args.seeds < 1:
            raise JitterError(f"--seeds {args.seeds}: at least one seed is needed")
        table = ch.corners()
        args.corner_list = [n for n in args.corners.split(",") if n]
        unknown = [n for n in args.corner_list if n not in table]
        if unknown:
            raise JitterError(f"unknown corner {', '.join(unknown)}")
        args.out.mkdir(parents=True, exist_ok=True)
        errors = COMMANDS[args.command](args, table)
    except (JitterError, ch.SweepError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1
    print(f"wall {(time.time() - started) / 60:.1f} min")
    for error in errors:
        print(f"jitter: {error}", file=sys.stderr)
    return 1 if errors else 0


def cmd_size(args, table):
    locks = parse_locks(args.locks, table)
    netlists = netlists_for(args.netlists, args.out / "netlists")
    groups = device_groups(pathlib.Path(netlists[0]).read_text())
    rows, points = size_all(table, netlists, groups, locks, args.out, args.jobs, args.step)
    ch.write_csv(args.out / "sources.csv", rows)
    crossing = [dict(corner=name, edge=edge, inp_v=lv[0], inn_v=lv[1], cross_v=lv[2],
                     **{k: v for k, v in held.items() if isinstance(v, float)})
                for name, found in points.items() for edge, (lv, held) in found.items()]
    ch.write_csv(args.out / "crossing.csv", crossing)
    ch.show(rows)
    return []


def cmd_line(args, table):
    locks = parse_locks(args.locks, table)
    if not args.sources:
        raise JitterError("line needs --sources")
    rows = sized_for(read_rows(args.sources), args.step)
    netlists = netlists_for(args.netlists, args.out / "netlists")
    seeds = list(range(SEED, SEED + args.seeds))
    configs = [c for c in args.configs.split(",") if c]
    unknown = [c for c in configs if c not in CONFIGS]
    if unknown or not configs:
        raise JitterError(f"configurations must be among {', '.join(CONFIGS)}")
    figures, errors = line_runs(table, netlists, rows, locks, args.out, args.jobs, seeds, configs,
                                args.step)
    ch.write_csv(args.out / "jitter.csv", figures)
    ch.show(figures)
    return errors


def cmd_summary(args, table):
    """Figures of an earlier line run under --out, read back without
    simulating."""
    found, errors = read_folders(args.out)
    figures, more = summarise(found)
    ch.write_csv(args.out / "jitter.csv", figures)
    ch.show(figures)
    return errors + more


def read_rows(path):
    try:
        rows = ch.read_csv(path)
    except ch.SweepError as error:
        raise JitterError(str(error)) from None
    need = {"corner", "source", "kind", "na", "flicker", "k_flicker", "id_ua", "nt_ps"}
    if not need <= set(rows[0]):
        raise JitterError(f"{path}: columns {', '.join(sorted(need - set(rows[0])))} missing")
    return rows


def sized_for(rows, nt):
    """ROWS when every one was sized for the trnoise step NT (s); a source's
    NA holds for its own step only, so any other step is refused."""
    for row in rows:
        try:
            step = float(row["nt_ps"]) * 1e-12
        except ValueError:
            raise JitterError(f"{row['corner']}/{row['source']}: step '{row['nt_ps']}' "
                              "is not a number") from None
        if not math.isclose(step, nt, rel_tol=1e-6):
            raise JitterError(f"{row['corner']}/{row['source']}: sized for NT {row['nt_ps']} ps, run at "
                              f"{nt * 1e12:g} ps (size again with --nt)")
    return rows


NOISE     = ROOT / "benches/delay_noise.sp"
BOLTZMANN = 1.380649e-23
STAGES    = 9


def read_noise(text, folder):
    return ch.figures(text, ("vcm_v", "voff_mv", "vn_uv", "rdiff_k", "fpole_mhz"))


def output_referred(found, temp_c, current_ua, stages=STAGES):
    """Output-referred jitter sqrt(2 k T C_L F) / I. C_L per side is twice
    the differential capacitance of the output pole, 1 / (2 pi R_diff
    f_pole); F is the integrated differential output noise over 2kT/C_L;
    the stage's jitter is sqrt(2 k T C_L F) / I with I the current that
    slews an output (the tail's at the crossing), and the line's adds
    STAGES stages in quadrature."""
    for name in ("rdiff_k", "fpole_mhz", "vn_uv"):
        if not found.get(name, 0) > 0:
            raise JitterError(f"noise figure {name} missing or not positive")
    if not current_ua > 0:
        raise JitterError("output-referred jitter needs a positive current")
    kelvin = temp_c + 273.15
    c_l = 2 / (2 * math.pi * found["rdiff_k"] * 1e3 * found["fpole_mhz"] * 1e6)
    f_noise = (found["vn_uv"] * 1e-6) ** 2 / (2 * BOLTZMANN * kelvin / c_l)
    stage = math.sqrt(2 * BOLTZMANN * kelvin * c_l * f_noise) / (current_ua * 1e-6) * 1e12
    return {"cl_ff": c_l * 1e15, "f_noise": f_noise, "stage_ps": stage,
            "line_ps": stage * math.sqrt(stages)}


def cmd_noise(args, table):
    """Output-referred estimate at each corner of --locks, with the tail
    current at the crossing from the crossing.csv beside --sources."""
    if not args.sources:
        raise JitterError("noise needs --sources (for the crossing currents)")
    locks = parse_locks(args.locks, table)
    try:
        crossing = ch.read_csv(args.sources.parent / "crossing.csv")
    except ch.SweepError as error:
        raise JitterError(str(error)) from None
    netlists = netlists_for(args.netlists, args.out / "netlists")
    rows, errors = [], []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {}
        for name, vctrl in locks.items():
            text = bench_deck(NOISE, table[name], netlists, {"vctrl": f"{vctrl:.4f}"})
            futures[name] = pool.submit(run, args.out / name, text, read_noise)
        for name, future in futures.items():
            held = [r for r in crossing if r["corner"] == name and r["edge"] == STATIC_EDGE]
            if not held:
                errors.append(f"{name}: no crossing current")
                continue
            current = float(held[0]["in_ua"])
            found = future.result()
            rows.append(dict(corner=name, tail_ua=current, **found,
                             **output_referred(found, table[name]["temp"], current)))
    ch.write_csv(args.out / "noise.csv", rows)
    ch.show(rows)
    return errors


def hand_line_jitter(rows, stage_ns, stages=STAGES):
    """Line jitter (ps) by hand from the tails' white densities: each output
    slews on its tail's current I for about one stage delay tau, so its
    crossing moves by sqrt(S tau / 2) / I; the differential crossing takes
    the mean of the two outputs' moves, and STAGES stages add in
    quadrature. The switches (cascodes on their tails) and keepers are left
    out."""
    tails = {r["source"]: r for r in rows if r["source"] in ("ntail", "ptail")}
    if set(tails) != {"ntail", "ptail"} or not stage_ns > 0:
        raise JitterError("hand jitter needs the n and p tails' rows and a positive stage delay")
    tau = stage_ns * 1e-9
    moves = []
    for row in tails.values():
        current = abs(float(row["id_ua"])) * 1e-6
        if not current > 0:
            raise JitterError(f"{row['source']}: no current")
        moves.append(math.sqrt(float(row["s_white"]) * tau / 2) / current)
    stage = 0.5 * math.sqrt(sum(m * m for m in moves))
    return stage * math.sqrt(stages) * 1e12


def read_crossing(path):
    """{corner: {edge: (inp, inn, cross)}} from the crossing.csv of size."""
    found = {}
    try:
        for r in ch.read_csv(path):
            found.setdefault(r["corner"], {})[r["edge"]] = (float(r["inp_v"]), float(r["inn_v"]),
                                                             float(r["cross_v"]))
    except (ch.SweepError, KeyError, ValueError) as error:
        raise JitterError(f"{path}: crossing levels cannot be read ({error})") from None
    return found


def cmd_static(args, table):
    """Static test at each corner of --corners: the held cell's output
    variances in a transient with its sources against .noise over the band."""
    if not args.sources:
        raise JitterError("static needs --sources")
    rows = sized_for(read_rows(args.sources), args.step)
    levels = read_crossing(args.sources.parent / "crossing.csv")
    locks = parse_locks(args.locks, table)
    netlists = netlists_for(args.netlists, args.out / "netlists")
    seeds = list(range(SEED, SEED + args.seeds))
    results, errors = [], []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {}
        for name in args.corner_list:
            mine = [r for r in rows if r["corner"] == name]
            if not mine or STATIC_EDGE not in levels.get(name, {}) or name not in locks:
                raise JitterError(f"{name}: no sources, crossing level or lock point")
            futures[name] = static_runs(name, table[name], netlists, mine, levels[name][STATIC_EDGE],
                                        locks[name], args.out, pool, args.scale, seeds, args.step)
        for name, (noise, trans) in futures.items():
            noise = noise.result()
            trans = {seed: future.result() for seed, future in trans.items()}
            cpu = sum(ch.cpu_seconds(args.out / name / "static_tran" / f"seed_{seed}") for seed in seeds)
            for out in ("outp", "outn"):
                ratios = [trans[seed]["variance"][out] / noise["variance"][out] for seed in seeds]
                tran_v2 = float(np.mean([trans[seed]["variance"][out] for seed in seeds]))
                ratio = tran_v2 / noise["variance"][out]
                met = within(ratio, STATIC_TOL)
                results.append({"corner": name, "output": out, "nt_ps": args.step * 1e12, "runs": len(seeds),
                                "noise_v2": noise["variance"][out], "tran_v2": tran_v2, "ratio": ratio,
                                "ratio_low": min(ratios), "ratio_high": max(ratios), "met": int(met),
                                "cpu_s": cpu, "sim_ns": sum(trans[seed]["sim_ns"] for seed in seeds)})
                if not met:
                    errors.append(f"{name}/{out}: transient variance {ratio:.3f} of the .noise "
                                  f"variance, outside 1 +- {STATIC_TOL:g}")
    ch.write_csv(args.out / "static.csv", results)
    ch.show(results)
    return errors


COMMANDS = {"size": cmd_size, "line": cmd_line, "density": cmd_density, "static": cmd_static,
            "noise": cmd_noise, "summary": cmd_summary}


if __name__ == "__main__":
    sys.exit(main())
