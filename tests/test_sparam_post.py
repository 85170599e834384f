import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from phenix_tiles import sparam_post, twoport
from phenix_tiles.sparam_post import PostError
from phenix_tiles.twoport import TwoPortError

ROOT = Path(__file__).parent.parent
GRID = np.arange(2, 121) * 0.5e9
CARRIER = 54  # index of 28 GHz on GRID
COARSE = np.arange(1, 61) * 1e9  # at the widest step allowed
FIGURE_LINE = re.compile(r"\s*(?:\w+\.)?([A-Za-z_]\w*)\s*=\s*(\S*)")  # what signoff reads as "name = number"


# HAND VALUES
# A matched symmetric attenuator has S11 = S22 = 0 and S21 = S12 = a, so delta = -a^2 and
# K = (1 + a^4) / (2 a^2). At a = 0.5, K = 1.0625 / 0.5 = 2.125, |delta| = 0.25 and S21 is -6.0206 dB.
# The unstable two-port has S11 = S22 = 0.5, S21 = 2 and S12 = 0.2, so delta = 0.25 - 0.4 = -0.15 and
# K = (1 - 0.25 - 0.25 + 0.0225) / (2 x 0.4) = 0.653125, under 1.
# The spread two-port has S11 = S22 = 0.9, S21 = 3j and S12 = 0.1j, so S12 S21 = -0.3 and
# delta = 0.81 + 0.3 = 1.11; K = (1 - 0.81 - 0.81 + 1.2321) / 0.6 = 1.0201667, over 1 with |delta| over 1.

def attenuator(a: float) -> np.ndarray:
    return np.array([[0, a], [a, 0]], dtype=complex)


UNSTABLE = np.array([[0.5, 0.2], [2.0, 0.5]], dtype=complex)
SPREAD = np.array([[0.9, 0.1j], [3j, 0.9]], dtype=complex)


def grid_of(matrix: np.ndarray, hz=GRID) -> np.ndarray:
    return np.repeat(matrix[np.newaxis], len(hz), axis=0)


def touchstone(path: Path, hz, s) -> Path:
    """A Touchstone file in ngspice's form: Hz, real and imaginary parts, S11 S21 S12 S22."""
    rows = ["# Hz S RI R 50"]
    for f, m in zip(hz, s):
        parts = (m[0, 0], m[1, 0], m[0, 1], m[1, 1])
        rows.append(f"{f:.9e} " + " ".join(f"{part.real:.9e} {part.imag:.9e}" for part in parts))
    path.write_text("\n".join(rows) + "\n")
    return path


def figures_of(path: Path) -> sparam_post.Figures:
    return sparam_post.figures(sparam_post.read_network(path), path)


def read_figures(text: str) -> dict[str, list[str]]:
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            found.setdefault(match[1], []).append(match[2])
    return found


# TWO-PORT FIGURES

@pytest.mark.parametrize("s, k, d", [
    (attenuator(0.5), 2.125, -0.25),
    (UNSTABLE, 0.653125, -0.15),
    (SPREAD, 0.6121 / 0.6, 1.11),
], ids=["attenuator", "unstable", "spread"])
def test_k_and_delta_of_hand_worked_matrices(s, k, d):
    assert twoport.rollett(s) == pytest.approx(k, rel=1e-12, abs=0)
    assert twoport.delta(s) == pytest.approx(d, rel=1e-12, abs=0)


def test_k_and_delta_over_a_band_keep_its_shape():
    s = np.stack([attenuator(0.5), UNSTABLE, SPREAD])
    assert twoport.rollett(s) == pytest.approx([2.125, 0.653125, 0.6121 / 0.6], rel=1e-12, abs=0)
    assert abs(twoport.delta(s)) == pytest.approx([0.25, 0.15, 1.11], rel=1e-12, abs=0)


def test_k_without_feedback_is_not_finite():
    assert math.isinf(twoport.rollett(np.array([[0.1, 0], [2, 0.1]])))


@pytest.mark.parametrize("s", [np.eye(3), np.ones(2), np.ones((4, 2, 3))], ids=["3 x 3", "vector", "2 x 3"])
def test_other_than_2_x_2_matrices_fail(s):
    with pytest.raises(TwoPortError, match="not 2 x 2"):
        twoport.rollett(s)


# FIGURES OF A FILE

def test_attenuator_file_against_hand_values(tmp_path):
    found = figures_of(touchstone(tmp_path / "a.s2p", GRID, grid_of(attenuator(0.5))))
    assert found.k_min == pytest.approx(2.125, rel=1e-9, abs=0)
    assert found.delta_max == pytest.approx(0.25, rel=1e-9, abs=0)
    assert found.gain_db == pytest.approx(20 * math.log10(0.5), rel=1e-9, abs=0)
    assert found.gain_db == pytest.approx(-6.0206, rel=2e-5, abs=0)


