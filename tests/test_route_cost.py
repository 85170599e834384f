import importlib.util
import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent
SPEC = importlib.util.spec_from_file_location("route_cost_run", ROOT / "studies" / "route_cost" / "run.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

CAPTURED = ROOT / "tests" / "fixtures" / "route_cost_rusage.txt"  # ngspice output of the study deck
HZ = 28e9
LOAD_OHM = 35.0


# NGSPICE STATISTICS
# The captured log is the whole ngspice log of a schematic run of the study.

def test_statistics_of_a_captured_log():
    text = CAPTURED.read_text()
    figures = study.statistics(text)
    assert figures == {"equations": 218, "accepted": 35723, "rejected": 0, "iterations": 126338,
                       "seconds": pytest.approx(17.3057)}
    assert study.collector_ma(text) == pytest.approx(9.600467)


@pytest.mark.parametrize("label", list(study.STATISTICS.values()))
def test_missing_statistic_fails(label):
    text = "\n".join(line for line in CAPTURED.read_text().splitlines() if not line.startswith(f"{label} ="))
    with pytest.raises(study.StudyError, match=label):
        study.statistics(text)


@pytest.mark.parametrize("old, new", [("Transient analysis time = 17.3057", "Transient analysis time = n/a"),
                                      ("Accepted timepoints = 35723", "Accepted timepoints = 357.23"),
                                      ("Accepted timepoints = 35723", "Accepted timepoints = 0"),
                                      ("Rejected timepoints = 0", "Rejected timepoints = 0\nRejected timepoints = 4")],
                         ids=["garbled time", "fractional count", "no points", "twice"])
def test_garbled_statistic_fails(old, new):
    text = CAPTURED.read_text()
    assert old in text
    with pytest.raises(study.StudyError):
        study.statistics(text.replace(old, new))


def test_missing_collector_current_fails():
    with pytest.raises(study.StudyError):
        study.collector_ma(CAPTURED.read_text().replace("collector_ma =", "collector ="))


# NGSPICE EXIT

def test_nonzero_exit_fails(tmp_path):
    with pytest.raises(study.StudyError, match="exit 3"):
        study.run_ngspice(tmp_path, command=(sys.executable, "-c", "import sys; sys.exit(3)"))


def test_missing_program_fails(tmp_path):
    with pytest.raises(study.StudyError, match="could not run"):
        study.run_ngspice(tmp_path, command=(str(tmp_path / "nothere"), "-b"))


def test_error_line_with_zero_exit_fails(tmp_path):
    with pytest.raises(study.StudyError, match="exit 0"):
        study.run_ngspice(tmp_path, command=(sys.executable, "-c", "print('Error: unknown subckt')"))


def test_ngspice_on_a_broken_deck_fails(tmp_path):
    (tmp_path / study.DECK).write_text("broken\nX1 a b nothere\n.control\nop\n.endc\n.end\n")
    with pytest.raises(study.StudyError):
        study.run_ngspice(tmp_path)


# FFT POWER
# 1 V at 28 GHz into 35 ohm is 1 / 70 W, 11.549 dBm. The record has an uneven step of up to
# 1 ps, a DC level and a second harmonic, as a collector would.

def uneven_record(amplitude: float, cycles: int, seed: int = 7):
    steps = np.random.default_rng(seed).uniform(0.2e-12, 1e-12, size=int(cycles / HZ / 0.6e-12) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= cycles / HZ]
    time = np.append(time, cycles / HZ)
    values = 1.5 + amplitude * np.sin(2 * np.pi * HZ * time + 0.3) + 0.3 * np.cos(4 * np.pi * HZ * time)
    return time, values


@pytest.mark.parametrize("amplitude", [1.0, 0.5])
def test_fft_power_of_a_known_sine(amplitude):
    time, values = uneven_record(amplitude, 100)
    samples, step = study.last_cycles(time, values, HZ, 50)
    expected = 10 * math.log10(amplitude ** 2 / (2 * LOAD_OHM) * 1e3)
    assert study.fundamental_dbm(samples, step, HZ, LOAD_OHM) == pytest.approx(expected, abs=0.1)


def test_fft_power_of_a_sine_on_its_own_grid():
    step = 1 / (HZ * 64)
    samples = np.sin(2 * np.pi * HZ * step * np.arange(64 * 50))
    assert study.fundamental_dbm(samples, step, HZ, LOAD_OHM) == pytest.approx(11.549, abs=0.001)


@pytest.mark.parametrize("periods", [50.5, 50 + 2e-6, 50 - 2e-6, 0.5],
                         ids=["half", "just over", "just under", "under one"])
def test_record_of_part_periods_fails(periods):
    samples = np.sin(np.linspace(0, 2 * np.pi * periods, 3200, endpoint=False))
    with pytest.raises(study.StudyError, match="not a whole number"):
        study.fundamental_dbm(samples, periods / (3200 * HZ), HZ, LOAD_OHM)


def test_record_just_inside_whole_tolerance_passes():
    periods = 50 + 0.5e-6
    samples = np.sin(np.linspace(0, 2 * np.pi * periods, 3200, endpoint=False))
    assert study.fundamental_dbm(samples, periods / (3200 * HZ), HZ, LOAD_OHM) == pytest.approx(11.549, abs=0.01)


def test_record_shorter_than_the_window_fails():
    time, values = uneven_record(1.0, 40)
    with pytest.raises(study.StudyError, match="under 50"):
        study.last_cycles(time, values, HZ, 50)


@pytest.mark.parametrize("values", [[], [1.0, math.nan, 0.5]], ids=["empty", "nan"])
def test_fft_refuses_bad_record(values):
    with pytest.raises(study.StudyError):
        study.fundamental_dbm(values, 1e-12, HZ, LOAD_OHM)


def test_falling_time_fails():
    with pytest.raises(study.StudyError):
        study.last_cycles([0.0, 2e-12, 1e-12, 3e-12], [0.0, 1.0, 0.0, 1.0], HZ, 1)


# SECOND METHOD
# A swing from 0.23 to 2.46 V has a peak of 1.115 V, 12.50 dBm into 35 ohm, whichever way up.

@pytest.mark.parametrize("sign", [1, -1], ids=["upright", "inverted"])
def test_swing_power_of_an_uneven_swing(sign):
    values = sign * np.array([1.5, 2.46, 1.1, 0.23, 1.4])
    assert study.swing_dbm(values, LOAD_OHM) == pytest.approx(10 * math.log10(1.115 ** 2 / 70 * 1e3))


def test_flat_collector_fails():
    with pytest.raises(study.StudyError):
        study.swing_dbm([1.5, 1.5, 1.5], LOAD_OHM)


@pytest.mark.parametrize("fft, swing", [(13.5, 11.01), (11.01, 13.5)], ids=["fft higher", "swing higher"])
def test_methods_just_within_agreement(fft, swing):
    study.check_agreement(fft, swing)


@pytest.mark.parametrize("fft, swing", [(13.5, 10.99), (10.99, 13.5), (13.5, 13.5 - 3.01), (13.5, math.nan)],
                         ids=["fft higher", "swing higher", "factor 2", "nan"])
def test_methods_apart_fail(fft, swing):
    with pytest.raises(study.StudyError):
        study.check_agreement(fft, swing)


# BIAS SEARCH
# Current rising 1 mA a 10 mV step reaches 9.6 mA at 0.896 V.

def test_bias_voltage_between_steps():
    volts = np.linspace(0.80, 1.00, 21)
    amps = (volts - 0.80) * 0.1
    assert study.bias_voltage(volts, amps, 9.6e-3) == pytest.approx(0.896)


@pytest.mark.parametrize("target", [25e-3, 0.0, -1e-3], ids=["above", "at first step", "below"])
def test_bias_outside_the_sweep_fails(target):
    volts = np.linspace(0.80, 1.00, 21)
    with pytest.raises(study.StudyError, match="outside"):
        study.bias_voltage(volts, (volts - 0.80) * 0.1, target)


@pytest.mark.parametrize("volts, amps", [([0.8, 0.9], [1e-3]), ([0.9, 0.8, 1.0], [1e-3, 5e-3, 20e-3]),
                                         ([0.8, 0.9, 1.0], [1e-3, math.nan, 20e-3])],
                         ids=["unequal", "falling", "nan"])
def test_bias_refuses_bad_sweep(volts, amps):
    with pytest.raises(study.StudyError):
        study.bias_voltage(volts, amps, 9.6e-3)


# WAVEFORM FILE

def test_waveform_columns_by_name(tmp_path):
    path = tmp_path / "waveform.txt"
    path.write_text(" time v(c) v(out)\n 0 1.5 0\n 1e-12 1.6 0.1\n 2e-12 1.7 0.2\n")
    columns = study.read_columns(path, ("v(out)", "v(c)"))
    assert list(columns["v(out)"]) == [0, 0.1, 0.2]
    assert list(columns["time"]) == [0, 1e-12, 2e-12]


BAD_WAVEFORMS = {
    "missing": None,
    "no column": " time v(c)\n 0 1.5\n 1e-12 1.6\n",
    "garbled": " time v(c) v(out)\n 0 1.5 0\n 1e-12 x 0.1\n 2e-12 1.7 0.2\n",
    "time standing": " time v(c) v(out)\n 0 1.5 0\n 0 1.6 0.1\n 1e-12 1.7 0.2\n",
    "short row": " time v(c) v(out)\n 0 1.5 0\n 1e-12 1.6\n 2e-12 1.7 0.2\n",
}


@pytest.mark.parametrize("text", list(BAD_WAVEFORMS.values()), ids=list(BAD_WAVEFORMS))
def test_bad_waveform_fails(tmp_path, text):
    path = tmp_path / "waveform.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(study.StudyError):
        study.read_columns(path, ("v(out)", "v(c)"))


# DECK

def test_deck_parameters():
    deck = (ROOT / "studies" / "route_cost" / study.DECK).read_text()
    assert study.parameters(deck, ("frequency", "cycles", "rload")) == {"frequency": 28e9, "cycles": 1000,
                                                                         "rload": 35}
    rewritten = study.rewrite(deck, vbase=0.91234, points=123)
    assert study.parameters(rewritten, ("vbase", "points")) == {"vbase": 0.91234, "points": 123}
    bias = study.bias_deck(deck)
    assert "dc Vbase" in bias and "tran" not in bias


def test_deck_without_a_parameter_fails():
    with pytest.raises(study.StudyError):
        study.rewrite("* deck\n.param vbase=0.9\n", points=10)
    with pytest.raises(study.StudyError):
        study.parameters("* deck\n.param rload=fifty\n", ("rload",))
    with pytest.raises(study.StudyError):
        study.bias_deck("* deck without analysis\n.end\n")


# CI BUDGET
# output_stage 9 x 36,000 + 9 x 4,800 + 20 x 36,000 = 1,087,200 points and cbdpa 3 x 36,000 + 9 x 4,800
# + 20 x 36,000 = 871,200, so 1,958,400 points, 32.64 minutes at 1 ms a point.

def test_transient_minutes():
    assert study.transient_points() == 1_958_400
    assert study.minutes(1.0) == pytest.approx(32.64)
    assert study.minutes(1.0, 2) == pytest.approx(16.32)


def test_cost_limits_are_read():
    assert study.read_limits() == {"cost_ratio": 3.0, "ci_transient_minutes": 40.0}


@pytest.mark.parametrize("text", ["[limits]\ncost_ratio = 3.0\n", "[limits]\ncost_ratio = 3.0\nci_transient_minutes = -1.0\n",
                                  "[limits]\ncost_ratio = nan\nci_transient_minutes = 40.0\n", "[limits\n", ""])
def test_garbled_cost_limits_fail(tmp_path, text):
    path = tmp_path / "route.toml"
    path.write_text(text)
    with pytest.raises(study.StudyError):
        study.read_limits(path)


def rows(schematic_s, reduced_s):
    row = {"accepted": 36_000, "finished": True, "ms_per_point": 1.0}
    return [dict(row, name="schematic", seconds=schematic_s), dict(row, name="reduced_klu", seconds=reduced_s)]


# 3.0 times passes and 3.01 does not; at 1 ms a point, 40 minutes on two cores is a ratio of 2.451
@pytest.mark.parametrize("reduced_s, missed", [(30.0, 0), (30.1, 1), (24.5, 0), (24.6, 0)])
def test_cost_limit_holds_up_to_its_value(capsys, reduced_s, missed):
    found = study.budget(rows(10.0, reduced_s), {"cost_ratio": 3.0, "ci_transient_minutes": 40.0})
    assert len([line for line in found if "times the schematic" in line]) == missed
    assert "limit 3" in capsys.readouterr().out


@pytest.mark.parametrize("reduced_s, missed", [(24.5, 0), (24.6, 1)])
def test_projection_holds_up_to_its_limit(reduced_s, missed):
    found = study.budget(rows(10.0, reduced_s), {"cost_ratio": 3.0, "ci_transient_minutes": 40.0})
    assert len([line for line in found if "project to" in line]) == missed


# MUTUAL TERMS AND OPTIONS

def test_mutual_lines_dropped():
    text = "* route\n.subckt a c b\nL1 c x 1p\nL2 x b 1p\nK1 L1 L2 0.1\nk2 L1 L2 0.1\n.ends a\n"
    assert study.mutual_lines(text) == 2
    stripped = study.without_mutual(text)
    assert study.mutual_lines(stripped) == 0
    assert stripped == "* route\n.subckt a c b\nL1 c x 1p\nL2 x b 1p\n.ends a\n"


def test_netlist_without_mutual_terms_fails():
    with pytest.raises(study.StudyError):
        study.without_mutual("* route\nL1 c x 1p\n")


def test_solver_option_added_once():
    deck = (ROOT / "studies" / "route_cost" / study.DECK).read_text()
    assert ".options tnom=27 noinit klu\n" in study.with_option(deck, "klu")
    assert study.with_option(deck, "") == deck
    with pytest.raises(study.StudyError):
        study.with_option("* deck\n.end\n", "klu")


# LIMITS OF A RUN
# 1000 cycles end at 35.71429 ns, and the tolerance of 1e-5 puts the limit at 35.71393 ns. A run
# stopped at its point limit ends short of it and has not settled.

@pytest.mark.parametrize("end, expected", [(35.7143e-9, True), (35.7140e-9, True), (35.7138e-9, False),
                                           (1.0e-9, False)],
                         ids=["rounded up", "just inside", "just short", "probe"])
def test_run_reached_its_stop_time(end, expected):
    assert study.reached(end, 1000 / HZ) is expected


@pytest.mark.parametrize("ma", [9.6, 9.69, 9.51])
def test_bias_within_tolerance(ma):
    study.check_bias(ma)


@pytest.mark.parametrize("ma", [9.70, 9.50, math.nan], ids=["above", "below", "nan"])
def test_bias_off_target_fails(ma):
    with pytest.raises(study.StudyError):
        study.check_bias(ma)


@pytest.mark.parametrize("route_first, fresh", [(True, False), (False, True)], ids=["stale", "fresh"])
def test_route_netlist_older_than_its_layout_fails(tmp_path, route_first, fresh):
    gds, route = tmp_path / "cell.gds", tmp_path / "cell.spice"
    first, second = (route, gds) if route_first else (gds, route)
    first.write_text("first")
    os.utime(first, (1_000_000, 1_000_000))
    second.write_text("second")
    os.utime(second, (2_000_000, 2_000_000))
    if fresh:
        study.check_fresh(gds, route)
    else:
        with pytest.raises(study.StudyError, match="older than its GDS"):
            study.check_fresh(gds, route)
