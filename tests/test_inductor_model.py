import math
import os
import random
import re
import shutil
import subprocess
import warnings
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest
from scipy import integrate

from helpers import build_cells
from phenix_tiles import inductor_model, kit, tech
from phenix_tiles.inductor_model import InductorError

ROOT = Path(__file__).parent.parent
RUNS = ROOT / "build" / "tests" / "inductor_model"
MODEL = ROOT / "models" / "inductor2.spice"
SHIPPED = sorted(path for path in (ROOT / "cells" / "spiral").glob("*.toml") if not path.name.endswith(".currents.toml"))

LAYERS = {"IND": (27, 0), "IND.text": (27, 25), **tech.LAYERS}
TAN = math.sqrt(2) - 1
UM = 1e-6
PH = 1e-12


# LAYOUTS
# A symmetric octagonal spiral drawn as PATH centrelines: rings of radius (d + w) / 2 + k (w + s),
# half-rings joined by 45-degree crossings at the top and bottom, the inward ones on TopMetal2
# and the outward ones on TopMetal1, and two leads down from the outer ring. With one turn it is
# the kit's inductor2 PCell, path for polygon.

def _half_ring(radius, side, bottom_gap, top_gap, upward):
    a = radius * TAN
    x = -1 if side == "left" else 1
    points = [(x * bottom_gap, -radius), (x * a, -radius), (x * radius, -a), (x * radius, a), (x * a, radius),
              (x * top_gap, radius)]
    return points if upward else points[::-1]


def spiral_pieces(w, s, d, turns, lead):
    """(layer, centreline) of each piece, in the order the current runs from LA to LB."""
    pitch = w + s
    slope = pitch / 2  # half the run of a 45-degree crossing
    stub = slope + w / 2
    radii = [(d + w) / 2 + k * pitch for k in range(turns)]
    outer = turns - 1

    def crossing_at(k):  # between ring k and ring k - 1
        return "top" if (outer - k) % 2 == 0 else "bottom"

    def gap(k, where):
        if k == outer and where == "bottom":
            return slope
        if (k >= 1 and crossing_at(k) == where) or (k < outer and crossing_at(k + 1) == where):
            return stub
        return 0.0

    def crossing(k, where, inward, side):
        y = 1 if where == "top" else -1
        x = -1 if side == "left" else 1
        first, second = (radii[k], radii[k - 1]) if inward else (radii[k - 1], radii[k])
        return [(x * stub, y * first), (x * slope, y * first), (-x * slope, y * second), (-x * stub, y * second)]

    pieces = []
    side, start = "left", "bottom"
    for k in range(outer, -1, -1):
        end = crossing_at(k) if k >= 1 else ("top" if start == "bottom" else "bottom")
        points = _half_ring(radii[k], side, gap(k, "bottom"), gap(k, "top"), start == "bottom")
        if k == outer:
            points = [(points[0][0], points[0][1] - lead)] + points
        pieces.append(("TopMetal2", points))
        if k >= 1:
            pieces.append(("TopMetal2", crossing(k, end, True, side)))
            side, start = ("right" if side == "left" else "left"), end
    side, start = ("right" if side == "left" else "left"), end
    for k in range(turns):
        end = crossing_at(k + 1) if k < outer else "bottom"
        points = _half_ring(radii[k], side, gap(k, "bottom"), gap(k, "top"), start == "bottom")
        if k == outer:
            points = points + [(points[-1][0], points[-1][1] - lead)]
        pieces.append(("TopMetal2", points))
        if k < outer:
            pieces.append(("TopMetal1", crossing(k + 1, end, False, side)))
            side, start = ("right" if side == "left" else "left"), end
    return pieces


def layer(cell, name):
    return cell.layout().layer(*LAYERS[name])


