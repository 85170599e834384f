import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from itertools import repeat
from pathlib import Path

from phenix_tiles import kit, thermal
from phenix_tiles.corners import Corner, CornerError, read_corners as corners_of

ROOT = Path(__file__).resolve().parents[2]
STUDY = Path(__file__).resolve().parent
RUNS = ROOT / "build" / "studies" / "self_heating"
RESULTS = ROOT / "build" / "loadpull"
KIT = "ihp-sg13g2"
DECK = STUDY / "unit.sp"
LIMITS = ROOT / "signoff" / "output_stage.limits.toml"
STAGES = {"main": "hbt_array_24", "aux": "hbt_array_28"}
CORNERS = ("typical", "slow_hot", "fast_cold")
PRINTED = ("collector_ma", "base_ma", "emitter_v", "rise_k")

# BIAS SEARCH
# A first search holds the supply at the unit's Vce. The second starts from its base voltage
# with the supply raised by the emitter's drop across the ballast, so the unit sits at its Vce.
VBASE_BRACKET = (0.7, 1.3)
BIAS_STEPS = 20  # the bracket halved to 0.6 uV
TRIM_SPAN = 0.005  # V either side of the first search's base voltage
TRIM_STEPS = 14  # 0.6 uV again
BIAS_TOLERANCE = 1e-3  # relative, on the collector current
VCE_TOLERANCE = 1e-3  # V

# CHECKS
STEP_K = 1.0  # dtemp of the warm run
OPEN_RISE_K = 1e-6  # the most a run with selft=0 may show at its thermal node
RTH_TOLERANCE = 0.01  # closed-loop rise over power against the card, relative
# The formula's self-only G and the closed loop's must agree within 25 % of the latter, where a
# factor of 2 either way is 50 % or 100 %. The formula holds Vce while the fixed supply lets it
# fall across the ballast as Ic rises, which is worth about 8 %. The closed loop also takes the
# secant over a rise of some 25 K where the formula takes the slope at the corner.
AGREEMENT = 0.25
# The model's rise in result.json may lie a factor of 2 either way of Rth x power, which catches
# a power or a rise in the wrong unit. The load-pull bench's held run lasts five of the model's
# thermal time constants, so the two should agree far closer, and the study prints their ratio.
RISE_FACTOR = 2.0


class StudyError(RuntimeError):
    pass


# CORNERS

def read_corners(path: Path = LIMITS) -> dict[str, Corner]:
    try:
        return corners_of(path, CORNERS)
    except CornerError as error:
        raise StudyError(str(error)) from None


# LOAD-PULL RESULTS

@dataclass(frozen=True)
class Point:
    name: str
    rise_k: float
    ic_ma: float
    vce_v: float
    power_mw: float


@dataclass(frozen=True)
class Result:
    stage: str
    cell: str
    corner: str
    temp_c: float
    units: tuple[Point, ...]


def shown(path: Path) -> Path:
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def result_path(results: Path, stage: str, corner: str) -> Path:
    return results / stage / corner / "result.json"


def _number(entry: dict, key: str, where: str) -> float:
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{where}: {key} is {json.dumps(value)}, not a number")
    return float(value)


