"""The kit's own cells on the same benches: the quiet-supply claim measured against them.

Each kit cell nearest to a slice (NEAREST) is extracted by Magic from the kit's
sg13g2_stdcell GDS at run time (into build/kit/, never committed) and driven exactly as the
slices are (bench.py): the same PRBS7 streams, rate, 20 ps edges, 10 fF per output, corner
models and supply, 1 ps step with the same maximum step; CMOS inputs swing rail to rail. The
IDD ripple is the slices' measure (measure.py): IDD peak-to-peak over its mean in the same
window. Its function is checked on the same bits (the output sampled at the end of each bit:
a rate passes with zero bit errors).
"""
from __future__ import annotations

import json
import os
from pathlib import Path

import numpy as np

from . import bench, extract, kit, measure, ngspice, prbs

# kit cell -> (our bench topology, {kit input pin: (the slice's input it plays, stream)},
# output pin, pins held high)
KIT = {
    "sg13g2_buf_1": ("buf", {"A": ("A", "A")}, "X", ()),
    "sg13g2_mux2_1": ("sel2", {"A0": ("D0", "A"), "A1": ("D1", "B"), "S": ("S", "S")}, "X", ()),
    "sg13g2_dfrbp_1": ("dff", {"D": ("D", "A"), "CLK": ("CLK", bench.CLOCK)}, "Q", ("RESET_B",)),
}
# slice -> the kit cell doing the same job (the user's list)
NEAREST = {"cml_buf_x1": "sg13g2_buf_1", "cml_buf_x2": "sg13g2_buf_1", "cml_sel2": "sg13g2_mux2_1",
           "cml_latch": "sg13g2_dfrbp_1", "cml_dff": "sg13g2_dfrbp_1"}
RATES = (1.25, 2.5, 5.0, 10.0)      # Gbit/s: the slices' table rates and up, for the kit's maximum


def kit_gds() -> Path:
    p = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
    if not p.exists():
        raise FileNotFoundError(f"{p} missing: set PDK_ROOT to the folder holding ihp-sg13g2")
    return p


def liberty_area(cell: str) -> float:
    """The kit cell's area [um2] from the kit's own typ Liberty."""
    import re
    lib = kit_gds().parents[1] / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    m = re.search(r"cell \(\"?" + re.escape(cell) + r"\"?\) \{\s*area : ([0-9.]+)", lib.read_text())
    if not m:
        raise KeyError(f"{cell}: no area in {lib}")
    return float(m.group(1))


def netlist(cell: str, corner: str) -> Path:
    """The kit cell extracted into build/kit/<corner>/x/<cell>/ (each corner's process its own
    copy: the corners run in parallel)."""
    out = kit.BUILD / "kit" / corner / "x" / cell
    p = out / f"{cell}.pex.spice"
    if not p.exists():
        p = extract.run(kit_gds(), cell, out)
    return p


