"""The abutment array: every slice side by side in a row, the same row flipped (FS) on top of
it, and tap slices at the row ends, so that the kit's DRC sees every abutment the library allows
(left/right neighbours, mirrored neighbours, shared rails of flipped rows)."""
from __future__ import annotations

from pathlib import Path

from .frame import frame

TOP = "zr_array"


def rows(cells: list[str]) -> list[list[tuple[str, bool]]]:
    """(cell, mirrored in x) per row; taps at both ends, each logic cell next to itself and its
    mirror image, and next to every other cell."""
    logic = [c for c in cells if c != "cml_tap"]
    r0 = ["cml_tap"] + [c for c in logic for _ in (0, 1)] + ["cml_tap"]
    r1 = ["cml_tap"] + list(reversed(logic)) + logic + ["cml_tap"]
    return [[(c, i % 2 == 1) for i, c in enumerate(r0)], [(c, False) for c in r1]]


def build(out: Path, gds: dict[str, Path]) -> Path:
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    for c, p in gds.items():
        ly.read(str(p))
    top = ly.create_cell(TOP)
    y = 0
    for ri, row in enumerate(rows(list(gds))):
        x = 0
        h = None
        for cell, mirror in row:
            c = ly.cell(cell)
            W = round(_width(ly, cell) / ly.dbu)
            H = round(frame().height / ly.dbu)
            h = H
            # row 1 is flipped about x (FS): its VDD edge meets row 0's VDD edge
            if ri == 0:
                t = kdb.Trans(kdb.Trans.M90, x + W, 0) if mirror else kdb.Trans(kdb.Trans.R0, x, 0)
            else:
                t = kdb.Trans(kdb.Trans.M0, x, 2 * H)
            top.insert(kdb.CellInstArray(c.cell_index(), t))
            x += W
        y += h
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out), kdb.SaveLayoutOptions())
    return out


def _width(ly, cell: str) -> float:
    """Slice width from its prBoundary."""
    import klayout.db as kdb
    from .gds import layer
    c = ly.cell(cell)
    return kdb.Region(c.begin_shapes_rec(layer(ly, "prBoundary"))).bbox().width() * ly.dbu
