"""Current-mode slices: cml_buf_x1 (one pair over a tail) and cml_sel2 (series-gated selector).

Each class declares its topology from the spec (create_netlist via SliceLayout) and places it
in named steps: place_tail, place_pairs, place_loads, route_bay. Vertical positions come from the
frame's Metal3 tracks and the kit's rules; nothing is placed at a literal coordinate.
"""
from __future__ import annotations

import math

from .. import kit
from ..frame import frame, kit_edge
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

    LOAD_HEAD = "VDD"              # the output loads' top node (VLS in a level-shifting buffer)
    EXTRA_NAMES = ("RC", "RD")     # names of the further chains from VDD

    def __init__(self, spec: SliceSpec, sized: dict):
        super().__init__()
        self.spec = spec
        self.res_l = round(sized["res_l"] * 1e6, 4)
        self.res_n = sized["res_segments"]
        self.res_l_p = round(sized.get("res_l_p", sized["res_l"]) * 1e6, 4)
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
        return MosString("MT", contacts, ["VBIAS"] * nf, wf, sp.tail_l * 1e6, band,
                         gate_mode="strap", rail_nets=("VSS",))

    def pair_string(self, name, out_a, out_b, mid, g_a, g_b, band, size="pair"):
        sp = self.spec
        w, l, nf = sp.size(size)
        c, g = pair_pattern(nf, out_a, out_b, mid, g_a, g_b)
        return MosString(name, c, g, sp.finger_w(size), l * 1e6, band)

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
                segs.append(Res(name, top, bot, kind, round(sp.res_w * 1e6, 4), length, band=2))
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
        return _on_grid(self.spec.res_w * 1e6 + 2 * self.sal_over() + sal.min_space)

    def res_edge_x(self) -> float:
        """Nearest centre x of a load to a side edge: its pSD outline a pSD space clear of the
        pSD a kit cell beside the slice draws past its own edge (frame.kit_edge)."""
        lay = self.ly.fab.layout_primitive(self._prim("Rppd" if self.spec.load == "rppd" else "Rsil"),
                                           width=self.spec.res_w * 1e6, length=1.0)
        psd = self._prim("pSD")
        return _on_grid(kit_edge().psd_x + psd.min_space + lay.bounds(mask=psd.mask).right)

    def sal_over(self) -> float:
        """How far SalBlock (the widest layer of a drawn resistor) extends beside its poly."""
        lay = self.ly.fab.layout_primitive(self._prim("Rppd" if self.spec.load == "rppd" else "Rsil"),
                                           width=self.spec.res_w * 1e6, length=1.0)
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


