"""The one written spec of the corners and the block's constraints (flow/constraints.toml).

Generated from it: flow/constraint.sdc (sdc_text), flow/corners.tcl (corners_tcl: per corner the
Liberty files, the block's RC scaling and the derates) and the Liberty header values
(liberty.write reads liberty_header). flow/config.mk is written by hand and checked against it.

The *_faults functions parse those files on their own (they do not regenerate and compare text)
and return every value that differs from the spec: an empty list means the file keeps the spec.
"""
from __future__ import annotations

import functools
import re
import tomllib
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
SPEC = REPO / "flow" / "constraints.toml"
SDC = REPO / "flow" / "constraint.sdc"
CORNERS_TCL = REPO / "flow" / "corners.tcl"
CONFIG_MK = REPO / "flow" / "config.mk"
# the Magic extraction deck whose corner variants scale the block's RC (the kit's own numbers)
MAGIC_EXTRACT = ("libs.tech", "magic", "ihp-sg13g2-extract.tech")


class SpecError(ValueError):
    """A spec file that is missing or inconsistent; the message names the fix."""


@functools.lru_cache(maxsize=None)
def _load(path: str) -> dict:
    p = Path(path)
    if not p.exists():
        raise SpecError(f"{p} missing: it is the library's constraint spec (restore it from git)")
    return tomllib.loads(p.read_text())


def load(path: Path | None = None) -> dict:
    return _load(str(path or SPEC))


LIBRARY = "zeroripple"          # the Liberty library's name stem (zeroripple_<corner>)
# the measurement thresholds of [liberty], percentages of each net's own swing
THRESHOLDS = ("delay_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct")


def thresholds(spec: dict | None = None) -> tuple[float, float, float]:
    """(delay, slew lower, slew upper) threshold as fractions of a net's own swing (the spec's
    [liberty] percentages)."""
    lib = (spec or load())["liberty"]
    d, lo, hi = (lib[k] / 100 for k in THRESHOLDS)
    if not 0 < lo < d < hi < 1:
        raise SpecError(f"flow/constraints.toml [liberty]: thresholds {lo * 100:g} < {d * 100:g} < {hi * 100:g} % "
                        f"of the swing do not nest: give 0 < slew lower < delay < slew upper < 100")
    return d, lo, hi


def ramp(transition: float, spec: dict | None = None) -> float:
    """The 0-100 % time of a linear edge whose transition (between the slew thresholds) is
    `transition`: every bench drives its inputs so."""
    _, lo, hi = thresholds(spec)
    return transition / (hi - lo)


def pvt_name(corner: str, vdd: float, temp: float) -> str:
    """A corner as the kit's Liberty files name it: typ_1p20V_25C, fast_1p32V_m40C."""
    t = f"{abs(temp):g}".replace(".", "p")
    return f"{corner}_{vdd:.2f}".replace(".", "p") + f"V_{'m' if temp < 0 else ''}{t}C"


def corners(spec: dict | None = None) -> dict:
    """{corner: {mos, res, vdd, temp, kit_liberty, liberty, ...}} in the spec's order (typ, slow,
    fast); liberty, the library's own Liberty file, is named as the kit names its own
    (zeroripple_typ_1p20V_25C.lib), and the kit Liberty the spec names must be that corner's."""
    out = {}
    for name, c in (spec or load())["corners"].items():
        pvt = pvt_name(name, c["vdd"], c["temp"])
        if not c["kit_liberty"].endswith(f"_{pvt}.lib"):
            raise SpecError(f"flow/constraints.toml: corner {name} is {pvt} (vdd {c['vdd']:g} V, temp {c['temp']:g} C) "
                            f"but its kit_liberty is {c['kit_liberty']}: name the kit's Liberty of that corner")
        out[name] = dict(c, liberty=f"{LIBRARY}_{pvt}.lib")
    return out


# ------------------------------------------------------------------------------ RC per corner
def routing_layers() -> tuple[str, ...]:
    """The block's routing layers as Magic names them (metal2 ...): the platform's
    MIN_ROUTING_LAYER to MAX_ROUTING_LAYER (its config.mk)."""
    from . import block
    text = (block.platform_dir() / "config.mk").read_text()
    lo, hi = (int(re.search(rf"^export {k}_ROUTING_LAYER\s*\??=\s*Metal(\d)\s*$", text, re.M).group(1))
              for k in ("MIN", "MAX"))
    return tuple(f"metal{i}" for i in range(lo, hi + 1))


