"""cml_link: the paper's inter-slice interconnect on SG13G2, as a slice.

A double-railed signal pair on TopMetal2 (rails L_P, L_N) running the length of the slice (x),
optionally over a Metal1 ground on VSS, in the library's frame (three kit rows, 11.34 um; Metal1
rails on the row edges as draw_rails draws them; the VBIAS Metal3 track edge to edge). The
slice's width is the link's length. At each end a via stack (Via2, Via3, Via4, TopVia1, TopVia2)
takes each rail down to a full-height Metal2 pin column on the kit's vertical track grid, as
every slice's pins are: A_P/A_N at the west end (tracks 0, 1), Z_P/Z_N at the east end (the last
two tracks, mirrored).

Geometry (choose_geometry; every value read from PDKMaster's rules and the frame):
* rail width W = TopMetal2's minimum width. The library's drivers are CML loads of 1.6-1.9 kohm
  (docs/slice.md), not the paper's 25-60 ohm source followers: TopMetal2's 0.011 ohm/sq makes a
  2 um rail 5.5 ohm/mm, nothing beside the load, so what sets the delay is the capacitance the
  driver sees. For a differential swing that is the odd-mode capacitance per rail,
  C_g + 2 C_m, and it falls with a narrower rail and a wider gap. W is also kept below the
  width above which the kit's wide-TopMetal2 space applies (space_table), so rails in abutted
  rows need only the minimum space.
* rail spacing S: the rest of the slice height once each rail keeps half a TopMetal2 space from
  its row edge (a link in the row above or below does the same): S = H - 2 W - s_min.
  Trade-off: a wider rail lowers Z0 (closer to the paper's matching) and R, but raises the
  odd-mode C; 50 ohm would need W ~ 2 h ~ 20 um, more than the slice is tall (tradeoff()).
* ground: the paper's ground line is wider than the pair (L = 18 um for 2W + S = 9 um at
  h = 1.5 um). Here h = 9.7 um and the slice is 11.34 um tall, so the ground is as wide as the
  frame allows: Metal1 VSS plates filling the bands around the middle and bottom VSS rails
  (merged with them), each stopped the kit's wide-Metal1 space short of the VDD rails (which
  are AC ground as well). The two plates (bottom band; the two upper bands, around the middle
  VSS rail) are joined by a Metal2 strap with Via1s inside each end, so the ground is one VSS
  net in the slice itself and connected to both VSS rails.
"""
from __future__ import annotations

import math
from pathlib import Path

from .. import kit
from ..frame import frame
from ..layout import LayoutError, _on_grid
from .support import SupportSlice

N_TOPVIA2 = 2        # TopVia2 per rail end (1.1 ohm each in the ITF): 0.55 ohm per end
# The kit's deck asks a wider via space inside arrays of more than 3 rows and more than 3
# columns (V3.b1, V4.b1 in sg13g2_maximal.drc; not a PDKMaster rule): the Via3/Via4 arrays
# are kept to 3 rows, so that rule never applies and the minimum space of PDKMaster holds.
MAX_ROWS = 3


def _p(name):
    return kit.prim(name)


def wide_space(prim_name: str, width: float, run: float) -> float:
    """A metal's space for a shape of `width` along a parallel run `run` (its space_table)."""
    p = _p(prim_name)
    s = p.min_space
    for (w, l), sp in (p.space_table or ()):
        if width >= w - 1e-9 and run >= l - 1e-9:
            s = max(s, sp)
    return s


def choose_geometry() -> dict:
    """Rail width, rail spacing and the rails' y ranges from the rules and the frame."""
    f = frame()
    tm2 = _p("TopMetal2")
    w = tm2.min_width
    wide = min((wt for (wt, _), _ in (tm2.space_table or ())), default=math.inf)
    if w >= wide:
        raise LayoutError("TopMetal2 minimum width is already a wide line")
    s_edge = tm2.min_space / 2
    s = _on_grid(f.height - 2 * w - 2 * s_edge, up=False)
    if s < tm2.min_space:
        raise LayoutError("the pair does not fit the slice height")
    n = (s_edge, s_edge + w)
    p = (f.height - s_edge - w, f.height - s_edge)
    return {"W": w, "S": s, "N": n, "P": p, "H": f.height}


