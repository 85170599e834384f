import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from phenix_tiles import kit, route, tech
from phenix_tiles.inductor_model import filament_mutual
from test_em_check import draw, label, via_array

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
MU0_OVER_2PI = 2e-7  # H/m


# LAYOUTS

@pytest.fixture
def top():
    layout = kit.new_layout()  # held here, since a cell does not keep its layout alive
    yield layout.create_cell("route_case")


def write(top, tmp_path) -> Path:
    path = tmp_path / "route_case.gds"
    top.layout().write(str(path))
    return path


def routes_of(top, tmp_path) -> route.Routes:
    layout, cell = route.read_cell(write(top, tmp_path))
    return route.trace_branches(layout, cell)


def resistor(top, x: float, p: str, n: str, stub: float = 1.0) -> None:
    """rppd 2 um wide and 1 um long at x, each end on a Metal1 stub of the given width out to its label,
    4.72 um from the middle of the end it touches."""
    device = kit.device(top.layout(), "rppd", w="2u", l="1u", b=0)
    top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(x, 0))))
    middle = x + 1.0
    draw(top, "Metal1", middle - stub / 2, 1.13, middle + stub / 2, 6.0)
    label(top, "Metal1", p, middle, 6.0)
    draw(top, "Metal1", middle - stub / 2, -5.0, middle + stub / 2, -0.13)
    label(top, "Metal1", n, middle, -5.0)


def extract(top, tmp_path, schematic: str, **options) -> route.Extraction:
    return route.extract(write(top, tmp_path), CASES / f"{schematic}.spice", **options)


# STRAIGHT BAR AND BEND

def test_straight_bar_against_the_bar_formula(top, tmp_path):
    draw(top, "TopMetal1", 0.0, -2.0, 100.0, 2.0)
    label(top, "TopMetal1", "a", 0.0, 0.0)
    label(top, "TopMetal1", "b", 100.0, 0.0)
    routes = routes_of(top, tmp_path)
    [branch] = routes.branches
    assert {branch.start, branch.end} == {"a", "b"}

    # Grover and Rosa, a bar of length l and section w x t:
    #   L = mu0 / (2 pi) l (ln(2 l / (w + t)) + 1/2 + (w + t) / (3 l))
    # TopMetal1 100 um long, 4 um wide and 2 um thick:
    #   ln(200 / 6) = 3.50656, (w + t) / (3 l) = 0.02
    #   L = 2e-7 x 100e-6 x (3.50656 + 0.5 + 0.02) = 80.53 pH
    # DC resistance at 18 mohm a square: 0.018 x 100 / 4 = 0.450 ohm, 3700 ppm/K.
    assert branch.inductance * 1e12 == pytest.approx(80.53, rel=1e-4)
    assert branch.resistance == pytest.approx(0.450, rel=1e-9)
    assert branch.tc == pytest.approx(3700e-6)
    assert branch.rule == "ladder"
    assert branch.series_inductance + branch.skin[1] == pytest.approx(branch.inductance, rel=1e-9, abs=0)


def test_bend_is_two_bars_without_a_mutual_term(top, tmp_path):
    draw(top, "TopMetal1", 0.0, -2.0, 52.0, 2.0)
    draw(top, "TopMetal1", 48.0, -2.0, 52.0, 50.0)
    label(top, "TopMetal1", "a", 0.0, 0.0)
    label(top, "TopMetal1", "b", 50.0, 50.0)
    [branch] = routes_of(top, tmp_path).branches
    lengths = sorted(round(piece.length * 1e6, 6) for piece in branch.pieces)
    assert lengths == [48.0, 50.0]  # to the middle of the edge the two rectangles share

    # Perpendicular filaments have no mutual inductance, so L is the sum of the two bars:
    #   50 um: 2e-7 x 50e-6 x (ln(100 / 6) + 0.5 + 6 / 150) = 2e-7 x 50e-6 x 3.35341 = 33.534 pH
    #   48 um: 2e-7 x 48e-6 x (ln(96 / 6) + 0.5 + 6 / 144) = 2e-7 x 48e-6 x 3.31425 = 31.817 pH
    first, second = branch.pieces
    assert filament_mutual(first.start, first.end, second.start, second.end)[0] == 0.0
    assert branch.inductance * 1e12 == pytest.approx(33.534 + 31.817, rel=1e-4)
    assert branch.resistance == pytest.approx(0.018 * 98 / 4)


# RESISTANCE AND THE SKIN LADDER

