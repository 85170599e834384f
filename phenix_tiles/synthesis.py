import math
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

from .doherty import DESIGN_HZ, LOAD_OHM, _positive, pi_section

INDUCTOR = "inductor"
CAPACITOR = "capacitor"
GROUND = "gnd"
STAGES = ("main", "aux")
STATES = ("off", "on")
BLOCK_FRACTION = 0.1  # block reactance over the driver's half resistance
PICO = 1e-12
FEMTO = 1e-15


@dataclass(frozen=True)
class Element:
    name: str
    kind: str  # inductor or capacitor
    value: float  # H or F
    nodes: tuple[str, str]


class Stage(NamedTuple):
    ropt: float  # ohm, at the collector pin
    cdev: float  # F, the stage's own output capacitance
    feed: float | None = None  # H, the collector's DC feed spiral to vcc


class Emitter(NamedTuple):
    resistance: float  # ohm, input at Psat
    return_inductance: float  # H, the emitter's DC-return spiral
    capacitance: float = 0.0  # F, in parallel with the input resistance


@dataclass(frozen=True)
class Combiner:
    elements: tuple[Element, ...]
    impedances: dict[str, float]  # ohm, each section's Z0
    main: Stage
    aux: Stage
    load: float
    f0: float

    @property
    def current_ratio(self) -> float:
        """Auxiliary to main collector current amplitude at Psat, for equal collector swings."""
        return self.main.ropt / self.aux.ropt


@dataclass(frozen=True)
class Interstage:
    elements: tuple[Element, ...]
    impedances: dict[str, float]
    driver: float  # ohm, differential, drain to drain
    common: float  # ohm, the branches' input at the common node
    main: Emitter
    aux: Emitter
    drive_ratio: float
    f0: float


def _not_negative(name: str, value) -> float:
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number of zero or more, not {value!r}") from None
    if not math.isfinite(number) or number < 0:
        raise ValueError(f"{name} must be a number of zero or more, not {value!r}")
    return number


def _stage(name: str, stage) -> Stage:
    try:
        stage = Stage(*stage)
    except TypeError:
        raise ValueError(f"the {name} stage needs its Ropt and Cdev, not {stage!r}") from None
    feed = None if stage.feed is None else _positive(f"{name} collector feed", stage.feed)
    return Stage(_positive(f"{name} Ropt", stage.ropt), _positive(f"{name} Cdev", stage.cdev), feed)


def _emitter(name: str, emitter) -> Emitter:
    try:
        emitter = Emitter(*emitter)
    except TypeError:
        raise ValueError(f"the {name} emitter needs its resistance and return inductance, not {emitter!r}") from None
    return Emitter(_positive(f"{name} emitter resistance", emitter.resistance),
                   _positive(f"{name} return inductance", emitter.return_inductance),
                   _not_negative(f"{name} emitter capacitance", emitter.capacitance))


def _capacitor(name: str, value: float, node: str, other: str = GROUND) -> list[Element]:
    return [Element(name, CAPACITOR, value, (node, other))] if value > 0 else []


# PARALLEL DOHERTY 3 COMBINER

def _combiner_sections(main: Stage, aux: Stage, load: float) -> dict[str, float]:
    z03 = 2 * load
    z01 = math.sqrt(load * main.ropt * (1 + main.ropt / aux.ropt))
    return {"01": z01, "02": main.ropt * z03 / z01, "03": z03}


def _largest_feed(cdev: float, needed: float, omega: float) -> float:
    return math.inf if cdev <= needed else 1 / (omega ** 2 * (cdev - needed))


def largest_feed(stage: str, main, aux, load=LOAD_OHM, f0=DESIGN_HZ) -> float:
    """Largest collector feed inductance that absorbs the stage's Cdev in the combiner of main and aux.

    At this feed the stage's collector capacitor comes to zero; any feed at or below it fits. The
    answer is math.inf where the section holds the Cdev without a feed. Feeds given with the stages
    are not used.
    """
    if stage not in STAGES:
        raise ValueError(f"stage must be one of {', '.join(STAGES)}, not {stage!r}")
    stages = {"main": _stage("main", main), "aux": _stage("aux", aux)}
    load = _positive("load", load)
    f0 = _positive("f0", f0)

    z0 = _combiner_sections(stages["main"], stages["aux"], load)["01" if stage == "main" else "02"]
    omega = 2 * math.pi * f0
    return _largest_feed(stages[stage].cdev, pi_section(z0, f0).capacitance, omega)


