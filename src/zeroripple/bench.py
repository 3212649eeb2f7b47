"""Bench netlist writer: transient PRBS7 benches and DC operating-point benches.

The device under test is connected BY PIN NAME: the .subckt line of whatever netlist is given
(hand CDL, or a Magic-extracted .spice with another port order) is parsed and the instance
line is built in that netlist's own port order. A CDL netlist (M-/R-lines, kit LVS
conventions) is translated to ngspice X-lines (the kit models are subcircuits).

Bench conventions (all benches):
  * supply: an ideal source `vdd` at the corner's VDD, then a 0 V source `Vidd` into the DUT's
    VDD pin (i(vidd) = IDD); the DUT's VSS pin goes to ground through a 0 V source `Viss`.
  * VBIAS: the library's cml_tail_mirror slice (bias_lines) fed its reference current into
    IREF; every tail has the same density, so it carries its spec's i_tail (x2: twice).
  * data (upper-level) inputs: common mode VDD - swing/2, single-ended amplitude = swing
    (high rail = VDD); select (lower-level) inputs of sel2 sit a further spec.lower_shift lower.
  * loads: cload (default 10 fF) from each output rail to ground.
  * PRBS stimuli: see prbs.py (20 ps linear 0-100 % edges, 3 ps after each bit boundary).
"""
from __future__ import annotations

import json
import re
from pathlib import Path

from . import extract, ngspice, prbs

SETTLE_BITS = 8
EDGE = 20e-12
OFFSET = 3e-12
CLOAD = 10e-15

# per topology: differential inputs -> (stream name, level: 'upper' or 'lower')
INPUTS = {
    "buf": {"A": ("A", "upper")},
    "sel2": {"D0": ("A", "upper"), "D1": ("B", "upper"), "S": ("S", "lower")},
    "and2": {"A": ("A", "upper"), "B": ("B", "lower")},
    "xor2": {"A": ("A", "upper"), "B": ("B", "lower")},
    "latch": {"D": ("A", "upper"), "CLK": ("CLK", "lower")},
    "dff": {"D": ("A", "upper"), "CLK": ("CLK", "lower")},
    "sf": {"A": ("A", "upper")},
    "sf_cp": {"A": ("A", "upper")},
    "cmos2cml": {"A": ("A", "cmos")},     # one CMOS pin, 0 V / VDD (a kit cell's output)
    "ls": {"A": ("A", "in")},             # level-shifting buffer: spec.in_shift below the upper level
}
# output pin stem per topology (the bench names the output nodes z_p / z_n whatever the pins)
OUTPUTS = {"latch": "Q", "dff": "Q"}
OUTPUT = "Z"
CLOCK = "CLK"   # a stream named CLK is a clock of period T (one cycle per bit), high for half a
                # bit from its rising edge, clock_rise(topology) of a bit after the data edge
# fraction of a bit from the data edge to the clock's rising edge: the latch is transparent
# while CLK is high, so its data moves mid-low (a quarter bit before the rise) and it closes a
# quarter bit before the next data edge; the flip-flop captures at the rise, so its data edge
# is half a bit away from it on both sides (set-up and hold margins equal)
CLOCK_RISE = {"latch": 0.25, "dff": 0.5}


def clock_rise(topology: str) -> float:
    if topology not in CLOCK_RISE:
        raise BenchError(f"topology '{topology}' has no clock: clocked ones are {sorted(CLOCK_RISE)}")
    return CLOCK_RISE[topology]


class BenchError(ValueError):
    """A netlist the bench cannot connect; the message names the fix."""


def topology_of(cell: str) -> str:
    from . import library
    if cell not in library.TOPOLOGY:
        raise BenchError(f"cell '{cell}' has no topology: add it to library.TOPOLOGY")
    return library.TOPOLOGY[cell]


