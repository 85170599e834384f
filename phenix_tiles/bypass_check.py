import argparse
import heapq
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .design import DesignError, read_toml
from .route import RouteError, read_cell, self_inductance, trace_branches
from .trace import where

LIMIT_KEY = "bypass_limit_ph"


class BypassError(ValueError):
    pass


# RESULTS

@dataclass
class Unit:
    position: tuple[float, float]  # um, the npn13G2 origin
    bypass: tuple[float, float] | None = None  # um, the origin of the nearest bypass cmim
    inductance: float | None = None  # H, base pin to the bypass plate
    error: str = ""

    def line(self) -> str:
        place = f"npn13G2 at {where(*self.position)}"
        if self.error:
            return f"bypass: {place}: {self.error}"
        return f"bypass: {place}, bypass at {where(*self.bypass)}, {self.inductance * 1e12:.2f} pH"


@dataclass
class Report:
    cell: str
    limit_ph: float | None = None
    units: list[Unit] = field(default_factory=list)
    errors: list[str] = field(default_factory=list)

    @property
    def worst(self) -> Unit | None:
        return max((unit for unit in self.units if not unit.error), key=lambda unit: unit.inductance, default=None)

    @property
    def passed(self) -> bool:
        worst = self.worst
        return (not self.errors and bool(self.units) and not any(unit.error for unit in self.units)
                and worst is not None and worst.inductance * 1e12 <= self.limit_ph)

    def lines(self) -> list[str]:
        lines = [unit.line() for unit in self.units]
        lines += [f"bypass: {error}" for error in self.errors]
        worst = self.worst
        if worst is not None and self.limit_ph is not None:
            lines.append(f"bypass: worst {worst.inductance * 1e12:.2f} pH at npn13G2 {where(*worst.position)}, "
                         f"limit {self.limit_ph:g} pH")
        if self.passed:
            return lines + [f"bypass: {self.cell} PASS"]
        parts = []
        failed = sum(1 for unit in self.units if unit.error)
        if failed:
            parts.append(f"{failed} npn13G2 without a bypass to ground")
        if worst is not None and self.limit_ph is not None and worst.inductance * 1e12 > self.limit_ph:
            parts.append("over the limit")
        if self.errors:
            parts.append(f"{len(self.errors)} error" + ("" if len(self.errors) == 1 else "s"))
        if not self.units and not self.errors:
            parts.append("no npn13G2")
        return lines + [f"bypass: {self.cell} FAIL ({', '.join(parts)})"]


# DESIGN FILE

def load_limit(path) -> float:
    """The design file's bypass_limit_ph, a positive number of pH."""
    path = Path(path)
    try:
        table = read_toml(path)
    except DesignError as error:
        raise BypassError(str(error)) from None
    if LIMIT_KEY not in table:
        raise BypassError(f"{path}: missing key {LIMIT_KEY}")
    value = table[LIMIT_KEY]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise BypassError(f"{path}: key {LIMIT_KEY} is {value!r}, not a positive number of pH")
    return float(value)


# CHECK

def check(gds_path, design_path, cell: str | None = None, ground: str = "gnd") -> Report:
    report = Report(cell or Path(str(gds_path)).stem)
    try:
        report.limit_ph = load_limit(design_path)
    except BypassError as error:
        report.errors.append(str(error))
    try:
        layout, top = read_cell(gds_path, cell)
        report.cell = top.name
        routes = trace_branches(layout, top)
    except RouteError as error:
        report.errors.append(str(error))
        return report

    # The ground label must mark one net, as a port label does for the route extractor, since
    # bypasses to gnd stubs that do not connect would otherwise each count as grounded.
    grounds = [net for net in routes.nets if ground in net.labels]
    if not grounds:
        report.errors.append(f"no net labelled {ground}")
    elif len(grounds) > 1:
        report.errors.append(f"label {ground} marks {len(grounds)} nets that do not connect")
    report.units = _units(routes, grounds, ground)
    return report


def _units(routes, grounds: list, ground: str) -> list[Unit]:
    traced = routes.traced
    dbu = traced.dbu
    net_of, node_of = {}, {}
    for net in routes.nets:
        for number, node in net.pins:
            net_of[number], node_of[number] = net, node
    number_of = {id(pin): number for number, pin in enumerate(traced.pins)}

    def um(point) -> tuple[float, float]:
        return point[0] * dbu, point[1] * dbu

    capacitors = [device for device in traced.devices if device.kind == "cmim"]
    units = []
    for device in sorted((device for device in traced.devices if device.kind == "npn13G2"),
                         key=lambda item: (-item.origin[1], item.origin[0])):
        unit = Unit(um(device.origin))
        units.append(unit)
        base = number_of[id(next(pin for pin in device.pins if pin.name == "npn13G2.B"))]
        net = net_of[base]

        # bypasses: a plate on the base net, the other on ground
        candidates = []
        for capacitor in capacitors:
            plates = [number_of[id(pin)] for pin in capacitor.pins]
            on_base = [plate for plate in plates if net_of[plate] is net]
            if not on_base:
                continue
            other = [plate for plate in plates if plate not in on_base]
            if not other or not any(net_of[other[0]] is ground_net for ground_net in grounds):
                returns = net_of[other[0]].name if other else net.name
                unit.error = (f"the cmim at {where(*um(capacitor.origin))} on its base returns to net {returns}, "
                              f"not {ground}")
                break
            candidates.append((capacitor, node_of[on_base[0]]))
        if unit.error:
            continue
        if not candidates:
            unit.error = "no bypass"
            continue

        paths = _shortest_paths(routes, net, node_of[base])
        best = None
        for capacitor, plate in candidates:
            if plate not in paths:
                continue
            inductance = self_inductance(paths[plate])
            if best is None or inductance < best[0]:
                best = (inductance, capacitor)
        if best is None:
            unit.error = "no route from the base to its bypass"
            continue
        unit.inductance, unit.bypass = best[0], um(best[1].origin)
    return units


def _shortest_paths(routes, net, start: str) -> dict[str, list]:
    """Pieces of the shortest route, by length, from one node of a net to each of its nodes, each piece
    pointing away from the start."""
    around = {}
    for index in net.branches:
        branch = routes.branches[index]
        length = sum(piece.length for piece in branch.pieces)
        around.setdefault(branch.start, []).append((length, branch.end, branch.pieces))
        around.setdefault(branch.end, []).append((length, branch.start, [piece.reversed()
                                                                        for piece in reversed(branch.pieces)]))
    distance = {start: 0.0}
    paths = {start: []}
    queue = [(0.0, start)]
    while queue:
        reached, node = heapq.heappop(queue)
        if reached > distance[node]:
            continue
        for length, other, pieces in around.get(node, []):
            total = reached + length
            if other not in distance or total < distance[other]:
                distance[other] = total
                paths[other] = paths[node] + pieces
                heapq.heappush(queue, (total, other))
    return paths


# COMMAND LINE

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m phenix_tiles.bypass_check",
        description="Hold the route from each npn13G2 base to its bypass MIM to the design file's limit in pH.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("design", help="design file with bypass_limit_ph")
    parser.add_argument("--cell", help="cell to check instead of the single top cell")
    parser.add_argument("--ground", default="gnd", help="label of the RF ground the bypasses return to")
    args = parser.parse_args(argv)

    try:
        report = check(args.gds, args.design, args.cell, args.ground)
    except Exception as error:  # a crash must fail the run, never pass it
        print(f"bypass: check crashed on {args.gds}: {type(error).__name__}: {error}")
        return 1
    for line in report.lines():
        print(line)
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
