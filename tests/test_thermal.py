import math
from pathlib import Path

import klayout.db as db
import pytest

from helpers import ROOT, build_cells
from phenix_tiles import kit, route, thermal

CASES = ROOT / "tests" / "cases"
CARD = CASES / "self_heating_card.lib"


# SELF THERMAL RESISTANCE

def test_kit_card_for_two_emitters():
    # 3260 x (4 / 2)^0.9 = 3260 x 1.8661 = 6083 K/W
    assert thermal.self_resistance(2) == pytest.approx(6083.4, abs=0.1)


@pytest.mark.parametrize("nx, ohm", [(2, 6000.0), (1, 12000.0), (4, 3000.0)])
def test_made_up_card(nx, ohm):
    # rth = 1 x selft x 3000 x (4 / Nx), with a comment line inside the model
    assert thermal.self_resistance(nx, CARD) == pytest.approx(ohm)


def test_missing_card_fails(tmp_path):
    with pytest.raises(thermal.ThermalError, match="no model card"):
        thermal.self_resistance(2, tmp_path / "sg13g2_hbt_mod.lib")


def test_garbled_card_fails():
    with pytest.raises(thermal.ThermalError, match="not an expression"):
        thermal.self_resistance(2, CASES / "self_heating_card_garbled.lib")


@pytest.mark.parametrize("old, new, message", [
    ("npn13G2_NX_vbic npn", "npn13G2_other npn", "no model npn13G2_NX_vbic"),
    ("+ rth = '1*selft*3.00E+03*(4/Nx)**1'\n", "", "has no rth"),
    ("(4/Nx)**1'", "(4/Nx)**1*vbic_rth'", "names vbic_rth"),
    ("(4/Nx)**1'", "(4/Nx)^1'", "does not evaluate"),
    ("(4/Nx)**1'", "(4/(Nx-2))**1'", "cannot be evaluated"),
    ("*(4/Nx)**1'", "*(4/Nx)**1*-1'", "is -6000 K/W"),
], ids=["no_model", "no_rth", "unknown_name", "caret", "division_by_zero", "negative"])
def test_card_that_cannot_be_read_fails(tmp_path, old, new, message):
    text = CARD.read_text()
    assert old in text
    card = tmp_path / "card.lib"
    card.write_text(text.replace(old, new))
    with pytest.raises(thermal.ThermalError, match=message):
        thermal.self_resistance(2, card)


def test_card_with_two_different_rth_fails(tmp_path):
    text = CARD.read_text()
    head, tail = text.split(".ends npn13G2\n")
    card = tmp_path / "card.lib"
    card.write_text(head + ".ends npn13G2\n" + tail.replace("3.00E+03", "3.10E+03"))
    with pytest.raises(thermal.ThermalError, match="2 different rth"):
        thermal.self_resistance(2, card)


@pytest.mark.parametrize("nx", [0, -2, 2.0, True], ids=["zero", "negative", "float", "bool"])
def test_emitter_count_that_is_no_count_fails(nx):
    with pytest.raises(thermal.ThermalError, match="not a positive whole number"):
        thermal.self_resistance(nx, CARD)


# MUTUAL THERMAL RESISTANCE
# At 27 C, k = 148 x (300 / 300.15)^1.3 = 147.90 W/m/K and 1 / (2 pi x 147.90 x 26.05e-6) = 41.31 K/W.
# At 85 C, k = 148 x (300 / 358.15)^1.3 = 117.55 W/m/K and the same distance gives 51.97 K/W; a
# conductivity that rose with temperature would give 32.8 K/W instead.

@pytest.mark.parametrize("temp_c, ohm", [(27, 41.31), (85, 51.97)])
def test_mutual_resistance_by_hand(temp_c, ohm):
    assert thermal.mutual_resistance(26.05, temp_c) == pytest.approx(ohm, abs=0.01)


@pytest.mark.parametrize("distance_um", [0.0, -26.05, math.nan], ids=["zero", "negative", "nan"])
def test_distance_that_is_not_positive_fails(distance_um):
    with pytest.raises(thermal.ThermalError, match="distance"):
        thermal.mutual_resistance(distance_um, 27)


