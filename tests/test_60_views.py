"""Level 6: the committed views equal the regenerated ones; LEF pins sit on GDS pin shapes;
the Verilog models compile with every arc's rise and fall; the Liberty holds every arc as a 2-D
table over the spec's indices, every rise and fall measured, every input pin's own capacitance,
sel2's select arcs slower than its data arcs, indices that cover the outputs and reach a fanout
of four (OpenSTA reading it: test_61)."""
import re
import shutil
import subprocess

import pytest

from zeroripple import arcs, constraints, kit, liberty, library, results, stages, views

REPO = kit.REPO


def test_committed_views_equal_regenerated():
    stages.stage_views(check_only=True)


@pytest.mark.parametrize("cell", library.CELLS)
def test_lef_pins_on_gds_pin_shapes(cell):
    lef = (REPO / "cells" / cell / f"{cell}.lef").read_text()
    assert {"VDD", "VSS"} <= set(views.lef_pins(lef))
    assert views.lef_pins_off_gds(lef, library.cell(cell).gds, cell) == []


def test_lef_pin_moved_off_its_shape_is_caught():
    cell = "cml_buf_x1"
    lef = (REPO / "cells" / cell / f"{cell}.lef").read_text()
    pins = views.lef_pins(lef)
    lay, x0, y0, x1, y1 = pins["A_P"][0]
    moved = lef.replace(f"RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;",
                        f"RECT {x0 + 1:.3f} {y0:.3f} {x1 + 1:.3f} {y1:.3f} ;", 1)
    assert moved != lef
    assert any(b.startswith("A_P") for b in views.lef_pins_off_gds(moved, library.cell(cell).gds, cell))


def test_changed_committed_view_is_caught(tmp_path):
    """A copy of the committed views with one Liberty delay table halved no longer equals the
    regenerated views."""
    for rel in ["lib", "cells", "reports", "flow"]:
        shutil.copytree(REPO / rel, tmp_path / rel)
    stages.stage_views(check_only=True, root=tmp_path)          # the faithful copy passes
    from damage import liberty_table_scaled
    name = kit.CORNERS["typ"]["liberty"]
    lib = tmp_path / "lib" / name
    (cell, pin, rel, _, _, kind) = next(k for k in liberty.tables(lib.read_text()) if k[5] == "cell_rise")
    lib.write_text(liberty_table_scaled(lib.read_text(), cell, pin, rel, kind, 0.5))
    with pytest.raises(results.FlowError, match=name):
        stages.stage_views(check_only=True, root=tmp_path)


TIMED = [c.name for c in library.cells() if arcs.timed(c)]


