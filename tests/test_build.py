import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

from phenix_tiles import build

ROOT = Path(__file__).parent.parent
MIM = ROOT / "cells" / "mim_array" / "mim_array_124.toml"
REF = ROOT / "cells" / "rppd_bias" / "rppd_bias_ref.toml"


def test_each_cell_is_announced_as_it_starts(tmp_path, monkeypatch, capsys):
    printed = {}
    for name, generator in build.GENERATORS.items():
        def started(design, generator=generator):
            printed[design["cell"]] = capsys.readouterr().out
            return generator.build(design)
        monkeypatch.setitem(build.GENERATORS, name, SimpleNamespace(build=started))

    assert build.main([str(MIM), str(REF), "--out", str(tmp_path)]) == 0
    assert printed == {"mim_array_124": "build: building mim_array_124\n",
                       "rppd_bias_ref": "build: building rppd_bias_ref\n"}
    assert capsys.readouterr().out == "build: mim_array_124 106.79 x 42.66 um\nbuild: rppd_bias_ref 12.6 x 4.3 um\n"


def test_announcement_reaches_a_pipe_before_the_failure(tmp_path):
    # Through a pipe the announcement must be flushed, or it lands after the error on stderr.
    # PYTHONUNBUFFERED is dropped, since it would hide a missing flush.
    environment = {name: value for name, value in os.environ.items() if name != "PYTHONUNBUFFERED"}
    environment["PDK_ROOT"] = str(tmp_path)
    run = subprocess.run([sys.executable, "-m", "phenix_tiles.build", str(MIM), "--out", str(tmp_path / "out")],
                         cwd=ROOT, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                         timeout=300)
    assert run.returncode == 1
    assert run.stdout == f"build: building mim_array_124\nbuild: kit ihp-sg13g2 not found under {tmp_path}\n"
