"""Views written from the built slice and its measured figures: LEF (from the GDS) and Verilog
with specify blocks (the Liberty: liberty.py). Deterministic text, so `make lib` regenerates the
committed files byte for byte."""
from __future__ import annotations

import json
from pathlib import Path

from . import kit

PIN_LAYERS = ("Metal1", "Metal2", "Metal3")

def _f(v: float) -> str:
    s = f"{v:.3f}"
    return "0.000" if s == "-0.000" else s


# ------------------------------------------------------------------------------ LEF
DIRECTION = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}


def lef_macro(gds: Path, rec, pnr: bool = False) -> str:
    """LEF MACRO of one slice (rec: its record) read from its GDS: pins on their own shapes
    (.pin + label), with the direction and use its topology gives them, VDD/VSS rails as
    ABUTMENT shapes, everything else on Metal1..3 as OBS."""
    cell = rec.name
    import klayout.db as kdb
    from .gds import layer
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    dbu = ly.dbu
    bnd = kdb.Region(c.begin_shapes_rec(layer(ly, "prBoundary"))).bbox()
    w, h = bnd.width() * dbu, bnd.height() * dbu
    pins: dict[str, list] = {}
    obs: dict[str, list] = {}
    for lname in PIN_LAYERS:
        # the cell's own pins only: a hierarchical slice (cml_dff) holds its sub-cells' pin
        # shapes and labels too, which are inner nets of the parent (obstructions here)
        pin_r = kdb.Region(c.shapes(layer(ly, f"{lname}.pin"))).merged()
        # the top cell's own labels (its shapes are in its own coordinates)
        labels = [(sh.text.string, kdb.Point(sh.text.x, sh.text.y))
                  for sh in c.shapes(layer(ly, f"{lname}.pin", text=True)).each() if sh.is_text()]
        for poly in pin_r.each():
            names = {n for n, p in labels if poly.inside(p) or poly.bbox().contains(p)}
            if len(names) != 1:
                raise RuntimeError(f"{cell}: pin shape on {lname} at {poly.bbox()} has labels {names}")
            name = names.pop()
            for box in kdb.Region(poly).decompose_trapezoids_to_region().each():
                pins.setdefault(name, []).append((lname, box.bbox()))
        metal = kdb.Region(c.begin_shapes_rec(layer(ly, lname))).merged()
        rest = (metal - pin_r).merged()
        for box in rest.decompose_trapezoids_to_region().each():
            obs.setdefault(lname, []).append(box.bbox())

    def rect(b):
        return f"RECT {_f(b.left*dbu)} {_f(b.bottom*dbu)} {_f(b.right*dbu)} {_f(b.top*dbu)} ;"

    head = [f"MACRO {cell}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell} 0 0 ;",
            f"  SIZE {_f(w)} BY {_f(h)} ;", "  SYMMETRY X Y ;"]
    if pnr:
        head[1] = "  CLASS CORE ;"
        head.append(f"  SITE {kit_site()} ;")
        pins, obs = pnr_abstract(ly, c, pins, obs)
    out = head
    for name in sorted(pins):
        pin = rec.topology.pin(name)
        direction, use = DIRECTION[pin.direction], pin.use.upper()
        out += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use in ("POWER", "GROUND"):
            out.append("    SHAPE ABUTMENT ;")
        out.append("    PORT")
        for lname in PIN_LAYERS:
            boxes = sorted((b for ln, b in pins[name] if ln == lname), key=lambda b: (b.left, b.bottom))
            if boxes:
                out.append(f"      LAYER {lname} ;")
                out += [f"        {rect(b)}" for b in boxes]
        out += ["    END", f"  END {name}"]
    out.append("  OBS")
    for lname in PIN_LAYERS:
        boxes = sorted(obs.get(lname, []), key=lambda b: (b.left, b.bottom))
        if boxes:
            out.append(f"    LAYER {lname} ;")
            out += [f"      {rect(b)}" for b in boxes]
    out += ["  END", f"END {cell}"]
    return "\n".join(out) + "\n"


def kit_site() -> str:
    """The kit's standard-cell site name (its LEF's SITE of class CORE)."""
    import re
    lef = kit.kit_path("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef").read_text()
    return re.search(r"SITE\s+(\S+)\s*\n\s*CLASS\s+CORE", lef).group(1)


