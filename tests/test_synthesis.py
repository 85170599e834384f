import cmath
import math
import re

import numpy as np
import pytest

from phenix_tiles.synthesis import (CAPACITOR, GROUND, INDUCTOR, Element, Emitter, branch_voltages, collector_impedance,
                                    combiner, driver_impedance, interstage, largest_feed)
from test_paper_values import matches_printed

DESIGN_HZ = 28e9
OMEGA = 2 * math.pi * DESIGN_HZ
PICO = 1e-12
FEMTO = 1e-15
MAIN_CDEV = 40 * FEMTO
AUX_CDEV = 55 * FEMTO


def values(network) -> dict[str, float]:
    return {element.name: element.value for element in network.elements}


def parallel(resistance: float, capacitance: float, omega: float = OMEGA) -> complex:
    return 1 / (1 / resistance + 1j * omega * capacitance)


# COMBINER, PARALLEL DOHERTY 3 WORKED BY HAND

def test_thirty_five_ohm_case_worked_by_hand():
    # Z01 = Z02 = sqrt(2 x 35 x 50) = 59.161 ohm and Z03 = 2 x 50 = 100 ohm; w0 = 2 pi 28 GHz = 1.7593e11 rad/s.
    # L01 = L02 = 59.161 / w0 = 336.28 pH, L03 = 100 / w0 = 568.41 pH.
    # Each end of 01 and 02 needs 1 / (w0 59.161) = 96.079 fF, each end of 03 needs 1 / (w0 100) = 56.841 fF.
    # Collectors: 96.079 - 40 = 56.079 fF (main) and 96.079 - 55 = 41.079 fF (aux).
    # Output node and junction: 96.079 + 56.841 = 152.920 fF each.
    network = combiner((35, MAIN_CDEV), (35, AUX_CDEV))
    z01 = math.sqrt(2 * 35 * 50)
    expected = {
        "L01": z01 / OMEGA, "L02": z01 / OMEGA, "L03": 100 / OMEGA,
        "C_main": 1 / (OMEGA * z01) - MAIN_CDEV, "C_aux": 1 / (OMEGA * z01) - AUX_CDEV,
        "C_out": 1 / (OMEGA * z01) + 1 / (OMEGA * 100), "C_junction": 1 / (OMEGA * z01) + 1 / (OMEGA * 100),
    }
    printed = {"L01": 336.28 * PICO, "L02": 336.28 * PICO, "L03": 568.41 * PICO, "C_main": 56.079 * FEMTO,
               "C_aux": 41.079 * FEMTO, "C_out": 152.920 * FEMTO, "C_junction": 152.920 * FEMTO}
    assert network.impedances == pytest.approx({"Z01": 59.161, "Z02": 59.161, "Z03": 100.0}, rel=1e-4, abs=0)
    assert values(network) == pytest.approx(expected, rel=1e-12, abs=0)
    assert values(network) == pytest.approx(printed, rel=1e-4, abs=0)


def test_combiner_nodes():
    network = combiner((35, MAIN_CDEV), (35, AUX_CDEV))
    nodes = {element.name: element.nodes for element in network.elements}
    assert nodes == {
        "C_main": ("collector_main", GROUND), "L01": ("collector_main", "out"), "C_out": ("out", GROUND),
        "L03": ("junction", "out"), "C_junction": ("junction", GROUND), "L02": ("collector_aux", "junction"),
        "C_aux": ("collector_aux", GROUND),
    }
    kinds = {element.name: element.kind for element in network.elements}
    assert {name for name, kind in kinds.items() if kind == INDUCTOR} == {"L01", "L02", "L03"}
    assert all(kind in (INDUCTOR, CAPACITOR) for kind in kinds.values())
    assert all(isinstance(element, Element) and element.value > 0 for element in network.elements)


# COMBINER, EACH STAGE'S OWN Ropt AND Cdev

@pytest.mark.parametrize("main_cdev, aux_cdev", [(MAIN_CDEV, AUX_CDEV), (AUX_CDEV, MAIN_CDEV)])
def test_each_collector_takes_off_its_own_cdev(main_cdev, aux_cdev):
    network = combiner((35, main_cdev), (35, aux_cdev))
    section = 1 / (OMEGA * math.sqrt(3500))
    assert values(network)["C_main"] == pytest.approx(section - main_cdev, rel=1e-12, abs=0)
    assert values(network)["C_aux"] == pytest.approx(section - aux_cdev, rel=1e-12, abs=0)


