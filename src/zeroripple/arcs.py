"""Every timing arc on its own: single-edge benches on the extracted netlist.

One netlist per cell and corner holds one instance of the cell for every point of its Liberty
table (input transition x output load, liberty_index), each with its own bias slice, supply
sense, input sources and load capacitors. Every instance takes the same sequence of input steps
(plan): each step moves ONE input (both rails of a pair, a linear ramp whose 20-80 % time is the
instance's input transition) while the other inputs hold, and is followed by a settle window.
Each step whose output moves is an edge of one arc, tagged by the input that moved, the way it
moved, the other inputs' values and the way each output rail went.

Thresholds (the Liberty header's 50 % and 20/80 %): percentages of each net's own swing, from the
level it held before the step to the level it settles at after it. A CML rail's delay point is
the middle of its own two levels (VDD - swing/2 for a data-level rail), its transition the time
between 20 % and 80 % of its own swing; a CMOS pin (cmos2cml's A, cml2cmos's Z) swings 0..VDD,
so the same percentages are the kit's own convention. Every rail is timed on its own: the
arcs from A_P and from A_N to Z_P share one input event, Z_P's rise and Z_N's fall are two
measurements.

Figures of each step, per instance:
  delay       input rail's 50 % crossing (its ramp's middle) to the output rail's 50 % crossing
  transition  the output rail's 20 % to 80 % crossing
  energy      VDD x the supply charge of the step above the static current (the mean of the
              settled currents before and after it), half on each output rail of the pair (one
              event moves both rails; STA counts each rail's internal power)
  capacitance the charge the moving input rail's source delivers over the window, over the
              rail's voltage step (the pin driven, every other input quiet): rise and fall apart
VBIAS's capacitance: one further instance, inputs held, VBIAS stepped by BIAS_STEP through a
series source from its bias slice: the charge over the pin's own voltage step.
"""
from __future__ import annotations

import itertools
import json
from pathlib import Path

import numpy as np

from . import bench, constraints, ngspice, prbs
from .edge_plan import conditions, plan
from .measure import crossing, load
from .topology import NEGATIVE, NON, POSITIVE, Topology

T0 = 50e-12                 # the first step's start
N_TAU = 6.0                 # settle window: the ramp, then N_TAU output time constants
C_SELF = 120e-15            # an output's own capacitance (wiring, drains, the next pair) for the window
R_OUT_DEFAULT = 2.0e3       # output resistance for the window where a spec states none
TMAX = 10e-12                # the largest simulation step (25 ps moved delays by up to 1.7 ps against 5 ps)
SETTLED = 0.01              # of the step's swing: the last fifth of a window moves less than this
MOVE_MIN = 0.3              # of the input swing: an output step smaller than this did not switch
PHASE_GUARD = 20e-12        # a clock-phase window lasts at least its ramp and this
RETRIES = 2                 # a cell whose output has not settled runs again with windows twice as long
BIAS_STEP = 0.01            # V, VBIAS's step for its capacitance


class ArcError(RuntimeError):
    """A bench that cannot give an arc (an output that did not settle or went the wrong way)."""


class Unsettled(ArcError):
    """An output still moving at the end of its window: the bench runs again with longer ones."""


# ------------------------------------------------------------------------------ the index
def liberty_index(rec) -> tuple[list[float], list[float]]:
    """(input transitions [s], output loads [F]) of a cell's tables: the spec's transition index
    (flow/constraints.toml [liberty]) and the cell's bench load times its load steps."""
    lib = constraints.load()["liberty"]
    slews = [round(s * 1e-9, 15) for s in lib["transition_index"]]
    loads = [round(k * rec.bench_load, 18) for k in lib["load_index_of_bench_load"]]
    return slews, loads


def nominal_point(m: dict) -> tuple[int, int]:
    """(transition, load) index of a result's nominal point: the first input transition (a
    strong driver's 20 ps edge) at the cell's bench load, where its page and csv read each arc."""
    loads = m["loads"]
    j = min(range(len(loads)), key=lambda k: abs(loads[k] - m["bench_load"]))
    return 0, j


def arc_delays(m: dict, point: tuple[int, int] | None = None) -> list[dict]:
    """Every arc of a result at one table point (default: nominal_point) in ps: pin, out, when,
    sense, kind, rise and fall delay, rise and fall transition."""
    i, j = point or nominal_point(m)
    return [dict(pin=a["pin"], out=a["out"], when=a["when"], sense=a["sense"], kind=a["kind"],
                 rise=a["cell_rise"][i][j] * 1e12, fall=a["cell_fall"][i][j] * 1e12,
                 rise_tr=a["rise_transition"][i][j] * 1e12, fall_tr=a["fall_transition"][i][j] * 1e12)
            for a in m["arcs"]]


