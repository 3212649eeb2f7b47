"""cml_tap: the tap/end slice. Substrate ties (p+ in pSD) on every VSS rail and n-well ties
(n+ in NWell) on every VDD rail, so a row of slices or kit cells ends on ties of both kinds.
Its width is the smallest whole number of sites that holds a well meeting the kit's NWell
width and Activ enclosure rules."""
from __future__ import annotations

import math

from .. import kit
from ..layout import SliceLayout, _on_grid


class CmlTap(SliceLayout):
    name = "cml_tap"
    pins = ("VBIAS",)

    def create_layout(self):
        r, f, p = self.r, self.f, self._prim
        nw = p("NWell")
        act = p("Activ")
        enc = act.min_well_enclosure[0].max()
        h = r.cont_w + 2 * r.cont_act_enc
        # the bias track runs through the tap too (a row of slices keeps one VBIAS), so the
        # width also holds a Metal3 segment of minimum area
        m3 = p("Metal3")
        w_min = max(nw.min_width, act.min_area / h + 2 * enc, m3.min_area / r.mx_w)
        self.width = f.snap_width(w_min)
        self.lane("VBIAS", round(f.bias_y / f.m3_pitch), 0.0, self.width)
        for y, net in f.rail_ys():
            if net == "VSS":
                # place_ptap: inside the slice at the bottom edge, centred on inner rails
                if y == 0.0:
                    self.draw_tap(0.0)
                elif y < f.height:
                    self.ptap_centred(y)
            else:
                if y < f.height:
                    self.ntap_centred(y, enc)
                else:
                    self.ntap_top(y, enc)

    def ptap_centred(self, y):
        r, p = self.r, self._prim
        x0 = r.psd_enc_same + r.act_space / 2
        x1 = self.width - x0
        self.ly.add_wire(net=self.nets["VSS"], wire=p("Cont"), bottom=p("Activ"),
                         bottom_implant=p("pSD"), x=self.width / 2, y=y,
                         bottom_width=_on_grid(x1 - x0, up=False))

    def ntap_centred(self, y, enc):
        r, p = self.r, self._prim
        x0 = enc
        x1 = self.width - enc
        self.ly.add_wire(net=self.nets["VDD"], wire=p("Cont"), bottom=p("Activ"),
                         bottom_well=p("NWell"), well_net=self.nets["VDD"],
                         bottom_enclosure="wide", x=self.width / 2, y=y,
                         bottom_width=_on_grid(x1 - x0, up=False))

    def ntap_top(self, y, enc):
        """Top edge: the tie and its well stay inside the slice (an N row above may hold NMOS)."""
        r, p = self.r, self._prim
        h = r.cont_w + 2 * r.cont_act_enc
        yc = y - enc - h / 2
        self.ly.add_wire(net=self.nets["VDD"], wire=p("Cont"), bottom=p("Activ"),
                         bottom_well=p("NWell"), well_net=self.nets["VDD"],
                         x=self.width / 2, y=yc,
                         bottom_width=_on_grid(self.width - 2 * enc, up=False), bottom_height=_on_grid(h))
        self.rect("Metal1", "VDD", enc, yc - r.cont_w / 2 - r.v1_enc_hi, self.width - enc, y)