@pytest.mark.parametrize("main, aux", [((60, MAIN_CDEV), (80, AUX_CDEV)), ((80, AUX_CDEV), (60, MAIN_CDEV))])
def test_unequal_ropt_gives_each_stage_its_own(main, aux):
    network = combiner(main, aux)
    z01 = math.sqrt(50 * main[0] * (1 + main[0] / aux[0]))
    assert network.impedances["Z01"] == pytest.approx(z01, rel=1e-12, abs=0)
    assert network.impedances["Z02"] == pytest.approx(main[0] * 100 / z01, rel=1e-12, abs=0)
    assert network.current_ratio == pytest.approx(main[0] / aux[0], rel=1e-12, abs=0)
    for stage, (ropt, cdev) in (("main", main), ("aux", aux)):
        assert collector_impedance(network, stage, 1, "on") == pytest.approx(parallel(ropt, -cdev), rel=1e-9, abs=0)


def test_equal_ropt_reduces_to_the_paper():
    # the CB Doherty paper, Section II, eqs. (1) and (2)
    network = combiner((53, 50 * FEMTO), (53, 50 * FEMTO))
    assert network.impedances["Z01"] == pytest.approx(math.sqrt(2 * 53 * 50), rel=1e-12, abs=0)
    assert network.impedances["Z02"] == pytest.approx(math.sqrt(2 * 53 * 50), rel=1e-12, abs=0)
    assert network.impedances["Z03"] == 100


# COMBINER, DEVICE CAPACITANCE OVER THE SECTION'S

@pytest.mark.parametrize("stage, section", [("main", "01"), ("aux", "02")])
def test_cdev_just_past_the_section_fails(stage, section):
    limit = 1 / (OMEGA * math.sqrt(3500))
    over = {"main": (35, MAIN_CDEV), "aux": (35, AUX_CDEV), stage: (35, limit * 1.001)}
    with pytest.raises(ValueError, match=rf"^{stage} stage: Cdev of 96\.2 fF exceeds the 96\.1 fF that section {section} "):
        combiner(over["main"], over["aux"])

    under = {"main": (35, MAIN_CDEV), "aux": (35, AUX_CDEV), stage: (35, limit * 0.999)}
    network = combiner(under["main"], under["aux"])
    assert values(network)[f"C_{stage}"] == pytest.approx(limit * 0.001, rel=1e-6, abs=0)


def test_the_paper_combiner_without_transformers():
    # The CB Doherty paper, Section IV: Zopt = 29.5 ohm || 159 fF. Its sections carry over (Z01 = Z02 =
    # 54.3 ohm, Z03 = 100 ohm), and so does C5 = 56.8 fF, the output node's share of section 03. Its
    # transformer sections hold 159.5 fF at each collector; a 54.3 ohm pi-section holds only 104.7 fF,
    # so the device does not fit.
    with pytest.raises(ValueError, match=r"^main stage: Cdev of 159\.0 fF exceeds the 104\.7 fF that section 01 \(Z0 54\.3 ohm\)"):
        combiner((29.5, 159 * FEMTO), (29.5, 159 * FEMTO))

    cdev = 100 * FEMTO
    network = combiner((29.5, cdev), (29.5, cdev))
    assert network.impedances["Z01"] == pytest.approx(54.3139, rel=1e-5, abs=0)
    fifth = values(network)["C_out"] - (values(network)["C_main"] + cdev)
    assert matches_printed(fifth / FEMTO, "56.8")
    assert matches_printed(fifth / FEMTO, "56.84")  # Table I, PD3


def test_the_paper_section_two_device_does_not_fit_either():
    # Table I, PD3: 53 ohm and 125 fF against 78.1 fF for a 72.8 ohm pi-section.
    with pytest.raises(ValueError, match=r"^main stage: Cdev of 125\.0 fF exceeds the 78\.1 fF that section 01"):
        combiner((53, 125 * FEMTO), (53, 125 * FEMTO))


# COMBINER, COLLECTOR FEEDS

LOAD_PULL_MAIN = (63, 120 * FEMTO)  # the low end of the main stage's load-pull Ropt, the high end of its Cdev
SECTION_79 = 1 / (OMEGA * math.sqrt(6300))  # each end of a 79.373 ohm pi-section