def test_unstable_file_against_hand_values(tmp_path):
    found = figures_of(touchstone(tmp_path / "u.s2p", GRID, grid_of(UNSTABLE)))
    assert found.k_min == pytest.approx(0.653125, rel=1e-9, abs=0)
    assert found.delta_max == pytest.approx(0.15, rel=1e-9, abs=0)
    assert found.gain_db == pytest.approx(20 * math.log10(2), rel=1e-9, abs=0)


@pytest.mark.parametrize("first, last", [(UNSTABLE, SPREAD), (SPREAD, UNSTABLE)], ids=["k first", "k last"])
def test_least_k_and_greatest_delta_at_either_end_of_the_band(tmp_path, first, last):
    s = grid_of(attenuator(0.5))
    s[0], s[-1] = first, last
    found = figures_of(touchstone(tmp_path / "w.s2p", GRID, s))
    k_end, delta_end = (GRID[0], GRID[-1]) if first is UNSTABLE else (GRID[-1], GRID[0])
    assert found.k_min == pytest.approx(0.653125, rel=1e-9, abs=0)
    assert found.k_at_hz == k_end
    assert found.delta_max == pytest.approx(1.11, rel=1e-9, abs=0)
    assert found.delta_at_hz == delta_end


def test_points_outside_the_band_are_left_out(tmp_path):
    hz = np.arange(2, 243) * 0.25e9
    s = grid_of(attenuator(0.5), hz)
    s[0], s[-1] = UNSTABLE, SPREAD
    found = figures_of(touchstone(tmp_path / "o.s2p", hz, s))
    assert found.k_min == pytest.approx(2.125, rel=1e-9, abs=0)
    assert found.delta_max == pytest.approx(0.25, rel=1e-9, abs=0)


# S21 of 3 + 4j is 5, 13.9794 dB; its neighbours hold 2, 6.0206 dB.

def test_gain_is_the_files_own_s21_at_28_ghz(tmp_path):
    s = grid_of(attenuator(0.5))
    s[CARRIER - 1] = s[CARRIER + 1] = attenuator(2.0)
    s[CARRIER] = [[0.1, 0.2], [3 + 4j, 0.1]]
    found = figures_of(touchstone(tmp_path / "g.s2p", GRID, s))
    assert found.gain_db == pytest.approx(13.9794001, rel=1e-8, abs=0)


@pytest.mark.parametrize("offset, message", [(0.9e6, None), (-0.9e6, None), (1.1e6, "0 points"),
                                             (-1.1e6, "0 points")],
                         ids=["just above", "just below", "past above", "past below"])
def test_carrier_off_the_grid_by_its_tolerance(tmp_path, offset, message):
    hz = GRID.copy()
    hz[CARRIER] += offset
    path = touchstone(tmp_path / "c.s2p", hz, grid_of(attenuator(0.5)))
    if message is None:
        assert figures_of(path).gain_db == pytest.approx(-6.0206, rel=2e-5, abs=0)
        return
    with pytest.raises(PostError, match=message):
        sparam_post.read_network(path)


def test_two_points_at_the_carrier_fail(tmp_path):
    hz = np.sort(np.append(GRID, 28e9 + 0.5e6))
    with pytest.raises(PostError, match="2 points"):
        sparam_post.read_network(touchstone(tmp_path / "c.s2p", hz, grid_of(attenuator(0.5), hz)))


@pytest.mark.parametrize("hz, index, offset, message", [
    (GRID, 0, 0.9e6, None), (GRID, 0, 1.1e6, "spans"), (GRID, -1, -0.9e6, None), (GRID, -1, -1.1e6, "spans"),
    (COARSE, 29, 0.9e6, None), (COARSE, 29, 1.1e6, "steps from 29 to 30.0011 GHz"),
], ids=["start just in", "start past", "stop just in", "stop past", "step just in", "step past"])
def test_band_edges_and_grid_step_by_their_tolerance(tmp_path, hz, index, offset, message):
    hz = hz.copy()
    hz[index] += offset
    path = touchstone(tmp_path / "b.s2p", hz, grid_of(attenuator(0.5), hz))
    if message is None:
        assert figures_of(path).k_min == pytest.approx(2.125, rel=1e-9, abs=0)
        return
    with pytest.raises(PostError, match=message):
        sparam_post.read_network(path)


# BAD FILES

def good_text(tmp_path) -> str:
    return touchstone(tmp_path / "good.s2p", GRID, grid_of(attenuator(0.5))).read_text()


def row(text: str, hz: float) -> str:
    return next(line for line in text.splitlines() if line.startswith(f"{hz:.9e}"))


def with_row(text: str, hz: float, new: str) -> str:
    return text.replace(row(text, hz), new)


