import argparse
import math
import re
import sys
import tomllib
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np
from scipy.sparse.csgraph import connected_components

from . import tech
from .geometry import reading_order
from .inductor_model import DESIGN_HZ, InductorError, bar_self_inductance, filament_mutual, shell_factor, skin_ladder
from .trace import CUT_LAYERS, Sets, TraceError, net_network, plural, read_gds, trace_cell, where


class RouteError(ValueError):
    pass


NEGLIGIBLE = 0.01  # skin rise at the carrier, over the DC resistance, below which a branch has no ladder
CLOSE = 3.0  # parallel pieces nearer than this many section sizes get the filament grid
SECTION_FILAMENTS = 5  # filaments across a section side
SECTION_SPLIT = 1e-6  # m, a section side this wide or wider is split
GAP_WIDTHS = 3.0  # parallel pieces of two branches this many widths apart or closer keep their mutual term
CB_INPUT_OHM = (3.0, 4.0)  # input resistance of the common-base stage the emitter feed drives
LISTED_BRANCHES = 3  # branches a matrix that is not positive definite names
MUTUAL_CHOICES = ("kept", "all", "none")  # the rule's groups, every pair for comparison, none for cost

# SCHEMATIC DEVICES
# Kit model, the layout's device, and the role of each model pin; "sub" is the substrate pin,
# which the layout does not draw.
MODELS = {
    "npn13G2": ("npn13G2", ("C", "B", "E", "sub")),
    "rppd": ("rppd", ("end", "end", "sub")),
    "cap_cmim": ("cmim", ("top", "bottom")),
}
LAYOUT_MODELS = {device: model for model, (device, _) in MODELS.items()}
READ = {"npn13G2": ("Nx",), "rppd": ("w", "l"), "cap_cmim": ("w", "l")}  # parameters the layout gives
FIXED = {  # parameters the layout draws one way only: one device an instance, rppd without bends
    "npn13G2": {"m": 1.0},
    "rppd": {"m": 1.0, "b": 0.0},
    "cap_cmim": {"m": 1.0},
}
LENGTHS = ("w", "l")  # in um in the layout, in metres in the netlist
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def _roles(device) -> list[tuple[str, object]]:
    """Each pin of a layout device with its role, in the model's pin order."""
    if device.kind == "cmim":
        plates = {pin.layer: pin for pin in device.pins}
        return [("top", plates["TopMetal1"]), ("bottom", plates["Metal5"])]
    if device.kind == "rppd":
        return [("end", pin) for pin in device.pins]
    by_name = {pin.name.split(".")[1]: pin for pin in device.pins}
    return [(role, by_name[role]) for role in MODELS[LAYOUT_MODELS[device.kind]][1] if role != "sub"]


# SCHEMATIC

@dataclass
class Instance:
    name: str
    nodes: list[str]
    model: str
    parameters: dict[str, float]  # lengths in metres
    texts: list[tuple[str, str]]  # parameters as written, in order


@dataclass
class Schematic:
    path: Path
    cell: str
    ports: list[str]
    instances: list[Instance]


def _number(text: str) -> float:
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def read_schematic(path) -> Schematic:
    path = Path(path)
    if not path.is_file():
        raise RouteError(f"no such schematic {path}")
    try:
        raw = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RouteError(f"cannot read {path}: {error}") from None

    # continuation lines
    lines = []
    for number, line in enumerate(raw, start=1):
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))

    cell, ports, instances, ended = None, [], [], False
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if cell is not None or len(words) < 3:
                raise RouteError(f"{path}: line {number}: a second or empty .subckt")
            cell, ports = words[1], words[2:]
        elif keyword == ".ends":
            if cell is None or ended:
                raise RouteError(f"{path}: line {number}: .ends without its .subckt")
            ended = True
        elif keyword == ".end" and ended:
            continue
        elif keyword.startswith("x") and cell is not None and not ended:
            instances.append(_instance(path, number, words))
        else:
            raise RouteError(f"{path}: line {number}: {line!r} is not an instance of the subcircuit")
    if cell is None or not ended:
        raise RouteError(f"{path}: no .subckt and .ends")
    if len(set(ports)) != len(ports):
        raise RouteError(f"{path}: .subckt {cell} names a port twice")
    return Schematic(path, cell, ports, instances)


def _instance(path: Path, number: int, words: list[str]) -> Instance:
    plain = []
    for word in words[1:]:
        if "=" in word:
            break
        plain.append(word)
    texts = [tuple(word.split("=", 1)) for word in words[1 + len(plain):]]
    if len(plain) < 2 or any("=" not in word for word in words[1 + len(plain):]):
        raise RouteError(f"{path}: line {number}: {words[0]} does not give its nodes, model and parameters in order")
    model = plain[-1]
    if model not in MODELS:
        raise RouteError(f"{path}: line {number}: model {model} is no device the extractor knows")
    roles = MODELS[model][1]
    if len(plain) - 1 != len(roles):
        raise RouteError(f"{path}: line {number}: {model} takes {len(roles)} nodes, not {len(plain) - 1}")
    parameters = {}
    for key, value in texts:
        try:
            parameters[key.lower()] = _number(value)
        except ValueError:
            raise RouteError(f"{path}: line {number}: parameter {key}={value} is not a number") from None
    missing = [key for key in READ[model] if key.lower() not in parameters]
    if missing:
        raise RouteError(f"{path}: line {number}: {words[0]} has no {', '.join(missing)}")
    known = {key.lower() for key in READ[model]} | set(FIXED[model])
    unknown = [key for key in parameters if key not in known]
    if unknown:
        raise RouteError(f"{path}: line {number}: {words[0]} sets {', '.join(unknown)}, which the layout "
                         "does not give")
    return Instance(words[0], plain[:-1], model, parameters, texts)


# PIECES

@dataclass
class Piece:
    layer: str  # metal, or the via of a via group
    start: np.ndarray  # (3,) m, in the direction of its branch
    end: np.ndarray
    width: float  # m, across it in plan
    thickness: float  # m, the other side of its section
    ohm: float  # at 27 C
    tc: float  # 1/K
    ac: tuple[float, float]  # ohm at the carrier and at twice it, 27 C
    axis: int  # 0 x, 1 y, 2 z
    plan: tuple[float, float, float, float]  # left, bottom, right, top in m

    @property
    def length(self) -> float:
        return float(np.linalg.norm(self.end - self.start))

    def reversed(self) -> "Piece":
        return Piece(self.layer, self.end, self.start, self.width, self.thickness, self.ohm, self.tc, self.ac,
                     self.axis, self.plan)


def _height(metal: str) -> float:
    return (tech.metal_bottom_um(metal) + tech.METAL_THICKNESS_UM[metal] / 2) * 1e-6


