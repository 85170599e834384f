import math

import klayout.db as db

from . import geometry, guard_ring, kit, placer, tech
from .design import DesignError, require
from .router import Router, total

# Peak collector current of one emitter at the knee. Past it the model's alpha at 28 GHz
# falls from 0.96 towards 0.81 at 4 mA, well before the kit's ICMAX of 3.5 mA.
KNEE_PEAK_MA = 2.8
TERMINALS = ("collector", "base", "emitter_dc", "emitter_rf")
PORTS = ("c", "b", "erf", "edc", "gnd")

# TILE BANDS
# Offsets in um from the npn13G2 origin of each unit.
LANDING = (4.3, 6.3)  # collector stack up to TopMetal2
EDC_Y = -4.9  # DC return trunk on TopMetal1
EDC_HALF = 0.85
BASE_Y = -7.0  # base trunk on Metal2
BASE_HALF = 0.3
FEED_TOP = -8.2  # top edge of the feed MIM's Metal5 plate
RPPD_GAP = 0.8  # rppd block to the npn13G2 substrate ring
TILE_GAP = 2.0
SPINE_STEP = 3.0


def ballast_width(design: dict) -> tuple[float, float]:
    """rppd width for the ballast resistance, never under the rppd current limit; returns (w, ohm)."""
    length = design["ballast_length"]
    if length < 0.5:
        raise DesignError(f"{design['path']}: key ballast_length is under the rppd minimum of 0.5 um")
    resistance_um = tech.RPPD_SHEET_OHM * length + 2 * tech.RPPD_END_OHM_UM
    for_ohm = resistance_um / design["ballast_ohm"]
    for_current = design["currents"]["terminal"]["emitter_dc"].dc_ma / tech.RPPD_MA_PER_UM
    width = math.ceil(max(for_ohm, for_current) / 0.01 - 1e-6) * 0.01
    return round(width, 2), resistance_um / width


def check(design: dict) -> None:
    require(design["currents"], *TERMINALS)
    if design["emitters_per_unit"] < 2 or design["emitters_per_unit"] > 10:
        raise DesignError(f"{design['path']}: key emitters_per_unit must lie from 2 to 10 "
                          "(the collector stack needs two emitters of strip)")
    per_emitter = design["currents"]["peak"]["collector"] / design["emitters_per_unit"]
    if per_emitter > KNEE_PEAK_MA + 1e-9:
        raise DesignError(f"{design['path']}: {per_emitter:.3g} mA peak per emitter is over the "
                          f"{KNEE_PEAK_MA} mA that the knee allows")


