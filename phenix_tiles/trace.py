import math
import os
import re
from bisect import bisect_right
from collections import defaultdict
from dataclasses import dataclass, field

import klayout.db as db
import numpy as np

from . import tech
from .extract import ExtractError
from .extract import spirals as find_spirals
from .spiral import WINDING_LAYERS, marker_parameters


class TraceError(ValueError):
    pass


TINY_OHM = 1e-6  # same-layer overlap, and a pin to each rectangle it touches
LISTED = 3  # places named in a message before the rest are counted

DIFFUSION = ("Activ", "GatPoly")  # joined to Metal1 through Cont, never a current path here
IGNORED = ("nSD", "pSD", "NWell", "PWell.block", "TEXT", "IND.text",  # no current on these
           *(name for name in tech.LAYERS if name.endswith(".nofill")))
MARKER = ("IND", "IND.pin")  # a spiral's marker and pins, read as a device

LAYER_NAMES = {number: name for name, number in tech.LAYERS.items()}
TEXT_LAYERS = {f"{metal}.text": metal for metal in tech.METALS}
CUT_LAYERS = {"Cont": (DIFFUSION, "Metal1")}
CUT_LAYERS.update({via: ((tech.METALS[index],), tech.METALS[index + 1]) for index, via in enumerate(tech.VIAS)})


def where(x: float, y: float) -> str:
    return f"({round(x, 3) + 0.0:g}, {round(y, 3) + 0.0:g})"


def plural(count: int, word: str) -> str:
    return f"{count} {word}" + ("" if count == 1 else "s")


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
        return centre(self.box)


@dataclass(eq=False)
class Pin:
    name: str  # DEVICE.PIN as the current table writes it
    layer: str
    boxes: list[db.Box]

    @property
    def centre(self) -> tuple[float, float]:
        return centre(self.boxes[0])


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
    parameters: dict = field(default_factory=dict)  # as the kit's PCell takes them, lengths in um
    origin: tuple[int, int] = (0, 0)


@dataclass(frozen=True)
class Label:
    text: str
    layer: str  # the metal it names
    x: int
    y: int


def centre(box: db.Box) -> tuple[float, float]:
    return (box.left + box.right) / 2, (box.bottom + box.top) / 2


def contact(a: db.Box, b: db.Box) -> tuple[float, float] | None:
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


class Problems:
    """Shapes the check cannot read, counted by kind and placed by the first few."""

    def __init__(self, dbu: float):
        self.dbu = dbu
        self.places: dict[str, list[tuple[float, float]]] = defaultdict(list)

    def add(self, what: str, x: float, y: float) -> None:
        self.places[what].append((x * self.dbu, y * self.dbu))

    def messages(self) -> list[str]:
        messages = []
        for what, places in self.places.items():
            shown = ", ".join(where(*place) for place in places[:LISTED])
            rest = len(places) - LISTED
            messages.append(f"{what} at {shown}" + (f" and {rest} more" if rest > 0 else ""))
        return messages


# TOP CELL SHAPES

def _read_shapes(layout: db.Layout, top: db.Cell, problems: Problems, windings: db.Region, merge: bool = False):
    boxes: dict[str, set] = defaultdict(set)
    areas: dict[str, db.Region] = defaultdict(db.Region)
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
                elif merge:
                    areas[name].insert(piece)
                else:
                    boxes[name].add((piece.left, piece.bottom, piece.right, piece.top))

    # Merged metal is cut again into rectangles that do not overlap.
    for name, area in areas.items():
        for polygon in area.merged().each():
            pieces = _rectangles(polygon)
            if pieces is None:
                corner = polygon.bbox()
                problems.add(f"merged {name} that does not cut into rectangles", corner.left, corner.bottom)
                continue
            for piece in pieces:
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
                raise TraceError(f"{cell.name} has a {name} shape that is not a rectangle")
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
        raise TraceError(f"{cell.name} holds {len(metal1)} Metal1.pin, {len(metal2)} Metal2.pin and "
                      f"{emitters} EmWind shapes, not 2, 1 and at least 1")
    base, collector = (Pin(f"npn13G2.{name}", "Metal1", [box.transformed(trans)])
                       for name, box in zip("BC", metal1))
    emitter = Pin("npn13G2.E", "Metal2", [metal2[0].transformed(trans)])
    x, y = collector.centre
    rating = Rating("npn13G2 collector", x * layout.dbu, y * layout.dbu,
                    tech.NPN13G2_ICMAX_MA * emitters, [collector], peak=True)
    return Device("npn13G2", [collector, base, emitter], [rating], {"Nx": emitters})


