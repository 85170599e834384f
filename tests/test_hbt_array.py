import re
from pathlib import Path

import klayout.db as db
import pytest

from helpers import build_cells, instance_names, port_labels, read_top
from phenix_tiles import design, hbt_array, space_check, tech
from phenix_tiles.router import Current

ROOT = Path(__file__).parent.parent
DESIGNS = sorted((ROOT / "cells" / "hbt_array").glob("hbt_array_*.toml"))


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build_cells(tmp_path_factory.mktemp("build"), *DESIGNS)


def with_current(table, terminal, current):
    terminals = dict(table["currents"]["terminal"], **{terminal: current})
    return dict(table, currents=dict(table["currents"], terminal=terminals))


# BALLAST

def test_ballast_width_from_resistance():
    # (260 ohm/sq x 0.5 um + 2 x 35 ohm um) / 40 ohm = 5.0 um
    table = design.load(ROOT / "cells/hbt_array/hbt_array_8.toml")
    assert hbt_array.ballast_width(table) == pytest.approx((5.0, 40.0))


@pytest.mark.parametrize("dc_ma, width", [(5.9, 5.0), (6.1, 5.09)])
def test_ballast_width_never_under_the_rppd_limit(dc_ma, width):
    table = design.load(ROOT / "cells/hbt_array/hbt_array_8.toml")
    table = with_current(table, "emitter_dc", Current(dc_ma, dc_ma))
    assert hbt_array.ballast_width(table)[0] == pytest.approx(width)
    assert hbt_array.ballast_width(table)[0] * tech.RPPD_MA_PER_UM >= dc_ma


def test_short_ballast_is_refused():
    table = dict(design.load(ROOT / "cells/hbt_array/hbt_array_8.toml"), ballast_length=0.45)
    with pytest.raises(design.DesignError, match="ballast_length"):
        hbt_array.ballast_width(table)


def checked(table: dict, refused: bool, message: str) -> None:
    if refused:
        with pytest.raises(design.DesignError, match=message):
            hbt_array.check(table)
    else:
        hbt_array.check(table)


@pytest.mark.parametrize("peak_ma, refused", [(5.6, False), (5.62, True)])
def test_emitter_peak_held_to_the_knee(peak_ma, refused):
    # Two emitters at 2.8 mA each is 5.6 mA for the unit.
    table = design.load(ROOT / "cells/hbt_array/hbt_array_8.toml")
    table = dict(table, currents=dict(table["currents"], peak=dict(table["currents"]["peak"], collector=peak_ma)))
    checked(table, refused, "over the 2.8 mA that the knee allows")


@pytest.mark.parametrize("key, value", [("bypass_width", 1.1), ("bypass_length", 810.0), ("feed_width", 1.1)])
def test_mim_outside_the_kit_limits_is_refused(key, value):
    # 1.1 um is under MIM.a, and 7 x 810 um is over the 5625 um2 of MIM.g.
    table = dict(design.load(ROOT / "cells/hbt_array/hbt_array_8.toml"), **{key: value})
    with pytest.raises(design.DesignError, match="outside the kit's MIM limits"):
        hbt_array.check(table)


@pytest.mark.parametrize("base_width, refused", [(1.3, False), (1.31, True)])
def test_base_stack_held_to_the_base_width(base_width, refused):
    # The stack from the base into the bypass is 1.3 um wide, from x = -2.6 to the plate edge at -1.3.
    table = dict(design.load(ROOT / "cells/hbt_array/hbt_array_8.toml"), base_width=base_width)
    checked(table, refused, "narrower than key base_width")


@pytest.mark.parametrize("units, refused", [(4, False), (3, True), (2, True), (13, True)])
def test_units_fill_two_rows(units, refused):
    table = dict(design.load(ROOT / "cells/hbt_array/hbt_array_8.toml"), units=units)
    checked(table, refused, "two rows of at least two units")


@pytest.mark.parametrize("offset, refused", [(11.0, False), (10.99, True)])
def test_arm_drop_kept_clear_of_the_collector_exit(offset, refused):
    # 4 um of half exit, 2 um of clearance and 5 um of half arm on hbt_array_8
    table = dict(design.load(ROOT / "cells/hbt_array/hbt_array_8.toml"), feed_arm_offset=offset)
    checked(table, refused, "needs at least 11 um")


