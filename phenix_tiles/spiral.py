import math
from dataclasses import dataclass

import klayout.db as db

from . import geometry, kit, tech
from .design import DesignError, require
from .router import Router

TERMINALS = ("winding",)
PORTS = ("a", "b")  # at LA and LB
MODEL = "inductor2"

CLEARANCE = 10.0  # um, winding to the IND marker's edge
PIN_INSIDE = 1.0  # um, reach of an IndPin into the marker, as the kit's PCell draws it
WHEELER_K1 = 2.25  # modified Wheeler coefficients of an octagonal spiral
WHEELER_K2 = 3.55
DBU = 0.001  # um, of the layouts the generators write
WINDING_LAYERS = ("TopMetal2", "TopMetal1", "TopVia2")  # of the winding inside the IND marker
PIN_REACH = 5000  # dbu beyond a marker's box that its pins and leads may reach

# Fill and the p-well implant stay out of the marker, as the kit's PCell keeps them.
BLOCKS = ("Activ.nofill", "GatPoly.nofill", "Metal1.nofill", "Metal2.nofill", "Metal3.nofill", "Metal4.nofill",
          "Metal5.nofill", "TopMetal1.nofill", "TopMetal2.nofill", "PWell.block")


# ESTIMATE

def outer_diameter(turns: int, width: float, spacing: float, inner_diameter: float) -> float:
    return geometry.spiral_outer_diameter(inner_diameter, width, spacing, turns)


def wheeler_ph(turns: int, width: float, spacing: float, inner_diameter: float) -> float:
    """Modified Wheeler estimate of an octagonal spiral, diameters across flats in um."""
    outer = outer_diameter(turns, width, spacing, inner_diameter)
    average = (outer + inner_diameter) / 2 * 1e-6
    fill = (outer - inner_diameter) / (outer + inner_diameter)
    return WHEELER_K1 * tech.MU0 * turns ** 2 * average / (1 + WHEELER_K2 * fill) * 1e12


# CORNERS
# The DRC deck sees a PATH as the polygon KLayout makes of it, whose outline corners at a
# 45-degree bend lie w/2 tan(22.5 deg) along from the centreline corner, rounded to the database
# unit. Only some widths put those corners on the 5 nm grid with edges at exactly 45 degrees.

def corner_offset(width: float) -> float | None:
    """Distance in um from a 45-degree bend's centreline corner to its inner outline corner, or None off the grid."""
    apothem = tech.snap(10 * width)
    half = tech.snap(apothem * geometry.OCTAGON_TAN)
    end = tech.snap(half / 2)
    points = [(end, -apothem)] + _octagon(apothem, half, 0.0) + [(-end, -apothem)]
    polygon = db.DPath([db.DPoint(x, y) for x, y in points], width).to_itype(DBU).polygon()
    hull = list(polygon.each_point_hull())
    grid = round(tech.GRID / DBU)
    if any(point.x % grid or point.y % grid for point in hull):
        return None
    if any(edge.dx() and edge.dy() and abs(edge.dx()) != abs(edge.dy()) for edge in polygon.each_edge()):
        return None
    level = round((-apothem + width / 2) / DBU)
    offset = round(half - max(point.x for point in hull if point.y == level) * DBU, 6)

    # An offset under the exact one narrows the diagonal, and the deck reads the narrowest width.
    if offset < width / 2 * geometry.OCTAGON_TAN - 1e-9:
        return None
    return offset


def corner_widths(around: float) -> list[float]:
    """The nearest widths below and above, on a 10 nm step, whose 45-degree corners fall on the grid."""
    found = []
    for direction in (-1, 1):
        for step in range(1, 400):
            candidate = round(around + direction * step * 2 * tech.GRID, 6)
            if candidate < tech.METAL_RULES["TopMetal2"].width:
                break
            if corner_offset(candidate) is not None:
                found.append(candidate)
                break
    return sorted(found)


# PLAN

@dataclass(frozen=True)
class Plan:
    apothems: list[float]  # centreline of each turn, innermost first
    halves: list[float]  # half the length of each turn's flats, along the centreline
    columns: list[float]  # x of the lead and crossing columns, from LB (0) to LA (turns)
    marker_apothem: float
    marker_half: float
    depth: float  # leads below the marker's edge


