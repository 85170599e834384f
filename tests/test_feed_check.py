import math
import shutil
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from helpers import build_cells
from phenix_tiles import design, feed_check, kit, route, tech
from phenix_tiles.feed_check import FeedError, Result, Worst

ROOT = Path(__file__).parent.parent
DESIGN = ROOT / "cells" / "hbt_array" / "hbt_array_24.toml"


def grover(length, width, thickness):
    """Grover and Rosa bar: mu0 / (2 pi) l (ln(2 l / (w + t)) + 1/2 + (w + t) / (3 l))."""
    section = width + thickness
    return 2e-7 * length * (math.log(2 * length / section) + 0.5 + section / (3 * length))


NETLIST = """* a route netlist of two units
.subckt pair c b erf edc gnd
XQ1 c_1 b_1 e_1 gnd npn13G2 Nx=2
XQ2 c_2 b_2 e_2 gnd npn13G2 Nx=2
XC1 erf e_1 cap_cmim w=14e-6 l=24e-6 m=1
R1 c c_1 0.1 tc1=0.0038
L1 c c_2 10p
.ends pair
"""


def write(tmp_path, text, name="pair.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ROUTE NETLIST

def test_netlist_and_units_are_read(tmp_path):
    cell, ports, body = feed_check.read_netlist(write(tmp_path, NETLIST))
    assert (cell, ports) == ("pair", ["c", "b", "erf", "edc", "gnd"])
    units = feed_check.read_units(body)
    assert [(unit.name, unit.collector, unit.emitter, unit.emitters) for unit in units] == \
        [("XQ1", "c_1", "e_1", 2), ("XQ2", "c_2", "e_2", 2)]


@pytest.mark.parametrize("replace, message", [
    (("XQ2 c_2 b_2 e_2 gnd npn13G2 Nx=2", "XQ2 c_2 b_2 e_2 gnd sub2 npn13G2 Nx=2"), "cannot read the npn13G2 line"),
    (("Nx=2\nXC1", "Nx=2.5\nXC1"), "cannot read the npn13G2 line"),
    (("XQ2 c_2 b_2 e_2 gnd npn13G2 Nx=2", "XQ1 c_2 b_2 e_2 gnd npn13G2 Nx=2"), "names an npn13G2 twice"),
    (("npn13G2", "pnp_mpa"), "holds no npn13G2"),
])
def test_garbled_units_fail(tmp_path, replace, message):
    _, _, body = feed_check.read_netlist(write(tmp_path, NETLIST.replace(*replace)))
    with pytest.raises(FeedError, match=message):
        feed_check.read_units(body)


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace(".ends pair\n", ""), "one .subckt and its .ends"),
    (NETLIST + NETLIST.split("\n", 1)[1], "one .subckt and its .ends"),
    ("+ c b\n" + NETLIST, "continuation line opens"),
    (NETLIST + "R9 a b 1\n", "lines outside the subcircuit"),
    (NETLIST.replace(".subckt pair c b erf edc gnd", ".subckt pair"), "names no ports"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    with pytest.raises(FeedError, match=message):
        feed_check.read_netlist(write(tmp_path, text))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FeedError, match="no route netlist"):
        feed_check.read_netlist(tmp_path / "absent.spice")


def test_other_ports_fail(tmp_path):
    cell, ports, body = feed_check.read_netlist(write(tmp_path, NETLIST.replace("erf edc gnd", "erf gnd edc")))
    with pytest.raises(FeedError, match="not c b erf edc gnd"):
        feed_check.decks(cell, ports, body, feed_check.read_units(body))


def test_decks_sense_every_emitter_and_probe_every_collector(tmp_path):
    cell, ports, body = feed_check.read_netlist(write(tmp_path, NETLIST))
    units = feed_check.read_units(body)
    decks = feed_check.decks(cell, ports, body, units)
    for unit in units:
        sensed = unit.name.lower()
        assert f"{unit.name} {unit.collector} {unit.base} feed_sense_{sensed} gnd npn13G2" in decks["biased"]
        assert f"Vsense_{unit.name} {unit.emitter} feed_sense_{sensed} dc 0" in decks["biased"]
        assert f"Iprobe_{unit.name} 0 {unit.collector} dc 0 ac 0" in decks["unbiased"]
    # 4 emitters at 0.4 mA leave through edc
    assert "Iport_edc edc 0 dc 1.6m" in decks["biased"]
    one = feed_check.decks(cell, ports, body, units, probed=units[1:])["unbiased"]
    assert "Iprobe_XQ1" not in one and "Iprobe_XQ2" in one