def mark(cell, box, la, lb):
    cell.shapes(layer(cell, "IND")).insert(box)
    for name, (x, y) in (("LA", la), ("LB", lb)):
        cell.shapes(layer(cell, "IND.text")).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def draw_spiral(cell, w, s, d, turns, lead=10.0, origin=(0.0, 0.0), marker=True, shuffle=None):
    """Spiral about origin whose leads end the distance `lead` below the outer ring, on the marker's bottom edge."""
    ox, oy = origin
    pieces = [(name, [(x + ox, y + oy) for x, y in points]) for name, points in spiral_pieces(w, s, d, turns, lead)]
    drawn = list(pieces)
    if shuffle is not None:
        random.Random(shuffle).shuffle(drawn)
    for name, points in drawn:
        cell.shapes(layer(cell, name)).insert(db.DPath([db.DPoint(x, y) for x, y in points], w))
        if name == "TopMetal1":
            side = max(tech.VIA_RULES["TopVia2"].size, w - 2 * tech.VIA_RULES["TopVia2"].enclosure_below)
            for x, y in (points[0], points[-1]):
                cell.shapes(layer(cell, "TopVia2")).insert(db.DBox(x - side / 2, y - side / 2, x + side / 2, y + side / 2))
    if marker:
        reach = (d + w) / 2 + (turns - 1) * (w + s) + w / 2 + 5.0
        la, lb = pieces[0][1][0], pieces[-1][1][-1]
        mark(cell, db.DBox(ox - reach, la[1], ox + reach, oy + reach), la, lb)
    return pieces


def write(layout, folder: Path, name: str) -> Path:
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def spiral_gds(folder: Path, name: str, w, s, d, turns, lead=10.0, **options) -> Path:
    layout = db.Layout()
    layout.dbu = 0.001
    draw_spiral(layout.create_cell(name), w, s, d, turns, lead, **options)
    return write(layout, folder, name)


def paths_gds(folder: Path, name: str, paths, la, lb, box, width=2.0, metal="TopMetal2") -> Path:
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for points in paths:
        cell.shapes(layer(cell, metal)).insert(db.DPath([db.DPoint(x, y) for x, y in points], width))
    mark(cell, db.DBox(*box), la, lb)
    return write(layout, folder, name)


# CURRENT SHEET

def test_current_sheet_of_the_kit_default_against_a_hand_calculation():
    # inductor2 PCell defaults w = 2 um, s = 2.1 um, d = 15.48 um, one turn:
    #   dout = 15.48 + 2 x 1 x 2 + 0 = 19.48 um, davg = (19.48 + 15.48) / 2 = 17.48 um
    #   rho = (19.48 - 15.48) / (19.48 + 15.48) = 4 / 34.96 = 0.114416
    #   ln(2.29 / 0.114416) = ln(20.0146) = 2.996462, c4 rho^2 = 0.19 x 0.013091 = 0.002487
    #   L = 4 pi 1e-7 x 1 x 17.48e-6 x 1.07 / 2 x 2.998949 = 35.243 pH
    assert inductor_model.current_sheet_inductance(2 * UM, 2.1 * UM, 15.48 * UM, 1) == pytest.approx(35.243 * PH, rel=1e-4, abs=0)


def test_current_sheet_of_two_turns_against_a_hand_calculation():
    # spiral_600p, w = 7 um, s = 2 um, d = 71.5 um, two turns:
    #   dout = 71.5 + 28 + 4 = 103.5 um, davg = 87.5 um, rho = 32 / 175 = 0.182857
    #   ln(2.29 / 0.182857) = ln(12.5234) = 2.527602, c4 rho^2 = 0.19 x 0.033437 = 0.006353
    #   L = 4 pi 1e-7 x 4 x 87.5e-6 x 0.535 x 2.533955 = 596.25 pH
    assert inductor_model.current_sheet_inductance(7 * UM, 2 * UM, 71.5 * UM, 2) == pytest.approx(596.25 * PH, rel=1e-4, abs=0)


