"""Parasitic extraction with Magic into build/<cell>/pex/: every net's capacitance to substrate
and the coupling capacitance between nets (the klayout-pex 'CC' mode's content), device
junction areas and perimeters from the layout.

Parallel fingers with identical terminals are merged into one device line with a multiplier
(`ext2spice merge conservative`): the same circuit, eight to ten times faster in ngspice,
which is what lets every corner and the rate sweep run in CI on two cores. Wire resistance is
not extracted (the loads are 0.8-1.9 kohm; the longest signal lane is a few tens of
milliohms of Metal3).

The result is a SPICE subcircuit named like the cell whose ports carry the same names as the
hand CDL (their order may differ: benches connect by name)."""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

from . import kit

HEAD = """\
random seed {seed}
gds flatten true
gds read {gds}
load {cell}
"""
# one extraction per corner, in the style flow/constraints.toml pairs with it
CORNER = """\
extract style {style}
extract do capacitance
extract do coupling
extract do local
extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice merge conservative
ext2spice subcircuit top on
ext2spice -o {out}
"""


def corner_path(netlist: Path, corner: str) -> Path:
    """Where extract.run writes the extraction of one corner beside `netlist` (<cell>.pex.spice)."""
    p = Path(netlist)
    return p.with_name(p.name[:-len(".pex.spice")] + f".{corner}.pex.spice")


def at_corner(netlist, corner: str) -> Path:
    """The netlist a bench at `corner` includes: for an extraction (<cell>.pex.spice, written by
    run()), the one in the style the corner pairs with (flow/constraints.toml); a hand CDL as it
    is."""
    p = Path(netlist)
    if not p.name.endswith(".pex.spice"):
        return p
    if corner not in kit.CORNERS:
        raise ValueError(f"corner '{corner}' pairs with no extraction style: one of {', '.join(kit.CORNERS)}")
    base = corner
    stem = p.name[:-len(".pex.spice")]
    if stem.rsplit(".", 1)[-1] in kit.CORNERS:          # already one corner's extraction
        p = p.with_name(stem.rsplit(".", 1)[0] + ".pex.spice")
    q = corner_path(p, base)
    if not q.exists():
        raise RuntimeError(f"{q} missing: extract {p.name} again (make pex) to get every corner's style")
    return q.resolve()


def run(gds: Path, cell: str, out_dir: Path) -> Path:
    """Extract gds/cell; returns the path of the extracted .spice netlist."""
    out_dir = Path(out_dir)
    if out_dir.exists():
        shutil.rmtree(out_dir)
    out_dir.mkdir(parents=True)
    rc = kit.kit_path("libs.tech", "magic", "ihp-sg13g2.magicrc")
    out = out_dir / f"{cell}.pex.spice"
    script = out_dir / "extract.tcl"
    flat = flatten(Path(gds), cell, out_dir / f"{cell}.flat.gds")
    from . import constraints
    tcl = HEAD.format(seed=constraints.load()["seeds"]["magic"], gds=flat.resolve(), cell=cell)
    for corner, c in kit.CORNERS.items():
        tcl += CORNER.format(style=c["bench_extraction"], out=corner_path(out, corner).resolve())
    script.write_text(tcl + "quit -noprompt\n")
    p = subprocess.run([kit.tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                       cwd=out_dir, capture_output=True, text=True)
    (out_dir / "magic.log").write_text(p.stdout + p.stderr)
    missing = [corner_path(out, k).name for k in kit.CORNERS if not corner_path(out, k).exists()]
    if missing:
        raise RuntimeError(f"Magic wrote no netlist {', '.join(missing)} for {cell}; see {out_dir}/magic.log")
    # Magic keeps the style it had when it does not know the one asked for: each must have been set
    styles = re.findall(r'^Extraction style is now "(\S+)"', p.stdout, re.M)
    want = [c["bench_extraction"] for c in kit.CORNERS.values()]
    if styles != want:
        raise RuntimeError(f"Magic extracted {cell} in the styles {styles}, not {want} (flow/constraints.toml); "
                           f"see {out_dir}/magic.log")
    # the stamp the Makefile tracks, written last: the first corner's (typ) extraction
    shutil.copyfile(corner_path(out, next(iter(kit.CORNERS))), out)
    return out


def flatten(gds: Path, cell: str, dst: Path) -> Path:
    """A flat copy of the cell for extraction. Magic extracts a hierarchy cell by cell and then
    the parent's interaction areas; where two abutted slices' rail ties meet across their
    edge it counted the junction areas of the parts' inner nodes twice (cml_dff: the slave's
    tail and pair nodes at about twice the master's). Flat, each shape is counted once."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise RuntimeError(f"no cell {cell} in {gds}")
    # the parts' own pin labels name nets of the parent otherwise (the master's Q_P is the
    # dff's M_P): only the top cell's labels survive the flattening
    for c in ly.each_cell():
        if c.cell_index() != top.cell_index():
            for li in ly.layer_indexes():
                texts = [sh for sh in c.shapes(li).each() if sh.is_text()]
                for sh in texts:
                    c.shapes(li).erase(sh)
    top.flatten(True)
    ly.write(str(dst))
    return dst


def ports(netlist: Path, cell: str) -> list[str]:
    """Port names of the cell's .subckt line (continuation lines included)."""
    txt = Path(netlist).read_text()
    m = re.search(rf"^\.subckt\s+{cell}\b(.*?)(?=^[^+])", txt, re.M | re.S | re.I)
    if not m:
        raise RuntimeError(f"no .subckt {cell} in {netlist}")
    return m.group(1).replace("\n+", " ").split()