def read_result(path: Path, stage: str, corner: Corner) -> Result:
    """The units at saturation of one stage and corner, as the load-pull bench wrote them."""
    if not path.is_file():
        raise StudyError(f"no load-pull result {shown(path)}")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise StudyError(f"{shown(path)} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise StudyError(f"{shown(path)} does not hold one result")

    cell = STAGES.get(stage)
    for key, expected in (("stage", stage), ("cell", cell), ("corner", corner.name)):
        if data.get(key) != expected:
            raise StudyError(f"{shown(path)}: {key} is {json.dumps(data.get(key))}, not {json.dumps(expected)}")
    temp_c = _number(data, "temp_c", str(shown(path)))
    if abs(temp_c - corner.temp) > 1e-6:
        raise StudyError(f"{shown(path)} was run at {temp_c:g} C, the corner {corner.name} at {corner.temp:g} C")

    chosen = data.get("chosen")
    held = chosen.get("held") if isinstance(chosen, dict) else None
    units = held.get("units") if isinstance(held, dict) else None
    if not isinstance(units, list) or not units:
        raise StudyError(f"{shown(path)} holds no chosen units")
    points = []
    for index, entry in enumerate(units):
        where = f"{shown(path)}, unit {index + 1}"
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str) or not entry["name"]:
            raise StudyError(f"{where} has no name")
        point = Point(entry["name"], *(_number(entry, key, where)
                                       for key in ("rise_k", "ic_dc_ma", "vce_dc_v", "power_mw")))
        if point.ic_ma <= 0 or point.vce_v <= 0 or point.power_mw <= 0 or point.rise_k < 0:
            raise StudyError(f"{where} ({point.name}) has a current, Vce or power that is not positive, "
                             "or a negative rise")
        points.append(point)
    names = [point.name for point in points]
    if len(set(names)) != len(names):
        raise StudyError(f"{shown(path)} names a unit twice")
    return Result(stage, cell, corner.name, temp_c, tuple(points))


# ARRAY NETLIST

@dataclass(frozen=True)
class Form:
    nx: int
    ballast_w: str
    ballast_l: str
    units: tuple[str, ...]


def _parameters(text: str) -> dict[str, str]:
    return {key.lower(): value for key, value in re.findall(r"(\w+)=(\S+)", text)}


def read_form(path: Path) -> Form:
    """Emitters and ballast of the units of an array schematic, which must all be alike."""
    if not path.is_file():
        raise StudyError(f"no schematic {shown(path)}")
    text = path.read_text()
    transistors = re.findall(r"^(XQ\d+)\s+\S+\s+\S+\s+(\S+)\s+\S+\s+npn13G2\s+(.*)$", text, re.MULTILINE)
    ballasts = {emitter: _parameters(rest) for emitter, rest in
                re.findall(r"^XR\d+\s+(\S+)\s+\S+\s+\S+\s+rppd\s+(.*)$", text, re.MULTILINE)}
    if not transistors:
        raise StudyError(f"{shown(path)} holds no npn13G2 unit")
    forms = set()
    for name, emitter, rest in transistors:
        nx = _parameters(rest).get("nx")
        ballast = ballasts.get(emitter)
        if nx is None or not nx.isdigit() or ballast is None or "w" not in ballast or "l" not in ballast:
            raise StudyError(f"{shown(path)}: {name} has no Nx or no rppd ballast at its emitter {emitter}")
        forms.add((int(nx), ballast["w"], ballast["l"]))
    if len(forms) != 1:
        raise StudyError(f"{shown(path)}: the units come in {len(forms)} forms, the bench holds one")
    nx, w, l = forms.pop()
    return Form(nx, w, l, tuple(name for name, _, _ in transistors))


# DECK

def rewrite(text: str, pattern: str, line: str, what: str) -> str:
    text, count = re.subn(pattern, line, text, flags=re.MULTILINE)
    if count != 1:
        raise StudyError(f"{DECK.name} does not hold exactly one {what}")
    return text


def with_values(deck: str, **values) -> str:
    for name, value in values.items():
        deck = rewrite(deck, rf"^\.param {name}=\S+", f".param {name}={value}", f".param {name} line")
    return deck


def unit_deck(template: str, corner: Corner, form: Form) -> str:
    template = rewrite(template, r"^\.lib cornerHBT\.lib \S+$", f".lib cornerHBT.lib {corner.hbt}", "cornerHBT.lib line")
    template = rewrite(template, r"^\.lib cornerRES\.lib \S+$", f".lib cornerRES.lib {corner.res}", "cornerRES.lib line")
    template = rewrite(template, r"^\.temp \S+$", f".temp {corner.temp:g}", ".temp line")
    return with_values(template, nx=form.nx, ballast_w=form.ballast_w, ballast_l=form.ballast_l)


