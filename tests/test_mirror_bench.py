import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from phenix_tiles import build, kit

ROOT = Path(__file__).parent.parent
RUNS = ROOT / "build" / "tests" / "mirror_bench"
BENCH = ROOT / "benches" / "mirror.sp"
DESIGN = ROOT / "cells" / "mirror" / "mirror_8.toml"
CELL = "mirror_8"

RATIO = 8
VDD = 1.5  # the typical corner's output voltage
BASE_STEP = 0.5e-3  # V, each way, for the unit's transconductance
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
INCLUDE = re.compile(rf"^\.include\s+\S*\b{CELL}\.spice\s*$", re.MULTILINE)
UNIT = re.compile(r"^XR0\s+\S+\s+\S+\s+\S+\s+rppd\s+w=(\S+)\s+l=(\S+)", re.MULTILINE)
EMITTERS = re.compile(r"^XQ0\s.*\bNx=(\d+)", re.MULTILINE)


class BenchError(RuntimeError):
    pass


# NGSPICE

def figures(text: str, names) -> dict:
    found = {}
    for name, value in FIGURE.findall(text):
        if name in names:
            if name in found:
                raise BenchError(f"figure {name} printed twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise BenchError(f"figure {name} reads {value!r}, not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no figure {', '.join(missing)} in the ngspice output")
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise BenchError(f"figures {', '.join(bad)} are not finite")
    return found


def simulate(name: str, deck: str, names, netlist: Path | None = None) -> dict:
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on the path")
    folder = RUNS / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    (folder / "run.sp").write_text(deck)
    shutil.copy(Path(kit.kit_root()) / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    if netlist is not None:
        shutil.copy(netlist, folder / netlist.name)

    log = folder / "ngspice.log"
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=dict(os.environ, PDK=kit.KIT),
                                stdout=stream, stderr=subprocess.STDOUT, timeout=120)
    text = log.read_text()
    shown = log.relative_to(ROOT)
    if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode}), see {shown}")
    return figures(text, names)


def bench_deck(netlist: Path) -> str:
    # signoff drops the bench's own include, which points into the repository's build folder, so
    # the test points it at the netlist copied beside the deck instead.
    deck, count = INCLUDE.subn(f".include {netlist.name}", BENCH.read_text())
    if count != 1:
        raise BenchError(f"{BENCH.name} does not hold exactly one .include of {CELL}.spice")
    return deck


def unit_deck(netlist: Path, collector_a: float, lift_v: float) -> str:
    text = netlist.read_text()
    resistor = UNIT.search(text)
    emitters = EMITTERS.search(text)
    if not resistor or not emitters:
        raise BenchError(f"{netlist.name} has no reference unit XQ0 with its rppd XR0")
    width, length = resistor.groups()
    nx = emitters.group(1)
    return f"""unit one {CELL} unit at the reference's collector current

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ

* REFERENCE BIAS
* The buffer holds the base at the collector voltage without drawing the base current through
* the collector, so the collector carries exactly the set current with Vce equal to Vbe.
Xq_ref c_ref b_ref 0 0 npn13G2 Nx={nx}
Iset 0 c_ref dc {collector_a}
Ebase b_ref 0 c_ref 0 1

* COLLECTOR LIFTED
* At DC the lifted unit also runs warmer, and its self-heating gives most of the rise, so the
* Early voltage read here is the one the mirror sees, not the model's vef.
Xq_lift c_lift b_lift 0 0 npn13G2 Nx={nx}
Eb_lift b_lift 0 c_ref 0 1
Ec_lift c_lift_copy 0 c_ref 0 1
Vlift c_lift c_lift_copy dc {lift_v}

* BASE STEPPED
Xq_up c_up b_up 0 0 npn13G2 Nx={nx}
Eb_up b_up_copy 0 c_ref 0 1
Vb_up b_up b_up_copy dc {BASE_STEP}
Ec_up c_up 0 c_ref 0 1
Xq_down c_down b_down 0 0 npn13G2 Nx={nx}
Eb_down b_down_copy 0 c_ref 0 1
Vb_down b_down b_down_copy dc {-BASE_STEP}
Ec_down c_down 0 c_ref 0 1

* DEGENERATION
Xr_degeneration top 0 0 rppd w={width} l={length} m=1 b=0
Idegeneration 0 top dc {collector_a}

.control
set num_threads=1

op
let ib_ma = -i(Ebase) * 1000
let ic_lifted_ma = -i(Vlift) * 1000
let ic_up_ma = -i(Ec_up) * 1000
let ic_down_ma = -i(Ec_down) * 1000
let degeneration_v = v(top)
print ib_ma ic_lifted_ma ic_up_ma ic_down_ma degeneration_v
.endc

.end
"""


