"""cml_tail_mirror: the library's bias slice (its record: library.BIAS)."""
from __future__ import annotations

from .. import sizing
from ..spec import um
from ..layout import MosString, Res, LayoutError, _on_grid
from .cml_slice import CmlSlice, free_tracks


class CmlTailMirror(CmlSlice):
    """The library's bias: a reference current into IREF flows through the diode MREF (the
    tails' own finger width, length and density: 20 x 1.5/0.2 um per 150 uA); its gate node
    reaches the Metal3 bias track through the rppd RF, and the MOS capacitor MC holds the track
    (RF and MC low-pass the bias every slice's tail takes from the track). Steps: place_cap
    (MC, strap on the bias track), place_diode (MREF, strap one track up), place_filter (RF in
    the top band, east of the strings), route_bay (the IREF pin column)."""
    

    @classmethod
    def create(cls, rec, make=None):
        """From a record: its spec, the filter sized by sizing.size_mirror."""
        return cls(rec.spec, sizing.size_mirror(rec.spec))

    def __init__(self, spec, sized):
        super().__init__(spec, sized)
        sp = self.spec
        nf, wf = sp.tail_nf, sp.finger_w("tail")
        self.md = MosString("MREF", ["VSS" if i % 2 == 0 else "IREF" for i in range(nf + 1)],
                            ["IREF"] * nf, wf, um(sp.tail_l), 0, gate_mode="strap", rail_nets=("VSS",))
        cw, cl, cnf = sp.size("cap")
        self.mc = MosString("MC", ["VSS"] * (cnf + 1), ["VBIAS"] * cnf, round(um(cw) / cnf, 4), um(cl), 0,
                            gate_mode="strap", rail_nets=("VSS",))
        self.strings = [self.mc, self.md]
        n, l = sized["filter_segments"], sized["filter_l"]
        nodes = ["IREF"] + [f"RF_{i}" for i in range(1, n)] + ["VBIAS"]
        kind = "Rppd" if sp.load == "rppd" else "Rsil"
        self.resistors = [Res("RF" if n == 1 else f"RF{i + 1}",
                              *((nodes[i], nodes[i + 1]) if i % 2 == 0 else (nodes[i + 1], nodes[i])),
                              kind, um(sp.res_w), um(l), band=2) for i in range(n)]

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