# SIMULATION

def spiceinit() -> Path:
    try:
        return Path(kit.spiceinit(KIT))
    except kit.KitError as error:
        raise StudyError(str(error)) from None


def ngspice(folder: Path, deck: str, what: str) -> str:
    log = folder / f"{Path(deck).stem}.log"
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


def printed(text: str, log: Path) -> dict[str, float]:
    values = {}
    for name in PRINTED:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        try:
            values[name] = float(found[0]) if len(found) == 1 else math.nan
        except ValueError:
            values[name] = math.nan
        if not math.isfinite(values[name]):
            raise StudyError(f"no single {name} in {shown(log)}")
    return values


def search_bias(current, target: float, low: float, high: float, steps: int) -> tuple[float, float]:
    """Base voltage whose collector current is the target, by bisection of a rising current."""
    at_low, at_high = current(low), current(high)
    if not (at_low <= target <= at_high):
        raise StudyError(f"{target:g} mA lies outside {at_low:g} to {at_high:g} mA, "
                         f"the currents at {low:g} and {high:g} V")
    for _ in range(steps):
        middle = (low + high) / 2
        if current(middle) < target:
            low = middle
        else:
            high = middle
    volts = (low + high) / 2
    found = current(volts)
    if not abs(found - target) <= BIAS_TOLERANCE * target:
        raise StudyError(f"bias search ended at {found:g} mA for a target of {target:g} mA")
    return volts, found


@dataclass(frozen=True)
class Case:
    cell: str
    corner: Corner
    form: Form
    point: Point

    @property
    def label(self) -> str:
        return f"{self.cell} {self.corner.name} {self.point.name}"

    @property
    def folder(self) -> str:
        return f"{self.cell}/{self.corner.name}/{self.point.name}"


def dissipation(values: dict, vbase: float, vsupply: float) -> float:
    """W in the unit, collector and base."""
    emitter = values["emitter_v"]
    return (values["collector_ma"] * (vsupply - emitter) + values["base_ma"] * (vbase - emitter)) / 1e3


def run_case(case: Case, init: Path, template: str, runs: Path = RUNS) -> dict:
    """Bias search, open-loop runs at the corner and 1 K above, and the closed-loop run of one unit."""
    if not init.is_file():
        raise StudyError(f"no {init.name}")
    folder = runs / case.folder
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(init, folder / ".spiceinit")
    deck = unit_deck(template, case.corner, case.form)

    def run(name: str, **values) -> dict:
        (folder / f"{name}.sp").write_text(with_values(deck, **values))
        text = ngspice(folder, f"{name}.sp", f"{case.label} {name}")
        return printed(text, folder / f"{name}.log")

    def current(vsupply: float):
        return lambda vbase: run("bias", vbase=f"{vbase:.9f}", vsupply=f"{vsupply:.9f}")["collector_ma"]

    # bias
    target = case.point.ic_ma
    try:
        vbase, _ = search_bias(current(case.point.vce_v), target, *VBASE_BRACKET, BIAS_STEPS)
        emitter = run("bias", vbase=f"{vbase:.9f}", vsupply=f"{case.point.vce_v:.9f}")["emitter_v"]
        vsupply = case.point.vce_v + emitter
        vbase, _ = search_bias(current(vsupply), target, vbase - TRIM_SPAN, vbase + TRIM_SPAN, TRIM_STEPS)
    except StudyError as error:
        raise StudyError(f"{case.label}: {error}") from None
    settings = {"vbase": f"{vbase:.9f}", "vsupply": f"{vsupply:.9f}"}

    # open loop, warm and closed loop
    cold = run("open", **settings, selft=0, dtemp=0)
    warm = run("warm", **settings, selft=0, dtemp=STEP_K)
    closed = run("closed", **settings, selft=1, dtemp=0)
    vce = vsupply - cold["emitter_v"]
    if abs(vce - case.point.vce_v) > VCE_TOLERANCE:
        raise StudyError(f"{case.label}: the open-loop run sits at {vce:.4f} V, not at {case.point.vce_v:g} V")
    for name, values in (("open", cold), ("warm", warm)):
        if abs(values["rise_k"]) > OPEN_RISE_K:
            raise StudyError(f"{case.label}: the {name} run with selft=0 shows a rise of {values['rise_k']:g} K")
    dic_dt = (warm["collector_ma"] - cold["collector_ma"]) / 1e3 / STEP_K
    return {"vbase": vbase, "vsupply": vsupply, "vce": vce, "ic_ma": cold["collector_ma"],
            "dic_dt": dic_dt, "dp_dt": thermal.power_slope(case.point.vce_v, dic_dt),
            "open_w": dissipation(cold, vbase, vsupply), "warm_w": dissipation(warm, vbase, vsupply),
            "closed_w": dissipation(closed, vbase, vsupply), "closed_rise": closed["rise_k"]}


