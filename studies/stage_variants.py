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


# ============================================================================
# Second sizing
# ============================================================================

def unit(name, w, l):
    """Unit size of parameter set NAME set to W x L um."""
    def change(root):
        path = root / f"{name}.yaml"
        lines = path.read_text().splitlines()
        found = [k for k, line in enumerate(lines) if line.startswith("unit:")]
        if len(found) != 1:
            raise SystemExit(f"stage_variants: {path} holds no single unit line")
        lines[found[0]] = f"unit: {{w: {w}, l: {l}}}"
        path.write_text("\n".join(lines) + "\n")
    change.__name__ = f"unit_{name}"
    return change


def pattern(name, rows):
    """Pattern of parameter set NAME set to ROWS, given on one line."""
    def change(root):
        path = root / f"{name}.yaml"
        lines = path.read_text().splitlines()
        found = [k for k, line in enumerate(lines) if line.startswith("pattern:")]
        if len(found) != 1 or lines[found[0]].strip() == "pattern:":
            raise SystemExit(f"stage_variants: {path} holds no one-line pattern")
        lines[found[0]] = f"pattern: [{', '.join(rows)}]"
        path.write_text("\n".join(lines) + "\n")
    change.__name__ = f"pattern_{name}"
    return change


def tail_row(tails, keepers=0):
    """One row of TAILS tail units with KEEPERS keeper-tail units spread
    through its middle, symmetric about its centre."""
    if keepers == 0:
        return "T" * tails
    gaps = keepers - 1
    inner = "K" + "TK" * gaps
    side = tails - gaps
    if side < 0 or side % 2:
        raise SystemExit(f"stage_variants: {tails} tail and {keepers} keeper units make no symmetric row")
    return "T" * (side // 2) + inner + "T" * (side // 2)


# Tails of 1 um x 1.5 um n units and 2 um x 1.5 um p units, each copying a
# reference unit of its own size, so that the tails run at a gm / I of
# about 7.5 /V (n) and 6.8 /V (p) at 5 uA and 2.5 uA a unit.
STRONG_TAILS = [
    unit("tincap_delay_ntail", 1.0, 1.5),
    unit("tincap_bias_nref", 1.0, 1.5),
    unit("tincap_delay_ptail", 2.0, 1.5),
    unit("tincap_bias_pref", 2.0, 1.5),
]


def scaled(n_tail=16, keeper=3, p_tail=32, bank=10.9):
    """The plan's third measured cell as rebuilt here: strong tails, every
    width of the first cell times 1.455 (pairs widened to 5.8 um first)."""
    return STRONG_TAILS + [
        pattern("tincap_delay_ntail", [tail_row(n_tail, keeper)]),
        pattern("tincap_delay_ptail", ["T" * p_tail]),
        unit("tincap_delay_npair", 5.8, 0.5),
        unit("tincap_delay_ppair", 5.8, 0.35),
        unit("tincap_delay_nkeeper", 0.73, 0.35),
        unit("tincap_delay_pkeeper", 0.61, 0.35),
        unit("tincap_varbank", bank, 0.5),
    ]


VARIANTS.update({
    "scaled":        scaled(),
    "scaled_pairs2": scaled() + [unit("tincap_delay_npair", 2.0, 0.5), unit("tincap_delay_ppair", 2.0, 0.35)],
})


def pairs(n_width, p_width):
    """n pair units of N_WIDTH x 0.5 um and p pair units of P_WIDTH x 0.35 um."""
    return [unit("tincap_delay_npair", n_width, 0.5), unit("tincap_delay_ppair", p_width, 0.35)]


def currents(n_tail, keeper, p_tail):
    """N_TAIL n tail units with KEEPER keeper-tail units, and P_TAIL p tail units."""
    return [pattern("tincap_delay_ntail", [tail_row(n_tail, keeper)]),
            pattern("tincap_delay_ptail", ["T" * p_tail])]


VARIANTS.update({
    "b1_n90_p55":     scaled() + currents(18, 1, 22),
    "c1_pairs_2_4":   scaled() + pairs(2.0, 4.0),
    "c2_n90_p60":     scaled() + pairs(2.0, 4.0) + currents(18, 1, 24),
    "c3_n90_p60_k3":  scaled() + pairs(2.0, 4.0) + currents(18, 3, 24),
    "c4_n3_n90_p60":  scaled() + pairs(3.0, 4.0) + currents(18, 1, 24),
})

VARIANTS.update({
    "c5_mid_pairs":   scaled() + pairs(4.0, 5.0) + currents(18, 3, 26),
    "c6_mid_small":   scaled(bank=10.0) + pairs(4.0, 5.0) + currents(18, 3, 26),
})

# c5 with every width and the current scaled by 1.09, to 45 uA at the tt
# lock point
VARIANTS.update({
    "c7_mid_45ua":    STRONG_TAILS + currents(20, 3, 28) + pairs(4.4, 5.4) + [
        unit("tincap_delay_nkeeper", 0.8, 0.35),
        unit("tincap_delay_pkeeper", 0.66, 0.35),
        unit("tincap_varbank", 11.9, 0.5),
    ],
})

# c7 with the p tail back to 26 units and 10 um varactor units: c7 read
# 45.3 uA at the tt lock point and 17.3 ns at the fast corner's floor
VARIANTS.update({
    "c8_mid_centred": STRONG_TAILS + currents(20, 3, 26) + pairs(4.4, 5.4) + [
        unit("tincap_delay_nkeeper", 0.8, 0.35),
        unit("tincap_delay_pkeeper", 0.66, 0.35),
        unit("tincap_varbank", 10.0, 0.5),
    ],
})

# c8 read 16.17 ns at the fast corner's floor; 9.7 um varactor units
VARIANTS.update({
    "c9_chosen": STRONG_TAILS + currents(20, 3, 26) + pairs(4.4, 5.4) + [
        unit("tincap_delay_nkeeper", 0.8, 0.35),
        unit("tincap_delay_pkeeper", 0.66, 0.35),
        unit("tincap_varbank", 9.7, 0.5),
    ],
})

# Attempts at the n tail's margin at ss_1v14_85c (c9 sits 7 mV to 9 mV below
# Vdsat there). The tail node is the n pair's gate level less its Vgs, so a
# pair of larger W/L raises it by the fall of its overdrive. Hand estimate,
# square law at 50 uA a side with u Cox about 250 uA/V2: Vov 0.21 V at
# 4.4/0.5, 0.19 V at 5.5/0.5, 0.18 V at 4.4/0.35 and 0.17 V at 6.6/0.5, so
# +20 mV, +30 mV and +36 mV at the tail. The wider pairs add 1.1 um2 and
# 2.2 um2 of gate a side (two units), about 6 fF and 12 fF at 2/3 of
# 8.4 fF/um2; the varactor units (four a side) lose 1.0 um2 and 2.0 um2 a
# side, 8 fF and 17 fF at the varactors' top capacitance, so that the fast
# corner's longest delay stays under its ceiling. The 0.35 um pair has
# 0.66 um2 less gate a side and keeps the bank.
VARIANTS.update({
    "c10_npair_5p5":  VARIANTS["c9_chosen"] + [unit("tincap_delay_npair", 5.5, 0.5),
                                               unit("tincap_varbank", 9.2, 0.5)],
    "c11_npair_l035": VARIANTS["c9_chosen"] + [unit("tincap_delay_npair", 4.4, 0.35)],
    "c12_npair_6p6":  VARIANTS["c9_chosen"] + [unit("tincap_delay_npair", 6.6, 0.5),
                                               unit("tincap_varbank", 8.7, 0.5)],
})

# Third attempt at the spacing budget (worst adjacent spacing's 3 sigma at
# most 45 ps): c9 with every width and both tails' unit counts times 1.6, so
# that the delay and the lock point stay and every device's area grows 1.6
# times. Hand estimate: each group's delay mismatch goes as 1 / sqrt(area),
# so the stage sigma falls from 16.87 ps to 16.87 / sqrt(1.6) = 13.3 ps and
# the worst spacing's 3 sigma from 53.5 ps to about 42 ps, at 1.6 times the
# current, about 71 uA per cell at the tt lock point. The keeper tail goes
# from three units to five (4.8) so that its row stays symmetric. Measured,
# it locks lower (0.4693 V at tt) and reads 49.9 ps (delay-cell datasheet,
# section 7).
VARIANTS.update({
    "c13_scaled_1p6": STRONG_TAILS + currents(32, 5, 42) + pairs(7.04, 8.64) + [
        unit("tincap_delay_nkeeper", 1.28, 0.35),
        unit("tincap_delay_pkeeper", 1.06, 0.35),
        unit("tincap_varbank", 15.5, 0.5),
    ],
})
