"""Measurements from a PRBS bench's waveforms (wrdata ASCII under <out_dir>/<corner>/).

* bits: the differential output Z_P - Z_N is sampled once per bit at phase `phi` after the
  bit's input 50 % crossing (boundary + offset + edge/2), skipping the first settle bits, and
  compared with the model (buf Z = A, sel2 Z = S ? D1 : D0) of the same bit. phi is scanned
  over (0, 2T] in T/16 steps (a latency of up to one bit); the reported bit_errors is the
  minimum over phi, and the output is sampled at the centre of the widest error-free phi run.
* delay: mean time from each model output transition's input 50 % crossing to the next
  differential output zero crossing of the same direction (within 2 bits).
* swing_settled: the same, only where every input has held for two bits (the stated swing);
* swing_se: mean high minus mean low of Z_P at the sampling instants; swing_diff_pp: the same
  for Z_P - Z_N; eye_frac: (min of the ones - max of the zeros) of Z_P - Z_N at the sampling
  instant, over swing_diff_pp.
* i_tail: mean current out of the VSS pin; idd_mean / idd_pp: time-weighted mean and
  peak-to-peak of the current into the VDD pin over the measured bits; ripple = pp / mean;
  iss_ripple: the same of the ground current (a local capacitor from the cell's own supply
  node to VSS would move IDD's ripple into the ground current, which an analog front end
  sees as well: both are reported).
"""
from __future__ import annotations

import json
from pathlib import Path

import numpy as np

from . import bench, prbs
from .topology import CLOCK, model

EYE_MIN = 0.25       # eye opening / swing for a rate to count as passing (the sweep, the demonstrator)


class MeasureError(RuntimeError):
    pass


def load(path) -> dict[str, np.ndarray]:
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"waveform file {path} missing: run ngspice.run_corner first")
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {n.lower(): data[:, i] for i, n in enumerate(names)}


def edge_delays(t, sig, level: float, t_in, want, skip: int, n: int, T: float,
                direction: int = 0) -> list[float]:
    """Delays [s] from each model output transition's input 50 % crossing (t_in of that bit)
    to the next crossing of `level` by `sig` in the same direction, within two bits; direction
    +1 / -1: the rising / falling output transitions only (0: both)."""
    delays = []
    for k in range(skip, n - 2):
        if want[k] == want[k - 1] or (direction and (1 if want[k] else -1) != direction):
            continue
        t0 = t_in[k]
        sel = (t >= t0 - T / 4) & (t <= t0 + 2 * T)
        tt, dd = t[sel], sig[sel] - level
        sgn = 1 if want[k] else -1
        x = np.nonzero((sgn * dd[:-1] < 0) & (sgn * dd[1:] >= 0))[0]
        x = x[tt[x] >= t0 - T / 4]
        if len(x):
            i = x[0]
            tc = tt[i] + (0 - dd[i]) * (tt[i + 1] - tt[i]) / (dd[i + 1] - dd[i])
            delays.append(tc - t0)
    return delays


def crossing(t, v, t0: float, t1: float, level: float, rising: bool) -> float | None:
    """The first time in [t0, t1] that v crosses `level` going up (rising) or down, linearly
    interpolated between the samples; None when it does not."""
    sel = (t >= t0) & (t <= t1)
    tt, dd = t[sel], (v[sel] - level) * (1 if rising else -1)
    x = np.nonzero((dd[:-1] < 0) & (dd[1:] >= 0))[0]
    if not len(x):
        return None
    i = x[0]
    return float(tt[i] + (0 - dd[i]) * (tt[i + 1] - tt[i]) / (dd[i + 1] - dd[i]))


# a delay is an average over at least this many measured output edges
MIN_EDGES = 10


def bench_failure(m: dict) -> str | None:
    """Why a PRBS bench's delay cannot be used (bit errors, too few timed edges), else None."""
    if m["bit_errors"] or m["delay_n"] < MIN_EDGES:
        return f"{m['bit_errors']} bit errors, {m['delay_n']} timed edges (at least {MIN_EDGES})"
    return None


