"""The one flow, stage by stage: spec -> sizing -> layout + hand CDL -> DRC/LVS -> extraction ->
benches -> tables/Liberty/LEF/Verilog. `python -m zeroripple <stage> [args]`; the Makefile calls
one stage per target so that `make -j` runs cells in parallel.

Every stage writes under build/ (git-ignored) except `views`, which writes the committed views
(cells/<cell>/*.lef|.v|.md, lib/, reports/characterization.csv).
"""
from __future__ import annotations

import json
import shutil
import subprocess
import sys
from pathlib import Path

from . import kit
from .kit import BUILD, REPO
from .timing import TimingError

from .slices import CELLS, SliceError, make_slice, _cell   # noqa: F401  (the library's cells, built from source)
# slices without logic: a stated DC or connectivity test instead of PRBS benches
# (cml2cmos has logic but a CMOS output: its own bench, cml2cmos_bench.py)
SUPPORT = ("tap", "mirror", "term", "decap", "filler", "replica", "cml2cmos", "demo")
LOGIC = [c for c, t in CELLS.items() if t not in SUPPORT]
CHAR_RATE = 2.5                      # Gbit/s, the rate of the typ/slow tables (every cell passes it at slow)
# a cell is swept from its own table rate (char_rate) up: the rates below 2.5 serve the clocked cells
SWEEP_RATES = (1.25, 1.67, 2.0, 2.5, 5.0, 7.5, 10.0, 12.5, 15.0, 20.0, 25.0, 30.0, 40.0)
EYE_MIN = 0.25                       # eye opening / swing for a rate to count as passing
SKIP_SLEW = 0.25                     # a bit this much shorter than the 20-80 % transition is not swept
CORNERS_TABLE = ("typ", "slow")      # the user's table corners (typ and slow): every pass mark
CORNERS_ALL = tuple(kit.CORNERS)     # every corner of flow/constraints.toml: tables, Liberty, the kit comparison


class FlowError(RuntimeError):
    pass


def cell_dir(cell: str) -> Path:
    return BUILD / _cell(cell)


def gds_path(cell: str) -> Path:
    return cell_dir(cell) / f"{cell}.gds"


def cdl_path(cell: str) -> Path:
    return REPO / "cells" / _cell(cell) / f"{cell}.cdl"


def pex_path(cell: str) -> Path:
    return cell_dir(cell) / "pex" / f"{cell}.pex.spice"


def _write_json(path: Path, data) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(data, indent=1, sort_keys=True, default=str))
    tmp.replace(path)


def read_json(path: Path):
    if not path.exists():
        raise FlowError(f"{path} missing: run the stage that writes it (see Makefile)")
    return json.loads(path.read_text())


# ------------------------------------------------------------------------------ layout
def stage_gds(cell: str) -> Path:
    from . import gds
    c = make_slice(cell)
    p = gds.export(c, gds_path(cell))
    _write_json(cell_dir(cell) / "layout.json",
                {"cell": cell, "width": c.width, "height": c.f.height, "area": round(c.width * c.f.height, 4),
                 "strings": {s.name: {"fingers": len(s.gates), "w_f": s.w_f, "l": s.l} for s in c.strings}})
    return p


def stage_drc(cell: str, gds: Path | None = None, top: str | None = None) -> dict:
    from . import drc
    gds = gds or gds_path(cell)
    r = drc.run(gds, top or cell, cell_dir(cell) / "drc")
    _write_json(cell_dir(cell) / "drc.json", r)
    return r


def stage_lvs(cell: str, gds: Path | None = None, cdl: Path | None = None, out: Path | None = None) -> dict:
    from . import lvs
    gds, cdl = gds or gds_path(cell), cdl or cdl_path(cell)
    out = out or cell_dir(cell)
    r = lvs.run(gds, cdl, cell, out / "lvs")
    if CELLS[cell] == "tap" or not lvs.cdl_devices(cdl):
        # A slice without devices: the kit's LVS compares two empty circuits, which proves
        # nothing. The stated check: no device on either side, every pin label on its own net.
        r = lvs.deviceless_check(gds, cdl, cell, r)
    _write_json(out / "lvs.json", r)
    return r


def stage_pex(cell: str) -> Path:
    from . import extract
    return extract.run(gds_path(cell), cell, cell_dir(cell) / "pex")


# ------------------------------------------------------------------------------ benches
def netlist_for(cell: str, source: str) -> Path:
    return pex_path(cell) if source == "pex" else cdl_path(cell)


def stated_swing(cell: str, corner: str) -> float:
    """The swing a cell states: the spec's for current-mode cells; for a source follower the
    input swing times its small-signal gain at that corner's operating point (sizing)."""
    from . import library, sizing
    spec, topo = library.SPECS[cell], library.TOPOLOGY[cell]
    if topo in sizing.FOLLOWERS:
        return spec.swing * sizing.check_saturation(spec, topo, corner, margin=-1.0)["gain"]
    return spec.swing


def _fresh(run: Path) -> Path:
    """A corner's run folder, emptied: no result of an earlier run survives into this one."""
    if run.exists():
        shutil.rmtree(run)
    return run


def char_rate(cell: str) -> float:
    """The rate of a cell's typ/slow table: CHAR_RATE, or the cell's own (library.CHAR_RATE)."""
    from . import library
    return library.CHAR_RATE.get(cell, CHAR_RATE)


def stage_char(corner: str, source: str = "pex", cells=None) -> dict:
    """One ngspice session runs every logic cell's PRBS7 bench at `corner`; results to JSON."""
    from . import bench, measure, ngspice
    from .library import LOAD_STEPS
    cells = cells or LOGIC
    out = _fresh(BUILD / "char" / source / corner)
    paths = []
    for c in cells:
        paths += bench.write_benches([(c, netlist_for(c, source))], corner, out.parent, char_rate(c))
        for k in LOAD_STEPS:          # the Liberty's load index: the same bench at other loads
            if k != 1.0:
                cl = k * bench.cell_load(c)
                paths.append(bench.write_prbs_bench(c, netlist_for(c, source), corner, out.parent, char_rate(c),
                                                    cload=cl, tag=bench.load_tag(cl)))
    ngspice.run_corner(paths, corner, out.parent)
    res = {}
    for c in cells:
        m = measure.measure(c, corner, out.parent, char_rate(c))
        m["loads"] = {}
        for k in LOAD_STEPS:
            cl = k * bench.cell_load(c)
            mk = m if k == 1.0 else measure.measure(c, corner, out.parent, char_rate(c), tag=bench.load_tag(cl))
            m["loads"][f"{cl * 1e15:g}"] = {q: mk[q] for q in ("delay_ps", "slew_ps", "bit_errors", "delay_n")}
        res[c] = m
        _write_json(out / f"{c}.result.json", m)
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
    cells = cells or LOGIC
    out = _fresh(BUILD / "sweep" / source / corner)

    def swept(c, r):
        return r >= char_rate(c) and 1e3 / r >= SKIP_SLEW * _char(corner, c, source)["slew_ps"]
    paths = []
    for r in SWEEP_RATES:
        paths += bench.write_benches([(c, netlist_for(c, source)) for c in cells if swept(c, r)],
                                     corner, out.parent, r)
    ngspice.run_corner(paths, corner, out.parent)
    res = {}
    for c in cells:
        rows, best = [], 0.0
        ok_so_far = True
        for r in (r for r in SWEEP_RATES if r >= char_rate(c)):
            if not swept(c, r):
                rows.append({"rate_gbps": r, "pass": False, "skipped": "bit shorter than half the transition"})
                ok_so_far = False
                continue
            m = measure.measure(c, corner, out.parent, r)
            ok = m["bit_errors"] == 0 and m["eye_frac"] >= EYE_MIN
            rows.append({"rate_gbps": r, "bit_errors": m["bit_errors"], "eye_frac": m["eye_frac"],
                         "ripple": m["ripple"], "idd_mean": m["idd_mean"], "swing_se": m["swing_se"], "pass": ok})
            if ok and ok_so_far:
                best = r
            else:
                ok_so_far = False
        res[c] = {"max_rate_gbps": best, "rows": rows, "eye_min": EYE_MIN}
        _write_json(out / f"{c}.sweep.json", res[c])
    return res


