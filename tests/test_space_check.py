import json
import os
import random
from pathlib import Path

import klayout.db as db
import pytest

from phenix_tiles import kit, tech
from phenix_tiles.space_check import check_gds, main
from phenix_tiles.tech import GRID, LAYERS, METAL_RULES, WIDE_SPACE_RULES

RULES = {rule.name: (layer, rule) for layer, rules in WIDE_SPACE_RULES.items() for rule in rules}


# LAYOUT HELPERS

def _layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("TOP")


def _box(layout, cell, name, left, bottom, right, top):
    cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(left, bottom, right, top))


def _lines(layout, cell, name, widths, space, run, x=0.0):
    # Upright lines side by side, all as long as the run.
    for width in widths:
        _box(layout, cell, name, x, 0.0, x + width, run)
        x += width + space


def _check(layout, tmp_path, name="space.gds", **options):
    path = tmp_path / name
    layout.write(str(path))
    results = check_gds(str(path), **options)
    assert len(results) == 1
    return results[0]


def _violated(result):
    assert not result.reason, result.reason
    return {violation.rule.name for violation in result.violations}


# LIMITS

def _limit_cases(rule_name):
    layer, rule = RULES[rule_name]
    past = (rule.width + GRID, rule.run + GRID, rule.space - GRID)
    yield pytest.param(layer, *past, {rule_name}, id=f"{rule_name} past every limit")
    for index, kind in enumerate(("width", "run", "space")):
        inside = list(past)
        inside[index] = (rule.width, rule.run, rule.space)[index]
        yield pytest.param(layer, *inside, set(), id=f"{rule_name} {kind} at its limit")


@pytest.mark.parametrize(
    "layer, width, run, space, expected",
    [case for name in ("TM2.bR", "M5.f", "M1.e") for case in _limit_cases(name)],
)
def test_limits(tmp_path, layer, width, run, space, expected):
    layout, top = _layout()
    _lines(layout, top, layer, (width, METAL_RULES[layer].width), space, run)
    assert _violated(_check(layout, tmp_path)) == expected


@pytest.mark.parametrize("wide_first", [True, False], ids=["wide left", "wide right"])
def test_wide_line_on_either_side(tmp_path, wide_first):
    layout, top = _layout()
    widths = (12.0, 0.2) if wide_first else (0.2, 12.0)
    _lines(layout, top, "Metal3", widths, 0.5, 20.0)
    assert _violated(_check(layout, tmp_path)) == {"M3.f"}


def test_narrow_lines_keep_plain_space(tmp_path):
    layout, top = _layout()
    _lines(layout, top, "Metal2", (0.3, 0.3), 0.22, 20.0)
    assert _check(layout, tmp_path).ok


def test_narrow_tail_of_a_wide_block(tmp_path):
    # The tail leaves the block's lower right corner in line with its bottom edge, so the
    # merged edge beside the lower line is partly on the wide part but faces none of it.
    layout, top = _layout()
    _box(layout, top, "Metal5", 0.0, 0.0, 12.0, 12.0)
    _box(layout, top, "Metal5", 12.0, 0.0, 40.0, 0.3)
    _box(layout, top, "Metal5", 11.0, -0.6, 40.0, -0.3)
    assert _check(layout, tmp_path).ok


# IND MARKER

@pytest.mark.parametrize(
    "covered, ok",
    [("both", True), ("wide", True), ("narrow", False)],
    ids=["both under IND", "wide under IND", "narrow under IND"],
)
def test_ind_marker(tmp_path, covered, ok):
    layout, top = _layout()
    _lines(layout, top, "TopMetal2", (6.0, 2.0), 4.0, 60.0)
    spans = {"both": (-1.0, 13.0), "wide": (-1.0, 7.0), "narrow": (9.0, 13.0)}
    left, right = spans[covered]
    _box(layout, top, "IND", left, -1.0, right, 61.0)

    result = _check(layout, tmp_path)
    assert result.ok is ok
    assert _violated(result) == (set() if ok else {"TM2.bR"})


# REPORT

