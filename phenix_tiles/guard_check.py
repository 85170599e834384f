import argparse
import os
import sys
from dataclasses import dataclass

import klayout.db as db

from .tech import LAYERS, METALS, VIAS

LABEL_LAYERS = {f"{metal}.{kind}": metal for metal in METALS for kind in ("text", "pin")}  # label layer: its metal

LISTED_DEVICES = 3  # misses named in a reason before the rest are counted


@dataclass(frozen=True)
class Result:
    cell: str
    ok: bool
    reason: str = ""

    def line(self) -> str:
        if self.ok:
            return f"guard ring: {self.cell} ok" + (f" ({self.reason})" if self.reason else "")
        return f"guard ring: {self.cell} FAIL {self.reason}"


@dataclass
class Loop:
    hole: db.Region  # what the closed p+ polygon encloses, filled
    cuts: db.Region  # Cont over the polygon


class Flat:
    """Shapes of one cell and everything under it, flattened per layer."""

    def __init__(self, layout: db.Layout, cell: db.Cell):
        self.layout = layout
        self.cell = cell

    def region(self, name: str) -> db.Region:
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        region = db.Region(self.cell.begin_shapes_rec(index))
        region.merge()
        return region

    def texts(self, name: str) -> list[db.Text]:
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            return []
        texts = []
        shapes = self.cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                texts.append(shape.text.transformed(shapes.trans()))
            shapes.next()
        return texts


# READING

def _top_cell(layout: db.Layout, name: str | None) -> tuple[db.Cell | None, str]:
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            return None, f"no cell {name}"
        return cell, ""
    tops = layout.top_cells()
    if not tops:
        return None, "no top cell"
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        return None, f"several top cells ({names}); name one with --cell"
    return tops[0], ""


def check_gds(path: str, cell: str | None = None, ground: str = "gnd") -> list[Result]:
    """Check the top cell of a GDS, or the named cell, for its guard ring."""
    subject = cell or path
    if not os.path.isfile(path):
        return [Result(subject, False, f"no such file {path}")]

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        message = str(error).splitlines()[0] if str(error) else type(error).__name__
        return [Result(subject, False, f"cannot read {path}: {message}")]

    top, problem = _top_cell(layout, cell)
    if top is None:
        return [Result(subject, False, problem)]
    return [check_cell(layout, top, ground)]


# DEVICES

def _missing(devices: dict[str, db.Region], hole: db.Region, dbu: float) -> list[str]:
    misses = []
    for kind, region in devices.items():
        for polygon in region.not_inside(hole).each():
            centre = polygon.bbox().center()
            misses.append(f"{kind} at ({centre.x * dbu:g}, {centre.y * dbu:g})")
    return misses


def _summary(misses: list[str]) -> str:
    shown = ", ".join(misses[:LISTED_DEVICES])
    rest = len(misses) - LISTED_DEVICES
    return shown + (f" and {rest} more" if rest > 0 else "")


# LOOPS

def _loops(flat: Flat) -> tuple[list[Loop], db.Region]:
    """Closed p+ substrate loops, and all p+ diffusion that has a cut on it."""
    # p+ inside NWell is no substrate tie, so NWell is taken out first.
    diffusion = (flat.region("Activ") & flat.region("pSD")) - flat.region("NWell")
    cuts = flat.region("Cont")

    loops = []
    for polygon in diffusion.each_merged():
        if polygon.holes() == 0:
            continue
        hole = db.Region()
        for index in range(polygon.holes()):
            hole.insert(db.Polygon(list(polygon.each_point_hole(index))))
        hole.merge()
        single = db.Region(polygon)
        loops.append(Loop(hole, cuts.interacting(single)))

    return loops, diffusion.interacting(cuts)


def _encloses(loop: Loop, devices: dict[str, db.Region]) -> bool:
    return all(region.not_inside(loop.hole).is_empty() for region in devices.values())


# CONNECTIVITY

def _tied(flat: Flat, cuts: db.Region, ground: str) -> bool:
    metals = {name: flat.region(name) for name in METALS}
    vias = [flat.region(name) for name in VIAS]

    # Grow the net from the ring's cuts up the whole stack until it stops changing.
    net = {name: db.Region() for name in METALS}
    net["Metal1"] = metals["Metal1"].interacting(cuts)
    while True:
        grown = {name: region.dup() for name, region in net.items()}
        for index, via in enumerate(vias):
            lower, upper = METALS[index], METALS[index + 1]
            joined = via.interacting(net[lower]) + via.interacting(net[upper])
            grown[lower] += metals[lower].interacting(joined)
            grown[upper] += metals[upper].interacting(joined)
        for region in grown.values():
            region.merge()
        if all(grown[name].area() == net[name].area() for name in METALS):
            break
        net = grown

    wanted = ground.casefold()
    for layer, metal in LABEL_LAYERS.items():
        for text in flat.texts(layer):
            if text.string.casefold() != wanted:
                continue
            point = db.Region(db.Box(text.position(), text.position()).enlarged(1, 1))
            if not net[metal].interacting(point).is_empty():
                return True
    return False


# CHECK

def check_cell(layout: db.Layout, cell: db.Cell, ground: str = "gnd") -> Result:
    flat = Flat(layout, cell)
    devices = {
        "npn13G2 emitter": flat.region("EmWind"),
        "MOS gate": flat.region("GatPoly") & flat.region("Activ"),
    }
    devices = {kind: region for kind, region in devices.items() if not region.is_empty()}
    if not devices:
        return Result(cell.name, True, "no device needs a ring")

    loops, contacted_diffusion = _loops(flat)
    contacted = [loop for loop in loops if not loop.cuts.is_empty()]

    # A closed loop without cuts, such as the one npn13G2 draws around itself, is only
    # reported as uncontacted when no open contacted diffusion lies outside it; that
    # diffusion is then most likely a ring left open.
    if not contacted:
        enclosing = [loop for loop in loops if _encloses(loop, devices)]
        for loop in enclosing:
            if contacted_diffusion.not_inside(loop.hole).is_empty():
                return Result(cell.name, False, "ring not contacted")
        return Result(cell.name, False, "no closed ring")

    enclosing = [loop for loop in contacted if _encloses(loop, devices)]
    if not enclosing:
        misses = min((_missing(devices, loop.hole, layout.dbu) for loop in contacted), key=len)
        return Result(cell.name, False, f"ring does not enclose {_summary(misses)}")

    if not any(_tied(flat, loop.cuts, ground) for loop in enclosing):
        return Result(cell.name, False, f"ring not tied to label {ground}")
    return Result(cell.name, True)


# COMMAND LINE

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m phenix_tiles.guard_check",
        description="Check that every cell with an npn13G2 or a MOS device sits in a closed, "
        "contacted p+ ring tied to its ground label.",
    )
    parser.add_argument("gds", nargs="+", help="GDS files to check")
    parser.add_argument("--cell", help="cell to check instead of the single top cell")
    parser.add_argument("--ground", default="gnd", help="ground label the ring is tied to (default gnd)")
    args = parser.parse_args(argv)
    if not args.ground.strip():
        parser.error("--ground must name a label")

    failed = False
    for path in args.gds:
        try:
            results = check_gds(path, args.cell, args.ground)
        except Exception as error:  # a crash must fail the run, never pass it
            results = [Result(args.cell or path, False, f"check crashed on {path}: {type(error).__name__}: {error}")]
        for result in results:
            print(result.line())
            failed = failed or not result.ok

    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
