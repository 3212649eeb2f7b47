"""No slice is a kit cell: a KLayout XOR of diffusion (Activ), poly (GatPoly) and first metal
(Metal1) between every slice of the library and every cell of the kit's sg13g2_stdcell GDS (read
from $PDK_ROOT at run time), under each of the four placements a row allows (R0, MX, MY, R180),
both aligned on their lower-left corners. A pair is equal when all three XORs are empty.

Cells of different outline cannot be equal; they are compared all the same (their XOR is not
empty), so that the check does not rest on the outline alone.
"""
from __future__ import annotations

from pathlib import Path

LAYERS = ("Activ", "GatPoly", "Metal1")
ORIENTS = ("R0", "MX", "MY", "R180")


def _regions(ly, cell, g) -> dict:
    import klayout.db as kdb
    return {n: kdb.Region(cell.begin_shapes_rec(ly.layer(*g[n]))).merged() for n in LAYERS}


def _placed(regs: dict, orient: str) -> dict:
    """The regions under an orientation, moved so that their joint bounding box starts at 0,0."""
    import klayout.db as kdb
    t = {"R0": kdb.Trans.R0, "MX": kdb.Trans.M0, "MY": kdb.Trans.M90, "R180": kdb.Trans.R180}[orient]
    moved = {n: r.transformed(t) for n, r in regs.items()}
    box = kdb.Box()
    for r in moved.values():
        box += r.bbox()
    d = kdb.Trans(-box.left, -box.bottom)
    return {n: r.transformed(d) for n, r in moved.items()}


def equal_pairs(slices: dict[str, Path], kit_gds: Path) -> dict:
    """{'pairs': n compared, 'equal': [(slice, kit cell, orientation), ...]}."""
    import klayout.db as kdb
    from . import kit
    g = kit.tech().gds_layers
    kly = kdb.Layout()
    kly.read(str(kit_gds))
    kit_cells = {c.name: _placed(_regions(kly, c, g), "R0") for c in kly.each_cell()
                 if c.name.startswith("sg13g2_") and not c.is_empty()}
    equal, n = [], 0
    for name, path in slices.items():
        ly = kdb.Layout()
        ly.read(str(path))
        regs = _regions(ly, ly.cell(name), g)
        for orient in ORIENTS:
            ours = _placed(regs, orient)
            for kc, theirs in kit_cells.items():
                n += 1
                if all((ours[lay] ^ theirs[lay]).is_empty() for lay in LAYERS):
                    equal.append((name, kc, orient))
    return {"pairs": n, "kit_cells": len(kit_cells), "slices": len(slices), "equal": equal}
