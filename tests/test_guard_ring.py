import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from phenix_tiles import kit
from phenix_tiles.guard_check import check_gds
from phenix_tiles.guard_ring import draw_ring
from phenix_tiles.tech import LAYERS

REPO = Path(__file__).resolve().parents[1]
NPN = {"Nx": 2}
NMOS = {"w": "1u", "l": "0.13u"}


# LAYOUT HELPERS

def _place(layout, parent, name, params, x=0.0):
    device = kit.device(layout, name, **params)
    parent.insert(db.CellInstArray(device.cell_index(), db.Trans(db.Vector(int(round(x / layout.dbu)), 0))))
    return device.dbbox().moved(x, 0)


def _cell(*devices):
    layout = kit.new_layout()
    top = layout.create_cell("TOP")
    boxes = [_place(layout, top, name, params, x) for name, params, x in devices]
    return layout, top, boxes


def _shapes(layout, cell, name):
    return cell.shapes(layout.layer(*LAYERS[name]))


def _write(layout, path):
    layout.write(str(path))
    return path


def _check(path, **options):
    results = check_gds(str(path), **options)
    assert len(results) == 1
    return results[0]


def _cli(*args):
    environment = dict(os.environ, PYTHONPATH=str(REPO))
    return subprocess.run(
        [sys.executable, "-m", "phenix_tiles.guard_check", *map(str, args)],
        cwd=REPO,
        env=environment,
        capture_output=True,
        text=True,
        timeout=120,
    )


def _ringed_npn(net="gnd"):
    layout, top, boxes = _cell(("npn13G2", NPN, 0.0))
    outer = draw_ring(layout, top, boxes[0], net=net)
    return layout, top, boxes[0], outer


# RING CHECK

@pytest.mark.parametrize("net", ["gnd", "GND"])
def test_closed_tied_ring_passes(tmp_path, net):
    layout, top, _, _ = _ringed_npn(net=net)
    result = _check(_write(layout, tmp_path / "ring.gds"))
    assert result.ok, result.reason
    assert result.cell == "TOP"


def test_ring_with_gap_fails(tmp_path):
    layout, top, inner, outer = _ringed_npn()

    # Slot across the right side, through every ring layer.
    centre = inner.center().y
    slot = db.DBox(inner.right, centre - 0.3, outer.right + 0.1, centre + 0.3).to_itype(layout.dbu)
    for name in ("Activ", "pSD", "Metal1"):
        shapes = _shapes(layout, top, name)
        region = db.Region(shapes) - db.Region(slot)
        shapes.clear()
        shapes.insert(region)
    cuts = _shapes(layout, top, "Cont")
    kept = db.Region(cuts).not_interacting(db.Region(slot))
    cuts.clear()
    cuts.insert(kept)

    result = _check(_write(layout, tmp_path / "gap.gds"))
    assert not result.ok
    assert result.reason == "no closed ring"


@pytest.mark.parametrize("label", ["missing", "on island"])
def test_untied_ring_fails(tmp_path, label):
    layout, top, _, outer = _ringed_npn()
    _shapes(layout, top, "Metal1.text").clear()
    if label == "on island":
        island = db.DBox(outer.right + 1.0, outer.bottom, outer.right + 2.0, outer.bottom + 1.0)
        _shapes(layout, top, "Metal1").insert(island)
        _shapes(layout, top, "Metal1.text").insert(db.DText("gnd", db.DTrans(island.center() - db.DPoint())))

    result = _check(_write(layout, tmp_path / "untied.gds"))
    assert not result.ok
    assert result.reason == "ring not tied to label gnd"


def _stack(layout, top, box, up_to):
    # One cut of every via from Metal1 up to the metal named, each landing 2 um square.
    levels = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
    vias = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
    sizes = [0.19, 0.19, 0.19, 0.19, 0.42, 0.9]
    centre = box.center()
    for index in range(levels.index(up_to) + 1):
        _shapes(layout, top, levels[index]).insert(box)
        if index < levels.index(up_to):
            half = sizes[index] / 2
            cut = db.DBox(centre.x - half, centre.y - half, centre.x + half, centre.y + half)
            _shapes(layout, top, vias[index]).insert(cut)


@pytest.mark.parametrize("joined, ok", [(True, True), (False, False)], ids=["stacked", "apart"])
def test_ring_tied_through_the_stack_to_a_top_label(tmp_path, joined, ok):
    # The label sits on TopMetal2 at the top of a full stack, which lands on the ring or beside it.
    layout, top, _, outer = _ringed_npn()
    _shapes(layout, top, "Metal1.text").clear()
    left = outer.left if joined else outer.right + 3.0
    box = db.DBox(left, outer.bottom, left + 2.0, outer.bottom + 2.0)
    _stack(layout, top, box, "TopMetal2")
    _shapes(layout, top, "TopMetal2.text").insert(db.DText("gnd", db.DTrans(box.center() - db.DPoint())))

    result = _check(_write(layout, tmp_path / "stack.gds"))
    assert result.ok is ok
    assert result.reason == ("" if ok else "ring not tied to label gnd")