def measure(cell_name: str, corner: str, out_dir, rate_gbps: float, tag: str = "") -> dict:
    run = Path(out_dir) / corner
    name = bench.bench_name(cell_name, rate_gbps, tag=tag)
    meta_p = run / f"{name}.json"
    if not meta_p.exists():
        raise MeasureError(f"{meta_p} missing: write the bench with bench.write_benches first")
    meta = json.loads(meta_p.read_text())
    w = load(meta["data"])
    t = w["time"]
    zp, zn = w["v(z_p)"], w["v(z_n)"]
    zd = zp - zn
    T, n, skip = meta["period"], meta["nbits"], meta["settle_bits"]
    t_in = np.arange(n) * T + meta["offset"] + meta["edge"] / 2     # input 50 % crossings
    bits = {pin: prbs.stream(s, n) for pin, s in meta["streams"].items() if s != CLOCK}
    want = np.array(model(meta["topology"], bits))
    ks = np.arange(skip, n - 2)

    phis = np.arange(1, 33) * T / 16
    if CLOCK in meta["streams"].values():
        # a clocked cell is read while it holds and its data input has already moved on: the
        # first fifth of the next bit (clock low, D changed at the bit edge): a cell that only
        # passes D through, or gates it with the clock, fails there
        frac = (phis / T) % 1.0
        phis = phis[(frac <= 0.2) & (phis >= T)]
    errs = []
    for phi in phis:
        got = np.interp(t_in[ks] + phi, t, zd) > 0
        errs.append(int(np.sum(got != want[ks].astype(bool))))
    errs = np.array(errs)
    best = errs.min()
    # centre of the widest run of phases with the minimum error count
    runs, cur = [], []
    for i, e in enumerate(errs):
        if e == best:
            cur.append(i)
        else:
            if cur:
                runs.append(cur)
            cur = []
    if cur:
        runs.append(cur)
    widest = max(runs, key=len)
    phi = phis[widest[len(widest) // 2]]
    ts = t_in[ks] + phi
    one = want[ks].astype(bool)
    sd, sp = np.interp(ts, t, zd), np.interp(ts, t, zp)
    if one.all() or (~one).all():
        raise MeasureError("model output never toggles: stimulus problem")
    swing_se = float(sp[one].mean() - sp[~one].mean())
    # settled swing: samples where every input has held its value for two bits (a whole bit
    # before the sampled one: the output has had a bit period to settle; the stated swing)
    kk = np.array(ks)
    st = np.ones(len(kk), dtype=bool)
    for b in bits.values():
        b = np.array(b)
        st &= b[kk] == b[kk - 1]
    if st[one].any() and st[~one].any():
        swing_settled = float(sp[st & one].mean() - sp[st & ~one].mean())
    else:
        swing_settled = swing_se
    swing_diff = float(sd[one].mean() - sd[~one].mean())
    out_high, out_low = float(sp[one].mean()), float(sp[~one].mean())
    eye = float(sd[one].min() - sd[~one].max())

    delays = edge_delays(t, zd, 0.0, t_in, want, skip, n, T)
    # output transition time: 20-80 % of the settled differential levels, on output edges
    hi_l, lo_l = float(sd[st & one].mean()) if (st & one).any() else float(sd[one].mean()), \
        float(sd[st & ~one].mean()) if (st & ~one).any() else float(sd[~one].mean())
    slews = []
    for k in range(skip, n - 2):
        if want[k] == want[k - 1]:
            continue
        sel = (t >= t_in[k] - T / 4) & (t <= t_in[k] + 2 * T)
        tt, dd = t[sel], zd[sel]
        a, b = lo_l + 0.2 * (hi_l - lo_l), lo_l + 0.8 * (hi_l - lo_l)
        if not want[k]:
            a, b, dd = -b, -a, -dd
        ia, ib = np.nonzero(dd >= a)[0], np.nonzero(dd >= b)[0]
        if len(ia) and len(ib) and tt[ib[0]] > tt[ia[0]]:
            slews.append(tt[ib[0]] - tt[ia[0]])
    m = (t >= t_in[skip]) & (t <= t_in[n - 2])
    tm = t[m]
    span = tm[-1] - tm[0]
    idd = w["i(vidd)"][m]
    iss = w["i(viss)"][m]
    idd_mean = float(np.trapezoid(idd, tm) / span)
    i_tail = float(np.trapezoid(iss, tm) / span)
    idd_pp = float(idd.max() - idd.min())
    iss_pp = float(iss.max() - iss.min())
    # input capacitance of each input rail: charge it draws per transition over the swing
    cin = {}
    for pin, sname in meta["streams"].items():
        key = f"i(v{pin.lower()}p)"
        if key in w and pin in bits:
            b = np.array(bits[pin])
            ntr = int(np.sum(b[skip + 1:n - 1] != b[skip:n - 2]))
            q = float(np.trapezoid(np.abs(w[key][m]), tm))
            cin[pin] = q / max(ntr, 1) / meta.get("in_swing", {}).get(pin, meta["swing"])
    return {"cell": cell_name, "corner": corner, "rate_gbps": rate_gbps,
            "swing_se": swing_se, "swing_diff_pp": swing_diff, "swing_settled": swing_settled,
            "out_high": out_high, "out_low": out_low,
            "delay_ps": float(np.mean(delays) * 1e12) if delays else float("nan"),
            "delay_n": len(delays), "i_tail": i_tail, "idd_mean": idd_mean, "idd_pp": idd_pp,
            "ripple": idd_pp / idd_mean if idd_mean > 0 else float("inf"),
            "iss_pp": iss_pp, "iss_ripple": iss_pp / abs(i_tail) if i_tail else float("inf"),
            "bit_errors": int(best), "bits_checked": int(len(ks)),
            "eye_frac": eye / swing_diff if swing_diff > 0 else float("-inf"),
            "sample_phase_ps": float(phi * 1e12), "swing_spec": meta["swing"],
            "bits_out": [int(b) for b in (sd > 0)], "bit_index0": int(ks[0]),
            "slew_ps": float(np.mean(slews) * 1e12) if slews else float("nan"),
            "cin_f": cin}
