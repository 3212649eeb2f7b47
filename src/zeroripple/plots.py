"""`make plots`: for every slice with a kit counterpart (its record's nearest_kit), its PRBS7 eye and
IDD(t) beside the kit cell's, at typ, at the slice's table rate, from the waveforms the
char and kit stages left in build/. PNG files into build/plots/ (never committed)."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from . import bench, kit, kitcells, measure


def _eye(ax, t, v, T, t0, title, unit="V"):
    sel = t >= t0
    ph = ((t[sel] - t0) % (2 * T)) / T
    ax.plot(ph, v[sel], ",", alpha=0.4)
    ax.set_xlabel("time / bit")
    ax.set_ylabel(unit)
    ax.set_title(title)


def plot_cell(rec, corner: str = "typ", out: Path | None = None) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    cell, kc, rate = rec.name, rec.nearest_kit, rec.table_rate
    T = 1e-9 / rate
    t0 = bench.SETTLE_BITS * T
    w = measure.load(kit.BUILD / "char" / "pex" / corner / f"{bench.bench_name(cell, rate)}.dat")
    k = measure.load(kit.BUILD / "kit" / corner / f"{kc}_{rate:g}g.dat")
    outp = kitcells.KIT[kc][2].lower()
    fig, ax = plt.subplots(2, 2, figsize=(12, 7))
    _eye(ax[0, 0], w["time"], w["v(z_p)"] - w["v(z_n)"], T, t0, f"{cell}: Z_P - Z_N eye, {rate:g} Gbit/s")
    _eye(ax[0, 1], k["time"], k[f"v({outp})"], T, t0, f"{kc}: {outp.upper()} eye, {rate:g} Gbit/s")
    for a, d, name in ((ax[1, 0], w, cell), (ax[1, 1], k, kc)):
        sel = d["time"] >= t0
        a.plot(d["time"][sel] * 1e9, d["i(vidd)"][sel] * 1e6)
        a.set_xlabel("time / ns")
        a.set_ylabel("IDD / uA")
        idd = d["i(vidd)"][sel]
        a.set_title(f"{name}: IDD, p-p/mean {np.ptp(idd) / np.mean(idd):.2f}")
    fig.tight_layout()
    out = out or kit.BUILD / "plots"
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{cell}_vs_{kc}_{corner}.png"
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path


def main() -> int:
    from . import library
    for rec in library.cells():
        if rec.nearest_kit:
            print(f"[plots] {plot_cell(rec)}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
