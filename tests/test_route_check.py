import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from helpers import build_cells
from phenix_tiles import corners, extract, feed_check, loadpull, route, route_check
from phenix_tiles.feed_check import FeedError
from phenix_tiles.route_check import CheckError, Point, Runner

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
PAIR = "route_check_pair"
LIMITS = route_check.read_limits()
JUST = 1e-3  # of a limit, either side of it


def write(tmp_path, text, name="route.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


# LIMITS

def test_limits_are_read_from_the_bench_file():
    assert set(LIMITS) == set(route_check.LIMIT_KEYS)
    assert all(value > 0 for value in LIMITS.values())


@pytest.mark.parametrize("key, value", [
    ("k_min", "0.0"), ("s21_db", "-0.2"), ("impedance", '"0.10"'), ("pae_points", "true"), ("vcb_v", "nan"),
    ("pout_db", "[0.2]"), ("transport", None),
])
def test_bad_limits_fail(tmp_path, key, value):
    text, count = re.subn(rf"^{key} = .*$", "" if value is None else f"{key} = {value}",
                          route_check.CONFIG.read_text(), flags=re.MULTILINE)
    assert count == 1
    with pytest.raises(CheckError, match=f"limit {key} is no positive number"):
        route_check.read_limits(write(tmp_path, text))


def test_limits_without_their_table_fail(tmp_path):
    text = route_check.CONFIG.read_text().replace("[limits]", "[limit]")
    with pytest.raises(CheckError, match="no table"):
        route_check.read_limits(write(tmp_path, text))


@pytest.mark.parametrize("text, message", [(None, "no configuration"), ("[limits\nk_min = 1", "not TOML")],
                         ids=["missing", "garbled"])
def test_missing_or_garbled_bench_file_fails(tmp_path, text, message):
    path = tmp_path / "route.toml" if text is None else write(tmp_path, text)
    with pytest.raises(CheckError, match=message):
        route_check.read_limits(path)


# LOAD-PULL POINTS

def test_points_are_each_stage_at_each_corner():
    points = route_check.read_points()
    assert sorted((point.stage, point.corner) for point in points) == sorted(
        (stage, corner) for stage in ("main", "aux") for corner in ("typical", "slow_hot", "fast_cold"))
    assert [(point.stage, point.corner) for point in points if point.units] == [("aux", "fast_cold")]
    assert len({point.load for point in points if point.stage == "main"}) == 1
    assert all(point.load.real > 0 and point.source.real > 0 for point in points)


POINTS = """[check]
units = ["aux", "fast_cold"]
points = [
    { stage = "main", corner = "typical", load_ohm = [30.0, 20.0], source_ohm = [12.0, -2.0] },
    { stage = "main", corner = "slow_hot", load_ohm = [30.0, 20.0], source_ohm = [13.0, -1.5] },
    { stage = "main", corner = "fast_cold", load_ohm = [30.0, 20.0], source_ohm = [10.0, -2.5] },
    { stage = "aux", corner = "typical", load_ohm = [35.0, 45.0], source_ohm = [15.0, 0.0] },
    { stage = "aux", corner = "slow_hot", load_ohm = [32.0, 46.0], source_ohm = [17.0, 0.5] },
    { stage = "aux", corner = "fast_cold", load_ohm = [32.0, 37.0], source_ohm = [14.0, -1.0] },
]
"""
MAIN_TYPICAL = '{ stage = "main", corner = "typical", load_ohm = [30.0, 20.0], source_ohm = [12.0, -2.0] },'


def test_points_of_a_table(tmp_path):
    points = route_check.read_points(write(tmp_path, POINTS))
    assert [point.label for point in points if point.units] == ["aux fast_cold"]
    assert points[4] == Point("aux", "slow_hot", complex(32, 46), complex(17, 0.5), False)


@pytest.mark.parametrize("old, new, message", [
    (MAIN_TYPICAL, "", "each stage at each corner once"),
    (MAIN_TYPICAL, MAIN_TYPICAL + "\n" + MAIN_TYPICAL, "each stage at each corner once"),
    ('stage = "main", corner = "typical"', 'stage = "driver", corner = "typical"', "no known stage"),
    ('stage = "main", corner = "typical"', 'stage = "main", corner = "nokit"', "no known stage"),
    ("load_ohm = [30.0, 20.0], source_ohm = [12.0", "load_ohm = [0.0, 20.0], source_ohm = [12.0",
     "no positive real part"),
    ("load_ohm = [30.0, 20.0], source_ohm = [12.0", "load_ohm = [30.0], source_ohm = [12.0", "no pair of numbers"),
    ("source_ohm = [12.0, -2.0]", 'source_ohm = [12.0, "-2.0"]', "no pair of numbers"),
    ('units = ["aux", "fast_cold"]', 'units = ["aux", "nokit"]', "names no point"),
    ('units = ["aux", "fast_cold"]', 'units = "aux"', "names no stage"),
    ("points = [", "loads = [", "no list of points"),
])
def test_bad_points_fail(tmp_path, old, new, message):
    assert old in POINTS
    with pytest.raises(CheckError, match=message):
        route_check.read_points(write(tmp_path, POINTS.replace(old, new, 1)))


# NETLISTS

def folders(tmp_path, reduced_text=None, reduced_name=f"{PAIR}.spice"):
    full, reduced = tmp_path / "full", tmp_path / "reduced"
    full.mkdir()
    reduced.mkdir()
    shutil.copy(CASES / f"{PAIR}.spice", full / f"{PAIR}.spice")
    text = (CASES / f"{PAIR}_reduced.spice").read_text() if reduced_text is None else reduced_text
    (reduced / reduced_name).write_text(text)
    return full, reduced


def test_reduced_netlist_with_the_same_units_is_taken(tmp_path):
    units = route_check.matched_units(*folders(tmp_path), PAIR)
    assert [(unit.name, unit.collector, unit.emitters) for unit in units] == [("XQ1", "c_1", 2), ("XQ2", "c_2", 2)]


REDUCED = (CASES / f"{PAIR}_reduced.spice").read_text()


@pytest.mark.parametrize("text, error, message", [
    (REDUCED.replace(f".ends {PAIR}\n", ""), FeedError, "one .subckt and its .ends"),
    (REDUCED.replace(f".subckt {PAIR}", ".subckt route_check_other"), CheckError, "not route_check_pair"),
    (REDUCED.replace("c b erf edc gnd", "c b erf gnd edc"), CheckError, "not c b erf edc gnd"),
    (REDUCED.replace("XQ2 c_2 b_2 n2 gnd npn13G2 Nx=2\n", ""), CheckError, "lacking XQ2 Nx=2"),
    (REDUCED.replace("XQ2 c_2 b_2 n2 gnd npn13G2 Nx=2", "XQ2 c_2 b_2 n2 gnd npn13G2 Nx=4"), CheckError,
     "lacking XQ2 Nx=2, adding XQ2 Nx=4"),
    (REDUCED.replace("Nx=2\nXQ1", "Nx=two\nXQ1"), FeedError, "cannot read the npn13G2 line"),
    ("\x00\x01garbled", FeedError, "one .subckt"),
], ids=["no ends", "other cell", "other ports", "unit lost", "unit resized", "unit garbled", "binary"])
def test_garbled_reduced_netlist_fails(tmp_path, text, error, message):
    with pytest.raises(error, match=message):
        route_check.matched_units(*folders(tmp_path, text), PAIR)


def test_missing_reduced_netlist_fails(tmp_path):
    with pytest.raises(FeedError, match="no route netlist"):
        route_check.matched_units(*folders(tmp_path, reduced_name="other.spice"), PAIR)


# FIGURES JUST INSIDE AND JUST PAST EACH LIMIT
# Each case moves one figure of the reduced netlist by its limit, times 1 - JUST or 1 + JUST, in
# either direction, and the row of that figure must pass or fail with it.

def stage(k_min=1.2, s21_db=3.2):
    return {"k_min": k_min, "k_at_ghz": 46.3, "s21_db": s21_db}


def record(pout=12.0, pae=45.0, units=((3.2, 2.4), (3.6, 2.5))):
    return {"pout_dbm": pout, "pae_pct": pae, "saturation_dbm": 6.0, "quiescent_ma": 9.6,
            "units": [{"name": f"XQ{index}", "vcb_max": vcb, "peak_transport_ma": transport}
                      for index, (vcb, transport) in enumerate(units, start=1)]}


POINT = Point("aux", "fast_cold", complex(31.83, 36.87), complex(13.87, -1.11), True)
HARMONIC_HZ = np.array([order * feed_check.band() for order in feed_check.HARMONICS])
IMPEDANCE = (20 + 12j) * np.ones(HARMONIC_HZ.shape)


def rows_for(key, step):
    """The rows of one figure with the reduced value moved by step, in the figure's own terms."""
    if key == "k_min":
        return route_check.stage_rows("cell", "typical", stage(), stage(k_min=1.2 + step), LIMITS)[:1]
    if key == "s21_db":
        return route_check.stage_rows("cell", "typical", stage(), stage(s21_db=3.2 + step), LIMITS)[1:]
    if key == "impedance":
        reduced = IMPEDANCE.copy()
        reduced[1, 4] *= 1 + step
        return route_check.impedance_rows("cell", "XQ1", IMPEDANCE, reduced, LIMITS["impedance"])[1:2]
    if key == "pout_db":
        return route_check.point_rows(POINT, record(), record(pout=12.0 + step), LIMITS)[:1]
    if key == "pae_points":
        return route_check.point_rows(POINT, record(), record(pae=45.0 + step), LIMITS)[1:]
    if key == "vcb_v":
        rows = route_check.unit_rows(POINT, record()["units"], record(units=((3.2 + step, 2.4), (3.6, 2.5)))["units"],
                                     LIMITS)
        return [row for row in rows if row.figure == route_check.VCB]
    rows = route_check.unit_rows(POINT, record()["units"], record(units=((3.2, 2.4), (3.6, 2.5 * (1 + step))))["units"],
                                 LIMITS)
    return [row for row in rows if row.figure == route_check.TRANSPORT]


@pytest.mark.parametrize("key", route_check.LIMIT_KEYS)
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("factor, passed", [(1 - JUST, True), (1 + JUST, False)], ids=["inside", "past"])
def test_each_limit_holds_up_to_its_value(key, sign, factor, passed):
    step = sign * factor * LIMITS[key]
    moved = [row for row in rows_for(key, step) if row.difference != 0]
    assert len(moved) == 1
    assert moved[0].limit == LIMITS[key]
    assert abs(moved[0].difference) == pytest.approx(factor * LIMITS[key])
    assert moved[0].passed is passed
    assert route_check.verdict(rows_for(key, step), {}).endswith("PASS" if passed else "figures past their limits)")


@pytest.mark.parametrize("full, reduced", [(math.nan, 1.0), (1.0, math.nan), (1.0, math.inf)])
def test_a_figure_that_is_no_number_fails(full, reduced):
    assert not route_check.stage_rows("cell", "typical", stage(k_min=full), stage(k_min=reduced), LIMITS)[0].passed


def test_transport_of_zero_on_the_full_netlist_fails():
    rows = route_check.unit_rows(POINT, record(units=((3.2, 0.0),))["units"], record(units=((3.2, 0.0),))["units"],
                                 LIMITS)
    assert [row.passed for row in rows] == [True, False]


def test_impedance_of_zero_on_the_full_netlist_fails():
    full = IMPEDANCE.copy()
    full[2, 7] = 0
    rows = route_check.impedance_rows("cell", "XQ1", full, IMPEDANCE, LIMITS["impedance"])
    assert [row.passed for row in rows] == [True, True, False]


# WORST CORNER, UNIT AND FREQUENCY

@pytest.mark.parametrize("order", [1, -1], ids=["worst last", "worst first"])
def test_worst_corner_of_unequal_differences(order):
    rows = []
    for corner, k_min in (("typical", 1.23), ("fast_cold", 1.16))[::order]:
        rows += route_check.stage_rows("cell", corner, stage(), stage(k_min=k_min), LIMITS)[:1]
    assert route_check.worst(rows).case == "cell fast_cold"
    rows += route_check.stage_rows("cell", "slow_hot", stage(), stage(k_min=math.nan), LIMITS)[:1]
    assert route_check.worst(rows[::order]).case == "cell slow_hot"


@pytest.mark.parametrize("order", [1, -1], ids=["worst last", "worst first"])
def test_worst_unit_of_unequal_differences(order):
    full = record(units=((3.2, 2.4), (3.6, 2.5))[::order])["units"]
    reduced = record(units=((3.25, 2.45), (3.68, 2.52))[::order])["units"]
    rows = route_check.unit_rows(POINT, full, reduced, LIMITS)
    names = ("XQ1", "XQ2")[::order]
    vcb = route_check.worst([row for row in rows if row.figure == route_check.VCB])
    transport = route_check.worst([row for row in rows if row.figure == route_check.TRANSPORT])
    assert vcb.case == f"aux fast_cold {names[1]}" and vcb.difference == pytest.approx(0.08)
    assert transport.case == f"aux fast_cold {names[0]}" and transport.difference == pytest.approx(0.05 / 2.4)


@pytest.mark.parametrize("first, second", [(3, 10), (10, 3)])
def test_impedance_row_is_at_the_frequency_of_the_largest_difference(first, second):
    reduced = IMPEDANCE.copy()
    reduced[0, first] *= 1.04
    reduced[0, second] *= 1.07
    row = route_check.impedance_rows("cell", "XQ1", IMPEDANCE, reduced, LIMITS["impedance"])[0]
    assert row.where == f"{HARMONIC_HZ[0, second] / 1e9:.1f} GHz"
    assert row.difference == pytest.approx(0.07)


def test_impedance_differences_are_complex():
    reduced = IMPEDANCE * np.exp(0.2j)  # the same magnitude, turned by 0.2 rad
    rows = route_check.impedance_rows("cell", "XQ1", IMPEDANCE, reduced, LIMITS["impedance"])
    assert all(row.full == pytest.approx(row.reduced) for row in rows)
    assert all(row.difference == pytest.approx(2 * math.sin(0.1)) and not row.passed for row in rows)


def test_worst_of_nothing_fails():
    with pytest.raises(CheckError):
        route_check.worst([])


# GARBLED RESULTS

@pytest.mark.parametrize("full, reduced, message", [
    (record()["units"], record()["units"][:1], "record units"),
    (record()["units"], [{**unit, "name": "XQ9"} for unit in record()["units"]], "record units"),
    (record()["units"], [], "record units"),
    (record()["units"], record()["units"] * 2, "record units"),
    ([], [], "record units"),
    (record()["units"], [{"name": "XQ1", "vcb_max": 3.2}, record()["units"][1]], "cannot be read"),
    (record()["units"], [{**record()["units"][0], "vcb_max": "high"}, record()["units"][1]], "cannot be read"),
], ids=["unit lost", "unit renamed", "no units", "units twice", "none on either", "no current", "text"])
def test_garbled_unit_records_fail(full, reduced, message):
    with pytest.raises(CheckError, match=message):
        route_check.unit_rows(POINT, full, reduced, LIMITS)


def test_impedance_run_without_its_output_fails(tmp_path, monkeypatch):
    full, _ = folders(tmp_path)
    monkeypatch.setattr(feed_check, "ngspice", lambda folder, deck: "")
    with pytest.raises(FeedError, match="wrote no z_xq2_2.txt"):
        route_check.run_impedance(full, PAIR, "XQ2", tmp_path / "run")
    with pytest.raises(CheckError, match="0 units XQ3"):
        route_check.run_impedance(full, PAIR, "XQ3", tmp_path / "run")


class Sweeping:
    def __init__(self, record):
        self.record = record

    def sweep(self, case):
        return self.record


@pytest.mark.parametrize("change", [
    lambda record: record.pop("units"),
    lambda record: record.update(saturation=5),
    lambda record: record.update(pout_dbm="high"),
    lambda record: record["units"][0].pop("vcb_max"),
], ids=["no units", "saturation past the steps", "text", "unit without Vcb"])
def test_garbled_sweep_record_fails(tmp_path, change):
    record = {"pout_dbm": 12.0, "pae_pct": 45.0, "saturation": 1, "quiescent_ma": 0.28,
              "steps": [{"available_dbm": 5.0}, {"available_dbm": 5.5}],
              "units": [{"name": "XQ1", "vcb_max": 3.4, "peak_transport_ma": 2.4}]}
    assert route_check.run_sweep(Sweeping(record), None)["saturation_dbm"] == 5.5
    change(record)
    with pytest.raises(CheckError, match="record cannot be read"):
        route_check.run_sweep(Sweeping(record), loadpull.Case("aux", PAIR, None, 4, 0.8, 15, 35, tmp_path))


def test_impedances_of_the_wrong_shape_fail():
    with pytest.raises(CheckError, match="impedances"):
        route_check.impedance_rows("cell", "XQ1", IMPEDANCE, IMPEDANCE[:, :-1], LIMITS["impedance"])


# A made-up S from 1 to 60 GHz in 1 GHz steps. With S11 = S22 = 0, K = (1 + p^2) / (2 p) for
# p = |S12 S21|, 2.6 where S21 = 2 and S12 = 0.1, and 1.8167 at 28 GHz, where S21 = 1.5j and
# S12 = 0.2. At 45 GHz S11 = 0.6, S12 = 0.05j, S21 = 4j and S22 = 0.4, so delta = 0.44 and
# K = (1 - 0.36 - 0.16 + 0.1936) / 0.4 = 1.684, the least. S21 at 28 GHz is 1.5j, 3.5218 dB.

STAGE_ROWS = {28: "0.0 0.0    0.0 1.5    0.2 0.0    0.0 0.0", 45: "0.6 0.0    0.0 4.0    0.0 0.05   0.4 0.0"}


def stage_text(ghz=range(1, 61), rows=STAGE_ROWS) -> str:
    lines = ["# Hz S RI R 50"]
    lines += [f"{value}e9    {rows.get(value, '0.0 0.0    2.0 0.0    0.1 0.0    0.0 0.0')}" for value in ghz]
    return "\n".join(lines) + "\n"


def test_stage_figures_of_a_made_up_network(tmp_path):
    path = tmp_path / "route_stage.s2p"
    path.write_text(stage_text())
    figures = route_check.stage_figures(path)
    assert figures == pytest.approx({"k_min": 1.684, "k_at_ghz": 45.0, "s21_db": 20 * math.log10(1.5)})


@pytest.mark.parametrize("text, message", [
    (None, "wrote no"),
    ("", "is empty"),
    ("this is no network\n", "no Touchstone file"),
    (stage_text([*range(1, 28), 27.5, 28.5, *range(29, 61)]), "0 points within 1 MHz of 28 GHz"),
    (stage_text(range(1, 51)), "spans 1 to 50 GHz"),
    (stage_text(range(2, 61)), "spans 2 to 60 GHz"),
    (stage_text().replace("0.0 1.5", "0.0 nan"), "nan or inf"),
    (stage_text(rows={**STAGE_ROWS, 30: "0.0 0.0    2.0 0.0    0.0 0.0    0.0 0.0"}), "K is undefined"),
], ids=["missing", "empty", "text", "no carrier", "short", "late", "nan", "no feedback"])
def test_garbled_stage_result_fails(tmp_path, text, message):
    path = tmp_path / "route_stage.s2p"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CheckError, match=message):
        route_check.stage_figures(path)