def combiner(main, aux, load=LOAD_OHM, f0=DESIGN_HZ) -> Combiner:
    """Lumped parallel Doherty 3 of the CB Doherty paper (Section II, Fig. 1(e)).

    The main stage reaches the output node through section 01; the auxiliary stage through
    section 02 and then section 03, whose two inversions open its path at back-off. Both stages
    swing the same collector voltage at Psat, so each takes a current of Vswing / Ropt and the
    auxiliary current leads the main current by 90 degrees. Solving for each stage to see its own
    Ropt gives Z01^2 = RL Ropt_main (1 + Ropt_main / Ropt_aux) and Z02 = Ropt_main Z03 / Z01 with
    Z03 = 2 RL, which is eqs. (1) and (2) when the two Ropt are equal.

    Each stage is (Ropt, Cdev) or (Ropt, Cdev, feed), feed being the collector's DC feed spiral.
    The feed sits in shunt at the collector, where a larger capacitor resonates it, so the node
    keeps the net capacitance its section needs: the collector capacitor is the section's
    capacitance plus 1 / (w0^2 feed) less Cdev. This lets a feed absorb a Cdev above the section's
    own, up to the feed that largest_feed gives.
    """
    main = _stage("main", main)
    aux = _stage("aux", aux)
    load = _positive("load", load)
    f0 = _positive("f0", f0)
    omega = 2 * math.pi * f0

    impedances = _combiner_sections(main, aux, load)
    s01, s02, s03 = (pi_section(impedances[key], f0) for key in ("01", "02", "03"))

    # collector capacitors
    remainders = {}
    for name, stage, section, key in (("main", main, s01, "01"), ("aux", aux, s02, "02")):
        needed = section.capacitance
        resonated = 0.0 if stage.feed is None else 1 / (omega ** 2 * stage.feed)
        remainder = needed + resonated - stage.cdev

        # A feed of exactly the largest leaves a rounding error either side of zero here. Snap it
        # to zero, so that such a feed passes and the collector capacitor is left out.
        if stage.feed is not None and abs(remainder) <= 1e-9 * stage.cdev:
            remainder = 0.0
        if remainder < 0:
            largest = _largest_feed(stage.cdev, needed, omega) / PICO
            held = (f"the {needed / FEMTO:.1f} fF that section {key} (Z0 {impedances[key]:.1f} ohm) needs at its "
                    f"collector")
            if stage.feed is None:
                advice = f"a collector feed of at most {largest:.1f} pH absorbs it"
            else:
                held += (f" plus the {resonated / FEMTO:.1f} fF that its {stage.feed / PICO:.1f} pH collector feed"
                         f" resonates")
                advice = f"a feed of at most {largest:.1f} pH absorbs it"
            raise ValueError(f"{name} stage: Cdev of {stage.cdev / FEMTO:.1f} fF exceeds {held}; {advice}")
        remainders[name] = remainder

    # Each feed's far end is vcc, which its bypass holds at AC ground, so the feed is drawn to ground.
    feeds = [Element(f"L_feed_{name}", INDUCTOR, stage.feed, (f"collector_{name}", GROUND))
             for name, stage in (("main", main), ("aux", aux)) if stage.feed is not None]

    elements = [
        *_capacitor("C_main", remainders["main"], "collector_main"),
        Element("L01", INDUCTOR, s01.inductance, ("collector_main", "out")),
        Element("C_out", CAPACITOR, s01.capacitance + s03.capacitance, ("out", GROUND)),
        Element("L03", INDUCTOR, s03.inductance, ("junction", "out")),
        Element("C_junction", CAPACITOR, s02.capacitance + s03.capacitance, ("junction", GROUND)),
        Element("L02", INDUCTOR, s02.inductance, ("collector_aux", "junction")),
        *_capacitor("C_aux", remainders["aux"], "collector_aux"),
        *feeds,
    ]
    impedances = {f"Z{key}": z0 for key, z0 in impedances.items()}
    return Combiner(tuple(elements), impedances, main, aux, load, f0)