def test_via_branch_has_no_ladder_and_no_coefficient(top, tmp_path):
    # Metal1 to Metal2 through 3 x 3 Via1 cuts: 9 ohm a cut over 9 cuts, no skin rise, no coefficient.
    draw(top, "Metal1", 0.0, 0.0, 2.0, 2.0)
    draw(top, "Metal2", 0.0, 0.0, 2.0, 2.0)
    via_array(top, "Via1", 1.0, 1.0, 3, 3)
    label(top, "Metal1", "a", 1.0, 1.0)
    label(top, "Metal2", "b", 1.0, 1.0)
    [branch] = routes_of(top, tmp_path).branches
    assert branch.resistance == pytest.approx(1.0)
    assert branch.tc == 0.0
    assert branch.rule == "negligible" and branch.skin is None


def bar_piece(ac: tuple[float, float]) -> route.Piece:
    """Metal2 10 um long and 1 um wide at 1 ohm DC, with the given resistance at the carrier and twice it."""
    return route.Piece("Metal2", np.zeros(3), np.array([10e-6, 0, 0]), 1e-6, 0.49e-6, 1.0, 3500e-6, ac, 0,
                       (0, 0, 10e-6, 1e-6))


@pytest.mark.parametrize("rise, rule", [(0.0099, "negligible"), (0.0101, "ladder")])
def test_ladder_starts_at_a_rise_of_one_percent(rise, rule):
    # The rise at twice the carrier is 2.5 times the one at the carrier, which the ladder follows.
    branch = route.Branch("1", "n", "a", "b", [bar_piece((1 + rise, 1 + 2.5 * rise))])
    route.branch_values(branch)
    assert branch.rule == rule
    assert (branch.skin is None) == (rule == "negligible")
    assert branch.series_resistance == 1.0
    assert branch.impedance(28e9).real == pytest.approx(1 + rise if branch.skin else 1.0, rel=1e-9)


def test_rise_the_ladder_cannot_follow_takes_the_carrier_resistance():
    # A rise four times as large at twice the carrier is more than one pole gives.
    branch = route.Branch("1", "n", "a", "b", [bar_piece((1.1, 1.4))])
    route.branch_values(branch)
    assert branch.rule == "unfitted"
    assert branch.series_resistance == pytest.approx(1.1)
    assert branch.impedance(28e9).real == pytest.approx(1.1)


# LARGEST BRANCHES

@pytest.mark.parametrize("long_first", [True, False])
def test_largest_l_and_largest_r_in_either_order(top, tmp_path, long_first):
    # TopMetal1 bars, 2 um thick:
    #   80 x 4 um: L = 2e-7 x 80e-6 x (ln(160 / 6) + 0.5 + 6 / 240) = 60.93 pH, R = 0.018 x 80 / 4 = 0.36 ohm
    #   60 x 2 um: L = 2e-7 x 60e-6 x (ln(120 / 4) + 0.5 + 4 / 180) = 47.08 pH, R = 0.018 x 60 / 2 = 0.54 ohm
    bars = [("long", 80.0, 4.0), ("narrow", 60.0, 2.0)]
    for row, (name, length, width) in enumerate(bars if long_first else bars[::-1]):
        y = 20.0 * row
        draw(top, "TopMetal1", 0.0, y - width / 2, length, y + width / 2)
        label(top, "TopMetal1", f"{name}_a", 0.0, y)
        label(top, "TopMetal1", f"{name}_b", length, y)
    branches = routes_of(top, tmp_path).branches
    for listed in (branches, branches[::-1]):
        largest_l, largest_r = route.largest(listed)
        assert largest_l.net == "long_a, long_b"
        assert (largest_l.inductance * 1e12, largest_l.resistance) == pytest.approx((60.93, 0.36), rel=1e-3)
        assert largest_r.net == "narrow_a, narrow_b"
        assert (largest_r.inductance * 1e12, largest_r.resistance) == pytest.approx((47.08, 0.54), rel=1e-3)


# CLOSE PARALLEL PIECES

def grover_mutual(length: float, distance: float) -> float:
    """Grover's mutual inductance of two parallel filaments of equal length side by side."""
    ratio = length / distance
    return MU0_OVER_2PI * length * (math.log(ratio + math.sqrt(1 + ratio ** 2)) - math.sqrt(1 + 1 / ratio ** 2)
                                    + 1 / ratio)