@pytest.mark.parametrize("text, message", [
    ("collector_ma = 9.6e+00\n", None),
    ("", "0 times"),
    ("collector_ma = 9.6\ncollector_ma = 9.7\n", "2 times"),
    ("collector_ma = 9,6\n", "no number"),
    ("collector_ma = nan\n", "nan"),
])
def test_printed_value_is_read_once(text, message):
    if message is None:
        assert route_check.printed(text, "collector_ma", Path("bias.log")) == 9.6
        return
    with pytest.raises(CheckError, match=message):
        route_check.printed(text, "collector_ma", Path("bias.log"))


# BIAS SEARCH
# A made-up collector current of 10 mA at 0.9 V that rises e-fold every 26 mV.

def current(volts):
    return 10 * math.exp((volts - 0.9) / 0.026)


@pytest.mark.parametrize("target", [10.0, current(0.7 + 1e-5), current(1.1 - 1e-5)], ids=["middle", "low", "high"])
def test_bias_search_finds_the_target(target):
    volts = route_check.search_bias(current, target, 0.7, 1.1)
    assert current(volts) == pytest.approx(target, rel=route_check.BIAS_TOLERANCE)


@pytest.mark.parametrize("target", [current(0.7) * 0.999, current(1.1) * 1.001], ids=["below", "above"])
def test_bias_search_outside_its_bracket_fails(target):
    with pytest.raises(CheckError, match="outside"):
        route_check.search_bias(current, target, 0.7, 1.1)


