"""Level 1: the kit's DRC (run_drc.py, --no_density, maximal deck) on every cell and on the
abutment array, zero errors; a damaged copy with a Metal1 space below the rule must fail."""
import pytest

from conftest import result
from damage import m1_spacing_cut
from zeroripple import drc, flow, kit


@pytest.mark.parametrize("cell", flow.CELLS)
def test_cell_drc_clean(cell):
    r = result(kit.BUILD / cell / "drc.json")
    assert r["errors"] == 0, r["by_rule"]


def test_abutment_array_drc_clean():
    r = result(kit.BUILD / "array" / "drc.json")
    assert r["errors"] == 0, r["by_rule"]


def test_metal1_spacing_cut_is_caught(tmp_path):
    cell = "cml_buf_x1"
    bad = m1_spacing_cut(flow.gds_path(cell), cell, tmp_path / f"{cell}.gds")
    r = drc.run(bad, cell, tmp_path / "drc")
    assert r["by_rule"].get("M1.b", 0) >= 1, r
    # the undamaged cell passes the very same check
    assert result(kit.BUILD / cell / "drc.json")["errors"] == 0
