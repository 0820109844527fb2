# ----------------------------------------------------------------------------
# tech.py   SKY130 layers and drawing rules
# ----------------------------------------------------------------------------
"""SKY130 GDS layers and the rule values the generators draw to.

Coordinates are integer nanometres. Every value is a multiple of the 5 nm
manufacturing grid. Rule names follow the SkyWater periphery rules.
"""

GRID = 5

# ============================================================================
# Layers (GDS layer, datatype)
# ============================================================================

LAYERS = {
    "nwell":    (64, 20),
    "diff":     (65, 20),
    "tap":      (65, 44),
    "poly":     (66, 20),
    "licon":    (66, 44),
    "npc":      (95, 20),
    "nsdm":     (93, 44),
    "psdm":     (94, 20),
    "li1":      (67, 20),
    "mcon":     (67, 44),
    "met1":     (68, 20),
    "via":      (68, 44),
    "met2":     (69, 20),
    "via2":     (69, 44),
    "met3":     (70, 20),
    "via3":     (70, 44),
    "met4":     (71, 20),
    "via4":     (71, 44),
    "met5":     (72, 20),
    "capm":     (89, 44),
    "lvtn":     (125, 44),
    "hvi":      (75, 20),
    "lvid":     (81, 60),
    "boundary": (235, 4),
}

# label and pin purposes of the routing layers
LABEL = {
    "li1":  (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
    "met5": (72, 5),
}
PIN = {
    "li1":  (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
    "met4": (71, 16),
    "met5": (72, 16),
}

METALS = ["li1", "met1", "met2", "met3", "met4", "met5"]

# supply that each guard-ring tap ties
RING_SUPPLY = {"ptap": "VSS", "ntap": "VDD"}

# ============================================================================
# Cuts: size, spacing, enclosure by the layer below and above
# ============================================================================
# Enclosures use the larger of the one-side and two-adjacent-side values on
# every side, so a cut is legal in any orientation.

CUTS = {
    # name      below    above   size  space  enc_below  enc_above
    "licon": ("tap",  "li1",  170,  170,  120,  80),
    "mcon":  ("li1",  "met1", 170,  190,  0,    60),
    "via":   ("met1", "met2", 150,  170,  85,   85),
    "via2":  ("met2", "met3", 200,  200,  85,   65),
    "via3":  ("met3", "met4", 200,  200,  90,   65),
}

# ============================================================================
# Widths and spacings
# ============================================================================

WIDTH = {
    "nwell": 840, "tap": 150, "poly": 150, "npc": 270, "nsdm": 380,
    "psdm": 380, "li1": 170, "met1": 140, "met2": 140, "met3": 300,
    "met4": 300, "capm": 1000,
}
SPACE = {
    "nwell": 1270, "tap": 270, "poly": 210, "npc": 270, "li1": 170,
    "met1": 140, "met2": 140, "met3": 300, "met4": 300,
}
MIN_AREA = {"li1": 56100, "met1": 83000, "met2": 67600, "met3": 240000, "met4": 240000}

# ============================================================================
# Device rules
# ============================================================================

POLY_LICON_ENC = 80        # licon.8a
NPC_LICON_ENC = 100        # licon.15
POLY_LICON_TO_TAP = 190    # licon.14
POLY_TAP_SPACE = 75        # poly.4
POLY_ENDCAP = 130          # poly.8
IMPLANT_TAP_ENC = 125      # nsd/psd.5
NWELL_NTAP_ENC = 180       # nwell.5
NWELL_PTAP_SPACE = 130     # difftap.9 (p+ tap to nwell)
VAR_TAP_OVERHANG = 250     # var.4
VAR_LICON_TO_GATE = 250    # licon.10
VAR_NWELL_POLY_ENC = 150   # varac.5
VAR_MIN_L = 180            # var.1
VAR_MIN_W = 1000           # var.2

CAPM_M3_ENC = 140          # capm.3
CAPM_VIA3_ENC = 140        # capm.4
CAPM_SPACE = 840           # capm.2a
CAPM_BOTTOM_SPACE = 1200   # capm.2b, between bottom plates
M3_TO_OTHER_CAPM = 1340    # Magic: metal3 to a MiM cap it does not enclose
VIA2_TO_CAPM = 200         # Magic measures its wider via2 contact, so 0.1 um reads short
MIM_MIN_W = 1000           # capm.1


def snap(value):
    """Round a length in nm to the manufacturing grid."""
    return int(round(value / GRID)) * GRID


def um(value):
    """Micrometres to grid-snapped nanometres."""
    return snap(value * 1000.0)
