"""cml2cmos: CML differential input (A_P/A_N at the library's CML levels) to a full-swing CMOS
output Z, able to drive a kit standard-cell input (sg13g2_buf_1). Z = A.

Topology (hand CDL: cells/cml2cmos/cml2cmos.cdl)

    MT      tail, gate on the Metal3 bias track (the library's tail density)
    MA, MB  NMOS differential pair: MA (gate A_P) drains the diode node D, MB (gate A_N) the
            single-ended output OUT
    MD, MM  sg13_lv_pmos current mirror: MD diode-connected on D (the A_P side), MM sources
            MD's current into OUT
    MN1/MP1 CMOS inverter OUT -> Y;   MN2/MP2 CMOS inverter Y -> Z (drives the kit cell)

    A high: MA takes the tail current, the mirror sources it into OUT, MB is off: OUT rises
    to ~VDD - 50 mV. A low: MB takes it, the mirror is off: OUT falls to the tail node,
    VDD - Vgs(MB) (~0.40 V at typ, 0.29 V at slow, 0.52 V at fast: the NMOS Vgs at the tail
    current is ~0.8 V), below every corner's inverter threshold. Two inverters restore the
    rails and give the output drive. The diode sits on the A_P side (not A_N): the mirror
    stage is then non-inverting (OUT = A) and two inverters give Z = A; with the diode on the
    A_N side OUT = not A and two inverters would give Z = not A. A PMOS common-source gain
    stage between OUT and the inverters was simulated and not needed: OUT's low level clears
    the first inverter's threshold by >= 100 mV at every corner. The pair's supply current is
    the tail's whatever A is (the mirror moves it between the two branches); only the
    inverters draw switching current.

Floorplan (three kit rows, the library's frame)

    band 0 (VSS at 0, VDD at 3.78): NMOS strings: the tail (gate strap on the bias track),
            MN1, MN2 (gate straps one track up); substrate tie along the bottom rail
    band 1 (VDD at 3.78, VSS at 7.56): the PMOS strings MD/MM, MP1, MP2 in one NWell around
            the VDD rail at 3.78, with an n+ well tie under that rail; sources drop to it in
            Metal1, gate straps rise (Metal2) to the lane of their own net
    band 2 (VSS at 7.56, VDD at 11.34): the pair (gate pads south, contacts north)

Lanes on the kit's Metal3 tracks, one east-bay Metal2 column per net with several lanes and
per pin (A_P, A_N, Z full height), as the current-mode slices route (cells/cml.py). The NWell
stays NWell.min_space inside both slice edges: a neighbour's well that reaches its own edge
(cml_tap) is a full well space away, and a neighbour's NMOS at its edge margin is more than the
NWell-to-Activ space away. Nothing of the well comes near the top or bottom edge, so flipped
rows (FS) above and below see only NMOS/rails of this slice.
"""
from __future__ import annotations

from .. import kit
from ..frame import kit_edge
from ..layout import SliceLayout, MosString, LayoutError, _on_grid
from ..spec import Cml2CmosSpec, um
from .cml_slice import CmlSlice, pair_pattern


class PString(MosString):
    """A string of sg13_lv_pmos fingers (bulk and well on VDD)."""
    pmos = True