def test_cell_without_ring_fails(tmp_path):
    layout, _, _ = _cell(("npn13G2", NPN, 0.0))
    result = _check(_write(layout, tmp_path / "bare.gds"))

    # The npn13G2 PCell's own Activ/pSD loop is closed but carries no cut.
    assert not result.ok
    assert result.reason == "ring not contacted"


def test_ring_around_one_of_two_devices_fails(tmp_path):
    layout, top, boxes = _cell(("npn13G2", NPN, 0.0), ("npn13G2", NPN, 20.0))
    draw_ring(layout, top, boxes[0])

    result = _check(_write(layout, tmp_path / "partial.gds"))
    assert not result.ok
    assert result.reason.startswith("ring does not enclose npn13G2 emitter at (2")


@pytest.mark.parametrize("ringed, ok", [(False, False), (True, True)])
def test_mos_needs_ring(tmp_path, ringed, ok):
    layout, top, boxes = _cell(("nmos", NMOS, 0.0))
    if ringed:
        draw_ring(layout, top, boxes[0])

    result = _check(_write(layout, tmp_path / "mos.gds"))
    assert result.ok is ok
    assert result.reason == ("" if ok else "no closed ring")


def test_resistor_needs_no_ring(tmp_path):
    layout, _, _ = _cell(("rppd", {"w": "0.5u", "l": "2u"}, 0.0))
    result = _check(_write(layout, tmp_path / "rppd.gds"))
    assert result.ok
    assert result.reason == "no device needs a ring"


def test_named_cell_is_checked(tmp_path):
    layout, top, _, _ = _ringed_npn()
    bare = layout.create_cell("BARE")
    _place(layout, bare, "npn13G2", NPN)
    path = _write(layout, tmp_path / "two.gds")

    assert _check(path, cell="TOP").ok
    assert not _check(path, cell="BARE").ok
    assert not _check(path, cell="NONE").ok


# BAD INPUT

def _missing(tmp_path):
    return tmp_path / "missing.gds"


def _garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58\xde\xad\xbe\xef junk")
    return path


def _two_tops(tmp_path):
    layout, top, _, _ = _ringed_npn()
    second = layout.create_cell("SECOND")
    _shapes(layout, second, "Metal1").insert(db.DBox(0, 0, 1, 1))
    return _write(layout, tmp_path / "two_tops.gds")


@pytest.mark.parametrize("make", [_missing, _garbled, _two_tops], ids=["missing", "garbled", "two tops"])
def test_bad_input_fails(tmp_path, make):
    path = make(tmp_path)
    assert not _check(path).ok

    run = _cli(path)
    assert run.returncode == 1, run.stdout + run.stderr
    assert "FAIL" in run.stdout


# COMMAND LINE

def test_cli_exit_codes(tmp_path):
    layout, _, _, _ = _ringed_npn()
    ringed = _write(layout, tmp_path / "ringed.gds")
    layout, _, _ = _cell(("nmos", NMOS, 0.0))
    bare = _write(layout, tmp_path / "bare.gds")

    run = _cli(ringed)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.strip() == "guard ring: TOP ok"

    run = _cli(bare, "--ground", "gnd")
    assert run.returncode == 1
    assert run.stdout.strip() == "guard ring: TOP FAIL no closed ring"

    run = _cli(ringed, bare)
    assert run.returncode == 1
    assert run.stdout.count("guard ring: TOP") == 2

    assert _cli().returncode == 2


# KIT DRC

@pytest.mark.drc
def test_generated_ring_passes_kit_drc(tmp_path):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    assert shutil.which("klayout"), "the klayout binary is not on PATH"
    klayout_path = Path(root) / kit.KIT / "libs.tech" / "klayout"
    script = klayout_path / "tech" / "drc" / "run_drc.py"

    layout, _, _, _ = _ringed_npn()
    path = _write(layout, tmp_path / "ring.gds")

    # Keep the extra rule set: pSD.b, the implant space to the device, is only in there.
    # Density is left out, as it needs a whole die.
    run = subprocess.run(
        [
            sys.executable, str(script), f"--path={path}", "--topcell=TOP",
            f"--run_dir={tmp_path / 'drc'}", "--no_density",
        ],
        env=dict(os.environ, KLAYOUT_PATH=str(klayout_path)),
        capture_output=True,
        text=True,
        timeout=300,
    )
    assert run.returncode == 0, (run.stdout + run.stderr)[-3000:]