def test_count_and_place_by_hand(tmp_path, capsys):
    layout, top = _layout()
    _lines(layout, top, "TopMetal2", (6.0, 6.0), 4.0, 60.0)
    result = _check(layout, tmp_path, "pair.gds")

    (violation,) = result.violations
    assert violation.count == 1
    assert violation.places == ((8.0, 30.0),)  # gap from x 6 to 10, lines from y 0 to 60

    assert main([str(tmp_path / "pair.gds")]) == 1
    assert capsys.readouterr().out == (
        "space check: TOP FAIL TM2.bR: 1 of 'min. space 5.0 um beside a line wider than 5.0 um "
        "over a parallel run of more than 50.0 um' at (8, 30)\n"
    )


def test_long_list_is_cut_short(tmp_path):
    layout, top = _layout()
    _lines(layout, top, "Metal4", (12.0,) * 6, 0.5, 20.0)
    (violation,) = _check(layout, tmp_path).violations
    assert violation.count == 5
    assert violation.text().endswith("(37.25, 10) and 2 more")


# BAD INPUT

def _missing(tmp_path):
    return tmp_path / "missing.gds", {}


def _garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    return path, {}


def _two_tops(tmp_path):
    layout, top = _layout()
    _box(layout, top, "Metal1", 0.0, 0.0, 1.0, 1.0)
    second = layout.create_cell("SECOND")
    _box(layout, second, "Metal1", 0.0, 0.0, 1.0, 1.0)
    path = tmp_path / "two_tops.gds"
    layout.write(str(path))
    return path, {}


def _unknown_cell(tmp_path):
    layout, top = _layout()
    _box(layout, top, "Metal1", 0.0, 0.0, 1.0, 1.0)
    path = tmp_path / "one.gds"
    layout.write(str(path))
    return path, {"cell": "NONE"}


@pytest.mark.parametrize(
    "make", [_missing, _garbled, _two_tops, _unknown_cell], ids=["missing", "garbled", "two tops", "unknown cell"]
)
def test_bad_input_fails(tmp_path, capsys, make):
    path, options = make(tmp_path)
    (result,) = check_gds(str(path), **options)
    assert not result.ok and result.reason

    arguments = [str(path)] + (["--cell", options["cell"]] if options else [])
    assert main(arguments) == 1
    assert "FAIL" in capsys.readouterr().out


def test_clean_and_bad_files_together_fail(tmp_path, capsys):
    layout, top = _layout()
    _lines(layout, top, "Metal1", (0.16, 0.16), 0.18, 5.0)
    clean = tmp_path / "clean.gds"
    layout.write(str(clean))

    assert main([str(clean)]) == 0
    assert main([str(clean), str(tmp_path / "missing.gds")]) == 1
    assert capsys.readouterr().out.splitlines()[0] == "space check: TOP ok"


# SPACE FOR A LINE

@pytest.mark.parametrize("layer, width, run, space", [
    ("TopMetal2", 5.0, 60.0, 2.0),
    ("TopMetal2", 5.005, 50.0, 2.0),
    ("TopMetal2", 5.005, 50.005, 5.0),
    ("Metal5", 0.39, 20.0, 0.21),
    ("Metal5", 0.395, 1.005, 0.24),
    ("Metal5", 10.005, 10.0, 0.24),
    ("Metal5", 10.005, 10.005, 0.6),
    ("TopMetal1", 30.0, 100.0, 1.64),
])
def test_space_for_width_and_run(layer, width, run, space):
    assert tech.space(layer, width, run) == space


# KIT VALUES

def test_rules_match_kit_json():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / kit.KIT / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    assert path.is_file(), f"no rule values at {path}"
    values = json.loads(path.read_text())["drc_rules"]

    for name, (_, rule) in RULES.items():
        key = name.replace(".", "_")
        if name[1].isdigit() and name[:2] != "M1":
            key = "Mn_" + name.split(".")[1]
        assert (values[key], values[f"{key}_w"], values[f"{key}_cr"]) == (rule.space, rule.width, rule.run), name