def test_bias_search_without_current_fails():
    with pytest.raises(CheckError, match="mA of collector current"):
        route_check.search_bias(lambda volts: 0.0 if volts < 0.8 else current(volts), 10.0, 0.7, 1.1)


# STAGE DECK

def test_stage_deck_of_a_corner():
    corner = corners.Corner("slow_hot", "hbt_wcs", "res_wcs", "cap_wcs", 85.0, 1.5)
    template = route_check.STAGE_DECK.read_text()
    deck = route_check.render_stage(template, "hbt_array_28", corner, "reduced", 0.873849123, "sp")
    for line in (".lib cornerHBT.lib hbt_wcs", ".lib cornerRES.lib res_wcs", ".lib cornerCAP.lib cap_wcs",
                 ".include hbt_array_28.spice", ".temp 85", "X1 c b erf edc 0 hbt_array_28",
                 "Vsupply supply 0 dc 1.5", "Vref ref 0 dc 0.873849123", "sp lin 591 1e9 60e9",
                 "set num_threads=1"):
        assert line in deck
    assert "sp lin" not in route_check.render_stage(template, "hbt_array_28", corner, "full", 0.9, "op")


# SCHEDULER

def double(value):
    return 2 * value


def refuse(value):
    raise CheckError(f"refused {value}")


