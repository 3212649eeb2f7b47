"""The demonstrator's bench: cml_mux21_demo (extracted) multiplexing two independent half-rate
PRBS7 streams into one full-rate stream, at a corner, over a list of full rates in ONE ngspice
session; its result per rate: bit errors, eye, swing, IDD p-p / mean of the whole row.

Stimuli (full-rate bit period T, all at the data level VDD - swing/2 +- swing/2, 20 ps edges):
  D0 = stream A, D1 = stream B (prbs.py), each one bit per 2T; D1's edges are T after D0's,
      so each input holds still for a whole T around the middle of its selected half period;
  CLK: a clock of period 2T, low around the middle of D0's bits (the selector passes D0),
      high around the middle of D1's bits (it passes D1): full-rate output bit 2k is D0[k],
      bit 2k+1 is D1[k] (Z = CLK ? D1 : D0, the cell's Verilog model).
  IREF: the bias reference current of cml_tail_mirror's spec into the row's own bias slice.
  Z_P, Z_N: 20 fF each (the driver is cml_buf_x2, whose own bench load that is).
Read-out as measure.py: the differential output is sampled once per full-rate bit at the phase
(scanned over two bits in T/16 steps) with the fewest errors, centred in the widest such run;
the eye is (lowest one - highest zero) over the mean one-zero distance at that phase. The
settled swing is Z_P's mean high minus mean low. IDD is the current into the row's VDD pin
over the measured bits.
"""
from __future__ import annotations

import json
from pathlib import Path

import numpy as np

from . import bench, extract, kit, library, measure, ngspice, prbs

CELL = "cml_mux21_demo"
RATES = (2.5, 3.0, 4.0, 5.0, 7.5)      # full rate, Gbit/s
HALF_BITS = prbs.PERIOD                # one whole PRBS7 period per input
CLOAD = 20e-15
EYE_MIN = measure.EYE_MIN               # as the slices' sweep


def expected(n_half: int) -> list[int]:
    """The full-rate output bits: D0[k], D1[k] interleaved."""
    a, b = prbs.stream("A", n_half), prbs.stream("B", n_half)
    return [x for k in range(n_half) for x in (a[k], b[k])]


def write(netlist: Path, corner: str, rate: float, out_dir: Path) -> tuple[Path, dict]:
    c = ngspice.corner(corner)
    run = Path(out_dir) / corner
    run.mkdir(parents=True, exist_ok=True)
    netlist = extract.at_corner(netlist, corner)        # the corner's own extraction style
    ports, _ = bench.parse_subckt(netlist, CELL)
    vdd, swing = c["vdd"], library.cell("cml_buf_x1").spec.swing
    T = 1e-9 / rate
    n_half = bench.SETTLE_BITS // 2 + HALF_BITS
    node = {p: p.lower() for p in ports}
    node.update({"VDD": "vdd_dut", "VSS": "0"})
    hi, lo = vdd, vdd - swing
    lines = [f"* {CELL} at {rate:g} Gbit/s (two {rate / 2:g} Gbit/s PRBS7 streams), corner {corner}",
             ngspice.lib_lines(corner).rstrip(), f".include {Path(netlist).resolve()}",
             f"Xdut {' '.join(node[p] for p in ports)} {CELL}",
             f"vdd vdd 0 DC {vdd:.4f}", "Vidd vdd vdd_dut DC 0",
             f"Iref 0 iref DC {library.BIAS.spec.i_tail:.6e}",
             f"Cp z_p 0 {CLOAD:.4e}", f"Cn z_n 0 {CLOAD:.4e}"]
    o = bench.OFFSET
    srcs = {"d0": (prbs.stream("A", n_half), 2 * T, o),
            "d1": (prbs.stream("B", n_half), 2 * T, o + T),
            # half periods of T from T/2 before D0's edge: high (D1 selected), then low from
            # T/2 to 3T/2 after it (D0 selected), high from 3T/2 to 5T/2 (D1), ...
            "clk": ([1, 0] * n_half, T, o - T / 2)}
    for name, (bits, per, off) in srcs.items():
        lines.append(f"V{name}p {name}_p 0 " + prbs.pwl_text(prbs.pwl(bits, per, hi, lo, bench.EDGE, off)))
        lines.append(f"V{name}n {name}_n 0 " + prbs.pwl_text(prbs.pwl(bits, per, lo, hi, bench.EDGE, off)))
    data = (run / f"{CELL}_{rate:g}g.dat").resolve()
    vecs = ["v(z_p)", "v(z_n)", "i(vidd)"]
    lines += [f".tran 1e-12 {2 * n_half * T:.6e} 0 {min(2e-12, T / 50):.3e}", f"* output: {data}", ".control",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "run",
              f"linearize {' '.join(vecs)}", f"wrdata {data} {' '.join(vecs)}", ".endc", ".end"]
    path = run / f"{CELL}_{rate:g}g.cir"
    path.write_text("\n".join(lines) + "\n")
    return path, dict(corner=corner, rate_gbps=rate, period=T, n_half=n_half, vdd=vdd, swing=swing,
                      data=str(data))


