"""The slices in a real block: flow/zr_block.v (written from the library's records by `make views`,
verilog()) through OpenROAD-flow-scripts' ihp-sg13g2 platform (flow/config.mk), then signed off
by the kit's own decks, all under build/block/:

1. masters.cdl: the kit's standard-cell CDL and the slices' hand CDL in one file (write_cdl
   needs a subckt for every master);
2. ORFS from synthesis to the final merged GDS and write_cdl's netlist (6_final.gds, 6_final.cdl),
   with the flow's own final power-grid check (6_report) and our supply-pin gate kept;
3. openroad on the final database: every CML net (cml_*) joins slices only and is dont_touch
   (no buffer or CTS cell on it), every slice sits on rows whose rails match its own;
4. the kit's run_drc.py --no_density on 6_final.gds: zero errors;
5. the kit's run_lvs.py (deep) of 6_final.gds against 6_final.cdl + masters.cdl: match (the
   verdict read from the lvsdb, lvs.verdict);
6. the routed block timed at every corner of flow/constraints.toml with its own parasitics and
   derates (flow/corners.tcl, flow/scripts/signoff_sta.tcl): setup and hold slack, and the pins
   over their Liberty max_transition or max_capacitance.
The result is build/block/block.json; reports/block.md is written from it by `make views`.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from . import kit
from .kit import BUILD, REPO

FLOW = REPO / "flow"
WORK = BUILD / "block"
DESIGN = "zr_block"
TARGETS = ("synth", "floorplan", "place", "cts", "route", "finish")


class BlockError(RuntimeError):
    pass


VERILOG = FLOW / "zr_block.v"
# the kit cells around the slices: the flops that launch into and capture from the CML path, the
# buffer cml2cmos drives
KIT_FF, KIT_BUF = "sg13g2_dfrbp_1", "sg13g2_buf_1"


def _short(cell: str) -> str:
    return cell.removeprefix("cml_")


def verilog() -> str:
    """flow/zr_block.v from the records: every row slice of the library once or more, beside the
    kit's cells. A kit flop drives the converter from CMOS (the record with a CMOS-level input);
    the CML signal runs through every other logic slice in the library's order (its first data
    input takes the chain's signal, every further one the signal before it, a clock input the clock
    at the select level: no clock reaches a data pin, which would time a clock edge through a gate
    into the latch's data); the converter to CMOS (the record with a single-ended output) brings
    it back into a kit buffer and a kit flop, the termination ends the line. The clock enters
    through a second converter and reaches the select level through the level-shifting buffers
    (chained by their spec's in_shift and out_shift); a latch takes it inverted (its rails
    swapped: open while the clock is low), so that it hands a following flip-flop its data half a
    cycle before that flop's edge instead of racing it. The library's bias slice takes the first
    analog pin of flow/constraints.toml's [io]; every other slice with a bias output its own
    domain and the next analog pin; the slices without signal pins sit on the first domain. CML
    nets are named cml_* (each rail its own net) so that one pattern marks them dont_touch."""
    from . import constraints, library
    from . import topology as T
    spec = constraints.load()
    io, clk = spec["io"], spec["clock"]["port"]
    recs = library.cells()
    rows = [r for r in recs if r.in_lef]
    levels = lambda r: {p.level for p in r.topology.pins if p.direction == "input" and p.level}
    to_cml = [r for r in rows if "cmos" in levels(r)]
    to_cmos = [r for r in rows if any(p.direction == "output" and p.use == "signal" and not p.pair
                                      for p in r.topology.pins)]
    shifters = sorted((r for r in rows if r.kind == "logic" and "in" in levels(r)), key=lambda r: r.spec.in_shift)
    chain = [r for r in rows if r.kind == "logic" and r not in to_cml and r not in shifters]
    biases = [r for r in rows if "VBIAS" in r.topology.outputs]
    terms = [r for r in rows if r.kind == "support" and r.topology.inputs and not r.topology.outputs]
    rest = [r for r in rows if r.kind == "support" and r.pins == ("VBIAS",)]
    if len(to_cml) != 1 or len(to_cmos) != 1 or library.BIAS not in biases:
        raise BlockError("the block needs one converter from CMOS, one to CMOS and the library's bias slice "
                         "among the records (library.py)")
    if len(biases) > len(io["analog"]):
        raise BlockError(f"{len(biases)} bias slices but {len(io['analog'])} analog pins: add one to "
                         f"flow/constraints.toml's [io] analog")
    biases.remove(library.BIAS)
    domains = {library.BIAS.name: ("cml_vbias", io["analog"][0])}
    for i, r in enumerate(biases, 1):
        domains[r.name] = (f"cml_vbias_{_short(r.name)}", io["analog"][i])
    vb = domains[library.BIAS.name][0]
    wires, body = [], []

    def inst(r, name, conn):
        conn = dict(conn, VBIAS=conn.get("VBIAS", vb))
        pins = ", ".join(f".{p}({conn[p]})" for p in r.pins)
        body.append(f"  (* keep *) {r.name:<16} {name} ({pins});")

    def pair(stem):
        wires.extend([f"{stem}_p", f"{stem}_n"])
        return stem

    c2c = to_cml[0]
    din, dout = c2c.topology.inputs[0], c2c.topology.output_stem
    body.append(f"  {KIT_FF} k_ff0 (.CLK({clk}), .RESET_B({io['inputs'][1]}), .D({io['inputs'][0]}), .Q(q0), .Q_N());")
    cur = pair(f"cml_{_short(c2c.name)}")
    inst(c2c, f"u_{_short(c2c.name)}", {din: "q0", f"{dout}_P": f"{cur}_p", f"{dout}_N": f"{cur}_n"})
    ck = pair(f"cml_ck")
    inst(c2c, f"u_{_short(c2c.name)}_ck", {din: clk, f"{dout}_P": f"{ck}_p", f"{dout}_N": f"{ck}_n"})
    body.append("  // the clock down to the select level through the level-shifting buffers")
    for r in shifters:
        nxt = pair(f"cml_{_short(r.name)}")
        (a,), z = r.topology.bench_inputs, r.topology.output_stem
        inst(r, f"u_{_short(r.name)}", {f"{a}_P": f"{ck}_p", f"{a}_N": f"{ck}_n", f"{z}_P": f"{nxt}_p", f"{z}_N": f"{nxt}_n"})
        ck = nxt
    body.append("  // the CML signal through every other logic slice")
    prev = cur
    for r in chain:
        conn, first = {}, True
        for stem, (stream, _) in r.topology.bench_inputs.items():
            src = ck if stream == T.CLOCK else (cur if first else prev)
            first = first and stream == T.CLOCK
            # a latch takes the clock's other phase: open while the clock is low, it hands the
            # next flop its data half a cycle before that flop's edge (open on the same phase as
            # that edge, it would race it: its hold fails)
            p, n = ("n", "p") if stream == T.CLOCK and r.topology.state and r.topology.state[0] == "latch" else ("p", "n")
            conn.update({f"{stem}_P": f"{src}_{p}", f"{stem}_N": f"{src}_{n}"})
        nxt = pair(f"cml_{_short(r.name)}")
        z = r.topology.output_stem
        conn.update({f"{z}_P": f"{nxt}_p", f"{z}_N": f"{nxt}_n"})
        inst(r, f"u_{_short(r.name)}", conn)
        prev, cur = cur, nxt
    for r in terms:
        inst(r, f"u_{_short(r.name)}", {p: f"{cur}_{p[-1].lower()}" for p in r.topology.inputs})
    c2m = to_cmos[0]
    (a,), z = c2m.topology.bench_inputs, c2m.topology.outputs[0]
    inst(c2m, f"u_{_short(c2m.name)}", {f"{a}_P": f"{cur}_p", f"{a}_N": f"{cur}_n", z: "z_cmos"})
    body += [f"  {KIT_BUF}     k_buf (.A(z_cmos), .X(z_buf));",
             f"  {KIT_FF}   k_ff1 (.CLK({clk}), .RESET_B({io['inputs'][1]}), .D(z_buf), .Q({io['outputs'][0]}), .Q_N());",
             f"  assign {io['outputs'][1]} = z_buf;"]
    for name, (net, iref) in domains.items():
        r = library.cell(name)
        inst(r, f"u_{_short(name)}", {"IREF": iref, "VBIAS": net})
    for r in rest:
        inst(r, f"u_{_short(r.name)}", {})
    ports = [clk] + io["inputs"] + io["analog"] + io["outputs"]
    head = ["// zr_block: every row slice of the library once or more, beside the kit's own cells, placed and",
            "// routed by OpenROAD-flow-scripts on the kit's CoreSite rows (flow/config.mk; `make block`).",
            "// Written by `make views` from the library's records (zeroripple.block.verilog): edit those.",
            "// CML nets are named cml_* (each rail of a pair its own net), so that one pattern marks them",
            "// dont_touch. VDD/VSS are joined by the flow (global_connect). Every slice is (* keep *):",
            "// synthesis would drop those without an output (tap, decap, filler, the termination).",
            f"module zr_block ({', '.join(ports)});",
            f"  input  {', '.join([clk] + io['inputs'])};",
            f"  input  {', '.join(io['analog'])};      // analog reference currents (pins only)",
            f"  output {', '.join(io['outputs'])};", "",
            "  wire q0, z_cmos, z_buf;"]
    for i in range(0, len(wires), 8):
        head.append(f"  wire {', '.join(wires[i:i + 8])};")
    head.append(f"  wire {', '.join(net for net, _ in domains.values())};")
    return "\n".join(head + [""] + body + ["endmodule"]) + "\n"


def clock_on_data(text: str) -> list[str]:
    """Nets of a block netlist that reach both a slice's clock pin (a pin its topology drives
    with the clock stream) and another slice input: a clock edge timed through a gate into a
    latch's data (verilog() keeps them apart; the first generated netlist did not, and failed
    hold at slow)."""
    from . import library
    from .topology import CLOCK
    clocks, data = {}, {}
    for cell, inst, conns in re.findall(r"^\s*\(\* keep \*\)\s+(\S+)\s+(\S+)\s+\((.*)\);$", text, re.M):
        topo = library.cell(cell).topology
        for pin, net in re.findall(r"\.(\w+)\(([^)]*)\)", conns):
            p = topo.pin(pin)
            if p.direction != "input" or p.use != "signal":
                continue
            (clocks if p.stream == CLOCK else data).setdefault(net, []).append(f"{inst}/{pin}")
    return [f"{net}: clock pins {', '.join(clocks[net])} and data pins {', '.join(data[net])}"
            for net in sorted(set(clocks) & set(data))]


def flow_home() -> Path:
    h = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (h / "Makefile").exists() or not (h / "platforms" / "ihp-sg13g2").is_dir():
        raise BlockError(f"OpenROAD-flow-scripts not found at {h}: set FLOW_HOME to its flow/ folder")
    return h


def platform_dir() -> Path:
    """The ORFS platform the block is built on (flow/config.mk's PLATFORM)."""
    return flow_home() / "platforms" / "ihp-sg13g2"


def results() -> Path:
    return WORK / "results" / "ihp-sg13g2" / DESIGN / "base"


def masters_cdl() -> Path:
    """The kit's CDL and every slice's hand CDL (their .INCLUDE lines dropped: every subckt is
    in this one file)."""
    from .library import cells
    parts = [(platform_dir() / "cdl" / "sg13g2_stdcell.cdl").read_text()]
    for rec in cells():
        cell, text = rec.name, rec.cdl.read_text()
        parts.append(f"* ---- cells/{cell}/{cell}.cdl\n" +
                     "\n".join(ln for ln in text.splitlines() if not ln.lower().startswith(".include")))
    out = WORK / "masters.cdl"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(parts) + "\n")
    return out