CLOCKED = [c for c in LOGIC if CELLS[c] in ("latch", "dff")]


def stage_timing(corner: str, source: str = "pex", cells=None) -> dict:
    """Set-up and hold of every clocked cell at its table rate, and the divide-by-2 toggle
    rate of the flip-flop (timing.py); results to build/timing/<source>/<corner>/<cell>.timing.json."""
    from . import library, timing
    cells = cells or CLOCKED
    out = _fresh(BUILD / "timing" / source / corner)
    res = {}
    for c in cells:
        spec, topo = library.SPECS[c], CELLS[c]
        r = timing.setup_hold(c, netlist_for(c, source), corner, out.parent, spec, topo, char_rate(c))
        if topo == "dff":
            r.update(timing.toggle(c, netlist_for(c, source), corner, out.parent, spec))
        res[c] = r
        _write_json(out / f"{c}.timing.json", r)
    return res


def stage_dc(corner: str) -> dict:
    """The stated DC tests of the slices without logic, on their extracted netlists; results
    to build/dc/<corner>/<cell>.json. cml_tail_mirror: bias.check through an extracted buffer."""
    from . import bias
    out = BUILD / "dc" / corner
    out.mkdir(parents=True, exist_ok=True)
    res = {}
    r = bias.check(pex_path("cml_tail_mirror"), pex_path(bias.LOAD), [corner], BUILD / "dc" / "run")[corner]
    _write_json(out / "cml_tail_mirror.json", r)
    res["cml_tail_mirror"] = r
    # cml_term50 and cml_decap (dc.py writes build/dc/<corner>/<cell>.json itself)
    from . import dc
    res[dc.TERM] = dc.term_resistance(pex_path(dc.TERM), corner)
    res[dc.DECAP] = dc.decap_capacitance(pex_path(dc.DECAP), corner)
    # cml2cmos: its PRBS7 transient into a kit sg13g2_buf_1 (cml2cmos_bench.py)
    from . import cml2cmos_bench
    m = cml2cmos_bench.run(pex_path("cml2cmos"), corner, BUILD / "dc" / "run_cml2cmos")
    m = {k: v for k, v in m.items() if not k.endswith("_bits")}
    _write_json(out / "cml2cmos.json", m)
    res["cml2cmos"] = m
    # cml_bias_replica: the buffer's swing biased by it and by the plain mirror (replica_bench.py)
    from . import replica_bench
    rr = replica_bench.swing_spread(pex_path("cml_bias_replica"), [corner], BUILD / "dc" / "run_replica")
    r = dict(rr["replica"][corner], mirror_swing=rr["mirror"][corner]["swing"], ok=replica_bench.swing_ok(rr))
    _write_json(out / "cml_bias_replica.json", r)
    res["cml_bias_replica"] = r
    return res


def _support_arcs(cell: str, corner: str) -> dict:
    """Measured arcs of a support slice for its Liberty: cml2cmos's A_P/A_N -> Z, rise and fall
    delay and transition from its bench (cml2cmos_bench.py); none for the others."""
    if CELLS[cell] != "cml2cmos":
        return {}
    m = _dc(corner, cell)
    v = (m["z_delay_rise_ps"], m["z_delay_fall_ps"], m["z_slew_rise_ps"], m["z_slew_fall_ps"])
    return {"A_P": v, "A_N": v}


DEMO = "cml_mux21_demo"
DEMO_TABLE_RATE = 2.5      # Gbit/s full rate: the demonstrator's table (and clock-to-Z) rate


def stage_demo(corner: str) -> dict:
    """The demonstrator (extracted) at every full rate of demo_bench.RATES, one ngspice
    session; result to build/demo/<corner>/cml_mux21_demo.json (output bits kept for the
    Verilog-model check)."""
    from . import demo_bench
    r = demo_bench.run(pex_path(DEMO), corner, _fresh(BUILD / "demo" / "run" / corner).parent)
    _write_json(BUILD / "demo" / corner / f"{DEMO}.json", r)
    return r


def _demo(corner: str) -> dict:
    return read_json(BUILD / "demo" / corner / f"{DEMO}.json")


def _dc(corner: str, cell: str) -> dict:
    return read_json(BUILD / "dc" / corner / f"{cell}.json")


def kit_compare(corner: str) -> list[dict]:
    """Per slice with a kit counterpart (kitcells.NEAREST): IDD p-p/mean of both at the slice's
    table rate, and at the highest rate the kit cell passes PRBS7 (the slice's sweep row there)."""
    from . import kitcells
    rows = []
    for cell, kc in kitcells.NEAREST.items():
        k = read_json(BUILD / "kit" / corner / f"{kc}.json")
        m = _char(corner, cell)
        sw = _sweep(corner, cell)
        r_tab = f"{char_rate(cell):g}"
        r_max = f"{k['max_rate_gbps']:g}"
        at_max = next((x for x in sw["rows"] if f"{x['rate_gbps']:g}" == r_max), None) if sw else None
        rows.append({"cell": cell, "kit": kc, "corner": corner, "rate": char_rate(cell),
                     "ripple": m["ripple"], "kit_ripple": k["rates"][r_tab]["ripple"],
                     "kit_errors": k["rates"][r_tab]["bit_errors"],
                     "kit_max_rate": k["max_rate_gbps"],
                     "ripple_at_kit_max": at_max.get("ripple") if at_max else None,
                     "kit_ripple_at_max": k["rates"][r_max]["ripple"] if k["max_rate_gbps"] else None,
                     "idd_mean": m["idd_mean"], "kit_idd_mean": k["rates"][r_tab]["idd_mean"],
                     "kit_idd_mean_at_max": k["rates"][r_max]["idd_mean"] if k["max_rate_gbps"] else None,
                     "delay_ps": _arc_delay(CELLS[cell], m),
                     "kit_delay_ps": _kit_arc_delay(kc, k["rates"][r_tab], char_rate(cell)),
                     "max_rate": sw["max_rate_gbps"] if sw else None,
                     "idd_mean_at_max": _sweep_row(sw, sw["max_rate_gbps"])["idd_mean"]
                     if sw and sw["max_rate_gbps"] else None})
    return rows


def _sweep_row(sw: dict, rate: float) -> dict:
    return next(x for x in sw["rows"] if f"{x['rate_gbps']:g}" == f"{rate:g}")


def _kit_arc_delay(kit_cell: str, res: dict, rate: float) -> float:
    """The kit cell's delay on our bench [ps]: data to output; for the flip-flop clock to Q
    (its clock rises bench.clock_rise of a bit after the data edge, as for cml_dff)."""
    from . import bench, kitcells
    topo = kitcells.KIT[kit_cell][0]
    d = res["delay_ps"]
    return d - bench.clock_rise(topo) * 1000.0 / rate if topo in bench.CLOCK_RISE else d


