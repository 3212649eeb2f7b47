"""Damaged copies of a slice's GDS, written by klayout.db into a test's tmp folder."""
from pathlib import Path

import klayout.db as kdb

from zeroripple import gds as zgds
from zeroripple.layout import rules


def _load(src: Path, cell: str):
    ly = kdb.Layout()
    ly.read(str(src))
    return ly, ly.cell(cell)


def m1_spacing_cut(src: Path, cell: str, dst: Path) -> Path:
    """Add a Metal1 box at (min space - 20 nm) beside an existing Metal1 shape, in free space."""
    ly, c = _load(src, cell)
    r = rules()
    m1 = zgds.layer(ly, "Metal1")
    region = kdb.Region(c.begin_shapes_rec(m1)).merged()
    gap = round((r.m1_space - 0.02) / ly.dbu)
    sp = round(r.m1_space / ly.dbu)
    for poly in region.each():
        b = poly.bbox()
        w = max(b.width(), round(0.3 / ly.dbu))
        cand = kdb.Box(b.right + gap, b.bottom, b.right + gap + w, b.bottom + round(0.3 / ly.dbu))
        near = region & kdb.Region(cand.enlarged(sp, sp))
        if (near - kdb.Region(poly)).is_empty() and cand.right < c.bbox().right:
            c.shapes(m1).insert(cand)
            ly.write(str(dst))
            return dst
    raise RuntimeError("no free spot for the spacing damage")


def swap_labels(src: Path, cell: str, dst: Path, pairs: dict) -> Path:
    """Swap pin labels (e.g. D0_P<->D1_P): the pins named D0 now drive the D1 pair."""
    ly, c = _load(src, cell)
    for li in ly.layer_indexes():
        for s in c.shapes(li).each():
            if s.is_text() and s.text_string in pairs:
                s.text_string = pairs[s.text_string]
    ly.write(str(dst))
    return dst


def cut_top_lane(src: Path, cell: str, dst: Path, y: float) -> Path:
    """Remove the top cell's own Metal3 shapes on the track at y (e.g. the dff's
    master-to-slave jumper), leaving the sub-cells untouched: an inner node cut."""
    ly, c = _load(src, cell)
    m3 = zgds.layer(ly, "Metal3")
    yy = round(y / ly.dbu)
    doomed = [s for s in c.shapes(m3).each() if s.bbox().bottom < yy < s.bbox().top]
    if not doomed:
        raise RuntimeError(f"no Metal3 shape of {cell} on y={y}")
    for s in doomed:
        c.shapes(m3).erase(s)
    ly.write(str(dst))
    return dst


def dff_join_y(net: str) -> float:
    """The y of the dff's Metal3 jumper for `net` (M_P: the master-to-slave net), from the
    generator itself."""
    from zeroripple import flow
    s = flow.make_slice("cml_dff")
    return s.f.m3_track_y(s.join_tracks[net])
