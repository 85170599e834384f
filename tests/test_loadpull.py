import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import jinja2
import numpy as np
import pytest

from phenix_tiles import kit, loadpull
from phenix_tiles.large_signal import MeasureError, dbm, load_line_w, phasor, read_raw
from phenix_tiles.loadpull import (BenchError, Corner, array_units, candidate, chosen_figures, gamma, impedance,
                                   lattice, load_grid, load_network, on_edge, outside_point, read_config, read_corners, source_network, verdicts)

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
F0 = 28e9
OMEGA = 2 * math.pi * F0
TRAP_C, BLOCK_C = 0.3e-12, 20e-12  # trap_pf and block_pf of the bench
LOADS = [35 + 0j, 25 + 15j, 5 + 40j, 30 - 0.1j, 20 - 10j, 60 - 80j]  # 1 / (omega x block_c) is 0.284 ohm


# NGSPICE

def ngspice(folder: Path, deck: str) -> str:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=60,
                            env={**os.environ, "PDK": kit.KIT})
    text = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(text)
    assert result.returncode == 0 and not re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE), text
    return text


def printed(text: str, name: str) -> float:
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return float(found[0])


def printed_impedance(text: str, name: str) -> complex:
    return complex(printed(text, f"{name}_real"), printed(text, f"{name}_imag"))


def ac_lines(frequencies: list[float], nodes: list[str]) -> list[str]:
    lines = []
    for index, frequency in enumerate(frequencies):
        lines.append(f"ac lin 1 {frequency:.9e} {frequency:.9e}")
        for node in nodes:
            lines += [f"let {node}_{index}_real = real(v({node}))", f"let {node}_{index}_imag = imag(v({node}))",
                      f"print {node}_{index}_real {node}_{index}_imag"]
    return lines


# LOAD NETWORK

@pytest.mark.parametrize("load", LOADS)
def test_load_network_presents_the_load_at_f0_and_shorts_the_harmonics(load):
    network = load_network(load, F0, TRAP_C, BLOCK_C)
    assert abs(network.impedance(F0) - load) <= 1e-9 * abs(load)
    for order in (2, 3):
        assert abs(network.impedance(order * F0)) <= 1e-6


def test_load_network_takes_the_series_branch_that_fits_the_reactance():
    inductive = load_network(30 - 0.1j, F0, TRAP_C, BLOCK_C)
    assert inductive.series_l == pytest.approx((-0.1 + 1 / (OMEGA * BLOCK_C)) / OMEGA, abs=0)
    assert inductive.block_c == BLOCK_C
    capacitive = load_network(20 - 10j, F0, TRAP_C, BLOCK_C)
    assert capacitive.series_l == 0.0
    assert capacitive.block_c == pytest.approx(1 / (OMEGA * 10), abs=0)


def test_load_network_choke_resonates_the_traps_at_f0():
    network = load_network(35 + 0j, F0, TRAP_C, BLOCK_C)
    traps = sum(1 / (1j * OMEGA * inductance + 1 / (1j * OMEGA * TRAP_C))
                for inductance in (network.trap2_l, network.trap3_l))
    assert abs(1 / (1j * OMEGA * network.choke) + traps) <= 1e-12
    assert network.trap2_l == pytest.approx(1 / ((2 * OMEGA) ** 2 * TRAP_C), abs=0)
    assert network.trap3_l == pytest.approx(1 / ((3 * OMEGA) ** 2 * TRAP_C), abs=0)


@pytest.mark.parametrize("load", [0 + 10j, -5 + 0j, complex(math.nan, 0)])
def test_load_without_a_positive_real_part_fails(load):
    with pytest.raises(BenchError, match="no positive real part"):
        load_network(load, F0, TRAP_C, BLOCK_C)


def test_load_network_without_a_trap_or_block_fails():
    for trap, block in ((0.0, BLOCK_C), (TRAP_C, 0.0)):
        with pytest.raises(BenchError, match="positive frequency"):
            load_network(35 + 0j, F0, trap, block)


def load_section(network, vdd: float = 1.5) -> str:
    """The LOAD section of the bench deck, rendered for the AC analysis."""
    deck = loadpull.DECK.read_text()
    found = re.search(r"^\* LOAD\n(.*?)^\* SOURCE\n", deck, re.MULTILINE | re.DOTALL)
    assert found, "the bench deck has no LOAD section before its SOURCE section"
    environment = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.from_string(found.group(1)).render(network=network, vdd=vdd, analysis="ac")


def test_bench_load_networks_against_ngspice(tmp_path):
    # The bench deck's own LOAD section runs in a subcircuit per load; one inductive and one capacitive
    # load cover both series branches, a zero series inductance included.
    loads = {"inductive": 25 + 15j, "capacitive": 20 - 10j}
    networks = {name: load_network(load, F0, TRAP_C, BLOCK_C) for name, load in loads.items()}
    assert networks["capacitive"].series_l == 0.0
    deck = ["bench load networks against LoadNetwork"]
    for name, network in networks.items():
        deck += [f".subckt network_{name} c", load_section(network), f".ends network_{name}",
                 f"X{name} {name} network_{name}"]
    frequencies = [0.5 * F0, F0, 1.5 * F0, 2 * F0, 3 * F0]
    deck += [".control", "set num_threads=1", *ac_lines(frequencies, list(networks)), ".endc", ".end", ""]
    text = ngspice(tmp_path, "\n".join(deck))

    for name, network in networks.items():
        assert abs(printed_impedance(text, f"{name}_1") - loads[name]) <= 1e-3 * abs(loads[name])
        for index, frequency in enumerate(frequencies):
            expected = network.impedance(frequency)
            simulated = printed_impedance(text, f"{name}_{index}")
            if frequency in (2 * F0, 3 * F0):
                assert abs(simulated) <= 1e-4 and abs(expected) <= 1e-6
            else:
                assert abs(simulated - expected) <= 1e-3 * abs(expected), (name, frequency, simulated, expected)


# SOURCE NETWORK

SOURCES = {"real": 4 + 0j, "inductive": 3 + 2j, "capacitive": 2.5 - 4j}


@pytest.mark.parametrize("source", SOURCES.values())
def test_source_network_presents_the_source(source):
    network = source_network(source, F0)
    assert abs(network.impedance(F0) - source) <= 1e-6
    assert (network.series_l > 0) != (network.series_c > 0)


def test_source_without_a_positive_real_part_fails():
    for source in (0 + 1j, -2 - 1j):
        with pytest.raises(BenchError, match="no positive real part"):
            source_network(source, F0)