def mean_distance(width: float, thickness: float, apart: float) -> float:
    """Geometric mean distance of two equal rectangular sections side by side, by Gauss-Legendre quadrature."""
    points, weights = np.polynomial.legendre.leggauss(24)
    x, z = points * width / 2, points * thickness / 2
    x1, z1, x2, z2 = np.meshgrid(x, z, x + apart, z, indexing="ij")
    weight = np.einsum("i,j,k,l->ijkl", weights, weights, weights, weights) / 16
    return math.exp(float(np.sum(weight * np.log(np.hypot(x2 - x1, z2 - z1)))))


def parallel_pair(top, tmp_path, width: float, apart: float, length: float) -> tuple[float, float]:
    """Mutual term in pH the extractor gives two TopMetal1 bars this far apart centre to centre, and the one
    of their centrelines, both with the bars' currents in one direction."""
    for row, y in enumerate((0.0, apart)):
        draw(top, "TopMetal1", 0.0, y - width / 2, length, y + width / 2)
        label(top, "TopMetal1", f"a{row}", 0.0, y)
        label(top, "TopMetal1", f"b{row}", length, y)
    branches = routes_of(top, tmp_path).branches
    first, second = (branch.pieces[0] for branch in branches)
    sense = np.sign(np.dot(first.end - first.start, second.end - second.start))
    centreline = filament_mutual(first.start, first.end, second.start, second.end)[0]
    return sense * route.inductance_matrix(branches)[0, 1] * 1e12, sense * centreline * 1e12


def test_wide_bars_against_grover_with_the_geometric_mean_distance(top, tmp_path):
    # TopMetal1 bars 10 um wide, 2 um thick and 100 um long, 2 um apart edge to edge, so 12 um
    # between centrelines, within the filament grid's 3 x 10 um. The sections' geometric mean
    # distance is 11.243 um, and Grover's formula at that distance gives
    #   M = 2e-7 x 100e-6 x (ln(8.894 + 8.950) - 1.0063 + 0.1124) = 39.76 pH
    # One filament on each centreline gives 38.60 pH, 2.9 % low.
    grid, centreline = parallel_pair(top, tmp_path, 10.0, 12.0, 100.0)
    distance = mean_distance(10e-6, 2e-6, 12e-6)
    assert distance == pytest.approx(11.243e-6, rel=1e-4)
    assert grover_mutual(100e-6, distance) * 1e12 == pytest.approx(39.76, rel=1e-3)
    assert grid == pytest.approx(grover_mutual(100e-6, distance) * 1e12, rel=0.01)
    assert centreline == pytest.approx(38.60, rel=1e-3)


@pytest.mark.parametrize("apart, inside", [(11.96, True), (12.04, False)])
def test_filament_grid_ends_at_three_section_sizes(top, tmp_path, apart, inside):
    # TopMetal1 bars 4 um wide and 100 um long, just either side of 3 x 4 um between centrelines.
    # The grid follows Grover's formula at the geometric mean distance, which lies 0.3 % above
    # the centrelines' value here, and past the limit the centrelines alone are taken.
    grid, centreline = parallel_pair(top, tmp_path, 4.0, apart, 100.0)
    if inside:
        distance = mean_distance(4e-6, 2e-6, apart * 1e-6)
        assert grid == pytest.approx(grover_mutual(100e-6, distance) * 1e12, rel=1e-3)
        assert grid > centreline * 1.003
    else:
        assert grid == pytest.approx(centreline, rel=1e-12)


# MUTUAL RULE

@pytest.mark.parametrize("gap, kept", [(5.995, True), (6.005, False)])
@pytest.mark.parametrize("wide_first", [True, False])
def test_parallel_branches_within_three_widths(top, tmp_path, gap, kept, wide_first):
    # TopMetal1 bars 2 um and 1 um wide: the wider gives a reach of 6 um, edge to edge.
    widths = (2.0, 1.0) if wide_first else (1.0, 2.0)
    bottom = 0.0
    for row, width in enumerate(widths):
        draw(top, "TopMetal1", 0.0, bottom, 50.0, bottom + width)
        label(top, "TopMetal1", f"a{row}", 0.0, bottom + width / 2)
        label(top, "TopMetal1", f"b{row}", 50.0, bottom + width / 2)
        bottom += width + gap
    branches = routes_of(top, tmp_path).branches
    assert len(branches) == 2
    first, second = branches[0].pieces[0], branches[1].pieces[0]
    assert route.keep_mutual(first, second) is kept
    assert bool(route.mutual_kept(branches)[0, 1]) is kept


