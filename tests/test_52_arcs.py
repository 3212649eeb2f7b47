"""Level 5.2: the arc benches' gates (arcs.py), each with its case just past the limit on each
side: an output step that must have switched (MOVE_MIN of the swing), an output that must have
settled in its window (SETTLED of its step), the direction the cell's function gives, an output
the function holds; and the plan (edge_plan.py) that times every arc both ways."""
import json
import shutil

import numpy as np
import pytest

from conftest import result
from zeroripple import arcs, constraints, edge_plan, kit, library

REC = library.cell("cml_buf_x1")
SWING = REC.spec.input_spec.swing
T0, T1 = 0.0, 2e-9


def wave(step: float, residual: float):
    """A rail at 1.2 V stepping by `step`: a linear ramp over the first tenth of the window to
    step - residual, held, then the last `residual` moved inside the last fifth of the window."""
    t = np.linspace(T0, T1, 4001)
    tail = T1 - 0.2 * (T1 - T0)
    v = np.where(t < 0.1 * T1, 1.2 + (step - residual) * t / (0.1 * T1), 1.2 + step - residual)
    v = np.where(t > tail, v + residual * (t - tail) / (T1 - tail), v)
    return t, v


@pytest.mark.parametrize("sign", [1, -1])
def test_an_output_must_switch(sign):
    """A step of MOVE_MIN of the swing (plus 1 %) is an edge; 1 % under it is not."""
    for k, ok in ((1.01, True), (0.99, False)):
        t, v = wave(sign * k * arcs.MOVE_MIN * SWING, 0.0)
        if ok:
            e = arcs._window_edge(REC, t, v, T0, T1, "test")
            assert e["rise"] == (sign > 0) and 0 < e["t50"] < 0.1 * T1
        else:
            with pytest.raises(arcs.ArcError, match="where its function says it switches"):
                arcs._window_edge(REC, t, v, T0, T1, "test")


@pytest.mark.parametrize("sign", [1, -1])
def test_an_output_must_settle(sign):
    """A rail that moves 0.99 SETTLED of its step in the window's last fifth has settled; 1.01 of
    it has not (Unsettled: the bench runs again with longer windows)."""
    step = sign * SWING
    for k, ok in ((0.99, True), (1.01, False)):
        t, v = wave(step, sign * k * arcs.SETTLED * abs(step))
        if ok:
            assert arcs._window_edge(REC, t, v, T0, T1, "test")["rise"] == (sign > 0)
        else:
            with pytest.raises(arcs.Unsettled):
                arcs._window_edge(REC, t, v, T0, T1, "test")


def test_thresholds_are_the_spec():
    """The edge's delay point and transition are the spec's thresholds of the rail's own swing:
    on a linear ramp the transition is the ramp's time times (upper - lower) fractions."""
    t, v = wave(SWING, 0.0)
    e = arcs._window_edge(REC, t, v, T0, T1, "test")
    d, lo, hi = constraints.thresholds()
    assert e["slew"] == pytest.approx((hi - lo) * 0.1 * T1, rel=1e-3)
    assert e["t50"] == pytest.approx(d * 0.1 * T1, rel=1e-3)


def _damaged_plan(tmp_path, cell: str, change) -> tuple:
    """A copy of the built arc bench's plan of `cell` at typ (its waveforms where they are),
    changed by `change`, in a run folder of its own."""
    src = kit.BUILD / "arcs" / "pex" / "typ" / f"{cell}_arcs.plan.json"
    meta = result(src)
    change(meta)
    (tmp_path / "typ").mkdir()
    (tmp_path / "typ" / src.name).write_text(json.dumps(meta))
    return library.cell(cell), tmp_path


def test_the_built_plan_measures(tmp_path):
    """The undamaged copy gives the built result."""
    rec, out = _damaged_plan(tmp_path, "cml_buf_x1", lambda m: None)
    got = arcs.measure(rec, "typ", out)["arcs"]
    built = result(kit.BUILD / "arcs" / "pex" / "typ" / "cml_buf_x1.arcs.json")["arcs"]
    assert len(got) == len(built)
    for a, b in zip(got, built):
        for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
            assert np.allclose(a[k], b[k], rtol=1e-9, atol=1e-21), (a["pin"], a["out"], k)


def test_an_output_against_the_function_is_caught(tmp_path):
    """The plan's expected output of the first step flipped: the rail moved the other way."""
    def flip(m):
        m["steps"][0]["out"] = 1 - m["steps"][0]["out"]
    rec, out = _damaged_plan(tmp_path, "cml_buf_x1", flip)
    with pytest.raises(arcs.ArcError, match="its function says"):
        arcs.measure(rec, "typ", out)


def test_an_output_the_function_holds_is_caught(tmp_path):
    """A step the plan says leaves the output where it was, which moved it: caught."""
    def hold(m):
        m["steps"][0]["moved"] = False
    rec, out = _damaged_plan(tmp_path, "cml_buf_x1", hold)
    with pytest.raises(arcs.ArcError, match="where its function holds it"):
        arcs.measure(rec, "typ", out)


def test_a_window_too_short_is_caught(tmp_path):
    """The first window of the first instances cut to its ramp and 30 ps: still moving."""
    def cut(m):
        for row, x in zip(m["t_ends"], m["slews"]):
            row[0] = m["t_steps"][0][0] + constraints.ramp(x) + 30e-12
            break
    rec, out = _damaged_plan(tmp_path, "cml_buf_x1", cut)
    with pytest.raises(arcs.Unsettled):
        arcs.measure(rec, "typ", out)


@pytest.mark.parametrize("cell", [c.name for c in library.cells() if arcs.timed(c)])
def test_plan_times_every_arc_both_ways(cell):
    """Every input of the cell moves the output both ways under each of its side vectors (or, for
    a clocked cell, the clock moves Q both ways and the latch's D does while it is open)."""
    topo = library.cell(cell).topology
    start, steps = edge_plan.plan(topo)
    timed = {(s.stem, tuple(sorted(s.side.items())) if not topo.state else (), s.out)
             for s in steps if s.moved and s.measured}
    if topo.state:
        want = {(ck, (), q) for ck in topo.clock_pins for q in (0, 1)}
        if topo.state[0] == "latch":
            want |= {(s, (), q) for s in topo.bench_inputs if s not in topo.clock_pins for q in (0, 1)}
    else:
        want = {(x, tuple(sorted(side.items())), q) for x, sides in edge_plan.conditions(topo).items()
                for side in sides for q in (0, 1)}
    assert want <= timed, want - timed
