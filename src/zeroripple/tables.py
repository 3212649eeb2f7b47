"""Liberty-free table writer: one row per cell and corner (reports/characterization.csv) and a
short markdown story per cell (cells/<cell>/<cell>.md), from the extracted-netlist results.

The paper's figures (refs/000: 80-Gbit/s InP HEMT SCFL MUX) sit beside ours where the paper
states one; they come from another process and are compared, never used as pass marks."""
from __future__ import annotations

import csv
import io

from . import kit
from . import topology as T

PAPER = {
    "device": "20-um FETs, 130-ohm loads (InAlAs/InGaAs/InP HEMT SCFL)",
    "selector_rate": "80 Gbit/s measured (selector core > 75 Gbit/s simulated)",
    "output_swing": "1100 mVpp at 60 Gbit/s (MUX output)",
    "rise_fall": "about 9 ps 20-80 % at 80 Gbit/s (instrument-limited)",
    "peaking": "about 15 % speed gain from capacitive peaking",
}

KINDS = ("data", "select", "clock")        # arcs.input_kind: the input's role
EDGES = ("rise", "fall")
COLUMNS = (["cell", "corner", "vdd_v", "temp_c", "rate_gbps", "swing_mv", "swing_spec_mv", "swing_diff_pp_mv",
            "i_tail_ua"]
           + [f"{q}_{k}_{e}_ps" for k in KINDS for q in ("delay", "slew") for e in EDGES]
           + ["max_rate_gbps", "max_toggle_ghz", "idd_mean_ua", "idd_pp_ua", "idd_ripple", "iss_ripple", "power_uw",
              "bit_errors", "bits_checked", "eye_frac", "area_um2"]
           + [f"{k}_{e}_ps" for k in ("setup", "hold") for e in EDGES] + ["netlist"])


def _r(v, n=1):
    return f"{v:.{n}f}"


def kind_edges(m: dict, point=None) -> dict:
    """{(kind, 'delay'|'slew', edge): ps}: the worst (largest) of a cell's arcs of each kind at
    one table point (arcs.nominal_point: a 20 ps input transition at the bench load), per output
    edge."""
    from .arcs import arc_delays
    out = {}
    for a in arc_delays(m, point):
        for e in EDGES:
            for q, key in (("delay", e), ("slew", f"{e}_tr")):
                k = (a["kind"], q, e)
                out[k] = max(out.get(k, float("-inf")), a[key])
    return out


def rows(logic: list, corners, char, sweep, layout, arcs, timing) -> list[dict]:
    """logic: the records of the characterised cells; char/sweep/arcs(corner, record): their
    results; layout(record): its layout.json; timing(corner, record): set-up/hold (and the dff's
    divide-by-2 toggle), None for other cells."""
    out = []
    for rec in logic:
        cell = rec.name
        lay = layout(rec)
        for corner in corners:
            m = char(corner, rec)
            ke = kind_edges(arcs(corner, rec))
            sw = sweep(corner, rec)
            c = kit.CORNERS[corner]
            mr = sw["max_rate_gbps"] if sw else None
            tm = timing(corner, rec)
            toggle = tm["max_toggle_ghz"] if tm and "max_toggle_ghz" in tm else (mr / 2 if mr is not None else None)
            row = {
                "cell": cell, "corner": corner, "vdd_v": _r(c["vdd"], 2), "temp_c": _r(c["temp"], 0),
                "rate_gbps": _r(m["rate_gbps"], 2), "swing_mv": _r(m["swing_settled"] * 1e3, 0),
                "swing_spec_mv": _r(rec.spec.swing * 1e3, 0),
                "swing_diff_pp_mv": _r(m["swing_diff_pp"] * 1e3, 0), "i_tail_ua": _r(m["i_tail"] * 1e6, 1),
                "max_rate_gbps": _r(mr, 1) if mr is not None else "",
                "max_toggle_ghz": _r(toggle, 2) if toggle is not None else "",
                "idd_mean_ua": _r(m["idd_mean"] * 1e6, 1), "idd_pp_ua": _r(m["idd_pp"] * 1e6, 2),
                "idd_ripple": _r(m["ripple"], 3), "iss_ripple": _r(m["iss_ripple"], 3), "power_uw": _r(m["idd_mean"] * c["vdd"] * 1e6, 1),
                "bit_errors": str(m["bit_errors"]), "bits_checked": str(m["bits_checked"]),
                "eye_frac": _r(m["eye_frac"], 2), "area_um2": _r(lay["area"], 2),
                "netlist": "magic-cc",
            }
            for k in KINDS:
                for q in ("delay", "slew"):
                    for e in EDGES:
                        v = ke.get((k, q, e))
                        row[f"{q}_{k}_{e}_ps"] = _r(v, 1) if v is not None else ""
            for k in ("setup", "hold"):
                for e in EDGES:
                    row[f"{k}_{e}_ps"] = _r(tm[f"{k}_{e}"][0][0] * 1e12, 0) if tm else ""
            out.append(row)
    return out