def test_main_stage_at_its_load_pull_needs_its_feed():
    # Z01 = Z02 = sqrt(2 x 63 x 50) = 79.373 ohm, Z03 = 100 ohm.
    # L01 = L02 = 79.373 / w0 = 451.16 pH, L03 = 100 / w0 = 568.41 pH.
    # Each end of 01 and 02 needs 1 / (w0 79.373) = 71.613 fF, each end of 03 56.841 fF.
    # Without a feed the main collector lacks 120 - 71.613 = 48.387 fF; the feed that makes it up is
    # 1 / (w0^2 48.387 fF) = 667.72 pH.
    # A 500 pH feed resonates 1 / (w0^2 500 pH) = 64.618 fF, so C_main = 71.613 + 64.618 - 120 = 16.231 fF.
    # C_aux = 71.613 - 55 = 16.613 fF; output node and junction 71.613 + 56.841 = 128.454 fF each.
    with pytest.raises(ValueError, match=r"^main stage: Cdev of 120\.0 fF exceeds the 71\.6 fF that section 01 "
                                         r"\(Z0 79\.4 ohm\) needs at its collector; a collector feed of at most "
                                         r"667\.7 pH absorbs it$"):
        combiner(LOAD_PULL_MAIN, (63, AUX_CDEV))

    feed = 500 * PICO
    network = combiner((*LOAD_PULL_MAIN, feed), (63, AUX_CDEV))
    z01 = math.sqrt(6300)
    expected = {
        "L01": z01 / OMEGA, "L02": z01 / OMEGA, "L03": 100 / OMEGA,
        "C_main": 1 / (OMEGA * z01) + 1 / (OMEGA ** 2 * feed) - 120 * FEMTO, "C_aux": 1 / (OMEGA * z01) - AUX_CDEV,
        "C_out": 1 / (OMEGA * z01) + 1 / (OMEGA * 100), "C_junction": 1 / (OMEGA * z01) + 1 / (OMEGA * 100),
        "L_feed_main": feed,
    }
    printed = {"L01": 451.16 * PICO, "L02": 451.16 * PICO, "L03": 568.41 * PICO, "C_main": 16.231 * FEMTO,
               "C_aux": 16.613 * FEMTO, "C_out": 128.454 * FEMTO, "C_junction": 128.454 * FEMTO,
               "L_feed_main": 500 * PICO}
    assert network.impedances == pytest.approx({"Z01": 79.373, "Z02": 79.373, "Z03": 100.0}, rel=1e-4, abs=0)
    assert values(network) == pytest.approx(expected, rel=1e-12, abs=0)
    assert values(network) == pytest.approx(printed, rel=1e-4, abs=0)
    assert {element.name: element.nodes for element in network.elements}["L_feed_main"] == ("collector_main", GROUND)
    assert largest_feed("main", LOAD_PULL_MAIN, (63, AUX_CDEV)) == pytest.approx(667.72 * PICO, rel=1e-4, abs=0)


@pytest.mark.parametrize("stage, cdev", [("main", 120 * FEMTO), ("aux", 95 * FEMTO)])
def test_largest_feed_just_inside_and_just_past(stage, cdev):
    # 1 / (w0^2 (Cdev - 71.613 fF)): 667.72 pH for 120 fF, 1381.50 pH for 95 fF.
    stages = {"main": (63, MAIN_CDEV), "aux": (63, AUX_CDEV), stage: (63, cdev)}
    largest = largest_feed(stage, stages["main"], stages["aux"])
    assert largest == pytest.approx(1 / (OMEGA ** 2 * (cdev - SECTION_79)), rel=1e-12, abs=0)
    assert largest == pytest.approx({"main": 667.72, "aux": 1381.50}[stage] * PICO, rel=1e-5, abs=0)

    inside = dict(stages, **{stage: (63, cdev, largest * 0.999)})
    network = combiner(inside["main"], inside["aux"])
    excess = cdev - SECTION_79
    assert values(network)[f"C_{stage}"] == pytest.approx(excess * (1 / 0.999 - 1), rel=1e-6, abs=0)

    at = dict(stages, **{stage: (63, cdev, largest)})
    assert f"C_{stage}" not in values(combiner(at["main"], at["aux"]))

    past = dict(stages, **{stage: (63, cdev, largest * 1.001)})
    section = "01" if stage == "main" else "02"
    with pytest.raises(ValueError, match=rf"^{stage} stage: Cdev of {cdev / FEMTO:.1f} fF exceeds the 71\.6 fF "
                                         rf"that section {section} \(Z0 79\.4 ohm\) needs at its collector plus the "
                                         rf"[0-9.]+ fF that its [0-9.]+ pH collector feed resonates; a feed of at "
                                         rf"most [0-9.]+ pH absorbs it$") as failure:
        combiner(past["main"], past["aux"])
    resonated, feed, most = (float(number) for number in re.findall(r"([0-9.]+) (?:fF|pH)", str(failure.value))[2:])
    # printed to 0.1 fF and 0.1 pH
    assert resonated == pytest.approx(excess / 1.001 / FEMTO, abs=0.05)
    assert feed == pytest.approx(largest * 1.001 / PICO, abs=0.05)
    assert most == pytest.approx(largest / PICO, abs=0.05)


