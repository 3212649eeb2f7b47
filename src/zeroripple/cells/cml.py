"""Current-mode slices: cml_buf_x1 (one pair over a tail) and cml_sel2 (series-gated selector).

Each class declares its topology from the spec (create_netlist via SliceLayout) and places it
in named steps: place_tail, place_pairs, place_loads, route_bay. Vertical positions come from the
frame's Metal3 tracks and the kit's rules; nothing is placed at a literal coordinate.
"""
from __future__ import annotations

import math

from .. import kit
from ..frame import frame
from ..layout import SliceLayout, MosString, Res, LayoutError, _on_grid, rules
from ..spec import SliceSpec


def pair_pattern(nf: int, out_a: str, out_b: str, mid: str, g_a: str, g_b: str):
    """Interdigitated pair: contacts out_a, mid, out_b, mid, out_a, ...; 2*nf fingers.

    g_a switches out_a<->mid, g_b switches mid<->out_b; each gets nf fingers."""
    n = 2 * nf
    contacts = [(out_a if i % 4 == 0 else out_b) if i % 2 == 0 else mid for i in range(n + 1)]
    gates = [[g_a, g_b, g_b, g_a][i % 4] for i in range(n)]
    return contacts, gates


class CmlSlice(SliceLayout):
    """Shared placement for the current-mode slices."""

    def __init__(self, spec: SliceSpec, sized: dict):
        super().__init__()
        self.spec = spec
        self.res_l = round(sized["res_l"] * 1e6, 4)
        self.res_n = sized["res_segments"]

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
        return MosString("MT", contacts, ["VBIAS"] * nf, wf, sp.tail_l * 1e6, band,
                         gate_mode="strap", rail_nets=("VSS",))

    def pair_string(self, name, out_a, out_b, mid, g_a, g_b, band):
        sp = self.spec
        nf, wf = sp.pair_nf, sp.finger_w("pair")
        c, g = pair_pattern(nf, out_a, out_b, mid, g_a, g_b)
        return MosString(name, c, g, wf, sp.pair_l * 1e6, band)

    def loads(self, nets=("Z_N", "Z_P")):
        """Each load as a chain of res_n equal series segments from VDD to its output."""
        sp = self.spec
        kind = "Rppd" if sp.load == "rppd" else "Rsil"
        chains = []
        for out in nets:
            nm = f"R{'A' if out == 'Z_N' else 'B'}"
            nodes = ["VDD"] + [f"{nm}_{i}" for i in range(1, self.res_n)] + [out]
            segs = []
            for i in range(self.res_n):
                top, bot = (nodes[i], nodes[i + 1]) if i % 2 == 0 else (nodes[i + 1], nodes[i])
                name = nm if self.res_n == 1 else f"{nm}{i + 1}"
                segs.append(Res(name, top, bot, kind, round(sp.res_w * 1e6, 4), self.res_l, band=2))
            chains.append((out, segs))
        self.chains = chains
        return [r for _, segs in chains for r in segs]

    def output_xs(self, s: MosString) -> dict:
        return {n: [self.contact_x(s, i) for i, c in enumerate(s.contacts) if c == n] for n in ("Z_N", "Z_P")}

    def lane_map(self, table):
        def lane_of(net, obj):
            key = (net, getattr(obj, "name", None))
            if key in table:
                return table[key]
            if (net, None) in table:
                return table[(net, None)]
            raise LayoutError(f"{self.name}: no lane for {net} of {getattr(obj, 'name', obj)}")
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

    def pad_track_for_band(self, band: int, at_least: int = 0) -> int:
        return max(at_least, self.first_track_at_or_above(self.band_floor_pad_y(band)))

    def string_gap(self):
        """Space between two strings' actives (Activ spacing, or gate pads' Metal1 spacing)."""
        r = self.r
        return _on_grid(max(r.act_space, r.m1_space + r.m1_pad - r.cont_w) + r.cont_w / 2 + r.cont_act_enc)

    def next_x(self, s: MosString) -> float:
        """Left-contact x of a string placed east of s."""
        r = self.r
        right = self.string_right(s)
        if getattr(s, "strap_x", None) is not None:
            right = max(right, s.strap_x + r.m1_pad / 2)
        return _on_grid(right + self.string_gap() + r.cont_w / 2 + r.cont_act_enc)

    def bay_start(self, right: float) -> int:
        x = right + self.r.m1_space + self.r.mx_space
        return math.ceil(round(x / self.f.m2_pitch - 0.5, 6))

    def finish_width(self, last_col: int):
        self.width = self.f.snap_width(self.f.m2_track_x(last_col) + self.f.m2_pitch / 2)

    def res_y(self) -> float:
        """Resistor outlines start where their heads' Metal1 clears the rail below by the kit's
        wide-metal spacing (the rail is wider than the space table's width)."""
        return round(self.f.free_bands()[2][0] + self.r.m1_wide_space - self.r.m1_space, 4)

    def place_loads(self, contact_xs: dict, lane: dict):
        """Each chain ends on a contact column of its own net (so its Metal2 column can only
        merge with its own net) and extends east from there, chains side by side."""
        p = self.res_pitch
        placed, x_free = [], p / 2
        for out, segs in self.chains:
            n = len(segs)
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
        for out, segs in self.chains:
            n = len(segs)
            x, y, _ = heads[(out, 0, "top")]
            self.rect("Metal1", "VDD", x - r.m1_pad / 2, y, x + r.m1_pad / 2, self.band_rail_y(3))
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
        return _on_grid(self.spec.res_w * 1e6 + 2 * self.sal_over() + sal.min_space)

    def sal_over(self) -> float:
        """How far SalBlock (the widest layer of a drawn resistor) extends beside its poly."""
        lay = self.ly.fab.layout_primitive(self._prim("Rppd" if self.spec.load == "rppd" else "Rsil"),
                                           width=self.spec.res_w * 1e6, length=1.0)
        poly = lay.bounds(mask=self._prim("GatPoly").mask)
        outer = lay.bounds()
        return round(max(poly.left - outer.left, outer.right - poly.right), 4)


