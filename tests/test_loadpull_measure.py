import copy
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from phenix_tiles import loadpull
from phenix_tiles.large_signal import MeasureError
from phenix_tiles.loadpull import (PORT_VECTORS, Bench, BenchError, Case, Unit, raw_name, read_config, read_corners,
                                   read_result, report, unit_vectors)

CASES = Path(__file__).parent / "cases"
F0 = 28e9
PERIOD = 1 / F0
OMEGA = 2 * math.pi * F0
LOAD = 30 + 12j
VREF = 0.85
INPUT_OHM = 5.0
TYPICAL = read_corners()["typical"]

# The record's time points lie a 36th of a period apart, 0.99 ps, so every peak falls on a point
# and the averages over whole periods come out exact.
SAMPLES = 36

# SWEEP RECORD
# Eight steps of six cycles, each judged on its last two. Step 3 lies 0.99 dB under the highest gain,
# step 4 1.01 dB, step 5 2.99 dB and step 6 3.01 dB, so a 1 dB stage saturates at step 4 and a 3 dB
# stage at step 6. Every swing and current follows DRIVE from step to step.

LEVELS = [-20.0, -14.0, -10.0, -6.0, -2.0, 0.0, 2.0, 4.0]
GAINS = [12.0, 12.0, 11.5, 11.01, 10.99, 9.01, 8.99, 7.5]
DRIVE = [0.1, 0.2, 0.35, 0.55, 0.8, 1.0, 1.2, 1.4]
CYCLES, WINDOW, HOLD, CHECK = 6, 2, 40, 4
SATURATION = {"main": 6, "aux": 4}
STEP_SAMPLES = CYCLES * SAMPLES
WINDOW_SAMPLES = WINDOW * SAMPLES


@dataclass(frozen=True)
class Swing:
    emitters: int
    collector_v: float  # peak at a drive of 1
    base_v: float
    emitter_v: float  # peak, whatever the drive
    collector_ma: float  # DC and peak AC at a drive of 1
    base_ma: float  # at a drive of 1
    rise_k: float  # at a drive of 1
    charging_ma: float  # peak current into the base-emitter charge, whatever the drive


# The first unit has the larger collector-base voltage and collector current an emitter, the second
# the larger collector-emitter and reverse emitter-base voltage and the larger current in all. The
# base-emitter charge swings in quadrature with the collector current, so the emitter's terminal
# current peaks away from the transport current and above it.
HIGH_VCB = Swing(2, 1.0, 0.90, 0.02, 5.0, 0.10, 8.0, 8.0)
HIGH_VCE = Swing(6, 0.9, 0.85, 0.20, 7.5, 0.15, 6.0, 12.0)


def units_of(swings) -> list[Unit]:
    return [Unit(f"xq{number}", f"c_{number}", f"b_{number}", f"e_{number}", swing.emitters)
            for number, swing in enumerate(swings, 1)]


def waves(time, level, gain, drive, swings, vdd: float) -> dict[str, np.ndarray]:
    """Port and unit vectors under their raw names; level, gain and drive hold a value a time point."""
    cosine = np.cos(OMEGA * time)
    pin = 1e-3 * 10 ** (level / 10)
    pout = pin * 10 ** (gain / 10)
    swing_in = np.sqrt(2 * pin * INPUT_OHM)
    vectors = {
        "time": time,
        PORT_VECTORS["source"]: np.sqrt(32 * pin) * np.sin(OMEGA * time),
        PORT_VECTORS["input_v"]: 0.8 + swing_in * cosine,
        PORT_VECTORS["input_i"]: swing_in / INPUT_OHM * cosine,
        PORT_VECTORS["output_v"]: vdd - drive * cosine,
        PORT_VECTORS["load_i"]: -np.sqrt(2 * pout / LOAD.real) * cosine,
    }
    supply = 2e-3 * np.cos(2 * OMEGA * time)
    reference = np.zeros_like(time)
    returned = np.zeros_like(time)
    for unit, swing in zip(units_of(swings), swings):
        names = {key: raw_name(vector) for key, vector in unit_vectors(unit).items()}
        collector = 1e-3 * swing.collector_ma * drive * (1 + cosine)
        base = 1e-3 * swing.base_ma * drive
        vectors[names["c"]] = vdd - swing.collector_v * drive * cosine
        vectors[names["b"]] = np.full_like(time, swing.base_v)
        vectors[names["e"]] = swing.emitter_v * cosine
        vectors[names["t"]] = swing.rise_k * drive
        vectors[names["ic"]] = collector
        vectors[names["qbe"]] = 1e-3 * swing.charging_ma / OMEGA * cosine
        vectors[names["ie"]] = -(collector + base) + 1e-3 * swing.charging_ma * np.sin(OMEGA * time)
        supply -= 1e-3 * swing.collector_ma * drive
        reference -= base
        returned += collector + base
    vectors[PORT_VECTORS["supply"]] = supply
    vectors[PORT_VECTORS["reference"]] = reference
    vectors[PORT_VECTORS["return"]] = returned
    return vectors