def orfs(target: str, log: Path) -> float:
    """One ORFS make target in WORK (its WORK_HOME); returns the wall time."""
    from .library import listing
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(os.cpu_count() or 2), FLOW_HOME=str(flow_home()),
               ZR_CELLS=" ".join(listing("lef")))         # flow/config.mk's slices, from the records
    # ORFS runs its steps in order: not under the calling make's job server (`make -j`), whose
    # flags a child make would otherwise inherit (its floorplan then failed half-way)
    for k in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        env.pop(k, None)
    cmd = [kit.tool("make"), "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
           f"WORK_HOME={WORK}", target]
    t0 = time.time()
    with open(log, "w") as fh:
        p = subprocess.run(cmd, cwd=WORK, stdout=fh, stderr=subprocess.STDOUT, env=env)
    if p.returncode:
        tail = log.read_text().splitlines()[-15:]
        raise BlockError(f"ORFS '{target}' failed (exit {p.returncode}); see {log}:\n" + "\n".join(tail))
    return round(time.time() - t0, 1)


def odb_check(script: str, odb: Path, log: Path, **env) -> str:
    """One of flow/scripts/ in openroad on a block database (env ODB and `env`); its output."""
    env = dict(os.environ, ODB=str(odb), **env)
    p = subprocess.run([kit.tool("openroad"), "-no_init", "-no_splash", "-exit", str(FLOW / "scripts" / script)],
                       capture_output=True, text=True, env=env, cwd=Path(log).parent)
    log.write_text(p.stdout + p.stderr)
    if p.returncode:
        raise BlockError(f"openroad {script} failed (exit {p.returncode}); see {log}")
    return p.stdout


