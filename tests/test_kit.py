import os
import subprocess
import sys
from pathlib import Path

import pytest

from phenix_tiles import kit

ROOT = Path(__file__).parent.parent


def test_unknown_kit_is_refused():
    with pytest.raises(kit.KitError, match="kit nokit not found"):
        kit.kit_root("nokit")


def test_missing_kit_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set to the folder that holds ihp-sg13g2"):
        kit.kit_root()


def test_build_without_kit_root_ends_in_one_line(tmp_path):
    design = ROOT / "cells" / "hbt_array" / "hbt_array_8.toml"
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    run = subprocess.run([sys.executable, "-m", "phenix_tiles.build", str(design), "--out", str(tmp_path / "out")],
                         cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    assert run.returncode == 1
    assert run.stderr == "build: PDK_ROOT is not set to the folder that holds ihp-sg13g2\n"
    assert not (tmp_path / "out").exists()


def test_build_with_kit_root_missing_the_kit_ends_in_one_line(tmp_path):
    design = ROOT / "cells" / "hbt_array" / "hbt_array_8.toml"
    run = subprocess.run([sys.executable, "-m", "phenix_tiles.build", str(design), "--out", str(tmp_path / "out")],
                         cwd=ROOT, env=dict(os.environ, PDK_ROOT=str(tmp_path)), capture_output=True, text=True,
                         timeout=300)
    assert run.returncode == 1
    assert run.stderr == f"build: kit ihp-sg13g2 not found under {tmp_path}\n"


def test_kit_library_loads_without_warnings():
    # The kit's library warns once for each module with a KLAYOUT branch when psutil is missing,
    # which the project's dependencies bring.
    run = subprocess.run([sys.executable, "-c", "from phenix_tiles import kit; kit.load_pcells()"],
                         cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    assert (run.stdout, run.stderr) == ("", "")


def test_unknown_device_is_refused():
    layout = kit.new_layout()
    with pytest.raises(kit.KitError, match="SG13_dev has no PCell npn99"):
        kit.device(layout, "npn99")


def test_builds_at_once_do_not_collide(tmp_path):
    # The kit's library writes its preprocessed modules under fixed names in the temporary
    # folder, so builds at once collide unless each has its own. A collision is likely, not certain.
    design = ROOT / "cells" / "hbt_array" / "hbt_array_8.toml"
    runs = [subprocess.Popen([sys.executable, "-m", "phenix_tiles.build", str(design), "--out", str(tmp_path / str(n))],
                             cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            for n in range(6)]
    for run in runs:
        output, _ = run.communicate(timeout=300)
        assert run.returncode == 0, output
    assert all((tmp_path / str(n) / "gds" / "hbt_array_8.gds").is_file() for n in range(6))
