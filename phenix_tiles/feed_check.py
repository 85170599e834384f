import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit
from .design import DesignError, read_toml

LIMIT_KEYS = {
    "harmonic": "feed_harmonic_limit_ohm",  # largest |Z| at a unit's collector, pin c shorted
    "collector": "feed_collector_spread_limit",  # largest over smallest |Vc| with pin c driven
    "emitter": "feed_emitter_spread_limit",  # largest over smallest |Ie| with erf driven
}
PORTS = ("c", "b", "erf", "edc", "gnd")
BAND_HZ = (24e9, 30e9)  # the carrier band
CARRIER_HZ = 28e9
BAND_POINTS = 13  # 0.5 GHz apart
HARMONICS = (2, 3, 4)
EMITTER_MA = 0.4  # an emitter, the main stage's quiescent density, for the emitter-side figure
SUPPLY_V = 1.5
BIAS_TOLERANCE = 0.1
CORNER = {"hbt": "hbt_typ", "res": "res_typ", "cap": "cap_typ", "temp": 27.0}
TOLERANCE_HZ = 1e3


class FeedError(ValueError):
    pass


# ROUTE NETLIST

@dataclass(frozen=True)
class Unit:
    name: str
    collector: str
    base: str
    emitter: str
    emitters: int


def read_netlist(path) -> tuple[str, list[str], list[str]]:
    """Cell name, ports and body lines of the one subcircuit in a route netlist."""
    path = Path(path)
    if not path.is_file():
        raise FeedError(f"no route netlist {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FeedError(f"cannot read {path}: {error}") from None
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise FeedError(f"{path}: a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1 or not heads[0] < ends[0]:
        raise FeedError(f"{path}: expected one .subckt and its .ends")
    head = lines[heads[0]].split()
    if len(head) < 3:
        raise FeedError(f"{path}: the .subckt line names no ports")
    outside = [line for index, line in enumerate(lines) if index < heads[0] or index > ends[0]]
    if any(line.lower() != ".end" for line in outside):
        raise FeedError(f"{path}: lines outside the subcircuit")
    return head[1], head[2:], lines[heads[0] + 1:ends[0]]


def read_units(body: list[str], path="the route netlist") -> list[Unit]:
    """Every npn13G2 instance with its pin nodes; a line that names npn13G2 and does not parse fails."""
    units = []
    for line in body:
        words = line.split()
        if not any(word.lower() == "npn13g2" for word in words):
            continue
        match = re.fullmatch(r"(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+npn13G2\s+Nx=(\d+)", line, re.IGNORECASE)
        if not match:
            raise FeedError(f"{path}: cannot read the npn13G2 line {line!r}")
        name, collector, base, emitter, _, nx = match.groups()
        units.append(Unit(name, collector, base, emitter, int(nx)))
    if not units:
        raise FeedError(f"{path} holds no npn13G2")
    if len({unit.name.lower() for unit in units}) != len(units):
        raise FeedError(f"{path} names an npn13G2 twice")
    return units


def load_limits(path) -> dict[str, float]:
    path = Path(path)
    try:
        table = read_toml(path)
    except DesignError as error:
        raise FeedError(str(error)) from None
    limits = {}
    for figure, key in LIMIT_KEYS.items():
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FeedError(f"{path}: key {key} is no finite number")
        if figure != "harmonic" and value < 1 or value <= 0:
            raise FeedError(f"{path}: key {key} = {value:g} is out of range")
        limits[figure] = float(value)
    return limits


# BENCHES

def band() -> np.ndarray:
    return np.linspace(*BAND_HZ, BAND_POINTS)


def _analysis(points: np.ndarray) -> str:
    return f"ac lin {len(points)} {points[0]:.6g} {points[-1]:.6g}"


def decks(cell: str, ports: list[str], body: list[str], units: list[Unit],
          probed: list[Unit] | None = None) -> dict[str, str]:
    """The two benches of the check, the array's subcircuit flattened into each.

    A zero-volt source in each emitter lead reads that unit's emitter current. In the first bench
    the array is unbiased, as its devices sit with the supply off, and each probed unit in turn
    takes a test current at its collector; in the second it conducts in common base at EMITTER_MA
    an emitter, forced by a DC current out of edc.
    """
    probed = units if probed is None else probed
    if list(ports) != list(PORTS):
        raise FeedError(f"{cell} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    nodes = {word.lower() for line in body for word in line.split()[1:]}
    sensed = []
    for line in body:
        words = line.split()
        unit = next((unit for unit in units if unit.name == words[0]), None)
        if unit is None:
            sensed.append(line)
            continue
        inner = f"feed_sense_{unit.name.lower()}"
        if inner in nodes:
            raise FeedError(f"{cell} already has a node {inner}")
        sensed.append(" ".join([words[0], words[1], words[2], inner, *words[4:]]))
        sensed.append(f"Vsense_{unit.name} {unit.emitter} {inner} dc 0")
    models = (f".lib cornerHBT.lib {CORNER['hbt']}\n.lib cornerRES.lib {CORNER['res']}\n"
              f".lib cornerCAP.lib {CORNER['cap']}\n.temp {CORNER['temp']:g}\n.options tnom={CORNER['temp']:g}\n")
    array = "* ARRAY\n" + "\n".join(sensed) + "\n"
    collectors = " ".join(f"v({unit.collector})" for unit in units)

    # UNBIASED
    probes = "".join(f"Iprobe_{unit.name} 0 {unit.collector} dc 0 ac 0\n" for unit in probed)
    steps = []
    for unit in probed:
        steps.append(f"alter @iprobe_{unit.name.lower()}[acmag]=1")
        for order in HARMONICS:
            steps += [_analysis(order * band()), f"wrdata z_{unit.name.lower()}_{order}.txt v({unit.collector})"]
        steps.append(f"alter @iprobe_{unit.name.lower()}[acmag]=0")
    steps += ["alter @vport_c[acmag]=1", _analysis(band()), f"wrdata collector.txt {collectors}"]
    unbiased = (f"feed check of {cell}, unbiased\n{models}{array}* BENCH\n"
                "Vport_c c 0 dc 0 ac 0\nVport_b b 0 dc 0\nVport_erf erf 0 dc 0\nVport_edc edc 0 dc 0\n"
                f"{probes}.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
                + "\n".join(steps) + "\n.endc\n.end\n")

    # IN COMMON BASE
    emitters = sum(unit.emitters for unit in units)
    currents = " ".join(f"i(vsense_{unit.name.lower()})" for unit in units)
    biased = (f"feed check of {cell}, in common base\n{models}{array}* BENCH\n"
              f"Vport_c c 0 dc {SUPPLY_V:g}\nVport_b b 0 dc 0\nVport_erf erf 0 dc 0 ac 1\n"
              f"Iport_edc edc 0 dc {emitters * EMITTER_MA:g}m\n"
              ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nop\n"
              f"let supply_ma = -i(vport_c) * 1000\nprint supply_ma\n{_analysis(band())}\n"
              f"wrdata emitter.txt {currents}\n.endc\n.end\n")
    return {"unbiased": unbiased, "biased": biased}


# RESULTS

def read_wrdata(path, vectors: list[str], points: np.ndarray) -> np.ndarray:
    """Complex columns of a wrdata file, one a vector, each row on the expected frequency."""
    path = Path(path)
    if not path.is_file():
        raise FeedError(f"ngspice wrote no {path.name}")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not rows:
        raise FeedError(f"{path.name} is empty")
    header = [word.lower() for word in rows[0]]
    expected = ["frequency"] + [name for vector in vectors for name in (vector.lower(), vector.lower())]
    if header != expected:
        raise FeedError(f"{path.name} holds {' '.join(rows[0])}, not the vectors asked for")
    try:
        values = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise FeedError(f"{path.name} holds a value that is no number") from None
    if values.ndim != 2 or values.shape != (len(points), len(expected)):
        raise FeedError(f"{path.name} has {len(rows) - 1} rows of {len(rows[1]) if len(rows) > 1 else 0} "
                        f"columns, not {len(points)} of {len(expected)}")
    if not np.all(np.isfinite(values)):
        raise FeedError(f"{path.name} holds nan or inf")
    if not np.allclose(values[:, 0], points, rtol=0, atol=TOLERANCE_HZ):
        raise FeedError(f"{path.name} is not on the frequencies asked for")
    return values[:, 1::2] + 1j * values[:, 2::2]


@dataclass
class Worst:
    value: float
    unit: str
    hz: float


def largest(values: np.ndarray, names: list[str], frequency: np.ndarray) -> Worst:
    """Largest magnitude over units (columns) and frequencies (rows)."""
    magnitude = np.abs(np.asarray(values))
    if magnitude.shape != (len(frequency), len(names)) or magnitude.size == 0:
        raise FeedError(f"{magnitude.shape} values against {len(frequency)} frequencies and {len(names)} units")
    if not np.all(np.isfinite(magnitude)):
        raise FeedError("a value is nan or inf")
    row, column = np.unravel_index(int(np.argmax(magnitude)), magnitude.shape)
    return Worst(float(magnitude[row, column]), names[column], float(frequency[row]))


def spread(values: np.ndarray, names: list[str], frequency: np.ndarray) -> tuple[Worst, str]:
    """Largest over smallest magnitude across the units, at the frequency where it is greatest;
    returns it with the largest unit, and the smallest unit's name."""
    magnitude = np.abs(np.asarray(values))
    if magnitude.shape != (len(frequency), len(names)) or len(names) < 2:
        raise FeedError(f"{magnitude.shape} values against {len(frequency)} frequencies and {len(names)} units")
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise FeedError("a unit's value is zero, nan or inf, so no spread can be taken")
    ratio = magnitude.max(axis=1) / magnitude.min(axis=1)
    row = int(np.argmax(ratio))
    return (Worst(float(ratio[row]), names[int(np.argmax(magnitude[row]))], float(frequency[row])),
            names[int(np.argmin(magnitude[row]))])


@dataclass
class Result:
    cell: str
    units: list[str]
    harmonic: dict[int, Worst]
    per_unit: np.ndarray  # ohm, each unit's largest |Z| in each harmonic band
    carrier: np.ndarray  # ohm, each unit's |Z| at each harmonic of the carrier
    collector: tuple[Worst, str]
    emitter: tuple[Worst, str]
    supply_ma: float
    shares: np.ndarray  # each unit's |Vc| and |Ie| over their means, at the frequency of each spread


def verdicts(result: Result, limits: dict[str, float]) -> list[str]:
    """The limits a result misses, empty when it meets all three."""
    failures = []
    for worst in result.harmonic.values():
        if not worst.value <= limits["harmonic"]:
            failures.append(f"{worst.value:.2f} ohm at {worst.unit}, {worst.hz / 1e9:g} GHz, over the "
                            f"{limits['harmonic']:g} ohm harmonic limit")
    for figure, what in (("collector", "collector voltage"), ("emitter", "emitter current")):
        value, smallest = getattr(result, figure)
        if not value.value <= limits[figure]:
            failures.append(f"{what} spread {value.value:.3f} ({value.unit} over {smallest} at "
                            f"{value.hz / 1e9:g} GHz), over the limit of {limits[figure]:g}")
    return failures


# RUN

def ngspice(folder: Path, deck: str) -> str:
    log = folder / f"{Path(deck).stem}.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                                env={**os.environ, "PDK": kit.KIT})
    except FileNotFoundError:
        raise FeedError("ngspice is not on PATH") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0 or re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE):
        raise FeedError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")
    return result.stdout


def run(netlist, folder) -> Result:
    cell, ports, body = read_netlist(netlist)
    units = read_units(body, netlist)
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    try:
        shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    except kit.KitError as error:
        raise FeedError(str(error)) from None
    for name, text in decks(cell, ports, body, units).items():
        (folder / f"{name}.sp").write_text(text)

    ngspice(folder, "unbiased.sp")
    output = ngspice(folder, "biased.sp")
    supply = re.findall(r"^supply_ma\s*=\s*(\S+)", output, re.MULTILINE)
    try:
        supply_ma = float(supply[0]) if len(supply) == 1 else math.nan
    except ValueError:
        supply_ma = math.nan
    # The collector may carry a little more than the forced emitter current, since at 1.5 V the
    # collector-base junction's avalanche current leaves through the base.
    forced = sum(unit.emitters for unit in units) * EMITTER_MA
    if not abs(supply_ma - forced) <= BIAS_TOLERANCE * forced:
        raise FeedError(f"the biased bench draws {supply_ma} mA at the collector, not within "
                        f"{100 * BIAS_TOLERANCE:g} % of the {forced:g} mA forced out of the emitters")
    return measure(folder, cell, units, supply_ma)


def measure(folder: Path, cell: str, units: list[Unit], supply_ma: float) -> Result:
    names = [unit.name for unit in units]
    harmonic, per_unit, carrier = {}, [], []
    at_carrier = int(np.argmin(np.abs(band() - CARRIER_HZ)))
    for order in HARMONICS:
        values = np.column_stack([read_wrdata(folder / f"z_{unit.name.lower()}_{order}.txt",
                                              [f"v({unit.collector})"], order * band())[:, 0] for unit in units])
        harmonic[order] = largest(values, names, order * band())
        per_unit.append(np.abs(values).max(axis=0))
        carrier.append(np.abs(values[at_carrier]))
    collector = read_wrdata(folder / "collector.txt", [f"v({unit.collector})" for unit in units], band())
    emitter = read_wrdata(folder / "emitter.txt", [f"i(vsense_{unit.name.lower()})" for unit in units], band())
    spreads = [spread(values, names, band()) for values in (collector, emitter)]
    shares = []
    for values, (worst, _) in zip((collector, emitter), spreads):
        row = np.abs(values[int(np.argmin(np.abs(band() - worst.hz)))])
        shares.append(row / row.mean())
    return Result(cell, names, harmonic, np.array(per_unit).T, np.array(carrier).T, *spreads, supply_ma,
                  np.array(shares).T)


def report(result: Result, limits: dict[str, float]) -> list[str]:
    carrier = " ".join(f"{order * CARRIER_HZ / 1e9:g} GHz".rjust(8) for order in HARMONICS)
    orders = " ".join(f"{order}f0 max".rjust(8) for order in HARMONICS)
    lines = [f"feed: {result.cell}, |Z| in ohm at each unit's collector, pin c shorted, devices unbiased, at the "
             f"harmonics of {CARRIER_HZ / 1e9:g} GHz and largest over each harmonic band of {BAND_HZ[0] / 1e9:g} "
             f"to {BAND_HZ[1] / 1e9:g} GHz; each unit's |Vc| and |Ie| over their means where their spreads are "
             "greatest",
             f"feed: unit  {carrier} {orders}  {'Vc share':>8} {'Ie share':>8}"]
    for name, near, row, shares in zip(result.units, result.carrier, result.per_unit, result.shares):
        lines.append(f"feed: {name:<5} " + " ".join(f"{value:>8.2f}" for value in (*near, *row))
                     + "  " + " ".join(f"{value:>8.4f}" for value in shares))
    for order, worst in result.harmonic.items():
        lines.append(f"feed: {order}f0 largest {worst.value:.2f} ohm at {worst.unit}, {worst.hz / 1e9:g} GHz")
    for figure, what in (("collector", "collector voltage, pin c driven, unbiased"),
                         ("emitter", f"emitter current, erf driven, {EMITTER_MA:g} mA an emitter in common base")):
        value, smallest = getattr(result, figure)
        lines.append(f"feed: {what}: spread {value.value:.4f}, {value.unit} over {smallest} at "
                     f"{value.hz / 1e9:g} GHz")
    lines.append(f"feed: limits {limits['harmonic']:g} ohm, {limits['collector']:g} and {limits['emitter']:g}")
    failures = verdicts(result, limits)
    lines += [f"feed: {failure}" for failure in failures]
    lines.append(f"feed: {result.cell} {'FAIL' if failures else 'PASS'}")
    return lines


# COMMAND LINE

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m phenix_tiles.feed_check",
        description="Hold the collector and emitter feeds of a power array to its design file's limits.")
    parser.add_argument("netlist", help="route netlist of the array")
    parser.add_argument("design", help="design file with the feed limits")
    parser.add_argument("--out", required=True, help="run folder, emptied first")
    args = parser.parse_args(argv)

    try:
        limits = load_limits(args.design)
        result = run(args.netlist, args.out)
        lines = report(result, limits)
    except FeedError as error:
        print(f"feed: {error}")
        return 1
    except Exception as error:  # a crash must fail the run, never pass it
        print(f"feed: check crashed on {args.netlist}: {type(error).__name__}: {error}")
        return 1
    print("\n".join(lines))
    (Path(args.out) / "feed.txt").write_text("\n".join(lines) + "\n")
    return 0 if lines[-1].endswith("PASS") else 1


if __name__ == "__main__":
    sys.exit(main())
