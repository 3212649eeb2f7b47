"""Level 0: the frame comes from the kit, the spec refuses what cannot be built."""
import os
import re
import subprocess
import sys
from dataclasses import replace

import pytest

from zeroripple import kit, library, results
from zeroripple.frame import frame, ROWS
from zeroripple.spec import SliceSpec, SpecError


def test_frame_from_kit_lef():
    f = frame()
    lef = kit.kit_path("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef").read_text()
    w, h = map(float, re.search(r"SITE\s+CoreSite.*?SIZE\s+(\S+)\s+BY\s+(\S+)", lef, re.S).groups())
    assert (f.site_w, f.row_h) == (w, h)
    assert ROWS % 2 == 1 and f.height == pytest.approx(ROWS * h)
    assert f.rail_ys()[0][1] == "VSS" and f.rail_ys()[-1][1] == "VDD"


@pytest.mark.parametrize("cell", library.CELLS)
def test_slice_height_and_width_on_site(cell):
    lay = results.read_json(kit.BUILD / cell / "layout.json")
    assert lay["height"] == pytest.approx(frame().height)
    n = lay["width"] / frame().site_w
    assert abs(n - round(n)) < 1e-6


def test_spec_errors_name_the_fix():
    with pytest.raises(SpecError, match="use one of"):
        SliceSpec(load="rhigh")
    with pytest.raises(SpecError, match="below the kit minimum"):
        SliceSpec(pair_l=0.1e-6)
    with pytest.raises(SpecError, match="grid"):
        SliceSpec(pair_w=8e-6, pair_nf=3)


def test_unknown_cell_is_one_clear_error(tmp_path):
    env = dict(os.environ, PYTHONPATH=str(kit.REPO / "src"))
    p = subprocess.run([sys.executable, "-m", "zeroripple", "gds", "cml_nosuch"], capture_output=True, text=True,
                       env=env)
    assert p.returncode == 2
    assert p.stderr.strip().count("\n") == 0 and "unknown cell 'cml_nosuch'" in p.stderr
    assert not (kit.BUILD / "cml_nosuch").exists()


def test_finger_too_wide_for_band_refused():
    from zeroripple import sizing
    from zeroripple.generators.cml import CmlBuf
    from zeroripple.layout import LayoutError
    spec = replace(library.cell("cml_buf_x1").spec, pair_nf=1)
    with pytest.raises(LayoutError, match="raise the finger count"):
        CmlBuf(spec, sizing.size(spec, library.cell("cml_buf_x1").topology)).build()


@pytest.mark.parametrize("layer", ["Metal2", "Metal3"])
def test_shape_at_the_row_edge_refused(layer):
    """The frame keeps every signal-layer shape half the layer's spacing from the slice's top and
    bottom edges (a stacked row's slice faces it there): a generator that draws closer is stopped
    with the rule's value; a shape at that distance passes."""
    from zeroripple.layout import LayoutError
    s = library.make(library.cell("cml_buf_x1"))
    keep = s.edge_keep(layer)
    assert keep == pytest.approx(kit.tech().tech.primitives[layer].min_space / 2, abs=kit.tech().tech.grid)
    with pytest.raises(LayoutError, match="top or bottom edge"):
        s.rect(layer, "VSS", 0.0, keep - 0.06, 0.2, 1.0)
    with pytest.raises(LayoutError, match="top or bottom edge"):
        s.rect(layer, "VSS", 0.0, s.f.height - 1.0, 0.2, s.f.height)
    s.rect(layer, "VSS", 0.0, keep, 0.2, 1.0)


# ------------------------------------------------------------------------------ the registry
@pytest.mark.parametrize("cell", library.CELLS)
def test_record_ports_are_its_hand_cdl_ports(cell):
    """A cell's port list is declared once, in its topology; the hand CDL's .SUBCKT line must name
    the same pins in the same order (the Verilog model and the benches read it from there)."""
    assert library.cell(cell).cdl_port_faults() == []


