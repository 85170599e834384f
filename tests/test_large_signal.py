import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from phenix_tiles import kit
from phenix_tiles.large_signal import (MeasureError, Step, am_pm_deg, average, best, conduction_deg, dbm, load_line_w,
                                       measure_step, phasor, read_raw, saturation, transport_current)
from phenix_tiles.loadpull import ngspice

CASES = Path(__file__).parent / "cases"

F0 = 28e9
PERIOD = 1 / F0
OMEGA = 2 * math.pi * F0


# RECORDS

def jittered_time(stop: float, seed: int = 7) -> np.ndarray:
    """1 ps steps with up to 0.4 ps of jitter, ending exactly at stop, as ngspice's time with a 1 ps maximum step."""
    generator = np.random.default_rng(seed)
    steps = 1e-12 * (1 + 0.4 * generator.uniform(-1, 1, int(stop / 1e-12) + 10))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop - 0.2e-12], stop)


def wave(time, dc=0.3, amplitude=0.8, phase_deg=-35.0, second=0.25, second_deg=70.0) -> np.ndarray:
    return (dc + amplitude * np.cos(OMEGA * time + math.radians(phase_deg))
            + second * np.cos(2 * OMEGA * time + math.radians(second_deg)))


# FOURIER COMPONENTS

# The window starts a quarter period off a whole period from t = 0, so a phase not referred to t = 0
# would show as 90 degrees of error.
START, STOP = 16.25 * PERIOD, 20.25 * PERIOD


def test_phasor_gives_power_phase_and_dc_of_a_jittered_record():
    time = jittered_time(STOP)
    values = wave(time)
    fundamental = phasor(time, values, F0, START, STOP)
    power = abs(fundamental) ** 2 / (2 * 35.0)
    assert dbm(power) == pytest.approx(dbm(0.8 ** 2 / 70), abs=0.1)
    assert math.degrees(np.angle(fundamental)) == pytest.approx(-35.0, abs=1.0)

    second = phasor(time, values, F0, START, STOP, order=2)
    assert abs(second) == pytest.approx(0.25, rel=0.02)
    assert math.degrees(np.angle(second)) == pytest.approx(70.0, abs=1.0)
    assert average(time, values, F0, START, STOP) == pytest.approx(0.3, abs=1e-3)


def test_phasor_of_a_sine_lags_its_cosine_by_90_degrees():
    time = np.linspace(0, STOP, 4000)
    fundamental = phasor(time, np.sin(OMEGA * time), F0, START, STOP)
    assert math.degrees(np.angle(fundamental)) == pytest.approx(-90.0, abs=0.5)


@pytest.mark.parametrize("periods, whole", [(4.5, False), (4 + 2e-6, False), (4 + 0.5e-6, True)])
def test_window_must_hold_whole_periods(periods, whole):
    time = np.linspace(0, 30 * PERIOD, 20000)
    values = wave(time)
    stop = START + periods * PERIOD
    if whole:
        phasor(time, values, F0, START, stop)
    else:
        with pytest.raises(MeasureError, match="whole number"):
            phasor(time, values, F0, START, stop)


@pytest.mark.parametrize("short_of_stop, inside", [(2e-3, False), (0.5e-3, True)])
def test_record_must_reach_the_window_end(short_of_stop, inside):
    time = jittered_time(STOP - short_of_stop * PERIOD)
    values = wave(time)
    if inside:
        phasor(time, values, F0, START, STOP)
    else:
        with pytest.raises(MeasureError, match="not the window"):
            phasor(time, values, F0, START, STOP)


def test_window_before_the_record_fails():
    time = np.linspace(2 * PERIOD, STOP, 3000)
    with pytest.raises(MeasureError, match="not the window"):
        average(time, wave(time), F0, 1.0 * PERIOD, 5.0 * PERIOD)


def test_time_that_does_not_rise_fails():
    time = jittered_time(STOP)
    swapped = time.copy()
    swapped[[100, 101]] = swapped[[101, 100]]
    repeated = time.copy()
    repeated[101] = repeated[100]
    for broken in (swapped, repeated):
        with pytest.raises(MeasureError, match="does not rise"):
            phasor(broken, wave(time), F0, START, STOP)


