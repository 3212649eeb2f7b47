"""A small 2-D quasi-static field solver (finite volumes on a graded tensor grid) for the
capacitance matrix per unit length of a cross-section: rectangular perfect conductors in a
stack of planar dielectric layers, grounded box far away.

Used by itf_stack.py as an independent check of the closed-form effective permittivity (the real
cover: oxide beside TopMetal2, nitride over it, air) and of Magic's per-length capacitances.

Method: node potentials on a tensor grid whose lines include every conductor and dielectric
edge; cell permittivities; the 5-point finite-volume operator; conductor nodes Dirichlet.
The charge on a conductor is the net flux out of its nodes (the operator's row sums there).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

EPS0 = 8.8541878128e-12
C0 = 299792458.0


@dataclass
class Box:
    """A perfect conductor (x0, z0, x1, z1) in um; name; conductors with the same name are one."""
    name: str
    x0: float
    z0: float
    x1: float
    z1: float


def _axis(breaks, lo, hi, fine, grow=1.15, coarse=4.0):
    """Grid coordinates from lo to hi including every break, spacing <= fine near the breaks,
    growing geometrically away from them (capped at coarse)."""
    b = sorted({round(v, 6) for v in list(breaks) + [lo, hi] if lo <= v <= hi})
    pts = [b[0]]
    for a, c in zip(b[:-1], b[1:]):
        L = c - a
        if L <= 2 * fine:
            n = max(1, int(np.ceil(L / fine - 1e-9)))
            pts += list(np.linspace(a, c, n + 1)[1:])
            continue
        # grow from both ends towards the middle
        left, right = [a], [c]
        h = fine
        for _ in range(int(np.ceil(L / fine)) + 1):     # at most one step of `fine` each
            if right[-1] - left[-1] <= 2 * h:
                break
            left.append(left[-1] + h)
            right.append(right[-1] - h)
            h = min(h * grow, coarse)
        mid = right[-1] - left[-1]
        inner = list(np.linspace(left[-1], right[-1], max(1, int(np.ceil(mid / h))) + 1)[1:-1])
        pts += left[1:] + inner + right[::-1]
    return np.array(sorted(set(np.round(pts, 6))))


def solve(conductors: list[Box], layers: list[tuple[float, float, float]], ground_z: float | None,
          x_half: float = 80.0, z_top: float = 80.0, fine: float = 0.1, vacuum: bool = False):
    """Capacitance matrix per unit length (F/m) between the named conductors; the box (and a
    ground plane at ground_z if given: everything below it is ground) is the reference.

    layers: (z0, z1, eps_r) planar dielectrics (uncovered space is air); vacuum=True sets every
    eps_r to 1 (the C0 of the same geometry, for eps_eff = C/C0)."""
    import scipy.sparse as sp
    import scipy.sparse.linalg as spl
    names = list(dict.fromkeys(c.name for c in conductors))
    z_lo = ground_z if ground_z is not None else min(l[0] for l in layers) - 20.0
    xb = [c.x0 for c in conductors] + [c.x1 for c in conductors]
    zb = [c.z0 for c in conductors] + [c.z1 for c in conductors] + [l[0] for l in layers] + [l[1] for l in layers]
    x = _axis(xb, -x_half, x_half, fine)
    z = _axis(zb, z_lo, z_top, fine)
    nx, nz = len(x), len(z)
    # cell permittivity (cells between nodes)
    zc = 0.5 * (z[1:] + z[:-1])
    eps_row = np.ones(nz - 1)
    if not vacuum:
        for z0, z1, er in layers:
            eps_row[(zc > z0) & (zc < z1)] = er
    eps = np.repeat(eps_row[None, :], nx - 1, axis=0)      # (nx-1, nz-1), layers are planar
    dx, dz = np.diff(x), np.diff(z)
    idx = np.arange(nx * nz).reshape(nx, nz)
    rows, cols, vals = [], [], []
    # x-faces: between (i,j) and (i+1,j); face height spans half cells below and above z_j
    for j in range(nz):
        w_lo = dz[j - 1] / 2 if j > 0 else 0.0
        w_hi = dz[j] / 2 if j < nz - 1 else 0.0
        e_lo = eps[:, j - 1] if j > 0 else 0.0
        e_hi = eps[:, j] if j < nz - 1 else 0.0
        g = (e_lo * w_lo + e_hi * w_hi) / dx
        a, b = idx[:-1, j], idx[1:, j]
        rows += [a, b, a, b]; cols += [a, b, b, a]; vals += [g, g, -g, -g]
    for i in range(nx):
        w_lo = dx[i - 1] / 2 if i > 0 else 0.0
        w_hi = dx[i] / 2 if i < nx - 1 else 0.0
        e_lo = eps[i - 1, :] if i > 0 else 0.0
        e_hi = eps[i, :] if i < nx - 1 else 0.0
        g = (e_lo * w_lo + e_hi * w_hi) / dz
        a, b = idx[i, :-1], idx[i, 1:]
        rows += [a, b, a, b]; cols += [a, b, b, a]; vals += [g, g, -g, -g]
    A = sp.csr_matrix((np.concatenate(vals), (np.concatenate(rows), np.concatenate(cols))),
                      shape=(nx * nz, nx * nz))
    X, Z = np.meshgrid(x, z, indexing="ij")
    owner = np.full((nx, nz), -1)          # -2 ground, k conductor k
    owner[0, :] = owner[-1, :] = -2
    owner[:, 0] = owner[:, -1] = -2
    for c in conductors:
        k = names.index(c.name)
        m = (X >= c.x0 - 1e-9) & (X <= c.x1 + 1e-9) & (Z >= c.z0 - 1e-9) & (Z <= c.z1 + 1e-9)
        owner[m] = k
    owner = owner.ravel()
    free = np.where(owner == -1)[0]
    Aff = A[free][:, free].tocsc()
    lu = spl.splu(Aff)
    Cm = np.zeros((len(names), len(names)))
    for k in range(len(names)):
        phi = np.zeros(nx * nz)
        phi[owner == k] = 1.0
        rhs = -A[free] @ phi
        phi[free] = lu.solve(rhs)
        q = A @ phi
        for m in range(len(names)):
            Cm[m, k] = q[owner == m].sum() * EPS0      # per unit length: the um cancel
    Cm = 0.5 * (Cm + Cm.T)
    return names, Cm


def modes(Cm: np.ndarray, Cm0: np.ndarray) -> dict:
    """Even/odd (common/differential) mode capacitances per rail and effective permittivities of
    a symmetric two-conductor line from its capacitance matrices with and without dielectrics."""
    def m(C):
        c11, c12 = C[0, 0], -C[0, 1]
        return {"even": c11 - c12, "odd": c11 + c12}
    a, b = m(Cm), m(Cm0)
    out = {}
    for k in ("even", "odd"):
        out[k] = {"C": a[k], "eps_eff": a[k] / b[k], "Z0": 1 / (C0 * np.sqrt(a[k] * b[k]))}
    return out


def pair_modes(conductors: list[Box], layers, ground_z, pair=("L_P", "L_N"), **kw) -> dict:
    """Even/odd modes of a rail pair among other grounded conductors: the pair's 2x2 block of
    the capacitance matrix with and without the dielectrics (the other conductors grounded)."""
    names, c = solve(conductors, layers, ground_z, **kw)
    _, c0 = solve(conductors, layers, ground_z, vacuum=True, **kw)
    i = [names.index(p) for p in pair]
    return modes(c[np.ix_(i, i)], c0[np.ix_(i, i)])