# LIMITS

def design_with(tmp_path, replace=None):
    text = DESIGN.read_text()
    for old, new in (replace or {}).items():
        assert old in text
        text = text.replace(old, new)
    return write(tmp_path, text, "array.toml")


def test_limits_are_read():
    assert feed_check.load_limits(DESIGN) == {"harmonic": 120.0, "collector": 1.08, "emitter": 1.25}


@pytest.mark.parametrize("replace, message", [
    ({"feed_harmonic_limit_ohm = 120.0": "feed_harmonic_limit_ohm = nan"}, "no finite number"),
    ({"feed_harmonic_limit_ohm = 120.0": 'feed_harmonic_limit_ohm = "120"'}, "no finite number"),
    ({"feed_collector_spread_limit = 1.08": "feed_collector_spread_limit = true"}, "no finite number"),
    ({"feed_emitter_spread_limit = 1.25": "feed_emitter_spread_limit = 0.9"}, "out of range"),
    ({"feed_harmonic_limit_ohm = 120.0": "feed_harmonic_limit_ohm = -1.0"}, "out of range"),
    ({"feed_emitter_spread_limit = 1.25  # largest over smallest |Ie| at f0, erf driven\n": ""}, "no finite number"),
    ({"cell =": "cell ="}, None),
])
def test_bad_limits_fail(tmp_path, replace, message):
    path = design_with(tmp_path, replace)
    if message is None:
        assert feed_check.load_limits(path)["emitter"] == 1.25
        return
    with pytest.raises(FeedError, match=message):
        feed_check.load_limits(path)


def test_garbled_design_fails(tmp_path):
    with pytest.raises(FeedError, match="not TOML"):
        feed_check.load_limits(write(tmp_path, "feed_harmonic_limit_ohm = \n", "array.toml"))


# FIGURES

NAMES = ["XQ1", "XQ2"]
HZ = np.array([24e9, 30e9])


@pytest.mark.parametrize("values, unit, hz", [
    ([[1 + 1j, 3], [2, 1]], "XQ2", 24e9),
    ([[3j, 1], [2, 1]], "XQ1", 24e9),
    ([[1, 2], [5, 1]], "XQ1", 30e9),
    ([[1, 2], [1, -5]], "XQ2", 30e9),
])
def test_largest_picks_the_unit_and_frequency(values, unit, hz):
    worst = feed_check.largest(np.array(values, dtype=complex), NAMES, HZ)
    assert (worst.unit, worst.hz) == (unit, hz)
    assert worst.value == pytest.approx(np.max(np.abs(values)))


@pytest.mark.parametrize("values, ratio, unit, smallest, hz", [
    ([[1.0, 1.1], [1.0, 1.2]], 1.2, "XQ2", "XQ1", 30e9),
    ([[1.2, 1.0], [1.1, 1.0]], 1.2, "XQ1", "XQ2", 24e9),
    ([[-1.3, 1j], [1.0, 1.0]], 1.3, "XQ1", "XQ2", 24e9),
])
def test_spread_is_largest_over_smallest_where_greatest(values, ratio, unit, smallest, hz):
    worst, least = feed_check.spread(np.array(values, dtype=complex), NAMES, HZ)
    assert worst.value == pytest.approx(ratio)
    assert (worst.unit, least, worst.hz) == (unit, smallest, hz)


@pytest.mark.parametrize("values, names", [
    ([[1.0, 0.0], [1.0, 1.0]], NAMES),
    ([[1.0, math.nan], [1.0, 1.0]], NAMES),
    ([[1.0], [1.0]], ["XQ1"]),
    ([[1.0, 1.0]], NAMES),
])
def test_spread_without_two_good_units_fails(values, names):
    with pytest.raises(FeedError):
        feed_check.spread(np.array(values, dtype=complex), names, HZ)


def test_largest_of_nan_fails():
    with pytest.raises(FeedError, match="nan"):
        feed_check.largest(np.array([[1.0, math.inf], [1.0, 1.0]]), NAMES, HZ)


LIMITS = {"harmonic": 120.0, "collector": 1.08, "emitter": 1.25}


