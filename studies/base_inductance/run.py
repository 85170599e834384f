import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from itertools import repeat
from pathlib import Path

import klayout.db as db
import numpy as np
import skrf

from phenix_tiles import kit, twoport
from phenix_tiles.corners import Corner, CornerError, read_corners as corners_of

ROOT = Path(__file__).resolve().parents[2]
STUDY = Path(__file__).resolve().parent
RUNS = ROOT / "build" / "studies" / "base_inductance"
KIT = "ihp-sg13g2"
DESIGNS = ("cells/hbt_array/hbt_array_8.toml", "cells/hbt_array/hbt_array_24.toml")

LB_PH = (0, 10, 25, 50, 100)
BAND_HZ = (1e9, 60e9)
CARRIER_HZ = 28e9
GRID_TOLERANCE_HZ = 1e6

METAL2 = (10, 0)
METAL2_TEXT = (10, 25)
METAL2_THICKNESS_UM = 0.49
TRUNK_ASPECT = 20  # long side over width, where a unit's base landing stays under 10

# STAGE BENCH
STAGE_DECK = STUDY / "cb_stage_fed.sp"
STAGE_DESIGNS = ("cells/hbt_array/hbt_array_24.toml", "cells/hbt_array/hbt_array_28.toml",
                 "cells/rppd_bias/rppd_bias_damp.toml", "cells/spiral/spiral_300p.toml",
                 "cells/spiral/spiral_600p.toml")
STAGES = {"hbt_array_24": 24, "hbt_array_28": 28}  # cell and its emitters
SPIRALS = ("spiral_300p", "spiral_600p")
FEEDS = ("schematic/rppd_bias_damp.spice", "extracted/spiral_300p.spice", "extracted/spiral_600p.spice")
INDUCTOR_MODEL = ROOT / "models" / "inductor2.spice"
LIMITS = ROOT / "signoff" / "tiles.limits.toml"
CORNERS = ("typical", "slow_hot", "fast_cold")
EMITTER_MA = 0.4
PORT_OHM = (50.0, 35.0)  # erf, and the stage's Ropt at c
VREF_BRACKET = (0.7, 1.1)
BIAS_STEPS = 16  # 6 uV, a few uA of collector current
BIAS_TOLERANCE = 1e-3  # relative, on the collector current
FALLBACK_RPPD_UM = (50.0, 0.5)  # w and l of the rppd in series with each bypass, about 4 ohm
SCHEMATIC, ROUTE = "schematic", "route"  # also the build folders of the two netlists
ROUTE_ALL, ROUTE_NONE, FALLBACK = "route, every mutual", "route, no mutual", "route, rppd in bypass"
MUTUAL_ALL = RUNS / "mutual_all"  # route netlist of hbt_array_24 with every mutual term
MUTUAL_NONE = RUNS / "mutual_none"  # and with none


class StudyError(RuntimeError):
    pass


# STABILITY

def checked(s) -> np.ndarray:
    if s is None:
        raise StudyError("no S-parameters given")
    s = np.asarray(s, dtype=complex)
    if s.ndim < 2 or s.shape[-2:] != (2, 2) or s.size == 0:
        raise StudyError(f"S-parameters of shape {s.shape} are not 2 x 2 matrices")
    if not np.all(np.isfinite(s)):
        raise StudyError("S-parameters hold nan or inf")
    return s


def delta(s) -> np.ndarray:
    return twoport.delta(checked(s))


def rollett(s) -> np.ndarray:
    return twoport.rollett(checked(s))


def least(frequency, values) -> tuple[float, float]:
    """Smallest value and the frequency where it occurs."""
    if frequency is None or values is None:
        raise StudyError("no values given")
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.size == 0 or values.shape != frequency.shape:
        raise StudyError(f"{values.size} values against {frequency.size} frequencies")
    if np.isnan(values).any() or np.isnan(frequency).any():
        raise StudyError("values hold nan")
    index = int(np.argmin(values))
    return float(values[index]), float(frequency[index])


# TOUCHSTONE

