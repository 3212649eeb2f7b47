"""Level 6.1 (STA): OpenSTA reads every corner's Liberty without one warning or error and finds
every row slice in it; and one STA path shows the numbers chain: a netlist of three chains
(cml_buf_x1 x3; cml_buf_ls1 -> cml_buf_ls2 -> cml_sel2's S pair; the kit's sg13g2_buf_1 ->
cmos2cml -> cml2cmos -> sg13g2_buf_1), timed by OpenSTA from an input transition and an output
load, where every stage's input transition is the previous stage's output transition, every
net's load is the sum of the pins it drives, and every stage's delay and output transition are
the Liberty tables (liberty.tables, liberty.lookup) at that transition and load. Each check has
its damaged copy of the Liberty that fails it (a table scaled, a pin's capacitance changed, a
line OpenSTA warns about)."""
import re
import subprocess

import pytest

from zeroripple import kit, kitcells, library, liberty

REPO = kit.REPO
# the Liberty files under test, one per corner
LIB = {c: REPO / "lib" / kit.CORNERS[c]["liberty"] for c in kit.CORNERS_ALL}
TOL = 1e-4          # ns: a stage's delay and output transition against the table lookup
CAP_TOL = 1e-6      # pF: a net's load against its pins (the report's sixth digit)
EDGES = {"^": "rise", "v": "fall"}
OURS = set(library.names(library.cells()))


kit_liberty = kitcells.liberty_path       # the kit's Liberty of a corner


def _sta(script: str, tmp_path) -> str:
    """Everything OpenSTA prints running the script (a crash or a non-zero exit fails here)."""
    tcl = tmp_path / "sta.tcl"
    tcl.write_text(script)
    p = subprocess.run([kit.tool("sta"), "-no_init", "-exit", str(tcl)], capture_output=True, text=True,
                       cwd=tmp_path)
    out = p.stdout + p.stderr
    assert p.returncode == 0, f"sta exited with {p.returncode}:\n{out}"
    return out


def complaints(out: str) -> list[str]:
    """Every line of OpenSTA's output that warns or reports an error."""
    return [ln for ln in out.splitlines() if re.search(r"\b(warning|error)\b", ln, re.I)]


# ------------------------------------------------------------------ 1. the Liberty reads clean
def read_liberty(lib, tmp_path) -> tuple[list[str], set[str]]:
    """(OpenSTA's warnings and errors reading the file, the cells it found in it)."""
    out = _sta(f"read_liberty {lib}\nforeach c [get_lib_cells */*] {{ puts \"ZR61 CELL [get_name $c]\" }}\n",
               tmp_path)
    return complaints(out), set(re.findall(r"^ZR61 CELL (\S+)$", out, re.M))


@pytest.mark.parametrize("corner", kit.CORNERS_ALL)
def test_opensta_reads_liberty_without_a_warning(corner, tmp_path):
    bad, cells = read_liberty(LIB[corner], tmp_path)
    assert bad == [], f"{LIB[corner]}: OpenSTA complains:\n" + "\n".join(bad)
    want = [c.name for c in library.cells() if c.in_lef]
    assert want, "no row slice in the library"
    missing = [c for c in want if c not in cells]
    assert missing == [], f"{LIB[corner]} lacks {missing}: regenerate it (make views)"


def _related_pin_misspelt(text: str) -> str:
    """The first timing group of cml_buf_x1's Z_P with its related pin renamed to one the cell
    does not have (a typo OpenSTA warns about; it ignores an unknown attribute silently)."""
    key = nldm_key(text, "the Liberty")
    lines = text.splitlines(keepends=True)
    i = next(i for i, (c, p, *_), s in _walk(lines)
             if (c, p) == key[:2] and s == f'related_pin : "{key[2]}" ;')
    lines[i] = lines[i].replace(f'"{key[2]}"', f'"{key[2]}X"')
    return "".join(lines)


