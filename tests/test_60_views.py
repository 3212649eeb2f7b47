"""Level 6: the committed views equal the regenerated ones; LEF pins sit on GDS pin shapes;
the Verilog models compile; OpenSTA reads the Liberty files."""
import shutil
import subprocess

import pytest

from zeroripple import kit, library, results, stages, views

REPO = kit.REPO


def test_committed_views_equal_regenerated():
    stages.stage_views(check_only=True)


@pytest.mark.parametrize("cell", library.CELLS)
def test_lef_pins_on_gds_pin_shapes(cell):
    lef = (REPO / "cells" / cell / f"{cell}.lef").read_text()
    assert {"VDD", "VSS"} <= set(views.lef_pins(lef))
    assert views.lef_pins_off_gds(lef, library.cell(cell).gds, cell) == []


def test_lef_pin_moved_off_its_shape_is_caught():
    cell = "cml_buf_x1"
    lef = (REPO / "cells" / cell / f"{cell}.lef").read_text()
    pins = views.lef_pins(lef)
    lay, x0, y0, x1, y1 = pins["A_P"][0]
    moved = lef.replace(f"RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;",
                        f"RECT {x0 + 1:.3f} {y0:.3f} {x1 + 1:.3f} {y1:.3f} ;", 1)
    assert moved != lef
    assert any(b.startswith("A_P") for b in views.lef_pins_off_gds(moved, library.cell(cell).gds, cell))


def test_changed_committed_view_is_caught(tmp_path):
    """A copy of the committed views with one Liberty delay halved no longer equals the
    regenerated views."""
    for rel in ["lib", "cells", "reports", "flow"]:
        shutil.copytree(REPO / rel, tmp_path / rel)
    stages.stage_views(check_only=True, root=tmp_path)          # the faithful copy passes
    from damage import liberty_delay_scaled
    name = kit.CORNERS["typ"]["liberty"]
    lib = tmp_path / "lib" / name
    (cell, rel, pin) = next(iter(views.liberty_delays(lib.read_text())))
    lib.write_text(liberty_delay_scaled(lib.read_text(), cell, rel, pin, 0.5))
    with pytest.raises(results.FlowError, match=name):
        stages.stage_views(check_only=True, root=tmp_path)


@pytest.mark.parametrize("cell", library.names(library.logic()))
def test_verilog_compiles_with_specify(cell, tmp_path):
    v = REPO / "cells" / cell / f"{cell}.v"
    assert "specify" in v.read_text()
    p = subprocess.run([kit.tool("iverilog"), "-g2012", "-o", str(tmp_path / "a.out"), str(v)],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr


@pytest.mark.parametrize("corner", kit.CORNERS_ALL)
def test_opensta_reads_liberty(corner, tmp_path):
    lib = REPO / "lib" / kit.CORNERS[corner]["liberty"]
    tcl = tmp_path / "r.tcl"
    tcl.write_text(f"read_liberty {lib}\nputs [get_full_name [get_lib_cells */cml_sel2]]\nexit\n")
    p = subprocess.run([kit.tool("sta"), "-no_init", "-exit", str(tcl)], capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert "cml_sel2" in out and "Error" not in out, out


@pytest.mark.parametrize("corner", kit.CORNERS_ALL)
def test_liberty_delays_grow_with_load(corner):
    """Every CML arc is a table over three output loads (half, one and two times the bench
    load) whose delay and transition grow with the load; a table read backwards is caught."""
    text = (REPO / "lib" / kit.CORNERS[corner]["liberty"]).read_text()
    d = views.liberty_delays(text)
    from zeroripple.library import LOAD_STEPS
    assert set(library.names(library.logic())) <= {c for c, _, _ in d}
    assert all(len(t) == len(LOAD_STEPS) for (c, _, _), t in d.items() if c in library.names(library.logic()))
    assert views.load_table_faults(text) == []
    (cell, rel, pin), t = next((k, v) for k, v in d.items() if len(v) == 3)
    vals = ", ".join(f"{t[c]:.5f}" for c in sorted(t))
    backwards = text.replace(vals, ", ".join(f"{t[c]:.5f}" for c in sorted(t, reverse=True)), 1)
    assert any(f.startswith(f"{cell}/{rel}/{pin} ") for f in views.load_table_faults(backwards))


@pytest.mark.parametrize("corner", kit.CORNERS_ALL)
def test_failed_load_bench_stays_out_of_the_liberty(corner):
    """Every point of a Liberty load table comes from a bench that worked (no bit error, enough
    timed edges): a char result whose heaviest-load bench made a bit error stops the views;
    every characterized cell as built passes."""
    for cell in library.names(library.logic()):
        m = results.char(corner, library.cell(cell))
        assert len(results.load_points(library.cell(cell), corner, m)) == len(m["loads"]) > 1
    m = results.char(corner, library.cell("cml_sel2"))
    heavy = max(m["loads"], key=float)
    bad = dict(m, loads=dict(m["loads"], **{heavy: dict(m["loads"][heavy], bit_errors=1)}))
    with pytest.raises(results.FlowError, match=f"cml_sel2 at {corner}, {heavy} fF"):
        results.load_points(library.cell("cml_sel2"), corner, bad)
    few = dict(m, loads=dict(m["loads"], **{heavy: dict(m["loads"][heavy], delay_n=2)}))
    with pytest.raises(results.FlowError, match="2 timed edges"):
        results.load_points(library.cell("cml_sel2"), corner, few)


def test_liberty_refuses_loads_off_its_index():
    """A cell characterized at other loads than its index (bench load times LOAD_STEPS) is not
    written into a table it does not fit."""
    m = results.char("typ", library.cell("cml_buf_x1"))
    rec = library.cell("cml_buf_x1")
    pts = results.load_points(rec, "typ", m)
    cl = dict(name="cml_buf_x1", topology=rec.topology, bench_load=rec.bench_load, area=1.0, cin_f=m["cin_f"], idd_mean=m["idd_mean"],
              checks=None, loads=pts, max_cap_pf=results.max_capacitance_pf(library.cell("cml_buf_x1"), "typ"))
    assert "cml_buf_x1" in views.liberty("typ", [cl])
    shifted = [(c_pf * 2, d, s) for c_pf, d, s in pts]
    with pytest.raises(ValueError, match="characterized at loads"):
        views.liberty("typ", [dict(cl, loads=shifted)])