class CmlStack(CmlSlice):
    """A current-mode slice as a stack of bands, declared topologically:

    band 0: the tail string (gate strap on the bias track, sources on the VSS rail) and the
            lower-level strings beside it (gate pads on the first track above the bias track);
    band 1: the upper-level strings;
    band 2: the loads (if the cell has loads).

    Lanes are allocated bottom-up: lower gates below band 0, band 0 contacts, band 1 gates,
    band 1 contacts; every net with more than one lane, and every pin, gets one Metal2 column
    in the east bay. Subclasses set name, pins, NETS (internal name -> pin/net name) and build
    their strings in declare()."""

    NETS: dict = {}
    OUTPUTS = ("Z_N", "Z_P")       # internal names of the loaded outputs (RA, RB)
    HAS_LOADS = True

    def __init__(self, spec, sized):
        super().__init__(spec, sized)
        self.mt = None
        self.extra_loads = self.extra_chains(sized)
        self.declare()
        if self.HAS_LOADS:
            self.resistors = self.loads([self.N(n) for n in self.OUTPUTS], self.extra_loads)

    def extra_chains(self, sized) -> list:
        """Further load chains from VDD (net, segments, segment length um); none by default."""
        return []

    def N(self, n: str) -> str:
        return self.NETS.get(n, n)

    def declare(self):  # pragma: no cover - subclasses
        raise NotImplementedError

    def pair(self, name, out_a, out_b, mid, g_a, g_b, band, size="pair"):
        N = self.N
        return self.pair_string(name, N(out_a), N(out_b), N(mid), N(g_a), N(g_b), band, size)

    def create_layout(self):
        f = self.f
        bias = round(f.bias_y / f.m3_pitch)
        x0 = self.first_x()
        band0 = [s for s in self.strings if s.band == 0]
        band1 = [s for s in self.strings if s.band == 1]
        table = {("VBIAS", "g"): bias}
        # place_lower (band 0): tail(s) with a strap on the bias track, then pad strings
        x, lower = x0, []
        for s in band0:
            if s.gate_mode == "strap":
                self.place_string_on_pad_track(s, x, bias)
                x = self.next_x(s)
            else:
                lower.append(s)
        g0 = _apart(_unique(g for s in lower for g in s.gates))
        if lower:
            pad0 = free_tracks(f, self.pad_track_for_band(0, bias + 1), 1)[0]
            for s in lower:
                self.place_string_on_pad_track(s, x, pad0)
                x = self.next_x(s)
            for net, t in zip(g0, [pad0] + free_tracks(f, pad0 - 1, len(g0) - 1, -1)):
                table[(net, "g")] = t
        c0 = _apart(_unique(c for s in band0 for c in s.contacts if c not in s.rail_nets))
        t0 = free_tracks(f, max(self.contact_lane_base(s) for s in band0), len(c0))
        for net, t in zip(c0, t0):
            for s in band0:
                table[(net, s.name, "c")] = t
        # place_upper (band 1): gate lanes above band 0's, pads on the highest of them
        g1 = _apart(_unique(g for s in band1 for g in s.gates))
        # one track between band 0's contact lanes and band 1's gate lanes: their Metal2 stubs
        # run towards each other and may share a column
        g1t = free_tracks(f, t0[-1] + 2, len(g1))
        pad1 = max(g1t[-1], self.pad_track_for_band(1))
        if pad1 != g1t[-1]:
            g1t = free_tracks(f, pad1, len(g1), -1)[::-1]
        for net, t in zip(g1, g1t):
            table[(net, "g")] = t
        x = x0
        for s in band1:
            self.place_string_on_pad_track(s, x, pad1)
            x = self.next_x(s)
        outs = [self.N(n) for n in self.OUTPUTS]
        c1 = _apart(_unique([n for n in outs if any(n in s.contacts for s in band1)] +
                            [c for s in band1 for c in s.contacts if c not in s.rail_nets]))
        t1 = free_tracks(f, max(self.contact_lane_base(s) for s in band1), len(c1))
        for net, t in zip(c1, t1):
            for s in band1:
                table[(net, s.name, "c")] = t
            table[(net, "c")] = t
        lane_of = self.lane_map(table)
        for s in self.strings:
            self.route_string(s, lane_of)
        # place_loads (band 2): each chain ends on an upper-string contact column of its output
        right = max(max(self.string_right(s) for s in self.strings),
                    max((s.strap_x + self.r.m1_pad / 2 for s in self.strings if getattr(s, "strap_x", None)),
                        default=0.0))
        if self.HAS_LOADS:
            lanes = {n: table[(n, "c")] for n in outs}
            xs = self.output_xs(band1, outs)
            for net, _, _ in self.extra_loads:
                # a chain east of the output loads, ending on a lane of its own on the first
                # free track above everything; route_bay joins it to the net's other lanes. The
                # loads' head (VLS) leaves one track free below it: the heads' Metal2 columns
                # come down to it while the output columns below run up to theirs
                gap = 2 if net == self.LOAD_HEAD else 1
                lanes[net] = free_tracks(f, max(self.m3) + gap, 1, taken=set(self.m3))[0]
                xs[net] = None
            placed = self.place_loads(xs, lanes)
            self.route_loads(placed, lanes)
            right = max(right, self.res_right)
        self.route_bay(self.bay_start(right))
        self.lane("VBIAS", bias, 0.0, self.width)
        self.draw_tap(0.0)

    def route_bay(self, k: int):
        """One Metal2 column per net that needs one: every pin (all its lanes) and every net
        with lanes on more than one track (a link); VDD/VSS lanes drop to their rail."""
        by_net: dict[str, list] = {}
        for t, (_, _, net) in sorted(self.m3.items()):
            if net != "VBIAS":
                by_net.setdefault(net, []).append(t)
        order = sorted(n for n in by_net if n not in self.pins and n not in ("VDD", "VSS") and len(by_net[n]) > 1)
        order += [n for n in ("VDD", "VSS") if n in by_net]
        order += [p for p in self.pins if p in by_net]
        for i, net in enumerate(order):
            rail = None
            if net in ("VDD", "VSS"):
                ys = [y for y, n in self.f.rail_ys() if n == net]
                lo = min(self.f.m3_track_y(t) for t in by_net[net])
                rail = min(ys, key=lambda y: abs(y - lo))
            self.bay_column(net, k + i, by_net[net], rail=rail, pin=net in self.pins)
        self.finish_width(k + len(order) - 1)


