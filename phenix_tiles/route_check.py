import argparse
import math
import os
import re
import shutil
import sys
import time
import tomllib
from collections import deque
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass
from fnmatch import fnmatchcase
from pathlib import Path

import jinja2
import numpy as np
from scipy import optimize

from . import feed_check, kit, loadpull, sparam_post
from .corners import Corner
from .feed_check import FeedError, Unit
from .large_signal import MeasureError
from .loadpull import BenchError

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "benches" / "route.toml"
PENDING = ROOT / "signoff" / "pending"
STAGE_DECK = ROOT / "benches" / "route_stage.sp"
INDUCTOR_MODEL = ROOT / "models" / "inductor2.spice"
PARTS = ("small", "whole")
FULL, REDUCED = "full", "reduced"
LIMIT_KEYS = ("k_min", "s21_db", "impedance", "pout_db", "pae_points", "vcb_v", "transport")

# STAGE BENCH
# The bench and bias of the base inductance study, on the second part's stage.
STAGE_FILES = ("schematic/rppd_bias_damp.spice", "extracted/spiral_300p.spice", "extracted/spiral_600p.spice")
CARRIER_HZ = sparam_post.CARRIER_HZ
EMITTER_MA = 0.4
VREF_BRACKET = (0.7, 1.1)
BIAS_XTOL_V = 5e-6  # a few uA of collector current
BIAS_ITERATIONS = 40
BIAS_TOLERANCE = 1e-3  # relative, on the collector current of the sp run


class CheckError(RuntimeError):
    pass


ERRORS = (CheckError, FeedError, BenchError, MeasureError, kit.KitError)


# CONFIGURATION

