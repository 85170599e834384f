from pathlib import Path

import pytest

from helpers import build_cells, instance_names, port_labels
from phenix_tiles import design, mirror

ROOT = Path(__file__).parent.parent
DESIGN = ROOT / "cells" / "mirror" / "mirror_8.toml"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build_cells(tmp_path_factory.mktemp("build"), DESIGN)


def test_degeneration_length_from_resistance():
    # (1000 ohm x 2 um - 2 x 35 ohm um) / 260 ohm/sq = 7.423 um, rounded up to 7.43 um
    assert mirror.degeneration_length(design.load(DESIGN)) == pytest.approx(7.43)


@pytest.mark.parametrize("width, refused", [(0.22, False), (0.21, True)])
def test_degeneration_width_held_to_the_rppd_limit(width, refused):
    # 0.255 mA over 1.2 mA/um is 0.2125 um.
    table = dict(design.load(DESIGN), degeneration_width=width, degeneration_ohm=1000.0)
    if refused:
        with pytest.raises(design.DesignError, match="degeneration_width"):
            mirror.degeneration_length(table)
    else:
        assert mirror.degeneration_length(table) > 0.5


def test_too_little_degeneration_is_refused():
    table = dict(design.load(DESIGN), degeneration_ohm=50.0)
    with pytest.raises(design.DesignError, match="0.5 um minimum"):
        mirror.degeneration_length(table)


def test_schematic_has_ratio_reference_and_shorted_dummies(built):
    lines = [line.split() for line in (built / "schematic" / "mirror_8.spice").read_text().splitlines()
             if line.startswith("X")]
    transistors = [line for line in lines if line[5] == "npn13G2"]
    assert sum(line[1:3] == ["out", "ref"] for line in transistors) == 8
    assert sum(line[1] == line[2] == "ref" for line in transistors) == 1
    dummies = [line for line in transistors if line[1:5] == ["gnd"] * 4]
    assert len(dummies) == 16
    resistors = [line for line in lines if line[4] == "rppd"]
    assert len(resistors) == 25 and all(line[2] == "gnd" for line in resistors)


def test_reference_sits_at_the_centre_of_the_core(built):
    grid = (built / "report" / "mirror_8.json").read_text()
    assert '". . . . .\\n. a a a .\\n. a b a .\\n. a a a .\\n. . . . .\\na=out  b=ref"' in grid


def test_layout_holds_every_unit_and_labels_every_port(built):
    gds = built / "gds" / "mirror_8.gds"
    assert instance_names(gds) == sorted(["npn13G2", "rppd"] * 25)
    assert port_labels(gds) == set(mirror.PORTS)
