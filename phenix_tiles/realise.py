import math
import numbers
import re
from dataclasses import dataclass
from functools import cache
from pathlib import Path

from scipy.optimize import brentq

from . import build, inductor_model, mim_array, placer, spiral, tech
from . import design as design_file
from .router import Current


class RealiseError(ValueError):
    pass


KINDS = ("inductor", "capacitor")
NAME = re.compile(r"[a-z][a-z0-9_]*")
SOURCE = "phenix_tiles.realise.write"
TOLERANCE = 0.01  # of the element's value
DESIGN_HZ = inductor_model.DESIGN_HZ

# SPIRAL GRID
WIDTH_STEPS = tuple(3.0 + 0.5 * step for step in range(19))  # um, 3 to 12
WIDTH_SEARCH = 100  # 10 nm steps up from a width step to one whose corners stay on the grid
SPACINGS = (2.0, 2.5, 3.0)  # um
TURNS = (1, 2, 3, 4, 5)
LEAST_DIAMETER = 10.0  # um
DIAMETER_STEP = 0.1
DIAMETERS = 2901  # up to 300 um

# A spiral must still look inductive at the third harmonic, so its self-resonance is held 20 %
# above it, at 100.8 GHz. At the collector feed's 31 mA no spiral of the grid over 515 pH meets
# that; spiral_600p resonates at 78.7 GHz.
HARMONIC_HZ = 3 * DESIGN_HZ
RESONANCE_MARGIN = 1.2
SWEEP_HZ = (1e9, 1e12)

FEED_TABLE = Path(__file__).resolve().parent.parent / "cells" / "spiral" / "collector_feed.currents.toml"

# MIM GRID
# Units stay square, at most 20 um a side like the base bypass's 18.5 um, and an array holds
# at most 64. A capacitor whose current is not given is taken at 2 V amplitude across it, above
# the 1.9 V that the 35 mW generated at saturation swings across 50 ohm.
SIDE_STEP = 0.01  # um
LEAST_SIDE = 4.0
LARGEST_SIDE = 20.0
MOST_UNITS = 64
VOLTS_RMS = 1.41
MAIN = "top"


# ELEMENTS

@dataclass(frozen=True)
class Element:
    name: str
    kind: str  # "inductor" or "capacitor"
    value: float  # H or F
    dc_ma: float | None = None  # where known; a capacitor carries none
    rms_ma: float | None = None
    trim_bits: int = 0  # binary-weighted trim capacitors beside a MIM array


def _number(value) -> bool:
    return not isinstance(value, bool) and isinstance(value, numbers.Real) and math.isfinite(value)


def checked(element: Element) -> Element:
    if not isinstance(element.name, str) or not NAME.fullmatch(element.name):
        raise RealiseError(f"element name {element.name!r} is not a lower-case cell name")
    where = element.name
    if element.kind not in KINDS:
        raise RealiseError(f"{where}: kind {element.kind!r} is not one of {', '.join(KINDS)}")
    if not _number(element.value) or element.value <= 0:
        raise RealiseError(f"{where}: value {element.value!r} is not a positive number of henries or farads")
    for key in ("dc_ma", "rms_ma"):
        value = getattr(element, key)
        if value is not None and (not _number(value) or value < 0):
            raise RealiseError(f"{where}: {key} {value!r} is not a current of 0 mA or more")
    if not isinstance(element.trim_bits, int) or isinstance(element.trim_bits, bool) or element.trim_bits < 0:
        raise RealiseError(f"{where}: trim_bits {element.trim_bits!r} is not a count of 0 or more")
    if element.kind == "inductor":
        if (element.dc_ma is None) != (element.rms_ma is None):
            raise RealiseError(f"{where}: give both dc_ma and rms_ma of an inductor, or neither")
        if element.dc_ma is not None and element.rms_ma < element.dc_ma:
            raise RealiseError(f"{where}: rms_ma {element.rms_ma:g} is under dc_ma {element.dc_ma:g}, "
                               "and the rms includes the DC")
        if element.trim_bits:
            raise RealiseError(f"{where}: a spiral has no trim")
    elif element.dc_ma:
        raise RealiseError(f"{where}: dc_ma {element.dc_ma:g} through a capacitor, which carries no DC")
    return element