def pnr_abstract(ly, c, pins: dict, obs: dict) -> tuple[dict, dict]:
    """The place-and-route abstract of a slice (lib/zeroripple.lef), from its exact one:
    * VBIAS: the port is the west end of the bias track, the Metal3 minimum-area length on
      whole sites; the rest of the track is an obstruction (a router joins the bias of two
      slices that do not abut at one short port instead of checking every point of the track,
      which took minutes per slice; abutted slices join by the track itself);
    * Metal1: one obstruction per band between the rails (the router does not route Metal1 over
      the slices);
    * Metal2: one obstruction over the slice's Metal2 extent, less the pin columns and a Metal2
      space beside each (drawn Metal2 in those corridors stays as drawn).
    Each obstruction covers all the metal it replaces."""
    import klayout.db as kdb
    from .frame import frame
    from .layout import rules
    f, r, dbu = frame(), rules(), ly.dbu
    pins = {n: list(v) for n, v in pins.items()}
    obs = {n: list(v) for n, v in obs.items()}
    if "VBIAS" in pins:
        port_w = f.snap_width(r.mx_area / r.mx_w)
        keep, rest = [], []
        for ln, b in pins["VBIAS"]:
            if ln == "Metal3" and b.width() * dbu > port_w + 1e-6:
                cut = b.left + round(port_w / dbu)
                keep.append((ln, kdb.Box(b.left, b.bottom, cut, b.top)))
                rest.append(kdb.Box(cut, b.bottom, b.right, b.top))
            else:
                keep.append((ln, b))
        pins["VBIAS"] = keep
        obs.setdefault("Metal3", []).extend(rest)
    hw = round(f.rail_w / 2 / dbu)
    rails = [round(y / dbu) for y, _ in f.rail_ys()]
    m1 = obs.get("Metal1", [])
    bands = []
    for lo, hi in zip(rails, rails[1:]):
        inb = [b for b in m1 if b.bottom >= lo + hw and b.top <= hi - hw]
        if inb:
            bands.append(kdb.Box(min(b.left for b in inb), lo + hw, max(b.right for b in inb), hi - hw))
    obs["Metal1"] = bands + [b for b in m1 if not any(bb.contains(b.p1) and bb.contains(b.p2) for bb in bands)]
    m2 = obs.get("Metal2", [])
    if m2:
        sp = round(r.mx_space / dbu)
        cols = sorted(b for n, v in pins.items() for ln, b in v if ln == "Metal2")
        x0, x1 = min(b.left for b in m2), max(b.right for b in m2)
        y0, y1 = min(b.bottom for b in m2), max(b.top for b in m2)
        cover, x = [], x0
        for b in cols:
            if b.left - sp > x:
                cover.append(kdb.Box(x, y0, min(b.left - sp, x1), y1))
            x = max(x, b.right + sp)
        if x < x1:
            cover.append(kdb.Box(x, y0, x1, y1))
        cover = [b for b in cover if b.width() > 0]
        obs["Metal2"] = cover + [b for b in m2 if not any(cv.left <= b.left and b.right <= cv.right for cv in cover)]
    return pins, obs


LEF_HEAD = 'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n'


def lef(gds: Path, rec) -> str:
    return LEF_HEAD + lef_macro(gds, rec) + "\nEND LIBRARY\n"


def lef_pins(lef_text: str) -> dict:
    """{pin: [(layer, x0, y0, x1, y1), ...]} parsed from a LEF macro (for the LEF-vs-GDS check)."""
    import re
    pins, cur, lay = {}, None, None
    for ln in lef_text.splitlines():
        s = ln.strip()
        m = re.match(r"PIN (\S+)", s)
        if m:
            cur = m.group(1)
            pins[cur] = []
            continue
        if s.startswith("END ") and cur and s.split()[1] == cur:
            cur = None
            continue
        if s == "OBS":
            cur = None
        m = re.match(r"LAYER (\S+) ;", s)
        if m:
            lay = m.group(1)
        m = re.match(r"RECT (\S+) (\S+) (\S+) (\S+) ;", s)
        if m and cur:
            pins[cur].append((lay, *map(float, m.groups())))
    return pins