def run_cases(cases: list[Case], init: Path, template: str) -> list[dict]:
    if not cases:
        return []
    with ProcessPoolExecutor(max_workers=min(os.cpu_count() or 1, len(cases))) as pool:
        return list(pool.map(run_case, cases, repeat(init), repeat(template)))


# SECOND SIMULATION

def closed_loop(row: dict, rth: float) -> dict:
    """The closed-loop run against the card's Rth and the formula's self-only G."""
    rise, power = row["closed_rise"], row["closed_w"]
    if not (rise > 0 and power > 0 and row["open_w"] > 0):
        raise StudyError(f"the closed-loop run shows a rise of {rise:g} K at {power:g} W")
    return {"rth_sim": rise / power, "g_self": rth * row["dp_dt"], "g_closed": 1 - rth * row["open_w"] / rise,
            "g_device": rth * (row["warm_w"] - row["open_w"]) / STEP_K}


def check_closed_loop(label: str, figures: dict, rth: float) -> None:
    if not abs(figures["rth_sim"] / rth - 1) <= RTH_TOLERANCE:
        raise StudyError(f"{label}: the closed-loop run gives {figures['rth_sim']:.0f} K/W, the model card {rth:.0f} K/W")
    if not (figures["g_closed"] > 0 and abs(figures["g_self"] - figures["g_closed"]) <= AGREEMENT * figures["g_closed"]):
        raise StudyError(f"{label}: the self-only loop gain is {figures['g_self']:.4f} by the formula and "
                         f"{figures['g_closed']:.4f} by the closed-loop run")


def check_rise(label: str, point: Point, rth: float) -> None:
    """The model's own rise in result.json against the card's Rth times the unit's power."""
    expected = rth * point.power_mw / 1e3
    if not expected / RISE_FACTOR <= point.rise_k <= expected * RISE_FACTOR:
        raise StudyError(f"{label}: result.json gives a rise of {point.rise_k:g} K where Rth x power is "
                         f"{expected:.2f} K")


# ARRAY

def array_loops(result: Result, units: list[thermal.Unit], rows: dict[str, dict], rth: float) -> list[dict]:
    """Loop gain and rises of every unit of one array at one corner."""
    powers = {point.name: point.power_mw / 1e3 for point in result.units}
    try:
        loops = thermal.loop_gains(units, powers, {name: row["dp_dt"] for name, row in rows.items()},
                                   rth, result.temp_c)
        hand = {unit.name: thermal.hand_rise(units, powers, unit.name, rth, result.temp_c) for unit in units}
    except thermal.ThermalError as error:
        raise StudyError(f"{result.cell} {result.corner}: {error}") from None
    points = {point.name: point for point in result.units}
    return [{"loop": loop, "point": points[loop.name], "hand_rise": hand[loop.name],
             "self_rise": rth * powers[loop.name], **rows[loop.name]} for loop in loops]