def result(harmonic=100.0, collector=1.05, emitter=1.2):
    return Result("pair", NAMES, {order: Worst(harmonic if order == 3 else 10.0, "XQ2", order * 28e9)
                                  for order in feed_check.HARMONICS},
                  np.ones((2, 3)), np.ones((2, 3)), (Worst(collector, "XQ2", 30e9), "XQ1"), (Worst(emitter, "XQ1", 24e9), "XQ2"),
                  4.0, np.ones((2, 2)))


@pytest.mark.parametrize("figures, failing", [
    ({}, []),
    ({"harmonic": 120.0}, []),
    ({"harmonic": 120.01}, ["harmonic limit"]),
    ({"collector": 1.08}, []),
    ({"collector": 1.0801}, ["collector voltage spread"]),
    ({"emitter": 1.25}, []),
    ({"emitter": 1.2501}, ["emitter current spread"]),
    ({"harmonic": math.nan}, ["harmonic limit"]),
    ({"emitter": math.nan}, ["emitter current spread"]),
])
def test_each_limit_holds_up_to_its_value(figures, failing):
    found = feed_check.verdicts(result(**figures), LIMITS)
    assert len(found) == len(failing)
    for message, expected in zip(found, failing):
        assert expected in message


def test_report_says_pass_or_fail():
    assert feed_check.report(result(), LIMITS)[-1] == "feed: pair PASS"
    lines = feed_check.report(result(emitter=1.3), LIMITS)
    assert lines[-1] == "feed: pair FAIL"
    assert any("XQ1 over XQ2 at 24 GHz" in line for line in lines)


# NGSPICE OUTPUT

def wrdata(path, vectors, points, values, header=None):
    lines = [" ".join(header or ["frequency"] + [name for vector in vectors for name in (vector, vector)])]
    for point, row in zip(points, values):
        lines.append(" ".join([f"{point:.8e}"] + [f"{part:.8e}" for value in row
                                                  for part in (value.real, value.imag)]))
    path.write_text("\n".join(lines) + "\n")


def test_wrdata_is_read(tmp_path):
    path = tmp_path / "z.txt"
    wrdata(path, ["v(a)", "v(b)"], HZ, [[1 + 2j, 3], [4, 5 - 6j]])
    values = feed_check.read_wrdata(path, ["v(a)", "v(b)"], HZ)
    assert values.tolist() == [[1 + 2j, 3], [4, 5 - 6j]]


@pytest.mark.parametrize("kind, message", [
    ("missing", "wrote no"),
    ("empty", "is empty"),
    ("header", "not the vectors asked for"),
    ("rows", "rows of"),
    ("text", "no number"),
    ("nan", "nan or inf"),
    ("frequency", "not on the frequencies"),
])
def test_garbled_wrdata_fails(tmp_path, kind, message):
    path = tmp_path / "z.txt"
    points, values, header = HZ, [[1, 2], [3, 4]], None
    if kind == "header":
        header = ["frequency", "v(a)", "v(a)", "v(c)", "v(c)"]
    elif kind == "rows":
        points, values = HZ[:1], values[:1]
    elif kind == "nan":
        values = [[1, math.nan], [3, 4]]
    elif kind == "frequency":
        points = HZ + 1e6
    if kind != "missing":
        wrdata(path, ["v(a)", "v(b)"], points, [[complex(v) for v in row] for row in values], header)
    if kind == "empty":
        path.write_text("")
    elif kind == "text":
        path.write_text(path.read_text().replace("3.00000000e+00", "three", 1))
    with pytest.raises(FeedError, match=message):
        feed_check.read_wrdata(path, ["v(a)", "v(b)"], HZ)