@pytest.mark.parametrize("turns, diameter", [(1, 15.48), (2, 30.0)])
def test_inner_diameter_is_the_one_the_kit_deck_reads(turns, diameter):
    # The deck takes d as the extent of the winding across the edge away from the pins, less
    # 2 (n - 1) s and 2 n w. The PCell steps each turn out by two grid points more than w + s.
    layout = kit.new_layout()
    cell = kit.device(layout, "inductor2", w="2u", s="2.1u", d=f"{diameter}u", nr_r=turns)
    winding = db.Region()
    for name in ("TopMetal2", "TopMetal1"):
        winding += db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name])))
    across = winding.merged().bbox().to_dtype(layout.dbu).width()
    expected = inductor_model.outer_diameter(2 * UM, 2.1 * UM, diameter * UM, turns) / UM
    assert across == pytest.approx(expected, abs=0.02 * turns)


# PARTIAL INDUCTANCE

def test_straight_bar_against_grover(tmp_path):
    # 100 um of TopMetal2, 2 um wide and 3 um thick, Grover and Rosa:
    #   L = 0.2 l (ln(2 l / (w + t)) + 1/2 + (w + t) / (3 l)) nH with l in mm
    #     = 0.2 x 0.1 x (ln 40 + 0.5 + 5 / 300) = 0.02 x (3.688879 + 0.5 + 0.016667) = 84.111 pH
    path = paths_gds(tmp_path, "bar", [[(0, 0), (100, 0)]], (0, 0), (100, 0), (-5, -5, 105, 5))
    assert inductor_model.partial_inductance(path) == pytest.approx(84.111 * PH, rel=1e-4, abs=0)


def test_square_loop_against_a_hand_calculation_and_grover(tmp_path):
    # Four 100 um sides, 2 um by 3 um TopMetal2, drawn out of order and two of them backwards.
    # Each side is the bar above, 84.111 pH. Sides that meet are at right angles and add nothing;
    # opposite sides carry opposite currents 100 um apart, two pairs each counted twice:
    #   M = 0.2 l (asinh(l / d) - sqrt(1 + d^2 / l^2) + d / l) = 0.02 x (0.881374 - 1.414214 + 1) nH = 9.3432 pH
    #   L = 4 x 84.111 - 4 x 9.3432 = 299.07 pH
    # Grover's square of rectangular section, 0.008 a (ln(a / (b + c)) + 0.2235 (b + c) / a + 0.726) uH
    # with a in cm, gives 0.008 x 0.01 x (2.995732 + 0.011175 + 0.726) uH = 298.63 pH.
    # Counting each mutual once gives 317.8 pH and a wrong sign 373.8 pH.
    sides = [[(100, 100), (0, 100)], [(0, 0), (100, 0)], [(100, 100), (100, 0)], [(0, 100), (0, 0)]]
    path = paths_gds(tmp_path, "square", sides, (0, 0), (0, 0), (-5, -5, 105, 105))
    inductance = inductor_model.partial_inductance(path)
    assert inductance == pytest.approx(299.07 * PH, rel=2e-4, abs=0)
    assert inductance == pytest.approx(298.63 * PH, rel=5e-3, abs=0)


def test_a_bar_in_pieces_is_the_bar(tmp_path):
    # Collinear pieces touch end to end; their mutual terms put back what the shorter self terms miss.
    whole = inductor_model.partial_inductance(paths_gds(tmp_path, "whole", [[(0, 0), (100, 0)]], (0, 0), (100, 0),
                                                        (-5, -5, 105, 5)))
    pieces = inductor_model.partial_inductance(paths_gds(tmp_path, "pieces", [[(40, 0), (0, 0)], [(40, 0), (100, 0)]],
                                                         (0, 0), (100, 0), (-5, -5, 105, 5)))
    bends = inductor_model.partial_inductance(paths_gds(tmp_path, "bends", [[(0, 0), (30, 0), (70, 0), (100, 0)]],
                                                        (0, 0), (100, 0), (-5, -5, 105, 5)))
    assert pieces == pytest.approx(whole, rel=0.01)
    assert bends == pytest.approx(whole, rel=0.01)


def neumann(a0, a1, b0, b1) -> float:
    a0, a1, b0, b1 = (np.asarray(point, dtype=float) for point in (a0, a1, b0, b1))
    u, v = a1 - a0, b1 - b0
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", integrate.IntegrationWarning)
        value, _ = integrate.dblquad(lambda t, s: 1 / np.linalg.norm(a0 + s * u - b0 - t * v), 0, 1, 0, 1,
                                     epsabs=0, epsrel=1e-10)
    return 1e-7 * float(np.dot(u, v)) * value


