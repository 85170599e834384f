import argparse
import math
import os
import re
import sys
from bisect import bisect_right
from collections import defaultdict
from dataclasses import dataclass, field

import klayout.db as db
import numpy as np
from scipy import sparse
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

from . import tech
from .design import DesignError, load_currents
from .extract import ExtractError
from .extract import spirals as find_spirals
from .spiral import WINDING_LAYERS, marker_parameters


class EmError(ValueError):
    pass


TINY_OHM = 1e-6  # same-layer overlap, and a pin to each rectangle it touches
SLACK = 1e-6  # solved currents carry rounding of about 1e-8, so a utilisation this close to 1 is at the limit
LISTED = 3  # places named in a message before the rest are counted

PASS_THROUGH = ("rppd.ends", "cmim.plates", "inductor2.ends")  # pins whose current leaves again at the other end
DIFFUSION = ("Activ", "GatPoly")  # joined to Metal1 through Cont, never a current path here
IGNORED = ("nSD", "pSD", "NWell", "PWell.block", "TEXT", "IND.text",  # no current on these
           *(name for name in tech.LAYERS if name.endswith(".nofill")))
MARKER = ("IND", "IND.pin")  # a spiral's marker and pins, read as a device

LAYER_NAMES = {number: name for name, number in tech.LAYERS.items()}
TEXT_LAYERS = {f"{metal}.text": metal for metal in tech.METALS}
CUT_LAYERS = {"Cont": (DIFFUSION, "Metal1")}
CUT_LAYERS.update({via: ((tech.METALS[index],), tech.METALS[index + 1]) for index, via in enumerate(tech.VIAS)})


def _at(x: float, y: float) -> str:
    return f"({round(x, 3) + 0.0:g}, {round(y, 3) + 0.0:g})"


def _plural(count: int, word: str) -> str:
    return f"{count} {word}" + ("" if count == 1 else "s")


# RESULTS

@dataclass(frozen=True)
class Item:
    what: str  # e.g. "Metal2 segment", "Via1 group of 5 cuts", "rppd body"
    x: float  # um
    y: float
    current_ma: float  # the larger of the DC and the rms solve, or the table's current at a device
    allowed_ma: float

    @property
    def utilisation(self) -> float:
        return self.current_ma / self.allowed_ma

    def __str__(self) -> str:
        return f"{self.what} at {_at(self.x, self.y)}, {self.current_ma:.2f} mA of {self.allowed_ma:.2f} mA"


@dataclass
class NetResult:
    name: str
    items: list[Item] = field(default_factory=list)
    error: str = ""

    @property
    def worst(self) -> Item | None:
        return max(self.items, key=lambda item: item.utilisation, default=None)

    @property
    def utilisation(self) -> float:
        worst = self.worst
        return worst.utilisation if worst else 0.0

    @property
    def over(self) -> bool:
        return self.utilisation > 1 + SLACK

    @property
    def passed(self) -> bool:
        return not self.error and not self.over

    def line(self) -> str:
        if self.error:
            return f"em: net {self.name}: {self.error}"
        worst = self.worst
        return f"em: {self.name} worst {self.utilisation:.2f} ({worst if worst else 'nothing carries current'})"


@dataclass
class Report:
    cell: str
    nets: dict[str, NetResult] = field(default_factory=dict)
    errors: list[str] = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return not self.errors and all(net.passed for net in self.nets.values())

    @property
    def worst(self) -> NetResult | None:
        return max(self.nets.values(), key=lambda net: net.utilisation, default=None)

    def messages(self) -> list[str]:
        return self.errors + [f"net {net.name}: {net.error}" for net in self.nets.values() if net.error]

    def lines(self) -> list[str]:
        lines = [self.nets[name].line() for name in sorted(self.nets)]
        lines += [f"em: {error}" for error in self.errors]
        if self.passed:
            return lines + [f"em: {self.cell} pass"]
        over = sum(1 for net in self.nets.values() if not net.error and net.over)
        unchecked = sum(1 for net in self.nets.values() if net.error)
        parts = []
        if over:
            parts.append(f"{_plural(over, 'net')} over {'its' if over == 1 else 'their'} limit")
        if unchecked:
            parts.append(f"{_plural(unchecked, 'net')} not checked")
        if self.errors:
            parts.append(_plural(len(self.errors), "error"))
        return lines + [f"em: {self.cell} FAIL ({', '.join(parts)})"]


# GEOMETRY

