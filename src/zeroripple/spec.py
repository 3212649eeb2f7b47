"""The slice spec: what a user sets for a current-mode slice, validated on construction.

Every spec is in SI units (metres, amperes, ohms, volts); a generator converts a length to the
drawing's microns with um() where it draws, nowhere else. Geometry limits (minimum channel
length, minimum resistor width) are read from the kit's PDKMaster technology, never retyped here.

SliceSpec: a current-mode slice. Cml2CmosSpec, ReplicaSpec, TermSpec, DecapSpec: the support
slices' stated targets and device choices. RowSpec: a slice made of slices.
"""
from __future__ import annotations

from dataclasses import dataclass, field, replace

from . import kit


class SpecError(ValueError):
    """A spec the library cannot build; the message names the fix."""


def um(metres: float) -> float:
    """A length in the drawing's microns, on the 0.1 nm the generators round to."""
    return round(metres * 1e6, 4)


LOADS = ("rppd", "rsil")


@dataclass(frozen=True)
class SliceSpec:
    """One current-mode slice.

    i_tail  : tail current per stage [A]
    swing   : single-ended output swing I_tail*R_load [V] (differential p-p is 2x)
    load    : load resistor device, 'rppd' or 'rsil'
    pair_w, pair_l, pair_nf : switching-pair device total width [m], length [m], fingers
    tail_w, tail_l, tail_nf : tail device
    res_w   : drawn resistor width [m]
    vdd     : nominal supply [V]
    lower_shift : for series-gated cells, how far below the upper-level input common mode
                  the lower-level (select) inputs sit [V] (a source-follower level shift)
    r_load_ohm : the load that gives `swing` at the tail current the mirror actually delivers
                 at typ (sizing.solve_load); None means swing / i_tail
    hold_w, hold_nf : a latch's hold (cross-coupled) pair, if smaller than the switching pair
    cap_w, cap_l, cap_nf : the peaking MOS capacitor of a source follower (0: none)
    r_load_p_ohm : the _P rail's load (RB) where it carries another current than the _N rail's
                 (cmos2cml: its two input states bias the tail differently); None: r_load_ohm
    in_shift, out_shift : a level-shifting buffer's input common mode below the upper level and
                  its output levels below VDD [V]: its loads hang from VLS, one shift resistor
                  (r_shift_ohm, carrying the whole tail current) below VDD, so its outputs can
                  drive a lower-level input (the select of cml_sel2); 0 for every other cell
    r_shift_ohm : the shift resistor that gives out_shift at the mirrored tail current at typ
                  (sizing.solve_load scales it with the load); None means out_shift / i_tail
    ref_w, ref_nf, ref_drop : cmos2cml's reference branch: a sink of the tail's finger and length
                  (ref_w total) from the bias track under an rppd chain from VDD sized for a
                  ref_drop [V] drop at typ: VREF = VDD - ref_drop, the CMOS input's threshold
    """
    i_tail: float = 150e-6
    swing: float = 0.25
    load: str = "rppd"
    pair_w: float = 8e-6
    pair_l: float = 0.13e-6
    pair_nf: int = 8
    tail_w: float = 30e-6
    tail_l: float = 0.20e-6
    tail_nf: int = 20
    res_w: float = 0.5e-6
    vdd: float = 1.20
    lower_shift: float = 0.0
    drive: int = 1
    r_load_ohm: float | None = None
    hold_w: float | None = None
    hold_nf: int | None = None
    cap_w: float = 0.0
    cap_l: float = 0.0
    cap_nf: int = 1
    ref_w: float = 0.0
    ref_nf: int = 1
    ref_drop: float = 0.0
    r_load_p_ohm: float | None = None
    in_shift: float = 0.0
    out_shift: float = 0.0
    r_shift_ohm: float | None = None

    def __post_init__(self):
        if self.load not in LOADS:
            raise SpecError(f"load '{self.load}' unknown: use one of {LOADS}")
        if not (1e-6 <= self.i_tail <= 5e-3):
            raise SpecError(f"i_tail {self.i_tail:g} A outside 1 uA..5 mA: set a tail current in that range")
        if not (0.05 <= self.swing < self.vdd / 2):
            raise SpecError(f"swing {self.swing:g} V outside 0.05 V..VDD/2: lower the swing")
        lmin = kit.prim("sg13g2_lv_nmos").computed.min_l * 1e-6
        wmin = kit.prim("sg13g2_lv_nmos").computed.min_w * 1e-6
        for nm in ("pair", "tail"):
            w, l, nf = getattr(self, f"{nm}_w"), getattr(self, f"{nm}_l"), getattr(self, f"{nm}_nf")
            if l < lmin - 1e-12:
                raise SpecError(f"{nm}_l {l*1e6:.3f} um is below the kit minimum {lmin*1e6:.3f} um: raise it")
            grid = kit.tech().tech.grid
            if nf >= 1 and abs(round(w * 1e6 / nf / grid) * grid - w * 1e6 / nf) > 1e-9:
                raise SpecError(f"{nm}_w/{nm}_nf = {w/nf*1e6:.4f} um is off the kit's {grid} um grid: "
                                f"choose a finger count that divides {nm}_w on the grid")
            if nf < 1 or w / nf < wmin - 1e-12:
                raise SpecError(f"{nm}_w/{nm}_nf = {w/nf*1e6:.3f} um per finger is below the kit minimum "
                                f"{wmin*1e6:.3f} um: use fewer fingers or a wider device")
        if self.in_shift < 0 or self.out_shift < 0 or self.in_shift + self.out_shift >= self.vdd / 2:
            raise SpecError(f"level shifts in {self.in_shift:g} V / out {self.out_shift:g} V: each >= 0 and "
                            f"together below VDD/2; use a smaller shift per stage and chain stages")
        rmin = kit.prim(self.load.capitalize()).min_width * 1e-6
        if self.res_w < rmin - 1e-12:
            raise SpecError(f"res_w {self.res_w*1e6:.2f} um below {self.load} minimum {rmin:.2f} um: widen it")

    def finger_w(self, dev: str) -> float:
        """Finger width [um] of 'pair', 'hold' or 'tail', on the kit's drawing grid."""
        return round(self.size(dev)[0] * 1e6 / self.size(dev)[2], 4)

    def size(self, dev: str) -> tuple[float, float, int]:
        """(w, l, nf) of a device class; a latch's hold pair defaults to the switching pair."""
        if dev == "hold":
            return (self.hold_w or self.pair_w, self.pair_l, self.hold_nf or self.pair_nf)
        if dev == "ref":
            return (self.ref_w, self.tail_l, self.ref_nf)
        return (getattr(self, f"{dev}_w"), getattr(self, f"{dev}_l"), getattr(self, f"{dev}_nf"))

    @property
    def input_spec(self) -> "SliceSpec":
        """The spec whose swing and shifts set its inputs' levels on a bench: its own."""
        return self

    @property
    def r_load(self) -> float:
        """The load: as solved by sizing.solve_load (recorded in the library), or swing/i_tail."""
        return self.r_load_ohm if self.r_load_ohm else self.swing / self.i_tail

    @property
    def r_shift(self) -> float:
        """A level-shifting buffer's shift resistor from VDD to VLS (0: none)."""
        if not self.out_shift:
            return 0.0
        return self.r_shift_ohm if self.r_shift_ohm else self.out_shift / self.i_tail

    def scaled(self, drive: int) -> "SliceSpec":
        """The same swing at `drive` times the current (x2: twice the drive into twice the load)."""
        return replace(self, i_tail=self.i_tail * drive, pair_w=self.pair_w * drive,
                       pair_nf=self.pair_nf * drive, tail_w=self.tail_w * drive,
                       tail_nf=self.tail_nf * drive, res_w=self.res_w * drive, drive=drive)


