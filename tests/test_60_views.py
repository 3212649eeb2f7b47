"""Level 6: the committed views equal the regenerated ones; LEF pins sit on GDS pin shapes;
the Verilog models compile; OpenSTA reads the Liberty files."""
import subprocess

import pytest

from zeroripple import flow, kit, views

REPO = kit.REPO


def test_committed_views_equal_regenerated():
    flow.stage_views(check_only=True)


@pytest.mark.parametrize("cell", flow.CELLS)
def test_lef_pins_on_gds_pin_shapes(cell):
    import klayout.db as kdb
    from zeroripple.gds import layer
    pins = views.lef_pins((REPO / "cells" / cell / f"{cell}.lef").read_text())
    assert "VDD" in pins and "VSS" in pins
    ly = kdb.Layout()
    ly.read(str(flow.gds_path(cell)))
    c = ly.cell(cell)
    for name, rects in pins.items():
        for lay, x0, y0, x1, y1 in rects:
            pin = kdb.Region(c.begin_shapes_rec(layer(ly, f"{lay}.pin")))
            box = kdb.Region(kdb.Box(round(x0 / ly.dbu), round(y0 / ly.dbu), round(x1 / ly.dbu), round(y1 / ly.dbu)))
            assert (box - pin).is_empty(), f"{cell} LEF pin {name} {lay} rect off its GDS pin shape"


@pytest.mark.parametrize("cell", flow.LOGIC)
def test_verilog_compiles_with_specify(cell, tmp_path):
    v = REPO / "cells" / cell / f"{cell}.v"
    assert "specify" in v.read_text()
    p = subprocess.run([kit.tool("iverilog"), "-g2012", "-o", str(tmp_path / "a.out"), str(v)],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr


@pytest.mark.parametrize("corner", flow.CORNERS_TABLE)
def test_opensta_reads_liberty(corner, tmp_path):
    lib = REPO / "lib" / f"zeroripple_{corner}.lib"
    tcl = tmp_path / "r.tcl"
    tcl.write_text(f"read_liberty {lib}\nputs [get_full_name [get_lib_cells */cml_sel2]]\nexit\n")
    p = subprocess.run([kit.tool("sta"), "-no_init", "-exit", str(tcl)], capture_output=True, text=True, timeout=120)
    out = p.stdout + p.stderr
    assert "cml_sel2" in out and "Error" not in out, out