@dataclass(frozen=True)
class Rect:
    layer: str
    box: db.Box

    @property
    def horizontal(self) -> bool:
        return self.box.width() >= self.box.height()

    @property
    def width(self) -> int:
        return min(self.box.width(), self.box.height())

    def along(self, x: float, y: float) -> float:
        """Projection of a point on the rectangle's long axis."""
        if self.horizontal:
            return min(max(x, self.box.left), self.box.right)
        return min(max(y, self.box.bottom), self.box.top)

    def point(self, position: float) -> tuple[float, float]:
        if self.horizontal:
            return position, (self.box.bottom + self.box.top) / 2
        return (self.box.left + self.box.right) / 2, position


@dataclass(eq=False)
class Group:
    via: str
    lower: int  # rectangle indices
    upper: int
    cuts: int
    box: db.Box  # around the cuts

    @property
    def centre(self) -> tuple[float, float]:
        return _centre(self.box)


@dataclass(eq=False)
class Pin:
    name: str  # DEVICE.PIN as the current table writes it
    layer: str
    boxes: list[db.Box]

    @property
    def centre(self) -> tuple[float, float]:
        return _centre(self.boxes[0])


@dataclass(eq=False)
class Rating:
    what: str
    x: float  # um
    y: float
    allowed_ma: float
    pins: list[Pin]
    peak: bool = False  # held to the table's peak current, else to the larger of DC and rms


@dataclass(eq=False)
class Device:
    kind: str
    pins: list[Pin]
    ratings: list[Rating] = field(default_factory=list)


@dataclass(frozen=True)
class Label:
    text: str
    layer: str  # the metal it names
    x: int
    y: int


def _centre(box: db.Box) -> tuple[float, float]:
    return (box.left + box.right) / 2, (box.bottom + box.top) / 2


def _contact(a: db.Box, b: db.Box) -> tuple[float, float] | None:
    """Centre of where two boxes overlap or share an edge; None when apart or meeting at a corner."""
    left, right = max(a.left, b.left), min(a.right, b.right)
    bottom, top = max(a.bottom, b.bottom), min(a.top, b.top)
    if left > right or bottom > top or (left == right and bottom == top):
        return None
    return (left + right) / 2, (bottom + top) / 2


def _rectangles(polygon: db.Polygon) -> list[db.Box] | None:
    """Rectangles that tile a Manhattan polygon, the fewer of a horizontal and a vertical cut; None otherwise."""
    if polygon.is_box():
        return [polygon.bbox()]
    if not polygon.is_rectilinear():
        return None
    turn = db.Trans(db.Trans.R90)
    across = list(polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids))
    along = [piece.transformed(turn.inverted())
             for piece in polygon.transformed(turn).decompose_trapezoids(db.Polygon.TD_htrapezoids)]
    pieces = min(across, along, key=len)
    if not all(piece.is_box() for piece in pieces):
        return None
    return [piece.bbox() for piece in pieces]


class _Problems:
    """Shapes the check cannot read, counted by kind and placed by the first few."""

    def __init__(self, dbu: float):
        self.dbu = dbu
        self.places: dict[str, list[tuple[float, float]]] = defaultdict(list)

    def add(self, what: str, x: float, y: float) -> None:
        self.places[what].append((x * self.dbu, y * self.dbu))

    def messages(self) -> list[str]:
        messages = []
        for what, places in self.places.items():
            shown = ", ".join(_at(*place) for place in places[:LISTED])
            rest = len(places) - LISTED
            messages.append(f"{what} at {shown}" + (f" and {rest} more" if rest > 0 else ""))
        return messages


# TOP CELL SHAPES