def test_no_feed_is_needed_where_the_section_holds_cdev():
    assert largest_feed("main", (35, MAIN_CDEV), (35, AUX_CDEV)) == math.inf
    assert largest_feed("aux", (35, MAIN_CDEV), (35, AUX_CDEV)) == math.inf


@pytest.mark.parametrize("main_feed, aux_feed", [(500 * PICO, 600 * PICO), (600 * PICO, 500 * PICO)])
def test_each_collector_takes_its_own_feed(main_feed, aux_feed):
    network = combiner((*LOAD_PULL_MAIN, main_feed), (63, 95 * FEMTO, aux_feed))
    element = values(network)
    assert element["L_feed_main"] == main_feed
    assert element["L_feed_aux"] == aux_feed
    assert element["C_main"] == pytest.approx(SECTION_79 + 1 / (OMEGA ** 2 * main_feed) - 120 * FEMTO, rel=1e-12, abs=0)
    assert element["C_aux"] == pytest.approx(SECTION_79 + 1 / (OMEGA ** 2 * aux_feed) - 95 * FEMTO, rel=1e-12, abs=0)


@pytest.mark.parametrize("main, aux", [((63, 120 * FEMTO, 500 * PICO), (98, 80 * FEMTO, 400 * PICO)),
                                       ((98, 80 * FEMTO, 400 * PICO), (63, 120 * FEMTO, 500 * PICO))])
def test_feeds_leave_f0_unchanged(main, aux):
    # Each collector's feed and its share of the capacitor cancel at f0, so each stage still sees
    # Ropt || -Cdev with both on and the back-off load and a short with the auxiliary stage off.
    network = combiner(main, aux)
    assert {element.name for element in network.elements} >= {"L_feed_main", "L_feed_aux"}
    for stage, (ropt, cdev, _) in (("main", main), ("aux", aux)):
        assert collector_impedance(network, stage, 1, "on") == pytest.approx(parallel(ropt, -cdev), rel=1e-9, abs=0)
    back_off = parallel(network.impedances["Z01"] ** 2 / 50, -main[1])
    assert collector_impedance(network, "main", 1, "off") == pytest.approx(back_off, rel=1e-9, abs=0)
    assert abs(collector_impedance(network, "aux", 1, "off")) < 1e-9


def test_second_harmonic_with_feeds_matches_a_hand_ladder():
    # At 2 f0 each series arm is j 2 Z0 and each section end j 2 / Z0. A feed L adds 1 / (w0^2 L) to its
    # collector's capacitor, j 2 / (w0 L) at 2 f0, and itself -j / (2 w0 L): j 1.5 / (w0 L) net. The off
    # auxiliary collector holds its Cdev, so its node is its section's end and its feed's net term.
    main_feed, aux_feed = 500 * PICO, 800 * PICO
    z01 = z02 = math.sqrt(6300)
    z03 = 100
    aux = 1 / (2j / z02 + 1.5j / (OMEGA * aux_feed))
    junction = 1 / (1 / (2j * z02 + aux) + 2j / z02 + 2j / z03)
    out = 1 / (1 / 50 + 2j / z01 + 2j / z03 + 1 / (2j * z03 + junction))
    collector = 1 / (1 / (2j * z01 + out) + 2j / z01 + 1.5j / (OMEGA * main_feed) - 2j * OMEGA * 120 * FEMTO)
    network = combiner((*LOAD_PULL_MAIN, main_feed), (63, 95 * FEMTO, aux_feed))
    assert collector_impedance(network, "main", 2, "off") == pytest.approx(collector, rel=1e-9, abs=0)
    assert collector == pytest.approx(10.3086 + 139.0898j, abs=1e-3)


# COMBINER, IMPEDANCE AT THE COLLECTORS

def test_second_harmonic_at_the_main_collector_matches_a_hand_ladder():
    # At 2 f0 each series arm is j 2 Z0 and each shunt arm j 2 / Z0. With the auxiliary stage off its
    # collector holds its section's whole capacitance again; the main collector lacks its own Cdev.
    z01 = z02 = math.sqrt(3500)
    z03 = 100
    aux = 1 / (2j / z02)
    junction = 1 / (1 / (2j * z02 + aux) + 2j / z02 + 2j / z03)
    out = 1 / (1 / 50 + 2j / z01 + 2j / z03 + 1 / (2j * z03 + junction))
    collector = 1 / (1 / (2j * z01 + out) + 2j / z01 - 2j * OMEGA * MAIN_CDEV)
    network = combiner((35, MAIN_CDEV), (35, AUX_CDEV))
    assert collector_impedance(network, "main", 2, "off") == pytest.approx(collector, rel=1e-9, abs=0)
    assert collector == pytest.approx(7.4220 - 101.0288j, abs=1e-3)


