"""The stated DC test of cml_tail_mirror: the bias it puts on the track, read through a slice.

Bench: the (extracted) mirror fed with its reference current into IREF from a source with
compliance to VDD (a real reference cannot push its node above the supply: the current falls
to zero as IREF nears VDD), its VBIAS track driving the tail of an extracted cml_buf_x1 whose
input is held switched. Read: V(IREF), V(VBIAS), the buffer's tail current (its VSS current).

Pass: the track sits within VOLT_TOL of the diode node (the filter carries no DC current),
and the buffer's tail carries the reference current within CURRENT_BAND at every corner (one
tail density for the whole library). The band is not symmetric: the tail sits at a higher
drain voltage than the diode (~0.65 V against ~0.44 V) and its 0.2 um channel shortens with
it, so it carries more than the reference, most at fast (-40 C): measured +8 % typ, -2 % slow,
+20 % fast. The loads are solved at the typ current (sizing.solve_load); the spread across
corners is what cml_bias_replica is for. A mirror whose gate node no longer reaches the track
leaves the track floating: the tail current collapses and the check fails.
"""
from __future__ import annotations

from pathlib import Path

from . import bench, kit, ngspice

LOAD = "cml_buf_x1"
CURRENT_BAND = (0.90, 1.25)     # tail current / reference current, every corner
VOLT_TOL = 0.005


def write_bench(mirror_net: Path, load_net: Path, corner: str, run: Path, tag: str) -> Path:
    from . import extract, library
    c = ngspice.corner(corner)
    mirror_net, load_net = extract.at_corner(mirror_net, corner), extract.at_corner(load_net, corner)
    run.mkdir(parents=True, exist_ok=True)
    mports, _ = bench.parse_subckt(mirror_net, library.BIAS.name)
    lports, _ = bench.parse_subckt(load_net, LOAD)
    mnode = {"IREF": "iref", "VBIAS": "vbias", "VDD": "vdd", "VSS": "0"}
    lnode = {"A_P": "a_p", "A_N": "a_n", "Z_P": "z_p", "Z_N": "z_n", "VBIAS": "vbias", "VDD": "vdd",
             "VSS": "vss_load"}
    spec = library.cell(LOAD).spec
    iref = library.BIAS.spec.i_tail
    hi = c["vdd"]
    data = (run / f"{tag}.op.txt").resolve()
    lines = [f"* {tag}: cml_tail_mirror DC test at {corner}", ngspice.lib_lines(corner).rstrip(),
             f".include {Path(mirror_net).resolve()}", f".include {Path(load_net).resolve()}",
             f"Xm {' '.join(mnode[p.upper()] for p in mports)} {library.BIAS.name}",
             f"Xl {' '.join(lnode[p.upper()] for p in lports)} {LOAD}",
             f"vdd vdd 0 DC {hi:.4f}", "Vload vss_load 0 DC 0",
             # the reference: iref until IREF comes within ~50 mV of VDD (compliance)
             f"Bref 0 iref I = {iref:.6e} * (1 - exp(-max(v(vdd) - v(iref), 0) / 0.05))",
             f"Vap a_p 0 DC {hi:.4f}", f"Van a_n 0 DC {hi - spec.swing:.4f}",
             ".op", f"* output: {data}", ".control", "op",
             f"print v(iref) v(vbias) i(vload) > {data}", ".endc", ".end"]
    path = run / f"{tag}.cir"
    path.write_text("\n".join(lines) + "\n")
    return path


def check(mirror_net: Path, load_net: Path, corners, run: Path) -> dict:
    """{corner: {v_iref, v_vbias, i_tail, i_ref, ok}} from one ngspice session per corner."""
    from . import library
    iref = library.BIAS.spec.i_tail
    out = {}
    for corner in corners:
        p = write_bench(Path(mirror_net), Path(load_net), corner, Path(run) / corner, f"mirror_{corner}")
        ngspice.run_corner([p], corner, run)
        op = bench.read_op(Path(run) / corner / f"mirror_{corner}.op.txt")
        r = {"v_iref": op["v(iref)"], "v_vbias": op["v(vbias)"], "i_tail": op["i(vload)"], "i_ref": iref}
        r["ratio"] = r["i_tail"] / iref
        r["ok"] = bool(CURRENT_BAND[0] <= r["ratio"] <= CURRENT_BAND[1]
                       and abs(r["v_vbias"] - r["v_iref"]) <= VOLT_TOL)
        out[corner] = r
    return out
