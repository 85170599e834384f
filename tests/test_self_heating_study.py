import importlib.util
import json
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SPEC = importlib.util.spec_from_file_location("self_heating_run", ROOT / "studies" / "self_heating" / "run.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

CASES = ROOT / "tests" / "cases"
RESULTS = CASES / "self_heating_loadpull"
TYPICAL = RESULTS / "main" / "typical" / "result.json"


@pytest.fixture(scope="module")
def corners():
    return study.read_corners()


def written(tmp_path, data) -> Path:
    path = tmp_path / "result.json"
    path.write_text(json.dumps(data))
    return path


# LOAD-PULL RESULTS

@pytest.mark.parametrize("stage, count", [("main", 12), ("aux", 14)])
@pytest.mark.parametrize("corner", ["typical", "slow_hot", "fast_cold"])
def test_case_results_are_read(corners, stage, corner, count):
    result = study.read_result(study.result_path(RESULTS, stage, corner), stage, corners[corner])
    assert result.cell == study.STAGES[stage]
    assert result.temp_c == corners[corner].temp
    assert [point.name for point in result.units] == [f"XQ{n}" for n in range(1, count + 1)]


def test_first_unit_of_the_case(corners):
    point = study.read_result(TYPICAL, "main", corners["typical"]).units[0]
    assert (point.name, point.rise_k, point.ic_ma, point.vce_v, point.power_mw) == ("XQ1", 25.58, 2.9, 1.45, 4.205)


def test_missing_result_fails(tmp_path, corners):
    with pytest.raises(study.StudyError, match="no load-pull result"):
        study.read_result(study.result_path(tmp_path, "main", "typical"), "main", corners["typical"])


def test_garbled_result_fails(corners):
    with pytest.raises(study.StudyError, match="is not JSON"):
        study.read_result(CASES / "self_heating_garbled.json", "main", corners["typical"])


@pytest.mark.parametrize("change, message", [
    (lambda data: data.update(stage="aux"), "stage is"),
    (lambda data: data.update(cell="hbt_array_28"), "cell is"),
    (lambda data: data.update(corner="slow_hot"), "corner is"),
    (lambda data: data.update(temp_c=85.0), "run at 85 C"),
    (lambda data: data.pop("temp_c"), "temp_c is null"),
    (lambda data: data["chosen"]["held"].update(units=[]), "no chosen units"),
    (lambda data: data.pop("chosen"), "no chosen units"),
    (lambda data: data["chosen"]["held"]["units"][3].pop("ic_dc_ma"), "unit 4: ic_dc_ma is null"),
    (lambda data: data["chosen"]["held"]["units"][3].update(ic_dc_ma="2.9 mA"), "ic_dc_ma is \"2.9 mA\""),
    (lambda data: data["chosen"]["held"]["units"][3].update(power_mw=True), "power_mw is true"),
    (lambda data: data["chosen"]["held"]["units"][3].update(vce_dc_v=0), "not positive"),
    (lambda data: data["chosen"]["held"]["units"][3].pop("name"), "unit 4 has no name"),
    (lambda data: data["chosen"]["held"]["units"][3].update(name="XQ1"), "names a unit twice"),
], ids=["stage", "cell", "corner", "temperature", "no_temperature", "no_units", "no_chosen", "no_current",
        "current_with_unit", "power_true", "zero_vce", "no_name", "name_twice"])
def test_result_with_a_wrong_or_missing_field_fails(tmp_path, corners, change, message):
    data = json.loads(TYPICAL.read_text())
    change(data)
    with pytest.raises(study.StudyError, match=message):
        study.read_result(written(tmp_path, data), "main", corners["typical"])


def test_result_with_nan_fails(tmp_path, corners):
    path = tmp_path / "result.json"
    path.write_text(TYPICAL.read_text().replace('"rise_k": 25.58', '"rise_k": NaN', 1))
    with pytest.raises(study.StudyError, match="rise_k is NaN"):
        study.read_result(path, "main", corners["typical"])


def test_limits_without_a_corner_fail(tmp_path):
    limits = tmp_path / "output_stage.limits.toml"
    limits.write_text('[[corner]]\nname = "typical"\nvdd = 1.5\ntemp = 27\n')
    with pytest.raises(study.StudyError, match="slow_hot"):
        study.read_corners(limits)


# RISE IN THE RESULT
# 6000 K/W x 4 mW = 24 K, so the rise may lie from 12 to 48 K. A power in W would give 0.024 K.

@pytest.mark.parametrize("rise, passes", [(47.9, True), (48.1, False), (12.1, True), (11.9, False), (0.024, False)],
                         ids=["high_inside", "high_outside", "low_inside", "low_outside", "power_in_watts"])
def test_rise_against_rth_times_power(rise, passes):
    point = study.Point("XQ1", rise, 2.9, 1.45, 4.0)
    if passes:
        study.check_rise("unit", point, 6000)
    else:
        with pytest.raises(study.StudyError, match="Rth x power is 24.00 K"):
            study.check_rise("unit", point, 6000)


# ARRAY SCHEMATIC

def test_form_of_the_case_array():
    form = study.read_form(CASES / "self_heating_array.spice")
    assert (form.nx, form.ballast_w, form.ballast_l, form.units) == (2, "5.0e-6", "0.5e-6", ("XQ1", "XQ2"))


@pytest.mark.parametrize("old, new, message", [
    ("XR2 e2 edc", "XR2 e9 edc", "XQ2 has no Nx or no rppd ballast"),
    ("XQ2 c b e2 gnd npn13G2 Nx=2", "XQ2 c b e2 gnd npn13G2 Nx=4", "2 forms"),
    ("XR2 e2 edc gnd rppd w=5.0e-6", "XR2 e2 edc gnd rppd w=6.0e-6", "2 forms"),
    ("npn13G2 Nx=2", "npn13G2_5t Nx=2", "no npn13G2 unit"),
], ids=["ballast_elsewhere", "other_nx", "other_ballast", "no_unit"])
def test_array_the_bench_cannot_form_fails(tmp_path, old, new, message):
    path = tmp_path / "array.spice"
    path.write_text((CASES / "self_heating_array.spice").read_text().replace(old, new))
    with pytest.raises(study.StudyError, match=message):
        study.read_form(path)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no schematic"):
        study.read_form(tmp_path / "hbt_array_24.spice")


# DECK

def test_deck_of_a_corner(corners):
    form = study.read_form(CASES / "self_heating_array.spice")
    deck = study.unit_deck(study.DECK.read_text(), corners["slow_hot"], form)
    for line in (".lib cornerHBT.lib hbt_wcs", ".lib cornerRES.lib res_wcs", ".temp 85", ".param nx=2",
                 ".param ballast_w=5.0e-6", ".param ballast_l=0.5e-6"):
        assert line in deck.splitlines()
    assert re.search(r"^\.param selft=1 ", study.with_values(deck, selft=1), re.MULTILINE)


def test_deck_without_a_parameter_fails():
    with pytest.raises(study.StudyError, match="one .param vbase line"):
        study.with_values(study.DECK.read_text().replace(".param vbase=0.9\n", ""), vbase=1.0)


@pytest.mark.parametrize("log", ["collector_ma = 2.9\nbase_ma = 4e-3\nemitter_v = 0.11\n",
                                 "collector_ma = 2.9\nbase_ma = 4e-3\nemitter_v = 0.11\nrise_k = 1.2e+0x\n",
                                 "collector_ma = 2.9\nbase_ma = 4e-3\nemitter_v = 0.11\nrise_k = 0\nrise_k = 0\n"],
                         ids=["missing", "garbled", "twice"])
def test_log_without_a_single_value_fails(tmp_path, log):
    with pytest.raises(study.StudyError, match="no single rise_k"):
        study.printed(log, tmp_path / "open.log")


# SECOND SIMULATION
# Rth 6000 K/W, dP/dT 16 uW/K: the formula's self-only G is 0.096. An open-loop power of 4 mW
# heats by 24 K without the loop; a closed-loop rise of 26.55 K at 4.425 mW gives G = 1 - 24 / 26.55
# = 0.0960 and 6000 K/W.

def row(rise=26.55, dp_dt=16e-6, closed_w=4.425e-3):
    return {"closed_rise": rise, "closed_w": closed_w, "open_w": 4e-3, "warm_w": 4.015e-3, "dp_dt": dp_dt}


def test_closed_loop_figures_by_hand():
    figures = study.closed_loop(row(), 6000)
    assert figures["g_self"] == pytest.approx(0.096)
    assert figures["g_closed"] == pytest.approx(0.0960, abs=1e-4)
    assert figures["rth_sim"] == pytest.approx(6000, rel=1e-3)
    assert figures["g_device"] == pytest.approx(0.09)
    study.check_closed_loop("unit", figures, 6000)


# G closed 0.0960 allows the formula 0.0720 to 0.1200.
@pytest.mark.parametrize("dp_dt, passes", [(19.9e-6, True), (20.1e-6, False), (12.1e-6, True), (11.9e-6, False),
                                           (32e-6, False), (8e-6, False)],
                         ids=["high_inside", "high_outside", "low_inside", "low_outside", "double", "half"])
def test_formula_against_closed_loop(dp_dt, passes):
    figures = study.closed_loop(row(dp_dt=dp_dt), 6000)
    if passes:
        study.check_closed_loop("unit", figures, 6000)
    else:
        with pytest.raises(study.StudyError, match="by the closed-loop run"):
            study.check_closed_loop("unit", figures, 6000)


@pytest.mark.parametrize("closed_w, passes", [(4.425e-3 / 1.009, True), (4.425e-3 / 1.011, False),
                                              (4.425e-3 / 0.991, True), (4.425e-3 / 0.989, False)],
                         ids=["high_inside", "high_outside", "low_inside", "low_outside"])
def test_closed_loop_rth_against_the_card(closed_w, passes):
    figures = study.closed_loop(row(closed_w=closed_w), 6000)
    if passes:
        study.check_closed_loop("unit", figures, 6000)
    else:
        with pytest.raises(study.StudyError, match="the model card 6000 K/W"):
            study.check_closed_loop("unit", figures, 6000)


def test_closed_loop_without_a_rise_fails():
    with pytest.raises(study.StudyError, match="rise of 0 K"):
        study.closed_loop(row(rise=0.0), 6000)


# BIAS SEARCH

def test_bias_search_outside_its_bracket_fails():
    with pytest.raises(study.StudyError, match="lies outside"):
        study.search_bias(lambda volts: 10 * volts, 20.0, 0.7, 1.3, 10)


def test_bias_search_of_a_current_that_jumps_fails():
    with pytest.raises(study.StudyError, match="ended at"):
        study.search_bias(lambda volts: 1.0 if volts < 1.0 else 5.0, 2.9, 0.7, 1.3, 20)


# ONE UNIT IN NGSPICE

def test_one_unit_at_the_typical_corner(tmp_path, corners):
    form = study.read_form(CASES / "self_heating_array.spice")
    point = study.read_result(TYPICAL, "main", corners["typical"]).units[0]
    case = study.Case("hbt_array_24", corners["typical"], form, point)
    result = study.run_case(case, study.spiceinit(), study.DECK.read_text(), tmp_path)
    assert result["ic_ma"] == pytest.approx(2.9, rel=study.BIAS_TOLERANCE)
    assert result["vce"] == pytest.approx(1.45, abs=study.VCE_TOLERANCE)
    assert result["dic_dt"] > 0
    figures = study.closed_loop(result, 6083.4)
    study.check_closed_loop(case.label, figures, 6083.4)
    assert 0 < figures["g_closed"] < 1
    assert (tmp_path / "hbt_array_24" / "typical" / "XQ1" / "closed.log").is_file()
