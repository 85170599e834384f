import math

import klayout.db as db

from .tech import CONTACT, GRID, LAYERS, PSD_ENCLOSURE, PSD_SPACE, snap

MIN_WIDTH = snap(CONTACT.size + 2 * CONTACT.enclosure_below)  # one row of cuts on Activ

# Device PCells such as npn13G2 carry pSD out to their bounding box, so the ring's own
# pSD has to keep the implant space from inner.
MIN_CLEARANCE = snap(PSD_ENCLOSURE + PSD_SPACE)


def _ring(outer: db.DBox, inner: db.DBox) -> db.DPolygon:
    polygon = db.DPolygon(outer)
    polygon.insert_hole(inner)
    return polygon


def _positions(start: float, stop: float) -> list[float]:
    """Cut centres from start to stop, both ends included, at no less than the cut pitch."""
    pitch = CONTACT.size + CONTACT.space + GRID  # one grid step spare for rounding
    gaps = max(1, math.floor((stop - start) / pitch + 1e-9))
    step = (stop - start) / gaps
    return [snap(start + index * step) for index in range(gaps + 1)]


def _cuts(centre: db.DBox) -> list[db.DBox]:
    half = CONTACT.size / 2
    xs = _positions(centre.left, centre.right)
    ys = _positions(centre.bottom, centre.top)

    points = set()
    for x in xs:
        points.add((x, centre.bottom))
        points.add((x, centre.top))
    for y in ys:
        points.add((centre.left, y))
        points.add((centre.right, y))

    return [db.DBox(x - half, y - half, x + half, y + half) for x, y in sorted(points)]


def draw_ring(
    layout: db.Layout,
    cell: db.Cell,
    inner: db.DBox,
    width: float = 1.0,
    net: str | None = "gnd",
    clearance: float = 1.0,
) -> db.DBox:
    """Draw a contacted p+ substrate ring around inner (um) and return the box it covers.

    With net None the ring gets no label, for a cell that labels its ground elsewhere.
    """
    width = snap(width)
    clearance = snap(clearance)
    if width < MIN_WIDTH:
        raise ValueError(f"ring width {width} um is below {MIN_WIDTH} um, the narrowest contacted Activ")
    if clearance < MIN_CLEARANCE:
        raise ValueError(f"clearance {clearance} um is below {MIN_CLEARANCE} um, the pSD space to inner")
    if inner.empty():
        raise ValueError("inner box is empty")

    def layer(name: str) -> int:
        number, datatype = LAYERS[name]
        return layout.layer(number, datatype)

    # RING OUTLINES
    hole = db.DBox(
        snap(inner.left - clearance),
        snap(inner.bottom - clearance),
        snap(inner.right + clearance),
        snap(inner.top + clearance),
    )
    outer = hole.enlarged(width, width)
    implant_outer = outer.enlarged(PSD_ENCLOSURE, PSD_ENCLOSURE)
    implant_hole = hole.enlarged(-PSD_ENCLOSURE, -PSD_ENCLOSURE)

    # DIFFUSION AND IMPLANT
    cell.shapes(layer("Activ")).insert(_ring(outer, hole))
    cell.shapes(layer("pSD")).insert(_ring(implant_outer, implant_hole))

    # CONTACT ROW
    # A ring an odd number of grid steps wide puts the row half a step off centre,
    # which MIN_WIDTH leaves room for.
    offset = snap(width / 2)
    centre = hole.enlarged(offset, offset)
    cuts = layer("Cont")
    for cut in _cuts(centre):
        cell.shapes(cuts).insert(cut)

    # METAL1 AND LABEL
    cell.shapes(layer("Metal1")).insert(_ring(outer, hole))
    if net is not None:
        label = db.DText(net, db.DTrans(db.DVector(snap(centre.center().x), centre.bottom)))
        cell.shapes(layer("Metal1.text")).insert(label)

    return implant_outer
