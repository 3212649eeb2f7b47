"""The library: one record per cell (record.Cell), in the library's order. This list is the
registry: every stage, view and check takes its cells from here, and the Makefile and
flow/config.mk from `python -m zeroripple list`. Adding a cell is a record here and its hand
CDL in cells/<cell>/ (docs/adding.md).

Sizes were chosen with sizing.check_saturation (slow: mos_ss, 1.08 V, 125 C, res_wcs; >= 50 mV
Vds - Vdsat on every conducting stack device) and PRBS7 benches at typ and slow. r_load_ohm is
what sizing.solve_load() finds at typ (tests/test_30_sizing.py re-solves it and compares, and
regenerates each CML cell's devices with sizing.schematic against its hand CDL).
"""
from __future__ import annotations

from . import topology as T
from .record import Cell, CellError, KINDS
from .spec import Cml2CmosSpec, DecapSpec, ReplicaSpec, SliceSpec, TermSpec

# the Liberty's load index: a cell's bench load times each of these (one bench per step)
LOAD_STEPS = (0.5, 1.0, 2.0)

# one tail density for the whole library: 30 um (20 x 1.5 um) L 0.2 um per 150 uA (the spec's
# default), so that one bias track from cml_tail_mirror sets every slice's tail current.
# Three-level cells: 12 um pairs (12 x 1 um) for the slow-corner headroom; the lower-level
# inputs (S, B) sit 255 mV below the upper-level ones (docs/slice.md)
_SERIES = dict(pair_w=12e-6, pair_nf=12, lower_shift=0.255)
# 150 uA, 250 mV, pair 8 um (8 x 1 um) L 0.13 um, tail 30 um (20 x 1.5 um) L 0.2 um
BUF_X1 = SliceSpec(r_load_ohm=1546.0)
# the hold pair at three quarters of the track pair: at 6 um (half) it holds only ~210 mV at
# slow (it does not fully switch); 9 um holds the stated swing and costs ~10 % clock-to-Q
LATCH = SliceSpec(**_SERIES, hold_w=9e-6, hold_nf=9, r_load_ohm=1870.0)
# the bias: a diode of the tail density at the reference current i_tail, a 5 kohm rppd and
# a 15 um x 1 um MOS capacitor low-pass its gate node onto the bias track
MIRROR = SliceSpec(cap_w=15e-6, cap_l=1e-6, cap_nf=10)
# the latch's and the flip-flop's clock-to-Q and the dff's set-up each take most of a 2.5 Gbit/s
# half bit (Q's time constant is ~150 ps: 1.87 kohm on ~80 fF), so their tables are taken where Q
# settles within the clock phase; it is also the floor their maximum-rate sweep must reach
CLOCKED_RATE = 1.25

_BUF, _MUX, _DFF = "sg13g2_buf_1", "sg13g2_mux2_1", "sg13g2_dfrbp_1"
# (the user names three kit cells: buf_1 for the buffers, mux2_1 for the selector, dfrbp_1 for the
# latch and the flip-flop; every other logic slice is held to the nearest of the three: the
# two-input gates to mux2_1, the followers and the CMOS-to-CML converter to buf_1)

