"""Slices made of slices: a row of library slices abutted side by side, joined over the cells on
Metal3 tracks that none of the slices under a join uses there. No routing channel: the parent
draws only the join lanes (Via2 onto the slices' own Metal2 pin columns), its pins on the pin
columns of the slices that carry them, and the bias track edge to edge.

* cml_dff: two cml_latch slices (master, slave), the master's clock pins crossed.
* cml_mux21_demo: the user's 2:1 MUX datapath: the clock buffer (cml_buf_ls1 + cml_buf_ls2,
  which take the clock down to the select level), two input buffers (cml_buf_x1), the selector
  (cml_sel2) and the output driver (cml_buf_x2), with the bias (cml_tail_mirror) and a tap
  slice at each end.

Steps: place_parts (abutted, left to right), place_joins (one Metal3 track per joined net,
the lowest one free under the whole join), route_pins, draw_lanes.
"""
from __future__ import annotations

from ..layout import SliceLayout, LayoutError
from .cml_slice import _apart, _is_rail_track

SUPPLIES = ("VDD", "VSS", "VBIAS")


def occupied(part) -> list[tuple[int, float, float]]:
    """(track, x0, x1) of every Metal3 lane a slice draws (a row: its parts' and its joins')."""
    if isinstance(part, AbuttedRow):
        return part.occupancy()
    return [(t, x0, x1) for t, (x0, x1, _) in part.m3.items()]


class AbuttedRow(SliceLayout):
    """A row of slices (its record gives its name and pins). Subclasses set PARTS [(instance, cell)] and JOINS
    {net: [(instance, pin)]}; VDD, VSS and VBIAS join every part that has them. `parts` maps
    each cell name to its built slice (one object serves every instance of that cell)."""

    PARTS: list = []
    JOINS: dict = {}

    def __init__(self, parts: dict):
        super().__init__()
        self.parts = parts
        missing = sorted({c for _, c in self.PARTS} - set(parts))
        if missing:
            raise LayoutError(f"{self.name}: no built slice for {missing}")

    @classmethod
    def create(cls, rec, make=None):
        """Its parts built by name (make: library.make of the named record)."""
        return cls({p: make(p) for p in {pc for _, pc in cls.PARTS}})

    def part(self, inst: str):
        return self.parts[dict(self.PARTS)[inst]]

    def joins(self) -> dict:
        j = {n: list(v) for n, v in self.JOINS.items()}
        for inst, cell in self.PARTS:
            ports = {p.name for p in self.parts[cell].cell.circuit.ports}
            for n in SUPPLIES:
                if n in ports:
                    j.setdefault(n, []).append((inst, n))
        return j

    def create_netlist(self):
        from pdkmaster.design.cell import Cell
        from .. import kit
        ihp = kit.tech()
        self.cell = Cell(name=self.name, tech=ihp.tech, cktfab=ihp.cktfab, layoutfab=ihp.layoutfab)
        self.ckt = ckt = self.cell.new_circuit()
        self.insts = {i: ckt.instantiate(self.parts[c].cell, name=i) for i, c in self.PARTS}
        self.nets = {net: ckt.new_net(name=net, external=net in self.pins or net in ("VDD", "VSS"),
                                      childports=[self.insts[i].ports[p] for i, p in pl])
                     for net, pl in self.joins().items()}
        self.ly = self.cell.new_circuitlayouter()

    # ---- steps
    def place_parts(self):
        self.ox, x = {}, 0.0
        for inst, cell in self.PARTS:
            self.ly.place(self.insts[inst], x=x, y=0.0)
            self.ox[inst] = x
            x = round(x + self.parts[cell].width, 4)
        self.width = x

    def column_x(self, inst: str, pin: str) -> float:
        p = self.part(inst)
        bay = getattr(p, "bay_x", {})
        if pin not in bay:
            raise LayoutError(f"{self.name}: {inst} ({dict(self.PARTS)[inst]}) has no pin column {pin}")
        return round(self.ox[inst] + bay[pin], 4)

    def occupancy(self) -> list[tuple[int, float, float]]:
        out = [(t, self.ox[i] + x0, self.ox[i] + x1) for i, _ in self.PARTS for t, x0, x1 in occupied(self.part(i))]
        return out + [(t, x0, x1) for t, x0, x1, _ in self.join_lanes]

    def place_joins(self):
        """Every net joining pin columns of two or more parts gets the lowest Metal3 track that
        is free (one Metal3 space clear) along its whole length; nets in _apart order, so that
        no rail lands next to its own complement first."""
        r, f = self.r, self.f
        ext = r.v2_w / 2 + r.v2_enc_hi
        self.join_lanes, self.join_tracks = [], {}
        spans = [n for n, pl in self.JOINS.items() if n not in SUPPLIES and len({i for i, _ in pl}) > 1]
        top = round(f.height / f.m3_pitch)
        for net in _apart(spans):
            xs = [self.column_x(i, p) for i, p in self.JOINS[net]]
            x0, x1 = round(min(xs) - ext, 4), round(max(xs) + ext, 4)
            busy = self.occupancy()
            for t in range(1, top):
                if _is_rail_track(f, t) or t == round(f.bias_y / f.m3_pitch):
                    continue
                if all(b1 + r.mx_space <= x0 + 1e-6 or x1 + r.mx_space <= b0 + 1e-6
                       for bt, b0, b1 in busy if bt == t):
                    break
            else:
                raise LayoutError(f"{self.name}: no Metal3 track free along the join of {net} "
                                  f"({x0:.2f}..{x1:.2f} um): reorder PARTS to shorten it")
            y = f.m3_track_y(t)
            for x in xs:
                self.via(2, net, x, y)
            self.join_lanes.append((t, x0, x1, net))
            self.join_tracks[net] = t

    def route_pins(self):
        """The row's pins on the pin columns of the parts that carry them (Metal2, full height)."""
        r, f = self.r, self.f
        for net in self.pins:
            if net == "VBIAS":
                continue
            i, p = self.JOINS[net][0]
            x = self.column_x(i, p)
            self.rect("Metal2", net, x - r.mx_w / 2, r.m2_pad_len / 2, x + r.mx_w / 2,
                      f.height - r.m2_pad_len / 2, pin=True)

    def create_layout(self):
        self.place_parts()
        self.place_joins()
        self.route_pins()
        self.lane("VBIAS", round(self.f.bias_y / self.f.m3_pitch), 0.0, self.width)

    def draw_lanes(self):
        super().draw_lanes()
        r = self.r
        for t, x0, x1, net in self.join_lanes:
            y = self.f.m3_track_y(t)
            self.rect("Metal3", net, x0, y - r.mx_w / 2, x1, y + r.mx_w / 2)


