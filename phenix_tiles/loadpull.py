import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import jinja2
import numpy as np

from . import kit
from .corners import Corner, CornerError, read_corners as corners_of
from .feed_check import Unit
from .large_signal import (MeasureError, am_pm_deg, average, best, conduction_deg, dbm, load_line_w,
                           measure_step, read_raw, saturation, transport_current)

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "benches" / "loadpull.toml"
DECK = ROOT / "benches" / "loadpull.sp"
LIMITS = ROOT / "signoff" / "output_stage.limits.toml"
PA_LIMITS = ROOT / "signoff" / "cbdpa.limits.toml"
INDUCTOR_MODEL = ROOT / "models" / "inductor2.spice"
ROUTE_DESIGN = ROOT / "benches" / "route.toml"
MUTUAL_CHOICES = ("reduced", "none", "kept")  # the netlists run under KLU but the one without K lines
CORNERS = ("typical", "slow_hot", "fast_cold")
STAGES = ("main", "aux")
NGSPICE = ("ngspice", "-b")
HAND_AGREEMENT_DB = 1.5  # a factor of 2 in power is 3 dB
EDGE_MARGIN = 0.95  # largest |gamma| of a grid point


KEYS = ("frequency_hz", "time_step_s", "cycles_per_step", "window_cycles", "ramp_cycles", "first_cycles", "settle_db",
        "sweep_compression_db", "grid_size", "grid_step", "reference_ohm", "trap_pf", "block_pf",
        "source_tolerance", "source_rounds", "bias_sweep", "return_cell", "peak_emitter_ma", "hold_cycles",
        "thermal_check_cycles", "thermal_settle_k", "grid_moves", "stage", "rating", "gain_chain")
POSITIVE = ("frequency_hz", "time_step_s", "ramp_cycles", "settle_db", "sweep_compression_db", "grid_step",
            "reference_ohm", "trap_pf", "block_pf", "source_tolerance", "peak_emitter_ma", "thermal_settle_k")
COUNTS = ("cycles_per_step", "window_cycles", "grid_size", "source_rounds", "hold_cycles", "thermal_check_cycles")
RATINGS = ("collector_base_v", "collector_emitter_v", "emitter_base_reverse_v")
CHAIN = ("driver_db", "input_balun_db", "interstage_db", "combiner_db")


class BenchError(RuntimeError):
    pass


# CONFIGURATION

def read_config(path: Path = CONFIG) -> dict:
    if not path.is_file():
        raise BenchError(f"no bench configuration {path.name}")
    try:
        config = tomllib.loads(path.read_text())
        for key in KEYS:
            config[key]
        if not isinstance(config["stage"], dict):
            raise TypeError("stage is not a table")
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path.name} cannot be read ({type(error).__name__}: {error})") from None
    first = config["first_cycles"]
    if not isinstance(first, list) or not all(count_of(count) for count in first):
        raise BenchError(f"{path.name}: first_cycles {first!r} is no list of whole counts")

    # limits and counts
    # A nan compares false with any figure and would switch its check off, so every limit must be a
    # finite positive number.
    for key in POSITIVE:
        if not positive(config[key]):
            raise BenchError(f"{path.name}: {key} {config[key]!r} is no finite positive number")
    for key in COUNTS:
        if not count_of(config[key]):
            raise BenchError(f"{path.name}: {key} {config[key]!r} is no positive whole count")
    if not count_of(config["grid_moves"], 0):
        raise BenchError(f"{path.name}: grid_moves {config['grid_moves']!r} is no whole count")
    sweep = config["bias_sweep"]
    if not (isinstance(sweep, list) and len(sweep) == 3 and all(finite(value) for value in sweep)
            and sweep[0] < sweep[1] and 0 < sweep[2] <= sweep[1] - sweep[0]):
        raise BenchError(f"{path.name}: bias_sweep {sweep!r} is no rising Vref from, to and step")
    for table, keys in (("rating", RATINGS), ("gain_chain", (*CHAIN, "detuning_db", "pre_driver_below_db"))):
        if not isinstance(config[table], dict):
            raise BenchError(f"{path.name}: {table} is not a table")
        lacking = [key for key in keys if key not in config[table]]
        if lacking:
            raise BenchError(f"{path.name}: {table} has no {', '.join(lacking)}")
    for key in RATINGS:
        if not positive(config["rating"][key]):
            raise BenchError(f"{path.name}: rating.{key} {config['rating'][key]!r} is no finite positive number")
    threshold = config["gain_chain"]["pre_driver_below_db"]
    if not positive(threshold):
        raise BenchError(f"{path.name}: gain_chain.pre_driver_below_db {threshold!r} is no finite positive number")
    for key in CHAIN:
        if not finite(config["gain_chain"][key]):
            raise BenchError(f"{path.name}: gain_chain.{key} {config['gain_chain'][key]!r} is no finite number")
    detuning = config["gain_chain"]["detuning_db"]
    if not (isinstance(detuning, list) and len(detuning) == 2 and all(finite(value) for value in detuning)):
        raise BenchError(f"{path.name}: gain_chain.detuning_db {detuning!r} is no pair of finite numbers")

    # stages
    missing = [stage for stage in STAGES if stage not in config["stage"]]
    if missing:
        raise BenchError(f"{path.name} has no stage {', '.join(missing)}")
    for stage in STAGES:
        settings = config["stage"][stage]
        if not isinstance(settings, dict):
            raise BenchError(f"{path.name}: stage {stage} is not a table")
        lacking = [key for key in ("cell", "quiescent_ma", "first_source_ohm", "compression_db", "available_dbm")
                   if key not in settings]
        if lacking:
            raise BenchError(f"{path.name}: stage {stage} has no {', '.join(lacking)}")
        compression = settings["compression_db"]
        if not finite(compression):
            raise BenchError(f"{path.name}: stage {stage} states compression_db {compression!r}, no number")
        if not 0 < compression <= config["sweep_compression_db"]:
            raise BenchError(f"{path.name}: stage {stage} saturates at {settings['compression_db']} dB of "
                             f"compression, beyond the sweep's {config['sweep_compression_db']} dB")
        for key in ("quiescent_ma", "first_source_ohm"):
            if not positive(settings[key]):
                raise BenchError(f"{path.name}: stage {stage} states {key} {settings[key]!r}, "
                                 "no finite positive number")
        levels = settings["available_dbm"]
        if not (isinstance(levels, list) and levels and all(finite(level) for level in levels)
                and all(a < b for a, b in zip(levels, levels[1:]))):
            raise BenchError(f"{path.name}: stage {stage} states available_dbm {levels!r}, "
                             "no rising list of finite levels")
        offsets = settings.get("conduction_offsets_v", [])
        if not (isinstance(offsets, list) and all(finite(offset) for offset in offsets)):
            raise BenchError(f"{path.name}: stage {stage} states conduction_offsets_v {offsets!r}, "
                             "no list of finite numbers")
    return config