@pytest.fixture(scope="module")
def source_run(tmp_path_factory) -> tuple[Path, str]:
    """One ngspice run: the source networks in AC at f0 and 2f0, then a sine across 1 kohm in a transient
    written as a binary raw file."""
    folder = tmp_path_factory.mktemp("source_networks")
    deck = ["source networks against SourceNetwork"]
    for name, source in SOURCES.items():
        network = source_network(source, F0)
        deck += [f"Vsource_{name} source_{name} 0 dc 0",
                 f"Rsource_{name} source_{name} drive_{name} {network.resistance:.6f}",
                 f"Lsource_{name} drive_{name} {name} {network.series_l:.6e}" if network.series_l > 0 else
                 f"Csource_{name} drive_{name} {name} {network.series_c:.6e}",
                 f"Iprobe_{name} 0 {name} dc 0 ac 1"]
    deck += ["Vsine sine 0 dc 0 sin(0 1 28e9)", "Rsine sine 0 1k"]
    deck += [".control", "set num_threads=1", *ac_lines([F0, 2 * F0], list(SOURCES)), "set filetype=binary",
             "write ac.raw", f"tran 1p {6 / F0:.9e} 0 1p", "write tran.raw", ".endc", ".end", ""]
    return folder, ngspice(folder, "\n".join(deck))


def test_source_networks_against_ngspice(source_run):
    _, text = source_run
    for name, source in SOURCES.items():
        network = source_network(source, F0)
        for index, frequency in enumerate((F0, 2 * F0)):
            expected = network.impedance(frequency)
            assert abs(printed_impedance(text, f"{name}_{index}") - expected) <= 1e-3 * abs(expected)
        assert abs(printed_impedance(text, f"{name}_0") - source) <= 1e-3 * abs(source)


def test_read_raw_of_an_ngspice_transient(source_run):
    # ngspice counts a source's current into its positive terminal, so the sine's source delivers
    # -v / 1 kohm.
    folder, _ = source_run
    vectors = read_raw(folder / "tran.raw", ("time", "v(sine)", "i(vsine)"))
    time = vectors["time"]
    assert time[-1] == pytest.approx(6 / F0, rel=1e-6)
    voltage = phasor(time, vectors["v(sine)"], F0, 2 / F0, 6 / F0)
    current = phasor(time, vectors["i(vsine)"], F0, 2 / F0, 6 / F0)
    assert abs(voltage) == pytest.approx(1.0, rel=0.01)
    assert math.degrees(np.angle(voltage)) == pytest.approx(-90.0, abs=1.0)
    assert abs(current + voltage / 1e3) <= 1e-5


def test_read_raw_refuses_an_ngspice_ac_file(source_run):
    folder, _ = source_run
    with pytest.raises(MeasureError, match="complex"):
        read_raw(folder / "ac.raw")


# REFLECTION GRID

@pytest.mark.parametrize("load", [35 + 0j, 25 + 15j, 5 - 40j, 100 + 0j])
def test_gamma_and_impedance_are_inverse(load):
    assert abs(impedance(gamma(load, 35.0), 35.0) - load) <= 1e-9 * abs(load)


def test_gamma_by_hand():
    assert gamma(35 + 0j, 35.0) == 0
    assert gamma(0j, 35.0) == -1
    assert gamma(70 + 0j, 35.0) == pytest.approx(1 / 3)
    assert gamma(35j, 35.0) == pytest.approx(1j)


def test_load_grid_is_centred_and_runs_row_by_row():
    centre = 0.1 + 0.05j
    grid = load_grid(centre, 7, 0.12)
    assert len(grid) == 49
    assert grid[24] == pytest.approx(centre)
    assert grid[0] == pytest.approx(centre - 0.36 - 0.36j)
    assert grid[1] - grid[0] == pytest.approx(0.12)
    assert grid[7] - grid[0] == pytest.approx(0.12j)
    assert grid[48] == pytest.approx(centre + 0.36 + 0.36j)


@pytest.mark.parametrize("centre, step, inside", [
    (0j, 0.67, True), (0j, 0.672, False),  # |0.672 (1 + j)| is 0.9504
    (0.3 + 0j, 0.504, True), (0.3 + 0j, 0.506, False),  # |0.806 + 0.506j| is 0.9517
])
def test_load_grid_stops_short_of_095(centre, step, inside):
    if inside:
        assert max(abs(point) for point in load_grid(centre, 3, step)) < 0.95
    else:
        with pytest.raises(BenchError, match="0.95"):
            load_grid(centre, 3, step)


@pytest.mark.parametrize("size, step", [(4, 0.1), (1, 0.1), (2, 0.1), (3, 0.0)])
def test_load_grid_without_a_centre_fails(size, step):
    with pytest.raises(BenchError, match="no centre"):
        load_grid(0j, size, step)


def test_lattice_of_the_first_grid_is_the_load_grid():
    origin = 0.1 + 0.05j
    positions, reflections = zip(*lattice(origin, 0.12, (0, 0), 7))
    assert list(reflections) == pytest.approx(load_grid(origin, 7, 0.12))
    assert positions[0] == (-3, -3) and positions[1] == (-3, -2) and positions[7] == (-2, -3)


def test_moved_grid_shares_the_points_it_overlaps():
    origin = 0.1 + 0.05j
    first = dict(lattice(origin, 0.12, (0, 0), 7))
    moved = dict(lattice(origin, 0.12, (2, -3), 7))
    shared = set(first) & set(moved)
    assert len(shared) == 5 * 4
    assert all(first[position] == moved[position] for position in shared)
    assert moved[(2, -3)] == pytest.approx(origin + 0.12 * complex(-3, 2))


@pytest.mark.parametrize("size, step", [(4, 0.1), (3, 0.0)])
def test_lattice_without_a_centre_fails(size, step):
    with pytest.raises(BenchError, match="no centre"):
        lattice(0j, step, (0, 0), size)


@pytest.mark.parametrize("reflection", [0.96 + 0j, 0.6 + 0.8j, 1.0 + 0j, -1.2 + 0.3j])
def test_point_past_the_chart_edge_is_a_hole(reflection):
    hole = outside_point(reflection, 35.0)
    assert "failed" in hole and hole["reflection"] == [reflection.real, reflection.imag]
    if reflection != 1:
        assert complex(*hole["load_ohm"]) == pytest.approx(impedance(reflection, 35.0))


@pytest.mark.parametrize("index, edge", [(3, True), (21, True), (27, True), (45, True), (0, True), (48, True),
                                         (24, False), (8, False), (12, False), (36, False), (40, False)])
def test_on_edge_in_both_orders(index, edge):
    assert on_edge(index, 7) is edge


# ARRAY UNITS

def test_array_units_of_a_route_netlist():
    units = array_units((CASES / "route_units.spice").read_text(), "array_case")
    assert [(unit.name, unit.collector, unit.base, unit.emitter, unit.emitters) for unit in units] == [
        ("xq1", "c_1", "b_2", "n5_2", 2), ("xq2", "c_3", "b_4", "n6_2", 2)]