class CmlBufX1(CmlSlice):
    name = "cml_buf_x1"
    pins = ("A_P", "A_N", "Z_P", "Z_N", "VBIAS")

    def __init__(self, spec, sized):
        super().__init__(spec, sized)
        self.mt = self.tail_string(0)
        self.mp = self.pair_string("MP", "Z_N", "Z_P", "TAIL", "A_P", "A_N", 1)
        self.strings = [self.mt, self.mp]
        self.resistors = self.loads()

    def create_layout(self):
        f = self.f
        bias = round(f.bias_y / f.m3_pitch)
        x0 = self.string_gap()
        # place_tail: strap on the bias track
        self.place_string_on_pad_track(self.mt, x0, bias)
        t_tail = self.contact_lane_base(self.mt)
        # place_pairs: gate pads on the first free track of band 1
        pad = self.pad_track_for_band(1)
        self.place_string_on_pad_track(self.mp, x0, pad)
        base = self.contact_lane_base(self.mp)
        free = [t for t in range(base, base + 6) if not any(abs(f.m3_track_y(t) - y) < 1e-6 for y, _ in f.rail_ys())]
        gl = [t for t in range(pad, 0, -1) if not any(abs(f.m3_track_y(t) - y) < 1e-6 for y, _ in f.rail_ys())]
        table = {("VBIAS", None): bias, ("TAIL", "MT"): t_tail,
                 ("A_P", None): gl[0], ("A_N", None): gl[1],
                 ("Z_N", None): free[0], ("Z_P", None): free[1], ("TAIL", "MP"): free[2]}
        lane_of = self.lane_map(table)
        self.route_string(self.mt, lane_of)
        self.route_string(self.mp, lane_of)
        # place_loads: above the pair, each ending on a contact column of its output
        lanes = {"Z_N": table[("Z_N", None)], "Z_P": table[("Z_P", None)]}
        placed = self.place_loads(self.output_xs(self.mp), lanes)
        self.route_loads(placed, lanes)
        # route_bay: pins and the tail link, east of everything
        right = max(self.string_right(self.mp), self.mt.strap_x + self.r.m1_pad / 2, self.res_right)
        k = self.bay_start(right)
        cols = [("TAIL", [t_tail, table[("TAIL", "MP")]], False),
                ("A_P", [gl[0]], True), ("A_N", [gl[1]], True),
                ("Z_P", [free[1]], True), ("Z_N", [free[0]], True)]
        for i, (net, tracks, pin) in enumerate(cols):
            self.bay_column(net, k + i, tracks, pin=pin)
        self.finish_width(k + len(cols) - 1)
        self.lane("VBIAS", bias, 0.0, self.width)
        self.draw_tap(0.0)


def _is_rail_track(f, t):
    return any(abs(f.m3_track_y(t) - y) < 1e-6 for y, _ in f.rail_ys())


def free_tracks(f, start: int, n: int, step: int = 1, taken=()):
    """n Metal3 tracks from start (up for step=1, down for step=-1), skipping rail and taken ones."""
    out, t = [], start
    while len(out) < n:
        if t < 1 or t > round(f.height / f.m3_pitch) - 1:
            raise LayoutError(f"out of Metal3 tracks from {start} (need {n})")
        if not _is_rail_track(f, t) and t not in taken and t != round(f.bias_y / f.m3_pitch):
            out.append(t)
        t += step
    return out


