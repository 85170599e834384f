import math
from pathlib import Path

import klayout.db as db
import pytest

from phenix_tiles import design, em_check, kit, tech

CASES = Path(__file__).parent / "cases"
LENGTH = 1.0  # rppd body in um: its top end spans y 1.13 to 1.43, its bottom end y -0.43 to -0.13


# LAYOUTS

def draw(cell, layer, left, bottom, right, top):
    cell.shapes(cell.layout().layer(*tech.LAYERS[layer])).insert(db.DBox(left, bottom, right, top))


def label(cell, metal, text, x, y):
    index = cell.layout().layer(*tech.LAYERS[f"{metal}.text"])
    cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def via_array(cell, via, x, y, columns, rows):
    rule = tech.VIA_RULES[via]
    pitch = rule.size + rule.space
    left = x - (columns * pitch - rule.space) / 2
    bottom = y - (rows * pitch - rule.space) / 2
    for column in range(columns):
        for row in range(rows):
            cut_x, cut_y = left + column * pitch, bottom + row * pitch
            draw(cell, via, cut_x, cut_y, cut_x + rule.size, cut_y + rule.size)


def feed(top, x, net, line, width=6.0, cuts=(7, 2), reach=20.0, labelled=True):
    """rppd at x, its top end reached from label net by a Metal2 line, a Via1 array and a Metal1 stub,
    its bottom end on a 6 um Metal1 stub to label net_out."""
    resistor = kit.device(top.layout(), "rppd", w=f"{width:g}u", l=f"{LENGTH:g}u", b=0)
    top.insert(db.DCellInstArray(resistor.cell_index(), db.DTrans(db.DVector(x, 0))))
    middle = x + width / 2

    # top end up to Metal2
    draw(top, "Metal1", middle - 3, LENGTH + 0.13, middle + 3, 3.0)
    via_array(top, "Via1", middle, 2.5, *cuts)
    draw(top, "Metal2", middle - 3, 2.0, middle + 3, 3.0)
    draw(top, "Metal2", middle - line / 2, 2.5, middle + line / 2, reach)
    if labelled:
        label(top, "Metal2", net, middle, reach)

    # bottom end
    draw(top, "Metal1", middle - 3, -10.0, middle + 3, -0.13)
    label(top, "Metal1", f"{net}_out", middle, -10.0)
    return middle


@pytest.fixture
def top():
    layout = kit.new_layout()  # held here, since a cell does not keep its layout alive
    yield layout.create_cell("em_case")


def write(top, tmp_path):
    path = tmp_path / "em_case.gds"
    top.layout().write(str(path))
    return path


def single_feed(top, tmp_path, **options):
    feed(top, 0.0, "in", **options)
    return write(top, tmp_path)


def table(name):
    return CASES / f"{name}.currents.toml"


# LINES AND VIAS

@pytest.mark.parametrize("name, utilisation, passed", [
    ("em_feed_1.99", 1.99 / 2.0, True),
    ("em_feed_2.01", 2.01 / 2.0, False),  # the rms current is the larger here
])
def test_metal2_line_at_its_limit(top, tmp_path, name, utilisation, passed):
    # The 1.00 um Metal2 line carries 2.0 mA; the 14 Via1 cuts 5.6 mA, each rppd head 17 x 0.3 = 5.1 mA.
    report = em_check.check(single_feed(top, tmp_path, line=1.0), table(name))
    worst = report.nets["in"].worst
    assert worst.what == "Metal2 segment"
    assert (worst.x, worst.y) == pytest.approx((3.0, (2.75 + 20.0) / 2))
    assert worst.utilisation == pytest.approx(utilisation)
    assert report.passed is passed
    assert report.worst.name == "in"