# ----------------------------------------------------------------------------------- slice
class CmlLink(SupportSlice):
    pins = ("L_P", "L_N", "VBIAS")
    PIN_NAMES = {("L_P", "W"): "A_P", ("L_N", "W"): "A_N", ("L_P", "E"): "Z_P", ("L_N", "E"): "Z_N"}

    def __init__(self, length_um: float, ground: bool = True):
        super().__init__()
        self.length_um = length_um
        self.ground = ground
        self.name = f"cml_link_{'gnd' if ground else 'nognd'}_l{round(length_um)}"
        self.geo = choose_geometry()

    # ---- y bands
    def rail_band(self, net):
        return self.geo["P" if net == "L_P" else "N"]

    def low_band(self, net):
        """The band of the Metal3..Metal5 pads: the rail's band, kept the wide-Metal3 space off
        the VBIAS track, and away from the rail-row Metal3 tracks (kept for power vias)."""
        r, f = self.r, self.f
        y0, y1 = self.rail_band(net)
        run = 1e9
        sp = wide_space("Metal3", y1 - y0, run)
        yb = f.bias_y
        if y0 < yb + r.mx_w / 2 + sp and y1 > yb - r.mx_w / 2 - sp:
            y0 = max(y0, _on_grid(yb + r.mx_w / 2 + sp))
        for yr, _ in f.rail_ys():
            if y0 - sp - r.mx_w / 2 < yr < y1 + sp + r.mx_w / 2:
                raise LayoutError(f"{self.name}: {net}'s via pads cover the rail-row Metal3 track at {yr}")
        return y0, y1

    # ---- drawing helpers
    def via_array(self, side, via: str, net: str, bot, top, enc_b, enc_t):
        """As many vias as fit where the bottom pad `bot` and the top pad `top` (x0, y0, x1, y1,
        west-end coordinates) both enclose them by enc_b / enc_t, centred in that region."""
        from pdkmaster.technology import property_ as prp
        v = _p(via)
        x0, y0 = max(bot[0] + enc_b, top[0] + enc_t), max(bot[1] + enc_b, top[1] + enc_t)
        x1, y1 = min(bot[2] - enc_b, top[2] - enc_t), min(bot[3] - enc_b, top[3] - enc_t)
        pitch = v.width + v.min_space
        cols = int(math.floor(round((x1 - x0 - v.width) / pitch, 6))) + 1
        rows = min(MAX_ROWS, int(math.floor(round((y1 - y0 - v.width) / pitch, 6))) + 1)
        if cols < 1 or rows < 1:
            raise LayoutError(f"{self.name}: no {via} fits in {x1 - x0:.2f} x {y1 - y0:.2f} um")
        if side == "E":
            x0, x1 = self.width - x1, self.width - x0
        # the array's centre on the grid, rounded towards the inside of the region
        xc, yc = _on_grid((x0 + x1) / 2, up=False), _on_grid((y0 + y1) / 2, up=False)
        self.ly.add_wire(net=self.nets[net], wire=v, x=xc, y=yc, rows=rows, columns=cols,
                         bottom_enclosure=prp.Enclosure(enc_b), top_enclosure=prp.Enclosure(enc_t))
        self.vias[(net, via)] = self.vias.get((net, via), 0) + rows * cols
        return rows * cols

    def mrect(self, side, layer, net, x0, y0, x1, y1, **kw):
        """A rect given in west-end coordinates, mirrored to the east end for side 'E'."""
        if side == "E":
            x0, x1 = self.width - x1, self.width - x0
        self.rect(layer, net, x0, y0, x1, y1, **kw)
        return x0, x1

    def stack(self, net: str, side: str, k: int):
        """The via stack of one rail end: Metal2 pin column on track k (west numbering), Via2s
        along it, Metal3..Metal5 pads east of it, TopVia1s, a TopMetal1 pad, TopVia2s."""
        r, f = self.r, self.f
        v2 = _p("Via2")
        tv1, tv2 = _p("TopVia1"), _p("TopVia2")
        tm1, tm2 = _p("TopMetal1"), _p("TopMetal2")
        y0, y1 = self.rail_band(net)
        ly0, ly1 = self.low_band(net)
        xk = f.m2_track_x(k)
        # the TopMetal1/TopMetal2 part starts half a space (the larger of the two) from the edge
        xb0 = max(tm1.min_space, tm2.min_space) / 2
        e2 = max(tv2.min_bottom_enclosure[0].max(), tv2.min_top_enclosure[0].max())
        xb1 = _on_grid(xb0 + 2 * e2 + N_TOPVIA2 * tv2.width + (N_TOPVIA2 - 1) * tv2.min_space)
        # Metal2 pin column (full height) and its Via2s
        pin = self.PIN_NAMES[(net, side)]
        xs = xk if side == "W" else round(self.width - xk, 4)
        kk = k if side == "W" else round(self.width / f.m2_pitch) - 1 - k
        self.bay_column(net, kk, [], pin=True)
        self.bay_x[pin] = xs
        ve_lo, ve_hi = v2.min_bottom_enclosure[0].min(), v2.min_bottom_enclosure[0].max()
        pitch = v2.width + v2.min_space
        n2 = int(math.floor(round((ly1 - ly0 - 2 * ve_hi - v2.width) / pitch, 6))) + 1
        from pdkmaster.technology import property_ as prp
        self.ly.add_wire(net=self.nets[net], wire=v2, x=xs, y=_on_grid((ly0 + ly1) / 2), rows=n2, columns=1,
                         bottom_enclosure=prp.Enclosure((ve_lo, ve_hi)),
                         top_enclosure=prp.Enclosure((ve_lo, ve_hi)))
        self.vias[(net, "Via2")] = self.vias.get((net, "Via2"), 0) + n2
        # Metal3..Metal5 pads from the column to the end of the stack
        xm0 = _on_grid(xk - v2.width / 2 - ve_lo, up=False)
        for lay in ("Metal3", "Metal4", "Metal5"):
            self.mrect(side, lay, net, xm0, ly0, xb1, ly1)
        # Via3 / Via4 arrays over the pads east of the column's Via2s
        low = (_on_grid(xk + v2.width / 2 + ve_hi), ly0, xb1, ly1)
        for via in ("Via3", "Via4"):
            v = _p(via)
            self.via_array(side, via, net, low, low, v.min_bottom_enclosure[0].max(),
                           v.min_top_enclosure[0].max())
        # TopVia1 from the Metal5 pad into the TopMetal1 pad (the whole rail band over [xb0, xb1])
        tm1_pad = (xb0, y0, xb1, y1)
        self.mrect(side, "TopMetal1", net, *tm1_pad)
        self.via_array(side, "TopVia1", net, (xm0, ly0, xb1, ly1), tm1_pad,
                       tv1.min_bottom_enclosure[0].max(), tv1.min_top_enclosure[0].max())
        # TopVia2 row from the TopMetal1 pad into the rail
        self.via_array(side, "TopVia2", net, tm1_pad, tm1_pad, tv2.min_bottom_enclosure[0].max(),
                       tv2.min_top_enclosure[0].max())
        return xb1

    def ground_plates(self):
        """Metal1 VSS plates around the bottom and middle VSS rails, stopped the wide-Metal1
        space short of the VDD rails and, at the side edges, half the widest Metal1 space in."""
        f, r = self.f, self.r
        hw = f.rail_w / 2
        m1 = _p("Metal1")
        x_in = max(sp for _, sp in m1.space_table) / 2
        vdd = [y for y, n in f.rail_ys() if n == "VDD"]
        plates = []
        for y, n in f.rail_ys():
            if n != "VSS" or y >= f.height:
                continue
            below = max([v for v in vdd if v < y], default=None)
            above = min([v for v in vdd if v > y], default=None)
            lo = 0.0 if below is None else None
            hi = None
            # size the gap to the VDD rail by the plate's own width (two passes settle it)
            for _ in range(2):
                w_est = (hi if hi is not None else above - hw) - (lo if lo is not None else below + hw)
                sp = wide_space("Metal1", w_est, self.width)
                hi = _on_grid(above - hw - sp, up=False)
                if below is not None:
                    lo = _on_grid(below + hw + sp)
            plates.append((lo, hi))
            self.rect("Metal1", "VSS", x_in, lo, self.width - x_in, hi)
        self.plates = plates
        return plates

    def ground_straps(self, k: int):
        """A Metal2 strap on track k inside each end with a Via1 on every plate."""
        f = self.f
        for side in ("W", "E"):
            kk = k if side == "W" else round(self.width / f.m2_pitch) - 1 - k
            x = f.m2_track_x(kk)
            ys = [_on_grid((lo + hi) / 2) for lo, hi in self.plates]
            for y in ys:
                self.via(1, "VSS", x, y)
            self.column("VSS", x, min(ys), max(ys))

    def create_layout(self):
        f = self.f
        self.vias = {}
        self.width = f.snap_width(self.length_um)
        tm2 = _p("TopMetal2")
        ends = []
        for side in ("W", "E"):
            for k, net in ((0, "L_P"), (1, "L_N")):
                ends.append(self.stack(net, side, k))
        xb1 = max(ends)
        if self.width < 2 * xb1 + 2 * wide_space("Metal3", 1e9, 1e9):
            raise LayoutError(f"{self.name}: {self.width} um is too short for the two end stacks")
        for net in ("L_P", "L_N"):
            y0, y1 = self.rail_band(net)
            self.rect("TopMetal2", net, tm2.min_space / 2, y0, self.width - tm2.min_space / 2, y1)
        if self.ground:
            self.ground_plates()
            self.ground_straps(2)
        self.draw_bias()

    # ---- cross-section for the 2-D field solver (um, x = across the slice = y of the layout)
    def cross_section(self, st):
        """field2d conductors of the slice's cross-section away from its ends: the two rails,
        the Metal1 rails (VSS, VDD) and the ground plates; z from the ITF origin (substrate)."""
        from .. import field2d
        tm2, m1 = st.cond("TopMetal2"), st.cond("Metal1")
        hw = self.f.rail_w / 2
        out = []
        for net in ("L_P", "L_N"):
            a, b = self.rail_band(net)
            out.append(field2d.Box(net, a, tm2.z0, b, tm2.z1))
        for y, n in self.f.rail_ys():
            out.append(field2d.Box(n, y - hw, m1.z0, y + hw, m1.z1))
        for lo, hi in getattr(self, "plates", []) if self.ground else []:
            out.append(field2d.Box("VSS", lo, m1.z0, hi, m1.z1))
        return out