def sweep_record(swings=(HIGH_VCB, HIGH_VCE), gains=GAINS) -> dict[str, np.ndarray]:
    count = len(LEVELS) * STEP_SAMPLES
    time = np.linspace(0.0, len(LEVELS) * CYCLES * PERIOD, count + 1)
    step = np.clip((np.arange(count + 1) - 1) // STEP_SAMPLES, 0, len(LEVELS) - 1)
    return waves(time, np.take(LEVELS, step), np.take(gains, step), np.take(DRIVE, step), swings, TYPICAL.vdd)


def write_raw(path: Path, vectors: dict[str, np.ndarray]) -> Path:
    names = list(vectors)
    header = ["Title: loadpull case", "Date: Thu Jan  1 00:00:01  1970", "Plotname: Transient Analysis",
              "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(vectors['time'])}", "Variables:"]
    kinds = {"t": "time", "v": "voltage", "i": "current", "@": "charge"}
    header += [f"\t{index}\t{name}\t{kinds[name[0]]}" for index, name in enumerate(names)]
    table = np.column_stack([vectors[name] for name in names])
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode("ascii") + table.astype("<f8").tobytes())
    return path


# BENCH

def bench_config() -> dict:
    config = copy.deepcopy(read_config())
    config.update(cycles_per_step=CYCLES, window_cycles=WINDOW, hold_cycles=HOLD, thermal_check_cycles=CHECK,
                  first_cycles=[])
    for stage, compression in (("main", 3.0), ("aux", 1.0)):
        config["stage"][stage].update(available_dbm=LEVELS, compression_db=compression)
    return config


@pytest.fixture(scope="module")
def bench(tmp_path_factory) -> Bench:
    return Bench(bench_config(), tmp_path_factory.mktemp("netlists"), ())


def measure(bench: Bench, tmp_path: Path, vectors: dict, stage: str = "main", swings=(HIGH_VCB, HIGH_VCE),
            held: float | None = None) -> dict:
    case = Case(stage, bench.config["stage"][stage]["cell"], TYPICAL, 24, VREF, 4 + 0j, LOAD, tmp_path / "case")
    return bench.measure(case, units_of(swings), write_raw(tmp_path / "loadpull.raw", vectors), held)


def unit(record: dict, name: str) -> dict:
    found = [entry for entry in record["units"] if entry["name"] == name]
    assert len(found) == 1, f"{name} appears {len(found)} times"
    return found[0]


# SATURATION

@pytest.mark.parametrize("stage", ["main", "aux"])
def test_saturation_is_the_step_of_the_stages_compression(bench, tmp_path, stage):
    # The record's 36 points a period take 0.022 dB off every fundamental's power and nothing off the gain.
    top = SATURATION[stage]
    record = measure(bench, tmp_path, sweep_record(), stage)
    assert record["saturation"] == top
    assert [step["available_dbm"] for step in record["steps"]] == LEVELS
    assert record["gain_db"] == pytest.approx(GAINS[top], abs=1e-3)
    assert record["small_signal_gain_db"] == pytest.approx(12.0, abs=1e-3)
    assert record["pout_dbm"] == pytest.approx(LEVELS[top] + GAINS[top] - 0.022, abs=0.005)
    assert record["knee_v"] == pytest.approx(TYPICAL.vdd - DRIVE[top], abs=1e-9)


@pytest.mark.parametrize("compression, top", [(1.0, 4), (2.0, 5), (3.0, 6)])
def test_saturation_follows_the_stages_compression(tmp_path, compression, top):
    config = bench_config()
    config["stage"]["main"]["compression_db"] = compression
    bench = Bench(config, tmp_path, ())
    assert measure(bench, tmp_path, sweep_record())["saturation"] == top


def test_one_db_stage_saturates_before_the_three_db_stage_on_one_record(bench, tmp_path):
    vectors = sweep_record()
    one_db, three_db = (measure(bench, tmp_path, vectors, stage) for stage in ("aux", "main"))
    assert one_db["saturation"] < three_db["saturation"]
    assert one_db["pout_dbm"] < three_db["pout_dbm"]