def test_measure_reads_a_whole_run(tmp_path):
    units = [feed_check.Unit("XQ1", "c_1", "b_1", "e_1", 2), feed_check.Unit("XQ2", "c_2", "b_2", "e_2", 2)]
    band = feed_check.band()
    for order in feed_check.HARMONICS:
        for number, unit in enumerate(units, start=1):
            values = [[complex(order * number + index, 0)] for index in range(len(band))]
            wrdata(tmp_path / f"z_{unit.name.lower()}_{order}.txt", [f"v({unit.collector})"], order * band, values)
    wrdata(tmp_path / "collector.txt", ["v(c_1)", "v(c_2)"], band, [[1.0, 1.02 + 0j]] * len(band))
    emitter = [[1e-3, 1.1e-3 if index == 3 else 1e-3] for index in range(len(band))]
    wrdata(tmp_path / "emitter.txt", ["i(vsense_xq1)", "i(vsense_xq2)"], band,
           [[complex(value) for value in row] for row in emitter])
    found = feed_check.measure(tmp_path, "pair", units, 4.0)
    # the band's last point, 30 GHz, is the greatest, and 28 GHz is its ninth
    assert found.harmonic[4].value == pytest.approx(20.0) and found.harmonic[4].unit == "XQ2"
    assert found.harmonic[4].hz == pytest.approx(120e9)
    assert found.collector[0].value == pytest.approx(1.02)
    assert found.emitter[0].value == pytest.approx(1.1) and found.emitter[0].hz == pytest.approx(band[3])
    assert found.per_unit.tolist() == [[14.0, 15.0, 16.0], [16.0, 18.0, 20.0]]
    assert found.carrier.tolist() == [[10.0, 11.0, 12.0], [12.0, 14.0, 16.0]]
    (tmp_path / "emitter.txt").unlink()
    with pytest.raises(FeedError, match="wrote no emitter.txt"):
        feed_check.measure(tmp_path, "pair", units, 4.0)


def test_command_line_fails_without_a_netlist(tmp_path, capsys):
    assert feed_check.main([str(tmp_path / "absent.spice"), str(DESIGN), "--out", str(tmp_path / "run")]) == 1
    assert "feed: no route netlist" in capsys.readouterr().out


# SECOND METHOD
# The far unit of hbt_array_24 at 3 x 28 GHz, unbiased with pin c shorted, against the reactance of its
# strap and of the collector bus from the unit to the pin, each a Grover bar. The strap is the unit's
# Metal1 collector strip from its pin to the landing, then the via stack of the landing's size up to
# the bus; the bus is the TopMetal2 bar of the design's width from the unit's strip to the pin.

def test_far_unit_against_its_strap_and_bus(tmp_path):
    built = build_cells(tmp_path / "build", DESIGN)
    gds, schematic = built / "gds" / "hbt_array_24.gds", built / "schematic" / "hbt_array_24.spice"
    assert route.main([str(gds), str(schematic), "--out", str(tmp_path / "route")]) == 0
    extraction = route.extract(gds, schematic)
    dbu = extraction.routes.traced.dbu
    origins = [(origin[0] * dbu, origin[1] * dbu) for model, _, _, origin in extraction.devices if model == "npn13G2"]

    layout = db.Layout()
    layout.read(str(gds))
    text = layout.layer(*tech.LAYERS["TopMetal2.text"])
    [pin] = [shape.dtext for shape in layout.top_cell().shapes(text).each() if shape.text_string == "c"]
    far = max(range(len(origins)), key=lambda index: abs(origins[index][0] + 0.925 - pin.x))

    cell, ports, body = feed_check.read_netlist(tmp_path / "route" / "hbt_array_24.spice")
    units = feed_check.read_units(body)
    unit = units[far]
    assert unit.name == f"XQ{far + 1}"
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    (folder / "unbiased.sp").write_text(feed_check.decks(cell, ports, body, units, probed=[unit])["unbiased"])
    feed_check.ngspice(folder, "unbiased.sp")
    impedance = feed_check.read_wrdata(folder / f"z_{unit.name.lower()}_3.txt", [f"v({unit.collector})"],
                                       3 * feed_check.band())[:, 0]
    simulated = abs(impedance[int(np.argmin(abs(feed_check.band() - 28e9)))])

    table = design.load(DESIGN)
    bus = grover(abs(origins[far][0] + 0.925 - pin.x) * 1e-6, table["collector_width"] * 1e-6,
                 tech.METAL_THICKNESS_UM["TopMetal2"] * 1e-6)
    strip = grover((5.3 - 1.13) * 1e-6, 3.7e-6, tech.METAL_THICKNESS_UM["Metal1"] * 1e-6)
    rise = (tech.metal_bottom_um("TopMetal2") + tech.METAL_THICKNESS_UM["TopMetal2"] / 2
            - tech.metal_bottom_um("Metal1") - tech.METAL_THICKNESS_UM["Metal1"] / 2)
    stack = grover(rise * 1e-6, 3.7e-6, 2e-6)
    hand = 2 * math.pi * 84e9 * (bus + strip + stack)
    # about 81 um of bus: 44 pH, with 6 pH of strap 26 ohm at 84 GHz
    assert 20 < hand < 32
    assert simulated == pytest.approx(hand, rel=0.3)