def read_network(path: Path, port_ohm: tuple[float, float] | None = None) -> skrf.Network:
    """Touchstone file of the bench; port_ohm replaces the single reference that wrs2p writes."""
    if not path.is_file():
        raise StudyError(f"{path.name} was not written")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise StudyError(f"{path.name} is not a Touchstone file: {type(error).__name__}: {error}") from None
    if network.nports != 2:
        raise StudyError(f"{path.name} has {network.nports} ports")
    if network.f[0] > BAND_HZ[0] + GRID_TOLERANCE_HZ or network.f[-1] < BAND_HZ[1] - GRID_TOLERANCE_HZ:
        raise StudyError(f"{path.name} does not span 1 to 60 GHz")
    if not np.all(np.isfinite(network.s)):
        raise StudyError(f"{path.name} holds nan or inf")
    if port_ohm is not None:
        network.z0 = np.array(port_ohm, dtype=float)
    return network


def at_frequency(network: skrf.Network, hz: float) -> np.ndarray:
    index = np.flatnonzero(np.isclose(network.f, hz, rtol=0, atol=GRID_TOLERANCE_HZ))
    if index.size == 0:
        raise StudyError(f"{hz / 1e9:g} GHz is not on the frequency grid")
    return network.s[index[0]]


def figures(network: skrf.Network) -> dict:
    band = (network.f >= BAND_HZ[0] - GRID_TOLERANCE_HZ) & (network.f <= BAND_HZ[1] + GRID_TOLERANCE_HZ)
    s = network.s[band]
    k_min, k_at = least(network.f[band], rollett(s))
    carrier = at_frequency(network, CARRIER_HZ)
    result = {
        "k_min": k_min,
        "k_at_ghz": k_at / 1e9,
        "delta_max": float(np.max(abs(delta(s)))),
        "k_carrier": float(rollett(carrier)),
        "s21_db": float(20 * np.log10(abs(carrier[1, 0]))),
        "s11": float(abs(carrier[0, 0])),
        "s22": float(abs(carrier[1, 1])),
    }
    bad = [name for name, value in result.items() if not math.isfinite(value)]
    if bad:
        raise StudyError(f"figures {', '.join(bad)} are not finite")
    return result


# SIMULATION

def tool(arguments: list[str], what: str) -> None:
    """One of the project's commands, run from the repository root."""
    result = subprocess.run([sys.executable, "-m", *arguments], cwd=ROOT, env=dict(os.environ, PDK=KIT),
                            capture_output=True, text=True)
    if result.returncode != 0:
        last = (result.stderr.strip() or result.stdout.strip()).splitlines()[-1:] or [f"exit {result.returncode}"]
        raise StudyError(f"{what} failed: {last[0]}")


def build_cells() -> Path:
    tool(["phenix_tiles.build", *DESIGNS, "--out", "build"], "cell build")
    return ROOT / "build"


def spiceinit() -> Path:
    try:
        return Path(kit.spiceinit(KIT))
    except kit.KitError as error:
        raise StudyError(str(error)) from None


def shown(path: Path) -> Path:
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def ngspice(folder: Path, deck: str, log_name: str, what: str) -> str:
    """Batch run of one deck in its folder; returns the log, which must show no error."""
    log = folder / log_name
    try:
        with log.open("w") as stream:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=dict(os.environ, PDK=KIT),
                                    stdout=stream, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise StudyError("ngspice is not installed") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise StudyError(f"ngspice failed for {what} (exit {result.returncode}), see {shown(log)}")
    return text


def printed(text: str, names: tuple[str, ...], log: Path) -> dict[str, float]:
    """Values that the deck's print line wrote into the log, each required and finite."""
    values = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
        try:
            values[name] = float(match.group(1)) if match else math.nan
        except ValueError:
            values[name] = math.nan
        if not math.isfinite(values[name]):
            raise StudyError(f"no {name} in {shown(log)}")
    return values