def crash(value):
    return value / 0


def test_runner_runs_follow_ups_and_lists_what_failed():
    runner = Runner(2)
    runner.add("a", double, 1, then=lambda result: runner.add("a then", double, result, first=True))
    runner.add("b", refuse, 2, then=lambda result: runner.add("b then", double, result))
    runner.add("c", crash, 3)
    runner.run()
    assert runner.results == {"a": 2, "a then": 4}
    assert runner.failures["b"] == "refused 2"
    assert runner.failures["c"].startswith("crashed: ZeroDivisionError")
    assert set(runner.seconds) == {"a", "a then"}


def test_verdict_needs_a_figure_and_no_failure():
    row = route_check.stage_rows("cell", "typical", stage(), stage(), LIMITS)
    assert route_check.verdict(row, {}) == "route_check: PASS"
    assert route_check.verdict(row, {"stage bench cell typical": "ngspice failed"}) == \
        "route_check: FAIL (1 case could not run)"
    assert route_check.verdict([], {}) == "route_check: FAIL (nothing was compared)"


def test_table_gives_both_values_the_difference_and_the_limit():
    rows = route_check.unit_rows(POINT, record()["units"], record(units=((3.2, 2.4), (3.6, 2.6)))["units"], LIMITS)
    [line] = [line for line in route_check.table(rows) if line.startswith(route_check.TRANSPORT) and "XQ2" in line]
    assert line.split()[6:] == ["2.500", "2.600", "+4.00", "%", f"{100 * LIMITS['transport']:g}", "%", "FAIL"]