def test_array_units_without_the_cell_or_nx_fails():
    text = (CASES / "route_units.spice").read_text()
    with pytest.raises(BenchError, match="no subcircuit array_cell"):
        array_units(text, "array_cell")
    with pytest.raises(BenchError, match="XQ2 states no Nx"):
        array_units(text.replace("n6_2 gnd npn13G2 Nx=2", "n6_2 gnd npn13G2"), "array_case")
    without = re.sub(r"^XQ.*\n", "", text.split(".ends array_case_wide\n")[1], flags=re.MULTILINE)
    with pytest.raises(BenchError, match="holds no npn13G2"):
        array_units(without, "array_case")


def test_array_units_take_a_lower_case_model_name():
    text = (CASES / "route_units.spice").read_text().replace("n6_2 gnd npn13G2", "n6_2 gnd npn13g2")
    assert len(array_units(text, "array_case")) == 2


UNIT_LINE = "XQ2 c_3 b_4 n6_2 gnd npn13G2 Nx=2"


@pytest.mark.parametrize("line, message", [
    ("XQ2 c_3 b_4 n6_2 gnd sub2 npn13G2 Nx=2", "unparsed npn13G2 line 'XQ2 c_3 b_4 n6_2 gnd sub2 npn13G2 Nx=2'"),
    ("XQ2 c_3 b_4 gnd npn13G2 Nx=2", "unparsed npn13G2 line"),
    ("Q2 c_3 b_4 n6_2 gnd npn13G2 Nx=2", "unparsed npn13G2 line"),
    ("XQ2 c_3 b_4 n6_2 gnd npn13G2 Nx=2.5", "XQ2 states Nx=2.5, no whole count of emitters"),
    ("XQ2 c_3 b_4 n6_2 gnd npn13G2 Nx=0", "XQ2 states Nx=0, no whole count of emitters"),
    ("XQ2 c_3 b_4 n6_2 gnd npn13G2 Nx=two", "XQ2 states Nx=two"),
    ("XQ2 c_3 b_4 n6_2 gnd npn13G2 Nx 2", "unparsed parameter 'Nx'"),
    ("XQ2 c_3 b_4 n6_2 gnd npn13G2 Nx=2 Nx=3", "unparsed parameter 'Nx=3'"),
    ("XQ2 c_3 b_4 n6_2 gnd npn13G2 Nx=2 m=2", "XQ2 states m=2"),
])
def test_npn13g2_line_that_does_not_parse_fails(line, message):
    text = (CASES / "route_units.spice").read_text()
    assert UNIT_LINE in text
    with pytest.raises(BenchError, match=re.escape(message)):
        array_units(text.replace(UNIT_LINE, line), "array_case")


@pytest.mark.parametrize("line", ["XQ2 c_3 b_4 n6_2 gnd npn13G2 Nx=2 m=1", "XQ2 c_3 b_4 n6_2 gnd npn13G2 nx=2",
                                  "XQ2 c_3 b_4 n6_2 gnd npn13G2 Nx=2\n* XQ3 c_3 b_4 n6_2 gnd npn13G2 Nx=2.5"])
def test_npn13g2_lines_that_parse_give_both_units(line):
    text = (CASES / "route_units.spice").read_text().replace(UNIT_LINE, line)
    units = array_units(text, "array_case")
    assert [(unit.name, unit.emitters) for unit in units] == [("xq1", 2), ("xq2", 2)]


def netlist_bench(tmp_path: Path, cell: str, netlist: str) -> loadpull.Bench:
    folder = tmp_path / "netlists"
    folder.mkdir(exist_ok=True)
    (folder / f"{cell}.spice").write_text(netlist)
    init = tmp_path / "spiceinit"
    init.write_text("")
    return loadpull.Bench(read_config(), folder, (init,))


def units_case(tmp_path: Path, emitters: int) -> loadpull.Case:
    return loadpull.Case("main", "array_case", TYPICAL, emitters, 0.9, 4 + 0j, 35 + 0j, tmp_path / "case")


@pytest.mark.parametrize("emitters, passes", [(3, False), (4, True), (5, False)])
def test_units_hold_the_cases_emitters(tmp_path, emitters, passes):
    bench = netlist_bench(tmp_path, "array_case", (CASES / "route_units.spice").read_text())
    if passes:
        assert sum(unit.emitters for unit in bench.prepare(units_case(tmp_path, emitters))) == emitters
    else:
        with pytest.raises(BenchError, match=f"array_case.spice holds 4 emitters in 2 units, and array_case has {emitters}"):
            bench.prepare(units_case(tmp_path, emitters))


@pytest.mark.parametrize("nx", [1, 3])
def test_unit_of_another_emitter_count_fails_against_the_case(tmp_path, nx):
    text = (CASES / "route_units.spice").read_text().replace(UNIT_LINE, f"XQ2 c_3 b_4 n6_2 gnd npn13G2 Nx={nx}")
    with pytest.raises(BenchError, match=f"holds {2 + nx} emitters in 2 units, and array_case has 4"):
        netlist_bench(tmp_path, "array_case", text).prepare(units_case(tmp_path, 4))


# CONFIGURATION

def test_read_config_of_the_bench():
    config = read_config()
    assert set(loadpull.STAGES) <= set(config["stage"])
    assert config["frequency_hz"] == F0
    assert config["trap_pf"] * 1e-12 == TRAP_C and config["block_pf"] * 1e-12 == BLOCK_C


def changed_copy(tmp_path: Path, source: Path, pattern: str, replacement: str) -> Path:
    text = source.read_text()
    changed = re.sub(pattern, replacement, text, flags=re.MULTILINE | re.DOTALL)
    assert changed != text, f"{pattern!r} is not in {source.name}"
    path = tmp_path / source.name
    path.write_text(changed)
    return path


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"^grid_size = ", "grid_size = = ", "cannot be read"),
    (r"^grid_step = .*?\n", "", "grid_step"),
    (r"^\[stage\.aux\]\n.*?\n\n", "", "no stage aux"),
])
def test_read_config_of_a_broken_copy_fails(tmp_path, pattern, replacement, message):
    with pytest.raises(BenchError, match=message):
        read_config(changed_copy(tmp_path, loadpull.CONFIG, pattern, replacement))


def test_read_config_without_a_network_key_fails(tmp_path):
    with pytest.raises(BenchError, match="trap_pf"):
        read_config(changed_copy(tmp_path, loadpull.CONFIG, r"^trap_pf = .*?\n", ""))


def test_read_config_of_no_file_fails(tmp_path):
    with pytest.raises(BenchError, match="no bench configuration"):
        read_config(tmp_path / "loadpull.toml")


# LIMITS OF THE CONFIGURATION
# Each numeric setting replaced in a copy, its comment kept. A nan would compare false with every
# figure and switch its check off.

