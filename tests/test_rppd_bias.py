from pathlib import Path

import pytest

from helpers import build_cells, instance_names, port_labels
from phenix_tiles import design, rppd_bias
from phenix_tiles.router import Current

ROOT = Path(__file__).parent.parent
REFERENCE = ROOT / "cells" / "rppd_bias" / "rppd_bias_ref.toml"
DAMPING = ROOT / "cells" / "rppd_bias" / "rppd_bias_damp.toml"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build_cells(tmp_path_factory.mktemp("build"), REFERENCE, DAMPING)


def with_current(table, milliamps, min_width=0.5):
    terminal = dict(table["currents"]["terminal"], segment=Current(milliamps, milliamps))
    return dict(table, min_width=min_width, currents=dict(table["currents"], terminal=terminal))


# SIZING

def test_reference_segment_from_its_share_of_the_resistance():
    # 1740 ohm over 4 is 435 ohm; (435 x 2 um - 70 ohm um) / 260 ohm/sq = 3.077 um, up to 3.08 um
    table = design.load(REFERENCE)
    assert rppd_bias.segment_width(table) == pytest.approx(2.0)
    assert rppd_bias.segment_length(table, 2.0) == pytest.approx(3.08)


@pytest.mark.parametrize("milliamps, width", [
    (2.1, 2.34),  # seven head contacts: 7 x 0.34 - 0.18 + 0.14
    (2.11, 2.68),  # eight
    (2.4, 2.68),  # eight contacts still hold 2.4 mA
    (2.41, 3.02),  # nine
])
def test_head_contacts_set_the_width(milliamps, width):
    assert rppd_bias.segment_width(with_current(design.load(DAMPING), milliamps)) == pytest.approx(width)


def test_minimum_width_holds_for_a_small_current():
    assert rppd_bias.segment_width(with_current(design.load(DAMPING), 0.1, min_width=1.5)) == pytest.approx(1.5)


def test_parallel_segments_take_the_resistance_times_their_count():
    assert rppd_bias.segment_ohm(design.load(DAMPING)) == pytest.approx(150.0)


def test_segment_under_the_minimum_length_is_refused():
    table = dict(design.load(DAMPING), arrangement="series", segments=6)
    with pytest.raises(design.DesignError, match="0.5 um rppd minimum"):
        rppd_bias.segment_length(table, rppd_bias.segment_width(table))


def test_unknown_arrangement_is_refused():
    with pytest.raises(design.DesignError, match="key arrangement is 'serial'"):
        rppd_bias.check(dict(design.load(REFERENCE), arrangement="serial"))


# NETS

@pytest.mark.parametrize("count, nets", [
    (1, [("p", "n")]),
    (2, [("p", "m1"), ("n", "m1")]),
    (3, [("p", "m1"), ("m2", "m1"), ("m2", "n")]),
])
def test_series_chain_turns_at_alternate_ends(count, nets):
    assert rppd_bias._nets(count, True) == nets


def test_schematic_matches_the_chain(built):
    lines = [line.split() for line in (built / "schematic" / "rppd_bias_ref.spice").read_text().splitlines()
             if line.startswith("X")]
    assert [line[1:5] for line in lines] == [["p", "m1", "sub!", "rppd"], ["m2", "m1", "sub!", "rppd"],
                                            ["m2", "m3", "sub!", "rppd"], ["n", "m3", "sub!", "rppd"]]


@pytest.mark.parametrize("cell, segments", [("rppd_bias_ref", 4), ("rppd_bias_damp", 6)])
def test_layout_holds_every_segment_and_labels_both_ports(built, cell, segments):
    gds = built / "gds" / f"{cell}.gds"
    assert instance_names(gds) == ["rppd"] * segments
    assert port_labels(gds) == set(rppd_bias.PORTS)