def timed(rec) -> bool:
    """A cell whose arcs the Liberty carries: a row slice with measured arcs."""
    return rec.in_lef and bool(rec.topology.arcs) and rec.kind != "row"


# ------------------------------------------------------------------------------ the bench
def _r_out(rec) -> float:
    sp = rec.spec
    return getattr(sp, "r_load", None) or R_OUT_DEFAULT


def settles(rec, loads, scale: float = 1.0) -> tuple[float, float]:
    """The settle after a step's ramp [s]: (where the output moves, where it holds): N_TAU time
    constants of the output's resistance on the heaviest load and its own capacitance (on its own
    capacitance alone where the output holds: inner nodes only)."""
    c_self = C_SELF * rec.bench_load / bench.CLOAD
    return (scale * N_TAU * _r_out(rec) * (max(loads) + c_self), scale * N_TAU * _r_out(rec) * c_self)


def timeline(rec, steps, slew: float, loads, scale: float = 1.0) -> list[float]:
    """The start of every step, then the end of the last [s], for the instances of one input
    transition: each step's window is its ramp and a settle (settles()), or, for a step the plan
    gives a clock phase (a fraction of the table period), that phase (at least its ramp and
    PHASE_GUARD); whole 10 ps."""
    move, hold = settles(rec, loads, scale)
    ramp = constraints.ramp(slew)
    snap = lambda w: round(w / 10e-12) * 10e-12
    period = 1e-9 / rec.table_rate

    def width(s):
        if s.phase:
            return snap(max(s.phase * period, ramp + PHASE_GUARD))
        return snap(ramp + (move if s.moved or not s.measured else hold))
    return list(itertools.accumulate((width(s) for s in steps), initial=T0))


def _rails(topo: Topology, stem: str) -> list[tuple[str, int]]:
    """The pins of an input stem and their sign (+1 moves with the stem's value)."""
    level = topo.bench_inputs[stem][1]
    return [(stem, 1)] if level == "cmos" else [(f"{stem}_P", 1), (f"{stem}_N", -1)]


def _input_levels(rec, corner: str) -> dict[str, tuple[float, float]]:
    """{input stem: (low, high)} of each input pin's rail."""
    c = ngspice.corner(corner)
    sp = rec.spec.input_spec
    lv = bench._levels(sp, c["vdd"])
    out = {}
    for stem, (_, level) in rec.topology.bench_inputs.items():
        h = bench._half(sp, level, c["vdd"])
        out[stem] = (lv[level] - h, lv[level] + h)
    return out


def _instances(slews, loads):
    return [(i, j) for i in range(len(slews)) for j in range(len(loads))]


def _ports(rec, netlist, k: str) -> str:
    """The instance line of the DUT copy k, its ports by name."""
    topo = rec.topology
    ports, _ = bench.parse_subckt(netlist, rec.name)
    node = {"VDD": f"vdd_{k}", "VSS": "0", "VBIAS": f"vbias_{k}"}
    known = set(topo.ports)
    out = []
    for p in ports:
        up = p.upper()
        if up in node:
            out.append(node[up])
        elif up in known:
            out.append(f"{up.lower()}_{k}")
        else:
            raise bench.BenchError(f"{netlist}: .subckt {rec.name} port {p} is not a pin of topology "
                                   f"{topo.name} ({', '.join(topo.ports)})")
    return f"Xd{k} {' '.join(out)} {rec.name}"


def _bias(rec, netlist, run: Path, corner: str, k: str, node: str) -> tuple[list[str], str]:
    """Instance k's own bias slice onto `node` (its lines, the mirror's .include)."""
    inc, xb, iref = bench.bias_lines(netlist, run, corner, copy=f"_{k}", vbias=node)
    return [xb, iref], inc


