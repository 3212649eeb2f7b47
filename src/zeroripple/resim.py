"""One timing arc per cell, re-simulated against the committed Liberty: every logic cell's
extracted netlist under its bench load, at its table rate, one ngspice session at typ. The arc is
the cell's slowest timing group in the Liberty (arc_of). Its stimulus is a PRBS7 stream of its own
on the arc's input (another stream than the cell's table bench gives it: A -> B, B -> S, S -> A),
every other data input held where the arc moves the output (its condition), a clock running; the
inputs' 20-80 % transition is the first of the Liberty's index. Its measurement is its own, not
arcs.py's: the output edges of the PRBS record that follow SETTLED_BITS held bits, tagged by the way
each rail went; each rail's delay runs from the input rail's middle (the clock's for the clocked
cells) to the output rail's middle (its own settled levels over the record), as the Liberty's
thresholds say. The mean rise and the mean fall delay must each lie within TOLERANCE of the
Liberty's cell_rise and cell_fall at that transition and load. A Liberty whose delays do not come
from the layout (scaled by a factor) or whose rise and fall are swapped where they differ by more
than the tolerance fails here.
"""
from __future__ import annotations

import json
from pathlib import Path

import numpy as np

from . import bench, constraints, ngspice, prbs
from .measure import crossing, load
from .topology import CLOCK

TOLERANCE = 0.10
CORNER = "typ"
BITS = bench.SETTLE_BITS + prbs.PERIOD
STREAMS_AS = {"A": "B", "B": "S", "S": "A"}
MIN_EDGES = 3               # timed edges of each direction an arc's mean is taken over
SETTLED_BITS = 3            # an edge is timed where the output held this many bits before it
LEVEL_RUN = 4               # a rail's own levels: its value late in the last bit of runs this long


def transition() -> float:
    """The stimulus' input transition [s]: the first of the Liberty's index."""
    return constraints.load()["liberty"]["transition_index"][0] * 1e-9


def arc_of(rec, lib_text: str) -> tuple[str, str, str | None]:
    """The arc a cell's re-simulation times: its slowest timing group in the Liberty (the sum of
    cell_rise and cell_fall at the stimulus' transition and the bench load), from a _P rail (or
    a single-ended pin) to either output rail; (pin, out, when or None). A
    non-unate group over conditions is left out: its conditions are timed on their own."""
    from . import liberty
    tabs = liberty.tables(lib_text)
    conditional = {(k[1], k[2]) for k in tabs if k[0] == rec.name and k[3] is not None}
    best, worst = None, float("-inf")
    for k, t in tabs.items():
        cell, out, pin, when, ttype, kind = k
        if cell != rec.name or kind != "cell_rise" or pin.endswith("_N"):
            continue
        if when is None and (out, pin) in conditional:
            continue
        v = sum(liberty.lookup(tabs[k[:5] + (f"cell_{e}",)], transition() * 1e9, rec.bench_load * 1e12)
                for e in ("rise", "fall"))
        if v > worst:
            best, worst = (pin, out, when), v
    if best is None:
        raise ValueError(f"{rec.name}: no timing group in the Liberty to re-simulate: make views")
    return best


def stimulus(rec, arc) -> dict:
    """{usual stream of each input: the stream it takes}: the arc's input another PRBS7 stream
    (STREAMS_AS), every other data input held at a value under which the arc moves the output
    (the arc's condition, or edge_plan.conditions' first); a clock runs."""
    from .edge_plan import conditions
    topo = rec.topology
    pin, _, when = arc
    stem = pin[:-2] if pin.endswith(("_P", "_N")) else pin
    ins = topo.bench_inputs
    if topo.clocked:
        return {s: STREAMS_AS.get(s, s) for s, _ in ins.values() if s != CLOCK}
    side = parse_when(when) if when else conditions(topo)[stem][0]
    out = {ins[stem][0]: STREAMS_AS[ins[stem][0]]}
    out.update({ins[s][0]: str(v) for s, v in side.items()})
    return out


def parse_when(when: str) -> dict:
    """{input stem: 0/1} of a Liberty `when` on the _P rails ('!D0_P & D1_P')."""
    out = {}
    for term in when.split("&"):
        t = term.strip()
        out[t.lstrip("!")[:-2]] = 0 if t.startswith("!") else 1
    return out


def run(cells, out: Path, lib_text: str) -> dict:
    """{cell: {'pin', 'out', 'when', 'edges': {side: {'rise': [ps...], 'fall': [ps...]}}}}: the
    re-simulated arc of every record in cells (its slowest arc in lib_text)."""
    edge = constraints.ramp(transition())
    arcs = {c.name: arc_of(c, lib_text) for c in cells}
    paths = [bench.write_prbs_bench(c, c.pex, CORNER, out, c.table_rate, nbits=BITS,
                                    streams_as=stimulus(c, arcs[c.name]), edge=edge) for c in cells]
    ngspice.run_corner(paths, CORNER, out)
    res = {c.name: measure(c, out, arcs[c.name]) for c in cells}
    (out / f"{CORNER}.json").write_text(json.dumps(res, indent=1, sort_keys=True))
    return res