@pytest.mark.parametrize("columns, passed", [(5, True), (4, False)])
def test_via_array_short_of_one_cut(top, tmp_path, columns, passed):
    # 2.0 mA at 0.4 mA a cut needs five Via1 cuts; the 1.5 um Metal2 line carries 3.0 mA.
    report = em_check.check(single_feed(top, tmp_path, line=1.5, cuts=(columns, 1)), table("em_feed_2.00"))
    worst = report.nets["in"].worst
    assert worst.what == f"Via1 group of {columns} cuts"
    assert worst.utilisation == pytest.approx(2.0 / (0.4 * columns))
    assert report.passed is passed


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_net_in_either_order(top, tmp_path, order):
    # 1.5 mA on a 0.70 um Metal2 line (1.4 mA) is 1.07 for net a, on a 2.0 um line (4.0 mA) 0.375 for net b.
    lines = {"a": 0.7, "b": 2.0}
    for place, net in enumerate(order):
        feed(top, 20.0 * place, net, lines[net])
    report = em_check.check(write(top, tmp_path), table("em_feed_1.50"))

    assert report.nets["a"].utilisation == pytest.approx(1.5 / 1.4)
    assert report.nets["b"].utilisation == pytest.approx(1.5 / 4.0)
    assert {report.nets[net].worst.what for net in "ab"} == {"Metal2 segment"}
    assert report.worst.name == "a"
    lines = report.lines()
    assert lines[0].startswith("em: a worst 1.07 (Metal2 segment at ")
    assert lines[-1] == "em: em_case FAIL (1 net over its limit)"


def test_tee_splits_by_the_conductance_of_its_arms(top, tmp_path):
    middle = feed(top, 0.0, "t", 1.0, reach=10.5, labelled=False)
    draw(top, "Metal2", middle - 10.0, 9.5, middle + 30.0, 10.5)
    label(top, "Metal2", "t", middle - 10.0, 10.0)
    label(top, "Metal2", "t", middle + 30.0, 10.0)
    report = em_check.check(write(top, tmp_path), table("em_feed_2.00"))

    # A hand calculation in this comment: both arms are Metal2, 1.0 um wide, at 0.088 ohm a square.
    #   left arm, 10 um from the stem:  R1 = 0.088 x 10 / 1.0 = 0.88 ohm
    #   right arm, 30 um from the stem: R2 = 0.088 x 30 / 1.0 = 2.64 ohm
    # Both labels are at 0 V, so the stem's 2.0 mA splits as I1 / I2 = G1 / G2 = R2 / R1 = 3:
    #   I1 = 2.0 x 2.64 / 3.52 = 1.5 mA, I2 = 2.0 x 0.88 / 3.52 = 0.5 mA
    arms = {round(item.x - middle, 3): item.current_ma for item in report.nets["t"].items
            if item.what == "Metal2 segment" and item.y == pytest.approx(10.0)}
    assert arms == pytest.approx({-5.0: 1.5, 15.0: 0.5})
    assert report.passed


# DEVICES

def test_rppd_held_to_its_body_width(top, tmp_path):
    # A 1 um wide rppd carries 1.2 mA, so 1.21 mA is 1.008 of it. Its heads limit it first: each
    # slot contact, 0.86 um long, counts floor((0.86 + 0.18) / 0.34) = 3 cuts, 0.9 mA.
    report = em_check.check(single_feed(top, tmp_path, line=1.0, width=1.0), table("em_feed_1.21"))
    for net in ("in", "in_out"):
        items = {item.what: item for item in report.nets[net].items}
        assert items["rppd body"].allowed_ma == pytest.approx(1.2)
        assert items["rppd body"].utilisation == pytest.approx(1.21 / 1.2)
        assert items["rppd head of 3 cuts"].allowed_ma == pytest.approx(0.9)
    assert not report.passed


@pytest.mark.parametrize("rotation", range(4))
@pytest.mark.parametrize("mirror", [False, True])
def test_rotated_layout_checks_alike(top, tmp_path, rotation, mirror):
    feed(top, 0.0, "in", 1.0)
    top.transform(db.Trans(rotation, mirror, 0, 0))
    report = em_check.check(write(top, tmp_path), table("em_feed_1.99"))
    assert report.nets["in"].worst.what == "Metal2 segment"
    assert report.nets["in"].utilisation == pytest.approx(1.99 / 2.0)
    assert report.nets["in_out"].utilisation == pytest.approx(1.99 / 5.1)  # the rppd head
    assert report.passed