def simulate(lb_ph: int, netlist: Path, init: Path) -> tuple[Path, float]:
    folder = RUNS / f"lb_{lb_ph}ph"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    deck, count = re.subn(r"^\.param lb=\S+", f".param lb={lb_ph}p", (STUDY / "cb_stage.sp").read_text(),
                          flags=re.MULTILINE)
    if count != 1:
        raise StudyError("cb_stage.sp does not hold exactly one .param lb line")
    (folder / "cb_stage.sp").write_text(deck)
    shutil.copy(netlist, folder / netlist.name)
    shutil.copy(init, folder / ".spiceinit")

    text = ngspice(folder, "cb_stage.sp", "ngspice.log", f"lb = {lb_ph} pH")
    return folder / "cb_stage.s2p", printed(text, ("collector_ma",), folder / "ngspice.log")["collector_ma"]


# BASE ROUTE

def bar_inductance_ph(length_um: float, width_um: float, thickness_um: float = METAL2_THICKNESS_UM) -> float:
    """Partial self-inductance of a straight rectangular bar, Grover and Rosa."""
    length = length_um / 1000
    section = (width_um + thickness_um) / 1000
    return 1000 * 0.2 * length * (math.log(2 * length / section) + 0.5 + section / (3 * length))


def base_route(gds: Path) -> list[tuple[str, int, float, float]]:
    """Metal2 pieces of net b from the port to the farthest row, as (route, pieces, length, mean width)."""
    if not gds.is_file():
        raise StudyError(f"{gds.name} was not built")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    ports = [shape.dtext for shape in top.shapes(layout.layer(*METAL2_TEXT)).each()
             if shape.is_text() and shape.text_string == "b"]
    if len(ports) != 1:
        raise StudyError(f"{gds.name} has {len(ports)} Metal2 labels b")
    port = ports[0]

    # net b on Metal2
    metal2 = layout.layer(*METAL2)
    probe = db.DBox(port.x - 0.01, port.y - 0.01, port.x + 0.01, port.y + 0.01).to_itype(layout.dbu)
    net = db.Region(top.begin_shapes_rec(metal2)).merged().interacting(db.Region(probe))
    if net.is_empty():
        raise StudyError(f"{gds.name}: no Metal2 under the label b")
    boxes = [shape.dbbox() for shape in top.shapes(metal2).each() if shape.is_box()]
    boxes = [box for box in boxes if (db.Region(box.to_itype(layout.dbu)) - net).is_empty()]

    # spine and row trunks
    spine = [box for box in boxes if box.height() > box.width() and abs(box.center().x - port.x) < 0.01]
    trunks = {}
    for box in boxes:
        if box.width() >= TRUNK_ASPECT * box.height():
            trunks.setdefault(round(box.center().y, 2), []).append(box)
    if not spine or not trunks:
        raise StudyError(f"{gds.name}: no b spine or row trunk on Metal2")
    far = max(trunks, key=lambda y: abs(y - port.y))

    # Router pieces overrun each end by half their width, so the centreline is the long side less the width.
    routes = []
    for name, pieces in (("spine, port to far row", spine), ("far row, spine to last unit", trunks[far])):
        lengths = [max(box.width(), box.height()) - min(box.width(), box.height()) for box in pieces]
        widths = [min(box.width(), box.height()) for box in pieces]
        length = sum(lengths)
        routes.append((name, len(pieces), length, sum(l * w for l, w in zip(lengths, widths)) / length))
    return routes


# STAGE CORNERS

def read_corners(path: Path = LIMITS) -> dict[str, Corner]:
    try:
        return corners_of(path, CORNERS)
    except CornerError as error:
        raise StudyError(str(error)) from None


# BIAS SEARCH

