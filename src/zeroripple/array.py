"""The abutment array: every slice side by side in a row, then three rows stacked as a placer
stacks them (FS, N, FS: each row shares an edge with the next, VDD with VDD, VSS with VSS) with
every slice over itself at the same x, and tap slices at the row ends, so that the kit's DRC sees
every abutment the library allows (left/right neighbours, mirrored neighbours, both shared rails
of flipped rows with the same shapes facing each other across them)."""
from __future__ import annotations

from pathlib import Path

from .frame import frame, kit_cell_size

TOP = "zr_array"


def rows(cells: list[str]) -> list[list[tuple[str, bool]]]:
    """(cell, mirrored in x) per row; taps at both ends, each logic cell next to itself and its
    mirror image, and next to every other cell; rows 1 to 3 alike (each slice above itself)."""
    logic = [c for c in cells if c != "cml_tap"]
    r0 = ["cml_tap"] + [c for c in logic for _ in (0, 1)] + ["cml_tap"]
    r1 = ["cml_tap"] + list(reversed(logic)) + logic + ["cml_tap"]
    return [[(c, i % 2 == 1) for i, c in enumerate(r0)]] + [[(c, False) for c in r1]] * 3


def build(out: Path, gds: dict[str, Path]) -> Path:
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    for c, p in gds.items():
        _read(ly, p)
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
            # odd rows are flipped about x (FS): row 1's VDD edge meets row 0's, row 2's VSS
            # edge row 1's, row 3's VDD edge row 2's
            if ri % 2 == 0:
                t = kdb.Trans(kdb.Trans.M90, x + W, ri * H) if mirror else kdb.Trans(kdb.Trans.R0, x, ri * H)
            else:
                t = kdb.Trans(kdb.Trans.M0, x, (ri + 1) * H)
            top.insert(kdb.CellInstArray(c.cell_index(), t))
            x += W
        y += h
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out), kdb.SaveLayoutOptions())
    return out


def _read(ly, gds: Path):
    """Read a slice's GDS into the array's layout. A row slice (cml_dff, cml_mux21_demo) holds
    other slices as sub-cells under their own names: those copies are renamed rather than
    merged into the slices of the same name (a merge would add their shapes twice)."""
    import klayout.db as kdb
    opt = kdb.LoadLayoutOptions()
    opt.cell_conflict_resolution = kdb.LoadLayoutOptions.CellConflictResolution.RenameCell
    ly.read(str(gds), opt)


def _width(ly, cell: str) -> float:
    """Slice width from its prBoundary."""
    import klayout.db as kdb
    from .gds import layer
    c = ly.cell(cell)
    return kdb.Region(c.begin_shapes_rec(layer(ly, "prBoundary"))).bbox().width() * ly.dbu


# ------------------------------------------------------------------ beside the kit's own cells
KIT_TOP = "zr_kit_array"
KIT_NEIGHBOURS = ("sg13g2_inv_1", "sg13g2_fill_1")   # a cell with devices at its edges, and a filler


def kit_rows_fill(width_sites: int, cells: dict) -> list[str]:
    """Kit cells tiling a row of width_sites sites: inv_1 as often as it fits, fill_1 the rest."""
    inv, fill = KIT_NEIGHBOURS
    n_inv, rest = divmod(width_sites, cells[inv])
    return [inv] * n_inv + [fill] * rest


def build_kit_neighbours(out: Path, gds: dict[str, Path], kit_gds: Path) -> Path:
    """Every slice between columns of kit cells (their rows N, FS, N beside the slice's three)
    with a row of kit cells below (FS, sharing the slice's bottom VSS rail) and above (FS,
    sharing its top VDD rail), as the kit's flow places them: the slices' edges must meet the
    kit cells' ties, implants and wells without a DRC error."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    ly.read(str(kit_gds))
    for c, p in gds.items():
        _read(ly, p)
    f = frame()
    H, R, S = round(f.height / ly.dbu), round(f.row_h / ly.dbu), round(f.site_w / ly.dbu)
    sites = {k: round(kit_cell_size(k)[0] / f.site_w) for k in KIT_NEIGHBOURS}
    top = ly.create_cell(KIT_TOP)

    def put(cell, x, row, flip):
        """A kit cell in kit row `row` (row 0 = the slice's bottom row), N or FS (flip)."""
        c = ly.cell(cell)
        y0 = row * R
        t = kdb.Trans(kdb.Trans.M0, x, y0 + R) if flip else kdb.Trans(kdb.Trans.R0, x, y0)
        top.insert(kdb.CellInstArray(c.cell_index(), t))

    inv = KIT_NEIGHBOURS[0]
    x = 0
    col = sites[inv] * S
    for cell in gds:
        # a kit column left of the slice: rows 0 (N), 1 (FS), 2 (N)
        for row in range(3):
            put(inv, x, row, row % 2 == 1)
        x += col
        w = round(_width(ly, cell) / ly.dbu)
        top.insert(kdb.CellInstArray(ly.cell(cell).cell_index(), kdb.Trans(kdb.Trans.R0, x, 0)))
        xx = x - col
        # below (FS) and above (FS), from the left kit column over the slice; the last
        # column's share after the loop
        for k in kit_rows_fill(round((w + col) / S), sites):
            put(k, xx, -1, True)
            put(k, xx, 3, True)
            xx += sites[k] * S
        x += w
    for row in range(3):
        put(inv, x, row, row % 2 == 1)
    put(inv, x, -1, True)
    put(inv, x, 3, True)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out), kdb.SaveLayoutOptions())
    return out