def model(topology: str, bits: dict[str, list[int]]) -> list[int]:
    """The logic function: buf Z = A; sel2 Z = S ? D1 : D0."""
    if topology in ("buf", "sf", "sf_cp", "cmos2cml", "ls"):
        return list(bits["A"])
    if topology == "sel2":
        return [d1 if s else d0 for d0, d1, s in zip(bits["D0"], bits["D1"], bits["S"])]
    if topology == "and2":
        return [a & b for a, b in zip(bits["A"], bits["B"])]
    if topology == "xor2":
        return [a ^ b for a, b in zip(bits["A"], bits["B"])]
    if topology in ("latch", "dff"):
        # latch: transparent while CLK is high (the middle of bit k); dff: takes D at CLK's
        # rising edge (a quarter into bit k); read early in bit k+1, both give Q = D[k]
        return list(bits["D"])
    raise BenchError(f"topology '{topology}' unknown: use one of {sorted(INPUTS)}")


# ---------------------------------------------------------------- netlist handling
def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        ln = raw.rstrip()
        if not ln.strip():
            continue
        if ln.lstrip().startswith("+") and out:
            out[-1] += " " + ln.lstrip()[1:]
        else:
            out.append(ln)
    return out


def parse_subckt(path, cell: str) -> tuple[list[str], list[tuple[str, list[str], str, dict]]]:
    """(ports, devices) of `.subckt cell` in `path`; devices = (name, nodes, model, params)."""
    text = Path(path).read_text()
    ports, devs, inside = None, [], False
    for ln in _logical_lines(text):
        s = ln.strip()
        if s.startswith("*") or s.startswith("$"):
            continue
        tok = s.split()
        key = tok[0].lower()
        if key == ".subckt" and len(tok) > 1 and tok[1].lower() == cell.lower():
            ports = [t for t in tok[2:] if "=" not in t and t.upper() != "PARAMS:"]
            inside = True
            continue
        if not inside:
            continue
        if key == ".ends":
            break
        words = [t for t in tok if "=" not in t]
        params = dict(t.split("=", 1) for t in tok if "=" in t)
        if key[0] in "mrx" and len(words) >= 2:
            devs.append((words[0], words[1:-1], words[-1], params))
    if ports is None:
        raise BenchError(f"no '.subckt {cell}' in {path}: give the netlist that defines the cell")
    return ports, devs


def to_spice(path, cell: str, folder: Path) -> Path:
    """An ngspice-ready copy of the netlist: CDL M-/R-lines become X-lines of the kit subckts."""
    src = Path(path)
    text = src.read_text()
    if not re.search(r"^\s*[MR]\S*\s.*\b(sg13_lv_nmos|rppd|rsil)\b", text, re.M | re.I):
        return src.resolve()              # already X-lines (e.g. Magic extraction)
    out = []
    for ln in _logical_lines(text):
        s = ln.strip()
        if s.startswith("*") or s.startswith("$"):
            out.append("* " + s)
            continue
        s = s.split("$")[0].rstrip()
        if s[:1].upper() in "MR" and re.search(r"\b(sg13_lv_nmos|rppd|rsil)\b", s, re.I):
            s = "X" + s
        out.append(s)
    folder.mkdir(parents=True, exist_ok=True)
    dst = folder / f"{cell}__{src.stem}_dut.spice"
    dst.write_text("\n".join(out) + "\n")
    return dst.resolve()


def _connect(ports: list[str], cell: str, topology: str, path) -> tuple[str, dict]:
    out = OUTPUTS.get(topology, OUTPUT)
    need = {"VDD", "VSS", "VBIAS", out + "_P", out + "_N"}
    cmos = [p for p, (_, level) in INPUTS[topology].items() if level == "cmos"]
    for p in INPUTS[topology]:
        need |= {p} if p in cmos else {p + "_P", p + "_N"}
    up = [p.upper() for p in ports]
    missing = sorted(need - set(up))
    extra = sorted(set(up) - need)
    if missing or extra:
        raise BenchError(f"{path}: .subckt {cell} ports {ports}: missing {missing}, unexpected {extra}; "
                         f"the {topology} bench connects by name to {sorted(need)}")
    # a single-ended CMOS input is driven on node <pin>_p (its _n node is a bench-only mirror)
    node = {p: {"VDD": "vdd_dut", "VSS": "vss_dut", out + "_P": "z_p", out + "_N": "z_n",
                **{c: c.lower() + "_p" for c in cmos}}.get(p.upper(), p.lower())
            for p in ports}
    return f"Xdut {' '.join(node[p] for p in ports)} {cell}", node


