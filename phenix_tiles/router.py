import math
from dataclasses import dataclass

import klayout.db as db

from . import tech


class RouteError(ValueError):
    pass


@dataclass(frozen=True)
class Current:
    dc_ma: float = 0.0
    rms_ma: float = 0.0

    def __add__(self, other: "Current") -> "Current":
        return Current(self.dc_ma + other.dc_ma, self.rms_ma + other.rms_ma)

    def __mul__(self, factor: float) -> "Current":
        return Current(self.dc_ma * factor, self.rms_ma * factor)

    @property
    def design_ma(self) -> float:
        # Lines are held to the larger of the two, since the limit is an average current density.
        return max(self.dc_ma, self.rms_ma)


def total(currents) -> Current:
    result = Current()
    for current in currents:
        result = result + current
    return result


def _grid(value: float) -> float:
    return round(round(value / tech.GRID) * tech.GRID, 6)


def _outward(box: db.DBox) -> db.DBox:
    # Edges snap away from the centre, so a wire never ends up narrower than it was sized.
    steps = [box.left / tech.GRID, box.bottom / tech.GRID, box.right / tech.GRID, box.top / tech.GRID]
    left, bottom = (math.floor(round(step, 6)) for step in steps[:2])
    right, top = (math.ceil(round(step, 6)) for step in steps[2:])
    return db.DBox(*(round(step * tech.GRID, 6) for step in (left, bottom, right, top)))


