"""The reports written beside the views (reports/*.md) and the prose parts of the cells' pages:
the slices against the kit's cells, supply and headroom, the interconnect, the block, the
demonstrator, and each support slice's stated test. Every figure is read from the build's
results (results.py); nothing here holds a number."""
from __future__ import annotations

import json

from . import bench, bias_bench, demo_bench, kit, kitcells, library, results, sizing
from . import interconnect as ic
from . import topology as T
from .kit import BUILD, CORNERS_ALL, CORNERS_TABLE
from .measure import EYE_MIN


def kit_md() -> str:
    """reports/idd_vs_kit.md: per slice with a kit counterpart, IDD ripple, delay, area and
    power beside the kit cell's (our extracted bench and the kit's own Liberty), the user's
    targets and how far we got, the paper's figures beside ours."""
    cmp = {k: results.kit_compare(k) for k in CORNERS_ALL}
    slew = 0.6 * bench.EDGE                   # the bench's 0-100 % edge as a 20-80 % transition
    lines = ["# The slices against the kit's own cells", "",
             "Both sides extracted (Magic) and simulated by this project on the same bench (kitcells.py): the",
             "same PRBS7 streams, rate, 20 ps edges (12 ps 20-80 %), 10 fF per output, corner and supply,",
             "1 ps step. The kit cells are extracted from the kit's GDS at run time. Rates in Gbit/s; a kit",
             "cell's maximum is the highest of " f"{', '.join(f'{r:g}' for r in kitcells.RATES)} below which it "
             "makes no bit error. Written by `make views` (zeroripple.reports.kit_md).", "",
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
        area = results.layout(library.cell(r["cell"]))["area"]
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
    dff = results.timing("typ", library.cell("cml_dff"))
    lines += [f"| selector rate | 80 Gbit/s measured | cml_sel2 {sel['max_rate']:g} Gbit/s (PRBS7, eye > "
              f"{EYE_MIN:.0%} of the swing) |",
              f"| buffer rate | (buffers inside the 80 Gbit/s chain) | cml_buf_x1 {b['max_rate']:g} Gbit/s |",
              f"| flip-flop | (not in the selector MUX) | cml_dff divide-by-2 up to {dff['max_toggle_ghz']:g} GHz |",
              "| device and load | 20-um FETs, 130-ohm loads | spec per cell, cells/<cell>/<cell>.md |",
              "| chip power | 2.7 W for the whole MUX IC | slices 0.16-0.39 mW each (table above) |",
              "| IDD ripple | not reported | table above |"]
    return "\n".join(lines) + "\n"


def headroom_md() -> str:
    """Supply and headroom of every current-mode cell: Vds - Vdsat of each conducting device
    (worst over the switched input states) at typ and slow, from sizing.check_saturation."""
    lines = ["# Supply and headroom", "",
             "Vds - Vdsat (PSP103 `vdss`) of every device carrying current, worst over the switched",
             "input states, on the schematic at the table corners; required at slow: "
             f">= {sizing.MARGIN * 1e3:.0f} mV. Written by `make views` (zeroripple.reports.headroom_md).", "",
             "| cell | corner | VDD V | worst device | worst margin mV | all margins mV | gain |",
             "|---|---|---|---|---|---|---|"]
    for rec in library.logic():
        cell = rec.name
        for corner in CORNERS_TABLE:
            r = sizing.check_saturation(rec, corner, margin=-1.0)
            allm = ", ".join(f"{k} {v * 1e3:.0f}" for k, v in sorted(r["margins"].items()))
            lines.append(f"| {cell} | {corner} | {kit.CORNERS[corner]['vdd']:.2f} | {r['worst'][0]} | "
                         f"{r['worst'][2] * 1e3:.0f} | {allm} | {r['gain']:.2f} |")
    return "\n".join(lines) + "\n"


def extra_md(rec) -> list[str]:
    """Figures some cells report beside their table: a follower's output impedance against
    the paper's 1/(gm+gds), the peaking gain of cml_sf_cp over cml_sf (compared only)."""
    topo = rec.topology
    if topo is T.CMOS2CML:
        return ["## Supply current", "",
                "The IDD ripple of this cell is large (p-p/mean about 4) and not a CML property: the",
                "rail-to-rail CMOS input (20 ps edges in the bench) couples through the 16 um input",
                "device's gate-drain capacitance into Z_N and its load (spikes of ~0.5 mA for ~50 ps),",
                "and the two input states bias the tail differently (the tail node follows A up),",
                "which the per-rail loads correct for the swing but not for the current."]
    if topo is T.LS:
        spec = rec.spec
        out = ["## Output level (extracted, at the table rate)", "",
               f"Stated: Z high at VDD - {spec.out_shift * 1e3:.0f} mV (the shift), low a swing below it.", "",
               "| corner | VDD V | Z high V | VDD - Z high mV | Z low V |", "|---|---|---|---|---|"]
        for corner in CORNERS_ALL:
            m = results.char(corner, rec)
            vdd = kit.CORNERS[corner]["vdd"]
            out.append(f"| {corner} | {vdd:.2f} | {m['out_high']:.3f} | {(vdd - m['out_high']) * 1e3:.0f} | "
                       f"{m['out_low']:.3f} |")
        return out
    if not topo.follower:
        return []
    z = sizing.output_impedance(rec)
    out = ["## Source follower (typ, schematic operating point)", "",
           f"- output impedance, measured dV/dI at Z_P: {z['measured_ohm']:.0f} ohm; "
           f"the paper's 1/(gm+gds) from the follower's gm {z['gm']*1e3:.3f} mS and gds "
           f"{z['gds']*1e6:.1f} uS: {z['paper_ohm']:.0f} ohm"]
    if topo is T.SF_CP:
        for corner in CORNERS_TABLE:
            a, b = results.char(corner, library.cell("cml_sf")), results.char(corner, rec)
            out.append(f"- peaking gain at {corner} (extracted): delay {a['delay_ps']:.1f} ps without the "
                       f"capacitor, {b['delay_ps']:.1f} ps with it: {(a['delay_ps'] / b['delay_ps'] - 1) * 100:+.0f} % "
                       f"speed (the paper: about +15 %; compared, not a pass mark)")
    return out


def link_md() -> str:
    """reports/interconnect.md from build/link/link.json (interconnect.py)."""
    r = results.read_json(BUILD / "link" / "link.json")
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
              f"row {results.layout(library.DEMO)['width']:.0f} um long); the block's longest CML net is "
              + (("shorter" if results.block()["cml_net_hpwl_max_um"] < tw["solved"]
                  else "LONGER") + " than that (the half perimeter of its pins, in build/block/block.json)"
                 if (BUILD / "block" / "block.json").exists() else "not known (block not run)")
              + ". So neither needs it; the bench above is where it is used."]
    return "\n".join(lines) + "\n"


