import ast
import math
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import kit, tech
from .geometry import reading_order

DEVICE = "npn13G2"
MODEL = "npn13G2_NX_vbic"
MODEL_CARD = ("libs.tech", "ngspice", "models", "sg13g2_hbt_mod.lib")
UNIT_PREFIX = "XQ"  # the route netlist's name of the n-th unit

# SILICON
# k = 148 W/m/K x (300 K / T)^1.3, a power law through the bulk measurements of Glassbrenner
# and Slack near room temperature ("Thermal Conductivity of Silicon and Germanium from 3 K to
# the Melting Point", Physical Review 134, 1964, A1058).
SILICON_W_MK = 148.0  # at 300 K
SILICON_EXPONENT = 1.3
SILICON_REFERENCE_K = 300.0
KELVIN = 273.15


class ThermalError(RuntimeError):
    pass


# SELF THERMAL RESISTANCE

def model_card(kit_name: str = kit.KIT) -> Path:
    try:
        root = kit.kit_root(kit_name)
    except kit.KitError as error:
        raise ThermalError(str(error)) from None
    return Path(root, *MODEL_CARD)


def _model_parameters(text: str, model: str) -> list[dict[str, str]]:
    """Parameters of each .model block of that name, with the continuation lines joined."""
    blocks = []
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".model" or words[1].lower() != model.lower():
            continue
        body = [" ".join(words[2:])]
        for following in lines[index + 1:]:
            stripped = following.strip()
            if stripped.startswith("+"):
                body.append(stripped[1:])
            elif stripped and not stripped.startswith("*"):
                break
        joined = " ".join(body)
        found = re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", joined)
        blocks.append({name.lower(): value.strip("'") for name, value in found})
    return blocks


OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
             ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}


