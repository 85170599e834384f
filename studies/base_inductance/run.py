import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import numpy as np
import skrf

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
    s = checked(s)
    return s[..., 0, 0] * s[..., 1, 1] - s[..., 0, 1] * s[..., 1, 0]


def rollett(s) -> np.ndarray:
    s = checked(s)
    numerator = 1 - abs(s[..., 0, 0]) ** 2 - abs(s[..., 1, 1]) ** 2 + abs(delta(s)) ** 2
    with np.errstate(divide="ignore"):
        return numerator / (2 * abs(s[..., 0, 1] * s[..., 1, 0]))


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

def read_network(path: Path) -> skrf.Network:
    if not path.is_file():
        raise StudyError(f"{path.name} was not written")
    network = skrf.Network(str(path))
    if network.nports != 2:
        raise StudyError(f"{path.name} has {network.nports} ports")
    if network.f[0] > BAND_HZ[0] + GRID_TOLERANCE_HZ or network.f[-1] < BAND_HZ[1] - GRID_TOLERANCE_HZ:
        raise StudyError(f"{path.name} does not span 1 to 60 GHz")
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

def build_cells() -> Path:
    result = subprocess.run([sys.executable, "-m", "phenix_tiles.build", *DESIGNS, "--out", "build"],
                            cwd=ROOT, env=dict(os.environ, PDK=KIT), capture_output=True, text=True)
    if result.returncode != 0:
        last = result.stderr.strip().splitlines()[-1:] or [f"exit {result.returncode}"]
        raise StudyError(f"cell build failed: {last[0]}")
    return ROOT / "build"


def spiceinit() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    path = Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise StudyError(f"kit {KIT} has no ngspice .spiceinit under $PDK_ROOT")
    return path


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

    log = folder / "ngspice.log"
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", "cb_stage.sp"], cwd=folder, env=dict(os.environ, PDK=KIT),
                                stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text()
    shown = log.relative_to(ROOT)
    if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise StudyError(f"ngspice failed for lb = {lb_ph} pH (exit {result.returncode}), see {shown}")
    bias = re.search(r"^collector_ma\s*=\s*(\S+)", text, re.MULTILINE)
    if not bias:
        raise StudyError(f"no collector current in {shown}")
    return folder / "cb_stage.s2p", float(bias.group(1))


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


# REPORT

def main() -> int:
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


if __name__ == "__main__":
    sys.exit(main())
