import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from phenix_tiles import coupling
from phenix_tiles.inductor_model import InductorError
from test_inductor_model import draw_spiral, write

ROOT = Path(__file__).parent.parent

# One-turn spirals 4 um wide round a 30 um hole, 38 um across, whose k falls through 0.02 with
# their centres 50.35 um apart.
SPIRAL = dict(w=4, s=2.1, d=30, turns=1, lead=5.0)


def spirals(folder: Path, name: str, places: dict) -> Path:
    """A top cell holding one instance of a spiral cell of its own at each place, in the order given."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for cell_name, x in places.items():
        cell = layout.create_cell(cell_name)
        draw_spiral(cell, **SPIRAL)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, 0.0))))
    return write(layout, folder, name)


def run(*arguments) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "phenix_tiles.coupling", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


# LIMIT

@pytest.mark.parametrize("centres, inside", [(50.6, True), (50.1, False)], ids=["just_under", "just_over"])
def test_pair_either_side_of_the_limit(tmp_path, centres, inside):
    path = spirals(tmp_path, "pair", {"left": 0.0, "right": centres})
    _, found = coupling.pairs(path)
    k = found[0].coupling
    assert (0.0195 < k < coupling.LIMIT) if inside else (coupling.LIMIT < k < 0.0205)

    result = run(path)
    assert result.returncode == (0 if inside else 1), result.stdout + result.stderr
    assert f"coupling: left - right k = {k:.4f}" in result.stdout
    assert result.stdout.splitlines()[-1] == ("coupling: pair.gds pass" if inside else
                                              "coupling: pair.gds FAIL (left and right couple over 0.02)")


def test_mutual_is_the_same_either_way_round(tmp_path):
    path = spirals(tmp_path, "pair", {"left": 0.0, "right": 50.0})
    _, there = coupling.pairs(path)
    swapped = spirals(tmp_path, "swapped", {"right": 50.0, "left": 0.0})
    _, back = coupling.pairs(swapped)
    assert back[0].mutual == pytest.approx(there[0].mutual, rel=1e-9, abs=0)
    assert there[0].mutual < 0  # side by side, the near sides carry opposite currents


# WORST PAIR

@pytest.mark.parametrize("places, closest", [
    ({"a": 0.0, "b": 45.0, "c": 105.0}, {"a", "b"}),
    ({"c": 105.0, "b": 45.0, "a": 0.0}, {"a", "b"}),
    ({"a": 0.0, "b": 60.0, "c": 105.0}, {"b", "c"}),
    ({"c": 105.0, "b": 60.0, "a": 0.0}, {"b", "c"}),
], ids=["ab_forward", "ab_backward", "bc_forward", "bc_backward"])
def test_three_spirals_pick_the_worst_pair(tmp_path, places, closest):
    path = spirals(tmp_path, "three", places)
    names, found = coupling.pairs(path)
    assert sorted(names) == ["a", "b", "c"]
    couplings = sorted(pair.coupling for pair in found)
    assert couplings[0] < couplings[1] < couplings[2]
    top = coupling.worst(found)
    assert {top.first, top.second} == closest
    assert coupling.worst(found[::-1]) == top

    result = run(path)
    assert result.returncode == 1
    assert f"coupling: worst {top.first} - {top.second} k = {top.coupling:.4f}, limit 0.02" in result.stdout


def test_worst_of_no_pairs_is_none():
    assert coupling.worst([]) is None


# ONE SPIRAL AND FAILURES

def test_cell_with_one_spiral_passes(tmp_path):
    path = spirals(tmp_path, "single", {"only": 0.0})
    result = run(path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["coupling: single.gds has one spiral, only, and nothing to compare it with",
                                          "coupling: single.gds pass"]


def test_named_cell_is_checked_alone(tmp_path):
    path = spirals(tmp_path, "pair", {"left": 0.0, "right": 45.0})
    result = run(path, "--cell", "left")
    assert result.returncode == 0, result.stderr
    assert "left has one spiral, left" in result.stdout


@pytest.mark.parametrize("content, message", [
    (None, "no such GDS file"),
    (b"\x00\x06\x00\x02\x02\x58garbled", "not a readable GDS"),
    (b"", "not a readable GDS"),
], ids=["missing", "garbled", "empty"])
def test_missing_or_garbled_gds_fails(tmp_path, content, message):
    path = tmp_path / "broken.gds"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(InductorError, match=message):
        coupling.pairs(path)
    result = run(path)
    assert result.returncode == 1
    assert message in result.stderr


def test_unknown_cell_and_bad_arguments_fail(tmp_path):
    path = spirals(tmp_path, "pair", {"left": 0.0, "right": 45.0})
    result = run(path, "--cell", "nowhere")
    assert result.returncode == 1
    assert "has no cell nowhere" in result.stderr
    assert coupling.main([]) == 1
