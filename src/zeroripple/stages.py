"""The flow's stages: spec -> sizing -> layout + hand CDL -> DRC/LVS -> extraction -> benches ->
tables/Liberty/LEF/Verilog. Each stage receives the records it works on (library.py) and
writes under build/ (git-ignored), except `views`, which writes the committed views
(cells/<cell>/*.lef|.v|.md, lib/, reports/). cli.py runs one stage per call, so that the
Makefile's `make -j` runs cells in parallel.
"""
from __future__ import annotations

import shutil
from pathlib import Path

from . import kit, library, results
from .kit import BUILD, CORNERS_ALL, REPO
from .measure import EYE_MIN
from .results import FlowError, read_json, write_json

# a cell is swept from its own table rate up: the rates below 2.5 serve the clocked cells
SWEEP_RATES = (1.25, 1.67, 2.0, 2.5, 5.0, 7.5, 10.0, 12.5, 15.0, 20.0, 25.0, 30.0, 40.0)
SKIP_SLEW = 0.25                     # a bit this much shorter than the 20-80 % transition is not swept


def _fresh(run: Path) -> Path:
    """A corner's run folder, emptied: no result of an earlier run survives into this one."""
    if run.exists():
        shutil.rmtree(run)
    return run


def netlist_for(rec, source: str) -> Path:
    """The netlist a bench runs: the extracted one (pex) or the hand CDL."""
    return rec.pex if source == "pex" else rec.cdl


def stated_swing(rec, corner: str) -> float:
    """The swing a cell states: the spec's for current-mode cells; for a source follower the
    input swing times its small-signal gain at that corner's operating point (sizing)."""
    from . import sizing
    if rec.topology.follower:
        return rec.spec.swing * sizing.check_saturation(rec, corner, margin=-1.0)["gain"]
    return rec.spec.swing


# ------------------------------------------------------------------------------ layout
def stage_gds(rec) -> Path:
    from . import gds
    c = library.make(rec)
    p = gds.export(c, rec.gds)
    write_json(rec.build_dir / "layout.json",
               {"cell": rec.name, "width": c.width, "height": c.f.height, "area": round(c.width * c.f.height, 4),
                "strings": {s.name: {"fingers": len(s.gates), "w_f": s.w_f, "l": s.l} for s in c.strings}})
    return p


def stage_drc(rec, gds: Path | None = None, top: str | None = None) -> dict:
    from . import drc
    r = drc.run(gds or rec.gds, top or rec.name, rec.build_dir / "drc")
    write_json(rec.build_dir / "drc.json", r)
    return r


def stage_lvs(rec, gds: Path | None = None, cdl: Path | None = None, out: Path | None = None) -> dict:
    from . import lvs
    gds, cdl = gds or rec.gds, cdl or rec.cdl
    out = out or rec.build_dir
    r = lvs.run(gds, cdl, rec.name, out / "lvs")
    if not lvs.cdl_devices(cdl):
        # A slice without devices: the kit's LVS compares two empty circuits, which proves
        # nothing. The stated check: no device on either side, every pin label on its own net.
        r = lvs.deviceless_check(gds, cdl, rec.name, r)
    write_json(out / "lvs.json", r)
    return r


def stage_pex(rec) -> Path:
    from . import extract
    return extract.run(rec.gds, rec.name, rec.build_dir / "pex")


# ------------------------------------------------------------------------------ benches
def stage_char(corner: str, source: str = "pex", cells=None) -> dict:
    """One ngspice session runs every logic cell's PRBS7 bench at `corner` (at its table rate
    and bench load: swing, tail current, IDD ripple, bits, eye); results to JSON. The Liberty's
    tables come from the arc benches (stage_arcs), not from here."""
    from . import bench, measure, ngspice
    cells = cells or library.logic()
    out = _fresh(BUILD / "char" / source / corner)
    paths = []
    for c in cells:
        paths += bench.write_benches([(c, netlist_for(c, source))], corner, out.parent, c.table_rate)
    ngspice.run_corner(paths, corner, out.parent)
    res = {}
    for c in cells:
        res[c.name] = m = measure.measure(c.name, corner, out.parent, c.table_rate)
        write_json(out / f"{c.name}.result.json", m)
    return res