def collector_impedance(network: Combiner, stage: str, harmonic: int = 1, other: str = "off") -> complex:
    """Impedance the combiner presents at one stage's collector at harmonic times f0.

    The stage's own Cdev belongs to the device and is left out; its collector feed belongs to the
    network and stays in. Each feed ends at vcc, taken here as AC ground through vcc's bypass, so
    the harmonic impedances hold only while that bypass stays a short at the harmonic asked for.
    With other="off" the other stage's collector holds only its Cdev and its feed. With other="on"
    the other stage also drives the network as at Psat: its current at n f0 is taken with the
    fundamental's amplitude ratio and n times its 90 degree offset, as if both collector currents
    had one waveform a quarter period apart, which a class C auxiliary stage only approximates at
    the harmonics.
    """
    if stage not in STAGES:
        raise ValueError(f"stage must be one of {', '.join(STAGES)}, not {stage!r}")
    if other not in STATES:
        raise ValueError(f"other must be one of {', '.join(STATES)}, not {other!r}")
    if isinstance(harmonic, bool) or not isinstance(harmonic, (int, np.integer)) or harmonic < 1:
        raise ValueError(f"harmonic must be a whole number of 1 or more, not {harmonic!r}")

    partner = "aux" if stage == "main" else "main"
    own, far = getattr(network, stage), getattr(network, partner)
    omega = 2 * math.pi * network.f0 * harmonic

    # The 90 degree offset holds between the devices' own currents, so solve with both Cdev in
    # place and take the stage's Cdev current off afterwards.
    shunts = {"out": 1 / network.load,
              f"collector_{stage}": 1j * omega * own.cdev,
              f"collector_{partner}": 1j * omega * far.cdev}
    nodes, matrix = admittance(network.elements, omega, shunts)
    near, distant = nodes.index(f"collector_{stage}"), nodes.index(f"collector_{partner}")
    currents = np.zeros(len(nodes), dtype=complex)
    currents[near] = 1
    if other == "on":
        lead = 1 if stage == "main" else -1
        currents[distant] = own.ropt / far.ropt * np.exp(1j * lead * harmonic * math.pi / 2)
    voltage = solve(matrix, currents)[near]
    return complex(voltage / (1 - 1j * omega * own.cdev * voltage))


# NODAL SOLVE

def admittance(elements, omega: float, shunts: dict[str, complex] | None = None) -> tuple[list[str], np.ndarray]:
    """Nodal admittance matrix of elements at omega, ground removed; shunts adds admittances to ground."""
    shunts = shunts or {}
    nodes = sorted({node for element in elements for node in element.nodes} - {GROUND})
    missing = sorted(set(shunts) - set(nodes))
    if missing:
        raise ValueError(f"no element reaches node {', '.join(missing)}")
    index = {node: position for position, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)), dtype=complex)

    for element in elements:
        if element.kind == INDUCTOR:
            value = 1 / (1j * omega * element.value)
        elif element.kind == CAPACITOR:
            value = 1j * omega * element.value
        else:
            raise ValueError(f"element {element.name} is of unknown kind {element.kind!r}")
        ends = [index[node] for node in element.nodes if node != GROUND]
        for end in ends:
            matrix[end, end] += value
        if len(ends) == 2:
            matrix[ends[0], ends[1]] -= value
            matrix[ends[1], ends[0]] -= value

    for node, value in shunts.items():
        matrix[index[node], index[node]] += value
    return nodes, matrix