# PENDING LIST
# A figure past its limit that a route_check row of the pending list holds leaves the check open,
# and a row that holds nothing fails it.

PENDING_TEXT = """\
output_stage:spec:psat                             the output stage is not built yet
plan:route_netlist                                 the reduced netlist misses its cost limits
plan:route_netlist:k_min/hbt_array_28/fast_cold    K min of the reduced netlist falls
plan:route_netlist:impedance/cell/XQ1/*            the far units' impedance rises
"""


def k_rows(case_corner="fast_cold", k_min=1.0):
    return route_check.stage_rows("hbt_array_28", case_corner, stage(), stage(k_min=k_min), LIMITS)


def test_pending_rows_of_the_check_are_read_with_their_reasons(tmp_path):
    pending = route_check.read_pending(write(tmp_path, PENDING_TEXT, "pending"))
    assert pending == {"plan:route_netlist:k_min/hbt_array_28/fast_cold": "K min of the reduced netlist falls",
                       "plan:route_netlist:impedance/cell/XQ1/*": "the far units' impedance rises"}


@pytest.mark.parametrize("text, message", [
    ("plan:route_netlist:kmin/hbt_array_28/typical  a reason\n", "is not plan:route_netlist:FIGURE/CASE"),
    ("plan:route_netlist:k_min  a reason\n", "is not plan:route_netlist:FIGURE/CASE"),
    ("plan:route_netlist:k_min/  a reason\n", "is not plan:route_netlist:FIGURE/CASE"),
    ("plan:route_netlist:  a reason\n", "is not plan:route_netlist:FIGURE/CASE"),
    ("plan:route_netlist:k_min/hbt_array_28/typical\n", "gives no reason"),
    ("plan:route_netlist:k_min/x  one\nplan:route_netlist:k_min/x  two\n", "stands twice"),
])
def test_garbled_pending_rows_fail(tmp_path, text, message):
    with pytest.raises(CheckError, match=message):
        route_check.read_pending(write(tmp_path, text, "pending"))


