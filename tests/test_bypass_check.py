import math
from pathlib import Path

import klayout.db as db
import pytest

from phenix_tiles import bypass_check, kit, tech
from test_em_check import draw, label, via_array

CASES = Path(__file__).parent / "cases"


# HAND VALUES
# Partial inductance of the route from the base pin to the bypass plate: a Metal1 bar 1 um wide and
# 0.42 um thick from the middle of the base pin down to a column of 2 x 2 via arrays (0.6 x 0.6 um),
# which climbs from the Metal1 mid-plane at 1.25 um to Metal5's at 5.335 um. The bar and the column
# are at right angles and share no mutual term.

def grover(length, width, thickness):
    """Grover and Rosa bar: mu0 / (2 pi) l (ln(2 l / (w + t)) + 1/2 + (w + t) / (3 l))."""
    section = width + thickness
    return 2e-7 * length * (math.log(2 * length / section) + 0.5 + section / (3 * length))


def collinear(first, second, gap):
    """Grover, filaments on one line with a gap between their near ends:
    mu0 / (4 pi) ((l + m + g) ln(l + m + g) - (l + g) ln(l + g) - (m + g) ln(m + g) + g ln g)."""
    def term(value):
        return value * math.log(value) if value > 0 else 0.0
    return 1e-7 * (term(first + second + gap) - term(first + gap) - term(second + gap) + term(gap))


VIAS = [0.995e-6, 1.03e-6, 1.03e-6, 1.03e-6]  # Via1 to Via4, mid-plane to mid-plane
# 0.280 + 3 x 0.294 pH alone, 1.133 pH of mutual terms: 2.296 pH
COLUMN = sum(grover(height, 0.6e-6, 0.6e-6) for height in VIAS) + sum(
    2 * collinear(VIAS[i], VIAS[j], sum(VIAS[i + 1:j])) for i in range(4) for j in range(i + 1, 4))


def hand(bar_um: float) -> float:
    # 20 um: 2e-7 x 20e-6 x (ln(40 / 1.42) + 0.5 + 1.42 / 60) = 15.448 pH, with the column 17.743 pH
    return grover(bar_um * 1e-6, 1e-6, 0.42e-6) + COLUMN


def test_hand_values():
    assert COLUMN == pytest.approx(2.296e-12, rel=1e-3, abs=0)
    assert hand(20.0) == pytest.approx(17.743e-12, rel=1e-4, abs=0)
    assert hand(30.0) == pytest.approx(27.852e-12, rel=1e-4, abs=0)


# LAYOUTS

@pytest.fixture
def top():
    layout = kit.new_layout()  # held here, since a cell does not keep its layout alive
    yield layout.create_cell("bypass_case")


def unit(top, x: float, bar: float, ground: str | None = "gnd", bypass: bool = True) -> None:
    """npn13G2 at (x, 0) whose base runs bar um down Metal1 to the bypass. Collector and emitter end
    on labels."""
    layout = top.layout()
    transistor = kit.device(layout, "npn13G2", Nx=1)
    top.insert(db.DCellInstArray(transistor.cell_index(), db.DTrans(db.DVector(x, 0))))
    draw(top, "Metal1", x - 0.925, 1.01, x + 0.925, 3.0)
    label(top, "Metal1", "c", x, 3.0)
    draw(top, "Metal2", x - 0.745, -0.785, x + 0.745, 0.77)
    label(top, "Metal2", "e", x, 0.0)

    # base bar from the middle of the pin, y -1.14, down to the bypass
    y = -1.14 - bar
    draw(top, "Metal1", x - 0.5, y - 0.5, x + 0.5, -1.02)
    if bypass:
        bypass_at(top, x, y, ground)