def meeting(first, second, angle) -> float:
    """Grover: filaments leaving one point at an angle, R between their far ends."""
    far = math.sqrt(first ** 2 + second ** 2 - 2 * first * second * math.cos(angle))
    return 1e-7 * 2 * math.cos(angle) * (first * math.atanh(second / (first + far)) + second * math.atanh(first / (second + far)))


@pytest.mark.parametrize("b0, b1", [
    ((3, 4, 0), (15, 4, 0)),  # parallel, overlapping
    ((15, 4, 0), (3, 4, 0)),  # anti-parallel
    ((14, 0, 0), (25, 0, 0)),  # collinear with a gap
    ((10, 0, 0), (25, 0, 0)),  # collinear, touching
    ((12, 3, 0), (20, 11, 0)),  # 45 degrees, apart in one plane
    ((2, -6, -5.3), (9, 6, -5.3)),  # a TopMetal1 crossing under a TopMetal2 piece
    ((2, -6, -5.3), (2, 6, -5.3)),  # at right angles on two levels
    ((4, 3, 5.3), (4, 3, 0)),  # a via column beside the piece
    ((3, 5, 2), (11, 5, 2)),  # parallel on two levels
], ids=["parallel", "anti", "collinear", "touching", "inclined", "skew", "crossing", "via", "stacked"])
def test_filament_closed_forms_against_a_neumann_integral(b0, b1):
    a0, a1 = (0, 0, 0), (10, 0, 0)
    assert inductor_model.filament_mutual(a0, a1, b0, b1)[0] == pytest.approx(neumann(a0, a1, b0, b1), rel=1e-6, abs=1e-15)


@pytest.mark.parametrize("degrees", [45, 90, 135])
def test_touching_pieces_against_grover(degrees):
    # The current runs along a into the corner and turns by the angle into b, so the two leave
    # the corner 180 degrees less that angle apart, and the current in a runs against Grover's.
    turn = math.radians(degrees)
    a0, a1 = (0, 0, 0), (10, 0, 0)
    b1 = (10 + 8 * math.cos(turn), 8 * math.sin(turn), 0)
    value = inductor_model.filament_mutual(a0, a1, a1, b1)[0]
    assert value == pytest.approx(-meeting(10, 8, math.pi - turn), rel=1e-9, abs=1e-20)
    assert value == pytest.approx(neumann(a0, a1, a1, b1), rel=1e-6, abs=1e-15)


# KIT PCELL
# The kit's one-turn PCell redrawn as paths inside the kit's own IND marker, which leaves the
# last micrometre of each lead outside.

def kit_as_paths(folder: Path) -> tuple[Path, db.Region, db.Region]:
    layout = kit.new_layout()
    pcell = kit.device(layout, "inductor2", w="2u", s="2.1u", d="15.48u", nr_r=1)
    cell = layout.create_cell("kit_as_paths")
    centre = 31.0 + (15.48 + 2) / 2  # the PCell's bottom flat runs at y 30 to 32, its pins at y -1 to 1
    draw_spiral(cell, 2, 2.1, 15.48, 1, lead=32.0, origin=(0.0, centre), marker=False)
    cell.shapes(layer(cell, "IND")).insert(db.Region(pcell.begin_shapes_rec(layer(cell, "IND"))))
    for name, x in (("LA", -2.05), ("LB", 2.05)):
        cell.shapes(layer(cell, "IND.text")).insert(db.DText(name, db.DTrans(db.DVector(x, 0.0))))
    metal = layer(cell, "TopMetal2")
    kit_metal = db.Region(pcell.begin_shapes_rec(metal)).merged()
    own_metal = db.Region(cell.shapes(metal)).merged()
    return write(layout, folder, "kit_as_paths"), kit_metal, own_metal