def swapped(text: str, first: float, second: float) -> str:
    return with_row(with_row(text, first, "SWAP"), second, row(text, first)).replace("SWAP", row(text, second))


def ports(count: int) -> str:
    return "# Hz S RI R 50\n" + "".join(f"{hz:.9e}" + " 0.1 0.0" * count ** 2 + "\n" for hz in GRID)


@pytest.mark.parametrize("name, change, message", [
    ("m.s2p", None, "no Touchstone file"),
    ("e.s2p", lambda text: "", "is empty"),
    ("t.s2p", lambda text: "this is no network\n", "is no Touchstone file"),
    ("r.s2p", lambda text: with_row(text, 28e9, row(text, 28e9).rsplit(" ", 1)[0]), "is no Touchstone file"),
    ("h.s2p", lambda text: "# Hz S RI R 50\n", "holds no frequency"),
    ("p.s1p", lambda text: ports(1), "1-port, not a two-port"),
    ("p.s3p", lambda text: ports(3), "3-port, not a two-port"),
    ("s.s2p", lambda text: text.split(f"{50.5e9:.9e}")[0], "spans 1 to 50 GHz"),
    ("l.s2p", lambda text: with_row(text, 1e9, ""), "spans 1.5 to 60 GHz"),
    ("n.s2p", lambda text: with_row(text, 28e9, row(text, 28e9).replace(f"{0:.9e}", "nan", 1)), "nan or inf"),
    ("i.s2p", lambda text: with_row(text, 45e9, row(text, 45e9).replace(f"{0.5:.9e}", "inf", 1)), "nan or inf"),
    ("d.s2p", lambda text: text.replace(f"{28.5e9:.9e}", f"{28e9:.9e}"), "do not rise"),
    ("f.s2p", lambda text: swapped(text, 30e9, 31e9), "do not rise"),
    ("k.s2p", lambda text: with_row(text, 45e9, f"{45e9:.9e} 0.1 0.0 0.1 0.0 0.0 0.0 0.1 0.0"),
     "S12 S21 is zero at 45 GHz"),
], ids=["missing", "empty", "text", "short row", "no rows", "one-port", "three-port", "short band", "late start",
        "nan", "inf", "repeated", "falling", "no feedback"])
def test_bad_file_fails(tmp_path, name, change, message):
    path = tmp_path / name
    if change is not None:
        path.write_text(change(good_text(tmp_path)))
    with pytest.raises(PostError, match=message):
        figures_of(path)


def test_no_gain_at_the_carrier_fails(tmp_path):
    s = grid_of(attenuator(0.5))
    s[CARRIER] = [[0.1, 0.2], [0, 0.1]]
    path = touchstone(tmp_path / "z.s2p", GRID, s)
    with pytest.raises(PostError, match="S21 is zero at 28 GHz"):
        sparam_post.gain_db(sparam_post.read_network(path), path)


# COMMAND
# Both stages biased: the attenuator of a = 0.5 with the spread two-port at 12 GHz and the unstable one at 45 GHz,
# so K min is 0.653125 at 45 GHz, |delta| max 1.11 at 12 GHz and the gain -6.0206 dB. The auxiliary stage off:
# an attenuator of a = 0.25, 20 log10(0.25) = -12.0412 dB.

def written_by_skrf(folder: Path) -> None:
    s = grid_of(attenuator(0.5))
    s[np.flatnonzero(GRID == 12e9)[0]] = SPREAD
    s[np.flatnonzero(GRID == 45e9)[0]] = UNSTABLE
    frequency = skrf.Frequency.from_f(GRID, unit="hz")
    skrf.Network(frequency=frequency, s=s, z0=50).write_touchstone(str(folder / "sparam"))
    skrf.Network(frequency=frequency, s=grid_of(attenuator(0.25)), z0=50).write_touchstone(str(folder / "sparam_main"))


def run(arguments: list[str], folder: Path | None = None) -> subprocess.CompletedProcess:
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "phenix_tiles.sparam_post", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_command_prints_each_figure_once_from_signoff_dir(tmp_path):
    written_by_skrf(tmp_path)
    result = run([], tmp_path)
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout)
    assert sorted(figures) == ["delta_max", "gain_db", "k_min", "main_gain_db"]
    assert all(len(values) == 1 for values in figures.values())
    assert float(figures["k_min"][0]) == pytest.approx(0.653125, rel=1e-7, abs=0)
    assert float(figures["delta_max"][0]) == pytest.approx(1.11, rel=1e-7, abs=0)
    assert float(figures["gain_db"][0]) == pytest.approx(-6.0206, rel=1e-5, abs=0)
    assert float(figures["main_gain_db"][0]) == pytest.approx(-12.0412, rel=1e-5, abs=0)
    assert "worst points over 1 to 60 GHz: k_min at 45 GHz, delta_max at 12 GHz" in result.stdout.splitlines()


