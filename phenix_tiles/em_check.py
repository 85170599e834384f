import argparse
import math
import os
import sys
from collections import defaultdict
from dataclasses import dataclass, field

import klayout.db as db
import numpy as np
from scipy import sparse
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

from . import tech
from .design import DesignError, load_currents
from .trace import Network, Pin, Rect, TraceError, centre, net_network, plural, read_gds, trace_cell, where

EmError = TraceError

SLACK = 1e-6  # solved currents carry rounding of about 1e-8, so a utilisation this close to 1 is at the limit

PASS_THROUGH = ("rppd.ends", "cmim.plates", "inductor2.ends")  # pins whose current leaves again at the other end
PLATES = "cmim.plates"


# RESULTS

def _rank(utilisation: float) -> float:
    """A utilisation to pick the worst by, nan above any figure."""
    return math.inf if math.isnan(utilisation) else utilisation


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
        return f"{self.what} at {where(self.x, self.y)}, {self.current_ma:.2f} mA of {self.allowed_ma:.2f} mA"


@dataclass
class NetResult:
    name: str
    items: list[Item] = field(default_factory=list)
    error: str = ""

    @property
    def worst(self) -> Item | None:
        return max(self.items, key=lambda item: _rank(item.utilisation), default=None)

    @property
    def utilisation(self) -> float:
        worst = self.worst
        return worst.utilisation if worst else 0.0

    @property
    def over(self) -> bool:
        return not self.utilisation <= 1 + SLACK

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
        return max(self.nets.values(), key=lambda net: _rank(net.utilisation), default=None)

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
            parts.append(f"{plural(over, 'net')} over {'its' if over == 1 else 'their'} limit")
        if unchecked:
            parts.append(f"{plural(unchecked, 'net')} not checked")
        if self.errors:
            parts.append(plural(len(self.errors), "error"))
        return lines + [f"em: {self.cell} FAIL ({', '.join(parts)})"]


# SOLVE

def _allowed_ma(layer: str, width: float) -> float:
    if width >= tech.METAL_RULES[layer].width - 1e-9:
        return tech.line_capacity_ma(layer, width)
    return tech.CURRENT_DENSITY_MA_PER_UM[layer] * width


def _solve(network: Network, references: set[int], sinks: dict[int, np.ndarray]) -> np.ndarray:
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
        raise EmError(f"singular network: {plural(len(loose), 'node')} do not connect to the reference")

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
        layout, top = read_gds(gds_path, cell)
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
    traced = trace_cell(layout, top)
    rects, pins = traced.rects, traced.pins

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
    report.errors.extend(traced.problems)

    # Shorted dummies carry no current, so their pins leave the nets.
    for number in traced.unplaced:
        pin = pins[number]
        if number not in traced.dummies and pin.name in terminal_of:
            report.errors.append(f"{pin.name} pin at {where(*(v * dbu for v in pin.centre))} touches no "
                                 f"{pin.layer} of the top cell, yet terminal {terminal_of[pin.name]} flows in it")
    for net in traced.nets.values():
        net.pins = [number for number in net.pins if number not in traced.dummies]

    results = {root: _net(rects, pins, net, currents, terminal_of, dbu) for root, net in traced.nets.items()}

    # device ratings
    number_of = {id(pin): number for number, pin in enumerate(pins)}
    for device in traced.devices:
        if number_of[id(device.pins[0])] in traced.dummies:
            continue
        for rating in device.ratings:
            terminal = terminal_of.get(rating.pins[0].name)
            if terminal is None:
                continue
            current = currents["terminal"][terminal]
            amount = currents["peak"][terminal] if rating.peak else max(current.dc_ma, current.rms_ma)
            item = Item(rating.what, rating.x, rating.y, amount, rating.allowed_ma)
            for root in {traced.net_of_pin(number_of[id(pin)]) for pin in rating.pins}:
                if root in results:
                    results[root].items.append(item)

    # DC ports
    labelled = {label.text for net in traced.nets.values() for label, _ in net.labels}
    for port in currents["dc_ports"]:
        if port not in labelled:
            report.errors.append(f"table names DC port {port}, which labels no net")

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


def _net(rects: list[Rect], pins: list[Pin], net, currents: dict, terminal_of: dict, dbu: float) -> NetResult:
    on_net = [pins[number] for number in net.pins]
    named = [pin for pin in on_net if pin.name in terminal_of]
    unnamed = [pin for pin in on_net if pin.name not in terminal_of]
    texts = sorted({label.text for label, _ in net.labels})

    # name
    if texts:
        name = texts[0]
    elif on_net:
        first = unnamed[0] if len(unnamed) == 1 else min(on_net, key=lambda pin: (pin.name, pin.centre))
        name = f"{first.name} at {where(*(v * dbu for v in first.centre))}"
    else:
        rect = rects[min(net.rects, key=lambda index: (rects[index].box.left, rects[index].box.bottom))]
        name = f"{rect.layer} at {where(*(v * dbu for v in centre(rect.box)))}"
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
        feeder = min((number for number in net.pins if pins[number].name in PASS_THROUGH),
                     key=lambda number: (pins[number].name, pins[number].centre))

    network, pin_nodes = net_network(rects, net, dbu)
    references = {network.at(home, label.x, label.y) for label, home in net.labels}
    sinks = {}
    for number in net.pins:
        pin = pins[number]
        if number == feeder:
            references.add(pin_nodes[number])
        elif pin.name in terminal_of:
            current = currents["terminal"][terminal_of[pin.name]]
            sinks[pin_nodes[number]] = np.array([current.dc_ma, current.rms_ma])
        else:
            references.add(pin_nodes[number])

    # The RF current of a DC port's net returns through its capacitor plates, and the port
    # carries only DC, so the rms solve takes the plates as its reference instead of the label.
    plates = set()
    if any(text in currents["dc_ports"] for text in texts):
        plates = {pin_nodes[number] for number in net.pins if pins[number].name == PLATES}

    try:
        voltages = _solve(network, references, sinks)
        if plates:
            voltages[:, 1] = _solve(network, plates, sinks)[:, 1]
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
            result.items.append(Item(f"{group.via} group of {plural(group.cuts, 'cut')}", x * dbu, y * dbu,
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