def _read_shapes(layout: db.Layout, top: db.Cell, problems: _Problems, windings: db.Region):
    boxes: dict[str, set] = defaultdict(set)
    cuts: dict[str, list[db.Box]] = defaultdict(list)
    labels: list[Label] = []
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        if shapes.is_empty():
            continue
        info = layout.get_info(index)
        name = LAYER_NAMES.get((info.layer, info.datatype))
        if name in IGNORED or name in MARKER:
            continue
        if name not in tech.METALS and name not in DIFFUSION and name not in CUT_LAYERS and name not in TEXT_LAYERS:
            for shape in shapes.each():
                corner = shape.bbox()
                problems.add(f"shape on layer {info.layer}/{info.datatype}, which the check does not read",
                             corner.left, corner.bottom)
            continue

        for shape in shapes.each():
            if shape.is_text():
                text = shape.text
                if name in TEXT_LAYERS:
                    labels.append(Label(text.string, TEXT_LAYERS[name], text.x, text.y))
                else:
                    problems.add(f"text {text.string!r} on {name}, not on a text layer", text.x, text.y)
                continue
            corner = shape.bbox()
            if name in TEXT_LAYERS or not (shape.is_box() or shape.is_polygon() or shape.is_path()
                                           or shape.is_simple_polygon()):
                problems.add(f"{name} shape that is neither a text nor a polygon", corner.left, corner.bottom)
                continue

            # A spiral's winding inside its marker belongs to the inductor2; its leads and pins stay.
            polygons = [shape.polygon]
            if name in WINDING_LAYERS and not windings.is_empty():
                polygons = list((db.Region(shape.polygon) - windings).each())
            split = [_rectangles(polygon) for polygon in polygons]
            if any(found is None for found in split):
                problems.add(f"{name} polygon that is not Manhattan", corner.left, corner.bottom)
                continue
            pieces = [piece for found in split for piece in found]
            for piece in pieces:
                if piece.width() <= 0 or piece.height() <= 0:
                    problems.add(f"{name} shape without area", piece.left, piece.bottom)
                elif name in CUT_LAYERS:
                    cuts[name].append(piece)
                else:
                    boxes[name].add((piece.left, piece.bottom, piece.right, piece.top))

    # Identical boxes, such as the landings a via stack draws once for each via, count once.
    rects = [Rect(layer, db.Box(*corners)) for layer in tech.METALS + list(DIFFUSION)
             for corners in sorted(boxes.get(layer, ()))]
    return rects, cuts, labels


# DEVICES

def _device_boxes(layout: db.Layout, cell: db.Cell, name: str) -> list[db.Box]:
    """Rectangles of one layer in the device's own coordinates."""
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return []
    boxes = []
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if not shape.is_text():
            polygon = shape.polygon.transformed(shapes.trans())
            if not polygon.is_box():
                raise EmError(f"{cell.name} has a {name} shape that is not a rectangle")
            boxes.append(polygon.bbox())
        shapes.next()
    return boxes


def _slot_cuts(box: db.Box, dbu: float) -> int:
    """Cuts a contact counts for: one for a square, as many as its length holds at the cut pitch for a slot."""
    length = max(box.width(), box.height()) * dbu
    pitch = tech.CONTACT.size + tech.CONTACT.space
    return max(1, math.floor((length + tech.CONTACT.space) / pitch + 1e-9))


def _npn13g2(layout: db.Layout, cell: db.Cell, trans: db.ICplxTrans) -> Device:
    metal1 = sorted(_device_boxes(layout, cell, "Metal1.pin"), key=lambda box: box.center().y)
    metal2 = _device_boxes(layout, cell, "Metal2.pin")
    emitters = len(_device_boxes(layout, cell, "EmWind"))
    if len(metal1) != 2 or len(metal2) != 1 or not emitters:
        raise EmError(f"{cell.name} holds {len(metal1)} Metal1.pin, {len(metal2)} Metal2.pin and "
                      f"{emitters} EmWind shapes, not 2, 1 and at least 1")
    base, collector = (Pin(f"npn13G2.{name}", "Metal1", [box.transformed(trans)])
                       for name, box in zip("BC", metal1))
    emitter = Pin("npn13G2.E", "Metal2", [metal2[0].transformed(trans)])
    x, y = collector.centre
    rating = Rating("npn13G2 collector", x * layout.dbu, y * layout.dbu,
                    tech.NPN13G2_ICMAX_MA * emitters, [collector], peak=True)
    return Device("npn13G2", [collector, base, emitter], [rating])


def _rppd(layout: db.Layout, cell: db.Cell, trans: db.ICplxTrans) -> Device:
    ends = _device_boxes(layout, cell, "Metal1.pin")
    bodies = _device_boxes(layout, cell, "PolyRes")
    contacts = _device_boxes(layout, cell, "Cont")
    if len(ends) != 2 or not bodies:
        raise EmError(f"{cell.name} holds {len(ends)} Metal1.pin and {len(bodies)} PolyRes shapes, "
                      "not 2 and at least 1")
    dbu = layout.dbu
    pins = [Pin("rppd.ends", "Metal1", [end.transformed(trans)]) for end in ends]

    # The PCell runs its current along y, so the body width is the x extent in its own coordinates.
    width = min(body.width() for body in bodies) * dbu
    x, y = _centre(bodies[0].transformed(trans))
    ratings = [Rating("rppd body", x * dbu, y * dbu, tech.RPPD_MA_PER_UM * width, pins)]
    for end, pin in zip(ends, pins):
        cuts = sum(_slot_cuts(contact, dbu) for contact in contacts if contact.overlaps(end))
        if not cuts:
            raise EmError(f"{cell.name} has an end without Cont")
        x, y = pin.centre
        ratings.append(Rating(f"rppd head of {cuts} cuts", x * dbu, y * dbu,
                              tech.CURRENT_PER_CUT_MA["Cont"] * cuts, [pin]))
    return Device("rppd", pins, ratings)


