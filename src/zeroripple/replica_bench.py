"""The stated tests of cml_bias_replica, on extracted netlists: the static swing of a switched
cml_buf_x1 across corners, biased once by the replica and once by cml_tail_mirror, and the
replica loop's step response.

Swing bench (one per bias slice and corner, all benches of a corner in one ngspice process):
the bias slice fed with its reference current into IREF from a source with compliance to VDD
(as bias.py: the current falls to zero as IREF nears VDD), its VBIAS track driving the tail of
an extracted cml_buf_x1 whose input is held switched (A_P at VDD, A_N at VDD - swing) and a
capacitor CTRACK standing for the rest of the row's tails on the track (the replica's loop needs
>= ~1 pF there, see step_response). The supply ramps up from 0 and the circuit settles for
T_SETTLE; the swing is read at the end as V(Z_P) - V(Z_N) (the buffer's output levels, i.e. the
drop I_tail * R_load on its loaded rail plus the small drop on the off rail). A transient rather
than an operating point: a loop whose error amplifier has its inputs swapped runs away to a
rail, while an operating point can sit on its unstable equilibrium.

Corners: kit.CORNERS (typ, slow, fast: the MOS corner paired with its resistor corner) and
CROSS_CORNERS (a MOS corner with the other resistor corners, and the supply at the other end),
which show what the replica is for: the mirror's swing follows the resistor corner.

Step response: the replica, n_tails extracted cml_buf_x1 on the track (inputs held switched),
settled, then IREF steps by +10 %: the replica holds the swing (IREF only biases the loop),
VBIAS settles back; a mirror would move the swing by the full 10 %.
"""
from __future__ import annotations

import json
import math
from pathlib import Path

from . import bench, extract, kit, library, ngspice

CELL = "cml_bias_replica"
MIRROR = "cml_tail_mirror"       # the plain mirror it is compared with (library.BIAS)
LOAD = "cml_buf_x1"
SWING = 0.25                    # V, the library's stated swing
CTRACK = 2.5e-12                # F, the rest of the row's tails on the bias track (~45 tails)
T_RAMP = 50e-9
T_SETTLE = 1.5e-6
# a MOS corner with the other resistor corners and the other supply end (not in the kit's table);
# rc: the library corner whose extraction style its benches use (the one with the same MOS corner)
CROSS_CORNERS = {
    "typ_rwcs": dict(mos="mos_tt", res="res_wcs", vdd=1.20, temp=25.0, rc="typ"),
    "typ_rbcs": dict(mos="mos_tt", res="res_bcs", vdd=1.20, temp=25.0, rc="typ"),
    "slow_rbcs": dict(mos="mos_ss", res="res_bcs", vdd=1.08, temp=125.0, rc="slow"),
    "fast_rwcs": dict(mos="mos_ff", res="res_wcs", vdd=1.32, temp=-40.0, rc="fast"),
    "slow_hivdd": dict(mos="mos_ss", res="res_wcs", vdd=1.32, temp=125.0, rc="slow"),
    "fast_lovdd": dict(mos="mos_ff", res="res_bcs", vdd=1.08, temp=-40.0, rc="fast"),
}
# the replica's stated bound: spread (max - min over typ, slow, fast) of the static swing
SPREAD_BOUND = 0.010            # V, 4 % of the swing
SWING_TOL = 0.015               # V, every corner's swing within this of SWING (6 %)


class ReplicaBenchError(RuntimeError):
    pass


def corner_def(name: str) -> dict:
    if name in kit.CORNERS:
        return kit.CORNERS[name]
    if name in CROSS_CORNERS:
        return CROSS_CORNERS[name]
    raise ReplicaBenchError(f"corner '{name}' unknown: one of {sorted(kit.CORNERS) + sorted(CROSS_CORNERS)}")


def rc_corner(name: str) -> str:
    """The library corner whose extraction a bench at corner `name` includes."""
    return corner_def(name).get("rc", name)


