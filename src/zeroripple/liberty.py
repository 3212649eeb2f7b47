"""The Liberty view: one library per corner (lib/zeroripple_<corner>_<VDD>V_<T>C.lib), written from
the arc benches (arcs.py), the set-up/hold benches (timing.py) and the spec (flow/constraints.toml),
and a reader of the same format for the checks.

Every arc is its own timing group: cell_rise, cell_fall, rise_transition and fall_transition are
NLDM tables over input transition (index_1) x output load (index_2), each from the edges of that
arc alone; an input that moves the output one way under some values of the other inputs and the
other way under others (sel2's S, xor2's inputs) has one unate timing group per condition (when,
sdf_cond) and a non-unate one whose tables are the larger of the two, as the kit writes its own
mux2. internal_power per arc and condition from the supply charge of its edges; set-up and hold
per data edge over clock x data transition; clock pins carry `clock : true` and their minimum
pulse widths. Thresholds: the header's 50 % and 20/80 % are percentages of each net's own swing
(docs/liberty.md).
"""
from __future__ import annotations

import re

from . import bench, constraints, kit
from .topology import NON

TEMPLATES = ("zr_delay", "zr_power", "zr_constraint")


def _ns(v: float) -> str:
    s = f"{v * 1e9:.5f}"
    return "0.00000" if s == "-0.00000" else s


def _pj(v: float) -> str:
    s = f"{v * 1e12:.6f}"
    return "0.000000" if s == "-0.000000" else s


def _pf(v: float) -> str:
    return f"{v * 1e12:.5f}"


def _index(vals, fmt) -> str:
    return ", ".join(fmt(v) for v in vals)


def _table(kind: str, template: str, idx1, idx2, rows, fmt, ind: str) -> list[str]:
    """A 2-D table group: index_1 x index_2, one quoted row of values per index_1 entry."""
    out = [f"{ind}{kind} ({template}) {{", f'{ind}  index_1 ("{_index(idx1, _ns)}") ;',
           f'{ind}  index_2 ("{_index(idx2, _ns if template == "zr_constraint" else _pf)}") ;']
    body = [f'"{", ".join(fmt(v) for v in row)}"' for row in rows]
    sep = ", \\\n" + ind + "          "
    out.append(f"{ind}  values ({sep.join(body)}) ;")
    out.append(f"{ind}}}")
    return out


def when_expr(when: dict) -> tuple[str, str]:
    """(Liberty when, SDF condition) of a side vector {input stem: 0/1} (on the _P rails)."""
    items = sorted(when.items())
    lib = " & ".join((f"{s}_P" if v else f"!{s}_P") for s, v in items)
    sdf = " && ".join(f"{s}_P == 1'b{v}" for s, v in items)
    return lib, sdf


def _max_tables(a: dict, b: dict) -> dict:
    """The larger of two arcs' tables, entry by entry (a non-unate arc over its conditions)."""
    keys = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    return {k: [[max(x, y) for x, y in zip(ra, rb)] for ra, rb in zip(a[k], b[k])] for k in keys}


def _timing_groups(cl: dict, out_pin: str) -> list[str]:
    """The timing and internal_power groups of one output pin."""
    m = cl["arcs"]
    slews, loads = m["slews"], m["loads"]
    ind = "      "
    out = []
    arcs = [a for a in m["arcs"] if a["out"] == out_pin]
    by_pin: dict[str, list] = {}
    for a in arcs:
        by_pin.setdefault(a["pin"], []).append(a)
    for pin in cl["topology"].inputs:
        group = by_pin.get(pin, [])
        if not group:
            continue
        timings = [(a, a) for a in group]
        if len(group) > 1:          # conditional: each condition, then the non-unate default
            timings.append((dict(group[0], when=None, sense=NON), _max_tables(*group[:2])))
        for a, tab in timings:
            out += [f"{ind}timing () {{", f'{ind}  related_pin : "{pin}" ;']
            if a["when"]:
                w, sdf = when_expr(a["when"])
                out += [f'{ind}  when : "{w}" ;', f'{ind}  sdf_cond : "{sdf}" ;']
            out.append(f"{ind}  timing_sense : {a['sense']} ;")
            if a["clock"]:
                out.append(f"{ind}  timing_type : {'rising_edge' if pin.endswith('_P') else 'falling_edge'} ;")
            else:
                out.append(f"{ind}  timing_type : combinational ;")
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                out += _table(kind, "zr_delay", slews, loads, tab[kind], _ns, ind + "  ")
            out.append(f"{ind}}}")
        for a in group:
            out += [f"{ind}internal_power () {{", f'{ind}  related_pin : "{pin}" ;']
            if a["when"]:
                out.append(f'{ind}  when : "{when_expr(a["when"])[0]}" ;')
            for kind in ("rise_power", "fall_power"):
                out += _table(kind, "zr_power", slews, loads, a[kind], _pj, ind + "  ")
            out.append(f"{ind}}}")
    return out


