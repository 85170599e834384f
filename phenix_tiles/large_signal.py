import cmath
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SAMPLES_PER_PERIOD = 64
CONDUCTION_SAMPLES = 3600  # a period, a tenth of a degree each
WHOLE_TOLERANCE = 1e-6  # periods
EDGE_TOLERANCE = 1e-3  # of a period, between the record's ends and the window's
COMPRESSION_DB = 3.0
CONDUCTION_THRESHOLD = 0.1  # of the peak current


class MeasureError(RuntimeError):
    pass


# NGSPICE RAW FILE

def read_raw(path: Path, names: tuple[str, ...] = ()) -> dict[str, np.ndarray]:
    """Real vectors of an ngspice binary raw file, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no raw file {path.name}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path.name} is not an ngspice binary raw file")
    try:
        header = data[:marker].decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise MeasureError(f"{path.name} has a garbled header") from None

    fields, variables, listing = {}, [], False
    for line in header:
        if listing:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(variables):
                raise MeasureError(f"{path.name}: unparsed variable line {line!r}")
            variables.append(parts[1].lower())
        elif line.startswith("Variables:"):
            listing = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
        elif line.strip():
            raise MeasureError(f"{path.name}: unparsed header line {line!r}")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path.name} does not state its variables and points") from None
    if "complex" in fields.get("Flags", "") or fields.get("Flags", "real") != "real":
        raise MeasureError(f"{path.name} holds {fields.get('Flags')} data, not real")
    if count != len(variables) or count == 0:
        raise MeasureError(f"{path.name} lists {len(variables)} of {count} variables")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points or points == 0:
        raise MeasureError(f"{path.name} holds {len(body)} bytes for {points} points of {count} variables")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path.name} holds nan or inf")
    vectors = {name: table[:, index].copy() for index, name in enumerate(variables)}
    missing = [name for name in names if name.lower() not in vectors]
    if missing:
        raise MeasureError(f"{path.name} lacks {', '.join(missing)}")
    return vectors


# FOURIER COMPONENTS

def _resampled(time, values, frequency: float, start: float, stop: float,
               samples: int = SAMPLES_PER_PERIOD) -> tuple[np.ndarray, int]:
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasureError(f"{values.size} values against {time.size} time points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("the record holds nan or inf")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the record's time does not rise")
    if not frequency > 0:
        raise MeasureError(f"frequency {frequency:g}")
    periods = (stop - start) * frequency
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > WHOLE_TOLERANCE:
        raise MeasureError(f"the window holds {periods:.6f} periods, not a whole number")
    edge = EDGE_TOLERANCE / frequency
    if time[0] > start + edge or time[-1] < stop - edge:
        raise MeasureError(f"the record spans {time[0]:.4g} to {time[-1]:.4g} s, "
                           f"not the window {start:.4g} to {stop:.4g} s")
    count = samples * whole
    grid = start + np.arange(count) * (stop - start) / count
    return np.interp(grid, time, values), whole


def phasor(time, values, frequency: float, start: float, stop: float, order: int = 1) -> complex:
    """Peak phasor of one harmonic over a whole number of periods, phase referred to t = 0."""
    samples, whole = _resampled(time, values, frequency, start, stop)
    if not 1 <= order < SAMPLES_PER_PERIOD // 2:
        raise MeasureError(f"harmonic {order} cannot be resolved")
    spectrum = np.fft.rfft(samples) / samples.size
    return complex(2 * spectrum[whole * order] * np.exp(-2j * math.pi * order * frequency * start))


def average(time, values, frequency: float, start: float, stop: float) -> float:
    """DC component over a whole number of periods."""
    samples, _ = _resampled(time, values, frequency, start, stop)
    return float(samples.mean())


def conduction_deg(time, current, frequency: float, start: float, stop: float) -> float:
    """Share of the period, in degrees, in which a current exceeds a tenth of its peak."""
    samples, _ = _resampled(time, current, frequency, start, stop, CONDUCTION_SAMPLES)
    peak = samples.max()
    if not peak > 0:
        raise MeasureError("the current never flows forward in the window")
    return float(360 * np.mean(samples > CONDUCTION_THRESHOLD * peak))


def transport_current(time, emitter_current, base_emitter_charge) -> np.ndarray:
    """Current carried across the base from emitter to collector: the emitter terminal's current less
    the current that charges the base-emitter junction and its stored charge."""
    time = np.asarray(time, dtype=float)
    emitter_current = np.asarray(emitter_current, dtype=float)
    base_emitter_charge = np.asarray(base_emitter_charge, dtype=float)
    if not time.shape == emitter_current.shape == base_emitter_charge.shape or time.ndim != 1 or time.size < 3:
        raise MeasureError(f"{emitter_current.size} currents and {base_emitter_charge.size} charges against "
                           f"{time.size} time points")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the record's time does not rise")
    return -emitter_current - np.gradient(base_emitter_charge, time)


def dbm(watts: float) -> float:
    if not watts > 0:
        raise MeasureError(f"{watts:g} W has no level in dBm")
    return 10 * math.log10(watts * 1e3)


# ONE DRIVE STEP

@dataclass(frozen=True)
class Step:
    available_dbm: float
    pout_w: float  # at f0 into the load
    pin_w: float  # at f0 into the stage's input
    pdc_w: float  # every supply
    phase_deg: float  # output against the source
    input_ohm: complex  # large-signal input impedance at f0
    settle_db: float  # change of pout between the last two windows

    @property
    def gain_db(self) -> float:
        return dbm(self.pout_w) - dbm(self.pin_w)

    @property
    def pae(self) -> float:
        if not self.pdc_w > 0:
            raise MeasureError(f"DC power {self.pdc_w:g} W")
        return (self.pout_w - self.pin_w) / self.pdc_w


def measure_step(wave: dict, available_dbm: float, frequency: float, start: float, stop: float,
                 previous: float, load_ohm: float, supplies: dict[str, float]) -> Step:
    """Figures of one drive step from its last window [start, stop] and the window before, from previous.

    The wave holds time, the source's open-circuit voltage, the input's voltage and current,
    the output's voltage, the load resistor's current, and each supply's current under its name.
    supplies maps each supply current's name to the supply's voltage; ngspice counts a supply's
    current into its positive terminal, so a supply that delivers power has a negative current."""
    needed = ("time", "source", "input_v", "input_i", "output_v", "load_i", *supplies)
    missing = [name for name in needed if name not in wave]
    if missing:
        raise MeasureError(f"the wave lacks {', '.join(missing)}")
    if not load_ohm > 0:
        raise MeasureError(f"load resistance {load_ohm:g} ohm")
    time = wave["time"]

    def fundamental(name: str, begin: float = start, end: float = stop) -> complex:
        return phasor(time, wave[name], frequency, begin, end)

    load = fundamental("load_i")
    pout = 0.5 * load_ohm * abs(load) ** 2
    earlier = 0.5 * load_ohm * abs(fundamental("load_i", previous, start)) ** 2
    voltage, current = fundamental("input_v"), fundamental("input_i")
    pin = 0.5 * (voltage * current.conjugate()).real
    if not pin > 1e-6 * 0.5 * abs(voltage) * abs(current):
        raise MeasureError(f"the input takes {pin:g} W at {available_dbm:g} dBm available")
    if abs(current) == 0 or abs(fundamental("source")) == 0:
        raise MeasureError(f"no drive at {available_dbm:g} dBm available")
    pdc = sum(-volts * average(time, wave[name], frequency, start, stop) for name, volts in supplies.items())
    phase = math.degrees(cmath.phase(fundamental("output_v") / fundamental("source")))
    return Step(available_dbm, pout, pin, pdc, phase, voltage / current, abs(dbm(pout) - dbm(earlier)))


# SWEEP

def saturation(steps: list[Step], compression_db: float = COMPRESSION_DB) -> int:
    """Index of the first step whose gain lies compression_db or more under the highest gain before it."""
    if not steps:
        raise MeasureError("the sweep holds no step")
    levels = [step.available_dbm for step in steps]
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise MeasureError("the sweep's drive does not rise step by step")
    highest = -math.inf
    for index, step in enumerate(steps):
        highest = max(highest, step.gain_db)
        if highest - step.gain_db >= compression_db:
            return index
    reached = highest - steps[-1].gain_db
    raise MeasureError(f"the sweep ends at {reached:.2f} dB of compression at {levels[-1]:g} dBm available, "
                       f"short of {compression_db:g} dB")


def am_pm_deg(steps: list[Step], until: int) -> float:
    """Largest change of the output's phase from the first step up to step until."""
    if not 0 <= until < len(steps):
        raise MeasureError(f"step {until} of {len(steps)}")
    first = steps[0].phase_deg
    return max(abs((step.phase_deg - first + 180) % 360 - 180) for step in steps[:until + 1])


def best(values: list[float]) -> int:
    """Index of the greatest value; the first of equal ones."""
    if not values:
        raise MeasureError("nothing to choose from")
    if any(not math.isfinite(value) for value in values):
        raise MeasureError("a value to choose from is nan or inf")
    return max(range(len(values)), key=lambda index: (values[index], -index))


# HAND ESTIMATE

def load_line_w(supply_v: float, knee_v: float, resistance_ohm: float) -> float:
    """Fundamental power of a collector swinging from the supply down to the knee across R."""
    if not resistance_ohm > 0 or not supply_v > knee_v:
        raise MeasureError(f"load line of {supply_v:g} V, knee {knee_v:g} V, {resistance_ohm:g} ohm")
    return (supply_v - knee_v) ** 2 / (2 * resistance_ohm)