def lib_lines(name: str) -> str:
    c = corner_def(name)
    m = ngspice.models_dir()
    return (f".lib {m / 'cornerMOSlv.lib'} {c['mos']}\n.lib {m / 'cornerRES.lib'} {c['res']}\n"
            f".temp {c['temp']:g}\n.option rshunt=1e12\n")


def _instance(netlist: Path, cell: str, node: dict, name: str) -> str:
    ports, _ = bench.parse_subckt(netlist, cell)
    missing = sorted(set(p.upper() for p in ports) - set(node))
    if missing:
        raise ReplicaBenchError(f"{netlist}: .subckt {cell} ports {ports}: no bench node for {missing}")
    return f"{name} {' '.join(node[p.upper()] for p in ports)} {cell}"


def _bias_lines(bias_net: Path, bias_cell: str, iref: float, run: Path, corner: str, step: float = 0.0,
                t_step: float = 0.0) -> list:
    """The bias slice (a hand CDL is translated into the run folder; an extraction in the
    corner's style), its reference current (compliance to VDD, optionally stepping by `step` at
    t_step) into IREF."""
    path = bench.to_spice(extract.at_corner(bias_net, rc_corner(corner)), bias_cell, run)
    inst = _instance(path, bias_cell, {"IREF": "iref", "VBIAS": "vbias", "VDD": "vdd", "VSS": "0"}, "Xb")
    scale = f"(1 + {step:g} * (time > {t_step:.6e}))" if step else "1"
    return [f".include {path}", inst,
            f"Bref 0 iref I = {iref:.6e} * {scale} * (1 - exp(-max(v(vdd) - v(iref), 0) / 0.05))"]


def _load_lines(load_net: Path, corner: str, n: int = 1) -> list:
    path = extract.at_corner(load_net, rc_corner(corner)).resolve()
    out = [f".include {path}"]
    for i in range(n):
        node = {"A_P": "a_p", "A_N": "a_n", "Z_P": f"z_p{i}", "Z_N": f"z_n{i}", "VBIAS": "vbias", "VDD": "vdd",
                "VSS": f"vss_l{i}"}
        out += [_instance(path, LOAD, node, f"Xl{i}"), f"Vl{i} vss_l{i} 0 DC 0"]
    return out


def write_swing_bench(bias_net: Path, bias_cell: str, load_net: Path, corner: str, run: Path, tag: str,
                      ctrack: float | None = None) -> Path:
    ctrack = CTRACK if ctrack is None else ctrack
    c = corner_def(corner)
    run.mkdir(parents=True, exist_ok=True)
    vdd = c["vdd"]
    sw = library.cell(LOAD).spec.swing
    iref = library.BIAS.spec.i_tail
    data = (run / f"{tag}.txt").resolve()
    lines = [f"* {tag}: static swing of a switched {LOAD} biased by {bias_cell} at {corner}",
             lib_lines(corner).rstrip(), *_bias_lines(bias_net, bias_cell, iref, run, corner), *_load_lines(load_net, corner),
             f"Ct vbias 0 {ctrack:.4e}",
             f"Vdd vdd 0 PWL(0 0 {T_RAMP:.3e} {vdd:.4f})",
             f"Vap a_p 0 PWL(0 0 {T_RAMP:.3e} {vdd:.4f})",
             f"Van a_n 0 PWL(0 0 {T_RAMP:.3e} {vdd - sw:.4f})",
             f"* output: {data}", ".control", f"tran 0.5n {T_SETTLE:.4e} 0 1n",
             f"meas tran zp find v(z_p0) at={T_SETTLE:.4e}",
             f"meas tran zn find v(z_n0) at={T_SETTLE:.4e}",
             f"meas tran vb find v(vbias) at={T_SETTLE:.4e}",
             f"meas tran it find i(vl0) at={T_SETTLE:.4e}",
             f"meas tran vbpp pp v(vbias) from={T_SETTLE * 0.8:.4e} to={T_SETTLE:.4e}",
             f"print zp zn vb it vbpp > {data}", ".endc", ".end"]
    path = run / f"{tag}.cir"
    path.write_text("\n".join(lines) + "\n")
    return path


