import math
from typing import NamedTuple

import numpy as np
import skrf
from scipy.optimize import brentq

PEAK = 1.0  # load factor k at peak power
BACK_OFF = 0.5  # load factor k at 6 dB back-off
DROP = 0.2
GRID = np.linspace(0.01, 1.99, 199)  # f/f0
GRID_TOLERANCE = 1e-9
DESIGN_HZ = 28e9
LOAD_OHM = 50.0


class PiSection(NamedTuple):
    inductance: float  # H, series arm
    capacitance: float  # F, each shunt arm


def _positive(name: str, value) -> float:
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a positive number, not {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name} must be a positive number, not {value!r}")
    return number


# OUTPUT NETWORK

def carrier_impedance(f_over_f0, k, m):
    """Zc/Ropt seen by the carrier through TL1, with TL2 of impedance m RL ahead of RL."""
    k = _positive("k", k)
    m = _positive("m", m)
    theta = np.pi / 2 * np.asarray(f_over_f0, dtype=float)
    cos, sin = np.cos(theta), np.sin(theta)

    # Both fractions are multiplied through by cos(theta), so f0 itself gives 1/k and no
    # infinite tangent enters.
    load = k * (cos / m + 1j * sin) / (m * cos + 1j * sin)
    impedance = (load * cos + 1j * sin) / (cos + 1j * load * sin)
    return impedance if impedance.ndim else complex(impedance)


def carrier_impedance_network(f_over_f0, k, m, f0=DESIGN_HZ, load=LOAD_OHM):
    """Zc/Ropt of the same output network, cascaded as ideal lines in scikit-rf."""
    k = _positive("k", k)
    m = _positive("m", m)
    f0 = _positive("f0", f0)
    load = _positive("load", load)
    ratio = np.atleast_1d(np.asarray(f_over_f0, dtype=float))
    frequency = skrf.Frequency.from_f(ratio * f0, unit="Hz")
    optimum = 2 * m ** 2 * load

    # quarter-wave lines in air
    gamma = 2j * np.pi * frequency.f / skrf.constants.c
    quarter = skrf.constants.c / f0 / 4
    inverter = skrf.media.DefinedGammaZ0(frequency, z0_port=load, z0=optimum, gamma=gamma).line(quarter, unit="m")
    matching = skrf.media.DefinedGammaZ0(frequency, z0_port=load, z0=m * load, gamma=gamma).line(quarter, unit="m")
    termination = skrf.media.DefinedGammaZ0(frequency, z0_port=load, z0=load).match()

    # The peaking amplifier feeds the common node with the carrier's current at every frequency,
    # which is what eq. (3) assumes. An ideal transformer of impedance ratio 2k stands in for it.
    turns = math.sqrt(2 * k)
    abcd = np.tile(np.array([[turns, 0], [0, 1 / turns]], dtype=complex), (len(ratio), 1, 1))
    peaking = skrf.Network(frequency=frequency, s=skrf.network.a2s(abcd, load), z0=load)

    carrier = inverter ** peaking ** matching ** termination
    return carrier.z[:, 0, 0] / optimum


# BANDWIDTH

def _grid(grid) -> np.ndarray:
    grid = np.asarray(grid, dtype=float)
    if grid.ndim != 1 or grid.size < 3:
        raise ValueError(f"grid must be a 1-D array of at least 3 values of f/f0, not shape {grid.shape}")
    if not np.all(np.isfinite(grid)) or np.any(grid <= 0):
        raise ValueError("grid must hold finite positive values of f/f0")
    if np.any(np.diff(grid) <= 0):
        raise ValueError("grid must be strictly increasing")
    if not np.any(np.isclose(grid, 1.0, rtol=0, atol=GRID_TOLERANCE)):
        raise ValueError(f"grid from f/f0 = {grid[0]:g} to {grid[-1]:g} does not contain f0 (f/f0 = 1)")
    return grid


def band_edges(k, m, drop=DROP, grid=GRID) -> tuple[float, float]:
    """Lower and upper f/f0 around f0 between which Re(Zc) stays within drop of its f0 value."""
    k = _positive("k", k)
    m = _positive("m", m)
    drop = _positive("drop", drop)
    if drop >= 1:
        raise ValueError(f"drop must be below 1, not {drop!r}")
    grid = _grid(grid)

    centre = carrier_impedance(1.0, k, m).real

    def excess(ratio):
        return abs(carrier_impedance(ratio, k, m).real - centre) - drop * centre

    outside = np.array([excess(ratio) > 0 for ratio in grid])
    middle = int(np.argmin(abs(grid - 1.0)))
    below = np.flatnonzero(outside[:middle])
    above = middle + np.flatnonzero(outside[middle:])
    percent = f"{100 * drop:g} %"
    if below.size == 0:
        raise ValueError(f"grid does not bracket the lower band edge: Re(Zc) stays within {percent} "
                         f"of its f0 value down to f/f0 = {grid[0]:g}")
    if above.size == 0:
        raise ValueError(f"grid does not bracket the upper band edge: Re(Zc) stays within {percent} "
                         f"of its f0 value up to f/f0 = {grid[-1]:g}")

    lower = brentq(excess, grid[below[-1]], grid[below[-1] + 1])
    upper = brentq(excess, grid[above[0] - 1], grid[above[0]])
    return float(lower), float(upper)


def fractional_bandwidth(k, m, drop=DROP, grid=GRID) -> float:
    lower, upper = band_edges(k, m, drop, grid)
    return upper - lower


# LUMPED QUARTER-WAVE LINE

def pi_section(z0, f0) -> PiSection:
    z0 = _positive("z0", z0)
    f0 = _positive("f0", f0)
    omega = 2 * math.pi * f0
    return PiSection(inductance=z0 / omega, capacitance=1 / (omega * z0))