# REPORT

def spacing(values: list[float]) -> float:
    """Least step between the distinct values of one coordinate, 0 for a single row or column."""
    distinct = sorted(set(values))
    return min((b - a for a, b in zip(distinct, distinct[1:])), default=0.0)


def print_units(cell: str, corner: str, entries: list[dict]) -> None:
    for entry in entries:
        loop, point = entry["loop"], entry["point"]
        print(f"{cell:<13} {corner:<10} {loop.name:<5} {point.ic_ma:>6.3f} {point.vce_v:>5.3f} {point.power_mw:>5.2f} "
              f"{entry['vbase']:>7.5f} {entry['dic_dt'] * 1e6:>7.2f} {loop.dp_dt_w_k * 1e6:>7.2f} "
              f"{loop.neighbours_k_w:>6.1f} {loop.gain:>6.4f} {point.rise_k:>6.2f} {entry['self_rise']:>6.2f} "
              f"{entry['hand_rise']:>6.2f}")


def print_worst(rows: list[tuple[str, str, float, dict]]) -> None:
    print(f"{'cell':<13} {'corner':<10} {'worst':<5} {'Rth self':>8} {'neighbours':>10} {'dP/dT uW/K':>10} "
          f"{'G':>6} {'rise model K':>12} {'rise hand K':>11}")
    for cell, corner, rth, entry in rows:
        loop = entry["loop"]
        print(f"{cell:<13} {corner:<10} {loop.name:<5} {rth:>8.0f} {loop.neighbours_k_w:>10.1f} "
              f"{loop.dp_dt_w_k * 1e6:>10.2f} {loop.gain:>6.4f} {entry['point'].rise_k:>12.2f} "
              f"{entry['hand_rise']:>11.2f}")
    print(f"neighbours from a point source on semi-infinite silicon, k = {thermal.SILICON_W_MK:g} W/m/K x "
          f"(300 K / T)^{thermal.SILICON_EXPONENT:g} at the corner")


def print_closed_loop(rows: list[tuple[str, str, float, dict]]) -> None:
    print(f"{'cell':<13} {'corner':<10} {'unit':<5} {'G formula':>9} {'G closed':>8} {'apart':>6} "
          f"{'G device':>8} {'Rth card':>8} {'Rth closed':>10}")
    for cell, corner, rth, entry in rows:
        figures = entry["figures"]
        apart = figures["g_self"] / figures["g_closed"] - 1
        print(f"{cell:<13} {corner:<10} {entry['loop'].name:<5} {figures['g_self']:>9.4f} {figures['g_closed']:>8.4f} "
              f"{apart:>+6.1%} {figures['g_device']:>8.4f} {rth:>8.0f} {figures['rth_sim']:>10.0f}")
    print(f"self-only G of the unit furthest apart in each array and corner: by the formula, by the closed-loop run, "
          f"and from the unit's own dissipation in the open-loop runs; the first two must agree within {AGREEMENT:.0%}")


