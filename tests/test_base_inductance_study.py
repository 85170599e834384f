import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).parent.parent
SPEC = importlib.util.spec_from_file_location("base_inductance_run",
                                              ROOT / "studies" / "base_inductance" / "run.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

# MADE-UP MATRIX
# S11 = 0.6, S12 = 0.05j, S21 = 4j, S22 = 0.4, so S12 S21 = -0.2 and delta = 0.24 + 0.2 = 0.44.
# K = (1 - 0.36 - 0.16 + 0.1936) / (2 x 0.2) = 0.6736 / 0.4 = 1.684
# A doubled denominator gives 0.842, S11 used twice 1.184, S22 used twice 2.184 and a plus sign
# in delta makes |delta| 0.04. K stays the same when S11 and S22 trade places, so the swap is
# caught on the 28 GHz figures instead.
MATRIX = np.array([[0.6, 0.05j], [4j, 0.4]])
GRID_HZ = np.linspace(1e9, 60e9, 591)


def constant_network(matrix):
    s = np.tile(matrix, (GRID_HZ.size, 1, 1))
    return skrf.Network(frequency=skrf.Frequency.from_f(GRID_HZ, unit="Hz"), s=s, z0=50)


def test_rollett_of_a_made_up_matrix():
    assert study.rollett(MATRIX) == pytest.approx(1.684)
    assert abs(study.delta(MATRIX)) == pytest.approx(0.44)


def test_figures_keep_s11_and_s22_apart():
    figures = study.figures(constant_network(MATRIX))
    assert figures["s11"] == pytest.approx(0.6)
    assert figures["s22"] == pytest.approx(0.4)
    assert figures["s21_db"] == pytest.approx(20 * math.log10(4))
    assert figures["k_min"] == pytest.approx(1.684)
    assert figures["delta_max"] == pytest.approx(0.44)


# LEAST K
# With S11, S12 and S22 held, K falls as |S21| rises from 2 to 10, from 2.978 to 1.028.

@pytest.mark.parametrize("order, where", [(slice(None, None, -1), 1e9), (slice(None), 60e9)],
                         ids=["first", "last"])
def test_least_k_over_a_grid(order, where):
    frequency = np.linspace(1e9, 60e9, 5)
    grid = np.array([[[0.6, 0.05j], [gain * 1j, 0.4]] for gain in (2.0, 4.0, 6.0, 8.0, 10.0)])[order]
    k = study.rollett(grid)
    value, at = study.least(frequency, k)
    assert value == pytest.approx(1.0276)
    assert value == pytest.approx(k.min())
    assert at == where


# MISSING OR BAD INPUT

@pytest.mark.parametrize("s", [None, np.zeros((0, 2, 2)), np.array([[0.6, np.nan], [4j, 0.4]])],
                         ids=["none", "empty", "nan"])
def test_rollett_refuses_bad_input(s):
    with pytest.raises(study.StudyError):
        study.rollett(s)


@pytest.mark.parametrize("values", [None, [], [1.2, math.nan, 0.9]], ids=["none", "empty", "nan"])
def test_least_refuses_bad_input(values):
    frequency = None if values is None else np.linspace(1e9, 60e9, len(values))
    with pytest.raises(study.StudyError):
        study.least(frequency, values)


def test_missing_touchstone_file_fails(tmp_path):
    with pytest.raises(study.StudyError):
        study.read_network(tmp_path / "cb_stage.s2p")


def test_figures_refuse_nan():
    network = constant_network(MATRIX)
    network.s[100, 1, 0] = np.nan
    with pytest.raises(study.StudyError):
        study.figures(network)


# BASE ROUTE

def test_bar_inductance_of_a_wide_route():
    # 50 um by 10 um, 3 um thick: 0.2 x 0.05 x (ln(0.1 / 0.013) + 0.5 + 0.013 / 0.15) nH
    assert study.bar_inductance_ph(50, 10, 3) == pytest.approx(26.27, abs=0.01)