def setting_copy(tmp_path: Path, key: str, value: str, table: str = "") -> Path:
    pattern = rf"^(\[{re.escape(table)}\]\n(?:[^\[\n][^\n]*\n|\n)*?){key} = [^#\n]*" if table else rf"^(){key} = [^#\n]*"
    return changed_copy(tmp_path, loadpull.CONFIG, pattern, rf"\g<1>{key} = {value} ")


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "0", "-1", "true", '"1"'])
@pytest.mark.parametrize("key", loadpull.POSITIVE)
def test_limit_that_is_no_finite_positive_number_fails(tmp_path, key, value):
    with pytest.raises(BenchError, match=rf"{key} .* is no finite positive number"):
        read_config(setting_copy(tmp_path, key, value))


@pytest.mark.parametrize("value", ["nan", "0", "-2", "2.5", "true"])
@pytest.mark.parametrize("key", loadpull.COUNTS)
def test_count_that_is_no_positive_whole_number_fails(tmp_path, key, value):
    with pytest.raises(BenchError, match=rf"{key} .* is no positive whole count"):
        read_config(setting_copy(tmp_path, key, value))


@pytest.mark.parametrize("value, passes", [("0", True), ("3", True), ("-1", False), ("1.5", False), ("nan", False)])
def test_grid_moves_is_a_whole_count_from_zero(tmp_path, value, passes):
    path = setting_copy(tmp_path, "grid_moves", value)
    if passes:
        assert read_config(path)["grid_moves"] == int(value)
    else:
        with pytest.raises(BenchError, match="grid_moves .* is no whole count"):
            read_config(path)


@pytest.mark.parametrize("sweep, passes", [
    ("[0.6, 1.0, 0.4]", True), ("[0.6, 1.0, 0.41]", False),  # one step across the whole range at most
    ("[0.6, 0.6, 0.001]", False), ("[1.0, 0.6, 0.001]", False), ("[0.6, 1.0, 0]", False), ("[0.6, 1.0, -0.001]", False),
    ("[0.6, nan, 0.001]", False), ("[0.6, 1.0, nan]", False), ("[0.6, 1.0]", False), ('"0.6 to 1.0"', False),
])
def test_bias_sweep_rises_in_finite_steps(tmp_path, sweep, passes):
    path = setting_copy(tmp_path, "bias_sweep", sweep)
    if passes:
        assert read_config(path)["bias_sweep"] == [0.6, 1.0, 0.4]
    else:
        with pytest.raises(BenchError, match="bias_sweep .* is no rising Vref from, to and step"):
            read_config(path)


@pytest.mark.parametrize("value", ["nan", "inf", "0", "-3.8"])
@pytest.mark.parametrize("key", loadpull.RATINGS)
def test_rating_that_is_no_finite_positive_number_fails(tmp_path, key, value):
    with pytest.raises(BenchError, match=rf"rating\.{key} .* is no finite positive number"):
        read_config(setting_copy(tmp_path, key, value, "rating"))


@pytest.mark.parametrize("key, value, message", [
    ("pre_driver_below_db", "nan", "no finite positive number"),
    ("pre_driver_below_db", "0", "no finite positive number"),
    ("driver_db", "nan", "no finite number"),
    ("combiner_db", "-inf", "no finite number"),
    ("detuning_db", "[nan, -0.5]", "no pair of finite numbers"),
    ("detuning_db", "[-1.0]", "no pair of finite numbers"),
])
def test_gain_chain_of_no_finite_figures_fails(tmp_path, key, value, message):
    with pytest.raises(BenchError, match=rf"gain_chain\.{key} .* is {message}"):
        read_config(setting_copy(tmp_path, key, value, "gain_chain"))


def test_gain_chain_block_may_be_a_loss(tmp_path):
    assert read_config(setting_copy(tmp_path, "driver_db", "-0.5", "gain_chain"))["gain_chain"]["driver_db"] == -0.5


@pytest.mark.parametrize("stage", loadpull.STAGES)
@pytest.mark.parametrize("key, value", [("quiescent_ma", "nan"), ("quiescent_ma", "0"), ("first_source_ohm", "inf"),
                                        ("first_source_ohm", "-4.0"), ("compression_db", "nan")])
def test_stage_figure_that_is_no_finite_positive_number_fails(tmp_path, stage, key, value):
    with pytest.raises(BenchError, match=f"stage {stage}"):
        read_config(setting_copy(tmp_path, key, value, f"stage.{stage}"))


@pytest.mark.parametrize("stage", loadpull.STAGES)
@pytest.mark.parametrize("levels", ["[-10, nan, 0]", "[-10, 0, 0]", "[0, -10]", "[]", "[-10, inf]"])
def test_drive_list_that_does_not_rise_in_finite_levels_fails(tmp_path, stage, levels):
    with pytest.raises(BenchError, match=f"stage {stage} states available_dbm .* no rising list"):
        read_config(setting_copy(tmp_path, "available_dbm", levels, f"stage.{stage}"))


def test_conduction_offset_that_is_no_finite_number_fails(tmp_path):
    with pytest.raises(BenchError, match="conduction_offsets_v"):
        read_config(setting_copy(tmp_path, "conduction_offsets_v", "[0.0, nan]", "stage.aux"))


def test_read_corners_of_the_limits():
    corners = read_corners()
    assert set(loadpull.CORNERS) <= set(corners)
    assert (corners["typical"].hbt, corners["slow_hot"].hbt, corners["fast_cold"].res) == (
        "hbt_typ", "hbt_wcs", "res_bcs")


@pytest.mark.parametrize("pattern, replacement, message", [
    (r'^name = "fast_cold"', 'name = "fast"', "no corner fast_cold"),
    (r'^(name = "typical"\n.*?)^vdd = 1\.5\n', r"\1", "vdd"),
    (r"^\[\[corner\]\]", "[[corner]", "cannot be read"),
])
def test_read_corners_of_a_broken_copy_fails(tmp_path, pattern, replacement, message):
    with pytest.raises(BenchError, match=message):
        read_corners(changed_copy(tmp_path, loadpull.LIMITS, pattern, replacement))


# CHOSEN POINT

TYPICAL = Corner("typical", "hbt_typ", "res_typ", "cap_typ", 27.0, 1.5)


def point(pae: float, load: complex = 35 + 0j, knee: float = 0.4, pout: float = 12.0) -> dict:
    return {"pae_pct": pae, "load_ohm": [load.real, load.imag], "knee_v": knee, "pout_dbm": pout,
            "peak_transport_ma": 2.0, "vcb_max": 3.0, "vce_max": 3.0, "veb_reverse_max": 0.5}


def grid_of(size: int, **highest: float) -> list[dict]:
    points = [point(10.0) for _ in range(size * size)]
    for name, pae in highest.items():
        points[int(name.removeprefix("at_"))] = point(pae)
    return points


