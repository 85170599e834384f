import math
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from helpers import build_cells, read_top
from phenix_tiles import build, design, kit, spiral, tech

ROOT = Path(__file__).parent.parent
FOLDER = ROOT / "cells" / "spiral"
SIZES = {"spiral_100p": 100.0, "spiral_300p": 300.0, "spiral_600p": 600.0}  # pH the PA asks for
DESIGNS = {name: FOLDER / f"{name}.toml" for name in SIZES}
TABLE = "collector_feed.currents.toml"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build_cells(tmp_path_factory.mktemp("build"), *DESIGNS.values())


def asked(table: dict) -> dict:
    return {"w": table["width"], "s": table["spacing"], "d": table["inner_diameter"], "nr_r": table["turns"]}


def variant(tmp_path, replace=None, append=""):
    text = DESIGNS["spiral_600p"].read_text()
    for old, new in (replace or {}).items():
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "spiral_test.toml"
    path.write_text(text + append)
    shutil.copy(FOLDER / TABLE, tmp_path / TABLE)
    return path


def layer(layout: db.Layout, name: str) -> int:
    return layout.layer(*tech.LAYERS[name])


def marker(layout: db.Layout, top: db.Cell) -> db.Region:
    return db.Region(top.begin_shapes_rec(layer(layout, "IND")))


# ESTIMATE

def test_wheeler_estimate_against_a_hand_calculation():
    # one turn of 7 um round 45 um: dout 59, davg 52 um, rho 14/104;
    # 2.25 x 4 pi 1e-7 x 52e-6 / (1 + 3.55 x 0.1346) = 99.5 pH
    assert spiral.wheeler_ph(1, 7.0, 2.0, 45.0) == pytest.approx(99.5, abs=0.05)
    assert spiral.outer_diameter(2, 7.0, 2.0, 71.5) == pytest.approx(103.5)


@pytest.mark.parametrize("name", SIZES)
def test_shipped_sizes_are_near_what_the_pa_needs(name):
    table = design.load(DESIGNS[name])
    estimate = spiral.wheeler_ph(table["turns"], table["width"], table["spacing"], table["inner_diameter"])
    assert estimate == pytest.approx(SIZES[name], rel=0.02)
    assert 6.0 <= table["width"] <= 10.0 and 2.0 <= table["spacing"] <= 3.0


# DECK RULES

@pytest.mark.parametrize("name", SIZES)
def test_deck_reads_back_the_design_file(built, name):
    layout, top = read_top(built / "gds" / f"{name}.gds")
    assert spiral.deck_parameters(layout, top) == [asked(design.load(DESIGNS[name]))]


@pytest.mark.parametrize("turns, diameter, read", [
    # as the kit's KLayout LVS deck extracts the kit's own PCell at w 8 um, s 3 um
    (1, "15.48u", {"w": 8.0, "s": 3.0, "d": 45.91, "nr_r": 1}),
    (2, "30u", {"w": 8.0, "s": 2.998, "d": 79.29, "nr_r": 2}),
])
def test_deck_rules_read_the_kit_pcell_as_the_deck_does(turns, diameter, read):
    layout = kit.new_layout()
    cell = kit.device(layout, "inductor2", w="8u", s="3u", d=diameter, nr_r=turns)
    assert spiral.deck_parameters(layout, cell) == [read]


def one_winding(layout: db.Layout, top: db.Cell, table: dict) -> None:
    """Redraw a built spiral's turns and crossings as one TopMetal2 path, the inner lead kept."""
    width = table["width"]
    plan = spiral.plan(width, table["spacing"], table["inner_diameter"], table["turns"], spiral.cuts_needed(table))
    centre = plan.marker_apothem
    for name in ("TopMetal2", "TopMetal1"):
        shapes = top.shapes(layer(layout, name))
        for shape in list(shapes.each()):
            if shape.is_path() and (name == "TopMetal2" or shape.bbox().bottom >= 0):
                shapes.erase(shape)
    levels = [centre - apothem for apothem in plan.apothems]
    points = [(plan.columns[0] - width / 2, levels[0])]
    for turn, level in enumerate(levels):
        points += spiral._octagon(plan.apothems[turn], plan.halves[turn], centre)
        points += [(plan.columns[turn + 1], level)]
        points += [(plan.columns[turn + 1], levels[turn + 1] if turn + 1 < len(levels) else -plan.depth)]
    top.shapes(layer(layout, "TopMetal2")).insert(db.DPath([db.DPoint(x, y) for x, y in points], width))


