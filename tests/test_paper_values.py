import pytest

from phenix_tiles.doherty import pi_section

DESIGN_HZ = 28e9
PICO = 1e-12
FEMTO = 1e-15


def significant_figures(printed: str) -> int:
    return len(printed.replace(".", "").lstrip("0"))


def matches_printed(value: float, printed: str) -> bool:
    """True when value, rounded to as many significant figures as printed has, reads as printed."""
    return float(f"{value:.{significant_figures(printed)}g}") == float(printed)


# SECTION II

@pytest.mark.parametrize("part, unit, printed", [
    ("inductance", PICO, "568"),  # text of Section II
    ("inductance", PICO, "568.4"),  # Table I, PD1
    ("capacitance", FEMTO, "56.8"),  # Table I, PD1
])
def test_quarter_wave_at_100_ohm(part, unit, printed):
    value = getattr(pi_section(100, DESIGN_HZ), part) / unit
    assert matches_printed(value, printed)


# SECTION IV-B, TABLE III

@pytest.mark.parametrize("z0, part, unit, printed", [
    (4, "inductance", PICO, "22.7"),
    (4, "capacitance", PICO, "1.42"),
    (120, "capacitance", FEMTO, "47.4"),
])
def test_interstage_pi_sections(z0, part, unit, printed):
    value = getattr(pi_section(z0, DESIGN_HZ), part) / unit
    assert matches_printed(value, printed)


# PRINTED DIGITS

def test_significant_figures():
    assert [significant_figures(text) for text in ("568", "568.4", "22.7", "1.42", "0.0474")] == [3, 4, 3, 3, 3]


def test_a_value_just_past_the_printed_digits_fails():
    computed = pi_section(100, DESIGN_HZ).inductance / PICO
    assert matches_printed(568.49, "568")
    assert not matches_printed(568.51, "568")
    assert not matches_printed(computed * 1.0057, "568")
    assert not matches_printed(pi_section(4, DESIGN_HZ).capacitance / PICO * 1.003, "1.42")


def test_the_wrong_frequency_fails():
    # 2 pi missing from w0 is the usual slip in these two formulas.
    assert not matches_printed(100 / DESIGN_HZ / PICO, "568")


# BAD INPUT

@pytest.mark.parametrize("z0, f0, message", [
    (0, DESIGN_HZ, "z0 must be a positive number"),
    (-100, DESIGN_HZ, "z0 must be a positive number"),
    (100, 0, "f0 must be a positive number"),
    (100, -DESIGN_HZ, "f0 must be a positive number"),
    (100, float("inf"), "f0 must be a positive number"),
])
def test_pi_section_needs_positive_inputs(z0, f0, message):
    with pytest.raises(ValueError, match=message):
        pi_section(z0, f0)
