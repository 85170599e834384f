import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from helpers import build_cells
from phenix_tiles import kit, route
from phenix_tiles.inductor_model import DESIGN_HZ
from phenix_tiles.route import Branch, RouteError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
DESIGN = ROOT / "benches" / "route.toml"


# ONE BRANCH

def branch(skin=(2.0, 20e-12), resistance=0.1, inductance=50e-12, rule="ladder"):
    return Branch("1", "c", "a", "b", [], resistance=resistance, tc=3.7e-3, ac=(0.3, 0.4),
                  inductance=inductance + (skin[1] if skin else 0.0), skin=skin, rule=rule)


def full_impedance(item: Branch, hz: float) -> complex:
    return item.impedance(hz)


def reduced_impedance(value, hz: float) -> complex:
    inductor = 1j * 2 * math.pi * hz * value.inductance
    if value.shunt is None:
        return value.resistance + inductor
    return value.resistance + inductor * value.shunt / (inductor + value.shunt)


@pytest.mark.parametrize("skin", [(0.5, 5e-12), (0.05, 5e-12), (10.0, 1e-12)])
@pytest.mark.parametrize("fit", [1, 2, 4])
def test_reduced_branch_equals_the_ladder_at_its_fit_frequency(skin, fit):
    item = branch(skin)
    value = route.reduce_branch(item, fit * DESIGN_HZ)
    assert reduced_impedance(value, fit * DESIGN_HZ) == pytest.approx(full_impedance(item, fit * DESIGN_HZ),
                                                                      rel=1e-9, abs=0)
    assert value.resistance == item.resistance  # the DC resistance stays exact
    assert value.inductance >= item.series_inductance


@pytest.mark.parametrize("skin", [(0.5, 5e-12), (0.05, 5e-12), (10.0, 1e-12)])
def test_shunt_loss_grows_as_the_square_of_frequency(skin):
    # Off its fit frequency the shunt's loss grows nearly as the square of frequency, where the
    # ladder's rise levels off at its own resistance. Fitted at f0, the two forms part by up to 2 %
    # at 2f0 on these ladders.
    item = branch(skin)
    value = route.reduce_branch(item, DESIGN_HZ)
    rise = reduced_impedance(value, DESIGN_HZ).real - item.resistance
    assert reduced_impedance(value, 2 * DESIGN_HZ).real - item.resistance == pytest.approx(4 * rise, rel=0.1)
    assert abs(reduced_impedance(value, 2 * DESIGN_HZ)) == pytest.approx(abs(full_impedance(item, 2 * DESIGN_HZ)),
                                                                        rel=0.02)


def test_fit_frequency_moves_the_shunt():
    item = branch((0.5, 5e-12))
    carrier, second = route.reduce_branch(item, DESIGN_HZ), route.reduce_branch(item, 2 * DESIGN_HZ)
    assert second.shunt != carrier.shunt
    assert reduced_impedance(second, DESIGN_HZ) != pytest.approx(full_impedance(item, DESIGN_HZ), rel=1e-6, abs=0)


@pytest.mark.parametrize("rule", ["negligible", "unfitted"])
def test_branch_without_a_ladder_keeps_its_series_values(rule):
    item = branch(None, rule=rule)
    value = route.reduce_branch(item, 2 * DESIGN_HZ)
    assert (value.resistance, value.inductance, value.shunt) == (item.series_resistance, item.series_inductance, None)


# DESIGN FILE

def design_with(tmp_path, text):
    path = tmp_path / "route.toml"
    path.write_text(text)
    return path


def test_design_file_names_the_coupled_nets():
    reduction = route.read_reduction(DESIGN)
    assert (reduction["coupled_nets"], reduction["return_nets"]) == (["c", "erf"], ["gnd"])
    assert 0 < reduction["return_coupling"] <= 1
    assert reduction["shunt_fit_hz"] == 2 * DESIGN_HZ


