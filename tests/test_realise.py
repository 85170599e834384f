import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from helpers import build_cells
from phenix_tiles import build, design, inductor_model, mim_array, realise, spiral
from phenix_tiles.realise import Element
from phenix_tiles.router import Current

ROOT = Path(__file__).parent.parent
SPIRAL_600P = ROOT / "cells" / "spiral" / "spiral_600p.toml"
BYPASS = ROOT / "cells" / "mim_array" / "mim_array_bypass.toml"
FEED = Current(20.0, 31.0)


@pytest.fixture(scope="module")
def spiral_500p():
    return realise.realise_inductor(Element("l_test", "inductor", 500e-12))


# ELEMENTS

@pytest.mark.parametrize("element, message", [
    (Element("L1", "inductor", 1e-10), "not a lower-case cell name"),
    (Element("", "inductor", 1e-10), "not a lower-case cell name"),
    (Element("l1", "resistor", 1e-10), "kind 'resistor' is not one of inductor, capacitor"),
    (Element("l1", "inductor", math.nan), "value nan is not a positive number"),
    (Element("l1", "inductor", math.inf), "value inf is not a positive number"),
    (Element("l1", "inductor", -1e-10), "value -1e-10 is not a positive number"),
    (Element("l1", "inductor", 0.0), "value 0.0 is not a positive number"),
    (Element("l1", "inductor", True), "value True is not a positive number"),
    (Element("l1", "inductor", "600p"), "value '600p' is not a positive number"),
    (Element("l1", "inductor", 1e-10, -1.0, 31.0), "dc_ma -1.0 is not a current"),
    (Element("l1", "inductor", 1e-10, 20.0, math.nan), "rms_ma nan is not a current"),
    (Element("l1", "inductor", 1e-10, 20.0), "give both dc_ma and rms_ma"),
    (Element("l1", "inductor", 1e-10, 20.0, 19.0), "rms_ma 19 is under dc_ma 20"),
    (Element("l1", "inductor", 1e-10, trim_bits=1), "a spiral has no trim"),
    (Element("c1", "capacitor", 1e-12, 1.0, 5.0), "dc_ma 1 through a capacitor"),
    (Element("c1", "capacitor", 1e-12, trim_bits=-1), "trim_bits -1 is not a count"),
    (Element("c1", "capacitor", 1e-12, trim_bits=True), "trim_bits True is not a count"),
])
def test_garbled_element_fails(element, message):
    with pytest.raises(realise.RealiseError, match=re.escape(message)):
        realise.checked(element)


def test_element_of_the_other_kind_fails():
    with pytest.raises(realise.RealiseError, match="a capacitor is no spiral"):
        realise.realise_inductor(Element("c1", "capacitor", 1e-12))
    with pytest.raises(realise.RealiseError, match="an inductor is no MIM array"):
        realise.realise_capacitor(Element("l1", "inductor", 1e-10))


@pytest.mark.parametrize("margin", [math.nan, 0.9, "1.2"])
def test_garbled_resonance_margin_fails(margin):
    with pytest.raises(realise.RealiseError, match="resonance margin"):
        realise.realise_inductor(Element("l1", "inductor", 1e-10), margin)


# SPIRAL FIGURES

def test_self_resonance_against_a_hand_calculation():
    # spiral_600p: L 596.3 pH against Cox 18.6 fF in series with Csub 11.2 fF, 6.99 fF, which
    # resonate at 1 / (2 pi sqrt(L C)) = 78.0 GHz; the substrate's 4.7 kohm and R barely move it.
    values = inductor_model.model(7e-6, 2e-6, 71.5e-6, 2)
    shunt = 1 / (1 / values.oxide_capacitance + 1 / values.substrate_capacitance)
    hand = 1 / (2 * math.pi * math.sqrt(values.inductance * shunt))
    assert hand == pytest.approx(78.0e9, rel=0.002)
    assert realise.self_resonance(values) == pytest.approx(hand, rel=0.02)


