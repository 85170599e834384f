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
PLATE_MARGIN = tech.CMIM_PLATE_MARGIN
BYPASS_GAP = 0.375  # bypass plate to the emitter column on Metal5
FEED_GAP = 1.8  # bypass MIM to feed MIM, so their wide plates keep the Metal5 space of 0.6 um
BASE_LINK = (-2.6, -3.05, -1.65)  # left edge, bottom and top of the base stack to Metal5
TRUNK_CLEAR = 1.65  # MIM bottom to the erf trunk, the TopMetal1 space to the bypass's top plate
RPPD_GAP = 0.8  # rppd block to the npn13G2 substrate ring
TILE_GAP = 2.0
SPINE_GAP = 2.0  # spine to spine, above the widest metal space met on the way
CORRIDOR_MARGIN = 7.0  # collector exit edge to the tiles beside it
EXIT_SPACE = 2.0  # ground strip end to the collector exit, the TopMetal2 space
BRIDGE_LANDING = 3.0  # TopVia2 landing at each end of a ground bridge
ARM_CLEAR = 2.0  # feed arm's drop to the collector exit
EDGE_MARGIN = 2.0  # edge ground strip beyond the arm it covers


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
    if design["units"] % 2 or design["units"] < 4:
        raise DesignError(f"{design['path']}: key units must be even and at least 4, two rows of at least "
                          "two units that face the collector bus")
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
    clear = design["collector_width"] / 2 + ARM_CLEAR + design["feed_arm_width"] / 2
    if design["feed_arm_offset"] < clear - 1e-9:
        raise DesignError(f"{design['path']}: key feed_arm_offset puts the arm's drop within {ARM_CLEAR:g} um of "
                          f"the collector exit; it needs at least {clear:g} um")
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
    collector_width = design["collector_width"]
    rf_width = design["emitter_feed_width"]
    arm_width = design["feed_arm_width"]
    ground = design["ground_width"]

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
    # Offsets in the frame of a lower-row unit; the upper row draws the same tile mirrored.
    strip = geometry.collector_strip(nx)
    base = geometry.base_strip(nx)
    outline = geometry.npn_outline(nx)
    ballast_x, ballast_y = geometry.rppd_beside_npn(nx, width, length, RPPD_GAP)
    bypass_right = strip[0] - BYPASS_GAP  # Metal5 plate edge
    bypass_x = bypass_right - PLATE_MARGIN - bypass_width
    feed_x = bypass_right - PLATE_MARGIN + FEED_GAP
    units_per_row = design["units"] // 2
    trunk_half = max(rf_width,
                     tech.width_for_current("TopMetal1", currents["emitter_rf"].design_ma * units_per_row),
                     tech.width_for_current("Metal4", currents["emitter_dc"].design_ma * units_per_row)) / 2
    band_bottom = BAND_TOP - max(bypass_length, feed_length) - PLATE_MARGIN
    trunk_y = band_bottom + PLATE_MARGIN - TRUNK_CLEAR - trunk_half
    left = min(ballast_x - geometry.RPPD_MARGIN, bypass_x - PLATE_MARGIN)
    right = max(outline[2], feed_x + feed_width + PLATE_MARGIN)
    bottom = trunk_y - trunk_half
    pitch_x = tech.snap(right - left + TILE_GAP)
    corridor = tech.snap(collector_width + 2 * CORRIDOR_MARGIN - TILE_GAP)  # added to the middle gap
    row_offset = tech.snap(LANDING[0] + collector_width / 2)  # bus centre to each row's npn13G2 origin

    # FLOOR PLAN
    # Two rows of units face the collector bus on y = 0, the lower row as drawn and the upper row
    # mirrored about the bus. The collector exit leaves the bus's middle through a corridor between
    # the middle columns; an odd row puts its extra unit right of it.
    placement = placer.place({"unit": design["units"]}, rows=2, columns=units_per_row, pitch=(pitch_x, 1.0))
    split = units_per_row // 2
    units = []
    for row in range(2):
        for column in range(units_per_row):
            if placement.grid[row][column] != "unit":
                raise DesignError(f"{design['path']}: the placer left site ({row}, {column}) empty")
            x = placement.position(row, column)[0] + (corridor if column >= split else 0.0)
            if row == 0:
                units.append((row, x, db.DTrans(db.DVector(x, -row_offset))))
            else:
                units.append((row, x, db.DTrans(db.DTrans.M0, db.DVector(x, row_offset))))
    column_x = sorted({x for _, x, _ in units})
    first, last = column_x[0], column_x[-1]
    middle = tech.snap((column_x[split - 1] + right + column_x[split] + left) / 2)

    def place(trans: db.DTrans, offset_x: float, offset_y: float) -> tuple[float, float]:
        point = trans * db.DPoint(offset_x, offset_y)
        return point.x, point.y

    def area(trans: db.DTrans, corners) -> db.DBox:
        return trans * db.DBox(*corners)

    def row_y(row: int, offset: float) -> float:
        return -row_offset + offset if row == 0 else row_offset - offset

    # DEVICES
    for _, _, trans in units:
        for device, offset in ((transistor, (0.0, 0.0)), (ballast, (ballast_x, ballast_y)),
                               (feed, (feed_x, BAND_TOP - feed_length)),
                               (bypass, (bypass_x, BAND_TOP - bypass_length))):
            top.insert(db.DCellInstArray(device.cell_index(), trans * db.DTrans(db.DVector(*offset))))

    # UNIT WIRING
    centre = (strip[0] + strip[1]) / 2
    ballast_centre = ballast_x + width / 2
    base_stack_x = (BASE_LINK[0] + bypass_right) / 2
    feed_centre = feed_x + feed_plate.center().x
    for index, (_, _, trans) in enumerate(units):
        unit = f"q{index + 1}"

        # collector strip up to TopMetal1, then TopMetal2 from a pad that reaches the bus centre
        router.box("c", "Metal1", area(trans, (strip[0], geometry.COLLECTOR_Y[0], strip[1], LANDING[1])), f"{unit}.c")
        router.stack("c", "Metal1", "TopMetal1", area(trans, (strip[0], LANDING[0], strip[1], LANDING[1])),
                     currents["collector"], f"{unit}.c")
        pad = (outline[0], LANDING[0], outline[2], max(row_offset, LANDING[1]))
        router.via_array("c", "TopVia2", area(trans, pad), currents["collector"], f"{unit}.c.bus")

        # emitter plate up to Metal5 and down the column into the feed MIM's bottom plate
        router.stack(f"{unit}.e", "Metal2", "Metal5",
                     area(trans, (strip[0], geometry.EMITTER_Y[0], strip[1], geometry.EMITTER_Y[1])),
                     currents["emitter_rf"], f"{unit}.e")
        router.segment(f"{unit}.e", "Metal5", place(trans, centre, 0.0),
                       place(trans, centre, BAND_TOP + PLATE_MARGIN - 0.3),
                       currents["emitter_rf"], strip[1] - strip[0], f"{unit}.e.feed", extend=False)

        # emitter to ballast on Metal2
        contact = geometry.box(ballast_x, ballast_y, geometry.rppd_top_contact(width, length))
        router.box(f"{unit}.e", "Metal2", area(trans, (contact.left, geometry.EMITTER_Y[0],
                                                       strip[0] + 0.5, geometry.EMITTER_Y[1])), f"{unit}.e.ballast")
        router.via_array(f"{unit}.e", "Via1", trans * contact, currents["emitter_dc"], f"{unit}.e.ballast")

        # ballast down under the bypass to the DC return trunk on Metal4
        contact_bottom = geometry.box(ballast_x, ballast_y, geometry.rppd_bottom_contact(width)).top
        half = (width - 0.04) / 2
        router.segment("edc", "Metal1", place(trans, ballast_centre, contact_bottom),
                       place(trans, ballast_centre, trunk_y), currents["emitter_dc"], width - 0.04,
                       f"{unit}.edc", extend=False)
        router.stack("edc", "Metal1", "Metal4",
                     area(trans, (ballast_centre - half, trunk_y - 1.0, ballast_centre + half, trunk_y + 1.0)),
                     currents["emitter_dc"], f"{unit}.edc")

        # base strip straight down into the bypass's bottom plate
        router.box("b", "Metal1", area(trans, (BASE_LINK[0], BASE_LINK[1], base[1], geometry.BASE_Y[1])), f"{unit}.b")
        router.stack("b", "Metal1", "Metal5", area(trans, (BASE_LINK[0], BASE_LINK[1], bypass_right, BASE_LINK[2])),
                     currents["base"], f"{unit}.b")
        router.box("b", "Metal5", area(trans, (BASE_LINK[0], BAND_TOP, bypass_right, BASE_LINK[2])),
                   f"{unit}.b.bypass")

        # bypass top plate up to the ground strip
        router.via_array("gnd", "TopVia2", trans * bypass_plate.moved(db.DVector(bypass_x, BAND_TOP - bypass_length)),
                         currents["emitter_rf"], f"{unit}.gnd")

        # feed top plate down to the RF trunk
        router.segment("erf", "TopMetal1", place(trans, feed_centre, BAND_TOP - feed_length + feed_plate.bottom + 0.5),
                       place(trans, feed_centre, trunk_y), currents["emitter_rf"], None, f"{unit}.erf",
                       extend=False, min_width=rf_width)

    # COLLECTOR BUS
    # The bus joins both rows on TopMetal2 and is fed at its middle, from which its exit climbs the
    # corridor to the top edge. The exit passes over no device and crosses only the upper row's
    # trunks and the upper feed arm, each at a right angle.
    column_current = currents["collector"] * 2
    router.trunk("c", "TopMetal2", "x", 0.0, middle, [(x + centre, column_current) for x in column_x], "c.bus",
                 min_width=collector_width)
    collector_total = total(currents["collector"] for _ in units)

    # ROW TRUNKS
    # The base and DC return rows are fed from their spines on the right, the RF rows by the feed
    # arms, which drop onto them beside the collector exit.
    spine_width = {
        "b": tech.width_for_current("Metal2", total(currents["base"] for _ in units).design_ma),
        "edc": tech.width_for_current("TopMetal2", total(currents["emitter_dc"] for _ in units).design_ma),
    }
    arm_x = tech.snap(middle + design["feed_arm_offset"])
    b_spine = last + right + SPINE_GAP + spine_width["b"] / 2
    edc_spine = b_spine + spine_width["b"] / 2 + SPINE_GAP + 2.0
    row_currents = {"b": [], "edc": []}
    for row in range(2):
        taps = {net: [(x + tap, current) for r, x, _ in units if r == row]
                for net, tap, current in (("b", base_stack_x, currents["base"]),
                                          ("edc", ballast_centre, currents["emitter_dc"]),
                                          ("erf", feed_centre, currents["emitter_rf"]))}
        base_y = row_y(row, (BASE_LINK[1] + BASE_LINK[2]) / 2)
        router.trunk("b", "Metal2", "x", base_y, b_spine, taps["b"], f"b.row{row}")
        router.trunk("edc", "Metal4", "x", row_y(row, trunk_y), edc_spine, taps["edc"], f"edc.row{row}")
        router.trunk("erf", "TopMetal1", "x", row_y(row, trunk_y), arm_x, taps["erf"], f"erf.row{row}",
                     min_width=rf_width)
        row_currents["b"].append((base_y, total(c for _, c in taps["b"])))
        row_currents["edc"].append((row_y(row, trunk_y), total(c for _, c in taps["edc"])))

    # The DC return rows rise to a TopMetal2 spine, which crosses nothing on its way.
    for row, (trunk, current) in enumerate(row_currents["edc"]):
        landing = tech.METAL_RULES["TopMetal2"].width / 2
        for via in ("TopVia1", "TopVia2"):
            rule = tech.VIA_RULES[via]
            side = math.ceil(math.sqrt(current.design_ma / tech.CURRENT_PER_CUT_MA[via]) - 1e-9)
            enclosure = max(rule.enclosure_below, rule.enclosure_above)
            landing = max(landing, tech.snap((side * (rule.size + rule.space) - rule.space + 2 * enclosure) / 2
                                             + tech.GRID))
        router.stack("edc", "Metal4", "TopMetal2",
                     db.DBox(edc_spine - landing, trunk - landing, edc_spine + landing, trunk + landing),
                     current, f"edc.row{row}.rise")
    router.trunk("b", "Metal2", "y", b_spine, 0.0, row_currents["b"], "b.spine")
    router.trunk("edc", "TopMetal2", "y", edc_spine, 0.0, row_currents["edc"], "edc.spine")

    # EMITTER FEED ARMS
    # Mirror-image arms join the two RF rows to erf on the bus axis left of the array. Each leaves
    # its trunk at right angles and turns along the row only after a lift, which keeps the run that
    # parallels the trunk away from it.
    outer_edge = row_offset - bottom  # upper row's outer trunk edge above the bus axis
    leg_y = tech.snap(outer_edge + design["feed_arm_lift"] + arm_width / 2)
    ground_x = first + left - SPINE_GAP - ground / 2
    erf_x = ground_x - ground / 2 - SPINE_GAP - arm_width / 2
    erf_total = total(currents["emitter_rf"] for _ in units)
    arm_current = erf_total * 0.5
    arm = max(arm_width, tech.width_for_current("TopMetal1", arm_current.design_ma))
    for row, sign in enumerate((-1, 1)):
        # The drop stops at the trunk's centre, so that a wide arm does not reach into the MIM band.
        router.segment("erf", "TopMetal1", (arm_x, sign * (outer_edge - trunk_half)), (arm_x, sign * leg_y),
                       arm_current, arm, f"erf.arm{row}.drop", extend=False)
        router.path("erf", "TopMetal1", [(arm_x, sign * leg_y), (erf_x, sign * leg_y), (erf_x, 0.0)],
                    arm_current, arm, f"erf.arm{row}")

    # GROUND STRIPS
    # A TopMetal2 strip over each row's MIM band joins its bypasses, and a second strip over each
    # arm's run lies along the cell's edge, where the stage's ground joins the array. Ribs between
    # the tiles join the two. The strips stop short of the collector exit, the band strips are
    # bridged under it on TopMetal1, and a strap on the left joins the rows. The ground reaches the
    # stage along both edges because a single ground pin left the bases a path to it long enough
    # to make the array regenerative in the stage's bench.
    exit_left, exit_right = middle - collector_width / 2, middle + collector_width / 2
    strip_left = ground_x - ground / 2
    strip_right = last + right
    bridge = tech.snap(BRIDGE_LANDING)

    def strips(row: int) -> tuple[float, float, list[float]]:
        low, high = sorted((row_y(row, BAND_TOP - bypass_length), row_y(row, BAND_TOP)))
        edge = sorted((row_y(row, row_offset - leg_y - arm / 2 - EDGE_MARGIN),
                       row_y(row, row_offset - leg_y + arm / 2 + EDGE_MARGIN)))
        return low, high, edge

    # The ribs beside the exit parallel it over their whole length, so they keep the wide-line
    # space from it, while the strip ends, shorter than the wide-line run, keep the plain one.
    low, high, edge = strips(0)
    rib_space = tech.space("TopMetal2", max(collector_width, ground), max(high, edge[1]) - min(low, edge[0]))
    ribs = [ground_x, exit_left - rib_space - ground / 2, exit_right + rib_space + ground / 2,
            strip_right - ground / 2] + [x + right + TILE_GAP / 2 for x in column_x[:-1] if x != column_x[split - 1]]
    for row in range(2):
        low, high, edge = strips(row)
        for name, (start, stop) in (("left", (strip_left, exit_left - EXIT_SPACE)),
                                    ("right", (exit_right + EXIT_SPACE, strip_right))):
            router.box("gnd", "TopMetal2", db.DBox(start, low, stop, high), f"gnd.row{row}.{name}")
            router.box("gnd", "TopMetal2", db.DBox(start, edge[0], stop, edge[1]), f"gnd.edge{row}.{name}")
        for index, rib in enumerate(sorted(ribs)):
            router.box("gnd", "TopMetal2", db.DBox(rib - ground / 2, min(low, edge[0]), rib + ground / 2,
                                                   max(high, edge[1])), f"gnd.rib{row}.{index}")
        mid_y = (low + high) / 2
        router.box("gnd", "TopMetal1", db.DBox(exit_left - EXIT_SPACE - bridge, mid_y - ground / 2,
                                               exit_right + EXIT_SPACE + bridge, mid_y + ground / 2),
                   f"gnd.row{row}.bridge")
        for end in (exit_left - EXIT_SPACE - bridge, exit_right + EXIT_SPACE):
            router.via_array("gnd", "TopVia2", db.DBox(end, mid_y - ground / 2, end + bridge, mid_y + ground / 2),
                             Current(), f"gnd.row{row}.bridge")
    strap_low = row_y(0, BAND_TOP - bypass_length / 2)
    router.box("gnd", "TopMetal2", db.DBox(ground_x - ground / 2, strap_low, ground_x + ground / 2, -strap_low),
               "gnd.strap")

    # GUARD RING
    # Two micrometres inside keep the ground's TopMetal1 landing on the ring clear of the lower arm.
    inner = top.dbbox().enlarged(2.0, 2.0)
    outer = guard_ring.draw_ring(layout, top, inner, width=design["ring_width"], net=None)

    # PORTS
    # The collector exit and the ground strap end at the ring's outer edge, where the stage joins
    # them; the ground strap also drops to the ring, which has no current of its own to pass on.
    router.segment("c", "TopMetal2", (middle, 0.0), (middle, outer.top), collector_total, None, "c.exit",
                   extend=False, min_width=collector_width)
    router.box("gnd", "TopMetal2", db.DBox(ground_x - ground / 2, outer.bottom, ground_x + ground / 2, strap_low),
               "gnd.strap")
    join = tech.METAL_RULES["TopMetal2"].width / 2
    ring_y = outer.bottom + design["ring_width"] / 2
    router.box("gnd", "Metal1", db.DBox(ground_x - join, outer.bottom, ground_x + join, ring_y + 2 * join),
               "gnd.ring")
    router.stack("gnd", "Metal1", "TopMetal2",
                 db.DBox(ground_x - join, outer.bottom, ground_x + join, outer.bottom + 2 * join),
                 Current(), "gnd.ring")
    router.label("c", "TopMetal2", (middle, 0.0))
    router.label("erf", "TopMetal1", (erf_x, 0.0))
    # One gnd pin at each rib on either edge, all on one net. The route extractor takes labels of
    # one name as one node, as the stage's ground joins them.
    for sign in (-1, 1):
        for rib in sorted(ribs):
            router.label("gnd", "TopMetal2", (rib, sign * (leg_y + arm / 2 + EDGE_MARGIN - 1.0)))
    router.label("b", "Metal2", (b_spine, 0.0))
    router.label("edc", "TopMetal2", (edc_spine, 0.0))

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