def test_missing_or_unreadable_pending_list_fails(tmp_path):
    with pytest.raises(CheckError, match="no pending list"):
        route_check.read_pending(tmp_path / "pending")
    (tmp_path / "pending").write_bytes(b"plan:route_netlist:k_min/x \xff\xfe\n")
    with pytest.raises(CheckError, match="is not text"):
        route_check.read_pending(tmp_path / "pending")


def test_listed_figure_past_its_limit_leaves_the_check_open(tmp_path):
    pending = route_check.read_pending(write(tmp_path, PENDING_TEXT, "pending"))
    past = k_rows(k_min=1.2 - (1 + JUST) * LIMITS["k_min"])
    line = route_check.verdict(past, {}, pending, ("k_min", "s21_db"))
    assert line == "route_check: OPEN (1 of 2 figures past their limits, each in the pending list)"
    assert route_check.passed(line)
    assert route_check.table(past, pending)[1].split()[8] == "listed"


def test_unlisted_figure_past_its_limit_fails(tmp_path):
    pending = route_check.read_pending(write(tmp_path, PENDING_TEXT, "pending"))
    past = k_rows("typical", k_min=1.2 - (1 + JUST) * LIMITS["k_min"])
    assert route_check.verdict(past + k_rows(k_min=1.0), {}, pending, ("k_min",)) == \
        "route_check: FAIL (1 of 4 figures past their limits)"