# FAILURES

@pytest.mark.parametrize("name, message", [
    ("em_absent", "no such design file"),
    ("em_garbled", "not TOML"),
    ("em_no_dc", "missing key terminal.feed.dc_ma"),
    ("em_unknown_pin", "table names npn99.C, which no device has"),
])
def test_bad_current_table_fails(top, tmp_path, name, message):
    report = em_check.check(single_feed(top, tmp_path, line=1.0), table(name))
    assert not report.passed
    assert any(message in text for text in report.messages())


@pytest.mark.parametrize("rotation", [0, 1])
def test_net_missing_from_the_table_fails(top, tmp_path, rotation):
    feed(top, 0.0, "in", 1.5)
    layout = top.layout()
    transistor = kit.device(layout, "npn13G2", Nx=1)
    pins = transistor.shapes(layout.layer(*tech.LAYERS["Metal1.pin"])).each()
    base = min((shape.dbbox() for shape in pins), key=lambda box: box.center().y)
    trans = db.DTrans(rotation, False, db.DVector(20.0, 0.0))
    top.insert(db.DCellInstArray(transistor.cell_index(), trans))
    stub = db.DBox(base.left, base.bottom - 6.0, base.right, base.top).transformed(trans)
    draw(top, "Metal1", stub.left, stub.bottom, stub.right, stub.top)
    end = trans * db.DPoint(base.center().x, base.bottom - 6.0)
    label(top, "Metal1", "b", end.x, end.y)

    report = em_check.check(write(top, tmp_path), table("em_feed_2.00"))
    assert "net b: 1 npn13G2.B pin has no current in the table" in report.messages()
    assert report.nets["in"].passed
    assert not report.passed