def test_chosen_point_is_the_highest_pae_in_both_orders():
    config = read_config()
    assert chosen_figures(config, TYPICAL, grid_of(5, at_6=40.0, at_18=39.0), 5, False)["index"] == 6
    assert chosen_figures(config, TYPICAL, grid_of(5, at_6=39.0, at_18=40.0), 5, False)["index"] == 18


@pytest.mark.parametrize("index", [0, 9, 20, 24])
def test_chosen_point_on_the_edge_fails_unless_short(index):
    config = read_config()
    points = grid_of(5, **{f"at_{index}": 40.0, "at_12": 39.0})
    with pytest.raises(BenchError, match="edge"):
        chosen_figures(config, TYPICAL, points, 5, False)
    assert chosen_figures(config, TYPICAL, points, 5, True)["index"] == index


def test_chosen_ropt_cdev_and_load_line_by_hand():
    # Y = 1 / (25 + 15j) = (25 - 15j) / 850, so Ropt = 850 / 25 = 34.0 ohm and
    # Cdev = (15 / 850) / (2 pi 28 GHz) = 100.31 fF. The load line is 1.1^2 / 68 = 17.79 mW, 12.50 dBm.
    points = grid_of(3)
    points[4] = point(40.0, load=25 + 15j, knee=0.4, pout=13.0)
    chosen = chosen_figures(read_config(), TYPICAL, points, 3, False)
    assert chosen["ropt_ohm"] == pytest.approx(34.0)
    assert chosen["cdev_ff"] == pytest.approx(100.31, abs=0.01)
    assert chosen["hand_dbm"] == pytest.approx(12.502, abs=0.001)
    assert chosen["hand_error_db"] == pytest.approx(13.0 - 12.502, abs=0.001)
    assert chosen["hand_dbm"] == pytest.approx(dbm(load_line_w(1.5, 0.4, 34.0)))


@pytest.mark.parametrize("key, over", [("peak_transport_ma", 2.801), ("vcb_max", 3.801), ("vce_max", 3.801),
                                       ("veb_reverse_max", 1.001)])
@pytest.mark.parametrize("first, second", [(6, 18), (18, 6)], ids=["over_first", "over_second"])
def test_chosen_point_passes_over_a_higher_pae_past_a_rating(key, over, first, second):
    points = grid_of(5, **{f"at_{first}": 41.0, f"at_{second}": 40.0})
    points[first][key] = over
    assert chosen_figures(read_config(), TYPICAL, points, 5, False)["index"] == second
    points[first][key] = over - 0.002
    assert chosen_figures(read_config(), TYPICAL, points, 5, False)["index"] == first


def test_grid_where_no_point_holds_the_ratings_fails_and_names_the_best():
    points = grid_of(3, at_4=40.0)
    for point_ in points:
        point_["peak_transport_ma"] = 3.3
    with pytest.raises(BenchError, match=r"no point of the grid holds every rating; the highest PAE, 40.0 %.*"
                                         r"peak transport current per emitter 3.300 over 2.8"):
        chosen_figures(read_config(), TYPICAL, points, 3, False)
    assert chosen_figures(read_config(), TYPICAL, points, 3, True)["index"] == 4


def test_candidate_of_a_grid_without_figures_fails():
    with pytest.raises(BenchError, match="no point of the grid gave a figure"):
        candidate(read_config(), [{"load_ohm": [35.0, 0.0], "failed": "stopped"}] * 9, False)


def test_chosen_point_of_nan_pae_fails():
    with pytest.raises(MeasureError):
        chosen_figures(read_config(), TYPICAL, grid_of(3, at_4=math.nan), 3, False)


# VERDICTS

def rated(config: dict) -> dict:
    return {"peak_transport_ma": config["peak_emitter_ma"], "vcb_max": config["rating"]["collector_base_v"],
            "vce_max": config["rating"]["collector_emitter_v"],
            "veb_reverse_max": config["rating"]["emitter_base_reverse_v"]}


def chosen_at(values: dict, hand_error: float = 0.0) -> dict:
    return {**values, "pout_dbm": 12.0 + hand_error, "hand_dbm": 12.0, "hand_error_db": hand_error}


def test_verdicts_at_every_rating_pass():
    config = read_config()
    assert verdicts(config, chosen_at(rated(config))) == []


@pytest.mark.parametrize("key, what", [("peak_transport_ma", "peak transport current per emitter"),
                                       ("vcb_max", "collector-base voltage"),
                                       ("vce_max", "collector-emitter voltage"),
                                       ("veb_reverse_max", "reverse emitter-base voltage")])
def test_verdict_just_past_and_just_under_each_rating(key, what):
    config = read_config()
    limits = rated(config)
    over = verdicts(config, chosen_at({**limits, key: limits[key] + 0.001}))
    assert len(over) == 1 and over[0].startswith(what)
    assert verdicts(config, chosen_at({**limits, key: limits[key] - 0.001})) == []
    assert len(verdicts(config, chosen_at({**limits, key: math.nan}))) == 1


@pytest.mark.parametrize("error, failing", [(1.51, True), (-1.51, True), (1.49, False), (-1.49, False),
                                            (math.nan, True)])
def test_verdict_of_the_load_line_agreement(error, failing):
    config = read_config()
    found = verdicts(config, chosen_at(rated(config), error))
    assert found == ([f"Pout {12.0 + error:.2f} dBm against the load line's 12.00 dBm"] if failing else [])


def test_grid_around_nan_fails():
    with pytest.raises(BenchError, match="gamma"):
        load_grid(complex(math.nan, 0), 3, 0.1)


@pytest.mark.parametrize("index", [-1, 25])
def test_edge_of_a_point_outside_the_grid_fails(index):
    with pytest.raises(BenchError, match="grid"):
        on_edge(index, 5)


def test_chosen_point_of_a_short_grid_fails():
    with pytest.raises(BenchError, match="8 points"):
        chosen_figures(read_config(), TYPICAL, grid_of(3)[:8], 3, True)


# GAIN CHAIN

def test_gain_chain_by_hand():
    # 7.9 - 1.5 - 2.5 - 1.2 = 2.7 dB of fixed blocks, plus 9 dB of CB gain and -1.0 to -0.5 dB of detuning.
    found = loadpull.gain_chain(read_config()["gain_chain"], 9.0, 12.0)
    assert found["total_db"] == pytest.approx((10.7, 11.2))
    assert found["margin_db"] == pytest.approx((-1.3, -0.8))
    assert found["pre_driver"]


@pytest.mark.parametrize("cb_gain, needed", [(11.29, True), (11.31, False)])
def test_pre_driver_just_either_side_of_its_margin(cb_gain, needed):
    # The least total is 2.7 - 1.0 + cb_gain, and a margin of 1 dB over 12 dB needs 13 dB of it.
    assert loadpull.gain_chain(read_config()["gain_chain"], cb_gain, 12.0)["pre_driver"] is needed