def _levels(spec, vdd: float) -> dict:
    """Common mode of each input level; 'cmos' is rail to rail (see _half)."""
    return {"upper": vdd - spec.swing / 2, "lower": vdd - spec.swing / 2 - spec.lower_shift, "cmos": vdd / 2,
            "in": vdd - spec.swing / 2 - spec.in_shift}


def _half(spec, level: str, vdd: float) -> float:
    """Half the single-ended amplitude of an input at `level`."""
    return vdd / 2 if level == "cmos" else spec.swing / 2


def _common(cell, netlist, corner, spec, run: Path, cload: float) -> tuple[str, str, list, dict]:
    topology = topology_of(cell)
    c = ngspice.corner(corner)
    netlist = extract.at_corner(netlist, corner)        # the corner's own extraction style
    ports, devs = parse_subckt(netlist, cell)
    inst, node = _connect(ports, cell, topology, netlist)
    dut = to_spice(netlist, cell, run)
    head = [f"* zeroripple bench: {cell} ({topology}) corner {corner} netlist {Path(netlist).resolve()}",
            ngspice.lib_lines(corner).rstrip(),
            f".include {dut}",
            inst,
            f"vdd vdd 0 DC {c['vdd']:.4f}",
            "Vidd vdd vdd_dut DC 0",
            "Viss vss_dut 0 DC 0",
            *bias_lines(netlist, run, corner),
            f"Cp z_p 0 {cload:.4e}",
            f"Cn z_n 0 {cload:.4e}"]
    return topology, "\n".join(head), devs, c


MIRROR = "cml_tail_mirror"


def bias_lines(dut_netlist, run: Path, corner: str) -> list[str]:
    """VBIAS as a library user gets it: the cml_tail_mirror slice fed by the reference current
    (its spec's i_tail) into IREF. An extracted DUT gets the extracted mirror (in the corner's
    extraction style), a schematic DUT the mirror's hand CDL. The mirror's VSS is ground itself
    (its current is not the DUT's)."""
    from . import kit, library
    if str(dut_netlist).endswith(".pex.spice"):
        net = kit.BUILD / MIRROR / "pex" / f"{MIRROR}.pex.spice"
        if not net.exists():
            raise BenchError(f"{net} missing: extract the bias slice first (make pex)")
        net = extract.at_corner(net, corner)
    else:
        net = kit.REPO / "cells" / MIRROR / f"{MIRROR}.cdl"
    ports, _ = parse_subckt(net, MIRROR)
    node = {"IREF": "iref", "VBIAS": "vbias", "VDD": "vdd", "VSS": "0"}
    if sorted(p.upper() for p in ports) != sorted(node):
        raise BenchError(f"{net}: .subckt {MIRROR} ports {ports}, expected {sorted(node)}")
    path = to_spice(net, MIRROR, run)
    return [f".include {path}", f"Xbias {' '.join(node[p.upper()] for p in ports)} {MIRROR}",
            f"Iref 0 iref DC {library.SPECS[MIRROR].i_tail:.6e}"]


def _spec_for(cell, spec):
    if spec is not None:
        return spec
    from . import library
    return library.SPECS[cell]


def cell_load(cell: str) -> float:
    """The cell's bench load per output rail [F] (library.CLOAD, else CLOAD)."""
    from . import library
    return library.CLOAD.get(cell, CLOAD)


def load_tag(cload: float) -> str:
    """The bench_name tag of a bench at another output load than the cell's own ('_c20f')."""
    return f"_c{cload * 1e15:g}f"


def bench_name(cell: str, rate_gbps: float, kind: str = "prbs", tag: str = "") -> str:
    """tag: a further bench of the same cell and rate (another load: load_tag)."""
    return f"{cell}_{rate_gbps:g}g{tag}_{kind}" if kind == "prbs" else f"{cell}_{kind}"


