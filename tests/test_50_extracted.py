"""Level 5: Magic-extracted (RC) netlists simulated in ngspice under PRBS7 at typ and slow:
the output bits equal the committed Verilog model's, the stated swing is reached; the maximum
rate sweep finds a rate at or above the cell's table rate (its stated floor, its record's
table_rate); damaged layout copies (sel2 D0/D1 swapped, latch
D/CLK swapped, the dff's master-to-slave net cut) fail the function test."""
import pytest

from conftest import result
from damage import cut_top_lane, dff_join_y, swap_labels
from test_20_lvs import SWAP, SWAP_LATCH
from zeroripple import bench, extract, kit, library, measure, ngspice, stages, vmodel

MIN_SWING = 0.85          # settled single-ended swing / spec swing


@pytest.mark.parametrize("corner", kit.CORNERS_TABLE)
@pytest.mark.parametrize("cell", library.names(library.logic()))
def test_extracted_function_and_swing(cell, corner):
    m = result(kit.BUILD / "char" / "pex" / corner / f"{cell}.result.json")
    assert m["bits_checked"] >= 120
    assert vmodel.model_mismatches(library.cell(cell), m) == 0
    assert m["bit_errors"] == 0
    assert m["swing_settled"] >= MIN_SWING * stages.stated_swing(library.cell(cell), corner), m["swing_settled"]
    assert m["ripple"] > 0 and m["idd_pp"] > 0


@pytest.mark.parametrize("corner", kit.CORNERS_TABLE)
@pytest.mark.parametrize("cell", library.names(library.logic()))
def test_sweep_finds_rate_above_floor(cell, corner):
    s = result(kit.BUILD / "sweep" / "pex" / corner / f"{cell}.sweep.json")
    assert s["max_rate_gbps"] >= library.cell(cell).table_rate, s["rows"]
    assert any(not r["pass"] for r in s["rows"]) or s["max_rate_gbps"] == max(stages.SWEEP_RATES)
    # a rate left out by the sweep's transition rule never decides the maximum: a simulated
    # rate has failed below the first one left out
    skipped = [r["rate_gbps"] for r in s["rows"] if r.get("skipped")]
    if skipped:
        assert any(not r["pass"] and not r.get("skipped") and r["rate_gbps"] < min(skipped) for r in s["rows"])


@pytest.mark.parametrize("cell,damage", [("cml_sel2", SWAP), ("cml_latch", SWAP_LATCH), ("cml_dff", "M_P")])
def test_damaged_copy_fails_function(tmp_path, cell, damage):
    """sel2 with D0 and D1 swapped, the latch with D and CLK swapped, the dff with its
    master-to-slave jumper cut, in a layout copy: extracted and simulated, the output no
    longer follows the Verilog model."""
    if isinstance(damage, dict):
        bad = swap_labels(library.cell(cell).gds, cell, tmp_path / f"{cell}.gds", damage)
    else:
        bad = cut_top_lane(library.cell(cell).gds, cell, tmp_path / f"{cell}.gds", dff_join_y(damage))
    net = extract.run(bad, cell, tmp_path / "pex")
    paths = bench.write_benches([(library.cell(cell), net)], "typ", tmp_path, library.cell(cell).table_rate)
    ngspice.run_corner(paths, "typ", tmp_path)
    m = measure.measure(cell, "typ", tmp_path, library.cell(cell).table_rate)
    assert vmodel.model_mismatches(library.cell(cell), m) > 20
    good = result(kit.BUILD / "char" / "pex" / "typ" / f"{cell}.result.json")
    assert vmodel.model_mismatches(library.cell(cell), good) == 0


@pytest.mark.parametrize("corner", kit.CORNERS_TABLE)
@pytest.mark.parametrize("cell", ["cml_buf_ls1", "cml_buf_ls2"])
def test_level_shifter_output_level(cell, corner):
    """A level-shifting buffer's Z high sits its stated shift below VDD (within 20 %, the
    resistor and current corners move it), and ls2's is the select level of the series cells."""
    m = result(kit.BUILD / "char" / "pex" / corner / f"{cell}.result.json")
    spec = library.cell(cell).spec
    shift = kit.CORNERS[corner]["vdd"] - m["out_high"]
    assert shift == pytest.approx(spec.out_shift, rel=0.20), shift
    if cell == "cml_buf_ls2":
        assert spec.out_shift == library.cell("cml_sel2").spec.lower_shift