def _on_grid(value: float) -> bool:
    return abs(value / tech.GRID - round(value / tech.GRID)) < 1e-6


def _ceil_grid(value: float) -> float:
    return round(math.ceil(value / tech.GRID - 1e-6) * tech.GRID, 6)


def _cut_layout(width: float, height: float) -> tuple[int, int]:
    rule = tech.VIA_RULES["TopVia2"]
    pitch = rule.size + rule.space
    enclosure = max(rule.enclosure_below, rule.enclosure_above)
    columns = math.floor((width - 2 * enclosure + rule.space) / pitch + 1e-9)
    rows = math.floor((height - 2 * enclosure + rule.space) / pitch + 1e-9)
    return max(columns, 0), max(rows, 0)


def landing_cuts(width: float) -> int:
    """TopVia2 cuts in the square landing where a crossing of this width meets a turn."""
    columns, rows = _cut_layout(width, width)
    return columns * rows


def cuts_needed(design: dict) -> int:
    current = design["currents"]["terminal"]["winding"].design_ma
    return max(1, math.ceil(current / tech.CURRENT_PER_CUT_MA["TopVia2"] - 1e-9))


def plan(width: float, spacing: float, inner_diameter: float, turns: int, cuts: int) -> Plan | None:
    """Geometry of the winding in um about its centre, or None where the width's corners leave the grid
    or the ends do not fit on the bottom flats."""
    offset = corner_offset(width)
    if offset is None:
        return None
    pitch = width + spacing
    apothems = [round(inner_diameter / 2 + width / 2 + turn * pitch, 6) for turn in range(turns)]

    # Each flat grows by enough that the diagonal gap between turns is never under the spacing.
    first = tech.snap(apothems[0] * geometry.OCTAGON_TAN)
    step = _ceil_grid(spacing * (math.sqrt(2) - 1) + 2 * offset)
    halves = [round(first + turn * step, 6) for turn in range(turns)]
    inner_flats = [half - offset for half in halves]

    # Turn i starts over column i and ends over column i + 1, a pitch to the left.
    start = tech.snap((inner_flats[0] - inner_flats[-1] + turns * pitch) / 2)
    columns = [round(start - index * pitch, 6) for index in range(turns + 1)]
    for turn in range(turns):
        right, left = columns[turn] + width / 2, columns[turn + 1] - width / 2
        if right > inner_flats[turn] + 1e-9 or left < -inner_flats[turn] - 1e-9:
            return None

    # The LB pad below the marker holds as few rows of cuts as the current allows.
    per_row, _ = _cut_layout(width, width)
    rows = math.ceil(cuts / per_row)
    rule = tech.VIA_RULES["TopVia2"]
    depth = _ceil_grid(rows * rule.size + (rows - 1) * rule.space + 2 * max(rule.enclosure_below, rule.enclosure_above))
    marker_apothem = round(apothems[-1] + width / 2 + CLEARANCE, 6)
    return Plan(apothems, halves, columns, marker_apothem, tech.snap(marker_apothem * geometry.OCTAGON_TAN), depth)


def least_inner_diameter(width: float, spacing: float, turns: int, cuts: int) -> float | None:
    """The smallest inner diameter on a 0.1 um step whose bottom flats hold the ends."""
    diameter = 2 * width
    while diameter < 2000:
        if plan(width, spacing, diameter, turns, cuts) is not None:
            return diameter
        diameter = round(diameter + 0.1, 6)
    return None


# CHECKS