def read_table(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no configuration {path}")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"{path.name} is not TOML: {error}") from None


def number(value) -> bool:
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def read_limits(path: Path = CONFIG) -> dict[str, float]:
    table = read_table(path).get("limits")
    if not isinstance(table, dict):
        raise CheckError(f"{Path(path).name} has no table [limits]")
    limits = {}
    for key in LIMIT_KEYS:
        value = table.get(key)
        if not number(value) or not value > 0:
            raise CheckError(f"{Path(path).name}: limit {key} is no positive number")
        limits[key] = float(value)
    return limits


@dataclass(frozen=True)
class Point:
    stage: str
    corner: str
    load: complex
    source: complex
    units: bool  # whether each unit's Vcb and peak transport current are held here

    @property
    def label(self) -> str:
        return f"{self.stage} {self.corner}"


def impedance_of(value, what: str) -> complex:
    if not isinstance(value, list) or len(value) != 2 or not all(number(part) for part in value):
        raise CheckError(f"{what} {value!r} is no pair of numbers")
    if not value[0] > 0:
        raise CheckError(f"{what} {value!r} has no positive real part")
    return complex(value[0], value[1])


def read_points(path: Path = CONFIG) -> list[Point]:
    """The load-pull points of table [check], each stage at each corner once."""
    name = Path(path).name
    table = read_table(path).get("check")
    if not isinstance(table, dict) or not isinstance(table.get("points"), list):
        raise CheckError(f"{name} has no list of points in table [check]")
    units = table.get("units")
    if not isinstance(units, list) or len(units) != 2:
        raise CheckError(f"{name}: [check] units {units!r} names no stage and corner")
    points = []
    for entry in table["points"]:
        if not isinstance(entry, dict):
            raise CheckError(f"{name}: point {entry!r} is no table")
        stage, corner = entry.get("stage"), entry.get("corner")
        if stage not in loadpull.STAGES or corner not in loadpull.CORNERS:
            raise CheckError(f"{name}: point of stage {stage!r} at corner {corner!r} is of no known stage and corner")
        what = f"{name}: {stage} {corner}"
        points.append(Point(stage, corner, impedance_of(entry.get("load_ohm"), f"{what} load_ohm"),
                            impedance_of(entry.get("source_ohm"), f"{what} source_ohm"), [stage, corner] == units))
    keys = [(point.stage, point.corner) for point in points]
    wanted = [(stage, corner) for stage in loadpull.STAGES for corner in loadpull.CORNERS]
    if sorted(keys) != sorted(wanted):
        raise CheckError(f"{name}: [check] must hold each stage at each corner once, not "
                         + ", ".join(f"{stage} {corner}" for stage, corner in keys))
    if not any(point.units for point in points):
        raise CheckError(f"{name}: [check] units names no point")
    return points


# NETLISTS

def read_array(folder: Path, cell: str) -> list[Unit]:
    path = Path(folder) / f"{cell}.spice"
    name, ports, body = feed_check.read_netlist(path)
    if name != cell:
        raise CheckError(f"{path} holds subcircuit {name}, not {cell}")
    if ports != list(feed_check.PORTS):
        raise CheckError(f"{path}: {cell} has ports {' '.join(ports)}, not {' '.join(feed_check.PORTS)}")
    return feed_check.read_units(body, path)


def matched_units(full: Path, reduced: Path, cell: str) -> list[Unit]:
    """The full netlist's units, which the reduced netlist must hold by the same names and sizes."""
    units = read_array(full, cell)
    others = read_array(reduced, cell)
    ours = sorted((unit.name.upper(), unit.emitters) for unit in units)
    theirs = sorted((unit.name.upper(), unit.emitters) for unit in others)
    if ours != theirs:
        lost = sorted(set(ours) - set(theirs))
        added = sorted(set(theirs) - set(ours))
        raise CheckError(f"{cell}: the reduced netlist's npn13G2 units differ from the full one's"
                         + (f", lacking {', '.join(f'{n} Nx={x}' for n, x in lost)}" if lost else "")
                         + (f", adding {', '.join(f'{n} Nx={x}' for n, x in added)}" if added else ""))
    return units


# COMPARISON

@dataclass(frozen=True)
class Row:
    figure: str
    case: str
    full: float
    reduced: float
    difference: float  # reduced less full, over the full value's magnitude for a relative figure
    limit: float
    where: str = ""

    @property
    def passed(self) -> bool:
        return (math.isfinite(self.full) and math.isfinite(self.reduced) and math.isfinite(self.difference)
                and abs(self.difference) <= self.limit)


K_MIN, S21, IMPEDANCE, POUT, PAE, VCB, TRANSPORT = (
    "K min", "S21 dB", "|Zc| ohm", "Pout dBm", "PAE %", "Vcb max V", "It peak mA")
FIGURES = {  # value format, difference format, relative
    K_MIN: ("{:.4f}", "{:+.4f}", False),
    S21: ("{:.3f}", "{:+.3f}", False),
    IMPEDANCE: ("{:.2f}", "{:.2f}", True),
    POUT: ("{:.3f}", "{:+.3f}", False),
    PAE: ("{:.2f}", "{:+.2f}", False),
    VCB: ("{:.3f}", "{:+.3f}", False),
    TRANSPORT: ("{:.3f}", "{:+.2f}", True),
}


def relative(reduced: float, full: float) -> float:
    if not (math.isfinite(full) and math.isfinite(reduced)) or full == 0:
        return math.nan
    return (reduced - full) / abs(full)


FIGURE_KEYS = {K_MIN: "k_min", S21: "s21_db", IMPEDANCE: "impedance", POUT: "pout_db", PAE: "pae_points",
               VCB: "vcb_v", TRANSPORT: "transport"}
PART_KEYS = {"small": ("k_min", "s21_db", "impedance"), "whole": LIMIT_KEYS}


def worst(rows: list[Row]) -> Row:
    """The row furthest past its limit, or nearest to it; a row without a figure is worst."""
    if not rows:
        raise CheckError("no figures to choose from")

    def margin(row: Row) -> float:
        if not all(math.isfinite(value) for value in (row.full, row.reduced, row.difference)):
            return math.inf
        return abs(row.difference) / row.limit
    return max(rows, key=margin)


def stage_rows(cell: str, corner: str, full: dict, reduced: dict, limits: dict[str, float]) -> list[Row]:
    case = f"{cell} {corner}"
    return [Row(K_MIN, case, full["k_min"], reduced["k_min"], reduced["k_min"] - full["k_min"], limits["k_min"],
                f"{full['k_at_ghz']:.1f} / {reduced['k_at_ghz']:.1f} GHz"),
            Row(S21, case, full["s21_db"], reduced["s21_db"], reduced["s21_db"] - full["s21_db"], limits["s21_db"],
                f"{CARRIER_HZ / 1e9:g} GHz")]


def impedance_rows(cell: str, unit: str, full: np.ndarray, reduced: np.ndarray, limit: float) -> list[Row]:
    """One row a harmonic band of one unit, at the frequency where the two netlists differ most."""
    hz = np.array([order * feed_check.band() for order in feed_check.HARMONICS])
    full, reduced = np.asarray(full, dtype=complex), np.asarray(reduced, dtype=complex)
    if full.shape != hz.shape or reduced.shape != hz.shape:
        raise CheckError(f"{cell} {unit}: {full.shape} and {reduced.shape} impedances, not {hz.shape}")
    with np.errstate(divide="ignore", invalid="ignore"):
        difference = np.abs(reduced - full) / np.abs(full)
    rows = []
    for band, order in enumerate(feed_check.HARMONICS):
        values = np.where(np.isfinite(difference[band]), difference[band], np.inf)
        index = int(np.argmax(values))
        rows.append(Row(IMPEDANCE, f"{cell} {unit} {order}f0", float(abs(full[band, index])),
                        float(abs(reduced[band, index])), float(difference[band, index]), limit,
                        f"{hz[band, index] / 1e9:.1f} GHz"))
    return rows


def point_rows(point: Point, full: dict, reduced: dict, limits: dict[str, float]) -> list[Row]:
    """Each run's figures at its own saturation step, as the load-pull reports them, so a reduction
    that moves the saturation step shows as a difference."""
    where = f"{full['saturation_dbm']:g} / {reduced['saturation_dbm']:g} dBm"
    return [Row(POUT, point.label, full["pout_dbm"], reduced["pout_dbm"], reduced["pout_dbm"] - full["pout_dbm"],
                limits["pout_db"], where),
            Row(PAE, point.label, full["pae_pct"], reduced["pae_pct"], reduced["pae_pct"] - full["pae_pct"],
                limits["pae_points"], where)]


def unit_rows(point: Point, full: list[dict], reduced: list[dict], limits: dict[str, float]) -> list[Row]:
    """Each unit's largest Vcb up to saturation and its peak transport current an emitter there."""
    try:
        ours = {unit["name"].upper(): (float(unit["vcb_max"]), float(unit["peak_transport_ma"])) for unit in full}
        theirs = {unit["name"].upper(): (float(unit["vcb_max"]), float(unit["peak_transport_ma"])) for unit in reduced}
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise CheckError(f"{point.label}: a unit record cannot be read ({type(error).__name__}: {error})") from None
    if not ours or len(ours) != len(full) or len(theirs) != len(reduced) or sorted(ours) != sorted(theirs):
        raise CheckError(f"{point.label}: the runs record units {', '.join(sorted(ours))} and "
                         f"{', '.join(sorted(theirs))}")
    rows = []
    for name in sorted(ours, key=lambda name: (len(name), name)):
        (vcb, transport), (other_vcb, other_transport) = ours[name], theirs[name]
        case = f"{point.label} {name}"
        rows.append(Row(VCB, case, vcb, other_vcb, other_vcb - vcb, limits["vcb_v"]))
        rows.append(Row(TRANSPORT, case, transport, other_transport, relative(other_transport, transport),
                        limits["transport"]))
    return rows


# STAGE BENCH

def stage_figures(path: Path) -> dict:
    """K min over the band and S21 at the carrier from the bench's Touchstone file, read as the
    output stage's sparam bench reads its own."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"ngspice wrote no {path.name}")
    try:
        found = sparam_post.figures(sparam_post.read_network(path), path)
    except sparam_post.PostError as error:
        raise CheckError(str(error)) from None
    return {"k_min": found.k_min, "k_at_ghz": found.k_at_hz / 1e9, "s21_db": found.gain_db}


def printed(text: str, name: str, log: Path) -> float:
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if len(found) != 1:
        raise CheckError(f"{log} prints {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise CheckError(f"{log}: {name} = {found[0]} is no number") from None
    if not math.isfinite(value):
        raise CheckError(f"{log}: {name} = {found[0]}")
    return value


def render_stage(template: str, cell: str, corner: Corner, netlist: str, vref: float, analysis: str) -> str:
    environment = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.from_string(template).render(
        cell=cell, corner=corner.name, netlist=netlist, hbt=corner.hbt, res=corner.res, cap=corner.cap,
        temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}", vref=vref, analysis=analysis)


def search_bias(current, target: float, low: float, high: float) -> float:
    """Reference whose collector current is the target, by Brent's method on the log of a rising current."""
    def error(volts: float) -> float:
        found = current(volts)
        if not found > 0:
            raise CheckError(f"{found:g} mA of collector current at {volts:.6f} V")
        return math.log(found / target)

    try:
        return float(optimize.brentq(error, low, high, xtol=BIAS_XTOL_V, maxiter=BIAS_ITERATIONS))
    except CheckError:
        raise
    except ValueError:
        raise CheckError(f"{target:g} mA lies outside the currents at {low:g} and {high:g} V") from None
    except RuntimeError:
        raise CheckError(f"the bias search for {target:g} mA did not settle in {BIAS_ITERATIONS} steps") from None


def run_stage(netlists: Path, cell: str, corner: Corner, netlist: str, files: tuple[Path, ...], folder: Path,
              vref: float | None = None) -> dict:
    """One array, corner and netlist in the stage bench: the bias search where no vref is given, then
    the sp run."""
    source = Path(netlists) / f"{cell}.spice"
    if not source.is_file():
        raise CheckError(f"no netlist {source}")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(source, folder / source.name)
    init, *includes = files
    shutil.copy(init, folder / ".spiceinit")
    for path in includes:
        shutil.copy(path, folder / path.name)
    template = STAGE_DECK.read_text()

    def collector_ma(volts: float) -> float:
        (folder / "bias.sp").write_text(render_stage(template, cell, corner, netlist, volts, "op"))
        return printed(feed_check.ngspice(folder, "bias.sp"), "collector_ma", folder / "bias.log")

    target = None
    if vref is None:
        target = EMITTER_MA * sum(unit.emitters for unit in read_array(netlists, cell))
        vref = search_bias(collector_ma, target, *VREF_BRACKET)
    (folder / "route_stage.sp").write_text(render_stage(template, cell, corner, netlist, vref, "sp"))
    current = printed(feed_check.ngspice(folder, "route_stage.sp"), "collector_ma", folder / "route_stage.log")
    if target is not None and not abs(current - target) <= BIAS_TOLERANCE * target:
        raise CheckError(f"{folder}: the sp run draws {current:g} mA, not the {target:g} mA searched for")
    return {"vref": vref, "collector_ma": current, **stage_figures(folder / "route_stage.s2p")}


def support(build: Path, names: tuple[str, ...]) -> tuple[Path, ...]:
    """The kit's .spiceinit, the named files of the build folder and the inductor model, which a
    bench copies beside its deck."""
    files = (Path(kit.spiceinit()), *(Path(build) / name for name in names), INDUCTOR_MODEL)
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise CheckError(f"missing {', '.join(missing)}; run make build extract first")
    return files


# DRIVING-POINT IMPEDANCE

def run_impedance(netlists: Path, cell: str, name: str, folder: Path) -> np.ndarray:
    """One unit's collector impedance on the feed check's unbiased bench, a row a harmonic band."""
    path = Path(netlists) / f"{cell}.spice"
    cell, ports, body = feed_check.read_netlist(path)
    units = feed_check.read_units(body, path)
    probed = [unit for unit in units if unit.name.upper() == name]
    if len(probed) != 1:
        raise CheckError(f"{path} holds {len(probed)} units {name}")
    unit = probed[0]
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    (folder / "unbiased.sp").write_text(feed_check.decks(cell, ports, body, units, probed=[unit])["unbiased"])
    feed_check.ngspice(folder, "unbiased.sp")
    return np.array([feed_check.read_wrdata(folder / f"z_{unit.name.lower()}_{order}.txt", [f"v({unit.collector})"],
                                            order * feed_check.band())[:, 0] for order in feed_check.HARMONICS])


# LOAD-PULL BENCH

def run_sweep(bench: loadpull.Bench, case: loadpull.Case) -> dict:
    record = bench.sweep(case)
    try:
        return {"pout_dbm": float(record["pout_dbm"]), "pae_pct": float(record["pae_pct"]),
                "saturation_dbm": float(record["steps"][record["saturation"]]["available_dbm"]),
                "quiescent_ma": float(record["quiescent_ma"]),
                "units": [{key: unit[key] for key in ("name", "vcb_max", "peak_transport_ma")}
                          for unit in record["units"]]}
    except (KeyError, TypeError, ValueError, IndexError) as error:
        raise CheckError(f"{case.folder}: the sweep's record cannot be read "
                         f"({type(error).__name__}: {error})") from None


# SCHEDULER

def timed(function, *arguments):
    start = time.monotonic()
    return function(*arguments), time.monotonic() - start


class Runner:
    """Runs labelled tasks on a pool of processes, at most jobs at once. A task's follow-ups go to the
    head of the queue, so the long transients of the full netlist start as soon as their bias is set."""

    def __init__(self, jobs: int, verbose: bool = False):
        self.jobs = jobs
        self.verbose = verbose
        self.queue = deque()
        self.results, self.seconds, self.failures = {}, {}, {}

    def add(self, label: str, function, *arguments, then=None, first: bool = False) -> None:
        task = (label, function, arguments, then)
        if first:
            self.queue.appendleft(task)
        else:
            self.queue.append(task)

    def run(self) -> None:
        running = {}
        with ProcessPoolExecutor(max_workers=self.jobs) as pool:
            while self.queue or running:
                while self.queue and len(running) < self.jobs:
                    label, function, arguments, then = self.queue.popleft()
                    running[pool.submit(timed, function, *arguments)] = (label, then)
                done, _ = wait(running, return_when=FIRST_COMPLETED)
                for future in done:
                    label, then = running.pop(future)
                    try:
                        result, self.seconds[label] = future.result()
                    except ERRORS as error:
                        self.failures[label] = str(error)
                        continue
                    except Exception as error:  # a crash fails its case, never passes it
                        self.failures[label] = f"crashed: {type(error).__name__}: {error}"
                        continue
                    self.results[label] = result
                    if self.verbose:
                        print(f"route_check: {label} ran in {self.seconds[label]:.0f} s", flush=True)
                    if then is not None:
                        then(result)


# PARTS

@dataclass
class Outcome:
    rows: list[Row]
    notes: list[str]  # bias and saturation of each case, which have no limit
    failures: dict[str, str]
    seconds: float


def compare(labels: tuple[str, str], runner: Runner, failures: dict[str, str], rows_of) -> list[Row]:
    """Rows from the full and the reduced run of one case, none where either failed; a comparison that
    cannot be made fails the case."""
    if not all(label in runner.results for label in labels):
        return []
    try:
        return rows_of(*(runner.results[label] for label in labels))
    except ERRORS as error:
        failures[labels[0].removesuffix(f" {FULL}")] = str(error)
        return []


def small_part(arrays: dict[str, list[Unit]], full: Path, reduced: Path, out: Path, files: tuple[Path, ...],
               limits: dict[str, float], jobs: int) -> Outcome:
    start = time.monotonic()
    corners = loadpull.read_corners()
    runner = Runner(jobs)

    # stage bench
    for cell in arrays:
        for corner in corners.values():
            label = f"stage bench {cell} {corner.name}"

            # The reduced netlist runs at the reference that the search set on the full one, so that
            # what the reduction does to the DC bias shows in its figures.
            def reduce(result, cell=cell, corner=corner, label=label):
                runner.add(f"{label} {REDUCED}", run_stage, reduced, cell, corner, REDUCED, files,
                           out / "stage" / f"{cell}_{corner.name}_{REDUCED}", result["vref"], first=True)
            runner.add(f"{label} {FULL}", run_stage, full, cell, corner, FULL, files,
                       out / "stage" / f"{cell}_{corner.name}_{FULL}", then=reduce)

    # driving-point impedances
    for cell, units in arrays.items():
        for unit in units:
            name = unit.name.upper()
            for netlist, folder in ((FULL, full), (REDUCED, reduced)):
                runner.add(f"impedance {cell} {name} {netlist}", run_impedance, folder, cell, name,
                           out / "impedance" / f"{cell}_{name}_{netlist}")
    runner.run()

    rows, notes, failures = [], [], dict(runner.failures)
    for cell in arrays:
        for corner in corners.values():
            labels = (f"stage bench {cell} {corner.name} {FULL}", f"stage bench {cell} {corner.name} {REDUCED}")
            found = compare(labels, runner, failures,
                            lambda ours, theirs: stage_rows(cell, corner.name, ours, theirs, limits))
            if found:
                ours, theirs = (runner.results[label] for label in labels)
                notes.append(f"stage bench {cell} {corner.name}: Vref {ours['vref']:.6f} V, Ic "
                             f"{ours['collector_ma']:.4f} mA on the full netlist and {theirs['collector_ma']:.4f} mA "
                             "on the reduced one")
            rows += found
    for cell, units in arrays.items():
        for unit in units:
            name = unit.name.upper()
            labels = (f"impedance {cell} {name} {FULL}", f"impedance {cell} {name} {REDUCED}")
            rows += compare(labels, runner, failures,
                            lambda ours, theirs: impedance_rows(cell, name, ours, theirs, limits["impedance"]))
    return Outcome(rows, notes, failures, time.monotonic() - start)


def large_part(points: list[Point], full: Path, reduced: Path, out: Path, files: tuple[Path, ...],
               limits: dict[str, float], jobs: int) -> Outcome:
    start = time.monotonic()
    config = loadpull.read_config()
    corners = loadpull.read_corners()
    # Both netlists run under KLU, as the load-pull runs every netlist with K lines, so that the two runs
    # differ in their netlist alone. Under the default solver the full one costs hundreds of ms a time point.
    benches = {netlist: loadpull.Bench(config, folder, files, klu=True)
               for netlist, folder in ((FULL, full), (REDUCED, reduced))}
    runner = Runner(jobs, verbose=True)

    for point in points:
        settings = config["stage"][point.stage]
        cell = settings["cell"]
        folder = out / "loadpull" / f"{point.stage}_{point.corner}"
        emitters = sum(unit.emitters for unit in read_array(full, cell))

        # The reduced netlist runs at the reference set on the full one, as in the stage bench.
        def sweeps(vref, point=point, cell=cell, emitters=emitters, folder=folder):
            for netlist in (REDUCED, FULL):
                case = loadpull.Case(point.stage, cell, corners[point.corner], emitters, vref, point.source,
                                     point.load, folder / netlist)
                runner.add(f"load-pull {point.label} {netlist}", run_sweep, benches[netlist], case, first=True)
        bias = loadpull.Case(point.stage, cell, corners[point.corner], emitters, 0.0, point.source, point.load,
                             folder / "bias")
        runner.add(f"load-pull {point.label} bias", benches[FULL].quiescent_vref, bias,
                   float(settings["quiescent_ma"]), then=sweeps)
    runner.run()

    rows, notes, failures = [], [], dict(runner.failures)
    for point in points:
        labels = (f"load-pull {point.label} {FULL}", f"load-pull {point.label} {REDUCED}")
        rows += compare(labels, runner, failures, lambda ours, theirs: point_rows(point, ours, theirs, limits))
        if point.units:
            rows += compare(labels, runner, failures,
                            lambda ours, theirs: unit_rows(point, ours["units"], theirs["units"], limits))
        if all(label in runner.results for label in labels):
            ours, theirs = (runner.results[label] for label in labels)
            notes.append(f"load-pull {point.label} at {point.load.real:.2f}{point.load.imag:+.2f}j ohm from "
                         f"{point.source.real:.2f}{point.source.imag:+.2f}j ohm: Vref "
                         f"{runner.results[f'load-pull {point.label} bias']:.6f} V, quiescent "
                         f"{ours['quiescent_ma']:.4f} mA on the full netlist and {theirs['quiescent_ma']:.4f} mA on "
                         f"the reduced one, saturation at {ours['saturation_dbm']:g} and {theirs['saturation_dbm']:g} "
                         f"dBm available, runs of {runner.seconds[labels[0]]:.0f} and "
                         f"{runner.seconds[labels[1]]:.0f} s")
    return Outcome(rows, notes, failures, time.monotonic() - start)


# PENDING
# A figure not met yet stands in the project's pending list under the reduced netlist's row, as
# plan:route_netlist:FIGURE/CASE, FIGURE a key of the limits and CASE the row's case with / for
# each space, * allowed. Its rows are still run and printed, and a row under which nothing is past
# its limit fails the check, so that a figure once met cannot be missed again unseen.

PENDING_ROW = "plan:route_netlist"


def pending_key(key: str) -> tuple[str, str]:
    """The figure and the case pattern of a pending row of the check."""
    figure, _, pattern = key.removeprefix(f"{PENDING_ROW}:").partition("/")
    return figure, pattern


def read_pending(path: Path = PENDING) -> dict[str, str]:
    """The check's rows of the pending list, each key with its reason."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no pending list {path}")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise CheckError(f"{path.name} is not text") from None
    rows = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split(None, 1)
        if not words or not words[0].startswith(f"{PENDING_ROW}:"):
            continue
        figure, pattern = pending_key(words[0])
        if figure not in LIMIT_KEYS or not pattern:
            raise CheckError(f"{path.name} line {number}: {words[0]} is not {PENDING_ROW}:FIGURE/CASE with FIGURE "
                             f"one of {', '.join(LIMIT_KEYS)}")
        if len(words) < 2:
            raise CheckError(f"{path.name} line {number}: {words[0]} gives no reason")
        if words[0] in rows:
            raise CheckError(f"{path.name} line {number}: {words[0]} stands twice")
        rows[words[0]] = words[1].strip()
    return rows


def held(row: Row, key: str) -> bool:
    figure, pattern = pending_key(key)
    return figure == FIGURE_KEYS[row.figure] and fnmatchcase(row.case.replace(" ", "/"), pattern)


def listed(row: Row, pending: dict[str, str]) -> str | None:
    """The pending row that holds a figure past its limit; a row without a figure is held by none."""
    if row.passed or not all(math.isfinite(value) for value in (row.full, row.reduced, row.difference)):
        return None
    return next((key for key in pending if held(row, key)), None)


# REPORT

def state(row: Row, pending: dict[str, str]) -> str:
    if row.passed:
        return "pass"
    return "listed" if listed(row, pending) else "FAIL"


def table(rows: list[Row], pending: dict[str, str] | None = None) -> list[str]:
    pending = pending or {}
    lines = [f"{'figure':<11} {'case':<28} {'full':>9} {'reduced':>9} {'difference':>11} {'limit':>8}  "
             f"{'verdict':<7} {'at, full / reduced'}"]
    for row in rows:
        value, difference, scaled = FIGURES[row.figure]
        scale, suffix = (100, " %") if scaled else (1, "")
        shown = difference.format(scale * row.difference) if math.isfinite(row.difference) else "none"
        lines.append(f"{row.figure:<11} {row.case:<28} {value.format(row.full):>9} {value.format(row.reduced):>9} "
                     f"{shown + suffix:>11} {f'{scale * row.limit:g}' + suffix:>8}  "
                     f"{state(row, pending):<7} {row.where}".rstrip())
    return lines


def summary(rows: list[Row], pending: dict[str, str] | None = None) -> list[str]:
    pending = pending or {}
    lines = []
    for figure in FIGURES:
        chosen = [row for row in rows if row.figure == figure]
        if chosen:
            row = worst(chosen)
            scale, suffix = (100, " %") if FIGURES[figure][2] else (1, "")
            lines.append(f"worst {figure}: {row.case}{', ' + row.where if row.where else ''}, difference "
                         f"{FIGURES[figure][1].format(scale * row.difference)}{suffix} against "
                         f"{scale * row.limit:g}{suffix}, {state(row, pending)}")
    return lines


def stale(rows: list[Row], pending: dict[str, str], checked: tuple[str, ...] = LIMIT_KEYS,
          every: bool = True) -> list[str]:
    """Pending rows of the figures compared here under which no figure is past its limit. A row that
    matches no case at all counts only when every case was run, since a check of some arrays leaves
    out the others' rows."""
    holding = {listed(row, pending) for row in rows}
    return [key for key in pending if pending_key(key)[0] in checked and key not in holding
            and (every or any(held(row, key) for row in rows))]


def verdict(rows: list[Row], failures: dict[str, str], pending: dict[str, str] | None = None,
            checked: tuple[str, ...] = LIMIT_KEYS, every: bool = True) -> str:
    pending = pending or {}
    if not rows and not failures:
        return "route_check: FAIL (nothing was compared)"
    past = [row for row in rows if not row.passed]
    unlisted = [row for row in past if not listed(row, pending)]
    left = stale(rows, pending, checked, every)
    reasons = []
    if unlisted:
        reasons.append(f"{len(unlisted)} of {len(rows)} figures past their limits")
    if failures:
        reasons.append(f"{len(failures)} {'case' if len(failures) == 1 else 'cases'} could not run")
    if left:
        reasons.append(f"{len(left)} pending {'row has' if len(left) == 1 else 'rows have'} no figure past its limit")
    if reasons:
        return f"route_check: FAIL ({', '.join(reasons)})"
    if past:
        return f"route_check: OPEN ({len(past)} of {len(rows)} figures past their limits, each in the pending list)"
    return "route_check: PASS"


def passed(line: str) -> bool:
    return line == "route_check: PASS" or line.startswith("route_check: OPEN (")


# COMMAND LINE

@dataclass
class Report:
    rows: list[Row]
    failures: dict[str, str]
    lines: list[str]  # the last of them the verdict


def check(full: Path, reduced: Path, out: Path, part: str = "whole", jobs: int = 1, cells: list[str] | None = None,
          build: Path = ROOT / "build", pending: Path = PENDING) -> Report:
    full, reduced, out, build = (Path(path).resolve() for path in (full, reduced, out, build))
    limits = read_limits()
    listing = read_pending(pending)
    config = loadpull.read_config()
    power_arrays = [config["stage"][stage]["cell"] for stage in loadpull.STAGES]
    cells = cells or power_arrays
    every = set(power_arrays) <= set(cells)
    stage_files = support(build, STAGE_FILES)
    points, loadpull_files = [], ()
    if part == "whole":
        points = [point for point in read_points() if config["stage"][point.stage]["cell"] in cells]
        if not points:
            raise CheckError(f"no load-pull point on {', '.join(cells)}")
        loadpull_files = support(build, ("schematic/rppd_bias_damp.spice",
                                         f"extracted/{config['return_cell']}.spice"))
    out.mkdir(parents=True, exist_ok=True)

    arrays, failures = {}, {}
    for cell in cells:
        try:
            arrays[cell] = matched_units(full, reduced, cell)
        except (CheckError, FeedError) as error:
            failures[f"netlists of {cell}"] = str(error)

    outcomes = [small_part(arrays, full, reduced, out, stage_files, limits, jobs)]
    if part == "whole":
        outcomes.append(large_part([point for point in points if config["stage"][point.stage]["cell"] in arrays],
                                   full, reduced, out, loadpull_files, limits, jobs))
    rows = [row for outcome in outcomes for row in outcome.rows]
    for outcome in outcomes:
        failures.update(outcome.failures)

    lines = [f"route_check: {part} check of {', '.join(cells)}, full netlists in {full}, reduced ones in {reduced}",
             *table(rows, listing), ""]
    lines += [note for outcome in outcomes for note in outcome.notes]
    lines += summary(rows, listing)
    for name, outcome in zip(("small-signal", "large-signal"), outcomes):
        lines.append(f"{name} part: {len(outcome.rows)} figures in {outcome.seconds:.0f} s, {jobs} ngspice "
                     f"{'run' if jobs == 1 else 'runs'} at once")
    for row in rows:
        if not row.passed:
            key = listed(row, listing)
            lines.append(f"route_check: {row.figure} {row.case} past its limit"
                         f"{f', pending as {key}' if key else ''}")
    lines += [f"route_check: pending row {key} has no figure past its limit, remove it"
              for key in stale(rows, listing, PART_KEYS[part], every)]
    lines += [f"route_check: {label}: {message}" for label, message in failures.items()]
    lines.append(verdict(rows, failures, listing, PART_KEYS[part], every))
    return Report(rows, failures, lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m phenix_tiles.route_check",
        description="Hold the reduced route netlists of the power arrays to their full route netlists.")
    parser.add_argument("--full", type=Path, required=True, help="folder of the full route netlists, CELL.spice")
    parser.add_argument("--reduced", type=Path, required=True, help="folder of the reduced route netlists")
    parser.add_argument("--out", type=Path, required=True, help="run folder, one folder a simulation under it")
    parser.add_argument("--part", choices=PARTS, default="whole",
                        help="small: the stage bench and the driving-point impedances; whole: the load-pull too")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once")
    parser.add_argument("--cell", nargs="+", metavar="CELL",
                        help="arrays to check, both power arrays of the load-pull stages by default")
    parser.add_argument("--build", type=Path, default=ROOT / "build",
                        help="build folder with the bias feed's schematic and the spirals' extracted netlists")
    parser.add_argument("--pending", type=Path, default=PENDING,
                        help="the project's pending list, whose plan:route_netlist:FIGURE/CASE rows hold the "
                             "figures not met yet")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")

    try:
        lines = check(args.full, args.reduced, args.out, args.part, args.jobs, args.cell, args.build,
                      args.pending).lines
    except ERRORS as error:
        lines = [f"route_check: {error}", "route_check: FAIL (the check could not start)"]
    except Exception as error:  # a crash must fail the check, never pass it
        lines = [f"route_check: crashed: {type(error).__name__}: {error}", "route_check: FAIL (the check crashed)"]
    print("\n".join(lines), flush=True)
    if args.out.is_dir():
        (args.out / "route_check.txt").write_text("\n".join(lines) + "\n")
    return 0 if passed(lines[-1]) else 1


if __name__ == "__main__":
    sys.exit(main())