def finite(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def positive(value) -> bool:
    return finite(value) and value > 0


def count_of(value, least: int = 1) -> bool:
    return isinstance(value, int) and not isinstance(value, bool) and value >= least


def read_corners(path: Path = LIMITS) -> dict[str, Corner]:
    try:
        return corners_of(path, CORNERS)
    except CornerError as error:
        raise BenchError(str(error)) from None


# IDEAL NETWORKS

@dataclass(frozen=True)
class LoadNetwork:
    resistance: float
    series_l: float
    block_c: float
    trap_c: float
    trap2_l: float
    trap3_l: float
    choke: float

    def impedance(self, frequency: float) -> complex:
        omega = 2 * math.pi * frequency
        branches = [self.resistance + 1j * omega * self.series_l + 1 / (1j * omega * self.block_c),
                    1j * omega * self.choke]
        branches += [1j * omega * inductance + 1 / (1j * omega * self.trap_c)
                     for inductance in (self.trap2_l, self.trap3_l)]
        admittance = sum(1 / z if z != 0 else math.inf for z in branches)
        return 0j if admittance == math.inf else 1 / admittance


def load_network(load: complex, frequency: float, trap_c: float, block_c: float) -> LoadNetwork:
    """Ideal collector network: the load at f0, shorts at 2f0 and 3f0, the supply at DC."""
    if not load.real > 0:
        raise BenchError(f"load {load:.3f} ohm has no positive real part")
    if not (frequency > 0 and trap_c > 0 and block_c > 0):
        raise BenchError("network needs a positive frequency, trap and block capacitance")
    omega = 2 * math.pi * frequency
    traps = [1 / ((order * omega) ** 2 * trap_c) for order in (2, 3)]
    trap_susceptance = sum(omega * trap_c / (1 - 1 / order ** 2) for order in (2, 3))
    choke = 1 / (omega * trap_susceptance)  # parallel resonance with the traps at f0
    reactance = load.imag + 1 / (omega * block_c)
    if reactance >= 0:
        series_l, block = reactance / omega, block_c
    else:
        series_l, block = 0.0, -1 / (omega * load.imag)
    return LoadNetwork(load.real, series_l, block, trap_c, traps[0], traps[1], choke)


@dataclass(frozen=True)
class SourceNetwork:
    resistance: float
    series_l: float  # zero where the source is capacitive
    series_c: float  # zero where it is inductive

    def impedance(self, frequency: float) -> complex:
        omega = 2 * math.pi * frequency
        if self.series_l > 0:
            return complex(self.resistance, omega * self.series_l)
        return complex(self.resistance, -1 / (omega * self.series_c))


def source_network(source: complex, frequency: float) -> SourceNetwork:
    if not source.real > 0:
        raise BenchError(f"source {source:.3f} ohm has no positive real part")
    omega = 2 * math.pi * frequency
    if source.imag >= 0:
        return SourceNetwork(source.real, max(source.imag, 1e-6) / omega, 0.0)
    return SourceNetwork(source.real, 0.0, -1 / (omega * source.imag))


def gamma(load: complex, reference: float) -> complex:
    return (load - reference) / (load + reference)


def impedance(reflection: complex, reference: float) -> complex:
    return reference * (1 + reflection) / (1 - reflection)


def load_grid(centre: complex, size: int, step: float) -> list[complex]:
    """Reflection coefficients of the first grid around centre, all inside the chart's limit."""
    points = [reflection for _, reflection in lattice(centre, step, (0, 0), size)]
    outside = [point for point in points if not abs(point) < EDGE_MARGIN]
    if outside:
        raise BenchError(f"{len(outside)} grid points lie at |gamma| of {EDGE_MARGIN} or more")
    return points


def lattice(origin: complex, step: float, centre: tuple[int, int], size: int) -> list[tuple[tuple[int, int], complex]]:
    """Positions (row, column) and reflection coefficients of a grid centred on a point of the first
    grid's lattice, row by row from the lowest imaginary part, so that a moved grid shares the points
    it overlaps."""
    if size < 3 or size % 2 == 0 or not step > 0:
        raise BenchError(f"a grid of {size} by {size} points {step:g} apart has no centre")
    half = size // 2
    return [((row, column), origin + step * complex(column, row))
            for row in range(centre[0] - half, centre[0] + half + 1)
            for column in range(centre[1] - half, centre[1] + half + 1)]


def outside_point(reflection: complex, reference: float) -> dict:
    """A moved grid's point at the edge of the chart, kept as a hole."""
    load = impedance(reflection, reference) if abs(1 - reflection) > 1e-9 else complex(math.inf, 0)
    return {"load_ohm": [load.real, load.imag], "reflection": [reflection.real, reflection.imag],
            "failed": f"|gamma| {abs(reflection):.3f} lies at or past {EDGE_MARGIN}"}


def on_edge(index: int, size: int) -> bool:
    if not 0 <= index < size * size:
        raise BenchError(f"point {index} of a grid of {size} by {size}")
    row, column = divmod(index, size)
    return row in (0, size - 1) or column in (0, size - 1)


# GAIN CHAIN

def gain_limit(path: Path = PA_LIMITS) -> float:
    """The PA's least small-signal gain in the specification."""
    if not path.is_file():
        raise BenchError(f"no limits file {path.name}")
    try:
        rows = [row for row in tomllib.loads(path.read_text())["spec"] if row.get("figure") == "sparam.gain_db"
                and not row.get("stretch") and "min" in row]
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise BenchError(f"{path.name} cannot be read ({type(error).__name__}: {error})") from None
    if len(rows) != 1:
        raise BenchError(f"{path.name} holds {len(rows)} binding rows of sparam.gain_db with a minimum")
    return float(rows[0]["min"])


def gain_chain(chain: dict, cb_gain_db: float, limit_db: float) -> dict:
    """The PA's small-signal gain from the budget's blocks and a measured CB gain, and its margin."""
    try:
        fixed = sum(float(chain[key]) for key in ("driver_db", "input_balun_db", "interstage_db", "combiner_db"))
        low, high = sorted(float(value) for value in chain["detuning_db"])
        threshold = float(chain["pre_driver_below_db"])
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"the gain chain cannot be read ({type(error).__name__}: {error})") from None
    if not math.isfinite(cb_gain_db):
        raise BenchError(f"CB gain {cb_gain_db}")
    total = (fixed + cb_gain_db + low, fixed + cb_gain_db + high)
    margin = (total[0] - limit_db, total[1] - limit_db)
    return {"total_db": total, "margin_db": margin, "pre_driver": margin[0] < threshold}


# ARRAY UNITS

def array_units(netlist: str, cell: str) -> list[Unit]:
    """The npn13G2 instances of a cell's subcircuit with the nodes of their pins. A line that names
    npn13G2 and does not read as one instance fails, since a unit left out would drop out of every
    worst-unit maximum."""
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError(f"the netlist holds no subcircuit {cell}")
    units = []
    for line in match.group(0).splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*") or "npn13g2" not in (field.lower() for field in fields):
            continue
        if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5].lower() != "npn13g2":
            raise BenchError(f"{cell}: unparsed npn13G2 line {line.strip()!r}, not X name c b e sub npn13G2 Nx=n")
        parameters = {}
        for field in fields[6:]:
            key, equals, value = field.partition("=")
            if not key or not equals or key.lower() in parameters:
                raise BenchError(f"{cell}: unparsed parameter {field!r} in {line.strip()!r}")
            parameters[key.lower()] = value
        if "nx" not in parameters:
            raise BenchError(f"{fields[0]} states no Nx")
        if not re.fullmatch(r"[1-9]\d*", parameters["nx"]):
            raise BenchError(f"{fields[0]} states Nx={parameters['nx']}, no whole count of emitters")
        try:
            multiplier = float(parameters.get("m", "1"))
        except ValueError:
            multiplier = None
        if multiplier != 1:
            raise BenchError(f"{fields[0]} states m={parameters['m']}, and the bench counts one device an instance")
        units.append(Unit(fields[0].lower(), fields[1].lower(), fields[2].lower(), fields[3].lower(),
                          int(parameters["nx"])))
    if not units:
        raise BenchError(f"{cell} holds no npn13G2")
    return units


