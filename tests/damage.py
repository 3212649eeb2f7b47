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
    return row_join_y("cml_dff", net)


def row_join_y(cell: str, net: str) -> float:
    """The y of a row slice's (cells/row.py) Metal3 join of `net`, from the generator itself."""
    from zeroripple import library
    s = library.make(library.cell(cell))
    return s.f.m3_track_y(s.join_tracks[net])


def remove_shape_at(src: Path, cell: str, dst: Path, layer: str, x: float, y: float) -> Path:
    """Remove the top cell's one shape on `layer` at (x, y), and nothing else."""
    ly, c = _load(src, cell)
    li = zgds.layer(ly, layer)
    p = kdb.Point(round(x / ly.dbu), round(y / ly.dbu))
    doomed = [s for s in c.shapes(li).each() if s.bbox().contains(p)]
    if len(doomed) != 1:
        raise RuntimeError(f"{len(doomed)} {layer} shapes of {cell} at ({x}, {y})")
    c.shapes(li).erase(doomed[0])
    ly.write(str(dst))
    return dst


def remove_via2_at(src: Path, cell: str, dst: Path, x: float, y: float) -> Path:
    """Remove the top cell's Via2 at (x, y): a lane no longer reaches the Metal2 column that
    crosses it there."""
    return remove_shape_at(src, cell, dst, "Via2", x, y)


# ---------------------------------------------------------------- support slices (test_70)
def edit_layer(src: Path, cell: str, dst: Path, layer: str, cut=(), add=()) -> Path:
    """Subtract the boxes `cut` from (then add the boxes `add` to) the top cell's own shapes
    on `layer`; boxes are (x0, y0, x1, y1) in um."""
    ly, c = _load(src, cell)
    li = zgds.layer(ly, layer)
    reg = kdb.Region(c.shapes(li)).merged()
    for b in cut:
        reg -= kdb.Region(kdb.DBox(*b).to_itype(ly.dbu))
    for b in add:
        reg += kdb.Region(kdb.DBox(*b).to_itype(ly.dbu))
    c.shapes(li).clear()
    c.shapes(li).insert(reg.merged())
    ly.write(str(dst))
    return dst


def term50_head_cut(src: Path, dst: Path, pin: str = "A_P") -> Path:
    """cml_term50 with the Metal1 of one resistor's pin head removed (its Via1 row lands on
    nothing): that pin is open."""
    from zeroripple import library
    s = library.make(library.cell("cml_term50"))
    return edit_layer(src, "cml_term50", dst, "Metal1", cut=[s.pin_heads[pin]])


def decap_gate_strap_cut(src: Path, dst: Path, string: str = "MC2") -> Path:
    """cml_decap with one band's gate poly cut between the active and its strap: that band's
    gates float."""
    from zeroripple import library
    s = library.make(library.cell("cml_decap"))
    st = next(x for x in s.strings if x.name == string)
    r = s.r
    y0 = st.y_act[1] + 0.01
    y1 = s.gate_cont_y(st.band) - (r.cont_w / 2 + r.cont_poly_enc) - 0.01
    return edit_layer(src, "cml_decap", dst, "GatPoly",
                      cut=[(s.string_left(st), y0, s.string_right(st), y1)])


def decap_channel_to_vdd(src: Path, dst: Path, string: str = "MC2", contact: int = 5) -> Path:
    """cml_decap with one source/drain strip cut from the VSS rail and bridged up to the VDD
    gate row: the fingers beside it (gates on VDD, inverted) conduct from VDD to VSS."""
    from zeroripple import library
    s = library.make(library.cell("cml_decap"))
    st = next(x for x in s.strings if x.name == string)
    r = s.r
    x = s.contact_x(st, contact)
    rail_top = s.band_rail_y(st.band) + s.f.rail_w / 2
    cut = (x - r.cont_w, rail_top + 0.01, x + r.cont_w, st.y_act[0] - 0.01)
    bridge = (x - r.cont_w / 2, st.y_act[1] - r.cont_act_enc - 0.02, x + r.cont_w / 2, s.gate_cont_y(st.band))
    return edit_layer(src, "cml_decap", dst, "Metal1", cut=[cut], add=[bridge])


