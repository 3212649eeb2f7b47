"""The kit's own cells on the same benches: the quiet-supply claim measured against them.

Each kit cell nearest to a slice (its record's nearest_kit) is extracted by Magic from the kit's
sg13g2_stdcell GDS at run time (into build/kit/, never committed) and driven exactly as the
slices are (bench.py): the same PRBS7 streams, rate, 20 ps edges, 10 fF per output, corner
models and supply, 1 ps step with the same maximum step; CMOS inputs swing rail to rail. The
IDD ripple is the slices' measure (measure.py): IDD peak-to-peak over its mean in the same
window. Its function is checked on the same bits (the output sampled at the end of each bit:
a rate passes with zero bit errors).
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from . import bench, extract, kit, measure, ngspice, prbs
from . import topology as T
from .results import write_json
from .topology import CLOCK, model

# kit cell -> (the topology whose bench it runs, {kit input pin: (the slice's input it plays,
# stream)}, output pin, pins held high); a record's nearest_kit names one of these
KIT = {
    "sg13g2_buf_1": (T.BUF, {"A": ("A", "A")}, "X", ()),
    "sg13g2_mux2_1": (T.SEL2, {"A0": ("D0", "A"), "A1": ("D1", "B"), "S": ("S", "S")}, "X", ()),
    "sg13g2_dfrbp_1": (T.DFF, {"D": ("D", "A"), "CLK": ("CLK", CLOCK)}, "Q", ("RESET_B",)),
}
# kit cell -> its arc in the kit's Liberty that plays the slice's (data to output; clock to Q)
LIB_ARC = {"sg13g2_buf_1": ("A", "X"), "sg13g2_mux2_1": ("A0", "X"), "sg13g2_dfrbp_1": ("CLK", "Q")}
RATES = (1.25, 2.5, 5.0, 10.0)      # Gbit/s: the slices' table rates and up, for the kit's maximum


def named() -> list[str]:
    """The kit cells the library's records name (nearest_kit), in KIT's order; one clear error
    for a kit cell without a bench."""
    from . import library
    want = {c.nearest_kit for c in library.cells() if c.nearest_kit}
    unknown = sorted(want - set(KIT))
    if unknown:
        raise KeyError(f"nearest_kit {', '.join(unknown)} has no bench in kitcells.KIT: add its pin map there")
    return [k for k in KIT if k in want]


def kit_gds() -> Path:
    """The kit's standard-cell GDS (kit.KitError naming the fix when the kit is not there)."""
    return kit.kit_path("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")


def liberty_path(corner: str) -> Path:
    """The kit's own Liberty at a corner (flow/constraints.toml names it)."""
    from . import constraints
    if corner not in constraints.corners():
        raise KeyError(f"no kit Liberty for corner '{corner}': one of {', '.join(constraints.corners())}")
    return kit.kit_path("libs.ref", "sg13g2_stdcell", "lib", constraints.corners()[corner]["kit_liberty"])


def cell_text(cell: str, corner: str) -> str:
    """The cell's group in the kit's Liberty at `corner` (up to the next cell group)."""
    import re
    text = liberty_path(corner).read_text()
    m = re.search(r"\n\s*cell \(\"?" + re.escape(cell) + r"\"?\) \{", text)
    if not m:
        raise KeyError(f"{cell}: not in {liberty_path(corner)}")
    nxt = re.search(r"\n\s*cell \(", text[m.end():])
    return text[m.start():m.end() + (nxt.start() if nxt else len(text))]


def liberty_pin_cap_pf(cell: str, pin: str, corner: str) -> float:
    """An input pin's capacitance [pF] in the kit's own Liberty at `corner`."""
    import re
    assert re.search(r"capacitive_load_unit \(1, ?pf\)", liberty_path(corner).read_text()[:3000])
    m = re.search(r'pin \("?' + re.escape(pin) + r'"?\) \{[^}]*?\bcapacitance : ([0-9.eE+-]+)', cell_text(cell, corner))
    if not m:
        raise KeyError(f"{cell}/{pin}: no capacitance in {liberty_path(corner)}")
    return float(m.group(1))


def liberty_input_pins(cell: str, corner: str) -> list[str]:
    """The input pins of a kit cell in its own Liberty at `corner`."""
    import re
    return re.findall(r'pin \("?(\w+)"?\) \{[^}]*?direction : "?input', cell_text(cell, corner))


def liberty_area(cell: str) -> float:
    """The kit cell's area [um2] from the kit's own typ Liberty."""
    import re
    return float(re.search(r"area : ([0-9.]+)", cell_text(cell, "typ")).group(1))


def liberty_leakage_w(cell: str, corner: str) -> float:
    """The kit cell's cell_leakage_power [W] (the kit's unit is 1 pW)."""
    import re
    text = cell_text(cell, corner)
    assert 'leakage_power_unit : "1pW"' in liberty_path(corner).read_text()[:3000]
    return float(re.search(r"cell_leakage_power : ([0-9.eE+-]+)", text).group(1)) * 1e-12