def unit_vectors(unit: Unit) -> dict[str, str]:
    device = f"@q.x1.{unit.name}.qnpn13g2"
    return {"c": f"v(x1.{unit.collector})", "b": f"v(x1.{unit.base})", "e": f"v(x1.{unit.emitter})",
            "t": f"v(x1.{unit.name}.t)", "ic": f"{device}[ic]", "ie": f"{device}[ie]", "qbe": f"{device}[qbe]"}


def raw_name(vector: str) -> str:
    """ngspice writes a device's terminal current as i(@...) and its charge under the bare name."""
    return f"i({vector})" if re.fullmatch(r"@.*\[i[bce]\]", vector) else vector


PORT_VECTORS = {"source": "v(source)", "input_v": "v(erf)", "input_i": "i(vin)", "output_v": "v(c)",
                "load_i": "i(vload)", "supply": "i(vsupply)", "reference": "i(vref)", "return": "i(vreturn)"}


# NGSPICE

STOPPED = ("Timestep too small", "tran simulation(s) aborted")  # both in the log of a stopped transient


def ngspice(folder: Path, deck: str, label: str, may_stop: bool = False) -> tuple[str, bool]:
    """ngspice's output, and whether a transient stopped on a too small time step, which only a
    caller that may_stop accepts."""
    log = folder / f"{Path(deck).stem}.log"
    try:
        result = subprocess.run([*NGSPICE, deck], cwd=folder, capture_output=True, text=True,
                                env={**os.environ, "PDK": kit.KIT})
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode == 0:
        return result.stdout, False
    if may_stop and all(message in output for message in STOPPED):
        return result.stdout, True
    raise BenchError(f"{label}: ngspice exited {result.returncode}, see {log}")