def _cmim(layout: db.Layout, cell: db.Cell, trans: db.ICplxTrans) -> Device:
    pins = []
    for layer in ("Metal5", "TopMetal1"):
        plate = _device_boxes(layout, cell, layer)
        if not plate:
            raise EmError(f"{cell.name} has no {layer} plate")
        pins.append(Pin("cmim.plates", layer, [box.transformed(trans) for box in plate]))
    return Device("cmim", pins)


DEVICES = {"npn13G2": _npn13g2, "rppd": _rppd, "cmim": _cmim}


def _spirals(layout: db.Layout, top: db.Cell) -> tuple[list[Device], db.Region]:
    """Each IND marker of the top cell as an inductor2, and the winding area the trace leaves to it.

    The winding is held to its own width at the layer's density, with the width the kit's deck
    reads from the drawing.
    """
    try:
        found = find_spirals(layout, top)
    except ExtractError as error:
        raise EmError(f"a spiral the check cannot read: {error}") from None

    devices = []
    windings = db.Region()
    dbu = layout.dbu
    for item in found:
        marker = item["marker"]
        try:
            width = marker_parameters(layout, top, marker)["w"]
        except ValueError as error:
            raise EmError(f"a spiral the check cannot read: {error}") from None
        metal_pins = []
        for end in (item["LA"], item["LB"]):
            for layer in ("TopMetal2", "TopMetal1"):
                metal = db.Region(top.shapes(layout.layer(*tech.LAYERS[layer]))) & db.Region(end)
                if not metal.is_empty():
                    metal_pins.append(Pin("inductor2.ends", layer, [metal.bbox()]))
                    break
        if len(metal_pins) != 2:
            raise EmError(f"a pin of the spiral at {_at(*(v * dbu for v in _centre(marker.bbox())))} "
                          "carries no top metal")
        x, y = _centre(marker.bbox())
        allowed = min(tech.CURRENT_DENSITY_MA_PER_UM[layer] for layer in ("TopMetal2", "TopMetal1")) * width
        devices.append(Device("inductor2", metal_pins,
                              [Rating("inductor2 winding", x * dbu, y * dbu, allowed, metal_pins)]))
        windings += db.Region(marker) - db.Region(item["LA"]) - db.Region(item["LB"])
    return devices, windings


def _kind(cell: db.Cell) -> str:
    name = cell.basic_name() if cell.is_proxy() else cell.name
    return re.sub(r"\$\d+$", "", name)


def _read_devices(layout: db.Layout, top: db.Cell) -> list[Device]:
    devices = []
    for instance in top.each_inst():
        cell = layout.cell(instance.cell_index)
        kind = _kind(cell)
        if kind not in DEVICES:
            raise EmError(f"top cell places {cell.name}, which is no kit device the check knows")
        for trans in instance.cell_inst.each_cplx_trans():
            if trans.is_mag() or not trans.is_ortho():
                raise EmError(f"{cell.name} is placed with {trans}, which is not a rotation by a right angle")
            devices.append(DEVICES[kind](layout, cell, trans))
    return devices


# CONNECTIVITY

class _Sets:
    def __init__(self, size: int):
        self.parent = list(range(size))

    def find(self, item: int) -> int:
        while self.parent[item] != item:
            self.parent[item] = self.parent[self.parent[item]]
            item = self.parent[item]
        return item

    def join(self, a: int, b: int) -> None:
        a, b = self.find(a), self.find(b)
        if a != b:
            self.parent[max(a, b)] = min(a, b)


def _coordinates(rects: list[Rect], indices: list[int]) -> np.ndarray:
    return np.array([[rects[i].box.left, rects[i].box.bottom, rects[i].box.right, rects[i].box.top]
                     for i in indices], dtype=float).reshape(-1, 4)


def _overlaps(rects: list[Rect], by_layer: dict[str, list[int]]) -> list[tuple[int, int, float, float]]:
    """Same-layer rectangles that overlap or share an edge, with the centre of where they meet."""
    pairs = []
    for indices in by_layer.values():
        corners = _coordinates(rects, indices)
        for row in range(len(indices) - 1):
            rest = corners[row + 1:]
            left = np.maximum(rest[:, 0], corners[row, 0])
            bottom = np.maximum(rest[:, 1], corners[row, 1])
            right = np.minimum(rest[:, 2], corners[row, 2])
            top = np.minimum(rest[:, 3], corners[row, 3])
            meet = (left <= right) & (bottom <= top) & ((left < right) | (bottom < top))
            for other in np.nonzero(meet)[0]:
                pairs.append((indices[row], indices[row + 1 + other],
                              (left[other] + right[other]) / 2, (bottom[other] + top[other]) / 2))
    return pairs


