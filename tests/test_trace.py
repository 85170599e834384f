from pathlib import Path

import klayout.db as db
import pytest

from phenix_tiles import em_check, kit, trace
from test_em_check import draw, label

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def top():
    layout = kit.new_layout()  # held here, since a cell does not keep its layout alive
    yield layout.create_cell("trace_case")


def collector_unit(top) -> None:
    """npn13G2 of two emitters at the origin whose collector pin runs up a 3.7 um Metal1 bar to label c.
    Base and emitter touch no metal of the top cell and stay out of the check."""
    transistor = kit.device(top.layout(), "npn13G2", Nx=2)
    top.insert(db.DCellInstArray(transistor.cell_index(), db.DTrans()))
    draw(top, "Metal1", -0.925, 1.02, 2.775, 5.0)
    label(top, "Metal1", "c", 0.925, 5.0)


# NPN13G2 COLLECTOR
# Two emitters at 3.5 mA each allow 7.0 mA at the collector's peak. The tables give 1.0 mA DC and
# 1.5 mA rms, which the 3.7 um bar carries at 0.41 of its limit, so only the peak can fail the unit.

def test_collector_rating_of_two_emitters(top):
    collector_unit(top)
    traced = trace.trace_cell(top.layout(), top)
    [device] = traced.devices
    [rating] = device.ratings
    assert (rating.what, rating.allowed_ma, rating.peak) == ("npn13G2 collector", pytest.approx(7.0), True)
    assert [pin.name for pin in rating.pins] == ["npn13G2.C"]
    assert (rating.x, rating.y) == pytest.approx((0.925, 1.24))


@pytest.mark.parametrize("per_emitter, passed", [(3.49, True), (3.51, False)])
def test_collector_peak_at_its_limit(top, tmp_path, per_emitter, passed):
    collector_unit(top)
    gds = tmp_path / "trace_case.gds"
    top.layout().write(str(gds))
    report = em_check.check(gds, CASES / f"npn_peak_{per_emitter}.currents.toml")
    assert not report.messages(), report.messages()

    net = report.nets["c"]
    assert net.worst.what == "npn13G2 collector"
    assert net.worst.current_ma == pytest.approx(2 * per_emitter)
    assert net.worst.allowed_ma == pytest.approx(7.0)
    assert net.utilisation == pytest.approx(per_emitter / 3.5)
    assert report.passed is passed