def printed(text: str, name: str, label: str) -> float:
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{label}: ngspice printed {name} {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{label}: {name} = {found[0]} is no number") from None
    if not math.isfinite(value):
        raise BenchError(f"{label}: {name} = {found[0]} is no finite number")
    return value


# BENCH

@dataclass(frozen=True)
class Case:
    stage: str
    cell: str
    corner: Corner
    emitters: int
    vref: float
    source: complex
    load: complex
    folder: Path


class Bench:
    def __init__(self, config: dict, netlists: Path, support: tuple[Path, ...], klu: bool = False,
                 method: str = "gear"):
        self.config = config
        self.klu = klu
        self.method = method
        self.netlists = netlists
        self.support = support
        self.frequency = float(config["frequency_hz"])
        if not DECK.is_file():
            raise BenchError(f"no bench deck {DECK.name}")
        self.deck = DECK.read_text()

    # DECK

    def prepare(self, case: Case) -> list[Unit]:
        netlist = self.netlists / f"{case.cell}.spice"
        if not netlist.is_file():
            raise BenchError(f"no route netlist {netlist}")
        if case.folder.exists():
            shutil.rmtree(case.folder)
        case.folder.mkdir(parents=True)
        text = netlist.read_text()
        (case.folder / netlist.name).write_text(text)
        init, *includes = self.support
        shutil.copy(init, case.folder / ".spiceinit")
        for path in includes:
            shutil.copy(path, case.folder / path.name)
        units = array_units(text, case.cell)
        emitters = sum(unit.emitters for unit in units)
        if emitters != case.emitters:
            raise BenchError(f"{netlist.name} holds {emitters} emitters in {len(units)} units, "
                             f"and {case.cell} has {case.emitters}")
        return units

    def step_ends(self, count: int, held: bool = False) -> list[float]:
        """End time of each drive step: the first levels for their own counts of cycles, the rest for
        cycles_per_step, or one held level for hold_cycles."""
        if held:
            cycles = [self.config["hold_cycles"]]
        else:
            first = list(self.config["first_cycles"])[:count]
            cycles = first + [self.config["cycles_per_step"]] * (count - len(first))
        return [float(total) / self.frequency for total in np.cumsum(cycles)]

    def amplitude(self, source: SourceNetwork, levels: list[float], ends: list[float]) -> tuple[str, float]:
        """PWL amplitude of the drive list, each level up to its step's end after a ramp from the one before."""
        ramp = self.config["ramp_cycles"] / self.frequency
        points = []
        for index, (level, end) in enumerate(zip(levels, ends)):
            volts = math.sqrt(8 * source.resistance * 1e-3 * 10 ** (level / 10))
            begin = ends[index - 1] + ramp if index else 0.0
            points += [f"{begin:.6e} {volts:.6e}", f"{end:.6e} {volts:.6e}"]
        return " ".join(points), ends[-1]

    def render(self, case: Case, analysis: str, units: list[Unit] = (), held: float | None = None) -> str:
        network = load_network(case.load, self.frequency, self.config["trap_pf"] * 1e-12,
                               self.config["block_pf"] * 1e-12)
        source = source_network(case.source, self.frequency)
        levels = self.config["stage"][case.stage]["available_dbm"] if held is None else [held]
        amplitude, stop = self.amplitude(source, levels, self.step_ends(len(levels), held is not None))
        saved = [*PORT_VECTORS.values()]
        for unit in units:
            saved += unit_vectors(unit).values()
        corner = case.corner
        environment = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
        return environment.from_string(self.deck).render(
            stage=case.stage, cell=case.cell, corner=corner.name, load=case.load, hbt=corner.hbt, res=corner.res,
            cap=corner.cap, temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}", vref=case.vref, network=network,
            source=source, amplitude=amplitude, omega=2 * math.pi * self.frequency, analysis=analysis,
            sweep=self.config["bias_sweep"], frequency=f"{self.frequency:g}", saved=saved,
            step=f"{self.config['time_step_s']:g}", stop=stop, klu=self.klu, method=self.method)

    # BIAS

    def quiescent_vref(self, case: Case, target_ma: float) -> float:
        """Vref whose collector current with no drive is the target, from a DC sweep."""
        self.prepare(case)
        (case.folder / "bias.sp").write_text(self.render(case, "bias"))
        ngspice(case.folder, "bias.sp", f"{case.stage} {case.corner.name} bias")
        try:
            table = np.loadtxt(case.folder / "bias.txt", skiprows=1)
        except (OSError, ValueError) as error:
            raise BenchError(f"{case.stage} {case.corner.name}: bias sweep unreadable ({error})") from None
        if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 2:
            raise BenchError(f"{case.stage} {case.corner.name}: bias sweep of shape {table.shape}")
        if not np.all(np.isfinite(table)):
            raise BenchError(f"{case.stage} {case.corner.name}: bias sweep holds nan or inf")
        volts, current = table[:, 0], table[:, 1] * 1e3
        if not np.all(np.diff(current) > 0):
            raise BenchError(f"{case.stage} {case.corner.name}: collector current does not rise with Vref")
        if not current[0] <= target_ma <= current[-1]:
            raise BenchError(f"{case.stage} {case.corner.name}: {target_ma:g} mA lies outside "
                             f"{current[0]:.3g} to {current[-1]:.3g} mA of the bias sweep")
        return float(np.interp(target_ma, current, volts))

    def output_capacitance(self, case: Case) -> tuple[float, float]:
        """Small-signal capacitance at the collector at the bias point, and the quiescent current."""
        self.prepare(case)
        (case.folder / "ac.sp").write_text(self.render(case, "ac"))
        text, _ = ngspice(case.folder, "ac.sp", f"{case.stage} {case.corner.name} output admittance")
        label = f"{case.stage} {case.corner.name}"
        total = complex(printed(text, "z_real", label), printed(text, "z_imag", label))
        if total == 0:
            raise BenchError(f"{label}: the collector shows no impedance at f0")
        network = load_network(case.load, self.frequency, self.config["trap_pf"] * 1e-12,
                               self.config["block_pf"] * 1e-12)
        device = 1 / total - 1 / network.impedance(self.frequency)
        return device.imag / (2 * math.pi * self.frequency), printed(text, "quiescent_ma", label)

    # ONE SWEEP

    def sweep(self, case: Case, held: float | None = None) -> dict:
        """The stepped drive, or one level held until the units' temperatures settle."""
        label = f"{case.stage} {case.corner.name} at {case.load:.2f} ohm"
        units = self.prepare(case)
        (case.folder / "loadpull.sp").write_text(self.render(case, "tran", units, held))
        text, stopped = ngspice(case.folder, "loadpull.sp", label, may_stop=held is None)
        quiescent = printed(text, "quiescent_ma", label)
        raw = case.folder / "loadpull.raw"
        try:
            record = self.measure(case, units, raw, held, stopped)
        except MeasureError as error:
            raise BenchError(f"{label}: {error}") from None
        finally:
            raw.unlink(missing_ok=True)
        record["quiescent_ma"] = quiescent
        return record

    def measure(self, case: Case, units: list[Unit], raw: Path, held: float | None = None,
                stopped: bool = False) -> dict:
        """Figures of one run. A stepped run that stopped early is measured on its whole steps, which
        must reach the sweep's compression."""
        names = [raw_name(vector) for vector in PORT_VECTORS.values()]
        for unit in units:
            names += [raw_name(vector) for vector in unit_vectors(unit).values()]
        vectors = read_raw(raw, tuple(names))
        wave = {key: vectors[raw_name(vector)] for key, vector in PORT_VECTORS.items()}
        wave["time"] = vectors["time"]
        time = wave["time"]
        network = load_network(case.load, self.frequency, self.config["trap_pf"] * 1e-12,
                               self.config["block_pf"] * 1e-12)
        supplies = {"supply": case.corner.vdd, "reference": case.vref}
        period = 1 / self.frequency
        window = self.config["window_cycles"] * period
        settings = self.config["stage"][case.stage]
        levels = settings["available_dbm"] if held is None else [held]
        ends = self.step_ends(len(levels), held is not None)

        if stopped:
            whole = [level for level, end in zip(levels, ends) if end <= time[-1] + 1e-3 * period]
            if len(whole) == len(levels):
                raise MeasureError("ngspice reports a stopped transient whose record holds every step")
            stopped_dbm = levels[len(whole)]
            levels = whole
        steps = []
        for level, stop in zip(levels, ends):
            steps.append(measure_step(wave, level, self.frequency, stop - window, stop, stop - 2 * window,
                                      network.resistance, supplies))
        top = 0
        if held is None:
            try:
                saturation(steps, self.config["sweep_compression_db"])
            except MeasureError as error:
                if stopped:
                    raise MeasureError(f"the transient stopped in the step of {stopped_dbm:g} dBm, and {error}") from None
                raise
            top = saturation(steps, settings["compression_db"])
        unsettled = [step for step in steps[:top + 1] if not step.settle_db <= self.config["settle_db"]]
        if unsettled:
            raise MeasureError(f"Pout moves {unsettled[0].settle_db:.3f} dB between the last two windows "
                               f"at {unsettled[0].available_dbm:g} dBm available")
        start, stop = ends[top] - window, ends[top]
        up_to = time <= stop
        inside = (time >= start) & up_to
        collector_total = sum(vectors[raw_name(unit_vectors(unit)["ic"])] for unit in units)
        conduction = [conduction_deg(time, collector_total, self.frequency, end - window, end)
                      for end in ends[:len(steps)]]
        transports = {unit.name: transport_current(time, vectors[raw_name(unit_vectors(unit)["ie"])],
                                                   vectors[raw_name(unit_vectors(unit)["qbe"])]) / unit.emitters
                      for unit in units}
        step_transport = []
        for end in ends[:len(steps)]:
            window_mask = (time >= end - window) & (time <= end)
            step_transport.append(1e3 * max(float(np.max(current[window_mask])) for current in transports.values()))

        records = []
        for unit in units:
            named = {key: vectors[raw_name(vector)] for key, vector in unit_vectors(unit).items()}
            base_current = -(named["ic"] + named["ie"])
            power = named["ic"] * (named["c"] - named["e"]) + base_current * (named["b"] - named["e"])
            rise = average(time, named["t"], self.frequency, start, stop)
            if held is not None:
                earlier = average(time, named["t"], self.frequency, start - self.config["thermal_check_cycles"] * period,
                                  stop - self.config["thermal_check_cycles"] * period)
                if not abs(rise - earlier) <= self.config["thermal_settle_k"]:
                    raise MeasureError(f"{unit.name.upper()} still moves by {rise - earlier:+.3f} K over the last "
                                       f"{self.config['thermal_check_cycles']} cycles of the hold")
            records.append({
                "name": unit.name.upper(),
                "rise_k": rise,
                "ic_dc_ma": 1e3 * average(time, named["ic"], self.frequency, start, stop),
                "vce_dc_v": average(time, named["c"] - named["e"], self.frequency, start, stop),
                "power_mw": 1e3 * average(time, power, self.frequency, start, stop),
                "peak_collector_ma": 1e3 * float(np.max(named["ic"][inside])) / unit.emitters,
                "peak_emitter_ma": 1e3 * float(np.max(-named["ie"][inside])) / unit.emitters,
                "peak_transport_ma": 1e3 * float(np.max(transports[unit.name][inside])),
                "vcb_max": float(np.max((named["c"] - named["b"])[up_to])),
                "vce_max": float(np.max((named["c"] - named["e"])[up_to])),
                "veb_reverse_max": float(np.max((named["e"] - named["b"])[up_to])),
            })
        saturated = steps[top]
        return {
            "load_ohm": [case.load.real, case.load.imag],
            "stopped_dbm": stopped_dbm if stopped else None,
            "steps": [{**asdict(step), "input_ohm": [step.input_ohm.real, step.input_ohm.imag],
                       "gain_db": step.gain_db, "pae": step.pae, "conduction_deg": angle, "peak_transport_ma": peak}
                      for step, angle, peak in zip(steps, conduction, step_transport)],
            "saturation": top,
            "pout_dbm": dbm(saturated.pout_w),
            "pae_pct": 100 * saturated.pae,
            "gain_db": saturated.gain_db,
            "small_signal_gain_db": steps[0].gain_db,
            "ampm_deg": am_pm_deg(steps, top),
            "input_ohm": [saturated.input_ohm.real, saturated.input_ohm.imag],
            "supply_ma": -1e3 * average(time, wave["supply"], self.frequency, start, stop),
            "conduction_deg": conduction[top],
            "knee_v": float(np.min(wave["output_v"][inside])),
            "peak_collector_ma": max(record["peak_collector_ma"] for record in records),
            "peak_emitter_ma": max(record["peak_emitter_ma"] for record in records),
            "peak_transport_ma": max(record["peak_transport_ma"] for record in records),
            "vcb_max": max(record["vcb_max"] for record in records),
            "vce_max": max(record["vce_max"] for record in records),
            "veb_reverse_max": max(record["veb_reverse_max"] for record in records),
            "units": records,
        }


def complex_of(pair) -> complex:
    return complex(pair[0], pair[1])


# SOURCE AND BIAS SEARCH