def kit_md() -> str:
    """reports/idd_vs_kit.md: per slice with a kit counterpart, IDD ripple, delay, area and
    power beside the kit cell's (our extracted bench and the kit's own Liberty), the user's
    targets and how far we got, the paper's figures beside ours."""
    from . import bench, kitcells
    cmp = {k: kit_compare(k) for k in CORNERS_ALL}
    slew = 0.6 * bench.EDGE                   # the bench's 0-100 % edge as a 20-80 % transition
    lines = ["# The slices against the kit's own cells", "",
             "Both sides extracted (Magic) and simulated by this project on the same bench (kitcells.py): the",
             "same PRBS7 streams, rate, 20 ps edges (12 ps 20-80 %), 10 fF per output, corner and supply,",
             "1 ps step. The kit cells are extracted from the kit's GDS at run time. Rates in Gbit/s; a kit",
             "cell's maximum is the highest of " f"{', '.join(f'{r:g}' for r in kitcells.RATES)} below which it "
             "makes no bit error. Written by `make views` (zeroripple.flow.kit_md).", "",
             "## IDD peak-to-peak over its mean (the user's pass mark: slice below kit cell, typ and slow)", "",
             "| slice | kit cell | corner | rate | slice p-p/mean | kit p-p/mean | slice IDD uA | kit IDD uA | "
             "kit max rate | slice p-p/mean there | kit p-p/mean there |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS_ALL:
        for r in cmp[corner]:
            there = f"{r['ripple_at_kit_max']:.3f}" if r["ripple_at_kit_max"] is not None else "-"
            kthere = f"{r['kit_ripple_at_max']:.2f}" if r["kit_ripple_at_max"] is not None else "-"
            lines.append(f"| {r['cell']} | {r['kit']} | {corner} | {r['rate']:g} | {r['ripple']:.3f} | "
                         f"{r['kit_ripple']:.2f} | {r['idd_mean'] * 1e6:.1f} | {r['kit_idd_mean'] * 1e6:.1f} | "
                         f"{r['kit_max_rate']:g} | {there} | {kthere} |")
    lines += ["", "## Delay at 10 fF per output (ps)", "",
              "Slice: input 50 % to the differential output's zero crossing; kit cell on our bench: input 50 %",
              "to output VDD/2; kit Liberty: the kit's own table (" +
              ", ".join(f"{c} {a[0]}->{a[1]}" for c, a in kitcells.LIB_ARC.items()) +
              ") at 12 ps input transition and 10 fF. Clocked cells: clock to Q.", "",
              "| slice | kit cell | corner | slice | kit, our bench | kit, its Liberty | slice / kit (Liberty) |",
              "|---|---|---|---|---|---|---|"]
    for corner in CORNERS_ALL:
        for r in cmp[corner]:
            lib = kitcells.liberty_delay(r["kit"], corner, slew, bench.CLOAD)["mean"] * 1e12
            lines.append(f"| {r['cell']} | {r['kit']} | {corner} | {r['delay_ps']:.1f} | {r['kit_delay_ps']:.1f} | "
                         f"{lib:.1f} | {r['delay_ps'] / lib:.2f} |")
    lines += ["", "## Area and power (typ)", "",
              "A slice draws its tail current whether it switches or not: its power is the same at its table",
              "rate and at its maximum (both measured). The kit cell's static power is its Liberty leakage;",
              "its power at a rate is from our bench.", "",
              "| slice | area um2 | uW at table rate | uW at its max rate (Gbit/s) | kit cell | kit area um2 "
              "(Liberty) | kit leakage nW (Liberty) | kit uW at the slice's table rate | kit uW at its max rate |",
              "|---|---|---|---|---|---|---|---|---|"]
    vdd = kit.CORNERS["typ"]["vdd"]
    for r in cmp["typ"]:
        area = read_json(cell_dir(r["cell"]) / "layout.json")["area"]
        at_max = f"{r['idd_mean_at_max'] * vdd * 1e6:.0f} ({r['max_rate']:g})" if r["idd_mean_at_max"] else "-"
        kat_max = f"{r['kit_idd_mean_at_max'] * vdd * 1e6:.1f}" if r["kit_idd_mean_at_max"] else "-"
        lines.append(f"| {r['cell']} | {area:.1f} | {r['idd_mean'] * vdd * 1e6:.0f} | {at_max} | {r['kit']} | "
                     f"{kitcells.liberty_area(r['kit']):.2f} | {kitcells.liberty_leakage_w(r['kit'], 'typ') * 1e9:.3f} | "
                     f"{r['kit_idd_mean'] * vdd * 1e6:.1f} | {kat_max} |")
    lines += ["", "## The targets", "",
              "The user's pass marks and the library's targets are one list, flow/targets.toml; the rows the",
              "build does not meet, with their measured values, are in reports/unmet.md.", "",
              "Why the ripple targets are hard: the slices draw a constant tail current and move it between branches; the kit's CMOS",
              "cells draw almost nothing between edges and a spike at each one, so their ratio is large and",
              "falls as the rate rises. What is left in the slices' ripple is the charge their outputs and",
              "internal nodes (the tail node dips at every crossover) swap at each edge. Their speed is RC",
              "limited by the frame: 1.6-1.9 kohm loads on 60-80 fF per output, half of it lane wiring",
              "(docs/slice.md, 'What sets the speed').", "",
              "A way to meet 0.02 that the library does not take: a capacitor inside the cell from its own supply",
              "node to VSS. On the schematic buffer a 1.5 pF MOS capacitor behind ~50 ohm takes IDD p-p/mean from",
              "0.149 to 0.012, but the ground current's goes from 0.24 to 0.28: the ripple only moves to the",
              "ground pin, which an analog front end sees as well. The tables give the ground current's ratio",
              "beside IDD's (iss_ripple); the level-shifting buffers' lower IDD ratio is partly this effect (their",
              "shift resistor and the node behind it), their ground-current ratio is the buffers'.",
              "", "## The paper beside us (InP HEMT SCFL, -5.2 V; another process: compared only)", "",
              "| figure | paper | this library (typ, extracted) |", "|---|---|---|"]
    sel = next(r for r in cmp["typ"] if r["cell"] == "cml_sel2")
    b = next(r for r in cmp["typ"] if r["cell"] == "cml_buf_x1")
    dff = _timing("typ", "cml_dff")
    lines += [f"| selector rate | 80 Gbit/s measured | cml_sel2 {sel['max_rate']:g} Gbit/s (PRBS7, eye > "
              f"{EYE_MIN:.0%} of the swing) |",
              f"| buffer rate | (buffers inside the 80 Gbit/s chain) | cml_buf_x1 {b['max_rate']:g} Gbit/s |",
              f"| flip-flop | (not in the selector MUX) | cml_dff divide-by-2 up to {dff['max_toggle_ghz']:g} GHz |",
              "| device and load | 20-um FETs, 130-ohm loads | spec per cell, cells/<cell>/<cell>.md |",
              "| chip power | 2.7 W for the whole MUX IC | slices 0.16-0.39 mW each (table above) |",
              "| IDD ripple | not reported | table above |"]
    return "\n".join(lines) + "\n"


def _timing(corner: str, cell: str, source="pex") -> dict:
    return read_json(BUILD / "timing" / source / corner / f"{cell}.timing.json")


# ------------------------------------------------------------------------------ Verilog model
def verilog_model_bits(cell: str, n: int) -> list[int]:
    """Run the cell's committed Verilog model in Icarus on the same PRBS7 streams; the output
    bit (Z_P) at the end of each bit period."""
    from . import bench, prbs
    topo = CELLS[cell]
    vfile = REPO / "cells" / cell / f"{cell}.v"
    if not vfile.exists():
        raise FlowError(f"{vfile} missing: run `make views`")
    ins = bench.INPUTS[topo]
    ports = bench.parse_subckt(cdl_path(cell), cell)[0]
    import tempfile
    (BUILD / "vsim").mkdir(parents=True, exist_ok=True)
    # a folder of its own per call: tests of the same cell run in parallel (pytest -n)
    work = Path(tempfile.mkdtemp(prefix=f"{cell}_", dir=BUILD / "vsim"))
    lines = ["`timescale 1ps/1fs", "module tb;"]
    for p in ports:
        lines.append(f"  {'wire' if p[:2] in ('Z_', 'Q_') or p in ('VDD', 'VSS') else 'reg'} {p};")
    lines.append(f"  {cell} dut ({', '.join(f'.{p}({p})' for p in ports)});")
    streams = {pin: (prbs.stream(s, n) if s != bench.CLOCK else []) for pin, (s, _) in ins.items()}
    out = bench.OUTPUTS.get(topo, bench.OUTPUT) + "_P"
    clocks = [pin for pin, (s, _) in ins.items() if s == bench.CLOCK]
    lines += ["  integer k;", "  initial begin", "    VBIAS = 1'b1;"]
    # one bit = 1000 time units; the clock as the bench draws it: rising clock_rise into the
    # bit, falling half a bit later (at the next bit's start when that is where it falls)
    rise = round(1000 * bench.clock_rise(topo)) if clocks else 0
    fall = rise + 500
    for k in range(n):
        if fall >= 1000:
            for pin in clocks:
                lines.append(f"    {pin}_P = 1'b0; {pin}_N = 1'b1;")
        for pin, bits in streams.items():
            if pin not in clocks and ins[pin][1] == "cmos":       # one single-ended pin
                lines.append(f"    {pin} = 1'b{bits[k]};")
            elif pin not in clocks:
                lines.append(f"    {pin}_P = 1'b{bits[k]}; {pin}_N = 1'b{1 - bits[k]};")
            elif k == 0:
                lines.append(f"    {pin}_P = 1'b0; {pin}_N = 1'b1;")
        if not clocks:
            lines.append("    #990;")
        elif fall >= 1000:
            lines.append(f"    #{rise};")
            lines += [f"    {pin}_P = 1'b1; {pin}_N = 1'b0;" for pin in clocks]
            lines.append(f"    #{990 - rise};")
        else:
            lines.append(f"    #{rise};")
            lines += [f"    {pin}_P = 1'b1; {pin}_N = 1'b0;" for pin in clocks]
            lines.append("    #500;")
            lines += [f"    {pin}_P = 1'b0; {pin}_N = 1'b1;" for pin in clocks]
            lines.append(f"    #{490 - rise};")
        lines.append(f"    $display(\"%b\", {out}); #10;")
    lines += ["    $finish;", "  end", "endmodule"]
    tb = work / "tb.v"
    tb.write_text("\n".join(lines) + "\n")
    exe = work / "tb.vvp"
    p = subprocess.run([kit.tool("iverilog"), "-g2012", "-o", str(exe), str(tb), str(vfile)],
                       capture_output=True, text=True)
    if p.returncode:
        raise FlowError(f"iverilog failed on {vfile}: {p.stderr.strip()}")
    p = subprocess.run([kit.tool("vvp"), "-n", str(exe)], capture_output=True, text=True)
    bits = [int(x) for x in p.stdout.split() if x in ("0", "1")]
    if len(bits) != n:
        raise FlowError(f"Verilog model of {cell} gave {len(bits)} bits, expected {n}")
    return bits


def model_mismatches(cell: str, m: dict) -> int:
    """Bits where the simulated (extracted) output differs from the committed Verilog model's."""
    i0 = m["bit_index0"]
    model = verilog_model_bits(cell, len(m["bits_out"]) + i0)
    return sum(1 for i, b in enumerate(m["bits_out"]) if b != model[i0 + i])


# ------------------------------------------------------------------------------ views
def _char(corner: str, cell: str, source="pex") -> dict:
    return read_json(BUILD / "char" / source / corner / f"{cell}.result.json")


def _sweep(corner: str, cell: str, source="pex") -> dict | None:
    p = BUILD / "sweep" / source / corner / f"{cell}.sweep.json"
    return json.loads(p.read_text()) if p.exists() else None


def headroom_md() -> str:
    """Supply and headroom of every current-mode cell: Vds - Vdsat of each conducting device
    (worst over the switched input states) at typ and slow, from sizing.check_saturation."""
    from . import library, sizing
    lines = ["# Supply and headroom", "",
             "Vds - Vdsat (PSP103 `vdss`) of every device carrying current, worst over the switched",
             "input states, on the schematic at the table corners; required at slow: "
             f">= {sizing.MARGIN * 1e3:.0f} mV. Written by `make views` (zeroripple.flow.headroom_md).", "",
             "| cell | corner | VDD V | worst device | worst margin mV | all margins mV | gain |",
             "|---|---|---|---|---|---|---|"]
    for cell in LOGIC:
        spec, topo = library.SPECS[cell], library.TOPOLOGY[cell]
        for corner in CORNERS_TABLE:
            r = sizing.check_saturation(spec, topo, corner, margin=-1.0)
            allm = ", ".join(f"{k} {v * 1e3:.0f}" for k, v in sorted(r["margins"].items()))
            lines.append(f"| {cell} | {corner} | {kit.CORNERS[corner]['vdd']:.2f} | {r['worst'][0]} | "
                         f"{r['worst'][2] * 1e3:.0f} | {allm} | {r['gain']:.2f} |")
    return "\n".join(lines) + "\n"


def _extra_md(cell: str) -> list[str]:
    """Figures some cells report beside their table: a follower's output impedance against
    the paper's 1/(gm+gds), the peaking gain of cml_sf_cp over cml_sf (compared only)."""
    from . import library, sizing
    topo = CELLS[cell]
    if topo == "cmos2cml":
        return ["## Supply current", "",
                "The IDD ripple of this cell is large (p-p/mean about 4) and not a CML property: the",
                "rail-to-rail CMOS input (20 ps edges in the bench) couples through the 16 um input",
                "device's gate-drain capacitance into Z_N and its load (spikes of ~0.5 mA for ~50 ps),",
                "and the two input states bias the tail differently (the tail node follows A up),",
                "which the per-rail loads correct for the swing but not for the current."]
    if topo == "ls":
        spec = library.SPECS[cell]
        out = ["## Output level (extracted, at the table rate)", "",
               f"Stated: Z high at VDD - {spec.out_shift * 1e3:.0f} mV (the shift), low a swing below it.", "",
               "| corner | VDD V | Z high V | VDD - Z high mV | Z low V |", "|---|---|---|---|---|"]
        for corner in CORNERS_ALL:
            m = _char(corner, cell)
            vdd = kit.CORNERS[corner]["vdd"]
            out.append(f"| {corner} | {vdd:.2f} | {m['out_high']:.3f} | {(vdd - m['out_high']) * 1e3:.0f} | "
                       f"{m['out_low']:.3f} |")
        return out
    if topo not in ("sf", "sf_cp"):
        return []
    z = sizing.output_impedance(library.SPECS[cell], topo)
    out = ["## Source follower (typ, schematic operating point)", "",
           f"- output impedance, measured dV/dI at Z_P: {z['measured_ohm']:.0f} ohm; "
           f"the paper's 1/(gm+gds) from the follower's gm {z['gm']*1e3:.3f} mS and gds "
           f"{z['gds']*1e6:.1f} uS: {z['paper_ohm']:.0f} ohm"]
    if topo == "sf_cp":
        for corner in CORNERS_TABLE:
            a, b = _char(corner, "cml_sf"), _char(corner, cell)
            out.append(f"- peaking gain at {corner} (extracted): delay {a['delay_ps']:.1f} ps without the "
                       f"capacitor, {b['delay_ps']:.1f} ps with it: {(a['delay_ps'] / b['delay_ps'] - 1) * 100:+.0f} % "
                       f"speed (the paper: about +15 %; compared, not a pass mark)")
    return out


def link_md() -> str:
    """reports/interconnect.md from build/link/link.json (interconnect.py)."""
    from . import interconnect as ic
    r = read_json(BUILD / "link" / "link.json")
    st, ex = r["stack"], r["extraction"]
    tw, ee = st["tenth_wavelength_um"], st["eps_eff"]
    g = ex["gnd"]["geometry"]
    af = 1e18
    lines = ["# Phase 2: the paper's interconnect on the SG13G2 stack", "",
             "A double-railed TopMetal2 pair over a Metal1 ground strip (cells/link.py) and the same pair",
             "without the strip; `make link` (zeroripple.interconnect) rebuilds both, DRCs them, extracts them,",
             "builds their RC ladders and simulates a slice driving a slice through them.", "",
             "## One-tenth of a wavelength at 40 GHz, recomputed for this stack", "",
             "l = c / (10 f sqrt(eps_eff)), f = 40 GHz. The paper's eps_eff = 7.0 gives "
             f"{tw['paper_check']:.0f} um (its 280 um).", "",
             "The kit's stack (its ITF, libs.tech/parasitics/itf/sg13g2_typ.itf; heights accumulate over the",
             "dielectrics, a conductor sits on the dielectric below it; the heights reproduce the kit's Magic",
             "deck's area capacitances: " + ", ".join(f"{a} {b:.3f} vs {c:.3f} aF/um2" for a, b, c in st["magic_check"])
             + "):", "", "| layer | kind | z0 um | z1 um | eps_r |", "|---|---|---|---|---|"]
    for name, kind, z0, z1, er, _ in st["layers"]:
        if z1 >= 1.0:
            lines.append(f"| {name} | {kind.lower()} | {z0:.2f} | {z1:.2f} | {er if er else ''} |")
    lines += ["", f"TopMetal2's bottom is h = {st['h_um']:.2f} um above Metal1's top, all oxide (eps_r {st['er']}); "
              f"above TopMetal2 lie oxide beside it, nitride (6.6) and air. For a {st['w_um']:g} um strip:", "",
              "| treatment | eps_eff | one-tenth wavelength |", "|---|---|---|",
              f"| Hammerstad-Jensen microstrip, air above (a lower bound) | {ee['hj_air_above']:.2f} | {tw['hj_air_above']:.0f} um |",
              f"| buried in the oxide (eps_r {st['er']}) | {ee['buried']:.2f} | {tw['buried']:.0f} um |",
              f"| 2-D field solution with the real cover (field2d.py) | {ee['solved']:.2f} | **{tw['solved']:.0f} um** |",
              "", f"The link used below is {r['link_um']:g} um long, beyond {tw['solved']:.0f} um.", "",
              "## The pair, re-chosen for this stack", "",
              f"- rails W = {g['W']:g} um (TopMetal2's minimum width), S = {g['S']:g} um apart: the rest of the "
              f"{g['H']:g} um slice height once each rail keeps half a TopMetal2 space from its row edge",
              "- the library's drivers are CML loads of 1.6-1.9 kohm, not the paper's 25-60 ohm followers: the rail's",
              f"  {ex['gnd']['R_per_um'] * 1e3:.1f} mohm/um is nothing beside them, the capacitance a differential driver "
              "charges (per rail: to ground plus twice the mutual) is what counts, and it is lowest at the narrowest,",
              "  widest-apart rails (the trade-off below, 2-D field solution of the drawn cross-section)",
              f"- ground: Metal1 VSS plates as wide as the frame allows (the paper's 18 um strip at h = 1.5 um cannot "
              f"be copied at h = {st['h_um']:.1f} um in an {g['H']:g} um slice), joined to both VSS rails", "",
              "| W um | S um | differential C per rail aF/um | Z per rail, odd mode, ohm | R mohm/um |",
              "|---|---|---|---|---|"]
    lines += [f"| {t['W']:g} | {t['S']:g} | {t['C_odd'] * af:.0f} | {t['Z_odd']:.0f} | {t['R'] * 1e3:.1f} |"
              for t in r["tradeoff"]]
    lines += ["", "## Extracted per-length values (Magic, slopes between "
              f"{ex['gnd']['lengths_um'][0]:g} and {ex['gnd']['lengths_um'][1]:g} um)", "",
              "From the nominal extraction style (the typ corner's); the ladders below use these at every corner",
              "while the slices driving and receiving them are extracted in each corner's own style.", "",
              "| aF/um (R: mohm/um) | with the ground strip | without |", "|---|---|---|"]
    for k, label in (("P-VSS", "rail to VSS (the strip)"), ("P-sub", "rail to substrate"),
                     ("P-gnd", "rail to all AC ground"), ("P-N", "between the rails")):
        lines.append(f"| {label} | {ex['gnd']['C_per_um'][k] * af:.1f} | {ex['nognd']['C_per_um'][k] * af:.1f} |")
    lines += [f"| R per rail (the kit's TopMetal2 sheet resistance over W) | {ex['gnd']['R_per_um'] * 1e3:.2f} | "
              f"{ex['nognd']['R_per_um'] * 1e3:.2f} |",
              f"| each end's via stack, ohm (the kit's per-via R) | {ex['gnd']['R_via_end']['L_P']:.2f} | "
              f"{ex['nognd']['R_via_end']['L_P']:.2f} |", "",
              "DRC (the kit's deck, --no_density): " + ", ".join(f"{k} {d['errors']}" for v in ex.values()
                                                                for k, d in v["drc"].items()) + " errors.", "",
              f"Each is modelled as an RC ladder of {r['section_um']:g} um sections from these values "
              "(interconnect.ladder): a series R per rail, C to ground per rail and C between the rails per section,",
              "the end stacks' R and C at the pins. Magic's resistance extraction crashes on these nets, so R is the",
              "kit's sheet and via resistance.", "",
              f"## A slice driving a slice {r['link_um']:g} um away", "",
              f"The extracted {ic.DRIVER} drives the ladder, the extracted {ic.RECEIVER} receives it, PRBS7 at "
              f"{r['rate_gbps']:g} Gbit/s (the demonstrator's highest full rate); 'none' joins them directly.", "",
              "| corner | line | delay ps | far-end rise 20-80 ps | far-end eye | receiver bit errors |",
              "|---|---|---|---|---|---|"]
    for corner, sims in r["sims"].items():
        for var, m in sims.items():
            lines.append(f"| {corner} | {var} | {m['delay_ps']:.1f} | {m['rise_ps']:.1f} | {m['eye_frac']:.2f} | "
                         f"{m['rcv_bit_errors']}/{m['bits_checked']} |")
    lines += ["", "What it shows: on this stack the strip changes the total capacitance by a few per cent and the",
              "delay by about as much; what it changes is where the rail's field ends, on VSS metal instead of the",
              "substrate (a defined, quiet return path beside the analog front end). An RC ladder has no inductance:",
              "it shows the line's delay and the charge it takes, not the reflections the paper's matching removes,",
              "which at 1.6-1.9 kohm sources and a few Gbit/s are far below the RC time constants here.", "",
              "Where the pair would go: a CML link longer than the recomputed "
              f"{tw['solved']:.0f} um. The demonstrator has none (its slices abut, joined over the cells, the whole "
              f"row {read_json(cell_dir(DEMO) / 'layout.json')['width']:.0f} um long); the block's longest CML net is "
              + (("shorter" if read_json(BUILD / "block" / "block.json")["cml_net_hpwl_max_um"] < tw["solved"]
                  else "LONGER") + " than that (the half perimeter of its pins, in build/block/block.json)"
                 if (BUILD / "block" / "block.json").exists() else "not known (block not run)")
              + ". So neither needs it; the bench above is where it is used."]
    return "\n".join(lines) + "\n"


def block_md() -> str:
    """reports/block.md from build/block/block.json (block.py)."""
    r = read_json(BUILD / "block" / "block.json")
    slices = {m: n for m, n in r["masters"].items() if m in CELLS}
    missing = [c for c in CELLS if CELLS[c] != "demo" and c not in slices]
    lines = ["# The slices in a real block (zr_block)", "",
             "flow/zr_block.v placed and routed by OpenROAD-flow-scripts' ihp-sg13g2 platform (flow/config.mk),",
             "then signed off by the kit's own decks (zeroripple.block; `make block`). Nothing of the run is",
             "committed; it is rebuilt in build/block/ by every CI run.", "",
             f"- library slices in the block: {len(slices)} kinds, {sum(slices.values())} instances"
             + (f"; not used: {', '.join(missing)}" if missing else " (every row slice of the library)"),
             "- kit cells beside them: the flops, buffer and clock of flow/zr_block.v, the clock tree and the fill",
             f"- CML nets: {r['cml_nets']}, of them joined to anything but slices or not dont_touch: {r['cml_nets_bad']}",
             f"- slices placed on rows whose rails match their own: {r['slices_placed'] - r['slice_rail_mismatch']} "
             f"of {r['slices_placed']}",
             f"- the flow's final power-grid check (6_report): {'every VDD/VSS shape connected' if r['power_connected'] else 'FAILED'}; "
             f"every instance's supply pin on VDD/VSS: {'yes' if r['supply_pins_ok'] else 'NO'}",
             f"- the kit's run_drc.py --no_density on 6_final.gds: {r['drc']['errors']} errors "
             + (str(r['drc']['by_rule']) if r['drc']['errors'] else ""),
             f"- the kit's run_lvs.py (deep), 6_final.gds against write_cdl's netlist with the kit CDL and the "
             f"hand CDL: {'match' if r['lvs']['clean'] else 'MISMATCH ' + json.dumps(r['lvs'])}", "",
             "", "## Timed at every corner (flow/constraints.toml, flow/corners.tcl, flow/scripts/signoff_sta.tcl)", "",
             "The routed block, OpenRCX with the platform's rules scaled by each corner's resistance and",
             "capacitance factors (the kit's Magic corner variants over the nominal), the corner's Liberty",
             "files, the spec's SDC and derates. Slack in ns; the last two columns count the pins over",
             "their Liberty max_transition and max_capacitance.", "",
             "| corner | setup WNS | hold WNS | max_transition violations | max_capacitance violations |",
             "|---|---|---|---|---|"] + [
             f"| {k} | {v['setup_wns_ns']:.3f} | {v['hold_wns_ns']:.3f} | {v['max_slew_violations']} | "
             f"{v['max_cap_violations']} |" for k, v in ((k, r["signoff"][k]) for k in kit.CORNERS)] + ["",
             "Wall times of each step are in build/block/block.json (machine-dependent; the 2-core CI run's",
             "total is in reports/ci_time.md).", "", "Slices used:", ""] + [f"- {m}: {n}" for m, n in sorted(slices.items())]
    return "\n".join(lines) + "\n"


def demo_md() -> list[str]:
    """The demonstrator's measured table (demo_bench.py), typ and slow."""
    from . import demo_bench
    out = ["## Measured (extracted row, two independent half-rate PRBS7 streams, 20 fF per output rail)", "",
           f"A full rate passes with zero bit errors and an eye above {demo_bench.EYE_MIN:.0%} of the one-zero "
           "distance; the maximum is the highest rate below which every swept rate passes. IDD is the "
           "whole row's (bias slice included; the reference current comes from the bench).", "",
           "| corner | full rate Gbit/s | errors | eye | settled swing mV | CLK to Z ps | IDD mean uA | IDD p-p uA | "
           "IDD p-p/mean |", "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS_TABLE:
        d = _demo(corner)
        for rate, m in d["rates"].items():
            out.append(f"| {corner} | {rate} | {m['bit_errors']}/{m['bits_checked']} | {m['eye_frac']:.2f} | "
                       f"{m['swing_settled'] * 1e3:.0f} | {m['clk_to_z_ps']:.0f} | {m['idd_mean'] * 1e6:.0f} | "
                       f"{m['idd_pp'] * 1e6:.1f} | {m['ripple']:.3f} |")
    out += [""] + [f"- maximum full rate at {k}: {_demo(k)['max_rate_gbps']:g} Gbit/s" for k in CORNERS_TABLE]
    return out


def _dc_md(cell: str) -> list[str]:
    """The stated DC test of a slice without logic, per corner."""
    if CELLS[cell] == "demo":
        return demo_md()
    if CELLS[cell] == "term":
        out = ["## Stated DC test (dc.py: 1 mA forced into each pin of the extracted slice)", "",
               "| corner | resistor corner | R(A_P) ohm | R(A_N) ohm |", "|---|---|---|---|"]
        for corner in kit.CORNERS:
            r = _dc(corner, cell)
            out.append(f"| {corner} | {r['res_corner']} | {r['r_ohm']['A_P']:.2f} | {r['r_ohm']['A_N']:.2f} |")
        return out
    if CELLS[cell] == "decap":
        out = ["## Stated DC/AC test (dc.py: the extracted slice between VDD and VSS)", "",
               "| corner | C at 10 MHz fF | C at 1 GHz fF | leakage nA |", "|---|---|---|---|"]
        for corner in kit.CORNERS:
            r = _dc(corner, cell)
            out.append(f"| {corner} | {r['c_f'] * 1e15:.0f} | {r['c_hi_f'] * 1e15:.0f} | {r['leak_a'] * 1e9:.1f} |")
        return out
    if CELLS[cell] == "cml2cmos":
        out = ["## Measured (extracted slice, PRBS7 at 1 Gbit/s, loaded by the kit's sg13g2_buf_1)", "",
               "| corner | Z high / low V | Z delay rise / fall ps | worst ps | buf_1 out delay ps | "
               "errors Z / buf_1 | IDD uA |", "|---|---|---|---|---|---|---|"]
        for corner in kit.CORNERS:
            r = _dc(corner, cell)
            out.append(f"| {corner} | {r['z_high']:.3f} / {r['z_low']:.3f} | {r['z_delay_rise_ps']:.0f} / "
                       f"{r['z_delay_fall_ps']:.0f} | {r['z_delay_max_ps']:.0f} | {r['buf_delay_ps']:.0f} | "
                       f"{r['z_bit_errors']} / {r['buf_bit_errors']} of {r['bits_checked']} | {r['idd_mean_ua']:.1f} |")
        return out
    if CELLS[cell] != "mirror":
        return []
    from . import bias
    lines = ["## Stated DC test (bias.py: extracted mirror driving an extracted cml_buf_x1)", "",
             f"Pass: V(VBIAS) within {bias.VOLT_TOL * 1e3:.0f} mV of V(IREF) and the buffer's tail current "
             f"between {bias.CURRENT_BAND[0]:.2f} and {bias.CURRENT_BAND[1]:.2f} x the reference.", "",
             "| corner | I_ref uA | V(IREF) V | V(VBIAS) V | tail uA | tail / ref | pass |",
             "|---|---|---|---|---|---|---|"]
    for corner in kit.CORNERS:
        r = _dc(corner, cell)
        lines.append(f"| {corner} | {r['i_ref'] * 1e6:.0f} | {r['v_iref']:.4f} | {r['v_vbias']:.4f} | "
                     f"{r['i_tail'] * 1e6:.1f} | {r['ratio']:.3f} | {'yes' if r['ok'] else 'no'} |")
    return lines


def _arc_delay(topo: str, m: dict) -> float:
    """The delay of the cell's arcs [ps]: data to output for combinational cells; for the
    latch and the flip-flop, clock to Q (the output moves when CLK rises, bench.clock_rise
    of a bit after the data edge)."""
    if topo in ("latch", "dff"):
        from . import bench
        return m["delay_ps"] - bench.clock_rise(topo) * 1000.0 / m["rate_gbps"]
    return m["delay_ps"]


def max_capacitance_pf(cell: str, corner: str) -> float:
    """The max_capacitance of a cell's measured outputs [pF] (flow/constraints.toml): the heaviest
    load its tables were characterized at, the bench load times max_capacitance_of_bench_load
    (which must be the top of library.LOAD_STEPS); cml2cmos's scalar arcs: the one load its own
    bench drives (cml2cmos_bench.load_cap_pf)."""
    from . import bench, constraints
    from .library import LOAD_STEPS
    k = constraints.load()["liberty"]["max_capacitance_of_bench_load"]
    if abs(k - max(LOAD_STEPS)) > 1e-9:
        raise constraints.SpecError(f"flow/constraints.toml: max_capacitance_of_bench_load {k:g} is not the top of "
                                    f"library.LOAD_STEPS {max(LOAD_STEPS):g}: make them agree")
    if CELLS[cell] == "cml2cmos":          # its own bench (cml2cmos_bench), not the CML load index
        from . import cml2cmos_bench
        return round(cml2cmos_bench.load_cap_pf(corner), 5)
    return round(bench.cell_load(cell) * k * 1e12, 5)


def load_points(cell: str, corner: str, topo: str, m: dict) -> list[tuple[float, float, float]]:
    """The Liberty table of one cell at one corner: (load pF, arc delay ps, transition ps) at
    each load it was characterized at (stage_char); a load whose bench failed stops the views."""
    from .measure import bench_failure
    pts = []
    for k, v in m["loads"].items():
        why = bench_failure(v)
        if why:
            raise FlowError(f"{cell} at {corner}, {k} fF: the bench failed ({why}); its delay cannot go "
                            f"into the Liberty: fix the cell or its bench, then make char")
        pts.append((float(k) * 1e-3, _arc_delay(topo, dict(v, rate_gbps=m["rate_gbps"])), v["slew_ps"]))
    return sorted(pts)


def stage_views(check_only: bool = False, root: Path | None = None) -> list[Path]:
    """Write (or, with check_only, compare) LEF, Verilog, Liberty, tables from build/ results.
    root: where the committed views live (the repository; a copy in tests)."""
    from . import bench, constraints, library, tables, targets, views
    written: dict[Path, str] = {}
    cells_lib = {c: [] for c in CORNERS_ALL}
    macros = []
    for cell, topo in CELLS.items():
        lay = read_json(cell_dir(cell) / "layout.json")
        if topo != "demo":   # the library LEF holds the row slices (the demonstrator is a block)
            macros.append(views.lef_macro(gds_path(cell), cell, topo, pnr=True))
        written[REPO / "cells" / cell / f"{cell}.lef"] = views.lef(gds_path(cell), cell, topo)
        if topo in SUPPORT:
            if topo != "demo":     # a row cell without a measured arc: in the Liberty all the same
                for corner in CORNERS_ALL:
                    cells_lib[corner].append(dict(name=cell, topology=topo, area=lay["area"], support=True,
                                                  arcs=_support_arcs(cell, corner),
                                                  max_cap_pf=max_capacitance_pf(cell, corner)))
            if topo != "tap":      # no logic, but a module for the block netlists
                ports = bench.parse_subckt(cdl_path(cell), cell)[0]
                d = {}
                if topo == "demo":   # the demonstrator's clock-to-Z, extracted, at typ
                    dz = _demo("typ")["rates"][f"{DEMO_TABLE_RATE:g}"]["clk_to_z_ps"]
                    d = {arc: (dz, dz) for arc in views.PINS[topo]["arcs"]}
                written[REPO / "cells" / cell / f"{cell}.v"] = views.verilog(cell, topo, ports, d)
            continue
        ports = bench.parse_subckt(cdl_path(cell), cell)[0]
        typ = _char("typ", cell)
        d = _arc_delay(topo, typ)
        delays = {arc: (d, d) for arc in views.PINS[topo]["arcs"]}
        checks = _timing("typ", cell) if cell in CLOCKED else None
        written[REPO / "cells" / cell / f"{cell}.v"] = views.verilog(cell, topo, ports, delays, checks)
        for corner in CORNERS_ALL:
            m = _char(corner, cell)
            cells_lib[corner].append(dict(name=cell, topology=topo, area=lay["area"],
                                          loads=load_points(cell, corner, topo, m),
                                          max_cap_pf=max_capacitance_pf(cell, corner),
                                          cin_f=m["cin_f"], idd_mean=m["idd_mean"],
                                          checks=_timing(corner, cell) if cell in CLOCKED else None))
    for corner in CORNERS_ALL:
        written[REPO / "lib" / f"zeroripple_{corner}.lib"] = views.liberty(corner, cells_lib[corner])
    written[REPO / "lib" / "zeroripple.lef"] = views.LEF_HEAD + "\n".join(macros) + "\nEND LIBRARY\n"
    rows = tables.rows(CELLS, LOGIC, CORNERS_ALL, _char, _sweep, lambda c: read_json(cell_dir(c) / "layout.json"),
                       library.SPECS, _arc_delay, lambda k, c: _timing(k, c) if c in CLOCKED else None)
    written[REPO / "reports" / "characterization.csv"] = tables.csv_text(rows)
    for cell in CELLS:
        written[REPO / "cells" / cell / f"{cell}.md"] = tables.cell_md(cell, CELLS[cell], rows,
                                                                     read_json(cell_dir(cell) / "layout.json"),
                                                                     library.SPECS.get(cell),
                                                                     _extra_md(cell) + _dc_md(cell))
    written[REPO / "reports" / "headroom.md"] = headroom_md()
    written[REPO / "reports" / "idd_vs_kit.md"] = kit_md()
    if (BUILD / "link" / "link.json").exists():
        written[REPO / "reports" / "interconnect.md"] = link_md()
    if (BUILD / "block" / "block.json").exists():
        written[REPO / "reports" / "block.md"] = block_md()
    try:
        written[REPO / "reports" / "unmet.md"] = targets.unmet_md(targets.evaluate())
    except targets.TargetError as e:
        # `make lib` writes the views once before the block (which reads them) and once after:
        # the first pass cannot compare the block's rows yet; a check must
        if check_only:
            raise FlowError(f"the target list cannot be compared with this build: {e}") from None
        print(f"[views] reports/unmet.md left as it is: {e}")
    written[constraints.SDC] = constraints.sdc_text()
    written[constraints.CORNERS_TCL] = constraints.corners_tcl()
    written[REPO / "reports" / "demonstrator.md"] = "\n".join(
        ["# The 2:1 MUX demonstrator (cml_mux21_demo)", "", tables.SUPPORT_TEXT["demo"], ""] + demo_md()) + "\n"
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


# ------------------------------------------------------------------------------ abutment array
def stage_array() -> dict:
    """Every slice abutted in N and FS rows between tap slices, and DRC'd as one top cell."""
    from . import array
    gds = array.build(BUILD / "array" / "array.gds", {c: gds_path(c) for c in CELLS})
    from . import drc
    r = drc.run(gds, array.TOP, BUILD / "array" / "drc")
    _write_json(BUILD / "array" / "drc.json", r)
    return r


def stage_kit_array() -> dict:
    """Every slice between the kit's own cells (beside, above and below, as the kit's flow
    places them), DRC'd as one top cell."""
    from . import array, drc, kitcells
    gds = array.build_kit_neighbours(BUILD / "kit_array" / "kit_array.gds", {c: gds_path(c) for c in CELLS},
                                     kitcells.kit_gds())
    r = drc.run(gds, array.KIT_TOP, BUILD / "kit_array" / "drc")
    _write_json(BUILD / "kit_array" / "drc.json", r)
    return r


# ------------------------------------------------------------------------------ CLI
USAGE = ("usage: python -m zeroripple STAGE [ARG]\n"
         "  gds|drc|lvs|pex CELL            one cell: layout, the kit's DRC, the kit's LVS, Magic extraction\n"
         "  char|sweep|timing|dc|kit CORNER  benches at one corner (typ, slow, fast)\n"
         "  demo CORNER                     the 2:1 MUX demonstrator\n"
         "  array | kit_array               the abutment arrays, DRC\n"
         "  block                           the test block through ORFS, DRC, LVS, timed at every corner\n"
         "  link                            Phase 2: the TopMetal2 pair\n"
         "  resim                           one arc a cell against the committed Liberty\n"
         "  views [--check]                 write (or compare) the committed views\n"
         "  unmet                           the target rows the build does not meet\n"
         "  release                         tag a release; refused while a target row is not met")


def main(argv=None) -> int:
    import time
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] in ("-h", "--help", "help"):
        print(USAGE)
        return 0 if argv else 2
    t0 = time.monotonic()
    rc = _main(argv)
    print(f"[{argv[0]}] {' '.join(argv[1:])}{' ' if argv[1:] else ''}ended in {time.monotonic() - t0:.1f} s"
          + ("" if rc == 0 else f" (exit {rc})"))
    return rc


def _main(argv: list[str]) -> int:
    from . import constraints, targets
    st, args = argv[0], argv[1:]
    try:
        if st in ("gds", "drc", "lvs", "pex"):
            cell = _cell(args[0]) if args else None
            if cell is None:
                raise FlowError(f"{st} needs a cell: one of {', '.join(CELLS)}")
            if st == "gds":
                print(f"[gds] {cell}: {stage_gds(cell)}")
            elif st == "drc":
                r = stage_drc(cell)
                print(f"[drc] {cell}: {r['errors']} errors {r['by_rule'] or ''}")
                return 1 if r["errors"] else 0
            elif st == "lvs":
                r = stage_lvs(cell)
                print(f"[lvs] {cell}: {'match' if r['clean'] else 'MISMATCH ' + json.dumps(r)}")
                return 0 if r["clean"] else 1
            else:
                print(f"[pex] {cell}: {stage_pex(cell)}")
        elif st == "dc":
            corner = args[0] if args else "typ"
            if corner not in kit.CORNERS:
                raise FlowError(f"unknown corner '{corner}': one of {', '.join(kit.CORNERS)}")
            for c, m in stage_dc(corner).items():
                print(f"[dc] {c} {corner}: " + ("" if "ok" not in m else "ok " if m["ok"] else "FAIL ") +
                      ", ".join(f"{k} {v:.4g}" for k, v in m.items() if isinstance(v, float)))
                if not m.get("ok", True):
                    return 1
        elif st == "demo":
            corner = args[0] if args else "typ"
            if corner not in kit.CORNERS:
                raise FlowError(f"unknown corner '{corner}': one of {', '.join(kit.CORNERS)}")
            r = stage_demo(corner)
            for rate, m in r["rates"].items():
                print(f"[demo] {corner} {rate} Gbit/s: errors {m['bit_errors']}/{m['bits_checked']}, "
                      f"eye {m['eye_frac']:.2f}, swing {m['swing_settled'] * 1e3:.0f} mV, IDD p-p/mean {m['ripple']:.3f}")
            print(f"[demo] {corner}: max full rate {r['max_rate_gbps']:g} Gbit/s")
            if not r["max_rate_gbps"]:
                return 1
        elif st == "kit":
            from . import kitcells
            corner = args[0] if args else "typ"
            if corner not in kit.CORNERS:
                raise FlowError(f"unknown corner '{corner}': one of {', '.join(kit.CORNERS)}")
            for c, d in kitcells.run_corner(corner).items():
                print(f"[kit] {c} {corner}: max {d['max_rate_gbps']:g} Gbit/s, p-p/mean " +
                      ", ".join(f"{r} G {v['ripple']:.2f}" for r, v in d["rates"].items()))
        elif st in ("char", "sweep", "timing"):
            corner = args[0] if args else "typ"
            if corner not in kit.CORNERS:
                raise FlowError(f"unknown corner '{corner}': one of {', '.join(kit.CORNERS)}")
            if st == "char":
                res = stage_char(corner)
                for c, m in res.items():
                    print(f"[char] {c} {corner}: swing {m['swing_settled']*1e3:.0f} mV, delay {m['delay_ps']:.1f} ps, "
                          f"errors {m['bit_errors']}/{m['bits_checked']}, eye {m['eye_frac']:.2f}, ripple {m['ripple']:.3f}")
            elif st == "timing":
                for c, m in stage_timing(corner).items():
                    print(f"[timing] {c} {corner}: set-up {m['setup_ps']:.0f} ps, hold {m['hold_ps']:.0f} ps"
                          + (f", divide-by-2 up to {m['max_toggle_ghz']:g} GHz" if "max_toggle_ghz" in m else ""))
            else:
                res = stage_sweep(corner)
                for c, m in res.items():
                    print(f"[sweep] {c} {corner}: max {m['max_rate_gbps']} Gbit/s")
        elif st == "views":
            ps = stage_views(check_only="--check" in args)
            print(f"[views] {'checked' if '--check' in args else 'wrote'} {len(ps)} files")
        elif st == "block":
            from . import block
            try:
                r = block.run()
            except block.BlockError as e:
                raise FlowError(str(e))
            print(f"[block] {sum(r['masters'].values())} instances, DRC {r['drc']['errors']} errors "
                  f"{r['drc']['by_rule'] or ''}, LVS {'match' if r['lvs']['clean'] else 'MISMATCH'}, "
                  f"CML nets {r['cml_nets']} ({r['cml_nets_bad']} touched), rail mismatches "
                  f"{r['slice_rail_mismatch']}, power {'connected' if r['power_connected'] else 'NOT connected'}")
            return 0 if r["ok"] else 1
        elif st == "link":
            from . import interconnect
            rate = _demo("typ")["max_rate_gbps"]      # the demonstrator's highest full rate
            r = interconnect.run(rate)
            ex = r["extraction"]
            for var, v in ex.items():
                print(f"[link] {var}: DRC " + ", ".join(f"{k} {d['errors']}" for k, d in v["drc"].items())
                      + f"; C to ground {v['C_per_um']['P-gnd'] * 1e18:.1f} aF/um, between the rails "
                      f"{v['C_per_um']['P-N'] * 1e18:.1f} aF/um, R {v['R_per_um'] * 1e3:.2f} mohm/um")
            for corner, sims in r["sims"].items():
                for var, m in sims.items():
                    print(f"[link] {corner} {var}: delay {m['delay_ps']:.1f} ps, rise {m['rise_ps']:.1f} ps, "
                          f"eye {m['eye_frac']:.2f}, errors {m['rcv_bit_errors']}")
            print(f"[link] one-tenth wavelength at 40 GHz: {r['stack']['tenth_wavelength_um']['solved']:.0f} um")
            if any(d["errors"] for v in ex.values() for d in v["drc"].values()):
                return 1
        elif st == "resim":
            from . import resim
            res = resim.run(LOGIC, lambda c: netlist_for(c, "pex"), char_rate, _fresh(BUILD / "resim"))
            bad = resim.failures((REPO / "lib" / f"zeroripple_{resim.CORNER}.lib").read_text(), res,
                                 lambda c: CELLS[c], _arc_delay)
            for c, m in res.items():
                print(f"[resim] {c}: {m['delay_ps']:.1f} ps ({m['bit_errors']} bit errors)")
            if bad:
                print("[resim] off the Liberty: " + "; ".join(bad))
                return 1
        elif st == "kit_array":
            r = stage_kit_array()
            print(f"[kit_array] DRC {r['errors']} errors {r['by_rule'] or ''}")
            return 1 if r["errors"] else 0
        elif st == "array":
            r = stage_array()
            print(f"[array] DRC {r['errors']} errors {r['by_rule'] or ''}")
            return 1 if r["errors"] else 0
        elif st == "unmet":
            try:
                rows = targets.evaluate()
            except targets.TargetError as e:
                # a run that stopped before its results: the committed list, said as such
                print(f"unmet: cannot compare the targets with this build ({e}); the committed list "
                      f"{targets.UNMET.relative_to(REPO)}:")
                print(targets.UNMET.read_text().rstrip() if targets.UNMET.exists() else "(missing)")
                return 0
            print("\n".join(targets.unmet_lines(rows)))
        elif st == "release":
            v = targets.release(REPO, version=args[0] if args else None)
            print(f"[release] tagged v{v}")
        else:
            raise FlowError(f"unknown stage '{st}'\n{USAGE}")
    except (FlowError, SliceError, kit.KitError, TimingError, targets.TargetError, targets.ReleaseError,
            constraints.SpecError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0
