"""Stated DC (and small-signal) tests of the support slices, on their EXTRACTED netlists
(build/<cell>/pex/<cell>.pex.spice), through ngspice.run_corner at a kit corner.

* term_resistance: cml_term50's A_P and A_N pins each forced with I_FORCE (1 mA) into the
  pin, VDD at the corner's supply: R = (V(pin) - V(VDD)) / I_FORCE (the pin current flows
  through its resistor into VDD; the other pin carries its own force, the two resistors share
  no node but VDD, held by an ideal source).
* decap_capacitance: cml_decap between VDD and VSS. VDD at the corner's supply (DC) plus a
  1 V AC source: C = Im(I) / (2 pi f V) at F_C (well below the channel's RC corner), and
  also at F_HI (1 GHz) with the series resistance Re(1/Y) there; leakage = the DC current
  from VDD at the corner's supply.

Results: <out_dir>/<corner>/<cell>.json (default out_dir build/dc; build/ is git-ignored).
`python -m zeroripple.dc [cell ...] [corner ...]` runs them (default: both cells, all corners).
"""
from __future__ import annotations

import math
import re
import sys
from pathlib import Path

from . import bench, extract, kit, ngspice
from .results import write_json

I_FORCE = 1e-3          # A, forced into each termination pin
F_C = 10e6              # Hz, capacitance read-out frequency
F_HI = 1e9              # Hz, second read-out (series resistance at the logic's rates)
DC_ROOT = kit.BUILD / "dc"
TERM, DECAP = "cml_term50", "cml_decap"


def _cell_of(netlist: Path) -> str:
    m = re.search(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I)
    if not m:
        raise ValueError(f"{netlist}: no .subckt line")
    return m.group(1)


def _inst(netlist: Path, cell: str, node: dict) -> str:
    ports = extract.ports(netlist, cell)
    missing = sorted(set(node) - {p.upper() for p in ports})
    if missing:
        raise ValueError(f"{netlist}: .subckt {cell} lacks pins {missing} (ports {ports})")
    return f"Xdut {' '.join(node.get(p.upper(), p.lower() + '_nc') for p in ports)} {cell}"


def _write(out_dir: Path, corner: str, cell: str, data: dict) -> Path:
    p = Path(out_dir) / corner / f"{cell}.json"
    write_json(p, data)
    return p


def _run(bench: str, tag: str, corner: str, out_dir: Path, outputs: list[str]) -> Path:
    run = Path(out_dir) / corner
    run.mkdir(parents=True, exist_ok=True)
    path = run / f"{tag}.cir"
    path.write_text(bench)
    ngspice.run_corner([path], corner, out_dir)
    return run


def term_resistance(netlist, corner: str, out_dir=None) -> dict:
    """{'A_P': ohm, 'A_N': ohm} of the extracted termination at `corner`."""
    netlist = extract.at_corner(netlist, corner).resolve()
    out_dir = Path(out_dir or DC_ROOT)
    cell = _cell_of(netlist)
    c = ngspice.corner(corner)
    run = Path(out_dir) / corner
    data = (run / f"{cell}.term.txt").resolve()
    node = {"A_P": "a_p", "A_N": "a_n", "VDD": "vdd", "VSS": "0", "VBIAS": "vbias"}
    lines = [f"* zeroripple dc: {cell} termination resistance, corner {corner}, netlist {netlist}",
             ngspice.lib_lines(corner).rstrip(),
             f".include {netlist}",
             _inst(netlist, cell, node),
             f"Vdd vdd 0 DC {c['vdd']:.4f}",
             "Vbias vbias 0 DC 0",
             # the current enters the pin (from ground through the source into the node)
             f"Iap 0 a_p DC {I_FORCE:.6e}",
             f"Ian 0 a_n DC {I_FORCE:.6e}",
             f"* output: {data}",
             ".control", "op", f"print v(a_p) v(a_n) v(vdd) > {data}", ".endc", ".end"]
    _run("\n".join(lines) + "\n", f"{cell}.term", corner, out_dir, [str(data)])
    v = bench.read_op(data)
    res = {pin: (v[f"v({pin.lower()})"] - v["v(vdd)"]) / I_FORCE for pin in ("A_P", "A_N")}
    _write(out_dir, corner, cell, {"cell": cell, "corner": corner, "netlist": str(netlist),
                                   "i_force_a": I_FORCE, "vdd": c["vdd"], "temp": c["temp"],
                                   "res_corner": c["res"], "r_ohm": res})
    return res