def _rppd(layout: db.Layout, cell: db.Cell, trans: db.ICplxTrans) -> Device:
    ends = _device_boxes(layout, cell, "Metal1.pin")
    bodies = _device_boxes(layout, cell, "PolyRes")
    contacts = _device_boxes(layout, cell, "Cont")
    if len(ends) != 2 or not bodies:
        raise TraceError(f"{cell.name} holds {len(ends)} Metal1.pin and {len(bodies)} PolyRes shapes, "
                      "not 2 and at least 1")
    dbu = layout.dbu
    pins = [Pin("rppd.ends", "Metal1", [end.transformed(trans)]) for end in ends]

    # The PCell runs its current along y, so the body width is the x extent in its own coordinates.
    width = round(min(body.width() for body in bodies) * dbu, 6)
    x, y = centre(bodies[0].transformed(trans))
    ratings = [Rating("rppd body", x * dbu, y * dbu, tech.RPPD_MA_PER_UM * width, pins)]
    for end, pin in zip(ends, pins):
        cuts = sum(_slot_cuts(contact, dbu) for contact in contacts if contact.overlaps(end))
        if not cuts:
            raise TraceError(f"{cell.name} has an end without Cont")
        x, y = pin.centre
        ratings.append(Rating(f"rppd head of {cuts} cuts", x * dbu, y * dbu,
                              tech.CURRENT_PER_CUT_MA["Cont"] * cuts, [pin]))
    length = sum(body.height() for body in bodies) * dbu
    return Device("rppd", pins, ratings, {"w": width, "l": round(length, 6), "bodies": len(bodies)})


def _cmim(layout: db.Layout, cell: db.Cell, trans: db.ICplxTrans) -> Device:
    dielectric = _device_boxes(layout, cell, "MIM")
    if len(dielectric) != 1:
        raise TraceError(f"{cell.name} holds {len(dielectric)} MIM shapes, not 1")
    pins = []
    for layer in ("Metal5", "TopMetal1"):
        plate = _device_boxes(layout, cell, layer)
        if not plate:
            raise TraceError(f"{cell.name} has no {layer} plate")
        pins.append(Pin("cmim.plates", layer, [box.transformed(trans) for box in plate]))
    size = {"w": dielectric[0].width() * layout.dbu, "l": dielectric[0].height() * layout.dbu}
    return Device("cmim", pins, parameters={key: round(value, 6) for key, value in size.items()})


DEVICES = {"npn13G2": _npn13g2, "rppd": _rppd, "cmim": _cmim}


def _spirals(layout: db.Layout, top: db.Cell) -> tuple[list[Device], db.Region]:
    """Each IND marker of the top cell as an inductor2, and the winding area the trace leaves to it.

    The winding is held to its own width at the layer's density, with the width the kit's deck
    reads from the drawing.
    """
    try:
        found = find_spirals(layout, top)
    except ExtractError as error:
        raise TraceError(f"a spiral the check cannot read: {error}") from None

    devices = []
    windings = db.Region()
    dbu = layout.dbu
    for item in found:
        marker = item["marker"]
        try:
            width = marker_parameters(layout, top, marker)["w"]
        except ValueError as error:
            raise TraceError(f"a spiral the check cannot read: {error}") from None
        metal_pins = []
        for end in (item["LA"], item["LB"]):
            for layer in ("TopMetal2", "TopMetal1"):
                metal = db.Region(top.shapes(layout.layer(*tech.LAYERS[layer]))) & db.Region(end)
                if not metal.is_empty():
                    metal_pins.append(Pin("inductor2.ends", layer, [metal.bbox()]))
                    break
        if len(metal_pins) != 2:
            raise TraceError(f"a pin of the spiral at {where(*(v * dbu for v in centre(marker.bbox())))} "
                          "carries no top metal")
        x, y = centre(marker.bbox())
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
            raise TraceError(f"top cell places {cell.name}, which is no kit device the check knows")
        for trans in instance.cell_inst.each_cplx_trans():
            if trans.is_mag() or not trans.is_ortho():
                raise TraceError(f"{cell.name} is placed with {trans}, which is not a rotation by a right angle")
            device = DEVICES[kind](layout, cell, trans)
            device.origin = (trans.disp.x, trans.disp.y)
            devices.append(device)
    return devices


# CONNECTIVITY

class Sets:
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
            dbu: float, problems: Problems) -> list[Group]:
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
            sets = Sets(len(members))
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

class Network:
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

# READING

def read_gds(gds_path, cell: str | None) -> tuple[db.Layout, db.Cell]:
    if not os.path.isfile(gds_path):
        raise TraceError(f"no such file {gds_path}")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        message = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise TraceError(f"cannot read {gds_path}: {message}") from None
    if cell is not None:
        top = layout.cell(cell)
        if top is None:
            raise TraceError(f"{gds_path} has no cell {cell}")
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(top.name for top in tops)) or "none"
        raise TraceError(f"{gds_path} has {len(tops)} top cells ({names}); name one with --cell")
    return layout, tops[0]



# NETS

@dataclass
class Net:
    rects: list[int] = field(default_factory=list)
    pins: list[int] = field(default_factory=list)  # placed pins, shorted dummies among them
    labels: list[tuple[Label, int]] = field(default_factory=list)  # label, rectangle
    overlaps: list[tuple] = field(default_factory=list)
    groups: list[Group] = field(default_factory=list)
    touches: list[tuple] = field(default_factory=list)  # pin, rectangle, x, y