def rc_factors(variant: str, tech_text: str | None = None, layers: tuple[str, ...] | None = None
               ) -> tuple[float, float]:
    """(resistance, capacitance) factor of a Magic extraction variant ('hrhc', 'lrlc'; '' for
    the nominal one) over the nominal, on the block's routing layers (routing_layers()), from the
    kit's Magic extraction deck: resistance the mean ratio of the layers' sheet resistances;
    capacitance the ratio of the sums of every area, perimeter, sidewall and overlap value those
    layers take part in (the lines both sections state)."""
    if not variant:
        return 1.0, 1.0
    if tech_text is None:
        from . import kit
        tech_text = kit.kit_path(*MAGIC_EXTRACT).read_text()
    routing = layers or routing_layers()
    nominal, var = _variant_lines(tech_text, ""), _variant_lines(tech_text, variant)
    if not var:
        raise SpecError(f"extraction variant '{variant}' is not in the kit's Magic deck ({'/'.join(MAGIC_EXTRACT)})")

    def resist(lines):
        out = {}
        for ln in lines:
            m = re.match(r"resist\s+\(allm(\d)\)/metal\d\s+([0-9.]+)", ln)
            if m and f"metal{m.group(1)}" in routing:
                out[m.group(1)] = float(m.group(2))
        return out

    def caps(lines):
        out = {}
        for ln in lines:
            t = ln.split()
            if t and t[0].startswith("default") and any(f"allm{m[-1]}" in t for m in routing):
                key = " ".join(x for x in t if not re.match(r"^-?[0-9.]+$", x))
                out[key] = float(next(x for x in t[1:] if re.match(r"^-?[0-9.]+$", x)))
        return out

    rn, rv = resist(nominal), resist(var)
    cn, cv = caps(nominal), caps(var)
    common = set(cn) & set(cv)              # the deck words a few lines of a variant differently
    if set(rn) != set(rv) or len(rn) != len(routing) or len(common) < 0.9 * max(len(cn), len(cv)):
        raise SpecError(f"the kit's Magic deck gives variant '{variant}' other layers than the nominal one")
    r = sum(rv[k] / rn[k] for k in rn) / len(rn)
    c = sum(cv[k] for k in common) / sum(cn[k] for k in common)
    return round(r, 4), round(c, 4)


def _variant_lines(text: str, variant: str) -> list[str]:
    """The lines of the Magic deck's extract section that apply to one variant of the ngspice
    style ('' is the nominal `()`): those under a `variants` line naming it (or `*`)."""
    out, on = [], False
    for raw in text.splitlines():
        s = raw.strip()
        m = re.match(r"variants\s+(.*)$", s)
        if m:
            names = [x.strip("() ") for x in m.group(1).split(",")]
            on = m.group(1).strip() == "*" or variant in names
            continue
        if on and s and not s.startswith("#"):
            out.append(s)
    return out


# ------------------------------------------------------------------------------ generated files
def sdc_text(spec: dict | None = None) -> str:
    """flow/constraint.sdc from the spec."""
    s = spec or load()
    ck, io = s["clock"], s["io"]
    lines = ["# zr_block: generated from flow/constraints.toml by `make views` (zeroripple.constraints):",
             "# edit the spec, not this file. The CML nets are dont_touch (scripts/cml_dont_touch.tcl) and",
             "# carry their own timing arcs from lib/zeroripple_*.lib; the per-corner derates and RC are in",
             "# flow/corners.tcl (the block's sign-off at every corner, zeroripple.block).",
             "current_design zr_block",
             f"set clk_period {ck['period']:g}",
             f"create_clock -name {ck['port']} -period $clk_period [get_ports {ck['port']}]",
             f"set_clock_uncertainty {ck['uncertainty']:g} [get_clocks {ck['port']}]",
             f"set_input_delay {io['input_delay']:g} -clock {ck['port']} [get_ports {{{' '.join(io['inputs'])}}}]",
             f"set_output_delay {io['output_delay']:g} -clock {ck['port']} [get_ports {{{' '.join(io['outputs'])}}}]",
             f"set_input_transition {io['input_transition']:g} [get_ports {{{' '.join(io['inputs'])}}}]",
             f"set_load {io['output_load']:g} [get_ports {{{' '.join(io['outputs'])}}}]",
             "# analog reference-current pins: no timing",
             f"set_input_delay 0 -clock {ck['port']} [get_ports {{{' '.join(io['analog'])}}}]",
             f"set_false_path -from [get_ports {{{' '.join(io['analog'])}}}]"]
    return "\n".join(lines) + "\n"