@pytest.mark.parametrize("main, aux", [((35, MAIN_CDEV), (35, AUX_CDEV)), ((60, AUX_CDEV), (80, MAIN_CDEV))])
def test_back_off_at_f0(main, aux):
    # The main stage sees Z01^2 / RL (2 Ropt for equal stages); the off auxiliary stage, a short.
    network = combiner(main, aux)
    back_off = network.impedances["Z01"] ** 2 / 50
    assert collector_impedance(network, "main", 1, "off") == pytest.approx(parallel(back_off, -main[1]), rel=1e-9, abs=0)
    assert abs(collector_impedance(network, "aux", 1, "off")) < 1e-9


def test_second_harmonic_with_both_stages_on_matches_a_hand_nodal_solve():
    # Nodes main, out, junction, aux at 2 f0 with both Cdev in place, written from the section impedances.
    # At 2 f0 the auxiliary current leads the main current by 180 degrees, 80 / 60 times its amplitude seen
    # from the auxiliary stage and 60 / 80 from the main stage.
    main, aux = (60, MAIN_CDEV), (80, AUX_CDEV)
    z01 = math.sqrt(50 * 60 * (1 + 60 / 80))
    z02 = 60 * 100 / z01
    z03 = 100

    def arm(z0):
        return 1 / (2j * z0)

    def ends(z0):
        return 2j / z0

    matrix = np.array([
        [ends(z01) + arm(z01), -arm(z01), 0, 0],
        [-arm(z01), 1 / 50 + ends(z01) + ends(z03) + arm(z01) + arm(z03), -arm(z03), 0],
        [0, -arm(z03), ends(z02) + ends(z03) + arm(z02) + arm(z03), -arm(z02)],
        [0, 0, -arm(z02), ends(z02) + arm(z02)],
    ])
    main_voltage = np.linalg.solve(matrix, [1, 0, 0, 60 / 80 * cmath.exp(1j * math.pi)])[0]
    aux_voltage = np.linalg.solve(matrix, [80 / 60 * cmath.exp(-1j * math.pi), 0, 0, 1])[3]
    expected = {"main": main_voltage / (1 - 2j * OMEGA * MAIN_CDEV * main_voltage),
                "aux": aux_voltage / (1 - 2j * OMEGA * AUX_CDEV * aux_voltage)}

    network = combiner(main, aux)
    for stage in ("main", "aux"):
        on = collector_impedance(network, stage, 2, "on")
        assert on == pytest.approx(expected[stage], rel=1e-9, abs=0)
        assert on != pytest.approx(collector_impedance(network, stage, 2, "off"), rel=1e-3, abs=0)


# COMBINER, BAD INPUT

@pytest.mark.parametrize("main, aux, message", [
    (None, (35, AUX_CDEV), "the main stage needs its Ropt and Cdev"),
    ((35, MAIN_CDEV), "garbled", "the aux stage needs its Ropt and Cdev"),
    ((35,), (35, AUX_CDEV), "the main stage needs its Ropt and Cdev"),
    ((0, MAIN_CDEV), (35, AUX_CDEV), "main Ropt must be a positive number"),
    ((-35, MAIN_CDEV), (35, AUX_CDEV), "main Ropt must be a positive number"),
    ((35, MAIN_CDEV), (float("nan"), AUX_CDEV), "aux Ropt must be a positive number"),
    ((35, None), (35, AUX_CDEV), "main Cdev must be a positive number"),
    ((35, MAIN_CDEV), (35, 0), "aux Cdev must be a positive number"),
    ((35, MAIN_CDEV), (35, -AUX_CDEV), "aux Cdev must be a positive number"),
    ((35, float("nan")), (35, AUX_CDEV), "main Cdev must be a positive number"),
])
def test_combiner_needs_both_stages(main, aux, message):
    with pytest.raises(ValueError, match=message):
        combiner(main, aux)


@pytest.mark.parametrize("load, f0, message", [
    (0, DESIGN_HZ, "load must be a positive number"),
    (float("nan"), DESIGN_HZ, "load must be a positive number"),
    (50, None, "f0 must be a positive number"),
    (50, -DESIGN_HZ, "f0 must be a positive number"),
])
def test_combiner_needs_a_load_and_a_frequency(load, f0, message):
    with pytest.raises(ValueError, match=message):
        combiner((35, MAIN_CDEV), (35, AUX_CDEV), load=load, f0=f0)