def study(results: Path, build: Path, stages: tuple[str, ...] = tuple(STAGES),
          corner_names: tuple[str, ...] = CORNERS) -> int:
    try:
        init = spiceinit()
        corners = read_corners()
        template = DECK.read_text()
        arrays, cases, layouts = {}, [], {}
        for stage in stages:
            cell = STAGES[stage]
            form = read_form(build / "schematic" / f"{cell}.spice")
            units = layouts[cell] = thermal.unit_centres(build / "gds" / f"{cell}.gds")
            rth = thermal.self_resistance(form.nx)
            for name in corner_names:
                result = read_result(result_path(results, stage, name), stage, corners[name])
                named = {point.name for point in result.units}
                if named != set(form.units) or named != {unit.name for unit in units}:
                    raise StudyError(f"{cell} {name}: result.json names {len(named)} units, the schematic "
                                     f"{len(form.units)} and the layout {len(units)}, not the same ones")
                for point in result.units:
                    check_rise(f"{cell} {name} {point.name}", point, rth)
                arrays[(cell, name)] = (result, units, rth)
                cases += [Case(cell, corners[name], form, point) for point in result.units]
        done = dict(zip(((case.cell, case.corner.name, case.point.name) for case in cases),
                        run_cases(cases, init, template)))

        entries = {}
        for (cell, name), (result, units, rth) in arrays.items():
            rows = {point.name: done[(cell, name, point.name)] for point in result.units}
            for point_name, row in rows.items():
                row["figures"] = closed_loop(row, rth)
                check_closed_loop(f"{cell} {name} {point_name}", row["figures"], rth)
            entries[(cell, name)] = array_loops(result, units, rows, rth)
    except (StudyError, thermal.ThermalError) as error:
        print(f"self_heating: {error}", file=sys.stderr)
        return 1

    for cell, units in layouts.items():
        print(f"{cell}: {len(units)} units in {len({unit.y for unit in units})} rows, "
              f"{spacing([unit.x for unit in units]):.2f} um apart along a row and "
              f"{spacing([unit.y for unit in units]):.2f} um between rows")
    print(f"Units at their DC current and Vce at saturation from {shown(results)}, each an npn13G2 with its rppd "
          "ballast, the base and the supply from ideal sources, one thread a run")
    print(f"{'cell':<13} {'corner':<10} {'unit':<5} {'Ic mA':>6} {'Vce V':>5} {'P mW':>5} {'Vbase V':>7} "
          f"{'dIc/dT':>7} {'dP/dT':>7} {'neigh.':>6} {'G':>6} {'model':>6} {'self':>6} {'hand':>6}")
    for (cell, name), array in entries.items():
        print_units(cell, name, array)
    print("dIc/dT in uA/K, dP/dT in uW/K, the neighbour sum in K/W; rises in K: the model's from result.json, "
          "Rth self x P, and with the neighbours")
    ratios = [entry["point"].rise_k / entry["self_rise"] for array in entries.values() for entry in array]
    print(f"the model's rise in result.json is {min(ratios):.3f} to {max(ratios):.3f} times Rth self x P")

    worst, apart = [], []
    for (cell, name), array in entries.items():
        rth = arrays[(cell, name)][2]
        loop = thermal.worst([entry["loop"] for entry in array])
        worst.append((cell, name, rth, next(entry for entry in array if entry["loop"] is loop)))
        apart.append((cell, name, rth, max(array, key=lambda entry: abs(entry["figures"]["g_self"]
                                                                          / entry["figures"]["g_closed"] - 1))))
    print()
    print_worst(worst)
    print()
    print_closed_loop(apart)
    print()

    failing = [(cell, name, entry["loop"]) for cell, name, _, entry in worst if not thermal.stable([entry["loop"]])]
    for cell, name, loop in failing:
        print(f"self_heating: {cell} at {name}: the loop gain of {loop.name} is {loop.gain:.4f}, not under 1",
              file=sys.stderr)
    if failing:
        return 1
    greatest = thermal.worst([entry["loop"] for _, _, _, entry in worst])
    print(f"every thermal loop gain is under 1, the greatest {greatest.gain:.4f}")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="run.py", description="Self-heating check of the ballasted power arrays.")
    parser.add_argument("--results", type=Path, default=RESULTS,
                        help="folder of the load-pull results, <stage>/<corner>/result.json")
    parser.add_argument("--build", type=Path, default=ROOT / "build", help="build folder with gds/ and schematic/")
    parser.add_argument("--stage", nargs="+", choices=list(STAGES), default=list(STAGES))
    parser.add_argument("--corner", nargs="+", choices=list(CORNERS), default=list(CORNERS))
    args = parser.parse_args(argv)
    return study(args.results.resolve(), args.build.resolve(), tuple(args.stage), tuple(args.corner))


if __name__ == "__main__":
    sys.exit(main())
