"""Level 1: the kit's DRC (run_drc.py, --no_density, maximal deck) on every cell, on the
abutment array and on every slice between the kit's own cells (beside, above and below), zero
errors; a damaged copy with a Metal1 space below the rule must fail, and a slice whose content
ignores the edge rules (moved towards its edge) must fail beside the kit's cells."""
import pytest

from conftest import result
from damage import m1_spacing_cut, pin_column_to_edge, shift_content
from zeroripple import array, drc, kit, kitcells, library


@pytest.mark.parametrize("cell", library.CELLS)
def test_cell_drc_clean(cell):
    r = result(kit.BUILD / cell / "drc.json")
    assert r["errors"] == 0, r["by_rule"]


def test_abutment_array_drc_clean():
    r = result(kit.BUILD / "array" / "drc.json")
    assert r["errors"] == 0, r["by_rule"]


def test_metal1_spacing_cut_is_caught(tmp_path):
    cell = "cml_buf_x1"
    bad = m1_spacing_cut(library.cell(cell).gds, cell, tmp_path / f"{cell}.gds")
    r = drc.run(bad, cell, tmp_path / "drc")
    assert r["by_rule"].get("M1.b", 0) >= 1, r
    # the undamaged cell passes the very same check
    assert result(kit.BUILD / cell / "drc.json")["errors"] == 0


def test_slices_beside_kit_cells_drc_clean():
    r = result(kit.BUILD / "kit_array" / "drc.json")
    assert r["errors"] == 0, r["by_rule"]


def test_slice_ignoring_the_edge_rules_fails_beside_kit_cells(tmp_path):
    """cml_buf_x1 with its content moved 0.34 um towards its west edge: still clean alone,
    but its N+ comes within the NWell space of a kit cell's well and its tie contacts off the
    kit's: the kit-neighbour array catches it."""
    cell = "cml_buf_x1"
    bad = shift_content(library.cell(cell).gds, cell, tmp_path / f"{cell}.gds", -0.34)
    alone = drc.run(bad, cell, tmp_path / "drc_alone")
    gds = array.build_kit_neighbours(tmp_path / "ka.gds", {cell: bad}, kitcells.kit_gds())
    beside = drc.run(gds, array.KIT_TOP, tmp_path / "drc_kit")
    assert beside["errors"] > alone["errors"], (alone, beside)
    assert beside["by_rule"].get("NW.d", 0) >= 1, beside
    assert result(kit.BUILD / "kit_array" / "drc.json")["errors"] == 0


def test_pin_column_at_the_row_edge_fails_in_the_array(tmp_path):
    """cml_sel2 with its Metal2 pin columns run down to 60 nm from its VSS edge (as its select
    pins once were, found by the block's DRC where the placer stacked two slices): clean alone,
    but the array, which stacks every slice over itself across both shared rails, catches it."""
    cell = "cml_sel2"
    bad = pin_column_to_edge(library.cell(cell).gds, cell, tmp_path / f"{cell}.gds", 0.06)
    assert drc.run(bad, cell, tmp_path / "drc_cell")["errors"] == 0
    gds = array.build(tmp_path / "array.gds", {"cml_tap": library.cell("cml_tap").gds, cell: bad})
    r = drc.run(gds, array.TOP, tmp_path / "drc")
    assert r["by_rule"].get("M2.b", 0) >= 1, r
    good = array.build(tmp_path / "good" / "array.gds", {"cml_tap": library.cell("cml_tap").gds, cell: library.cell(cell).gds})
    assert drc.run(good, array.TOP, tmp_path / "good" / "drc")["errors"] == 0