def _landing(corners: np.ndarray, cut: db.Box) -> int | None:
    """Row of the rectangle a cut lands on: the largest overlap, then the smallest rectangle."""
    if not len(corners):
        return None
    width = np.minimum(corners[:, 2], cut.right) - np.maximum(corners[:, 0], cut.left)
    height = np.minimum(corners[:, 3], cut.top) - np.maximum(corners[:, 1], cut.bottom)
    overlap = np.where((width > 0) & (height > 0), width * height, 0.0)
    if overlap.max() <= 0:
        return None
    area = (corners[:, 2] - corners[:, 0]) * (corners[:, 3] - corners[:, 1])
    candidates = np.nonzero(overlap == overlap.max())[0]
    return int(candidates[np.argmin(area[candidates])])


def _groups(rects: list[Rect], by_layer: dict[str, list[int]], cuts: dict[str, list[db.Box]],
            dbu: float, problems: _Problems) -> list[Group]:
    """Cuts of one via layer between one lower and one upper rectangle, split where they lie over a pitch apart."""
    groups = []
    for via, boxes in cuts.items():
        lower_layers, upper_layer = CUT_LAYERS[via]
        rule = tech.CONTACT if via == "Cont" else tech.VIA_RULES[via]
        size = round(rule.size / dbu)
        lower = [i for layer in lower_layers for i in by_layer.get(layer, [])]
        upper = by_layer.get(upper_layer, [])
        lower_corners = _coordinates(rects, lower)
        upper_corners = _coordinates(rects, upper)

        pairs = defaultdict(list)
        for cut in boxes:
            if cut.width() != size or cut.height() != size:
                problems.add(f"{via} cut that is not a {rule.size:g} um square", cut.left, cut.bottom)
                continue
            below = _landing(lower_corners, cut)
            above = _landing(upper_corners, cut)
            if below is None:
                problems.add(f"{via} cut with no {' or '.join(lower_layers)} of the top cell under it",
                             cut.left, cut.bottom)
            elif above is None:
                problems.add(f"{via} cut with no {upper_layer} of the top cell over it", cut.left, cut.bottom)
            else:
                pairs[(lower[below], upper[above])].append(cut)

        reach = round((rule.size + rule.space) / dbu)
        for (below, above), members in pairs.items():
            corners = np.array([[c.left, c.bottom, c.right, c.top] for c in members], dtype=float)
            sets = _Sets(len(members))
            for row in range(len(members) - 1):
                rest = corners[row + 1:]
                gap_x = np.maximum(rest[:, 0] - corners[row, 2], corners[row, 0] - rest[:, 2])
                gap_y = np.maximum(rest[:, 1] - corners[row, 3], corners[row, 1] - rest[:, 3])
                for other in np.nonzero(np.maximum(gap_x, gap_y) <= reach)[0]:
                    sets.join(row, row + 1 + int(other))
            clusters = defaultdict(list)
            for row, cut in enumerate(members):
                clusters[sets.find(row)].append(cut)
            for cluster in clusters.values():
                box = db.Box()
                for cut in cluster:
                    box += cut
                groups.append(Group(via, below, above, len(cluster), box))
    return groups


# NETWORK

class _Network:
    """Nodes and resistors of one net; each rectangle is a chain along its long axis."""

    def __init__(self, rects: list[Rect]):
        self.rects = rects
        self.count = 0
        self.stops: dict[int, list[float]] = defaultdict(list)
        self.chains: dict[int, tuple[list[float], list[int]]] = {}
        self.edges: list[tuple[int, int, float, tuple | None]] = []  # node, node, ohm, what it models

    def node(self) -> int:
        self.count += 1
        return self.count - 1

    def stop(self, rect: int, x: float, y: float) -> None:
        self.stops[rect].append(self.rects[rect].along(x, y))

    def build_chains(self, merge: float) -> None:
        """Chain nodes at the stops of each rectangle, stops closer than merge taken as one."""
        for index, stops in self.stops.items():
            rect = self.rects[index]
            clusters = []
            for position in sorted(stops):
                if clusters and position - clusters[-1][-1] < merge:
                    clusters[-1].append(position)
                else:
                    clusters.append([position])
            starts = [cluster[0] for cluster in clusters]
            nodes = [self.node() for _ in clusters]
            self.chains[index] = (starts, nodes)
            centres = [sum(cluster) / len(cluster) for cluster in clusters]
            sheet = tech.SHEET_OHM[rect.layer]
            for (start, a), (end, b) in zip(zip(centres, nodes), zip(centres[1:], nodes[1:])):
                self.edges.append((a, b, sheet * (end - start) / rect.width, ("segment", index, start, end)))

    def at(self, rect: int, x: float, y: float) -> int:
        starts, nodes = self.chains[rect]
        return nodes[bisect_right(starts, self.rects[rect].along(x, y)) - 1]

    def join(self, a: int, b: int, ohm: float, what: tuple | None = None) -> None:
        self.edges.append((a, b, ohm, what))