@pytest.mark.parametrize("stage", ["main", "aux"])
def test_sweep_short_of_3_db_fails_at_either_compression(bench, tmp_path, stage):
    gains = [*GAINS[:6], 9.01, 9.01]
    with pytest.raises(MeasureError, match="2.99 dB of compression"):
        measure(bench, tmp_path, sweep_record(gains=gains), stage)


# WORST UNIT
# At the 3 dB stage's saturation the drive is 1.2. The first unit swings its collector 1.2 V about
# 1.5 V against a 0.90 V base, the second 1.08 V against 0.85 V with 0.2 V on its emitter.
# Vcb is 1.5 + 1.2 - 0.90 = 1.80 V against 1.73 V, Vce 1.5 + 1.08 + 0.2 = 2.78 V against 2.72 V and
# reverse Veb 0.2 - 0.85 = -0.65 V against -0.88 V. The first unit's 12 mA peak over 2 emitters is
# 6.0 mA, the second's 18 mA over 6 emitters 3.0 mA. With the base current the transport current is
# 6.06 mA an emitter in the first. Its emitter terminal adds 8 mA of charging current in quadrature
# to the 6 mA of the collector's swing, 6 + 0.12 + 10 = 16.12 mA or 8.06 mA an emitter. At the 1 dB
# stage's drive of 0.8 they are 1.40, 2.42 and -0.65 V, 4.0 and 4.04 mA, and 4 + 0.08 + 8.944 = 13.024
# mA or 6.512 mA an emitter. A 36th of a period misses the terminal current's peak by under 0.2 %.
# The second unit's own Vcb is 1.5 + 1.08 - 0.85 = 1.73 V, and 1.37 V at the drive of 0.8.

WORST = {"main": {"vcb_max": 1.80, "vce_max": 2.78, "veb_reverse_max": -0.65, "peak_collector_ma": 6.0,
                  "peak_transport_ma": 6.06},
         "aux": {"vcb_max": 1.40, "vce_max": 2.42, "veb_reverse_max": -0.65, "peak_collector_ma": 4.0,
                 "peak_transport_ma": 4.04}}
TERMINAL = {"main": 8.06, "aux": 6.512}


@pytest.mark.parametrize("stage", ["main", "aux"])
@pytest.mark.parametrize("swings", [(HIGH_VCB, HIGH_VCE), (HIGH_VCE, HIGH_VCB)], ids=["vcb_first", "vce_first"])
def test_worst_unit_figures_in_both_orders(bench, tmp_path, stage, swings):
    record = measure(bench, tmp_path, sweep_record(swings), stage, swings)
    for key, expected in WORST[stage].items():
        assert record[key] == pytest.approx(expected, abs=1e-9), key
    assert record["peak_emitter_ma"] == pytest.approx(TERMINAL[stage], rel=2e-3)
    peaks = [step["peak_transport_ma"] for step in record["steps"]]
    assert peaks[record["saturation"]] == pytest.approx(WORST[stage]["peak_transport_ma"], abs=1e-9)
    assert peaks[0] == pytest.approx((2 * 5.0 * 0.1 + 0.1 * 0.1) / 2, abs=1e-9)

    high_vcb = f"XQ{swings.index(HIGH_VCB) + 1}"
    high_vce = f"XQ{swings.index(HIGH_VCE) + 1}"
    assert unit(record, high_vcb)["peak_collector_ma"] == pytest.approx(WORST[stage]["peak_collector_ma"])
    assert unit(record, high_vce)["peak_collector_ma"] == pytest.approx(WORST[stage]["peak_collector_ma"] / 2)
    assert unit(record, high_vcb)["vcb_max"] == pytest.approx(WORST[stage]["vcb_max"], abs=1e-9)
    assert unit(record, high_vce)["vcb_max"] == pytest.approx({"main": 1.73, "aux": 1.37}[stage], abs=1e-9)
    assert unit(record, high_vce)["vce_max"] == pytest.approx(WORST[stage]["vce_max"], abs=1e-9)


def spiked(vectors: dict, key: str, number: int, sample: int, value: float) -> dict:
    name = raw_name(unit_vectors(units_of((HIGH_VCB, HIGH_VCE))[number - 1])[key])
    vectors[name] = vectors[name].copy()
    vectors[name][sample] = value
    return vectors


END = (SATURATION["main"] + 1) * STEP_SAMPLES  # last point of the 3 dB stage's saturation step


@pytest.mark.parametrize("sample, counts", [(STEP_SAMPLES + 9, True), (END - 3, True), (END + 3, False)],
                         ids=["second_step", "before_end", "after_end"])
