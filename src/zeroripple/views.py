"""Views written from the built slice and its measured table: LEF (from the GDS), Verilog with
specify blocks, Liberty at typ and slow. Deterministic text, so `make lib` regenerates the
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
def verilog(rec, ports: list[str], delays_ps: dict, checks: dict | None = None) -> str:
    """Behavioural model with a specify block; delays_ps maps (in, out) -> (rise, fall) at typ
    (none: no specify block); checks: the clocked cells' set-up/hold at typ (timing.py), as
    $setuphold on each D rail, to the edge its topology's check_edge gives."""
    cell, topo = rec.name, rec.topology
    outs = topo.outputs
    lines = [f"// {cell}: current-mode slice, behavioural model (each rail of a pair its own pin).",
             "// Delays from the extracted typ characterization (reports/characterization.csv).",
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
    if topo.arcs and delays_ps:
        lines.append("  specify")
        for a, z, sense in topo.all_arcs():
            r, f = next(iter(delays_ps.values()))
            op = "=>" if sense == "positive_unate" and a[-2:] == z[-2:] else "*>"
            lines.append(f"    ({a} {op} {z}) = ({r:.1f}, {f:.1f});")
        if checks:
            edge = topo.check_edge[0]
            for d in ("D_P", "D_N"):
                lines.append(f"    $setuphold({edge} CLK_P, {d}, {checks['setup_ps']:.1f}, {checks['hold_ps']:.1f});")
        lines.append("  endspecify")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------ Liberty
def liberty(corner: str, cells: list[dict]) -> str:
    """One Liberty library per corner. cells: dicts with name, topology (topology.Topology),
    area, bench_load (F), loads [(load pF, delay ps, transition ps)] at library.LOAD_STEPS,
    cin_f {input pin: F}, idd_mean (A), max_cap_pf, checks (clocked cells: set-up and hold)."""
    from . import bench, constraints
    c = kit.CORNERS[corner]
    h = constraints.liberty_header(corner)
    out = [f"library ({constraints.LIBRARY}_{corner}) {{",
           # where the tables come from (flow/constraints.toml): the kit's model sections and the
           # extraction style the benches ran on
           f'  comment : "zeroripple {corner}: mos {h["mos"]}; res {h["res"]}; '
           f'bench_extraction {h["bench_extraction"]}; written by make views from flow/constraints.toml" ;',
           "  delay_model : table_lookup ;",
           '  time_unit : "1ns" ;', '  voltage_unit : "1V" ;', '  current_unit : "1uA" ;',
           '  pulling_resistance_unit : "1kohm" ;', '  leakage_power_unit : "1nW" ;',
           "  capacitive_load_unit (1, pf) ;",
           "  nom_process : 1 ;", f"  nom_temperature : {c['temp']:g} ;", f"  nom_voltage : {c['vdd']:g} ;",
           f"  voltage_map (VDD, {c['vdd']:g}) ;", "  voltage_map (VSS, 0) ;",
           f"  operating_conditions ({corner}) {{",
           f"    process : 1 ;", f"    temperature : {c['temp']:g} ;", f"    voltage : {c['vdd']:g} ;",
           "  }", f"  default_operating_conditions : {corner} ;",
           "  input_threshold_pct_rise : 50 ;", "  input_threshold_pct_fall : 50 ;",
           "  output_threshold_pct_rise : 50 ;", "  output_threshold_pct_fall : 50 ;",
           "  slew_lower_threshold_pct_rise : 20 ;", "  slew_upper_threshold_pct_rise : 80 ;",
           "  slew_lower_threshold_pct_fall : 20 ;", "  slew_upper_threshold_pct_fall : 80 ;",
           "  slew_derate_from_library : 1 ;",
           f"  default_max_transition : {h['default_max_transition']:g} ;",
           f"  default_fanout_load : {h['default_fanout_load']:g} ;",
           # delays and transitions indexed by the output load (the differential pair's
           # delay, one per rail, from benches at half, one and two times the cell's bench load)
           "  lu_table_template (zr_load) {", "    variable_1 : total_output_net_capacitance ;",
           f'    index_1 ("{_load_index(bench.CLOAD)}") ;', "  }"]
    pg = ["    pg_pin (VDD) {", "      pg_type : primary_power ;", "      voltage_name : VDD ;", "    }",
          "    pg_pin (VSS) {", "      pg_type : primary_ground ;", "      voltage_name : VSS ;", "    }"]
    for cl in sorted(cells, key=lambda d: d["name"]):
        topo = cl["topology"]
        # dont_use: a slice is placed by name (a CML net is no choice for CMOS synthesis)
        out += [f"  cell ({cl['name']}) {{", "    dont_use : true ;", f"    area : {cl['area']:.4f} ;"]
        if cl.get("support"):
            out += pg + _support_pins(cl, h) + ["  }"]
            continue
        out += [f"    cell_leakage_power : {cl['idd_mean'] * c['vdd'] * 1e9:.1f} ;"] + pg
        kind, st = topo.state or (None, {})
        if kind == "latch":
            out += ["    latch (IQ, IQN) {", f'      enable : "{st["enable"]}" ;',
                    f'      data_in : "{st["data_in"]}" ;', "    }"]
        if kind == "ff":
            out += ["    ff (IQ, IQN) {", f'      clocked_on : "{st["clocked_on"]}" ;',
                    f'      next_state : "{st["next_state"]}" ;', "    }"]
        for p in topo.inputs + ["VBIAS"]:
            base = p.rsplit("_", 1)[0]
            cap = cl["cin_f"].get(base, 0.0) * 1e12
            out += [f"    pin ({p}) {{", "      direction : input ;",
                    "      related_power_pin : VDD ;", "      related_ground_pin : VSS ;",
                    f"      capacitance : {cap:.5f} ;"]
            if cl.get("checks") and base == "D":
                edge = topo.check_edge[1]
                for kind in ("setup", "hold"):
                    v = cl["checks"][f"{kind}_ps"] * 1e-3
                    out += ["      timing () {", '        related_pin : "CLK_P" ;',
                            f"        timing_type : {kind}_{edge} ;",
                            f'        rise_constraint (scalar) {{ values ("{v:.5f}") ; }}',
                            f'        fall_constraint (scalar) {{ values ("{v:.5f}") ; }}', "      }"]
            out.append("    }")
        # the cell's load index (its bench load times library.LOAD_STEPS) and its tables there
        idx = _load_index(cl["bench_load"])
        if idx != ", ".join(f"{c_pf:.5f}" for c_pf, _, _ in cl["loads"]):
            raise ValueError(f"{cl['name']}: characterized at loads {cl['loads']} pF, not at {idx} pF: make char")
        table = lambda vals: f'(zr_load) {{ index_1 ("{idx}") ; values ("{", ".join(f"{v * 1e-3:.5f}" for v in vals)}") ; }}'
        d, sl = [x[1] for x in cl["loads"]], [x[2] for x in cl["loads"]]
        for o in topo.outputs:
            out += [f"    pin ({o}) {{", "      direction : output ;",
                    "      related_power_pin : VDD ;", "      related_ground_pin : VSS ;",
                    f'      function : "{topo.function[o]}" ;',
                    f"      max_transition : {h['max_transition']:g} ;",
                    f"      max_capacitance : {cl['max_cap_pf']:.5f} ;"]
            for a, z, sense in topo.all_arcs():
                if z != o:
                    continue
                clock = topo.is_clock_arc(a, z)
                edge = ("rising_edge" if a.endswith("_P") else "falling_edge") if clock else None
                out += ["      timing () {", f'        related_pin : "{a}" ;',
                        f"        timing_sense : {sense} ;"] + \
                       ([f"        timing_type : {edge} ;"] if clock else []) + [
                        f"        cell_rise {table(d)}", f"        cell_fall {table(d)}",
                        f"        rise_transition {table(sl)}", f"        fall_transition {table(sl)}",
                        "      }"]
            out.append("    }")
        out.append("  }")
    out.append("}")
    return "\n".join(out) + "\n"


def _support_pins(cl: dict, h: dict) -> list[str]:
    """Pins of a slice without measured arcs (tap, filler, decap, term50, the bias slices): its
    pins and directions, so that a flow knows the cell; no capacitance or delay is claimed.
    cml2cmos's Z carries its function and, where given, its measured arcs (A_P, A_N -> Z)."""
    topo = cl["topology"]
    pins = [(p, "input") for p in topo.inputs] + [(p, "output") for p in topo.outputs]
    if "VBIAS" not in (p for p, _ in pins):
        pins.append(("VBIAS", "input"))
    out = []
    for p, d in sorted(pins):
        out += [f"    pin ({p}) {{", f"      direction : {d} ;",
                "      related_power_pin : VDD ;", "      related_ground_pin : VSS ;"]
        if d == "output" and p in topo.function:
            out.append(f'      function : "{topo.function[p]}" ;')
            if cl.get("arcs"):      # a measured output: the spec's limits (flow/constraints.toml)
                out += [f"      max_transition : {h['max_transition']:g} ;",
                        f"      max_capacitance : {cl['max_cap_pf']:.5f} ;"]
            for a, (dr, df, sr, sf) in sorted(cl.get("arcs", {}).items()):
                sense = "positive_unate" if a.endswith("_P") else "negative_unate"
                out += ["      timing () {", f'        related_pin : "{a}" ;', f"        timing_sense : {sense} ;",
                        f'        cell_rise (scalar) {{ values ("{dr * 1e-3:.5f}") ; }}',
                        f'        cell_fall (scalar) {{ values ("{df * 1e-3:.5f}") ; }}',
                        f'        rise_transition (scalar) {{ values ("{sr * 1e-3:.5f}") ; }}',
                        f'        fall_transition (scalar) {{ values ("{sf * 1e-3:.5f}") ; }}', "      }"]
        out.append("    }")
    return out


def load_pf_of(cload: float) -> float:
    """A load [F] as the Liberty writes it and liberty_delays reads it back [pF]."""
    return round(cload * 1e12, 5)


def _load_index(cload: float) -> str:
    """A Liberty load index [pF]: the bench load times each of library.LOAD_STEPS."""
    from .library import LOAD_STEPS
    return ", ".join(f"{load_pf_of(k * cload):.5f}" for k in LOAD_STEPS)


def liberty_delays(text: str, table: str = "cell_rise") -> dict:
    """{(cell, related_pin, pin): {load pF: ns}} of one table kind (cell_rise, rise_transition,
    ...) parsed from our Liberty (for the re-simulation and load checks)."""
    import re
    out, cell, pin, rel = {}, None, None, None
    for ln in text.splitlines():
        s = ln.strip()
        m = re.match(r"cell \((\S+)\)", s)
        if m:
            cell = m.group(1)
        m = re.match(r"pin \((\S+)\)", s)
        if m:
            pin = m.group(1)
        m = re.match(r'related_pin : "(\S+)"', s)
        if m:
            rel = m.group(1)
        m = re.match(table + r' \(\w+\) \{ (?:index_1 \("([^"]+)"\) ; )?values \("([^"]+)"\)', s)
        if m:
            vals = [float(v) for v in m.group(2).split(",")]
            idx = [float(v) for v in m.group(1).split(",")] if m.group(1) else [0.0]
            out[(cell, rel, pin)] = dict(zip(idx, vals))
    return out


def load_table_faults(text: str) -> list[str]:
    """Arcs of a Liberty whose load-indexed delay or transition does not grow with every step
    of load (a heavier load never makes a CML stage faster)."""
    bad = []
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        for arc, t in liberty_delays(text, kind).items():
            loads = sorted(t)
            if len(loads) > 1 and not all(t[b] > t[a] for a, b in zip(loads, loads[1:])):
                bad.append(f"{'/'.join(arc)} {kind}: {[t[c] for c in loads]}")
    return bad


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