def test_nan_fails():
    time = jittered_time(STOP)
    values = wave(time)
    values[200] = math.nan
    with pytest.raises(MeasureError, match="nan"):
        phasor(time, values, F0, START, STOP)
    broken = time.copy()
    broken[200] = math.nan
    with pytest.raises(MeasureError, match="nan"):
        average(broken, wave(time), F0, START, STOP)


def test_unequal_lengths_and_unresolved_harmonics_fail():
    time = jittered_time(STOP)
    with pytest.raises(MeasureError, match="values against"):
        phasor(time, wave(time)[:-1], F0, START, STOP)
    for order in (0, 32):
        with pytest.raises(MeasureError, match="cannot be resolved"):
            phasor(time, wave(time), F0, START, STOP, order=order)


# CONDUCTION

@pytest.mark.parametrize("offset, expected", [
    (0.0, 2 * math.degrees(math.acos(0.1))),  # half-wave, 168.5 deg above a tenth of the peak
    (0.5, 2 * math.degrees(math.acos(0.55))),  # class C pulse, peak 0.5, 113.3 deg above 0.05
])
def test_conduction_angle_of_clipped_cosines(offset, expected):
    time = np.linspace(0, STOP, 6000)
    current = np.maximum(0.0, np.cos(OMEGA * time) - offset)
    assert conduction_deg(time, current, F0, START, STOP) == pytest.approx(expected, abs=360 / 64)


def test_conduction_of_a_current_that_never_flows_forward_fails():
    time = np.linspace(0, STOP, 6000)
    with pytest.raises(MeasureError, match="never flows"):
        conduction_deg(time, -1e-3 * (1 + np.cos(OMEGA * time)), F0, START, STOP)


# ONE DRIVE STEP
# The record below is worked by hand. The load current is 40 mA peak into 35 ohm, 28 mW. The input sees
# 0.2 V at 10 deg and 0.1 A at -20 deg, so it takes 0.5 x 0.2 x 0.1 x cos 30 deg = 8.660 mW into
# 2 ohm at 30 deg. The supply draws 30 mA at 1.5 V and the reference 1 mA at 0.9 V, 45.9 mW in all.
# PAE is (28 - 8.660) / 45.9 = 42.13 % and the gain 10 log(28 / 8.660) = 5.096 dB. The output is at
# 30 deg against a sine source, at -90 deg, so 120 deg. Before the last window the load current is
# 0.5 dB lower.

LOAD_OHM = 35.0
SUPPLIES = {"supply": 1.5, "reference": 0.9}
WINDOWS = (16 * PERIOD, 20 * PERIOD, 24 * PERIOD)  # previous, start, stop


def hand_record() -> dict:
    _, start, stop = WINDOWS
    time = np.linspace(0, stop, 24 * 144 + 1)
    load = 0.04 * np.where(time >= start - 0.5 * (time[1] - time[0]), 1.0, 10 ** (-0.5 / 20))

    def cosine(amplitude, degrees, order=1):
        return amplitude * np.cos(order * OMEGA * time + math.radians(degrees))

    return {
        "time": time,
        "source": 0.5 * np.sin(OMEGA * time),
        "input_v": 0.8 + cosine(0.2, 10.0),
        "input_i": cosine(0.1, -20.0),
        "output_v": 1.5 + cosine(1.0, 30.0),
        "load_i": load * np.cos(OMEGA * time + math.radians(-150.0)),
        "supply": -0.030 + cosine(0.012, 45.0, order=2),
        "reference": np.full_like(time, -0.001),
    }


def hand_step(record: dict, **changes) -> Step:
    previous, start, stop = WINDOWS
    arguments = {"load_ohm": LOAD_OHM, "supplies": SUPPLIES, **changes}
    return measure_step(record, 10.0, F0, start, stop, previous, **arguments)