def write_prbs_bench(cell, netlist, corner, out_dir, rate_gbps, spec=None, cload=CLOAD,
                     nbits=None, streams_as: dict | None = None, tag: str = "") -> Path:
    """streams_as: another stream for an input's usual one ({'A': 'B'}: the input that takes
    stream A takes B), for a re-simulation with a stimulus of its own (resim.py)."""
    spec = _spec_for(cell, spec)
    run = Path(out_dir) / corner
    run.mkdir(parents=True, exist_ok=True)
    topology, head, _, c = _common(cell, netlist, corner, spec, run, cload)
    T = 1e-9 / rate_gbps
    n = nbits or SETTLE_BITS + prbs.PERIOD
    lv = _levels(spec, c["vdd"])
    lines = [head]
    streams = {}
    for pin, (sname, level) in INPUTS[topology].items():
        sname = (streams_as or {}).get(sname, sname)
        streams[pin] = sname
        cm, h = lv[level], _half(spec, level, c["vdd"])
        if sname == CLOCK:          # half-bit phases, a quarter bit after the data edges
            bits, per, off = [1, 0] * n, T / 2, OFFSET + clock_rise(topology) * T
        else:
            bits, per, off = prbs.stream(sname, n), T, OFFSET
        lines.append(f"V{pin.lower()}p {pin.lower()}_p 0 " + prbs.pwl_text(prbs.pwl(bits, per, cm + h, cm - h, EDGE, off)))
        lines.append(f"V{pin.lower()}n {pin.lower()}_n 0 " + prbs.pwl_text(prbs.pwl(bits, per, cm - h, cm + h, EDGE, off)))
    name = bench_name(cell, rate_gbps, tag=tag)
    data = (run / f"{name}.dat").resolve()
    tstop = n * T
    tstep = 1e-12
    tmax = min(2e-12, T / 50)
    vecs = ["v(z_p)", "v(z_n)", "i(vidd)", "i(viss)", "v(vbias)"]
    vecs += [f"v({p.lower()}_p)" for p in INPUTS[topology]] + [f"v({p.lower()}_n)" for p in INPUTS[topology]]
    vecs += [f"i(v{p.lower()}p)" for p in INPUTS[topology]]
    lines += [f".tran {tstep:.3e} {tstop:.6e} 0 {tmax:.3e}",
              f"* output: {data}",
              ".control",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              "run",
              f"linearize {' '.join(vecs)}",
              f"wrdata {data} {' '.join(vecs)}",
              ".endc", ".end"]
    path = run / f"{name}.cir"
    path.write_text(f"* {name}\n" + "\n".join(lines) + "\n")
    meta = dict(cell=cell, topology=topology, corner=corner, rate_gbps=rate_gbps, period=T,
                nbits=n, settle_bits=SETTLE_BITS, edge=EDGE, offset=OFFSET, edge_kind="linear 0-100%",
                streams=streams, swing=spec.swing,
                in_swing={p: 2 * _half(spec, lvl, c["vdd"]) for p, (_, lvl) in INPUTS[topology].items()}, i_tail=spec.i_tail, vdd=c["vdd"], cload=cload,
                netlist=str(Path(netlist).resolve()), data=str(data))
    (run / f"{name}.json").write_text(json.dumps(meta, indent=1))
    return path