def check(design: dict) -> None:
    require(design["currents"], *TERMINALS)
    path = design["path"]
    width, spacing, inner = design["width"], design["spacing"], design["inner_diameter"]
    turns = design["turns"]
    if turns < 1:
        raise DesignError(f"{path}: key turns must be 1 or more")
    minimum = tech.METAL_RULES["TopMetal2"]
    if width < minimum.width:
        raise DesignError(f"{path}: key width {width:g} um is under the TopMetal2 minimum of {minimum.width:g} um")
    if spacing < minimum.space:
        raise DesignError(f"{path}: key spacing {spacing:g} um is under the TopMetal2 minimum of {minimum.space:g} um")
    for key, value in (("width", width / 2), ("spacing", spacing), ("inner_diameter", inner / 2)):
        if not _on_grid(value):
            raise DesignError(f"{path}: key {key} puts the winding off the {tech.GRID * 1000:g} nm grid")
    current = design["currents"]["terminal"]["winding"].design_ma
    for layer in ("TopMetal2", "TopMetal1"):
        if tech.line_capacity_ma(layer, width) < current - 1e-9:
            raise DesignError(f"{path}: key width {width:g} um carries {tech.line_capacity_ma(layer, width):.3g} mA "
                              f"on {layer}, and the winding takes {current:.3g} mA")
    if corner_offset(width) is None:
        raise DesignError(f"{path}: key width {width:g} um puts the 45-degree corners of the winding off the "
                          f"{tech.GRID * 1000:g} nm grid; the nearest that do not are "
                          f"{', '.join(f'{value:g}' for value in corner_widths(width))} um")
    cuts = cuts_needed(design)
    if landing_cuts(width) < cuts:
        raise DesignError(f"{path}: key width {width:g} um gives landings of {landing_cuts(width)} TopVia2 cuts, "
                          f"and the winding takes {current:.3g} mA, which needs {cuts}")
    if plan(width, spacing, inner, turns, cuts) is None:
        least = least_inner_diameter(width, spacing, turns, cuts)
        enough = f"{least:g} um is enough" if least else "no inner_diameter up to 2000 um is enough"
        raise DesignError(f"{path}: key inner_diameter {inner:g} um leaves the bottom flats too short for the ends "
                          f"of {turns} turns; {enough}")


# LAYOUT

def _octagon(apothem: float, half: float, y: float) -> list[tuple[float, float]]:
    """Corners of an octagon about (0, y), counter-clockwise from the right end of the bottom flat."""
    return [(half, y - apothem), (apothem, y - half), (apothem, y + half), (half, y + apothem),
            (-half, y + apothem), (-apothem, y + half), (-apothem, y - half), (-half, y - apothem)]


def _path(cell: db.Cell, layer: int, points: list, width: float, begin: float = 0.0, end: float = 0.0) -> None:
    cell.shapes(layer).insert(db.DPath([db.DPoint(x, y) for x, y in points], width, begin, end))


def _cuts(cell: db.Cell, layer: int, box: db.DBox, needed: int, where: str) -> int:
    rule = tech.VIA_RULES["TopVia2"]
    columns, rows = _cut_layout(box.width(), box.height())
    if columns * rows < needed:
        raise DesignError(f"{where}: {columns * rows} TopVia2 cuts fit and the winding needs {needed}")
    pitch = rule.size + rule.space
    left = tech.snap(box.center().x - (columns * pitch - rule.space) / 2)
    bottom = tech.snap(box.center().y - (rows * pitch - rule.space) / 2)
    for row in range(rows):
        for column in range(columns):
            x, y = left + column * pitch, bottom + row * pitch
            cell.shapes(layer).insert(db.DBox(x, y, x + rule.size, y + rule.size))
    return columns * rows


