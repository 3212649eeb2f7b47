"""Timing of the clocked cells from extracted simulation: set-up and hold tables for D rising and
D falling over clock transition x data transition, the clock's minimum pulse widths, and the
divide-by-2 toggle rate. The benches, criteria and figures: docs/setup_hold.md.

Conventions
* Capture edge (topology.check_edge): the flip-flop takes D at CLK's rise; the latch closes at
  CLK's fall (transparent while CLK is high).
* Times are between 50 % crossings: the middle of each rail's own two levels (CLK_P at the
  select level, D_P at the data level). The _N rails are driven as exact complements, so they
  cross at the same instants.
* Transitions are 20-80 % of the pin's own swing; every edge is a linear ramp whose 0-100 % time
  is constraints.ramp(the transition). The index of both the related pin (CLK, index_1) and the constrained
  pin (D, index_2) is flow/constraints.toml [liberty] constraint_transition_index.
* Q is read where the set-up and hold benches read it: SAMPLE table periods (1 / the cell's
  table_rate) after the capture edge, before any later edge can change it. Q reads a value when
  Q_P - Q_N has that value's sign and at least CAPTURE_MIN of the stated swing.

Set-up (D_P rising: rise_constraint; falling: fall_constraint): Q holds the opposite value
(captured a cycle before), D moves to the new value s before the capture edge; passes when Q
reads the new value. The set-up time is the smallest s from which on every larger s passes.
Hold (hold_rise: D_P rising): Q holds 1 (captured a cycle before), D falls to 0 (the old value),
its ramp ending half a table period before the capture edge (where data arrive at the table
rate), then rises h after the edge; passes when Q moves to and reads 0, the old value. hold_fall
mirrors it. The hold time is the smallest h from which on every larger h passes.
Minimum pulse width (at the first clock and data transitions of the index, both data values):
  flip-flop, low pulse: D moved long before; the master, open for the low pulse, must take D,
  which the slave (open after it) passes to Q; high pulse: the master holds the new D, the slave,
  open for the high pulse, must take it. Q must reach the new value at full swing (FULL of the
  stated swing) half a bench period after the pulse, the clock held.
  latch, high pulse: D moved long before, the latch opens for the pulse and must pass D to Q at
  full swing (as above). A closed latch keeps its value however short its low phase is (what D
  may do around the closing edge is the hold), so it has no minimum low pulse (pulses()), as
  the kit's own latch has none.
  The minimum is the smallest width from which on every wider pulse passes (worse data value).

Search: all probes of a round (offsets, widths, transition points, both cells) are instances
of the cells in a few netlists, each instance with its own sources, its own bias slice and its
own load; one ngspice process per round, one thread. The nominal point (first index entries) and
the pulse widths start from a grid of GRID points over their whole range; every other point
starts from a bracket seeded by the points already measured (the nominal, then the edges of the
table) and widens it (a counted number of times) when the bracket misses. Then bisection, one
probe per search a round, until each bracket is at most RESOLUTION wide; the published value is
the bracket's passing end. Everything is limited by counts (rounds, widenings), never by time.

* toggle: the dff with Q_N fed back to D_P and Q_P to D_N, clocked at each of TOGGLE_GHZ; the
  rate passes when, over the last TOGGLE_CHECK cycles, Q sampled just before every rising edge
  alternates in sign and reaches CAPTURE_MIN of the spec swing each time. The maximum toggle
  rate is the highest clock rate below which every listed rate passes.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import bench, constraints, extract, measure, ngspice, prbs

# a capture counts when Q_P - Q_N has reached this fraction of the spec swing (with the
# differential swing twice the single-ended one, the same opening the PRBS sweep asks of its
# eye: measure.EYE_MIN = 0.25 of the differential swing, half of it on each side)
CAPTURE_MIN = 0.25
FULL = 0.8                   # "full swing" of the pulse-width benches: of the stated swing
SAMPLE = 0.45                # of a table period after the capture edge: where Q is read
GUARD = 50e-12               # the read comes this long before the next clock ramp starts
RESOLUTION = 5e-12           # the searches stop when every bracket is at most this wide
GRID = 5                     # the first round of an unseeded search: points over its range
SEED_MARGIN = 40e-12         # a seeded bracket: the predicted value +- this (half in the table's inside)
WIDEN = 4                    # times a seeded bracket may be widened (a count)
MAX_ROUNDS = 40              # rounds of one measurement (a count: a bracket halves each round)
PER_NETLIST = 10             # cell instances per netlist (ngspice's cost grows faster than N)
TMAX = 5e-12                 # the largest simulation step
TOGGLE_GHZ = (1.0, 1.25, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 5.0, 6.0)
TOGGLE_CYCLES = 28
TOGGLE_CHECK = 16
TABLES = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")


class TimingError(RuntimeError):
    pass


# ------------------------------------------------------------------------------ the index
def constraint_index(spec: dict | None = None) -> list[float]:
    """The transitions [s] of the constraint tables (flow/constraints.toml [liberty]
    constraint_transition_index, ns): index_1 (the clock) and index_2 (D) alike."""
    lib = (spec or constraints.load())["liberty"]
    if "constraint_transition_index" not in lib:
        raise TimingError("flow/constraints.toml [liberty] has no constraint_transition_index: add the "
                          "transitions [ns] of the set-up and hold tables, a subset of transition_index")
    idx, full = lib["constraint_transition_index"], lib.get("transition_index", [])
    if not idx or list(idx) != sorted(set(idx)) or any(x not in full for x in idx):
        raise TimingError(f"flow/constraints.toml [liberty] constraint_transition_index {idx}: give an "
                          f"ascending subset of transition_index {full}")
    return [round(x * 1e-9, 15) for x in idx]


def ramp(transition: float) -> float:
    """0-100 % time of a linear edge whose transition (the spec's slew thresholds) is `transition`."""
    return constraints.ramp(transition)


def bench_period(rec, index) -> float:
    """The clock period of the set-up/hold benches: the table period, or longer where the read
    (SAMPLE table periods after the capture edge) and GUARD would not end before the next clock
    ramp of the slowest transition starts (the latch reopens half a period after it closes)."""
    pt = 1e-9 / rec.table_rate
    need = 2 * (SAMPLE * pt + ramp(max(index)) / 2 + GUARD)
    return math.ceil(max(pt, need) / 10e-12 - 1e-6) * 10e-12


# ------------------------------------------------------------------------------ waveforms
def wave(b0: int, steps, rmp: float, lo: float, hi: float) -> list[tuple[float, float]]:
    """PWL points of a bit waveform: b0 from 0 s, then each (t50, bit) a linear ramp of 0-100 %
    time rmp centred on t50; ramps that overlap add (a pulse narrower than its ramp is a runt)."""
    bps = sorted({round(max(0.0, t + s * rmp / 2), 15) for t, _ in steps for s in (-1, 1)} | {0.0})

    def frac(t):
        v, b = b0, b0
        for t50, nb in steps:
            v += (nb - b) * min(1.0, max(0.0, (t - t50) / rmp + 0.5))
            b = nb
        return v
    return [(t, lo + frac(t) * (hi - lo)) for t in bps]


@dataclass
class Probe:
    """One instance: clock and D bit waveforms, their ramps, where Q is read and what it must be."""
    clk: tuple
    d: tuple
    rc: float
    rd: float
    t_before: float       # Q's value before the capturing latch opens
    t_read: float
    want: int             # +1: Q must read 1, -1: 0
    level: float          # of the stated swing


def first_edge(index) -> float:
    """The benches' first clock edge (it sets Q from the operating point): after the slowest
    clock ramp has started from 0 s."""
    return math.ceil((ramp(max(index)) / 2 + GUARD) / 10e-12 - 1e-6) * 10e-12


def timeline(rec, kind: str, edge: str, x: float, period: float, t0: float, rc: float, rd: float) -> Probe:
    """The waveforms of one probe. kind setup/hold: edge rise/fall is D_P's, x the offset s or h;
    kind mpw_high/mpw_low: edge '0'/'1' is the value Q holds before the pulse, x its width.
    t0: the first clock edge, a capture edge (the flip-flop's rise, the latch's fall) that sets
    Q; the capture edge measured is one period later."""
    P, pt = period, 1e-9 / rec.table_rate
    dff = rec.topology.check_edge[1] == "rising"
    cb = 1 if dff else 0                       # the clock's value after a capture edge
    c0 = 1 - cb                                # (the latch is transparent from 0 s)
    tc = t0 + P
    read = tc + SAMPLE * pt
    old = tc - pt / 2 - rd / 2                 # hold: D's ramp to the old value ends pt/2 before tc
    if kind in ("setup", "hold"):
        new = 1 if edge == "rise" else 0
        clk = (c0, [(t0, cb), (t0 + P / 2, c0), (tc, cb), (tc + P / 2, c0)])
        if kind == "setup":                   # Q was 1-new, D moves to new s before the edge
            d, want = (1 - new, [(tc - x, new)]), new
        else:                                 # Q was new, D at the old 1-new half a table period
            d, want = (new, [(old, 1 - new), (tc + x, new)]), 1 - new   # before the edge, back h after
        return Probe(clk, d, rc, rd, tc - P / 2, read, 1 if want else -1, CAPTURE_MIN)
    X = int(edge)
    if kind == "mpw_low" and not dff:
        raise TimingError(f"{rec.name}: a latch has no minimum low pulse (timing.pulses)")
    d = (X, [(t0 + P / 4, 1 - X)])             # D moves long before the pulse
    # after the pulse the clock goes on as a clock of the table rate would, and Q is read just
    # before its next edge that would let D through to Q
    if dff and kind == "mpw_high":             # the master takes D, then the slave is open for the pulse
        t_l = t0 + P
        clk = (0, [(t0, 1), (t0 + P / 2, 0), (t_l, 1), (t_l + x, 0)])
        return Probe(clk, d, rc, rd, t_l, t_l + x + pt / 2, -1 if X else 1, FULL)
    if dff:                                    # the master open for the pulse, then the slave
        t_l = t0 + P / 2
        clk = (0, [(t0, 1), (t_l, 0), (t_l + x, 1), (t_l + x + pt / 2, 0)])
        return Probe(clk, d, rc, rd, t_l, t_l + x + pt, -1 if X else 1, FULL)
    t_l = t0 + P / 2                           # the latch open for the pulse
    clk = (1, [(t0, 0), (t_l, 1), (t_l + x, 0)])
    return Probe(clk, d, rc, rd, t_l, t_l + x + pt / 2, -1 if X else 1, FULL)


# ------------------------------------------------------------------------------ benches
def _instance(rec, netlist, ports, run: Path, corner: str, k: str, p: Probe, vdd: float) -> tuple[list[str], str]:
    """Instance k of a cell: its ports by name, its own bias slice, loads and sources."""
    sp = rec.spec
    lv = bench._levels(sp, vdd)
    h = sp.swing / 2
    node = {"VDD": "vdd", "VSS": "0", "VBIAS": f"vb{k}", "Q_P": f"qp{k}", "Q_N": f"qn{k}",
            "D_P": f"dp{k}", "D_N": f"dn{k}", "CLK_P": f"cp{k}", "CLK_N": f"cn{k}"}
    missing = [x for x in ports if x.upper() not in node]
    if missing or len(ports) != len(node):
        raise bench.BenchError(f"{netlist}: .subckt {rec.name} ports {ports}: the timing bench connects "
                               f"{sorted(node)} by name")
    lines = [f"Xd{k} {' '.join(node[x.upper()] for x in ports)} {rec.name}",
             *bench.bias_lines(netlist, run, corner, copy=f"_{k}", vbias=f"vb{k}")[1:],
             f"Cqp{k} qp{k} 0 {rec.bench_load:.4e}", f"Cqn{k} qn{k} 0 {rec.bench_load:.4e}"]
    for pin, (b0, st), rmp, level in (("c", p.clk, p.rc, "lower"), ("d", p.d, p.rd, "upper")):
        cm = lv[level]
        lines.append(f"V{pin}p{k} {pin}p{k} 0 " + prbs.pwl_text(wave(b0, st, rmp, cm - h, cm + h)))
        lines.append(f"V{pin}n{k} {pin}n{k} 0 " + prbs.pwl_text(wave(b0, st, rmp, cm + h, cm - h)))
    return lines, f"let q{k} = v(qp{k}) - v(qn{k})"


def write_round(jobs, corner: str, out, name: str) -> list[tuple[Path, Path, list]]:
    """Netlists of one round: jobs [(rec, netlist, Probe, key)], PER_NETLIST instances each,
    grouped by how long they run. Returns [(bench, data, keys)]."""
    run = Path(out) / corner
    run.mkdir(parents=True, exist_ok=True)
    c = ngspice.corner(corner)
    jobs = sorted(jobs, key=lambda j: j[2].t_read)
    benches = []
    for n0 in range(0, len(jobs), PER_NETLIST):
        chunk = jobs[n0:n0 + PER_NETLIST]
        tag = f"{name}_{n0 // PER_NETLIST}"
        lines = []
        incs, lets, keys = {}, [], []
        for k, (rec, netlist, probe, key) in enumerate(chunk):
            net = extract.at_corner(netlist, corner)
            if rec.name not in incs:
                incs[rec.name] = (bench.to_spice(net, rec.name, run), bench.parse_subckt(net, rec.name)[0],
                                  bench.bias_lines(netlist, run, corner))
            dut, ports, bias = incs[rec.name]
            body, let = _instance(rec, net, ports, run, corner, str(k), probe, c["vdd"])
            lines += body
            lets.append(let)
            keys.append(key)
        heads = sorted({f".include {v[0]}" for v in incs.values()} | {v[2][0] for v in incs.values()})
        t_stop = max(j[2].t_read for j in chunk) + 10e-12
        data = (run / f"{tag}.dat").resolve()
        lines = [f"* zeroripple timing bench {tag}: corner {corner}", ngspice.lib_lines(corner).rstrip(), *heads,
                 f"vdd vdd 0 DC {c['vdd']:.4f}", *lines]
        lines += [f".tran 1e-12 {t_stop:.6e} 0 {TMAX:.3e}", f"* output: {data}", ".control",
                  "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "run", *lets,
                  f"wrdata {data} {' '.join(f'q{k}' for k in range(len(chunk)))}", ".endc", ".end"]
        path = run / f"{tag}.cir"
        path.write_text("\n".join(lines) + "\n")
        benches.append((path, data, keys))
    return benches


def read_round(benches, probes: dict) -> dict:
    """{key: (q at the read, q before)} [V] from the data of write_round's benches."""
    out = {}
    for _, data, keys in benches:
        w = measure.load(data)
        t = w["time"]
        for k, key in enumerate(keys):
            p = probes[key]
            q = w[f"q{k}"]
            out[key] = (float(np.interp(p.t_read, t, q)), float(np.interp(p.t_before, t, q)))
    return out


# ------------------------------------------------------------------------------ the search
@dataclass
class Search:
    """One threshold: the smallest x from which on every larger x passes."""
    rec: object
    netlist: Path
    kind: str               # setup | hold | mpw_high | mpw_low
    edge: str               # rise | fall (D_P); '0' | '1' (Q's value before the pulse)
    i: int
    j: int
    lo: float
    hi: float
    seed: float | None = None
    window: float = 0.0
    needs: tuple = ()       # searches whose result this one starts from
    tried: dict = field(default_factory=dict)     # x -> (pass, q, q_before)
    widened: int = 0
    started: bool = False

    @property
    def name(self) -> str:
        return f"{self.rec.name} {self.kind}_{self.edge}[{self.i}][{self.j}]"

    def bracket(self) -> tuple[float | None, float | None]:
        """(last failing x, first passing x) such that every tried x from the first passing on
        passes; (None, x) when everything tried passes, (x, None) when the largest fails."""
        xs = sorted(self.tried)
        k = len(xs)
        for n in range(len(xs) - 1, -1, -1):
            if not self.tried[xs[n]][0]:
                break
            k = n
        if k == len(xs):
            return xs[-1], None
        return (xs[k - 1] if k else None), xs[k]

    @property
    def done(self) -> bool:
        f, p = self.bracket() if self.tried else (None, None)
        return f is not None and p is not None and p - f <= RESOLUTION

    def propose(self) -> list[float]:
        snap = lambda x: min(self.hi, max(self.lo, round(x, 15)))
        if not self.tried:
            if self.seed is None:
                return [round(x, 15) for x in np.linspace(self.lo, self.hi, GRID)]
            return sorted({snap(self.seed - self.window), snap(self.seed + self.window)})
        f, p = self.bracket()
        xs = sorted(self.tried)
        if p is None:
            if xs[-1] >= self.hi or self.widened >= WIDEN:
                q = self.tried[xs[-1]][1]
                raise TimingError(f"{self.name}: fails up to {xs[-1] * 1e12:.0f} ps (Q {q * 1e3:.0f} mV at the read): "
                                  f"the cell does not latch at its bench ({self.rec.name} at {self.rec.table_rate} "
                                  f"Gbit/s); check the netlist, or lower its record's table_rate (library.py)")
            self.widened += 1
            return [snap(xs[-1] + 2 * max(self.window, xs[-1] - xs[0]))]
        if f is None:
            if xs[0] <= self.lo or self.widened >= WIDEN:
                raise TimingError(f"{self.name}: passes already at {xs[0] * 1e12:.0f} ps, the lowest its bench "
                                  f"reaches: a cell that passes there does not wait for its clock (check the "
                                  f"netlist), or its range is too short (timing.bench_period)")
            self.widened += 1
            return [snap(xs[0] - 2 * max(self.window, xs[-1] - xs[0]))]
        if p - f <= RESOLUTION:
            return []
        return [round((f + p) / 2, 15)]

    def result(self) -> dict:
        f, p = self.bracket()
        return dict(value=p, below=f, q=self.tried[p][1], q_before=self.tried[p][2],
                    q_below=self.tried[f][1], q_before_below=self.tried[f][2], step=p - f)


def _searches(cells, index) -> list[Search]:
    """Every threshold of every cell: the four tables over index x index, the two pulses for
    both data values; seeded where they can be."""
    out = []
    r = [ramp(x) for x in index]
    for rec, netlist in cells:
        P, pt = bench_period(rec, index), 1e-9 / rec.table_rate
        by = {}
        for table in TABLES:
            kind, edge = table.split("_")
            for i in range(len(index)):
                for j in range(len(index)):
                    if kind == "setup":
                        lo, hi = -P / 4, P / 2
                    else:     # D leaves the old value no earlier than it has reached it
                        lo, hi = max(-P / 4, r[j] / 2 - pt / 2), P / 2
                    s = Search(rec, netlist, kind, edge, i, j, lo, hi)
                    if i or j:         # seeded: the first row and column from the nominal point,
                        if i and j:     # the others from their row's and column's start
                            s.needs = (by[(table, i, 0)], by[(table, 0, j)], by[(table, 0, 0)])
                            s.window = SEED_MARGIN / 2
                        else:
                            s.needs = (by[(table, 0, 0)],)
                            s.window = SEED_MARGIN
                    by[(table, i, j)] = s
                    out.append(s)
        for kind in pulses(rec):
            for X in ("0", "1"):
                out.append(Search(rec, netlist, kind, X, 0, 0, 0.0, P / 2))
    return out


def pulses(rec) -> tuple[str, ...]:
    """The clock pulses a cell constrains: the flip-flop both (its master takes D in the low
    phase, its slave in the high one); the latch only the high (open) pulse, in which D must
    reach Q. A closed latch keeps its value however short its low phase (what D may do around
    the closing edge is the hold), so it has no minimum low pulse, as the kit's own latch has
    none."""
    return ("mpw_high", "mpw_low") if rec.topology.check_edge[1] == "rising" else ("mpw_high",)


def _start(s: Search):
    """Seed a search from the ones it needs (all done)."""
    if len(s.needs) == 1:
        s.seed = s.needs[0].result()["value"]
    elif len(s.needs) == 3:
        a, b, c = (n.result()["value"] for n in s.needs)
        s.seed = a + b - c
    s.started = True


def measure_cells(cells, corner: str, out, index=None) -> dict:
    """Set-up, hold and minimum pulse widths of clocked cells [(record, netlist)] at one corner;
    {cell: result} (see the module's docstring; times in s)."""
    index = index or constraint_index()
    for rec, _ in cells:
        if not rec.topology.clocked:
            raise TimingError(f"{rec.name} ({rec.topology.name}) has no clock: set-up and hold are for the "
                              f"clocked cells")
    searches = _searches(cells, index)
    r = [ramp(x) for x in index]
    for rnd in range(MAX_ROUNDS):
        for s in searches:
            if not s.started and all(n.done for n in s.needs):
                _start(s)
        active = [s for s in searches if s.started and not s.done]
        if not active:
            break
        jobs, probes = [], {}
        for n, s in enumerate(searches):
            if not (s.started and not s.done):
                continue
            P = bench_period(s.rec, index)
            for x in s.propose():
                if x in s.tried:
                    continue
                p = timeline(s.rec, s.kind, s.edge, x, P, first_edge(index), r[s.i], r[s.j])
                probes[(n, x)] = p
                jobs.append((s.rec, s.netlist, p, (n, x)))
        if not jobs:
            continue
        benches = write_round(jobs, corner, out, f"timing_r{rnd}")
        ngspice.run_corner([b[0] for b in benches], corner, out)
        for (n, x), (q, qb) in read_round(benches, probes).items():
            s, p = searches[n], probes[(n, x)]
            s.tried[x] = (p.want * q >= p.level * s.rec.spec.swing, q, qb)
    else:
        left = [s.name for s in searches if not s.done]
        if left:
            raise TimingError(f"{corner}: {len(left)} searches not resolved to {RESOLUTION * 1e12:g} ps in "
                              f"{MAX_ROUNDS} rounds ({', '.join(left[:4])}): raise timing.MAX_ROUNDS")
    return {rec.name: _result(rec, [s for s in searches if s.rec is rec], index) for rec, _ in cells}


def _result(rec, searches, index) -> dict:
    n = len(index)
    get = {(s.kind, s.edge, s.i, s.j): s for s in searches}
    res = {"related_index": list(index), "constrained_index": list(index)}
    for table in TABLES:
        kind, edge = table.split("_")
        res[table] = [[get[(kind, edge, i, j)].result()["value"] for j in range(n)] for i in range(n)]
    evidence = {"swing": rec.spec.swing, "capture_min": CAPTURE_MIN, "full": FULL,
                "sample_after_edge": SAMPLE / rec.table_rate * 1e-9}
    for table in TABLES:
        kind, edge = table.split("_")
        e = get[(kind, edge, 0, 0)].result()
        evidence[table] = {"old" if kind == "hold" else "new": int((edge == "rise") == (kind == "setup")),
                           **{k: e[k] for k in ("value", "q", "q_before", "below", "q_below", "q_before_below")}}
    res["min_pulse_width_low"] = None                # none for the latch (pulses())
    for kind in pulses(rec):
        worst = max((get[(kind, X, 0, 0)] for X in "01"), key=lambda s: s.result()["value"])
        e = worst.result()
        evidence[kind] = {"q_before_pulse": int(worst.edge), "reads": 1 - int(worst.edge), "level": FULL,
                          **{k: e[k] for k in ("value", "q", "q_before", "below", "q_below")}}
        res[f"min_pulse_width_{kind[4:]}"] = e["value"]
    res["resolution"] = max(s.result()["step"] for s in searches)
    res["capture_edge"] = "rise" if rec.topology.check_edge[1] == "rising" else "fall"
    res["clock_period"] = bench_period(rec, index)
    res["evidence"] = evidence
    res["setup_ps"] = max(res["setup_rise"][0][0], res["setup_fall"][0][0]) * 1e12
    res["hold_ps"] = max(res["hold_rise"][0][0], res["hold_fall"][0][0]) * 1e12
    return res


def setup_hold(rec, netlist, corner: str, out, index=None) -> dict:
    """Set-up, hold and minimum pulse widths of one clocked cell (measure_cells)."""
    return measure_cells([(rec, netlist)], corner, out, index)[rec.name]


def toggle(rec, netlist, corner: str, out) -> dict:
    """Divide-by-2 of the flip-flop at each clock rate of TOGGLE_GHZ."""
    cell = rec.name
    paths, runs = [], []
    for f in TOGGLE_GHZ:
        period = 1e-9 / f
        first = period / 2
        t_stop = first + TOGGLE_CYCLES * period
        name = f"{cell}_toggle_{f:g}g"
        paths.append(bench.write_timing_bench(rec, netlist, corner, out, name, period, first, t_stop,
                                              feedback=True))
        runs.append((f, period, first, out / corner / f"{name}.dat"))
    ngspice.run_corner(paths, corner, out)
    rows, best, ok_so_far = [], 0.0, True
    for f, period, first, data in runs:
        w = measure.load(data)
        ks = range(TOGGLE_CYCLES - TOGGLE_CHECK, TOGGLE_CYCLES)
        q = np.array([np.interp(first + k * period - 0.02 * period, w["time"], w["v(z_p)"] - w["v(z_n)"])
                      for k in ks])
        alternates = bool(np.all(np.sign(q[1:]) == -np.sign(q[:-1])))
        amp = float(np.min(np.abs(q)))
        ok = alternates and amp >= CAPTURE_MIN * rec.spec.swing
        rows.append({"clock_ghz": f, "alternates": alternates, "min_q_mv": amp * 1e3, "pass": ok})
        if ok and ok_so_far:
            best = f
        else:
            ok_so_far = False
    return {"max_toggle_ghz": best, "rows": rows}