def settle_stage(bench: Bench, stage: str, corner: Corner, folder: Path) -> dict:
    """Bias, grid centre and source of one stage at one corner."""
    config = bench.config
    settings = config["stage"][stage]
    cell = settings["cell"]
    emitters = design_emitters(cell)
    reference = float(config["reference_ohm"])
    case = Case(stage, cell, corner, emitters, 0.0, complex(settings["first_source_ohm"], 0), complex(reference, 0),
                folder / "bias")
    log = []

    vref = bench.quiescent_vref(case, float(settings["quiescent_ma"]))
    case = replace(case, vref=vref, folder=folder / "ac")
    cdev, quiescent = bench.output_capacitance(case)
    omega = 2 * math.pi * bench.frequency
    centre = 1 / complex(1 / reference, -omega * cdev)
    case = replace(case, load=centre)
    log.append(f"Vref {vref:.4f} V, {quiescent:.3f} mA quiescent, small-signal Cdev {cdev * 1e15:.1f} fF, "
               f"grid centre {centre.real:.2f}{centre.imag:+.2f}j ohm")

    rounds = int(config["source_rounds"])
    for number in range(rounds):
        record = bench.sweep(replace(case, folder=folder / f"search_{number}"))
        wanted = complex_of(record["input_ohm"]).conjugate()
        if not (math.isfinite(abs(wanted)) and wanted.real > 0):
            raise BenchError(f"{stage} {corner.name}: Zin at saturation {wanted.conjugate():.3f} ohm in round {number} "
                             "gives no source")
        moved = abs(wanted - case.source) / abs(case.source)
        log.append(f"round {number}: source {case.source.real:.3f}{case.source.imag:+.3f}j ohm, Zin at saturation "
                   f"{wanted.real:.3f}{-wanted.imag:+.3f}j ohm, conduction {record['conduction_deg']:.1f} deg, "
                   f"Pout {record['pout_dbm']:.2f} dBm, PAE {record['pae_pct']:.1f} %")
        if moved <= config["source_tolerance"]:
            return {"vref": case.vref, "source": case.source, "centre": centre, "cdev_small_f": cdev,
                    "quiescent_ma": record["quiescent_ma"], "log": log, "rounds": number + 1,
                    "off_input_ohm": record["steps"][0]["input_ohm"]}
        case = replace(case, source=wanted)
    raise BenchError(f"{stage} {corner.name}: source not settled after {rounds} rounds:\n  "
                     + "\n  ".join(log))


def design_emitters(cell: str) -> int:
    path = ROOT / "cells" / "hbt_array" / f"{cell}.toml"
    if not path.is_file():
        raise BenchError(f"no design file for {cell}")
    design = tomllib.loads(path.read_text())
    return int(design["units"]) * int(design["emitters_per_unit"])


# RUN

def settle_task(arguments) -> dict:
    bench, stage, corner, folder = arguments
    return settle_stage(bench, stage, corner, folder)


def point_task(arguments) -> dict:
    """One grid point; a point that gives no figure is kept with its reason, so the grid shows the hole."""
    bench, case = arguments
    try:
        return bench.sweep(case)
    except BenchError as error:
        return {"load_ohm": [case.load.real, case.load.imag], "failed": str(error)}


def read_result(path: Path) -> dict:
    if not path.is_file():
        raise BenchError(f"no result {path}")
    try:
        result = json.loads(path.read_text())
        if "failed" in result:
            raise BenchError(f"{path}: {result['stage']} {result['corner']} has no chosen point: {result['failed']}")
        for key in ("stage", "cell", "corner", "emitters", "vref_v", "source_ohm", "chosen"):
            result[key]
        chosen = result["chosen"]
        for key in ("steps", "saturation", "load_ohm", "pout_dbm", "hand_dbm", "hand_error_db", *RATED):
            chosen[key]
        if "held" in chosen:
            for key in ("available_dbm", *HELD):
                chosen["held"][key]
            for unit in chosen["held"]["units"]:
                unit["name"], unit["rise_k"], unit["power_mw"]
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path} cannot be read ({type(error).__name__}: {error})") from None
    if "held" in chosen and not chosen["held"]["units"]:
        raise BenchError(f"{path}: the held run has no units")
    return result


def hold_task(arguments) -> dict | str:
    """A held run or a back-off sweep; one that gives no figure returns its reason, so the others stand."""
    bench, case, level = arguments
    try:
        return bench.sweep(case, held=level)
    except BenchError as error:
        return str(error)


HELD = ("pout_dbm", "pae_pct", "gain_db", "supply_ma", "quiescent_ma", "units")
RATED = ("peak_transport_ma", "peak_collector_ma", "vcb_max", "vce_max", "veb_reverse_max")


def backoff_load(load: complex, frequency: float) -> complex:
    """The main stage's load at back-off: half the conductance of the chosen load, the same susceptance."""
    if not load.real > 0:
        raise BenchError(f"load {load:.3f} ohm has no positive real part")
    admittance = 1 / load
    return 1 / complex(admittance.real / 2, admittance.imag)


BACKOFF = ("load_ohm", "small_signal_gain_db", "pout_dbm", "pae_pct", "gain_db", "saturation")


def hold_chosen(bench: Bench, results: list[Path], jobs: int) -> None:
    """Hold each result's saturation drive at its chosen load until the units settle, and sweep the
    main stage at its back-off load, into each result.json."""
    corners = read_corners()
    tasks, kinds = [], []
    for path in results:
        result = read_result(path)
        chosen = result["chosen"]
        level = chosen["steps"][chosen["saturation"]]["available_dbm"]
        case = Case(result["stage"], result["cell"], corners[result["corner"]], result["emitters"],
                    result["vref_v"], complex_of(result["source_ohm"]), complex_of(chosen["load_ohm"]),
                    path.parent / "held")
        tasks.append((bench, case, level))
        kinds.append((path, "held"))
        if result["stage"] == "main":
            load = backoff_load(case.load, bench.frequency)
            tasks.append((bench, replace(case, load=load, folder=path.parent / "backoff"), None))
            kinds.append((path, "backoff"))
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(tasks)))) as pool:
        records = list(pool.map(hold_task, tasks))
    for (path, kind), (_, _, level), record in zip(kinds, tasks, records):
        result = json.loads(path.read_text())
        chosen = result["chosen"]
        chosen.pop(kind, None)
        chosen.pop(f"{kind}_failed", None)
        if isinstance(record, str):
            chosen[f"{kind}_failed"] = record
        elif kind == "held":
            chosen["held"] = {"available_dbm": level, **{key: record[key] for key in HELD}}
        else:
            chosen["backoff"] = {key: record[key] for key in BACKOFF}
        path.write_text(json.dumps(result, indent=1))


def neighbours(index: int, size: int) -> list[int]:
    row, column = divmod(index, size)
    return [(row + down) * size + column + across for down in (-1, 0, 1) for across in (-1, 0, 1)
            if (down or across) and 0 <= row + down < size and 0 <= column + across < size]


def rating_failures(config: dict, point: dict) -> list[str]:
    rating = config["rating"]
    failures = []
    for key, limit, what in (("peak_transport_ma", config["peak_emitter_ma"], "peak transport current per emitter"),
                             ("vcb_max", rating["collector_base_v"], "collector-base voltage"),
                             ("vce_max", rating["collector_emitter_v"], "collector-emitter voltage"),
                             ("veb_reverse_max", rating["emitter_base_reverse_v"], "reverse emitter-base voltage")):
        if not point[key] <= limit:
            failures.append(f"{what} {point[key]:.3f} over {limit:g}")
    return failures