@dataclass(frozen=True)
class Cml2CmosSpec:
    """What the converter must do, and the device sizes chosen for it (cml2cmos).

    rate_gbps     : PRBS7 rate the bench runs (1 Gbit/s), zero bit errors at typ and slow
    level_frac    : Z high/low within this fraction of VDD of the rails (10 %)
    load          : the kit cell whose input Z drives in the bench
    tail          : the library's tail density (cml_tail_mirror's spec: its diode, 20 x 1.5/0.2 um
                    per 150 uA, i.e. 7.5 uA per finger)
    cml           : the CML levels its input takes (cml_buf_x1's spec: the library's swing)
    tail_fingers  : tail fingers at that density: 8 -> 60 uA, 0.4 x cml_buf_x1's. Extracted, Z's
                    worst delay is 478 ps at typ and 542 ps at slow, inside the 1 ns bit;
                    12 fingers (and a 6 um pair) bought ~35 ps at slow for +40 % current
    pair_w, pair_nf : each side of the pair, fingers per side (L = pair_l)
    mirror_w, mirror_nf : each mirror PMOS, fingers (L = mirror_l). OUT rises with the
                    mirror's current: extracted, 1.6 -> 2.0 um took Z's worst delay at slow
                    from 596 to 539 ps; wider fingers no longer leave four lanes above band 1
    inv1_n/p, inv2_n/p : inverter NMOS/PMOS widths, *_nf fingers. inv1's PMOS is three
                    times its NMOS (0.74/2.24 um): its threshold sits higher, nearer the middle of
                    OUT's 0.40..1.15 V (typ) instead of near its low end, which OUT approaches
                    only slowly (extracted, Z's falling delay at typ 522 -> 453 ps). inv2 is the
                    kit's inv_1 doubled (1.48/2.24 um) and drives the kit cell and the wiring
    """
    tail: SliceSpec
    cml: SliceSpec
    rate_gbps: float = 1.0
    level_frac: float = 0.10
    load: str = "sg13g2_buf_1"
    tail_fingers: int = 8
    pair_w: float = 4.0e-6
    pair_nf: int = 4
    pair_l: float = 0.13e-6
    mirror_w: float = 2.0e-6
    mirror_nf: int = 2
    mirror_l: float = 0.13e-6
    inv_l: float = 0.13e-6
    inv1_n: float = 0.74e-6
    inv1_n_nf: int = 1
    inv1_p: float = 2.24e-6
    inv1_p_nf: int = 4
    inv2_n: float = 1.48e-6
    inv2_n_nf: int = 2
    inv2_p: float = 2.24e-6
    inv2_p_nf: int = 4

    @property
    def input_spec(self) -> SliceSpec:
        """The spec whose swing and shifts set its input's levels on a bench."""
        return self.cml

    def finger(self, w: float, nf: int) -> float:
        """A finger of w [m] in nf fingers [um], on the kit's grid and above its minimum width."""
        g = kit.tech().tech.grid
        f = um(w) / nf
        if abs(round(f / g) * g - f) > 1e-9:
            raise SpecError(f"cml2cmos: {um(w)} um in {nf} fingers is off the {g} um grid")
        if f < kit.prim("sg13g2_lv_nmos").computed.min_w - 1e-9:
            raise SpecError(f"cml2cmos: {f} um fingers below the kit minimum width")
        return round(f, 4)

    def tail_device(self):
        """(finger w [um], l [um], fingers, current [A]) of the tail, at the library's density."""
        m = self.tail
        return m.finger_w("tail"), um(m.tail_l), self.tail_fingers, m.i_tail / m.tail_nf * self.tail_fingers