def count(pattern: str, text: str) -> int:
    m = re.search(pattern, text)
    if not m:
        raise BlockError(f"'{pattern}' not in the check's output")
    return int(m.group(1))


def run() -> dict:
    """The whole block: ORFS, the net and row checks, the kit's DRC and LVS."""
    from . import drc, lvs
    faults = clock_on_data(VERILOG.read_text())
    if faults:
        raise BlockError(f"{VERILOG}: a clock net reaches data pins ({'; '.join(faults)}): "
                         f"regenerate it (make views, block.verilog)")
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    logs = WORK / "zr_logs"
    logs.mkdir()
    masters_cdl()
    times = {t: orfs(t, logs / f"{t}.log") for t in TARGETS}
    times["write_cdl"] = orfs(str(results() / "6_final.cdl"), logs / "write_cdl.log")
    odb = results() / "6_final.odb"
    nets = odb_check("check_cml_nets.tcl", odb, logs / "check_cml_nets.log")
    rows = odb_check("check_slice_rows.tcl", odb, logs / "check_slice_rows.log")
    power = (WORK / "logs" / "ihp-sg13g2" / DESIGN / "base" / "6_report.log")
    power_text = power.read_text() if power.exists() else ""
    t0 = time.time()
    d = drc.run(results() / "6_final.gds", DESIGN, WORK / "drc")   # one thread: see drc.run
    times["kit_drc"] = round(time.time() - t0, 1)
    cdl = WORK / f"{DESIGN}.cdl"
    cdl.write_text((results() / "6_final.cdl").read_text() + "\n" + (WORK / "masters.cdl").read_text())
    t0 = time.time()
    v = lvs.run(results() / "6_final.gds", cdl, DESIGN, WORK / "lvs")
    times["kit_lvs"] = round(time.time() - t0, 1)
    masters = _masters(odb, logs)
    t0 = time.time()
    signoff = {corner: signoff_sta(odb, corner, logs) for corner in kit.CORNERS}
    times["signoff_sta"] = round(time.time() - t0, 1)
    r = {"times_s": times, "drc": d, "lvs": v, "signoff": signoff,
         "cml_nets": count(r"cml nets: (\d+)", nets),
         "cml_nets_bad": count(r"with a kit cell or not dont_touch: (\d+)", nets),
         "cml_net_hpwl_max_um": float(re.search(r"longest cml net half perimeter: ([0-9.]+) um", nets).group(1)),
         "slices_placed": len(re.findall(r"^\S+\s+\S+\s+llx=", rows, re.M)),
         "slice_rail_mismatch": count(r"slices with rail mismatch: (\d+)", rows),
         "power_connected": all(f"All shapes on net {n} are connected" in power_text for n in ("VDD", "VSS")),
         "supply_pins_ok": "zeroripple: every supply pin on VDD/VSS" in power_text,
         "masters": masters}
    r["timing_met"] = timing_met(signoff)
    r["ok"] = bool(d["errors"] == 0 and v["clean"] and r["cml_nets_bad"] == 0 and r["slice_rail_mismatch"] == 0
                   and r["power_connected"] and r["supply_pins_ok"] and r["timing_met"])
    (WORK / "block.json").write_text(json.dumps(r, indent=1, sort_keys=True))
    return r