RECORDS = (
    Cell("cml_buf_x1", "logic", T.BUF, "cml:CmlBuf", BUF_X1, _BUF),
    # twice the drive: twice the current and the devices, half the load, the same swing, into
    # twice the bench load
    Cell("cml_buf_x2", "logic", T.BUF, "cml:CmlBuf",
         SliceSpec(i_tail=300e-6, pair_w=16e-6, pair_nf=16, tail_w=60e-6, tail_nf=40, r_load_ohm=773.0),
         _BUF, bench_load=20e-15),
    # four times the drive, into four times the bench load; its quarter load in one 1 um wide
    # segment (at x1's 0.5 um it would be 0.48 um long, under rppd's 0.5 um minimum length)
    Cell("cml_buf_x4", "logic", T.BUF, "cml:CmlBuf",
         SliceSpec(i_tail=600e-6, pair_w=32e-6, pair_nf=32, tail_w=120e-6, tail_nf=80, res_w=1.0e-6,
                   r_load_ohm=386.5), _BUF, bench_load=40e-15),
    # level-shifting buffers: the select (lower-level) inputs of the series-gated cells sit
    # lower_shift below the data levels; one stage cannot shift that far (its conducting device,
    # gate at VDD, drain lower_shift + swing below it, leaves saturation), so two stages each
    # shift half: ls1 takes data levels to half way, ls2 takes those to the select levels
    Cell("cml_buf_ls1", "logic", T.LS, "cml:CmlBufLs",
         SliceSpec(out_shift=_SERIES["lower_shift"] / 2, r_load_ohm=1556.4, r_shift_ohm=793.8), _BUF),
    Cell("cml_buf_ls2", "logic", T.LS, "cml:CmlBufLs",
         SliceSpec(in_shift=_SERIES["lower_shift"] / 2, out_shift=_SERIES["lower_shift"],
                   r_load_ohm=1719.0, r_shift_ohm=1753.4), _BUF),
    Cell("cml_and2", "logic", T.AND2, "cml:CmlAnd2", SliceSpec(**_SERIES, r_load_ohm=1870.0), _MUX),
    Cell("cml_xor2", "logic", T.XOR2, "cml:CmlXor2", SliceSpec(**_SERIES, r_load_ohm=1870.0), _MUX),
    Cell("cml_sel2", "logic", T.SEL2, "cml:CmlSel2", SliceSpec(**_SERIES, r_load_ohm=1863.0), _MUX),
    Cell("cml_latch", "logic", T.LATCH, "cml:CmlLatch", LATCH, _DFF, table_rate=CLOCKED_RATE),
    # master-slave: two cml_latch slices, each the latch itself
    Cell("cml_dff", "logic", T.DFF, "row:CmlDff", LATCH, _DFF, table_rate=CLOCKED_RATE),
    # source followers: pair_* is each follower, tail_* each current source (i_tail per side);
    # swing is the input's (the output's is the follower gain times it)
    Cell("cml_sf", "logic", T.SF, "cml:CmlSf", SliceSpec(pair_w=16e-6, pair_nf=16), _BUF),
    # + a MOS peaking capacitor per side, gate on the input, source/drain on the output
    Cell("cml_sf_cp", "logic", T.SF_CP, "cml:CmlSfCp",
         SliceSpec(pair_w=16e-6, pair_nf=16, cap_w=4e-6, cap_l=0.5e-6, cap_nf=4), _BUF),
    # CMOS in (0 V / VDD from a kit cell) against VREF = VDD - 0.18 V from a 9 um reference sink
    # (45 uA) under an rppd chain; a 16 um pair: A high turns MB off (1.4 % left at slow), A low
    # keeps the tail 94 mV inside saturation at slow; the two states bias the tail differently (the
    # tail node follows A high, VREF low), so each rail has the load for its own current
    Cell("cmos2cml", "logic", T.CMOS2CML, "cml:CmlCmos2Cml",
         SliceSpec(pair_w=16e-6, pair_nf=16, ref_w=9e-6, ref_nf=6, ref_drop=0.18, r_load_ohm=1485.0,
                   r_load_p_ohm=1788.0), _BUF),
    Cell("cml_tap", "support", T.TAP, "tap:CmlTap", summary=(
        "Tap/end slice: substrate ties on the VSS rails, n-well ties on the VDD rails, no devices.")),
    Cell("cml_tail_mirror", "support", T.MIRROR, "mirror:CmlTailMirror", MIRROR, stated_test="bias", summary=(
        "The library's tail bias: a reference current into IREF through a diode of the tails' own "
        "density (20 x 1.5/0.2 um per 150 uA); its gate node reaches the Metal3 bias track through a "
        "5 kohm rppd filter, held by a 15/1 um MOS capacitor. One per row of slices; every slice's "
        "tail takes its gate from the track.")),
    Cell("cml_bias_replica", "support", T.REPLICA, "replica:CmlBiasReplica", ReplicaSpec(buf=BUF_X1),
         stated_test="replica", summary=(
             "The tail bias from a replica half-circuit: a replica of cml_buf_x1's loaded half (twice its "
             "load) regulated against an NMOS Vgs from VDD, so the swing holds across resistor corners and "
             "VDD (2.6 % over typ/slow/fast extracted, the mirror 7.3 %). Needs >= 16-24 tails (about 2 pF) "
             "on the bias track (its test: replica_bench.py).")),
    Cell("cml_term50", "support", T.TERM, "support:CmlTerm50", TermSpec(), stated_test="term", summary=(
        "50-ohm termination to VDD per rail (A_P, A_N): one wide rppd each (5 um x 0.695 um), sized "
        "from the kit's resistor model; for CML lines that leave the block.")),
    Cell("cml_decap", "support", T.DECAP, "support:CmlDecap", DecapSpec(), stated_test="decap", summary=(
        "Supply decoupling: sg13_lv_nmos capacitors (gate on VDD, source/drain on VSS), L = 1 um, in "
        "the two rows whose lower rail is VSS; the bias track passes through.")),
    Cell("cml_filler", "support", T.FILLER, "support:CmlFiller", summary=(
        "Filler: rails and the bias track only, the narrowest width that is DRC clean on its own; "
        "keeps a row of slices continuous.")),
    Cell("cml2cmos", "support", T.CML2CMOS, "cml2cmos:Cml2Cmos", Cml2CmosSpec(tail=MIRROR, cml=BUF_X1),
         stated_test="cml2cmos", summary=(
             "CML to CMOS: an NMOS pair over a tail from the bias track with a PMOS mirror load, then two "
             "CMOS inverters: a rail-to-rail Z that drives kit cells (its test: cml2cmos_bench.py, a PRBS7 "
             "transient on the extracted slice loaded by the kit's sg13g2_buf_1, at typ and slow).")),
    Cell("cml_mux21_demo", "row", T.DEMO, "row:CmlMux21Demo", stated_test="demo", summary=(
        "The 2:1 MUX datapath demonstrator: one row of library slices abutted with no routing channel, "
        "joined over the slices on Metal3 (generators/row.py): tap, the bias (cml_tail_mirror), the clock "
        "buffer (cml_buf_ls1 + cml_buf_ls2: the clock down to the select level), two input buffers "
        "(cml_buf_x1), the selector (cml_sel2), the output driver (cml_buf_x2), tap. Z = CLK ? D1 : D0: two "
        "half-rate streams in, one full-rate stream out (its test: demo_bench.py).")),
)
CELLS = {c.name: c for c in RECORDS}
if len(CELLS) != len(RECORDS):
    raise CellError("library.RECORDS names a cell twice: give each record its own name")
