"""cml_tap: the tap/end slice. Ties on every rail drawn as the kit's own cells draw them
(frame.kit_edge): p+ on the VSS rails, n+ on the VDD rails in the kit's NWell bands, so a row of
slices or kit cells ends on ties of both kinds and meets its neighbours' ties, implants and
wells the way two kit cells meet. Its width is the smallest whole number of sites that holds
a minimum-width NWell inside it and the bias track's minimum Metal3 area."""
from __future__ import annotations

from .. import kit
from ..layout import SliceLayout


class CmlTap(SliceLayout):

    def create_layout(self):
        r, f, p = self.r, self.f, self._prim
        nw = p("NWell")
        # the bias track runs through the tap too (a row of slices keeps one VBIAS), so the
        # width also holds a Metal3 segment of minimum area
        m3 = p("Metal3")
        self.width = f.snap_width(max(nw.min_width, m3.min_area / r.mx_w))
        self.lane("VBIAS", round(f.bias_y / f.m3_pitch), 0.0, self.width)
        self.draw_kit_wells()
        for y, net in f.rail_ys():
            self.draw_tap(y, net)