def _constraints(cl: dict, pin: str) -> list[str]:
    """Set-up and hold of a clocked cell's data pin (D_P, D_N) to the clock edge its topology
    names, D_P's rising edge as rise_constraint; D_N moves the other way, so its rise is D_P's
    fall."""
    t, topo = cl["checks"], cl["topology"]
    edge = topo.check_edge[1]
    flip = pin.endswith("_N")
    ind = "      "
    out = []
    for kind in ("setup", "hold"):
        out += [f"{ind}timing () {{", f'{ind}  related_pin : "{topo.state[1].get("clocked_on") or topo.state[1]["enable"]}" ;',
                f"{ind}  timing_type : {kind}_{edge} ;"]
        for side in ("rise", "fall"):
            src = {"rise": "fall", "fall": "rise"}[side] if flip else side
            out += _table(f"{side}_constraint", "zr_constraint", t["related_index"], t["constrained_index"],
                          t[f"{kind}_{src}"], _ns, ind + "  ")
        out.append(f"{ind}}}")
    return out


def _input_pins(cl: dict) -> list[str]:
    topo, m = cl["topology"], cl["arcs"]
    clocks = {f"{s}_{r}" for s in topo.clock_pins for r in "PN"}
    data = {f"{s}_{r}" for s, (stream, _) in topo.bench_inputs.items() if s == "D" for r in "PN"}
    out = []
    for p in topo.inputs + ["VBIAS"]:
        out += [f"    pin ({p}) {{", "      direction : input ;", "      related_power_pin : VDD ;",
                "      related_ground_pin : VSS ;"]
        if p == "VBIAS":
            out.append(f"      capacitance : {_pf(m['vbias_cap'])} ;")
        else:
            c = m["pins"][p]
            out += [f"      capacitance : {_pf(max(c['rise'], c['fall']))} ;",
                    f"      rise_capacitance : {_pf(c['rise'])} ;", f"      fall_capacitance : {_pf(c['fall'])} ;"]
        if p in clocks:
            t = cl["checks"]
            hi, lo = t["min_pulse_width_high"], t["min_pulse_width_low"]
            if p.endswith("_N"):       # CLK_N is high while CLK_P is low
                hi, lo = lo, hi
            # the pulses the cell constrains (timing.pulses: the latch's open one only)
            out += ["      clock : true ;"] + [f"      min_pulse_width_{k} : {_ns(v)} ;"
                                              for k, v in (("high", hi), ("low", lo)) if v is not None]
        if p in data and cl.get("checks"):
            out += _constraints(cl, p)
        out.append("    }")
    return out