def test_named_pairs_join_one_group(top, tmp_path):
    # Three 1 um bars 2.5 um apart: the rule names the first with the second and the second with
    # the third, 3 um of reach each. The first and third are 5.5 um apart and share their group.
    # A fourth bar 20 um further is named with none and keeps no term.
    for row, bottom in enumerate((0.0, 3.5, 7.0, 28.0)):
        draw(top, "TopMetal1", 0.0, bottom, 50.0, bottom + 1.0)
        label(top, "TopMetal1", f"a{row}", 0.0, bottom + 0.5)
        label(top, "TopMetal1", f"b{row}", 50.0, bottom + 0.5)
    branches = routes_of(top, tmp_path).branches
    order = sorted(range(4), key=lambda index: branches[index].pieces[0].start[1])
    named = route.named_pairs(branches)[np.ix_(order, order)]
    kept = route.mutual_kept(branches)[np.ix_(order, order)]
    assert named[0, 1] and named[1, 2] and not named[0, 2]
    assert kept[0, 1] and kept[1, 2] and kept[0, 2]
    assert not kept[3].any() and not kept[:, 3].any()


def test_rule_needs_overlap_along_the_axis(top, tmp_path):
    # Two bars on one line, end to end: parallel and close, but side by side along no length.
    draw(top, "TopMetal1", 0.0, 0.0, 20.0, 2.0)
    draw(top, "TopMetal1", 21.0, 0.0, 41.0, 2.0)
    for name, x in (("a0", 0.0), ("b0", 20.0), ("a1", 21.0), ("b1", 41.0)):
        label(top, "TopMetal1", name, x, 1.0)
    branches = routes_of(top, tmp_path).branches
    assert not route.keep_mutual(branches[0].pieces[0], branches[1].pieces[0])


def test_matrix_not_positive_definite_fails():
    with pytest.raises(route.RouteError, match="not positive definite: least eigenvalue -1 pH, mostly on branches"):
        route.check_positive_definite(np.array([[1.0, 2.0], [2.0, 1.0]]) * 1e-12, ["1", "2"])
    assert route.check_positive_definite(np.array([[2.0, 1.0], [1.0, 2.0]]) * 1e-12, ["1", "2"]) * 1e12 == \
        pytest.approx(1.0)


@pytest.mark.parametrize("mutual, least", [(1.0 - 1e-6, 1e-6), (1.0 + 1e-6, -1e-6)])
def test_positive_definite_limit_at_zero(mutual, least):
    # 1 pH on the diagonal and the mutual term beside it: the least eigenvalue is 1 pH less the mutual term.
    matrix = np.array([[1.0, mutual], [mutual, 1.0]]) * 1e-12
    if least > 0:
        assert route.check_positive_definite(matrix, ["1", "2"]) * 1e12 == pytest.approx(least, rel=1e-6, abs=0)
    else:
        with pytest.raises(route.RouteError, match=r"least eigenvalue -1e-06 pH, mostly on branches"):
            route.check_positive_definite(matrix, ["1", "2"])


def test_singular_matrix_fails_and_names_its_branch():
    with pytest.raises(route.RouteError, match=r"least eigenvalue 0 pH, mostly on branches 2, "):
        route.check_positive_definite(np.diag([1.0, 0.0, 2.0]) * 1e-12, ["1", "2", "3"])


@pytest.mark.parametrize("matrix, message", [
    (np.array([[1.0, np.nan], [np.nan, 1.0]]) * 1e-12, "not a finite square matrix"),
    (np.array([[1.0, np.inf], [np.inf, 1.0]]) * 1e-12, "not a finite square matrix"),
    (np.ones((2, 3)) * 1e-12, "not a finite square matrix"),
    (np.array([[1.0, 0.5], [0.4, 1.0]]) * 1e-12, "not symmetric"),
])
def test_garbled_matrix_fails(matrix, message):
    with pytest.raises(route.RouteError, match=message):
        route.check_positive_definite(matrix, ["1", "2"])


# NETLIST OF A DRAWN CELL

