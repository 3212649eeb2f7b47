"""GDS export of a PDKMaster slice, plus the marking layers PDKMaster cannot draw.

PDKMaster draws no PolyRes on its Rppd/Rsil and no EXTBlock; without them the kit's LVS reads the
resistor as plain poly and shorts its ends. The kit's own rppd PCell puts EXTBlock over the whole
resistor (its pSD outline) and PolyRes over the salicide-blocked body; this klayout.db step does
the same, from the shapes PDKMaster drew, and adds the prBoundary of the slice.
"""
from __future__ import annotations

from pathlib import Path

from . import kit


def layer(ly, name: str, text: bool = False):
    g = kit.tech().textgds_layers if text else kit.tech().gds_layers
    n, d = g[name]
    return ly.layer(n, d)


POLYRES = (128, 0)   # the kit's PolyRes drawing layer (not a PDKMaster primitive)


def mark_resistors(ly, cell):
    """Mark the resistors drawn in `cell` itself (not in its sub-cells, which get their own
    marks), so that a resistor is extracted in the cell that holds it."""
    import klayout.db as kdb
    poly = kdb.Region(cell.shapes(layer(ly, "GatPoly")))
    sal = kdb.Region(cell.shapes(layer(ly, "SalBlock")))
    res = kdb.Region(cell.shapes(layer(ly, "RES")))
    psd = kdb.Region(cell.shapes(layer(ly, "pSD"))).merged()
    polyres = ly.layer(*POLYRES)
    body_ppd = poly & sal                  # rppd body
    body_sil = poly & res                  # rsil body
    cell.shapes(polyres).insert(body_ppd + body_sil)
    ext = psd.interacting(sal)             # rppd outline = its own pSD
    if not body_sil.is_empty():
        ext = ext + body_sil.sized(kit.prim("EXTBlock").min_width * 1000 // 1)  # around rsil
    cell.shapes(layer(ly, "EXTBlock")).insert(ext.merged())


def export(slice_layout, path: Path) -> Path:
    """Write the slice's GDS (top cell = slice name) to path."""
    import klayout.db as kdb
    from pdkmaster.io.klayout import export2db
    ihp = kit.tech()
    lay = slice_layout.ly.layout
    ly = export2db(lay, gds_layers=ihp.gds_layers, textgds_layers=ihp.textgds_layers,
                   cell_name=slice_layout.name, add_pin_label=True, merge=True)
    ly.dbu = 0.001
    cell = ly.cell(slice_layout.name)
    for c in ly.each_cell():
        mark_resistors(ly, c)
    bnd = layer(ly, "prBoundary")
    cell.shapes(bnd).insert(kdb.DBox(0, 0, slice_layout.width, slice_layout.f.height))
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp.gds")
    ly.write(str(tmp))
    tmp.replace(path)
    return path