def write(rec, netlist, corner: str, out_dir, scale: float = 1.0) -> Path:
    """The arc bench of one cell at one corner (its extracted netlist in the corner's style);
    writes <cell>_arcs.cir and its plan <cell>_arcs.plan.json under out_dir/<corner>/."""
    from . import extract
    topo = rec.topology
    run = Path(out_dir) / corner
    run.mkdir(parents=True, exist_ok=True)
    c = ngspice.corner(corner)
    net = extract.at_corner(netlist, corner)
    dut = bench.to_spice(net, rec.name, run)
    slews, loads = liberty_index(rec)
    start, steps = plan(topo)
    levels = _input_levels(rec, corner)
    rows = [timeline(rec, steps, x, loads, scale) for x in slews]      # one timeline per input transition
    t_last = max(r[-1] for r in rows)
    H = constraints.ramp(max(slews)) + settles(rec, loads, scale)[0]              # VBIAS's step: after the last step
    t_stop = t_last + H
    lines = [f"* zeroripple arc bench: {rec.name} ({topo.name}) corner {corner} netlist {net}",
             ngspice.lib_lines(corner).rstrip(), f".include {dut}", f"vdd vdd 0 DC {c['vdd']:.4f}"]
    include = None
    vecs = []
    for i, j in _instances(slews, loads):
        k = f"{i}_{j}"
        ramp = constraints.ramp(slews[i])
        lines.append(_ports(rec, net, k))
        lines.append(f"Vidd{k} vdd vdd_{k} DC 0")
        bl, include = _bias(rec, netlist, run, corner, k, f"vbias_{k}")
        lines += bl
        for o in topo.outputs:
            lines.append(f"C{o.lower()}{k} {o.lower()}_{k} 0 {loads[j]:.4e}")
            vecs.append(f"v({o.lower()}_{k})")
        vecs.append(f"i(vidd{k})")
        for stem in topo.bench_inputs:
            lo, hi = levels[stem]
            for pin, sgn in _rails(topo, stem):
                val = lambda b, sgn=sgn: hi if (b if sgn > 0 else 1 - b) else lo
                pts, b = [(0.0, val(start[stem]))], start[stem]
                for t, s in zip(rows[i][:-1], steps):
                    if s.stem == stem:
                        pts += [(t, val(b)), (t + ramp, val(int(s.rise)))]
                        b = int(s.rise)
                lines.append(f"V{pin.lower()}{k} {pin.lower()}_{k} 0 " + prbs.pwl_text(pts))
                vecs.append(f"i(v{pin.lower()}{k})")
    # VBIAS: one more copy, inputs held, its bias stepped through a series source
    k = "b"
    lines.append(_ports(rec, net, k))
    lines.append(f"Vidd{k} vdd vdd_{k} DC 0")
    bl, include = _bias(rec, netlist, run, corner, k, "vbias_m")
    lines += bl
    tb = (t_last, t_last + H)
    lines.append(f"Vbstep vbias_m vbias_{k} PWL(0 0 {tb[0]:.6e} 0 {tb[0] + 20e-12:.6e} {BIAS_STEP:g} "
                 f"{tb[1]:.6e} {BIAS_STEP:g} {tb[1] + 20e-12:.6e} 0)")
    for o in topo.outputs:
        lines.append(f"C{o.lower()}{k} {o.lower()}_{k} 0 {loads[0]:.4e}")
    for stem in topo.bench_inputs:
        lo, hi = levels[stem]
        for pin, sgn in _rails(topo, stem):
            v = hi if (start[stem] if sgn > 0 else 1 - start[stem]) else lo
            lines.append(f"V{pin.lower()}{k} {pin.lower()}_{k} 0 DC {v:.6f}")
    vecs += ["v(vbias_b)", "i(vbstep)"]
    lines.insert(3, include)
    data = (run / f"{rec.name}_arcs.dat").resolve()
    lines += [f".tran 1e-12 {t_stop:.6e} 0 {TMAX:.3e}", f"* output: {data}", ".control",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "run",
              f"wrdata {data} {' '.join(vecs)}", ".endc", ".end"]
    path = run / f"{rec.name}_arcs.cir"
    path.write_text(f"* {rec.name}_arcs\n" + "\n".join(lines) + "\n")
    meta = dict(cell=rec.name, topology=topo.name, corner=corner, vdd=c["vdd"], slews=slews, loads=loads,
                settles=list(settles(rec, loads, scale)), scale=scale, t_steps=[r[:-1] for r in rows],
                t_ends=[r[1:] for r in rows], t_bias=list(tb), start=start, levels=levels,
                steps=[dict(stem=s.stem, rise=s.rise, state=dict(s.state), out=s.out, moved=s.moved,
                            kind=s.kind, measured=s.measured, phase=s.phase) for s in steps],
                netlist=str(net), data=str(data))
    (run / f"{rec.name}_arcs.plan.json").write_text(json.dumps(meta, indent=1))
    return path


# ------------------------------------------------------------------------------ measurement
def _at(t, v, when) -> float:
    return float(np.interp(when, t, v))