def stage_arcs(corner: str, source: str = "pex", cells=None) -> dict:
    """Every arc of every timed cell (arcs.timed: the logic slices and cml2cmos) on its own:
    one single-edge bench a cell, one instance a table point, all in one ngspice session at
    `corner`; results to build/arcs/<source>/<corner>/<cell>.arcs.json."""
    from . import arcs
    cells = cells or [c for c in library.cells() if arcs.timed(c)]
    out = _fresh(BUILD / "arcs" / source / corner)
    res = arcs.run(cells, corner, lambda c: netlist_for(c, source), out.parent)
    for name, m in res.items():
        write_json(out / f"{name}.arcs.json", m)
    return res


def stage_sweep(corner: str, source: str = "pex", cells=None) -> dict:
    """Maximum PRBS7 rate: every (cell, rate) bench of the corner in one ngspice session; a rate
    passes with zero bit errors and an eye above EYE_MIN of the swing; the maximum is the
    highest rate below which every swept rate passes.

    A rate whose bit is shorter than a quarter of the cell's 20-80 % transition at its table rate
    (the corner's char result; SKIP_SLEW) is not simulated and counts as failing: a single-pole
    output moves less than half way in half that time, and a lone bit leaves its eye closed. The
    quarter keeps a factor two of margin for outputs with a fast start and a slow tail (the
    followers with peaking). A skipped rate never decides a maximum: the tests require a simulated
    failing rate below every skipped one (else the rule would have hidden a passing rate)."""
    from . import bench, measure, ngspice
    cells = cells or library.logic()
    out = _fresh(BUILD / "sweep" / source / corner)

    def swept(c, r):
        return r >= c.table_rate and 1e3 / r >= SKIP_SLEW * results.char(corner, c, source)["slew_ps"]
    paths = []
    for r in SWEEP_RATES:
        paths += bench.write_benches([(c, netlist_for(c, source)) for c in cells if swept(c, r)],
                                     corner, out.parent, r)
    ngspice.run_corner(paths, corner, out.parent)
    res = {}
    for c in cells:
        rows, best = [], 0.0
        ok_so_far = True
        for r in (r for r in SWEEP_RATES if r >= c.table_rate):
            if not swept(c, r):
                rows.append({"rate_gbps": r, "pass": False, "skipped": "bit shorter than half the transition"})
                ok_so_far = False
                continue
            m = measure.measure(c.name, corner, out.parent, r)
            ok = m["bit_errors"] == 0 and m["eye_frac"] >= EYE_MIN
            rows.append({"rate_gbps": r, "bit_errors": m["bit_errors"], "eye_frac": m["eye_frac"],
                         "ripple": m["ripple"], "idd_mean": m["idd_mean"], "swing_se": m["swing_se"], "pass": ok})
            if ok and ok_so_far:
                best = r
            else:
                ok_so_far = False
        res[c.name] = {"max_rate_gbps": best, "rows": rows, "eye_min": EYE_MIN}
        write_json(out / f"{c.name}.sweep.json", res[c.name])
    return res


def stage_timing(corner: str, source: str = "pex", cells=None) -> dict:
    """Set-up and hold tables (D rising and falling, clock x data transition) and the clock's
    minimum pulse widths of every clocked cell, all cells' searches in the same ngspice rounds,
    and the divide-by-2 toggle rate of the flip-flop (timing.py, docs/setup_hold.md); results to
    build/timing/<source>/<corner>/<cell>.timing.json."""
    from . import timing
    cells = cells or library.clocked()
    out = _fresh(BUILD / "timing" / source / corner)
    res = timing.measure_cells([(c, netlist_for(c, source)) for c in cells], corner, out.parent)
    for c in cells:
        if c.topology.state[0] == "ff":
            res[c.name].update(timing.toggle(c, netlist_for(c, source), corner, out.parent))
        write_json(out / f"{c.name}.timing.json", res[c.name])
    return res


def _stated_bias(rec, corner):
    from . import bias_bench
    return bias_bench.check(rec.pex, library.cell(bias_bench.LOAD).pex, [corner], BUILD / "dc" / "run")[corner]


def _stated_term(rec, corner):
    """1 mA into each pin (dc_bench.py, which writes the whole result; read back)."""
    from . import dc_bench
    dc_bench.term_resistance(rec.pex, corner)
    return results.dc(corner, rec)


def _stated_decap(rec, corner):
    """The slice between VDD and VSS (dc_bench.py, which writes the whole result; read back)."""
    from . import dc_bench
    dc_bench.decap_capacitance(rec.pex, corner)
    return results.dc(corner, rec)


