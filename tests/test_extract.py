import klayout.db as db
import pytest

from helpers import ROOT, build_cells
from phenix_tiles import extract, inductor_model, tech

SPIRAL = ROOT / "cells" / "spiral" / "spiral_600p.toml"
MAGIC_NETLIST = """* SPICE3 file created from x.ext - technology: ihp-sg13g2

.subckt x
C0 b a 0.1f
C1 b sub 0.4584f **FLOATING
C2 ind1_la sub 0.2f
.ends
"""


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build_cells(tmp_path_factory.mktemp("build"), SPIRAL)


@pytest.fixture(scope="module")
def extracted(built):
    return extract.extract(built / "gds" / "spiral_600p.gds", "spiral_600p", ["a", "b"], built / "extract")


# NETLIST

def test_spiral_becomes_one_inductor_at_the_deck_parameters(extracted):
    lines = extracted.splitlines()
    assert lines[1] == ".subckt spiral_600p a b"
    inductors = [line for line in lines if line.startswith("XL")]
    assert inductors == ["XL1 a b sub! inductor2 w=7u s=2u d=71.5u nr_r=2 shunt=0"]


def test_winding_capacitance_is_the_model_oxide_capacitance(extracted):
    # The model takes its own shunt out (shunt=0), so each end carries its oxide capacitance once.
    oxide = inductor_model.model(7e-6, 2e-6, 71.5e-6, 2).oxide_capacitance
    added = [line.split() for line in extracted.splitlines() if line.startswith("Cwind")]
    assert sorted(line[1] for line in added) == ["a", "b"]
    assert {line[2] for line in added} == {"sub!"}
    assert [float(line[3]) for line in added] == pytest.approx([oxide, oxide], rel=1e-5)


def test_winding_is_cut_inside_the_marker_and_the_pins_kept(built, extracted):
    layout = db.Layout()
    layout.read(str(built / "extract" / "spiral_600p.cut.gds"))
    top = layout.top_cell()
    marker = db.Region(top.shapes(layout.layer(*tech.LAYERS["IND"])))
    pins = db.Region(top.shapes(layout.layer(*tech.LAYERS["IND.pin"])))
    for name in ("TopMetal2", "TopMetal1"):
        metal = db.Region(top.shapes(layout.layer(*tech.LAYERS[name])))
        assert ((metal & marker) - pins).is_empty()
    top_pins = db.Region(top.shapes(layout.layer(*tech.LAYERS["TopMetal2"]))) & pins
    assert not top_pins.is_empty()


def test_assemble_orders_ports_names_the_substrate_and_drops_notes():
    netlist = extract.assemble(MAGIC_NETLIST, "x", ["a", "b"], ["XL1 a b sub! inductor2 w=7u"],
                               [("a", "sub!", 1e-15)])
    lines = netlist.splitlines()
    assert lines[1] == ".subckt x a b"
    assert "C1 b sub! 0.4584f" in lines
    assert "Cwind0 a sub! 1e-15" in lines
    assert lines[-1] == ".ends x"


@pytest.mark.parametrize("text, message", [
    (MAGIC_NETLIST.replace(".subckt x", ".subckt y"), "does not hold one subcircuit x"),
    (MAGIC_NETLIST.replace("C0 b a 0.1f", "V0 b a 1"), "unexpected line"),
    (MAGIC_NETLIST.replace("C0 b a 0.1f\n", ""), "has no net a"),
])
def test_assemble_refuses_a_netlist_it_cannot_read(text, message):
    with pytest.raises(extract.ExtractError, match=message):
        extract.assemble(text, "x", ["a", "b"], [], [])


def test_pin_without_its_label_is_refused():
    assert extract.net_of(MAGIC_NETLIST, "ind1_la") == "ind1_la"
    with pytest.raises(extract.ExtractError, match="no net named ind1_lb"):
        extract.net_of(MAGIC_NETLIST, "ind1_lb")


# FAILURES

def test_missing_layout_fails(tmp_path):
    with pytest.raises(extract.ExtractError, match="cannot read"):
        extract.extract(tmp_path / "none.gds", "none", ["a"], tmp_path)


def test_cell_without_a_spiral_is_left_to_magic(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("plain")
    cell.shapes(layout.layer(*tech.LAYERS["Metal1"])).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "plain.gds"))
    with pytest.raises(extract.ExtractError, match="holds no IND marker"):
        extract.extract(tmp_path / "plain.gds", "plain", ["a"], tmp_path)


def test_missing_magic_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(extract.shutil, "which", lambda name: None)
    with pytest.raises(extract.ExtractError, match="magic is not on PATH"):
        extract.run_magic(tmp_path / "x.gds", "x", tmp_path)


def test_command_line_fails_on_an_unknown_cell(tmp_path, capsys):
    assert extract.main(["nokit_cell", "--build", str(tmp_path)]) == 1
    assert "nokit_cell" in capsys.readouterr().err


def test_command_line_without_kit_root_ends_in_one_line(built, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert extract.main(["spiral_600p", "--build", str(built)]) == 1
    assert capsys.readouterr().err == "extract: spiral_600p: PDK_ROOT is not set to the folder that holds ihp-sg13g2\n"


def test_pins_without_ports_get_nets_of_their_own(built, tmp_path):
    # Inside a larger cell a spiral's ends need not be ports; the multi-turn LB lead reaches its
    # pin on TopMetal1, so its label goes there.
    layout = db.Layout()
    layout.read(str(built / "gds" / "spiral_600p.gds"))
    top = layout.top_cell()
    top.shapes(layout.layer(*tech.LAYERS["TopMetal2.text"])).clear()
    layout.write(str(tmp_path / "bare.gds"))
    netlist = extract.extract(tmp_path / "bare.gds", "spiral_600p", [], tmp_path / "run")
    assert "XL1 ind1_la ind1_lb sub! inductor2 w=7u s=2u d=71.5u nr_r=2 shunt=0" in netlist.splitlines()
