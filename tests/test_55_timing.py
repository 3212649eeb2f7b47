"""Level 5b: timing of the clocked cells on their extracted netlists (timing.py, docs/setup_hold.md):
set-up and hold tables for D rising and D falling over clock transition x data transition, the
hold where Q delivers the old value, the clock's minimum pulse widths, the dff's divide-by-2
toggle rate; a dff copy with its master-to-slave jumper cut captures nothing."""
import math

import pytest

from conftest import result
from damage import cut_top_lane, dff_join_y
from zeroripple import constraints, extract, kit, library, timing

CELLS = library.names(library.clocked())
KEYS = {"related_index", "constrained_index", "setup_rise", "setup_fall", "hold_rise", "hold_fall",
        "min_pulse_width_high", "min_pulse_width_low", "resolution", "capture_edge", "clock_period",
        "evidence", "setup_ps", "hold_ps"}


def _timing(cell, corner):
    return result(kit.BUILD / "timing" / "pex" / corner / f"{cell}.timing.json")


@pytest.mark.parametrize("corner", kit.CORNERS_TABLE)
@pytest.mark.parametrize("cell", CELLS)
def test_every_table_measured_for_both_d_edges(cell, corner):
    t = _timing(cell, corner)
    rec = library.cell(cell)
    toggle = {"max_toggle_ghz", "rows"} if rec.topology.state[0] == "ff" else set()
    assert set(t) == KEYS | toggle, sorted(set(t) ^ (KEYS | toggle))
    idx = timing.constraint_index()
    assert t["related_index"] == pytest.approx(idx, rel=1e-9) and t["constrained_index"] == pytest.approx(idx, rel=1e-9)
    assert len(idx) >= 2 and min(idx) <= 0.02e-9 + 1e-15 and max(idx) >= 0.3e-9 - 1e-15, idx
    n = len(idx)
    for table in timing.TABLES:
        assert len(t[table]) == n and all(len(row) == n for row in t[table]), (table, t[table])
        assert all(isinstance(v, float) and math.isfinite(v) for row in t[table] for v in row), (table, t[table])
    # D rising and D falling are separate benches (rise_constraint / fall_constraint): not copies
    assert t["setup_rise"] != t["setup_fall"] and t["hold_rise"] != t["hold_fall"], t
    assert t["capture_edge"] == ("rise" if rec.topology.check_edge[1] == "rising" else "fall")
    assert 0 < t["resolution"] <= timing.RESOLUTION <= 5e-12
    # the benches' period fits the slowest clock edge: the read comes before the next clock ramp
    assert t["clock_period"] >= max(1e-9 / rec.table_rate, 2 * (timing.SAMPLE / rec.table_rate * 1e-9
                                                                   + timing.ramp(max(idx)) / 2))
    # the figures older readers take: the worse D edge at the nominal point
    assert t["setup_ps"] == pytest.approx(max(t["setup_rise"][0][0], t["setup_fall"][0][0]) * 1e12)
    assert t["hold_ps"] == pytest.approx(max(t["hold_rise"][0][0], t["hold_fall"][0][0]) * 1e12)


@pytest.mark.parametrize("corner", kit.CORNERS_TABLE)
@pytest.mark.parametrize("cell", CELLS)
def test_a_real_sampling_window_for_each_d_edge(cell, corner):
    """One D edge at one instant cannot both be captured (set-up) and leave the old value in Q
    (hold): for each edge and every transition point set-up + hold > 0, and each value lies
    inside the range its bench searched (set-up in [-P/4, P/2], hold below P/2)."""
    t = _timing(cell, corner)
    P = t["clock_period"]
    n = len(t["related_index"])
    for edge in ("rise", "fall"):
        for i in range(n):
            for j in range(n):
                s, h = t[f"setup_{edge}"][i][j], t[f"hold_{edge}"][i][j]
                assert s + h > 0, (edge, i, j, s, h)
                assert -P / 4 < s < P / 2 and -P / 4 < h < P / 2, (edge, i, j, s, h)


@pytest.mark.parametrize("corner", kit.CORNERS_TABLE)
@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("edge", ("rise", "fall"))
def test_hold_is_where_q_delivers_the_old_value(cell, corner, edge):
    """At the published hold (nominal point) Q moved from its previous value to the old value of
    D and reads it with CAPTURE_MIN of the swing; one resolution step earlier it does not."""
    t = _timing(cell, corner)
    e = t["evidence"][f"hold_{edge}"]
    rec = library.cell(cell)
    assert e["old"] == (0 if edge == "rise" else 1)           # D_P rising leaves 0 behind
    assert e["value"] == t[f"hold_{edge}"][0][0]
    assert t["evidence"]["capture_min"] == timing.CAPTURE_MIN and t["evidence"]["swing"] == rec.spec.swing
    thr = timing.CAPTURE_MIN * rec.spec.swing
    old = 1 if e["old"] else -1
    assert -old * e["q_before"] >= thr and -old * e["q_before_below"] >= thr, e   # Q held the other value
    assert old * e["q"] >= thr, e                                                   # and delivered the old one
    assert old * e["q_below"] < thr, e                                              # a step earlier: not
    assert 0 < e["value"] - e["below"] <= t["resolution"], e


@pytest.mark.parametrize("corner", kit.CORNERS_TABLE)
@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("edge", ("rise", "fall"))
def test_setup_is_where_q_takes_the_new_value(cell, corner, edge):
    t = _timing(cell, corner)
    e = t["evidence"][f"setup_{edge}"]
    rec = library.cell(cell)
    assert e["new"] == (1 if edge == "rise" else 0) and e["value"] == t[f"setup_{edge}"][0][0]
    thr = timing.CAPTURE_MIN * rec.spec.swing
    new = 1 if e["new"] else -1
    assert -new * e["q_before"] >= thr, e          # Q held the other value before the edge
    assert new * e["q"] >= thr > new * e["q_below"], e
    assert 0 < e["value"] - e["below"] <= t["resolution"], e