def _stated_cml2cmos(rec, corner):
    """Its PRBS7 transient into a kit sg13g2_buf_1 (cml2cmos_bench.py)."""
    from . import cml2cmos_bench
    m = cml2cmos_bench.run(rec.pex, corner, BUILD / "dc" / "run_cml2cmos", rec.spec)
    return {k: v for k, v in m.items() if not k.endswith("_bits")}


def _stated_replica(rec, corner):
    """The buffer's swing biased by it and by the plain mirror (replica_bench.py)."""
    from . import replica_bench
    rr = replica_bench.swing_spread(rec.pex, [corner], BUILD / "dc" / "run_replica")
    return dict(rr["replica"][corner], mirror_swing=rr["mirror"][corner]["swing"], ok=replica_bench.swing_ok(rr))


# the `dc` stage: each stated test of a support slice (its record's stated_test) and its bench
STATED = {"bias": _stated_bias, "term": _stated_term, "decap": _stated_decap, "cml2cmos": _stated_cml2cmos,
          "replica": _stated_replica}


def stage_dc(corner: str, cells=None) -> dict:
    """The stated tests of the slices without a CML logic bench, on their extracted netlists;
    results to build/dc/<corner>/<cell>.json."""
    cells = cells or [c for c in library.cells() if c.stated_test in STATED]
    out = BUILD / "dc" / corner
    out.mkdir(parents=True, exist_ok=True)
    res = {}
    for c in cells:
        res[c.name] = r = STATED[c.stated_test](c, corner)
        write_json(out / f"{c.name}.json", r)
    return res


def stage_demo(corner: str) -> dict:
    """The demonstrator (extracted) at every full rate of demo_bench.RATES, one ngspice
    session; result to build/demo/<corner>/cml_mux21_demo.json (output bits kept for the
    Verilog-model check)."""
    from . import demo_bench
    rec = library.DEMO
    r = demo_bench.run(rec.pex, corner, _fresh(BUILD / "demo" / "run" / corner).parent)
    write_json(BUILD / "demo" / corner / f"{rec.name}.json", r)
    return r


# ------------------------------------------------------------------------------ abutment arrays
def stage_array() -> dict:
    """Every slice abutted in N and FS rows between tap slices, and DRC'd as one top cell."""
    from . import array, drc
    gds = array.build(BUILD / "array" / "array.gds", {c.name: c.gds for c in library.cells()})
    r = drc.run(gds, array.TOP, BUILD / "array" / "drc")
    write_json(BUILD / "array" / "drc.json", r)
    return r


def stage_kit_array() -> dict:
    """Every slice between the kit's own cells (beside, above and below, as the kit's flow
    places them), DRC'd as one top cell."""
    from . import array, drc, kitcells
    gds = array.build_kit_neighbours(BUILD / "kit_array" / "kit_array.gds", {c.name: c.gds for c in library.cells()},
                                     kitcells.kit_gds())
    r = drc.run(gds, array.KIT_TOP, BUILD / "kit_array" / "drc")
    write_json(BUILD / "kit_array" / "drc.json", r)
    return r


