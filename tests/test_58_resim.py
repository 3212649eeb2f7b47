"""Level 5.8: one timing arc per cell re-simulated on the extracted netlist with a stimulus of
its own (resim.py) lies within 10 % of the committed Liberty's value for that arc at typ; a
copy of the Liberty with that delay halved fails the same check."""
import pytest

from conftest import result
from zeroripple import kit, library, resim, views

LIB = kit.REPO / "lib" / kit.CORNERS[resim.CORNER]["liberty"]


def _resim():
    return result(kit.BUILD / "resim" / f"{resim.CORNER}.json")


def test_every_logic_cell_resimulated():
    assert set(_resim()) == set(library.names(library.logic()))


def test_resimulated_arcs_match_the_liberty():
    bad = resim.failures(LIB.read_text(), _resim())
    assert bad == [], bad


@pytest.mark.parametrize("cell", ["cml_buf_x1", "cml_sel2", "cml_dff"])
def test_halved_liberty_delay_is_caught(cell):
    from damage import liberty_delay_scaled
    text = LIB.read_text()
    a, z = resim.arc_of(library.cell(cell).topology)
    halved = liberty_delay_scaled(text, cell, a, z, 0.5)
    before, after = views.liberty_delays(text)[(cell, a, z)], views.liberty_delays(halved)[(cell, a, z)]
    assert all(after[k] == pytest.approx(before[k] / 2, abs=1e-5) for k in before)
    fails = resim.failures(halved, {cell: _resim()[cell]})
    assert fails and cell in fails[0]
    assert resim.failures(text, {cell: _resim()[cell]}) == []
