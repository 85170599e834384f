import klayout.db as db
import pytest

from phenix_tiles import tech
from phenix_tiles.router import Current, RouteError, Router


@pytest.fixture
def router():
    layout = db.Layout()
    layout.dbu = 0.001
    return Router(layout, layout.create_cell("top"))


def boxes(router, layer):
    return [box for _, _, drawn, box in router.drawn if drawn == layer]


# LINE WIDTH

def test_line_at_its_limit_is_drawn(router):
    router.segment("n", "Metal2", (0, 0), (10, 0), Current(2.0, 1.0), width=1.0, name="feed")
    assert boxes(router, "Metal2")[0].height() == pytest.approx(1.0)


def test_line_just_past_its_limit_is_refused(router):
    with pytest.raises(RouteError, match=r"net n: segment feed on Metal2 is 1 um wide and carries 2.01 mA"):
        router.segment("n", "Metal2", (0, 0), (10, 0), Current(2.01, 1.0), width=1.0, name="feed")


def test_rms_current_sizes_the_line_when_larger(router):
    with pytest.raises(RouteError, match="carries 2.01 mA"):
        router.segment("n", "Metal2", (0, 0), (10, 0), Current(1.0, 2.01), width=1.0, name="feed")


def test_narrow_line_carries_its_fixed_current(router):
    router.segment("n", "Metal3", (0, 0), (0, 5), Current(0.6, 0.0), width=0.3)
    with pytest.raises(RouteError):
        router.segment("n", "Metal3", (0, 0), (0, 5), Current(0.61, 0.0), width=0.3)


def test_width_is_chosen_from_the_current(router):
    router.segment("n", "TopMetal1", (0, 0), (0, 20), Current(30.0, 0.0))
    assert boxes(router, "TopMetal1")[0].width() == pytest.approx(2.0)
    router.segment("m", "TopMetal1", (5, 0), (5, 20), Current(3.0, 0.0))
    assert boxes(router, "TopMetal1")[1].width() == pytest.approx(tech.METAL_RULES["TopMetal1"].width)


def test_diagonal_segment_is_refused(router):
    with pytest.raises(RouteError, match="not Manhattan"):
        router.segment("n", "Metal1", (0, 0), (1, 1), Current(0.1, 0.1))


# TRUNK

@pytest.mark.parametrize("order", [1, -1])
def test_trunk_pieces_carry_the_taps_beyond_them(router, order):
    taps = [(10.0, Current(1.0, 0.0)), (20.0, Current(2.0, 0.0))][::order]
    pieces = router.trunk("n", "Metal2", "x", 0.0, 0.0, taps, "row")
    widths = sorted(piece.height() for piece in pieces)
    assert widths == pytest.approx([1.0, 1.5])
    near = min(pieces, key=lambda piece: piece.left)
    assert near.height() == pytest.approx(1.5)


def test_trunk_fed_in_the_middle_splits_its_current(router):
    taps = [(-10.0, Current(4.0, 0.0)), (10.0, Current(1.0, 0.0))]
    pieces = router.trunk("n", "Metal2", "x", 0.0, 0.0, taps, "row")
    left = min(pieces, key=lambda piece: piece.left)
    right = max(pieces, key=lambda piece: piece.right)
    assert left.height() == pytest.approx(2.0)
    assert right.height() == pytest.approx(0.5)


def test_trunk_of_fixed_width_refuses_the_heavy_piece(router):
    taps = [(10.0, Current(1.0, 0.0)), (20.0, Current(2.0, 0.0))]
    with pytest.raises(RouteError, match=r"segment row\.\+0 on Metal2"):
        router.trunk("n", "Metal2", "x", 0.0, 0.0, taps, "row", width=1.0)


# VIAS

def test_via_array_holds_enough_cuts(router):
    # 1 mA over 0.4 mA a Via1 cut needs three; the box holds three in a row.
    assert router.via_array("n", "Via1", db.DBox(0, 0, 1.33, 0.29), Current(1.0, 0.0)) == 3


def test_via_array_one_cut_short_is_refused(router):
    with pytest.raises(RouteError, match="holds 3 cuts and 1.21 mA needs 4"):
        router.via_array("n", "Via1", db.DBox(0, 0, 1.33, 0.29), Current(1.21, 0.0))


def test_large_via_array_takes_the_wider_space(router):
    router.via_array("n", "Via2", db.DBox(0, 0, 3.0, 3.0), Current(0.1, 0.0))
    layer = router.layout.layer(*tech.LAYERS["Via2"])
    cuts = [shape.dbox for shape in router.cell.shapes(layer).each()]
    lowest = min(cut.bottom for cut in cuts)
    lefts = sorted(cut.left for cut in cuts if cut.bottom == lowest)
    assert lefts[1] - lefts[0] == pytest.approx(0.19 + 0.29)


def test_stack_too_small_for_top_via_is_refused(router):
    with pytest.raises(RouteError, match="of TopVia2 in 2 x 2 um holds 1 cuts and 15 mA needs 2"):
        router.stack("n", "TopMetal1", "TopMetal2", db.DBox(0, 0, 2.0, 2.0), Current(15.0, 0.0))


def test_stack_landing_under_minimum_width_is_refused(router):
    with pytest.raises(RouteError, match="landing on TopMetal2 is under its minimum width"):
        router.stack("n", "TopMetal1", "TopMetal2", db.DBox(0, 0, 2.0, 1.95), Current(1.0, 0.0))


# CURRENTS

def test_currents_add_per_kind():
    assert Current(1.0, 2.0) + Current(0.5, 0.25) == Current(1.5, 2.25)
    assert Current(1.0, 3.0).design_ma == 3.0
    assert Current(3.0, 1.0).design_ma == 3.0