def corners_tcl(spec: dict | None = None, tech_text: str | None = None) -> str:
    """flow/corners.tcl: per corner the kit's and the library's Liberty, the OpenRCX rules and the
    factors that scale their resistance and capacitance, the early and late derates."""
    s = spec or load()
    lines = ["# generated from flow/constraints.toml by `make views` (zeroripple.constraints): edit the spec.",
             "# Read by flow/scripts/signoff_sta.tcl: the block timed at every corner with its own RC.",
             "set zr_corners [dict create]"]
    for name, c in corners(s).items():
        r, cap = rc_factors(c["block_rc_variant"], tech_text)
        d = s["derate"][name]
        lines.append(f"dict set zr_corners {name} [dict create kit_liberty {c['kit_liberty']} liberty {c['liberty']} "
                     f"rc_rules {c['block_rc_rules']} rc_variant {{{c['block_rc_variant']}}} res_factor {r:.4f} "
                     f"cap_factor {cap:.4f} derate_early {d['early']:.2f} derate_late {d['late']:.2f}]")
    return "\n".join(lines) + "\n"


def liberty_header(corner: str, spec: dict | None = None) -> dict:
    """What the Liberty of one corner states from the spec."""
    s = spec or load()
    c, lib = corners(s)[corner], s["liberty"]
    return {"vdd": c["vdd"], "temp": c["temp"], "mos": c["mos"], "res": c["res"],
            "bench_extraction": c["bench_extraction"],
            "default_max_transition": lib["default_max_transition"], "max_transition": lib["max_transition"],
            "default_fanout_load": lib["default_fanout_load"],
            "transition_index": lib["transition_index"], "load_index_of_bench_load": lib["load_index_of_bench_load"],
            **{k: lib[k] for k in THRESHOLDS},
            "constraint_transition_index": lib.get("constraint_transition_index")}


# ------------------------------------------------------------------------------ checks
def _num(pattern: str, text: str, what: str, faults: list) -> float | None:
    m = re.search(pattern, text, re.M)
    if not m:
        faults.append(f"{what}: not found")
        return None
    return float(m.group(1))


def _same(what: str, got, want, faults: list, tol: float = 1e-9) -> None:
    """tol: absolute, half the resolution the file writes the value with."""
    if got is None:
        return
    if isinstance(want, (int, float)) and not isinstance(want, bool):
        if isinstance(got, str):
            faults.append(f"{what}: {got} (spec {want})")
        elif abs(float(got) - float(want)) > tol:
            faults.append(f"{what}: {got} (spec {want})")
    elif got != want:
        faults.append(f"{what}: {got!r} (spec {want!r})")


