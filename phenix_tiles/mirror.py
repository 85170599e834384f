import math

import klayout.db as db

from . import geometry, guard_ring, kit, placer, tech
from .design import DesignError, require
from .router import Current, Router, total

TERMINALS = ("collector", "base", "degeneration")
PORTS = ("out", "ref", "gnd")

# TILE BANDS
# Offsets in um from the npn13G2 origin of each unit.
LANDING = (4.3, 5.1)  # output collector stack up to Metal3
BASE_TRUNK_Y = -4.3  # reference and base trunk on Metal2
TRUNK_HALF = 0.3
TRUNK_SPACE = 0.7  # ground trunk below the degeneration or the base trunk
RPPD_GAP = 0.8  # rppd block to the npn13G2 substrate ring
TILE_GAP = 1.0
SPINE_STEP = 2.5
DIODE_BAR = 0.325  # Metal1 bar joining the collector and base strips at one end


def degeneration_length(design: dict) -> float:
    """rppd length for the degeneration resistance at the design width."""
    width = design["degeneration_width"]
    needed = design["currents"]["terminal"]["degeneration"].design_ma / tech.RPPD_MA_PER_UM
    if width < needed:
        raise DesignError(f"{design['path']}: key degeneration_width is under the {needed:.2f} um "
                          "that the rppd limit needs")
    length = (design["degeneration_ohm"] * width - 2 * tech.RPPD_END_OHM_UM) / tech.RPPD_SHEET_OHM
    if length < 0.5:
        raise DesignError(f"{design['path']}: key degeneration_ohm needs an rppd under the 0.5 um minimum")
    return round(math.ceil(length / 0.01 - 1e-6) * 0.01, 2)


def check(design: dict) -> None:
    require(design["currents"], *TERMINALS)
    if design["emitters_per_unit"] != 1:
        raise DesignError(f"{design['path']}: key emitters_per_unit must be 1 for the mirror tile")


