"""SG13G2's back-end stack from the kit's ITF, and the one-tenth-wavelength length of a
TopMetal2 line over a Metal1 ground at 40 GHz.

ITF layering convention used here (the Synopsys ITF convention), checked below:
* the file lists layers top to bottom; heights accumulate over DIELECTRIC layers only
  (z = 0 at the bottom of the lowest listed dielectric, the top of the substrate);
* a CONDUCTOR's bottom sits on the top of the dielectric listed directly below it, and its
  THICKNESS reaches up into the dielectric(s) listed above it; it is embedded in them.
Checks: (1) every conductor is buried: the dielectrics listed between it and the next
conductor above are at least as thick as it (TopMetal2 = 3.0 um in two oxTopMetal2 layers of
1.5 um: the oxide's top is exactly the metal's top, and the nitride lies on both);
(2) the heights reproduce the kit's Magic extraction deck: its TopMetal2-to-Metal1 and
TopMetal2-to-substrate area capacitances (aF/um^2) equal eps0*eps_r/h for the h computed
here (within 2 %). Were conductor thicknesses added to the heights as well, h(TM2-M1) would be
~6 um larger and check (2) would fail.

Effective permittivity of a strip of width W at height h over a ground plane:
* Hammerstad-Jensen (1980) quasi-static microstrip with thickness correction, substrate =
  the oxide between Metal1's top and TopMetal2's bottom (one eps_r: every ITF dielectric there
  is 4.1), air above. This ignores the cover and is the LOWER bound.
* Fully buried in the oxide: eps_eff = eps_r(oxide) = 4.1 would hold if the oxide went on
  forever above the strip; the real cover is 3.0 um of oxide beside the strip (its own
  thickness), 0.4 um of nitride (6.6) over it, then air.
* The real cover, solved: a 2-D finite-volume field solution (field2d.py) of the cross-section
  with the ITF's layers, eps_eff = C / C(vacuum). This is the number used; the closed forms
  bracket it. Stated treatment of the cover: HJ gives the open microstrip, the solver adds the
  oxide beside the metal and the nitride; the nitride (6.6 > 4.1) is thin (0.4 um against a
  field extending ~h = 9.7 um) and adds little.
One-tenth wavelength: l = c / (10 f sqrt(eps_eff)).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import field2d, kit

EPS0 = field2d.EPS0
C0 = field2d.C0
F_SIG = 40e9          # the paper's frequency
FRACTION = 10         # one-tenth of the wavelength


def itf_path() -> Path:
    return kit.kit_path("libs.tech", "parasitics", "itf", "sg13g2_typ.itf")


def magic_extract_tech() -> Path:
    return kit.kit_path("libs.tech", "magic", "ihp-sg13g2-extract.tech")


@dataclass
class Layer:
    kind: str            # 'DIELECTRIC' or 'CONDUCTOR'
    name: str
    thickness: float
    er: float | None = None
    rpsq: float | None = None
    wmin: float | None = None
    smin: float | None = None
    z0: float = 0.0
    z1: float = 0.0


def parse_itf(path: Path | None = None) -> list[Layer]:
    """The ITF's DIELECTRIC and CONDUCTOR lines, top to bottom as listed."""
    txt = (path or itf_path()).read_text()
    out = []
    for m in re.finditer(r"^\s*(DIELECTRIC|CONDUCTOR)\s+(\S+)\s*\{([^}]*)\}", txt, re.M):
        kind, name, body = m.groups()
        kv = dict(re.findall(r"(\w+)\s*=\s*([-0-9.eE+]+)", body))
        f = lambda k: float(kv[k]) if k in kv else None  # noqa: E731
        out.append(Layer(kind, name, float(kv["THICKNESS"]), er=f("ER"), rpsq=f("RPSQ"),
                         wmin=f("WMIN"), smin=f("SMIN")))
    if not out:
        raise RuntimeError(f"no layers in {path or itf_path()}")
    return out