def csv_text(rs: list[dict]) -> str:
    buf = io.StringIO()
    w = csv.DictWriter(buf, fieldnames=COLUMNS, lineterminator="\n")
    w.writeheader()
    for r in rs:
        w.writerow(r)
    return buf.getvalue()


def _arcs_md(rec, arcs_of, timing_of) -> list[str]:
    """The page's arc tables: the worst arc of each kind per output edge at the first two input
    transitions of the index (at the bench load), the input pins' capacitances, and the clocked
    cells' set-up, hold per data edge and minimum clock pulses."""
    from .arcs import nominal_point
    ms = {corner: arcs_of(corner) for corner in kit.CORNERS}
    m0 = ms["typ"]
    i0, j0 = nominal_point(m0)
    lines = ["", f"## Arcs (arcs.py: each arc on its own, every rail timed at the middle of its own levels; "
                 f"{m0['loads'][j0] * 1e15:g} fF per output rail)", "",
             "Worst arc of each kind (data: upper-level inputs; select: the lower-level inputs of the "
             "series-gated cells; clock) per output edge; the Liberty holds every arc over "
             f"{len(m0['slews'])} input transitions x {len(m0['loads'])} loads.", "",
             "| corner | arcs | input 20-80 ps | delay rise ps | delay fall ps | transition rise ps | transition fall ps |",
             "|---|---|---|---|---|---|---|"]
    for corner, m in ms.items():
        for i in (0, 1):
            ke = kind_edges(m, (i, j0))
            for k in KINDS:
                if (k, "delay", "rise") not in ke:
                    continue
                v = [ke[(k, q, e)] for q in ("delay", "slew") for e in EDGES]
                lines.append(f"| {corner} | {k} | {m['slews'][i] * 1e12:.0f} | " + " | ".join(f"{x:.1f}" for x in v) + " |")
    pins = list(m0["pins"])
    lines += ["", "Input pin capacitance fF (the pin's own charge over its own step, the others quiet; "
              "rise / fall):", "", "| pin | " + " | ".join(ms) + " |", "|---|" + "---|" * len(ms)]
    for p in pins:
        lines.append(f"| {p} | " + " | ".join(f"{m['pins'][p]['rise'] * 1e15:.1f} / {m['pins'][p]['fall'] * 1e15:.1f}"
                                            for m in ms.values()) + " |")
    lines.append("| VBIAS | " + " | ".join(f"{m['vbias_cap'] * 1e15:.1f}" for m in ms.values()) + " |")
    ts = {corner: timing_of(corner) for corner in kit.CORNERS}
    if ts["typ"]:
        topo = rec.topology
        toggles = topo.state[0] == "ff"          # the flip-flop's divide-by-2 (timing.toggle)
        t0 = ts["typ"]
        lines += ["", f"## Set-up and hold (to CLK's {topo.check_edge[1]} edge; timing.py, docs/setup_hold.md)", "",
                  f"At a {t0['related_index'][0] * 1e12:.0f} ps clock and a {t0['constrained_index'][0] * 1e12:.0f} ps "
                  "data transition; hold: the smallest time D may move after the edge with Q still delivering the "
                  "old value.", "",
                  "| corner | set-up D rise ps | set-up D fall ps | hold D rise ps | hold D fall ps | "
                  "min CLK high ps | min CLK low ps (-: none, a latch keeps its value) |"
                  + (" divide-by-2 max clock GHz |" if toggles else ""),
                  "|---|---|---|---|---|---|---|" + ("---|" if toggles else "")]
        for corner, t in ts.items():
            lines.append(f"| {corner} | " + " | ".join(f"{t[f'{k}_{e}'][0][0] * 1e12:.0f}" for k in ("setup", "hold")
                                                     for e in EDGES)
                         + " | " + " | ".join("-" if t[f"min_pulse_width_{k}"] is None else
                                              f"{t[f'min_pulse_width_{k}'] * 1e12:.0f}" for k in ("high", "low")) + " |"
                         + (f" {t['max_toggle_ghz']:g} |" if toggles else ""))
    return lines