def test_one_continuous_winding_reads_as_one_turn(built):
    # Two turns drawn as one piece read as a single turn round 89.5 um, which the model would
    # take for about 217 pH instead of 600; hence one TopMetal2 piece for each turn.
    table = design.load(DESIGNS["spiral_600p"])
    layout, top = read_top(built / "gds" / "spiral_600p.gds")
    one_winding(layout, top, table)
    pieces = db.Region(top.begin_shapes_rec(layer(layout, "TopMetal2"))) & marker(layout, top)
    assert pieces.merged().count() == 1
    read = spiral.deck_parameters(layout, top)
    assert read == [{"w": 7.0, "s": 2.0, "d": 89.5, "nr_r": 1}]
    assert spiral.wheeler_ph(1, 7.0, 2.0, 89.5) == pytest.approx(217, abs=1)


@pytest.mark.parametrize("garble, message", [
    ("empty", "no IND marker"),
    ("no metal", "no TopMetal1 or TopMetal2 core"),
    ("no LA", "no LA port"),
    ("no LB", "no LB port"),
    ("LA renamed", "no LA port"),
    ("no model text", "no IND marker holds an inductor2 text"),
])
def test_deck_rules_refuse_a_layout_they_cannot_read(built, garble, message):
    layout, top = read_top(built / "gds" / "spiral_600p.gds")
    texts = top.shapes(layer(layout, "IND.text"))
    if garble == "empty":
        top = layout.create_cell("empty")
    elif garble == "no metal":
        for name in ("TopMetal2", "TopMetal1"):
            top.shapes(layer(layout, name)).clear()
    elif garble in ("no LA", "no LB"):
        for shape in list(texts.each()):
            if shape.text_string == garble[-2:]:
                texts.erase(shape)
    elif garble == "LA renamed":
        for shape in list(texts.each()):
            if shape.text_string == "LA":
                shape.text_string = "LX"
    else:
        top.shapes(layer(layout, "TEXT")).clear()
    with pytest.raises(ValueError, match=message):
        spiral.deck_parameters(layout, top)


# DESIGN FILE

def refused(path):
    spiral.check(design.load(path))


@pytest.mark.parametrize("replace, append, message", [
    ({"turns = 2\n": ""}, "", "missing key turns"),
    ({}, "colour = 3\n", "unknown key colour"),
    ({"turns = 2": "turns = 1.5"}, "", "key turns is float, not int"),
    ({"width = 7.0": 'width = "7"'}, "", "key width is str, not float"),
    ({"turns = 2": "turns = 0"}, "", "key turns must be positive"),
    ({"spacing = 2.0": "spacing = 1.9"}, "", "key spacing 1.9 um is under the TopMetal2 minimum of 2 um"),
    ({"width = 7.0": "width = 1.9"}, "", "key width 1.9 um is under the TopMetal2 minimum of 2 um"),
    ({"width = 7.0": "width = 2.0"}, "", "carries 30 mA on TopMetal1, and the winding takes 31 mA"),
    ({"inner_diameter = 71.5": "inner_diameter = 71.505"}, "", "key inner_diameter puts the winding off the 5 nm grid"),
    ({"width = 7.0": "width = 8.0"}, "",
     "corners of the winding off the 5 nm grid; the nearest that do not are 7.99, 8.06 um"),
    ({"inner_diameter = 71.5": "inner_diameter = 40.0"}, "", "too short for the ends of 2 turns; 51.4 um is enough"),
])
def test_bad_design_is_refused(tmp_path, replace, append, message):
    path = variant(tmp_path, replace, append)
    with pytest.raises(design.DesignError, match=re.escape(message)) as error:
        refused(path)
    assert str(path) in str(error.value)


def test_fewer_than_one_turn_is_refused_by_the_generator():
    table = dict(design.load(DESIGNS["spiral_100p"]), turns=0)
    with pytest.raises(design.DesignError, match="key turns must be 1 or more"):
        spiral.check(table)