def test_command_reads_the_files_it_is_given(tmp_path):
    written_by_skrf(tmp_path)
    result = run(["--stage", str(tmp_path / "sparam_main.s2p"), "--main", str(tmp_path / "sparam.s2p")])
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout)
    assert float(figures["k_min"][0]) == pytest.approx((1 + 0.25 ** 4) / (2 * 0.25 ** 2), rel=1e-7, abs=0)
    assert float(figures["main_gain_db"][0]) == pytest.approx(-6.0206, rel=1e-5, abs=0)


def carrier_with_nan(text: str) -> str:
    line = next(line for line in text.splitlines() if line.startswith("28000000000.0 "))
    return text.replace(line, "28000000000.0 nan " + line.split(" ", 2)[2])


@pytest.mark.parametrize("broken, change, message", [
    ("sparam_main.s2p", None, "no Touchstone file"),
    ("sparam.s2p", None, "no Touchstone file"),
    ("sparam.s2p", lambda text: "this is no network\n", "is no Touchstone file"),
    ("sparam_main.s2p", carrier_with_nan, "nan or inf"),
], ids=["auxiliary off missing", "both on missing", "garbled", "nan"])
def test_command_with_a_bad_file_prints_no_figure(tmp_path, broken, change, message):
    written_by_skrf(tmp_path)
    path = tmp_path / broken
    if change is None:
        path.unlink()
    else:
        path.write_text(change(path.read_text()))
    result = run([], tmp_path)
    assert result.returncode == 1
    assert result.stdout == "" and read_figures(result.stderr) == {}
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith("sparam_post: ") and message in result.stderr and broken in result.stderr


def test_command_without_files_or_signoff_dir_fails():
    result = run([])
    assert result.returncode == 1 and result.stdout == ""
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_command_with_an_unknown_option_fails(tmp_path):
    assert run(["--stages", str(tmp_path)]).returncode == 1


# NGSPICE
# A 50 ohm T of 25, 37.5 and 25 ohm: port 2's 50 ohm behind the output arm is 75 ohm, and with the shunt arm
# 25 ohm, so port 1 sees 25 + 25 = 50 ohm. The input arm halves the voltage and the output arm keeps two thirds
# of it: a = 1/3, -9.5424 dB.
# K = (1 + 1/81) / (2/9) = 41/9 = 4.5556 and |delta| = 1/9.
# The active two-port has 100 ohm in series, 100 ohm to ground at port 2 and 20 mS from port 1's voltage
# into port 2. Normalised to 50 ohm, Y = [[1/2, -1/2], [-3/2, 1]] and S = (1 - Y)(1 + Y)^-1 gives
# S11 = 7/9, S21 = 4/3, S12 = 4/9 and S22 = 1/3; delta = 7/27 - 16/27 = -1/3 and
# K = (1 - 49/81 - 1/9 + 1/9) / (32/27) = 1/3, and S21 is 2.4988 dB.

ATTENUATOR_DECK = """attenuator of a third
R1 p1 mid 25
R2 mid 0 37.5
R3 mid p2 25
"""
ACTIVE_DECK = """series and shunt resistors with a transconductance
R1 p1 p2 100
R2 p2 0 100
G1 0 p2 p1 0 20m
"""
PORTS = """Vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
Vport2 p2 0 dc 0 ac 1 portnum 2 z0 50
.control
set num_threads=1
sp lin 60 1e9 60e9
let Rbase = 50
wrs2p {name}.s2p
.endc
.end
"""


def ngspice(folder: Path, name: str, circuit: str) -> Path:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    (folder / f"{name}.sp").write_text(circuit + PORTS.format(name=name))
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    assert result.returncode == 0 and not re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE), text
    return folder / f"{name}.s2p"


def test_ngspice_touchstone_against_hand_values(tmp_path):
    attenuator_file = ngspice(tmp_path, "attenuator", ATTENUATOR_DECK)
    active_file = ngspice(tmp_path, "active", ACTIVE_DECK)

    result = run(["--stage", str(attenuator_file), "--main", str(active_file)])
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout)
    assert float(figures["k_min"][0]) == pytest.approx(41 / 9, rel=1e-6, abs=0)
    assert float(figures["delta_max"][0]) == pytest.approx(1 / 9, rel=1e-6, abs=0)
    assert float(figures["gain_db"][0]) == pytest.approx(20 * math.log10(1 / 3), rel=1e-6, abs=0)
    assert float(figures["main_gain_db"][0]) == pytest.approx(20 * math.log10(4 / 3), rel=1e-6, abs=0)

    found = figures_of(active_file)
    assert found.k_min == pytest.approx(1 / 3, rel=1e-5, abs=0)
    assert found.delta_max == pytest.approx(1 / 3, rel=1e-5, abs=0)
    assert found.gain_db == pytest.approx(2.4988, rel=1e-4, abs=0)