def test_drawn_cell_netlist_against_a_hand_value(top, tmp_path, capsys):
    resistor(top, 0.0, "p", "n")
    path = write(top, tmp_path)
    assert route.main([str(path), str(CASES / "route_rppd.spice"), "--out", str(tmp_path / "out")]) == 0
    netlist = (tmp_path / "out" / "route_case.spice").read_text()
    assert netlist.splitlines()[0] == f"* generated by phenix_tiles.route from {path}"
    assert ".subckt route_case p n" in netlist
    device = re.search(r"^XR1 (\S+) (\S+) sub! rppd w=2e-6 l=1e-6 m=1 b=0$", netlist, re.MULTILINE)
    assert device and {device.group(1), device.group(2)} == {"p_1", "n_1"}

    # Each stub runs 4.72 um from its label to the middle of the rppd end it touches:
    #   R = 0.11 x 4.72 / 1 = 0.5192 ohm at 3400 ppm/K
    #   L = 2e-7 x 4.72e-6 x (ln(9.44 / 1.42) + 0.5 + 1.42 / 14.16) = 2e-7 x 4.72e-6 x 2.49458 = 2.355 pH
    lines = {line.split()[0]: line.split() for line in netlist.splitlines() if re.match(r"^(R|L|RS|LS)\d", line)}
    for branch in ("1", "2"):
        resistance = lines[f"R{branch}"]
        assert float(resistance[3]) == pytest.approx(0.5192, rel=1e-5)
        assert resistance[4] == "tc1=0.0034"
        inductance = float(lines[f"L{branch}"][3]) + float(lines.get(f"LS{branch}", [0, 0, 0, 0])[3])
        assert inductance * 1e12 == pytest.approx(2.355, rel=1e-3)
    assert "route_case 2 branches" in capsys.readouterr().out


def test_mutual_sign_follows_the_branch_directions(top, tmp_path):
    # The upper stubs of two rppd 3.5 um apart run side by side, 1 um wide and 2.5 um apart edge to
    # edge, so their centrelines lie 3.5 um apart, past the filament grid's 3 x 1 um. Each runs
    # 4.72 um, and Grover's formula for two filaments gives
    #   M = 2e-7 x 4.72e-6 x (ln(1.3486 + 1.6789) - 1.2449 + 0.7415) = 0.5705 pH
    # The netlist writes it as K times the root of the two series L.
    resistor(top, 0.0, "p1", "n1")
    resistor(top, 3.5, "p2", "n2")
    extraction = extract(top, tmp_path, "route_pair")
    netlist = route.netlist(extraction)
    couplings = {tuple(line.split()[1:3]): float(line.split()[3]) for line in netlist.splitlines()
                 if line.startswith("K")}
    inductances = {line.split()[0]: float(line.split()[3]) for line in netlist.splitlines()
                   if re.match(r"^L\d+ ", line)}
    upper = [branch for branch in extraction.branches if {"p1", "p2"} & {branch.start, branch.end}]
    assert len(upper) == 2
    first, second = upper
    value = couplings[(f"L{first.name}", f"L{second.name}")]
    directions = [-1.0 if branch.start.startswith("p") else 1.0 for branch in upper]  # label above the pin
    assert np.sign(value) == directions[0] * directions[1]
    mutual = abs(value) * math.sqrt(inductances[f"L{first.name}"] * inductances[f"L{second.name}"]) * 1e12
    assert mutual == pytest.approx(0.5705, rel=1e-3)
    assert mutual == pytest.approx(grover_mutual(4.72e-6, 3.5e-6) * 1e12, rel=1e-5)


def test_every_mutual_term_on_request(top, tmp_path):
    resistor(top, 0.0, "p1", "n1")
    resistor(top, 3.0, "p2", "n2")
    kept = extract(top, tmp_path, "route_pair")
    every = extract(top, tmp_path, "route_pair", mutual="all")
    assert np.count_nonzero(np.triu(every.kept, 1)) > np.count_nonzero(np.triu(kept.kept, 1)) > 0
    assert np.array_equal(kept.full, every.full)


def test_no_mutual_term_on_request(top, tmp_path):
    resistor(top, 0.0, "p1", "n1")
    resistor(top, 3.0, "p2", "n2")
    none = extract(top, tmp_path, "route_pair", mutual="none")
    assert not none.kept.any()
    assert not any(line.startswith("K") for line in route.netlist(none).splitlines())
    with pytest.raises(route.RouteError, match="not kept, all or none"):
        extract(top, tmp_path, "route_pair", mutual="some")


# ERRORS

def test_missing_gds_fails(tmp_path, capsys):
    assert route.main([str(tmp_path / "absent.gds"), str(CASES / "route_rppd.spice"), "--out", str(tmp_path)]) == 1
    assert capsys.readouterr().out.strip() == f"route: no such file {tmp_path / 'absent.gds'}"


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is no stream")
    assert route.main([str(path), str(CASES / "route_rppd.spice"), "--out", str(tmp_path)]) == 1
    assert capsys.readouterr().out.startswith(f"route: cannot read {path}")