def _segment_piece(rect, start: float, end: float, dbu: float) -> Piece:
    width = rect.width * dbu * 1e-6
    thickness = tech.METAL_THICKNESS_UM[rect.layer] * 1e-6
    length = (end - start) * dbu * 1e-6
    z = _height(rect.layer)
    box = rect.box
    if rect.horizontal:
        middle = (box.bottom + box.top) / 2 * dbu * 1e-6
        first, second = np.array([start * dbu * 1e-6, middle, z]), np.array([end * dbu * 1e-6, middle, z])
        plan = (start * dbu * 1e-6, box.bottom * dbu * 1e-6, end * dbu * 1e-6, box.top * dbu * 1e-6)
    else:
        middle = (box.left + box.right) / 2 * dbu * 1e-6
        first, second = np.array([middle, start * dbu * 1e-6, z]), np.array([middle, end * dbu * 1e-6, z])
        plan = (box.left * dbu * 1e-6, start * dbu * 1e-6, box.right * dbu * 1e-6, end * dbu * 1e-6)
    sheet = tech.SHEET_OHM[rect.layer]
    ohm = sheet * length / width
    resistivity = sheet * thickness
    ac = tuple(ohm * shell_factor(width, thickness, resistivity, hz) for hz in (DESIGN_HZ, 2 * DESIGN_HZ))
    return Piece(rect.layer, first, second, width, thickness, ohm, tech.SHEET_TC_PPM[rect.layer] * 1e-6, ac,
                 0 if rect.horizontal else 1, plan)


def _via_piece(group, dbu: float) -> Piece:
    lower, upper = CUT_LAYERS[group.via][0][0], CUT_LAYERS[group.via][1]
    x, y = (value * dbu * 1e-6 for value in group.centre)
    box = group.box
    sides = sorted((box.width() * dbu * 1e-6, box.height() * dbu * 1e-6))
    ohm = tech.CUT_OHM[group.via] / group.cuts
    plan = (box.left * dbu * 1e-6, box.bottom * dbu * 1e-6, box.right * dbu * 1e-6, box.top * dbu * 1e-6)
    return Piece(group.via, np.array([x, y, _height(lower)]), np.array([x, y, _height(upper)]), sides[0], sides[1],
                 ohm, 0.0, (ohm, ohm), 2, plan)


def self_inductance(pieces: list[Piece]) -> float:
    """Partial self inductance of a chain of pieces, each pointing along the chain, with every mutual term."""
    if not pieces:
        return 0.0
    lengths = np.array([piece.length for piece in pieces])
    total = float(np.sum(bar_self_inductance(lengths, [piece.width for piece in pieces],
                                             [piece.thickness for piece in pieces])))
    first, second = np.triu_indices(len(pieces), k=1)
    if len(first):
        total += 2 * float(np.sum(_mutuals([pieces[i] for i in first], [pieces[j] for j in second])))
    return total


def _mutuals(first: list[Piece], second: list[Piece]) -> np.ndarray:
    """Mutual inductance of each pair of pieces; pieces at right angles have none.

    Parallel pieces closer than a few of their section sizes are each split into a grid of
    filaments across their section and the filament terms averaged, since one centreline
    filament overstates the coupling of two wide bars side by side.
    """
    result = np.zeros(len(first))
    parallel = [index for index, (a, b) in enumerate(zip(first, second)) if a.axis == b.axis]
    if not parallel:
        return result
    a0 = np.array([first[i].start for i in parallel])
    a1 = np.array([first[i].end for i in parallel])
    b0 = np.array([second[i].start for i in parallel])
    b1 = np.array([second[i].end for i in parallel])
    axis = np.array([first[i].axis for i in parallel])
    apart = (b0 + b1 - a0 - a1) / 2
    apart[np.arange(len(parallel)), axis] = 0.0
    size = np.array([max(first[i].width, first[i].thickness, second[i].width, second[i].thickness)
                     for i in parallel])
    close = np.linalg.norm(apart, axis=1) < CLOSE * size
    values = np.zeros(len(parallel))
    try:
        if np.any(~close):
            far = ~close
            values[far] = filament_mutual(a0[far], a1[far], b0[far], b1[far])
        for index in np.nonzero(close)[0]:
            first_grid = _section(first[parallel[index]])
            second_grid = _section(second[parallel[index]])
            i, j = np.meshgrid(np.arange(len(first_grid)), np.arange(len(second_grid)), indexing="ij")
            i, j = i.ravel(), j.ravel()
            values[index] = float(np.mean(filament_mutual(a0[index] + first_grid[i], a1[index] + first_grid[i],
                                                          b0[index] + second_grid[j], b1[index] + second_grid[j])))
    except InductorError:
        raise RouteError("two parallel pieces lie on one centreline and overlap, which the extractor "
                         "cannot model") from None
    result[parallel] = values
    return result


def _section(piece: Piece) -> np.ndarray:
    """Offsets from a piece's centreline to the filaments of its section grid, in metres."""
    if piece.axis == 2:
        left, bottom, right, top = piece.plan
        sides = ((0, right - left), (1, top - bottom))
    else:
        sides = ((1 - piece.axis, piece.width), (2, piece.thickness))
    offsets = np.zeros((1, 3))
    for direction, extent in sides:
        count = SECTION_FILAMENTS if extent >= SECTION_SPLIT else 1
        steps = (np.arange(count) + 0.5) / count * extent - extent / 2
        grown = np.repeat(offsets, count, axis=0)
        grown[:, direction] += np.tile(steps, len(offsets))
        offsets = grown
    return offsets


def _rule(first: list[Piece], second: list[Piece]) -> np.ndarray:
    """For each pair of pieces, whether the rule keeps their mutual term between two branches: parallel,
    overlapping along their axis, and at most three times the wider width apart in plan, edge to edge."""
    def table(pieces):
        axis = np.array([piece.axis for piece in pieces], dtype=int)
        plan = np.array([piece.plan for piece in pieces], dtype=float).reshape(-1, 4)
        heights = np.array([sorted((piece.start[2], piece.end[2])) for piece in pieces]).reshape(-1, 2)
        along = np.where(axis[:, None] == 2, heights,
                         np.where(axis[:, None] == 0, plan[:, [0, 2]], plan[:, [1, 3]]))
        return axis, plan, along, np.array([piece.width for piece in pieces])

    axis, plan, along, width = table(first)
    other_axis, other_plan, other_along, other_width = table(second)
    overlap = np.minimum(along[:, 1], other_along[:, 1]) - np.maximum(along[:, 0], other_along[:, 0])
    gap_x = np.maximum(np.maximum(plan[:, 0] - other_plan[:, 2], other_plan[:, 0] - plan[:, 2]), 0)
    gap_y = np.maximum(np.maximum(plan[:, 1] - other_plan[:, 3], other_plan[:, 1] - plan[:, 3]), 0)
    gap = np.where(axis == 2, np.hypot(gap_x, gap_y), np.where(axis == 0, gap_y, gap_x))
    reach = GAP_WIDTHS * np.maximum(width, other_width) * (1 + 1e-9)
    return (axis == other_axis) & (overlap > 1e-12) & (gap <= reach)


