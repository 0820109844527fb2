# ----------------------------------------------------------------------------
# plot_delay.py   line delay against VCTRL per corner, as PNG
# ----------------------------------------------------------------------------
"""Plot points.csv of a line sweep (tincap.characterise line).

    python doc/plot_delay.py POINTS_CSV OUT_PNG [--title TEXT]

One curve per corner, with the period T and the line range budget marked.
"""

import argparse
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

PERIOD = 10.0


def read(path):
    curves = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row.get("condition", "nominal") != "nominal":
                continue
            curves.setdefault(row["corner"], []).append(
                (float(row["vctrl_v"]), float(row["line_delay_ns"])))
    if not curves:
        raise SystemExit(f"plot_delay: {path}: no points")
    return {name: sorted(points) for name, points in curves.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_delay")
    parser.add_argument("points")
    parser.add_argument("out")
    parser.add_argument("--title", default="Eight-cell line delay against VCTRL")
    args = parser.parse_args(argv)

    curves = read(args.points)
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for name, points in curves.items():
        axes.plot(*zip(*points), marker="o", markersize=3, label=name)
    axes.axhline(PERIOD, color="black", linewidth=0.8)
    axes.axhline(0.85 * PERIOD, color="grey", linestyle=":", linewidth=0.8)
    axes.axhline(1.8 * PERIOD, color="grey", linestyle=":", linewidth=0.8)
    axes.axhline(1.1 * PERIOD, color="grey", linestyle=":", linewidth=0.8)
    axes.axhspan(1.15 * PERIOD, 1.6 * PERIOD, color="grey", alpha=0.15)
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("TAP8 - TAP0 (ns)")
    axes.set_title(args.title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(pathlib.Path(args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