def candidate(config: dict, points: list[dict], short: bool) -> tuple[int, bool]:
    """Index of the highest PAE among the points within every rating, and True; where no point holds
    them, the highest PAE of all, and False. The short grid takes the highest PAE of all."""
    measured = [index for index, point in enumerate(points) if "failed" not in point]
    if not measured:
        raise BenchError("no point of the grid gave a figure")
    rated = [index for index in measured if not rating_failures(config, points[index])]
    pool = measured if short or not rated else rated
    return pool[best([points[index]["pae_pct"] for index in pool])], bool(rated) or short


def chosen_figures(config: dict, corner: Corner, points: list[dict], size: int, short: bool) -> dict:
    """The point of highest PAE at saturation among those within every rating. A full grid must surround
    it and must have measured its eight neighbours; points elsewhere may have given no figure."""
    if len(points) != size * size:
        raise BenchError(f"{len(points)} points for a grid of {size} by {size}")
    index, rated = candidate(config, points, short)
    load = complex_of(points[index]["load_ohm"])
    if not rated:
        raise BenchError(f"no point of the grid holds every rating; the highest PAE, {points[index]['pae_pct']:.1f} % "
                         f"at {load:.2f} ohm, has " + ", ".join(rating_failures(config, points[index])))
    if not short and on_edge(index, size):
        raise BenchError(f"the highest PAE lies on the grid's edge, at {load:.2f} ohm; the grid does not surround it")
    missing = [other for other in neighbours(index, size) if "failed" in points[other]]
    if not short and missing:
        raise BenchError(f"the highest PAE, at {load:.2f} ohm, has {len(missing)} neighbours without a figure: "
                         + points[missing[0]]["failed"])
    chosen = points[index]
    load = complex_of(chosen["load_ohm"])
    admittance = 1 / load
    hand = dbm(load_line_w(corner.vdd, chosen["knee_v"], 1 / admittance.real))
    return {**chosen, "index": index, "ropt_ohm": 1 / admittance.real,
            "cdev_ff": -admittance.imag / (2 * math.pi * config["frequency_hz"]) * 1e15,
            "hand_dbm": hand, "hand_error_db": chosen["pout_dbm"] - hand}


def verdicts(config: dict, chosen: dict) -> list[str]:
    failures = rating_failures(config, chosen)
    if not abs(chosen["hand_error_db"]) <= HAND_AGREEMENT_DB:
        failures.append(f"Pout {chosen['pout_dbm']:.2f} dBm against the load line's {chosen['hand_dbm']:.2f} dBm")
    return failures


def netlists_for(out: Path, mutual: str) -> Path:
    """The folder of both arrays' route netlists: reduced, or the full one with its kept or no mutual terms."""
    folder = out / f"route_{mutual}"
    options = ["--mutual", "kept", "--reduced", str(ROUTE_DESIGN)] if mutual == "reduced" else ["--mutual", mutual]
    for cell in ("hbt_array_24", "hbt_array_28"):
        gds, schematic = ROOT / "build" / "gds" / f"{cell}.gds", ROOT / "build" / "schematic" / f"{cell}.spice"
        for path in (gds, schematic):
            if not path.is_file():
                raise BenchError(f"no {path.relative_to(ROOT)}; run make build first")
        result = subprocess.run([sys.executable, "-m", "phenix_tiles.route", str(gds), str(schematic),
                                 "--out", str(folder), *options], capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"route netlist of {cell} failed:\n{result.stdout}{result.stderr}")
    return folder / "reduced" if mutual == "reduced" else folder


def support_files(return_cell: str) -> tuple[Path, ...]:
    build = ROOT / "build"
    files = (Path(kit.spiceinit()), build / "schematic" / "rppd_bias_damp.spice",
             build / "extracted" / f"{return_cell}.spice", INDUCTOR_MODEL)
    missing = [path for path in files if not path.is_file()]
    if missing:
        raise BenchError(f"missing {', '.join(str(path) for path in missing)}; run make build extract first")
    return files


def summary(result: dict) -> list[str]:
    chosen = result["chosen"]
    load, source = complex_of(chosen["load_ohm"]), complex_of(result["source_ohm"])
    label = f"{result['stage']} {result['corner']}"
    lines = [
        f"{label}: {result['cell']}, Vref {result['vref_v']:.4f} V, quiescent {result['quiescent_ma']:.2f} mA, "
        f"source {source.real:.2f}{source.imag:+.2f}j ohm",
        f"  load {load.real:.2f}{load.imag:+.2f}j ohm (Ropt {chosen['ropt_ohm']:.2f} ohm, Cdev {chosen['cdev_ff']:.1f} fF), "
        f"Pout {chosen['pout_dbm']:.2f} dBm, PAE {chosen['pae_pct']:.1f} %, gain {chosen['gain_db']:.2f} dB "
        f"(small signal {chosen['small_signal_gain_db']:.2f} dB), AM-PM {chosen['ampm_deg']:.1f} deg",
        f"  supply {chosen['supply_ma']:.2f} mA, conduction {chosen['conduction_deg']:.0f} deg, peak transport "
        f"{chosen['peak_transport_ma']:.2f} mA, collector {chosen['peak_collector_ma']:.2f} mA and emitter "
        f"{chosen['peak_emitter_ma']:.2f} mA an emitter "
        f"({result['emitters']} emitters), Vcb {chosen['vcb_max']:.3f} V, Vce {chosen['vce_max']:.3f} V, "
        f"reverse Veb {chosen['veb_reverse_max']:.3f} V",
        f"  knee {chosen['knee_v']:.3f} V, load line {chosen['hand_dbm']:.2f} dBm ({chosen['hand_error_db']:+.2f} dB)",
    ]
    holes = [point for point in result.get("points", []) if "failed" in point]
    for point in holes:
        load = complex_of(point["load_ohm"])
        lines.append(f"  no figure at {load.real:.2f}{load.imag:+.2f}j ohm: {point['failed']}")
    for kind in ("backoff", "held"):
        if f"{kind}_failed" in chosen:
            lines.append(f"  no {'back-off sweep' if kind == 'backoff' else 'held run'}: {chosen[kind + '_failed']}")
    backoff = chosen.get("backoff")
    if backoff:
        load = complex_of(backoff["load_ohm"])
        lines.append(f"  back-off load {load.real:.2f}{load.imag:+.2f}j ohm: small signal {backoff['small_signal_gain_db']:.2f} dB, "
                     f"Pout {backoff['pout_dbm']:.2f} dBm, PAE {backoff['pae_pct']:.1f} % at saturation")
    held = chosen.get("held")
    if held:
        hottest = max(held["units"], key=lambda unit: unit["rise_k"])
        lines.append(f"  held at {held['available_dbm']:g} dBm: Pout {held['pout_dbm']:.2f} dBm, PAE {held['pae_pct']:.1f} %, "
                     f"supply {held['supply_ma']:.2f} mA, hottest unit {hottest['name']} {hottest['rise_k']:.2f} K "
                     f"over ambient at {hottest['power_mw']:.2f} mW")
    return lines


def chain_summary(config: dict, result: dict) -> list[str]:
    limit = gain_limit()
    chain = config["gain_chain"]
    lines = [f"gain chain at slow_hot: driver {chain['driver_db']:+.1f}, input balun {chain['input_balun_db']:+.1f}, "
             f"interstage {chain['interstage_db']:+.1f}, combiner {chain['combiner_db']:+.1f}, detuning "
             f"{min(chain['detuning_db']):+.1f} to {max(chain['detuning_db']):+.1f} dB, limit {limit:g} dB"]
    cases = [("chosen load", result["chosen"]["small_signal_gain_db"])]
    if "backoff" in result["chosen"]:
        cases.append(("back-off load", result["chosen"]["backoff"]["small_signal_gain_db"]))
    for name, gain in cases:
        found = gain_chain(chain, gain, limit)
        verdict = "a pre-driver is needed" if found["pre_driver"] else "no pre-driver is needed"
        lines.append(f"  main CB {gain:.2f} dB at its {name}: PA {found['total_db'][0]:.2f} to {found['total_db'][1]:.2f} dB, "
                     f"margin {found['margin_db'][0]:+.2f} to {found['margin_db'][1]:+.2f} dB, {verdict}")
    return lines


