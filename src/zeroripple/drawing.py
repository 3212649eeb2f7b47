"""What a slice is drawn from: the kit's rule values (PDKMaster's, never retyped), the device
strings and resistors a generator declares, the grid, and the longest resistor segment the frame's
resistor band holds (sizing reads it too, so it lives below both the sizing and the layout).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Optional

from . import kit
from .frame import frame, kit_edge, ROWS


class LayoutError(RuntimeError):
    pass


def _on_grid(v: float, up: bool = True) -> float:
    g = kit.tech().tech.grid
    n = v / g
    n = math.ceil(n - 1e-6) if up else math.floor(n + 1e-6)
    return round(n * g, 4)


@dataclass(frozen=True)
class Rules:
    """Rule values used by the generators, all read from PDKMaster's primitives."""
    cont_w: float
    cont_act_enc: float
    cont_poly_enc: float
    cont_gate_space: float
    poly_ext: float
    poly_space: float
    poly_act_space: float
    cont_act_space: float
    m1_w: float
    m1_space: float
    m1_area: float
    m1_wide_space: float
    v1_w: float
    v1_enc_lo: float
    v1_enc_hi: float
    v1_top_enc_lo: float
    v1_top_enc_hi: float
    v2_w: float
    v2_enc_lo: float
    v2_enc_hi: float
    mx_w: float
    mx_space: float
    mx_area: float
    act_space: float
    act_impl_space: float
    gate_impl_space: float
    psd_enc_same: float

    @property
    def v1_pad(self):
        """Metal1 pad (w, h) that encloses a Via1 by the rule in both directions."""
        return (self.v1_w + 2 * self.v1_enc_hi, self.v1_w + 2 * self.v1_enc_hi)

    @property
    def m1_pad(self) -> float:
        """Square Metal1 pad side meeting both the Via1 enclosure and the minimum area."""
        return _on_grid(max(self.v1_w + 2 * self.v1_enc_hi, math.sqrt(self.m1_area)))

    @property
    def m2_pad_len(self) -> float:
        """Length of the shortest Metal2 column piece meeting the minimum area."""
        return _on_grid(max(self.v1_w + 2 * self.v1_top_enc_hi, self.mx_area / self.mx_w))


def rules() -> Rules:
    p = kit.tech().tech.primitives
    nmos = p["sg13g2_lv_nmos"]
    cont, via1, via2 = p["Cont"], p["Via1"], p["Via2"]
    act, poly = p["Activ"], p["GatPoly"]
    m1, m2 = p["Metal1"], p["Metal2"]
    ia = cont.bottom.index(act)
    ip = cont.bottom.index(poly)

    def spacing(a, b):
        for s in kit.tech().tech.primitives:
            if type(s).__name__ == "Spacing":
                names1 = {x.name for x in s.primitives1}
                names2 = {x.name for x in (s.primitives2 or ())}
                if (a in names1 and b in names2) or (b in names1 and a in names2):
                    return s.min_space
        raise KeyError((a, b))

    def gate_impl():
        for s in kit.tech().tech.primitives:
            if type(s).__name__ == "Spacing" and "lv_nmos" in str(s.primitives1):
                return s.min_space
        raise KeyError("gate-pSD spacing")

    return Rules(
        cont_w=cont.width, cont_act_enc=cont.min_bottom_enclosure[ia].max(),
        cont_poly_enc=cont.min_bottom_enclosure[ip].max(),
        cont_gate_space=nmos.computed.min_contactgate_space,
        poly_ext=nmos.computed.min_polyactive_extension,
        poly_space=poly.min_space, poly_act_space=spacing("Activ", "GatPoly"),
        cont_act_space=spacing("Cont", "Activ"),
        m1_w=m1.min_width, m1_space=m1.min_space, m1_area=m1.min_area,
        m1_wide_space=min(sp for (_, sp) in m1.space_table),
        v1_w=via1.width, v1_enc_lo=via1.min_bottom_enclosure[0].min(),
        v1_enc_hi=via1.min_bottom_enclosure[0].max(),
        v1_top_enc_lo=via1.min_top_enclosure[0].min(), v1_top_enc_hi=via1.min_top_enclosure[0].max(),
        v2_w=via2.width, v2_enc_lo=via2.min_bottom_enclosure[0].min(),
        v2_enc_hi=via2.min_bottom_enclosure[0].max(),
        mx_w=m2.min_width, mx_space=m2.min_space, mx_area=m2.min_area,
        act_space=act.min_space, act_impl_space=spacing("Activ", "pSD"),
        gate_impl_space=gate_impl(), psd_enc_same=act.min_implant_enclosure_same_type[0].max()
        if act.min_implant_enclosure_same_type else 0.0,
    )


# ----------------------------------------------------------------------------- declarations
@dataclass
class MosString:
    """A row of NMOS fingers sharing one diffusion.

    contacts: net of each source/drain contact, left to right (len = fingers + 1)
    gates:    net of each finger's gate (len = fingers)
    band:     row of the slice (0 = bottom)
    gate_mode: 'pads' (a poly pad and a stub per finger, south) or 'strap' (one poly strap
               south joining all fingers, contacted at the east end: all gates one net)
    rail_nets: contact nets that go straight down to the band's bottom rail in Metal1
    """
    name: str
    contacts: list
    gates: list
    w_f: float
    l: float
    band: int
    gate_mode: str = "pads"
    rail_nets: tuple = ()
    # filled by placement
    x0: float = 0.0
    y_act: tuple = (0.0, 0.0)
    pitch: float = 0.0


@dataclass
class Res:
    name: str
    net_top: str
    net_bottom: str
    kind: str          # 'Rppd' or 'Rsil'
    w: float
    l: float
    band: int
    x: float = 0.0
    y: float = 0.0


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