def test_missing_gds_fails(tmp_path, capsys):
    report = em_check.check(tmp_path / "absent.gds", table("em_feed_2.00"))
    assert not report.passed
    assert any("no such file" in text for text in report.messages())
    assert em_check.main([str(tmp_path / "absent.gds"), str(table("em_feed_2.00"))]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "em: absent FAIL (1 error)"


@pytest.mark.parametrize("shape, message", [
    (("TRANS", 0.0, 0.0, 1.0, 1.0), "shape on layer 26/0, which the check does not read"),
    (("Via2", 2.905, 2.405, 3.095, 2.595), "Via2 cut with no Metal3 of the top cell over it"),
])
def test_unread_shape_fails(top, tmp_path, shape, message):
    feed(top, 0.0, "in", 1.0)
    draw(top, *shape)
    report = em_check.check(write(top, tmp_path), table("em_feed_1.99"))
    assert not report.passed
    assert any(text.startswith(message) for text in report.messages())


# NON-FINITE CURRENTS
# hbt_array_4 against its own table, one collector current changed to nan or inf.

ROOT = Path(__file__).parent.parent
UNIT_TABLE = ROOT / "cells" / "hbt_array" / "unit_2e.currents.toml"


@pytest.fixture(scope="module")
def array_gds(tmp_path_factory):
    from helpers import build_cells
    built = build_cells(tmp_path_factory.mktemp("build"), CASES / "hbt_array_4.toml")
    return built / "gds" / "hbt_array_4.gds"


def collector_table(tmp_path, key, value):
    text = UNIT_TABLE.read_text()
    head, collector = text.split("[terminal.collector]\n")
    line = next(line for line in collector.splitlines() if line.startswith(f"{key} = "))
    path = tmp_path / "unit.currents.toml"
    path.write_text(f"{head}[terminal.collector]\n" + collector.replace(line, f"{key} = {value}", 1))
    return path


def test_array_passes_on_its_own_table(array_gds, tmp_path):
    report = em_check.check(array_gds, collector_table(tmp_path, "peak_ma", "5.33"))
    assert report.passed, report.lines()


@pytest.mark.parametrize("value", ["nan", "inf"])
@pytest.mark.parametrize("key", ["dc_ma", "rms_ma", "peak_ma"])
def test_current_that_is_no_finite_figure_fails(array_gds, tmp_path, capsys, key, value):
    table_path = collector_table(tmp_path, key, value)
    report = em_check.check(array_gds, table_path)
    assert not report.passed
    assert f"key terminal.collector.{key} is {value}, no finite current" in report.messages()[0]
    assert em_check.main([str(array_gds), str(table_path)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "em: hbt_array_4 FAIL (1 error)"


def test_nan_peak_fails_on_the_comparison_alone(array_gds, tmp_path, monkeypatch):
    # With the loader's check stood aside, the collector rating's nan must still fail.
    monkeypatch.setattr(design, "_finite_currents", lambda path, name, entry: None)
    report = em_check.check(array_gds, collector_table(tmp_path, "peak_ma", "nan"))
    assert not report.errors
    failing = [net for net in report.nets.values() if not net.passed]
    assert failing and all(net.worst.what.startswith("npn13G2") for net in failing)
    assert not report.passed


@pytest.mark.parametrize("first", [True, False], ids=["nan_first", "nan_second"])
def test_nan_utilisation_is_worst_and_over_in_either_order(first):
    unknown = em_check.Item("npn13G2 collector", 0.0, 0.0, math.nan, 8.0)
    known = em_check.Item("Metal2 segment", 1.0, 0.0, 0.5, 2.0)
    net = em_check.NetResult("c", [unknown, known] if first else [known, unknown])
    assert net.worst is unknown and net.over and not net.passed
    clean = em_check.NetResult("b", [known])
    report = em_check.Report("case", {"c": net, "b": clean} if first else {"b": clean, "c": net})
    assert report.worst is net and not report.passed
    assert report.lines()[-1] == "em: case FAIL (1 net over its limit)"


# COMMAND LINE

def test_command_line_prints_each_net_and_the_verdict(top, tmp_path, capsys):
    path = str(single_feed(top, tmp_path, line=1.0))
    assert em_check.main([path, str(table("em_feed_1.99"))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" worst ")[0] for line in lines[:-1]] == ["em: in", "em: in_out"]
    assert lines[-1] == "em: em_case pass"

    assert em_check.main([path, str(table("em_feed_2.01")), "--cell", "em_case"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("em: in worst ")
    assert lines[0].endswith("(Metal2 segment at (3, 11.375), 2.01 mA of 2.00 mA)")
    assert lines[-1] == "em: em_case FAIL (1 net over its limit)"


# DIFFUSION AND DUMMIES

def diffusion_under(top, left, bottom, right, top_edge):
    draw(top, "Activ", left, bottom, right, top_edge)
    draw(top, "pSD", left - 0.03, bottom - 0.03, right + 0.03, top_edge + 0.03)
    x = left + 0.1
    while x + 0.16 <= right - 0.1:
        draw(top, "Cont", x, bottom + 0.1, x + 0.16, bottom + 0.26)
        draw(top, "Cont", x, top_edge - 0.26, x + 0.16, top_edge - 0.1)
        x += 0.34


def test_diffusion_under_a_line_takes_none_of_its_current(top, tmp_path):
    # The bottom stub of the rppd carries its 2.0 mA to in_out on 6 um of Metal1 (6 mA); contacted
    # Activ beside it on the same net must not relieve the metal, so the figure stays 2.0 / 6.0.
    middle = feed(top, 0.0, "in", line=1.5)
    diffusion_under(top, middle - 3, -9.0, middle + 3, -1.0)
    report = em_check.check(write(top, tmp_path), table("em_feed_2.00"))
    stub = [item for item in report.nets["in_out"].items if item.what == "Metal1 segment"]
    assert max(item.utilisation for item in stub) == pytest.approx(2.0 / 6.0)
    assert report.passed


def test_metal_joined_only_through_diffusion_fails(top, tmp_path):
    # The label sits on a Metal1 island that reaches the stub only through contacted Activ.
    feed(top, 0.0, "in", line=1.5)
    layout = top.layout()
    for shape in list(top.shapes(layout.layer(*tech.LAYERS["Metal1.text"])).each()):
        if shape.text_string == "in_out":
            shape.delete()
    draw(top, "Metal1", -4.0, -14.0, 10.0, -12.0)
    label(top, "Metal1", "in_out", 3.0, -13.0)
    diffusion_under(top, -4.0, -14.0, 10.0, -9.5)
    report = em_check.check(write(top, tmp_path), table("em_feed_2.00"))
    assert not report.passed
    assert report.nets["in_out"].error


def test_shorted_dummy_carries_no_current(top, tmp_path):
    # An npn13G2 with every pin on the labelled ground net is a dummy: its pins need no table entry.
    layout = top.layout()
    feed(top, 0.0, "in", line=1.5)
    dummy = kit.device(layout, "npn13G2", Nx=1)
    top.insert(db.DCellInstArray(dummy.cell_index(), db.DTrans(db.DVector(30.0, 0.0))))
    draw(top, "Metal1", 29.0, -1.26, 29.4, 1.25)  # collector to base at the strip end
    draw(top, "Metal2", 29.075, -0.785, 30.925, 0.77)
    via_array(top, "Via1", 29.2, 0.0, 1, 3)
    draw(top, "Metal1", 29.0, -3.0, 31.0, -1.02)
    label(top, "Metal1", "gnd", 30.0, -2.5)
    report = em_check.check(write(top, tmp_path), table("em_feed_2.00"))
    assert report.passed, report.lines()
    assert report.nets["gnd"].utilisation == pytest.approx(0.0)


# SERIES DEVICES

def test_link_between_two_resistors_carries_their_current(top, tmp_path):
    # Two rppd in series: the first feeds from label in, the second ends on in_out. The Metal1 link
    # between their free ends has no label, and one rppd end feeds the other, so the 1.0 um link
    # carries the table's 2.0 mA: 2.0 / 1.0 = 2.0 of its 1 mA/um.
    layout = top.layout()
    for x in (0.0, 10.0):
        resistor = kit.device(layout, "rppd", w="6u", l=f"{LENGTH:g}u", b=0)
        top.insert(db.DCellInstArray(resistor.cell_index(), db.DTrans(db.DVector(x, 0))))
    draw(top, "Metal1", 0.0, LENGTH + 0.13, 6.0, LENGTH + 0.43)
    draw(top, "Metal1", 2.5, LENGTH + 0.13, 3.5, 6.0)
    label(top, "Metal1", "in", 3.0, 6.0)
    draw(top, "Metal1", 0.02, -0.43, 5.98, -0.13)
    draw(top, "Metal1", 2.5, -3.0, 3.5, -0.13)
    draw(top, "Metal1", 2.5, -3.0, 13.5, -2.0)
    draw(top, "Metal1", 12.5, -3.0, 13.5, -0.13)
    draw(top, "Metal1", 10.02, -0.43, 15.98, -0.13)
    draw(top, "Metal1", 12.5, LENGTH + 0.13, 13.5, 6.0)
    label(top, "Metal1", "in_out", 13.0, 6.0)
    report = em_check.check(write(top, tmp_path), table("em_feed_2.00"))
    link = [result for name, result in report.nets.items() if name.startswith("rppd.ends")]
    assert len(link) == 1 and not link[0].error
    assert link[0].utilisation == pytest.approx(2.0)
    assert not report.passed


def test_net_of_device_pins_without_a_source_fails(top, tmp_path):
    # Collector and base of one npn13G2 joined, no label: nothing can supply the two pins.
    layout = top.layout()
    transistor = kit.device(layout, "npn13G2", Nx=1)
    top.insert(db.DCellInstArray(transistor.cell_index(), db.DTrans(db.DVector(0.0, 0.0))))
    draw(top, "Metal1", -0.925, -1.26, -0.6, 1.25)
    report = em_check.check(write(top, tmp_path), CASES / "em_npn_pins.currents.toml")
    assert not report.passed
    assert any("no label and no source pin" in result.error for result in report.nets.values())


# SPIRALS

@pytest.mark.parametrize("milliamps, passed", [(104.9, True), (105.1, False)])
def test_spiral_winding_held_to_its_width(tmp_path, milliamps, passed):
    # spiral_100p winds 7 um of TopMetal2, and its crossings would be TopMetal1 at 15 mA/um: 105 mA.
    # The 45-degree winding inside the marker is the inductor2 and is not traced as routing.
    from helpers import build_cells
    built = build_cells(tmp_path / "build", Path(__file__).parent.parent / "cells" / "spiral" / "spiral_100p.toml")
    table = tmp_path / "winding.currents.toml"
    table.write_text(f'source = "a test table"\n\n[terminal.winding]\npins = ["inductor2.ends"]\n'
                     f"dc_ma = {milliamps}\nrms_ma = {milliamps}\npeak_ma = {milliamps}\n")
    report = em_check.check(built / "gds" / "spiral_100p.gds", table)
    assert not report.errors
    worst = report.worst.worst
    assert worst.what == "inductor2 winding"
    assert worst.utilisation == pytest.approx(milliamps / 105.0)
    assert report.passed is passed


# DC PORTS

def base_with_bypass(top):
    """npn13G2 at the origin whose base reaches label b on a 0.5 um Metal1 trunk, and whose base plate
    climbs to Metal5 on the bottom plate of a 10 x 10 um bypass MIM; the top plate goes to label gnd."""
    layout = top.layout()
    transistor = kit.device(layout, "npn13G2", Nx=1)
    top.insert(db.DCellInstArray(transistor.cell_index(), db.DTrans()))
    draw(top, "Metal1", -0.975, -6.5, 2.825, -1.02)
    draw(top, "Metal1", -10.975, -2.0, -0.975, -1.5)
    label(top, "Metal1", "b", -10.9, -1.75)

    # stack to Metal5
    for lower, via in zip(tech.METALS[:4], tech.VIAS[:4]):
        if lower != "Metal1":
            draw(top, lower, -0.6, -6.5, 2.4, -3.5)
        via_array(top, via, 0.9, -5.0, 5, 5)
    draw(top, "Metal5", -0.6, -8.0, 2.4, -3.5)

    bypass = kit.device(layout, "cmim", w="10u", l="10u")
    top.insert(db.DCellInstArray(bypass.cell_index(), db.DTrans(db.DVector(-4.0, -18.0))))
    draw(top, "TopMetal1", 0.0, -20.0, 2.0, -17.5)
    label(top, "TopMetal1", "gnd", 1.0, -19.5)


@pytest.mark.parametrize("name, trunk, passed", [
    ("bypass_base", 4.0 / 0.5, False),  # both 2 mA rms sinks fed through the trunk
    ("bypass_base_dc", 0.017 / 0.5, True),  # the bypass feeds the base, the trunk carries the base DC
])
def test_dc_port_takes_no_rf_current_past_a_bypass(top, tmp_path, name, trunk, passed):
    base_with_bypass(top)
    report = em_check.check(write(top, tmp_path), table(name))
    assert not report.messages(), report.messages()
    line = [item for item in report.nets["b"].items if item.what == "Metal1 segment" and item.x < -1.0]
    assert max(item.utilisation for item in line) == pytest.approx(trunk)
    assert report.passed is passed


@pytest.mark.parametrize("name, message", [
    ("bypass_ports_garbled", "key dc_ports must list port names"),
    ("bypass_ports_number", "key dc_ports must list port names"),
    ("bypass_port_unknown", "table names DC port bias, which labels no net"),
])
def test_bad_dc_ports_fail(top, tmp_path, name, message):
    base_with_bypass(top)
    report = em_check.check(write(top, tmp_path), table(name))
    assert not report.passed
    assert any(message in text for text in report.messages()), report.messages()