def measure(rec, out: Path, arc) -> dict:
    """The arc's rail delays from the PRBS record, tagged by input and direction."""
    topo = rec.topology
    run = Path(out) / CORNER
    meta = json.loads((run / f"{bench.bench_name(rec.name, rec.table_rate)}.json").read_text())
    w = load(meta["data"])
    t = w["time"]
    T, n, skip = meta["period"], meta["nbits"], meta["settle_bits"]
    pin, zpin, when = arc
    stem = pin[:-2] if pin.endswith(("_P", "_N")) else pin
    rail = w["v(z_n)"] if zpin.endswith("_N") else w["v(z_p)"]
    bits = {s: prbs.stream(name, n) for s, name in meta["streams"].items() if name != CLOCK}
    clocked = topo.state is not None
    # the model's output per bit (the bench's convention: Q = D of the bit for the clocked cells)
    from .topology import model
    want = model(topo.name, bits)
    z_sign = -1 if zpin.endswith("_N") else 1
    # the rail's own levels: its value late in the last bit of runs of LEVEL_RUN bits (a slow
    # rail settles over more than a bit: the levels its Liberty's thresholds are fractions of)
    t_bit = np.arange(n) * T + meta["offset"] + meta["edge"] / 2
    # ... in the state that follows the edge the arc times: late in the bit, or for a clocked cell
    # late in the clock's high phase (a latch holds a little less swing once it closes)
    late = t_bit + ((bench.clock_rise(topo) + 0.45) if topo.clocked else 0.95) * T
    held = [k for k in range(skip, n - 1) if len({want[k - j] for j in range(LEVEL_RUN)}) == 1]
    hi = [np.interp(late[k], t, rail) for k in held if (want[k] == 1) == (z_sign > 0)]
    lo = [np.interp(late[k], t, rail) for k in held if (want[k] == 1) != (z_sign > 0)]
    mid = np.median(lo) + constraints.thresholds()[0] * (np.median(hi) - np.median(lo))
    edges: dict[str, dict[str, list]] = {}
    for k in range(skip, n - 2):
        if want[k] == want[k - 1] or len({want[k - j] for j in range(1, SETTLED_BITS + 1)}) != 1:
            continue                    # an output edge from an output settled for SETTLED_BITS bits
        if clocked:
            t_in = k * T + meta["offset"] + bench.clock_rise(topo) * T + meta["edge"] / 2   # CLK_P's rise
            side = {}
        else:
            moved = [s for s, b in bits.items() if b[k] != b[k - 1]]
            if moved != [stem]:
                continue                # the arc's input alone
            t_in = t_bit[k]
            side = {s: b[k] for s, b in bits.items() if s != stem}
        rising = (want[k] == 1) == (z_sign > 0)
        tc = crossing(t, rail, t_in - 0.25 * T, t_in + 2 * T, mid, rising)
        if tc is None:
            continue
        key = json.dumps(side, sort_keys=True)
        edges.setdefault(key, {"rise": [], "fall": []})["rise" if rising else "fall"].append((tc - t_in) * 1e12)
    return {"pin": pin, "out": zpin, "when": when, "edges": edges, "transition": transition(),
            "load": rec.bench_load, "rate_gbps": rec.table_rate}


def failures(lib_text: str, resim: dict) -> list[str]:
    """Cells whose re-simulated arc is off its Liberty cell_rise or cell_fall by more than
    TOLERANCE, or has fewer than MIN_EDGES timed edges of a direction, or whose timing group the
    Liberty lacks."""
    from . import liberty
    tabs = liberty.tables(lib_text)
    bad = []
    for cell, m in resim.items():
        pin, zpin, when = m["pin"], m["out"], m["when"]
        keys = [k for k in tabs if k[:4] == (cell, zpin, pin, when) and k[5] == "cell_rise"]
        if not keys:
            bad.append(f"{cell}: no {pin}->{zpin}{' when ' + when if when else ''} timing group in the Liberty")
            continue
        got = {e: [d for p in m["edges"].values() for d in p[e]] for e in ("rise", "fall")}
        for edge in ("rise", "fall"):
            if len(got[edge]) < MIN_EDGES:
                bad.append(f"{cell}: re-simulation timed {len(got[edge])} {edge} edges of {pin}->{zpin}, "
                           f"at least {MIN_EDGES}")
                continue
            tab = tabs[keys[0][:5] + (f"cell_{edge}",)]
            want = liberty.lookup(tab, m["transition"] * 1e9, m["load"] * 1e12) * 1e3
            g = float(np.mean(got[edge]))
            if abs(g / want - 1) > TOLERANCE:
                bad.append(f"{cell}: {pin}->{zpin}{' when ' + when if when else ''} cell_{edge} re-simulated "
                           f"{g:.1f} ps ({len(got[edge])} edges), Liberty {want:.1f} ps")
    return bad


def checked(resim: dict) -> dict:
    """{cell: the edges of each direction failures() had to go on}."""
    return {c: {e: sum(len(p[e]) for p in m["edges"].values()) for e in ("rise", "fall")} for c, m in resim.items()}
