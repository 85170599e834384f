import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from phenix_tiles import kit

ROOT = Path(__file__).resolve().parents[2]
STUDY = Path(__file__).resolve().parent
RUNS = ROOT / "build" / "studies" / "route_cost"
KIT = "ihp-sg13g2"
CELL = "hbt_array_24"
DECK = "power_stage.sp"
NGSPICE = ("ngspice", "-b")

TARGET_COLLECTOR_MA = 9.6
BIAS_TOLERANCE = 0.01  # operating point of the schematic run against the target, relative
POINT_LIMIT = 40_000  # a whole run of 1,000 cycles at a 1 ps maximum step takes about 35,700 points
PROBE_LIMIT = 1_000  # the first nanosecond, enough for the cost per point
RECORD_CYCLES = 50
SAMPLES_PER_CYCLE = 64
WHOLE_TOLERANCE = 1e-6  # periods
STOP_TOLERANCE = 1e-5  # relative
# A collector clipped to a square wave has a fundamental 4/pi above its half swing, 2.1 dB,
# while a factor of 2 in power is 3 dB.
AGREEMENT_DB = 2.5

# rusage lines the study reads
STATISTICS = {
    "equations": "Circuit Equations",
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
    "iterations": "Transient iterations",
    "seconds": "Transient analysis time",
}
SAVED = ("v(c)", "v(erf)", "v(out)", "i(vsupply)")

# RUNS
# The schematic, twice, and the reduced route netlist under KLU run whole. The probes measure the
# cost per point of the reduced netlist under the default solver, of the full route netlist under
# KLU, and of the full one without mutual terms, which the load-pull bench ran on before.
ROWS = (  # name, netlist, accepted points, ngspice option
    ("schematic", "schematic", POINT_LIMIT, ""),
    ("reduced_klu", "reduced", POINT_LIMIT, "klu"),
    ("reduced", "reduced", PROBE_LIMIT, ""),
    ("route_klu", "route", PROBE_LIMIT, "klu"),
    ("route_no_mutual", "no_mutual", PROBE_LIMIT, ""),
    ("schematic_repeat", "schematic", POINT_LIMIT, ""),  # the spread of the cost between two equal runs
)
WHOLE = ("schematic", "reduced_klu", "schematic_repeat")

# BIAS SEARCH
# The same deck with a DC sweep of the base in place of its analysis, 251 points 1 mV apart.
BIAS_CONTROL = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vbase 0.75 1.0 1m
let collector_current = -i(Vsupply)
wrdata bias.txt collector_current
.endc
"""

# CI BUDGET OF THE TRANSIENTS
# output_stage runs three corners and two faults at three corners each; cbdpa the same less the faults.
CONFIGURATIONS = {
    "output_stage": (("power transients", 9, 36_000), ("kick runs", 9, 4_800), ("paths samples", 20, 36_000)),
    "cbdpa": (("power transients", 3, 36_000), ("kick runs", 9, 4_800), ("paths samples", 20, 36_000)),
}
CI_CORES = 2
PLAN_MS_PER_POINT = 1.0  # extracted stage without routes, as budgeted
LIMITS = ROOT / "benches" / "route.toml"


class StudyError(RuntimeError):
    pass


# NGSPICE STATISTICS

def statistics(text: str) -> dict:
    """Equations, accepted and rejected points, Newton iterations and analysis seconds of the transient."""
    result = {}
    for key, label in STATISTICS.items():
        found = re.findall(rf"^\s*{re.escape(label)}\s*=\s*(.*?)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise StudyError(f"ngspice printed {len(found)} lines '{label}', not one")
        try:
            value = float(found[0])
        except ValueError:
            raise StudyError(f"'{label} = {found[0]}' is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise StudyError(f"'{label} = {found[0]}' is not a count or a time")
        if key != "seconds" and value != int(value):
            raise StudyError(f"'{label} = {found[0]}' is not a whole count")
        result[key] = value if key == "seconds" else int(value)
    if result["accepted"] == 0 or result["seconds"] == 0:
        raise StudyError("ngspice reports no transient points or no analysis time")
    return result


def collector_ma(text: str) -> float:
    found = re.findall(r"^collector_ma\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise StudyError(f"ngspice printed {len(found)} collector currents, not one")
    try:
        return float(found[0])
    except ValueError:
        raise StudyError(f"collector current '{found[0]}' is not a number") from None


# WAVEFORMS

def read_columns(path: Path, names) -> dict[str, np.ndarray]:
    """Columns of an ngspice wrdata file with a single scale and vector names, by name."""
    if not path.is_file():
        raise StudyError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise StudyError(f"{path.name} holds fewer than two rows")
    header = lines[0].lower().split()
    missing = [name for name in names if name not in header]
    if missing:
        raise StudyError(f"{path.name} has no column {', '.join(missing)}")
    rows = [line.split() for line in lines[1:]]
    if any(len(row) != len(header) for row in rows):
        raise StudyError(f"{path.name} has a row whose length differs from its header")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise StudyError(f"{path.name} holds a value that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise StudyError(f"{path.name} holds nan or inf")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise StudyError(f"the scale of {path.name} does not rise")
    return {name: data[:, header.index(name)] for name in (header[0], *names)}


def last_cycles(time, values, hz: float, cycles: int, per_cycle: int = SAMPLES_PER_CYCLE) -> tuple[np.ndarray, float]:
    """The last whole cycles of a record with an uneven time step, resampled evenly; returns (samples, step)."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or time.shape != values.shape:
        raise StudyError(f"{values.size} values against {time.size} times")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise StudyError("the record holds nan or inf")
    if np.any(np.diff(time) <= 0):
        raise StudyError("the record's time does not rise")
    step = 1 / (hz * per_cycle)
    start = time[-1] - cycles / hz
    if start < time[0]:
        raise StudyError(f"the record spans {(time[-1] - time[0]) * hz:.3g} periods, under {cycles}")
    return np.interp(start + step * np.arange(cycles * per_cycle), time, values), step