def evaluate(expression: str, names: dict[str, float]) -> float:
    """A model card expression of numbers, names, + - * / ** and brackets."""
    known = {name.lower(): float(value) for name, value in names.items()}

    def value(node) -> float:
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in known:
                raise ThermalError(f"'{expression}' names {node.id}, which has no value here")
            return known[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            operand = value(node.operand)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        raise ThermalError(f"'{expression}' holds a form this reader does not evaluate")

    try:
        tree = ast.parse(expression.strip(), mode="eval")
        result = value(tree)
    except (SyntaxError, ValueError):
        raise ThermalError(f"'{expression}' is not an expression") from None
    except (ZeroDivisionError, OverflowError, TypeError):
        raise ThermalError(f"'{expression}' cannot be evaluated") from None
    if isinstance(result, complex) or not math.isfinite(result):
        raise ThermalError(f"'{expression}' does not give a finite number")
    return result


def self_resistance(nx: int, card: Path | None = None) -> float:
    """Thermal resistance in K/W of one npn13G2 of nx emitters with self-heating on, from the kit's model card."""
    if isinstance(nx, bool) or not isinstance(nx, int) or nx < 1:
        raise ThermalError(f"Nx = {nx!r} is not a positive whole number")
    card = model_card() if card is None else Path(card)
    if not card.is_file():
        raise ThermalError(f"no model card {card.name}")
    blocks = _model_parameters(card.read_text(errors="replace"), MODEL)
    if not blocks:
        raise ThermalError(f"{card.name} holds no model {MODEL}")
    expressions = {block.get("rth") for block in blocks}
    if None in expressions:
        raise ThermalError(f"{card.name}: a model {MODEL} has no rth")
    if len(expressions) != 1:
        raise ThermalError(f"{card.name}: the models {MODEL} give {len(expressions)} different rth")
    expression = expressions.pop()
    try:
        ohm = evaluate(expression, {"selft": 1, "Nx": nx})
    except ThermalError as error:
        raise ThermalError(f"{card.name}, rth of {MODEL}: {error}") from None
    if ohm <= 0:
        raise ThermalError(f"{card.name}: rth of {MODEL} is {ohm:g} K/W for Nx = {nx}")
    return ohm


# MUTUAL THERMAL RESISTANCE

def silicon_conductivity(temp_c: float) -> float:
    """W/m/K of bulk silicon at temp_c."""
    kelvin = temp_c + KELVIN
    if not math.isfinite(kelvin) or kelvin <= 0:
        raise ThermalError(f"{temp_c} C is no temperature")
    return SILICON_W_MK * (SILICON_REFERENCE_K / kelvin) ** SILICON_EXPONENT


def mutual_resistance(distance_um: float, temp_c: float) -> float:
    """Rise in K at distance_um per W of a point source on a semi-infinite silicon substrate."""
    if not math.isfinite(distance_um) or distance_um <= 0:
        raise ThermalError(f"a distance of {distance_um} um between two units")
    return 1 / (2 * math.pi * silicon_conductivity(temp_c) * distance_um * 1e-6)


# UNITS IN THE LAYOUT

@dataclass(frozen=True)
class Unit:
    name: str
    x: float  # um, centre of the emitter windows
    y: float


def _basic_name(cell: db.Cell) -> str:
    name = cell.basic_name() if cell.is_proxy() else cell.name
    return re.sub(r"\$\d+$", "", name)


def unit_centres(gds: Path, cell: str | None = None) -> list[Unit]:
    """The npn13G2 instances of an array, named as the route netlist names them: by origin, rows from the top
    and left to right along each."""
    gds = Path(gds)
    if not gds.is_file():
        raise ThermalError(f"no layout {gds.name}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ThermalError(f"cannot read {gds.name}: {str(error).splitlines()[0] if str(error) else error}") from None
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise ThermalError(f"{gds.name} has {len(tops)} top cells")
        top = tops[0]
    else:
        top = layout.cell(cell)
        if top is None:
            raise ThermalError(f"{gds.name} has no cell {cell}")

    emitter = layout.find_layer(*tech.LAYERS["EmWind"])
    centres = []
    for instance in top.each_inst():
        device = layout.cell(instance.cell_index)
        if _basic_name(device) != DEVICE:
            continue
        window = device.bbox_per_layer(emitter) if emitter is not None else db.Box()
        if window.empty():
            raise ThermalError(f"{gds.name}: {device.name} has no emitter window")
        for trans in instance.cell_inst.each_cplx_trans():
            centre = trans * window.center()
            centres.append((reading_order(trans.disp.x, trans.disp.y), round(centre.x * layout.dbu, 4),
                            round(centre.y * layout.dbu, 4)))
    if not centres:
        raise ThermalError(f"{gds.name} holds no {DEVICE}")
    # The load-pull results carry the route netlist's unit names, so the units are numbered in its order.
    centres.sort(key=lambda item: item[0])
    return [Unit(f"{UNIT_PREFIX}{index + 1}", x, y) for index, (_, x, y) in enumerate(centres)]


# LOOP GAIN

@dataclass(frozen=True)
class Loop:
    name: str
    self_k_w: float
    neighbours_k_w: float  # mutual Rth to each other unit times its power over this unit's
    dp_dt_w_k: float
    gain: float


def _checked(units: list[Unit], values: dict[str, float], what: str) -> None:
    names = [unit.name for unit in units]
    if len(set(names)) != len(names):
        raise ThermalError("two units share a name")
    missing = sorted(set(names) - set(values))
    extra = sorted(set(values) - set(names))
    if missing or extra:
        raise ThermalError(f"{what} given for {len(values)} units against {len(units)} placed "
                           f"(missing {', '.join(missing) or 'none'}, unplaced {', '.join(extra) or 'none'})")
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise ThermalError(f"{what} of {', '.join(bad)} is not a number")


def distance(first: Unit, second: Unit) -> float:
    return math.hypot(first.x - second.x, first.y - second.y)


def neighbour_sum(units: list[Unit], powers: dict[str, float], name: str, temp_c: float) -> float:
    """Sum over the other units of the mutual Rth, each weighted by that unit's power over this one's, in K/W."""
    _checked(units, powers, "power")
    if any(power <= 0 for power in powers.values()):
        raise ThermalError("a unit dissipates no power")
    this = next((unit for unit in units if unit.name == name), None)
    if this is None:
        raise ThermalError(f"no unit {name}")
    return sum(mutual_resistance(distance(this, other), temp_c) * powers[other.name] / powers[name]
               for other in units if other is not this)


def hand_rise(units: list[Unit], powers: dict[str, float], name: str, self_k_w: float, temp_c: float) -> float:
    """Rise in K of one unit from its own power and its neighbours'."""
    return (self_k_w + neighbour_sum(units, powers, name, temp_c)) * powers[name]


def loop_gains(units: list[Unit], powers: dict[str, float], dp_dt: dict[str, float], self_k_w: float,
               temp_c: float) -> list[Loop]:
    """Thermal loop gain of each unit, G = (Rth self + weighted neighbour sum) x dP/dT."""
    _checked(units, dp_dt, "dP/dT")
    if not math.isfinite(self_k_w) or self_k_w <= 0:
        raise ThermalError(f"a self thermal resistance of {self_k_w} K/W")
    loops = []
    for unit in units:
        neighbours = neighbour_sum(units, powers, unit.name, temp_c)
        gain = (self_k_w + neighbours) * dp_dt[unit.name]
        loops.append(Loop(unit.name, self_k_w, neighbours, dp_dt[unit.name], gain))
    return loops


def worst(loops: list[Loop]) -> Loop:
    if not loops:
        raise ThermalError("no loop gain to judge")
    return max(loops, key=lambda loop: loop.gain)


def stable(loops: list[Loop]) -> bool:
    """Whether every unit's loop gain stays below 1."""
    return worst(loops).gain < 1


def power_slope(vce_v: float, dic_dt_a_k: float) -> float:
    """dP/dT in W/K of a unit at fixed base voltage and supply."""
    if not (math.isfinite(vce_v) and math.isfinite(dic_dt_a_k)) or vce_v <= 0:
        raise ThermalError(f"Vce of {vce_v} V and dIc/dT of {dic_dt_a_k} A/K")
    return vce_v * dic_dt_a_k

