"""Level 5.8: one timing arc per cell (its slowest) re-simulated on the extracted netlist with a
PRBS7 stimulus and a measurement of its own (resim.py) lies within 10 % of the committed Liberty's
cell_rise and cell_fall at typ; copies of the Liberty with that arc's cell_rise or cell_fall
halved or doubled, or its rise and fall swapped, fail the same check."""
import pytest

from conftest import result
from damage import liberty_table_scaled, liberty_tables_swapped
from zeroripple import kit, library, liberty, resim

LIB = kit.REPO / "lib" / kit.CORNERS[resim.CORNER]["liberty"]


def _resim():
    return result(kit.BUILD / "resim" / f"{resim.CORNER}.json")


def test_every_logic_cell_resimulated():
    """Every logic cell, its slowest arc in the committed Liberty, both output edges timed at
    least MIN_EDGES times."""
    r = _resim()
    assert set(r) == set(library.names(library.logic()))
    text = LIB.read_text()
    for cell, m in r.items():
        assert (m["pin"], m["out"], m["when"]) == resim.arc_of(library.cell(cell), text)
    assert all(min(n.values()) >= resim.MIN_EDGES for n in resim.checked(r).values()), resim.checked(r)


def test_resimulated_arcs_match_the_liberty():
    bad = resim.failures(LIB.read_text(), _resim())
    assert bad == [], bad


def _arc(cell):
    m = _resim()[cell]
    return m["pin"], m["out"]


@pytest.mark.parametrize("cell", ["cml_buf_x1", "cml_sel2", "cml_dff"])
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_scaled_liberty_delay_is_caught(cell, factor):
    text = LIB.read_text()
    a, z = _arc(cell)
    for kind in ("cell_rise", "cell_fall"):
        bad = liberty_table_scaled(text, cell, z, a, kind, factor)
        t0, t1 = liberty.tables(text), liberty.tables(bad)
        keys = [k for k in t0 if k[:3] == (cell, z, a) and k[5] == kind]
        assert keys and all(t1[k]["values"] != t0[k]["values"] for k in keys)
        fails = resim.failures(bad, {cell: _resim()[cell]})
        assert fails and all(cell in f for f in fails), (kind, factor, fails)
    assert resim.failures(text, {cell: _resim()[cell]}) == []


def test_swapped_rise_and_fall_are_caught_where_they_differ():
    """A Liberty with an arc's cell_rise and cell_fall swapped fails wherever the two differ by
    more than twice the tolerance at the re-simulated point (the clocked cells' clock-to-Q)."""
    text = LIB.read_text()
    tabs = liberty.tables(text)
    caught = 0
    for cell in library.names(library.logic()):
        a, z = _arc(cell)
        m = _resim()[cell]
        key = next(k for k in tabs if k[:4] == (cell, z, a, m["when"]) and k[5] == "cell_rise")
        r = liberty.lookup(tabs[key], m["transition"] * 1e9, m["load"] * 1e12)
        f = liberty.lookup(tabs[key[:5] + ("cell_fall",)], m["transition"] * 1e9, m["load"] * 1e12)
        if abs(r / f - 1) <= 2 * resim.TOLERANCE:
            continue
        swapped = liberty_tables_swapped(text, cell, z, a, "cell_rise", "cell_fall")
        assert resim.failures(swapped, {cell: m}), cell
        caught += 1
    assert caught >= 1          # at least one arc of the library has rise and fall that far apart


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("side", [1, -1])
def test_tolerance_just_past_its_limit(edge, side):
    """cml_buf_x1's re-simulated arc against a copy of the Liberty whose cell_rise (cell_fall) is
    scaled so that the re-simulation lies TOLERANCE + 0.5 % above (below) it: caught; at
    TOLERANCE - 0.5 %: passes."""
    import numpy as np
    cell = "cml_buf_x1"
    text, m = LIB.read_text(), _resim()[cell]
    a, z = m["pin"], m["out"]
    tabs = liberty.tables(text)
    key = next(k for k in tabs if k[:4] == (cell, z, a, m["when"]) and k[5] == f"cell_{edge}")
    want = liberty.lookup(tabs[key], m["transition"] * 1e9, m["load"] * 1e12) * 1e3
    got = float(np.mean([d for p in m["edges"].values() for d in p[edge]]))
    for r, fails in ((resim.TOLERANCE + 0.005, True), (resim.TOLERANCE - 0.005, False)):
        f = got / (want * (1 + side * r))        # the table scaled: got / want' - 1 = side * r
        found = resim.failures(liberty_table_scaled(text, cell, z, a, f"cell_{edge}", f), {cell: m})
        assert bool(found) == fails, (r, found)


def test_too_few_edges_fail():
    """An arc timed MIN_EDGES times each way passes; one edge fewer of either direction fails."""
    cell = "cml_buf_x1"
    m = _resim()[cell]
    trim = lambda n_rise, n_fall: dict(m, edges={k: {"rise": v["rise"][:n_rise], "fall": v["fall"][:n_fall]}
                                                 for k, v in m["edges"].items()})
    n = resim.MIN_EDGES
    text = LIB.read_text()
    assert resim.failures(text, {cell: trim(n, n)}) == []
    assert any("rise edges" in f for f in resim.failures(text, {cell: trim(n - 1, n)}))
    assert any("fall edges" in f for f in resim.failures(text, {cell: trim(n, n - 1)}))