def test_voltage_maxima_end_with_the_saturation_step(bench, tmp_path, sample, counts):
    vectors = spiked(sweep_record(), "c", 1, sample, 3.5)
    vectors = spiked(vectors, "e", 2, sample, 1.0)
    record = measure(bench, tmp_path, vectors)
    emitter = vectors[raw_name(unit_vectors(units_of((HIGH_VCB, HIGH_VCE))[0])["e"])][sample]
    if counts:
        assert record["vcb_max"] == pytest.approx(3.5 - HIGH_VCB.base_v)
        assert record["vce_max"] == pytest.approx(3.5 - emitter)
        assert record["veb_reverse_max"] == pytest.approx(1.0 - HIGH_VCE.base_v)
    else:
        for key in ("vcb_max", "vce_max", "veb_reverse_max"):
            assert record[key] == pytest.approx(WORST["main"][key], abs=1e-9), key


@pytest.mark.parametrize("sample, counts", [(END - WINDOW_SAMPLES - 3, False), (END - WINDOW_SAMPLES + 3, True),
                                            (END + 3, False)], ids=["before_window", "inside_window", "after_step"])
def test_peak_current_is_taken_over_the_saturation_window(bench, tmp_path, sample, counts):
    record = measure(bench, tmp_path, spiked(sweep_record(), "ic", 2, sample, 0.060))
    assert record["peak_collector_ma"] == pytest.approx(10.0 if counts else 6.0)
    assert unit(record, "XQ2")["peak_collector_ma"] == pytest.approx(10.0 if counts else 3.0)


# UNITS BY HAND
# At a drive of 1.2 the first unit carries 6 mA DC and 6 mA peak at f0 into a collector swinging
# 1.2 V against 0.02 V on its emitter, and 0.12 mA into a 0.90 V base. It dissipates
# 6 x 1.5 - 6 x 1.22 / 2 + 0.12 x 0.90 = 5.448 mW. The second carries 9 mA, 1.08 V against 0.2 V and
# 0.18 mA at 0.85 V, 13.5 - 9 x 1.28 / 2 + 0.153 = 7.893 mW. The supply gives 15 mA and the reference
# 0.30 mA, 22.755 mW, for PAE of (12.560 - 1.585) / 22.755 = 48.23 %, less the grid's 0.5 % of power.

def test_unit_figures_of_the_saturation_window_by_hand(bench, tmp_path):
    record = measure(bench, tmp_path, sweep_record())
    by_hand = {"XQ1": {"rise_k": 9.6, "ic_dc_ma": 6.0, "vce_dc_v": 1.5, "power_mw": 5.448, "peak_collector_ma": 6.0,
                       "peak_transport_ma": 6.06},
               "XQ2": {"rise_k": 7.2, "ic_dc_ma": 9.0, "vce_dc_v": 1.5, "power_mw": 7.893, "peak_collector_ma": 3.0,
                       "peak_transport_ma": 3.03}}
    assert [entry["name"] for entry in record["units"]] == ["XQ1", "XQ2"]
    for name, figures in by_hand.items():
        for key, expected in figures.items():
            assert unit(record, name)[key] == pytest.approx(expected, rel=1e-9), (name, key)
    assert record["supply_ma"] == pytest.approx(15.0, rel=1e-9)
    assert record["pae_pct"] == pytest.approx(48.23 * (1 - 0.005), abs=0.02)


# HELD RUN
# One level held for the hold's cycles. The gain is 2 dB lower for the first half, so only a window at
# the hold's end sees 9 dB. The temperature moves by drift over every CHECK cycles.

HELD_DBM = 2.0


