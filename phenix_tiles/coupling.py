import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .inductor_model import InductorError, mutual_inductance, read_windings, winding_inductance

# An extracted netlist holds each spiral as its own inductor2 with no K element between them, so
# spirals of one cell must be far enough apart that leaving their coupling out stays small.
LIMIT = 0.02


@dataclass(frozen=True)
class Pair:
    first: str
    second: str
    mutual: float  # H, with both currents from LA to LB
    coupling: float  # |M| / sqrt(L1 L2)

    def line(self) -> str:
        return f"coupling: {self.first} - {self.second} k = {self.coupling:.4f} (M = {self.mutual * 1e12:+.2f} pH)"


def pairs(gds_path, cell: str | None = None) -> tuple[list[str], list[Pair]]:
    """Names of the spirals of a cell and the coupling of every two of them."""
    windings = read_windings(gds_path, cell)
    inductances = [winding_inductance(winding) for winding in windings]
    found = []
    for first in range(len(windings)):
        for second in range(first + 1, len(windings)):
            mutual = mutual_inductance(windings[first], windings[second])
            coupling = abs(mutual) / math.sqrt(inductances[first] * inductances[second])
            found.append(Pair(windings[first].name, windings[second].name, mutual, coupling))
    return [winding.name for winding in windings], found


def worst(found: list[Pair]) -> Pair | None:
    return max(found, key=lambda pair: pair.coupling, default=None)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m phenix_tiles.coupling")
    parser.add_argument("gds", help="layout holding the spirals")
    parser.add_argument("--cell", help="cell to check, else the top cell")
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return 0 if stop.code == 0 else 1

    try:
        names, found = pairs(args.gds, args.cell)
    except InductorError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1

    where = args.cell or Path(args.gds).name
    if len(names) == 1:
        print(f"coupling: {where} has one spiral, {names[0]}, and nothing to compare it with")
        print(f"coupling: {where} pass")
        return 0

    for pair in found:
        print(pair.line())
    top = worst(found)
    print(f"coupling: worst {top.first} - {top.second} k = {top.coupling:.4f}, limit {LIMIT}")
    if top.coupling > LIMIT:
        print(f"coupling: {where} FAIL ({top.first} and {top.second} couple over {LIMIT})")
        return 1
    print(f"coupling: {where} pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
