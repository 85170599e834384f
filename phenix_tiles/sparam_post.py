import argparse
import os
import sys
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

from .twoport import delta, rollett

BAND_HZ = (1e9, 60e9)
CARRIER_HZ = 28e9
GRID_TOLERANCE_HZ = 1e6  # how far a band edge or the carrier may sit from its grid point
STEP_HZ = 1e9  # widest grid step; a coarser sweep could step over a narrow dip in K
STAGE_FILE = "sparam.s2p"  # both stages biased
MAIN_FILE = "sparam_main.s2p"  # the auxiliary stage's bias off


class PostError(RuntimeError):
    pass


# TOUCHSTONE

def read_network(path: Path) -> skrf.Network:
    """A two-port with finite S on a rising grid that covers 1 to 60 GHz without a gap and holds 28 GHz."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"no Touchstone file {path}")
    if path.stat().st_size == 0:
        raise PostError(f"{path} is empty")
    try:
        # skrf warns of a falling grid and goes on; the grid is checked below instead.
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(str(path))
    except Exception as error:
        raise PostError(f"{path} is no Touchstone file ({type(error).__name__}: {error})") from None

    if network.nports != 2:
        raise PostError(f"{path} is a {network.nports}-port, not a two-port")
    hz = network.f
    if hz.size == 0:
        raise PostError(f"{path} holds no frequency")
    # skrf reads the rows after a falling frequency as noise data, which wrs2p never writes, so such a grid
    # comes back shortened and marked noisy.
    if network.noisy or not np.all(np.isfinite(hz)) or np.any(np.diff(hz) <= 0):
        raise PostError(f"{path}: its frequencies do not rise from point to point")
    if hz[0] > BAND_HZ[0] + GRID_TOLERANCE_HZ or hz[-1] < BAND_HZ[1] - GRID_TOLERANCE_HZ:
        raise PostError(f"{path} spans {hz[0] / 1e9:g} to {hz[-1] / 1e9:g} GHz, "
                        f"not {BAND_HZ[0] / 1e9:g} to {BAND_HZ[1] / 1e9:g} GHz")
    low, high = hz[:-1], hz[1:]
    touching = (high > BAND_HZ[0] + GRID_TOLERANCE_HZ) & (low < BAND_HZ[1] - GRID_TOLERANCE_HZ)
    wide = np.flatnonzero(touching & (high - low > STEP_HZ + GRID_TOLERANCE_HZ))
    if wide.size:
        raise PostError(f"{path} steps from {low[wide[0]] / 1e9:g} to {high[wide[0]] / 1e9:g} GHz, "
                        f"more than {STEP_HZ / 1e9:g} GHz")
    if not np.all(np.isfinite(network.s)):
        raise PostError(f"{path} holds nan or inf in S")
    carrier_index(network, path)
    return network


def in_band(hz: np.ndarray) -> np.ndarray:
    return (hz >= BAND_HZ[0] - GRID_TOLERANCE_HZ) & (hz <= BAND_HZ[1] + GRID_TOLERANCE_HZ)


def carrier_index(network: skrf.Network, path: Path) -> int:
    found = np.flatnonzero(abs(network.f - CARRIER_HZ) <= GRID_TOLERANCE_HZ)
    if found.size != 1:
        raise PostError(f"{path} has {found.size} points within {GRID_TOLERANCE_HZ / 1e6:g} MHz of "
                        f"{CARRIER_HZ / 1e9:g} GHz, not one")
    return int(found[0])


# FIGURES

@dataclass(frozen=True)
class Figures:
    k_min: float
    k_at_hz: float
    delta_max: float
    delta_at_hz: float
    gain_db: float


def gain_db(network: skrf.Network, path: Path) -> float:
    s21 = network.s[carrier_index(network, path), 1, 0]
    if s21 == 0:
        raise PostError(f"{path}: S21 is zero at {CARRIER_HZ / 1e9:g} GHz")
    return float(20 * np.log10(abs(s21)))


def figures(network: skrf.Network, path: Path) -> Figures:
    """Least K and greatest |delta| over the band, and the gain at the carrier."""
    band = in_band(network.f)
    hz, s = network.f[band], network.s[band]
    k = rollett(s)
    undefined = np.flatnonzero(~np.isfinite(k))
    if undefined.size:
        raise PostError(f"{path}: S12 S21 is zero at {hz[undefined[0]] / 1e9:g} GHz, where K is undefined")
    magnitude = abs(delta(s))
    least, greatest = int(np.argmin(k)), int(np.argmax(magnitude))
    return Figures(float(k[least]), float(hz[least]), float(magnitude[greatest]), float(hz[greatest]),
                   gain_db(network, path))


# REPORT

def report(stage: Path, main: Path) -> list[str]:
    """The lines that signoff reads as figures, then the worst points' frequencies in a line it does not."""
    found = figures(read_network(stage), stage)
    main_gain_db = gain_db(read_network(main), main)
    values = {"k_min": found.k_min, "delta_max": found.delta_max, "gain_db": found.gain_db,
              "main_gain_db": main_gain_db}
    lines = [f"{name} = {value:.9g}" for name, value in values.items()]
    lines.append(f"worst points over {BAND_HZ[0] / 1e9:g} to {BAND_HZ[1] / 1e9:g} GHz: "
                 f"k_min at {found.k_at_hz / 1e9:g} GHz, delta_max at {found.delta_at_hz / 1e9:g} GHz")
    return lines


def default_file(name: str) -> Path:
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise PostError(f"no file given for {name} and SIGNOFF_DIR is not set")
    return Path(folder) / name


def failed(reason: str) -> int:
    # Keep the reason on one line: a second line of a library's message could read as "name = number".
    print("sparam_post: " + " ".join(reason.split()), file=sys.stderr)
    return 1


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m phenix_tiles.sparam_post",
        description="K min, |delta| max and gain of the output stage's sparam bench, as signoff figures.")
    parser.add_argument("--stage", type=Path,
                        help=f"Touchstone file with both stages biased, $SIGNOFF_DIR/{STAGE_FILE} by default")
    parser.add_argument("--main", type=Path,
                        help=f"Touchstone file with the auxiliary stage's bias off, "
                             f"$SIGNOFF_DIR/{MAIN_FILE} by default")
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return 0 if stop.code == 0 else 1

    try:
        lines = report(args.stage or default_file(STAGE_FILE), args.main or default_file(MAIN_FILE))
    except PostError as error:
        return failed(str(error))
    except Exception as error:  # a crash must fail the bench, never print a figure
        return failed(f"crashed: {type(error).__name__}: {error}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