# HAND CALCULATION
# Every unit shares the base node, so each unit's Vbe and emitter drop add to the same voltage.
# The output collectors sit lift = Vout - Vref above the reference's, which at a fixed Vbe raises
# Ic by e = lift / VA, with VA the unit's DC Early voltage including its self-heating. The extra
# current lifts the emitter by R dIc and takes as much off Vbe, which takes gm R dIc back off Ic,
# so the rise that remains is x = e / (1 + gm R).
# Base current follows Vbe alone, so an output's base current is Ib (1 + x) / (1 + e).
# The reference carries its own collector and base current and the eight outputs' base currents:
#   Iref = Ic (1 + (1 + 8 (1 + x) / (1 + e)) / beta)
#   Iout = 8 Ic (1 + x)
# With x = e and equal base currents this is the undegenerated (1 + e) / (1 + 9 / beta), which
# overstates the error eightfold here. gm comes from the device, not from Ic / VT, because the
# model's emitter resistance and self-heating give 136 ohm against 104, about 0.3 points here.

def hand_error_pct(beta: float, early_v: float, gm_s: float, degeneration_ohm: float, lift_v: float) -> float:
    early = lift_v / early_v
    rise = early / (1 + gm_s * degeneration_ohm)
    output_base = (1 + rise) / (1 + early)
    ratio = (1 + rise) / (1 + (1 + RATIO * output_base) / beta)
    return 100 * (ratio - 1)


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    assert build.main([str(DESIGN), "--out", str(out)]) == 0
    return out / "schematic" / f"{CELL}.spice"


@pytest.fixture(scope="module")
def typical(netlist):
    return simulate("typical", bench_deck(netlist), ("iref_ma", "iout_ma", "vref_v", "ratio_error_pct"), netlist)


# BENCH FIGURE

def test_figure_is_the_magnitude_of_the_output_error(typical):
    expected = 100 * abs(typical["iout_ma"] - RATIO * typical["iref_ma"]) / (RATIO * typical["iref_ma"])
    assert typical["iref_ma"] == pytest.approx(0.25, rel=1e-6)
    assert typical["ratio_error_pct"] == pytest.approx(expected, rel=1e-4)
    assert 0 < typical["ratio_error_pct"] < 5


def test_typical_error_against_a_hand_calculation(typical, netlist):
    collector_a = typical["iref_ma"] * 1e-3
    lift_v = VDD - typical["vref_v"]
    unit = simulate("unit", unit_deck(netlist, collector_a, lift_v),
                    ("ib_ma", "ic_lifted_ma", "ic_up_ma", "ic_down_ma", "degeneration_v"))

    beta = typical["iref_ma"] / unit["ib_ma"]
    early_v = lift_v * typical["iref_ma"] / (unit["ic_lifted_ma"] - typical["iref_ma"])
    gm_s = (unit["ic_up_ma"] - unit["ic_down_ma"]) * 1e-3 / (2 * BASE_STEP)
    degeneration_ohm = unit["degeneration_v"] / collector_a
    hand = hand_error_pct(beta, early_v, gm_s, degeneration_ohm, lift_v)

    simulated = 100 * (typical["iout_ma"] - RATIO * typical["iref_ma"]) / (RATIO * typical["iref_ma"])
    shown = (f"simulated {simulated:+.3f} %, hand {hand:+.3f} % from beta {beta:.0f}, VA {early_v:.2f} V, "
             f"1/gm {1 / gm_s:.1f} ohm, R {degeneration_ohm:.1f} ohm, lift {lift_v:.3f} V")
    print(shown)
    assert math.copysign(1, hand) == math.copysign(1, simulated), shown
    assert abs(simulated) == pytest.approx(typical["ratio_error_pct"], rel=1e-4)
    # A third of the error catches a factor of two either way. The floor only stops a tiny error
    # from asking for more than the linearised algebra can give.
    assert abs(hand - simulated) <= max(abs(simulated) / 3, 0.1), shown


# MISSING OR GARBLED OUTPUT

NAMES = ("iout_ma", "ratio_error_pct")


@pytest.mark.parametrize("text", [
    "",
    "iout_ma = 2.009747e+00\n",
    "iout_ma = 2.009747e+00\nratio_error_pct = 4.87O336e-01\n",
    "iout_ma = 2.009747e+00\nratio_error_pct = nan\n",
    "iout_ma = 2.009747e+00\nratio_error_pct = 4.873336e-01\nratio_error_pct = 4.873336e-01\n",
], ids=["empty", "missing", "garbled", "nan", "twice"])
def test_parser_refuses_bad_output(text):
    with pytest.raises(BenchError):
        figures(text, NAMES)


def test_parser_reads_printed_figures():
    text = "No. of Data Rows : 1\niout_ma = 2.009747e+00\nratio_error_pct = 4.873336e-01\n"
    assert figures(text, NAMES) == {"iout_ma": 2.009747, "ratio_error_pct": 0.4873336}


def test_bench_without_its_cell_fails():
    deck = INCLUDE.sub("", BENCH.read_text())
    with pytest.raises(BenchError, match="ngspice failed"):
        simulate("no_cell", deck, NAMES)
