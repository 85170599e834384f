import tomllib
from dataclasses import dataclass
from pathlib import Path


class CornerError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    hbt: str  # sections of the kit's corner libraries
    res: str
    cap: str
    temp: float
    vdd: float


def read_corners(path: Path, names: tuple[str, ...]) -> dict[str, Corner]:
    """The named corners of a limits file, as the sections of the kit's corner libraries they name."""
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"no limits file {path.name}")
    try:
        corners = {entry["name"]: Corner(entry["name"], f"hbt_{entry.get('hbt', 'typ')}",
                                         f"res_{entry.get('res', 'typ')}", f"cap_{entry.get('cap', 'typ')}",
                                         float(entry["temp"]), float(entry["vdd"]))
                   for entry in tomllib.loads(path.read_text())["corner"]}
    except (ValueError, KeyError, TypeError) as error:
        raise CornerError(f"{path.name}: corners cannot be read ({type(error).__name__}: {error})") from None
    missing = [name for name in names if name not in corners]
    if missing:
        raise CornerError(f"{path.name} has no corner {', '.join(missing)}")
    return {name: corners[name] for name in names}