def _allowed_ma(layer: str, width: float) -> float:
    if width >= tech.METAL_RULES[layer].width - 1e-9:
        return tech.line_capacity_ma(layer, width)
    return tech.CURRENT_DENSITY_MA_PER_UM[layer] * width


def _solve(network: _Network, references: set[int], sinks: dict[int, np.ndarray]) -> np.ndarray:
    """Node voltages in mV, a DC and an rms column, for sink currents in mA."""
    size = network.count
    voltages = np.zeros((size, 2))
    if not any(np.any(current) for current in sinks.values()):
        return voltages

    a = np.array([edge[0] for edge in network.edges], dtype=int)
    b = np.array([edge[1] for edge in network.edges], dtype=int)
    conductance = 1.0 / np.array([edge[2] for edge in network.edges], dtype=float)
    rows = np.concatenate([a, b, a, b])
    columns = np.concatenate([a, b, b, a])
    values = np.concatenate([conductance, conductance, -conductance, -conductance])
    matrix = sparse.coo_matrix((values, (rows, columns)), shape=(size, size)).tocsr()

    _, component = connected_components(matrix, directed=False)
    grounded = {component[node] for node in references}
    loose = [node for node in range(size) if component[node] not in grounded]
    if loose:
        raise EmError(f"singular network: {_plural(len(loose), 'node')} do not connect to the reference")

    free = np.array([node for node in range(size) if node not in references], dtype=int)
    injected = np.zeros((size, 2))
    for node, current in sinks.items():
        injected[node] -= current
    if len(free):
        reduced = matrix[free][:, free].tocsc()
        solution = spsolve(reduced, injected[free])
        voltages[free] = np.asarray(solution).reshape(len(free), 2)
    if not np.all(np.isfinite(voltages)):
        raise EmError("singular network: the solve gave no finite voltages")
    return voltages


# CHECK

def _read(gds_path, cell: str | None) -> tuple[db.Layout, db.Cell]:
    if not os.path.isfile(gds_path):
        raise EmError(f"no such file {gds_path}")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        message = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise EmError(f"cannot read {gds_path}: {message}") from None
    if cell is not None:
        top = layout.cell(cell)
        if top is None:
            raise EmError(f"{gds_path} has no cell {cell}")
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(top.name for top in tops)) or "none"
        raise EmError(f"{gds_path} has {len(tops)} top cells ({names}); name one with --cell")
    return layout, tops[0]


def _pin_summary(pins: list[Pin]) -> str:
    counts = defaultdict(int)
    for pin in pins:
        counts[pin.name] += 1
    return " and ".join(f"{count} {name} pin" + ("s" if count > 1 else "") for name, count in sorted(counts.items()))


def check(gds_path, table_path, cell: str | None = None) -> Report:
    """EM check of one cell of a GDS against its current table."""
    report = Report(cell or os.path.splitext(os.path.basename(str(gds_path)))[0])
    try:
        currents = load_currents(table_path)
    except DesignError as error:
        report.errors.append(str(error))
    try:
        layout, top = _read(gds_path, cell)
    except EmError as error:
        report.errors.append(str(error))
    if report.errors:
        return report
    report.cell = top.name
    try:
        _check_cell(layout, top, currents, report)
    except EmError as error:
        report.errors.append(str(error))
    return report