def solve(matrix: np.ndarray, currents: np.ndarray) -> np.ndarray:
    # At f0 the lattice balun leaves the drains' common mode floating and the matrix singular.
    # A least-squares solve still gives every voltage that the drive defines, since the floating
    # mode is common to the drains and does not reach the common node.
    voltages, *_ = np.linalg.lstsq(matrix, currents, rcond=None)
    return voltages


# INTERSTAGE

def _geometric_section(resistance: float, level: float) -> float:
    # Z0 of the emitter-side section that puts the branch's middle at the geometric mean of its ends
    return (resistance ** 3 * level) ** 0.25


def interstage(driver, main, aux, drive_ratio, common=None, main_section=None, aux_section=None,
               block=BLOCK_FRACTION, f0=DESIGN_HZ) -> Interstage:
    """Lumped interstage after the CB Doherty paper (Section IV-B, Fig. 8(b)), without transformers.

    A lattice balun takes the driver's differential drains to one common node. From there a main
    branch of three inverting pi-sections (03m, 02m, 01m) and an auxiliary branch of two (02a,
    01a) reach the CB emitters, so the main emitter lags the auxiliary one by 90 degrees.

    drive_ratio is the auxiliary to main emitter voltage amplitude at Psat. With each emitter's
    input resistance at Psat, it sets the power split, and so each branch's level at the common
    node; the two levels in parallel give common (the driver's resistance unless stated). Each
    branch's common-node section is matched to its level (Z03m = 2 Rs for an equal split, as in
    the paper) and its emitter-side section, unless given, puts the middle of the branch at the
    geometric mean of its ends. Emitter inputs are taken as a resistance in parallel with a
    capacitance; the driver is taken as resistive.

    Each emitter's return spiral sits in shunt at the emitter, where a larger capacitor resonates
    it, so the node keeps the net capacitance its section needs. A series MIM block at each drain
    keeps the drain's DC off the balun; its reactance, block times half the driver resistance,
    stays in series with each drain for the driver's centre-tapped load to absorb.
    """
    driver = _positive("driver resistance", driver)
    main = _emitter("main", main)
    aux = _emitter("aux", aux)
    drive_ratio = _positive("drive ratio", drive_ratio)
    common = driver if common is None else _positive("common node resistance", common)
    block = _positive("block", block)
    f0 = _positive("f0", f0)
    omega = 2 * math.pi * f0

    # branch levels at the common node
    power_ratio = drive_ratio ** 2 * main.resistance / aux.resistance  # auxiliary over main
    main_level = common * (1 + power_ratio)
    aux_level = common * (1 + 1 / power_ratio)

    z01m = _geometric_section(main.resistance, main_level) if main_section is None \
        else _positive("main section", main_section)
    z01a = _geometric_section(aux.resistance, aux_level) if aux_section is None \
        else _positive("aux section", aux_section)
    impedances = {
        "Z01m": z01m,
        "Z02m": z01m * math.sqrt(main_level / main.resistance),
        "Z03m": main_level,
        "Z01a": z01a,
        "Z02a": z01a * math.sqrt(aux_level / aux.resistance),
    }
    section = {key: pi_section(z0, f0) for key, z0 in impedances.items()}

    # emitter nodes
    emitter_capacitors = {}
    for name, emitter, key in (("main", main, "Z01m"), ("aux", aux, "Z01a")):
        needed = section[key].capacitance
        resonated = 1 / (omega ** 2 * emitter.return_inductance)
        if emitter.capacitance > needed + resonated:
            largest = 1 / (omega ** 2 * (emitter.capacitance - needed))
            raise ValueError(
                f"{name} emitter: {emitter.capacitance / FEMTO:.1f} fF of input capacitance exceeds the "
                f"{needed / FEMTO:.1f} fF that section {key[1:]} needs there plus the {resonated / FEMTO:.1f} fF "
                f"that the {emitter.return_inductance / PICO:.1f} pH return spiral resonates, so the return "
                f"spiral cannot be absorbed; one under {largest / PICO:.1f} pH can")
        emitter_capacitors[name] = needed + resonated - emitter.capacitance

    # balun
    lattice = math.sqrt(driver * common)
    block_capacitance = 1 / (omega * block * driver / 2)

    elements = [
        Element("C_block_p", CAPACITOR, block_capacitance, ("drain_p", "balun_p")),
        Element("C_block_n", CAPACITOR, block_capacitance, ("drain_n", "balun_n")),
        Element("L_balun_p", INDUCTOR, lattice / omega, ("balun_p", "common")),
        Element("C_balun_p", CAPACITOR, 1 / (omega * lattice), ("balun_p", GROUND)),
        Element("C_balun_n", CAPACITOR, 1 / (omega * lattice), ("balun_n", "common")),
        Element("L_balun_n", INDUCTOR, lattice / omega, ("balun_n", GROUND)),
        Element("C_common", CAPACITOR, section["Z03m"].capacitance + section["Z02a"].capacitance, ("common", GROUND)),

        Element("L03m", INDUCTOR, section["Z03m"].inductance, ("common", "main_2")),
        Element("C_main_2", CAPACITOR, section["Z03m"].capacitance + section["Z02m"].capacitance, ("main_2", GROUND)),
        Element("L02m", INDUCTOR, section["Z02m"].inductance, ("main_2", "main_1")),
        Element("C_main_1", CAPACITOR, section["Z02m"].capacitance + section["Z01m"].capacitance, ("main_1", GROUND)),
        Element("L01m", INDUCTOR, section["Z01m"].inductance, ("main_1", "emitter_main")),
        *_capacitor("C_emitter_main", emitter_capacitors["main"], "emitter_main"),
        Element("L_return_main", INDUCTOR, main.return_inductance, ("emitter_main", GROUND)),

        Element("L02a", INDUCTOR, section["Z02a"].inductance, ("common", "aux_1")),
        Element("C_aux_1", CAPACITOR, section["Z02a"].capacitance + section["Z01a"].capacitance, ("aux_1", GROUND)),
        Element("L01a", INDUCTOR, section["Z01a"].inductance, ("aux_1", "emitter_aux")),
        *_capacitor("C_emitter_aux", emitter_capacitors["aux"], "emitter_aux"),
        Element("L_return_aux", INDUCTOR, aux.return_inductance, ("emitter_aux", GROUND)),
    ]
    return Interstage(tuple(elements), impedances, driver, common, main, aux, drive_ratio, f0)


