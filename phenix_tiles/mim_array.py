import math

import klayout.db as db

from . import kit, placer, tech
from .design import DesignError, require
from .router import Router, total

TERMINALS = ("unit",)

# GEOMETRY
PLATE_MARGIN = tech.CMIM_PLATE_MARGIN
LANE_MARGIN = 1.0  # channel edge to the first lane
SPINE_STEP = 2.0  # beyond the widest spine
STACK_HEIGHT = 2.2  # Metal5 to TopMetal2 stack: two rows of TopVia1 and one TopVia2


def unit_pf(design: dict) -> float:
    width, length = design["unit_width"], design["unit_length"]
    return (width * length * tech.CMIM_FF_PER_UM2 + 2 * (width + length) * tech.CMIM_AF_PER_UM / 1000) / 1000


def check(design: dict) -> None:
    require(design["currents"], *TERMINALS)
    capacitors = design["capacitors"]
    if not capacitors or not all(isinstance(count, int) and not isinstance(count, bool) and count > 0
                                 for count in capacitors.values()):
        raise DesignError(f"{design['path']}: key capacitors must give each capacitor a positive unit count")
    if "com" in capacitors:
        raise DesignError(f"{design['path']}: key capacitors may not name com, the shared bottom plate")
    area = design["unit_width"] * design["unit_length"]
    if area > 5625 or min(design["unit_width"], design["unit_length"]) < 1.14:
        raise DesignError(f"{design['path']}: key unit_width or unit_length is outside the kit's MIM limits")
    _, tab = unit_widths(design["currents"]["terminal"]["unit"].design_ma)
    if tab > design["unit_width"]:
        raise DesignError(f"{design['path']}: a {tab} um bottom plate tab does not fit the unit's width")


def unit_widths(current_ma: float) -> tuple[float, float]:
    """Width of a unit's TopMetal1 strap and of its Metal5 bottom plate tab for the unit's current."""
    strap = max(tech.width_for_current("TopMetal1", current_ma), _via_width(current_ma))
    return strap, max(tech.width_for_current("Metal5", current_ma), strap, tech.METAL_RULES["TopMetal2"].width)


def _via_width(current_ma: float, height: float | None = None) -> float:
    """TopMetal1 width whose box of the given height (one row of cuts if none) holds enough TopVia2 cuts."""
    rule = tech.VIA_RULES["TopVia2"]
    pitch = rule.size + rule.space
    cuts = max(1, math.ceil(current_ma / tech.CURRENT_PER_CUT_MA["TopVia2"] - 1e-9))
    rows = 1 if height is None else max(1, math.floor((height - 2 * rule.enclosure_below + rule.space) / pitch + 1e-9))
    columns = math.ceil(cuts / rows)
    return tech.snap(columns * rule.size + (columns - 1) * rule.space + 2 * rule.enclosure_below + tech.GRID)


