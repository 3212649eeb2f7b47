"""Level 5: Magic-extracted (RC) netlists simulated in ngspice under PRBS7 at typ and slow:
the output bits equal the committed Verilog model's, the stated swing is reached; the maximum
rate sweep finds a rate above the floor; the D0/D1-swapped layout copy fails the function test."""
import pytest

from conftest import result
from damage import swap_labels
from test_20_lvs import SWAP, SWAP_LATCH
from zeroripple import bench, extract, flow, kit, library, measure, ngspice

MIN_SWING = 0.85          # settled single-ended swing / spec swing
RATE_FLOOR = 2.5          # Gbit/s every logic cell must pass at typ and slow


@pytest.mark.parametrize("corner", flow.CORNERS_TABLE)
@pytest.mark.parametrize("cell", flow.LOGIC)
def test_extracted_function_and_swing(cell, corner):
    m = result(kit.BUILD / "char" / "pex" / corner / f"{cell}.result.json")
    assert m["bits_checked"] >= 120
    assert flow.model_mismatches(cell, m) == 0
    assert m["bit_errors"] == 0
    assert m["swing_settled"] >= MIN_SWING * flow.stated_swing(cell, corner), m["swing_settled"]
    assert m["ripple"] > 0 and m["idd_pp"] > 0


@pytest.mark.parametrize("corner", flow.CORNERS_TABLE)
@pytest.mark.parametrize("cell", flow.LOGIC)
def test_sweep_finds_rate_above_floor(cell, corner):
    s = result(kit.BUILD / "sweep" / "pex" / corner / f"{cell}.sweep.json")
    assert s["max_rate_gbps"] >= RATE_FLOOR, s["rows"]
    assert any(not r["pass"] for r in s["rows"]) or s["max_rate_gbps"] == max(flow.SWEEP_RATES)


@pytest.mark.parametrize("cell,swap", [("cml_sel2", SWAP), ("cml_latch", SWAP_LATCH)])
def test_swapped_inputs_fail_function(tmp_path, cell, swap):
    """sel2 with D0 and D1 swapped, the latch with D and CLK swapped, in a layout copy:
    extracted and simulated, the output no longer follows the Verilog model."""
    bad = swap_labels(flow.gds_path(cell), cell, tmp_path / f"{cell}.gds", swap)
    net = extract.run(bad, cell, tmp_path / "pex")
    paths = bench.write_benches([(cell, net)], "typ", tmp_path, flow.char_rate(cell))
    ngspice.run_corner(paths, "typ", tmp_path)
    m = measure.measure(cell, "typ", tmp_path, flow.char_rate(cell))
    assert flow.model_mismatches(cell, m) > 20
    good = result(kit.BUILD / "char" / "pex" / "typ" / f"{cell}.result.json")
    assert flow.model_mismatches(cell, good) == 0