class Stack:
    """Absolute heights (um) of every layer, by the convention in the module docstring."""

    def __init__(self, layers: list[Layer] | None = None):
        self.layers = layers or parse_itf()
        z = 0.0
        for lay in reversed(self.layers):            # bottom up
            if lay.kind == "DIELECTRIC":
                lay.z0, lay.z1 = z, z + lay.thickness
                z = lay.z1
            else:
                lay.z0, lay.z1 = z, z + lay.thickness
        self.check_buried()

    def dielectrics(self):
        return [l for l in self.layers if l.kind == "DIELECTRIC"]

    def cond(self, name: str) -> Layer:
        for l in self.layers:
            if l.kind == "CONDUCTOR" and l.name == name:
                return l
        raise KeyError(name)

    def check_buried(self):
        """Convention check (1): each conductor ends inside the dielectrics above it, below the
        bottom of the next conductor up."""
        seq = list(reversed(self.layers))
        for i, l in enumerate(seq):
            if l.kind != "CONDUCTOR":
                continue
            above = 0.0
            for m in seq[i + 1:]:
                if m.kind == "CONDUCTOR":
                    break
                above += m.thickness
            if above + 1e-9 < l.thickness:
                raise RuntimeError(f"ITF convention broken: {l.name} ({l.thickness} um) pokes out of "
                                   f"the {above} um of dielectric above it")

    def eps_profile(self, z0: float, z1: float) -> list[tuple[float, float, float]]:
        """(z_bottom, z_top, eps_r) of the dielectrics between z0 and z1."""
        out = []
        for d in sorted(self.dielectrics(), key=lambda d: d.z0):
            a, b = max(d.z0, z0), min(d.z1, z1)
            if b > a + 1e-9:
                out.append((round(a, 4), round(b, 4), d.er))
        return out

    def h(self, top: str = "TopMetal2", bottom: str = "Metal1") -> float:
        """Height of top's bottom above bottom's top."""
        return round(self.cond(top).z0 - self.cond(bottom).z1, 4)


# ----------------------------------------------------------------------- checks on the heights
def magic_areacap(a: str, b: str) -> float:
    """The kit Magic deck's typical area capacitance (aF/um^2) of layer a over b ('well' for
    the substrate): the first 'defaultoverlap allmN metalN <b>' after '# topmetal2'."""
    txt = magic_extract_tech().read_text()
    m = re.search(rf"defaultoverlap\s+{a}\s+\S+\s+{b}\s+\S+\s+([0-9.]+)", txt)
    if not m:
        raise RuntimeError(f"no defaultoverlap {a} {b} in {magic_extract_tech()}")
    return float(m.group(1))


def line_cap_per_um(metal: str = "Metal2") -> float:
    """A minimum-width line's capacitance to the substrate [F/um] from the kit's Magic deck: its
    area capacitance times PDKMaster's minimum width plus the fringe of both edges (the deck's
    defaultareacap and defaultperimeter of allmN over metalN); neighbours are not counted."""
    n = metal[-1]
    txt = magic_extract_tech().read_text()
    area = re.search(rf"^\s*defaultareacap\s+allm{n}\s+metal{n}\s+([0-9.]+)", txt, re.M)
    perim = re.search(rf"^\s*defaultperimeter\s+allm{n}\s+metal{n}\s+([0-9.]+)", txt, re.M)
    if not (area and perim):
        raise RuntimeError(f"no defaultareacap/defaultperimeter of {metal} in {magic_extract_tech()}")
    w = kit.prim(metal).min_width
    return (float(area.group(1)) * w + 2 * float(perim.group(1))) * 1e-18


def check_against_magic(st: Stack) -> list[tuple[str, float, float]]:
    """Convention check (2): parallel-plate capacitance from the computed heights (series of the
    dielectrics in between) against the kit Magic deck's area capacitance."""
    tm2 = st.cond("TopMetal2")
    res = []
    for label, lo, key in (("TopMetal2-Metal1", st.cond("Metal1").z1, "allm1"),
                           ("TopMetal2-substrate", 0.0, "pwell")):
        inv = sum((b - a) / er for a, b, er in st.eps_profile(lo, tm2.z0))     # um
        c_itf = EPS0 / (inv * 1e-6) * 1e18 * 1e-12                            # aF/um^2
        c_mag = magic_areacap("allm7", key)
        res.append((label, c_itf, c_mag))
        if abs(c_itf / c_mag - 1) > 0.02:
            raise RuntimeError(f"ITF heights disagree with Magic's deck for {label}: {c_itf:.3f} vs {c_mag:.3f}")
    return res


