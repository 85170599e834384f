import re
from pathlib import Path

import pytest

from helpers import ROOT, build_cells
from phenix_tiles import route
from phenix_tiles.route_apply import ApplyError, apply_routes, main
from test_route import run_ngspice

CASES = Path(__file__).parent / "cases"
ARRAYS = ("hbt_array_24", "hbt_array_28")
STAGE_PORTS = "c_main b_main erf_main edc_main c_aux b_aux erf_aux edc_aux gnd".split()


@pytest.fixture(scope="module")
def routes(tmp_path_factory) -> dict[str, Path]:
    folder = tmp_path_factory.mktemp("route_apply")
    built = build_cells(folder / "build", *(ROOT / "cells" / "hbt_array" / f"{name}.toml" for name in ARRAYS))
    for name in ARRAYS:
        assert route.main([str(built / "gds" / f"{name}.gds"), str(built / "schematic" / f"{name}.spice"),
                           "--out", str(folder / "route")]) == 0
    return {name: folder / "route" / f"{name}.spice" for name in ARRAYS}


def case(name: str) -> str:
    return (CASES / f"route_apply_{name}.spice").read_text()


def block(text: str, name: str) -> str:
    """The lines of one subcircuit, from .subckt to .ends."""
    [found] = re.findall(rf"^\.subckt {name} .*?^\.ends {name}\n", text, re.MULTILINE | re.DOTALL)
    return found


def without(text: str, name: str) -> str:
    return text.replace(block(text, name), "")


def written(tmp_path, text: str) -> Path:
    path = tmp_path / "route.spice"
    path.write_text(text)
    return path


# SCHEMATIC NETLIST

def test_schematic_blocks_become_the_route_netlists(routes):
    schematic = case("schematic")
    applied = apply_routes(schematic, routes, "cells.spice")

    for name, path in routes.items():
        assert block(applied, name) == block(path.read_text(), name)
        assert f"* {name}: route netlist {path}\n" in applied
    branches = [line for line in applied.splitlines() if re.match(r"^(R|L|RS|LS|K)\S* ", line)]
    assert len(branches) == sum(len(re.findall(r"^(?:R|L|RS|LS|K)\S* ", path.read_text(), re.MULTILINE))
                                for path in routes.values())
    assert "XQ1 c b e1 gnd npn13G2 nx=2" not in applied

    # everything else as signoff wrote it
    rest = applied
    for name, path in routes.items():
        rest = rest.replace(f"* {name}: route netlist {path}\n", "")
        rest = without(rest, name)
    original = schematic
    for name in ARRAYS:
        original = without(original, name)
    assert rest == original
    assert block(applied, "route_apply_stage") == block(schematic, "route_apply_stage")


def test_route_netlists_lower_the_stage_collector_current(routes, tmp_path):
    # The route R sits in series with every device pin, so at a fixed bias the collector current can
    # only fall.
    netlists = {"schematic": case("schematic"), "route": apply_routes(case("schematic"), routes)}
    bias = {"c_main": 1.5, "c_aux": 1.5, "b_main": 0.9, "b_aux": 0.9}
    sources = "\n".join(f"V{port} bench_{port} 0 dc {bias.get(port, 0.0)}" for port in STAGE_PORTS)
    currents = {}
    for kind, text in netlists.items():
        folder = tmp_path / kind
        folder.mkdir()
        (folder / "cells.spice").write_text(text)
        deck = (f"stage on its {kind} arrays\n.lib cornerHBT.lib hbt_typ\n.lib cornerRES.lib res_typ\n"
                f".lib cornerCAP.lib cap_typ\n.include {folder / 'cells.spice'}\n"
                f"Xdut {' '.join('bench_' + port for port in STAGE_PORTS)} route_apply_stage\n{sources}\n"
                ".control\nset num_threads=1\nop\nlet ic_ma = -1000 * (i(vc_main) + i(vc_aux))\nprint ic_ma\n"
                ".endc\n.end\n")
        output = run_ngspice(folder, deck)
        currents[kind] = float(re.search(r"^ic_ma = (\S+)", output, re.MULTILINE).group(1))
    assert 0 < currents["route"] < currents["schematic"]


# EXTRACTED NETLISTS

def test_project_extraction_keeps_its_capacitance(routes):
    extraction = case("own_extraction")
    applied = apply_routes(extraction, routes)
    for name, path in routes.items():
        assert block(applied, name) == block(path.read_text(), name)
    stage = block(applied, "route_apply_stage")
    assert stage == block(extraction, "route_apply_stage")
    assert len(re.findall(r"^Cw\d+ ", stage, re.MULTILINE)) == 20


def test_flat_extraction_fails(routes):
    with pytest.raises(ApplyError, match="defines no .subckt hbt_array_24; it is an extracted netlist, and Magic's "
                                         "extraction of a cell that holds the array is flat"):
        apply_routes(case("extracted"), routes, "cells.spice")


def test_extracted_array_fails_rather_than_drop_its_capacitance(routes):
    with pytest.raises(ApplyError, match="hbt_array_24 holds 106 capacitors of an extraction"):
        apply_routes(case("extracted_array"), {"hbt_array_24": routes["hbt_array_24"]})


# NETLIST FAULTS

def test_missing_subcircuit_fails(routes):
    with pytest.raises(ApplyError, match="cells.spice defines no .subckt hbt_array_28$"):
        apply_routes(without(case("schematic"), "hbt_array_28"), routes, "cells.spice")