def write_op_bench(cell, netlist, corner, out_dir, state: dict, tag: str, spec=None,
                   cload=CLOAD, diff: float | None = None, extra=()) -> Path:
    """DC operating point with inputs held: state maps input name -> +1/-1 (fully switched)
    or a small differential voltage via `diff` for the input(s) given as 0.

    Prints node voltages and, for every sg13_lv_nmos / rppd / rsil instance of the DUT, the
    PSP103 operating values vds, vdss (Vdsat), vgs, vth, ids, gm, gds to <tag>.op.txt.
    """
    spec = _spec_for(cell, spec)
    run = Path(out_dir) / corner
    run.mkdir(parents=True, exist_ok=True)
    topology, head, devs, c = _common(cell, netlist, corner, spec, run, cload)
    lv = _levels(spec, c["vdd"])
    lines = [head]
    for pin, (_, level) in INPUTS[topology].items():
        s = state.get(pin, 1)
        h = _half(spec, level, c["vdd"]) * s if s else (diff or 0.0) / 2
        cm = lv[level]
        if level == "cmos" and not s:       # small signal about the threshold, VREF, the
            cm = c["vdd"] - spec.ref_drop   # whole of `diff` on the one input node
            h = diff or 0.0
        lines.append(f"V{pin.lower()}p {pin.lower()}_p 0 DC {cm + h:.6f}")
        lines.append(f"V{pin.lower()}n {pin.lower()}_n 0 DC {cm - h:.6f}")
    lines += list(extra)
    data = (run / f"{tag}.op.txt").resolve()
    probes = ["v(z_p)", "v(z_n)", "v(vbias)", "i(vidd)", "i(viss)"]
    for name, nodes, mod, _ in devs:
        inst = name.lower() if name[0].lower() == "x" else "x" + name.lower()
        if mod.lower() == "sg13_lv_nmos":
            probes += [f"@n.xdut.{inst}.nsg13_lv_nmos[{p}]" for p in ("vds", "vdss", "vgs", "vth", "ids", "gm", "gds")]
    lines += [".op", f"* output: {data}", ".control", "op",
              f"print {' '.join(probes)} > {data}", ".endc", ".end"]
    path = run / f"{tag}.cir"
    path.write_text(f"* {tag}\n" + "\n".join(lines) + "\n")
    return path


def read_op(path) -> dict:
    """Parse `name = value` lines of an op print file."""
    out = {}
    for ln in Path(path).read_text().splitlines():
        m = re.match(r"\s*(\S+)\s*=\s*([-+0-9.eE]+)", ln)
        if m:
            out[m.group(1).lower()] = float(m.group(2))
    return out


def write_benches(cells, corner: str, out_dir, rate_gbps: float = 5.0, kind: str = "prbs",
                  specs: dict | None = None, cload: float = CLOAD) -> list[Path]:
    """Benches for [(cell_name, netlist_path), ...] at one corner, into out_dir/<corner>/.

    kind='prbs': one PRBS7 transient per cell at rate_gbps; kind='op': the switched-state
    operating points used by sizing.check_saturation.
    """
    from . import library
    prbs.write_cases()
    paths = []
    for cell, netlist in cells:
        spec = (specs or {}).get(cell)
        c_out = library.CLOAD.get(cell, cload)
        if kind == "prbs":
            paths.append(write_prbs_bench(cell, netlist, corner, out_dir, rate_gbps, spec, c_out))
        elif kind == "op":
            for tag, state, diff in op_states(topology_of(cell)):
                paths.append(write_op_bench(cell, netlist, corner, out_dir, state, f"{cell}_op_{tag}",
                                            spec, c_out, diff))
        else:
            raise BenchError(f"bench kind '{kind}' unknown: use 'prbs' or 'op'")
    return paths


def op_states(topology: str) -> list[tuple[str, dict, float | None]]:
    """(tag, state, diff): switched states for the saturation check, +-10 mV for the gain."""
    if topology in ("buf", "sf", "sf_cp", "cmos2cml", "ls"):
        return [("a1", {"A": 1}, None), ("a0", {"A": -1}, None),
                ("gp", {"A": 0}, 0.01), ("gn", {"A": 0}, -0.01)]
    if topology in ("and2", "xor2"):
        return [("b1a1", {"B": 1, "A": 1}, None), ("b1a0", {"B": 1, "A": -1}, None),
                ("b0a1", {"B": -1, "A": 1}, None), ("b0a0", {"B": -1, "A": -1}, None),
                ("gp", {"B": 1, "A": 0}, 0.01), ("gn", {"B": 1, "A": 0}, -0.01)]
    if topology == "latch":
        # the tracking states (CLK high); in the hold states the hold pair sits at the same
        # levels as the track pair here (its inputs are the CML outputs)
        return [("c1d1", {"CLK": 1, "D": 1}, None), ("c1d0", {"CLK": 1, "D": -1}, None),
                ("gp", {"CLK": 1, "D": 0}, 0.01), ("gn", {"CLK": 1, "D": 0}, -0.01)]
    return [("s1d1", {"S": 1, "D1": 1, "D0": -1}, None), ("s0d0", {"S": -1, "D0": 1, "D1": -1}, None),
            ("s1d1n", {"S": 1, "D1": -1, "D0": 1}, None), ("s0d0n", {"S": -1, "D0": -1, "D1": 1}, None),
            ("gp", {"S": 1, "D1": 0, "D0": -1}, 0.01), ("gn", {"S": 1, "D1": 0, "D0": -1}, -0.01)]