@dataclass
class Trace:
    dbu: float
    rects: list[Rect]
    devices: list[Device]
    pins: list[Pin]
    nets: dict[int, Net]  # by the root of their rectangles
    problems: list[str]  # shapes that could not be read, one message a kind
    unplaced: list[int]  # pins that touch no metal of the top cell
    dummies: set[int]  # pins of devices with every pin on one net
    sets: "Sets"

    def net_of_pin(self, number: int) -> int:
        return self.sets.find(len(self.rects) + number)


def trace_cell(layout: db.Layout, top: db.Cell, merge: bool = False) -> Trace:
    """Rectangles, via groups, device pins and labels of the top cell, grouped into nets.

    With merge, the metal of each layer is merged and cut again into rectangles that do not
    overlap, so that no metal counts twice.
    """
    dbu = layout.dbu
    problems = Problems(dbu)
    spirals, windings = _spirals(layout, top)
    rects, cuts, labels = _read_shapes(layout, top, problems, windings, merge)
    devices = _read_devices(layout, top) + spirals
    pins = [pin for device in devices for pin in device.pins]

    by_layer: dict[str, list[int]] = defaultdict(list)
    for index, rect in enumerate(rects):
        by_layer[rect.layer].append(index)
    overlaps = _overlaps(rects, by_layer)
    groups = _groups(rects, by_layer, cuts, dbu, problems)

    # pins and labels on rectangles
    touches = []
    for number, pin in enumerate(pins):
        for index in by_layer.get(pin.layer, []):
            for box in pin.boxes:
                spot = contact(box, rects[index].box)
                if spot:
                    touches.append((number, index, *spot))
                    break
    placed = []
    for label in labels:
        point = db.Point(label.x, label.y)
        home = next((index for index in by_layer.get(label.layer, []) if rects[index].box.contains(point)), None)
        if home is None:
            problems.add(f"label {label.text!r} on no {label.layer} of the top cell", label.x, label.y)
        else:
            placed.append((label, home))

    # connectivity
    sets = Sets(len(rects) + len(pins))
    for a, b, _, _ in overlaps:
        sets.join(a, b)
    for group in groups:
        sets.join(group.lower, group.upper)
    for number, index, _, _ in touches:
        sets.join(len(rects) + number, index)

    # A device with every pin on one net is a shorted dummy.
    number_of = {id(pin): number for number, pin in enumerate(pins)}
    dummies = set()
    for device in devices:
        numbers = [number_of[id(pin)] for pin in device.pins]
        roots = {sets.find(len(rects) + number) for number in numbers}
        if len(numbers) > 1 and len(roots) == 1 and next(iter(roots)) < len(rects):
            dummies.update(numbers)

    nets: dict[int, Net] = defaultdict(Net)
    for index in range(len(rects)):
        nets[sets.find(index)].rects.append(index)
    unplaced = []
    for number in range(len(pins)):
        root = sets.find(len(rects) + number)
        if root < len(rects):
            nets[root].pins.append(number)
        else:
            unplaced.append(number)
    for label, home in placed:
        nets[sets.find(home)].labels.append((label, home))
    for overlap in overlaps:
        nets[sets.find(overlap[0])].overlaps.append(overlap)
    for group in groups:
        nets[sets.find(group.lower)].groups.append(group)
    for touch in touches:
        nets[sets.find(touch[1])].touches.append(touch)
    return Trace(dbu, rects, devices, pins, dict(nets), problems.messages(), unplaced, dummies, sets)


def net_network(rects: list[Rect], net: Net, dbu: float) -> tuple[Network, dict[int, int]]:
    """Resistor network of one net's metal, and the node of each pin that touches it.

    Diffusion and its contacts stay out of the network. They run beside the metal of a
    substrate ring at far higher resistance, so leaving them out only puts more current on the
    metal, and metal joined through diffusion alone makes the network fall apart.
    """
    groups = [group for group in net.groups if group.via != "Cont"]
    metal = [index for index in net.rects if rects[index].layer not in DIFFUSION]
    overlaps = [overlap for overlap in net.overlaps if rects[overlap[0]].layer not in DIFFUSION]

    network = Network(rects)
    for a, b, x, y in overlaps:
        network.stop(a, x, y)
        network.stop(b, x, y)
    for group in groups:
        network.stop(group.lower, *group.centre)
        network.stop(group.upper, *group.centre)
    for _, index, x, y in net.touches:
        network.stop(index, x, y)
    for label, home in net.labels:
        network.stop(home, label.x, label.y)
    for index in metal:
        if index not in network.stops:
            network.stop(index, *centre(rects[index].box))

    # Stops closer than the drawing grid come from centres rounded onto it, such as a via
    # array centred in its landing, and are one node.
    network.build_chains(tech.GRID / dbu)

    for a, b, x, y in overlaps:
        network.join(network.at(a, x, y), network.at(b, x, y), TINY_OHM)
    for group in groups:
        network.join(network.at(group.lower, *group.centre), network.at(group.upper, *group.centre),
                     tech.CUT_OHM[group.via] / group.cuts, ("group", group))
    pin_nodes = {}
    for number, index, x, y in net.touches:
        if number not in pin_nodes:
            pin_nodes[number] = network.node()
        network.join(pin_nodes[number], network.at(index, x, y), TINY_OHM)
    return network, pin_nodes