class CmlSel2(CmlSlice):
    """Series-gated 2:1 selector: D0/D1 pairs (band 1) over the select pair and the tail (band 0)."""
    name = "cml_sel2"
    pins = ("D0_P", "D0_N", "D1_P", "D1_N", "S_P", "S_N", "Z_P", "Z_N", "VBIAS")

    def __init__(self, spec, sized):
        super().__init__(spec, sized)
        self.mt = self.tail_string(0)
        self.ms = self.pair_string("MS", "T0", "T1", "TAIL", "S_N", "S_P", 0)
        self.m0 = self.pair_string("M0", "Z_N", "Z_P", "T0", "D0_P", "D0_N", 1)
        self.m1 = self.pair_string("M1", "Z_N", "Z_P", "T1", "D1_P", "D1_N", 1)
        self.strings = [self.mt, self.ms, self.m0, self.m1]
        self.resistors = self.loads()

    def create_layout(self):
        f = self.f
        bias = round(f.bias_y / f.m3_pitch)
        x0 = self.string_gap()
        # place_tail and place_select (band 0): tail strap on the bias track, select pads just above
        self.place_string_on_pad_track(self.mt, x0, bias)
        sel_pad = free_tracks(f, self.pad_track_for_band(0, bias + 1), 1)[0]
        self.place_string_on_pad_track(self.ms, self.next_x(self.mt), sel_pad)
        s_lanes = [sel_pad] + free_tracks(f, sel_pad - 1, 1, -1)
        base0 = max(self.contact_lane_base(self.mt), self.contact_lane_base(self.ms))
        tail_t, t0_lo, t1_lo = free_tracks(f, base0, 3)
        # place_data (band 1): pads high enough for four gate lanes above band 0's lanes
        d_lanes = free_tracks(f, t1_lo + 1, 4)
        d_pad = max(d_lanes[-1], self.pad_track_for_band(1))
        d_lanes = d_lanes if d_pad == d_lanes[-1] else free_tracks(f, d_pad, 4, -1)[::-1]
        self.place_string_on_pad_track(self.m0, x0, d_pad)
        self.place_string_on_pad_track(self.m1, self.next_x(self.m0), d_pad)
        base1 = max(self.contact_lane_base(self.m0), self.contact_lane_base(self.m1))
        zn_t, zp_t, t0_hi, t1_hi = free_tracks(f, base1, 4)
        table = {("VBIAS", None): bias, ("TAIL", None): tail_t,
                 ("S_N", None): s_lanes[0], ("S_P", None): s_lanes[1],
                 ("T0", "MS"): t0_lo, ("T1", "MS"): t1_lo,
                 ("D0_P", None): d_lanes[0], ("D0_N", None): d_lanes[1],
                 ("D1_P", None): d_lanes[2], ("D1_N", None): d_lanes[3],
                 ("Z_N", None): zn_t, ("Z_P", None): zp_t,
                 ("T0", "M0"): t0_hi, ("T1", "M1"): t1_hi}
        lane_of = self.lane_map(table)
        for s in self.strings:
            self.route_string(s, lane_of)
        # place_loads (band 2), each ending on a D-pair contact column of its output
        lanes = {"Z_N": zn_t, "Z_P": zp_t}
        xs = self.output_xs(self.m0)
        for n, v in self.output_xs(self.m1).items():
            xs[n] = sorted(xs[n] + v)
        placed = self.place_loads(xs, lanes)
        self.route_loads(placed, lanes)
        # route_bay: the T0/T1 links between the levels, then the pins
        right = max(self.string_right(self.m1), self.string_right(self.ms),
                    self.mt.strap_x + self.r.m1_pad / 2, self.res_right)
        k = self.bay_start(right)
        cols = [("T0", [t0_lo, t0_hi], False), ("T1", [t1_lo, t1_hi], False),
                ("S_P", [s_lanes[1]], True), ("S_N", [s_lanes[0]], True),
                ("D0_P", [d_lanes[0]], True), ("D0_N", [d_lanes[1]], True),
                ("D1_P", [d_lanes[2]], True), ("D1_N", [d_lanes[3]], True),
                ("Z_P", [zp_t], True), ("Z_N", [zn_t], True)]
        for i, (net, tracks, pin) in enumerate(cols):
            self.bay_column(net, k + i, tracks, pin=pin)
        self.finish_width(k + len(cols) - 1)
        self.lane("VBIAS", bias, 0.0, self.width)
        self.draw_tap(0.0)


def max_load_length(load: str, w_um: float) -> float:
    """Longest resistor segment [um] the resistor band holds: the band between the inner VSS
    rail and the top VDD rail, less the resistor's own heads and outline, less Metal1 spacing
    of a head that is not tied to the top rail."""
    ihp = kit.tech()
    prim = ihp.tech.primitives["Rppd" if load == "rppd" else "Rsil"]
    lay = ihp.layoutfab.layout_primitive(prim, width=w_um, length=1.0)
    over = lay.bounds().top - lay.bounds().bottom - 1.0
    lo, hi = frame().free_bands()[2]
    r = rules()
    return round(hi - lo - r.m1_wide_space - over, 4)


CLASSES = {"cml_buf_x1": CmlBufX1, "cml_sel2": CmlSel2}


def generate(cell: str, spec: SliceSpec, sized: dict) -> CmlSlice:
    """Build the slice with the spec's finger counts; a finger too wide for its band raises
    LayoutError naming the string (raise pair_nf or tail_nf in the spec)."""
    if cell not in CLASSES:
        raise LayoutError(f"unknown cell '{cell}': one of {sorted(CLASSES)}")
    c = CLASSES[cell](spec, sized)
    c.build()
    return c