BALUN_NODES = {"drain_p", "drain_n", "balun_p", "balun_n"}


def _emitter_shunts(network: Interstage, omega: float) -> dict[str, complex]:
    return {f"emitter_{name}": 1 / emitter.resistance + 1j * omega * emitter.capacitance
            for name, emitter in (("main", network.main), ("aux", network.aux))}


def branch_voltages(network: Interstage, frequency: float | None = None) -> dict[str, complex]:
    """Voltages at the common node and both emitters for 1 A into the common node, balun left out."""
    omega = 2 * math.pi * (network.f0 if frequency is None else _positive("frequency", frequency))
    branches = [element for element in network.elements if not BALUN_NODES & set(element.nodes)]
    nodes, matrix = admittance(branches, omega, _emitter_shunts(network, omega))
    currents = np.zeros(len(nodes), dtype=complex)
    currents[nodes.index("common")] = 1
    voltages = solve(matrix, currents)
    return {name: complex(voltages[nodes.index(node)])
            for name, node in (("common", "common"), ("main", "emitter_main"), ("aux", "emitter_aux"))}


def driver_impedance(network: Interstage, frequency: float | None = None) -> complex:
    """Drain to drain impedance the whole interstage presents to the driver."""
    omega = 2 * math.pi * (network.f0 if frequency is None else _positive("frequency", frequency))
    nodes, matrix = admittance(network.elements, omega, _emitter_shunts(network, omega))
    currents = np.zeros(len(nodes), dtype=complex)
    currents[nodes.index("drain_p")] = 1
    currents[nodes.index("drain_n")] = -1
    voltages = solve(matrix, currents)
    return complex(voltages[nodes.index("drain_p")] - voltages[nodes.index("drain_n")])
