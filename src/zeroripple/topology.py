"""Circuit topologies: what every cell of one circuit shares, declared once.

A topology holds the pins in the hand CDL's port order (direction, use, the level a bench drives
an input at, the differential pair, the bench stream), the logic function (Liberty strings and
the model the benches check bits against), the measured arcs with their sense and whether they
are clock arcs, the devices the sizing writes, the switched states of the saturation check, and
the clock conventions of the clocked ones. A cell's record (library.py) names its topology;
cells of one topology differ only in their spec (cml_buf_x1, x2, x4).

Nothing here is keyed by a cell name.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Callable


class TopologyError(ValueError):
    """An unknown topology; the message names the known ones."""


POSITIVE, NEGATIVE, NON = "positive_unate", "negative_unate", "non_unate"
FLIP = {POSITIVE: NEGATIVE, NEGATIVE: POSITIVE, NON: NON}
CLOCK = "CLK"   # a bench stream named CLK is a clock of period T (one cycle per bit), high for half a
                # bit from its rising edge, Topology.clock_rise of a bit after the data edge


@dataclass(frozen=True)
class Pin:
    """One pin (each rail of a differential pair is its own pin).

    direction : input | output | inout
    use       : signal | analog (bias, reference current, termination) | power | ground
    level     : an input's level on the bench: upper (data, VDD - swing/2), lower (select and
                clock, a further spec.lower_shift down), in (spec.in_shift down), cmos (0 V / VDD)
    pair      : the differential stem (A for A_P / A_N), None for a single-ended pin
    stream    : the bench stream an input takes (prbs.py; CLOCK: the clock)
    """
    name: str
    direction: str
    use: str = "signal"
    level: str | None = None
    pair: str | None = None
    stream: str | None = None


def diff_in(stem: str, level: str, stream: str) -> tuple[Pin, Pin]:
    return tuple(Pin(f"{stem}_{r}", "input", "signal", level, stem, stream) for r in "PN")


def diff_out(stem: str) -> tuple[Pin, Pin]:
    return tuple(Pin(f"{stem}_{r}", "output", "signal", None, stem) for r in "PN")


BIAS = Pin("VBIAS", "input", "analog")          # the bias track every tail takes its gate from
SUPPLY = (Pin("VDD", "inout", "power"), Pin("VSS", "inout", "ground"))


@dataclass(frozen=True)
class Arc:
    """A measured arc: related input pin, output pin, sense; clock: a clock-to-output arc (its
    timing type is the clock pin's edge)."""
    pin: str
    out: str
    sense: str = POSITIVE
    clock: bool = False


@dataclass(frozen=True)
class Topology:
    """name: as the benches record it. pins: in the hand CDL's port order. function: output pin
    -> Liberty function. arcs: the measured arcs (the other rail's arcs follow, all_arcs).
    model: the logic function on bits ({input stem: bits} -> output bits), None for a slice
    without logic. op_states: (tag, {input stem: +1/-1/0}, differential V or None) for the
    saturation check. devices: (name, drain, gate, source, size class) of the sized
    stack. levels: stacked device levels. follower: no loads, a current source per side.
    clock_rise: fraction of a bit from the data edge to the clock's rising edge on the bench.
    check_edge: (Verilog edge, Liberty edge) set-up and hold refer to. state: Liberty's
    latch/ff group. sized_as: the topology the sizing treats it as (dff: two latches)."""
    name: str
    pins: tuple[Pin, ...]
    function: dict = field(default_factory=dict)
    arcs: tuple[Arc, ...] = ()
    model: Callable | None = None
    op_states: tuple = ()
    devices: tuple = ()
    levels: int = 0
    follower: bool = False
    clock_rise: float | None = None
    check_edge: tuple[str, str] | None = None
    state: tuple[str, dict] | None = None
    sized_as: str | None = None

    # ---- pins
    @property
    def ports(self) -> list[str]:
        return [p.name for p in self.pins]

    def pin(self, name: str) -> Pin:
        for p in self.pins:
            if p.name == name:
                return p
        raise TopologyError(f"topology {self.name} has no pin {name}: its pins are {', '.join(self.ports)}")

    @property
    def inputs(self) -> list[str]:
        """Signal and analog inputs but the bias track (which every CML slice has)."""
        return [p.name for p in self.pins if p.direction == "input" and p.name != "VBIAS"]

    @property
    def outputs(self) -> list[str]:
        return [p.name for p in self.pins if p.direction == "output"]

    @property
    def bench_inputs(self) -> dict[str, tuple[str, str]]:
        """{input stem: (stream, level)} of the inputs a bench drives, in pin order."""
        out = {}
        for p in self.pins:
            if p.direction == "input" and p.level is not None:
                out.setdefault(p.pair or p.name, (p.stream, p.level))
        return out

    @property
    def output_stem(self) -> str:
        """The differential output's stem (Z, Q): the bench names its nodes z_p / z_n."""
        stems = [p.pair for p in self.pins if p.direction == "output" and p.pair]
        if not stems:
            raise TopologyError(f"topology {self.name} has no differential output")
        return stems[0]

    @property
    def clocked(self) -> bool:
        return self.clock_rise is not None

    @property
    def clock_pins(self) -> list[str]:
        return [s for s, (stream, _) in self.bench_inputs.items() if stream == CLOCK]

    def all_arcs(self) -> list[tuple[str, str, str]]:
        """(input pin, output pin, sense) of every arc: the measured arcs and the same arcs from
        and to the other rail of each differential pair (one pair switches both rails at the
        differential crossing, so they share the measured delay); the sense flips with each
        rail swapped. A clock arc from CLK_N is the same edge seen from the other rail: its
        timing type is the falling edge (liberty.py); clock arcs are non-unate."""
        out = []
        for arc in self.arcs:
            for aa, fa in ((arc.pin, False), (other(arc.pin), True)):
                for zz, fz in ((arc.out, False), (other(arc.out), True)):
                    if aa is None or zz is None or zz not in self.outputs:
                        continue
                    sn = NON if arc.clock else (FLIP[arc.sense] if fa != fz else arc.sense)
                    if not any(x[0] == aa and x[1] == zz for x in out):
                        out.append((aa, zz, sn))
        return out

    def is_clock_arc(self, a: str, z: str) -> bool:
        return any(arc.clock and arc.out == z and a in (arc.pin, other(arc.pin)) for arc in self.arcs)


def other(pin: str) -> str | None:
    """The other rail of a differential pin (A_P <-> A_N), None for a single-ended one."""
    if pin.endswith("_P"):
        return pin[:-2] + "_N"
    if pin.endswith("_N"):
        return pin[:-2] + "_P"
    return None


# ------------------------------------------------------------------------------ switched states
def _states_one(stem: str = "A") -> tuple:
    return (("a1", {stem: 1}, None), ("a0", {stem: -1}, None),
            ("gp", {stem: 0}, 0.01), ("gn", {stem: 0}, -0.01))


_STATES_TWO = (("b1a1", {"B": 1, "A": 1}, None), ("b1a0", {"B": 1, "A": -1}, None),
               ("b0a1", {"B": -1, "A": 1}, None), ("b0a0", {"B": -1, "A": -1}, None),
               ("gp", {"B": 1, "A": 0}, 0.01), ("gn", {"B": 1, "A": 0}, -0.01))
# the latch's tracking states (CLK high); in the hold states the hold pair sits at the same
# levels as the track pair here (its inputs are the CML outputs)
_STATES_LATCH = (("c1d1", {"CLK": 1, "D": 1}, None), ("c1d0", {"CLK": 1, "D": -1}, None),
                 ("gp", {"CLK": 1, "D": 0}, 0.01), ("gn", {"CLK": 1, "D": 0}, -0.01))
_STATES_SEL2 = (("s1d1", {"S": 1, "D1": 1, "D0": -1}, None), ("s0d0", {"S": -1, "D0": 1, "D1": -1}, None),
                ("s1d1n", {"S": 1, "D1": -1, "D0": 1}, None), ("s0d0n", {"S": -1, "D0": -1, "D1": 1}, None),
                ("gp", {"S": 1, "D1": 0, "D0": -1}, 0.01), ("gn", {"S": 1, "D1": 0, "D0": -1}, -0.01))


def _follow(bits):
    return list(bits["A"])


def _follow_d(bits):
    # latch: transparent while CLK is high (the middle of bit k); dff: takes D at CLK's rising
    # edge; read early in bit k+1, both give Q = D[k]
    return list(bits["D"])


# ------------------------------------------------------------------------------ devices
# (name, drain, gate, source, size class); loads RA on the _N output, RB on the _P output
_BUF_DEVICES = (("MA", "Z_N", "A_P", "TAIL", "pair"), ("MB", "Z_P", "A_N", "TAIL", "pair"))
_SF_DEVICES = (("MFP", "VDD", "A_P", "Z_P", "pair"), ("MFN", "VDD", "A_N", "Z_N", "pair"),
               ("MIP", "Z_P", "VBIAS", "VSS", "tail"), ("MIN", "Z_N", "VBIAS", "VSS", "tail"))

_ONE_IN = diff_in("A", "upper", "A") + diff_out("Z") + (BIAS,) + SUPPLY
_BUF_ARCS = (Arc("A_P", "Z_P"), Arc("A_N", "Z_N"))
_BUF_FN = {"Z_P": "A_P", "Z_N": "A_N"}

BUF = Topology("buf", _ONE_IN, _BUF_FN, _BUF_ARCS, _follow, _states_one(), _BUF_DEVICES, levels=2)
# the level-shifting buffer: the buffer's pair and tail; its loads hang from VLS, the shift
# resistor RS (the whole tail current) below VDD; its input sits spec.in_shift below the upper level
LS = Topology("ls", diff_in("A", "in", "A") + diff_out("Z") + (BIAS,) + SUPPLY, _BUF_FN, _BUF_ARCS, _follow,
              _states_one(), _BUF_DEVICES, levels=2)
SF = Topology("sf", _ONE_IN, _BUF_FN, _BUF_ARCS, _follow, _states_one(), _SF_DEVICES, levels=2, follower=True)
SF_CP = Topology("sf_cp", _ONE_IN, _BUF_FN, _BUF_ARCS, _follow, _states_one(),
                 _SF_DEVICES + (("MCP", "Z_P", "A_P", "Z_P", "cap"), ("MCN", "Z_N", "A_N", "Z_N", "cap")),
                 levels=2, follower=True)
SEL2 = Topology(
    "sel2", diff_in("D0", "upper", "A") + diff_in("D1", "upper", "B") + diff_in("S", "lower", "S")
    + diff_out("Z") + (BIAS,) + SUPPLY,
    {"Z_P": "(S_P & D1_P) | (!S_P & D0_P)", "Z_N": "(S_P & D1_N) | (!S_P & D0_N)"},
    (Arc("D0_P", "Z_P"), Arc("D1_P", "Z_P"), Arc("D0_N", "Z_N"), Arc("D1_N", "Z_N"),
     Arc("S_P", "Z_P", NON), Arc("S_P", "Z_N", NON)),
    lambda b: [d1 if s else d0 for d0, d1, s in zip(b["D0"], b["D1"], b["S"])], _STATES_SEL2,
    (("M0A", "Z_N", "D0_P", "T0", "pair"), ("M0B", "Z_P", "D0_N", "T0", "pair"),
     ("M1A", "Z_N", "D1_P", "T1", "pair"), ("M1B", "Z_P", "D1_N", "T1", "pair"),
     ("MS0", "T0", "S_N", "TAIL", "pair"), ("MS1", "T1", "S_P", "TAIL", "pair")), levels=3)
_TWO_IN = diff_in("A", "upper", "A") + diff_in("B", "lower", "B") + diff_out("Z") + (BIAS,) + SUPPLY
AND2 = Topology(
    "and2", _TWO_IN, {"Z_P": "A_P & B_P", "Z_N": "!(A_P & B_P)"},
    (Arc("A_P", "Z_P"), Arc("B_P", "Z_P"), Arc("A_P", "Z_N", NEGATIVE), Arc("B_P", "Z_N", NEGATIVE)),
    lambda b: [x & y for x, y in zip(b["A"], b["B"])], _STATES_TWO,
    (("MAP", "Z_N", "A_P", "T", "pair"), ("MAN", "Z_P", "A_N", "T", "pair"),
     ("MBP", "T", "B_P", "TAIL", "pair"), ("MBN", "Z_P", "B_N", "TAIL", "pair")), levels=3)
XOR2 = Topology(
    "xor2", _TWO_IN, {"Z_P": "A_P ^ B_P", "Z_N": "!(A_P ^ B_P)"},
    (Arc("A_P", "Z_P", NON), Arc("B_P", "Z_P", NON), Arc("A_P", "Z_N", NON), Arc("B_P", "Z_N", NON)),
    lambda b: [x ^ y for x, y in zip(b["A"], b["B"])], _STATES_TWO,
    (("M0A", "Z_N", "A_P", "T0", "pair"), ("M0B", "Z_P", "A_N", "T0", "pair"),
     ("M1A", "Z_N", "A_N", "T1", "pair"), ("M1B", "Z_P", "A_P", "T1", "pair"),
     ("MS0", "T0", "B_N", "TAIL", "pair"), ("MS1", "T1", "B_P", "TAIL", "pair")), levels=3)
_CLOCKED = diff_in("D", "upper", "A") + diff_in("CLK", "lower", CLOCK) + diff_out("Q") + (BIAS,) + SUPPLY
_CLOCK_ARCS = (Arc("CLK_P", "Q_P", clock=True), Arc("CLK_P", "Q_N", clock=True))
_Q_FN = {"Q_P": "IQ", "Q_N": "IQN"}
# the latch is transparent while CLK is high, so its data moves mid-low (a quarter bit before the
# rise) and it closes a quarter bit before the next data edge; set-up and hold refer to its
# closing (falling) edge
LATCH = Topology(
    "latch", _CLOCKED, _Q_FN, _CLOCK_ARCS, _follow_d, _STATES_LATCH,
    (("M0A", "Q_N", "Q_P", "T0", "hold"), ("M0B", "Q_P", "Q_N", "T0", "hold"),
     ("M1A", "Q_N", "D_P", "T1", "pair"), ("M1B", "Q_P", "D_N", "T1", "pair"),
     ("MS0", "T0", "CLK_N", "TAIL", "pair"), ("MS1", "T1", "CLK_P", "TAIL", "pair")), levels=3,
    clock_rise=0.25, check_edge=("negedge", "falling"),
    state=("latch", {"enable": "CLK_P", "data_in": "D_P"}))
# the flip-flop captures at the rise, so its data edge is half a bit away from it on both sides
# (set-up and hold margins equal); two latches: sized, checked and solved as the latch
DFF = Topology("dff", _CLOCKED, _Q_FN, _CLOCK_ARCS, _follow_d, clock_rise=0.5, check_edge=("posedge", "rising"),
               state=("ff", {"clocked_on": "CLK_P", "next_state": "D_P"}), sized_as="latch")
# CMOS in (one pin, 0 V / VDD from a kit cell) against VREF, the node of a reference branch (rppd
# chain RC from VDD over the sink MR from the bias track), VREF = VDD - spec.ref_drop
CMOS2CML = Topology(
    "cmos2cml", (Pin("A", "input", "signal", "cmos", None, "A"),) + diff_out("Z") + (BIAS,) + SUPPLY,
    {"Z_P": "A", "Z_N": "!A"}, (Arc("A", "Z_P"), Arc("A", "Z_N", NEGATIVE)), _follow, _states_one(),
    (("MA", "Z_N", "A", "TAIL", "pair"), ("MB", "Z_P", "VREF", "TAIL", "pair"), ("MR", "VREF", "VBIAS", "VSS", "ref")),
    levels=2)

# ---- slices without a CML logic bench
_RAILS = (BIAS,) + SUPPLY
TAP = Topology("tap", _RAILS)
DECAP = Topology("decap", _RAILS)
FILLER = Topology("filler", _RAILS)
# the bias: the reference current in, the bias track out
MIRROR = Topology("mirror", (Pin("IREF", "input", "analog"), Pin("VBIAS", "output", "analog")) + SUPPLY,
                  sized_as="mirror")
REPLICA = Topology("replica", MIRROR.pins)
TERM = Topology("term", (Pin("A_P", "input", "analog", pair="A"), Pin("A_N", "input", "analog", pair="A"))
                + _RAILS)
# CML to CMOS: Z = A (scalar arcs from its own bench, cml2cmos_bench.py)
CML2CMOS = Topology("cml2cmos", diff_in("A", "upper", "A") + (Pin("Z", "output"),) + _RAILS, {"Z": "A_P"},
                    (Arc("A_P", "Z"), Arc("A_N", "Z", NEGATIVE)), _follow)
# the demonstrator: Z = CLK ? D1 : D0; its clock-to-Z arc measured by demo_bench.py
DEMO = Topology(
    "demo", diff_in("D0", "upper", "A") + diff_in("D1", "upper", "B") + diff_in("CLK", "upper", CLOCK)
    + diff_out("Z") + (Pin("IREF", "input", "analog"), BIAS) + SUPPLY,
    {"Z_P": "(CLK_P & D1_P) | (!CLK_P & D0_P)", "Z_N": "(CLK_P & D1_N) | (!CLK_P & D0_N)"},
    (Arc("CLK_P", "Z_P", NON), Arc("CLK_P", "Z_N", NON)))

TOPOLOGIES = {t.name: t for t in (BUF, LS, SF, SF_CP, SEL2, AND2, XOR2, LATCH, DFF, CMOS2CML, TAP, DECAP,
                                  FILLER, MIRROR, REPLICA, TERM, CML2CMOS, DEMO)}


def get(name: str) -> Topology:
    """The topology of that name (as a bench's result records it); one clear error otherwise."""
    if name not in TOPOLOGIES:
        raise TopologyError(f"topology '{name}' unknown: the library has {', '.join(TOPOLOGIES)}")
    return TOPOLOGIES[name]


def model(name: str, bits: dict[str, list[int]]) -> list[int]:
    """The logic function of a topology on bits (the benches' reference)."""
    t = get(name)
    if t.model is None:
        raise TopologyError(f"topology '{name}' has no logic function: "
                            f"the ones with one are {', '.join(n for n, x in TOPOLOGIES.items() if x.model)}")
    return t.model(bits)