def measure_run(meta: dict) -> dict:
    w = measure.load(meta["data"])
    t, T = w["time"], meta["period"]
    zp, zd = w["v(z_p)"], w["v(z_p)"] - w["v(z_n)"]
    want = np.array(expected(meta["n_half"]))
    n = len(want)
    # slot j: the selector passes bit j from the clock edge (j + 1/2) T after D0's first edge
    # (50 % points); the clock-to-Z delay runs from that edge to Z's zero crossing
    slot = (np.arange(n) + 0.5) * T + bench.OFFSET + bench.EDGE / 2
    ks = np.arange(bench.SETTLE_BITS, n - 2)
    phis = np.arange(0, 32) * T / 16
    errs = np.array([int(np.sum((np.interp(slot[ks] + p, t, zd) > 0) != want[ks].astype(bool))) for p in phis])
    best = int(errs.min())
    runs, cur = [], []
    for i, e in enumerate(errs):
        if e == best:
            cur.append(i)
        elif cur:
            runs, cur = runs + [cur], []
    runs += [cur] if cur else []
    widest = max(runs, key=len)
    phi = phis[widest[len(widest) // 2]]
    one = want[ks].astype(bool)
    sd, sp = np.interp(slot[ks] + phi, t, zd), np.interp(slot[ks] + phi, t, zp)
    dist = float(sd[one].mean() - sd[~one].mean())
    # the settled swing: bits equal to the two before them (the output has had two bits)
    held = (want[ks] == want[ks - 1]) & (want[ks] == want[ks - 2])
    settled = float(sp[held & one].mean() - sp[held & ~one].mean())
    delays = measure.edge_delays(t, zd, 0.0, slot, want, bench.SETTLE_BITS, n, T)
    m = (t >= slot[ks[0]]) & (t <= slot[ks[-1]])
    tm, idd = t[m], w["i(vidd)"][m]
    mean = float(np.trapezoid(idd, tm) / (tm[-1] - tm[0]))
    return {"corner": meta["corner"], "rate_gbps": meta["rate_gbps"], "bit_errors": best,
            "bits_checked": int(len(ks)), "eye_frac": float(sd[one].min() - sd[~one].max()) / dist,
            "swing_se": float(sp[one].mean() - sp[~one].mean()), "swing_settled": settled,
            "sample_phase_ps": float(phi * 1e12),
            "clk_to_z_ps": float(np.mean(delays) * 1e12) if delays else float("nan"),
            **{f"clk_to_z_{k}_ps": _mean_ps(measure.edge_delays(t, zd, 0.0, slot, want, bench.SETTLE_BITS, n, T, d))
               for k, d in (("rise", 1), ("fall", -1))},
            "idd_mean": mean, "idd_pp": float(idd.max() - idd.min()),
            "ripple": float(idd.max() - idd.min()) / mean,
            "bits_out": [int(b) for b in (sd > 0)], "bits_want": [int(b) for b in want[ks]]}


def _mean_ps(delays) -> float:
    return float(np.mean(delays) * 1e12) if delays else float("nan")


def run(netlist: Path, corner: str, out_dir: Path, rates=RATES) -> dict:
    """Every rate at `corner` in one ngspice session: {'rates': {rate: result}, 'max_rate_gbps'}
    (the highest rate below which every rate has zero bit errors and an eye above EYE_MIN)."""
    paths, metas = [], []
    for r in rates:
        p, m = write(netlist, corner, r, out_dir)
        paths.append(p)
        metas.append(m)
    ngspice.run_corner(paths, corner, out_dir)
    res = {f"{m['rate_gbps']:g}": measure_run(m) for m in metas}
    best = 0.0
    for r in rates:
        x = res[f"{r:g}"]
        if x["bit_errors"] or x["eye_frac"] < EYE_MIN:
            break
        best = r
    return {"rates": res, "max_rate_gbps": best, "eye_min": EYE_MIN}


def model_bits(vfile: Path, n_half: int, work: Path) -> list[int]:
    """The committed Verilog model of the demonstrator in Icarus on the same two streams: Z_P in
    each full-rate slot (CLK low: D0[k], then CLK high: D1[k])."""
    import subprocess
    a, b = prbs.stream("A", n_half), prbs.stream("B", n_half)
    lines = ["`timescale 1ps/1fs", "module tb;", "  reg D0_P, D0_N, D1_P, D1_N, CLK_P, CLK_N, IREF;",
             "  wire Z_P, Z_N, VBIAS, VDD, VSS;",
             f"  {CELL} dut (.D0_P(D0_P), .D0_N(D0_N), .D1_P(D1_P), .D1_N(D1_N), .CLK_P(CLK_P), .CLK_N(CLK_N),",
             "    .Z_P(Z_P), .Z_N(Z_N), .IREF(IREF), .VBIAS(VBIAS), .VDD(VDD), .VSS(VSS));",
             "  initial begin", "    IREF = 1'b1;"]
    for k in range(n_half):
        lines += [f"    D0_P = 1'b{a[k]}; D0_N = 1'b{1 - a[k]}; CLK_P = 1'b0; CLK_N = 1'b1; #490;",
                  '    $display("%b", Z_P); #10;',
                  f"    D1_P = 1'b{b[k]}; D1_N = 1'b{1 - b[k]}; CLK_P = 1'b1; CLK_N = 1'b0; #490;",
                  '    $display("%b", Z_P); #10;']
    lines += ["    $finish;", "  end", "endmodule"]
    work.mkdir(parents=True, exist_ok=True)
    (work / "tb.v").write_text("\n".join(lines) + "\n")
    exe = work / "tb.vvp"
    p = subprocess.run([kit.tool("iverilog"), "-g2012", "-o", str(exe), str(work / "tb.v"), str(vfile)],
                       capture_output=True, text=True)
    if p.returncode:
        raise RuntimeError(f"iverilog failed on {vfile}: {p.stderr.strip()}")
    p = subprocess.run([kit.tool("vvp"), "-n", str(exe)], capture_output=True, text=True)
    return [int(x) for x in p.stdout.split() if x in ("0", "1")]