@pytest.mark.parametrize("corner", kit.CORNERS_TABLE)
@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("pulse", ("high", "low"))
def test_min_pulse_width(cell, corner, pulse):
    """Positive, shorter than a clock period at the cell's table rate, and measured: at the
    published width Q reaches the new D at FULL of the swing, one resolution step narrower it
    does not. The latch constrains its high (open) pulse only: it has no low one (timing.pulses)."""
    t = _timing(cell, corner)
    rec = library.cell(cell)
    w = t[f"min_pulse_width_{pulse}"]
    if f"mpw_{pulse}" not in timing.pulses(rec):
        assert w is None and f"mpw_{pulse}" not in t["evidence"] and rec.topology.state[0] == "latch"
        return
    assert 0 < w < 1e-9 / rec.table_rate < t["clock_period"], w
    e = t["evidence"][f"mpw_{pulse}"]
    assert e["value"] == w
    assert e["reads"] == 1 - e["q_before_pulse"] and e["level"] == timing.FULL
    thr = e["level"] * rec.spec.swing
    want = 1 if e["reads"] else -1
    assert want * e["q"] >= thr > want * e["q_below"], e
    assert 0 < e["value"] - e["below"] <= t["resolution"], e


def test_latch_low_pulse_is_refused():
    """No bench times a latch's low pulse: asking for one is an error naming why."""
    rec = library.cell("cml_latch")
    with pytest.raises(timing.TimingError, match="no minimum low pulse"):
        timing.timeline(rec, "mpw_low", "0", 1e-10, 1e-9, 1e-10, 1e-11, 1e-11)


def test_constraint_index_is_checked():
    lib = constraints.load()["liberty"]
    assert timing.constraint_index() == pytest.approx([x * 1e-9 for x in lib["constraint_transition_index"]])
    for bad in ([], [0.3, 0.02], [0.05]):
        with pytest.raises(timing.TimingError, match="constraint_transition_index"):
            timing.constraint_index({"liberty": {**lib, "constraint_transition_index": bad}})
    with pytest.raises(timing.TimingError, match="constraint_transition_index"):
        timing.constraint_index({"liberty": {k: v for k, v in lib.items() if k != "constraint_transition_index"}})


@pytest.mark.parametrize("cell", CELLS)
def test_benches_cross_where_they_say(cell):
    """The benches' edges: D_P and CLK_P cross the middle of their levels at the stated instants,
    their 20-80 % time is the index's transition (the _N rails are the exact complements)."""
    rec = library.cell(cell)
    idx = timing.constraint_index()
    P, t0 = timing.bench_period(rec, idx), timing.first_edge(idx)
    tr_c, tr_d = idx[-1], idx[0]
    for kind, edge, x in (("setup", "rise", 80e-12), ("hold", "fall", -20e-12)):
        p = timing.timeline(rec, kind, edge, x, P, t0, timing.ramp(tr_c), timing.ramp(tr_d))
        tc = t0 + P
        cross = {}
        for name, (b0, steps), tr in (("clk", p.clk, tr_c), ("d", p.d, tr_d)):
            pts = timing.wave(b0, steps, timing.ramp(tr), 0.0, 1.0)
            for (ta, va), (tb, vb) in zip(pts, pts[1:]):
                for lvl in (0.2, 0.5, 0.8):
                    if (va - lvl) * (vb - lvl) < 0:
                        cross.setdefault(name, []).append((lvl, ta + (lvl - va) * (tb - ta) / (vb - va)))
        d50 = [t for lvl, t in cross["d"] if lvl == 0.5]
        c50 = [t for lvl, t in cross["clk"] if lvl == 0.5]
        want = tc - x if kind == "setup" else tc + x         # set-up: s before the edge, hold: h after
        assert any(v == pytest.approx(want, abs=2e-15) for v in d50), (kind, want, d50)
        assert any(v == pytest.approx(tc, abs=2e-15) for v in c50), (tc, c50)
        d = sorted(t for lvl, t in cross["d"])
        assert d[2] - d[0] == pytest.approx(tr_d, abs=2e-15)              # 20 % to 80 % of one edge
        c = sorted(t for lvl, t in cross["clk"])
        assert c[2] - c[0] == pytest.approx(tr_c, abs=2e-15)
        assert p.t_read == pytest.approx(tc + timing.SAMPLE / rec.table_rate * 1e-9)


@pytest.mark.parametrize("corner", kit.CORNERS_TABLE)
def test_dff_divides_by_two(corner):
    t = _timing("cml_dff", corner)
    assert t["max_toggle_ghz"] >= timing.TOGGLE_GHZ[0], t["rows"]
    # the sweep went past the maximum: a failing rate is on record
    assert any(not r["pass"] for r in t["rows"]), t["rows"]


def test_dff_with_cut_master_to_slave_net_captures_nothing(tmp_path):
    cell = "cml_dff"
    bad = cut_top_lane(library.cell(cell).gds, cell, tmp_path / f"{cell}.gds", dff_join_y("M_P"))
    net = extract.run(bad, cell, tmp_path / "pex")
    with pytest.raises(timing.TimingError):
        timing.setup_hold(library.cell(cell), net, "typ", tmp_path / "t", timing.constraint_index()[:1])
    assert _timing(cell, "typ")["setup_rise"][0][0] > 0