def test_gds_without_the_cell_fails(top, tmp_path):
    resistor(top, 0.0, "p", "n")
    with pytest.raises(route.RouteError, match="has no cell other_case"):
        route.extract(write(top, tmp_path), CASES / "route_rppd.spice", cell="other_case")


@pytest.mark.parametrize("schematic, message", [
    ("route_absent", "no such schematic"),
    ("route_garbled", "line 4: 'R2 p n 1k' is not an instance of the subcircuit"),
    ("route_rppd_wide", "does not match .*rppd w=2 l=1: 1 in the layout, 0 in the schematic; "
                        "rppd w=3 l=1: 0 in the layout, 1 in the schematic"),
    ("route_rppd_port", "port q has no label in the layout"),
])
def test_bad_schematic_fails(top, tmp_path, schematic, message):
    resistor(top, 0.0, "p", "n")
    with pytest.raises(route.RouteError, match=message):
        extract(top, tmp_path, schematic)


def test_route_it_cannot_trace_fails(top, tmp_path):
    resistor(top, 0.0, "p", "n")
    draw(top, "Via2", 0.905, 3.405, 1.095, 3.595)
    with pytest.raises(route.RouteError, match=r"cannot trace route_case: Via2 cut with no Metal2 of the top "
                                               r"cell under it at \(0.905, 3.405\)"):
        extract(top, tmp_path, "route_rppd")


def test_pin_it_cannot_place_fails(top, tmp_path):
    resistor(top, 0.0, "p", "n")
    for shape in list(top.shapes(top.layout().layer(*tech.LAYERS["Metal1"])).each()):
        if shape.dbbox().bottom < 0:
            shape.delete()
    draw(top, "Metal1", 0.5, -5.0, 1.5, -1.0)  # stops short of the rppd end
    with pytest.raises(route.RouteError, match=r"cannot place the rppd.ends pin at \(1, -0.28\): it touches no "
                                               "Metal1 of the top cell"):
        extract(top, tmp_path, "route_rppd")


def test_port_on_two_nets_fails(top, tmp_path):
    resistor(top, 0.0, "p", "n")
    draw(top, "Metal1", 10.0, 0.0, 11.0, 5.0)
    label(top, "Metal1", "p", 10.5, 5.0)
    with pytest.raises(route.RouteError, match="port p labels 2 nets that do not connect"):
        extract(top, tmp_path, "route_rppd")


def test_spiral_is_refused(tmp_path):
    from helpers import build_cells
    built = build_cells(tmp_path / "build", ROOT / "cells" / "spiral" / "spiral_100p.toml")
    with pytest.raises(route.RouteError, match="spiral_100p holds a spiral"):
        route.extract(built / "gds" / "spiral_100p.gds", built / "schematic" / "spiral_100p.spice")


# A SMALL REAL CELL

def run_ngspice(folder: Path, deck: str) -> str:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    (folder / "run.sp").write_text(deck)
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=dict(os.environ, PDK=kit.KIT),
                            capture_output=True, text=True, timeout=120)
    text = result.stdout + result.stderr
    assert result.returncode == 0 and not re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE), text
    return text


@pytest.fixture(scope="module")
def small_array(tmp_path_factory) -> tuple[Path, Path, Path]:
    """hbt_array_4's GDS and schematic, and the folder its route netlist and report are written to."""
    from helpers import build_cells
    folder = tmp_path_factory.mktemp("array")
    built = build_cells(folder / "build", CASES / "hbt_array_4.toml")
    gds, schematic = built / "gds" / "hbt_array_4.gds", built / "schematic" / "hbt_array_4.spice"
    assert route.main([str(gds), str(schematic), "--out", str(folder / "route")]) == 0
    return gds, schematic, folder / "route"


