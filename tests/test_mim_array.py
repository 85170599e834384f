from pathlib import Path

import pytest

from helpers import build_cells, instance_names, port_labels
from phenix_tiles import design, mim_array, space_check
from phenix_tiles.router import Current

ROOT = Path(__file__).parent.parent
TRIM = ROOT / "cells" / "mim_array" / "mim_array_124.toml"
BYPASS = ROOT / "cells" / "mim_array" / "mim_array_bypass.toml"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build_cells(tmp_path_factory.mktemp("build"), TRIM, BYPASS)


def test_unit_capacitance_from_area_and_perimeter():
    # 10 x 10 um at 1.5 fF/um2 is 150 fF, and 40 um of edge at 40 aF/um adds 1.6 fF.
    assert mim_array.unit_pf(design.load(TRIM)) == pytest.approx(0.1516)


def test_bypass_holds_at_least_two_picofarads():
    table = design.load(BYPASS)
    assert sum(table["capacitors"].values()) * mim_array.unit_pf(table) >= 2.0


@pytest.mark.parametrize("change, message", [
    ({"capacitors": {}}, "positive unit count"),
    ({"capacitors": {"a": 0}}, "positive unit count"),
    ({"capacitors": {"a": True}}, "positive unit count"),
    ({"capacitors": {"com": 1}}, "may not name com"),
    ({"unit_width": 80.0, "unit_length": 80.0}, "outside the kit's MIM limits"),
    ({"unit_width": 1.0}, "outside the kit's MIM limits"),
])
def test_bad_array_is_refused(change, message):
    with pytest.raises(design.DesignError, match=message):
        mim_array.check(dict(design.load(TRIM), **change))


@pytest.mark.parametrize("rms_ma, fits", [(20.0, True), (20.01, False)])
def test_unit_too_narrow_for_its_bottom_plate_tab_is_refused(rms_ma, fits):
    # Metal5 carries 2 mA/um, so a 10 um unit takes at most 20 mA through its tab.
    table = design.load(TRIM)
    terminals = dict(table["currents"]["terminal"], unit=Current(0.0, rms_ma))
    table["currents"] = dict(table["currents"], terminal=terminals)
    if fits:
        mim_array.check(table)
    else:
        with pytest.raises(design.DesignError, match="a 10.005 um bottom plate tab does not fit"):
            mim_array.check(table)


def test_ratioed_units_share_one_centroid(built):
    report = (built / "report" / "mim_array_124.json").read_text()
    assert '"grid": "c b c a c b c\\na=a  b=b  c=c"' in report


def test_schematic_puts_the_top_plate_first(built):
    lines = [line.split() for line in (built / "schematic" / "mim_array_124.spice").read_text().splitlines()
             if line.startswith("X")]
    counts = {}
    for _, top_plate, bottom_plate, model, *_ in lines:
        assert (bottom_plate, model) == ("com", "cap_cmim")
        counts[top_plate] = counts.get(top_plate, 0) + 1
    assert counts == {"a": 1, "b": 2, "c": 4}


@pytest.mark.parametrize("cell, units, ports", [("mim_array_124", 7, {"a", "b", "c", "com"}),
                                               ("mim_array_bypass", 4, {"top", "com"})])
def test_layout_holds_every_unit_and_labels_every_port(built, cell, units, ports):
    gds = built / "gds" / f"{cell}.gds"
    assert instance_names(gds) == ["cmim"] * units
    assert port_labels(gds) == ports


@pytest.mark.parametrize("cell", ["mim_array_124", "mim_array_bypass"])
def test_layout_keeps_the_wide_line_spaces(built, cell):
    (result,) = space_check.check_gds(str(built / "gds" / f"{cell}.gds"))
    assert result.ok, result.line()