def test_gain_chain_without_a_block_fails():
    chain = {key: value for key, value in read_config()["gain_chain"].items() if key != "combiner_db"}
    with pytest.raises(BenchError, match="combiner_db"):
        loadpull.gain_chain(chain, 9.0, 12.0)


def test_gain_limit_of_the_specification():
    assert loadpull.gain_limit() == 12.0


def test_gain_limit_of_a_garbled_file_fails(tmp_path):
    path = tmp_path / "cbdpa.limits.toml"
    path.write_text("[[spec]\nname = ")
    with pytest.raises(BenchError, match="cannot be read"):
        loadpull.gain_limit(path)


def test_backoff_load_by_hand():
    # Y = 1 / (30 + 20j) = 0.023077 - 0.015385j; half its conductance gives 31.2 + 41.6j ohm.
    load = loadpull.backoff_load(30 + 20j, 28e9)
    assert load.real == pytest.approx(31.2) and load.imag == pytest.approx(41.6)
    with pytest.raises(BenchError):
        loadpull.backoff_load(-5 + 1j, 28e9)



# GRID HOLES

def hole(load: complex = 14 - 4j) -> dict:
    return {"load_ohm": [load.real, load.imag], "failed": "the sweep ends short of 3 dB"}


def test_neighbours_of_a_corner_and_of_the_middle():
    assert loadpull.neighbours(0, 3) == [1, 3, 4]
    assert loadpull.neighbours(4, 3) == [0, 1, 2, 3, 5, 6, 7, 8]


def test_chosen_point_passes_over_a_hole_away_from_it():
    points = grid_of(5, at_12=40.0)
    points[0] = hole()
    assert chosen_figures(read_config(), TYPICAL, points, 5, False)["index"] == 12


def test_hole_that_would_have_been_best_is_not_chosen():
    points = grid_of(5, at_12=40.0, at_6=39.0)
    points[12] = hole()
    with pytest.raises(BenchError, match="neighbours without a figure"):
        chosen_figures(read_config(), TYPICAL, points, 5, False)


@pytest.mark.parametrize("missing", [6, 8, 16, 18, 7, 11, 13, 17])
def test_chosen_point_with_a_hole_beside_it_fails(missing):
    points = grid_of(5, at_12=40.0)
    points[missing] = hole()
    with pytest.raises(BenchError, match="1 neighbours without a figure"):
        chosen_figures(read_config(), TYPICAL, points, 5, False)
    assert chosen_figures(read_config(), TYPICAL, points, 5, True)["index"] == 12


def test_grid_of_holes_only_fails():
    with pytest.raises(BenchError, match="no point"):
        chosen_figures(read_config(), TYPICAL, [hole() for _ in range(9)], 3, True)


def test_drive_holds_its_first_levels_for_their_own_cycles():
    config = read_config()
    config.update(first_cycles=[60, 40], cycles_per_step=20, ramp_cycles=1)
    bench = loadpull.Bench(config, Path("."), ())
    period = 1 / bench.frequency
    ends = bench.step_ends(4)
    assert ends == pytest.approx([60 * period, 100 * period, 120 * period, 140 * period])
    text, stop = bench.amplitude(loadpull.SourceNetwork(10.0, 0.0, 1e-12), [-10.0, 0.0, 3.0, 5.0], ends)
    times = [float(word) for word in text.split()[0::2]]
    assert times[:4] == pytest.approx([0.0, 60 * period, 61 * period, 100 * period])  # one cycle of ramp
    assert stop == pytest.approx(140 * period)
    assert bench.step_ends(1) == pytest.approx([60 * period])
    assert bench.step_ends(1, held=True) == pytest.approx([config["hold_cycles"] * period])


@pytest.mark.parametrize("first", ["[60, 0]", "[60.0]", '"60"', "[true]"])
def test_first_cycles_that_are_no_whole_counts_fail(tmp_path, first):
    with pytest.raises(BenchError, match="first_cycles"):
        read_config(changed_copy(tmp_path, loadpull.CONFIG, r"^first_cycles = .*?\n", f"first_cycles = {first}\n"))


# GRID MOVES
# The search and the points are stand-ins run in the pool's forked workers: PAE falls off with the
# distance from a reflection coefficient PEAK, and the first grid is centred on 35 ohm, |gamma| 0.

def stand_in_search(arguments) -> dict:
    return {"vref": 0.9, "source": 10 + 0j, "centre": 35 + 0j, "cdev_small_f": 70e-15, "quiescent_ma": 9.6,
            "log": ["stand-in search"], "rounds": 1, "off_input_ohm": [5.0, -90.0]}


def stand_in_point(arguments) -> dict:
    _, case = arguments
    reflection = gamma(case.load, 35.0)
    peak = complex(os.environ["LOADPULL_TEST_PEAK"])
    return point(50.0 - 20.0 * abs(reflection - peak), case.load)


def run_stand_in(tmp_path, monkeypatch, peak: complex) -> dict:
    monkeypatch.setenv("LOADPULL_TEST_PEAK", str(peak))
    monkeypatch.setattr(loadpull, "settle_task", stand_in_search)
    monkeypatch.setattr(loadpull, "point_task", stand_in_point)
    monkeypatch.setattr(loadpull, "support_files", lambda cell: ())
    monkeypatch.setattr(loadpull, "netlists_for", lambda out, mutual: tmp_path)
    monkeypatch.setattr(loadpull, "hold_chosen", lambda bench, paths, jobs: None)
    monkeypatch.setattr(loadpull, "report", lambda paths, out, short: 0)
    code = loadpull.run(["main"], ["typical"], tmp_path, 2, False, "none")
    return code, json.loads((tmp_path / "main" / "typical" / "result.json").read_text())


def test_grid_around_its_best_point_stays(tmp_path, monkeypatch):
    code, result = run_stand_in(tmp_path, monkeypatch, 0.12 + 0.24j)
    assert code == 0 and result["grid_moves"] == [] and result["points_run"] == 49
    assert gamma(complex(*result["chosen"]["load_ohm"]), 35.0) == pytest.approx(0.12 + 0.24j)


def test_grid_moves_to_centre_a_best_point_on_its_edge_and_reuses_what_it_shares(tmp_path, monkeypatch):
    code, result = run_stand_in(tmp_path, monkeypatch, 0.48 + 0.0j)
    assert code == 0 and result["grid_moves"] == [[0, 3]]
    assert result["points_run"] == 49 + 7 * 3
    assert gamma(complex(*result["chosen"]["load_ohm"]), 35.0) == pytest.approx(0.48)
    assert result["chosen"]["index"] == 24 + 1


