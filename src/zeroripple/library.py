"""The library's cells: their spec and topology (cells/<cell>/<cell>.cdl has the devices the
spec sizes; tests/test_30_sizing.py regenerates them with sizing.schematic and compares).

Sizes were chosen with sizing.check_saturation (slow: mos_ss, 1.08 V, 125 C, res_wcs; >= 50 mV
Vds - Vdsat on every conducting stack device) and PRBS7 benches at typ and slow.
r_load_ohm is what sizing.solve_load() finds at typ (the test re-solves it and compares).
"""
from __future__ import annotations

from .spec import SliceSpec

# one tail density for the whole library: 30 um (20 x 1.5 um) L 0.2 um per 150 uA (the spec's
# default), so that one bias track from cml_tail_mirror sets every slice's tail current.
# Three-level cells: 12 um pairs (12 x 1 um) for the slow-corner headroom; the lower-level
# inputs (S, B) sit 255 mV below the upper-level ones (docs/slice.md)
_SERIES = dict(pair_w=12e-6, pair_nf=12, lower_shift=0.255)

SPECS = {
    # 150 uA, 250 mV, pair 8 um (8 x 1 um) L 0.13 um, tail 30 um (20 x 1.5 um) L 0.2 um
    "cml_buf_x1": SliceSpec(r_load_ohm=1546.0),
    # twice the drive: twice the current and the devices, half the load, the same swing
    "cml_buf_x2": SliceSpec(i_tail=300e-6, pair_w=16e-6, pair_nf=16, tail_w=60e-6, tail_nf=40,
                            r_load_ohm=773.0),
    "cml_and2": SliceSpec(**_SERIES, r_load_ohm=1870.0),
    "cml_xor2": SliceSpec(**_SERIES, r_load_ohm=1870.0),
    "cml_sel2": SliceSpec(**_SERIES, r_load_ohm=1863.0),
    # the hold pair at three quarters of the track pair: at 6 um (half) it holds only ~210 mV at
    # slow (it does not fully switch); 9 um holds the stated swing and costs ~10 % clock-to-Q
    "cml_latch": SliceSpec(**_SERIES, hold_w=9e-6, hold_nf=9, r_load_ohm=1870.0),
    # source followers: pair_* is each follower, tail_* each current source (i_tail per side);
    # swing is the input's (the output's is the follower gain times it)
    "cml_sf": SliceSpec(pair_w=16e-6, pair_nf=16),
    # + a MOS peaking capacitor per side, gate on the input, source/drain on the output
    "cml_sf_cp": SliceSpec(pair_w=16e-6, pair_nf=16,
                           cap_w=4e-6, cap_l=0.5e-6, cap_nf=4),
    # CMOS in (0 V / VDD from a kit cell) against VREF = VDD - 0.18 V from a 9 um reference sink
    # (45 uA) under an rppd chain; a 16 um pair: A high turns MB off (1.4 % left at slow), A low
    # keeps the tail 94 mV inside saturation at slow; the two states bias the tail differently (the
    # tail node follows A high, VREF low), so each rail has the load for its own current
    "cmos2cml": SliceSpec(pair_w=16e-6, pair_nf=16, ref_w=9e-6, ref_nf=6, ref_drop=0.18,
                          r_load_ohm=1485.0, r_load_p_ohm=1788.0),
    # level-shifting buffers: the select (lower-level) inputs of the series-gated cells sit
    # lower_shift below the data levels; one stage cannot shift that far (its conducting device,
    # gate at VDD, drain lower_shift + swing below it, leaves saturation), so two stages each
    # shift half: ls1 takes data levels to half way, ls2 takes those to the select levels
    "cml_buf_ls1": SliceSpec(out_shift=_SERIES["lower_shift"] / 2, r_load_ohm=1556.4, r_shift_ohm=793.8),
    "cml_buf_ls2": SliceSpec(in_shift=_SERIES["lower_shift"] / 2, out_shift=_SERIES["lower_shift"],
                             r_load_ohm=1719.0, r_shift_ohm=1753.4),
    # the bias: a diode of the tail density at the reference current i_tail, a 5 kohm rppd and
    # a 15 um x 1 um MOS capacitor low-pass its gate node onto the bias track
    "cml_tail_mirror": SliceSpec(cap_w=15e-6, cap_l=1e-6, cap_nf=10),
}
# master-slave: two cml_latch slices, each the latch itself
SPECS["cml_dff"] = SPECS["cml_latch"]
TOPOLOGY = {"cml_buf_x1": "buf", "cml_buf_x2": "buf", "cml_and2": "and2", "cml_xor2": "xor2",
            "cml_sel2": "sel2", "cml_latch": "latch", "cml_dff": "dff", "cml_sf": "sf", "cml_sf_cp": "sf_cp",
            "cml_tail_mirror": "mirror", "cmos2cml": "cmos2cml", "cml_buf_ls1": "ls", "cml_buf_ls2": "ls"}
# bench load per output rail (default bench.CLOAD, 10 fF): x2 drives twice x1's load
CLOAD = {"cml_buf_x2": 20e-15}
# the Liberty's load index: a cell's bench load times each of these (one bench per step)
LOAD_STEPS = (0.5, 1.0, 2.0)
# rate of the typ/slow table where it is not flow.CHAR_RATE: the latch's clock-to-Q and the
# dff's set-up each take most of a 2.5 Gbit/s half bit (Q's time constant is ~150 ps: 1.87 kohm
# on ~80 fF), so their tables are taken where Q settles within the clock phase; it is also
# the floor their maximum-rate sweep must reach
CHAR_RATE = {"cml_latch": 1.25, "cml_dff": 1.25}