def held_record(drift: float = 0.0, drifting: int = 2) -> dict[str, np.ndarray]:
    count = HOLD * SAMPLES
    time = np.linspace(0.0, HOLD * PERIOD, count + 1)
    gain = np.where(np.arange(count + 1) < count // 2, 7.0, 9.0)
    vectors = waves(time, np.full_like(time, HELD_DBM), gain, np.full_like(time, 1.2), (HIGH_VCB, HIGH_VCE),
                    TYPICAL.vdd)
    name = raw_name(unit_vectors(units_of((HIGH_VCB, HIGH_VCE))[drifting - 1])["t"])
    vectors[name] = vectors[name] + drift * (time / PERIOD - HOLD) / CHECK
    return vectors


def test_held_run_is_one_step_at_the_end_of_the_hold(bench, tmp_path):
    record = measure(bench, tmp_path, held_record(), held=HELD_DBM)
    assert len(record["steps"]) == 1 and record["saturation"] == 0
    assert record["steps"][0]["available_dbm"] == HELD_DBM
    assert record["gain_db"] == pytest.approx(9.0, abs=1e-3)
    assert record["pout_dbm"] == pytest.approx(HELD_DBM + 9.0 - 0.022, abs=0.005)
    assert [entry["rise_k"] for entry in record["units"]] == pytest.approx([9.6, 7.2])


@pytest.mark.parametrize("drifting", [1, 2])
@pytest.mark.parametrize("margin, fails", [(0.002, True), (-0.002, False)], ids=["past", "under"])
@pytest.mark.parametrize("sign", [1, -1], ids=["warming", "cooling"])
def test_held_unit_whose_temperature_still_moves_fails(bench, tmp_path, drifting, margin, fails, sign):
    drift = sign * (bench.config["thermal_settle_k"] + margin)
    vectors = held_record(drift, drifting)
    if fails:
        with pytest.raises(MeasureError, match=re.escape(f"XQ{drifting} still moves by {drift:+.3f} K")):
            measure(bench, tmp_path, vectors, held=HELD_DBM)
    else:
        # The window's mean lies a cycle before the hold's end.
        record = measure(bench, tmp_path, vectors, held=HELD_DBM)
        rises = [swing.rise_k * 1.2 for swing in (HIGH_VCB, HIGH_VCE)]
        rises[drifting - 1] -= drift / CHECK
        assert [entry["rise_k"] for entry in record["units"]] == pytest.approx(rises, abs=1e-3)


# SETTLING
# The load current in the window before a step's last is lowered by moved dB.

def unsettled(step: int, moved: float) -> dict[str, np.ndarray]:
    vectors = sweep_record()
    stop = (step + 1) * STEP_SAMPLES
    name = PORT_VECTORS["load_i"]
    vectors[name] = vectors[name].copy()
    vectors[name][stop - 2 * WINDOW_SAMPLES:stop - WINDOW_SAMPLES] *= 10 ** (-moved / 20)
    return vectors


@pytest.mark.parametrize("stage", ["main", "aux"])
@pytest.mark.parametrize("before", [True, False], ids=["before_saturation", "at_saturation"])
def test_step_that_has_not_settled_by_saturation_fails(bench, tmp_path, stage, before):
    step = 3 if before else SATURATION[stage]
    moved = bench.config["settle_db"] + 0.02
    with pytest.raises(MeasureError, match=rf"Pout moves {bench.config['settle_db']:.1f}\d\d dB between the last two windows "
                                           rf"at {LEVELS[step]:g} dBm available"):
        measure(bench, tmp_path, unsettled(step, moved), stage)


def test_step_just_under_the_settling_limit_passes(bench, tmp_path):
    record = measure(bench, tmp_path, unsettled(3, bench.config["settle_db"] - 0.02))
    assert record["steps"][3]["settle_db"] == pytest.approx(bench.config["settle_db"] - 0.02, abs=0.005)


@pytest.mark.parametrize("moved", [0.993, 0.0])
def test_nan_settling_limit_fails_rather_than_passing_every_step(tmp_path, moved):
    config = bench_config()
    config["settle_db"] = math.nan
    with pytest.raises(MeasureError, match="Pout moves"):
        measure(Bench(config, tmp_path, ()), tmp_path, unsettled(3, moved))


def test_nan_temperature_limit_fails_the_held_run(tmp_path):
    config = bench_config()
    config["thermal_settle_k"] = math.nan
    with pytest.raises(MeasureError, match="XQ1 still moves"):
        measure(Bench(config, tmp_path, ()), tmp_path, held_record(), held=HELD_DBM)


def test_step_after_saturation_need_not_settle(bench, tmp_path):
    vectors = unsettled(5, 0.5)
    assert measure(bench, tmp_path, vectors, "aux")["saturation"] == 4
    with pytest.raises(MeasureError, match="Pout moves"):
        measure(bench, tmp_path, vectors, "main")


# BROKEN RECORDS

@pytest.mark.parametrize("key", ["c", "b", "e", "t", "ic", "ie", "qbe"])
def test_record_without_a_unit_vector_fails(bench, tmp_path, key):
    vectors = sweep_record()
    name = raw_name(unit_vectors(units_of((HIGH_VCB, HIGH_VCE))[1])[key])
    del vectors[name]
    with pytest.raises(MeasureError, match=f"lacks {re.escape(name)}"):
        measure(bench, tmp_path, vectors)


def test_record_without_the_supply_current_fails(bench, tmp_path):
    vectors = sweep_record()
    del vectors[PORT_VECTORS["supply"]]
    with pytest.raises(MeasureError, match=r"lacks i\(vsupply\)"):
        measure(bench, tmp_path, vectors)


def test_truncated_record_fails(bench, tmp_path):
    case = Case("main", bench.config["stage"]["main"]["cell"], TYPICAL, 24, VREF, 4 + 0j, LOAD, tmp_path / "case")
    path = write_raw(tmp_path / "loadpull.raw", sweep_record())
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(MeasureError, match="bytes for"):
        bench.measure(case, units_of((HIGH_VCB, HIGH_VCE)), path)


def test_record_that_ends_inside_the_saturation_step_fails(bench, tmp_path):
    stop = (SATURATION["main"] + 1) * STEP_SAMPLES - SAMPLES
    vectors = {name: values[:stop] for name, values in sweep_record().items()}
    with pytest.raises(MeasureError, match="not the window"):
        measure(bench, tmp_path, vectors)


# STOPPED TRANSIENT
# ngspice may stop a sweep on a too small time step once a unit is overdriven. The run stands on
# its whole steps only if they reach the sweep's 3 dB of compression.

def stopped_at(step: int) -> dict[str, np.ndarray]:
    stop = step * STEP_SAMPLES + SAMPLES
    return {name: values[:stop + 1] for name, values in sweep_record().items()}


def measure_stopped(bench: Bench, tmp_path: Path, vectors: dict) -> dict:
    case = Case("main", bench.config["stage"]["main"]["cell"], TYPICAL, 24, VREF, 4 + 0j, LOAD, tmp_path / "case")
    return bench.measure(case, units_of((HIGH_VCB, HIGH_VCE)), write_raw(tmp_path / "loadpull.raw", vectors),
                         stopped=True)


def test_stopped_run_past_3_db_stands_on_its_whole_steps(bench, tmp_path):
    record = measure_stopped(bench, tmp_path, stopped_at(SATURATION["main"] + 1))
    assert record["saturation"] == SATURATION["main"]
    assert len(record["steps"]) == SATURATION["main"] + 1
    assert record["stopped_dbm"] == LEVELS[SATURATION["main"] + 1]
    assert measure(bench, tmp_path, sweep_record())["stopped_dbm"] is None


def test_stopped_run_short_of_3_db_fails(bench, tmp_path):
    with pytest.raises(MeasureError, match=f"stopped in the step of {LEVELS[SATURATION['main']]:g} dBm"):
        measure_stopped(bench, tmp_path, stopped_at(SATURATION["main"]))


def test_stopped_run_whose_record_holds_every_step_fails(bench, tmp_path):
    with pytest.raises(MeasureError, match="holds every step"):
        measure_stopped(bench, tmp_path, sweep_record())


def fake_ngspice(tmp_path: Path, output: str, code: int) -> tuple[str, ...]:
    script = tmp_path / "fake_ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{output}\nEND\nexit {code}\n")
    script.chmod(0o755)
    return (str(script),)