class Cml2Cmos(CmlSlice):
    # east bay, west to east: the CML inputs, the links (small-swing TAIL and D next to the
    # inputs), the CMOS nets, the CMOS output last: no full-swing column beside an input pin
    BAY_ORDER = ("A_P", "A_N", "TAIL", "D", "OUT", "Y", "Z")

    def __init__(self, spec: Cml2CmosSpec):
        SliceLayout.__init__(self)
        self.spec = sp = spec
        wt, lt, nt, _ = sp.tail_device()
        il = um(sp.inv_l)
        # band 0: NMOS, sources on the VSS rail
        self.mt = MosString("MT", ["VSS" if i % 2 == 0 else "TAIL" for i in range(nt + 1)], ["VBIAS"] * nt,
                            wt, lt, 0, gate_mode="strap", rail_nets=("VSS",))
        self.mn1 = MosString("MN1", self.alt("VSS", "Y", sp.inv1_n_nf), ["OUT"] * sp.inv1_n_nf,
                             sp.finger(sp.inv1_n, sp.inv1_n_nf), il, 0, gate_mode="strap", rail_nets=("VSS",))
        self.mn2 = MosString("MN2", self.alt("VSS", "Z", sp.inv2_n_nf), ["Y"] * sp.inv2_n_nf,
                             sp.finger(sp.inv2_n, sp.inv2_n_nf), il, 0, gate_mode="strap", rail_nets=("VSS",))
        # band 1: PMOS, sources on the VDD rail; the mirror as D VDD OUT VDD D ... (MD the
        # outer fingers, MM the inner ones: both see the same surroundings)
        nm = sp.mirror_nf
        mc = ["D"] + [x for i in range(nm) for x in ("VDD", "OUT" if i % 2 == 0 else "D")]
        mc += [x for i in range(nm) for x in ("VDD", "D" if i % 2 == 0 else "OUT")]
        mc = mc[:2 * nm + 1]
        self.mm = PString("MM", mc, ["D"] * (2 * nm), sp.finger(sp.mirror_w, nm), um(sp.mirror_l), 1,
                          gate_mode="strap", rail_nets=("VDD",))
        self.mp1 = PString("MP1", self.alt("VDD", "Y", sp.inv1_p_nf), ["OUT"] * sp.inv1_p_nf,
                           sp.finger(sp.inv1_p, sp.inv1_p_nf), il, 1, gate_mode="strap", rail_nets=("VDD",))
        self.mp2 = PString("MP2", self.alt("VDD", "Z", sp.inv2_p_nf), ["Y"] * sp.inv2_p_nf,
                           sp.finger(sp.inv2_p, sp.inv2_p_nf), il, 1, gate_mode="strap", rail_nets=("VDD",))
        # band 2: the pair, interdigitated (D, TAIL, OUT, TAIL, D, ...)
        c, g = pair_pattern(sp.pair_nf, "D", "OUT", "TAIL", "A_P", "A_N")
        self.mp = MosString("MP", c, g, sp.finger(sp.pair_w, sp.pair_nf), um(sp.pair_l), 2)
        self.strings = [self.mt, self.mn1, self.mn2, self.mm, self.mp1, self.mp2, self.mp]

    @staticmethod
    def alt(a: str, b: str, nf: int) -> list:
        return [a if i % 2 == 0 else b for i in range(nf + 1)]

    # ------------------------------------------------------------------ geometry from the rules
    def well_inset(self) -> float:
        """NWell distance from the slice's east and west edges (see the module note)."""
        nw = self._prim("NWell")
        act = self._prim("Activ")
        # a kit cell beside the slice draws its NWell kit_edge().nw_x past its own edge
        return _on_grid(max(nw.min_space + kit_edge().nw_x, act.min_substrate_enclosure.max()))

    def well_enc(self) -> float:
        """NWell enclosure of p+ Activ (and of the n+ tie)."""
        return self._prim("Activ").min_well_enclosure[0].max()

    # ------------------------------------------------------------------ layout
    def create_layout(self):
        f, r = self.f, self.r
        bias = round(f.bias_y / f.m3_pitch)
        table = {}

        # place_band0: the tail (strap on the bias track), the inverter NMOS (straps one
        # free track up; MN1's strap is OUT's lane there, MN2's rises to Y's contact lane)
        x = self.first_x()
        self.place_string_on_pad_track(self.mt, x, bias)
        pad0 = self.pad_track_for_band(0, bias + 1)
        band0 = [self.mt, self.mn1, self.mn2]
        for prev, s in zip(band0, band0[1:]):
            x = self.next_x_after_strap(prev, s)
            self.place_string_on_pad_track(s, x, pad0)
        c0 = ["Y", "TAIL", "Z"]     # TAIL (small swing) between Y and its complement Z
        t0 = self.tracks_from(max(self.contact_lane_base(s) for s in band0), len(c0))
        for s in band0:
            for n, t in zip(c0, t0):
                table[(n, s.name, "c")] = t
        table[("VBIAS", "MT", "g")] = bias
        table[("OUT", "MN1", "g")] = pad0
        table[("Y", "MN2", "g")] = table[("Y", "MN2", "c")]

        # place_band1: the PMOS strings inside the well
        inset, enc = self.well_inset(), self.well_enc()
        pad1 = self.pad_track_for_band(1)
        x = _on_grid(inset + enc + r.cont_act_enc + r.cont_w / 2)
        band1 = [self.mm, self.mp1, self.mp2]
        for i, s in enumerate(band1):
            if i:
                x = self.next_x_after_strap(band1[i - 1], s)
            self.place_string_on_pad_track(s, x, pad1)
        c1 = ["Y", "D", "OUT", "Z"]  # OUT next to Z (same polarity), D (small swing) between
        top1 = self.band_top_track(1)
        t1 = self.tracks_from(max(self.contact_lane_base(s) for s in band1), len(c1), top=top1)
        for s in band1:
            for n, t in zip(c1, t1):
                table[(n, s.name, "c")] = t
        table[("D", "MM", "g")] = table[("D", "MM", "c")]
        table[("OUT", "MP1", "g")] = table[("OUT", "MP1", "c")]
        table[("Y", "MP2", "g")] = table[("Y", "MP2", "c")]

        # place_band2: the pair, gate pads on the lowest track the band allows, A_N's lane
        # below A_P's; contacts north
        pad2 = self.pad_track_for_band(2)
        g2 = self.tracks_from(pad2, 2, step=-1)
        self.place_string_on_pad_track(self.mp, self.first_x(), pad2)
        table[("A_P", "MP", "g")], table[("A_N", "MP", "g")] = g2
        c2 = ["D", "TAIL", "OUT"]
        t2 = self.tracks_from(self.contact_lane_base(self.mp), len(c2), top=self.band_top_track(2))
        for n, t in zip(c2, t2):
            table[(n, "MP", "c")] = t

        lane_of = self.lane_map(table)
        for s in self.strings:
            self.route_string(s, lane_of)
            if s.gate_mode == "strap" and abs(s.strap_x - self.strap_x_of(s)) > 1e-6:
                raise LayoutError(f"{self.name}: strap of {s.name} at {s.strap_x}, placed for {self.strap_x_of(s)}")

        # the well, its implant and its tie
        self.draw_well(band1)

        # route_bay: one column per net with several lanes, one per pin
        right = max(max(self.string_right(s) for s in self.strings),
                    max(getattr(s, "strap_x", 0.0) + r.m1_pad / 2 for s in self.strings),
                    self.nw_box[2] + self.well_inset() - r.mx_space)
        self.route_bay(self.bay_start(right))
        if self.nw_box[2] > self.width - self.well_inset() + 1e-6:
            raise LayoutError(f"{self.name}: NWell closer than {self.well_inset()} um to the east edge")
        self.lane("VBIAS", bias, 0.0, self.width)
        self.draw_tap(0.0)

    def route_bay(self, k: int):
        """One Metal2 column per pin (full height, all its lanes) and per net with lanes on
        more than one track, in BAY_ORDER (CmlStack.route_bay's columns, in this order)."""
        by_net: dict[str, list] = {}
        for t, (_, _, net) in sorted(self.m3.items()):
            if net != "VBIAS":
                by_net.setdefault(net, []).append(t)
        order = [n for n in self.BAY_ORDER if n in self.pins or len(by_net.get(n, ())) > 1]
        missing = [n for n in by_net if (n in self.pins or len(by_net[n]) > 1) and n not in order]
        if missing or any(n not in by_net for n in order):
            raise LayoutError(f"{self.name}: bay order {self.BAY_ORDER} does not match the lanes {by_net}")
        for i, net in enumerate(order):
            self.bay_column(net, k + i, by_net[net], pin=net in self.pins)
        self.finish_width(k + len(order) - 1)

    # ---- helpers
    def next_x_after_strap(self, s: MosString, nxt: MosString | None = None) -> float:
        """Left-contact x of the string east of s: CmlSlice.next_x, and, when s's gate strap
        column rises past the next string's first contact stub, a Metal2 pitch from it."""
        r = self.r
        xe = self.strap_x_of(s)
        right = max(self.string_right(s), xe + r.m1_pad / 2)
        x = _on_grid(right + self.string_gap() + r.cont_w / 2 + r.cont_act_enc)
        if nxt is not None and nxt.contacts[0] not in nxt.rail_nets:
            x = max(x, _on_grid(xe + r.mx_w + r.mx_space))
        return x

    def strap_x_of(self, s: MosString) -> float:
        """Where route_string puts a strap's contact (its formula): known before routing, so
        the next string clears the strap's Metal1 pad with its own rail strips."""
        r = self.r
        xe = self.string_right(s) + r.poly_act_space + r.cont_poly_enc + r.cont_w / 2
        xe = max(xe, self.string_right(s) + r.cont_act_space + r.cont_w / 2)
        return _on_grid(xe + r.m1_space)

    def band_top_track(self, band: int) -> int:
        """Highest Metal3 track of a band that is not its upper rail's."""
        return round((band + 1) * self.f.row_h / self.f.m3_pitch) - 1

    def tracks_from(self, start: int, n: int, step: int = 1, top: int | None = None) -> list:
        f = self.f
        bias = round(f.bias_y / f.m3_pitch)
        last = round(f.height / f.m3_pitch) - 1 if top is None else min(top, round(f.height / f.m3_pitch) - 1)
        out = []
        for t in range(start, last + 1 if step > 0 else 0, step):    # the tracks inside the band
            if len(out) == n:
                break
            if t != bias and not any(abs(f.m3_track_y(t) - y) < 1e-6 for y, _ in f.rail_ys()):
                out.append(t)
        if len(out) < n or not 1 <= start <= last:
            raise LayoutError(f"{self.name}: out of Metal3 tracks from {start} (need {n}): "
                              f"shorten the fingers of that band")
        return out

    def draw_well(self, pstrings):
        """One NWell over the PMOS strings and the n+ tie under the VDD rail between bands 0
        and 1; one pSD over the PMOS strings (their own implant outlines merged)."""
        r, f, p = self.r, self.f, self._prim
        enc = self.well_enc()
        act = p("Activ")
        y_rail = f.row_h
        x0 = min(self.string_left(s) for s in pstrings) - enc
        x1 = max(self.string_right(s) for s in pstrings) + enc
        x0 = _on_grid(x0, up=False)
        x1 = _on_grid(x1)
        if x0 < self.well_inset() - 1e-6:
            raise LayoutError(f"{self.name}: NWell closer than {self.well_inset()} um to the west edge")
        h = r.cont_w + 2 * r.cont_act_enc
        tie_lo = y_rail - h / 2
        y0 = _on_grid(tie_lo - enc, up=False)
        y1 = _on_grid(max(s.y_act[1] for s in pstrings) + enc)
        # NMOS of band 0 below the well: the NWell-to-Activ space
        sp = act.min_substrate_enclosure.max()
        below = max(s.y_act[1] for s in self.strings if s.band == 0)
        if below > y0 - sp + 1e-6:
            raise LayoutError(f"{self.name}: band-0 NMOS within {sp} um of the NWell")
        above = min(s.y_act[0] for s in self.strings if s.band == 2)
        if above < y1 + sp - 1e-6:
            raise LayoutError(f"{self.name}: band-2 NMOS within {sp} um of the NWell")
        self.rect("NWell", "VDD", x0, y0, x1, y1)
        # the n+ tie: Activ under the rail, contacts along it
        self.ly.add_wire(net=self.nets["VDD"], wire=p("Cont"), bottom=act,
                         bottom_well=p("NWell"), well_net=self.nets["VDD"],
                         x=round((x0 + x1) / 2, 4), y=y_rail,
                         bottom_width=_on_grid(x1 - x0 - 2 * enc, up=False), bottom_height=_on_grid(h))
        # pSD: one outline over all PMOS strings (their own outlines merged: no implant
        # notches between strings), the gate's implant enclosure around every active
        ge = p("sg13g2_lv_pmos").min_gateimplant_enclosure[0].max()
        self.rect("pSD", None, _on_grid(min(self.string_left(s) for s in pstrings) - ge, up=False),
                  _on_grid(min(s.y_act[0] for s in pstrings) - ge, up=False),
                  _on_grid(max(self.string_right(s) for s in pstrings) + ge),
                  _on_grid(max(s.y_act[1] for s in pstrings) + ge))
        self.nw_box = (x0, y0, x1, y1)