def build(design: dict) -> tuple[db.Layout, db.Cell, dict]:
    check(design)
    currents = design["currents"]["terminal"]
    nx = design["emitters_per_unit"]
    width, ohm = ballast_width(design)
    length = design["ballast_length"]
    feed_width = design["feed_width"]
    feed_length = design["feed_length"]

    layout = kit.new_layout()
    top = layout.create_cell(design["cell"])
    router = Router(layout, top)

    transistor = kit.device(layout, "npn13G2", Nx=nx)
    ballast = kit.device(layout, "rppd", w=f"{width}u", l=f"{length}u", b=0)
    feed = kit.device(layout, "cmim", w=f"{feed_width}u", l=f"{feed_length}u")
    feed_plate = feed.bbox_per_layer(layout.layer(*tech.LAYERS["TopMetal1"])).to_dtype(layout.dbu)

    # TILE GEOMETRY
    strip = geometry.collector_strip(nx)
    base = geometry.base_strip(nx)
    outline = geometry.npn_outline(nx)
    ballast_x, ballast_y = geometry.rppd_beside_npn(nx, width, length, RPPD_GAP)
    left = ballast_x - geometry.RPPD_MARGIN
    right = outline[2]
    feed_x = (left + right) / 2 - feed_width / 2
    feed_y = FEED_TOP - 0.6 - feed_length
    left = min(left, feed_x - 0.6)
    right = max(right, feed_x + feed_width + 0.6)
    erf_y = feed_y - 0.6 - 2.5
    bottom = erf_y - tech.METAL_RULES["TopMetal1"].width
    pitch_x = tech.snap(right - left + TILE_GAP)
    pitch_y = tech.snap(LANDING[1] - bottom + TILE_GAP)

    placement = placer.place({"unit": design["units"]}, columns=design["columns"], pitch=(pitch_x, pitch_y))
    units = []
    for row in range(placement.rows):
        for column in range(placement.columns):
            if placement.grid[row][column] == "unit":
                x, y = placement.position(row, column)
                units.append((row, x, y))

    # DEVICES
    for index, (_, x, y) in enumerate(units):
        top.insert(db.DCellInstArray(transistor.cell_index(), db.DTrans(db.DVector(x, y))))
        top.insert(db.DCellInstArray(ballast.cell_index(),
                                     db.DTrans(db.DVector(x + ballast_x, y + ballast_y))))
        top.insert(db.DCellInstArray(feed.cell_index(), db.DTrans(db.DVector(x + feed_x, y + feed_y))))

    # UNIT WIRING
    for index, (_, x, y) in enumerate(units):
        unit = f"q{index + 1}"

        # collector strip up to TopMetal2
        router.box("c", "Metal1", db.DBox(x + strip[0], y + geometry.COLLECTOR_Y[0], x + strip[1], y + LANDING[1]),
                   f"{unit}.c")
        router.stack("c", "Metal1", "TopMetal2",
                     db.DBox(x + strip[0], y + LANDING[0], x + strip[1], y + LANDING[1]),
                     currents["collector"], f"{unit}.c")

        # emitter plate up to Metal5 and down to the feed MIM
        plate = db.DBox(x + strip[0], y + geometry.EMITTER_Y[0], x + strip[1], y + geometry.EMITTER_Y[1])
        router.stack(f"{unit}.e", "Metal2", "Metal5", plate, currents["emitter_rf"], f"{unit}.e")
        router.segment(f"{unit}.e", "Metal5", (x + (strip[0] + strip[1]) / 2, y),
                       (x + (strip[0] + strip[1]) / 2, y + FEED_TOP - 0.3), currents["emitter_rf"],
                       strip[1] - strip[0], f"{unit}.e.feed", extend=False)

        # emitter to ballast on Metal2
        contact = geometry.box(x + ballast_x, y + ballast_y, geometry.rppd_top_contact(width, length))
        router.box(f"{unit}.e", "Metal2", db.DBox(contact.left, y + geometry.EMITTER_Y[0],
                                                  x + strip[0] + 0.5, y + geometry.EMITTER_Y[1]), f"{unit}.e.ballast")
        router.via_array(f"{unit}.e", "Via1", contact, currents["emitter_dc"], f"{unit}.e.ballast")

        # ballast to the DC return trunk
        contact_bottom = geometry.box(x + ballast_x, y + ballast_y, geometry.rppd_bottom_contact(width)).top
        ballast_center = x + ballast_x + width / 2
        half = max(EDC_HALF, (width - 0.04) / 2)
        router.segment("edc", "Metal1", (ballast_center, contact_bottom),
                       (ballast_center, y + EDC_Y), currents["emitter_dc"], width - 0.04, f"{unit}.edc",
                       extend=False)
        router.stack("edc", "Metal1", "TopMetal1",
                     db.DBox(ballast_center - half, y + EDC_Y - EDC_HALF, ballast_center + half, y + EDC_Y + EDC_HALF),
                     currents["emitter_dc"], f"{unit}.edc")

        # base strip down to the base trunk
        router.box("b", "Metal1", db.DBox(x + base[0], y + BASE_Y - BASE_HALF, x + base[1], y + geometry.BASE_Y[1]),
                   f"{unit}.b")
        router.via_array("b", "Via1",
                         db.DBox(x + base[0], y + BASE_Y - BASE_HALF, x + base[1], y + BASE_Y + BASE_HALF),
                         currents["base"], f"{unit}.b")

        # feed top plate down to the RF trunk
        plate_center = x + feed_x + feed_plate.center().x
        router.segment("erf", "TopMetal1", (plate_center, y + feed_y + feed_plate.bottom + 0.5),
                       (plate_center, y + erf_y), currents["emitter_rf"], None, f"{unit}.erf", extend=False)

    # ROW TRUNKS
    rows = sorted({row for row, _, _ in units})
    column_x = [x for _, x, _ in units]
    spine_left = min(column_x) + left - SPINE_STEP
    spine_right = max(column_x) + right + SPINE_STEP
    spines = {  # net: (layer, x, trunk offset, tap offset, current)
        "c": ("TopMetal2", spine_left, sum(LANDING) / 2, (strip[0] + strip[1]) / 2, currents["collector"]),
        "b": ("Metal2", spine_left - SPINE_STEP, BASE_Y, (base[0] + base[1]) / 2, currents["base"]),
        "edc": ("TopMetal1", spine_left - 2 * SPINE_STEP, EDC_Y, ballast_x + width / 2, currents["emitter_dc"]),
        "erf": ("TopMetal1", spine_right, erf_y, feed_x + feed_plate.center().x, currents["emitter_rf"]),
    }
    row_y = {row: y for row, _, y in units}
    row_currents = {}
    for net, (layer, spine_x, offset, tap, current) in spines.items():
        row_currents[net] = []
        for row in rows:
            taps = [(x + tap, current) for r, x, _ in units if r == row]
            router.trunk(net, layer, "x", row_y[row] + offset, spine_x, taps, f"{net}.row{row}")
            row_currents[net].append((row_y[row] + offset, total(c for _, c in taps)))

    # GUARD RING
    inner = db.DBox(spine_left - 2 * SPINE_STEP - 1.0, min(row_y.values()) + bottom - 1.0,
                    spine_right + 1.0, max(row_y.values()) + LANDING[1] + 1.0)
    outer = guard_ring.draw_ring(layout, top, inner, width=design["ring_width"], net="gnd")

    # SPINES AND PORTS
    for net, (layer, spine_x, _, _, _) in spines.items():
        port_y = outer.top if net == "c" else outer.bottom
        router.trunk(net, layer, "y", spine_x, port_y, row_currents[net], f"{net}.spine")
        router.label(net, layer, (spine_x, port_y))

    report = {
        "cell": design["cell"],
        "units": len(units),
        "emitters": len(units) * nx,
        "ballast_w_um": width,
        "ballast_ohm": round(ohm, 1),
        "feed_pf": round((feed_width * feed_length * tech.CMIM_FF_PER_UM2
                          + 2 * (feed_width + feed_length) * tech.CMIM_AF_PER_UM / 1000) / 1000, 3),
        "grid": str(placement),
    }
    return layout, top, report
