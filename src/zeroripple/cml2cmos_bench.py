"""Transient bench of cml2cmos: CML PRBS7 in, CMOS out into a kit standard cell.

Bench (the library's conventions, bench.py):
  * supply `vdd` at the corner's VDD into the DUT's VDD pin through the 0 V source `Vidd`;
    the DUT's VSS through `Viss` to ground;
  * VBIAS from the library's bias slice (bench.bias_lines: the extracted cml_tail_mirror for an
    extracted DUT), fed its reference current;
  * A_P/A_N: PRBS7 stream 'A' (prbs.stream, prbs.pwl) at SPEC.rate_gbps, common mode
    VDD - swing/2, single-ended amplitude = the library's swing (its spec's input_spec: cml_buf_x1's), the
    library's 20 ps edges 3 ps after each bit boundary;
  * load: Z drives the input of the kit's sg13g2_buf_1, instantiated from the kit's own SPICE
    netlist of sg13g2_stdcell (read from $PDK_ROOT at run time, never copied); the buffer is
    supplied from `vdd` directly (its current is not the DUT's), its output X unloaded.

Read (every bit after bench.SETTLE_BITS): Z and the buffer's output sampled at the end of each
bit (just before the next input edge), against Z = A: bit errors; the settled high and low
levels (the worst sample of each), which must lie within SPEC.level_frac of VDD of the rails;
the delay from the differential input's zero crossing to Z's VDD/2 crossing (rising and
falling edges of Z separately, mean and worst), and the same to the buffer's output.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

from . import bench, extract, kit, ngspice, prbs

CELL = "cml2cmos"
STDCELL = ("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")


def _spec():
    """cml2cmos's record's spec (library.py): the rate, the level tolerance, the kit load."""
    from .library import cell
    return cell(CELL).spec


def stdcell_netlist() -> Path:
    """The kit's SPICE netlist of its standard cells (holds sg13g2_buf_1)."""
    return kit.kit_path(*STDCELL)


def load_cap_pf(corner: str, spec=None) -> float:
    """The capacitance Z is benched with [pF]: the input of the kit cell it drives (SPEC.load),
    from the kit's own Liberty at `corner`; its arcs hold for that load only."""
    from . import kitcells
    cell = (spec or _spec()).load
    pins = kitcells.liberty_input_pins(cell, corner)
    if len(pins) != 1:
        raise bench.BenchError(f"{cell}: the bench drives one input, the kit's Liberty gives {pins}")
    return kitcells.liberty_pin_cap_pf(cell, pins[0], corner)


def _spice_copy(netlist: Path, run: Path) -> Path:
    """An ngspice-ready DUT: a Magic extraction is used as it is; a hand CDL (M-lines of the
    kit's MOS models, which ngspice knows as sub-circuits) gets X-lines."""
    text = Path(netlist).read_text()
    if not re.search(r"^\s*M\S*\s.*\bsg13_lv_[np]mos\b", text, re.M | re.I):
        return Path(netlist).resolve()
    out = []
    for ln in bench._logical_lines(text):
        s = ln.strip()
        if s.startswith("*"):
            out.append(s)
            continue
        if s[:1].upper() == "M" and re.search(r"\bsg13_lv_[np]mos\b", s, re.I):
            s = "X" + s
        out.append(s)
    dst = run / f"{CELL}__{Path(netlist).stem}_dut.spice"
    dst.write_text("\n".join(out) + "\n")
    return dst.resolve()


def write(netlist, corner: str, out_dir, spec=None, nbits: int | None = None) -> tuple[Path, dict]:
    sp = spec or _spec()
    cml = sp.input_spec                         # the library's CML levels
    c = ngspice.corner(corner)
    run = Path(out_dir) / corner
    run.mkdir(parents=True, exist_ok=True)
    netlist = extract.at_corner(netlist, corner)        # the corner's own extraction style
    ports, _ = bench.parse_subckt(netlist, CELL)
    node = {"A_P": "a_p", "A_N": "a_n", "Z": "z", "VBIAS": "vbias", "VDD": "vdd_dut", "VSS": "vss_dut"}
    if sorted(p.upper() for p in ports) != sorted(node):
        raise bench.BenchError(f"{netlist}: .subckt {CELL} ports {ports}, expected {sorted(node)}")
    dut = _spice_copy(netlist, run)
    vdd = c["vdd"]
    T = 1e-9 / sp.rate_gbps
    n = nbits or bench.SETTLE_BITS + prbs.PERIOD
    bits = prbs.stream("A", n)
    cm, h = vdd - cml.swing / 2, cml.swing / 2
    name = f"{CELL}_{sp.rate_gbps:g}g_prbs"
    data = (run / f"{name}.dat").resolve()
    vecs = ["v(a_p)", "v(a_n)", "v(z)", "v(zb)", "v(vbias)", "i(vidd)"]
    lines = [f"* {name}: {CELL} corner {corner} netlist {Path(netlist).resolve()}",
             ngspice.lib_lines(corner).rstrip(),
             f".include {dut}",
             f".include {stdcell_netlist()}",
             f"Xdut {' '.join(node[p.upper()] for p in ports)} {CELL}",
             f"Xload zb z vdd 0 {sp.load}",
             f"vdd vdd 0 DC {vdd:.4f}",
             "Vidd vdd vdd_dut DC 0",
             "Viss vss_dut 0 DC 0",
             *bench.bias_lines(netlist, run, corner),
             "Vap a_p 0 " + prbs.pwl_text(prbs.pwl(bits, T, cm + h, cm - h, bench.EDGE, bench.OFFSET)),
             "Van a_n 0 " + prbs.pwl_text(prbs.pwl(bits, T, cm - h, cm + h, bench.EDGE, bench.OFFSET)),
             f".tran 1e-12 {n * T:.6e} 0 {min(5e-12, T / 100):.3e}",
             f"* output: {data}",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "run",
             f"linearize {' '.join(vecs)}", f"wrdata {data} {' '.join(vecs)}", ".endc", ".end"]
    path = run / f"{name}.cir"
    path.write_text("\n".join(lines) + "\n")
    meta = dict(cell=CELL, corner=corner, rate_gbps=sp.rate_gbps, period=T, nbits=n,
                settle_bits=bench.SETTLE_BITS, vdd=vdd, swing=cml.swing, cm=cm, load=sp.load,
                netlist=str(Path(netlist).resolve()), data=str(data), stdcell=str(stdcell_netlist()))
    (run / f"{name}.json").write_text(json.dumps(meta, indent=1))
    return path, meta


