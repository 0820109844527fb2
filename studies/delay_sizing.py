# ----------------------------------------------------------------------------
# delay_sizing.py   delay-cell sizing variants swept on the schematic
# ----------------------------------------------------------------------------
"""Sweep delay-cell sizing variants on the schematic netlist.

    python studies/delay_sizing.py --out DIR [--variants a,b] [--jobs N]

Each variant edits the built schematic netlists of tincap_delay_cell and
tincap_varbank (varactor unit width, diode and cross-coupled load counts)
and runs the line bench at VCTRL = 0, the pump floor (0.2 V), 0.6 V and VDD
at every corner. Dummy devices (every terminal on one net, or varactor gate
and well on one net) are left out to halve the run time; they carry no
signal, and the line bench holds VCTRL and the supplies on ideal sources.
DIR/sizing.csv gets one row per variant, corner and point; a point where the
line stopped passing edges is written with its delay empty.
"""

import argparse
import csv
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tincap import characterise as ch  # noqa: E402

SPICE  = ROOT / "build/spice"
LEVELS = (0.0, 0.2, 0.6, None)

# name: (varactor unit W in um, diode units per side, cross-coupled units per side)
VARIANTS = {
    "w5_6d4x": (5.0, 6, 4),
    "w3_6d4x": (3.0, 6, 4),
    "w4_6d4x": (4.0, 6, 4),
    "w4_7d3x": (4.0, 7, 3),
    "w5_8d4x": (5.0, 8, 4),
    "w6_8d4x": (6.0, 8, 4),
}


# ============================================================================
# Netlist variants
# ============================================================================

def dummy(line):
    fields = line.split()
    if not fields or fields[0][0] not in "Xx" or "sky130_fd_pr" not in line:
        return False
    nodes = [f for f in fields[1:] if "=" not in f and not f.startswith("sky130")]
    return len(set(nodes)) == 1 or ("cap_var" in line and nodes[0] == nodes[1])


def load_line(name, drain, gate):
    return f"Xvar_{name} {drain} {gate} VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.35"


def variant(folder, width, diodes, cross):
    cell = (SPICE / "tincap_delay_cell.spice").read_text().splitlines()
    bank = (SPICE / "tincap_varbank.spice").read_text().replace("w=5 l=0.5", f"w={width:g} l=0.5")
    kept = [line for line in cell if not dummy(line) and "pfet_01v8_lvt" not in line]
    loads = []
    for side, other in (("OUTP", "OUTN"), ("OUTN", "OUTP")):
        loads += [load_line(f"{side}_d{k}", side, side) for k in range(diodes)]
        loads += [load_line(f"{side}_x{k}", side, other) for k in range(cross)]
    body = kept[:-1] + loads + kept[-1:]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell.spice").write_text("\n".join(body) + "\n")
    (folder / "bank.spice").write_text("\n".join(l for l in bank.splitlines() if not dummy(l)) + "\n")
    return [folder / "cell.spice", folder / "bank.spice"]


# ============================================================================
# Sweep
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="delay_sizing")
    parser.add_argument("--out", required=True, type=pathlib.Path)
    parser.add_argument("--variants", default=",".join(VARIANTS))
    parser.add_argument("--jobs", type=int, default=7)
    args = parser.parse_args(argv)

    table = ch.corners()
    rows, status = [], 0
    for name in args.variants.split(","):
        width, diodes, cross = VARIANTS[name]
        netlists = variant(args.out / name / "netlist", width, diodes, cross)
        tasks = []
        for corner, setting in table.items():
            for level in LEVELS:
                value = setting["vdd"] if level is None else level
                tasks.append((corner, f"vctrl_{value:.3f}", {"vctrl": f"{value:.4f}"}))
        found, errors = ch.sweep(netlists, args.out / name, tasks, args.jobs)
        for corner in table:
            for point in found.get(corner, []):
                rows.append(dict(variant=name, corner=corner, vctrl_v=point["vctrl_v"],
                                 line_delay_ns=point["line_delay_ns"], swing_v=point["swing_v"]))
        for error in errors:
            if not error.stalled:
                print(f"delay_sizing: {name}: {error}", file=sys.stderr)
                status = 1
            rows.append(dict(variant=name, corner=error.corner, vctrl_v=float(error.label.split("_")[1]),
                             line_delay_ns="", swing_v=""))
        print(f"delay_sizing: {name} done, {len(errors)} points stalled or failed")
    rows.sort(key=lambda r: (r["variant"], r["corner"], r["vctrl_v"]))
    with open(args.out / "sizing.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return status


if __name__ == "__main__":
    sys.exit(main())