@pytest.mark.parametrize("width, capacity", [
    (7.0, 90.0),  # 3 x 3 TopVia2 cuts of 10 mA bind before 15 mA/um of TopMetal1 (105 mA)
    (12.02, 180.3),  # 15 mA/um x 12.02 um of TopMetal1 binds before 6 x 6 cuts (360 mA)
    (4.51, 40.0),  # 2 x 2 cuts
])
def test_winding_capacity_against_the_kit_densities(width, capacity):
    assert realise.winding_capacity_ma(width) == pytest.approx(capacity, rel=1e-9)


def test_area_of_the_winding_octagon_by_hand():
    # spiral_600p: dout 71.5 + 2 x 2 + 4 x 7 = 103.5 um; an octagon 2 (sqrt 2 - 1) dout^2 = 8874 um2
    candidate = realise.evaluate(7.0, 2.0, 71.5, 2)
    assert candidate.area == pytest.approx(2 * (math.sqrt(2) - 1) * 103.5 ** 2, rel=1e-9)
    assert candidate.area == pytest.approx(8874.3, rel=1e-4)


def test_peak_of_the_collector_feed_as_its_table_gives_it():
    # 20 + 1.414 x sqrt(31^2 - 20^2) = 20 + 1.414 x 23.7 = 53.5 mA
    assert realise.winding_peak_ma(FEED) == 53.5
    assert realise.feed_current() == FEED


def test_every_width_on_the_grid_is_the_first_whose_corners_stay_on_the_grid():
    for step, width in zip(realise.WIDTH_STEPS, realise.widths(), strict=True):
        assert spiral.corner_offset(width) is not None
        below = [round(step + 0.01 * count, 6) for count in range(round((width - step) / 0.01))]
        assert all(spiral.corner_offset(value) is None for value in below)
    assert realise.widths()[:3] == (3.04, 3.52, 4.03)


# LIMITS

@pytest.mark.parametrize("error, passes", [(0.0099, True), (0.0101, False), (-0.0099, True), (-0.0101, False)])
def test_inductance_tolerance_just_inside_and_just_past(spiral_500p, error, passes):
    wanted = spiral_500p.inductance / (1 + error)
    reason = realise.refusal(spiral_500p, wanted, FEED)
    assert (reason is None) == passes
    if not passes:
        assert "% off" in reason


@pytest.mark.parametrize("rms_ma, passes", [(40.0, True), (40.01, False)])
def test_current_density_just_inside_and_just_past(spiral_500p, rms_ma, passes):
    # 4.51 um takes 2 x 2 TopVia2 cuts in a landing, 40 mA at 10 mA a cut.
    reason = realise.refusal(spiral_500p, spiral_500p.inductance, Current(20.0, rms_ma))
    assert (reason is None) == passes
    if not passes:
        assert reason == "a 4.51 um winding carries 40 mA, under 40.01 mA"


@pytest.mark.parametrize("rms_ma, width", [(180.3, 12.02), (180.31, None)])
def test_search_at_the_widest_winding_just_inside_and_just_past(rms_ma, width):
    element = Element("l_wide", "inductor", 200e-12, 0.0, rms_ma)
    if width:
        assert realise.realise_inductor(element).width == width
    else:
        with pytest.raises(realise.RealiseError, match=re.escape(
                "no width on the grid carries 180.31 mA; the widest, 12.02 um, carries 180.3 mA")):
            realise.realise_inductor(element)