def _window_edge(rec, t, v, t0, t1, where: str) -> dict:
    """An output rail's edge in the window [t0, t1): its levels, 50 % time and 20-80 % time."""
    before, after = _at(t, v, t0), _at(t, v, t1)
    tail = _at(t, v, t1 - 0.2 * (t1 - t0))
    step = after - before
    if abs(step) < MOVE_MIN * rec.spec.input_spec.swing:
        raise ArcError(f"{rec.name} {where}: the output moved {abs(step) * 1e3:.0f} mV, where its function says it "
                       f"switches (at least {MOVE_MIN:g} of the {rec.spec.input_spec.swing * 1e3:.0f} mV swing)")
    if abs(after - tail) > SETTLED * abs(step):
        raise Unsettled(f"{rec.name} {where}: the output moved {abs(after - tail) * 1e3:.1f} mV in the last fifth "
                        f"of its {(t1 - t0) * 1e9:.2f} ns window (step {abs(step) * 1e3:.0f} mV): "
                        f"lengthen arcs.N_TAU")
    rising = step > 0
    # each threshold a fraction of the rail's own swing above its low level, either way it moves
    low = min(before, after)
    tm, ta, tb = (crossing(t, v, t0, t1, low + f * abs(step), rising) for f in constraints.thresholds())
    if tm is None or ta is None or tb is None:
        raise ArcError(f"{rec.name} {where}: the output did not cross its thresholds")
    return dict(rise=rising, before=before, after=after, t50=tm, slew=abs(tb - ta))


def _charge(t, i, t0, t1) -> float:
    sel = (t >= t0) & (t <= t1)
    return float(np.trapezoid(i[sel], t[sel]))


def measure(rec, corner: str, out_dir) -> dict:
    """Every arc of one cell at one corner from its arc bench: the 2-D tables, the input pins'
    capacitances, VBIAS's, the static supply current."""
    run = Path(out_dir) / corner
    meta = json.loads((run / f"{rec.name}_arcs.plan.json").read_text())
    w = load(meta["data"])
    t = w["time"]
    topo = rec.topology
    slews, loads, vdd = meta["slews"], meta["loads"], meta["vdd"]
    steps, ts, te = meta["steps"], meta["t_steps"], meta["t_ends"]
    outs = topo.outputs
    n_s, n_l = len(slews), len(loads)
    # edges[(step index)][(i, j)] = {out pin: edge}
    edges: dict[int, dict] = {}
    energy: dict[int, dict] = {}
    caps: dict[str, dict[str, list]] = {}
    idd_static = []
    for i, j in _instances(slews, loads):
        k = f"{i}_{j}"
        ramp = constraints.ramp(slews[i])
        idd = w[f"i(vidd{k})"]
        for n, s in enumerate(steps):
            t0, t1 = ts[i][n], te[i][n]
            ends = (_at(t, idd, t0), _at(t, idd, t1))
            if not s["phase"]:
                idd_static.append(ends[1])
            if s["measured"] and not s["moved"]:
                for o in outs:          # an output the function holds stays where it was
                    v = w[f"v({o.lower()}_{k})"]
                    if abs(_at(t, v, t1) - _at(t, v, t0)) > MOVE_MIN * rec.spec.input_spec.swing:
                        raise ArcError(f"{rec.name} {corner} step {n} ({s['stem']} {'rise' if s['rise'] else 'fall'}) "
                                       f"at {slews[i] * 1e12:.0f} ps, {loads[j] * 1e15:g} fF: {o} moved "
                                       f"{abs(_at(t, v, t1) - _at(t, v, t0)) * 1e3:.0f} mV where its function holds it")
            if s["moved"]:
                ed = {o: _window_edge(rec, t, w[f"v({o.lower()}_{k})"], t0, t1,
                                      f"{corner} step {n} ({s['stem']} {'rise' if s['rise'] else 'fall'}) {o} "
                                      f"at {slews[i] * 1e12:.0f} ps, {loads[j] * 1e15:g} fF") for o in outs}
                for e in ed.values():
                    e["t_in"] = t0 + ramp / 2
                edges.setdefault(n, {})[(i, j)] = ed
                # the static current: the settled ones before and after the step (after a clock
                # phase, the one after: the phase is too short for the current to settle)
                static = ends[1] if n and steps[n - 1]["phase"] else (ends[0] + ends[1]) / 2
                e_step = vdd * (_charge(t, idd, t0, t1) - static * (t1 - t0))
                energy.setdefault(n, {})[(i, j)] = e_step
            # the moving input's rails: their charge over their step
            lo, hi = meta["levels"][s["stem"]]
            for pin, sgn in _rails(topo, s["stem"]):
                q = -_charge(t, w[f"i(v{pin.lower()}{k})"], t0, t1)
                dv = (hi - lo) * (1 if s["rise"] else -1) * sgn
                side = "rise" if dv > 0 else "fall"
                caps.setdefault(pin, {"rise": [], "fall": []})[side].append(q / dv)
    # the expected output after each timed step: the _P rail high for 1
    for n, per in edges.items():
        want = steps[n]["out"]
        for (i, j), ed in per.items():
            first = outs[0]
            if ed[first]["rise"] != bool(want):
                raise ArcError(f"{rec.name} {corner}: step {n} ({steps[n]['stem']}) moved {first} "
                               f"{'up' if ed[first]['rise'] else 'down'}, its function says "
                               f"{'up' if want else 'down'}")
    arcs = _arcs(rec, steps, edges, energy, n_s, n_l)
    # VBIAS: the charge through the series source over the pin's own step
    tb0, tb1 = meta["t_bias"]
    vb = w["v(vbias_b)"]
    dv = _at(t, vb, tb1) - _at(t, vb, tb0)
    c_bias = _charge(t, w["i(vbstep)"], tb0, tb1) / dv if dv else float("nan")     # into the pin
    pins = {p: {"rise": max(v["rise"]), "fall": max(v["fall"]), "spread": _spread(v["rise"] + v["fall"])}
            for p, v in caps.items()}
    return dict(cell=rec.name, corner=corner, vdd=vdd, slews=slews, loads=loads, bench_load=rec.bench_load,
                settles=meta["settles"], window_scale=meta["scale"],
                arcs=arcs, pins=pins, vbias_cap=c_bias, idd_static=float(np.mean(idd_static)))