def test_real_cell_netlist_runs_in_ngspice(small_array, tmp_path):
    gds, schematic, out = small_array
    netlist = (out / "hbt_array_4.spice").read_text()
    ports = re.search(r"^\.subckt hbt_array_4 (.*)$", schematic.read_text(), re.MULTILINE).group(1).split()
    assert re.search(r"^\.subckt hbt_array_4 (.*)$", netlist, re.MULTILINE).group(1).split() == ports
    assert "emitter feed series resistance at 28 GHz" in (out / "hbt_array_4.txt").read_text()

    # Operating point. The bench names its nodes apart from the ports, since ngspice reads a node
    # gnd as ground.
    bias = {"c": 1.5, "b": 0.85}
    sources = "\n".join(f"V{port} bench_{port} 0 dc {bias.get(port, 0.0)}" for port in ports)
    deck = (f"route netlist of hbt_array_4\n.lib cornerHBT.lib hbt_typ\n.lib cornerRES.lib res_typ\n"
            f".lib cornerCAP.lib cap_typ\n.include {out / 'hbt_array_4.spice'}\n"
            f"X1 {' '.join('bench_' + port for port in ports)} hbt_array_4\n{sources}\n"
            ".control\nset num_threads=1\nop\nprint i(vc)\n.endc\n.end\n")
    text = run_ngspice(tmp_path, deck)
    collector = float(re.search(r"^i\(vc\) = (\S+)", text, re.MULTILINE).group(1))
    assert -20e-3 < collector < -0.1e-3  # four units of two emitters drawing collector current

    # The longest branch of one straight metal piece, against the bar formula and the sheet
    # resistance for the width the drawn metal has there.
    extraction = route.extract(gds, schematic)
    single = [branch for branch in extraction.branches
              if len(branch.pieces) == 1 and branch.pieces[0].layer in tech.METALS]
    branch = max(single, key=lambda item: item.pieces[0].length)
    piece = branch.pieces[0]
    length, width = piece.length, piece.width
    thickness = tech.METAL_THICKNESS_UM[piece.layer] * 1e-6
    middle = (piece.start + piece.end) / 2 * 1e6
    layout = db.Layout()
    layout.read(str(gds))
    # Only the top cell's own metal is route; a device's plate under it is the device's.
    metal = db.Region(layout.top_cell().shapes(layout.layer(*tech.LAYERS[piece.layer]))).merged()
    # a short cut across the piece, since the same net's trunk in the other row lies 15 um away
    across = db.DBox(middle[0] - 2, middle[1], middle[0] + 2, middle[1]) if piece.axis == 1 else \
        db.DBox(middle[0], middle[1] - 2, middle[0], middle[1] + 2)
    centre = db.DPoint(middle[0], middle[1]).to_itype(layout.dbu)
    metal = metal.interacting(db.Region(db.Box(centre, centre).enlarged(1, 1)))
    drawn = (db.Edges([db.Edge(across.to_itype(layout.dbu).p1, across.to_itype(layout.dbu).p2)]) & metal)
    assert drawn.length() * layout.dbu == pytest.approx(width * 1e6, abs=0.01)

    section = width + thickness
    hand_l = MU0_OVER_2PI * length * (np.log(2 * length / section) + 0.5 + section / (3 * length))
    hand_r = tech.SHEET_OHM[piece.layer] * length / width
    lines = {line.split()[0]: line.split() for line in netlist.splitlines()}
    written_l = float(lines[f"L{branch.name}"][3]) + float(lines.get(f"LS{branch.name}", [0, 0, 0, 0])[3])
    assert float(lines[f"R{branch.name}"][3]) == pytest.approx(hand_r, rel=1e-5)
    assert written_l == pytest.approx(hand_l, rel=1e-5, abs=0)

    # The report's impedance from erf to its device pins, against ngspice on the erf net's own
    # lines of the netlist with those pins grounded.
    [erf] = [net for net in extraction.nets if net.port == "erf"]
    names = {extraction.branches[index].name for index in erf.branches}
    own = [line for line in netlist.splitlines()
           if re.match(r"^(R|L|RS|LS)(\d+) ", line) and re.match(r"^[A-Z]+(\d+)", line).group(1) in names
           or line.startswith("K") and {part[1:] for part in line.split()[1:3]} <= names]
    grounds = "\n".join(f"Vpin{number} {node} 0 dc 0" for number, node in enumerate(sorted({n for _, n in erf.pins})))
    deck = (f"erf net of hbt_array_4\n" + "\n".join(own) + f"\n{grounds}\nVin erf 0 dc 0 ac 1\n"
            ".control\nset num_threads=1\nac lin 1 28e9 28e9\nlet z = 1 / (-i(Vin))\nprint real(z) imag(z)\n"
            ".endc\n.end\n")
    (tmp_path / "erf").mkdir()
    text = run_ngspice(tmp_path / "erf", deck)
    simulated = complex(float(re.search(r"^real\(z\) = (\S+)", text, re.MULTILINE).group(1)),
                        float(re.search(r"^imag\(z\) = (\S+)", text, re.MULTILINE).group(1)))
    solved = route.port_impedance(extraction, erf, extraction.matrix)
    assert abs(simulated - solved) < 1e-4 * abs(solved)