# the library's bias slice (benches bias every slice with it) and the demonstrator
BIAS = CELLS["cml_tail_mirror"]
DEMO = CELLS["cml_mux21_demo"]


def cell(name: str) -> Cell:
    """The record of a cell; one clear error naming the library's cells otherwise."""
    if name not in CELLS:
        raise CellError(f"unknown cell '{name}': the library has {', '.join(CELLS)}")
    return CELLS[name]


def cells(kind: str | None = None) -> list[Cell]:
    """Every record, or those of one kind (logic, support, row), in the library's order."""
    if kind is not None and kind not in KINDS:
        raise CellError(f"unknown kind '{kind}': one of {', '.join(KINDS)}")
    return [c for c in RECORDS if kind is None or c.kind == kind]


def logic() -> list[Cell]:
    return cells("logic")


def clocked() -> list[Cell]:
    return [c for c in logic() if c.clocked]


def names(records) -> list[str]:
    return [c.name for c in records]


# the cell lists the Makefile and flow/config.mk take (`python -m zeroripple list SET`)
LISTS = {
    "all": lambda: CELLS.values(),
    "logic": logic,
    "stated": lambda: [c for c in RECORDS if c.kind != "logic" and c.stated_test],   # extracted for a stated test
    "lef": lambda: [c for c in RECORDS if c.in_lef],                                # the LEF/Liberty row slices
}


def listing(which: str) -> list[str]:
    if which not in LISTS:
        raise CellError(f"unknown list '{which}': one of {', '.join(LISTS)}")
    return [c.name for c in LISTS[which]()]


def make(rec: Cell):
    """The built slice (PDKMaster layout) of a record: its generator from its spec (and sizing),
    a row from its parts, built first by name from the registry."""
    cls = rec.generator_class()
    c = cls.create(rec, lambda name: make(cell(name)))
    c.name, c.pins = rec.name, rec.pins
    c.build()
    return c