@pytest.mark.parametrize("cell", TIMED)
def test_verilog_compiles_with_specify(cell, tmp_path):
    v = REPO / "cells" / cell / f"{cell}.v"
    text = v.read_text()
    assert "specify" in text
    p = subprocess.run([kit.tool("iverilog"), "-g2012", "-o", str(tmp_path / "a.out"), str(v)],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    # every measured arc of the typ Liberty has its path, rise and fall as measured (not one pair
    # copied to every arc)
    m = results.arcs("typ", library.cell(cell))
    for a in arcs.arc_delays(m):
        assert f"({a['pin']} " in text and f"= ({a['rise']:.1f}, {a['fall']:.1f});" in text, a


def _lib(corner):
    return (REPO / "lib" / kit.CORNERS[corner]["liberty"]).read_text()


@pytest.mark.parametrize("corner", kit.CORNERS_ALL)
def test_liberty_holds_every_arc_in_two_dimensions(corner):
    """Every timed cell is in the Liberty with every arc of its arc bench, each a table over the
    spec's transition index x the cell's load index."""
    text = _lib(corner)
    tabs = liberty.tables(text)
    h = constraints.liberty_header(corner)
    for cell in TIMED:
        m = results.arcs(corner, library.cell(cell))
        for a in m["arcs"]:
            when = liberty.when_expr(a["when"])[0] if a["when"] else None
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                tab = next(t for k, t in tabs.items() if k[:4] == (cell, a["out"], a["pin"], when) and k[5] == kind)
                assert tab["index_1"] == h["transition_index"]
                assert len(tab["index_2"]) == len(h["load_index_of_bench_load"])
                assert len(tab["values"]) == len(tab["index_1"]) and all(len(r) == len(tab["index_2"])
                                                                         for r in tab["values"])


@pytest.mark.parametrize("corner", kit.CORNERS_ALL)
def test_liberty_delays_grow_with_load(corner):
    """Every delay table grows with the load at every input transition, every transition table at
    the first (liberty.load_growth_faults); a table read backwards is caught."""
    text = _lib(corner)
    assert liberty.load_growth_faults(text) == []
    key, tab = next((k, t) for k, t in liberty.tables(text).items() if k[5] == "cell_rise")
    row = ", ".join(f"{v:.5f}" for v in tab["values"][0])
    backwards = text.replace(f'"{row}"', '"' + ", ".join(f"{v:.5f}" for v in reversed(tab["values"][0])) + '"', 1)
    assert backwards != text
    assert any(f.startswith(f"{key[0]}/{key[1]} from {key[2]}") for f in liberty.load_growth_faults(backwards))
    # just past the gate: the second load's delay equal to the first's fails, one printed step
    # (10 fs) above it passes
    v = tab["values"][0]
    for second, fails in ((v[0], True), (v[0] + 1e-5, False)):
        row2 = ", ".join(f"{x:.5f}" for x in [v[0], second] + v[2:])
        got = liberty.load_growth_faults(text.replace(f'"{row}"', f'"{row2}"', 1))
        assert any(f.startswith(f"{key[0]}/{key[1]} from {key[2]}") for f in got) == fails, (second, got)


@pytest.mark.parametrize("corner", kit.CORNERS_ALL)
def test_every_rise_and_fall_is_measured(corner):
    """No timing group of the library has its rise and fall tables equal (a pair copied instead
    of measured): delays, transitions, internal power, set-up and hold; a copy with one cell_fall
    replaced by its cell_rise is caught."""
    text = _lib(corner)
    assert liberty.equal_pairs(text) == []
    from damage import liberty_table_copied
    k = next(k for k in liberty.tables(text) if k[0] == "cml_buf_x1" and k[5] == "cell_rise")
    copied = liberty_table_copied(text, k[0], k[1], k[2], "cell_rise", "cell_fall")
    faults = liberty.equal_pairs(copied)
    assert len(faults) == 1 and faults[0].startswith(f"cml_buf_x1/{k[1]} from {k[2]}"), faults


def select_faults(m: dict, lim_s: float) -> list[str]:
    """Input transitions (within lim_s) at the bench load where some select arc of the result
    (either condition, either edge, either rail) is not slower than every data arc."""
    j = arcs.nominal_point(m)[1]
    bad = []
    for i, x in enumerate(m["slews"]):
        if x > lim_s:
            continue
        sel = [a[k][i][j] for a in m["arcs"] if a["kind"] == "select" for k in ("cell_rise", "cell_fall")]
        dat = [a[k][i][j] for a in m["arcs"] if a["kind"] == "data" for k in ("cell_rise", "cell_fall")]
        if not sel or not dat or min(sel) <= max(dat):
            bad.append(f"at {x * 1e12:.0f} ps: select {min(sel, default=0) * 1e12:.1f} ps, data {max(dat, default=0) * 1e12:.1f} ps")
    return bad


@pytest.mark.parametrize("corner", kit.CORNERS_TABLE)
def test_select_arcs_slower_than_data_arcs(corner):
    """cml_sel2: every S -> Z arc (each condition, rise and fall, both rails) is slower than every
    D0/D1 -> Z arc at the bench load for every input transition within max_transition; a copy
    whose fastest select entry is set equal to the slowest data entry fails, one femtosecond
    above it passes."""
    m = results.arcs(corner, library.cell("cml_sel2"))
    lim = constraints.liberty_header(corner)["max_transition"] * 1e-9
    assert select_faults(m, lim) == []
    import copy
    j = arcs.nominal_point(m)[1]
    dat = max(a[k][0][j] for a in m["arcs"] if a["kind"] == "data" for k in ("cell_rise", "cell_fall"))
    a, k = min(((a, k) for a in m["arcs"] if a["kind"] == "select" for k in ("cell_rise", "cell_fall")),
               key=lambda ak: ak[0][ak[1]][0][j])
    for value, fails in ((dat, True), (dat + 1e-15, False)):
        bad = copy.deepcopy(m)
        next(b for b in bad["arcs"] if b["pin"] == a["pin"] and b["out"] == a["out"] and b["when"] == a["when"])[k][0][j] = value
        assert bool(select_faults(bad, lim)) == fails, value


@pytest.mark.parametrize("corner", kit.CORNERS_ALL)
def test_every_input_pin_has_its_own_capacitance(corner):
    """Every input of every timed cell (clock pins and VBIAS included) carries a capacitance, and
    the rails rise and fall capacitances, from its own charge; clock pins are clocks with their
    minimum pulse widths."""
    text = _lib(corner)
    attrs = liberty.pin_attrs(text)
    cells = {c: (library.cell(c).topology.inputs,
                 [f"{s}_{r}" for s in library.cell(c).topology.clock_pins for r in "PN"]) for c in TIMED}
    assert liberty.pin_faults(text, cells) == []
    # damaged copies: a clock pin of 0 fF, a clock pin no longer a clock, a clock without its
    # minimum pulse widths, a data pin without its fall capacitance
    blk = re.search(r"    pin \(CLK_P\) \{.*?\n    \}\n", text[text.index("cell (cml_dff)"):], re.S).group(0)
    cap = re.search(r"      capacitance : (\S+) ;", blk).group(0)
    for bad_blk, want in ((blk.replace(cap, "      capacitance : 0.00000 ;"), "cml_dff/CLK_P: capacitance 0.0"),
                          (blk.replace("      clock : true ;\n", ""), "cml_dff/CLK_P: not a clock"),
                          (re.sub(r"      min_pulse_width_\w+ : \S+ ;\n", "", blk), "cml_dff/CLK_P: no minimum pulse width")):
        assert bad_blk != blk
        assert want in liberty.pin_faults(text.replace(blk, bad_blk, 1), cells), want
    i = text.index("cell (cml_sel2)")
    fall = re.search(r"      fall_capacitance : \S+ ;\n", text[i:])
    assert any(f.startswith("cml_sel2/") and "fall_capacitance missing" in f for f in
               liberty.pin_faults(text[:i + fall.start()] + text[i + fall.end():], cells))
    for cell in TIMED:
        rec = library.cell(cell)
        m = results.arcs(corner, rec)
        for p in rec.topology.inputs:
            a = attrs[(cell, p)]
            assert a["capacitance"] > 0 and a["rise_capacitance"] > 0 and a["fall_capacitance"] > 0, (cell, p)
            assert a["rise_capacitance"] == pytest.approx(m["pins"][p]["rise"] * 1e12, abs=1e-5)
        assert attrs[(cell, "VBIAS")]["capacitance"] > 0
        t = results.timing_or_none(corner, rec)
        for stem in rec.topology.clock_pins:
            for r in "PN":
                a = attrs[(cell, f"{stem}_{r}")]
                assert a.get("clock") == "true"
                # each pulse the cell constrains (the latch: its open, CLK_P high, pulse), on the
                # rail that is high (low) in it
                for k, w in (("high", t["min_pulse_width_high"]), ("low", t["min_pulse_width_low"])):
                    kk = k if r == "P" else {"high": "low", "low": "high"}[k]
                    if w is None:
                        assert f"min_pulse_width_{kk}" not in a, (cell, r, kk)
                    else:
                        assert a[f"min_pulse_width_{kk}"] == pytest.approx(w * 1e9, abs=1e-5) and w > 0


@pytest.mark.parametrize("corner", kit.CORNERS_ALL)
def test_transition_index_covers_the_outputs(corner):
    """The transition index reaches past every output transition the tables give for an input
    within max_transition (what the library's own outputs can feed the next cell); a spec whose
    index stops short is caught."""
    text = _lib(corner)
    lim = constraints.liberty_header(corner)["max_transition"]
    assert liberty.coverage_faults(text, lim) == []
    tabs = liberty.tables(text)
    top = max(max(row) for k, t in tabs.items() if k[5].endswith("_transition")
              for x, row in zip(t["index_1"], t["values"]) if x <= lim)
    top_in = max(next(iter(tabs.values()))["index_1"])
    # the index's top one printed step under the largest output transition of an input in the limit
    short = text.replace(f', {top_in:.5f}") ;', f', {top - 1e-5:.5f}") ;')
    assert short != text and liberty.coverage_faults(short, lim)


@pytest.mark.parametrize("corner", kit.CORNERS_ALL)
def test_load_index_reaches_four_of_the_largest_pin(corner):
    """Every timed cell's load index reaches the spec's fanout of the library's largest input pin
    plus its wire (Metal2's capacitance from the kit); a wire one printed step (10 aF) past the
    smallest top is caught, one step under it passes."""
    text = _lib(corner)
    fanout, wire = liberty.reach()
    assert liberty.reach_faults(text, fanout, wire) == []
    tops = [max(t["index_2"]) for k, t in liberty.tables(text).items() if k[5] == "cell_rise"]
    caps = [v["capacitance"] for (c, p), v in liberty.pin_attrs(text).items()
            if v.get("direction") == "input" and p != "VBIAS" and "capacitance" in v]
    assert liberty.reach_faults(text, fanout, min(tops) - fanout * max(caps) + 1e-5)
    assert liberty.reach_faults(text, fanout, min(tops) - fanout * max(caps) - 1e-5) == []


def test_liberty_refuses_an_index_off_the_spec():
    """A cell characterized at other transitions or loads than the spec's index is not written
    into a table it does not fit."""
    rec = library.cell("cml_buf_x1")
    m = results.arcs("typ", rec)
    cl = dict(name=rec.name, topology=rec.topology, area=1.0, arcs=m, checks=None,
              max_cap_pf=results.max_capacitance_pf(rec, "typ"))
    assert "cml_buf_x1" in liberty.write("typ", [cl])
    with pytest.raises(ValueError, match="make arcs"):
        liberty.write("typ", [dict(cl, arcs=dict(m, loads=[x * 2 for x in m["loads"]]))])
    with pytest.raises(ValueError, match="make arcs"):
        liberty.write("typ", [dict(cl, arcs=dict(m, slews=m["slews"][:-1] + [m["slews"][-1] * 0.5]))])
    # just past: the top load 10 aF off (one unit of the pF the file writes with five decimals)
    # is refused, 1 aF off (under half that unit) is written
    top = max(m["loads"])
    for d, refused in ((10e-18, True), (1e-18, False)):
        moved = dict(m, loads=[x + d if x == top else x for x in m["loads"]])
        if refused:
            with pytest.raises(ValueError, match="make arcs"):
                liberty.write("typ", [dict(cl, arcs=moved)])
        else:
            assert "cml_buf_x1" in liberty.write("typ", [dict(cl, arcs=moved)])


def test_arc_bench_stops_on_a_wrong_cell(tmp_path):
    """The arc bench of cml_sel2 with its D0 and D1 labels swapped (D0 now drives the unselected
    pair): the output does not move where the function says it switches, and the bench stops
    with that error instead of writing a table; the cell as built passes."""
    from damage import swap_labels
    from zeroripple import extract
    rec = library.cell("cml_sel2")
    bad = swap_labels(rec.gds, rec.name, tmp_path / f"{rec.name}.gds",
                      {"D0_P": "D1_P", "D1_P": "D0_P", "D0_N": "D1_N", "D1_N": "D0_N"})
    net = extract.run(bad, rec.name, tmp_path / "pex")
    from zeroripple import ngspice
    ngspice.run_corner([arcs.write(rec, net, "typ", tmp_path / "arcs")], "typ", tmp_path / "arcs")
    with pytest.raises(arcs.ArcError, match="cml_sel2 typ step 0 .D0 rise"):
        arcs.measure(rec, "typ", tmp_path / "arcs")
    assert results.arcs("typ", rec)["arcs"]
