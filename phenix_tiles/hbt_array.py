import math

import klayout.db as db

from . import geometry, guard_ring, kit, placer, tech
from .design import DesignError, require
from .router import Current, Router, total

# Peak collector current of one emitter at the knee. Past it the model's alpha at 28 GHz
# falls from 0.96 towards 0.81 at 4 mA, well before the kit's ICMAX of 3.5 mA.
KNEE_PEAK_MA = 2.8
TERMINALS = ("collector", "base", "emitter_dc", "emitter_rf")
PORTS = ("c", "b", "erf", "edc", "gnd")

# TILE BANDS
# Offsets in um from the npn13G2 origin of each unit. The MIM band holds the base bypass
# left of the emitter column and the RF feed right of it, both below the npn13G2.
LANDING = (4.3, 6.3)  # collector stack up to TopMetal1
BAND_TOP = -3.6  # top edge of both MIMs, clear of the npn13G2 outline
PLATE_MARGIN = 0.6  # Metal5 bottom plate beyond its MIM, as the cmim PCell draws it
BYPASS_GAP = 0.375  # bypass plate to the emitter column on Metal5
FEED_GAP = 1.8  # bypass MIM to feed MIM, so their wide plates keep the Metal5 space of 0.6 um
BASE_LINK = (-2.6, -3.05, -1.65)  # left edge, bottom and top of the base stack to Metal5
TRUNK_CLEAR = 1.65  # MIM bottom to the erf trunk, the TopMetal1 space to the bypass's top plate
RPPD_GAP = 0.8  # rppd block to the npn13G2 substrate ring
TILE_GAP = 2.0
SPINE_GAP = 2.0  # spine to spine, above the widest metal space met on the way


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


def mim_pf(width: float, length: float) -> float:
    return (width * length * tech.CMIM_FF_PER_UM2 + 2 * (width + length) * tech.CMIM_AF_PER_UM / 1000) / 1000


def check(design: dict) -> None:
    require(design["currents"], *TERMINALS)
    if design["emitters_per_unit"] < 2 or design["emitters_per_unit"] > 10:
        raise DesignError(f"{design['path']}: key emitters_per_unit must lie from 2 to 10 "
                          "(the collector stack needs two emitters of strip)")
    per_emitter = design["currents"]["peak"]["collector"] / design["emitters_per_unit"]
    if per_emitter > KNEE_PEAK_MA + 1e-9:
        raise DesignError(f"{design['path']}: {per_emitter:.3g} mA peak per emitter is over the "
                          f"{KNEE_PEAK_MA} mA that the knee allows")
    for key in ("bypass", "feed"):
        area = design[f"{key}_width"] * design[f"{key}_length"]
        if area > 5625 or min(design[f"{key}_width"], design[f"{key}_length"]) < 1.14:
            raise DesignError(f"{design['path']}: key {key}_width or {key}_length is outside the kit's MIM limits")
    link = geometry.collector_strip(design["emitters_per_unit"])[0] - BYPASS_GAP - BASE_LINK[0]
    if link < design["base_width"] - 1e-9:
        raise DesignError(f"{design['path']}: the {link:g} um base stack to the bypass is narrower than key base_width")