def report(paths: list[Path], out: Path, short: bool) -> int:
    if not paths:
        raise BenchError("no results to report")
    config = read_config()
    failures, lines = [], []
    for path in paths:
        result = read_result(path)
        lines += summary(result)
        found = verdicts(config, result["chosen"])
        if short:
            # The short grid claims no optimum, so its best point answers to the load line alone.
            lines += [f"  short form, not held to its rating: {failure}" for failure in found
                      if not failure.startswith("Pout")]
            found = [failure for failure in found if failure.startswith("Pout")]
        failures += [f"{result['stage']} {result['corner']}: {failure}" for failure in found]
        if "held" not in result["chosen"]:
            failures.append(f"{result['stage']} {result['corner']}: no held run at the chosen point")
        if result["stage"] == "main" and "backoff" not in result["chosen"]:
            failures.append(f"{result['stage']} {result['corner']}: no back-off sweep at the chosen point")
    chains = [read_result(path) for path in paths]
    chains = [result for result in chains if result["stage"] == "main" and result["corner"] == "slow_hot"]
    if chains:
        lines += chain_summary(config, chains[0])
    print()
    print("\n".join(lines))
    (out / ("short.txt" if short else "loadpull.txt")).write_text("\n".join(lines) + "\n")
    if failures:
        print("\n".join(f"loadpull: {failure}" for failure in failures), file=sys.stderr)
        return 1
    return 0


def run(stages: list[str], corners: list[str], out: Path, jobs: int, short: bool, mutual: str) -> int:
    config = read_config()
    all_corners = read_corners()
    support = support_files(config["return_cell"])
    netlists = netlists_for(out, mutual)
    bench = Bench(config, netlists, support, klu=mutual != "none")
    size = 3 if short else int(config["grid_size"])
    step, reference = float(config["grid_step"]), float(config["reference_ohm"])
    moves = 0 if short else int(config["grid_moves"])
    pairs = [(stage, all_corners[name]) for stage in stages for name in corners]
    settings, grids, failures = {}, {}, {}

    # Each stage's grid starts as soon as its own search ends, in the same pool. A grid whose chosen
    # point falls on its edge moves to centre it, up to grid_moves times, and keeps the points it shares.
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        waiting = {}

        def ask(key) -> int:
            stage, corner = key
            grid, setting = grids[key], settings[key]
            cell = config["stage"][stage]["cell"]
            asked = 0
            for position, reflection in lattice(grid["origin"], step, grid["centre"], size):
                if position in grid["points"] or position in grid["asked"]:
                    continue
                if not abs(reflection) < EDGE_MARGIN:
                    grid["points"][position] = outside_point(reflection, reference)
                    continue
                folder = out / stage / corner.name / "points" / f"r{position[0]:+d}_c{position[1]:+d}"
                case = Case(stage, cell, corner, design_emitters(cell), setting["vref"], setting["source"],
                            impedance(reflection, reference), folder)
                waiting[pool.submit(point_task, (bench, case))] = ("point", key, (position, reflection))
                grid["asked"].add(position)
                asked += 1
            return asked

        def settle(key) -> None:
            grid = grids[key]
            while True:
                layout = lattice(grid["origin"], step, grid["centre"], size)
                try:
                    index, _ = candidate(config, [grid["points"][position] for position, _ in layout], short)
                except BenchError:
                    return
                if not on_edge(index, size) or len(grid["moves"]) >= moves:
                    return
                grid["centre"] = layout[index][0]
                grid["moves"].append(list(grid["centre"]))
                print(f"{key[0]} {key[1].name}: the grid moves to centre {impedance(layout[index][1], reference):.2f} ohm",
                      flush=True)
                if ask(key):
                    return

        for stage, corner in pairs:
            waiting[pool.submit(settle_task, (bench, stage, corner, out / stage / corner.name))] = ("search", (stage, corner), None)
        while waiting:
            done, _ = wait(waiting, return_when=FIRST_COMPLETED)
            for future in done:
                kind, key, position = waiting.pop(future)
                if kind == "search":
                    try:
                        setting = settings[key] = future.result()
                    except BenchError as error:
                        failures[key] = str(error)
                        print(f"{key[0]} {key[1].name}: {error}", flush=True)
                        continue
                    except BaseException:
                        pool.shutdown(wait=False, cancel_futures=True)
                        raise
                    print(f"{key[0]} {key[1].name}:", *(f"  {line}" for line in setting["log"]), sep="\n", flush=True)
                    origin = gamma(setting["centre"], reference)
                    try:
                        load_grid(origin, size, step)
                    except BenchError as error:
                        failures[key] = f"first grid: {error}"
                        continue
                    grids[key] = {"origin": origin, "centre": (0, 0), "points": {}, "asked": set(), "moves": []}
                    ask(key)
                    continue
                try:
                    record = future.result()
                except BaseException:
                    pool.shutdown(wait=False, cancel_futures=True)
                    raise
                position, reflection = position
                grids[key]["points"][position] = {**record, "reflection": [reflection.real, reflection.imag]}
                if not any(other == key for _, other, _ in waiting.values()):
                    settle(key)

    paths = []
    for stage, corner in pairs:
        key = (stage, corner)
        cell = config["stage"][stage]["cell"]
        result = {"stage": stage, "cell": cell, "corner": corner.name, "temp_c": corner.temp, "supply_v": corner.vdd,
                  "emitters": design_emitters(cell), "grid_size": size, "mutual": mutual}
        path = out / stage / corner.name / "result.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        if key not in grids:
            path.write_text(json.dumps({**result, "failed": failures[key]}, indent=1))
            continue
        setting, grid = settings[key], grids[key]
        points = [grid["points"][position] for position, _ in lattice(grid["origin"], step, grid["centre"], size)]
        result.update({"vref_v": setting["vref"], "quiescent_ma": setting["quiescent_ma"],
                       "source_ohm": [setting["source"].real, setting["source"].imag],
                       "off_input_ohm": setting["off_input_ohm"], "search": setting["log"],
                       "cdev_small_ff": setting["cdev_small_f"] * 1e15, "grid_moves": grid["moves"],
                       "points_run": len(grid["asked"]), "points": points})
        try:
            result["chosen"] = chosen_figures(config, corner, points, size, short)
        except BenchError as error:
            failures[key] = str(error)
            path.write_text(json.dumps({**result, "failed": failures[key]}, indent=1))
            continue
        path.write_text(json.dumps(result, indent=1))
        paths.append(path)

    code = 0
    if paths:
        hold_chosen(bench, paths, jobs)
        code = report(paths, out, short)
    for (stage, corner), failure in failures.items():
        print(f"loadpull: {stage} {corner.name}: {failure}", file=sys.stderr)
    return 1 if failures else code


# REPLAY
# The chosen point of one result again: on the route netlist without mutual terms under the
# trapezoidal rule and under KLU, and on the reduced and the full route netlists. Netlists with K
# lines run under KLU alone, since under the default solver the full one costs hundreds of ms a
# time point, and the run without them checks KLU against the default solver.