def _run(paths: list, corner: str, out: Path):
    """One ngspice process for the benches of a corner (each bench carries its own model lines;
    a corner outside the kit's table runs under the 'typ' label in its own folder)."""
    if corner in kit.CORNERS:
        ngspice.run_corner(paths, corner, out)
    else:
        ngspice.run_corner(paths, "typ", out / corner)


def _read(path: Path) -> dict:
    return bench.read_op(path)


def swing_spread(replica_netlist, corners, out_dir, mirror_netlist=None, load_netlist=None) -> dict:
    """Static swing of an extracted cml_buf_x1 biased by the replica (replica_netlist) and by the
    extracted cml_tail_mirror, at each corner; both spreads (max - min over the corners) in mV and
    in % of the stated swing."""
    out = Path(out_dir)
    mirror_netlist = Path(mirror_netlist or library.BIAS.pex)
    load_netlist = Path(load_netlist or library.cell(LOAD).pex)
    for p in (Path(replica_netlist), mirror_netlist, load_netlist):
        if not p.exists():
            raise ReplicaBenchError(f"{p} missing: extract it first (python -m zeroripple pex ...)")
    res = {"replica": {}, "mirror": {}}
    for corner in corners:
        run = out / corner
        paths = [write_swing_bench(Path(replica_netlist), CELL, load_netlist, corner, run, f"replica_{corner}"),
                 write_swing_bench(mirror_netlist, MIRROR, load_netlist, corner, run, f"mirror_{corner}")]
        _run(paths, corner, out)
        for kind in res:
            v = _read(run / f"{kind}_{corner}.txt")
            res[kind][corner] = {"swing": v["zp"] - v["zn"], "z_p": v["zp"], "z_n": v["zn"], "vbias": v["vb"],
                                 "i_tail": v["it"], "vbias_pp_end": v["vbpp"], "vdd": corner_def(corner)["vdd"]}
    spread = {k: max(r["swing"] for r in v.values()) - min(r["swing"] for r in v.values()) for k, v in res.items()}
    return {"corners": list(corners), "swing_target": SWING, "ctrack": CTRACK, **res,
            "spread_mv": {k: v * 1e3 for k, v in spread.items()},
            "spread_pct": {k: v / SWING * 100 for k, v in spread.items()}}


LEVEL_TOL = 0.03                # V, the high output level within this of VDD (CML levels)


def swing_ok(result: dict, kind: str = "replica") -> bool:
    """The stated check at every corner: the swing within SWING_TOL of the stated swing, the
    high level at VDD (within LEVEL_TOL: a runaway tail pulls both rails down) and the track
    settled (no oscillation left at the end)."""
    return all(abs(r["swing"] - SWING) <= SWING_TOL and abs(r["z_p"] - r["vdd"]) <= LEVEL_TOL
               and r["vbias_pp_end"] < 1e-3 for r in result[kind].values())