class CmlBuf(CmlStack):
    """Buffer: one pair over the tail. Z = A."""
    name = "cml_buf_x1"
    pins = ("A_P", "A_N", "Z_P", "Z_N", "VBIAS")

    def declare(self):
        self.mt = self.tail_string(0)
        self.strings = [self.mt, self.pair("MP", "Z_N", "Z_P", "TAIL", "A_P", "A_N", 1)]


class CmlBufLs(CmlBuf):
    """Level-shifting buffer: the buffer's pair and tail, its two loads hanging from VLS, one
    shift resistor RS (the whole tail current) below VDD: both output levels sit out_shift
    lower. Z = A."""
    name = "cml_buf_ls"
    LOAD_HEAD = "VLS"
    EXTRA_NAMES = ("RS",)

    def extra_chains(self, sized) -> list:
        b = sized["budget"]
        return [("VLS", b["shift_segments"], round(b["shift_l"] * 1e6, 4))]


class CmlBufLs1(CmlBufLs):
    name = "cml_buf_ls1"


class CmlBufLs2(CmlBufLs):
    name = "cml_buf_ls2"


class CmlBufX2(CmlBuf):
    """Twice the current, twice the devices, half the load: twice the drive at the same swing."""
    name = "cml_buf_x2"


class CmlSel2(CmlStack):
    """Series-gated 2:1 selector: D0/D1 pairs (band 1) over the select pair and the tail (band 0).
    Z = S ? D1 : D0."""
    name = "cml_sel2"
    pins = ("D0_P", "D0_N", "D1_P", "D1_N", "S_P", "S_N", "Z_P", "Z_N", "VBIAS")

    HOLD = "pair"      # size class of the D0 pair (the latch's hold pair)

    def declare(self):
        self.mt = self.tail_string(0)
        self.strings = [self.mt,
                        self.pair("MS", "T0", "T1", "TAIL", "S_N", "S_P", 0),
                        self.pair("M0", "Z_N", "Z_P", "T0", "D0_P", "D0_N", 1, self.HOLD),
                        self.pair("M1", "Z_N", "Z_P", "T1", "D1_P", "D1_N", 1)]


class CmlXor2(CmlSel2):
    """XOR: the selector with D0 = A and D1 = not A (pair gates crossed), S = B. Z = A ^ B."""
    name = "cml_xor2"
    pins = ("A_P", "A_N", "B_P", "B_N", "Z_P", "Z_N", "VBIAS")
    NETS = {"D0_P": "A_P", "D0_N": "A_N", "D1_P": "A_N", "D1_N": "A_P", "S_P": "B_P", "S_N": "B_N"}


class CmlLatch(CmlSel2):
    """Latch: track pair (D) and hold pair (cross-coupled on Q) over the clock pair.
    Q follows D while CLK is high and holds while CLK is low."""
    name = "cml_latch"
    pins = ("D_P", "D_N", "CLK_P", "CLK_N", "Q_P", "Q_N", "VBIAS")
    NETS = {"D1_P": "D_P", "D1_N": "D_N", "D0_P": "Q_P", "D0_N": "Q_N",
            "S_P": "CLK_P", "S_N": "CLK_N", "Z_P": "Q_P", "Z_N": "Q_N"}
    HOLD = "hold"


class CmlAnd2(CmlStack):
    """AND: the A pair on the B_P branch of the lower B pair; B_N's branch pulls Z_P directly.
    Z = A & B."""
    name = "cml_and2"
    pins = ("A_P", "A_N", "B_P", "B_N", "Z_P", "Z_N", "VBIAS")

    def declare(self):
        self.mt = self.tail_string(0)
        self.strings = [self.mt,
                        self.pair("MB", "T", "Z_P", "TAIL", "B_P", "B_N", 0),
                        self.pair("MA", "Z_N", "Z_P", "T", "A_P", "A_N", 1)]