def sdc_faults(text: str, spec: dict | None = None) -> list[str]:
    """Every value of an SDC that differs from the spec."""
    s, f = spec or load(), []
    ck, io = s["clock"], s["io"]
    per = _num(r"^set clk_period ([0-9.eE+-]+)", text, "clock period", f)
    _same("clock period", per, ck["period"], f)
    if not re.search(rf"^create_clock -name {ck['port']} -period \$clk_period \[get_ports {ck['port']}\]", text, re.M):
        f.append(f"create_clock on port {ck['port']} with the period: not found")
    _same("clock uncertainty", _num(r"^set_clock_uncertainty ([0-9.eE+-]+)", text, "clock uncertainty", f),
          ck["uncertainty"], f)

    def ports_value(cmd: str, extra: str = ""):
        out = {}
        for m in re.finditer(rf"^{cmd} ([0-9.eE+-]+) {extra}\[get_ports \{{([^}}]*)\}}\]", text, re.M):
            for p in m.group(2).split():
                out[p] = float(m.group(1))
        return out
    ind = ports_value("set_input_delay", f"-clock {ck['port']} ")
    outd = ports_value("set_output_delay", f"-clock {ck['port']} ")
    tr = ports_value("set_input_transition")
    ld = ports_value("set_load")
    for p in io["inputs"]:
        _same(f"input delay of {p}", ind.get(p, "missing"), io["input_delay"], f)
        _same(f"input transition of {p}", tr.get(p, "missing"), io["input_transition"], f)
    for p in io["outputs"]:
        _same(f"output delay of {p}", outd.get(p, "missing"), io["output_delay"], f)
        _same(f"output load of {p}", ld.get(p, "missing"), io["output_load"], f)
    fp = re.search(r"^set_false_path -from \[get_ports \{([^}]*)\}\]", text, re.M)
    _same("false-path (analog) ports", sorted(fp.group(1).split()) if fp else "missing", sorted(io["analog"]), f)
    return f


def corners_tcl_faults(text: str, spec: dict | None = None, tech_text: str | None = None) -> list[str]:
    """Every value of flow/corners.tcl that differs from the spec (RC factors from the kit)."""
    s, f = spec or load(), []
    got = {}
    for m in re.finditer(r"^dict set zr_corners (\S+) \[dict create (.*)\]$", text, re.M):
        toks = re.findall(r"\{[^}]*\}|\S+", m.group(2))
        got[m.group(1)] = {k: v.strip("{}") for k, v in zip(toks[::2], toks[1::2])}
    _same("corners", sorted(got), sorted(corners(s)), f)
    for name, c in corners(s).items():
        g = got.get(name, {})
        r, cap = rc_factors(c["block_rc_variant"], tech_text)
        d = s["derate"][name]
        for key, want in (("kit_liberty", c["kit_liberty"]), ("liberty", c["liberty"]),
                          ("rc_rules", c["block_rc_rules"]), ("rc_variant", c["block_rc_variant"])):
            _same(f"{name} {key}", g.get(key, "missing"), want, f)
        for key, want, tol in (("res_factor", r, 5e-5), ("cap_factor", cap, 5e-5), ("derate_early", d["early"], 5e-3),
                               ("derate_late", d["late"], 5e-3)):
            v = g.get(key)
            _same(f"{name} {key}", float(v) if v is not None else "missing", want, f, tol=tol)
    return f


def config_faults(text: str, spec: dict | None = None) -> list[str]:
    """Every value of flow/config.mk that differs from the spec: the seed, the SDC, the hold margin,
    each corner's Liberty file."""
    s, f = spec or load(), []
    var = {m.group(1): m.group(2).strip() for m in re.finditer(r"^export (\w+)\s*\??=\s*(.*)$", text, re.M)}
    _same("OR_SEED", var.get("OR_SEED", "missing"), str(s["seeds"]["openroad"]), f)
    _same("SDC_FILE", var.get("SDC_FILE", "missing"), "$(ZR_FLOW)/constraint.sdc", f)
    hm = var.get("HOLD_SLACK_MARGIN")
    _same("HOLD_SLACK_MARGIN", float(hm) if hm else "missing", s["flow"]["hold_slack_margin"], f)
    for name, c in corners(s).items():
        key = f"ADDITIONAL_{name.upper()}_LIBS"
        _same(key, var.get(key, "missing"), f"$(ZR_ROOT)/lib/{c['liberty']}", f)
    return f