# ----------------------------------------------------------------------- effective permittivity
def hj_eps_eff(u: float, er: float) -> float:
    """Hammerstad-Jensen effective permittivity of a zero-thickness microstrip, u = W/h."""
    a = 1 + math.log((u ** 4 + (u / 52) ** 2) / (u ** 4 + 0.432)) / 49 + math.log(1 + (u / 18.1) ** 3) / 18.7
    b = 0.564 * ((er - 0.9) / (er + 3)) ** 0.053
    return (er + 1) / 2 + (er - 1) / 2 * (1 + 10 / u) ** (-a * b)


def hj_z01(u: float) -> float:
    f = 6 + (2 * math.pi - 6) * math.exp(-(30.666 / u) ** 0.7528)
    return 60 * math.log(f / u + math.sqrt(1 + (2 / u) ** 2))


def hj_microstrip(w: float, h: float, t: float, er: float) -> dict:
    """Hammerstad-Jensen with their strip-thickness correction: eps_eff and Z0 (air above)."""
    u, tn = w / h, t / h
    du1 = tn / math.pi * math.log(1 + 4 * math.e / (tn * (1 / math.tanh(math.sqrt(6.517 * u))) ** 2))
    dur = 0.5 * (1 + 1 / math.cosh(math.sqrt(er - 1))) * du1
    u1, ur = u + du1, u + dur
    ee = hj_eps_eff(ur, er) * (hj_z01(u1) / hj_z01(ur)) ** 2
    z0 = hj_z01(ur) / math.sqrt(hj_eps_eff(ur, er))
    return {"eps_eff": ee, "Z0": z0}


def tenth_wavelength_um(eps_eff: float, f: float = F_SIG, frac: int = FRACTION) -> float:
    return C0 / (frac * f * math.sqrt(eps_eff)) * 1e6


def microstrip_solved(st: Stack, w: float) -> dict:
    """eps_eff, Z0 of one TopMetal2 strip of width w over an infinite Metal1-top ground plane,
    the real cover above (field2d)."""
    tm2, m1 = st.cond("TopMetal2"), st.cond("Metal1")
    zg = m1.z1
    layers = st.eps_profile(zg, 1e9)
    strip = [field2d.Box("S", -w / 2, tm2.z0, w / 2, tm2.z1)]
    _, c = field2d.solve(strip, layers, ground_z=zg)
    _, c0 = field2d.solve(strip, layers, ground_z=zg, vacuum=True)
    ee = c[0, 0] / c0[0, 0]
    return {"C": c[0, 0], "eps_eff": ee, "Z0": 1 / (C0 * math.sqrt(c[0, 0] * c0[0, 0]))}


def oxide_between(st: Stack) -> float:
    ers = {er for _, _, er in st.eps_profile(st.cond("Metal1").z1, st.cond("TopMetal2").z0)}
    if len(ers) != 1:
        raise RuntimeError(f"more than one permittivity between Metal1 and TopMetal2: {ers}")
    return ers.pop()


def report(w: float) -> dict:
    """The stack, h, and the effective permittivity and one-tenth wavelength of a TopMetal2
    strip of width w over the Metal1 ground three ways (the closed forms bracket the solution)."""
    st = Stack()
    tm2 = st.cond("TopMetal2")
    h, er = st.h(), oxide_between(st)
    hj = hj_microstrip(w, h, tm2.thickness, er)
    solved = microstrip_solved(st, w)
    return {"stack": st, "h": h, "er": er, "w": w, "hj": hj, "solved": solved,
            "magic": check_against_magic(st),
            "l_paper": tenth_wavelength_um(7.0),
            "l_hj": tenth_wavelength_um(hj["eps_eff"]), "l_buried": tenth_wavelength_um(er),
            "l_solved": tenth_wavelength_um(solved["eps_eff"])}