def test_kit_pcell_redrawn_as_paths(tmp_path):
    path, kit_metal, own_metal = kit_as_paths(tmp_path)
    assert (kit_metal ^ own_metal).area() * 1e-6 < 0.5  # um2, slivers of grid rounding
    assert kit_metal.area() * 1e-6 == pytest.approx(235.8, abs=0.1)


def test_kit_pcell_polygons_are_refused(tmp_path):
    layout = kit.new_layout()
    top = layout.create_cell("kit")
    pcell = kit.device(layout, "inductor2", w="2u", s="2.1u", d="15.48u", nr_r=1)
    top.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
    with pytest.raises(InductorError, match="not PATH elements"):
        inductor_model.partial_inductance(write(layout, tmp_path, "kit"))


@pytest.mark.xfail(strict=True, reason="the kit's one-turn PCell keeps 31 um of leads inside its IND marker, "
                   "which the current sheet leaves out, on a 2 um TopMetal2 line 3 um thick, whose thickness "
                   "it ignores: 41.4 pH from the paths against 35.2 pH, 17.6 %")
def test_kit_pcell_agrees_within_ten_percent(tmp_path):
    path, _, _ = kit_as_paths(tmp_path)
    sheet = inductor_model.current_sheet_inductance(2 * UM, 2.1 * UM, 15.48 * UM, 1)
    inductor_model.check_agreement([("inductor2 PCell", sheet, inductor_model.partial_inductance(path, "kit_as_paths"))])


def test_kit_pcell_figures(tmp_path):
    path, _, _ = kit_as_paths(tmp_path)
    assert inductor_model.partial_inductance(path, "kit_as_paths") == pytest.approx(41.4 * PH, abs=0.1 * PH)


# READER FAILURES

