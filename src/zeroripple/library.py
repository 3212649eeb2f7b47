"""The library's cells: their spec and topology (cells/<cell>/<cell>.cdl follows the spec;
sizing.schematic(spec, topology) regenerates its device lines).

Chosen by sizing.check_saturation (slow: mos_ss 1.08 V 125 C res_wcs, >= 50 mV Vds - Vdsat on
every conducting device) and PRBS7 benches at 5 and 10 Gbit/s, typ and slow.
"""
from __future__ import annotations

from .spec import SliceSpec

SPECS = {
    # 150 uA, 0.25 V, pair 8 um (8 x 1 um) L 0.13, tail 20 um (10 x 2 um) L 0.2
    "cml_buf_x1": SliceSpec(r_load_ohm=1586.0),
    # three levels: pairs 12 um (12 x 1 um) for headroom, tail 30 um (20 x 1.5 um) for the slow-corner headroom of three levels; select inputs 0.25 V below the data
    "cml_sel2": SliceSpec(pair_w=12e-6, pair_nf=12, tail_w=30e-6, tail_nf=20, lower_shift=0.255,
                          r_load_ohm=1863.0),
}
# r_load_ohm: sizing.solve_load() at typ (tests/test_30_sizing.py re-solves it and compares).
TOPOLOGY = {"cml_buf_x1": "buf", "cml_sel2": "sel2"}