def fundamental_dbm(samples, step: float, hz: float, ohm: float) -> float:
    """Power at hz into ohm from the FFT of a record that spans a whole number of periods."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 2 or not np.all(np.isfinite(samples)):
        raise StudyError("the record is empty or holds nan")
    periods = samples.size * step * hz
    bin_index = round(periods)
    if bin_index < 1 or abs(periods - bin_index) > WHOLE_TOLERANCE:
        raise StudyError(f"the record spans {periods:.7g} periods, not a whole number")
    amplitude = 2 * abs(np.fft.rfft(samples)[bin_index]) / samples.size
    return 10 * math.log10(amplitude ** 2 / (2 * ohm) * 1e3)


def swing_dbm(values, ohm: float) -> float:
    """Power into ohm of a sine whose peak is half the peak-to-peak swing."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise StudyError("the swing record is empty or holds nan")
    peak = (values.max() - values.min()) / 2
    if peak <= 0:
        raise StudyError("the collector does not swing")
    return 10 * math.log10(peak ** 2 / (2 * ohm) * 1e3)


def check_agreement(fft_dbm: float, swing: float) -> None:
    if not abs(fft_dbm - swing) <= AGREEMENT_DB:
        raise StudyError(f"output power from the FFT, {fft_dbm:.2f} dBm, and from the collector swing, "
                         f"{swing:.2f} dBm, differ by more than {AGREEMENT_DB} dB")


# BIAS

def bias_voltage(volts, amps, target: float) -> float:
    """Base voltage at which a rising collector current first reaches target, by linear interpolation."""
    volts = np.asarray(volts, dtype=float)
    amps = np.asarray(amps, dtype=float)
    if volts.size < 2 or volts.shape != amps.shape:
        raise StudyError(f"{amps.size} currents against {volts.size} base voltages")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(amps))):
        raise StudyError("the bias sweep holds nan or inf")
    if np.any(np.diff(volts) <= 0):
        raise StudyError("the bias sweep does not rise in voltage")
    above = np.flatnonzero(amps >= target)
    if above.size == 0 or above[0] == 0:
        raise StudyError(f"{target * 1e3:g} mA lies outside the sweep's "
                         f"{amps.min() * 1e3:.3g} to {amps.max() * 1e3:.3g} mA")
    high = above[0]
    low = high - 1
    return float(volts[low] + (target - amps[low]) * (volts[high] - volts[low]) / (amps[high] - amps[low]))


