import shutil
from pathlib import Path

import pytest

from phenix_tiles import build, design

CASES = Path(__file__).parent / "cases"
GOOD = CASES / "hbt_array_4.toml"


def variant(tmp_path, replace=None, append="", currents=None):
    text = GOOD.read_text()
    for old, new in (replace or {}).items():
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "hbt_array_4.toml"
    path.write_text(text + append)
    table = currents if currents is not None else (CASES / "unit_2e.currents.toml").read_text()
    (tmp_path / "unit_2e.currents.toml").write_text(table)
    return path


def test_good_design_loads():
    table = design.load(GOOD)
    assert table["units"] == 4
    assert table["currents"]["terminal"]["collector"].rms_ma == pytest.approx(2.58)


@pytest.mark.parametrize("replace, append, message", [
    ({"units = 4\n": ""}, "", "missing key units"),
    ({}, "colour = 3\n", "unknown key colour"),
    ({"units = 4": 'units = "two"'}, "", "key units is str, not int"),
    ({"units = 4": "units = 4.0"}, "", "key units is float, not int"),
    ({"units = 4": "units = true"}, "", "key units is bool, not int"),
    ({"ballast_ohm = 40.0": 'ballast_ohm = "40"'}, "", "key ballast_ohm is str, not float"),
    ({"units = 4": "units = 0"}, "", "key units must be positive"),
    ({'generator = "hbt_array"': 'generator = "nokit"'}, "", "key generator is 'nokit'"),
])
def test_bad_design_names_file_and_key(tmp_path, replace, append, message):
    path = variant(tmp_path, replace, append)
    with pytest.raises(design.DesignError, match=message) as error:
        design.load(path)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("currents, message", [
    ("[terminal.base]\ndc_ma = 1.0\nrms_ma = 1.0\npeak_ma = 1.0\npins = [\"rppd.ends\"]\n", "missing key source"),
    ('source = "x"\n', "missing key terminal"),
    ('source = "x"\n[terminal.base]\ndc_ma = 1.0\npeak_ma = 1.0\npins = [\"rppd.ends\"]\n', "missing key terminal.base.rms_ma"),
    ('source = "x"\n[terminal.base]\ndc_ma = 1.0\nrms_ma = "1"\npeak_ma = 1.0\npins = [\"rppd.ends\"]\n', "terminal.base.rms_ma is str"),
    ('source = "x"\n[terminal.base]\ndc_ma = -1.0\nrms_ma = 1.0\npeak_ma = 1.0\npins = [\"rppd.ends\"]\n', "negative current"),
    ('source = "x"\n[terminal.base]\ndc_ma = nan\nrms_ma = 1.0\npeak_ma = 1.0\npins = [\"rppd.ends\"]\n', "no finite current"),
    ('source = "x"\n[terminal.base]\ndc_ma = 1.0\nrms_ma = nan\npeak_ma = 1.0\npins = [\"rppd.ends\"]\n', "no finite current"),
    ('source = "x"\n[terminal.base]\ndc_ma = 1.0\nrms_ma = 1.0\npeak_ma = nan\npins = [\"rppd.ends\"]\n', "no finite current"),
    ('source = "x"\n[terminal.base]\ndc_ma = 1.0\nrms_ma = 1.0\npeak_ma = inf\npins = [\"rppd.ends\"]\n', "no finite current"),
    ('source = "x"\n[terminal.base]\ndc_ma = -inf\nrms_ma = 1.0\npeak_ma = 1.0\npins = [\"rppd.ends\"]\n', "no finite current"),
    ('source = "x"\nscale = 2\n[terminal.base]\ndc_ma = 1.0\nrms_ma = 1.0\npeak_ma = 1.0\npins = [\"rppd.ends\"]\n', "unknown key scale"),
    ('source = "x"\n[terminal.base]\ndc_ma = 1.0\nrms_ma = 1.0\npeak_ma = 1.0\npins = [\"rppd.ends\"]\nlimit = 2.0\n', "unknown key terminal.base.limit"),
    ('source = "x"\n[terminal.base\n', "not TOML"),
    ('source = "x"\n[terminal.base]\ndc_ma = 1.0\nrms_ma = 1.0\npeak_ma = 1.0\npins = ["rppd"]\n', "must list DEVICE.PIN"),
    ('source = "x"\n[terminal.base]\ndc_ma = 1.0\nrms_ma = 1.0\npeak_ma = 1.0\npins = []\n', "must list DEVICE.PIN"),
])
def test_bad_current_table_names_file_and_key(tmp_path, currents, message):
    path = variant(tmp_path, currents=currents)
    with pytest.raises(design.DesignError, match=message) as error:
        design.load(path)
    assert "unit_2e.currents.toml" in str(error.value)


def test_missing_current_table_fails(tmp_path):
    path = variant(tmp_path)
    (tmp_path / "unit_2e.currents.toml").unlink()
    with pytest.raises(design.DesignError, match="no such design file"):
        design.load(path)


def test_garbled_design_fails(tmp_path):
    path = tmp_path / "broken.toml"
    path.write_text("cell = \n")
    with pytest.raises(design.DesignError, match="not TOML"):
        design.load(path)


def test_bad_design_writes_nothing(tmp_path):
    shutil.copy(GOOD, tmp_path / "good.toml")
    shutil.copy(CASES / "unit_2e.currents.toml", tmp_path)
    folder = tmp_path / "bad"
    folder.mkdir()
    bad = variant(folder, append="colour = 3\n")
    out = tmp_path / "out"
    assert build.main([str(tmp_path / "good.toml"), str(bad), "--out", str(out)]) == 1
    assert not out.exists()