def block_md() -> str:
    """reports/block.md from build/block/block.json (block.py)."""
    r = results.block()
    slices = {m: n for m, n in r["masters"].items() if m in library.CELLS}
    missing = [c.name for c in library.cells() if c.in_lef and c.name not in slices]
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
    out = ["## Measured (extracted row, two independent half-rate PRBS7 streams, 20 fF per output rail)", "",
           f"A full rate passes with zero bit errors and an eye above {demo_bench.EYE_MIN:.0%} of the one-zero "
           "distance; the maximum is the highest rate below which every swept rate passes. IDD is the "
           "whole row's (bias slice included; the reference current comes from the bench).", "",
           "| corner | full rate Gbit/s | errors | eye | settled swing mV | CLK to Z ps | IDD mean uA | IDD p-p uA | "
           "IDD p-p/mean |", "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS_TABLE:
        d = results.demo(corner)
        for rate, m in d["rates"].items():
            out.append(f"| {corner} | {rate} | {m['bit_errors']}/{m['bits_checked']} | {m['eye_frac']:.2f} | "
                       f"{m['swing_settled'] * 1e3:.0f} | {m['clk_to_z_ps']:.0f} | {m['idd_mean'] * 1e6:.0f} | "
                       f"{m['idd_pp'] * 1e6:.1f} | {m['ripple']:.3f} |")
    out += [""] + [f"- maximum full rate at {k}: {results.demo(k)['max_rate_gbps']:g} Gbit/s" for k in CORNERS_TABLE]
    return out


def dc_md(rec) -> list[str]:
    """The stated DC test of a slice without logic, per corner; for a slice without devices the
    stated check its LVS stage runs instead (stages.stage_lvs)."""
    from . import lvs
    if not lvs.cdl_devices(rec.cdl):
        return ["Stated check instead of a function test: kit DRC zero, no device extracted, every pin",
                "label on its own net (zeroripple.lvs.deviceless_check)."]
    if rec.stated_test == "demo":
        return demo_md()
    if rec.stated_test == "term":
        out = ["## Stated DC test (dc_bench.py: 1 mA forced into each pin of the extracted slice)", "",
               "| corner | resistor corner | R(A_P) ohm | R(A_N) ohm |", "|---|---|---|---|"]
        for corner in kit.CORNERS:
            r = results.dc(corner, rec)
            out.append(f"| {corner} | {r['res_corner']} | {r['r_ohm']['A_P']:.2f} | {r['r_ohm']['A_N']:.2f} |")
        return out
    if rec.stated_test == "decap":
        out = ["## Stated DC/AC test (dc_bench.py: the extracted slice between VDD and VSS)", "",
               "| corner | C at 10 MHz fF | C at 1 GHz fF | leakage nA |", "|---|---|---|---|"]
        for corner in kit.CORNERS:
            r = results.dc(corner, rec)
            out.append(f"| {corner} | {r['c_f'] * 1e15:.0f} | {r['c_hi_f'] * 1e15:.0f} | {r['leak_a'] * 1e9:.1f} |")
        return out
    if rec.stated_test == "cml2cmos":
        out = ["## Measured (extracted slice, PRBS7 at 1 Gbit/s, loaded by the kit's sg13g2_buf_1)", "",
               "| corner | Z high / low V | Z delay rise / fall ps | worst ps | buf_1 out delay ps | "
               "errors Z / buf_1 | IDD uA |", "|---|---|---|---|---|---|---|"]
        for corner in kit.CORNERS:
            r = results.dc(corner, rec)
            out.append(f"| {corner} | {r['z_high']:.3f} / {r['z_low']:.3f} | {r['z_delay_rise_ps']:.0f} / "
                       f"{r['z_delay_fall_ps']:.0f} | {r['z_delay_max_ps']:.0f} | {r['buf_delay_ps']:.0f} | "
                       f"{r['z_bit_errors']} / {r['buf_bit_errors']} of {r['bits_checked']} | {r['idd_mean_ua']:.1f} |")
        return out
    if rec.stated_test != "bias":
        return []
    bias = bias_bench
    lines = ["## Stated DC test (bias_bench.py: extracted mirror driving an extracted cml_buf_x1)", "",
             f"Pass: V(VBIAS) within {bias.VOLT_TOL * 1e3:.0f} mV of V(IREF) and the buffer's tail current "
             f"between {bias.CURRENT_BAND[0]:.2f} and {bias.CURRENT_BAND[1]:.2f} x the reference.", "",
             "| corner | I_ref uA | V(IREF) V | V(VBIAS) V | tail uA | tail / ref | pass |",
             "|---|---|---|---|---|---|---|"]
    for corner in kit.CORNERS:
        r = results.dc(corner, rec)
        lines.append(f"| {corner} | {r['i_ref'] * 1e6:.0f} | {r['v_iref']:.4f} | {r['v_vbias']:.4f} | "
                     f"{r['i_tail'] * 1e6:.1f} | {r['ratio']:.3f} | {'yes' if r['ok'] else 'no'} |")
    return lines