# ------------------------------------------------------------------------------ Verilog
ARC_SOURCE = ("Delays from the extracted typ arc benches (arcs.py) at a 20 ps input transition and\n"
              "// the cell's bench load: rise and fall of each output rail, per arc and condition.")


def verilog(rec, ports: list[str], arcs_ps: list[dict] | None = None, checks: dict | None = None,
            source: str = ARC_SOURCE) -> str:
    """Behavioural model with a specify block. arcs_ps: every measured arc at typ at its nominal
    point (arcs.arc_delays: pin, out, when, sense, rise, fall in ps; none: no specify block),
    source: where they come from (a comment line);
    checks: the clocked cells' set-up/hold at typ per data edge (ps: setup_rise, setup_fall,
    hold_rise, hold_fall), as $setuphold on each D rail and edge, to the edge its topology's
    check_edge gives."""
    cell, topo = rec.name, rec.topology
    outs = topo.outputs
    lines = [f"// {cell}: current-mode slice, behavioural model (each rail of a pair its own pin).",
             "// " + (source if arcs_ps else "No timing arcs: a slice without logic."),
             "`timescale 1ps/1fs", f"module {cell} ({', '.join(ports)});"]
    for p in ports:
        if p in ("VDD", "VSS"):
            lines.append(f"  inout {p};")
        elif p in outs:
            lines.append(f"  output {p};")
        else:
            lines.append(f"  input {p};")
    kind, st = topo.state or (None, {})
    if kind == "latch":
        en, d = st["enable"], st["data_in"]
        lines += ["  reg iq;", f"  always @({en} or {d})", f"    if ({en}) iq = {d};",
                  f"  assign {outs[0]} = iq;", f"  assign {outs[1]} = ~iq;"]
    elif kind == "ff":
        ck, d = st["clocked_on"], st["next_state"]
        lines += ["  reg iq;", f"  always @(posedge {ck})", f"    iq <= {d};",
                  f"  assign {outs[0]} = iq;", f"  assign {outs[1]} = ~iq;"]
    else:
        for o, fn in topo.function.items():
            expr = fn.replace("!", "~")
            lines.append(f"  assign {o} = {expr};")
    if arcs_ps:
        lines.append("  specify")
        for a in arcs_ps:
            op = "=>" if a["sense"] == "positive_unate" and a["pin"][-2:] == a["out"][-2:] else "*>"
            cond = ""
            if a["when"]:
                cond = "if (" + " & ".join((f"{s}_P" if v else f"!{s}_P") for s, v in sorted(a["when"].items())) + ") "
            lines.append(f"    {cond}({a['pin']} {op} {a['out']}) = ({a['rise']:.1f}, {a['fall']:.1f});")
        if checks:
            edge = topo.check_edge[0]
            ck = st.get("clocked_on") or st.get("enable")
            for d in ("D_P", "D_N"):
                for dedge, side in (("posedge", "rise"), ("negedge", "fall")):
                    src = {"rise": "fall", "fall": "rise"}[side] if d.endswith("_N") else side
                    lines.append(f"    $setuphold({edge} {ck}, {dedge} {d}, {checks['setup_' + src]:.1f}, "
                                 f"{checks['hold_' + src]:.1f});")
        lines.append("  endspecify")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def lef_pins_off_gds(lef_text: str, gds: Path, cell: str) -> list[str]:
    """Every LEF pin rectangle must lie on the GDS pin shape (.pin layer) of the same layer;
    returns the offending pins (empty list: the LEF is true to the layout)."""
    import klayout.db as kdb
    from .gds import layer
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    bad = []
    for name, rects in lef_pins(lef_text).items():
        if not rects:
            bad.append(f"{name}: no shape")
        for lay, x0, y0, x1, y1 in rects:
            pin = kdb.Region(c.begin_shapes_rec(layer(ly, f"{lay}.pin")))
            box = kdb.Region(kdb.Box(round(x0 / ly.dbu), round(y0 / ly.dbu), round(x1 / ly.dbu), round(y1 / ly.dbu)))
            if not (box - pin).is_empty():
                bad.append(f"{name} {lay} ({x0}, {y0}, {x1}, {y1})")
    return bad
