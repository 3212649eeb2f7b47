"""Support slices without logic: cml_filler (no devices), cml_decap (MOS supply decoupling) and
cml_term50 (a 50-ohm rppd termination from each rail of a differential line to VDD).

All three share the slice frame: three kit rows (11.34 um), Metal1 rails as draw_rails draws
them, and the VBIAS Metal3 bias track from edge to edge so abutted slices pass the bias on.
Every size below is read from PDKMaster's rule values or the kit's resistor model; the only
choices are counts and the few stated targets (finger length, fingers per band, resistor
width), each named and explained where it is set.
"""
from __future__ import annotations

import math

from .. import kit, sizing
from ..frame import kit_edge
from ..layout import SliceLayout, MosString, Res, LayoutError, _on_grid
from ..spec import DecapSpec, TermSpec, um


class SupportSlice(SliceLayout):
    """Shared by the support slices: the bias track and the horizontal margins."""

    @property
    def bias_track(self) -> int:
        return round(self.f.bias_y / self.f.m3_pitch)

    def draw_bias(self):
        """The VBIAS track, edge to edge (draw_lanes ends it exactly on the slice edges)."""
        self.lane("VBIAS", self.bias_track, 0.0, self.width)

    def edge_gap(self) -> float:
        """Active (and gate-pad Metal1) margin from the slice edge, the same the current-mode
        slices keep (CmlSlice.string_gap less the contact half-width): a neighbour's tie or
        string sits at least a full Activ space away."""
        r = self.r
        return _on_grid(max(r.act_space, r.m1_space + r.m1_pad - r.cont_w))


# ------------------------------------------------------------------------------ filler
class CmlFiller(SupportSlice):
    """No devices: rails and the bias track only. Width: the fewest whole sites whose bias
    segment alone meets Metal3's minimum area (and the rails Metal1's), and which keep the
    NWells of kit cells on both sides a NWell space apart."""

    def create_layout(self):
        p = self._prim
        m3, m1 = p("Metal3"), p("Metal1")
        # and wide enough that the NWell a kit cell (or tap) on each side draws past its own
        # edge (kit_edge) keeps the NWell space across the filler: a filler draws no well (an
        # untied one would need the far larger space between wells of different nets)
        nw = p("NWell")
        w_min = max(self.f.site_w, m3.min_area / m3.min_width, m1.min_area / self.f.rail_w,
                    2 * kit_edge().nw_x + nw.min_space)
        self.width = self.f.snap_width(w_min)
        self.draw_bias()