def decap_capacitance(netlist, corner: str, out_dir=None) -> dict:
    """{'c_f': F at F_C, 'leak_a': A at the corner's VDD, 'c_hi_f', 'esr_hi_ohm'} of the
    extracted decoupling slice at `corner`."""
    netlist = extract.at_corner(netlist, corner).resolve()
    out_dir = Path(out_dir or DC_ROOT)
    cell = _cell_of(netlist)
    c = ngspice.corner(corner)
    run = Path(out_dir) / corner
    d_op = (run / f"{cell}.leak.txt").resolve()
    d_lo = (run / f"{cell}.ac_lo.txt").resolve()
    d_hi = (run / f"{cell}.ac_hi.txt").resolve()
    node = {"VDD": "vdd", "VSS": "0", "VBIAS": "vbias"}
    lines = [f"* zeroripple dc: {cell} capacitance and leakage, corner {corner}, netlist {netlist}",
             ngspice.lib_lines(corner).rstrip(),
             f".include {netlist}",
             _inst(netlist, cell, node),
             f"Vdd vdd 0 DC {c['vdd']:.4f} AC 1",
             "Vbias vbias 0 DC 0",
             f"* output: {d_op}", f"* output: {d_lo}", f"* output: {d_hi}",
             ".control", "op", f"print i(vdd) > {d_op}"]
    # the admittance into VDD (the source's current flows out of its + node: Y = -I / 1 V)
    for f, d, k in ((F_C, d_lo, "lo"), (F_HI, d_hi, "hi")):
        lines += [f"ac lin 1 {f:g} {f:g}", f"let yr_{k} = -real(i(vdd))", f"let yi_{k} = -imag(i(vdd))",
                  f"print yr_{k} yi_{k} > {d}"]
    lines += [".endc", ".end"]
    _run("\n".join(lines) + "\n", f"{cell}.decap", corner, out_dir, [str(d_op), str(d_lo), str(d_hi)])
    op = bench.read_op(d_op)
    ac = {**bench.read_op(d_lo), **bench.read_op(d_hi)}
    leak = -op["i(vdd)"]                       # current delivered by the supply into VDD
    c_lo = ac["yi_lo"] / (2 * math.pi * F_C)
    c_hi = ac["yi_hi"] / (2 * math.pi * F_HI)
    y_hi = complex(ac["yr_hi"], ac["yi_hi"])
    res = {"c_f": c_lo, "leak_a": leak, "c_hi_f": c_hi, "esr_hi_ohm": (1 / y_hi).real}
    _write(out_dir, corner, cell, {"cell": cell, "corner": corner, "netlist": str(netlist),
                                   "vdd": c["vdd"], "temp": c["temp"], "f_c_hz": F_C, "f_hi_hz": F_HI,
                                   **res})
    return res


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    cells = [a for a in argv if a in (TERM, DECAP)] or [TERM, DECAP]
    corners = [a for a in argv if a in kit.CORNERS] or list(kit.CORNERS)
    for corner in corners:
        for cell in cells:
            net = kit.BUILD / cell / "pex" / f"{cell}.pex.spice"
            if not net.exists():
                print(f"error: {net} missing: run `python -m zeroripple pex {cell}`", file=sys.stderr)
                return 2
            if cell == TERM:
                r = term_resistance(net, corner)
                print(f"[dc] {cell} {corner}: A_P {r['A_P']:.2f} ohm, A_N {r['A_N']:.2f} ohm")
            else:
                r = decap_capacitance(net, corner)
                print(f"[dc] {cell} {corner}: C {r['c_f'] * 1e15:.1f} fF ({r['c_hi_f'] * 1e15:.1f} fF, "
                      f"ESR {r['esr_hi_ohm']:.2f} ohm at {F_HI / 1e9:g} GHz), leakage {r['leak_a'] * 1e9:.2f} nA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