def test_temperature_below_absolute_zero_fails():
    with pytest.raises(thermal.ThermalError):
        thermal.silicon_conductivity(-300)


# UNITS IN THE LAYOUT

@pytest.fixture(scope="module")
def array_24(tmp_path_factory):
    built = build_cells(tmp_path_factory.mktemp("build"), ROOT / "cells" / "hbt_array" / "hbt_array_24.toml")
    return built / "gds" / "hbt_array_24.gds"


def test_unit_centres_of_hbt_array_24(array_24):
    layout = db.Layout()
    layout.read(str(array_24))
    origins = sorted((-round(instance.dcplx_trans.disp.y, 4), round(instance.dcplx_trans.disp.x, 4))
                     for instance in layout.top_cell().each_inst()
                     if layout.cell(instance.cell_index).basic_name() == "npn13G2")
    units = thermal.unit_centres(array_24)

    # the middle of two emitter windows 1.85 um apart, named along the rows from the top
    assert [unit.name for unit in units] == [f"XQ{n}" for n in range(1, 13)]
    assert [(unit.y, unit.x) for unit in units] == [pytest.approx((-y, x + 0.925)) for y, x in origins]
    assert len({unit.y for unit in units}) == 2
    assert units[0].y == units[5].y > units[6].y
    assert units[0].x < units[1].x


def test_route_netlist_names_the_same_units(array_24):
    extraction = route.extract(array_24, array_24.parent.parent / "schematic" / "hbt_array_24.spice")
    placed = [(nodes, origin) for model, nodes, _, origin in extraction.devices if model == "npn13G2"]
    lines = [line.split() for line in route.netlist(extraction).splitlines() if line.startswith("XQ")]
    assert [words[0] for words in lines] == [f"XQ{n}" for n in range(1, 13)]
    assert [words[1:5] for words in lines] == [nodes for nodes, _ in placed]

    # XQn of the netlist has its origin half the 1.85 um emitter pitch left of XQn's centre here
    dbu = extraction.routes.traced.dbu
    units = thermal.unit_centres(array_24)
    assert [(unit.x, unit.y) for unit in units] == [pytest.approx((x * dbu + 0.925, y * dbu)) for _, (x, y) in placed]
    assert len({origin for _, origin in placed}) == 12


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)], ids=["top_first", "bottom_first"])
def test_units_named_from_the_top_row_in_any_placing_order(tmp_path, order):
    # an upper unit mirrored about its row as the arrays place it, and two lower units
    layout = kit.new_layout()
    top = layout.create_cell("hbt_array_3")
    transistor = kit.device(layout, "npn13G2", Nx=2)
    places = [db.DTrans(db.DTrans.M0, db.DVector(30.0, 12.3)), db.DTrans(db.DVector(0.0, -12.3)),
              db.DTrans(db.DVector(30.0, -12.3))]
    for index in order:
        top.insert(db.DCellInstArray(transistor.cell_index(), places[index]))
    layout.write(str(tmp_path / "hbt_array_3.gds"))
    units = thermal.unit_centres(tmp_path / "hbt_array_3.gds")
    assert units == [thermal.Unit("XQ1", 30.925, 12.3), thermal.Unit("XQ2", 0.925, -12.3),
                     thermal.Unit("XQ3", 30.925, -12.3)]


def test_missing_layout_fails(tmp_path):
    with pytest.raises(thermal.ThermalError, match="no layout"):
        thermal.unit_centres(tmp_path / "hbt_array_24.gds")