def check_bias(collector_ma: float) -> None:
    """The schematic run's operating point against the bias search."""
    if not abs(collector_ma / TARGET_COLLECTOR_MA - 1) <= BIAS_TOLERANCE:
        raise StudyError(f"the schematic runs at {collector_ma:.3f} mA, not at the "
                         f"{TARGET_COLLECTOR_MA} mA of the bias search")


# DECK

def parameters(deck: str, names) -> dict[str, float]:
    result = {}
    for name in names:
        found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)", deck, re.MULTILINE)
        if len(found) != 1:
            raise StudyError(f"{DECK} holds {len(found)} .param {name} lines, not one")
        try:
            result[name] = float(found[0])
        except ValueError:
            raise StudyError(f"{DECK}: .param {name}={found[0]} is not a number") from None
    return result


def rewrite(deck: str, **values) -> str:
    for name, value in values.items():
        deck, count = re.subn(rf"^\.param\s+{name}\s*=\s*\S+", f".param {name}={value}", deck, flags=re.MULTILINE)
        if count != 1:
            raise StudyError(f"{DECK} does not hold exactly one .param {name} line")
    return deck


def bias_deck(deck: str) -> str:
    deck, count = re.subn(r"^\.control$.*?^\.endc$\n?", BIAS_CONTROL, deck, flags=re.MULTILINE | re.DOTALL)
    if count != 1:
        raise StudyError(f"{DECK} does not hold exactly one .control block")
    return deck


def with_option(deck: str, option: str) -> str:
    if not option:
        return deck
    deck, count = re.subn(r"^(\.options\s.*?)\s*$", rf"\1 {option}", deck, flags=re.MULTILINE)
    if count != 1:
        raise StudyError(f"{DECK} does not hold exactly one .options line")
    return deck


# MUTUAL TERMS

def mutual_lines(text: str) -> int:
    return len(re.findall(r"^K", text, re.MULTILINE | re.IGNORECASE))


def without_mutual(text: str) -> str:
    """The route netlist with its coupling lines dropped."""
    if mutual_lines(text) == 0:
        raise StudyError("the route netlist holds no mutual term to drop")
    return "".join(line for line in text.splitlines(keepends=True) if line[:1].upper() != "K")


# SIMULATION

def spiceinit() -> Path:
    try:
        return Path(kit.spiceinit(KIT))
    except kit.KitError as error:
        raise StudyError(str(error)) from None


def prepare(folder: Path, deck: str, netlist: Path, init: Path) -> None:
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / DECK).write_text(deck)
    shutil.copy(netlist, folder / f"{CELL}.spice")
    shutil.copy(init, folder / ".spiceinit")


def run_ngspice(folder: Path, command=NGSPICE) -> str:
    log = folder / "ngspice.log"
    try:
        with log.open("w") as stream:
            result = subprocess.run([*command, DECK], cwd=folder, env=dict(os.environ, PDK=KIT),
                                    stdout=stream, stderr=subprocess.STDOUT)
    except OSError as error:
        raise StudyError(f"{command[0]} could not run: {error.strerror}") from None
    text = log.read_text()
    shown = log.relative_to(ROOT) if log.is_relative_to(ROOT) else log
    if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise StudyError(f"ngspice failed in {folder.name} (exit {result.returncode}), see {shown}")
    return text


def find_bias(deck: str, netlist: Path, init: Path) -> float:
    folder = RUNS / "bias"
    prepare(folder, bias_deck(deck), netlist, init)
    run_ngspice(folder)
    sweep = read_columns(folder / "bias.txt", ("collector_current",))
    return bias_voltage(sweep["v-sweep"], sweep["collector_current"], TARGET_COLLECTOR_MA / 1e3)


def check_fresh(gds: Path, route: Path) -> None:
    """A route netlist older than its layout describes a layout that is gone."""
    if route.stat().st_mtime < gds.stat().st_mtime:
        raise StudyError(f"{route.name} in build/route is older than its GDS, run make route first")


def reached(end: float, stop: float) -> bool:
    """Whether a run got to its stop time; ngspice rounds the stop time it is given to six digits."""
    return end >= stop * (1 - STOP_TOLERANCE)