class Router:
    def __init__(self, layout: db.Layout, cell: db.Cell):
        self.layout = layout
        self.cell = cell
        self.drawn: list[tuple[str, str, str, db.DBox]] = []  # net, name, layer, box

    def _layer(self, name: str) -> int:
        number, datatype = tech.LAYERS[name]
        return self.layout.layer(number, datatype)

    def box(self, net: str, layer: str, box: db.DBox, name: str = "") -> db.DBox:
        box = _outward(box)
        self.cell.shapes(self._layer(layer)).insert(box)
        self.drawn.append((net, name, layer, box))
        return box

    # WIRES

    def segment(self, net: str, layer: str, start: tuple, end: tuple, current: Current,
                width: float | None = None, name: str = "", extend: bool = True,
                min_width: float = 0.0) -> db.DBox:
        """Straight Manhattan wire from start to end, extended by half its width at both ends unless told not to.

        Without a width the wire takes the larger of its current's width and min_width.
        """
        (x1, y1), (x2, y2) = start, end
        if x1 != x2 and y1 != y2:
            raise RouteError(f"net {net}: segment {name or (start, end)} on {layer} is not Manhattan")
        needed = tech.width_for_current(layer, current.design_ma)
        if width is None:
            width = max(needed, tech.snap(min_width))
        elif tech.line_capacity_ma(layer, width) < current.design_ma - 1e-9:
            raise RouteError(
                f"net {net}: segment {name or (start, end)} on {layer} is {width:g} um wide "
                f"and carries {current.design_ma:.3g} mA, which needs {needed:g} um")
        half = width / 2
        along = half if extend else 0.0
        if x1 == x2:
            box = db.DBox(x1 - half, min(y1, y2) - along, x1 + half, max(y1, y2) + along)
        else:
            box = db.DBox(min(x1, x2) - along, y1 - half, max(x1, x2) + along, y1 + half)
        return self.box(net, layer, box, name)

    def path(self, net: str, layer: str, points: list, current: Current,
             width: float | None = None, name: str = "") -> list[db.DBox]:
        return [self.segment(net, layer, a, b, current, width, f"{name}.{i}")
                for i, (a, b) in enumerate(zip(points, points[1:]))]

    def trunk(self, net: str, layer: str, axis: str, at: float, feed: float,
              taps: list[tuple[float, Current]], name: str = "",
              width: float | None = None, min_width: float = 0.0) -> list[db.DBox]:
        """Tapered trunk along x or y at coordinate `at`, fed at `feed`.

        Each piece carries the sum of the taps beyond it, seen from the feed, and is sized for that sum.
        """
        if axis not in ("x", "y"):
            raise RouteError(f"net {net}: trunk axis {axis!r} is neither x nor y")
        if not taps:
            raise RouteError(f"net {net}: trunk {name} has no taps")
        boxes = []
        for side in (-1, 1):
            beyond = sorted((t for t in taps if (t[0] - feed) * side > 0), key=lambda t: abs(t[0] - feed))
            position = feed
            for index, (coordinate, _) in enumerate(beyond):
                current = total(c for _, c in beyond[index:])
                piece_width = width
                start = (position, at) if axis == "x" else (at, position)
                end = (coordinate, at) if axis == "x" else (at, coordinate)
                boxes.append(self.segment(net, layer, start, end, current, piece_width,
                                          f"{name}.{'+' if side > 0 else '-'}{index}", min_width=min_width))
                position = coordinate
        return boxes

    # VIAS

    def via_array(self, net: str, via: str, box: db.DBox, current: Current, name: str = "") -> int:
        """Fill box with cuts of one via layer; refuse when the box cannot hold enough for the current."""
        rule = tech.CONTACT if via == "Cont" else tech.VIA_RULES[via]
        enclosure = max(rule.enclosure_below, rule.enclosure_above)
        usable_x = box.width() - 2 * enclosure
        usable_y = box.height() - 2 * enclosure
        space = rule.space
        columns, rows = self._fit(usable_x, usable_y, rule.size, space)
        if rule.array_space and columns > 3 and rows > 3:
            space = rule.array_space
            columns, rows = self._fit(usable_x, usable_y, rule.size, space)
        pitch = rule.size + space
        needed = max(1, math.ceil(current.design_ma / tech.CURRENT_PER_CUT_MA[via] - 1e-9))
        if columns < 1 or rows < 1 or columns * rows < needed:
            raise RouteError(
                f"net {net}: via array {name or via} of {via} in {box.width():g} x {box.height():g} um "
                f"holds {max(columns, 0) * max(rows, 0)} cuts and {current.design_ma:.3g} mA needs {needed}")
        span_x = columns * rule.size + (columns - 1) * space
        span_y = rows * rule.size + (rows - 1) * space
        left = _grid(box.center().x - span_x / 2)
        bottom = _grid(box.center().y - span_y / 2)
        layer = self._layer(via)
        for row in range(rows):
            for column in range(columns):
                x = left + column * pitch
                y = bottom + row * pitch
                self.cell.shapes(layer).insert(db.DBox(x, y, x + rule.size, y + rule.size))
        if via != "Cont":
            index = tech.VIAS.index(via)
            self.box(net, tech.METALS[index], box, name)
            self.box(net, tech.METALS[index + 1], box, name)
        self.drawn.append((net, name, via, box))
        return rows * columns

    @staticmethod
    def _fit(usable_x: float, usable_y: float, size: float, space: float) -> tuple[int, int]:
        pitch = size + space
        columns = int(math.floor((usable_x + space) / pitch + 1e-9))
        rows = int(math.floor((usable_y + space) / pitch + 1e-9))
        return columns, rows

    def stack(self, net: str, bottom: str, top: str, box: db.DBox, current: Current,
              name: str = "") -> None:
        """Via arrays from metal `bottom` up to metal `top`, with a landing of `box` on every metal between."""
        low = tech.METALS.index(bottom)
        high = tech.METALS.index(top)
        if high <= low:
            raise RouteError(f"net {net}: stack {name} from {bottom} to {top} does not go up")
        for level in range(low, high + 1):
            metal = tech.METALS[level]
            if box.width() < tech.METAL_RULES[metal].width or box.height() < tech.METAL_RULES[metal].width:
                raise RouteError(f"net {net}: stack {name} landing on {metal} is under its minimum width")
        for level in range(low, high):
            self.via_array(net, tech.VIAS[level], box, current, f"{name}.{tech.VIAS[level]}")

    # LABELS

    def label(self, net: str, layer: str, point: tuple) -> None:
        number, _ = tech.LAYERS[layer]
        text_layer = self.layout.layer(number, 25)
        self.cell.shapes(text_layer).insert(db.DText(net, db.DTrans(db.DVector(*point))))