GOOD = ("[reduction]\ncoupled_nets = [\"c\", \"erf\"]\nreturn_nets = [\"gnd\"]\nreturn_coupling = 0.2\n"
        "shunt_fit_hz = 56e9\n")


@pytest.mark.parametrize("text, message", [
    ("[limits]\nk_min = 0.05\n", "no readable \\[reduction\\] table"),
    ("[reduction\ncoupled_nets = []\n", "no readable"),
    (GOOD.replace('[\"c\", \"erf\"]', '\"c\"'), "coupled_nets is missing or not a list"),
    ("[reduction]\n", "coupled_nets is missing"),
    (GOOD.replace('[\"c\", \"erf\"]', '[\"c\", \"c\"]'), "name each net once"),
    (GOOD.replace('[\"gnd\"]', '[\"c\"]'), "name each net once"),
    (GOOD.replace('[\"c\", \"erf\"]', '[\"c\", 3]'), "name each net once"),
    (GOOD.replace("0.2", "0.0"), "above 0 and at most 1"),
    (GOOD.replace("0.2", "1.01"), "above 0 and at most 1"),
    (GOOD.replace("0.2", "nan"), "above 0 and at most 1"),
    (GOOD.replace("0.2", "true"), "return_coupling is missing or not a float"),
    (GOOD + "threshold = 0.1\n", "unknown key threshold"),
    (GOOD.replace("56e9", "27.9e9"), "from the carrier to four times it"),
    (GOOD.replace("56e9", "112.1e9"), "from the carrier to four times it"),
    (GOOD.replace("56e9", "nan"), "from the carrier to four times it"),
    (GOOD.replace("shunt_fit_hz = 56e9\n", ""), "shunt_fit_hz is missing"),
])
def test_garbled_design_file_fails(tmp_path, text, message):
    with pytest.raises(RouteError, match=message):
        route.read_reduction(design_with(tmp_path, text))


def test_missing_design_file_fails(tmp_path):
    with pytest.raises(RouteError, match="no design file"):
        route.read_reduction(tmp_path / "absent.toml")


# A WHOLE CELL