def build(design: dict) -> tuple[db.Layout, db.Cell, dict]:
    check(design)
    width, spacing, inner = design["width"], design["spacing"], design["inner_diameter"]
    turns = design["turns"]
    needed = cuts_needed(design)
    geometry = plan(width, spacing, inner, turns, needed)

    layout = kit.new_layout()
    top = layout.create_cell(design["cell"])
    router = Router(layout, top)

    def layer(name: str) -> int:
        return layout.layer(*tech.LAYERS[name])

    # The marker's bottom flat lies on y = 0, with the winding's centre above it.
    centre = geometry.marker_apothem
    columns = geometry.columns
    bottom = -geometry.depth
    landings = []  # centres of the squares where TopMetal1 meets TopMetal2

    # TURNS
    # Each turn is one TopMetal2 path, from its start over column i round to its end over
    # column i + 1. A single turn runs on down to both pins, and the outer turn of several to LA.
    for turn in range(turns):
        apothem = geometry.apothems[turn]
        level = centre - apothem
        corners = _octagon(apothem, geometry.halves[turn], centre)
        if turn == 0 and turns == 1:
            points = [(columns[0], bottom), (columns[0], level)] + corners + [(columns[1], level), (columns[1], bottom)]
        else:
            points = [(columns[turn] - width / 2, level)] + corners
            if turn == turns - 1:
                points += [(columns[turn + 1], level), (columns[turn + 1], bottom)]
            else:
                points += [(columns[turn + 1] + width / 2, level)]
        _path(top, layer("TopMetal2"), points, width)

    # CROSSINGS
    # Column 0 takes the inner end out under the other turns to LB; column k joins the end
    # of turn k - 1 to the start of turn k, each a TopMetal1 path between centrelines.
    if turns > 1:
        level = centre - geometry.apothems[0]
        _path(top, layer("TopMetal1"), [(columns[0], level), (columns[0], bottom)], width, begin=width / 2)
        landings.append((columns[0], level))
        for column in range(1, turns):
            upper = centre - geometry.apothems[column - 1]
            lower = centre - geometry.apothems[column]
            _path(top, layer("TopMetal1"), [(columns[column], upper), (columns[column], lower)], width,
                  begin=width / 2, end=width / 2)
            landings += [(columns[column], upper), (columns[column], lower)]

    cut_layer = layer("TopVia2")
    counts = []
    for x, y in landings:
        square = db.DBox(x - width / 2, y - width / 2, x + width / 2, y + width / 2)
        counts.append(_cuts(top, cut_layer, square, needed, f"{design['path']}: landing at ({x:g}, {y:g})"))

    # The LB lead comes up to TopMetal2 below the marker, so that no TopMetal2 inside it
    # stands apart from the turns and counts as one more.
    if turns > 1:
        pad = db.DBox(columns[0] - width / 2, bottom, columns[0] + width / 2, 0.0)
        top.shapes(layer("TopMetal2")).insert(pad)
        counts.append(_cuts(top, cut_layer, pad, needed, f"{design['path']}: LB pad"))

    # MARKER AND PINS
    outline = db.DPolygon([db.DPoint(x, y) for x, y in
                           _octagon(geometry.marker_apothem, geometry.marker_half, centre)])
    for name in ("IND",) + BLOCKS:
        top.shapes(layer(name)).insert(outline)
    pins = {"LA": columns[-1], "LB": columns[0]}
    for pin, x in pins.items():
        top.shapes(layer("IND.pin")).insert(db.DBox(x - width / 2, bottom, x + width / 2, PIN_INSIDE))
        top.shapes(layer("IND.text")).insert(db.DText(pin, db.DTrans(db.DVector(x, PIN_INSIDE / 2))))
    top.shapes(layer("TEXT")).insert(db.DText(MODEL, db.DTrans(db.DVector(0.0, centre))))
    for port, pin in zip(PORTS, ("LA", "LB")):
        router.label(port, "TopMetal2", (pins[pin], bottom / 2))

    # The deck must read back what the design file asks for.
    read = deck_parameters(layout, top)
    wanted = {"w": width, "s": spacing, "d": inner, "nr_r": turns}
    if len(read) != 1 or any(abs(read[0][key] - value) > 1e-6 for key, value in wanted.items()):
        raise DesignError(f"{design['path']}: the kit's deck would read {read}, not {wanted}")

    report = {
        "cell": design["cell"],
        "model": MODEL,
        "turns": turns,
        "winding_width_um": width,
        "winding_spacing_um": spacing,
        "inner_diameter_um": inner,
        "outer_diameter_um": round(outer_diameter(turns, width, spacing, inner), 3),
        "wheeler_ph": round(wheeler_ph(turns, width, spacing, inner), 1),
        "topvia2_cuts": counts,
        "marker_apothem_um": geometry.marker_apothem,
    }
    return layout, top, report


# DECK RULES
# The kit's KLayout LVS deck (ind_derivations.lvs and the inductor extractor) in klayout.db terms.
# The deck also takes device layers such as GatPoly or MIM out of the core; a spiral holds none.

def _region(layout: db.Layout, cell: db.Cell, name: str) -> db.Region:
    index = layout.find_layer(*tech.LAYERS[name])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def _texts(layout: db.Layout, cell: db.Cell, name: str, pattern: str) -> db.Texts:
    index = layout.find_layer(*tech.LAYERS[name])
    return db.Texts() if index is None else db.Texts(cell.begin_shapes_rec(index)).with_match(pattern, False)


def _any_case(text: str) -> str:
    return "".join(f"[{letter.upper()}{letter.lower()}]" if letter.isalpha() else letter for letter in text)