@pytest.mark.parametrize("stage", ["main", "aux"])
@pytest.mark.parametrize("feed", [0, -500 * PICO, float("nan"), "spiral"])
def test_a_feed_must_be_a_positive_inductance(stage, feed):
    stages = {"main": (*LOAD_PULL_MAIN, 500 * PICO), "aux": (63, AUX_CDEV)}
    stages[stage] = (*stages[stage][:2], feed)
    with pytest.raises(ValueError, match=f"^{stage} collector feed must be a positive number"):
        combiner(stages["main"], stages["aux"])
    with pytest.raises(ValueError, match=f"^{stage} collector feed must be a positive number"):
        largest_feed(stage, stages["main"], stages["aux"])


@pytest.mark.parametrize("stage, main, message", [
    ("driver", LOAD_PULL_MAIN, "stage must be one of main, aux"),
    (None, LOAD_PULL_MAIN, "stage must be one of main, aux"),
    ("main", (63, 120 * FEMTO, 500 * PICO, 1), "the main stage needs its Ropt and Cdev"),
    ("main", (63, None), "main Cdev must be a positive number"),
])
def test_largest_feed_needs_a_stage_and_both_stages(stage, main, message):
    with pytest.raises(ValueError, match=message):
        largest_feed(stage, main, (63, AUX_CDEV))


@pytest.mark.parametrize("stage, harmonic, other, message", [
    ("driver", 1, "off", "stage must be one of main, aux"),
    ("main", 0, "off", "harmonic must be a whole number"),
    ("main", 1.5, "off", "harmonic must be a whole number"),
    ("main", True, "off", "harmonic must be a whole number"),
    ("main", 2, "idle", "other must be one of off, on"),
])
def test_collector_impedance_needs_a_stage_a_harmonic_and_a_state(stage, harmonic, other, message):
    network = combiner((35, MAIN_CDEV), (35, AUX_CDEV))
    with pytest.raises(ValueError, match=message):
        collector_impedance(network, stage, harmonic, other)


# INTERSTAGE, THE PAPER'S DESIGN EXAMPLE

def test_table_three_through_the_interstage():
    # The CB Doherty paper, Section IV-B: Rs = 60 ohm, Rm = Ra = 2 ohm, an equal split, Z01m = Z01a = 4 ohm.
    # Its 31 ohm sections are transformers there and pi-sections here.
    network = interstage(60, Emitter(2, 200 * PICO), Emitter(2, 200 * PICO), 1.0, main_section=4, aux_section=4)
    assert network.common == 60
    assert matches_printed(network.impedances["Z02m"], "31")
    assert matches_printed(network.impedances["Z02a"], "31")
    assert network.impedances["Z03m"] == pytest.approx(120, rel=1e-12, abs=0)

    elements = values(network)
    assert matches_printed(elements["L01m"] / PICO, "22.7")
    assert matches_printed(elements["L01a"] / PICO, "22.7")
    section_01 = elements["C_main_1"] - 1 / (OMEGA * network.impedances["Z02m"])
    assert matches_printed(section_01 / PICO, "1.42")
    section_03 = elements["C_common"] - 1 / (OMEGA * network.impedances["Z02a"])
    assert matches_printed(section_03 / FEMTO, "47.4")


def test_auxiliary_branch_is_maximally_flat_by_default():
    # Section IV-B gives Z01a = 5.57 and Z02a = 43.12 ohm for the same case by the theory of small
    # reflections. Its main-branch values (3.44, 15.5 and 69.83 ohm) do not carry over: here Z03m is
    # held at the branch's level, 2 Rs, as in the paper's second method.
    network = interstage(60, Emitter(2, 200 * PICO), Emitter(2, 200 * PICO), 1.0)
    assert matches_printed(network.impedances["Z01a"], "5.57")
    assert matches_printed(network.impedances["Z02a"], "43.12")
    assert network.impedances["Z03m"] == pytest.approx(120, rel=1e-12, abs=0)


# INTERSTAGE, SECOND METHOD, ABCD CASCADE

MAIN_EMITTER = Emitter(2.5, 200 * PICO, 80 * FEMTO)
AUX_EMITTER = Emitter(3.0, 150 * PICO)


def series(impedance: complex) -> np.ndarray:
    return np.array([[1, impedance], [0, 1]], dtype=complex)


def shunt(admittance: complex) -> np.ndarray:
    return np.array([[1, 0], [admittance, 1]], dtype=complex)