def export(c: CmlLink, path: Path) -> Path:
    """GDS through the repo's exporter, then the pin texts: PDKMaster labels a pin with its net's
    name (L_P); one net cannot carry two names, so the west pin text becomes A_P and the east one
    Z_P (klayout.db: a label, not a primitive PDKMaster could draw)."""
    import klayout.db as kdb
    from zeroripple import gds
    gds.export(c, path)
    ly = kdb.Layout()
    ly.read(str(path))
    cell = ly.cell(c.name)
    for li in ly.layer_indexes():
        for sh in list(cell.shapes(li).each()):
            if sh.is_text() and sh.text_string in ("L_P", "L_N"):
                side = "W" if sh.text_dpos.x < c.width / 2 else "E"
                t = sh.dtext
                t.string = c.PIN_NAMES[(sh.text_string, side)]
                sh.dtext = t
    ly.write(str(path))
    return path


def build(length_um: float, ground: bool, out: Path) -> tuple[CmlLink, Path]:
    c = CmlLink(length_um, ground)
    c.build()
    p = export(c, Path(out) / c.name / f"{c.name}.gds")
    return c, p


def tradeoff(widths=None) -> list[dict]:
    """The rail-width trade-off at S = H - 2 W - s_min (2-D field solution of the slice's
    cross-section with the ground plates): per-rail odd-mode C (what a differential driver
    charges), odd-mode Z0, R per um (ITF RPSQ / W)."""
    from .. import field2d, itf_stack
    st = itf_stack.Stack()
    f, tm2 = frame(), _p("TopMetal2")
    wide = min((wt for (wt, _), _ in (tm2.space_table or ())), default=math.inf)
    w_fit = _on_grid((f.height - 2 * tm2.min_space) / 2, up=False)     # S = s_min
    widths = widths or [tm2.min_width, 2.5, 3.0, min(w_fit, wide - f.site_w)]
    out = []
    for w in widths:
        c = CmlLink(100.0, True)
        c.build()
        s_edge = tm2.min_space / 2
        s = _on_grid(f.height - 2 * w - 2 * s_edge, up=False)
        c.geo = {"W": w, "S": s, "N": (s_edge, s_edge + w), "P": (f.height - s_edge - w, f.height - s_edge)}
        m = field2d.pair_modes(c.cross_section(st), st.eps_profile(0.0, 1e9), 0.0, x_half=60, z_top=60)
        out.append({"W": w, "S": s, "C_odd": m["odd"]["C"] * 1e-6, "Z_odd": m["odd"]["Z0"],
                    "C_even": m["even"]["C"] * 1e-6, "R": st.cond("TopMetal2").rpsq / w})
    return out