def search_bias(current, target: float, low: float, high: float, steps: int = BIAS_STEPS) -> tuple[float, float]:
    """Source voltage whose current is the target, by bisection of a rising current; returns (V, current)."""
    if steps < 1 or not low < high:
        raise StudyError(f"bias search over {low:g} to {high:g} V in {steps} steps")
    at_low, at_high = current(low), current(high)
    if not (math.isfinite(at_low) and math.isfinite(at_high) and at_low <= target <= at_high):
        raise StudyError(f"target {target:g} lies outside {at_low:g} to {at_high:g}, "
                         f"the currents at {low:g} and {high:g} V")
    for _ in range(steps):
        middle = (low + high) / 2
        if current(middle) < target:
            low = middle
        else:
            high = middle
    volts = (low + high) / 2
    found = current(volts)
    if not abs(found - target) <= BIAS_TOLERANCE * abs(target):
        raise StudyError(f"bias search ended at {found:g} for a target of {target:g} after {steps} steps")
    return volts, found


# VERDICT

def regenerative(s) -> bool:
    """Whether the loop regenerates at one frequency: K negative or |S22| over 1."""
    s = checked(s)
    if s.shape != (2, 2):
        raise StudyError(f"a verdict needs one 2 x 2 matrix, not {s.shape}")
    return bool(rollett(s) < 0 or abs(s[1, 1]) > 1)


# BYPASS FALLBACK

def node_net(node: str) -> str:
    """Net of a route netlist node, whose route nodes are the net's name and a number."""
    return re.sub(r"_\d+$", "", node)


def with_bypass_rppd(text: str, w_um: float, l_um: float) -> str:
    """Copy of an array netlist with an rppd between each bypass MIM and its base."""
    lines, count = [], 0
    for line in text.splitlines():
        match = re.fullmatch(r"(X\S+)\s+(\S+)\s+(\S+)\s+(cap_cmim\s.*)", line.strip(), re.IGNORECASE)
        if match and {node_net(match.group(2)), node_net(match.group(3))} == {"b", "gnd"}:
            count += 1
            name, top, bottom, rest = match.groups()
            inner = f"bypass_rppd{count}"
            base = top if node_net(top) == "b" else bottom
            top, bottom = (inner, bottom) if base == top else (top, inner)
            lines.append(f"{name} {top} {bottom} {rest}")
            lines.append(f"XRbypass{count} {inner} {base} gnd rppd w={w_um:g}e-6 l={l_um:g}e-6 m=1 b=0")
        else:
            lines.append(line)
    units = len(re.findall(r"^X\S+\s.*\bnpn13G2\b", text, re.MULTILINE | re.IGNORECASE))
    if count == 0 or count != units:
        raise StudyError(f"{count} bypass MIMs between b and gnd against {units} npn13G2 units")
    return "\n".join(lines) + "\n"


# STAGE BENCH

@dataclass(frozen=True)
class Case:
    cell: str
    corner: Corner
    netlist: str  # SCHEMATIC, ROUTE, ROUTE_ALL, ROUTE_NONE or FALLBACK
    path: Path

    @property
    def label(self) -> str:
        return f"{self.cell} {self.corner.name} {self.netlist}"

    @property
    def folder(self) -> str:
        return f"{self.cell}_{self.corner.name}_{re.sub(r'[^a-z0-9]+', '_', self.netlist)}"


def rewrite(text: str, pattern: str, line: str, what: str) -> str:
    text, count = re.subn(pattern, line, text, flags=re.MULTILINE)
    if count != 1:
        raise StudyError(f"the stage deck does not hold exactly one {what}")
    return text


def stage_deck(template: str, case: Case) -> str:
    corner = case.corner
    for library, section in (("HBT", corner.hbt), ("RES", corner.res), ("CAP", corner.cap)):
        template = rewrite(template, rf"^\.lib corner{library}\.lib \S+$", f".lib corner{library}.lib {section}",
                           f"corner{library}.lib line")
    template = rewrite(template, r"^\.temp \S+$", f".temp {corner.temp:g}", ".temp line")
    template = rewrite(template, r"^(Vsupply supply 0 dc )\S+", rf"\g<1>{corner.vdd:g}", "Vsupply line")
    template = rewrite(template, r"^\.include hbt_array_\S+$", f".include {case.cell}.spice", "array include")
    return rewrite(template, r"^(X1 c b erf edc 0 )\S+$", rf"\g<1>{case.cell}", "array instance")