def cascade(network, frequency: float) -> dict[str, complex]:
    """Common-node and emitter voltages for 1 A into the common node, each branch an ABCD cascade."""
    omega = 2 * math.pi * frequency
    element = values(network)

    def inductor(name):
        return 1j * omega * element[name]

    def capacitor(name):
        return 1j * omega * element[name]

    branches = {
        "main": (series(inductor("L03m")) @ shunt(capacitor("C_main_2")) @ series(inductor("L02m"))
                 @ shunt(capacitor("C_main_1")) @ series(inductor("L01m")),
                 capacitor("C_emitter_main") + 1 / inductor("L_return_main") + 1 / network.main.resistance
                 + 1j * omega * network.main.capacitance),
        "aux": (series(inductor("L02a")) @ shunt(capacitor("C_aux_1")) @ series(inductor("L01a")),
                capacitor("C_emitter_aux") + 1 / inductor("L_return_aux") + 1 / network.aux.resistance
                + 1j * omega * network.aux.capacitance),
    }
    common = capacitor("C_common")
    ratios = {}
    for name, ((a, b), (c, d)), load in ((name, chain, load) for name, (chain, load) in branches.items()):
        ratios[name] = a + b * load
        common += (c + d * load) / (a + b * load)
    voltage = 1 / common
    return {"common": voltage, "main": voltage / ratios["main"], "aux": voltage / ratios["aux"]}


@pytest.mark.parametrize("main, aux", [(MAIN_EMITTER, AUX_EMITTER), (AUX_EMITTER, MAIN_EMITTER)])
@pytest.mark.parametrize("drive_ratio", [1.0, 1.5])
def test_interstage_at_f0_by_nodal_solve_and_cascade(main, aux, drive_ratio):
    network = interstage(100, main, aux, drive_ratio)
    nodal = branch_voltages(network)
    abcd = cascade(network, DESIGN_HZ)
    for node in ("common", "main", "aux"):
        assert nodal[node] == pytest.approx(abcd[node], rel=1e-9, abs=0)

    assert nodal["common"] == pytest.approx(100, rel=1e-9, abs=0)
    offset = nodal["main"] / nodal["aux"]
    assert abs(offset) == pytest.approx(1 / drive_ratio, rel=1e-9, abs=0)
    assert math.degrees(cmath.phase(offset)) == pytest.approx(-90, abs=1e-6)


def test_interstage_off_f0_by_nodal_solve_and_cascade():
    network = interstage(100, MAIN_EMITTER, AUX_EMITTER, 1.5)
    for frequency in (24e9, 32e9):
        nodal = branch_voltages(network, frequency)
        abcd = cascade(network, frequency)
        for node in ("common", "main", "aux"):
            assert nodal[node] == pytest.approx(abcd[node], rel=1e-9, abs=0)
        assert abs(nodal["common"] - 100) > 1


def test_power_split_follows_the_drive_ratio():
    # 1.5 times the amplitude on 3 ohm against 2.5 ohm: the auxiliary branch takes 1.5^2 x 2.5 / 3 = 1.875
    # times the main branch's power, so the branches stand at 100 x 2.875 and 100 x 2.875 / 1.875 ohm.
    network = interstage(100, MAIN_EMITTER, AUX_EMITTER, 1.5)
    assert network.impedances["Z03m"] == pytest.approx(287.5, rel=1e-12, abs=0)
    voltages = branch_voltages(network)
    main_power = abs(voltages["main"]) ** 2 / MAIN_EMITTER.resistance
    aux_power = abs(voltages["aux"]) ** 2 / AUX_EMITTER.resistance
    assert aux_power / main_power == pytest.approx(1.875, rel=1e-9, abs=0)
    assert (main_power + aux_power) / 2 == pytest.approx(100 / 2, rel=1e-9, abs=0)


def test_driver_sees_its_resistance_and_the_blocks():
    # Each drain's block is -j 0.1 x 50 ohm, so the drains see 100 - j10 ohm; a common node of 40 ohm
    # changes the balun's arms only.
    for common in (None, 40):
        network = interstage(100, MAIN_EMITTER, AUX_EMITTER, 1.5, common=common)
        assert driver_impedance(network) == pytest.approx(100 - 10j, rel=1e-9, abs=0)
    assert values(network)["C_block_p"] == pytest.approx(1 / (OMEGA * 5), rel=1e-12, abs=0)
    assert values(network)["L_balun_p"] == pytest.approx(math.sqrt(100 * 40) / OMEGA, rel=1e-12, abs=0)