def _row_cut(text: str) -> str:
    """cml_buf_x1's first cell_rise table with the last value of its first row removed."""
    key = nldm_key(text, "the Liberty")
    lines = text.splitlines(keepends=True)
    i = next(i for i, k, s in _walk(lines) if k == key[:5] and s.startswith("values ("))
    lines[i] = re.sub(r', -?\d+\.\d+"', '"', lines[i], count=1)
    return "".join(lines)


@pytest.mark.parametrize("damage", [_related_pin_misspelt, _row_cut])
def test_liberty_line_opensta_warns_about_is_caught(damage, tmp_path):
    src = LIB["typ"]
    nldm_key(src.read_text(), src.name)               # the file is in liberty.py's format
    assert read_liberty(src, tmp_path)[0] == []       # and reads clean
    bad = tmp_path / src.name
    bad.write_text(damage(src.read_text()))
    assert bad.read_text() != src.read_text()
    found, cells = read_liberty(bad, tmp_path)
    assert found and all(bad.name in f for f in found) and "cml_buf_x1" in cells, found


# -------------------------------------------------------- reading our Liberty and the kit's
def _walk(lines):
    """(line index, (cell, pin, related pin, when, timing type), stripped line) of every line
    inside a timing group of our Liberty (liberty.py's layout)."""
    cell = pin = None
    key = None
    for i, ln in enumerate(lines):
        s = ln.strip()
        if m := re.fullmatch(r"cell \((\S+)\) \{", s):
            cell, key = m[1], None
        elif m := re.fullmatch(r"pin \((\S+)\) \{", s):
            pin, key = m[1], None
        elif s in ("timing () {", "internal_power () {"):
            key = [cell, pin, None, None, "combinational" if s.startswith("timing") else "power"]
        elif key is not None:
            if m := re.fullmatch(r'related_pin : "(\S+)" ;', s):
                key[2] = m[1]
            elif m := re.fullmatch(r'when : "([^"]*)" ;', s):
                key[3] = m[1]
            elif m := re.fullmatch(r"timing_type : (\S+) ;", s):
                key[4] = m[1]
            yield i, tuple(key), s


def our_arcs(text: str) -> dict:
    """{cell: [{out, rel, when, sense, tables: {kind: table}}]} of every combinational timing
    group of our Liberty: the tables from liberty.tables, the sense from the group's own line."""
    sense = {k[:4]: s.split(" : ")[1].rstrip(" ;") for _, k, s in _walk(text.splitlines())
             if s.startswith("timing_sense : ")}
    arcs: dict = {}
    for (cell, pin, rel, when, ttype, kind), tab in liberty.tables(text).items():
        if ttype != "combinational" or kind not in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            continue
        group = next((a for a in arcs.setdefault(cell, [])
                      if (a["out"], a["rel"], a["when"]) == (pin, rel, when)), None)
        if group is None:
            group = dict(out=pin, rel=rel, when=when, sense=sense[(cell, pin, rel, when)], tables={})
            arcs[cell].append(group)
        group["tables"][kind] = tab
    return arcs


