"""cml_bias_replica: the tail bias set by a replica half-circuit, so that the swing of every
slice on the bias track holds across corners (cml_tail_mirror sets a current instead, and the
swing I_tail * R_load then moves with the resistor corner and the tail's channel-length
modulation).

Topology (hand CDL: cells/cml_bias_replica/cml_bias_replica.cdl):

* Replica: RR (VDD -> X, 4 segments of cml_buf_x1's load segment, i.e. twice its load), MSW
  (cml_buf_x1's switching device, gate at VDD, X -> T), MTR (the library's tail, gate on the
  bias track). X = VDD - 2 * I_tail * R_load.
* Reference: MN, an NMOS diode from VDD (gate and drain on VDD, source VREF), carrying a copy
  of IREF (MS): VREF = VDD - Vgs(MN). The loop makes 2 * I_tail * R_load = Vgs(MN), so the
  swing is half a gate-source voltage: independent of VDD and of the resistor corner, and a
  Vgs at this current density moves only ~4 % over the MOS corners (measured: replica_bench).
* Error amplifier, stage 1: the pair M1 (gate X) / M2 (gate VREF), drain of M1 = D1 loaded
  by RL (7 segments) from VDD, drain of M2 on VDD, common source E over the resistor tail RT
  (3 segments). RL = (7/6) * 2 * RT: the tail current ~(VDD - swing - Vgs)/RT makes D1 nearly
  independent of VDD (exactly so at RL = 2 RT without body effect; 7/6, chosen in simulation,
  compensates the body effect of MN and M1, whose sources follow VDD).
* Level shift and output: the follower MF (gate D1) drives G3, held by the diode MP; M3
  (gate G3, the tails' finger at their density) sinks IREF from the pin node IREF, which is
  the loop's only high-impedance node. In equilibrium M3 carries exactly IREF, so G3 is a
  diode voltage at IREF's density and MS (gate G3) is an exact copy of IREF for the
  reference. IREF reaches the bias track through RF (one segment: IREF and VBIAS are separate
  pins; no DC current flows in RF).
* Compensation: the dominant pole is the bias track (IREF's node is high impedance, the loop
  integrates onto the tails' gate capacitance); the lag network RG (2 segments) + MOS capacitor
  MCL (band 2) || MCL0 (band 0) on D1 lowers the loop's gain above a few tens of MHz. The track
  needs about 2 pF besides the slice: >= 24 cml_buf_x1 tails (the step response settles with 16
  at typ/slow/fast), see replica_bench.step_response and the report. More tails only add
  margin: the dominant pole moves down.
* Polarity: X above VREF (swing too small) -> M1 takes more -> D1 falls -> G3 falls -> M3
  sinks less of IREF -> VBIAS rises -> more tail current.

Placement (three bands, as the CML slices): band 0 MTR (strap on the bias track), the G3
mirror string MS | MP | M3 (strap one track up) and MCL0 (strap one more up); band 1 MSW over
MTR, MN over MS, the pair, MF; band 2 the resistor chains (RR over MSW, RT and RL|RG over the
pair, RF) and MCL. Nets local to a group (T, X, VREF, E) are joined by Metal2 columns standing
on their own contacts; Metal3 tracks are shared by nets whose segments are a space apart;
G3, D1, Q, VBIAS, IREF (the pin), and the VDD and VSS rail joins are east-bay columns.
Every size is a count of the library's own
devices or of the longest rppd segment the band holds (layout.max_load_length).
"""
from __future__ import annotations

import math

from .. import kit, sizing
from .. import topology as T
from ..layout import LayoutError, MosString, Res, _on_grid
from ..drawing import max_load_length
from ..spec import ReplicaSpec, um
from .cml_slice import CmlSlice, _is_rail_track, pair_pattern