REPLAYS = (("none", False, "gear"), ("none", False, "trap"), ("none", True, "gear"),
           ("reduced", True, "gear"), ("kept", True, "gear"))  # netlist, KLU, integration


def replay_task(arguments) -> tuple[dict, float] | str:
    bench, case = arguments
    try:
        record = bench.sweep(case)
    except BenchError as error:
        return str(error)
    text = (case.folder / "loadpull.log").read_text()
    found = re.findall(r"^Transient analysis time\s*=\s*(\S+)", text, re.MULTILINE)
    points = re.findall(r"^Accepted timepoints\s*=\s*(\d+)", text, re.MULTILINE)
    if len(found) != 1 or len(points) != 1:
        return f"{case.folder}: ngspice did not report its transient time and points"
    return record, float(found[0]), int(points[0])


def replay(path: Path, out: Path, jobs: int) -> int:
    result = read_result(path)
    try:
        stage, corner_name, cell = result["stage"], result["corner"], result["cell"]
        load, source = complex_of(result["chosen"]["load_ohm"]), complex_of(result["source_ohm"])
        vref, emitters = float(result["vref_v"]), int(result["emitters"])
    except (KeyError, TypeError, ValueError, IndexError) as error:
        raise BenchError(f"{path.name} cannot be read ({type(error).__name__}: {error})") from None
    config = read_config()
    corner = read_corners()[corner_name]
    support = support_files(config["return_cell"])
    folders = {mutual: netlists_for(out, mutual) for mutual, _, _ in REPLAYS}
    tasks = []
    for mutual, klu, method in REPLAYS:
        bench = Bench(config, folders[mutual], support, klu, method)
        name = f"{mutual}_{method}" + ("_klu" if klu else "")
        tasks.append((bench, Case(stage, cell, corner, emitters, vref, source, load, out / "replay" / name)))
    with ProcessPoolExecutor(max_workers=min(jobs, len(tasks))) as pool:
        rows = list(pool.map(replay_task, tasks))

    print(f"{stage} {corner_name} at {load.real:.2f}{load.imag:+.2f}j ohm, source {source.real:.2f}"
          f"{source.imag:+.2f}j ohm, Vref {vref:.4f} V")
    print(f"{'mutual terms':<14} {'solver':<8} {'method':<7} {'Pout dBm':>9} {'PAE %':>6} {'gain dB':>8} {'small dB':>9} "
          f"{'supply mA':>10} {'at dBm':>7} {'tran s':>8} {'ms/point':>8}")
    for (mutual, klu, method), row in zip(REPLAYS, rows):
        if isinstance(row, str):
            print(f"{mutual:<14} {'KLU' if klu else 'default':<8} {method:<7} no figure: {row}")
            continue
        record, seconds, points = row
        level = record["steps"][record["saturation"]]["available_dbm"]
        print(f"{mutual:<14} {'KLU' if klu else 'default':<8} {method:<7} {record['pout_dbm']:>9.2f} {record['pae_pct']:>6.1f} "
              f"{record['gain_db']:>8.2f} {record['small_signal_gain_db']:>9.2f} {record['supply_ma']:>10.2f} "
              f"{level:>7g} {seconds:>8.1f} {1e3 * seconds / points:>8.2f}")
    return 0


# CONDUCTION STUDY
# The chosen point of the auxiliary stage again with its base reference lowered step by step, to
# show what a narrower conduction angle at saturation costs.

def conduction_task(arguments) -> dict | str:
    bench, case = arguments
    try:
        return bench.sweep(case)
    except BenchError as error:
        return str(error)


def conduction_study(path: Path, out: Path, jobs: int) -> int:
    result = read_result(path)
    config = read_config()
    if result["stage"] != "aux":
        raise BenchError(f"{path} is no result of the auxiliary stage")
    corner = read_corners()[result["corner"]]
    bench = Bench(config, netlists_for(out, "none"), support_files(config["return_cell"]))
    load, source = complex_of(result["chosen"]["load_ohm"]), complex_of(result["source_ohm"])
    offsets = [float(offset) for offset in config["stage"]["aux"]["conduction_offsets_v"]]
    tasks = [(bench, Case("aux", result["cell"], corner, result["emitters"], result["vref_v"] + offset, source, load,
                          out / "conduction" / f"offset_{index}")) for index, offset in enumerate(offsets)]
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(tasks)))) as pool:
        records = list(pool.map(conduction_task, tasks))

    print(f"aux {corner.name} at {load.real:.2f}{load.imag:+.2f}j ohm, source {source.real:.2f}{source.imag:+.2f}j ohm")
    print(f"{'Vref V':>7} {'Iq mA':>7} {'peak gain':>9} {'at dBm':>6} {'deg there':>9} {'sat dBm':>7} {'deg sat':>7} "
          f"{'Pout dBm':>8} {'PAE %':>6} {'gain dB':>7} {'Veb rev V':>9}")
    for (_, case), record in zip(tasks, records):
        if isinstance(record, str):
            print(f"{case.vref:>7.4f} no figure: {record}")
            continue
        steps = record["steps"]
        peak = best([step["gain_db"] for step in steps])
        top = record["saturation"]
        print(f"{case.vref:>7.4f} {record['quiescent_ma']:>7.3f} {steps[peak]['gain_db']:>9.2f} "
              f"{steps[peak]['available_dbm']:>6g} {steps[peak]['conduction_deg']:>9.1f} {steps[top]['available_dbm']:>7g} "
              f"{record['conduction_deg']:>7.1f} {record['pout_dbm']:>8.2f} {record['pae_pct']:>6.1f} "
              f"{record['gain_db']:>7.2f} {record['veb_reverse_max']:>9.3f}")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m phenix_tiles.loadpull",
                                     description="load-pull of the CB stages on the arrays' route netlists")
    parser.add_argument("--stage", nargs="+", choices=STAGES, default=list(STAGES))
    parser.add_argument("--corner", nargs="+", choices=CORNERS, default=list(CORNERS))
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "loadpull")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="parallel ngspice runs")
    parser.add_argument("--short", action="store_true", help="a 3 by 3 grid, which claims no optimum")
    parser.add_argument("--mutual", choices=MUTUAL_CHOICES, default="reduced",
                        help="the arrays' reduced route netlists, or the full ones with their kept or no mutual terms")
    parser.add_argument("--replay", type=Path, metavar="RESULT",
                        help="run the chosen point of a result.json with and without the kept mutual terms")
    parser.add_argument("--conduction", type=Path, metavar="RESULT",
                        help="run the chosen point of the auxiliary stage's result.json at lower base references")
    parser.add_argument("--hold", action="store_true",
                        help="add the held run at the chosen point to the results already in --out, and report")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be 1 or more")
    try:
        if arguments.replay:
            return replay(arguments.replay, arguments.out, arguments.jobs)
        if arguments.conduction:
            return conduction_study(arguments.conduction, arguments.out, arguments.jobs)
        if arguments.hold:
            paths = [arguments.out / stage / corner / "result.json" for stage in arguments.stage
                     for corner in arguments.corner]
            config = read_config()
            bench = Bench(config, netlists_for(arguments.out, arguments.mutual), support_files(config["return_cell"]),
                          klu=arguments.mutual != "none")
            hold_chosen(bench, paths, arguments.jobs)
            return report(paths, arguments.out, arguments.short)
        return run(arguments.stage, arguments.corner, arguments.out, arguments.jobs, arguments.short,
                   arguments.mutual)
    except (BenchError, MeasureError, kit.KitError) as error:
        print(f"loadpull: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
