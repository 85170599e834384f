import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).parent.parent
SPEC = importlib.util.spec_from_file_location("base_inductance_run",
                                              ROOT / "studies" / "base_inductance" / "run.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

# MADE-UP MATRIX
# S11 = 0.6, S12 = 0.05j, S21 = 4j, S22 = 0.4, so S12 S21 = -0.2 and delta = 0.24 + 0.2 = 0.44.
# K = (1 - 0.36 - 0.16 + 0.1936) / (2 x 0.2) = 0.6736 / 0.4 = 1.684
# A doubled denominator gives 0.842, S11 used twice 1.184, S22 used twice 2.184 and a plus sign
# in delta makes |delta| 0.04. K stays the same when S11 and S22 trade places, so the swap is
# caught on the 28 GHz figures instead.
MATRIX = np.array([[0.6, 0.05j], [4j, 0.4]])
GRID_HZ = np.linspace(1e9, 60e9, 591)


def constant_network(matrix):
    s = np.tile(matrix, (GRID_HZ.size, 1, 1))
    return skrf.Network(frequency=skrf.Frequency.from_f(GRID_HZ, unit="Hz"), s=s, z0=50)


def test_rollett_of_a_made_up_matrix():
    assert study.rollett(MATRIX) == pytest.approx(1.684)
    assert abs(study.delta(MATRIX)) == pytest.approx(0.44)


def test_figures_keep_s11_and_s22_apart():
    figures = study.figures(constant_network(MATRIX))
    assert figures["s11"] == pytest.approx(0.6)
    assert figures["s22"] == pytest.approx(0.4)
    assert figures["s21_db"] == pytest.approx(20 * math.log10(4))
    assert figures["k_min"] == pytest.approx(1.684)
    assert figures["delta_max"] == pytest.approx(0.44)


# LEAST K
# With S11, S12 and S22 held, K falls as |S21| rises from 2 to 10, from 2.978 to 1.028.

@pytest.mark.parametrize("order, where", [(slice(None, None, -1), 1e9), (slice(None), 60e9)],
                         ids=["first", "last"])
def test_least_k_over_a_grid(order, where):
    frequency = np.linspace(1e9, 60e9, 5)
    grid = np.array([[[0.6, 0.05j], [gain * 1j, 0.4]] for gain in (2.0, 4.0, 6.0, 8.0, 10.0)])[order]
    k = study.rollett(grid)
    value, at = study.least(frequency, k)
    assert value == pytest.approx(1.0276)
    assert value == pytest.approx(k.min())
    assert at == where


# MISSING OR BAD INPUT

@pytest.mark.parametrize("s", [None, np.zeros((0, 2, 2)), np.array([[0.6, np.nan], [4j, 0.4]])],
                         ids=["none", "empty", "nan"])
def test_rollett_refuses_bad_input(s):
    with pytest.raises(study.StudyError):
        study.rollett(s)


@pytest.mark.parametrize("values", [None, [], [1.2, math.nan, 0.9]], ids=["none", "empty", "nan"])
def test_least_refuses_bad_input(values):
    frequency = None if values is None else np.linspace(1e9, 60e9, len(values))
    with pytest.raises(study.StudyError):
        study.least(frequency, values)


def test_missing_touchstone_file_fails(tmp_path):
    with pytest.raises(study.StudyError):
        study.read_network(tmp_path / "cb_stage.s2p")


def test_figures_refuse_nan():
    network = constant_network(MATRIX)
    network.s[100, 1, 0] = np.nan
    with pytest.raises(study.StudyError):
        study.figures(network)


# BASE ROUTE

def test_bar_inductance_of_a_wide_route():
    # 50 um by 10 um, 3 um thick: 0.2 x 0.05 x (ln(0.1 / 0.013) + 0.5 + 0.013 / 0.15) nH
    assert study.bar_inductance_ph(50, 10, 3) == pytest.approx(26.27, abs=0.01)


# BIAS SEARCH
# A made-up diode, 0.1 mA at 0.6 V rising e-fold every 26 mV, searched over 0.7 to 0.9 V, where it runs
# from 4.68 to 10,260 mA. Its inverse gives the voltage of any target.

def diode_ma(volts):
    return 0.1 * math.exp((volts - 0.6) / 0.026)


def diode_volts(ma):
    return 0.6 + 0.026 * math.log(ma / 0.1)


@pytest.mark.parametrize("end", [0.7, 0.9], ids=["low", "high"])
def test_bias_search_finds_a_target_just_inside_its_bracket(end):
    target = diode_ma(end) * (1 + 1e-6 if end == 0.7 else 1 - 1e-6)
    calls = []
    volts, found = study.search_bias(lambda v: calls.append(v) or diode_ma(v), target, 0.7, 0.9, steps=24)
    assert volts == pytest.approx(diode_volts(target), abs=1e-7)
    assert found == pytest.approx(target, rel=1e-5)
    assert len(calls) == 24 + 3


@pytest.mark.parametrize("end", [0.7, 0.9], ids=["low", "high"])
def test_bias_search_refuses_a_target_just_outside_its_bracket(end):
    target = diode_ma(end) * (1 - 1e-6 if end == 0.7 else 1 + 1e-6)
    with pytest.raises(study.StudyError, match="outside"):
        study.search_bias(diode_ma, target, 0.7, 0.9, steps=24)


def test_bias_search_of_a_target_between_two_steps_fails():
    # A current that jumps from 5 to 15 mA at 0.8 V never reaches 9.6 mA.
    with pytest.raises(study.StudyError, match="ended at"):
        study.search_bias(lambda v: 5.0 if v < 0.8 else 15.0, 9.6, 0.7, 0.9, steps=24)


def test_bias_search_refuses_nan():
    with pytest.raises(study.StudyError):
        study.search_bias(lambda v: math.nan, 9.6, 0.7, 0.9)


# REGENERATIVE VERDICT
# S11 = 0.5, S12 = 0.1j, S21 = 3j, S22 = 1.001: delta = 0.5005 + 0.3 = 0.8005 and
# K = (1 - 0.25 - 1.002 + 0.6408) / 0.6 = 0.648, so only |S22| marks it. With S11 and S22 traded
# K stays 0.648 and |S22| is 0.5, which is not regenerative.

@pytest.mark.parametrize("s11, s22, verdict", [(0.5, 1.001, True), (1.001, 0.5, False),
                                                (0.5, 0.999, False), (0.999, 0.5, False)],
                         ids=["s22_over", "s11_over", "s22_under", "s11_under"])
def test_verdict_reads_s22_and_not_s11(s11, s22, verdict):
    s = np.array([[s11, 0.1j], [3j, s22]])
    assert study.rollett(s) > 0.6
    assert study.regenerative(s) is verdict


# S11 = 0.8, S22 = 0.7, S12 = 0.1: 1 - 0.64 - 0.49 = -0.13, and delta = 0.56 - 0.1 S21.
# S21 = 2 gives |delta|^2 = 0.1296 and K = -0.0004 / 0.4 = -0.001; S21 = 1.99 gives 0.130321
# and K = +0.000807. Both orders of S11 and S22 give the same K.

@pytest.mark.parametrize("order", ["s11_first", "s22_first"])
@pytest.mark.parametrize("s21, k, verdict", [(2.0, -0.001, True), (1.99, 0.000807, False)],
                         ids=["k_under_0", "k_over_0"])
def test_verdict_on_the_sign_of_k(order, s21, k, verdict):
    s11, s22 = (0.8, 0.7) if order == "s11_first" else (0.7, 0.8)
    s = np.array([[s11, 0.1], [s21, s22]])
    assert study.rollett(s) == pytest.approx(k, abs=2e-6)
    assert study.regenerative(s) is verdict


def test_verdict_needs_one_matrix():
    with pytest.raises(study.StudyError):
        study.regenerative(np.tile(MATRIX, (3, 1, 1)))


# TOUCHSTONE INPUT

def test_garbled_touchstone_file_fails(tmp_path):
    garbled = ROOT / "tests" / "cases" / "stage_garbled.s2p"
    with pytest.raises(study.StudyError, match="not a Touchstone file"):
        study.read_network(garbled, study.PORT_OHM)

    # The same file with its row mended spans the band and is read.
    mended = tmp_path / "mended.s2p"
    mended.write_text(garbled.read_text().replace("-0.2j", "-0.2"))
    assert study.read_network(mended, study.PORT_OHM).z0[0].real.tolist() == [50.0, 35.0]


# CORNERS

def test_corners_of_the_specification():
    corners = study.read_corners()
    assert list(corners) == ["typical", "slow_hot", "fast_cold"]
    assert (corners["typical"].hbt, corners["typical"].res, corners["typical"].cap) == ("hbt_typ", "res_typ", "cap_typ")
    assert (corners["slow_hot"].hbt, corners["slow_hot"].temp) == ("hbt_wcs", 85)
    assert (corners["fast_cold"].cap, corners["fast_cold"].temp) == ("cap_bcs", -40)
    assert all(corner.vdd == 1.5 for corner in corners.values())


def test_limits_without_a_corner_fail(tmp_path):
    limits = tmp_path / "tiles.limits.toml"
    limits.write_text('[[corner]]\nname = "typical"\nprocess = "tt"\nvdd = 1.5\ntemp = 27\n')
    with pytest.raises(study.StudyError, match="slow_hot"):
        study.read_corners(limits)


def test_stage_deck_of_a_corner():
    corner = study.read_corners()["slow_hot"]
    case = study.Case("hbt_array_28", corner, study.ROUTE, Path("hbt_array_28.spice"))
    deck = study.stage_deck(study.STAGE_DECK.read_text(), case)
    for line in (".lib cornerHBT.lib hbt_wcs", ".lib cornerRES.lib res_wcs", ".lib cornerCAP.lib cap_wcs",
                 ".temp 85", ".include hbt_array_28.spice", "X1 c b erf edc 0 hbt_array_28"):
        assert line in deck.splitlines()
    bias = study.operating_point_only(study.with_vref(deck, 0.8125))
    assert ".param vref=0.812500000" in bias
    assert "sp lin" not in bias and "wrs2p" not in bias and "\n.endc\n" in bias


# BYPASS FALLBACK

def test_rppd_goes_into_each_bypass():
    netlist = ("XC1 gnd_10 b_12 cap_cmim w=7e-6 l=24e-6 m=1\n"
               "XC2 erf_5 n4_3 cap_cmim w=14e-6 l=24e-6 m=1\n"
               "XC3 b gnd_9 cap_cmim w=7e-6 l=24e-6 m=1\n"
               "XQ1 c_6 b_8 n4_2 gnd npn13G2 Nx=2\n"
               "XQ2 c_5 b_7 n8_2 gnd npn13G2 Nx=2\n")
    lines = study.with_bypass_rppd(netlist, 50, 0.5).splitlines()
    assert "XC1 gnd_10 bypass_rppd1 cap_cmim w=7e-6 l=24e-6 m=1" in lines
    assert "XRbypass1 bypass_rppd1 b_12 gnd rppd w=50e-6 l=0.5e-6 m=1 b=0" in lines
    assert "XC3 bypass_rppd2 gnd_9 cap_cmim w=7e-6 l=24e-6 m=1" in lines
    assert "XRbypass2 bypass_rppd2 b gnd rppd w=50e-6 l=0.5e-6 m=1 b=0" in lines
    assert "XC2 erf_5 n4_3 cap_cmim w=14e-6 l=24e-6 m=1" in lines


@pytest.mark.parametrize("bypasses", [0, 1], ids=["none", "one_of_two"])
def test_rppd_fallback_needs_a_bypass_at_every_unit(bypasses):
    netlist = ("XC1 gnd_10 b_12 cap_cmim w=7e-6 l=24e-6 m=1\n" * bypasses
               + "XQ1 c_6 b_8 n4_2 gnd npn13G2 Nx=2\nXQ2 c_5 b_7 n8_2 gnd npn13G2 Nx=2\n")
    with pytest.raises(study.StudyError, match="bypass MIMs"):
        study.with_bypass_rppd(netlist, 50, 0.5)


# STAGE BENCH IN NGSPICE
# A made-up linear array in tests/cases/stage_bench draws 12.5 mS times its base-emitter voltage.
# Its emitter returns through the made-up 1 ohm spiral and its 1 kohm base sits behind the 25 ohm
# feed, so Ic = 12.5 mS (Vb - 1 ohm x Ic) and 9.6 mA needs Vb = 0.768 x 1.0125 = 0.7776 V, which is
# Vref = 0.7776 x 1.025 = 0.79704 V with a base current of 0.7776 mA.

BENCH = ROOT / "tests" / "cases" / "stage_bench"


def bench_case(netlist):
    return study.Case("hbt_array_24", study.read_corners()["typical"], study.SCHEMATIC, netlist)


def bench_support():
    return (study.spiceinit(), *(BENCH / name for name in ("rppd_bias_damp.spice", "spiral_300p.spice",
                                                           "spiral_600p.spice", "inductor2.spice")))


def test_stage_bench_on_a_made_up_array(tmp_path):
    row = study.run_case(bench_case(BENCH / "hbt_array_24.spice"), bench_support(), tmp_path)
    assert row["vref"] == pytest.approx(0.79704, abs=1e-5)
    assert row["collector_ma"] == pytest.approx(9.6, rel=1e-4)
    assert row["searched_ma"] == pytest.approx(row["collector_ma"], rel=1e-4)
    assert row["base_ma"] == pytest.approx(0.7776, rel=1e-4)
    assert row["base_mv"] == pytest.approx(777.6, rel=1e-4)
    assert row["k_carrier_50"] == pytest.approx(row["k_carrier"], rel=1e-9)
    assert (tmp_path / "hbt_array_24_typical_schematic" / "cb_stage_fed.s2p").is_file()


def test_deck_that_ngspice_fails_on_fails_the_run(tmp_path):
    with pytest.raises(study.StudyError, match="ngspice failed"):
        study.run_case(bench_case(BENCH / "hbt_array_unknown_device.spice"), bench_support(), tmp_path)


@pytest.mark.parametrize("log", ["collector_ma = 9.6\n", "collector_ma = 9.6\nbase_ma = 1.2e-02x\n"],
                         ids=["missing", "garbled"])
def test_operating_point_that_the_log_does_not_hold_fails(log, tmp_path):
    with pytest.raises(study.StudyError, match="no base_ma"):
        study.printed(log, ("collector_ma", "base_ma"), tmp_path / "ngspice.log")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no netlist"):
        study.run_case(bench_case(tmp_path / "hbt_array_24.spice"), bench_support(), tmp_path)
    assert not any(tmp_path.iterdir())