def test_subcircuit_defined_twice_fails(routes):
    schematic = case("schematic")
    twice = schematic + "\n" + block(schematic, "hbt_array_24")
    with pytest.raises(ApplyError, match="defines .subckt hbt_array_24 2 times, at lines 3, 118"):
        apply_routes(twice, routes)


@pytest.mark.parametrize("text, message", [
    ("", "defines no subcircuit"),
    (".ends hbt_array_24\n", ".ends without its .subckt"),
    (".subckt hbt_array_24 c b erf edc gnd\nXQ1 c b e1 gnd npn13G2 nx=2\n", "hbt_array_24 has no .ends"),
    (".subckt a x\n.subckt hbt_array_24 c b erf edc gnd\n.ends\n.ends\n", "a .subckt inside .subckt a"),
    (".subckt hbt_array_24 c b erf edc gnd\n.ends hbt_array_28\n", ".ends hbt_array_28 closes .subckt hbt_array_24"),
])
def test_garbled_netlist_fails(routes, text, message):
    with pytest.raises(ApplyError, match=re.escape(message)):
        apply_routes(text, routes)


# ROUTE NETLIST FAULTS

def test_differing_ports_fail(routes, tmp_path):
    text = routes["hbt_array_28"].read_text().replace(".subckt hbt_array_28 c b erf edc gnd",
                                                         ".subckt hbt_array_28 c b erf gnd edc")
    with pytest.raises(ApplyError, match="hbt_array_28 has ports c b erf edc gnd in cells.spice but "
                                         "c b erf gnd edc in"):
        apply_routes(case("schematic"), {**routes, "hbt_array_28": written(tmp_path, text)}, "cells.spice")


def test_missing_route_netlist_fails(routes, tmp_path):
    missing = tmp_path / "nothing.spice"
    with pytest.raises(ApplyError, match=f"no route netlist for hbt_array_24 {missing}"):
        apply_routes(case("schematic"), {**routes, "hbt_array_24": missing})


@pytest.mark.parametrize("garble, message", [
    (lambda text: text[:len(text) // 2], "hbt_array_24 has no .ends"),
    (lambda text: "", "holds 0 subcircuits, not one"),
    (lambda text: text + ".include other.spice\n", "'.include other.spice' stands outside the subcircuit"),
    (lambda text: text + text, "holds 2 subcircuits, not one"),
    (lambda text: re.sub(r"(?s)(\.subckt hbt_array_24 [^\n]*\n).*(\.ends)", r"\1\2", text), "is empty"),
])
def test_garbled_route_netlist_fails(routes, tmp_path, garble, message):
    text = garble(routes["hbt_array_24"].read_text())
    with pytest.raises(ApplyError, match=re.escape(message)):
        apply_routes(case("schematic"), {**routes, "hbt_array_24": written(tmp_path, text)})


def test_unreadable_route_netlist_fails(routes, tmp_path):
    path = tmp_path / "route.spice"
    path.write_bytes(b"\xff\xfe\x00.subckt")
    with pytest.raises(ApplyError, match="cannot read route netlist for hbt_array_24"):
        apply_routes(case("schematic"), {**routes, "hbt_array_24": path})


# NAME CLASHES

def test_route_netlist_of_the_other_array_fails(routes):
    with pytest.raises(ApplyError, match="defines .subckt hbt_array_28, not hbt_array_24"):
        apply_routes(case("schematic"), {**routes, "hbt_array_24": routes["hbt_array_28"]})


def test_one_name_given_twice_fails(routes):
    with pytest.raises(ApplyError, match="route netlists for hbt_array_24 given more than once"):
        apply_routes(case("schematic"), {**routes, "HBT_ARRAY_24": routes["hbt_array_24"]})


def test_no_route_netlist_fails():
    with pytest.raises(ApplyError, match="no route netlist given"):
        apply_routes(case("schematic"), {})


# COMMAND LINE

def test_command_writes_the_applied_netlist(routes, tmp_path, capsys):
    out = tmp_path / "bench" / "cells.spice"
    options = [f"--route={name}={path}" for name, path in routes.items()]
    assert main([str(CASES / "route_apply_schematic.spice"), *options, "--out", str(out)]) == 0
    assert out.read_text() == apply_routes(case("schematic"), routes, str(CASES / "route_apply_schematic.spice"))
    assert "hbt_array_24, hbt_array_28 replaced by route netlists" in capsys.readouterr().out


@pytest.mark.parametrize("netlist, message", [
    ("missing.spice", "no netlist"),
    ("route_apply_extracted.spice", "defines no .subckt hbt_array_24"),
])
def test_command_fails_without_writing(routes, tmp_path, capsys, netlist, message):
    out = tmp_path / "cells.spice"
    options = [f"--route={name}={path}" for name, path in routes.items()]
    assert main([str(CASES / netlist), *options, "--out", str(out)]) == 1
    assert message in capsys.readouterr().out
    assert not out.exists()


def test_command_refuses_a_name_given_twice(routes, tmp_path, capsys):
    path = routes["hbt_array_24"]
    arguments = [str(CASES / "route_apply_schematic.spice"), f"--route=hbt_array_24={path}",
                 f"--route=hbt_array_24={path}", "--out", str(tmp_path / "cells.spice")]
    assert main(arguments) == 1
    assert "named by more than one --route" in capsys.readouterr().out


@pytest.mark.parametrize("option", ["--route=hbt_array_24", "--route==route.spice", "--route=hbt_array_24="])
def test_command_refuses_a_route_without_name_and_path(tmp_path, option):
    with pytest.raises(SystemExit) as stop:
        main([str(CASES / "route_apply_schematic.spice"), option, "--out", str(tmp_path / "cells.spice")])
    assert stop.value.code != 0