def write(corner: str, cells: list[dict]) -> str:
    """One Liberty library per corner. cells: dicts with name, topology, area, and either
    support=True (a row slice without arcs: its pins only), or arcs (arcs.measure's result at
    this corner), checks (timing.py's result for the clocked cells) and max_cap_pf."""
    c = kit.CORNERS[corner]
    h = constraints.liberty_header(corner)
    out = [f"library ({constraints.LIBRARY}_{corner}) {{",
           # where the tables come from (flow/constraints.toml): the kit's model sections and the
           # extraction style the benches ran on
           f'  comment : "zeroripple {corner}: mos {h["mos"]}; res {h["res"]}; '
           f'bench_extraction {h["bench_extraction"]}; thresholds percent_of_each_net_own_swing; '
           f'written by make views from flow/constraints.toml" ;',
           "  delay_model : table_lookup ;",
           '  time_unit : "1ns" ;', '  voltage_unit : "1V" ;', '  current_unit : "1uA" ;',
           '  pulling_resistance_unit : "1kohm" ;', '  leakage_power_unit : "1nW" ;',
           "  capacitive_load_unit (1, pf) ;",
           "  nom_process : 1 ;", f"  nom_temperature : {c['temp']:g} ;", f"  nom_voltage : {c['vdd']:g} ;",
           f"  voltage_map (VDD, {c['vdd']:g}) ;", "  voltage_map (VSS, 0) ;",
           f"  operating_conditions ({corner}) {{",
           "    process : 1 ;", f"    temperature : {c['temp']:g} ;", f"    voltage : {c['vdd']:g} ;",
           "  }", f"  default_operating_conditions : {corner} ;",
           # percentages of each net's own swing (arcs.py): a CML rail's middle and 20/80 % of its
           # own levels; a CMOS pin's 0..VDD, the kit's own convention
           *[f"  {a}_{e} : {h[k]:g} ;" for a, k in (("input_threshold_pct", "delay_threshold_pct"),
                                                     ("output_threshold_pct", "delay_threshold_pct"),
                                                     ("slew_lower_threshold_pct", "slew_lower_threshold_pct"),
                                                     ("slew_upper_threshold_pct", "slew_upper_threshold_pct"))
             for e in ("rise", "fall")],
           "  slew_derate_from_library : 1 ;",
           f"  default_max_transition : {h['default_max_transition']:g} ;",
           f"  default_fanout_load : {h['default_fanout_load']:g} ;"]
    slews = [s * 1e-9 for s in h["transition_index"]]
    loads = [k * bench.CLOAD for k in h["load_index_of_bench_load"]]
    out += ["  lu_table_template (zr_delay) {", "    variable_1 : input_net_transition ;",
            "    variable_2 : total_output_net_capacitance ;", f'    index_1 ("{_index(slews, _ns)}") ;',
            f'    index_2 ("{_index(loads, _pf)}") ;', "  }",
            "  power_lut_template (zr_power) {", "    variable_1 : input_transition_time ;",
            "    variable_2 : total_output_net_capacitance ;", f'    index_1 ("{_index(slews, _ns)}") ;',
            f'    index_2 ("{_index(loads, _pf)}") ;', "  }"]
    ct = [s * 1e-9 for s in (h["constraint_transition_index"] or h["transition_index"])]
    out += ["  lu_table_template (zr_constraint) {", "    variable_1 : related_pin_transition ;",
            "    variable_2 : constrained_pin_transition ;", f'    index_1 ("{_index(ct, _ns)}") ;',
            f'    index_2 ("{_index(ct, _ns)}") ;', "  }"]
    pg = ["    pg_pin (VDD) {", "      pg_type : primary_power ;", "      voltage_name : VDD ;", "    }",
          "    pg_pin (VSS) {", "      pg_type : primary_ground ;", "      voltage_name : VSS ;", "    }"]
    for cl in sorted(cells, key=lambda d: d["name"]):
        topo = cl["topology"]
        # dont_use: a slice is placed by name (a CML net is no choice for CMOS synthesis)
        out += [f"  cell ({cl['name']}) {{", "    dont_use : true ;", f"    area : {cl['area']:.4f} ;"]
        if cl.get("support"):
            out += pg + _support_pins(topo) + ["  }"]
            continue
        m = cl["arcs"]
        if [round(x * 1e9, 6) for x in m["slews"]] != [round(x, 6) for x in h["transition_index"]] \
                or abs(max(m["loads"]) * 1e12 - cl["max_cap_pf"]) > 5e-6:
            raise ValueError(f"{cl['name']} {corner}: characterized at transitions {m['slews']} s and loads "
                             f"{m['loads']} F, not at flow/constraints.toml's index: make arcs")
        out += [f"    cell_leakage_power : {m['idd_static'] * c['vdd'] * 1e9:.1f} ;"] + pg
        kind, st = topo.state or (None, {})
        if kind == "latch":
            out += ["    latch (IQ, IQN) {", f'      enable : "{st["enable"]}" ;',
                    f'      data_in : "{st["data_in"]}" ;', "    }"]
        if kind == "ff":
            out += ["    ff (IQ, IQN) {", f'      clocked_on : "{st["clocked_on"]}" ;',
                    f'      next_state : "{st["next_state"]}" ;', "    }"]
        out += _input_pins(cl)
        for o in topo.outputs:
            out += [f"    pin ({o}) {{", "      direction : output ;",
                    "      related_power_pin : VDD ;", "      related_ground_pin : VSS ;",
                    f'      function : "{topo.function[o]}" ;',
                    f"      max_transition : {h['max_transition']:g} ;",
                    f"      max_capacitance : {cl['max_cap_pf']:.5f} ;"]
            out += _timing_groups(cl, o)
            out.append("    }")
        out.append("  }")
    out.append("}")
    return "\n".join(out) + "\n"


def _support_pins(topo) -> list[str]:
    """Pins of a slice without measured arcs (tap, filler, decap, term50, the bias slices): its
    pins and directions, so that a flow knows the cell; no capacitance or delay is claimed."""
    pins = [(p, "input") for p in topo.inputs] + [(p, "output") for p in topo.outputs]
    if "VBIAS" not in (p for p, _ in pins):
        pins.append(("VBIAS", "input"))
    out = []
    for p, d in sorted(pins):
        out += [f"    pin ({p}) {{", f"      direction : {d} ;",
                "      related_power_pin : VDD ;", "      related_ground_pin : VSS ;", "    }"]
    return out


