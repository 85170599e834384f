import math

import klayout.db as db

from . import geometry, kit, tech
from .design import DesignError, require
from .router import Router

TERMINALS = ("segment",)
ARRANGEMENTS = ("series", "parallel")
PORTS = ("p", "n")

SEGMENT_GAP = 1.0  # between the EXTBlock outlines of neighbouring segments
MIN_LENGTH = 0.5  # rppd body


def segment_width(design: dict) -> float:
    """Narrowest width on a 10 nm grid that carries the segment current in body, head and head metal."""
    current = design["currents"]["terminal"]["segment"].design_ma
    contacts = max(1, math.ceil(current / tech.CURRENT_PER_CUT_MA["Cont"] - 1e-9))
    needed = max(
        design["min_width"],
        current / tech.RPPD_MA_PER_UM,
        # the head's slot contact counts one cut per contact pitch, and is 0.14 um short of the body
        contacts * (tech.CONTACT.size + tech.CONTACT.space) - tech.CONTACT.space + 0.14,
        current / tech.CURRENT_DENSITY_MA_PER_UM["Metal1"] + 0.04,
    )
    return round(math.ceil(needed / 0.01 - 1e-6) * 0.01, 2)


def segment_ohm(design: dict) -> float:
    count = design["segments"]
    if design["arrangement"] == "series":
        return design["resistance_ohm"] / count
    return design["resistance_ohm"] * count


def segment_length(design: dict, width: float) -> float:
    length = (segment_ohm(design) * width - 2 * tech.RPPD_END_OHM_UM) / tech.RPPD_SHEET_OHM
    if length < MIN_LENGTH:
        raise DesignError(f"{design['path']}: key resistance_ohm needs segments under the "
                          f"{MIN_LENGTH} um rppd minimum at {width} um width")
    return round(math.ceil(length / 0.01 - 1e-6) * 0.01, 2)


def check(design: dict) -> None:
    require(design["currents"], *TERMINALS)
    if design["arrangement"] not in ARRANGEMENTS:
        raise DesignError(f"{design['path']}: key arrangement is {design['arrangement']!r}, "
                          f"not one of {', '.join(ARRANGEMENTS)}")


def build(design: dict) -> tuple[db.Layout, db.Cell, dict]:
    check(design)
    current = design["currents"]["terminal"]["segment"]
    width = segment_width(design)
    length = segment_length(design, width)
    count = design["segments"]
    series = design["arrangement"] == "series"

    layout = kit.new_layout()
    top = layout.create_cell(design["cell"])
    router = Router(layout, top)
    segment = kit.device(layout, "rppd", w=f"{width}u", l=f"{length}u", b=0)

    # PADS
    # Each head rises to Metal2 through a Metal1 pad beyond it, away from the body, with
    # enough Via1 rows for the segment current.
    rule = tech.VIA_RULES["Via1"]
    pitch = rule.size + rule.space
    columns = max(1, math.floor((width - 0.04 - 2 * rule.enclosure_below + rule.space) / pitch))
    rows = max(1, math.ceil(math.ceil(current.design_ma / tech.CURRENT_PER_CUT_MA["Via1"] - 1e-9) / columns))
    pad = tech.snap(rows * pitch - rule.space + 2 * rule.enclosure_below)
    step = tech.snap(width + 2 * geometry.RPPD_MARGIN + SEGMENT_GAP)

    nets = _nets(count, series)
    pads = []  # (top pad, bottom pad) of each segment
    for index in range(count):
        x = index * step
        top.insert(db.DCellInstArray(segment.cell_index(), db.DTrans(db.DVector(x, 0.0))))
        upper = geometry.box(x, 0.0, geometry.rppd_top_contact(width, length))
        lower = geometry.box(x, 0.0, geometry.rppd_bottom_contact(width))
        upper = db.DBox(upper.left, upper.bottom, upper.right, upper.bottom + pad)
        lower = db.DBox(lower.left, lower.top - pad, lower.right, lower.top)
        for end, box in enumerate((upper, lower)):
            router.via_array(nets[index][end], "Via1", box, current, f"r{index}.{('top', 'bottom')[end]}")
        pads.append((upper, lower))

    # JOINS
    # A series chain turns at alternate ends, and a parallel one has a Metal2 bus along each end.
    if series:
        for index in range(count - 1):
            end = 1 if index % 2 == 0 else 0
            a, b = pads[index][end], pads[index + 1][end]
            router.box(nets[index][end], "Metal2", db.DBox(a.left, a.bottom, b.right, a.top), f"link{index}")
        last = 0 if nets[-1][0] == "n" else 1
        ports = {"p": pads[0][0].center(), "n": pads[-1][last].center()}
    else:
        # A bus is as wide as its heaviest piece and grows away from the body from the pads'
        # inner edge, so the two buses never close in on each other.
        ports = {}
        bus = tech.width_for_current("Metal2", current.design_ma * count)
        for end, net in enumerate(("p", "n")):
            feed = pads[0][end].left - SEGMENT_GAP
            y = pads[0][end].bottom + bus / 2 if end == 0 else pads[0][end].top - bus / 2
            taps = [(pads[index][end].center().x, current) for index in range(count)]
            router.trunk(net, "Metal2", "x", y, feed, taps, f"{net}.bus", width=max(bus, pad))
            ports[net] = db.DPoint(feed, y)
    for net, point in ports.items():
        router.label(net, "Metal2", (point.x, point.y))

    report = {
        "cell": design["cell"],
        "arrangement": design["arrangement"],
        "segments": count,
        "segment_w_um": width,
        "segment_l_um": length,
        "segment_ohm": round((tech.RPPD_SHEET_OHM * length + 2 * tech.RPPD_END_OHM_UM) / width, 1),
        "resistance_ohm": design["resistance_ohm"],
        "nets": _nets(count, series),
    }
    return layout, top, report


def _nets(count: int, series: bool) -> list[tuple[str, str]]:
    """Net of the top and the bottom end of each segment."""
    if not series:
        return [("p", "n")] * count
    ends = [["", ""] for _ in range(count)]
    ends[0][0] = "p"
    for index in range(count - 1):
        end = 1 if index % 2 == 0 else 0
        ends[index][end] = ends[index + 1][end] = f"m{index + 1}"
    free = 1 if ends[-1][1] == "" else 0
    ends[-1][free] = "n"
    return [tuple(pair) for pair in ends]
