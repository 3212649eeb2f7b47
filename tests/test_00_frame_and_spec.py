"""Level 0: the frame comes from the kit, the spec refuses what cannot be built."""
import os
import re
import subprocess
import sys
from dataclasses import replace

import pytest

from zeroripple import flow, kit, library
from zeroripple.frame import frame, ROWS
from zeroripple.spec import SliceSpec, SpecError


def test_frame_from_kit_lef():
    f = frame()
    lef = kit.kit_path("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef").read_text()
    w, h = map(float, re.search(r"SITE\s+CoreSite.*?SIZE\s+(\S+)\s+BY\s+(\S+)", lef, re.S).groups())
    assert (f.site_w, f.row_h) == (w, h)
    assert ROWS % 2 == 1 and f.height == pytest.approx(ROWS * h)
    assert f.rail_ys()[0][1] == "VSS" and f.rail_ys()[-1][1] == "VDD"


@pytest.mark.parametrize("cell", flow.CELLS)
def test_slice_height_and_width_on_site(cell):
    lay = flow.read_json(kit.BUILD / cell / "layout.json")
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
    from zeroripple.cells.cml import generate
    from zeroripple.layout import LayoutError
    spec = replace(library.SPECS["cml_buf_x1"], pair_nf=1)
    with pytest.raises(LayoutError, match="raise the finger count"):
        generate("cml_buf_x1", spec, sizing.size(spec, "buf"))


@pytest.mark.parametrize("layer", ["Metal2", "Metal3"])
def test_shape_at_the_row_edge_refused(layer):
    """The frame keeps every signal-layer shape half the layer's spacing from the slice's top and
    bottom edges (a stacked row's slice faces it there): a generator that draws closer is stopped
    with the rule's value; a shape at that distance passes."""
    from zeroripple.layout import LayoutError
    s = flow.make_slice("cml_buf_x1")
    keep = s.edge_keep(layer)
    assert keep == pytest.approx(kit.tech().tech.primitives[layer].min_space / 2, abs=kit.tech().tech.grid)
    with pytest.raises(LayoutError, match="top or bottom edge"):
        s.rect(layer, "VSS", 0.0, keep - 0.06, 0.2, 1.0)
    with pytest.raises(LayoutError, match="top or bottom edge"):
        s.rect(layer, "VSS", 0.0, s.f.height - 1.0, 0.2, s.f.height)
    s.rect(layer, "VSS", 0.0, keep, 0.2, 1.0)