def with_vref(deck: str, volts: float) -> str:
    return rewrite(deck, r"^\.param vref=\S+", f".param vref={volts:.9f}", ".param vref line")


def operating_point_only(deck: str) -> str:
    return rewrite(deck, r"^\* SMALL SIGNAL\n(?:.*\n)*?(?=\.endc$)", "", "SMALL SIGNAL block")


OPERATING_POINT = ("collector_ma", "base_ma", "base_mv", "edc_mv")


def run_case(case: Case, support: tuple[Path, ...], runs: Path = RUNS / "stage",
             template: Path = STAGE_DECK) -> dict:
    """Bias search and sp run of one array, corner and netlist in a folder of its own."""
    if not case.path.is_file():
        raise StudyError(f"{case.label}: no netlist {shown(case.path)}")
    for path in (*support, template):
        if not path.is_file():
            raise StudyError(f"{case.label}: no {shown(path)}")
    folder = runs / case.folder
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    netlist = case.path.read_text()
    if case.netlist == FALLBACK:
        netlist = with_bypass_rppd(netlist, *FALLBACK_RPPD_UM)
    (folder / f"{case.cell}.spice").write_text(netlist)
    init, *includes = support
    shutil.copy(init, folder / ".spiceinit")
    for path in includes:
        shutil.copy(path, folder / path.name)
    deck = stage_deck(template.read_text(), case)

    def collector_ma(volts: float) -> float:
        (folder / "bias.sp").write_text(with_vref(operating_point_only(deck), volts))
        text = ngspice(folder, "bias.sp", "bias.log", f"{case.label} at {volts:.6f} V")
        return printed(text, ("collector_ma",), folder / "bias.log")["collector_ma"]

    target = STAGES[case.cell] * EMITTER_MA
    volts, searched_ma = search_bias(collector_ma, target, *VREF_BRACKET)

    (folder / "cb_stage_fed.sp").write_text(with_vref(deck, volts))
    log = folder / "ngspice.log"
    point = printed(ngspice(folder, "cb_stage_fed.sp", log.name, case.label), OPERATING_POINT, log)
    if abs(point["collector_ma"] - searched_ma) > BIAS_TOLERANCE * target:
        raise StudyError(f"{case.label}: the sp run's operating point has {point['collector_ma']:g} mA, "
                         f"the bias search {searched_ma:g} mA")
    network = read_network(folder / "cb_stage_fed.s2p", PORT_OHM)
    carrier = at_frequency(network, CARRIER_HZ)
    renormalised = network.copy()
    renormalised.renormalize(PORT_OHM[0])
    return {**figures(network), **point, "vref": volts, "searched_ma": searched_ma,
            "regenerative": regenerative(carrier), "carrier": carrier,
            "k_carrier_50": float(rollett(at_frequency(renormalised, CARRIER_HZ)))}


def run_cases(cases: list[Case], support: tuple[Path, ...]) -> list[dict]:
    if not cases:
        return []
    with ProcessPoolExecutor(max_workers=min(os.cpu_count() or 1, len(cases))) as pool:
        return list(pool.map(run_case, cases, repeat(support)))


def build_stage() -> Path:
    build = ROOT / "build"
    tool(["phenix_tiles.build", *STAGE_DESIGNS, "--out", "build"], "cell build")
    tool(["phenix_tiles.extract", *SPIRALS, "--build", "build"], "spiral extraction")
    for cell in STAGES:
        tool(["phenix_tiles.route", f"build/gds/{cell}.gds", f"build/schematic/{cell}.spice", "--out", "build/route"],
             f"route netlist of {cell}")
    tool(["phenix_tiles.route", "build/gds/hbt_array_24.gds", "build/schematic/hbt_array_24.spice",
          "--out", str(MUTUAL_ALL), "--mutual", "all"], "route netlist of hbt_array_24 with every mutual term")
    tool(["phenix_tiles.route", "build/gds/hbt_array_24.gds", "build/schematic/hbt_array_24.spice",
          "--out", str(MUTUAL_NONE), "--mutual", "none"], "route netlist of hbt_array_24 with no mutual term")
    return build


