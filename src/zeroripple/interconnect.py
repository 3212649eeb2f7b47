"""Phase 2, the paper's interconnect on the SG13G2 stack: a double-railed TopMetal2 pair over a
Metal1 ground strip (cells/link.py), and the same pair without the strip, under build/link/:

1. the one-tenth wavelength at 40 GHz recomputed for this stack (itf_stack.py, from the kit's ITF);
2. both variants drawn at SHORT_UM and LINK_UM (above that length) and DRC'd by the kit's deck;
3. each extracted by Magic at both lengths: the per-length capacitances are the slopes between
   the two (the end stacks drop out), what the ends add is the intercept; R per length is the
   kit's TopMetal2 sheet resistance over the rail width and the end stacks' R the kit's per-via
   resistances (both from the ITF: Magic's resistance extraction crashes on these nets);
4. each modelled as an RC ladder of SECTION_UM sections built from those values (ladder());
5. a slice driving a slice LINK_UM away through each (and directly, for reference): the
   extracted cml_buf_x2 drives the ladder, the extracted cml_buf_x1 receives it; PRBS7 at the
   demonstrator's highest full rate, typ and slow, one ngspice session per corner: delay,
   far-end 20-80 % rise time, far-end eye, the receiver's bit errors.
An RC ladder has no inductance: it gives the line's delay and the charge it takes, not the
reflections the paper's matching removes; the report says so beside the numbers.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

import numpy as np

from . import bench, drc, extract, kit, measure, ngspice, prbs
from .kit import BUILD

OUT = BUILD / "link"
SHORT_UM = 20.0
LINK_UM = 500.0
SECTION_UM = 10.0
DRIVER, RECEIVER = "cml_buf_x2", "cml_buf_x1"
VARIANTS = ("gnd", "nognd", "none")      # with the ground strip, without, no line at all
GROUPS = {"A_P": "P", "Z_P": "P", "A_N": "N", "Z_N": "N"}
CORNERS = ("typ", "slow")


class LinkError(RuntimeError):
    pass


# ------------------------------------------------------------------------------ extraction
def caps(netlist: Path) -> dict:
    """{frozenset(a, b): farad} of Magic's capacitor lines, the pins of a rail as one node."""
    out: dict = {}
    for m in re.finditer(r"^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([fpa]?)", netlist.read_text(), re.M):
        a, b, v, u = m.groups()
        a, b = GROUPS.get(a, a), GROUPS.get(b, b)
        if a != b:
            k = frozenset((a, b))
            out[k] = out.get(k, 0.0) + float(v) * {"f": 1e-15, "p": 1e-12, "a": 1e-18, "": 1.0}[u]
    return out


def summary(c: dict) -> dict:
    """Each rail's capacitance to VSS, VDD, VBIAS and the substrate (all AC ground for a CML
    signal) and their sum; the capacitance between the rails."""
    g = lambda a, b: c.get(frozenset((a, b)), 0.0)  # noqa: E731
    s = {}
    for r in ("P", "N"):
        for o in ("VSS", "VDD", "VBIAS", "sub"):
            s[f"{r}-{o}"] = g(r, o)
        s[f"{r}-gnd"] = sum(s[f"{r}-{o}"] for o in ("VSS", "VDD", "VBIAS", "sub"))
    s["P-N"] = g("P", "N")
    return s


def via_r(c, st) -> dict:
    """Series resistance of one end's via stack per rail, from the ITF's per-via RPV (the vias
    of one level in parallel)."""
    from .itf_stack import itf_path
    rpv = {m.group(1): float(m.group(2))
           for m in re.finditer(r"VIA\s+(\S+)\s*\{[^}]*RPV=([0-9.]+)", itf_path().read_text())}
    return {net: sum(rpv[v] / (c.vias[(net, v)] / 2) for v in ("Via2", "Via3", "Via4", "TopVia1", "TopVia2"))
            for net in ("L_P", "L_N")}


def build_and_extract() -> dict:
    """Both variants at both lengths: GDS, the kit's DRC, Magic; per-length values."""
    from . import itf_stack
    from .generators import link
    st = itf_stack.Stack()
    res = {}
    for ground in (True, False):
        var = "gnd" if ground else "nognd"
        per, objs, drcs = {}, {}, {}
        for length in (SHORT_UM, LINK_UM):
            c, gds = link.build(length, ground, OUT)
            drcs[c.name] = drc.run(gds, c.name, gds.parent / "drc")
            net = extract.run(gds, c.name, gds.parent / "pex")
            per[c.width] = summary(caps(net))
            objs[c.width] = c
        (l1, s1), (l2, s2) = sorted(per.items())
        slope = {k: (s2[k] - s1[k]) / (l2 - l1) for k in s1}
        c = objs[l2]
        res[var] = {"lengths_um": [l1, l2], "drc": drcs, "C_per_um": slope,
                    "C_ends": {k: s1[k] - slope[k] * l1 for k in s1},
                    "R_per_um": st.cond("TopMetal2").rpsq / c.geo["W"], "R_via_end": via_r(c, st),
                    "geometry": c.geo, "cell": c.name}
    return res


