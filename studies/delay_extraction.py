# ----------------------------------------------------------------------------
# delay_extraction.py   load of delay-cell layout variants after extraction
# ----------------------------------------------------------------------------
"""Extract delay-cell layout variants and measure their output load.

    python studies/delay_extraction.py --out DIR [--variants a,b]

Each variant is a copy of the tracked sources under DIR/NAME with its
parameter edits applied. The copy is built with this checkout's tincap
package, extracted by signoff, and the noise deck gives C_L per side at tt,
VCTRL = VDD and 0.2 V, for the schematic and the extracted netlist.
DIR/extraction.csv holds one row per variant, netlist and VCTRL, and the
summed wiring capacitance on OUTP and OUTN.
"""

import argparse
import csv
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tincap import characterise as ch  # noqa: E402

BANK_DL = """# tincap_varbank_dl: smaller varactor bank for the delay cell
cell: tincap_varbank_dl
generator: varactor_bank
unit: {w: 3.0, l: 0.5}
pattern:
  - ABBA
  - BAAB
dummy_ring: 1
guard_ring: {type: ptap, width: 0.41}
tap_pitch: 0.5
nets: {A: OUTP, B: OUTN, D: VCTRL}
"""

CELL_DL = """
[[cell]]
name       = "tincap_varbank_dl"
ports      = "OUTP OUTN VCTRL VSS"
parasitics = "c"
"""


def edit(path, old, new):
    text = path.read_text()
    if old not in text:
        raise SystemExit(f"delay_extraction: {path} holds no '{old.strip()}' to edit")
    path.write_text(text.replace(old, new))


def small_pair(root):
    edit(root / "params/tincap_delay_pair.yaml", "pattern: [ABBA, BAAB]", "pattern: [AB, BA]")


def small_bank(root):
    (root / "params/tincap_varbank_dl.yaml").write_text(BANK_DL)
    edit(root / "params/tincap_delay_cell.yaml", "banks: [tincap_varbank, tincap_varbank]\n",
         "banks: [tincap_varbank_dl, tincap_varbank_dl]\n")
    path = root / "signoff/tincap.toml"
    path.write_text(path.read_text() + CELL_DL)


VARIANTS = {
    "as_drawn": [],
    "pair_2": [small_pair],
    "bank_w3": [small_bank],
    "pair_2_bank_w3": [small_pair, small_bank],
}


# ============================================================================
# One variant
# ============================================================================

def copy_sources(root):
    if root.exists():
        shutil.rmtree(root)
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True)
    for name in files.stdout.split():
        target = root / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)


def wiring(netlist, net):
    total = 0.0
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("c") and net in fields[1:3]:
            total += float(fields[3])
    return total * 1e15


def measure(name, edits, out):
    root = out / name
    copy_sources(root)
    for edit in edits:
        edit(root)
    params = sorted(str(p.relative_to(root)) for p in (root / "params").glob("*.yaml"))
    subprocess.run([sys.executable, "-m", "tincap.build", "--out", "build"] + params,
                   cwd=root, check=True, capture_output=True)
    subprocess.run(["signoff", "extract", "signoff/tincap.toml", "tincap_delay_cell"],
                   cwd=root, check=True, capture_output=True)
    extracted = root / "build/extracted/tincap_delay_cell.spice"
    bank = "tincap_varbank_dl" if small_bank in edits else "tincap_varbank"
    netlists = {
        "schematic": [root / "build/spice/tincap_delay_cell.spice", root / f"build/spice/{bank}.spice"],
        "extracted": [extracted],
    }
    rows = []
    for kind, files in netlists.items():
        tasks = [("tt", f"vctrl_{v}", {"vctrl": v}) for v in ("1.2000", "0.2000")]
        found, errors = ch.sweep(files, root / "noise" / kind, tasks, 2, ch.NOISE, ch.read_noise)
        if errors:
            raise ch.SweepError(f"{name} {kind}: {errors[0]}")
        for point in found["tt"]:
            rows.append(dict(variant=name, netlist=kind, vctrl_v=float(point["label"].split("_")[1]),
                             cl_ff=ch.noise_summary(point, 27.0)["cl_ff"],
                             outp_wiring_ff=wiring(extracted, "OUTP"),
                             outn_wiring_ff=wiring(extracted, "OUTN")))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="delay_extraction")
    parser.add_argument("--out", required=True, type=pathlib.Path)
    parser.add_argument("--variants", default=",".join(VARIANTS))
    args = parser.parse_args(argv)

    rows = []
    for name in args.variants.split(","):
        rows += measure(name, VARIANTS[name], args.out)
        print(f"delay_extraction: {name} done")
    args.out.mkdir(parents=True, exist_ok=True)
    with open(args.out / "extraction.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({k: (f"{v:.4g}" if isinstance(v, float) else v) for k, v in row.items()})
    for row in rows:
        print("  ".join(f"{k}={v:.4g}" if isinstance(v, float) else f"{k}={v}" for k, v in row.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
