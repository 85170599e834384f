import math
from dataclasses import dataclass

# LAYERS
# GDS layer and datatype of what the generators draw, after the kit's layer map.
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "EmWind": (33, 0),
    "TRANS": (26, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Substrate": (40, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "PolyRes": (128, 0),
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "TopMetal2.pin": (134, 2),
    "TopMetal2.text": (134, 25),
    "IND": (27, 0),
    "IND.pin": (27, 2),
    "IND.text": (27, 25),
    "TEXT": (63, 0),
    "PWell.block": (46, 21),
    "Activ.nofill": (1, 23),
    "GatPoly.nofill": (5, 23),
    "Metal1.nofill": (8, 23),
    "Metal2.nofill": (10, 23),
    "Metal3.nofill": (30, 23),
    "Metal4.nofill": (50, 23),
    "Metal5.nofill": (67, 23),
    "TopMetal1.nofill": (126, 23),
    "TopMetal2.nofill": (134, 23),
}

# Routing stack from the bottom: each metal and the via above it.
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# DESIGN RULES
# Values in um from the SG13G2 layout rules, as the kit's PCell library carries them.
GRID = 0.005


@dataclass(frozen=True)
class MetalRule:
    width: float  # minimum width
    space: float  # minimum space


@dataclass(frozen=True)
class ViaRule:
    size: float  # square cut
    space: float  # cut to cut
    enclosure_below: float
    enclosure_above: float
    array_space: float = 0.0  # cut to cut in an array of more than three rows and columns


METAL_RULES = {
    "Metal1": MetalRule(0.16, 0.18),
    "Metal2": MetalRule(0.20, 0.21),
    "Metal3": MetalRule(0.20, 0.21),
    "Metal4": MetalRule(0.20, 0.21),
    "Metal5": MetalRule(0.20, 0.21),
    "TopMetal1": MetalRule(1.64, 1.64),
    "TopMetal2": MetalRule(2.00, 2.00),
}


@dataclass(frozen=True)
class WideSpaceRule:
    name: str
    width: float  # one of the two lines wider than this
    run: float  # over a parallel run longer than this
    space: float


# Spaces beside wide lines. TM2.bR is a recommended rule, which the project keeps as a hard one.
WIDE_SPACE_RULES = {
    "Metal1": (WideSpaceRule("M1.e", 0.30, 1.0, 0.22), WideSpaceRule("M1.f", 10.0, 10.0, 0.60)),
    **{metal: (WideSpaceRule(f"M{metal[-1]}.e", 0.39, 1.0, 0.24), WideSpaceRule(f"M{metal[-1]}.f", 10.0, 10.0, 0.60))
       for metal in ("Metal2", "Metal3", "Metal4", "Metal5")},
    "TopMetal2": (WideSpaceRule("TM2.bR", 5.0, 50.0, 5.0),),
}

# Enclosures are the larger two-side values, so a square landing passes on every side.
VIA_RULES = {
    "Via1": ViaRule(0.19, 0.22, 0.05, 0.05, 0.29),
    "Via2": ViaRule(0.19, 0.22, 0.05, 0.05, 0.29),
    "Via3": ViaRule(0.19, 0.22, 0.05, 0.05, 0.29),
    "Via4": ViaRule(0.19, 0.22, 0.05, 0.05, 0.29),
    "TopVia1": ViaRule(0.42, 0.42, 0.10, 0.42),
    "TopVia2": ViaRule(0.90, 1.06, 0.50, 0.50),
}

CMIM_PLATE_MARGIN = 0.6  # Metal5 bottom plate beyond its MIM, as the cmim PCell draws it

CONTACT = ViaRule(0.16, 0.18, 0.07, 0.07, 0.20)  # Cont on Activ and under Metal1
ACTIV_WIDTH = 0.15
ACTIV_SPACE = 0.21
PSD_ENCLOSURE = 0.03  # pSD around a p+ tap, as the kit's ptap1 draws it
PSD_SPACE = 0.31

# CURRENT LIMITS
# SG13G2 Process Specification, section 2.15 (Maximum Current Densities), 11 years at 105 C.
# A line of a lower metal at or under its narrow-line width carries a fixed current instead.
CURRENT_DENSITY_MA_PER_UM = {
    "Metal1": 1.0,
    "Metal2": 2.0,
    "Metal3": 2.0,
    "Metal4": 2.0,
    "Metal5": 2.0,
    "TopMetal1": 15.0,
    "TopMetal2": 16.0,
}

NARROW_LINE = {  # layer: (widest narrow line in um, its current in mA)
    "Metal1": (0.36, 0.36),
    "Metal2": (0.30, 0.6),
    "Metal3": (0.30, 0.6),
    "Metal4": (0.30, 0.6),
    "Metal5": (0.30, 0.6),
}

CURRENT_PER_CUT_MA = {
    "Cont": 0.3,
    "Via1": 0.4,
    "Via2": 0.4,
    "Via3": 0.4,
    "Via4": 0.4,
    "TopVia1": 1.4,
    "TopVia2": 10.0,
}