def test_missing_gds_fails(tmp_path):
    with pytest.raises(InductorError, match="no such GDS file"):
        inductor_model.partial_inductance(tmp_path / "nothing.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"spiral" * 20)
    with pytest.raises(InductorError, match="not a readable GDS"):
        inductor_model.partial_inductance(path)


def test_cell_without_marker_fails(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("bare")
    cell.shapes(layer(cell, "TopMetal2")).insert(db.DPath([db.DPoint(0, 0), db.DPoint(50, 0)], 2.0))
    with pytest.raises(InductorError, match="no IND marker"):
        inductor_model.partial_inductance(write(layout, tmp_path, "bare"))


def broken(cell, how):
    if how == "via":
        cell.shapes(layer(cell, "TopVia2")).clear()
    elif how == "gap":
        shapes = cell.shapes(layer(cell, "TopMetal2"))
        crossing = next(shape for shape in shapes.each() if shape.is_path() and shape.path.num_points() == 4)
        shapes.erase(crossing)
    elif how == "label":
        texts = cell.shapes(layer(cell, "IND.text"))
        texts.erase(next(shape for shape in texts.each() if shape.text_string == "LB"))
    elif how == "stray":
        cell.shapes(layer(cell, "TopMetal2")).insert(db.DPath([db.DPoint(-5, 0), db.DPoint(5, 0)], 2.0))
    elif how == "moved":
        texts = cell.shapes(layer(cell, "IND.text"))
        label = next(shape for shape in texts.each() if shape.text_string == "LB")
        texts.replace(label, db.DText("LB", db.DTrans(db.DVector(0.0, 27.0))))


@pytest.mark.parametrize("how, message", [
    ("via", "not at LB"),
    ("gap", "not at LB"),
    ("label", "no LB label"),
    ("stray", "not on the path from LA to LB"),
    ("moved", "not at LB"),
])
def test_winding_that_does_not_run_from_la_to_lb_fails(tmp_path, how, message):
    layout = db.Layout()
    cell = layout.create_cell("spiral")
    draw_spiral(cell, 4, 2, 40, 3, lead=5.0)
    broken(cell, how)
    with pytest.raises(InductorError, match=message):
        inductor_model.partial_inductance(write(layout, tmp_path, "spiral"))


def test_path_order_in_the_file_does_not_matter(tmp_path):
    ordered = inductor_model.partial_inductance(spiral_gds(tmp_path, "ordered", 4, 2, 40, 3, 5.0))
    shuffled = inductor_model.partial_inductance(spiral_gds(tmp_path, "shuffled", 4, 2, 40, 3, 5.0, shuffle=7))
    assert shuffled == pytest.approx(ordered, rel=1e-12, abs=0)


@pytest.mark.parametrize("w, s, d, turns", [
    (-2 * UM, 2 * UM, 40 * UM, 2),
    (2 * UM, 2 * UM, 40 * UM, 0),
    (2 * UM, 2 * UM, "40u", 2),
    (2 * UM, 2 * UM, 40 * UM, 1.5),
    (2 * UM, float("nan"), 40 * UM, 2),
    (2.0, 2.0, 40.0, 2),
], ids=["negative_w", "zero_turns", "text", "half_turn", "nan", "micrometres"])
def test_garbled_parameters_fail(w, s, d, turns):
    with pytest.raises(InductorError):
        inductor_model.current_sheet_inductance(w, s, d, turns)
    with pytest.raises(InductorError):
        inductor_model.model(w, s, d, turns)


# AGREEMENT

def test_agreement_limit_with_one_case_just_past_it():
    assert inductor_model.check_agreement([("inside", 100 * PH, 90.1 * PH)])[1] == "inside"
    with pytest.raises(InductorError, match="past: the two inductances differ by 10.1 %"):
        inductor_model.check_agreement([("inside", 100 * PH, 90.1 * PH), ("past", 100 * PH, 110.1 * PH)])


def test_agreement_on_layouts_with_one_just_past_the_limit(tmp_path):
    # A wide single turn whose paths come out 10.3 % under the current sheet with short leads,
    # and within it once 6 um leads add their inductance.
    sheet = inductor_model.current_sheet_inductance(10 * UM, 2.1 * UM, 100 * UM, 1)
    rows = []
    for name, lead in (("long_leads", 6.0), ("short_leads", 2.0)):
        path = spiral_gds(tmp_path, name, 10, 2.1, 100, 1, lead)
        rows.append((name, sheet, inductor_model.partial_inductance(path)))
    inside = inductor_model.relative_difference(*rows[0][1:])
    past = inductor_model.relative_difference(*rows[1][1:])
    assert 0.09 < inside < 0.10 < past < 0.105
    inductor_model.check_agreement(rows[:1])
    with pytest.raises(InductorError, match="short_leads"):
        inductor_model.check_agreement(rows)
    with pytest.raises(InductorError, match="short_leads"):
        inductor_model.check_agreement(rows[::-1])


def test_agreement_picks_the_worst_in_either_order():
    rows = [("small", 100 * PH, 104 * PH), ("large", 500 * PH, 460 * PH), ("middle", 300 * PH, 285 * PH)]
    for order in (rows, rows[::-1]):
        worst, name = inductor_model.agreement(order)
        assert name == "large"
        assert worst == pytest.approx(0.08)


def test_agreement_of_nothing_fails():
    with pytest.raises(InductorError, match="no spirals"):
        inductor_model.agreement([])
    with pytest.raises(InductorError, match="not a positive number"):
        inductor_model.agreement([("bad", 100 * PH, float("nan"))])


# SHIPPED SPIRALS

@pytest.fixture(scope="module")
def shipped(tmp_path_factory):
    if not SHIPPED:
        pytest.fail("no spiral design files in cells/spiral")
    return build_cells(tmp_path_factory.mktemp("spirals"), *SHIPPED) / "gds"


def test_shipped_spirals_agree_within_ten_percent(shipped):
    rows = []
    for path in SHIPPED:
        spiral = inductor_model.load_spiral(path)
        sheet = inductor_model.current_sheet_inductance(*spiral.metres())
        rows.append((spiral.cell, sheet, inductor_model.partial_inductance(shipped / f"{spiral.cell}.gds")))
    worst, name = inductor_model.check_agreement(rows)
    print(f"worst {100 * worst:.1f} % on {name}")


def test_shipped_table_is_current(shipped):
    table = ROOT / "doc" / "spiral_table.txt"
    lines = table.read_text().splitlines()
    command = lines[0].removeprefix("# generated by python3 -m phenix_tiles.inductor_model ").split()
    assert command[0] == "table"
    designs = [ROOT / name for name in command[1:] if name.endswith(".toml")]
    assert sorted(designs) == SHIPPED
    out = shipped.parent / "spiral_table.txt"
    assert inductor_model.main(["table", *[str(path.relative_to(ROOT)) for path in designs], "--gds", str(shipped),
                                "--out", str(out)]) == 0
    assert out.read_text().splitlines()[1:] == lines[1:]


# MODEL

def test_ladder_follows_the_shell_curve_at_the_carrier_and_its_harmonic():
    for geometry in ((2 * UM, 2.1 * UM, 15.48 * UM, 1), (7 * UM, 2 * UM, 71.5 * UM, 2), (10 * UM, 2 * UM, 60 * UM, 3)):
        values = inductor_model.model(*geometry)
        for hz in (28e9, 56e9):
            assert inductor_model.series_impedance(values, hz).real == pytest.approx(
                inductor_model.ac_resistance(*geometry, hz), rel=1e-9)
        assert inductor_model.series_impedance(values, 1e3).real == pytest.approx(values.dc_resistance, rel=1e-9)
        low = inductor_model.series_impedance(values, 1e6)
        assert low.imag / (2 * math.pi * 1e6) == pytest.approx(inductor_model.current_sheet_inductance(*geometry), rel=1e-6, abs=0)
        assert values.dc_resistance < inductor_model.series_impedance(values, 14e9).real < inductor_model.ac_resistance(
            *geometry, 28e9)


def test_dc_resistance_against_a_hand_calculation():
    # One turn of 2 um TopMetal2 round a 17.48 um centreline octagon, 8 tan(22.5) x 17.48 = 57.924 um,
    # is 28.962 squares of 11 mohm, 0.31858 ohm; at 85 C it rises by 3800 ppm/K x 58 K.
    values = inductor_model.model(2 * UM, 2.1 * UM, 15.48 * UM, 1)
    assert values.dc_resistance == pytest.approx(0.31858, rel=1e-4)
    hot = inductor_model.model(2 * UM, 2.1 * UM, 15.48 * UM, 1, temperature=85)
    assert hot.dc_resistance == pytest.approx(0.31858 * (1 + 3800e-6 * 58), rel=1e-4)


# NGSPICE

def ngspice(name: str, deck: str) -> str:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    folder = RUNS / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    shutil.copy(MODEL, folder / MODEL.name)
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    log = folder / "ngspice.log"
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=dict(os.environ, PDK=kit.KIT),
                                stdout=stream, stderr=subprocess.STDOUT, timeout=120)
    text = log.read_text()
    assert result.returncode == 0 and not re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE), \
        f"ngspice failed on {name}, see {log.relative_to(ROOT)}"
    return text