# ------------------------------------------------------------------------------ views
def _views(check_only: bool) -> dict[Path, str]:
    """Every committed view, report and generated flow file, from build/ results: {path: text}."""
    from . import arcs, bench, block, constraints, liberty, reports, tables, targets, views
    written: dict[Path, str] = {}
    cells_lib = {c: [] for c in CORNERS_ALL}
    macros = []
    for rec in library.cells():
        cell, topo = rec.name, rec.topology
        lay = results.layout(rec)
        if rec.in_lef:   # the library LEF holds the row slices (the demonstrator is a block)
            macros.append(views.lef_macro(rec.gds, rec, pnr=True))
        written[REPO / "cells" / cell / f"{cell}.lef"] = views.lef(rec.gds, rec)
        ports = bench.parse_subckt(rec.cdl, cell)[0]
        if arcs.timed(rec):            # every arc measured on its own (arcs.py)
            written[REPO / "cells" / cell / f"{cell}.v"] = views.verilog(
                rec, ports, arcs.arc_delays(results.arcs("typ", rec)), _checks_ps(results.timing_or_none("typ", rec)))
            for corner in CORNERS_ALL:
                cells_lib[corner].append(dict(name=cell, topology=topo, area=lay["area"],
                                              arcs=results.arcs(corner, rec),
                                              max_cap_pf=results.max_capacitance_pf(rec, corner),
                                              checks=results.timing_or_none(corner, rec)))
            continue
        if rec.in_lef:                 # a row slice without a measured arc: in the Liberty all the same
            for corner in CORNERS_ALL:
                cells_lib[corner].append(dict(name=cell, topology=topo, area=lay["area"], support=True))
        # no arcs in the Liberty, but a module for the block netlists
        if rec.stated_test == "demo":   # the demonstrator's clock-to-Z, extracted, at typ
            dm = results.demo("typ")["rates"][f"{rec.table_rate:g}"]
            d = [dict(pin=a, out=z, when=None, sense=sense, rise=dm["clk_to_z_rise_ps"], fall=dm["clk_to_z_fall_ps"])
                 for a, z, sense in topo.all_arcs()]
            written[REPO / "cells" / cell / f"{cell}.v"] = views.verilog(
                rec, ports, d, source=f"Delays from its extracted typ bench (demo_bench.py) at {rec.table_rate:g} Gbit/s: "
                                      "clock to Z, Z rising and falling (the differential crossing).")
        else:
            written[REPO / "cells" / cell / f"{cell}.v"] = views.verilog(rec, ports)
    for corner in CORNERS_ALL:
        written[REPO / "lib" / kit.CORNERS[corner]["liberty"]] = liberty.write(corner, cells_lib[corner])
    written[REPO / "lib" / "zeroripple.lef"] = views.LEF_HEAD + "\n".join(macros) + "\nEND LIBRARY\n"
    rows = tables.rows(library.logic(), CORNERS_ALL, results.char, results.sweep, results.layout,
                       results.arcs, results.timing_or_none)
    written[REPO / "reports" / "characterization.csv"] = tables.csv_text(rows)
    for rec in library.cells():
        written[REPO / "cells" / rec.name / f"{rec.name}.md"] = tables.cell_md(
            rec, rows, results.layout(rec), reports.extra_md(rec) + reports.dc_md(rec),
            (lambda corner, rec=rec: results.arcs(corner, rec)) if arcs.timed(rec) else None,
            lambda corner, rec=rec: results.timing_or_none(corner, rec))
    written[REPO / "reports" / "headroom.md"] = reports.headroom_md()
    written[REPO / "reports" / "idd_vs_kit.md"] = reports.kit_md()
    if (BUILD / "link" / "link.json").exists():
        written[REPO / "reports" / "interconnect.md"] = reports.link_md()
    if (BUILD / "block" / "block.json").exists():
        written[REPO / "reports" / "block.md"] = reports.block_md()
    try:
        written[REPO / "reports" / "unmet.md"] = targets.unmet_md(targets.evaluate())
    except targets.TargetError as e:
        # `make lib` writes the views once before the block (which reads them) and once after:
        # the first pass cannot compare the block's rows yet; a check must
        if check_only:
            raise FlowError(f"the target list cannot be compared with this build: {e}") from None
        print(f"[views] reports/unmet.md left as it is: {e}")
    written[block.VERILOG] = block.verilog()
    written[constraints.SDC] = constraints.sdc_text()
    written[constraints.CORNERS_TCL] = constraints.corners_tcl()
    written[REPO / "reports" / "demonstrator.md"] = "\n".join(
        [f"# The 2:1 MUX demonstrator ({library.DEMO.name})", "", library.DEMO.summary, ""] + reports.demo_md()) + "\n"
    return written


def _checks_ps(t: dict | None) -> dict | None:
    """A clocked cell's set-up and hold per data edge at the nominal point (the first entries of
    both indices) in ps, for its Verilog model."""
    if t is None:
        return None
    return {f"{k}_{e}": t[f"{k}_{e}"][0][0] * 1e12 for k in ("setup", "hold") for e in ("rise", "fall")}


def stage_views(check_only: bool = False, root: Path | None = None) -> list[Path]:
    """Write (or, with check_only, compare) LEF, Verilog, Liberty, tables from build/ results.
    root: where the committed views live (the repository; a copy in tests)."""
    written = _views(check_only)
    if root is not None:
        written = {Path(root) / p.relative_to(REPO): t for p, t in written.items()}
    if check_only:
        bad = [str(p.relative_to(root or REPO)) for p, t in written.items() if not p.exists() or p.read_text() != t]
        if bad:
            raise FlowError("committed views differ from the regenerated ones: " + ", ".join(bad))
        return list(written)
    for p, t in written.items():
        p.parent.mkdir(parents=True, exist_ok=True)
        if not p.exists() or p.read_text() != t:
            p.write_text(t)
    return list(written)
