"""Current-mode slices: cml_buf_x1 (one pair over a tail) and cml_sel2 (series-gated selector).

Each class declares its topology from the spec (create_netlist via SliceLayout) and places it
in named steps: place_tail, place_pairs, place_loads, route_bay. Vertical positions come from the
frame's Metal3 tracks and the kit's rules; nothing is placed at a literal coordinate.
"""
from __future__ import annotations

from .. import sizing
from ..spec import um
from ..layout import MosString
from .cml_slice import CmlSlice, _apart, _unique, free_tracks


class CmlStack(CmlSlice):
    """A current-mode slice as a stack of bands, declared topologically:

    band 0: the tail string (gate strap on the bias track, sources on the VSS rail) and the
            lower-level strings beside it (gate pads on the first track above the bias track);
    band 1: the upper-level strings;
    band 2: the loads (if the cell has loads).

    Lanes are allocated bottom-up: lower gates below band 0, band 0 contacts, band 1 gates,
    band 1 contacts; every net with more than one lane, and every pin, gets one Metal2 column
    in the east bay (the record gives the name and pins). Subclasses set NETS (internal name ->
    pin/net name) and build their strings in declare()."""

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

    @classmethod
    def create(cls, rec, make=None):
        """From a record: its spec, sized for its topology (sizing.size)."""
        return cls(rec.spec, sizing.size(rec.spec, rec.topology))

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

    def declare(self):
        self.mt = self.tail_string(0)
        self.strings = [self.mt, self.pair("MP", "Z_N", "Z_P", "TAIL", "A_P", "A_N", 1)]


class CmlBufLs(CmlBuf):
    """Level-shifting buffer: the buffer's pair and tail, its two loads hanging from VLS, one
    shift resistor RS (the whole tail current) below VDD: both output levels sit out_shift
    lower. Z = A."""
    LOAD_HEAD = "VLS"
    EXTRA_NAMES = ("RS",)

    def extra_chains(self, sized) -> list:
        b = sized["budget"]
        return [("VLS", b["shift_segments"], um(b["shift_l"]))]


class CmlSel2(CmlStack):
    """Series-gated 2:1 selector: D0/D1 pairs (band 1) over the select pair and the tail (band 0).
    Z = S ? D1 : D0."""

    HOLD = "pair"      # size class of the D0 pair (the latch's hold pair)

    def declare(self):
        self.mt = self.tail_string(0)
        self.strings = [self.mt,
                        self.pair("MS", "T0", "T1", "TAIL", "S_N", "S_P", 0),
                        self.pair("M0", "Z_N", "Z_P", "T0", "D0_P", "D0_N", 1, self.HOLD),
                        self.pair("M1", "Z_N", "Z_P", "T1", "D1_P", "D1_N", 1)]


class CmlXor2(CmlSel2):
    """XOR: the selector with D0 = A and D1 = not A (pair gates crossed), S = B. Z = A ^ B."""
    NETS = {"D0_P": "A_P", "D0_N": "A_N", "D1_P": "A_N", "D1_N": "A_P", "S_P": "B_P", "S_N": "B_N"}


class CmlLatch(CmlSel2):
    """Latch: track pair (D) and hold pair (cross-coupled on Q) over the clock pair.
    Q follows D while CLK is high and holds while CLK is low."""
    NETS = {"D1_P": "D_P", "D1_N": "D_N", "D0_P": "Q_P", "D0_N": "Q_N",
            "S_P": "CLK_P", "S_N": "CLK_N", "Z_P": "Q_P", "Z_N": "Q_N"}
    HOLD = "hold"


class CmlAnd2(CmlStack):
    """AND: the A pair on the B_P branch of the lower B pair; B_N's branch pulls Z_P directly.
    Z = A & B."""

    def declare(self):
        self.mt = self.tail_string(0)
        self.strings = [self.mt,
                        self.pair("MB", "T", "Z_P", "TAIL", "B_P", "B_N", 0),
                        self.pair("MA", "Z_N", "Z_P", "T", "A_P", "A_N", 1)]


class CmlCmos2Cml(CmlStack):
    """CMOS to CML: the CMOS input A against the reference VREF over the tail (band 1); VREF is
    the node of a reference branch, an rppd chain RC from VDD over the sink MR from the bias
    track (band 0, beside the tail). Z = A."""

    def extra_chains(self, sized):
        b = sized["budget"]
        return [("VREF", b["ref_segments"], um(b["ref_l"]))]

    def declare(self):
        sp = self.spec
        self.mt = self.tail_string(0)
        w, l, nf = sp.size("ref")
        mr = MosString("MR", ["VSS" if i % 2 == 0 else "VREF" for i in range(nf + 1)], ["VBIAS"] * nf,
                       round(um(w) / nf, 4), um(l), 0, gate_mode="strap", rail_nets=("VSS",))
        self.strings = [self.mt, mr, self.pair("MP", "Z_N", "Z_P", "TAIL", "A", "VREF", 1)]


class CmlSf(CmlStack):
    """Source follower pair: each input drives a follower (drain VDD) whose source is the output,
    pulled down by a current source from the bias track. Z = A, one Vgs lower."""
    HAS_LOADS = False

    def declare(self):
        sp = self.spec
        nf = sp.tail_nf
        cs = ["VSS" if i % 2 == 0 else ("Z_P" if i < nf else "Z_N") for i in range(2 * nf + 1)]
        self.mt = MosString("MI", cs, ["VBIAS"] * (2 * nf), sp.finger_w("tail"), um(sp.tail_l), 0,
                            gate_mode="strap", rail_nets=("VSS",))
        self.strings = [self.mt, self.pair("MF", "Z_P", "Z_N", "VDD", "A_P", "A_N", 1)]
        self.strings += self.peaking()

    def peaking(self):
        return []


class CmlSfCp(CmlSf):
    """Source follower with capacitive peaking: a MOS capacitor (sg13_lv_nmos, source and drain
    on the output, gate on the input) across each follower's gate and source."""

    def peaking(self):
        sp = self.spec
        w, l, nf = sp.size("cap")
        out = []
        for side in ("P", "N"):
            out.append(MosString(f"MC{side}", [f"Z_{side}"] * (nf + 1), [f"A_{side}"] * nf,
                                 sp.finger_w("cap"), um(l), 1))
        return out