# REPORT

def stage_row(case: Case, row: dict) -> str:
    verdict = "regenerative" if row["regenerative"] else "not regenerative"
    return (f"{case.cell:<13} {case.corner.name:<10} {case.netlist:<22} {row['vref']:>6.4f} "
            f"{row['collector_ma']:>6.2f} {row['k_min']:>7.3f} {row['k_at_ghz']:>7.1f} {row['delta_max']:>12.3f} "
            f"{row['k_carrier']:>7.3f} {row['s21_db']:>7.2f} {row['s11']:>6.3f} {row['s22']:>6.3f}  {verdict}")


def stage_study() -> int:
    try:
        init = spiceinit()
        corners = read_corners()
        build = build_stage()
        support = (init, *(build / feed for feed in FEEDS), INDUCTOR_MODEL)
        cases = []
        for cell in STAGES:
            for name in CORNERS:
                cases += [Case(cell, corners[name], netlist, build / netlist / f"{cell}.spice")
                          for netlist in (SCHEMATIC, ROUTE)]
                if (cell, name) == ("hbt_array_24", "typical"):
                    cases.append(Case(cell, corners[name], ROUTE_ALL, MUTUAL_ALL / f"{cell}.spice"))
                    cases.append(Case(cell, corners[name], ROUTE_NONE, MUTUAL_NONE / f"{cell}.spice"))
        rows = run_cases(cases, support)
        fallbacks = [replace(case, netlist=FALLBACK) for case, row in zip(cases, rows)
                     if case.netlist == ROUTE and row["regenerative"]]
        fallback_rows = dict(zip(fallbacks, run_cases(fallbacks, support)))
    except StudyError as error:
        print(f"base_inductance: {error}", file=sys.stderr)
        return 1
    results = dict(zip(cases, rows))

    print(f"Arrays in common base at {EMITTER_MA} mA an emitter, b fed from an ideal source through rppd_bias_damp, "
          f"port 1 {PORT_OHM[0]:g} ohm at erf, port 2 {PORT_OHM[1]:g} ohm at c")
    print(f"{'cell':<13} {'corner':<10} {'netlist':<22} {'Vref V':>6} {'Ic mA':>6} {'K min':>7} {'at GHz':>7} "
          f"{'|delta| max':>12} {'K':>7} {'S21 dB':>7} {'|S11|':>6} {'|S22|':>6}  at 28 GHz")
    for case, row in results.items():
        print(stage_row(case, row))
        fallback = replace(case, netlist=FALLBACK)
        if fallback in fallback_rows:
            cost = row["s21_db"] - fallback_rows[fallback]["s21_db"]
            print(stage_row(fallback, fallback_rows[fallback]) + f", S21 {cost:.2f} dB lower")
    print("K min and |delta| max over 1 to 60 GHz, K to |S22| at 28 GHz; regenerative where K < 0 or |S22| > 1 there")
    if fallback_rows:
        w_um, l_um = FALLBACK_RPPD_UM
        print(f"rppd in bypass: w = {w_um:g} um, l = {l_um:g} um in series with each bypass MIM")

    reference = Case("hbt_array_24", corners["typical"], ROUTE, build / ROUTE / "hbt_array_24.spice")
    row = results[reference]
    print()
    print(f"{reference.label}: bias search {row['searched_ma']:.4f} mA at Vref = {row['vref']:.6f} V, "
          f"op of the sp run {row['collector_ma']:.4f} mA, base {row['base_ma']:.5f} mA at {row['base_mv']:.3f} mV, "
          f"edc at {row['edc_mv']:.3f} mV")
    s = row["carrier"]
    print(f"{reference.label} at 28 GHz, port 1 {PORT_OHM[0]:g} ohm, port 2 {PORT_OHM[1]:g} ohm: "
          + ", ".join(f"S{i + 1}{j + 1} = {s[i, j].real:+.5f}{s[i, j].imag:+.5f}j" for i in range(2) for j in range(2)))
    print(f"{reference.label}: K at 28 GHz {row['k_carrier']:.5f}, "
          f"{row['k_carrier_50']:.5f} with both ports renormalised to {PORT_OHM[0]:g} ohm")
    every = results[replace(reference, netlist=ROUTE_ALL, path=MUTUAL_ALL / "hbt_array_24.spice")]
    print(f"{reference.label}, every mutual term against the kept ones at 28 GHz: "
          f"K {every['k_carrier']:.5f} against {row['k_carrier']:.5f}, "
          f"S21 {every['s21_db']:.4f} against {row['s21_db']:.4f} dB, "
          f"|S22| {every['s22']:.5f} against {row['s22']:.5f}")
    none = results[replace(reference, netlist=ROUTE_NONE, path=MUTUAL_NONE / "hbt_array_24.spice")]
    print(f"{reference.label}, no mutual term against the kept ones: "
          f"K min {none['k_min']:.3f} at {none['k_at_ghz']:.1f} GHz against {row['k_min']:.3f} at "
          f"{row['k_at_ghz']:.1f} GHz, K at 28 GHz {none['k_carrier']:.5f} against {row['k_carrier']:.5f}, "
          f"S21 {none['s21_db']:.4f} against {row['s21_db']:.4f} dB")
    return 0