def _check_cell(layout: db.Layout, top: db.Cell, currents: dict, report: Report) -> None:
    dbu = layout.dbu
    problems = _Problems(dbu)
    spirals, windings = _spirals(layout, top)
    rects, cuts, labels = _read_shapes(layout, top, problems, windings)
    devices = _read_devices(layout, top) + spirals
    pins = [pin for device in devices for pin in device.pins]

    # table pins
    terminal_of = {}
    for terminal, names in currents["pins"].items():
        for name in names:
            if name in terminal_of:
                report.errors.append(f"table names {name} in both terminal {terminal_of[name]} and {terminal}")
            terminal_of[name] = terminal
    present = {pin.name for pin in pins}
    for name in terminal_of:
        if name not in present:
            report.errors.append(f"table names {name}, which no device has")

    by_layer: dict[str, list[int]] = defaultdict(list)
    for index, rect in enumerate(rects):
        by_layer[rect.layer].append(index)
    overlaps = _overlaps(rects, by_layer)
    groups = _groups(rects, by_layer, cuts, dbu, problems)

    # pins and labels on rectangles
    touches = []  # pin, rectangle, x, y
    for number, pin in enumerate(pins):
        for index in by_layer.get(pin.layer, []):
            for box in pin.boxes:
                where = _contact(box, rects[index].box)
                if where:
                    touches.append((number, index, *where))
                    break
    placed = []  # label, rectangle
    for label in labels:
        point = db.Point(label.x, label.y)
        home = next((index for index in by_layer.get(label.layer, []) if rects[index].box.contains(point)), None)
        if home is None:
            problems.add(f"label {label.text!r} on no {label.layer} of the top cell", label.x, label.y)
        else:
            placed.append((label, home))
    report.errors.extend(problems.messages())

    # nets
    sets = _Sets(len(rects) + len(pins))
    for a, b, _, _ in overlaps:
        sets.join(a, b)
    for group in groups:
        sets.join(group.lower, group.upper)
    for number, index, _, _ in touches:
        sets.join(len(rects) + number, index)

    # A device with every pin on one net is a shorted dummy and carries no current.
    number_of = {id(pin): number for number, pin in enumerate(pins)}
    dummies = [device for device in devices
               if len(device.pins) > 1 and len({sets.find(len(rects) + number_of[id(pin)]) for pin in device.pins}) == 1
               and sets.find(len(rects) + number_of[id(device.pins[0])]) < len(rects)]
    dummy_pins = {number_of[id(pin)] for device in dummies for pin in device.pins}
    dummy_devices = {id(device) for device in dummies}

    members = defaultdict(lambda: {"rects": [], "pins": [], "labels": [], "overlaps": [], "groups": [], "touches": []})
    for index in range(len(rects)):
        members[sets.find(index)]["rects"].append(index)
    for number, pin in enumerate(pins):
        root = sets.find(len(rects) + number)
        if number in dummy_pins:
            continue
        if root < len(rects):
            members[root]["pins"].append(number)
        elif pin.name in terminal_of:
            report.errors.append(f"{pin.name} pin at {_at(*(v * dbu for v in pin.centre))} touches no "
                                 f"{pin.layer} of the top cell, yet terminal {terminal_of[pin.name]} flows in it")
    for label, home in placed:
        members[sets.find(home)]["labels"].append((label, home))
    for overlap in overlaps:
        members[sets.find(overlap[0])]["overlaps"].append(overlap)
    for group in groups:
        members[sets.find(group.lower)]["groups"].append(group)
    for touch in touches:
        members[sets.find(touch[1])]["touches"].append(touch)

    results = {root: _net(rects, pins, net, currents, terminal_of, dbu) for root, net in members.items()}

    # device ratings
    for device in devices:
        if id(device) in dummy_devices:
            continue
        for rating in device.ratings:
            terminal = terminal_of.get(rating.pins[0].name)
            if terminal is None:
                continue
            current = currents["terminal"][terminal]
            amount = currents["peak"][terminal] if rating.peak else max(current.dc_ma, current.rms_ma)
            item = Item(rating.what, rating.x, rating.y, amount, rating.allowed_ma)
            for root in {sets.find(len(rects) + number_of[id(pin)]) for pin in rating.pins}:
                if root in results:
                    results[root].items.append(item)

    # names
    by_name = defaultdict(list)
    for result in results.values():
        by_name[result.name].append(result)
    for name, named in by_name.items():
        if len(named) > 1:
            report.errors.append(f"{name} names {len(named)} nets that do not connect")
            for copy, result in enumerate(named[1:], start=2):
                result.name = f"{name} ({copy})"
        for result in named:
            report.nets[result.name] = result