@cache
def feed_current() -> Current:
    """The collector feed's budget, which every spiral of the library is sized to carry."""
    return design_file.load_currents(FEED_TABLE)["terminal"]["winding"]


def winding_current(element: Element) -> Current:
    if element.dc_ma is None:
        return feed_current()
    return Current(float(element.dc_ma), float(element.rms_ma))


# SPIRAL FIGURES

@dataclass(frozen=True)
class Candidate:
    width: float  # um
    spacing: float
    inner_diameter: float
    turns: int
    inductance: float  # H, current sheet
    quality: float  # at 28 GHz
    resonance: float  # Hz, with LB grounded
    area: float  # um2, the winding's octagon
    capacity_ma: float


def self_resonance(values: inductor_model.Model) -> float:
    """Lowest frequency at which the model, seen at LA with LB grounded, stops being inductive; inf past 1 THz."""
    def reactance(hz):
        return inductor_model.input_impedance(values, hz).imag

    low, high = SWEEP_HZ
    if reactance(high) > 0:
        return math.inf
    return brentq(reactance, low, high, xtol=1e6, maxiter=100)


def winding_capacity_ma(width: float) -> float:
    """Current a winding of this width carries: its TopMetal2 turns, TopMetal1 crossings and TopVia2 landings."""
    lines = min(tech.line_capacity_ma(layer, width) for layer in ("TopMetal2", "TopMetal1"))
    return min(lines, spiral.landing_cuts(width) * tech.CURRENT_PER_CUT_MA["TopVia2"])


def evaluate(width: float, spacing: float, inner_diameter: float, turns: int) -> Candidate:
    metres = (width * 1e-6, spacing * 1e-6, inner_diameter * 1e-6, turns)
    values = inductor_model.model(*metres)
    outer = inductor_model.outer_diameter(*metres) * 1e6
    return Candidate(width, spacing, inner_diameter, turns, values.inductance, inductor_model.quality(values),
                     self_resonance(values), 2 * inductor_model.TAN_EIGHTH * outer ** 2, winding_capacity_ma(width))


def least_resonance(margin: float = RESONANCE_MARGIN) -> float:
    return margin * HARMONIC_HZ


def cuts_for(current: Current) -> int:
    return max(1, math.ceil(current.design_ma / tech.CURRENT_PER_CUT_MA["TopVia2"] - 1e-9))


def refusal(candidate: Candidate, inductance: float, current: Current,
            margin: float = RESONANCE_MARGIN) -> str | None:
    """Why a candidate does not realise the inductance for this current, or None where it does."""
    error = candidate.inductance / inductance - 1
    if abs(error) > TOLERANCE:
        return f"{candidate.inductance * 1e12:.1f} pH is {100 * error:+.2f} % off"
    if candidate.capacity_ma < current.design_ma - 1e-9:
        return (f"a {candidate.width:g} um winding carries {candidate.capacity_ma:.4g} mA, "
                f"under {current.design_ma:g} mA")
    if candidate.resonance < least_resonance(margin):
        return (f"self-resonance {candidate.resonance / 1e9:.1f} GHz is under "
                f"{least_resonance(margin) / 1e9:.1f} GHz, {margin:g} times the third harmonic")
    if spiral.plan(candidate.width, candidate.spacing, candidate.inner_diameter, candidate.turns,
                   cuts_for(current)) is None:
        return f"an inner diameter of {candidate.inner_diameter:g} um leaves no room for the ends"
    return None


def rank(candidate: Candidate) -> tuple[float, float]:
    return -candidate.quality, candidate.area


def best(candidates) -> Candidate:
    """Highest Q at 28 GHz, and of equal Q the smallest area."""
    candidates = list(candidates)
    if not candidates:
        raise RealiseError("no candidate spirals to choose from")
    return min(candidates, key=rank)


# SPIRAL SEARCH