def deck_parameters(layout: db.Layout, cell: db.Cell) -> list[dict]:
    """w, s, d (um) and nr_r of each inductor2 the kit's deck finds in the cell, as it would extract them."""
    where = cell.name
    markers = _region(layout, cell, "IND")
    if markers.is_empty():
        raise ValueError(f"{where}: no IND marker")
    top_metal = _region(layout, cell, "TopMetal2")

    # DERIVATIONS
    core = (top_metal + _region(layout, cell, "TopMetal1")).merged() & markers
    if core.is_empty():
        raise ValueError(f"{where}: no TopMetal1 or TopMetal2 core inside the IND marker")
    ports = (_region(layout, cell, "IND.pin") & core).interacting(markers.edges())
    found = {}
    for name in ("LA", "LB", "LC"):
        found[name] = ports.interacting(_texts(layout, cell, "IND.text", _any_case(name)))
    for name in ("LA", "LB"):
        if found[name].is_empty():
            raise ValueError(f"{where}: no {name} port, an IndPin on the core at the marker's edge "
                             f"under an {name} text")
    cores = core.interacting(found["LA"], 1).interacting(found["LB"], 1)
    if cores.is_empty():
        raise ValueError(f"{where}: no core joins the LA and the LB port")
    both = found["LA"] + found["LB"]
    devices = markers.interacting(_texts(layout, cell, "TEXT", _any_case(MODEL) + "*"))
    devices = devices.interacting(cores).interacting(both).not_interacting(found["LC"])
    if devices.is_empty():
        raise ValueError(f"{where}: no IND marker holds an {MODEL} text over a core")
    measured = top_metal & cores
    longest = max(edge.length() for edge in devices.edges().each())

    # EXTRACTION
    # The deck measures each marker with what connects to it: the narrowest TopMetal2 width, the
    # least space, one turn for each separate TopMetal2 piece, and d from the core's extent
    # across the edge that faces the ports.
    results = []
    for marker in devices.merged().each():
        scope = db.Region(marker)
        own_ports = both.interacting(scope)
        if own_ports.count() != 2:
            raise ValueError(f"{where}: the IND marker at {marker.bbox().center()} has "
                             f"{own_ports.count()} ports, not 2")
        pieces = measured.interacting(scope).merged()
        selected = pieces & scope
        widths = [pair.distance() for pair in
                  selected.width_check(longest, metrics=db.Metrics.Projection, min_projection=10).each()]
        widths = [value for value in widths if value > 0]

        # The deck hands space_check its metrics where the call takes whole_edges, so it measures
        # Euclidian distances between whole edges; so does this.
        spaces = [pair.distance() for pair in selected.space_check(longest, True).each()]
        if not widths or not spaces:
            raise ValueError(f"{where}: the deck finds no TopMetal2 width or space in the marker at "
                             f"{marker.bbox().center()}")
        width, space, turns = min(widths), min(spaces), pieces.count()
        extents = cores.interacting(scope).extents().edges()
        facing = extents.interacting(own_ports)
        across = extents.not_interacting(facing).length()
        diameter = max(across - 2 * (turns - 1) * space - 2 * turns * width, 0)
        dbu = layout.dbu
        results.append({"w": round(width * dbu, 6), "s": round(space * dbu, 6), "d": round(diameter * dbu, 6),
                        "nr_r": turns})
    return results


def marker_parameters(layout: db.Layout, cell: db.Cell, marker: db.Polygon) -> dict:
    """The deck's reading of the one spiral in marker, from a copy that holds nothing else."""
    window = db.Region(marker.bbox().enlarged(PIN_REACH, PIN_REACH))
    single = db.Layout()
    single.dbu = layout.dbu
    copy = single.create_cell("spiral")
    for name in ("TopMetal2", "TopMetal1", "IND", "IND.pin"):
        shapes = _region(layout, cell, name) & window
        copy.shapes(single.layer(*tech.LAYERS[name])).insert(shapes)
    for name in ("IND.text", "TEXT"):
        texts = db.Texts(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).interacting(window)
        copy.shapes(single.layer(*tech.LAYERS[name])).insert(texts)
    values = deck_parameters(single, copy)
    if len(values) != 1:
        raise ValueError(f"the deck reads {len(values)} spirals in the IND marker at {marker.bbox().center()}")
    return values[0]