def transient(name: str, deck: str, netlist: Path, init: Path, settings: dict) -> dict:
    folder = RUNS / name
    prepare(folder, deck, netlist, init)
    text = run_ngspice(folder)
    row = {"name": name, "mutual": mutual_lines(netlist.read_text()), "collector_ma": collector_ma(text),
           **statistics(text)}
    waveform = read_columns(folder / "waveform.txt", SAVED)
    if waveform["time"].size != row["accepted"]:
        raise StudyError(f"{name}: {waveform['time'].size} rows written against {row['accepted']} "
                         "accepted points")
    row["ms_per_point"] = 1e3 * row["seconds"] / row["accepted"]
    row["end_ns"] = waveform["time"][-1] * 1e9

    hz = settings["frequency"]
    stop = settings["cycles"] / hz
    row["stop_ns"] = stop * 1e9
    row["finished"] = reached(waveform["time"][-1], stop)
    if row["finished"]:
        output, step = last_cycles(waveform["time"], waveform["v(out)"], hz, RECORD_CYCLES)
        collector, _ = last_cycles(waveform["time"], waveform["v(c)"], hz, RECORD_CYCLES)
        supply, _ = last_cycles(waveform["time"], waveform["i(vsupply)"], hz, RECORD_CYCLES)
        row["pout_dbm"] = fundamental_dbm(output, step, hz, settings["rload"])
        row["swing_dbm"] = swing_dbm(collector, settings["rload"])
        row["supply_ma"] = -1e3 * float(supply.mean())
        check_agreement(row["pout_dbm"], row["swing_dbm"])
    return row


# CI BUDGET

def transient_points() -> int:
    return sum(runs * points for runs_list in CONFIGURATIONS.values() for _, runs, points in runs_list)


def minutes(ms_per_point: float, cores: int = 1) -> float:
    return transient_points() * ms_per_point / 1e3 / 60 / cores


def read_limits(path: Path = LIMITS) -> dict[str, float]:
    """The cost limits of the extractor's design file, each a positive number."""
    if not path.is_file():
        raise StudyError(f"no design file {path.name}")
    try:
        table = tomllib.loads(path.read_text())["limits"]
        limits = {key: float(table[key]) for key in ("cost_ratio", "ci_transient_minutes")}
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise StudyError(f"{path.name} has no readable cost limits ({type(error).__name__}: {error})") from None
    if not all(math.isfinite(value) and value > 0 for value in limits.values()):
        raise StudyError(f"{path.name}: a cost limit is not a positive number")
    return limits


# REPORT

def load() -> str:
    return f"load average {os.getloadavg()[0]:.2f} on {os.cpu_count()} cores"


def netlists(inputs: dict) -> dict[str, Path]:
    result = {"schematic": inputs["schematic"], "route": inputs["route"], "reduced": inputs["reduced"]}
    folder = RUNS / "netlists" / "no_mutual"
    folder.mkdir(parents=True, exist_ok=True)
    result["no_mutual"] = folder / f"{CELL}.spice"
    result["no_mutual"].write_text(without_mutual(inputs["route"].read_text()))
    return result


def print_rows(rows: list[dict], settings: dict, vbase: float) -> None:
    print(f"{CELL} in common base, typical models, 27 C, one thread, {settings['cycles']:g} cycles at "
          f"{settings['frequency'] / 1e9:g} GHz, 1 ps maximum step")
    print(f"base {vbase:.5f} V, available power {settings['pav_dbm']:g} dBm from {settings['rsource']:g} ohm, "
          f"load {settings['rload']:g} ohm")
    print(f"{'run':<19} {'K lines':>7} {'equations':>9} {'Ic mA':>6} {'points':>6} {'rejected':>8} "
          f"{'iterations':>10} {'analysis s':>10} {'ms/point':>8} {'Pout dBm':>8} {'swing dBm':>9} {'supply mA':>9}")
    for row in rows:
        line = (f"{row['name']:<19} {row['mutual']:>7} {row['equations']:>9} {row['collector_ma']:>6.2f} "
                f"{row['accepted']:>6} {row['rejected']:>8} {row['iterations']:>10} {row['seconds']:>10.2f} "
                f"{row['ms_per_point']:>8.3f}")
        if row["finished"]:
            line += f" {row['pout_dbm']:>8.2f} {row['swing_dbm']:>9.2f} {row['supply_ma']:>9.2f}"
        else:
            line += f"  stopped at the limit, {row['end_ns']:.3f} of {row['stop_ns']:.3f} ns"
        print(line)
    print(f"Pout from the FFT of v(out) over the last {RECORD_CYCLES} cycles, swing from the peak of v(c) "
          "over the same cycles")


