"""The current-mode slices' shared placement (CmlSlice): the tail and pair strings, the loads as
resistor chains in the top band, the lanes, the east bay of pin and link columns, and the track
helpers the generators share (free_tracks, _apart).
"""
from __future__ import annotations

import math

from ..frame import kit_edge
from ..layout import SliceLayout, MosString, Res, LayoutError, _on_grid
from ..spec import SliceSpec, um


def pair_pattern(nf: int, out_a: str, out_b: str, mid: str, g_a: str, g_b: str):
    """Interdigitated pair: contacts out_a, mid, out_b, mid, out_a, ...; 2*nf fingers.

    g_a switches out_a<->mid, g_b switches mid<->out_b; each gets nf fingers."""
    n = 2 * nf
    contacts = [(out_a if i % 4 == 0 else out_b) if i % 2 == 0 else mid for i in range(n + 1)]
    gates = [[g_a, g_b, g_b, g_a][i % 4] for i in range(n)]
    return contacts, gates


class CmlSlice(SliceLayout):
    """Shared placement for the current-mode slices."""

    LOAD_HEAD = "VDD"              # the output loads' top node (VLS in a level-shifting buffer)
    EXTRA_NAMES = ("RC", "RD")     # names of the further chains from VDD

    def __init__(self, spec: SliceSpec, sized: dict):
        super().__init__()
        self.spec = spec
        self.res_l = um(sized["res_l"])
        self.res_n = sized["res_segments"]
        self.res_l_p = um(sized.get("res_l_p", sized["res_l"]))
        self.res_n_p = sized.get("res_segments_p", sized["res_segments"])

    # ---- helpers
    def band_floor_pad_y(self, band: int) -> float:
        """Lowest gate-pad centre in a band: the pad's Metal1 clears the rail below it."""
        lo, _ = self.f.free_bands()[band]
        return lo + self.r.m1_space + self.r.m1_pad / 2

    def first_track_at_or_above(self, y: float) -> int:
        return math.ceil(round(y / self.f.m3_pitch, 6))

    def tail_string(self, band=0):
        sp = self.spec
        nf, wf = sp.tail_nf, sp.finger_w("tail")
        contacts = ["VSS" if i % 2 == 0 else "TAIL" for i in range(nf + 1)]
        return MosString("MT", contacts, ["VBIAS"] * nf, wf, um(sp.tail_l), band,
                         gate_mode="strap", rail_nets=("VSS",))

    def pair_string(self, name, out_a, out_b, mid, g_a, g_b, band, size="pair"):
        sp = self.spec
        w, l, nf = sp.size(size)
        c, g = pair_pattern(nf, out_a, out_b, mid, g_a, g_b)
        return MosString(name, c, g, sp.finger_w(size), um(l), band)

    def loads(self, nets, extra=()):
        """Each load as a chain of res_n equal series segments from VDD to its output;
        RA loads the first net (the _N rail), RB the second; extra: further chains from VDD
        as (net, segments, segment length um), named RC, RD, ..."""
        sp = self.spec
        kind = "Rppd" if sp.load == "rppd" else "Rsil"
        chains = []
        spans = [(n, self.res_n, self.res_l) if i == 0 else (n, self.res_n_p, self.res_l_p)
                 for i, n in enumerate(nets)] + list(extra)
        names = ("RA", "RB") + tuple(self.EXTRA_NAMES)
        for i, ((out, nseg, length), nm) in enumerate(zip(spans, names)):
            head = self.LOAD_HEAD if i < len(nets) else "VDD"
            nodes = [head] + [f"{nm}_{i}" for i in range(1, nseg)] + [out]
            segs = []
            for i in range(nseg):
                top, bot = (nodes[i], nodes[i + 1]) if i % 2 == 0 else (nodes[i + 1], nodes[i])
                name = nm if nseg == 1 else f"{nm}{i + 1}"
                segs.append(Res(name, top, bot, kind, um(sp.res_w), length, band=2))
            chains.append((out, segs, head))
        self.chains = chains
        return [r for _, segs, _ in chains for r in segs]

    def output_xs(self, strings, nets) -> dict:
        """x of every contact of the given output nets in the given strings."""
        return {n: sorted(self.contact_x(s, i) for s in strings for i, c in enumerate(s.contacts) if c == n)
                for n in nets}

    def lane_map(self, table):
        """lane_of(net, string, kind): the Metal3 track of a net's gate ('g') or contact ('c')
        lane, most specific entry first: (net, string, kind), (net, kind)."""
        def lane_of(net, obj, kind):
            name = getattr(obj, "name", None)
            for key in ((net, name, kind), (net, kind)):
                if key in table:
                    return table[key]
            raise LayoutError(f"{self.name}: no {kind} lane for {net} of {name}")
        return lane_of

    def contact_lane_base(self, s: MosString) -> int:
        return self.first_track_at_or_above(self.contact_via_y(s))

    def place_string_on_pad_track(self, s: MosString, x0: float, pad_track: int):
        """Place s so that its gate pads (or strap) sit on Metal3 track pad_track."""
        r = self.r
        pad = r.cont_w + 2 * r.cont_poly_enc
        off = max(r.poly_ext, r.cont_act_space + r.cont_w / 2 - pad / 2) + pad / 2
        y0 = round(self.f.m3_track_y(pad_track) + off, 4)
        self.place_string(s, x0, y0)
        lo, hi = self.f.free_bands()[s.band]
        if self.gate_pad_y(s) - r.m1_pad / 2 < lo + r.m1_space - 1e-6 or \
                s.y_act[1] > hi - r.m1_space - 1e-6:
            raise LayoutError(f"{self.name}: string {s.name} fingers of {s.w_f} um do not fit band {s.band}: "
                              f"raise the finger count (pair_nf or tail_nf) in the spec")
        if s.y_act[1] > self.nplus_top() + 1e-6 and not getattr(s, "pmos", False):
            raise LayoutError(f"{self.name}: string {s.name} reaches {s.y_act[1]:.3f} um, above {self.nplus_top()} um "
                              f"(the NWell of a kit cell in the row above): use more, shorter fingers")

    def pad_track_for_band(self, band: int, at_least: int = 0) -> int:
        return max(at_least, self.first_track_at_or_above(self.band_floor_pad_y(band)))

    def string_gap(self):
        """Space between two strings' actives (Activ spacing, or gate pads' Metal1 spacing)."""
        r = self.r
        return _on_grid(max(r.act_space, r.m1_space + r.m1_pad - r.cont_w) + r.cont_w / 2 + r.cont_act_enc)

    def first_x(self) -> float:
        """Left contact x of a slice's first string: a string's space from the edge, and its
        N+ Activ clear of the NWell a kit cell on the left draws past its own edge (kit_edge)
        by the kit's NWell-to-N+ space."""
        r = self.r
        return _on_grid(max(self.string_gap(), self.edge_margin() + r.cont_w / 2 + r.cont_act_enc))

    def next_x(self, s: MosString) -> float:
        """Left-contact x of a string placed east of s."""
        r = self.r
        right = self.string_right(s)
        if s.gate_mode == "strap":       # clear its gate contact (routed later)
            right = max(right, self.strap_contact_x(s) + r.m1_pad / 2)
        return _on_grid(right + self.string_gap() + r.cont_w / 2 + r.cont_act_enc)

    def bay_start(self, right: float) -> int:
        x = right + self.r.m1_space + self.r.mx_space
        return math.ceil(round(x / self.f.m2_pitch - 0.5, 6))

    def finish_width(self, last_col: int):
        """Whole sites that hold the last bay column and keep every lane end half a Metal3
        space inside the edge (so an abutted neighbour's lanes on the same track stay apart)."""
        right = max([self.f.m2_track_x(last_col) + self.f.m2_pitch / 2] +
                    [x1 + self.r.mx_space / 2 for (_, x1, n) in self.m3.values() if n != "VBIAS"])
        self.width = self.f.snap_width(right)

    def res_y(self) -> float:
        """Resistor outlines start where their heads' Metal1 clears the rail below by the kit's
        wide-metal spacing (the rail is wider than the space table's width)."""
        return round(self.f.free_bands()[2][0] + self.r.m1_wide_space - self.r.m1_space, 4)

    def place_loads(self, contact_xs: dict, lane: dict):
        """Each chain ends on a contact column of its own net (so its Metal2 column can only
        merge with its own net) and extends east from there, chains side by side."""
        p = self.res_pitch
        placed, x_free = [], max(p / 2, self.res_edge_x())
        for out, segs, _ in self.chains:
            n = len(segs)
            if contact_xs[out] is None:         # no contact column to land on: next free place
                x_end = _on_grid(x_free)
            else:
                x_end = min((x for x in contact_xs[out] if x >= x_free - 1e-6), default=None)
            if x_end is None:
                raise LayoutError(f"{self.name}: no room for the {out} load")
            for i, rr in enumerate(segs):
                x = round(x_end + (n - 1 - i) * p, 4)
                placed.append((out, i, rr, self.place_resistor(rr, x, self.res_y())))
            x_free = x_end + n * p
        self.res_right = x_free - p / 2
        return placed

    def route_loads(self, placed, lane: dict):
        r = self.r
        m1 = self._prim("Metal1")
        heads = {}
        for out, i, rr, lay in placed:
            for net in (rr.net_top, rr.net_bottom):
                b = lay.bounds(mask=m1.mask, net=self.nets[net])
                yc = (b.bottom + b.top) / 2
                self.rect("Metal1", net, rr.x - r.m1_pad / 2, yc - r.m1_pad / 2, rr.x + r.m1_pad / 2, yc + r.m1_pad / 2)
                heads[(out, i, "top" if net == rr.net_top else "bot")] = (rr.x, yc, net)
        for out, segs, head in self.chains:
            n = len(segs)
            x, y, _ = heads[(out, 0, "top")]
            if head == "VDD":
                self.rect("Metal1", "VDD", x - r.m1_pad / 2, y, x + r.m1_pad / 2, self.band_rail_y(3))
            else:                       # a load hanging from another chain's end: down to its lane
                self.via(1, head, x, y)
                self.column(head, x, y, self.f.m3_track_y(lane[head]))
                self.via(2, head, x, self.f.m3_track_y(lane[head]))
                self.lane(head, lane[head], x, x)
            for i in range(n - 1):
                side = "bot" if i % 2 == 0 else "top"
                xa, ya, net = heads[(out, i, side)]
                xb, yb, _ = heads[(out, i + 1, side)]
                self.rect("Metal1", net, min(xa, xb) - r.m1_pad / 2, ya - r.m1_pad / 2,
                          max(xa, xb) + r.m1_pad / 2, ya + r.m1_pad / 2)
            side = "bot" if (n - 1) % 2 == 0 else "top"
            x, y, net = heads[(out, n - 1, side)]
            assert net == out
            self.via(1, out, x, y)
            self.column(out, x, y, self.f.m3_track_y(lane[out]))
            self.via(2, out, x, self.f.m3_track_y(lane[out]))
            self.lane(out, lane[out], x, x)

    @property
    def res_pitch(self):
        """Centre pitch of the loads: their outlines (pSD around SalBlock) spaced by SalBlock's rule."""
        p = self._prim
        sal = p("SalBlock")
        return _on_grid(um(self.spec.res_w) + 2 * self.sal_over() + sal.min_space)

    def res_edge_x(self) -> float:
        """Nearest centre x of a load to a side edge: its pSD outline a pSD space clear of the
        pSD a kit cell beside the slice draws past its own edge (frame.kit_edge)."""
        lay = self.ly.fab.layout_primitive(self._prim("Rppd" if self.spec.load == "rppd" else "Rsil"),
                                           width=um(self.spec.res_w), length=1.0)
        psd = self._prim("pSD")
        return _on_grid(kit_edge().psd_x + psd.min_space + lay.bounds(mask=psd.mask).right)

    def sal_over(self) -> float:
        """How far SalBlock (the widest layer of a drawn resistor) extends beside its poly."""
        lay = self.ly.fab.layout_primitive(self._prim("Rppd" if self.spec.load == "rppd" else "Rsil"),
                                           width=um(self.spec.res_w), length=1.0)
        poly = lay.bounds(mask=self._prim("GatPoly").mask)
        outer = lay.bounds()
        return round(max(poly.left - outer.left, outer.right - poly.right), 4)