@cache
def widths() -> tuple[float, ...]:
    """Each width step moved up to the first width whose 45-degree corners fall on the grid."""
    found = []
    for step in WIDTH_STEPS:
        for count in range(WIDTH_SEARCH):
            width = round(step + count * 2 * tech.GRID, 6)
            if spiral.corner_offset(width) is not None:
                found.append(width)
                break
    return tuple(found)


def diameter(index: int) -> float:
    return round(LEAST_DIAMETER + index * DIAMETER_STEP, 6)


def within(value: float, wanted: float) -> bool:
    return abs(value / wanted - 1) <= TOLERANCE


def _sheet(width: float, spacing: float, index: int, turns: int) -> float:
    return inductor_model.current_sheet_inductance(width * 1e-6, spacing * 1e-6, diameter(index) * 1e-6, turns)


def _first(test) -> int:
    """Least index of the diameter grid that passes a test which, once passed, stays passed; DIAMETERS if none."""
    low, high = 0, DIAMETERS
    while low < high:
        middle = (low + high) // 2
        if test(middle):
            high = middle
        else:
            low = middle + 1
    return low


def candidates(inductance: float, current: Current) -> tuple[list[Candidate], float, float]:
    """Every spiral of the grid within the tolerance that carries the current and takes its ends out, and the
    least and the most inductance such spirals reach."""
    found = []
    least, most = math.inf, 0.0
    cuts = cuts_for(current)
    for width in widths():
        if winding_capacity_ma(width) < current.design_ma - 1e-9:
            continue
        for spacing in SPACINGS:
            for turns in TURNS:
                # The bottom flats only lengthen as the inner diameter grows.
                start = _first(lambda index: spiral.plan(width, spacing, diameter(index), turns, cuts) is not None)
                if start == DIAMETERS:
                    continue
                least = min(least, _sheet(width, spacing, start, turns))
                most = max(most, _sheet(width, spacing, DIAMETERS - 1, turns))
                index = max(start, _first(lambda index: _sheet(width, spacing, index, turns)
                                          >= (1 - TOLERANCE) * inductance))
                while index < DIAMETERS:
                    sheet = _sheet(width, spacing, index, turns)
                    if sheet > (1 + TOLERANCE) * inductance:
                        break
                    if within(sheet, inductance):
                        found.append(evaluate(width, spacing, diameter(index), turns))
                    index += 1
    return found, least, most


def realise_inductor(element: Element, margin: float = RESONANCE_MARGIN) -> Candidate:
    element = checked(element)
    if element.kind != "inductor":
        raise RealiseError(f"{element.name}: a {element.kind} is no spiral")
    if not _number(margin) or margin < 1:
        raise RealiseError(f"{element.name}: resonance margin {margin!r} is not a number of 1 or more")
    current = winding_current(element)
    where = f"{element.name}: {element.value * 1e12:.1f} pH"
    widest = max(widths())
    if winding_capacity_ma(widest) < current.design_ma - 1e-9:
        raise RealiseError(f"{where}: no width on the grid carries {current.design_ma:g} mA; the widest, "
                           f"{widest:g} um, carries {winding_capacity_ma(widest):.4g} mA")
    found, least, most = candidates(element.value, current)
    if not found:
        if element.value < least:
            raise RealiseError(f"{where} is under the {least * 1e12:.1f} pH of the smallest spiral on the grid "
                               f"that carries {current.design_ma:g} mA")
        if element.value > most:
            raise RealiseError(f"{where} is over the {most * 1e12:.1f} pH of the largest spiral on the grid")
        raise RealiseError(f"{where}: no spiral on the grid comes within {100 * TOLERANCE:g} %")

    passing = [candidate for candidate in found if refusal(candidate, element.value, current, margin) is None]
    if passing:
        return best(passing)
    highest = max(found, key=lambda candidate: candidate.resonance)
    if highest.resonance >= least_resonance(margin):
        raise RealiseError(f"{where}: no spiral within {100 * TOLERANCE:g} % that carries {current.design_ma:g} mA "
                           f"and resonates above {least_resonance(margin) / 1e9:.1f} GHz leaves room for its ends")
    raise RealiseError(f"{where}: no spiral within {100 * TOLERANCE:g} % that carries {current.design_ma:g} mA "
                       f"resonates above {least_resonance(margin) / 1e9:.1f} GHz, {margin:g} times the third "
                       f"harmonic; the highest is {highest.resonance / 1e9:.1f} GHz, {highest.turns} turns "
                       f"of {highest.width:g} um")


