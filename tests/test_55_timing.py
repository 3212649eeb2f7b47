"""Level 5b: timing of the clocked cells on their extracted netlists (timing.py): set-up and
hold at the table rate, the dff's divide-by-2 toggle rate; a dff copy with its
master-to-slave jumper cut captures nothing."""
import pytest

from conftest import result
from damage import cut_top_lane, dff_join_y
from zeroripple import extract, kit, library, timing


@pytest.mark.parametrize("corner", kit.CORNERS_TABLE)
@pytest.mark.parametrize("cell", library.names(library.clocked()))
def test_setup_hold_measured(cell, corner):
    t = result(kit.BUILD / "timing" / "pex" / corner / f"{cell}.timing.json")
    period_ps = 1e3 / library.cell(cell).table_rate
    # a real sampling window: positive width, inside the clock period
    assert t["setup_ps"] + t["hold_ps"] > 0, t
    assert -period_ps / 4 < t["hold_ps"] < t["setup_ps"] <= period_ps / 2, t
    assert t["resolution_ps"] < 10


@pytest.mark.parametrize("corner", kit.CORNERS_TABLE)
def test_dff_divides_by_two(corner):
    t = result(kit.BUILD / "timing" / "pex" / corner / "cml_dff.timing.json")
    assert t["max_toggle_ghz"] >= timing.TOGGLE_GHZ[0], t["rows"]
    # the sweep went past the maximum: a failing rate is on record
    assert any(not r["pass"] for r in t["rows"]), t["rows"]


def test_dff_with_cut_master_to_slave_net_captures_nothing(tmp_path):
    cell = "cml_dff"
    bad = cut_top_lane(library.cell(cell).gds, cell, tmp_path / f"{cell}.gds", dff_join_y("M_P"))
    net = extract.run(bad, cell, tmp_path / "pex")
    with pytest.raises(timing.TimingError):
        timing.setup_hold(library.cell(cell), net, "typ", tmp_path / "t", library.cell(cell).table_rate)
    assert result(kit.BUILD / "timing" / "pex" / "typ" / f"{cell}.timing.json")["setup_ps"] > 0