def write_bench(cell: str, net: Path, corner: str, rate: float, out_dir: Path) -> tuple[Path, dict]:
    topo, ins, outp, high = KIT[cell]
    c = ngspice.corner(corner)
    run = Path(out_dir) / corner
    run.mkdir(parents=True, exist_ok=True)
    ports, _ = bench.parse_subckt(net, cell)
    T = 1e-9 / rate
    n = bench.SETTLE_BITS + prbs.PERIOD
    vdd = c["vdd"]
    node = {p: p.lower() for p in ports}
    node.update({"VDD": "vdd_dut", "VSS": "0"})
    lines = [f"* {cell} at {rate:g} Gbit/s, corner {corner}: the slices' PRBS7 bench with CMOS levels",
             ngspice.lib_lines(corner).rstrip(), f".include {Path(net).resolve()}",
             f"Xdut {' '.join(node[p] for p in ports)} {cell}",
             f"vdd vdd 0 DC {vdd:.4f}", "Vidd vdd vdd_dut DC 0"]
    for p in ports:
        if p not in ins and p not in ("VDD", "VSS") and p not in high:
            lines.append(f"C{p.lower()} {p.lower()} 0 {bench.CLOAD:.4e}")     # outputs
    for p in high:
        lines.append(f"V{p.lower()} {p.lower()} 0 DC {vdd:.4f}")
    streams = {}
    for pin, (role, sname) in ins.items():
        streams[role] = sname
        if sname == bench.CLOCK:
            bits, per, off = [1, 0] * n, T / 2, bench.OFFSET + bench.clock_rise(topo) * T
        else:
            bits, per, off = prbs.stream(sname, n), T, bench.OFFSET
        lines.append(f"V{pin.lower()} {pin.lower()} 0 " + prbs.pwl_text(prbs.pwl(bits, per, vdd, 0.0, bench.EDGE, off)))
    data = (run / f"{cell}_{rate:g}g.dat").resolve()
    vecs = [f"v({outp.lower()})", "i(vidd)"]
    lines += [f".tran 1e-12 {n * T:.6e} 0 {min(2e-12, T / 50):.3e}", f"* output: {data}", ".control",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "run",
              f"linearize {' '.join(vecs)}", f"wrdata {data} {' '.join(vecs)}", ".endc", ".end"]
    path = run / f"{cell}_{rate:g}g.cir"
    path.write_text("\n".join(lines) + "\n")
    meta = dict(cell=cell, topology=topo, corner=corner, rate_gbps=rate, period=T, nbits=n, vdd=vdd,
                streams=streams, output=outp, data=str(data))
    return path, meta


def measure_kit(meta: dict) -> dict:
    w = measure.load(meta["data"])
    t = w["time"]
    T, n, skip = meta["period"], meta["nbits"], bench.SETTLE_BITS
    t_in = np.arange(n) * T + bench.OFFSET + bench.EDGE / 2
    bits = {pin: prbs.stream(s, n) for pin, s in meta["streams"].items() if s != bench.CLOCK}
    want = np.array(bench.model(meta["topology"], bits))
    ks = np.arange(skip, n - 2)
    v = np.interp((ks + 1) * T - 0.02 * T, t, w[f"v({meta['output'].lower()})"])
    errors = int(np.sum((v > meta["vdd"] / 2) != want[ks].astype(bool)))
    m = (t >= t_in[skip]) & (t <= t_in[n - 2])
    tm, idd = t[m], w["i(vidd)"][m]
    mean = float(np.trapezoid(idd, tm) / (tm[-1] - tm[0]))
    pp = float(idd.max() - idd.min())
    return {"cell": meta["cell"], "corner": meta["corner"], "rate_gbps": meta["rate_gbps"],
            "bit_errors": errors, "bits_checked": int(len(ks)), "idd_mean": mean, "idd_pp": pp,
            "ripple": pp / mean if mean > 0 else float("inf")}


def run_corner(corner: str) -> dict:
    """Every kit cell at every rate of RATES at `corner`, one ngspice session; results to
    build/kit/<corner>/<cell>.json: {rate: result} and the highest rate with zero errors."""
    out = kit.BUILD / "kit"
    paths, metas = [], []
    for cell in KIT:
        net = netlist(cell, corner)
        for r in RATES:
            p, m = write_bench(cell, net, corner, r, out)
            paths.append(p)
            metas.append(m)
    ngspice.run_corner(paths, corner, out)
    res: dict = {}
    for m in metas:
        res.setdefault(m["cell"], {"rates": {}})["rates"][f"{m['rate_gbps']:g}"] = measure_kit(m)
    for cell, d in res.items():
        best = 0.0
        for r in RATES:                  # the highest rate below which every rate passes
            if d["rates"][f"{r:g}"]["bit_errors"]:
                break
            best = r
        d["max_rate_gbps"] = best
        (out / corner / f"{cell}.json").write_text(json.dumps(d, indent=1, sort_keys=True))
    return res