# ------------------------------------------------------------------------------ decap
class CmlDecap(SupportSlice):
    """sg13_lv_nmos MOS capacitors between VDD (gate) and VSS (source, drain, bulk) in the
    bands whose lower rail is VSS (0 and 2). Source/drain contacts drop straight to the VSS
    rail in Metal1; the gates leave the active northwards into one poly strap per band whose
    contacts sit on the lower edge of the VDD rail above (no Metal2/3 at all). A substrate tie
    runs along the bottom VSS rail.

    Finger length L_CAP = 1 um: 72 % of the string pitch is gate (contact + two contact-gate
    spaces is 0.38 um of the pitch) while the channel's series resistance stays small (~7 ohm
    over all fingers at typ: an RC corner far above the logic's rates). nf fingers per band
    (spec.DecapSpec)."""

    def __init__(self, spec: DecapSpec):
        super().__init__()
        self.spec = spec
        self.cont_m1_enc = self._prim("Cont").min_top_enclosure[0].max()
        self.strings = [MosString(f"MC{b}", ["VSS"] * (spec.nf + 1), ["VDD"] * spec.nf,
                                  self.finger_w(b), um(spec.l_cap), b) for b in spec.bands]

    # ---- vertical geometry, all from the rules
    def gate_cont_y(self, band: int) -> float:
        """Gate-strap contacts centred on the lower edge of the band's upper (VDD) rail, or
        lower, so that the strap's poly stays half a poly space from the row edge (a flipped
        row above mirrors its own strap across that edge)."""
        r = self.r
        pad = r.cont_w + 2 * r.cont_poly_enc
        y = (band + 1) * self.f.row_h - max(self.f.rail_w / 2, r.poly_space / 2 + pad / 2)
        if band + 1 == len(self.f.rail_ys()) - 1:       # the top rail: a kit cell above ties there
            y = min(y, self.cont_top() - r.cont_w / 2)
        return _on_grid(y, up=False)

    def act_top(self, band: int) -> float:
        r = self.r
        yc = self.gate_cont_y(band)
        lim = min(yc - r.cont_w / 2 - r.cont_poly_enc - r.poly_ext,        # gate extension into the strap
                  yc - r.cont_w / 2 - r.cont_act_space,                    # strap contact to active
                  # strap Metal1 (joined to the wide rail) to the source/drain Metal1 below it
                  yc - r.cont_w / 2 - self.cont_m1_enc - r.m1_wide_space + r.cont_act_enc - self.cont_m1_enc,
                  self.nplus_top())
        return _on_grid(lim, up=False)

    def act_bottom(self, band: int) -> float:
        r = self.r
        if band == 0:
            # above the substrate tie: its pSD top (draw_tap's active, enclosed by pSD by the
            # Activ implant rule), then the gate-pSD space
            enc = self._prim("Activ").min_implant_enclosure[0].max()
            tap_top = r.psd_enc_same + r.cont_w + 2 * r.cont_act_enc + enc
            return _on_grid(tap_top + max(r.gate_impl_space, r.act_impl_space))
        lo, _ = self.f.free_bands()[band]
        return _on_grid(lo + r.poly_ext)      # the gate's poly end stays inside the band

    def finger_w(self, band: int) -> float:
        return round(self.act_top(band) - self.act_bottom(band), 4)

    # ---- layout
    def create_layout(self):
        r, p = self.r, self._prim
        x0 = _on_grid(max(self.edge_gap(), self.edge_margin()) + r.cont_w / 2 + r.cont_act_enc)
        right = 0.0
        for s in self.strings:
            self.place_string(s, x0, self.act_bottom(s.band))
            self.route_caps(s)
            right = max(right, self.string_right(s))
        self.width = self.f.snap_width(right + max(self.edge_gap(), self.edge_margin()))
        self.draw_tap(0.0)
        self.join_rails()
        self.draw_bias()

    def join_rails(self):
        """The two bands' capacitors sit on different rails of the same supply (VSS at the
        bottom and middle, VDD in the middle and at the top): one Metal2 column per supply
        joins its rails through Via1, so the slice is one VDD and one VSS net by itself, not
        only once a power grid is drawn over it. The VSS column stands on the first
        source/drain strip of the strings, the VDD column on their first gate, so each Via1's
        Metal1 pad lands on Metal1 of its own net (no notch beside it). On the edge rails the
        Via1 moves inwards until its Metal2 stays half a Metal2 space inside the slice."""
        r = self.r
        s = self.strings[0]
        inset = r.mx_space / 2 + r.v1_w / 2 + r.v1_top_enc_hi
        for net, x in (("VSS", self.contact_x(s, 0)), ("VDD", self.gate_x(s, 0))):
            ys = sorted({y for b in self.spec.bands for y in (self.band_rail_y(b), self.band_rail_y(b + 1))
                         if dict(self.f.rail_ys())[y] == net})
            ys = [_on_grid(min(max(y, inset), self.f.height - inset)) for y in ys]
            if any(abs(st.x0 - s.x0) > 1e-6 for st in self.strings):
                raise LayoutError(f"{self.name}: strings not aligned under the rail-join columns")
            for y in ys:
                self.via(1, net, x, y)
            self.column(net, x, min(ys), max(ys))

    def route_caps(self, s: MosString):
        r, p = self.r, self._prim
        rail = self.band_rail_y(s.band)
        for i, net in enumerate(s.contacts):          # source/drain: straight down to VSS
            x = self.contact_x(s, i)
            self.rect("Metal1", net, x - r.cont_w / 2, rail, x + r.cont_w / 2, s.y_act[1] - r.cont_act_enc)
        yc = self.gate_cont_y(s.band)
        pad = r.cont_w + 2 * r.cont_poly_enc
        xa = self.gate_x(s, 0) - s.l / 2
        xb = self.gate_x(s, len(s.gates) - 1) + s.l / 2
        for i in range(len(s.gates)):                 # gates north into the strap
            x = self.gate_x(s, i)
            self.rect("GatPoly", "VDD", x - s.l / 2, s.y_act[1], x + s.l / 2, yc)
            self.ly.add_wire(net=self.nets["VDD"], wire=p("Cont"), bottom=p("GatPoly"), x=x, y=yc)
        self.rect("GatPoly", "VDD", xa, yc - pad / 2, xb, yc + pad / 2)
        e = r.cont_w / 2 + self.cont_m1_enc
        self.rect("Metal1", "VDD", self.gate_x(s, 0) - e, yc - e, self.gate_x(s, len(s.gates) - 1) + e,
                  self.band_rail_y(s.band + 1))


