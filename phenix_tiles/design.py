import math
import tomllib
from pathlib import Path

from .router import Current


class DesignError(ValueError):
    pass


# SCHEMAS
# Every key of a design file, with its type. A float key takes an integer too.
SCHEMAS = {
    "hbt_array": {
        "cell": str,
        "generator": str,
        "emitters_per_unit": int,
        "units": int,
        "ballast_length": float,
        "ballast_ohm": float,
        "feed_width": float,
        "feed_length": float,
        "bypass_width": float,
        "bypass_length": float,
        "bypass_limit_ph": float,
        "collector_width": float,
        "emitter_feed_width": float,
        "base_width": float,
        "ground_width": float,
        "feed_arm_width": float,
        "feed_arm_lift": float,
        "feed_arm_offset": float,
        "ring_width": float,
        "feed_harmonic_limit_ohm": float,
        "feed_collector_spread_limit": float,
        "feed_emitter_spread_limit": float,
        "currents": str,
    },
    "mim_array": {
        "cell": str,
        "generator": str,
        "capacitors": dict,
        "unit_width": float,
        "unit_length": float,
        "columns": int,
        "currents": str,
    },
    "rppd_bias": {
        "cell": str,
        "generator": str,
        "resistance_ohm": float,
        "segments": int,
        "arrangement": str,
        "min_width": float,
        "currents": str,
    },
    "mirror": {
        "cell": str,
        "generator": str,
        "emitters_per_unit": int,
        "ratio": int,
        "degeneration_ohm": float,
        "degeneration_width": float,
        "ring_width": float,
        "currents": str,
    },
    "spiral": {
        "cell": str,
        "generator": str,
        "width": float,
        "spacing": float,
        "inner_diameter": float,
        "turns": int,
        "currents": str,
    },
}

CURRENT_KEYS = {"dc_ma": float, "rms_ma": float, "peak_ma": float, "pins": list}


def _type_ok(value, expected) -> bool:
    if isinstance(value, bool):
        return expected is bool
    if expected is float:
        return isinstance(value, (int, float))
    return isinstance(value, expected)


def _check(path: Path, table: dict, schema: dict, where: str = "") -> None:
    for key, expected in schema.items():
        if key not in table:
            raise DesignError(f"{path}: missing key {where}{key}")
        if not _type_ok(table[key], expected):
            raise DesignError(
                f"{path}: key {where}{key} is {type(table[key]).__name__}, not {expected.__name__}")
    for key in table:
        if key not in schema:
            raise DesignError(f"{path}: unknown key {where}{key}")


def read_toml(path: Path) -> dict:
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DesignError(f"{path}: no such design file") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not TOML ({error})") from None


def load(path) -> dict:
    path = Path(path)
    table = read_toml(path)
    generator = table.get("generator")
    if generator not in SCHEMAS:
        raise DesignError(f"{path}: key generator is {generator!r}, not one of {sorted(SCHEMAS)}")
    _check(path, table, SCHEMAS[generator])
    for key, value in table.items():
        if isinstance(value, (int, float)) and not isinstance(value, bool) and value <= 0:
            raise DesignError(f"{path}: key {key} must be positive")
    table["path"] = path
    table["currents"] = load_currents(path.parent / table["currents"])
    return table


def _finite_currents(path: Path, name: str, entry: dict) -> None:
    for key in ("dc_ma", "rms_ma", "peak_ma"):
        if not math.isfinite(entry[key]):
            raise DesignError(f"{path}: key terminal.{name}.{key} is {entry[key]}, no finite current")


def load_currents(path) -> dict:
    """Current table: a source note, the DC, rms and peak current of each terminal with the device pins it
    flows in, and the ports that carry DC only."""
    path = Path(path)
    table = read_toml(path)
    if not isinstance(table.get("source"), str) or not table["source"].strip():
        raise DesignError(f"{path}: missing key source")
    terminals = table.get("terminal")
    if not isinstance(terminals, dict) or not terminals:
        raise DesignError(f"{path}: missing key terminal")
    for key in table:
        if key not in ("source", "terminal", "dc_ports"):
            raise DesignError(f"{path}: unknown key {key}")
    currents = {}
    peaks = {}
    pins = {}
    for name, entry in terminals.items():
        if not isinstance(entry, dict):
            raise DesignError(f"{path}: key terminal.{name} is not a table")
        _check(path, entry, CURRENT_KEYS, f"terminal.{name}.")
        _finite_currents(path, name, entry)
        if min(entry["dc_ma"], entry["rms_ma"], entry["peak_ma"]) < 0:
            raise DesignError(f"{path}: key terminal.{name} has a negative current")
        if not entry["pins"] or not all(isinstance(pin, str) and pin.count(".") == 1 for pin in entry["pins"]):
            raise DesignError(f"{path}: key terminal.{name}.pins must list DEVICE.PIN names")
        pins[name] = list(entry["pins"])
        currents[name] = Current(float(entry["dc_ma"]), float(entry["rms_ma"]))
        peaks[name] = float(entry["peak_ma"])
    dc_ports = table.get("dc_ports", [])
    if not isinstance(dc_ports, list) or not all(isinstance(port, str) and port for port in dc_ports):
        raise DesignError(f"{path}: key dc_ports must list port names")
    if len(set(dc_ports)) != len(dc_ports):
        raise DesignError(f"{path}: key dc_ports names a port twice")
    return {"source": table["source"], "terminal": currents, "peak": peaks, "pins": pins, "dc_ports": dc_ports,
            "path": path}


def require(currents: dict, *names: str) -> None:
    missing = [name for name in names if name not in currents["terminal"]]
    if missing:
        raise DesignError(f"{currents['path']}: missing key terminal.{missing[0]}")
