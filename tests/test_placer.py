import math

import pytest

from phenix_tiles.placer import DUMMY, Placement, PlacementError, place

MIXES = [
    {"a": 8},
    {"ref": 1, "out": 8},
    {"a": 3, "b": 5},
    {"a": 2, "b": 4, "c": 6},
    {"a": 12},
    {"a": 1, "b": 14},  # grows to an odd column count for a centre column
    {"a": 5, "b": 5, "c": 5, "d": 1},
]


# COMMON CENTROID


def mix_id(units):
    return "-".join(f"{name}{count}" for name, count in units.items())


@pytest.mark.parametrize("units", MIXES, ids=mix_id)
def test_every_unit_placed_once_within_half_a_pitch(units):
    placement = place(units)

    for name, count in units.items():
        assert len(placement.sites(name)) == count
    filler = placement.rows * placement.columns - sum(units.values())
    assert len(placement.sites(DUMMY)) == filler
    assert placement.centroid_spread() <= 0.5


def test_fixed_columns_and_rows():
    placement = place({"a": 3, "b": 3}, columns=2)
    assert (placement.rows, placement.columns) == (3, 2)
    assert placement.centroid_spread() <= 0.5

    placement = place({"a": 4, "b": 4}, columns=4, rows=3)
    assert (placement.rows, placement.columns) == (3, 4)
    assert placement.centroid_spread() <= 0.5


def test_device_order_does_not_change_grid():
    forward = place([("a", 2), ("b", 4), ("c", 6), ("d", 3), ("e", 3)])
    backward = place([("e", 3), ("d", 3), ("c", 6), ("b", 4), ("a", 2)])
    assert forward.grid == backward.grid


def test_dummy_ring_surrounds_unchanged_core():
    core = place({"ref": 1, "out": 8}, pitch=(2.0, 3.0))
    ringed = place({"ref": 1, "out": 8}, pitch=(2.0, 3.0), dummy_ring=True)

    assert (ringed.rows, ringed.columns) == (core.rows + 2, core.columns + 2)
    assert set(ringed.grid[0]) == {DUMMY}
    assert set(ringed.grid[-1]) == {DUMMY}
    assert {row[0] for row in ringed.grid} == {DUMMY}
    assert {row[-1] for row in ringed.grid} == {DUMMY}
    assert [row[1:-1] for row in ringed.grid[1:-1]] == core.grid

    # one pitch up and right, nothing else
    for name in ("ref", "out"):
        x, y = core.centroid(name)
        assert ringed.centroid(name) == pytest.approx((x + 2.0, y + 3.0))
    assert ringed.centroid_spread() == pytest.approx(core.centroid_spread())


# SPREAD AND CENTROIDS


def test_centroid_on_small_grid():
    placement = Placement([["a", "a"], ["b", DUMMY]], pitch=(2.0, 3.0))

    assert placement.position(1, 0) == (0.0, 3.0)
    assert placement.position(0, 1) == (2.0, 0.0)
    assert placement.centroid("a") == pytest.approx((1.0, 0.0))
    assert placement.centroid("b") == pytest.approx((0.0, 3.0))
    assert placement.core_centroid() == pytest.approx((2.0 / 3.0, 1.0))


@pytest.mark.parametrize("worst, other", [("a", "b"), ("b", "a")])
def test_spread_picks_worst_device(worst, other):
    # The lone unit sits 1/3 pitch left of and 2/3 pitch above from the core centroid.
    placement = Placement([[other, other], [worst, DUMMY]], pitch=(2.0, 3.0))
    assert placement.centroid_spread() == pytest.approx(math.sqrt(5.0) / 3.0)


@pytest.mark.parametrize("units", [{"a": 3, "b": 5}, {"b": 5, "a": 3}], ids=["a-first", "b-first"])
def test_placed_spread_follows_the_smaller_device(units):
    # a and b split the innermost pair: a is off by 1/3 pitch, b by 1/5.
    placement = place(units)
    assert placement.centroid_spread() == pytest.approx(1.0 / 3.0)


def test_picture_puts_row_zero_at_the_bottom():
    placement = Placement([["a", DUMMY], ["b", "b"]])
    assert str(placement).splitlines() == ["b b", "a .", "a=a  b=b"]


# BAD REQUESTS


@pytest.mark.parametrize(
    "units, options, cause",
    [
        ({}, {}, "no devices"),
        ({"a": 0}, {}, "has 0 units"),
        ({"a": -2}, {}, "has -2 units"),
        ({"a": 2.5}, {}, "not an integer"),
        ({"a": 6, "b": 7}, {"rows": 3, "columns": 4}, "13 units do not fit in 12 sites"),
        ({"dummy": 2}, {}, "reserved for filler"),
        ({"": 2}, {}, "empty device name"),
    ],
)
def test_bad_request_names_cause(units, options, cause):
    with pytest.raises(PlacementError, match=cause):
        place(units, **options)


def test_two_single_units_with_an_odd_device_fail():
    # Two single units must straddle the core centroid on a half site, and an odd
    # count of whole sites cannot average to a half site.
    with pytest.raises(PlacementError, match="no common-centroid placement within half a pitch"):
        place({"a": 1, "b": 1, "c": 3})