def write_step_bench(replica_net: Path, load_net: Path, corner: str, run: Path, tag: str, n_tails: int,
                     step: float, t_step: float, t_stop: float, ctrack: float = 0.0) -> Path:
    c = corner_def(corner)
    run.mkdir(parents=True, exist_ok=True)
    vdd = c["vdd"]
    sw = library.cell(LOAD).spec.swing
    iref = library.BIAS.spec.i_tail
    data = (run / f"{tag}.dat").resolve()
    lines = [f"* {tag}: {CELL} step response, {n_tails} x {LOAD} on the track, IREF +{step:.0%} at {t_step:.3g} s",
             lib_lines(corner).rstrip(), *_bias_lines(replica_net, CELL, iref, run, corner, step, t_step),
             *_load_lines(load_net, corner, n_tails),
             *( [f"Ct vbias 0 {ctrack:.4e}"] if ctrack else []),
             f"Vdd vdd 0 PWL(0 0 {T_RAMP:.3e} {vdd:.4f})",
             f"Vap a_p 0 PWL(0 0 {T_RAMP:.3e} {vdd:.4f})",
             f"Van a_n 0 PWL(0 0 {T_RAMP:.3e} {vdd - sw:.4f})",
             f"* output: {data}", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
             f"tran 0.1n {t_stop:.4e} 0 0.2n", "linearize v(vbias) v(z_p0) v(z_n0)",
             f"wrdata {data} v(vbias) v(z_p0) v(z_n0)", ".endc", ".end"]
    path = run / f"{tag}.cir"
    path.write_text("\n".join(lines) + "\n")
    return path


def step_response(replica_netlist, out_dir, corner: str = "typ", n_tails: int = 32, step: float = 0.10,
                  t_step: float = 1.0e-6, t_stop: float = 1.6e-6, load_netlist=None, ctrack: float = 0.0,
                  tol: float = 1e-3) -> dict:
    """VBIAS and the first buffer's swing around a step of IREF: settling time (to within `tol`
    of the final VBIAS, for good), overshoot, ripple left at the end, swing before and after."""
    import numpy as np
    out = Path(out_dir)
    load_netlist = Path(load_netlist or library.cell(LOAD).pex)
    tag = f"step_{corner}_{n_tails}"
    path = write_step_bench(Path(replica_netlist), load_netlist, corner, out / corner, tag, n_tails, step,
                            t_step, t_stop, ctrack)
    _run([path], corner, out)
    a = np.loadtxt(out / corner / f"{tag}.dat", skiprows=1)
    t, vb, sw = a[:, 0], a[:, 1], a[:, 2] - a[:, 3]
    before = t < t_step
    after = t >= t_step
    v0, v1 = float(vb[before][-1]), float(vb[-1])
    late = t > t_stop - 0.15 * (t_stop - t_step)
    off = np.where(after & (np.abs(vb - v1) > tol))[0]
    settle = float(t[off[-1]] - t_step) if len(off) else 0.0
    dv = v1 - v0
    peak = float(np.max(vb[after]) if dv >= 0 else np.min(vb[after]))
    return {"corner": corner, "n_tails": n_tails, "ctrack": ctrack, "step": step, "t_step": t_step,
            "vbias_before": v0, "vbias_after": v1, "vbias_peak": peak,
            "overshoot": (peak - v1) / dv if abs(dv) > 1e-6 else (peak - v1),
            "settling_s": settle, "ripple_end": float(np.ptp(vb[late])),
            "swing_before": float(sw[before][-1]), "swing_after": float(sw[-1]),
            "swing_change": float(sw[-1] - sw[before][-1]),
            "settled": bool(settle < 0.9 * (t_stop - t_step) and np.ptp(vb[late]) < tol)}


def main(argv=None) -> int:
    """python -m zeroripple.replica_bench: the spreads (kit corners and the cross corners) and the
    step responses at typ/slow/fast for 32 and 64 tails, into build/replica/."""
    out = kit.BUILD / "replica"
    net = kit.BUILD / CELL / "pex" / f"{CELL}.pex.spice"
    res = {"kit": swing_spread(net, list(kit.CORNERS), out / "swing"),
           "cross": swing_spread(net, list(CROSS_CORNERS), out / "swing")}
    res["step"] = [step_response(net, out / "step", c, n) for c in kit.CORNERS for n in (32, 64)]
    (out / "replica.json").write_text(json.dumps(res, indent=1, default=float))
    k = res["kit"]
    print(f"[replica] spread typ/slow/fast: replica {k['spread_mv']['replica']:.1f} mV, "
          f"mirror {k['spread_mv']['mirror']:.1f} mV")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