def test_cdl_with_ports_out_of_order_is_caught(tmp_path):
    """A copy of cml_buf_x4's CDL with its two outputs swapped in the .SUBCKT line, and one with a
    pin renamed: each is a fault; the copy as written is not."""
    rec = library.cell("cml_buf_x4")
    text = rec.cdl.read_text()
    good, swapped, renamed = (tmp_path / f"{k}.cdl" for k in ("good", "swapped", "renamed"))
    good.write_text(text)
    swapped.write_text(text.replace(" Z_P Z_N VBIAS", " Z_N Z_P VBIAS", 1))
    renamed.write_text(text.replace(" VBIAS VDD VSS", " VB VDD VSS", 1))
    assert rec.cdl_port_faults(good) == []
    assert rec.cdl_port_faults(swapped) and "Z_N Z_P" in rec.cdl_port_faults(swapped)[0]
    assert rec.cdl_port_faults(renamed) and " VB " in rec.cdl_port_faults(renamed)[0]


def test_unknown_cell_kind_and_list_are_one_clear_error():
    from zeroripple.record import CellError
    with pytest.raises(CellError, match="unknown cell 'cml_nosuch': the library has cml_buf_x1, cml_buf_x2"):
        library.cell("cml_nosuch")
    with pytest.raises(CellError, match="unknown kind 'analog': one of logic, support, row"):
        library.cells("analog")
    env = dict(os.environ, PYTHONPATH=str(kit.REPO / "src"))
    p = subprocess.run([sys.executable, "-m", "zeroripple", "list", "nolist"], capture_output=True, text=True, env=env)
    assert p.returncode == 2 and "unknown list 'nolist': one of all, logic, stated, lef" in p.stderr
    p = subprocess.run([sys.executable, "-m", "zeroripple", "list", "lef"], capture_output=True, text=True, env=env)
    assert p.returncode == 0 and p.stdout.split() == [c.name for c in library.cells() if c.kind != "row"]


def test_a_record_that_cannot_be_is_refused():
    """A record names a known kind, a known stated test, a generator as module:Class that exists,
    and a logic cell has a topology with a logic function."""
    from zeroripple import topology as T
    from zeroripple.record import Cell, CellError
    with pytest.raises(CellError, match="kind 'gate' is not one of logic, support, row"):
        Cell("cml_x", "gate", T.BUF, "cml:CmlBuf")
    with pytest.raises(CellError, match="stated_test 'ac' is not one of"):
        Cell("cml_x", "support", T.TAP, "tap:CmlTap", stated_test="ac")
    with pytest.raises(CellError, match="a logic cell needs a topology with a logic function, not tap"):
        Cell("cml_x", "logic", T.TAP, "tap:CmlTap")
    with pytest.raises(CellError, match="generator cml:CmlNoSuch not found"):
        Cell("cml_x", "logic", T.BUF, "cml:CmlNoSuch").generator_class()
    with pytest.raises(CellError, match="generator nosuch:CmlBuf not found"):
        Cell("cml_x", "logic", T.BUF, "nosuch:CmlBuf").generator_class()
    assert Cell("cml_x", "logic", T.BUF, "cml:CmlBuf").generator_class().__name__ == "CmlBuf"


def test_cells_of_one_topology_share_their_generator():
    """cml_buf_x1, x2 and x4 are one generator and one topology, three records: the drive is the
    spec (current, devices, load) and the bench load, nothing else."""
    x1, x2, x4 = (library.cell(f"cml_buf_x{k}") for k in (1, 2, 4))
    assert x1.generator == x2.generator == x4.generator and x1.topology is x2.topology is x4.topology
    for k, r in ((2, x2), (4, x4)):
        assert r.spec.i_tail == pytest.approx(k * x1.spec.i_tail) and r.spec.swing == x1.spec.swing
        assert r.spec.pair_w == pytest.approx(k * x1.spec.pair_w) and r.spec.tail_w == pytest.approx(k * x1.spec.tail_w)
        assert r.bench_load == pytest.approx(k * x1.bench_load)