def test_grid_that_runs_out_of_moves_fails_and_keeps_its_points(tmp_path, monkeypatch):
    code, result = run_stand_in(tmp_path, monkeypatch, -0.1 - 0.93j)
    assert code == 1 and result["grid_moves"] == [[-3, -1], [-6, -1]]
    assert "neighbours without a figure" in result["failed"] and "chosen" not in result
    holes = [entry for entry in result["points"] if "failed" in entry]
    assert holes and all("lies at or past 0.95" in entry["failed"] for entry in holes)
    with pytest.raises(BenchError, match="has no chosen point"):
        loadpull.read_result(tmp_path / "main" / "typical" / "result.json")


def failing_search(arguments) -> dict:
    raise BenchError("the transient stopped short of 3 dB")


def test_search_that_fails_leaves_a_result_that_says_why(tmp_path, monkeypatch):
    monkeypatch.setattr(loadpull, "settle_task", failing_search)
    monkeypatch.setattr(loadpull, "support_files", lambda cell: ())
    monkeypatch.setattr(loadpull, "netlists_for", lambda out, mutual: tmp_path)
    assert loadpull.run(["aux"], ["slow_hot"], tmp_path, 1, False, "none") == 1
    result = json.loads((tmp_path / "aux" / "slow_hot" / "result.json").read_text())
    assert result["failed"] == "the transient stopped short of 3 dB" and "points" not in result


def far_search(arguments) -> dict:
    return {**stand_in_search(arguments), "centre": 300 + 0j}


def test_first_grid_past_the_chart_fails_its_pair_alone(tmp_path, monkeypatch):
    # 300 ohm lies at |gamma| 0.79 on 35 ohm, so the first grid's corners pass 0.95.
    monkeypatch.setattr(loadpull, "settle_task", far_search)
    monkeypatch.setattr(loadpull, "support_files", lambda cell: ())
    monkeypatch.setattr(loadpull, "netlists_for", lambda out, mutual: tmp_path)
    assert loadpull.run(["main", "aux"], ["typical"], tmp_path, 2, False, "none") == 1
    for stage in ("main", "aux"):
        result = json.loads((tmp_path / stage / "typical" / "result.json").read_text())
        assert result["failed"].startswith("first grid:") and "0.95" in result["failed"]


# BIAS, CDEV AND SOURCE SEARCH
# A stand-in for ngspice answers the bias deck with a wrdata table and the AC deck with printed
# values, in the forms ngspice 45 writes them. The sweeps of the source search are stand-ins too,
# records that give a chosen Zin at saturation round by round.

SEARCH_VOLTS = [0.80, 0.82, 0.84, 0.86, 0.88, 0.90]
SEARCH_MA = [1.0, 2.0, 4.0, 6.4, 8.0, 9.6]  # main's quiescent current at the sweep's top
DEVICE_G = 1 / 500  # S, the stand-in's output conductance
DEVICE_C = 70e-15


def bias_table(volts=SEARCH_VOLTS, milliamps=SEARCH_MA) -> str:
    rows = [" v-sweep         collector_current"]
    rows += [f" {volt:.8e} {1e-3 * current:.8e} " for volt, current in zip(volts, milliamps)]
    return "\n".join(rows) + "\n"


def collector_print(capacitance: float = DEVICE_C, quiescent: float = 9.6, load: complex = 35 + 0j) -> str:
    """The AC deck's printout for a device of DEVICE_G and capacitance behind the bench's load network."""
    network = load_network(load, F0, TRAP_C, BLOCK_C)
    total = 1 / (complex(DEVICE_G, OMEGA * capacitance) + 1 / network.impedance(F0))
    return (f"No. of Data Rows : 1\nquiescent_ma = {quiescent:.6e}\n"
            f"No. of Data Rows : 1\nz_real = {total.real:.6e}\nz_imag = {total.imag:.6e}\n")


def stand_in_ngspice(tmp_path: Path, monkeypatch, table: str | None = None, printout: str | None = None) -> None:
    answers = tmp_path / "answers"
    answers.mkdir(exist_ok=True)
    (answers / "bias.txt").write_text(bias_table() if table is None else table)
    (answers / "ac.out").write_text(collector_print() if printout is None else printout)
    script = answers / "ngspice"
    script.write_text(f'#!/bin/sh\ncase "$2" in\n  bias.sp) cp {answers}/bias.txt bias.txt ;;\n'
                      f'  ac.sp) cat {answers}/ac.out ;;\n  *) exit 1 ;;\nesac\n')
    script.chmod(0o755)
    monkeypatch.setattr(loadpull, "NGSPICE", (str(script), "-b"))


def array_netlist() -> str:
    units = [f"XQ{number} c b e{number} gnd npn13G2 Nx=2" for number in range(1, 13)]
    return "\n".join([".subckt hbt_array_24 c b erf edc gnd", *units, ".ends hbt_array_24", ""])


def search_bench(tmp_path: Path) -> loadpull.Bench:
    return netlist_bench(tmp_path, "hbt_array_24", array_netlist())


def search_case(tmp_path: Path, vref: float = 0.0) -> loadpull.Case:
    return loadpull.Case("main", "hbt_array_24", TYPICAL, 24, vref, 4 + 0j, 35 + 0j, tmp_path / "case")


# The table's ends are 1.0 and 9.6 mA. 1.001 mA lies 0.001 of the first interval up, 0.80002 V;
# 9.599 mA lies 1.599 / 1.6 of the last, 0.8999875 V.
@pytest.mark.parametrize("target, vref", [(1.001, 0.80002), (0.999, None), (9.599, 0.8999875), (9.601, None),
                                          (5.2, 0.85)])
def test_bias_search_inside_and_just_past_the_sweep(tmp_path, monkeypatch, target, vref):
    stand_in_ngspice(tmp_path, monkeypatch)
    bench = search_bench(tmp_path)
    if vref is None:
        with pytest.raises(BenchError, match=f"main typical: {target:g} mA lies outside 1 to 9.6 mA of the bias sweep"):
            bench.quiescent_vref(search_case(tmp_path), target)
    else:
        assert bench.quiescent_vref(search_case(tmp_path), target) == pytest.approx(vref, abs=1e-9)


@pytest.mark.parametrize("milliamps", [[1.0, 2.0, 4.0, 3.9, 8.0, 9.6], [1.0, 2.0, 4.0, 4.0, 8.0, 9.6],
                                       [9.6, 8.0, 6.4, 4.0, 2.0, 1.0]], ids=["dip", "flat", "falling"])
def test_bias_sweep_whose_current_does_not_rise_fails(tmp_path, monkeypatch, milliamps):
    stand_in_ngspice(tmp_path, monkeypatch, table=bias_table(milliamps=milliamps))
    with pytest.raises(BenchError, match="collector current does not rise with Vref"):
        search_bench(tmp_path).quiescent_vref(search_case(tmp_path), 5.0)