def _is_rail_track(f, t):
    return any(abs(f.m3_track_y(t) - y) < 1e-6 for y, _ in f.rail_ys())


def free_tracks(f, start: int, n: int, step: int = 1, taken=()):
    """n Metal3 tracks from start (up for step=1, down for step=-1), skipping rail and taken ones."""
    out, top = [], round(f.height / f.m3_pitch) - 1
    for t in range(start, top + 1 if step > 0 else 0, step):     # the tracks inside the slice
        if len(out) == n:
            break
        if not _is_rail_track(f, t) and t not in taken and t != round(f.bias_y / f.m3_pitch):
            out.append(t)
    if len(out) < n or not 1 <= start <= top:
        raise LayoutError(f"out of Metal3 tracks from {start} (need {n})")
    return out


def _apart(nets):
    """Lane order on consecutive Metal3 tracks with no rail beside its own complement (X_P next
    to X_N couples twice its capacitance in a differential swing): the first rail of every
    pair, then the nets without a complement here, then the second rails."""
    nets = list(nets)
    comp = {n: n[:-1] + ("N" if n.endswith("P") else "P") for n in nets if n[-2:] in ("_P", "_N")}
    comp.update({n: n[:-1] + ("1" if n.endswith("0") else "0") for n in nets if n[-1:] in "01"})
    firsts, seconds, singles = [], [], []
    for n in nets:
        c = comp.get(n)
        if c in nets and c in firsts:
            seconds.append(n)
        elif c in nets:
            firsts.append(n)
        else:
            singles.append(n)
    return firsts + singles + seconds


def _unique(seq):
    out = []
    for x in seq:
        if x not in out:
            out.append(x)
    return out
