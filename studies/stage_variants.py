# ----------------------------------------------------------------------------
# stage_variants.py   edits of the delay stage's parameter sets
# ----------------------------------------------------------------------------
"""Variants of the delay stage for the stage study.

VARIANTS maps a name to a list of edits. Each edit is called with the
folder that holds copies of the parameter sets and changes them in place,
most simply with edit().
"""


def edit(path, old, new):
    """Replace OLD by NEW in the file PATH; a file without OLD is refused."""
    text = path.read_text()
    if old not in text:
        raise SystemExit(f"stage_variants: {path} holds no '{old.strip()}' to edit")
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
    for name in ("tincap_delay_ntail", "tincap_bias_nref", "tincap_delay_ptail", "tincap_bias_pref"):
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