class CmlCmos2Cml(CmlStack):
    """CMOS to CML: the CMOS input A against the reference VREF over the tail (band 1); VREF is
    the node of a reference branch, an rppd chain RC from VDD over the sink MR from the bias
    track (band 0, beside the tail). Z = A."""
    name = "cmos2cml"
    pins = ("A", "Z_P", "Z_N", "VBIAS")

    def extra_chains(self, sized):
        b = sized["budget"]
        return [("VREF", b["ref_segments"], round(b["ref_l"] * 1e6, 4))]

    def declare(self):
        sp = self.spec
        self.mt = self.tail_string(0)
        w, l, nf = sp.size("ref")
        mr = MosString("MR", ["VSS" if i % 2 == 0 else "VREF" for i in range(nf + 1)], ["VBIAS"] * nf,
                       round(w * 1e6 / nf, 4), l * 1e6, 0, gate_mode="strap", rail_nets=("VSS",))
        self.strings = [self.mt, mr, self.pair("MP", "Z_N", "Z_P", "TAIL", "A", "VREF", 1)]


class CmlSf(CmlStack):
    """Source follower pair: each input drives a follower (drain VDD) whose source is the output,
    pulled down by a current source from the bias track. Z = A, one Vgs lower."""
    name = "cml_sf"
    pins = ("A_P", "A_N", "Z_P", "Z_N", "VBIAS")
    HAS_LOADS = False

    def declare(self):
        sp = self.spec
        nf = sp.tail_nf
        cs = ["VSS" if i % 2 == 0 else ("Z_P" if i < nf else "Z_N") for i in range(2 * nf + 1)]
        self.mt = MosString("MI", cs, ["VBIAS"] * (2 * nf), sp.finger_w("tail"), sp.tail_l * 1e6, 0,
                            gate_mode="strap", rail_nets=("VSS",))
        self.strings = [self.mt, self.pair("MF", "Z_P", "Z_N", "VDD", "A_P", "A_N", 1)]
        self.strings += self.peaking()

    def peaking(self):
        return []


class CmlSfCp(CmlSf):
    """Source follower with capacitive peaking: a MOS capacitor (sg13_lv_nmos, source and drain
    on the output, gate on the input) across each follower's gate and source."""
    name = "cml_sf_cp"

    def peaking(self):
        sp = self.spec
        w, l, nf = sp.size("cap")
        out = []
        for side in ("P", "N"):
            out.append(MosString(f"MC{side}", [f"Z_{side}"] * (nf + 1), [f"A_{side}"] * nf,
                                 sp.finger_w("cap"), l * 1e6, 1))
        return out