# ---------------------------------------------------------------- clocked-cell timing benches
def clock_pwl(period: float, first_rise: float, t_stop: float, v_hi: float, v_lo: float,
              edge: float = EDGE) -> list[tuple[float, float]]:
    """A square clock, low at 0, rising (50 % crossing) at first_rise + k*period, falling half a
    period later; linear edges of `edge`."""
    import math
    pts = [(0.0, v_lo)]
    # every period whose rise comes before t_stop + period/2: a count, not a loop on time
    for k in range(max(0, math.ceil((t_stop - first_rise + period / 2) / period))):
        t = first_rise + k * period
        for a, b, at in ((v_lo, v_hi, t), (v_hi, v_lo, t + period / 2)):
            pts += [(at - edge / 2, a), (at + edge / 2, b)]
    return pts


def write_timing_bench(cell, netlist, corner, out_dir, name: str, period: float, first_rise: float,
                       t_stop: float, d_steps=None, feedback: bool = False, spec=None,
                       cload=None) -> Path:
    """A transient of a clocked cell (latch, dff) for set-up/hold and toggle measurements.

    d_steps: [(t50, bit), ...] the data input: bit of the first entry from 0 s, each later
    entry a linear step of EDGE centred on t50. feedback: the divide-by-2 instead: D_P wired to
    Q_N and D_N to Q_P (0 V sources), with a 100 ps, 50 uA kick into Q_P at the start to leave
    the symmetric operating point. Writes time, v(z_p), v(z_n), v(clk_p), v(clk_n) to
    <name>.dat."""
    spec = _spec_for(cell, spec)
    cload = cell_load(cell) if cload is None else cload
    run = Path(out_dir) / corner
    run.mkdir(parents=True, exist_ok=True)
    topology, head, _, c = _common(cell, netlist, corner, spec, run, cload)
    if topology not in CLOCK_RISE:
        raise BenchError(f"{cell} ({topology}) has no clock: timing benches are for {sorted(CLOCK_RISE)}")
    lv = _levels(spec, c["vdd"])
    h = spec.swing / 2
    lines = [head]
    ck = clock_pwl(period, first_rise, t_stop, lv["lower"] + h, lv["lower"] - h)
    lines.append("Vclkp clk_p 0 " + prbs.pwl_text(ck))
    lines.append("Vclkn clk_n 0 " + prbs.pwl_text(clock_pwl(period, first_rise, t_stop,
                                                            lv["lower"] - h, lv["lower"] + h)))
    if feedback:
        lines += ["Vfbp d_p z_n DC 0", "Vfbn d_n z_p DC 0",
                  "Ikick 0 z_p PULSE(0 50u 5p 5p 5p 100p 1)"]
    else:
        lvl = lambda b, sgn: lv["upper"] + sgn * (h if b else -h)
        for rail, sgn in (("p", 1), ("n", -1)):
            pts = [(0.0, lvl(d_steps[0][1], sgn))]
            for (t, b), (_, b0) in zip(d_steps[1:], d_steps[:-1]):
                pts += [(t - EDGE / 2, lvl(b0, sgn)), (t + EDGE / 2, lvl(b, sgn))]
            lines.append(f"Vd{rail} d_{rail} 0 " + prbs.pwl_text(pts))
    data = (run / f"{name}.dat").resolve()
    vecs = ["v(z_p)", "v(z_n)", "v(clk_p)", "v(clk_n)"]
    lines += [f".tran 1e-12 {t_stop:.6e} 0 {min(2e-12, period / 100):.3e}", f"* output: {data}",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "run",
              f"linearize {' '.join(vecs)}", f"wrdata {data} {' '.join(vecs)}", ".endc", ".end"]
    path = run / f"{name}.cir"
    path.write_text(f"* {name}\n" + "\n".join(lines) + "\n")
    return path