def filler_bias_short(src: Path, dst: Path) -> Path:
    """cml_filler with its VBIAS Metal3 segment shortened to one site (below Metal3's minimum
    area, the rule that sets the filler's width)."""
    from zeroripple import library
    s = library.make(library.cell("cml_filler"))
    y = s.f.bias_y
    w = s.r.mx_w
    return edit_layer(src, "cml_filler", dst, "Metal3", cut=[(s.f.site_w, y - w, s.width, y + w)])


def m1_pair_in_band(src: Path, cell: str, dst: Path, band: int = 1) -> Path:
    """Two Metal1 boxes (each meeting width and area) at (min space - 20 nm) from each other,
    in the middle of an empty band of a support slice (its rails the nearest Metal1)."""
    from zeroripple.frame import frame
    r, f = rules(), frame()
    ly, c = _load(src, cell)
    side = max(r.m1_pad, 0.3)
    gap = r.m1_space - 0.02
    xc = c.dbbox().center().x
    yc = (band + 0.5) * f.row_h
    a = (xc - gap / 2 - side, yc - side / 2, xc - gap / 2, yc + side / 2)
    b = (xc + gap / 2, yc - side / 2, xc + gap / 2 + side, yc + side / 2)
    m1 = zgds.layer(ly, "Metal1")
    free = kdb.Region(c.begin_shapes_rec(m1)) & kdb.Region(kdb.DBox(a[0], a[1], b[2], b[3]).enlarged(
        r.m1_wide_space, r.m1_wide_space).to_itype(ly.dbu))
    if not free.is_empty():
        raise RuntimeError(f"band {band} of {cell} is not free of Metal1 for the spacing damage")
    return edit_layer(src, cell, dst, "Metal1", add=[a, b])


def shift_content(src: Path, cell: str, dst: Path, dx: float) -> Path:
    """Every shape of the top cell but its boundary moved dx um sideways (the slice drawn as
    if its edge rules were not kept): alone it is as DRC clean as before, but its devices and
    tie no longer meet a kit cell beside it the way the kit's cells do."""
    ly, c = _load(src, cell)
    bnd = zgds.layer(ly, "prBoundary")
    t = kdb.Trans(round(dx / ly.dbu), 0)
    for li in ly.layer_indexes():
        if li != bnd:
            c.shapes(li).transform(t)
    ly.write(str(dst))
    return dst


def narrow_slice(src: Path, cell: str, dst: Path, width: float) -> Path:
    """Every shape of the top cell (boundary, rails, bias track) clipped to [0, width]."""
    ly, c = _load(src, cell)
    clip = kdb.Region(kdb.DBox(0, -10, width, 100).to_itype(ly.dbu))
    for li in ly.layer_indexes():
        reg = kdb.Region(c.shapes(li))
        if reg.is_empty():
            continue
        texts = [sh.text for sh in c.shapes(li).each() if sh.is_text()]
        c.shapes(li).clear()
        c.shapes(li).insert(reg & clip)
        for t in texts:
            c.shapes(li).insert(t)
    ly.write(str(dst))
    return dst


def remove_cont_at(src: Path, cell: str, dst: Path, x: float, y: float) -> Path:
    """Remove the top cell's contact (Cont) at (x, y), and nothing else."""
    return remove_shape_at(src, cell, dst, "Cont", x, y)


def tail_strap_contact(cell: str) -> tuple[float, float]:
    """Where the tail's gate strap has its one contact (the tail gates' only link to VBIAS)."""
    from zeroripple import library
    s = library.make(library.cell(cell))
    return s.mt.strap_x, s.gate_pad_y(s.mt)


def _liberty_groups(text: str, cell: str, pin: str, rel: str):
    """(start, end) spans of every timing group of (cell, output pin, related pin) in the text."""
    import re
    cm = re.search(rf"^  cell \({re.escape(cell)}\) {{\n.*?^  }}\n", text, re.S | re.M)
    pm = re.search(rf"^    pin \({re.escape(pin)}\) {{\n.*?^    }}\n", cm.group(0), re.S | re.M)
    base = cm.start() + pm.start()
    spans = []
    for g in re.finditer(r"^      timing \(\) {\n.*?^      }\n", pm.group(0), re.S | re.M):
        if f'related_pin : "{rel}" ;' in g.group(0):
            spans.append((base + g.start(), base + g.end()))
    if not spans:
        raise ValueError(f"no timing group {cell}/{pin} from {rel}")
    return spans


