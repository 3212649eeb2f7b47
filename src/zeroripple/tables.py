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

COLUMNS = ["cell", "corner", "vdd_v", "temp_c", "rate_gbps", "swing_mv", "swing_spec_mv", "swing_diff_pp_mv",
           "i_tail_ua", "delay_ps", "slew_ps", "max_rate_gbps", "max_toggle_ghz", "idd_mean_ua",
           "idd_pp_ua", "idd_ripple", "iss_ripple", "power_uw", "bit_errors", "bits_checked", "eye_frac", "area_um2",
           "setup_ps", "hold_ps", "netlist"]


def _r(v, n=1):
    return f"{v:.{n}f}"


def rows(logic: list, corners, char, sweep, layout, delay, timing) -> list[dict]:
    """logic: the records of the characterised cells; char/sweep(corner, record): their results;
    layout(record): its layout.json; delay(topology, result): the cell's arc delay (clock to Q
    for the latch and dff); timing(corner, record): set-up/hold (and the dff's divide-by-2
    toggle), None for other cells."""
    out = []
    for rec in logic:
        cell = rec.name
        lay = layout(rec)
        for corner in corners:
            m = char(corner, rec)
            sw = sweep(corner, rec)
            c = kit.CORNERS[corner]
            mr = sw["max_rate_gbps"] if sw else None
            tm = timing(corner, rec)
            toggle = tm["max_toggle_ghz"] if tm and "max_toggle_ghz" in tm else (mr / 2 if mr is not None else None)
            out.append({
                "cell": cell, "corner": corner, "vdd_v": _r(c["vdd"], 2), "temp_c": _r(c["temp"], 0),
                "rate_gbps": _r(m["rate_gbps"], 2), "swing_mv": _r(m["swing_settled"] * 1e3, 0),
                "swing_spec_mv": _r(rec.spec.swing * 1e3, 0),
                "swing_diff_pp_mv": _r(m["swing_diff_pp"] * 1e3, 0), "i_tail_ua": _r(m["i_tail"] * 1e6, 1),
                "delay_ps": _r(delay(rec.topology, m), 1), "slew_ps": _r(m["slew_ps"], 1),
                "max_rate_gbps": _r(mr, 1) if mr is not None else "",
                "max_toggle_ghz": _r(toggle, 2) if toggle is not None else "",
                "idd_mean_ua": _r(m["idd_mean"] * 1e6, 1), "idd_pp_ua": _r(m["idd_pp"] * 1e6, 2),
                "idd_ripple": _r(m["ripple"], 3), "iss_ripple": _r(m["iss_ripple"], 3), "power_uw": _r(m["idd_mean"] * c["vdd"] * 1e6, 1),
                "bit_errors": str(m["bit_errors"]), "bits_checked": str(m["bits_checked"]),
                "eye_frac": _r(m["eye_frac"], 2), "area_um2": _r(lay["area"], 2),
                "setup_ps": _r(tm["setup_ps"], 0) if tm else "", "hold_ps": _r(tm["hold_ps"], 0) if tm else "",
                "netlist": "magic-cc",
            })
    return out


def csv_text(rs: list[dict]) -> str:
    buf = io.StringIO()
    w = csv.DictWriter(buf, fieldnames=COLUMNS, lineterminator="\n")
    w.writeheader()
    for r in rs:
        w.writerow(r)
    return buf.getvalue()


def cell_md(rec, rs: list[dict], lay: dict, extra=()) -> str:
    """cells/<cell>/<cell>.md: the slice, its spec and sizing, its measured table, its stated
    test (extra), the paper's figures beside it."""
    cell, topo, spec = rec.name, rec.topology, rec.spec
    lines = [f"# {cell}", ""]
    lines.append(f"Slice {lay['width']:.2f} x {lay['height']:.2f} um ({lay['area']:.2f} um2). "
                 f"Views beside this file: {cell}.cdl (hand), {cell}.lef, {cell}.v.")
    lines.append("")
    if rec.kind != "logic":
        lines += [rec.summary, ""] + list(extra) + [""]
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
              "| corner | rate Gbit/s | swing mV | I_tail uA | " + ("clock-to-Q ps" if topo.clocked else "delay ps")
              + " | 20-80 ps | max rate Gbit/s | "
              "IDD mean uA | IDD p-p uA | IDD p-p/mean | ground current p-p/mean | eye | errors |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rs:
        if r["cell"] != cell:
            continue
        lines.append(f"| {r['corner']} ({r['vdd_v']} V, {r['temp_c']} C) | {r['rate_gbps']} | {r['swing_mv']} | "
                     f"{r['i_tail_ua']} | {r['delay_ps']} | {r['slew_ps']} | {r['max_rate_gbps'] or '-'} | "
                     f"{r['idd_mean_ua']} | {r['idd_pp_ua']} | {r['idd_ripple']} | {r['iss_ripple']} | {r['eye_frac']} | "
                     f"{r['bit_errors']}/{r['bits_checked']} |")
    if any(r["setup_ps"] for r in rs if r["cell"] == cell):
        edge = topo.check_edge[1]
        toggles = topo.state[0] == "ff"          # the flip-flop's divide-by-2 (timing.toggle)
        lines += ["", f"## Set-up and hold (to CLK's {edge} edge; timing.py)", "",
                  "| corner | set-up ps | hold ps | " + ("divide-by-2 max clock GHz |" if toggles else "") ,
                  "|---|---|---|" + ("---|" if toggles else "")]
        for r in rs:
            if r["cell"] == cell:
                lines.append(f"| {r['corner']} | {r['setup_ps']} | {r['hold_ps']} | "
                             + (f"{r['max_toggle_ghz']} |" if toggles else ""))
    if extra:
        lines += [""] + list(extra)
    lines += ["", "## The paper beside us (another process; compared only)", ""]
    lines += [f"- {k.replace('_', ' ')}: {v}" for k, v in PAPER.items()
              if (k != "peaking" or topo is T.SF_CP) and (k != "selector_rate" or topo is T.SEL2)]
    lines.append("")
    return "\n".join(lines)