def test_pending_row_with_nothing_past_its_limit_fails(tmp_path):
    pending = route_check.read_pending(write(tmp_path, PENDING_TEXT, "pending"))
    met = k_rows(k_min=1.2 - (1 - JUST) * LIMITS["k_min"])
    line = route_check.verdict(met, {}, pending, ("k_min", "s21_db"))
    assert line == "route_check: FAIL (1 pending row has no figure past its limit)"
    assert not route_check.passed(line)
    assert route_check.stale(met, pending, ("k_min",)) == ["plan:route_netlist:k_min/hbt_array_28/fast_cold"]


def test_pending_row_of_a_figure_not_compared_is_left(tmp_path):
    pending = route_check.read_pending(write(tmp_path, PENDING_TEXT, "pending"))
    past = k_rows(k_min=1.2 - (1 + JUST) * LIMITS["k_min"])
    assert route_check.verdict(past, {}, pending, ("k_min", "s21_db")).startswith("route_check: OPEN")
    assert route_check.verdict(past, {}, pending, ("k_min", "impedance")) == \
        "route_check: FAIL (1 pending row has no figure past its limit)"


def test_pending_row_of_an_array_not_checked_is_left_only_when_some_were(tmp_path):
    pending = route_check.read_pending(write(tmp_path, PENDING_TEXT, "pending"))
    other = route_check.stage_rows("hbt_array_24", "fast_cold", stage(), stage(), LIMITS)
    assert route_check.verdict(other, {}, pending, ("k_min",), every=False) == "route_check: PASS"
    assert route_check.verdict(other, {}, pending, ("k_min",)) == \
        "route_check: FAIL (1 pending row has no figure past its limit)"


def test_wildcard_row_holds_every_case_it_matches(tmp_path):
    pending = route_check.read_pending(write(tmp_path, PENDING_TEXT, "pending"))
    reduced = IMPEDANCE * (1 + 2 * LIMITS["impedance"])
    rows = route_check.impedance_rows("cell", "XQ1", IMPEDANCE, reduced, LIMITS["impedance"])
    assert [route_check.listed(row, pending) for row in rows] == ["plan:route_netlist:impedance/cell/XQ1/*"] * 3
    other = route_check.impedance_rows("cell", "XQ2", IMPEDANCE, reduced, LIMITS["impedance"])
    assert route_check.verdict(rows + other, {}, pending, ("impedance",)) == \
        "route_check: FAIL (3 of 6 figures past their limits)"


def test_pending_row_holds_no_figure_that_could_not_be_compared(tmp_path):
    pending = route_check.read_pending(write(tmp_path, PENDING_TEXT, "pending"))
    rows = k_rows(k_min=math.nan)
    assert route_check.listed(rows[0], pending) is None
    assert route_check.verdict(rows, {}, pending, ("k_min",)).startswith("route_check: FAIL (1 of 2 figures past")


