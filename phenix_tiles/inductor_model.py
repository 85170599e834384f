import argparse
import math
import numbers
import shlex
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as db
import numpy as np

from . import geometry, tech


class InductorError(ValueError):
    pass


MU0 = tech.MU0
EPS0 = tech.EPS0
SILICON_PERMITTIVITY = 11.9
TAN_EIGHTH = geometry.OCTAGON_TAN  # side of a regular octagon over its width across flats

DESIGN_HZ = 28e9
AGREEMENT = 0.10
LONGEST_M = 1e-3  # a spiral length beyond this was given in micrometres, not metres

# CURRENT SHEET
# Mohan, del Mar Hershenson, Boyd and Lee, "Simple Accurate Expressions for Planar Spiral
# Inductances", IEEE JSSC 34 (10), 1999, Table II, octagon.
C1, C2, C3, C4 = 1.07, 2.29, 0.0, 0.19


def checked_geometry(w, s, d, turns) -> tuple[float, float, float, int]:
    """Width, space and inner diameter in metres and the turn count, or InductorError."""
    values = []
    for name, value in (("w", w), ("s", s), ("d", d)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise InductorError(f"{name} = {value!r} is not a number")
        if not math.isfinite(value) or value <= 0:
            raise InductorError(f"{name} = {value!r} must be a positive length in metres")
        if value > LONGEST_M:
            raise InductorError(f"{name} = {value!r} is over {LONGEST_M:g} m; lengths are in metres")
        values.append(float(value))
    if isinstance(turns, bool) or not isinstance(turns, numbers.Real) or not math.isfinite(turns):
        raise InductorError(f"nr_r = {turns!r} is not a number")
    if turns < 1 or turns != int(turns):
        raise InductorError(f"nr_r = {turns!r} must be a whole number of turns, at least 1")
    return values[0], values[1], values[2], int(turns)


def outer_diameter(w, s, d, turns) -> float:
    """Across flats, as the kit's LVS deck measures it: d = dout - 2 (n - 1) s - 2 n w."""
    w, s, d, turns = checked_geometry(w, s, d, turns)
    return geometry.spiral_outer_diameter(d, w, s, turns)


def current_sheet_inductance(w, s, d, turns) -> float:
    """Inductance in henries of an octagonal spiral, lengths in metres, d the inner diameter across flats."""
    w, s, d, turns = checked_geometry(w, s, d, turns)
    dout = outer_diameter(w, s, d, turns)
    davg = (dout + d) / 2
    rho = (dout - d) / (dout + d)
    return MU0 * turns ** 2 * davg * C1 / 2 * (math.log(C2 / rho) + C3 * rho + C4 * rho ** 2)


# ELEMENT VALUES
# models/inductor2.spice computes the same values from the same expressions; a change here
# goes there too.

SAKURAI_AREA = 1.15  # Sakurai and Tamaru, IEEE T-ED 30 (2), 1983, line over a plane
SAKURAI_FRINGE = 2.80
SAKURAI_EXPONENT = 0.222


@dataclass(frozen=True)
class Model:
    inductance: float  # current sheet, H
    series_inductance: float  # in series with the DC resistance
    skin_inductance: float  # across the skin resistance
    dc_resistance: float  # ohm, at the model's temperature
    skin_resistance: float
    oxide_capacitance: float  # F, at each end
    substrate_resistance: float  # each end to the substrate pin
    substrate_capacitance: float
    temperature: float  # C


def winding_lengths(w, s, d, turns) -> tuple[float, float, int, int]:
    """TopMetal2 and TopMetal1 centreline lengths in metres, TopVia2 landings and the cuts in each.

    The turns are taken as regular octagons. As phenix_tiles/spiral.py draws them, n - 1 TopMetal1
    crossings of one pitch join the turns and an underpass of n - 1 pitches takes the inner end
    out past the outer turn, with a square landing of cuts at each end but the one outside.
    """
    w, s, d, turns = checked_geometry(w, s, d, turns)
    pitch = w + s
    topmetal2 = 8 * TAN_EIGHTH * turns * (d + w + (turns - 1) * pitch)
    topmetal1 = 2 * (turns - 1) * pitch
    rule = tech.VIA_RULES["TopVia2"]
    row = max(1, math.floor((w * 1e6 - 2 * rule.enclosure_below + rule.space) / (rule.size + rule.space)))
    return topmetal2, topmetal1, 2 * turns - 1 if turns > 1 else 0, row * row


def shell_factor(width: float, thickness: float, resistivity: float, hz: float) -> float:
    """AC over DC resistance of a bar whose current keeps to a shell one skin depth deep."""
    depth = math.sqrt(resistivity / (math.pi * hz * MU0))
    core_width = width - 2 * depth * (1 - math.exp(-width / (2 * depth)))
    core_thickness = thickness - 2 * depth * (1 - math.exp(-thickness / (2 * depth)))
    return width * thickness / (width * thickness - core_width * core_thickness)


def _resistances(w, s, d, turns) -> tuple[float, float, float]:
    topmetal2, topmetal1, arrays, cuts = winding_lengths(w, s, d, turns)
    return (tech.SHEET_OHM["TopMetal2"] * topmetal2 / w, tech.SHEET_OHM["TopMetal1"] * topmetal1 / w,
            arrays * tech.CUT_OHM["TopVia2"] / cuts)


def ac_resistance(w, s, d, turns, hz: float) -> float:
    """Series resistance at T0 from the shell skin depth of each metal, proximity left out."""
    w, s, d, turns = checked_geometry(w, s, d, turns)
    topmetal2, topmetal1, via = _resistances(w, s, d, turns)
    factors = []
    for metal in ("TopMetal2", "TopMetal1"):
        thickness = tech.METAL_THICKNESS_UM[metal] * 1e-6
        factors.append(shell_factor(w, thickness, tech.SHEET_OHM[metal] * thickness, hz))
    return topmetal2 * factors[0] + topmetal1 * factors[1] + via


def skin_ladder(first: float, second: float, hz: float = DESIGN_HZ) -> tuple[float, float]:
    """Skin resistance and the inductance across it that put a series R on given rises over its DC value
    at hz and 2 hz.

    The skin resistance R1 sits across L1 and in series with R0 and the rest of L, which rises
    from R0 towards R0 + R1 with one pole, so the rise at 2 hz lies between 1 and 4 times the one at hz.
    """
    if not first > 0 or not math.isfinite(second):
        raise InductorError(f"skin rise of {first!r} ohm at {hz / 1e9:g} GHz is not a positive number")
    ratio = second / first
    if not 1 < ratio < 4:
        raise InductorError(f"skin rise from {hz / 1e9:g} to {2 * hz / 1e9:g} GHz is {ratio:.3f}, "
                            "outside the one-pole ladder's 1 to 4")
    corner = (4 - ratio) / (4 * (ratio - 1))  # (f / fc)^2 at hz
    resistance = first * (1 + corner) / corner
    return resistance, resistance * math.sqrt(corner) / (2 * math.pi * hz)


def model(w, s, d, turns, temperature: float = tech.T0_C) -> Model:
    w, s, d, turns = checked_geometry(w, s, d, turns)
    if isinstance(temperature, bool) or not isinstance(temperature, numbers.Real) or not math.isfinite(temperature):
        raise InductorError(f"temperature {temperature!r} is not a number")
    inductance = current_sheet_inductance(w, s, d, turns)

    # DC resistance
    topmetal2, topmetal1, via = _resistances(w, s, d, turns)
    dc = topmetal2 + topmetal1 + via
    tc = (topmetal2 * tech.SHEET_TC_PPM["TopMetal2"] + topmetal1 * tech.SHEET_TC_PPM["TopMetal1"]) * 1e-6 / dc

    # Skin ladder. R1 and L1 put R(f) on the shell curve at the carrier and at its second
    # harmonic, and L1 comes off the series L so the inductance at DC stays the current-sheet value.
    skin_resistance, skin_inductance = skin_ladder(ac_resistance(w, s, d, turns, DESIGN_HZ) - dc,
                                                   ac_resistance(w, s, d, turns, 2 * DESIGN_HZ) - dc)
    if skin_inductance >= inductance:
        raise InductorError("the skin ladder needs more inductance than the spiral has")

    # Shunts. Turns 2 um apart under 11 um of oxide shield one another, so the winding band of
    # n w metal fringes at its two outer edges only.
    height = tech.metal_bottom_um("TopMetal2") * 1e-6
    thickness = tech.METAL_THICKNESS_UM["TopMetal2"] * 1e-6
    dout = outer_diameter(w, s, d, turns)
    band = 8 * TAN_EIGHTH * (dout + d) / 2
    per_length = SAKURAI_AREA * turns * w / height + SAKURAI_FRINGE * (thickness / height) ** SAKURAI_EXPONENT
    oxide = EPS0 * tech.oxide_permittivity() * band * per_length

    # The footprint spreads into the substrate like a disc of equal area, R = rho / (4 a), and
    # the same geometry gives R C = rho eps of silicon.
    resistivity = tech.SUBSTRATE_OHM_CM / 100
    radius = math.sqrt(2 * TAN_EIGHTH * dout ** 2 / math.pi)
    spreading = resistivity / (4 * radius)

    rise = temperature - tech.T0_C
    return Model(
        inductance=inductance,
        series_inductance=inductance - skin_inductance,
        skin_inductance=skin_inductance,
        dc_resistance=dc * (1 + tc * rise),
        skin_resistance=skin_resistance * (1 + tc / 2 * rise),  # a skin-limited R follows sqrt(rho)
        oxide_capacitance=oxide / 2,
        substrate_resistance=2 * spreading,
        substrate_capacitance=resistivity * SILICON_PERMITTIVITY * EPS0 / (2 * spreading),
        temperature=float(temperature),
    )


def series_impedance(values: Model, hz: float) -> complex:
    omega = 2 * math.pi * hz
    skin = values.skin_resistance * 1j * omega * values.skin_inductance / (
        values.skin_resistance + 1j * omega * values.skin_inductance)
    return values.dc_resistance + 1j * omega * values.series_inductance + skin


def shunt_admittance(values: Model, hz: float) -> complex:
    omega = 2 * math.pi * hz
    substrate = 1 / (1 / values.substrate_resistance + 1j * omega * values.substrate_capacitance)
    return 1 / (1 / (1j * omega * values.oxide_capacitance) + substrate)


def input_impedance(values: Model, hz: float) -> complex:
    """Impedance at LA with LB and the substrate pin grounded."""
    return 1 / (shunt_admittance(values, hz) + 1 / series_impedance(values, hz))


def quality(values: Model, hz: float = DESIGN_HZ) -> float:
    impedance = input_impedance(values, hz)
    return impedance.imag / impedance.real


# LAYOUT
IND = tech.LAYERS["IND"]
VIA = tech.LAYERS["TopVia2"]
WINDING = ("TopMetal2", "TopMetal1")
PINS = ("LA", "LB")
JOIN_UM = 1e-4  # path ends closer than this are one point


@dataclass
class Centreline:
    layer: str
    points: np.ndarray  # (k, 2) um
    width: float  # um

    def ends(self) -> tuple[np.ndarray, np.ndarray]:
        return self.points[0], self.points[-1]


@dataclass
class Winding:
    name: str
    starts: np.ndarray  # (n, 3) m, in the order the current runs from LA to LB
    ends: np.ndarray
    widths: np.ndarray  # m
    thicknesses: np.ndarray


def _at(point) -> str:
    return f"({point[0]:.3f}, {point[1]:.3f})"


def _read_layout(gds_path) -> db.Layout:
    path = Path(gds_path)
    if not path.is_file():
        raise InductorError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InductorError(f"{path}: not a readable GDS file ({str(error).splitlines()[0]})") from None
    return layout


def _top(layout: db.Layout, gds_path, cell: str | None) -> db.Cell:
    if cell is not None:
        found = layout.cell(cell)
        if found is None:
            raise InductorError(f"{Path(gds_path).name} has no cell {cell}")
        return found
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InductorError(f"{Path(gds_path).name} has {len(tops)} top cells; name one")
    return tops[0]


def _marker_shapes(layout: db.Layout, top: db.Cell):
    """Each IND marker as (its cell, transformation into the top cell in um, polygon in top um)."""
    index = layout.find_layer(*IND)
    if index is None:
        return []
    markers = []
    iterator = top.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_polygon() or shape.is_box() or shape.is_path():
            trans = iterator.dtrans()
            markers.append((iterator.cell(), trans, shape.dpolygon.transformed(trans)))
        iterator.next()
    return markers


def _cell_shapes(cell: db.Cell, trans: db.DCplxTrans, index: int | None, near: db.DBox, flags=None):
    """Shapes of a layer in a marker's cell that touch a box in top um, with their transformation to top."""
    if index is None:
        return
    iterator = cell.begin_shapes_rec_touching(index, near.transformed(trans.inverted()))
    if flags is not None:
        iterator.shape_flags = flags
    while not iterator.at_end():
        yield iterator.shape(), trans * iterator.dtrans()
        iterator.next()


def _labels(layout: db.Layout, cell: db.Cell, trans: db.DCplxTrans, marker: db.DPolygon) -> dict:
    found = {name: [] for name in PINS}
    reach = marker.bbox().enlarged(2, 2)
    for index in layout.layer_indexes():
        for shape, shape_trans in _cell_shapes(cell, trans, index, reach, db.Shapes.STexts):
            if shape.text_string.upper() in found:
                text = shape.dtext.transformed(shape_trans)
                found[shape.text_string.upper()].append(np.array([text.x, text.y]))
    return found


def _winding_paths(layout, cell, trans, marker: db.DPolygon, dbu: float, where: str) -> tuple[list, db.Region]:
    area = db.Region(marker.to_itype(dbu))
    paths = []
    drawn = db.Region()
    covered = db.Region()
    for name in WINDING:
        for shape, shape_trans in _cell_shapes(cell, trans, layout.find_layer(*tech.LAYERS[name]), marker.bbox()):
            if shape.is_path():
                path = shape.dpath.transformed(shape_trans)
                outline = db.Region(path.polygon().to_itype(dbu))
                if outline.interacting(area).is_empty():
                    continue
                points = np.array([[point.x, point.y] for point in path.each_point()])
                if len(points) < 2 or path.width <= 0:
                    raise InductorError(f"{where}: {name} path at {_at(points[0])} has no length or width")
                paths.append(Centreline(name, points, path.width))
                covered += outline
            elif shape.is_box() or shape.is_polygon() or shape.is_simple_polygon():
                drawn += db.Region(shape.dpolygon.transformed(shape_trans).to_itype(dbu)) & area
    if paths and not (drawn - covered).is_empty():
        box = (drawn - covered).bbox().to_dtype(dbu)
        centre = (box.center().x, box.center().y)
        raise InductorError(f"{where}: the winding has polygons that are not PATH elements, near {_at(centre)}")
    if not paths:
        if not drawn.is_empty():
            raise InductorError(f"{where}: the winding is drawn as polygons, not PATH elements")
        raise InductorError(f"{where}: no TopMetal2 or TopMetal1 path inside the IND marker")
    return paths, area


def _pin(labels: dict, name: str, where: str) -> np.ndarray:
    points = labels[name]
    if not points:
        raise InductorError(f"{where}: no {name} label at the IND marker")
    if any(np.linalg.norm(point - points[0]) > 1.0 for point in points):
        raise InductorError(f"{where}: {name} labels at more than one place")
    return points[0]


def _distance_to_line(point: np.ndarray, points: np.ndarray) -> float:
    """Least distance from a point to a polyline."""
    first, second = points[:-1], points[1:]
    direction = second - first
    length2 = np.einsum("ij,ij->i", direction, direction)
    along = np.clip(np.einsum("ij,ij->i", point - first, direction) / np.where(length2 > 0, length2, 1), 0, 1)
    return float(np.min(np.linalg.norm(first + along[:, None] * direction - point, axis=1)))


def _on(path: Centreline, point: np.ndarray) -> bool:
    return _distance_to_line(point, path.points) <= path.width / 2 + JOIN_UM


def _chain(paths: list, labels: dict, vias: db.Region, dbu: float, where: str) -> list[Centreline]:
    """The winding's paths in the order the current runs from LA to LB, each pointing that way."""
    start, finish = _pin(labels, "LA", where), _pin(labels, "LB", where)
    reach = 2 * dbu  # beyond half the narrower width, for ends that meet on a landing

    # entry at LA: the label sits on a lead, whose nearer end is where the current comes in
    nearest = None
    for index, path in enumerate(paths):
        if not _on(path, start):
            continue
        for flip, end in enumerate(path.ends()):
            gap = float(np.linalg.norm(end - start))
            if nearest is None or gap < nearest[0]:
                nearest = (gap, index, flip)
    if nearest is None:
        raise InductorError(f"{where}: LA at {_at(start)} is not on a winding path")
    _, index, flip = nearest

    order = []
    unused = set(range(len(paths)))
    while True:
        path = paths[index]
        points = path.points[::-1] if flip else path.points
        order.append(Centreline(path.layer, points, path.width))
        unused.discard(index)
        here = points[-1]

        # next path, through TopVia2 where the layer changes
        candidates = []
        for other in sorted(unused):
            candidate = paths[other]
            half = min(path.width, candidate.width) / 2
            for other_flip, end in enumerate(candidate.ends()):
                if np.linalg.norm(end - here) > half + reach:
                    continue
                if candidate.layer != path.layer:
                    middle = (end + here) / 2
                    probe = db.DBox(middle[0] - half, middle[1] - half, middle[0] + half, middle[1] + half)
                    if vias.interacting(db.Region(probe.to_itype(dbu))).is_empty():
                        continue
                candidates.append((other, other_flip))
        if len(candidates) > 1:
            raise InductorError(f"{where}: the winding branches at {_at(here)}")
        if not candidates:
            break
        index, flip = candidates[0]

    last = order[-1]
    if not _on(last, finish) or np.linalg.norm(here - finish) > np.linalg.norm(last.points[0] - finish):
        raise InductorError(f"{where}: the path from LA stops at {_at(here)}, not at LB {_at(finish)}")
    if unused:
        raise InductorError(f"{where}: {len(unused)} winding paths are not on the path from LA to LB")
    return order


def _height_m(layer: str) -> float:
    return (tech.metal_bottom_um(layer) + tech.METAL_THICKNESS_UM[layer] / 2) * 1e-6


def _clipped(start: np.ndarray, end: np.ndarray, area: db.Region, dbu: float) -> list[tuple[np.ndarray, np.ndarray]]:
    edge = db.DEdge(start[0], start[1], end[0], end[1]).to_itype(dbu)
    direction = end - start
    pieces = []
    for part in db.Edges([edge]).inside_part(area).each():
        first = np.array([part.p1.x, part.p1.y]) * dbu
        second = np.array([part.p2.x, part.p2.y]) * dbu
        if np.dot(second - first, direction) < 0:
            first, second = second, first
        pieces.append((first, second))
    pieces.sort(key=lambda piece: np.dot(piece[0] - start, direction))
    return pieces


def _joined(order: list[Centreline]) -> list[np.ndarray]:
    """Centrelines that meet: where one path ends on the landing of the next, the current turns at
    the point that lies on both, and the metal past it is a stub that carries none."""
    lines = [path.points.copy() for path in order]
    for before, after in zip(lines[:-1], lines[1:]):
        end, start = before[-1], after[0]
        if np.linalg.norm(end - start) <= JOIN_UM:
            after[0] = end
        elif _distance_to_line(start, before[-2:]) <= JOIN_UM:
            before[-1] = start
        elif _distance_to_line(end, after[:2]) <= JOIN_UM:
            after[0] = end
    return lines


def _segments(order: list[Centreline], area: db.Region, dbu: float, where: str) -> tuple:
    starts, ends, widths, thicknesses = [], [], [], []

    def add(first, second, width, thickness):
        starts.append(first)
        ends.append(second)
        widths.append(width)
        thicknesses.append(thickness)

    previous = None
    for path, points in zip(order, _joined(order)):
        height = _height_m(path.layer)
        width = path.width * 1e-6
        thickness = tech.METAL_THICKNESS_UM[path.layer] * 1e-6
        if previous is not None:
            last, last_layer, last_width = previous
            # The via stands at the end of the path before, between the two metals' mid-planes,
            # and a start that still lies off that end is bridged on the new metal.
            if last_layer != path.layer:
                column = min(width, last_width)
                add(np.array([*last * 1e-6, _height_m(last_layer)]), np.array([*last * 1e-6, height]), column, column)
            if np.linalg.norm(points[0] - last) > JOIN_UM:
                points = np.vstack([last, points])
        for first, second in zip(points[:-1], points[1:]):
            if np.linalg.norm(second - first) <= JOIN_UM:
                continue
            for piece_start, piece_end in _clipped(first, second, area, dbu):
                if np.linalg.norm(piece_end - piece_start) > JOIN_UM:
                    add(np.array([*piece_start * 1e-6, height]), np.array([*piece_end * 1e-6, height]), width, thickness)
        previous = (points[-1], path.layer, width)
    if not starts:
        raise InductorError(f"{where}: the winding has no length inside the IND marker")
    return np.array(starts), np.array(ends), np.array(widths), np.array(thicknesses)


def read_windings(gds_path, cell: str | None = None) -> list[Winding]:
    """Every spiral of a cell: the PATH centrelines inside each IND marker, from LA to LB."""
    layout = _read_layout(gds_path)
    top = _top(layout, gds_path, cell)
    dbu = layout.dbu
    markers = _marker_shapes(layout, top)
    if not markers:
        raise InductorError(f"{Path(gds_path).name}: no IND marker in {top.name}")
    via_index = layout.find_layer(*VIA)
    vias = db.Region() if via_index is None else db.Region(top.begin_shapes_rec(via_index))

    named = [marker[0].name for marker in markers]
    windings = []
    for holder, trans, marker in markers:
        centre = marker.bbox().center()
        name = holder.name if named.count(holder.name) == 1 else f"{holder.name} at {_at((centre.x, centre.y))}"
        where = f"{Path(gds_path).name}: {name}"
        paths, area = _winding_paths(layout, holder, trans, marker, dbu, where)
        order = _chain(paths, _labels(layout, holder, trans, marker), vias, dbu, where)
        starts, ends, widths, thicknesses = _segments(order, area, dbu, where)
        windings.append(Winding(name, starts, ends, widths, thicknesses))
    return windings


# PARTIAL INDUCTANCE
# Each straight piece is a bar with the Grover and Rosa self inductance; every pair of pieces adds
# the mutual inductance of their centreline filaments, signed by the directions of their currents.

PARALLEL = 1e-3  # sine of the angle below which two pieces count as parallel


def bar_self_inductance(length, width, thickness):
    """Partial self inductance of a straight rectangular bar, all in metres and henries."""
    length = np.asarray(length, dtype=float)
    section = np.asarray(width, dtype=float) + np.asarray(thickness, dtype=float)
    return MU0 / (2 * math.pi) * length * (np.log(2 * length / section) + 0.5 + section / (3 * length))


def _log_ratio(coefficient, length, distance_sum, scale):
    # coefficient * atanh(length / distance_sum). The argument reaches 1 only where a piece ends on
    # the other, and there the coefficient, that end's distance from the crossing, is zero.
    gap = np.maximum(distance_sum - length, 1e-300)
    value = coefficient * 0.5 * np.log((distance_sum + length) / gap)
    return np.where(np.abs(coefficient) < 1e-12 * scale, 0.0, value)


def _parallel(a0, a1, b0, b1):
    axis = a1 - a0
    length = np.linalg.norm(axis, axis=1)
    axis = axis / length[:, None]
    first = np.einsum("ij,ij->i", b0 - a0, axis)
    second = np.einsum("ij,ij->i", b1 - a0, axis)
    low, high = np.minimum(first, second), np.maximum(first, second)
    offset0 = b0 - a0 - first[:, None] * axis
    offset1 = b1 - a0 - second[:, None] * axis
    distance = (np.linalg.norm(offset0, axis=1) + np.linalg.norm(offset1, axis=1)) / 2
    overlap = np.minimum(high, length) - np.maximum(low, 0)
    if np.any((distance < 1e-6 * length) & (overlap > 1e-6 * length)):
        raise InductorError("two pieces of winding lie on top of each other")
    distance = np.maximum(distance, 1e-9 * length)  # collinear pieces: the terms in ln d cancel

    def primitive(u):
        return u * np.arcsinh(u / distance) - np.sqrt(u * u + distance * distance)

    integral = primitive(high) - primitive(high - length) - primitive(low) + primitive(low - length)
    sign = np.sign(np.einsum("ij,ij->i", a1 - a0, b1 - b0))
    return MU0 / (4 * math.pi) * sign * integral


def _inclined(a0, a1, b0, b1):
    # Grover, Inductance Calculations, filaments in any position: mu and nu place the starts from
    # the feet of the common perpendicular, d its length, R1 to R4 the end-to-end distances.
    u = a1 - a0
    l = np.linalg.norm(u, axis=1)
    u = u / l[:, None]
    v = b1 - b0
    m = np.linalg.norm(v, axis=1)
    v = v / m[:, None]
    cosine = np.einsum("ij,ij->i", u, v)
    normal = np.cross(u, v)
    sine = np.linalg.norm(normal, axis=1)
    d = np.abs(np.einsum("ij,ij->i", b0 - a0, normal / sine[:, None]))
    apart = a0 - b0
    along_u = np.einsum("ij,ij->i", u, apart)
    along_v = np.einsum("ij,ij->i", v, apart)
    mu = -(cosine * along_v - along_u) / (1 - cosine ** 2)
    nu = -(along_v - cosine * along_u) / (1 - cosine ** 2)
    r1 = np.linalg.norm(a1 - b1, axis=1)
    r2 = np.linalg.norm(a1 - b0, axis=1)
    r3 = np.linalg.norm(a0 - b0, axis=1)
    r4 = np.linalg.norm(a0 - b1, axis=1)

    scale = l + m
    main = 2 * (_log_ratio(mu + l, m, r1 + r2, scale) + _log_ratio(nu + m, l, r1 + r4, scale)
                - _log_ratio(mu, m, r3 + r4, scale) - _log_ratio(nu, l, r2 + r3, scale))

    skew = d > 1e-12 * scale
    omega = np.zeros_like(d)
    if np.any(skew):
        ds, cs, ss = d[skew], cosine[skew], sine[skew]

        def angle(x, y, r):
            return np.arctan((ds * ds * cs + x * y * ss * ss) / (ds * r * ss))

        mus, nus, ls, ms = mu[skew], nu[skew], l[skew], m[skew]
        omega[skew] = (angle(mus + ls, nus + ms, r1[skew]) - angle(mus + ls, nus, r2[skew])
                       + angle(mus, nus, r3[skew]) - angle(mus, nus + ms, r4[skew])) * ds / ss
    return MU0 / (4 * math.pi) * cosine * (main - omega)


def filament_mutual(a0, a1, b0, b1) -> np.ndarray:
    """Mutual inductance in henries of straight filaments a0-a1 and b0-b1, arrays of (n, 3) points in metres."""
    a0, a1, b0, b1 = (np.atleast_2d(np.asarray(point, dtype=float)) for point in (a0, a1, b0, b1))
    u = a1 - a0
    v = b1 - b0
    sine = np.linalg.norm(np.cross(u, v), axis=1) / (np.linalg.norm(u, axis=1) * np.linalg.norm(v, axis=1))
    parallel = sine < PARALLEL
    result = np.zeros(len(a0))
    if np.any(parallel):
        result[parallel] = _parallel(a0[parallel], a1[parallel], b0[parallel], b1[parallel])
    if np.any(~parallel):
        result[~parallel] = _inclined(a0[~parallel], a1[~parallel], b0[~parallel], b1[~parallel])
    return result


def winding_inductance(winding: Winding) -> float:
    lengths = np.linalg.norm(winding.ends - winding.starts, axis=1)
    total = float(np.sum(bar_self_inductance(lengths, winding.widths, winding.thicknesses)))
    first, second = np.triu_indices(len(lengths), k=1)
    if len(first):
        total += 2 * float(np.sum(filament_mutual(winding.starts[first], winding.ends[first],
                                                  winding.starts[second], winding.ends[second])))
    return total


def mutual_inductance(first: Winding, second: Winding) -> float:
    """Sum over every pair of pieces of the two windings, each with the current from LA to LB."""
    i, j = np.meshgrid(np.arange(len(first.starts)), np.arange(len(second.starts)), indexing="ij")
    i, j = i.ravel(), j.ravel()
    return float(np.sum(filament_mutual(first.starts[i], first.ends[i], second.starts[j], second.ends[j])))


def partial_inductance(gds_path, cell: str | None = None) -> float:
    """Inductance in henries of the one spiral of a cell, from its PATH centrelines."""
    windings = read_windings(gds_path, cell)
    if len(windings) != 1:
        raise InductorError(f"{Path(gds_path).name}: {len(windings)} spirals, not one; "
                            "python3 -m phenix_tiles.coupling reads a cell of several")
    return winding_inductance(windings[0])


# AGREEMENT

def relative_difference(sheet: float, partial: float) -> float:
    """Partial-inductance sum against the current-sheet value, which the SPICE model uses."""
    for value in (sheet, partial):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
            raise InductorError(f"inductance {value!r} is not a positive number")
    return abs(partial - sheet) / sheet


def agreement(rows) -> tuple[float, str]:
    """Worst relative difference over (name, current sheet, partial) rows, and the name that has it."""
    worst = None
    for name, sheet, partial in rows:
        difference = relative_difference(sheet, partial)
        if worst is None or difference > worst[0]:
            worst = (difference, name)
    if worst is None:
        raise InductorError("no spirals to compare")
    return worst


def check_agreement(rows, limit: float = AGREEMENT) -> tuple[float, str]:
    worst, name = agreement(rows)
    if worst > limit:
        raise InductorError(f"{name}: the two inductances differ by {100 * worst:.1f} %, over {100 * limit:.0f} %")
    return worst, name


# DESIGN FILES

@dataclass(frozen=True)
class Spiral:
    cell: str
    width: float  # um
    spacing: float
    inner_diameter: float
    turns: int

    def metres(self) -> tuple[float, float, float, int]:
        return self.width * 1e-6, self.spacing * 1e-6, self.inner_diameter * 1e-6, self.turns


def load_spiral(path) -> Spiral:
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise InductorError(f"{path}: no such design file") from None
    except tomllib.TOMLDecodeError as error:
        raise InductorError(f"{path}: not TOML ({error})") from None
    for key in ("width", "spacing", "inner_diameter", "turns"):
        if key not in table:
            raise InductorError(f"{path}: missing key {key}")
        if isinstance(table[key], bool) or not isinstance(table[key], (int, float)):
            raise InductorError(f"{path}: key {key} is {table[key]!r}, not a number")
    cell = table.get("cell", path.stem)
    if not isinstance(cell, str) or not cell:
        raise InductorError(f"{path}: key cell is not a name")
    spiral = Spiral(cell, float(table["width"]), float(table["spacing"]), float(table["inner_diameter"]),
                    table["turns"])
    try:
        turns = checked_geometry(*spiral.metres())[3]
    except InductorError as error:
        raise InductorError(f"{path}: {error}") from None
    return replace(spiral, turns=turns)


# TABLE

COLUMNS = (("cell", 20, "s"), ("w um", 6, ".2f"), ("s um", 6, ".2f"), ("d um", 7, ".2f"), ("turns", 5, "d"),
           ("L sheet pH", 10, ".1f"), ("L partial pH", 12, ".1f"), ("diff %", 6, "+.1f"), ("R dc ohm", 8, ".3f"),
           ("R 28G ohm", 9, ".3f"), ("Q 28G", 6, ".1f"))


def table_row(spiral: Spiral, gds_path) -> tuple:
    w, s, d, turns = spiral.metres()
    values = model(w, s, d, turns)
    sheet = values.inductance
    partial = partial_inductance(gds_path, spiral.cell)
    return (spiral.cell, spiral.width, spiral.spacing, spiral.inner_diameter, spiral.turns, sheet * 1e12,
            partial * 1e12, 100 * (partial - sheet) / sheet, values.dc_resistance,
            series_impedance(values, DESIGN_HZ).real, quality(values))


def table_lines(rows: list[tuple]) -> list[str]:
    def cell(value, width, kind):
        align = "<" if kind == "s" else ">"
        sign, kind = (kind[0], kind[1:]) if kind.startswith("+") else ("", kind)
        return f"{value:{align}{sign}{width}{kind}}"

    lines = ["  ".join(cell(title, width, "s" if kind == "s" else "") for title, width, kind in COLUMNS)]
    lines += ["  ".join(cell(value, width, kind) for value, (_, width, kind) in zip(row, COLUMNS)) for row in rows]
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m phenix_tiles.inductor_model")
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("table", help="L by both methods, R and Q at 28 GHz of spiral design files")
    table.add_argument("spirals", nargs="+", help="design files cells/spiral/*.toml")
    table.add_argument("--gds", default="build/gds", help="folder of the built CELL.gds")
    table.add_argument("--out", help="file to write, else standard output")
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return 0 if stop.code == 0 else 1

    try:
        rows = []
        for path in args.spirals:
            spiral = load_spiral(path)
            rows.append(table_row(spiral, Path(args.gds) / f"{spiral.cell}.gds"))
        worst, name = agreement([(row[0], row[5], row[6]) for row in rows])
    except InductorError as error:
        print(f"inductor_model: {error}", file=sys.stderr)
        return 1

    command = "python3 -m phenix_tiles.inductor_model " + shlex.join(argv if argv is not None else sys.argv[1:])
    lines = [f"# generated by {command}",
             "# L sheet: current-sheet expression of models/inductor2.spice; L partial: GDS centrelines; "
             "R and Q at 27 C, LB and substrate grounded"]
    lines += table_lines(rows)
    lines.append(f"worst difference {100 * worst:.1f} % ({name}), limit {100 * AGREEMENT:.0f} %")
    text = "\n".join(lines) + "\n"
    if args.out:
        Path(args.out).write_text(text)
    else:
        sys.stdout.write(text)
    return 0 if worst <= AGREEMENT else 1


if __name__ == "__main__":
    sys.exit(main())