def build(design: dict) -> tuple[db.Layout, db.Cell, dict]:
    check(design)
    currents = design["currents"]["terminal"]
    nx = design["emitters_per_unit"]
    width, ohm = ballast_width(design)
    length = design["ballast_length"]
    bypass_width, bypass_length = design["bypass_width"], design["bypass_length"]
    feed_width, feed_length = design["feed_width"], design["feed_length"]

    layout = kit.new_layout()
    top = layout.create_cell(design["cell"])
    router = Router(layout, top)

    transistor = kit.device(layout, "npn13G2", Nx=nx)
    ballast = kit.device(layout, "rppd", w=f"{width}u", l=f"{length}u", b=0)
    feed = kit.device(layout, "cmim", w=f"{feed_width}u", l=f"{feed_length}u")
    bypass = kit.device(layout, "cmim", w=f"{bypass_width}u", l=f"{bypass_length}u")
    top_plate = layout.layer(*tech.LAYERS["TopMetal1"])
    feed_plate = feed.bbox_per_layer(top_plate).to_dtype(layout.dbu)
    bypass_plate = bypass.bbox_per_layer(top_plate).to_dtype(layout.dbu)

    # TILE GEOMETRY
    strip = geometry.collector_strip(nx)
    base = geometry.base_strip(nx)
    outline = geometry.npn_outline(nx)
    ballast_x, ballast_y = geometry.rppd_beside_npn(nx, width, length, RPPD_GAP)
    bypass_right = strip[0] - BYPASS_GAP  # Metal5 plate edge
    bypass_x = bypass_right - PLATE_MARGIN - bypass_width
    feed_x = bypass_right - PLATE_MARGIN + FEED_GAP
    units_per_row = min(design["columns"], design["units"])
    trunk_half = max(design["emitter_feed_width"],
                     tech.width_for_current("TopMetal1", currents["emitter_rf"].design_ma * units_per_row),
                     tech.width_for_current("Metal4", currents["emitter_dc"].design_ma * units_per_row)) / 2
    band_bottom = BAND_TOP - max(bypass_length, feed_length) - PLATE_MARGIN
    trunk_y = band_bottom + PLATE_MARGIN - TRUNK_CLEAR - trunk_half
    left = min(ballast_x - geometry.RPPD_MARGIN, bypass_x - PLATE_MARGIN)
    right = max(outline[2], feed_x + feed_width + PLATE_MARGIN)
    bottom = trunk_y - trunk_half
    pitch_x = tech.snap(right - left + TILE_GAP)
    pitch_y = tech.snap(LANDING[1] + design["collector_width"] / 2 - bottom + TILE_GAP)

    placement = placer.place({"unit": design["units"]}, columns=design["columns"], pitch=(pitch_x, pitch_y))
    units = []
    for row in range(placement.rows):
        for column in range(placement.columns):
            if placement.grid[row][column] == "unit":
                x, y = placement.position(row, column)
                units.append((row, x, y))

    # DEVICES
    for _, x, y in units:
        top.insert(db.DCellInstArray(transistor.cell_index(), db.DTrans(db.DVector(x, y))))
        top.insert(db.DCellInstArray(ballast.cell_index(),
                                     db.DTrans(db.DVector(x + ballast_x, y + ballast_y))))
        top.insert(db.DCellInstArray(feed.cell_index(),
                                     db.DTrans(db.DVector(x + feed_x, y + BAND_TOP - feed_length))))
        top.insert(db.DCellInstArray(bypass.cell_index(),
                                     db.DTrans(db.DVector(x + bypass_x, y + BAND_TOP - bypass_length))))

    # UNIT WIRING
    centre = (strip[0] + strip[1]) / 2
    ballast_centre = ballast_x + width / 2
    base_stack_x = (BASE_LINK[0] + bypass_right) / 2
    feed_centre = feed_x + feed_plate.center().x
    for index, (_, x, y) in enumerate(units):
        unit = f"q{index + 1}"

        # collector strip up to TopMetal1
        router.box("c", "Metal1", db.DBox(x + strip[0], y + geometry.COLLECTOR_Y[0], x + strip[1], y + LANDING[1]),
                   f"{unit}.c")
        router.stack("c", "Metal1", "TopMetal1",
                     db.DBox(x + strip[0], y + LANDING[0], x + strip[1], y + LANDING[1]),
                     currents["collector"], f"{unit}.c")

        # emitter plate up to Metal5 and down the column into the feed MIM's bottom plate
        plate = db.DBox(x + strip[0], y + geometry.EMITTER_Y[0], x + strip[1], y + geometry.EMITTER_Y[1])
        router.stack(f"{unit}.e", "Metal2", "Metal5", plate, currents["emitter_rf"], f"{unit}.e")
        router.segment(f"{unit}.e", "Metal5", (x + centre, y), (x + centre, y + BAND_TOP + PLATE_MARGIN - 0.3),
                       currents["emitter_rf"], strip[1] - strip[0], f"{unit}.e.feed", extend=False)

        # emitter to ballast on Metal2
        contact = geometry.box(x + ballast_x, y + ballast_y, geometry.rppd_top_contact(width, length))
        router.box(f"{unit}.e", "Metal2", db.DBox(contact.left, y + geometry.EMITTER_Y[0],
                                                  x + strip[0] + 0.5, y + geometry.EMITTER_Y[1]), f"{unit}.e.ballast")
        router.via_array(f"{unit}.e", "Via1", contact, currents["emitter_dc"], f"{unit}.e.ballast")

        # ballast down under the bypass to the DC return trunk on Metal4
        contact_bottom = geometry.box(x + ballast_x, y + ballast_y, geometry.rppd_bottom_contact(width)).top
        half = (width - 0.04) / 2
        router.segment("edc", "Metal1", (x + ballast_centre, contact_bottom), (x + ballast_centre, y + trunk_y),
                       currents["emitter_dc"], width - 0.04, f"{unit}.edc", extend=False)
        router.stack("edc", "Metal1", "Metal4",
                     db.DBox(x + ballast_centre - half, y + trunk_y - 1.0, x + ballast_centre + half, y + trunk_y + 1.0),
                     currents["emitter_dc"], f"{unit}.edc")

        # base strip straight down into the bypass's bottom plate
        router.box("b", "Metal1", db.DBox(x + BASE_LINK[0], y + BASE_LINK[1], x + base[1], y + geometry.BASE_Y[1]),
                   f"{unit}.b")
        router.stack("b", "Metal1", "Metal5",
                     db.DBox(x + BASE_LINK[0], y + BASE_LINK[1], x + bypass_right, y + BASE_LINK[2]),
                     currents["base"], f"{unit}.b")
        router.box("b", "Metal5", db.DBox(x + BASE_LINK[0], y + BAND_TOP, x + bypass_right, y + BASE_LINK[2]),
                   f"{unit}.b.bypass")

        # bypass top plate up to the ground plane
        router.via_array("gnd", "TopVia2", bypass_plate.moved(db.DVector(x + bypass_x, y + BAND_TOP - bypass_length)),
                         currents["emitter_rf"], f"{unit}.gnd")

        # feed top plate down to the RF trunk
        router.segment("erf", "TopMetal1", (x + feed_centre, y + BAND_TOP - feed_length + feed_plate.bottom + 0.5),
                       (x + feed_centre, y + trunk_y), currents["emitter_rf"], None, f"{unit}.erf", extend=False,
                       min_width=design["emitter_feed_width"])

    # ROW TRUNKS
    rows = sorted({row for row, _, _ in units})
    row_y = {row: y for row, _, y in units}
    column_x = sorted({x for _, x, _ in units})
    first, last = column_x[0], column_x[-1]
    widths = {"c": design["collector_width"], "erf": design["emitter_feed_width"]}
    spine_width = {
        "c": max(tech.width_for_current("TopMetal1", total(currents["collector"] for _ in units).design_ma),
                 design["collector_width"]),
        "b": tech.width_for_current("Metal2", total(currents["base"] for _ in units).design_ma),
        "edc": tech.width_for_current("TopMetal2", total(currents["emitter_dc"] for _ in units).design_ma),
        "erf": max(tech.width_for_current("TopMetal1", total(currents["emitter_rf"] for _ in units).design_ma),
                   design["emitter_feed_width"]),
    }
    c_spine = first + left - SPINE_GAP - spine_width["c"] / 2
    b_spine = c_spine - spine_width["c"] / 2 - SPINE_GAP - spine_width["b"] / 2
    edc_spine = b_spine - spine_width["b"] / 2 - SPINE_GAP - 2.0
    erf_spine = last + right + SPINE_GAP + spine_width["erf"] / 2
    spines = {  # net: (row layer, spine x, trunk offset, tap offset, current)
        "c": ("TopMetal1", c_spine, sum(LANDING) / 2, centre, currents["collector"]),
        "b": ("Metal2", b_spine, (BASE_LINK[1] + BASE_LINK[2]) / 2, base_stack_x, currents["base"]),
        "edc": ("Metal4", edc_spine, trunk_y, ballast_centre, currents["emitter_dc"]),
        "erf": ("TopMetal1", erf_spine, trunk_y, feed_centre, currents["emitter_rf"]),
    }
    row_currents = {}
    for net, (layer, spine_x, offset, tap, current) in spines.items():
        row_currents[net] = []
        for row in rows:
            taps = [(x + tap, current) for r, x, _ in units if r == row]
            router.trunk(net, layer, "x", row_y[row] + offset, spine_x, taps, f"{net}.row{row}",
                         min_width=widths.get(net, 0.0))
            row_currents[net].append((row_y[row] + offset, total(c for _, c in taps)))

    # The DC return rows rise to a TopMetal2 spine, which crosses nothing on its way.
    for row, (_, current) in zip(rows, row_currents["edc"]):
        rule = tech.VIA_RULES["TopVia1"]
        side = math.ceil(math.sqrt(current.design_ma / tech.CURRENT_PER_CUT_MA["TopVia1"]) - 1e-9)
        landing = tech.snap((side * (rule.size + rule.space) - rule.space + 2 * rule.enclosure_above) / 2 + tech.GRID)
        landing = max(landing, tech.METAL_RULES["TopMetal2"].width / 2)
        router.stack("edc", "Metal4", "TopMetal2",
                     db.DBox(edc_spine - landing, row_y[row] + trunk_y - landing,
                             edc_spine + landing, row_y[row] + trunk_y + landing),
                     current, f"edc.row{row}.rise")

    # GROUND PLANE
    # A TopMetal2 strip over each row's MIM band and a strap over each column's bypass join
    # every bypass to one mesh. No strip is wider than 30 um, so none needs slits.
    ground = design["ground_width"]
    strip_bottom = BAND_TOP - bypass_length
    ground_right = erf_spine + spine_width["erf"] / 2 + SPINE_GAP + ground / 2
    for row in rows:
        router.box("gnd", "TopMetal2", db.DBox(first + bypass_x, row_y[row] + strip_bottom,
                                               ground_right + ground / 2, row_y[row] + BAND_TOP), f"gnd.row{row}")
    for column in column_x:
        router.box("gnd", "TopMetal2", db.DBox(column + bypass_x, row_y[rows[0]] + strip_bottom,
                                               column + bypass_x + max(bypass_width, ground),
                                               row_y[rows[-1]] + BAND_TOP), f"gnd.column{column:g}")

    # GUARD RING
    inner = db.DBox(edc_spine - 3.0, min(row_y.values()) + bottom - 1.0,
                    ground_right + ground / 2 + 1.0, max(row_y.values()) + LANDING[1] + design["collector_width"] / 2 + 1.0)
    outer = guard_ring.draw_ring(layout, top, inner, width=design["ring_width"], net=None)

    # SPINES AND PORTS
    # Each spine is fed half its width inside the ring's outer edge, so its end stops at that edge.
    for net, (layer, spine_x, _, _, _) in spines.items():
        spine_layer = "TopMetal2" if net == "edc" else layer
        half = max(spine_width[net], tech.METAL_RULES[spine_layer].width) / 2
        port_y = outer.top - half if net == "c" else outer.bottom + half
        router.trunk(net, spine_layer, "y", spine_x, port_y, row_currents[net], f"{net}.spine",
                     min_width=spine_width[net] if net in widths else 0.0)
        router.label(net, spine_layer, (spine_x, port_y))

    # The ground spine runs down the right side to the ring, which it joins by a full stack.
    # The ring has no current of its own to pass on, so the stack is sized for none.
    ring_y = outer.bottom + design["ring_width"] / 2
    router.box("gnd", "TopMetal2", db.DBox(ground_right - ground / 2, outer.bottom,
                                           ground_right + ground / 2, row_y[rows[-1]] + BAND_TOP), "gnd.spine")
    join = tech.METAL_RULES["TopMetal2"].width / 2
    router.box("gnd", "Metal1", db.DBox(ground_right - join, outer.bottom, ground_right + join, ring_y + 2 * join),
               "gnd.ring")
    router.stack("gnd", "Metal1", "TopMetal2",
                 db.DBox(ground_right - join, outer.bottom, ground_right + join, outer.bottom + 2 * join),
                 Current(), "gnd.ring")

    # The ground port sits at the middle of the mesh, so the common path from it to any bypass stays short.
    middle_row = rows[len(rows) // 2]
    middle_column = column_x[len(column_x) // 2]
    router.label("gnd", "TopMetal2", (middle_column + bypass_x + bypass_width / 2,
                                      row_y[middle_row] + BAND_TOP - bypass_length / 2))

    report = {
        "cell": design["cell"],
        "units": len(units),
        "emitters": len(units) * nx,
        "ballast_w_um": width,
        "ballast_ohm": round(ohm, 1),
        "feed_pf": round(mim_pf(feed_width, feed_length), 3),
        "bypass_pf": round(mim_pf(bypass_width, bypass_length), 3),
        "grid": str(placement),
    }
    return layout, top, report