def test_listed_miss_beside_a_failed_case_fails(tmp_path):
    pending = route_check.read_pending(write(tmp_path, PENDING_TEXT, "pending"))
    past = k_rows(k_min=0.5)
    assert route_check.verdict(past, {"stage bench hbt_array_28 typical": "ngspice failed"}, pending,
                               ("k_min",)) == "route_check: FAIL (1 case could not run)"


# END TO END
# hbt_array_8's route netlist against itself, on the small-signal part: both runs are one deck at
# one reference, so every difference is zero.

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("route_check")
    build = build_cells(folder / "build", *(ROOT / "cells" / path for path in (
        "hbt_array/hbt_array_8.toml", "rppd_bias/rppd_bias_damp.toml", "spiral/spiral_300p.toml",
        "spiral/spiral_600p.toml")))
    assert extract.main(["spiral_300p", "spiral_600p", "--build", str(build)]) == 0
    assert route.main([str(build / "gds" / "hbt_array_8.gds"), str(build / "schematic" / "hbt_array_8.spice"),
                       "--out", str(folder / "route")]) == 0
    return folder


def test_netlist_against_itself_passes_with_no_difference(built, tmp_path):
    report = route_check.check(built / "route", built / "route", tmp_path / "out", "small", 2, ["hbt_array_8"],
                               built / "build", write(tmp_path, "", "pending"))
    assert report.lines[-1] == "route_check: PASS", "\n".join(report.lines)
    assert len(report.rows) == 3 * 2 + 4 * len(feed_check.HARMONICS)
    assert all(row.difference == 0 for row in report.rows)
    assert {row.figure for row in report.rows} == {route_check.K_MIN, route_check.S21, route_check.IMPEDANCE}
    assert (tmp_path / "out" / "stage" / "hbt_array_8_fast_cold_reduced" / "route_stage.s2p").is_file()
    assert (tmp_path / "out" / "impedance" / "hbt_array_8_XQ4_full" / "z_xq4_4.txt").is_file()


def test_missing_reduced_folder_fails_the_command(built, tmp_path, capsys):
    code = route_check.main(["--full", str(built / "route"), "--reduced", str(tmp_path / "absent"), "--out",
                             str(tmp_path / "out"), "--part", "small", "--cell", "hbt_array_8", "--build",
                             str(built / "build"), "--jobs", "2"])
    lines = capsys.readouterr().out.splitlines()
    assert code == 1
    assert lines[-1] == "route_check: FAIL (1 case could not run)"
    assert any("netlists of hbt_array_8: no route netlist" in line for line in lines)


def test_missing_ngspice_fails_the_command(built, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    code = route_check.main(["--full", str(built / "route"), "--reduced", str(built / "route"), "--out",
                             str(tmp_path / "out"), "--part", "small", "--cell", "hbt_array_8", "--build",
                             str(built / "build"), "--jobs", "2"])
    lines = capsys.readouterr().out.splitlines()
    assert code == 1
    assert lines[-1].startswith("route_check: FAIL (") and "could not run" in lines[-1]
    assert any("ngspice is not on PATH" in line for line in lines)


def test_missing_build_folder_fails_the_command(built, tmp_path, capsys):
    code = route_check.main(["--full", str(built / "route"), "--reduced", str(built / "route"), "--out",
                             str(tmp_path / "out"), "--part", "small", "--cell", "hbt_array_8", "--build",
                             str(tmp_path / "nobuild")])
    lines = capsys.readouterr().out.splitlines()
    assert code == 1
    assert lines[-1] == "route_check: FAIL (the check could not start)"
    assert "rppd_bias_damp.spice" in lines[-2]


def test_missing_pending_list_fails_the_command(tmp_path, capsys):
    code = route_check.main(["--full", str(tmp_path), "--reduced", str(tmp_path), "--out", str(tmp_path / "out"),
                             "--part", "small", "--pending", str(tmp_path / "pending")])
    lines = capsys.readouterr().out.splitlines()
    assert code == 1
    assert lines[-2:] == [f"route_check: no pending list {tmp_path / 'pending'}",
                          "route_check: FAIL (the check could not start)"]