def ladder(v: dict, length_um: float, name: str) -> str:
    """SPICE subcircuit (A_P A_N Z_P Z_N GND): the end stacks' R and C at the pins, then
    length / SECTION_UM sections, each R' d per rail split around a node carrying C' d to ground
    per rail and C'_m d between the rails (the extracted per-length values)."""
    n = max(1, round(length_um / SECTION_UM))
    d = length_um / n
    rs = v["R_per_um"] * d
    cg = {r: v["C_per_um"][f"{r}-gnd"] * d for r in ("P", "N")}
    cm = v["C_per_um"]["P-N"] * d
    lines = [f"* {name}: {n} sections of {d:.3f} um; C from Magic per length, R from the kit's ITF",
             f".subckt {name} A_P A_N Z_P Z_N GND"]
    for r in ("P", "N"):
        rv = v["R_via_end"][f"L_{r}"]
        lines += [f"RV{r}a A_{r} {r}0 {rv:.6g}", f"RV{r}b {r}{2 * n} Z_{r} {rv:.6g}",
                  f"CE{r}a A_{r} GND {v['C_ends'][f'{r}-gnd'] / 2:.6g}",
                  f"CE{r}b Z_{r} GND {v['C_ends'][f'{r}-gnd'] / 2:.6g}"]
        for k in range(n):
            lines += [f"R{r}{k}a {r}{2 * k} {r}{2 * k + 1} {rs / 2:.6g}",
                      f"R{r}{k}b {r}{2 * k + 1} {r}{2 * k + 2} {rs / 2:.6g}",
                      f"C{r}{k} {r}{2 * k + 1} GND {cg[r]:.6g}"]
    lines += [f"CM{k} P{2 * k + 1} N{2 * k + 1} {cm:.6g}" for k in range(n)]
    lines += [f"CEMa A_P A_N {v['C_ends']['P-N'] / 2:.6g}", f"CEMb Z_P Z_N {v['C_ends']['P-N'] / 2:.6g}",
              f".ends {name}"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------ benches
def write_bench(var: str, corner: str, rate: float, ladders: dict) -> tuple[Path, dict]:
    """cml_buf_x2 (extracted) -> the line (or none) -> cml_buf_x1 (extracted) -> 10 fF each."""
    from . import library
    c = ngspice.corner(corner)
    run = OUT / "run" / corner
    run.mkdir(parents=True, exist_ok=True)
    vdd, swing = c["vdd"], library.cell(DRIVER).spec.swing
    T = 1e-9 / rate
    n = bench.SETTLE_BITS + prbs.PERIOD
    net = {x: extract.at_corner(BUILD / x / "pex" / f"{x}.pex.spice", corner) for x in (DRIVER, RECEIVER)}
    lines = [f"* {DRIVER} -> {var} line {LINK_UM:g} um -> {RECEIVER}, {rate:g} Gbit/s, corner {corner}",
             ngspice.lib_lines(corner).rstrip(), *[f".include {p}" for p in net.values()],
             f"vdd vdd 0 DC {vdd:.4f}", *bench.bias_lines(net[DRIVER], run, corner)]
    for inst, cell, pins in (("Xdrv", DRIVER, {"A_P": "a_p", "A_N": "a_n", "Z_P": "n_p", "Z_N": "n_n"}),
                             ("Xrcv", RECEIVER, {"A_P": "f_p", "A_N": "f_n", "Z_P": "z_p", "Z_N": "z_n"})):
        ports, _ = bench.parse_subckt(net[cell], cell)
        node = dict(pins, VBIAS="vbias", VDD="vdd", VSS="0")
        lines.append(f"{inst} {' '.join(node[p] for p in ports)} {cell}")
    if var == "none":
        lines += ["Rwp n_p f_p 1e-3", "Rwn n_n f_n 1e-3"]
    else:
        lines += [f".include {ladders[var]}", f"Xline n_p n_n f_p f_n 0 {Path(ladders[var]).stem}"]
    lines += [f"Cp z_p 0 {bench.CLOAD:.4e}", f"Cn z_n 0 {bench.CLOAD:.4e}"]
    bits = prbs.stream("A", n)
    hi, lo = vdd, vdd - swing
    lines.append("Vap a_p 0 " + prbs.pwl_text(prbs.pwl(bits, T, hi, lo, bench.EDGE, bench.OFFSET)))
    lines.append("Van a_n 0 " + prbs.pwl_text(prbs.pwl(bits, T, lo, hi, bench.EDGE, bench.OFFSET)))
    data = (run / f"{var}_{rate:g}g.dat").resolve()
    vecs = ["v(f_p)", "v(f_n)", "v(z_p)", "v(z_n)"]
    lines += [f".tran 1e-12 {n * T:.6e} 0 {min(2e-12, T / 50):.3e}", f"* output: {data}", ".control",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "run",
              f"linearize {' '.join(vecs)}", f"wrdata {data} {' '.join(vecs)}", ".endc", ".end"]
    path = run / f"{var}_{rate:g}g.cir"
    path.write_text("\n".join(lines) + "\n")
    return path, {"var": var, "corner": corner, "rate_gbps": rate, "period": T, "nbits": n, "data": str(data)}


def measure_link(meta: dict) -> dict:
    """Far end (the receiver's input): delay from the driver's input 50 % crossing to the far
    end's differential zero crossing, its 20-80 % transition, its eye (lowest one less highest
    zero over the one-zero distance, at the widest error-free phase); the receiver's bit errors."""
    w = measure.load(meta["data"])
    t, T, n = w["time"], meta["period"], meta["nbits"]
    fd, zd = w["v(f_p)"] - w["v(f_n)"], w["v(z_p)"] - w["v(z_n)"]
    want = np.array(prbs.stream("A", n))
    skip = bench.SETTLE_BITS
    t_in = np.arange(n) * T + bench.OFFSET + bench.EDGE / 2
    ks = np.arange(skip, n - 2)
    delays = measure.edge_delays(t, fd, 0.0, t_in, want, skip, n, T)
    phis = np.arange(1, 33) * T / 16

    def best(sig):
        errs = [int(np.sum((np.interp(t_in[ks] + p, t, sig) > 0) != want[ks].astype(bool))) for p in phis]
        good = [i for i, e in enumerate(errs) if e == min(errs)]
        return min(errs), phis[good[len(good) // 2]]
    e_far, phi = best(fd)
    s = np.interp(t_in[ks] + phi, t, fd)
    one = want[ks].astype(bool)
    hi_l, lo_l = float(s[one].mean()), float(s[~one].mean())
    rises = []
    for k in ks:
        if want[k] and not want[k - 1]:
            sel = (t >= t_in[k] - T / 4) & (t <= t_in[k] + 2 * T)
            tt, dd = t[sel], fd[sel]
            a, b = lo_l + 0.2 * (hi_l - lo_l), lo_l + 0.8 * (hi_l - lo_l)
            ia, ib = np.nonzero(dd >= a)[0], np.nonzero(dd >= b)[0]
            if len(ia) and len(ib) and tt[ib[0]] > tt[ia[0]]:
                rises.append(tt[ib[0]] - tt[ia[0]])
    e_rcv, _ = best(zd)
    return {"var": meta["var"], "corner": meta["corner"], "rate_gbps": meta["rate_gbps"],
            "delay_ps": float(np.mean(delays) * 1e12) if delays else float("nan"),
            "rise_ps": float(np.mean(rises) * 1e12) if rises else float("nan"),
            "eye_frac": float(s[one].min() - s[~one].max()) / (hi_l - lo_l),
            "far_swing_diff_mv": (hi_l - lo_l) * 1e3, "far_bit_errors": e_far, "rcv_bit_errors": e_rcv,
            "bits_checked": int(len(ks))}


def run(rate: float) -> dict:
    """Everything above; result to build/link/link.json (and the ladders beside it)."""
    from . import itf_stack
    res = build_and_extract()
    geo = res["gnd"]["geometry"]
    st = itf_stack.report(geo["W"])
    ladders = {}
    for var in ("gnd", "nognd"):
        p = OUT / f"cml_link_{var}_rc{int(LINK_UM)}.spice"
        p.write_text(ladder(res[var], LINK_UM, p.stem))
        ladders[var] = p
    sims = {}
    for corner in CORNERS:
        paths, metas = [], []
        for var in VARIANTS:
            path, meta = write_bench(var, corner, rate, ladders)
            paths.append(path)
            metas.append(meta)
        ngspice.run_corner(paths, corner, OUT / "run")
        sims[corner] = {m["var"]: measure_link(m) for m in metas}
    from .generators import link
    trade = [{k: float(v) for k, v in row.items()} for row in link.tradeoff()]
    out = {"extraction": res, "rate_gbps": rate, "sims": sims, "link_um": LINK_UM, "section_um": SECTION_UM,
           "tradeoff": trade,
           "stack": {"h_um": st["h"], "er": st["er"], "w_um": st["w"],
                     "eps_eff": {"hj_air_above": st["hj"]["eps_eff"], "buried": st["er"],
                                 "solved": float(st["solved"]["eps_eff"])},
                     "tenth_wavelength_um": {"paper_check": st["l_paper"], "hj_air_above": st["l_hj"],
                                             "buried": st["l_buried"], "solved": st["l_solved"]},
                     "magic_check": st["magic"],
                     "layers": [(l.name, l.kind, l.z0, l.z1, l.er, l.rpsq) for l in st["stack"].layers]}}
    (OUT / "link.json").write_text(json.dumps(out, indent=1, sort_keys=True, default=float))
    return out