def _braced(text: str, head: str, what: str) -> str:
    """The group whose head matches the regex `head`, up to its closing brace."""
    m = re.search(head, text, re.M)
    assert m, f"{what} not found"
    depth = 0
    for i in range(m.end() - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            return text[m.start():i + 1]
    raise AssertionError(f"{what}: no closing brace")


def kit_arcs(text: str, cell: str) -> list[dict]:
    """The kit cell's combinational timing groups (without a `when`), as our_arcs gives ours."""
    block = _braced(text, rf"^\s*cell \(\"?{cell}\"?\) \{{", f"kit cell {cell}")
    arcs = []
    for out in re.findall(r"^\s*pin \(\"?(\w+)\"?\) \{[^}]*?direction : \"?output", block, re.M):
        pin = _braced(block, rf"^\s*pin \(\"?{out}\"?\) \{{", f"{cell}/{out}")
        for g in re.finditer(r"^\s*timing \(\) \{", pin, re.M):
            grp = _braced(pin[g.start():], r"timing \(\) \{", f"{cell}/{out} timing")
            if "when :" in grp or "timing_type : combinational" not in grp:
                continue
            tabs = {kind: kitcells.liberty_table(grp, kind)
                    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
            arcs.append(dict(out=out, rel=re.search(r'related_pin : "(\w+)"', grp)[1], when=None,
                             sense=re.search(r"timing_sense : (\w+)", grp)[1], tables=tabs))
    assert arcs, f"kit cell {cell}: no combinational timing group"
    return arcs


def kit_cap(text: str, cell: str, pin: str, edge: str) -> float:
    """A kit input pin's load as OpenSTA takes it for a max path: the top of its
    {edge}_capacitance_range, else its {edge}_capacitance, else its capacitance."""
    block = _braced(_braced(text, rf"^\s*cell \(\"?{cell}\"?\) \{{", f"kit cell {cell}"),
                    rf"^\s*pin \(\"?{pin}\"?\) \{{", f"{cell}/{pin}")
    for pat in (rf"{edge}_capacitance_range \([^,]+, *([^)]+)\)", rf"{edge}_capacitance : ([^;]+);",
                r"\bcapacitance : ([^;]+);"):
        if m := re.search(pat, block):
            return float(m[1])
    raise AssertionError(f"kit {cell}/{pin}: no capacitance")


def our_cap(attrs: dict, cell: str, pin: str, edge: str) -> float:
    a = attrs.get((cell, pin))
    assert a is not None, f"{cell}/{pin} not in the Liberty"
    v = a.get(f"{edge}_capacitance", a.get("capacitance"))
    assert v is not None, f"{cell}/{pin}: no capacitance in the Liberty"
    return v


# ------------------------------------------------------------------ 2. the numbers chain
# (instance, cell, {pin: net}); a net named like a port is that port. VDD, VSS and VBIAS are
# left open (no arc starts at them).
NETLIST = (
    ("u1", "cml_buf_x1", {"A_P": "a_p", "A_N": "a_n", "Z_P": "n1_p", "Z_N": "n1_n"}),
    ("u2", "cml_buf_x1", {"A_P": "n1_p", "A_N": "n1_n", "Z_P": "n2_p", "Z_N": "n2_n"}),
    ("u3", "cml_buf_x1", {"A_P": "n2_p", "A_N": "n2_n", "Z_P": "y_p", "Z_N": "y_n"}),
    ("v1", "cml_buf_ls1", {"A_P": "b_p", "A_N": "b_n", "Z_P": "m1_p", "Z_N": "m1_n"}),
    ("v2", "cml_buf_ls2", {"A_P": "m1_p", "A_N": "m1_n", "Z_P": "m2_p", "Z_N": "m2_n"}),
    ("v3", "cml_sel2", {"D0_P": "d0_p", "D0_N": "d0_n", "D1_P": "d1_p", "D1_N": "d1_n",
                        "S_P": "m2_p", "S_N": "m2_n", "Z_P": "z_p", "Z_N": "z_n"}),
    ("w1", "sg13g2_buf_1", {"A": "c", "X": "k1"}),
    ("w2", "cmos2cml", {"A": "k1", "Z_P": "k2_p", "Z_N": "k2_n"}),
    ("w3", "cml2cmos", {"A_P": "k2_p", "A_N": "k2_n", "Z": "k3"}),
    ("w4", "sg13g2_buf_1", {"A": "k3", "X": "x"}),
)
INPUTS = ("a_p", "a_n", "b_p", "b_n", "d0_p", "d0_n", "d1_p", "d1_n", "c")
OUTPUTS = ("y_p", "y_n", "z_p", "z_n", "x")
# chain: (the port it starts at, the cells of its stages in order)
CHAINS = {"buf_x1": ("a_p", ("cml_buf_x1",) * 3),
          "ls_sel2": ("b_p", ("cml_buf_ls1", "cml_buf_ls2", "cml_sel2")),
          "cmos": ("c", ("sg13g2_buf_1", "cmos2cml", "cml2cmos", "sg13g2_buf_1"))}
INST = {i: c for i, c, _ in NETLIST}


def verilog() -> str:
    wires = sorted({n for _, _, pins in NETLIST for n in pins.values()} - set(INPUTS) - set(OUTPUTS))
    out = [f"module zr61 ({', '.join(INPUTS + OUTPUTS)});", f"  input {', '.join(INPUTS)};",
           f"  output {', '.join(OUTPUTS)};", f"  wire {', '.join(wires)};"]
    for inst, cell, pins in NETLIST:
        out.append(f"  {cell} {inst} ({', '.join(f'.{p}({n})' for p, n in pins.items())});")
    return "\n".join(out + ["endmodule", ""])


def nldm_key(text: str, name: str) -> tuple:
    """The liberty.tables key of cml_buf_x1's first cell_rise table, which must be a 2-D table
    over input transition x output load (liberty.py's format)."""
    t = liberty.tables(text)
    key = next((k for k in t if k[0] == "cml_buf_x1" and k[4] == "combinational" and k[5] == "cell_rise"), None)
    if key is None or len(t[key]["index_1"]) < 2 or len(t[key]["index_2"]) < 2:
        pytest.fail(f"{name} has no 2-D cell_rise table (input transition x load) of cml_buf_x1: "
                    "it is not in liberty.py's format, regenerate it with `make views`")
    return key


def stimulus(text: str, name: str) -> tuple[float, float]:
    """(input transition [ns], output load [pF]): between the first two points of the
    cml_buf_x1 table's indices (off the grid, so the lookup interpolates)."""
    t = liberty.tables(text)[nldm_key(text, name)]
    return (t["index_1"][0] + t["index_1"][1]) / 2, (t["index_2"][0] + t["index_2"][1]) / 2


def run_chains(ours, kitlib, slew: float, load: float, tmp_path) -> dict:
    """OpenSTA on the netlist: {'paths': {(chain, edge): report lines}, 'slews': {pin: {edge:
    max slew}}, 'out': its whole output}. Any warning or error fails here."""
    (tmp_path / "zr61.v").write_text(verilog())
    tcl = [f"read_liberty {ours}", f"read_liberty {kitlib}", "read_verilog zr61.v", "link_design zr61",
           "create_clock -name vclk -period 100", "set_input_delay 0 -clock vclk [all_inputs]",
           "set_output_delay 0 -clock vclk [all_outputs]", f"set_input_transition {slew!r} [all_inputs]",
           f"set_load {load!r} [all_outputs]"]
    for chain, (port, _) in CHAINS.items():
        for edge in ("rise", "fall"):
            tcl += [f'puts "ZR61 PATH {chain} {edge}"',
                    f"report_checks -{edge}_from [get_ports {port}] -path_delay max "
                    "-fields {slew cap input_pins} -digits 6"]
    tcl += ['puts "ZR61 SLEWS"', "foreach p [concat [get_ports *] [get_pins */*]] { report_slews -digits 6 $p }",
            'puts "ZR61 END"']
    out = _sta("\n".join(tcl) + "\n", tmp_path)
    bad = complaints(out)
    assert bad == [], "OpenSTA complains:\n" + "\n".join(bad)
    paths = {(c, e): body for c, e, body
             in re.findall(r"^ZR61 PATH (\S+) (\S+)\n(.*?)(?=^ZR61 )", out, re.M | re.S)}
    assert len(paths) == 2 * len(CHAINS), out
    sec = re.search(r"^ZR61 SLEWS\n(.*?)^ZR61 END$", out, re.M | re.S)
    assert sec, out
    slews = {}
    for ln in sec[1].splitlines():
        m = re.fullmatch(r"(\S+) \^ (\S+):(\S+) v (\S+):(\S+)", ln.strip())
        assert m, f"report_slews line not understood: {ln!r}"
        slews[m[1]] = {"rise": float(m[3]), "fall": float(m[5])}
    return {"paths": paths, "slews": slews, "out": out}


# a pin row of report_checks -fields {slew cap input_pins}: [cap] slew delay time edge pin (cell)
_NUM = r"(-?\d+\.\d+)"
ROW = re.compile(rf"^\s*(?:{_NUM}\s+)?{_NUM}\s+{_NUM}\s+{_NUM}\s+([\^v])\s+(\S+)\s+\((\S+)\)$")


def path_rows(report: str, port: str) -> list[dict]:
    """The pin rows of one report_checks path (cap, slew, delay, time, edge, pin, cell), from the
    start port's row to the end port's row."""
    assert re.search(rf"^Startpoint: {re.escape(port)} \(input port", report, re.M), report
    body = report.split("data arrival time")[0]
    rows = []
    for ln in body.splitlines():
        if m := ROW.match(ln):
            cap, slew, delay, time, edge, pin, cell = m.groups()
            rows.append(dict(cap=None if cap is None else float(cap), slew=float(slew), delay=float(delay),
                             time=float(time), edge=EDGES[edge], pin=pin, cell=cell))
    assert rows and rows[0]["pin"] == port and rows[0]["cell"] == "in" and rows[-1]["cell"] == "out", report
    assert len(rows) % 2 == 0, f"the path's pin rows do not pair into stages:\n{report}"
    return rows


def net_load(net: str, driver: tuple, edge: str, attrs: dict, kit_text: str, load: float) -> float:
    """A net's load as STA must see it: the pins it drives (on `edge`), and the port's set_load."""
    total = load if net in OUTPUTS else 0.0
    for inst, cell, pins in NETLIST:
        for p, n in pins.items():
            if n == net and (inst, p) != driver:
                total += our_cap(attrs, cell, p, edge) if cell in OURS else kit_cap(kit_text, cell, p, edge)
    return total


def _admits(sense: str, e_in: str, e_out: str) -> bool:
    return sense == "non_unate" or (sense == "positive_unate") == (e_in == e_out)


def chain_faults(run: dict, ours_text: str, kit_text: str, slew: float, load: float) -> list[str]:
    """Every place where OpenSTA's path does not follow the tables: a stage's input transition
    that is not the previous stage's output transition, a net's load that is not the sum of its
    pins, a stage's delay that is not the worst of its arc's timing groups' lookups, a stage's
    output transition that is not the worst over every arc into that pin (STA keeps the worst
    slew of a pin over all its arcs)."""
    attrs = liberty.pin_attrs(ours_text)
    arcs = our_arcs(ours_text)
    arcs.update({c: kit_arcs(kit_text, c) for c in set(INST.values()) - OURS})
    faults = []
    for (chain, edge), report in sorted(run["paths"].items()):
        port, cells = CHAINS[chain]
        rows = path_rows(report, port)
        tag = f"{chain} {edge}"
        if rows[0]["edge"] != edge or abs(rows[0]["slew"] - slew) > 1e-6:
            faults.append(f"{tag}: starts {rows[0]['edge']} with slew {rows[0]['slew']}, not {edge} {slew}")
        stages = [(rows[k], rows[k + 1]) for k in range(1, len(rows) - 1, 2)]
        got = tuple(a["cell"] for a, _ in stages)
        if got != cells:
            faults.append(f"{tag}: stages {got}, not {cells}")
        drivers = [rows[0]] + [z for _, z in stages]
        for drv, nxt in zip(drivers, [a for a, _ in stages] + [rows[-1]]):
            # the driven pin (next stage's input or the end port): no wire, so the same slew and no delay
            if nxt["slew"] != drv["slew"] or nxt["delay"] != 0.0:
                faults.append(f"{tag}: {nxt['pin']} slew {nxt['slew']} delay {nxt['delay']}, "
                              f"its driver {drv['pin']} slew {drv['slew']} delay 0")
            inst, _, dpin = drv["pin"].rpartition("/")
            net = dpin if not inst else next(p[dpin] for i, _, p in NETLIST if i == inst)
            want = net_load(net, (inst, dpin) if inst else None, drv["edge"], attrs, kit_text, load)
            if drv["cap"] is None or abs(drv["cap"] - want) > CAP_TOL:
                faults.append(f"{tag}: {drv['pin']} load {drv['cap']} pF, its pins sum to {want:.6f} pF")
        for a, z in stages:
            inst, _, pin_in = a["pin"].rpartition("/")
            out = z["pin"].rpartition("/")[2]
            if z["pin"].rpartition("/")[0] != inst:
                faults.append(f"{tag}: {a['pin']} -> {z['pin']} is not one instance's arc")
                continue
            cell, e_in, e_out, cap = INST[inst], a["edge"], z["edge"], z["cap"]
            groups = [g for g in arcs[cell] if g["out"] == out and g["rel"] == pin_in
                      and _admits(g["sense"], e_in, e_out)]
            if not groups:
                faults.append(f"{tag}: {cell} has no {pin_in} {e_in} -> {out} {e_out} arc")
                continue
            delay = max(liberty.lookup(g["tables"][f"cell_{e_out}"], a["slew"], cap) for g in groups)
            if abs(z["delay"] - delay) > TOL:
                faults.append(f"{tag}: {inst} ({cell}) {pin_in} {e_in} -> {out} {e_out} delay {z['delay']} ns, "
                              f"the table gives {delay:.6f} ns at {a['slew']} ns, {cap} pF")
            slews = run["slews"]
            trans = max(liberty.lookup(g["tables"][f"{e_out}_transition"], slews[f"{inst}/{g['rel']}"][ei], cap)
                        for g in arcs[cell] if g["out"] == out for ei in ("rise", "fall")
                        if _admits(g["sense"], ei, e_out))
            if abs(z["slew"] - trans) > TOL:
                faults.append(f"{tag}: {inst} ({cell}) {out} {e_out} transition {z['slew']} ns, "
                              f"the tables give {trans:.6f} ns at {cap} pF")
    return faults


def _chains(corner, ours, tmp_path):
    text = LIB[corner].read_text()
    kit_text = kit_liberty(corner).read_text()
    slew, load = stimulus(text, LIB[corner].name)
    run = run_chains(ours, kit_liberty(corner), slew, load, tmp_path)
    return run, text, kit_text, slew, load


@pytest.mark.parametrize("corner", kit.CORNERS_ALL)
def test_sta_path_follows_the_liberty_tables(corner, tmp_path):
    run, text, kit_text, slew, load = _chains(corner, LIB[corner], tmp_path)
    assert chain_faults(run, text, kit_text, slew, load) == []
    # both edges of every chain were timed, every stage of them
    stages = sum(len(path_rows(r, CHAINS[c][0])) // 2 - 1 for (c, _), r in run["paths"].items())
    assert stages == 2 * sum(len(cells) for _, cells in CHAINS.values())


# ------------------------------------------------------------------ 3. its damaged copies
def table_scaled(text: str, key: tuple, factor: float) -> str:
    """The Liberty text with one table (a liberty.tables key) scaled by `factor`, every other
    table as it was (checked through liberty.tables)."""
    lines = text.splitlines(keepends=True)
    i = next(i for i, k, s in _walk(lines) if k == key[:5] and re.fullmatch(rf"{key[5]} \(zr_\w+\) {{", s))
    end = next(j for j in range(i, len(lines)) if lines[j].strip() == "}")
    for j in range(i, end):
        if "values (" in lines[j] or lines[j].strip().startswith('"'):
            head, _, rest = lines[j].partition('"') if "values (" in lines[j] else ("", "", lines[j])
            rest = re.sub(r"-?\d+\.\d+", lambda m: f"{float(m[0]) * factor:.5f}", rest)
            lines[j] = (head + '"' + rest) if head else rest
    new = "".join(lines)
    a, b = liberty.tables(text), liberty.tables(new)
    assert [k for k in a if a[k] != b[k]] == [key], "the scaling touched another table"
    return new


def pin_cap_scaled(text: str, cell: str, pin: str, factor: float) -> str:
    """The Liberty text with one pin's capacitance (and its rise and fall capacitance) scaled."""
    lines = text.splitlines(keepends=True)
    c = p = None
    for i, ln in enumerate(lines):
        s = ln.strip()
        if m := re.fullmatch(r"cell \((\S+)\) \{", s):
            c = m[1]
        elif m := re.fullmatch(r"pin \((\S+)\) \{", s):
            p = m[1]
        elif (c, p) == (cell, pin) and (m := re.fullmatch(r"((?:rise_|fall_)?capacitance) : (\S+) ;", s)):
            lines[i] = ln.replace(m[2], f"{float(m[2]) * factor:.5f}")
    new = "".join(lines)
    a, b = liberty.pin_attrs(text), liberty.pin_attrs(new)
    assert [k for k in a if a[k] != b[k]] == [(cell, pin)], f"{cell}/{pin}: no capacitance changed"
    return new


def _first_stage(run: dict, chain: str, edge: str) -> tuple[str, str, str, str, str]:
    """(instance, cell, input pin, output pin, output edge) of the chain's first stage."""
    rows = path_rows(run["paths"][(chain, edge)], CHAINS[chain][0])
    inst, _, pin_in = rows[1]["pin"].rpartition("/")
    return inst, INST[inst], pin_in, rows[2]["pin"].rpartition("/")[2], rows[2]["edge"]


@pytest.mark.parametrize("what", ["delay", "transition"])
def test_scaled_table_of_the_chain_is_caught(what, tmp_path):
    """STA on a copy with the first buf_x1 stage's arc table 1.5 times larger (a larger table:
    STA keeps a pin's worst slew, so a smaller transition of one of the two rails' arcs would
    hide behind the other's) no longer follows the original tables."""
    (tmp_path / "good").mkdir()
    run, text, kit_text, slew, load = _chains("typ", LIB["typ"], tmp_path / "good")
    assert chain_faults(run, text, kit_text, slew, load) == []
    inst, cell, pin_in, out, e_out = _first_stage(run, "buf_x1", "fall")
    kind = f"cell_{e_out}" if what == "delay" else f"{e_out}_transition"
    bad = tmp_path / LIB["typ"].name
    bad.write_text(table_scaled(text, (cell, out, pin_in, None, "combinational", kind), 1.5))
    (tmp_path / "bad").mkdir()
    damaged = run_chains(bad, kit_liberty("typ"), slew, load, tmp_path / "bad")
    faults = chain_faults(damaged, text, kit_text, slew, load)           # against the original tables
    assert any(f.startswith(f"buf_x1 fall: {inst} ({cell}) {pin_in}" if what == "delay"
                            else f"buf_x1 fall: {inst} ({cell}) {out}") and what in f for f in faults), faults


def test_changed_pin_capacitance_is_caught(tmp_path):
    """STA on a copy with the second buf_x1 stage's input pin twice as large reports a load on
    the first stage's output that is no longer the sum of the original pins."""
    (tmp_path / "good").mkdir()
    run, text, kit_text, slew, load = _chains("typ", LIB["typ"], tmp_path / "good")
    assert chain_faults(run, text, kit_text, slew, load) == []
    rows = path_rows(run["paths"][("buf_x1", "fall")], CHAINS["buf_x1"][0])
    driver, driven = rows[2]["pin"], rows[3]["pin"]
    inst, _, pin = driven.rpartition("/")
    bad = tmp_path / LIB["typ"].name
    bad.write_text(pin_cap_scaled(text, INST[inst], pin, 2.0))
    (tmp_path / "bad").mkdir()
    damaged = run_chains(bad, kit_liberty("typ"), slew, load, tmp_path / "bad")
    faults = chain_faults(damaged, text, kit_text, slew, load)           # against the original tables
    assert any(f.startswith(f"buf_x1 fall: {driver} load") for f in faults), faults
