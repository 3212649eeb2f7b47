"""Level 6.5: the 2:1 MUX demonstrator (cml_mux21_demo, an abutted row of slices): extracted
and simulated at typ and slow with two independent half-rate PRBS7 streams, its full-rate
output equals its Verilog model's with an open eye, its maximum full rate is at or
above its table rate, and its whole-row IDD ripple is below the kit's mux2_1 at that rate. A
copy with one of its joins cut (the D0 input buffer to the selector) fails LVS and the bits."""
import pytest

from conftest import result
from damage import cut_top_lane, row_join_y
from zeroripple import bench, demo_bench, extract, kit, library, lvs

CELL = library.DEMO.name


def model_errors(m: dict, work) -> int:
    model = demo_bench.model_bits(kit.REPO / "cells" / CELL / f"{CELL}.v", len(m["bits_want"]) // 2 + 8, work)
    got = m["bits_out"]
    i0 = bench.SETTLE_BITS
    return sum(1 for i, b in enumerate(got) if b != model[i0 + i])


@pytest.mark.parametrize("corner", kit.CORNERS_TABLE)
def test_demo_follows_its_verilog_model(corner, tmp_path):
    d = result(kit.BUILD / "demo" / corner / f"{CELL}.json")
    m = d["rates"][f"{library.DEMO.table_rate:g}"]
    assert m["bits_checked"] >= 240 and m["bit_errors"] == 0
    assert m["bits_out"] == m["bits_want"]
    assert model_errors(m, tmp_path) == 0
    assert m["eye_frac"] >= demo_bench.EYE_MIN and m["swing_settled"] > 0


@pytest.mark.parametrize("corner", kit.CORNERS_TABLE)
def test_demo_rate_and_ripple(corner):
    d = result(kit.BUILD / "demo" / corner / f"{CELL}.json")
    assert d["max_rate_gbps"] >= library.DEMO.table_rate
    k = result(kit.BUILD / "kit" / corner / "sg13g2_mux2_1.json")["rates"][f"{library.DEMO.table_rate:g}"]
    assert d["rates"][f"{library.DEMO.table_rate:g}"]["ripple"] < k["ripple"]


def test_demo_join_cut_fails_lvs_and_bits(tmp_path):
    bad = cut_top_lane(library.cell(CELL).gds, CELL, tmp_path / f"{CELL}.gds", row_join_y(CELL, "X0_P"))
    r = lvs.run(bad, library.cell(CELL).cdl, CELL, tmp_path / "lvs")
    assert not r["clean"], r
    assert result(kit.BUILD / CELL / "lvs.json")["clean"]
    net = extract.run(bad, CELL, tmp_path / "pex")
    d = demo_bench.run(net, "typ", tmp_path, rates=(library.DEMO.table_rate,))
    m = d["rates"][f"{library.DEMO.table_rate:g}"]
    assert m["bit_errors"] > 10 or model_errors(m, tmp_path / "v") > 10