def build(design: dict) -> tuple[db.Layout, db.Cell, dict]:
    check(design)
    unit_current = design["currents"]["terminal"]["unit"]
    width, length = design["unit_width"], design["unit_length"]
    names = sorted(design["capacitors"])

    layout = kit.new_layout()
    top = layout.create_cell(design["cell"])
    router = Router(layout, top)
    unit = kit.device(layout, "cmim", w=f"{width}u", l=f"{length}u")
    plate = unit.bbox_per_layer(layout.layer(*tech.LAYERS["TopMetal1"])).to_dtype(layout.dbu)

    # WIDTHS
    strap, tab = unit_widths(unit_current.design_ma)
    row_units = max(placer_columns(design), 1)
    thickness = {name: max(tech.width_for_current("TopMetal2", unit_current.design_ma * count), strap)
                 for name, count in design["capacitors"].items()}
    spine_width = {name: max(tech.width_for_current("TopMetal1", unit_current.design_ma * count),
                              _via_width(unit_current.design_ma * count, thickness[name]))
                   for name, count in design["capacitors"].items()}
    thickness["com"] = max(tech.width_for_current("TopMetal2", unit_current.design_ma * row_units), strap,
                           STACK_HEIGHT)

    # CHANNELS
    # Above a row run one Metal2 lane for each capacitor, below it the lane of the shared
    # bottom plate; each unit reaches them by a TopMetal1 strap up and a via stack down.
    space = tech.METAL_RULES["TopMetal2"].space
    lane_y, position = {}, PLATE_MARGIN + LANE_MARGIN
    for name in names:
        lane_y[name] = position + thickness[name] / 2
        position += thickness[name] + space
    above = position - space + LANE_MARGIN
    # The kit draws the top plate of a small unit out past the MIM edge, and of a large one
    # inside it, so the spaces to the plate come from the plate itself.
    plate_space = tech.METAL_RULES["TopMetal1"].space
    overhang = max(0.0, -plate.left, plate.right - width)
    bottom_plate = (min(width, length) + 2 * PLATE_MARGIN, length + 2 * PLATE_MARGIN)
    gap = max(2 * PLATE_MARGIN + tech.space("Metal5", *bottom_plate), plate_space + 2 * overhang)
    com_top = min(-(PLATE_MARGIN + LANE_MARGIN), plate.bottom - plate_space)
    below = -com_top + thickness["com"] + LANE_MARGIN
    com_y = com_top - thickness["com"] / 2

    pitch = (tech.snap(width + gap), tech.snap(length + above + below))
    placement = placer.place(design["capacitors"], columns=design["columns"], pitch=pitch)

    # UNITS
    taps = {name: {} for name in names + ["com"]}
    for row in range(placement.rows):
        for column in range(placement.columns):
            name = placement.grid[row][column]
            if name == placer.DUMMY:
                continue
            x, y = placement.position(row, column)
            top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(x, y))))
            centre = x + plate.center().x
            where = f"r{row}c{column}"

            lane = y + length + lane_y[name]
            router.segment(name, "TopMetal1", (centre, y + plate.top - 0.5), (centre, lane), unit_current,
                           strap, f"{name}.{where}", extend=False)
            router.via_array(name, "TopVia2", db.DBox(centre - strap / 2, lane - strap / 2, centre + strap / 2,
                                                      lane + strap / 2), unit_current, f"{name}.{where}")
            taps[name].setdefault(row, []).append((centre, unit_current))

            lane = y + com_y
            router.segment("com", "Metal5", (centre, y), (centre, lane), unit_current, tab, f"com.{where}",
                           extend=False)
            router.stack("com", "Metal5", "TopMetal2",
                         db.DBox(centre - tab / 2, lane - thickness["com"] / 2, centre + tab / 2,
                                 lane + thickness["com"] / 2), unit_current, f"com.{where}")
            taps["com"].setdefault(row, []).append((centre, unit_current))

    # LANES AND SPINES
    # Capacitor spines stand on TopMetal1 to the right and leave at the top edge, the bottom
    # plate's on TopMetal2 to the left and leaves at the bottom edge.
    rows_y = [placement.position(row, 0)[1] for row in range(placement.rows)]
    left = -PLATE_MARGIN
    right = (placement.columns - 1) * pitch[0] + width + PLATE_MARGIN
    top_edge = rows_y[-1] + length + above
    bottom_edge = rows_y[0] - below
    spine_x, position = {}, right + SPINE_STEP
    for name in names:
        spine_x[name] = position + spine_width[name] / 2
        position += spine_width[name] + tech.METAL_RULES["TopMetal1"].space
    com_width = tech.width_for_current("TopMetal2", unit_current.design_ma * len(rows_y) * row_units)
    spine_x["com"] = left - SPINE_STEP - com_width / 2

    for name in names + ["com"]:
        spine_taps = []
        for row, row_taps in sorted(taps[name].items()):
            lane = rows_y[row] + (com_y if name == "com" else length + lane_y[name])
            router.trunk(name, "TopMetal2", "x", lane, spine_x[name], row_taps, f"{name}.row{row}",
                         width=thickness[name])
            current = total(c for _, c in row_taps)
            spine_taps.append((lane, current))
            if name != "com":
                half, height = spine_width[name] / 2, thickness[name] / 2
                router.via_array(name, "TopVia2", db.DBox(spine_x[name] - half, lane - height, spine_x[name] + half,
                                                          lane + height), current, f"{name}.row{row}.spine")
        if name == "com":
            router.trunk(name, "TopMetal2", "y", spine_x[name], bottom_edge, spine_taps, "com.spine")
            router.label(name, "TopMetal2", (spine_x[name], bottom_edge))
        else:
            router.trunk(name, "TopMetal1", "y", spine_x[name], top_edge, spine_taps, f"{name}.spine",
                         width=spine_width[name])
            router.label(name, "TopMetal1", (spine_x[name], top_edge))

    report = {
        "cell": design["cell"],
        "capacitors": {name: round(count * unit_pf(design), 4) for name, count in design["capacitors"].items()},
        "unit_pf": round(unit_pf(design), 4),
        "grid": str(placement),
    }
    return layout, top, report


def placer_columns(design: dict) -> int:
    return min(design["columns"], sum(design["capacitors"].values()))
