"""Slice layout on PDKMaster: device strings, resistors, rails, taps and a two-layer router.

A slice is declared topologically: strings of NMOS fingers (the net of every source/drain
contact and of every gate), resistors, and the band (row) each sits in. Placement and routing
follow from the kit's rule values:

* every source/drain contact gets a Via1 and a Metal2 stub to a horizontal Metal3 lane of its
  net on one side of the string, every gate finger a poly pad, Cont, Via1 and a stub to a lane on
  the other side, so Metal2 stubs of different nets never share a column and a y-range;
* lanes sit on the kit's Metal3 routing tracks; the tracks on the rail rows are kept free for the
  power grid's via stacks; the bias lane is the frame's fixed bias track;
* lanes reach the pins (full-height Metal2 tracks in the slice's east bay) or each other through
  link columns in that bay.

Every geometric conflict the router could make (two nets on one Metal2 column, two lanes on one
track) raises LayoutError instead of drawing, so a slice that does not fit fails loudly.
klayout.db is used only in gds.py, for the resistor marking layers PDKMaster cannot draw.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Optional

from . import kit
from .drawing import LayoutError, MosString, Res, Rules, _on_grid, max_load_length, rules  # noqa: F401  (the generators' names)
from .frame import frame, kit_edge, ROWS


class SliceLayout:
    """Builds one slice: subclasses declare strings and resistors, then build() draws them.
    library.make builds a cell's slice from its record: create(rec, make), then the record's
    name and pins, then build()."""

    name = "slice"
    pins: tuple = ()

    @classmethod
    def create(cls, rec, make=None):
        """The slice of a record: its generator from the record's spec (none: no spec).
        make(name) builds another cell of the library (rows of slices use it)."""
        return cls() if rec.spec is None else cls(rec.spec)

    def __init__(self):
        self.r = rules()
        self.f = frame()
        self.strings: list[MosString] = []
        self.resistors: list[Res] = []
        self.m2: list[tuple] = []      # (x, y0, y1, net) drawn Metal2 column pieces
        self.m3: dict = {}             # track -> (x0, x1, net)
        self.taps: list = []
        self.width = 0.0

    # ------------------------------------------------------------------ netlist
    def create_netlist(self):
        from pdkmaster.design.cell import Cell
        ihp = kit.tech()
        p = ihp.tech.primitives
        self.cell = Cell(name=self.name, tech=ihp.tech, cktfab=ihp.cktfab, layoutfab=ihp.layoutfab)
        self.ckt = ckt = self.cell.new_circuit()
        ports: dict[str, list] = {}
        self.insts = {}
        for s in self.strings:
            pmos = getattr(s, "pmos", False)          # a PMOS string: bulk on VDD (cml2cmos)
            prim = p["sg13g2_lv_pmos" if pmos else "sg13g2_lv_nmos"]
            fingers = []
            for i, g in enumerate(s.gates):
                inst = ckt.instantiate(prim, name=f"{s.name}_{i}", l=s.l, w=s.w_f)
                ports.setdefault(s.contacts[i], []).append(inst.ports["sourcedrain1"])
                ports.setdefault(s.contacts[i + 1], []).append(inst.ports["sourcedrain2"])
                ports.setdefault(g, []).append(inst.ports["gate"])
                ports.setdefault("VDD" if pmos else "VSS", []).append(inst.ports["bulk"])
                fingers.append(inst)
            self.insts[s.name] = fingers
        for rr in self.resistors:
            inst = ckt.instantiate(p[rr.kind], name=rr.name, width=rr.w, length=rr.l)
            ports.setdefault(rr.net_bottom, []).append(inst.ports["port1"])
            ports.setdefault(rr.net_top, []).append(inst.ports["port2"])
            self.insts[rr.name] = inst
        for n in set(self.pins) | {"VDD", "VSS"}:
            ports.setdefault(n, [])
        self.nets = {n: ckt.new_net(name=n, external=(n in self.pins or n in ("VDD", "VSS")),
                                    childports=pl) for n, pl in ports.items()}
        self.ly = self.cell.new_circuitlayouter()

    # ------------------------------------------------------------------ primitives
    def _prim(self, n):
        return kit.tech().tech.primitives[n]

    EDGE_KEPT = ("Metal2", "Metal3", "Metal4", "Metal5")   # the frame's signal layers

    def rect(self, layer: str, net: Optional[str], x0, y0, x1, y1, pin=False):
        from pdkmaster.technology import geometry as geo
        if layer in self.EDGE_KEPT:
            keep = self.edge_keep(layer)
            if min(y0, y1) < keep - 1e-6 or max(y0, y1) > self.f.height - keep + 1e-6:
                raise LayoutError(f"{self.name}: {layer} of {net} [{min(y0, y1):.3f},{max(y0, y1):.3f}] within "
                                  f"{keep} um of the slice's top or bottom edge (a stacked row's shape faces it)")
        shape = geo.Rect(left=round(x0, 4), bottom=round(y0, 4), right=round(x1, 4), top=round(y1, 4))
        kw = {}
        if pin:
            kw["pin"] = self._prim(f"{layer}.pin")
        if net is None:
            self.ly.layout.add_shape(layer=self._prim(layer), net=None, shape=shape)
        else:
            self.ly.add_wire(net=self.nets[net], wire=self._prim(layer), shape=shape, **kw)

    def via(self, level: int, net: str, x: float, y: float):
        """Via1 (level 1) or Via2 (level 2), pads sized by the rules; the pad's long side is
        vertical on Metal2 (columns) and horizontal on Metal3 (lanes)."""
        from pdkmaster.technology import property_ as prp
        r = self.r
        if level == 1:
            benc = prp.Enclosure((r.v1_enc_hi, r.v1_enc_hi))
            tenc = prp.Enclosure((r.v1_top_enc_lo, r.v1_top_enc_hi))
            prim = self._prim("Via1")
        else:
            benc = prp.Enclosure((r.v2_enc_lo, r.v2_enc_hi))
            tenc = prp.Enclosure((r.v2_enc_hi, r.v2_enc_lo))
            prim = self._prim("Via2")
        self.ly.add_wire(net=self.nets[net], wire=prim, x=x, y=y, rows=1, columns=1,
                         bottom_enclosure=benc, top_enclosure=tenc)

    def column(self, net: str, x: float, ya: float, yb: float):
        """A Metal2 column piece from ya to yb (at least the minimum-area length)."""
        r = self.r
        y0, y1 = min(ya, yb), max(ya, yb)
        half = r.m2_pad_len / 2
        y0, y1 = y0 - (r.v1_w / 2 + r.v1_top_enc_hi), y1 + (r.v1_w / 2 + r.v1_top_enc_hi)
        if y1 - y0 < r.m2_pad_len:
            c = (y0 + y1) / 2
            y0, y1 = c - half, c + half
        y0, y1 = _on_grid(y0, up=False), _on_grid(y1)
        for (xo, a, b, n) in self.m2:
            if n != net and abs(xo - x) < r.mx_w + r.mx_space - 1e-6 and a < y1 + r.mx_space - 1e-6 \
                    and y0 < b + r.mx_space - 1e-6:
                raise LayoutError(f"{self.name}: Metal2 column of {net} at x={x:.3f} "
                                  f"[{y0:.2f},{y1:.2f}] hits {n} at x={xo:.3f} [{a:.2f},{b:.2f}]")
        self.m2.append((x, y0, y1, net))
        self.rect("Metal2", net, x - r.mx_w / 2, y0, x + r.mx_w / 2, y1)

    def lane_span(self, net: str, track: int, xa: float, xb: float) -> tuple[float, float]:
        """The x extent of a Metal3 lane of `net` on `track` joining xa and xb: the Via2 landing
        enclosure at both ends, at least Metal3's minimum area, on the grid. A rail track is kept
        for the power grid's vias (LayoutError)."""
        r = self.r
        y = self.f.m3_track_y(track)
        if any(abs(y - ry) < 1e-6 for ry, _ in self.f.rail_ys()):
            raise LayoutError(f"{self.name}: lane {net} on rail track {track} (kept for power vias)")
        x0 = min(xa, xb) - (r.v2_w / 2 + r.v2_enc_hi)
        x1 = max(xa, xb) + (r.v2_w / 2 + r.v2_enc_hi)
        if x1 - x0 < r.mx_area / r.mx_w:
            c = (x0 + x1) / 2
            x0, x1 = c - r.mx_area / r.mx_w / 2, c + r.mx_area / r.mx_w / 2
        return _on_grid(x0, up=False), _on_grid(x1)

    def lane(self, net: str, track: int, xa: float, xb: float):
        x0, x1 = self.lane_span(net, track, xa, xb)
        if track in self.m3:
            a, b, n = self.m3[track]
            if n != net:
                raise LayoutError(f"{self.name}: Metal3 track {track} wanted by {net} and {n}")
            x0, x1 = min(a, x0), max(b, x1)
        self.m3[track] = (x0, x1, net)

    def draw_lanes(self):
        r = self.r
        for track, (x0, x1, net) in sorted(self.m3.items()):
            y = self.f.m3_track_y(track)
            if net == "VBIAS":           # the bias track ends exactly on the slice edges
                x0, x1 = 0.0, self.width
            elif x0 < r.mx_space / 2 - 1e-6 or x1 > self.width - r.mx_space / 2 + 1e-6:
                raise LayoutError(f"{self.name}: lane {net} on track {track} ({x0}, {x1}) closer than half "
                                  f"a Metal3 space to the slice edge: an abutted neighbour could touch it")
            self.rect("Metal3", net, x0, y - r.mx_w / 2, x1, y + r.mx_w / 2,
                      pin=(net == "VBIAS"))

    # ------------------------------------------------------------------ placement
    def string_geometry(self, s: MosString):
        r = self.r
        s.pitch = _on_grid(r.cont_w + 2 * r.cont_gate_space + s.l)
        return s.pitch

    def place_string(self, s: MosString, x0: float, y_bottom: float):
        """Place the fingers with their left contact centre at x0 and the active bottom at y_bottom."""
        from pdkmaster.design.layout import MOSFETInstSpec
        cont = self._prim("Cont")
        self.string_geometry(s)
        specs = [MOSFETInstSpec(inst=i, contact_left=cont, contact_right=cont) for i in self.insts[s.name]]
        lay = self.ly.transistors_layout(trans_specs=specs)
        yc = y_bottom + s.w_f / 2
        self.ly.place(lay, x=x0, y=yc)
        s.x0, s.y_act = x0, (y_bottom, y_bottom + s.w_f)

    def contact_x(self, s, i):
        return round(s.x0 + i * s.pitch, 4)

    def gate_x(self, s, i):
        return round(s.x0 + (i + 0.5) * s.pitch, 4)

    def string_right(self, s):
        """Right edge of the string's active."""
        r = self.r
        return self.contact_x(s, len(s.contacts) - 1) + r.cont_w / 2 + r.cont_act_enc

    def string_left(self, s):
        r = self.r
        return s.x0 - r.cont_w / 2 - r.cont_act_enc

    def gate_pad_y(self, s):
        """Centre of the per-finger poly pads (south of the active)."""
        r = self.r
        pad = r.cont_w + 2 * r.cont_poly_enc
        return round(s.y_act[0] - max(r.poly_ext, r.cont_act_space + r.cont_w / 2 - pad / 2) - pad / 2, 4)

    def contact_via_y(self, s):
        """Via1 on the contact strips: at the top of the strip, inside the active."""
        r = self.r
        return round(s.y_act[1] - r.cont_act_enc - r.cont_w / 2, 4)

    # ------------------------------------------------------------------ routing steps
    def route_contacts(self, s: MosString, lane_of):
        """Each source/drain contact north to its net's Metal3 lane (Via1, Metal2 column, Via2);
        rail nets straight down to the band's rail in Metal1."""
        r = self.r
        yv = self.contact_via_y(s)
        for i, net in enumerate(s.contacts):
            x = self.contact_x(s, i)
            if net in s.rail_nets:
                rail_y = self.band_rail_y(s.band)
                self.rect("Metal1", net, x - r.cont_w / 2, rail_y, x + r.cont_w / 2, s.y_act[1] - r.cont_act_enc)
                continue
            tr = lane_of(net, s, "c")
            ylane = self.f.m3_track_y(tr)
            if ylane < yv - 1e-6:
                raise LayoutError(f"{self.name}: lane of {net} below string {s.name}")
            self.rect("Metal1", net, x - r.m1_pad / 2, yv - r.m1_pad / 2, x + r.m1_pad / 2, yv + r.m1_pad / 2)
            self.via(1, net, x, yv)
            self.column(net, x, yv, ylane)
            self.via(2, net, x, ylane)
            self.lane(net, tr, x, x)

    def route_string(self, s: MosString, lane_of):
        """Contacts north to their lanes, gates south (pads) or strap, rail nets to the rail."""
        r = self.r
        self.route_contacts(s, lane_of)
        poly = self._prim("GatPoly")
        pad = r.cont_w + 2 * r.cont_poly_enc
        if s.gate_mode == "pads":
            yp = self.gate_pad_y(s)
            for i, net in enumerate(s.gates):
                x = self.gate_x(s, i)
                self.rect("GatPoly", net, x - s.l / 2, yp, x + s.l / 2, s.y_act[0])
                self.ly.add_wire(net=self.nets[net], wire=self._prim("Cont"), bottom=poly, x=x, y=yp)
                self.rect("Metal1", net, x - r.m1_pad / 2, yp - r.m1_pad / 2, x + r.m1_pad / 2, yp + r.m1_pad / 2)
                self.via(1, net, x, yp)
                tr = lane_of(net, s, "g")
                ylane = self.f.m3_track_y(tr)
                if ylane > yp + 1e-6:
                    raise LayoutError(f"{self.name}: gate lane of {net} above pads of {s.name}")
                self.column(net, x, yp, ylane)
                self.via(2, net, x, ylane)
                self.lane(net, tr, x, x)
        else:  # one strap, all gates one net
            net = s.gates[0]
            assert all(g == net for g in s.gates)
            yp = self.gate_pad_y(s)
            xa = self.gate_x(s, 0) - s.l / 2
            xe = self.strap_contact_x(s)
            for i in range(len(s.gates)):
                x = self.gate_x(s, i)
                self.rect("GatPoly", net, x - s.l / 2, yp, x + s.l / 2, s.y_act[0])
            self.rect("GatPoly", net, xa, yp - pad / 2, xe + pad / 2, yp + pad / 2)
            self.ly.add_wire(net=self.nets[net], wire=self._prim("Cont"), bottom=poly, x=xe, y=yp)
            self.rect("Metal1", net, xe - r.m1_pad / 2, yp - r.m1_pad / 2, xe + r.m1_pad / 2, yp + r.m1_pad / 2)
            self.via(1, net, xe, yp)
            tr = lane_of(net, s, "g")
            ylane = self.f.m3_track_y(tr)
            self.column(net, xe, yp, ylane)
            self.via(2, net, xe, ylane)
            self.lane(net, tr, xe, xe)
            s.strap_x = xe

    def strap_contact_x(self, s: MosString) -> float:
        """x of a strap string's gate contact, east of its active (known once it is placed)."""
        r = self.r
        xe = self.string_right(s) + r.poly_act_space + r.cont_poly_enc + r.cont_w / 2
        xe = max(xe, self.string_right(s) + r.cont_act_space + r.cont_w / 2)
        return _on_grid(xe + r.m1_space)

    def band_rail_y(self, band):
        return round(band * self.f.row_h, 4)

    def place_resistor(self, rr: Res, x: float, y_bottom: float):
        from pdkmaster.technology import geometry as geo
        inst = self.insts[rr.name]
        lay = self.ly.inst_layout(inst=inst)
        bb = lay.bounds()
        self.ly.place(lay, x=x, y=y_bottom - bb.bottom)
        rr.x, rr.y = x, y_bottom - bb.bottom
        return lay.moved(dxy=geo.Point(x=x, y=y_bottom - bb.bottom))

    def bay_column(self, net: str, k: int, tracks: list, rail: Optional[float] = None, pin=False):
        """East-bay Metal2 column k (frame track) joining the given lanes (and a rail by Via1)."""
        x = self.f.m2_track_x(k)
        self.bay_x = getattr(self, "bay_x", {})
        self.bay_x[net] = x
        ys = [self.f.m3_track_y(t) for t in tracks]
        if pin:
            ys += [self.r.m2_pad_len, self.f.height - self.r.m2_pad_len]
        if rail is not None:
            ys.append(rail)
            self.via(1, net, x, rail)
        self.column(net, x, min(ys), max(ys))
        if pin:
            r, keep = self.r, self.edge_keep("Metal2")
            self.rect("Metal2", net, x - r.mx_w / 2, max(min(ys) - r.m2_pad_len / 2, keep), x + r.mx_w / 2,
                      min(max(ys) + r.m2_pad_len / 2, self.f.height - keep), pin=True)
        for t in tracks:
            self.via(2, net, x, self.f.m3_track_y(t))
            self.lane(net, t, x, x)
        return x

    def edge_keep(self, layer: str) -> float:
        """How far a shape on `layer` stays from the slice's top and bottom edges: half the
        layer's spacing, so that the same shape in the slice above or below (a flipped row
        shares the edge) keeps the full spacing from it."""
        return _on_grid(self._prim(layer).min_space / 2)

    def draw_rails(self):
        r = self.r
        hw = self.f.rail_w / 2
        for y, net in self.f.rail_ys():
            self.rect("Metal1", net, 0.0, y - hw, self.width, y + hw, pin=True)

    def draw_tap(self, y_rail: float = 0.0, net: str = "VSS"):
        """The row-edge tie as the kit's own cells draw it (frame.kit_edge): Activ along the
        whole rail, centred on it, one contact per site under the rail's Metal1, pSD (VSS) around
        it passing the side edges as the kit's does; a kit cell or slice beside, above or below
        has the same shapes there, so the two merge. A VDD tie (the tap slice) sits in NWell
        drawn by the caller. Returns the top of the tie's implant."""
        from pdkmaster.technology import property_ as prp
        e, p, f = kit_edge(), self._prim, self.f
        enc = prp.Enclosure((e.psd_x, (e.psd_h - e.tie_h) / 2))
        kw = dict(bottom_implant=p("pSD"), bottom_implant_enclosure=enc) if net == "VSS" else \
            dict(bottom_well=p("NWell"), well_net=self.nets["VDD"],
                 bottom_well_enclosure=prp.Enclosure((0.0, self._prim("Activ").min_well_enclosure[0].max())))
        for k in range(round(self.width / f.site_w)):
            x = round(k * f.site_w + e.cont_x + self.r.cont_w / 2, 4)
            self.ly.add_wire(net=self.nets[net], wire=p("Cont"), bottom=p("Activ"), x=x, y=y_rail,
                             bottom_width=f.site_w, bottom_height=e.tie_h, **kw)
        return y_rail + e.psd_h / 2

    # The slice's edges as the kit's cells meet them (frame.kit_edge): a kit cell beside the
    # slice draws NWell past its side edge, pSD past it along the VSS rails and its PMOS; a kit
    # cell in the row above (flipped, sharing the top VDD rail) draws its NWell below that
    # rail and its tie Activ across it.
    def edge_margin(self) -> float:
        """How far N+ Activ keeps from a slice's side edges: the kit's NWell overhang plus the
        NWell-to-N+ space."""
        return round(kit_edge().nw_x + self._prim("Activ").min_substrate_enclosure.max(), 4)

    def psd_margin(self) -> float:
        """How far a pSD shape that is not the rail tie keeps from the side edges."""
        return round(kit_edge().psd_x + self._prim("pSD").min_space, 4)

    def nplus_top(self) -> float:
        """Highest N+ Activ: the NWell of a kit cell above reaches below the top rail."""
        e = kit_edge()
        return round(self.f.height - (e.nw_y1 - self.f.row_h) - self._prim("Activ").min_substrate_enclosure.max(), 4)

    def cont_top(self) -> float:
        """Highest contact edge: the tie Activ of a kit cell above reaches below the top rail."""
        return round(self.f.height - kit_edge().tie_h / 2 - self.r.cont_act_space, 4)

    def draw_kit_wells(self):
        """The kit's NWell band around each VDD rail, passing the side edges as the kit's does
        (the tap and the filler: a kit cell or slice on either side meets the same well)."""
        x = kit_edge().nw_x
        for y0, y1 in self.nwell_bands():
            self.rect("NWell", "VDD", -x, y0, self.width + x, y1)

    def nwell_bands(self) -> list[tuple[float, float]]:
        """The y extents of the kit's NWell around each VDD rail, as its cells in N and FS rows
        draw it (a slice that draws NWell at a side edge draws it the same, so the two merge)."""
        e, f = kit_edge(), self.f
        out = []
        for y, net in f.rail_ys():
            if net == "VDD":
                below, above = y - (f.row_h - e.nw_y0), y + (e.nw_y1 - f.row_h)
                if y < f.height:                     # an FS row above: the same band mirrored
                    above = y + (f.row_h - e.nw_y0)
                out.append((round(below, 4), round(above, 4)))
        return out

    # ------------------------------------------------------------------ export
    def draw_rail_well(self):
        """The kit's NWell across the slice's top VDD rail, the whole width and past both side
        edges as the kit's cells draw it there (rail +- (nw_y1 - row height); below the rail no
        N+ comes that near, nplus_top). Every cell of a row then covers that rail's line with
        NWell end to end, so the wells of the kit cells (fillers among them) beside a slice and
        beside the slice above or below it merge instead of facing each other across a notch: two
        slices a row apart whose corners overlap by two sites left the fill cells' well edges
        0.48 um apart there (NW.b, 0.62 um; the test block found it)."""
        e, f = kit_edge(), self.f
        reach = round(e.nw_y1 - f.row_h, 4)
        self.rect("NWell", "VDD", -e.nw_x, f.height - reach, self.width + e.nw_x, f.height + reach)

    def build(self):
        self.create_netlist()
        self.create_layout()
        self.draw_lanes()
        self.draw_rails()
        self.draw_rail_well()
        from pdkmaster.technology import geometry as geo
        self.ly.layout.boundary = geo.Rect(left=0.0, bottom=0.0, right=self.width, top=self.f.height)
        return self.ly.layout

    def create_layout(self):  # pragma: no cover - subclasses
        raise NotImplementedError
