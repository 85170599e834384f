import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as db

from .guard_check import Flat
from .tech import WIDE_SPACE_RULES, WideSpaceRule
from .trace import TraceError, read_gds

LISTED_PLACES = 3  # positions named in a line before the rest are counted
MARKER_EXEMPT = {"TopMetal2": "IND"}  # layer: marker whose shapes give no wide part


@dataclass(frozen=True)
class Violation:
    rule: WideSpaceRule
    places: tuple[tuple[float, float], ...]  # edge pair centres in um

    @property
    def count(self) -> int:
        return len(self.places)

    def text(self) -> str:
        rule = self.rule
        wording = (f"min. space {rule.space} um beside a line wider than {rule.width} um "
                   f"over a parallel run of more than {rule.run} um")
        shown = ", ".join(f"({_um(x)}, {_um(y)})" for x, y in self.places[:LISTED_PLACES])
        rest = self.count - LISTED_PLACES
        return f"{rule.name}: {self.count} of '{wording}' at {shown}" + (f" and {rest} more" if rest > 0 else "")


@dataclass(frozen=True)
class Result:
    cell: str
    violations: tuple[Violation, ...] = ()
    reason: str = ""  # why the cell could not be checked

    @property
    def ok(self) -> bool:
        return not self.reason and not self.violations

    def line(self) -> str:
        """One line, or one line per violated rule."""
        if self.reason:
            return f"space check: {self.cell} FAIL {self.reason}"
        if not self.violations:
            return f"space check: {self.cell} ok"
        return "\n".join(f"space check: {self.cell} FAIL {violation.text()}" for violation in self.violations)


def _um(value: float) -> str:
    return f"{value:.6f}".rstrip("0").rstrip(".")


# READING

def check_gds(path: str, cell: str | None = None) -> list[Result]:
    """Check the top cell of a GDS, or the named cell, against the wide-line space rules."""
    try:
        layout, top = read_gds(path, cell)
    except TraceError as error:
        return [Result(cell or path, reason=str(error))]
    return [check_cell(layout, top)]


# EDGE GEOMETRY

def _line_key(edge: db.Edge) -> tuple[int, int, int]:
    """Same key for every edge on the same straight line, whatever its direction."""
    dx, dy = edge.dx(), edge.dy()
    step = math.gcd(dx, dy)
    dx, dy = dx // step, dy // step
    if dx < 0 or (dx == 0 and dy < 0):
        dx, dy = -dx, -dy
    return dx, dy, dx * edge.p1.y - dy * edge.p1.x


def _by_line(edges: db.Edges) -> dict[tuple[int, int, int], list[db.Edge]]:
    lines: dict[tuple[int, int, int], list[db.Edge]] = {}
    for edge in edges.each():
        if edge.length() > 0:
            lines.setdefault(_line_key(edge), []).append(edge)
    return lines


def _on_wide(edge: db.Edge, wide_lines: dict) -> db.Edges:
    """The parts of an edge that lie on the wide part's boundary."""
    collinear = wide_lines.get(_line_key(edge)) if edge.length() > 0 else None
    if not collinear:
        return db.Edges()
    return db.Edges([edge]) & db.Edges(collinear)


def _projects_over(part: db.Edge, onto: db.Edge, run: int) -> bool:
    """True when part, projected onto the other edge, covers it over more than run."""
    # Positions along the other edge are scaled by its length, so the comparison is squared
    # and stays in exact integers.
    dx, dy = onto.dx(), onto.dy()
    scale = dx * dx + dy * dy
    if scale == 0:
        return False
    start = (part.p1.x - onto.p1.x) * dx + (part.p1.y - onto.p1.y) * dy
    end = (part.p2.x - onto.p1.x) * dx + (part.p2.y - onto.p1.y) * dy
    covered = min(max(start, end), scale) - max(min(start, end), 0)
    return covered > 0 and covered * covered > run * run * scale


def _beside_wide(pair: db.EdgePair, wide_lines: dict, run: int) -> bool:
    for own, other in ((pair.first, pair.second), (pair.second, pair.first)):
        if any(_projects_over(part, other, run) for part in _on_wide(own, wide_lines).each()):
            return True
    return False


# CHECK

def _check_rule(metal: db.Region, wide_source: db.Region, rule: WideSpaceRule, dbu: float) -> Violation | None:
    width, run, space = (round(value / dbu) for value in (rule.width, rule.run, rule.space))
    if width % 2:
        raise ValueError(f"{rule.name}: width {rule.width} um is an odd number of database units")

    # Shrinking by half the width and growing back keeps only parts strictly wider than it.
    wide = wide_source.sized(-width // 2).sized(width // 2)
    if wide.is_empty():
        return None
    wide_lines = _by_line(wide.edges())

    # A projection of at least run + 1 is the kit's "more than run".
    pairs = metal.space_check(space, False, db.Region.Euclidian, None, run + 1, None)
    places = []
    for pair in pairs.each():
        if _beside_wide(pair, wide_lines, run):
            box = pair.bbox()
            places.append(((box.left + box.right) * dbu / 2, (box.bottom + box.top) * dbu / 2))
    if not places:
        return None
    return Violation(rule, tuple(sorted(places)))


def check_cell(layout: db.Layout, cell: db.Cell) -> Result:
    flat = Flat(layout, cell)
    violations = []
    for name, rules in WIDE_SPACE_RULES.items():
        metal = flat.region(name)
        if metal.is_empty():
            continue

        # The kit measures from all of TopMetal2 but takes its wide part outside the IND marker.
        wide_source = metal
        if name in MARKER_EXEMPT:
            wide_source = metal - flat.region(MARKER_EXEMPT[name])

        for rule in rules:
            violation = _check_rule(metal, wide_source, rule, layout.dbu)
            if violation is not None:
                violations.append(violation)
    return Result(cell.name, tuple(violations))


# COMMAND LINE

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m phenix_tiles.space_check",
        description="Check the wide-line space rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR, which the "
        "kit's DRC deck does not report.",
    )
    parser.add_argument("gds", nargs="+", help="GDS files to check")
    parser.add_argument("--cell", help="cell to check instead of the single top cell")
    args = parser.parse_args(argv)

    failed = False
    for path in args.gds:
        try:
            results = check_gds(path, args.cell)
        except Exception as error:  # a crash must fail the run, never pass it
            results = [Result(args.cell or path, reason=f"check crashed on {path}: {type(error).__name__}: {error}")]
        for result in results:
            print(result.line())
            failed = failed or not result.ok

    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