class CmlTailMirror(CmlSlice):
    """The library's bias: a reference current into IREF flows through the diode MREF (the
    tails' own finger width, length and density: 20 x 1.5/0.2 um per 150 uA); its gate node
    reaches the Metal3 bias track through the rppd RF, and the MOS capacitor MC holds the track
    (RF and MC low-pass the bias every slice's tail takes from the track). Steps: place_cap
    (MC, strap on the bias track), place_diode (MREF, strap one track up), place_filter (RF in
    the top band, east of the strings), route_bay (the IREF pin column)."""
    name = "cml_tail_mirror"
    pins = ("IREF", "VBIAS")
    

    def __init__(self, spec, sized):
        super().__init__(spec, sized)
        sp = self.spec
        nf, wf = sp.tail_nf, sp.finger_w("tail")
        self.md = MosString("MREF", ["VSS" if i % 2 == 0 else "IREF" for i in range(nf + 1)],
                            ["IREF"] * nf, wf, sp.tail_l * 1e6, 0, gate_mode="strap", rail_nets=("VSS",))
        cw, cl, cnf = sp.size("cap")
        self.mc = MosString("MC", ["VSS"] * (cnf + 1), ["VBIAS"] * cnf, round(cw * 1e6 / cnf, 4), cl * 1e6, 0,
                            gate_mode="strap", rail_nets=("VSS",))
        self.strings = [self.mc, self.md]
        n, l = sized["filter_segments"], sized["filter_l"]
        nodes = ["IREF"] + [f"RF_{i}" for i in range(1, n)] + ["VBIAS"]
        kind = "Rppd" if sp.load == "rppd" else "Rsil"
        self.resistors = [Res("RF" if n == 1 else f"RF{i + 1}",
                              *((nodes[i], nodes[i + 1]) if i % 2 == 0 else (nodes[i + 1], nodes[i])),
                              kind, round(sp.res_w * 1e6, 4), round(l * 1e6, 4), band=2) for i in range(n)]

    def create_layout(self):
        f, r = self.f, self.r
        bias = round(f.bias_y / f.m3_pitch)
        # place_cap, place_diode: MC's strap on the bias track, MREF's one free track up
        # (each string routed as soon as it is placed: the next one clears its gate strap)
        table = {("VBIAS", "g"): bias}
        lane_of = self.lane_map(table)
        self.place_string_on_pad_track(self.mc, self.first_x(), bias)
        self.route_string(self.mc, lane_of)
        pad = free_tracks(f, bias + 1, 1)[0]
        self.place_string_on_pad_track(self.md, self.next_x(self.mc), pad)
        c = free_tracks(f, max(self.contact_lane_base(self.md), pad + 1), 1)[0]
        table.update({("IREF", "g"): pad, ("IREF", "c"): c})
        self.route_string(self.md, lane_of)
        right = max(self.string_right(self.md), self.md.strap_x + r.m1_pad / 2)
        # place_filter: the chain east of the strings in the top band, IREF end on the IREF
        # lane (a column down), VBIAS end down to the bias track (the gate node's only link)
        p = self.res_pitch
        x0 = _on_grid(right + r.m1_space + p / 2)
        m1 = self._prim("Metal1")
        heads = []
        for i, rr in enumerate(self.resistors):
            lay = self.place_resistor(rr, round(x0 + i * p, 4), self.res_y())
            hd = {}
            for net in (rr.net_top, rr.net_bottom):
                b = lay.bounds(mask=m1.mask, net=self.nets[net])
                yc = (b.bottom + b.top) / 2
                self.rect("Metal1", net, rr.x - r.m1_pad / 2, yc - r.m1_pad / 2, rr.x + r.m1_pad / 2, yc + r.m1_pad / 2)
                hd[net] = (rr.x, yc)
            heads.append(hd)
        for i in range(len(self.resistors) - 1):
            net = f"RF_{i + 1}"
            (xa, ya), (xb, yb) = heads[i][net], heads[i + 1][net]
            self.rect("Metal1", net, xa - r.m1_pad / 2, ya - r.m1_pad / 2, xb + r.m1_pad / 2, ya + r.m1_pad / 2)
        for net, hd in (("IREF", heads[0]), ("VBIAS", heads[-1])):
            xh, yh = hd[net]
            t = bias if net == "VBIAS" else c
            self.via(1, net, xh, yh)
            self.column(net, xh, yh, f.m3_track_y(t))
            self.via(2, net, xh, f.m3_track_y(t))
            self.lane(net, t, xh, xh)
        self.filter_x = heads[-1]["VBIAS"][0]
        right = x0 + (len(self.resistors) - 1) * p + p / 2
        # route_bay: the IREF pin column joins its lanes
        k = self.bay_start(right)
        self.bay_column("IREF", k, [pad, c], pin=True)
        self.finish_width(k)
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


CLASSES = {c.name: c for c in (CmlBuf, CmlBufX2, CmlBufLs1, CmlBufLs2, CmlSel2, CmlXor2, CmlLatch, CmlAnd2, CmlSf, CmlSfCp,
                                CmlTailMirror, CmlCmos2Cml)}


def generate(cell: str, spec: SliceSpec, sized: dict) -> CmlSlice:
    """Build the slice with the spec's finger counts; a finger too wide for its band raises
    LayoutError naming the string (raise pair_nf or tail_nf in the spec)."""
    from .row import CmlDff
    classes = {**CLASSES, CmlDff.name: CmlDff}
    if cell not in classes:
        raise LayoutError(f"unknown cell '{cell}': one of {sorted(classes)}")
    c = classes[cell](spec, sized)
    c.build()
    return c