def test_measure_step_against_hand_figures():
    step = hand_step(hand_record())
    assert step.pout_w == pytest.approx(0.028, rel=2e-3)
    assert step.pin_w == pytest.approx(8.660e-3, rel=2e-3)
    assert step.pdc_w == pytest.approx(0.0459, rel=1e-3)
    assert step.pae == pytest.approx(0.4213, rel=3e-3)
    assert step.gain_db == pytest.approx(5.096, abs=0.01)
    assert step.phase_deg == pytest.approx(120.0, abs=0.5)
    assert step.input_ohm.real == pytest.approx(2 * math.cos(math.radians(30)), rel=2e-3)
    assert step.input_ohm.imag == pytest.approx(1.0, rel=2e-3)
    assert step.settle_db == pytest.approx(0.5, abs=0.02)


@pytest.mark.parametrize("name", ["load_i", "input_i", "source", "reference"])
def test_measure_step_without_a_vector_fails(name):
    record = hand_record()
    del record[name]
    with pytest.raises(MeasureError, match=name):
        hand_step(record)


def test_input_that_takes_no_power_fails():
    for current in (np.zeros_like, lambda current: -current):
        record = hand_record()
        record["input_i"] = current(record["input_i"])
        with pytest.raises(MeasureError, match="input takes"):
            hand_step(record)


def test_input_current_in_quadrature_fails():
    record = hand_record()
    time = record["time"]
    record["input_i"] = 0.1 * np.cos(OMEGA * time + math.radians(10.0 - 90.0))
    with pytest.raises(MeasureError, match="input takes"):
        hand_step(record)


def test_no_drive_and_no_load_fail():
    record = hand_record()
    record["source"] = np.zeros_like(record["source"])
    with pytest.raises(MeasureError, match="no drive"):
        hand_step(record)
    with pytest.raises(MeasureError, match="load resistance"):
        hand_step(hand_record(), load_ohm=0.0)


def test_supply_current_of_the_wrong_sign_has_no_pae():
    record = hand_record()
    record["supply"] = -record["supply"]
    record["reference"] = -record["reference"]
    step = hand_step(record)
    assert step.pdc_w == pytest.approx(-0.0459, rel=1e-3)
    with pytest.raises(MeasureError, match="DC power"):
        step.pae


# SWEEP

def steps_of(gains: list[float], levels: list[float] | None = None, phases: list[float] | None = None) -> list[Step]:
    levels = levels if levels is not None else [float(index) for index in range(len(gains))]
    phases = phases if phases is not None else [0.0] * len(gains)
    return [Step(level, 1e-3 * 10 ** (gain / 10), 1e-3, 0.1, phase, 5 + 0j, 0.0)
            for level, gain, phase in zip(levels, gains, phases)]


def test_saturation_just_past_3_db():
    assert saturation(steps_of([10.0, 10.0, 9.0, 8.0, 6.99, 5.0])) == 4


def test_saturation_short_of_3_db_fails():
    with pytest.raises(MeasureError, match="2.99 dB"):
        saturation(steps_of([10.0, 10.0, 9.0, 8.0, 7.01]))


def test_class_c_sweep_is_judged_from_its_highest_gain():
    assert saturation(steps_of([5.0, 8.0, 10.0, 9.0, 7.5, 6.99])) == 5
    with pytest.raises(MeasureError, match="short of 3 dB"):
        saturation(steps_of([5.0, 8.0, 10.0, 9.0, 7.5]))


@pytest.mark.parametrize("levels", [[0.0, 2.0, 2.0, 4.0], [0.0, 2.0, 1.0, 4.0]])
def test_drive_that_does_not_rise_fails(levels):
    with pytest.raises(MeasureError, match="does not rise"):
        saturation(steps_of([10.0, 9.0, 8.0, 6.0], levels))


def test_empty_sweep_fails():
    with pytest.raises(MeasureError, match="no step"):
        saturation([])


def test_am_pm_is_the_largest_change_in_either_order_and_wraps():
    assert am_pm_deg(steps_of([10.0] * 3, phases=[0.0, 5.0, -8.0]), 2) == pytest.approx(8.0)
    assert am_pm_deg(steps_of([10.0] * 3, phases=[0.0, -8.0, 5.0]), 2) == pytest.approx(8.0)
    assert am_pm_deg(steps_of([10.0] * 3, phases=[0.0, -8.0, 5.0]), 0) == 0.0
    assert am_pm_deg(steps_of([10.0] * 2, phases=[179.0, -179.0]), 1) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        am_pm_deg(steps_of([10.0] * 3), 3)