def liberty_faults(text: str, corner: str, max_caps: dict | None = None, spec: dict | None = None) -> list[str]:
    """Every header value and output-pin limit of one corner's Liberty that differs from the
    spec. max_caps: {cell: the max_capacitance its outputs must carry [pF]} (views.max_capacitance:
    the top of the cell's load index); None leaves the value unchecked but still requires it on
    every output pin with an arc."""
    h, f = liberty_header(corner, spec), []
    _same(f"{corner} nom_voltage", _num(r"^\s*nom_voltage : ([0-9.eE+-]+) ;", text, "nom_voltage", f), h["vdd"], f)
    _same(f"{corner} nom_temperature", _num(r"^\s*nom_temperature : ([0-9.eE+-]+) ;", text, "nom_temperature", f),
          h["temp"], f)
    _same(f"{corner} operating voltage", _num(r"^\s*voltage : ([0-9.eE+-]+) ;", text, "voltage", f), h["vdd"], f)
    _same(f"{corner} operating temperature", _num(r"^\s*temperature : ([0-9.eE+-]+) ;", text, "temperature", f),
          h["temp"], f)
    _same(f"{corner} VDD voltage_map", _num(r"^\s*voltage_map \(VDD, ([0-9.eE+-]+)\) ;", text, "voltage_map", f),
          h["vdd"], f)
    _same(f"{corner} default_max_transition",
          _num(r"^\s*default_max_transition : ([0-9.eE+-]+) ;", text, "default_max_transition", f),
          h["default_max_transition"], f)
    for key, attrs in (("delay_threshold_pct", ("input_threshold_pct", "output_threshold_pct")),
                       ("slew_lower_threshold_pct", ("slew_lower_threshold_pct",)),
                       ("slew_upper_threshold_pct", ("slew_upper_threshold_pct",))):
        for a in attrs:
            for e in ("rise", "fall"):
                _same(f"{corner} {a}_{e}", _num(rf"^\s*{a}_{e} : ([0-9.eE+-]+) ;", text, f"{a}_{e}", f), h[key], f)
    _same(f"{corner} default_fanout_load",
          _num(r"^\s*default_fanout_load : ([0-9.eE+-]+) ;", text, "default_fanout_load", f),
          h["default_fanout_load"], f)
    m = re.search(r'^\s*comment : "([^"]*)" ;', text, re.M)
    src = dict(re.findall(r"(\w+) (\S+?)(?:;|$)", m.group(1))) if m else {}
    for key in ("mos", "res", "bench_extraction"):
        _same(f"{corner} {key} (header comment)", src.get(key, "missing"), h[key], f)
    # every output pin with arcs: its own max_transition and max_capacitance
    cell = None
    for blk in re.finditer(r"^  cell \((\S+)\) \{(.*?)^  \}", text, re.M | re.S):
        cell = blk.group(1)
        for pm in re.finditer(r"^    pin \((\S+)\) \{(.*?)^    \}", blk.group(2), re.M | re.S):
            body = pm.group(2)
            if "direction : output" not in body or "timing ()" not in body:
                continue
            mt = re.search(r"max_transition : ([0-9.eE+-]+) ;", body)
            _same(f"{corner} {cell}/{pm.group(1)} max_transition", float(mt.group(1)) if mt else "missing",
                  h["max_transition"], f)
            mc = re.search(r"max_capacitance : ([0-9.eE+-]+) ;", body)
            if not mc:
                f.append(f"{corner} {cell}/{pm.group(1)} max_capacitance: missing")
            elif max_caps is not None:
                _same(f"{corner} {cell}/{pm.group(1)} max_capacitance", float(mc.group(1)),
                      max_caps.get(cell, "missing"), f, tol=5e-6)
    if cell is None:
        f.append(f"{corner}: no cell in the Liberty")
    # every table's index: the spec's transition index, the cell's bench load times the spec's
    # load steps (the top of which is its max_capacitance), the constraint index
    from .liberty import tables
    steps = h["load_index_of_bench_load"]
    for (cl, pin, rel, when, ttype, kind), tab in tables(text).items():
        where = f"{corner} {cl}/{pin} from {rel} {kind}"
        if kind.endswith("_constraint"):
            want = h["constraint_transition_index"] or h["transition_index"]
            _same(f"{where} index_1", tab["index_1"], want, f)
            _same(f"{where} index_2", tab["index_2"], want, f)
            continue
        _same(f"{where} index_1", tab["index_1"], h["transition_index"], f)
        if max_caps is not None:
            top = max_caps.get(cl)
            want = [round(top * k / max(steps), 5) for k in steps] if top is not None else "missing"
            _same(f"{where} index_2", [round(x, 5) for x in tab["index_2"]], want, f)
    return f