# ------------------------------------------------------------------------------ term50
class CmlTerm50(SupportSlice):
    """Two rppd resistors, A_P->VDD and A_N->VDD, each R_TERM at typ (kit model, drawn
    geometry). Both sit side by side in band 2 (identical surroundings for the two rails):
    the upper head is tied to the top VDD rail in Metal1, the lower head carries a row of Via1
    to a Metal2 strap on the pin's full-height Metal2 column (a frame Metal2 track over the
    head). A substrate tie along the bottom rail gives the resistors' body terminal its VSS.

    spec.TermSpec says why its width."""

    def __init__(self, spec: TermSpec):
        super().__init__()
        self.R_TERM = spec.r_term
        self.RES_W = um(spec.res_w)
        self.res_l = um(sizing.res_length(spec.r_term, spec.res_w, "rppd"))
        prim = self._prim("Rppd")
        if self.res_l < prim.min_length - 1e-9:
            raise LayoutError(f"{self.name}: {self.res_l} um is below rppd's minimum length: narrow res_w")
        self.resistors = [Res("RP", "VDD", "A_P", "Rppd", self.RES_W, self.res_l, band=2),
                          Res("RN", "VDD", "A_N", "Rppd", self.RES_W, self.res_l, band=2)]

    def outline(self):
        """(SalBlock overhang beside the poly, head Metal1 bottom above the outline bottom)."""
        fab = kit.tech().layoutfab
        lay = fab.layout_primitive(self._prim("Rppd"), width=self.RES_W, length=self.res_l)
        poly = lay.bounds(mask=self._prim("GatPoly").mask)
        outer = lay.bounds()
        m1 = lay.bounds(mask=self._prim("Metal1").mask)
        return round(max(poly.left - outer.left, outer.right - poly.right), 4), round(m1.bottom - outer.bottom, 4)

    def create_layout(self):
        r, f, p = self.r, self.f, self._prim
        sal = p("SalBlock")
        over, head_off = self.outline()
        # the lower head's Metal1 (and its Via1 pads, as tall as the head) clears the VSS rail
        # below by the wide-metal space (the rail is wider than the space table's width)
        lo, _ = f.free_bands()[2]
        y_res = _on_grid(lo + r.m1_wide_space - head_off)
        pitch = _on_grid(self.RES_W + 2 * over + sal.min_space)
        psd = lay0 = kit.tech().layoutfab.layout_primitive(p("Rppd"), width=self.RES_W, length=self.res_l)
        psd_half = lay0.bounds(mask=p("pSD").mask).right
        xc0 = _on_grid(max(sal.min_space / 2 + over, self.psd_margin() + psd_half - self.RES_W / 2) + self.RES_W / 2)
        m1 = p("Metal1")
        self.pin_heads = {}               # pin -> its resistor head's Metal1 (l, b, r, t)
        for i, (rr, pin) in enumerate(zip(self.resistors, ("A_P", "A_N"))):
            x = round(xc0 + i * pitch, 4)
            lay = self.place_resistor(rr, x, y_res)
            top = lay.bounds(mask=m1.mask, net=self.nets["VDD"])
            bot = lay.bounds(mask=m1.mask, net=self.nets[pin])
            # upper head to the top VDD rail
            self.rect("Metal1", "VDD", top.left, top.bottom, top.right, self.band_rail_y(3))
            # lower head: the pin column on the Metal2 track nearest the head's centre
            k = round(x / f.m2_pitch - 0.5)
            xk = f.m2_track_x(k)
            if not (bot.left + r.mx_w < xk < bot.right - r.mx_w):
                raise LayoutError(f"{self.name}: Metal2 track {k} misses the {pin} head")
            self.bay_column(pin, k, [], pin=True)
            self.head_vias(pin, bot)
            self.pin_heads[pin] = (bot.left, bot.bottom, bot.right, bot.top)
        self.width = f.snap_width(xc0 + pitch + self.RES_W / 2 + over + sal.min_space / 2)
        self.draw_tap(0.0)
        self.draw_bias()

    def head_vias(self, net: str, head):
        """A row of Via1 along a resistor head (Metal1 enclosure: the rule's larger value along
        the row, the smaller one across the head) under one Metal2 strap."""
        from pdkmaster.technology import property_ as prp
        r = self.r
        yc = round((head.bottom + head.top) / 2, 4)
        if head.top - head.bottom < r.v1_w + 2 * r.v1_enc_lo - 1e-6:
            raise LayoutError(f"{self.name}: {net} head too short for a Via1")
        step = r.v1_w + self._prim("Via1").min_space
        x_lo = head.left + r.v1_enc_hi + r.v1_w / 2
        n = int(math.floor(round((head.right - r.v1_enc_hi - r.v1_w / 2 - x_lo) / step, 6))) + 1
        span = (n - 1) * step
        xs = [_on_grid(x_lo + ((head.right - head.left) - 2 * (r.v1_enc_hi + r.v1_w / 2) - span) / 2 + i * step)
              for i in range(n)]
        benc = prp.Enclosure((r.v1_enc_hi, r.v1_enc_lo))
        tenc = prp.Enclosure((r.v1_top_enc_hi, r.v1_top_enc_lo))
        for x in xs:
            self.ly.add_wire(net=self.nets[net], wire=self._prim("Via1"), x=x, y=yc, rows=1, columns=1,
                             bottom_enclosure=benc, top_enclosure=tenc)
        h = r.v1_w / 2 + r.v1_top_enc_hi
        self.rect("Metal2", net, xs[0] - r.v1_w / 2 - r.v1_top_enc_hi, yc - h,
                  xs[-1] + r.v1_w / 2 + r.v1_top_enc_hi, yc + h)
        self.via_xs = getattr(self, "via_xs", {})
        self.via_xs[net] = xs