def lumped_study() -> int:
    try:
        init = spiceinit()
        build = build_cells()
        rows = []
        for lb_ph in LB_PH:
            touchstone, collector_ma = simulate(lb_ph, build / "schematic" / "hbt_array_8.spice", init)
            rows.append((lb_ph, collector_ma, figures(read_network(touchstone))))
        routes = base_route(build / "gds" / "hbt_array_24.gds")
    except StudyError as error:
        print(f"base_inductance: {error}", file=sys.stderr)
        return 1

    print("hbt_array_8 in common base, typical models, 27 C, ports 50 ohm")
    print(f"{'lb pH':>6} {'Ic mA':>6} {'K min':>7} {'at GHz':>7} {'|delta| max':>12} "
          f"{'K':>7} {'S21 dB':>7} {'|S11|':>6} {'|S22|':>6}")
    for lb_ph, collector_ma, row in rows:
        print(f"{lb_ph:>6} {collector_ma:>6.2f} {row['k_min']:>7.3f} {row['k_at_ghz']:>7.1f} "
              f"{row['delta_max']:>12.3f} {row['k_carrier']:>7.3f} {row['s21_db']:>7.2f} "
              f"{row['s11']:>6.3f} {row['s22']:>6.3f}")
    print("K min and |delta| max over 1 to 60 GHz, the last four columns at 28 GHz")

    print()
    print(f"hbt_array_24 base route on Metal2, {METAL2_THICKNESS_UM} um thick")
    print(f"{'route':<28} {'pieces':>6} {'length um':>10} {'width um':>9} {'L pH':>6}")
    total_length = total_inductance = 0.0
    for name, pieces, length, width in routes:
        inductance = bar_inductance_ph(length, width)
        total_length += length
        total_inductance += inductance
        print(f"{name:<28} {pieces:>6} {length:>10.1f} {width:>9.2f} {inductance:>6.0f}")
    # The spine and the row trunk cross at a right angle, so their mutual inductance is zero.
    print(f"{'port to last unit':<28} {sum(r[1] for r in routes):>6} {total_length:>10.1f} "
          f"{'':>9} {total_inductance:>6.0f}")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="run.py", description="Base inductance study of the common-base arrays.")
    parser.add_argument("part", nargs="?", choices=("lumped", "route"), default="lumped",
                        help="lumped base inductance on hbt_array_8, or the stage bench on the schematic "
                             "and route netlists of hbt_array_24 and hbt_array_28")
    args = parser.parse_args(argv)
    return stage_study() if args.part == "route" else lumped_study()


if __name__ == "__main__":
    sys.exit(main())
