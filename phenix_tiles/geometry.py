import math

import klayout.db as db

# NPN13G2
# Offsets in um from the origin of the kit's npn13G2 PCell, for Nx emitters at its 1.85 um step.
EMITTER_PITCH = 1.85


def npn_stretch(nx: int) -> float:
    return EMITTER_PITCH * (nx - 1)


def npn_outline(nx: int) -> tuple[float, float, float, float]:
    return -3.35, -3.33, 3.35 + npn_stretch(nx), 3.78


def collector_strip(nx: int) -> tuple[float, float]:
    return -0.925, 0.925 + npn_stretch(nx)  # Metal1, y 1.01 to 1.25


def base_strip(nx: int) -> tuple[float, float]:
    return -0.975, 0.975 + npn_stretch(nx)  # Metal1, y -1.26 to -1.02


COLLECTOR_Y = (1.01, 1.25)
BASE_Y = (-1.26, -1.02)
EMITTER_Y = (-0.785, 0.77)  # Metal2 plate over the emitter fingers, x as the collector strip

# RPPD
# Offsets from the origin of the kit's rppd PCell with b = 0, body along y.
RPPD_MARGIN = 0.2  # EXTBlock beyond the body on each side


def rppd_top_contact(width: float, length: float) -> tuple[float, float, float, float]:
    return 0.02, length + 0.13, width - 0.02, length + 0.43


def rppd_bottom_contact(width: float) -> tuple[float, float, float, float]:
    return 0.02, -0.43, width - 0.02, -0.13


def rppd_beside_npn(nx: int, width: float, length: float, gap: float) -> tuple[float, float]:
    """Origin of an rppd left of an npn13G2, its top contact level with the emitter plate."""
    return npn_outline(nx)[0] - gap - (width + RPPD_MARGIN), -0.28 - length


# OCTAGONAL SPIRAL
OCTAGON_TAN = math.tan(math.pi / 8)  # half a side over the apothem of a regular octagon


def spiral_outer_diameter(inner: float, width: float, spacing: float, turns: int) -> float:
    """Across flats, as the kit's LVS deck measures a spiral: d = dout - 2 (n - 1) s - 2 n w."""
    return inner + 2 * turns * width + 2 * (turns - 1) * spacing


def box(x: float, y: float, corners: tuple[float, float, float, float]) -> db.DBox:
    """A box given relative to (x, y)."""
    left, bottom, right, top = corners
    return db.DBox(x + left, y + bottom, x + right, y + top)


# UNIT ORDER

def reading_order(x: float, y: float) -> tuple[float, float]:
    """Sort key of device origins, rows from the top and left to right along each, the order in
    which the route netlist and the self-heating study number an array's units."""
    return -y, x