def _table_span(group: str, kind: str):
    import re
    m = re.search(rf"^        {kind} \(\w+\) {{\n.*?^        }}\n", group, re.S | re.M)
    if not m:
        raise ValueError(f"no {kind} table in the group")
    return m.start(), m.end()


def liberty_table_scaled(text: str, cell: str, pin: str, rel: str, kind: str, factor: float) -> str:
    """The Liberty text with one table kind (cell_rise, ...) of every timing group of (cell,
    output pin, related pin) scaled by `factor` at every point (a Liberty whose delay no longer
    comes from the layout)."""
    import re
    out = text
    for a, b in reversed(_liberty_groups(text, cell, pin, rel)):
        g = out[a:b]
        ta, tb = _table_span(g, kind)
        tab = g[ta:tb]
        vals = re.search(r"values \((.*?)\) ;", tab, re.S)
        new = re.sub(r"-?\d+\.\d+", lambda m: f"{float(m.group(0)) * factor:.5f}", vals.group(1))
        tab2 = tab[:vals.start(1)] + new + tab[vals.end(1):]
        out = out[:a] + g[:ta] + tab2 + g[tb:] + out[b:]
    return out


def liberty_table_copied(text: str, cell: str, pin: str, rel: str, src: str, dst: str) -> str:
    """The Liberty text with one table kind's values (cell_fall, ...) of the first timing group of
    (cell, output pin, related pin) replaced by another's (cell_rise): a pair copied, not measured."""
    import re
    a, b = _liberty_groups(text, cell, pin, rel)[0]
    g = text[a:b]
    vs = re.search(r"values \((.*?)\) ;", g[slice(*_table_span(g, src))], re.S).group(1)
    da, db = _table_span(g, dst)
    vd = re.search(r"values \((.*?)\) ;", g[da:db], re.S).group(1)
    return text[:a] + g[:da] + g[da:db].replace(vd, vs) + g[db:] + text[b:]


def liberty_tables_swapped(text: str, cell: str, pin: str, rel: str, kind_a: str, kind_b: str) -> str:
    """The Liberty text with two table kinds (cell_rise and cell_fall, ...) of every timing group
    of (cell, output pin, related pin) swapped."""
    import re
    out = text
    for a, b in reversed(_liberty_groups(text, cell, pin, rel)):
        g = out[a:b]
        va = re.search(r"values \((.*?)\) ;", g[slice(*_table_span(g, kind_a))], re.S).group(1)
        vb = re.search(r"values \((.*?)\) ;", g[slice(*_table_span(g, kind_b))], re.S).group(1)
        sa, sb = _table_span(g, kind_a), _table_span(g, kind_b)
        ta = g[sa[0]:sa[1]].replace(va, vb)
        tb = g[sb[0]:sb[1]].replace(vb, va)
        parts = sorted([(sa, ta), (sb, tb)])
        g2 = g[:parts[0][0][0]] + parts[0][1] + g[parts[0][0][1]:parts[1][0][0]] + parts[1][1] + g[parts[1][0][1]:]
        out = out[:a] + g2 + out[b:]
    return out


def pin_column_to_edge(src: Path, cell: str, dst: Path, gap: float) -> Path:
    """Every Metal2 pin of the slice lengthened down to `gap` above its bottom edge (the
    slice's own DRC stays clean; the same slice in the flipped row below faces it across the
    shared VSS edge)."""
    ly, c = _load(src, cell)
    m2, pin = zgds.layer(ly, "Metal2"), zgds.layer(ly, "Metal2.pin")
    g = round(gap / ly.dbu)
    n = 0
    for s in list(c.shapes(pin).each()):
        b = s.bbox()
        if s.is_box() and b.bottom > g:
            c.shapes(m2).insert(kdb.Box(b.left, g, b.right, b.bottom + 1))
            c.shapes(pin).insert(kdb.Box(b.left, g, b.right, b.bottom + 1))
            n += 1
    if not n:
        raise RuntimeError(f"{cell}: no Metal2 column to lengthen")
    ly.write(str(dst))
    return dst