def _spread(vals) -> float:
    return float(max(vals) / min(vals)) if vals and min(vals) > 0 else float("inf")


def _arcs(rec, steps, edges, energy, n_s, n_l) -> list[dict]:
    """The Liberty arcs: for each (input pin, output pin, condition), the tables of its rise and
    fall from the first step that made each edge."""
    topo = rec.topology
    cond = {} if topo.state else conditions(topo)
    out = {}
    for n, per in edges.items():
        s = steps[n]
        stem = s["stem"]
        side = {k: v for k, v in s["state"].items() if k != stem}
        conditional = len(cond.get(stem, [])) > 1
        when = side if conditional else None
        for pin, sgn in _rails(topo, stem):
            pin_rise = s["rise"] if sgn > 0 else not s["rise"]
            for o in topo.outputs:
                o_rise = per[(0, 0)][o]["rise"]
                key = (pin, o, json.dumps(when, sort_keys=True))
                a = out.setdefault(key, dict(pin=pin, out=o, kind=s["kind"], when=when,
                                             clock=s["kind"] == "clock" and bool(topo.state),
                                             edges={}, senses=set()))
                edge = "rise" if o_rise else "fall"
                a["senses"].add(POSITIVE if o_rise == pin_rise else NEGATIVE)
                if edge in a["edges"]:
                    continue            # the first step that made this edge
                a["edges"][edge] = n
                grid = lambda f: [[f(per[(i, j)]) for j in range(n_l)] for i in range(n_s)]
                a[f"cell_{edge}"] = grid(lambda ed: ed[o]["t50"] - ed[o]["t_in"])
                a[f"{edge}_transition"] = grid(lambda ed: ed[o]["slew"])
                a[f"{edge}_power"] = [[energy[n][(i, j)] / len(topo.outputs) for j in range(n_l)] for i in range(n_s)]
    res = []
    for a in out.values():
        if set(a["edges"]) != {"rise", "fall"}:
            raise ArcError(f"{rec.name}: arc {a['pin']} -> {a['out']} ({a['when']}) timed only for "
                           f"{', '.join(a['edges'])}: the plan must move its output both ways")
        senses = a.pop("senses")
        a["sense"] = NON if a["clock"] else senses.pop() if len(senses) == 1 else NON
        res.append(a)
    return res


# ------------------------------------------------------------------------------ the stage
def run(cells, corner: str, netlist_for, out_dir) -> dict:
    """Every cell's arc bench at one corner in one ngspice session; {cell: measure()}. A cell
    whose output had not settled at the end of a window runs again with windows twice as long
    (up to RETRIES times; then its error stands)."""
    res, todo, scale = {}, list(cells), 1.0
    for attempt in range(RETRIES + 1):
        paths = [write(c, netlist_for(c), corner, out_dir, scale) for c in todo]
        ngspice.run_corner(paths, corner, out_dir)
        again = []
        for c in todo:
            try:
                res[c.name] = measure(c, corner, out_dir)
            except Unsettled:
                if attempt == RETRIES:
                    raise
                again.append(c)
        if not again:
            break
        todo, scale = again, scale * 2
    return {c.name: res[c.name] for c in cells}