def test_refused_design_writes_nothing(tmp_path):
    path = variant(tmp_path, {"width = 7.0": "width = 8.0"})
    assert build.main([str(path), "--out", str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out").exists()


# SCHEMATIC AND LAYOUT

@pytest.mark.parametrize("name", SIZES)
def test_schematic_and_layout_carry_the_same_parameters(built, name):
    lines = (built / "schematic" / f"{name}.spice").read_text().splitlines()
    assert f".subckt {name} a b" in lines
    device = [line.split() for line in lines if line.startswith("X")]
    assert len(device) == 1 and device[0][:5] == ["XL1", "a", "b", "sub!", "inductor2"]
    values = dict(field.split("=") for field in device[0][5:])
    assert sorted(values) == ["d", "nr_r", "s", "w"]
    schematic = {key: (int(value) if key == "nr_r" else round(float(value) * 1e6, 6)) for key, value in values.items()}
    layout, top = read_top(built / "gds" / f"{name}.gds")
    assert spiral.deck_parameters(layout, top) == [schematic]


@pytest.mark.parametrize("name", SIZES)
def test_ports_are_labelled_on_topmetal2_at_their_pins(built, name):
    layout, top = read_top(built / "gds" / f"{name}.gds")
    pins = {shape.text_string: shape.text.position() for shape in top.shapes(layer(layout, "IND.text")).each()}
    boxes = list(db.Region(top.shapes(layer(layout, "IND.pin"))).each())
    metal = db.Region(top.shapes(layer(layout, "TopMetal2")))
    labels = {shape.text_string: shape.text.position() for shape in top.shapes(layer(layout, "TopMetal2.text")).each()}
    assert sorted(labels) == ["a", "b"] and sorted(pins) == ["LA", "LB"]
    for port, pin in (("a", "LA"), ("b", "LB")):
        box = next(box.bbox() for box in boxes if box.bbox().contains(pins[pin]))
        assert box.contains(labels[port])
        assert not metal.interacting(db.Region(db.Box(labels[port], labels[port]).enlarged(1, 1))).is_empty()
    assert labels["a"].x < labels["b"].x  # LA on the left, as the kit's PCell


# PATHS

@pytest.mark.parametrize("name", SIZES)
def test_winding_is_stored_as_path_elements(built, name):
    table = design.load(DESIGNS[name])
    layout, top = read_top(built / "gds" / f"{name}.gds")
    inside = marker(layout, top)
    counts = {}
    for metal in ("TopMetal2", "TopMetal1"):
        shapes = [shape for shape in top.shapes(layer(layout, metal)).each()
                  if not (db.Region(shape.polygon) & inside).is_empty()]
        assert all(shape.is_path() for shape in shapes), metal
        assert all(shape.path_dwidth == pytest.approx(table["width"]) for shape in shapes), metal
        counts[metal] = len(shapes)
    turns = table["turns"]
    assert counts == {"TopMetal2": turns, "TopMetal1": turns if turns > 1 else 0}


@pytest.mark.parametrize("name", SIZES)
def test_winding_corners_are_on_the_grid_at_45_degrees(built, name):
    layout, top = read_top(built / "gds" / f"{name}.gds")
    grid = round(tech.GRID / layout.dbu)
    for metal in ("TopMetal2", "TopMetal1"):
        for polygon in db.Region(top.shapes(layer(layout, metal))).merged().each():
            assert all(point.x % grid == 0 and point.y % grid == 0 for point in polygon.each_point_hull())
            assert all(edge.dx() == 0 or edge.dy() == 0 or abs(edge.dx()) == abs(edge.dy())
                       for edge in polygon.each_edge())


@pytest.mark.parametrize("width, offset", [(7.0, 1.45), (8.4, 1.74), (8.0, None), (6.0, None)])
def test_corner_offset_names_the_widths_that_stay_on_the_grid(width, offset):
    exact = width / 2 * math.tan(math.pi / 8)
    found = spiral.corner_offset(width)
    assert found == (None if offset is None else pytest.approx(offset))
    if found is not None:
        assert found >= exact