@pytest.mark.parametrize("output, code, may_stop, stops", [
    ("Timestep too small; time = 1e-8\ntran simulation(s) aborted", 1, True, True),
    ("Timestep too small; time = 1e-8\ntran simulation(s) aborted", 1, False, None),
    ("tran simulation(s) aborted", 1, True, None),
    ("Timestep too small; time = 1e-8", 1, True, None),
    ("Error: no such vector", 1, True, None),
    ("all good", 0, True, False),
])
def test_ngspice_accepts_only_a_stopped_transient_where_asked(tmp_path, monkeypatch, output, code, may_stop, stops):
    monkeypatch.setattr(loadpull, "NGSPICE", fake_ngspice(tmp_path, output, code))
    if stops is None:
        with pytest.raises(BenchError, match="exited 1"):
            loadpull.ngspice(tmp_path, "deck.sp", "case", may_stop)
    else:
        assert loadpull.ngspice(tmp_path, "deck.sp", "case", may_stop)[1] is stops


# RESULTS

def result_file(folder: Path, stage: str = "main", drop: tuple[str, ...] = (), **chosen) -> Path:
    result = json.loads((CASES / "loadpull_result.json").read_text())
    result["stage"] = stage
    result["cell"] = read_config()["stage"][stage]["cell"]
    result["chosen"].update(chosen)
    for key in drop:
        del result["chosen"][key]
    path = folder / stage / result["corner"] / "result.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1))
    return path


def test_read_result_of_the_case():
    result = read_result(CASES / "loadpull_result.json")
    assert result["chosen"]["held"]["available_dbm"] == 12.0


def test_read_result_of_no_file_fails(tmp_path):
    with pytest.raises(BenchError, match="no result"):
        read_result(tmp_path / "result.json")