def test_layout_without_npn13g2_fails(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("hbt_array_24")
    top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(thermal.ThermalError, match="holds no npn13G2"):
        thermal.unit_centres(tmp_path / "empty.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 4)
    with pytest.raises(thermal.ThermalError, match="cannot read"):
        thermal.unit_centres(path)


# LOOP GAIN
# Two units 26.05 um apart at 27 C, 41.31 K/W between them, Rth self 6000 K/W.
# A at 2 mW and 100 uW/K: neighbours 41.31 x 4 / 2 = 82.62 K/W, G = 6082.62 x 1e-4 = 0.6083.
# B at 4 mW and 50 uW/K: neighbours 41.31 x 2 / 4 = 20.65 K/W, G = 6020.65 x 5e-5 = 0.3010.

A = thermal.Unit("XQ1", 0.925, 0.0)
B = thermal.Unit("XQ2", 26.975, 0.0)
POWERS = {"XQ1": 2e-3, "XQ2": 4e-3}


@pytest.mark.parametrize("units", [[A, B], [B, A]], ids=["a_first", "b_first"])
def test_loop_gains_by_hand(units):
    loops = {loop.name: loop for loop in thermal.loop_gains(units, POWERS, {"XQ1": 1e-4, "XQ2": 5e-5}, 6000, 27)}
    assert loops["XQ1"].neighbours_k_w == pytest.approx(82.62, abs=0.01)
    assert loops["XQ2"].neighbours_k_w == pytest.approx(20.65, abs=0.01)
    assert loops["XQ1"].gain == pytest.approx(0.6083, abs=1e-4)
    assert loops["XQ2"].gain == pytest.approx(0.3010, abs=1e-4)


@pytest.mark.parametrize("units", [[A, B], [B, A]], ids=["a_first", "b_first"])
@pytest.mark.parametrize("slopes, name", [({"XQ1": 1e-4, "XQ2": 5e-5}, "XQ1"), ({"XQ1": 5e-5, "XQ2": 1e-4}, "XQ2")],
                         ids=["a_worse", "b_worse"])
def test_worst_unit_in_both_orders(units, slopes, name):
    assert thermal.worst(thermal.loop_gains(units, POWERS, slopes, 6000, 27)).name == name


@pytest.mark.parametrize("order", [1, -1], ids=["low_first", "high_first"])
def test_worst_of_two_loops_in_both_orders(order):
    loops = [thermal.Loop("XQ1", 6000, 0, 5e-5, 0.30), thermal.Loop("XQ2", 6000, 0, 6e-5, 0.36)][::order]
    assert thermal.worst(loops).name == "XQ2"


def test_hand_rise_of_two_units():
    # A: 6000 x 2 mW + 41.31 x 4 mW = 12.165 K
    assert thermal.hand_rise([A, B], POWERS, "XQ1", 6000, 27) == pytest.approx(12.165, abs=1e-3)


# VERDICT
# Equal powers, so each unit sees 6000 + 41.31 K/W, and dP/dT = (1 +- 0.001) / 6041.31.

@pytest.mark.parametrize("gain, verdict", [(1.001, False), (0.999, True)], ids=["just_over", "just_under"])
def test_verdict_at_a_gain_of_one(gain, verdict):
    powers = {"XQ1": 3e-3, "XQ2": 3e-3}
    slope = gain / 6041.31
    loops = thermal.loop_gains([A, B], powers, {"XQ1": slope, "XQ2": slope * 0.5}, 6000, 27)
    assert thermal.worst(loops).gain == pytest.approx(gain, abs=1e-5)
    assert thermal.stable(loops) is verdict


def test_verdict_without_loops_fails():
    with pytest.raises(thermal.ThermalError, match="no loop gain"):
        thermal.stable([])


@pytest.mark.parametrize("powers, slopes, message", [
    ({"XQ1": 2e-3}, {"XQ1": 1e-4, "XQ2": 1e-4}, "power given for 1 units"),
    ({"XQ1": 2e-3, "XQ2": 4e-3}, {"XQ1": 1e-4, "XQ3": 1e-4}, "unplaced XQ3"),
    ({"XQ1": 2e-3, "XQ2": 0.0}, {"XQ1": 1e-4, "XQ2": 1e-4}, "dissipates no power"),
    ({"XQ1": 2e-3, "XQ2": 4e-3}, {"XQ1": 1e-4, "XQ2": math.nan}, "not a number"),
], ids=["power_missing", "slope_of_an_unplaced_unit", "no_power", "nan_slope"])
def test_loop_gain_of_bad_input_fails(powers, slopes, message):
    with pytest.raises(thermal.ThermalError, match=message):
        thermal.loop_gains([A, B], powers, slopes, 6000, 27)


def test_two_units_on_one_spot_fail():
    with pytest.raises(thermal.ThermalError, match="distance"):
        thermal.loop_gains([A, thermal.Unit("XQ2", A.x, A.y)], POWERS, {"XQ1": 1e-4, "XQ2": 1e-4}, 6000, 27)