def test_missing_terminal_is_refused():
    table = design.load(ROOT / "cells/hbt_array/hbt_array_8.toml")
    terminals = {k: v for k, v in table["currents"]["terminal"].items() if k != "base"}
    table = dict(table, currents=dict(table["currents"], terminal=terminals))
    with pytest.raises(design.DesignError, match="terminal.base"):
        hbt_array.check(table)


# SCHEMATIC

def parse(netlist):
    return [line.split() for line in netlist.splitlines() if line.startswith("X")]


@pytest.mark.parametrize("path", DESIGNS, ids=lambda p: p.stem)
def test_every_emitter_has_a_dc_return_and_an_rf_feed(built, path):
    table = design.load(path)
    lines = parse((built / "schematic" / f"{table['cell']}.spice").read_text())
    transistors = [line for line in lines if line[5] == "npn13G2"]
    assert len(transistors) == table["units"]
    assert {line[6] for line in transistors} == {f"Nx={table['emitters_per_unit']}"}
    for _, collector, base, emitter, bulk, *_ in transistors:
        assert (collector, base, bulk) == ("c", "b", "gnd")
        ballasts = [line for line in lines if line[4] == "rppd" and emitter in line[1:3]]
        feeds = [line for line in lines if line[3] == "cap_cmim" and line[2] == emitter]
        assert [set(line[1:3]) for line in ballasts] == [{emitter, "edc"}]
        assert [line[1] for line in feeds] == ["erf"]  # top plate first


@pytest.mark.parametrize("path", DESIGNS, ids=lambda p: p.stem)
def test_every_unit_has_a_base_bypass_to_ground(built, path):
    table = design.load(path)
    lines = parse((built / "schematic" / f"{table['cell']}.spice").read_text())
    bypasses = [line for line in lines if line[3] == "cap_cmim" and line[2] == "b"]
    assert len(bypasses) == table["units"]
    assert {line[1] for line in bypasses} == {"gnd"}  # top plate on the RF ground
    assert {line[4] for line in bypasses} == {f"w={table['bypass_width']}e-6"}


# LAYOUT

@pytest.mark.parametrize("path", DESIGNS, ids=lambda p: p.stem)
def test_layout_holds_each_unit_and_labels_every_port(built, path):
    table = design.load(path)
    gds = built / "gds" / f"{table['cell']}.gds"
    layout, top = read_top(gds)
    assert top.name == table["cell"]
    assert instance_names(gds) == sorted(["npn13G2", "rppd", "cmim", "cmim"] * table["units"])
    assert port_labels(gds) == set(hbt_array.PORTS)


def units_of(gds):
    """(x, y, mirrored) of every npn13G2 instance."""
    layout, top = read_top(gds)
    found = []
    for instance in top.each_inst():
        if instance.cell.basic_name() == "npn13G2":
            trans = instance.dcplx_trans
            found.append((round(trans.disp.x, 3), round(trans.disp.y, 3), trans.is_mirror()))
    return found


def label_at(gds, text, layer):
    layout, top = read_top(gds)
    [found] = [shape.dtext for shape in top.shapes(layout.layer(*tech.LAYERS[f"{layer}.text"])).each()
               if shape.text_string == text]
    return found.x, found.y


@pytest.mark.parametrize("path", DESIGNS, ids=lambda p: p.stem)
def test_rows_mirror_each_other_about_the_bus(built, path):
    table = design.load(path)
    units = units_of(built / "gds" / f"{table['cell']}.gds")
    lower = sorted((x, -y) for x, y, mirrored in units if y < 0 and not mirrored)
    upper = sorted((x, y) for x, y, mirrored in units if y > 0 and mirrored)
    assert len(lower) == len(upper) == table["units"] // 2
    assert lower == upper