def test_read_result_of_garbled_json_fails(tmp_path):
    path = tmp_path / "result.json"
    path.write_text((CASES / "loadpull_result.json").read_text()[:-40])
    with pytest.raises(BenchError, match="JSONDecodeError"):
        read_result(path)


@pytest.mark.parametrize("key", ["chosen", "vref_v"])
def test_read_result_without_a_key_fails(tmp_path, key):
    result = json.loads((CASES / "loadpull_result.json").read_text())
    del result[key]
    path = tmp_path / "result.json"
    path.write_text(json.dumps(result))
    with pytest.raises(BenchError, match=f"KeyError: '{key}'"):
        read_result(path)


def test_read_result_without_the_saturation_fails(tmp_path):
    path = result_file(tmp_path, drop=("saturation",))
    with pytest.raises(BenchError, match="'saturation'"):
        read_result(path)


def test_read_result_of_bytes_that_are_not_text_fails(tmp_path):
    path = tmp_path / "result.json"
    path.write_bytes(b"\xff\xfe{\x00")
    with pytest.raises(BenchError, match="cannot be read"):
        read_result(path)


# REPORT

RATINGS = {"peak_transport_ma": "peak_emitter_ma", "vcb_max": "collector_base_v", "vce_max": "collector_emitter_v",
           "veb_reverse_max": "emitter_base_reverse_v"}


def rating(config: dict, key: str) -> float:
    return config[RATINGS[key]] if key == "peak_transport_ma" else config["rating"][RATINGS[key]]


@pytest.mark.parametrize("key", list(RATINGS))
@pytest.mark.parametrize("failing_first", [True, False], ids=["past_first", "within_first"])
def test_report_names_the_result_past_a_rating(tmp_path, capsys, key, failing_first):
    limit = rating(read_config(), key)
    past = result_file(tmp_path, "aux", **{key: limit + 0.001})
    within = result_file(tmp_path, "main", **{key: limit - 0.001})
    paths = [past, within] if failing_first else [within, past]
    assert report(paths, tmp_path, False) == 1
    failures = capsys.readouterr().err.splitlines()
    assert len(failures) == 1 and failures[0].startswith("loadpull: aux typical: "), failures
    assert f"{limit + 0.001:.3f} over {limit:g}" in failures[0]


def test_report_of_results_within_every_rating_passes(tmp_path, capsys):
    config = read_config()
    limits = {key: rating(config, key) for key in RATINGS}
    paths = [result_file(tmp_path, stage, **limits) for stage in ("main", "aux")]
    assert report(paths, tmp_path, False) == 0
    assert capsys.readouterr().err == ""


def test_report_counts_a_result_without_a_held_run_as_a_failure(tmp_path, capsys):
    paths = [result_file(tmp_path, "main"), result_file(tmp_path, "aux", drop=("held",))]
    assert report(paths, tmp_path, False) == 1
    assert capsys.readouterr().err.splitlines() == ["loadpull: aux typical: no held run at the chosen point"]


@pytest.mark.parametrize("held", [
    pytest.param(None, id="null"),
    pytest.param({"available_dbm": 12.0, "pout_dbm": 13.8}, id="no_units"),
])
def test_report_of_a_garbled_held_run_fails(tmp_path, held):
    paths = [result_file(tmp_path, "main", held=held)]
    with pytest.raises(BenchError, match="cannot be read"):
        report(paths, tmp_path, False)


def test_report_of_a_result_without_a_rated_figure_fails(tmp_path):
    with pytest.raises(BenchError, match="vcb_max"):
        report([result_file(tmp_path, "main", drop=("vcb_max",))], tmp_path, False)


@pytest.mark.parametrize("short, name", [(False, "loadpull.txt"), (True, "short.txt")])
def test_report_writes_the_summary(tmp_path, capsys, short, name):
    paths = [result_file(tmp_path, "main"), result_file(tmp_path, "aux")]
    report(paths, tmp_path, short)
    text = (tmp_path / name).read_text()
    assert text == capsys.readouterr().out.lstrip("\n")
    labels = [line.split(":")[0] for line in text.splitlines() if not line.startswith(" ")]
    assert labels == ["main typical", "aux typical"]
    assert text.count("held at 12 dBm") == 2


@pytest.mark.parametrize("rises, hottest", [((11.0, 12.0), "XQ2 12.00 K"), ((12.0, 11.0), "XQ1 12.00 K")])
def test_report_names_the_hottest_unit_in_both_orders(tmp_path, capsys, rises, hottest):
    held = json.loads((CASES / "loadpull_result.json").read_text())["chosen"]["held"]
    for entry, rise in zip(held["units"], rises):
        entry["rise_k"] = rise
    report([result_file(tmp_path, "main", held=held)], tmp_path, False)
    assert f"hottest unit {hottest} over ambient" in (tmp_path / "loadpull.txt").read_text()


