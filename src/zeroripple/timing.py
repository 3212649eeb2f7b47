"""Timing of the clocked cells from extracted simulation: set-up, hold and the divide-by-2
toggle rate.

Capture edge: the flip-flop (dff) takes D at CLK's rising edge; the latch closes at CLK's
falling edge (transparent while CLK is high). Times are taken between 50 % crossings of the
differential inputs.

* set-up: D steps 0 -> 1 at `s` before the capture edge (Q was 0 for two clock cycles); the
  capture is correct when Q_P - Q_N, 0.45 clock periods after the edge (before the next edge
  can change it), is at least CAPTURE_MIN of the spec swing. The set-up time is the smallest `s` from
  which on every earlier step is captured.
* hold: D steps 1 -> 0 at `h` after the capture edge (D was 1 for two cycles); the capture is
  correct when Q still reads 1 (as above). The hold time is the smallest `h` from which on the
  step is never captured.
  Both are found on a grid over [-P/4, P/2] (P = 1 / the cell's table rate), then refined on a
  second grid between the last failing and the first passing point (resolution
  0.75 P / (N - 1)^2, printed with the result).
* toggle: the dff with Q_N fed back to D_P and Q_P to D_N, clocked at each of TOGGLE_GHZ; the
  rate passes when, over the last TOGGLE_CHECK cycles, Q sampled just before every rising edge
  alternates in sign and reaches CAPTURE_MIN of the spec swing each time. The maximum toggle rate is the
  highest clock rate below which every listed rate passes.
"""
from __future__ import annotations

import numpy as np

from . import bench, measure, ngspice

# a capture counts when Q_P - Q_N has reached this fraction of the spec swing (with the
# differential swing twice the single-ended one, the same opening the PRBS sweep asks of its
# eye: measure.EYE_MIN = 0.25 of the differential swing, half of it on each side)
CAPTURE_MIN = 0.25
GRID = 9                     # points per bisection grid (two grids)
SAMPLE = 0.45                # of a clock period after the capture edge: where Q is read
CAPTURE_K = 3                # the capture edge is the 4th one: three cycles to settle
TOGGLE_GHZ = (1.0, 1.25, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 5.0, 6.0)
TOGGLE_CYCLES = 28
TOGGLE_CHECK = 16


class TimingError(RuntimeError):
    pass


def _edges(topo, period: float) -> tuple[float, float]:
    """(first rising edge, capture edge) of the timing benches: the edge the topology's set-up
    and hold refer to (check_edge: the flip-flop's rise, the latch's fall)."""
    first = period / 2
    if topo.check_edge[1] == "rising":
        return first, first + CAPTURE_K * period
    return first, first + CAPTURE_K * period + period / 2      # the latch closes on the fall


def _grid(lo: float, hi: float) -> list[float]:
    return list(np.linspace(lo, hi, GRID))


def _q_at(data, t: float) -> float:
    w = measure.load(data)
    return float(np.interp(t, w["time"], w["v(z_p)"] - w["v(z_n)"]))


def _benches(rec, netlist, corner, out, kind: str, offsets, period):
    first, tc = _edges(rec.topology, period)
    t_stop = tc + period
    paths = []
    for i, x in enumerate(offsets):
        if kind == "setup":
            steps = [(0.0, 0), (tc - x, 1)]
        else:
            steps = [(0.0, 1), (tc + x, 0)]
        paths.append(bench.write_timing_bench(rec, netlist, corner, out, f"{rec.name}_{kind}_{i}",
                                              period, first, t_stop, d_steps=steps))
    return paths, tc


def _threshold(passes: list[bool], xs: list[float]) -> tuple[float | None, float | None]:
    """(last failing x, first passing x) such that every x from the first passing on passes."""
    k = len(xs)
    for i in range(len(xs) - 1, -1, -1):     # back from the end over the passing run
        if not passes[i]:
            break
        k = i
    if k == len(xs):
        return xs[-1], None
    return (xs[k - 1] if k > 0 else None), xs[k]


def setup_hold(rec, netlist, corner: str, out, rate_gbps: float) -> dict:
    """Set-up and hold of a clocked cell (rec: its record) at rate_gbps: two bisection grids of
    data offsets from the capture edge, each offset a bench."""
    cell, spec = rec.name, rec.spec
    period = 1e-9 / rate_gbps
    lo, hi = -period / 4, period / 2
    res = {}
    grids = {k: _grid(lo, hi) for k in ("setup", "hold")}
    for rnd in range(2):
        paths, meta = [], {}
        for kind, xs in grids.items():
            p, tc = _benches(rec, netlist, corner, out, kind, xs, period)
            paths += p
            meta[kind] = (xs, p, tc)
        ngspice.run_corner(paths, corner, out)
        nxt = {}
        for kind, (xs, p, tc) in meta.items():
            data = [out / corner / (q.stem + ".dat") for q in p]
            q = [_q_at(d, tc + SAMPLE * period) for d in data]
            ok = [v >= CAPTURE_MIN * spec.swing for v in q]
            fail_x, pass_x = _threshold(ok, xs)
            if pass_x is None:
                raise TimingError(f"{cell} {corner}: no {kind} offset up to {hi * 1e12:.0f} ps captures "
                                  f"correctly (Q {q[-1] * 1e3:.0f} mV): the cell does not latch at "
                                  f"{rate_gbps} Gbit/s; lower its record's table_rate (library.py)")
            if fail_x is None:
                raise TimingError(f"{cell} {corner}: {kind} passes already at {lo * 1e12:.0f} ps: widen "
                                  f"the grid (timing.setup_hold)")
            res[kind] = pass_x
            nxt[kind] = _grid(fail_x, pass_x)
        grids = nxt
    step = (hi - lo) / (GRID - 1) ** 2
    return {"setup_ps": res["setup"] * 1e12, "hold_ps": res["hold"] * 1e12,
            "resolution_ps": step * 1e12, "clock_gbps": rate_gbps,
            "capture_edge": "rise" if rec.topology.check_edge[1] == "rising" else "fall"}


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