CASES = [(2, 2.1, 15.48, 1), (7, 2, 45, 1), (7, 2, 71.5, 2), (4, 2, 40, 3)]


def q_deck(title: str, cases, temperature=27.0, libraries=()) -> str:
    lines = [f"{title}", *libraries, f".include {MODEL.name}", f".temp {temperature}"]
    for index, (w, s, d, turns) in enumerate(cases):
        lines += [f"X{index} la{index} 0 0 inductor2 w={w}u s={s}u d={d}u nr_r={turns}",
                  f"I{index} 0 la{index} dc 0 ac 1"]
    lines += [".control", "set num_threads=1", "ac lin 1 28e9 28e9"]
    for index in range(len(cases)):
        lines += [f"let q{index} = imag(v(la{index})) / real(v(la{index}))", f"let r{index} = real(v(la{index}))",
                  f"print q{index} r{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def printed(text: str, name: str) -> float:
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return float(found[0])


def test_ngspice_q_against_python_at_28_ghz():
    text = ngspice("alone", q_deck("inductor2 alone, Q at 28 GHz", CASES))
    for index, case in enumerate(CASES):
        values = inductor_model.model(*(value * UM for value in case[:3]), case[3])
        assert printed(text, f"q{index}") == pytest.approx(inductor_model.quality(values), rel=1e-4)
        assert printed(text, f"r{index}") == pytest.approx(inductor_model.input_impedance(values, 28e9).real, rel=1e-4)


def test_ngspice_temperature_follows_python():
    text = ngspice("hot", q_deck("inductor2 at 85 C, Q at 28 GHz", CASES[2:3], temperature=85.0))
    values = inductor_model.model(7 * UM, 2 * UM, 71.5 * UM, 2, temperature=85.0)
    assert printed(text, "q0") == pytest.approx(inductor_model.quality(values), rel=1e-4)
    assert printed(text, "q0") < inductor_model.quality(inductor_model.model(7 * UM, 2 * UM, 71.5 * UM, 2))


def test_model_loads_beside_the_kit_models():
    libraries = [".lib cornerMOSlv.lib mos_tt", ".lib cornerHBT.lib hbt_typ", ".lib cornerRES.lib res_typ",
                 ".lib cornerCAP.lib cap_typ"]
    deck = q_deck("inductor2 beside the kit's models", CASES[:1], libraries=libraries)
    deck = deck.replace(".control", "Xr r 0 0 rppd w=0.5u l=2u m=1 b=0\nVr r 0 dc 1\n.control")
    text = ngspice("kit", deck)
    values = inductor_model.model(2 * UM, 2.1 * UM, 15.48 * UM, 1)
    assert printed(text, "q0") == pytest.approx(inductor_model.quality(values), rel=1e-4)


# TABLE

def design_file(folder: Path, name: str, w, s, d, turns) -> Path:
    path = folder / f"{name}.toml"
    path.write_text(f'cell = "{name}"\nwidth = {w}\nspacing = {s}\ninner_diameter = {d}\nturns = {turns}\n')
    return path


def test_table_names_its_command_and_the_worst_spiral_in_either_order(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "gds").mkdir()
    spirals = [("wide", 10, 2.1, 100, 1, 6.0), ("narrow", 2, 2, 30, 2, 5.0), ("three", 5, 2, 40, 3, 5.0)]
    designs = []
    for name, w, s, d, turns, lead in spirals:
        spiral_gds(tmp_path / "gds", name, w, s, d, turns, lead)
        designs.append(design_file(tmp_path, name, w, s, d, turns).name)

    for order in (designs, designs[::-1]):
        arguments = ["table", *order, "--gds", "gds", "--out", "table.txt"]
        assert inductor_model.main(arguments) == 1  # the narrow one is past the limit
        lines = Path("table.txt").read_text().splitlines()
        assert lines[0] == "# generated by python3 -m phenix_tiles.inductor_model " + " ".join(arguments)
        assert re.fullmatch(r"worst difference 1\d\.\d % \(narrow\), limit 10 %", lines[-1])
        assert [line.split()[0] for line in lines[3:-1]] == [name.removesuffix(".toml") for name in order]


def test_table_of_a_missing_cell_fails(tmp_path, capsys):
    design = design_file(tmp_path, "absent", 10, 2.1, 100, 1)
    assert inductor_model.main(["table", str(design), "--gds", str(tmp_path)]) == 1
    assert "absent.gds: no such GDS file" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    ('cell = "x"\nwidth = -7\nspacing = 2\ninner_diameter = 45\nturns = 1\n', "must be a positive length"),
    ('cell = "x"\nwidth = 7\nspacing = 2\ninner_diameter = 45\nturns = 0\n', "whole number of turns"),
    ('cell = "x"\nwidth = "7"\nspacing = 2\ninner_diameter = 45\nturns = 1\n', "not a number"),
    ('cell = "x"\nwidth = 7\nspacing = 2\nturns = 1\n', "missing key inner_diameter"),
    ('cell = "x"\nwidth = 7\nspacing = 2\ninner_diameter = [45\n', "not TOML"),
], ids=["negative", "zero_turns", "text", "missing", "garbled"])
def test_garbled_design_file_fails(tmp_path, text, message):
    path = tmp_path / "x.toml"
    path.write_text(text)
    with pytest.raises(InductorError, match=message):
        inductor_model.load_spiral(path)