def cell_md(rec, rs: list[dict], lay: dict, extra=(), arcs_of=None, timing_of=None) -> str:
    """cells/<cell>/<cell>.md: the slice, its spec and sizing, its measured table, its arcs
    (arcs_of(corner): its arc results, None for a slice without arcs), its stated test (extra),
    the paper's figures beside it."""
    cell, topo, spec = rec.name, rec.topology, rec.spec
    lines = [f"# {cell}", ""]
    lines.append(f"Slice {lay['width']:.2f} x {lay['height']:.2f} um ({lay['area']:.2f} um2). "
                 f"Views beside this file: {cell}.cdl (hand), {cell}.lef, {cell}.v.")
    lines.append("")
    timing_of = timing_of or (lambda corner: None)
    if rec.kind != "logic":
        lines += [rec.summary, ""] + list(extra)
        if arcs_of:
            lines += _arcs_md(rec, arcs_of, timing_of)
        lines.append("")
        return "\n".join(lines)
    if spec is not None:
        lines += ["## Spec and sizing", "",
                  f"- tail current {spec.i_tail*1e6:.0f} uA (reference), target swing {spec.swing*1e3:.0f} mV "
                  f"single-ended" + ("" if topo.follower else f", load {spec.r_load:.0f} ohm {spec.load}"),
                  f"- pair W/L {spec.pair_w*1e6:g}/{spec.pair_l*1e6:g} um ({spec.pair_nf} fingers), "
                  f"tail W/L {spec.tail_w*1e6:g}/{spec.tail_l*1e6:g} um ({spec.tail_nf} fingers)",
                  f"- supply {spec.vdd:.2f} V nominal; " + ("lower-level inputs (S, B, CLK) "
                  f"{spec.lower_shift*1e3:.0f} mV below the upper-level ones" if spec.lower_shift else
                  f"input {spec.in_shift*1e3:.0f} mV below the CML level VDD - swing/2" if spec.in_shift else
                  "inputs at the CML level VDD - swing/2")]
        if spec.out_shift:
            lines.append(f"- outputs shifted {spec.out_shift*1e3:.0f} mV below VDD by the shift resistor RS "
                         f"({spec.r_shift:.0f} ohm {spec.load}, the whole tail current), the loads hang from VLS")
        if spec.hold_w:
            lines.append(f"- hold pair W/L {spec.hold_w*1e6:g}/{spec.pair_l*1e6:g} um ({spec.hold_nf} fingers)")
        if spec.cap_w:
            lines.append(f"- peaking capacitor W/L {spec.cap_w*1e6:g}/{spec.cap_l*1e6:g} um ({spec.cap_nf} fingers)")
        if topo.follower:
            lines.append("- pair = each follower, tail = each follower's current source (i_tail per side); "
                         "swing is the input's")
        lines.append("")
    lines += [f"## Measured (Magic extraction: substrate and coupling C; ngspice; PRBS7; {rec.bench_load * 1e15:g} fF "
              "per output rail)", "",
              "Each corner runs on the extraction style flow/constraints.toml pairs with it: " +
              ", ".join(f"{k} {c['bench_extraction']}" for k, c in kit.CORNERS.items()) + ".", "",
              "| corner | rate Gbit/s | swing mV | I_tail uA | max rate Gbit/s | "
              "IDD mean uA | IDD p-p uA | IDD p-p/mean | ground current p-p/mean | eye | errors |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rs:
        if r["cell"] != cell:
            continue
        lines.append(f"| {r['corner']} ({r['vdd_v']} V, {r['temp_c']} C) | {r['rate_gbps']} | {r['swing_mv']} | "
                     f"{r['i_tail_ua']} | {r['max_rate_gbps'] or '-'} | "
                     f"{r['idd_mean_ua']} | {r['idd_pp_ua']} | {r['idd_ripple']} | {r['iss_ripple']} | {r['eye_frac']} | "
                     f"{r['bit_errors']}/{r['bits_checked']} |")
    if arcs_of:
        lines += _arcs_md(rec, arcs_of, timing_of)
    if extra:
        lines += [""] + list(extra)
    lines += ["", "## The paper beside us (another process; compared only)", ""]
    lines += [f"- {k.replace('_', ' ')}: {v}" for k, v in PAPER.items()
              if (k != "peaking" or topo is T.SF_CP) and (k != "selector_rate" or topo is T.SEL2)]
    lines.append("")
    return "\n".join(lines)