# ------------------------------------------------------------------------------ reading it back
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
          "rise_constraint", "fall_constraint")


def _nums(s: str) -> list[float]:
    return [float(x) for x in s.replace('"', " ").replace(",", " ").split()]


def tables(text: str) -> dict:
    """{(cell, pin, related_pin, when, timing_type or 'power', table kind): {'index_1', 'index_2',
    'values'}} of every table of our Liberty text (times in ns, loads in pF, energies in pJ)."""
    out = {}
    cell = pin = rel = when = ttype = None
    kind, body = None, []
    for line in text.splitlines():
        s = line.strip()
        if kind is not None:                 # inside a table group: collect to its closing brace
            if s != "}":
                body.append(s)
                continue
            blob = " ".join(body)
            i1 = re.search(r'index_1 \("([^"]*)"\)', blob)
            i2 = re.search(r'index_2 \("([^"]*)"\)', blob)
            vals = re.search(r"values \((.*?)\) ;", blob)
            rows = [_nums(r) for r in re.findall(r'"([^"]*)"', vals.group(1).replace("\\", ""))]
            out[(cell, pin, rel, when, ttype, kind)] = {"index_1": _nums(i1.group(1)) if i1 else [],
                                                       "index_2": _nums(i2.group(1)) if i2 else [], "values": rows}
            kind, body = None, []
            continue
        m = re.match(r"cell \((\S+)\) \{", s)
        if m:
            cell, pin = m.group(1), None
        m = re.match(r"pin \((\S+)\) \{", s)
        if m:
            pin = m.group(1)
        if s.startswith("timing () {") or s.startswith("internal_power () {"):
            power = s.startswith("internal")
            rel, when, ttype = None, None, ("power" if power else "combinational")
        m = re.match(r'related_pin : "(\S+)" ;', s)
        if m:
            rel = m.group(1)
        m = re.match(r'when : "([^"]*)" ;', s)
        if m:
            when = m.group(1)
        m = re.match(r"timing_type : (\S+) ;", s)
        if m:
            ttype = m.group(1)
        m = re.match(r"(\w+) \((zr_\w+)\) \{", s)
        if m and m.group(1) in TABLES:
            kind = m.group(1)
    return out


def lookup(table: dict, x1: float, x2: float) -> float:
    """Bilinear interpolation of a table at (index_1 value, index_2 value), as STA reads it
    (inside the index; outside it extrapolates from the last two points)."""
    import numpy as np
    i1, i2, v = table["index_1"], table["index_2"], np.array(table["values"])

    def seg(idx, x):
        k = int(np.clip(np.searchsorted(idx, x) - 1, 0, len(idx) - 2)) if len(idx) > 1 else 0
        f = (x - idx[k]) / (idx[k + 1] - idx[k]) if len(idx) > 1 else 0.0
        return k, f
    a, fa = seg(i1, x1)
    b, fb = seg(i2, x2)
    if len(i1) == 1:
        v = np.vstack([v, v])
    if len(i2) == 1:
        v = np.hstack([v, v])
    return float((1 - fa) * (1 - fb) * v[a, b] + fa * (1 - fb) * v[a + 1, b] + (1 - fa) * fb * v[a, b + 1]
                 + fa * fb * v[a + 1, b + 1])


def pin_attrs(text: str) -> dict:
    """{(cell, pin): {attribute: value}} of every pin's simple attributes (capacitance, clock,
    min_pulse_width_*, max_capacitance, direction ...)."""
    out, cell, pin, depth = {}, None, None, 0
    for ln in text.splitlines():
        s = ln.strip()
        m = re.match(r"cell \((\S+)\) \{", s)
        if m:
            cell = m.group(1)
        m = re.match(r"pin \((\S+)\) \{", s)
        if m:
            pin, depth = m.group(1), 0
            out[(cell, pin)] = {}
            continue
        if pin is None:
            continue
        depth += s.count("{") - s.count("}")
        if depth < 0:
            pin = None
            continue
        m = re.match(r"(\w+) : ([^;]+) ;", s)
        if m and depth == 0:
            v = m.group(2).strip().strip('"')
            try:
                v = float(v)
            except ValueError:
                pass
            out[(cell, pin)][m.group(1)] = v
    return out