def bypass_at(top, x: float, y: float, ground: str) -> None:
    """Via column at (x, y) from Metal1 onto the bottom plate of a 10 x 10 um cmim centred there, whose
    top plate goes to a label on TopMetal1."""
    for via, upper in zip(tech.VIAS[:4], tech.METALS[1:5]):
        via_array(top, via, x, y, 2, 2)
        draw(top, upper, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    capacitor = kit.device(top.layout(), "cmim", w="10u", l="10u")
    top.insert(db.DCellInstArray(capacitor.cell_index(), db.DTrans(db.DVector(x - 5.0, y - 5.0))))
    draw(top, "TopMetal1", x - 1.0, y - 8.0, x + 1.0, y - 4.5)
    label(top, "TopMetal1", ground, x, y - 8.0)


def join_grounds(top, bypasses, rail: float) -> None:
    """TopMetal1 from the ground stub of each bypass at (x, y) to a rail at y = rail below them all. Each
    stub turns right under its own MIM and drops 6 um to the right of it, clear of the others."""
    for x, y in bypasses:
        draw(top, "TopMetal1", x - 1.0, y - 8.0, x + 8.0, y - 6.0)
        draw(top, "TopMetal1", x + 6.0, rail, x + 8.0, y - 6.0)
    left, right = min(x for x, _ in bypasses), max(x for x, _ in bypasses)
    draw(top, "TopMetal1", left + 6.0, rail, right + 8.0, rail + 2.0)


def write(top, tmp_path) -> Path:
    path = tmp_path / "bypass_case.gds"
    top.layout().write(str(path))
    return path


def limit(tmp_path, value) -> Path:
    path = tmp_path / "design.toml"
    path.write_text(f"cell = \"bypass_case\"\nbypass_limit_ph = {value!r}\n")
    return path


# LIMIT

@pytest.mark.parametrize("scale, passed", [(1.01, True), (0.99, False)])
def test_straight_bar_at_its_limit(top, tmp_path, scale, passed, capsys):
    unit(top, 0.0, 20.0)
    value = hand(20.0) * 1e12
    report = bypass_check.check(write(top, tmp_path), limit(tmp_path, value * scale))
    [found] = report.units
    assert found.inductance == pytest.approx(value * 1e-12, rel=1e-3, abs=0)
    assert found.bypass == pytest.approx((-5.0, -26.14))
    assert report.passed is passed

    assert bypass_check.main([str(write(top, tmp_path)), str(limit(tmp_path, value * scale))]) == (0 if passed else 1)
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"bypass: npn13G2 at (0, 0), bypass at (-5, -26.14), {value:.2f} pH"
    assert lines[-1] == ("bypass: bypass_case PASS" if passed else "bypass: bypass_case FAIL (over the limit)")


@pytest.mark.parametrize("order", [(20.0, 30.0), (30.0, 20.0)])
def test_worst_of_two_in_either_order(top, tmp_path, order):
    for place, bar in enumerate(order):
        unit(top, 15.0 * place, bar)
    join_grounds(top, [(15.0 * place, -1.14 - bar) for place, bar in enumerate(order)], -45.0)
    report = bypass_check.check(write(top, tmp_path), limit(tmp_path, 100.0))
    assert not report.errors
    assert [found.inductance for found in report.units] == pytest.approx([hand(bar) for bar in order], rel=1e-3, abs=0)
    assert report.worst.position == (15.0 * order.index(30.0), 0.0)
    assert report.passed
    assert report.lines()[-2] == (f"bypass: worst {hand(30.0) * 1e12:.2f} pH at npn13G2 "
                                  f"({15 * order.index(30.0)}, 0), limit 100 pH")


@pytest.mark.parametrize("order", [(15.0, 30.0), (30.0, 15.0)])
def test_nearest_of_two_bypasses_counts(top, tmp_path, order):
    # One base bar 30 um long with a bypass at 15 um and one at its end, drawn in either order.
    unit(top, 0.0, 30.0, bypass=False)
    for bar in order:
        bypass_at(top, 0.0, -1.14 - bar, "gnd")
    join_grounds(top, [(0.0, -1.14 - bar) for bar in order], -45.0)
    report = bypass_check.check(write(top, tmp_path), limit(tmp_path, 100.0))
    assert not report.errors
    [found] = report.units
    assert found.inductance == pytest.approx(hand(15.0), rel=1e-3, abs=0)
    assert found.bypass == pytest.approx((-5.0, -21.14))


# FAILURES

def test_missing_bypass_fails(top, tmp_path):
    unit(top, 0.0, 20.0, bypass=False)
    draw(top, "TopMetal1", 10.0, 0.0, 20.0, 2.0)
    label(top, "TopMetal1", "gnd", 10.0, 1.0)
    report = bypass_check.check(write(top, tmp_path), limit(tmp_path, 100.0))
    assert not report.errors
    assert report.lines()[0] == "bypass: npn13G2 at (0, 0): no bypass"
    assert not report.passed


@pytest.mark.parametrize("joined", [True, False])
def test_bypasses_to_ground_stubs_that_do_not_connect_fail(top, tmp_path, joined, capsys):
    unit(top, 0.0, 20.0)
    unit(top, 15.0, 20.0)
    if joined:
        join_grounds(top, [(0.0, -21.14), (15.0, -21.14)], -35.0)
    path = write(top, tmp_path)
    report = bypass_check.check(path, limit(tmp_path, 100.0))
    assert [found.inductance for found in report.units] == pytest.approx([hand(20.0)] * 2, rel=1e-3)
    assert report.errors == ([] if joined else ["label gnd marks 2 nets that do not connect"])
    assert report.passed is joined

    assert bypass_check.main([str(path), str(limit(tmp_path, 100.0))]) == (0 if joined else 1)
    lines = capsys.readouterr().out.splitlines()
    if joined:
        assert lines[-1] == "bypass: bypass_case PASS"
    else:
        assert "bypass: label gnd marks 2 nets that do not connect" in lines
        assert lines[-1] == "bypass: bypass_case FAIL (1 error)"


@pytest.mark.parametrize("ground, passed", [("agnd", True), ("gnd", False)])
def test_ground_named_on_the_command_line(top, tmp_path, ground, passed, capsys):
    unit(top, 0.0, 20.0, ground="agnd")
    path = write(top, tmp_path)
    report = bypass_check.check(path, limit(tmp_path, 100.0), ground=ground)
    assert report.errors == ([] if passed else ["no net labelled gnd"])
    assert report.passed is passed

    assert bypass_check.main([str(path), str(limit(tmp_path, 100.0)), "--ground", ground]) == (0 if passed else 1)
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == ("bypass: bypass_case PASS" if passed else "bypass: bypass_case FAIL (1 npn13G2 without a "
                         "bypass to ground, 1 error)")


def test_bypass_not_returning_to_ground_fails(top, tmp_path):
    unit(top, 0.0, 20.0, ground="vcc")
    unit(top, 15.0, 20.0)
    report = bypass_check.check(write(top, tmp_path), limit(tmp_path, 100.0))
    assert report.units[0].error == "the cmim at (-5, -26.14) on its base returns to net vcc, not gnd"
    assert not report.units[1].error
    assert not report.passed


@pytest.mark.parametrize("text, message", [
    (None, "no such design file"),
    ("cell = \"bypass_case\"\n", "missing key bypass_limit_ph"),
    ("bypass_limit_ph = \"ten\"\n", "key bypass_limit_ph is 'ten', not a positive number of pH"),
    ("bypass_limit_ph = -1.0\n", "key bypass_limit_ph is -1.0, not a positive number of pH"),
    ("bypass_limit_ph = true\n", "key bypass_limit_ph is True, not a positive number of pH"),
    ("bypass_limit_ph = [\n", "not TOML"),
])
def test_bad_limit_fails(top, tmp_path, text, message):
    unit(top, 0.0, 20.0)
    design = tmp_path / "design.toml"
    if text is not None:
        design.write_text(text)
    report = bypass_check.check(write(top, tmp_path), design)
    assert not report.passed
    assert any(message in error for error in report.errors), report.errors


def test_missing_gds_fails(tmp_path, capsys):
    assert bypass_check.main([str(tmp_path / "absent.gds"), str(limit(tmp_path, 10.0))]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines == [f"bypass: no such file {tmp_path / 'absent.gds'}", "bypass: absent FAIL (1 error)"]


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is no stream")
    report = bypass_check.check(path, limit(tmp_path, 10.0))
    assert not report.passed
    assert report.errors[0].startswith(f"cannot read {path}")


def test_cell_without_npn13g2_fails(top, tmp_path):
    draw(top, "TopMetal1", 0.0, 0.0, 10.0, 2.0)
    label(top, "TopMetal1", "gnd", 0.0, 1.0)
    report = bypass_check.check(write(top, tmp_path), limit(tmp_path, 10.0))
    assert report.lines()[-1] == "bypass: bypass_case FAIL (no npn13G2)"