def timing_met(signoff: dict) -> bool:
    """The block's timing gate: setup and hold slack >= 0 at every corner."""
    return all(s["setup_wns_ns"] >= 0 and s["hold_wns_ns"] >= 0 for s in signoff.values())


def signoff_sta(odb: Path, corner: str, logs: Path, flow_dir: Path = FLOW) -> dict:
    """The routed block at one corner (flow/scripts/signoff_sta.tcl, with the SDC and corners.tcl
    of `flow_dir`): worst setup and hold slack [ns] and the counts of pins over their
    max_transition and max_capacitance."""
    log = Path(logs) / f"signoff_{corner}.log"
    out = odb_check("signoff_sta.tcl", odb, log, ZR_FLOW=str(flow_dir), ZR_ROOT=str(REPO), ZR_CORNER=corner,
                    PLATFORM_DIR=str(platform_dir()), ZR_SPEF=str(Path(logs) / f"{corner}.spef"))

    def num(label: str) -> float:
        m = re.search(rf"^zeroripple {label}: (-?[0-9.]+)", out, re.M)
        if not m:
            raise BlockError(f"'{label}' not in the sign-off at {corner}; see {log}")
        return float(m.group(1))
    return {"setup_wns_ns": num("setup wns"), "hold_wns_ns": num("hold wns"),
            "max_slew_violations": int(num("max slew violations")),
            "max_cap_violations": int(num("max capacitance violations"))}


def _masters(odb: Path, logs: Path) -> dict:
    """{master: instance count} of the final block (which library cells it uses)."""
    tcl = WORK / "masters.tcl"
    tcl.write_text("read_db $::env(ODB)\nforeach i [[ord::get_db_block] getInsts] "
                   "{ puts \"master [[$i getMaster] getName]\" }\n")
    p = subprocess.run([kit.tool("openroad"), "-no_init", "-no_splash", "-exit", str(tcl)],
                       capture_output=True, text=True, env=dict(os.environ, ODB=str(odb)), cwd=WORK)
    (logs / "masters.log").write_text(p.stdout + p.stderr)
    out: dict = {}
    for m in re.findall(r"^master (\S+)$", p.stdout, re.M):
        out[m] = out.get(m, 0) + 1
    return out