class CmlDff(AbuttedRow):
    """Master-slave D flip-flop: two cml_latch slices abutted (master transparent while CLK is
    low, slave while CLK is high: Q takes D at CLK's rising edge), joined from the master's Q
    columns to the slave's D columns (the master-to-slave net M) and between the two latches'
    clock columns (the master's clock pins crossed)."""
    PARTS = [("XM", "cml_latch"), ("XS", "cml_latch")]
    JOINS = {"D_P": [("XM", "D_P")], "D_N": [("XM", "D_N")],
             "CLK_P": [("XM", "CLK_N"), ("XS", "CLK_P")], "CLK_N": [("XM", "CLK_P"), ("XS", "CLK_N")],
             "M_P": [("XM", "Q_P"), ("XS", "D_P")], "M_N": [("XM", "Q_N"), ("XS", "D_N")],
             "Q_P": [("XS", "Q_P")], "Q_N": [("XS", "Q_N")]}


class CmlMux21Demo(AbuttedRow):
    """The demonstrator: a 2:1 MUX datapath abutted with no routing channel. The clock (at the
    data level) goes down to the select level through cml_buf_ls1 and cml_buf_ls2; D0 and D1
    through an input buffer each; the selector takes D1 while CLK is high, D0 while it is low;
    the output driver (cml_buf_x2) drives Z. The bias slice takes the reference current at IREF
    and sets the bias track of the whole row. Z = CLK ? D1 : D0."""
    PARTS = [("XTL", "cml_tap"), ("XBIAS", "cml_tail_mirror"), ("XC1", "cml_buf_ls1"), ("XC2", "cml_buf_ls2"),
             ("XI0", "cml_buf_x1"), ("XI1", "cml_buf_x1"), ("XSEL", "cml_sel2"), ("XO", "cml_buf_x2"),
             ("XTR", "cml_tap")]
    JOINS = {"IREF": [("XBIAS", "IREF")],
             "CLK_P": [("XC1", "A_P")], "CLK_N": [("XC1", "A_N")],
             "C1_P": [("XC1", "Z_P"), ("XC2", "A_P")], "C1_N": [("XC1", "Z_N"), ("XC2", "A_N")],
             "S_P": [("XC2", "Z_P"), ("XSEL", "S_P")], "S_N": [("XC2", "Z_N"), ("XSEL", "S_N")],
             "D0_P": [("XI0", "A_P")], "D0_N": [("XI0", "A_N")],
             "D1_P": [("XI1", "A_P")], "D1_N": [("XI1", "A_N")],
             "X0_P": [("XI0", "Z_P"), ("XSEL", "D0_P")], "X0_N": [("XI0", "Z_N"), ("XSEL", "D0_N")],
             "X1_P": [("XI1", "Z_P"), ("XSEL", "D1_P")], "X1_N": [("XI1", "Z_N"), ("XSEL", "D1_N")],
             "Y_P": [("XSEL", "Z_P"), ("XO", "A_P")], "Y_N": [("XSEL", "Z_N"), ("XO", "A_N")],
             "Z_P": [("XO", "Z_P")], "Z_N": [("XO", "Z_N")]}