FEED = re.compile(r"^emitter feed series resistance at 28 GHz: (\S+) ohm \(erf to (\d+) feed MIMs (\S+), emitter nets "
                  r"in parallel (\S+)\), (\S+) to (\S+) % of the 3 to 4 ohm CB input$", re.MULTILINE)


def test_emitter_feed_resistance_against_ngspice(small_array, tmp_path):
    # The report ties the feed MIMs' top plates together at the end of the erf net and puts the
    # emitter nets behind them in parallel, each from its MIM's bottom plate to its npn13G2 emitter.
    # The deck builds the same path from the netlist's own lines, with the MIMs shorted and every
    # emitter grounded, and drives the whole feed, the erf net alone and the emitter nets alone.
    # The report takes each net on its own, so the deck keeps only the mutual terms within one net.
    _, _, out = small_array
    netlist = (out / "hbt_array_4.spice").read_text().splitlines()

    # route lines by net
    sections, current = {}, None
    for line in netlist:
        if line.startswith("* net "):
            current = sections.setdefault(line[len("* net "):], [])
        elif line.startswith(("*", ".")):
            current = None
        elif current is not None:
            current.append(line)
    net_of = {re.match(r"^[A-Z]+(\d+) ", line).group(1): name for name, lines in sections.items() for line in lines}
    nodes = {name: {node for line in lines for node in line.split()[1:3]} for name, lines in sections.items()}

    # feed MIMs and emitters
    feeds = [line.split()[1:3] for line in netlist if line.startswith("XC") and line.split()[1] in nodes["erf"]]
    emitter_nets = [name for name in sections if any(bottom in nodes[name] for _, bottom in feeds)]
    emitters = [line.split()[3] for line in netlist if line.startswith("XQ")]
    assert len(feeds) == len(emitter_nets) == len(emitters) == 4
    assert all(any(node in nodes[name] for name in emitter_nets) for node in emitters)

    path = ["erf"] + emitter_nets
    lines = [line for name in path for line in sections[name]]
    for line in netlist:
        if line.startswith("K"):
            first, second = (net_of[word[1:]] for word in line.split()[1:3])
            if first == second and first in path:
                lines.append(line)
    ties = ([f"Vtop{number} {top} top 0" for number, (top, _) in enumerate(feeds)]
            + [f"Vbottom{number} {bottom} bottom 0" for number, (_, bottom) in enumerate(feeds)]
            + [f"Vemitter{number} {node} 0 0" for number, node in enumerate(emitters)])
    deck = "\n".join(["emitter feed of hbt_array_4", ".subckt feed erf top bottom", *lines, *ties, ".ends feed"]) + (
        "\n* the whole feed, the erf net alone and the emitter nets alone\n"
        "Xtotal total joined joined feed\nItotal 0 total dc 0 ac 1\n"
        "Xtrunk trunk 0 trunk_bottom feed\nItrunk 0 trunk dc 0 ac 1\n"
        "Xemitters 0 0 emitters feed\nIemitters 0 emitters dc 0 ac 1\n"
        ".control\nset num_threads=1\nac lin 1 28e9 28e9\n"
        "let total_ohm = real(v(total))\nlet trunk_ohm = real(v(trunk))\nlet emitters_ohm = real(v(emitters))\n"
        "print total_ohm trunk_ohm emitters_ohm\n.endc\n.end\n")
    text = run_ngspice(tmp_path, deck)
    simulated = {name: float(re.search(rf"^{name}_ohm = (\S+)", text, re.MULTILINE).group(1))
                 for name in ("total", "trunk", "emitters")}

    # The report gives ohms to the milliohm and shares of the CB input to a tenth of a percent.
    report = (out / "hbt_array_4.txt").read_text()
    match = FEED.search(report)
    assert match, report
    total, count, trunk, parallel, of_four, of_three = match.groups()
    assert int(count) == 4
    assert float(total) == pytest.approx(simulated["total"], abs=6e-4)
    assert float(trunk) == pytest.approx(simulated["trunk"], abs=6e-4)
    assert float(parallel) == pytest.approx(simulated["emitters"], abs=6e-4)
    assert float(of_four) == pytest.approx(100 * simulated["total"] / 4, abs=0.06)
    assert float(of_three) == pytest.approx(100 * simulated["total"] / 3, abs=0.06)