@pytest.fixture(scope="module")
def small(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reduced")
    built = build_cells(folder / "build", CASES / "hbt_array_4.toml")
    gds, schematic = built / "gds" / "hbt_array_4.gds", built / "schematic" / "hbt_array_4.spice"
    assert route.main([str(gds), str(schematic), "--out", str(folder / "route"), "--reduced", str(DESIGN)]) == 0
    return folder, route.extract(gds, schematic)


def test_reduced_netlist_keeps_ports_devices_and_every_branch(small):
    folder, extraction = small
    full = (folder / "route" / "hbt_array_4.spice").read_text()
    reduced = (folder / "route" / "reduced" / "hbt_array_4.spice").read_text()
    head = re.compile(r"^\.subckt hbt_array_4 (.*)$", re.MULTILINE)
    assert head.search(reduced).group(1) == head.search(full).group(1)
    devices = sorted(line for line in full.splitlines() if line.startswith("X"))
    assert sorted(line for line in reduced.splitlines() if line.startswith("X")) == devices
    names = {branch.name for branch in extraction.branches}
    assert {line.split()[0][1:] for line in reduced.splitlines() if re.match(r"L\d+ ", line)} == names
    assert not re.search(r"^(RS|LS)\d+ ", reduced, re.MULTILINE)


def test_only_the_named_nets_stay_coupled(small):
    folder, extraction = small
    reduced = (folder / "route" / "reduced" / "hbt_array_4.spice").read_text()
    net_of = {extraction.branches[index].name: net.port for net in extraction.nets for index in net.branches}
    pairs = [line.split()[1:3] for line in reduced.splitlines() if line.startswith("K")]
    assert pairs
    assert all({net_of[first[1:]], net_of[second[1:]]} <= {"c", "erf", "gnd"} for first, second in pairs)
    block = route.reduced_block(extraction, route.read_reduction(DESIGN))
    assert len(pairs) == int(np.count_nonzero(np.triu(block, k=1)))


def ground_members(extraction, coupling):
    reduction = {"coupled_nets": ["c", "erf"], "return_nets": ["gnd"], "return_coupling": coupling,
                 "shunt_fit_hz": 2 * DESIGN_HZ}
    block = route.reduced_block(extraction, reduction)
    [ground] = [net for net in extraction.nets if net.port == "gnd"]
    return {extraction.branches[index].name for index in ground.branches if block[index].any()}


def test_a_return_branch_joins_at_its_coupling(small):
    # A ground branch joins the block when its largest coupling coefficient to a branch of c or erf
    # reaches the design file's value, and not when the value lies just above it.
    _, extraction = small
    names = [branch.name for branch in extraction.branches]
    self_l = np.sqrt(np.diag(extraction.full))
    coupling = np.abs(np.where(extraction.kept, extraction.full, 0.0)) / np.outer(self_l, self_l)
    nets = {net.port: net.branches for net in extraction.nets if net.port}
    feed = nets["c"] + nets["erf"]
    strongest = {names[index]: coupling[index, feed].max() for index in nets["gnd"]}
    value = sorted(strongest.values())[len(strongest) // 2]
    above = value * (1 + 1e-6)
    assert ground_members(extraction, value) == {name for name, k in strongest.items() if k >= value}
    assert ground_members(extraction, above) == {name for name, k in strongest.items() if k >= above}
    assert ground_members(extraction, above) < ground_members(extraction, value)


def test_a_net_that_is_not_there_fails(small):
    _, extraction = small
    reduction = {"coupled_nets": ["c", "nokit"], "return_nets": ["gnd"], "return_coupling": 0.2,
                 "shunt_fit_hz": 2 * DESIGN_HZ}
    with pytest.raises(RouteError, match="no net labelled nokit"):
        route.reduced_block(extraction, reduction)


def run_op(folder: Path, netlist: Path) -> float:
    """Collector current of the cell at 1.5 V on c and 0.85 V on b, every other port grounded."""
    folder.mkdir()
    ports = ["c", "b", "erf", "edc", "gnd"]
    bias = {"c": 1.5, "b": 0.85}
    sources = "\n".join(f"V{port} bench_{port} 0 dc {bias.get(port, 0.0)}" for port in ports)
    deck = (f"reduced netlist of hbt_array_4\n.lib cornerHBT.lib hbt_typ\n.lib cornerRES.lib res_typ\n"
            f".lib cornerCAP.lib cap_typ\n.include {netlist}\n"
            f"X1 {' '.join('bench_' + port for port in ports)} hbt_array_4\n{sources}\n"
            ".control\nset num_threads=1\nop\nprint i(vc)\n.endc\n.end\n")
    (folder / "run.sp").write_text(deck)
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=dict(os.environ, PDK=kit.KIT),
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return float(re.search(r"^i\(vc\) = (\S+)", result.stdout, re.MULTILINE).group(1))


def test_reduced_netlist_keeps_the_operating_point(small, tmp_path):
    # The shunts carry no DC, so both netlists bias the array alike.
    folder, _ = small
    full = run_op(tmp_path / "full", folder / "route" / "hbt_array_4.spice")
    reduced = run_op(tmp_path / "reduced", folder / "route" / "reduced" / "hbt_array_4.spice")
    assert -20e-3 < full < -0.1e-3
    assert reduced == pytest.approx(full, rel=1e-6)


def test_reduced_option_needs_the_kept_terms(small, tmp_path, capsys):
    folder, extraction = small
    code = route.main([extraction.gds, str(extraction.schematic.path), "--out", str(tmp_path / "none"),
                       "--mutual", "none", "--reduced", str(DESIGN)])
    assert code == 1
    assert "derives from the netlist with the kept mutual terms" in capsys.readouterr().out
