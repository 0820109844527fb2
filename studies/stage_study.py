# ----------------------------------------------------------------------------
# stage_study.py   keeper and tail variants of the complementary stage
# ----------------------------------------------------------------------------
"""Line delay, crossing and settling of delay-stage variants on the schematic.

    python studies/stage_study.py --out DIR [--variants a,b] [--jobs N]

Each variant edits copies of the delay cell's parameter sets under
DIR/NAME, builds them with this checkout's tincap package, and runs the
line bench at tt and ss_1v14_85c at the pump floor, 0.45 V and VDD, at the
nominal reference. DIR/study.csv holds one row per variant, corner and
VCTRL.
"""

import argparse
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tincap import characterise as ch  # noqa: E402

SETS = ["tincap_delay_cell", "tincap_delay_ntail", "tincap_delay_npair", "tincap_delay_nkeeper",
        "tincap_delay_pkeeper", "tincap_delay_ppair", "tincap_delay_ptail", "tincap_varbank",
        "tincap_bias", "tincap_bias_nref", "tincap_bias_pref", "tincap_bias_nfilter",
        "tincap_bias_pfilter", "tincap_bias_ncap", "tincap_bias_pcap"]
NETLISTS = ["tincap_delay_cell", "tincap_varbank", "tincap_bias_ncap", "tincap_bias_pcap", "tincap_bias"]
CORNERS = ("tt", "ss_1v14_85c")
LEVELS = (0.2, 0.45, None)


def edit(path, old, new):
    text = path.read_text()
    if old not in text:
        raise SystemExit(f"stage_study: {path} holds no '{old.strip()}' to edit")
    path.write_text(text.replace(old, new))


def tails(units):
    """Both tails with an even number of UNITS n units (5 uA a unit; the p tail
    has two 2.5 uA units for each), the keeper tail kept."""
    def change(root):
        half = "T" * (units // 2)
        edit(root / "tincap_delay_ntail.yaml", "pattern: [TTTTTKTKTTTTT]", f"pattern: [{half}KK{half}]")
        edit(root / "tincap_delay_ptail.yaml", "pattern: [TTTTTTTTTTTTTTTTTTTTTT]", f"pattern: [{'T' * 2 * units}]")
    return change


def pkeeper(width):
    def change(root):
        edit(root / "tincap_delay_pkeeper.yaml", "unit: {w: 0.42, l: 0.35}", f"unit: {{w: {width}, l: 0.35}}")
    return change


def keeper_tail_4(root):
    """Keeper tail of four units (20 uA) instead of two."""
    edit(root / "tincap_delay_ntail.yaml", "pattern: [TTTTTKTKTTTTT]", "pattern: [TTKTTTKTKTTTKTT]")


def long_tails(root):
    """Tail and reference units of twice the length at half the width (the
    first sizing): higher Vdsat, the p tail leaves saturation at the crossing."""
    for name in ("tincap_delay_ntail", "tincap_bias_nref"):
        edit(root / f"{name}.yaml", "unit: {w: 4.0, l: 1.0}", "unit: {w: 2.0, l: 2.0}")
    for name in ("tincap_delay_ptail", "tincap_bias_pref"):
        edit(root / f"{name}.yaml", "unit: {w: 4.0, l: 1.0}", "unit: {w: 2.0, l: 2.0}")


def banks(width):
    def change(root):
        edit(root / "tincap_varbank.yaml", "unit: {w: 7.5, l: 0.5}", f"unit: {{w: {width}, l: 0.5}}")
    return change


VARIANTS = {
    "as_drawn":       [],
    "tails_12":       [tails(12)],
    "tails_10":       [tails(10)],
    "pkeeper_0.7":    [pkeeper(0.7)],
    "keeper_tail_4":  [keeper_tail_4],
    "long_tails":     [long_tails, pkeeper(0.7)],
    "banks_w5":       [banks(5.0)],
}


# ============================================================================
# One variant
# ============================================================================

def build(folder, changes):
    params = folder / "params"
    if params.exists():
        shutil.rmtree(params)
    params.mkdir(parents=True)
    for name in SETS:
        shutil.copy(ROOT / "params" / f"{name}.yaml", params)
    for change in changes:
        change(params)
    result = subprocess.run([sys.executable, "-m", "tincap.build", "--out", str(folder / "build"),
                             *[str(params / f"{name}.yaml") for name in SETS]],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"stage_study: {folder}: build failed\n{result.stderr}")
    return [folder / "build/spice" / f"{name}.spice" for name in NETLISTS]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="stage_study")
    parser.add_argument("--out", required=True, type=pathlib.Path)
    parser.add_argument("--variants", default=",".join(VARIANTS))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args(argv)
    table = ch.corners()
    rows, failed = [], []
    for name in [n for n in args.variants.split(",") if n]:
        if name not in VARIANTS:
            raise SystemExit(f"stage_study: unknown variant {name}")
        netlists = build(args.out / name, VARIANTS[name])
        tasks = []
        for corner in args.corners.split(","):
            for level in LEVELS:
                value = table[corner]["vdd"] if level is None else level
                tasks.append((corner, f"vctrl_{value:.3f}", {"vctrl": f"{value:.4f}"}))
        found, errors = ch.sweep(netlists, args.out / name / "runs", tasks, args.jobs)
        failed += [f"{name}: {e}" for e in errors]
        for corner in args.corners.split(","):
            for p in sorted(found.get(corner, []), key=lambda p: p["vctrl_v"]):
                rows.append({"variant": name, "corner": corner,
                             **{k: v for k, v in p.items() if not isinstance(v, list)}})
    ch.write_csv(args.out / "study.csv", rows)
    for row in rows:
        print(f"{row['variant']:14s} {row['corner']:12s} {row['vctrl_v']:.3f}  d {row['line_delay_ns']:.2f} ns  "
              f"cross {row['cross_level']:+.3f}  gap {row['rail_gap']:.3f}  odd-even {row['odd_even_ps']:.1f} ps  "
              f"{row['cell_ua']:.1f} uA")
    for error in failed:
        print(f"stage_study: {error}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