def _read(data: Path):
    import numpy as np
    with open(data) as fh:
        head = fh.readline().split()
    a = np.loadtxt(data, skiprows=1)
    return {k: a[:, i] for i, k in enumerate(head)}


def _crossings(t, v, th):
    import numpy as np
    s = v >= th                      # a sample exactly on the threshold counts as above
    idx = np.where(s[:-1] != s[1:])[0]
    return [(t[i] + (th - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]), 1 if v[i + 1] > v[i] else -1)
            for i in idx]


def measure(meta: dict, spec=None) -> dict:
    import numpy as np
    sp = spec or _spec()
    w = _read(Path(meta["data"]))
    t = w["time"]
    T, n, k0, vdd = meta["period"], meta["nbits"], meta["settle_bits"], meta["vdd"]
    bits = prbs.stream("A", n)
    out = {"corner": meta["corner"], "rate_gbps": meta["rate_gbps"], "vdd": vdd, "load": meta["load"],
           "bits_checked": n - k0, "bit_index0": k0}
    # end of each bit, just before the next input edge
    ts = np.array([(k + 1) * T for k in range(k0, n)])
    ts[-1] = min(ts[-1], t[-1])
    ins = np.array(bits[k0:n])
    for key, vec in (("z", "v(z)"), ("buf", "v(zb)")):
        v = np.interp(ts, t, w[vec])
        got = (v > vdd / 2).astype(int)
        out[f"{key}_bits"] = got.tolist()
        out[f"{key}_bit_errors"] = int(np.sum(got != ins))
        out[f"{key}_high"] = float(v[ins == 1].min())
        out[f"{key}_low"] = float(v[ins == 0].max())
    # delays: differential input zero crossing -> output VDD/2 crossing (the next one)
    tin = [x for x in _crossings(t, w["v(a_p)"] - w["v(a_n)"], 0.0) if x[0] > k0 * T]
    for key, vec in (("z", "v(z)"), ("buf", "v(zb)")):
        tout = _crossings(t, w[vec], vdd / 2)
        rise, fall = [], []
        for ti, d in tin:
            nxt = [to for to in tout if to[0] > ti]
            if nxt and nxt[0][0] - ti < T and nxt[0][1] == d:
                (rise if d > 0 else fall).append(nxt[0][0] - ti)
        out[f"{key}_delay_rise_ps"] = float(np.mean(rise) * 1e12) if rise else float("nan")
        out[f"{key}_delay_fall_ps"] = float(np.mean(fall) * 1e12) if fall else float("nan")
        both = rise + fall
        out[f"{key}_delay_ps"] = float(np.mean(both) * 1e12) if both else float("nan")
        out[f"{key}_delay_max_ps"] = float(max(both) * 1e12) if both else float("nan")
        out[f"{key}_edges_timed"] = len(both)
        out[f"{key}_edges_expected"] = len(tin)
    # Z's transition (20-80 % of the rails, as the kit's Liberty measures it) at each Z edge
    for d, key in ((1, "rise"), (-1, "fall")):
        lo_c = [x for x in _crossings(t, w["v(z)"], 0.2 * vdd) if x[1] == d and x[0] > k0 * T]
        hi_c = [x for x in _crossings(t, w["v(z)"], 0.8 * vdd) if x[1] == d and x[0] > k0 * T]
        first, second = (lo_c, hi_c) if d > 0 else (hi_c, lo_c)
        sl = []
        for ta, _ in first:
            nxt = [tb for tb, _ in second if tb > ta]
            if nxt and nxt[0] - ta < T:
                sl.append(nxt[0] - ta)
        out[f"z_slew_{key}_ps"] = float(np.mean(sl) * 1e12) if sl else float("nan")
    sel = t > k0 * T
    out["idd_mean_ua"] = float(np.mean(w["i(vidd)"][sel]) * 1e6)
    out["vbias"] = float(np.mean(w["v(vbias)"][sel]))
    tol = sp.level_frac * vdd
    out["levels_ok"] = bool(out["z_high"] >= vdd - tol and out["z_low"] <= tol
                            and out["buf_high"] >= vdd - tol and out["buf_low"] <= tol)
    out["ok"] = bool(out["levels_ok"] and out["z_bit_errors"] == 0 and out["buf_bit_errors"] == 0
                     and out["z_edges_timed"] == out["z_edges_expected"])
    return out


def run(netlist, corner: str, out_dir, spec=None) -> dict:
    """Write, simulate (one ngspice process: ngspice.run_corner) and measure one corner; the
    result also goes to out_dir/<corner>/cml2cmos.result.json."""
    path, meta = write(netlist, corner, out_dir, spec)
    ngspice.run_corner([path], corner, out_dir)
    m = measure(meta, spec)
    m["netlist"] = meta["netlist"]
    (Path(out_dir) / corner / f"{CELL}.result.json").write_text(json.dumps(m, indent=1))
    return m