def budget(rows: list[dict], limits: dict[str, float]) -> list[str]:
    """The cost table, and the limits the reduced netlist misses."""
    named = {row["name"]: row for row in rows}
    schematic, reduced = named["schematic"], named["reduced_klu"]
    ratio = reduced["seconds"] / schematic["seconds"]
    projected = minutes(PLAN_MS_PER_POINT * ratio, CI_CORES)
    print(f"{'run':<19} {'over schematic':>14} {'whole run min':>13}  measured over")
    for row in rows[1:]:
        over = "the whole run" if row["finished"] else f"the first {row['accepted']:,} points"
        whole = schematic["accepted"] * row["ms_per_point"] / 1e3 / 60
        print(f"{row['name']:<19} {row['ms_per_point'] / schematic['ms_per_point']:>14.1f} {whole:>13.1f}  {over}")
    print(f"the reduced netlist under KLU, both runs whole, rejected points included: {ratio:.2f} times the "
          f"schematic's analysis time, limit {limits['cost_ratio']:g}")

    print()
    for name, runs_list in CONFIGURATIONS.items():
        print(f"{name} in CI: " + ", ".join(f"{runs} {what} of {points:,}" for what, runs, points in runs_list))
    print(f"{transient_points():,} points in all; at the plan's {PLAN_MS_PER_POINT:g} ms a point times the reduced "
          f"ratio, {projected:.1f} minutes on {CI_CORES} cores, limit {limits['ci_transient_minutes']:g}")
    missed = []
    if not ratio <= limits["cost_ratio"]:
        missed.append(f"the reduced netlist costs {ratio:.2f} times the schematic, over {limits['cost_ratio']:g}")
    if not projected <= limits["ci_transient_minutes"]:
        missed.append(f"the transients project to {projected:.1f} minutes, over {limits['ci_transient_minutes']:g}")
    return missed


def main() -> int:
    build = ROOT / "build"
    inputs = {"gds": build / "gds" / f"{CELL}.gds",
              "schematic": build / "schematic" / f"{CELL}.spice",
              "route": build / "route" / f"{CELL}.spice",
              "reduced": build / "route" / "reduced" / f"{CELL}.spice"}
    try:
        limits = read_limits()
        init = spiceinit()
        for path in inputs.values():
            if not path.is_file():
                raise StudyError(f"{path.relative_to(ROOT)} is missing, run make build route first")
        check_fresh(inputs["gds"], inputs["route"])
        check_fresh(inputs["gds"], inputs["reduced"])
        template = (STUDY / DECK).read_text()
        settings = parameters(template, ("frequency", "cycles", "pav_dbm", "rsource", "rload"))

        vbase = round(find_bias(template, inputs["schematic"], init), 5)
        print(f"bias search: base at {vbase:.5f} V for {TARGET_COLLECTOR_MA} mA of collector current")
        paths = netlists(inputs)

        rows = []
        for name, netlist, limit, option in ROWS:
            print(f"{name}: {load()}", flush=True)
            deck = with_option(rewrite(template, vbase=vbase, points=limit), option)
            rows.append(transient(name, deck, paths[netlist], init, settings))

        for row in rows:
            if row["name"] in WHOLE and not row["finished"]:
                raise StudyError(f"{row['name']} stopped at {row['end_ns']:.3f} ns, at the limit of "
                                 f"{POINT_LIMIT} points")
        check_bias(rows[0]["collector_ma"])
    except StudyError as error:
        print(f"route_cost: {error}", file=sys.stderr)
        return 1

    print()
    print_rows(rows, settings, vbase)
    print()
    missed = budget(rows, limits)
    for line in missed:
        print(f"route_cost: {line}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