# MIM ARRAY

@dataclass(frozen=True)
class Array:
    units: int  # of the main capacitor
    side: float  # um, of a square unit
    unit_capacitance: float  # F
    columns: int
    trims: tuple[tuple[str, int], ...]  # name and units of each trim capacitor
    unit_current: Current

    @property
    def capacitance(self) -> float:
        return self.units * self.unit_capacitance

    def capacitors(self) -> dict[str, int]:
        return {MAIN: self.units, **dict(self.trims)}


def unit_capacitance(side: float) -> float:
    """Farads of a square unit, as the generator counts its area and its edge."""
    return mim_array.unit_pf({"unit_width": side, "unit_length": side}) * 1e-12


def capacitor_current_ma(element: Element) -> float:
    """The rms current through the whole capacitor, at VOLTS_RMS across it where the element gives none."""
    if element.rms_ma is not None:
        return float(element.rms_ma)
    return 2 * math.pi * DESIGN_HZ * element.value * VOLTS_RMS * 1e3


def _sides(capacitance: float) -> list[float]:
    """The sides on the grid either side of the exact square unit of this capacitance."""
    area = tech.CMIM_FF_PER_UM2
    edge = 4 * tech.CMIM_AF_PER_UM / 1000
    femtofarads = capacitance * 1e15
    exact = (-edge + math.sqrt(edge ** 2 + 4 * area * femtofarads)) / (2 * area)
    steps = exact / SIDE_STEP
    return sorted({round(math.floor(steps) * SIDE_STEP, 6), round(math.ceil(steps) * SIDE_STEP, 6)})


def array_refusal(array: Array, capacitance: float) -> str | None:
    if not within(array.capacitance, capacitance):
        return f"{array.capacitance * 1e12:.4g} pF is {100 * (array.capacitance / capacitance - 1):+.2f} % off"
    if not LEAST_SIDE <= array.side <= LARGEST_SIDE:
        return f"a {array.side:g} um unit is outside {LEAST_SIDE:g} to {LARGEST_SIDE:g} um"
    _, tab = mim_array.unit_widths(array.unit_current.design_ma)
    if tab > array.side:
        return f"a {array.side:g} um unit has no room for the {tab:g} um tab of its {array.unit_current.rms_ma:g} mA"
    return None


def array_rank(array: Array, capacitance: float) -> tuple[int, float, float]:
    return array.units, abs(array.capacitance / capacitance - 1), array.side


def best_array(arrays, capacitance: float) -> Array:
    """Fewest units, then the nearest value, then the smaller unit."""
    arrays = list(arrays)
    if not arrays:
        raise RealiseError("no candidate arrays to choose from")
    return min(arrays, key=lambda array: array_rank(array, capacitance))


def trims(bits: int) -> tuple[tuple[str, int], ...]:
    return tuple((f"trim{2 ** bit}", 2 ** bit) for bit in range(bits))