def test_an_off_auxiliary_emitter_opens_its_branch():
    # An off auxiliary emitter is its junction capacitance alone; the two inversions of its branch
    # take it to a high impedance at the common node, so at back-off the drive goes to the main branch.
    network = interstage(100, MAIN_EMITTER, AUX_EMITTER, 1.5)
    element = values(network)
    emitter = 1j * OMEGA * (element["C_emitter_aux"] + 30 * FEMTO) + 1 / (1j * OMEGA * element["L_return_aux"])
    (a, b), (c, d) = series(1j * OMEGA * element["L02a"]) @ shunt(1j * OMEGA * element["C_aux_1"]) \
        @ series(1j * OMEGA * element["L01a"])
    branch = 1 / ((c + d * emitter) / (a + b * emitter) + 1j / network.impedances["Z02a"])  # with its share of C_common
    assert abs(branch) > 10 * network.impedances["Z03m"]


# INTERSTAGE, EMITTER RETURN

def test_return_spiral_is_absorbed_by_a_larger_capacitor():
    network = interstage(100, MAIN_EMITTER, AUX_EMITTER, 1.5)
    for name, emitter, section in (("main", MAIN_EMITTER, "Z01m"), ("aux", AUX_EMITTER, "Z01a")):
        expected = (1 / (OMEGA * network.impedances[section]) + 1 / (OMEGA ** 2 * emitter.return_inductance)
                    - emitter.capacitance)
        assert values(network)[f"C_emitter_{name}"] == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("stage", ["main", "aux"])
def test_emitter_capacitance_just_past_the_return_fails(stage):
    reference = interstage(100, MAIN_EMITTER, AUX_EMITTER, 1.5)
    section = 1 / (OMEGA * reference.impedances["Z01m" if stage == "main" else "Z01a"])
    spiral = 150 * PICO
    limit = section + 1 / (OMEGA ** 2 * spiral)
    emitters = {"main": MAIN_EMITTER, "aux": AUX_EMITTER}

    emitters[stage] = Emitter(3.0 if stage == "aux" else 2.5, spiral, limit * 1.001)
    with pytest.raises(ValueError, match=rf"^{stage} emitter: .* the return spiral cannot be absorbed") as failure:
        interstage(100, emitters["main"], emitters["aux"], 1.5)
    largest = float(re.search(r"under ([0-9.]+) pH", str(failure.value)).group(1)) * PICO
    assert largest == pytest.approx(1 / (OMEGA ** 2 * (limit * 1.001 - section)), rel=1e-3, abs=0)

    emitters[stage] = Emitter(emitters[stage].resistance, spiral, limit * 0.999)
    network = interstage(100, emitters["main"], emitters["aux"], 1.5)
    assert values(network)[f"C_emitter_{stage}"] == pytest.approx(limit * 0.001, rel=1e-6, abs=0)


# INTERSTAGE, BAD INPUT

@pytest.mark.parametrize("arguments, message", [
    ({"driver": None}, "driver resistance must be a positive number"),
    ({"driver": 0}, "driver resistance must be a positive number"),
    ({"main": None}, "the main emitter needs its resistance and return inductance"),
    ({"aux": (3.0,)}, "the aux emitter needs its resistance and return inductance"),
    ({"main": Emitter(-2.5, 200 * PICO)}, "main emitter resistance must be a positive number"),
    ({"aux": Emitter(float("nan"), 150 * PICO)}, "aux emitter resistance must be a positive number"),
    ({"main": Emitter(2.5, 0)}, "main return inductance must be a positive number"),
    ({"aux": Emitter(3.0, None)}, "aux return inductance must be a positive number"),
    ({"main": Emitter(2.5, 200 * PICO, -FEMTO)}, "main emitter capacitance must be a number of zero or more"),
    ({"aux": Emitter(3.0, 150 * PICO, float("nan"))}, "aux emitter capacitance must be a number of zero or more"),
    ({"drive_ratio": None}, "drive ratio must be a positive number"),
    ({"drive_ratio": -1.5}, "drive ratio must be a positive number"),
    ({"drive_ratio": float("nan")}, "drive ratio must be a positive number"),
    ({"common": 0}, "common node resistance must be a positive number"),
    ({"main_section": -4}, "main section must be a positive number"),
    ({"block": 0}, "block must be a positive number"),
])
def test_interstage_needs_its_inputs(arguments, message):
    given = {"driver": 100, "main": MAIN_EMITTER, "aux": AUX_EMITTER, "drive_ratio": 1.5} | arguments
    with pytest.raises(ValueError, match=message):
        interstage(**given)