def test_report_of_no_results_fails(tmp_path):
    with pytest.raises(BenchError):
        report([], tmp_path, False)


# STAGE CONFIGURATION

def changed_copy(tmp_path: Path, pattern: str, replacement: str) -> Path:
    text = loadpull.CONFIG.read_text()
    changed, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    assert count == 1, f"{pattern!r} is {count} times in {loadpull.CONFIG.name}"
    path = tmp_path / loadpull.CONFIG.name
    path.write_text(changed)
    return path


def compression_line(stage: str) -> str:
    return rf"^(\[stage\.{stage}\]\n(?:[^\[\n].*\n)*?)compression_db = .*\n"


@pytest.mark.parametrize("stage", ["main", "aux"])
def test_stage_without_a_compression_fails(tmp_path, stage):
    with pytest.raises(BenchError, match=f"stage {stage} has no compression_db"):
        read_config(changed_copy(tmp_path, compression_line(stage), r"\1"))


@pytest.mark.parametrize("stage", ["main", "aux"])
@pytest.mark.parametrize("compression, fails", [(3.01, True), (3.0, False), (0.0, True), (-1.0, True)])
def test_stage_compression_beyond_the_sweep_fails(tmp_path, stage, compression, fails):
    assert read_config()["sweep_compression_db"] == 3.0
    path = changed_copy(tmp_path, compression_line(stage), rf"\1compression_db = {compression}\n")
    if fails:
        with pytest.raises(BenchError, match=f"stage {stage} saturates at {compression} dB"):
            read_config(path)
    else:
        assert read_config(path)["stage"][stage]["compression_db"] == compression


def test_read_config_of_bytes_that_are_not_text_fails(tmp_path):
    path = tmp_path / loadpull.CONFIG.name
    path.write_bytes(loadpull.CONFIG.read_bytes().replace(b"# STAGES", b"# STAGES \xff"))
    with pytest.raises(BenchError, match="cannot be read"):
        read_config(path)


def test_stage_compression_that_is_no_number_fails(tmp_path):
    with pytest.raises(BenchError, match="stage aux"):
        read_config(changed_copy(tmp_path, compression_line("aux"), r'\1compression_db = "1 dB"\n'))


def test_short_report_holds_its_best_point_to_the_load_line_alone(tmp_path, capsys):
    config = read_config()
    over = rating(config, "vcb_max") + 0.001
    paths = [result_file(tmp_path, "main", vcb_max=over)]
    assert report(paths, tmp_path, True) == 0
    assert "short form, not held to its rating: collector-base voltage" in (tmp_path / "short.txt").read_text()
    assert report(paths, tmp_path, False) == 1
    apart = [result_file(tmp_path, "main", pout_dbm=12.0 + 1.51, hand_dbm=12.0, hand_error_db=1.51)]
    assert report(apart, tmp_path, True) == 1


def test_report_counts_a_main_result_without_a_back_off_sweep_as_a_failure(tmp_path, capsys):
    paths = [result_file(tmp_path, "main", drop=("backoff",)), result_file(tmp_path, "aux", drop=("backoff",))]
    assert report(paths, tmp_path, False) == 1
    assert capsys.readouterr().err.splitlines() == ["loadpull: main typical: no back-off sweep at the chosen point"]


# HELD RUNS OF A RESULT
# The stand-in runs in the pool's forked workers: the back-off sweep gives no figure, the held run does.

def stand_in_hold(arguments) -> dict | str:
    _, case, level = arguments
    if level is None:
        return "Pout moves 0.228 dB between the last two windows at -5 dBm available"
    return {"pout_dbm": 13.0, "pae_pct": 40.0, "gain_db": 8.0, "supply_ma": 30.0, "quiescent_ma": 9.6,
            "units": [{"name": "XQ1", "rise_k": 7.0, "power_mw": 1.1}]}


def test_back_off_sweep_without_a_figure_leaves_the_held_run_and_says_why(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(loadpull, "hold_task", stand_in_hold)
    path = result_file(tmp_path, "main", drop=("backoff", "held"))
    loadpull.hold_chosen(Bench(bench_config(), tmp_path, ()), [path], 2)
    chosen = json.loads(path.read_text())["chosen"]
    assert chosen["held"]["pout_dbm"] == 13.0 and "backoff" not in chosen
    assert chosen["backoff_failed"].startswith("Pout moves 0.228 dB")
    assert report([path], tmp_path, False) == 1
    assert "no back-off sweep: Pout moves" in capsys.readouterr().out