def equal_pairs(text: str) -> list[str]:
    """Every timing group whose rise and fall tables are equal (a pair copied, not measured):
    cell_rise/cell_fall, rise_transition/fall_transition, rise_power/fall_power,
    rise_constraint/fall_constraint."""
    t = tables(text)
    bad = []
    for (cell, pin, rel, when, ttype, kind), tab in t.items():
        if not kind.startswith(("cell_rise", "rise_")):
            continue
        other = kind.replace("rise", "fall")
        o = t.get((cell, pin, rel, when, ttype, other))
        if o is not None and o["values"] == tab["values"]:
            bad.append(f"{cell}/{pin} from {rel}{' when ' + when if when else ''} ({ttype}): {kind} = {other}")
    return bad


def load_growth_faults(text: str) -> list[str]:
    """Tables whose delay does not grow with every step of load at every input transition, or
    whose output transition does not at the first (a step-like input: the output is its own RC
    charging). A heavier load never makes a stage faster; under a slow input ramp an output
    transition follows the ramp (a source follower's within 0.3 % either way), so there it is
    not a law."""
    bad = []
    for (cell, pin, rel, when, ttype, kind), tab in tables(text).items():
        if kind not in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            continue
        rows = tab["values"] if kind.startswith("cell_") else tab["values"][:1]
        for x, row in zip(tab["index_1"], rows):
            if not all(b > a for a, b in zip(row, row[1:])):
                bad.append(f"{cell}/{pin} from {rel}{' when ' + when if when else ''} {kind} at {x:g} ns: {row}")
    return bad


def coverage_faults(text: str, max_transition: float) -> list[str]:
    """Output transitions the tables give for an input within max_transition [ns] that lie above
    the top of the transition index: the index must cover what the library's own outputs make."""
    bad = []
    for (cell, pin, rel, when, ttype, kind), tab in tables(text).items():
        if kind not in ("rise_transition", "fall_transition"):
            continue
        top = max(tab["index_1"])
        for x, row in zip(tab["index_1"], tab["values"]):
            if x <= max_transition + 1e-9 and max(row) > top:
                bad.append(f"{cell}/{pin} from {rel} {kind}: {max(row):g} ns at {x:g} ns in, above the index's {top:g}")
    return bad


def reach(spec: dict | None = None) -> tuple[int, float]:
    """(fanout, wire [pF]) the load index must reach beside the largest input pin: the spec's
    fanout_reach and wire_allowance_um of minimum-width Metal2 (its capacitance from the kit)."""
    from .itf_stack import line_cap_per_um
    lib = (spec or constraints.load())["liberty"]
    return lib["fanout_reach"], lib["wire_allowance_um"] * line_cap_per_um("Metal2") * 1e12


def reach_faults(text: str, fanout: int, wire_pf: float) -> list[str]:
    """Cells whose load index stops short of `fanout` times the library's largest input pin
    capacitance plus a wire [pF]."""
    caps = [v.get("capacitance", 0.0) for (c, p), v in pin_attrs(text).items()
            if v.get("direction") == "input" and p != "VBIAS"]
    need = fanout * max(caps) + wire_pf
    tops = {}
    for (cell, pin, rel, when, ttype, kind), tab in tables(text).items():
        if kind.startswith("cell_"):
            tops[cell] = max(tops.get(cell, 0.0), max(tab["index_2"]))
    return [f"{cell}: loads up to {top:g} pF, under {fanout} x {max(caps):g} pF + {wire_pf:g} pF = {need:g} pF"
            for cell, top in sorted(tops.items()) if top < need - 1e-9]


def pin_faults(text: str, cells: dict) -> list[str]:
    """cells: {cell: (its input pins, its clock pins)}. Every input pin must carry a positive
    capacitance, and every rail of a pair rise_ and fall_capacitance too; every clock pin
    `clock : true` and at least one positive minimum pulse width; VBIAS a capacitance."""
    attrs = pin_attrs(text)
    bad = []
    for cell, (inputs, clocks) in cells.items():
        for p in list(inputs) + ["VBIAS"]:
            a = attrs.get((cell, p))
            if a is None:
                bad.append(f"{cell}/{p}: not in the Liberty")
                continue
            keys = ("capacitance",) if p == "VBIAS" else ("capacitance", "rise_capacitance", "fall_capacitance")
            bad += [f"{cell}/{p}: {k} {a.get(k, 'missing')}" for k in keys
                    if not isinstance(a.get(k), float) or a[k] <= 0]
            if p in clocks:
                if a.get("clock") != "true":
                    bad.append(f"{cell}/{p}: not a clock")
                widths = [a.get(f"min_pulse_width_{k}") for k in ("high", "low")]
                if not any(isinstance(w, float) and w > 0 for w in widths):
                    bad.append(f"{cell}/{p}: no minimum pulse width")
    return bad
