"""One timing arc per cell, re-simulated: every logic slice's extracted netlist, under its table's
load, driven with a stimulus of its own (each data input takes another PRBS7 stream than in its table, over fewer
bits: A -> B, B -> S, S -> A), one ngspice session at typ; its arc delay (data to output, the
clocked cells' clock to Q) must lie within TOLERANCE of the committed Liberty's value for that
arc. A Liberty whose delay does not come from the layout fails here, whatever the views say.
"""
from __future__ import annotations

import json
from pathlib import Path

from . import bench, kit, measure, ngspice, prbs

TOLERANCE = 0.10
CORNER = "typ"
BITS = bench.SETTLE_BITS + 56
STREAMS_AS = {"A": "B", "B": "S", "S": "A"}


def run(cells, out: Path) -> dict:
    """{cell: {'delay_ps', 'bit_errors', 'rate_gbps'}}: the re-simulated arc of every record in
    cells (its extracted netlist, its table rate, its bench load)."""
    paths = [bench.write_prbs_bench(c, c.pex, CORNER, out, c.table_rate, nbits=BITS, streams_as=STREAMS_AS)
             for c in cells]
    ngspice.run_corner(paths, CORNER, out)
    res = {}
    for c in cells:
        m = measure.measure(c.name, CORNER, out, c.table_rate)
        res[c.name] = {"delay_ps": m["delay_ps"], "delay_n": m["delay_n"], "bit_errors": m["bit_errors"],
                  "rate_gbps": m["rate_gbps"]}
    (out / f"{CORNER}.json").write_text(json.dumps(res, indent=1, sort_keys=True))
    return res


def arc_of(topology) -> tuple[str, str]:
    """The arc a cell's re-simulation times: its topology's first measured arc."""
    arc = topology.arcs[0]
    return arc.pin, arc.out


def failures(lib_text: str, resim: dict) -> list[str]:
    """Cells whose re-simulated arc is off its Liberty value by more than TOLERANCE (or missing)."""
    from .library import cell as record
    from .measure import bench_failure
    from .results import arc_delay
    from .views import liberty_delays, load_pf_of
    lib = liberty_delays(lib_text)
    bad = []
    for cell, m in resim.items():
        rec = record(cell)
        topo = rec.topology
        a, z = arc_of(topo)
        load_pf = load_pf_of(rec.bench_load)
        want = lib.get((cell, a, z), {}).get(load_pf)             # at the table's (the bench's) load
        got = arc_delay(topo, m) * 1e-3                      # ns, as the Liberty
        if want is None:
            bad.append(f"{cell}: no {a}->{z} arc at {load_pf} pF in the Liberty")
        elif bench_failure(m):
            bad.append(f"{cell}: re-simulation did not work ({bench_failure(m)})")
        elif abs(got / want - 1) > TOLERANCE:
            bad.append(f"{cell}: {a}->{z} re-simulated {got * 1e3:.1f} ps, Liberty {want * 1e3:.1f} ps")
    return bad
