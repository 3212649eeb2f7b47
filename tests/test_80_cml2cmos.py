"""Level 8: cml2cmos, the CML-to-CMOS converter. The kit's DRC and LVS results of the flow
(build/cml2cmos/drc.json, lvs.json), the slice frame, a PRBS7 transient on the Magic-extracted
netlist at typ and slow (VBIAS from the extracted cml_tail_mirror, Z loaded by the kit's
sg13g2_buf_1 from the kit's own netlist): zero bit errors against Z = A, Z and the buffer's
output within 10 % of the rails; and a damaged copy (A_P and A_N labels swapped in the GDS)
that fails both the function check and LVS."""
import pytest

from conftest import result
from damage import swap_labels
from zeroripple import cml2cmos_bench, extract, kit, library, lvs

SPEC = library.cell("cml2cmos").spec

CELL = "cml2cmos"
SWAP_IN = {"A_P": "A_N", "A_N": "A_P"}


def bench_dir():
    return kit.BUILD / CELL / "bench"


def need(path):
    if not path.exists():
        pytest.fail(f"{path} missing: build it first (python -m zeroripple gds/lvs/pex {CELL}, "
                    f"and pex cml_tail_mirror)")
    return path


def test_drc_clean():
    r = result(kit.BUILD / CELL / "drc.json")
    assert r["errors"] == 0, r["by_rule"]


def test_lvs_clean():
    r = result(kit.BUILD / CELL / "lvs.json")
    assert r["clean"], r


def test_cdl_is_hand_written():
    text = library.cell(CELL).cdl.read_text()
    assert text.lstrip().startswith("*") and "Extracted" not in text
    lines = [ln.split() for ln in text.splitlines() if ln[:1] == "M"]
    assert lines and all(ln[5] in ("sg13_lv_nmos", "sg13_lv_pmos") for ln in lines)
    # PMOS bulk on VDD, NMOS bulk on VSS
    assert all(ln[4] == ("VDD" if ln[5] == "sg13_lv_pmos" else "VSS") for ln in lines)


def test_frame():
    """The library's frame: three kit rows, whole sites, rails on the row edges, the bias track
    edge to edge, pins as Metal2 columns on the frame's tracks, the well inside the edges."""
    import klayout.db as kdb
    from zeroripple import gds as zgds
    c = library.make(library.cell(CELL))
    f = c.f
    assert abs(c.f.height - 3 * f.row_h) < 1e-6
    assert abs(round(c.width / f.site_w) * f.site_w - c.width) < 1e-6
    assert c.m3[round(f.bias_y / f.m3_pitch)][2] == "VBIAS"
    for pin in ("A_P", "A_N", "Z"):
        x = c.bay_x[pin]
        assert abs((x / f.m2_pitch - 0.5) - round(x / f.m2_pitch - 0.5)) < 1e-6
    ly = kdb.Layout()
    ly.read(str(need(library.cell(CELL).gds)))
    top = ly.cell(CELL)
    m1 = kdb.Region(top.begin_shapes_rec(zgds.layer(ly, "Metal1"))).merged()
    for y, _ in f.rail_ys():
        band = kdb.Region(kdb.DBox(0, y - f.rail_w / 2, c.width, y + f.rail_w / 2).to_itype(ly.dbu))
        assert (band - m1).is_empty(), f"rail at y={y} not full width"
    # its PMOS well, inset from both edges around the middle VDD rail; and the frame's well across
    # the top VDD rail, past both edges as the kit's cells draw it (layout.draw_rail_well)
    wells = [p.bbox().to_dtype(ly.dbu) for p in kdb.Region(top.begin_shapes_rec(zgds.layer(ly, "NWell"))).merged().each()]
    nw = next(b for b in wells if b.top < 2 * f.row_h)
    assert nw.left >= c.well_inset() - 1e-6 and nw.right <= c.width - c.well_inset() + 1e-6
    assert 0 < nw.bottom < f.row_h < nw.top < 2 * f.row_h
    rail = next(b for b in wells if b.bottom < f.height < b.top)
    assert rail.left < 0 and rail.right > c.width and len(wells) == 2


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_extracted_transient(corner):
    need(library.cell("cml_tail_mirror").pex)
    m = cml2cmos_bench.run(need(library.cell(CELL).pex), corner, bench_dir())
    vdd = kit.CORNERS[corner]["vdd"]
    assert m["rate_gbps"] == SPEC.rate_gbps and m["bits_checked"] >= 120
    assert m["z_bit_errors"] == 0 and m["buf_bit_errors"] == 0, m
    tol = SPEC.level_frac * vdd
    assert m["z_high"] >= vdd - tol and m["z_low"] <= tol, m
    assert m["buf_high"] >= vdd - tol and m["buf_low"] <= tol, m
    assert m["z_edges_timed"] == m["z_edges_expected"] > 50
    assert 0 < m["z_delay_max_ps"] < 1e3 / SPEC.rate_gbps
    assert m["ok"]


def test_inputs_swapped_fails_function_and_lvs(tmp_path):
    """A_P and A_N labels swapped in a GDS copy: LVS against the true CDL fails, and the
    re-extracted copy gives Z = not A (nearly every bit wrong)."""
    bad = swap_labels(need(library.cell(CELL).gds), CELL, tmp_path / f"{CELL}.gds", SWAP_IN)
    r = lvs.run(bad, library.cell(CELL).cdl, CELL, tmp_path / "lvs")
    assert not r["clean"], r
    net = extract.run(bad, CELL, tmp_path / "pex")
    m = cml2cmos_bench.run(net, "typ", tmp_path / "bench")
    assert m["z_bit_errors"] > 0.9 * m["bits_checked"], m["z_bit_errors"]
    assert not m["ok"]
    assert result(kit.BUILD / CELL / "lvs.json")["clean"]