def keep_mutual(a: Piece, b: Piece) -> bool:
    return bool(_rule([a], [b])[0])


# BRANCHES

@dataclass
class Branch:
    name: str
    net: str
    start: str  # node names
    end: str
    pieces: list[Piece]
    resistance: float = 0.0  # ohm at 27 C
    tc: float = 0.0  # 1/K
    ac: tuple[float, float] = (0.0, 0.0)
    inductance: float = 0.0  # H, with every mutual term among its pieces
    skin: tuple[float, float] | None = None  # ladder resistance and inductance
    rule: str = "ladder"  # or "negligible", "unfitted"

    @property
    def series_inductance(self) -> float:
        return self.inductance - (self.skin[1] if self.skin else 0.0)

    @property
    def series_resistance(self) -> float:
        return self.ac[0] if self.rule == "unfitted" else self.resistance

    def impedance(self, hz: float) -> complex:
        omega = 2 * math.pi * hz
        value = self.series_resistance + 1j * omega * self.series_inductance
        if self.skin:
            resistance, inductance = self.skin
            value += resistance * 1j * omega * inductance / (resistance + 1j * omega * inductance)
        return value

    @property
    def place(self) -> str:
        start = self.pieces[0].start
        return where(start[0] * 1e6, start[1] * 1e6)


def branch_values(branch: Branch) -> None:
    """R with its coefficient, L, and the skin ladder of one branch."""
    pieces = branch.pieces
    branch.resistance = sum(piece.ohm for piece in pieces)
    branch.tc = sum(piece.ohm * piece.tc for piece in pieces) / branch.resistance
    branch.ac = (sum(piece.ac[0] for piece in pieces), sum(piece.ac[1] for piece in pieces))
    branch.inductance = self_inductance(pieces)

    # A rise under 1 % at the carrier is left out. A rise the one-pole ladder cannot follow, or
    # one that needs more inductance than the branch has, is taken at its carrier value as a
    # plain R, so the loss is right at the carrier and somewhat high at DC.
    first, second = (value - branch.resistance for value in branch.ac)
    branch.skin, branch.rule = None, "negligible"
    if first < NEGLIGIBLE * branch.resistance:
        return
    try:
        skin = skin_ladder(first, second)
    except InductorError:
        skin = None
    if skin is None or skin[1] >= branch.inductance:
        branch.rule = "unfitted"
        return
    branch.skin, branch.rule = skin, "ladder"


@dataclass
class RouteNet:
    name: str  # its labels, or its first device pin
    labels: list[str]
    branches: list[int] = field(default_factory=list)
    pins: list[tuple[int, str]] = field(default_factory=list)  # pin number, node
    stubs: int = 0  # pieces of dead ends, and metal that reaches no pin or label, left out
    loops: int = 0  # pieces shorted by a join without length, left out
    port: str | None = None  # the schematic's port, once matched

    def nodes(self, branches: list[Branch]) -> set[str]:
        found = {node for _, node in self.pins} | set(self.labels)
        for index in self.branches:
            found |= {branches[index].start, branches[index].end}
        return found


