"""Level 9: the quiet-supply claim against the kit's own cells (kitcells.py): for every slice
with a kit counterpart, IDD p-p/mean below the kit cell's at typ and slow, at the slice's table
rate and at the highest rate the kit cell passes PRBS7, both extracted by this project."""
import numpy as np
import pytest

from conftest import result
from zeroripple import bench, kit, kitcells, library, results


def quieter(r: dict) -> list[str]:
    """The comparison's verdict: the reasons a slice is NOT quieter than its kit cell."""
    bad = []
    if not r["ripple"] < r["kit_ripple"]:
        bad.append(f"{r['cell']} {r['ripple']:.3f} >= {r['kit']} {r['kit_ripple']:.3f} at {r['rate']:g}")
    if r["kit_ripple_at_max"] is not None and not (r["ripple_at_kit_max"] is not None
                                                   and r["ripple_at_kit_max"] < r["kit_ripple_at_max"]):
        bad.append(f"{r['cell']} at {r['kit']}'s maximum {r['kit_max_rate']:g}: {r['ripple_at_kit_max']}")
    return bad


@pytest.mark.parametrize("corner", kit.CORNERS_TABLE)
def test_slices_quieter_than_kit_cells(corner):
    rows = results.kit_compare(corner)
    assert {r["cell"] for r in rows} == {c.name for c in library.cells() if c.nearest_kit} \
        == set(library.names(library.logic()))
    for r in rows:
        assert r["kit_errors"] == 0, r          # the kit cell works at the compared rate
        assert not quieter(r), quieter(r)


@pytest.mark.parametrize("corner", kit.CORNERS_TABLE)
def test_kit_cells_measured_on_the_same_bench(corner):
    for kc in kitcells.named():
        d = result(kit.BUILD / "kit" / corner / f"{kc}.json")
        assert set(d["rates"]) == {f"{r:g}" for r in kitcells.RATES}
        assert all(v["bits_checked"] >= 120 and v["idd_mean"] > 0 for v in d["rates"].values())
        assert d["max_rate_gbps"] >= min(kitcells.RATES)


def test_comparison_catches_a_noisy_cell():
    """The verdict fails when the 'slice' side is a CMOS cell: the kit's buf_1 against itself."""
    r = next(x for x in results.kit_compare("typ") if x["kit"] == "sg13g2_buf_1")
    noisy = dict(r, ripple=r["kit_ripple"], ripple_at_kit_max=r["kit_ripple_at_max"])
    assert quieter(noisy)
    assert not quieter(r)


def test_plot_of_a_slice_beside_its_kit_cell(tmp_path):
    from zeroripple import plots
    p = plots.plot_cell(library.cell("cml_buf_x1"), "typ", tmp_path)
    assert p.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and p.stat().st_size > 20000


def test_kit_liberty_lookup_hits_the_table():
    """At a grid point the interpolation returns the kit's own table value, between two grid
    points it lies between them."""
    t = kitcells.liberty_table(kitcells.cell_text("sg13g2_buf_1", "typ"), "cell_rise")
    i1, i2, v = t["index_1"], t["index_2"], np.array(t["values"])
    d = kitcells.liberty_delay("sg13g2_buf_1", "typ", i1[1] * 1e-9, i2[2] * 1e-12)
    assert abs(d["rise"] * 1e9 - v[1, 2]) < 1e-9
    mid = kitcells.liberty_delay("sg13g2_buf_1", "typ", (i1[1] + i1[2]) / 2 * 1e-9, i2[2] * 1e-12)["rise"] * 1e9
    assert v[1, 2] < mid < v[2, 2]


@pytest.mark.parametrize("corner", kit.CORNERS_ALL)
def test_our_bench_agrees_with_the_kit_liberty(corner):
    """The bench that measures the slices measures the kit's buf_1 within 20 % of the kit's own
    Liberty at the same transition and load (the delay comparison is fair)."""
    r = next(x for x in results.kit_compare(corner) if x["cell"] == "cml_buf_x1")
    lib = kitcells.liberty_delay("sg13g2_buf_1", corner, 0.6 * bench.EDGE, bench.CLOAD)["mean"] * 1e12
    assert abs(r["kit_delay_ps"] / lib - 1) < 0.20, (r["kit_delay_ps"], lib)
    assert r["delay_ps"] > 0


@pytest.mark.parametrize("corner", kit.CORNERS_ALL)
def test_every_table_has_its_corner(corner):
    import csv
    rows = list(csv.DictReader((kit.REPO / "reports" / "characterization.csv").open()))
    assert {r["cell"] for r in rows if r["corner"] == corner} == set(library.names(library.logic()))
    assert (kit.REPO / "lib" / kit.CORNERS[corner]["liberty"]).exists()