@pytest.mark.parametrize("path", DESIGNS, ids=lambda p: p.stem)
def test_collector_pin_sits_at_the_bus_middle(built, path):
    # The pin lies on the bus axis, half way across the corridor between the middle columns; an odd
    # row has its extra unit right of it.
    table = design.load(path)
    gds = built / "gds" / f"{table['cell']}.gds"
    x, y = label_at(gds, "c", "TopMetal2")
    assert y == 0.0
    columns = sorted({unit[0] for unit in units_of(gds)})
    left = [column for column in columns if column < x]
    right = [column for column in columns if column > x]
    assert (len(left), len(right)) == (len(columns) // 2, len(columns) - len(columns) // 2)
    # the tile reaches 14.5 um right of its npn13G2 and 9.55 um left of it
    assert (x - left[-1]) - (right[0] - x) == pytest.approx(14.5 - 9.55, abs=0.01)


@pytest.mark.parametrize("path", DESIGNS, ids=lambda p: p.stem)
def test_collector_exit_passes_over_no_device(built, path):
    table = design.load(path)
    gds = built / "gds" / f"{table['cell']}.gds"
    layout, top = read_top(gds)
    x, _ = label_at(gds, "c", "TopMetal2")
    half = table["collector_width"] / 2
    corridor = db.DBox(x - half, half, x + half, top.dbbox().top)
    assert not [instance.cell.basic_name() for instance in top.each_inst() if instance.dbbox().overlaps(corridor)]
    metal2 = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["TopMetal2"]))).merged()
    exit_region = metal2 & db.Region(corridor.to_itype(layout.dbu))
    assert exit_region.area() * layout.dbu ** 2 == pytest.approx(corridor.area(), rel=1e-6)


@pytest.mark.parametrize("path", DESIGNS, ids=lambda p: p.stem)
def test_feed_arms_mirror_each_other(built, path):
    # TopMetal1 holds the feed arms, the RF rows, the collector pads and the ground bridges, all drawn
    # mirror-image; only the ground's landing on the guard ring, 2 um square, stands alone.
    table = design.load(path)
    layout, top = read_top(built / "gds" / f"{table['cell']}.gds")
    metal = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["TopMetal1"]))).merged()
    mirrored = metal.transformed(db.Trans(db.Trans.M0))
    assert (metal ^ mirrored).area() * layout.dbu ** 2 == pytest.approx(2 * 4.0, abs=0.01)  # it and its image
    erf_x, erf_y = label_at(built / "gds" / f"{table['cell']}.gds", "erf", "TopMetal1")
    assert erf_y == 0.0 and erf_x < min(unit[0] for unit in units_of(built / "gds" / f"{table['cell']}.gds"))


@pytest.mark.parametrize("path", DESIGNS, ids=lambda p: p.stem)
def test_ground_pins_line_both_long_edges(built, path):
    # The stage's bench finds the array stable only with its ground joined to the stage along both
    # long edges, so every gnd pin lies within 6 um of one, just inside the guard ring, and each
    # edge holds pins across most of the array's width.
    table = design.load(path)
    layout, top = read_top(built / "gds" / f"{table['cell']}.gds")
    box = top.dbbox()
    pins = [shape.dtext for shape in top.shapes(layout.layer(*tech.LAYERS["TopMetal2.text"])).each()
            if shape.text_string == "gnd"]
    for edge in (box.bottom, box.top):
        near = sorted(pin.x for pin in pins if abs(pin.y - edge) < 6.0)
        assert len(near) >= 4
        assert near[-1] - near[0] > 0.7 * (box.width() - 40.0)  # less the erf arm and the DC spines
    assert all(min(abs(pin.y - box.bottom), abs(pin.y - box.top)) < 6.0 for pin in pins)


@pytest.mark.parametrize("path", DESIGNS, ids=lambda p: p.stem)
def test_ground_mesh_needs_no_slits(built, path):
    # The layout rules ask for slits in metal wider than 30 um; no 30 um square fits in the mesh.
    table = design.load(path)
    layout, top = read_top(built / "gds" / f"{table['cell']}.gds")
    mesh = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["TopMetal2"]))).merged()
    assert not mesh.is_empty()
    assert mesh.sized(-round(15.0 / layout.dbu)).is_empty()


@pytest.mark.parametrize("path", DESIGNS, ids=lambda p: p.stem)
def test_layout_keeps_the_wide_line_spaces(built, path):
    table = design.load(path)
    (result,) = space_check.check_gds(str(built / "gds" / f"{table['cell']}.gds"))
    assert result.ok, result.line()


def test_report_states_ballast_and_feed(built):
    report = (built / "report" / "hbt_array_24.json").read_text()
    assert re.search(r'"ballast_ohm": 40.0', report)
    # 14 x 24 um at 1.5 fF/um2 and 40 aF/um of perimeter
    assert re.search(r'"feed_pf": 0.507', report)
    # 7 x 24 um: 252 fF of area and 2.5 fF of perimeter
    assert re.search(r'"bypass_pf": 0.254', report)