def _net(rects: list[Rect], pins: list[Pin], net: dict, currents: dict, terminal_of: dict, dbu: float) -> NetResult:
    on_net = [pins[number] for number in net["pins"]]
    named = [pin for pin in on_net if pin.name in terminal_of]
    unnamed = [pin for pin in on_net if pin.name not in terminal_of]
    texts = sorted({label.text for label, _ in net["labels"]})

    # name
    if texts:
        name = texts[0]
    elif on_net:
        first = unnamed[0] if len(unnamed) == 1 else min(on_net, key=lambda pin: (pin.name, pin.centre))
        name = f"{first.name} at {_at(*(v * dbu for v in first.centre))}"
    else:
        rect = rects[min(net["rects"], key=lambda index: (rects[index].box.left, rects[index].box.bottom))]
        name = f"{rect.layer} at {_at(*(v * dbu for v in _centre(rect.box)))}"
    result = NetResult(name)

    # reference
    if len(texts) > 1:
        result.error = f"labels {', '.join(texts)} mark one net"
    elif texts and unnamed:
        result.error = f"{_pin_summary(unnamed)} {'has' if len(unnamed) == 1 else 'have'} no current in the table"
    elif not texts and len(unnamed) > 1:
        result.error = (f"{_pin_summary(unnamed)} have no current in the table, "
                        "and a net without a label takes one source pin at most")
    elif not texts and not unnamed and not any(pin.name in PASS_THROUGH for pin in named):
        result.error = "no label and no source pin to take the current of its pins"
    if result.error:
        return result

    # A net between two devices that pass their current on, such as two rppd in series, has
    # neither label nor source, and one of those pins feeds the others.
    feeder = None
    if not texts and not unnamed:
        feeder = min((number for number in net["pins"] if pins[number].name in PASS_THROUGH),
                     key=lambda number: (pins[number].name, pins[number].centre))

    # Diffusion and its contacts stay out of the network. They run beside the metal of a
    # substrate ring at far higher resistance, so leaving them out only puts more current
    # on the metal, and metal joined through diffusion alone makes the network singular.
    groups = [group for group in net["groups"] if group.via != "Cont"]
    metal = [index for index in net["rects"] if rects[index].layer not in DIFFUSION]
    overlaps = [overlap for overlap in net["overlaps"] if rects[overlap[0]].layer not in DIFFUSION]

    # network
    network = _Network(rects)
    for a, b, x, y in overlaps:
        network.stop(a, x, y)
        network.stop(b, x, y)
    for group in groups:
        network.stop(group.lower, *group.centre)
        network.stop(group.upper, *group.centre)
    for _, index, x, y in net["touches"]:
        network.stop(index, x, y)
    for label, home in net["labels"]:
        network.stop(home, label.x, label.y)
    for index in metal:
        if index not in network.stops:
            network.stop(index, *_centre(rects[index].box))

    # Stops closer than the drawing grid come from centres rounded onto it, such as a via
    # array centred in its landing, and are one node.
    network.build_chains(tech.GRID / dbu)

    for a, b, x, y in overlaps:
        network.join(network.at(a, x, y), network.at(b, x, y), TINY_OHM)
    for group in groups:
        network.join(network.at(group.lower, *group.centre), network.at(group.upper, *group.centre),
                     tech.CUT_OHM[group.via] / group.cuts, ("group", group))
    pin_nodes = {}
    for number, index, x, y in net["touches"]:
        if number not in pin_nodes:
            pin_nodes[number] = network.node()
        network.join(pin_nodes[number], network.at(index, x, y), TINY_OHM)

    references = {network.at(home, label.x, label.y) for label, home in net["labels"]}
    sinks = {}
    for number in net["pins"]:
        pin = pins[number]
        if number == feeder:
            references.add(pin_nodes[number])
        elif pin.name in terminal_of:
            current = currents["terminal"][terminal_of[pin.name]]
            sinks[pin_nodes[number]] = np.array([current.dc_ma, current.rms_ma])
        else:
            references.add(pin_nodes[number])

    try:
        voltages = _solve(network, references, sinks)
    except EmError as error:
        result.error = str(error)
        return result

    # currents and limits
    for a, b, ohm, what in network.edges:
        current = float((np.abs(voltages[a] - voltages[b]) / ohm).max())
        if what is None:
            continue
        if what[0] == "segment":
            _, index, start, end = what
            rect = rects[index]
            x, y = rect.point((start + end) / 2)
            result.items.append(Item(f"{rect.layer} segment", x * dbu, y * dbu, current,
                                     _allowed_ma(rect.layer, rect.width * dbu)))
        else:
            group = what[1]
            x, y = group.centre
            result.items.append(Item(f"{group.via} group of {_plural(group.cuts, 'cut')}", x * dbu, y * dbu,
                                     current, group.cuts * tech.CURRENT_PER_CUT_MA[group.via]))

    return result


# COMMAND LINE

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m phenix_tiles.em_check",
        description="Hold every routed rectangle, via array and device pin of a cell to the kit's current limits.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("table", help="current table of the cell")
    parser.add_argument("--cell", help="cell to check instead of the single top cell")
    args = parser.parse_args(argv)

    try:
        report = check(args.gds, args.table, args.cell)
    except Exception as error:  # a crash must fail the run, never pass it
        print(f"em: check crashed on {args.gds}: {type(error).__name__}: {error}")
        return 1
    for line in report.lines():
        print(line)
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