@dataclass(frozen=True)
class ReplicaSpec:
    """cml_bias_replica: a replica of buf's loaded half and the error amplifier's counts and
    lengths (the generator's docstring says why each).

    buf : the slice whose swing the replica holds (cml_buf_x1's spec)
    *_segments : resistor chains in the longest segment the band holds (rr: buf's segment)
    *_nf, *_l  : device fingers and channel lengths"""
    buf: SliceSpec
    rr_segments: int = 4          # replica load: twice cml_buf_x1's two-segment load
    rt_segments: int = 3          # error-amplifier tail resistor
    rl_segments: int = 7          # its load: 7/6 of twice the tail
    rg_segments: int = 2          # lag resistor
    rf_segments: int = 1          # IREF -> VBIAS
    pair_nf: int = 12             # per side
    pair_l: float = 0.3e-6
    mf_nf: int = 2
    mf_l: float = 0.3e-6
    mn_nf: int = 4
    mn_l: float = 0.2e-6
    ms_nf: int = 4
    mp_nf: int = 2
    m3_nf: int = 20
    mcl_nf: int = 5
    mcl_l: float = 2.0e-6
    mcl0_nf: int = 6              # more of the lag capacitor, in band 0 east of the mirror string


@dataclass(frozen=True)
class TermSpec:
    """cml_term50: r_term [ohm] per rail to VDD at typ, drawn as one rppd of width res_w [m]:
    a short, wide resistor (the heads' contact rows are 14 contacts wide); at 5 um the two ends
    are 14 ohm of the 50 and the body 0.69 um long, above rppd's minimum length, and the slice
    stays 12 um wide."""
    r_term: float = 50.0
    res_w: float = 5.0e-6


@dataclass(frozen=True)
class DecapSpec:
    """cml_decap: finger length l_cap [m] and nf fingers in each of the bands (those whose lower
    rail is VSS). At 1 um, 72 % of the string pitch is gate (contact + two contact-gate spaces is
    0.38 um of the pitch) while the channel's series resistance stays small (~7 ohm over all
    fingers at typ: an RC corner far above the logic's rates)."""
    l_cap: float = 1.0e-6
    nf: int = 10
    bands: tuple = (0, 2)