def _chain(name: str, nodes: list, kind: str, w: float, l: float, band: int = 2) -> list:
    """Series segments between consecutive nodes; even segments have nodes[i] on top, odd
    ones nodes[i + 1] (so that consecutive segments share a head side)."""
    out = []
    for i in range(len(nodes) - 1):
        top, bot = (nodes[i], nodes[i + 1]) if i % 2 == 0 else (nodes[i + 1], nodes[i])
        out.append(Res(f"{name}{i + 1}", top, bot, kind, w, l, band))
    return out


class CmlBiasReplica(CmlSlice):

    def __init__(self, spec: ReplicaSpec):
        self.rs = rs = spec                             # the design counts (module docstring)
        self.buf_spec = spec.buf
        sp = self.buf_spec
        sized = sizing.size(sp, T.BUF)
        super().__init__(sp, sized)
        self.seg_buf = self.res_l                       # cml_buf_x1's load segment [um]
        self.seg_long = max_load_length(sp.load, um(sp.res_w))   # longest segment of the band
        self.seg_long = round(math.floor(self.seg_long / (kit.tech().tech.grid) + 1e-6) * kit.tech().tech.grid, 4)
        w_tail, l_tail = sp.finger_w("tail"), um(sp.tail_l)
        w_sw, l_sw = sp.finger_w("pair"), um(sp.pair_l)
        self.w_b1 = self.band1_finger()
        kind = "Rppd" if sp.load == "rppd" else "Rsil"
        rw = um(sp.res_w)
        # band 0
        nt = sp.tail_nf
        self.mtr = MosString("MTR", ["VSS" if i % 2 == 0 else "T" for i in range(nt + 1)], ["VBIAS"] * nt,
                             w_tail, l_tail, 0, gate_mode="strap", rail_nets=("VSS",))
        c = []
        for i in range(rs.ms_nf):
            c.append("VSS" if i % 2 == 0 else "VREF")
        c += ["VSS", "G3"] + ["VSS" if i % 2 == 0 else "IREF" for i in range(rs.m3_nf + 1)]
        # MS | MP | M3 in one string (one strap, matched): MP's two fingers share the G3 contact
        assert rs.mp_nf == 2 and len(c) == rs.ms_nf + rs.mp_nf + rs.m3_nf + 1
        self.mg = MosString("MG", c, ["G3"] * (len(c) - 1), w_tail, l_tail, 0, gate_mode="strap",
                            rail_nets=("VSS",))
        # band 1
        ns = sp.pair_nf
        self.msw = MosString("MSW", ["X" if i % 2 == 0 else "T" for i in range(ns + 1)], ["VDD"] * ns,
                             w_sw, l_sw, 1)
        self.mn = MosString("MN", ["VDD" if i % 2 == 0 else "VREF" for i in range(rs.mn_nf + 1)],
                            ["VDD"] * rs.mn_nf, self.w_b1, um(rs.mn_l), 1, rail_nets=("VDD",))
        pc, pg = pair_pattern(rs.pair_nf, "D1", "VDD", "E", "X", "VREF")
        self.mpair = MosString("MAB", pc, pg, self.w_b1, um(rs.pair_l), 1)
        self.mf = MosString("MF", ["VDD" if i % 2 == 0 else "G3" for i in range(rs.mf_nf + 1)],
                            ["D1"] * rs.mf_nf, self.w_b1, um(rs.mf_l), 1)
        # band 2: the lag capacitor (strap south, source/drain on the VSS rail below)
        self.mcl = MosString("MCL", ["VSS"] * (rs.mcl_nf + 1), ["Q"] * rs.mcl_nf, self.band2_finger(),
                             um(rs.mcl_l), 2, gate_mode="strap", rail_nets=("VSS",))
        self.mcl0 = MosString("MCL0", ["VSS"] * (rs.mcl0_nf + 1), ["Q"] * rs.mcl0_nf, self.band0_cap_finger(),
                              um(rs.mcl_l), 0, gate_mode="strap", rail_nets=("VSS",))
        self.strings = [self.mtr, self.mg, self.msw, self.mn, self.mpair, self.mf, self.mcl, self.mcl0]
        # resistor chains
        self.rr = _chain("RR", ["VDD"] + [f"RR_{i}" for i in range(1, rs.rr_segments)] + ["X"], kind, rw,
                         self.seg_buf)
        self.rt = _chain("RT", ["E"] + [f"RT_{i}" for i in range(1, rs.rt_segments)] + ["VSS"], kind, rw,
                         self.seg_long)
        nl, ng = rs.rl_segments, rs.rg_segments
        nodes = ["VDD"] + [f"RL_{i}" for i in range(1, nl)] + ["D1"] + [f"RG_{i}" for i in range(1, ng)] + ["Q"]
        self.rl = _chain("RL", nodes, kind, rw, self.seg_long)
        for i, rr in enumerate(self.rl[nl:]):
            rr.name = f"RG{i + 1}"
        self.rf = _chain("RF", ["IREF"] + [f"RF_{i}" for i in range(1, rs.rf_segments)] + ["VBIAS"], kind, rw,
                         self.seg_long)
        self.resistors = self.rr + self.rt + self.rl + self.rf

    # ------------------------------------------------------------------ geometry from the rules
    def pad_offset(self) -> float:
        r = self.r
        pad = r.cont_w + 2 * r.cont_poly_enc
        return max(r.poly_ext, r.cont_act_space + r.cont_w / 2 - pad / 2) + pad / 2

    def contact_lane_tracks(self, pad_track: int, w_f: float) -> int:
        """First Metal3 track a string's contacts reach with the given pad track and finger."""
        r = self.r
        top = self.f.m3_track_y(pad_track) + self.pad_offset() + w_f
        return self.first_track_at_or_above(top - r.cont_act_enc - r.cont_w / 2)

    def band1_finger(self) -> float:
        """Band-1 finger of the error amplifier: the widest that leaves three contact tracks
        below the band's upper rail (pads on the band's lowest pad track)."""
        f, r = self.f, self.r
        pad = self.pad_track_for_band(1)
        top_track = round(f.row_h * 2 / f.m3_pitch) - 1        # below the VSS rail at 7.56
        want = top_track - 2
        y_via = f.m3_track_y(want)
        w = y_via + r.cont_act_enc + r.cont_w / 2 - f.m3_track_y(pad) - self.pad_offset()
        g2 = 2 * kit.tech().tech.grid
        return round(math.floor(w / g2 + 1e-6) * g2, 4)

    def band2_finger(self) -> float:
        """The lag capacitor's finger: from its strap (lowest pad track of band 2) to the
        band's top, less the Metal1 space, and no higher than N+ may reach under a kit cell
        in the row above (nplus_top)."""
        f, r = self.f, self.r
        pad = self.pad_track_for_band(2)
        _, hi = f.free_bands()[2]
        g2 = 2 * kit.tech().tech.grid           # an even number of grid steps: the finger's centre on grid
        top = min(hi - r.m1_space, self.nplus_top())
        w = top - f.m3_track_y(pad) - self.pad_offset() - kit.tech().tech.grid
        return round(math.floor(w / g2 + 1e-6) * g2, 4)

    def band0_cap_finger(self) -> float:
        """Band-0 part of the lag capacitor: strap two tracks above the bias track (above the
        mirror string's strap), finger up to the band's top less the Metal1 space."""
        f, r = self.f, self.r
        pad = round(f.bias_y / f.m3_pitch) + 2
        _, hi = f.free_bands()[0]
        g2 = 2 * kit.tech().tech.grid
        w = hi - r.m1_space - f.m3_track_y(pad) - self.pad_offset() - kit.tech().tech.grid
        return round(math.floor(w / g2 + 1e-6) * g2, 4)

    # ------------------------------------------------------------------ lanes: segments per track
    def lane(self, net: str, track: int, xa: float, xb: float):
        """A Metal3 lane segment; several nets may share a track when their segments are a
        Metal3 space apart (segments of one net on one track merge)."""
        r = self.r
        x0, x1 = self.lane_span(net, track, xa, xb)
        segs = self.m3.setdefault(track, [])
        mine = [s for s in segs if s[2] == net]
        for s in mine:
            x0, x1 = min(x0, s[0]), max(x1, s[1])
            segs.remove(s)
        for a, b, n in segs:
            if a < x1 + r.mx_space - 1e-6 and x0 < b + r.mx_space - 1e-6:
                raise LayoutError(f"{self.name}: Metal3 track {track}: {net} [{x0:.2f},{x1:.2f}] "
                                  f"meets {n} [{a:.2f},{b:.2f}]")
        segs.append((x0, x1, net))

    def draw_lanes(self):
        r = self.r
        bias = round(self.f.bias_y / self.f.m3_pitch)
        for track, segs in sorted(self.m3.items()):
            y = self.f.m3_track_y(track)
            for x0, x1, net in segs:
                if net == "VBIAS" and track == bias:
                    x0, x1 = 0.0, self.width
                elif x0 < r.mx_space / 2 - 1e-6 or x1 > self.width - r.mx_space / 2 + 1e-6:
                    raise LayoutError(f"{self.name}: lane {net} on track {track} too close to the slice edge")
                self.rect("Metal3", net, x0, y - r.mx_w / 2, x1, y + r.mx_w / 2,
                          pin=(net == "VBIAS" and track == bias))

    def finish_width(self, last_col: int):
        right = max([self.f.m2_track_x(last_col) + self.f.m2_pitch / 2] +
                    [x1 + self.r.mx_space / 2 for segs in self.m3.values() for (_, x1, n) in segs
                     if n != "VBIAS"] +
                    [x1 + self.r.mx_space / 2 for t, segs in self.m3.items() for (_, x1, n) in segs
                     if n == "VBIAS" and t != round(self.f.bias_y / self.f.m3_pitch)])
        self.width = self.f.snap_width(right)

    def link(self, net: str, x: float, tracks: list):
        """A Metal2 column at x joining the net's lanes on the given tracks."""
        ys = [self.f.m3_track_y(t) for t in tracks]
        self.column(net, x, min(ys), max(ys))
        for t in tracks:
            self.via(2, net, x, self.f.m3_track_y(t))
            self.lane(net, t, x, x)

    # ------------------------------------------------------------------ routing of one string
    def route_string(self, s: MosString, lane_of):
        """As SliceLayout.route_string, except gates on VDD: their pads drop to the band's VDD
        rail in Metal1 (no Metal2, no lane)."""
        if "VDD" not in s.gates:
            return super().route_string(s, lane_of)
        r = self.r
        assert all(g == "VDD" for g in s.gates) and self.band_rail_y(s.band) in \
            [y for y, n in self.f.rail_ys() if n == "VDD"]
        self.route_contacts(s, lane_of)
        poly = self._prim("GatPoly")
        yp = self.gate_pad_y(s)
        for i in range(len(s.gates)):
            x = self.gate_x(s, i)
            self.rect("GatPoly", "VDD", x - s.l / 2, yp, x + s.l / 2, s.y_act[0])
            self.ly.add_wire(net=self.nets["VDD"], wire=self._prim("Cont"), bottom=poly, x=x, y=yp)
        # one Metal1 bar from the rail over the pads (and over VDD contacts' rail strips, so
        # that no notch is left between them)
        xa, xb = self.gate_x(s, 0) - r.m1_pad / 2, self.gate_x(s, len(s.gates) - 1) + r.m1_pad / 2
        for i, net in enumerate(s.contacts):
            if net == "VDD" and net in s.rail_nets:
                xa = min(xa, self.contact_x(s, i) - r.cont_w / 2)
                xb = max(xb, self.contact_x(s, i) + r.cont_w / 2)
        self.rect("Metal1", "VDD", xa, self.band_rail_y(s.band), xb, yp + r.m1_pad / 2)

    # ------------------------------------------------------------------ resistors
    def place_chain(self, chain: list, xs: list) -> dict:
        """Place a chain's segments at xs; head pads, Metal1 between consecutive segments on
        their shared side, a VDD top head up to the top rail, a VSS bottom head down to the
        rail below. Returns {node: (x, y)} of the chain's free heads (both ends)."""
        r = self.r
        m1 = self._prim("Metal1")
        heads = []
        for rr, x in zip(chain, xs):
            lay = self.place_resistor(rr, round(x, 4), self.res_y())
            hd = {}
            for net, side in ((rr.net_top, "top"), (rr.net_bottom, "bot")):
                b = lay.bounds(mask=m1.mask, net=self.nets[net])
                yc = (b.bottom + b.top) / 2
                self.rect("Metal1", net, rr.x - r.m1_pad / 2, yc - r.m1_pad / 2, rr.x + r.m1_pad / 2, yc + r.m1_pad / 2)
                hd[side] = (rr.x, yc, net)
            heads.append(hd)
        for i in range(len(chain) - 1):
            side = "bot" if i % 2 == 0 else "top"
            xa, ya, net = heads[i][side]
            xb, _, _ = heads[i + 1][side]
            self.rect("Metal1", net, min(xa, xb) - r.m1_pad / 2, ya - r.m1_pad / 2,
                      max(xa, xb) + r.m1_pad / 2, ya + r.m1_pad / 2)
        self.chain_heads = getattr(self, "chain_heads", {})
        out = {}
        for i, hd in enumerate(heads):
            for side, (x, y, net) in hd.items():
                self.chain_heads[(chain[i].name, side)] = (x, y, net)
        first, last = heads[0], heads[-1]
        ends = [first["top"], last["top" if (len(chain) - 1) % 2 == 1 else "bot"]]
        for x, y, net in ends:
            if net == "VDD":
                self.rect("Metal1", "VDD", x - r.m1_pad / 2, y, x + r.m1_pad / 2, self.band_rail_y(3))
            elif net == "VSS":
                self.rect("Metal1", "VSS", x - r.m1_pad / 2, self.band_rail_y(2), x + r.m1_pad / 2, y)
            else:
                out[net] = (x, y)
        return out

    def head_to_lane(self, net: str, x: float, y: float, track: int):
        self.via(1, net, x, y)
        self.column(net, x, y, self.f.m3_track_y(track))
        self.via(2, net, x, self.f.m3_track_y(track))
        self.lane(net, track, x, x)

    # ------------------------------------------------------------------ layout
    def create_layout(self):
        f, r = self.f, self.r
        self.m3 = {}
        bias = round(f.bias_y / f.m3_pitch)
        table = {("VBIAS", "g"): bias}
        lane_of = self.lane_map(table)
        x0 = self.first_x()
        xs = lambda s, net: [self.contact_x(s, i) for i, n in enumerate(s.contacts) if n == net]
        # ---- band 0: MTR on the bias track, the G3 mirror string one track up (each string
        # routed before the next is placed: the next one clears its gate strap's contact)
        self.place_string_on_pad_track(self.mtr, x0, bias)
        t_mtr = self.contact_lane_base(self.mtr)
        table[("T", "MTR", "c")] = t_mtr
        self.route_string(self.mtr, lane_of)
        g3_pad = bias + 1
        self.place_string_on_pad_track(self.mg, self.next_x(self.mtr), g3_pad)
        t_mg = self.contact_lane_base(self.mg)
        if _is_rail_track(f, t_mg + 1) or t_mg <= t_mtr:
            raise LayoutError(f"{self.name}: band 0 has no room for the mirror string's two lanes")
        table.update({("G3", "g"): g3_pad, ("VREF", "MG", "c"): t_mg, ("IREF", "MG", "c"): t_mg,
                      ("G3", "MG", "c"): t_mg + 1})
        self.route_string(self.mg, lane_of)
        q0 = g3_pad + 1
        table[("Q", "MCL0", "g")] = q0
        self.place_string_on_pad_track(self.mcl0, self.next_x(self.mg), q0)
        self.route_string(self.mcl0, lane_of)
        # ---- band 1: MSW over MTR, MN over MS, the pair, MF
        pad1 = self.pad_track_for_band(1)
        c1 = [self.contact_lane_tracks(pad1, self.w_b1) + i for i in range(3)]
        if any(_is_rail_track(f, t) for t in c1) or c1[-1] >= round(2 * f.row_h / f.m3_pitch):
            raise LayoutError(f"{self.name}: band 1 has fewer than three contact tracks")
        g_x, g_vref = pad1 - 1, pad1
        table.update({("X", "g"): g_x, ("VREF", "g"): g_vref, ("D1", "g"): g_x,
                      ("X", "MSW", "c"): c1[0], ("T", "MSW", "c"): c1[1],
                      ("VREF", "MN", "c"): c1[2],
                      ("D1", "MAB", "c"): c1[0], ("E", "MAB", "c"): c1[1], ("VDD", "MAB", "c"): c1[2],
                      ("G3", "MF", "c"): c1[1], ("VDD", "MF", "c"): c1[2]})
        self.place_string_on_pad_track(self.msw, x0, pad1)
        # MN over the mirror string's MS part: its first VREF contact over MS's first VREF contact
        x_mn = max(self.next_x(self.msw), xs(self.mg, "VREF")[0] - self.string_geometry(self.mn))
        self.place_string_on_pad_track(self.mn, _on_grid(x_mn), pad1)
        self.place_string_on_pad_track(self.mpair, self.next_x(self.mn), pad1)
        self.place_string_on_pad_track(self.mf, self.next_x(self.mpair), pad1)
        for s in (self.msw, self.mn, self.mpair, self.mf):
            self.route_string(s, lane_of)
        # local links, each on a contact column of its own net
        # T: on the MSW T contact farthest from MTR's T columns (a Via2 and a Metal2 space away)
        x_t = max(xs(self.msw, "T"), key=lambda x: min(abs(x - y) for y in xs(self.mtr, "T")))
        if min(abs(x_t - y) for y in xs(self.mtr, "T")) < r.v2_w + self._prim("Via2").min_space - 1e-6:
            raise LayoutError(f"{self.name}: no MSW T contact clear of MTR's T columns for the T link")
        self.link("T", x_t, [t_mtr, c1[1]])                                   # MTR -> MSW
        self.link("X", xs(self.msw, "X")[-1], [g_x, c1[0]])                   # MSW -> M1 gates
        self.link("VREF", xs(self.mn, "VREF")[0], [t_mg, g_vref, c1[2]])     # MS -> M2 gates, MN
        # where the error amplifier's inputs enter its gate lanes (tests damage them here)
        self.amp_inputs = {"X": (xs(self.msw, "X")[-1], g_x), "VREF": (xs(self.mn, "VREF")[0], g_vref)}
        # ---- band 2: RR over MSW (X end on an X contact, running east), RT (E end on an E
        # contact) and RL|RG (D1 junction on a D1 contact) over the pair, MCL, RF
        p = self.res_pitch
        n = len(self.rr)
        # (a chain's outline stays half a SalBlock space inside the slice edge, as the loads of
        # the CML slices: its first centre at least half a resistor pitch in)
        x_end = [x for x in xs(self.msw, "X") if x >= max(p / 2, self.res_edge_x()) - 1e-6][0]
        ends = self.place_chain(self.rr, [x_end + (n - 1 - i) * p for i in range(n)])
        self.head_to_lane("X", *ends["X"], c1[0])
        free = x_end + n * p
        x_rt = [x for x in xs(self.mpair, "E") if x >= free - 1e-6][0]
        ends = self.place_chain(self.rt, [x_rt + i * p for i in range(len(self.rt))])
        self.head_to_lane("E", *ends["E"], c1[1])
        free = x_rt + len(self.rt) * p
        nl = self.rs.rl_segments
        d1_xs = [x for x in xs(self.mpair, "D1") if x >= free + (nl - 1) * p - 1e-6]
        if not d1_xs:
            raise LayoutError(f"{self.name}: no D1 contact under the RL chain's D1 head")
        rl_xs = [d1_xs[0] + (i - (nl - 1)) * p for i in range(len(self.rl))]
        ends = self.place_chain(self.rl, rl_xs)
        side = [sd for sd in ("top", "bot") if self.chain_heads[(self.rl[nl - 1].name, sd)][2] == "D1"][0]
        xj, yj, _ = self.chain_heads[(self.rl[nl - 1].name, side)]
        self.head_to_lane("D1", xj, yj, c1[0])
        # MCL east of the chains (its active a gate-to-pSD space from their outline), strap on
        # band 2's lowest pad track, where Q's lane joins it
        pad2 = self.pad_track_for_band(2)
        table[("Q", "g")] = pad2
        outline = rl_xs[-1] + (p - self._prim("SalBlock").min_space) / 2
        x_mcl = _on_grid(outline + r.gate_impl_space + r.cont_w / 2 + r.cont_act_enc)
        self.place_string_on_pad_track(self.mcl, x_mcl, pad2)
        self.route_string(self.mcl, lane_of)
        self.head_to_lane("Q", *ends["Q"], pad2)
        # RF east of MCL: IREF head and VBIAS head each on a band-2 track towards the bay
        x_rf = _on_grid(max(self.string_right(self.mcl), self.mcl.strap_x + r.m1_pad / 2)
                        + r.gate_impl_space + (p - self._prim("SalBlock").min_space) / 2)
        ends = self.place_chain(self.rf, [x_rf + i * p for i in range(len(self.rf))])
        # IREF's band-2 lane no higher than the pin column's own extent (the pin stops a pad
        # length below the top edge, as every pin column of the library)
        t_top = math.floor(round((f.height - r.m2_pad_len) / f.m3_pitch, 6))
        t_bot = pad2 + 1
        self.head_to_lane("IREF", *ends["IREF"], t_top)
        self.head_to_lane("VBIAS", *ends["VBIAS"], t_bot)
        right = max(x_rf + (len(self.rf) - 1) * p + p / 2,
                    max(self.string_right(s) for s in self.strings),
                    max(s.strap_x + r.m1_pad / 2 for s in self.strings if getattr(s, "strap_x", None)))
        # ---- east bay: G3, D1, VBIAS, IREF (pin), then the VDD and VSS rail joins
        k = self.bay_start(right)
        cols = [("G3", [g3_pad, t_mg + 1, c1[1]]), ("D1", [c1[0], g_x]), ("Q", [q0, pad2]),
                ("VBIAS", [bias, t_bot]), ("IREF", [t_mg, t_top])]
        for i, (net, tracks) in enumerate(cols):
            self.bay_column(net, k + i, tracks, pin=(net in self.pins))
        k += len(cols)
        self.rail_join("VDD", k, tracks=[c1[2]])
        self.rail_join("VSS", k + 1, tracks=[])
        self.finish_width(k + 1)
        self.lane("VBIAS", bias, 0.0, self.width)
        self.draw_tap(0.0)

    def rail_join(self, net: str, k: int, tracks=()):
        """A bay column joining the slice's two rails of `net` (and the given lanes); on the
        edge rails its Via1 moves inwards until its Metal2 stays half a Metal2 space inside."""
        r, f = self.r, self.f
        x = f.m2_track_x(k)
        inset = r.mx_space / 2 + r.v1_w / 2 + r.v1_top_enc_hi
        ys = sorted(_on_grid(min(max(y, inset), f.height - inset)) for y, n in f.rail_ys() if n == net)
        for y in ys:
            self.rect("Metal1", net, x - r.m1_pad / 2, y - r.m1_pad / 2, x + r.m1_pad / 2, y + r.m1_pad / 2)
            self.via(1, net, x, y)
        lys = [f.m3_track_y(t) for t in tracks]
        self.column(net, x, min(ys + lys), max(ys + lys))
        for t in tracks:
            self.via(2, net, x, f.m3_track_y(t))
            self.lane(net, t, x, x)
        return x