def build(design: dict) -> tuple[db.Layout, db.Cell, dict]:
    check(design)
    currents = design["currents"]["terminal"]
    nx = design["emitters_per_unit"]
    width = design["degeneration_width"]
    length = degeneration_length(design)

    layout = kit.new_layout()
    top = layout.create_cell(design["cell"])
    router = Router(layout, top)
    transistor = kit.device(layout, "npn13G2", Nx=nx)
    degeneration = kit.device(layout, "rppd", w=f"{width}u", l=f"{length}u", b=0)

    # TILE GEOMETRY
    strip = geometry.collector_strip(nx)
    base = geometry.base_strip(nx)
    outline = geometry.npn_outline(nx)
    rppd_x, rppd_y = geometry.rppd_beside_npn(nx, width, length, RPPD_GAP)
    left = rppd_x - geometry.RPPD_MARGIN
    ground_y = tech.snap(min(BASE_TRUNK_Y, rppd_y - 0.43) - TRUNK_HALF - TRUNK_SPACE)
    pitch = (tech.snap(outline[2] - left + TILE_GAP),
             tech.snap(LANDING[1] - (ground_y - TRUNK_HALF) + TILE_GAP))

    placement = placer.place({"ref": 1, "out": design["ratio"]}, dummy_ring=True, pitch=pitch)
    tiles = [(placement.grid[row][column], row, *placement.position(row, column))
             for row in range(placement.rows) for column in range(placement.columns)]

    # DEVICES AND UNIT WIRING
    for index, (role, row, x, y) in enumerate(tiles):
        unit = f"{role}{index}"
        top.insert(db.DCellInstArray(transistor.cell_index(), db.DTrans(db.DVector(x, y))))
        top.insert(db.DCellInstArray(degeneration.cell_index(), db.DTrans(db.DVector(x + rppd_x, y + rppd_y))))
        emitter = f"{unit}.e" if role != "dummy" else "gnd"
        base_net = "ref" if role != "dummy" else "gnd"

        # emitter to the degeneration top contact
        contact = geometry.box(x + rppd_x, y + rppd_y, geometry.rppd_top_contact(width, length))
        router.box(emitter, "Metal2", db.DBox(contact.left, y + geometry.EMITTER_Y[0],
                                              x + strip[0] + 0.5, y + geometry.EMITTER_Y[1]), f"{unit}.e")
        router.via_array(emitter, "Via1", contact, currents["degeneration"], f"{unit}.e")

        # degeneration bottom contact to the ground trunk
        contact = geometry.box(x + rppd_x, y + rppd_y, geometry.rppd_bottom_contact(width))
        router.box("gnd", "Metal1", db.DBox(contact.left, y + ground_y - TRUNK_HALF,
                                            contact.right, contact.top), f"{unit}.gnd")
        router.via_array("gnd", "Via1", db.DBox(contact.left, y + ground_y - TRUNK_HALF,
                                                contact.right, y + ground_y + TRUNK_HALF),
                         currents["degeneration"], f"{unit}.gnd")

        # base strip down to its trunk
        trunk_y = BASE_TRUNK_Y if role != "dummy" else ground_y
        router.box(base_net, "Metal1", db.DBox(x + base[0], y + trunk_y - TRUNK_HALF, x + base[1], y - 1.02),
                   f"{unit}.b")
        strap = currents["base"] + (currents["collector"] if role == "ref" else Current())
        router.via_array(base_net, "Via1", db.DBox(x + base[0], y + trunk_y - TRUNK_HALF,
                                                   x + base[1], y + trunk_y + TRUNK_HALF), strap, f"{unit}.b")

        # collector
        if role == "out":
            router.box("out", "Metal1", db.DBox(x + strip[0], y + geometry.COLLECTOR_Y[0],
                                                x + strip[1], y + LANDING[1]), f"{unit}.c")
            router.stack("out", "Metal1", "Metal3", db.DBox(x + strip[0], y + LANDING[0], x + strip[1], y + LANDING[1]),
                         currents["collector"], f"{unit}.c")
        else:
            # The reference is diode connected and a dummy has every terminal on ground, so a bar
            # at the strip end joins collector and base; on a dummy it also takes the emitter.
            bar_x = strip[1] - DIODE_BAR if role == "ref" else strip[0]
            bar = db.DBox(x + bar_x, y + geometry.BASE_Y[0], x + bar_x + DIODE_BAR, y + geometry.COLLECTOR_Y[1])
            router.box(base_net, "Metal1", bar, f"{unit}.diode")
            if role == "dummy":
                router.via_array("gnd", "Via1", db.DBox(bar.left, y + geometry.EMITTER_Y[0], bar.right,
                                                        y + geometry.EMITTER_Y[1]), currents["base"], f"{unit}.e")

    # ROW TRUNKS
    core = [tile for tile in tiles if tile[0] != "dummy"]
    tile_left = min(x for _, _, x, _ in tiles) + left
    tile_right = max(x for _, _, x, _ in tiles) + outline[2]
    ref_spine = tile_left - SPINE_STEP
    out_spine = tile_right + SPINE_STEP
    ground_spine = out_spine + SPINE_STEP
    inner = db.DBox(ref_spine - SPINE_STEP, min(y for *_, y in tiles) + ground_y - TRUNK_HALF - 0.5,
                    ground_spine + SPINE_STEP, max(y for *_, y in tiles) + LANDING[1] + 0.5)
    outer = guard_ring.draw_ring(layout, top, inner, width=design["ring_width"], net="gnd")

    spine_taps = {"ref": [], "out": [], "gnd": []}
    for row in range(placement.rows):
        y = placement.position(row, 0)[1]
        in_row = [tile for tile in tiles if tile[1] == row]

        ground = [(x + rppd_x + width / 2, currents["degeneration"] if role != "dummy" else Current())
                  for role, _, x, _ in in_row]
        router.trunk("gnd", "Metal2", "x", y + ground_y, ground_spine, ground, f"gnd.row{row}")
        spine_taps["gnd"].append((y + ground_y, total(c for _, c in ground)))

        # The reference collector current reaches its diode through the base strap.
        bases = [(x + (base[0] + base[1]) / 2, currents["base"] + (currents["collector"] if role == "ref" else Current()))
                 for role, _, x, _ in in_row if role != "dummy"]
        if bases:
            router.trunk("ref", "Metal2", "x", y + BASE_TRUNK_Y, ref_spine, bases, f"ref.row{row}")
            spine_taps["ref"].append((y + BASE_TRUNK_Y, total(c for _, c in bases)))

        collectors = [(x + (strip[0] + strip[1]) / 2, currents["collector"]) for role, _, x, _ in in_row
                      if role == "out"]
        if collectors:
            landing_y = y + sum(LANDING) / 2
            router.trunk("out", "Metal3", "x", landing_y, out_spine, collectors, f"out.row{row}")
            spine_taps["out"].append((landing_y, total(c for _, c in collectors)))

    # SPINES AND PORTS
    for net, spine_x in (("ref", ref_spine), ("out", out_spine)):
        taps = spine_taps[net]
        router.trunk(net, "Metal3", "y", spine_x, outer.top, taps, f"{net}.spine")
        if net == "ref":
            for tap_y, current in taps:
                router.via_array("ref", "Via2", db.DBox(spine_x - 0.5, tap_y - 0.5, spine_x + 0.5, tap_y + 0.5),
                                 current, "ref.spine")
        router.label(net, "Metal3", (spine_x, outer.top))

    # The ground current leaves on its own spine, and the ring is tied to that spine once,
    # where it crosses the ring next to the port.
    taps = spine_taps["gnd"]
    spine = router.trunk("gnd", "Metal2", "y", ground_spine, outer.bottom, taps, "gnd.spine")
    half = max(piece.width() for piece in spine) / 2
    ring_y = inner.bottom - 1.0 - design["ring_width"] / 2
    router.via_array("gnd", "Via1", db.DBox(ground_spine - half, ring_y - design["ring_width"] / 2,
                                            ground_spine + half, ring_y + design["ring_width"] / 2),
                     total(c for _, c in taps), "gnd.ring")
    router.label("gnd", "Metal2", (ground_spine, outer.bottom))

    report = {
        "cell": design["cell"],
        "ratio": design["ratio"],
        "units": len(core),
        "dummies": len(tiles) - len(core),
        "degeneration_w_um": width,
        "degeneration_l_um": length,
        "degeneration_ohm": round((tech.RPPD_SHEET_OHM * length + 2 * tech.RPPD_END_OHM_UM) / width, 1),
        "grid": str(placement),
    }
    return layout, top, report