# CHOICE

def test_best_in_both_orders():
    assert best([1.0, 3.0, 2.0]) == 1
    assert best([3.0, 1.0]) == 0
    assert best([1.0, 3.0]) == 1
    assert best([2.0, 2.0]) == 0


@pytest.mark.parametrize("values", [[1.0, math.nan, 2.0], [math.inf, 1.0], []])
def test_best_of_nan_inf_or_nothing_fails(values):
    with pytest.raises(MeasureError):
        best(values)


def test_dbm_of_no_power_fails():
    assert dbm(1e-3) == pytest.approx(0.0)
    for watts in (0.0, -1e-3, math.nan):
        with pytest.raises(MeasureError):
            dbm(watts)


# HAND ESTIMATE

def test_load_line_by_hand():
    # (2.0 - 0.5)^2 / (2 x 25) = 45 mW
    assert load_line_w(2.0, 0.5, 25.0) == pytest.approx(0.045)


def test_load_line_of_35_ohm_from_1v5_with_a_0v4_knee():
    # 1.1^2 / 70 = 17.29 mW, 12.38 dBm; a factor of 2 would be 3 dB off
    assert load_line_w(1.5, 0.4, 35.0) == pytest.approx(17.29e-3, abs=0.01e-3)
    assert dbm(load_line_w(1.5, 0.4, 35.0)) == pytest.approx(12.38, abs=0.005)


@pytest.mark.parametrize("supply, knee, ohm", [(1.5, 1.5, 35.0), (1.5, 1.6, 35.0), (1.5, 0.4, 0.0)])
def test_load_line_with_the_knee_at_the_supply_or_no_load_fails(supply, knee, ohm):
    with pytest.raises(MeasureError, match="load line"):
        load_line_w(supply, knee, ohm)


# NGSPICE RAW FILE

NAMES = ("time", "v(c)", "i(vload)")


def write_raw(path, rows, names=NAMES, flags="real", points=None, extra=()):
    header = ["Title: raw case", "Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970",
              "Plotname: Transient Analysis", f"Flags: {flags}", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows) if points is None else points}", *extra, "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode("ascii") + np.asarray(rows, "<f8").tobytes())
    return path


ROWS = [[0.0, 1.5, 0.0], [1e-12, 1.25, -0.01], [2e-12, 0.75, 0.02]]


def test_read_raw_gives_each_vector_by_lower_case_name(tmp_path):
    vectors = read_raw(write_raw(tmp_path / "case.raw", ROWS), ("time", "V(C)"))
    assert set(vectors) == set(NAMES)
    assert list(vectors["time"]) == [0.0, 1e-12, 2e-12]
    assert list(vectors["v(c)"]) == [1.5, 1.25, 0.75]
    assert list(vectors["i(vload)"]) == [0.0, -0.01, 0.02]


def test_read_raw_of_a_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no raw file"):
        read_raw(tmp_path / "none.raw")


@pytest.mark.parametrize("cut", [8, 1, -8])
def test_read_raw_of_a_body_of_the_wrong_length_fails(tmp_path, cut):
    path = write_raw(tmp_path / "case.raw", ROWS)
    data = path.read_bytes()
    path.write_bytes(data[:-cut] if cut > 0 else data + bytes(-cut))
    with pytest.raises(MeasureError, match="bytes for 3 points"):
        read_raw(path)


def test_read_raw_stating_more_points_than_it_holds_fails(tmp_path):
    with pytest.raises(MeasureError, match="bytes for 4 points"):
        read_raw(write_raw(tmp_path / "case.raw", ROWS, points=4))


@pytest.mark.parametrize("extra, message", [(["garbled line"], "unparsed header line"),
                                            (["No. Points: three"], "does not state")])
def test_read_raw_with_a_garbled_header_fails(tmp_path, extra, message):
    with pytest.raises(MeasureError, match=message):
        read_raw(write_raw(tmp_path / "case.raw", ROWS, extra=extra))