def liberty_table(block: str, name: str) -> dict:
    """A 2-D table of a kit Liberty group's text: {'index_1', 'index_2', 'values'} (liberty.tables'
    form, which liberty.lookup reads)."""
    import re
    m = re.search(name + r" \(\w+\) \{\s*index_1 \(\"([^\"]+)\"\);\s*index_2 \(\"([^\"]+)\"\);"
                  r"\s*values \(([^;]+)\);", block)
    if not m:
        raise KeyError(f"no {name} table")
    nums = lambda s: [float(x) for x in s.split(",")]
    return {"index_1": nums(m.group(1)), "index_2": nums(m.group(2)),
            "values": [nums(r) for r in re.findall(r"\"([^\"]+)\"", m.group(3))]}


def liberty_delay(cell: str, corner: str, slew_s: float, load_f: float) -> dict:
    """The kit's own delay of the cell's LIB_ARC [s] (cell_rise, cell_fall and their mean) at an
    input transition (20-80 %, the kit's slew thresholds) and an output load."""
    import re
    from .liberty import lookup
    rel, out = LIB_ARC[cell]
    text = cell_text(cell, corner)
    pin = re.search(r"pin \(\"?" + out + r"\"?\) \{", text)
    body = text[pin.end():]
    for t in re.finditer(r"timing \(\) \{", body):
        blk = body[t.end():t.end() + 20000]
        blk = blk[:blk.find("timing ()") if "timing ()" in blk else len(blk)]
        if re.search(r'related_pin : "' + rel + '"', blk):
            r = lookup(liberty_table(blk, "cell_rise"), slew_s * 1e9, load_f * 1e12) * 1e-9
            f = lookup(liberty_table(blk, "cell_fall"), slew_s * 1e9, load_f * 1e12) * 1e-9
            return {"rise": r, "fall": f, "mean": (r + f) / 2, "arc": f"{rel}->{out}"}
    raise KeyError(f"{cell}: no {rel}->{out} arc in {liberty_path(corner)}")


def netlist(cell: str, corner: str) -> Path:
    """The kit cell extracted into build/kit/<corner>/x/<cell>/ (each corner's process its own
    copy: the corners run in parallel)."""
    out = kit.BUILD / "kit" / corner / "x" / cell
    p = out / f"{cell}.pex.spice"
    if not all(extract.corner_path(p, k).exists() for k in kit.CORNERS):
        p = extract.run(kit_gds(), cell, out)
    return p


def write_bench(cell: str, net: Path, corner: str, rate: float, out_dir: Path) -> tuple[Path, dict]:
    topo, ins, outp, high = KIT[cell]
    c = ngspice.corner(corner)
    run = Path(out_dir) / corner
    run.mkdir(parents=True, exist_ok=True)
    net = extract.at_corner(net, corner)                # the corner's own extraction style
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
        if sname == CLOCK:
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
    meta = dict(cell=cell, topology=topo.name, corner=corner, rate_gbps=rate, period=T, nbits=n, vdd=vdd,
                streams=streams, output=outp, data=str(data))
    return path, meta


def measure_kit(meta: dict) -> dict:
    w = measure.load(meta["data"])
    t = w["time"]
    T, n, skip = meta["period"], meta["nbits"], bench.SETTLE_BITS
    t_in = np.arange(n) * T + bench.OFFSET + bench.EDGE / 2
    bits = {pin: prbs.stream(s, n) for pin, s in meta["streams"].items() if s != CLOCK}
    want = np.array(model(meta["topology"], bits))
    ks = np.arange(skip, n - 2)
    v = np.interp((ks + 1) * T - 0.02 * T, t, w[f"v({meta['output'].lower()})"])
    errors = int(np.sum((v > meta["vdd"] / 2) != want[ks].astype(bool)))
    out = w[f"v({meta['output'].lower()})"]
    delays = measure.edge_delays(t, out, meta["vdd"] / 2, t_in, want, skip, n, T)
    m = (t >= t_in[skip]) & (t <= t_in[n - 2])
    tm, idd = t[m], w["i(vidd)"][m]
    mean = float(np.trapezoid(idd, tm) / (tm[-1] - tm[0]))
    pp = float(idd.max() - idd.min())
    return {"cell": meta["cell"], "corner": meta["corner"], "rate_gbps": meta["rate_gbps"],
            "bit_errors": errors, "bits_checked": int(len(ks)), "idd_mean": mean, "idd_pp": pp,
            "delay_ps": float(np.mean(delays) * 1e12) if delays else float("nan"), "delay_n": len(delays),
            "ripple": pp / mean if mean > 0 else float("inf")}


def run_corner(corner: str) -> dict:
    """Every kit cell a record names (nearest_kit) at every rate of RATES at `corner`, one ngspice
    session; results to build/kit/<corner>/<cell>.json: {rate: result} and the highest rate with
    zero errors."""
    out = kit.BUILD / "kit"
    paths, metas = [], []
    for cell in named():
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
        write_json(out / corner / f"{cell}.json", d)
    return res