@pytest.mark.parametrize("scale, passes", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_self_resonance_margin_just_inside_and_just_past(spiral_500p, scale, passes):
    margin = spiral_500p.resonance / realise.HARMONIC_HZ * scale
    reason = realise.refusal(spiral_500p, spiral_500p.inductance, FEED, margin)
    assert (reason is None) == passes
    if not passes:
        assert reason.startswith("self-resonance 100.8 GHz is under 100.8 GHz")


@pytest.mark.parametrize("value, passes", [(515e-12, True), (516e-12, False)])
def test_search_at_the_resonance_margin_just_inside_and_just_past(value, passes):
    element = Element("l1", "inductor", value)
    if passes:
        assert realise.realise_inductor(element).resonance >= realise.least_resonance()
    else:
        with pytest.raises(realise.RealiseError, match="resonates above 100.8 GHz"):
            realise.realise_inductor(element)


def test_default_margin_is_twenty_percent_over_the_third_harmonic():
    assert realise.least_resonance() == pytest.approx(100.8e9, rel=1e-12)


# SEARCH

def test_search_picks_the_higher_q_in_either_order(spiral_500p):
    narrower = realise.evaluate(4.03, 2.0, 57.3, 2)
    assert narrower.quality < spiral_500p.quality and narrower.area < spiral_500p.area
    assert realise.best([spiral_500p, narrower]) == spiral_500p
    assert realise.best([narrower, spiral_500p]) == spiral_500p


def test_search_picks_the_smaller_of_equal_q_in_either_order(spiral_500p):
    smaller = replace(spiral_500p, area=spiral_500p.area - 1)
    assert realise.best([spiral_500p, smaller]) == smaller
    assert realise.best([smaller, spiral_500p]) == smaller


def test_search_of_nothing_fails():
    with pytest.raises(realise.RealiseError, match="no candidate spirals"):
        realise.best([])


def test_chosen_spiral_is_the_best_that_passes(spiral_500p):
    found, _, _ = realise.candidates(500e-12, FEED)
    passing = [candidate for candidate in found if realise.refusal(candidate, 500e-12, FEED) is None]
    assert len(passing) > 1
    assert spiral_500p in passing
    assert all(candidate.quality <= spiral_500p.quality for candidate in passing)
    assert spiral_500p.resonance >= realise.least_resonance()


def test_spiral_for_600p_against_the_model_and_spiral_600p():
    # Held to the third harmonic itself, since at the default margin no spiral of 31 mA reaches 600 pH.
    chosen = realise.realise_inductor(Element("l_600p", "inductor", 600.1e-12), margin=1.0)
    metres = (chosen.width * 1e-6, chosen.spacing * 1e-6, chosen.inner_diameter * 1e-6, chosen.turns)
    assert chosen.inductance == pytest.approx(inductor_model.current_sheet_inductance(*metres), rel=1e-12, abs=0)
    assert chosen.quality == pytest.approx(inductor_model.quality(inductor_model.model(*metres)), rel=1e-12, abs=0)
    assert chosen.inductance == pytest.approx(600.1e-12, rel=0.01, abs=0)
    assert chosen.resonance >= realise.HARMONIC_HZ

    shipped = inductor_model.load_spiral(SPIRAL_600P)
    sheet = inductor_model.current_sheet_inductance(*shipped.metres())
    assert sheet == pytest.approx(596.3e-12, rel=1e-3, abs=0)
    assert sheet == pytest.approx(600.1e-12, rel=0.01, abs=0)
    assert chosen.inductance == pytest.approx(sheet, rel=0.02, abs=0)


def test_spiral_600p_resonates_under_the_third_harmonic():
    shipped = realise.evaluate(7.0, 2.0, 71.5, 2)
    reason = realise.refusal(shipped, 600.1e-12, FEED, margin=1.0)
    assert reason == "self-resonance 78.7 GHz is under 84.0 GHz, 1 times the third harmonic"


@pytest.mark.parametrize("value, message", [
    (10e-12, "10.0 pH is under the 53.0 pH of the smallest spiral on the grid that carries 31 mA"),
    (50e-9, "50000.0 pH is over the 18122.9 pH of the largest spiral on the grid"),
    (600.1e-12, "600.1 pH: no spiral within 1 % that carries 31 mA resonates above 100.8 GHz, 1.2 times the third "
                "harmonic; the highest is 88.6 GHz, 2 turns of 4.03 um"),
])
def test_inductance_out_of_reach_fails(value, message):
    with pytest.raises(realise.RealiseError, match=re.escape(message)):
        realise.realise_inductor(Element("l1", "inductor", value))


# MIM ARRAY

def test_mim_value_by_hand():
    # 18.48 um squares: 18.48^2 x 1.5 fF = 512.27 fF and 4 x 18.48 um of edge at 40 aF/um = 2.96 fF,
    # 515.23 fF a unit, 2060.9 fF in four; the shipped bypass holds 2.06 pF in four of 18.5 um.
    array = realise.realise_capacitor(Element("c_bypass", "capacitor", 2.06e-12, rms_ma=4.0))
    assert (array.units, array.side, array.columns) == (4, 18.48, 2)
    assert array.unit_capacitance == pytest.approx(515.23e-15, rel=1e-4, abs=0)
    assert array.capacitance == pytest.approx(2060.9e-15, rel=1e-4, abs=0)
    assert array.unit_capacitance == pytest.approx(mim_array.unit_pf(
        {"unit_width": 18.48, "unit_length": 18.48}) * 1e-12, rel=1e-12, abs=0)
    shipped = design.load(BYPASS)
    assert array.side == pytest.approx(shipped["unit_width"], abs=0.05)
    assert array.unit_current == Current(0.0, 1.0)


def test_unit_current_at_the_default_voltage_by_hand():
    # 2 pi x 28 GHz x 0.45 pF x 1.41 V = 111.6 mA rms through the array
    element = Element("c1", "capacitor", 0.45e-12)
    assert realise.capacitor_current_ma(element) == pytest.approx(111.6, rel=1e-3)
    array = realise.realise_capacitor(element)
    assert array.unit_current.rms_ma == pytest.approx(111.6 / array.units, abs=0.011)
    assert array.capacitance == pytest.approx(0.45e-12, rel=0.01, abs=0)


def test_trim_capacitors_are_binary_weighted_beside_the_main_one():
    array = realise.realise_capacitor(Element("c1", "capacitor", 0.45e-12, trim_bits=2))
    assert array.capacitors() == {"top": array.units, "trim1": 1, "trim2": 2}
    assert array.capacitance == pytest.approx(0.45e-12, rel=0.01, abs=0)


def bypass_array(**change) -> realise.Array:
    return replace(realise.Array(4, 10.0, realise.unit_capacitance(10.0), 2, (), Current(0.0, 20.0)), **change)


@pytest.mark.parametrize("rms_ma, passes", [(20.0, True), (20.01, False)])
def test_unit_current_just_inside_and_just_past_its_tab(rms_ma, passes):
    array = bypass_array(unit_current=Current(0.0, rms_ma))
    reason = realise.array_refusal(array, array.capacitance)
    assert (reason is None) == passes
    if not passes:
        assert reason == "a 10 um unit has no room for the 10.005 um tab of its 20.01 mA"


@pytest.mark.parametrize("error, passes", [(0.0099, True), (0.0101, False), (-0.0099, True), (-0.0101, False)])
def test_capacitance_tolerance_just_inside_and_just_past(error, passes):
    array = bypass_array()
    assert (realise.array_refusal(array, array.capacitance / (1 + error)) is None) == passes


def test_array_search_picks_fewer_units_in_either_order():
    fewer = bypass_array(units=3)
    assert realise.best_array([bypass_array(), fewer], 0.6e-12) == fewer
    assert realise.best_array([fewer, bypass_array()], 0.6e-12) == fewer


def test_array_search_picks_the_nearer_value_in_either_order():
    near = bypass_array()
    far = bypass_array(side=10.02, unit_capacitance=realise.unit_capacitance(10.02))
    assert realise.best_array([near, far], near.capacitance) == near
    assert realise.best_array([far, near], near.capacitance) == near


@pytest.mark.parametrize("element, message", [
    (Element("c1", "capacitor", 1e-15), "0.001 pF is under the 24.6 fF of one 4 um unit"),
    (Element("c1", "capacitor", 100e-12, rms_ma=1.0), "100 pF is over the 38.6 pF of 64 units of 20 um"),
    (Element("c1", "capacitor", 5e-12), "5 pF: no array of at most 64 units of 4 to 20 um comes within 1 % with "
                                        "room in each unit for its share of 1240 mA rms"),
])
def test_capacitance_out_of_reach_fails(element, message):
    with pytest.raises(realise.RealiseError, match=re.escape(message)):
        realise.realise_capacitor(element)


# DESIGN FILES

ELEMENTS = [
    Element("l_feed", "inductor", 500e-12),
    Element("l_given", "inductor", 200e-12, 0.0, 8.0),
    Element("c_trim", "capacitor", 0.45e-12, trim_bits=2),
    Element("c_bypass", "capacitor", 2.06e-12, rms_ma=4.0),
]


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    return realise.write(ELEMENTS, tmp_path_factory.mktemp("realised"))


def test_written_files_load_back_through_the_build(written):
    assert [path.stem for path in written] == [element.name for element in ELEMENTS]
    for path in written:
        table = design.load(path)
        build.GENERATORS[table["generator"]].check(table)
        assert table["cell"] == path.stem
        assert table["currents"]["path"] == path.parent / f"{path.stem}.currents.toml"
    winding = design.load(written[0])
    assert (winding["width"], winding["spacing"], winding["inner_diameter"], winding["turns"]) == (4.51, 2.0, 58.2, 2)
    assert winding["currents"]["terminal"]["winding"] == FEED
    assert winding["currents"]["peak"]["winding"] == 53.5
    assert design.load(written[1])["currents"]["terminal"]["winding"] == Current(0.0, 8.0)
    assert design.load(written[2])["capacitors"] == {"top": 11, "trim1": 1, "trim2": 2}


def test_written_files_say_they_are_generated_and_by_what(written):
    for path in written:
        for text in (path.read_text(), (path.parent / f"{path.stem}.currents.toml").read_text()):
            assert text.splitlines()[0] == "# generated by phenix_tiles.realise.write"


def test_written_files_build(written, tmp_path):
    built = build_cells(tmp_path, *written)
    assert sorted(path.stem for path in (built / "gds").iterdir()) == sorted(path.stem for path in written)


def test_caller_names_itself_in_the_first_line(tmp_path):
    source = "python3 -m phenix_tiles.synthesis output_stage"
    path, = realise.write([Element("c1", "capacitor", 1e-12)], tmp_path, source)
    assert path.read_text().splitlines()[0] == f"# generated by {source}"


def test_bad_element_writes_nothing(tmp_path):
    with pytest.raises(realise.RealiseError, match="10.0 pH is under"):
        realise.write([Element("c1", "capacitor", 1e-12), Element("l1", "inductor", 10e-12)], tmp_path / "out")
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("elements, message", [
    ([], "no elements to realise"),
    ([Element("c1", "capacitor", 1e-12), Element("c1", "capacitor", 2e-12)], "element c1 is named more than once"),
])
def test_empty_or_doubled_list_fails(tmp_path, elements, message):
    with pytest.raises(realise.RealiseError, match=message):
        realise.write(elements, tmp_path)


def test_file_the_build_refuses_is_not_kept(tmp_path, monkeypatch):
    texts = realise.spiral_texts

    def off_grid(element, candidate, source):
        text, currents = texts(element, candidate, source)
        return re.sub(r"width = [0-9.]+", "width = 8.0", text, count=1), currents

    monkeypatch.setattr(realise, "spiral_texts", off_grid)
    with pytest.raises(realise.RealiseError, match="corners of the winding off the 5 nm grid"):
        realise.write([Element("c1", "capacitor", 1e-12), Element("l1", "inductor", 200e-12)], tmp_path)
    assert list(tmp_path.iterdir()) == []