def test_read_raw_with_a_variable_out_of_order_fails(tmp_path):
    path = write_raw(tmp_path / "case.raw", ROWS)
    path.write_bytes(path.read_bytes().replace(b"\t1\tv(c)", b"\t2\tv(c)"))
    with pytest.raises(MeasureError, match="unparsed variable line"):
        read_raw(path)


def test_read_raw_of_complex_data_fails(tmp_path):
    with pytest.raises(MeasureError, match="complex"):
        read_raw(write_raw(tmp_path / "case.raw", ROWS, flags="complex"))


def test_read_raw_without_an_asked_vector_fails(tmp_path):
    with pytest.raises(MeasureError, match="lacks i\\(vsupply\\)"):
        read_raw(write_raw(tmp_path / "case.raw", ROWS), ("time", "i(vsupply)"))


def test_read_raw_of_an_ascii_file_or_nan_fails(tmp_path):
    path = tmp_path / "ascii.raw"
    path.write_text("Title: raw case\nFlags: real\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n"
                    "Values:\n0\t0.0\n")
    with pytest.raises(MeasureError, match="not an ngspice binary"):
        read_raw(path)
    with pytest.raises(MeasureError, match="nan"):
        read_raw(write_raw(tmp_path / "nan.raw", [*ROWS[:2], [2e-12, math.nan, 0.0]]))


# TRANSPORT CURRENT

def test_transport_current_removes_the_charging_current():
    time = np.linspace(0.0, 4 * PERIOD, 4 * 360 + 1)
    omega = OMEGA
    transport = 2e-3 * (1 + np.cos(omega * time))
    charge = 1e-3 / omega * np.sin(omega * time)
    emitter = -transport - 1e-3 * np.cos(omega * time)
    found = transport_current(time, emitter, charge)
    assert np.max(np.abs(found - transport)[1:-1]) < 1e-3 * 4e-3
    assert np.max(-emitter) == pytest.approx(5e-3, rel=1e-6)
    assert np.max(found) == pytest.approx(4e-3, rel=1e-4)


@pytest.mark.parametrize("cut", ["current", "charge"])
def test_transport_current_of_unequal_lengths_fails(cut):
    time = np.linspace(0.0, PERIOD, 37)
    current, charge = np.zeros(37), np.zeros(37)
    with pytest.raises(MeasureError, match="against 37 time points"):
        transport_current(time, current[:-1] if cut == "current" else current, charge[:-1] if cut == "charge" else charge)


def test_transport_current_of_time_that_does_not_rise_fails():
    time = np.array([0.0, 1e-12, 1e-12, 2e-12])
    with pytest.raises(MeasureError, match="does not rise"):
        transport_current(time, np.zeros(4), np.zeros(4))


# Second route: the collector terminal's current plus the current that charges the base-collector
# junction. The routes share only the transport current. At this drive the emitter's charging current
# reaches 0.20 mA and the collector's 0.39 mA against a 7.2 mA peak, and the two routes stay within
# 0.06 mA of each other, the collector's substrate junction making most of that. A charging term of
# the wrong sign or twice its size moves the first route by 0.2 mA or more.

def test_transport_current_of_one_unit_by_both_terminals(tmp_path):
    shutil.copy(kit.spiceinit(), tmp_path / ".spiceinit")
    shutil.copy(CASES / "transport_unit.sp", tmp_path)
    ngspice(tmp_path, "transport_unit.sp", "transport unit")
    device = "@q.x1.qnpn13g2"
    vectors = read_raw(tmp_path / "transport.raw")
    time = vectors["time"]
    inside = time >= 100e-12
    emitter, collector = vectors[f"i({device}[ie])"][inside], vectors[f"i({device}[ic])"][inside]
    by_emitter = transport_current(time, vectors[f"i({device}[ie])"], vectors[f"{device}[qbe]"])[inside]
    by_collector = collector + np.gradient(vectors[f"{device}[qbc]"], time)[inside]
    peak = np.max(by_emitter)
    assert peak == pytest.approx(7.2e-3, rel=0.05)
    assert np.max(np.abs(by_emitter - by_collector)) < 0.015 * peak
    assert np.max(np.abs(-emitter - by_emitter)) > 0.02 * peak
    assert np.max(np.abs(-emitter - collector)) > 0.05 * peak