def _net_branches(traced, net, prefix: str, name: str, taken: set[str]):
    """Branches of one net between its end nodes: device pins, labels and junctions of three or more ways."""
    rects = traced.rects
    network, pin_nodes = net_network(rects, net, traced.dbu)

    # Joins without length are contracted. The labels of one name on a net are one node, as the
    # cell around joins them.
    joined = Sets(network.count)
    for a, b, _, what in network.edges:
        if what is None:
            joined.join(a, b)
    first_of = {}
    for label, home in net.labels:
        node = network.at(home, label.x, label.y)
        joined.join(first_of.setdefault(label.text, node), node)
    labels = {}
    for text, node in first_of.items():
        node = joined.find(node)
        if node in labels:
            raise RouteError(f"net {name}: labels {labels[node]} and {text} sit on one point of the route")
        labels[node] = text
    terminals = set(labels) | {joined.find(node) for node in pin_nodes.values()}

    pieces = []
    for a, b, _, what in network.edges:
        if what is not None:
            piece = (_segment_piece(rects[what[1]], what[2], what[3], traced.dbu) if what[0] == "segment"
                     else _via_piece(what[1], traced.dbu))
            pieces.append((joined.find(a), joined.find(b), piece))
    loops = [index for index, (a, b, _) in enumerate(pieces) if a == b]
    edges = {index: edge for index, edge in enumerate(pieces) if edge[0] != edge[1]}
    adjacent = defaultdict(set)
    for index, (a, b, _) in edges.items():
        adjacent[a].add(index)
        adjacent[b].add(index)

    # dead ends carry no current
    stubs = 0
    loose = [node for node, around in adjacent.items() if len(around) == 1 and node not in terminals]
    while loose:
        node = loose.pop()
        if len(adjacent[node]) != 1 or node in terminals:
            continue
        index = adjacent[node].pop()
        a, b, _ = edges.pop(index)
        other = b if a == node else a
        adjacent[other].discard(index)
        stubs += 1
        if len(adjacent[other]) == 1 and other not in terminals:
            loose.append(other)

    # Metal that reaches the terminals only through diffusion would leave them apart.
    parts = Sets(network.count)
    for a, b, _ in edges.values():
        parts.join(a, b)
    if len({parts.find(node) for node in terminals}) > 1:
        raise RouteError(f"net {name}: its pins and labels join only through diffusion or not at all, "
                         "so the route cannot be traced in metal")
    keep = {parts.find(node) for node in terminals}
    apart = [index for index, edge in edges.items() if parts.find(edge[0]) not in keep]
    for index in apart:
        del edges[index]
    stubs += len(apart)

    # A chain that comes back to its start is split in the middle.
    ends = set(terminals) | {node for node, around in adjacent.items()
                             if len(around) >= 3 and parts.find(node) in keep}
    while True:
        chains = _walk(edges, adjacent, ends)
        looped = [chain for chain in chains if chain[0] == chain[1]]
        if not looped:
            break
        for _, _, steps in looped:
            ends.add(steps[len(steps) // 2 - 1][2])

    # node names
    names = {}
    number = 0
    for node in sorted(ends):
        if node in labels:
            names[node] = labels[node]
            continue
        number += 1
        while f"{prefix}_{number}".lower() in taken:
            number += 1
        names[node] = f"{prefix}_{number}"
        taken.add(names[node].lower())
    pins = [(number, names[joined.find(node)]) for number, node in pin_nodes.items()]

    branches = []
    for start, end, steps in chains:
        oriented = [piece if forward else piece.reversed() for piece, forward, _ in steps]
        branches.append((names[start], names[end], oriented))
    return branches, pins, stubs, len(loops)


def _walk(edges: dict, adjacent: dict, ends: set) -> list[tuple[int, int, list]]:
    """Chains from end node to end node, each step a piece, whether it runs forward, and the node it reaches.
    A ring without an end node gets one at its lowest node."""
    used = set()
    chains = []

    def follow(start: int, index: int) -> tuple[int, int, list]:
        node, steps = start, []
        while True:
            used.add(index)
            a, b, piece = edges[index]
            forward = a == node
            node = b if forward else a
            steps.append((piece, forward, node))
            onward = sorted(other for other in adjacent[node] if other in edges and other not in used)
            if node in ends or not onward:
                return start, node, steps
            index = onward[0]

    for node in sorted(ends):
        for index in sorted(adjacent.get(node, ())):
            if index in edges and index not in used:
                chains.append(follow(node, index))
    for index in sorted(edges):
        if index not in used:
            ends.add(edges[index][0])
            chains.append(follow(edges[index][0], index))
    return chains


# ROUTES

@dataclass
class Routes:
    cell: str
    traced: object  # trace.Trace
    nets: list[RouteNet]
    branches: list[Branch]
    floating: int  # metal islands with no pin and no label, left out


def read_cell(gds_path, cell: str | None = None) -> tuple[db.Layout, db.Cell]:
    """The cell to extract, refused when it holds a spiral."""
    try:
        layout, top = read_gds(gds_path, cell)
    except TraceError as error:
        raise RouteError(str(error)) from None
    marker = layout.find_layer(*tech.LAYERS["IND"])
    if marker is not None and not top.begin_shapes_rec(marker).at_end():
        raise RouteError(f"{top.name} holds a spiral (an IND marker); the route extractor serves cells without "
                         "spirals only, and phenix_tiles.extract gives a spiral cell its netlist")
    return layout, top


def trace_branches(layout: db.Layout, top: db.Cell) -> Routes:
    """Every net of the cell split into branches, each with its R, L and skin ladder."""
    try:
        traced = trace_cell(layout, top, merge=True)
    except TraceError as error:
        raise RouteError(f"cannot trace {top.name}: {error}") from None
    if traced.problems:
        raise RouteError(f"cannot trace {top.name}: " + "; ".join(traced.problems))
    for number in traced.unplaced:
        pin = traced.pins[number]
        x, y = (value * traced.dbu for value in pin.centre)
        raise RouteError(f"cannot place the {pin.name} pin at {where(x, y)}: it touches no {pin.layer} "
                         "of the top cell")

    nets, branches, floating = [], [], 0
    taken = {label.text.lower() for net in traced.nets.values() for label, _ in net.labels}
    for net in traced.nets.values():
        if not net.pins and not net.labels:
            floating += 1
            continue
        texts = sorted({label.text for label, _ in net.labels})
        if texts:
            name = ", ".join(texts)
        else:
            first = min((traced.pins[number] for number in net.pins), key=lambda pin: (pin.name, pin.centre))
            name = f"{first.name} at {where(*(value * traced.dbu for value in first.centre))}"
        prefix = texts[0] if texts else f"n{len(nets) + 1}"
        found, pins, stubs, loops = _net_branches(traced, net, prefix, name, taken)
        route_net = RouteNet(name, texts, pins=pins, stubs=stubs, loops=loops)
        for start, end, pieces in found:
            route_net.branches.append(len(branches))
            branches.append(Branch(f"{len(branches) + 1}", name, start, end, pieces))
        nets.append(route_net)
    for branch in branches:
        branch_values(branch)
    return Routes(top.name, traced, nets, branches, floating)


# EXTRACTION

@dataclass
class Extraction:
    routes: Routes
    gds: str
    schematic: Schematic
    mutual: str  # "kept" or "all"
    devices: list[tuple]  # model, nodes with the substrate, layout parameters, origin
    full: np.ndarray  # H: series L on the diagonal, every mutual term off it
    kept: np.ndarray  # bool: mutual terms the rule keeps, or all with --mutual all
    least_eigenvalue: float = 0.0  # H, of the netlist's matrix

    @property
    def cell(self) -> str:
        return self.routes.cell

    @property
    def nets(self) -> list[RouteNet]:
        return self.routes.nets

    @property
    def branches(self) -> list[Branch]:
        return self.routes.branches

    @property
    def matrix(self) -> np.ndarray:
        """Inductance matrix of the netlist: series L on the diagonal, the mutual terms it writes off it."""
        return np.where(self.kept | np.eye(len(self.branches), dtype=bool), self.full, 0.0)


def extract(gds_path, schematic_path, cell: str | None = None, mutual: str = "kept") -> Extraction:
    if mutual not in MUTUAL_CHOICES:
        raise RouteError(f"--mutual is {mutual!r}, not kept, all or none")
    layout, top = read_cell(gds_path, cell)
    schematic = read_schematic(schematic_path)
    if schematic.cell != top.name:
        raise RouteError(f"{schematic.path} holds subcircuit {schematic.cell}, not {top.name}")
    routes = trace_branches(layout, top)
    _ports(routes, schematic)
    devices = _devices(routes, schematic)
    _compare(routes, schematic)

    branches = routes.branches
    full = inductance_matrix(branches)
    if mutual == "kept":
        kept = mutual_kept(branches)
    else:
        kept = np.full_like(full, mutual == "all", dtype=bool)
    np.fill_diagonal(kept, False)
    kept &= full != 0
    extraction = Extraction(routes, str(gds_path), schematic, mutual, devices, full, kept)
    extraction.least_eigenvalue = check_positive_definite(extraction.matrix, [b.name for b in branches])
    return extraction


def _ports(routes: Routes, schematic: Schematic) -> None:
    """Each port on the one net its labels mark."""
    found = defaultdict(list)
    for net in routes.nets:
        for text in net.labels:
            found[text].append(net)
    for text in found:
        if text not in schematic.ports:
            raise RouteError(f"label {text} names no port of {schematic.cell} in {schematic.path}")
    for port in schematic.ports:
        nets = found.get(port, [])
        if not nets:
            raise RouteError(f"port {port} has no label in the layout")
        if len(nets) > 1:
            raise RouteError(f"port {port} labels {len(nets)} nets that do not connect")
    for net in routes.nets:
        if len(net.labels) > 1:
            raise RouteError(f"ports {' and '.join(net.labels)} label one net")
        net.port = net.labels[0] if net.labels else None


# DEVICES AND THE SCHEMATIC

def _layout_parameters(device, dbu: float) -> dict[str, float]:
    model = LAYOUT_MODELS[device.kind]
    if device.kind == "rppd" and device.parameters["bodies"] != 1:
        raise RouteError(f"an rppd at {where(*(value * dbu for value in device.origin))} has "
                         f"{device.parameters['bodies']} bodies; the extractor reads rppd without bends only")
    return {key: float(device.parameters[key]) for key in READ[model]}


def _describe(model: str, parameters: dict[str, float]) -> str:
    """A device as the comparison sees it, lengths to the nanometre."""
    return " ".join([model] + [f"{key}={round(parameters[key], 3):g}" for key in READ[model]])


def _substrates(schematic: Schematic) -> dict[str, str]:
    """The one net each model's substrate pin is on in the schematic."""
    nets = defaultdict(set)
    for instance in schematic.instances:
        roles = MODELS[instance.model][1]
        if "sub" in roles:
            nets[instance.model].add(instance.nodes[roles.index("sub")])
    found = {}
    for model, names in nets.items():
        if len(names) > 1:
            raise RouteError(f"{schematic.path}: the {model} substrate pins are on {len(names)} nets "
                             f"({', '.join(sorted(names))}); the layout cannot tell which is which")
        name = next(iter(names))
        if name not in schematic.ports and not name.endswith("!") and name != "0":
            raise RouteError(f"{schematic.path}: the {model} substrate pins are on {name}, which is neither a port "
                             "nor a global net")
        found[model] = name
    return found


def _devices(routes: Routes, schematic: Schematic):
    traced = routes.traced
    node_of = {number: node for net in routes.nets for number, node in net.pins}
    number_of = {id(pin): number for number, pin in enumerate(traced.pins)}
    substrates = _substrates(schematic)
    devices = []
    for device in sorted(traced.devices, key=lambda item: (item.kind, *reading_order(*item.origin[:2]))):
        model = LAYOUT_MODELS[device.kind]
        nodes = [node_of[number_of[id(pin)]] for _, pin in _roles(device)]
        if "sub" in MODELS[model][1]:
            if model not in substrates:
                raise RouteError(f"{schematic.path} has no {model} to give the layout's its substrate net")
            nodes.append(substrates[model])
        devices.append((model, nodes, _layout_parameters(device, traced.dbu), device.origin))
    return devices


def _compare(routes: Routes, schematic: Schematic) -> None:
    """The same devices with their parameters, and the same nets by the device pins they join."""
    traced = routes.traced
    problems = []
    for instance in schematic.instances:
        for key, value in FIXED[instance.model].items():
            if key in instance.parameters and instance.parameters[key] != value:
                problems.append(f"{instance.name} has {key}={instance.parameters[key]:g}, and the layout draws "
                                f"{key}={value:g}")

    def from_schematic(instance: Instance) -> str:
        return _describe(instance.model, {key: instance.parameters[key.lower()] * (1e6 if key in LENGTHS else 1)
                                          for key in READ[instance.model]})

    # devices
    number_of = {id(pin): number for number, pin in enumerate(traced.pins)}
    joins_of = {}
    layout_devices = Counter()
    for device in traced.devices:
        text = _describe(LAYOUT_MODELS[device.kind], _layout_parameters(device, traced.dbu))
        layout_devices[text] += 1
        for role, pin in _roles(device):
            joins_of[number_of[id(pin)]] = f"{text} {role}"
    schematic_devices = Counter(from_schematic(instance) for instance in schematic.instances)
    problems += _differences("device", layout_devices, schematic_devices)

    # nets
    layout_nets = Counter((net.port or "", tuple(sorted(joins_of[number] for number, _ in net.pins)))
                          for net in routes.nets)
    members = {port: [] for port in schematic.ports}
    for instance in schematic.instances:
        text = from_schematic(instance)
        for node, role in zip(instance.nodes, MODELS[instance.model][1]):
            if role != "sub":
                members.setdefault(node, []).append(f"{text} {role}")
    schematic_nets = Counter((name if name in schematic.ports else "", tuple(sorted(joins)))
                             for name, joins in members.items())
    problems += _differences("net", layout_nets, schematic_nets)
    if problems:
        raise RouteError(f"the layout does not match {schematic.path}: " + "; ".join(problems))


def _differences(kind: str, layout: Counter, schematic: Counter) -> list[str]:
    def show(key) -> str:
        if kind == "device":
            return key
        port, joins = key
        counted = Counter(joins)
        text = ", ".join(f"{count} x {join}" if count > 1 else join for join, count in sorted(counted.items()))
        return f"{'port ' + port if port else 'a net'} joining {text or 'no device pin'}"

    problems = []
    for key in sorted(set(layout) | set(schematic), key=str):
        if layout[key] != schematic[key]:
            problems.append(f"{show(key)}: {layout[key]} in the layout, {schematic[key]} in the schematic")
    return problems


# INDUCTANCE MATRIX

CHUNK = 200_000  # piece pairs a filament sum takes at once


def _piece_pairs(branches: list[Branch]):
    """Pairs of parallel pieces of different branches, as piece lists and branch indices."""
    pieces, owners = [], []
    for number, branch in enumerate(branches):
        pieces += branch.pieces
        owners += [number] * len(branch.pieces)
    owners = np.array(owners, dtype=int)
    axes = np.array([piece.axis for piece in pieces], dtype=int)
    for axis in range(3):
        members = np.nonzero(axes == axis)[0]
        first, second = np.triu_indices(len(members), k=1)
        first, second = members[first], members[second]
        apart = owners[first] != owners[second]
        yield pieces, first[apart], second[apart], owners


def inductance_matrix(branches: list[Branch]) -> np.ndarray:
    """Series L of each branch on the diagonal and every mutual term between branches off it."""
    size = len(branches)
    matrix = np.zeros((size, size))
    for pieces, first, second, owners in _piece_pairs(branches):
        for start in range(0, len(first), CHUNK):
            a, b = first[start:start + CHUNK], second[start:start + CHUNK]
            values = _mutuals([pieces[i] for i in a], [pieces[i] for i in b])
            np.add.at(matrix, (owners[a], owners[b]), values)
    matrix = matrix + matrix.T
    np.fill_diagonal(matrix, [branch.series_inductance for branch in branches])
    return matrix


def named_pairs(branches: list[Branch]) -> np.ndarray:
    """Pairs of branches the rule names: some piece of each is within the other's reach."""
    size = len(branches)
    named = np.zeros((size, size), dtype=bool)
    for pieces, first, second, owners in _piece_pairs(branches):
        for start in range(0, len(first), CHUNK):
            a, b = first[start:start + CHUNK], second[start:start + CHUNK]
            chosen = _rule([pieces[i] for i in a], [pieces[i] for i in b])
            named[owners[a][chosen], owners[b][chosen]] = True
    return named | named.T


def mutual_kept(branches: list[Branch]) -> np.ndarray:
    """Pairs of branches whose mutual term the netlist keeps: both in one group of the rule.

    Branches the rule names together share a group, and a group keeps every term among its
    branches. The named pairs alone can leave the matrix indefinite where wide conductors lie
    close, while a group's block is a principal block of the full matrix and so stays positive
    definite wherever the full matrix is.
    """
    named = named_pairs(branches)
    if not len(named):
        return named
    _, group = connected_components(named, directed=False)
    kept = group[:, None] == group[None, :]
    np.fill_diagonal(kept, False)
    return kept


def check_positive_definite(matrix, names: list[str]) -> float:
    """Least eigenvalue of a symmetric inductance matrix in henries, or RouteError when it is not positive."""
    matrix = np.asarray(matrix, dtype=float)
    if matrix.size == 0:
        return math.inf
    if matrix.ndim != 2 or matrix.shape[0] != matrix.shape[1] or not np.all(np.isfinite(matrix)):
        raise RouteError("the inductance matrix is not a finite square matrix")
    if not np.allclose(matrix, matrix.T, rtol=1e-9, atol=0):
        raise RouteError("the inductance matrix is not symmetric")
    values, vectors = np.linalg.eigh(matrix)
    if values[0] <= 0:
        weights = np.argsort(-np.abs(vectors[:, 0]))[:LISTED_BRANCHES]
        shown = ", ".join(names[index] for index in weights)
        raise RouteError(f"the inductance matrix is not positive definite: least eigenvalue "
                         f"{values[0] * 1e12:.4g} pH, mostly on branches {shown}")
    return float(values[0])



# NETLIST

def _format(value: float) -> str:
    return f"{value:.6g}"


def netlist(extraction: Extraction) -> str:
    schematic = extraction.schematic
    pairs = np.argwhere(np.triu(extraction.kept, k=1))
    rule = {"all": "every mutual term", "none": "no mutual term"}.get(extraction.mutual, "mutual terms the rule keeps")
    lines = [f"* generated by phenix_tiles.route from {extraction.gds}",
             f"* {extraction.cell}: {len(extraction.devices)} devices, {len(extraction.branches)} route branches, "
             f"{len(pairs)} coupled pairs ({rule}), ports as in {schematic.path}",
             f".subckt {extraction.cell} {' '.join(schematic.ports)}"]

    # devices, in the forms of the schematic
    forms = {}
    for instance in schematic.instances:
        forms.setdefault(instance.model, instance.texts)
    prefixes = {"npn13G2": "XQ", "rppd": "XR", "cap_cmim": "XC"}
    counts = Counter()
    lines.append("* DEVICES")
    for model, nodes, parameters, _ in extraction.devices:
        counts[model] += 1
        words = [f"{prefixes[model]}{counts[model]}", *nodes, model]
        read = {key.lower(): key for key in READ[model]}
        for key, value in forms[model]:
            if key.lower() in read:
                value = parameters[read[key.lower()]]
                value = f"{value:g}e-6" if key.lower() in LENGTHS else f"{value:g}"
            words.append(f"{key}={value}")
        lines.append(" ".join(words))

    # branches
    nodes = {node.lower() for net in extraction.nets for node in net.nodes(extraction.branches)}
    inner = {f"r{branch.name}{side}" for branch in extraction.branches for side in "ab"}
    if nodes & inner:
        raise RouteError(f"node {sorted(nodes & inner)[0]} of the layout has the name of a branch's inner node")
    lines.append("* ROUTE BRANCHES")
    for net in extraction.nets:
        if not net.branches:
            continue
        lines.append(f"* net {net.name}")
        for index in net.branches:
            branch = extraction.branches[index]
            name = branch.name
            middle = f"r{name}a"
            inner = f"r{name}b" if branch.skin else branch.end
            lines.append(f"R{name} {branch.start} {middle} {_format(branch.series_resistance)} "
                         f"tc1={_format(branch.tc)}")
            lines.append(f"L{name} {middle} {inner} {_format(branch.series_inductance)}")
            if branch.skin:
                resistance, inductance = branch.skin
                # a skin-limited resistance follows the square root of the resistivity
                lines.append(f"RS{name} {inner} {branch.end} {_format(resistance)} tc1={_format(branch.tc / 2)}")
                lines.append(f"LS{name} {inner} {branch.end} {_format(inductance)}")

    if len(pairs):
        lines.append("* MUTUAL INDUCTANCE")
        matrix = extraction.full
        for i, j in pairs:
            first, second = extraction.branches[i], extraction.branches[j]
            coupling = matrix[i, j] / math.sqrt(matrix[i, i] * matrix[j, j])
            lines.append(f"K{first.name}_{second.name} L{first.name} L{second.name} {_format(coupling)}")
    lines.append(f".ends {extraction.cell}")
    return "\n".join(lines) + "\n"


# REDUCED NETLIST
# Transient benches run a reduced form. Each branch keeps its DC resistance in series, and its skin
# ladder becomes one resistor across its inductor, both set so that the branch's impedance at the
# design file's fit frequency is the ladder's, which saves the ladder's inner node. Only the
# branches of the nets the reduction names keep mutual terms, every one of the full netlist among
# them, a principal block of its matrix, so that the reduced matrix stays positive definite.

REDUCTION_KEYS = {"coupled_nets": list, "return_nets": list, "return_coupling": float, "shunt_fit_hz": float}


def read_reduction(path) -> dict:
    """The reduction's table of the extractor's design file."""
    path = Path(path)
    if not path.is_file():
        raise RouteError(f"no design file {path}")
    try:
        table = tomllib.loads(path.read_text())["reduction"]
    except (tomllib.TOMLDecodeError, KeyError, UnicodeDecodeError) as error:
        raise RouteError(f"{path} has no readable [reduction] table ({type(error).__name__}: {error})") from None
    for key, kind in REDUCTION_KEYS.items():
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, int if kind is float else kind) and \
                not isinstance(value, kind):
            raise RouteError(f"{path}: [reduction] key {key} is missing or not a {kind.__name__}")
    unknown = sorted(set(table) - set(REDUCTION_KEYS))
    if unknown:
        raise RouteError(f"{path}: [reduction] has the unknown key {unknown[0]}")
    nets = table["coupled_nets"] + table["return_nets"]
    if not all(isinstance(net, str) and net for net in nets) or len(set(nets)) != len(nets):
        raise RouteError(f"{path}: [reduction] coupled_nets and return_nets must name each net once")
    if not (math.isfinite(table["return_coupling"]) and 0 < table["return_coupling"] <= 1):
        raise RouteError(f"{path}: [reduction] return_coupling must lie above 0 and at most 1")
    if not (math.isfinite(table["shunt_fit_hz"]) and DESIGN_HZ <= table["shunt_fit_hz"] <= 4 * DESIGN_HZ):
        raise RouteError(f"{path}: [reduction] shunt_fit_hz must lie from the carrier to four times it")
    return table


@dataclass
class ReducedBranch:
    resistance: float  # ohm at 27 C, in series
    inductance: float  # H
    shunt: float | None  # ohm across the inductor, None without a skin ladder


def reduce_branch(branch: Branch, hz: float) -> ReducedBranch:
    """DC resistance in series with an inductor and its shunt resistor, equal to the branch at hz."""
    if not branch.skin:
        return ReducedBranch(branch.series_resistance, branch.series_inductance, None)
    omega = 2 * math.pi * hz
    resistance, inductance = branch.skin
    ladder = resistance * 1j * omega * inductance / (resistance + 1j * omega * inductance)
    target = ladder + 1j * omega * branch.series_inductance
    magnitude = abs(target) ** 2
    return ReducedBranch(branch.resistance, magnitude / (omega * target.imag), magnitude / target.real)


def reduced_block(extraction: Extraction, reduction: dict) -> np.ndarray:
    """Whether each pair of branches keeps its mutual term in the reduced netlist: both belong to the
    coupled nets, or to a return net with a coupling coefficient of at least return_coupling to some
    branch of the coupled nets."""
    coupled, returns = reduction["coupled_nets"], reduction["return_nets"]
    ports = {net.port for net in extraction.nets if net.port}
    missing = [name for name in coupled + returns if name not in ports]
    if missing:
        raise RouteError(f"{extraction.cell} has no net labelled {', '.join(missing)} to keep coupled")
    size = len(extraction.branches)
    members, candidates = np.zeros(size, dtype=bool), np.zeros(size, dtype=bool)
    for net in extraction.nets:
        if net.port in coupled:
            members[net.branches] = True
        elif net.port in returns:
            candidates[net.branches] = True
    self_l = np.sqrt(np.diag(extraction.full))
    coupling = np.abs(np.where(extraction.kept, extraction.full, 0.0)) / np.outer(self_l, self_l)
    if members.any():
        candidates &= coupling[:, members].max(axis=1) >= reduction["return_coupling"]
    members |= candidates
    block = members[:, None] & members[None, :] & extraction.kept
    np.fill_diagonal(block, False)
    return block


def reduced_netlist(extraction: Extraction, reduction: dict, source: str) -> tuple[str, dict]:
    schematic = extraction.schematic
    branches = extraction.branches
    values = [reduce_branch(branch, reduction["shunt_fit_hz"]) for branch in branches]
    block = reduced_block(extraction, reduction)
    coupled = reduction["coupled_nets"] + reduction["return_nets"]
    matrix = np.where(block, extraction.full, 0.0)
    np.fill_diagonal(matrix, [value.inductance for value in values])
    least = check_positive_definite(matrix, [branch.name for branch in branches])
    pairs = np.argwhere(np.triu(block, k=1))
    full = netlist(extraction)
    devices = full[full.index("* DEVICES\n"):full.index("* ROUTE BRANCHES\n")]
    lines = [f"* generated by phenix_tiles.route from {extraction.gds}, reduced as {source} says",
             f"* {extraction.cell}: {len(extraction.devices)} devices, {len(branches)} route branches, "
             f"{len(pairs)} coupled pairs among the nets {', '.join(coupled)}, ports as in {schematic.path}",
             f".subckt {extraction.cell} {' '.join(schematic.ports)}", devices.rstrip("\n"), "* ROUTE BRANCHES"]
    for net in extraction.nets:
        if not net.branches:
            continue
        lines.append(f"* net {net.name}")
        for index in net.branches:
            branch, value = branches[index], values[index]
            middle = f"r{branch.name}a"
            lines.append(f"R{branch.name} {branch.start} {middle} {_format(value.resistance)} tc1={_format(branch.tc)}")
            lines.append(f"L{branch.name} {middle} {branch.end} {_format(value.inductance)}")
            if value.shunt is not None:
                # a skin-limited loss grows with the root of the resistivity, so its shunt falls
                lines.append(f"RP{branch.name} {middle} {branch.end} {_format(value.shunt)} "
                             f"tc1={_format(-branch.tc / 2)}")
    if len(pairs):
        lines.append("* MUTUAL INDUCTANCE")
        for i, j in pairs:
            coupling = matrix[i, j] / math.sqrt(matrix[i, i] * matrix[j, j])
            lines.append(f"K{branches[i].name}_{branches[j].name} L{branches[i].name} L{branches[j].name} "
                         f"{_format(coupling)}")
    lines.append(f".ends {extraction.cell}")
    summary = {"branches": len(branches), "pairs": len(pairs), "least_eigenvalue": least,
               "shunts": sum(1 for value in values if value.shunt is not None)}
    return "\n".join(lines) + "\n", summary


# REPORT

def largest(branches: list[Branch]) -> tuple[Branch, Branch]:
    """The branches of the largest L and of the largest R."""
    return (max(branches, key=lambda branch: branch.inductance),
            max(branches, key=lambda branch: branch.resistance))


def _node_impedance(extraction: Extraction, net: RouteNet, source: str, targets: set[str], matrix: np.ndarray,
                    hz: float = DESIGN_HZ) -> complex:
    """Impedance from one node of a net to a set of its nodes tied together, from the branch impedances."""
    if source in targets:
        return 0j
    indices = net.branches
    nodes = sorted({extraction.branches[i].start for i in indices} | {extraction.branches[i].end for i in indices}
                   | {source} | targets)
    position = {node: number for number, node in enumerate(nodes)}
    incidence = np.zeros((len(nodes), len(indices)))
    for column, index in enumerate(indices):
        incidence[position[extraction.branches[index].start], column] += 1
        incidence[position[extraction.branches[index].end], column] -= 1
    omega = 2 * math.pi * hz
    impedance = 1j * omega * matrix[np.ix_(indices, indices)]
    np.fill_diagonal(impedance, [extraction.branches[index].impedance(hz) for index in indices])
    admittance = incidence @ np.linalg.solve(impedance, incidence.T)
    free = [number for number, node in enumerate(nodes) if node not in targets]
    injected = np.zeros(len(free), dtype=complex)
    injected[free.index(position[source])] = 1.0
    try:
        voltages = np.linalg.solve(admittance[np.ix_(free, free)], injected)
    except np.linalg.LinAlgError:
        raise RouteError(f"net {net.name}: {source} does not reach {', '.join(sorted(targets))}") from None
    return complex(voltages[free.index(position[source])])


def port_impedance(extraction: Extraction, net: RouteNet, matrix: np.ndarray, hz: float = DESIGN_HZ) -> complex:
    """Impedance from a net's port to all its device pins tied together."""
    return _node_impedance(extraction, net, net.port, {node for _, node in net.pins}, matrix, hz)


def _pin_nodes(extraction: Extraction) -> dict[str, list[tuple[str, str, int]]]:
    """Device pins on each node: model, role and device number."""
    found = defaultdict(list)
    for number, (model, nodes, _, _) in enumerate(extraction.devices):
        roles = MODELS[model][1]
        for node, role in zip(nodes, roles):
            if role != "sub":
                found[node].append((model, role, number))
    return found


def _feed(extraction: Extraction, kept: np.ndarray):
    """Series impedance of the emitter feed: erf to the feed MIM top plates, then each emitter net from its
    MIM's bottom plate to its npn13G2 emitter, the emitter nets in parallel."""
    by_port = {net.port: net for net in extraction.nets if net.port}
    if "erf" not in by_port:
        return None
    net_of = {}
    for net in extraction.nets:
        for index in net.branches:
            net_of[extraction.branches[index].start] = net
            net_of[extraction.branches[index].end] = net
        for _, node in net.pins:
            net_of[node] = net
    erf = by_port["erf"]
    feeds = [(nodes[0], nodes[1]) for model, nodes, _, _ in extraction.devices
             if model == "cap_cmim" and net_of.get(nodes[0]) is erf]
    if not feeds:
        return None
    trunk = _node_impedance(extraction, erf, erf.port, {top for top, _ in feeds}, kept)
    pins = _pin_nodes(extraction)
    admittance = 0j
    for _, bottom in feeds:
        net = net_of[bottom]
        emitters = {node for node in {extraction.branches[i].start for i in net.branches}
                    | {extraction.branches[i].end for i in net.branches} | {bottom}
                    if any(model == "npn13G2" and role == "E" for model, role, _ in pins.get(node, []))}
        if not emitters:
            raise RouteError(f"net {net.name}: a feed MIM's bottom plate reaches no npn13G2 emitter")
        value = _node_impedance(extraction, net, bottom, emitters, kept)
        if value == 0:
            raise RouteError(f"net {net.name}: the feed MIM's bottom plate and the emitter share a node")
        admittance += 1 / value
    return trunk, 1 / admittance, len(feeds)


def report(extraction: Extraction) -> str:
    branches = extraction.branches
    kept = extraction.matrix
    full = extraction.full
    rule = {"all": "every pair", "none": "none"}.get(extraction.mutual,
                                                     f"the rule (parallel within {GAP_WIDTHS:g} widths)")
    lines = [f"route: {extraction.cell} from {extraction.gds} against {extraction.schematic.path}",
             f"mutual terms between branches: {rule}",
             "",
             "net                                 branches  stub pieces left out"]
    for net in extraction.nets:
        lines.append(f"{net.name:<36}{len(net.branches):>8}  {net.stubs:>8}")
    if extraction.routes.floating:
        lines.append(f"{plural(extraction.routes.floating, 'metal island')} with no pin and no label left out")
    loops = sum(net.loops for net in extraction.nets)
    if loops:
        lines.append(f"{plural(loops, 'piece')} shorted by a join without length, such as a pin over two "
                     "rectangles, left out")

    lines.append("")
    if branches:
        largest_l, largest_r = largest(branches)
        lines.append(f"largest L: {largest_l.inductance * 1e12:.2f} pH, branch {largest_l.name} of {largest_l.net} "
                     f"from {largest_l.place}")
        lines.append(f"largest R: {largest_r.resistance:.4g} ohm at 27 C, branch {largest_r.name} of "
                     f"{largest_r.net} from {largest_r.place}")
    rules = Counter(branch.rule for branch in branches)
    lines.append(f"skin ladder on {rules['ladder']} branches; rise under {100 * NEGLIGIBLE:g} % at 28 GHz, no ladder, "
                 f"on {rules['negligible']}; carrier R as a plain R, the ladder not fitting, on {rules['unfitted']}")
    lines.append(f"inductance matrix as the netlist writes it: positive definite, least eigenvalue "
                 f"{extraction.least_eigenvalue * 1e12:.4g} pH")
    nonzero = int(np.count_nonzero(np.triu(full, k=1)))
    lines.append(f"mutual pairs kept: {int(np.count_nonzero(np.triu(extraction.kept, k=1)))} "
                 f"of {nonzero} branch pairs with a mutual term")

    lines += ["", "impedance at 28 GHz from each port to its device pins tied together, with the kept and with "
              "every mutual term", "port   pins  Z kept ohm            Z all ohm             difference"]
    pins = _pin_nodes(extraction)
    for net in extraction.nets:
        if not net.port:
            continue
        if not net.pins:
            lines.append(f"{net.port:<7}{0:>4}  no device pins")
            continue
        with_kept = port_impedance(extraction, net, kept)
        with_all = port_impedance(extraction, net, full)
        targets = {node for _, node in net.pins}
        difference = abs(with_kept - with_all) / abs(with_all) if with_all else 0.0
        count = sum(len(pins.get(node, [])) for node in targets)
        lines.append(f"{net.port:<7}{count:>4}  {with_kept.real:.4f}{with_kept.imag:+.4f}j  "
                     f"{with_all.real:.4f}{with_all.imag:+.4f}j  {100 * difference:.2f} %")

    feed = _feed(extraction, kept)
    lines.append("")
    if feed is None:
        lines.append("emitter feed: no erf port with feed MIMs")
    else:
        trunk, emitters, count = feed
        total = (trunk + emitters).real
        low, high = CB_INPUT_OHM
        lines.append(f"emitter feed series resistance at 28 GHz: {total:.3f} ohm (erf to {count} feed MIMs "
                     f"{trunk.real:.3f}, emitter nets in parallel {emitters.real:.3f}), "
                     f"{100 * total / high:.1f} to {100 * total / low:.1f} % of the {low:g} to {high:g} ohm CB input")
    return "\n".join(lines) + "\n"


# COMMAND LINE

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m phenix_tiles.route",
        description="Route netlist of a cell: its devices and one R and one L per route branch.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("schematic", help="schematic netlist of the cell, whose ports the route netlist keeps")
    parser.add_argument("--out", required=True, help="folder for CELL.spice and CELL.txt")
    parser.add_argument("--cell", help="cell to extract instead of the single top cell")
    parser.add_argument("--mutual", choices=MUTUAL_CHOICES, default="kept",
                        help="mutual terms between branches: those the rule keeps, all, or none")
    parser.add_argument("--reduced", metavar="DESIGN",
                        help="also write the reduced netlist into OUT/reduced, as this design file's [reduction] says")
    args = parser.parse_args(argv)

    try:
        extraction = extract(args.gds, args.schematic, args.cell, args.mutual)
        text, summary = netlist(extraction), report(extraction)
        if args.reduced:
            if args.mutual != "kept":
                raise RouteError("the reduced netlist derives from the netlist with the kept mutual terms")
            reduced_text, reduced_summary = reduced_netlist(extraction, read_reduction(args.reduced), args.reduced)
    except RouteError as error:
        print(f"route: {error}")
        return 1
    except Exception as error:  # a crash must fail the run, never pass it
        print(f"route: crashed on {args.gds}: {type(error).__name__}: {error}")
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{extraction.cell}.spice").write_text(text)
    (out / f"{extraction.cell}.txt").write_text(summary)
    print(f"route: {extraction.cell} {len(extraction.branches)} branches, "
          f"{int(np.count_nonzero(np.triu(extraction.kept, k=1)))} coupled pairs, written to {out}")
    if args.reduced:
        (out / "reduced").mkdir(exist_ok=True)
        (out / "reduced" / f"{extraction.cell}.spice").write_text(reduced_text)
        print(f"route: {extraction.cell} reduced to {reduced_summary['pairs']} coupled pairs and "
              f"{reduced_summary['shunts']} skin shunts, least eigenvalue "
              f"{reduced_summary['least_eigenvalue'] * 1e12:.4g} pH, written to {out / 'reduced'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