def realise_capacitor(element: Element) -> Array:
    element = checked(element)
    if element.kind != "capacitor":
        raise RealiseError(f"{element.name}: an {element.kind} is no MIM array")
    where = f"{element.name}: {element.value * 1e12:.4g} pF"
    total_ma = capacitor_current_ma(element)
    trim = trims(element.trim_bits)
    passing = []
    for units in range(1, MOST_UNITS + 1):
        total = units + sum(size for _, size in trim)
        unit_ma = math.ceil(total_ma / units * 100 - 1e-9) / 100
        for side in _sides(element.value / units):
            array = Array(units, side, unit_capacitance(side), math.isqrt(total - 1) + 1, trim, Current(0.0, unit_ma))
            if array_refusal(array, element.value) is None:
                passing.append(array)

    # The best array is taken that places about a common centroid.
    while passing:
        array = best_array(passing, element.value)
        try:
            placer.place(array.capacitors(), columns=array.columns)
        except placer.PlacementError:
            passing.remove(array)
            continue
        return array

    if element.value < (1 - TOLERANCE) * unit_capacitance(LEAST_SIDE):
        raise RealiseError(f"{where} is under the {unit_capacitance(LEAST_SIDE) * 1e15:.1f} fF of one "
                           f"{LEAST_SIDE:g} um unit")
    if element.value > (1 + TOLERANCE) * MOST_UNITS * unit_capacitance(LARGEST_SIDE):
        raise RealiseError(f"{where} is over the {MOST_UNITS * unit_capacitance(LARGEST_SIDE) * 1e12:.1f} pF "
                           f"of {MOST_UNITS} units of {LARGEST_SIDE:g} um")
    raise RealiseError(f"{where}: no array of at most {MOST_UNITS} units of {LEAST_SIDE:g} to {LARGEST_SIDE:g} um "
                       f"comes within {100 * TOLERANCE:g} % with room in each unit for its share of "
                       f"{total_ma:.4g} mA rms")


# DESIGN FILES

def _toml(value: float) -> str:
    return repr(float(round(value, 6)))


def winding_peak_ma(current: Current) -> float:
    """The DC plus the crest of the RF part, rounded up to 0.1 mA."""
    ripple = math.sqrt(max(current.rms_ma ** 2 - current.dc_ma ** 2, 0.0))
    return math.ceil((current.dc_ma + math.sqrt(2) * ripple) * 10 - 1e-9) / 10


def current_table(source: str, story: list[str], terminal: str, comment: str, pin: str, dc_ma: float,
                  rms_ma: float, peak_ma: float) -> str:
    """A current table of one terminal, in the form of the library's own."""
    return "\n".join([
        f"# generated by {source}",
        'source = """',
        *story,
        '"""',
        "",
        f"[terminal.{terminal}]  # {comment}",
        f'pins = ["{pin}"]',
        f"dc_ma = {_toml(dc_ma)}",
        f"rms_ma = {_toml(rms_ma)}",
        f"peak_ma = {_toml(peak_ma)}",
        ""])


def spiral_texts(element: Element, candidate: Candidate, source: str) -> tuple[str, str]:
    current = winding_current(element)
    if element.dc_ma is None:
        basis = (f"The element gives no current, so the winding carries the collector feed's budget,\n"
                 f"{current.dc_ma:g} mA DC and {current.rms_ma:g} mA rms, as every spiral of the library does.")
    else:
        basis = f"The winding carries {current.dc_ma:g} mA DC and {current.rms_ma:g} mA rms, as the element gives."
    ripple = math.sqrt(max(current.rms_ma ** 2 - current.dc_ma ** 2, 0.0))
    story = [basis, f"The peak is the DC plus the crest of the RF part, {current.dc_ma:g} + 1.414 x {ripple:.1f} mA."]
    currents = current_table(source, story, "winding", "both ends of the spiral", "inductor2.ends", current.dc_ma,
                             current.rms_ma, winding_peak_ma(current))
    text = "\n".join([
        f"# generated by {source}",
        f'cell = "{element.name}"',
        'generator = "spiral"',
        f"width = {_toml(candidate.width)}  # um, on TopMetal2; carries {candidate.capacity_ma:.4g} mA",
        f"spacing = {_toml(candidate.spacing)}  # um",
        f"inner_diameter = {_toml(candidate.inner_diameter)}  # um, across flats; {candidate.inductance * 1e12:.1f} pH "
        f"by the current-sheet model for {element.value * 1e12:.1f} pH",
        f"turns = {candidate.turns}  # Q {candidate.quality:.1f} at 28 GHz, self-resonance "
        f"{candidate.resonance / 1e9:.0f} GHz",
        f'currents = "{element.name}.currents.toml"',
        ""])
    return text, currents


