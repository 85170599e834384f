import re
from pathlib import Path

import pytest

from helpers import build_cells, instance_names, port_labels, read_top
from phenix_tiles import design, hbt_array, tech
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


@pytest.mark.parametrize("peak_ma, refused", [(5.6, False), (5.62, True)])
def test_emitter_peak_held_to_the_knee(peak_ma, refused):
    # Two emitters at 2.8 mA each is 5.6 mA for the unit.
    table = design.load(ROOT / "cells/hbt_array/hbt_array_8.toml")
    table = dict(table, currents=dict(table["currents"], peak=dict(table["currents"]["peak"], collector=peak_ma)))
    if refused:
        with pytest.raises(design.DesignError, match="over the 2.8 mA that the knee allows"):
            hbt_array.check(table)
    else:
        hbt_array.check(table)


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


# LAYOUT

@pytest.mark.parametrize("path", DESIGNS, ids=lambda p: p.stem)
def test_layout_holds_each_unit_and_labels_every_port(built, path):
    table = design.load(path)
    gds = built / "gds" / f"{table['cell']}.gds"
    layout, top = read_top(gds)
    assert top.name == table["cell"]
    assert instance_names(gds) == sorted(["npn13G2", "rppd", "cmim"] * table["units"])
    assert port_labels(gds) == set(hbt_array.PORTS)


def test_report_states_ballast_and_feed(built):
    report = (built / "report" / "hbt_array_24.json").read_text()
    assert re.search(r'"ballast_ohm": 40.0', report)
    # 14 x 24 um at 1.5 fF/um2 and 40 aF/um of perimeter
    assert re.search(r'"feed_pf": 0.507', report)