# Section 2.8 (Rppd) of the same document.
RPPD_MA_PER_UM = 1.2
RPPD_SHEET_OHM = 260.0
RPPD_END_OHM_UM = 35.0  # metal-to-body resistance of one end

# Section 3.1 (npn13g2): collector current of one 0.07 x 0.9 um emitter.
NPN13G2_ICMAX_MA = 3.5

# Section 2.12 (MIM Capacitor).
CMIM_FF_PER_UM2 = 1.5
CMIM_AF_PER_UM = 40.0


# RESISTANCE
# SG13G2 Process Specification, sections 2.13 and 2.14, typical values: ohm a square and ohm a cut.
SHEET_OHM = {
    "Metal1": 0.110,
    "Metal2": 0.088,
    "Metal3": 0.088,
    "Metal4": 0.088,
    "Metal5": 0.088,
    "TopMetal1": 0.018,
    "TopMetal2": 0.011,
}

# Section 2.13, temperature coefficients of the sheet resistances, ppm/K about T0 = 27 C. The via
# resistances have no coefficient there and get none.
SHEET_TC_PPM = {
    "Metal1": 3400.0,
    "Metal2": 3500.0,
    "Metal3": 3500.0,
    "Metal4": 3500.0,
    "Metal5": 3500.0,
    "TopMetal1": 3700.0,
    "TopMetal2": 3800.0,
}
T0_C = 27.0

# Section 2.13, substrate resistivity RSBLK.
SUBSTRATE_OHM_CM = 50.0

CUT_OHM = {
    "Cont": 17.0,
    "Via1": 9.0,
    "Via2": 9.0,
    "Via3": 9.0,
    "Via4": 9.0,
    "TopVia1": 2.2,
    "TopVia2": 1.1,
}


# PHYSICS
MU0 = 4e-7 * math.pi  # H/m
EPS0 = 8.8541878128e-12  # F/m


def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 6)


def space(layer: str, width: float, run: float) -> float:
    """Least space beside a line of this width over a parallel run of this length."""
    needed = METAL_RULES[layer].space
    for rule in WIDE_SPACE_RULES.get(layer, ()):
        if width > rule.width + 1e-9 and run > rule.run + 1e-9:
            needed = max(needed, rule.space)
    return needed


def line_capacity_ma(layer: str, width: float) -> float:
    """Current in mA that a line of this width may carry."""
    if width < METAL_RULES[layer].width - 1e-9:
        return 0.0
    narrow = NARROW_LINE.get(layer)
    if narrow and width <= narrow[0] + 1e-9:
        return narrow[1]
    return CURRENT_DENSITY_MA_PER_UM[layer] * width


def width_for_current(layer: str, current_ma: float) -> float:
    """Narrowest width on the grid that carries current_ma."""
    width = METAL_RULES[layer].width
    if line_capacity_ma(layer, width) >= current_ma:
        return width
    needed = current_ma / CURRENT_DENSITY_MA_PER_UM[layer]
    narrow = NARROW_LINE.get(layer)
    if narrow:
        needed = max(needed, narrow[0] + GRID)
    return round(math.ceil(needed / GRID - 1e-6) * GRID, 6)


# STACK
# SG13G2 Process Specification, section 2.16 (Layer Thickness Values), targets in um. Over field
# the stack starts on the shallow trench oxide, so heights count from the silicon under it.
METAL_THICKNESS_UM = {
    "Metal1": 0.42,
    "Metal2": 0.49,
    "Metal3": 0.49,
    "Metal4": 0.49,
    "Metal5": 0.49,
    "TopMetal1": 2.0,
    "TopMetal2": 3.0,
}

ISOLATOR_BELOW_UM = {  # oxide under each metal, from the metal or field below
    "Metal1": 0.40 + 0.64,  # shallow trench and ILD0 to Activ
    "Metal2": 0.54,
    "Metal3": 0.54,
    "Metal4": 0.54,
    "Metal5": 0.54,
    "TopMetal1": 0.85,
    "TopMetal2": 2.8,
}

# Section 2.17 (Parasitic Capacitances), aF/um2.
TOPMETAL2_TOPMETAL1_AF_PER_UM2 = 13.0


def metal_bottom_um(metal: str) -> float:
    """Height of a metal's underside above the substrate silicon under field oxide."""
    height = 0.0
    for layer in METALS:
        height += ISOLATOR_BELOW_UM[layer]
        if layer == metal:
            return round(height, 6)
        height += METAL_THICKNESS_UM[layer]
    raise KeyError(metal)


def oxide_permittivity() -> float:
    """Relative permittivity of the top oxide, from the TopMetal2 to TopMetal1 area capacitance."""
    return TOPMETAL2_TOPMETAL1_AF_PER_UM2 * 1e-18 / 1e-12 * ISOLATOR_BELOW_UM["TopMetal2"] * 1e-6 / 8.8541878128e-12