@pytest.mark.parametrize("table, message", [
    (bias_table(milliamps=[1.0, 2.0, math.nan, 6.4, 8.0, 9.6]), "holds nan or inf"),
    (bias_table(volts=[0.80, 0.82, math.inf, 0.86, 0.88, 0.90]), "holds nan or inf"),
    (bias_table()[:-30], "unreadable"),
    (bias_table().splitlines()[0] + "\n 8.0e-01 1.0e-03 \n", "of shape"),
    pytest.param(" v-sweep         collector_current\n", "of shape",
                 marks=pytest.mark.filterwarnings("ignore:loadtxt:UserWarning")),
])
def test_bias_sweep_garbled_or_short_fails(tmp_path, monkeypatch, table, message):
    stand_in_ngspice(tmp_path, monkeypatch, table=table)
    with pytest.raises(BenchError, match=message):
        search_bench(tmp_path).quiescent_vref(search_case(tmp_path), 5.0)


def test_bias_sweep_that_ngspice_did_not_write_fails(tmp_path, monkeypatch):
    stand_in_ngspice(tmp_path, monkeypatch)
    (tmp_path / "answers" / "ngspice").write_text("#!/bin/sh\nexit 0\n")
    with pytest.raises(BenchError, match="bias sweep unreadable"):
        search_bench(tmp_path).quiescent_vref(search_case(tmp_path), 5.0)


# An output capacitance of either sign: a capacitive collector and one that looks inductive at f0.
@pytest.mark.parametrize("capacitance", [DEVICE_C, -20e-15, 1e-15, -1e-15])
def test_small_signal_cdev_of_the_stand_in(tmp_path, monkeypatch, capacitance):
    stand_in_ngspice(tmp_path, monkeypatch, printout=collector_print(capacitance, 9.61))
    cdev, quiescent = search_bench(tmp_path).output_capacitance(search_case(tmp_path, 0.85))
    assert cdev == pytest.approx(capacitance, abs=1e-4 * DEVICE_C)
    assert quiescent == 9.61


@pytest.mark.parametrize("printout, message", [
    ("z_real = 1.0e+01\nz_imag = 1.0e+00\n", "printed quiescent_ma 0 times"),
    ("quiescent_ma = 9.6\nz_real = 1.0e+01\nz_real = 1.1e+01\nz_imag = 1.0e+00\n", "printed z_real 2 times"),
    ("quiescent_ma = 9.6\nz_real = nan\nz_imag = 1.0e+00\n", "z_real = nan is no finite number"),
    ("quiescent_ma = 9.6\nz_real = 1.0e+01\nz_imag = inf\n", "z_imag = inf is no finite number"),
    ("quiescent_ma = 9.6\nz_real = 1.0e+01\nz_imag = 1.0e+00j\n", "z_imag = 1.0e\\+00j is no number"),
    ("quiescent_ma = 9.6\nz_real = 0.000000e+00\nz_imag = 0.000000e+00\n", "no impedance at f0"),
])
def test_cdev_of_a_garbled_printout_fails(tmp_path, monkeypatch, printout, message):
    stand_in_ngspice(tmp_path, monkeypatch, printout=printout)
    with pytest.raises(BenchError, match=message):
        search_bench(tmp_path).output_capacitance(search_case(tmp_path, 0.85))


def stand_in_sweeps(wanted: list[complex]):
    """Sweeps whose Zin at saturation is the conjugate of wanted[n] in round n; the cases they ran with."""
    cases = []

    def sweep(case, held=None):
        number = int(case.folder.name.removeprefix("search_"))
        cases.append(case)
        zin = wanted[number].conjugate()
        return {"input_ohm": [zin.real, zin.imag], "conduction_deg": 180.0, "pout_dbm": 14.0, "pae_pct": 40.0,
                "quiescent_ma": 9.6, "steps": [{"input_ohm": [3.0, -1.0]}]}
    return sweep, cases


def run_search(tmp_path, monkeypatch, wanted: list[complex]) -> tuple[dict, list]:
    stand_in_ngspice(tmp_path, monkeypatch)
    bench = search_bench(tmp_path)
    bench.sweep, cases = stand_in_sweeps(wanted)
    return loadpull.settle_stage(bench, "main", TYPICAL, tmp_path / "search"), cases


def test_search_takes_the_bias_and_cdev_into_every_sweep(tmp_path, monkeypatch):
    # 9.6 mA is the top of the bias table, 0.90 V. The centre's admittance cancels the stand-in's
    # 70 fF: Y = 1 / 35 - j omega 70 fF.
    setting, cases = run_search(tmp_path, monkeypatch, [5 - 2j, 5 - 2j])
    centre = 1 / complex(1 / 35, -OMEGA * DEVICE_C)
    assert setting["vref"] == pytest.approx(0.90, abs=1e-9)
    assert setting["cdev_small_f"] == pytest.approx(DEVICE_C, rel=1e-4)
    assert setting["centre"] == pytest.approx(centre, rel=1e-4) and setting["centre"].imag > 0
    assert all(case.vref == setting["vref"] and case.load == setting["centre"] for case in cases)
    assert setting["source"] == 5 - 2j and setting["rounds"] == 2
    assert [case.source for case in cases] == [4 + 0j, 5 - 2j]


# The tolerance is 0.05. The first round moves the source from 4 ohm to 5 - 2j ohm; the second asks
# for 5 - 2j ohm times 1 + moved, a relative change of moved.
@pytest.mark.parametrize("moved, rounds", [(0.049, 2), (0.051, 3)])
def test_source_search_just_inside_and_past_its_tolerance(tmp_path, monkeypatch, moved, rounds):
    assert read_config()["source_tolerance"] == 0.05
    first = 5 - 2j
    setting, cases = run_search(tmp_path, monkeypatch, [first, first * (1 + moved), first * (1 + moved)])
    assert setting["rounds"] == rounds == len(cases)
    assert setting["source"] == (first if rounds == 2 else first * (1 + moved))


@pytest.mark.parametrize("needed, settles", [(6, True), (7, False)])
def test_source_search_settles_within_its_rounds(tmp_path, monkeypatch, needed, settles):
    # Each round moves the source by half until the last needed round, which keeps it.
    assert read_config()["source_rounds"] == 6
    wanted = [4 * 1.5 ** (number + 1) + 0j for number in range(needed - 1)] + [4 * 1.5 ** (needed - 1) + 0j] * 2
    if settles:
        setting, cases = run_search(tmp_path, monkeypatch, wanted)
        assert setting["rounds"] == needed and setting["source"] == wanted[needed - 1]
    else:
        with pytest.raises(BenchError, match="main typical: source not settled after 6 rounds"):
            run_search(tmp_path, monkeypatch, wanted)


@pytest.mark.parametrize("zin", [complex(math.nan, 1.0), -0.5 + 1j, 0 + 1j])
def test_source_search_on_a_zin_that_gives_no_source_fails(tmp_path, monkeypatch, zin):
    with pytest.raises(BenchError, match="in round 1 gives no source"):
        run_search(tmp_path, monkeypatch, [5 - 2j, zin.conjugate()])
