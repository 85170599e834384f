import math

import numpy as np
import pytest

from phenix_tiles import doherty
from phenix_tiles.doherty import BACK_OFF, PEAK

RATIOS = np.array([0.7, 0.85, 1.0, 1.15, 1.3])


# BANDWIDTH AT BACK-OFF

@pytest.mark.parametrize("m, printed", [(0.5, 0.18), (1.0, 0.38), (1.5, 0.62)])
def test_back_off_bandwidth_matches_the_review(m, printed):
    assert doherty.fractional_bandwidth(BACK_OFF, m) == pytest.approx(printed, abs=0.01)


def test_edges_for_m_of_one_match_a_hand_calculation():
    # Re(Zc)/Ropt = (1 + t^2) / (2 + t^2 / 2) falls to 1.6 where t^2 = 11.
    lower, upper = doherty.band_edges(BACK_OFF, 1.0)
    edge = 2 / math.pi * math.atan(math.sqrt(11))
    assert lower == pytest.approx(edge, abs=1e-9)
    assert upper == pytest.approx(2 - edge, abs=1e-9)


@pytest.mark.parametrize("m", [0.5, 1.0, 1.5])
def test_back_off_band_ends_on_a_drop(m):
    lower, upper = doherty.band_edges(BACK_OFF, m)
    assert lower + upper == pytest.approx(2, abs=1e-9)
    for edge in (lower, upper):
        assert doherty.carrier_impedance(edge, BACK_OFF, m).real == pytest.approx(0.8 * 2, abs=1e-9)


def test_edges_do_not_move_with_the_grid():
    fine = np.linspace(0.001, 1.999, 1999)
    assert doherty.band_edges(BACK_OFF, 1.5, grid=fine) == pytest.approx(doherty.band_edges(BACK_OFF, 1.5), abs=1e-9)


# PEAK POWER AND f0

def test_peak_power_curve_is_flat():
    ratio = np.linspace(0.3, 1.7, 141)
    impedance = doherty.carrier_impedance(ratio, PEAK, 1.0)
    np.testing.assert_allclose(impedance.real, 1.0, rtol=0, atol=1e-12)
    np.testing.assert_allclose(impedance.imag, 0.0, rtol=0, atol=1e-12)


@pytest.mark.parametrize("k", [PEAK, BACK_OFF])
@pytest.mark.parametrize("m", [0.5, 1.0, 1.5])
def test_carrier_sees_ropt_over_k_at_f0(k, m):
    assert doherty.carrier_impedance(1.0, k, m) == pytest.approx(1 / k, abs=1e-12)


def test_peak_power_has_no_band_edge_on_the_grid():
    with pytest.raises(ValueError, match="does not bracket the lower band edge"):
        doherty.fractional_bandwidth(PEAK, 1.0)


# SECOND METHOD, SCIKIT-RF NETWORK

@pytest.mark.parametrize("k, m", [(BACK_OFF, 0.5), (BACK_OFF, 1.0), (BACK_OFF, 1.5), (PEAK, 1.0), (PEAK, 1.5)])
def test_network_matches_the_equation(k, m):
    np.testing.assert_allclose(doherty.carrier_impedance_network(RATIOS, k, m),
                               doherty.carrier_impedance(RATIOS, k, m), rtol=1e-9, atol=0)


WRONG_MODELS = {
    "peak-power k at back-off": lambda ratio: doherty.carrier_impedance(ratio, PEAK, 1.5),
    "inverse k": lambda ratio: doherty.carrier_impedance(ratio, 1 / BACK_OFF, 1.5),
    "m and 1/m swapped": lambda ratio: doherty.carrier_impedance(ratio, BACK_OFF, 1 / 1.5),
    "twice Ropt": lambda ratio: 2 * doherty.carrier_impedance(ratio, BACK_OFF, 1.5),
    "half Ropt": lambda ratio: doherty.carrier_impedance(ratio, BACK_OFF, 1.5) / 2,
}


@pytest.mark.parametrize("model", WRONG_MODELS, ids=list(WRONG_MODELS))
def test_network_tells_a_wrong_model_apart(model):
    network = doherty.carrier_impedance_network(RATIOS, BACK_OFF, 1.5)
    error = abs(WRONG_MODELS[model](RATIOS) - network) / abs(network)
    assert error.max() > 0.3


# BAD INPUT

@pytest.mark.parametrize("k, m, message", [
    (0, 1.0, "k must be a positive number"),
    (-0.5, 1.0, "k must be a positive number"),
    (BACK_OFF, 0, "m must be a positive number"),
    (BACK_OFF, -1.5, "m must be a positive number"),
    (BACK_OFF, float("nan"), "m must be a positive number"),
    ("half", 1.0, "k must be a positive number"),
])
def test_k_and_m_must_be_positive(k, m, message):
    with pytest.raises(ValueError, match=message):
        doherty.fractional_bandwidth(k, m)
    with pytest.raises(ValueError, match=message):
        doherty.carrier_impedance(1.0, k, m)


@pytest.mark.parametrize("grid, message", [
    (np.linspace(0.5, 1.5, 100), r"does not contain f0 \(f/f0 = 1\)"),
    (np.linspace(0.9, 1.1, 21), "does not bracket the lower band edge"),
    (np.linspace(0.5, 1.1, 61), "does not bracket the upper band edge"),
    (np.linspace(1.5, 0.5, 101), "strictly increasing"),
    (np.linspace(-1.0, 1.0, 201), "finite positive"),
    ([1.0], "at least 3 values"),
], ids=["no f0", "no lower edge", "no upper edge", "decreasing", "negative", "one point"])
def test_grid_must_hold_f0_and_the_band(grid, message):
    with pytest.raises(ValueError, match=message):
        doherty.fractional_bandwidth(BACK_OFF, 1.0, grid=grid)


@pytest.mark.parametrize("drop, message", [(0, "drop must be a positive number"), (1.0, "drop must be below 1")])
def test_drop_must_be_a_fraction(drop, message):
    with pytest.raises(ValueError, match=message):
        doherty.fractional_bandwidth(BACK_OFF, 1.0, drop=drop)