def array_texts(element: Element, array: Array, source: str) -> tuple[str, str]:
    total_ma = capacitor_current_ma(element)
    if element.rms_ma is None:
        basis = (f"The element gives no current, so the array is taken at {VOLTS_RMS:g} V rms across it:\n"
                 f"2 pi x 28 GHz x {element.value * 1e12:.4g} pF x {VOLTS_RMS:g} V is {total_ma:.3g} mA rms")
    else:
        basis = f"The element gives {total_ma:.3g} mA rms at 28 GHz"
    trim = [f"{name} {count * array.unit_capacitance * 1e12:.3g} pF" for name, count in array.trims]
    note = f"{array.capacitance * 1e12:.4g} pF for {element.value * 1e12:.4g} pF"
    if trim:
        note += "; trims " + ", ".join(trim)
    capacitors = ", ".join(f"{name} = {count}" for name, count in array.capacitors().items())
    story = [f"One {array.side:g} x {array.side:g} um unit of {element.name}, whose {array.units} units hold "
             f"{array.capacitance * 1e12:.4g} pF.",
             f"{basis}, {array.unit_current.rms_ma:g} mA a unit.",
             "A MIM carries no DC."]
    currents = current_table(source, story, "unit", "both plates of each unit", "cmim.plates", 0.0,
                             array.unit_current.rms_ma,
                             math.ceil(math.sqrt(2) * array.unit_current.rms_ma * 100 - 1e-9) / 100)
    text = "\n".join([
        f"# generated by {source}",
        f'cell = "{element.name}"',
        'generator = "mim_array"',
        f"capacitors = {{{capacitors}}}  # {note}",
        f"unit_width = {_toml(array.side)}  # um",
        f"unit_length = {_toml(array.side)}",
        f"columns = {array.columns}",
        f'currents = "{element.name}.currents.toml"',
        ""])
    return text, currents


def _loaded_back(path: Path, wanted: dict) -> None:
    table = design_file.load(path)
    build.GENERATORS[table["generator"]].check(table)
    if table["generator"] == "mim_array":
        placer.place(table["capacitors"], columns=table["columns"])
    differing = [key for key, value in wanted.items() if table[key] != value]
    if differing:
        raise RealiseError(f"{path}: reads back {differing[0]} = {table[differing[0]]!r}, "
                           f"not {wanted[differing[0]]!r}")


def write(elements, folder, source: str = SOURCE, margin: float = RESONANCE_MARGIN) -> list[Path]:
    """Design and current files of each element in folder, each loaded back as the build loads it."""
    elements = [checked(element) for element in elements]
    if not elements:
        raise RealiseError("no elements to realise")
    names = [element.name for element in elements]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise RealiseError(f"element {twice[0]} is named more than once")

    # Every element is realised before any file is written, so a bad one writes nothing.
    folder = Path(folder)
    files = []
    for element in elements:
        if element.kind == "inductor":
            candidate = realise_inductor(element, margin)
            text, currents = spiral_texts(element, candidate, source)
            wanted = {"width": candidate.width, "spacing": candidate.spacing,
                      "inner_diameter": candidate.inner_diameter, "turns": candidate.turns}
        else:
            array = realise_capacitor(element)
            text, currents = array_texts(element, array, source)
            wanted = {"capacitors": array.capacitors(), "unit_width": array.side, "unit_length": array.side,
                      "columns": array.columns}
        files.append((folder / f"{element.name}.toml", text, folder / f"{element.name}.currents.toml", currents,
                      wanted))

    folder.mkdir(parents=True, exist_ok=True)
    for path, text, currents_path, currents, _ in files:
        path.write_text(text)
        currents_path.write_text(currents)
    try:
        for path, _, _, _, wanted in files:
            _loaded_back(path, wanted)
    except (design_file.DesignError, placer.PlacementError, RealiseError) as error:
        for path, _, currents_path, _, _ in files:
            path.unlink(missing_ok=True)
            currents_path.unlink(missing_ok=True)
        raise RealiseError(f"a written design file is one the build refuses, so none is kept: {error}") from None
    return [path for path, *_ in files]
